import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import cap  # noqa: E402
import iin_sweep  # noqa: E402
import osc  # noqa: E402
import startup  # noqa: E402
import vdd_sweep  # noqa: E402
import waveform  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "benches")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
VDD = 1.8
EDGE = 0.1e-9
SUPPLY = -85e-6
BENCH_IIN = 15e-6
ERROR_LIMIT = 25


def pulses(cycles, start=1e-9, edge=EDGE):
    """Corners of a trapezoid train; cycles holds (period, duty, low, high) per pulse."""
    time, out = [0.0], [cycles[0][2]]
    moment = start
    for period, duty, low, high in cycles:
        time += [moment, moment + edge, moment + duty * period, moment + duty * period + edge]
        out += [low, high, high, low]
        moment += period
    time.append(moment)
    out.append(cycles[-1][2])
    return time, out


def train(count, period=10e-9, duty=0.5, low=0.0, high=VDD):
    return [(period, duty, low, high)] * count


def write_run(folder, name, time, out, first, stop=None, extra="", header="time v(out) i(vsup)", rows=None):
    stop = time[-1] if stop is None else stop
    with open(os.path.join(folder, "window.txt"), "a") as handle:
        handle.write(f"{name} vdd {VDD} first {first:.6e} stop {stop:.6e}{extra}\n")
    with open(os.path.join(folder, f"{name}.txt"), "w") as handle:
        handle.write(f" {header}\n")
        if rows is None:
            rows = [f" {moment:.10e}  {value:.10e}  {SUPPLY:.10e}" for moment, value in zip(time, out)]
        handle.write("\n".join(rows) + "\n")


