#include "cellgen/model.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <functional>
#include <optional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include <z3++.h>

#include "cellgen/geometry.h"

namespace cellgen {

namespace {

constexpr int kProbeWidth = 64;
constexpr int kProbeBase = 30;
constexpr int kReach = 14;  // columns beyond which two objects never meet a rule

int next_name() {
  static int count = 0;
  return ++count;
}

bool is_rail_net(const std::string& net) { return net == "VSS" || net == "VDD"; }

// A finger, or the VDDH tie (finger -1).
struct Object {
  int finger = -1;
  std::string id;
};

struct Place {
  Row row = Row::N0;
  int column = 0;
  bool drain_left = false;
};

struct Point {
  int column = 0, track = 0;
  bool operator<(const Point& o) const { return std::tie(column, track) < std::tie(o.column, o.track); }
};

// PROBES
// The drawing stage's own placement checks decide whether one object, or a
// pair, may stand where it is put. Pairs are probed in a wide cell, away from
// both edges, so their answer depends only on rows and column distance.
class Probe {
 public:
  Probe(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl, const std::vector<Object>& objects)
      : cell_(cell), fingers_(fingers), tmpl_(tmpl), objects_(objects) {}

  bool legal(const std::vector<std::pair<int, Place>>& placed, int sites) const {
    Solution probe;
    probe.cell = cell_.name;
    probe.sites = sites;
    probe.origin = "probe";
    for (const auto& [index, place] : placed) {
      const Object& object = objects_[index];
      if (object.finger < 0) probe.ties.push_back(PlacedTie{"VDDH", place.row, place.column, 0});
      else probe.fingers.push_back(PlacedFinger{object.id, place.row, place.column, place.drain_left, 0});
    }
    try {
      check_placement(cell_, fingers_, probe, tmpl_, true);
    } catch (const std::runtime_error&) {
      return false;
    }
    return true;
  }

  bool pair(int a, Place pa, int b, Place pb) const {
    int distance = pb.column - pa.column;
    auto key = std::make_tuple(a, b, static_cast<int>(pa.row), static_cast<int>(pb.row), distance, pa.drain_left,
                               pb.drain_left);
    auto found = cache_.find(key);
    if (found != cache_.end()) return found->second;
    pa.column = kProbeBase;
    pb.column = kProbeBase + distance;
    bool answer = legal({{a, pa}, {b, pb}}, kProbeWidth);
    cache_[key] = answer;
    return answer;
  }

 private:
  const Subckt& cell_;
  const std::vector<Finger>& fingers_;
  const Template& tmpl_;
  const std::vector<Object>& objects_;
  mutable std::map<std::tuple<int, int, int, int, int, bool, bool>, bool> cache_;
};

// One terminal of a routed net: a diffusion side, a gate or the tie. Each
// grid point it may cover lists the placement literals that put it there.
struct Terminal {
  std::string name;
  std::map<Point, std::vector<z3::expr>> at;
};

using Key = std::tuple<int, int, int>;  // net, column, track
using Node = std::tuple<int, int, int>;  // layer (0 Metal1, 1 Metal2), column, track

class Builder {
 public:
  Builder(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
          const std::vector<Object>& objects, const Probe& probe, int sites, z3::context& ctx,
          z3::solver& placement_solver, z3::solver& full_solver)
      : cell_(cell), fingers_(fingers), t_(tmpl), objects_(objects), probe_(probe), sites_(sites), ctx_(ctx),
        placement_solver_(placement_solver), full_solver_(full_solver) {}

  // Placement constraints go to both solvers, routing only to the full one.
  void add(const z3::expr& constraint) {
    full_solver_.add(constraint);
    if (placing_) placement_solver_.add(constraint);
  }

  void placement();
  void routing();
  const Solution* fixed_ = nullptr;
  Solution read(const z3::model& model) const;
  z3::expr blocking(const z3::model& model) const;
  z3::expr_vector chosen(const z3::model& model) const;
  void prune(const z3::model& model, std::set<Key>& m1, std::set<Key>& m2, std::set<Key>& vias) const;
  std::vector<z3::expr> wires() const;

 private:
  const Subckt& cell_;
  const std::vector<Finger>& fingers_;
  const Template& t_;
  const std::vector<Object>& objects_;
  const Probe& probe_;
  int sites_;
  z3::context& ctx_;
  z3::solver& placement_solver_;
  z3::solver& full_solver_;
  bool placing_ = true;

  std::vector<std::vector<std::pair<Place, z3::expr>>> places_;  // by object
  std::vector<std::string> nets_;                                  // routed nets
  std::map<Key, z3::expr> m1_edge_, m2_edge_, via_, strip_edge_, m1_used_, m2_used_, strip_at_;
  std::map<Point, z3::expr> strip_any_;
  std::map<Point, std::vector<z3::expr>> obstacles_;
  std::map<int, z3::expr> vddh_pin_;  // by column
  std::map<int, std::vector<std::pair<Point, z3::expr>>> access_;  // by net
  std::map<Key, std::vector<z3::expr>> gate_sources_;
  std::vector<std::vector<Terminal>> terminals_;  // by net

 public:
  // A net without its literal is left unrouted and draws no metal, so that
  // nets can be routed one at a time under assumptions.
  std::vector<z3::expr> active_;
  std::vector<z3::expr> edges_of(int net) const {
    std::vector<z3::expr> literals;
    for (const auto* edges : {&m1_edge_, &m2_edge_, &via_, &strip_edge_})
      for (auto& [key, literal] : *edges)
        if (std::get<0>(key) == net) literals.push_back(literal);
    return literals;
  }
  std::vector<int> net_order() const {
    std::vector<int> order(nets_.size());
    for (size_t i = 0; i < order.size(); ++i) order[i] = static_cast<int>(i);
    std::stable_sort(order.begin(), order.end(),
                     [&](int a, int b) { return terminals_[a].size() > terminals_[b].size(); });
    return order;
  }

 private:
  void flow(int net);

