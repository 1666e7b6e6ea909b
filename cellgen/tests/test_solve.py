import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from google.protobuf import text_format
from ortools.sat import cp_model_pb2
from ortools.sat.python import cp_model

ROOT = Path(__file__).resolve().parents[2]
SOLVE = ROOT / "cellgen" / "cpsat" / "solve.py"
CASES = ROOT / "tests" / "cases" / "cpsat"

STATUSES = ("OPTIMAL", "FEASIBLE", "INFEASIBLE", "UNKNOWN", "MODEL_INVALID")
SOLVED = ("OPTIMAL", "FEASIBLE")
FORMATS = {
    "deterministic_seconds": re.compile(r"[0-9]+\.[0-9]{6}"),
    "wall_seconds": re.compile(r"[0-9]+\.[0-9]{6}"),
    "peak_mb": re.compile(r"[0-9]+\.[0-9]"),
    "variables": re.compile(r"[0-9]+"),
    "objective": re.compile(r"-?[0-9]+(\.[0-9]+)?([eE][+-]?[0-9]+)?"),
    "values": re.compile(r"-?[0-9]+( -?[0-9]+)*"),
}


# MODELS

# CpModel's proto is a C++ message without SerializeToString in ortools 9.15, so it
# is carried over to cp_model_pb2 as text before it is written.
def message(model):
    proto = cp_model_pb2.CpModelProto()
    text_format.Parse(str(model.proto), proto)
    return proto


def permutation(size):
    model = cp_model.CpModel()
    cells = [[model.new_bool_var(f"row{row}_column{column}") for column in range(size)] for row in range(size)]
    for row in range(size):
        model.add_exactly_one(cells[row])
    for column in range(size):
        model.add_exactly_one([cells[row][column] for row in range(size)])
    return model, cells


def pigeonhole(pigeons, holes):
    model = cp_model.CpModel()
    sits = [[model.new_bool_var(f"pigeon{pigeon}_hole{hole}") for hole in range(holes)] for pigeon in range(pigeons)]
    for pigeon in range(pigeons):
        model.add_bool_or(sits[pigeon])
    for hole in range(holes):
        for first in range(pigeons):
            for second in range(first + 1, pigeons):
                model.add_bool_or([sits[first][hole].Not(), sits[second][hole].Not()])
    return model


