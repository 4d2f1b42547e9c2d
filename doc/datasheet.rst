almgain datasheet
=================

almgain is a variable gain amplifier for 2 to 12 GHz in IHP SG13G2, 50 ohm single-ended in and
out, for the IF-to-RF chain of a TDD transceiver. One control voltage sets its gain over more than
20 dB, and the gain in dB follows that voltage. Each time you enable it, it calibrates its own
maximum gain to 9 dB against a -20 dBm, 4 GHz pilot, in 0.43 us, and a re-enable that keeps the
stored code returns within 50 ns.

Two current-steering HBT unit cells carry the signal. In each cell part of the cascode's
common-base current is steered into a paired bypass transistor, driven by a linear-in-dB
converter. A detector compares the input with a 9 dB tap of the output, and a successive
approximation search sets a 5-bit trim DAC on the cascode bias until both match.

.. code-block:: text

    vctrl --> db_converter --> vsteer_p, vsteer_n (both cells)      vref, ib_* <-- bias_ptat <-- en
             cal -+   ^ trim current                                                  |
                  |   +-- trim_dac <-- code[4:0]                               vb1, vb2 <-- cell_bias
    rf_in -Cin-+-> unit_cell_1 -> RL1, L1 -Cc-> unit_cell_2 -> RL2, L2 -Cout-+-> rf_out
               |Rterm to vb1                    Rb2 to vb2                   |
               +--> detector A (series tap)    detector B (9 dB tap) <-------+
                           +--> det_a  det_b <--+
                                  comparator <-- clk --> cal_logic (vddd) --> code, cal, done

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - rf_in
     - in
     - RF
     - 50 ohm, AC-coupled and terminated on chip
   * - rf_out
     - out
     - RF
     - 50 ohm, AC-coupled, back-terminated on chip
   * - vctrl
     - in
     - 0 to 2.0 V
     - gain control, 0 V is maximum gain
   * - en
     - in
     - vddd logic
     - 1 enabled, 0 power-down
   * - hold
     - in
     - vddd logic
     - 1 keeps a valid code at wake, 0 calibrates at every wake
   * - clk
     - in
     - vddd logic
     - 40 MHz, keeps running while en is low
   * - rst_n
     - in
     - vddd logic
     - asynchronous reset of the logic, code 16 and no valid code
   * - done
     - out
     - vddd logic
     - calibration finished, gain valid
   * - code[4:0]
     - out
     - vddd logic
     - stored trim code
   * - vcc
     - supply
     - 2.5 V
     - analog
   * - vddd
     - supply
     - 1.2 V
     - logic, comparator latch and level shifters
   * - gnd
     - supply
     - 0 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - vcc
     - 2.375 to 2.625 V
   * - vddd
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 85 C
   * - Frequency
     - 2 to 12 GHz
   * - vctrl
     - 0 to 2.0 V, through a source of 1 kohm or less
   * - Pilot during calibration
     - -20 dBm at 4 GHz at rf_in, from a 50 ohm source
   * - Clock
     - 40 MHz

The corners used for every figure below are tt (typical process, 2.5 V, 1.2 V, 27 C), slow_cold
(slow process and passives, 2.375 V, 1.08 V, -40 C) and fast_hot (fast process and passives,
2.625 V, 1.32 V, 85 C).

Operation
---------

Hold en low to power the amplifier down. Every bias current is then cut, and only the en
synchroniser and the clock gate of the logic switch with the clock.

When en rises with hold low, or with no valid code stored, the logic raises cal and searches the
trim code from the most significant bit down, one comparator decision a bit. Apply the pilot at
rf_in for the whole search. The code is stored and marked valid only if en stays high for two
cycles after the last decision, and then cal falls and done rises. Done comes 17 to 18 clock
cycles (0.425 to 0.45 us) after en.

When en rises with hold high and a valid code, the stored code is kept and done follows en. The
gain is within 0.5 dB of its calibrated value within 50 ns.

A falling en aborts a search within a cycle and keeps the last valid code. A low pulse on en
shorter than a clock period also aborts it. After rst_n the code is 16 and not valid.

vctrl sets the gain from maximum at 0 V to minimum at 2 V. While cal is high the converter holds
the steering pair at maximum gain whatever vctrl is, so the search trims the gain at vctrl 0 V,
and vctrl at 0 V gives the same state within 0.05 VT at 85 C.

