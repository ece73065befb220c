import contextlib
import io
import os
import sys
import tempfile
import unittest
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import accuracy  # noqa: E402
import waveform  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "accuracy")
PREDICTION = os.path.join(CASES, "nic_osc.pred")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


def target(name="sky130_60mhz_210ff", kit="sky130", options=(), extract=False):
    return {"id": name, "kit": kit, "rate": 60e6, "cap": 210e-15, "options": list(options), "extract": extract}


def result(rate_error, idd_error, kit="sky130", options=(), name="t", void=None):
    entry = accuracy.blank(target(name, kit, options))
    entry["exit"] = 0
    entry["schematic"] = {"rate_mhz": 70.0, "idd_ua": 100.0, "rate_error": rate_error, "idd_error": idd_error}
    entry["void"] = void
    return entry


class SignedError(unittest.TestCase):
    def test_prediction_below_simulation(self):
        self.assertEqual(round(accuracy.signed_error(57.66, 70.17), 2), -17.83)

    def test_prediction_above_simulation(self):
        self.assertEqual(round(accuracy.signed_error(150.0, 132.21), 2), 13.46)

    def test_no_simulated_figure(self):
        with self.assertRaises(waveform.Void):
            accuracy.signed_error(57.66, 0.0)


class Bars(unittest.TestCase):
    def test_just_past_and_inside_25(self):
        self.assertFalse(accuracy.within(result(25.01, 0.0), "schematic", 25))
        self.assertTrue(accuracy.within(result(24.99, 0.0), "schematic", 25))
        self.assertFalse(accuracy.within(result(0.0, -25.01), "schematic", 25))
        self.assertTrue(accuracy.within(result(0.0, -24.99), "schematic", 25))

    def test_just_past_and_inside_10(self):
        self.assertFalse(accuracy.within(result(-10.01, 0.0), "schematic", 10))
        self.assertTrue(accuracy.within(result(-9.99, 0.0), "schematic", 10))
        self.assertFalse(accuracy.within(result(0.0, 10.01), "schematic", 10))
        self.assertTrue(accuracy.within(result(0.0, 9.99), "schematic", 10))

    def test_both_figures_must_hold(self):
        self.assertFalse(accuracy.within(result(5.0, 30.0), "schematic", 25))
        self.assertFalse(accuracy.within(result(-30.0, 5.0), "schematic", 25))

    def test_void_is_never_within(self):
        self.assertFalse(accuracy.within(result(0.0, 0.0, void="no prediction"), "schematic", 25))

    def test_no_extracted_run_is_not_within(self):
        self.assertFalse(accuracy.within(result(0.0, 0.0), "extracted", 25))


class Counts(unittest.TestCase):
    def results(self):
        return [
            result(-17.83, -6.04, name="a"),
            result(24.99, 9.99, name="b"),
            result(25.01, 1.0, name="c"),
            result(-9.99, -9.99, kit="sg13g2", name="d"),
            result(1.0, 1.0, kit="sg13g2", options=["--body", "gate"], name="e"),
            result(1.0, 1.0, kit="sg13g2", options=["--body", "gate"], name="f", void="rodnic exited with 2"),
        ]

    def test_counts_per_kit_and_option_set(self):
        found = accuracy.counts(self.results())
        self.assertEqual(found[("sky130", "-", "schematic")], {"targets": 3, "void": 0, 25: 2, 10: 0})
        self.assertEqual(found[("sg13g2", "-", "schematic")], {"targets": 1, "void": 0, 25: 1, 10: 1})
        self.assertEqual(found[("sg13g2", "--body gate", "schematic")], {"targets": 2, "void": 1, 25: 1, 10: 1})
        self.assertEqual(len(found), 3)

    def test_same_counts_in_either_order(self):
        self.assertEqual(accuracy.counts(self.results()), accuracy.counts(list(reversed(self.results()))))

    def test_extracted_counted_apart(self):
        entry = result(-36.54, -3.72, name="x")
        entry["target"]["extract"] = True
        entry["extracted"] = {"rate_mhz": 75.46, "idd_ua": 110.26, "rate_error": -20.48, "idd_error": -8.22}
        found = accuracy.counts([entry])
        self.assertEqual(found[("sky130", "-", "schematic")], {"targets": 1, "void": 0, 25: 0, 10: 0})
        self.assertEqual(found[("sky130", "-", "extracted")], {"targets": 1, "void": 0, 25: 1, 10: 0})


