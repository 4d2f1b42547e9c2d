Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
a second set of cases was raised later by reading the plan and the specification, and the first
circuit and the revised plan were reviewed once more. The table
keeps each finding, its severity, the fix taken in the design, and the run that covers it. The
status says what the run showed at the time of writing. Every run named here is an ngspice
simulation on transistors. Since the second circuit the whole-chip rows simulate the extracted
unit cells and the schematics of every other block; earlier runs were on the schematic alone.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - DR-1
     - A 12 dB preamplifier gives 14.5 mV/dB at the rectifier, so offsets cost 0.3 dB and the
       calibration residue reaches 1.1 to 1.3 dB.
     - high
     - Preamplifiers of about 18 dB, rectifiers of 8 separate unit instances a side reading both
       half-cycles, a large-area MOS comparator pair, random terms added in quadrature.
     - The detector block bench (``benches/detector.sp``, run from a private configuration) gave
       trip points of 9.05, 9.03 and 9.08 dB at -20 dBm and 9.06, 9.02 and 9.08 dB at -30 dBm at
       tt, slow_cold and fast_hot. Open: the rectifier moves only about 14 mV/dB, not 27, and five
       mismatch samples at tt spread the trip point by 0.21 dB (one standard deviation), mostly
       from the area draw of the preamplifiers' input and Miller-cancelling devices. The offset
       phase of the plan's fallback is not built. The cal bench prints each sample's trip point
       at the pilot: 8.60 to 9.09 dB at tt (10 samples, sigma 0.17 dB), 8.93 to 9.27 dB at
       slow_cold and 8.48 to 8.68 dB at fast_hot where the search brackets it. Still open.
   * - DR-2
     - At 9 dB the pilot swings cell 2 by most of its bias, so calibration sets the large-signal
       gain and small-signal gain lands 0.3 to 0.75 dB high.
     - high
     - Cell 2 at 10 mA, trim moves no RF current, rectifiers read both half-cycles.
     - compress bench at slow_cold. Not built yet, listed in the pending list. The wake bench
       measures the gain at the pilot's level, so its figure includes this compression. The cal
       bench reads both: the small-signal gain after calibration is 0.05 to 0.14 dB above the
       pilot gain at tt, 0.05 to 0.55 dB at slow_cold and 0.04 to 0.08 dB at fast_hot.
   * - DR-3
     - After power-down the bias nodes must slew about 1.95 V while Cin charges through Rterm, and
       the gain is 2 to 5 dB low at 50 ns.
     - high
     - Low-impedance PMOS drivers inside the replica loops, wake budgeted as residual error.
     - wake bench: t_rewake. The first attempt settled in 56 ns at tt, limited by the slew of the
       replica loop's Miller capacitor. The second attempt gives 49.4 ns at tt, 41.4 ns at
       fast_hot and 79.4 ns at slow_cold, so the case is still open at slow_cold. The printout of
       vb1, vb2 and the stage-2 base error at 50 ns with held codes 0 and 31 is not built yet.
   * - DR-4
     - Pulling vsteer to gnd in power-down draws 7.6 to 11 mA against the 10 uA limit.
     - high
     - vsteer is not pulled down. With the converter off it rises to vcc through its resistors.
     - supply bench (idd_off at 85 C at every corner): 1.65, 1.48 and 1.97 uA at tt, slow_cold and
       fast_hot in the CI run (4.0, 2.3 and 7.9 uA in an earlier run of the same deck), with the
       logic as d_cosim (see case 1 of the second review). A
       first supply run found 41 uA drawn from vcc through the converter's input divider into
       vctrl; a PMOS switch now opens that path. In a 130 ns wake run at tt, vsteer settled within
       about 30 ns of en, before vb1.
   * - DR-5
     - A beta-helper replica puts replica Q2's collector at two Vbe, 1.76 to 1.96 V.
     - high
     - The replicas copy Q1, Q2 and Q3, with replica Q3's base on its own copy of the vsteer
       common-mode drop.
     - Vce of every npn13G2 from the operating point at every corner, codes 0 and 31, cal high and
       low. Open: the sweep is not built yet, see the pending list.
   * - DR-6
     - With Vd driven to 8 VT, the shared emitter follows vsteer_p and Q2's Vce reaches 1.79 V at
       fast_hot.
     - medium
     - One shared PTAT common-mode resistor, Vd held below about 3 VT over control and trim, cal
       holds the converter at its saturated-input plateau and no further.
     - The converter's block bench sweeps vctrl 0 to 2 V at codes 0, 16 and 31: Vd stays between
       -2.73 VT and +0.99 VT at tt. The Vce sweep over vctrl at three corners is not built yet.
   * - DR-7
     - A tail-current trim gives +1.9/-4.1 dB, a first step of 0.38 dB, and 8.0 dB of best gain at
       slow_cold.
     - medium
     - The DAC trims the steering pair's base offset, 0.036 VT per LSB, so RF currents stay
       constant.
     - ac bench prints the 4 GHz gain at each code it sweeps and the largest one-LSB step. A whole
       run of the wider sweep gave 6.73, 6.88, 9.03, 10.88 and 11.00 dB at codes 0, 1, 16, 30 and
       31 at tt, that is +2.0 dB and -2.3 dB about code 16 with a largest step of 0.15 dB. The
       range is narrower than planned because the steering units' ohmic emitter resistance
       compresses the trim as it does the control (see the design notes). The cal bench prints
       each sample's gain at code 16 before calibration: 8.34 to 10.12 dB at tt, 5.58 to 8.20 dB
       at slow_cold and 9.51 to 11.76 dB at fast_hot, so the search ends at code 31 in six
       slow_cold samples and at code 0 in seven fast_hot samples. The trim range is open.
   * - DR-8
     - A fall of en in the 37 ns before the last comparator edge lets bit 0 be decided on a dead
       detector and marked valid.
     - medium
     - The code is valid only if the synchronised en is still high two cycles after the last
       decision.
     - Icarus testbench (``rtl/tb_cal_logic.sv``) sweeps the fall of en over every half cycle of a
       search with a comparator model that answers wrongly while en is low: no failure.
   * - DR-9
     - With Vd not scaled with temperature, the gap between vctrl at 0.3 V and the cal state grows
       to 0.13 dB at 85 C and the range at 2 V falls to 23.6 dB.
     - medium
     - A translinear stage with a PTAT tail makes Vd proportional to absolute temperature, the
       trim current is PTAT, and cal holds the converter input at the plateau.
     - ac bench at the three corners (range at 8 GHz). The gap between vctrl at 0 V and the cal
       state is not printed yet.
   * - DR-10
     - The bench times summed to 121 CPU minutes, and a calibration sample simulated as 0.5 us of
       the whole netlist takes 3.5 to 5 minutes.
     - medium
     - Short benches for planted faults, CPU times recorded from a whole run.
     - README records the run time of each bench from a whole CI run: 40 minutes of wall time on
       8 cores with both planted faults. The wake bench takes 11 to 13 minutes a corner, and the
       cal bench 6 to 8 CPU minutes a sample, not 1, so its 30 samples are 205 of the run's 276
       CPU minutes. Open: on a 2-core machine the run would pass CI's time limit.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - 1
     - The 40 MHz clock keeps running with en low. The logic's clock power, about 100 uA, breaks
       the 10 uA disabled limit, and a d_cosim model of the logic draws no current, so the supply
       bench cannot see it.
     - high
     - Every register but the en synchroniser sits behind a latch-based clock gate (the kit's
       ``sg13g2_lgcp_1``) that closes while en is low. The logic is also synthesised to kit
       standard cells (``circuits/cal_logic_gates.spice``, generated by ``flow/gates_to_spice.py``)
       so that its supply current can be simulated on transistors.
     - The logic power bench (``benches/logic_power.sp``) runs the routed gate netlist with the
       clock running: 12.9 uA at tt and 17.4 uA at fast_hot with en low, so the case holds and is
       still open. The clock tree puts seven buffers on the ungated clock ahead of the gate and the
       synchroniser. Letting the raw en open the gate and clocking the synchroniser from the gated
       clock gave 0.86 uA at tt and 2.93 uA at fast_hot in a trial copy, but brings an asynchronous
       enable into the gate's latch, and is not taken yet. The supply bench still uses the d_cosim
       logic; both are in the pending list.
   * - 2
     - With Q3 and Q4 as one instance each, the 10% area draw gives Vd a sigma of 0.14 VT per
       cell, which uses up the upward trim range before corners are counted.
     - high
     - Q3 and Q4 are separate unit instances, four a side in cell 1 and ten a side in cell 2, so
       the draw averages to 0.07 VT and 0.045 VT.
     - cal bench under mismatch (10 samples a corner): the code spreads from 7 to 21 at tt and
       the gain at code 16 before calibration has a sigma of 0.53 dB at tt and 0.83 dB at
       slow_cold, so the trim range does not cover corners and mismatch together. Open.
   * - 3
     - A short low pulse on en cuts the analog bias but is not seen by the two-flop synchroniser,
       so a search decides bits on a dead detector and marks the code valid.
     - high
     - The en synchroniser is cleared asynchronously whenever en is low and released on clk, so
       every power-down aborts a search, drops done and leads to a proper wake.
     - Icarus testbench case with an 18 ns low pulse between clock edges: the search is aborted
       and done drops.

