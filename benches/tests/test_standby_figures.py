import os
import subprocess
import sys
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import standby_figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench"
SCRIPT = ROOT / "benches" / "standby_figures.py"


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "ivlift.limits.toml").read_text())["spec"]
    return next(entry["max"] for entry in rows if entry["name"] == row)


def figures(case):
    return standby_figures.figures(standby_figures.read_measures(CASES / case))


class Limits(unittest.TestCase):
    def test_typical_just_inside(self):
        found = figures("standby_typ_inside.txt")
        self.assertAlmostEqual(found["standby_nw"], 0.0499)
        self.assertAlmostEqual(found["y_off_na"], 0.0149)
        self.assertAlmostEqual(found["wake_ns"], 4.99)
        self.assertLessEqual(found["standby_nw"], limit("slp_standby_typ"))
        self.assertLessEqual(found["y_off_na"], limit("slp_y_off_typ"))
        self.assertLessEqual(found["wake_ns"], limit("slp_wake"))

    def test_typical_just_past(self):
        found = figures("standby_typ_past.txt")
        self.assertAlmostEqual(found["standby_nw"], 0.0501)
        self.assertAlmostEqual(found["y_off_na"], 0.0151)
        self.assertAlmostEqual(found["wake_ns"], 5.01)
        self.assertGreater(found["standby_nw"], limit("slp_standby_typ"))
        self.assertGreater(found["y_off_na"], limit("slp_y_off_typ"))
        self.assertGreater(found["wake_ns"], limit("slp_wake"))

    def test_slow_just_inside(self):
        found = figures("standby_slow_inside.txt")
        self.assertAlmostEqual(found["standby_nw"], 0.499)
        self.assertAlmostEqual(found["y_off_na"], 0.149)
        self.assertAlmostEqual(found["wake_ns"], 4.99)
        self.assertLessEqual(found["standby_nw"], limit("slp_standby_slow"))
        self.assertLessEqual(found["y_off_na"], limit("slp_y_off_slow"))

    def test_slow_just_past(self):
        found = figures("standby_slow_past.txt")
        self.assertAlmostEqual(found["standby_nw"], 0.501)
        self.assertAlmostEqual(found["y_off_na"], 0.151)
        self.assertAlmostEqual(found["wake_ns"], 5.01)
        self.assertGreater(found["standby_nw"], limit("slp_standby_slow"))
        self.assertGreater(found["y_off_na"], limit("slp_y_off_slow"))


class Larger(unittest.TestCase):
    # Each limit case puts its largest value in another state, so every choice
    # is made in both orders: A = 0 over A = 1 and the reverse, Y low over Y high
    # and the reverse, and the wake with A = 0 over A = 1 and the reverse.
    def test_standby_picks_each_state(self):
        expected = {
            "standby_typ_inside.txt": "a0_yhigh",
            "standby_typ_past.txt": "a1_ylow",
            "standby_slow_inside.txt": "a0_ylow",
            "standby_slow_past.txt": "a1_yhigh",
        }
        for case, state in expected.items():
            with self.subTest(case=case):
                measures = standby_figures.read_measures(CASES / case)
                others = [measures[f"standby_{other}_nw"] for other in standby_figures.STATES if other != state]
                self.assertGreater(measures[f"standby_{state}_nw"], max(others))
                self.assertEqual(figures(case)["standby_nw"], measures[f"standby_{state}_nw"])

    def test_y_off_picks_each_state(self):
        expected = {
            "standby_typ_inside.txt": "a1_ylow",
            "standby_typ_past.txt": "a0_yhigh",
            "standby_slow_inside.txt": "a1_yhigh",
            "standby_slow_past.txt": "a0_ylow",
        }
        for case, state in expected.items():
            with self.subTest(case=case):
                measures = standby_figures.read_measures(CASES / case)
                others = [abs(measures[f"y_current_{other}_na"]) for other in standby_figures.STATES if other != state]
                self.assertGreater(abs(measures[f"y_current_{state}_na"]), max(others))
                self.assertEqual(figures(case)["y_off_na"], abs(measures[f"y_current_{state}_na"]))

    def test_wake_picks_each_input(self):
        expected = {
            "standby_typ_inside.txt": "a0",
            "standby_typ_past.txt": "a1",
            "standby_slow_inside.txt": "a1",
            "standby_slow_past.txt": "a0",
        }
        for case, state in expected.items():
            with self.subTest(case=case):
                measures = standby_figures.read_measures(CASES / case)
                other = "a1" if state == "a0" else "a0"
                self.assertGreater(measures[f"wake_{state}"], measures[f"wake_{other}"])
                self.assertAlmostEqual(figures(case)["wake_ns"], measures[f"wake_{state}"] * 1e9)

    def test_negative_current_first(self):
        # -0.0151 nA comes before +0.0149 nA, and the signed largest would pass
        found = figures("standby_negative_first.txt")
        self.assertAlmostEqual(found["y_off_na"], 0.0151)
        self.assertGreater(found["y_off_na"], limit("slp_y_off_typ"))

    def test_negative_current_last(self):
        found = figures("standby_negative_last.txt")
        self.assertAlmostEqual(found["y_off_na"], 0.0151)
        self.assertGreater(found["y_off_na"], limit("slp_y_off_typ"))


class Refused(unittest.TestCase):
    def assertRefused(self, case, words):
        with self.assertRaises(standby_figures.FigureError) as caught:
            figures(case)
        self.assertIn(words, str(caught.exception))

    def test_missing_log(self):
        self.assertRefused("standby_no_such_log.txt", "cannot read")

    def test_missing_measure(self):
        self.assertRefused("standby_missing.txt", "no wake_a1")

    def test_doubled_measure(self):
        self.assertRefused("standby_doubled.txt", "standby_a1_ylow_nw is printed twice")

    def test_garbled_value(self):
        self.assertRefused("standby_garbled.txt", "y_current_a0_yhigh_na has no number")

    def test_failed_measure(self):
        self.assertRefused("standby_failed.txt", "the measure wake_a0 failed")

    def test_wake_that_never_settles(self):
        # Y crosses half VDDH once and stops at 1.3 V, so there is no wake time, never a zero
        self.assertRefused("standby_not_woken.txt", "Y ends at 1.3 V")


class Command(unittest.TestCase):
    def run_script(self, *arguments, environment=None):
        return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True,
                              env=environment or os.environ.copy())

    def test_prints_the_three_figures(self):
        done = self.run_script(str(CASES / "standby_ok.txt"))
        self.assertEqual(done.returncode, 0, done.stderr)
        names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
        self.assertEqual(names, ["standby_nw", "y_off_na", "wake_ns"])

    def test_reads_the_signoff_folder(self):
        environment = os.environ.copy()
        environment["SIGNOFF_DIR"] = str(CASES / "standby_no_such_folder")
        done = self.run_script(environment=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("run.log", done.stderr)

    def test_failure_exits_non_zero(self):
        done = self.run_script(str(CASES / "standby_failed.txt"))
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("standby_figures: ", done.stderr)


if __name__ == "__main__":
    unittest.main()
