import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLBRUTE = ROOT / "build" / "cellgen" / "cellbrute"
CELLGEN = ROOT / "build" / "cellgen" / "cellgen"
COMPARE = ROOT / "cellbrute" / "compare_widths.py"
GRIDS = Path(__file__).resolve().parent / "grids"
RT3 = GRIDS / "rt3.grid"
ENV = {"PDK_ROOT": "/opt/pdk", "PATH": "/usr/bin:/bin"}


def run(command):
    return subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=300, cwd=ROOT,
                          env=ENV)


def route_grid(path):
    result = run([CELLBRUTE, "--grid", path])
    if result.returncode != 0:
        raise AssertionError(f"cellbrute --grid {path} failed: {result.stderr}")
    routed = re.search(r"sequential routed (\d+) of (\d+) orders", result.stdout)
    complete = re.search(r"complete (\w+) after (\d+) nodes", result.stdout)
    if not routed or not complete:
        raise AssertionError(f"cellbrute --grid {path} printed no verdicts:\n{result.stdout}")
    return int(routed.group(1)), int(routed.group(2)), complete.group(1), result.stdout


def with_closed(folder, column, track):
    path = Path(folder) / f"rt3_closed_{column}_{track}.grid"
    path.write_text(RT3.read_text() + f"closed {column} {track}\n")
    return path


class RoutingGrid(unittest.TestCase):
    def setUp(self):
        self.assertTrue(CELLBRUTE.is_file(), f"{CELLBRUTE} is not built; make cellgen builds it")
        self.folder = self.enterContext(tempfile.TemporaryDirectory())

    # RT3
    def test_complete_search_routes_rt3(self):
        routed, orders, verdict, text = route_grid(RT3)
        self.assertEqual(orders, 24)
        self.assertEqual(verdict, "routed", text)

    # A listed miss (signoff/pending, ivlift-cellbrute:rt3_grid): no closed point of this grid
    # defeats every order of cellbrute's sequential router while leaving the grid routable.
    @unittest.expectedFailure
    def test_some_closed_point_defeats_every_order_but_not_the_search(self):
        # The finding: one closed Metal2 point leaves a grid that no net order
        # of a sequential shortest-path router completes, and that is routable.
        found = []
        for column in range(5):
            for track in range(4):
                routed, orders, verdict, _ = route_grid(with_closed(self.folder, column, track))
                found.append((routed, verdict, column, track))
        defeated = [(column, track) for routed, verdict, column, track in found if routed == 0 and verdict == "routed"]
        self.assertTrue(defeated, "no closed point: " + ", ".join(
            f"({column},{track}) {routed}/24 sequential, complete {verdict}" for routed, verdict, column, track in found))

    def test_search_proves_a_grid_unroutable(self):
        # Closing (2,0) takes the only Metal2 step B has between tracks 1 and 0
        # that leaves C its way along track 1.
        routed, _, verdict, text = route_grid(with_closed(self.folder, 2, 0))
        self.assertEqual(verdict, "unroutable", text)
        self.assertEqual(routed, 0)

    def test_search_limit_is_not_a_proof(self):
        path = with_closed(self.folder, 2, 0)
        result = run([CELLBRUTE, "--grid", path, "--max-route-nodes", "10"])
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("complete limit after 11 nodes", result.stdout)

    # GARBLED INPUT
    def test_missing_grid_fails(self):
        result = run([CELLBRUTE, "--grid", Path(self.folder) / "none.grid"])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_garbled_grid_fails(self):
        path = Path(self.folder) / "garbled.grid"
        path.write_text(RT3.read_text().replace("net C 4 0 0 2", "net C 4 0 0 two"))
        result = run([CELLBRUTE, "--grid", path])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("garbled.grid:7: 'two' is not a whole number", result.stderr)

    def test_terminal_outside_the_grid_fails(self):
        path = Path(self.folder) / "outside.grid"
        path.write_text(RT3.read_text().replace("net D 4 3 4 2", "net D 5 3 4 2"))
        result = run([CELLBRUTE, "--grid", path])
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("(5, 3) lies outside the grid", result.stderr)


