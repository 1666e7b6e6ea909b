import os
import re
import shutil
import subprocess
import sys
import tempfile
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


class Edited(unittest.TestCase):
    # Variants of a clean case are written to a scratch folder, one measure edited at a time.

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.scratch = Path(scratch.name)

    def variant(self, case, name, value=None, copies=1):
        measure = re.compile(rf"\s*{name}\s*=")
        out = []
        for line in (CASES / case).read_text().splitlines():
            if measure.match(line):
                if value is not None:
                    line = re.sub(rf"^(\s*{name}\s*=\s*)\S*", lambda match: match[1] + value, line)
                out.extend([line] * copies)
            else:
                out.append(line)
        log = self.scratch / f"{case}.{name}.log"
        log.write_text("\n".join(out) + "\n")
        return log

    def assertRefused(self, log, words):
        with self.assertRaises(standby_figures.FigureError) as caught:
            standby_figures.figures(standby_figures.read_measures(log))
        self.assertIn(words, str(caught.exception))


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


class EachMeasure(Edited):
    CASE = "standby_typ_inside.txt"

    def test_unedited_case_is_read(self):
        measures = standby_figures.read_measures(self.variant(self.CASE, "wake_vddh"))
        self.assertEqual(sorted(measures), sorted(standby_figures.NAMES))

    def test_missing(self):
        for name in standby_figures.NAMES:
            with self.subTest(name=name):
                self.assertRefused(self.variant(self.CASE, name, copies=0), f"no {name}")

    def test_doubled(self):
        for name in standby_figures.NAMES:
            with self.subTest(name=name):
                self.assertRefused(self.variant(self.CASE, name, copies=2), f"{name} is printed twice")

    def test_garbled(self):
        for name in standby_figures.NAMES:
            for value in ("", "abc", "1.2.3", "nan", "inf", "0x1", "1,5"):
                with self.subTest(name=name, value=value):
                    self.assertRefused(self.variant(self.CASE, name, value), f"{name} has no number")

    def test_failed(self):
        for name in standby_figures.NAMES:
            with self.subTest(name=name):
                self.assertRefused(self.variant(self.CASE, name, "failed"), f"the measure {name} failed")

    def test_empty_log(self):
        log = self.scratch / "empty.log"
        log.write_text("")
        self.assertRefused(log, "no standby_a0_ylow_nw")


class Wake(Edited):
    # Y must end within 10% of its rail: at most 0.1 VDDH with A = 0 and at least 0.9 VDDH with A = 1.

    def wake(self, case, name, value):
        return standby_figures.figures(standby_figures.read_measures(self.variant(case, name, value)))["wake_ns"]

    def test_settled_at_the_limits(self):
        for case, low, high in (("standby_typ_inside.txt", "0.33", "2.97"), ("standby_slow_inside.txt", "0.3", "2.7")):
            with self.subTest(case=case):
                self.assertAlmostEqual(self.wake(case, "wake_a0_y_end", low), 4.99)
                self.assertAlmostEqual(self.wake(case, "wake_a1_y_end", high), 4.99)

    def test_low_end_just_past(self):
        for case, end in (("standby_typ_inside.txt", "0.3301"), ("standby_slow_inside.txt", "0.3001")):
            with self.subTest(case=case):
                self.assertRefused(self.variant(case, "wake_a0_y_end", end), f"wake with A = 0: Y ends at {end} V, above")

    def test_high_end_just_past(self):
        for case, end in (("standby_typ_inside.txt", "2.9699"), ("standby_slow_inside.txt", "2.6999")):
            with self.subTest(case=case):
                self.assertRefused(self.variant(case, "wake_a1_y_end", end), f"wake with A = 1: Y ends at {end} V, below")

    def test_crossing_not_after_sleep_n(self):
        # A last crossing at or before SLEEP_N is Y settling from the hold, not a wake
        for state in standby_figures.INPUTS:
            for value in ("0", "0.0", "-1e-12"):
                with self.subTest(state=state, value=value):
                    self.assertRefused(self.variant("standby_typ_inside.txt", f"wake_{state}", value),
                                       f"wake with A = {state[1]}: Y's last crossing is")

    def test_failed_wake_of_each_input(self):
        for state in standby_figures.INPUTS:
            with self.subTest(state=state):
                log = self.variant("standby_typ_inside.txt", f"wake_{state}", copies=0)
                with log.open("a") as out:
                    out.write(f"Error: measure  wake_{state}  trig(TARG) : out of interval\n")
                    out.write(f" meas tran wake_{state} trig v(sleep_n) val=1.65 rise=1 targ v(y) val=1.65 "
                              "cross=last failed!\n")
                self.assertRefused(log, f"the measure wake_{state} failed")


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

    def test_overflow_is_not_printed(self):
        for name, figure in (("standby_a1_ylow_nw", "standby_nw"), ("y_current_a0_yhigh_na", "y_off_na"),
                             ("wake_a1", "wake_ns")):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                log = Path(folder) / "run.log"
                text = (CASES / "standby_typ_inside.txt").read_text()
                log.write_text(re.sub(rf"(?m)^({name}\s*=\s*)\S+", r"\g<1>1e999", text))
                done = self.run_script(str(log))
                self.assertEqual(done.returncode, 1)
                self.assertNotIn(f"{figure} = ", done.stdout)
                self.assertIn(f"{figure} is inf", done.stderr)

    def test_no_log_and_no_signoff_dir(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = self.run_script(environment=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)

    def test_signoff_dir_set_to_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "standby_ok.txt", Path(folder) / "run.log")
            done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, cwd=folder,
                                  env=os.environ | {"SIGNOFF_DIR": ""})
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")


if __name__ == "__main__":
    unittest.main()
