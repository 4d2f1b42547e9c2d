"""Operating points of the chip from a settled wake transient that steps through its states."""
import os
import re
import subprocess

import numpy as np

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A transient operating point is no operating point, so its start counts as a failure.
FAILED = r"^Error|simulation\(s\) aborted|Transient op started|Transient op failed|failed!"
# Operating-point methods tried in turn: option card, control line before the analysis, and whether
# the nodeset frees the collector of each cut-off cascode in place of its emitter. optran sets
# first Newton, gmin stepping and source stepping, and its zero times switch the transient fallback
# off. The first two methods are plain Newton from the settled state with no aid. The later ones
# carry the shunts and the larger gmin that the circuit needed before every node had a DC path, and
# each bench counts the states that reach any method after the first.
OP_METHODS = (
    ("gmin=1e-12", "optran 1 0 0 0 0 0", False),
    ("gmin=1e-12", "optran 1 0 0 0 0 0", True),
    ("gmin=1e-10 rshunt=1e10", "optran 1 0 1 0 0 0", False),
    ("gmin=1e-10 rshunt=1e10", "optran 0 1 0 0 0 0", False),
    ("gmin=1e-10 rshunt=1e10 gminsteps=20 noopiter", "", False),
    ("gmin=1e-11 rshunt=1e10", "optran 1 0 1 0 0 0", False),
    ("gmin=1e-9 rshunt=1e10", "optran 1 0 1 0 0 0", False),
    ("gmin=1e-10 rshunt=1e9 itl1=1000 reltol=1e-3", "optran 1 0 1 0 0 0", False),
)
# A nodeset holds its node fixed until every device has converged. The series node of a MIM
# capacitor, the thermal and substrate nodes inside a kit device and one terminal of each cut-off
# HBT are left free: a cut-off npn13G2 with all its terminals held never reports convergence, and an
# internal node held a few nV off its terminal drives a standing current through the 55 mohm of the
# capacitor, so Newton stayed in the held phase until its iteration limit.
DEVICE_PINS = ("1", "dt")
HBT_PINS = ("s1", "t")
CUTOFF_VBE = 0.3
SUPPLY_NODES = ("vcc", "vddd", "0")
WAKE_NS = 900
STEP_NS = 80
EDGE_NS = 4
# A new trim code is set with the chip powered down, because trim bits switching in the enabled
# chip stalled the settle transient at fast_hot (timestep too small in the PTAT core).
CODE_STEP_NS = 300
CODE_OFF_NS = 100
BIT_STAGGER_NS = 8
PRINT_NS = 5
# The settle transient only hands its end over, so its step may grow to the print step. At the
# crossing slow_hot the wake stopped with "timestep too small" in the PTAT core's Q1 as the
# reference sink ramped in, with 5 ns at some codes and with 1 ns at others, and 0.2 ns ran through.
# A run that stops so is repeated with the shorter steps in turn and counted.
MAX_STEP_NS = 5
RETRY_STEPS_NS = (1, 0.2)
STEP_FAILED = "Timestep too small"


def stdcell_netlist():
    """The kit's standard-cell transistor netlists."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
    if not os.path.isfile(path):
        raise OSError(f"{path} is missing")
    return path


def write_spiceinit(folder, root):
    """ngspice start-up file with the kit's compiled device models."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {os.path.join(kit, name)}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def bench_setup():
    """Project root, run folder, header, netlist and standard cells of a command bench, with its start-up file."""
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    write_spiceinit(folder, root)
    return root, folder, header, netlist, stdcell_netlist()


def run_ngspice(folder, deck, log, timeout=3600):
    """Run one batch deck, keep its log, and fail on any ngspice error."""
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    text = run.stdout + run.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(text)
    if run.returncode != 0 or re.search(FAILED, text, re.M):
        raise RuntimeError(f"ngspice failed, see {log}")
    return text


def read_last_point(path):
    """Node voltages at the last point of an ASCII raw file."""
    names, table = read_raw(path)
    return dict(zip(names, table[-1]))


