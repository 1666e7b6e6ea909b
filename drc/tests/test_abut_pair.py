import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "drc" / "abut_pair.py"
CASES = ROOT / "tests" / "cases" / "abut"
WELLS = "NW.b1,NBL.c,NBL.d"

# The layout half needs the klayout module, which the EDA interpreter carries
if os.environ.get("PYTHON_EXE"):
    PYTHON = os.environ["PYTHON_EXE"]
elif pathlib.Path("/opt/eda/bin/python").exists():
    PYTHON = "/opt/eda/bin/python"
else:
    PYTHON = "python3"

ENVIRONMENT = {"PDK_ROOT": "/opt/pdk", **os.environ}

# TINY carries a VDDH pin, BARE only a VSS one
FIXTURE = f"""
import sys
sys.path.insert(0, {str(ROOT / "drc")!r})
import abut_pair
import klayout.db as db

properties, _ = abut_pair.kit_paths()
layers = abut_pair.kit_layers(properties, ["Metal2.pin", "Metal2.text", "prBoundary.boundary"])
layout = db.Layout()
layout.dbu = 0.001
for name, label in (("TINY", "VDDH"), ("BARE", "VSS")):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*layers["prBoundary.boundary"])).insert(db.Box(0, 0, 1000, 2000))
    cell.shapes(layout.layer(*layers["Metal2.pin"])).insert(db.Box(400, 200, 600, 1800))
    cell.shapes(layout.layer(*layers["Metal2.text"])).insert(db.Text(label, 500, 1000))
layout.write(sys.argv[1])
"""

# Stands in for run_drc.py: copies STUB_REPORT into the run folder, prints STUB_PRINT and exits STUB_STATUS
STUB_DECK = """
import os, pathlib, shutil, sys
run_dir = pathlib.Path(next(arg for arg in sys.argv if arg.startswith("--run_dir=")).split("=", 1)[1])
if os.environ.get("STUB_REPORT"):
    shutil.copy(os.environ["STUB_REPORT"], run_dir / "stub.lyrdb")
print(os.environ.get("STUB_PRINT", ""))
sys.exit(int(os.environ["STUB_STATUS"]))
"""

METAL2_BOXES = f"""
import sys
sys.path.insert(0, {str(ROOT / "drc")!r})
import abut_pair
import klayout.db as db

properties, _ = abut_pair.kit_paths()
metal = abut_pair.kit_layers(properties, ["Metal2.drawing"])["Metal2.drawing"]
layout = db.Layout()
layout.read(sys.argv[1])
for shape in layout.cell(sys.argv[2]).shapes(layout.layer(*metal)).each():
    print(shape.box)
"""


def run(*args, python=sys.executable, **extra):
    return subprocess.run([python, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          env={**ENVIRONMENT, **extra}, timeout=120)


# REPORT READER

class Report(unittest.TestCase):
    def judge(self, name, *options):
        return run("--report", CASES / name, *options)

    def test_clean_passes(self):
        done = self.judge("clean.lyrdb")
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("clean", done.stdout)

    def test_any_item_fails(self):
        done = self.judge("wells.lyrdb")
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertEqual(done.stdout.splitlines()[:3], ["NW.b1 1", "NBL.c 1", "NBL.d 1"])

    def test_expect_all_three(self):
        done = self.judge("wells.lyrdb", "--expect", WELLS)
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def test_expect_one_missing(self):
        for name, missing in (("wells_no_nw_b1.lyrdb", "NW.b1"), ("wells_no_nbl_d.lyrdb", "NBL.d")):
            with self.subTest(name):
                done = self.judge(name, "--expect", WELLS)
                self.assertEqual(done.returncode, 1, done.stderr)
                self.assertIn(f"{missing} expected but not reported", done.stdout)

    def test_expect_on_clean_fails(self):
        self.assertEqual(self.judge("clean.lyrdb", "--expect", WELLS).returncode, 1)

    def test_unreadable_reports_fail(self):
        for name in ("truncated.lyrdb", "unknown_category.lyrdb", "missing.lyrdb"):
            for options in ((), ("--expect", WELLS)):
                with self.subTest(name, options=options):
                    done = self.judge(name, *options)
                    self.assertEqual(done.returncode, 2, done.stdout)
                    self.assertIn(name, done.stderr)


# LAYOUT AND DECK

class Pair(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.folder = pathlib.Path(cls.scratch.name)
        cls.gds = cls.folder / "TINY.gds"
        subprocess.run([PYTHON, "-c", FIXTURE, str(cls.gds)], check=True, env=ENVIRONMENT, timeout=60)
        cls.stub = cls.folder / "stub_deck.py"
        cls.stub.write_text(STUB_DECK)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def pair(self, *options, gds=None, **extra):
        return run(gds or self.gds, self.folder / "run", *options, python=PYTHON, **extra)

    def assertCannotRun(self, done, path):
        self.assertEqual(done.returncode, 2, done.stdout + done.stderr)
        self.assertIn(str(path), done.stderr)

    def test_missing_gds(self):
        gds = self.folder / "NONE.gds"
        self.assertCannotRun(self.pair(gds=gds), gds)

    def test_missing_deck(self):
        deck = self.folder / "nokit" / "run_drc.py"
        self.assertCannotRun(self.pair("--deck", deck), deck)

    def test_missing_top_cell(self):
        self.assertCannotRun(self.pair("--top", "NOCELL"), self.gds)

    def test_no_vddh_pin(self):
        done = self.pair("--top", "BARE")
        self.assertCannotRun(done, self.gds)
        self.assertIn("VDDH", done.stderr)

    def test_strap_joins_pins(self):
        done = self.pair("--deck", self.stub, STUB_REPORT=str(CASES / "clean.lyrdb"), STUB_STATUS="0")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        pair = self.folder / "run" / "TINY_PAIR.gds"
        boxes = subprocess.run([PYTHON, "-c", METAL2_BOXES, str(pair), "TINY_PAIR"], capture_output=True,
                               text=True, check=True, env=ENVIRONMENT, timeout=60).stdout.split()
        self.assertIn("(400,200;600,3800)", boxes)

    def test_deck_verdict_with_items(self):
        done = self.pair("--deck", self.stub, "--no-strap", "--expect", WELLS, STUB_REPORT=str(CASES / "wells.lyrdb"),
                         STUB_STATUS="1", STUB_PRINT="Violations were detected")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)

    def test_deck_failures(self):
        verdict = "Violations were detected"  # run_drc.py's line for a run with violations
        cases = (("crash after a report", CASES / "wells.lyrdb", "1", ""),
                 ("no report", None, "0", ""),
                 ("verdict on a clean report", CASES / "clean.lyrdb", "1", verdict),
                 ("items without a verdict", CASES / "wells.lyrdb", "0", ""),
                 ("status 3", CASES / "wells.lyrdb", "3", verdict))
        for label, report, status, printed in cases:
            with self.subTest(label):
                done = self.pair("--deck", self.stub, "--no-strap", "--expect", WELLS,
                                 STUB_REPORT=str(report or ""), STUB_STATUS=status, STUB_PRINT=printed)
                self.assertEqual(done.returncode, 2, done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
