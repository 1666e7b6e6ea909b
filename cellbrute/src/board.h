#pragma once

#include <string>

#include "grid.h"
#include "problem.h"

namespace cellbrute {

bool is_signal(const std::string& net);

// The routing grid of one placement: rails, gate contacts, the tie and every
// diffusion column whose strip is still to be chosen.
Grid make_grid(const Problem& problem, int sites, const Placement& placement);

// Strap, strips and wiring of a routed grid, in solution statements.
std::string routing_text(const Grid& grid, const Routing& routing);

}  // namespace cellbrute
