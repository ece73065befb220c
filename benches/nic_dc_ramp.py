import os
import sys

import nic_dc
import waveform

COLUMNS = ["time", "v(x)"]


def read_record(folder):
    keys = ("vdd", "iin_nom", "half")
    fields = nic_dc.read_fields(os.path.join(folder, "ramp_record.txt"), "nic_dc_ramp", "ramp record", keys)
    for key in keys:
        if not fields[key] > 0:
            raise waveform.Void(f"ramp record gives {key} = {fields[key]:g}")
    return fields


def forced(time, iin, half):
    """The deck's current into x: -6 iin to 6 iin over the first half, and back."""
    if time <= half:
        return iin * (-6 + 12 * time / half)
    return iin * (6 - 12 * (time - half) / half)


def read_upward(folder, record):
    path = os.path.join(folder, "ramp.txt")
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise waveform.Void(f"no ramp waveform: {error}")
    if header != COLUMNS:
        raise waveform.Void(f"unexpected columns in {path}: {' '.join(header)}")

    current, voltage = [], []
    for row in rows:
        if len(row) != 2:
            raise waveform.Void(f"garbled row in {path}: {' '.join(row)}")
        time = waveform.number(row[0], path)
        if time > record["half"]:
            break
        value = forced(time, record["iin_nom"], record["half"])
        if current and value <= current[-1]:
            continue
        current.append(value)
        voltage.append(waveform.number(row[1], path))
    if len(current) < 2 or not current[0] < 0 < current[-1]:
        raise waveform.Void(f"{path} does not hold the upward ramp across zero current")
    return nic_dc.Sweep("ramp", current, voltage)


def measure(folder):
    record = read_record(folder)
    points = nic_dc.turning_points(read_upward(folder, record))
    if not points:
        raise waveform.Void("no turning point on the upward ramp")
    current, voltage = points[0]
    return [("i_turn_ramp_ua", current * 1e6), ("v_turn_ramp_v", voltage)]


if __name__ == "__main__":
    sys.exit(waveform.main(measure))
