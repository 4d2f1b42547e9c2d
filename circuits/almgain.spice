* almgain top level
.include circuits/inductor.spice

.subckt almgain rf_in rf_out vctrl en hold clk rst_n done code4 code3 code2 code1 code0 vcc vddd gnd
XL clk rst_n en hold cmp cal done code4 code3 code2 code1 code0 vddd gnd cal_logic_cosim
XA rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd gnd almgain_core
.ends almgain

.subckt almgain_core rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd gnd

* level shifters to vcc
XUen en_buf en_hv en_hv_b vddd vcc gnd level_up
XBen en_buf en vddd gnd sg13g2_buf_1
XUcal cal cal_hv cal_hv_b vddd vcc gnd level_up
XU4 code4 bit4 bit4_b vddd vcc gnd level_up
XU3 code3 bit3 bit3_b vddd vcc gnd level_up
XU2 code2 bit2 bit2_b vddd vcc gnd level_up
XU1 code1 bit1 bit1_b vddd vcc gnd level_up
XU0 code0 bit0 bit0_b vddd vcc gnd level_up

* bias
XP en_hv en_hv_b ib_cell1 ib_cell2 ib_conv ib_dac ib_det ib_cmp vref vcc gnd bias_ptat
XB ib_cell1 ib_cell2 vb1d vb2d en_hv en_hv_b vb1d vb2d vcc gnd cell_bias
XRo1 vb1d vb1 gnd rppd w=4u l=0.3u                  ; 37 ohm isolates the replica loop from the decoupling
XCd1 vb1 gnd cap_cmim w=58u l=58u                   ; 5 pF grounds Rterm at RF
XRo2 vb2d vb2 gnd rppd w=4u l=0.3u
XCd2 vb2 gnd cap_cmim w=58u l=58u

* gain control and trim
XC vctrl vref cal_hv en_hv ib_conv vsteer_p vsteer_n cm vcc gnd db_converter
XD bit4 bit3 bit2 bit1 bit0 bit4_b bit3_b bit2_b bit1_b bit0_b en_hv ib_dac vsteer_n cm vcc gnd trim_dac
XCsp vsteer_p gnd cap_cmim w=45u l=45u              ; 3 pF grounds the steering bases at RF
XCsn vsteer_n gnd cap_cmim w=45u l=45u

* input network
XCpi rf_in gnd cparasitic c=40f                     ; pad and wire
XCin rf_in b1 cap_cmim w=73u l=73u                  ; 8 pF, 10 ohm at 2 GHz
XRterm b1 vb1 gnd rppd w=20u l=3.5u                 ; 50 ohm termination

* stage 1
X1 b1 o1 vsteer_p vsteer_n vcc gnd unit_cell_1
XRL1 vcc l1 gnd rppd w=4u l=3.6u                    ; 250 ohm sets most of the gain
XL1 l1 o1 peaking_inductor l=1.38n                ; lifts 12 GHz against the stage 1 load pole

* interstage
XCc o1 b2 cap_cmim w=34.6u l=34.6u                  ; 1.8 pF, so that b2 settles behind vb2 within the wake budget
XRb2 b2 vb2 gnd rppd w=1u l=4u                      ; 1.1 kohm

* stage 2 and output
X2 b2 o2 vsteer_p vsteer_n vcc gnd unit_cell_2
XRL2 vcc l2 gnd rppd w=10u l=1.7u                   ; 50 ohm back-termination
XL2 l2 o2 peaking_inductor l=0.52n                ; balances the 12 GHz droop at slow_hot against the peaking at fast_cold, extracted cells
XCout o2 rf_out cap_cmim w=73u l=73u
XCpo rf_out gnd cparasitic c=40f

* calibration detector and comparator
XT rf_in rf_out cal_hv cal_hv_b ib_det det_a det_b vcc gnd detector
XK det_b det_a clk_buf cal ib_cmp cmp vddd gnd comparator
XMcmp_hold ib_cmp cal_hv vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds ib_cmp at vcc, where the stopped mirror leaves it while cal is low
XBclk clk_buf clk vddd gnd sg13g2_buf_2

* supply decoupling
XCdv vcc gnd cap_cmim w=120u l=120u                 ; 22 pF
XCdd vddd gnd cap_cmim w=60u l=60u                  ; 5 pF

* wire loads
XCw1 o1 gnd cparasitic c=20f
XCw2 b2 gnd cparasitic c=10f
XCw3 o2 gnd cparasitic c=30f
XCw4 vsteer_p gnd cparasitic c=40f
XCw5 vsteer_n gnd cparasitic c=40f
.ends almgain_core
