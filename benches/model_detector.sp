almgain model: two-port of the powered-down detector's taps at 4 GHz
.include {header}
.include {netlist}

* supply, detector powered down as when cal is low
VCC vcc 0 {{vdd}}

* Two copies, one driven from rf_in and one from rf_out, so that one operating point serves both.
Vport_deta1 det_in1 0 dc 0 ac 1
Vport_detb1 det_out1 0 dc 0 ac 0
XT1 det_in1 det_out1 0 vcc vcc det_a1 det_b1 vcc 0 detector
XCdet_a1 det_a1 0 cparasitic c=5f
XCdet_b1 det_b1 0 cparasitic c=5f
Vport_deta2 det_in2 0 dc 0 ac 0
Vport_detb2 det_out2 0 dc 0 ac 1
XT2 det_in2 det_out2 0 vcc vcc det_a2 det_b2 vcc 0 detector
XCdet_a2 det_a2 0 cparasitic c=5f
XCdet_b2 det_b2 0 cparasitic c=5f

.control
set num_threads=1
ac lin 1 4g 4g
{prints}
.endc
.end
