import sys

import osc
import waveform

POINTS = ("s1", "s2", "s3", "s4", "s5")
SUPPLY_STEP = 0.12


def supplies(windows):
    values = [windows[point]["vdd"] for point in POINTS]
    if len(set(values)) != len(values):
        raise waveform.Void(f"the five points repeat a supply: {values}")
    return values


def slope(supply, rate):
    """Least-squares slope of rate against supply."""
    mean_supply = sum(supply) / len(supply)
    mean_rate = sum(rate) / len(rate)
    spread = sum((value - mean_supply) ** 2 for value in supply)
    return sum((value - mean_supply) * (each - mean_rate) for value, each in zip(supply, rate)) / spread


def measure(folder):
    windows = waveform.read_windows(folder)
    missing = [point for point in POINTS if point not in windows]
    if missing:
        raise waveform.Void(f"window record lacks {', '.join(missing)}")
    supply = supplies(windows)

    rates = []
    for point in POINTS:
        trace = waveform.read_trace(folder, point, windows)
        cycles = waveform.settled(trace, osc.SETTLE, osc.MEASURED)
        rates.append(waveform.rate(cycles) / 1e6)

    # relative to the mean rate, which is the fitted rate at the mean supply
    mean_rate = sum(rates) / len(rates)
    low = min(range(len(supply)), key=lambda index: supply[index])
    high = max(range(len(supply)), key=lambda index: supply[index])
    points = [(f"rate_{point}_mhz", rate) for point, rate in zip(POINTS, rates)]
    points += [(f"vdd_{point}_v", value) for point, value in zip(POINTS, supply)]
    return points + [
        ("rate_low_mhz", rates[low]),
        ("rate_high_mhz", rates[high]),
        ("slope_pct_per_v", 100 * slope(supply, rates) / mean_rate),
    ]


if __name__ == "__main__":
    sys.exit(waveform.main(measure))
