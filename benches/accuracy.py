#!/usr/bin/env python3
"""rodnic's predicted rate and supply current against the osc bench at tt, over a grid of targets."""

import argparse
import concurrent.futures
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib

import osc
import waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# device prefix that the kit's netlist must name, and whether the layout generator draws it
KITS = {
    "sky130": {"pdk": "sky130A", "config": "benches/accuracy_sky130.toml", "device": "sky130_fd_pr__", "layout": True},
    "sg13g2": {"pdk": "ihp-sg13g2", "config": "benches/accuracy_sg13g2.toml", "device": "sg13_", "layout": False},
}
EXTRACT_CONFIG = "signoff/nic_osc_sky130.toml"
CORNER = "tt"
BARS = (25, 10)

REQUIRED_KEYS = ("id", "kit", "rate", "cap")
OPTIONAL_KEYS = ("options", "extract")
OWN_OPTIONS = ("--kit", "--rate", "--cap", "--best", "--out")
NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")
RESULT = re.compile(r"^osc (\S+): (.*)$")
FIELD = re.compile(r"([A-Za-z_]\w*)=(\S+)")

# seconds
RODNIC_TIME = 300
XSCHEM_TIME = 120
MAGIC_TIME = 600
EXTRACT_TIME = 900
SIM_TIME = 1800


class GridError(Exception):
    pass


# grid

