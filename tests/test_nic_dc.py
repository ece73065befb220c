import contextlib
import io
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import config  # noqa: E402
import nic_dc  # noqa: E402
import waveform  # noqa: E402

STEPS = 480
SPAN = 90e-6
STEP = 2 * SPAN / STEPS


def grid(steps=STEPS, offset=0.0, low=-SPAN, high=SPAN):
    return [low + (high - low) * index / steps + offset for index in range(steps + 1)]


def s_curve(slope=-16e3, low=-9e-6, high=8.625e-6, centre=0.0, level=0.875, outer=2e3):
    """v(x) against current: outer branches of slope outer, a middle one of slope slope from low to high."""
    def middle(current):
        return level + slope * (current - centre)

    def curve(current):
        if current < low:
            return middle(low) + outer * (current - low)
        if current > high:
            return middle(high) + outer * (current - high)
        return middle(current)
    return curve


def write_record(folder, steps=STEPS, points=None, text=None):
    points = 2 * steps + 1 if points is None else points
    if text is None:
        text = f"nic_dc vdd 1.8 iin_nom 1.5E-05 steps {steps} points {points}\n"
    with open(os.path.join(folder, "sweep.txt"), "w") as handle:
        handle.write(text)


def write_sweep(folder, name, current, voltage, rows=None, header=" current           v(x)"):
    if rows is None:
        rows = [f"{value: .10e} {level: .10e} " for value, level in zip(current, voltage)]
    with open(os.path.join(folder, f"dc_{name}.txt"), "w") as handle:
        handle.write(header + "\n")
        handle.write("\n".join(rows) + "\n")


def write_run(folder, up_curve, down_curve=None, current=None):
    current = grid() if current is None else current
    down_curve = up_curve if down_curve is None else down_curve
    write_record(folder, steps=len(current) - 1)
    write_sweep(folder, "up", current, [up_curve(value) for value in current])
    falling = current[::-1]
    write_sweep(folder, "down", falling, [down_curve(value) for value in falling])


def rows(current, curve):
    return [f"{value: .10e} {curve(value): .10e} " for value in current]


