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

// PIN LISTS
TEST_CASE("a pin missing from the .SUBCKT line stops the reader", "[cdl]") {
  CHECK_THROWS_WITH(read_cdl(test_case("pins_subckt_short.cdl")),
                    ContainsSubstring("pins_subckt_short.cdl:3: pin A is in the *.PININFO of PINS_INV but not on its "
                                      ".SUBCKT line"));
}

TEST_CASE("a pin missing from *.PININFO stops the reader", "[cdl]") {
  CHECK_THROWS_WITH(read_cdl(test_case("pins_pininfo_short.cdl")),
                    ContainsSubstring("pins_pininfo_short.cdl:2: pin Y is on the .SUBCKT line of PINS_INV but not "
                                      "in its *.PININFO"));
}

TEST_CASE("a garbled or doubled *.PININFO entry stops the reader", "[cdl]") {
  const std::string head = ".SUBCKT INV A Y VDD VSS\n";
  const std::string body = "MN Y A VSS VSS sg13_lv_nmos w=0.5u l=130n\n.ENDS\n";
  CHECK_THROWS_WITH(parse_cdl(head + "*.PININFO A Y:O VDD:B VSS:B\n" + body, "garbled.cdl"),
                    ContainsSubstring("garbled.cdl:2: expected PIN:DIRECTION in *.PININFO, found A"));
  CHECK_THROWS_WITH(parse_cdl(head + "*.PININFO A:I A:I Y:O VDD:B VSS:B\n" + body, "twice.cdl"),
                    ContainsSubstring("twice.cdl:2: pin A is named twice in *.PININFO"));
}

TEST_CASE("equal pin lists in any order are accepted", "[cdl]") {
  Subckt cell = parse_cdl(".SUBCKT INV A Y VDD VSS\n*.PININFO VSS:B Y:O A:I VDD:B\n"
                          "MN Y A VSS VSS sg13_lv_nmos w=0.5u l=130n\n.ENDS\n",
                          "reordered.cdl");
  CHECK(cell.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
}

TEST_CASE("an empty file is named as empty", "[cdl]") {
  CHECK_THROWS_WITH(read_cdl(test_case("empty.cdl")), ContainsSubstring("empty.cdl: the file is empty"));
  CHECK_THROWS_WITH(parse_cdl("\n  \n", "blank.cdl"), ContainsSubstring("blank.cdl: the file is empty"));
}

TEST_CASE("a continuation after *.PININFO continues the line before it", "[cdl]") {
  Subckt cell = parse_cdl(".SUBCKT INV A Y\n*.PININFO A:I Y:O VDD:B VSS:B\n+ VDD VSS\n"
                          "MN Y A VSS VSS sg13_lv_nmos w=0.5u l=130n\n.ENDS\n",
                          "continued.cdl");
  CHECK(cell.ports == std::vector<std::string>{"A", "Y", "VDD", "VSS"});
}
