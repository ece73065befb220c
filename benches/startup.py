import math
import sys

import waveform

NEEDED = 30
FIRST_CYCLES = 32
SETTLED = 5
SPREAD = 0.02
FULL_SWING = 0.9


class Rest(Exception):
    """out never swings fully after the ramp in a window that holds FIRST_CYCLES predicted cycles or more."""

    def __init__(self, cycles):
        super().__init__(f"out rests for {cycles} predicted cycles after the ramp")
        self.cycles = cycles


def rest_cycles(trace, ramp):
    # the deck's first window ends FIRST_CYCLES predicted periods after the ramp, so a shorter run decides nothing
    first = trace.window["first"]
    stop = trace.window["stop"]
    if not first > ramp:
        raise waveform.Void("window record has its first window inside the ramp")
    if stop < first:
        raise waveform.Void(f"{trace.name}: out never passes both 10 % and 90 % of vdd, and the run stops "
                            f"before its first window ends")
    return math.floor((stop - ramp) * FIRST_CYCLES / (first - ramp))


def timing(trace, needed=NEEDED):
    """Ramp end, start of the first full cycle, settled period and settled swing."""
    ramp = trace.window.get("ramp")
    if ramp is None:
        raise waveform.Void("window record lacks the ramp's end")
    cycles = trace.cycles(after=ramp)
    if not cycles:
        raise Rest(rest_cycles(trace, ramp))
    if len(cycles) < needed:
        raise waveform.Void(f"{trace.name}: {len(cycles)} full cycles after the ramp, {needed} needed "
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
    return ramp, first_full.start, period, swing


def cycles_before(ramp, start, period):
    if start <= ramp:
        return 0
    return math.ceil((start - ramp) / period)


def count(trace, needed=NEEDED):
    ramp, start, period, _ = timing(trace, needed)
    return cycles_before(ramp, start, period)


def measure(folder):
    windows = waveform.read_windows(folder)
    trace = waveform.read_trace(folder, "startup", windows)
    try:
        ramp, start, period, _ = timing(trace)
    except Rest as rest:
        # a cell that rests through the window is a decided miss, counted in predicted cycles
        print(f"rest: {rest}", file=sys.stderr)
        return [("cycles", rest.cycles)]
    # analog figures beside the count, so that mismatch shows between samples
    return [
        ("cycles", cycles_before(ramp, start, period)),
        ("delay_ns", max(start - ramp, 0.0) * 1e9),
        ("period_ns", period * 1e9),
    ]


if __name__ == "__main__":
    sys.exit(waveform.main(measure))
