import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import agree  # noqa: E402


class AgreeTest(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.sweep = self.run_folder("sweep")
        self.osc = self.run_folder("osc")

    def tearDown(self):
        self.temporary.cleanup()

    def run_folder(self, name):
        folder = os.path.join(self.temporary.name, name)
        os.makedirs(folder)
        return folder

    def log(self, folder, text):
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(text)

    def run_main(self, within="2"):
        output, message = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
            code = agree.main(["rate_low_mhz", self.sweep, "rate_mhz", self.osc, "--within", within])
        return code, output.getvalue(), message.getvalue()

    def test_just_within(self):
        # 1.99 % of 100
        self.log(self.sweep, "rate_low_mhz = 101.99\n")
        self.log(self.osc, "rate_mhz = 100\n")
        self.assertEqual(self.run_main()[0], 0)

    def test_just_past_both_senses(self):
        for value in ("102.01", "97.99"):
            with self.subTest(value=value):
                self.log(self.sweep, f"rate_low_mhz = {value}\n")
                self.log(self.osc, "rate_mhz = 100\n")
                code, _, message = self.run_main()
                self.assertEqual(code, 1)
                self.assertIn("over 2 %", message)

    def test_reference_is_the_second_run(self):
        # 2 of 100 is within 2 %, 2 of 98 is not
        self.log(self.sweep, "rate_low_mhz = 98\n")
        self.log(self.osc, "rate_mhz = 100\n")
        self.assertEqual(self.run_main()[0], 0)
        self.log(self.sweep, "rate_low_mhz = 100\n")
        self.log(self.osc, "rate_mhz = 98\n")
        self.assertEqual(self.run_main()[0], 1)

    def test_void_run_fails(self):
        self.log(self.sweep, "void: s1: out never passes both 10 % and 90 % of vdd\n")
        self.log(self.osc, "rate_mhz = 100\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("void", message)

    def test_missing_log_fails(self):
        self.log(self.sweep, "rate_low_mhz = 100\n")
        code, _, message = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("no post.log", message)

    def test_garbled_value_fails(self):
        self.log(self.sweep, "rate_low_mhz = fast\n")
        self.log(self.osc, "rate_mhz = 100\n")
        self.assertEqual(self.run_main()[0], 1)

    def test_reference_printed_by_its_deck(self):
        self.log(self.sweep, "rate_low_mhz = 100.5\n")
        with open(os.path.join(self.osc, "run.log"), "w") as handle:
            handle.write("Note: no compatibility mode selected!\n\nrate_mhz = 100\n")
        output, message = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
            code = agree.main(["rate_low_mhz", self.sweep, "rate_mhz", self.osc, "--within", "1",
                               "--reference-log", "run.log"])
        self.assertEqual(code, 0, message.getvalue())
        self.assertEqual(self.run_main()[0], 1)

    def test_zero_reference_fails(self):
        self.log(self.sweep, "rate_low_mhz = 0\n")
        self.log(self.osc, "rate_mhz = 0\n")
        self.assertEqual(self.run_main()[0], 1)



class OccurrenceTest(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.ramp = os.path.join(self.temporary.name, "ramp")
        self.dc = os.path.join(self.temporary.name, "dc")
        os.makedirs(self.ramp)
        os.makedirs(self.dc)

    def tearDown(self):
        self.temporary.cleanup()

    def log(self, folder, text):
        with open(os.path.join(folder, "post.log"), "w") as handle:
            handle.write(text)

    def run_main(self, index):
        output, message = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
            code = agree.main(["i_turn_ramp_ua", self.ramp, "i_turn_ua", self.dc, "--within", "10",
                               "--occurrence", str(index)])
        return code, output.getvalue(), message.getvalue()

    def test_first_and_second_turn(self):
        self.log(self.dc, "i_turn_ua = -9.37\nv_turn_v = 0.988\ni_turn_ua = 8.43\nv_turn_v = 0.754\n")
        self.log(self.ramp, "i_turn_ramp_ua = -9.06\n")
        self.assertEqual(self.run_main(1)[0], 0)
        self.assertEqual(self.run_main(2)[0], 1)
        self.log(self.ramp, "i_turn_ramp_ua = 8.6\n")
        self.assertEqual(self.run_main(1)[0], 1)
        self.assertEqual(self.run_main(2)[0], 0)

    def test_swapped_sign_fails(self):
        self.log(self.dc, "i_turn_ua = -9.37\n")
        self.log(self.ramp, "i_turn_ramp_ua = 9.37\n")
        code, _, message = self.run_main(1)
        self.assertEqual(code, 1)
        self.assertIn("200 %", message)

    def test_missing_occurrence_fails(self):
        self.log(self.dc, "i_turn_ua = -9.37\n")
        self.log(self.ramp, "i_turn_ramp_ua = -9.06\n")
        code, _, message = self.run_main(2)
        self.assertEqual(code, 1)
        self.assertIn("1 times, not 2", message)


if __name__ == "__main__":
    unittest.main()
