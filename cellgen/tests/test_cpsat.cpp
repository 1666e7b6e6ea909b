#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <stdexcept>
#include <string>
#include <vector>

#include "cellgen/cpsat.h"
#include "cellgen/fold.h"
#include "cellgen/model.h"
#include "cellgen/netlist.h"
#include "cellgen/rules.h"
#include "cellgen/template.h"

using Catch::Matchers::ContainsSubstring;
using namespace cellgen;

namespace {

std::string source(const std::string& relative) { return std::string(IVLIFT_SOURCE_DIR) + "/" + relative; }

CpSatAnswer solve_model(const BoolModel& model, const std::string& name, double limit = 10.0) {
  CpSatOptions options;
  options.limit = limit;
  return run_cpsat(model.proto(Phase::Full, {}), model.variables(Phase::Full), name, options);
}

// Pigeonhole: more pigeons than holes, each pigeon in some hole, no two in one.
BoolModel pigeons(int count, bool exactly_one) {
  BoolModel model;
  std::vector<std::vector<Lit>> in(count + 1, std::vector<Lit>(count));
  for (auto& pigeon : in)
    for (Lit& hole : pigeon) hole = model.variable();
  for (auto& pigeon : in) model.clause(pigeon);
  for (int hole = 0; hole < count; ++hole) {
    std::vector<Lit> sharing;
    for (auto& pigeon : in) sharing.push_back(pigeon[hole]);
    if (exactly_one) {
      model.at_most_one(sharing);
    } else {
      for (size_t a = 0; a < sharing.size(); ++a)
        for (size_t b = a + 1; b < sharing.size(); ++b) model.clause({!sharing[a], !sharing[b]});
    }
  }
  return model;
}

}  // namespace

// STATUS MAPPING
TEST_CASE("a satisfiable model is answered OPTIMAL and its values hold", "[cpsat]") {
  BoolModel model;
  std::vector<Lit> row;
  for (int i = 0; i < 6; ++i) row.push_back(model.variable());
  model.exactly_one(row);
  model.clause({!row[0], row[3]});
  CpSatAnswer answer = solve_model(model, "satisfiable");
  CHECK(answer.status == "OPTIMAL");
  REQUIRE(answer.solved());
  CHECK_FALSE(model.broken(Phase::Full, answer.values));
}

TEST_CASE("an infeasible model is answered INFEASIBLE", "[cpsat]") {
  BoolModel model;
  Lit a = model.variable(), b = model.variable();
  model.clause({a, b});
  model.clause({!a});
  model.clause({!b});
  CpSatAnswer answer = solve_model(model, "infeasible");
  CHECK(answer.status == "INFEASIBLE");
  CHECK_FALSE(answer.solved());
  CHECK(answer.values.empty());
}

TEST_CASE("a model past its limit is answered UNKNOWN", "[cpsat]") {
  BoolModel model = pigeons(9, false);
  CHECK(solve_model(model, "limited", 0.0001).status == "UNKNOWN");
}

TEST_CASE("values that break a constraint are found", "[cpsat]") {
  BoolModel model;
  Lit a = model.variable(), b = model.variable(), c = model.variable();
  model.clause({a, b});
  model.at_most_one({a, b, c});
  model.exactly_one({b, c});
  CHECK_FALSE(model.broken(Phase::Full, {0, 0, 1, 0}));
  CHECK_THAT(*model.broken(Phase::Full, {0, 0, 0, 1}), ContainsSubstring("breaks clause"));
  CHECK_THAT(*model.broken(Phase::Full, {0, 1, 1, 0}), ContainsSubstring("breaks at-most-one"));
  CHECK_THAT(*model.broken(Phase::Full, {0, 1, 0, 0}), ContainsSubstring("breaks exactly-one"));
  CHECK_THAT(*model.broken(Phase::Full, {1, 0, 1, 0}), ContainsSubstring("variable 0 is 1, outside 0 to 0"));
  CHECK_THAT(*model.broken(Phase::Full, {0, 0, 1}), ContainsSubstring("3 values for 4 variables"));
  CHECK_THAT(*model.broken(Phase::Full, {0, 0, 2, 0}), ContainsSubstring("outside 0 to 1"));
  CHECK_THAT(*model.broken(Phase::Full, {0, 0, 1, 0}, {c}), ContainsSubstring("held literal"));
}

TEST_CASE("the placement phase is a prefix of the full model", "[cpsat]") {
  BoolModel model;
  Lit a = model.variable(), b = model.variable();
  model.exactly_one({a, b});
  model.set_phase(Phase::Full);
  Lit c = model.variable();
  model.clause({!a, c});
  CHECK(model.variables(Phase::Placement) == 3);
  CHECK(model.variables(Phase::Full) == 4);
  CHECK(model.constraints(Phase::Placement) == 1);
  CHECK(model.constraints(Phase::Full) == 2);
  CHECK_FALSE(model.broken(Phase::Placement, {0, 1, 0}));
}

