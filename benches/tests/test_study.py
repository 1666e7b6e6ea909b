import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "benches" / "study.sh"
EXTRACTED = ROOT / "tests" / "cases" / "bench" / "extracted_lsdio_x1.spice"
FIGURE = re.compile(r"(\w+) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)")

# X9 is Y's pull-down, and an hv PMOS in its place passes check_netlist but leaves Y high
PULL_DOWN = re.compile(r"^(X9 Y__label1xt0 .*) sg13_hv_nmos ", re.MULTILINE)


class Study(unittest.TestCase):

    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.scratch = Path(scratch.name)
        self.run_dir = self.scratch / "run"
        self.header = self.write_header("header.spice")

    def write_header(self, name, vdd=1.2, models=None):
        if models is None:
            models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        path = self.scratch / name
        path.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n"
                        f".lib {models}/cornerMOShv.lib mos_tt\n"
                        ".temp 25\n"
                        f".param vdd={vdd}\n"
                        ".param vddh=3.3\n")
        return path

    def write_netlist(self, name, text):
        path = self.scratch / name
        path.write_text(text)
        return path

    def study(self, *arguments, header=None, netlist=EXTRACTED, **changes):
        environment = os.environ | {
            "SIGNOFF_DIR": str(self.run_dir),
            "SIGNOFF_HEADER": str(header or self.header),
            "SIGNOFF_NETLIST": str(netlist),
        }
        for name, value in changes.items():
            if value is None:
                environment.pop(name, None)
            else:
                environment[name] = value
        return subprocess.run(["bash", str(STUDY), *arguments], capture_output=True, text=True,
                              cwd=ROOT, env=environment)

    def assertRefused(self, done, status, words=None):
        self.assertEqual(done.returncode, status, done.stderr)
        self.assertEqual(done.stdout, "")
        if words:
            self.assertIn(words, done.stderr)
        self.assertFalse((self.run_dir / "shifter").exists(), "a run folder was made")


class WrongCall(Study):

    def test_no_cell(self):
        self.assertRefused(self.study(), 2, "usage: ")

    def test_two_cells(self):
        self.assertRefused(self.study("LSDIO_X1", "LSDCVS_X1"), 2, "usage: ")

    def test_unknown_cell(self):
        self.assertRefused(self.study("NOKIT_X1"), 2, "no study bench for cell 'NOKIT_X1'")

    def test_cell_in_lower_case(self):
        self.assertRefused(self.study("lsdio_x1"), 2, "no study bench for cell 'lsdio_x1'")

    def test_empty_cell(self):
        self.assertRefused(self.study(""), 2)

    def test_signoff_variable_unset_or_empty(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            for value in (None, ""):
                with self.subTest(name=name, value=value):
                    self.assertRefused(self.study("LSDIO_X1", **{name: value}), 2, f"{name} is not set")


class Inputs(Study):

    def test_header_missing_or_empty(self):
        empty = self.write_netlist("empty.spice", "")
        for header in (self.scratch / "missing.spice", empty):
            with self.subTest(header=header.name):
                self.assertRefused(self.study("LSDIO_X1", header=header), 1, "is missing or empty")

    def test_netlist_missing_or_empty(self):
        empty = self.write_netlist("empty.spice", "")
        for netlist in (self.scratch / "missing.spice", empty):
            with self.subTest(netlist=netlist.name):
                self.assertRefused(self.study("LSDIO_X1", netlist=netlist), 1, "is missing or empty")

    def test_garbled_netlist(self):
        good = EXTRACTED.read_text()
        garbled = {
            "cut": (re.sub(r"(?ms)^Cw100 .*", "", good), "has no .ends"),
            "unknown_model": (good.replace(" sg13_hv_nmos ", " nokit_nmos ", 1), "not a kit MOS device"),
            "bad_value": (re.sub(r"(?m)^(Rw0 \S+ \S+) \S+", r"\1 38.6x", good), "is not a number"),
            "stray_continuation": ("+ 1.5e-15\n" + good, "continuation without a line"),
        }
        for name, (text, words) in garbled.items():
            with self.subTest(name=name):
                self.assertNotEqual(text, good)
                netlist = self.write_netlist(f"{name}.spice", text)
                done = self.study("LSDIO_X1", netlist=netlist)
                self.assertRefused(done, 1, f"check_netlist: {netlist}")
                self.assertIn(words, done.stderr)

    def test_netlist_of_another_cell(self):
        done = self.study("LSSLP_X1")
        self.assertRefused(done, 1, "subcircuit is not LSSLP_X1")
        self.assertFalse((self.run_dir / "shifter_slp").exists())
        self.assertFalse((self.run_dir / "standby_slp").exists())

    def test_kit_missing(self):
        kit = self.scratch / "nokit"
        kit.mkdir()
        self.assertRefused(self.study("LSDIO_X1", PDK_ROOT=str(kit)), 2, "not found")

    def test_pdk_root_unset(self):
        done = self.study("LSDIO_X1", PDK_ROOT=None)
        self.assertNotEqual(done.returncode, 0)
        self.assertEqual(done.stdout, "")
        self.assertIn("PDK_ROOT is not set", done.stderr)


class Runs(Study):
    # Each case is one ngspice run of benches/shifter.sp, about a second and a half.

    def assertNoFigures(self, done):
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertEqual(done.stdout, "")

    def test_good_run(self):
        done = self.study("LSDIO_X1")
        self.assertEqual(done.returncode, 0, done.stderr)
        names = []
        for line in done.stdout.splitlines():
            match = FIGURE.fullmatch(line)
            self.assertIsNotNone(match, line)
            self.assertGreater(float(match[2]), 0, line)
            names.append(match[1])
        self.assertEqual(names, ["delay_ns", "power_uw", "pdp_fj", "leakage_nw"])

        deck = (self.run_dir / "shifter" / "deck.sp").read_text().splitlines()
        self.assertEqual(deck[1:3], [f".include {self.header}", f".include {EXTRACTED}"])
        self.assertIn("Xdut a y vdd vddh vss LSDIO_X1", deck)

    def test_pull_down_broken(self):
        text, count = PULL_DOWN.subn(r"\1 sg13_hv_pmos ", EXTRACTED.read_text())
        self.assertEqual(count, 1)
        done = self.study("LSDIO_X1", netlist=self.write_netlist("pull_down.spice", text))
        self.assertNoFigures(done)
        self.assertIn("Y never crosses half VDDH", done.stderr)

    def test_vdd_too_low(self):
        done = self.study("LSDIO_X1", header=self.write_header("low.spice", vdd=0.1))
        self.assertNoFigures(done)
        self.assertIn("measure t_rise failed", done.stderr)

    def test_header_naming_a_missing_library(self):
        header = self.write_header("nokit.spice", models=self.scratch / "nokit")
        done = self.study("LSDIO_X1", header=header)
        self.assertNoFigures(done)
        self.assertIn("ngspice exited non-zero", done.stderr)

    def test_relative_paths(self):
        done = self.study("LSDIO_X1", header=os.path.relpath(self.header, ROOT), netlist=EXTRACTED.relative_to(ROOT))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(len(done.stdout.splitlines()), 4)


if __name__ == "__main__":
    unittest.main()
