* Power detector
.subckt detector rf_in rf_out cal cal_b ib_det det_a det_b vcc gnd

* Switched supply
* Every stage hangs from vsw, which is grounded while cal is low, so that no npn13G2
* is left with vcc across it and the block draws only leakage.
XMgate_p gate_on cal vcc vcc sg13_hv_pmos w=8u l=0.45u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XMgate_n gate_on cal gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMhead vsw gate_on vcc vcc sg13_hv_pmos w=400u l=0.45u ng=40 ad=136p as=136p pd=827u ps=827u ; about 15 ohm, 60 mV at 3.8 mA
XMoff vsw cal_b gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCvsw vsw gnd cap_cmim w=51.6u l=51.6u

* Bias input
* The switch opens ib_det while cal is low, so the PTAT source stops and its node rises to vcc.
* bias is then pulled down, so that no node of the block floats in power-down.
XMbias_on ib_det cal bias gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbias_off bias cal_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMbias_hold ib_det cal vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds ib_det at vcc, where the stopped mirror leaves it, so Newton does not overshoot it
XQbias bias bias bias_e gnd npn13G2 Nx=1 selft=0
XRbias bias_e gnd gnd rppd w=1u l=38.5u
XQsink0 sink bias sink_e0 gnd npn13G2 Nx=1 selft=0
XRsink0 sink_e0 gnd gnd rppd w=1u l=15.1u
XQsink1 sink bias sink_e1 gnd npn13G2 Nx=1 selft=0
XRsink1 sink_e1 gnd gnd rppd w=1u l=15.1u
XQsink2 sink bias sink_e2 gnd npn13G2 Nx=1 selft=0
XRsink2 sink_e2 gnd gnd rppd w=1u l=15.1u

* Reference string
* vcas and vr follow vsw, which holds the cascode and rectifier Vce away from vcc.
XRdrop vsw vcas gnd rppd w=1u l=13u ; about 0.47 V at tt, gives the inputs 0.56 V at 2.375 V and 85 C and leaves the cascodes 0.66 V
XRdrop_r vcas vr gnd rppd w=1u l=12u ; with Rdrop 25 um in all, so vr does not move
XRfoot vr sink gnd rppd w=1u l=11.2u ; sinks 0.55 V Vce at 2.375 V and 85 C, under 1.45 V at 2.625 V and -40 C
XCvcas vcas vsw cap_cmim w=18.3u l=18.3u
XCvr vr vsw cap_cmim w=18.3u l=18.3u

* Input common mode
* vb is taken from gnd by a Vbe multiplier, so that the tails keep about 0.4 V, and the tail
* current its value, at every supply and temperature. Taken from vsw, the tails ran from 0.14 V
* at 2.375 V and 85 C to 0.72 V at 2.625 V and -40 C.
XRvb_top vsw vb gnd rppd w=1u l=38.5u ; about 120 uA into the multiplier at tt
XQvb vb vb_b vb_e gnd npn13G2 Nx=1 selft=0 ; one unit, near the density of the input units
XRvb_2 vb vb_b gnd rppd w=1u l=19u ; 1 + 19/60 gives 1.32 Vbe
XRvb_1 vb_b vb_e gnd rppd w=1u l=60u ; 15.6 kohm, about 50 uA in the divider
XRvb_e vb_e gnd gnd rppd w=1u l=5u ; its drop rises with temperature as the multiplier's falls
XCvb vb gnd cap_cmim w=18.3u l=18.3u ; to gnd, because vb no longer follows vsw

XRcoll vsw coll gnd rppd w=2u l=28.6u ; rectifier collectors 0.4 V below vsw
XCcoll coll gnd cap_cmim w=25.8u l=25.8u
XRvbuf vsw vbuf gnd rppd w=4u l=6.9u ; buffer collectors about 0.5 V below vsw
XCvbuf vbuf gnd cap_cmim w=25.8u l=25.8u

* Input tap
* 37.75 like units in parallel, the Thevenin resistance of the output tap
XRtap_a0 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a1 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a2 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a3 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a4 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a5 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a6 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a7 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a8 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a9 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a10 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a11 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a12 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a13 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a14 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a15 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a16 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a17 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a18 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a19 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a20 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a21 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a22 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a23 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a24 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a25 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a26 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a27 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a28 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a29 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a30 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a31 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a32 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a33 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a34 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a35 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a36 rf_in tap_a gnd rppd w=0.5u l=11.27u
XRtap_a37 rf_in tap_a gnd rppd w=0.5u l=15.12u ; a 0.75 unit, as the output tap's last shunt unit
XCw_tap_a tap_a gnd cparasitic c=10f

