Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan,
a second set of cases was raised later by reading the plan and the specification, and the first
circuit and the revised plan were reviewed once more. The table
keeps each finding, its severity, the fix taken in the design, and the run that covers it. Every
status says what the latest run shows, and a later row that closes a case is named in the
earlier one. Every run named here is an ngspice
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
     - The cal bench prints each sample's trip point, in S21 terms and in the detector's own
       ratio. The cal_ratio bench on the nominal chip puts the ratio's trip at 9.040, 9.065 and
       9.036 dB at tt, slow_cold and fast_hot, so the ratio holds within 0.03 dB (see RV-14).
       Open on the slope: 14.3 to 18.9 mV/dB, not 27, and the offset phase is not built
       (pending, detector_slope_mismatch and calibration_centring).
   * - DR-2
     - At 9 dB the pilot swings cell 2 by most of its bias, so calibration sets the large-signal
       gain and small-signal gain lands 0.3 to 0.75 dB high.
     - high
     - Cell 2 at 10 mA, trim moves no RF current, rectifiers read both half-cycles.
     - The compress bench (extracted unit cells, code 16, 8f70541) gives ip1db of -12.44,
       -13.80 and -11.37 dBm at tt, slow_cold and fast_hot, and the gain falls 0.10 dB from
       -30 dBm to the -20 dBm pilot at tt. The cal bench on the nominal chip at tt (``make
       cal-pilot``, 903adc7) ends at code 14 and 9.16 dB with the pilot at -20 and at -26 dBm
       (0.12 and 0.03 dB above the pilot gain), and at code 17 and 9.86 dB with the pilot at
       -14 dBm (0.66 dB above). On the nominal chip the chain compresses 0.17 dB at slow_cold
       and 0.08 dB at fast_hot at the calibrated code, which the residue table of the design
       notes carries.
       Closed for the -20 dBm pilot. The stretch row ip1db is missed at slow_cold by up to
       0.11 dB at code 31 (design notes, Input compression).
   * - DR-3
     - After power-down the bias nodes must slew about 1.95 V while Cin charges through Rterm, and
       the gain is 2 to 5 dB low at 50 ns.
     - high
     - Low-impedance PMOS drivers inside the replica loops, wake budgeted as residual error.
     - Wake bench (t_rewake), closed at every corner by RV-7: 27.4, 42.4 and 20.4 ns at tt, slow_cold and fast_hot. The printout of the
       error of vb1, vb2 and the stage-2 base at 50 ns with held codes 0 and 31 is not built
       (pending, wake_bias_error_printout).
   * - DR-4
     - Pulling vsteer to gnd in power-down draws 7.6 to 11 mA against the 10 uA limit.
     - high
     - vsteer is not pulled down. With the converter off it rises to vcc through its resistors.
     - Supply bench (idd_off at 85 C at every corner): 1.71, 1.53 and 2.05 uA at tt, slow_cold and fast_hot, with the logic as d_cosim
       (the logic on transistors is case 1, still open). A first supply run found 41 uA drawn
       through the converter's input divider into vctrl, and a PMOS switch now opens that path.
       Closed for the analog blocks.
   * - DR-5
     - A beta-helper replica puts replica Q2's collector at two Vbe, 1.76 to 1.96 V.
     - high
     - The replicas copy Q1, Q2 and Q3, with replica Q3's base on its own copy of the vsteer
       common-mode drop.
     - Headroom bench (codes 0, 16 and 31, vctrl 0, 1 and 2 V, cal high and low, power-down),
       rows headroom_max and headroom_min in the CI run of 6b446f0: highest 1.345, 1.325 and
       1.424 V, lowest conducting 0.591, 0.562 and 0.515 V at tt, slow_cold and fast_hot. Closed.
   * - DR-6
     - With Vd driven to 8 VT, the shared emitter follows vsteer_p and Q2's Vce reaches 1.79 V at
       fast_hot.
     - medium
     - One shared PTAT common-mode resistor, Vd held below about 3 VT over control and trim, cal
       holds the converter at its saturated-input plateau and no further.
     - The headroom bench covers vctrl 0, 1 and 2 V with cal high and low at the three corners
       (as DR-5), and the highest Vce stays under 1.5 V. The bound of 3 VT on Vd was withdrawn
       (RV-1). The lowest Vcb of Q1 and Q2 is not printed. Closed on Vce.
   * - DR-7
     - A tail-current trim gives +1.9/-4.1 dB, a first step of 0.38 dB, and 8.0 dB of best gain at
       slow_cold.
     - medium
     - The DAC trims the steering pair's base offset, 0.036 VT per LSB, so RF currents stay
       constant.
     - Cal bench: each sample's gain at code 16 before calibration and its final code. The
       wider trim of RV-2 holds every sample inside the code range: codes 11 to 16 at tt, 22 to 30 at slow_cold and 4 to 8 at fast_hot. Closed by RV-2.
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
     - ac bench range at 8 GHz at the three corners (as RV-1). The gain step when cal falls,
       which is the gap between the cal state and vctrl at 0 V, is -0.016, +0.006 and -0.138 dB
       at tt, slow_cold and fast_hot (cal bench, nominal chip, extracted cells). The 0.14 dB at
       85 C is a term of the residue (RV-14), open with calibration_centring.
   * - DR-10
     - The bench times summed to 121 CPU minutes, and a calibration sample simulated as 0.5 us of
       the whole netlist takes 3.5 to 5 minutes.
     - medium
     - Short benches for planted faults, CPU times recorded from a whole run.
     - README records the CPU of each bench from the whole CI run of the final commit. See
       RV-13 and DR-16 for the status.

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
     - The clock tree is built on the gated clock alone, so the ungated clock drives the two
       synchroniser flops and the gate with no buffer. The supply bench's disabled deck runs the
       chip with the routed gate netlist and the clock running: 2.92, 2.35 and 4.89 uA at 85 C at
       tt, slow_cold and fast_hot (``signoff sim``, schematic blocks, extracted unit cells).
       Closed.
   * - 2
     - With Q3 and Q4 as one instance each, the 10% area draw gives Vd a sigma of 0.14 VT per
       cell, which uses up the upward trim range before corners are counted.
     - high
     - Q3 and Q4 are separate unit instances, four a side in cell 1 and ten a side in cell 2, so
       the draw averages to 0.07 VT and 0.045 VT.
     - Cal bench under mismatch (10 samples a corner): every sample ends inside the trim range
       (as DR-7). Closed by RV-2.
   * - 3
     - A short low pulse on en cuts the analog bias but is not seen by the two-flop synchroniser,
       so a search decides bits on a dead detector and marks the code valid.
     - high
     - The en synchroniser is cleared asynchronously whenever en is low and released on clk, so
       every power-down aborts a search, drops done and leads to a proper wake.
     - Icarus testbench case with an 18 ns low pulse between clock edges: the search is aborted
       and done drops.
   * - 4
     - Flatness 1.57 dB at ss, 2.375 V, 85 C on the extracted cells, because L1 was tuned on
       schematic cells.
     - low
     - L2 from 0.45 to 0.52 nH, tuned on the extracted cells.
     - ``make ac-crossings``: 1.36 dB worst. Open at tt and 85 C (no operating point).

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
       3.08 to 3.61 VT); ac bench range at 8 GHz in the CI run of 6b446f0 on the extracted cells:
       35.7, 29.4 and 39.0 dB at tt, slow_cold and fast_hot. Closed.
   * - RV-2
     - The corners alone used the whole trim range.
     - high
     - Q2 of both cells split into separate units (gain sigma 0.52 to 0.15 to 0.22 dB), LSB of
       19 uA (+3.1 to +3.5 and -3.8 to -4.4 dB about code 16), and the written budget in the
       design notes.
     - Trim range budget in the design notes; cal bench in the CI run of 6b446f0 (extracted
       cells): codes 11 to 16 at tt, 22 to 31 at slow_cold and 4 to 8 at fast_hot. One slow_cold
       sample ended at code 31, the top of the range, at 9.50 dB. Closed on the range; the
       calibrated gain is RV-14.
   * - RV-3
     - npn13G2 above 1.5 V at fast_hot in every gain state, and Q3 of cell 1 at 0.39 V at code
       31 there.
     - high
     - Q4 returns through 110 ohm and 44 ohm decoupled by 1 pF and 2.4 pF, the common-mode drop
       is PTAT, the replicas copy the collector networks at the cells' density.
     - Headroom bench (rows headroom_max and headroom_min) in the CI run of 6b446f0: highest
       1.345, 1.325 and 1.424 V, lowest conducting 0.591, 0.562 and 0.515 V at tt, slow_cold and
       fast_hot, after cell 1's replica current was set by an rsil resistor (cell 1 at 4.84 mA
       at fast_hot, not 5.64 mA). Closed at the three corners; at the crossing fast_cold the
       detector's cascodes read 0.470 V (pending, see RV-11).
   * - RV-4
     - Calibrated gain 0.4 to 0.8 dB low, trip near 8.7 dB at tt.
     - high
     - Tap of 36.75/13 (9.03 dB) centres (1 + Gamma_in), compression and quantisation at tt;
       cascoded preamplifiers with eight input units biased from gnd by a Vbe multiplier, a
       follower before the rectifiers, a hold per half-cycle.
     - Detector bench (``make detector``): with the inputs biased from gnd, 18.9, 14.5 and
       20.0 mV/dB at tt, slow_cold and fast_hot and at most 4.63 mA at every crossing; residue
       recomputed in the design notes. Cal bench in the CI run of 6b446f0: mean 9.08 dB at tt.
       The slope stays below 27 mV/dB and the offset phase is not built (pending). The corners
       are RV-14.
   * - RV-5
     - cal_gain had no bench.
     - high
     - The cal bench of the plan, 10 samples a corner, in CI.
     - cal_gain runs in every CI run. In the CI run of 6b446f0 all 30 samples met, 8.41 to
       9.73 dB (see RV-14). Closed.
   * - RV-6
     - ac had no figure at slow_cold and fast_hot, loop none at tt and fast_hot, and the sweep
       covered vctrl 0 and 2 V only.
     - high
     - ac: one wake transient a code, 27 states of vctrl 0 to 2 V in 0.25 V steps at codes 0, 16
       and 31, each with its own operating point from six option sets. loop: selft = 0 on the
       bench's diode loads.
     - ac in the CI run of 6b446f0 on the extracted cells: flatness 0.18, 1.03 and 1.18 dB,
       input return loss 11.0, 11.9 and 9.84 dB over all 27 states. loop: 78.3, 81.2 and
       77.2 deg, cell_bias 61.3, 63.7 and 57.6 deg (the deck keeps its gmin and 1 Gohm shunt,
       see RV-11). supply: 1.71, 1.53 and 2.05 uA disabled at 85 C. Closed.
   * - RV-7
     - t_rewake 79.4 ns at slow_cold.
     - medium
     - Faster replica loops (output PMOS doubled, degeneration halved, loop 2's Miller matched to
       loop 1's), and trim DAC sinks of 1 um so that its reference node settles in about 15 ns.
     - Wake bench in the CI run of 6b446f0: 25.4, 40.4 and 19.4 ns at tt, slow_cold and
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
     - ``make noise`` at three corners: NF 15.9 to 16.2 dB, contributors in the design notes. On
       4520d64 it gives 16.03, 16.05 and 16.05 dB at 4 GHz at tt, slow_cold and fast_hot, which
       the datasheet states with the contributors, and the model bench prints the same path's
       NF (15.99 dB at tt). Closed as recorded.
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
     - The gate stays open while the state is not idle, so a falling en aborts the search a cycle
       later, and from then on only the synchroniser and the gate switch.
     - Icarus bench: 12 aborts at random points of a search, each checked for the restored code
       and a stopped gated clock three cycles later. Closed.
   * - DR-15
     - The supply bench does not count the logic.
     - medium
     - The disabled state is a deck of its own with the routed gate netlist and the clock running.
     - Supply bench at 85 C, as case 1. Closed.

Review of the second circuit
----------------------------

The second circuit (extracted unit cells) was read as netlists and results, and its whole CI run
was repeated on a clean clone on another 8-core machine. The figures below come from the whole CI
run that README's results table names, unless a run is named in the row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - RV-11
     - Operating points failed before a later method converged: the ac bench took 40 min 47 s
       at fast_hot, and the headroom bench gave no figure at three crossings.
     - high
     - Switches to the level that each node already sits at, on the floating nodes of the
       detector, comparator, PTAT core and converter (table in the design notes). The settle
       hand-over leaves free the nodes that held Newton at its nodeset (MIM series nodes,
       thermal and substrate nodes, the emitter of a cut-off HBT). Plain Newton with no gmin
       aid or shunt is the first method, and the earlier six stay as reported fallbacks.
     - ac and headroom benches print the count of later methods: 0 of 27 ac states at every corner, and 0, 0 and 1 of 19 headroom states (power-down at fast_hot, which needs the fourth method on fd9b218 after three recorded attempts, see the design notes) at tt, slow_cold and fast_hot, in 127 to 166 s and 202 to 241 s of ngspice CPU a corner, against 9 min 41 s and 40 min 47 s for the ac bench before. Open: the headroom
       bench had no figure at slow_hot and read 0.400 V in the detector's sink units at
       fast_hot_low. A second plain-Newton try with the cut-off cascodes' collectors free, a
       shorter settle step where the first stalls, and the detector's string moved (XRfoot 11.2
       um, XRdrop 13 um, XRdrop_r 12 um) give a figure at every crossing, 0.508 V or more except
       fast_cold, where the detector's cascodes read 0.470 V. slow_hot needs the second try in 10
       of 19 states. The loop deck starts from the mean of four corners' operating points and
       converges by Newton alone at tt, fast_cold, fast_hot_low and both passive crossings, and
       still needs its aids at slow_cold, fast_hot and slow_hot. L1 at 1.38 nH brings the ac
       bench's flatness at fast_cold from 1.665 to 1.469 dB and at fast_hot_low from 1.521 to
       1.327 dB (schematic cells, fd9b218); on the extracted cells L2 at 0.52 nH holds it to
       1.36 dB at every crossing that converges (case 4 of the second review). Open (pending rows of the crossings and the loop).
   * - RV-12
     - The search waited 6 cycles and gave each bit 2, so done came 0.57 us after en.
     - medium
     - The MSB is set with cal, the MSB waits 4 cycles and each later bit 2, from the cal_settle
       bench (slow_cold is the worst corner: 69 ns after cal, 18 to 32 ns after each later step).
       The search starts on en_sync, one cycle before en_seen, with states coded so that a start
       that meets en_sync's asynchronous fall reaches no pin.
     - Done comes 17 to 18 cycles (0.425 to 0.45 us) after en: Icarus bench with en pulses of 18
       and 2 ns at every bit and the fall of en swept over every half cycle, reset test and flow
       rows met (README's CI run), and the cal and wake decks read 0.4285 us from en at 12 ns.
       Closed.
   * - RV-13
     - The whole CI run took 67 minutes at 4d60908 and 143 minutes on a slower machine.
     - high
     - Operating points at the first try (RV-11), the shorter search (RV-12), the cal deck ends
       20 ns after the pilot steps down (540 ns against 700 ns, then 490 ns with the start on
       en_sync) and the wake deck at 750 ns, then 680 ns, against 900 ns. Step limits of 25 and
       30 ps gave more time points, not fewer, and reltol 2e-3 took 5% of the Newton iterations
       off with the same figures, so both decks now run at it.
     - Whole CI run of 6b446f0: 36 minutes 6 seconds and 235 CPU minutes on 8 cores, about 177
       of them in the 30 cal samples, so 8 cores need about 30 minutes, against 59 minutes 56
       seconds for b1566da and an aim of 30 minutes. Open after three attempts (pending,
       ci_run_time).
   * - RV-14
     - The calibrated gain's mean moved with the corner (8.90, 9.33 and 8.43 dB), and its mean
       less three sigma at fast_hot was 7.84 dB.
     - high
     - The detector's ratio was found to hold within 0.03 dB over the corners (cal_ratio bench);
       the shift is the input match of the rppd termination, which no on-chip ratio senses.
       The taps moved 0.13 dB up (37.32/13) so that both temperature ends sit about equally far
       from 9 dB, and then 0.10 dB further (37.75/13) so that both have about equal room at
       three sigma, with the same instance list and so the same mismatch draw.
     - Cal bench in the CI run of 6b446f0, 10 samples a corner: means 9.08, 9.45 and 8.68 dB
       (sigma 0.141, 0.177 and 0.159 dB) at tt, slow_cold and fast_hot, so the mean less and
       plus three sigma lies inside 8 to 10 dB at every corner (8.66 to 9.50, 8.92 to 9.98 and
       8.21 to 9.16 dB); trip_ratio_db means 9.21, 9.23 and 9.20 dB, within 0.03 dB of tt; the
       trip in S21 terms moves +0.30 and -0.30 dB with the input match, which no on-chip ratio
       senses. Cal bench on the nominal chip at the five crossings (``make cal-crossings``):
       match -0.49 to +0.19 dB, following the resistor corner alone. Closed, with 0.02 dB to
       spare at slow_cold; the offset phase is not built.
   * - RV-15
     - The first table gave the first circuit's status for rows that later rows close.
     - low
     - Every status now says what the latest run shows.
     - This table against the CI run of the final commit.
   * - RV-16
     - README's tt loop figures came from a separate run.
     - low
     - README's figures come from one whole CI run.
     - README against that run's report.

Review of the third plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 28 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and status
   * - DR-16
     - The CPU budget did not close at the measured cost of a time point.
     - high
     - Budgets of 4.5 minutes a cal sample and 9 minutes a wake corner. Reading the small-signal
       gain by an ac analysis in the cal run was not taken, because the logic in d_cosim starts
       afresh at every reset, so the operating point holds no calibrated code. The deck instead
       ends 20 ns after the pilot steps down, which moved tt sample 1 by 0.0004 dB.
     - Whole CI run of 6b446f0, each bench's CPU in README: 4 min 41 s to 7 min 49 s a cal
       sample and 9 min 19 s to 11 min 55 s a wake corner with eight runs sharing the machine,
       over both budgets at slow_cold. Open (pending, ci_run_time).
   * - DR-17
     - About 16 cycles cannot be reached under the plan's wait rule.
     - medium
     - MSB set with cal, each later bit timed to its own measured settling.
     - cal_settle bench at slow_cold and fast_hot, Icarus bench and wake bench: 17 to 18 cycles
       (as RV-12). Closed.
   * - DR-18
     - A low pulse on en shorter than a clock period must abort the search.
     - medium
     - The synchroniser is cleared asynchronously by every low en.
     - Icarus bench: pulses of 18 and 2 ns at eight points of a wake (each bit, before cal,
       the valid window, after done), on the latch edge and across the decision edge: logic
       row met. Closed.
   * - DR-19
     - A DC path added to a floating node can carry current in power-down.
     - medium
     - Every added path is a switch to the level that its node already sits at in that state.
       The shared emitter of Q3 and Q4 is left without one, because its path would go inside
       the drawn cells.
     - Supply bench at 85 C with the logic as d_cosim: 1.71, 1.53 and 2.05 uA at tt, slow_cold
       and fast_hot (2.00 uA at fast_hot before the paths). With the routed gate netlist and no
       bench aid: 2.92, 2.35 and 4.89 uA, of which vcc draws 0.02 to 0.04 uA. Closed.
   * - DR-20
     - The residue at 85 C passed 0.9 dB, and the ratio's corner shift had no line.
     - medium
     - Residue recomputed at both temperature ends with the ratio's shift as its own line (design
       notes): 9.47 dB and 8.57 dB systematic at slow_cold and fast_hot, 3 sigma of 0.46 and
       0.70 dB.
     - Cal bench mean and three sigma (as RV-14): inside the row at both ends in the CI run of
       6b446f0. The offset phase is not built. Closed.
