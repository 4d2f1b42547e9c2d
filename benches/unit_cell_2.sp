unit_cell_2 between its source and load impedances
.include circuits/inductor.spice
.param vbias=2.0 itail=13m

* cell 1's output as the source, the interstage capacitor and the bias resistor
Vs src 0 dc 0 ac 1
Rs src l1 250
XL1 l1 pad peaking_inductor l=1.3n
Cc pad in 2.4p
Rb2 in vb 1.1k

* device under test
X2 in out vsteer_p vsteer_n vcc_cell 0 unit_cell_2

* load: RL2 back-termination with its peaking inductor, Cout and the 50 ohm port
RL2 vcc_load l2 50
XL2 l2 out peaking_inductor l=0.45n
Cout out port 8p
Rport port 0 50

.include benches/cell_stage.inc
.end
