import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cellbrute"))

import bench_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench"


class CellgenFigures(unittest.TestCase):
    def test_sums_every_check(self):
        # hand sum of the four rows: 0 + 0.25 + 0.25 + 1.5 deterministic s, 0 + 0.5 + 1.5 + 2.0 s, peak 60.0 MB
        # in the third row, so the largest is picked whatever its place
        deterministic, seconds, peak = bench_report.cellgen_figures(CASES / "gen_ok.txt")
        self.assertAlmostEqual(deterministic, 2.0)
        self.assertAlmostEqual(seconds, 4.0)
        self.assertEqual(peak, 60.0)

    def test_unproven_report_fails(self):
        with self.assertRaises(bench_report.ReportError):
            bench_report.cellgen_figures(CASES / "gen_unproven.txt")

    def test_garbled_row_fails(self):
        with self.assertRaises(bench_report.ReportError):
            bench_report.cellgen_figures(CASES / "gen_garbled.txt")

    def test_missing_report_fails(self):
        with self.assertRaises(OSError):
            bench_report.cellgen_figures(CASES / "no_such_report.txt")


class EarlierFigures(unittest.TestCase):
    def test_reads_cellgen_seconds(self):
        seconds = bench_report.earlier_seconds(CASES / "width_benchmark_z3.md")
        self.assertEqual(seconds["brute_hvchain"], 133.45)
        self.assertEqual(seconds["LSDCVS_X1"], 75.49)

    def test_garbled_table_fails(self):
        import tempfile

        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.md"
            path.write_text("| cell | sites | cellgen s |\n|---|---|---|\n| LSDCVS_X1 | 23 | fast |\n")
            with self.assertRaises(bench_report.ReportError):
                bench_report.earlier_seconds(path)
            path.write_text("no table here\n")
            with self.assertRaises(bench_report.ReportError):
                bench_report.earlier_seconds(path)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            bench_report.earlier_seconds(CASES / "no_such_benchmark.md")


class BruteFigures(unittest.TestCase):
    def test_reads_sites_and_seconds(self):
        self.assertEqual(bench_report.brute_figures(CASES / "brute_ok.txt"), (5, 8.0))

    def test_unfinished_search_fails(self):
        with self.assertRaises(bench_report.ReportError):
            bench_report.brute_figures(CASES / "brute_limit.txt")


class Ratio(unittest.TestCase):
    def test_ratio_is_cellbrute_over_cellgen(self):
        # cellbrute 8.0 s over cellgen 4.0 s is 2, and swapping the tools would give 0.5
        import shutil
        import tempfile

        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "cellgen").mkdir()
            (Path(folder) / "cellbrute").mkdir()
            shutil.copy(CASES / "gen_ok.txt", Path(folder) / "cellgen" / "CASE.txt")
            shutil.copy(CASES / "brute_ok.txt", Path(folder) / "cellbrute" / "CASE.txt")
            rows = bench_report.table(folder)
        self.assertEqual(len(rows), 1)
        self.assertAlmostEqual(rows[0][-1], 2.0)


if __name__ == "__main__":
    unittest.main()
