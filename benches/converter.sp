db_converter steering voltage against vctrl, trim code and cal
.param code=16 calon=0

* supplies and enable, ramped so that the bias core starts as it does at power-up
VCC vcc 0 pwl(0 0 100n {vdd})
Ven en 0 pwl(0 0 100n {vdd})
Venb en_b 0 0

* trim code and cal at vcc levels
Bb4 bit4 0 v={v(vcc)*floor(code/16)}
Bb3 bit3 0 v={v(vcc)*(floor(code/8)-2*floor(code/16))}
Bb2 bit2 0 v={v(vcc)*(floor(code/4)-2*floor(code/8))}
Bb1 bit1 0 v={v(vcc)*(floor(code/2)-2*floor(code/4))}
Bb0 bit0 0 v={v(vcc)*(code-2*floor(code/2))}
Bb4b bit4_b 0 v={v(vcc)*(1-floor(code/16))}
Bb3b bit3_b 0 v={v(vcc)*(1-floor(code/8)+2*floor(code/16))}
Bb2b bit2_b 0 v={v(vcc)*(1-floor(code/4)+2*floor(code/8))}
Bb1b bit1_b 0 v={v(vcc)*(1-floor(code/2)+2*floor(code/4))}
Bb0b bit0_b 0 v={v(vcc)*(1-code+2*floor(code/2))}

* vctrl held at 0 V to 300 ns, then ramped to 2 V by 2.3 us
* The cal state is a run of its own with cal high from power-up, because a cal edge stalled the bias core at some corners.
Vctl vctl_src 0 pwl(0 0 300n 0 2.3u 2)
Rctl vctl_src vctrl 1k
Vcal cal 0 pwl(0 0 100n {vdd*calon})

* bias, with the unused outputs on receiving diodes
XP en en_b ib_cell1 ib_cell2 ib_conv ib_dac ib_det ib_cmp vref vcc 0 bias_ptat
XMdet ib_det ib_det 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcmp ib_cmp ib_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* converter and trim as in the top netlist
XC vctrl vref cal en ib_conv vsteer_p vsteer_n cm vcc 0 db_converter
XD bit4 bit3 bit2 bit1 bit0 bit4_b bit3_b bit2_b bit1_b bit0_b en ib_dac vsteer_n cm vcc 0 trim_dac

* The steering bases of both cells load vsteer, so the gain path is kept at DC.
XB ib_cell1 ib_cell2 vb1d vb2d en en_b vb1d vb2d vcc 0 cell_bias
XRo1 vb1d vb1 0 rppd w=4u l=0.3u
XRo2 vb2d vb2 0 rppd w=4u l=0.3u
XRterm b1 vb1 0 rppd w=20u l=3.5u
XRb2 b2 vb2 0 rppd w=1u l=4u
X1 b1 o1 vsteer_p vsteer_n vcc 0 unit_cell_1
X2 b2 o2 vsteer_p vsteer_n vcc 0 unit_cell_2
Vm1 vcc l1 0
Vm2 vcc l2 0
XRL1 l1 o1 0 rppd w=4u l=3.6u
XRL2 l2 o2 0 rppd w=10u l=1.7u

* thermal voltage
Bvt vt 0 v={8.617333e-5*(temper+273.15)}

.control
set num_threads=1
save vsteer_p vsteer_n vcc cm vt vm1#branch vm2#branch
foreach cd 0 16 31
  echo "converter: code $cd, vctrl ramp and cal"
  alterparam code = $cd
  alterparam calon = 0
  reset
  tran 1n 2.3u 0 2n uic
  let vd = (v(vsteer_p) - v(vsteer_n)) / v(vt)
  meas tran vd0 find vd at=290n
  meas tran vd03 find vd at=600n
  meas tran vd1 find vd at=1.3u
  meas tran vd18 find vd at=2.1u
  meas tran vd2 find vd at=2.3u
  meas tran vcc0 find v(vcc) at=290n
  meas tran cm0 find v(cm) at=290n
  meas tran vsp0 find v(vsteer_p) at=290n
  meas tran vsn0 find v(vsteer_n) at=290n
  meas tran vsp2 find v(vsteer_p) at=2.3u
  meas tran vsn2 find v(vsteer_n) at=2.3u
  meas tran irl1_0 find i(vm1) at=290n
  meas tran irl1_2 find i(vm1) at=2.3u
  meas tran irl2_0 find i(vm2) at=290n
  meas tran irl2_2 find i(vm2) at=2.3u
  meas tran vtv find v(vt) at=290n
  let half = (vd0 - vd2) / 2
  let droop = vd0 - vd03
  let cmdrop = vcc0 - cm0
  let dp0 = vcc0 - vsp0
  let dn0 = vcc0 - vsn0
  let dp2 = vcc0 - vsp2
  let dn2 = vcc0 - vsn2
  let i10 = 1000 * irl1_0
  let i12 = 1000 * irl1_2
  let i20 = 1000 * irl2_0
  let i22 = 1000 * irl2_2
  let vtm = 1000 * vtv
  echo "vd_code{$cd}_vctrl0_vt = $&vd0"
  echo "vd_code{$cd}_vctrl0p3_vt = $&vd03"
  echo "vd_code{$cd}_vctrl1_vt = $&vd1"
  echo "vd_code{$cd}_vctrl1p8_vt = $&vd18"
  echo "vd_code{$cd}_vctrl2_vt = $&vd2"
  echo "half_swing_code{$cd}_vt = $&half"
  echo "plateau_droop_code{$cd}_vt = $&droop"
  echo "cm_drop_code{$cd}_v = $&cmdrop"
  echo "vsteer_p_drop_code{$cd}_vctrl0_v = $&dp0"
  echo "vsteer_n_drop_code{$cd}_vctrl0_v = $&dn0"
  echo "vsteer_p_drop_code{$cd}_vctrl2_v = $&dp2"
  echo "vsteer_n_drop_code{$cd}_vctrl2_v = $&dn2"
  echo "irl1_code{$cd}_vctrl0_ma = $&i10"
  echo "irl1_code{$cd}_vctrl2_ma = $&i12"
  echo "irl2_code{$cd}_vctrl0_ma = $&i20"
  echo "irl2_code{$cd}_vctrl2_ma = $&i22"
  echo "vt_mv = $&vtm"
  wrdata converter_{$cd}.txt vd
  set plateau = $&vd0
  destroy all

  alterparam calon = 1
  reset
  tran 1n 2.3u 0 2n uic
  let vd = (v(vsteer_p) - v(vsteer_n)) / v(vt)
  meas tran vdc0 find vd at=290n
  meas tran vdc2 find vd at=2.3u
  let gap = vdc0 - $plateau
  let hold = vdc2 - vdc0
  echo "vd_code{$cd}_cal_vt = $&vdc0"
  echo "cal_minus_vctrl0_code{$cd}_vt = $&gap"
  echo "cal_vctrl2_minus_vctrl0_code{$cd}_vt = $&hold"
  destroy all
end
.endc
.end
