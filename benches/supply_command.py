#!/usr/bin/env python3
"""Supply current of the chip, enabled from its decks' states and disabled with the logic on standard cells."""
import concurrent.futures
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import settle  # noqa: E402

DECKS = (("supply.sp", "on_ma"), ("supply_off.sp", "off_ua"))
FIGURE = r"^{name} = (\S+)$"


def write_deck(root, folder, header, netlist, stdcells, source):
    """Copy a deck into the run folder with the corner and the cells included after its title."""
    with open(os.path.join(root, "benches", source)) as handle:
        title, body = handle.read().split("\n", 1)
    includes = "".join(f".include {path}\n" for path in (header, netlist, stdcells))
    path = os.path.join(folder, source)
    with open(path, "w") as handle:
        handle.write(f"{title}\n{includes}{body}")
    return path


def read_figure(text, name, log):
    """The one figure that a deck prints, which a transient that stopped early leaves out."""
    found = re.findall(FIGURE.format(name=name), text, re.M)
    if len(found) != 1:
        raise RuntimeError(f"no single {name} line in {log}")
    return float(found[0])


def main():
    root, folder, header, netlist, stdcells = settle.bench_setup()

    def run(deck):
        source, name = deck
        path = write_deck(root, folder, header, netlist, stdcells, source)
        log = source.replace(".sp", ".log")
        print(f"supply: running {source}", file=sys.stderr)
        text = settle.run_ngspice(folder, path, log)
        for line in text.splitlines():
            if line.startswith(("code ", "disabled:")):
                print(f"supply: {line}", file=sys.stderr)
        return name, read_figure(text, name, log)

    # Run the two decks side by side, each in its own single-threaded ngspice
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
            figures = list(pool.map(run, DECKS))
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    children = os.times()
    print(f"supply: ngspice used {children.children_user + children.children_system:.0f} s of CPU", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
