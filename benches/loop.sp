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

* Start both copies at the mean of their operating points at tt, slow_cold, fast_hot and fast_cold
* (each bias_ptat and cell_bias node and the nodes between the blocks). With it Newton alone
* converges at tt and fast_cold, where the replica nodes alone left it failing at tt and every
* method failing at fast_cold. The unit cells' inner nodes are left out, because the extracted
* cells name them otherwise.
.nodeset v(bpi_cell1)=0.7635
.nodeset v(bpi_cell2)=0.7635
.nodeset v(bpi_cmp)=0.9119
.nodeset v(bpi_conv)=0.7635
.nodeset v(bpi_dac)=0.7635
.nodeset v(bpi_det)=0.9119
.nodeset v(bpi_vref)=1.0506
.nodeset v(bpv_cell1)=0.7635
.nodeset v(bpv_cell2)=0.7635
.nodeset v(bpv_cmp)=0.9119
.nodeset v(bpv_conv)=0.7635
.nodeset v(bpv_dac)=0.7635
.nodeset v(bpv_det)=0.9119
.nodeset v(bpv_vref)=1.0506
.nodeset v(cbi_b1)=1.8979
.nodeset v(cbi_b2)=1.9199
.nodeset v(cbi_ib1)=0.9648
.nodeset v(cbi_ib2)=0.9648
.nodeset v(cbi_o1)=1.9423
.nodeset v(cbi_o2)=1.1832
.nodeset v(cbi_rf)=0.0000
.nodeset v(cbi_vb1)=1.8980
.nodeset v(cbi_vb2)=1.9244
.nodeset v(cbi_vd1)=1.8981
.nodeset v(cbi_vd2)=1.9245
.nodeset v(cbv_b1)=1.8979
.nodeset v(cbv_b2)=1.9199
.nodeset v(cbv_ib1)=0.9648
.nodeset v(cbv_ib2)=0.9648
.nodeset v(cbv_o1)=1.9423
.nodeset v(cbv_o2)=1.1832
.nodeset v(cbv_rf)=0.0000
.nodeset v(cbv_vb1)=1.8980
.nodeset v(cbv_vb2)=1.9244
.nodeset v(cbv_vd1)=1.8981
.nodeset v(cbv_vd2)=1.9245
.nodeset v(xbpi.cf)=1.9975
.nodeset v(xbpi.cs)=2.2614
.nodeset v(xbpi.ed)=2.5308
.nodeset v(xbpi.edb)=0.0000
.nodeset v(xbpi.g)=1.5358
.nodeset v(xbpi.k1)=1.9523
.nodeset v(xbpi.k2)=2.5312
.nodeset v(xbpi.kick)=0.0000
.nodeset v(xbpi.kickb)=2.5312
.nodeset v(xbpi.kickd)=0.0000
.nodeset v(xbpi.kickdb)=2.5309
.nodeset v(xbpi.na)=1.2124
.nodeset v(xbpi.nb)=1.2117
.nodeset v(xbpi.nb8)=1.1597
.nodeset v(xbpi.ne)=0.4311
.nodeset v(xbpi.ng)=0.7633
.nodeset v(xbpi.nn)=1.0466
.nodeset v(xbpi.nref)=0.8487
.nodeset v(xbpi.nx)=1.8099
.nodeset v(xbpi.od)=1.5667
.nodeset v(xbpi.p1)=2.0760
.nodeset v(xbpi.p2)=2.0760
.nodeset v(xbpi.p3)=2.0760
.nodeset v(xbpi.p4)=2.0760
.nodeset v(xbpi.p5)=2.0768
.nodeset v(xbpi.p6)=2.0768
.nodeset v(xbpi.pa)=2.0788
.nodeset v(xbpi.pb)=2.0788
.nodeset v(xbpi.pd)=2.3865
.nodeset v(xbpi.pn)=2.0764
.nodeset v(xbpi.pr)=2.0954
.nodeset v(xbpi.s1)=0.0000
.nodeset v(xbpi.s2)=0.0000
.nodeset v(xbpi.sf)=0.0083
.nodeset v(xbpi.tail)=0.4098
.nodeset v(xbpi.vc)=0.9049
.nodeset v(xbpi.zs)=0.0079
.nodeset v(xbpv.cf)=1.9975
.nodeset v(xbpv.cs)=2.2614
.nodeset v(xbpv.ed)=2.5308
.nodeset v(xbpv.edb)=0.0000
.nodeset v(xbpv.g)=1.5358
.nodeset v(xbpv.k1)=1.9523
.nodeset v(xbpv.k2)=2.5312
.nodeset v(xbpv.kick)=0.0000
.nodeset v(xbpv.kickb)=2.5312
.nodeset v(xbpv.kickd)=0.0000
.nodeset v(xbpv.kickdb)=2.5309
.nodeset v(xbpv.na)=1.2124
.nodeset v(xbpv.nb)=1.2117
.nodeset v(xbpv.nb8)=1.1597
.nodeset v(xbpv.ne)=0.4311
.nodeset v(xbpv.ng)=0.7633
.nodeset v(xbpv.nn)=1.0466
.nodeset v(xbpv.nref)=0.8487
.nodeset v(xbpv.nx)=1.8099
.nodeset v(xbpv.od)=1.5667
.nodeset v(xbpv.p1)=2.0760
.nodeset v(xbpv.p2)=2.0760
.nodeset v(xbpv.p3)=2.0760
.nodeset v(xbpv.p4)=2.0760
.nodeset v(xbpv.p5)=2.0768
.nodeset v(xbpv.p6)=2.0768
.nodeset v(xbpv.pa)=2.0788
.nodeset v(xbpv.pb)=2.0788
.nodeset v(xbpv.pd)=2.3865
.nodeset v(xbpv.pn)=2.0764
.nodeset v(xbpv.pr)=2.0954
.nodeset v(xbpv.s1)=0.0000
.nodeset v(xbpv.s2)=0.0000
.nodeset v(xbpv.sf)=0.0083
.nodeset v(xbpv.tail)=0.4098
.nodeset v(xbpv.vc)=0.9049
.nodeset v(xbpv.zs)=0.0079
.nodeset v(xcbi.b1r1)=1.8979
.nodeset v(xcbi.b1r2)=1.9199
.nodeset v(xcbi.e1r1)=0.9651
.nodeset v(xcbi.e1r2)=0.9887
.nodeset v(xcbi.e2br1)=0.9650
.nodeset v(xcbi.e2br2)=0.9883
.nodeset v(xcbi.e2r1)=0.0670
.nodeset v(xcbi.e2r2)=0.0760
.nodeset v(xcbi.k1r1)=2.2202
.nodeset v(xcbi.k1r2)=2.2180
.nodeset v(xcbi.n1)=0.5750
.nodeset v(xcbi.n1b)=0.5765
.nodeset v(xcbi.n2)=0.5750
.nodeset v(xcbi.n2b)=0.5765
.nodeset v(xcbi.pd1)=0.9736
.nodeset v(xcbi.pd2)=0.9942
.nodeset v(xcbi.s1)=1.0388
.nodeset v(xcbi.s2)=1.0148
.nodeset v(xcbi.t1)=0.5172
.nodeset v(xcbi.t2)=0.5173
.nodeset v(xcbi.vcm1)=1.9368
.nodeset v(xcbi.vcm2)=1.9271
.nodeset v(xcbi.xr1)=1.9215
.nodeset v(xcbi.xr2)=1.9215
.nodeset v(xcbi.xs1)=1.8517
.nodeset v(xcbi.xs2)=1.8519
.nodeset v(xcbi.y1)=1.6413
.nodeset v(xcbi.y2)=1.6394
.nodeset v(xcbi.yd1)=0.8920
.nodeset v(xcbi.yd2)=0.8920
.nodeset v(xcbi.z1)=1.6413
.nodeset v(xcbi.z2)=1.6394
.nodeset v(xcbv.b1r1)=1.8979
.nodeset v(xcbv.b1r2)=1.9199
.nodeset v(xcbv.e1r1)=0.9651
.nodeset v(xcbv.e1r2)=0.9887
.nodeset v(xcbv.e2br1)=0.9650
.nodeset v(xcbv.e2br2)=0.9883
.nodeset v(xcbv.e2r1)=0.0670
.nodeset v(xcbv.e2r2)=0.0760
.nodeset v(xcbv.k1r1)=2.2202
.nodeset v(xcbv.k1r2)=2.2180
.nodeset v(xcbv.n1)=0.5750
.nodeset v(xcbv.n1b)=0.5765
.nodeset v(xcbv.n2)=0.5750
.nodeset v(xcbv.n2b)=0.5765
.nodeset v(xcbv.pd1)=0.9736
.nodeset v(xcbv.pd2)=0.9942
.nodeset v(xcbv.s1)=1.0388
.nodeset v(xcbv.s2)=1.0148
.nodeset v(xcbv.t1)=0.5172
.nodeset v(xcbv.t2)=0.5173
.nodeset v(xcbv.vcm1)=1.9368
.nodeset v(xcbv.vcm2)=1.9271
.nodeset v(xcbv.xr1)=1.9215
.nodeset v(xcbv.xr2)=1.9215
.nodeset v(xcbv.xs1)=1.8517
.nodeset v(xcbv.xs2)=1.8519
.nodeset v(xcbv.y1)=1.6413
.nodeset v(xcbv.y2)=1.6394
.nodeset v(xcbv.yd1)=0.8920
.nodeset v(xcbv.yd2)=0.8920
.nodeset v(xcbv.z1)=1.6413
.nodeset v(xcbv.z2)=1.6394
.nodeset v(xqbpi1.s1)=0.0000
.nodeset v(xqbpi1.t)=0.0000
.nodeset v(xqbpi2.s1)=0.0000
.nodeset v(xqbpi2.t)=0.0000
.nodeset v(xqbpi3.s1)=0.0000
.nodeset v(xqbpi3.t)=0.0000
.nodeset v(xqbpi4.s1)=0.0000
.nodeset v(xqbpi4.t)=0.0000
.nodeset v(xqbpv1.s1)=0.0000
.nodeset v(xqbpv1.t)=0.0000
.nodeset v(xqbpv2.s1)=0.0000
.nodeset v(xqbpv2.t)=0.0000
.nodeset v(xqbpv3.s1)=0.0000
.nodeset v(xqbpv3.t)=0.0000
.nodeset v(xqbpv4.s1)=0.0000
.nodeset v(xqbpv4.t)=0.0000

* A larger gmin and a 1 Gohm shunt on every node let source stepping converge at slow_cold, fast_hot
* and slow_hot, where Newton from the nodeset does not, and where without them every method failed
* at slow_cold (ngspice's own sequence, transient included).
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