// ANSWER FILES
TEST_CASE("a good answer file is read", "[cpsat]") {
  CpSatAnswer answer = read_answer(source("tests/cases/cpsat/answer_good.txt"), 4);
  CHECK(answer.status == "OPTIMAL");
  CHECK(answer.deterministic_seconds == 0.5);
  CHECK(answer.wall_seconds == 1.25);
  CHECK(answer.values == std::vector<int64_t>{0, 1, 0, 1});
  CHECK(read_answer(source("tests/cases/cpsat/answer_infeasible.txt"), 4).status == "INFEASIBLE");
}

TEST_CASE("a bad answer file stops cellgen with its name", "[cpsat]") {
  const std::string folder = source("tests/cases/cpsat/");
  CHECK_THROWS_WITH(read_answer(folder + "answer_missing_value.txt", 4),
                    ContainsSubstring("answer_missing_value.txt: has 3 values for 4 variables"));
  CHECK_THROWS_WITH(read_answer(folder + "answer_truncated.txt", 4),
                    ContainsSubstring("answer_truncated.txt: ends before its 'end' line"));
  CHECK_THROWS_WITH(read_answer(folder + "answer_unknown_status.txt", 4),
                    ContainsSubstring("answer_unknown_status.txt: unknown status 'SOLVED'"));
  CHECK_THROWS_WITH(read_answer(folder + "answer_garbled_time.txt", 4),
                    ContainsSubstring("answer_garbled_time.txt: 'deterministic_seconds fast' is not a number"));
  CHECK_THROWS_WITH(read_answer(folder + "answer_good.txt", 5),
                    ContainsSubstring("answer_good.txt: gives 4 variables where the model has 5"));
  CHECK_THROWS_WITH(read_answer(folder + "answer_absent.txt", 4), ContainsSubstring("answer_absent.txt: no answer file"));
}

// THE WRAPPER
TEST_CASE("a wrapper that exits non-zero stops cellgen with its message", "[cpsat]") {
  BoolModel model = pigeons(2, true);
  CpSatOptions options;
  options.python = "/bin/sh";
  options.wrapper = source("tests/cases/cpsat/wrapper_exit3.sh");
  CHECK_THROWS_WITH(run_cpsat(model.proto(Phase::Full, {}), model.variables(Phase::Full), "crash", options),
                    ContainsSubstring("crash.pb (exit 3): solve.py: cannot solve"));
}

TEST_CASE("a truncated model file stops the wrapper and cellgen, naming the file", "[cpsat]") {
  BoolModel model = pigeons(6, true);
  CpSatOptions options;
  options.python = "/bin/sh";
  options.wrapper = source("tests/cases/cpsat/wrapper_truncating.sh");
  CHECK_THROWS_WITH(run_cpsat(model.proto(Phase::Full, {}), model.variables(Phase::Full), "truncated", options),
                    ContainsSubstring("truncated.pb"));
}

TEST_CASE("an answer whose values break the model is refused by the solver", "[cpsat]") {
  Subckt cell = read_cdl(source("tests/cases/brute_inv.cdl"));
  const char* root = std::getenv("PDK_ROOT");
  REQUIRE(root);
  Template tmpl = Template::build(RuleTable::load(KitFiles::under(root)));
  SolveOptions options;
  options.cpsat.wrapper = source("tests/cases/cpsat/wrapper_zeros.py");
  CHECK_THROWS_WITH(solve(cell, fold(cell, tmpl), tmpl, options),
                    ContainsSubstring("CP-SAT's answer to the placement check at 5 sites breaks"));
}

TEST_CASE("integer variables and linear constraints are solved and checked", "[cpsat]") {
  BoolModel model;
  Lit x = model.integer(0, 3), y = model.integer(0, 3), b = model.variable();
  model.linear({{x, 1}, {y, 1}}, 4, 4);
  model.linear({{x, 1}, {b, -3}}, -10, 0);  // x only where b
  model.linear({{!b, 2}, {y, 1}}, 0, 2);     // 2 (1 - b) + y <= 2
  CpSatAnswer answer = solve_model(model, "linear");
  REQUIRE(answer.solved());
  CHECK_FALSE(model.broken(Phase::Full, answer.values));
  CHECK(answer.values[x.var()] + answer.values[y.var()] == 4);
  CHECK(answer.values[b.var()] == 1);

  CHECK_FALSE(model.broken(Phase::Full, {0, 2, 2, 1}));
  CHECK_THAT(*model.broken(Phase::Full, {0, 3, 2, 1}), ContainsSubstring("sum 5 outside 4 to 4"));
  CHECK_THAT(*model.broken(Phase::Full, {0, 2, 2, 0}), ContainsSubstring("breaks linear"));
  CHECK_THAT(*model.broken(Phase::Full, {0, 4, 0, 1}), ContainsSubstring("variable 1 is 4, outside 0 to 3"));
}
