almgain model: whole chip at 4 GHz in one gain state
.include {header}
.include {netlist}
.include {stdcells}
.include {nodeset}
.param code={code} vc={vc}

* supplies
VCC vcc 0 {{vdd}}
VDD vddd 0 {{vddd}}

* logic pins through standard cells
Ven en_src 0 {{vddd}}
Vclk clk_src 0 0
Vcal cal_src 0 0
Vb4 b4_src 0 {{vddd*floor(code/16)}}
Vb3 b3_src 0 {{vddd*(floor(code/8)-2*floor(code/16))}}
Vb2 b2_src 0 {{vddd*(floor(code/4)-2*floor(code/8))}}
Vb1 b1_src 0 {{vddd*(floor(code/2)-2*floor(code/4))}}
Vb0 b0_src 0 {{vddd*(code-2*floor(code/2))}}
XBen en en_src vddd 0 sg13g2_buf_1
XBclk clk clk_src vddd 0 sg13g2_buf_1
XBcal cal cal_src vddd 0 sg13g2_buf_1
XB4 code4 b4_src vddd 0 sg13g2_buf_1
XB3 code3 b3_src vddd 0 sg13g2_buf_1
XB2 code2 b2_src vddd 0 sg13g2_buf_1
XB1 code1 b1_src vddd 0 sg13g2_buf_1
XB0 code0 b0_src vddd 0 sg13g2_buf_1

* control voltage through its source resistance
Vctl vctl_src 0 {{vc}}
Rctl vctl_src vctrl 1k

* RF port 1, 50 ohm, and port 2 load
Vs src 0 dc 0 ac 1
Rs src rf_in 50
Rload rf_out 0 50

* device under test
.include circuits/almgain.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XCcmp cmp 0 cparasitic c=5f

* plain Newton first, the aids of benches/settle.py only if it fails
.option {op_options}

.control
set num_threads=1
save rf_in rf_out
{op_control}
ac lin 1 4g 4g
let s21 = db(2*v(rf_out))
echo "chip_s21_db = $&s21"
.endc
.end
