bias_ptat start-up after an enable step and after a slow supply ramp

* Ramp both supplies over 10 us
Vcc vcc 0 pwl(0 0 10u {vdd})
Vdd vddd 0 pwl(0 0 10u {vddd})

* Hold enable high through the ramp, drop it at 12 us, step it at 13 us with a 100 ps edge
Ven src 0 pwl(0 0 10u {vddd} 12u {vddd} 12.0001u 0 13u 0 13.0001u {vddd})
Rsrc src in 1k
XC_in in 0 cparasitic c=5f
XLU in en en_b vddd vcc 0 level_up
XC_en en 0 cparasitic c=30f
XC_enb en_b 0 cparasitic c=30f

* Device under test
XDUT en en_b ib_cell1 ib_cell2 ib_conv ib_dac ib_det ib_cmp vref vcc 0 bias_ptat

* Load each output with a receiving diode and its wire
Vm1 ib_cell1 d1 0
Vm2 ib_cell2 d2 0
Vm3 ib_conv d3 0
Vm4 ib_dac d4 0
Vm5 ib_det d5 0
Vm6 ib_cmp d6 0
XQ1 d1 d1 0 0 npn13G2 Nx=1
XQ2 d2 d2 0 0 npn13G2 Nx=1
XQ3 d3 d3 0 0 npn13G2 Nx=1
XQ4 d4 d4 0 0 npn13G2 Nx=1
XM5 d5 d5 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 d6 d6 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCw1 ib_cell1 0 cparasitic c=50f
XCw2 ib_cell2 0 cparasitic c=50f
XCw3 ib_conv 0 cparasitic c=50f
XCw4 ib_dac 0 cparasitic c=50f
XCw5 ib_det 0 cparasitic c=50f
XCw6 ib_cmp 0 cparasitic c=50f

* Load vref with the converter resistor network
Vnet net 0 1.3
XRnet net vref 0 rppd w=1u l=77u
XCwr vref 0 cparasitic c=100f

.control
set num_threads=1
save v(in) v(vddd) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) v(xdut.cf) v(vref)
tran 20p 14u 0 1n

* Find the enable edge at the level shifter input
let ein = v(in) - 0.5*v(vddd)
let ten = -1
meas tran ten when ein=0 rise=1 from=12.5u

* Time each output into its 2% band, and compare the current after the ramp
let slowest = -1
let cell1_ns = -1
let ramp_ratio = -1
foreach k 1 2 3 4 5 6
  let fin$k = 0
  let after$k = 0
  let tset$k = -1
  meas tran fin$k avg i(vm$k) from=13.9u to=14u
  meas tran after$k avg i(vm$k) from=11.9u to=12u
  if fin$k > 0
    let err = abs(i(vm$k)/fin$k - 1)
    meas tran tset$k when err=0.02 cross=last from=12.9u
    if tset$k > 0
      let settle = (tset$k - ten)*1e9
      echo "ib$k settles in $&settle ns"
      if settle > slowest
        let slowest = settle
      end
      if $k = 1
        let cell1_ns = settle
        let ramp_ratio = after$k/fin$k
      end
    end
  end
end

* Report the reference follower's highest Vce, which must stay at or below 1.5 V
let vce_follower = v(xdut.cf) - v(vref)
let follower_peak = vecmax(vce_follower)
echo "XQf peaks at $&follower_peak V collector to emitter"

* Print the figures
if ten > 0
  if slowest > 0
    echo "en_ns = $&slowest"
  end
  if cell1_ns > 0
    echo "en_cell1_ns = $&cell1_ns"
  end
end
if ramp_ratio > 0
  echo "ramp_ratio = $&ramp_ratio"
end
.endc

.end
