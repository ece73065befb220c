import argparse
import re
import sys

import waveform

SETTLE = 20
MEASURED = 10
PREDICTED = ("rate_mhz", "idd_ua", "iin_ua")
IIN_TOLERANCE = 0.005
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\S+)")


def error_pct(predicted, simulated):
    """Prediction error in percent of the simulated figure, never signed."""
    if not simulated > 0:
        raise waveform.Void(f"simulated figure {simulated} is not positive")
    return 100 * abs(predicted - simulated) / simulated


def read_prediction(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise waveform.Void(f"no prediction: {error}")

    values = {}
    for line in lines:
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ASSIGNMENT.fullmatch(text)
        if not match:
            raise waveform.Void(f"garbled prediction line in {path}: {text}")
        name, value = match.groups()
        if name in values:
            raise waveform.Void(f"{name} is given twice in {path}")
        values[name] = waveform.number(value, path)

    for name in PREDICTED:
        if name not in values:
            raise waveform.Void(f"prediction {path} lacks {name}")
        if not values[name] > 0:
            raise waveform.Void(f"predicted {name} = {values[name]} is not positive")
    return values


def same_input(window, predicted):
    """Whether the bench drives the input current that the prediction is for."""
    if "iin" not in window:
        raise waveform.Void("window record of osc lacks iin")
    bench = window["iin"] * 1e6
    if abs(bench - predicted["iin_ua"]) > IIN_TOLERANCE * predicted["iin_ua"]:
        print(f"no prediction errors: the bench drives {bench:.6g} uA but the prediction is for "
              f"{predicted['iin_ua']:.6g} uA", file=sys.stderr)
        return False
    return True


def figures(trace):
    cycles = waveform.settled(trace, SETTLE, MEASURED)
    start, end = cycles[0].start, cycles[-1].end
    return [
        ("rate_mhz", waveform.rate(cycles) / 1e6),
        ("idd_ua", trace.mean_current(start, end) * 1e6),
        ("swing_v", sum(cycle.swing for cycle in cycles) / len(cycles)),
        ("duty", sum(cycle.duty for cycle in cycles) / len(cycles)),
    ]


def measure(folder, prediction):
    predicted = read_prediction(prediction)
    windows = waveform.read_windows(folder)
    trace = waveform.read_trace(folder, "osc", windows)
    matched = same_input(trace.window, predicted)

    measured = figures(trace)
    if not matched:
        return measured
    simulated = dict(measured)
    return measured + [
        ("rate_error_pct", error_pct(predicted["rate_mhz"], simulated["rate_mhz"])),
        ("idd_error_pct", error_pct(predicted["idd_ua"], simulated["idd_ua"])),
    ]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="figures of the osc bench and the errors of rodnic's prediction")
    parser.add_argument("--pred", required=True, help="prediction written by rodnic size (nic_osc.pred)")
    options = parser.parse_args(arguments)
    return waveform.main(lambda folder: measure(folder, options.pred))


if __name__ == "__main__":
    sys.exit(main())
