#include "cellgen/model.h"

#include <algorithm>
#include <cmath>
#include <functional>
#include <optional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

#include "cellgen/geometry.h"
#include "cellgen/router.h"

namespace cellgen {

namespace {

constexpr int kProbeWidth = 64;
constexpr int kProbeBase = 30;
constexpr int kReach = 14;  // columns beyond which two one-gate objects never meet a rule

bool is_rail_net(const std::string& net) { return net == "VSS" || net == "VDD"; }
bool rail_tied(const Finger& finger, const std::string& net) { return finger.pmos ? net == "VDD" : net == "VSS"; }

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
  std::map<Point, std::vector<Lit>> at;
};

using Key = std::tuple<int, int, int>;  // net, column, track
using Node = std::tuple<int, int, int>;  // layer (0 Metal1, 1 Metal2), column, track

bool value(const std::vector<int64_t>& values, Lit literal) { return (values[literal.var()] == 1) == (literal.code >= 0); }

class Builder {
 public:
  Builder(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
          const std::vector<Object>& objects, const Probe& probe, int sites, BoolModel& model)
      : cell_(cell), fingers_(fingers), t_(tmpl), objects_(objects), probe_(probe), sites_(sites), m_(model) {}

  void placement();
  void routing();
  const Solution* fixed_ = nullptr;
  RoutingEncoding encoding_ = RoutingEncoding::IntegerFlow;
  Solution placed(const std::vector<int64_t>& values) const;
  Solution read(const std::vector<int64_t>& values) const;
  std::vector<Lit> chosen(const std::vector<int64_t>& values) const;
  void prune(const std::vector<int64_t>& values, std::set<Key>& m1, std::set<Key>& m2, std::set<Key>& vias) const;
  std::vector<Lit> wires() const;
  std::vector<int64_t> hint(const Solution& routing) const;
  std::optional<Solution> routed(const std::vector<int64_t>& placement, int* rounds) const;

 private:
  const Subckt& cell_;
  const std::vector<Finger>& fingers_;
  const Template& t_;
  const std::vector<Object>& objects_;
  const Probe& probe_;
  int sites_;
  BoolModel& m_;

  std::vector<std::vector<std::pair<Place, Lit>>> places_;  // by object
  std::vector<std::string> nets_;                            // routed nets
  std::map<Key, Lit> m1_edge_, m2_edge_, via_, strip_edge_, m1_used_, m2_used_, strip_at_;
  std::map<Point, Lit> strip_any_;
  std::map<Point, std::vector<Lit>> obstacles_;
  std::map<int, Lit> vddh_pin_;  // by column
  std::map<int, std::vector<std::pair<Point, Lit>>> access_;  // by net
  std::map<Key, std::vector<Lit>> gate_sources_;
  std::vector<std::vector<Terminal>> terminals_;  // by net
  std::map<int, Lit> strap_;                      // VSS strap, by column
  std::map<int, Lit> rail_via_;                   // a routed VDD's Via1 onto the middle rail, by column

  // CONTACT STRIPS
  struct Side {  // a finger's diffusion as one placement puts it in a slot
    Lit placed;
    std::string net;
    Strip eligible;
    int required = -1;  // rail-side track of a supply strip
    int away = -1;      // track a lone contact's Metal1 may lengthen to
    bool rail = false;  // runs to its rail
    std::string terminal;
  };
  struct Slot {  // one diffusion column of one row
    Row row = Row::N0;
    int column = 0;
    std::vector<Side> sides;
    Lit present;
    std::map<int, Lit> contact;  // by track
    Lit lengthen;                // the lone contact's Metal1 reaches its away track
    std::map<int, Lit> point;    // the strip's Metal1, by track
    std::map<std::string, Lit> net;
  };
  std::map<std::pair<int, int>, Slot> slots_;  // by row and column
  std::map<std::string, std::map<Point, std::vector<Lit>>> side_points_;  // by terminal name
  std::map<std::string, std::map<Point, std::vector<Lit>>> rail_points_;  // by rail net
  void strips();
  void strip_wires();
  void default_strips(std::vector<int64_t>& values) const;
  std::map<int, std::vector<Lit>> contact_tracks(const Slot& slot, const std::vector<int64_t>* values) const;

  // The flow's variables, kept for the hint
  struct FlowVariables {
    std::map<std::tuple<int, int, int>, std::pair<Lit, Lit>> carried;  // kind, column, track: forward, backward
    std::map<Point, Lit> supplied;                                      // at the first terminal's points
    std::map<Point, Lit> strap_supplied;                                // VSS, on Metal2 of the strap
    struct Unit {
      Node node;
      Lit at, unit;  // the terminal is at the point, and the unit leaves there
    };
    std::vector<std::vector<Unit>> units;  // of each sink
  };
  std::map<int, FlowVariables> flows_;  // by net

  void path_flow(int net);
  void integer_flow(int net);

  Lit get(const std::map<Key, Lit>& variables, int net, int column, int track) const {
    auto found = variables.find({net, column, track});
    return found == variables.end() ? m_.never() : found->second;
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
  void symmetry();
  std::vector<std::vector<Terminal>> terminals();
};

// PLACEMENT
void Builder::placement() {
  m_.set_phase(Phase::Placement);
  places_.assign(objects_.size(), {});
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    bool finger = object.finger >= 0;
    int last = finger ? sites_ - finger_columns(t_, fingers_[object.finger]) : sites_ - 1;
    std::vector<Lit> literals;
    for (Row row : rows_of(object)) {
      for (int column = 0; column <= last; ++column) {
        if (!probe_.legal({{static_cast<int>(index), Place{row, column, false}}}, sites_)) continue;
        for (bool drain_left : finger ? std::vector<bool>{false, true} : std::vector<bool>{false}) {
          Lit literal = m_.variable();
          places_[index].push_back({Place{row, column, drain_left}, literal});
          literals.push_back(literal);
        }
      }
    }
    if (literals.empty()) throw std::runtime_error(object.id + " fits nowhere in " + std::to_string(sites_) + " sites");
    m_.exactly_one(literals);
  }
  if (fixed_) hold(*fixed_);
  else symmetry();

  // An object's row and column, whatever its orientation
  std::vector<std::map<std::tuple<int, int>, Lit>> at(objects_.size());
  std::vector<std::map<std::tuple<int, int>, std::vector<std::pair<Place, Lit>>>> by_place(objects_.size());
  for (size_t index = 0; index < objects_.size(); ++index) {
    for (auto& [place, literal] : places_[index])
      by_place[index][{static_cast<int>(place.row), place.column}].push_back({place, literal});
    for (auto& [key, list] : by_place[index]) {
      std::vector<Lit> literals;
      for (auto& item : list) literals.push_back(item.second);
      at[index][key] = m_.any_of(literals);
    }
  }

  // Pairs. Orientation matters only where two fingers may share a diffusion.
  auto columns_of = [&](size_t index) {
    return objects_[index].finger < 0 ? 1 : finger_columns(t_, fingers_[objects_[index].finger]);
  };
  for (size_t a = 0; a < objects_.size(); ++a) {
    for (size_t b = a + 1; b < objects_.size(); ++b) {
      int reach = kReach + std::max(columns_of(a), columns_of(b)) - 3;
      for (auto& [key_a, list_a] : by_place[a]) {
        for (auto& [key_b, list_b] : by_place[b]) {
          int distance = std::get<1>(key_b) - std::get<1>(key_a);
          if (std::abs(distance) > reach) continue;
          bool same_row = std::get<0>(key_a) == std::get<0>(key_b);
          bool fingers = objects_[a].finger >= 0 && objects_[b].finger >= 0;
          bool sharing = same_row && fingers &&
                         (distance == columns_of(a) - 1 || -distance == columns_of(b) - 1);
          if (!sharing) {
            if (probe_.pair(static_cast<int>(a), list_a[0].first, static_cast<int>(b), list_b[0].first)) continue;
            m_.clause({!at[a][key_a], !at[b][key_b]});
            continue;
          }
          for (auto& [place_a, literal_a] : list_a)
            for (auto& [place_b, literal_b] : list_b)
              if (!probe_.pair(static_cast<int>(a), place_a, static_cast<int>(b), place_b))
                m_.clause({!literal_a, !literal_b});
        }
      }
    }
  }

  well_region();
}

void Builder::hold(const Solution& fixed) {
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    std::vector<Lit> matching;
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
    m_.clause(matching);
  }
}

