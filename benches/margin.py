#!/usr/bin/env python3
"""Largest capacitance added on y, g1 and g2 at which the extracted nic_osc still oscillates."""

import argparse
import os
import re
import subprocess
import sys

from config import ConfigError, corners

NETS = ("y", "g1", "g2")
LADDER_FF = (0, 10, 20, 40, 80, 160)
AIM_FF = 40
# point label, signoff sim --at argument, label that signoff sim prints
POINTS = (
    ("5u", "iin_nom=5e-6,1.5e-5,5e-5", "iin_nom=5e-06"),
    ("15u", None, "iin_nom=1.5e-05"),
    ("50u", None, "iin_nom=5e-05"),
    ("1.5V", "vdd=1.5", "vdd=1.5"),
)
LINE = re.compile(r"^osc (\S+) (\S+): (.*)$")
RATE = re.compile(r"^rate_mhz=([-+0-9.eE]+),")
# start-up at the lowest supply: signoff sim's label, and the row's limit in cycles
STARTUP_AT = "vdd=1.5"
STARTUP_LINE = re.compile(r"^startup (\S+) (\S+): (.*)$")
CYCLES = re.compile(r"^cycles=([0-9]+)(,|$)")
STARTUP_MAX = 20


class MarginError(Exception):
    pass