Results
-------

Unless a row names another run, the figures below come from the whole CI run of commit 6b446f0
(``.ci/run`` on a clean clone, 8 cores), which simulated the whole chip on transistors with the
unit cells extracted from their layout (capacitance only) and every other block from its
schematic, with the logic in d_cosim. The margin is the distance from the worst corner to the
limit.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Margin
   * - Gain at 4 GHz after calibration, 10 mismatch samples a corner
     - 8 to 10 dB
     - 8.84 to 9.30 dB
     - 9.20 to 9.73 dB
     - 8.41 to 8.95 dB
     - 0.27 dB
   * - Gain at 4 GHz after wake and calibration, at the pilot
     - 8 to 10 dB
     - 9.07 dB
     - 9.41 dB
     - 8.68 dB
     - 0.59 dB
   * - Flatness, 2 to 12 GHz at maximum gain, worst code (ac bench in the CI run of 6b446f0)
     - at most 1.5 dB
     - 0.18 dB
     - 1.03 dB
     - 1.18 dB
     - 0.32 dB
   * - Control range at 8 GHz, worst code
     - at least 20 dB
     - 35.7 dB
     - 29.4 dB
     - 39.0 dB
     - 9.4 dB
   * - Input return loss, 2 to 12 GHz, every gain state and code
     - at least 8 dB
     - 11.0 dB
     - 11.9 dB
     - 9.84 dB
     - 1.84 dB
   * - Enable to calibrated gain within 0.5 dB
     - at most 1 us
     - 0.434 us
     - 0.434 us
     - 0.433 us
     - 0.566 us
   * - Re-enable with a held code to gain within 0.5 dB
     - at most 50 ns
     - 25.4 ns
     - 40.4 ns
     - 19.4 ns
     - 9.6 ns
   * - Supply current, enabled, worst state (tt only)
     - at most 40 mA
     - 33.6 mA
     -
     -
     - 6.4 mA
   * - Supply current, disabled at 85 C, logic as routed standard cells
     - at most 10 uA
     - 2.92 uA
     - 2.35 uA
     - 4.90 uA
     - 5.10 uA
   * - Bias start, enable to PTAT current within 2%
     - at most 20 ns
     - 7.91 ns
     - 12.0 ns
     - 8.10 ns
     - 8.0 ns
   * - PTAT current after a 10 us supply ramp, against an enable step
     - 0.98 to 1.02
     - 1.00
     - 1.00
     - 1.00
     - 0.02
   * - Phase margin of the PTAT bias loop
     - at least 45 deg
     - 78.3 deg
     - 81.2 deg
     - 77.2 deg
     - 32.2 deg
   * - Phase margin of the cell bias loops, worse of two
     - at least 45 deg
     - 61.3 deg
     - 63.7 deg
     - 57.6 deg
     - 12.6 deg
   * - Highest collector-emitter voltage of any npn13G2
     - at most 1.5 V
     - 1.35 V
     - 1.32 V
     - 1.42 V
     - 0.08 V
   * - Lowest collector-emitter voltage of a conducting npn13G2
     - at least 0.5 V
     - 0.591 V
     - 0.562 V
     - 0.515 V
     - 0.015 V
   * - Input 1 dB compression at 4 GHz, vctrl 0 V, code 16 (stretch)
     - at least -15 dBm
     - -12.37 dBm
     - -13.74 dBm
     - -11.29 dBm
     - 1.26 dB

The control range and flatness hold over the whole trim range, because each is the worst over
codes 0, 16 and 31. Over the crossings of supply and temperature with typical, slow and fast
transistors, with the extracted unit cells, the worst flatness is 1.36 dB, at slow process,
2.375 V and 85 C (``make ac-crossings`` on 6b446f0), and at typical process and 85 C the ac
bench finds no operating point, so flatness has no figure there. The input compression point
moves with the code, because the code raises the first stage's gain: at slow_cold and code 31,
where the calibration can end, it is -15.05 dBm (``signoff sim`` of a copy of the compress deck
at code 31 on 6b446f0), 0.05 dB short of the stretch row. The compression comes from Q2 of cell 2, whose current is cut
off for part of each cycle at -12 dBm, not from headroom.

Gain control
------------

.. image:: gain_vs_vctrl.png