// SYMMETRY
// The template is the same mirrored about the middle rail, and, where every
// gate takes an odd number of columns, mirrored left to right. So one finger
// of a device of its own is kept in the lower half and its centre in the left
// half, and the fingers of one folded device are kept in order of column and
// row. Every placement has a mirror image or a renumbering that meets these.
void Builder::symmetry() {
  std::map<std::string, std::vector<size_t>> by_device;
  bool mirror = true;
  for (size_t index = 0; index < objects_.size(); ++index) {
    if (objects_[index].finger < 0) continue;
    const Finger& finger = fingers_[objects_[index].finger];
    by_device[finger.device].push_back(index);
    mirror = mirror && t_.gate_columns(finger.l) % 2 == 1;
  }

  for (auto& [device, indices] : by_device) {
    if (indices.size() != 1) continue;
    size_t index = indices[0];
    int columns = finger_columns(t_, fingers_[objects_[index].finger]);
    for (auto& [place, literal] : places_[index]) {
      if (row_is_upper(place.row)) m_.clause({!literal});
      if (mirror && 2 * place.column + columns > sites_) m_.clause({!literal});
    }
    break;
  }

  for (auto& [device, indices] : by_device) {
    for (size_t next = 1; next < indices.size(); ++next) {
      auto order = [](const Place& place) { return std::make_pair(place.column, static_cast<int>(place.row)); };
      for (auto& [later, literal] : places_[indices[next]]) {
        std::vector<Lit> clause = {!literal};
        for (auto& [earlier, before] : places_[indices[next - 1]])
          if (order(earlier) < order(later)) clause.push_back(before);
        m_.clause(clause);
      }
    }
  }
}

// One VDDH tie serves the cell, so every thick PMOS shares one H well with
// it, and that well must be wide enough for the deck to generate nBuLay.
void Builder::well_region() {
  std::vector<std::vector<Lit>> covering(sites_);
  bool any_h = false;
  for (size_t index = 0; index < objects_.size(); ++index) {
    if (!thick_pmos(objects_[index])) continue;
    any_h = true;
    int span = objects_[index].finger < 0 ? 1 : finger_columns(t_, fingers_[objects_[index].finger]);
    for (auto& [place, literal] : places_[index])
      for (int column = place.column; column < place.column + span; ++column) covering[column].push_back(literal);
  }
  if (!any_h) return;
  std::vector<Lit> covered;
  for (int column = 0; column < sites_; ++column) covered.push_back(m_.any_of(covering[column]));

  // wells from diffusion columns this far apart merge (NW.b)
  Nm reach = t_.cont / 2 + t_.cont_in_activ + t_.nwell_hv_p;
  int merge = 0;
  while (t_.site * (merge + 1) - reach * 2 < t_.nwell_space_same) ++merge;
  for (int left = 0; left < sites_; ++left) {
    for (int right = left + merge + 1; right < sites_; ++right) {
      std::vector<Lit> clause = {!covered[left], !covered[right]};
      for (int column = left + 1; column < right; ++column) clause.push_back(covered[column]);
      m_.clause(clause);
    }
  }

  int span = 0;
  while (t_.site * span + reach * 2 < t_.h_nwell_min_width) ++span;
  for (int left = 0; left + span <= sites_ + span; ++left) {
    std::vector<Lit> outside;
    for (int column = 0; column < sites_; ++column)
      if (column < left || column > left + span - 1) outside.push_back(covered[column]);
    m_.clause(outside);
  }
}

// CONTACT STRIPS
// Each diffusion column of a row chooses a run of contact tracks. A lone
// contact meets M1.d by lengthening its Metal1 one track away from the gate
// or by a wire that touches it, and a supply strip holds its fingers'
// rail-side tracks.
void Builder::strips() {
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    if (object.finger < 0) continue;
    const Finger& finger = fingers_[object.finger];
    int columns = finger_columns(t_, finger);
    for (auto& [place, literal] : places_[index]) {
      Strip eligible = finger_strip(t_, finger, place.row);
      bool upper = row_is_upper(place.row);
      bool gate_below = t_.span(finger.thick, finger.pmos).gate_below;
      for (bool drain : {true, false}) {
        Side side;
        side.placed = literal;
        side.net = drain ? finger.drain : finger.source;
        side.eligible = eligible;
        side.rail = rail_tied(finger, side.net);
        side.terminal = finger.id + (drain ? ".d" : ".s");
        if (strip_starts_at_rail(finger, side.net)) side.required = rail_side_track(eligible, place.row);
        if (eligible.first == eligible.last && !side.rail) {
          int away = eligible.first + (gate_below != upper ? 1 : -1);
          if (usable(away)) side.away = away;
        }
        int column = drain == place.drain_left ? place.column : place.column + columns - 1;
        Slot& slot = slots_[{static_cast<int>(place.row), column}];
        slot.row = place.row;
        slot.column = column;
        slot.sides.push_back(side);
      }
    }
  }

  for (auto& [key, slot] : slots_) {
    std::vector<Lit> all;
    std::map<std::string, std::vector<Lit>> by_net;
    std::vector<Lit> lengthening;
    std::map<int, std::vector<Lit>> away_at;
    for (const Side& side : slot.sides) {
      all.push_back(side.placed);
      by_net[side.net].push_back(side.placed);
      if (side.away >= 0) {
        lengthening.push_back(side.placed);
        away_at[side.away].push_back(side.placed);
      }
    }
    slot.present = m_.any_of(all);
    for (auto& [net, literals] : by_net) slot.net[net] = m_.any_of(literals);

    // a contiguous run of contacts, at least one
    std::vector<Lit> any_contact = {!slot.present};
    for (auto& [track, literals] : contact_tracks(slot, nullptr)) {
      Lit contact = m_.variable();
      std::vector<Lit> clause = {!contact};
      clause.insert(clause.end(), literals.begin(), literals.end());
      m_.clause(clause);
      slot.contact[track] = contact;
      any_contact.push_back(contact);
    }
    m_.clause(any_contact);
    for (auto low = slot.contact.begin(); low != slot.contact.end(); ++low)
      for (auto middle = std::next(low); middle != slot.contact.end(); ++middle)
        for (auto high = std::next(middle); high != slot.contact.end(); ++high)
          m_.clause({!low->second, !high->second, middle->second});
    for (const Side& side : slot.sides)
      if (side.required >= 0) m_.clause({!side.placed, slot.contact.at(side.required)});

    // lengthening, where every finger in the slot allows it
    slot.lengthen = m_.never();
    if (!lengthening.empty()) {
      slot.lengthen = m_.variable();
      std::vector<Lit> clause = {!slot.lengthen};
      clause.insert(clause.end(), lengthening.begin(), lengthening.end());
      m_.clause(clause);
      for (const Side& side : slot.sides)
        if (side.away < 0) m_.clause({!slot.lengthen, !side.placed});
    }
    for (auto& [track, contact] : slot.contact) slot.point[track] = contact;
    for (auto& [track, literals] : away_at) {
      Lit reach = m_.all_of(slot.lengthen, m_.any_of(literals));
      auto found = slot.point.find(track);
      slot.point[track] = found == slot.point.end() ? reach : m_.any_of({found->second, reach});
    }
  }

  // the points of each finger side, and of each rail
  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    if (object.finger < 0) continue;
    const Finger& finger = fingers_[object.finger];
    int columns = finger_columns(t_, finger);
    std::map<std::tuple<bool, int, int>, std::vector<Lit>> side_at;  // drain, row, column
    for (auto& [place, literal] : places_[index]) {
      for (bool drain : {true, false}) {
        int column = drain == place.drain_left ? place.column : place.column + columns - 1;
        side_at[{drain, static_cast<int>(place.row), column}].push_back(literal);
      }
    }
    for (auto& [where, literals] : side_at) {
      auto [drain, row, column] = where;
      const std::string& net = drain ? finger.drain : finger.source;
      if (rail_tied(finger, net)) continue;
      Lit here = m_.any_of(literals);
      const Slot& slot = slots_.at({row, column});
      auto& points = side_points_[finger.id + (drain ? ".d" : ".s")];
      for (auto& [track, point] : slot.point) points[{column, track}].push_back(m_.all_of(here, point));
    }
  }
  for (auto& [key, slot] : slots_) {
    for (auto& [net, present] : slot.net) {
      bool rail = std::any_of(slot.sides.begin(), slot.sides.end(),
                              [&](const Side& side) { return side.net == net && side.rail; });
      if (!rail) continue;
      for (auto& [track, point] : slot.point) rail_points_[net][{slot.column, track}].push_back(m_.all_of(present, point));
      // the run from the rail-side track to the rail
      for (const Side& side : slot.sides) {
        if (!side.rail || side.net != net) continue;
        int rail = row_is_pmos(slot.row) ? t_.tracks / 2 : (row_is_upper(slot.row) ? t_.tracks : 0);
        int step = rail > side.required ? 1 : -1;
        for (int track = side.required + step; track != rail; track += step)
          if (usable(track)) rail_points_[net][{slot.column, track}].push_back(side.placed);
      }
    }
  }
}

// A lone contact that is not lengthened needs a wire of its net beside it.
void Builder::strip_wires() {
  for (auto& [key, slot] : slots_) {
    for (auto& [net_name, present] : slot.net) {
      int net = net_of(net_name);
      bool rail = std::any_of(slot.sides.begin(), slot.sides.end(),
                              [&](const Side& side) { return side.net == net_name && side.rail; });
      if (rail) continue;
      if (net < 0) throw std::runtime_error("net " + net_name + " has a strip but is not routed");
      for (auto& [track, contact] : slot.contact) {
        std::vector<Lit> clause = {!contact, !present, slot.lengthen, get(m1_edge_, net, slot.column, track),
                                   get(m1_edge_, net, slot.column - 1, track)};
        for (int next : {track - 1, track + 1}) {
          auto found = slot.contact.find(next);
          if (found != slot.contact.end()) clause.push_back(found->second);
        }
        m_.clause(clause);
      }
    }
  }
}

