Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix.
Figures are from ngspice simulations at the corner named, on the schematic unless the entry says
that the unit cells were extracted.

Gain path and bias
------------------

Stage inputs shorted by the trim bits
   The whole-chip operating point put the second stage out of current (gain near -78 dB at 4 GHz,
   tt), and ngspice's gmin and source stepping failed. The cause was a net-name collision in the
   top netlist: the level-shifted trim bits were named ``b1`` and ``b2``, the names of the two
   stage inputs, so CMOS outputs drove the bases of the followers. The bits are now ``bit0`` to
   ``bit4``.

Operating point of the enabled chip
   Even with the names fixed, the DC operating point of the enabled chip did not converge with
   the detector and comparator present, and ngspice's transient fallback ended on a state that
   was not settled. The small-signal and calibration benches therefore wake the chip in a
   transient from the power-up state (which converges), settle it for 700 ns, and hand every
   node voltage to the AC analysis as a nodeset.

Self-heating of npn13G2
   With the kit's self-heating network (``selft=1``) the operating point failed with
   "temperature limiting function received NaN" at zero current, which every power-down state
   has, and at fast_hot in the replica loops. Every npn13G2 instance sets ``selft=0``. The unit
   cells' own heating (up to about 20 K in the second stage's Q2 by the kit's thermal resistance)
   is therefore not simulated in the benches. The self-heating deck of the second circuit (see
   Self-heating below) applies it and shows that the density-matched replica heats as the cells
   do.

Replica loop margin
   The first replica loop (Miller capacitor of 0.5 pF, 4 kohm pull-down, 10 pF on the bias node)
   had 26 degrees of phase margin at tt. The output pole sat at the bias node's decoupling. The
   pull-down was lowered to 1.5 kohm, the decoupling moved behind a 37 ohm isolating resistor in
   the top netlist and cut to 5 pF, the Miller capacitor raised to 1.5 pF and the amplifier tail
   doubled to keep its slew rate. The margin is now 58 degrees at tt (loop bench).

Gain droop at 12 GHz
   With the detector taps and pad loads in place, the gain at 12 GHz fell 1.56 dB below its
   4 GHz value (code 16, tt), against the 1.5 dB limit. The peaking inductors went from 1.0 nH
   and 0.2 nH to 1.3 nH and 0.45 nH, which holds the gain within 0.3 dB from 2 to 12 GHz at
   code 16 and tt.

PTAT bias
---------

Core trapped at about 1 uA
   A permanent diode on the mirror gate ``g`` took the amplifier's pull-down current. The diode
   is now switched in only while the start-up kick is high.

Pre-bias switch that never conducted
   An NMOS pass switch for the pre-bias did not turn on near 1.5 V because of body effect. It is
   a PMOS switch.

Start-up sensor settling at mid-level
   A latch-type sensor saw its own current drop when the pre-bias was released. The kick is now
   the OR of a small-threshold zero-current detector and a fixed wake pulse of about 3 ns.

Slow wake from the cascode gate
   Cascode gates on ``nb8`` doubled that node's capacitance on top of eight collector-substrate
   capacitances, and the wake took about 19 ns. The cascode gate is tapped off the reference
   resistor and each core branch runs at 40 uA.

False amplifier error during wake
   ``nb8`` charged slower than ``na``, so the amplifier overshot. A 54 fF MIM capacitor on ``na``
   balances the two. 150 fF over-balanced them and stalled the wake.

Starved amplifier at -40 C
   With inputs near 1.0 V the hv NMOS pair had no headroom. A larger shared emitter resistor
   lifts the common mode to about 1.2 V.

Supply sensitivity
   A resistor-biased amplifier tail moved the output 1.3% over the supply range. A PTAT tail from
   ``nref`` brings it to 0.4%.

Mirror fingers
   NMOS mirrors with 5 um fingers against a 2 um reference gave 68 uA instead of 105 uA at
   slow_cold and 520 ohm at vref. Every NMOS mirror now uses 2 um fingers.

Release kick on ``g``
   Releasing the pre-bias node before its switch opened coupled +50 mV into ``g`` (-30% current).
   The pre-bias device is its own diode, released through an RC delay. slow_cold wake went from
   15.4 ns to 11.7 ns.

vref undershoot at wake
   The follower's NMOS sink pulled vref below its final value before the follower conducted, and
   the follower's Vce reached 1.62 V. The sink is gated by the slowly released pre-bias signal,
   which leaves 1.47 V at fast_hot. A 0.3 ns spike to 1.53 V remains at ff, 2.625 V and -40 C,
   a crossing outside the sign-off corners, and is listed as open.

Loop-break hook
   An ``.if`` hook to open the loop for the loop bench instantiated both branches under the
   sign-off command. A resistor of multiplier ``link`` between the amplifier output and the mirror
   gates replaces it; only the loop bench sets it small.

Calibration logic
-----------------

Glitch after a short en pulse
   With cal and done gated by the synchronised en alone, they rose on the clock edge where the
   aborting registers fell on the later gated clock. The outputs are gated by the synchronised en
   and its resampled copy ``en_seen``.

Split state near the commit edge
   The synchronised en falls asynchronously, so a fall near the commit edge could mark the code
   valid without storing it. One flop (``en_seen``) resamples it for the whole state machine, at
   the cost of one cycle (done comes 22 to 23 cycles after en).

Slack in the wrong unit
   OpenSTA's ``sta::worst_slack_cmd`` returns seconds, so the first flow readout printed 0.000 ns.
   The script formats it with ``sta::format_time``.

Wake and re-wake
----------------

Slow wake of the bias nodes (t_rewake, attempt 1)
   The first whole-chip wake took about 75 ns from en to gain within 0.5 dB at tt. The PTAT
   outputs reached their diodes only 25 ns after en, because the mirror inputs of the cell bias
   were 2 um long, and vb1 then slewed at 36 mV/ns: the amplifier tail was starved by its 5 kohm
   degeneration, so only a fraction of it charged the Miller capacitor. The gain converter's
   vsteer nodes settled with a 15 ns time constant (2.5 kohm common-mode resistor on 6 pF). Fix:
   0.5 um mirror devices, a 400 uA tail with 2.6 kohm degeneration, and the converter rescaled to
   a quarter of its resistance at four times its current (625 ohm and 125 ohm). The whole-chip
   wake bench then gave 56.4 ns for the re-wake with a held code at tt, against 50 ns.

Slow wake of the bias nodes (t_rewake, attempt 2)
   vb1 still slewed at about 65 mV/ns, set by the tail current on a 1.5 pF Miller capacitor.
   Loop 1 now has 1.0 pF in series with 1.3 kohm (a zero near the output pole), which keeps 56
   degrees of margin at tt and slews vb1 at about 95 mV/ns. Loop 2, whose node is not the slowest,
   keeps 1.5 pF with 850 ohm.

Bias error 50 ns after a re-enable
   The wake budget allows 6 mV of error on vb1, vb2 and cell 2's base 50 ns after a re-enable
   on a held code. The rewake_bias bench (``make rewake_bias CORNER=slow_cold``,
   ``benches/rewake_bias.sp`` in ``benches/blocks.toml``, schematic cells) enables the chip with
   cal low and code 0, disables it for 80 ns, re-enables it, then steps the code to 31 while
   enabled and repeats, and reads each node 50 ns after each re-enable against its level over
   the 20 ns before the disable. Errors in mV at codes 0 and 31, about 3 CPU minutes a corner:

   .. list-table::
      :header-rows: 1

      * - node
        - tt
        - slow_cold
        - fast_hot
      * - vb1
        - 0.004, 0.004
        - -0.40, -0.40
        - -0.005, -0.005
      * - vb2
        - -0.009, -0.012
        - -0.71, -1.05
        - -0.005, -0.006
      * - b1, cell 1's base
        - 0.003, 0.003
        - -0.79, -0.79
        - -0.004, -0.004
      * - b2, cell 2's base
        - -0.08, -0.12
        - -4.78, -7.04
        - -0.003, -0.008

   At slow_cold cell 2's base was still 7.04 mV low at code 31, over the 6 mV of the budget,
   although t_rewake there was 42.4 ns against 50 ns in the wake bench (CI run of b1566da).

Stage 2 base behind the interstage capacitor (rewake_bias_error)
   A copy of the rewake_bias deck that also saves o1 shows what is slow. vb2 slews from about 12 ns
   to about 38 ns after en at slow_cold and is within 1 mV at 50 ns. b2 follows it through Rb2
   while Cc swings from about 2.4 V in power-down (o1 at vcc, b2 at gnd) to its enabled level, so
   b2 lags vb2 by about 600 mV at 30 ns, by 112 mV (code 0) and 163 mV (code 31) at 40 ns, and by
   4.1 and 6.0 mV at 50 ns. That is a time constant of about 3 ns, (Rb2 + RL1) Cc at the slow
   corner, in cascade with vb2's own settling, and b2 has only the 12 ns after vb2 stops to settle.
   Code 31 is
   worse because o1 settles lower there, so Cc swings further. Three fixes were tried at slow_cold
   (rewake_bias deck, schematic cells):

   .. list-table::
      :header-rows: 1

      * - attempt
        - b2 error at codes 0 and 31 (mV)
        - result
      * - PMOS switch (20 um) across Rb2, its gate en_hv through rhigh (44 um) on 490 fF
        - -0.33, -1.93
        - vb2 -1.63 and -2.36 mV, and the gate still at 0.83 V at 50 ns, so the switch still loads
          the stage 2 input when the gain is read
      * - the same gate with rhigh of 22 um
        - -4.65, -7.00
        - the switch opens at about 30 ns, before vb2 has settled
      * - a sharp gate (rhigh of 17.5 um on 490 fF from en_hv_b, reset in power-down, and an
          inverter), opening at about 42 ns
        - +3.89, +4.31
        - b2 follows vb2's overshoot and the opening kicks it by up to 48 mV at 45 ns, and the
          opening time moves with rhigh and the inverter threshold at each corner
      * - Cc cut from 2.4 to 1.8 pF (34.6 um), Rb2 kept
        - -2.07, -3.39
        - kept

   The switch was not kept, because its timing has to follow vb2's slew at every corner and it
   holds the gain down while it conducts. The smaller Cc shortens the time constant to about
   2.3 ns. cell 2's input capacitance is small against Cc, so the stage's gain moves little, and
   the high-pass corner stays far below 2 GHz. The copies of the interstage network in the loop,
   noise, self-heating and model stage benches carry the same 1.8 pF.

   .. list-table:: Cc of 2.4 pF and of 1.8 pF
      :header-rows: 1

      * - figure
        - 2.4 pF
        - 1.8 pF
      * - b2 error at 50 ns, codes 0 and 31, slow_cold (mV)
        - -4.78, -7.04
        - -2.07, -3.39
      * - vb2 error at 50 ns, slow_cold (mV)
        - -0.71, -1.05
        - -0.96, -1.40
      * - worst error at 50 ns, tt and fast_hot (mV)
        - 0.12, 0.008
        - 0.083, 0.008
      * - t_rewake, slow_cold (ns)
        - 42.4 (CI run of b1566da)
        - 40.45
      * - flatness, tt and slow_cold (dB)
        - 0.1314, 1.1116
        - 0.1327, 1.1104
      * - gain_range at 8 GHz, tt and slow_cold (dB)
        - 35.733, 29.375
        - 35.733, 29.375
      * - input_rl, tt and slow_cold (dB)
        - 10.983, 11.887
        - 10.983, 11.887
      * - gain at 4 GHz, code 16, vctrl 0 V, tt and slow_cold (dB)
        - 9.6187, 7.5565
        - 9.6041, 7.5423
      * - noise figure at 4 GHz, tt (dB)
        - 16.030
        - 16.031
      * - loop margins, bias_ptat and cell_bias, tt (degrees)
        - 78.34, 61.28
        - 78.34, 61.28

   The rewake_bias figures are from ``signoff sim benches/blocks.toml rewake_bias`` (schematic
   cells), the ac figures from ``signoff sim signoff/almgain.toml ac`` (extracted unit cells) and
   t_rewake from ``signoff sim signoff/almgain.toml wake --corner slow_cold`` (extracted unit
   cells), all on aa4be50, where the wake bench also gave 9.38 dB at the pilot (code 26) and t_cal
   of 0.434 us. The 2.4 pF column is from the same commands on 0bf0d8b (rewake_bias at slow_cold)
   and c7e084d (ac), with tt and fast_hot from the table above. The noise figure is from the noise
   block bench (schematic) on c7e084d and ef1c16b, and the loop margins from the loop bench on
   b8fd124 and ef1c16b, which gave the same margins at every corner and crossing.
   The model bench at tt on ef1c16b gives model_match 0.244 dB and db_linearity 0.778 dB, as
   before.

Operating point of the enabled chip (continued)
   With the names fixed, source stepping still failed while the powered-down detector's inner
   nodes floated. The ac bench now sets gmin to 1e-10, a 10 Gohm shunt on every node, and skips
   gmin stepping, so Newton starts from the settled nodeset. A supply bench with one operating
   point per state still failed at random states, so it runs as one transient that steps through
   its states.

Control range (gain_range)
--------------------------