  z3::expr fresh(const char* stem) { return ctx_.bool_const((stem + std::to_string(next_name())).c_str()); }
  z3::expr any(const std::vector<z3::expr>& literals) {
    if (literals.empty()) return ctx_.bool_val(false);
    if (literals.size() == 1) return literals[0];
    z3::expr_vector vector(ctx_);
    for (const z3::expr& literal : literals) vector.push_back(literal);
    return z3::mk_or(vector);
  }
  // a new literal equal to the disjunction
  z3::expr defined(const char* stem, const std::vector<z3::expr>& literals) {
    if (literals.empty()) return ctx_.bool_val(false);
    if (literals.size() == 1) return literals[0];
    z3::expr name = fresh(stem);
    add(name == any(literals));
    return name;
  }
  void at_most_one(const std::vector<z3::expr>& literals);
  void exactly_one(const std::vector<z3::expr>& literals) {
    add(any(literals));
    at_most_one(literals);
  }
  z3::expr get(const std::map<Key, z3::expr>& variables, int net, int column, int track) const {
    auto found = variables.find({net, column, track});
    return found == variables.end() ? ctx_.bool_val(false) : found->second;
  }

  std::vector<Row> rows_of(const Object& object) const {
    if (object.finger < 0 || fingers_[object.finger].pmos) return {Row::P0, Row::P1};
    return {Row::N0, Row::N1};
  }
  bool thick_pmos(const Object& object) const {
    return object.finger < 0 || (fingers_[object.finger].pmos && fingers_[object.finger].thick);
  }
  bool usable(int track) const { return track > 0 && track < t_.tracks && !t_.blocked[track]; }
  int net_of(const std::string& name) const {
    auto found = std::find(nets_.begin(), nets_.end(), name);
    return found == nets_.end() ? -1 : static_cast<int>(found - nets_.begin());
  }

  void well_region();
  void hold(const Solution& fixed);
  std::vector<std::vector<Terminal>> terminals();

};

void Builder::at_most_one(const std::vector<z3::expr>& literals) {
  if (literals.size() <= 1) return;
  if (literals.size() <= 5) {
    for (size_t i = 0; i < literals.size(); ++i)
      for (size_t j = i + 1; j < literals.size(); ++j) add(!literals[i] || !literals[j]);
    return;
  }
  // sequential counter
  z3::expr seen = literals[0];
  for (size_t i = 1; i < literals.size(); ++i) {
    add(!literals[i] || !seen);
    if (i + 1 == literals.size()) break;
    z3::expr next = fresh("amo");
    add(!seen || next);
    add(!literals[i] || next);
    seen = next;
  }
}

// PLACEMENT
void Builder::placement() {
  places_.assign(objects_.size(), {});
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    bool finger = object.finger >= 0;
    int last = finger ? sites_ - 3 : sites_ - 1;
    std::vector<z3::expr> literals;
    for (Row row : rows_of(object)) {
      for (int column = 0; column <= last; ++column) {
        if (!probe_.legal({{static_cast<int>(index), Place{row, column, false}}}, sites_)) continue;
        for (bool drain_left : finger ? std::vector<bool>{false, true} : std::vector<bool>{false}) {
          z3::expr literal = fresh("place");
          places_[index].push_back({Place{row, column, drain_left}, literal});
          literals.push_back(literal);
        }
      }
    }
    if (literals.empty()) throw std::runtime_error(object.id + " fits nowhere in " + std::to_string(sites_) + " sites");
    exactly_one(literals);
  }
  if (fixed_) hold(*fixed_);

  // Pairs. Orientation matters only where two fingers may share a diffusion.
  for (size_t a = 0; a < objects_.size(); ++a) {
    for (size_t b = a + 1; b < objects_.size(); ++b) {
      std::map<std::tuple<int, int>, std::vector<std::pair<Place, z3::expr>>> at_a, at_b;
      for (auto& [place, literal] : places_[a]) at_a[{static_cast<int>(place.row), place.column}].push_back({place, literal});
      for (auto& [place, literal] : places_[b]) at_b[{static_cast<int>(place.row), place.column}].push_back({place, literal});
      for (auto& [key_a, list_a] : at_a) {
        for (auto& [key_b, list_b] : at_b) {
          int distance = std::get<1>(key_b) - std::get<1>(key_a);
          if (std::abs(distance) > kReach) continue;
          bool same_row = std::get<0>(key_a) == std::get<0>(key_b);
          bool sharing = same_row && std::abs(distance) == 2 && objects_[a].finger >= 0 && objects_[b].finger >= 0;
          if (!sharing) {
            if (probe_.pair(static_cast<int>(a), list_a[0].first, static_cast<int>(b), list_b[0].first)) continue;
            std::vector<z3::expr> first, second;
            for (auto& item : list_a) first.push_back(item.second);
            for (auto& item : list_b) second.push_back(item.second);
            add(!any(first) || !any(second));
            continue;
          }
          for (auto& [place_a, literal_a] : list_a)
            for (auto& [place_b, literal_b] : list_b)
              if (!probe_.pair(static_cast<int>(a), place_a, static_cast<int>(b), place_b))
                add(!literal_a || !literal_b);
        }
      }
    }
  }

  well_region();
}

void Builder::hold(const Solution& fixed) {
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    std::vector<z3::expr> matching;
    for (auto& [place, literal] : places_[index]) {
      if (object.finger < 0) {
        for (const PlacedTie& tie : fixed.ties)
          if (tie.row == place.row && tie.column == place.column) matching.push_back(literal);
      } else {
        for (const PlacedFinger& finger : fixed.fingers)
          if (finger.id == object.id && finger.row == place.row && finger.column == place.column &&
              finger.drain_left == place.drain_left)
            matching.push_back(literal);
      }
    }
    add(any(matching));
  }
}

// One VDDH tie serves the cell, so every thick PMOS shares one H well with
// it, and that well must be wide enough for the deck to generate nBuLay.
void Builder::well_region() {
  std::vector<std::vector<z3::expr>> covering(sites_);
  bool any_h = false;
  for (size_t index = 0; index < objects_.size(); ++index) {
    if (!thick_pmos(objects_[index])) continue;
    any_h = true;
    int span = objects_[index].finger < 0 ? 1 : 3;
    for (auto& [place, literal] : places_[index])
      for (int column = place.column; column < place.column + span; ++column) covering[column].push_back(literal);
  }
  if (!any_h) return;
  std::vector<z3::expr> covered;
  for (int column = 0; column < sites_; ++column) covered.push_back(defined("h", covering[column]));

  // wells from diffusion columns this far apart merge (NW.b)
  Nm reach = t_.cont / 2 + t_.cont_in_activ + t_.nwell_hv_p;
  int merge = 0;
  while (t_.site * (merge + 1) - reach * 2 < t_.nwell_space_same) ++merge;
  for (int left = 0; left < sites_; ++left) {
    for (int right = left + merge + 1; right < sites_; ++right) {
      std::vector<z3::expr> between;
      for (int column = left + 1; column < right; ++column) between.push_back(covered[column]);
      add(!covered[left] || !covered[right] || any(between));
    }
  }

  int span = 0;
  while (t_.site * span + reach * 2 < t_.h_nwell_min_width) ++span;
  for (int left = 0; left + span <= sites_ + span; ++left) {
    std::vector<z3::expr> outside;
    for (int column = 0; column < sites_; ++column)
      if (column < left || column > left + span - 1) outside.push_back(covered[column]);
    add(any(outside));
  }
}

