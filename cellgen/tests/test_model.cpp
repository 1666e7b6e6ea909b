#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdlib>
#include <set>
#include <stdexcept>
#include <string>

#include "cellgen/fold.h"
#include "cellgen/geometry.h"
#include "cellgen/model.h"
#include "cellgen/netlist.h"
#include "cellgen/rules.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

using Catch::Matchers::ContainsSubstring;
using namespace cellgen;

namespace {

std::string source(const std::string& relative) { return std::string(IVLIFT_SOURCE_DIR) + "/" + relative; }

const Template& kit_template() {
  static Template tmpl = [] {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return Template::build(RuleTable::load(KitFiles::under(root)));
  }();
  return tmpl;
}

SolveResult solve_case(const std::string& cdl, SolveOptions options = {}) {
  Subckt cell = read_cdl(source(cdl));
  return solve(cell, fold(cell, kit_template()), kit_template(), options);
}

}  // namespace

TEST_CASE("a lone inverter is solved, proven and drawn", "[model]") {
  SolveResult result = solve_case("tests/cases/brute_inv.cdl");
  CHECK(result.solution.sites == 5);  // the first and last columns hold no diffusion
  CHECK(result.lower_bound == 3);
  Subckt cell = read_cdl(source("tests/cases/brute_inv.cdl"));
  CHECK_NOTHROW(draw(cell, fold(cell, kit_template()), result.solution, kit_template()));
}

TEST_CASE("two gates on one contact keep their Metal1 stub", "[model]") {
  // Both terminals of A meet at one contact, so no path crosses the stub M1.d asks for.
  CHECK(solve_case("tests/cases/brute_share.cdl").solution.sites == 5);
}

// A listed miss (signoff/pending, ivlift-cellgen:brute_route_mayfail): since diffusions keep off the edge
// columns, the first width with a placement also routes.
TEST_CASE("routing, not placement, sets a width", "[model][!mayfail]") {
  SolveResult result = solve_case("tests/cases/brute_route.cdl");
  bool routing_refused = false;
  for (const Check& check : result.checks)
    if (check.sites < result.solution.sites && check.model == "full" && check.status == "INFEASIBLE")
      routing_refused = true;
  CHECK(routing_refused);
}

TEST_CASE("brute_hvchain's 9-site placement routes across its shortened strips", "[model]") {
  // With strips from the gate track to the rail no Metal1 track crossed a thick
  // finger, and this placement had no routing. Chosen strips leave tracks free.
  Solution written = read_solution(source("tests/cases/brute_hvchain_9.sol"));
  Subckt cell = read_cdl(source("tests/cases/brute_hvchain.cdl"));
  std::vector<Finger> fingers = fold(cell, kit_template());
  SolveOptions options;
  options.fixed = &written;
  options.max_sites = 9;
  SolveResult result = solve(cell, fingers, kit_template(), options);
  CHECK(result.solution.sites == 9);
  CHECK_NOTHROW(draw(cell, fingers, result.solution, kit_template()));
  bool shortened = false;
  for (const StripRun& run : result.solution.strips) {
    Strip eligible = finger_strip(kit_template(), fingers[0], Row::N0);
    shortened = shortened || run.last - run.first < eligible.last - eligible.first;
  }
  CHECK(shortened);
}

TEST_CASE("a long load with its gate on VSS is solved, proven and drawn", "[model]") {
  Subckt cell = read_cdl(source("tests/cases/long_load.cdl"));
  std::vector<Finger> fingers = fold(cell, kit_template());
  SolveResult result = solve(cell, fingers, kit_template(), {});
  CHECK(result.solution.sites == 20);
  CHECK(result.solution.strap >= 0);
  CHECK_NOTHROW(draw(cell, fingers, result.solution, kit_template()));
  for (const Check& check : result.checks)
    if (check.sites < 20) CHECK((check.status == "INFEASIBLE" || check.status == "excluded"));
}

// A listed miss (signoff/pending, ivlift-cellgen:boxed_gates): the placement
// model has no rule for such a contact yet (design review B3).
TEST_CASE("a gate contact between two other nets' contacts is refused before routing", "[model][!mayfail]") {
  Solution boxed = read_solution(source("tests/cases/boxed_gate.sol"));
  Subckt cell = read_cdl(source("tests/cases/brute_share.cdl"));
  std::vector<Finger> fingers = fold(cell, kit_template(), boxed.folds);
  CHECK_NOTHROW(check_placement(cell, fingers, boxed, kit_template()));

  auto placement_at = [&](const Solution& held) {
    SolveOptions options;
    options.max_sites = 8;
    options.fixed = &held;
    std::vector<Check> checks;
    try {
      checks = solve(cell, fingers, kit_template(), options).checks;
    } catch (const SolveError& error) {
      checks = error.checks;
    }
    for (const Check& check : checks)
      if (check.sites == 8 && check.model == "placement") return check.status;
    return std::string("no placement check at 8 sites");
  };
  CHECK(placement_at(boxed) == "INFEASIBLE");

  // with MP2.1 in the upper row, sharing Y with MP1, the contact is open on its right
  Solution open = read_solution(source("tests/cases/boxed_gate.sol"));
  for (PlacedFinger& finger : open.fingers) {
    if (finger.id != "MP2.1") continue;
    finger.row = Row::P1;
    finger.drain_left = true;
  }
  CHECK(placement_at(open) == "OPTIMAL");
}

