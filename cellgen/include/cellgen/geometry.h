#pragma once

#include <string>
#include <vector>

#include "cellgen/fold.h"
#include "cellgen/layout.h"
#include "cellgen/lef.h"
#include "cellgen/netlist.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

namespace cellgen {

struct Drawing {
  Layout layout;
  LefMacro macro;
  std::vector<std::string> notes;  // derived distances, for the report
};

// Draws every shape of a cell from a solution. A solution that breaks the
// template (overlapping nets on a grid point, an open net, a well too close
// to another) throws std::runtime_error naming the solution line.
Drawing draw(const Subckt& cell, const std::vector<Finger>& fingers, const Solution& solution,
             const Template& tmpl);

}  // namespace cellgen