// ROUTING
std::vector<std::vector<Terminal>> Builder::terminals() {
  std::map<std::string, std::vector<Terminal>> by_net;
  auto add_strip = [&](Terminal& terminal, int column, Strip strip, const z3::expr& literal) {
    for (int track = strip.first; track <= strip.last; ++track) terminal.at[{column, track}].push_back(literal);
  };

  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    if (object.finger < 0) {
      Terminal tie{"tie", {}};
      for (auto& [place, literal] : places_[index]) add_strip(tie, place.column, tie_strip(t_, place.row), literal);
      by_net["VDDH"].push_back(tie);
      continue;
    }
    const Finger& finger = fingers_[object.finger];
    Terminal drain{finger.id + ".d", {}}, source{finger.id + ".s", {}}, gate{finger.id + ".g", {}};
    for (auto& [place, literal] : places_[index]) {
      Strip strip = finger_strip(t_, finger, place.row);
      int drain_column = place.drain_left ? place.column : place.column + 2;
      int source_column = place.drain_left ? place.column + 2 : place.column;
      add_strip(drain, drain_column, strip, literal);
      add_strip(source, source_column, strip, literal);
      gate.at[{place.column + 1, gate_track(t_, finger, place.row)}].push_back(literal);
    }
    for (const Terminal* side : {&drain, &source}) {
      const std::string& net = side == &drain ? finger.drain : finger.source;
      if (!is_rail_net(net)) {
        by_net[net].push_back(*side);
        continue;
      }
      bool own_rail = finger.pmos ? net == "VDD" : net == "VSS";
      if (!own_rail) throw std::runtime_error(finger.id + ": " + net + " on a diffusion that has no rail of that net");
    }
    by_net[finger.gate].push_back(gate);
  }

  // rail diffusions and their runs to the rail are obstacles
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    if (object.finger < 0) continue;
    const Finger& finger = fingers_[object.finger];
    for (auto& [place, literal] : places_[index]) {
      Strip strip = finger_strip(t_, finger, place.row);
      for (bool drain_side : {true, false}) {
        const std::string& net = drain_side ? finger.drain : finger.source;
        int column = drain_side == place.drain_left ? place.column : place.column + 2;
        for (int track = strip.first; track <= strip.last; ++track) {
          if (is_rail_net(net)) obstacles_[{column, track}].push_back(literal);
        }
        if (!is_rail_net(net)) continue;
        int rail = finger.pmos ? t_.tracks / 2 : (row_is_upper(place.row) ? t_.tracks : 0);
        int step = rail > strip.last ? 1 : -1;
        for (int track = step > 0 ? strip.last + 1 : strip.first - 1; track != rail; track += step)
          if (usable(track)) obstacles_[{column, track}].push_back(literal);
      }
    }
  }

  for (auto& [net, list] : by_net) nets_.push_back(net);
  std::vector<std::vector<Terminal>> result;
  for (const std::string& net : nets_) result.push_back(by_net[net]);
  return result;
}