Gain in dB falls with vctrl over the central part of the range and flattens near 0 V, where the
steering pair is almost fully on, and near 2 V, where feedthrough sets the floor. The curves are
the sparam bench (``make rf-tables-all``, extracted unit cells) at codes 0, 16 and 31.

S-parameters
------------

.. image:: sparameters.png

The plot shows code 16 at tt at maximum and minimum gain. The table gives the worst figures over
the 27 gain states (vctrl 0 to 2 V in 0.25 V steps at codes 0, 16 and 31), from the sparam bench
(``make rf-tables-all`` on 6b446f0, extracted unit cells, ideal supplies and no package).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - Output return loss, 2 to 12 GHz, worst state
     - 14.8 dB
     - 13.6 dB
     - 15.5 dB
   * - Rollet's mu, 0.1 to 100 GHz, lowest over states (at 100 GHz)
     - 1.029
     - 1.028
     - 1.032
   * - Insertion phase spread at 4 GHz, states at or above -20 dB
     - 1.78 deg
     - 1.07 deg
     - 2.56 deg
   * - Insertion phase spread at 8 GHz, states at or above -20 dB
     - 2.84 deg
     - 1.59 deg
     - 4.00 deg
   * - Group delay, 2 to 12 GHz, states at or above -20 dB
     - 18.3 to 22.8 ps
     - 21.7 to 27.0 ps
     - 14.3 to 19.6 ps
   * - Insertion phase spread at 4 and 8 GHz, all 27 states
     - 16.5 and 14.5 deg
     - 9.93 and 10.2 deg
     - 23.1 and 18.1 deg
   * - Group delay, 2 to 12 GHz, all 27 states
     - 18.3 to 37.1 ps
     - 20.1 to 33.8 ps
     - 14.3 to 39.5 ps

mu stays above 1 at every frequency, state and corner, so the amplifier is unconditionally
stable with ideal supplies. S12 is -64 to -105 dB, so mu is close to 1/abs(S22), and its
minimum at 100 GHz follows S22 towards 1. The phase and delay spreads over all 27 states come
from the deepest states (vctrl 1.75 to 2 V, -35 to -63 dB at 4 GHz), where feedthrough sets the
response. A phased-array tile that uses the gain states at or above -20 dB sees the smaller
figures.

.. image:: phase_vs_gain.png

Calibration
-----------

.. image:: cal_samples.png

The plot shows the calibrated gain of the cal bench's 10 mismatch samples at each corner, with
their mean and three sigma (CI run of 6b446f0, extracted unit cells).

The calibration trims the maximum gain against the detector's ratio of output to input, not
against the pilot's level. The cal bench on the nominal chip at tt (``make cal-pilot`` on
6b446f0, extracted unit cells) gives:

.. list-table::
   :header-rows: 1

   * - Pilot at rf_in
     - Code
     - Small-signal gain after calibration
   * - -26 dBm
     - 13
     - 8.94 dB
   * - -20 dBm
     - 14
     - 9.18 dB
   * - -14 dBm
     - 17
     - 9.88 dB

Between -26 and -20 dBm the result moves by one code (0.24 dB), because the detector's trip
point sits 0.16 dB lower at the smaller pilot. At -14 dBm the chain compresses at the pilot, so
the search ends three codes higher and the small-signal gain after calibration is 0.70 dB
higher. Keep the pilot at -20 dBm.

The wake plot below shows the gain at 4 GHz from the wake bench at tt (CI run of 6b446f0,
extracted unit cells): the search steps the gain between 7.6 and 9.6 dB, done rises at
0.43 us, en falls at 520 ns with hold high, and the re-enable at 600 ns returns to the held
gain in 25 ns.

.. image:: wake.png

Gain error before and after calibration
---------------------------------------

