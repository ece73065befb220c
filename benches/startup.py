import math
import sys

import waveform

NEEDED = 30
SETTLED = 5
SPREAD = 0.02
FULL_SWING = 0.9


def count(trace):
    ramp = trace.window.get("ramp")
    if ramp is None:
        raise waveform.Void("window record lacks the ramp's end")
    cycles = trace.cycles(after=ramp)
    if not cycles:
        raise waveform.Void(f"{trace.name}: out never passes both 10 % and 90 % of vdd after the ramp")
    if len(cycles) < NEEDED:
        raise waveform.Void(f"{trace.name}: {len(cycles)} full cycles after the ramp, {NEEDED} needed "
                            f"within {waveform.CAP_WINDOWS} first windows")

    last = cycles[-SETTLED:]
    swings = [cycle.swing for cycle in last]
    periods = [cycle.period for cycle in last]
    for label, values in (("swing", swings), ("period", periods)):
        if waveform.spread(values) > SPREAD:
            raise waveform.Void(f"{trace.name}: the last {SETTLED} cycles spread by "
                                f"{100 * waveform.spread(values):.2f} % in {label}")
    swing = sum(swings) / SETTLED
    period = sum(periods) / SETTLED

    first_full = next(cycle for cycle in cycles if cycle.swing >= FULL_SWING * swing)
    if first_full.start <= ramp:
        return 0
    return math.ceil((first_full.start - ramp) / period)


def measure(folder):
    windows = waveform.read_windows(folder)
    return [("cycles", count(waveform.read_trace(folder, "startup", windows)))]


if __name__ == "__main__":
    sys.exit(waveform.main(measure))
