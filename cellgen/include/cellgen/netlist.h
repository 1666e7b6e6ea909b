#pragma once

#include <string>
#include <vector>

#include "cellgen/units.h"

namespace cellgen {

struct Device {
  std::string name;  // as written, e.g. MN1
  std::string drain, gate, source, bulk;
  std::string model;  // sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos
  Nm w, l;            // per device, before m
  int m = 1;
  bool is_pmos() const;
  bool is_thick() const;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
};

// Reads the first .SUBCKT of a CDL file (or the one named). Continuation
// lines, comments and *.PININFO are understood. A line that cannot be
// read throws std::runtime_error with the file, line number and text.
Subckt read_cdl(const std::string& path, const std::string& cell = "");
Subckt parse_cdl(const std::string& text, const std::string& origin, const std::string& cell = "");

}  // namespace cellgen
