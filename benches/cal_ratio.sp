almgain detector ratio against the trim code, cal held high
* The chip is held in its cal state on the -20 dBm pilot while the code steps from 0 to 30 in
* steps of 3, 30 ns each, so that det_b - det_a can be read against the gain at every step.

* supplies, ramped from zero
VCC vcc 0 pwl(0 0 5n {vdd})
VDD vddd 0 pwl(0 0 5n {vddd})

* logic pins through standard cells, en and cal high from 20 ns
Ven en_src 0 pwl(0 0 20n 0 20.1n {vddd})
Vcal cal_src 0 pwl(0 0 20n 0 20.1n {vddd})
Vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 12.4n 25n)
XBen en en_src vddd 0 sg13g2_buf_1
Rclk clk_src clk_r 50
XBclk clk clk_r vddd 0 sg13g2_buf_1
XBcal cal cal_src vddd 0 sg13g2_buf_1
XB4 code4 code4_src vddd 0 sg13g2_buf_1
XB3 code3 code3_src vddd 0 sg13g2_buf_1
XB2 code2 code2_src vddd 0 sg13g2_buf_1
XB1 code1 code1_src vddd 0 sg13g2_buf_1
XB0 code0 code0_src vddd 0 sg13g2_buf_1

* code 0 through the wake, then 3, 6 and so on up to 30 from 130 ns
Vcode4 code4_src 0 pwl(0 0 100.0n 0 100.1n 0 130.0n 0 130.1n 0 160.0n 0 160.1n 0 190.0n 0 190.1n 0 220.0n 0 220.1n 0 250.0n 0 250.1n 0 280.0n 0 280.1n {vddd} 310.0n {vddd} 310.1n {vddd} 340.0n {vddd} 340.1n {vddd} 370.0n {vddd} 370.1n {vddd} 400.0n {vddd} 400.1n {vddd} 430.0n {vddd})
Vcode3 code3_src 0 pwl(0 0 100.0n 0 100.1n 0 130.0n 0 130.1n 0 160.0n 0 160.1n 0 190.0n 0 190.1n {vddd} 220.0n {vddd} 220.1n {vddd} 250.0n {vddd} 250.1n {vddd} 280.0n {vddd} 280.1n 0 310.0n 0 310.1n 0 340.0n 0 340.1n {vddd} 370.0n {vddd} 370.1n {vddd} 400.0n {vddd} 400.1n {vddd} 430.0n {vddd})
Vcode2 code2_src 0 pwl(0 0 100.0n 0 100.1n 0 130.0n 0 130.1n 0 160.0n 0 160.1n {vddd} 190.0n {vddd} 190.1n 0 220.0n 0 220.1n {vddd} 250.0n {vddd} 250.1n {vddd} 280.0n {vddd} 280.1n 0 310.0n 0 310.1n {vddd} 340.0n {vddd} 340.1n 0 370.0n 0 370.1n 0 400.0n 0 400.1n {vddd} 430.0n {vddd})
Vcode1 code1_src 0 pwl(0 0 100.0n 0 100.1n 0 130.0n 0 130.1n {vddd} 160.0n {vddd} 160.1n {vddd} 190.0n {vddd} 190.1n 0 220.0n 0 220.1n 0 250.0n 0 250.1n {vddd} 280.0n {vddd} 280.1n {vddd} 310.0n {vddd} 310.1n 0 340.0n 0 340.1n 0 370.0n 0 370.1n {vddd} 400.0n {vddd} 400.1n {vddd} 430.0n {vddd})
Vcode0 code0_src 0 pwl(0 0 100.0n 0 100.1n 0 130.0n 0 130.1n {vddd} 160.0n {vddd} 160.1n 0 190.0n 0 190.1n {vddd} 220.0n {vddd} 220.1n 0 250.0n 0 250.1n {vddd} 280.0n {vddd} 280.1n 0 310.0n 0 310.1n {vddd} 340.0n {vddd} 340.1n 0 370.0n 0 370.1n {vddd} 400.0n {vddd} 400.1n 0 430.0n 0)

* control voltage at maximum gain, pilot at -20 dBm from 50 ohm
Vctl vctl_src 0 0
Rctl vctl_src vctrl 1k
Vs src 0 sin(0 63.2456m 4g)
Rs src rf_in 50
Rload rf_out 0 50

* device under test
.include circuits/almgain.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XBcmp cmp_load cmp vddd 0 sg13g2_buf_1

* trapezoidal steps keep the tone undamped
.option reltol=1e-3 method=trap

* Floating inner nodes of the powered-down detector need a larger gmin and a 10 Gohm shunt on every
* node for the operating point.
.option gmin=1e-10 rshunt=1e10

.control
set num_threads=1
save rf_out rf_in xa.det_a xa.det_b
tran 20p 430n 0 20p
wrdata cal_ratio.txt rf_out rf_in xa.det_a xa.det_b
.endc
.end
