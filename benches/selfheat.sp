almgain self-heating of the RF devices in the enabled state
* The gain path of almgain_core (bias, converter at code 16, both cells and their networks)
* without the calibration detector, which is off while cal is low and stops Newton at some
* corners. Keep the networks below in step with circuits/almgain.spice.

* supplies and static controls, code 16, cal low, vctrl 0 V
Vcc vcc 0 {vdd}
Ven en_hv 0 {vdd}
Venb en_hv_b 0 0
Vcal cal_hv 0 0
Vb4 bit4 0 {vdd}
Vb4b bit4_b 0 0
Vb3 bit3 0 0
Vb3b bit3_b 0 {vdd}
Vb2 bit2 0 0
Vb2b bit2_b 0 {vdd}
Vb1 bit1 0 0
Vb1b bit1_b 0 {vdd}
Vb0 bit0 0 0
Vb0b bit0_b 0 {vdd}
Vctl vctl_src 0 0
Rctl vctl_src vctrl 1k

* bias
XP en_hv en_hv_b ib_cell1 ib_cell2 ib_conv ib_dac ib_det ib_cmp vref vcc 0 bias_ptat
XB ib_cell1 ib_cell2 vb1d vb2d en_hv en_hv_b vb1d vb2d vcc 0 cell_bias
XRo1 vb1d vb1 0 rppd w=4u l=0.3u
XCd1 vb1 0 cap_cmim w=58u l=58u
XRo2 vb2d vb2 0 rppd w=4u l=0.3u
XCd2 vb2 0 cap_cmim w=58u l=58u
XMdet ib_det ib_det 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* gain control and trim
XC vctrl vref cal_hv en_hv ib_conv vsteer_p vsteer_n cm vcc 0 db_converter
XD bit4 bit3 bit2 bit1 bit0 bit4_b bit3_b bit2_b bit1_b bit0_b en_hv ib_dac vsteer_n cm vcc 0 trim_dac
XCsp vsteer_p 0 cap_cmim w=45u l=45u
XCsn vsteer_n 0 cap_cmim w=45u l=45u

* RF port 1 and input network
Vs src 0 dc 0 ac 1
Rs src rf_in 50
XCpi rf_in 0 cparasitic c=40f
XCin rf_in b1 cap_cmim w=73u l=73u
XRterm b1 vb1 0 rppd w=20u l=3.5u

* stage 1 and interstage
X1 b1 o1 vsteer_p vsteer_n vcc 0 unit_cell_1
XRL1 vcc l1 0 rppd w=4u l=3.6u
XL1 l1 o1 peaking_inductor l=1.3n
XCc o1 b2 cap_cmim w=34.6u l=34.6u
XRb2 b2 vb2 0 rppd w=1u l=4u

* stage 2 and RF port 2
X2 b2 o2 vsteer_p vsteer_n vcc 0 unit_cell_2
XRL2 vcc l2 0 rppd w=10u l=1.7u
XL2 l2 o2 peaking_inductor l=0.45n
XCout o2 rf_out cap_cmim w=73u l=73u
XCpo rf_out 0 cparasitic c=40f
Rload rf_out 0 50
.include circuits/inductor.spice

* wire loads
XCw1 o1 0 cparasitic c=20f
XCw2 b2 0 cparasitic c=10f
XCw3 o2 0 cparasitic c=30f
XCw4 vsteer_p 0 cparasitic c=40f
XCw5 vsteer_n 0 cparasitic c=40f

.nodeset v(vb1d)=1.8 v(vb2d)=1.8

* Newton fails from the nodeset alone and gmin stepping never converges here, so the operating
* point comes from source stepping; a larger gmin and a 10 Gohm shunt keep it from stalling.
.option gmin=1e-10 rshunt=1e10 gminsteps=0

.control
set num_threads=1

* unheated, as every other bench runs
op
let i1 = @q.x1.xq2a.qnpn13g2[ic] + @q.x1.xq2b.qnpn13g2[ic] + @q.x1.xq2c.qnpn13g2[ic] + @q.x1.xq2d.qnpn13g2[ic]
let i2 = @q.x2.xq2a.qnpn13g2[ic] + @q.x2.xq2b.qnpn13g2[ic] + @q.x2.xq2c.qnpn13g2[ic] + @q.x2.xq2d.qnpn13g2[ic]
let i2 = i2 + @q.x2.xq2e.qnpn13g2[ic] + @q.x2.xq2f.qnpn13g2[ic] + @q.x2.xq2g.qnpn13g2[ic] + @q.x2.xq2h.qnpn13g2[ic]
set i1_cold = "$&i1"
set i2_cold = "$&i2"
ac lin 1 4g 4g
let g = db(2*v(rf_out))
let g0 = real(g)
set g_cold = "$&g0"
echo "without self-heating: cell 1 Q2 $i1_cold A, cell 2 Q2 $i2_cold A, gain $g_cold dB"

