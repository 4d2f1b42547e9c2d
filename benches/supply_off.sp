almgain disabled supply current with the logic on standard cells
* The supplies ramp for 100 ns with en low and the reset held, as at power-up. The reset is
* released at 120 ns and the clock runs at 40 MHz throughout, so the en synchroniser and the clock
* gate switch while the rest of the logic holds. The current is averaged over the last six cycles.

* supplies
VCC vcc 0 pwl(0 0 100n {vdd})
VDD vddd 0 pwl(0 0 100n {vddd})

* logic pins, clock running
Vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 12.4n 25n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 120n 0 120.1n {vddd})
Rrst rst_src rst_n 50
Ven en_src 0 0
Ren en_src en 50
Vhold hold_src 0 0
Rhold hold_src hold 50

* control voltage and RF ports, quiet
Vctl vctl_src 0 0
Rctl vctl_src vctrl 1k
Rs rf_in 0 50
Rload rf_out 0 50

* chip with its routed logic
.include circuits/almgain.spice
.include circuits/cal_logic_gates.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XL clk rst_n en hold cmp cal done code4 code3 code2 code1 code0 vddd 0 cal_logic_gates
XCdone done 0 cparasitic c=200f ; route to the pad

.option klu

.control
set num_threads=1
save i(VCC) i(VDD)
tran 0.5n 400n 0 0.5n uic
let tlast = time[length(time) - 1]
meas tran icc_early avg i(VCC) from=250n to=300n
meas tran idd_early avg i(VDD) from=250n to=300n
meas tran iccoff avg i(VCC) from=250n to=400n
meas tran iddoff avg i(VDD) from=250n to=400n
let early_ua = -(icc_early + idd_early)*1e6
let vcc_ua = -iccoff*1e6
let vddd_ua = -iddoff*1e6
let off_ua = vcc_ua + vddd_ua
echo "disabled: vcc $&vcc_ua uA, vddd $&vddd_ua uA, first two cycles $&early_ua uA"
if tlast gt 3.999e-7
  echo "off_ua = $&off_ua"
end
.endc
.end
