import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "rings")
GENERATED = tempfile.TemporaryDirectory()
CHECK = os.path.join(ROOT, "checks", "rings.py")
sys.path.insert(0, os.path.join(ROOT, "checks"))
sys.path.insert(0, CASES)

import make_cases  # noqa: E402
import rings  # noqa: E402

KITS = ["sky130", "sg13g2"]
WELL = "(0.000 0.000 6.000 5.000 um)"
NFET = "(10.000 1.600 12.000 3.400 um)"
CORE = "(2.000 1.600 12.000 3.400 um)"

# the ring each case leaves out, None where every ring closes
MISSING = {
    "closed": None,
    "well_gap_wide": f"missing: n-well 1 n ring {WELL}",
    "well_gap_at_rule": None,
    "nfet_gap_wide": f"missing: nfet group 1 p ring {NFET}",
    "nfet_gap_at_rule": None,
    "well_no_ring": f"missing: n-well 1 n ring {WELL}",
    "nfet_no_ring": f"missing: nfet group 1 p ring {NFET}",
    "well_ring_uncontacted": f"missing: n-well 1 n ring {WELL}",
    "core_no_n": f"missing: core n ring {CORE}",
    "core_no_p": f"missing: core p ring {CORE}",
    "core_swapped": f"missing: core n ring {CORE}",
}

CLOSED = {
    f"ring n-well 1 {WELL}: closed n ring",
    f"ring nfet group 1 {NFET}: closed p ring",
    f"ring core {CORE}: closed p ring",
    f"ring core {CORE}: closed n ring",
}


def run(kit, path, cell):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = rings.main(["--kit", kit, path, cell])
    return code, out.getvalue(), err.getvalue()


def setUpModule():
    make_cases.main(GENERATED.name)


def tearDownModule():
    GENERATED.cleanup()


def case(kit, name):
    return os.path.join(GENERATED.name, f"{kit}_{name}.gds")


class Cases(unittest.TestCase):
    def test_every_case_on_both_kits(self):
        for kit in KITS:
            for name, missing in MISSING.items():
                with self.subTest(kit=kit, case=name):
                    code, out, err = run(kit, case(kit, name), name)
                    lines = out.splitlines()
                    self.assertEqual(err, "")
                    if missing is None:
                        self.assertEqual(code, 0)
                        self.assertEqual(set(lines[:-1]), CLOSED)
                        self.assertTrue(lines[-1].endswith("4 closed, 0 missing, pass"), lines[-1])
                    else:
                        self.assertEqual(code, 1)
                        self.assertEqual([line for line in lines if line.startswith("missing")],
                                         [line for line in lines if line.startswith(missing)])
                        self.assertEqual(len([line for line in lines if line.startswith(missing)]), 1)
                        self.assertTrue(lines[-1].endswith("3 closed, 1 missing, fail"), lines[-1])

    def test_gap_reasons(self):
        for kit, gap in (("sky130", "0.27"), ("sg13g2", "0.21")):
            _, out, _ = run(kit, case(kit, "well_gap_wide"), "well_gap_wide")
            self.assertIn(f"n taps leave a gap over {gap} um", out)
            _, out, _ = run(kit, case(kit, "well_ring_uncontacted"), "well_ring_uncontacted")
            self.assertIn("no contacted n tap in the well", out)
            _, out, _ = run(kit, case(kit, "core_swapped"), "core_swapped")
            self.assertIn("the n ring lies inside the p ring", out)

    def test_other_kits_layers_fail(self):
        code, _, err = run("sg13g2", case("sky130", "closed"), "closed")
        self.assertEqual(code, 2)
        self.assertIn("no device diffusion on the sg13g2 layers", err)


class Inputs(unittest.TestCase):
    def test_missing_gds_fails(self):
        code, out, err = run("sky130", os.path.join(GENERATED.name, "absent.gds"), "closed")
        self.assertEqual(code, 2)
        self.assertEqual(out, "")
        self.assertIn("no GDS file", err)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "empty.gds")
            open(path, "wb").close()
            code, _, err = run("sky130", path, "closed")
        self.assertEqual(code, 2)
        self.assertIn("is empty", err)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(path, "wb") as handle:
                handle.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
            code, _, err = run("sky130", path, "closed")
        self.assertEqual(code, 2)
        self.assertIn("not a readable GDS file", err)

    def test_cell_without_shapes_fails(self):
        code, _, err = run("sky130", os.path.join(GENERATED.name, "empty.gds"), "empty")
        self.assertEqual(code, 2)
        self.assertIn("holds no device diffusion", err)

    def test_unknown_kit_fails(self):
        code, out, err = run("nokit", case("sky130", "closed"), "closed")
        self.assertEqual(code, 2)
        self.assertEqual(out, "")
        self.assertIn("unknown kit nokit", err)

    def test_cell_not_in_file_fails(self):
        code, out, err = run("sky130", case("sky130", "closed"), "nic_osc")
        self.assertEqual(code, 2)
        self.assertEqual(out, "")
        self.assertIn("cell nic_osc is not in", err)

    def test_command_line_exit_codes(self):
        for arguments, expected in (([case("sg13g2", "closed"), "closed"], 0),
                                    ([case("sg13g2", "core_no_n"), "core_no_n"], 1),
                                    ([os.path.join(GENERATED.name, "absent.gds"), "closed"], 2)):
            with self.subTest(arguments=arguments):
                done = subprocess.run([sys.executable, CHECK, "--kit", "sg13g2", *arguments],
                                      capture_output=True, text=True, timeout=60)
                self.assertEqual(done.returncode, expected, done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
