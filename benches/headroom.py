#!/usr/bin/env python3
"""Highest and lowest collector-emitter voltage of every npn13G2 over the gain, trim and cal states."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import settle  # noqa: E402

CODES = (0, 16, 31)
VCTRL = (0.0, 1.0, 2.0)
CONDUCTING_A = 1e-6
CURRENT_LINE = re.compile(r"^@(q\.\S+)\[ic\]\s*=\s*(\S+)", re.M)
PRINT_GROUP = 8

# In power-down the bases of Q1 and Q2 and of their replicas are pulled to gnd, so their
# collectors may rise towards vcc. A base held at low impedance is allowed the full supply from
# collector to emitter, and only in that state. The bases are named by node, because the
# extracted cells number their devices (x8, x16) where the schematic names them.
EXEMPT_OFF = {
    "xa.b1": "cell 1 Q1, base pulled to gnd through Rterm and vb1",
    "xa.x1.e2b": "cell 1 Q2 units, bases on the grounded follower emitter",
    "xa.b2": "cell 2 Q1 units, bases pulled to gnd through Rb2 and vb2",
    "xa.x2.e2b": "cell 2 Q2 units, bases on the grounded follower emitter",
    "xa.xb.b1r1": "replica follower of cell 1 in cell_bias, base pulled to gnd with vb1d",
    "xa.xb.b1r2": "replica follower of cell 2 in cell_bias, base pulled to gnd with vb2d",
    "xa.xb.e2br1": "replica Q2 of cell 1 in cell_bias, base on the grounded replica follower emitter",
    "xa.xb.e2br2": "replica Q2 of cell 2 in cell_bias, base on the grounded replica follower emitter",
}


def exempt_off(base):
    """True for a device whose base node is held at gnd in power-down."""
    return base in EXEMPT_OFF


def headroom_groups():
    """States in settle runs of their own, one code and one cal level a run, power-down last.

    Each run starts from its own wake, so neither cal nor the code switches and the chip never
    re-wakes. At fast_hot the settle transient stalled (timestep too small in the PTAT core) on a
    cal edge with en high, and on some re-wakes after a code step.
    """
    groups = [[(code, vctrl, cal, 1) for vctrl in VCTRL] for cal in (1, 0) for code in CODES]
    groups[-1].append((groups[-1][-1][0], 0.0, 0, 0))
    return groups


def headroom_states():
    """Every state in the order the settle runs visit them."""
    return [state for group in headroom_groups() for state in group]


def describe(state):
    """Readable name of one state."""
    code, vctrl, cal, enable = state
    if not enable:
        return "power-down"
    return f"code {code}, vctrl {vctrl:g} V, cal {'high' if cal else 'low'}"


def read_subcircuits(paths):
    """Subcircuit ports and instance lines from netlist files, lower case, continuations joined."""
    subcircuits, current = {}, None
    for path in paths:
        with open(path) as handle:
            text = handle.read().lower()
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
        for line in lines:
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = subcircuits[words[1]] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and words[0].startswith("x"):
                current[1].append(words)
    return subcircuits


def flatten_devices(subcircuits, top, path, connections):
    """Collector, base and emitter node of every npn13G2 under one instance, with ngspice's names."""
    ports, instances = subcircuits[top]
    mapping = dict(zip(ports, connections))

    def node(name):
        if name in mapping:
            return mapping[name]
        return "0" if name == "0" else f"{path}.{name}"

    devices = {}
    for words in instances:
        plain = [word for word in words[1:] if "=" not in word]
        cell, nodes = plain[-1], [node(name) for name in plain[:-1]]
        if cell == "npn13g2":
            devices[f"q.{path}.{words[0]}.qnpn13g2"] = tuple(nodes[:3])
        elif cell in subcircuits:
            devices.update(flatten_devices(subcircuits, cell, f"{path}.{words[0]}", nodes))
    return devices


def core_devices(netlist, root):
    """Every npn13G2 of almgain_core as the settle and headroom decks instantiate it (XA)."""
    subcircuits = read_subcircuits([netlist, os.path.join(root, "circuits", "almgain.spice")])
    pins = "rf_in rf_out vctrl en clk cal code4 code3 code2 code1 code0 cmp vcc vddd 0".split()
    devices = flatten_devices(subcircuits, "almgain_core", "xa", pins)
    if not devices:
        raise RuntimeError("no npn13G2 in almgain_core")
    return devices


def read_currents(log):
    """Collector current of every device printed as @device[ic] = value."""
    currents = {name.lower(): float(value) for name, value in CURRENT_LINE.findall(log)}
    if not currents:
        raise RuntimeError("no collector current in the log")
    return currents