def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise GridError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def load_grid(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        raise GridError(f"no grid: {error}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise GridError(f"{path} is garbled: {error}")

    unknown = sorted(set(table) - {"target"})
    if unknown:
        raise GridError(f"{path}: unknown keys {', '.join(unknown)}")
    entries = table.get("target")
    if not isinstance(entries, list) or not entries:
        raise GridError(f"{path} holds no [[target]] entries")

    targets = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}, target {number}"
        if not isinstance(entry, dict):
            raise GridError(f"{where} is not a table")
        missing = [key for key in REQUIRED_KEYS if key not in entry]
        if missing:
            raise GridError(f"{where} lacks {', '.join(missing)}")
        unknown = sorted(set(entry) - set(REQUIRED_KEYS) - set(OPTIONAL_KEYS))
        if unknown:
            raise GridError(f"{where} has unknown keys {', '.join(unknown)}")

        name = entry["id"]
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise GridError(f"{where}: id {name!r} is not a folder name")
        where = f"{path}, target {name}"
        if any(target["id"] == name for target in targets):
            raise GridError(f"{where} is given twice")
        kit = entry["kit"]
        if kit not in KITS:
            raise GridError(f"{where}: unknown kit {kit!r}")

        options = entry.get("options", [])
        if not isinstance(options, list) or not all(isinstance(option, str) and option for option in options):
            raise GridError(f"{where}: options must be a list of words")
        taken = [option for option in options if option in OWN_OPTIONS]
        if taken:
            raise GridError(f"{where}: options may not hold {', '.join(taken)}, which the harness sets")

        extract = entry.get("extract", False)
        if not isinstance(extract, bool):
            raise GridError(f"{where}: extract must be true or false")
        if extract and not KITS[kit]["layout"]:
            raise GridError(f"{where}: the layout generator does not draw {kit}, so it cannot be extracted")

        targets.append({
            "id": name,
            "kit": kit,
            "rate": positive(entry["rate"], f"{where}: rate"),
            "cap": positive(entry["cap"], f"{where}: cap"),
            "options": list(options),
            "extract": extract,
        })
    return targets


# figures

def signed_error(predicted, simulated):
    if not simulated > 0:
        raise waveform.Void(f"simulated figure {simulated} is not positive")
    return 100 * (predicted - simulated) / simulated


def bench_figures(text, corner=CORNER):
    """Rate and supply current from the osc line that signoff sim prints, or Void."""
    lines = [line for line in text.splitlines() if line.startswith("osc ")]
    if not lines:
        raise waveform.Void("the osc bench printed no result")
    if len(lines) > 1:
        raise waveform.Void(f"the osc bench printed {len(lines)} results, not one")
    match = RESULT.match(lines[0])
    if not match or match.group(1) != corner:
        raise waveform.Void(f"unparsed bench line: {lines[0]}")

    rest = match.group(2)
    parts = rest.split(", ")
    if not FIELD.fullmatch(parts[0]):
        raise waveform.Void(f"osc at {corner}: {re.sub(r'; see .*', '', rest)}")
    values = {}
    for part in parts:
        field = FIELD.fullmatch(part)
        if not field:
            raise waveform.Void(f"unparsed field {part!r} in bench line: {lines[0]}")
        name, value = field.groups()
        if name in values:
            raise waveform.Void(f"{name} is given twice in bench line: {lines[0]}")
        values[name] = waveform.number(value, "the bench line")

    for name in ("rate_mhz", "idd_ua"):
        if name not in values:
            raise waveform.Void(f"bench line lacks {name}: {lines[0]}")
        if not values[name] > 0:
            raise waveform.Void(f"simulated {name} = {values[name]} is not positive")
    return values


# rodnic predicts the schematic, and the extracted cell through its routing estimate
PREDICTED = {"schematic": ("schematic_rate_mhz", "schematic_idd_ua"), "extracted": ("rate_mhz", "idd_ua")}


def compare(predicted, simulated, view):
    rate, idd = PREDICTED[view]
    for name in (rate, idd):
        if name not in predicted:
            raise waveform.Void(f"the prediction lacks {name}")
    return {
        "rate_mhz": simulated["rate_mhz"],
        "idd_ua": simulated["idd_ua"],
        "rate_error": signed_error(predicted[rate], simulated["rate_mhz"]),
        "idd_error": signed_error(predicted[idd], simulated["idd_ua"]),
    }


def bench_input(folder, predicted):
    """Check that the run drove the input current of the prediction."""
    windows = waveform.read_windows(folder)
    if "osc" not in windows or "iin" not in windows["osc"]:
        raise waveform.Void(f"the window record in {folder} gives no input current")
    driven = windows["osc"]["iin"] * 1e6
    if abs(driven - predicted["iin_ua"]) > osc.IIN_TOLERANCE * predicted["iin_ua"]:
        raise waveform.Void(f"the bench drove {driven:.6g} uA, the prediction is for {predicted['iin_ua']:.6g} uA")


def blank(target):
    return {"target": target, "exit": None, "predicted": None, "shortfall": None, "junctions": [],
            "schematic": None, "extracted": None, "void": None, "seconds": None}


def judge(result, prediction, schematic_text, extracted_text=None):
    """Fill result from the prediction file and the bench outputs; a failure makes it void, and an earlier
    reason stands."""
    try:
        predicted = osc.read_prediction(prediction)
        result["predicted"] = predicted
        result["schematic"] = compare(predicted, bench_figures(schematic_text), "schematic")
        if result["target"]["extract"]:
            if extracted_text is None:
                raise waveform.Void("no run on the extracted netlist")
            result["extracted"] = compare(predicted, bench_figures(extracted_text), "extracted")
    except waveform.Void as error:
        result["void"] = result["void"] or str(error)
    return result


def within(result, view, bar):
    if result["void"] or not result[view]:
        return False
    return abs(result[view]["rate_error"]) <= bar and abs(result[view]["idd_error"]) <= bar


def option_label(target):
    return " ".join(target["options"]) or "-"


def counts(results):
    """Targets, voids and targets within each bar on both figures, per kit, option set and netlist."""
    groups = {}
    for result in results:
        target = result["target"]
        views = ["schematic"] + (["extracted"] if target["extract"] else [])
        for view in views:
            key = (target["kit"], option_label(target), view)
            row = groups.setdefault(key, {"targets": 0, "void": 0, **{bar: 0 for bar in BARS}})
            row["targets"] += 1
            row["void"] += bool(result["void"])
            for bar in BARS:
                row[bar] += within(result, view, bar)
    return groups


# table

def text_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) for cell, width in zip(row[:-1], widths)] + [row[-1]]
        lines.append("  ".join(cells).rstrip())
    return lines


def cell_text(value, form):
    return "-" if value is None else format(value, form)


