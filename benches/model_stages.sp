almgain model: two-ports of the gain stages and passives at 4 GHz
.include {header}
.include {netlist}
.include circuits/inductor.spice

* The bias core has no DC operating point of its own, so the cells' PTAT currents are sources
* at the values that the core gave in the converter bench.
Iib1 vcc ib_cell1 {ib_cell1}
Iib2 vcc ib_cell2 {ib_cell2}

* supplies and enable
VCC vcc 0 {{vdd}}
Ven en 0 {{vdd}}
Venb en_b 0 0

* steering bases held at one converter state
* Each copy of a cell has its own steering nodes with the chip's decoupling, fed at DC through
* 1 H, because the bases' signal current on that impedance moves the split by a few percent.
Vsp vsteer_p 0 {vsp}
Vsn vsteer_n 0 {vsn}
Lsp1 vsteer_p vsteer_p1 1
Lsn1 vsteer_n vsteer_n1 1
XCsp1 vsteer_p1 0 cap_cmim w=45u l=45u
XCsn1 vsteer_n1 0 cap_cmim w=45u l=45u
XCwp1 vsteer_p1 0 cparasitic c=40f
XCwn1 vsteer_n1 0 cparasitic c=40f
Lsp2 vsteer_p vsteer_p2 1
Lsn2 vsteer_n vsteer_n2 1
XCsp2 vsteer_p2 0 cap_cmim w=45u l=45u
XCsn2 vsteer_n2 0 cap_cmim w=45u l=45u
XCwp2 vsteer_p2 0 cparasitic c=40f
XCwn2 vsteer_n2 0 cparasitic c=40f
Lspc vsteer_p vsteer_pc 1
Lsnc vsteer_n vsteer_nc 1
XCspc vsteer_pc 0 cap_cmim w=45u l=45u
XCsnc vsteer_nc 0 cap_cmim w=45u l=45u
XCwpc vsteer_pc 0 cparasitic c=40f
XCwnc vsteer_nc 0 cparasitic c=40f

* cell bias, with its own decoupled node for each copy of a stage, and a second cell_bias for the
* whole path so that driving it moves no bias node of the stages
XB ib_cell1 ib_cell2 vb1d vb2d en en_b vb1d vb2d vcc 0 cell_bias
Iib1c vcc ib_cell1c {ib_cell1}
Iib2c vcc ib_cell2c {ib_cell2}
XBc ib_cell1c ib_cell2c vb1dc vb2dc en en_b vb1dc vb2dc vcc 0 cell_bias
XRo1s vb1d vb1s 0 rppd w=4u l=0.3u
XCd1s vb1s 0 cap_cmim w=58u l=58u
XRo2s vb2d vb2s 0 rppd w=4u l=0.3u
XCd2s vb2s 0 cap_cmim w=58u l=58u
XRo1c vb1dc vb1c 0 rppd w=4u l=0.3u
XCd1c vb1c 0 cap_cmim w=58u l=58u
XRo2c vb2dc vb2c 0 rppd w=4u l=0.3u
XCd2c vb2c 0 cap_cmim w=58u l=58u

* stage 1, b1 to o1: termination, cell 1, its load and wire
XRterm1 b1s vb1s 0 rppd w=20u l=3.5u
X1s b1s o1s vsteer_p1 vsteer_n1 vcc 0 unit_cell_1
XRL1s vcc l1s 0 rppd w=4u l=3.6u
XL1s l1s o1s peaking_inductor l=1.38n
XCw1s o1s 0 cparasitic c=20f
Cport_s1a b1s port_s1a 1
Vport_s1a port_s1a 0 dc 0 ac 1
Cport_s1b o1s port_s1b 1
Vport_s1b port_s1b 0 dc 0 ac 0

* stage 2, b2 to o2: bias resistor, cell 2, back-termination and wires
XRb2s b2s vb2s 0 rppd w=1u l=4u
XCw2s b2s 0 cparasitic c=10f
X2s b2s o2s vsteer_p2 vsteer_n2 vcc 0 unit_cell_2
XRL2s vcc l2s 0 rppd w=10u l=1.7u
XL2s l2s o2s peaking_inductor l=0.52n
XCw3s o2s 0 cparasitic c=30f
Cport_s2a b2s port_s2a 1
Vport_s2a port_s2a 0 dc 0 ac 1
Cport_s2b o2s port_s2b 1
Vport_s2b port_s2b 0 dc 0 ac 0

