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

The datasheet (`doc/datasheet.rst`) is the user's guide: ports, operating conditions, results
at every corner, gain error before and after calibration, S-parameters for array tiles, noise and
the layout, with its main curves.

## Results

Every figure below comes from the whole CI run of commit 6b446f0 (`.ci/run` on a clean clone with
an empty HOME, `signoff run` on each configuration in `signoff/`, 8 cores) at the corners of the
specification, unless the row names another run. The rows of `signoff/almgain.toml` simulate the
extracted unit cells (`make extract`) and the schematics of every other block, and the unit
cells' own rows simulate their extracted layouts. Rows that are not met stand in
`signoff/pending` with their reason, and CI prints that list.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| main_tt, main: gain after wake and calibration at 4 GHz (at the pilot) | 8 to 10 dB | 9.07 dB | 9.41 dB | 8.68 dB | met |
| cal_gain: small-signal gain after calibration, 10 mismatch samples | 8 to 10 dB | 8.84 to 9.30 dB | 9.20 to 9.73 dB | 8.41 to 8.95 dB | met |
| t_cal: enable to calibrated gain within 0.5 dB | at most 1 us | 0.434 us | 0.434 us | 0.433 us | met |
| t_rewake: re-enable with a held code | at most 50 ns | 25.4 ns | 40.4 ns | 19.4 ns | met |
| idd_on: enabled current, worst state | at most 40 mA | 33.6 mA | | | met (tt, as the row asks) |
| idd_off: disabled current at 85 C, logic as routed standard cells | at most 10 uA | 2.92 uA | 2.35 uA | 4.90 uA | met |
| bias_start: enable to PTAT current within 2% | at most 20 ns | 7.91 ns | 12.0 ns | 8.10 ns | met |
| bias_ramp: current after a 10 us supply ramp | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | met |
| flatness, 2 to 12 GHz at maximum gain | at most 1.5 dB | 0.18 dB | 1.03 dB | 1.18 dB | met |
| gain_range at 8 GHz | at least 20 dB | 35.7 dB | 29.4 dB | 39.0 dB | met |
| input_rl, 2 to 12 GHz, every gain state | at least 8 dB | 11.0 dB | 11.9 dB | 9.84 dB | met |
| bias_loop: phase margin | at least 45 deg | 78.3 deg | 81.2 deg | 77.2 deg | met |
| cell_bias_loop: phase margin | at least 45 deg | 61.3 deg | 63.7 deg | 57.6 deg | met |
| headroom_max: highest Vce of any npn13G2 (project row) | at most 1.5 V | 1.35 V | 1.32 V | 1.42 V | met |
| headroom_min: lowest Vce of a conducting npn13G2 (project row) | at least 0.5 V | 0.591 V | 0.562 V | 0.515 V | met |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | 0, 0.381 ns, 0.105 ns | | | met |
| ip1db: input 1 dB compression at 4 GHz, vctrl 0 V, code 16 (stretch) | at least -15 dBm | -12.37 dBm | -13.74 dBm | -11.29 dBm | met at code 16; -15.05 dBm at slow_cold and code 31 |
| model_match: worst distance of the model from the whole chip, gain at 4 GHz over the 27 states | at most 0.5 dB | 0.244 dB | | | met (tt, as the row asks) |
| db_linearity (stretch): worst distance from a straight line over the central 16 dB, model | at most 1 dB | 0.778 dB | 0.902 dB | 0.733 dB | met |
| unit_cell_1 cell_range: gain at 8 GHz, steering on less off, extracted (project row) | at least 10 dB | 31.5 dB | 41.7 dB | 21.9 dB | met |
| unit_cell_2 cell_range, as above | at least 10 dB | 31.4 dB | 41.0 dB | 26.7 dB | met |

The cal bench gave these means and sigmas over its 10 samples:

| corner | calibrated gain, mean and sigma | mean less and plus 3 sigma | code | trip_db mean | trip_ratio_db mean |
|---|---|---|---|---|---|
| tt | 9.08 dB, 0.141 dB | 8.66 to 9.50 dB | 11 to 16 | 9.08 dB | 9.21 dB |
| slow_cold | 9.45 dB, 0.177 dB | 8.92 to 9.98 dB | 22 to 31 | 9.38 dB | 9.23 dB |
| fast_hot | 8.68 dB, 0.159 dB | 8.21 to 9.16 dB | 4 to 8 | 8.78 dB | 9.20 dB |

The detector's own ratio (trip_ratio_db) holds within 0.03 dB of tt at both ends. The trip in
S21 terms (trip_db) moves by +0.30 and -0.30 dB, which is the input match of the rppd termination
against the external 50 ohm (match_db of +0.15 dB at slow_cold and -0.42 dB at fast_hot, against
-0.13 dB at tt) and which no on-chip ratio senses. The mean less and plus three sigma lies inside
8 to 10 dB at every corner, with 0.02 dB to spare at slow_cold and 0.21 dB at fast_hot. One
slow_cold sample ended at code 31, the top of the trim range, at 9.50 dB, and its decisions
bracket no trip point, so it prints none (the trip means are over the other nine samples).

