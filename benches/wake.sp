almgain wake, calibration, hold and re-wake with the logic
* en rises at 12 ns and the search runs with the pilot on until done at 440 ns, hold is
* asserted, en falls at 520 ns and rises again at 600 ns to re-wake on the held code.

* supplies
VCC vcc 0 {vdd}
VDD vddd 0 {vddd}

* logic pins, 50 ohm sources with 100 ps edges
Vclk clk_src 0 pulse(0 {vddd} 15n 100p 100p 12.4n 25n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 10n 0 10.1n {vddd})
Rrst rst_src rst_n 50
Ven en_src 0 pwl(0 0 12n 0 12.1n {vddd} 520n {vddd} 520.1n 0 600n 0 600.1n {vddd})
Ren en_src en 50
Vhold hold_src 0 pwl(0 0 450n 0 450.1n {vddd})
Rhold hold_src hold 50

* control voltage at maximum gain
Vctl vctl_src 0 0
Rctl vctl_src vctrl 1k

* pilot, -20 dBm at 4 GHz from 50 ohm
Vs src 0 sin(0 63.2456m 4g)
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

* trapezoidal steps keep the tone undamped, at the cal deck's tolerance
.option reltol=2e-3 method=trap

* Floating inner nodes of the powered-down detector need a larger gmin and a 10 Gohm shunt on every
* node for the operating point.
.option gmin=1e-10 rshunt=1e10

.control
set num_threads=1
save rf_out en done code4 code3 code2 code1 code0
tran 20p 680n 0 20p
wrdata wake.txt rf_out en done
meas tran c4 find v(code4) at=510n
meas tran c3 find v(code3) at=510n
meas tran c2 find v(code2) at=510n
meas tran c1 find v(code1) at=510n
meas tran c0 find v(code0) at=510n
let code = 16*(c4 gt 0.55) + 8*(c3 gt 0.55) + 4*(c2 gt 0.55) + 2*(c1 gt 0.55) + (c0 gt 0.55)
echo "code = $&code"
.endc
.end
