#pragma once

#include <string>

#include "grid.h"
#include "problem.h"

namespace cellbrute {

struct Routed {
  bool done = false;
  bool limit = false;  // the complete search stopped at its node limit
  std::string text;    // the complete solution, as drawn and checked
  std::string reason;  // why the last attempt was refused
  long long attempts = 0;
  long long nodes = 0;
  bool by_search = false;  // routed by the complete search, not the first pass
};

// Routes one placement and accepts a routing only after parse_solution,
// draw() and the rule checks have taken the written text.
//
// Sequential shortest paths over a few net orders, pin columns and strip
// policies come first. When they fail, a backtracking search over strips,
// paths, the pin column and the strap either finds a routing or shows that
// none exists, unless it reaches its node limit.
Routed route(const Problem& problem, int sites, const Placement& placement, const RouteLimits& limits);

}  // namespace cellbrute
