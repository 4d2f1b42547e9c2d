cal_logic_gates supply current, disabled with the clock running and during a search
.include sg13g2_stdcell.spice
.include circuits/cal_logic_gates.spice

* supplies
* The loads get their own supplies so that Vddd carries the logic alone.
Vddd vddd 0 {vddd}
Vload vload 0 {vddd}
Vcc vcc 0 {vdd}

* clock at 40 MHz
Vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 12.4n 25n)
Rclk clk_src clk 50

* reset, then en low for 1.3 us and high for a search
Vrst rst_src 0 pwl(0 0 100n 0 100.1n {vddd})
Rrst rst_src rst_n 50
Ven en_src 0 pwl(0 0 1312n 0 1312.1n {vddd})
Ren en_src en 50
Vhold hold_src 0 0
Rhold hold_src hold 50

* comparator answer, changing on falling clock edges every three cycles
Vcmp cmp_src 0 pulse(0 {vddd} 92.45n 100p 100p 74.9n 150n)
Rcmp cmp_src cmp 50

* device under test
XL clk rst_n en hold cmp cal done code4 code3 code2 code1 code0 vddd 0 cal_logic_gates

* level shifters and the done pad
XUcal cal cal_hv cal_hv_b vload vcc 0 level_up
XU4 code4 b4 b4_b vload vcc 0 level_up
XU3 code3 b3 b3_b vload vcc 0 level_up
XU2 code2 b2 b2_b vload vcc 0 level_up
XU1 code1 b1 b1_b vload vcc 0 level_up
XU0 code0 b0 b0_b vload vcc 0 level_up
XCdone done 0 cparasitic c=200f ; route to the pad

* KLU cuts the run time by a quarter on this many cells
.option klu

.control
set num_threads=1
save i(Vddd) v(vddd) v(cal) v(done)

* run through the wake
* The print step also caps ngspice's internal step, so a finer one multiplies the run time.
tran 1n 1.92u

* disabled, after reset and 200 ns to settle
meas tran idd_idle avg i(Vddd) from=300n to=1300n
let idle = -idd_idle*1e6
echo "idle_ua = $&idle"

* search, from cal rising to done rising
meas tran supply find v(vddd) at=1u
let half = supply/2
meas tran cal_up when v(cal)=$&half rise=1
meas tran done_up when v(done)=$&half rise=1
meas tran idd_active avg i(Vddd) from=$&cal_up to=$&done_up
let active = -idd_active*1e6
echo "active_ua = $&active"
.endc
.end
