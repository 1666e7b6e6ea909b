import contextlib
import io
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import study_report  # noqa: E402

SCRIPT = ROOT / "benches" / "study_report.py"

# The fixture is trimmed from the spec run of commit 17ee8aa: three points per
# study bench, the rows that use them, and the run counts in the texts cut to
# match. Its command logs are kept as .txt, because the repository ignores *.log.
# levelup_figures.txt is the output of benches/levelup_study.sh on commit b602a18,
# with the worktree's path taken out of its messages.
FIXTURE = ROOT / "tests" / "cases" / "study"
DCVS_COLD = "tt, 25 C, VDD 0.7 V, VDDH 3.3 V"
OWN_TT = "tt, own supplies, 25 C, VDD 1.2 V, VDDH 3.3 V"


class Fixture(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.scratch = pathlib.Path(scratch.name)
        self.case = self.scratch / "run"
        shutil.copytree(FIXTURE, self.case)
        for text in self.case.glob("spec/*/*/command.txt"):
            text.rename(text.with_name("command.log"))
        self.out = self.scratch / "study.md"
        self.reference = self.case / "levelup_figures.txt"

    def arguments(self, report=None, reference=True):
        report = self.case / "report.json" if report is None else report
        arguments = [str(report), "--config", str(self.case / "config.toml"), "--pending", str(self.case / "pending"),
                     "--out", str(self.out)]
        return arguments + (["--reference", str(self.reference)] if reference else [])

    def generate(self, report=None):
        return subprocess.run([sys.executable, str(SCRIPT)] + self.arguments(report), capture_output=True, text=True)

    def generate_by_default(self):
        """Runs the generator without --reference, with the default file moved to the case's copy."""
        with mock.patch.object(study_report, "LEVELUP_FIGURES", self.reference), \
                contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
            status = study_report.main(self.arguments(reference=False))
        self.assertEqual(status, 0, errors.getvalue())
        return self.out.read_text()

    def section(self, text, heading):
        return text.split(f"## {heading}", 1)[1].split("\n## ", 1)[0]

    def study(self):
        done = self.generate()
        self.assertEqual(done.returncode, 0, done.stderr)
        return self.out.read_text()

    def rows(self, text, label):
        return [line for line in text.splitlines() if line.startswith(f"| {label} |")]

    def run_log(self, bench, folder):
        return self.case / "spec" / bench / folder / "command.log"

    def set_area(self, row, value):
        values = self.case / "spec" / "values.csv"
        text = re.sub(rf"^({row},[^,]*),[^,]*,", rf"\g<1>,{value},", values.read_text(), flags=re.M)
        values.write_text(text)


# FAILED POINTS
class FailedPoint(Fixture):
    def test_generated_header(self):
        lines = self.study().splitlines()[:6]
        self.assertTrue(any("benches/study_report.py" in line for line in lines))
        self.assertTrue(any("not be edited" in line or "Do not edit" in line for line in lines))

    def test_failed_point_has_no_number(self):
        text = self.study()
        dcvs = text.split("### LSDCVS_X1", 1)[1].split("###", 1)[0]
        rows = self.rows(dcvs, DCVS_COLD)
        self.assertEqual(len(rows), 1, dcvs)
        cells = [cell.strip() for cell in rows[0].strip("|").split("|")[1:]]
        self.assertEqual(cells[0], "does not switch")
        for cell in cells:
            self.assertNotRegex(cell, r"\d", rows[0])
        self.assertIn("Y never crosses half VDDH after A rises", dcvs)
        self.assertNotIn(str(ROOT), text)

    def test_failed_point_with_figures_printed(self):
        # A run that printed some figures and then failed gave signoff no value at all.
        log = self.run_log("study_dcvs", "typ_1p20V_3p30V_25C_vdd_0.7_vddh_3.3")
        log.write_text("leakage_nw = 0.0201\n" + log.read_text())
        dcvs = self.study().split("### LSDCVS_X1", 1)[1].split("###", 1)[0]
        row = self.rows(dcvs, DCVS_COLD)[0]
        self.assertNotIn("0.0201", row)
        self.assertIn("not measured", row)

    def test_choice_skips_a_failed_point(self):
        row = self.rows(self.study(), DCVS_COLD)
        choice = [line for line in row if "Decided by" not in line and "LSDIO_X1 holds" in line]
        self.assertEqual(len(choice), 1, row)
        self.assertIn("| LSDIO_X1 |", choice[0])
        self.assertIn("LSDCVS_X1 does not switch", choice[0])


# NOTES ON THE FIGURES
class Notes(Fixture):
    def test_standby_heading_names_vddh(self):
        slp = self.study().split("### LSSLP_X1", 1)[1].split("###", 1)[0]
        self.assertIn("| Standby, VDDH (nW) |", slp)

    def test_low_vdd_note_under_diode_loaded_cells_only(self):
        text = self.study()
        note = study_report.LOW_VDD_LEAKAGE_NOTE
        for cell, count in (("LSDCVS_X1", 0), ("LSDIO_X1", 1), ("LSSLP_X1", 1)):
            section = text.split(f"### {cell}", 1)[1].split("###", 1)[0].split("\n## ", 1)[0]
            self.assertEqual(section.count(note), count, cell)
            if count:
                self.assertLess(section.rfind("\n|"), section.index(note), cell)
        self.assertEqual(text.count(note), 2)


# ORDER OF VALUES
class Order(Fixture):
    def test_choose_both_orders(self):
        small = (50.0, "SMALL", True, "holds")
        large = (60.0, "LARGE", True, "holds")
        self.assertEqual(study_report.choose([small, large])[1], "SMALL")
        self.assertEqual(study_report.choose([large, small])[1], "SMALL")
        broken = (40.0, "BROKEN", False, "does not switch")
        self.assertEqual(study_report.choose([broken, large, small])[1], "SMALL")
        self.assertIsNone(study_report.choose([broken]))

    def test_worst_both_orders(self):
        low = study_report.Run({"delay_ns": 1.0, "power_uw": 0.7}, None)
        high = study_report.Run({"delay_ns": 2.0, "power_uw": 0.5}, None)
        for first, second in ((low, high), (high, low)):
            merged = study_report.worst(first, second)
            self.assertEqual(merged.figures, {"delay_ns": 2.0, "power_uw": 0.7})
        failed = study_report.Run({}, "Y never crosses")
        self.assertEqual(study_report.worst(low, failed).failure, "Y never crosses")
        self.assertEqual(study_report.worst(failed, low).failure, "Y never crosses")

    def choice_at_own_tt(self):
        rows = [line for line in self.rows(self.study(), OWN_TT) if "Decided by" not in line and " holds " in line]
        self.assertEqual(len(rows), 1)
        return rows[0].split("|")[2].strip()

    def test_smallest_area_both_orders(self):
        self.assertEqual(self.choice_at_own_tt(), "LSDCVS_X1")
        self.set_area("lsdcvs_x1_area", 130.5)
        self.assertEqual(self.choice_at_own_tt(), "LSDIO_X1")

    def test_repeated_point_takes_worse_value_both_orders(self):
        # tt at 1.2 V and 3.3 V is the typical corner's own point, so a run there repeats it.
        for repeat, shown in (("1.3054", "1.31"), ("0.9054", "1.11")):
            with self.subTest(repeat=repeat):
                folder = self.run_log("study_dio", "typ_1p20V_3p30V_25C").parent
                again = folder.with_name("typ_1p20V_3p30V_25C_vdd_1.2_vddh_3.3")
                shutil.rmtree(again, ignore_errors=True)
                shutil.copytree(folder, again)
                log = again / "command.log"
                log.write_text(log.read_text().replace("delay_ns = 1.1054", f"delay_ns = {repeat}"))
                dio = self.study().split("### LSDIO_X1", 1)[1].split("###", 1)[0]
                rows = self.rows(dio, OWN_TT)
                self.assertEqual(len(rows), 1, dio)
                self.assertEqual(rows[0].split("|")[2].strip(), shown)


# KIT REFERENCE
class Reference(Fixture):
    GARBLED = "tt models=mos_tt temp=25 vdd=1.2 vddh=3.3 delay_ns=0.6x\n"

    def garble(self):
        text = self.reference.read_text()
        self.reference.write_text(re.sub(r"^tt .*\n", self.GARBLED, text, flags=re.M))

    def test_good_reference(self):
        text = self.study()
        kit = self.section(text, "Kit reference")
        self.assertEqual(self.rows(kit, OWN_TT), ["| tt, own supplies, 25 C, VDD 1.2 V, VDDH 3.3 V | 0.646 | 0.778 | "
                                                  "0.503 | 0.192 |"])
        own_ss = self.rows(kit, "ss, own supplies, 125 C, VDD 1.08 V, VDDH 3.0 V")
        self.assertEqual(own_ss, ["| ss, own supplies, 125 C, VDD 1.08 V, VDDH 3.0 V | 1.33 | 0.728 | 0.967 | 2.03 |"])
        self.assertIn("does not switch", self.rows(kit, DCVS_COLD)[0])
        self.assertIn("extract signoff/levelup.toml", kit)
        header = text.split("## Design", 1)[0]
        self.assertIn("`bash benches/levelup_study.sh`", header)
        self.assertNotIn("not measured", header)

    def test_missing_reference_given(self):
        self.reference.unlink()
        done = self.generate()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn("levelup_figures.txt not found", done.stderr)
        self.assertFalse(self.out.exists())

    def test_garbled_reference_given(self):
        self.garble()
        done = self.generate()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn("is not a number", done.stderr)
        self.assertFalse(self.out.exists())

    def test_reference_without_header_given(self):
        self.reference.write_text("".join(line + "\n" for line in self.reference.read_text().splitlines()
                                          if not line.startswith("# command:")))
        done = self.generate()
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn("has no command line", done.stderr)

    def test_missing_reference_by_default(self):
        self.reference.unlink()
        kit = self.section(self.generate_by_default(), "Kit reference")
        self.assertIn("| Figures | not measured, because ", kit)
        self.assertIn("levelup_figures.txt not found", kit)
        self.assertNotRegex(kit, r"\| \d")

    def test_garbled_reference_by_default(self):
        self.garble()
        text = self.generate_by_default()
        kit = self.section(text, "Kit reference")
        self.assertIn("| Figures | not measured, because ", kit)
        self.assertIn("is not a number", kit)
        self.assertNotIn("0.646", kit)
        self.assertIn("were not measured", text.split("## Design", 1)[0])

    def test_good_reference_by_default(self):
        kit = self.section(self.generate_by_default(), "Kit reference")
        self.assertEqual(len(self.rows(kit, OWN_TT)), 1)
        self.assertIn("0.646", self.rows(kit, OWN_TT)[0])


# BAD INPUT
class BadInput(Fixture):
    def assertRefused(self, done, words):
        self.assertEqual(done.returncode, 1, done.stdout + done.stderr)
        self.assertIn(words, done.stderr)
        self.assertFalse(self.out.exists())

    def test_missing_report(self):
        self.assertRefused(self.generate(self.case / "nokit.json"), "not found")

    def test_truncated_report(self):
        report = self.case / "report.json"
        report.write_text(report.read_text()[:400])
        self.assertRefused(self.generate(), "not readable JSON")

    def test_report_without_checks(self):
        report = self.case / "report.json"
        report.write_text(re.sub(r'"checks"', '"checked"', report.read_text()))
        self.assertRefused(self.generate(), "has no 'checks'")

    def test_report_that_is_a_list(self):
        report = self.case / "report.json"
        report.write_text("[1, 2]\n")
        self.assertRefused(self.generate(), "no report object")

    def test_value_that_disagrees_with_its_run(self):
        values = self.case / "spec" / "values.csv"
        values.write_text(values.read_text().replace("dio_delay,typ_1p20V_3p30V_25C,1.1054", "dio_delay,"
                                                     "typ_1p20V_3p30V_25C,1.2054"))
        self.assertRefused(self.generate(), "its run printed 1.1054")

    def test_passed_row_without_a_run(self):
        log = self.run_log("study_dio", "typ_1p20V_3p30V_25C_vdd_0.7_vddh_3.3")
        log.write_text("figures: Y never crosses half VDDH after A rises\n")
        self.assertRefused(self.generate(), "dio_low_vdd")


if __name__ == "__main__":
    unittest.main()
