#pragma once

#include <string>
#include <vector>

namespace cellbrute {

constexpr int kFree = -1;
constexpr int kMetal1 = 0;
constexpr int kMetal2 = 1;

// Fixed metal of one net, connected in itself: a rail, a gate contact, a tie,
// a decided strip with its run to the rail, the strap or the VDDH pin column.
struct Piece {
  int net = kFree;
  std::vector<int> nodes;  // layer * points + point
  bool terminal = true;
  bool lone = false;  // a single contact below M1.d, which needs a wire
};

// A diffusion column whose contact strip is chosen while its net is routed.
struct StripChoice {
  int net = kFree;
  int column = 0;
  std::vector<int> eligible;  // contact tracks
  int away = -1;              // the one track a lone contact may lengthen to
  int rail = -1;              // track of the rail a supply strip runs to
  int low = -1, high = -1;    // tracks every run must hold, none when low < 0
  int base = -1;              // piece already holding the run low..high and the rail run
};

struct Run {
  int first = 0, last = 0;
};

// A routing grid: Metal1 runs along tracks, Metal2 along columns.
struct Grid {
  int columns = 0, tracks = 0;
  std::vector<bool> wire_track;    // by track: Metal1 wires may run here
  std::vector<bool> metal2_track;  // by track: Metal2 may sit here
  std::vector<bool> metal2_closed; // by point
  bool metal2_gap = true;          // Metal2 ends of two nets need a free point between them
  bool strip_pads = true;          // via pads at strip ends keep M1.b
  int step_cost = 2, via_cost = 3;

  std::vector<std::string> names;  // nets
  std::vector<Piece> pieces;
  std::vector<StripChoice> choices;
  std::vector<int> pins;           // nets that need a Metal1 point clear of other Metal2
  int spine_net = kFree;           // net of the Metal2 pin column
  int spine_first = 0, spine_last = 0;
  int strap_net = kFree;           // net of the full-height strap
  bool strap_routes = false;       // the strap's net has gates to reach
  std::vector<int> strap_joins;    // pieces the strap joins (the rails)

  int points() const { return columns * tracks; }
  int point(int column, int track) const { return column * tracks + track; }
  int column_of(int p) const { return p / tracks; }
  int track_of(int p) const { return p % tracks; }
  int net(const std::string& name);

  // Runs a strip may take, in the order the router prefers.
  std::vector<Run> runs(const StripChoice& choice) const;
};

// The routed grid: owner of every node, vias, decided strips and columns.
struct Routing {
  std::vector<int> owner;  // by node
  std::vector<bool> via;   // by point
  std::vector<int> strip;  // by point: decided strip covering it
  std::vector<Run> spans;  // decided strips, by index
  std::vector<int> span_column;
  std::vector<int> decided;  // by choice: the run taken, or none
  std::vector<Run> chosen;   // by choice
  int spine = -1, strap = -1;
};

struct RouteLimits {
  long long max_nodes = 2'000'000;
};

struct RouteCounts {
  long long nodes = 0;
  long long attempts = 0;
  long long rejected = 0;  // complete routings the judge refused
};

enum class RouteOutcome { routed, unroutable, limit };

// Judges a complete routing; true when it is accepted. The complete search
// goes on past a refused routing.
using Judge = bool (*)(const Grid&, const Routing&, void*);

// Shortest paths one net at a time, in the given order.
// A failure names the net that was being routed.
bool route_in_order(const Grid& grid, const std::vector<int>& order, int spine, int strap, bool whole_strips,
                    Routing& routing, std::string& failure, int& failed_net);

// Backtracking over strips, paths, the pin column and the strap. A routing
// that exists is found unless the node limit is reached first.
RouteOutcome route_completely(const Grid& grid, const std::vector<int>& order, const RouteLimits& limits,
                              RouteCounts& counts, Judge judge, void* context, Routing& routing);

// Nets in the order both routers take them: the pin column's net, the strap's
// net when it has gates to reach, then the rest by terminal count.
std::vector<int> default_order(const Grid& grid);

// Checks that are cheap enough for every search node.
bool pin_clear(const Grid& grid, const Routing& routing, int net);

}  // namespace cellbrute