// The drawing stage's strips where a solution names none: every contact
// track of the slot's fingers, lengthened where all of them allow it.
void Builder::default_strips(std::vector<int64_t>& values) const {
  auto set = [&](Lit literal, int64_t value) { values[literal.var()] = literal.code >= 0 ? value : 1 - value; };
  auto holds = [&](Lit literal) { return value(values, literal); };
  for (auto& [key, slot] : slots_) {
    std::map<int, std::vector<Lit>> tracks = contact_tracks(slot, &values);
    bool lengthen = true, any = false;
    for (const Side& side : slot.sides) {
      if (!holds(side.placed)) continue;
      any = true;
      lengthen = lengthen && side.away >= 0;
    }
    for (auto& [track, contact] : slot.contact) set(contact, any && tracks.count(track) ? 1 : 0);
    if (slot.lengthen != m_.never()) set(slot.lengthen, any && lengthen ? 1 : 0);
  }
}

// The tracks where a slot's fingers take contacts, each with the placements
// that reach it. Given values, only the fingers placed there count.
std::map<int, std::vector<Lit>> Builder::contact_tracks(const Slot& slot, const std::vector<int64_t>* values) const {
  std::map<int, std::vector<Lit>> tracks;
  for (const Side& side : slot.sides) {
    if (values && !value(*values, side.placed)) continue;
    for (int track = side.eligible.first; track <= side.eligible.last; ++track) tracks[track].push_back(side.placed);
  }
  return tracks;
}

// ROUTING
std::vector<std::vector<Terminal>> Builder::terminals() {
  std::map<std::string, std::vector<Terminal>> by_net;

  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    if (object.finger < 0) {
      Terminal tie{"tie", {}};
      for (auto& [place, literal] : places_[index]) {
        Strip strip = tie_strip(t_, place.row);
        for (int track = strip.first; track <= strip.last; ++track) tie.at[{place.column, track}].push_back(literal);
      }
      by_net["VDDH"].push_back(tie);
      continue;
    }
    const Finger& finger = fingers_[object.finger];
    int offset = gate_contact_offset(t_.gate_columns(finger.l));
    for (bool drain : {true, false}) {
      const std::string& net = drain ? finger.drain : finger.source;
      std::string name = finger.id + (drain ? ".d" : ".s");
      if (rail_tied(finger, net)) continue;
      if (is_rail_net(net)) throw std::runtime_error(finger.id + ": " + net + " on a diffusion that has no rail of that net");
      by_net[net].push_back(Terminal{name, side_points_[name]});
    }
    Terminal gate{finger.id + ".g", {}};
    for (auto& [place, literal] : places_[index])
      gate.at[{place.column + offset, gate_track(t_, finger, place.row)}].push_back(literal);
    by_net[finger.gate].push_back(gate);
  }

  // A rail net is routed only where a gate sits on it, from its rail: the
  // strips and runs that reach the rail. Otherwise they are obstacles.
  for (auto& [net, points] : rail_points_) {
    auto routed = by_net.find(net);
    if (routed == by_net.end()) {
      for (auto& [point, literals] : points)
        obstacles_[point].insert(obstacles_[point].end(), literals.begin(), literals.end());
      continue;
    }
    routed->second.insert(routed->second.begin(), Terminal{"rail", points});
  }
  for (const char* rail : {"VSS", "VDD"}) {
    auto routed = by_net.find(rail);
    if (routed != by_net.end() && routed->second.front().name != "rail")
      routed->second.insert(routed->second.begin(), Terminal{"rail", {}});
  }

  for (auto& [net, list] : by_net) nets_.push_back(net);
  std::vector<std::vector<Terminal>> result;
  for (const std::string& net : nets_) result.push_back(by_net[net]);
  return result;
}

void Builder::routing() {
  m_.set_phase(Phase::Full);
  strips();
  std::vector<std::vector<Terminal>> by_net = terminals();
  int count = static_cast<int>(nets_.size());

  // strips and gate contacts by net and point
  std::map<Key, std::vector<Lit>> strip_sources;
  std::map<Key, std::vector<Lit>>& gate_sources = gate_sources_;
  std::map<Point, std::vector<Lit>> any_strip;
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
          if (column + 1 < sites_) m1_edge_.emplace(Key{net, column, track}, m_.variable());
          via_.emplace(Key{net, column, track}, m_.variable());
          m1_used_.emplace(Key{net, column, track}, m_.variable());
          auto here = strip_sources.find({net, column, track});
          strip_at_.emplace(Key{net, column, track},
                            m_.any_of(here == strip_sources.end() ? std::vector<Lit>{} : here->second));
        }
        if (track + 1 < t_.tracks) m2_edge_.emplace(Key{net, column, track}, m_.variable());
        m2_used_.emplace(Key{net, column, track}, m_.variable());
      }
      for (int track = 1; track + 1 < t_.tracks; ++track) {
        if (!usable(track) || !usable(track + 1)) continue;
        Lit edge = m_.variable();
        m_.clause({!edge, get(strip_at_, net, column, track)});
        m_.clause({!edge, get(strip_at_, net, column, track + 1)});
        strip_edge_.emplace(Key{net, column, track}, edge);
      }
    }
  }

  strip_wires();

  // VSS strap: Metal2 over a whole column, which no other net may use
  int vss = net_of("VSS");
  std::vector<Lit> straps;
  for (int column = 0; column < sites_; ++column) {
    Lit strap = m_.variable();
    strap_.emplace(column, strap);
    straps.push_back(strap);
    if (vss >= 0)
      for (int track = 1; track + 1 < t_.tracks; ++track) m_.clause({!strap, get(m2_edge_, vss, column, track)});
  }
  m_.exactly_one(straps);

  // A routed VDD may also come down onto its rail by a Via1.
  int vdd = net_of("VDD");
  if (vdd >= 0) {
    for (int column = 0; column < sites_; ++column) {
      Lit via = m_.variable();
      rail_via_.emplace(column, via);
      m_.clause({!via, get(m2_used_, vdd, column, t_.tracks / 2)});
    }
  }

  // NODES
  for (int column = 0; column < sites_; ++column) {
    for (int track = 1; track < t_.tracks; ++track) {
      std::vector<Lit> m2_here;
      for (int net = 0; net < count; ++net) {
        Lit used2 = get(m2_used_, net, column, track);
        m_.define_any(used2, {get(m2_edge_, net, column, track), get(m2_edge_, net, column, track - 1)});
        m2_here.push_back(used2);
      }
      if (vss < 0) m2_here.push_back(strap_.at(column));
      m_.at_most_one(m2_here);

      // Metal2 ends of two nets need a free track between them
      if (track + 1 < t_.tracks)
        for (int net = 0; net < count; ++net)
          for (int other = 0; other < count; ++other)
            if (other != net) m_.clause({!get(m2_used_, net, column, track), !get(m2_used_, other, column, track + 1)});

      if (!usable(track)) continue;
      std::vector<Lit> m1_here;
      for (int net = 0; net < count; ++net) {
        std::vector<Lit> sources = {get(strip_at_, net, column, track), get(m1_edge_, net, column, track),
                                    get(m1_edge_, net, column - 1, track)};
        auto gates = gate_sources.find({net, column, track});
        if (gates != gate_sources.end()) {
          sources.insert(sources.end(), gates->second.begin(), gates->second.end());
          // a gate contact alone is below M1.d, so a wire must touch it
          for (Lit gate : gates->second)
            m_.clause({!gate, get(m1_edge_, net, column, track), get(m1_edge_, net, column - 1, track)});
        }
        Lit used1 = get(m1_used_, net, column, track);
        m_.define_any(used1, sources);
        Lit via = get(via_, net, column, track);
        m_.clause({!via, used1});
        m_.clause({!via, get(m2_used_, net, column, track)});
        m1_here.push_back(used1);
        auto blocked = obstacles_.find({column, track});
        if (blocked != obstacles_.end())
          for (Lit obstacle : blocked->second) m_.clause({!obstacle, !used1});
      }
      m_.at_most_one(m1_here);
    }
  }

  // A via pad at a strip's end reaches within M1.b of a via on the next track.
  std::map<Point, Lit> via_any;
  for (int column = 0; column < sites_; ++column) {
    for (int track = 1; track < t_.tracks; ++track) {
      if (!usable(track)) continue;
      std::vector<Lit> vias;
      for (int net = 0; net < count; ++net) vias.push_back(get(via_, net, column, track));
      via_any.emplace(Point{column, track}, m_.any_of(vias));
      auto strips = any_strip.find({column, track});
      strip_any_.emplace(Point{column, track}, m_.any_of(strips == any_strip.end() ? std::vector<Lit>{} : strips->second));
    }
    for (int track = 1; track + 1 < t_.tracks; ++track) {
      if (!usable(track) || !usable(track + 1)) continue;
      Lit lower = via_any.at({column, track}), upper = via_any.at({column, track + 1});
      Lit strip_lower = strip_any_.at({column, track}), strip_upper = strip_any_.at({column, track + 1});
      m_.clause({!lower, !upper, !strip_lower, strip_upper});
      m_.clause({!lower, !upper, strip_lower, !strip_upper});
    }
  }

  // VDDH pin: one column of Metal2 from track 2 to 16
  int vddh = net_of("VDDH");
  if (vddh >= 0) {
    std::vector<Lit> columns;
    for (int column = 0; column < sites_; ++column) {
      Lit pin = m_.variable();
      for (int track = 2; track < t_.tracks - 2; ++track) m_.clause({!pin, get(m2_edge_, vddh, column, track)});
      vddh_pin_.emplace(column, pin);
      columns.push_back(pin);
    }
    m_.clause(columns);
  }

  // pin access: a point of the pin's Metal1 with Metal2 free around it
  for (const std::string& port : cell_.ports) {
    if (port == "VDD" || port == "VSS" || port == "VDDH") continue;
    int net = net_of(port);
    if (net < 0) throw std::runtime_error("port " + port + " reaches no device");
    std::map<int, Lit> terminal_at;  // by column, on this track
    std::vector<Lit> access;
    for (int track = 1; track < t_.tracks; ++track) {
      if (!usable(track)) continue;
      terminal_at.clear();
      for (int column = 0; column < sites_; ++column) {
        std::vector<Lit> here = {get(strip_at_, net, column, track)};
        auto gates = gate_sources.find({net, column, track});
        if (gates != gate_sources.end()) here.insert(here.end(), gates->second.begin(), gates->second.end());
        terminal_at[column] = m_.any_of(here);
      }
      auto terminal = [&](int column) {
        auto found = terminal_at.find(column);
        return found == terminal_at.end() ? m_.never() : found->second;
      };
      // on a strip or gate contact, or one wire pitch from one, so never on a loose loop
      for (int column = 0; column < sites_; ++column) {
        Lit point = m_.variable();
        m_.clause({!point, terminal(column), m_.both(terminal(column - 1), get(m1_edge_, net, column - 1, track)),
                   m_.both(terminal(column + 1), get(m1_edge_, net, column, track))});
        for (int other = 0; other < count; ++other) {
          if (other == net) continue;
          for (int near = track - 1; near <= track + 1; ++near) m_.clause({!point, !get(m2_used_, other, column, near)});
        }
        if (vss < 0) m_.clause({!point, !strap_.at(column)});
        access.push_back(point);
        access_[net].push_back({Point{column, track}, point});
      }
    }
    m_.clause(access);
  }

  terminals_ = by_net;
  for (int net = 0; net < count; ++net) {
    if (encoding_ == RoutingEncoding::IntegerFlow) integer_flow(net);
    else path_flow(net);
  }
}

