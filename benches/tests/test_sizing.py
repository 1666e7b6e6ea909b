import contextlib
import io
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
import unittest.mock

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import sizing  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench"
SCRIPT = ROOT / "benches" / "sizing.py"
BASE = CASES / "sizing_judge_runs"
LIMITS = CASES / "sizing_judge_limits.toml"
LSDIO = pathlib.PurePath("shifter", "LSDIO_X1")
LSSLP_STANDBY = pathlib.PurePath("standby_slp", "LSSLP_X1")


def points_of(limits_path, row):
    checks, _ = sizing.plan(sizing.read_limits(limits_path), sizing.runner_points())
    return [check.point for check in checks if check.row["name"] == row]


TABLE_LINE = re.compile(r"(\S+) +(\S+) +(\S+) +(\S+) +(-|<= \S+) +(.*)")


class Judged:
    def __init__(self, done):
        self.status = done.returncode
        self.output = done.stdout + done.stderr
        self.lines = {}
        for line in done.stdout.splitlines():
            match = TABLE_LINE.fullmatch(line)
            if match:
                self.lines[match[1], match[2]] = match

    def result(self, row, point):
        return self.lines[row, point][6]

    def value(self, row, point):
        return self.lines[row, point][4]


class Runs(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.runs = pathlib.Path(scratch.name) / "runs"
        shutil.copytree(BASE, self.runs)
        self.standby_log("tt", "sizing_judge_standby_tt.txt")
        self.standby_log("ss", "sizing_judge_standby_ss.txt")

    # The standby logs are kept as .txt, because the repository ignores *.log.
    def standby_log(self, point, case):
        folder = self.runs / LSSLP_STANDBY / point
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / "run.log")

    def overlay(self, case):
        shutil.copytree(CASES / case, self.runs, dirs_exist_ok=True)

    def judge(self, pending="none", limits=LIMITS):
        if isinstance(pending, str):
            pending = CASES / f"sizing_judge_pending_{pending}.txt"
        done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(self.runs), "--limits", str(limits),
                               "--pending", str(pending)],
                              capture_output=True, text=True, timeout=120)
        return Judged(done)

    def passes(self, judged):
        self.assertEqual(judged.status, 0, judged.output)
        self.assertNotIn("failures:", judged.output)

    def fails(self, judged, message):
        self.assertEqual(judged.status, 1, judged.output)
        self.assertIn(message, judged.output)


# POINTS
class Points(unittest.TestCase):
    def test_runner_points(self):
        points = sizing.runner_points()
        self.assertEqual(len(points), 14)
        self.assertEqual(points["tt"], sizing.Conditions("tt", 25, 1.2, 3.3))
        self.assertEqual(points["ss"], sizing.Conditions("ss", 125, 1.08, 3.0))
        self.assertEqual(points["ss_m40_0v7"], sizing.Conditions("ss", -40, 0.7, 3.3))

    def test_no_at_gives_each_corner(self):
        self.assertEqual(points_of(LIMITS, "dio_delay"), ["tt", "ss"])
        self.assertEqual(points_of(LIMITS, "slp_wake"), ["tt", "ss"])

    def test_named_corner_only(self):
        self.assertEqual(points_of(LIMITS, "dio_beats_kit"), ["tt"])
        self.assertEqual(points_of(LIMITS, "slp_standby_typ"), ["tt"])

    def test_at_on_typical_corner(self):
        self.assertEqual(points_of(LIMITS, "dio_low_vdd"), ["tt_1v0", "tt_0v9", "tt_0v7"])

    def test_at_with_temperatures_on_slow_corner(self):
        self.assertEqual(points_of(LIMITS, "dio_low_vdd_slow"),
                         ["ss_m40_1v0", "ss_m40_0v9", "ss_m40_0v7", "ss_25_1v0", "ss_25_0v9", "ss_25_0v7",
                          "ss_125_1v0", "ss_125_0v9", "ss_125_0v7"])

    def test_row_without_limit_leaves_out_missing_point(self):
        self.assertEqual(points_of(LIMITS, "dio_table_pdp"),
                         ["tt", "tt_1v0", "tt_0v9", "tt_0v7", "ss_125_1v0", "ss_125_0v9", "ss_125_0v7"])
        _, notes = sizing.plan(sizing.read_limits(LIMITS), sizing.runner_points())
        missing = [names for note, names in notes.items() if "ss at 125 C, VDD 1.2 V, VDDH 3.3 V" in note]
        self.assertEqual(missing, [["dio_table_pdp"]])

    def test_skipped_rows(self):
        checks, notes = sizing.plan(sizing.read_limits(LIMITS), sizing.runner_points())
        judged = {check.row["name"] for check in checks}
        self.assertNotIn("dcvs_delay", judged)
        self.assertNotIn("lsdio_x1_area", judged)
        self.assertEqual(notes["study_dcvs is not sized here"], ["dcvs_delay"])
        self.assertEqual(notes["area rows are judged by signoff on the layout"], ["lsdio_x1_area"])

    def test_locked_rows(self):
        limits = ROOT / "signoff" / "ivlift.limits.toml"
        self.assertEqual(points_of(limits, "dio_low_vdd_slow"), points_of(LIMITS, "dio_low_vdd_slow"))
        self.assertEqual(points_of(limits, "slp_low_vdd"), ["tt_1v0", "tt_0v9", "tt_0v7"])
        self.assertEqual(points_of(limits, "slp_y_off_slow"), ["ss"])
        self.assertEqual(points_of(limits, "slp_leakage"), ["tt", "ss"])
        self.assertEqual(points_of(limits, "dcvs_low_vdd"), [])
        self.assertEqual(points_of(limits, "dio_x2_delay"), [])