TEST_CASE("a check that reaches its limit fails the run", "[model]") {
  Subckt cell = read_cdl(source("cells/LSDCVS_X1.cdl"));
  SolveOptions options;
  options.cpsat.limit = 0.01;
  CHECK_THROWS_WITH(solve(cell, fold(cell, kit_template(), {{"MN1", 2}}), kit_template(), options),
                    ContainsSubstring("answered UNKNOWN; no width is accepted"));
}

TEST_CASE("no width past the limit is a failure, not a result", "[model]") {
  SolveOptions options;
  options.max_sites = 2;
  CHECK_THROWS_WITH(solve_case("tests/cases/brute_inv.cdl", options), ContainsSubstring("no solution up to 2 sites"));
}

TEST_CASE("LSDCVS_X1 fits no placement below 23 sites", "[model]") {
  Subckt cell = read_cdl(source("cells/LSDCVS_X1.cdl"));
  std::vector<Finger> fingers = fold(cell, kit_template(), {{"MN1", 2}});
  SolveOptions options;
  options.max_sites = 22;
  try {
    solve(cell, fingers, kit_template(), options);
    FAIL("a solution was found below 23 sites");
  } catch (const std::runtime_error& error) {
    CHECK_THAT(error.what(), ContainsSubstring("no solution up to 22 sites"));
  }
}

TEST_CASE("a held placement comes back as it was written", "[model]") {
  Solution written = read_solution(source("tests/cases/wells_lh_min.sol"));
  SolveOptions options;
  options.fixed = &written;
  SolveResult result = solve_case("tests/cases/wells_lh_min.cdl", options);
  CHECK(result.solution.sites == written.sites);
  REQUIRE(result.solution.fingers.size() == written.fingers.size());
  for (size_t i = 0; i < written.fingers.size(); ++i) {
    const PlacedFinger& want = written.fingers[i];
    bool found = false;
    for (const PlacedFinger& got : result.solution.fingers)
      found = found || (got.id == want.id && got.row == want.row && got.column == want.column &&
                        got.drain_left == want.drain_left);
    CHECK(found);
  }
}

// HINTS
TEST_CASE("a hinted held placement is answered within a few deterministic seconds", "[model]") {
  // LSDIO_X1's 34-site placement, whose routing the full model alone leaves UNKNOWN after 500 deterministic s
  Subckt cell = read_cdl(source("tests/cases/lsdio_x1_issue7.cdl"));
  Solution placed = read_solution(source("tests/cases/lsdio_x1_34.place"));
  Solution routed = read_solution(source("tests/cases/lsdio_x1_routed.sol"));
  std::vector<Finger> fingers = fold(cell, kit_template(), placed.folds);
  SolveOptions options;
  options.encoding = RoutingEncoding::IntegerFlow;
  options.fixed = &placed;
  options.hint = &routed;
  options.min_sites = options.max_sites = 34;
  options.cpsat.limit = 10.0;
  SolveResult result = solve(cell, fingers, kit_template(), options);
  CHECK(result.solution.sites == 34);
  const Check& full = result.checks.back();
  CHECK(full.model == "full");
  CHECK(full.hint == "valid");
  CHECK(full.status == "OPTIMAL");
  CHECK(full.deterministic_seconds < 10.0);
}

TEST_CASE("a hint that breaks a rule still gets a checked answer", "[model]") {
  // via_pair.sol without Y's Metal2 leaves Y's two strips unjoined in the hint
  Solution broken = read_solution(source("tests/cases/via_pair.sol"));
  broken.metal2.clear();
  SolveOptions options;
  options.encoding = RoutingEncoding::IntegerFlow;
  options.hint = &broken;
  SolveResult result = solve_case("tests/cases/brute_inv.cdl", options);
  CHECK(result.solution.sites == 5);
  const Check& full = result.checks.back();
  CHECK(full.model == "full");
  CHECK(full.status == "OPTIMAL");
  CHECK_THAT(full.hint, ContainsSubstring("breaks"));
}

// Both rules are written before the flow, so a hint that breaks one of them is
// reported as a broken clause, and stray metal as a broken linear constraint.
namespace {

// via_pair.sol without its second via of Y, which closes a loop through the strip
Solution inverter_routing() {
  Solution routing = read_solution(source("tests/cases/via_pair.sol"));
  routing.vias.erase(std::remove_if(routing.vias.begin(), routing.vias.end(),
                                    [](const Via& via) { return via.column == 3 && via.track == 3; }),
                     routing.vias.end());
  return routing;
}

std::string hint_at_five(Solution hinted) {
  SolveOptions options;
  options.encoding = RoutingEncoding::IntegerFlow;
  options.hint = &hinted;
  SolveResult result = solve_case("tests/cases/brute_inv.cdl", options);
  return result.checks.back().hint;
}

}  // namespace

