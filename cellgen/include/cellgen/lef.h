#pragma once

#include <string>
#include <vector>

#include "cellgen/units.h"

namespace cellgen {

struct LefRect {
  std::string layer;  // LEF routing layer name: Metal1, Metal2
  Rect box;
};

struct LefPin {
  std::string name;
  std::string direction;  // INPUT, OUTPUT, INOUT
  std::string use;        // SIGNAL, POWER, GROUND
  bool abutment = false;  // SHAPE ABUTMENT, for the rails
  std::vector<LefRect> ports;
};

struct LefMacro {
  std::string name;
  std::string site;  // IvliftDouble
  Nm width, height;
  std::vector<LefPin> pins;
  std::vector<LefRect> obstructions;
};

std::string lef_text(const LefMacro& macro);
void write_lef(const LefMacro& macro, const std::string& path);

}  // namespace cellgen
