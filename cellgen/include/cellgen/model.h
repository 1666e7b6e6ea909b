#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

#include "cellgen/cpsat.h"
#include "cellgen/fold.h"
#include "cellgen/netlist.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

namespace cellgen {

// How each net's routing is written: a Boolean flow per sink over every arc,
// or one integer flow per net over edge-use Booleans, which cellgen's own
// router can hint in full.
enum class RoutingEncoding { BooleanPaths, IntegerFlow };

struct SolveOptions {
  RoutingEncoding encoding = RoutingEncoding::IntegerFlow;
  CpSatOptions cpsat;
  double tidy_limit = 2.0;  // deterministic seconds for shortening the wiring once the width is proven
  int max_sites = 48;
  int min_sites = 0;  // narrower widths are not tried, so nothing is proven (measurements)
  int max_refused = 200;  // solutions the drawing stage may refuse at one width
  const Solution* fixed = nullptr;  // placement held at every width (tests and studies)
  const Solution* hint = nullptr;   // a routed solution hinting the full check at its width (integer flow only)
  int router_offers = 200;          // placements offered to the router for a hint at one width (integer flow)
};

// The checks of one model at one width, as the report lists them.
struct Check {
  int sites = 0;
  std::string model;   // "placement" or "full"
  std::string status;  // CP-SAT's answer to the last run, or "excluded" where an object fits nowhere
  int runs = 0;
  int refused = 0;     // solutions the drawing stage refused
  int variables = 0;
  int constraints = 0;
  double deterministic_seconds = 0.0;  // summed over the runs
  double wall_seconds = 0.0;
  double peak_mb = 0.0;
  std::string hint;  // for a hinted check: "valid", or the first constraint the hint breaks
  int offers = 0;    // placements the router tried for the hint
};

struct SolveResult {
  Solution solution;
  int lower_bound = 0;
  std::vector<Check> checks;
  int wires_before = 0;  // Metal1 and Metal2 edges and vias, as first found
  int wires = 0;         // after tidying
  int wires_drawn = 0;   // edges and vias left in the solution once loose wires are dropped
  std::string tidy_status;
  double tidy_seconds = 0.0;  // deterministic
};

// Thrown when no width is accepted, with the checks run until then.
class SolveError : public std::runtime_error {
 public:
  SolveError(const std::string& what, std::vector<Check> checks) : std::runtime_error(what), checks(std::move(checks)) {}
  std::vector<Check> checks;
};

// Finds the least width in sites for the fingers and proves it: at every
// smaller width the placement model or the full model is infeasible. Any
// answer but OPTIMAL, FEASIBLE or INFEASIBLE, returned values that break the
// model, or a width past max_sites throw SolveError, and no solution is
// returned.
SolveResult solve(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
                  const SolveOptions& options);

// Reads a written routing back the way the solver reads CP-SAT's answer. The
// routing sets the full model's values at its width, as a hint does, with its
// placement held, and the read drops wires that end nowhere and pieces that
// hold no terminal. Wires with no variable in the model are lost as well.
Solution read_back(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
                   const Solution& routing);

// Writes a solution in the format read_solution() reads.
std::string solution_text(const Solution& solution, const std::string& header);

}  // namespace cellgen