def write_prediction(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def prediction(rate_mhz="100.0", idd_ua="85.00", iin_ua="15.00"):
    return ["# predicted figures at tt", f"rate_mhz = {rate_mhz}", f"idd_ua = {idd_ua}",
            "rate_sigma = 0.06036", f"iin_ua = {iin_ua}"]


def run_main(module, folder, arguments=None):
    """Runs a post as signoff would, returning its exit code, output and message."""
    output, message = io.StringIO(), io.StringIO()
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = folder
    try:
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
            if arguments is None:
                code = waveform.main(module.measure)
            else:
                code = module.main(arguments)
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved
    return code, output.getvalue(), message.getvalue()


class Folder(unittest.TestCase):
    arguments = None

    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def fresh(self):
        self.tearDown()
        self.setUp()

    def figures(self, module):
        code, output, message = run_main(module, self.folder, self.arguments)
        self.assertEqual(code, 0, message)
        values = {}
        for line in output.splitlines():
            name, _, value = line.partition(" = ")
            values[name] = float(value)
        return values

    def assertVoid(self, module, words):
        code, output, message = run_main(module, self.folder, self.arguments)
        self.assertEqual(code, 1)
        self.assertEqual(output, "")
        self.assertIn(words, message)


class OscFolder(Folder):
    def setUp(self):
        super().setUp()
        self.prediction = os.path.join(self.folder, "nic_osc.pred")
        self.arguments = ["--pred", self.prediction]
        write_prediction(self.prediction, prediction())

    def write_osc(self, time, out, first, iin=BENCH_IIN, **options):
        extra = "" if iin is None else f" iin {iin:.6e}"
        write_run(self.folder, "osc", time, out, first, extra=extra, **options)


class OscTest(OscFolder):
    def test_running(self):
        time, out = pulses(train(32))
        self.write_osc(time, out, first=320e-9)
        values = self.figures(osc)
        self.assertAlmostEqual(values["rate_mhz"], 100.0, places=3)
        self.assertAlmostEqual(values["idd_ua"], 85.0, places=3)
        self.assertAlmostEqual(values["swing_v"], VDD, places=4)
        self.assertAlmostEqual(values["duty"], 0.5, places=4)

    def test_duty_both_orders(self):
        for duty in (0.3, 0.7):
            with self.subTest(duty=duty):
                self.fresh()
                time, out = pulses(train(32, duty=duty))
                self.write_osc(time, out, first=320e-9)
                self.assertAlmostEqual(self.figures(osc)["duty"], duty, places=4)

    def test_settling_cycles_skipped(self):
        # the first 20 cycles run at 20 ns, the measured ten at 10 ns
        time, out = pulses(train(20, period=20e-9) + train(12))
        self.write_osc(time, out, first=320e-9)
        self.assertAlmostEqual(self.figures(osc)["rate_mhz"], 100.0, places=3)

    def test_extended_window(self):
        # predicted four times too fast, so the deck stretched its window past the first
        time, out = pulses(train(33, period=40e-9))
        self.write_osc(time, out, first=100e-9, stop=time[-1])
        self.assertGreater(time[-1], 100e-9)
        self.assertAlmostEqual(self.figures(osc)["rate_mhz"], 25.0, places=3)

    def test_slower_than_cap(self):
        # 60 ns cycles: 26 fit in 16 first windows of 100 ns, although the file holds 40
        time, out = pulses(train(41, period=60e-9))
        self.write_osc(time, out, first=100e-9)
        self.assertVoid(osc, "full cycles, 30 needed")

    def test_same_wave_inside_a_wider_cap(self):
        time, out = pulses(train(41, period=60e-9))
        self.write_osc(time, out, first=200e-9)
        self.assertAlmostEqual(self.figures(osc)["rate_mhz"], 1e3 / 60, places=3)

    def test_dead(self):
        time = [index * 1e-9 for index in range(400)]
        self.write_osc(time, [VDD] * len(time), first=320e-9)
        self.assertVoid(osc, "never passes both 10 % and 90 %")

    def test_swing_just_inside_limits(self):
        time, out = pulses(train(32, low=0.17, high=1.63))
        self.write_osc(time, out, first=320e-9)
        self.assertAlmostEqual(self.figures(osc)["swing_v"], 1.46, places=4)

    def test_low_level_just_above_ten_percent(self):
        time, out = pulses(train(32, low=0.19))
        self.write_osc(time, out, first=320e-9)
        self.assertVoid(osc, "never passes both 10 % and 90 %")

    def test_high_level_just_below_ninety_percent(self):
        time, out = pulses(train(32, high=1.61))
        self.write_osc(time, out, first=320e-9)
        self.assertVoid(osc, "never passes both 10 % and 90 %")


class ErrorTest(unittest.TestCase):
    def test_just_past_25_percent(self):
        self.assertGreater(osc.error_pct(125.1, 100.0), 25)
        self.assertGreater(osc.error_pct(74.9, 100.0), 25)

    def test_just_inside_25_percent(self):
        self.assertLess(osc.error_pct(124.9, 100.0), 25)
        self.assertLess(osc.error_pct(75.1, 100.0), 25)

    def test_relative_to_simulated(self):
        self.assertAlmostEqual(osc.error_pct(80.0, 100.0), 20.0)
        self.assertAlmostEqual(osc.error_pct(100.0, 80.0), 25.0)

    def test_simulated_not_positive(self):
        with self.assertRaises(waveform.Void):
            osc.error_pct(1.0, 0.0)


class InputTest(OscFolder):
    def good(self, **changes):
        time, out = pulses(train(32))
        self.write_osc(time, out, first=320e-9, **changes)
        return time, out

    def test_missing_window(self):
        self.good()
        os.remove(os.path.join(self.folder, "window.txt"))
        self.assertVoid(osc, "no window record")

    def test_missing_trace(self):
        self.good()
        os.remove(os.path.join(self.folder, "osc.txt"))
        self.assertVoid(osc, "no waveform")

    def test_garbled_window(self):
        with open(os.path.join(self.folder, "window.txt"), "w") as handle:
            handle.write("osc vdd 1.8 first 3.2e-07 stop\n")
        self.assertVoid(osc, "garbled window record")

    def test_garbled_number_in_window(self):
        with open(os.path.join(self.folder, "window.txt"), "w") as handle:
            handle.write("osc vdd 1.8x first 3.2e-07 stop 4e-07\n")
        self.assertVoid(osc, "unreadable number")

    def test_garbled_number(self):
        time, out = pulses(train(32))
        rows = [f" {moment:.10e}  {value:.10e}  {SUPPLY:.10e}" for moment, value in zip(time, out)]
        rows[40] = rows[40].replace("e", "q", 1)
        self.write_osc(time, out, first=320e-9, rows=rows)
        self.assertVoid(osc, "unreadable number")

    def test_wrong_columns(self):
        self.good(header="time v(out) i(vdd)")
        self.assertVoid(osc, "unexpected columns")

    def test_short_row(self):
        time, out = pulses(train(32))
        rows = [f" {moment:.10e}  {value:.10e}  {SUPPLY:.10e}" for moment, value in zip(time, out)]
        rows[40] = rows[40].rsplit(None, 1)[0]
        self.write_osc(time, out, first=320e-9, rows=rows)
        self.assertVoid(osc, "short row")

    def test_time_not_increasing(self):
        time, out = pulses(train(32))
        time[50] = time[49]
        self.write_osc(time, out, first=320e-9)
        self.assertVoid(osc, "time does not increase")

    def test_time_going_back(self):
        time, out = pulses(train(32))
        time[50], time[51] = time[51], time[50]
        self.write_osc(time, out, first=320e-9)
        self.assertVoid(osc, "time does not increase")

    def test_empty_trace(self):
        with open(os.path.join(self.folder, "window.txt"), "w") as handle:
            handle.write("osc vdd 1.8 first 3.2e-07 stop 4e-07\n")
        open(os.path.join(self.folder, "osc.txt"), "w").close()
        self.assertVoid(osc, "unexpected columns")


class PredictionTest(OscFolder):
    def run_against(self, period=10e-9, iin=BENCH_IIN, **figures):
        write_prediction(self.prediction, prediction(**figures))
        time, out = pulses(train(32, period=period))
        self.write_osc(time, out, first=32 * period, iin=iin)

    def garbled(self, lines, words):
        write_prediction(self.prediction, lines)
        time, out = pulses(train(32))
        self.write_osc(time, out, first=320e-9)
        self.assertVoid(osc, words)

    def test_order(self):
        self.run_against()
        code, output, message = run_main(osc, self.folder, self.arguments)
        self.assertEqual(code, 0, message)
        names = [line.partition(" = ")[0] for line in output.splitlines()]
        self.assertEqual(names, ["rate_mhz", "idd_ua", "swing_v", "duty", "rate_error_pct", "idd_error_pct"])

    def test_by_hand(self):
        # (70.0 - 62.0) / 70.0 = 11.43 % and (100.0 - 85.0) / 85.0 = 17.65 %
        self.run_against(period=1 / 70e6, rate_mhz="62.0", idd_ua="100.0")
        values = self.figures(osc)
        self.assertAlmostEqual(values["rate_mhz"], 70.0, places=3)
        self.assertAlmostEqual(values["rate_error_pct"], 11.43, delta=0.005)
        self.assertAlmostEqual(values["idd_error_pct"], 17.65, delta=0.005)

    def test_rate_just_inside(self):
        for rate in ("124.9", "75.1"):
            with self.subTest(rate=rate):
                self.fresh()
                self.run_against(rate_mhz=rate)
                values = self.figures(osc)
                self.assertLess(values["rate_error_pct"], ERROR_LIMIT)
                self.assertGreater(values["rate_error_pct"], 24.8)
                self.assertLess(values["idd_error_pct"], 0.01)

    def test_rate_just_past(self):
        for rate in ("125.1", "74.9"):
            with self.subTest(rate=rate):
                self.fresh()
                self.run_against(rate_mhz=rate)
                values = self.figures(osc)
                self.assertGreater(values["rate_error_pct"], ERROR_LIMIT)
                self.assertLess(values["rate_error_pct"], 25.2)
                self.assertLess(values["idd_error_pct"], 0.01)

    def test_idd_just_inside(self):
        # 25 % of 85 uA is 21.25 uA
        for idd in ("106.2", "63.8"):
            with self.subTest(idd=idd):
                self.fresh()
                self.run_against(idd_ua=idd)
                values = self.figures(osc)
                self.assertLess(values["idd_error_pct"], ERROR_LIMIT)
                self.assertGreater(values["idd_error_pct"], 24.9)
                self.assertLess(values["rate_error_pct"], 0.01)

    def test_idd_just_past(self):
        for idd in ("106.3", "63.7"):
            with self.subTest(idd=idd):
                self.fresh()
                self.run_against(idd_ua=idd)
                values = self.figures(osc)
                self.assertGreater(values["idd_error_pct"], ERROR_LIMIT)
                self.assertLess(values["idd_error_pct"], 25.1)
                self.assertLess(values["rate_error_pct"], 0.01)

    def test_missing_prediction(self):
        self.run_against()
        os.remove(self.prediction)
        self.assertVoid(osc, "no prediction")

    def test_garbled_line(self):
        for line in ("rate_mhz 62.01", "rate_mhz = 62.01 MHz", "= 62.01", "rate mhz = 62.01"):
            with self.subTest(line=line):
                self.fresh()
                self.garbled(prediction()[:1] + [line] + prediction()[2:], "garbled prediction line")

    def test_repeated_name(self):
        self.garbled(prediction() + ["idd_ua = 90.00"], "idd_ua is given twice")

    def test_missing_idd(self):
        self.garbled([line for line in prediction() if not line.startswith("idd_ua")], "lacks idd_ua")

    def test_not_a_number(self):
        self.garbled(prediction(idd_ua="high"), "unreadable number 'high'")

    def test_not_finite(self):
        self.garbled(prediction(rate_mhz="inf"), "non-finite number 'inf'")

    def test_zero_figure(self):
        for name in ("rate_mhz", "idd_ua", "iin_ua"):
            with self.subTest(name=name):
                self.fresh()
                self.garbled(prediction(**{name: "0"}), f"predicted {name} = 0.0 is not positive")

    def test_negative_figure(self):
        self.garbled(prediction(idd_ua="-85.00"), "predicted idd_ua = -85.0 is not positive")

    def test_iin_just_past(self):
        # 0.076 / 15 = 0.507 %, a run at another input current, which gives no error figures
        for iin in (15.076e-6, 14.924e-6):
            with self.subTest(iin=iin):
                self.fresh()
                self.run_against(iin=iin)
                code, output, message = run_main(osc, self.folder, self.arguments)
                self.assertEqual(code, 0, message)
                self.assertIn("but the prediction is for 15 uA", message)
                names = [line.partition(" = ")[0] for line in output.splitlines()]
                self.assertEqual(names, ["rate_mhz", "idd_ua", "swing_v", "duty"])

    def test_iin_just_inside(self):
        # 0.074 / 15 = 0.493 %
        for iin in (15.074e-6, 14.926e-6):
            with self.subTest(iin=iin):
                self.fresh()
                self.run_against(iin=iin)
                self.assertLess(self.figures(osc)["rate_error_pct"], 0.01)

    def test_no_iin_in_window(self):
        self.run_against(iin=None)
        self.assertVoid(osc, "window record of osc lacks iin")

    def test_pred_required(self):
        self.run_against()
        output, message = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
            with self.assertRaises(SystemExit) as caught:
                osc.main([])
        self.assertNotEqual(caught.exception.code, 0)
        self.assertEqual(output.getvalue(), "")
        self.assertIn("--pred", message.getvalue())

    def test_deck_records_iin(self):
        with open(os.path.join(ROOT, "benches", "sky130", "osc.sp")) as handle:
            lines = handle.read().splitlines()
        self.assertIn(".csparam iin_bench={iin_nom}", lines)
        echo = [line for line in lines if line.startswith("echo osc ") and line.endswith("> window.txt")]
        self.assertEqual(len(echo), 1)
        self.assertIn(" iin $&iin_bench ", echo[0])


class StartupTest(Folder):
    def ramped(self, cycles, ramp):
        time, out = pulses(cycles)
        write_run(self.folder, "startup", time, out, first=420e-9, extra=f" ramp {ramp:.6e}")

    def test_full_at_ramp_end(self):
        # the ramp ends inside the third cycle, which already swings fully
        self.ramped(train(36), ramp=25e-9)
        figures = self.figures(startup)
        self.assertEqual(figures["cycles"], 0)
        self.assertEqual(figures["delay_ns"], 0.0)

    def test_two_cycles(self):
        # four cycles at 0.15 V to 1.65 V (1.5 V, under 90 % of 1.8 V), then full swing from 41.05 ns;
        # (41.05 - 22) / 10 = 1.905, so 2
        self.ramped(train(4, low=0.15, high=1.65) + train(34), ramp=22e-9)
        self.assertEqual(self.figures(startup)["cycles"], 2)

    def test_first_full_cycle_counts(self):
        # a full cycle at 11 ns, then narrow ones; the first full one sets the count: (11.05 - 2) / 10 = 0.905
        self.ramped(train(1, low=0.15, high=1.65) + train(1) + train(3, low=0.15, high=1.65) + train(34),
                    ramp=2e-9)
        self.assertEqual(self.figures(startup)["cycles"], 1)

    def test_rest_after_ramp(self):
        # rests 1 us after a 133 ns ramp, then runs at 13.3 ns; (1133 - 133) / 13.3 = 75.2, so 76
        time, out = pulses(train(36, period=13.3e-9), start=1.133e-6)
        write_run(self.folder, "startup", time, out, first=560e-9, extra=" ramp 1.330000e-07")
        figures = self.figures(startup)
        self.assertEqual(figures["cycles"], 76)
        self.assertAlmostEqual(figures["delay_ns"], 1000.0, delta=0.1)
        self.assertAlmostEqual(figures["period_ns"], 13.3, delta=0.01)

    def spread_cycles(self, odd, position, kind):
        cycles = train(36)
        period, duty, low, high = cycles[0]
        # cycles 30 to 34 are the last five; pulse 35 only closes cycle 34
        index = 30 if position == "first" else 34
        if kind == "period":
            cycles[index] = (odd, duty, low, high)
        else:
            cycles[index] = (period, duty, low, odd)
        self.ramped(cycles, ramp=25e-9)

    def test_period_spread_just_above(self):
        # 0.21 / 10.042 = 2.09 %
        for position in ("first", "last"):
            with self.subTest(position=position):
                self.fresh()
                self.spread_cycles(10.21e-9, position, "period")
                self.assertVoid(startup, "spread by 2.09 % in period")

    def test_period_spread_just_below(self):
        # 0.19 / 10.038 = 1.89 %
        for position in ("first", "last"):
            with self.subTest(position=position):
                self.fresh()
                self.spread_cycles(10.19e-9, position, "period")
                self.assertEqual(self.figures(startup)["cycles"], 0)

    def test_swing_spread_just_above(self):
        # 0.037 / 1.8074 = 2.05 %
        for position in ("first", "last"):
            with self.subTest(position=position):
                self.fresh()
                self.spread_cycles(1.837, position, "swing")
                self.assertVoid(startup, "spread by 2.05 % in swing")

    def test_swing_spread_just_below(self):
        # 0.033 / 1.8066 = 1.83 %
        for position in ("first", "last"):
            with self.subTest(position=position):
                self.fresh()
                self.spread_cycles(1.833, position, "swing")
                self.assertEqual(self.figures(startup)["cycles"], 0)

    def test_dead(self):
        # 32 predicted cycles from 25 ns to 420 ns, and the run stops at 499 ns: 474 * 32 / 395 = 38.4, so 38
        time = [index * 1e-9 for index in range(500)]
        write_run(self.folder, "startup", time, [0.0] * len(time), first=420e-9, extra=" ramp 2.5e-08")
        self.assertEqual(self.figures(startup), {"cycles": 38})

    def test_dead_at_first_window(self):
        # a run that stops exactly at its first window holds the 32 predicted cycles
        time = [index * 1e-9 for index in range(421)]
        write_run(self.folder, "startup", time, [0.0] * len(time), first=420e-9, extra=" ramp 2.5e-08")
        self.assertEqual(self.figures(startup), {"cycles": 32})

    def test_dead_before_first_window(self):
        time = [index * 1e-9 for index in range(420)]
        write_run(self.folder, "startup", time, [0.0] * len(time), first=420e-9, extra=" ramp 2.5e-08")
        self.assertVoid(startup, "stops before its first window ends")

    def test_small_swing_rests(self):
        # 0.5 V to 1.3 V never passes 10 % and 90 % of 1.8 V; (361 - 8) * 32 / 192 = 58.8, so 58
        time, out = pulses(train(36, low=0.5, high=1.3))
        write_run(self.folder, "startup", time, out, first=200e-9, extra=" ramp 8e-09")
        self.assertEqual(self.figures(startup), {"cycles": 58})

    def test_no_ramp_in_window(self):
        time, out = pulses(train(36))
        write_run(self.folder, "startup", time, out, first=420e-9)
        self.assertVoid(startup, "lacks the ramp")


class StartupExcerptTest(unittest.TestCase):
    """The count on startup_tt.csv, cut from a tt run of the startup bench, against a hand count.

    The hand count reads the rows around each crossing of 0.9 V (mid supply) and interpolates:
      ramp end from the window line: 103.093 ns
      rising crossings (file lines): 58.613 ns (87-88), 114.713 ns (634-635), 127.569 ns (759-760),
        140.252 ns (883-884), 152.917 ns (1007-1008), 165.579 ns (1131-1132), 178.240 ns (1255-1256),
        190.907 ns (1379-1380), 203.572 ns (1503-1504)
      the cycle from 58.613 ns ends after the ramp, so it is the first candidate. Its high side follows the
        supply up from 1.05 V (60 ns) to 1.80 V (103 ns) until the fall at 107.58 ns (lines 565-566); the middle
        of that 49 ns high time is near 83.1 ns, where out reads 1.45 V (lines 322-328), so the swing is about
        1.45 V, under 0.9 * 1.80 V = 1.62 V, and the cycle is not full
      the cycle from 114.713 ns swings from about 0 V to 1.80 V, so it is the first full one
      last five cycles: (203.572 - 140.252) / 5 = 12.664 ns, every swing about 1.80 V
      cycles = ceil((114.713 - 103.093) / 12.664) = ceil(0.918) = 1
    The whole run holds 34 cycles after the ramp and also gave cycles = 1 through signoff sim.
    """

    def setUp(self):
        path = os.path.join(CASES, "startup_tt.csv")
        with open(path) as handle:
            lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith("# generated by cut_startup.py"))
        words = lines[1].split(":", 1)[1].split()
        window = {key: float(value) for key, value in zip(words[1::2], words[2::2])}
        self.assertEqual(lines[2].split(","), ["time", "v(out)", "i(vsup)"])
        rows = [[float(value) for value in line.split(",")] for line in lines[3:]]
        columns = list(zip(*rows))
        self.trace = waveform.Trace("startup", list(columns[0]), list(columns[1]), list(columns[2]), window)

    def test_hand_count(self):
        # the excerpt keeps 8 of the run's cycles after the ramp, so 8 are asked for
        ramp, first_full, period, swing = startup.timing(self.trace, needed=8)
        self.assertAlmostEqual(ramp * 1e9, 103.093, places=3)
        self.assertAlmostEqual(first_full * 1e9, 114.713, delta=0.002)
        self.assertAlmostEqual(period * 1e9, 12.664, delta=0.002)
        self.assertAlmostEqual(swing, 1.80, delta=0.01)
        self.assertEqual(startup.count(self.trace, needed=8), 1)

    def test_partial_first_cycle(self):
        first = self.trace.cycles(after=self.trace.window["ramp"])[0]
        self.assertAlmostEqual(first.start * 1e9, 58.613, delta=0.002)
        self.assertAlmostEqual(first.swing, 1.45, delta=0.02)


