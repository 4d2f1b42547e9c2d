bias loops waking from power-down
.include {header}
.include {netlist}

* supply ramp, then both enables rise together
Vcc vcc 0 pwl(0 0 {ramp_ns}n {{vdd}})
Vbp_en bp_en 0 pwl(0 0 {en_ns}n 0 {en_edge_ns}n {{vdd}})
Vbp_enb bp_en_b 0 pwl(0 0 {ramp_ns}n {{vdd}} {en_ns}n {{vdd}} {en_edge_ns}n 0)
Vcb_en cb_en 0 pwl(0 0 {en_ns}n 0 {en_edge_ns}n {{vdd}})
Vcb_enb cb_en_b 0 pwl(0 0 {ramp_ns}n {{vdd}} {en_ns}n {{vdd}} {en_edge_ns}n 0)

* vref load level and steering bases, ramped with the supply
Vbp_net bp_net 0 pwl(0 0 {ramp_ns}n 1.3)
Vcb_sp cb_sp 0 pwl(0 0 {ramp_ns}n {{vdd-0.52+0.0065}})
Vcb_sn cb_sn 0 pwl(0 0 {ramp_ns}n {{vdd-0.52-0.0065}})

.include benches/loop_circuit.inc

.control
set num_threads=1
set filetype=ascii
tran {step_ns}n {stop_ns}n {keep_ns}n {step_ns}n uic
write loop_settle.raw
.endc
.end
