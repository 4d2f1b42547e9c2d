#!/usr/bin/env python3
"""Cal bench at another pilot level."""
import argparse
import math
import os
import re
import sys

SOURCE_OHM = 50.0
PROBE_DBM = -40.0
DECK = "benches/cal.sp"
CONFIG = "signoff/almgain.toml"
PILOT_LINE = re.compile(r"^(Vs src mid sin\(0 )(\S+)( 4g\))$", re.M)
STEP_LINE = re.compile(r"^(Vstep mid 0 sin\(0 )(\S+)( 4g 470n\))$", re.M)
POST_PILOT = re.compile(r"--pilot-vpk \S+")


def source_vpk(dbm):
    """Open-circuit peak voltage of a 50 ohm source whose available power is dbm."""
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def replace_once(pattern, replacement, text, what):
    """Replace exactly one match, so that a changed deck or configuration stops the run."""
    result, count = pattern.subn(replacement, text)
    if count != 1:
        raise ValueError(f"{what}: {count} matches, not one")
    return result


def pilot_deck(text, dbm):
    """The cal deck with its pilot at dbm and the probe still at -40 dBm."""
    pilot, probe = source_vpk(dbm), source_vpk(PROBE_DBM)
    text = replace_once(PILOT_LINE, lambda m: f"{m.group(1)}{pilot * 1e3:.6g}m{m.group(3)}", text, "pilot source")
    text = replace_once(STEP_LINE, lambda m: f"{m.group(1)}{(probe - pilot) * 1e3:.6g}m{m.group(3)}", text,
                        "pilot step")
    return text


def pilot_config(text, dbm, deck):
    """The sign-off configuration with the cal bench on the deck at dbm."""
    cal = re.search(r'^\[\[bench\]\]\nname = "cal"\n(?:[a-z_]+ = .*\n)+', text, re.M)
    if not cal:
        raise ValueError("no cal bench in the configuration")
    block = replace_once(re.compile(r'^deck = ".*"$', re.M), f'deck = "{deck}"', cal.group(0), "cal deck")
    block = replace_once(POST_PILOT, f"--pilot-vpk {source_vpk(dbm):.6g}", block, "cal post line")
    return text[:cal.start()] + block + text[cal.end():]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("dbm", type=float)
    parser.add_argument("folder")
    args = parser.parse_args()
    os.makedirs(args.folder, exist_ok=True)
    deck = os.path.join(args.folder, "cal.sp")
    config = os.path.join(args.folder, "almgain.toml")
    try:
        with open(DECK) as handle:
            deck_text = pilot_deck(handle.read(), args.dbm)
        with open(CONFIG) as handle:
            config_text = pilot_config(handle.read(), args.dbm, deck)
    except (OSError, ValueError) as error:
        print(f"pilot_cal: {error}", file=sys.stderr)
        return 1
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(config, "w") as handle:
        handle.write(config_text)
    print(f"pilot_cal: {config} runs the cal bench with a {args.dbm:g} dBm pilot "
          f"({source_vpk(args.dbm) * 1e3:.4f} mV peak)", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