* Output tap
* 13 units from rf_out and 24.75 to gnd divide by 37.75/13 (9.26 dB). The 0.26 dB above 9 dB
* leaves slow_cold and fast_hot, each with three sigma of its samples, about equal room inside
* 8 to 10 dB (see the design notes).
XRtap_b0 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b1 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b2 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b3 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b4 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b5 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b6 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b7 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b8 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b9 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b10 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b11 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRtap_b12 rf_out tap_b gnd rppd w=0.5u l=11.27u
XRshunt_b0 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b1 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b2 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b3 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b4 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b5 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b6 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b7 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b8 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b9 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b10 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b11 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b12 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b13 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b14 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b15 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b16 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b17 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b18 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b19 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b20 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b21 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b22 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b23 tap_b gnd gnd rppd w=0.5u l=11.27u
XRshunt_b24 tap_b gnd gnd rppd w=0.5u l=15.12u ; a 0.75 unit, 0.17 dB above the 37/13 of whole units
XCw_tap_b tap_b gnd cparasitic c=10f

* Preamplifier A
XCin_a tap_a in_a cap_cmim w=18.3u l=18.3u
XCbias_a bias_a gnd cap_cmim w=18.3u l=18.3u
XRin_a vb in_a gnd rppd w=1u l=19.2u
XRbias_a vb bias_a gnd rppd w=1u l=19.2u
* Eight unit devices each, because every instance draws its own area error
XQin0_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQin1_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQin2_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQin3_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQin4_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQin5_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQin6_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQin7_a casc_n_a in_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias0_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias1_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias2_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias3_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias4_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias5_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias6_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XQbias7_a casc_p_a bias_a tail_a gnd npn13G2 Nx=1 selft=0
XRtail_a tail_a gnd gnd rppd w=8u l=10.25u ; 1.2 mA at 0.4 V, wide for matching
* Cascode both sides, because the input devices' Miller capacitance on the tap, and its mismatch,
* moved the trip point by up to 0.3 dB between channels
XQcas_n_a out_n_a vcas casc_n_a gnd npn13G2 Nx=1 selft=0
XQcas_p_a out_p_a vcas casc_p_a gnd npn13G2 Nx=1 selft=0
XMcasc_n_a casc_n_a cal_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; casc_n_a has no other DC path while cal is low
XMcasc_p_a casc_p_a cal_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRload_n_a vsw out_n_a gnd rppd w=2u l=9.24u ; 1.2 kohm, 0.7 V of drop leaves the cascodes 0.6 V
XRload_p_a vsw out_p_a gnd rppd w=2u l=9.24u
XCw_out_n_a out_n_a gnd cparasitic c=5f
XCw_out_p_a out_p_a gnd cparasitic c=5f

* Rectifier A
* Each output drives its rectifier units through a follower, because the units' capacitance
* on the preamplifier load halved the swing. AC coupling keeps the preamplifier offset out of the peak reading.
XQbuf_n_a vbuf out_n_a buf_n_a gnd npn13G2 Nx=1 selft=0
XRbuf_n_a buf_n_a gnd gnd rppd w=1u l=12.6u ; 0.3 mA
XCrect_n_a buf_n_a rect_n_a cap_cmim w=16.3u l=16.3u
XRrect_n_a vr rect_n_a gnd rppd w=1u l=38.5u
XCw_rect_n_a rect_n_a gnd cparasitic c=5f
XQrect_n0_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQrect_n1_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQrect_n2_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQrect_n3_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQrect_n4_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQrect_n5_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQrect_n6_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQrect_n7_a coll rect_n_a hold_n_a gnd npn13G2 Nx=1 selft=0
XQbuf_p_a vbuf out_p_a buf_p_a gnd npn13G2 Nx=1 selft=0
XRbuf_p_a buf_p_a gnd gnd rppd w=1u l=12.6u ; 0.3 mA
XCrect_p_a buf_p_a rect_p_a cap_cmim w=16.3u l=16.3u
XRrect_p_a vr rect_p_a gnd rppd w=1u l=38.5u
XCw_rect_p_a rect_p_a gnd cparasitic c=5f
XQrect_p0_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
XQrect_p1_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
XQrect_p2_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
XQrect_p3_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
XQrect_p4_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
XQrect_p5_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
XQrect_p6_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
XQrect_p7_a coll rect_p_a hold_p_a gnd npn13G2 Nx=1 selft=0
* One hold for each half-cycle, averaged by the filter resistors. The bias side swings about
* 1.4 dB less, so a shared hold followed the input side's eight units alone.
XChold_n_a hold_n_a gnd cap_cmim w=18.3u l=18.3u
XRhold_n_a hold_n_a gnd gnd rppd w=1u l=107.2u ; 30 uA, discharges 4 dB in a few ns
XChold_p_a hold_p_a gnd cap_cmim w=18.3u l=18.3u
XRhold_p_a hold_p_a gnd gnd rppd w=1u l=107.2u
XRfilter_n_a hold_n_a det_a gnd rppd w=1u l=15u
XRfilter_p_a hold_p_a det_a gnd rppd w=1u l=15u
XCfilter_a det_a gnd cap_cmim w=18.3u l=18.3u

