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

Every figure below comes from the schematic (transistor netlists, no layout yet) in ngspice, from
the whole sign-off run `signoff run signoff/almgain.toml` of CI (run in `build/signoff/almgain`),
at the corners of the specification. Rows that are not met stand in `signoff/pending` with their
reason, and CI prints that list.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| main_tt, main: gain after wake and calibration at 4 GHz (at the pilot) | 8 to 10 dB | 8.79 dB | 8.78 dB | 8.34 dB | met |
| cal_gain: small-signal gain after calibration, 10 mismatch samples | 8 to 10 dB | 8.65 to 9.09 dB | 7.99 to 9.42 dB | 8.34 to 9.43 dB | open at slow_cold |
| t_cal: enable to calibrated gain within 0.5 dB | at most 1 us | 0.34 us | 0.34 us | 0.39 us | met |
| t_rewake: re-enable with a held code | at most 50 ns | 49.4 ns | 79.4 ns | 41.4 ns | open at slow_cold |
| idd_on: enabled current, worst state | at most 40 mA | 31.0 mA | | | met (tt, as the row asks) |
| idd_off: disabled current at 85 C, logic as d_cosim | at most 10 uA | 1.65 uA | 1.48 uA | 1.97 uA | met, logic left out |
| bias_start: enable to PTAT current within 2% | at most 20 ns | 7.3 ns | 13.2 ns | 8.0 ns | met |
| bias_ramp: current after a 10 us supply ramp | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | met |
| logic_bench, logic_reset (Icarus) | 0 | 0, 0 | | | met |
| flow_routing, flow_slack_slow, flow_slack_fast | 0, 0 ns, 0 ns | 0, 0.532 ns, 0.103 ns | | | met |
| flatness, 2 to 12 GHz at maximum gain | at most 1.5 dB | 0.82 dB | not measured | not measured | open |
| gain_range at 8 GHz | at least 20 dB | 9.43 dB | not measured | not measured | open |
| input_rl, 2 to 12 GHz | at least 8 dB | 11.1 dB | not measured | not measured | open |
| bias_loop: phase margin | at least 45 deg | not measured | 80.7 deg | not measured | open |
| cell_bias_loop: phase margin | at least 45 deg | not measured | 59.0 deg | not measured | open |
| model_match | at most 0.5 dB | no model yet | | | open |

Every figure in this table is from the CI run of `signoff run signoff/almgain.toml` on a clean
clone of the commit that added the cal bench's figures to the pending list (schematic, no layout).
A second whole CI run on the next commit, which changed only documents and the measurement code's
file reader, gave the same figures. The wake bench reads its gain at the -20 dBm pilot, and the cal bench
reads the small-signal gain after the pilot steps down to -40 dBm. Both read the tone's amplitude
by a least-squares fit to the simulator's own time points; the wake figures of earlier runs
(8.61, 8.60 and 8.16 dB) came from an interpolated envelope that read about 0.18 dB low. The cal
bench also prints each sample's code, its gain at code 16 before calibration and the comparator's
trip point (see the design notes). The ac sweep covers codes 0, 16 and 31 at vctrl 0 V and 2 V,
and at slow_cold and fast_hot one of its operating points does not converge, so the sweep's
figures are not measured there. An earlier run of the same supply deck gave 4.0, 2.3 and 7.9 uA
for idd_off: the 150 ns window after en falls still holds some of the power-down decay. The
disabled current counts the analog blocks only. The routed logic on standard-cell transistors
draws a further 12.9 uA at tt and 17.4 uA at fast_hot with the clock running
(`benches/logic_power.sp`, about 30 CPU minutes a corner, run from a private configuration),
which breaks the limit and stands in the pending list.

Run times of the benches in that whole run (8 cores, one ngspice thread for each run, so each
time is close to that run's CPU time):

| bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| cal, each of 10 samples | 5 min 46 s to 6 min 21 s | 7 min 17 s to 7 min 56 s | 5 min 51 s to 7 min 41 s |
| wake | 10 min 44 s | 12 min 52 s | 11 min 6 s |
| ac | 2 min 42 s | 6 min 41 s | 5 min 5 s |
| supply | 3 min 32 s (and 3 min 19 s at 85 C) | 3 min 35 s at 85 C | 3 min 34 s at 85 C |
| loop | 1 min 41 s | 10 s | 1 min 33 s |
| startup | 22 s | 24 s | 23 s |
| logic | under 1 s | | |
| flow | 3 min 24 s | | |

The cal bench's 30 samples take 205 of the run's 276 CPU minutes. The whole CI run took 40 minutes
of wall time on 8 cores, with the two planted faults (26 s). On a 2-core machine the same run
would take about two and a half hours, longer than CI allows.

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
| `make BENCH CORNER=tt` | one block bench of `benches/blocks.toml` (`converter`, `detector`, `noise`, `selfheat`, `logic_power`, `unit_cell_1`, `unit_cell_2`), run in `build/blocks/BENCH` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (`slow_hot`, `fast_cold`, `fast_hot_low`, `passive_slow`, `passive_fast` in `benches/blocks.toml`) |
| `make layout` | both unit cells drawn into `build/gds/` by KLayout, and their schematics less the estimated wire loads into `build/schematic/` for LVS |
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
