#include "legal.h"

#include <algorithm>
#include <map>
#include <set>
#include <stdexcept>

#include "board.h"
#include "cellgen/geometry.h"

namespace cellbrute {

Placement placement_of(const Problem& problem, const cellgen::Solution& solution) {
  std::map<std::string, int> item_of;
  for (size_t i = 0; i < problem.items.size(); ++i) {
    const Item& item = problem.items[i];
    item_of[item.finger < 0 ? std::string() : problem.fingers[item.finger].id] = static_cast<int>(i);
  }
  Placement placement;
  for (const cellgen::PlacedTie& tie : solution.ties) placement.push_back({item_of.at(""), Option{tie.row, tie.column, false}});
  for (const cellgen::PlacedFinger& finger : solution.fingers)
    placement.push_back({item_of.at(finger.id), Option{finger.row, finger.column, finger.drain_left}});
  std::sort(placement.begin(), placement.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  return placement;
}

std::string rule_failure(const Problem& problem, const cellgen::Solution& solution) {
  if (solution.cell != problem.cell.name) return "solution is for " + solution.cell;

  // PLACEMENT
  std::set<std::string> placed;
  for (const cellgen::PlacedFinger& finger : solution.fingers) {
    if (!placed.insert(finger.id).second) return "finger " + finger.id + " is placed twice";
  }
  for (const cellgen::Finger& finger : problem.fingers) {
    if (!placed.count(finger.id)) return "finger " + finger.id + " is not placed";
  }
  if (placed.size() != problem.fingers.size()) return "a finger is not in the folded schematic";
  size_t ties = problem.needs_tie ? 1 : 0;
  if (solution.ties.size() != ties) return "the cell needs " + std::to_string(ties) + " VDDH ties";
  for (const cellgen::PlacedTie& tie : solution.ties) {
    if (tie.net != "VDDH") return "a tie on " + tie.net;
  }

  Placement placement = placement_of(problem, solution);

  // A column without devices may carry any letter.
  std::string wells = wells_of(problem, solution.sites, placement);
  if (solution.wells.size() != wells.size()) return "no wells line of " + std::to_string(wells.size()) + " columns";
  for (size_t column = 0; column < wells.size(); ++column) {
    if (wells[column] != 'G' && solution.wells[column] != wells[column])
      return "wells line '" + solution.wells + "' differs from the placement's " + wells;
  }

  // DRAWING
  try {
    cellgen::draw(problem.cell, problem.fingers, solution, problem.tmpl);
  } catch (const std::runtime_error& error) {
    return error.what();
  }
  return pin_rule_failure(problem, solution);
}

std::string pin_rule_failure(const Problem& problem, const cellgen::Solution& solution) {
  const cellgen::Template& tmpl = problem.tmpl;
  std::map<std::pair<int, int>, std::string> metal2;
  for (const cellgen::Metal2Run& run : solution.metal2) {
    for (int track = run.from; track <= run.to; ++track) metal2[{run.column, track}] = run.net;
  }
  if (solution.strap >= 0) {
    for (int track = 1; track < tmpl.tracks; ++track) metal2[{solution.strap, track}] = "VSS";
  }
  auto metal2_net = [&](int column, int track) {
    auto found = metal2.find({column, track});
    return found == metal2.end() ? std::string() : found->second;
  };

  bool has_vddh = std::count(problem.cell.ports.begin(), problem.cell.ports.end(), "VDDH") > 0;
  if (has_vddh) {
    bool pin = false;
    for (int column = 0; column < solution.sites && !pin; ++column) {
      pin = true;
      for (int track = 2; track <= tmpl.tracks - 2; ++track) pin = pin && metal2_net(column, track) == "VDDH";
    }
    if (!pin) return "no column carries VDDH Metal2 from track 2 to " + std::to_string(tmpl.tracks - 2);
  }

  // own Metal1 of each net: wires, strips and gate contacts
  std::map<std::string, std::set<std::pair<int, int>>> metal1;
  for (const cellgen::Metal1Run& run : solution.metal1) {
    for (int column = run.from; column <= run.to; ++column) metal1[run.net].insert({column, run.track});
  }
  std::map<std::string, const cellgen::Finger*> by_id;
  for (const cellgen::Finger& finger : problem.fingers) by_id[finger.id] = &finger;
  // A diffusion without a strip statement is contacted on every track it can take.
  std::map<int, std::vector<const cellgen::StripRun*>> strips_by_column;
  for (const cellgen::StripRun& run : solution.strips) strips_by_column[run.column].push_back(&run);
  for (const cellgen::PlacedFinger& place : solution.fingers) {
    const cellgen::Finger& finger = *by_id.at(place.id);
    cellgen::Strip strip = cellgen::finger_strip(tmpl, finger, place.row);
    int gate_columns = tmpl.gate_columns(finger.l);
    const std::string& left = place.drain_left ? finger.drain : finger.source;
    const std::string& right = place.drain_left ? finger.source : finger.drain;
    for (auto [column, net] : {std::pair<int, std::string>{place.column, left}, {place.column + gate_columns + 1, right}}) {
      int first = strip.first, last = strip.last;
      for (const cellgen::StripRun* run : strips_by_column[column]) {
        bool ours = run->net == net && run->last >= strip.first - 1 && run->first <= strip.last + 1;
        if (ours) {
          first = run->first;
          last = run->last;
        }
      }
      for (int track = first; track <= last; ++track) metal1[net].insert({column, track});
    }
    int contact = place.column + cellgen::gate_contact_offset(gate_columns);
    metal1[finger.gate].insert({contact, cellgen::gate_track(tmpl, finger, place.row)});
  }

  std::set<std::string> listed(solution.pins.begin(), solution.pins.end());
  for (const std::string& port : problem.cell.ports) {
    if (!is_signal(port)) continue;
    if (!listed.count(port)) return "port " + port + " is not on the pins line";
    bool reachable = false;
    for (auto [column, track] : metal1[port]) {
      if (tmpl.blocked[track] || tmpl.is_rail_track(track)) continue;
      bool clear = true;
      for (int next = track - 1; next <= track + 1; ++next) {
        std::string owner = metal2_net(column, next);
        if (!owner.empty() && owner != port) clear = false;
      }
      if (clear) reachable = true;
    }
    if (!reachable) return "port " + port + " has no Metal1 point clear of other Metal2";
  }
  return "";
}

}  // namespace cellbrute
