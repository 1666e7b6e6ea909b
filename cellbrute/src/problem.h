#pragma once

#include <map>
#include <string>
#include <vector>

#include "cellgen/fold.h"
#include "cellgen/netlist.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

namespace cellbrute {

// A finger to place, or the VDDH tie when finger is negative.
struct Item {
  int finger = -1;
  std::string group;  // fingers of one device are interchangeable
  int rank = 0;       // position within its group
};

struct Option {
  cellgen::Row row = cellgen::Row::N0;
  int column = 0;
  bool drain_left = false;
};

struct Problem {
  cellgen::Subckt cell;
  cellgen::Template tmpl;
  std::vector<cellgen::Finger> fingers;
  std::map<std::string, int> folds;
  std::vector<Item> items;
  bool needs_tie = false;
  bool needs_spine = false;  // VDDH is a port
  int reference = -1;        // item that carries the symmetry breaking, or none
};

Problem make_problem(const cellgen::Subckt& cell, const cellgen::Template& tmpl,
                     const std::map<std::string, int>& folds);

// Columns an item takes: a finger's diffusions and gate columns, or the tie's one.
int item_columns(const Problem& problem, const Item& item);

// Every position an item can take in a cell of the given width.
std::vector<Option> options_for(const Problem& problem, const Item& item, int sites);

// Narrowest width any placement could have, from diffusion sharing alone.
int lower_bound(const Problem& problem);

// Items and the options given to them; unplaced items are left out.
using Placement = std::vector<std::pair<int, Option>>;

std::string wells_of(const Problem& problem, int sites, const Placement& placement);
cellgen::Solution placement_solution(const Problem& problem, int sites, const Placement& placement);
std::string placement_text(const Problem& problem, int sites, const Placement& placement);

}  // namespace cellbrute
