#include <catch2/catch_test_macros.hpp>

#include <optional>

#include "cellgen/router.h"

using namespace cellgen;

namespace {

// Five columns, the template's 18 tracks, and the tracks beside the rails blocked.
RouteGrid five_columns(int nets) {
  RouteGrid grid;
  grid.sites = 5;
  grid.tracks = 18;
  for (int track = 0; track <= grid.tracks; ++track)
    grid.usable.push_back(track != 0 && track != 1 && track != 8 && track != 9 && track != 10 && track != 17 &&
                          track != 18);
  for (int net = 0; net < nets; ++net) grid.nets.push_back(std::string(1, static_cast<char>('A' + net)));
  grid.gates.resize(nets);
  return grid;
}

}  // namespace

TEST_CASE("the router leaves a strip short where another net crosses its diffusion", "[router]") {
  RouteGrid grid = five_columns(2);
  RouteGrid::Slot diffusion;
  diffusion.net = 0;
  diffusion.column = 2;
  diffusion.tracks = {3, 4, 5, 6, 7};
  grid.slots.push_back(diffusion);
  grid.terminals = {{{{2, 3}, {2, 4}, {2, 5}, {2, 6}, {2, 7}}, {{4, 3}}}, {{{0, 6}}, {{4, 6}}}};
  grid.owner = {{{4, 3}, 0}, {{0, 6}, 1}, {{4, 6}, 1}};
  grid.gates[0] = {{4, 3}};

  std::optional<RouteResult> result = route(grid);
  REQUIRE(result);
  auto [first, last] = result->nets[0].strips.at(0);
  for (auto [column, track] : result->nets[1].metal1)
    for (int end : {column, column + 1})
      if (end == 2) CHECK((track < first || track > last));
  CHECK(last - first < 4);
}

TEST_CASE("a lone contact reached by a via is lengthened away from its gate", "[router]") {
  RouteGrid grid = five_columns(1);
  RouteGrid::Slot diffusion;
  diffusion.net = 0;
  diffusion.column = 2;
  diffusion.tracks = {3};
  diffusion.away = 2;
  grid.slots.push_back(diffusion);
  grid.terminals = {{{{2, 3}}, {{2, 12}}}};
  grid.owner = {{{2, 12}, 0}};
  grid.gates[0] = {{2, 12}};

  std::optional<RouteResult> result = route(grid);
  REQUIRE(result);
  const RoutedNet& net = result->nets[0];
  REQUIRE(net.vias.count({2, 3}));
  CHECK_FALSE((net.metal1.count({1, 3}) || net.metal1.count({2, 3})));
  auto [first, last] = net.strips.at(0);
  CHECK(first == 2);
  CHECK(last == 3);
  CHECK((net.metal1.count({1, 12}) || net.metal1.count({2, 12})));
}