// One integer flow for each net: its first terminal sends one unit to every
// other terminal (and to the VDDH pin), and flow runs only on the net's own
// wires. A wire with no flow is refused but for a stub at a gate contact, so
// the routing draws no stray metal.
void Builder::integer_flow(int net) {
  const std::vector<Terminal>& terminals = terminals_[net];
  bool pin = net == net_of("VDDH");
  int sinks = static_cast<int>(terminals.size()) - 1 + (pin ? 1 : 0);
  constexpr int64_t kUnbounded = int64_t{1} << 40;

  std::map<Node, std::vector<BoolModel::Term>> balance;  // inflow less outflow
  std::map<std::tuple<int, int, int>, std::vector<Lit>> carried;  // kind, column, track: the edge's two flows
  auto edge = [&](int kind, int column, int track, Node from, Node to, Lit use) {
    if (use == m_.never() || sinks <= 0) return;
    Lit forward = m_.integer(0, sinks), backward = m_.integer(0, sinks);
    m_.linear({{forward, 1}, {backward, 1}, {use, -sinks}}, -kUnbounded, 0);
    balance[to].push_back({forward, 1});
    balance[from].push_back({forward, -1});
    balance[from].push_back({backward, 1});
    balance[to].push_back({backward, -1});
    carried[{kind, column, track}] = {forward, backward};
    flows_[net].carried[{kind, column, track}] = {forward, backward};
  };

  for (int column = 0; column < sites_; ++column) {
    for (int track = 1; track < t_.tracks; ++track) {
      if (usable(track)) {
        if (column + 1 < sites_)
          edge(0, column, track, {0, column, track}, {0, column + 1, track}, get(m1_edge_, net, column, track));
        edge(2, column, track, {0, column, track}, {1, column, track}, get(via_, net, column, track));
        if (track + 1 < t_.tracks && usable(track + 1))
          edge(3, column, track, {0, column, track}, {0, column, track + 1}, get(strip_edge_, net, column, track));
      }
      if (track + 1 < t_.tracks)
        edge(1, column, track, {1, column, track}, {1, column, track + 1}, get(m2_edge_, net, column, track));
    }
  }

  if (sinks > 0) {
    // source: the first terminal, wherever the placement puts it
    std::vector<BoolModel::Term> supplied;
    for (auto& [point, literals] : terminals[0].at) {
      Lit here = m_.any_of(literals);
      Lit amount = m_.integer(0, sinks);
      m_.linear({{amount, 1}, {here, -sinks}}, -kUnbounded, 0);
      balance[{0, point.column, point.track}].push_back({amount, 1});
      supplied.push_back({amount, 1});
      flows_[net].supplied[point] = amount;
    }
    // the rail also feeds VSS at every point of its strap
    if (net == net_of("VSS")) {
      for (auto& [column, strap] : strap_) {
        for (int track = 1; track < t_.tracks; ++track) {
          Lit amount = m_.integer(0, sinks);
          m_.linear({{amount, 1}, {strap, -sinks}}, -kUnbounded, 0);
          balance[{1, column, track}].push_back({amount, 1});
          supplied.push_back({amount, 1});
          flows_[net].strap_supplied[{column, track}] = amount;
        }
      }
    }
    if (net == net_of("VDD")) {
      for (auto& [column, via] : rail_via_) {
        Lit amount = m_.integer(0, sinks);
        m_.linear({{amount, 1}, {via, -sinks}}, -kUnbounded, 0);
        balance[{1, column, t_.tracks / 2}].push_back({amount, 1});
        supplied.push_back({amount, 1});
        flows_[net].strap_supplied[{column, t_.tracks / 2}] = amount;
      }
    }
    m_.linear(supplied, sinks, sinks);

    // sinks: one unit leaves at exactly one point of each other terminal
    auto sink = [&](const std::vector<std::pair<Node, Lit>>& points) {
      std::vector<Lit> taken;
      flows_[net].units.emplace_back();
      for (auto& [node, at] : points) {
        if (at == m_.never()) continue;
        Lit unit = m_.variable();
        m_.clause({!unit, at});
        balance[node].push_back({unit, -1});
        taken.push_back(unit);
        flows_[net].units.back().push_back({node, at, unit});
      }
      m_.exactly_one(taken);
    };
    for (size_t index = 1; index < terminals.size(); ++index) {
      std::vector<std::pair<Node, Lit>> points;
      for (auto& [point, literals] : terminals[index].at)
        points.push_back({Node{0, point.column, point.track}, m_.any_of(literals)});
      sink(points);
    }
    if (pin) {
      std::vector<std::pair<Node, Lit>> points;
      for (auto& [column, pin_literal] : vddh_pin_) points.push_back({Node{1, column, t_.tracks / 2}, pin_literal});
      sink(points);
    }

    for (auto& [node, terms] : balance) m_.linear(terms, 0, 0);
  }

  // A Metal1 stub at a gate contact or a strip may carry no flow, since M1.d
  // asks for it even where the flow ends on the contact.
  auto gate_at = [&](int column, int track) {
    auto found = gate_sources_.find({net, column, track});
    return found == gate_sources_.end() ? std::vector<Lit>{} : found->second;
  };
  int kind = 0;
  for (const auto* edges : {&m1_edge_, &m2_edge_, &via_, &strip_edge_}) {
    for (auto& [key, use] : *edges) {
      if (std::get<0>(key) != net) continue;
      auto [owner, column, track] = key;
      std::vector<BoolModel::Term> terms = {{use, 1}};
      auto flows = carried.find({kind, column, track});
      if (flows != carried.end())
        for (Lit amount : flows->second) terms.push_back({amount, -1});
      if (kind == 0) {
        for (int end : {column, column + 1}) {
          for (Lit gate : gate_at(end, track)) terms.push_back({gate, -1});
          terms.push_back({get(strip_at_, net, end, track), -1});
        }
      }
      // the VDDH pin's own Metal2 need not carry flow beyond the point where the flow leaves, nor the strap
      if (kind == 1 && pin && track >= 2 && track < t_.tracks - 2) terms.push_back({vddh_pin_.at(column), -1});
      if (kind == 1 && net == net_of("VSS")) terms.push_back({strap_.at(column), -1});
      m_.linear(terms, -kUnbounded, 0);
    }
    ++kind;
  }
}