def add_caps(netlist, added_ff, cell="nic_osc"):
    """Netlist text with added_ff from each of y, g1 and g2 to vss inside the cell."""
    lines = netlist.splitlines()
    start = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(start) != 1:
        raise MarginError(f"no single .subckt {cell} in the netlist")
    end = next((i for i in range(start[0], len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise MarginError(f".subckt {cell} has no .ends")
    cards = [f"Cmargin_{net} {net} vss {added_ff}f" for net in NETS] if added_ff > 0 else []
    return "\n".join(lines[:end] + cards + lines[end:]) + "\n"


def parse(text, names):
    """{(corner, point): rate in MHz or None when void} for every corner and point, or MarginError."""
    labels = {printed: point for point, _, printed in POINTS}
    found = {}
    for line in text.splitlines():
        if not line.startswith("osc "):
            continue
        match = LINE.match(line)
        if not match or match.group(2) not in labels or match.group(1) not in names:
            raise MarginError(f"unparsed line: {line}")
        key = (match.group(1), labels[match.group(2)])
        if key in found:
            raise MarginError(f"repeated line: {line}")
        rest = match.group(3)
        rate = RATE.match(rest)
        if rate:
            found[key] = float(rate.group(1))
        elif "void" in rest:
            found[key] = None
        else:
            raise MarginError(f"neither a rate nor void: {line}")
    missing = [f"{corner} {point}" for corner in names for point, _, _ in POINTS if (corner, point) not in found]
    if missing:
        raise MarginError(f"no result at {', '.join(missing)}")
    return found


def largest(runs):
    """Largest added capacitance below which every step of the ladder ran; None when 0 fF is dead.

    runs maps added fF to True (oscillates) or False, in any order."""
    if 0 not in runs:
        raise MarginError("the ladder has no 0 fF step")
    best = None
    for added in sorted(runs):
        if not runs[added]:
            break
        best = added
    return best


def table(results, names, ladder, aim=AIM_FF):
    """Text table: largest added fF per corner and point, the rate at 0 fF, and the points below aim."""
    points = [point for point, _, _ in POINTS]
    lines = ["corner " + " ".join(f"{p}_ff {p}_mhz" for p in points)]
    below = []
    for corner in names:
        cells = []
        for point in points:
            best = largest({added: results[added][(corner, point)] is not None for added in ladder})
            rate = results[0][(corner, point)]
            cells.append(("none" if best is None else f"{best}") + " " + ("void" if rate is None else f"{rate:.1f}"))
            if best is None or best < aim:
                below.append(f"{corner} {point} {'none' if best is None else best}")
        lines.append(corner + " " + " ".join(cells))
    lines.append(f"below {aim} fF: {len(below)}" + (": " + ", ".join(below) if below else ""))
    return "\n".join(lines)


def parse_startup(text, names):
    """{corner: cycles, or None when void} of the start-up runs at the lowest supply, or MarginError."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("startup "):
            continue
        match = STARTUP_LINE.match(line)
        if not match or match.group(2) != STARTUP_AT or match.group(1) not in names:
            raise MarginError(f"unparsed line: {line}")
        if match.group(1) in found:
            raise MarginError(f"repeated line: {line}")
        cycles = CYCLES.match(match.group(3))
        if cycles:
            found[match.group(1)] = int(cycles.group(1))
        elif "void" in match.group(3):
            found[match.group(1)] = None
        else:
            raise MarginError(f"neither cycles nor void: {line}")
    missing = [corner for corner in names if corner not in found]
    if missing:
        raise MarginError(f"no start-up result at {', '.join(missing)}")
    return found


def startup_table(results, names, ladder, aim=AIM_FF):
    """Text table: largest added fF per corner at which start-up at the lowest supply stays within the row,
    the cycles at each step, and the corners below aim."""
    lines = ["corner start_ff " + " ".join(f"cycles_{added}ff" for added in ladder)]
    below = []
    for corner in names:
        starts = {added: results[added][corner] is not None and results[added][corner] <= STARTUP_MAX for added in ladder}
        best = largest(starts)
        cycles = ["void" if results[added][corner] is None else str(results[added][corner]) for added in ladder]
        lines.append(f"{corner} {'none' if best is None else best} " + " ".join(cycles))
        if best is None or best < aim:
            below.append(f"{corner} {'none' if best is None else best}")
    lines.append(f"start-up at 1.5 V below {aim} fF: {len(below)}" + (": " + ", ".join(below) if below else ""))
    return "\n".join(lines)


def defines(pairs):
    """signoff sim's -D arguments for each NAME=VALUE."""
    return [item for pair in pairs for item in ("-D", pair)]


def simulate_startup(config, netlist, names, out, jobs, extra=()):
    command = ["signoff", "sim", config, "startup", "--schematic", "--samples", "0", "-D", f"netlist={netlist}", *defines(extra),
               "--corner", ",".join(names), "--at", STARTUP_AT, "-j", str(jobs), "--out", os.path.join(out, "startup")]
    return subprocess.run(command, capture_output=True, text=True, timeout=3600).stdout


def simulate(config, netlist, names, out, jobs, extra=()):
    text = ""
    for _, at, _ in POINTS:
        if at is None:
            continue
        command = ["signoff", "sim", config, "osc", "--schematic", "--samples", "0", "-D", f"netlist={netlist}", *defines(extra),
                   "--corner", ",".join(names), "--at", at, "-j", str(jobs),
                   "--out", os.path.join(out, at.split("=")[0])]
        done = subprocess.run(command, capture_output=True, text=True, timeout=3600)
        text += done.stdout
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("--config", default="signoff/nic_osc_sky130.toml")
    parser.add_argument("--out", default="build/margin")
    parser.add_argument("--ladder", default=",".join(str(c) for c in LADDER_FF))
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--startup", action="store_true", help="start-up at 1.5 V at each step as well")
    parser.add_argument("-D", dest="defines", action="append", default=[], metavar="NAME=VALUE",
                        help="a variable of the configuration, passed to signoff sim")
    args = parser.parse_args(argv)
    try:
        ladder = sorted(int(c) for c in args.ladder.split(","))
    except ValueError:
        raise MarginError(f"ladder {args.ladder} is not a list of whole fF")
    if not os.path.isfile(args.extracted):
        raise MarginError(f"no extracted netlist {args.extracted}")
    with open(args.extracted) as handle:
        extracted = handle.read()
    names = [corner["name"] for corner in corners(args.config)]
    results = {}
    starts = {}
    for added in ladder:
        folder = os.path.join(args.out, f"c{added}")
        os.makedirs(folder, exist_ok=True)
        netlist = os.path.join(folder, "nic_osc.spice")
        with open(netlist, "w") as handle:
            handle.write(add_caps(extracted, added))
        text = simulate(args.config, netlist, names, folder, args.jobs, args.defines)
        with open(os.path.join(folder, "osc.txt"), "w") as handle:
            handle.write(text)
        results[added] = parse(text, names)
        if args.startup:
            text = simulate_startup(args.config, netlist, names, folder, args.jobs, args.defines)
            with open(os.path.join(folder, "startup.txt"), "w") as handle:
                handle.write(text)
            starts[added] = parse_startup(text, names)
    print(f"added capacitance on each of {', '.join(NETS)} (fF) and rate at 0 fF (MHz), ladder {args.ladder}")
    print(table(results, names, ladder))
    if args.startup:
        print(f"start-up at 1.5 V within {STARTUP_MAX} cycles: largest added capacitance (fF) and cycles at each step")
        print(startup_table(starts, names, ladder))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MarginError, ConfigError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"margin: {error}", file=sys.stderr)
        sys.exit(1)
