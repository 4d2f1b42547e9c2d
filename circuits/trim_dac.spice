* 5-bit PTAT trim DAC
.subckt trim_dac b4 b3 b2 b1 b0 b4_b b3_b b2_b b1_b b0_b en ib_dac out out_b vcc gnd

* reference, 20 uA in sets a 19 uA LSB
* The mirror is 1 um long. At 4 um its gates held about 0.6 pF at 1.8 V, which the 20 uA reference
* took some 60 ns to charge at every wake, and ib_dac left bias_ptat's output mirror in triode at 85 C.
XMd ib_dac ib_dac gnd gnd sg13_hv_nmos w=1u l=0.93u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u   ; 0.93 um against the sinks' 1 um sets the LSB, so the largest step stays below 0.35 dB
XMs ib_dac en_b gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMeb en_b en gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XMep en_b en vcc vcc sg13_hv_pmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* binary-weighted sinks of 1 um fingers like the reference
XM0 n0 ib_dac gnd gnd sg13_hv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XM1 n1 ib_dac gnd gnd sg13_hv_nmos w=2u l=1u ng=2 ad=0.3p as=0.6p pd=2.6u ps=5.2u
XM2 n2 ib_dac gnd gnd sg13_hv_nmos w=4u l=1u ng=4 ad=0.6p as=0.9p pd=5.2u ps=7.8u
XM3 n3 ib_dac gnd gnd sg13_hv_nmos w=8u l=1u ng=8 ad=1.2p as=1.5p pd=10.4u ps=13u
XM4 n4 ib_dac gnd gnd sg13_hv_nmos w=16u l=1u ng=16 ad=2.4p as=2.7p pd=20.8u ps=23.4u

* current steering switches
XS0 out b0 n0 gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XS0b out_b b0_b n0 gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XS1 out b1 n1 gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XS1b out_b b1_b n1 gnd sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
XS2 out b2 n2 gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XS2b out_b b2_b n2 gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XS3 out b3 n3 gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XS3b out_b b3_b n3 gnd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
XS4 out b4 n4 gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
XS4b out_b b4_b n4 gnd sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* wire loads
XCw1 out gnd cparasitic c=20f
XCw2 out_b gnd cparasitic c=20f
.ends trim_dac
