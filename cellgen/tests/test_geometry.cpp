#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "cellgen/fold.h"
#include "cellgen/geometry.h"
#include "cellgen/netlist.h"
#include "cellgen/rules.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

using Catch::Matchers::ContainsSubstring;
using namespace cellgen;

namespace {

std::string source(const std::string& relative) { return std::string(IVLIFT_SOURCE_DIR) + "/" + relative; }

std::string slurp(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read " + path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

const RuleTable& kit_rules() {
  static RuleTable rules = [] {
    const char* root = std::getenv("PDK_ROOT");
    if (!root) throw std::runtime_error("PDK_ROOT is not set");
    return RuleTable::load(KitFiles::under(root));
  }();
  return rules;
}

Drawing draw_text(const std::string& cdl, const std::string& solution_text) {
  Template tmpl = Template::build(kit_rules());
  Subckt cell = read_cdl(source(cdl));
  Solution solution = parse_solution(solution_text, "case.sol");
  return draw(cell, fold(cell, tmpl, solution.folds), solution, tmpl);
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
  size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("case text lacks '" + from + "'");
  return text.replace(at, from.size(), to);
}

// the text without its lines that start with a statement
std::string without(const std::string& text, const std::string& statement) {
  std::istringstream lines(text);
  std::string kept;
  for (std::string line; std::getline(lines, line);)
    if (line.rfind(statement, 0) != 0) kept += line + "\n";
  return kept;
}

const std::string kShifter = "cells/LSDCVS_X1.cdl";
const std::string kWells = "tests/cases/wells_lh_min.cdl";

}  // namespace

TEST_CASE("template blocks the Metal1 tracks beside every rail", "[template]") {
  Template tmpl = Template::build(kit_rules());
  REQUIRE(tmpl.tracks == 18);
  for (int track : {1, 8, 10, 17}) CHECK(tmpl.blocked[track]);
  for (int track : {2, 7, 11, 16}) CHECK_FALSE(tmpl.blocked[track]);
}

TEST_CASE("template derives the L to H separation from the rule values", "[template]") {
  Template tmpl = Template::build(kit_rules());
  CHECK((tmpl.nwell_lv_p + tmpl.nwell_space_other + tmpl.nwell_hv_p) == from_um(2.73));
  CHECK((tmpl.nwell_overhang + tmpl.nwell_space_other + tmpl.nwell_hv_p) == from_um(2.66));
}

TEST_CASE("LSDCVS_X1 draws from its written solution", "[geometry]") {
  Drawing drawing = draw_text(kShifter, slurp(source("tests/cases/LSDCVS_X1.sol")));
  CHECK(drawing.layout.width == from_um(23 * 0.48));
  CHECK(drawing.layout.height == from_um(7.56));
  CHECK(drawing.macro.pins.size() == 5);
}

TEST_CASE("facing L and H devices: the derived minimum draws, one column closer is refused", "[geometry]") {
  CHECK_NOTHROW(draw_text(kWells, slurp(source("tests/cases/wells_lh_min.sol"))));
  CHECK_THROWS_WITH(draw_text(kWells, slurp(source("tests/cases/wells_lh_close.sol"))),
                    ContainsSubstring("NW.b1"));
}

TEST_CASE("a diffusion in the first column is refused", "[geometry]") {
  std::string wells = slurp(source("tests/cases/wells_lh_min.sol"));
  CHECK_THROWS_WITH(draw_text(kWells, replaced(wells, "finger MPL P0 1 source", "finger MPL P0 0 source")),
                    ContainsSubstring("Act.b / 2 of the cell edge"));
}

TEST_CASE("an H well too narrow for nBuLay is refused", "[geometry]") {
  Template tmpl = Template::build(kit_rules());
  CHECK(tmpl.h_nwell_min_width == from_um(3.0));
  CHECK_THROWS_WITH(draw_text(kWells, slurp(source("tests/cases/wells_h_narrow.sol"))), ContainsSubstring("nBuLay"));
}

TEST_CASE("two via pads of one net on neighbouring tracks of a strip are joined", "[geometry]") {
  // The pads are wider than the strip; between tracks 2 and 3 they would leave a notch below M1.b.
  Template tmpl = Template::build(kit_rules());
  Nm side = tmpl.via / 2 + tmpl.via_m1_side;
  Rect gap{from_um(3 * 0.48 + 0.24) - side, tmpl.track_y(2), from_um(3 * 0.48 + 0.24) + side, tmpl.track_y(3)};
  auto filled = [&](const Drawing& drawing) {
    for (const Shape& shape : drawing.layout.shapes)
      if (shape.layer == "Metal1.drawing" && shape.net == "Y" && shape.box.x0 <= gap.x0 && shape.box.x1 >= gap.x1 &&
          shape.box.y0 <= gap.y0 && shape.box.y1 >= gap.y1)
        return true;
    return false;
  };
  std::string pair = slurp(source("tests/cases/via_pair.sol"));
  CHECK(filled(draw_text("tests/cases/brute_inv.cdl", pair)));
  // with a single via on the strip there is nothing to fill
  std::string apart = replaced(replaced(pair, "via Y 3 2\n", ""), "m2 Y 3 2 6", "m2 Y 3 3 6");
  CHECK_FALSE(filled(draw_text("tests/cases/brute_inv.cdl", apart)));
}

TEST_CASE("solutions that break the template are refused", "[geometry]") {
  std::string good = slurp(source("tests/cases/LSDCVS_X1.sol"));

  SECTION("Metal1 on a track beside a rail") {
    CHECK_THROWS_WITH(draw_text(kShifter, good + "m1 Y 1 18 19\n"), ContainsSubstring("blocked track 1"));
  }
  SECTION("two nets on one grid point") {
    CHECK_THROWS_WITH(draw_text(kShifter, good + "m1 A 5 3 4\n"), ContainsSubstring("holds both"));
  }
  SECTION("a missing via opens a net") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "via N1 13 16\n", "")), ContainsSubstring("open"));
  }
  SECTION("a gate contact left as a lone pad") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "m1 N1 2 7 8\n", "")), ContainsSubstring("M1.d"));
  }
  SECTION("Metal2 of two nets end to end") {
    CHECK_THROWS_WITH(draw_text(kShifter, good + "m2 Y 4 6 7\n"), ContainsSubstring("end to end"));
  }
  SECTION("a finger placed twice") {
    CHECK_THROWS_WITH(draw_text(kShifter, good + "finger MNO N0 18 source\n"), ContainsSubstring("placed twice"));
  }
  SECTION("a finger left out") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "finger MNO N0 6 source\n", "")),
                      ContainsSubstring("not placed"));
  }
  SECTION("a PMOS in an NMOS row") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "finger MP2 P0 12 drain", "finger MP2 N0 12 drain")),
                      ContainsSubstring("other polarity"));
  }
  SECTION("a thick PMOS outside its H columns") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "wells LLLLGGGGGGGGHHHHHGGGGGG", "wells LLLLGGGGGGGGGHHHHGGGGGG")),
                      ContainsSubstring("cannot sit in column 12"));
  }
  SECTION("the H well too near the cell edge") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(replaced(good, "sites 23", "sites 22"),
                                                   "wells LLLLGGGGGGGGHHHHHGGGGGG", "wells LLLLGGGGGGGGHHHHHGGGGG")),
                      ContainsSubstring("neighbour's band"));
  }
  SECTION("two fingers of one row overlapping") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "finger MNO N0 6 source", "finger MNO N0 5 source")),
                      ContainsSubstring("overlap or break Act.b"));
  }
  SECTION("two fingers of one row one column apart") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "finger MNO N0 6 source", "finger MNO N0 7 source")),
                      ContainsSubstring("overlap or break Act.b"));
  }
  SECTION("a well tie beside a finger of its row") {
    CHECK_THROWS_WITH(draw_text(kShifter, replaced(good, "tie VDDH P1 16", "tie VDDH P1 15")),
                      ContainsSubstring("the well tie overlaps finger MPO"));
  }
  SECTION("Metal2 of one net leaving a notch") {
    CHECK_THROWS_WITH(draw_text(kShifter, good + "m2 Y 9 14 15\n"), ContainsSubstring("notch below M2.b"));
  }
  SECTION("MN1 left whole under the L band") {
    std::string whole = replaced(good, "fold MN1 2\n", "");
    whole = replaced(whole, "finger MN1.0 N0 2 source\nfinger MN1.1 N0 4 drain\n", "finger MN1 N0 2 source\n");
    CHECK_THROWS_WITH(draw_text(kShifter, whole), ContainsSubstring("NW.d1"));
  }
}

