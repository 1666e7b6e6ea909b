import math
import os
import re
import resource
import sys

from google.protobuf.message import DecodeError
from ortools.sat import cp_model_pb2
from ortools.sat.python import cp_model_helper

USAGE = "usage: solve.py --model MODEL --answer ANSWER --seed N --limit SECONDS"
OPTIONS = ("model", "answer", "seed", "limit")
STATUSES = ("OPTIMAL", "FEASIBLE", "INFEASIBLE", "UNKNOWN", "MODEL_INVALID")
SOLVED = ("OPTIMAL", "FEASIBLE")
SEED = re.compile(r"-?[0-9]+")
LIMIT = re.compile(r"([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
INT32 = 2**31


class Refusal(Exception):
    pass


# ARGUMENTS

def split_options(words):
    given = {}
    problem = None
    index = 0
    while index < len(words):
        word = words[index]
        name = word[2:] if word.startswith("--") else None
        if name not in OPTIONS:
            problem = problem or f"unknown argument '{word}' ({USAGE})"
            index += 1
            continue
        if index + 1 == len(words):
            problem = problem or f"{word} needs a value ({USAGE})"
            break
        if name in given:
            problem = problem or f"{word} is given twice ({USAGE})"
        given[name] = words[index + 1]
        index += 2

    missing = [f"--{name}" for name in OPTIONS if name not in given]
    if missing:
        problem = problem or f"{' and '.join(missing)} missing ({USAGE})"
    return given, problem


def read_seed(text):
    if not SEED.fullmatch(text) or len(text) > 11 or not -INT32 <= int(text) < INT32:
        raise Refusal(f"--seed '{text}' is not a whole number in CP-SAT's int32 range")
    return int(text)


def read_limit(text):
    if not LIMIT.fullmatch(text) or not math.isfinite(float(text)) or float(text) <= 0:
        raise Refusal(f"--limit '{text}' is not a positive, finite number of deterministic seconds")
    return float(text)


# MODEL

def remove_stale(answer):
    for path in (answer, answer + ".tmp"):
        try:
            os.remove(path)
        except FileNotFoundError:
            pass
        except OSError as error:
            raise Refusal(f"{path}: cannot remove the old answer ({error.strerror})")


def read_model(path):
    try:
        with open(path, "rb") as file:
            data = file.read()
    except OSError as error:
        raise Refusal(f"{path}: cannot read the model ({error.strerror})")
    if not data:
        raise Refusal(f"{path}: the model file is empty")

    proto = cp_model_pb2.CpModelProto()
    try:
        proto.ParseFromString(data)
    except DecodeError:
        raise Refusal(f"{path}: not a CpModelProto, the {len(data)} bytes are truncated or garbled")

    # Text format leaves out fields that the schema does not define, so a model with any
    # is refused rather than solved without them. Garbage that protobuf accepts lands there too.
    known = cp_model_pb2.CpModelProto()
    known.CopyFrom(proto)
    known.DiscardUnknownFields()
    if known.ByteSize() != proto.ByteSize():
        raise Refusal(f"{path}: not a model, it holds fields that CpModelProto does not define")
    if not proto.variables:
        raise Refusal(f"{path}: not a model, it has no variables")
    return proto


# SOLVE

def solve(path, proto, seed, limit):
    # The solver's model class wraps its own C++ message, which takes neither bytes nor a
    # cp_model_pb2 message, so the model is handed over as text. str() uses upb's C encoder
    # and is about five times faster than text_format.
    model = cp_model_helper.CpModelProto()
    if not model.parse_text_format(str(proto)):
        raise Refusal(f"{path}: CP-SAT cannot read the model back from text format")

    parameters = cp_model_helper.SatParameters()
    parameters.num_workers = 1
    parameters.random_seed = seed
    parameters.max_deterministic_time = limit

    # SolveWrapper is what CpSolver.solve calls. Importing cp_model would add 0.6 s and
    # 55 MB of pandas to every run and to peak_mb.
    solver = cp_model_helper.SolveWrapper()
    solver.set_parameters(parameters)
    return model, solver.solve(model)


# ANSWER

def number(value):
    if value.is_integer() and abs(value) < 2**53:
        return str(int(value))
    return repr(value)


def answer_lines(path, proto, response):
    status = response.status.name
    if status not in STATUSES:
        raise Refusal(f"{path}: CP-SAT returned status {status}, which an answer cannot carry")
    values = list(response.solution)
    if status in SOLVED and len(values) != len(proto.variables):
        raise Refusal(f"{path}: CP-SAT returned {status} with {len(values)} values for {len(proto.variables)} variables")

    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
    lines = [
        f"status {status}",
        f"deterministic_seconds {response.deterministic_time:.6f}",
        f"wall_seconds {response.wall_time:.6f}",
        f"peak_mb {peak:.1f}",
        f"variables {len(proto.variables)}",
    ]
    objective = proto.HasField("objective") or proto.HasField("floating_point_objective")
    if objective and status in SOLVED:
        lines.append(f"objective {number(response.objective_value)}")
    if status in SOLVED:
        lines.append("values " + " ".join(str(value) for value in values))
    lines.append("end")
    return lines


def write_answer(answer, lines):
    temporary = answer + ".tmp"
    try:
        with open(temporary, "w", encoding="ascii") as file:
            file.write("\n".join(lines) + "\n")
        os.replace(temporary, answer)
    except OSError as error:
        try:
            os.remove(temporary)
        except OSError:
            pass
        raise Refusal(f"{answer}: cannot write the answer ({error.strerror})")


def run(argv):
    given, problem = split_options(argv[1:])
    path = given.get("model")
    answer = given.get("answer")

    # An answer path equal to the model is refused before the stale answer is removed,
    # because the removal would delete the model.
    if path is not None and answer is not None:
        if os.path.realpath(path) in (os.path.realpath(answer), os.path.realpath(answer + ".tmp")):
            raise Refusal(f"{path}: the answer would overwrite the model")
    if answer is not None:
        remove_stale(answer)
    if problem:
        raise Refusal(f"{path}: {problem}" if path else problem)

    try:
        seed = read_seed(given["seed"])
        limit = read_limit(given["limit"])
    except Refusal as refusal:
        raise Refusal(f"{path}: {refusal}")
    folder = os.path.dirname(answer) or "."
    if not os.path.isdir(folder):
        raise Refusal(f"{answer}: the folder {folder} does not exist")

    proto = read_model(path)
    model, response = solve(path, proto, seed, limit)
    lines = answer_lines(path, proto, response)

    if response.status.name == "MODEL_INVALID":
        reason = cp_model_helper.CpSatHelper.validate_model(model) or response.solution_info
        print(f"solve.py: {path}: CP-SAT finds the model invalid: {' '.join(reason.split())}", file=sys.stderr)
    write_answer(answer, lines)


def main(argv):
    try:
        run(argv)
    except Refusal as refusal:
        print(f"solve.py: {refusal}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
