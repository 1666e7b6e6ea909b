import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import leakage_hand_sum as hand_sum  # noqa: E402
from y_off_hand_sum import HandSumError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bench"
EXTRACTED = CASES / "extracted_lsdio_x1.spice"


def scratch(test, name, text):
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    path = Path(folder.name) / name
    path.write_text(text)
    return path


class Compare(unittest.TestCase):
    def test_inside_the_tolerance_passes(self):
        for hand in (1.0499, 0.9501, 1.0):
            self.assertTrue(hand_sum.compare(1.0, hand)[1], hand)

    def test_just_past_the_tolerance_fails(self):
        for hand in (1.0501, 0.9499):
            self.assertFalse(hand_sum.compare(1.0, hand)[1], hand)

    def test_factor_of_two_fails_both_ways(self):
        self.assertFalse(hand_sum.compare(0.4, 0.8)[1])
        self.assertFalse(hand_sum.compare(0.8, 0.4)[1])

    def test_zero_negative_or_nan_fails(self):
        for bench, hand in ((0.0, 0.0), (1.0, 0.0), (-1.0, -1.0), (math.nan, 1.0), (1.0, math.inf)):
            self.assertFalse(hand_sum.compare(bench, hand)[1], (bench, hand))


class Largest(unittest.TestCase):
    def test_picks_the_larger_in_both_orders(self):
        self.assertEqual(hand_sum.largest({"a0": 0.03, "a1": 0.06}), (0.06, "a1"))
        self.assertEqual(hand_sum.largest({"a0": 0.06, "a1": 0.03}), (0.06, "a0"))

    def test_picks_the_largest_of_four_in_any_place(self):
        for place in range(4):
            values = {f"s{index}": 1.0 for index in range(4)}
            values[f"s{place}"] = 2.0
            self.assertEqual(hand_sum.largest(values), (2.0, f"s{place}"))

    def test_swapped_states_fail_although_the_largest_agrees(self):
        rows = hand_sum.rows_of_case("LSDIO_X1", hand_sum.LEAKAGE, "tt", {"a0": 0.03, "a1": 0.06}, 0.06,
                                     {"a0": 0.06, "a1": 0.03})
        self.assertEqual([row[-1] for row in rows], [False, False, True])

    def test_bench_figure_that_is_not_the_largest_fails(self):
        rows = hand_sum.rows_of_case("LSDIO_X1", hand_sum.LEAKAGE, "tt", {"a0": 0.03, "a1": 0.06}, 0.03,
                                     {"a0": 0.03, "a1": 0.06})
        self.assertEqual([row[-1] for row in rows], [True, True, False])


class Vectors(unittest.TestCase):
    def test_reads_every_line(self):
        vectors = hand_sum.read_vectors("vddh = 3.300000000000000e+00\nvvddh#branch = -7.9e-11\n", "op")
        self.assertEqual(vectors, {"vddh": 3.3, "vvddh#branch": -7.9e-11})

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(HandSumError, "op:2: not 'name = number'"):
            hand_sum.read_vectors("vddh = 3.3\nxdut.nh = 1.0e-1x2\n", "op")

    def test_doubled_name_fails(self):
        with self.assertRaisesRegex(HandSumError, "printed twice"):
            hand_sum.read_vectors("vddh = 3.3\nvddh = 3.0\n", "op")

    def test_empty_file_fails(self):
        with self.assertRaises(HandSumError):
            hand_sum.read_vectors("\n", "op")


