#pragma once

#include <map>
#include <string>
#include <vector>

#include "cellgen/template.h"

namespace cellgen {

struct PlacedFinger {
  std::string id;      // finger id from the fold stage, "MPO" or "MPO.1"
  Row row = Row::N0;
  int column = 0;      // left diffusion column; the gate is column + 1
  bool drain_left = false;
  int line = 0;
};

struct PlacedTie {
  std::string net;
  Row row = Row::P0;
  int column = 0;
  int line = 0;
};

struct Metal1Run {  // horizontal, on one track
  std::string net;
  int track = 0;
  int from = 0, to = 0;  // columns
  int line = 0;
};

struct Metal2Run {  // vertical, on one column
  std::string net;
  int column = 0;
  int from = 0, to = 0;  // tracks
  int line = 0;
};

struct StripRun {  // contacts of one diffusion column, on tracks first to last
  std::string net;
  int column = 0;
  int first = 0, last = 0;
  int line = 0;
};

struct Via {
  std::string net;
  int column = 0, track = 0;
  int line = 0;
};

struct Solution {
  std::string cell;
  int sites = 0;
  std::string wells;  // one letter per column, L G or H
  std::vector<PlacedFinger> fingers;
  std::vector<PlacedTie> ties;
  std::vector<Metal1Run> metal1;
  std::vector<Metal2Run> metal2;
  std::vector<Via> vias;
  std::vector<StripRun> strips;  // a diffusion with none is contacted on every track it can take
  int strap = -1;                // column of the VSS strap
  int strap_line = 0;
  std::vector<std::string> pins;  // signal nets shown as pins
  std::map<std::string, int> folds;  // fingers asked for by device
  std::string origin;
};

Solution read_solution(const std::string& path);
Solution parse_solution(const std::string& text, const std::string& origin);

}  // namespace cellgen
