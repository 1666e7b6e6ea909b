#include "board.h"

#include <algorithm>
#include <sstream>
#include <stdexcept>

#include "cellgen/geometry.h"

namespace cellbrute {

using cellgen::Row;

bool is_signal(const std::string& net) { return net != "VDD" && net != "VSS" && net != "VDDH"; }

int Board::net(const std::string& name) {
  auto found = net_ids.find(name);
  if (found != net_ids.end()) return found->second;
  nets.push_back(name);
  return net_ids[name] = static_cast<int>(nets.size()) - 1;
}

void Board::add(Object object, int strip) {
  for (int p : object.points) {
    if (metal1[p] != kFree && metal1[p] != object.net)
      throw std::runtime_error("fixed Metal1 of " + nets[metal1[p]] + " and " + nets[object.net] + " meet at (" +
                               std::to_string(column_of(p)) + ", " + std::to_string(track_of(p)) + ")");
    metal1[p] = object.net;
    if (is_signal(nets[object.net])) port_metal[p] = object.net;
  }
  if (strip >= 0) {
    for (int track = strips[strip].first; track <= strips[strip].last; ++track)
      strip_of[point(column_of(object.points.front()), track)] = strip;
  }
  if (object.gate) gate[object.points.front()] = true;
  objects.push_back(std::move(object));
}

Board::Board(const Problem& problem, int sites, const Placement& placement) {
  const cellgen::Template& tmpl = problem.tmpl;
  columns = sites;
  tracks = tmpl.tracks + 1;
  metal1.assign(size(), kFree);
  strip_of.assign(size(), -1);
  gate.assign(size(), false);
  port_metal.assign(size(), kFree);
  blocked = tmpl.blocked;
  int middle = tmpl.tracks / 2;

  // RAILS
  for (const char* name : {"VSS", "VDD"}) {
    Object rail;
    rail.net = net(name);
    for (int track : std::string(name) == "VSS" ? std::vector<int>{0, tmpl.tracks} : std::vector<int>{middle}) {
      for (int column = 0; column < columns; ++column) rail.points.push_back(point(column, track));
    }
    add(rail);
  }

  // DIFFUSIONS
  struct Diffusion {
    std::string net;
    Row row = Row::N0;
    int column = 0;
    Span strip;
  };
  std::map<std::pair<int, int>, Diffusion> diffusions;
  std::map<std::pair<bool, int>, std::pair<std::string, int>> gates;  // net and track by half and column
  for (const auto& [index, option] : placement) {
    const Item& item = problem.items[index];
    if (item.finger < 0) {
      cellgen::Strip strip = cellgen::tie_strip(tmpl, option.row);
      diffusions[{static_cast<int>(option.row), option.column}] =
          Diffusion{"VDDH", option.row, option.column, Span{strip.first, strip.last}};
      continue;
    }
    const cellgen::Finger& finger = problem.fingers[item.finger];
    cellgen::Strip strip = cellgen::finger_strip(tmpl, finger, option.row);
    const std::string& left = option.drain_left ? finger.drain : finger.source;
    const std::string& right = option.drain_left ? finger.source : finger.drain;
    for (auto [column, name] : {std::pair<int, std::string>{option.column, left}, {option.column + 2, right}}) {
      auto key = std::make_pair(static_cast<int>(option.row), column);
      auto found = diffusions.find(key);
      if (found == diffusions.end()) {
        diffusions[key] = Diffusion{name, option.row, column, Span{strip.first, strip.last}};
      } else {
        found->second.strip.first = std::min(found->second.strip.first, strip.first);
        found->second.strip.last = std::max(found->second.strip.last, strip.last);
      }
    }
    gates[{cellgen::row_is_upper(option.row), option.column + 1}] = {finger.gate,
                                                                     cellgen::gate_track(tmpl, finger, option.row)};
  }

  for (const auto& [key, diffusion] : diffusions) {
    Object object;
    object.net = net(diffusion.net);
    object.terminal = true;
    for (int track = diffusion.strip.first; track <= diffusion.strip.last; ++track)
      object.points.push_back(point(diffusion.column, track));

    // source strips run into their rail, which joins them to it
    int rail = -1;
    bool pmos = cellgen::row_is_pmos(diffusion.row);
    if (!pmos && diffusion.net == "VSS") rail = cellgen::row_is_upper(diffusion.row) ? tmpl.tracks : 0;
    if (pmos && diffusion.net == "VDD") rail = middle;
    if (rail >= 0) {
      int step = rail > diffusion.strip.last ? 1 : -1;
      int from = step > 0 ? diffusion.strip.last + 1 : diffusion.strip.first - 1;
      for (int track = from;; track += step) {
        object.points.push_back(point(diffusion.column, track));
        if (track == rail) break;
      }
    }
    strips.push_back(diffusion.strip);
    add(object, static_cast<int>(strips.size()) - 1);
  }

  // GATES
  for (const auto& [key, gate_net] : gates) {
    Object object;
    object.net = net(gate_net.first);
    object.terminal = true;
    object.gate = true;
    object.points.push_back(point(key.second, gate_net.second));
    add(object);
  }
}

bool Board::via_pair_clash(int column, int a, int b) const {
  for (auto [on, next] : {std::pair<int, int>{a, b}, {b, a}}) {
    int strip = strip_of[point(column, on)];
    if (strip >= 0 && (next < strips[strip].first || next > strips[strip].last)) return true;
  }
  return false;
}

bool Board::via_faces_strip(int p) const {
  int column = column_of(p), track = track_of(p);
  int strip = strip_of[p];
  if (strip < 0) return false;
  for (int next : {track - 1, track + 1}) {
    if (next < 0 || next >= tracks) continue;
    bool outside = next < strips[strip].first || next > strips[strip].last;
    if (outside && strip_of[point(column, next)] >= 0) return true;
  }
  return false;
}

int Board::over_port(int p, int net) const {
  int column = column_of(p), track = track_of(p);
  for (int next = track - 1; next <= track + 1; ++next) {
    if (next < 0 || next >= tracks) continue;
    int owner = port_metal[point(column, next)];
    if (owner != kFree && owner != net) return kOverPort;
  }
  return 0;
}

std::string wiring_text(const Board& board, const Wiring& wiring) {
  std::ostringstream out;
  std::vector<int> order(board.nets.size());
  for (size_t i = 0; i < order.size(); ++i) order[i] = static_cast<int>(i);
  std::sort(order.begin(), order.end(), [&](int a, int b) { return board.nets[a] < board.nets[b]; });

  for (int net : order) {
    std::ostringstream lines;
    const std::string& name = board.nets[net];
    for (int track = 0; track < board.tracks; ++track) {
      for (int column = 0; column + 1 < board.columns; ++column) {
        int p = board.point(column, track);
        if (!wiring.wire_right[p] || wiring.metal1[p] != net) continue;
        int end = column + 1;
        while (end + 1 < board.columns && wiring.wire_right[board.point(end, track)]) ++end;
        lines << "m1 " << name << " " << track << " " << column << " " << end << "\n";
        column = end - 1;
      }
    }
    for (int column = 0; column < board.columns; ++column) {
      for (int track = 0; track + 1 < board.tracks; ++track) {
        int p = board.point(column, track);
        if (!wiring.metal2_up[p] || wiring.metal2[p] != net) continue;
        int end = track + 1;
        while (end + 1 < board.tracks && wiring.metal2_up[board.point(column, end)]) ++end;
        lines << "m2 " << name << " " << column << " " << track << " " << end << "\n";
        track = end - 1;
      }
    }
    for (int p = 0; p < board.size(); ++p) {
      if (wiring.via[p] && wiring.metal1[p] == net)
        lines << "via " << name << " " << board.column_of(p) << " " << board.track_of(p) << "\n";
    }
    if (!lines.str().empty()) out << "\n# " << name << "\n" << lines.str();
  }
  return out.str();
}

}  // namespace cellbrute
