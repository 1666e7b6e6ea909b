#include "board.h"

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "cellgen/geometry.h"

namespace cellbrute {

using cellgen::Row;

bool is_signal(const std::string& net) { return net != "VDD" && net != "VSS" && net != "VDDH"; }

namespace {

struct Diffusion {
  std::string net;
  Row row = Row::N0;
  int column = 0;
  bool thick = false;
  std::set<int> eligible;
  std::set<int> required;
};

}  // namespace

Grid make_grid(const Problem& problem, int sites, const Placement& placement) {
  const cellgen::Template& tmpl = problem.tmpl;
  Grid grid;
  grid.columns = sites;
  grid.tracks = tmpl.tracks + 1;
  int middle = tmpl.tracks / 2;
  for (int track = 0; track <= tmpl.tracks; ++track) {
    grid.wire_track.push_back(!tmpl.blocked[track]);
    grid.metal2_track.push_back(track >= 1 && track <= tmpl.tracks - 1);
  }
  grid.metal2_closed.assign(grid.points(), false);

  std::map<int, std::string> fixed;  // Metal1 point of every fixed piece
  auto add_piece = [&](const std::string& name, const std::vector<int>& points, bool lone) {
    Piece piece;
    piece.net = grid.net(name);
    piece.lone = lone;
    for (int p : points) {
      auto [slot, fresh] = fixed.emplace(p, name);
      if (!fresh && slot->second != name)
        throw std::runtime_error("fixed Metal1 of " + slot->second + " and " + name + " meet at (" +
                                 std::to_string(grid.column_of(p)) + ", " + std::to_string(grid.track_of(p)) + ")");
      piece.nodes.push_back(p);
    }
    grid.pieces.push_back(piece);
    return static_cast<int>(grid.pieces.size()) - 1;
  };

  // RAILS
  for (int track : {0, tmpl.tracks, middle}) {
    std::vector<int> points;
    for (int column = 0; column < sites; ++column) points.push_back(grid.point(column, track));
    int piece = add_piece(track == middle ? "VDD" : "VSS", points, false);
    if (track != middle) grid.strap_joins.push_back(piece);
  }
  grid.strap_net = grid.net("VSS");

  // DIFFUSIONS, GATES AND THE TIE
  std::map<std::pair<int, int>, Diffusion> diffusions;
  std::map<std::pair<bool, int>, std::pair<std::string, int>> gates;  // net and track by half and contact column
  for (const auto& [index, option] : placement) {
    const Item& item = problem.items[index];
    if (item.finger < 0) {
      cellgen::Strip strip = cellgen::tie_strip(tmpl, option.row);
      std::vector<int> points;
      for (int track = strip.first; track <= strip.last; ++track) points.push_back(grid.point(option.column, track));
      add_piece("VDDH", points, false);
      continue;
    }
    const cellgen::Finger& finger = problem.fingers[item.finger];
    cellgen::Strip strip = cellgen::finger_strip(tmpl, finger, option.row);
    int gate_columns = tmpl.gate_columns(finger.l);
    const std::string& left = option.drain_left ? finger.drain : finger.source;
    const std::string& right = option.drain_left ? finger.source : finger.drain;
    for (auto [column, name] : {std::pair<int, std::string>{option.column, left}, {option.column + gate_columns + 1, right}}) {
      Diffusion& diffusion = diffusions[{static_cast<int>(option.row), column}];
      diffusion.net = name;
      diffusion.row = option.row;
      diffusion.column = column;
      diffusion.thick = finger.thick;
      for (int track = strip.first; track <= strip.last; ++track) diffusion.eligible.insert(track);
      if (cellgen::strip_starts_at_rail(finger, name))
        diffusion.required.insert(cellgen::rail_side_track(strip, option.row));
    }
    int contact = option.column + cellgen::gate_contact_offset(gate_columns);
    gates[{cellgen::row_is_upper(option.row), contact}] = {finger.gate, cellgen::gate_track(tmpl, finger, option.row)};
  }

  for (const auto& [key, diffusion] : diffusions) {
    StripChoice choice;
    choice.net = grid.net(diffusion.net);
    choice.column = diffusion.column;
    choice.eligible.assign(diffusion.eligible.begin(), diffusion.eligible.end());
    bool pmos = cellgen::row_is_pmos(diffusion.row), upper = cellgen::row_is_upper(diffusion.row);
    if (!pmos && diffusion.net == "VSS") choice.rail = upper ? tmpl.tracks : 0;
    if (pmos && diffusion.net == "VDD") choice.rail = middle;
    if (!diffusion.required.empty()) {
      choice.low = *diffusion.required.begin();
      choice.high = *diffusion.required.rbegin();
    }
    if (choice.eligible.size() == 1 && choice.rail < 0) {
      bool gate_below = tmpl.span(diffusion.thick, pmos).gate_below;
      int away = choice.eligible.front() + (gate_below != upper ? 1 : -1);
      if (!tmpl.blocked[away]) choice.away = away;
    }

    // a supply strip and its run to the rail are there whatever the choice
    if (choice.rail >= 0) {
      if (choice.low < 0) throw std::runtime_error("a supply diffusion with no rail side");
      std::vector<int> points;
      for (int track = choice.low; track <= choice.high; ++track) points.push_back(grid.point(choice.column, track));
      int step = choice.rail > choice.high ? 1 : -1;
      for (int track = step > 0 ? choice.high + 1 : choice.low - 1;; track += step) {
        points.push_back(grid.point(choice.column, track));
        if (track == choice.rail) break;
      }
      choice.base = add_piece(diffusion.net, points, false);
    }
    grid.choices.push_back(choice);
  }

  for (const auto& [key, gate] : gates) {
    add_piece(gate.first, {grid.point(key.second, gate.second)}, true);
    if (gate.first == "VSS") grid.strap_routes = true;
  }

  if (problem.needs_spine) {
    grid.spine_net = grid.net("VDDH");
    grid.spine_first = 2;
    grid.spine_last = tmpl.tracks - 2;
  }
  for (const std::string& port : problem.cell.ports) {
    if (is_signal(port)) grid.pins.push_back(grid.net(port));
  }
  return grid;
}

std::string routing_text(const Grid& grid, const Routing& routing) {
  std::ostringstream out;
  int points = grid.points();
  out << "strap " << routing.strap << "\n";
  for (size_t i = 0; i < grid.choices.size(); ++i) {
    const StripChoice& choice = grid.choices[i];
    Run run = routing.decided[i] >= 0 ? routing.chosen[i] : Run{choice.low, choice.high};
    out << "strip " << grid.names[choice.net] << " " << choice.column << " " << run.first << " " << run.last << "\n";
  }

  std::vector<int> order(grid.names.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = static_cast<int>(i);
  std::sort(order.begin(), order.end(), [&](int a, int b) { return grid.names[a] < grid.names[b]; });
  for (int net : order) {
    std::ostringstream lines;
    const std::string& name = grid.names[net];
    auto metal1 = [&](int column, int track) { return routing.owner[grid.point(column, track)] == net; };
    auto metal2 = [&](int column, int track) {
      return grid.metal2_track[track] && column != routing.strap && routing.owner[points + grid.point(column, track)] == net;
    };
    for (int track = 0; track < grid.tracks; ++track) {
      if (!grid.wire_track[track]) continue;
      for (int column = 0; column + 1 < grid.columns; ++column) {
        if (!metal1(column, track) || !metal1(column + 1, track)) continue;
        int end = column + 1;
        while (end + 1 < grid.columns && metal1(end + 1, track)) ++end;
        lines << "m1 " << name << " " << track << " " << column << " " << end << "\n";
        column = end;
      }
    }
    for (int column = 0; column < grid.columns; ++column) {
      for (int track = 0; track < grid.tracks; ++track) {
        if (!metal2(column, track)) continue;
        int end = track;
        while (end + 1 < grid.tracks && metal2(column, end + 1)) ++end;
        lines << "m2 " << name << " " << column << " " << track << " " << end << "\n";
        track = end;
      }
    }
    for (int p = 0; p < points; ++p) {
      if (routing.via[p] && routing.owner[p] == net)
        lines << "via " << name << " " << grid.column_of(p) << " " << grid.track_of(p) << "\n";
    }
    if (!lines.str().empty()) out << "\n# " << name << "\n" << lines.str();
  }
  return out.str();
}

}  // namespace cellbrute
