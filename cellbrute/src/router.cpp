#include "router.h"

#include <algorithm>
#include <cstdlib>
#include <functional>
#include <set>
#include <stdexcept>
#include <tuple>

#include "board.h"
#include "legal.h"

namespace cellbrute {

namespace {

constexpr int kSpinesTried = 6;

struct Judging {
  const Problem* problem = nullptr;
  std::string head;
  std::string text;
  std::string reason;
};

// Writes the wiring under the placement and judges the text as written.
bool accept(const Grid& grid, const Routing& routing, void* context) {
  Judging& judging = *static_cast<Judging*>(context);
  std::string text = judging.head + routing_text(grid, routing);
  try {
    cellgen::Solution solution = cellgen::parse_solution(text, "cellbrute");
    std::string broken = rule_failure(*judging.problem, solution);
    if (broken.empty()) {
      judging.text = text;
      return true;
    }
    judging.reason = broken;
  } catch (const std::runtime_error& error) {
    judging.reason = error.what();
  }
  return false;
}

// Net orders for the first pass: the default, then by column span both ways.
std::vector<std::vector<int>> net_orders(const Grid& grid) {
  std::vector<int> base = default_order(grid);
  std::vector<int> low(grid.names.size(), grid.columns), high(grid.names.size(), -1);
  auto reach = [&](int net, int column) {
    low[net] = std::min(low[net], column);
    high[net] = std::max(high[net], column);
  };
  for (const Piece& piece : grid.pieces) {
    for (int v : piece.nodes) reach(piece.net, grid.column_of(v % grid.points()));
  }
  for (const StripChoice& choice : grid.choices) reach(choice.net, choice.column);

  std::vector<std::vector<int>> orders{base};
  for (bool narrow_first : {true, false}) {
    std::vector<int> order = base;
    auto first = order.begin() + (grid.spine_net != kFree ? 1 : 0);
    std::stable_sort(first, order.end(), [&](int a, int b) {
      int span_a = high[a] - low[a], span_b = high[b] - low[b];
      return narrow_first ? span_a < span_b : span_a > span_b;
    });
    orders.push_back(order);
  }
  return orders;
}

// Pin columns over the tie first, then over VDDH pieces, then by distance.
std::vector<int> spine_columns(const Grid& grid) {
  if (grid.spine_net == kFree) return {-1};
  std::set<int> over;
  int tie = 0;
  for (const Piece& piece : grid.pieces) {
    if (piece.net != grid.spine_net) continue;
    tie = grid.column_of(piece.nodes.front());
    over.insert(tie);
  }
  for (const StripChoice& choice : grid.choices) {
    if (choice.net == grid.spine_net) over.insert(choice.column);
  }
  std::vector<int> columns(grid.columns);
  for (int column = 0; column < grid.columns; ++column) columns[column] = column;
  std::sort(columns.begin(), columns.end(), [&](int a, int b) {
    return std::make_tuple(over.count(a) ? 0 : 1, std::abs(a - tie), a) <
           std::make_tuple(over.count(b) ? 0 : 1, std::abs(b - tie), b);
  });
  if (static_cast<int>(columns.size()) > kSpinesTried) columns.resize(kSpinesTried);
  return columns;
}

// Strap columns nearest the VSS gates, when gates need it.
std::vector<int> strap_columns(const Grid& grid) {
  if (!grid.strap_routes) return {-1};
  std::vector<int> gates;
  for (const Piece& piece : grid.pieces) {
    if (piece.net == grid.strap_net && piece.lone) gates.push_back(grid.column_of(piece.nodes.front()));
  }
  std::vector<int> columns(grid.columns);
  for (int column = 0; column < grid.columns; ++column) columns[column] = column;
  auto distance = [&](int column) {
    int best = grid.columns;
    for (int gate : gates) best = std::min(best, std::abs(column - gate));
    return best;
  };
  std::stable_sort(columns.begin(), columns.end(), [&](int a, int b) { return distance(a) < distance(b); });
  if (static_cast<int>(columns.size()) > kSpinesTried) columns.resize(kSpinesTried);
  return columns;
}

}  // namespace

Routed route(const Problem& problem, int sites, const Placement& placement, const RouteLimits& limits) {
  Routed result;
  Grid grid;
  try {
    grid = make_grid(problem, sites, placement);
  } catch (const std::runtime_error& error) {
    result.reason = error.what();
    return result;
  }
  Judging judging;
  judging.problem = &problem;
  judging.head = placement_text(problem, sites, placement);

  // FIRST PASS
  // Each net is routed on what the earlier ones left, and the net that
  // failed moves up after each failure.
  for (bool whole : {false, true}) {
    for (int spine : spine_columns(grid)) {
      for (int strap : strap_columns(grid)) {
        for (const std::vector<int>& base : net_orders(grid)) {
          std::set<std::vector<int>> tried;
          std::vector<int> order = base;
          while (tried.insert(order).second) {
            ++result.attempts;
            Routing routing;
            std::string failure;
            int failed = kFree;
            if (route_in_order(grid, order, spine, strap, whole, routing, failure, failed)) {
              if (accept(grid, routing, &judging)) {
                result.done = true;
                result.text = judging.text;
                return result;
              }
              result.reason = judging.reason;
              break;
            }
            result.reason = failure;
            if (failed == kFree || failed == grid.spine_net) break;
            order.erase(std::find(order.begin(), order.end(), failed));
            order.insert(order.begin() + (grid.spine_net != kFree ? 1 : 0), failed);
          }
        }
      }
    }
  }

  // COMPLETE SEARCH
  RouteCounts counts;
  Routing routing;
  RouteOutcome outcome = route_completely(grid, default_order(grid), limits, counts, accept, &judging, routing);
  result.attempts += counts.attempts;
  result.nodes = counts.nodes;
  if (outcome == RouteOutcome::routed) {
    result.done = true;
    result.by_search = true;
    result.text = judging.text;
  } else if (outcome == RouteOutcome::limit) {
    result.limit = true;
    result.reason = "the complete search reached its limit of " + std::to_string(limits.max_nodes) + " nodes";
  } else {
    result.reason = "no routing exists (complete search, " + std::to_string(counts.nodes) + " nodes" +
                    (counts.rejected ? ", " + std::to_string(counts.rejected) + " routings refused by the judge: " +
                                           judging.reason
                                     : std::string()) +
                    ")";
  }
  return result;
}

}  // namespace cellbrute
