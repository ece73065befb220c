import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import nic_dc_ramp  # noqa: E402
import waveform  # noqa: E402

IIN = 10e-6
HALF = 1e-6
STEP = 1e-9


def moments(end=2 * HALF):
    return [index * STEP for index in range(int(round(end / STEP)) + 1)]


def peak(centre, height=1.0, curvature=1e9):
    return lambda current: height - curvature * (current - centre) ** 2


class Ramp(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def record(self, text=f"nic_dc_ramp vdd 1.8 iin_nom {IIN} half {HALF}\n"):
        with open(os.path.join(self.folder, "ramp_record.txt"), "w") as handle:
            handle.write(text)

    def waveform(self, curve, times=None, header=" time v(x)", rows=None):
        times = moments() if times is None else times
        if rows is None:
            rows = [f" {moment:.10e}  {curve(nic_dc_ramp.forced(moment, IIN, HALF)):.10e}" for moment in times]
        with open(os.path.join(self.folder, "ramp.txt"), "w") as handle:
            handle.write(header + "\n" + "\n".join(rows) + "\n")

    def run_post(self):
        output, message = io.StringIO(), io.StringIO()
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = self.folder
        try:
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
                code = waveform.main(nic_dc_ramp.measure)
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved
        return code, output.getvalue(), message.getvalue()

    def figures(self):
        code, output, message = self.run_post()
        self.assertEqual(code, 0, message)
        return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}

    def assertVoid(self, words):
        code, output, message = self.run_post()
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn(words, message)

    def test_forced_current_by_hand(self):
        # -60 uA at 0, +60 uA at the top, 0 at a quarter and three quarters of the run
        self.assertAlmostEqual(nic_dc_ramp.forced(0.0, IIN, HALF), -60e-6)
        self.assertAlmostEqual(nic_dc_ramp.forced(HALF, IIN, HALF), 60e-6)
        self.assertAlmostEqual(nic_dc_ramp.forced(0.5 * HALF, IIN, HALF), 0.0)
        self.assertAlmostEqual(nic_dc_ramp.forced(1.5 * HALF, IIN, HALF), 0.0)

    def test_turn_at_minus_four(self):
        # the ramp passes -4 uA at 0.4667 us, in steps of 0.12 uA
        self.record()
        self.waveform(peak(-4e-6))
        values = self.figures()
        self.assertAlmostEqual(values["i_turn_ramp_ua"], -4.0, delta=0.13)
        self.assertAlmostEqual(values["v_turn_ramp_v"], 1.0, places=4)

    def test_first_turn_taken_before_a_higher_one(self):
        def curve(current):
            return max(peak(-4e-6, 1.0, 1e10)(current), peak(5e-6, 1.2, 1e10)(current))
        self.record()
        self.waveform(curve)
        self.assertAlmostEqual(self.figures()["i_turn_ramp_ua"], -4.0, delta=0.13)

    def test_downward_half_ignored(self):
        # a turn only on the way back is not the upward ramp's
        def curve(current):
            return 0.8 + 1e3 * current
        times = moments()
        rows = []
        for moment in times:
            level = curve(nic_dc_ramp.forced(moment, IIN, HALF))
            if moment > 1.01 * HALF:
                level = peak(20e-6)(nic_dc_ramp.forced(moment, IIN, HALF))
            rows.append(f" {moment:.10e}  {level:.10e}")
        self.record()
        self.waveform(None, rows=rows)
        self.assertVoid("no turning point on the upward ramp")

    def test_monotonic_fails(self):
        self.record()
        self.waveform(lambda current: 0.8 + 1e3 * current)
        self.assertVoid("no turning point on the upward ramp")

    def test_short_of_zero_fails(self):
        self.record()
        self.waveform(peak(-50e-6), times=moments(0.4 * HALF))
        self.assertVoid("does not hold the upward ramp across zero current")

    def test_missing_record(self):
        self.waveform(peak(-4e-6))
        self.assertVoid("no ramp record")

    def test_garbled_record(self):
        self.record("nic_dc_ramp vdd 1.8 iin_nom\n")
        self.waveform(peak(-4e-6))
        self.assertVoid("garbled ramp record")

    def test_record_lacks_half(self):
        self.record(f"nic_dc_ramp vdd 1.8 iin_nom {IIN}\n")
        self.waveform(peak(-4e-6))
        self.assertVoid("ramp record lacks half")

    def test_missing_waveform(self):
        self.record()
        self.assertVoid("no ramp waveform")

    def test_wrong_columns(self):
        self.record()
        self.waveform(peak(-4e-6), header=" time v(y)")
        self.assertVoid("unexpected columns")

    def test_garbled_row(self):
        self.record()
        self.waveform(None, rows=[" 0.0 0.8", " 1e-9"])
        self.assertVoid("garbled row")


if __name__ == "__main__":
    unittest.main()
