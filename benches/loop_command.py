#!/usr/bin/env python3
"""Loop gain of bias_ptat and of the cell_bias replica loops from their settled operating point."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import headroom  # noqa: E402
import settle  # noqa: E402

CIRCUIT = os.path.join("benches", "loop_circuit.inc")
# The supply ramps in first, so that the wake starts from a quiet power-down state. The rest of
# the run after the wake lets the subthreshold nodes of the start-up circuit (k1, pd) creep close
# to their DC level.
SETTLE = {"ramp_ns": 100, "en_ns": 150, "en_edge_ns": 150.1, "stop_ns": 450, "keep_ns": 440, "step_ns": 1}
FIGURES = ("pm_deg", "loop_db", "fc_mhz", "cell_bias_pm_deg")
REQUIRED = ("pm_deg", "cell_bias_pm_deg")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def circuit_devices(circuit_path, netlist):
    """Collector, base and emitter of every npn13G2 in the loop circuit, with ngspice's names."""
    subcircuits = headroom.read_subcircuits([netlist])
    with open(circuit_path) as handle:
        lines = handle.read().lower().splitlines()
    devices = {}
    for raw in lines:
        line = raw.split(";")[0].strip()
        if not line.startswith("x"):
            continue
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        cell, nodes = plain[-1], plain[:-1]
        if cell == "npn13g2":
            devices[f"q.{words[0]}.qnpn13g2"] = tuple(nodes[:3])
        elif cell in subcircuits:
            devices.update(headroom.flatten_devices(subcircuits, cell, words[0], nodes))
    if not devices:
        raise RuntimeError(f"no npn13G2 in {circuit_path}")
    return devices


def read_figures(log):
    """The margin figures that the deck echoes, which must hold both margins."""
    figures = {}
    for name, value in FIGURE_LINE.findall(log):
        if name not in FIGURES:
            continue
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise RuntimeError(f"unreadable {name}: {value}") from error
    missing = [name for name in REQUIRED if name not in figures]
    if missing:
        raise RuntimeError("no " + " or ".join(missing) + " in the loop log")
    return figures


def main():
    root, folder, header, netlist, _ = settle.bench_setup()
    try:
        # Wake both copies of each loop from power-down
        with open(os.path.join(root, "benches", "loop_settle.sp")) as handle:
            settle_deck = handle.read().format(header=header, netlist=netlist, **SETTLE)
        with open(os.path.join(folder, "loop_settle.sp"), "w") as handle:
            handle.write(settle_deck)
        print("loop: waking both bias_ptat copies and both cell_bias copies", file=sys.stderr)
        settle.run_ngspice(folder, "loop_settle.sp", "loop_settle.log")
        voltages = settle.read_last_point(os.path.join(folder, "loop_settle.raw"))

        # Find the operating point from the settled state
        devices = circuit_devices(os.path.join(root, CIRCUIT), netlist)
        with open(os.path.join(root, "benches", "loop.sp")) as handle:
            template = handle.read()

        def write_nodeset(cascode):
            with open(os.path.join(folder, "nodeset_loop.inc"), "w") as handle:
                handle.write(settle.nodeset_lines(voltages, devices, cascode))

        def deck_for(options, control):
            return template.format(header=header, netlist=netlist, nodeset="nodeset_loop.inc",
                                   op_options=options, op_control=control)

        log, method = settle.run_operating_point(folder, "loop", deck_for, write_nodeset)
        print(f"loop: operating point by method {method}", file=sys.stderr)
        print(settle.later_methods_line("loop", [method]), file=sys.stderr)
        figures = read_figures(log)
        children = os.times()
        print(f"loop: ngspice used {children.children_user + children.children_system:.0f} s of CPU", file=sys.stderr)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
