"""Binding rows of a configuration held to the status in signoff's own specification table.

Stands in where signoff's spec check stops before judging every row (signoff/pending, the row
NAME:spec:run). Reads the table that signoff wrote before judging (build/signoff/NAME/spec/table.md),
the [[spec]] rows of the configuration and its includes, and the pending list. A binding row passes
when the table says "met", or is open when the pending list holds NAME:spec:ROW; stretch rows are
printed and never fail. Exits 1 on a binding row that is neither, and 2 on a missing or garbled input.

usage: python3 checks/spec_rows.py signoff/NAME.toml [--table FILE] [--pending FILE]
"""

import argparse
import fnmatch
import os
import sys
import tomllib


class Garbled(Exception):
    pass


def read_text(path, what):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise Garbled(f"no {what}: {error}")


def spec_rows(config, root):
    """[[spec]] rows of a configuration and its includes, in order: (name, label, stretch)."""
    rows = []
    seen = set()

    def read(path):
        if path in seen:
            raise Garbled(f"{path} is included twice")
        seen.add(path)
        try:
            data = tomllib.loads(read_text(path, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise Garbled(f"garbled configuration {path}: {error}")
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(os.path.join(root, include))
        for row in data.get("spec", []):
            if not isinstance(row, dict) or "name" not in row:
                raise Garbled(f"a [[spec]] row of {path} has no name")
            rows.append((row["name"], row.get("about") or row["name"], bool(row.get("stretch", False))))

    read(config)
    if not rows:
        raise Garbled(f"{config} has no [[spec]] row")
    return rows


def table_rows(text):
    """Label and status of each row of signoff's table.md."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise Garbled("the table has no header")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[-1] != "Status":
        raise Garbled("the table has no Status column")
    result = {}
    for line in lines[2:]:
        cells = [cell.strip().replace("\0", "|") for cell in line.replace("\\|", "\0").strip().strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise Garbled(f"unparsed table line: {line}")
        if cells[0] in result:
            raise Garbled(f"the table gives {cells[0]} twice")
        result[cells[0]] = cells[-1]
    return result


def pending_keys(text):
    keys = []
    for line in text.splitlines():
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise Garbled(f"pending row without a reason: {line}")
        keys.append(words[0])
    return keys


def is_pending(keys, name, row):
    for key in keys:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]) and fnmatch.fnmatchcase(row, parts[2]):
            return True
    return False


def judge(name, rows, table, keys):
    """Lines to print and the count of binding rows that are neither met nor open."""
    lines = []
    misses = 0
    labels = {label for _, label, _ in rows}
    for label in table:
        if label not in labels:
            raise Garbled(f"the table has a row that the configuration does not: {label}")
    for row, label, stretch in rows:
        if label not in table:
            raise Garbled(f"the table has no row {row}")
        status = table[label]
        if stretch:
            verdict = "stretch"
        elif status == "met":
            verdict = "pass"
        elif is_pending(keys, name, row):
            verdict = "open"
        else:
            verdict = "MISS"
            misses += 1
        lines.append(f"{verdict:8} {row:20} {status}")
    return lines, misses


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("--table", help="default build/signoff/NAME/spec/table.md")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=".")
    options = parser.parse_args(arguments)
    name = os.path.splitext(os.path.basename(options.config))[0]
    table_path = options.table or os.path.join(options.root, "build", "signoff", name, "spec", "table.md")
    try:
        rows = spec_rows(options.config, options.root)
        table = table_rows(read_text(table_path, "spec table"))
        keys = pending_keys(read_text(options.pending, "pending list"))
        lines, misses = judge(name, rows, table, keys)
    except Garbled as error:
        print(f"spec_rows: {name}: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"spec_rows {name}: {misses} binding rows neither met nor open")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
