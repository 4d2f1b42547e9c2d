almgain input compression at 4 GHz and maximum gain
* The chip wakes from zero supplies with en high, cal low and code 16 and settles for 50 ns. The
* tone then rises from -30 to -8 dBm in 1 dB steps of 3 ns, each step starting at a zero crossing.
* The sweep ends at -8 dBm because at fast_hot the trapezoidal steps stopped with a timestep too
* small in the PTAT core from the -7 dBm step on, while gear ran through to 0 dBm with the core
* steady. Gear is not used, because its damping read the small-signal gain 0.12 dB low.

* supplies, ramped from zero
VCC vcc 0 pwl(0 0 5n {vdd})
VDD vddd 0 pwl(0 0 5n {vddd})

* logic pins through standard cells, en high, cal low, code 16
XBen en vddd vddd 0 sg13g2_buf_1
XBclk clk 0 vddd 0 sg13g2_buf_1
XBcal cal 0 vddd 0 sg13g2_buf_1
XB4 code4 vddd vddd 0 sg13g2_buf_1
XB3 code3 0 vddd 0 sg13g2_buf_1
XB2 code2 0 vddd 0 sg13g2_buf_1
XB1 code1 0 vddd 0 sg13g2_buf_1
XB0 code0 0 vddd 0 sg13g2_buf_1

* control voltage at maximum gain
Vctl vctl_src 0 0
Rctl vctl_src vctrl 1k

* stepped tone from 50 ohm, available power -30 dBm + 1 dB a step
.param freq=4g start=50n hold=3n first_dbm=-30
Bs src 0 v = (time >= {start}) * sqrt(0.4 * pow(10, ({first_dbm} + floor((time - {start}) / {hold})) / 10))
+ * sin(2 * pi * {freq} * time)
Rs src rf_in 50
Rload rf_out 0 50

* device under test
.include circuits/almgain.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XCcmp cmp 0 cparasitic c=5f

* trapezoidal steps keep the tone undamped
.option reltol=1e-3 method=trap

.control
set num_threads=1
save rf_in rf_out xa.b2 xa.o2 xa.x2.s xa.x2.e2 xa.x2.c4
tran 20p 119n 0 20p
wrdata compress.txt rf_in rf_out xa.b2 xa.o2 xa.x2.s xa.x2.e2 xa.x2.c4
.endc
.end
