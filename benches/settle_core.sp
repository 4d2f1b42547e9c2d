almgain core wake and settle through a list of states
.include {header}
.include {netlist}
.include {stdcells}

* supplies
VCC vcc 0 pwl(0 0 100n {{vdd}})
VDD vddd 0 pwl(0 0 100n {{vddd}})

* logic pins through standard cells, en rises at 200 ns
Ven en_src 0 {en}
Vclk clk_src 0 0
Vcal cal_src 0 {cal}
Vb4 b4_src 0 {b4}
Vb3 b3_src 0 {b3}
Vb2 b2_src 0 {b2}
Vb1 b1_src 0 {b1}
Vb0 b0_src 0 {b0}
XBen en en_src vddd 0 sg13g2_buf_1
XBclk clk clk_src vddd 0 sg13g2_buf_1
XBcal cal cal_src vddd 0 sg13g2_buf_1
XB4 code4 b4_src vddd 0 sg13g2_buf_1
XB3 code3 b3_src vddd 0 sg13g2_buf_1
XB2 code2 b2_src vddd 0 sg13g2_buf_1
XB1 code1 b1_src vddd 0 sg13g2_buf_1
XB0 code0 b0_src vddd 0 sg13g2_buf_1

* control voltage and RF ports
Vctl vctl_src 0 {vctl}
Rctl vctl_src vctrl 1k
Vs src 0 dc 0
Rs src rf_in 50
Rload rf_out 0 50

* device under test
.include circuits/almgain.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XCcmp cmp 0 cparasitic c=5f

* Print on the fixed grid so that every state's end is a printed point.
.option interp

.control
set num_threads=1
set filetype=ascii
tran {print_ns}n {stop_ns}n {start_ns}n {max_step_ns}n uic
write settle.raw
.endc
.end
