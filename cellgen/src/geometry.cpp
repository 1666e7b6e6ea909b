#include "cellgen/geometry.h"

#include <algorithm>
#include <functional>
#include <map>
#include <numeric>
#include <set>
#include <sstream>
#include <stdexcept>
#include <tuple>

namespace cellgen {

namespace {

const char* kActiv = "Activ.drawing";
const char* kPoly = "GatPoly.drawing";
const char* kCont = "Cont.drawing";
const char* kMetal1 = "Metal1.drawing";
const char* kMetal1Pin = "Metal1.pin";
const char* kMetal1Text = "Metal1.text";
const char* kVia1 = "Via1.drawing";
const char* kMetal2 = "Metal2.drawing";
const char* kMetal2Pin = "Metal2.pin";
const char* kMetal2Text = "Metal2.text";
const char* kPsd = "pSD.drawing";
const char* kNwell = "NWell.drawing";
const char* kOxide = "ThickGateOx.drawing";
const char* kBoundary = "prBoundary.boundary";

using GridPoint = std::pair<int, int>;  // column, track

[[noreturn]] void fail(const Solution& solution, int line, const std::string& what) {
  std::ostringstream message;
  message << solution.origin;
  if (line > 0) message << ":" << line;
  message << ": " << what;
  throw std::runtime_error(message.str());
}

Nm gap(const Rect& a, const Rect& b) {
  Nm dx = max(Nm(0), max(a.x0 - b.x1, b.x0 - a.x1));
  Nm dy = max(Nm(0), max(a.y0 - b.y1, b.y0 - a.y1));
  if (dx.v == 0) return dy;
  if (dy.v == 0) return dx;
  return Nm(static_cast<int64_t>(std::llround(std::hypot(static_cast<double>(dx.v), static_cast<double>(dy.v)))));
}

bool overlaps(const Rect& a, const Rect& b) { return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1; }

Rect bound(const Rect& a, const Rect& b) {
  return Rect{min(a.x0, b.x0), min(a.y0, b.y0), max(a.x1, b.x1), max(a.y1, b.y1)};
}

// Merges rectangles closer than a space into their bounding boxes.
std::vector<Rect> merge_close(std::vector<Rect> rects, Nm space) {
  bool changed = true;
  while (changed) {
    changed = false;
    for (size_t i = 0; i < rects.size() && !changed; ++i) {
      for (size_t j = i + 1; j < rects.size() && !changed; ++j) {
        if (overlaps(rects[i], rects[j]) || gap(rects[i], rects[j]) < space) {
          rects[i] = bound(rects[i], rects[j]);
          rects.erase(rects.begin() + static_cast<long>(j));
          changed = true;
        }
      }
    }
  }
  return rects;
}

// Shapes closer than a space are joined across the gap where their sides face
// each other along at least a minimum width, and by their bounding box where
// they do not, as are shapes that meet over less than that width. A bounding box over many shapes would cover what lies between
// them, such as a well tie between two rows of PMOS.
std::vector<Rect> bridge_close(std::vector<Rect> shapes, Nm space, Nm width) {
  for (bool changed = true; changed;) {
    changed = false;
    size_t count = shapes.size();
    for (size_t i = 0; i < count && !changed; ++i) {
      for (size_t j = i + 1; j < count && !changed; ++j) {
        const Rect a = shapes[i], b = shapes[j];
        Nm apart = gap(a, b);
        Nm x_lo = max(a.x0, b.x0), x_hi = min(a.x1, b.x1);
        Nm y_lo = max(a.y0, b.y0), y_hi = min(a.y1, b.y1);

        // Shapes that meet only over less than the minimum width leave a neck.
        if (overlaps(a, b) || apart.v == 0) {
          if (x_hi - x_lo >= width || y_hi - y_lo >= width) continue;
          Rect box = bound(a, b);
          bool covered = std::any_of(shapes.begin(), shapes.end(), [&](const Rect& c) {
            return c.x0 <= box.x0 && c.y0 <= box.y0 && c.x1 >= box.x1 && c.y1 >= box.y1;
          });
          if (covered) continue;
          shapes.push_back(box);
          changed = true;
          continue;
        }
        if (apart >= space) continue;
        auto meets = [](const Rect& c, const Rect& r) { return c.x0 <= r.x1 && r.x0 <= c.x1 && c.y0 <= r.y1 && r.y0 <= c.y1; };
        bool joined = false;
        for (size_t k = 0; k < shapes.size(); ++k)
          joined = joined || (k != i && k != j && meets(shapes[k], a) && meets(shapes[k], b));
        if (joined) continue;
        if (x_hi - x_lo >= width) shapes.push_back(Rect{x_lo, min(a.y1, b.y1), x_hi, max(a.y0, b.y0)});
        else if (y_hi - y_lo >= width) shapes.push_back(Rect{min(a.x1, b.x1), y_lo, max(a.x0, b.x0), y_hi});
        else shapes.push_back(bound(a, b));
        changed = true;
      }
    }
  }
  return shapes;
}

struct UnionFind {
  std::vector<int> parent;
  int add() {
    parent.push_back(static_cast<int>(parent.size()));
    return parent.back();
  }
  int find(int x) {
    while (parent[x] != x) x = parent[x] = parent[parent[x]];
    return x;
  }
  void join(int a, int b) { parent[find(a)] = find(b); }
};

// One diffusion column of one row: shared by the fingers on both sides.
struct Diffusion {
  std::string net;
  Row row = Row::N0;
  int column = 0;
  std::set<int> contacts;  // tracks a contact may take
  std::set<int> required;  // rail-side tracks of a supply strip, one per finger
  std::vector<Rect> activ;
  bool tie = false;
  bool thick = false;
  int first = 0, last = 0;  // strip tracks
  int object = -1;
  int line = 0;
};

struct Gate {
  std::string net;
  int column = 0;  // of the contact
  int first = 0, columns = 1;  // gate columns under the poly
  bool upper = false;
  int track = 0;
  Nm length;
  Nm lo, hi;  // poly extent in y
  bool thick = false;
  int object = -1;
  int line = 0;
};

class Drawer {
 public:
  Drawer(const Subckt& cell, const std::vector<Finger>& fingers, const Solution& solution, const Template& tmpl,
         bool partial = false)
      : cell_(cell), fingers_(fingers), solution_(solution), t_(tmpl), partial_(partial) {}

  Drawing run();
  void run_placement();

 private:
  const Subckt& cell_;
  const std::vector<Finger>& fingers_;
  const Solution& solution_;
  const Template& t_;
  bool partial_ = false;
  Drawing out_;
  Nm width_;