def current_prints(devices):
    """Print commands for the collector current of every device, a few to a line."""
    names = sorted(devices)
    groups = [names[i:i + PRINT_GROUP] for i in range(0, len(names), PRINT_GROUP)]
    return "\n".join("print " + " ".join(f"@{name}[ic]" for name in group) for group in groups)


def node_voltage(voltages, node):
    """Voltage of one node in an operating-point raw file, gnd included."""
    if node in ("0", "gnd"):
        return 0.0
    for key in (f"v({node})", node):
        if key in voltages:
            return voltages[key]
    raise RuntimeError(f"node {node} is not in the operating point")


def extremes(devices, currents, voltages, state):
    """Highest Vce of any device and lowest Vce of a conducting one, in one state."""
    high, low = None, None
    for name, (collector, base, emitter) in devices.items():
        if name not in currents:
            raise RuntimeError(f"{name} has no collector current")
        vce = node_voltage(voltages, collector) - node_voltage(voltages, emitter)
        if state[3] or not exempt_off(base):
            if high is None or vce > high[0]:
                high = (vce, name)
        if currents[name] > CONDUCTING_A and (low is None or vce < low[0]):
            low = (vce, name)
    return high, low


def main():
    root, folder, header, netlist, stdcells = settle.bench_setup()
    states = headroom_states()
    report = []
    try:
        settled, short_steps = [], []
        for group in headroom_groups():
            name = f"settle_code{group[0][0]}_cal_{'high' if group[0][2] else 'low'}"
            run_folder = os.path.join(folder, name)
            os.makedirs(run_folder, exist_ok=True)
            settle.write_spiceinit(run_folder, root)
            print(f"headroom: waking the core and stepping through {len(group)} states in {name}", file=sys.stderr)
            try:
                settled += settle.settle(run_folder, root, header, netlist, group, short_steps=short_steps)
            except RuntimeError as error:
                raise RuntimeError(f"{name}: {error}") from error
        with open(os.path.join(root, "benches", "headroom.sp")) as handle:
            template = handle.read()

        devices = core_devices(netlist, root)
        print(f"headroom: {len(devices)} npn13G2 in the core", file=sys.stderr)
        commands = f"op\nwrite {{raw}}\n{current_prints(devices)}"

        highest, lowest, methods = None, None, []
        for index, (state, nodes) in enumerate(zip(states, settled)):
            name = f"state{index}"
            def write_nodeset(cascode, name=name, nodes=nodes):
                with open(os.path.join(folder, f"nodeset_{name}.inc"), "w") as handle:
                    handle.write(settle.nodeset_lines(nodes, devices, cascode))

            def deck_for(options, control, name=name, state=state):
                return template.format(header=header, netlist=netlist, stdcells=stdcells, nodeset=f"nodeset_{name}.inc",
                                       code=state[0], vc=f"{state[1]:g}", cal=state[2], en=state[3],
                                       op_options=options, op_control=control,
                                       commands=commands.format(raw=f"{name}.raw"))

            log, method = settle.run_operating_point(folder, name, deck_for, write_nodeset)
            methods.append(method)
            voltages = settle.read_last_point(os.path.join(folder, f"{name}.raw"))
            high, low = extremes(devices, read_currents(log), voltages, state)
            line = f"{describe(state)}: highest Vce {high[0]:.3f} V ({high[1]})"
            if low is not None:
                line += f", lowest conducting {low[0]:.3f} V ({low[1]})"
            print(f"headroom: state {index + 1} of {len(states)}, {line} (method {method})", file=sys.stderr)
            report.append(line)
            if highest is None or high[0] > highest[0]:
                highest = (high[0], high[1], describe(state))
            if low is not None and (lowest is None or low[0] < lowest[0]):
                lowest = (low[0], low[1], describe(state))
        print(settle.short_step_line("headroom", short_steps, len(headroom_groups())), file=sys.stderr)
        print(settle.later_methods_line("headroom", methods), file=sys.stderr)
        children = os.times()
        print(f"headroom: ngspice used {children.children_user + children.children_system:.0f} s of CPU", file=sys.stderr)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    if lowest is None:
        print("headroom: no conducting npn13G2 in any state", file=sys.stderr)
        return 1
    for base, reason in EXEMPT_OFF.items():
        print(f"headroom: exempt in power-down only, base {base}, {reason}", file=sys.stderr)
    with open(os.path.join(folder, "headroom.txt"), "w") as handle:
        handle.write("\n".join(report) + "\n")
    print(f"highest Vce {highest[0]:.3f} V in {highest[1]}, {highest[2]}")
    print(f"lowest conducting Vce {lowest[0]:.3f} V in {lowest[1]}, {lowest[2]}")
    print(f"vce_max_v = {highest[0]:.4f}")
    print(f"vce_min_v = {lowest[0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
