* linear-in-dB converter
.subckt db_converter vctrl vref cal en ib_conv vsteer_p vsteer_n cm vcc gnd
* Every npn13G2 sets selft=0: the kit's thermal network stalls the operating point at zero current.

* PTAT references
* Every mirror is built of 1 um fingers like XMd, because wider fingers moved the ratio with corner and temperature.
XMd ib_conv ib_conv gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMs ib_conv en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMi ei ib_conv gnd gnd sg13_hv_nmos w=10u l=0.5u ng=10 ad=1.5p as=1.8p pd=13u ps=15.6u     ; 200 uA input tail, large against the output pair's base current
XMt eo ib_conv gnd gnd sg13_hv_nmos w=36u l=0.5u ng=36 ad=5.4p as=5.7p pd=47u ps=49u    ; 720 uA, 3.5 VT half-swing on Rc for the steering pair's ohmic emitter drop
XMo vsteer_p ib_conv gnd gnd sg13_hv_nmos w=37u l=0.5u ng=37 ad=5.6p as=5.9p pd=49u ps=51u ; 740 uA offset centres the trim between the corners

* enable inverter
XMeb en_b en gnd gnd sg13_hv_nmos w=8u l=0.45u ng=4 ad=1.2p as=1.8p pd=10.4u ps=15.6u   ; drives the switch gates, about 1.5 pF
XMep en_b en vcc vcc sg13_hv_pmos w=16u l=0.45u ng=8 ad=2.4p as=3p pd=20.8u ps=26u

* input level shift, a quarter of vctrl around 1.5 V
XR1c vctrl bc gnd rppd w=1u l=155u                ; 40 kohm
XR2c vtop bc gnd rppd w=1u l=78.5u                ; 20.4 kohm
XR3c bc sc gnd rppd w=1u l=133.5u                 ; 34.6 kohm, 1.2 VT below the reference side at vctrl 0 V, so that vctrl at 0 V holds the cal state at 85 C
XR1r vref br gnd rppd w=1u l=155u
XR2r vtop br gnd rppd w=1u l=78.5u
XR3r br sr gnd rppd w=1u l=149u
XMtop vtop en_b vcc vcc sg13_hv_pmos w=160u l=0.45u ng=32 ad=24p as=25p pd=208u ps=215u   ; feeds the diode loads too, so wide to keep vtop within 15 mV of vcc
XMsc sc en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XMsr sr en gnd gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* cal hold, the control side is pulled off so the pair sits at its plateau
XMcal bc cal gnd gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* input pair with resistive predistortion
XQic a1 bc ec gnd npn13G2 Nx=1 selft=0
XQir a2 br er gnd npn13G2 Nx=1 selft=0
XRec ec ei gnd rppd w=2u l=2.2u                   ; 330 ohm, so vctrl at 0 V holds the cal state within 0.05 VT at 85 C
XRer er ei gnd rppd w=2u l=2.2u

* translinear loads
* The loads hang from vtop, so a1 and a2 fall with the divider in power-down and the input pair
* sees no supply.
XQd1 vtop vtop a1 gnd npn13G2 Nx=1 selft=0
XQd2 vtop vtop a2 gnd npn13G2 Nx=1 selft=0

* output pair with PTAT tail
* Four units a side keep their ohmic emitter drop small against the diodes', so the pair switches fully at the plateau.
XQona cn a1 eo gnd npn13G2 Nx=1 selft=0
XQonb cn a1 eo gnd npn13G2 Nx=1 selft=0
XQonc cn a1 eo gnd npn13G2 Nx=1 selft=0
XQond cn a1 eo gnd npn13G2 Nx=1 selft=0
XQopa cp a2 eo gnd npn13G2 Nx=1 selft=0
XQopb cp a2 eo gnd npn13G2 Nx=1 selft=0
XQopc cp a2 eo gnd npn13G2 Nx=1 selft=0
XQopd cp a2 eo gnd npn13G2 Nx=1 selft=0

* output collector switches
* With its bases low in power-down the output pair would take the whole supply from vsteer, which
* rises to vcc, so its collectors are switched off vsteer and tied to its emitters instead.
XMkp vsteer_p en_b cp vcc sg13_hv_pmos w=200u l=0.45u ng=100 ad=30p as=36p pd=260u ps=312u   ; the plateau leaves the output pair only about 0.65 V at 85 C, so under 0.1 V drop at 860 uA
XMkn vsteer_n en_b cn vcc sg13_hv_pmos w=200u l=0.45u ng=100 ad=30p as=36p pd=260u ps=312u
XMhp cp en_b eo gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMhn cn en_b eo gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* power-down paths
* With no current anywhere the pairs' emitters and the diode loads' emitters are held only by
* junctions, so each is switched to vtop, the level that vctrl sets on the whole input network.
XMza1 a1 en_b vtop gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMza2 a2 en_b vtop gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMzo eo en_b a1 gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMzi ei en_b bc gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* collector resistors and common-mode drop
XRcm vcc cm gnd rppd w=4u l=2.65u                 ; 200 ohm, PTAT drop of 0.41 V at 27 C, 0.49 V at 85 C for the steering pair's headroom
XRcp cm vsteer_p gnd rppd w=4u l=1.66u            ; 125 ohm
XRcn cm vsteer_n gnd rppd w=4u l=1.66u

* wire loads
XCw1 vsteer_p gnd cparasitic c=30f
XCw2 vsteer_n gnd cparasitic c=30f
XCw3 bc gnd cparasitic c=5f
XCw4 br gnd cparasitic c=5f
.ends db_converter