TEST_CASE("a garbled solution is refused with its line", "[solution]") {
  CHECK_THROWS_WITH(parse_solution("cell X\nsites 4\nfinger M1 N0 two source\n", "bad.sol"),
                    ContainsSubstring("bad.sol:3"));
  CHECK_THROWS_WITH(parse_solution("cell X\nsites 4\nroute A 1 2\n", "bad.sol"), ContainsSubstring("unknown statement"));
  CHECK_THROWS_WITH(parse_solution("sites 4\n", "bad.sol"), ContainsSubstring("no 'cell'"));
  CHECK_THROWS_WITH(parse_solution("cell X\nsites 4\nwells LLG\n", "bad.sol"), ContainsSubstring("3 columns"));
  CHECK_THROWS_WITH(parse_solution("cell X\nsites 4\nm1 A 2 3 3\n", "bad.sol"), ContainsSubstring("one pitch"));
  CHECK_THROWS(read_solution(source("tests/cases/no_such_case.sol")));
}

TEST_CASE("a thick finger as wide as its row keeps its contacts off the blocked track", "[geometry]") {
  // 2.45 um reaches the track beside the middle rail, where Metal1 may not run
  Template tmpl = Template::build(kit_rules());
  Subckt cell = parse_cdl(".SUBCKT FULL A Y VSS\nMN1 Y A VSS VSS sg13_hv_nmos w=2.45u l=450n m=1\n.ENDS\n", "full.cdl");
  std::vector<Finger> fingers = fold(cell, tmpl);
  REQUIRE(fingers.size() == 1);
  for (Row row : {Row::N0, Row::N1}) {
    Strip strip = finger_strip(tmpl, fingers[0], row);
    INFO("row " << static_cast<int>(row) << ", strip tracks " << strip.first << " to " << strip.last);
    for (int track = strip.first; track <= strip.last; ++track) CHECK_FALSE(tmpl.blocked[track]);
    CHECK(strip.last - strip.first == 4);
  }
}