* input network, rf_in to b1
Vport_ina in_a 0 dc 0 ac 1
Vport_inb in_b 0 dc 0 ac 0
XCpi in_a 0 cparasitic c=40f
XCin in_a in_b cap_cmim w=73u l=73u

* interstage capacitor, o1 to b2
Vport_cca cc_a 0 dc 0 ac 1
Vport_ccb cc_b 0 dc 0 ac 0
XCc cc_a cc_b cap_cmim w=34.6u l=34.6u

* output network, o2 to rf_out
Vport_outa out_a 0 dc 0 ac 1
Vport_outb out_b 0 dc 0 ac 0
XCout out_a out_b cap_cmim w=73u l=73u
XCpo out_b 0 cparasitic c=40f

* whole gain path from a 50 ohm source into a noiseless 50 ohm load, for .noise
Vsrc src 0 dc 0 ac 0
Rsrc src rf_inc 50
XCpic rf_inc 0 cparasitic c=40f
XCinc rf_inc b1c cap_cmim w=73u l=73u
XRterm1c b1c vb1c 0 rppd w=20u l=3.5u
X1c b1c o1c vsteer_pc vsteer_nc vcc 0 unit_cell_1
XRL1c vcc l1c 0 rppd w=4u l=3.6u
XL1c l1c o1c peaking_inductor l=1.38n
XCw1c o1c 0 cparasitic c=20f
XCcc o1c b2c cap_cmim w=34.6u l=34.6u
XRb2c b2c vb2c 0 rppd w=1u l=4u
XCw2c b2c 0 cparasitic c=10f
X2c b2c o2c vsteer_pc vsteer_nc vcc 0 unit_cell_2
XRL2c vcc l2c 0 rppd w=10u l=1.7u
XL2c l2c o2c peaking_inductor l=0.52n
XCw3c o2c 0 cparasitic c=30f
XCoutc o2c rf_outc cap_cmim w=73u l=73u
XCpoc rf_outc 0 cparasitic c=40f
Rload rf_outc 0 50 noisy=0

* Start Newton from the converter bench's settled state, because the replica loops alone miss it.
.include {nodeset}

.control
set num_threads=1
* steering split of each cell against Vd, with vsteer_p held
save {probes}
dc vsn {vsn_low} {vsn_high} {vsn_step}
wrdata split.txt {probes}
destroy all
save all

* reference state: port a driven, then port b, then the whole path alone, because the copies
* share vb1d and vb2d
ac lin 1 4g 4g
{port_a_prints}
alter @Vport_s1a[acmag] = 0
alter @Vport_s2a[acmag] = 0
alter @Vport_ina[acmag] = 0
alter @Vport_cca[acmag] = 0
alter @Vport_outa[acmag] = 0
alter @Vport_s1b[acmag] = 1
alter @Vport_s2b[acmag] = 1
alter @Vport_inb[acmag] = 1
alter @Vport_ccb[acmag] = 1
alter @Vport_outb[acmag] = 1
ac lin 1 4g 4g
{port_b_prints}

* stages and the whole path along the steering states
alter @Vport_s1b[acmag] = 0
alter @Vport_s2b[acmag] = 0
alter @Vport_inb[acmag] = 0
alter @Vport_ccb[acmag] = 0
alter @Vport_outb[acmag] = 0
alter @Vport_s1a[acmag] = 1
alter @Vport_s2a[acmag] = 1
alter @Vsrc[acmag] = 1
{state_runs}

* noise of the whole path
alter vsp = {vsp}
alter vsn = {vsn}
noise v(rf_outc) Vsrc lin 1 4g 4g 1
let total = onoise_spectrum^2
let source = onoise_rsrc^2
echo "onoise_total_4g = $&total"
echo "onoise_source_4g = $&source"
.endc
.end
