import sys

import osc
import waveform

POINTS = ("low", "mid", "high")


def measure(folder):
    windows = waveform.read_windows(folder)
    rates = {}
    for point in POINTS:
        trace = waveform.read_trace(folder, point, windows)
        cycles = waveform.settled(trace, osc.SETTLE, osc.MEASURED)
        rates[point] = waveform.rate(cycles) / 1e6
    return [(f"rate_{point}_mhz", rates[point]) for point in POINTS] + [
        ("rate_ratio", rates["high"] / rates["low"]),
    ]


if __name__ == "__main__":
    sys.exit(waveform.main(measure))
