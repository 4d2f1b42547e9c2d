* PTAT bias and reference

.subckt bias_ptat en en_b ib_cell1 ib_cell2 ib_conv ib_dac ib_det ib_cmp vref vcc gnd link=1

* Delta-Vbe core
XQ1 na na ne gnd npn13G2 Nx=1 selft=0
XQ8a nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XQ8b nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XQ8c nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XQ8d nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XQ8e nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XQ8f nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XQ8g nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XQ8h nb8 nb8 ne gnd npn13G2 Nx=1 selft=0
XR1 nb nb8 gnd rppd w=2u l=10.4u ; 40 uA in each branch at 27 C
XRcm ne gnd gnd rppd w=2u l=44u ; lifts the amplifier inputs to about 1.2 V for headroom at -40 C
XCa na gnd cap_cmim w=6u l=6u ; matches na to the eight collectors on nb8 so the amplifier sees no false error while both charge

* Core mirror
XMPa pa g vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMCa na vc pa vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMPb pb g vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMCb nb vc pb vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* Error amplifier
XMIb od nb tail gnd sg13_hv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMLb od od vcc vcc sg13_hv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XMIa ga na tail gnd sg13_hv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
XMLa ga od vcc vcc sg13_hv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XRlink ga g gnd rppd w=4u l=1u m={link} ; the loop testbench sets link tiny to open the loop here
XMT tail nref gnd gnd sg13_hv_nmos w=6u l=0.5u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u

* Output mirrors
XMP1 p1 g vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC1 ib_cell1 vc p1 vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP2 p2 g vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC2 ib_cell2 vc p2 vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP3 p3 g vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC3 ib_conv vc p3 vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP4 p4 g vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC4 ib_dac vc p4 vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP5 p5 g vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC5 ib_det vc p5 vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMP6 p6 g vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC6 ib_cmp vc p6 vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* NMOS reference
XMPn pn g vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMCn nref vc pn vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMN0 nref nref gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Reference branch, with the cascode bias vc tapped off XR3
XMPr pr g vcc vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XMCr nx vc pr vcc sg13_hv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
XQd nx nx nn gnd npn13G2 Nx=2 selft=0
XR3a nn vc gnd rppd w=2u l=29u
XR3b vc ng gnd rppd w=2u l=29u
XQg ng ng gnd gnd npn13G2 Nx=2 selft=0

* Reference follower
XMPf cs en_b vcc vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRcf cs cf gnd rppd w=1u l=7u
XQf cf nx vref gnd npn13G2 Nx=6 selft=0 ; 120 uA keeps vref below 400 ohm with 30 uA flowing in
XMNf vref nref sf gnd sg13_hv_nmos w=12u l=0.5u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u
XMNfs sf kickdb gnd gnd sg13_hv_nmos w=24u l=0.5u ng=6 ad=4.56p as=5.76p pd=22.28u ps=26.88u ; keeps the sink off until the pre-bias ends and then ramps it in, so vref does not undershoot
* The bleed holds cf about 0.13 V below vcc before the follower conducts. Without it cf sat at
* vcc until then, and XQf reached 1.53 V collector to emitter at fast_cold as the sink ramped in.
XMNb cf nref gnd gnd sg13_hv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u ; 40 uA bleed through XRcf

* Start-up pre-bias
* While kick is high, g is tied to the diode XMPpre carrying about five mirror currents.
XMPpre pd pd vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 ad=3.8p as=6.8p pd=20.76u ps=41.36u
XMSw g kickb pd vcc sg13_hv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMSwd g kick g vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; dummy that takes back the charge XMSw releases into g
XRkd kick kickd gnd rhigh w=0.5u l=10u ; releases pd only after XMSw is off, so pd cannot pull g up
XCkd kickd gnd cap_cmim w=4u l=4u
XMDp kickdb kickd vcc vcc sg13_hv_pmos w=0.5u l=12u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDn kickdb kickd gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMS1 pd kickd s1 gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS1e s1 en s2 gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRpre s2 gnd gnd rppd w=0.5u l=12u ; about 100 uA, so g lands near its final level

* Zero-current detector
XMS3 zs nref gnd gnd sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMS2 zs gnd vcc vcc sg13_hv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 1 uA, the only start-up current left once running

* Wake pulse
XRd en ed gnd rhigh w=0.5u l=30u ; holds the pre-bias about 3 ns after en rises
XCd ed gnd cap_cmim w=6u l=6u
XMEp edb ed vcc vcc sg13_hv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEn edb ed gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Kick gate, kick = zs or (en and not ed)
XMKn1 kickb zs gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMKn2 kickb en k1 gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKn3 k1 edb gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKp1 k2 zs vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKp2 kickb en k2 vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMKp3 kickb edb k2 vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIp kick kickb vcc vcc sg13_hv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMIn kick kickb gnd gnd sg13_hv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Power-down
XMOg g en vcc vcc sg13_hv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMOa na en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOb nb8 en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOx nx en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOn ng en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOc cf en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOr nref en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMOt tail en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; tail sits between off devices in power-down
XMOs sf en_b gnd gnd sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as tail

.ends bias_ptat