class SweepTest(Folder):
    def point(self, name, period):
        time, out = pulses(train(32, period=period))
        write_run(self.folder, name, time, out, first=32 * period)

    def test_rates_and_ratio(self):
        self.point("low", 30e-9)
        self.point("mid", 10e-9)
        self.point("high", 4e-9)
        values = self.figures(iin_sweep)
        self.assertAlmostEqual(values["rate_low_mhz"], 1e3 / 30, places=3)
        self.assertAlmostEqual(values["rate_mid_mhz"], 100.0, places=3)
        self.assertAlmostEqual(values["rate_high_mhz"], 250.0, places=3)
        self.assertAlmostEqual(values["rate_ratio"], 7.5, places=4)

    def test_ratio_keeps_its_order(self):
        self.point("low", 4e-9)
        self.point("mid", 10e-9)
        self.point("high", 30e-9)
        self.assertAlmostEqual(self.figures(iin_sweep)["rate_ratio"], 4 / 30, places=5)

    def test_dead_high_point(self):
        self.point("low", 30e-9)
        self.point("mid", 10e-9)
        time = [index * 1e-9 for index in range(200)]
        write_run(self.folder, "high", time, [VDD] * len(time), first=128e-9)
        self.assertVoid(iin_sweep, "high: out never passes")

    def test_missing_point(self):
        self.point("low", 30e-9)
        self.point("high", 4e-9)
        self.assertVoid(iin_sweep, "no window record for mid")


