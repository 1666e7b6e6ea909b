#pragma once

#include <map>
#include <string>
#include <vector>

#include "problem.h"

namespace cellbrute {

constexpr int kFree = -1;

bool is_signal(const std::string& net);

struct Object {
  int net = kFree;
  std::vector<int> points;
  bool terminal = false;
  bool gate = false;
};

struct Span {
  int first = 0, last = 0;
};

// Rails, diffusion strips and gate contacts of one placement, on the grid
// that draw() claims.
class Board {
 public:
  Board(const Problem& problem, int sites, const Placement& placement);

  int columns = 0, tracks = 0;
  int point(int column, int track) const { return column * tracks + track; }
  int column_of(int p) const { return p / tracks; }
  int track_of(int p) const { return p % tracks; }
  int size() const { return columns * tracks; }
  bool routable(int track) const { return !blocked[track]; }
  bool has_metal2(int track) const { return track >= 1 && track <= tracks - 2; }

  std::vector<std::string> nets;
  std::map<std::string, int> net_ids;
  std::vector<Object> objects;
  std::vector<int> metal1;    // fixed net by point
  std::vector<int> strip_of;  // diffusion strip by point, rail run excluded
  std::vector<Span> strips;
  std::vector<bool> gate;
  std::vector<int> port_metal;  // signal net of fixed metal by point
  std::vector<bool> blocked;

  int net(const std::string& name);

  // Two vias one track apart in one column, where one sits on a strip that
  // ends between them, break M1.b between their pads.
  bool via_pair_clash(int column, int a, int b) const;
  // A via on a strip end facing another strip in its column does the same.
  bool via_faces_strip(int p) const;
  // Metal2 beside another port's own Metal1 costs extra, to keep pins reachable.
  int over_port(int p, int net) const;

 private:
  void add(Object object, int strip = -1);
};

// Routed metal of every net, fixed Metal1 included.
struct Wiring {
  std::vector<int> metal1, metal2;  // net by point
  std::vector<bool> via, wire_right, metal2_up;
};

std::string wiring_text(const Board& board, const Wiring& wiring);

// Path costs
constexpr int kStep = 2;
constexpr int kVia = 3;
constexpr int kOverPort = 2;

}  // namespace cellbrute
