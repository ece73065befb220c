import contextlib
import io
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "checks"))

import spec_rows  # noqa: E402

CASES = os.path.join("tests", "cases", "spec_rows")


def run(table, pending="pending", config="cell.toml"):
    out, err = io.StringIO(), io.StringIO()
    arguments = [os.path.join(CASES, config), "--table", os.path.join(CASES, table),
                 "--pending", os.path.join(CASES, pending), "--root", ROOT]
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = spec_rows.main(arguments)
    return code, out.getvalue(), err.getvalue()


def verdicts(text):
    return {line.split()[1]: line.split()[0] for line in text.splitlines() if not line.startswith("spec_rows")}


class SpecRows(unittest.TestCase):
    def setUp(self):
        self.directory = os.getcwd()
        os.chdir(ROOT)

    def tearDown(self):
        os.chdir(self.directory)

    def test_met(self):
        code, out, _ = run("met.md")
        self.assertEqual(code, 0)
        self.assertEqual(verdicts(out), {"rate": "pass", "area": "pass", "model_rate": "pass",
                                         "rate_sigma": "stretch", "startup_hot": "stretch"})

    def test_missed(self):
        code, out, _ = run("missed.md")
        self.assertEqual(code, 1)
        self.assertEqual(verdicts(out)["model_rate"], "MISS")
        self.assertIn("1 binding rows neither met nor open", out)

    def test_missed_pending(self):
        code, out, _ = run("missed.md", "pending_model")
        self.assertEqual((code, verdicts(out)["model_rate"]), (0, "open"))

    def test_pending_pattern(self):
        code, out, _ = run("missed.md", "pending_star")
        self.assertEqual((code, verdicts(out)["model_rate"]), (0, "open"))

    def test_pending_other_check(self):
        self.assertEqual(run("missed.md", "pending_other")[0], 1)

    def test_not_measured(self):
        code, out, _ = run("unmeasured.md")
        self.assertEqual((code, verdicts(out)["area"]), (1, "MISS"))

    def test_stretch_missed(self):
        self.assertEqual(verdicts(run("met.md")[1])["rate_sigma"], "stretch")

    def test_refused(self):
        for table, pending, config, says in (
            ("absent.md", "pending", "cell.toml", "no spec table"),
            ("garbled.md", "pending", "cell.toml", "unparsed table line"),
            ("noheader.md", "pending", "cell.toml", "no header"),
            ("extra.md", "pending", "cell.toml", "a row that the configuration does not"),
            ("short.md", "pending", "cell.toml", "no row area"),
            ("met.md", "pending_bare", "cell.toml", "without a reason"),
            ("met.md", "absent", "cell.toml", "no pending list"),
            ("met.md", "pending", "absent.toml", "no configuration"),
            ("met.md", "pending", "met.md", "garbled configuration"),
        ):
            with self.subTest(table=table, pending=pending, config=config):
                code, out, err = run(table, pending, config)
                self.assertEqual(code, 2)
                self.assertIn(says, err)
                self.assertEqual(out, "")


if __name__ == "__main__":
    unittest.main()