class SupplySweepTest(Folder):
    SUPPLIES = (1.5, 1.62, 1.74, 1.86, 1.98)

    def point(self, name, supply, rate_mhz, count=32):
        period = 1e-6 / rate_mhz
        time, out = pulses(train(count, period=period))
        with open(os.path.join(self.folder, "window.txt"), "a") as handle:
            handle.write(f"{name} vdd {supply} first {32 * period:.6e} stop {time[-1]:.6e}\n")
        with open(os.path.join(self.folder, f"{name}.txt"), "w") as handle:
            handle.write(" time v(out) i(vsup)\n")
            handle.write("\n".join(f" {moment:.10e}  {value:.10e}  {SUPPLY:.10e}" for moment, value in zip(time, out)) + "\n")

    def sweep(self, supplies, rates):
        for name, supply, rate in zip(vdd_sweep.POINTS, supplies, rates):
            self.point(name, supply, rate)

    def test_rising_rate(self):
        # 5 MHz per 0.12 V is 41.67 MHz/V, over the mean of 60 MHz 69.44 %/V
        self.sweep(self.SUPPLIES, (50, 55, 60, 65, 70))
        values = self.figures(vdd_sweep)
        self.assertAlmostEqual(values["rate_low_mhz"], 50.0, places=3)
        self.assertAlmostEqual(values["rate_high_mhz"], 70.0, places=3)
        self.assertAlmostEqual(values["slope_pct_per_v"], 69.44, places=1)
        self.assertAlmostEqual(values["rate_s3_mhz"], 60.0, places=3)
        self.assertAlmostEqual(values["vdd_s3_v"], 1.74)

    def test_points_in_falling_supply_order(self):
        self.sweep(self.SUPPLIES[::-1], (70, 65, 60, 55, 50))
        values = self.figures(vdd_sweep)
        self.assertAlmostEqual(values["rate_low_mhz"], 50.0, places=3)
        self.assertAlmostEqual(values["rate_high_mhz"], 70.0, places=3)
        self.assertAlmostEqual(values["slope_pct_per_v"], 69.44, places=1)

    def test_falling_rate_reads_negative(self):
        self.sweep(self.SUPPLIES, (70, 65, 60, 55, 50))
        values = self.figures(vdd_sweep)
        self.assertAlmostEqual(values["rate_low_mhz"], 70.0, places=3)
        self.assertAlmostEqual(values["slope_pct_per_v"], -69.44, places=1)

    def test_settled_cycles_just_enough_and_one_short(self):
        for count, void in ((31, False), (30, True)):
            with self.subTest(count=count):
                self.fresh()
                self.sweep(self.SUPPLIES[:4], (50, 55, 60, 65))
                self.point("s5", 1.98, 70, count=count)
                if void:
                    self.assertVoid(vdd_sweep, "s5: 29 full cycles, 30 needed")
                else:
                    self.assertAlmostEqual(self.figures(vdd_sweep)["rate_high_mhz"], 70.0, places=3)

    def test_missing_point(self):
        for name, supply, rate in zip(("s1", "s2", "s4", "s5"), (1.5, 1.62, 1.86, 1.98), (50, 55, 65, 70)):
            self.point(name, supply, rate)
        self.assertVoid(vdd_sweep, "lacks s3")

    def test_repeated_supply(self):
        self.sweep((1.5, 1.62, 1.62, 1.86, 1.98), (50, 55, 60, 65, 70))
        self.assertVoid(vdd_sweep, "repeat a supply")

    def test_garbled_window(self):
        self.sweep(self.SUPPLIES, (50, 55, 60, 65, 70))
        with open(os.path.join(self.folder, "window.txt"), "a") as handle:
            handle.write("s6 vdd\n")
        self.assertVoid(vdd_sweep, "garbled window record")

    def test_deck_points_match_the_post(self):
        with open(os.path.join(ROOT, "benches", "sky130", "vdd_sweep.sp")) as handle:
            text = handle.read()
        self.assertIn("foreach point " + " ".join(vdd_sweep.POINTS), text)
        self.assertIn("let supply = 1.5 + 0.12*index", text)


