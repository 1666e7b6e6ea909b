#pragma once

#include <string>
#include <vector>

#include "cellgen/units.h"

namespace cellgen {

// A layer is named as in the kit's layer properties, for example
// "Metal1.drawing", "Metal1.pin", "Metal1.text", "Activ.drawing".
struct Shape {
  std::string layer;
  Rect box;
  std::string net;  // empty where the shape belongs to no net (implants, wells)
};

struct Label {
  std::string layer;
  Point at;
  std::string text;
};

struct Layout {
  std::string cell;
  Nm width, height;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
};

}  // namespace cellgen
