#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cellgen/lef.h"

using namespace cellgen;
using Catch::Matchers::ContainsSubstring;

namespace {

LefMacro small_macro() {
  LefMacro macro;
  macro.name = "LSTEST_X1";
  macro.site = "IvliftDouble";
  macro.width = from_um(1.44);
  macro.height = from_um(7.56);
  macro.pins = {
      {"A", "INPUT", "SIGNAL", false, {{"Metal1", rect_um(0.31, 1.52, 0.625, 1.85)}}},
      {"VDDH", "INOUT", "POWER", false, {{"Metal2", rect_um(0.38, 0.5, 0.58, 7.06)}}},
      {"VSS", "INOUT", "GROUND", true,
       {{"Metal1", rect_um(0, -0.22, 1.44, 0.22)}, {"Metal1", rect_um(0, 7.34, 1.44, 7.78)}}},
  };
  macro.obstructions = {{"Metal1", rect_um(0.855, 0.61, 1.085, 3.175)}};
  return macro;
}

}  // namespace

TEST_CASE("LEF text of a small macro", "[lef]") {
  const std::string expected =
      "MACRO LSTEST_X1\n"
      "  CLASS CORE ;\n"
      "  ORIGIN 0 0 ;\n"
      "  FOREIGN LSTEST_X1 0 0 ;\n"
      "  SIZE 1.440 BY 7.560 ;\n"
      "  SYMMETRY X Y ;\n"
      "  SITE IvliftDouble ;\n"
      "  PIN A\n"
      "    DIRECTION INPUT ;\n"
      "    USE SIGNAL ;\n"
      "    PORT\n"
      "      LAYER Metal1 ;\n"
      "        RECT 0.310 1.520 0.625 1.850 ;\n"
      "    END\n"
      "  END A\n"
      "  PIN VDDH\n"
      "    DIRECTION INOUT ;\n"
      "    USE POWER ;\n"
      "    PORT\n"
      "      LAYER Metal2 ;\n"
      "        RECT 0.380 0.500 0.580 7.060 ;\n"
      "    END\n"
      "  END VDDH\n"
      "  PIN VSS\n"
      "    DIRECTION INOUT ;\n"
      "    USE GROUND ;\n"
      "    SHAPE ABUTMENT ;\n"
      "    PORT\n"
      "      LAYER Metal1 ;\n"
      "        RECT 0.000 -0.220 1.440 0.220 ;\n"
      "        RECT 0.000 7.340 1.440 7.780 ;\n"
      "    END\n"
      "  END VSS\n"
      "  OBS\n"
      "    LAYER Metal1 ;\n"
      "      RECT 0.855 0.610 1.085 3.175 ;\n"
      "  END\n"
      "END LSTEST_X1\n";
  CHECK(lef_text(small_macro()) == expected);
}

TEST_CASE("LEF writer refuses incomplete pins", "[lef]") {
  LefMacro macro = small_macro();
  macro.pins[0].direction = "IN";
  CHECK_THROWS_WITH(lef_text(macro), ContainsSubstring("pin A"));

  macro = small_macro();
  macro.pins[1].ports.clear();
  CHECK_THROWS_WITH(lef_text(macro), ContainsSubstring("pin VDDH"));
}
