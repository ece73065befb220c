import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import figure  # noqa: E402


class FigureTest(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = self.temporary.name

    def tearDown(self):
        self.temporary.cleanup()

    def log(self, text):
        with open(os.path.join(self.folder, "post.log"), "w") as handle:
            handle.write(text)

    def run_main(self, name, *arguments, folders=None):
        output, message = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
            code = figure.main([name, *(folders or [self.folder]), *arguments])
        return code, output.getvalue(), message.getvalue()

    def corner(self, name, text):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder)
        if text is not None:
            with open(os.path.join(folder, "post.log"), "w") as handle:
                handle.write(text)
        return folder

    def test_reads(self):
        self.log("no prediction errors: another input current\nrate_mhz = 26.5025\nidd_ua = 54.499\n")
        where = os.path.basename(self.folder)
        self.assertEqual(self.run_main("rate_mhz"), (0, f"{where}: rate_mhz = 26.5025\n", ""))
        self.assertEqual(figure.read(self.folder, "idd_ua"), 54.499)

    def test_min(self):
        self.log("rate_mhz = 26.5025\n")
        self.assertEqual(self.run_main("rate_mhz", "--min", "26.5")[0], 0)
        self.assertEqual(self.run_main("rate_mhz", "--min", "26.51")[0], 1)

    def test_max(self):
        self.log("negative_at_zero = 1\n")
        self.assertEqual(self.run_main("negative_at_zero", "--max", "0")[0], 1)
        self.assertEqual(self.run_main("negative_at_zero", "--max", "1")[0], 0)

    def test_one_bad_folder(self):
        good = self.corner("tt", "negative_at_zero = 0\n")
        for bad in (self.corner("ss_hot", "negative_at_zero = 1\n"), self.corner("ff_hot", "void: dead\n"),
                    self.corner("ff_cold", None)):
            for folders in ([good, bad], [bad, good]):
                with self.subTest(bad=bad, first=folders[0]):
                    code, output, message = self.run_main("negative_at_zero", "--max", "0", folders=folders)
                    self.assertEqual(code, 1)
                    self.assertIn("tt: negative_at_zero = 0", output)
                    self.assertIn(os.path.basename(bad), message)

    def test_void(self):
        self.log("void: osc: out never passes both 10 % and 90 % of vdd\n")
        code, output, message = self.run_main("rate_mhz")
        self.assertEqual((code, output), (1, ""))
        self.assertIn("void", message)

    def test_void_after_figures(self):
        self.log("rate_mhz = 26.5\nvoid: late failure\n")
        self.assertEqual(self.run_main("rate_mhz")[0], 1)

    def test_missing_log(self):
        code, output, message = self.run_main("rate_mhz")
        self.assertEqual((code, output), (1, ""))
        self.assertIn("no post.log", message)

    def test_absent_name(self):
        self.log("idd_ua = 54.499\n")
        self.assertEqual(self.run_main("rate_mhz")[0], 1)

    def test_twice(self):
        self.log("rate_mhz = 26.5\nrate_mhz = 27.5\n")
        self.assertEqual(self.run_main("rate_mhz")[0], 1)

    def test_garbled(self):
        for text in ("rate_mhz = 2x.5\n", "rate_mhz = nan\n"):
            with self.subTest(text=text):
                self.log(text)
                self.assertEqual(self.run_main("rate_mhz")[0], 1)


if __name__ == "__main__":
    unittest.main()