* Preamplifier B
XCin_b tap_b in_b cap_cmim w=18.3u l=18.3u
XCbias_b bias_b gnd cap_cmim w=18.3u l=18.3u
XRin_b vb in_b gnd rppd w=1u l=19.2u
XRbias_b vb bias_b gnd rppd w=1u l=19.2u
* Eight unit devices each, because every instance draws its own area error
XQin0_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQin1_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQin2_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQin3_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQin4_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQin5_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQin6_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQin7_b casc_n_b in_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias0_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias1_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias2_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias3_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias4_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias5_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias6_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XQbias7_b casc_p_b bias_b tail_b gnd npn13G2 Nx=1 selft=0
XRtail_b tail_b gnd gnd rppd w=8u l=10.25u ; 1.2 mA at 0.4 V, wide for matching
* Cascode both sides, because the input devices' Miller capacitance on the tap, and its mismatch,
* moved the trip point by up to 0.3 dB between channels
XQcas_n_b out_n_b vcas casc_n_b gnd npn13G2 Nx=1 selft=0
XQcas_p_b out_p_b vcas casc_p_b gnd npn13G2 Nx=1 selft=0
XMcasc_n_b casc_n_b cal_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; casc_n_b has no other DC path while cal is low
XMcasc_p_b casc_p_b cal_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRload_n_b vsw out_n_b gnd rppd w=2u l=9.24u ; 1.2 kohm, 0.7 V of drop leaves the cascodes 0.6 V
XRload_p_b vsw out_p_b gnd rppd w=2u l=9.24u
XCw_out_n_b out_n_b gnd cparasitic c=5f
XCw_out_p_b out_p_b gnd cparasitic c=5f

* Rectifier B
* Each output drives its rectifier units through a follower, because the units' capacitance
* on the preamplifier load halved the swing. AC coupling keeps the preamplifier offset out of the peak reading.
XQbuf_n_b vbuf out_n_b buf_n_b gnd npn13G2 Nx=1 selft=0
XRbuf_n_b buf_n_b gnd gnd rppd w=1u l=12.6u ; 0.3 mA
XCrect_n_b buf_n_b rect_n_b cap_cmim w=16.3u l=16.3u
XRrect_n_b vr rect_n_b gnd rppd w=1u l=38.5u
XCw_rect_n_b rect_n_b gnd cparasitic c=5f
XQrect_n0_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQrect_n1_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQrect_n2_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQrect_n3_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQrect_n4_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQrect_n5_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQrect_n6_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQrect_n7_b coll rect_n_b hold_n_b gnd npn13G2 Nx=1 selft=0
XQbuf_p_b vbuf out_p_b buf_p_b gnd npn13G2 Nx=1 selft=0
XRbuf_p_b buf_p_b gnd gnd rppd w=1u l=12.6u ; 0.3 mA
XCrect_p_b buf_p_b rect_p_b cap_cmim w=16.3u l=16.3u
XRrect_p_b vr rect_p_b gnd rppd w=1u l=38.5u
XCw_rect_p_b rect_p_b gnd cparasitic c=5f
XQrect_p0_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
XQrect_p1_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
XQrect_p2_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
XQrect_p3_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
XQrect_p4_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
XQrect_p5_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
XQrect_p6_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
XQrect_p7_b coll rect_p_b hold_p_b gnd npn13G2 Nx=1 selft=0
* One hold for each half-cycle, averaged by the filter resistors. The bias side swings about
* 1.4 dB less, so a shared hold followed the input side's eight units alone.
XChold_n_b hold_n_b gnd cap_cmim w=18.3u l=18.3u
XRhold_n_b hold_n_b gnd gnd rppd w=1u l=107.2u ; 30 uA, discharges 4 dB in a few ns
XChold_p_b hold_p_b gnd cap_cmim w=18.3u l=18.3u
XRhold_p_b hold_p_b gnd gnd rppd w=1u l=107.2u
XRfilter_n_b hold_n_b det_b gnd rppd w=1u l=15u
XRfilter_p_b hold_p_b det_b gnd rppd w=1u l=15u
XCfilter_b det_b gnd cap_cmim w=18.3u l=18.3u
.ends detector