def target_row(result):
    target = result["target"]
    predicted = result["predicted"] or {}
    schematic = result["schematic"] or {}
    extracted = result["extracted"] or {}
    if result["void"]:
        note = f"void: {result['void']}"
    elif result["shortfall"]:
        note = f"shortfall at tt: {result['shortfall']}"
    else:
        note = ""
    if result["junctions"]:
        added = ", ".join(f"{node} {value}" for node, value in result["junctions"])
        note = "; ".join(part for part in (note, f"junctions added in the cell: {added}") if part)
    return [
        target["id"], target["kit"], option_label(target),
        cell_text(target["rate"] / 1e6, ".4g"), cell_text(target["cap"] * 1e15, ".4g"),
        cell_text(predicted.get("iin_ua"), ".4g"), cell_text(result["exit"], "d"),
        cell_text(predicted.get("schematic_rate_mhz"), ".4g"), cell_text(predicted.get("schematic_idd_ua"), ".4g"),
        cell_text(schematic.get("rate_mhz"), ".2f"), cell_text(schematic.get("idd_ua"), ".2f"),
        cell_text(schematic.get("rate_error"), "+.2f"), cell_text(schematic.get("idd_error"), "+.2f"),
        cell_text(predicted.get("rate_mhz"), ".4g"), cell_text(predicted.get("idd_ua"), ".4g"),
        cell_text(extracted.get("rate_mhz"), ".2f"), cell_text(extracted.get("idd_ua"), ".2f"),
        cell_text(extracted.get("rate_error"), "+.2f"), cell_text(extracted.get("idd_error"), "+.2f"),
        note,
    ]


def report(results):
    header = ["id", "kit", "options", "rate_mhz", "cap_ff", "iin_ua", "exit", "pred_mhz", "pred_ua",
              "sim_mhz", "sim_ua", "rate_err", "idd_err", "ext_pred_mhz", "ext_pred_ua", "ext_mhz", "ext_ua", "ext_rate_err",
              "ext_idd_err", "note"]
    lines = ["# generated by benches/accuracy.py, rodnic's prediction against the osc bench at tt; errors are "
             "100 (predicted - simulated) / simulated in %", ""]
    lines += text_table([header] + [target_row(result) for result in results])

    summary = [["kit", "options", "netlist", "targets", "void"] + [f"within_{bar}" for bar in BARS]]
    for (kit, options, view), row in counts(results).items():
        summary.append([kit, options, view, str(row["targets"]), str(row["void"])] + [str(row[bar]) for bar in BARS])
    lines += ["", "targets within each bar on both rate and idd, void targets never within"]
    lines += text_table(summary)
    return "\n".join(lines) + "\n"


# runs

def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def end_session(session):
    """Kill every process of a session that run started."""
    for _ in range(3):
        found = []
        for entry in os.listdir("/proc"):
            if not entry.isdigit():
                continue
            try:
                with open(f"/proc/{entry}/stat") as handle:
                    fields = handle.read().rpartition(")")[2].split()
            except OSError:
                continue
            if int(fields[3]) == session:
                found.append(int(entry))
        if not found:
            return
        for process in found:
            try:
                os.kill(process, signal.SIGKILL)
            except ProcessLookupError:
                pass
        time.sleep(0.1)


def run(command, log, seconds, env=None):
    """Exit code and output of a tool, with the output kept in log."""
    try:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace", start_new_session=True)
    except FileNotFoundError:
        raise waveform.Void(f"{command[0]} is not installed")

    # signoff puts ngspice in a process group of its own, so a time-out or an interrupt ends the whole session
    try:
        output, _ = process.communicate(timeout=seconds)
    except subprocess.TimeoutExpired:
        end_session(process.pid)
        output, _ = process.communicate()
        with open(log, "w") as handle:
            handle.write(output)
        raise waveform.Void(f"{os.path.basename(command[0])} {command[1]} timed out after {seconds} s")
    except BaseException:
        end_session(process.pid)
        raise
    with open(log, "w") as handle:
        handle.write(output)
    return process.returncode, output


def size_command(target, folder):
    return [os.path.join(ROOT, "rodnic", "rodnic"), "size", "--kit", target["kit"],
            "--rate", format(target["rate"], ".12g"), "--cap", format(target["cap"], ".12g"),
            *target["options"], "--best", "--out", folder]