class RoutingLimit(unittest.TestCase):
    # brute_route's first legal placement at 7 sites takes the complete search
    # exactly this many nodes, after the sequential pass fails it.
    NODES = 27711

    def setUp(self):
        self.assertTrue(CELLBRUTE.is_file(), f"{CELLBRUTE} is not built; make cellgen builds it")
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def search(self, nodes):
        report, solution = self.folder / "brute.txt", self.folder / "brute.sol"
        result = run([CELLBRUTE, "--cdl", "tests/cases/brute_route.cdl", "--max-route-nodes", nodes,
                      "--report", report, "--solution", solution])
        return result, dict(line.split(None, 1) for line in report.read_text().splitlines())

    def test_at_the_limit_the_width_is_proven(self):
        result, fields = self.search(self.NODES)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(fields["status"], "proven")
        self.assertEqual(fields["sites"], "7")
        self.assertEqual(fields["route_nodes"], str(self.NODES))
        self.assertEqual(fields["routed_by_search"], "1")

    def test_one_node_short_gives_no_width(self):
        result, fields = self.search(self.NODES - 1)
        self.assertEqual(result.returncode, 2, result.stderr)
        self.assertEqual(fields["status"], "limit")
        self.assertEqual(fields["sites"], "none")
        self.assertEqual(fields["limit"], "max-route-nodes")
        self.assertFalse((self.folder / "brute.sol").exists())

        cellgen = self.folder / "cellgen.txt"
        cellgen.write_text("cell BRUTE_ROUTE\nsites 7\nproof proven\n")
        compared = subprocess.run([sys.executable, str(COMPARE), str(cellgen), str(self.folder / "brute.txt")],
                                  capture_output=True, text=True, check=False)
        self.assertNotEqual(compared.returncode, 0, compared.stdout)
        self.assertIn("gives sites 'none', not a whole positive number", compared.stderr)

    def test_garbled_route_limit_fails(self):
        result = run([CELLBRUTE, "--cdl", "tests/cases/brute_route.cdl", "--max-route-nodes", "many",
                      "--report", self.folder / "brute.txt", "--solution", self.folder / "brute.sol"])
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse((self.folder / "brute.txt").exists())

    def test_missing_schematic_fails(self):
        result = run([CELLBRUTE, "--cdl", "tests/cases/none.cdl",
                      "--report", self.folder / "brute.txt", "--solution", self.folder / "brute.sol"])
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse((self.folder / "brute.sol").exists())


class NewTemplate(unittest.TestCase):
    def setUp(self):
        for tool in (CELLGEN, CELLBRUTE):
            self.assertTrue(tool.is_file(), f"{tool} is not built; make cellgen builds it")
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))

    def solve_and_draw(self, case):
        report, solution = self.folder / f"{case}.txt", self.folder / f"{case}.sol"
        result = run([CELLBRUTE, "--cdl", f"tests/cases/{case}.cdl", "--report", report, "--solution", solution])
        self.assertEqual(result.returncode, 0, result.stderr)
        drawn = run([CELLGEN, "--cdl", f"tests/cases/{case}.cdl", "--solution", solution, "--gds",
                     self.folder / "cell.gds", "--lef", self.folder / "cell.lef", "--report", self.folder / "cell.txt"])
        self.assertEqual(drawn.returncode, 0, drawn.stderr)
        return solution.read_text()

    def test_long_gate_load(self):
        text = self.solve_and_draw("brute_longload")
        # MP's l=2u takes four gate columns, so its drain is five columns right of its source
        placed = re.search(r"(?m)^finger MP P[01] (\d+) source$", text)
        self.assertIsNotNone(placed, text)
        self.assertRegex(text, rf"(?m)^strip Y {int(placed.group(1)) + 5} ")
        self.assertRegex(text, r"(?m)^strap \d+$")

    def test_gate_on_vddh(self):
        text = self.solve_and_draw("brute_gatevddh")
        self.assertRegex(text, r"(?m)^m2 VDDH \d+ 2 16$")
        self.assertRegex(text, r"(?m)^strap \d+$")

    def test_lsdio_placement_routes_and_draws(self):
        placement = self.folder / "LSDIO_X1.place"
        placement.write_text((ROOT / "tests" / "cases" / "lsdio_x1_34.place").read_text())
        solution = self.folder / "LSDIO_X1.sol"
        routed = run([CELLBRUTE, "--cdl", "tests/cases/lsdio_x1_issue7.cdl", "--route", placement, "--solution", solution])
        self.assertEqual(routed.returncode, 0, routed.stderr)
        text = solution.read_text()
        self.assertIn("sites 34", text)
        self.assertRegex(text, r"(?m)^strap \d+$")
        drawn = run([CELLGEN, "--cdl", "tests/cases/lsdio_x1_issue7.cdl", "--solution", solution, "--gds", self.folder / "x.gds",
                     "--lef", self.folder / "x.lef", "--report", self.folder / "x.txt"])
        self.assertEqual(drawn.returncode, 0, drawn.stderr)


if __name__ == "__main__":
    unittest.main()
