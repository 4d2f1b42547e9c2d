# almgain

almgain is a start-up-calibrated variable gain amplifier in IHP SG13G2 for 2 to 12 GHz, 50 ohm
single-ended in and out. Two current-steering HBT unit cells carry the signal. In each cell, part
of the cascode's common-base current is steered into a paired bypass transistor, and a
linear-in-dB converter drives the steering pair, so that gain in dB follows one control voltage.
Every time the amplifier wakes, a detector compares the input with a 9 dB tap of the output while
a 5-bit trim DAC and a successive-approximation search set the maximum gain to 9 dB.

```
 vctrl --> db_converter --> vsteer_p, vsteer_n (both cells)      vref, ib_* <-- bias_ptat <-- en
          cal -+   ^ trim current                                                  |
               |   +-- trim_dac <-- code[4:0]                               vb1, vb2 <-- cell_bias
 rf_in -Cin-+-> unit_cell_1 -> RL1, L1 -Cc-> unit_cell_2 -> RL2, L2 -Cout-+-> rf_out
            |Rterm to vb1                    Rb2 to vb2                   |
            +--> detector A (series tap)    detector B (9 dB tap) <-------+
                        +--> det_a  det_b <--+
                               comparator <-- clk --> cal_logic (vddd) --> code, cal, done
```

Every block is a hand-written SPICE subcircuit on the kit's devices, one block a file under
`circuits/`. `circuits/almgain.spice` is the top level, with the loads, the peaking inductors
(lumped, Q of 15 at 8 GHz), the coupling and decoupling capacitors, the termination and estimated
wire loads. The calibration logic is synthesisable SystemVerilog (`rtl/cal_logic.sv`) and runs in
ngspice through d_cosim on Icarus, behind the kit's standard cells.

## Results

Every figure below comes from the whole CI run of commit 6930f63 (`.ci/run` on a clean clone with
an empty HOME, `signoff run` on each configuration in `signoff/`, 8 cores) at the corners of the
specification, unless the row names another run. The rows of `signoff/almgain.toml` simulate the
extracted unit cells (`make extract`) and the schematics of every other block, and the unit
cells' own rows simulate their extracted layouts. Rows that are not met stand in
`signoff/pending` with their reason, and CI prints that list.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| main_tt, main: gain after wake and calibration at 4 GHz (at the pilot) | 8 to 10 dB | 9.03 dB | 9.20 dB | 8.55 dB | met |
| cal_gain: small-signal gain after calibration, 10 mismatch samples | 8 to 10 dB | 8.80 to 9.05 dB | 9.19 to 9.52 dB | 7.97 to 8.84 dB | missed in one sample (1) |
| t_cal: enable to calibrated gain within 0.5 dB | at most 1 us | 0.466 us | 0.466 us | 0.236 us | met |
| t_rewake: re-enable with a held code | at most 50 ns | 27.4 ns | 42.4 ns | 20.4 ns | met |
| idd_on: enabled current, worst state | at most 40 mA | 33.6 mA | | | met (tt, as the row asks) |
| idd_off: disabled current at 85 C, logic as d_cosim | at most 10 uA | 1.71 uA | 1.53 uA | 2.05 uA | met for the analog blocks (logic on transistors pending) |
| bias_start: enable to PTAT current within 2% | at most 20 ns | 7.91 ns | 12.0 ns | 8.10 ns | met |
| bias_ramp: current after a 10 us supply ramp | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | met |
| flatness, 2 to 12 GHz at maximum gain | at most 1.5 dB | 0.12 dB | 1.12 dB | 1.10 dB | met |
| gain_range at 8 GHz | at least 20 dB | 36.7 dB | 29.5 dB | 41.6 dB | met (2) |
| input_rl, 2 to 12 GHz, every gain state | at least 8 dB | 11.0 dB | 11.9 dB | 9.83 dB | met |
| bias_loop: phase margin | at least 45 deg | 78.3 deg | 81.2 deg | 77.2 deg | met |
| cell_bias_loop: phase margin | at least 45 deg | 61.3 deg | 63.7 deg | 57.6 deg | met |
| headroom_max: highest Vce of any npn13G2 (project row) | at most 1.5 V | 1.35 V | 1.35 V | 1.42 V | met |
| headroom_min: lowest Vce of a conducting npn13G2 (project row) | at least 0.5 V | 0.610 V | 0.586 V | 0.514 V | met |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | 0, 0.504 ns, 0.093 ns | | | met |
| model_match | at most 0.5 dB | no model yet | | | open (pending) |
| unit_cell_1 cell_range: gain at 8 GHz, steering on less off, extracted (project row) | at least 10 dB | 31.5 dB | 41.7 dB | 21.9 dB | met |
| unit_cell_2 cell_range, as above | at least 10 dB | 31.4 dB | 41.0 dB | 26.7 dB | met |

