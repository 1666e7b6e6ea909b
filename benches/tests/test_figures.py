import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIGURES = ROOT / "benches" / "figures.py"
CASES = ROOT / "tests" / "cases" / "bench"
CORNER_LIMITS = ["--max", "delay_ns=2.0", "--max", "power_uw=1.5", "--max", "leakage_nw=1.0"]
LOW_VDD_LIMITS = ["--max", "delay_ns=50"]
PDP_LIMITS = CORNER_LIMITS + ["--max", "pdp_fj=1.0"]

sys.path.insert(0, str(ROOT / "benches"))
import figures as shifter_figures  # noqa: E402


def figures(*arguments, environment=None):
    return subprocess.run([sys.executable, str(FIGURES), *map(str, arguments)], capture_output=True, text=True,
                          env=environment, timeout=60)


def printed(done):
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name in values:
            raise AssertionError(f"unexpected output line: {line}")
        values[name] = float(value)
    return values


class Limits(unittest.TestCase):

    def passes(self, case, limits):
        done = figures(CASES / f"shifter_{case}.txt", *limits)
        self.assertEqual(done.returncode, 0, done.stderr)
        return printed(done)

    def misses(self, case, limits, figure):
        done = figures(CASES / f"shifter_{case}.txt", *limits)
        self.assertEqual(done.returncode, 3, done.stderr)
        self.assertIn(f"{figure} = ", done.stderr)
        self.assertIn("above its limit", done.stderr)
        return printed(done)

    def test_inside_rise_slower(self):
        values = self.passes("inside_rise", CORNER_LIMITS)
        self.assertAlmostEqual(values["delay_ns"], 1.999)
        self.assertAlmostEqual(values["power_uw"], 1.499)
        self.assertAlmostEqual(values["leakage_nw"], 0.999)
        self.assertAlmostEqual(values["pdp_fj"], 1.499 * 1.999, places=4)

    def test_inside_fall_slower(self):
        values = self.passes("inside_fall", CORNER_LIMITS)
        self.assertAlmostEqual(values["delay_ns"], 1.999)
        self.assertAlmostEqual(values["leakage_nw"], 0.999)

    def test_delay_past_on_rise(self):
        values = self.misses("delay_past_rise", CORNER_LIMITS, "delay_ns")
        self.assertAlmostEqual(values["delay_ns"], 2.001)

    def test_delay_past_on_fall(self):
        values = self.misses("delay_past_fall", CORNER_LIMITS, "delay_ns")
        self.assertAlmostEqual(values["delay_ns"], 2.001)

    def test_power_past(self):
        values = self.misses("power_past", CORNER_LIMITS, "power_uw")
        self.assertAlmostEqual(values["power_uw"], 1.501)

    def test_leakage_past_with_a_low(self):
        values = self.misses("leakage_past_a0", CORNER_LIMITS, "leakage_nw")
        self.assertAlmostEqual(values["leakage_nw"], 1.001)

    def test_leakage_past_with_a_high(self):
        values = self.misses("leakage_past_a1", CORNER_LIMITS, "leakage_nw")
        self.assertAlmostEqual(values["leakage_nw"], 1.001)

    def test_low_vdd_inside(self):
        values = self.passes("low_vdd_inside", LOW_VDD_LIMITS)
        self.assertAlmostEqual(values["delay_ns"], 49.99)

    def test_low_vdd_past(self):
        values = self.misses("low_vdd_past", LOW_VDD_LIMITS, "delay_ns")
        self.assertAlmostEqual(values["delay_ns"], 50.01)

    def test_each_figure_at_its_limit(self):
        values = self.passes("at_limits", CORNER_LIMITS)
        self.assertEqual(values["delay_ns"], 2.0)
        self.assertEqual(values["power_uw"], 1.5)
        self.assertEqual(values["leakage_nw"], 1.0)

    def test_pdp_inside(self):
        values = self.passes("pdp_inside", PDP_LIMITS)
        self.assertAlmostEqual(values["pdp_fj"], 0.999)

    def test_pdp_past_with_delay_and_power_inside(self):
        done = figures(CASES / "shifter_pdp_past.txt", *PDP_LIMITS)
        self.assertEqual(done.returncode, 3, done.stderr)
        self.assertEqual(done.stderr.strip().splitlines(), ["figures: pdp_fj = 1.001 is above its limit 1"])
        values = printed(done)
        self.assertAlmostEqual(values["delay_ns"], 1.0)
        self.assertAlmostEqual(values["power_uw"], 1.001)

    def test_unknown_limit(self):
        done = figures(CASES / "shifter_inside_rise.txt", "--max", "delay=2.0")
        self.assertEqual(done.returncode, 2)
        self.assertEqual(done.stdout, "")

    def test_garbled_limit(self):
        for bound in ("delay_ns=abc", "delay_ns", "pdp_fj=", "power_uw=1.5.1"):
            with self.subTest(bound=bound):
                done = figures(CASES / "shifter_inside_rise.txt", "--max", bound)
                self.assertEqual(done.returncode, 2)
                self.assertEqual(done.stdout, "")


