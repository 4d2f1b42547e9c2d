* Clocked comparator
.subckt comparator inp inn clk cal ib_cmp cmp vddd gnd

* Gate the clock with cal
XMcal_p cal_n cal vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMcal_n cal_n cal gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMeval_pa eval_m cal_n vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMeval_pb eval clk eval_m vddd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMeval_na eval clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMeval_nb eval cal_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Bias mirror
* hv devices with source switches, because ib_cmp floats up to vcc while cal is low
XMbias ib_cmp ib_cmp bias_s gnd sg13_hv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbias_on bias_s cal gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMbias_hold bias_s cal ib_cmp ib_cmp sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; shorts XMbias while cal is low, so bias_s sits at ib_cmp and not a threshold below it
XMtail1 tail1 ib_cmp tail1_s gnd sg13_hv_nmos w=20u l=1u ng=4 ad=6.8p as=6.8p pd=42.7u ps=42.7u ; 100 uA
XMtail1_on tail1_s cal gnd gnd sg13_hv_nmos w=20u l=0.45u ng=4 ad=6.8p as=6.8p pd=42.7u ps=42.7u
XMtail2 tail2 ib_cmp tail2_s gnd sg13_hv_nmos w=8u l=1u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u ; 40 uA
XMtail2_on tail2_s cal gnd gnd sg13_hv_nmos w=8u l=0.45u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u
* Hold the tails, the latch tail and eval_m while cal is low, so that none of them floats
XMtail1_off tail1 cal vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtail2_off tail2 cal vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMeval_off eval_m cal_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMlatch_off latch_tail cal vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* First preamplifier
XMin_p pre1_n inp tail1 gnd sg13_lv_nmos w=160u l=1u ng=16 ad=54.4p as=54.4p pd=331u ps=331u ; 160 um2 a side for offset
XMin_n pre1_p inn tail1 gnd sg13_lv_nmos w=160u l=1u ng=16 ad=54.4p as=54.4p pd=331u ps=331u
XRpre1_n vddd pre1_n gnd rppd w=2u l=61u
XRpre1_p vddd pre1_p gnd rppd w=2u l=61u

* Second preamplifier
XMpre2_p pre2_n pre1_p tail2 gnd sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.7u ps=34.7u
XMpre2_n pre2_p pre1_n tail2 gnd sg13_lv_nmos w=16u l=1u ng=4 ad=5.44p as=5.44p pd=34.7u ps=34.7u
XRpre2_n vddd pre2_n gnd rppd w=1u l=38.2u
XRpre2_p vddd pre2_p gnd rppd w=1u l=38.2u

* Latch
XMlatch_a side_a pre2_p latch_tail gnd sg13_lv_nmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMlatch_b side_b pre2_n latch_tail gnd sg13_lv_nmos w=4u l=0.26u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMlatch_tail latch_tail eval gnd gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
XMcross_na out_a out_b side_a gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcross_nb out_b out_a side_b gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcross_pa out_a out_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMcross_pb out_b out_a vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMreset_oa out_a eval vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMreset_ob out_b eval vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMreset_sa side_a eval vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMreset_sb side_b eval vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Buffer the latch outputs
* Equal loads on out_a and out_b, because the hold latch state would otherwise bias the decision
XMset_p set out_a vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMset_n set out_a gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMreset_p reset out_b vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMreset_n reset out_b gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Hold the decision
XMhold_q_pa hold_q_m reset vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMhold_q_pb q q_n hold_q_m vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMhold_q_na q reset gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMhold_q_nb q q_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMhold_qn_pa hold_qn_m set vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMhold_qn_pb q_n q hold_qn_m vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMhold_qn_na q_n set gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMhold_qn_nb q_n q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Clear the decision while cal is low, because the held latch otherwise has two DC states
XMclear_q q cal_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; overrides the two series hold pull-ups of 2 um
XMclear_qn q_n gnd gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches the load on q

* Output driver
XMdrive_q_p cmp_n q vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdrive_q_n cmp_n q gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdummy_qn_p dummy q_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdummy_qn_n dummy q_n gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMdrive_p cmp cmp_n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMdrive_n cmp cmp_n gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCw_cmp cmp gnd cparasitic c=5f
.ends comparator
