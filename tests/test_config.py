import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import config  # noqa: E402

CASES = os.path.join("tests", "cases", "config")


class Corners(unittest.TestCase):
    def test_included_corners_come_first(self):
        names = [corner["name"] for corner in config.corners(os.path.join(CASES, "with_include.toml"))]
        self.assertEqual(names, ["tt", "ss_cold", "ff_hot_low"])

    def test_limits_file_alone(self):
        names = [corner["name"] for corner in config.corners(os.path.join(CASES, "limits.toml"))]
        self.assertEqual(names, ["tt", "ss_cold"])

    def test_no_corners_fails(self):
        with self.assertRaises(config.ConfigError):
            config.corners(os.path.join("tests", "cases", "no_corners.toml"))

    def test_missing_include_fails(self):
        with self.assertRaises(OSError):
            config.corners(os.path.join(CASES, "missing_include.toml"))

    def test_garbled_file_fails(self):
        with self.assertRaises(config.ConfigError):
            config.corners(os.path.join(CASES, "garbled.toml"))
