#pragma once

#include <string>

#include "grid.h"

namespace cellbrute {

// Reads an abstract routing grid: its size, costs, closed Metal2 points and
// nets given by their Metal1 terminals.
Grid read_grid(const std::string& path);

// Routes a grid sequentially in every net order, then completely, and prints
// each result and the complete routing.
int route_grid_file(const std::string& path, const RouteLimits& limits);

}  // namespace cellbrute