def header(corner):
    """The lines of signoff's sky130 header that the MIM model reads, in their order there."""
    process, res, cap_corner = {"tt": ("tt", "nom", "nom"), "cap_high": ("ss", "high", "high")}[corner]
    kit = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "continuous")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap_corner}",
                 "models_global", "models_capacitors"):
        lines.append(f".include {os.path.join(kit, name + '.spice')}")
    return "\n".join(lines) + "\n"


NETLIST = """\
* nic_osc cut down to its timing capacitor
.subckt nic_osc vdd vss iin x out
*.PININFO vdd:B vss:B iin:I x:B out:O
Xm3[1] nd3 g1 x vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
Xr1 ref r_0 vss sky130_fd_pr__res_high_po W=0.35 L=9.1 mult=1 m=1
{mims}
.ends
"""


class CapTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.folder = self.scratch.name

    def tearDown(self):
        self.scratch.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def measure(self, mims, corner="tt"):
        netlist = self.write("cells.spice", NETLIST.format(mims=mims))
        head = self.write("header.spice", header(corner))
        devices, farads = cap.measure(netlist, head, self.folder)
        return [device.name for device in devices], farads * 1e15

    def refused(self, netlist_text, words):
        netlist = self.write("cells.spice", netlist_text)
        head = self.write("header.spice", header("tt"))
        with self.assertRaises(cap.Refusal) as caught:
            cap.measure(netlist, head, self.folder)
        self.assertIn(words, str(caught.exception))

    def test_typical_by_hand(self):
        # models_capacitors.spice: C = sw_cap_mim_ca * (W + dw) * (L + dw), with no perimeter term;
        # parameters_cap_nom.spice: sw_cap_mim_ca = 2e-15 F/um^2, sw_cap_mim_dw = 1.5e-07 m;
        # 2.00 fF/um^2 * 11.15 um * 11.15 um = 248.645 fF
        names, c_ff = self.measure("Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1")
        self.assertEqual(names, ["Xc"])
        self.assertAlmostEqual(c_ff, 248.645, delta=0.25)

    def test_cap_high_by_hand(self):
        # parameters_cap_high.spice: sw_cap_mim_ca = 2e-15 + 2.3e-16, sw_cap_mim_dw = 1.5e-07 + 9.5e-08;
        # 2.23 fF/um^2 * 11.245 um * 11.245 um = 281.984 fF
        _, c_ff = self.measure("Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1", corner="cap_high")
        self.assertAlmostEqual(c_ff, 281.984, delta=0.28)

    def test_extracted_card(self):
        _, c_ff = self.measure("X34 x vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11")
        self.assertAlmostEqual(c_ff, 248.645, delta=0.25)

    def test_only_top_plates_on_x(self):
        # a 5 x 8 unit: 2.00 * 5.15 * 8.15 = 83.945 fF, added to the 11 x 11 one
        mims = "\n".join([
            "Xa x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
            "Xb x__2 vss sky130_fd_pr__cap_mim_m3_1 W=5 L=8 MF=1 m=1",
            "Xc out vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
            "Xd vss x sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
            "Xe xb vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1",
        ])
        names, c_ff = self.measure(mims)
        self.assertEqual(names, ["Xa", "Xb"])
        self.assertAlmostEqual(c_ff, 248.645 + 83.945, delta=0.35)

    def test_m_multiplies(self):
        _, c_ff = self.measure("Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=2 m=2")
        self.assertAlmostEqual(c_ff, 2 * 248.645, delta=0.5)

    def test_no_mim_on_x(self):
        self.refused(NETLIST.format(mims="Xc out vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1"),
                     "no sky130_fd_pr__cap_mim_m3_1 has its top plate on x")

    def test_other_cell(self):
        self.refused(NETLIST.replace("nic_osc vdd", "nic_osc_lvt vdd").format(
            mims="Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1"), "no subcircuit nic_osc")

    def test_missing_netlist(self):
        head = self.write("header.spice", header("tt"))
        with self.assertRaises(cap.Refusal):
            cap.measure(os.path.join(self.folder, "absent.spice"), head, self.folder)
        with self.assertRaises(cap.Refusal):
            cap.measure(None, head, self.folder)

    def test_missing_header(self):
        netlist = self.write("cells.spice", NETLIST.format(mims="Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11"))
        with self.assertRaises(cap.Refusal):
            cap.measure(netlist, os.path.join(self.folder, "absent.spice"), self.folder)
        with self.assertRaises(cap.Refusal):
            cap.measure(netlist, None, self.folder)

    def test_garbled_lines(self):
        good = "Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1 m=1"
        cases = {
            "unbalanced quote": good + " ad='1",
            "unparsed parameter": "Xc x vss sky130_fd_pr__cap_mim_m3_1 W= L=11",
            "follows the parameters": "Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 extra",
            "is not a number": "Xc x vss sky130_fd_pr__cap_mim_m3_1 W=eleven L=11",
            "has no W": "Xc x vss sky130_fd_pr__cap_mim_m3_1 L=11",
            "unparsed element": good + "\nV1 x vss 1",
            "unparsed control line": good + "\n.tran 1n 10n",
            "too few nodes": good + "\nXbad sky130_fd_pr__cap_mim_m3_1",
        }
        for words, mims in cases.items():
            with self.subTest(words=words):
                self.refused(NETLIST.format(mims=mims), words)

    def test_unclosed_subcircuit(self):
        self.refused(NETLIST.format(mims="Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11").replace(".ends", ""),
                     "is not closed")

    def test_command_without_ngspice(self):
        netlist = self.write("cells.spice", NETLIST.format(mims="Xc x vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11"))
        head = self.write("header.spice", header("tt"))
        empty = os.path.join(self.folder, "bin")
        os.mkdir(empty)
        saved = dict(os.environ)
        os.environ.update(SIGNOFF_NETLIST=netlist, SIGNOFF_HEADER=head, SIGNOFF_DIR=self.folder, PATH=empty)
        output, message = io.StringIO(), io.StringIO()
        try:
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(message):
                code = cap.main()
        finally:
            os.environ.clear()
            os.environ.update(saved)
        self.assertEqual(code, 1)
        self.assertEqual(output.getvalue(), "")
        self.assertIn("ngspice is not installed", message.getvalue())


if __name__ == "__main__":
    unittest.main()
