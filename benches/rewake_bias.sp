almgain bias error 50 ns after a re-enable on held codes 0 and 31
* The chip is enabled with cal low and code 0 until its bias settles, disabled for 80 ns and
* re-enabled at 380 ns, then the code steps to 31 while enabled and the same is repeated with a
* re-enable at 980 ns. Each node is read 50 ns after its re-enable against its settled level.

* supplies, ramped from zero
VCC vcc 0 pwl(0 0 5n {vdd})
VDD vddd 0 pwl(0 0 5n {vddd})

* logic pins through standard cells
Ven en_src 0 pwl(0 0 20n 0 20.1n {vddd} 300n {vddd} 300.1n 0 380n 0 380.1n {vddd} 900n {vddd} 900.1n 0 980n 0 980.1n {vddd})
Vcal cal_src 0 0
Vclk clk_src 0 pulse(0 {vddd} 5n 100p 100p 12.4n 25n)
Vcode code_src 0 pwl(0 0 600n 0 600.1n {vddd})
XBen en en_src vddd 0 sg13g2_buf_1
Rclk clk_src clk_r 50
XBclk clk clk_r vddd 0 sg13g2_buf_1
XBcal cal cal_src vddd 0 sg13g2_buf_1
XB4 code4 code_src vddd 0 sg13g2_buf_1
XB3 code3 code_src vddd 0 sg13g2_buf_1
XB2 code2 code_src vddd 0 sg13g2_buf_1
XB1 code1 code_src vddd 0 sg13g2_buf_1
XB0 code0 code_src vddd 0 sg13g2_buf_1

* control voltage at maximum gain, RF ports quiet
Vctl vctl_src 0 0
Rctl vctl_src vctrl 1k
Rs rf_in 0 50
Rload rf_out 0 50

* device under test
.include circuits/almgain.spice
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0 almgain_core
XBcmp cmp_load cmp vddd 0 sg13g2_buf_1

* Floating inner nodes of the powered-down detector need a larger gmin and a 10 Gohm shunt on every
* node for the operating point.
.option gmin=1e-10 rshunt=1e10

.control
set num_threads=1
save xa.vb1 xa.vb2 xa.b1 xa.b2 en
tran 0.1n 1040n 0 0.2n

* Read each node settled and 50 ns after each re-enable
let bad = 0
let worst = 0
foreach node vb1 vb2 b1 b2
  let settled0 = -99
  let early0 = -99
  let settled31 = -99
  let early31 = -99
  meas tran settled0 avg v(xa.$node) from=280n to=300n
  meas tran early0 find v(xa.$node) at=430n
  meas tran settled31 avg v(xa.$node) from=880n to=900n
  meas tran early31 find v(xa.$node) at=1030n
  if settled0 lt -90 | early0 lt -90 | settled31 lt -90 | early31 lt -90
    let bad = bad + 1
  else
    let error0 = (early0 - settled0)*1e3
    let error31 = (early31 - settled31)*1e3
    echo "{$node}_err_code0_mv = $&error0"
    echo "{$node}_err_code31_mv = $&error31"
    if abs(error0) gt worst
      let worst = abs(error0)
    end
    if abs(error31) gt worst
      let worst = abs(error31)
    end
  end
end
if bad eq 0
  echo "worst_err_mv = $&worst"
end
.endc
.end