class MissingPoints(Runs):
    def test_row_at_unknown_point_fails(self):
        judged = self.judge(limits=CASES / "sizing_judge_no_point.toml")
        self.fails(judged, "row dio_low_vdd: the runner has no point for tt at 25 C, VDD 0.8 V, VDDH 3.3 V")

    def test_unknown_bench_fails(self):
        judged = self.judge(limits=CASES / "sizing_judge_unknown_bench.toml")
        self.fails(judged, "row nokit_delay: no sizing bench for study_nokit")


# LIMITS
class Limits(Runs):
    def test_inside_every_limit(self):
        judged = self.judge()
        self.passes(judged)
        self.assertEqual(judged.result("dio_delay", "ss"), "pass")
        self.assertEqual(judged.result("dio_low_vdd_slow", "ss_m40_0v7"), "pass")
        self.assertEqual(judged.result("dio_beats_kit", "tt"), "pass")
        self.assertEqual(judged.result("slp_standby_typ", "tt"), "pass")
        self.assertEqual(judged.result("slp_wake", "ss"), "pass")
        self.assertEqual(judged.result("dio_table_pdp", "tt"), "no limit")

    def test_corner_point_just_past(self):
        self.overlay("sizing_judge_corner_past")
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_delay/ss misses and is not listed")
        self.assertEqual(judged.value("dio_delay", "ss"), "2.001")
        self.assertEqual(judged.result("dio_delay", "ss"), "MISS")

    def test_low_vdd_point_just_past(self):
        self.overlay("sizing_judge_low_vdd_past")
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_low_vdd_slow/ss_m40_0v7 misses and is not listed")
        self.assertEqual(judged.value("dio_low_vdd_slow", "ss_m40_0v7"), "50.01")

    def test_standby_just_past(self):
        self.standby_log("tt", "sizing_judge_standby_past.txt")
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSSLP_X1/slp_standby_typ/tt misses and is not listed")
        self.assertEqual(judged.value("slp_standby_typ", "tt"), "0.0501")

    def test_stretch_miss_gates_nothing(self):
        self.overlay("sizing_judge_stretch_past")
        judged = self.judge()
        self.passes(judged)
        self.assertEqual(judged.result("dio_beats_kit", "tt"), "miss, stretch")
        self.assertEqual(judged.result("dio_delay", "tt"), "pass")


# PENDING ROWS
class Pending(Runs):
    def test_listed_failed_run_passes(self):
        self.overlay("sizing_judge_never_crosses")
        judged = self.judge("listed")
        self.passes(judged)
        self.assertEqual(judged.result("dio_low_vdd_slow", "ss_m40_0v7"),
                         "miss, listed (run failed: Y never crosses half VDDH after A rises (measure t_rise failed))")
        self.assertIn("listed misses (signoff/pending):\n  ivlift-sizing:LSDIO_X1/dio_low_vdd_slow/ss_m40_0v7  "
                      "Y does not switch", judged.output)

    def test_listed_value_past_passes(self):
        self.overlay("sizing_judge_low_vdd_past")
        self.passes(self.judge("listed"))

    def test_unlisted_failed_run_fails(self):
        self.overlay("sizing_judge_never_crosses")
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_low_vdd_slow/ss_m40_0v7 misses and is not listed")
        self.assertEqual(judged.value("dio_low_vdd_slow", "ss_m40_0v7"), "-")

    def test_listed_row_that_passes_fails(self):
        judged = self.judge("listed")
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_low_vdd_slow/ss_m40_0v7 is listed in signoff/pending "
                           "but nothing misses there; remove the row")

    def test_listed_stretch_row_fails(self):
        self.overlay("sizing_judge_stretch_past")
        self.fails(self.judge("stretch"), "ivlift-sizing:LSDIO_X1/dio_beats_kit/tt is listed in signoff/pending "
                                          "but nothing misses there")

    def test_row_without_reason_fails(self):
        self.overlay("sizing_judge_never_crosses")
        self.fails(self.judge("no_reason"), "ivlift-sizing:LSDIO_X1/dio_low_vdd_slow/ss_m40_0v7 gives no reason")

    def test_garbled_row_fails(self):
        self.fails(self.judge("garbled"), "is not ivlift-sizing:CELL/ROW/POINT")


