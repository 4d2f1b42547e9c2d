* Shared part of the unit-cell benches: supply, tail servo, steering and the sweep

* supply, with the cell's own pin and its load sensed apart
VCC vcc 0 {vdd}
Vpin vcc vcc_cell 0
Vload vcc vcc_load 0

* Tail servo. It holds the cell's current at its PTAT design value, as cell_bias does on chip,
* and the 1 F filter keeps it out of the small-signal path.
Bservo servo 0 V = max(0, min({vdd}, {vbias} + 2e4*({itail}*(temper+273.15)/300.15 - i(Vpin) - i(Vload))))
Rservo servo vdc 1
Cservo vdc 0 1
Rdrive vdc vb 37
Cdec vb 0 5p

* steering pair bases, decoupled as on chip
.param vd=0.15
Vsp vsteer_p 0 {vdd - 0.5}
Vsn vsteer_n 0 {vdd - 0.5 - vd}

.control
set num_threads=1
alterparam vd = 0.15
reset
ac lin 5 4g 8g
let gain = db(v(out)/v(in))
let max_4g = gain[0]
let max_8g = gain[4]
echo "gain_max_4g_db = $&max_4g"
echo "gain_max_8g_db = $&max_8g"
alterparam vd = -0.15
reset
ac lin 5 4g 8g
let gain = db(v(out)/v(in))
let min_8g = gain[4]
let range_8g = ac1.max_8g - min_8g
echo "gain_min_8g_db = $&min_8g"
echo "range_8g_db = $&range_8g"
.endc
