import os
import sys

import waveform

COLUMNS = ["current", "v(x)"]
TURN_TOLERANCE = 1e-3


class Sweep:
    def __init__(self, name, current, voltage):
        self.name = name
        self.current = current
        self.voltage = voltage


def read_fields(path, tag, noun, keys):
    """The key value pairs of a one-line record that a deck echoes after its tag, each of keys present."""
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise waveform.Void(f"no {noun}: {error}")
    if len(words) % 2 != 1 or words[0] != tag:
        raise waveform.Void(f"garbled {noun}: {' '.join(words)}")
    fields = {key: waveform.number(value, path) for key, value in zip(words[1::2], words[2::2])}
    for key in keys:
        if key not in fields:
            raise waveform.Void(f"{noun} lacks {key}")
    return fields


def read_record(folder):
    keys = ("vdd", "iin_nom", "steps", "points")
    fields = read_fields(os.path.join(folder, "sweep.txt"), "nic_dc", "sweep record", keys)
    if not fields["vdd"] > 0 or not fields["iin_nom"] > 0:
        raise waveform.Void("sweep record is not positive")
    steps = fields["steps"]
    if steps != int(steps) or steps < 2:
        raise waveform.Void(f"sweep record gives {steps} steps")
    if fields["points"] != 2 * steps + 1:
        raise waveform.Void(f"the sweep solved {fields['points']:g} points, {2 * steps + 1:g} expected")
    return fields


def read_sweep(folder, name, steps, upward):
    path = os.path.join(folder, f"dc_{name}.txt")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise waveform.Void(f"no {name} sweep: {error}")
    if header != COLUMNS:
        raise waveform.Void(f"unexpected columns in {path}: {' '.join(header)}")
    if len(rows) != steps + 1:
        raise waveform.Void(f"{path} holds {len(rows)} points, {steps + 1} expected")

    current, voltage = [], []
    for row in rows:
        if len(row) != 2:
            raise waveform.Void(f"garbled row in {path}: {' '.join(row)}")
        value = waveform.number(row[0], path)
        if current and (value == current[-1] or (value > current[-1]) != upward):
            raise waveform.Void(f"the current of the {name} sweep turns back in {path} at {row[0]}")
        current.append(value)
        voltage.append(waveform.number(row[1], path))

    # ascending current from here on
    if not upward:
        current.reverse()
        voltage.reverse()
    if not current[0] < 0 < current[-1]:
        raise waveform.Void(f"the {name} sweep runs from {current[0]:.4g} A to {current[-1]:.4g} A, "
                            f"not across zero current")
    return Sweep(name, current, voltage)


def slope_at_zero(sweep):
    """dV/dI of the segment holding zero current, or of the two around a sample at zero."""
    current, voltage = sweep.current, sweep.voltage
    for index in range(1, len(current)):
        if current[index] == 0:
            left, right = index - 1, index + 1
            break
        if current[index - 1] < 0 < current[index]:
            left, right = index - 1, index
            break
    return (voltage[right] - voltage[left]) / (current[right] - current[left])


def turning_points(sweep, tolerance=TURN_TOLERANCE):
    """Local extremes of v(x) against current that v(x) leaves by more than the tolerance."""
    current, voltage = sweep.current, sweep.voltage
    points = []
    rising = None
    extreme = 0
    for index in range(1, len(voltage)):
        value = voltage[index]
        if rising is None:
            if abs(value - voltage[0]) > tolerance:
                rising = value > voltage[0]
                extreme = index
            continue
        if value > voltage[extreme] if rising else value < voltage[extreme]:
            extreme = index
        elif abs(value - voltage[extreme]) > tolerance:
            points.append((current[extreme], voltage[extreme]))
            rising = not rising
            extreme = index
    return points


def figures(up, down):
    slopes = {sweep.name: slope_at_zero(sweep) for sweep in (up, down)}
    negative = [slope for slope in slopes.values() if slope < 0]
    result = [("negative_at_zero", 1 if negative else 0)]
    notes = []
    if negative:
        result.append(("r_neg_kohm", max(negative) / 1e3))
    else:
        notes.append(f"no negative slope through zero current (up {slopes['up'] / 1e3:.4g} kOhm, "
                     f"down {slopes['down'] / 1e3:.4g} kOhm)")

    points = turning_points(up)
    for current, voltage in points:
        result += [("i_turn_ua", current * 1e6), ("v_turn_v", voltage)]
    if not points:
        notes.append("no turning points in the upward sweep")
    return result, notes


def measure(folder):
    record = read_record(folder)
    steps = int(record["steps"])
    up = read_sweep(folder, "up", steps, upward=True)
    down = read_sweep(folder, "down", steps, upward=False)
    result, notes = figures(up, down)
    for note in notes:
        print(note, file=sys.stderr)
    return result


if __name__ == "__main__":
    sys.exit(waveform.main(measure))
