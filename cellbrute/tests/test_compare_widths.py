import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "cellbrute" / "compare_widths.py"
CASES = ROOT / "tests" / "cases"


def compare(cellgen, cellbrute):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(CASES / cellgen), str(CASES / cellbrute)],
        capture_output=True,
        text=True,
        check=False,
    )


class CompareWidths(unittest.TestCase):
    def refused(self, cellgen, cellbrute, words):
        result = compare(cellgen, cellbrute)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        reason = result.stderr.strip()
        self.assertEqual(len(reason.splitlines()), 1, reason)
        self.assertIn(words, reason)
        self.assertEqual(result.stdout, "")

    # AGREEMENT
    def test_equal_widths_pass(self):
        result = compare("widths_cellgen_23.txt", "widths_cellbrute_23.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.strip(), "LSDCVS_X1: cellgen 23, cellbrute 23: equal")

    def test_cellgen_narrower_fails(self):
        result = compare("widths_cellgen_22.txt", "widths_cellbrute_23.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "LSDCVS_X1: cellgen 22, cellbrute 23: differ")

    def test_cellbrute_narrower_fails(self):
        result = compare("widths_cellgen_23.txt", "widths_cellbrute_22.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "LSDCVS_X1: cellgen 23, cellbrute 22: differ")

    # UNREADABLE REPORTS
    def test_missing_cellgen_report_fails(self):
        self.refused("widths_cellgen_absent.txt", "widths_cellbrute_23.txt", "cannot read the cellgen report")

    def test_missing_cellbrute_report_fails(self):
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_absent.txt", "cannot read the cellbrute report")

    def test_missing_sites_line_fails(self):
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_no_sites.txt", "no 'sites' line")
        self.refused("widths_cellgen_no_sites.txt", "widths_cellbrute_23.txt", "no 'sites' line")

    def test_garbled_sites_value_fails(self):
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_fraction.txt", "not a whole positive number")
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_zero.txt", "not a whole positive number")
        self.refused("widths_cellgen_negative.txt", "widths_cellbrute_23.txt", "not a whole positive number")
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_extra_word.txt", "garbled 'sites' line")

    def test_sites_given_twice_fails(self):
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_twice.txt", "2 'sites' lines")

    def test_different_cells_fail(self):
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_other_cell.txt", "different cells")

    # UNPROVEN WIDTHS
    def test_unproven_cellgen_fails(self):
        self.refused("widths_cellgen_unproven.txt", "widths_cellbrute_23.txt", "cellgen's width is not proven")

    def test_cellgen_without_proof_line_fails(self):
        self.refused("widths_cellgen_no_proof.txt", "widths_cellbrute_23.txt", "no 'proof' line")

    def test_held_placement_fails(self):
        self.refused("widths_cellgen_held_none.txt", "widths_cellbrute_23.txt",
                     "held from tests/cases/LSDCVS_X1.sol with --fix")

    def test_held_placement_fails_whatever_its_proof_line(self):
        self.refused("widths_cellgen_held.txt", "widths_cellbrute_23.txt",
                     "held from tests/cases/LSDCVS_X1.sol with --fix")

    def test_unproven_cellbrute_fails(self):
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_status_limit.txt", "cellbrute's width is not proven")

    def test_cellbrute_limit_report_fails(self):
        self.refused("widths_cellgen_23.txt", "widths_cellbrute_limit.txt", "not a whole positive number")

if __name__ == "__main__":
    unittest.main()
