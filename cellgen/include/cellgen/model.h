#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "cellgen/fold.h"
#include "cellgen/netlist.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

namespace cellgen {

struct SolveOptions {
  uint64_t step_limit = 200000000;  // z3 resource units (rlimit) for one check, about 90 s on one core
  unsigned seed = 7;  // chosen by trial, see design review B5
  int max_sites = 48;
  int max_refused = 200;  // solutions the drawing stage may refuse at one width
  int max_placements = 2000;  // placements tried in the full model at one width
  int tidy_checks = 10;    // checks for each net that shorten its wiring once the width is proven
  uint64_t tidy_steps = 20000000;  // step limit of each of those checks
  uint64_t route_steps = 0;  // step limit of each net-by-net routing check, 0 for step_limit
  const Solution* fixed = nullptr;  // placement held at every width (tests and studies)
};

// The checks of one model at one width, as the report lists them.
struct Check {
  int sites = 0;
  std::string model;   // "placement" or "full"
  std::string answer;  // of the last run: "sat", "unsat" or "unknown"
  uint64_t steps = 0;  // z3 rlimit count, summed over the runs
  double seconds = 0.0;
  double memory_mb = 0.0;  // z3's peak so far
  int refused = 0;         // solutions the drawing stage refused
  int runs = 0;            // satisfiability checks
  int cores = 0;           // placements cut by an unsat core of the full model
  int placements = 0;      // placements offered to the full model
  int aside = 0;           // placements set aside when routing them was undecided
};

struct SolveResult {
  Solution solution;
  int lower_bound = 0;
  std::vector<Check> checks;
  int wires_before = 0;  // Metal1 and Metal2 edges and vias, as first found
  int wires = 0;         // after tidying
  int wires_drawn = 0;   // edges and vias left in the solution once loose wires are dropped
  int tidy_checks = 0;
  double tidy_seconds = 0.0;
};

// Finds the least width in sites for the fingers and proves it: every
// smaller width is unsatisfiable in the full model or in its placement-only
// relaxation. An unknown answer, a step limit reached or a width past
// max_sites throws std::runtime_error, and no solution is returned.
SolveResult solve(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
                  const SolveOptions& options);

// Writes a solution in the format read_solution() reads.
std::string solution_text(const Solution& solution, const std::string& header);

}  // namespace cellgen