class Folder(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def fresh(self):
        self.tearDown()
        self.setUp()

    def run_post(self):
        output, message = io.StringIO(), io.StringIO()
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.folder
        try:
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
                code = waveform.main(nic_dc.measure)
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved
        return code, output.getvalue(), message.getvalue()

    def figures(self):
        """Printed figures by name, in order, and the message."""
        code, output, message = self.run_post()
        self.assertEqual(code, 0, message)
        values = {}
        for line in output.splitlines():
            name, _, value = line.partition(" = ")
            values.setdefault(name, []).append(float(value))
        return values, message

    def assertVoid(self, words):
        code, output, message = self.run_post()
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn(words, message)


class CurveTest(Folder):
    def test_s_curve(self):
        write_run(self.folder, s_curve())
        values, message = self.figures()
        self.assertEqual(values["negative_at_zero"], [1])
        self.assertEqual(len(values["r_neg_kohm"]), 1)
        self.assertAlmostEqual(values["r_neg_kohm"][0], -16.0, places=6)
        self.assertEqual(len(values["i_turn_ua"]), 2)
        self.assertAlmostEqual(values["i_turn_ua"][0], -9.0, places=6)
        self.assertAlmostEqual(values["i_turn_ua"][1], 8.625, places=6)
        self.assertAlmostEqual(values["v_turn_v"][0], 0.875 + 16e3 * 9e-6, places=6)
        self.assertAlmostEqual(values["v_turn_v"][1], 0.875 - 16e3 * 8.625e-6, places=6)
        self.assertEqual(message, "")

    def test_other_slope(self):
        # a third of the slope, so a wrong scale or sign shows
        write_run(self.folder, s_curve(slope=-5.3e3))
        values, _ = self.figures()
        self.assertAlmostEqual(values["r_neg_kohm"][0], -5.3, places=6)

    def test_turning_points_in_order(self):
        write_run(self.folder, s_curve())
        code, output, _ = self.run_post()
        self.assertEqual(code, 0)
        names = [line.partition(" = ")[0] for line in output.splitlines()]
        self.assertEqual(names, ["negative_at_zero", "r_neg_kohm",
                                 "i_turn_ua", "v_turn_v", "i_turn_ua", "v_turn_v"])

    def test_negative_region_at_positive_current(self):
        write_run(self.folder, s_curve(low=19.875e-6, high=39.75e-6, centre=30e-6))
        values, message = self.figures()
        self.assertEqual(values["negative_at_zero"], [0])
        self.assertNotIn("r_neg_kohm", values)
        self.assertIn("no negative slope through zero current", message)
        self.assertEqual(len(values["i_turn_ua"]), 2)
        self.assertAlmostEqual(values["i_turn_ua"][0], 19.875, places=6)
        self.assertAlmostEqual(values["i_turn_ua"][1], 39.75, places=6)

    def test_monotonic(self):
        write_run(self.folder, lambda current: 0.8 + 5e3 * current)
        values, message = self.figures()
        self.assertEqual(values, {"negative_at_zero": [0]})
        self.assertIn("no negative slope through zero current", message)
        self.assertIn("no turning points", message)

    def test_ripple_under_tolerance(self):
        # 0.4 mV of ripple turns a 0.375 mV rise per step back at every other step,
        # but by less than the 1 mV that a turning point must move
        current = grid()
        voltage = [0.8 + 1e3 * value + (0.2e-3 if index % 2 else -0.2e-3) for index, value in enumerate(current)]
        write_record(self.folder)
        write_sweep(self.folder, "up", current, voltage)
        write_sweep(self.folder, "down", current[::-1], voltage[::-1])
        values, _ = self.figures()
        self.assertNotIn("i_turn_ua", values)

    def test_sweeps_disagree(self):
        steep, shallow = s_curve(slope=-16e3), s_curve(slope=-8e3)
        for up, down in ((steep, shallow), (shallow, steep)):
            with self.subTest(up_slope=up(1e-6) - up(0)):
                self.fresh()
                write_run(self.folder, up, down)
                values, _ = self.figures()
                self.assertEqual(values["negative_at_zero"], [1])
                self.assertAlmostEqual(values["r_neg_kohm"][0], -8.0, places=6)

    def test_one_sweep_negative(self):
        working, moved = s_curve(), s_curve(low=20e-6, high=40e-6, centre=30e-6)
        for up, down in ((working, moved), (moved, working)):
            with self.subTest(up_negative=up is working):
                self.fresh()
                write_run(self.folder, up, down)
                values, _ = self.figures()
                self.assertEqual(values["negative_at_zero"], [1])
                self.assertAlmostEqual(values["r_neg_kohm"][0], -16.0, places=6)

    def test_turning_points_from_upward_sweep(self):
        write_run(self.folder, s_curve(), s_curve(low=-12e-6, high=6e-6))
        values, _ = self.figures()
        self.assertAlmostEqual(values["i_turn_ua"][0], -9.0, places=6)
        self.assertAlmostEqual(values["i_turn_ua"][1], 8.625, places=6)


class ZeroSegmentTest(Folder):
    # -16 kOhm below zero current and -8 kOhm above it, so the segment taken shows in the figure
    @staticmethod
    def kinked(current):
        return 0.875 - (16e3 if current < 0 else 8e3) * current

    def test_sample_just_past_zero(self):
        write_run(self.folder, self.kinked, current=grid(offset=1e-12))
        values, _ = self.figures()
        self.assertAlmostEqual(values["r_neg_kohm"][0], -16.0, delta=1e-3)

    def test_sample_just_before_zero(self):
        write_run(self.folder, self.kinked, current=grid(offset=-1e-12))
        values, _ = self.figures()
        self.assertAlmostEqual(values["r_neg_kohm"][0], -8.0, delta=1e-3)

    def test_sample_at_zero(self):
        current = grid()
        self.assertEqual(current[STEPS // 2], 0.0)
        write_run(self.folder, self.kinked, current=current)
        values, _ = self.figures()
        self.assertAlmostEqual(values["r_neg_kohm"][0], -12.0, places=6)

    def test_positive_just_past_zero(self):
        # the negative segment ends a step before zero
        curve = s_curve(low=-20e-6, high=-STEP, centre=-10e-6)
        write_run(self.folder, curve, current=grid(offset=1e-12))
        values, _ = self.figures()
        self.assertEqual(values["negative_at_zero"], [0])


class InputTest(Folder):
    def setUp(self):
        super().setUp()
        write_run(self.folder, s_curve())

    def remove(self, name):
        os.remove(os.path.join(self.folder, name))

    def test_missing_up(self):
        self.remove("dc_up.txt")
        self.assertVoid("no up sweep")

    def test_missing_down(self):
        self.remove("dc_down.txt")
        self.assertVoid("no down sweep")

    def test_missing_record(self):
        self.remove("sweep.txt")
        self.assertVoid("no sweep record")

    def test_garbled_record(self):
        write_record(self.folder, text="nic_dc vdd 1.8 iin_nom\n")
        self.assertVoid("garbled sweep record")

    def test_record_lacks_steps(self):
        write_record(self.folder, text="nic_dc vdd 1.8 iin_nom 1.5E-05 points 961\n")
        self.assertVoid("lacks steps")

    def test_points_short_of_sweep(self):
        write_record(self.folder, points=2 * STEPS)
        self.assertVoid("960 points, 961 expected")

    def test_wrong_columns(self):
        current = grid()
        write_sweep(self.folder, "up", current, [0.8] * len(current), header=" v-sweep           v(x)")
        self.assertVoid("unexpected columns")

    def test_garbled_line(self):
        lines = rows(grid(), s_curve())
        lines[100] = lines[100].split()[0] + " 0.9x1"
        write_sweep(self.folder, "up", None, None, rows=lines)
        self.assertVoid("unreadable number '0.9x1'")

    def test_short_row(self):
        lines = rows(grid(), s_curve())
        lines[100] = lines[100].split()[0]
        write_sweep(self.folder, "up", None, None, rows=lines)
        self.assertVoid("garbled row")

    def test_short_file(self):
        current = grid()[:-40]
        write_sweep(self.folder, "up", None, None, rows=rows(current, s_curve()))
        self.assertVoid("441 points, 481 expected")

    def test_current_turns_back(self):
        current = grid()
        current[200], current[201] = current[201], current[200]
        write_sweep(self.folder, "up", None, None, rows=rows(current, s_curve()))
        self.assertVoid("turns back")

    def test_down_sweep_rising(self):
        current = grid()
        write_sweep(self.folder, "down", None, None, rows=rows(current, s_curve()))
        self.assertVoid("the current of the down sweep turns back")

    def test_not_reaching_zero(self):
        for name, current in (("up", grid(low=1e-6)), ("up", grid(high=-1e-6)),
                              ("down", grid(low=1e-6)[::-1]), ("up", grid(low=0.0))):
            with self.subTest(name=name, low=current[0]):
                self.fresh()
                write_run(self.folder, s_curve())
                write_sweep(self.folder, name, None, None, rows=rows(current, s_curve()))
                self.assertVoid(f"the {name} sweep runs from")

    def test_not_finite(self):
        for column, text in ((1, "nan"), (1, "inf"), (0, "-inf"), (1, "NaN")):
            with self.subTest(column=column, text=text):
                self.fresh()
                write_run(self.folder, s_curve())
                lines = rows(grid(), s_curve())
                words = lines[240].split()
                words[column] = text
                lines[240] = " ".join(words)
                write_sweep(self.folder, "up", None, None, rows=lines)
                self.assertVoid("non-finite number")


class ScriptTest(Folder):
    def script(self):
        environment = dict(os.environ, SIGNOFF_DIR=self.folder)
        return subprocess.run([sys.executable, os.path.join("benches", "nic_dc.py")], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)

    def test_as_post(self):
        write_run(self.folder, s_curve())
        result = self.script()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("r_neg_kohm = -16\n", result.stdout)

    def test_fails_as_post(self):
        result = self.script()
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("no sweep record", result.stderr)


class BenchTest(unittest.TestCase):
    def test_deck_steps(self):
        with open(os.path.join(ROOT, "benches", "sky130", "nic_dc.sp")) as handle:
            lines = handle.read().splitlines()
        self.assertEqual(lines[0], "nic_osc DC characteristic at x")
        steps = [line for line in lines if line.startswith(".param steps=")]
        self.assertEqual(len(steps), 1)
        self.assertGreaterEqual(int(steps[0].partition("=")[2]), 480)
        self.assertIn("set num_threads=1", lines)

    def test_crossing_corners(self):
        signoff = config.corners(os.path.join(ROOT, "signoff", "nic_osc_sky130.toml"))
        for name in ("dc_sky130.toml", "sweep_sky130.toml"):
            study = {corner["name"]: corner for corner in config.corners(os.path.join(ROOT, "benches", name))}
            for corner in signoff:
                with self.subTest(study=name, corner=corner["name"]):
                    self.assertEqual(study.get(corner["name"]), corner)
            self.assertEqual(len(study), len(signoff), name)


if __name__ == "__main__":
    unittest.main()