def node_name(name):
    """Node name of a raw-file vector, without v()."""
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def free_nodes(voltages, devices, cascode_collectors=False):
    """The emitter of every HBT that is cut off in these voltages, or its base and collector where
    the emitter is gnd, so that no cut-off device has every terminal held.

    With cascode_collectors, a cut-off cascode, whose emitter is the collector of another cut-off
    device, has its collector freed in place of the emitter. Either choice can leave Newton
    swinging between two points on the node between the two devices when every junction sits at
    zero bias: the powered-down detector's cascode node did so at 85 C with the emitter free
    (0.095 V and -0.004 V), and its load node did so at 27 C with the collector free.
    """
    values = {node_name(name): value for name, value in voltages.items()}
    values["0"] = 0.0
    cutoff = {}
    for device, (collector, base, emitter) in devices.items():
        if base not in values or emitter not in values:
            raise ValueError(f"{device}: no settled voltage at its base or emitter")
        if values[base] - values[emitter] < CUTOFF_VBE:
            cutoff[device] = (collector, base, emitter)
    collectors = {collector for collector, _, _ in cutoff.values()}
    free = set()
    for collector, base, emitter in cutoff.values():
        if emitter == "0":
            free.update((base, collector))
        elif cascode_collectors and emitter in collectors and collector not in SUPPLY_NODES:
            free.add(collector)
        else:
            free.add(emitter)
    free.discard("0")
    return free


def nodeset_lines(voltages, devices=None, cascode_collectors=False):
    """A .nodeset card for every circuit node, skipping currents, time, the nodes inside kit devices
    and, with the HBTs given, the terminals of each one that is cut off."""
    free = free_nodes(voltages, devices, cascode_collectors) if devices else set()
    for device in devices or {}:
        instance = device[2:].rsplit(".", 1)[0]
        free.update(f"{instance}.{pin}" for pin in HBT_PINS)
    cards = []
    for name, value in sorted(voltages.items()):
        if name == "time" or "#" in name or name.startswith("i("):
            continue
        node = node_name(name)
        path = node.rsplit(".", 2)
        if node in free or len(path) == 3 and path[1].startswith("x") and path[2] in DEVICE_PINS:
            continue
        cards.append(f".nodeset v({node})={value:.6g}")
    if not cards:
        raise ValueError("no node voltage to set")
    return "\n".join(cards) + "\n"


def code_bits(code):
    """Trim bits 4 down to 0 of one code."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def state_starts_ns(states):
    """Start of each state after the first, and the time at which each state is sampled.

    A state with a new trim code is longer: the chip is powered down while the bits change, then
    wakes on the new code.
    """
    starts, samples, time = [], [WAKE_NS], WAKE_NS
    for before, after in zip(states, states[1:]):
        starts.append(time)
        time += CODE_STEP_NS if before[0] != after[0] else STEP_NS
        samples.append(time)
    return starts, samples


def sample_times_ns(states):
    """Time at the end of each state's hold."""
    return state_starts_ns(states)[1]


def state_sources(states):
    """PWL cards for the settle deck that hold each (code, vctrl, cal, en) state in turn.

    The first state is set while the supplies ramp and held through the wake at 200 ns. Each
    later state starts with a short edge and is held for one step, so that every state starts
    from its settled neighbour.
    """
    if not states:
        raise ValueError("no state to settle")
    starts, _ = state_starts_ns(states)
    high = {True: "{vddd}", False: "0"}
    cards = {}
    for name in ("vctl", "en", "cal", "b4", "b3", "b2", "b1", "b0"):
        if name == "vctl":
            points = [("0", f"{states[0][1]:g}")]
        elif name == "en":
            points = [("0", "0"), ("200n", "0"), ("200.1n", high[bool(states[0][3])])]
        elif name == "cal":
            points = [("0", "0"), ("100n", high[bool(states[0][2])])]
        else:
            points = [("0", "0"), ("100n", high[bool(code_bits(states[0][0])[4 - int(name[1])])])]
        for start, before, after in zip(starts, states, states[1:]):
            if name == "vctl":
                old, new, at = f"{before[1]:g}", f"{after[1]:g}", start
            elif name == "en":
                old, new, at = high[bool(before[3])], high[bool(after[3])], start
                if before[0] != after[0] and before[3] and after[3]:
                    points += [(f"{start}n", old), (f"{start + EDGE_NS}n", "0")]
                    old, at = "0", start + CODE_OFF_NS
            elif name == "cal":
                old, new, at = high[bool(before[2])], high[bool(after[2])], start
            elif before[0] != after[0]:
                bit = 4 - int(name[1])
                old, new = high[bool(code_bits(before[0])[bit])], high[bool(code_bits(after[0])[bit])]
                at = start + CODE_OFF_NS // 2 + BIT_STAGGER_NS * int(name[1])
            else:
                continue
            points += [(f"{at}n", old), (f"{at + EDGE_NS}n", new)]
        cards[name] = "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"
    return cards


