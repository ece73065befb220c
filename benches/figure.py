import argparse
import math
import os
import re
import sys

LINE = re.compile(r"^(\w+) = (\S+)$")


class Missing(Exception):
    pass


def read(folder, name, log="post.log"):
    found = read_all(folder, name, log)
    if len(found) != 1:
        raise Missing(f"{os.path.join(folder, log)} gives {name} {len(found)} times, not once")
    return found[0]


def read_all(folder, name, log="post.log"):
    void, figures = read_figures(os.path.join(folder, log))
    if void is not None:
        raise Missing(f"the run is void ({void})")
    return figures.get(name, [])


def read_figures(path):
    """The void reason of a run's log, or None, and every figure it prints by name, in order."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Missing(f"no {os.path.basename(path)}: {error}")
    for line in lines:
        if line.startswith("void:"):
            return line[5:].strip(), {}
    figures = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise Missing(f"unreadable {name} in {path}: {match.group(2)}")
        if not math.isfinite(value):
            raise Missing(f"{name} is not finite in {path}")
        figures.setdefault(name, []).append(value)
    return None, figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description="one figure of signoff sim runs, each within its bounds")
    parser.add_argument("name")
    parser.add_argument("folders", nargs="+", help="run folders holding post.log")
    parser.add_argument("--min", type=float, default=None, help="least value that passes")
    parser.add_argument("--max", type=float, default=None, help="greatest value that passes")
    options = parser.parse_args(arguments)
    failed = 0
    for folder in options.folders:
        where = os.path.basename(os.path.normpath(folder))
        try:
            value = read(folder, options.name)
        except Missing as error:
            print(f"{where}: {options.name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{where}: {options.name} = {value:.6g}")
        if options.min is not None and not value >= options.min:
            print(f"{where}: {options.name} {value:.6g} is below {options.min:.6g}", file=sys.stderr)
            failed += 1
        if options.max is not None and not value <= options.max:
            print(f"{where}: {options.name} {value:.6g} is above {options.max:.6g}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
