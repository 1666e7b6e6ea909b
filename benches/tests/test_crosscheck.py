import concurrent.futures
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import crosscheck  # noqa: E402
from crosscheck import CheckError  # noqa: E402

VDD = 1.2
VDDH = 3.3


# WAVEFORM HELPERS
def ramp(points, time):
    """Piecewise linear value at time from (time, value) pairs."""
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= time <= right:
            return low + (high - low) * (time - left) / (right - left)
    return points[-1][1] if time > points[-1][0] else points[0][1]


def shifter_wave(y_points, step=0.1e-9):
    """A rises through 0.6 V at 100.05 ns and falls through it at 600.05 ns."""
    a_points = [(0, 0), (100e-9, 0), (100.1e-9, VDD), (600e-9, VDD), (600.1e-9, 0), (1e-6, 0)]
    count = round(1e-6 / step)
    time = [index * step for index in range(count + 1)]
    return {
        "time": time,
        "v(a)": [ramp(a_points, moment) for moment in time],
        "v(y)": [ramp(y_points, moment) for moment in time],
        "i(vvdd)": [-10e-9] * len(time),
        "i(vvddh)": [-100e-9] * len(time),
    }


def follower(rise_delay, fall_delay):
    """Y points crossing half VDDH rise_delay after A rises and fall_delay after A falls."""
    rise, fall = 100.05e-9 + rise_delay, 600.05e-9 + fall_delay
    return [(0, 0), (rise - 0.1e-9, 0), (rise + 0.1e-9, VDDH), (fall - 0.1e-9, VDDH), (fall + 0.1e-9, 0), (1e-6, 0)]


def write_wave(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    for index in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][index]:.9e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def done(value):
    future = concurrent.futures.Future()
    future.set_result(value)
    return future


STUDY_LOG = """\
t_rise              =  9.000000e-10 targ=  1.100950e-06 trig=  1.100050e-06
t_fall              =  1.100000e-09 targ=  1.601150e-06 trig=  1.600050e-06
i_vdd               =  -1.000000e-08 from=  1.000000e-06 to=  2.000000e-06
i_vddh              =  -1.000000e-07 from=  1.000000e-06 to=  2.000000e-06
delay_rise_ns = 0.9
delay_fall_ns = 1.1
power_vdd_uw = 0.012
power_vddh_uw = 0.33
leakage_a1_nw = 0.05
leakage_a0_nw = 0.03
"""


class Tolerance(unittest.TestCase):
    def test_delay_just_inside_and_past(self):
        tolerance = crosscheck.DELAY_TOLERANCE
        self.assertTrue(crosscheck.compare("delay_rise_ns", "LSDIO_X1", "tt", 1.0, 1.0 + tolerance - 1e-4, tolerance)["passed"])
        self.assertFalse(crosscheck.compare("delay_rise_ns", "LSDIO_X1", "tt", 1.0, 1.0 + tolerance + 1e-4, tolerance)["passed"])
        self.assertFalse(crosscheck.compare("delay_fall_ns", "LSDIO_X1", "tt", 1.0, 1.0 - tolerance - 1e-4, tolerance)["passed"])

    def test_power_just_past(self):
        tolerance = crosscheck.POWER_TOLERANCE
        self.assertTrue(crosscheck.compare("power_uw", "LSDIO_X1", "ss", 0.5, 0.5 * (1 + tolerance) - 1e-5, tolerance)["passed"])
        self.assertFalse(crosscheck.compare("power_uw", "LSDIO_X1", "ss", 0.5, 0.5 * (1 + tolerance) + 1e-5, tolerance)["passed"])

    def test_wake_just_past(self):
        tolerance = crosscheck.WAKE_TOLERANCE
        self.assertTrue(crosscheck.compare("wake_a0_ns", "LSSLP_X1", "tt", 1.4, 1.4 * (1 - tolerance) + 1e-5, tolerance)["passed"])
        self.assertFalse(crosscheck.compare("wake_a0_ns", "LSSLP_X1", "tt", 1.4, 1.4 * (1 - tolerance) - 1e-5, tolerance)["passed"])

    def test_factor_of_two_fails(self):
        for first, second in ((1.0, 2.0), (2.0, 1.0)):
            self.assertFalse(crosscheck.compare("delay_rise_ns", "LSDIO_X1", "tt", first, second, 0.05)["passed"])

    def test_error_is_taken_against_the_study(self):
        row = crosscheck.compare("delay_rise_ns", "LSDIO_X1", "tt", 2.0, 2.1, 0.05)
        self.assertAlmostEqual(row["error"], 0.05)

    def test_garbled_values_fail(self):
        for first, second in ((float("nan"), 1.0), (1.0, float("inf")), (None, 1.0), ("1.0", 1.0), (0.0, 0.0), (-1.0, -1.0)):
            row = crosscheck.compare("delay_rise_ns", "LSDIO_X1", "tt", first, second, 0.05)
            self.assertFalse(row["passed"], (first, second))
            self.assertIsNone(row["error"])