* The kit's selft=1 network stalls Newton at zero current, so each device instead takes the
* junction temperature rise that selft=1 gives in steady state, rth times its dissipation, as
* dtemp, and the operating point is solved again until the rise settles. Every heated device is
* an Nx=1 unit, whose rth in the kit is 3.26 kK/W times 4^0.9.
let rth = 3.26e3*4^0.9
set rth = "$&rth"

* heat Q1 to Q4 of both cells
op
foreach pass 1 2 3 4 5
  let dt = $rth*@q.x1.xq1.qnpn13g2[ic]*(v(x1.c1)-v(x1.e1))
  alter @q.x1.xq1.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2a.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2b.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2c.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2d.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3a.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3b.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3c.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3d.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4a.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4b.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4c.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4d.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq1a.qnpn13g2[ic]*(v(x2.c1)-v(x2.e1))
  alter @q.x2.xq1a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq1b.qnpn13g2[ic]*(v(x2.c1)-v(x2.e1))
  alter @q.x2.xq1b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2a.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2b.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2c.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2d.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2e.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2e.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2f.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2f.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2g.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2g.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2h.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2h.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3a.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3b.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3c.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3d.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3e.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3e.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3f.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3f.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3g.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3g.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3h.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3h.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3i.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3i.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3j.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3j.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4a.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4b.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4c.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4d.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4e.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4e.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4f.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4f.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4g.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4g.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4h.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4h.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4i.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4i.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4j.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4j.qnpn13g2[dtemp] = $&dt
  op
  let i1 = @q.x1.xq2a.qnpn13g2[ic] + @q.x1.xq2b.qnpn13g2[ic] + @q.x1.xq2c.qnpn13g2[ic] + @q.x1.xq2d.qnpn13g2[ic]
  let i2 = @q.x2.xq2a.qnpn13g2[ic] + @q.x2.xq2b.qnpn13g2[ic] + @q.x2.xq2c.qnpn13g2[ic] + @q.x2.xq2d.qnpn13g2[ic]
  let i2 = i2 + @q.x2.xq2e.qnpn13g2[ic] + @q.x2.xq2f.qnpn13g2[ic] + @q.x2.xq2g.qnpn13g2[ic] + @q.x2.xq2h.qnpn13g2[ic]
  let rise1 = $rth*@q.x1.xq2a.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  let rise2 = $rth*@q.x2.xq2a.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  echo "cells heated, pass $pass: cell 1 Q2 $&i1 A, cell 2 Q2 $&i2 A, Q2a rise $&rise1 K and $&rise2 K"
end
let rise = vector(4)
let rise[0] = $rth*@q.x1.xq1.qnpn13g2[ic]*(v(x1.c1)-v(x1.e1))
let rise[1] = $rth*@q.x1.xq3a.qnpn13g2[ic]*(v(o1)-v(x1.s))
let rise[2] = $rth*@q.x2.xq1a.qnpn13g2[ic]*(v(x2.c1)-v(x2.e1))
let rise[3] = $rth*@q.x2.xq3a.qnpn13g2[ic]*(v(o2)-v(x2.s))
echo "rise in K of cell 1 Q1 and Q3a, cell 2 Q1a and Q3a: $&rise"
let cell1_shift_pct = 100*(i1/$i1_cold - 1)
let cell2_shift_pct = 100*(i2/$i2_cold - 1)
echo "cell1_shift_pct = $&cell1_shift_pct"
echo "cell2_shift_pct = $&cell2_shift_pct"
ac lin 1 4g 4g
let g = db(2*v(rf_out))
let gain_shift_db = real(g) - $g_cold
echo "gain_shift_db = $&gain_shift_db"

