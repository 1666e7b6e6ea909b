#pragma once

#include <map>
#include <string>
#include <vector>

#include "cellgen/netlist.h"
#include "cellgen/template.h"

namespace cellgen {

struct Finger {
  std::string device;  // device name as in the schematic
  int index = 0;       // 0 .. fingers-1
  std::string id;      // "MN1" for a single finger, "MPO.1" for the second
  std::string drain, gate, source, bulk;
  Nm w, l;
  bool pmos = false;
  bool thick = false;
};

// Splits every device into equal fingers no wider than its row allows, or
// into more where the placement asks for them (minimum counts by device).
// Multiplier m gives m times the fingers.
std::vector<Finger> fold(const Subckt& cell, const Template& tmpl,
                         const std::map<std::string, int>& at_least = {});

}  // namespace cellgen