class BenchOutput(unittest.TestCase):
    def test_printed_figures(self):
        figures = accuracy.bench_figures(text("osc_good.txt"))
        self.assertAlmostEqual(figures["rate_mhz"], 94.559)
        self.assertAlmostEqual(figures["idd_ua"], 105.11)

    def test_garbled_figure_is_void(self):
        with self.assertRaises(waveform.Void):
            accuracy.bench_figures(text("osc_garbled.txt"))

    def test_missing_line_is_void(self):
        with self.assertRaises(waveform.Void):
            accuracy.bench_figures(text("osc_missing.txt"))
        with self.assertRaises(waveform.Void):
            accuracy.bench_figures("")

    def test_void_run_gives_its_reason(self):
        with self.assertRaises(waveform.Void) as caught:
            accuracy.bench_figures(text("osc_void.txt"))
        self.assertIn("out never passes both 10 % and 90 % of vdd", str(caught.exception))
        self.assertNotIn("post.log", str(caught.exception))

    def test_two_lines_are_void(self):
        line = next(line for line in text("osc_good.txt").splitlines() if line.startswith("osc "))
        with self.assertRaises(waveform.Void):
            accuracy.bench_figures(text("osc_good.txt") + line + "\n")

    def test_other_corner_is_void(self):
        with self.assertRaises(waveform.Void):
            accuracy.bench_figures(text("osc_good.txt").replace("osc tt:", "osc ss_hot:"))

    def test_missing_current_is_void(self):
        with self.assertRaises(waveform.Void):
            accuracy.bench_figures(text("osc_good.txt").replace("idd_ua=", "iddq_ua="))

    def test_bench_input_against_prediction(self):
        predicted = {"rate_mhz": 60.01, "idd_ua": 101.2, "iin_ua": 14.22}
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "window.txt"), "w") as handle:
                handle.write("osc vdd 1.8 first 5.33244E-07 stop 5.33261E-07 iin 1.422E-05\n")
            accuracy.bench_input(folder, predicted)
            with self.assertRaises(waveform.Void):
                accuracy.bench_input(folder, dict(predicted, iin_ua=15.0))


class Judge(unittest.TestCase):
    def test_figures_and_signed_errors(self):
        entry = accuracy.judge(accuracy.blank(target()), PREDICTION, text("osc_good.txt"))
        self.assertIsNone(entry["void"])
        self.assertEqual(round(entry["schematic"]["rate_error"], 2), -15.38)
        self.assertEqual(round(entry["schematic"]["idd_error"], 2), -5.34)

    def test_prediction_without_schematic_figures_is_void(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "nic_osc.pred")
            with open(path, "w") as handle:
                handle.write("rate_mhz = 60.01\nidd_ua = 101.2\niin_ua = 14.22\n")
            entry = accuracy.judge(accuracy.blank(target()), path, text("osc_good.txt"))
        self.assert_void(entry)
        self.assertIn("lacks schematic_rate_mhz", entry["void"])

    def assert_void(self, entry):
        self.assertTrue(entry["void"])
        found = accuracy.counts([entry])[("sky130", "-", "schematic")]
        self.assertEqual(found, {"targets": 1, "void": 1, 25: 0, 10: 0})
        line = next(line for line in accuracy.report([entry]).splitlines() if line.startswith(entry["target"]["id"]))
        self.assertIn("void: ", line)

    def test_missing_prediction_is_void(self):
        entry = accuracy.judge(accuracy.blank(target()), case("absent/nic_osc.pred"), text("osc_good.txt"))
        self.assert_void(entry)
        self.assertIn("no prediction", entry["void"])

    def test_garbled_bench_output_is_void(self):
        self.assert_void(accuracy.judge(accuracy.blank(target()), PREDICTION, text("osc_garbled.txt")))

    def test_missing_bench_output_is_void(self):
        self.assert_void(accuracy.judge(accuracy.blank(target()), PREDICTION, text("osc_missing.txt")))

    def test_extracted_target_without_its_run_is_void(self):
        self.assert_void(accuracy.judge(accuracy.blank(target(extract=True)), PREDICTION, text("osc_good.txt")))

    def test_failed_extraction_keeps_its_reason_and_the_schematic_figures(self):
        entry = accuracy.blank(target(extract=True))
        entry["void"] = "extraction failed (exit 1): FAIL nic_osc"
        accuracy.judge(entry, PREDICTION, text("osc_good.txt"))
        self.assert_void(entry)
        self.assertEqual(entry["void"], "extraction failed (exit 1): FAIL nic_osc")
        self.assertAlmostEqual(entry["schematic"]["rate_mhz"], 94.559)
        found = accuracy.counts([entry])[("sky130", "-", "extracted")]
        self.assertEqual(found, {"targets": 1, "void": 1, 25: 0, 10: 0})