Without calibration the chip would keep the reset code 16. Its gain there moves with the corner
and with mismatch, and the calibration takes both out to within the trim step and the detector's
own spread. The model's figures come from ``make model-draws`` on 6b446f0 (model bench at each
corner, extracted unit cells, 10,000 draws a corner with the spreads of the cal bench), and the
cal bench's from the CI run of 6b446f0 (10 samples a corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Gain at code 16 before calibration, nominal chip (model)
     - 9.49 dB
     - 7.48 dB
     - 11.24 dB
   * - Error from 9 dB before calibration, nominal chip (model)
     - +0.49 dB
     - -1.52 dB
     - +2.24 dB
   * - Sigma of the gain at code 16 under mismatch (cal bench, 3 samples of an earlier deck)
     - 0.62 dB
     - 0.53 dB
     - 0.67 dB
   * - Trim range, code 0 to code 31 (model)
     - 5.44 to 12.83 dB
     - 3.95 to 10.43 dB
     - 6.81 to 14.77 dB
   * - Calibrated gain, mean and sigma (model, 10,000 draws)
     - 9.13 dB, 0.086 dB
     - 9.47 dB, 0.163 dB
     - 8.75 dB, 0.222 dB
   * - Calibrated gain, mean less and plus 3 sigma (model)
     - 8.88 to 9.39 dB
     - 8.98 to 9.96 dB
     - 8.08 to 9.41 dB
   * - Calibrated gain, mean and sigma (cal bench)
     - 9.08 dB, 0.141 dB
     - 9.45 dB, 0.177 dB
     - 8.68 dB, 0.159 dB
   * - Calibrated gain, mean less and plus 3 sigma (cal bench)
     - 8.66 to 9.50 dB
     - 8.92 to 9.98 dB
     - 8.21 to 9.16 dB

Before calibration the gain error reaches about -3.1 dB at slow_cold and +4.2 dB at fast_hot at
three sigma. After it, every corner is inside 9 plus or minus 1 dB at three sigma. The
remaining spread is the detector's trip point (its rectifier and comparator offsets), half a
trim step, and the input match of the on-chip termination against your 50 ohm system, which no
on-chip ratio can sense. In the cal bench that term is -0.13 dB at tt, +0.15 dB at slow_cold
and -0.42 dB at fast_hot.

Model
-----

``model/`` is a Python model (numpy, scipy, scikit-rf) of the gain against vctrl and code, the
calibration and the noise. Its parameters come from block simulations at the same corner that
the model bench runs first: the converter with the bias core and trim DAC, each stage with its
load, and the powered-down detector's taps. The bench then compares the model with the whole
chip on transistors at 4 GHz in the 27 states (vctrl 0 to 2 V in 0.25 V steps at codes 0, 16
and 31). The steering law includes the units' emitter resistance, Vd = n VT ln(a / (1 - a)) +
Iu RE (2a - 1), and the signal splits by the small-signal conductances.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - Worst distance of the model from the whole chip, 27 states
     - at most 0.5 dB (tt)
     - 0.244 dB
     - not compared
     - not compared
   * - Worst distance of gain in dB from a straight line in vctrl over the central 16 dB (model,
       stretch)
     - at most 1 dB
     - 0.778 dB
     - 0.902 dB
     - 0.733 dB

These are from ``make model-draws`` on 6b446f0.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
figure is the small-signal NF from ``.noise`` on the gain path at code 16 and vctrl 0 V (noise
bench, ``make noise``, schematic, run on 4520d64). It is an estimate of what the clocked chip
shows with the calibration idle.

.. list-table::
   :header-rows: 1

   * - Frequency
     - tt
     - slow_cold
     - fast_hot
   * - 2 GHz
     - 15.98 dB
     - 16.02 dB
     - 15.96 dB
   * - 4 GHz
     - 16.03 dB
     - 16.05 dB
     - 16.05 dB
   * - 8 GHz
     - 16.06 dB
     - 16.09 dB
     - 16.08 dB
   * - 12 GHz
     - 16.09 dB
     - 16.14 dB
     - 16.09 dB

Cell 1 makes most of the output noise. At 4 GHz and tt its input follower Q1 gives 31.7%, its
steering units Q4 16.7%, its cascode units Q3 15.2%, its Q2 10.8%, the base stopper 6.2% and the
emitter resistor 4.0%. RL1 gives 3.0%, the termination 2.6% and the source 2.6%.

Layout
------

The two unit cells are drawn from the kit's device cells and simulated after extraction in every
whole-chip row. The peaking inductors, loads and coupling capacitors stay outside the drawn
core.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring capacitance
     - Gain at 8 GHz, steering on less off (tt, slow_cold, fast_hot)
   * - unit_cell_1
     - 5070 um2
     - 81.5 fF
     - 31.5, 41.7, 21.9 dB
   * - unit_cell_2
     - 12600 um2
     - 169 fF
     - 31.4, 41.0, 26.7 dB

.. image:: unit_cell_1.png

.. image:: unit_cell_2.png
