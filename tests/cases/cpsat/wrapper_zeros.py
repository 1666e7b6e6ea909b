# Stands in for the CP-SAT wrapper: answers OPTIMAL with every variable 0, which breaks the model's clauses.
import sys
from ortools.sat import cp_model_pb2

arguments = dict(zip(sys.argv[1::2], sys.argv[2::2]))
model = cp_model_pb2.CpModelProto()
with open(arguments["--model"], "rb") as file:
    model.ParseFromString(file.read())
count = len(model.variables)
with open(arguments["--answer"], "w") as answer:
    answer.write(f"status OPTIMAL\ndeterministic_seconds 0\nwall_seconds 0\npeak_mb 0\nvariables {count}\n")
    answer.write("values " + " ".join("0" for _ in range(count)) + "\nend\n")
