#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cellgen/netlist.h"

using namespace cellgen;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string test_case(const std::string& name) { return std::string(IVLIFT_SOURCE_DIR) + "/tests/cases/" + name; }

}  // namespace

TEST_CASE("a good subcircuit gives its devices", "[cdl]") {
  Subckt cell = read_cdl(test_case("cdl_good.cdl"));
  CHECK(cell.name == "LSTEST_X1");
  CHECK(cell.ports == std::vector<std::string>{"A", "Y", "VDD", "VDDH", "VSS"});
  REQUIRE(cell.devices.size() == 5);

  const Device& first = cell.devices[0];
  CHECK(first.name == "MN1");
  CHECK(first.drain == "net1");
  CHECK(first.gate == "A");
  CHECK(first.source == "VSS");
  CHECK(first.bulk == "VSS");
  CHECK(first.model == "sg13_hv_nmos");
  CHECK(first.w == Nm(1900));
  CHECK(first.l == Nm(450));
  CHECK(first.m == 1);
  CHECK(first.is_thick());
  CHECK_FALSE(first.is_pmos());

  // continued over two lines
  CHECK(cell.devices[1].w == Nm(1900));
  CHECK(cell.devices[1].m == 2);

  const Device& high = cell.devices[2];
  CHECK(high.name == "mp1");
  CHECK(high.model == "sg13_hv_pmos");
  CHECK(high.w == Nm(500));
  CHECK(high.l == Nm(450));
  CHECK(high.is_pmos());
  CHECK(high.is_thick());

  // plain metres, then blanks around "="
  CHECK(cell.devices[3].w == Nm(1120));
  CHECK_FALSE(cell.devices[3].is_thick());
  CHECK(cell.devices[4].w == Nm(740));
  CHECK(cell.devices[4].l == Nm(130));
}

TEST_CASE("garbled subcircuits throw with the line", "[cdl]") {
  CHECK_THROWS_WITH(read_cdl(test_case("cdl_missing_terminal.cdl")),
                    ContainsSubstring("cdl_missing_terminal.cdl:3:") && ContainsSubstring("4 fields"));
  CHECK_THROWS_WITH(read_cdl(test_case("cdl_bad_number.cdl")),
                    ContainsSubstring("cdl_bad_number.cdl:6:") && ContainsSubstring("w=1.2x"));
  CHECK_THROWS_WITH(read_cdl(test_case("cdl_no_ends.cdl")),
                    ContainsSubstring("cdl_no_ends.cdl:3:") && ContainsSubstring("no .ENDS"));
  CHECK_THROWS_WITH(read_cdl(test_case("cdl_no_subckt.cdl")),
                    ContainsSubstring("cdl_no_subckt.cdl:2:") && ContainsSubstring("outside any .SUBCKT"));
  CHECK_THROWS_WITH(parse_cdl("* nothing here\n", "empty.cdl"), ContainsSubstring("empty.cdl:1: no .SUBCKT"));
}

TEST_CASE("unsupported input is refused", "[cdl]") {
  const std::string head = ".SUBCKT ONE A VSS\n";
  CHECK_THROWS_WITH(parse_cdl(head + "MN1 A A VSS VSS sg13_lv_nmos w=1u l=130n ng=2\n.ENDS\n", "ng.cdl"),
                    ContainsSubstring("ng.cdl:2:") && ContainsSubstring("ng=2"));
  CHECK_THROWS_WITH(parse_cdl(head + "MN1 A A VSS VSS sg13_xx_nmos w=1u l=130n\n.ENDS\n", "model.cdl"),
                    ContainsSubstring("unknown model sg13_xx_nmos"));
  CHECK_THROWS_WITH(parse_cdl(head + "XI1 A VSS sg13g2_inv_1\n.ENDS\n", "x.cdl"),
                    ContainsSubstring("unsupported element XI1"));
  CHECK_THROWS_WITH(parse_cdl(head + ".ENDS\n", "named.cdl", "TWO"), ContainsSubstring("no .SUBCKT named TWO"));
}
