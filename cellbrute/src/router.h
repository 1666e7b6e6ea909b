#pragma once

#include <string>

#include "problem.h"

namespace cellbrute {

struct Routed {
  bool done = false;
  std::string text;    // the complete solution, as drawn and checked
  std::string reason;  // why the last attempt was refused
  int attempts = 0;
};

// Routes one placement on the Metal1/Metal2 grid and accepts the result only
// after parse_solution, draw() and the rule checks have taken the written text.
//
// The router is a heuristic: shortest paths one net at a time over a fixed
// list of VDDH pin columns and net orders, then a negotiated pass in which nets
// may share grid points at a rising price. It can miss a routing that exists,
// so where it refused placements at a narrower width, the width found is an
// upper bound on the least legal width, not a proof of it. It also always
// joins the VDDH pin column to the tie, which the pin rule alone does not ask.
Routed route(const Problem& problem, int sites, const Placement& placement);

}  // namespace cellbrute