(1) In the CI run of 6930f63, fast_hot sample 6 ended at code 6 with 7.97 dB, because its trip
lay 0.55 dB below the other samples' (trip_ratio_db 8.60 dB against 9.07 to 9.41 dB) and the
converter's vctrl at 0 V sat 0.042 VT short of the cal state at 85 C, which took a further
0.14 dB off every fast_hot sample when cal fell. The commit after that run moves the converter's
control-side divider 1.2 VT down (a 34.6 kohm XR3c against 38.6 kohm, which cuts that gap to 0.014 VT; the cal bench then gave 8.09 dB for fast_hot sample 6 with the same code, and samples 1 to 5 rose by 0.08 to 0.15 dB, run `signoff sim signoff/almgain.toml cal --corner fast_hot --samples 6`). On that commit the wake bench at fast_hot gives 8.65 dB, t_cal 0.465 us and t_rewake 20.4 ns, and the headroom bench the same figures as above at tt and fast_hot. No whole run was repeated on the final commit.
(2) The range is that of 6930f63; the divider change takes about 0.09 VT off the converter's
half-swing (converter bench, fast_hot), and the ac bench on that commit gives 35.7, 29.4 and 39.0 dB at tt, slow_cold and fast_hot with flatness and input return loss unchanged (run `signoff sim signoff/almgain.toml ac` at each corner).

The cal bench gave these means and sigmas over its 10 samples:

| corner | calibrated gain, mean and sigma | mean less and plus 3 sigma | code | trip_db mean | trip_ratio_db mean |
|---|---|---|---|---|---|
| tt | 8.97 dB, 0.085 dB | 8.72 to 9.23 dB | 11 to 16 | 8.99 dB | 9.12 dB |
| slow_cold | 9.36 dB, 0.099 dB | 9.06 to 9.65 dB | 22 to 30 | 9.28 dB | 9.14 dB |
| fast_hot | 8.53 dB, 0.232 dB | 7.84 to 9.23 dB | 4 to 8 | 8.72 dB | 9.14 dB |

The detector's own ratio (trip_ratio_db) holds within 0.03 dB of tt at both ends. The trip in
S21 terms (trip_db) moves by +0.29 and -0.26 dB, which is the input match of the rppd termination
against the external 50 ohm (match_db of +0.14 dB at slow_cold and -0.42 dB at fast_hot, against
-0.13 dB at tt) and which no on-chip ratio senses. At fast_hot the mean less three sigma stays
under 8.0 dB (pending, calibration_centring).

The wake bench reads its gain at the -20 dBm pilot, and the cal bench reads the small-signal gain
after the pilot steps down to -40 dBm, each from a least-squares fit of the tone to the
simulator's own time points. Done comes 0.461 us (18 to 19 clock cycles) after en at every
corner. The ac sweep covers vctrl 0 to 2 V in 0.25 V steps at codes 0, 16 and 31 (27 states a
corner). The headroom rows are the project's own: the highest collector-emitter voltage of any
npn13G2 and the lowest of any conducting one, over codes 0, 16 and 31, vctrl 0, 1 and 2 V, cal
high and low, and power-down. Every operating point of the ac bench and 56 of the headroom
bench's 57 converge with plain Newton, no gmin aid and no shunt (the power-down state at fast_hot
needs the third method). The disabled current counts the analog blocks only: the routed logic on
standard-cell transistors draws a further 12.9 uA at tt with the clock running (`make
logic_power`, about 30 CPU minutes a corner, run on the earlier logic), which breaks the limit
and stands in the pending list. The unit cells measure 5070 um2 and 12600 um2 and carry 81.5 fF
and 169 fF of extracted wiring capacitance.

