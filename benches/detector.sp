Detector and comparator testbench
.include sg13g2_stdcell.spice

.param ain=31.62m
.param frf=4g
.param mode=1 gtest=9
.param calon=0

* Supplies
VCC vcc 0 {vdd}
VDET vcc_det 0 {vdd}
VDDD vddd_cmp 0 {vddd}
VDDB vddd 0 {vddd}

* PTAT bias currents through a PMOS mirror
* The reference follows the rppd corner as bias_ptat's Delta-Vbe over rppd does, so that the
* detector's own resistor ratios see the current they see in the chip.
Bref pref 0 I=20u*(temper+273.15)/300.15*260/{rsh_rppd}
XMref pref pref vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMdet ib_det pref vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcmp ib_cmp pref vcc vcc sg13_hv_pmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCw_ib_det ib_det 0 cparasitic c=20f
XCw_ib_cmp ib_cmp 0 cparasitic c=20f

* Calibration enable at both levels
Vcal cal_s 0 PULSE({calon*vdd} {vdd} 25n 100p 100p 1u 2u)
Vcalb cal_b_s 0 PULSE({(1-calon)*vdd} 0 25n 100p 100p 1u 2u)
Vcall cal_l_s 0 PULSE({calon*vddd} {vddd} 25n 100p 100p 1u 2u)
Rcal cal_s cal 200
Rcalb cal_b_s cal_b 200
Rcall cal_l_s cal_l 200

* Clock through a standard cell
Vclk clk_s 0 PULSE(0 {vddd} 0 100p 100p 12.4n 25n)
Rclk clk_s clk_a 50
Xclk clk clk_a vddd 0 sg13g2_buf_1

* Pilot at rf_in, 50 ohm source and on-chip termination
Vin rf_in_s 0 SIN(0 {2*ain} {frf})
Rin rf_in_s rf_in 50
Rterm rf_in 0 50

* Amplifier output, Thevenin 25 ohm into 50 ohm
* Gain in dB on node gain: 11 through the wake, then one step a cycle after each rising edge.
* The steps straddle 9.33 dB, where the taps (0.26 dB above 9 dB) and the gain scale of this bench put the trip.
Vseq gain_seq 0 PWL(0 11.1 175.1n 11.1 175.3n 7.1 200.1n 7.1 200.3n 8.1 225.1n 8.1 225.3n 8.73
+ 250.1n 8.73 250.3n 9.06 275.1n 9.06 275.3n 9.43 300.1n 9.43 300.3n 9.73
+ 325.1n 9.73 325.3n 9.4 350.1n 9.4 350.3n 10.1 375.1n 10.1 375.3n 11.1)
Bgain gain 0 V=({mode} > 0.5) ? v(gain_seq) : {gtest}
Bout rf_out_s 0 V=1.5*{ain}*pow(10, v(gain)/20)*sin(2*pi*{frf}*time)
Rout rf_out_s rf_out 25
Rload rf_out 0 50

* Device under test
Xdet rf_in rf_out cal cal_b ib_det det_a det_b vcc_det 0 detector
Xcmp det_b det_a clk cal_l ib_cmp cmp vddd_cmp 0 comparator
Xload cmp_buf cmp vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(det_a) v(det_b) v(cmp) i(VDET) i(VDDD)
setplot const
let bad = 0
let trip_est = 9.33
let trip_20 = -1
let trip_30 = -1
let level = 0
let lo = 0
let hi = 0
let lo0 = 0
let hi0 = 0
let mid = 0
let n = 0
let trip = 0
let c = -1

* Wake at 11 dB, then one gain step a cycle
tran 10p 400n
let diff = v(det_b) - v(det_a)
let idet = 1e3
let idet_off = 1e3
let icmp = 1e3
let icmp_off = 1e3
meas tran idet avg i(VDET) from=380n to=399n
meas tran idet_off avg i(VDET) from=5n to=24n
meas tran icmp avg i(VDDD) from=380n to=399n
meas tran icmp_off avg i(VDDD) from=5n to=24n
if abs(idet) lt 1 & abs(idet_off) lt 1 & abs(icmp) lt 1 & abs(icmp_off) lt 1
  let idet_ma = -idet*1e3
  let idet_off_ua = -idet_off*1e6
  let icmp_ma = -icmp*1e3
  let icmp_off_ua = -icmp_off*1e6
  echo "idet_ma = $&idet_ma"
  echo "idet_off_ua = $&idet_off_ua"
  echo "icmp_ma = $&icmp_ma"
  echo "icmp_off_ua = $&icmp_off_ua"
end

* Read each decision just before the next rising edge
let errors = 0
let k = 0
compose gains values 7.1 8.1 8.73 9.06 9.43 9.73 9.4 10.1 11.1
foreach name 7p1 8p1 8p73 9p06 9p43 9p73 9p4 10p1 11p1
  let tsample = 199n + 25n*k
  let c = -1
  meas tran c find v(cmp) at=$&tsample
  if c lt -0.5
    let bad = bad + 1
  end
  let decision = c gt 0.6
  echo "cmp_$name = $&decision"
  let expected = gains[k] gt 9.33
  if decision ne expected
    let errors = errors + 1
  end
  let k = k + 1
