import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLGEN = ROOT / "build" / "cellgen" / "cellgen"
CELLBRUTE = ROOT / "build" / "cellgen" / "cellbrute"
COMPARE = ROOT / "cellbrute" / "compare_widths.py"
CASES = ROOT / "tests" / "cases"


def run(command):
    return subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=300, cwd=ROOT)


class Refusals(unittest.TestCase):
    def setUp(self):
        for tool in (CELLGEN, CELLBRUTE):
            self.assertTrue(tool.is_file(), f"{tool} is not built; make cellgen builds it")
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def cellgen(self, *options):
        out = self.folder
        return run([CELLGEN, *options, "--gds", out / "cell.gds", "--lef", out / "cell.lef", "--report", out / "cell.txt"])

    def cellbrute(self, *options):
        return run([CELLBRUTE, *options, "--report", self.folder / "brute.txt", "--solution", self.folder / "brute.sol"])

    # Both tools must stop with one reason, word for word, and write no layout.
    def refused_by_both(self, case, words):
        cdl = f"tests/cases/{case}"
        reasons = []
        for tool, result in (("cellgen", self.cellgen("--cdl", cdl)), ("cellbrute", self.cellbrute("--cdl", cdl))):
            self.assertNotEqual(result.returncode, 0, f"{tool} accepted {case}: {result.stdout}")
            last = result.stderr.strip().splitlines()[-1]
            self.assertTrue(last.startswith(f"{tool}: "), last)
            self.assertIn(words, last)
            reasons.append(last.removeprefix(f"{tool}: "))
        self.assertEqual(reasons[0], reasons[1])
        self.assertFalse((self.folder / "cell.gds").exists())

    # PIN LISTS
    def test_pin_missing_from_subckt_line(self):
        self.refused_by_both("pins_subckt_short.cdl",
                             "tests/cases/pins_subckt_short.cdl:3: pin A is in the *.PININFO of PINS_INV")

    def test_pin_missing_from_pininfo(self):
        self.refused_by_both("pins_pininfo_short.cdl",
                             "tests/cases/pins_pininfo_short.cdl:2: pin Y is on the .SUBCKT line of PINS_INV")

    def test_empty_file(self):
        self.refused_by_both("empty.cdl", "tests/cases/empty.cdl: the file is empty")

    # LONG GATES AND GATES ON A SUPPLY
    # Both were refused until the template drew them; a written solution with a gate on VSS now draws.
    def test_gate_on_supply_in_a_written_solution(self):
        result = self.cellgen("--cdl", "tests/cases/gate_on_vss.cdl", "--solution", "tests/cases/gate_on_vss.sol")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertTrue((self.folder / "cell.gds").exists())

    def test_gate_on_supply_left_open(self):
        cut = self.folder / "open.sol"
        text = (CASES / "gate_on_vss.sol").read_text().replace("m1 VSS 2 9 14\n", "")
        cut.write_text(text)
        result = self.cellgen("--cdl", "tests/cases/gate_on_vss.cdl", "--solution", cut)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn("below M1.d", result.stderr)
        self.assertFalse((self.folder / "cell.gds").exists())

    # HELD PLACEMENT
    def test_held_placement_proves_nothing(self):
        held = self.cellgen("--cdl", "tests/cases/brute_inv.cdl", "--fix", "tests/cases/via_pair.sol")
        self.assertEqual(held.returncode, 0, held.stderr)
        lines = (self.folder / "cell.txt").read_text().splitlines()
        self.assertIn("proof none", lines)
        self.assertIn("held tests/cases/via_pair.sol", lines)
        self.assertNotIn("proof proven", lines)

        brute = self.cellbrute("--cdl", "tests/cases/brute_inv.cdl")
        self.assertEqual(brute.returncode, 0, brute.stderr)
        compared = run(["python3", COMPARE, self.folder / "cell.txt", self.folder / "brute.txt"])
        self.assertNotEqual(compared.returncode, 0, compared.stdout)
        self.assertIn("held from tests/cases/via_pair.sol with --fix", compared.stderr)


if __name__ == "__main__":
    unittest.main()