Run times in that whole run, each the wall time of one single-threaded run while eight ran at
once, so close to its CPU time. The ac and headroom figures are ngspice's own CPU for the whole
bench.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| cal, each of 10 samples | 9 min 14 s to 11 min 23 s | 11 min 38 s to 12 min 51 s | 8 min 11 s to 10 min 41 s |
| wake | 19 min 54 s | 23 min 59 s | 19 min 7 s |
| ac (27 states, one at a time) | 127 s | 126 s | 166 s |
| headroom (19 states) | 202 s | 214 s | 241 s |
| supply | 7 min 1 s at 85 C | 7 min 11 s at 85 C | 7 min 18 s at 85 C |
| loop, startup | 6 s, 38 s | 18 s, 40 s | 15 s, 39 s |
| flow, logic | 7 min 11 s, 1 s | | |

The whole CI run took 66 minutes 25 seconds of wall time on 8 cores, of which the spec check of
`almgain.toml` took 3877 s and its two planted faults 39 s, against an aim of 30 minutes. What
holds it back is the whole-circuit transients: 30 cal samples of about 27,650 time points each
(3.7 Newton iterations a point, three quarters of the time in the device models) and three wake
runs of about 39,600 points, at 20 to 30 ms a point with eight runs sharing the machine, against
the plan's budgets of 4.5 minutes a sample and 9 minutes a wake corner. A time step limit above
20 ps gave more time points, not fewer, because the 4 GHz tone's truncation error then rejected
steps. Both unit-cell configurations ended SIGNOFF PASS (the layout fault caught by LVS).
`almgain.toml` ended SIGNOFF FAIL on cal_gain (1) and model_match, which has no bench yet and is
pending. On a 2-core machine the same run would take well over two hours, longer than CI allows.

## Getting started

You need the tools of this machine's image (ngspice 45 with d_cosim, Icarus Verilog, Yosys,
OpenROAD-flow-scripts, the IHP SG13G2 kit under `PDK_ROOT`) and the project's sign-off command
`signoff`, which judges every row and check. Only a run whose last line is `SIGNOFF PASS` is
signed off; `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make wake     # the whole chip wakes and calibrates at tt, with the logic (main job)
make test     # the tests of the project's measurement code
```

Both install the Python packages in `requirements.txt` and build the cosimulated logic first.

| target | what it runs |
|---|---|
| `make BENCH CORNER=tt` | one bench of the sign-off at one corner (`cal`, `ac`, `wake`, `headroom`, `supply`, `startup`, `loop`, `logic`, `flow`) |
| `make BENCH CORNER=tt` | one block bench of `benches/blocks.toml` (`converter`, `detector`, `noise`, `selfheat`, `logic_power`, `unit_cell_1`, `unit_cell_2`, `cal_settle`, `cal_ratio`), run in `build/blocks/BENCH` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`slow_hot`, `fast_cold`, `fast_hot_low`, `passive_slow`, `passive_fast` in `benches/blocks.toml`) |
| `make cal-crossings` | the cal bench once on the nominal chip (no mismatch) at the five crossings |
| `make layout` | both unit cells drawn into `build/gds/` by KLayout |
| `make extract` | both drawn cells extracted by `signoff extract`, with copies that set selft=0 on every npn13G2 in `build/extracted/unheated/` for the whole-chip benches |
| `make layout-png` | the layout pictures `doc/unit_cell_1.png` and `doc/unit_cell_2.png` |
| `make signoff` | the whole sign-off, `signoff run signoff/almgain.toml` |
| `make pending` | the rows and parts not met yet |

`.ci/run` installs what it uses, builds the logic and the layouts, runs `make test`, runs
`signoff run` on every configuration in `signoff/` (`almgain.toml`, `unit_cell_1.toml`,
`unit_cell_2.toml`), and prints `signoff/pending`.

## Repository

| folder | contents |
|---|---|
| `circuits/` | one leaf subcircuit a file, `almgain.spice` (top level), the inductor model, the generated gate netlist of the logic |
| `rtl/` | `cal_logic.sv`, its d_cosim wrapper, the Icarus testbench and its runner |
| `benches/` | ngspice decks and the command benches' scripts, with the measurement code |
| `flow/` | the OpenROAD flow configuration, SDC and script for the logic |
| `layout/` | the KLayout script that draws both unit cells, and the one that draws their pictures |
| `signoff/` | `almgain.toml`, the locked `almgain.limits.toml`, the unit cells' `unit_cell_1.toml` and `unit_cell_2.toml`, `pending` |
| `tests/` | tests of the measurement code, planted faults (`tests/faults/`) |
| `doc/` | design review table, design notes, layout pictures |