def size(target, folder, result):
    code, output = run(size_command(target, folder), os.path.join(folder, "rodnic.txt"), RODNIC_TIME)
    result["exit"] = code
    written = os.path.isfile(os.path.join(folder, "nic_osc.pred"))
    if code == 1 and written:
        result["shortfall"] = last_line(output).removeprefix("rodnic: ")
    elif code != 0 or not written:
        raise waveform.Void(f"rodnic exited with {code}: {last_line(output).removeprefix('rodnic: ')}")
    for name in ("nic_osc.sch", "operating.spice"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise waveform.Void(f"rodnic wrote no {name}")


def check_devices(path, kit):
    """Refuse a netlist that names no device of its kit or one of another kit."""
    with open(path, errors="replace") as handle:
        cards = [line for line in handle if line.strip() and not line.startswith("*")]
    text = "".join(cards)
    if not re.search(r"^\.subckt nic_osc\b", text, re.IGNORECASE | re.MULTILINE):
        raise waveform.Void(f"{path} holds no .subckt nic_osc")
    if KITS[kit]["device"] not in text:
        raise waveform.Void(f"{path} names no {KITS[kit]['device']} device of {kit}")
    for other, entry in KITS.items():
        if other != kit and entry["device"] in text:
            raise waveform.Void(f"{path} names {entry['device']} devices of {other}")


def netlist(target, folder):
    home = os.path.join(folder, "home")
    os.makedirs(os.path.join(home, ".xschem"))
    rcfile = os.path.join(PDK_ROOT, KITS[target["kit"]]["pdk"], "libs.tech", "xschem", "xschemrc")
    if not os.path.isfile(rcfile):
        raise waveform.Void(f"no xschemrc at {rcfile}")

    # each target has its own home, because xschem rewrites its recent-files list there on every run
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory; set top_is_subckt 1",
               "--rcfile", rcfile, "-o", folder, "--netlist_filename", "nic_osc.spice",
               os.path.join(folder, "nic_osc.sch")]
    code, output = run(command, os.path.join(folder, "xschem.txt"), XSCHEM_TIME, dict(os.environ, HOME=home))
    path = os.path.join(folder, "nic_osc.spice")
    if code != 0 or not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise waveform.Void(f"xschem wrote no netlist (exit {code}): {last_line(output)}")
    check_devices(path, target["kit"])
    return path


JUNCTION = re.compile(r"^c_well_(\w+) (\w+) (vss|vdd) ([0-9.eE+-]+)f$")


def add_junctions(folder, cell):
    """A copy of the cell with the well junctions that rodnic wrote for want of a kit device
    (junctions.spice) inside its subcircuit, and those junctions as (node, capacitance) pairs; the cell
    itself where there are none."""
    path = os.path.join(folder, "junctions.spice")
    if not os.path.isfile(path):
        return cell, []
    added = []
    cards = []
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            match = JUNCTION.match(line)
            if not match or match.group(1) != match.group(2):
                raise waveform.Void(f"{path}: garbled line {line!r}")
            added.append((match.group(1), f"{float(match.group(4)):.4g} fF to {match.group(3)}"))
            cards.append(line)
    if not cards:
        raise waveform.Void(f"{path} holds no junction")
    with open(cell) as handle:
        text = handle.read()
    ends = re.search(r"^\.ends\b", text, re.IGNORECASE | re.MULTILINE)
    if not ends:
        raise waveform.Void(f"{cell} has no .ends")
    text = (text[:ends.start()] + "* well junctions with no kit device, added by benches/accuracy.py\n"
            + "\n".join(cards) + "\n" + text[ends.start():])
    copy = os.path.join(folder, "nic_osc_junctions.spice")
    with open(copy, "w") as handle:
        handle.write(text)
    return copy, added


