bias loop gains by Tian's method at the settled operating point
.include {header}
.include {netlist}
.include {nodeset}

* supply and enables
Vcc vcc 0 {{vdd}}
Vbp_en bp_en 0 {{vdd}}
Vbp_enb bp_en_b 0 0
Vcb_en cb_en 0 {{vdd}}
Vcb_enb cb_en_b 0 0

* vref load level and steering bases
Vbp_net bp_net 0 1.3
Vcb_sp cb_sp 0 {{vdd-0.52+0.0065}}
Vcb_sn cb_sn 0 {{vdd-0.52-0.0065}}

.include benches/loop_circuit.inc

.option {op_options}

.control
set num_threads=1
{op_control}
save v(xbpv.ga) v(xbpv.g) i(vbpi_i) cbv_vd1 cbv_vr1 cbv_vd2 cbv_vr2 i(vzi1) i(vzi2)

* Combine both injections into the loop gain
ac dec 40 1k 10G
let bp_tv = -v(xbpv.ga)/v(xbpv.g)
let bp_ix = i(Vbpi_i)
let bp_ti = bp_ix/(1 - bp_ix)
let bp_t = (bp_tv*bp_ti - 1)/(bp_tv + bp_ti + 2)
let bp_db = db(bp_t)
let bp_deg = 180*cph(bp_t)/pi

* Find the 0 dB crossing and check that it is the only one
let bp_fc = -1
meas ac bp_fc when bp_db=0 fall=1
if bp_fc > 0
  let bp_phase = -1000
  meas ac bp_phase find bp_deg at=bp_fc
  let bp_dc_db = bp_db[0]
  let bp_late = bp_db - 1000*(frequency le bp_fc)
  let bp_late_max = vecmax(bp_late)
  let bp_fc_mhz = bp_fc/1e6
  echo "loop gain at 1 kHz $&bp_dc_db dB, crossing at $&bp_fc_mhz MHz"
  if bp_dc_db > 6
    if bp_late_max < 0
      if bp_phase > -1000
        let pm_deg = 180 + bp_phase
        echo "pm_deg = $&pm_deg"
        echo "loop_db = $&bp_dc_db"
        echo "fc_mhz = $&bp_fc_mhz"
      end
    end
  end
end
* Replica loops: voltage and current injections combined, the worse margin reported
let worst_pm = 1000
let missed = 0
foreach n 1 2
  let tv = -v(cbv_vd$n)/v(cbv_vr$n)
  let ir = -i(vzi$n)
  let ti = (1 - ir)/ir
  let t = (tv*ti - 1)/(tv + ti + 2)
  let t_db = db(t)
  let t_deg = 180*cph(t)/pi
  * reset both results first, because a failed meas keeps the value of the loop before
  let cb_fc = -1
  let cb_phase = -1000
  let cb_missed = 1
  meas ac cb_fc when t_db=0 fall=1
  if cb_fc > 0
    meas ac cb_phase find t_deg at=cb_fc
  end
  if cb_phase > -1000
    let cb_missed = 0
    let cb_dc = t_db[0]
    let cb_pm = 180 + cb_phase
    let cb_fc_mhz = cb_fc/1e6
    echo "replica loop $n: gain at 1 kHz $&cb_dc dB, crossing at $&cb_fc_mhz MHz, margin $&cb_pm deg"
    if cb_pm < worst_pm
      let worst_pm = cb_pm
    end
  end
  if cb_missed > 0
    let missed = 1
  end
end
if missed < 1
  echo "cell_bias_pm_deg = $&worst_pm"
end
.endc

.end
