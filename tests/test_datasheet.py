import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import datasheet  # noqa: E402
import startup  # noqa: E402
import waveform  # noqa: E402

CORNERS = ("tt", "ss_hot")


class Runs(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = self.scratch.name
        self.config = os.path.join(self.root, "corners.toml")
        with open(self.config, "w") as handle:
            for name, process, temp in (("tt", "tt", 27), ("ss_hot", "ss", 125)):
                handle.write(f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = 1.8\ntemp = {temp}\n\n')
        for corner in CORNERS:
            self.log("cell", "osc", corner, "rate_mhz = 71.5519\nidd_ua = 142.421\nswing_v = 1.8\nduty = 0.52\n")
            self.log("cell", "startup", corner, "cycles = 1\ndelay_ns = 3.2\nperiod_ns = 14\n")
            self.log("cell", "startup", f"{corner}_vdd_1.5", "cycles = 2\ndelay_ns = 20\nperiod_ns = 16\n")
            self.log("cell", "cap", corner, "X65 on x: l=12 w=12\nc_ff = 244.205\n", "command.log")
            self.log("cell", "iin_sweep", corner,
                     "rate_low_mhz = 39.08\nrate_mid_mhz = 71.55\nrate_high_mhz = 159.4\nrate_ratio = 4.079\n")
            self.write("cell", "iin_sweep", corner, "window.txt",
                       "low vdd 1.8 first 1e-6 stop 2e-6 current 5e-06\nmid vdd 1.8 first 1e-6 stop 2e-6 "
                       "current 1.5e-05\nhigh vdd 1.8 first 1e-6 stop 2e-6 current 5e-05\n")
            self.log("dc", "nic_dc", corner, "negative_at_zero = 1\nr_neg_kohm = -15.3122\ni_turn_ua = -9.36875\n"
                     "v_turn_v = 0.988428\ni_turn_ua = 8.43187\nv_turn_v = 0.754358\n")
            self.write("dc", "nic_dc", corner, "dc_up.txt",
                       " current v(x)\n -1e-05 0.9\n 0 0.85\n 1e-05 0.76\n")
            rates = "".join(f"rate_s{index}_mhz = {60 + index}\nvdd_s{index}_v = {1.38 + 0.12 * index:.2f}\n"
                            for index in range(1, 6))
            self.log("sweep", "vdd_sweep", corner,
                     rates + "rate_low_mhz = 61\nrate_high_mhz = 65\nslope_pct_per_v = 13.8\n")
        self.write("cell", "startup", "tt", "startup.txt",
                   " time v(out) i(vsup)\n 0 0 0\n 1e-07 0.2 0\n 2e-07 1.8 0\n 3e-07 0 0\n")
        self.write("cell", "startup", "tt", "window.txt", "startup vdd 1.8 first 5e-07 stop 6e-07 ramp 1.4e-07\n")

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, run, bench, corner, name, text):
        folder = os.path.join(self.root, run, "spec", bench, corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    def log(self, run, bench, corner, text, name="post.log"):
        self.write(run, bench, corner, name, text)

    def flat_startup(self, corner, stop_ns):
        """A startup run whose out stays at 0 V until stop_ns, logged by the real post as signoff logs it."""
        folder = os.path.join(self.root, "cell", "spec", "startup", corner)
        rows = "".join(f" {index * 1e-9:.6e} 0 -8.5e-05\n" for index in range(stop_ns + 1))
        self.write("cell", "startup", corner, "startup.txt", " time v(out) i(vsup)\n" + rows)
        self.write("cell", "startup", corner, "window.txt",
                   f"startup vdd 1.8 first 4.2e-07 stop {stop_ns * 1e-9:.6e} ramp 2.5e-08\n")
        log = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), \
                contextlib.redirect_stdout(log), contextlib.redirect_stderr(log):
            waveform.main(startup.measure)
        self.log("cell", "startup", corner, log.getvalue())

    def startup_columns(self, text, corner="ss_hot"):
        row = next(line.split() for line in text.splitlines() if line.startswith(corner) and "71.55" in line)
        return row[5:7]

    def run_main(self):
        out = os.path.join(self.root, "doc", "sheet.rst")
        os.makedirs(os.path.dirname(out), exist_ok=True)
        output, message = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
            code = datasheet.main(["--config", self.config, "--cell", os.path.join(self.root, "cell"),
                                   "--dc", os.path.join(self.root, "dc"), "--sweep", os.path.join(self.root, "sweep"),
                                   "--title", "nic_osc: datasheet", "--run", "a test run",
                                   "--out", out, "--plots", os.path.join(self.root, "doc", "plots")])
        text = ""
        if os.path.exists(out):
            with open(out) as handle:
                text = handle.read()
        return code, text, message.getvalue()

    def test_tables_and_plots(self):
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        lines = text.splitlines()
        self.assertEqual(lines[0], ".. generated by benches/datasheet.py (make datasheet) from a test run")
        row = next(line for line in lines if line.startswith("ss_hot") and "71.55" in line)
        self.assertEqual(row.split(), ["ss_hot", "71.55", "142.4", "1.8", "0.52", "1", "2", "244.2", "4.079"])
        turns = next(line for line in lines if line.startswith("tt") and "-15.31" in line)
        self.assertEqual(turns.split(), ["tt", "-15.31", "-9.369", "/", "0.9884", "8.432", "/", "0.7544", "61", "65", "13.8"])
        for name in ("dc", "supply", "iin", "startup"):
            path = os.path.join(self.root, "doc", "plots", f"sheet_{name}.png")
            self.assertGreater(os.path.getsize(path), 1000)
            self.assertIn(f"plots/sheet_{name}.png", text)

    def test_void_run_reads_void(self):
        self.log("cell", "osc", "ss_hot", "void: osc: out never passes both 10 % and 90 % of vdd\n")
        self.log("sweep", "vdd_sweep", "ss_hot", "void: s1: out never passes both 10 % and 90 % of vdd\n")
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        rows = [line.split() for line in text.splitlines() if line.startswith("ss_hot")]
        self.assertEqual(rows[0][1:5], ["void"] * 4)
        self.assertEqual(rows[1][-3:], ["void"] * 3)
        self.assertIn("Runs are void at ss_hot, and each plot leaves out", text)

    def test_resting_run_reads_rests(self):
        # as the startup post logs a cell that rests through 16 first windows
        self.log("cell", "startup", "ss_hot", "rest: out rests for 661 predicted cycles after the ramp\ncycles = 661\n")
        self.log("cell", "startup", "tt_vdd_1.5",
                 "rest: out rests for 662 predicted cycles after the ramp\ncycles = 662\n")
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        self.assertEqual(self.startup_columns(text), ["rests", "2"])
        self.assertEqual(self.startup_columns(text, "tt"), ["1", "rests"])
        self.assertIn("A start-up entry\nreads rests for a run in which the cell never starts within its window, "
                      "which holds at least\n32 predicted cycles after the supply ramp.", text)
        self.assertNotIn("Runs are void", text)

    def test_late_start_reads_count(self):
        self.log("cell", "startup", "ss_hot_vdd_1.5", "cycles = 20\ndelay_ns = 310\nperiod_ns = 15.4\n")
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        self.assertEqual(self.startup_columns(text), ["1", "20"])

    def test_count_of_a_whole_window_without_mark_reads_count(self):
        self.log("cell", "startup", "ss_hot", "cycles = 661\ndelay_ns = 9400\nperiod_ns = 14.2\n")
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        self.assertEqual(self.startup_columns(text), ["661", "2"])

    def test_rest_at_first_window_and_void_before(self):
        # a flat out that stops at its first window holds 32 predicted cycles and rests, 1 ns earlier it is void
        self.flat_startup("ss_hot", 420)
        self.flat_startup("ss_hot_vdd_1.5", 419)
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        self.assertEqual(self.startup_columns(text), ["rests", "void"])
        self.assertIn("Runs are void at ss_hot,", text)

    def test_rest_mark_against_other_count_fails(self):
        self.log("cell", "startup", "ss_hot", "rest: out rests for 661 predicted cycles after the ramp\ncycles = 662\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("marks a rest that does not match its cycles", message)

    def test_rest_mark_without_count_fails(self):
        self.log("cell", "startup", "ss_hot", "rest: out rests for 661 predicted cycles after the ramp\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("prints no figure", message)

    def test_garbled_startup_run_fails(self):
        self.log("cell", "startup", "tt", "rest: out rests for 661 predicted cycles after the ramp\ncycles = many\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("unreadable cycles", message)

    def test_missing_run_fails(self):
        os.remove(os.path.join(self.root, "cell", "spec", "startup", "ss_hot_vdd_1.5", "post.log"))
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("no run log", message)

    def test_garbled_figure_fails(self):
        self.log("cell", "osc", "tt", "rate_mhz = fast\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("unreadable rate_mhz", message)

    def test_figure_missing_from_a_run_fails(self):
        self.log("cell", "osc", "tt", "rate_mhz = 71.5519\nidd_ua = 142.421\nswing_v = 1.8\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("prints duty 0 times", message)

    def test_silent_run_fails(self):
        self.log("dc", "nic_dc", "tt", "\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("prints no figure", message)

    def test_first_and_last_turn_of_several(self):
        self.log("dc", "nic_dc", "tt", "negative_at_zero = 1\nr_neg_kohm = -15.35\ni_turn_ua = -13.41\nv_turn_v = 1.116\n"
                 "i_turn_ua = -13.04\nv_turn_v = 1.071\ni_turn_ua = -12.67\nv_turn_v = 1.119\n"
                 "i_turn_ua = 10.99\nv_turn_v = 0.6148\n")
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        row = next(line.split() for line in text.splitlines() if line.startswith("tt") and "-15.35" in line)
        self.assertEqual(row[1:8], ["-15.35", "-13.41", "/", "1.116", "10.99", "/", "0.6148"])

    def test_no_negative_slope_reads_none(self):
        self.log("dc", "nic_dc", "tt", "negative_at_zero = 0\ni_turn_ua = 4.1\nv_turn_v = 0.8\n")
        code, text, message = self.run_main()
        self.assertEqual(code, 0, message)
        row = next(line.split() for line in text.splitlines() if line.startswith("tt") and "4.1" in line)
        self.assertEqual(row[1:6], ["none", "4.1", "/", "0.8", "none"])


if __name__ == "__main__":
    unittest.main()
