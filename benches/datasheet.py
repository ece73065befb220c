import argparse
import os
import sys

import config
import figure as run_logs
import startup

LOW_SUPPLY = 1.5
PLOT_SIZE = (5.0, 3.2)
PLOT_DPI = 80


class DatasheetError(Exception):
    pass


class Void:
    def __init__(self, reason):
        self.reason = reason


class Rest:
    def __init__(self, cycles):
        self.cycles = cycles


def read_log(path):
    """Figures printed in a run's log by name, in order, Void where the run gave none, or Rest."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no run log: {path}")
    try:
        void, figures = run_logs.read_figures(path)
    except run_logs.Missing as error:
        raise DatasheetError(str(error))
    if void is not None:
        return Void(void)
    if not figures:
        raise DatasheetError(f"{path} prints no figure and no void reason")
    return read_rest(path, figures) or figures


def read_rest(path, figures):
    """Rest where the startup post marks a cell that never swings fully through its window, else None."""
    # the post's stderr line decides, not the count, because a cell that starts late can print the
    # same count as one that rests through the whole window
    with open(path) as handle:
        marks = [line.strip() for line in handle if line.startswith("rest:")]
    if not marks:
        return None
    counts = figures.get("cycles", [])
    expected = [f"rest: {startup.Rest(int(count))}" for count in counts if count.is_integer()]
    if len(counts) != 1 or marks != expected:
        raise DatasheetError(f"{path} marks a rest that does not match its cycles")
    return Rest(int(counts[0]))


def run_log(folder, bench, corner, log="post.log"):
    return read_log(os.path.join(folder, "spec", bench, corner, log))


def pick(figures, name, index=0):
    """One figure as text, 'void' or 'rests' for such a run; a figure missing from a run that gave others fails."""
    if isinstance(figures, Void):
        return "void"
    if isinstance(figures, Rest):
        return "rests"
    values = figures.get(name, [])
    if len(values) <= max(index, -index - 1):
        raise DatasheetError(f"the run prints {name} {len(values)} times, {max(index + 1, -index)} needed")
    return f"{values[index]:.4g}"


def rows(names, folders):
    cell, dc, sweep = folders
    performance, characteristic = [], []
    for corner in names:
        osc = run_log(cell, "osc", corner)
        startup = run_log(cell, "startup", corner)
        startup_low = run_log(cell, "startup", f"{corner}_vdd_{LOW_SUPPLY}")
        cap = run_log(cell, "cap", corner, "command.log")
        span = run_log(cell, "iin_sweep", corner)
        performance.append([corner, pick(osc, "rate_mhz"), pick(osc, "idd_ua"), pick(osc, "swing_v"),
                            pick(osc, "duty"), pick(startup, "cycles"), pick(startup_low, "cycles"),
                            pick(cap, "c_ff"), pick(span, "rate_ratio")])
        curve = run_log(dc, "nic_dc", corner)
        supply = run_log(sweep, "vdd_sweep", corner)
        # first and last, because a DC solution that hops between branches near a fold adds turns between them
        turns = []
        for index, needed in ((0, 1), (-1, 2)):
            if isinstance(curve, Void) or len(curve.get("i_turn_ua", [])) >= needed:
                turns.append(f"{pick(curve, 'i_turn_ua', index)} / {pick(curve, 'v_turn_v', index)}")
            else:
                turns.append("none")
        negative = pick(curve, "r_neg_kohm") if isinstance(curve, Void) or "r_neg_kohm" in curve else "none"
        characteristic.append([corner, negative, *turns, pick(supply, "rate_low_mhz"),
                               pick(supply, "rate_high_mhz"), pick(supply, "slope_pct_per_v")])
    return performance, characteristic


def table(header, body):
    widths = [max(len(row[column]) for row in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    return "\n".join(lines + [rule])


def read_columns(path, count):
    try:
        with open(path) as handle:
            handle.readline()
            data = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DatasheetError(f"no waveform: {error}")
    try:
        return [[float(row[column]) for row in data] for column in range(count)]
    except (ValueError, IndexError):
        raise DatasheetError(f"garbled waveform {path}")


def read_window(path):
    try:
        with open(path) as handle:
            return {words[0]: dict(zip(words[1::2], map(float, words[2::2])))
                    for words in (line.split() for line in handle) if words}
    except (OSError, ValueError) as error:
        raise DatasheetError(f"unreadable window record {path}: {error}")


def plots(names, folders, out, cell_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    cell, dc, sweep = folders
    os.makedirs(out, exist_ok=True)
    written = []

    def save(figure, name):
        path = os.path.join(out, f"{cell_name}_{name}.png")
        figure.tight_layout()
        figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)

    # dc characteristic
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner in names:
        if isinstance(run_log(dc, "nic_dc", corner), Void):
            continue
        current, voltage = read_columns(os.path.join(dc, "spec", "nic_dc", corner, "dc_up.txt"), 2)
        axes.plot([value * 1e6 for value in current], voltage, label=corner, linewidth=1)
    axes.set_xlabel("current into x (uA)")
    axes.set_ylabel("v(x) (V)")
    axes.legend(fontsize=6)
    save(figure, "dc")

    # rate against supply
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner in names:
        figures = run_log(sweep, "vdd_sweep", corner)
        if isinstance(figures, Void):
            continue
        points = sorted((figures[f"vdd_s{index}_v"][0], figures[f"rate_s{index}_mhz"][0]) for index in range(1, 6))
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner, linewidth=1)
    axes.set_xlabel("vdd (V)")
    axes.set_ylabel("rate (MHz)")
    axes.legend(fontsize=6)
    save(figure, "supply")

    # rate against input current
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for corner in names:
        figures = run_log(cell, "iin_sweep", corner)
        if isinstance(figures, Void):
            continue
        window = read_window(os.path.join(cell, "spec", "iin_sweep", corner, "window.txt"))
        points = [(window[point]["current"] * 1e6, figures[f"rate_{point}_mhz"][0]) for point in ("low", "mid", "high")]
        axes.plot(*zip(*points), marker="o", markersize=3, label=corner, linewidth=1)
    axes.set_xscale("log")
    axes.set_xlabel("iin (uA)")
    axes.set_ylabel("rate (MHz)")
    axes.legend(fontsize=6)
    save(figure, "iin")

    # start-up at tt
    folder = os.path.join(cell, "spec", "startup", "tt")
    time, out_v = read_columns(os.path.join(folder, "startup.txt"), 2)
    ramp = read_window(os.path.join(folder, "window.txt"))["startup"]["ramp"]
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    axes.plot([moment * 1e9 for moment in time], out_v, linewidth=0.8)
    axes.axvline(ramp * 1e9, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlim(0, min(time[-1], 4 * ramp) * 1e9)
    axes.set_xlabel("time (ns), supply ramp ends at the dashed line")
    axes.set_ylabel("v(out) (V)")
    save(figure, "startup")
    return written


def document(title, run, names, performance, characteristic, plot_paths, out):
    voids = sorted({row[0] for row in performance + characteristic if "void" in row})
    relative = [os.path.relpath(path, os.path.dirname(out)) for path in plot_paths]
    lines = [
        f".. generated by benches/datasheet.py (make datasheet) from {run}",
        "",
        title,
        "=" * len(title),
        "",
        "Figures of the extracted cell at every corner of its configuration. A void entry is a run that",
        "gave no figure, because the cell does not oscillate or does not swing fully there. A start-up entry",
        "reads rests for a run in which the cell never starts within its window, which holds at least",
        f"{startup.FIRST_CYCLES} predicted cycles after the supply ramp.",
        "",
        f"Run: {run}.",
        "",
        "Rate, current and start-up",
        "--------------------------",
        "",
        table(["corner", "rate (MHz)", "idd (uA)", "swing (V)", "duty", "start-up", f"start-up {LOW_SUPPLY} V",
               "C at x (fF)", "rate ratio"], performance),
        "",
        "DC characteristic and supply",
        "----------------------------",
        "",
        "The turning points are current (uA) / v(x) (V), the first and the last on the upward sweep. The supply sweep runs",
        "at 1.5, 1.62, 1.74, 1.86 and 1.98 V, and its slope is taken over the mean rate.",
        "",
        table(["corner", "slope at 0 (kOhm)", "first turn", "last turn", "rate 1.5 V (MHz)",
               "rate 1.98 V (MHz)", "slope (%/V)"], characteristic),
        "",
        "Plots",
        "-----",
        "",
    ]
    captions = ["DC characteristic at x, upward sweep", "rate against supply", "rate against input current",
                "start-up at tt"]
    for caption, path in zip(captions, relative):
        lines += [f".. figure:: {path}", "", f"   {caption}", ""]
    if voids:
        lines += [f"Runs are void at {', '.join(voids)}, and each plot leaves out the corners whose run of it is void.",
                  ""]
    with open(out, "w") as handle:
        handle.write("\n".join(lines))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="datasheet of nic_osc from signoff sim runs")
    parser.add_argument("--config", required=True, help="configuration whose corners the runs cover")
    parser.add_argument("--cell", required=True, help="signoff sim output of osc, startup, cap and iin_sweep")
    parser.add_argument("--dc", required=True, help="signoff sim output of nic_dc")
    parser.add_argument("--sweep", required=True, help="signoff sim output of vdd_sweep")
    parser.add_argument("--title", required=True)
    parser.add_argument("--run", required=True, help="words naming the run, for the document")
    parser.add_argument("--out", required=True, help="the reStructuredText file")
    parser.add_argument("--plots", required=True, help="folder of the PNG plots")
    options = parser.parse_args(arguments)
    try:
        names = [corner["name"] for corner in config.corners(options.config)]
        folders = (options.cell, options.dc, options.sweep)
        performance, characteristic = rows(names, folders)
        name = os.path.splitext(os.path.basename(options.out))[0]
        plot_paths = plots(names, folders, options.plots, name)
        document(options.title, options.run, names, performance, characteristic, plot_paths, options.out)
    except (DatasheetError, config.ConfigError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {options.out} and {len(plot_paths)} plots, {len(names)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
