import sys

import waveform

SETTLE = 20
MEASURED = 10


def error_pct(predicted, simulated):
    """Prediction error in percent of the simulated figure, never signed."""
    if not simulated > 0:
        raise waveform.Void(f"simulated figure {simulated} is not positive")
    return 100 * abs(predicted - simulated) / simulated


def figures(trace):
    cycles = waveform.settled(trace, SETTLE, MEASURED)
    start, end = cycles[0].start, cycles[-1].end
    return [
        ("rate_mhz", waveform.rate(cycles) / 1e6),
        ("idd_ua", trace.mean_current(start, end) * 1e6),
        ("swing_v", sum(cycle.swing for cycle in cycles) / len(cycles)),
        ("duty", sum(cycle.duty for cycle in cycles) / len(cycles)),
    ]


def measure(folder):
    windows = waveform.read_windows(folder)
    return figures(waveform.read_trace(folder, "osc", windows))


if __name__ == "__main__":
    sys.exit(waveform.main(measure))
