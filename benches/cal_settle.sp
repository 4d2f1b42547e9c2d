almgain settling of the detector and the steering nodes during a calibration search
* The logic is replaced by sources that play one search on its clock edges. en rises at 29.4 ns
* and cal 76 ns later with the MSB, then bits 3 to 0 follow 50 ns apart. Four runs cover vctrl at
* 0 and 2 V, each with the search that keeps every bit (code 0, 16, 24, 28, 30, 31) and the one
* that clears every bit (code 31, 16, 8, 4, 2, 1).

.param vctl=0 down=0
.param tcal=105.4n tb3=255.4n tb2=305.4n tb1=355.4n tb0=405.4n tend=455.4n

* supplies, ramped from zero like the cal bench
VCC vcc 0 pwl(0 0 5n {vdd})
VDD vddd 0 pwl(0 0 5n {vddd})

* clock, rising edges at 5 ns and every 25 ns after
Vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 12.4n 25n)
Rclk clk_src clk 50

* en and cal, each 0.4 ns after a rising edge as from the logic's flops
Ven en_src 0 pwl(0 0 29.4n 0 29.5n {vddd})
Ren en_src en 50
Vcal cal_src 0 pwl(0 0 {tcal} 0 {tcal+0.1n} {vddd})
Rcal cal_src cal 50

* code bits, top bit first
* Each bit starts at down, falls with cal unless it is the MSB, rises when its own trial comes and
* ends at 1 - down once the next trial is set.
Vb4 b4_src 0 pwl(0 {down*vddd} {tcal} {down*vddd} {tcal+0.1n} {vddd}
+ {tb3} {vddd} {tb3+0.1n} {(1-down)*vddd})
Vb3 b3_src 0 pwl(0 {down*vddd} {tcal} {down*vddd} {tcal+0.1n} 0 {tb3} 0 {tb3+0.1n} {vddd}
+ {tb2} {vddd} {tb2+0.1n} {(1-down)*vddd})
Vb2 b2_src 0 pwl(0 {down*vddd} {tcal} {down*vddd} {tcal+0.1n} 0 {tb2} 0 {tb2+0.1n} {vddd}
+ {tb1} {vddd} {tb1+0.1n} {(1-down)*vddd})
Vb1 b1_src 0 pwl(0 {down*vddd} {tcal} {down*vddd} {tcal+0.1n} 0 {tb1} 0 {tb1+0.1n} {vddd}
+ {tb0} {vddd} {tb0+0.1n} {(1-down)*vddd})
Vb0 b0_src 0 pwl(0 {down*vddd} {tcal} {down*vddd} {tcal+0.1n} 0 {tb0} 0 {tb0+0.1n} {vddd})
Rb4 b4_src code4 50
Rb3 b3_src code3 50
Rb2 b2_src code2 50
Rb1 b1_src code1 50
Rb0 b0_src code0 50

* control voltage
Vctl vctl_src 0 {vctl}
Rctl vctl_src vctrl 1k

* pilot, -20 dBm at 4 GHz from 50 ohm
Vs src 0 sin(0 63.2456m 4g)
Rs src rf_in 50
Rload rf_out 0 50

* device under test, the chip without its logic
.include circuits/almgain.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XCcmp cmp 0 cparasitic c=10f

* trapezoidal steps keep the tone undamped, as in the cal bench
.option reltol=1e-3 method=trap

* Floating inner nodes of the powered-down detector need a larger gmin and a 10 Gohm shunt on every
* node for the operating point.
.option gmin=1e-10 rshunt=1e10

.control
set num_threads=1
save cal xa.det_a xa.det_b xa.vsteer_p xa.vsteer_n xa.vb1 xa.vb2 xa.xt.hold_n_b xa.xt.hold_p_b xa.xk.pre2_p xa.xk.pre2_n
* vctrl 0 V, every bit kept
alterparam vctl = 0
alterparam down = 0
reset
echo "cal_settle: vctrl 0 V, down 0"
tran 20p 455.4n 0 20p
wrdata settle-0-0.txt v(cal) v(xa.det_a) v(xa.det_b) v(xa.vsteer_p) v(xa.vsteer_n) v(xa.vb1) v(xa.vb2) v(xa.xt.hold_n_b) v(xa.xt.hold_p_b) v(xa.xk.pre2_p) v(xa.xk.pre2_n)
destroy all

* vctrl 0 V, every bit cleared
alterparam vctl = 0
alterparam down = 1
reset
echo "cal_settle: vctrl 0 V, down 1"
tran 20p 455.4n 0 20p
wrdata settle-0-1.txt v(cal) v(xa.det_a) v(xa.det_b) v(xa.vsteer_p) v(xa.vsteer_n) v(xa.vb1) v(xa.vb2) v(xa.xt.hold_n_b) v(xa.xt.hold_p_b) v(xa.xk.pre2_p) v(xa.xk.pre2_n)
destroy all

* vctrl 2 V, every bit kept
alterparam vctl = 2
alterparam down = 0
reset
echo "cal_settle: vctrl 2 V, down 0"
tran 20p 455.4n 0 20p
wrdata settle-2-0.txt v(cal) v(xa.det_a) v(xa.det_b) v(xa.vsteer_p) v(xa.vsteer_n) v(xa.vb1) v(xa.vb2) v(xa.xt.hold_n_b) v(xa.xt.hold_p_b) v(xa.xk.pre2_p) v(xa.xk.pre2_n)
destroy all

* vctrl 2 V, every bit cleared
alterparam vctl = 2
alterparam down = 1
reset
echo "cal_settle: vctrl 2 V, down 1"
tran 20p 455.4n 0 20p
wrdata settle-2-1.txt v(cal) v(xa.det_a) v(xa.det_b) v(xa.vsteer_p) v(xa.vsteer_n) v(xa.vb1) v(xa.vb2) v(xa.xt.hold_n_b) v(xa.xt.hold_p_b) v(xa.xk.pre2_p) v(xa.xk.pre2_n)
destroy all
.endc
.end