// One path from the net's first terminal to each other terminal, as a
// Boolean flow over directed arcs, and no wire off the paths.
void Builder::path_flow(int net) {
  const std::vector<Terminal>& terminals = terminals_[net];
  bool pin = net == net_of("VDDH");
  int sinks = static_cast<int>(terminals.size()) - 1 + (pin ? 1 : 0);
  if (sinks <= 0) return;

  std::map<std::tuple<int, int, int>, std::vector<Lit>> on_edge;  // kind, column, track
  std::map<Point, Lit> root_at;
  for (auto& [point, literals] : terminals[0].at) root_at.emplace(point, m_.any_of(literals));

  for (int sink = 1; sink <= sinks; ++sink) {
    std::map<Node, std::vector<Lit>> in, out;
    auto arc = [&](int kind, int column, int track, Node from, Node to, Lit edge) {
      if (edge == m_.never()) return;
      Lit literal = m_.variable();
      m_.clause({!literal, edge});
      out[from].push_back(literal);
      in[to].push_back(literal);
      if (kind >= 0) on_edge[{kind, column, track}].push_back(literal);
    };

    for (int column = 0; column < sites_; ++column) {
      for (int track = 1; track < t_.tracks; ++track) {
        if (usable(track)) {
          if (column + 1 < sites_) {
            Lit edge = get(m1_edge_, net, column, track);
            arc(0, column, track, {0, column, track}, {0, column + 1, track}, edge);
            arc(0, column, track, {0, column + 1, track}, {0, column, track}, edge);
          }
          Lit via = get(via_, net, column, track);
          arc(2, column, track, {0, column, track}, {1, column, track}, via);
          arc(2, column, track, {1, column, track}, {0, column, track}, via);
          if (track + 1 < t_.tracks && usable(track + 1)) {
            Lit strip = get(strip_edge_, net, column, track);
            arc(3, column, track, {0, column, track}, {0, column, track + 1}, strip);
            arc(3, column, track, {0, column, track + 1}, {0, column, track}, strip);
          }
        }
        if (track + 1 < t_.tracks) {
          Lit edge = get(m2_edge_, net, column, track);
          arc(1, column, track, {1, column, track}, {1, column, track + 1}, edge);
          arc(1, column, track, {1, column, track + 1}, {1, column, track}, edge);
        }
      }
    }

    // source and sink
    Node source{2, 0, 0}, target{3, 0, 0};
    for (auto& [point, at] : root_at) arc(-1, 0, 0, source, {0, point.column, point.track}, at);
    if (net == net_of("VSS"))
      for (auto& [column, strap] : strap_)
        for (int track = 1; track < t_.tracks; ++track) arc(-1, 0, 0, source, {1, column, track}, strap);
    if (net == net_of("VDD"))
      for (auto& [column, via] : rail_via_) arc(-1, 0, 0, source, {1, column, t_.tracks / 2}, via);
    if (sink < static_cast<int>(terminals.size())) {
      for (auto& [point, literals] : terminals[sink].at)
        arc(-1, 0, 0, {0, point.column, point.track}, target, m_.any_of(literals));
    } else {
      for (auto& [column, pin_literal] : vddh_pin_) arc(-1, 0, 0, {1, column, t_.tracks / 2}, target, pin_literal);
    }
    m_.exactly_one(out[source]);
    m_.exactly_one(in[target]);

    std::set<Node> nodes;
    for (auto& [node, list] : in) nodes.insert(node);
    for (auto& [node, list] : out) nodes.insert(node);
    for (const Node& node : nodes) {
      if (node == source || node == target) continue;
      const std::vector<Lit>& entering = in[node];
      const std::vector<Lit>& leaving = out[node];
      m_.at_most_one(entering);
      m_.at_most_one(leaving);
      for (Lit arc_in : entering) {
        std::vector<Lit> clause = {!arc_in};
        clause.insert(clause.end(), leaving.begin(), leaving.end());
        m_.clause(clause);
      }
      for (Lit arc_out : leaving) {
        std::vector<Lit> clause = {!arc_out};
        clause.insert(clause.end(), entering.begin(), entering.end());
        m_.clause(clause);
      }
    }
  }

  // A Metal1 stub at a gate contact may lie off the paths, since M1.d asks
  // for it even where the path ends on the contact.
  auto gate_at = [&](int column, int track) {
    auto found = gate_sources_.find({net, column, track});
    return found == gate_sources_.end() ? std::vector<Lit>{} : found->second;
  };
  int kind = 0;
  for (const auto* edges : {&m1_edge_, &m2_edge_, &via_, &strip_edge_}) {
    for (auto& [key, edge] : *edges) {
      if (std::get<0>(key) != net) continue;
      auto [owner, column, track] = key;
      auto found = on_edge.find({kind, column, track});
      std::vector<Lit> clause = {!edge};
      if (found != on_edge.end()) clause.insert(clause.end(), found->second.begin(), found->second.end());
      if (kind == 0) {
        for (int end : {column, column + 1}) {
          for (Lit gate : gate_at(end, track)) clause.push_back(gate);
          clause.push_back(get(strip_at_, net, end, track));
        }
      }
      if (kind == 1 && net == net_of("VSS")) clause.push_back(strap_.at(column));
      m_.clause(clause);
    }
    ++kind;
  }
}

// READING A MODEL

// The placement part of an answer: fingers, tie, wells and pins.
Solution Builder::placed(const std::vector<int64_t>& model) const {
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
        for (int column = place.column; column < place.column + finger_columns(t_, finger); ++column) {
          if (finger.pmos && finger.thick) wells[column] = 'H';
          else if (!finger.thick && wells[column] == 'G') wells[column] = 'L';
        }
      }
    }
  }
  solution.wells = wells;
  for (const std::string& port : cell_.ports)
    if (port != "VDD" && port != "VSS" && port != "VDDH") solution.pins.push_back(port);
  return solution;
}

Solution Builder::read(const std::vector<int64_t>& model) const {
  Solution solution = placed(model);
  for (auto& [column, strap] : strap_)
    if (value(model, strap)) solution.strap = column;
  for (auto& [key, slot] : slots_) {
    if (!value(model, slot.present)) continue;
    StripRun run{"", slot.column, -1, -1, 0};
    for (auto& [net, present] : slot.net)
      if (value(model, present)) run.net = net;
    for (auto& [track, point] : slot.point) {
      if (!value(model, point)) continue;
      if (run.first < 0) run.first = track;
      run.last = track;
    }
    solution.strips.push_back(run);
  }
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
          for (Lit gate : gates->second) own = own || value(model, gate);
        if (!own) continue;
        bool clear = column != solution.strap;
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
      bool strap = column == solution.strap && nets_[net] == "VSS";  // drawn by the strap statement
      for (int track = 1; track <= t_.tracks; ++track) {
        bool on = track < t_.tracks && m2.count({net, column, track}) && !strap;
        if (on && start < 0) start = track;
        if (!on && start >= 0) {
          solution.metal2.push_back(Metal2Run{nets_[net], column, start, track, 0});
          start = -1;
        }
      }
      for (int track = 1; track < t_.tracks; ++track)
        if (vias.count({net, column, track})) solution.vias.push_back(Via{nets_[net], column, track, 0});
      auto rail_via = rail_via_.find(column);
      if (nets_[net] == "VDD" && rail_via != rail_via_.end() && value(model, rail_via->second))
        solution.vias.push_back(Via{"VDD", column, t_.tracks / 2, 0});
    }
  }
  return solution;
}

std::vector<Lit> Builder::chosen(const std::vector<int64_t>& model) const {
  std::vector<Lit> literals;
  for (const auto& list : places_)
    for (auto& [place, literal] : list)
      if (value(model, literal)) literals.push_back(literal);
  return literals;
}

