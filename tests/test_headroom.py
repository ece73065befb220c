import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import headroom  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "headroom")


def fixture():
    with open(os.path.join(CASES, "op_tt.txt")) as handle:
        return handle.read()


class Windows(unittest.TestCase):
    def test_tt_against_hand_calculation(self):
        # y_low = (0.91756 - 0.22714) + 0.06660, x_high = 1.15409 - 0.05204,
        # m3 rule = (1.66537 - 0.91756) - (1.8 - 1.15409) - 0.05204
        row = headroom.windows(headroom.parse(fixture()), 1.8)
        self.assertAlmostEqual(row["y_low"], 0.75702, places=4)
        self.assertAlmostEqual(row["y_high"], 0.96596, places=4)
        self.assertAlmostEqual(row["x_low"], 0.66473, places=4)
        self.assertAlmostEqual(row["x_high"], 1.10205, places=4)
        self.assertAlmostEqual(row["m3_rule"], 0.04986, places=4)
        self.assertAlmostEqual(row["m4_rule"], 0.02569, places=4)
        self.assertAlmostEqual(row["i_m1_unit_ua"], 5.3254, places=3)
        self.assertAlmostEqual(row["gm_m3_unit_us"], 59.07, places=1)
        self.assertAlmostEqual(row["gm_m4_unit_us"], 19.76, places=1)

    def test_tt_overlap_against_hand_calculation(self):
        # both edges from the Y window: 0.96596 - 0.75702
        row = headroom.windows(headroom.parse(fixture()), 1.8)
        self.assertAlmostEqual(row["overlap"], 0.20894, places=4)

    def test_overlap_takes_the_lower_top_and_the_higher_bottom(self):
        row = {"y_low": 0.5, "y_high": 0.9, "x_low": 0.6, "x_high": 1.0}
        self.assertAlmostEqual(headroom.overlap(row), 0.3)
        row = {"y_low": 0.6, "y_high": 1.0, "x_low": 0.5, "x_high": 0.9}
        self.assertAlmostEqual(headroom.overlap(row), 0.3)

    def test_windows_that_just_miss_read_negative(self):
        row = {"y_low": 0.696, "y_high": 0.716, "x_low": 0.717, "x_high": 1.007}
        self.assertAlmostEqual(headroom.overlap(row), -0.001)
        row["x_low"] = 0.715
        self.assertAlmostEqual(headroom.overlap(row), 0.001)

    def test_triode_reads_negative(self):
        text = fixture().replace("v(xdut.nd3) = 1.154094e+00", "v(xdut.nd3) = 9.436456e-01")
        row = headroom.windows(headroom.parse(text), 1.8)
        self.assertAlmostEqual(row["m3"], 0.03 - 0.05204, places=4)
        self.assertLess(row["m3"], 0)

    def test_just_saturated_reads_positive(self):
        text = fixture().replace("v(xdut.nd3) = 1.154094e+00", "v(xdut.nd3) = 9.666456e-01")
        row = headroom.windows(headroom.parse(text), 1.8)
        self.assertGreater(row["m3"], 0)

    def test_missing_value_fails(self):
        text = "\n".join(line for line in fixture().splitlines() if not line.startswith("v(x)"))
        with self.assertRaises(headroom.HeadroomError):
            headroom.parse(text)

    def test_garbled_value_fails(self):
        with self.assertRaises(headroom.HeadroomError):
            headroom.parse(fixture().replace("v(x) = 9.136456e-01", "v(x) = 9.13e-0x1"))

    def test_nan_fails(self):
        with self.assertRaises(headroom.HeadroomError):
            headroom.parse(fixture().replace("v(x) = 9.136456e-01", "v(x) = nan"))

    def test_empty_output_fails(self):
        with self.assertRaises(headroom.HeadroomError):
            headroom.parse("")

    def test_corner_differing_in_supply_alone_gives_one_low_row(self):
        ff_hot = {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 125, "res": "low", "cap": "low"}
        ff_hot_low = dict(ff_hot, name="ff_hot_low", vdd=1.62)
        for order in ([ff_hot, ff_hot_low], [ff_hot_low, ff_hot]):
            found = [(corner["name"], vdd) for corner, vdd in headroom.points(order, 1.5)]
            self.assertEqual(len(found), 3)
            self.assertEqual(sorted(vdd for _, vdd in found), [1.5, 1.62, 1.98])

    def test_corner_differing_in_temperature_keeps_its_low_row(self):
        ff_hot = {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 125, "res": "low", "cap": "low"}
        ff_cold = dict(ff_hot, name="ff_cold", temp=-40)
        self.assertEqual(len(list(headroom.points([ff_hot, ff_cold], 1.5))), 4)

    def test_lvt_variant_probes_the_lvt_pfet(self):
        headroom.pfet = headroom.PFET["lvt"]
        try:
            self.assertIn("msky130_fd_pr__pfet_01v8_lvt[vdsat]", headroom.probe("m2", "vdsat"))
            self.assertIn("msky130_fd_pr__nfet_01v8[vdsat]", headroom.probe("m1", "vdsat"))
        finally:
            headroom.pfet = headroom.PFET["std"]
        self.assertIn("msky130_fd_pr__pfet_01v8[vdsat]", headroom.probe("m2", "vdsat"))

    def test_lvt_nfet_probes_the_pair_and_the_n_diode(self):
        headroom.nfet = headroom.NFET["lvt"]
        try:
            for device in ("m1", "m3", "mzn0"):
                self.assertIn("msky130_fd_pr__nfet_01v8_lvt[id]", headroom.probe(device, "id"))
            self.assertIn("msky130_fd_pr__nfet_01v8[id]", headroom.probe("mb1", "id"))
            self.assertIn("msky130_fd_pr__pfet_01v8[id]", headroom.probe("m4", "id"))
        finally:
            headroom.nfet = headroom.NFET["std"]
        self.assertIn("msky130_fd_pr__nfet_01v8[id]", headroom.probe("m3", "id"))

    def test_unknown_nfet_fails(self):
        with self.assertRaises(SystemExit):
            headroom.main(["tests/cases/headroom/none.spice", "--nfet", "nokit"])

    def test_unknown_pfet_fails(self):
        with self.assertRaises(SystemExit):
            headroom.main(["tests/cases/headroom/none.spice", "--pfet", "nokit"])

    def test_missing_netlist_fails(self):
        with self.assertRaises(headroom.HeadroomError):
            headroom.main(["tests/cases/headroom/none.spice"])


if __name__ == "__main__":
    unittest.main()