void Builder::routing() {
  placing_ = false;
  std::vector<std::vector<Terminal>> by_net = terminals();
  int count = static_cast<int>(nets_.size());
  for (int net = 0; net < count; ++net) active_.push_back(fresh("active"));

  // strips and gate contacts by net and point
  std::map<Key, std::vector<z3::expr>> strip_sources;
  std::map<Key, std::vector<z3::expr>>& gate_sources = gate_sources_;
  std::map<Point, std::vector<z3::expr>> any_strip;
  for (int net = 0; net < count; ++net) {
    for (const Terminal& terminal : by_net[net]) {
      bool gate = terminal.name.size() > 2 && terminal.name.substr(terminal.name.size() - 2) == ".g";
      for (auto& [point, literals] : terminal.at) {
        auto& target = gate ? gate_sources[{net, point.column, point.track}] : strip_sources[{net, point.column, point.track}];
        target.insert(target.end(), literals.begin(), literals.end());
        if (!gate) any_strip[point].insert(any_strip[point].end(), literals.begin(), literals.end());
      }
    }
  }
  for (auto& [point, literals] : obstacles_) {
    any_strip[point].insert(any_strip[point].end(), literals.begin(), literals.end());
  }

  // VARIABLES
  for (int net = 0; net < count; ++net) {
    for (int column = 0; column < sites_; ++column) {
      for (int track = 1; track < t_.tracks; ++track) {
        if (usable(track)) {
          if (column + 1 < sites_) m1_edge_.emplace(Key{net, column, track}, fresh("m1"));
          via_.emplace(Key{net, column, track}, fresh("via"));
          m1_used_.emplace(Key{net, column, track}, fresh("u1"));
          auto here = strip_sources.find({net, column, track});
          strip_at_.emplace(Key{net, column, track},
                            defined("strip", here == strip_sources.end() ? std::vector<z3::expr>{} : here->second));
        }
        if (track + 1 < t_.tracks) m2_edge_.emplace(Key{net, column, track}, fresh("m2"));
        m2_used_.emplace(Key{net, column, track}, fresh("u2"));
      }
      for (int track = 1; track + 1 < t_.tracks; ++track) {
        if (!usable(track) || !usable(track + 1)) continue;
        z3::expr edge = fresh("s1");
        add(!edge || get(strip_at_, net, column, track));
        add(!edge || get(strip_at_, net, column, track + 1));
        strip_edge_.emplace(Key{net, column, track}, edge);
      }
    }
  }

  // NODES
  for (int column = 0; column < sites_; ++column) {
    for (int track = 1; track < t_.tracks; ++track) {
      std::vector<z3::expr> m2_here;
      for (int net = 0; net < count; ++net) {
        z3::expr used2 = get(m2_used_, net, column, track);
        add(used2 == any({get(m2_edge_, net, column, track), get(m2_edge_, net, column, track - 1)}));
        m2_here.push_back(used2);
      }
      at_most_one(m2_here);

      // Metal2 ends of two nets need a free track between them
      if (track + 1 < t_.tracks)
        for (int net = 0; net < count; ++net)
          for (int other = 0; other < count; ++other)
            if (other != net) add(!get(m2_used_, net, column, track) || !get(m2_used_, other, column, track + 1));

      if (!usable(track)) continue;
      std::vector<z3::expr> m1_here;
      for (int net = 0; net < count; ++net) {
        std::vector<z3::expr> sources = {get(strip_at_, net, column, track), get(m1_edge_, net, column, track),
                                         get(m1_edge_, net, column - 1, track)};
        auto gates = gate_sources.find({net, column, track});
        if (gates != gate_sources.end()) {
          sources.insert(sources.end(), gates->second.begin(), gates->second.end());
          // a gate contact alone is below M1.d, so a wire must touch it
          for (const z3::expr& gate : gates->second)
            add(!active_[net] || !gate || get(m1_edge_, net, column, track) || get(m1_edge_, net, column - 1, track));
        }
        z3::expr used1 = get(m1_used_, net, column, track);
        add(used1 == any(sources));
        z3::expr via = get(via_, net, column, track);
        add(!via || used1);
        add(!via || get(m2_used_, net, column, track));
        m1_here.push_back(used1);
        auto blocked = obstacles_.find({column, track});
        if (blocked != obstacles_.end())
          for (const z3::expr& obstacle : blocked->second) add(!obstacle || !used1);
      }
      at_most_one(m1_here);
    }
  }

  // A via pad at a strip's end reaches within M1.b of a via on the next track.
  std::map<Point, z3::expr> via_any;
  for (int column = 0; column < sites_; ++column) {
    for (int track = 1; track < t_.tracks; ++track) {
      if (!usable(track)) continue;
      std::vector<z3::expr> vias;
      for (int net = 0; net < count; ++net) vias.push_back(get(via_, net, column, track));
      via_any.emplace(Point{column, track}, defined("va", vias));
      auto strips = any_strip.find({column, track});
      strip_any_.emplace(Point{column, track},
                         defined("sa", strips == any_strip.end() ? std::vector<z3::expr>{} : strips->second));
    }
    for (int track = 1; track + 1 < t_.tracks; ++track) {
      if (!usable(track) || !usable(track + 1)) continue;
      z3::expr both = via_any.at({column, track}) && via_any.at({column, track + 1});
      add(z3::implies(both, strip_any_.at({column, track}) == strip_any_.at({column, track + 1})));
    }
  }

  // VDDH pin: one column of Metal2 from track 2 to 16
  int vddh = net_of("VDDH");
  if (vddh >= 0) {
    std::vector<z3::expr> columns;
    for (int column = 0; column < sites_; ++column) {
      z3::expr pin = fresh("pin");
      for (int track = 2; track < t_.tracks - 2; ++track) add(!pin || get(m2_edge_, vddh, column, track));
      vddh_pin_.emplace(column, pin);
      columns.push_back(pin);
    }
    add(!active_[vddh] || any(columns));
  }

  // pin access: a point of the pin's Metal1 with Metal2 free around it
  for (const std::string& port : cell_.ports) {
    if (port == "VDD" || port == "VSS" || port == "VDDH") continue;
    int net = net_of(port);
    if (net < 0) throw std::runtime_error("port " + port + " reaches no device");
    std::vector<z3::expr> access;
    for (int column = 0; column < sites_; ++column) {
      for (int track = 1; track < t_.tracks; ++track) {
        if (!usable(track)) continue;
        // on a strip or gate contact, or one wire pitch from one, so never on a loose loop
        auto terminal_at = [&](int where) {
          std::vector<z3::expr> here = {get(strip_at_, net, where, track)};
          auto gates = gate_sources.find({net, where, track});
          if (gates != gate_sources.end()) here.insert(here.end(), gates->second.begin(), gates->second.end());
          return any(here);
        };
        z3::expr point = fresh("acc");
        add(!point || terminal_at(column) || (terminal_at(column - 1) && get(m1_edge_, net, column - 1, track)) ||
                    (terminal_at(column + 1) && get(m1_edge_, net, column, track)));
        for (int other = 0; other < count; ++other) {
          if (other == net) continue;
          for (int near = track - 1; near <= track + 1; ++near) add(!point || !get(m2_used_, other, column, near));
        }
        access.push_back(point);
        access_[net].push_back({Point{column, track}, point});
      }
    }
    add(!active_[net] || any(access));
  }

  terminals_ = by_net;
  for (int net = 0; net < count; ++net) flow(net);
}

bool value(const z3::model& model, const z3::expr& literal) { return model.eval(literal, true).is_true(); }


