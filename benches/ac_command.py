#!/usr/bin/env python3
"""Small-signal sweep of the whole chip, one settled operating point per gain state."""
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import headroom  # noqa: E402
import settle  # noqa: E402

VCTRL = [0.25 * step for step in range(9)]
BIAS_SPREAD = 0.02
WORKERS = 1
PROBE_LINE = re.compile(r"^@(\S+)\[ic\]\s*=\s*(\S+)", re.M)


def ac_states():
    """Codes 0, 16 and 31, each swept in vctrl, ordered so that every state starts from its neighbour."""
    up = VCTRL
    down = list(reversed(VCTRL))
    return [(0, v, 0, 1) for v in up] + [(16, v, 0, 1) for v in down] + [(31, v, 0, 1) for v in up]


def probe_groups(devices):
    """Devices of each probed group, found by their nodes, because the extracted cells number their devices."""
    groups = {"q2_cell1": [], "q2_cell2": [], "q3_cell1": [], "q4_cell1": []}
    for name, (collector, _, emitter) in devices.items():
        if emitter == "xa.x1.e2":
            groups["q2_cell1"].append(name)
        elif emitter == "xa.x2.e2":
            groups["q2_cell2"].append(name)
        elif emitter == "xa.x1.s":
            groups["q4_cell1" if collector == "xa.x1.c4" else "q3_cell1"].append(name)
    for key, names in groups.items():
        if not names:
            raise RuntimeError(f"no device of {key} in the netlist")
    return groups


def read_probes(log, groups):
    """Collector current of each probed group at the operating point of one state."""
    found = {name.lower(): float(value) for name, value in PROBE_LINE.findall(log)}
    try:
        return {key: sum(found[device] for device in devices) for key, devices in groups.items()}
    except KeyError as error:
        raise RuntimeError(f"no operating-point current for {error}") from error


def check_bias(currents):
    """The replica loops set the cell currents, so no gain state may move them."""
    for key in ("q2_cell1", "q2_cell2"):
        values = [probe[key] for probe in currents]
        middle = sorted(values)[len(values) // 2]
        worst = max(abs(value / middle - 1) for value in values)
        if middle <= 0 or worst > BIAS_SPREAD:
            raise RuntimeError(f"{key} current moves {100 * worst:.1f}% over the gain states")


def run_bench(bench, template_name, figures_name):
    """Settle every state, run one deck of the template at each, and print the figures script's output."""
    root, folder, header, netlist, stdcells = settle.bench_setup()
    states = ac_states()
    try:
        # Wake the core once for each code and step vctrl alone, because a re-wake of the PTAT core
        # to change the code stalled the transient at fast_hot (timestep too small in its Q1).
        settled, short_steps = [], []
        codes = sorted({state[0] for state in states})
        for code in codes:
            group = [state for state in states if state[0] == code]
            print(f"{bench}: waking the core at code {code} and stepping through {len(group)} states", file=sys.stderr)
            settled += settle.settle(folder, root, header, netlist, group, log=f"settle_{code}.log",
                                     short_steps=short_steps)
        with open(os.path.join(root, "benches", template_name)) as handle:
            template = handle.read()
        devices = headroom.core_devices(netlist, root)
        groups = probe_groups(devices)
        probes = " ".join(f"@{device}[ic]" for devices in groups.values() for device in devices)

        def run_state(state, voltages):
            code, vctrl = state[0], state[1]
            name = f"{code}_{vctrl:g}"
            def write_nodeset(cascode):
                with open(os.path.join(folder, f"nodeset_{name}.inc"), "w") as handle:
                    handle.write(settle.nodeset_lines(voltages, devices, cascode))

            def deck_for(options, control):
                return template.format(header=header, netlist=netlist, stdcells=stdcells, nodeset=f"nodeset_{name}.inc",
                                       code=code, vc=f"{vctrl:g}", ac_file=f"ac_{name}.txt", probes=probes,
                                       op_options=options, op_control=control)

            log, method = settle.run_operating_point(folder, f"ac_{name}", deck_for, write_nodeset)
            print(f"{bench}: code {code}, vctrl {vctrl:g} V: operating point by method {method}", file=sys.stderr)
            return read_probes(log, groups), method

        # Run two states at a time, each in its own single-threaded ngspice, because a state whose
        # Newton loops can take minutes before a later option set converges.
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            results = list(pool.map(run_state, states, settled))
        currents = []
        for index, (state, (probe, method)) in enumerate(zip(states, results)):
            currents.append(probe)
            share = probe["q3_cell1"] / (probe["q3_cell1"] + probe["q4_cell1"])
            print(f"{bench}: state {index + 1} of {len(states)}, code {state[0]}, vctrl {state[1]:g} V: Q2 "
                  f"{1e3 * probe['q2_cell1']:.3f} and {1e3 * probe['q2_cell2']:.3f} mA, cell 1 steers {share:.3f} "
                  f"to Q3 (method {method})", file=sys.stderr)
        check_bias(currents)
        print(settle.short_step_line(bench, short_steps, len(codes)), file=sys.stderr)
        print(settle.later_methods_line(bench, [method for _, method in results]), file=sys.stderr)
        children = os.times()
        print(f"{bench}: ngspice used {children.children_user + children.children_system:.0f} s of CPU", file=sys.stderr)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    figures = subprocess.run([sys.executable, os.path.join(root, "benches", figures_name), folder],
                             capture_output=True, text=True)
    sys.stderr.write(figures.stderr)
    if figures.returncode != 0:
        return 1
    sys.stdout.write(figures.stdout)
    return 0


def main():
    return run_bench("ac", "ac_sweep.sp", "ac_figures.py")


if __name__ == "__main__":
    sys.exit(main())