* heat the replica devices of cell_bias as well, which run at the cells' current density
op
foreach pass 1 2 3 4 5
  let dt = $rth*@q.x1.xq1.qnpn13g2[ic]*(v(x1.c1)-v(x1.e1))
  alter @q.x1.xq1.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2a.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2b.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2c.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq2d.qnpn13g2[ic]*(v(x1.s)-v(x1.e2))
  alter @q.x1.xq2d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3a.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3b.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3c.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq3d.qnpn13g2[ic]*(v(o1)-v(x1.s))
  alter @q.x1.xq3d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4a.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4b.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4c.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x1.xq4d.qnpn13g2[ic]*(v(x1.c4)-v(x1.s))
  alter @q.x1.xq4d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq1a.qnpn13g2[ic]*(v(x2.c1)-v(x2.e1))
  alter @q.x2.xq1a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq1b.qnpn13g2[ic]*(v(x2.c1)-v(x2.e1))
  alter @q.x2.xq1b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2a.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2b.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2c.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2d.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2e.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2e.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2f.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2f.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2g.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2g.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq2h.qnpn13g2[ic]*(v(x2.s)-v(x2.e2))
  alter @q.x2.xq2h.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3a.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3b.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3c.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3d.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3e.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3e.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3f.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3f.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3g.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3g.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3h.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3h.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3i.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3i.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq3j.qnpn13g2[ic]*(v(o2)-v(x2.s))
  alter @q.x2.xq3j.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4a.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4a.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4b.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4b.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4c.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4c.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4d.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4d.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4e.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4e.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4f.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4f.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4g.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4g.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4h.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4h.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4i.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4i.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.x2.xq4j.qnpn13g2[ic]*(v(x2.c4)-v(x2.s))
  alter @q.x2.xq4j.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.xb.xq1r1.qnpn13g2[ic]*(v(xb.k1r1)-v(xb.e1r1))
  alter @q.xb.xq1r1.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.xb.xq2r1.qnpn13g2[ic]*(v(xb.s1)-v(xb.e2r1))
  alter @q.xb.xq2r1.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.xb.xq3r1.qnpn13g2[ic]*(v(xb.xs1)-v(xb.s1))
  alter @q.xb.xq3r1.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.xb.xq1r2.qnpn13g2[ic]*(v(xb.k1r2)-v(xb.e1r2))
  alter @q.xb.xq1r2.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.xb.xq2r2.qnpn13g2[ic]*(v(xb.s2)-v(xb.e2r2))
  alter @q.xb.xq2r2.qnpn13g2[dtemp] = $&dt
  let dt = $rth*@q.xb.xq3r2.qnpn13g2[ic]*(v(xb.xs2)-v(xb.s2))
  alter @q.xb.xq3r2.qnpn13g2[dtemp] = $&dt
  op
  let i1 = @q.x1.xq2a.qnpn13g2[ic] + @q.x1.xq2b.qnpn13g2[ic] + @q.x1.xq2c.qnpn13g2[ic] + @q.x1.xq2d.qnpn13g2[ic]
  let i2 = @q.x2.xq2a.qnpn13g2[ic] + @q.x2.xq2b.qnpn13g2[ic] + @q.x2.xq2c.qnpn13g2[ic] + @q.x2.xq2d.qnpn13g2[ic]
  let i2 = i2 + @q.x2.xq2e.qnpn13g2[ic] + @q.x2.xq2f.qnpn13g2[ic] + @q.x2.xq2g.qnpn13g2[ic] + @q.x2.xq2h.qnpn13g2[ic]
  let rise1 = $rth*@q.xb.xq2r1.qnpn13g2[ic]*(v(xb.s1)-v(xb.e2r1))
  let rise2 = $rth*@q.xb.xq2r2.qnpn13g2[ic]*(v(xb.s2)-v(xb.e2r2))
  echo "cells and replicas heated, pass $pass: cell 1 Q2 $&i1 A, cell 2 Q2 $&i2 A, replica Q2 rise $&rise1 K and $&rise2 K"
end
let cell1_tracked_pct = 100*(i1/$i1_cold - 1)
let cell2_tracked_pct = 100*(i2/$i2_cold - 1)
echo "cell1_tracked_pct = $&cell1_tracked_pct"
echo "cell2_tracked_pct = $&cell2_tracked_pct"
ac lin 1 4g 4g
let g = db(2*v(rf_out))
let gain_tracked_db = real(g) - $g_cold
echo "gain_tracked_db = $&gain_tracked_db"
.endc
.end