TEST_CASE("folding splits wide devices into equal fingers", "[fold]") {
  Template tmpl = Template::build(kit_rules());
  Subckt cell = parse_cdl(".SUBCKT WIDE A Y VSS\nMN1 Y A VSS VSS sg13_hv_nmos w=3u l=450n m=1\n.ENDS\n", "wide.cdl");
  std::vector<Finger> fingers = fold(cell, tmpl);
  REQUIRE(fingers.size() == 2);
  CHECK(fingers[0].w == from_um(1.5));
  CHECK(fingers[1].id == "MN1.1");

  std::vector<Finger> asked = fold(cell, tmpl, {{"MN1", 3}});
  CHECK(asked.size() == 3);
  CHECK(asked[0].w == from_um(1.0));
}

TEST_CASE("the VSS strap joins the two rails and is part of the VSS pin", "[geometry]") {
  std::string crossed = slurp(source("tests/cases/cross_finger.sol"));
  Drawing drawing = draw_text("tests/cases/cross_finger.cdl", crossed);
  bool strap_pin = false;
  for (const LefPin& pin : drawing.macro.pins)
    for (const LefRect& port : pin.ports) strap_pin = strap_pin || (pin.name == "VSS" && port.layer == "Metal2");
  CHECK(strap_pin);
  CHECK_THROWS_WITH(draw_text("tests/cases/cross_finger.cdl", replaced(crossed, "strap 0\n", "")),
                    ContainsSubstring("no VSS strap"));
  CHECK_THROWS_WITH(draw_text("tests/cases/cross_finger.cdl", crossed + "m2 A 0 5 6\n"), ContainsSubstring("holds both"));
  CHECK_THROWS_WITH(parse_solution("cell X\nsites 4\nstrap 1\nstrap 2\n", "bad.sol"), ContainsSubstring("one VSS strap"));
}