Attempt 1
   The whole-chip ac bench gave 7.3 dB of range at 8 GHz at tt (code 31 worst), against 20 dB,
   with flatness 0.80 dB and input return loss 11.1 dB. The converter's block bench had shown
   Vd from +1.0 VT to -2.7 VT, which by a = 1/(1 + exp(-Vd/VT)) alone is over 30 dB. The cause
   is the ohmic emitter resistance of each Nx=1 steering unit (about 28 ohm in the kit's model)
   at about 1 mA: at Vd = -2.1 VT the pair split 0.24 to 0.76 instead of 0.11 to 0.89.

Attempt 2
   Steering units of Nx=2 (14 ohm) and a converter swing of 1.64 VT gave 14.0 dB of range, but
   the added collector capacitance pulled the 12 GHz gain down and flatness rose to 1.8 dB (tt,
   codes 0, 16 and 31 at vctrl 0 and 2 V only).

Attempt 3
   Nx=1 units again, a converter swing of 1.9 VT (390 uA on 125 ohm), an offset of 2.09 VT, an
   LSB of 11.2 uA, and a 430 ohm common-mode resistor to hold the 0.5 V drop at the larger
   current. At tt this gave 9.4 dB of range, 0.82 dB flatness and 11.1 dB return loss (same
   reduced sweep). The range needs a swing of about 4 VT, beyond the 3 VT that the headroom of
   the steering pair allows in the plan, or larger steering devices with more peaking. The row
   stays open.

Attempt 4
   A converter block bench (``benches/converter.sp``, ``make converter``) holds both cells and
   cell_bias on vsteer at DC and fits the steering law to the load currents. It gave
   Iu RE / VT = 1.78 on the first circuit, so the law of the plan holds but the ohmic share is
   larger than the hand value of 1.1, and the fit reproduces the measured ranges (15.0, 11.0 and
   8.8 dB against 15.7, 11.7 and 9.4 dB). The converter's half-swing also moved from 1.29 VT at
   slow_cold to 1.75 VT at fast_hot, because its NMOS mirrors used 4.9 and 5.4 um fingers
   against a 1 um reference. Every converter mirror now uses 1 um fingers, the output tail is
   720 uA for a 3.5 VT half-swing, the output pair is four units a side and the LSB is 20 uA.
   The range at 8 GHz was 28.4 dB at the worst code at tt, with 0.91 dB flatness and 11.1 dB
   input return loss (a run of the ac templates outside the bench).

Attempt 5
   Q4's collectors return to vcc through 110 ohm (cell 1) and 44 ohm (cell 2) decoupled by 1 pF
   and 2.4 pF, and the common-mode drop is PTAT (about 200 ohm carrying the converter's tail,
   offset and DAC currents): 28.3 dB, 0.89 dB and 11.1 dB at tt.

Attempt 6 (kept)
   The offset current went to 740 uA, the LSB to 19 uA and the input degeneration to 330 ohm,
   Q2 was split into separate units and the base stopper of cell 1 cut to 25 ohm. The project's
   ac bench gives the figures of the results table in README.


Gain path and bias of the second circuit
----------------------------------------

Soft converter plateau at 85 C
   At fast_hot vctrl at 0 V sat 0.13 VT short of the cal state, because the input pair's
   leftover current was not small against the output pair's base current and the output pair's
   ohmic drop at 720 uA opposed the translinear loop. Four output units a side, a 200 uA input
   tail and 330 ohm of degeneration bring the gap to 0.041 VT (converter bench).

Gain spread from one Q2 instance
   One Nx = 4 (or Nx = 8) Q2 instance takes a single area draw of the kit's mismatch model, and
   gave 0.52 dB sigma of gain at code 16 (tt, 10 seeds, ideal PTAT bias, scratch deck). Q2 is
   now separate Nx = 1 units in both cells (and Q1 of cell 2 two units), which gives 0.15 to
   0.22 dB at the three corners.

Trim range budget
   The window is 9.0 +-0.5 dB. The figures below are from a gain-path deck with ideal PTAT bias
   and no detector taps (scratch runs, schematic), which reads about 0.4 dB above the whole chip
   at tt, and from 10 mismatch seeds a corner.

   .. list-table::
      :header-rows: 1

      * - corner
        - gain at code 16, 4 GHz
        - 3 sigma of mismatch
        - trim about code 16
        - largest step
      * - slow_cold
        - 7.75 dB
        - 0.66 dB
        - +3.14 / -3.81 dB
        - 0.27 dB
      * - tt
        - 9.96 dB
        - 0.45 dB
        - +3.36 / -4.09 dB
        - 0.29 dB
      * - fast_hot
        - 11.72 dB
        - 0.45 dB
        - +3.46 / -4.35 dB
        - 0.32 dB

   slow_cold needs +2.41 dB and has +3.14 dB, and fast_hot needs -3.67 dB and has -4.35 dB, so
   0.73 and 0.68 dB are left before the 0.5 dB margins (0.33 and 1.08 dB after the 0.4 dB
   correction to the whole chip). The cal bench checks the budget on the whole chip: see
   cal_gain attempt 2.

Noise
   ``benches/noise.sp`` (``make noise``) runs .noise on the gain path at code 16 and vctrl 0 V
   with ideal PTAT currents, no detector taps and a noiseless 50 ohm load. ngspice has no
   periodic noise analysis, so the figure is the small-signal NF. NF at 4 GHz is 15.94, 16.10 and
   16.24 dB at slow_cold, tt and fast_hot, flat within 0.25 dB from 2 to 12 GHz. The largest
   contributors at tt are cell 1's Q1 (31.2%), its Q4 units (17.3%), its Q3 units (15.8%), its Q2
   (10.5%), the base stopper (6.1%), Re (3.9%), RL1 (2.9%), Rterm (2.6%) and the source (2.5%).
   Halving the stopper to 25 ohm took 0.28 dB off NF at no cost in match or flatness. Q1 of cell
   1 as two units took another 0.45 dB in a scratch run, but needs the replica follower
   rescaled, and is not applied.

Gain droop at 12 GHz at slow_cold
   With the second circuit the gain at 12 GHz sat 1.82 to 1.89 dB below its 4 GHz value at
   slow_cold (0.67 to 0.78 dB at tt), over the 1.5 dB of the flatness row. L1 went from 1.3 nH
   to 1.9 nH, which gives 0.24 dB at tt and 1.35 dB at slow_cold (ac bench, schematic).

Cell current spread
   The first replica set the cell current as the small difference of large Vbe and ohmic
   offsets (a follower at a tenth of the cell's density, Q2r at a quarter, an 880 ohm Re), so
   cell 1 ran at 4.84, 2.69 and 7.30 mA at tt, slow_cold and fast_hot against a PTAT 4 mA. Every
   replica device now runs at the density of the device it copies, with each resistor scaled by
   its current (Re at a quarter and an eighth of the cells' width at the same length, so that the
   contact resistance tracks). Cell 1 runs at 4.12, 2.84 and 5.64 mA and cell 2 at 10.30, 7.10
   and 14.08 mA. The rest of the spread is the PTAT reference itself (Delta-Vbe over rppd).
   cell_bias draws about 4.3 mA more.

Replica follower Vce
   The replica follower's collector was on vcc. It now copies the cell's collector resistor and
   sits at 1.394 V at fast_hot, equal to the cell's Q1 (1.393 V).

Slow wake of the bias nodes (t_rewake, attempt 3)
   At slow_cold the output PMOS of the replica loops was current-limited at the lowest swing of
   its gate. Doubling its width, halving the amplifier degeneration and matching loop 2's Miller
   network to loop 1's brought slow_cold from 79.4 to 70.4 ns and fast_hot from 41.4 to 38.4 ns
   (wake bench, schematic), while tt went from 49.4 to 54.4 ns with the converter changes in the
   same tree. vb1 and vb2 now slew at about 95 mV/ns and cell 1's current is within 1% 40 ns
   after en at tt. The rest is a tail with a time constant near 18 to 20 ns in the converter's
   common-mode node.

Loop bench without an operating point
   The loop bench's diode loads on the two bias_ptat copies ran with self-heating on and returned
   NaN at zero current, which is why the bench found no operating point at tt and fast_hot. The
   loads now set ``selft=0``.

Operating points of the ac sweep
   The sweep settles each code in its own wake transient and steps vctrl alone (80 ns a step),
   then runs an operating point and an AC analysis for each of the 27 states from that state's
   nodeset. A re-wake of the PTAT core inside one transient, to change the code, stalled with
   "timestep too small" in the core's Q1 at fast_hot, with the code changed either with en high
   or with en low. Newton from the nodeset sometimes loops without converging while the
   detector is powered down, so each state tries six option sets in turn (direct Newton, gmin
   stepping, source stepping, larger gmin, and at last a looser reltol of 1e-3 with a 1 Gohm
   shunt), with ngspice's transient fallback switched off, and logs which one converged. The
   bench fails if a state finds none, and checks that the Q2 currents move less than 2% over
   the states.

Self-heating
   The kit's thermal network stalls an operating point at zero current, so
   ``benches/selfheat.sp`` (``make selfheat``) gives each device of the gain path the rise that
   ``selft=1`` would give (rth times dissipation) as ``dtemp``, iterated to convergence (five
   passes, within 0.003% of a real ``selft=1`` operating point on one device). At code 16 and
   vctrl 0 V the Q2 units rise about 14.6 K (cell 1) and 17.8 K (cell 2) at tt. Heating the cells
   alone raises their currents by 21.1% and 18.6% at tt (24.4% and 22.3% at fast_hot) and the
   gain by 0.21 dB. Heating the replicas as well, which dissipate at the cells' density, leaves
   the shifts at 0.93% and 1.18% (1.25% and 1.60% at fast_hot) and the gain at -0.13 dB
   (-0.24 dB). The density-matched replica therefore accounts for self-heating, and the
   schematic benches run with ``selft=0`` on both sides.

Converter headroom in power-down
   In power-down the converter's input pair read 1.99 V (tt) and 1.73 V (slow_cold) from
   collector to emitter, because a1 and a2 stayed near vcc on the diode loads while the pair's
   bases and emitters sat at 0 V. NMOS switches in the input pair's collectors dropped 0.24 V
   (body effect, one Vbe of overdrive) and left Qic at 0.494 V at slow_cold and vctrl 2 V. The
   diode loads now hang from vtop, which the enable PMOS switches, and PMOS switches (200 um)
   take the output pair's collectors off vsteer, with keepers that tie those collectors to the
   tail in power-down. XMtop is 160 um so that vtop stays within 12 mV of vcc, because at 40 um
   the 46 mV drop cut the tail through channel-length modulation and the half-swing fell 0.7%.
   Every converter npn13G2 is at 0 V in power-down at slow_cold and at most 0.40 V at fast_hot
   (headroom bench and operating points), and idd_off stays at 1.66 uA at tt and 85 C.

Q3 headroom of cell 1 at fast_hot
   The headroom bench gave 0.377 V from collector to emitter for Q3 of cell 1 at fast_hot (code
   31, cal high), against 0.5 V. Cell 1 ran at 5.64 mA there, and its 1.08 V load drop filled
   the window between the steering bases and the output. Part of that current came from replica
   loop 1, whose amplifier leaves xs1 below xr1 by 25, 69 and 125 mV at slow_cold, tt and
   fast_hot because the load device on its output side runs in triode, so cell 1 carried 5, 11
   and 17% more current than Rr1 and Rs1 set. A lower steering common mode alone cannot fix
   this: fast_hot needs 0.12 V more, while Q3 of cell 2 at minimum gain (1.405 V) and the
   converter's output pair at the plateau (0.60 V) leave less than 0.1 V. Half of Rr1 in rhigh
   cut the reference drop at fast_hot by 11% but the cell current by only 4.5%, because the
   amplifier's offset grew as its inputs rose. Rs1 is now 730 ohm of rsil, whose +3100 ppm/K
   makes the current rise less than PTAT. Cell 1 runs at 3.80, 3.15 and 4.66 mA at tt,
   slow_cold and fast_hot, and its Q3 sits at 0.613, 0.676 and 0.537 V (headroom bench,
   schematic cells, helper runs). The gain at code 16 moved by -0.09, +0.13 and -0.25 dB (ac
   bench), which moves both ends of the trim budget towards tt. With the faster replica loops of
   the fifth re-wake attempt, the rebuilt detector bias and the extracted cells, the headroom
   bench gives 1.424 V highest and 0.514 V lowest at fast_hot, the lowest again Q3 of cell 1 at
   code 31 with cal high (run hr_fh2 of the working tree, extracted cells), and 1.347 and
   0.610 V at tt (run hr_tt). In the CI run of 4d60908 cell 1's Q2 units carry 3.84, 3.16 and
   4.84 mA at tt, slow_cold and fast_hot (headroom bench, code 31, cal high), 0.18 mA more at
   fast_hot than before the fifth re-wake attempt.

Loop bench operating point at tt
   With Rs1 in rsil and the faster replica loops together, the loop bench found no operating
   point at tt in the CI run of commit 4d60908 (gmin and source stepping failed, and the
   transient fallback stopped with "timestep too small" in the PTAT core's Q1), while slow_cold
   and fast_hot converged. Each change alone had converged. A 1 Gohm shunt on every node in
   place of 10 Gohm gives figures at all three corners: 78.4, 81.2 and 77.3 degrees for bias_ptat
   and 61.3, 63.7 and 57.6 degrees for cell_bias (run loop_all of the working tree, extracted
   cells), within 0.01 degree of the CI run at slow_cold and fast_hot.

Operating points of the headroom states
   With cal low the powered-down detector's inner nodes make Newton fail from the settled
   nodeset, and at fast_hot the bench spent five failing tries on most such states and ran past
   its 30 minutes under load. Each state's operating point now starts from the method that
   converged for the state before, so a run of similar states repeats no failing tries. The
   fast_hot run took 15 minutes. (Replaced, see Operating points: every state now starts with
   plain Newton.)

Slow wake of the steering nodes (t_rewake, attempt 4)
   After the replica loops were sped up the rest of the re-wake followed the trim DAC's
   reference node ib_dac: 20 uA charged about 0.6 pF of 4 um long gates to 1.8 V in about 60 ns,
   and cm and vsteer followed it. At 85 C ib_dac also pushed bias_ptat's output PMOS into triode,
   which cut the DAC current by about 4%. The DAC's sinks are now 1 um long, with a 0.93 um
   reference that keeps the LSB at tt, and ib_dac settles in about 15 ns. The wake bench gave
   33.45 ns at tt, 50.45 ns at slow_cold and 24.45 ns at fast_hot (schematic, helper runs). At
   slow_cold the rest is the ramp of vb1 and vb2 from 20 to 45 ns after en.

Slow wake of the bias nodes (t_rewake, attempt 5)
   At slow_cold vb1 and vb2 stayed at 0 V for about 10 ns after ib_cell1 had settled, while y1
   fell from vcc, and then rose at about 93 mV/ns with y1 held near 1.15 V. With 1.3 kohm of
   degeneration the 0.56 V reference drop steered only about a third of the tail into y1, so the
   Miller capacitor set the slew. A 400 um output PMOS gave no improvement. The degeneration of
   both loops is now 390 ohm. The wake bench gives 42.45 ns at slow_cold, 27.45 ns at tt and
   20.45 ns at fast_hot, and the replica loop margins are 61.2, 65.3 and 57.4 degrees (schematic
   cells, helper runs). The amplifier's systematic offset moves with the degeneration (xs1 sits
   69 mV below xr1 at tt and 142 mV at fast_hot, because the PMOS loads need about 1.7 V of Vsg
   and XMla1 runs in triode), so the cells run slightly hotter: the enabled current rises 1.0 mA
   at fast_hot.

vref follower Vce at wake
   XQf's collector resistor carries only the follower's current, so cf stayed at vcc until the
   follower conducted. When the sink ramped in, about 17 ns after en, vref fell to its final
   1.05 V before any collector current flowed, and at fast_cold XQf reached 1.53 V collector to
   emitter for about 0.5 ns. A 40 uA bleed from cf, mirrored from nref, holds cf about 0.13 V
   lower from the start. The startup bench now reports XQf's peak: 1.40 V at fast_cold, and
   1.19, 1.13 and 1.29 V at tt, slow_cold and fast_hot. The bench's 1 ns largest step can
   under-resolve a spike shorter than that.

States of the headroom bench
   The headroom bench's settle transient stalled in bias_ptat's Q1 ("timestep too small") at
   fast_hot on a trim-code step, on a cal edge with en high and on a re-wake with cal high. Each
   (code, cal) pair now settles from its own wake, with power-down last, so that neither cal nor
   the code switches in the enabled chip. The same stall still appeared on a first wake at
   fast_hot in one run. The ac sweep met it too and now wakes once for each code.

Unit-cell layout
----------------

Both unit cells are drawn by ``layout/unit_cells.py`` (``make layout``, KLayout with the kit's
PCell library) from the kit's npn13G2, rppd, cap_cmim, ptap1 and via_stack PCells, placed one at a
time, with the wires between them and a label on metal for every port. The Q3 and Q4 units sit
on one row in a mirrored common-centroid order (Q4 Q3 Q3 Q4 Q4 Q3 Q3 Q4 in cell 1), each unit
wired alike: its collector rises on Metal1 to the out or c4 bus, its base falls to the vsteer_p
or vsteer_n bus, and every emitter lands on one Metal2 strap. The Q2 units sit on a row below
the centre of the steering row, with joined strips on each terminal and one collector riser to
the strap at the centre. The units abut on their implant edges, and the kit's deck asks for no
dummy devices at the row ends, so none are drawn. Figures from ``signoff run
signoff/unit_cell_1.toml`` and ``signoff/unit_cell_2.toml`` (extracted, capacitance only):

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
     - out
     - shared emitter s
     - cell_range at 8 GHz (tt, slow_cold, fast_hot)
   * - unit_cell_1
     - 5070 um2
     - 81.5 fF in all
     - 7.6 fF
     - 13.6 fF
     - 31.5, 41.7, 21.9 dB
   * - unit_cell_2
     - 12600 um2
     - 169 fF in all
     - 19.8 fF
     - 31.5 fF
     - 31.4, 41.0, 26.7 dB

The cell benches (``benches/unit_cell_1.sp``, ``unit_cell_2.sp``) hold each cell's current at
its PTAT design value with a servo filtered by 1 F, drive it from its real source impedance and
load it as the chain does, and read the gain with the steering pair fully on and fully off
(vsteer_p - vsteer_n of +0.15 V and -0.15 V).

Emitter resistors shorter than the PCell allows
   The rppd PCell clips any length below 0.5 um to 0.5 um, so the first drawn Re came out at
   20.0 ohm against the schematic's 16.1 ohm (cell 1) and 10.0 ohm against 7.4 ohm (cell 2). Both schematics now
   use l = 0.5 um with the width that gives the same resistance (12.4 um for 16.1 ohm, 27 um for
   7.4 ohm), and the replica Re in cell_bias follows at a quarter and an eighth of those widths.

Implant spacing of abutted units
   Units placed 0.3 um apart broke pSD.b (0.31 um). They now abut, so their pSD merges.

Short between the vcc riser and the buses
   The first vcc riser ran on Metal2 through the steering buses and LVS reported out, vsteer_p,
   vsteer_n and vcc shorted. The riser now runs left of the steering row.

TopMetal1 notch at the bypass capacitor
   The tab from the c4 stack to the top plate of Cq4 left a notch narrower than TM1.a (1.64 um)
   against the plate's own TopMetal1. The tab now reaches 2 um into the plate on both axes.

Wire loads and self-heating of the extracted cells
   The drawn cells no longer carry estimated wire loads, and the whole-chip benches simulate
   their extraction (``make extract``). The extracted netlist carries only nx for each npn13G2,
   so the schematic's selft = 0 was lost and the extracted cells would simulate with the kit's
   default self-heating, while the replicas in cell_bias do not. The self-heating deck shows
   that heated cells against an unheated replica carry 19 to 24% more current. ``make extract``
   therefore writes a copy of each extraction with selft = 0 on every npn13G2
   (``build/extracted/unheated/``), and signoff/almgain.toml names it as the cell's extracted
   netlist, which the sign-off matches against the schematic. The extracted netlists keep every
   unit as its own device, so each unit keeps its own mismatch draw, and their devices are
   numbered (x8, x16) where the schematic names them, so the ac and headroom benches find the
   devices by their nodes.

   On the extracted cells the ac bench gives flatness 0.56 and 0.68 dB at tt and slow_cold
   against 0.24 and 1.35 dB with the estimated loads, and gain at code 16 and vctrl 0 V up by
   0.09 and 0.14 dB (runs ac_tt_x and ac_sc_x of the working tree). The estimated loads were
   larger than the extracted wiring (81.5 and 169 fF a cell).

Peaking on the extracted cells
   With the lighter extracted wiring the gain at 12 GHz rose 1.72 dB above its 4 GHz value at
   fast_hot (flatness missed), while slow_cold drooped 0.68 dB. L1 went from 1.9 to 1.5 nH, which
   gives 1.10 dB at slow_cold (droop) and 1.10 dB at fast_hot (peaking), ac bench on the
   extracted cells (runs ac_sc_l15 and ac_fh_l15 of the working tree).

Operating points
----------------

Every node of the chip has a DC path in every state (enabled and disabled, cal high and low, every
code and vctrl), so that the ac, headroom and loop benches can find each operating point with
plain Newton from the settled state and without gmin aid or shunt. A node that had no path was held
only by junctions at leakage current or sat between open switches. Each such node now has a switch
to the level that it already sat at in that state, so the switch carries no current there. The
table lists the paths that were added.

.. list-table::
   :header-rows: 1

   * - node
     - block
     - state in which it floated
     - path added
     - level
   * - casc_n_a, casc_p_a, casc_n_b, casc_p_b (between input and cascode units)
     - detector
     - cal low (and power-down)
     - hv NMOS, gate cal_b
     - gnd, as the whole powered-down detector
   * - ib_det
     - detector
     - cal low
     - hv PMOS, gate cal
     - vcc, where the stopped PTAT mirror leaves it
   * - ib_cmp
     - almgain top level
     - cal low
     - hv PMOS, gate cal_hv
     - vcc, as ib_det
   * - bias_s
     - comparator
     - cal low
     - hv PMOS across the bias diode, gate cal
     - ib_cmp
   * - latch_tail
     - comparator
     - cal low
     - lv PMOS, gate cal
     - vddd, as the reset latch sides
   * - eval_m
     - comparator
     - cal low
     - lv NMOS, gate cal_n
     - gnd, as eval
   * - q, q_n (held decision)
     - comparator
     - cal low, where the latch had two DC states
     - lv NMOS on q, gate cal_n, and a matching dummy on q_n
     - q low, so cmp is 0 until the first decision
   * - tail (error amplifier), sf (reference sink)
     - bias_ptat
     - power-down
     - hv NMOS, gate en_b
     - gnd
   * - a1, a2 (diode loads), eo with cn and cp (output pair), ei (input pair)
     - db_converter
     - power-down
     - hv NMOS each, gate en_b, to vtop, a1 and bc
     - vtop, which vctrl sets on the whole input network

Some nodes still have no path of their own, and none of them stops an operating point. The shared
emitter s of Q3 and Q4 in both unit cells follows vsteer towards vcc through the forward junctions
of Q3 and Q4 in power-down. Its path would go to vsteer inside the drawn cells, so the layout and
its LVS would have to follow, and it was left out. The replica nodes s1, s2, t1 and t2 of
cell_bias and the PTAT mirror's source nodes (pa, pb, p1 to p6, pn, pr) sit a threshold from a
rail through a device in subthreshold in power-down, where a switch to their level would need a
gate above vcc. In the enabled PTAT core the idle pre-bias diode's node pd and the kick gate's
node k1 sit near vcc in the same way (2.49 V and 2.03 V at tt against 2.19 V and 1.83 V at the end
of the settle transient). PMOS holds to vcc, gated by kickd and edb, gave both nodes a path, but
with them the loop bench found no operating point at tt (gmin, source and transient stepping all
failed), so they were taken out again. The extracted unit cells carry a few metal nets that only
have capacitance (net_0_7_7 and others), which the extraction ties to gnd through 1e15 ohm.

The switches carry no current in the states where they are on, and their leakage adds about
0.05 uA at 85 C. At fast_hot the supply bench gives 2.05 uA disabled at 85 C (idd_off, 2.00 uA
in the CI run of 4d60908) and an enabled current of 37.2 mA
with cal low and 41.9 mA with cal high, 42.1 mA at its worst state (``signoff sim
signoff/almgain.toml supply --corner fast_hot``, extracted unit cells). The idd_on row is judged
at tt, where it was not rerun. The switches on tail and sf in bias_ptat start the wake from 0 V
on both nodes, and the startup bench gives bias_start of 7.91, 12.02 and 8.10 ns at tt, slow_cold
and fast_hot (6.91, 12.7 and 8.11 ns in the CI run). Without either switch tt gives 6.5 to 6.75 ns.
The wake and cal benches were not rerun.

Newton held at the nodeset
   With every floating node mended, plain Newton still failed from the settled nodeset at every
   state, with "Too many iterations without convergence" and no node flagged. ngspice holds each
   node that has a nodeset fixed until every device reports convergence, and two things kept a
   device from it. A cut-off npn13G2 whose three terminals are all held never reports
   convergence (a one-transistor deck with collector at 1 V and base and emitter at 0 V
   reproduces it, and freeing any one terminal cures it). The settled nodeset also held the
   series node of every MIM capacitor a few nV off its terminal, and the 55 mohm in between then
   carried a standing current of up to about 100 nA into nodes that are otherwise free, which
   left the powered-down detector in a two-point cycle of about 90 uV. The nodeset now leaves
   free the series node of each MIM capacitor, the thermal node of each resistor, the substrate
   and thermal nodes of each npn13G2, and the emitter of each HBT that is cut off at the settled
   point (its base and collector where the emitter is gnd). Each operating point then converges
   by plain Newton in about 2.5 s of CPU, against 20 to 40 s with source stepping before.

Loop bench operating point
   The loop bench has no settle transient of the whole chip to start from, and each of its two
   PTAT copies also has a zero-current operating point. Plain Newton fails from its start at tt.
   Without the 1e-10 gmin and the 1 Gohm shunt, ngspice's dynamic gmin stepping converges at tt but
   every method fails at slow_cold, transient included (loop bench, 17 s and 3 min of CPU). With
   them it converges by gmin stepping at tt and by source stepping at slow_cold and fast_hot, in 8 to
   21 s. A static nodeset of both copies at their tt operating point left Newton held at the
   nodeset at tt. The bench now wakes its own circuit first (see Loop bench from its settled wake
   below).

Operating point methods and their counts
   The ac and headroom benches start every state with plain Newton (gmin 1e-12, no shunt, no
   stepping) and keep the six earlier option sets, which carry the 1e-10 gmin and the 10 Gohm and
   1 Gohm shunts, as fallbacks in that order. Each bench prints how many of its states needed a
   later method. A state no longer starts from the method that converged for the one before it,
   so that the count means the same thing in every run.

.. list-table:: States that needed a later method, and ngspice CPU of the whole bench
   :header-rows: 1

   * - bench and corner
     - before this work
     - after
   * - ac, tt
     - several (9 min 41 s of wall time, two states at a time, CI run of 4d60908)
     - 0 of 27, 159 s
   * - ac, slow_cold
     - 0 of 27 (1 min 41 s of wall time, two states at a time)
     - 0 of 27, 164 s
   * - ac, fast_hot
     - most (40 min 47 s of wall time, two states at a time)
     - 0 of 27, 160 s
   * - headroom, tt
     - 12 of 19, 1024 s, where the first method already carried the aids and source stepping
     - 0 of 19, 208 s
   * - headroom, slow_cold
     - not counted (2 min 39 s of wall time)
     - 0 of 19, 216 s
   * - headroom, fast_hot
     - not counted (13 min 35 s of wall time)
     - 1 of 19 (power-down, gmin stepping with the aids), 248 s

The after column is from ``signoff sim signoff/almgain.toml ac`` and ``headroom`` on the
committed tree (extracted unit cells, schematic for the other blocks), with the CPU that each
bench prints for its ngspice runs, two benches running side by side on a loaded 8-core machine.
The ac bench meets its budget of 4 CPU minutes and the headroom bench is over its 3 minutes. Both
now spend most of their time in the settle transients (six for headroom, three for ac), and the
operating point and sweep of a state take about 3 s and 4 s. The settle transient's step was held
to 1 ns. It now may grow to the 5 ns print step, because only the transient's end is handed over,
which gave the same figures and counts and took the CPU from 212, 202 and 204 s to the figures
above for ac and from 275, 289 and 276 s for headroom. The ac bench runs its states one at a time
(WORKERS = 1): the three settle transients before them are serial anyway, and a second process
would save well under a minute of wall time while it holds a second core of the CI machine.

The figures did not move. The ac rows are 0.135, 1.105 and 1.113 dB of flatness, 36.71, 29.50
and 41.57 dB of gain_range and 11.00, 11.90 and 9.85 dB of input_rl at tt, slow_cold and fast_hot
(CI run of 4d60908: 0.13, 1.12, 1.11 dB, 36.7, 29.5, 41.6 dB and 11.0, 11.9, 9.86 dB). The headroom
rows are 1.347, 1.349 and 1.424 V highest and 0.610, 0.586 and 0.514 V lowest conducting (CI run:
1.35, 1.35, 1.42 V and 0.610, 0.586, 0.514 V).

Hot powered-down HBTs
   At 85 C Newton still cycles in a few states. In the headroom bench's power-down state at
   fast_hot the follower emitters e1 of both unit cells swing by 1 to 3 mV between iterations,
   and gmin stepping with the aids converges. At the crossing slow_hot every cal-low state of the
   headroom bench and the first ac state found no operating point with plain Newton, because
   tail_a and tail_b of the powered-down detector swing between -0.09 V and 6.9 V and the
   substrate nodes of the cascode units by 1.3 V, although each of these nodes has a path of a
   few hundred ohm to gnd. In the headroom bench none of the seven methods converged there. The
   devices involved all sit at zero base-emitter voltage with the collector at or above the base,
   which points at the npn13G2 model near zero bias when hot rather than at a missing path. Freeing
   all three terminals of each cut-off device, or the collector in place of the emitter, did not
   help (ac state at code 0 and vctrl 0 V, slow_hot). The case is open (pending).

Follower pair in power-down at fast_hot
   The headroom bench's power-down state at fast_hot converges only with the fourth method (gmin
   stepping with the 1e-10 gmin and the 10 Gohm shunt), 1 of 19 states (``signoff sim
   signoff/almgain.toml headroom --corner fast_hot`` on fd9b218, extracted cells). The log of its
   first method flags two nodes, the follower emitters e1 of both unit cells, which swing between
   1.45 mV and 0.5 uV in cell 1 and between 2.79 mV and -0.3 uV in cell 2. Neither node floats.
   e1 has 600 ohm (cell 1) or 300 ohm (cell 2) to gnd and 25 ohm to the bases of Q2.

   A deck of cell 1's Q1 and one Q2 unit alone, with Rc1, R1, Rb2 and Re, the base through 50 ohm
   to gnd and Q2's collector through 1 Mohm to vcc, cycles in the same way at fast_hot without
   any nodeset. It converges at tt and slow_cold, and at fast_hot without either transistor. With
   the fast_hot models at 27 C, or with the typical HBT models, it still fails, and with the base
   resistor at 10, 100 ohm or 100 kohm it converges, at 0.01 ohm or 1 kohm it does not. The cycle
   is therefore Newton on the npn13G2 model (VBIC) in this pair near zero bias, with 2.2 to 2.6 V
   of reverse bias on both collector junctions, and it turns on the exact resistor values rather
   than on a missing path. Three mends were tried and none was kept. The devices of attempts 1
   and 2 were placed at the end of their subcircuits, and since they were taken out again, the
   mismatch draws of the cal bench are as before.

   .. list-table::
      :header-rows: 1

      * - attempt
        - change
        - power-down state at fast_hot
      * - 1
        - 2.7 Mohm of rhigh (0.5 by 1000 um) from the shared emitter s of Q3 and Q4 to vsteer_p
          in both unit cells, the path that Operating points above left out. s sits at 2.62 and
          2.31 V in power-down, against 2.25 V without it.
        - method 4, e1 swings by 1.45 and 2.79 mV; 1.424 and 0.516 V (headroom bench on the
          schematic cells, ``--schematic``, because the drawn cells lack the resistor)
      * - 2
        - hv NMOS switches (1 by 0.45 um, gate en_hv_b) from b1 and b2 to gnd in almgain_core,
          where both nodes already sit within 0.5 uV of gnd in power-down
        - method 4, swings unchanged; 1.424 and 0.515 V (headroom bench, extracted cells)
      * - 3
        - other nodeset rules, in copies of the state's first-method deck: s, e2b, the follower
          bases b1 and b2, or c1 left free in turn; every node of both cells free; no nodeset at
          all; e1 held and the follower bases free
        - every choice fails; with e1 held and b1 and b2 free, cell 2 converges and b1 of cell 1
          swings instead

   Without the mends the bench gives 1.424 and 0.515 V at fast_hot with the state at method 4
   (run above). A mend would have to move the pair's bias in power-down inside the drawn cells,
   which costs current or layout, or change the first method for every state, and neither is made.
   The case stays open (pending).

Disabled current
----------------

Divider current in power-down
   The first supply run drew 41 uA from vcc with en low at tt and 85 C. The converter's input
   level shift ran from vcc through its 20.4 kohm and 40 kohm resistors into the vctrl pin, which
   the user holds near 0 V. A PMOS switch at the top of both dividers now opens in power-down, and
   the same run gives 1.6 uA. The CI run gives 1.65, 1.48 and 1.97 uA at 85 C at tt, slow_cold and
   fast_hot (4.0, 2.3 and 7.9 uA in an earlier run of the same deck). A hand run on a working copy had shown 92.8 uA at slow_cold; the CI run of the
   committed netlist does not repeat it, and the hand run's netlist was not kept, so that figure
   is not trusted.

Supply bench stall in the cal states
   The supply bench's transient stopped with "timestep too small" at 1.47 us at fast_hot, where
   ngspice named clk_r, and after a first change at 1.02 us at tt, naming bias_ptat's XQd. Both
   stops came 0.3 to 0.5 ns after a falling clock edge with cal high, while the comparator's
   latch was resolving. The bench has no mismatch and no pilot, so det_a and det_b were within
   10 uV and the latch left its metastable point with both outputs near 0.6 V. The node named in
   the message is only where the convergence test failed first. A 1 Mohm resistor from det_a to
   ground in the bench gives the comparator about 1.7 mV of input, and every decision now
   resolves within 0.3 ns. A 40 fF pad capacitance on clk_r carried fast_hot to the end but not
   tt, so it was not kept. The bench gives 1.66, 1.48 and 2.00 uA disabled at 85 C at tt,
   slow_cold and fast_hot (schematic cells, helper run).

Clocked logic current with en low
   The routed logic, simulated on the kit's standard-cell transistors with the clock running and
   en low, draws 12.9 uA at tt and 17.4 uA at fast_hot (logic power bench, 85 C for fast_hot),
   against 10 uA for the whole chip. The clock tree puts seven ``sg13g2_buf_4`` on the ungated
   clock, ahead of the clock gate and for the two synchroniser flops, and they switch about
   280 fF each cycle. With the clock stopped the logic draws 2.6 uA at fast_hot. A trial copy
   that lets the raw en open the gate and clocks the synchroniser from the gated clock gave
   0.86 uA at tt and 2.93 uA at fast_hot with the logic bench still passing, but it brings an
   asynchronous enable into the gate's latch, so it was not kept. The clock tree is now built on
   the gated clock alone (``CTS_ARGS`` in ``flow/config.mk`` names the gate's output net), and the
   ungated clock reaches the two synchroniser flops and the gate with no buffer. The routed logic
   has 192 cells (197 before), slack 0.381 ns slow and 0.105 ns fast, and no violation. The logic
   power bench now gives 2.00 uA at tt and 4.01 uA at fast_hot idle, 47.0 and 56.4 uA during a
   search (``make logic_power``, schematic, 8 min 10 s a corner).

Disabled current with the logic on transistors
   The supply bench's disabled state used the d_cosim logic, which draws nothing, and measured
   100 to 250 ns after a disable with gmin 1e-10 and a 10 Gohm shunt on every node. It is now a
   deck of its own (``benches/supply_off.sp``, run by ``benches/supply_command.py`` beside the
   enabled deck): the chip with the routed gate netlist, en low, the reset released at 120 ns and
   the clock running, from a 100 ns supply ramp, averaged over six cycles from 250 ns, with no
   gmin aid and no shunt. Adding the gate netlist to the 2 us enabled deck would have cost about
   4 CPU minutes a microsecond more, which is why it runs apart. At 85 C it gives 2.92, 2.35 and
   4.89 uA at tt, slow_cold and fast_hot, almost all from vddd (``signoff sim`` of the supply bench
   before commit). vcc draws 0.02 to 0.04 uA, against 1.5 to 2.05 uA in the earlier deck. The
   shunts alone account for up to 0.3 uA of that, and the rest was not broken down. Each run of
   both decks takes 220 to 235 s of CPU.

Bit order of the generated gate netlist
   The first transistor run of the gate netlist gave code 18 where the RTL gives 9, because Yosys
   lists bus bits from bit 0 up. The generator numbers the bits that way.

Envelope read low between time points
   The wake bench's envelope first resampled rf_out onto a uniform grid by linear interpolation
   between the simulator's time points. At the 20 ps step that the decks allow, a 4 GHz tone has
   about 12 points a period, and the straight segments read its amplitude about 0.18 dB low. The
   same cal bench sample at a 25 ps step read 0.1 dB lower again, which showed the cause. The
   envelope is now a least-squares fit of a sine, a cosine and an offset to the simulator's own
   points in each window of four periods, and both steps give the same gain within 0.003 dB
   (tt, sample 1). The 25 ps run was a hand-edited copy of the cal deck (``tran 25p 700n 0
   25p``), not a committed target, and it ran no faster than the 20 ps deck. Every gain figure of the wake bench before this change is about 0.18 dB low
   (8.61 dB at tt became 8.79 dB from the same waveform).

Greater-than in ngspice control
   ``>`` in a ``.control`` expression is taken as output redirection, which lost one wake run.
   Comparisons use ``gt``.

Detector and comparator
-----------------------

Tap attenuation
   Taps of 31 rppd units of 1 um width put about 85 fF on the tap, so only 0.69 of the input
   reached the preamplifier. Units of 0.5 um width (6 kohm each) fixed it, because the parasitic
   scales with the square of the width.

Low preamplifier gain
   The emitter and base resistance of Nx=1 input devices halved gm (low-frequency gain 4.1
   against 9.6). Each input device is now four separate Nx=1 instances.

Miller loading of the tap
   The input device's collector-base capacitance, multiplied by the stage gain, loaded the tap.
   Matched dummy devices from the opposite output cancel it.

Slow detector wake
   The reference node (13 kohm) charging 4 pF of coupling capacitance left -0.44 dB of error
   150 ns after cal. A 130 uA reference string, 0.5 pF base capacitors and a 10 kohm, 0.4 pF
   rectifier bias fixed it.

Comparator offset of 7 mV
   The hold latch loaded the two latch outputs unequally, and the preamplifier gain was only 3.
   Buffer inverters, a NOR hold latch with equal loads, a 160 um by 1 um first stage and a second
   stage bring the random offset to about 0.6 to 0.9 mV.

Comparator off current
   The clock toggled an inner node of the clock gate (0.7 uA), and power-down pull-downs grounded
   the second-stage tail while its gates sat at vddd (94 to 199 uA). The cal-gated device moved
   to the supply side and both tails are pulled up to vddd.

Rectifier slope, detector spread and current
   The first detector moved 14.1 mV/dB at tt and drew 4.60 mA at tt and 5.78 mA at fast_hot.
   Mismatch runs of the detector alone spread its trip by about 0.11 dB sigma, more than its
   rectifier offsets explain. The cause was the input devices' Miller capacitance: the
   cancelling devices null it only at nominal, and with the preamplifier output lagging about 50
   degrees at 4 GHz a small area error turns it into a loss on the 160 to 190 ohm tap (0.25 dB
   between channels in one sample of eight). Each preamplifier side is now cascoded and has eight
   input units, each output drives its rectifier units through a 0.3 mA follower, and each
   half-cycle has its own hold, averaged by the filter resistors, because the bias side of a
   resistor-tail pair swings 1.4 dB less and a shared hold followed the input side alone. The
   detector bench (``make detector``, schematic) gives:

   .. list-table::
      :header-rows: 1

      * - corner
        - detector current
        - comparator current
        - slope
        - trip at -20 and -30 dBm
        - wake error at 150 ns
      * - tt
        - 3.81 mA
        - 0.138 mA
        - 17.2 mV/dB
        - 9.151 and 9.154 dB
        - -0.079 dB
      * - slow_cold
        - 3.62 mA
        - 0.096 mA
        - 14.7 mV/dB
        - 9.109 and 9.103 dB
        - +0.042 dB
      * - fast_hot
        - 4.21 mA
        - 0.184 mA
        - 13.8 mV/dB
        - 9.190 and 9.193 dB
        - -0.059 dB

   The bench's gain scale reads about 0.07 dB above the true rf_out to rf_in ratio. The spread of
   the detector alone fell to 0.046 dB sigma (eight seeds, comparator excluded). A buffer alone
   gave 16 to 17 mV/dB and left the Miller spread. The slope stays below the plan's 27 mV/dB,
   because the preamplifier has about 0.6 V of load drop and compresses at the pilot (0.92 dB
   per dB), and the rectifier reaches about 0.8 of its ideal slope.

Tap centring
   The taps were 13 series and 24 shunt units (37/13, 9.085 dB), and channel A uses 37 units. In
   the cal bench at tt the input match takes 0.12 dB off S21 against the detector's ratio,
   compression at the pilot adds 0.14 dB and quantisation takes about 0.11 dB, so the extra
   0.085 dB centred the calibrated S21 at 9.00 dB (mean of 10 samples). With the detector bias
   below, the last shunt unit became a 0.75 unit (36.75/13, 9.03 dB), which gave a mean of
   8.92 dB at tt (cal bench, schematic cells). The whole CI run of e015324 then gave means of
   8.90, 9.33 and 8.43 dB at tt, slow_cold and fast_hot, so fast_hot lay 0.57 dB below 9 dB and
   slow_cold 0.33 dB above it. The shunt side is now 24 units and a 0.318 unit (37.32/13,
   9.16 dB), which moves the trip 0.133 dB up and puts the two extreme corners' means about
   equally far from 9 dB. Channel A has the same 0.318 unit beside its 37, so that its series
   resistance stays equal to channel B's Thevenin resistance. With these taps ``make cal_ratio
   CORNER=tt`` (schematic cells) puts the trip at 9.166 dB in ratio terms and 9.028 dB in S21
   terms, and ``make detector CORNER=tt`` at 9.219 and 9.222 dB at -20 and -30 dBm in its own
   gain scale, with 18.9 mV/dB and every decision right. The taps carry no DC current, and the
   added units change their load on rf_in and rf_out by under 1%, so the ac, headroom and
   supply rows are not expected to move. Those benches were not rerun.

Detector bench bias
   The bench's reference current now scales as 260/rsh of rppd, as bias_ptat's Delta-Vbe over
   rppd does. Without this the bench overstated the current at fast_hot (4.80 against 4.21 mA).

Detector bias from vsw
   The input common mode came from the reference string below vsw, and each tail was a resistor
   to gnd, so the tail voltage was vsw less a PTAT drop less Vbe and ran from 0.14 V at slow_hot
   to 0.72 V at fast_cold. The tail current moved from about 0.45 to 2.2 mA, the slope fell to
   4.1 and 5.1 mV/dB at 2.375 V and 85 C, and the detector drew 5.66 mA at fast_cold. vb is now
   set from gnd by a Vbe multiplier of 1.32 Vbe over 1.3 kohm, whose fall with temperature
   offsets the rise of its emitter drop, and the tails sit at 0.37 to 0.44 V at every corner and
   crossing. The detector bench gives 3.89, 3.34 and 4.60 mA and 18.9, 14.5 and 20.0 mV/dB at
   tt, slow_cold and fast_hot, and 13.6 to 23.3 mV/dB and at most 4.63 mA at the crossings,
   with every decision right (schematic, helper runs).

Tail sinks and headroom
   A first version mirrored the tails from ib_det with npn sinks. The sinks need about 0.5 V
   more than a resistor, which left the sinks and the input devices at 0.43 to 0.51 V at tt and
   slow_cold, below the 0.5 V of headroom_min. Resistor tails under the ground-referenced vb
   keep every detector device at 0.59 V or more at the three corners.

Slope below the plan
   A resistor-loaded pair driven on one side gives about 0.72 I RL / 2 VT times the tap
   amplitude at 4 GHz (about 27 mV at the trip), the followers pass 0.84 of it and the rectifier
   0.8. 27 mV/dB needs about 0.9 V of load drop plus 0.35 V of swing above the tail, inputs and
   cascodes, which does not fit under the 2.32 V at vsw at 2.375 V. The loads take 0.7 V and give
   18.9 mV/dB at tt. Reaching the plan needs a second gain stage or the offset phase in the SAR
   logic, and neither is built.

Trip point against the corner
   In the CI run of e015324 the comparator's trip point in S21 terms (trip_db) moved with the
   corner, with means of 8.91, 9.25 and 8.61 dB at tt, slow_cold and fast_hot. The cal_ratio
   bench (``make cal_ratio``) holds the chip in its cal state on the -20 dBm pilot, steps the
   code from 0 to 30 in steps of 3, and reads det_b - det_a against the gain, the input match
   and the detector's own ratio of rf_out to rf_in at each step. On the nominal chip with the
   extracted unit cells and the 36.75/13 taps (the bench's deck run outside ``signoff`` with the
   cells of the cal bench, because ``benches/blocks.toml`` names no layout), det_b - det_a
   crosses zero at:

   .. list-table::
      :header-rows: 1

      * - corner
        - trip, rf_out over rf_in
        - 20 log of 1 + Gamma_in
        - trip, S21
        - slope
      * - tt
        - 9.040 dB
        - -0.131 dB
        - 8.909 dB
        - 18.9 mV/dB
      * - slow_cold
        - 9.065 dB
        - +0.142 dB
        - 9.206 dB
        - 14.3 mV/dB
      * - fast_hot
        - 9.036 dB
        - -0.421 dB
        - 8.615 dB
        - 18.9 mV/dB

   The detector's ratio holds within 0.03 dB over the corners, so the shift of the trip in S21
   terms is the input match. Rterm is rppd, whose sheet resistance is 10% low at fast_hot and
   10% high at slow_cold, and Zin moves from about 48.5 ohm at tt to 45.5 and 51.7 ohm. No
   on-chip ratio senses this term, because every resistor and capacitor on the chip moves with
   its corner and only the external 50 ohm is fixed, so it stands in the residue with its
   measured size. The cal bench's trip_ratio_db is the middle of the search's last bracket,
   which is 0.20 to 0.30 dB wide, so its corner means (about 9.04, 9.11 and 9.03 dB in the CI
   run) scatter within that width. The nominal chip's brackets in the cal bench (9.043, 9.130
   and 8.956 dB) all hold the figures above. At the trip the fundamental at channel B's tap is
   0.006, 0.029 and 0.003 dB above channel A's. The peak reading of the compressed output
   therefore moves the trip by only 0.03 dB at slow_cold, where the chain compresses 0.17 dB at
   the pilot, which is about 0.17 dB per dB and not the 0.85 dB per dB that the sample fit of
   attempt 3 suggested.

   Two mismatch draws at fast_hot (seeds 1 and 2, same deck, cells and taps) put the trip at
   9.178 and 8.958 dB. Of the shift from 9.036 dB, +0.109 and -0.055 dB lie after the taps
   (preamplifiers, followers and rectifiers) and +0.04 and -0.02 dB in the taps. The
   comparator's offset comes on top.

Gain step when cal falls
   The gain that the search settles is not quite the gain after calibration. With the code held
   at 5 at fast_hot (scratch copy of the cal_ratio deck, extracted cells), rf_out over rf_in
   fell by 0.138 dB when cal fell, and by 0.140 dB with the detector and comparator held on, so
   the step comes from the converter's cal state against vctrl at 0 V (see Soft converter
   plateau at 85 C) and not from the detector. The cal bench on the nominal chip shows the same
   step, -0.016, +0.006 and -0.138 dB at tt, slow_cold and fast_hot. At the same time the
   detector's input tap lets go of rf_in, which raises the match by 0.031 to 0.046 dB.