TEST_CASE("a written inverter routing is a valid hint and a loop in it is not", "[model]") {
  CHECK(hint_at_five(inverter_routing()) == "valid");
  CHECK_THAT(hint_at_five(read_solution(source("tests/cases/via_pair.sol"))), ContainsSubstring("breaks linear"));
}

TEST_CASE("Metal2 line ends of two nets on neighbouring tracks are refused by the model", "[model]") {
  // A's Metal2 on tracks 7 and 8 of column 3, just above the end of Y's run from track 2 to 6
  Solution adjacent = inverter_routing();
  adjacent.metal2.push_back(Metal2Run{"A", 3, 7, 8, 0});
  CHECK_THAT(hint_at_five(adjacent), ContainsSubstring("breaks clause"));

  // one free track higher, the same loose piece breaks only the flow
  Solution apart = inverter_routing();
  apart.metal2.push_back(Metal2Run{"A", 3, 8, 9, 0});
  CHECK_THAT(hint_at_five(apart), ContainsSubstring("breaks linear"));
}

TEST_CASE("a used wire with no flow is refused by the model", "[model]") {
  // a loose Metal1 wire of Y on track 12, away from every other net
  Solution stray = inverter_routing();
  stray.metal1.push_back(Metal1Run{"Y", 12, 0, 1, 0});
  CHECK_THAT(hint_at_five(stray), ContainsSubstring("breaks linear"));
}

// READING AN ANSWER
namespace {

// one entry per grid step of wire and per via
std::set<std::string> wire_steps(const Solution& solution) {
  std::set<std::string> steps;
  for (const Metal1Run& run : solution.metal1)
    for (int column = run.from; column < run.to; ++column)
      steps.insert("m1 " + run.net + " " + std::to_string(run.track) + " " + std::to_string(column));
  for (const Metal2Run& run : solution.metal2)
    for (int track = run.from; track < run.to; ++track)
      steps.insert("m2 " + run.net + " " + std::to_string(run.column) + " " + std::to_string(track));
  for (const Via& via : solution.vias)
    steps.insert("via " + via.net + " " + std::to_string(via.column) + " " + std::to_string(via.track));
  return steps;
}

// a closed square of Y's Metal1 and Metal2 over the empty upper rows, touching no terminal
void plant_loop(Solution& solution) {
  solution.metal1.push_back(Metal1Run{"Y", 12, 1, 2, 0});
  solution.metal1.push_back(Metal1Run{"Y", 14, 1, 2, 0});
  solution.metal2.push_back(Metal2Run{"Y", 1, 12, 14, 0});
  solution.metal2.push_back(Metal2Run{"Y", 2, 12, 14, 0});
  for (int column : {1, 2})
    for (int track : {12, 14}) solution.vias.push_back(Via{"Y", column, track, 0});
}

}  // namespace

// The read looks at no flow variable, so the planted loop carries no flow.
TEST_CASE("a detached loop is dropped when a solution is read", "[model]") {
  Subckt cell = read_cdl(source("tests/cases/brute_inv.cdl"));
  Solution routing = inverter_routing();
  std::vector<Finger> fingers = fold(cell, kit_template(), routing.folds);
  Solution plain = read_back(cell, fingers, kit_template(), routing);
  REQUIRE(wire_steps(plain) == wire_steps(routing));

  Solution looped = routing;
  plant_loop(looped);
  REQUIRE(wire_steps(looped).size() == wire_steps(routing).size() + 10);
  Solution read = read_back(cell, fingers, kit_template(), looped);
  CHECK(wire_steps(read) == wire_steps(routing));
  CHECK(read.strap == plain.strap);
  REQUIRE(read.strips.size() == plain.strips.size());
  for (size_t i = 0; i < plain.strips.size(); ++i) {
    CHECK(read.strips[i].net == plain.strips[i].net);
    CHECK(read.strips[i].column == plain.strips[i].column);
    CHECK(read.strips[i].first == plain.strips[i].first);
    CHECK(read.strips[i].last == plain.strips[i].last);
  }
  CHECK_NOTHROW(draw(cell, fingers, read, kit_template()));

  // the same loop joined to Y's Metal2 in column 3 holds a terminal and stays
  Solution joined = looped;
  joined.metal2.push_back(Metal2Run{"Y", 3, 6, 12, 0});
  joined.metal1.push_back(Metal1Run{"Y", 12, 2, 3, 0});
  joined.vias.push_back(Via{"Y", 3, 12, 0});
  CHECK(wire_steps(read_back(cell, fingers, kit_template(), joined)) == wire_steps(joined));
}

TEST_CASE("a gate on VDD is routed to its rail", "[model]") {
  Subckt cell = read_cdl(source("tests/cases/gate_on_vdd.cdl"));
  std::vector<Finger> fingers = fold(cell, kit_template());
  SolveResult result = solve(cell, fingers, kit_template(), {});
  CHECK(result.solution.sites == 5);
  CHECK_NOTHROW(draw(cell, fingers, result.solution, kit_template()));
}
