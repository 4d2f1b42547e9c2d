unit_cell_1 between its source and load impedances
.include circuits/inductor.spice
.param vbias=2.0 itail=5.5m

* 50 ohm source, AC coupling and the on-chip termination to the bias node
Vs src 0 dc 0 ac 1
Rs src pad 50
Cin pad in 8p
Rterm in vb 50

* device under test
X1 in out vsteer_p vsteer_n vcc_cell 0 unit_cell_1

* load: RL1 with its peaking inductor, and cell 2's input behind the interstage capacitor
RL1 vcc_load l1 250
XL1 l1 out peaking_inductor l=1.3n
Cc out b2 2.4p
Cb2 b2 0 80f
Rb2 b2 0 1.1k

.include benches/cell_stage.inc
.end