Review of the first circuit
---------------------------

The first whole circuit was read as netlists and waveforms and its CI run repeated on a clean
clone. Each finding is answered below. The figures named here come from the whole CI run that
README's results table names, unless a run is named in the row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - RV-1
     - Control range 15.7, 11.7 and 9.4 dB at 8 GHz at codes 0, 16 and 31 (tt), limited by the
       DC steering law with the units' emitter resistance.
     - high
     - The converter block bench fitted Iu RE / VT = 1.58 to 1.78. The converter's half-swing is
       3.2 to 3.5 VT (720 uA tail, 1 um mirror fingers at every corner), the output pair four
       units a side, Q4 returned through a decoupled resistor.
     - Converter bench (``make converter``) at three corners and the five crossings (half-swing
       3.08 to 3.61 VT); ac bench range at 8 GHz in the CI run of 4d60908 on the extracted cells:
       36.7, 29.5 and 41.6 dB at tt, slow_cold and fast_hot. Closed.
   * - RV-2
     - The corners alone used the whole trim range.
     - high
     - Q2 of both cells split into separate units (gain sigma 0.52 to 0.15 to 0.22 dB), LSB of
       19 uA (+3.1 to +3.5 and -3.8 to -4.4 dB about code 16), and the written budget in the
       design notes.
     - Trim range budget in the design notes; cal bench in the CI run of 4d60908 (extracted
       cells): 8.69 to 9.06 dB at tt (codes 9 to 16), 9.07 to 9.69 dB at slow_cold (codes 19 to
       28), 8.20 to 8.86 dB at fast_hot (codes 2 to 8). Closed, with 0.2 dB left at fast_hot.
   * - RV-3
     - npn13G2 above 1.5 V at fast_hot in every gain state, and Q3 of cell 1 at 0.39 V at code
       31 there.
     - high
     - Q4 returns through 110 ohm and 44 ohm decoupled by 1 pF and 2.4 pF, the common-mode drop
       is PTAT, the replicas copy the collector networks at the cells' density.
     - Headroom bench (rows headroom_max and headroom_min) in the CI run of 4d60908: highest
       1.347, 1.349 and 1.424 V, lowest conducting 0.610, 0.586 and 0.514 V at tt, slow_cold and
       fast_hot, after cell 1's replica current was set by an rsil resistor (cell 1 at 4.84 mA
       at fast_hot, not 5.64 mA). Closed at the three corners; at three of the five crossings the
       bench finds no operating point (pending).
   * - RV-4
     - Calibrated gain 0.4 to 0.8 dB low, trip near 8.7 dB at tt.
     - high
     - Tap of 36.75/13 (9.03 dB) centres (1 + Gamma_in), compression and quantisation at tt;
       cascoded preamplifiers with eight input units biased from gnd by a Vbe multiplier, a
       follower before the rectifiers, a hold per half-cycle.
     - Detector bench (``make detector``): with the inputs biased from gnd, 18.9, 14.5 and
       20.0 mV/dB at tt, slow_cold and fast_hot and at most 4.63 mA at every crossing; residue
       recomputed in the design notes. Cal bench in CI: 8.69 to 9.06 dB at tt (mean 8.90). The
       slope stays below 27 mV/dB and the offset phase is not built (pending).
   * - RV-5
     - cal_gain had no bench.
     - high
     - The cal bench of the plan, 10 samples a corner, in CI.
     - cal_gain in the CI run of 4d60908: every one of 30 samples met, as RV-2. Closed.
   * - RV-6
     - ac had no figure at slow_cold and fast_hot, loop none at tt and fast_hot, and the sweep
       covered vctrl 0 and 2 V only.
     - high
     - ac: one wake transient a code, 27 states of vctrl 0 to 2 V in 0.25 V steps at codes 0, 16
       and 31, each with its own operating point from six option sets. loop: selft = 0 on the
       bench's diode loads.
     - ac in the CI run of 4d60908 on the extracted cells, L1 at 1.5 nH: flatness 0.13, 1.12
       and 1.11 dB, input return loss 11.0, 11.9 and 9.86 dB over all 27 states. loop: 78.4,
       81.2 and 77.3 deg, cell_bias 61.3, 63.7 and 57.6 deg (the tt operating point needed a
       1 Gohm shunt after the CI run, run loop_all). supply: 1.67, 1.49 and 2.00 uA disabled at
       85 C, after a 1 Mohm offset on det_a resolved the comparator in the bench. Closed.
   * - RV-7
     - t_rewake 79.4 ns at slow_cold.
     - medium
     - Faster replica loops (output PMOS doubled, degeneration halved, loop 2's Miller matched to
       loop 1's), and trim DAC sinks of 1 um so that its reference node settles in about 15 ns.
     - Wake bench in the CI run of 4d60908: 27.4, 42.4 and 20.4 ns at tt, slow_cold and
       fast_hot, after the replica loops' degeneration went to 390 ohm (attempt 5). Closed.
   * - RV-8
     - Self-heating not simulated.
     - medium
     - ``benches/selfheat.sp`` applies the kit's selft = 1 rise as dtemp: cells alone +19 to
       +24% current, cells and density-matched replicas together within 1.6%, so the schematic
       benches keep selft = 0 on both sides.
     - ``make selfheat`` at tt and fast_hot, recorded in the design notes. Closed.
   * - RV-9
     - NF 15.3 to 17.8 dB, two thirds from cell 1.
     - medium
     - Base stopper of cell 1 halved to 25 ohm (-0.28 dB). Q1 of cell 1 as two units (-0.45 dB)
       needs the replica follower rescaled and is not applied.
     - ``make noise`` at three corners: NF 15.9 to 16.2 dB, contributors in the design notes.
       Closed as recorded.
   * - RV-10
     - The detector block bench and the logic power bench ran from a private configuration.
     - low
     - Both run from ``benches/blocks.toml`` (``make detector``, ``make logic_power``), with the
       converter, noise, self-heating and unit-cell benches and the crossing corners.
     - logic_power at tt from the committed configuration: 12.9 uA idle, 65.1 uA during a
       search. Closed.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - DR-11
     - A half-swing sized from Iu RE = 1.1 VT gives about 12 dB, not 23.
     - high
     - Half-swing sized from the fitted law (3.4 VT at tt), Q4's headroom rechecked at 85 C.
     - Converter bench and ac range: as RV-1.
   * - DR-12
     - With 14 mV/dB the random term is 0.32 dB and the total 1.08 dB.
     - high
     - Random term cut by the rebuilt preamplifiers and holds (0.28 dB at 3 sigma); measured
       total 0.88 dB. With the inputs biased from gnd the slope is 14.5 to 20.0 mV/dB, and the
       offset phase is not built.
     - Cal bench trip points and the residue table in the design notes. Open on the slope.
   * - DR-13
     - Q3 saturates at 85 C at the highest code, and a replica Q3 with a copied collector
       network carries 1/a times the current.
     - high
     - Q4's collector through a decoupled resistor, replica networks scaled by their currents,
       the headroom bench prints the lowest Vce too.
     - Headroom bench: as RV-3.
   * - DR-14
     - A clock gate enabled by the synchronised en alone stops the search before it is aborted.
     - medium
     - Not taken in this work: the logic's clock tree and gate are the subject of the disabled
       current with the logic, which stays open.
     - Pending (logic_supply_current).
   * - DR-15
     - The supply bench does not count the logic.
     - medium
     - Not taken in this work, as DR-14.
     - Pending (logic_supply_current).