The compress bench steps a 4 GHz tone from -30 to -8 dBm in 1 dB steps of 3 ns at code 16 and
vctrl 0 V and reads the gain of each step from a fit over its last six periods. Like every bench
of `signoff/almgain.toml` it simulates the extracted unit cells, although the row asks for the
schematic, because the configuration cannot switch one bench back to the schematics. A run with
`--schematic` on 8f70541 came within 0.05 dB of the extracted figures of that commit. The
compression comes from Q2 of cell 2, whose current is cut off for part of each cycle, not from
headroom (the lowest Vce in cell 2 is 0.84 V at -12 dBm and tt). Because the first stage's gain
moves with the code, ip1db falls to -15.05 dBm at code 31 at slow_cold (a copy of the compress
deck at code 31, `signoff sim` on 6b446f0), where the calibration ends at codes 22 to 31, so the
stretch row is missed by up to 0.05 dB there (design notes, Input compression).

The wake bench reads its gain at the -20 dBm pilot, and the cal bench reads the small-signal gain
after the pilot steps down to -40 dBm, each from a least-squares fit of the tone to the
simulator's own time points. Done comes 0.4285 us (17 to 18 clock cycles) after en at every
corner. The ac sweep covers vctrl 0 to 2 V in 0.25 V steps at codes 0, 16 and 31 (27 states a
corner). The headroom rows are the project's own: the highest collector-emitter voltage of any
npn13G2 and the lowest of any conducting one, over codes 0, 16 and 31, vctrl 0, 1 and 2 V, cal
high and low, and power-down. Every operating point of the ac bench and 56 of the headroom
bench's 57 converge with plain Newton, no gmin aid and no shunt (the power-down state at fast_hot
needs a later method). The loop bench wakes its own copies of bias_ptat and cell_bias in a short
transient and then finds its operating point from the settled state with plain Newton at the
three corners. The disabled current counts the chip with its routed logic on the kit's
standard-cell transistors and the clock running (`benches/supply_off.sp`). The unit cells
measure 5070 um2 and 12600 um2 and carry 81.5 fF and 169 fF of extracted wiring capacitance.

On the extracted unit cells at the crossings of supply and temperature (`make ac-crossings` on
6b446f0), flatness is at most 1.36 dB (slow process, 2.375 V, 85 C), gain_range at least
30.17 dB and input_rl at least 9.77 dB. At typical process and 85 C the ac bench finds no
operating point, so those two crossings have no figure (pending, design notes, Typical
transistors at 85 C).

Run times in that whole run, each the wall time of one single-threaded run while eight ran at
once, so close to its CPU time, read from the times of each run folder's files.

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| cal, each of 10 samples | 5 min 1 s to 5 min 11 s | 6 min 53 s to 7 min 49 s | 4 min 41 s to 5 min 17 s |
| wake | 10 min 25 s | 11 min 55 s | 9 min 19 s |
| ac (27 states, one at a time) | 91 s | 79 s | 92 s |
| headroom (19 states) | 124 s | 137 s | 149 s |
| supply | 3 min 44 s, and 3 min 17 s at 85 C | 3 min 30 s at 85 C | 3 min 36 s at 85 C |
| loop, startup | 10 s, 22 s | 10 s, 21 s | 9 s, 18 s |
| compress | 76 s | 114 s | 77 s |
| model | 107 s | 23 s | 17 s |
| flow, logic | 2 min 45 s, under 1 s | | |

The whole CI run took 36 minutes 6 seconds of wall time on 8 cores and 235 CPU minutes, of which
the spec check of `almgain.toml` took 2033 s and its three planted faults 91 s, against an aim of
30 minutes. The S-parameter tables and the model draws (about 6 CPU minutes) ran beside it on the
same machine. The 30 cal samples took about 177 of the CPU minutes and the three wake runs 32, so
even a perfect packing on 8 cores needs about 30 minutes. All three configurations ended SIGNOFF
PASS, with the layout fault caught by LVS and the three faults of `almgain.toml` caught by their
rows. A second whole run on 887895f, whose changes after 6b446f0 are documents, plots and the
model draws' input, ran alone on the machine, gave every figure above unchanged, ended SIGNOFF
PASS on all three configurations and took 34 minutes 50 seconds and 242 CPU minutes, still over
the aim of 30 minutes (pending, ci_run_time).

## Model

The Python model in `model/` computes |S21| at 4 GHz from vctrl and the trim code with one
function per equation. Its parameters come from three block benches that the model bench
(`benches/model_bench.py`, row model_match) runs at the same corner, on the same netlists as the
sign-off (extracted unit cells, schematics of the other blocks). The bench then runs the whole
chip in the 27 states of the ac sweep, settled as the ac bench settles them, and compares the two.
Neither side is fitted to the other.