// One path from the net's first terminal to each other terminal, as a
// Boolean flow over directed arcs, and no wire off the paths.
void Builder::flow(int net) {
  const std::vector<Terminal>& terminals = terminals_[net];
  bool pin = net == net_of("VDDH");
  int sinks = static_cast<int>(terminals.size()) - 1 + (pin ? 1 : 0);
  if (sinks <= 0) return;

  std::map<std::tuple<int, int, int>, std::vector<z3::expr>> on_edge;  // kind, column, track
  std::map<Point, z3::expr> root_at;
  for (auto& [point, literals] : terminals[0].at) root_at.emplace(point, defined("at", literals));

  for (int sink = 1; sink <= sinks; ++sink) {
    std::map<Node, std::vector<z3::expr>> in, out;
    auto arc = [&](int kind, int column, int track, Node from, Node to, const z3::expr& edge) {
      z3::expr literal = fresh("f");
      add(!literal || edge);
      out[from].push_back(literal);
      in[to].push_back(literal);
      if (kind >= 0) on_edge[{kind, column, track}].push_back(literal);
    };

    for (int column = 0; column < sites_; ++column) {
      for (int track = 1; track < t_.tracks; ++track) {
        if (usable(track)) {
          if (column + 1 < sites_) {
            z3::expr edge = get(m1_edge_, net, column, track);
            arc(0, column, track, {0, column, track}, {0, column + 1, track}, edge);
            arc(0, column, track, {0, column + 1, track}, {0, column, track}, edge);
          }
          z3::expr via = get(via_, net, column, track);
          arc(2, column, track, {0, column, track}, {1, column, track}, via);
          arc(2, column, track, {1, column, track}, {0, column, track}, via);
          if (track + 1 < t_.tracks && usable(track + 1)) {
            z3::expr strip = get(strip_edge_, net, column, track);
            arc(3, column, track, {0, column, track}, {0, column, track + 1}, strip);
            arc(3, column, track, {0, column, track + 1}, {0, column, track}, strip);
          }
        }
        if (track + 1 < t_.tracks) {
          z3::expr edge = get(m2_edge_, net, column, track);
          arc(1, column, track, {1, column, track}, {1, column, track + 1}, edge);
          arc(1, column, track, {1, column, track + 1}, {1, column, track}, edge);
        }
      }
    }

    // source and sink
    Node source{2, 0, 0}, target{3, 0, 0};
    for (auto& [point, at] : root_at) arc(-1, 0, 0, source, {0, point.column, point.track}, at);
    if (sink < static_cast<int>(terminals.size())) {
      for (auto& [point, literals] : terminals[sink].at)
        arc(-1, 0, 0, {0, point.column, point.track}, target, any(literals));
    } else {
      for (auto& [column, pin_literal] : vddh_pin_) arc(-1, 0, 0, {1, column, t_.tracks / 2}, target, pin_literal);
    }
    at_most_one(out[source]);
    at_most_one(in[target]);
    add(!active_[net] || any(out[source]));
    add(!active_[net] || any(in[target]));

    std::set<Node> nodes;
    for (auto& [node, list] : in) nodes.insert(node);
    for (auto& [node, list] : out) nodes.insert(node);
    for (const Node& node : nodes) {
      if (node == source || node == target) continue;
      at_most_one(in[node]);
      at_most_one(out[node]);
      add(any(in[node]) == any(out[node]));
    }
  }

  // A Metal1 stub at a gate contact may lie off the paths, since M1.d asks
  // for it even where the path ends on the contact.
  auto gate_at = [&](int column, int track) {
    auto found = gate_sources_.find({net, column, track});
    return found == gate_sources_.end() ? std::vector<z3::expr>{} : found->second;
  };
  int kind = 0;
  for (const auto* edges : {&m1_edge_, &m2_edge_, &via_, &strip_edge_}) {
    for (auto& [key, edge] : *edges) {
      if (std::get<0>(key) != net) continue;
      auto [owner, column, track] = key;
      auto found = on_edge.find({kind, column, track});
      std::vector<z3::expr> reasons = found == on_edge.end() ? std::vector<z3::expr>{} : found->second;
      if (kind == 0) {
        for (int end : {column, column + 1})
          for (const z3::expr& gate : gate_at(end, track)) reasons.push_back(gate);
      }
      add(!edge || any(reasons));
      add(!edge || active_[net]);
    }
    ++kind;
  }
}

// READING A MODEL

Solution Builder::read(const z3::model& model) const {
  Solution solution;
  solution.cell = cell_.name;
  solution.sites = sites_;
  solution.origin = "solver";
  std::string wells(sites_, 'G');
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    for (auto& [place, literal] : places_[index]) {
      if (!value(model, literal)) continue;
      if (object.finger < 0) {
        solution.ties.push_back(PlacedTie{"VDDH", place.row, place.column, 0});
        wells[place.column] = 'H';
      } else {
        solution.fingers.push_back(PlacedFinger{object.id, place.row, place.column, place.drain_left, 0});
        const Finger& finger = fingers_[object.finger];
        for (int column = place.column; column < place.column + 3; ++column) {
          if (finger.pmos && finger.thick) wells[column] = 'H';
          else if (!finger.thick && wells[column] == 'G') wells[column] = 'L';
        }
      }
    }
  }
  solution.wells = wells;
  for (const std::string& port : cell_.ports)
    if (port != "VDD" && port != "VSS" && port != "VDDH") solution.pins.push_back(port);

  std::set<Key> m1, m2, vias;
  for (auto& [key, literal] : m1_edge_)
    if (value(model, literal)) m1.insert(key);
  for (auto& [key, literal] : m2_edge_)
    if (value(model, literal)) m2.insert(key);
  for (auto& [key, literal] : via_)
    if (value(model, literal)) vias.insert(key);
  prune(model, m1, m2, vias);

  // Metal2 of one net on neighbouring tracks is joined, which fills the notch.
  for (int net = 0; net < static_cast<int>(nets_.size()); ++net) {
    for (int column = 0; column < sites_; ++column) {
      auto used = [&](int track) { return m2.count({net, column, track - 1}) || m2.count({net, column, track}); };
      for (int track = 1; track + 1 < t_.tracks; ++track)
        if (!m2.count({net, column, track}) && used(track) && used(track + 1)) m2.insert({net, column, track});
    }
  }
  for (const std::string& port : cell_.ports) {
    if (port == "VDD" || port == "VSS" || port == "VDDH") continue;
    int net = net_of(port);
    bool reachable = false;
    for (int column = 0; column < sites_ && !reachable; ++column) {
      for (int track = 1; track < t_.tracks && !reachable; ++track) {
        if (!usable(track)) continue;
        bool own = m1.count({net, column, track}) || m1.count({net, column - 1, track}) ||
                   value(model, get(strip_at_, net, column, track));
        auto gates = gate_sources_.find({net, column, track});
        if (gates != gate_sources_.end())
          for (const z3::expr& gate : gates->second) own = own || value(model, gate);
        if (!own) continue;
        bool clear = true;
        for (int other = 0; other < static_cast<int>(nets_.size()); ++other)
          for (int near = track - 1; near <= track + 1; ++near)
            if (other != net && (m2.count({other, column, near}) || m2.count({other, column, near - 1}))) clear = false;
        reachable = clear;
      }
    }
    if (!reachable) throw std::runtime_error("solver: pin " + port + " has no access point once loose wires are dropped");
  }

  for (int net = 0; net < static_cast<int>(nets_.size()); ++net) {
    for (int track = 1; track < t_.tracks; ++track) {
      int start = -1;
      for (int column = 0; column <= sites_; ++column) {
        bool on = column < sites_ && m1.count({net, column, track});
        if (on && start < 0) start = column;
        if (!on && start >= 0) {
          solution.metal1.push_back(Metal1Run{nets_[net], track, start, column, 0});
          start = -1;
        }
      }
    }
    for (int column = 0; column < sites_; ++column) {
      int start = -1;
      for (int track = 1; track <= t_.tracks; ++track) {
        bool on = track < t_.tracks && m2.count({net, column, track});
        if (on && start < 0) start = track;
        if (!on && start >= 0) {
          solution.metal2.push_back(Metal2Run{nets_[net], column, start, track, 0});
          start = -1;
        }
      }
      for (int track = 1; track < t_.tracks; ++track)
        if (vias.count({net, column, track})) solution.vias.push_back(Via{nets_[net], column, track, 0});
    }
  }
  return solution;
}