def simulate(target, folder, cell, name, predicted):
    out = os.path.join(folder, name)
    command = ["signoff", "sim", KITS[target["kit"]]["config"], "osc", "--corner", CORNER, "--schematic",
               "--samples", "0", "-j", "1",
               "-D", f"netlist={cell}",
               "-D", f"operating={os.path.join(folder, 'operating.spice')}",
               "-D", f"pred={os.path.join(folder, 'nic_osc.pred')}",
               "--out", out]
    code, output = run(command, os.path.join(folder, f"{name}.txt"), SIM_TIME)

    # exit 1 only says that a row of the limits missed, which the table reports in its own terms
    if code not in (0, 1):
        raise waveform.Void(f"signoff sim exited with {code}: {last_line(output)}")
    bench_figures(output)
    bench_input(os.path.join(out, "spec", "osc", CORNER), predicted)
    return output


def extract(target, folder, cell):
    layout = os.path.join(folder, "layout")
    os.makedirs(layout)
    magicrc = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    environment = dict(os.environ, NIC_SIZING=os.path.join(folder, "sizing.tcl"), NIC_BUILD=layout)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", magicrc, "layout/nic_osc.tcl"]
    code, output = run(command, os.path.join(folder, "magic.txt"), MAGIC_TIME, environment)
    gds = os.path.join(layout, "nic_osc.gds")
    if code != 0 or not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise waveform.Void(f"magic drew no layout (exit {code}): {last_line(output)}")

    extracted = os.path.join(folder, "extracted")
    command = ["signoff", "extract", EXTRACT_CONFIG, "-j", "1", "-D", f"netlist={cell}", "-D", f"layout={gds}",
               "--out", os.path.join(folder, "extract"), "--to", extracted]
    code, output = run(command, os.path.join(folder, "extract.txt"), EXTRACT_TIME)
    path = os.path.join(extracted, "nic_osc.spice")
    if code != 0 or not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise waveform.Void(f"extraction failed (exit {code}): {last_line(output)}")
    check_devices(path, target["kit"])
    return path


def run_target(target, out):
    started = time.monotonic()
    result = blank(target)
    folder = os.path.join(out, target["id"])
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)

    prediction = os.path.join(folder, "nic_osc.pred")
    schematic_text = extracted_text = None
    try:
        size(target, folder, result)
        result["predicted"] = osc.read_prediction(prediction)
        cell = netlist(target, folder)
        simulated, result["junctions"] = add_junctions(folder, cell)
        schematic_text = simulate(target, folder, simulated, "osc", result["predicted"])
        if target["extract"]:
            extracted_text = simulate(target, folder, extract(target, folder, cell), "osc_extracted",
                                      result["predicted"])
    except waveform.Void as error:
        result["void"] = str(error)

    # the schematic figures stay in the table when only the extracted run fails
    if schematic_text is not None:
        judge(result, prediction, schematic_text, extracted_text)

    result["seconds"] = time.monotonic() - started
    state = f"void ({result['void']})" if result["void"] else "done"
    print(f"accuracy: {target['id']} {state} in {result['seconds']:.1f} s", file=sys.stderr, flush=True)
    return result


def run_all(targets, out, jobs):
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_target, target, out) for target in targets]
        results = []
        for target, future in zip(targets, futures):
            try:
                results.append(future.result())
            except Exception as error:
                result = blank(target)
                result["void"] = f"the harness failed on this target: {type(error).__name__}: {error}"
                results.append(result)
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("grid", nargs="?", default="benches/accuracy_grid.toml")
    parser.add_argument("--out", default="build/accuracy")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="targets run at once, one ngspice thread each")
    options = parser.parse_args(arguments)
    if options.jobs < 1:
        parser.error("-j must be at least 1")

    try:
        targets = load_grid(options.grid)
    except GridError as error:
        print(f"accuracy: {error}", file=sys.stderr)
        return 2

    out = os.path.abspath(options.out)
    os.makedirs(out, exist_ok=True)
    started = time.monotonic()
    results = run_all(targets, out, options.jobs)
    text = report(results)
    with open(os.path.join(out, "table.txt"), "w") as handle:
        handle.write(text)
    sys.stdout.write(text)

    voids = sum(bool(result["void"]) for result in results)
    print(f"accuracy: {len(results)} targets, {voids} void, {time.monotonic() - started:.0f} s with "
          f"{options.jobs} workers", file=sys.stderr)
    return 1 if voids else 0


if __name__ == "__main__":
    sys.exit(main())
