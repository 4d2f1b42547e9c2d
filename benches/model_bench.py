#!/usr/bin/env python3
"""Model bench: block benches, the Python model, and the whole chip at 4 GHz."""
import json
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(1, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import ac_command  # noqa: E402
import headroom  # noqa: E402
import settle  # noqa: E402
from model import almgain, blocks, calibration, chain, converter, noise, steering  # noqa: E402

CODES = (0, 16, 31)
VCTRL = ac_command.VCTRL
REFERENCE = (16, 0.0)
SWEEP_POINTS = 40
AC_STATES = [REFERENCE] + [(16, vctrl) for vctrl in (1.0, 1.25, 1.5, 1.75, 2.0)] + [(0, 1.75), (0, 2.0)]
CHIP_CORNERS = ("tt",)
LINEARITY_STEP_V = 0.02

# converter staircase: the bias core wakes by 300 ns, then vctrl steps every STEP_NS
WAKE_NS = 300
STEP_NS = 120
EDGE_NS = 2
PRINT_NS = 5
MAX_STEP_NS = 2


def log(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def staircase():
    """PWL points of vctrl and the sample time of each step."""
    points, samples = [("0", "0")], [WAKE_NS - PRINT_NS]
    for index, vctrl in enumerate(VCTRL[1:]):
        start = WAKE_NS + index * STEP_NS
        points += [(f"{start}n", f"{VCTRL[index]:g}"), (f"{start + EDGE_NS}n", f"{vctrl:g}")]
        samples.append(start + STEP_NS - PRINT_NS)
    return " ".join(f"{time} {value}" for time, value in points), samples


def run_converter(root, folder, header, netlist):
    """Vd in VT, VT and vsteer_p at every (code, vctrl) state from the converter block bench, and
    the settled node voltages of the reference state."""
    pwl, samples = staircase()
    with open(os.path.join(root, "benches", "model_converter.sp")) as handle:
        deck = handle.read().format(header=header, netlist=netlist, staircase=pwl,
                                    codes=" ".join(str(code) for code in CODES), reference_code=REFERENCE[0],
                                    print_ns=PRINT_NS, stop_ns=samples[-1] + PRINT_NS,
                                    start_ns=WAKE_NS - 10 * PRINT_NS, max_step_ns=MAX_STEP_NS)
    with open(os.path.join(folder, "model_converter.sp"), "w") as handle:
        handle.write(deck)
    settle.run_ngspice(folder, "model_converter.sp", "model_converter.log", timeout=900)
    states = {}
    for code in CODES:
        rows = blocks.read_staircase(os.path.join(folder, f"converter_{code}.txt"), [t * 1e-9 for t in samples])
        for vctrl, (vd_vt, vt, vsp) in zip(VCTRL, rows):
            states[(code, vctrl)] = (float(vd_vt), float(vt), float(vsp))
    reference = settle.read_points(os.path.join(folder, "converter_reference.raw"),
                                   [samples[VCTRL.index(REFERENCE[1])]])[0]
    return states, reference


def bias_current(reference, source):
    """A PTAT output of the bias core in the converter bench's settled state."""
    value = reference.get(f"i({source})", reference.get(f"{source}#branch"))
    if value is None or not 1e-6 < value < 1e-3:
        raise ValueError(f"the converter bench gave no plausible current in {source}: {value}")
    return value


def stage_nodeset(reference):
    """Nodesets for the stage bench from the converter bench's settled state: cell_bias as it is,
    and each cell and its nodes for both copies of the stage."""
    renamed = {}
    for name, value in reference.items():
        node = settle.node_name(name)
        if node.rsplit(".", 1)[-1] in settle.HBT_PINS + settle.DEVICE_PINS:
            continue
        if node.startswith("xb."):
            renamed[f"v({node})"] = value
            renamed[f"v(xbc.{node[3:]})"] = value
        if node in ("vb1d", "vb2d"):
            renamed[f"v({node})"] = value
            renamed[f"v({node}c)"] = value
        for copy in ("s", "c"):
            for cell in ("x1", "x2"):
                if node.startswith(f"{cell}."):
                    renamed[f"v({cell}{copy}.{node[3:]})"] = value
            for plain in ("b1", "o1", "b2", "o2", "vb1", "vb2"):
                if node == plain:
                    renamed[f"v({plain}{copy})"] = value
            for load, output in (("l1", "o1"), ("l2", "o2")):
                if node == output:
                    renamed[f"v({load}{copy})"] = value
    if not renamed:
        raise ValueError("the converter bench's settled state has no node of the gain path")
    return settle.nodeset_lines(renamed)


def cell_groups(netlist):
    """Q3 and Q4 unit devices of each cell in the stage bench, found by their nodes."""
    subcircuits = headroom.read_subcircuits([netlist])
    groups = {}
    for cell, instance, pins in (("cell1", "x1s", "b1s o1s vsteer_p vsteer_n vcc 0"),
                                 ("cell2", "x2s", "b2s o2s vsteer_p vsteer_n vcc 0")):
        name = f"unit_cell_{cell[-1]}"
        if name not in subcircuits:
            raise RuntimeError(f"no {name} in the netlist")
        devices = headroom.flatten_devices(subcircuits, name, instance, pins.split())
        output = pins.split()[1]
        q3 = [device for device, (collector, _, emitter) in devices.items()
              if emitter == f"{instance}.s" and collector == output]
        q4 = [device for device, (collector, _, emitter) in devices.items()
              if emitter == f"{instance}.s" and collector == f"{instance}.c4"]
        if not q3 or not q4:
            raise RuntimeError(f"no steering units found in {name}")
        groups[cell] = (q3, q4)
    return groups


def port_prints(drive):
    """Echo lines of the port currents for one drive: a gives column 1, b column 2."""
    column = 1 if drive == "a" else 2
    lines = []
    for block, prefix in (("stage1", "s1"), ("stage2", "s2"), ("input", "in"), ("interstage", "cc"),
                          ("output", "out")):
        for row, port in ((1, "a"), (2, "b")):
            key = f"y_{block}_{row}{column}"
            lines.append(f"let {key}_re = real(-i(vport_{prefix}{port}))")
            lines.append(f"let {key}_im = imag(-i(vport_{prefix}{port}))")
            lines.append(f'echo "{key}_re = $&{key}_re"')
            lines.append(f'echo "{key}_im = $&{key}_im"')
    return "\n".join(lines)


def run_detector(root, folder, header, netlist):
    """Admittance matrix of the powered-down detector between rf_in and rf_out."""
    lines = []
    for column, copy in ((1, 1), (2, 2)):
        for row, port in ((1, "a"), (2, "b")):
            key = f"y_detector_{row}{column}"
            lines += [f"let {key}_re = real(-i(vport_det{port}{copy}))", f"let {key}_im = imag(-i(vport_det{port}{copy}))",
                      f'echo "{key}_re = $&{key}_re"', f'echo "{key}_im = $&{key}_im"']
    with open(os.path.join(root, "benches", "model_detector.sp")) as handle:
        deck = handle.read().format(header=header, netlist=netlist, prints="\n".join(lines))
    with open(os.path.join(folder, "model_detector.sp"), "w") as handle:
        handle.write(deck)
    text = settle.run_ngspice(folder, "model_detector.sp", "model_detector.log", timeout=900)
    return blocks.read_figures(text), later_operating_points(text)


def later_operating_points(text):
    """Operating points of one ngspice log that needed ngspice's gmin or source stepping, and all
    that it ran."""
    analyses = re.split(r"^Doing analysis at TEMP.*$", text, flags=re.M)[1:]
    stepped = [part for part in analyses if re.search(r"^Note: Starting (dynamic gmin|true gmin|source) stepping",
                                                      part, re.M)]
    return len(stepped), len(analyses)


def state_runs(converter_states):
    """An ac run at each steering state of AC_STATES, printing the stages' forward admittance and
    the whole path's S21."""
    lines = []
    for index, state in enumerate(AC_STATES):
        vd_vt, vt, vsp = converter_states[state]
        lines += [f"alter vsp = {vsp:.6f}", f"alter vsn = {vsp - vd_vt * vt:.6f}", "ac lin 1 4g 4g"]
        for key, expression in ((f"state{index}_stage1_21", "-i(vport_s1b)"), (f"state{index}_stage2_21", "-i(vport_s2b)"),
                                (f"state{index}_path_s21", "2 * v(rf_outc)")):
            lines += [f"let {key}_re = real({expression})", f"let {key}_im = imag({expression})",
                      f'echo "{key}_re = $&{key}_re"', f'echo "{key}_im = $&{key}_im"']
    return "\n".join(lines)


def run_stages(root, folder, header, netlist, converter_states, reference, groups):
    """Split of each cell against Vd, and the blocks' two-ports in the reference state."""
    vd_vt, vt, vsp = converter_states[REFERENCE]
    vd_values = [value[0] for value in converter_states.values()]
    low, high = vsp - max(vd_values) * vt, vsp - min(vd_values) * vt
    devices = [device for q3, q4 in groups.values() for device in q3 + q4]
    with open(os.path.join(folder, "nodeset_stages.inc"), "w") as handle:
        handle.write(stage_nodeset(reference))
    with open(os.path.join(root, "benches", "model_stages.sp")) as handle:
        deck = handle.read().format(header=header, netlist=netlist, vsp=f"{vsp:.6f}", vsn=f"{vsp - vd_vt * vt:.6f}",
                                    nodeset="nodeset_stages.inc", ib_cell1=f"{bias_current(reference, 'vib1'):.6e}",
                                    ib_cell2=f"{bias_current(reference, 'vib2'):.6e}",
                                    probes=" ".join(f"@{device}[ic]" for device in devices),
                                    vsn_low=f"{low:.6f}", vsn_high=f"{high:.6f}",
                                    vsn_step=f"{(high - low) / SWEEP_POINTS:.6g}",
                                    port_a_prints=port_prints("a"), port_b_prints=port_prints("b"),
                                    state_runs=state_runs(converter_states))
    with open(os.path.join(folder, "model_stages.sp"), "w") as handle:
        handle.write(deck)
    text = settle.run_ngspice(folder, "model_stages.sp", "model_stages.log", timeout=900)
    sweep = blocks.read_sweep(os.path.join(folder, "split.txt"), devices)
    return (vsp - sweep["sweep"]) / vt, sweep, blocks.read_figures(text), later_operating_points(text)


def complex_figure(figures, key):
    """One complex value printed as KEY_re and KEY_im."""
    try:
        return complex(figures[f"{key}_re"], figures[f"{key}_im"])
    except KeyError as error:
        raise ValueError(f"no {error.args[0]} in the stage bench's log") from error


def build_parameters(corner, temp_c, converter_states, sweep_vd, sweep, figures, groups):
    """The model's parameters from the two block benches."""
    vctrl = [state[1] for state in converter_states]
    code = [state[0] for state in converter_states]
    vd_vt = [value[0] for value in converter_states.values()]
    parameters = {"corner": corner, "temp_c": temp_c,
                  "converter": converter.fit_converter(vctrl, code, vd_vt, temp_c),
                  "reference_vd_vt": converter_states[REFERENCE][0], "bridge_q3": 0j, "bridge_q4": 0j}
    parameters["blocks"] = blocks.admittance_matrices(figures)
    state_vd = [converter_states[state][0] for state in AC_STATES]
    for cell, (q3, q4) in groups.items():
        q3_current = sum(sweep[device] for device in q3)
        tail = q3_current + sum(sweep[device] for device in q4)
        ohmic, ideality, misfit = steering.fit_steering(sweep_vd, q3_current / tail)
        stage = f"stage{cell[-1]}"
        y21 = [complex_figure(figures, f"state{index}_{stage}_21") for index in range(len(AC_STATES))]
        raw, leak, signal_ohmic, stage_misfit = almgain.fit_stage(state_vd, y21, ohmic, ideality)
        parameters.update({f"ohmic_{cell}_vt": ohmic, f"ideality_{cell}": ideality, f"steering_misfit_{cell}_ln": misfit,
                           f"tail_{cell}_ma": 1e3 * float(np.mean(tail)), f"raw_{cell}": raw, f"leak_{cell}": leak,
                           f"signal_ohmic_{cell}_vt": signal_ohmic, f"stage_misfit_{cell}_db": stage_misfit})
    path = [complex_figure(figures, f"state{index}_path_s21") for index in range(len(AC_STATES))]
    parameters["bridge_q3"], parameters["bridge_q4"], parameters["bridge_misfit_db"] = almgain.fit_bridge(
        state_vd, path, parameters)
    parameters["path_s21_db"] = float(20 * np.log10(abs(path[0])))
    for key in ("onoise_total_4g", "onoise_source_4g"):
        if key not in figures:
            raise ValueError(f"no {key} in the stage bench's log")
    parameters["nf_4g_db"] = noise.noise_figure_db(figures["onoise_total_4g"], figures["onoise_source_4g"],
                                                   temp_c + 273.15)
    return parameters


def model_figures(parameters):
    """Linearity, gain before calibration, match and the cascade's agreement with the block's path."""
    grid = np.arange(0.0, 2.0 + LINEARITY_STEP_V / 2, LINEARITY_STEP_V)
    worst = None
    for code in CODES:
        value = almgain.linearity_db(grid, almgain.gain_curve_db(grid, code, parameters))
        log(f"model linearity at code {code}: {value:.3f} dB")
        worst = value if worst is None else max(worst, value)
    reference = almgain.gain_network(REFERENCE[1], REFERENCE[0], parameters)
    return {
        "linearity_db": worst,
        "gain_code16_db": chain.gain_db(reference),
        "error_before_cal_db": calibration.gain_error_before_db(chain.gain_db(reference)),
        "match_db": chain.match_db(reference),
        "rl_in_code16_db": chain.return_loss_db(reference),
        "stage_fit_db": max(parameters["stage_misfit_cell1_db"], parameters["stage_misfit_cell2_db"]),
        "path_fit_db": parameters["bridge_misfit_db"],
        "nf_4g_db": parameters["nf_4g_db"],
        "ohmic_cell1_vt": parameters["ohmic_cell1_vt"],
        "ohmic_cell2_vt": parameters["ohmic_cell2_vt"],
        "ideality_cell1": parameters["ideality_cell1"],
        "ideality_cell2": parameters["ideality_cell2"],
        "converter_fit_worst_vt": parameters["converter"]["fit_worst_vt"],
    }


def saved_parameters(parameters):
    """The parameters with complex values as [real, imaginary] pairs, for JSON."""
    def plain(value):
        if isinstance(value, complex):
            return [value.real, value.imag]
        if isinstance(value, np.ndarray):
            return [[plain(complex(item)) for item in row] for row in value]
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        return value
    return plain(parameters)


def run_chip(root, folder, header, netlist, stdcells):
    """|S21| at 4 GHz of the whole chip in each of the 27 states, and the methods that converged."""
    states = ac_command.ac_states()
    settled, short_steps = [], []
    for code in sorted({state[0] for state in states}):
        group = [state for state in states if state[0] == code]
        log(f"chip: waking the core at code {code} and stepping through {len(group)} states")
        settled += settle.settle(folder, root, header, netlist, group, log=f"settle_{code}.log",
                                 short_steps=short_steps)
    with open(os.path.join(root, "benches", "model_chip.sp")) as handle:
        template = handle.read()
    devices = headroom.core_devices(netlist, root)
    gains, methods = {}, []
    for state, voltages in zip(states, settled):
        code, vctrl = state[0], state[1]
        name = f"chip_{code}_{vctrl:g}"

        def write_nodeset(cascode, name=name, voltages=voltages):
            with open(os.path.join(folder, f"nodeset_{name}.inc"), "w") as handle:
                handle.write(settle.nodeset_lines(voltages, devices, cascode))

        def deck_for(options, control, name=name, code=code, vctrl=vctrl):
            return template.format(header=header, netlist=netlist, stdcells=stdcells, nodeset=f"nodeset_{name}.inc",
                                   code=code, vc=f"{vctrl:g}", op_options=options, op_control=control)

        text, method = settle.run_operating_point(folder, name, deck_for, write_nodeset)
        figures = blocks.read_figures(text)
        if "chip_s21_db" not in figures:
            raise RuntimeError(f"{name}: no chip_s21_db in its log")
        vd = voltages.get("v(xa.vsteer_p)", np.nan) - voltages.get("v(xa.vsteer_n)", np.nan)
        gains[(code, vctrl)] = (figures["chip_s21_db"], vd)
        methods.append(method)
    log(settle.short_step_line("chip", short_steps, 3))
    log(settle.later_methods_line("chip", methods))
    return gains


def main():
    try:
        root, folder, header, netlist, stdcells = settle.bench_setup()
        corner = os.environ.get("SIGNOFF_CORNER", "tt")
        temp_c = float(os.environ["SIGNOFF_TEMP"])

        log("converter block bench, codes 0, 16 and 31")
        converter_states, reference = run_converter(root, folder, header, netlist)
        log("stage block bench: steering sweep and two-ports at 4 GHz")
        groups = cell_groups(netlist)
        sweep_vd, sweep, figures, stage_points = run_stages(root, folder, header, netlist, converter_states,
                                                            reference, groups)
        log("detector block bench: taps at 4 GHz, powered down")
        detector_figures, detector_points = run_detector(root, folder, header, netlist)
        figures.update(detector_figures)
        later = stage_points[0] + detector_points[0]
        log(f"block benches: {later} of {stage_points[1] + detector_points[1]} operating points needed ngspice's "
            f"gmin or source stepping")
        parameters = build_parameters(corner, temp_c, converter_states, sweep_vd, sweep, figures, groups)
        values = model_figures(parameters)
        for cell in ("cell1", "cell2"):
            leak = abs(parameters[f"leak_{cell}"]) / abs(parameters[f"raw_{cell}"])
            log(f"{cell}: tail {parameters[f'tail_{cell}_ma']:.3f} mA, Iu RE {parameters[f'ohmic_{cell}_vt']:.3f} VT "
                f"at DC and {parameters[f'signal_ohmic_{cell}_vt']:.3f} VT for the signal, ideality "
                f"{parameters[f'ideality_{cell}']:.4f}, misfit {parameters[f'steering_misfit_{cell}_ln']:.4f} in ln a, "
                f"feedthrough {20 * np.log10(leak):.1f} dB under the raw gain, stage fit within "
                f"{parameters[f'stage_misfit_{cell}_db']:.3f} dB")
        log(f"shared steering nodes: bridge {abs(parameters['bridge_q3']):.3g} and {abs(parameters['bridge_q4']):.3g} "
            f"S per Iu/VT through Q3 and Q4, whole path within {parameters['bridge_misfit_db']:.3f} dB")

        rows = []
        if corner in CHIP_CORNERS:
            chip = run_chip(root, folder, header, netlist, stdcells)
            model_db, chip_db = [], []
            for (code, vctrl), (chip_gain, chip_vd) in chip.items():
                gain = almgain.gain_db(vctrl, code, parameters)
                vd_model = converter.steering_voltage(vctrl, code, temp_c, parameters["converter"])
                rows.append({"code": code, "vctrl": vctrl, "model_db": gain, "chip_db": chip_gain,
                             "model_vd_v": float(vd_model), "chip_vd_v": float(chip_vd)})
                model_db.append(gain)
                chip_db.append(chip_gain)
                log(f"code {code}, vctrl {vctrl:g} V: model {gain:.3f} dB, chip {chip_gain:.3f} dB, "
                    f"difference {gain - chip_gain:+.3f} dB (Vd {1e3 * vd_model:.2f} against {1e3 * chip_vd:.2f} mV)")
            values = {"error_db": almgain.worst_error_db(model_db, chip_db), **values}
        else:
            log(f"corner {corner}: the whole chip is compared at {', '.join(CHIP_CORNERS)} alone")

        with open(os.path.join(folder, "model_parameters.json"), "w") as handle:
            json.dump(saved_parameters(parameters) | {"states": rows}, handle, indent=1)
        children = os.times()
        log(f"ngspice used {children.children_user + children.children_system:.0f} s of CPU")
    except (OSError, ValueError, RuntimeError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
