import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import margin  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "margin")
NAMES = ["tt", "ss_hot"]


def fixture():
    with open(os.path.join(CASES, "osc_tt_ss_hot.txt")) as handle:
        return handle.read()


def results(dead_from):
    """Ladder results in which every point runs below dead_from[(corner, point)] fF."""
    base = margin.parse(fixture(), NAMES)
    out = {}
    for added in (0, 10, 20, 40, 80):
        out[added] = {key: (1.0 if added < dead_from.get(key, 1000) else None) for key in base}
    return out


class Parse(unittest.TestCase):
    def test_rates_and_voids(self):
        found = margin.parse(fixture(), NAMES)
        self.assertAlmostEqual(found[("tt", "15u")], 70.465)
        self.assertAlmostEqual(found[("tt", "50u")], 215.73)
        self.assertIsNone(found[("ss_hot", "50u")])
        self.assertIsNone(found[("tt", "1.5V")])
        self.assertEqual(len(found), 8)

    def test_missing_corner_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.parse(fixture(), NAMES + ["ff_hot"])

    def test_missing_point_fails(self):
        text = "\n".join(line for line in fixture().splitlines() if not line.startswith("osc tt vdd=1.5"))
        with self.assertRaises(margin.MarginError):
            margin.parse(text, NAMES)

    def test_garbled_line_fails(self):
        text = fixture().replace("osc tt iin_nom=5e-06: rate_mhz=34.466", "osc tt iin_nom=5e-06: rate_mhz=3x.466")
        with self.assertRaises(margin.MarginError):
            margin.parse(text, NAMES)

    def test_unknown_point_fails(self):
        text = fixture().replace("osc tt iin_nom=5e-06:", "osc tt iin_nom=7e-06:")
        with self.assertRaises(margin.MarginError):
            margin.parse(text, NAMES)

    def test_repeated_line_fails(self):
        line = next(line for line in fixture().splitlines() if line.startswith("osc tt iin_nom=5e-06"))
        with self.assertRaises(margin.MarginError):
            margin.parse(fixture() + line + "\n", NAMES)

    def test_empty_output_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.parse("", NAMES)


class Largest(unittest.TestCase):
    def test_first_dead_step_bounds_it_in_either_order(self):
        runs = {0: True, 10: True, 20: True, 40: False, 80: True}
        self.assertEqual(margin.largest(runs), 20)
        self.assertEqual(margin.largest(dict(reversed(list(runs.items())))), 20)

    def test_dead_at_zero(self):
        self.assertIsNone(margin.largest({0: False, 10: True}))
        self.assertIsNone(margin.largest({10: True, 0: False}))

    def test_whole_ladder_runs(self):
        self.assertEqual(margin.largest({80: True, 0: True, 40: True}), 80)

    def test_ladder_without_zero_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.largest({10: True, 20: True})


class Table(unittest.TestCase):
    def test_just_at_aim_is_not_below(self):
        text = margin.table(results({("tt", "15u"): 80}), NAMES, [0, 10, 20, 40, 80])
        self.assertNotIn("tt 15u", text.splitlines()[-1])

    def test_just_below_aim_is_listed(self):
        text = margin.table(results({("tt", "15u"): 40}), NAMES, [0, 10, 20, 40, 80])
        self.assertIn("tt 15u 20", text.splitlines()[-1])

    def test_void_at_zero_reads_none(self):
        text = margin.table(results({("ss_hot", "5u"): 0}), NAMES, [0, 10, 20, 40, 80])
        row = next(line for line in text.splitlines() if line.startswith("ss_hot "))
        self.assertTrue(row.split()[1] == "none")
        self.assertIn("ss_hot 5u none", text.splitlines()[-1])


def startup_fixture():
    with open(os.path.join(CASES, "startup_tt_ss_hot.txt")) as handle:
        return handle.read()


class Startup(unittest.TestCase):
    def test_cycles_and_void(self):
        self.assertEqual(margin.parse_startup(startup_fixture(), NAMES), {"tt": 2, "ss_hot": None})

    def test_missing_corner_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.parse_startup(startup_fixture(), NAMES + ["ff_hot"])

    def test_garbled_cycles_fail(self):
        with self.assertRaises(margin.MarginError):
            margin.parse_startup(startup_fixture().replace("cycles=2,", "cycles=2x,"), NAMES)

    def test_other_supply_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.parse_startup(startup_fixture().replace("tt vdd=1.5:", "tt vdd=1.8:"), NAMES)

    def test_repeated_line_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.parse_startup(startup_fixture() + startup_fixture().splitlines()[0] + "\n", NAMES)

    def test_empty_output_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.parse_startup("", NAMES)

    def test_row_limit_and_just_past_it(self):
        ladder = [0, 10, 20, 40]
        starts = {0: {"tt": 1, "ss_hot": 3}, 10: {"tt": 20, "ss_hot": 3}, 20: {"tt": 21, "ss_hot": 3},
                  40: {"tt": 2, "ss_hot": None}}
        text = margin.startup_table(starts, NAMES, ladder)
        rows = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
        self.assertEqual(rows["tt"][1], "10")
        self.assertEqual(rows["ss_hot"][1], "20")
        self.assertIn("tt 10", text.splitlines()[-1])
        self.assertIn("ss_hot 20", text.splitlines()[-1])

    def test_whole_ladder_is_not_below_aim(self):
        starts = {added: {"tt": 1, "ss_hot": 1} for added in (0, 10, 20, 40)}
        self.assertTrue(margin.startup_table(starts, NAMES, [40, 0, 20, 10]).endswith("below 40 fF: 0"))

    def test_dead_at_zero_reads_none(self):
        starts = {0: {"tt": None, "ss_hot": 1}, 10: {"tt": 1, "ss_hot": 1}}
        text = margin.startup_table(starts, NAMES, [0, 10], aim=10)
        self.assertIn("tt none", text.splitlines()[-1])
        self.assertNotIn("ss_hot", text.splitlines()[-1])


class Netlist(unittest.TestCase):
    EXTRACTED = ".subckt nic_osc vdd vss iin x out\nX0 a b c d model\nC1 y vss 1f\n.ends\n"

    def test_caps_go_inside_the_cell_on_each_net(self):
        text = margin.add_caps(self.EXTRACTED, 40)
        lines = text.splitlines()
        end = lines.index(".ends")
        for net in ("y", "g1", "g2"):
            self.assertIn(f"Cmargin_{net} {net} vss 40f", lines[:end])

    def test_zero_adds_nothing(self):
        self.assertEqual(margin.add_caps(self.EXTRACTED, 0), self.EXTRACTED)

    def test_no_cell_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.add_caps(self.EXTRACTED.replace("nic_osc", "other"), 40)

    def test_no_ends_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.add_caps(self.EXTRACTED.replace(".ends\n", ""), 40)

    def test_missing_extracted_netlist_fails(self):
        with self.assertRaises(margin.MarginError):
            margin.main(["tests/cases/margin/none.spice"])


if __name__ == "__main__":
    unittest.main()
