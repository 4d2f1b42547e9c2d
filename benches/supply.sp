almgain supply current, enabled over code, gain and calibration
* One transient from power-up (the supplies ramp for 100 ns, with no operating point, which ngspice
* did not find at slow_cold and fast_hot): en rises at 20 ns, then every 250 ns the
* code (0 or 31), vctrl (0 or 2 V) and cal change. Each current is averaged over the last 100 ns
* of its state. The disabled current is the deck supply_off.sp, with the logic on transistors.

* supplies
VCC vcc 0 pwl(0 0 100n {vdd})
VDD vddd 0 pwl(0 0 100n {vddd})

* logic pins through standard cells, clock running at 40 MHz
Ven en_src 0 pwl(0 0 20.0n 0 20.1n {vddd} 270.0n {vddd} 270.1n {vddd} 520.0n {vddd} 520.1n {vddd} 770.0n {vddd} 770.1n {vddd} 1020.0n {vddd} 1020.1n {vddd} 1270.0n {vddd} 1270.1n {vddd} 1520.0n {vddd} 1520.1n {vddd} 1770.0n {vddd} 1770.1n {vddd} 2020.0n {vddd} 2020.1n 0)
Vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 12.4n 25n)
Vcal cal_src 0 pwl(0 0 20.0n 0 20.1n 0 270.0n 0 270.1n {vddd} 520.0n {vddd} 520.1n 0 770.0n 0 770.1n {vddd} 1020.0n {vddd} 1020.1n 0 1270.0n 0 1270.1n {vddd} 1520.0n {vddd} 1520.1n 0 1770.0n 0 1770.1n {vddd} 2020.0n {vddd} 2020.1n 0)
Vcode code_src 0 pwl(0 0 20.0n 0 20.1n 0 270.0n 0 270.1n 0 520.0n 0 520.1n 0 770.0n 0 770.1n 0 1020.0n 0 1020.1n {vddd} 1270.0n {vddd} 1270.1n {vddd} 1520.0n {vddd} 1520.1n {vddd} 1770.0n {vddd} 1770.1n {vddd} 2020.0n {vddd} 2020.1n 0)
XBen en en_src vddd 0 sg13g2_buf_1
Rclk clk_src clk_r 50
XBclk clk clk_r vddd 0 sg13g2_buf_1
XBcal cal cal_src vddd 0 sg13g2_buf_1
XB4 code4 code_src vddd 0 sg13g2_buf_1
XB3 code3 code_src vddd 0 sg13g2_buf_1
XB2 code2 code_src vddd 0 sg13g2_buf_1
XB1 code1 code_src vddd 0 sg13g2_buf_1
XB0 code0 code_src vddd 0 sg13g2_buf_1

* control voltage and RF ports, quiet
Vctl vctl_src 0 pwl(0 0 20.0n 0 20.1n 0 270.0n 0 270.1n 0 520.0n 0 520.1n 2.0 770.0n 2.0 770.1n 2.0 1020.0n 2.0 1020.1n 0 1270.0n 0 1270.1n 0 1520.0n 0 1520.1n 2.0 1770.0n 2.0 1770.1n 2.0 2020.0n 2.0 2020.1n 0)
Rctl vctl_src vctrl 1k
Rs rf_in 0 50
Rload rf_out 0 50

* comparator offset
* Without mismatch or pilot the comparator saw det_a and det_b within 10 uV, so in the cal states
* its latch resolved from the metastable point and the transient stalled there. 1 Mohm on det_a
* gives it about 1.7 mV, near its random offset, and draws under 1 uA.
Roffset xa.det_a 0 1meg

* device under test
.include circuits/almgain.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XBcmp cmp_load cmp vddd 0 sg13g2_buf_1

* Floating inner nodes of the powered-down detector need a larger gmin and a 10 Gohm shunt on every
* node for the start from zero supplies.
.option gmin=1e-10 rshunt=1e10

.control
set num_threads=1
save i(VCC) i(VDD)
tran 0.5n 2020n 0 0.5n uic
* A transient that stops early leaves every later measure at zero, so no figure is printed then.
let tlast = time[length(time) - 1]
meas tran icc0 avg i(VCC) from=170.0n to=270.0n
meas tran idd0 avg i(VDD) from=170.0n to=270.0n
let on0 = -(icc0 + idd0)*1000
echo "code 0 vctrl 0 cal 0 current_ma $&on0"
meas tran icc1 avg i(VCC) from=420.0n to=520.0n
meas tran idd1 avg i(VDD) from=420.0n to=520.0n
let on1 = -(icc1 + idd1)*1000
echo "code 0 vctrl 0 cal 1 current_ma $&on1"
meas tran icc2 avg i(VCC) from=670.0n to=770.0n
meas tran idd2 avg i(VDD) from=670.0n to=770.0n
let on2 = -(icc2 + idd2)*1000
echo "code 0 vctrl 2.0 cal 0 current_ma $&on2"
meas tran icc3 avg i(VCC) from=920.0n to=1020.0n
meas tran idd3 avg i(VDD) from=920.0n to=1020.0n
let on3 = -(icc3 + idd3)*1000
echo "code 0 vctrl 2.0 cal 1 current_ma $&on3"
meas tran icc4 avg i(VCC) from=1170.0n to=1270.0n
meas tran idd4 avg i(VDD) from=1170.0n to=1270.0n
let on4 = -(icc4 + idd4)*1000
echo "code 31 vctrl 0 cal 0 current_ma $&on4"
meas tran icc5 avg i(VCC) from=1420.0n to=1520.0n
meas tran idd5 avg i(VDD) from=1420.0n to=1520.0n
let on5 = -(icc5 + idd5)*1000
echo "code 31 vctrl 0 cal 1 current_ma $&on5"
meas tran icc6 avg i(VCC) from=1670.0n to=1770.0n
meas tran idd6 avg i(VDD) from=1670.0n to=1770.0n
let on6 = -(icc6 + idd6)*1000
echo "code 31 vctrl 2.0 cal 0 current_ma $&on6"
meas tran icc7 avg i(VCC) from=1920.0n to=2020.0n
meas tran idd7 avg i(VDD) from=1920.0n to=2020.0n
let on7 = -(icc7 + idd7)*1000
echo "code 31 vctrl 2.0 cal 1 current_ma $&on7"
* worst state, with max(a, b) written as (a + b + abs(a - b))/2
let on_ma = on0
foreach k 1 2 3 4 5 6 7
  let on_ma = (on_ma + on$k + abs(on_ma - on$k))/2
end
if tlast gt 2.0199e-6
  echo "on_ma = $&on_ma"
end
.endc
.end