class Decks(unittest.TestCase):
    def test_dut_is_renamed(self):
        path = ROOT / "benches" / "shifter.sp"
        deck = hand_sum.study_deck(path.read_text(), "LSDIO_X1", path)
        self.assertIn("\nXdut a y vdd vddh vss LSDIO_X1\n", deck)
        self.assertTrue(deck.startswith(path.read_text().split("\n")[0] + "\n.include corner.spice\n"))

    def test_deck_without_a_single_dut_fails(self):
        text = (ROOT / "benches" / "shifter.sp").read_text()
        for edited in (text.replace("Xdut ", "Xcell "), text.replace("Xdut a y", "Xdut a y vdd vddh vss LSDIO_X1\nXdut a y")):
            with self.assertRaisesRegex(HandSumError, "no single Xdut line"):
                hand_sum.study_deck(edited, "LSDIO_X1", "deck")

    def test_levels_of_each_state(self):
        self.assertEqual(hand_sum.levels(hand_sum.LEAKAGE, "a1", 1.08, 3.0),
                         {"VSS": 0.0, "VDD": 1.08, "VDDH": 3.0, "A": 1.08})
        self.assertEqual(hand_sum.levels(hand_sum.LEAKAGE_SLP, "a0", 1.2, 3.3)["SLEEP_N"], 3.3)
        held = hand_sum.levels(hand_sum.STANDBY, "a1_ylow", 1.2, 3.3)
        self.assertEqual((held["A"], held["Y"], held["SLEEP_N"]), (1.2, 0.0, 0.0))
        held = hand_sum.levels(hand_sum.STANDBY, "a0_yhigh", 1.2, 3.3)
        self.assertEqual((held["A"], held["Y"], held["SLEEP_N"]), (0.0, 3.3, 0.0))
        with self.assertRaises(HandSumError):
            hand_sum.levels(hand_sum.LEAKAGE, "a2", 1.2, 3.3)

    def test_operating_point_holds_every_state(self):
        ports = ["A", "SLEEP_N", "Y", "VDD", "VDDH", "VSS"]
        deck = hand_sum.op_deck("LSSLP_X1", ports, hand_sum.STANDBY, "ss").split("\n")
        self.assertIn(".option abstol=1e-16 rshunt=1e+17", deck)
        self.assertIn("Xa1_ylow a_a1_ylow sleep_n_a1_ylow y_a1_ylow vdd vddh vss LSSLP_X1", deck)
        self.assertIn("Va_a1_ylow a_a1_ylow 0 1.08", deck)
        self.assertIn("Vy_a0_yhigh y_a0_yhigh 0 3.0", deck)
        self.assertIn("Vsleep_n_a0_ylow sleep_n_a0_ylow 0 0.0", deck)
        awake = hand_sum.op_deck("LSDIO_X1", ["A", "Y", "VDD", "VDDH", "VSS"], hand_sum.LEAKAGE, "tt").split("\n")
        self.assertIn(".option abstol=1e-16", awake)
        self.assertFalse([line for line in awake if line.startswith("Vy_")])

    def test_nodes_of_a_state(self):
        ports = ["A", "Y", "VDD", "VDDH", "VSS"]
        self.assertEqual(hand_sum.node_name("a1", ports, "VDDH"), "vddh")
        self.assertEqual(hand_sum.node_name("a1", ports, "Y"), "y_a1")
        self.assertEqual(hand_sum.node_name("a1", ports, "nh__a_291_138t1"), "xa1.nh__a_291_138t1")


class BenchValues(unittest.TestCase):
    def test_leakage_states_keep_their_names(self):
        log = CASES / "shifter_inside_rise.txt"
        values, figure = hand_sum.bench_values(hand_sum.LEAKAGE, log.read_text(), log)
        self.assertEqual(values, {"a0": 0.999, "a1": 0.52})
        self.assertEqual(figure, 0.999)

    def test_standby_states_keep_their_names(self):
        log = CASES / "standby_ok.txt"
        values, figure = hand_sum.bench_values(hand_sum.STANDBY, log.read_text(), log)
        self.assertEqual(values["a0_ylow"], 2.831699e-03)
        self.assertEqual(values["a1_yhigh"], 2.491506e-03)
        self.assertEqual(figure, 2.831699e-03)

    def test_garbled_logs_fail(self):
        for bench, name in ((hand_sum.LEAKAGE, "shifter_garbled_value.txt"),
                            (hand_sum.LEAKAGE, "shifter_missing_measure.txt"),
                            (hand_sum.STANDBY, "standby_garbled.txt"),
                            (hand_sum.STANDBY, "standby_missing.txt")):
            log = CASES / name
            with self.assertRaises(HandSumError, msg=name):
                hand_sum.bench_values(bench, log.read_text(), log)


