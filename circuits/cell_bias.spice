* cell bias with replica loops
.subckt cell_bias ib1 ib2 vr1 vr2 en en_b vb1d vb2d vcc gnd
* Every npn13G2 sets selft=0: the kit's thermal network stalls the operating point at zero current.

* reference mirrors
XMd1 ib1 ib1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   ; short devices keep the wake of ib fast
XMd2 ib2 ib2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   ; short devices keep the wake of ib fast
XMs1 ib1 en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMs2 ib2 en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* loop 1, cell 1 replica at a quarter of the current
* Every replica device runs at the current density of the device it copies, and every resistor in
* its path is the cell's resistor scaled by the current it carries, so no Vbe or ohmic offset is
* left between replica and cell at any corner.
XMt1 t1 ib1 gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 ad=3p as=3p pd=24u ps=24u        ; 400 uA tail
XMr1 xr1 ib1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u     ; 20 uA reference drop
XMc1 vcm1 ib1 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   ; 20 uA common-mode drop
XRr1 vcc xr1 gnd rppd w=1u l=108u                                                    ; 28 kohm, 0.56 V at 20 uA
XRc1 vcc vcm1 gnd rppd w=1u l=100u                                                   ; 26 kohm copies the converter's drop
XRb1r1 vr1 b1r1 gnd rppd w=2u l=0.4u                                                 ; 87 ohm, Rterm and Ro1 at the same base current
XRk1r1 vcc k1r1 gnd rppd w=4u l=2.6u                                                 ; follower collector resistor of cell 1
XQ1r1 k1r1 b1r1 e1r1 gnd npn13G2 Nx=1 selft=0                                        ; 1.5 mA, the density of cell 1 Q1
XR1r1 e1r1 gnd gnd rppd w=2u l=4.2u                                                  ; 600 ohm, the follower source of cell 1
XRs2r1 e1r1 e2br1 gnd rppd w=2u l=0.5u                                               ; base stopper, four times cell 1's
XQ2r1 s1 e2br1 e2r1 gnd npn13G2 Nx=1 selft=0                                         ; 1 mA, one of the four units of cell 1 Q2
XRe1 e2r1 gnd gnd rppd w=3.1u l=0.5u                                                  ; 64 ohm, cell 1's Re at a quarter width
XQ3r1 xs1 vcm1 s1 gnd npn13G2 Nx=1 selft=0
XRs1 vcc xs1 gnd rsil w=2u l=209u                                                    ; 730 ohm silicide, whose +3100 ppm/K holds cell 1 to 4.8 mA at fast_hot for Q3 headroom
XMa1 y1 xs1 n1 gnd sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XMb1 yd1 xr1 n1b gnd sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XRna1 n1 t1 gnd rppd w=1u l=1.25u   ; 390 ohm, so the pair steers most of its tail into y1 and vb1 slews faster at wake
XRnb1 n1b t1 gnd rppd w=1u l=1.25u  ; matches XRna1
XMla1 y1 yd1 vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XMlb1 yd1 yd1 vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XMo1 vb1d y1 vcc vcc sg13_hv_pmos w=200u l=0.45u ng=40 ad=34p as=34p pd=260u ps=260u  ; sources several mA at -40 C with y1 at its lowest swing
XCm1 vb1d z1 cap_cmim w=26u l=26u                                                    ; 1 pF Miller with its zero resistor
XRz1 z1 y1 gnd rppd w=1u l=4.5u      ; zero near the output pole
XRp1 vb1d pd1 gnd rppd w=1u l=5.5u                                                    ; 1.5 kohm standing pull-down
XMp1 pd1 en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* loop 2, cell 2 replica at an eighth of the current
XMt2 t2 ib2 gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4 ad=3p as=3p pd=24u ps=24u        ; 400 uA tail
XMr2 xr2 ib2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u     ; 20 uA reference drop
XMc2 vcm2 ib2 gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   ; 20 uA common-mode drop
XRr2 vcc xr2 gnd rppd w=1u l=108u
XRc2 vcc vcm2 gnd rppd w=1u l=100u
XRb1r2 vr2 b1r2 gnd rppd w=1u l=8.5u                                                 ; 2.3 kohm, Rb2 and Ro2 at half the base current
XRk1r2 vcc k1r2 gnd rppd w=2u l=1.2u                                                 ; cell 2's follower collector resistor at half the current
XQ1r2 k1r2 b1r2 e1r2 gnd npn13G2 Nx=1 selft=0                                        ; 1.5 mA, the density of cell 2 Q1
XR1r2 e1r2 gnd gnd rppd w=2u l=4.4u                                                  ; 600 ohm, cell 2's follower source at half the current
XRs2r2 e1r2 e2br2 gnd rppd w=1u l=0.5u                                               ; base stopper, eight times cell 2's
XQ2r2 s2 e2br2 e2r2 gnd npn13G2 Nx=1 selft=0                                         ; 1.25 mA, one of the eight units of cell 2 Q2
XRe2 e2r2 gnd gnd rppd w=3.375u l=0.5u                                               ; 59 ohm, cell 2's Re at an eighth of the width
XQ3r2 xs2 vcm2 s2 gnd npn13G2 Nx=1 selft=0
XRs2 vcc xs2 gnd rppd w=5u l=10.1u                                                   ; 540 ohm sets 1.25 mA, an eighth of cell 2
XMa2 y2 xs2 n2 gnd sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XMb2 yd2 xr2 n2b gnd sg13_hv_nmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XRna2 n2 t2 gnd rppd w=1u l=1.25u   ; as loop 1
XRnb2 n2b t2 gnd rppd w=1u l=1.25u  ; as loop 1
XMla2 y2 yd2 vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XMlb2 yd2 yd2 vcc vcc sg13_hv_pmos w=10u l=1u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XMo2 vb2d y2 vcc vcc sg13_hv_pmos w=200u l=0.45u ng=40 ad=34p as=34p pd=260u ps=260u
XCm2 vb2d z2 cap_cmim w=26u l=26u                                                    ; 1 pF Miller, as loop 1
XRz2 z2 y2 gnd rppd w=1u l=4.5u      ; zero near the output pole
XRp2 vb2d pd2 gnd rppd w=1u l=5.5u
XMp2 pd2 en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* power-down clamps
XMy1 y1 en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMy2 y2 en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMv1 vb1d en_b gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=1.7p pd=13u ps=13u
XMv2 vb2d en_b gnd gnd sg13_hv_nmos w=10u l=0.45u ng=2 ad=1.7p as=1.7p pd=13u ps=13u

* wire loads
XCw1 vb1d gnd cparasitic c=20f
XCw2 vb2d gnd cparasitic c=20f
XCw3 y1 gnd cparasitic c=5f
XCw4 y2 gnd cparasitic c=5f
.ends cell_bias