class BrokenLogs(unittest.TestCase):

    def fails(self, log, message, environment=None):
        done = figures(*([log] if log else []), environment=environment)
        self.assertEqual(done.returncode, 1, done.stdout)
        self.assertEqual(done.stdout, "")
        self.assertIn(message, done.stderr)

    def test_missing_log(self):
        log = CASES / "shifter_missing.txt"
        self.assertFalse(log.exists())
        self.fails(log, f"cannot read {log}")

    def test_missing_measure(self):
        self.fails(CASES / "shifter_missing_measure.txt", "no value of leakage_a1_nw")

    def test_doubled_measure(self):
        self.fails(CASES / "shifter_doubled_measure.txt", "delay_fall_ns is printed 2 times")

    def test_garbled_value(self):
        self.fails(CASES / "shifter_garbled_value.txt", "power_vddh_uw = '0.4.1' is not a number")

    def test_zero_value(self):
        self.fails(CASES / "shifter_zero_value.txt", "leakage_a1_nw = 0.0 is not a positive number")

    def test_ngspice_error(self):
        self.fails(CASES / "shifter_ngspice_error.txt", "Could not find library file cornerMOSlv.lib")

    def test_failed_measure(self):
        self.fails(CASES / "shifter_failed_measure.txt", "ngspice measure failed: i_vdd")

    def test_never_crosses(self):
        self.fails(CASES / "shifter_never_crosses.txt", "Y never crosses half VDDH after A rises")

    def test_never_crosses_on_fall(self):
        self.fails(CASES / "shifter_never_crosses_fall.txt", "Y never crosses half VDDH after A falls")

    def test_empty_log(self):
        with tempfile.TemporaryDirectory() as folder:
            log = pathlib.Path(folder) / "run.log"
            log.write_text("")
            self.fails(log, "no value of delay_rise_ns")

    def test_no_log_and_no_signoff_dir(self):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        self.fails(None, "SIGNOFF_DIR is not set", environment)


class EachMeasure(unittest.TestCase):
    # Every printed measure is edited in turn in a case that reads cleanly.

    def setUp(self):
        self.lines = (CASES / "shifter_inside_rise.txt").read_text().splitlines()

    def edited(self, name, value=None, copies=1):
        out = []
        for line in self.lines:
            if line.startswith(f"{name} = "):
                line = line if value is None else f"{name} = {value}"
                out.extend([line] * copies)
            else:
                out.append(line)
        return "\n".join(out)

    def refused(self, text, words):
        with self.assertRaises(shifter_figures.BenchError) as caught:
            shifter_figures.raw_values(text, "case")
        self.assertIn(words, str(caught.exception))

    def test_unedited_case_is_read(self):
        values = shifter_figures.raw_values(self.edited("delay_rise_ns"), "case")
        self.assertEqual(sorted(values), sorted(shifter_figures.RAW))

    def test_missing(self):
        for name in shifter_figures.RAW:
            with self.subTest(name=name):
                self.refused(self.edited(name, copies=0), f"no value of {name}")

    def test_doubled(self):
        for name in shifter_figures.RAW:
            with self.subTest(name=name):
                self.refused(self.edited(name, copies=2), f"{name} is printed 2 times")

    def test_garbled(self):
        for name in shifter_figures.RAW:
            for value in ("", "abc", "1.2.3", "nan", "inf", "0x1", "1,5"):
                with self.subTest(name=name, value=value):
                    self.refused(self.edited(name, value), "is not a number")

    def test_zero_and_just_below(self):
        # A measure that did not run must never be read as zero
        for name in shifter_figures.RAW:
            for value in ("0", "0.0", "-0", "-1e-12"):
                with self.subTest(name=name, value=value):
                    self.refused(self.edited(name, value), "is not a positive number")

    def test_overflow(self):
        for name in shifter_figures.RAW:
            with self.subTest(name=name):
                self.refused(self.edited(name, "1e999"), "is not a positive number")

    def test_empty_text(self):
        self.refused("", "no value of delay_rise_ns")

    def test_failed_measure_of_each_edge(self):
        for measure, edge in (("t_rise", "rises"), ("t_fall", "falls")):
            with self.subTest(measure=measure):
                text = self.edited("delay_rise_ns") + f"\nError: measure  {measure}  trig(TARG) : out of interval\n"
                self.refused(text, f"Y never crosses half VDDH after A {edge}")

    def test_failed_measure_of_the_power(self):
        for measure in ("i_vdd", "i_vddh"):
            with self.subTest(measure=measure):
                failed = f" meas tran {measure} avg i(v{measure[2:]}) from=1u to=2u failed!"
                text = re.sub(rf"(?m)^{measure} .*$", failed, self.edited("delay_rise_ns"))
                self.refused(text, f"ngspice measure failed: {measure}")


class SignoffPost(unittest.TestCase):

    def test_reads_run_log_in_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "shifter_inside_fall.txt", pathlib.Path(folder) / "run.log")
            done = figures(environment=os.environ | {"SIGNOFF_DIR": folder})
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(list(printed(done)), ["delay_ns", "power_uw", "pdp_fj", "leakage_nw"])

    def test_empty_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            done = figures(environment=os.environ | {"SIGNOFF_DIR": folder})
        self.assertEqual(done.returncode, 1)
        self.assertIn("run.log", done.stderr)

    def test_signoff_dir_set_to_nothing(self):
        # A run.log in the working folder must not stand in for the run's own
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "shifter_inside_fall.txt", pathlib.Path(folder) / "run.log")
            done = subprocess.run([sys.executable, str(FIGURES)], capture_output=True, text=True, cwd=folder,
                                  env=os.environ | {"SIGNOFF_DIR": ""}, timeout=60)
        self.assertEqual(done.returncode, 1)
        self.assertEqual(done.stdout, "")
        self.assertIn("SIGNOFF_DIR is not set", done.stderr)


if __name__ == "__main__":
    unittest.main()
