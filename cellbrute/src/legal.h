#pragma once

#include <string>

#include "cellgen/solution.h"
#include "problem.h"

namespace cellbrute {

// Judges a written solution by the rules a legal cell keeps: every finger
// placed once, the VDDH tie exactly where a thick PMOS needs one, the wells
// line as the placement sets it, draw() accepting it, the VDDH Metal2 pin
// column and one reachable Metal1 point per signal port. Returns the first
// broken rule, or an empty string.
std::string rule_failure(const Problem& problem, const cellgen::Solution& solution);

// The placement of a solution, items as the problem numbers them.
Placement placement_of(const Problem& problem, const cellgen::Solution& solution);

// Rules 4 and 5 alone.
std::string pin_rule_failure(const Problem& problem, const cellgen::Solution& solution);

}  // namespace cellbrute