class Floor(unittest.TestCase):
    def test_lower_power_is_held_to_the_floor_in_both_orders(self):
        floor = 10e-15 * VDDH**2 * 1e6 * 1e6
        for powers in ((0.5, floor * 0.99), (floor * 0.99, 0.5)):
            row = crosscheck.floor_row("LSDIO_X1", "tt", powers, VDDH)
            self.assertFalse(row["passed"], powers)
            self.assertAlmostEqual(row["first"], floor * 0.99)
        for powers in ((0.5, floor * 1.01), (floor * 1.01, 0.5)):
            self.assertTrue(crosscheck.floor_row("LSDIO_X1", "tt", powers, VDDH)["passed"], powers)

    def test_floor_value(self):
        self.assertAlmostEqual(crosscheck.floor_row("LSDIO_X1", "tt", (1.0, 1.0), 3.3)["second"], 0.1089)
        self.assertAlmostEqual(crosscheck.floor_row("LSDIO_X1", "ss", (1.0, 1.0), 3.0)["second"], 0.09)

    def test_missing_power_fails(self):
        self.assertFalse(crosscheck.floor_row("LSDIO_X1", "tt", (0.5, float("nan")), VDDH)["passed"])


class EdgeGap(unittest.TestCase):
    def test_gap_in_both_orders(self):
        for rise, fall in ((1.0, 1.06), (1.06, 1.0)):
            self.assertTrue(crosscheck.edge_gap_row("LSDIO_X1", "ss", rise, fall)["passed"], (rise, fall))
        for rise, fall in ((1.0, 1.04), (1.04, 1.0)):
            self.assertFalse(crosscheck.edge_gap_row("LSDIO_X1", "ss", rise, fall)["passed"], (rise, fall))


class Crossings(unittest.TestCase):
    def test_interpolation_and_sense(self):
        found = crosscheck.crossings([0.0, 1.0, 2.0, 3.0], [0.0, 2.0, 2.0, 0.0], 1.0)
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0][0], 0.5)
        self.assertEqual(found[0][1], 1)
        self.assertAlmostEqual(found[1][0], 2.5)
        self.assertEqual(found[1][1], -1)

    def test_delays_by_edge(self):
        rise, fall = crosscheck.edge_delays(shifter_wave(follower(0.8e-9, 1.3e-9)), VDD, VDDH)
        self.assertAlmostEqual(rise, 0.8, places=6)
        self.assertAlmostEqual(fall, 1.3, places=6)

    def test_y_never_crosses_fails(self):
        for level in (0.0, VDDH * 0.49, VDDH):
            wave = shifter_wave([(0, level), (1e-6, level)])
            with self.assertRaises(CheckError):
                crosscheck.edge_delays(wave, VDD, VDDH)

    def test_inverted_y_fails(self):
        inverted = [(time, VDDH - value) for time, value in follower(0.8e-9, 1.3e-9)]
        with self.assertRaises(CheckError):
            crosscheck.edge_delays(shifter_wave(inverted), VDD, VDDH)

    def test_average_power(self):
        wave = shifter_wave(follower(0.8e-9, 1.3e-9))
        self.assertAlmostEqual(crosscheck.average_power_uw(wave, "vdd", VDD, 0.0, 1e-6), 0.012)
        self.assertAlmostEqual(crosscheck.average_power_uw(wave, "vddh", VDDH, 0.0, 1e-6), 0.33)

    def test_power_beyond_the_waveform_fails(self):
        wave = shifter_wave(follower(0.8e-9, 1.3e-9))
        with self.assertRaises(CheckError):
            crosscheck.average_power_uw(wave, "vddh", VDDH, 0.0, 2e-6)


