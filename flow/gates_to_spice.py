#!/usr/bin/env python3
"""Calibration logic as a standard-cell SPICE netlist."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cal_logic.sv"
ROUTED = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "cal_logic" / "base"
OUTPUT = ROOT / "circuits" / "cal_logic_gates.spice"
TOP = "cal_logic"
SUBCKT = "cal_logic_gates"
PORTS = ["clk", "rst_n", "en", "hold", "cmp", "cal", "done",
         "code4", "code3", "code2", "code1", "code0", "vddd", "gnd"]
SUPPLIES = {"VDD": "vddd", "VSS": "gnd"}
DONT_USE = ["sg13g2_lgcp_1", "sg13g2_sighold", "sg13g2_slgcp_1", "sg13g2_dfrbp_2"]
PHYSICAL_ONLY = re.compile(r"^sg13g2_(fill|decap)_\d+$")

GROUPS = [
    ("Clock gate and clock tree", lambda name, cell: cell == "sg13g2_lgcp_1"
     or name.startswith(("clkbuf", "clkload", "delaybuf"))),
    ("Flip-flops", lambda name, cell: cell.startswith("sg13g2_dfr")),
    ("Hold-fix delay cells", lambda name, cell: cell.startswith("sg13g2_dlygate")),
    ("Port buffers", lambda name, cell: name.startswith(("input", "output"))),
    ("Tie cells", lambda name, cell: cell.startswith("sg13g2_tie")),
    ("Logic", lambda name, cell: True),
]


def stop(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        stop("PDK_ROOT is not set")
    cells = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    liberty = cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    spice = cells / "spice" / "sg13g2_stdcell.spice"
    for path in (liberty, spice):
        if not path.is_file():
            stop(f"missing kit file {path}")
    return liberty, spice


def kit_pin_orders(spice):
    orders = {}
    for line in spice.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def run_yosys(script, workdir):
    log = workdir / "yosys.log"
    with open(log, "w") as handle:
        result = subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write(log.read_text()[-3000:])
        stop(f"yosys exited with {result.returncode}")


# Read the netlist as Yosys JSON
def routed_netlist(liberty, workdir):
    verilog = ROUTED / "6_final.v"
    if not verilog.is_file():
        stop(f"no routed netlist {verilog.relative_to(ROOT)}; run flow/run_flow.sh or use --synth")
    print(f"reading the routed netlist {verilog.relative_to(ROOT)}", flush=True)
    run_yosys(f"read_liberty -lib {liberty}; read_verilog {verilog}; "
              f"hierarchy -top {TOP}; write_json {workdir / 'netlist.json'}", workdir)
    return json.loads((workdir / "netlist.json").read_text())["modules"]


def synthesised_netlist(liberty, workdir):
    print(f"synthesising {RTL.relative_to(ROOT)} with Yosys", flush=True)
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    run_yosys(f"plugin -i slang; read_liberty -lib {liberty}; "
              f"read_slang -D SYNTHESIS --top {TOP} {RTL}; "
              f"hierarchy -top {TOP}; synth -top {TOP} -flatten; "
              f"dfflibmap -liberty {liberty} {dont_use}; abc -liberty {liberty} {dont_use}; "
              "opt_clean -purge; "
              "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
              "insbuf -buf sg13g2_buf_1 A X; opt_clean -purge; check -assert; "
              f"write_json {workdir / 'netlist.json'}", workdir)
    return json.loads((workdir / "netlist.json").read_text())["modules"]


# Read total wire capacitance per net from SPEF
def wire_caps(spef):
    scale = {"PF": 1e3, "FF": 1.0}
    names = {}
    caps = {}
    unit = None
    for line in spef.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            unit = float(fields[1]) * scale[fields[2].upper()]
        elif re.fullmatch(r"\*\d+", fields[0]) and len(fields) == 2:
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            name = names.get(fields[1], fields[1]).replace("\\", "")
            caps[name] = float(fields[2]) * unit
    if unit is None:
        stop(f"no *C_UNIT in {spef}")
    return caps


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def bit_number(netname, index):
    # Yosys lists bits from the least significant one
    offset = netname.get("offset", 0)
    if netname.get("upto", 0):
        return offset + len(netname["bits"]) - 1 - index
    return offset + index


def net_names(module):
    # Ports keep their names, with bus bits as code4 and so on
    names = {}
    taken = set()
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if len(bits) == 1:
                names[bit] = (port, port)
            else:
                number = bit_number(module["netnames"][port], index)
                names[bit] = (f"{port}{number}", f"{port}[{number}]")
            taken.add(names[bit][0].lower())
    if sorted([name for name, _ in names.values()] + ["gnd", "vddd"]) != sorted(PORTS):
        stop(f"the netlist ports {sorted(module['ports'])} differ from the subcircuit's")

    # Inner nets take their netlist names, made readable to ngspice
    for netname in sorted(module["netnames"], key=lambda n: (module["netnames"][n]["hide_name"], n)):
        info = module["netnames"][netname]
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            original = netname if len(bits) == 1 else f"{netname}[{bit_number(info, index)}]"
            base = spice_name(original).strip("_") or "net"
            if not base[0].isalpha():
                base = "n" + base
            name = base
            suffix = 1
            while name.lower() in taken or name.lower() in ("vddd", "gnd", "0"):
                suffix += 1
                name = f"{base}_{suffix}"
            taken.add(name.lower())
            names[bit] = (name, original)
    return names


def build(modules, orders, caps, source):
    module = modules[TOP]
    names = net_names(module)
    grouped = {label: [] for label, _ in GROUPS}
    used = set()
    dropped = 0
    loads = set()

    for instance in sorted(module["cells"]):
        cell = module["cells"][instance]
        kind = cell["type"]
        if PHYSICAL_ONLY.match(kind):
            dropped += 1
            continue
        if kind not in orders:
            stop(f"{instance} is a {kind}, which has no transistor netlist in the kit")
        pins = orders[kind]
        connections = cell["connections"]
        directions = {pin: info["direction"] for pin, info in modules[kind]["ports"].items()}
        extra = set(connections) - set(pins)
        if extra:
            stop(f"{instance} ({kind}) has pins {sorted(extra)} that the kit cell lacks")

        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                stop(f"{instance} pin {pin} is a bus")
            if not bits:
                if directions.get(pin) != "output":
                    stop(f"{instance} ({kind}) input {pin} is not connected")
                nodes.append(f"unused_{spice_name(instance).strip('_')}_{pin.lower()}")
                continue
            bit = bits[0]
            if bit in ("0", "1"):
                stop(f"{instance} pin {pin} is tied to a constant; map it to a tie cell")
            if bit in ("x", "z"):
                stop(f"{instance} pin {pin} is undefined")
            nodes.append(names[bit][0])
            loads.add(bit)

        label = spice_name(instance).strip("_")
        name = "X" + label
        suffix = 1
        while name.lower() in used:
            suffix += 1
            name = f"X{label}_{suffix}"
        used.add(name.lower())
        line = f"{name} {' '.join(nodes)} {kind}"
        for group, belongs in GROUPS:
            if belongs(instance, kind):
                grouped[group].append(line)
                break

    # Every port must reach a cell
    for bit, (name, _) in names.items():
        if name in PORTS and bit not in loads:
            stop(f"port {name} reaches no cell")

    lines = [
        "* Calibration logic on kit standard cells",
        f"* Generated by flow/gates_to_spice.py from rtl/cal_logic.sv ({source}); do not edit",
        "",
        f".subckt {SUBCKT} {' '.join(PORTS)}",
    ]
    for group, _ in GROUPS:
        if grouped[group]:
            lines += ["", f"* {group}"] + grouped[group]

    if caps is not None:
        wires = []
        by_original = {original: name for name, original in names.values()}
        for net in sorted(caps):
            if net not in by_original:
                stop(f"SPEF net {net} is not in the netlist")
            value = caps[net]
            if value >= 0.005:
                wires.append(f"XCw_{by_original[net]} {by_original[net]} gnd cparasitic c={value:.3f}f")
        lines += ["", "* Routed wire loads, coupling lumped to gnd"] + wires

    lines += ["", f".ends {SUBCKT}", ""]
    count = sum(len(entries) for entries in grouped.values())
    return "\n".join(lines), count, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--synth", action="store_true",
                        help="synthesise rtl/cal_logic.sv instead of reading the routed netlist")
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    args = parser.parse_args()

    liberty, spice = kit_paths()
    orders = kit_pin_orders(spice)
    with tempfile.TemporaryDirectory(prefix="gates_to_spice.") as temporary:
        workdir = pathlib.Path(temporary)
        if args.synth:
            modules = synthesised_netlist(liberty, workdir)
            caps = None
            source = "Yosys synthesis, no wire loads"
        else:
            modules = routed_netlist(liberty, workdir)
            spef = ROUTED / "6_final.spef"
            if not spef.is_file():
                stop(f"no routed parasitics {spef.relative_to(ROOT)}")
            caps = wire_caps(spef)
            source = "routed netlist 6_final.v of flow/run_flow.sh with 6_final.spef"

    text, count, dropped = build(modules, orders, caps, source)
    args.output.write_text(text)
    print(f"wrote {args.output} with {count} cells, {dropped} fill cells dropped", flush=True)


if __name__ == "__main__":
    main()
