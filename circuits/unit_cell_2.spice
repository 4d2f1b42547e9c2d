* unit cell 2
.subckt unit_cell_2 in out vsteer_p vsteer_n vcc gnd
* Every npn13G2 sets selft=0: the kit's thermal network stalls the operating point at zero current.

* emitter follower
XQ1a c1 in e1 gnd npn13G2 Nx=1 selft=0                ; 3 mA, 1.5 mA per unit
XQ1b c1 in e1 gnd npn13G2 Nx=1 selft=0
XRc1 vcc c1 gnd rppd w=4u l=1.2u              ; 100 ohm keeps Q1 Vce below 1.45 V at 2.625 V
XCc1 c1 gnd cap_cmim w=25u l=25u              ; 0.9 pF decouples the follower collector
XR1 e1 gnd gnd rppd w=4u l=4.4u               ; 300 ohm resistor source, 3 mA

* common emitter with R-C degeneration
* Q2 is eight separate units, because one Nx=8 instance takes a single area draw and its mismatch set the gain spread.
XQ2a s e2b e2 gnd npn13G2 Nx=1 selft=0                ; 10 mA, 1.25 mA per unit
XQ2b s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2c s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2d s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2e s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2f s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2g s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2h s e2b e2 gnd npn13G2 Nx=1 selft=0
XRb2 e1 e2b gnd rppd w=8u l=0.5u              ; base stopper
XRe e2 gnd gnd rppd w=27u l=0.5u              ; 7.4 ohm keeps the pilot linear, at the PCell's shortest length
XCe e2 gnd cap_cmim w=8u l=8u                 ; emitter peaking zero

* steering pair, ten unit instances a side so mismatch averages
XQ3a out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3b out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3c out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3d out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3e out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3f out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3g out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3h out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3i out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3j out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ4a c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4b c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4c c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4d c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4e c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4f c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4g c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4h c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4i c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4j c4 vsteer_n s gnd npn13G2 Nx=1 selft=0

* bypass collector load
* Q4 returns to vcc through a decoupled resistor, so the common-mode level can sit high enough for Q3 at code 31 while Q4 stays below 1.4 V at maximum gain.
XRq4 vcc c4 gnd rppd w=10u l=1.5u             ; 46 ohm
XCq4 c4 gnd cap_cmim w=40u l=40u              ; 2.4 pF decouples the bypass collector
.ends unit_cell_2