def read_raw(path):
    """Variable names and the value table of an ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise ValueError(f"{path}: not an ASCII raw file") from error
    names = [lines[start + i].split()[1] for i in range(count)]
    numbers = [l.split()[-1] for l in lines[values_at:] if l.strip()]
    if len(numbers) < count or len(numbers) % count:
        raise ValueError(f"{path}: truncated values")
    try:
        table = np.array([float(x) for x in numbers]).reshape(-1, count)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable value") from error
    return names, table


def read_points(path, times_ns):
    """Node voltages at each sample time, from a raw file printed on a fixed grid."""
    names, table = read_raw(path)
    if names[0] != "time":
        raise ValueError(f"{path}: the first variable is not time")
    points = []
    for time_ns in times_ns:
        row = int(np.argmin(np.abs(table[:, 0] - time_ns * 1e-9)))
        if abs(table[row, 0] - time_ns * 1e-9) > 0.5 * PRINT_NS * 1e-9:
            raise ValueError(f"{path}: no point near {time_ns} ns")
        points.append(dict(zip(names, table[row])))
    return points


def settle_deck(root, header, netlist, states, max_step_ns):
    """The settle deck that steps through the states with one largest step."""
    times = sample_times_ns(states)
    with open(os.path.join(root, "benches", "settle_core.sp")) as handle:
        template = handle.read()
    return template.format(header=header, netlist=netlist, stdcells=stdcell_netlist(), print_ns=PRINT_NS,
                           start_ns=times[0] - 2 * PRINT_NS, stop_ns=times[-1], max_step_ns=max_step_ns,
                           **state_sources(states))


def settle(folder, root, header, netlist, states, log="settle.log", short_steps=None):
    """Run the settle deck through every state and return each state's node voltages.

    A run that stops with a timestep too small is run again with each shorter step in turn, and
    its log is kept beside; short_steps, a list, gets the log's name and the step for the count.
    """
    steps = (MAX_STEP_NS,) + RETRY_STEPS_NS
    for max_step_ns in steps:
        with open(os.path.join(folder, "settle.sp"), "w") as handle:
            handle.write(settle_deck(root, header, netlist, states, max_step_ns))
        try:
            run_ngspice(folder, "settle.sp", log)
            break
        except RuntimeError:
            with open(os.path.join(folder, log)) as handle:
                stalled = STEP_FAILED.lower() in handle.read().lower()
            if max_step_ns == steps[-1] or not stalled:
                raise
            os.replace(os.path.join(folder, log), os.path.join(folder, f"{log}.step{max_step_ns:g}ns"))
    if short_steps is not None and max_step_ns != MAX_STEP_NS:
        short_steps.append((os.path.join(os.path.basename(folder), log), max_step_ns))
    return read_points(os.path.join(folder, "settle.raw"), sample_times_ns(states))


def short_step_line(bench, short_steps, runs):
    """The count of settle runs that needed a shorter step, with the step of each."""
    line = f"{bench}: {len(short_steps)} of {runs} settle runs needed a step under {MAX_STEP_NS} ns"
    if short_steps:
        line += " (" + ", ".join(f"{log} {step:g} ns" for log, step in short_steps) + ")"
    return line


def run_operating_point(folder, name, deck_for, write_nodeset=None):
    """Run one state's deck with each operating-point method in turn until one converges.

    Every state starts with the first method, so that the number of the method that converged
    tells how far the circuit is from a plain Newton operating point. write_nodeset, given the
    method's cascode choice, writes the nodeset file that the deck includes.
    """
    for index, (options, control, cascode) in enumerate(OP_METHODS):
        if write_nodeset is not None:
            write_nodeset(cascode)
        with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
            handle.write(deck_for(options, control))
        try:
            return run_ngspice(folder, f"{name}.sp", f"{name}.log"), index + 1
        except RuntimeError:
            os.replace(os.path.join(folder, f"{name}.log"), os.path.join(folder, f"{name}.try{index + 1}.log"))
    raise RuntimeError(f"{name}: no operating point with any of {len(OP_METHODS)} methods, see {name}.try*.log")


def later_methods_line(bench, methods):
    """The count of states that needed more than the first operating-point method."""
    later = [index + 1 for index, method in enumerate(methods) if method > 1]
    line = f"{bench}: {len(later)} of {len(methods)} states needed a later method"
    if later:
        line += " (states " + ", ".join(str(state) for state in later) + ")"
    return line