Calibration residue
   The residue from measured terms at the two temperature ends, as the offset of the mean
   calibrated gain from 9.0 dB (systematic terms add, random terms in quadrature). The
   systematic terms are from the nominal chip with the extracted unit cells (cal bench with
   ``--samples 0`` and the cal_ratio deck above, 36.75/13 taps, with the tap's 0.133 dB added),
   the random term from the cal bench's samples with the 37.32/13 taps (attempt 4 below).

   .. list-table::
      :header-rows: 1

      * - term
        - kind
        - slow_cold (-40 C)
        - fast_hot (85 C)
      * - tap and detector trip at tt, rf_out over rf_in (9.040 dB measured with 36.75/13,
          9.173 dB with 37.32/13)
        - systematic
        - +0.17 dB
        - +0.17 dB
      * - the ratio's corner shift against tt (9.065 and 9.036 dB against 9.040 dB)
        - systematic
        - +0.03 dB
        - 0.00 dB
      * - input match during the search, 20 log of 1 + Gamma_in against the external 50 ohm
          (-0.131 dB at tt), which no on-chip ratio senses
        - systematic
        - +0.14 dB
        - -0.42 dB
      * - the detector's input tap let go when cal falls
        - systematic
        - +0.05 dB
        - +0.03 dB
      * - gain step when cal falls, the converter's cal state against vctrl at 0 V
        - systematic
        - +0.01 dB
        - -0.14 dB
      * - quantisation, half a trim step below the trip on average (steps of about 0.20 and
          0.30 dB)
        - systematic
        - -0.10 dB
        - -0.15 dB
      * - compression at the pilot, small-signal gain above the pilot gain at the final code
        - systematic
        - +0.17 dB
        - +0.08 dB
      * - total systematic
        -
        - +0.47 dB (9.47 dB)
        - -0.43 dB (8.57 dB)
      * - random: detector and comparator offsets, tap mismatch, quantisation within a step,
          compression against the code; 3 sigma of the calibrated gain's samples
        - random, 3 sigma
        - 0.46 dB (sigma 0.15 dB, 4 samples)
        - 0.70 dB (sigma 0.23 dB, 6 samples)
      * - mean less and plus 3 sigma
        -
        - 9.01 to 9.93 dB
        - 7.87 to 9.27 dB

   The two ends sit 0.90 dB apart, and 0.56 dB of that is the input match, which no tap can
   take out. At slow_cold the row holds with 0.07 dB to spare at three sigma. At fast_hot the
   mean less three sigma is 7.87 dB (7.92 dB about the samples' own mean), so the row is not
   met there, and no tap setting fits both ends, because the span and both three-sigma terms
   add to 2.06 dB against the row's 2.0 dB. The plan's fix for the random term is the offset
   phase, in which both channels see rf_in and the comparator stores the difference. It is not
   built, because the logic is being changed elsewhere. It would cancel everything after its
   input switches, which carried +0.109 and -0.055 dB of the trip in the two mismatch draws at
   fast_hot, and leave the taps' own mismatch (about 0.03 dB). The other lever lies in the
   converter: closing its cal-state gap at 85 C would take 0.14 dB off the span and let the tap
   come 0.09 dB down.

Calibration under mismatch
--------------------------

The cal bench wakes the whole chip with the d_cosim logic on the -20 dBm pilot, lets the search
run to done, steps the pilot down by 20 dB at 650 ns, and reads the small-signal gain at 4 GHz
from the envelope between 670 and 700 ns. The comparator's trip point is taken from the search
itself: each bit's pilot gain is read just before the comparator latches, and the trip lies
between the highest gain that the comparator called low and the lowest that it called high.
No trip point is printed when every call went one way or a higher gain was called low. In the
CI run every bracketed sample's bracket was 0.12 to 0.16 dB wide, and none was inverted.
Each sample takes 6 to 8 CPU minutes in the CI run (700 ns of the whole netlist), not the 1
minute of the plan, because the 40 MHz search alone is 560 ns long.

Operating point of the powered-down chip under mismatch
   Four of the first ten fast_hot samples found no operating point at t = 0 with full supplies
   and en low (the PTAT core's npn13G2 went to NaN, and ngspice's transient fallback stopped on
   "timestep too small"). The bench now ramps vcc and vddd from zero over 5 ns, so the operating
   point is the trivial one, and all 30 samples run.

Calibrated gain (cal_gain, attempt 1)
   The first run of the cal bench (10 samples a corner, schematic) gave these figures:

   .. list-table::
      :header-rows: 1

      * - corner
        - gain after calibration
        - code
        - gain at code 16 before calibration (pilot)
        - trip point (pilot)
      * - tt
        - 8.65 to 9.09 dB
        - 7 to 21
        - 8.34 to 10.12 dB
        - 8.60 to 9.09 dB
      * - slow_cold
        - 7.99 to 9.42 dB
        - 24 to 31 (six at 31)
        - 5.58 to 8.20 dB
        - 8.93 to 9.27 dB where bracketed
      * - fast_hot
        - 8.34 to 9.43 dB
        - 0 to 6 (seven at 0)
        - 9.51 to 11.76 dB
        - 8.48 to 8.68 dB where bracketed

   Sample 6 at slow_cold reaches only 7.78 dB at the pilot at code 31 and 7.99 dB small-signal,
   so the row is missed there. The cause is the trim range. The gain at code 16 spreads over
   6.2 dB across corners and samples (a sigma of 0.5 to 0.8 dB from mismatch alone, more than
   the plan's budget assumed), while the trim moves it by about +2.0 and -2.3 dB. At fast_hot
   most samples end at code 0 and keep whatever gain that code gives. The trip point also sits
   0.1 to 0.4 dB below 9 dB at tt, so the centre of the residue is low. The small-signal gain
   is 0.05 to 0.14 dB above the pilot gain at tt (up to 0.55 dB at slow_cold at code 31), which
   is the compression at the pilot.

Calibrated gain (cal_gain, attempt 2)
   With the rebuilt detector and taps and the second gain path (cal bench run while the gain
   path was still changing, schematic), 10 samples at tt gave 8.82 to 9.22 dB after calibration
   (mean 9.00 dB, sigma 0.14 dB) at codes 11 to 20, with the trip in rf_out to rf_in terms at
   8.95 to 9.28 dB (sigma 0.115 dB). Two samples at slow_cold gave 9.50 and 9.23 dB (codes 30
   and 21) and two at fast_hot 8.70 and 8.05 dB (codes 10 and 0). The bench now also prints
   match_db (the magnitude of 1 + Gamma_in at the pilot, in dB) and trip_ratio_db. In fast_hot sample 2
   the gain at code 16 was 12.0 dB and the search called every step high, 12.02, 10.17, 9.20,
   8.65 and 8.36 dB at the pilot, so its trip lies below 8.77 dB in ratio terms, at least
   0.18 dB under the lowest tt sample, and the search ended at code 0. The cause is not found. In the whole CI run (10 samples a
   corner, the final gain path) the calibrated gain was 8.91 to 9.21 dB at tt, 9.01 to 10.09 dB
   at slow_cold and 8.36 to 8.90 dB at fast_hot, and fast_hot sample 2 ended at code 1 with
   8.47 dB. Slow_cold sample 9 ended at code 26 with its trip at 9.50 dB and 10.09 dB after
   calibration, over the row by 0.09 dB. At slow_cold the input match adds about +0.15 dB where
   the tap takes -0.12 dB, and the trip spreads more there than at tt, so the row stays open.

Compression read at the peak (cal_gain, attempt 3)
   With the detector bias above and the taps at 36.75/13, 10 samples gave 8.72 to 9.12 dB at tt
   (mean 8.92, sigma 0.11 dB) and 8.86 to 10.09 dB at slow_cold, and two of 10 samples at
   fast_hot gave 8.47 and 8.59 dB before the run was stopped (cal bench, schematic cells with
   their estimated wire loads, helper runs). Slow_cold sample 9 kept code 26 and its 9.49 dB trip
   although the detector's mismatch draws changed, so its error is not in the detector. At
   slow_cold the trip rises about 0.85 dB per dB of compression at the pilot (fit over the 10
   samples, r = 0.63), because the rectifier reads the peak of the compressed output. The
   small-signal gain therefore sits about 1.85 times the compression above the base trip, and
   sample 9 compresses 0.66 dB at code 26. No tap setting gives margin at both ends, since
   fast_hot sits about 0.4 dB below tt (match -0.41 dB) while slow_cold reaches +1.2 dB, and the
   match term has no on-chip reference because every resistor and capacitor moves with its
   corner. The row stays open until the gain path compresses less at high codes at -40 C, or the
   detector reads the fundamental rather than the peak.

   The whole CI run of commit 4d60908 then ran the same detector with the extracted cells, L1 at
   1.5 nH, Rs1 in rsil and the faster replica loops, and every sample met the row: 8.69 to
   9.06 dB at tt (codes 9 to 16), 9.07 to 9.69 dB at slow_cold (codes 19 to 28) and 8.20 to
   8.86 dB at fast_hot (codes 2 to 8). Slow_cold sample 9 now ends at code 27 with 9.21 dB,
   because cell 1 runs 11% hotter at -40 C and the chain compresses less at the pilot. The
   margins are 0.31 dB at the top (slow_cold) and 0.20 dB at the bottom (fast_hot).

   .. list-table:: slow_cold samples of attempt 3
      :header-rows: 1

      * - sample
        - gain after cal (dB)
        - code
        - gain at code 16 (dB)
        - trip (dB)
        - compression (dB)
      * - 1
        - 9.241
        - 24
        - 7.195
        - 9.105
        - 0.205
      * - 2
        - 8.919
        - 19
        - 8.132
        - 8.840
        - 0.142
      * - 3
        - 9.138
        - 25
        - 6.839
        - 9.019
        - 0.190
      * - 4
        - 9.371
        - 24
        - 7.165
        - 9.166
        - 0.271
      * - 5
        - 9.356
        - 24
        - 7.091
        - 9.037
        - 0.384
      * - 6
        - 9.571
        - 28
        - 7.128
        - 9.416
        - 0.189
      * - 7
        - 9.323
        - 29
        - 6.178
        - 9.117
        - 0.252
      * - 8
        - 8.859
        - 23
        - 7.236
        - 8.805
        - 0.091
      * - 9
        - 10.089
        - 26
        - 7.156
        - 9.492
        - 0.655
      * - 10
        - 9.307
        - 20
        - 8.169
        - 9.211
        - 0.155

Calibrated gain over the corners (cal_gain, attempt 4)
   The whole CI run of e015324 (extracted cells, 10 samples a corner) gave means of 8.90, 9.33
   and 8.43 dB (sigma 0.12, 0.19 and 0.20 dB) at tt, slow_cold and fast_hot, so the mean less
   three sigma at fast_hot was 7.84 dB. The terms of the residue above split the 0.90 dB between
   slow_cold and fast_hot into the input match (0.56 dB), the converter's cal step (0.14 dB),
   compression (0.09 dB), quantisation (0.05 dB) and the detector's ratio (0.03 dB). The taps
   were moved to 37.32/13 to put the two extremes equally far from 9 dB, and the cal bench
   (``signoff sim signoff/almgain.toml cal --corner CORNER --samples 6 -j 1``, extracted cells,
   stopped early where fewer samples are given, seeds 1 up) gave:

   .. list-table::
      :header-rows: 1

      * - corner
        - samples
        - calibrated gain, mean and sigma
        - mean less and plus 3 sigma
        - trip_db, trip_ratio_db (means)
        - codes
        - wall time a sample
      * - tt
        - 3 (1 to 3)
        - 9.17 dB, 0.12 dB (9.05 to 9.28 dB)
        - 8.83 to 9.52 dB
        - 9.16 dB, 9.28 dB
        - 10 to 16
        - 14 to 18 min
      * - slow_cold
        - 4 (1 to 4)
        - 9.42 dB, 0.15 dB (9.19 to 9.52 dB)
        - 8.96 to 9.88 dB
        - 9.31 dB, 9.17 dB
        - 21 to 26
        - 19 to 23 min
      * - fast_hot
        - 6 (1 to 6)
        - 8.62 dB, 0.23 dB (8.25 to 8.98 dB)
        - 7.92 to 9.32 dB
        - 8.79 dB, 9.21 dB
        - 2 to 9
        - 13 to 16 min

   Each run is one ngspice thread, so its wall time is close to its CPU time, here on a shared
   8-core machine under full load (the CI run took 5 to 8.5 minutes a sample). Every sample holds the
   row, and the means moved up by 0.27, 0.09 and 0.19 dB against the CI run, against 0.13 dB
   from the tap. Over so few samples the difference is within the spread, so only the run of
   10 samples a corner can tell the centring apart. Slow_cold fits inside the row with 0.12 dB
   to spare at three sigma. Fast_hot does not: its mean less three sigma is 7.92 dB, because
   the trip in ratio terms spreads with a sigma of 0.23 dB there against 0.12 and 0.13 dB at tt
   and slow_cold. The spread at fast_hot is in the detector and comparator, because one sample
   called 9.42 dB low and another called 9.02 dB high (ratio terms), while the match (sigma
   0.007 dB) and compression (0.06 to 0.09 dB) hardly move between samples and the converter's
   cal step moves from -0.09 to -0.18 dB. Its cause is not found. The preamplifier cascodes keep at least 0.42 V at the negative peak at the trip at
   fast_hot (nominal chip, scratch copy of the cal_ratio deck), so they do not saturate. The
   plan's offset phase takes out everything after its input switch and is the fix for this
   term (see Calibration residue).

Calibration at the crossings
   ``make cal-crossings`` runs the cal bench once on the nominal chip, without mismatch, at the
   five crossings of ``benches/blocks.toml`` (schematic unit cells, because that configuration
   names no layout). With the 37.32/13 taps it gave:

   .. list-table::
      :header-rows: 1

      * - crossing
        - calibrated gain
        - code
        - trip_db
        - trip_ratio_db
        - match_db
        - gain step when cal falls
        - compression
      * - slow_hot
        - 9.32 dB
        - 21
        - 9.37 dB
        - 9.20 dB
        - +0.17 dB
        - -0.08 dB
        - 0.09 dB
      * - fast_cold
        - 8.84 dB
        - 10
        - 8.73 dB
        - 9.20 dB
        - -0.47 dB
        - +0.00 dB
        - 0.21 dB
      * - fast_hot_low
        - 8.63 dB
        - 7
        - 8.76 dB
        - 9.19 dB
        - -0.43 dB
        - -0.13 dB
        - 0.09 dB
      * - passive_slow
        - 9.56 dB
        - 8
        - 9.50 dB
        - 9.31 dB
        - +0.19 dB
        - -0.03 dB
        - 0.22 dB
      * - passive_fast
        - 8.63 dB
        - 25
        - 8.66 dB
        - 9.14 dB
        - -0.48 dB
        - -0.01 dB
        - 0.03 dB

   The detector's ratio holds at the crossings as at the corners: every bracket of the search
   holds 9.17 dB, the trip expected from tt, and their middles lie at 9.14 to 9.31 dB. The match
   follows the resistor corner alone: +0.17 dB at slow_hot (res wcs, 85 C), and -0.47 and
   -0.43 dB at fast_cold and fast_hot_low (res bcs, at -40 C and 85 C). At 27 C, passive_slow
   (res wcs, HBT bcs) gives +0.19 dB and passive_fast (res bcs, HBT wcs) -0.49 dB, about the
   match of slow_cold and fast_hot, so the termination's spread is the resistor's and neither
   the transistors' nor the temperature's. The calibrated gain spans 8.63 to 9.56 dB over the
   crossings, against 8.36 to 9.40 dB over the corners' nominal chips with the older taps.

Low sample at fast_hot (cal_gain, attempt 5)
   The whole CI run of 6930f63 (extracted cells, 10 samples a corner, the taps above, the shorter
   search and the operating-point paths) gave means of 8.97, 9.36 and 8.53 dB (sigma 0.085, 0.099
   and 0.232 dB) at tt, slow_cold and fast_hot, and trip_ratio_db means of 9.12, 9.14 and 9.14 dB.
   The paths changed the instance list, so every sample drew a new mismatch set. Fast_hot sample 6
   ended at code 6 with 7.97 dB, under the row. Its search called code 7 (8.33 dB at the pilot in
   the cal state) high, so its trip lay 0.55 dB below the other samples' (trip_ratio_db 8.60 dB),
   and its gain then fell 0.16 dB when cal fell (pilot gain 8.04 dB in the cal state at code 6,
   7.88 dB after done). The second part is the converter's gap between the cal state and vctrl at 0
   V at 85 C: the converter bench gave 0.042 VT at fast_hot, and the plateau still drooped 0.25 VT
   from vctrl 0 V to 0.3 V. The control side's bottom divider resistor XR3c is now 34.6 kohm
   against 38.6 kohm on the reference side, which moves the control side 1.2 VT down at vctrl 0 V.
   The converter bench then gives a gap of 0.014, 0.001 and -0.001 VT at fast_hot, tt and slow_cold
   (code 16) and a half-swing of 3.42, 3.35 and 3.20 VT, and the ac bench on the extracted cells
   gives a range of 35.7, 29.4 and 39.0 dB at tt, slow_cold and fast_hot (36.7, 29.5 and 41.6 dB
   before) with flatness and input return loss unchanged (``signoff sim signoff/almgain.toml ac``
   at each corner). The headroom bench gives the same figures as before at tt and fast_hot (1.345
   and 0.610 V, 1.424 and 0.514 V), and the wake bench at fast_hot gives 8.65 dB (8.55 dB before),
   t_cal 0.465 us (0.236 us before, still inside the row) and t_rewake 20.4 ns. The cal bench at
   fast_hot, samples 1 to 6 (``signoff sim signoff/almgain.toml cal --corner fast_hot --samples
   6``), gave the same codes and trips as the CI run and calibrated gains 0.08 to 0.15 dB higher:
   8.69, 8.63, 8.92, 8.70, 8.87 and 8.09 dB, so sample 6 meets the row with 0.09 dB to spare.
   Samples 7 to 10 and the other corners were not rerun. With the fast_hot mean raised by about 0.1
   dB and its sigma of 0.23 dB, the mean less three sigma is still about 7.9 dB, so the centring
   stays open until the offset phase is built.

Trip moved 0.20 dB up (cal_gain, attempt 6)
   With sigma 0.23 dB at fast_hot and 0.10 dB at slow_cold, the tap that leaves both ends the
   same room at three sigma lies 0.2 dB above the one that centres their means. The taps were set
   to 38.19/13 (9.36 dB, three more rppd units) and the cal bench run with the search that starts
   on en_sync (``signoff sim signoff/almgain.toml cal --samples 10 -j 3``, schematic cells).
   Fast_hot gave 8.57 to 9.17 dB, mean 8.84 dB and sigma 0.18 dB (8.30 dB at three sigma below).
   Slow_cold gave 9.39 to 9.90 dB in samples 1 to 6, mean 9.56 dB, and sample 6 ended at code 31
   with no bracket, the top of the trim range. The three added units changed the instance list,
   so every sample drew a new mismatch set: fast_hot sample 6, 0.55 dB low before, now sat 0.02
   dB from the mean, while sample 5 fell 0.30 dB. The sigma of ten samples therefore moves by
   about a third between draws, and no tap setting buys room at one end without taking it from
   the other. The midpoint of the two ends' means was 9.20 dB with these taps and 9.0 dB with
   37.32/13, so 37.32/13 was put back, centred on the means, as the starting point of the next
   attempt. Slow_cold samples 7 to 10 were not run.

Trip moved 0.10 dB up (cal_gain, attempt 7)
   Over the two draws the sigma at fast_hot was 0.18 to 0.23 dB and at slow_cold 0.10 to 0.17 dB,
   so the tap that leaves both ends equal room at three sigma lies about 0.1 dB above the one
   that centres their means. The last partial unit of each tap (XRtap_a37, XRshunt_b24) went from
   0.318 to 0.75 of a unit (l 15.12 um), so the taps divide by 37.75/13 (9.26 dB) with the same
   instance list and so the same mismatch draw as the CI run of 6930f63. The cal bench at
   fast_hot (``signoff sim signoff/almgain.toml cal --corner fast_hot --samples 6 -j 6``,
   schematic cells) then gave 8.69, 8.63, 8.92, 8.70, 8.88 and 8.38 dB with codes 6, 5, 7, 4, 8
   and 7: samples 1 to 5 kept their codes and moved by 0.003 dB, and sample 6 moved from code 6
   (8.09 dB, same logic and 37.32/13) to code 7. A trim step is 0.28 dB at fast_hot, so a tap
   move shifts the mean by its own size only over many samples, one code at a time. The whole
   CI run of b1566da (extracted cells, these taps and the crossings' detector string) gave means
   of 9.11, 9.46 and 8.69 dB with sigma 0.100, 0.166 and 0.177 dB at tt, slow_cold and fast_hot,
   so the mean less and plus three sigma lies inside the row at every corner (8.81 to 9.41, 8.96
   to 9.95 and 8.15 to 9.22 dB), with 0.05 dB to spare at slow_cold. Slow_cold's sigma is larger
   than in the CI run of 6930f63 (0.099 dB), and one of its samples ended at code 31. A margin
   that does not hang on the draw still needs the offset phase, which is not built.

Crossings
---------

Each block's shortest bench was run once outside CI at the crossings of the specification's
ranges (``make crossings``, corners in ``benches/blocks.toml``): slow_hot (ss, 2.375 V, 85 C,
passives and HBT wcs), fast_cold (ff, 2.625 V, -40 C, bcs), fast_hot_low (ff, 2.375 V, 85 C,
bcs), passive_slow (tt transistors, res and cap wcs, HBT bcs) and passive_fast (res and cap bcs,
HBT wcs). Every figure is from the schematic, the unit-cell benches included, because
``benches/blocks.toml`` names no layout.

.. list-table::
   :header-rows: 1

   * - bench
     - slow_hot
     - fast_cold
     - fast_hot_low
     - passive_slow
     - passive_fast
   * - startup: en to 2% (ns), ramp ratio
     - 11.35, 1.00
     - 7.24, 1.00
     - 6.97, 1.00
     - 7.63, 1.00
     - 7.61, 1.00
   * - loop: bias_ptat and cell_bias margins (deg)
     - 86.9, 56.7
     - 74.3, 61.1
     - 82.0, 54.4
     - 77.1, 64.9
     - 78.9, 55.5
   * - unit_cell_1: gain at 4 GHz, range at 8 GHz (dB)
     - 7.63, 13.3
     - 15.3, 50.6
     - 11.9, 44.3
     - 15.1, 33.4
     - 13.9, 28.1
   * - unit_cell_2: gain at 4 GHz, range at 8 GHz (dB)
     - 2.55, 19.4
     - 4.90, 49.9
     - 4.94, 25.7
     - 4.61, 33.5
     - 3.35, 27.8
   * - converter: half-swing at codes 0 and 31 (VT)
     - 3.15, 3.08
     - 3.61, 3.60
     - 3.42, 3.39
     - 3.42, 3.40
     - 3.38, 3.33
   * - supply: enabled (mA), disabled at 85 C (uA)
     - 31.5, 1.49
     - 34.4, 2.00
     - 39.9, 1.62
     - 30.0, 1.69
     - 38.2, 1.64
   * - headroom: highest and lowest conducting Vce (V)
     - no figure
     - 1.349, 0.523
     - 1.385, 0.400
     - 1.329, 0.607
     - 1.365, 0.602
   * - headroom: states that needed a later operating-point method
     - no operating point
     - 0 of 19
     - 1 of 19
     - 0 of 19
     - 0 of 19
   * - ac: flatness (dB), gain_range (dB), input_rl (dB), later methods
     - not run
     - 1.67, 44.0, 9.79, 0 of 27
     - not run
     - not run
     - 1.23, 26.1, 9.80, 0 of 27
   * - loop, after the operating-point paths (deg)
     - 87.7, 60.4
     - no operating point
     - 82.7, 56.2
     - 77.8, 67.4
     - 79.5, 56.1
   * - detector: current (mA), slope (mV/dB), trip (dB)
     - 2.41, 4.1, 9.11
     - 5.66, 31.5, 9.14
     - 3.00, 5.1, 9.19
     - 3.58, 18.7, 9.14
     - 4.05, 15.0, 9.16

Every decision of the detector bench was right at every crossing, and every row of these
benches holds where it gave a figure. The detector row above is from its first build; with the
detector bias of the third calibration attempt the slope is 13.6, 23.3 and 17.5 mV/dB and the
current 3.27, 4.63 and 4.07 mA at slow_hot, fast_cold and fast_hot_low (detector bench, helper
runs). Cell 1 at slow_hot holds only 7.6 dB of gain in its bench, whose steering bases sit 0.5 V
below vcc whatever the temperature. The headroom bench gave no figure at three crossings: at
slow_hot and fast_hot_low the settle transient stopped with "timestep too small" in bias_ptat's
Q1 (code 16 and code 31, cal high), and at passive_fast no operating point converged with cal
high. A 1 Mohm offset on det_a in the settle and headroom decks, which cures the same stall in
the supply bench, did not help here (runs of the working tree), so the comparator alone does
not explain it, and the case is open (pending). The supply and headroom figures are from the circuit after the repairs of this work,
the converter's from the same converter.

The headroom, ac and loop rows above that follow the operating-point paths come from the committed
tree of that work (``signoff sim benches/blocks.toml headroom``, ``ac`` and ``loop`` at each
crossing, with the settle transient's step still held to 1 ns). The settle transient now runs
through at slow_hot and fast_hot_low, where it used to stop
with "timestep too small". At slow_hot the cal-high states converge by plain Newton, but no cal-low
state finds an operating point with any of the seven methods (see Hot powered-down HBTs), so the
case stays open. At fast_hot_low the lowest conducting Vce is 0.400 V, in the detector's sink
units with cal high, which is under the 0.5 V of headroom_min. The ac bench at fast_cold gives
1.67 dB of flatness, over the 1.5 dB of the row. The ac bench was not run at slow_hot (its first
state tried three methods in about 4 minutes without converging, and the run was stopped),
fast_hot_low or passive_slow. The loop bench finds no operating point at fast_cold, with or
without the new switches in bias_ptat (every method fails, transient included); the figures of
74.3 and 61.1 degrees in the table above are from before the loop bench's 1 Gohm shunt and Rs1
in rsil.

Peaking at fast_cold and fast_hot_low
   On the tree of 0085d42 the ac bench gave 1.665 dB of flatness at fast_cold and 1.521 dB at
   fast_hot_low, both over the 1.5 dB row, because the gain at 12 GHz rose 1.66 and 1.50 dB
   above its 4 GHz value (the figures of 1.635 and 1.490 dB in Operating points at the crossings
   are from an earlier tree). L1 was shortened from 1.5 to 1.38 nH, which takes about 0.2 dB off
   the 12 GHz peaking at both crossings and adds about 0.13 dB to the droop at slow_cold. The
   gain at 4 GHz falls with L1 as well, by 0.037 dB per 0.1 nH at every corner, so the
   calibration's centring moves by about a fifth of a mean trim step (0.21 dB at slow_cold to
   0.27 dB at fast_hot). 1.38 nH is the shortest L1 that keeps this shift under 0.05 dB. A
   shorter L1 trades the two ends more evenly but moves the 4 GHz gain further, and L2 moves the
   4 GHz gain more for the same change at 12 GHz. The table gives the values that were tried, from
   copies of the ac decks at vctrl 0 V and codes 0, 16 and 31 that start from the operating
   points of the bench runs on 0085d42 (schematic cells at fast_cold, extracted at slow_cold).

   .. list-table::
      :header-rows: 1

      * - change
        - flatness at fast_cold (dB)
        - flatness at slow_cold (dB)
        - gain at 4 GHz, code 16, slow_cold (dB)
      * - none (L1 1.5 nH, L2 0.45 nH)
        - 1.665
        - 1.112
        - 7.557
      * - L1 1.4 nH
        - 1.502
        - 1.219
        - 7.520
      * - L1 1.38 nH (kept)
        - 1.469
        - 1.240
        - 7.513
      * - L1 1.35 nH
        - 1.421
        - 1.273
        - 7.502
      * - L1 1.3 nH
        - 1.340
        - 1.327
        - 7.484
      * - L2 0.4 nH
        - 1.470
        - 1.269
        - 7.510
      * - L2 0.35 nH
        - 1.271
        - 1.427
        - 7.465

   The ac bench on fd9b218 (``signoff sim signoff/almgain.toml ac --corner tt,slow_cold,fast_hot``
   on the extracted unit cells, and ``signoff sim benches/blocks.toml ac`` at the crossings on
   the schematic cells) gives the figures below. The before column is the same bench on 0085d42
   at tt, slow_cold, fast_hot, fast_cold and fast_hot_low, and a copy of the decks at vctrl 0 V
   with L1 at 1.5 nH at the other crossings. Every state of every run converged by the first
   method except at slow_hot, where all 27 needed the second plain-Newton try, as before.

   .. list-table::
      :header-rows: 1

      * - corner
        - flatness before (dB)
        - flatness after (dB)
        - gain at 4 GHz, code 16, before and after (dB)
        - gain_range after (dB)
        - input_rl after (dB)
      * - tt
        - 0.131
        - 0.188
        - 9.619, 9.573
        - 35.73
        - 10.98
      * - slow_cold
        - 1.112
        - 1.240
        - 7.557, 7.513
        - 29.37
        - 11.89
      * - fast_hot
        - 1.107
        - 0.919
        - 11.443, 11.395
        - 39.04
        - 9.84
      * - fast_cold
        - 1.665
        - 1.469
        - 10.398, 10.352
        - 43.77
        - 9.78
      * - fast_hot_low
        - 1.521
        - 1.327
        - 11.135, 11.089
        - 39.45
        - 9.85
      * - slow_hot
        - 0.737
        - 0.873
        -
        - 30.51
        - 11.94
      * - passive_slow
        - 0.080
        - 0.226
        -
        - 46.51
        - 11.93
      * - passive_fast
        - 1.222
        - 1.031
        -
        - 25.13
        - 9.79

   gain_range and input_rl moved by under 0.01 dB at every corner. The gain at 4 GHz at code 16
   fell by 0.046, 0.044 and 0.048 dB at tt, slow_cold and fast_hot. The cal, wake, compress and
   RF-table benches were not rerun with the new L1. fast_cold keeps 0.03 dB of margin, and a
   wider one needs a peaking whose height follows the transistors less. The series resistance of
   the shorter L1 is 0.4 ohm lower, and the headroom bench on fd9b218 (extracted cells) gives
   1.345 and 0.591 V at tt, 1.325 and 0.562 V at slow_cold and 1.424 and 0.515 V at fast_hot,
   with 0, 0 and 1 of 19 states at a later method, as before.

Peaking on the extracted cells at the crossings
   L1 at 1.38 nH was chosen from the schematic cells at fast_cold and fast_hot_low, while the
   flatness row is an extracted row. ``make ac-crossings`` runs the ac bench on the extracted unit
   cells (``benches/extracted_crossings.toml``) at every crossing of supply and temperature with
   typical, slow and fast transistors. On e78f79e it gave 1.569 dB at slow_hot (ss, 2.375 V, 85 C)
   and 1.526 dB at slow_hot_high (ss, 2.625 V, 85 C), over the 1.5 dB row, both a droop at
   12 GHz (|S21| 8.27, 8.10, 7.53 and 6.55 dB at 2, 4, 8 and 12 GHz at slow_hot and code 16).
   The extracted wiring adds about 0.7 dB of droop at slow_hot against the schematic cells
   (0.873 dB), and takes about 0.4 dB off the peaking at fast_cold and fast_hot_low, so
   the shorter L1 had bought margin where the extracted cells needed none.

   Copies of the bench's decks at vctrl 0 V and codes 0, 16 and 31, started from the operating
   points of the bench runs on e78f79e, swept L1 from 1.38 to 1.6 nH and L2 from 0.4 to 0.55 nH at
   tt, slow_cold, fast_hot and the eight crossings that converge. slow_hot sets the droop end and
   fast_cold the peaking end at every setting, 2.7 dB apart at 12 GHz. The resistor corner
   moves the 12 GHz gain by +0.75 and -0.68 dB at tt (rppd at bcs and wcs), against about
   +-0.2 dB for the capacitor and about +0.23 and -0.27 dB for the HBT corner, so the
   spread follows the loads' resistance against fixed inductors. Per 0.05 nH, L2 lowers the droop
   at slow_hot by 0.155 dB for 0.19 dB more peaking at fast_cold, where L1 costs 0.08 dB for
   0.052 dB, so L2 trades the two ends more cheaply.

   .. list-table::
      :header-rows: 1

      * - L1, L2 (nH)
        - worst flatness (dB)
        - slow_hot (dB)
        - fast_cold (dB)
        - tt (dB)
      * - 1.38, 0.45 (before)
        - 1.569
        - 1.569
        - 1.085
        - 0.187
      * - 1.5, 0.45
        - 1.445
        - 1.445
        - 1.276
        - 0.133
      * - 1.55, 0.45
        - 1.393
        - 1.393
        - 1.355
        - 0.179
      * - 1.5, 0.48
        - 1.390
        - 1.352
        - 1.390
        - 0.204
      * - 1.45, 0.5
        - 1.385
        - 1.343
        - 1.385
        - 0.204
      * - 1.38, 0.52 (kept)
        - 1.356
        - 1.356
        - 1.347
        - 0.185

   L2 went from 0.45 to 0.52 nH, with L1 left at 1.38 nH. The gain at 4 GHz rises by 0.06 to
   0.09 dB at every corner, which the calibration takes out. The bench runs below
   (``signoff sim signoff/almgain.toml ac --corner tt,slow_cold,fast_hot`` and ``make
   ac-crossings``, extracted unit cells) give the new figures. Every state converged by the
   first method except at slow_hot and slow_hot_high, where all 27 need the second plain-Newton
   try, before and after.

   .. list-table::
      :header-rows: 1

      * - corner
        - flatness before (dB)
        - flatness after (dB)
        - gain at 4 GHz, code 16, after (dB)
        - gain_range after (dB)
        - input_rl after (dB)
      * - tt
        - 0.187
        - 0.185
        - 9.638
        - 35.73
        - 10.98
      * - slow_cold
        - 1.239
        - 1.025
        - 7.568
        - 29.38
        - 11.89
      * - fast_hot
        - 0.921
        - 1.183
        - 11.472
        - 39.05
        - 9.84
      * - slow_hot
        - 1.569
        - 1.356
        - 8.173
        - 30.24
        - 11.94
      * - slow_hot_high
        - 1.526
        - 1.313
        - 8.469
        - 30.17
        - 11.93
      * - slow_cold_high
        - 1.212
        - 0.998
        - 7.731
        - 31.80
        - 11.87
      * - fast_cold
        - 1.085
        - 1.347
        - 10.438
        - 42.96
        - 9.78
      * - fast_cold_low
        - 1.073
        - 1.335
        - 10.266
        - 39.90
        - 9.79
      * - fast_hot_low
        - 0.901
        - 1.163
        - 11.161
        - 38.88
        - 9.85
      * - typical_cold_low
        - 0.090
        - 0.244
        - 8.825
        - 34.08
        - 10.97
      * - typical_cold_high
        - 0.084
        - 0.257
        - 8.990
        - 36.81
        - 10.95
      * - typical_hot_low
        - no operating point
        - no operating point
        -
        -
        -
      * - typical_hot_high
        - no operating point
        - no operating point
        -
        -
        -

   The row now holds with 0.14 dB to spare at the worst crossing. A wider margin needs a
   peaking whose height follows the load resistors, which lumped inductors of fixed value do
   not give.

   The model's stage copies (``benches/model_stages.sp``) carry L2 at 0.52 nH as well. The
   whole CI run of 6b446f0 gave every row of README's results table with the new L2. The
   calibrated gain moved by at most 0.03 dB in its means (9.08, 9.45 and 8.68 dB), because the
   detector reads the output after L2 and the search takes out the 4 GHz shift. The slow_cold
   mean plus three sigma is 9.98 dB (9.95 dB before), t_rewake 40.4 ns at slow_cold, ip1db at
   code 16 -13.74 dBm at slow_cold, model_match 0.244 dB, and the planted faults were caught. A
   copy of the compress deck at code 31 gives -15.05 dBm at slow_cold (-15.11 dBm before), and
   the headroom bench at fast_cold on the schematic cells (``signoff sim benches/blocks.toml
   headroom --corner fast_cold``) still reads 0.470 V in the detector's cascodes. Output return
   loss from 2 to 12 GHz fell to 14.8, 13.6 and 15.5 dB (``make rf-tables-all``), which no row
   bounds. ``make cal-pilot`` on the nominal chip at tt ends at code 13 (8.94 dB) with a -26 dBm
   pilot and at code 14 (9.18 dB) with -20 dBm, where both ended at code 14 (9.16 dB) on the
   circuits of 903adc7. The trip point at -26 dBm sits 0.16 dB below the one at -20 dBm, and it
   now falls on the other side of a code boundary.

Typical transistors at 85 C
   At typical_hot_low and typical_hot_high (tt, 85 C) the ac bench finds no operating point for
   its first state (code 0, vctrl 0 V) with any of its eight methods, before and after the L2
   change, so flatness, gain_range and input_rl have no figure there (pending). The nodes that
   swing are those of the powered-down detector: casc_n_a sits near -0.55 V while tail_a
   alternates between 0 and 0.29 V and the substrate nodes of the input units follow. The same
   first-method deck, from the same nodeset, converges at 84, 85.5 and 86 C and fails at 84.9 and
   85 C, so Newton near the zero-bias point of these hot HBTs is chaotic rather than short of a
   path. The powered-down detector alone, from no nodeset, fails at every 85 C corner and
   converges at 27 and -40 C. Three mends were tried, on copies of the first state's deck and
   with the bench on a copy of the tree, and none was kept.

   .. list-table::
      :header-rows: 1

      * - attempt
        - change
        - first state at typical_hot_low and typical_hot_high
      * - 1
        - detector paths: casc switches 4 um wide in place of 1 um, an ideal 1 kohm from each casc
          node to gnd in place of the switches, a switch from each tail to gnd, and every MOS
          switch of the detector that is on in power-down replaced by a resistor and the others
          left out
        - fails in every case
      * - 2
        - nodeset rules: every detector node left free, or casc and tail held at 0 V as well
        - fails, and slow_hot and fast_hot_low, which converge with the bench's rules, fail too
      * - 3
        - solver settings of the first method at typical_hot_low (itl1 1000, reltol 1e-3 and
          1e-5, abstol 1e-10 with vntol 1e-5, gmin 1e-13, KLU), and the nodeset written with ten
          digits in place of six at both crossings (``signoff sim`` on a copy of the tree)
        - fails in every case (KLU rejects the nodeset)

   ``signoff sim benches/extracted_crossings.toml ac --corner typical_hot_low,typical_hot_high
   --at temp=84,86`` converges in all 27 states by the first method and gives flatness 0.107 and
   0.108 dB (2.375 V) and 0.121 and 0.119 dB (2.625 V) at 84 and 86 C, gain_range 34.47 dB or
   more and input_rl 11.02 dB or more. These bracket the crossing but are not the crossing.

Calibration timing
------------------

The search waits are sized from the cal_settle bench (``make cal_settle CORNER=slow_cold``,
``benches/cal_settle.sp`` in ``benches/blocks.toml``, schematic cells). It runs the chip without
its logic, with sources that play a search on the clock edges and the -20 dBm pilot on: en rises,
cal and the MSB (code 16) come 76 ns later, the shortest en to cal of the logic, and bits 3 to 0
follow 50 ns apart. Four runs cover vctrl at 0 and 2 V, each with the search that keeps every bit
(codes 0, 16, 24, 28, 30, 31) and the one that clears every bit (codes 31, 16, 8, 4, 2, 1), so
that every step is seen in both directions. ``benches/cal_settle_figures.py`` gives, for every
step, the time after which det_b - det_a stays within 0.3 mV of its final value (0.02 dB at the
lowest slope of 14 mV/dB), averaged over one pilot period and read outside the 2 ns that follow
each clock edge, where the comparator kicks both detector outputs by up to 1 mV after it has
decided. vsteer_p - vsteer_n is timed to an eighth of its own LSB. A bit given N cycles has
N x 25 - 12.9 ns before the falling edge on which the comparator latches, because the code
leaves its flop 0.4 ns after the rising edge.

.. list-table:: Settling after each step, worst of the four runs (ns)
   :header-rows: 1

   * - step
     - slow_cold: det_b - det_a
     - slow_cold: vsteer
     - fast_hot: det_b - det_a
     - fast_hot: vsteer
     - time before the latch
   * - cal and MSB
     - 69.3
     - 6.4
     - 65.7
     - 6.2
     - 87.1 (4 cycles)
   * - bit 3, 8 LSB
     - 31.7
     - 3.6
     - 23.0
     - 2.4
     - 37.1 (2 cycles)
   * - bit 2, 4 LSB
     - 27.9
     - 3.2
     - 19.3
     - 2.1
     - 37.1 (2 cycles)
   * - bit 1, 2 LSB
     - 23.2
     - 2.7
     - 17.3
     - 1.8
     - 37.1 (2 cycles)
   * - bit 0, 1 LSB
     - 17.9
     - 2.3
     - 14.7
     - 1.5
     - 37.1 (2 cycles)

slow_cold is the worst corner. The steering nodes settle within 7 ns, with vctrl at 2 V as well,
so the detector sets every wait. Its difference keeps a slow tail: after one cycle (12.1 ns)
0.45 to 0.6 mV of a 1 LSB step (2.8 to 5.5 mV) is left at slow_cold and fast_hot, and 0.8 to
1.2 mV of a 2 LSB step, so no bit can be decided one cycle after it is set. The common mode of
det_a and det_b rises for 100 to 135 ns after cal (to within 3 mV) and the cell bias vb1 moves
for 9 to 14 ns as the detector draws its current, but neither changes the difference by more
than the 0.3 mV above. With vctrl at 0 and at 2 V the figures agree to 0.1 ns, because cal holds
the converter at its plateau within 7 ns.

The logic sets the MSB when it raises cal, waits four cycles for the MSB and two for each later
bit, and keeps the valid window of three cycles after the last decision. The first logic of this
kind started the search on en_seen, the third flop after en, so done came 18 to 19 cycles (0.45
to 0.475 us) after en, against 22 to 23 before. It now starts on en_sync (see Start on the
synchronised en below), so done comes 17 to 18 cycles (0.425 to 0.45 us) after en, inside the
target of 16 to 18. A shorter search needs one-cycle bits, which the detector's tail above does
not allow at 0.3 mV. The Icarus bench models
the same settling: its comparator answers wrongly until 70 ns after cal and until 18 to 32 ns
after a code step (by the size of the step), so a logic that decides a bit one cycle early fails
it. It also pulses en low for 18 ns and for 2 ns at eight points of a wake (between en and cal,
in the trial of each bit, in the valid window and after done), on the latch edge and across the
decision edge, and checks that each pulse drops cal and done, aborts the search and leads to
exactly one new search with the right code.

Instance name read by slang
   The clock gate's kit cell was named ``cell``, a Verilog keyword that read_slang refuses, so
   the flow and the gate generator read the source with read_verilog. The instance is now
   ``kit_cell``, and both read it with read_slang (``SYNTH_HDL_FRONTEND = slang`` in
   ``flow/config.mk``). The flow run of this logic met its rows: no routing violation, worst
   slack 0.504 ns at the slow corner and 0.093 ns at the fast corner
   (``signoff sim signoff/almgain.toml flow``), and ``circuits/cal_logic_gates.spice`` was
   regenerated from it (236 cells against 253, two of them fewer flip-flops).

Start on the synchronised en
   The search started on en_seen, which samples en_sync one cycle later so that the state
   registers never read en_sync's asynchronous fall. That cycle is spent before cal rises at
   every wake. IDLE now starts on en_sync, whose rise comes on a clock edge two flops after en.
   A start that meets en_sync's fall can leave the IDLE registers split between old and new
   values, or a flop metastable for up to a cycle before anything reads it, so the split was
   made harmless rather than impossible. The states are coded so that IDLE to SEARCH and IDLE
   to READY change one bit each, and Yosys keeps the coding (``fsm_encoding = "none"``, no FSM
   found in the synthesis log). cal is ``state[0]`` and done is READY, each gated by en_sync and
   en_seen, and the code pins show the stored code in IDLE and the trial code otherwise, so two
   flip-flops (cal_reg, done_reg) went away and no split reaches a pin. The abort a cycle later,
   on en_seen low, puts state back to IDLE. The valid window keeps its three cycles after the
   last decision: with two, an en that falls between the first and second edge after the
   decision is seen only after the commit, and the Icarus sweep of the fall over every half
   cycle failed on it (fall 428 and 440.5 ns after en, the code committed), so that trial was
   dropped. With the new start the Icarus bench passes with en to cal 50 to 75 ns and en to
   done 425 to 450 ns (``python3 rtl/run_logic_bench.py``, 0 failed checks, 0 unknown bits), and
   the planted fault still fails it (201 failed checks). The flow run met its rows with no
   routing violation and a worst slack of 0.531 ns at the slow corner and 0.102 ns at the fast
   corner (``bash flow/run_flow.sh``), and the gate netlist has 197 cells. cal now comes 50 ns
   after en at the earliest, against the 76 ns that the cal_settle bench plays. That bench was
   not rerun, because its waits are counted from cal and the bias is up 8 to 12 ns after en
   (bias_start), well before either.

The wake and cal decks end soon after the earlier done. With the search that started on
en_seen, the wake deck asserted hold at 500 ns, lowered en at 570 ns (its calibrated gain is the
mean of the 50 ns before), re-enabled at 650 ns and ended at 750 ns, against 900 ns before.
After done the gain dips by 0.15 to 0.2 dB while cal falls and is back within 0.01 dB of its
final value 29 ns after done, so the final window starts after that. The cal deck stepped the
pilot down at 520 ns, read the small-signal gain from 530 ns and ended at 540 ns (see the next
entry), against 650 and 700 ns before. The cal figures take each bit's decision time from the
code change that it makes, and bit 0's from done less the three-cycle valid window, because the
waits are no longer equal.

With the start on en_sync both decks raise en at 12 ns, 3 ns before a rising clock edge, so done
comes at 440 ns. The wake deck asserts hold at 450 ns, lowers en at 520 ns (final window from
470 ns, 30 ns after done), re-enables at 600 ns and ends at 680 ns. The cal deck steps the pilot
down at 470 ns and ends at 490 ns. Both are 9% shorter than before, and so is their CPU.

.. list-table:: Wake bench with this logic (``signoff sim signoff/almgain.toml wake``, extracted unit cells)
   :header-rows: 1

   * - corner
     - main (dB)
     - code
     - t_cal (us)
     - t_rewake (ns)
     - en to done (us)
     - time points
     - CPU (min)
   * - tt
     - 8.81
     - 13
     - 0.466
     - 27.4
     - 0.461
     - 39,636
     - 18.1
   * - slow_cold
     - 9.23
     - 25
     - 0.467
     - 42.4
     - 0.461
     - 39,572
     - 22.8
   * - fast_hot
     - 8.28
     - 5
     - 0.236
     - 20.4
     - 0.461
     - 39,728
     - 18.5

The gain and t_rewake match the figures of README (CI run of 4d60908, 22-cycle search) within
0.01 dB and 0.1 ns at every corner, and t_cal falls from 0.57, 0.57 and 0.34 us. The CPU times
are wall times of single-thread runs on this machine while six other simulations shared it, 27
to 35 ms a time point, against 8.4 to 14.3 ms a point in that CI run, so the time points are the
figure to compare with the budget.

With the start on en_sync and the 680 ns deck, the whole CI run of b1566da (extracted cells) gave
main 9.05, 9.40 and 8.65 dB with codes 14, 26 and 6, t_cal 0.434, 0.434 and 0.254 us, t_rewake
27.4, 42.4 and 20.4 ns, and done 0.4285 us after en at tt, slow_cold and fast_hot, in about
34,850 time points and 13.0, 15.1 and 11.9 minutes.

Cost of a cal sample
   A profile of tt sample 1 (the cal deck of this logic ending at 570 ns, run by hand from the
   run folder of ``signoff sim`` with ``.option acct`` and ``rusage all`` at done) gave 29,543
   time points, 395 of them rejected, and 105,164 Newton iterations in 674 s. The 481 ns up to
   done took 25,013 points, 92,313 iterations (3.7 a point) and 591 s (88%); the 89 ns after
   done took 4,530 points at 2.8 iterations a point and 83 s. The device models take 75% of the
   time, the matrix factorisation 13% and the solution 5%. The step stays at the 20 ps limit
   nearly everywhere. With a limit of 25 or 30 ps the run to done took 25,587 and 27,757 points,
   more than at 20 ps, because the truncation error of the 4 GHz tone rejected 4,390 and 7,410
   steps, so the limit stays at 20 ps. Ending the deck 20 ns after the pilot steps down and
   reading the small-signal gain from 10 ns after the step moved tt sample 1 from 9.0510 to
   9.0514 dB with the same code (15), because the chain is linear by then. The deck is now 540 ns
   long, about 27,650 points, against 35,741 for the 700 ns deck before. At the 8.4 to 14.3 ms a
   point of the CI run of 4d60908 that is 3.9 to 6.6 minutes a sample, so the budget of 4.5
   minutes is met only on the faster samples.

   Reading the small-signal gain by an ac analysis in the same run was not taken. The logic in
   d_cosim starts afresh at every reset, so an operating point after the transient holds code 16
   or an unknown code, not the calibrated one, and driving the code pins for it would put a
   source on the logic's outputs inside the chip. The operating point of the enabled chip is
   also the one that failed or took minutes in the ac bench (RV-11). What the ac read could save
   is the 12% of the sample after done.

   A second round of trials ran fast_hot sample 2 of the 540 ns deck by hand from its run folder
   (``rusage all`` after the transient, five runs side by side). The deck as committed took
   27,689 accepted and 492 rejected points, 95,501 Newton iterations and 572 s, 77% of it in the
   device loads. A step limit of 25 ps with trtol 10 took 23,655 accepted and 3,884 rejected
   points and the same iterations; 30 ps, with or without trtol 10, took 22,677 accepted and
   8,083 rejected points, 105,500 iterations and 650 s, and moved the gain by 0.012 dB. vntol
   1e-5 with abstol 1e-10 changed nothing. reltol 2e-3 took 90,681 iterations and 177 rejected
   points, 5% fewer, with the gain, code and trip within 0.0001 dB, so both decks now run at
   2e-3. The step limit stays at 20 ps.

.. list-table:: Cal bench with this logic and the 540 ns deck (``signoff sim signoff/almgain.toml cal --samples 3 -j 1``, extracted unit cells)
   :header-rows: 1

   * - corner and sample
     - gain after calibration (dB)
     - code
     - gain at code 16 (dB)
     - trip (dB)
     - time points
     - CPU (min)
   * - tt 1
     - 9.051
     - 15
     - 9.168
     - 9.053
     - 27,621
     - 12.9
   * - tt 2
     - 9.058
     - 10
     - 10.397
     - 9.037
     - 27,641
     - 13.2
   * - tt 3
     - 8.961
     - 12
     - 9.744
     - 8.952
     - 27,637
     - 13.9
   * - slow_cold 1
     - 9.527
     - 26
     - 7.154
     - 9.437
     - 27,572
     - 18.3
   * - slow_cold 2
     - 9.686
     - 22
     - 8.173
     - 9.518
     - 27,635
     - 18.3
   * - slow_cold 3
     - 9.337
     - 25
     - 7.444
     - 9.231
     - 27,598
     - 15.3
   * - fast_hot 1
     - 8.433
     - 7
     - 10.991
     - 8.603
     - 27,666
     - 12.5
   * - fast_hot 2
     - 8.583
     - 3
     - 12.315
     - 8.762
     - 27,710
     - 12.2
   * - fast_hot 3
     - 8.856
     - 5
     - 11.761
     - 9.010
     - 27,679
     - 12.9

Every sample meets cal_gain, and done comes 0.4605 to 0.4606 us after en in each. The figures
fall inside the ranges of the 10 samples a corner of the CI run of 4d60908 (8.69 to 9.06, 9.07
to 9.69 and 8.20 to 8.86 dB). The full 10 samples were not run. The CPU times are wall times of single-thread
runs while other simulations shared the machine, 26 to 29 ms a point at tt and fast_hot and
40 ms at slow_cold. At the 8.4 to 14.3 ms a point of the CI run, about 27,650 points are 3.9 to
6.6 minutes a sample, and the wake deck's 39,600 points 5.5 to 9.4 minutes a corner, so neither
budget (4.5 and 9 minutes) holds at the costly end. The remaining cost is the time points of the
search itself (3.7 Newton iterations a point, three quarters of it in the device models), which
only a shorter search or fewer devices in the whole-circuit decks would cut further. The time
limits in ``signoff/almgain.toml`` are four times the longest runs here: 75 minutes for a cal
sample and 95 minutes for the wake bench.

Operating points at the crossings
---------------------------------

This section covers the headroom bench at the crossings of ``benches/blocks.toml`` after the
operating-point paths above, and what was changed so that it gives a figure at every one of them.
Every figure is from the schematic (``signoff sim benches/blocks.toml headroom --corner C``) unless
the entry names ``signoff/almgain.toml``, whose headroom rows run on the extracted unit cells.

Powered-down detector at 85 C
   At slow_hot no cal-low state found an operating point with any of the seven methods. The nodes
   that swung were not short of a DC path. Every node of the powered-down detector has one and
   sits within a few uV of gnd, with every junction at zero bias. The swing came from the nodeset
   that the settle transient hands over. The input units and the cascodes above them are both cut
   off there, so the nodeset freed the emitter of each, and the cascode node casc_n_a, which is
   both the input units' collector and the cascode's emitter, then swung between 0.095 V and
   -0.004 V at every iteration (an operating point from the settled state at code 0, vctrl 0 V,
   slow_hot). A wider switch on that node only scaled the swing (0.022 V with 4 um), and a switch
   on tail_a and tail_b or on vcas, or 1 Mohm from casc to tail, did not stop it. Freeing the
   cascode's collector in place of its emitter converged by plain Newton at once. At tt the same
   choice fails the other way (the load node out_n_a then swings by 66 uV), so neither rule holds
   everywhere. The benches therefore try plain Newton twice before any aid: first with the emitter
   of every cut-off device free, then with the collector of every cut-off cascode free. The second
   try counts as a later method. No circuit path was added, so the disabled current does not move.

Settle transient at slow_hot
   The settle transient that starts each headroom and ac run stopped with "timestep too small" in
   the PTAT core's Q1 about 27 ns after en, as the reference sink ramps in and vref falls from
   1.55 V to 1.07 V. It happened with the 5 ns largest step at code 31 with cal high, and with
   5 ns and 1 ns at code 16 with cal low, and 0.2 ns ran through (90 s against 31 s for 1 ns). The
   waveform is smooth at 0.1 ns, so this is a step-control failure and not an oscillation. A
   settle run that stops so is repeated with 1 ns and then 0.2 ns, and each bench prints how many
   of its settle runs needed a shorter step. Which runs need it changes from one netlist to the
   next (two of six at slow_hot before the detector changes below, none after, one at
   fast_hot_low).

Detector sink units
   With cal high at fast_hot_low, the sink units at the foot of the detector's reference string
   had 0.400 V from collector to emitter, and 0.404 V at slow_hot. The string's drop is PTAT and
   the supply is lowest there. XRfoot, between vr and the sinks, was shortened from 14.8 to 11.2
   um. That raises the sinks' collectors by about 0.15 V at 85 C and about 0.1 V at -40 C, and
   leaves vr, vcas and the sink current as they were. At fast_cold the sinks now see 1.444 V, the
   highest Vce of that crossing.

Detector input units
   With the sinks mended, the lowest Vce at fast_hot_low was 0.478 V in the input units of both
   preamplifiers (0.462 V at slow_hot). Their Vce is vcas less the cascode's Vbe less tail, and
   vcas hangs a PTAT drop below vsw. XRdrop was shortened from 15 to 13 um and XRdrop_r lengthened
   from 10 to 12 um, which raises vcas by about 0.09 V at 85 C and leaves vr in place. This trades
   against the cascodes, whose Vce is the Rdrop drop less the load drop plus Vbe and does not
   depend on the supply, and which are tightest at -40 C. At fast_cold the cascodes now see
   0.470 V (0.523 V before), under headroom_min. No split of the string meets both ends: the
   input units need vcas to rise at 85 C relative to vsw, where the PTAT drop makes it fall. A
   vcas taken a fixed level above vb, so that it follows the input pair's Vbe instead of vsw,
   would give both devices about 0.55 V or more at every crossing, but it also moves vr and the
   rectifiers and was not built.

The detector bench at tt (``signoff sim benches/blocks.toml detector --corner tt``, schematic)
gave these figures before and after the two string changes. The trip moved by 0.0007 dB.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - XRfoot 11.2 um
     - and XRdrop 13 um, XRdrop_r 12 um
   * - trip_db, trip_30_db (dB)
     - 9.43695, 9.44008
     - 9.43695, 9.44008
     - 9.43765, 9.44078
   * - trip_det_db (dB)
     - 9.43226
     - 9.43226
     - 9.43296
   * - slope_mv_db
     - 18.8213
     - 18.8213
     - 18.8445
   * - det_cm (V)
     - 1.01395
     - 1.01388
     - 1.01577
   * - idet_ma
     - 3.89223
     - 3.89223
     - 3.89251
   * - wake_err_db
     - -0.00650
     - -0.00650
     - -0.00635
   * - settle_ns, settle_b_ns
     - 6.0936, 12.5876
     - 6.0934, 12.5869
     - 6.1057, 12.5853
   * - decision_errors
     - 2
     - 2
     - 2

The bench reports two decision errors at tt in all three runs. They are the steps at 9.43 and
9.4 dB, which lay under the trip of 9.437 dB with the 38.19/13 taps of those runs, while
``benches/detector.sp`` still expected every step above 9.23 dB to trip. With the 37.75/13 taps
kept since (see Trip moved 0.10 dB up), the trip lies about 0.1 dB lower, and the bench's
threshold is now 9.33 dB. The bench then gives a trip of 9.324 dB, a slope of 18.9 mV/dB and no
decision error at tt (``signoff sim benches/blocks.toml detector --corner tt``, schematic).

.. list-table:: Headroom bench after these changes: highest Vce, lowest conducting Vce (V), states that needed a later method, and the detector's lowest devices
   :header-rows: 1

   * - corner
     - highest
     - lowest conducting
     - later methods
     - detector input, cascode, sink units
   * - slow_hot
     - 1.379
     - 0.508 (bias_ptat XQf)
     - 10 of 19 (cal low and power-down)
     - 0.547, 0.709, 0.555
   * - fast_cold
     - 1.444 (sink units)
     - 0.470 (detector cascode)
     - 0 of 19
     - 0.865, 0.470, 1.444
   * - fast_hot_low
     - 1.382
     - 0.548 (cell 1 Q3)
     - 1 of 19 (power-down)
     - 0.562, 0.660, 0.550
   * - passive_slow
     - 1.328
     - 0.567 (detector cascode)
     - 0 of 19
     - 0.721, 0.567, 0.978
   * - passive_fast
     - 1.363
     - 0.614 (cell 1 Q3)
     - 0 of 19
     - 0.674, 0.626, 0.960
   * - slow_cold, extracted cells
     - 1.325
     - 0.562 (detector cascode)
     - 0 of 19
     - 0.640, 0.562, 1.191

The detector's figures are from cal high, where it conducts. Before these changes the crossings
gave no figure at slow_hot, 1.349 and 0.523 V at fast_cold, 1.385 and 0.400 V at fast_hot_low,
1.329 and 0.607 V at passive_slow and 1.365 and 0.602 V at passive_fast, and slow_cold gave 1.349
and 0.586 V.

Loop bench operating point at the crossings
   The loop bench found no operating point at fast_cold with any method. Its only start was a
   nodeset of 1.8 V on the four replica outputs. It now sets every node of both bias_ptat copies
   and both cell_bias copies, and the nodes between the blocks, to the mean of their operating
   points at tt, slow_cold, fast_hot and fast_cold. The unit cells' inner nodes, the thermal nodes
   of the resistors and the series nodes of the MIM capacitors are left free. Newton alone then
   converges at tt, fast_cold, fast_hot_low, passive_slow and passive_fast, and source stepping
   with the aids at slow_cold, fast_hot and slow_hot. Each corner's own operating point as the
   nodeset gave Newton alone without the aids at every corner tried (tt, slow_cold, fast_hot,
   fast_cold), but no single set did. Without the aids the tt set failed at the other three, the
   mean failed at slow_hot, and the mean over five corners (slow_hot added) failed at fast_hot.
   The deck therefore keeps its 1e-10 gmin and 1 Gohm shunt. Without them the margins moved by at
   most 0.04 degrees where both converged (74.97 and 60.24 degrees at fast_cold against 74.93 and
   60.24). A plain deck cannot count its later methods, because a failed try prints an Error line,
   and ngspice's own gmin and source stepping print only notes in the log.

.. list-table:: Loop bench: bias_loop and cell_bias_loop margins (degrees), and how the operating point converged
   :header-rows: 1

   * - corner
     - before
     - after
     - method after
   * - tt
     - 78.33, 61.28
     - 78.33, 61.28
     - Newton
   * - slow_cold
     - 81.21, 63.74
     - 81.21, 63.74
     - source stepping
   * - fast_hot
     - 77.22, 57.61
     - 77.22, 57.61
     - source stepping
   * - slow_hot
     - 87.7, 60.4
     - 87.65, 60.44
     - source stepping
   * - fast_cold
     - no operating point
     - 74.93, 60.24
     - Newton
   * - fast_hot_low
     - 82.7, 56.2
     - 82.66, 56.22
     - Newton
   * - passive_slow
     - 77.8, 67.4
     - 77.76, 67.42
     - Newton
   * - passive_fast
     - 79.5, 56.1
     - 79.54, 56.09
     - Newton

The rows at tt, slow_cold and fast_hot are from ``signoff sim signoff/almgain.toml loop --corner C``
and the crossings from ``benches/blocks.toml``. The before column of the crossings is the table in
Crossings above, and of tt, slow_cold and fast_hot the same command on the tree before this work.

Loop bench from its settled wake
   The fixed nodeset above was taken apart at slow_cold by replacing one group of nodes at a time
   with the corner's own operating point and running plain Newton without the aids. No node lacked
   a DC path. Newton failed for two reasons. In the bias_ptat copies, the core nodes na, nb, nb8
   and ne were held at the mean of the corners, whose Vbe is about 0.1 V too small at -40 C. In the
   cell_bias copies, the error amplifier outputs y1 and y2 were held at 1.64 V against 1.38 V at
   slow_cold, where the 200 um output device is then nearly off. The set also held the start-up
   logic nodes (ed, k2, kickb, kickdb) at the mean supply, 0.155 V above vcc at 2.375 V. Leaving
   those nodes free, or setting each node a fixed drop below {vdd}, still failed at three to four
   corners, because a held error amplifier input then drives y1 to a rail. With the aids and no
   nodeset every corner converged to the same state, and a start forced high or low at vb1 and y1
   reached it too, so the replica loops have one DC state. The PTAT core's zero-current state is
   left by its start-up circuit at DC as in a wake. Nothing in the circuit was changed.

   The loop bench is now a command bench (``benches/loop_command.py``) that wakes its own circuit,
   as the ac bench wakes the chip. The supply, the steering bases and the vref load level ramp over
   100 ns, both enables rise at 150 ns, and the transient runs to 450 ns. Its last point becomes the
   nodeset under the ac bench's rules, and the ac bench's methods are tried in turn, plain Newton
   with no gmin aid or shunt first. The bench prints the method and the count of later methods.
   The steering bases must ramp with the supply, because held at their full level they stopped the
   transient's first step in the unit cells' Q3 at fast_cold and both passive crossings.

.. list-table:: Loop bench margins for bias_ptat and cell_bias (degrees), the method that found the operating point, and ngspice CPU
   :header-rows: 1

   * - corner
     - before, fixed nodeset and aids
     - after
     - method after
     - CPU after
   * - tt
     - 78.33, 61.28 (Newton)
     - 78.34, 61.28
     - 1, plain Newton
     - 4 s
   * - slow_cold
     - 81.21, 63.74 (source stepping)
     - 81.21, 63.74
     - 1
     - 5 s
   * - fast_hot
     - 77.22, 57.61 (source stepping)
     - 77.23, 57.61
     - 1
     - 4 s
   * - slow_hot
     - 87.65, 60.44 (source stepping)
     - 87.63, 60.44
     - 3, the aids and source stepping
     - 13 s
   * - fast_cold
     - 74.93, 60.24 (Newton)
     - 74.97, 60.24
     - 1
     - 5 s
   * - fast_hot_low
     - 82.66, 56.22 (Newton)
     - 82.65, 56.22
     - 1
     - 4 s
   * - passive_slow
     - 77.76, 67.42 (Newton)
     - 77.78, 67.42
     - 1
     - 4 s
   * - passive_fast
     - 79.54, 56.09 (Newton)
     - 79.54, 56.09
     - 1
     - 4 s

The after column is from ``signoff sim signoff/almgain.toml loop`` (schematic of bias_ptat and
cell_bias, extracted unit cells) and ``signoff sim benches/blocks.toml loop`` (schematic) on
b8fd124. The margins moved by at most 0.04 degrees. At slow_hot plain Newton fails from the
settled state and also from the operating point that the aids give, and the cell_bias copies alone
reproduce it, with no node moving over the last iterations, so Newton is held at the nodeset as in
Newton held at the nodeset above. Dynamic gmin stepping without the aids converges there too. That
crossing is open (pending).

Flatness at fast_cold
   The ac bench at fast_cold (``signoff sim benches/blocks.toml ac --corner fast_cold``,
   schematic cells, 0 of 27 states at a later method) gives 1.63 dB of flatness against the
   1.5 dB row. |S21| rises steadily above 4 GHz at every code, to +0.72 dB at 8 GHz and +1.63 dB
   at 12 GHz at vctrl 0 V, and sits 0.1 dB under its 4 GHz value at 2 GHz, so the whole excess is
   the peaking of the loads with the fast transistors and small capacitors of that crossing. At
   slow_cold (``signoff sim signoff/almgain.toml ac --corner slow_cold``, extracted cells) the same
   curve droops to -1.14 dB at 12 GHz and rises to +0.13 dB at 2 GHz (flatness 1.14 dB). The two
   ends of the 12 GHz gain are 2.77 dB apart, so a peaking that sets 12 GHz about 0.25 dB lower
   than today (a smaller L1) would put both near 1.39 dB, inside the row with about 0.1 dB to
   spare. L1 sits in ``circuits/almgain.spice`` and was not changed here. A wider margin needs a
   peaking whose height follows the transistors less, for example a damping resistor in series
   with each peaking inductor. L1 is now 1.38 nH (see Peaking at fast_cold and fast_hot_low in
   Crossings).

.. list-table:: ac bench at the crossings (benches/blocks.toml, schematic cells)
   :header-rows: 1

   * - crossing
     - flatness (dB)
     - gain_range at 8 GHz (dB)
     - input_rl (dB)
     - later methods
   * - slow_hot
     - 0.770
     - 30.5
     - 11.88
     - 27 of 27, each by the second plain-Newton try
   * - fast_cold
     - 1.635
     - 43.8
     - 9.73
     - 0 of 27
   * - fast_hot_low
     - 1.490
     - 39.4
     - 9.81
     - 0 of 27
   * - passive_slow
     - 0.114
     - 46.5
     - 11.87
     - 0 of 27

slow_hot, fast_hot_low and passive_slow were run here for the first time. fast_hot_low meets the
flatness row by 0.01 dB, with the same rising |S21| as fast_cold. passive_fast was not rerun (1.23
dB in the Crossings table above).

On the committed tree the headroom rows of ``signoff/almgain.toml`` (extracted unit cells) give
1.345 and 0.591 V at tt (detector cascode, 0.610 V in cell 1 before), 1.325 and 0.562 V at
slow_cold and 1.424 and 0.513 V at fast_hot, with 0, 0 and 1 of 19 states at a later method (the
power-down state at fast_hot, as before). The supply bench at fast_hot (``signoff sim
signoff/almgain.toml supply --corner fast_hot``) gives idd_off 2.050 uA, as before, because no
power-down path was changed, and 42.09 mA enabled (idd_on is judged at tt, which was not rerun).

Input compression
-----------------

The compress bench (``benches/compress.sp``) wakes the chip from zero supplies with en high, cal
low, vctrl at 0 V and code 16, lets it settle for 50 ns, and then steps a 4 GHz tone from -30 to
-8 dBm of available power in 1 dB steps of 3 ns. Each step's gain is a least-squares fit of the
fundamental and its second and third harmonics over the last six periods of the step, on the
simulator's own time points. The lowest step gives the small-signal gain, and ip1db is the input
power, interpolated between steps, at which the gain is 1 dB below it. Code 16 is the reset code
and sits within the tt calibration's spread (codes 11 to 17), so it is held at every corner. The
figures below are from ``signoff sim signoff/almgain.toml compress --corner C`` on 8f70541, and
the schematic runs and the runs at codes 26 and 31 (a copy of the deck with only its code pins
changed) on 93ce76e, whose deck saved three more nodes and gave the same figures at every corner.

.. list-table::
   :header-rows: 1

   * - run
     - corner
     - gain at -30 dBm (dB)
     - ip1db (dBm)
     - op1db (dBm)
     - CPU (s)
   * - extracted unit cells, code 16
     - tt
     - 9.60
     - -12.44
     - -3.83
     - 44
   * - extracted unit cells, code 16
     - slow_cold
     - 7.53
     - -13.80
     - -7.26
     - 65
   * - extracted unit cells, code 16
     - fast_hot
     - 11.44
     - -11.37
     - -0.93
     - 41
   * - schematic (``--schematic``), code 16
     - tt
     - 9.63
     - -12.47
     - -3.84
     - 51
   * - schematic (``--schematic``), code 16
     - slow_cold
     - 7.59
     - -13.85
     - -7.26
     - 63
   * - schematic (``--schematic``), code 16
     - fast_hot
     - 11.44
     - -11.37
     - -0.93
     - 41
   * - extracted unit cells, code 26
     - slow_cold
     - 9.55
     - -14.57
     - -6.01
     - 65
   * - extracted unit cells, code 31
     - slow_cold
     - 10.56
     - -15.11
     - -5.55
     - 72

The small-signal gain at code 16 and tt agrees with the sparam bench's |S21| at 4 GHz in the same
state (9.619 dB) within 0.02 dB, and its drop of 0.10 dB at the -20 dBm pilot agrees with the cal
bench on the nominal chip at tt (small-signal gain 0.12 dB above the pilot gain at code 14).

Where the chain compresses
   The bench prints the gain of each stage, rf_in to the base of cell 2 and from there to
   rf_out, with the lowest collector-emitter voltage of Q2, Q3 and Q4 of cell 2 in every step. At
   tt and -12 dBm the first stage has lost 0.11 dB and the second 1.01 dB. The emitter of Q2 in
   cell 2, which sits at 77 mV over its 7.4 ohm resistor, swings down to 1 mV in that step, so Q2
   is cut off for part of each cycle. Q3 of cell 2 carries about 6.8 mA (its load drops 0.338 V
   on 50 ohm), and the output current into 25 ohm (RL2 and the load) reaches that size at about
   -14 dBm. The lowest Vce in cell 2 is 0.84 V (Q3) at -12 dBm and 0.70 V at -8 dBm, so no device
   is near saturation, and the compression is the class-A current limit of cell 2, not headroom.
   The same holds at slow_cold and fast_hot. The input compression point therefore falls with
   the gain of the first stage, which the code steers with the second: code 31 at slow_cold
   raises the first stage by 1.48 dB and lowers ip1db by 1.32 dB, to -15.11 dBm, and code 26
   gives -14.57 dBm. The slow_cold calibration ends at codes 22 to 31 (cal bench, README), so the
   row is missed by up to 0.11 dB at the top of that range. More current in Q2 of cell 2, or a
   larger share of it in Q3 at maximum gain, would move it. Neither was changed here.

Gear damping of the tone (ip1db, attempt 1)
   The first runs used the sign-off's options (gear, reltol 1e-4). At tt they gave -11.91 dBm,
   with the gain at -30 dBm 0.12 dB below the gain at -20 dBm. The second-order gear formula damps
   a 4 GHz tone at a 20 ps step, and the error control shortened the step as the tone grew (150
   time points in the 3 ns of the -30 dBm step, 276 at -14 dBm), so the damping was largest in the
   lowest step and the small-signal reference was read low. With trapezoidal steps (reltol 1e-3, as the cal deck) tt gives -12.438 dBm at 20 ps and
   -12.445 dBm at 10 ps, and the gain falls steadily from the lowest step. The bench uses
   trapezoidal steps of 20 ps.

Trapezoidal stop at fast_hot (ip1db, attempt 2)
   With trapezoidal steps the fast_hot run stopped with "timestep too small" at 119.4 ns, early in
   the -7 dBm step, at Q1 of the PTAT core, and the same stop came in the -6 dBm step with reltol
   1e-4 (at the converter's node eo) and in the -5 dBm step with xmu 0.45 and with 10 ps steps.
   A gear run at fast_hot that saved the bias nodes ran to 0 dBm. There vref, the PTAT core's na
   and ne and the converter's eo stayed within 2 mV of their small-signal values, vsteer_p fell
   13 mV in its mean and vb1 swung 55 mV either way, so the stop is numerical and not a bias
   upset. The sweep now ends at
   -8 dBm, at least 3 dB above the crossing at every corner, and the script fails if the gain has
   not fallen 1 dB by then.

Schematic row on extracted cells
   The ip1db row asks for the schematic, but a bench of ``signoff/almgain.toml`` simulates the
   extracted unit cells that its [[cell]] entries name, and the configuration has no setting that
   changes this for one bench. The row's figure is therefore from the extracted unit cells and the
   schematics of the other blocks, and the ``--schematic`` runs above give the schematic figure,
   within 0.05 dB of it at every corner.

Gain model
----------

The model bench (``signoff sim signoff/almgain.toml model --corner CORNER``, row model_match) runs
three block benches at the corner, builds the model from them, and at tt compares it with the
whole chip in the 27 states of the ac sweep. Its figures are in README. The converter is fitted
at the same 27 states that are compared, and the stages at 8 of them, so between those control
voltages the agreement rests on the equations alone. Each entry below is a distance between model
and chip that was met while the model was built, at tt, with its cause.

Steering law with VT alone
   The law Vd = VT ln(a / (1 - a)) + Iu RE (2a - 1) fitted the stage bench's DC split with
   Iu RE of 1.44 and 1.55 VT, but left up to 0.035 in ln a (0.3 dB a cell) as a curvature over
   Vd from +2 to -6.5 VT. An ideality n in place of 1 in the first term takes it to 0.0004. The
   fit gives n = 1.024 at tt, 1.012 at slow_cold and 1.035 at fast_hot for both cells alike, so
   the law now uses n VT, and so does the small-signal conductance.

Cell current from ideal PTAT sources
   The stage bench first fed cell_bias from ideal PTAT sources (Delta-Vbe over a copy of the
   rppd resistor, as the noise bench does). Cell 1 then ran at 3.73 mA against 3.84 mA in the
   chip, and the 3% lower Iu RE put the model 0.4 dB high at -40 to -60 dB. The stage bench now
   feeds cell_bias with the currents that bias_ptat gives in the converter bench at the same
   corner.

Converter swing against the code
   Vd of the converter bench was fitted within 0.6 mV by a degenerated input pair (drive
   2 atanh x + D x, D = 2.48 VT at tt), its translinear copy on the output pair and the trim
   current. The rest was a half-swing 1% smaller at code 31 than at code 0, because the trim
   current lowers the output pair's collectors. One more parameter, the half-swing's change per
   LSB (-0.034% at tt), brings the worst point to 0.16 mV (0.006 VT). The converter bench's Vd
   equals the chip's within 1 uV in every state.

Steering nodes held by ideal sources
   With vsteer_p and vsteer_n held by ideal sources, each stage's forward admittance at 4 GHz
   sat up to 0.14 dB below the law, and the chain copy with the chip's decoupling (3 pF and
   40 fF on each node, fed through 1 H) sat 0.8 dB below the cascade at -62 dB. The signal base
   currents of Q3 and Q4 on the 13 ohm of the decoupling move the split. Each stage in the bench
   now has its own decoupled steering nodes, which brings the law to within 0.024 dB of every
   stage at every state. What the two cells share, cell 1's base currents moving cell 2's split,
   is a path from stage 1's input to stage 2's output in parallel with both stages. The model
   gives it as cell 2's differential conductance times cell 1's signal in Q3 and in Q4, each
   with its own constant fitted to the chain copy at eight states (within 0.18 dB at tt).

Feedthrough
   The chip reaches -61.8 dB at code 0 and vctrl 2 V, where the first model, without this term,
   gave -65.7 dB. Each
   stage's forward admittance has a part that bypasses the pair, 51 to 52 dB below its raw value
   at every corner, fitted with the raw value and a signal emitter resistance to the stage's
   forward admittance at eight states.

Powered-down detector at 85 C
   The detector's taps load rf_in and rf_out (about 0.6 dB at 4 GHz), so its two-port is part of
   the chain. Powered down at fast_hot its operating point needs ngspice's gmin stepping, even
   from a nodeset of its own converged state (see Hot powered-down HBTs). It has its own deck,
   so that the stage bench, which converges by plain Newton at every corner, does not carry it,
   and the bench prints the count (1 of 13 at fast_hot, 0 at tt and slow_cold).

Planted fault
   ``tests/faults/stage1_load_short.patch`` draws RL1 in the top netlist 2.6 um long instead of
   3.6 um. The block benches carry their own copy of the stage, so the model does not move,
   while the chip loses 1.9 dB at code 16 and vctrl 0 V. The model bench on a patched copy of
   b1d517a at tt gave error_db = 2.076 dB against 0.244 dB, so model_match fails.

Stage copies after the L1 change
   The stage bench's copies of the loads (``benches/model_stages.sp``) are typed in from the top
   netlist, so L1 went from 1.5 to 1.38 nH there as well when the top netlist changed. The model
   bench at tt on the merged tree then gave error_db = 0.242 dB, and on a patched copy with the
   planted fault 2.101 dB (``signoff sim signoff/almgain.toml model --corner tt``, extracted unit
   cells). A change to the top netlist's passives must be carried into those copies by hand.

The model bench at slow_cold and fast_hot prints linearity_db and the model's own figures but no
error_db, because the chip is compared at tt alone, and ``signoff sim`` at those corners reports
model_match as not measured. ``make model-draws`` therefore does not use the exit status of
``signoff sim`` and fails instead when a corner gave no parameters.