end
if bad eq 0
  echo "decision_errors = $&errors"
end

* Settled levels and slope
let d873 = -9
let d906 = -9
let d943 = -9
let d973 = -9
let d11 = -9
let b873 = -9
let b906 = -9
let b973 = -9
let b94 = -9
let a973 = -9
meas tran d873 avg diff from=245n to=249n
meas tran d906 avg diff from=270n to=274n
meas tran d943 avg diff from=295n to=299n
meas tran d973 avg diff from=320n to=324n
meas tran d11 avg diff from=395n to=399n
meas tran b873 avg v(det_b) from=245n to=249n
meas tran b906 avg v(det_b) from=270n to=274n
meas tran b973 avg v(det_b) from=320n to=324n
meas tran b94 avg v(det_b) from=345n to=349n
meas tran a973 avg v(det_a) from=320n to=324n
let levels_ok = b873 gt 0 & b906 gt 0 & b973 gt 0 & b94 gt 0 & a973 gt 0 & d873 gt -9 & d906 gt -9 & d943 gt -9 & d973 gt -9 & d11 gt -9
let slope = (d973 - d873)*1e3
let slope_b = (b973 - b873)*1e3
let det_cm = a973
let trip_est = 9.06 + 0.37*(0 - d906)/(d943 - d906)
if levels_ok & slope gt 0 & slope_b gt 0
  echo "slope_mv_db = $&slope"
  echo "det_cm = $&det_cm"
  echo "trip_det_db = $&trip_est"
else
  let trip_est = 9.33
  let bad = bad + 1
end
if bad gt 0
  let trip_est = 9.33
end

* Wake from a cold detector, 150 ns after cal
let d175 = -9
meas tran d175 find diff at=175n
if bad eq 0 & d175 gt -9
  let wake_err_db = (d175 - d11)*1e3/slope
  echo "wake_err_db = $&wake_err_db"
end

* Settling after 0.33 dB steps down and up, on det_b and on det_b - det_a
meas tran d94 avg diff from=345n to=349n
let tol = 0.05*slope*1e-3
let tol_b = 0.05*slope_b*1e-3
let level_dn = d94 + tol
let level_up = d906 - tol
let level_dn_b = b94 + tol_b
let level_up_b = b906 - tol_b
let t_dn = -1
let t_up = -1
let t_dn_b = -1
let t_up_b = -1
meas tran t_dn when diff=$&level_dn fall=LAST from=325n to=349n
meas tran t_up when diff=$&level_up rise=LAST from=250n to=274n
meas tran t_dn_b when v(det_b)=$&level_dn_b fall=LAST from=325n to=349n
meas tran t_up_b when v(det_b)=$&level_up_b rise=LAST from=250n to=274n
if bad eq 0 & t_dn gt 0 & t_up gt 0
  let settle_dn = (t_dn - 325.2n)*1e9
  let settle_up = (t_up - 250.2n)*1e9
  let settle_ns = settle_dn
  if settle_up gt settle_dn
    let settle_ns = settle_up
  end
  echo "settle_down_ns = $&settle_dn"
  echo "settle_up_ns = $&settle_up"
  echo "settle_ns = $&settle_ns"
end
if bad eq 0 & t_dn_b gt 0 & t_up_b gt 0
  let settle_b = (t_dn_b - 325.2n)*1e9
  if t_up_b - 250.2n gt t_dn_b - 325.2n
    let settle_b = (t_up_b - 250.2n)*1e9
  end
  echo "settle_b_ns = $&settle_b"
end

* Bisect the trip point at -20 and -30 dBm
* Each trial starts from the operating point with cal high and decides on the falling edge at 37.6 ns.
alterparam mode = 0
alterparam calon = 1
foreach amplitude 31.62m 10m
  alterparam ain = $amplitude
  let lo = trip_est - 0.3 - 0.2*level
  let hi = trip_est + 0.3 + 0.2*level
  let lo0 = lo
  let hi0 = hi
  let n = 0
  while n lt 6
    let mid = (lo + hi)/2
    alterparam gtest = $&mid
    reset
    tran 10p 45n
    let c = -1
    meas tran c find v(cmp) at=44n
    if c lt -0.5
      let bad = bad + 1
    end
    if c gt 0.6
      let hi = mid
    else
      let lo = mid
    end
    let n = n + 1
  end
  let trip = (lo + hi)/2
  if lo eq lo0 | hi eq hi0 | bad gt 0
    let trip = -1
  end
  if level eq 0
    let trip_20 = trip
  else
    let trip_30 = trip
  end
  let level = level + 1
end
if trip_20 gt 0
  echo "trip_db = $&trip_20"
end
if trip_30 gt 0
  echo "trip_30_db = $&trip_30"
end
.endc
.end