# CELLS WITHOUT A LAYOUT
class NoLayout(Runs):
    def setUp(self):
        super().setUp()
        for deck in ("shifter_slp", "standby_slp"):
            folder = self.runs / deck / "LSSLP_X1"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            (folder / sizing.NO_LAYOUT).write_text("no layout build/gds/LSSLP_X1.gds to extract\n")

    def pending(self, text):
        path = self.runs.parent / "pending.txt"
        path.write_text(text)
        return path

    def test_unlisted_cell_without_layout_fails(self):
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSSLP_X1/slp_wake/ss misses and is not listed")
        self.assertEqual(judged.result("slp_wake", "tt"),
                         "MISS (run failed: no layout build/gds/LSSLP_X1.gds to extract)")
        self.assertEqual(judged.value("slp_standby_typ", "tt"), "-")

    def test_cell_listed_whole(self):
        judged = self.judge(self.pending("ivlift-sizing:LSSLP_X1/*/*   no layout yet\n"))
        self.passes(judged)
        self.assertIn("ivlift-sizing:LSSLP_X1/*/* (3 checks)  no layout yet", judged.output)
        self.assertEqual(judged.result("slp_wake", "ss"),
                         "miss, listed (run failed: no layout build/gds/LSSLP_X1.gds to extract)")
        self.assertEqual(judged.result("dio_delay", "ss"), "pass")

    def test_row_listed_at_every_point(self):
        judged = self.judge(self.pending("ivlift-sizing:LSSLP_X1/slp_wake/*   no layout yet\n"))
        self.fails(judged, "ivlift-sizing:LSSLP_X1/slp_standby_typ/tt misses and is not listed")
        self.assertEqual(judged.result("slp_wake", "tt").split(",")[0], "miss")
        self.assertEqual(judged.result("slp_wake", "ss").split(",")[0], "miss")

    def test_wildcard_with_nothing_missing_fails(self):
        judged = self.judge(self.pending("ivlift-sizing:LSSLP_X1/*/*   no layout yet\n"
                                         "ivlift-sizing:LSDIO_X1/dio_delay/*   slow at ss\n"))
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_delay/* is listed in signoff/pending but nothing misses "
                           "there; remove the row")

    def test_wildcard_cell_is_not_allowed(self):
        self.fails(self.judge(self.pending("ivlift-sizing:*/*/*   every cell\n")),
                   "is not ivlift-sizing:CELL/ROW/POINT")


# EXTRACTION
FAKE_SIGNOFF = """#!/usr/bin/env bash
# stands in for signoff extract CONFIG CELL --to DIR ...
to=$(awk '{ for (i = 1; i < NF; i++) if ($i == "--to") print $(i + 1) }' <<<"$*")
case $FAKE_MODE in
  fail) echo "extract failed" >&2; exit 1 ;;
  nothing) exit 0 ;;
  empty) mkdir -p "$to"; : >"$to/$3.spice" ;;
  good) mkdir -p "$to"; cp "$FAKE_NETLIST" "$to/$3.spice" ;;
esac
"""


class Extraction(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.scratch = pathlib.Path(scratch.name)
        tools = self.scratch / "bin"
        tools.mkdir()
        (tools / "signoff").write_text(FAKE_SIGNOFF)
        (tools / "signoff").chmod(0o755)
        self.layouts = self.scratch / "gds"
        self.layouts.mkdir()
        (self.layouts / "LSDIO_X1.gds").write_bytes(b"\0")
        patch = unittest.mock.patch.dict(os.environ, {"PATH": f"{tools}:{os.environ['PATH']}",
                                                      "FAKE_NETLIST": str(CASES / "extracted_lsdio_x1.spice")})
        patch.start()
        self.addCleanup(patch.stop)

    def extract(self, mode, cell="LSDIO_X1"):
        os.environ["FAKE_MODE"] = mode
        with contextlib.redirect_stdout(io.StringIO()):
            return sizing.extract(cell, layouts=self.layouts, extracted=self.scratch / "extracted",
                                  logs=self.scratch / "logs")

    def test_no_layout(self):
        self.assertIsNone(self.extract("good", "LSSLP_X1"))

    def test_good(self):
        netlist = self.extract("good")
        self.assertEqual(netlist.read_text(), (CASES / "extracted_lsdio_x1.spice").read_text())

    def test_extract_fails(self):
        with self.assertRaisesRegex(sizing.SizingError, "signoff extract exited 1 on LSDIO_X1"):
            self.extract("fail")

    def test_no_netlist_written(self):
        with self.assertRaisesRegex(sizing.SizingError, "signoff extract wrote no .*LSDIO_X1.spice"):
            self.extract("nothing")

    def test_empty_netlist(self):
        with self.assertRaisesRegex(sizing.SizingError, "signoff extract wrote no .*LSDIO_X1.spice"):
            self.extract("empty")

    def test_stale_netlist_is_not_used(self):
        self.extract("good")
        with self.assertRaisesRegex(sizing.SizingError, "wrote no"):
            self.extract("nothing")


class GarbledNetlist(unittest.TestCase):
    def test_refused_netlist_stops_the_run(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        folder = pathlib.Path(scratch.name)
        netlist = folder / "LSDIO_X1.spice"
        text = (CASES / "extracted_lsdio_x1.spice").read_text()
        netlist.write_text(text.replace(".ends LSDIO_X1", ""))
        with unittest.mock.patch.object(sizing, "BENCHES", {"study_dio": ("LSDIO_X1", (sizing.SHIFTER,))}):
            with self.assertRaisesRegex(sizing.SizingError,
                                        "benches/shifter.sp did not run on LSDIO_X1: check_netlist: .*has no .ends"):
                with contextlib.redirect_stdout(io.StringIO()):
                    sizing.run_decks(folder / "runs", ["tt"], {"LSDIO_X1": netlist})
        self.assertFalse((folder / "runs" / "shifter" / "LSDIO_X1" / "tt").exists())


# BROKEN RUNS
class Broken(Runs):
    def test_missing_figures_file(self):
        (self.runs / LSDIO / "tt" / "figures.txt").unlink()
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_delay/tt: ")
        self.assertIn("figures.txt is missing and figures.err is empty", judged.output)
        self.assertEqual(judged.result("dio_delay", "tt").split()[0], "BROKEN")

    def test_empty_figures_file(self):
        (self.runs / LSDIO / "tt" / "figures.txt").write_text("")
        self.fails(self.judge(), "figures.txt is empty and figures.err is empty")

    def test_garbled_figures_file(self):
        self.overlay("sizing_judge_garbled")
        judged = self.judge()
        self.fails(judged, "figures.txt:2: cannot read 'power_uw = 0.3.2'")
        self.assertEqual(judged.result("dio_beats_kit", "tt").split()[0], "BROKEN")

    def test_missing_figure(self):
        path = self.runs / LSDIO / "tt_0v9" / "figures.txt"
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if "leakage" not in line))
        self.fails(self.judge(), "figures.txt: no leakage_nw")

    def test_missing_point_folder(self):
        shutil.rmtree(self.runs / LSDIO / "ss_25_0v9")
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_low_vdd_slow/ss_25_0v9: no run folder")

    def test_missing_point_folder_fails_when_listed(self):
        shutil.rmtree(self.runs / LSDIO / "ss_m40_0v7")
        judged = self.judge("listed")
        self.fails(judged, "ivlift-sizing:LSDIO_X1/dio_low_vdd_slow/ss_m40_0v7: no run folder")
        self.assertNotIn("listed misses (signoff/pending)", judged.output)
        self.assertNotIn("remove the row", judged.output)

    def test_missing_standby_log(self):
        (self.runs / LSSLP_STANDBY / "ss" / "run.log").unlink()
        self.fails(self.judge(), "ivlift-sizing:LSSLP_X1/slp_wake/ss: ")

    def test_standby_not_woken_is_a_miss(self):
        self.standby_log("ss", "sizing_judge_not_woken.txt")
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSSLP_X1/slp_wake/ss misses and is not listed")
        self.assertEqual(judged.result("slp_wake", "ss"),
                         "MISS (run failed: wake with A = 1: Y ends at 1.2 V, below 2.7 V)")

    def test_standby_ngspice_failed_is_a_miss(self):
        self.overlay("sizing_judge_ngspice_failed")
        judged = self.judge()
        self.fails(judged, "ivlift-sizing:LSSLP_X1/slp_wake/ss misses and is not listed")
        self.assertIn("run failed: ngspice exited non-zero", judged.result("slp_wake", "ss"))

    def test_missing_runs_folder(self):
        shutil.rmtree(self.runs)
        self.fails(self.judge(), "is not a folder")

    def test_missing_limits_file(self):
        self.fails(self.judge(limits=CASES / "sizing_judge_missing.toml"), "cannot read")

    def test_missing_pending_file(self):
        self.fails(self.judge("missing"), "cannot read")


if __name__ == "__main__":
    unittest.main()
