bias loop gains by Tian's method at the operating point

* Supply
Vcc vcc 0 {vdd}

* Two copies of bias_ptat with the link from the amplifier output ga to the mirror
* gates g opened, one for the voltage injection and one for the current injection
Vbp_en bp_en 0 {vdd}
Vbp_enb bp_en_b 0 0
XBPV bp_en bp_en_b bpv_cell1 bpv_cell2 bpv_conv bpv_dac bpv_det bpv_cmp bpv_vref vcc 0 bias_ptat link=1e-9
Vbpv_i xbpv.g xbpv.ga dc 0 ac 1
XBPI bp_en bp_en_b bpi_cell1 bpi_cell2 bpi_conv bpi_dac bpi_det bpi_cmp bpi_vref vcc 0 bias_ptat link=1e-9
Vbpi_i xbpi.g xbpi.ga dc 0 ac 0
Ibpi_i 0 xbpi.g dc 0 ac 1

* Load each copy like the startup bench
Vbp_net bp_net 0 1.3
XQbpv1 bpv_cell1 bpv_cell1 0 0 npn13G2 Nx=1 selft=0
XQbpv2 bpv_cell2 bpv_cell2 0 0 npn13G2 Nx=1 selft=0
XQbpv3 bpv_conv bpv_conv 0 0 npn13G2 Nx=1 selft=0
XQbpv4 bpv_dac bpv_dac 0 0 npn13G2 Nx=1 selft=0
XMbpv5 bpv_det bpv_det 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbpv6 bpv_cmp bpv_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRbpv_net bp_net bpv_vref 0 rppd w=1u l=77u
XCbpv_w bpv_vref 0 cparasitic c=100f
XQbpi1 bpi_cell1 bpi_cell1 0 0 npn13G2 Nx=1 selft=0
XQbpi2 bpi_cell2 bpi_cell2 0 0 npn13G2 Nx=1 selft=0
XQbpi3 bpi_conv bpi_conv 0 0 npn13G2 Nx=1 selft=0
XQbpi4 bpi_dac bpi_dac 0 0 npn13G2 Nx=1 selft=0
XMbpi5 bpi_det bpi_det 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbpi6 bpi_cmp bpi_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRbpi_net bp_net bpi_vref 0 rppd w=1u l=77u
XCbpi_w bpi_vref 0 cparasitic c=100f

* Replica loops of cell_bias, broken between each driver output and its replica input
Vcb_en cb_en 0 {vdd}
Vcb_enb cb_en_b 0 0
Vcb_sp cb_sp 0 {vdd-0.52+0.0065}
Vcb_sn cb_sn 0 {vdd-0.52-0.0065}

* cell_bias copy v for the voltage injection, loaded by the input networks and cells
Icbv1 vcc cbv_ib1 20u
Icbv2 vcc cbv_ib2 20u
XCBv cbv_ib1 cbv_ib2 cbv_vr1 cbv_vr2 cb_en cb_en_b cbv_vd1 cbv_vd2 vcc 0 cell_bias
Vzv1 cbv_vr1 cbv_vd1 dc 0 ac 1
Izv1 0 cbv_vd1 dc 0 ac 0
Vzv2 cbv_vr2 cbv_vd2 dc 0 ac 1
Izv2 0 cbv_vd2 dc 0 ac 0
XRov1 cbv_vd1 cbv_vb1 0 rppd w=4u l=0.3u
XCdv1 cbv_vb1 0 cap_cmim w=58u l=58u
XRtv cbv_b1 cbv_vb1 0 rppd w=20u l=3.5u
XCinv cbv_rf cbv_b1 cap_cmim w=73u l=73u
Rsv cbv_rf 0 50
XUv1 cbv_b1 cbv_o1 cb_sp cb_sn vcc 0 unit_cell_1
XRLv1 vcc cbv_o1 0 rppd w=4u l=3.6u
XRov2 cbv_vd2 cbv_vb2 0 rppd w=4u l=0.3u
XCdv2 cbv_vb2 0 cap_cmim w=58u l=58u
XRbv cbv_b2 cbv_vb2 0 rppd w=1u l=4u
XCcv cbv_o1 cbv_b2 cap_cmim w=40u l=40u
XUv2 cbv_b2 cbv_o2 cb_sp cb_sn vcc 0 unit_cell_2
XRLv2 vcc cbv_o2 0 rppd w=10u l=1.7u
Rloadv cbv_o2 0 50

* cell_bias copy i for the current injection, loaded by the input networks and cells
Icbi1 vcc cbi_ib1 20u
Icbi2 vcc cbi_ib2 20u
XCBi cbi_ib1 cbi_ib2 cbi_vr1 cbi_vr2 cb_en cb_en_b cbi_vd1 cbi_vd2 vcc 0 cell_bias
Vzi1 cbi_vr1 cbi_vd1 dc 0 ac 0
Izi1 0 cbi_vd1 dc 0 ac 1
Vzi2 cbi_vr2 cbi_vd2 dc 0 ac 0
Izi2 0 cbi_vd2 dc 0 ac 1
XRoi1 cbi_vd1 cbi_vb1 0 rppd w=4u l=0.3u
XCdi1 cbi_vb1 0 cap_cmim w=58u l=58u
XRti cbi_b1 cbi_vb1 0 rppd w=20u l=3.5u
XCini cbi_rf cbi_b1 cap_cmim w=73u l=73u
Rsi cbi_rf 0 50
XUi1 cbi_b1 cbi_o1 cb_sp cb_sn vcc 0 unit_cell_1
XRLi1 vcc cbi_o1 0 rppd w=4u l=3.6u
XRoi2 cbi_vd2 cbi_vb2 0 rppd w=4u l=0.3u
XCdi2 cbi_vb2 0 cap_cmim w=58u l=58u
XRbi cbi_b2 cbi_vb2 0 rppd w=1u l=4u
XCci cbi_o1 cbi_b2 cap_cmim w=40u l=40u
XUi2 cbi_b2 cbi_o2 cb_sp cb_sn vcc 0 unit_cell_2
XRLi2 vcc cbi_o2 0 rppd w=10u l=1.7u
Rloadi cbi_o2 0 50

* start the replica loops near their operating point
.nodeset v(cbv_vd1)=1.8 v(cbv_vd2)=1.8 v(cbi_vd1)=1.8 v(cbi_vd2)=1.8

* A larger gmin and a 1 Gohm shunt on every node let ngspice find the operating point at every
* corner with the unit cells as loads. With 10 Gohm the tt point failed in the PTAT core's Q1.
.option gmin=1e-10 rshunt=1e9

.control
set num_threads=1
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
