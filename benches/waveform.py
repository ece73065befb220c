import bisect
import math
import os
import sys

LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9
CAP_WINDOWS = 16


class Void(Exception):
    """The run gives no figure (dead cell, too few cycles, unreadable data)."""


class Cycle:
    def __init__(self, start, fall, end, low, high):
        self.start = start
        self.fall = fall
        self.end = end
        self.swing = high - low

    @property
    def period(self):
        return self.end - self.start

    @property
    def duty(self):
        return (self.fall - self.start) / self.period


class Trace:
    def __init__(self, name, time, out, supply, window):
        self.name = name
        self.time = time
        self.out = out
        self.supply = supply
        self.window = window
        self.vdd = window["vdd"]

    def cycles(self, after=None):
        return full_cycles(self.time, self.out, self.vdd, after)

    def mean_current(self, start, end):
        return -mean_over(self.time, self.supply, start, end)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise Void("SIGNOFF_DIR is not set")
    return folder


def read_windows(folder):
    path = os.path.join(folder, "window.txt")
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Void(f"no window record: {error}")
    windows = {}
    for words in lines:
        if len(words) % 2 != 1:
            raise Void(f"garbled window record: {' '.join(words)}")
        fields = {}
        for key, value in zip(words[1::2], words[2::2]):
            fields[key] = number(value, path)
        for key in ("vdd", "first", "stop"):
            if key not in fields:
                raise Void(f"window record of {words[0]} lacks {key}")
        if not fields["vdd"] > 0 or not fields["first"] > 0:
            raise Void(f"window record of {words[0]} is not positive")
        windows[words[0]] = fields
    return windows


def number(text, path):
    try:
        value = float(text)
    except ValueError:
        raise Void(f"unreadable number {text!r} in {path}")
    if not math.isfinite(value):
        raise Void(f"non-finite number {text!r} in {path}")
    return value


def read_trace(folder, name, windows):
    if name not in windows:
        raise Void(f"no window record for {name}")
    window = windows[name]
    path = os.path.join(folder, f"{name}.txt")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise Void(f"no waveform: {error}")
    if header[:3] != ["time", "v(out)", "i(vsup)"]:
        raise Void(f"unexpected columns in {path}: {' '.join(header)}")
    if len(rows) < 2:
        raise Void(f"{path} holds no waveform")

    # samples past the cap are dropped, so a window stretched beyond it cannot rescue a slow cell
    limit = CAP_WINDOWS * window["first"] * (1 + 1e-9)
    time, out, supply = [], [], []
    for row in rows:
        if len(row) < 3:
            raise Void(f"short row in {path}: {' '.join(row)}")
        moment = number(row[0], path)
        if time and moment <= time[-1]:
            raise Void(f"time does not increase in {path} at {row[0]}")
        if moment > limit:
            break
        time.append(moment)
        out.append(number(row[1], path))
        supply.append(number(row[2], path))
    return Trace(name, time, out, supply, window)


def crossing(time, value, index, level):
    """Time at which value passes level between samples index - 1 and index."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def full_cycles(time, out, vdd, after=None):
    """Cycles of out that pass both 10 % and 90 % of vdd.

    A cycle runs from one qualified rising mid-supply crossing to the next.
    A rise qualifies when out was below 10 % before it and reaches 90 % after
    it, and the crossing used is the last one at mid supply on the way up.
    """
    low_level = LOW_FRACTION * vdd
    high_level = HIGH_FRACTION * vdd
    mid_level = 0.5 * vdd

    edges = []
    state = None
    last_up = last_down = None
    for index, value in enumerate(out):
        if index > 0:
            if out[index - 1] < mid_level <= value:
                last_up = crossing(time, out, index, mid_level)
            elif out[index - 1] >= mid_level > value:
                last_down = crossing(time, out, index, mid_level)
        if value < low_level:
            if state == "high":
                edges.append(("fall", last_down))
            state = "low"
        elif value > high_level:
            if state == "low":
                edges.append(("rise", last_up))
            state = "high"

    rises = [moment for kind, moment in edges if kind == "rise"]
    falls = [moment for kind, moment in edges if kind == "fall"]
    cycles = []
    fall_index = 0
    for start, end in zip(rises, rises[1:]):
        while fall_index < len(falls) and falls[fall_index] <= start:
            fall_index += 1
        fall = falls[fall_index]
        low, high = levels(time, out, start, end, mid_level)
        cycles.append(Cycle(start, fall, end, low, high))
    if after is not None:
        cycles = [cycle for cycle in cycles if cycle.end > after]
    return cycles


def levels(time, out, start, end, mid_level):
    """Time-weighted medians of out above and below mid supply within a cycle.

    Medians are used in place of the extremes because the kit's fast output
    edges ring for a few time steps, and the peaks then depend on where the
    steps fall.
    """
    first = max(bisect.bisect_left(time, start) - 1, 0)
    last = min(bisect.bisect_right(time, end) + 1, len(time))
    high, low = [], []
    for index in range(first, last):
        left = time[max(index - 1, first)]
        right = time[min(index + 1, last - 1)]
        weight = 0.5 * (min(right, end) - max(left, start))
        if weight <= 0:
            continue
        side = high if out[index] >= mid_level else low
        side.append((out[index], weight))
    if not high or not low:
        raise Void(f"cycle from {start} to {end} has no samples on one side of mid supply")
    return median(low), median(high)


def median(pairs):
    pairs.sort()
    half = 0.5 * sum(weight for _, weight in pairs)
    total = 0.0
    for value, weight in pairs:
        total += weight
        if total >= half:
            return value
    return pairs[-1][0]


def mean_over(time, value, start, end):
    """Time average of a piecewise linear value between start and end."""
    if not time[0] <= start < end <= time[-1]:
        raise Void(f"average from {start} to {end} lies outside the waveform")
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        left, right = max(t0, start), min(t1, end)
        if right <= left:
            continue
        slope = (value[index] - value[index - 1]) / (t1 - t0)
        v_left = value[index - 1] + slope * (left - t0)
        v_right = value[index - 1] + slope * (right - t0)
        area += 0.5 * (v_left + v_right) * (right - left)
    return area / (end - start)


def spread(values):
    average = sum(values) / len(values)
    return (max(values) - min(values)) / average


def settled(trace, settle, measured):
    """The measured cycles that follow the settling ones, or Void."""
    cycles = trace.cycles()
    if not cycles:
        raise Void(f"{trace.name}: out never passes both 10 % and 90 % of vdd")
    if len(cycles) < settle + measured:
        raise Void(f"{trace.name}: {len(cycles)} full cycles, {settle + measured} needed "
                   f"within {CAP_WINDOWS} first windows")
    return cycles[settle:settle + measured]


def rate(cycles):
    return len(cycles) / (cycles[-1].end - cycles[0].start)


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        figures = measure(run_dir())
    except Void as error:
        print(f"void: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
