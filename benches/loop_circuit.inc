* Bias loops opened for Tian's method
* The decks set the supply, the enables, the vref load level and the steering bases

* Two copies of bias_ptat with the link from the amplifier output ga to the mirror
* gates g opened, one for the voltage injection and one for the current injection
XBPV bp_en bp_en_b bpv_cell1 bpv_cell2 bpv_conv bpv_dac bpv_det bpv_cmp bpv_vref vcc 0 bias_ptat link=1e-9
Vbpv_i xbpv.g xbpv.ga dc 0 ac 1
XBPI bp_en bp_en_b bpi_cell1 bpi_cell2 bpi_conv bpi_dac bpi_det bpi_cmp bpi_vref vcc 0 bias_ptat link=1e-9
Vbpi_i xbpi.g xbpi.ga dc 0 ac 0
Ibpi_i 0 xbpi.g dc 0 ac 1

* Load each copy like the startup bench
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
XCcv cbv_o1 cbv_b2 cap_cmim w=34.6u l=34.6u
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
XCci cbi_o1 cbi_b2 cap_cmim w=34.6u l=34.6u
XUi2 cbi_b2 cbi_o2 cb_sp cb_sn vcc 0 unit_cell_2
XRLi2 vcc cbi_o2 0 rppd w=10u l=1.7u
Rloadi cbi_o2 0 50
