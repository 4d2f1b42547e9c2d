Design notes
============

Each entry is a failure met while the first circuit was built, with its cause and the fix.
Figures are from schematic simulations in ngspice at the corner named.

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
   is therefore not simulated. The replica loop holds the current of the unit cell against its
   replica, not the cell's own junction temperature, so a real cell runs warmer and draws more
   current than simulated. The start-up calibration trims the gain that results.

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

Attempt 3 (kept)
   Nx=1 units again, a converter swing of 1.9 VT (390 uA on 125 ohm), an offset of 2.09 VT, an
   LSB of 11.2 uA, and a 430 ohm common-mode resistor to hold the 0.5 V drop at the larger
   current. At tt this gave 9.4 dB of range, 0.82 dB flatness and 11.1 dB return loss (same
   reduced sweep). The range needs a swing of about 4 VT, beyond the 3 VT that the headroom of
   the steering pair allows in the plan, or larger steering devices with more peaking. The row
   stays open.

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

Clocked logic current with en low
   The routed logic, simulated on the kit's standard-cell transistors with the clock running and
   en low, draws 12.9 uA at tt and 17.4 uA at fast_hot (logic power bench, 85 C for fast_hot),
   against 10 uA for the whole chip. The clock tree puts seven ``sg13g2_buf_4`` on the ungated
   clock, ahead of the clock gate and for the two synchroniser flops, and they switch about
   280 fF each cycle. With the clock stopped the logic draws 2.6 uA at fast_hot. A trial copy
   that lets the raw en open the gate and clocks the synchroniser from the gated clock gave
   0.86 uA at tt and 2.93 uA at fast_hot with the logic bench still passing, but it brings an
   asynchronous enable into the gate's latch. The case is open.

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

Open points
   The rectifier moves about 14 mV/dB, not 27 mV/dB, because the eight rectifier units load each
   preamplifier with about 41 fF. The detector draws 5.78 mA at fast_hot against 5 mA. Five
   mismatch samples at tt spread the trip point by 0.21 dB. Each detector output drifts up by
   about 1 mV over 20 ns after a step, whose cause is not found.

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
