#pragma once

#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace cellgen {

// The routing problem of one placement on the solver's grid: Metal1 runs
// along tracks, Metal2 along columns, and a net's diffusion strips and gate
// contacts are its terminals.
struct RouteGrid {
  using Point = std::pair<int, int>;  // column, track

  int sites = 0;
  int tracks = 0;               // track indices 0..tracks, rails at 0, tracks/2 and tracks
  std::vector<bool> usable;     // per track: Metal1 and vias may lie here
  std::vector<std::string> nets;
  std::vector<std::vector<std::vector<Point>>> terminals;  // by net: each terminal's points
  std::map<Point, int> owner;   // Metal1 points held by a net's strip or gate contact
  std::set<Point> blocked;      // Metal1 points no net may use (rail strips and their runs to the rail)
  std::set<Point> strips;       // points on any diffusion strip, for the via pad rule
  std::vector<std::set<Point>> gates;  // by net: gate contacts, which need a Metal1 stub
  std::vector<int> pins;        // nets with a signal pin, which needs an access point
  int vddh = -1;                // net with the VDDH pin column
  int strap = -1;               // column of the VSS strap, closed to every net's Metal2

  // Diffusions whose strips the router chooses: the strip covers every point
  // its net's wires reach, and the rest of the column is free for other nets.
  struct Slot {
    int net = -1;
    int column = 0;
    std::vector<int> tracks;    // where a contact fits, ascending
    std::vector<int> required;  // tracks the strip must hold
    int away = -1;              // track a lone contact may lengthen to
  };
  std::vector<Slot> slots;
};

struct RoutedNet {
  std::set<std::pair<int, int>> metal1;  // (column, track): the edge to column + 1
  std::set<std::pair<int, int>> metal2;  // (column, track): the edge to track + 1
  std::set<std::pair<int, int>> vias;
  std::map<int, std::pair<int, int>> strips;  // by slot: first and last track of its Metal1
};

struct RouteResult {
  std::vector<RoutedNet> nets;
  int rounds = 0;
};

// Negotiated-congestion routing: every net is routed as a tree of shortest
// paths, and points shared by nets or breaking a spacing rule grow dearer
// from round to round until no conflict is left. Nothing is returned when
// conflicts remain after the given number of rounds.
std::optional<RouteResult> route(const RouteGrid& grid, int rounds = 60);

}  // namespace cellgen