| block bench | what the model takes from it |
|---|---|
| converter (`benches/model_converter.sp`): bias_ptat, db_converter, trim_dac, cell_bias and both cells, vctrl stepped 0 to 2 V at codes 0, 16 and 31 | Vd against vctrl and code, fitted by the degenerated input pair, its translinear copy and the trim current; the cells' PTAT bias currents |
| stages (`benches/model_stages.sp`): each stage with its load and termination at those bias currents, steering nodes held at the converter's states | the DC split of each cell against Vd, fitted by Vd = n VT ln(a / (1 - a)) + Iu RE (2a - 1); each stage's two-port at 4 GHz and its forward admittance over the states; the passives' two-ports; the whole path's S21 and .noise |
| detector (`benches/model_detector.sp`): powered down, as when cal is low | the two-port of its taps across rf_in and rf_out |

The signal splits as a_rf = g3 / (g3 + g4) with g = 1 / (n VT / I + RE). Each stage's forward
admittance is its raw value at a_rf = 1 times a_rf, plus a feedthrough about 51 dB below, and
the signal base currents on the shared steering nodes add a path from stage 1's input to stage 2's
output. The stages, passives and detector are cascaded as scikit-rf networks. The model bench on
6b446f0 (`make model-draws`, which runs `signoff sim signoff/almgain.toml model` at each corner)
gave:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| worst distance from the whole chip over the 27 states (model_match) | 0.244 dB | not compared | not compared |
| dB-linearity, central 16 dB, worst of codes 0, 16 and 31 (model) | 0.778 dB | 0.902 dB | 0.733 dB |
| gain at code 16 and vctrl 0 V before calibration (model) | 9.49 dB | 7.48 dB | 11.24 dB |
| noise figure at 4 GHz, code 16, vctrl 0 V, from .noise of the gain path without the detector | 15.99 dB | 16.02 dB | 16.00 dB |
| operating points needing ngspice's gmin or source stepping, block benches and chip | 0 of 13 and 0 of 27 | 0 of 13 | 1 of 13 (the powered-down detector) |
| ngspice CPU of the bench | 79 s | 13 s | 10 s |

ngspice has no periodic noise analysis, so the noise figure is the small-signal one. `make
model-draws` feeds the model's trim curve at each corner with the trip point and raw-gain spreads
of the cal bench (`tests/cases/cal_spread.toml`, which names the runs) and gives the calibrated
gain of 10,000 draws:

| corner | calibrated gain, mean and sigma (model) | mean less and plus 3 sigma (model) | cal bench, CI run of 6b446f0 |
|---|---|---|---|
| tt | 9.13 dB, 0.086 dB | 8.88 to 9.39 dB | 9.08 dB, 0.141 dB |
| slow_cold | 9.47 dB, 0.163 dB | 8.98 to 9.96 dB | 9.45 dB, 0.177 dB |
| fast_hot | 8.75 dB, 0.222 dB | 8.08 to 9.41 dB | 8.68 dB, 0.159 dB |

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
| `make BENCH CORNER=tt` | one bench of the sign-off at one corner (`cal`, `ac`, `wake`, `headroom`, `compress`, `supply`, `startup`, `loop`, `logic`, `flow`, `model`) |
| `make BENCH CORNER=tt` | one block bench of `benches/blocks.toml` (`converter`, `detector`, `noise`, `selfheat`, `logic_power`, `unit_cell_1`, `unit_cell_2`, `cal_settle`, `cal_ratio`, `rewake_bias`), run in `build/blocks/BENCH` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`slow_hot`, `fast_cold`, `fast_hot_low`, `passive_slow`, `passive_fast` in `benches/blocks.toml`) |
| `make ac-crossings` | the ac bench on the extracted unit cells at the ten crossings of supply and temperature with typical, slow and fast transistors (`benches/extracted_crossings.toml`, 64 to 167 s of ngspice CPU a crossing, and about 6 minutes at each of the two typical hot crossings, whose first state finds no operating point) |
| `make cal-crossings` | the cal bench once on the nominal chip (no mismatch) at the five crossings |
| `make cal-pilot` | the cal bench on the nominal chip at tt with the pilot at -26, -20 and -14 dBm, in `build/pilot/` (about 5 CPU minutes each, `-j3` runs all three at once) |
| `make rf-tables CORNER=tt` | S11, S21, S12 and S22 from 0.1 to 100 GHz in the ac bench's 27 settled states (`benches/rf.toml`, extracted unit cells), with a table of stability, output match, insertion phase and group delay in `build/rf/rf_table_tt.txt` (about 1.5 CPU minutes) |
| `make rf-tables-all` | the same at tt, slow_cold and fast_hot in turn |
| `make model-draws` | the model bench at tt, slow_cold and fast_hot, then the calibrated gain of 10,000 mismatch draws a corner from the model |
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
| `model/` | the Python model of gain, calibration and noise (numpy, scipy, scikit-rf) |
| `flow/` | the OpenROAD flow configuration, SDC and script for the logic |
| `layout/` | the KLayout script that draws both unit cells, and the one that draws their pictures |
| `signoff/` | `almgain.toml`, the locked `almgain.limits.toml`, the unit cells' `unit_cell_1.toml` and `unit_cell_2.toml`, `pending` |
| `tests/` | tests of the measurement code and the model, the cal bench spreads that the model draws use (`tests/cases/`), planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review table, design notes, the datasheet's plots and their generator `plots.py` (`make plots`), layout pictures |
