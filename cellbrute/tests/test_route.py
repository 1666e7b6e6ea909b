import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLBRUTE = ROOT / "build" / "cellgen" / "cellbrute"
CASES = ROOT / "tests" / "cases"


def placement_only(source, folder):
    kept = [line for line in source.read_text().splitlines() if not line.startswith(("m1 ", "m2 ", "via "))]
    path = Path(folder) / source.name
    path.write_text("\n".join(kept) + "\n")
    return path


def route(cdl, placement, solution):
    command = [str(CELLBRUTE), "--cdl", str(cdl), "--route", str(placement)]
    if solution:
        command += ["--solution", str(solution)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


class RouteWrittenPlacement(unittest.TestCase):
    def setUp(self):
        self.assertTrue(CELLBRUTE.is_file(), f"{CELLBRUTE} is not built; make cellgen builds it")
        self.folder = self.enterContext(tempfile.TemporaryDirectory())

    def test_routable_placement_is_routed(self):
        placement = placement_only(CASES / "via_pair.sol", self.folder)
        solution = Path(self.folder) / "routed.sol"
        result = route(CASES / "brute_inv.cdl", placement, solution)
        self.assertEqual(result.returncode, 0, result.stderr)
        text = solution.read_text()
        self.assertIn("finger MN N0 1 source", text)
        self.assertRegex(text, r"(?m)^(m1|m2) ")

    def test_hvchain_9_routes_across_short_strips(self):
        # This 9-site placement had no routing while strips ran from the gate track to the rail.
        placement = placement_only(CASES / "brute_hvchain_9.sol", self.folder)
        solution = Path(self.folder) / "routed.sol"
        result = route(CASES / "brute_hvchain.cdl", placement, solution)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(solution.read_text(), r"(?m)^strap \d+$")

    def test_missing_placement_fails(self):
        result = route(CASES / "brute_inv.cdl", Path(self.folder) / "none.sol", Path(self.folder) / "routed.sol")
        self.assertNotEqual(result.returncode, 0)

    def test_route_needs_a_solution_path(self):
        placement = placement_only(CASES / "via_pair.sol", self.folder)
        result = route(CASES / "brute_inv.cdl", placement, None)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("--route needs --solution", result.stderr)


if __name__ == "__main__":
    unittest.main()