z3::expr_vector Builder::chosen(const z3::model& model) const {
  z3::expr_vector vector(ctx_);
  for (const auto& list : places_)
    for (auto& [place, literal] : list)
      if (value(model, literal)) vector.push_back(literal);
  return vector;
}

std::vector<z3::expr> Builder::wires() const {
  std::vector<z3::expr> literals;
  for (const auto* edges : {&m1_edge_, &m2_edge_, &via_})
    for (auto& [key, literal] : *edges) literals.push_back(literal);
  return literals;
}

int drawn_wires(const Solution& solution) {
  int count = static_cast<int>(solution.vias.size());
  for (const Metal1Run& run : solution.metal1) count += run.to - run.from;
  for (const Metal2Run& run : solution.metal2) count += run.to - run.from;
  return count;
}

int count_true(const z3::model& model, const std::vector<z3::expr>& literals) {
  int count = 0;
  for (const z3::expr& literal : literals) count += value(model, literal) ? 1 : 0;
  return count;
}

// A flow may carry loops and detours that join nothing. Wires that end
// nowhere, and pieces that hold no terminal, are dropped; terminals, gate
// stubs and the VDDH column stay. Pin access is checked again afterwards.
void Builder::prune(const z3::model& model, std::set<Key>& m1, std::set<Key>& m2, std::set<Key>& vias) const {
  using Edge = std::pair<Node, Node>;
  for (int net = 0; net < static_cast<int>(nets_.size()); ++net) {
    std::set<Node> kept;
    for (const Terminal& terminal : terminals_[net])
      for (auto& [point, literals] : terminal.at)
        if (std::any_of(literals.begin(), literals.end(), [&](const z3::expr& l) { return value(model, l); }))
          kept.insert(Node{0, point.column, point.track});
    for (auto& [key, literals] : gate_sources_) {
      if (std::get<0>(key) != net) continue;
      if (!std::any_of(literals.begin(), literals.end(), [&](const z3::expr& l) { return value(model, l); })) continue;
      auto [owner, column, track] = key;
      for (int side : {column - 1, column + 1})
        if (m1.count({net, std::min(side, column), track})) {
          kept.insert(Node{0, side, track});
          break;
        }
    }
    if (net == net_of("VDDH"))
      for (auto& [column, pin] : vddh_pin_)
        if (value(model, pin))
          for (int track = 2; track <= t_.tracks - 2; ++track) kept.insert(Node{1, column, track});
    auto access = access_.find(net);
    if (access != access_.end())
      for (auto& [point, literal] : access->second)
        if (value(model, literal)) {
          kept.insert(Node{0, point.column, point.track});
          break;
        }

    std::map<Edge, std::pair<std::set<Key>*, Key>> edges;
    for (const Key& key : m1)
      if (std::get<0>(key) == net)
        edges[{Node{0, std::get<1>(key), std::get<2>(key)}, Node{0, std::get<1>(key) + 1, std::get<2>(key)}}] = {&m1, key};
    for (const Key& key : m2)
      if (std::get<0>(key) == net)
        edges[{Node{1, std::get<1>(key), std::get<2>(key)}, Node{1, std::get<1>(key), std::get<2>(key) + 1}}] = {&m2, key};
    for (const Key& key : vias)
      if (std::get<0>(key) == net)
        edges[{Node{0, std::get<1>(key), std::get<2>(key)}, Node{1, std::get<1>(key), std::get<2>(key)}}] = {&vias, key};
    // strips join their points without a wire
    std::vector<Edge> fixed;
    for (auto& [key, literal] : strip_at_) {
      auto [owner, column, track] = key;
      if (owner == net && value(model, literal) && value(model, get(strip_at_, net, column, track + 1)))
        fixed.push_back({Node{0, column, track}, Node{0, column, track + 1}});
    }

    // dangling ends
    bool changed = true;
    while (changed) {
      changed = false;
      std::map<Node, int> degree;
      for (auto& [edge, where] : edges) {
        ++degree[edge.first];
        ++degree[edge.second];
      }
      for (const Edge& edge : fixed) {
        ++degree[edge.first];
        ++degree[edge.second];
      }
      for (auto it = edges.begin(); it != edges.end();) {
        bool loose = (degree[it->first.first] == 1 && !kept.count(it->first.first)) ||
                     (degree[it->first.second] == 1 && !kept.count(it->first.second));
        if (loose) {
          it->second.first->erase(it->second.second);
          it = edges.erase(it);
          changed = true;
        } else {
          ++it;
        }
      }
    }

    // pieces with nothing kept
    std::map<Node, Node> parent;
    std::function<Node(Node)> find = [&](Node node) {
      auto found = parent.find(node);
      if (found == parent.end() || found->second == node) return node;
      return parent[node] = find(found->second);
    };
    auto join = [&](Node a, Node b) { parent[find(a)] = find(b); };
    for (auto& [edge, where] : edges) join(edge.first, edge.second);
    for (const Edge& edge : fixed) join(edge.first, edge.second);
    std::set<Node> anchored;
    for (const Node& node : kept) anchored.insert(find(node));
    for (auto& [edge, where] : edges)
      if (!anchored.count(find(edge.first))) where.first->erase(where.second);
  }
}

z3::expr Builder::blocking(const z3::model& model) const {
  std::vector<z3::expr> literals;
  for (const auto& list : places_)
    for (auto& [place, literal] : list)
      if (value(model, literal)) literals.push_back(!literal);
  z3::expr_vector vector(ctx_);
  for (const z3::expr& literal : literals) vector.push_back(literal);
  return z3::mk_or(vector);
}

// SEARCH
int lower_bound(const std::vector<Finger>& fingers) {
  int nmos = 0, pmos = 0;
  for (const Finger& finger : fingers) (finger.pmos ? pmos : nmos)++;
  int per_row = std::max((nmos + 1) / 2, (pmos + 1) / 2);
  return std::max(3, 2 * per_row + 1);
}

double statistic(const z3::solver& solver, const char* name) {
  z3::stats stats = solver.statistics();
  for (unsigned i = 0; i < stats.size(); ++i) {
    if (stats.key(i) != name) continue;
    return stats.is_uint(i) ? static_cast<double>(stats.uint_value(i)) : stats.double_value(i);
  }
  return 0.0;
}

}  // namespace

