#!/usr/bin/env python3
"""Headroom windows of nic_osc at its rest point, at every corner of a configuration or limits file."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

from config import ConfigError, corners

NGSPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "ngspice")

DEVICES = {
    "mb4": "pfet_01v8",
    "mb1": "nfet_01v8",
    "m1": "nfet_01v8",
    "m2": "pfet_01v8",
    "m3": "nfet_01v8",
    "m4": "pfet_01v8",
    "mzp0": "pfet_01v8",
    "mzn0": "nfet_01v8",
}
NODES = ["y", "x", "g1", "g2", "nd3", "nd4"]

COLUMNS = [
    ("corner", "{}"), ("vdd", "{:.2f}"), ("y", "{:.3f}"), ("x", "{:.3f}"),
    ("y_low", "{:.3f}"), ("y_high", "{:.3f}"), ("x_low", "{:.3f}"), ("x_high", "{:.3f}"),
    ("overlap", "{:+.3f}"),
    ("m3_rule", "{:+.3f}"), ("m4_rule", "{:+.3f}"),
    ("source", "{:+.3f}"), ("sink", "{:+.3f}"), ("m3", "{:+.3f}"), ("m4", "{:+.3f}"),
    ("i_m1_unit_ua", "{:.2f}"), ("gm_m3_unit_us", "{:.1f}"), ("gm_m4_unit_us", "{:.1f}"),
]


class HeadroomError(Exception):
    pass


# M4 is drawn in two wells, and its first unit is in the first one
INSTANCES = {"m4": "m4a"}


# models of the variant, set by --pfet for every pfet and by --nfet for the pair and the n Z mirror
PFET = {"std": "pfet_01v8", "lvt": "pfet_01v8_lvt"}
NFET = {"std": "nfet_01v8", "lvt": "nfet_01v8_lvt"}
NFET_GROUP = ("m1", "m3", "mzn0")
pfet = PFET["std"]
nfet = NFET["std"]


def probe(device, quantity):
    instance = INSTANCES.get(device, device)
    model = DEVICES[device]
    if model == "pfet_01v8":
        model = pfet
    elif device in NFET_GROUP:
        model = nfet
    return f"@m.xdut.x{instance}_0.msky130_fd_pr__{model}[{quantity}]"


def deck(netlist, corner, vdd, iin):
    process = corner["process"]
    rc = {"high": "res_high__cap_high", "low": "res_low__cap_low"}.get(
        corner.get("res", "typical"), "res_typical__cap_typical")
    lines = [
        "* nic_osc rest point for the headroom table",
        f".include {NGSPICE}/corners/{process}.spice",
        f".include {NGSPICE}/r+c/{rc}.spice",
        f".include {NGSPICE}/r+c/{rc}__lin.spice",
        f".include {NGSPICE}/corners/{process}/specialized_cells.spice",
        ".param mc_mm_switch=0 mc_pr_switch=0",
        f".include {netlist}",
        f".option temp={corner['temp']}",
        f"vdd vdd 0 {vdd}",
        f"iin vdd iin {iin}",
        "xdut vdd 0 iin x out nic_osc",
        ".control",
        "op",
    ]
    for device in DEVICES:
        lines.append(f"print {probe(device, 'vdsat')} {probe(device, 'id')} {probe(device, 'gm')}")
    lines.append("print " + " ".join(f"v(xdut.{n})" if n != "x" else "v(x)" for n in NODES))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise HeadroomError(f"unparsed value: {line.strip()}")
    need = [probe(d, q).lower() for d in DEVICES for q in ("vdsat", "id", "gm")]
    need += [f"v(xdut.{n})" if n != "x" else "v(x)" for n in NODES]
    missing = [key for key in need if key not in values]
    if missing:
        raise HeadroomError("missing from the operating point: " + " ".join(missing))
    for key in need:
        if not math.isfinite(values[key]):
            raise HeadroomError(f"not a number: {key}")
    return values


def windows(values, vdd):
    node = {n: values[f"v(xdut.{n})" if n != "x" else "v(x)"] for n in NODES}
    vdsat = {d: abs(values[probe(d, "vdsat").lower()]) for d in DEVICES}
    vgs1 = node["g1"] - node["y"]
    vsg2 = node["y"] - node["g2"]
    vsg_pdiode = vdd - node["nd3"]
    vgs_ndiode = node["nd4"]
    row = {
        "y": node["y"],
        "x": node["x"],
        "y_low": vsg2 + vdsat["mb1"],
        "y_high": vdd - vgs1 - vdsat["mb4"],
        "x_low": vgs_ndiode + vdsat["m4"],
        "x_high": vdd - vsg_pdiode - vdsat["m3"],
        "m3_rule": vgs1 - vsg_pdiode - vdsat["m3"],
        "m4_rule": vsg2 - vgs_ndiode - vdsat["m4"],
        "source": vdd - node["g1"] - vdsat["mb4"],
        "sink": node["g2"] - vdsat["mb1"],
        "m3": node["nd3"] - node["x"] - vdsat["m3"],
        "m4": node["x"] - node["nd4"] - vdsat["m4"],
        "i_m1_unit_ua": abs(values[probe("m1", "id").lower()]) * 1e6,
        "gm_m3_unit_us": values[probe("m3", "gm").lower()] * 1e6,
        "gm_m4_unit_us": values[probe("m4", "gm").lower()] * 1e6,
    }
    row["overlap"] = overlap(row)
    return row


def overlap(row):
    """Width of the range that lies in both windows, negative where they miss each other."""
    return min(row["y_high"], row["x_high"]) - max(row["y_low"], row["x_low"])


def simulate(netlist, corner, vdd, iin, folder):
    path = os.path.join(folder, f"{corner['name']}_{vdd}.sp")
    with open(path, "w") as handle:
        handle.write(deck(os.path.abspath(netlist), corner, vdd, iin))
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=120)
    if run.returncode != 0 or "error" in run.stdout.lower():
        raise HeadroomError(f"ngspice failed at {corner['name']} {vdd} V")
    return parse(run.stdout)


def points(found, low_vdd):
    """Each corner at its own supply and at low_vdd, without repeating a corner that differs only in supply."""
    seen = set()
    for corner in found:
        for vdd in (corner["vdd"], low_vdd):
            key = tuple(corner.get(name) for name in ("process", "temp", "res", "cap")) + (vdd,)
            if key not in seen:
                seen.add(key)
                yield corner, vdd


def table(rows):
    lines = [" ".join(name for name, _ in COLUMNS)]
    for row in rows:
        lines.append(" ".join(form.format(row[name]) for name, form in COLUMNS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--config", default="signoff/nic_osc_sky130.limits.toml")
    parser.add_argument("--iin", default="15u")
    parser.add_argument("--low-vdd", type=float, default=1.5)
    parser.add_argument("--pfet", choices=sorted(PFET), default="std")
    parser.add_argument("--nfet", choices=sorted(NFET), default="std")
    args = parser.parse_args(argv)
    global pfet, nfet
    pfet = PFET[args.pfet]
    nfet = NFET[args.nfet]
    if not os.path.isfile(args.netlist):
        raise HeadroomError(f"no netlist {args.netlist}")
    rows = []
    with tempfile.TemporaryDirectory() as folder:
        for corner, vdd in points(corners(args.config), args.low_vdd):
            row = windows(simulate(args.netlist, corner, vdd, args.iin, folder), vdd)
            row.update(corner=corner["name"], vdd=vdd)
            rows.append(row)
    print(table(rows))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadroomError, ConfigError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