class Solve(unittest.TestCase):
    def setUp(self):
        self.assertTrue(SOLVE.is_file(), f"{SOLVE} is missing")
        self.folder = Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.answer = self.folder / "model.answer"

    def write(self, proto, name="model.pb"):
        path = self.folder / name
        path.write_bytes(proto.SerializeToString())
        return path

    def solve(self, model, seed="7", limit="10", answer=None, options=None):
        answer = self.answer if answer is None else answer
        if options is None:
            options = ["--model", model, "--answer", answer, "--seed", seed, "--limit", limit]
        command = [sys.executable, SOLVE, *options]
        return subprocess.run([str(word) for word in command], capture_output=True, text=True, timeout=120, cwd=ROOT)

    # Reads the answer as strictly as cellgen does and fails on any line out of place.
    def read_answer(self, result):
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertFalse(Path(f"{self.answer}.tmp").exists())
        lines = self.answer.read_text(encoding="ascii").split("\n")
        self.assertEqual(lines[-1], "", "the answer does not end with a newline")
        fields = [tuple(line.split(" ", 1)) if " " in line else (line, None) for line in lines[:-1]]
        keys = [key for key, _ in fields]
        answer = dict(fields)
        self.assertEqual(len(keys), len(answer), f"a line is repeated: {keys}")

        status = answer.get("status")
        self.assertIn(status, STATUSES)
        order = ["status", "deterministic_seconds", "wall_seconds", "peak_mb", "variables"]
        if "objective" in answer:
            order.append("objective")
        if status in SOLVED:
            order.append("values")
        order.append("end")
        self.assertEqual(keys, order)
        self.assertIsNone(answer["end"])
        for key, value in fields[1:-1]:
            self.assertRegex(value, FORMATS[key], f"line '{key} {value}'")

        answer["variables"] = int(answer["variables"])
        if status in SOLVED:
            answer["values"] = [int(word) for word in answer["values"].split(" ")]
            self.assertEqual(len(answer["values"]), answer["variables"])
        return answer

    def refused(self, result, *words):
        self.assertEqual(result.returncode, 2, f"stdout {result.stdout!r} stderr {result.stderr!r}")
        lines = result.stderr.strip().splitlines()
        self.assertEqual(len(lines), 1, result.stderr)
        for word in words:
            self.assertIn(str(word), lines[0])
        self.assertFalse(self.answer.exists(), "an answer was left behind")
        self.assertFalse(Path(f"{self.answer}.tmp").exists())

    def stale(self):
        self.answer.write_text("status OPTIMAL\n", encoding="ascii")

    # ANSWERS
    def test_exactly_one_without_objective_is_optimal(self):
        model, cells = permutation(4)
        answer = self.read_answer(self.solve(self.write(message(model))))
        self.assertEqual(answer["status"], "OPTIMAL")
        self.assertEqual(answer["variables"], 16)
        self.assertNotIn("objective", answer)

        values = answer["values"]
        self.assertTrue(set(values) <= {0, 1}, values)
        for row in range(4):
            self.assertEqual(sum(values[cells[row][column].index] for column in range(4)), 1)
        for column in range(4):
            self.assertEqual(sum(values[cells[row][column].index] for row in range(4)), 1)

    def test_infeasible(self):
        model = cp_model.CpModel()
        first, second = model.new_bool_var("first"), model.new_bool_var("second")
        model.add_exactly_one([first, second])
        model.add_bool_and([first, second])
        answer = self.read_answer(self.solve(self.write(message(model))))
        self.assertEqual(answer["status"], "INFEASIBLE")
        self.assertNotIn("values", answer)
        self.assertEqual(answer["variables"], 2)

    # Nine pigeons in eight holes: 72 variables, nine clauses of eight literals and
    # 8 x 36 binary clauses. On ortools 9.15.6755 with seed 7, --limit 0.0001 stopped
    # UNKNOWN at 0.027 deterministic seconds, because the limit is only checked between
    # steps of presolve. --limit 60 proved it INFEASIBLE at 2.81 deterministic seconds
    # and 1.3 to 1.5 s wall.
    def test_pigeonhole_under_a_tiny_limit_is_unknown(self):
        path = self.write(message(pigeonhole(9, 8)))
        answer = self.read_answer(self.solve(path, limit="0.0001"))
        self.assertEqual(answer["status"], "UNKNOWN")
        self.assertEqual(answer["variables"], 72)
        self.assertNotIn("values", answer)

        answer = self.read_answer(self.solve(path, limit="60"))
        self.assertEqual(answer["status"], "INFEASIBLE")
        self.assertLess(float(answer["deterministic_seconds"]), 60)

    def test_objective(self):
        costs = [5, 3, 8, 1, 9, 4]
        model = cp_model.CpModel()
        chosen = [model.new_bool_var(f"item{index}") for index in range(len(costs))]
        model.add(sum(chosen) == 3)
        model.minimize(sum(cost * item for cost, item in zip(costs, chosen)) + 10)
        proto = message(model)
        answer = self.read_answer(self.solve(self.write(proto)))
        self.assertEqual(answer["status"], "OPTIMAL")
        self.assertIn("objective", answer)

        objective = proto.objective
        inner = sum(coefficient * answer["values"][variable]
                    for variable, coefficient in zip(objective.vars, objective.coeffs))
        evaluated = (objective.scaling_factor or 1) * (inner + objective.offset)
        self.assertEqual(float(answer["objective"]), evaluated)
        self.assertEqual(answer["objective"], "18")

    def test_hint(self):
        model, cells = permutation(4)
        for row in range(4):
            for column in range(4):
                model.add_hint(cells[row][column], row + column == 3)
        proto = message(model)
        self.assertEqual(len(proto.solution_hint.vars), 16)
        answer = self.read_answer(self.solve(self.write(proto)))
        self.assertEqual(answer["status"], "OPTIMAL")
        for row in range(4):
            self.assertEqual(sum(answer["values"][cells[row][column].index] for column in range(4)), 1)

    def test_fixture_model(self):
        answer = self.read_answer(self.solve(CASES / "permutation.pb"))
        self.assertEqual(answer["status"], "OPTIMAL")
        self.assertEqual(answer["variables"], 16)

    def test_same_seed_gives_the_same_values(self):
        model, _ = permutation(6)
        path = self.write(message(model))
        first = self.read_answer(self.solve(path, seed="11"))
        second = self.read_answer(self.solve(path, seed="11"))
        self.assertEqual(first["status"], "OPTIMAL")
        self.assertEqual(first["values"], second["values"])

    # MODEL_INVALID
    def test_invalid_models_are_answered(self):
        model, _ = permutation(3)
        reversed_domain = message(model)
        reversed_domain.variables[1].domain[:] = [5, 2]
        empty_domain = message(model)
        del empty_domain.variables[2].domain[:]
        past_the_end = message(model)
        past_the_end.constraints[0].exactly_one.literals.append(99)

        for name, proto, reason in (("reversed_domain", reversed_domain, "var #1"),
                                    ("empty_domain", empty_domain, "var #2 has no domain"),
                                    ("past_the_end", past_the_end, "Invalid literal 99")):
            with self.subTest(name):
                path = self.write(proto, f"{name}.pb")
                result = self.solve(path)
                answer = self.read_answer(result)
                self.assertEqual(answer["status"], "MODEL_INVALID")
                self.assertEqual(answer["variables"], 9)
                self.assertNotIn("values", answer)
                self.assertNotIn("objective", answer)
                self.assertIn(str(path), result.stderr)
                self.assertIn(reason, result.stderr)

    # REFUSED MODEL FILES
    def test_missing_model(self):
        self.stale()
        path = self.folder / "absent.pb"
        self.refused(self.solve(path), path, "cannot read")

    def test_empty_model(self):
        self.stale()
        path = self.folder / "empty.pb"
        path.write_bytes(b"")
        self.refused(self.solve(path), path, "empty")

    def test_truncated_model(self):
        whole = (CASES / "permutation.pb").read_bytes()
        cut = (CASES / "permutation_cut.pb").read_bytes()
        self.assertEqual(cut, whole[:len(whole) // 2])
        self.stale()
        self.refused(self.solve(CASES / "permutation_cut.pb"), "permutation_cut.pb", "truncated or garbled")

    # 256 bytes from seed 1 fail to decode as protobuf.
    def test_garbled_model(self):
        self.stale()
        path = self.folder / "garbled.pb"
        path.write_bytes(random.Random(1).randbytes(256))
        self.refused(self.solve(path), path, "truncated or garbled")

    # The 8 bytes from seed 5 (457c769f39d86441) do decode, as fields that CpModelProto
    # does not define, so they are refused as not a model.
    def test_garbage_that_parses(self):
        data = random.Random(5).randbytes(8)
        cp_model_pb2.CpModelProto().ParseFromString(data)
        self.stale()
        path = self.folder / "parses.pb"
        path.write_bytes(data)
        self.refused(self.solve(path), path, "not a model")

    def test_unknown_field_in_a_variable(self):
        proto = message(permutation(3)[0])
        # one more variable (field 2) that carries field 50, which IntegerVariableProto lacks
        variable = cp_model_pb2.IntegerVariableProto(domain=[0, 1]).SerializeToString() + bytes([0x90, 0x03, 3])
        data = proto.SerializeToString() + bytes([0x12, len(variable)]) + variable
        cp_model_pb2.CpModelProto().ParseFromString(data)
        self.stale()
        path = self.folder / "unknown.pb"
        path.write_bytes(data)
        self.refused(self.solve(path), path, "does not define")

    def test_model_without_variables(self):
        self.stale()
        proto = cp_model_pb2.CpModelProto(name="nokit")
        path = self.write(proto, "nameonly.pb")
        self.refused(self.solve(path), path, "no variables")

    # REFUSED ARGUMENTS
    def test_bad_limit(self):
        path = self.write(message(permutation(3)[0]))
        for limit in ("0", "-1", "nan", "inf", "1e400", "ten"):
            with self.subTest(limit=limit):
                self.stale()
                self.refused(self.solve(path, limit=limit), path, "--limit")

    def test_bad_seed(self):
        path = self.write(message(permutation(3)[0]))
        for seed in ("x", "2147483648"):
            with self.subTest(seed=seed):
                self.stale()
                self.refused(self.solve(path, seed=seed), path, "--seed")

    def test_missing_argument(self):
        path = self.write(message(permutation(3)[0]))
        self.stale()
        options = ["--model", path, "--answer", self.answer, "--limit", "10"]
        self.refused(self.solve(path, options=options), path, "--seed missing")

    def test_answer_in_a_missing_folder(self):
        path = self.write(message(permutation(3)[0]))
        answer = self.folder / "absent" / "model.answer"
        self.refused(self.solve(path, answer=answer), answer, "does not exist")
        self.assertFalse(answer.parent.exists())

    def test_answer_over_the_model(self):
        path = self.write(message(permutation(3)[0]))
        result = self.solve(path, answer=path)
        self.assertEqual(result.returncode, 2, result.stderr)
        self.assertIn("overwrite the model", result.stderr)
        self.assertTrue(path.is_file())


if __name__ == "__main__":
    unittest.main()