  std::map<std::pair<int, int>, Diffusion> diffusions_;  // (row, column)
  std::map<std::pair<bool, int>, Gate> gates_;           // (upper, column)
  std::vector<Rect> lv_activ_, hv_activ_, lv_gates_, lv_p_activ_, hv_p_activ_, n_ties_, vdd_ties_;
  std::vector<std::pair<bool, Rect>> p_activ_thick_;  // every PMOS, with its oxide
  std::vector<Rect> hv_n_activ_, lv_n_activ_, oxide_;
  std::vector<bool> lv_p_upper_;
  std::vector<std::string> nets_of_object_;
  UnionFind links_;
  std::map<GridPoint, std::pair<std::string, std::vector<int>>> metal1_, metal2_;
  std::map<int, int> rail_object_;  // by track
  std::vector<Rect> hv_ties_;
  std::vector<std::pair<int, int>> terminals_;  // object, line
  std::map<int, bool> m1_object_is_wire_;
  struct PolyLine {
    bool upper = false;
    std::string net;
    int line = 0;
    Rect box;  // poly and contact pad, bounded
  };
  std::vector<PolyLine> poly_;

  Nm x(int column) const { return t_.column_x(column); }
  Nm y(int track) const { return t_.track_y(track); }
  Nm contact_reach() const { return t_.cont / 2 + t_.cont_in_activ; }
  void add_contacts(Diffusion& diffusion, const Rect& activ) const {
    for (int track = 0; track <= t_.tracks; ++track) {
      if (t_.blocked[track]) continue;  // as in finger_strip
      if (y(track) - contact_reach() >= activ.y0 && y(track) + contact_reach() <= activ.y1)
        diffusion.contacts.insert(track);
    }
  }

  void add(const std::string& layer, const Rect& box, const std::string& net = "") {
    out_.layout.shapes.push_back(Shape{layer, box, net});
  }
  int object(const std::string& net) {
    nets_of_object_.push_back(net);
    return links_.add();
  }
  void claim(std::map<GridPoint, std::pair<std::string, std::vector<int>>>& grid, const char* layer, int column,
             int track, const std::string& net, int owner, int line) {
    if (column < 0 || column >= solution_.sites)
      fail(solution_, line, std::string(layer) + " at column " + std::to_string(column) + " lies outside the cell");
    if (track < 0 || track > t_.tracks)
      fail(solution_, line, std::string(layer) + " at track " + std::to_string(track) + " lies outside the cell");
    auto& slot = grid[{column, track}];
    if (!slot.first.empty() && slot.first != net)
      fail(solution_, line, std::string(layer) + " grid point (" + std::to_string(column) + ", " +
                                std::to_string(track) + ") holds both " + slot.first + " and " + net);
    slot.first = net;
    for (int other : slot.second) links_.join(other, owner);
    slot.second.push_back(owner);
  }