class Grid(unittest.TestCase):
    def test_project_grid(self):
        targets = accuracy.load_grid(os.path.join(ROOT, "benches", "accuracy_grid.toml"))
        self.assertEqual(len(targets), 36)
        for kit, body, rates in (("sky130", None, {37.5e6, 60e6, 100e6, 150e6}),
                                 ("sg13g2", "source", {75e6, 120e6, 200e6, 300e6}),
                                 ("sg13g2", "gate", {75e6, 120e6, 200e6, 300e6})):
            points = [(entry["rate"], entry["cap"]) for entry in targets if entry["kit"] == kit
                      and (body is None or entry["options"] == ["--body", body])]
            self.assertEqual(len(points), 12)
            self.assertEqual(set(points), {(rate, cap) for rate in rates for cap in (210e-15, 450e-15, 1e-12)})
        extracted = {(entry["kit"], entry["rate"], entry["cap"]) for entry in targets if entry["extract"]}
        self.assertEqual(extracted, {("sky130", 60e6, 210e-15), ("sky130", 100e6, 450e-15), ("sky130", 37.5e6, 1e-12)})

    def test_options_reach_rodnic(self):
        targets = accuracy.load_grid(case("grid_small.toml"))
        self.assertEqual([entry["extract"] for entry in targets], [True, False])
        command = accuracy.size_command(targets[1], "build/accuracy/sg13g2_120mhz_210ff_vdd")
        self.assertEqual(command[1:], ["size", "--kit", "sg13g2", "--rate", "120000000", "--cap", "2.1e-13",
                                       "--vdd", "1.1", "--best", "--out", "build/accuracy/sg13g2_120mhz_210ff_vdd"])

    def test_refused_grids(self):
        for name in ("grid_garbled.toml", "grid_nokit.toml", "grid_extract_sg13g2.toml", "grid_twice.toml",
                     "grid_own_option.toml", "grid_negative_rate.toml", "grid_no_cap.toml", "grid_unknown_key.toml",
                     "grid_empty.toml", "absent.toml"):
            with self.subTest(grid=name), self.assertRaises(accuracy.GridError):
                accuracy.load_grid(case(name))

    def test_refused_grid_exits_2_without_runs(self):
        for name in ("grid_garbled.toml", "absent.toml"):
            with self.subTest(grid=name), tempfile.TemporaryDirectory() as out, \
                    mock.patch.object(accuracy, "run_all") as run_all, contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(accuracy.main([case(name), "--out", out]), 2)
                run_all.assert_not_called()
                self.assertFalse(os.path.exists(os.path.join(out, "table.txt")))


