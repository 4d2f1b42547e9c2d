almgain start-up calibration under mismatch, then the small-signal gain
* en rises at 12 ns and the search runs on the -20 dBm pilot until done at 440 ns. At 470 ns
* the pilot steps down by 20 dB and the gain is read from the envelope.

* supplies, ramped from zero
* Four in ten mismatch samples at fast_hot found no operating point in the powered-down state
* with full supplies, and every one converges from zero.
VCC vcc 0 pwl(0 0 5n {vdd})
VDD vddd 0 pwl(0 0 5n {vddd})

* logic pins, 50 ohm sources with 100 ps edges
Vclk clk_src 0 pulse(0 {vddd} 15n 100p 100p 12.4n 25n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 10n 0 10.1n {vddd})
Rrst rst_src rst_n 50
Ven en_src 0 pwl(0 0 12n 0 12.1n {vddd})
Ren en_src en 50
Vhold hold_src 0 0
Rhold hold_src hold 50

* control voltage at maximum gain
Vctl vctl_src 0 0
Rctl vctl_src vctrl 1k

* pilot at -20 dBm from 50 ohm, -40 dBm from 470 ns
* The second tone starts on a whole period of the first, so the two stay in phase.
Vs src mid sin(0 63.2456m 4g)
Vstep mid 0 sin(0 -56.921m 4g 470n)
Rs src rf_in 50
Rload rf_out 0 50

* device under test
.include rtl/cal_logic_cosim.spice
.include circuits/almgain.spice
XA rf_in rf_out vctrl en hold clk rst_n done code4 code3 code2 code1 code0 vcc vddd 0 almgain
XCd done 0 cparasitic c=10f
XC4 code4 0 cparasitic c=10f
XC3 code3 0 cparasitic c=10f
XC2 code2 0 cparasitic c=10f
XC1 code1 0 cparasitic c=10f
XC0 code0 0 cparasitic c=10f

* trapezoidal steps keep the tone undamped
* A reltol of 2e-3 takes 5% of the Newton iterations off and moved a sample's figures by under
* 0.001 dB.
.option reltol=2e-3 method=trap

* Floating inner nodes of the powered-down detector need a larger gmin and a 10 Gohm shunt on every
* node for the operating point.
.option gmin=1e-10 rshunt=1e10

.control
set num_threads=1
save rf_out en done code4 code3 code2 code1 code0 rf_in
tran 20p 490n 0 20p
wrdata cal.txt rf_out en done code4 code3 code2 code1 code0 rf_in
.endc
.end