std::vector<Lit> Builder::wires() const {
  std::vector<Lit> literals;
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

int count_true(const std::vector<int64_t>& model, const std::vector<Lit>& literals) {
  int count = 0;
  for (Lit literal : literals) count += value(model, literal) ? 1 : 0;
  return count;
}

// A flow may carry loops and detours that join nothing. Wires that end
// nowhere, and pieces that hold no terminal, are dropped; terminals, gate
// stubs and the VDDH column stay. Pin access is checked again afterwards.
void Builder::prune(const std::vector<int64_t>& model, std::set<Key>& m1, std::set<Key>& m2, std::set<Key>& vias) const {
  using Edge = std::pair<Node, Node>;
  for (int net = 0; net < static_cast<int>(nets_.size()); ++net) {
    std::set<Node> kept;
    for (const Terminal& terminal : terminals_[net])
      for (auto& [point, literals] : terminal.at)
        if (std::any_of(literals.begin(), literals.end(), [&](Lit l) { return value(model, l); }))
          kept.insert(Node{0, point.column, point.track});
    for (auto& [key, literals] : gate_sources_) {
      if (std::get<0>(key) != net) continue;
      if (!std::any_of(literals.begin(), literals.end(), [&](Lit l) { return value(model, l); })) continue;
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
    if (net == net_of("VSS"))
      for (auto& [column, strap] : strap_)
        if (value(model, strap))
          for (int track = 1; track < t_.tracks; ++track) kept.insert(Node{1, column, track});
    for (auto& [key, slot] : slots_) {
      auto present = slot.net.find(nets_[net]);
      if (present == slot.net.end() || !value(model, present->second) || value(model, slot.lengthen)) continue;
      std::vector<int> contacts;
      for (auto& [track, contact] : slot.contact)
        if (value(model, contact)) contacts.push_back(track);
      if (contacts.size() != 1) continue;
      for (int side : {slot.column - 1, slot.column + 1})
        if (m1.count({net, std::min(side, slot.column), contacts[0]})) {
          kept.insert(Node{0, side, contacts[0]});
          break;
        }
    }
    if (net == net_of("VDD"))
      for (auto& [column, via] : rail_via_)
        if (value(model, via)) kept.insert(Node{1, column, t_.tracks / 2});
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


// A value for every variable of the full model from a routed solution: its
// placement, its wires, the strip steps of each net's tree from its first
// terminal, the VDDH pin column, one access point per pin, every defined
// literal evaluated, and each tree edge's flow as the number of sinks beyond it.
std::vector<int64_t> Builder::hint(const Solution& routing) const {
  std::vector<int64_t> values(m_.variables(Phase::Full), 0);
  auto set = [&](Lit literal, int64_t value) { values[literal.var()] = literal.code >= 0 ? value : 1 - value; };
  auto holds = [&](Lit literal) { return value(values, literal); };

  for (size_t index = 0; index < objects_.size(); ++index) {
    const Object& object = objects_[index];
    for (auto& [place, literal] : places_[index]) {
      bool placed = false;
      if (object.finger < 0) {
        for (const PlacedTie& tie : routing.ties) placed = placed || (tie.row == place.row && tie.column == place.column);
      } else {
        for (const PlacedFinger& finger : routing.fingers)
          placed = placed || (finger.id == object.id && finger.row == place.row && finger.column == place.column &&
                              finger.drain_left == place.drain_left);
      }
      set(literal, placed ? 1 : 0);
    }
  }
  m_.evaluate(values);

  // strips as written, the drawing stage's own where none is, and the strap
  default_strips(values);
  for (const StripRun& run : routing.strips) {
    for (auto& [key, slot] : slots_) {
      if (slot.column != run.column) continue;
      std::map<int, std::vector<Lit>> tracks = contact_tracks(slot, &values);
      if (!tracks.count(run.first) && !tracks.count(run.last)) continue;
      bool beyond = false;
      for (auto& [track, contact] : slot.contact)
        set(contact, track >= run.first && track <= run.last && tracks.count(track) ? 1 : 0);
      for (int track = run.first; track <= run.last; ++track) beyond = beyond || !tracks.count(track);
      if (slot.lengthen != m_.never()) set(slot.lengthen, beyond ? 1 : 0);
    }
  }
  if (routing.strap >= 0 && strap_.count(routing.strap)) set(strap_.at(routing.strap), 1);
  for (const Via& via : routing.vias)
    if (via.net == "VDD" && via.track == t_.tracks / 2 && rail_via_.count(via.column)) set(rail_via_.at(via.column), 1);
  m_.evaluate(values);

  std::set<Key> m1, m2, vias;
  for (const Metal1Run& run : routing.metal1)
    for (int column = run.from; column < run.to; ++column) m1.insert({net_of(run.net), column, run.track});
  for (const Metal2Run& run : routing.metal2)
    for (int track = run.from; track < run.to; ++track) m2.insert({net_of(run.net), run.column, track});
  for (const Via& via : routing.vias) vias.insert({net_of(via.net), via.column, via.track});

  int vddh = net_of("VDDH");
  int pin_column = -1;
  for (int column = 0; column < sites_ && vddh >= 0 && pin_column < 0; ++column) {
    bool whole = true;
    for (int track = 2; track < t_.tracks - 2; ++track) whole = whole && m2.count({vddh, column, track});
    if (whole) pin_column = column;
  }
  if (pin_column >= 0) set(vddh_pin_.at(pin_column), 1);

  for (int net = 0; net < static_cast<int>(nets_.size()); ++net) {
    // the net's wires and strip steps, each with its kind and the end its flow leaves by
    using Edge = std::tuple<int, int, int>;  // kind, column, track
    std::map<Node, std::vector<std::pair<Node, Edge>>> next;
    auto link = [&](int kind, int column, int track, Node from, Node to) {
      next[from].push_back({to, Edge{kind, column, track}});
      next[to].push_back({from, Edge{kind, column, track}});
    };
    for (const Key& key : m1)
      if (std::get<0>(key) == net)
        link(0, std::get<1>(key), std::get<2>(key), {0, std::get<1>(key), std::get<2>(key)},
             {0, std::get<1>(key) + 1, std::get<2>(key)});
    for (const Key& key : m2)
      if (std::get<0>(key) == net)
        link(1, std::get<1>(key), std::get<2>(key), {1, std::get<1>(key), std::get<2>(key)},
             {1, std::get<1>(key), std::get<2>(key) + 1});
    for (const Key& key : vias)
      if (std::get<0>(key) == net)
        link(2, std::get<1>(key), std::get<2>(key), {0, std::get<1>(key), std::get<2>(key)},
             {1, std::get<1>(key), std::get<2>(key)});
    for (auto& [key, edge] : strip_edge_) {
      auto [owner, column, track] = key;
      if (owner == net && holds(get(strip_at_, net, column, track)) && holds(get(strip_at_, net, column, track + 1)))
        link(3, column, track, {0, column, track}, {0, column, track + 1});
    }

    // a forest from the first terminal's points, all of one piece already
    const std::vector<Terminal>& terminals = terminals_[net];
    std::vector<Node> roots;
    for (auto& [point, literals] : terminals[0].at)
      if (std::any_of(literals.begin(), literals.end(), holds)) roots.push_back(Node{0, point.column, point.track});
    if (nets_[net] == "VSS" && routing.strap >= 0)
      for (int track = 1; track < t_.tracks; ++track) roots.push_back(Node{1, routing.strap, track});
    if (nets_[net] == "VDD")
      for (auto& [column, via] : rail_via_)
        if (holds(via)) roots.push_back(Node{1, column, t_.tracks / 2});
    if (roots.empty()) continue;
    std::map<Node, std::pair<Node, Edge>> parent;
    std::set<Node> reached(roots.begin(), roots.end());
    std::vector<Node> queue = roots;
    for (size_t at = 0; at < queue.size(); ++at) {
      for (auto& [to, edge] : next[queue[at]]) {
        if (!reached.insert(to).second) continue;
        parent[to] = {queue[at], edge};
        queue.push_back(to);
      }
    }

    auto found = flows_.find(net);
    std::map<Edge, std::pair<int64_t, int64_t>> carried;  // forward, backward
    if (found != flows_.end()) {
      const FlowVariables& flow = found->second;
      std::map<Node, int64_t> fed;
      for (const auto& points : flow.units) {
        const FlowVariables::Unit* chosen = nullptr;
        for (const FlowVariables::Unit& point : points)
          if (holds(point.at) && reached.count(point.node)) {
            chosen = &point;
            break;
          }
        if (!chosen) continue;
        set(chosen->unit, 1);
        Node node = chosen->node;
        while (parent.count(node)) {
          auto& [up, edge] = parent.at(node);
          Node from = std::get<0>(edge) == 0 ? Node{0, std::get<1>(edge), std::get<2>(edge)}
                      : std::get<0>(edge) == 1 ? Node{1, std::get<1>(edge), std::get<2>(edge)}
                                               : Node{0, std::get<1>(edge), std::get<2>(edge)};
          (up == from ? carried[edge].first : carried[edge].second) += 1;
          node = up;
        }
        ++fed[node];
      }
      for (auto& [root, units] : fed) {
        const std::map<Point, Lit>& supplied = std::get<0>(root) == 0 ? flow.supplied : flow.strap_supplied;
        auto amount = supplied.find(Point{std::get<1>(root), std::get<2>(root)});
        if (amount != supplied.end()) set(amount->second, units);
      }
      for (auto& [edge, amounts] : carried) {
        auto variables = flow.carried.find(edge);
        if (variables == flow.carried.end()) continue;
        set(variables->second.first, amounts.first);
        set(variables->second.second, amounts.second);
      }
    }

    // every wire as written, so that the model judges stray metal too, and the strip steps the tree takes
    for (const auto* written : {&m1, &m2, &vias}) {
      const std::map<Key, Lit>& uses = written == &m1 ? m1_edge_ : written == &m2 ? m2_edge_ : via_;
      for (const Key& key : *written)
        if (std::get<0>(key) == net && get(uses, net, std::get<1>(key), std::get<2>(key)) != m_.never())
          set(get(uses, net, std::get<1>(key), std::get<2>(key)), 1);
    }
    for (auto& [edge, amounts] : carried) {
      auto [kind, column, track] = edge;
      if (kind == 3) set(get(strip_edge_, net, column, track), 1);
    }
    if (net == vddh && pin_column >= 0)
      for (int track = 2; track < t_.tracks - 2; ++track) set(get(m2_edge_, net, pin_column, track), 1);
    if (nets_[net] == "VSS" && routing.strap >= 0)
      for (int track = 1; track + 1 < t_.tracks; ++track) set(get(m2_edge_, net, routing.strap, track), 1);
  }
  m_.evaluate(values);

  // one access point for each pin
  for (auto& [net, points] : access_) {
    for (auto& [point, literal] : points) {
      bool own = holds(get(strip_at_, net, point.column, point.track));
      auto gates = gate_sources_.find({net, point.column, point.track});
      if (gates != gate_sources_.end()) own = own || std::any_of(gates->second.begin(), gates->second.end(), holds);
      for (int side : {point.column - 1, point.column + 1}) {
        bool terminal = holds(get(strip_at_, net, side, point.track));
        auto side_gates = gate_sources_.find({net, side, point.track});
        if (side_gates != gate_sources_.end())
          terminal = terminal || std::any_of(side_gates->second.begin(), side_gates->second.end(), holds);
        own = own || (terminal && holds(get(m1_edge_, net, std::min(side, point.column), point.track)));
      }
      bool clear = true;
      for (int other = 0; other < static_cast<int>(nets_.size()); ++other)
        for (int near = point.track - 1; near <= point.track + 1; ++near)
          if (other != net && holds(get(m2_used_, other, point.column, near))) clear = false;
      if (own && clear) {
        set(literal, 1);
        break;
      }
    }
  }
  m_.evaluate(values);
  return values;
}

// The placement of a placement model answer, routed by cellgen's own router
// on the model's grid, as a solution to hint the full model with.
std::optional<Solution> Builder::routed(const std::vector<int64_t>& placement, int* rounds) const {
  std::vector<int64_t> values(m_.variables(Phase::Full), 0);
  std::copy(placement.begin(), placement.end(), values.begin());
  m_.evaluate(values);
  auto set = [&](Lit literal, int64_t value) { values[literal.var()] = literal.code >= 0 ? value : 1 - value; };
  auto holds = [&](Lit literal) { return value(values, literal); };
  auto any = [&](const std::vector<Lit>& literals) { return std::any_of(literals.begin(), literals.end(), holds); };

  // Rail strips are as short as they may be; the router chooses the others.
  std::vector<RouteGrid::Slot> slots;
  std::vector<std::pair<int, int>> slot_keys;
  std::map<std::string, int> slot_of_terminal;
  for (auto& [key, slot] : slots_) {
    std::map<int, std::vector<Lit>> tracks = contact_tracks(slot, &values);
    std::set<int> required;
    bool rail = false, lengthen = true;
    std::string net;
    std::vector<std::string> names;
    for (const Side& side : slot.sides) {
      if (!holds(side.placed)) continue;
      if (side.required >= 0) required.insert(side.required);
      rail = rail || side.rail;
      lengthen = lengthen && side.away >= 0;
      net = side.net;
      names.push_back(side.terminal);
    }
    for (auto& [track, contact] : slot.contact) set(contact, 0);
    if (slot.lengthen != m_.never()) set(slot.lengthen, 0);
    if (tracks.empty()) continue;
    if (rail) {
      for (int track = *required.begin(); track <= *required.rbegin(); ++track) set(slot.contact.at(track), 1);
      continue;
    }
    RouteGrid::Slot routed;
    routed.net = net_of(net);
    routed.column = slot.column;
    for (auto& [track, placements] : tracks) routed.tracks.push_back(track);
    routed.required.assign(required.begin(), required.end());
    if (tracks.size() == 1 && lengthen) {
      for (const Side& side : slot.sides)
        if (holds(side.placed)) routed.away = side.away;
    }
    for (const std::string& name : names) slot_of_terminal[name] = static_cast<int>(slots.size());
    slots.push_back(routed);
    slot_keys.push_back(key);
  }
  m_.evaluate(values);

  RouteGrid grid;
  grid.sites = sites_;
  grid.tracks = t_.tracks;
  for (int track = 0; track <= t_.tracks; ++track) grid.usable.push_back(usable(track));
  grid.nets = nets_;
  grid.vddh = net_of("VDDH");
  grid.gates.resize(nets_.size());
  grid.slots = slots;
  for (int net = 0; net < static_cast<int>(nets_.size()); ++net) {
    std::vector<std::vector<RouteGrid::Point>> terminals;
    for (const Terminal& terminal : terminals_[net]) {
      std::vector<RouteGrid::Point> points;
      auto slot = slot_of_terminal.find(terminal.name);
      if (slot != slot_of_terminal.end()) {
        for (int track : slots[slot->second].tracks) points.push_back({slots[slot->second].column, track});
      } else {
        for (auto& [point, literals] : terminal.at)
          if (any(literals)) {
            points.push_back({point.column, point.track});
            grid.owner[{point.column, point.track}] = net;
          }
      }
      terminals.push_back(points);
    }
    grid.terminals.push_back(terminals);
  }
  for (auto& [key, literals] : gate_sources_)
    if (any(literals)) grid.gates[std::get<0>(key)].insert({std::get<1>(key), std::get<2>(key)});
  for (auto& [point, literals] : obstacles_)
    if (any(literals)) grid.blocked.insert({point.column, point.track});
  for (auto& [point, literal] : strip_any_)
    if (holds(literal)) grid.strips.insert({point.column, point.track});
  for (const std::string& port : cell_.ports)
    if (port != "VDD" && port != "VSS" && port != "VDDH" && net_of(port) >= 0) grid.pins.push_back(net_of(port));

  // The strap goes in an edge column, where no diffusion is, and the router keeps off it.
  std::optional<RouteResult> result;
  for (int strap : {0, sites_ - 1}) {
    grid.strap = strap;
    result = route(grid);
    if (result) break;
  }
  if (!result) return std::nullopt;
  if (rounds) *rounds = result->rounds;

  Solution solution = placed(values);
  solution.strap = grid.strap;
  for (auto& [key, slot] : slots_) {
    auto [row, column] = key;
    bool chosen = false;
    for (size_t index = 0; index < slot_keys.size(); ++index) chosen = chosen || slot_keys[index] == key;
    if (chosen) continue;
    std::vector<int> tracks;
    std::string net;
    for (auto& [track, contact] : slot.contact)
      if (holds(contact)) tracks.push_back(track);
    for (auto& [name, present] : slot.net)
      if (holds(present)) net = name;
    if (!tracks.empty()) solution.strips.push_back(StripRun{net, column, tracks.front(), tracks.back(), 0});
  }
  for (int net = 0; net < static_cast<int>(nets_.size()); ++net)
    for (auto& [slot, run] : result->nets[net].strips)
      solution.strips.push_back(StripRun{nets_[net], slots[slot].column, run.first, run.second, 0});
  for (int net = 0; net < static_cast<int>(nets_.size()); ++net) {
    const RoutedNet& wires = result->nets[net];
    for (auto [column, track] : wires.metal1) solution.metal1.push_back(Metal1Run{nets_[net], track, column, column + 1, 0});
    for (auto [column, track] : wires.metal2) solution.metal2.push_back(Metal2Run{nets_[net], column, track, track + 1, 0});
    for (auto [column, track] : wires.vias) solution.vias.push_back(Via{nets_[net], column, track, 0});
  }
  return solution;
}

// SEARCH
int lower_bound(const std::vector<Finger>& fingers) {
  int nmos = 0, pmos = 0;
  for (const Finger& finger : fingers) (finger.pmos ? pmos : nmos)++;
  int per_row = std::max((nmos + 1) / 2, (pmos + 1) / 2);
  return std::max(3, 2 * per_row + 1);
}

std::string sites_name(const Subckt& cell, int sites, const char* model, int run) {
  return cell.name + "_" + std::to_string(sites) + "_" + model + (run > 1 ? "_" + std::to_string(run) : "");
}

// Every finger, and the VDDH tie where a thick PMOS needs one
std::vector<Object> objects_of(const std::vector<Finger>& fingers) {
  std::vector<Object> objects;
  bool thick_pmos = false;
  for (size_t index = 0; index < fingers.size(); ++index) {
    objects.push_back(Object{static_cast<int>(index), fingers[index].id});
    thick_pmos = thick_pmos || (fingers[index].pmos && fingers[index].thick);
  }
  if (thick_pmos) objects.push_back(Object{-1, "tie"});
  return objects;
}

}  // namespace

SolveResult solve(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
                  const SolveOptions& options) {
  std::vector<Object> objects = objects_of(fingers);
  Probe probe(cell, fingers, tmpl, objects);

  SolveResult result;
  result.lower_bound = lower_bound(fingers);
  for (int sites = std::max(result.lower_bound, options.min_sites); sites <= options.max_sites; ++sites) {
    BoolModel model;
    Builder builder(cell, fingers, tmpl, objects, probe, sites, model);
    builder.fixed_ = options.fixed;
    builder.encoding_ = options.encoding;
    Check placed, routed;
    placed.sites = routed.sites = sites;
    placed.model = "placement";
    routed.model = "full";
    try {
      builder.placement();
    } catch (const std::runtime_error&) {
      placed.status = "excluded";  // an object fits nowhere in this width
      result.checks.push_back(placed);
      continue;
    }

    // Each check runs CP-SAT once. INFEASIBLE excludes the width, OPTIMAL or
    // FEASIBLE counts once the values are checked against the model, and
    // any other answer fails the run.
    auto run = [&](Check& check, Phase phase, const BoolModel::Extra& extra) {
      check.variables = model.variables(phase);
      check.constraints = model.constraints(phase) + static_cast<int>(extra.units.size());
      ++check.runs;
      CpSatAnswer answer = run_cpsat(model.proto(phase, extra), check.variables,
                                     sites_name(cell, sites, check.model.c_str(), check.runs), options.cpsat);
      check.status = answer.status;
      check.deterministic_seconds += answer.deterministic_seconds;
      check.wall_seconds += answer.wall_seconds;
      check.peak_mb = std::max(check.peak_mb, answer.peak_mb);
      std::clog << "cellgen: " << cell.name << " " << sites << " sites, " << check.model << ": " << answer.status
                << " in " << answer.deterministic_seconds << " deterministic s, " << answer.wall_seconds << " s\n";
      if (answer.status != "INFEASIBLE" && !answer.solved()) {
        result.checks.push_back(check);
        throw SolveError(cell.name + ": " + check.model + " check at " + std::to_string(sites) +
                                 " sites answered " + answer.status + "; no width is accepted",
                         result.checks);
      }
      if (answer.solved()) {
        std::optional<std::string> broken = model.broken(phase, answer.values, extra.units);
        if (broken) {
          result.checks.push_back(check);
          throw SolveError(cell.name + ": CP-SAT's answer to the " + check.model + " check at " +
                               std::to_string(sites) + " sites " + *broken,
                           result.checks);
        }
      }
      return answer;
    };

    CpSatAnswer offered = run(placed, Phase::Placement, {});
    result.checks.push_back(placed);
    if (!offered.solved()) continue;

    builder.routing();
    bool accepted = false;
    std::vector<int64_t> hinted;
    BoolModel::Extra full_extra;
    // The router tries placements of the placement model until one routes. These extra
    // placement runs only look for a hint and exclude nothing.
    std::optional<Solution> own_routing;
    bool hint_file = options.hint && options.hint->sites == sites;
    if (options.encoding == RoutingEncoding::IntegerFlow && !hint_file) {
      BoolModel::Extra others;
      std::vector<int64_t> placement = offered.values;
      for (int offer = 1; offer <= options.router_offers && !own_routing; ++offer) {
        routed.offers = offer;
        int rounds = 0;
        // a placement the drawing stage refuses as a whole is not routed
        bool whole = true;
        try {
          check_placement(cell, fingers, builder.placed(placement), tmpl);
        } catch (const std::runtime_error&) {
          whole = false;
        }
        if (whole) own_routing = builder.routed(placement, &rounds);
        if (own_routing) {
          std::clog << "cellgen: " << cell.name << " " << sites << " sites, router: placement " << offer
                    << " routed in " << rounds << " rounds\n";
          break;
        }
        std::vector<Lit> cut;
        for (Lit literal : builder.chosen(placement)) cut.push_back(!literal);
        others.clauses.push_back(cut);
        CpSatAnswer next = run_cpsat(model.proto(Phase::Placement, others), model.variables(Phase::Placement),
                                     sites_name(cell, sites, "offer", offer + 1), options.cpsat);
        if (!next.solved() || model.broken(Phase::Placement, next.values, {})) break;
        placement = next.values;
      }
      if (!own_routing) {
        routed.hint = "none, the router routed none of " + std::to_string(routed.offers) + " placements";
        std::clog << "cellgen: " << cell.name << " " << sites << " sites, router: " << routed.hint << "\n";
      }
    }
    const Solution* hint_source = hint_file ? options.hint : own_routing ? &*own_routing : nullptr;
    if (hint_source) {
      hinted = builder.hint(*hint_source);
      full_extra.hint = &hinted;
      std::optional<std::string> broken = model.broken(Phase::Full, hinted);
      routed.hint = broken ? *broken : "valid";
      std::clog << "cellgen: " << cell.name << " " << sites << " sites, hint: " << routed.hint << "\n";
    }
    // A valid hint's placement is checked first with the placement held. A
    // solution there accepts the width as well as one of the free model does.
    bool held_first = hint_source && routed.hint == "valid";
    while (true) {
      BoolModel::Extra extra = full_extra;
      if (held_first) extra.units = builder.chosen(hinted);
      CpSatAnswer answer = run(routed, Phase::Full, extra);
      if (!answer.solved() && held_first) {
        held_first = false;
        continue;
      }
      held_first = false;
      if (!answer.solved()) break;

      // The drawing stage judges the whole placement; a refused one is cut.
      Solution solution = builder.read(answer.values);
      try {
        check_placement(cell, fingers, solution, tmpl);
      } catch (const std::runtime_error& error) {
        std::clog << "cellgen: " << cell.name << " " << sites << " sites, drawing stage refused: " << error.what() << "\n";
        if (++routed.refused > options.max_refused)
          throw SolveError(cell.name + ": more than " + std::to_string(options.max_refused) +
                               " placements refused by the drawing stage at " + std::to_string(sites) + " sites",
                           result.checks);
        std::vector<Lit> cut;
        for (Lit literal : builder.chosen(answer.values)) cut.push_back(!literal);
        model.clause(cut);
        continue;
      }
      draw(cell, fingers, solution, tmpl);
      result.solution = solution;
      accepted = true;

      // TIDY
      // With the placement held, CP-SAT looks for the routing with the fewest
      // wires, starting from the one found. This is not part of the proof:
      // any answer but a checked solution keeps the routing as found.
      std::vector<Lit> wires = builder.wires();
      result.wires_before = count_true(answer.values, wires);
      result.wires = result.wires_before;
      result.wires_drawn = drawn_wires(solution);
      BoolModel::Extra tidy;
      tidy.units = builder.chosen(answer.values);
      tidy.minimise = wires;
      tidy.hint = &answer.values;
      CpSatOptions limited = options.cpsat;
      limited.limit = options.tidy_limit;
      CpSatAnswer shorter = run_cpsat(model.proto(Phase::Full, tidy), model.variables(Phase::Full),
                                      sites_name(cell, sites, "tidy", 1), limited);
      result.tidy_status = shorter.status;
      result.tidy_seconds = shorter.deterministic_seconds;
      if (shorter.solved() && !model.broken(Phase::Full, shorter.values, tidy.units)) {
        try {
          Solution candidate = builder.read(shorter.values);
          draw(cell, fingers, candidate, tmpl);
          result.solution = candidate;
          result.wires = count_true(shorter.values, wires);
          result.wires_drawn = drawn_wires(candidate);
        } catch (const std::runtime_error& error) {
          result.tidy_status += ", refused by the drawing stage: " + std::string(error.what());
        }
      }
      break;
    }
    result.checks.push_back(routed);
    if (accepted) return result;
  }
  throw SolveError(cell.name + ": no solution up to " + std::to_string(options.max_sites) + " sites", result.checks);
}

Solution read_back(const Subckt& cell, const std::vector<Finger>& fingers, const Template& tmpl,
                   const Solution& routing) {
  std::vector<Object> objects = objects_of(fingers);
  Probe probe(cell, fingers, tmpl, objects);
  BoolModel model;
  Builder builder(cell, fingers, tmpl, objects, probe, routing.sites, model);
  builder.fixed_ = &routing;
  builder.placement();
  builder.routing();
  return builder.read(builder.hint(routing));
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
  if (solution.strap >= 0) out << "strap " << solution.strap << "\n";
  out << "\n";
  for (const Metal1Run& run : solution.metal1) out << "m1 " << run.net << " " << run.track << " " << run.from << " " << run.to << "\n";
  for (const Metal2Run& run : solution.metal2) out << "m2 " << run.net << " " << run.column << " " << run.from << " " << run.to << "\n";
  for (const Via& via : solution.vias) out << "via " << via.net << " " << via.column << " " << via.track << "\n";
  for (const StripRun& run : solution.strips)
    out << "strip " << run.net << " " << run.column << " " << run.first << " " << run.last << "\n";
  return out.str();
}

}  // namespace cellgen