class Wake(unittest.TestCase):
    @staticmethod
    def wave(y_points):
        time = [index * 0.01e-9 for index in range(2001)]
        sleep_points = [(0, 0), (2e-9, 0), (2.05e-9, VDDH), (20e-9, VDDH)]
        return {"time": time, "v(sleep_n)": [ramp(sleep_points, t) for t in time],
                "v(y)": [ramp(y_points, t) for t in time]}

    def test_last_crossing_is_taken(self):
        # Y falls falsely, recovers, and falls for good at 4 ns.
        y_points = [(0, VDDH), (2.5e-9, VDDH), (2.7e-9, 0), (3e-9, VDDH), (3.9e-9, VDDH), (4.1e-9, 0), (20e-9, 0)]
        self.assertAlmostEqual(crosscheck.wake_ns(self.wave(y_points), VDDH, False), 4e-9 * 1e9 - 2.025, places=6)

    def test_rising_wake(self):
        y_points = [(0, 0), (2.9e-9, 0), (3.1e-9, VDDH), (20e-9, VDDH)]
        self.assertAlmostEqual(crosscheck.wake_ns(self.wave(y_points), VDDH, True), 0.975, places=6)

    def test_y_never_crosses_fails(self):
        for level, final_high in ((VDDH, False), (0.0, True), (VDDH, True), (0.0, False)):
            with self.assertRaises(CheckError, msg=(level, final_high)):
                crosscheck.wake_ns(self.wave([(0, level), (20e-9, level)]), VDDH, final_high)

    def test_wrong_final_level_fails(self):
        y_points = [(0, VDDH), (2.9e-9, VDDH), (3.1e-9, 0), (20e-9, 0)]
        with self.assertRaises(CheckError):
            crosscheck.wake_ns(self.wave(y_points), VDDH, True)

    def test_crossing_before_sleep_n_fails(self):
        y_points = [(0, VDDH), (1.0e-9, VDDH), (1.2e-9, 0), (20e-9, 0)]
        with self.assertRaises(CheckError):
            crosscheck.wake_ns(self.wave(y_points), VDDH, False)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        for path in sorted(self.folder.rglob("*"), reverse=True):
            path.rmdir() if path.is_dir() else path.unlink()
        self.folder.rmdir()

    def test_wrdata_is_read(self):
        wave = shifter_wave(follower(0.8e-9, 1.3e-9), step=1e-9)
        write_wave(self.folder / "wave.txt", wave)
        found = crosscheck.read_waveform(self.folder / "wave.txt", ["v(a)", "v(y)", "i(vvdd)", "i(vvddh)"])
        self.assertEqual(len(found["time"]), len(wave["time"]))
        self.assertAlmostEqual(found["v(y)"][300], wave["v(y)"][300])

    def test_missing_wave_fails(self):
        with self.assertRaises(CheckError):
            crosscheck.read_waveform(self.folder / "nokit.txt", ["v(a)"])

    def test_garbled_waves_fail(self):
        cases = {
            "empty": "",
            "header": "time v(a) v(x)\n0 0 0\n1 1 1\n",
            "word": "time v(a) v(y)\n0 0 0\n1e-9 nan 1\n",
            "short": "time v(a) v(y)\n0 0 0\n1e-9 1\n",
            "backwards": "time v(a) v(y)\n1e-9 0 0\n0 1 1\n",
            "one point": "time v(a) v(y)\n0 0 0\n",
        }
        for name, text in cases.items():
            (self.folder / "wave.txt").write_text(text)
            with self.assertRaises(CheckError, msg=name):
                crosscheck.read_waveform(self.folder / "wave.txt", ["v(a)", "v(y)"])

    def test_ports(self):
        netlist = self.folder / "cell.spice"
        netlist.write_text(".subckt LSSLP_X1 A SLEEP_N Y VDD VDDH VSS\n.ends\n")
        self.assertEqual(crosscheck.ports(netlist, "LSSLP_X1"), ["a", "sleep_n", "y", "vdd", "vddh", "vss"])
        for text in (".subckt LSDIO_X1 A Y VDD VDDH VSS\n.ends\n",
                     ".subckt LSSLP_X1 A SLEEP_N Y VDD VDDH VSS NW\n.ends\n",
                     ".subckt LSSLP_X1 A SLEEP_N VDD VDDH VSS\n.ends\n"):
            netlist.write_text(text)
            with self.assertRaises(CheckError, msg=text):
                crosscheck.ports(netlist, "LSSLP_X1")
        with self.assertRaises(CheckError):
            crosscheck.ports(self.folder / "nokit.spice", "LSSLP_X1")

    def study_run(self, log, figures_text="delay_ns = 1.1\n", error=""):
        run = self.folder / "first" / "tt"
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.log").write_text(log)
        (run / "figures.txt").write_text(figures_text)
        (run / "figures.err").write_text(error)
        return self.folder / "first"

    def second_run(self, wave):
        run = self.folder / "second"
        run.mkdir(exist_ok=True)
        write_wave(run / "wave.txt", wave)
        return done(run)

    def test_shifter_rows_pass(self):
        rows = crosscheck.shifter_rows("LSDIO_X1", "tt", self.study_run(STUDY_LOG),
                                       self.second_run(shifter_wave(follower(0.9e-9, 1.1e-9))))
        self.assertEqual([row["figure"] for row in rows],
                         ["delay_rise_ns", "delay_fall_ns", "power_uw", "power_vdd_uw", "cv2f_floor_uw", "edge_gap"])
        self.assertTrue(all(row["passed"] for row in rows), rows)

    def test_swapped_edges_fail(self):
        rows = crosscheck.shifter_rows("LSDIO_X1", "tt", self.study_run(STUDY_LOG),
                                       self.second_run(shifter_wave(follower(1.1e-9, 0.9e-9))))
        failed = {row["figure"] for row in rows if not row["passed"]}
        self.assertEqual(failed, {"delay_rise_ns", "delay_fall_ns"})

    def test_y_never_crosses_is_a_failed_row(self):
        rows = crosscheck.shifter_rows("LSDIO_X1", "tt", self.study_run(STUDY_LOG),
                                       self.second_run(shifter_wave([(0, 0), (1e-6, 0)])))
        for row in rows[:5]:
            self.assertFalse(row["passed"], row)
            self.assertIsNone(row["second"])
        self.assertIn("never rises", rows[0]["note"])
        self.assertIn("FAIL", crosscheck.table(rows))

    def test_missing_and_garbled_study_fail(self):
        second = self.second_run(shifter_wave(follower(0.9e-9, 1.1e-9)))
        garbled = STUDY_LOG.replace("delay_fall_ns = 1.1", "delay_fall_ns = 1.1x")
        failing = STUDY_LOG.replace("t_fall ", "Error: measure  t_fall  :trig or targ value not found\nt_xxx ")
        for first in (self.folder / "nokit", self.study_run(garbled), self.study_run(failing),
                      self.study_run(STUDY_LOG, error="ngspice exited non-zero")):
            rows = crosscheck.shifter_rows("LSDIO_X1", "tt", first, second)
            self.assertTrue(all(not row["passed"] for row in rows), rows)

    def test_second_run_that_did_not_run_fails(self):
        future = concurrent.futures.Future()
        future.set_exception(CheckError("ngspice exited 1"))
        rows = crosscheck.shifter_rows("LSDIO_X1", "tt", self.study_run(STUDY_LOG), future)
        self.assertTrue(all(not row["passed"] for row in rows[:5]))
        self.assertIn("ngspice exited 1", rows[0]["note"])

    def test_wake_rows_missing_wave_fails(self):
        run = self.folder / "wake"
        run.mkdir()
        rows = crosscheck.wake_rows("tt", self.folder / "nokit", done(run))
        self.assertEqual(len(rows), 2)
        self.assertTrue(all(not row["passed"] for row in rows))


if __name__ == "__main__":
    unittest.main()
