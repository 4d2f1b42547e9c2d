* unit cell 1
.subckt unit_cell_1 in out vsteer_p vsteer_n vcc gnd
* Every npn13G2 sets selft=0: the kit's thermal network stalls the operating point at zero current.

* emitter follower
XQ1 c1 in e1 gnd npn13G2 Nx=1 selft=0                 ; 1.5 mA, near peak fT for one unit
XRc1 vcc c1 gnd rppd w=4u l=2.6u              ; 200 ohm keeps Q1 Vce below 1.45 V at 2.625 V
XCc1 c1 gnd cap_cmim w=20u l=20u              ; 0.6 pF decouples the follower collector
XR1 e1 gnd gnd rppd w=2u l=4.2u               ; 600 ohm resistor source, 1.5 mA

* common emitter with R-C degeneration
* Q2 is four separate units, because one Nx=4 instance takes a single area draw and its mismatch set the gain spread.
XQ2a s e2b e2 gnd npn13G2 Nx=1 selft=0                ; 4 mA, 1 mA per unit
XQ2b s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2c s e2b e2 gnd npn13G2 Nx=1 selft=0
XQ2d s e2b e2 gnd npn13G2 Nx=1 selft=0
XRb2 e1 e2b gnd rppd w=8u l=0.5u              ; 25 ohm base stopper, kept low for noise
XRe e2 gnd gnd rppd w=12.4u l=0.5u            ; 16 ohm sets the cell gain, at the PCell's shortest length
XCe e2 gnd cap_cmim w=8u l=8u                 ; emitter peaking zero

* steering pair, four unit instances a side so mismatch averages
XQ3a out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3b out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3c out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ3d out vsteer_p s gnd npn13G2 Nx=1 selft=0
XQ4a c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4b c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4c c4 vsteer_n s gnd npn13G2 Nx=1 selft=0
XQ4d c4 vsteer_n s gnd npn13G2 Nx=1 selft=0

* bypass collector load
* Q4 returns to vcc through a decoupled resistor, so the common-mode level can sit high enough for Q3 at code 31 while Q4 stays below 1.4 V at maximum gain.
XRq4 vcc c4 gnd rppd w=4u l=1.5u             ; 115 ohm
XCq4 c4 gnd cap_cmim w=26u l=26u              ; 1 pF decouples the bypass collector
.ends unit_cell_1