  void place_fingers();
  void place_ties();
  void draw_diffusions();
  void draw_gates();
  void draw_rails();
  void draw_wells();
  void draw_strap();
  void draw_routes();
  void check_connections();
  void draw_pins();
  bool is_strap(const Shape& shape) const;
};

int first_tie_track(const Template& t) {
  Nm reach = t.cont / 2 + t.cont_in_activ;
  int first = 1;
  while (first < t.tracks / 2 && t.track_y(first) - reach < t.hv_p.lo) ++first;
  return first;
}

Rect finger_span(const Template& t, const RowSpan& span, Nm w, bool upper, Nm reach, const Solution& solution,
                 int line) {
  Nm lo, hi;
  if (span.gate_below) {
    lo = span.lo;
    hi = lo + w;
  } else {
    hi = span.hi;
    lo = hi - w;
  }

  auto fits = [&](Nm a, Nm b) {
    for (int track = 1; track < t.tracks / 2; ++track) {
      if (t.track_y(track) - reach >= a && t.track_y(track) + reach <= b) return true;
    }
    return false;
  };
  if (!fits(lo, hi)) {
    // Slide the diffusion off the gate side until one contact fits.
    if (span.gate_below) {
      int track = 1;
      while (track < t.tracks / 2 && t.track_y(track) - reach < span.lo) ++track;
      lo = t.track_y(track) - reach;
      hi = lo + w;
    } else {
      int track = t.tracks / 2 - 1;
      while (track > 0 && t.track_y(track) + reach > span.hi) --track;
      hi = t.track_y(track) + reach;
      lo = hi - w;
    }
  }
  if (lo < span.lo || hi > span.hi || !fits(lo, hi))
    fail(solution, line, "a finger of " + std::to_string(w.um()) + " um does not fit its row");

  if (upper) return Rect{Nm(0), t.mirror_y(hi), Nm(0), t.mirror_y(lo)};
  return Rect{Nm(0), lo, Nm(0), hi};
}

void Drawer::place_fingers() {
  std::map<std::string, const Finger*> by_id;
  for (const Finger& finger : fingers_) by_id[finger.id] = &finger;
  std::set<std::string> placed;

  for (const PlacedFinger& place : solution_.fingers) {
    auto found = by_id.find(place.id);
    if (found == by_id.end()) fail(solution_, place.line, "no finger " + place.id + " in the schematic after folding");
    if (!placed.insert(place.id).second) fail(solution_, place.line, "finger " + place.id + " is placed twice");
    const Finger& finger = *found->second;
    if (finger.pmos != row_is_pmos(place.row))
      fail(solution_, place.line, "finger " + place.id + " is in a row of the other polarity");
    int gates = t_.gate_columns(finger.l);
    int right_column = place.column + gates + 1;
    if (place.column < 0 || right_column >= solution_.sites)
      fail(solution_, place.line, "finger " + place.id + " lies outside the cell");

    // PMOS sit in their own well's columns, NMOS in the outer rows of any column but H
    if (!solution_.wells.empty()) {
      for (int column = place.column; column <= right_column; ++column) {
        char kind = solution_.wells[column];
        bool legal = finger.pmos ? kind == (finger.thick ? 'H' : 'L') : (finger.thick ? kind != 'H' : kind == 'L');
        if (!legal)
          fail(solution_, place.line, "finger " + place.id + " cannot sit in column " + std::to_string(column) +
                                          ", which is " + kind);
      }
    }

    bool upper = row_is_upper(place.row);
    const RowSpan& span = t_.span(finger.thick, finger.pmos);
    Rect span_y = finger_span(t_, span, finger.w, upper, contact_reach(), solution_, place.line);
    Rect activ{x(place.column) - contact_reach(), span_y.y0, x(right_column) + contact_reach(), span_y.y1};
    // a copy abutted on either side must still be Act.b away
    if (activ.x0 < t_.activ_space / 2 || width_ - activ.x1 < t_.activ_space / 2)
      fail(solution_, place.line, "finger " + place.id + " lies within Act.b / 2 of the cell edge");
    add(kActiv, activ);
    (finger.thick ? hv_activ_ : lv_activ_).push_back(activ);
    if (finger.pmos) {
      (finger.thick ? hv_p_activ_ : lv_p_activ_).push_back(activ);
      p_activ_thick_.push_back({finger.thick, activ});
      if (!finger.thick) lv_p_upper_.push_back(upper);
    } else {
      (finger.thick ? hv_n_activ_ : lv_n_activ_).push_back(activ);
    }
    if (finger.thick) {
      oxide_.push_back(Rect{activ.x0 - t_.tgo_activ, activ.y0 - t_.tgo_gate, activ.x1 + t_.tgo_activ,
                            activ.y1 + t_.tgo_gate});
    }

    // diffusion columns
    const std::string& left = place.drain_left ? finger.drain : finger.source;
    const std::string& right = place.drain_left ? finger.source : finger.drain;
    Strip eligible = finger_strip(t_, finger, place.row);
    for (auto [column, net] : {std::pair<int, std::string>{place.column, left}, {right_column, right}}) {
      Diffusion& diffusion = diffusions_[{static_cast<int>(place.row), column}];
      if (!diffusion.net.empty() && diffusion.net != net)
        fail(solution_, place.line, "column " + std::to_string(column) + " of row " + row_name(place.row) +
                                        " would join " + diffusion.net + " and " + net);
      diffusion.net = net;
      diffusion.row = place.row;
      diffusion.column = column;
      diffusion.line = place.line;
      diffusion.thick = finger.thick;
      diffusion.activ.push_back(Rect{x(column) - contact_reach(), activ.y0, x(column) + contact_reach(), activ.y1});
      add_contacts(diffusion, activ);
      if (strip_starts_at_rail(finger, net)) diffusion.required.insert(rail_side_track(eligible, place.row));
    }

    // gate columns, with the contact on one of them
    int gate_track = upper ? t_.mirror_track(span.gate_track) : span.gate_track;
    int contact_column = place.column + gate_contact_offset(gates);
    auto key = std::make_pair(upper, contact_column);
    auto existing = gates_.find(key);
    Nm poly_lo = activ.y0 - t_.gate_endcap, poly_hi = activ.y1 + t_.gate_endcap;
    if (existing != gates_.end()) {
      Gate& gate = existing->second;
      if (gate.net != finger.gate || gate.thick || finger.thick || gate.track != gate_track || gate.length != finger.l ||
          gate.first != place.column + 1 || gate.columns != gates)
        fail(solution_, place.line, "gate column " + std::to_string(place.column + 1) +
                                        " is shared by gates that cannot share one poly line");
      gate.lo = min(gate.lo, poly_lo);
      gate.hi = max(gate.hi, poly_hi);
    } else {
      Gate gate;
      gate.net = finger.gate;
      gate.column = contact_column;
      gate.first = place.column + 1;
      gate.columns = gates;
      gate.upper = upper;
      gate.track = gate_track;
      gate.length = finger.l;
      gate.lo = poly_lo;
      gate.hi = poly_hi;
      gate.thick = finger.thick;
      gate.line = place.line;
      gates_[key] = gate;
    }
    if (!finger.thick) {
      Nm gx = (x(place.column) + x(right_column)) / 2;
      lv_gates_.push_back(Rect{gx - finger.l / 2, activ.y0, gx + finger.l / 2, activ.y1});
    }
  }

  for (const Finger& finger : fingers_) {
    if (!partial_ && !placed.count(finger.id)) fail(solution_, 0, "finger " + finger.id + " is not placed");
  }

  // In one row, neighbours share a diffusion column or leave a free column
  // between them; one column apart their diffusions break Act.b.
  std::map<std::string, int> right_of;
  for (const PlacedFinger& place : solution_.fingers) {
    auto found = by_id.find(place.id);
    right_of[place.id] = place.column + t_.gate_columns(found->second->l) + 1;
  }
  for (const PlacedFinger& a : solution_.fingers) {
    for (const PlacedFinger& b : solution_.fingers) {
      if (&a == &b || a.row != b.row || b.column < a.column) continue;
      int apart = b.column - right_of[a.id];
      if (apart < 0 || apart == 1)
        fail(solution_, b.line, "fingers " + a.id + " and " + b.id + " overlap or break Act.b in row " +
                                    row_name(a.row));
    }
  }
}

void Drawer::place_ties() {
  for (const PlacedTie& tie : solution_.ties) {
    if (!row_is_pmos(tie.row)) fail(solution_, tie.line, "a well tie belongs in a PMOS row");
    if (tie.column < 0 || tie.column >= solution_.sites) fail(solution_, tie.line, "tie lies outside the cell");
    if (!solution_.wells.empty() && solution_.wells[tie.column] != 'H')
      fail(solution_, tie.line, "a well tie needs an H column");
    bool upper = row_is_upper(tie.row);

    // two contacts on the tracks nearest the gate side
    const RowSpan& span = t_.hv_p;
    int first = first_tie_track(t_);
    Nm lo = y(first) - contact_reach(), hi = y(first + 1) + contact_reach();
    if (hi > span.hi) fail(solution_, tie.line, "the well tie does not fit its row");
    Rect activ{x(tie.column) - contact_reach(), lo, x(tie.column) + contact_reach(), hi};
    if (activ.x0 < t_.activ_space / 2 || width_ - activ.x1 < t_.activ_space / 2)
      fail(solution_, tie.line, "the well tie lies within Act.b / 2 of the cell edge");
    if (upper) activ = Rect{activ.x0, t_.mirror_y(hi), activ.x1, t_.mirror_y(lo)};
    add(kActiv, activ);
    hv_ties_.push_back(activ);
    oxide_.push_back(activ.grown(t_.tgo_activ, t_.tgo_activ));
    n_ties_.push_back(activ);

    Diffusion& diffusion = diffusions_[{static_cast<int>(tie.row), tie.column}];
    if (!diffusion.net.empty()) fail(solution_, tie.line, "the well tie lands on a finger's diffusion");
    for (const PlacedFinger& finger : solution_.fingers) {
      auto found = std::find_if(fingers_.begin(), fingers_.end(), [&](const Finger& f) { return f.id == finger.id; });
      int right = finger.column + (found == fingers_.end() ? 3 : finger_columns(t_, *found)) - 1;
      if (finger.row == tie.row && tie.column >= finger.column - 1 && tie.column <= right + 1)
        fail(solution_, tie.line, "the well tie overlaps finger " + finger.id + " or breaks Act.b");
    }
    diffusion.net = tie.net;
    diffusion.row = tie.row;
    diffusion.column = tie.column;
    diffusion.tie = true;
    diffusion.thick = true;
    diffusion.line = tie.line;
    diffusion.activ.push_back(activ);
    add_contacts(diffusion, activ);
  }
}

void Drawer::draw_diffusions() {
  Nm half = t_.cont / 2;
  // A diffusion with one contact track may lengthen its Metal1 one track away
  // from the gate, to meet M1.d without a wire.
  auto rail_of = [&](const Diffusion& diffusion) {
    bool pmos = row_is_pmos(diffusion.row);
    if (!pmos && diffusion.net == "VSS") return row_is_upper(diffusion.row) ? t_.tracks : 0;
    if (pmos && diffusion.net == "VDD") return t_.tracks / 2;
    return -1;
  };
  auto lengthened = [&](const Diffusion& diffusion) {
    if (diffusion.contacts.size() != 1 || diffusion.tie || rail_of(diffusion) >= 0) return -1;
    bool gate_below = t_.span(diffusion.thick, row_is_pmos(diffusion.row)).gate_below;
    int track = *diffusion.contacts.begin() + (gate_below != row_is_upper(diffusion.row) ? 1 : -1);
    return t_.blocked[track] ? -1 : track;
  };
  for (auto& [key, diffusion] : diffusions_) {
    if (diffusion.contacts.empty()) fail(solution_, diffusion.line, "a diffusion column has no contact");
    diffusion.first = *diffusion.contacts.begin();
    diffusion.last = *diffusion.contacts.rbegin();
    int away = lengthened(diffusion);
    if (away >= 0) {
      diffusion.first = std::min(diffusion.first, away);
      diffusion.last = std::max(diffusion.last, away);
    }
  }

  // chosen strips
  std::set<std::pair<int, int>> chosen;
  for (const StripRun& run : solution_.strips) {
    Diffusion* found = nullptr;
    for (auto& [key, diffusion] : diffusions_) {
      if (diffusion.column == run.column && (diffusion.contacts.count(run.first) || diffusion.contacts.count(run.last)))
        found = &diffusion;
    }
    if (!found)
      fail(solution_, run.line, "strip of " + run.net + " has no contact track of a diffusion in column " +
                                    std::to_string(run.column));
    if (found->tie) fail(solution_, run.line, "a well tie keeps its own contacts");
    if (found->net != run.net)
      fail(solution_, run.line, "the strip names " + run.net + ", its diffusion is " + found->net);
    if (!chosen.insert({static_cast<int>(found->row), found->column}).second)
      fail(solution_, run.line, "a second strip for one diffusion");
    int away = lengthened(*found);
    for (int track = run.first; track <= run.last; ++track) {
      if (!found->contacts.count(track) && track != away)
        fail(solution_, run.line, "the strip of " + run.net + " reaches track " + std::to_string(track) +
                                      ", outside its diffusion's contacts");
    }
    found->first = run.first;
    found->last = run.last;
    found->line = run.line;
  }

  for (auto& [key, diffusion] : diffusions_) {
    for (int track : diffusion.required) {
      if (track < diffusion.first || track > diffusion.last)
        fail(solution_, diffusion.line, "the strip of " + diffusion.net + " in column " +
                                            std::to_string(diffusion.column) + " leaves out track " +
                                            std::to_string(track) + ", its rail-side end");
    }
    for (int track = diffusion.first; track <= diffusion.last; ++track) {
      if (diffusion.contacts.count(track))
        add(kCont, Rect{x(diffusion.column) - half, y(track) - half, x(diffusion.column) + half, y(track) + half});
    }

    // source strips run into their own rail
    Nm strip_lo = y(diffusion.first) - half - t_.m1_endcap;
    Nm strip_hi = y(diffusion.last) + half + t_.m1_endcap;
    int rail = rail_of(diffusion);
    if (rail >= 0 && diffusion.required.empty()) fail(solution_, diffusion.line, "a supply diffusion with no rail side");
    diffusion.object = object(diffusion.net);
    for (int track = diffusion.first; track <= diffusion.last; ++track) {
      if (t_.blocked[track]) fail(solution_, diffusion.line, "a diffusion strip reaches a blocked track");
      claim(metal1_, "Metal1", diffusion.column, track, diffusion.net, diffusion.object, diffusion.line);
    }
    if (rail >= 0) {
      int step = rail > diffusion.last ? 1 : -1;
      int from = step > 0 ? diffusion.last + 1 : diffusion.first - 1;
      for (int track = from; track != rail; track += step)
        claim(metal1_, "Metal1", diffusion.column, track, diffusion.net, diffusion.object, diffusion.line);
      if (step > 0) strip_hi = y(rail);
      else strip_lo = y(rail);
      links_.join(diffusion.object, rail_object_.at(rail));
    }
    add(kMetal1, Rect{x(diffusion.column) - half, strip_lo, x(diffusion.column) + half, strip_hi}, diffusion.net);
    // one contact alone is below M1.d, so a wire or its rail must join it
    m1_object_is_wire_[diffusion.object] = diffusion.last > diffusion.first || rail >= 0;
    if (!diffusion.tie) terminals_.push_back({diffusion.object, diffusion.line});
  }
}

void Drawer::draw_gates() {
  Nm half = t_.cont / 2;
  for (auto& [key, gate] : gates_) {
    Nm gx = x(gate.column);
    Nm gy = y(gate.track);
    Nm centre = (x(gate.first - 1) + x(gate.first + gate.columns)) / 2;
    Nm pad = half + t_.cont_in_poly;
    Nm lo = min(gate.lo, gy - pad), hi = max(gate.hi, gy + pad);
    Rect poly{centre - gate.length / 2, lo, centre + gate.length / 2, hi};
    add(kPoly, poly, gate.net);
    if (gx - pad < poly.x0 || gx + pad > poly.x1) add(kPoly, Rect{gx - pad, gy - pad, gx + pad, gy + pad}, gate.net);
    poly_.push_back({gate.upper, gate.net, gate.line, bound(poly, Rect{gx - pad, gy - pad, gx + pad, gy + pad})});
    add(kCont, Rect{gx - half, gy - half, gx + half, gy + half});
    add(kMetal1, Rect{gx - half - t_.m1_endcap, gy - half, gx + half + t_.m1_endcap, gy + half}, gate.net);
    if (t_.blocked[gate.track]) fail(solution_, gate.line, "a gate contact lands on a blocked track");
    gate.object = object(gate.net);
    claim(metal1_, "Metal1", gate.column, gate.track, gate.net, gate.object, gate.line);
    m1_object_is_wire_[gate.object] = false;
    terminals_.push_back({gate.object, gate.line});
  }

  // A long gate's poly spans several columns, so it can reach another gate's.
  for (size_t a = 0; a < poly_.size(); ++a) {
    for (size_t b = a + 1; b < poly_.size(); ++b) {
      const PolyLine &one = poly_[a], &two = poly_[b];
      if (one.upper != two.upper) continue;
      bool touching = overlaps(one.box, two.box);
      if ((touching && one.net != two.net) || (!touching && gap(one.box, two.box) < t_.poly_space))
        fail(solution_, two.line, "gate poly of " + two.net + " comes within Gat.b of the poly of " + one.net);
    }
  }
}

void Drawer::draw_rails() {
  Nm half_rail = t_.rail_width / 2;
  Nm half_tie = t_.tie_height / 2;
  Nm half = t_.cont / 2;
  struct RailDef {
    int track;
    const char* net;
  };
  for (RailDef rail : {RailDef{0, "VSS"}, RailDef{t_.tracks / 2, "VDD"}, RailDef{t_.tracks, "VSS"}}) {
    Nm ry = y(rail.track);
    add(kMetal1, Rect{Nm(0), ry - half_rail, width_, ry + half_rail}, rail.net);
    // The VSS rails are separate shapes until the strap joins them.
    int owner = object(rail.net);
    rail_object_[rail.track] = owner;
    m1_object_is_wire_[owner] = true;
    terminals_.push_back({owner, 0});
    for (int column = 0; column < solution_.sites; ++column)
      claim(metal1_, "Metal1", column, rail.track, rail.net, owner, 0);
  }

  // substrate ties under both VSS rails
  for (int track : {0, t_.tracks}) {
    Nm ry = y(track);
    add(kActiv, Rect{Nm(0), ry - half_tie, width_, ry + half_tie});
    add(kPsd, Rect{Nm(0) - t_.psd_tie, ry - half_tie - t_.psd_tie, width_ + t_.psd_tie, ry + half_tie + t_.psd_tie});
    for (int column = 0; column < solution_.sites; ++column)
      add(kCont, Rect{x(column) - half, ry - half, x(column) + half, ry + half});
  }
}

void Drawer::draw_wells() {
  std::ostringstream note;

  // L band: one NWell over the thin-oxide PMOS, carried past the cell edge
  // where it would otherwise stop short of a kit neighbour's band.
  // The band covers the row pair that holds thin PMOS: the lower row's band
  // ends above the VDD tie, the upper row's mirrors it.
  std::vector<Rect> l_wells;
  for (size_t i = 0; i < lv_p_activ_.size(); ++i) {
    const Rect& activ = lv_p_activ_[i];
    Nm lo = lv_p_upper_[i] ? t_.mirror_y(t_.nwell_band_mid) : t_.nwell_band_lo;
    Nm hi = lv_p_upper_[i] ? t_.mirror_y(t_.nwell_band_lo) : t_.nwell_band_mid;
    l_wells.push_back(Rect{activ.x0 - t_.nwell_lv_p, lo, activ.x1 + t_.nwell_lv_p, hi});
  }
  l_wells = merge_close(l_wells, t_.nwell_space_same);
  Nm edge_reach = t_.nwell_overhang + t_.nwell_space_same;
  for (Rect& well : l_wells) {
    bool left = well.x0 < edge_reach;
    bool right = width_ - well.x1 < edge_reach;
    if (left) well.x0 = Nm(0) - t_.nwell_overhang;
    if (right) well.x1 = width_ + t_.nwell_overhang;
    add(kNwell, well, "VDD");

    // VDD tie under the middle rail
    Nm half_tie = t_.tie_height / 2;
    Nm lo = left ? Nm(0) : well.x0 + t_.nwell_tie;
    Nm hi = right ? width_ : well.x1 - t_.nwell_tie;
    Rect tie{lo, t_.row_height - half_tie, hi, t_.row_height + half_tie};
    add(kActiv, tie);
    n_ties_.push_back(tie);
    vdd_ties_.push_back(tie);
    Nm half = t_.cont / 2;
    for (int column = 0; column < solution_.sites; ++column) {
      if (x(column) - contact_reach() >= lo && x(column) + contact_reach() <= hi)
        add(kCont, Rect{x(column) - half, t_.row_height - half, x(column) + half, t_.row_height + half});
    }
  }

  // NMOS stay clear of every L band, ours and a kit neighbour's past each edge
  std::vector<Rect> bands = l_wells;
  Nm band_lo = t_.nwell_band_lo, band_hi = t_.mirror_y(t_.nwell_band_lo);
  bands.push_back(Rect{Nm(0) - t_.nwell_overhang, band_lo, t_.nwell_overhang, band_hi});
  bands.push_back(Rect{width_ - t_.nwell_overhang, band_lo, width_ + t_.nwell_overhang, band_hi});
  for (const Rect& band : bands) {
    for (const Rect& activ : lv_n_activ_) {
      if (overlaps(activ, band) || gap(activ, band) < t_.nwell_lv_n)
        fail(solution_, 0, "thin-oxide NMOS diffusion too close to an L NWell (NW.d)");
    }
    for (const Rect& activ : hv_n_activ_) {
      if (overlaps(activ, band) || gap(activ, band) < t_.nwell_hv_n)
        fail(solution_, 0, "thick-oxide NMOS diffusion too close to an L NWell (NW.d1)");
    }
  }

  // H wells: thick PMOS and their VDDH ties
  std::vector<Rect> h_wells;
  for (const Rect& activ : hv_p_activ_) h_wells.push_back(activ);
  for (const Rect& tie : hv_ties_) h_wells.push_back(tie);
  for (Rect& well : h_wells) {
    well = Rect{well.x0 - t_.nwell_hv_p, t_.h_nwell_lo, well.x1 + t_.nwell_hv_p, t_.mirror_y(t_.h_nwell_lo)};
  }
  h_wells = merge_close(h_wells, t_.nwell_space_same);
  for (const Rect& well : h_wells) {
    bool has_tie = std::any_of(hv_ties_.begin(), hv_ties_.end(), [&](const Rect& tie) { return overlaps(tie, well); });
    if (!has_tie && !partial_) fail(solution_, 0, "an H well has no VDDH tie");
    // The kit's deck generates no nBuLay under narrower wells (design review B1).
    if (well.width() < t_.h_nwell_min_width && !partial_)
      fail(solution_, 0, "H well " + std::to_string(well.width().um()) + " um wide, below the " +
                             std::to_string(t_.h_nwell_min_width.um()) + " um that gets nBuLay (NW.NBL, NBL.a)");
    for (const Rect& other : l_wells) {
      if (gap(well, other) < t_.nwell_space_other) fail(solution_, 0, "H and L wells closer than NW.b1");
    }
    // a kit neighbour's band reaches nwell_overhang into the cell
    Nm to_edge = min(well.x0, width_ - well.x1) - t_.nwell_overhang;
    if (to_edge < t_.nwell_space_other) fail(solution_, 0, "H well closer than NW.b1 to a neighbour's band");
    for (const Rect& activ : hv_n_activ_) {
      if (overlaps(activ, well) || gap(activ, well) < t_.nwell_hv_n) fail(solution_, 0, "thick NMOS diffusion too close to an H well (NW.d1)");
    }
    for (const Rect& activ : lv_n_activ_) {
      if (overlaps(activ, well) || gap(activ, well) < t_.nwell_lv_n) fail(solution_, 0, "thin NMOS diffusion too close to an H well (NW.d)");
    }
    add(kNwell, well, "VDDH");
    note << "H well from " << well.x0.um() << " to " << well.x1.um() << " um; ";
  }

  // pSD over every PMOS row, merged where closer than pSD.b
  std::vector<Rect> implants;
  for (auto& [thick, activ] : p_activ_thick_) {
    Nm gate = thick ? t_.psd_gate_hv : t_.psd_gate_lv;
    implants.push_back(Rect{activ.x0 - t_.psd_activ, activ.y0 - gate, activ.x1 + t_.psd_activ, activ.y1 + gate});
  }
  implants = bridge_close(implants, t_.psd_space, t_.psd_width);
  for (const Rect& implant : implants) {
    for (const Rect& tie : n_ties_) {
      if (overlaps(implant, tie) || gap(implant, tie) < t_.psd_to_ntie)
        fail(solution_, 0, "pSD reaches an NWell tie (pSD.d1)");
    }
    add(kPsd, implant);
  }

  // ThickGateOx over every thick device and well tie, merged below TGO.e
  for (Rect& oxide : oxide_) {
    Nm short_x = t_.tgo_width - oxide.width(), short_y = t_.tgo_width - oxide.height();
    if (short_x.v > 0) oxide = oxide.grown(snap_up(short_x / 2, t_.grid), Nm(0));
    if (short_y.v > 0) oxide = oxide.grown(Nm(0), snap_up(short_y / 2, t_.grid));
  }
  std::vector<Rect> oxides = bridge_close(oxide_, t_.tgo_merge, t_.tgo_width);
  for (const Rect& oxide : oxides) {
    for (const Rect& activ : lv_activ_) {
      if (overlaps(activ, oxide) || gap(activ, oxide) < t_.tgo_space_activ)
        fail(solution_, 0, "thin-oxide diffusion too close to ThickGateOx (TGO.b)");
    }
    for (const Rect& tie : vdd_ties_) {
      if (overlaps(tie, oxide) || gap(tie, oxide) < t_.tgo_space_activ)
        fail(solution_, 0, "VDD tie too close to ThickGateOx (TGO.b)");
    }
    for (const Rect& gate : lv_gates_) {
      if (overlaps(gate, oxide) || gap(gate, oxide) < t_.tgo_space_gate)
        fail(solution_, 0, "thin-oxide gate too close to ThickGateOx (TGO.d)");
    }
    add(kOxide, oxide);
    note << "ThickGateOx from " << oxide.x0.um() << " to " << oxide.x1.um() << " um; ";
  }
  out_.notes.push_back(note.str());
}

void Drawer::draw_strap() {
  if (solution_.strap < 0) fail(solution_, 0, "no VSS strap: the two VSS rails need a Metal2 strap in one column");
  int column = solution_.strap, line = solution_.strap_line;
  int owner = object("VSS");
  for (int track = 1; track < t_.tracks; ++track) claim(metal2_, "Metal2 of the VSS strap", column, track, "VSS", owner, line);
  for (int rail : {0, t_.tracks}) links_.join(owner, rail_object_.at(rail));

  // Metal2 from edge to edge, and a Via1 over each rail on a Metal1 pad
  Nm half_via = t_.via / 2;
  Nm vx = x(column);
  Nm pad = half_via + t_.via_m1_endcap;
  add(kMetal2, Rect{vx - t_.m2_width / 2, Nm(0), vx + t_.m2_width / 2, t_.cell_height}, "VSS");
  add(kMetal1, Rect{vx - pad, Nm(0), vx + pad, t_.strap_pad_top}, "VSS");
  add(kMetal1, Rect{vx - pad, t_.mirror_y(t_.strap_pad_top), vx + pad, t_.cell_height}, "VSS");
  for (Nm vy : {t_.strap_via_y, t_.mirror_y(t_.strap_via_y)})
    add(kVia1, Rect{vx - half_via, vy - half_via, vx + half_via, vy + half_via});
}

void Drawer::draw_routes() {
  Nm half_via = t_.via / 2;

  for (const Metal1Run& run : solution_.metal1) {
    if (t_.blocked[run.track]) fail(solution_, run.line, "Metal1 on blocked track " + std::to_string(run.track));
    int owner = object(run.net);
    m1_object_is_wire_[owner] = true;
    for (int column = run.from; column <= run.to; ++column)
      claim(metal1_, "Metal1", column, run.track, run.net, owner, run.line);
    Nm reach = half_via + t_.via_m1_endcap;
    add(kMetal1, Rect{x(run.from) - reach, y(run.track) - t_.m1_width / 2, x(run.to) + reach,
                      y(run.track) + t_.m1_width / 2}, run.net);
  }

  for (const Metal2Run& run : solution_.metal2) {
    if (run.from <= 0 || run.to >= t_.tracks) fail(solution_, run.line, "Metal2 reaches the cell's top or bottom edge");
    int owner = object(run.net);
    for (int track = run.from; track <= run.to; ++track)
      claim(metal2_, "Metal2", run.column, track, run.net, owner, run.line);
    add(kMetal2, Rect{x(run.column) - t_.m2_width / 2, y(run.from) - t_.m2_end, x(run.column) + t_.m2_width / 2,
                      y(run.to) + t_.m2_end}, run.net);
  }

  // Metal2 ends of different nets need a free grid point between them.
  for (auto& [point, slot] : metal2_) {
    auto above = metal2_.find({point.first, point.second + 1});
    if (above != metal2_.end() && above->second.first != slot.first)
      fail(solution_, 0, "Metal2 of " + slot.first + " and " + above->second.first + " meet end to end in column " +
                             std::to_string(point.first));
  }

  // Two runs of one net that end on neighbouring tracks leave a notch below M2.b.
  for (const Metal2Run& low : solution_.metal2) {
    for (const Metal2Run& high : solution_.metal2) {
      if (low.net != high.net || low.column != high.column || high.from != low.to + 1) continue;
      bool bridged = std::any_of(solution_.metal2.begin(), solution_.metal2.end(), [&](const Metal2Run& run) {
        return run.net == low.net && run.column == low.column && run.from <= low.to && run.to >= high.from;
      });
      if (!bridged)
        fail(solution_, high.line, "Metal2 of " + high.net + " leaves a notch below M2.b in column " +
                                       std::to_string(high.column));
    }
  }

  Nm side = half_via + t_.via_m1_side, end = half_via + t_.via_m1_endcap;
  std::set<std::tuple<int, int, std::string>> strip_vias;  // column, track, net
  for (const Via& via : solution_.vias) {
    auto lower = metal1_.find({via.column, via.track});
    auto upper = metal2_.find({via.column, via.track});
    if (lower == metal1_.end() || lower->second.first != via.net)
      fail(solution_, via.line, "via of " + via.net + " has no Metal1 of its net below");
    if (upper == metal2_.end() || upper->second.first != via.net)
      fail(solution_, via.line, "via of " + via.net + " has no Metal2 of its net above");
    for (int below : lower->second.second)
      for (int above : upper->second.second) links_.join(below, above);

    Nm vx = x(via.column), vy = y(via.track);
    add(kVia1, Rect{vx - half_via, vy - half_via, vx + half_via, vy + half_via});
    const Diffusion* strip = nullptr;
    for (auto& [key, diffusion] : diffusions_) {
      if (diffusion.column == via.column && via.track >= diffusion.first && via.track <= diffusion.last)
        strip = &diffusion;
    }
    if (strip) {
      // The pad's endcap runs along the strip; past the strip's end it comes
      // closer than M1.b to anything on the next track.
      for (int next : {via.track - 1, via.track + 1}) {
        if (next >= strip->first && next <= strip->last) continue;
        bool other_strip = false;
        for (auto& [key, diffusion] : diffusions_) {
          if (&diffusion != strip && diffusion.column == via.column && next >= diffusion.first && next <= diffusion.last)
            other_strip = true;
        }
        bool other_via = std::any_of(solution_.vias.begin(), solution_.vias.end(),
                                     [&](const Via& v) { return v.column == via.column && v.track == next; });
        if (other_strip || other_via)
          fail(solution_, via.line, "via pad at the end of a strip comes within M1.b of the pad on track " +
                                        std::to_string(next));
      }
      add(kMetal1, Rect{vx - side, vy - end, vx + side, vy + end}, via.net);
      strip_vias.insert({via.column, via.track, via.net});
    }
    else add(kMetal1, Rect{vx - end, vy - side, vx + end, vy + side}, via.net);
  }

  // Pads of one net on neighbouring tracks of a strip are wider than the strip
  // and leave a notch below M1.b between them, so the gap is filled.
  for (const auto& [column, track, net] : strip_vias) {
    if (strip_vias.count({column, track + 1, net}))
      add(kMetal1, Rect{x(column) - side, y(track), x(column) + side, y(track + 1)}, net);
  }
}

void Drawer::check_connections() {
  // M1.d: every Metal1 island holds a wire or a strip, never a lone pad.
  // Islands are judged on Metal1 alone, so they are rebuilt without vias.
  UnionFind metal1_only;
  metal1_only.parent.resize(links_.parent.size());
  std::iota(metal1_only.parent.begin(), metal1_only.parent.end(), 0);
  for (auto& [point, slot] : metal1_) {
    for (size_t i = 1; i < slot.second.size(); ++i) metal1_only.join(slot.second[0], slot.second[i]);
  }
  std::map<int, bool> m1_island_has_wire;
  for (auto& [object, wire] : m1_object_is_wire_) {
    int root = metal1_only.find(object);
    m1_island_has_wire[root] = m1_island_has_wire[root] || wire;
  }
  for (auto& [root, wire] : m1_island_has_wire) {
    if (!wire) fail(solution_, 0, "a Metal1 island of " + nets_of_object_[root] + " is a lone pad, below M1.d");
  }

  // every terminal of a net in one piece; the two VSS rails are joined above the cell
  std::map<std::string, std::set<int>> pieces;
  for (auto [object, line] : terminals_) pieces[nets_of_object_[object]].insert(links_.find(object));
  for (auto& [net, roots] : pieces) {
    if (roots.size() > 1) fail(solution_, 0, "net " + net + " is open: " + std::to_string(roots.size()) + " pieces");
  }
  for (auto& [key, diffusion] : diffusions_) {
    if (!diffusion.tie) continue;
    bool reaches = false;
    for (auto& [point, slot] : metal2_) {
      if (slot.first == diffusion.net && links_.find(slot.second.front()) == links_.find(diffusion.object)) reaches = true;
    }
    if (!reaches) fail(solution_, diffusion.line, "the well tie does not reach the " + diffusion.net + " Metal2 track");
  }
}

bool Drawer::is_strap(const Shape& shape) const {
  if (shape.net != "VSS") return false;
  if (shape.layer == kMetal2) return shape.box.y0 == Nm(0) && shape.box.y1 == t_.cell_height;
  return shape.layer == kMetal1 && ((shape.box.y0 == Nm(0) && shape.box.y1 == t_.strap_pad_top) ||
                                    (shape.box.y0 == t_.mirror_y(t_.strap_pad_top) && shape.box.y1 == t_.cell_height));
}

void Drawer::draw_pins() {
  std::map<std::string, std::string> direction;
  for (const Finger& finger : fingers_) {
    for (const std::string& net : {finger.drain, finger.source}) direction[net] = "OUTPUT";
  }
  for (const Finger& finger : fingers_) {
    if (!direction.count(finger.gate)) direction[finger.gate] = "INPUT";
  }

  LefMacro& macro = out_.macro;
  macro.name = cell_.name;
  macro.site = "IvliftDouble";
  macro.width = width_;
  macro.height = t_.cell_height;

  std::set<std::string> pin_nets(solution_.pins.begin(), solution_.pins.end());
  for (const std::string& port : cell_.ports) {
    if (port == "VDD" || port == "VSS" || port == "VDDH") continue;
    if (!pin_nets.count(port)) fail(solution_, 0, "port " + port + " is not listed in 'pins'");
  }

  Nm half_rail = t_.rail_width / 2;
  std::vector<Shape> metal = out_.layout.shapes;
  for (const std::string& port : cell_.ports) {
    LefPin pin;
    pin.name = port;
    if (port == "VSS" || port == "VDD") {
      pin.direction = "INOUT";
      pin.use = port == "VSS" ? "GROUND" : "POWER";
      pin.abutment = true;
      std::vector<int> tracks = port == "VSS" ? std::vector<int>{0, t_.tracks} : std::vector<int>{t_.tracks / 2};
      for (int track : tracks) {
        Rect rail{Nm(0), y(track) - half_rail, width_, y(track) + half_rail};
        pin.ports.push_back(LefRect{"Metal1", rail});
        add(kMetal1Pin, rail, port);
        out_.layout.labels.push_back(Label{kMetal1Text, Point{width_ / 2, y(track)}, port});
      }
      for (const Shape& shape : metal) {
        if (port == "VSS" && is_strap(shape)) {
          bool m2 = shape.layer == kMetal2;
          pin.ports.push_back(LefRect{m2 ? "Metal2" : "Metal1", shape.box});
          add(m2 ? kMetal2Pin : kMetal1Pin, shape.box, port);
        }
      }
    } else if (port == "VDDH") {
      pin.direction = "INOUT";
      pin.use = "POWER";
      for (const Shape& shape : metal) {
        if (shape.layer == kMetal2 && shape.net == port) {
          pin.ports.push_back(LefRect{"Metal2", shape.box});
          add(kMetal2Pin, shape.box, port);
        }
      }
      if (pin.ports.empty()) fail(solution_, 0, "VDDH has no Metal2 track");
      const Rect& first = pin.ports.front().box;
      out_.layout.labels.push_back(Label{kMetal2Text, Point{(first.x0 + first.x1) / 2, (first.y0 + first.y1) / 2}, port});
    } else {
      pin.direction = direction.count(port) ? direction[port] : "INPUT";
      pin.use = "SIGNAL";
      const Rect* label_at = nullptr;
      for (const Shape& shape : metal) {
        if (shape.layer == kMetal1 && shape.net == port) {
          pin.ports.push_back(LefRect{"Metal1", shape.box});
          add(kMetal1Pin, shape.box, port);
        }
      }
      if (pin.ports.empty()) fail(solution_, 0, "pin " + port + " has no Metal1");
      for (const LefRect& r : pin.ports) {
        if (!label_at || r.box.width() * r.box.height().v > label_at->width() * label_at->height().v) label_at = &r.box;
      }
      out_.layout.labels.push_back(
          Label{kMetal1Text, Point{(label_at->x0 + label_at->x1) / 2, (label_at->y0 + label_at->y1) / 2}, port});
    }
    macro.pins.push_back(pin);
  }

  // everything else on Metal1 and Metal2 is an obstruction
  std::set<std::string> ports(cell_.ports.begin(), cell_.ports.end());
  for (const Shape& shape : metal) {
    bool m1 = shape.layer == kMetal1, m2 = shape.layer == kMetal2;
    if (!m1 && !m2) continue;
    bool rail = (m1 && (shape.net == "VSS" || shape.net == "VDD") && shape.box.x0 == Nm(0) && shape.box.x1 == width_) ||
                is_strap(shape);
    bool pin = m1 ? ports.count(shape.net) && shape.net != "VSS" && shape.net != "VDD" && shape.net != "VDDH"
                  : shape.net == "VDDH" || is_strap(shape);
    if (rail || pin) continue;
    macro.obstructions.push_back(LefRect{m1 ? "Metal1" : "Metal2", shape.box});
  }
}

void Drawer::run_placement() {
  if (solution_.cell != cell_.name)
    fail(solution_, 0, "solution is for " + solution_.cell + ", the schematic is " + cell_.name);
  width_ = t_.site * solution_.sites;
  out_.layout.cell = cell_.name;
  out_.layout.width = width_;
  out_.layout.height = t_.cell_height;

  draw_rails();
  place_fingers();
  place_ties();
  draw_diffusions();
  draw_gates();
  draw_wells();
}

Drawing Drawer::run() {
  run_placement();
  draw_strap();
  draw_routes();
  check_connections();
  draw_pins();
  add(kBoundary, Rect{Nm(0), Nm(0), width_, t_.cell_height});
  return out_;
}

}  // namespace

Drawing draw(const Subckt& cell, const std::vector<Finger>& fingers, const Solution& solution, const Template& tmpl) {
  Drawer drawer(cell, fingers, solution, tmpl);
  return drawer.run();
}

void check_placement(const Subckt& cell, const std::vector<Finger>& fingers, const Solution& solution,
                     const Template& tmpl, bool partial) {
  Drawer drawer(cell, fingers, solution, tmpl, partial);
  drawer.run_placement();
}

Strip finger_strip(const Template& tmpl, const Finger& finger, Row row) {
  Solution origin;
  origin.origin = "strip";
  Nm reach = tmpl.cont / 2 + tmpl.cont_in_activ;
  const RowSpan& span = tmpl.span(finger.thick, finger.pmos);
  bool upper = row_is_upper(row);
  Rect activ = finger_span(tmpl, span, finger.w, upper, reach, origin, 0);
  Strip strip{-1, -1};
  for (int track = 0; track <= tmpl.tracks; ++track) {
    // A full-height thick finger reaches the track beside the middle rail; its
    // contacts stop one track short, where Metal1 may run.
    if (tmpl.blocked[track]) continue;
    if (tmpl.track_y(track) - reach >= activ.y0 && tmpl.track_y(track) + reach <= activ.y1) {
      if (strip.first < 0) strip.first = track;
      strip.last = track;
    }
  }
  return strip;
}

int rail_side_track(const Strip& eligible, Row row) {
  bool toward_lower = row == Row::N0 || row == Row::P1;
  return toward_lower ? eligible.first : eligible.last;
}

bool strip_starts_at_rail(const Finger& finger, const std::string& net) {
  if (finger.pmos) return net == "VDD" || (finger.thick && net == "VDDH");
  return net == "VSS";
}

int gate_contact_offset(int gate_columns) { return 1 + (gate_columns - 1) / 2; }

int finger_columns(const Template& tmpl, const Finger& finger) { return tmpl.gate_columns(finger.l) + 2; }

Strip tie_strip(const Template& tmpl, Row row) {
  int first = first_tie_track(tmpl);
  if (row_is_upper(row)) return Strip{tmpl.mirror_track(first + 1), tmpl.mirror_track(first)};
  return Strip{first, first + 1};
}

int gate_track(const Template& tmpl, const Finger& finger, Row row) {
  int track = tmpl.span(finger.thick, finger.pmos).gate_track;
  return row_is_upper(row) ? tmpl.mirror_track(track) : track;
}

}  // namespace cellgen
