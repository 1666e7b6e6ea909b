#include "grid_file.h"

#include <algorithm>
#include <fstream>
#include <iterator>
#include <iostream>
#include <sstream>
#include <stdexcept>

namespace cellbrute {

Grid read_grid(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path);
  Grid grid;
  grid.strip_pads = false;
  std::string line;
  int number = 0;
  auto fail = [&](const std::string& what) {
    throw std::runtime_error(path + ":" + std::to_string(number) + ": " + what);
  };
  auto whole = [&](const std::string& word) {
    size_t used = 0;
    int value = 0;
    try {
      value = std::stoi(word, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (word.empty() || used != word.size() || value < 0) fail("'" + word + "' is not a whole number");
    return value;
  };
  auto inside = [&](int column, int track) {
    if (column >= grid.columns || track >= grid.tracks)
      fail("(" + std::to_string(column) + ", " + std::to_string(track) + ") lies outside the grid");
    return grid.point(column, track);
  };

  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line.substr(0, line.find('#')));
    std::vector<std::string> word{std::istream_iterator<std::string>(words), std::istream_iterator<std::string>()};
    if (word.empty()) continue;
    const std::string& key = word[0];
    if (key != "grid" && grid.columns == 0) fail("the grid line comes first");
    if (key == "grid") {
      if (word.size() != 3) fail("grid takes COLUMNS TRACKS");
      grid.columns = whole(word[1]);
      grid.tracks = whole(word[2]);
      if (grid.columns < 1 || grid.tracks < 1) fail("an empty grid");
      grid.wire_track.assign(grid.tracks, true);
      grid.metal2_track.assign(grid.tracks, true);
      grid.metal2_closed.assign(grid.points(), false);
    } else if (key == "costs") {
      if (word.size() != 3) fail("costs takes STEP VIA");
      grid.step_cost = whole(word[1]);
      grid.via_cost = whole(word[2]);
    } else if (key == "gap") {
      if (word.size() != 2 || (word[1] != "on" && word[1] != "off")) fail("gap takes on or off");
      grid.metal2_gap = word[1] == "on";
    } else if (key == "closed") {
      if (word.size() != 3) fail("closed takes COLUMN TRACK");
      grid.metal2_closed[inside(whole(word[1]), whole(word[2]))] = true;
    } else if (key == "net") {
      if (word.size() < 6 || word.size() % 2 != 0) fail("net takes a name and at least two terminals");
      int net = grid.net(word[1]);
      for (size_t i = 2; i < word.size(); i += 2) {
        Piece piece;
        piece.net = net;
        piece.nodes.push_back(inside(whole(word[i]), whole(word[i + 1])));
        grid.pieces.push_back(piece);
      }
    } else {
      fail("unknown statement '" + key + "'");
    }
  }
  if (grid.columns == 0) throw std::runtime_error(path + ": no grid line");
  if (grid.names.empty()) throw std::runtime_error(path + ": no nets");
  std::vector<int> seen(grid.points(), -1);
  for (const Piece& piece : grid.pieces) {
    int p = piece.nodes.front();
    if (seen[p] >= 0) throw std::runtime_error(path + ": two terminals at one point");
    seen[p] = piece.net;
  }
  return grid;
}

namespace {

// Metal1 owners by track, top track first, then Metal2 owners and vias.
std::string picture(const Grid& grid, const Routing& routing) {
  std::ostringstream out;
  auto name = [&](int owner) { return owner >= 0 ? grid.names[owner].substr(0, 1) : std::string("."); };
  for (int layer : {kMetal1, kMetal2}) {
    out << (layer == kMetal1 ? "metal1" : "metal2") << "\n";
    for (int track = grid.tracks - 1; track >= 0; --track) {
      out << "  " << track << " ";
      for (int column = 0; column < grid.columns; ++column) {
        int p = grid.point(column, track);
        int owner = routing.owner[layer * grid.points() + p];
        out << (owner == -2 ? "x" : name(owner)) << (layer == kMetal2 && routing.via[p] ? "*" : " ");
      }
      out << "\n";
    }
  }
  return out.str();
}

}  // namespace

int route_grid_file(const std::string& path, const RouteLimits& limits) {
  Grid grid = read_grid(path);
  std::vector<int> order(grid.names.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = static_cast<int>(i);

  int routed_orders = 0, orders = 0;
  do {
    Routing routing;
    std::string failure;
    int failed = kFree;
    bool routed = route_in_order(grid, order, -1, -1, true, routing, failure, failed);
    std::cout << "sequential";
    for (int net : order) std::cout << " " << grid.names[net];
    std::cout << ": " << (routed ? "routed" : "failed (" + failure + ")") << "\n";
    ++orders;
    routed_orders += routed ? 1 : 0;
  } while (std::next_permutation(order.begin(), order.end()));
  std::cout << "sequential routed " << routed_orders << " of " << orders << " orders\n";

  RouteCounts counts;
  Routing routing;
  RouteOutcome outcome = route_completely(grid, default_order(grid), limits, counts, nullptr, nullptr, routing);
  const char* word = outcome == RouteOutcome::routed ? "routed" : outcome == RouteOutcome::limit ? "limit" : "unroutable";
  std::cout << "complete " << word << " after " << counts.nodes << " nodes\n";
  if (outcome == RouteOutcome::routed) std::cout << picture(grid, routing);
  return 0;
}

}  // namespace cellbrute