TEST_CASE("contact strips are chosen within the template's limits", "[geometry]") {
  std::string crossed = slurp(source("tests/cases/cross_finger.sol"));
  const std::string cdl = "tests/cases/cross_finger.cdl";
  CHECK_NOTHROW(draw_text(cdl, crossed));

  SECTION("a supply strip holds its rail-side track") {
    CHECK_THROWS_WITH(draw_text(cdl, replaced(crossed, "strip VSS 14 15 15", "strip VSS 14 14 14")),
                      ContainsSubstring("leaves out track 15, its rail-side end"));
  }
  SECTION("a lone contact on a wide diffusion is not lengthened") {
    CHECK_THROWS_WITH(draw_text(cdl, replaced(crossed, "strip Y 16 12 12", "strip Y 16 12 12\nstrip Y 16 11 11")),
                      ContainsSubstring("a second strip"));
    CHECK_THROWS_WITH(draw_text(cdl, replaced(crossed, "strip VSS 14 15 15", "strip VSS 14 15 16")),
                      ContainsSubstring("outside its diffusion's contacts"));
  }
  SECTION("a lone contact with no wire is below M1.d") {
    std::string apart = replaced(crossed, "strip Y 16 12 12", "strip Y 16 13 13");
    CHECK_THROWS_WITH(draw_text(cdl, apart), ContainsSubstring("below M1.d"));
  }
  SECTION("a strip names its diffusion's net") {
    CHECK_THROWS_WITH(draw_text(cdl, replaced(crossed, "strip Y 16 12 12", "strip A 16 12 12")),
                      ContainsSubstring("its diffusion is Y"));
  }
  SECTION("a garbled strip statement") {
    CHECK_THROWS_WITH(parse_solution("cell X\nsites 4\nstrip Y 2 5 3\n", "bad.sol"), ContainsSubstring("bad.sol:3"));
    CHECK_THROWS_WITH(parse_solution("cell X\nsites 4\nstrip Y 2 5\n", "bad.sol"), ContainsSubstring("takes 4 fields"));
  }
}

TEST_CASE("a thick NMOS stands beside an H well at the derived distance and no closer", "[geometry]") {
  std::string beside = slurp(source("tests/cases/hv_beside.sol"));
  CHECK_NOTHROW(draw_text("tests/cases/hv_beside.cdl", beside));
  std::string closer = replaced(without(beside, "strip "), "finger MN N0 2 source", "finger MN N0 3 source");
  CHECK_THROWS_WITH(draw_text("tests/cases/hv_beside.cdl", closer), ContainsSubstring("NW.d1"));
}

TEST_CASE("a long gate takes the gate columns its length needs", "[geometry]") {
  Template tmpl = Template::build(kit_rules());
  CHECK(tmpl.gate_columns(from_um(0.13)) == 1);
  CHECK(tmpl.gate_columns(tmpl.longest_gate(1)) == 1);
  CHECK(tmpl.gate_columns(tmpl.longest_gate(1) + tmpl.grid) == 2);
  CHECK(tmpl.gate_columns(from_um(2.0)) == 4);

  std::string load = slurp(source("tests/cases/long_load.sol"));
  Drawing drawing = draw_text("tests/cases/long_load.cdl", load);
  bool long_poly = false;
  for (const Shape& shape : drawing.layout.shapes)
    long_poly = long_poly || (shape.layer == "GatPoly.drawing" && shape.box.width() == from_um(2.0));
  CHECK(long_poly);
  // MN's gate columns would lie under MP's poly in the lower half
  std::string under = replaced(without(without(load, "strip "), "wells "), "finger MN N0 2 source", "finger MN N0 10 source");
  CHECK_THROWS_WITH(draw_text("tests/cases/long_load.cdl", under), ContainsSubstring("Gat.b"));
  // a tie in the long gate's own columns, past where a one-gate finger would end
  CHECK_THROWS_WITH(draw_text("tests/cases/long_load.cdl", replaced(load, "tie VDDH P1 13", "tie VDDH P0 12")),
                    ContainsSubstring("overlaps finger MP"));
}

TEST_CASE("pSD of two rows is joined across its gap, not over a tie between them", "[geometry]") {
  Template tmpl = Template::build(kit_rules());
  Subckt cell = read_cdl(source("tests/cases/lsdio_x1_issue7.cdl"));
  Solution placement = read_solution(source("tests/cases/lsdio_x1_psd_bridge.place"));
  CHECK_NOTHROW(check_placement(cell, fold(cell, tmpl), placement, tmpl));
  // the tie moved into MP2's diffusion is still refused
  Solution onto = parse_solution(replaced(slurp(source("tests/cases/lsdio_x1_psd_bridge.place")), "tie VDDH P1 14", "tie VDDH P1 12"), "onto.sol");
  CHECK_THROWS(check_placement(cell, fold(cell, tmpl), onto, tmpl));
}