SolveResult solve(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
                  const SolveOptions& options) {
  std::vector<Object> objects;
  bool thick_pmos = false;
  for (size_t index = 0; index < fingers.size(); ++index) {
    objects.push_back(Object{static_cast<int>(index), fingers[index].id});
    thick_pmos = thick_pmos || (fingers[index].pmos && fingers[index].thick);
  }
  if (thick_pmos) objects.push_back(Object{-1, "tie"});
  Probe probe(cell, fingers, tmpl, objects);

  z3::set_param("sat.random_seed", static_cast<int>(options.seed));
  z3::set_param("smt.random_seed", static_cast<int>(options.seed));
  z3::set_param("sat.threads", 1);

  SolveResult result;
  result.lower_bound = lower_bound(fingers);
  for (int sites = result.lower_bound; sites <= options.max_sites; ++sites) {
    z3::context ctx;
    z3::params params(ctx);
    params.set("rlimit", static_cast<unsigned>(std::min<uint64_t>(options.step_limit, 4000000000u)));
    params.set("random_seed", options.seed);
    z3::solver placement(ctx, "QF_FD"), full(ctx, "QF_FD");
    placement.set(params);
    full.set(params);

    Builder builder(cell, fingers, tmpl, objects, probe, sites, ctx, placement, full);
    builder.fixed_ = options.fixed;
    Check placed{sites, "placement", "", 0, 0.0, 0.0, 0, 0};
    Check routed{sites, "full", "", 0, 0.0, 0.0, 0, 0};
    try {
      builder.placement();
    } catch (const std::runtime_error&) {
      placed.answer = "unsat";  // an object fits nowhere in this width
      result.checks.push_back(placed);
      continue;
    }

    // z3 counts steps for the whole context, so each run adds its difference.
    double counted = 0.0;
    auto quiet = [&](z3::solver& solver, Check& check, const z3::expr_vector* assumptions) {
      auto begin = std::chrono::steady_clock::now();
      z3::check_result answer = assumptions ? solver.check(*assumptions) : solver.check();
      check.seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
      double now = statistic(solver, "rlimit count");
      check.steps += static_cast<uint64_t>(now >= counted ? now - counted : now);
      counted = now;
      check.memory_mb = std::max(check.memory_mb, statistic(solver, "max memory"));
      ++check.runs;
      return answer;
    };
    // a check that must decide
    auto run = [&](z3::solver& solver, Check& check, const z3::expr_vector* assumptions) {
      z3::check_result answer = quiet(solver, check, assumptions);
      if (answer == z3::unknown) {
        check.answer = "unknown";
        result.checks.push_back(check);
        throw std::runtime_error(cell.name + ": " + check.model + " check at " + std::to_string(sites) +
                                 " sites undecided (" + solver.reason_unknown() + ")");
      }
      return answer;
    };

    bool routing_built = false;
    bool accepted = false;
    bool exact = false;  // set-aside placements are offered again, and every check must decide
    z3::expr aside = ctx.bool_const("aside");
    z3::expr_vector with_aside(ctx);
    with_aside.push_back(aside);
    auto limit = [&](z3::solver& solver, uint64_t steps) {
      z3::params limited(ctx);
      limited.set("rlimit", static_cast<unsigned>(std::min<uint64_t>(steps, 4000000000u)));
      limited.set("random_seed", options.seed);
      solver.set(limited);
    };

    // Nets are routed one at a time, each with the nets before it held. A net
    // that cannot be added is routed again together with every net before it,
    // all free, and the whole routing is then confirmed in the full model.
    auto route_in_turn = [&](const z3::expr_vector& chosen) -> std::optional<z3::model> {
      std::vector<int> order = builder.net_order();
      limit(full, options.route_steps ? options.route_steps : options.step_limit);
      std::map<int, std::vector<z3::expr>> held;
      auto attempt = [&](const std::set<int>& free) {
        z3::expr_vector assumptions(ctx);
        for (unsigned i = 0; i < chosen.size(); ++i) assumptions.push_back(chosen[i]);
        for (int other : order) {
          bool on = held.count(other) || free.count(other);
          assumptions.push_back(on ? builder.active_[other] : !builder.active_[other]);
        }
        for (auto& [other, literals] : held)
          if (!free.count(other))
            for (const z3::expr& literal : literals) assumptions.push_back(literal);
        return quiet(full, routed, &assumptions);
      };
      auto hold = [&](const std::set<int>& nets) {
        z3::model model = full.get_model();
        for (int net : nets) {
          std::vector<z3::expr>& fixed = held[net];
          fixed.clear();
          for (const z3::expr& edge : builder.edges_of(net)) fixed.push_back(value(model, edge) ? edge : !edge);
        }
      };

      for (int net : order) {
        z3::check_result step = attempt({net});
        if (step == z3::sat) {
          hold({net});
          continue;
        }
        std::set<int> together{net};
        for (auto& [other, literals] : held) together.insert(other);
        step = attempt(together);
        if (step != z3::sat) return std::nullopt;
        hold(together);
      }

      z3::expr_vector assumptions(ctx);
      for (unsigned i = 0; i < chosen.size(); ++i) assumptions.push_back(chosen[i]);
      for (const z3::expr& on : builder.active_) assumptions.push_back(on);
      for (auto& [net, literals] : held)
        for (const z3::expr& literal : literals) assumptions.push_back(literal);
      if (quiet(full, routed, &assumptions) == z3::sat) return full.get_model();
      return std::nullopt;
    };

    while (true) {
      z3::check_result offered_answer = exact ? run(placement, placed, nullptr) : run(placement, placed, &with_aside);
      if (offered_answer == z3::unsat) {
        if (!exact && routed.aside > 0) {
          exact = true;  // the set-aside placements still need a decision
          continue;
        }
        placed.answer = "unsat";
        break;
      }
      placed.answer = "sat";
      if (!routing_built) {
        builder.routing();
        routing_built = true;
      }
      if (routed.placements >= options.max_placements)
        throw std::runtime_error(cell.name + ": more than " + std::to_string(options.max_placements) +
                                 " placements tried at " + std::to_string(sites) + " sites");
      ++routed.placements;
      z3::model offered = placement.get_model();
      z3::expr_vector chosen = builder.chosen(offered);
      z3::expr_vector every_net(ctx);
      for (unsigned i = 0; i < chosen.size(); ++i) every_net.push_back(chosen[i]);
      for (const z3::expr& on : builder.active_) every_net.push_back(on);

      std::optional<z3::model> found;
      found = route_in_turn(chosen);
      if (!found) {
        // A short check may still prove the placement unroutable; past its
        // limit the placement is set aside until no other is left.
        limit(full, exact ? options.step_limit : options.step_limit / 10);
        z3::check_result answer = exact ? run(full, routed, &every_net) : quiet(full, routed, &every_net);
        if (answer == z3::unsat) {
          routed.answer = "unsat";
          z3::expr_vector core = full.unsat_core();
          z3::expr_vector negated(ctx);
          for (unsigned i = 0; i < core.size(); ++i)
            if (!z3::eq(core[i], aside)) negated.push_back(!core[i]);
          // The core may name the net literals; the cut keeps only the placement's part.
          z3::expr_vector cut_literals(ctx);
          for (unsigned i = 0; i < negated.size(); ++i) {
            bool net_literal = false;
            for (const z3::expr& on : builder.active_) net_literal = net_literal || z3::eq(negated[i], !on);
            if (!net_literal) cut_literals.push_back(negated[i]);
          }
          z3::expr cut = cut_literals.empty() ? ctx.bool_val(false) : z3::mk_or(cut_literals);
          placement.add(cut);
          full.add(cut);
          ++routed.cores;
          std::clog << "cellgen: " << cell.name << " " << sites << " sites, placement " << routed.placements
                    << " has no routing, cut by a core of " << cut_literals.size() << " literals\n";
          continue;
        }
        if (answer == z3::unknown) {
          z3::expr_vector negated(ctx);
          for (unsigned i = 0; i < chosen.size(); ++i) negated.push_back(!chosen[i]);
          placement.add(!aside || z3::mk_or(negated));
          ++routed.aside;
          std::clog << "cellgen: " << cell.name << " " << sites << " sites, placement " << routed.placements
                    << " set aside, its routing undecided within the short limit\n";
          continue;
        }
        found = full.get_model();
      }
      routed.answer = "sat";

      // The drawing stage judges the whole placement; a refused one is cut.
      z3::model model = *found;
      Solution solution = builder.read(model);
      try {
        check_placement(cell, fingers, solution, tmpl);
      } catch (const std::runtime_error&) {
        if (++routed.refused > options.max_refused)
          throw std::runtime_error(cell.name + ": more than " + std::to_string(options.max_refused) +
                                   " placements refused by the drawing stage at " + std::to_string(sites) + " sites");
        placement.add(builder.blocking(model));
        full.add(builder.blocking(model));
        continue;
      }
      draw(cell, fingers, solution, tmpl);
      result.solution = solution;
      accepted = true;

      // TIDY
      // With the placement kept, each net's wiring is shortened in turn by a
      // binary search on its length, the other nets held as they are. This is
      // not part of the proof: a check that runs out of steps ends that net's
      // search and the shortest drawn wiring stands.
      std::vector<z3::expr> wires = builder.wires();
      result.wires_before = count_true(model, wires);
      result.wires_drawn = drawn_wires(result.solution);
      limit(full, options.tidy_steps);
      z3::model current = model;
      for (int net : builder.net_order()) {
        std::vector<z3::expr> own = builder.edges_of(net);
        z3::expr_vector own_vector(ctx);
        for (const z3::expr& edge : own) own_vector.push_back(edge);
        int low = 0, high = count_true(current, own) - 1;
        for (int tries = 0; low <= high && tries < options.tidy_checks; ++tries) {
          int bound = (low + high) / 2;
          z3::expr_vector assumptions(ctx);
          for (unsigned i = 0; i < chosen.size(); ++i) assumptions.push_back(chosen[i]);
          for (const z3::expr& on : builder.active_) assumptions.push_back(on);
          for (int other : builder.net_order())
            if (other != net)
              for (const z3::expr& edge : builder.edges_of(other))
                assumptions.push_back(value(current, edge) ? edge : !edge);
          full.push();
          full.add(z3::atmost(own_vector, static_cast<unsigned>(bound)));
          auto begin = std::chrono::steady_clock::now();
          z3::check_result tidy = full.check(assumptions);
          result.tidy_seconds += std::chrono::duration<double>(std::chrono::steady_clock::now() - begin).count();
          ++result.tidy_checks;
          if (tidy == z3::sat) {
            z3::model shorter = full.get_model();
            Solution candidate = builder.read(shorter);
            draw(cell, fingers, candidate, tmpl);
            result.solution = candidate;
            result.wires_drawn = drawn_wires(candidate);
            current = shorter;
            high = count_true(current, own) - 1;
          } else if (tidy == z3::unsat) {
            low = bound + 1;
          }
          full.pop();
          if (tidy == z3::unknown) break;
        }
      }
      result.wires = count_true(current, wires);
      break;
    }

    for (Check* check : {&placed, &routed}) {
      if (check->runs == 0) continue;
      result.checks.push_back(*check);
      std::clog << "cellgen: " << cell.name << " " << sites << " sites, " << check->model << ": " << check->answer
                << " after " << check->runs << " runs, " << check->steps << " steps, " << check->seconds << " s\n";
    }
    if (accepted) return result;
  }
  throw std::runtime_error(cell.name + ": no solution up to " + std::to_string(options.max_sites) + " sites");
}

