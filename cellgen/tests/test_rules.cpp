#include <cstdlib>
#include <string>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cellgen/rules.h"

using namespace cellgen;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string pdk_root() {
  const char* root = std::getenv("PDK_ROOT");
  if (root == nullptr || *root == '\0') FAIL("PDK_ROOT is not set");
  return root;
}

std::string test_case(const std::string& name) { return std::string(IVLIFT_SOURCE_DIR) + "/tests/cases/" + name; }

}  // namespace

TEST_CASE("kit rule table loads with deck citations", "[rules]") {
  RuleTable table = RuleTable::load(KitFiles::under(pdk_root()));

  const Rule& nwell = table.rule("NW.b1");
  CHECK(nwell.value == Catch::Approx(1.8));
  CHECK(nwell.section == "5.1 NWell");
  CHECK_THAT(nwell.source, ContainsSubstring("sg13g2_tech_default.json"));

  // named after their rule comment, found by key prefix, cited nowhere
  CHECK(table.rule("Cnt.c.digibnd").section == "5.14 Cont");
  CHECK(table.rule("NW.c").section == "5.1 NWell");
  CHECK(table.rule("grid").section == "not cited by any rule deck");

  auto used = table.used();
  REQUIRE(used.size() == 4);
  CHECK(used.front().name == "Cnt.c.digibnd");
}

TEST_CASE("LEF values and layer map come from the kit", "[rules]") {
  RuleTable table = RuleTable::load(KitFiles::under(pdk_root()));

  CHECK(table.um("LEF.Metal1.PITCH") == Nm(420));
  CHECK(table.um("LEF.Metal2.PITCH") == Nm(480));
  CHECK(table.um("LEF.Metal2.WIDTH") == Nm(200));
  CHECK(table.um("LEF.Metal1.SPACING") == Nm(180));
  CHECK(table.um("LEF.CoreSite.WIDTH") == Nm(480));
  CHECK(table.um("LEF.CoreSite.HEIGHT") == Nm(3780));
  CHECK(table.um("LEF.rail.WIDTH") == Nm(440));
  CHECK(table.rule("LEF.Metal1.PITCH").section == "technology LEF, LAYER Metal1 PITCH");
  CHECK(table.rule("LEF.rail.WIDTH").section == "sg13g2_stdcell LEF, MACRO sg13g2_inv_1 PIN VSS");

  using Layer = std::pair<int, int>;
  CHECK(table.layer("Activ.drawing") == Layer{1, 0});
  CHECK(table.layer("GatPoly.drawing") == Layer{5, 0});
  CHECK(table.layer("Cont.drawing") == Layer{6, 0});
  CHECK(table.layer("Metal1.drawing") == Layer{8, 0});
  CHECK(table.layer("Metal1.pin") == Layer{8, 2});
  CHECK(table.layer("Metal1.text") == Layer{8, 25});
  CHECK(table.layer("Via1.drawing") == Layer{19, 0});
  CHECK(table.layer("Metal2.drawing") == Layer{10, 0});
  CHECK(table.layer("Metal2.pin") == Layer{10, 2});
  CHECK(table.layer("Metal2.text") == Layer{10, 25});
  CHECK(table.layer("pSD.drawing") == Layer{14, 0});
  CHECK(table.layer("NWell.drawing") == Layer{31, 0});
  CHECK(table.layer("ThickGateOx.drawing") == Layer{44, 0});
  CHECK(table.layer("prBoundary.boundary") == Layer{189, 4});
  CHECK(table.used_layers().size() == 14);
}

TEST_CASE("missing rules and layers throw with their name", "[rules]") {
  RuleTable table = RuleTable::load(KitFiles::under(pdk_root()));
  CHECK_THROWS_WITH(table.rule("NW.zz9"), ContainsSubstring("NW.zz9"));
  CHECK_THROWS_WITH(table.layer("Metal9.drawing"), ContainsSubstring("Metal9.drawing"));
  CHECK(table.used().empty());

  // the kit's own text entry
  CHECK_THROWS_WITH(table.rule("LBE.h"), ContainsSubstring("not a number"));
}

TEST_CASE("garbled or missing kit files throw", "[rules]") {
  const KitFiles kit = KitFiles::under(pdk_root());

  KitFiles cut = kit;
  cut.rule_table = test_case("rules_cut.json");
  CHECK_THROWS_WITH(RuleTable::load(cut), ContainsSubstring("rules_cut.json"));

  KitFiles bad_value = kit;
  bad_value.rule_table = test_case("rules_bad_value.json");
  RuleTable table = RuleTable::load(bad_value);
  CHECK(table.rule("NW.c").value == Catch::Approx(0.31));
  CHECK_THROWS_WITH(table.rule("NW.b1"), ContainsSubstring("NW.b1") && ContainsSubstring("1.8x"));

  CHECK_THROWS_WITH(RuleTable::load(KitFiles::under(pdk_root() + "/nokit")), ContainsSubstring("nokit"));

  KitFiles no_layers = kit;
  no_layers.layer_map = test_case("nokit.lyp");
  CHECK_THROWS_WITH(RuleTable::load(no_layers), ContainsSubstring("nokit.lyp"));
}