class Netlist(unittest.TestCase):
    def read(self, text):
        path = scratch(self, "LSDIO_X1.spice", text)
        return hand_sum.read_cell(path, "LSDIO_X1", ROOT / "cells" / "LSDIO_X1.cdl")

    def test_devices_get_their_schematic_names(self):
        ports, devices, nodes, labels = self.read(EXTRACTED.read_text())
        self.assertEqual(ports, ["A", "Y", "VDD", "VDDH", "VSS"])
        self.assertEqual(len(devices), 13)
        self.assertEqual(labels["X0"], "MN1")
        self.assertEqual(labels["X1"], "MP7")
        self.assertIn("VDDH__label5xt2", nodes)

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(HandSumError, "cannot read"):
            hand_sum.read_cell(Path("/nonexistent/nokit.spice"), "LSDIO_X1", ROOT / "cells" / "LSDIO_X1.cdl")

    def test_cut_netlist_fails(self):
        text = EXTRACTED.read_text()
        with self.assertRaisesRegex(HandSumError, "has no .ends"):
            self.read(text[:text.index("\nRw10 ")])

    def test_resistor_between_nets_fails(self):
        text = EXTRACTED.read_text().replace("\nRw10 VDDH ", "\nRw10 nh ", 1)
        with self.assertRaisesRegex(HandSumError, "a resistor joins NH and VDDH"):
            self.read(text)

    def test_device_on_a_net_the_schematic_lacks_fails(self):
        text = EXTRACTED.read_text().replace("X0 nh__a_381_812t0 ", "X0 nx ", 1)
        with self.assertRaisesRegex(HandSumError, "X0 .* is no device of cells/LSDIO_X1.cdl"):
            self.read(text)


def device(name, drain, source, gate="g", bulk="VDDH"):
    return hand_sum.Device(name, (drain, gate, source, bulk), "sg13_hv_pmos", ())


class Groups(unittest.TestCase):
    def groups(self, devices, volts, driven=("VDD", "VDDH", "VSS"), supplies=("VDD", "VDDH")):
        return hand_sum.supply_groups(devices, lambda node: volts.get(node, 0.0), list(driven), supplies)

    def test_merges_just_under_the_limit_only(self):
        devices = [device("X1", "yp", "VDDH__l0"), device("X2", "Y__l1", "yp")]
        volts = {"VDDH__l0": 3.3, "yp": 3.3 - 0.999e-3, "Y__l1": 3.3 - 0.999e-3 - 1.001e-3}
        groups = self.groups(devices, volts)
        self.assertEqual(groups["VDDH"], {"VDDH", "YP"})
        self.assertEqual(groups["VDD"], {"VDD"})

    def test_two_held_nets_stay_apart(self):
        devices = [device("X1", "Y", "VDDH"), device("X2", "Y", "vo"), device("X3", "vo", "VDDH")]
        volts = {"Y": 3.3, "VDDH": 3.3, "vo": 3.3}
        groups = self.groups(devices, volts, driven=("VDD", "VDDH", "VSS", "Y"))
        self.assertEqual(groups["VDDH"] & {"Y"}, set())

    def test_supplies_in_one_group_fail(self):
        devices = [device("X1", "VDD", "n1"), device("X2", "n1", "VDDH")]
        with self.assertRaisesRegex(HandSumError, "fall into one group"):
            self.groups(devices, {"VDD": 1.2, "n1": 1.2, "VDDH": 1.2}, driven=())


class Main(unittest.TestCase):
    def test_missing_extraction_fails_every_case(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        out = Path(folder.name)
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "leakage_hand_sum.py"),
                               "--extracted", str(out / "nokit"), "--out", str(out)],
                              capture_output=True, text=True, timeout=60)
        self.assertEqual(done.returncode, 1, done.stderr)
        rows = [line for line in done.stdout.splitlines() if " not run " in line]
        self.assertEqual(len(rows), 8)
        self.assertTrue(all(row.endswith("FAIL") for row in rows))
        self.assertIn("signoff extract", done.stderr)
        self.assertIn("not run", (out / "report.txt").read_text())

    def test_missing_kit_fails(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        out = Path(folder.name)
        (out / "LSDIO_X1.spice").write_text(EXTRACTED.read_text())
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "leakage_hand_sum.py"),
                               "--extracted", str(out), "--out", str(out)],
                              capture_output=True, text=True, timeout=60, env=environment)
        self.assertEqual(done.returncode, 1, done.stderr)
        self.assertIn("LSDIO_X1 leakage_nw tt: PDK_ROOT is not set", done.stderr)
        self.assertNotIn(" pass", done.stdout)


if __name__ == "__main__":
    unittest.main()