std::string solution_text(const Solution& solution, const std::string& header) {
  std::ostringstream out;
  out << header;
  out << "cell " << solution.cell << "\n";
  out << "sites " << solution.sites << "\n";
  if (!solution.wells.empty()) out << "wells " << solution.wells << "\n";
  if (!solution.pins.empty()) {
    out << "pins";
    for (const std::string& pin : solution.pins) out << " " << pin;
    out << "\n";
  }
  for (const auto& [device, count] : solution.folds) out << "fold " << device << " " << count << "\n";
  out << "\n";
  for (const PlacedFinger& finger : solution.fingers)
    out << "finger " << finger.id << " " << row_name(finger.row) << " " << finger.column << " "
        << (finger.drain_left ? "drain" : "source") << "\n";
  for (const PlacedTie& tie : solution.ties) out << "tie " << tie.net << " " << row_name(tie.row) << " " << tie.column << "\n";
  out << "\n";
  for (const Metal1Run& run : solution.metal1) out << "m1 " << run.net << " " << run.track << " " << run.from << " " << run.to << "\n";
  for (const Metal2Run& run : solution.metal2) out << "m2 " << run.net << " " << run.column << " " << run.from << " " << run.to << "\n";
  for (const Via& via : solution.vias) out << "via " << via.net << " " << via.column << " " << via.track << "\n";
  return out.str();
}

}  // namespace cellgen