class Netlist(unittest.TestCase):
    def test_kit_devices(self):
        accuracy.check_devices(case("netlist_sg13g2.spice"), "sg13g2")
        accuracy.check_devices(case("netlist_sky130.spice"), "sky130")

    def test_devices_of_another_kit(self):
        with self.assertRaises(waveform.Void):
            accuracy.check_devices(case("netlist_sky130.spice"), "sg13g2")
        with self.assertRaises(waveform.Void):
            accuracy.check_devices(case("netlist_sg13g2.spice"), "sky130")


class Main(unittest.TestCase):
    def run_main(self, results):
        with tempfile.TemporaryDirectory() as out, mock.patch.object(accuracy, "run_all", return_value=results), \
                contextlib.redirect_stdout(io.StringIO()) as printed, contextlib.redirect_stderr(io.StringIO()):
            code = accuracy.main([case("grid_small.toml"), "--out", out])
            with open(os.path.join(out, "table.txt")) as handle:
                table = handle.read()
        self.assertEqual(table, printed.getvalue())
        return code, table

    def test_void_target_exits_1_after_the_table(self):
        dead = result(1.0, 1.0, name="dead", void="xschem wrote no netlist")
        code, table = self.run_main([result(1.0, 1.0, name="good"), dead])
        self.assertEqual(code, 1)
        self.assertIn("void: xschem wrote no netlist", table)
        self.assertTrue(table.startswith("# generated by benches/accuracy.py"))

    def test_every_target_measured(self):
        code, table = self.run_main([result(1.0, 1.0, name="good")])
        self.assertEqual(code, 0)
        self.assertNotIn("void:", table)


if __name__ == "__main__":
    unittest.main()


class Junctions(unittest.TestCase):
    def cell(self, folder, junctions):
        path = os.path.join(folder, "nic_osc.spice")
        with open(os.path.join(CASES, "netlist_sg13g2.spice")) as source, open(path, "w") as handle:
            handle.write(source.read())
        if junctions:
            with open(os.path.join(CASES, junctions)) as source, \
                    open(os.path.join(folder, "junctions.spice"), "w") as handle:
                handle.write(source.read())
        return path

    def test_added_inside_the_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            cell = self.cell(folder, "junctions.spice")
            copy, added = accuracy.add_junctions(folder, cell)
            with open(copy) as handle:
                text = handle.read()
            self.assertEqual(added, [("g2", "13.19 fF to vss"), ("nd3", "12.4 fF to vss")])
            self.assertLess(text.index("c_well_nd3 nd3 vss 12.4f"), text.lower().index(".ends"))
            self.assertGreater(text.index("c_well_g2"), text.lower().index(".subckt nic_osc"))
            with open(cell) as handle:
                self.assertNotIn("c_well", handle.read())

    def test_none_written(self):
        with tempfile.TemporaryDirectory() as folder:
            cell = self.cell(folder, None)
            self.assertEqual(accuracy.add_junctions(folder, cell), (cell, []))

    def test_garbled_or_empty_fails(self):
        for name in ("junctions_garbled.spice", "junctions_empty.spice"):
            with tempfile.TemporaryDirectory() as folder:
                cell = self.cell(folder, name)
                with self.assertRaises(waveform.Void):
                    accuracy.add_junctions(folder, cell)

    def test_cell_without_ends_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            cell = self.cell(folder, "junctions.spice")
            with open(cell) as handle:
                text = handle.read()
            with open(cell, "w") as handle:
                handle.write("\n".join(line for line in text.splitlines() if not line.lower().startswith(".ends")))
            with self.assertRaises(waveform.Void):
                accuracy.add_junctions(folder, cell)

    def test_note_names_them(self):
        result = accuracy.blank({"id": "t", "kit": "sg13g2", "rate": 1e8, "cap": 2.1e-13, "options": [], "extract": False})
        result["junctions"] = [("g2", "13.19 fF to vss")]
        self.assertIn("junctions added in the cell: g2 13.19 fF to vss", accuracy.target_row(result)[-1])
