#include "grid.h"

#include <algorithm>
#include <climits>
#include <cstdlib>
#include <functional>
#include <map>
#include <queue>
#include <set>

namespace cellbrute {

int Grid::net(const std::string& name) {
  auto found = std::find(names.begin(), names.end(), name);
  if (found != names.end()) return static_cast<int>(found - names.begin());
  names.push_back(name);
  return static_cast<int>(names.size()) - 1;
}

std::vector<Run> Grid::runs(const StripChoice& choice) const {
  std::vector<Run> found;
  const std::vector<int>& e = choice.eligible;
  for (size_t i = 0; i < e.size(); ++i) {
    for (size_t j = i; j < e.size(); ++j) {
      if (j > i && e[j] != e[j - 1] + 1) break;
      if (choice.low >= 0 && (e[i] > choice.low || e[j] < choice.high)) continue;
      found.push_back(Run{e[i], e[j]});
    }
  }
  if (choice.away >= 0 && e.size() == 1) {
    found.push_back(Run{std::min(e[0], choice.away), std::max(e[0], choice.away)});
  }
  // longest first, then nearest the low end
  std::stable_sort(found.begin(), found.end(), [](const Run& a, const Run& b) {
    return a.last - a.first > b.last - b.first;
  });
  return found;
}

std::vector<int> default_order(const Grid& grid) {
  std::vector<int> terminals(grid.names.size(), 0);
  for (const Piece& piece : grid.pieces) {
    if (piece.terminal) ++terminals[piece.net];
  }
  for (const StripChoice& choice : grid.choices) {
    if (choice.base < 0) ++terminals[choice.net];
  }
  std::vector<int> order;
  if (grid.spine_net != kFree) order.push_back(grid.spine_net);
  std::vector<int> rest;
  for (int net = 0; net < static_cast<int>(grid.names.size()); ++net) {
    if (net != grid.spine_net) rest.push_back(net);
  }
  std::stable_sort(rest.begin(), rest.end(), [&](int a, int b) {
    bool strap_a = a == grid.strap_net, strap_b = b == grid.strap_net;
    if (strap_a != strap_b) return strap_a;
    return terminals[a] > terminals[b];
  });
  order.insert(order.end(), rest.begin(), rest.end());
  return order;
}

namespace {

// WORKING STATE

// The routing so far, with the fixed metal of every net grouped into pieces
// that conduct in themselves (strips vertically, rails along the row).
struct Work {
  Routing r;
  std::vector<int> link;  // by node: group
  std::vector<std::vector<int>> groups;
  std::vector<int> group_net;
  std::vector<bool> group_terminal, group_lone;
};

class Core {
 public:
  explicit Core(const Grid& grid) : g_(grid), points_(grid.points()) {}

  const Grid& g_;
  int points_;

  int node(int layer, int p) const { return layer * points_ + p; }
  int point_of(int v) const { return v % points_; }
  int layer_of(int v) const { return v / points_; }

  Work start() const;
  int add_group(Work& w, int net, const std::vector<int>& nodes, bool terminal, bool lone) const;
  void merge_groups(Work& w, int into, int from) const;

  bool free_metal1(const Work& w, int p) const {
    return g_.wire_track[g_.track_of(p)] && w.r.owner[p] == kFree;
  }
  bool metal2_room(const Work& w, int p, int net) const;
  bool free_metal2(const Work& w, int p, int net) const {
    return w.r.owner[points_ + p] == kFree && metal2_room(w, p, net);
  }
  bool via_ok(const Work& w, int p, const std::set<int>& pending) const;
  bool has_via(const Work& w, int p, const std::set<int>& pending) const {
    return w.r.via[p] || pending.count(p);
  }

  // neighbours that conduct when both nodes belong to one net
  template <typename F>
  void adjacent(int v, F f) const {
    int p = point_of(v), column = g_.column_of(p), track = g_.track_of(p);
    if (layer_of(v) == kMetal1) {
      if (!g_.wire_track[track]) return;
      if (column > 0) f(v - g_.tracks);
      if (column + 1 < g_.columns) f(v + g_.tracks);
    } else {
      if (!g_.metal2_track[track]) return;
      if (track > 0 && g_.metal2_track[track - 1]) f(v - 1);
      if (track + 1 < g_.tracks && g_.metal2_track[track + 1]) f(v + 1);
    }
  }

  std::vector<int> component(const Work& w, int from) const;
  std::vector<std::vector<int>> terminal_components(const Work& w, int net) const;
  bool decide_strip(Work& w, int choice, const Run& run) const;
  bool run_fits(const Work& w, const StripChoice& choice, const Run& run) const;
  bool place_spine(Work& w, int column) const;
  bool place_strap(Work& w, int column) const;
  bool strap_column_free(const Work& w, int column) const;
  std::vector<int> lone_islands(const Work& w, int net) const;
  std::vector<int> stub_sides(const Work& w, int v) const;
  bool witness(const Work& w, int p, int net) const;
  bool reachable(const Work& w, int net) const;
  bool cuts_hold(const Work& w, const std::vector<bool>& done) const;
};

Work Core::start() const {
  Work w;
  w.r.owner.assign(2 * points_, kFree);
  w.r.via.assign(points_, false);
  w.r.strip.assign(points_, -1);
  w.r.decided.assign(g_.choices.size(), -1);
  w.r.chosen.assign(g_.choices.size(), Run{});
  w.link.assign(2 * points_, -1);
  for (int p = 0; p < points_; ++p) {
    if (g_.metal2_closed[p]) w.r.owner[points_ + p] = -2;
  }
  for (const Piece& piece : g_.pieces) add_group(w, piece.net, piece.nodes, piece.terminal, piece.lone);
  for (const StripChoice& choice : g_.choices) {
    if (choice.base < 0) continue;
    int span = static_cast<int>(w.r.spans.size());
    w.r.spans.push_back(Run{choice.low, choice.high});
    w.r.span_column.push_back(choice.column);
    for (int track = choice.low; track <= choice.high; ++track) w.r.strip[g_.point(choice.column, track)] = span;
  }
  return w;
}

int Core::add_group(Work& w, int net, const std::vector<int>& nodes, bool terminal, bool lone) const {
  int id = static_cast<int>(w.groups.size());
  w.groups.push_back({});
  w.group_net.push_back(net);
  w.group_terminal.push_back(terminal);
  w.group_lone.push_back(lone);
  for (int v : nodes) {
    if (w.link[v] >= 0 && w.link[v] != id) {
      merge_groups(w, id, w.link[v]);
      continue;
    }
    w.r.owner[v] = net;
    w.link[v] = id;
    w.groups[id].push_back(v);
  }
  return id;
}

void Core::merge_groups(Work& w, int into, int from) const {
  for (int v : w.groups[from]) {
    w.link[v] = into;
    w.groups[into].push_back(v);
  }
  w.groups[from].clear();
  w.group_terminal[into] = w.group_terminal[into] || w.group_terminal[from];
  w.group_lone[into] = false;
}

bool Core::metal2_room(const Work& w, int p, int net) const {
  int track = g_.track_of(p);
  if (!g_.metal2_track[track] || g_.metal2_closed[p]) return false;
  int here = w.r.owner[points_ + p];
  if (here != kFree && here != net) return false;
  if (!g_.metal2_gap) return true;
  for (int next : {track - 1, track + 1}) {
    if (next < 0 || next >= g_.tracks) continue;
    int owner = w.r.owner[points_ + p - track + next];
    if (owner >= 0 && owner != net) return false;
  }
  return true;
}

// A via pad on a strip end may not face another strip or another via on the
// next track, as draw() checks.
bool Core::via_ok(const Work& w, int p, const std::set<int>& pending) const {
  if (!g_.strip_pads) return true;
  int column = g_.column_of(p), track = g_.track_of(p);
  int span = w.r.strip[p];
  for (int next : {track - 1, track + 1}) {
    if (next < 0 || next >= g_.tracks) continue;
    int q = g_.point(column, next);
    if (span >= 0 && (next < w.r.spans[span].first || next > w.r.spans[span].last)) {
      if (has_via(w, q, pending) || w.r.strip[q] >= 0) return false;
    }
    int other = w.r.strip[q];
    if (other >= 0 && has_via(w, q, pending) && (track < w.r.spans[other].first || track > w.r.spans[other].last))
      return false;
  }
  return true;
}

std::vector<int> Core::component(const Work& w, int from) const {
  int net = w.r.owner[from];
  std::vector<int> seen{from};
  std::set<int> visited{from};
  for (size_t i = 0; i < seen.size(); ++i) {
    int v = seen[i];
    auto visit = [&](int u) {
      if (w.r.owner[u] == net && visited.insert(u).second) seen.push_back(u);
    };
    adjacent(v, visit);
    int p = point_of(v);
    if (w.r.via[p]) visit(layer_of(v) == kMetal1 ? points_ + p : p);
    if (w.link[v] >= 0) {
      for (int u : w.groups[w.link[v]]) visit(u);
    }
  }
  return seen;
}

std::vector<std::vector<int>> Core::terminal_components(const Work& w, int net) const {
  std::vector<std::vector<int>> found;
  std::set<int> covered;
  for (size_t id = 0; id < w.groups.size(); ++id) {
    if (w.group_net[id] != net || !w.group_terminal[id] || w.groups[id].empty()) continue;
    int v = w.groups[id].front();
    if (covered.count(v)) continue;
    std::vector<int> part = component(w, v);
    covered.insert(part.begin(), part.end());
    found.push_back(part);
  }
  return found;
}

bool Core::run_fits(const Work& w, const StripChoice& choice, const Run& run) const {
  for (int track = run.first; track <= run.last; ++track) {
    int p = g_.point(choice.column, track);
    int owner = w.r.owner[p];
    bool own_base = choice.base >= 0 && track >= choice.low && track <= choice.high;
    if (!own_base && owner != kFree) return false;
    if (!g_.wire_track[track]) return false;
  }
  // a via on another strip's end must not face the new strip
  for (int track = run.first - 1; track <= run.last + 1; ++track) {
    if (track < 0 || track >= g_.tracks || (track >= run.first && track <= run.last)) continue;
    int q = g_.point(choice.column, track);
    if (!w.r.via[q]) continue;
    int other = w.r.strip[q];
    int inside = track < run.first ? track + 1 : track - 1;
    if (other >= 0 && (inside < w.r.spans[other].first || inside > w.r.spans[other].last)) return false;
  }
  return true;
}

bool Core::decide_strip(Work& w, int index, const Run& run) const {
  const StripChoice& choice = g_.choices[index];
  if (!run_fits(w, choice, run)) return false;
  std::vector<int> nodes;
  for (int track = run.first; track <= run.last; ++track) nodes.push_back(g_.point(choice.column, track));
  bool lengthened = choice.away >= 0 && run.first <= choice.away && choice.away <= run.last;
  bool lone = run.first == run.last && choice.rail < 0 && !lengthened;
  if (choice.base >= 0) {
    int base = w.link[g_.pieces[choice.base].nodes.front()];
    for (int v : nodes) {
      if (w.link[v] == base) continue;
      w.r.owner[v] = choice.net;
      w.link[v] = base;
      w.groups[base].push_back(v);
    }
    int span = w.r.strip[g_.point(choice.column, choice.low)];
    w.r.spans[span] = run;
    for (int track = run.first; track <= run.last; ++track) w.r.strip[g_.point(choice.column, track)] = span;
  } else {
    add_group(w, choice.net, nodes, true, lone);
    int span = static_cast<int>(w.r.spans.size());
    w.r.spans.push_back(run);
    w.r.span_column.push_back(choice.column);
    for (int track = run.first; track <= run.last; ++track) w.r.strip[g_.point(choice.column, track)] = span;
  }
  w.r.decided[index] = 1;
  w.r.chosen[index] = run;
  return true;
}

bool Core::place_spine(Work& w, int column) const {
  std::vector<int> nodes;
  for (int track = g_.spine_first; track <= g_.spine_last; ++track) {
    int p = g_.point(column, track);
    if (!free_metal2(w, p, g_.spine_net) && w.r.owner[points_ + p] != g_.spine_net) return false;
    nodes.push_back(points_ + p);
  }
  add_group(w, g_.spine_net, nodes, true, false);
  w.r.spine = column;
  return true;
}

bool Core::strap_column_free(const Work& w, int column) const {
  for (int track = 0; track < g_.tracks; ++track) {
    if (!g_.metal2_track[track]) continue;
    int p = g_.point(column, track);
    int owner = w.r.owner[points_ + p];
    if ((owner != kFree && owner != g_.strap_net) || g_.metal2_closed[p]) return false;
  }
  return column != w.r.spine;
}

bool Core::place_strap(Work& w, int column) const {
  if (!strap_column_free(w, column)) return false;
  std::vector<int> nodes;
  for (int track = 0; track < g_.tracks; ++track) {
    if (g_.metal2_track[track]) nodes.push_back(points_ + g_.point(column, track));
  }
  int id = add_group(w, g_.strap_net, nodes, false, false);
  for (int piece : g_.strap_joins) {
    int other = w.link[g_.pieces[piece].nodes.front()];
    if (other != id) merge_groups(w, id, other);
  }
  w.group_terminal[id] = true;
  w.r.strap = column;
  return true;
}

// Metal1 islands of a net with no wire: a lone contact or a bare via pad.
std::vector<int> Core::lone_islands(const Work& w, int net) const {
  std::vector<int> found;
  for (int p = 0; p < points_; ++p) {
    if (w.r.owner[p] != net) continue;
    int group = w.link[p];
    bool bare = group < 0 || (w.group_lone[group] && w.groups[group].size() == 1);
    if (!bare) continue;
    bool wired = false;
    adjacent(p, [&](int u) { wired = wired || w.r.owner[u] == net; });
    if (!wired) found.push_back(p);
  }
  return found;
}

std::vector<int> Core::stub_sides(const Work& w, int p) const {
  std::vector<int> sides;
  if (!g_.wire_track[g_.track_of(p)]) return sides;
  adjacent(p, [&](int u) {
    if (free_metal1(w, u)) sides.push_back(u);
  });
  return sides;
}

bool Core::witness(const Work& w, int p, int net) const {
  int column = g_.column_of(p), track = g_.track_of(p);
  if (!g_.wire_track[track]) return false;
  for (int next = track - 1; next <= track + 1; ++next) {
    if (next < 0 || next >= g_.tracks) continue;
    int owner = w.r.owner[points_ + g_.point(column, next)];
    if (owner >= 0 && owner != net) return false;
    if (w.r.strap == column && g_.metal2_track[next] && net != g_.strap_net) return false;
  }
  return true;
}

// Relaxed reachability: every piece of a net must be reachable from its first
// through its own or free nodes, ignoring the other unrouted nets.
bool Core::reachable(const Work& w, int net) const {
  if (net == g_.strap_net && w.r.strap < 0) return true;
  std::vector<std::vector<int>> parts = terminal_components(w, net);
  std::vector<int> wanted;  // undecided strips of the net
  for (size_t i = 0; i < g_.choices.size(); ++i) {
    if (g_.choices[i].net == net && w.r.decided[i] < 0 && g_.choices[i].base < 0) wanted.push_back(static_cast<int>(i));
  }
  if (parts.size() + wanted.size() <= 1) return true;

  std::vector<char> seen(2 * points_, 0);
  std::vector<int> queue;
  auto open = [&](int v) {
    if (seen[v]) return false;
    int p = point_of(v);
    if (w.r.owner[v] == net) return true;
    if (layer_of(v) == kMetal1) return free_metal1(w, p);
    return free_metal2(w, p, net);
  };
  auto push = [&](int v) {
    if (open(v)) {
      seen[v] = 1;
      queue.push_back(v);
    }
  };
  if (!parts.empty()) {
    for (int v : parts.front()) push(v);
  } else {
    const StripChoice& choice = g_.choices[wanted.front()];
    for (int track : choice.eligible) push(g_.point(choice.column, track));
  }
  for (size_t i = 0; i < queue.size(); ++i) {
    int v = queue[i];
    adjacent(v, push);
    int p = point_of(v);
    int other = layer_of(v) == kMetal1 ? points_ + p : p;
    if (open(other)) {
      bool lands = layer_of(other) == kMetal1 ? (w.r.owner[p] == net || free_metal1(w, p)) : true;
      if (lands) push(other);
    }
    if (w.link[v] >= 0) {
      for (int u : w.groups[w.link[v]]) push(u);
    }
  }
  for (const std::vector<int>& part : parts) {
    if (!seen[part.front()]) return false;
  }
  for (int index : wanted) {
    const StripChoice& choice = g_.choices[index];
    bool any = false;
    for (int track : choice.eligible) any = any || seen[g_.point(choice.column, track)];
    if (!any) return false;
  }
  return true;
}

// Metal2 runs along columns only, so every net with pieces on both sides of a
// column boundary needs its own Metal1 track across it. Rails carry their own
// nets across.
bool Core::cuts_hold(const Work& w, const std::vector<bool>& done) const {
  int nets = static_cast<int>(g_.names.size());
  std::vector<int> low(nets, INT_MAX), high(nets, -1);
  for (int net = 0; net < nets; ++net) {
    if (done[net]) continue;
    bool spans_row = false;
    for (const std::vector<int>& part : terminal_components(w, net)) {
      int lo = INT_MAX, hi = -1;
      for (int v : part) {
        int column = g_.column_of(point_of(v));
        lo = std::min(lo, column);
        hi = std::max(hi, column);
      }
      low[net] = std::min(low[net], lo);
      high[net] = std::max(high[net], hi);
      spans_row = spans_row || (lo == 0 && hi == g_.columns - 1);
    }
    // a rail reaches every column, so the net needs no Metal1 across
    if (spans_row) {
      low[net] = INT_MAX;
      continue;
    }
    for (size_t i = 0; i < g_.choices.size(); ++i) {
      const StripChoice& choice = g_.choices[i];
      if (choice.net != net || w.r.decided[i] >= 0 || choice.base >= 0) continue;
      low[net] = std::min(low[net], choice.column);
      high[net] = std::max(high[net], choice.column);
    }
  }

  for (int boundary = 0; boundary + 1 < g_.columns; ++boundary) {
    std::vector<int> crossing;
    for (int net = 0; net < nets; ++net) {
      if (done[net] || low[net] > boundary || high[net] <= boundary) continue;
      bool across = false;
      for (int track = 0; track < g_.tracks && !across; ++track) {
        if (!g_.wire_track[track]) continue;
        across = w.r.owner[g_.point(boundary, track)] == net && w.r.owner[g_.point(boundary + 1, track)] == net;
      }
      if (!across) crossing.push_back(net);
    }
    if (crossing.empty()) continue;

    // match nets to tracks on which both points are free or their own
    std::vector<int> track_net(g_.tracks, -1);
    std::function<bool(int, std::vector<bool>&)> assign = [&](int net, std::vector<bool>& tried) {
      for (int track = 0; track < g_.tracks; ++track) {
        if (!g_.wire_track[track] || tried[track]) continue;
        int a = w.r.owner[g_.point(boundary, track)], b = w.r.owner[g_.point(boundary + 1, track)];
        if ((a != kFree && a != net) || (b != kFree && b != net)) continue;
        tried[track] = true;
        if (track_net[track] < 0 || assign(track_net[track], tried)) {
          track_net[track] = net;
          return true;
        }
      }
      return false;
    };
    for (int net : crossing) {
      std::vector<bool> tried(g_.tracks, false);
      if (!assign(net, tried)) return false;
    }
  }
  return true;
}

// SEQUENTIAL ROUTER

class Sequential {
 public:
  Sequential(const Grid& grid, bool whole_strips) : core_(grid), g_(grid), whole_(whole_strips) {}
  bool run(const std::vector<int>& order, int spine, int strap, Routing& routing, std::string& failure);
  int failed = kFree;

 private:
  Core core_;
  const Grid& g_;
  bool whole_;
  Work w_;

  bool decide(int net, std::string& failure);
  bool connect(int net, const std::vector<int>& from, std::function<bool(int)> goal, std::string& failure);
  bool finish_net(int net, std::string& failure);
};

bool Sequential::decide(int net, std::string& failure) {
  for (size_t i = 0; i < g_.choices.size(); ++i) {
    const StripChoice& choice = g_.choices[i];
    if (choice.net != net || w_.r.decided[i] >= 0) continue;
    std::vector<Run> runs = g_.runs(choice);
    if (choice.base >= 0) {
      runs = {Run{choice.low, choice.high}};
    } else if (!whole_) {
      std::stable_sort(runs.begin(), runs.end(), [&](const Run& a, const Run& b) {
        auto rank = [&](const Run& run) {
          int length = run.last - run.first;
          return length == 0 ? 2 : length;
        };
        return rank(a) < rank(b);
      });
    }
    bool placed = false;
    for (const Run& run : runs) {
      if (core_.decide_strip(w_, static_cast<int>(i), run)) {
        placed = true;
        break;
      }
    }
    if (!placed) {
      failure = "no room for the strip of " + g_.names[net] + " in column " + std::to_string(choice.column);
      return false;
    }
  }
  return true;
}

// Dijkstra from one piece of the net to any node that joins another piece or
// meets the goal; lowest node first on equal cost, so every run repeats.
bool Sequential::connect(int net, const std::vector<int>& from, std::function<bool(int)> goal, std::string& failure) {
  int nodes = 2 * core_.points_;
  std::vector<int> cost(nodes, INT_MAX), parent(nodes, -1);
  std::vector<char> source(nodes, 0);
  using Entry = std::pair<int, int>;
  std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
  for (int v : from) {
    source[v] = 1;
    cost[v] = 0;
    queue.push({0, v});
  }
  std::vector<int> reserved(core_.points_, 0);
  for (size_t i = 0; i < g_.choices.size(); ++i) {
    const StripChoice& choice = g_.choices[i];
    if (w_.r.decided[i] >= 0 || choice.net == net) continue;
    for (int track : choice.eligible) reserved[g_.point(choice.column, track)] += 3;
  }
  auto joins = [&](int v) {
    if (goal && goal(v)) return true;
    bool other = false;
    core_.adjacent(v, [&](int u) { other = other || (w_.r.owner[u] == net && !source[u]); });
    return other;
  };

  int reached = -1;
  while (!queue.empty()) {
    auto [here, v] = queue.top();
    queue.pop();
    if (here > cost[v]) continue;
    if (!source[v] && (w_.r.owner[v] == net || joins(v))) {
      reached = v;
      break;
    }
    int p = core_.point_of(v);
    auto relax = [&](int u, int step) {
      if (cost[v] + step < cost[u]) {
        cost[u] = cost[v] + step;
        parent[u] = v;
        queue.push({cost[u], u});
      }
    };
    core_.adjacent(v, [&](int u) {
      if (source[u] || w_.r.owner[u] == net) return;
      int q = core_.point_of(u);
      bool open = core_.layer_of(u) == kMetal1 ? core_.free_metal1(w_, q) : core_.free_metal2(w_, q, net);
      if (open) relax(u, g_.step_cost + (core_.layer_of(u) == kMetal1 ? reserved[q] : 0));
    });
    int other = core_.layer_of(v) == kMetal1 ? core_.points_ + p : p;
    if (source[other] || !core_.via_ok(w_, p, {})) continue;
    if (w_.r.owner[other] == net) {
      relax(other, g_.via_cost);
      continue;
    }
    bool open = core_.layer_of(other) == kMetal1 ? core_.free_metal1(w_, p) : core_.free_metal2(w_, p, net);
    if (open) relax(other, g_.via_cost + (core_.layer_of(other) == kMetal1 ? reserved[p] : 0));
  }
  if (reached < 0) {
    failure = "no path for " + g_.names[net];
    return false;
  }

  std::set<int> vias;
  for (int v = reached; parent[v] >= 0; v = parent[v]) {
    int u = parent[v];
    if (core_.layer_of(u) != core_.layer_of(v)) vias.insert(core_.point_of(v));
  }
  for (int p : vias) {
    std::set<int> others(vias);
    others.erase(p);
    if (!core_.via_ok(w_, p, others)) {
      failure = "via pads of " + g_.names[net] + " at a strip end in column " + std::to_string(g_.column_of(p));
      return false;
    }
  }
  for (int v = reached; v >= 0 && !source[v]; v = parent[v]) w_.r.owner[v] = net;
  for (int p : vias) w_.r.via[p] = true;
  return true;
}

bool Sequential::finish_net(int net, std::string& failure) {
  for (int p : core_.lone_islands(w_, net)) {
    std::vector<int> sides = core_.stub_sides(w_, p);
    if (sides.empty()) {
      failure = "no room for a wire on a lone contact of " + g_.names[net];
      return false;
    }
    w_.r.owner[sides.front()] = net;
  }
  return true;
}

bool Sequential::run(const std::vector<int>& order, int spine, int strap, Routing& routing, std::string& failure) {
  w_ = core_.start();
  for (int net : order) {
    failed = net;
    if (net == g_.spine_net && !core_.place_spine(w_, spine)) {
      failure = "the pin column " + std::to_string(spine) + " is not free";
      return false;
    }
    if (net == g_.strap_net && !g_.strap_routes) continue;
    if (net == g_.strap_net && (strap < 0 || !core_.place_strap(w_, strap))) {
      failure = "the strap column " + std::to_string(strap) + " is not free";
      return false;
    }
    if (!decide(net, failure)) return false;
    while (true) {
      std::vector<std::vector<int>> parts = core_.terminal_components(w_, net);
      if (parts.size() <= 1) break;
      if (!connect(net, parts.front(), nullptr, failure)) return false;
    }
    if (!finish_net(net, failure)) return false;
  }

  failed = kFree;
  if (g_.strap_net != kFree && w_.r.strap < 0) {
    for (int column = 0; column < g_.columns && w_.r.strap < 0; ++column) core_.place_strap(w_, column);
    if (w_.r.strap < 0) {
      failure = "no column is free for the strap";
      return false;
    }
  }
  for (int net : g_.pins) {
    failed = net;
    bool clear = false;
    for (int p = 0; p < core_.points_ && !clear; ++p) clear = w_.r.owner[p] == net && core_.witness(w_, p, net);
    if (clear) continue;
    std::vector<std::vector<int>> parts = core_.terminal_components(w_, net);
    if (parts.empty()) continue;
    auto goal = [&](int v) { return core_.layer_of(v) == kMetal1 && core_.witness(w_, core_.point_of(v), net); };
    if (!connect(net, parts.front(), goal, failure)) {
      failure = "pin " + g_.names[net] + " has no point clear of other Metal2";
      return false;
    }
    if (!finish_net(net, failure)) return false;
  }
  routing = w_.r;
  return true;
}

// COMPLETE SEARCH

class Complete {
 public:
  Complete(const Grid& grid, const std::vector<int>& order, const RouteLimits& limits, RouteCounts& counts, Judge judge,
           void* context)
      : core_(grid), g_(grid), order_(order), limits_(limits), counts_(counts), judge_(judge), context_(context) {}

  RouteOutcome run(Routing& routing);

 private:
  Core core_;
  const Grid& g_;
  std::vector<int> order_;
  const RouteLimits& limits_;
  RouteCounts& counts_;
  Judge judge_;
  void* context_;
  bool stopped_ = false;
  Routing found_;

  bool tick() {
    if (++counts_.nodes > limits_.max_nodes) stopped_ = true;
    return !stopped_;
  }
  bool prune(const Work& w, size_t step) const;
  std::vector<int> columns_near(const Work& w, int net) const;
  bool net_step(const Work& w, size_t step);
  bool choose_strips(const Work& w, size_t step, const std::vector<int>& pending, size_t next);
  bool connect(const Work& w, size_t step);
  bool stubs(const Work& w, int net, std::function<bool(const Work&)> then);
  bool paths(const Work& w, int net, const std::vector<int>& from, std::function<bool(int, const Work&)> goal,
             std::function<bool(const Work&)> then);
  bool finish(const Work& w);
  bool witnesses(const Work& w, size_t index);
};

// Columns nearest the net's own pieces first; the order only saves time.
std::vector<int> Complete::columns_near(const Work& w, int net) const {
  std::vector<int> near;
  for (int v = 0; v < core_.points_; ++v) {
    if (w.r.owner[v] == net && w.link[v] >= 0 && w.groups[w.link[v]].size() < static_cast<size_t>(g_.columns))
      near.push_back(g_.column_of(v));
  }
  for (const StripChoice& choice : g_.choices) {
    if (choice.net == net) near.push_back(choice.column);
  }
  std::vector<int> columns(g_.columns);
  for (int column = 0; column < g_.columns; ++column) columns[column] = column;
  auto distance = [&](int column) {
    int best = g_.columns;
    for (int other : near) best = std::min(best, std::abs(column - other));
    return best;
  };
  std::stable_sort(columns.begin(), columns.end(), [&](int a, int b) { return distance(a) < distance(b); });
  return columns;
}

bool Complete::prune(const Work& w, size_t step) const {
  std::vector<bool> done(g_.names.size(), false);
  for (size_t i = 0; i < step && i < order_.size(); ++i) done[order_[i]] = true;
  for (size_t i = step; i < order_.size(); ++i) {
    if (!core_.reachable(w, order_[i])) return true;
    for (int p : core_.lone_islands(w, order_[i])) {
      if (core_.stub_sides(w, p).empty()) return true;
    }
  }
  if (!core_.cuts_hold(w, done)) return true;
  if (g_.strap_net != kFree && w.r.strap < 0) {
    bool any = false;
    for (int column = 0; column < g_.columns && !any; ++column) any = core_.strap_column_free(w, column);
    if (!any) return true;
  }
  return false;
}

RouteOutcome Complete::run(Routing& routing) {
  Work w = core_.start();
  bool routed = !prune(w, 0) && net_step(w, 0);
  if (routed) {
    routing = found_;
    return RouteOutcome::routed;
  }
  return stopped_ ? RouteOutcome::limit : RouteOutcome::unroutable;
}

bool Complete::net_step(const Work& w, size_t step) {
  if (stopped_) return false;
  if (step == order_.size()) return finish(w);
  int net = order_[step];

  std::vector<int> pending;
  for (size_t i = 0; i < g_.choices.size(); ++i) {
    if (g_.choices[i].net == net && w.r.decided[i] < 0) pending.push_back(static_cast<int>(i));
  }

  // the pin column and a strap that gates reach are chosen with their net
  if (net == g_.spine_net && w.r.spine < 0) {
    for (int column : columns_near(w, net)) {
      if (!tick()) return false;
      Work next = w;
      if (!core_.place_spine(next, column) || prune(next, step)) continue;
      if (choose_strips(next, step, pending, 0)) return true;
      if (stopped_) return false;
    }
    return false;
  }
  if (net == g_.strap_net && !g_.strap_routes) return net_step(w, step + 1);
  if (net == g_.strap_net && w.r.strap < 0) {
    for (int column : columns_near(w, net)) {
      if (!tick()) return false;
      Work next = w;
      if (!core_.place_strap(next, column) || prune(next, step)) continue;
      if (choose_strips(next, step, pending, 0)) return true;
      if (stopped_) return false;
    }
    return false;
  }
  return choose_strips(w, step, pending, 0);
}

bool Complete::choose_strips(const Work& w, size_t step, const std::vector<int>& pending, size_t next) {
  if (next == pending.size()) return connect(w, step);
  const StripChoice& choice = g_.choices[pending[next]];
  std::vector<Run> runs = g_.runs(choice);
  // A supply strip of a net with nothing to route keeps its shortest run:
  // a longer one only takes room from other nets.
  bool routes = core_.terminal_components(w, choice.net).size() > 1 || choice.net == g_.spine_net;
  if (choice.base >= 0 && !routes) runs = {Run{choice.low, choice.high}};
  for (const Run& run : runs) {
    if (!tick()) return false;
    Work after = w;
    if (!core_.decide_strip(after, pending[next], run) || prune(after, step)) continue;
    if (choose_strips(after, step, pending, next + 1)) return true;
    if (stopped_) return false;
  }
  return false;
}

bool Complete::connect(const Work& w, size_t step) {
  if (!tick() || prune(w, step)) return false;
  int net = order_[step];
  std::vector<std::vector<int>> parts = core_.terminal_components(w, net);
  if (parts.size() <= 1) {
    return stubs(w, net, [&](const Work& done) { return !prune(done, step + 1) && net_step(done, step + 1); });
  }
  return paths(w, net, parts.front(), nullptr, [&](const Work& after) { return connect(after, step); });
}

// Every lone Metal1 island gets one pitch of wire, on either side.
bool Complete::stubs(const Work& w, int net, std::function<bool(const Work&)> then) {
  std::vector<int> lone = core_.lone_islands(w, net);
  if (lone.empty()) return then(w);
  for (int side : core_.stub_sides(w, lone.front())) {
    if (!tick()) return false;
    Work next = w;
    next.r.owner[side] = net;
    if (stubs(next, net, then)) return true;
    if (stopped_) return false;
  }
  return false;
}

// Every induced path from one piece of the net to another piece or to a goal
// node: no node of it but the last touches the net's metal, and none touches
// an earlier node of the path but its predecessor. A routing that exists
// reduces to such paths, so none is lost.
bool Complete::paths(const Work& w, int net, const std::vector<int>& from, std::function<bool(int, const Work&)> goal,
                     std::function<bool(const Work&)> then) {
  int points = core_.points_;
  std::vector<char> start(2 * points, 0), on_path(2 * points, 0);
  for (int v : from) start[v] = 1;
  std::vector<int> path;
  std::set<int> pending_vias;

  // distance to the nearest other piece, to try short paths first
  std::vector<int> far(2 * points, INT_MAX);
  {
    std::vector<int> queue;
    for (int v = 0; v < 2 * points; ++v) {
      if (w.r.owner[v] == net && !start[v]) {
        far[v] = 0;
        queue.push_back(v);
      }
    }
    for (size_t i = 0; i < queue.size(); ++i) {
      int v = queue[i];
      auto step = [&](int u) {
        if (far[u] == INT_MAX) {
          far[u] = far[v] + 1;
          queue.push_back(u);
        }
      };
      core_.adjacent(v, step);
      step(core_.layer_of(v) == kMetal1 ? v + points : v - points);
    }
  }

  auto commit = [&](int last_via_point) {
    Work next = w;
    for (int v : path) next.r.owner[v] = net;
    for (int p : pending_vias) next.r.via[p] = true;
    if (last_via_point >= 0) next.r.via[last_via_point] = true;
    return next;
  };

  std::function<bool(int)> extend = [&](int v) -> bool {
    if (!tick()) return false;
    std::vector<std::pair<int, int>> moves;  // far, node
    core_.adjacent(v, [&](int u) { moves.push_back({far[u], u}); });
    int twin = core_.layer_of(v) == kMetal1 ? v + points : v - points;
    moves.push_back({far[twin] + 1, twin});
    std::stable_sort(moves.begin(), moves.end());

    for (auto [distance, u] : moves) {
      int p = core_.point_of(u);
      bool via = u == twin;
      if (start[u] || on_path[u]) continue;
      if (via && !core_.via_ok(w, p, pending_vias)) continue;

      if (w.r.owner[u] == net) {
        // only a via reaches another piece directly; a step would have touched it
        if (!via) continue;
        Work next = commit(p);
        if (then(next)) return true;
        if (stopped_) return false;
        continue;
      }
      bool open = core_.layer_of(u) == kMetal1 ? core_.free_metal1(w, p) : core_.free_metal2(w, p, net);
      if (!open) continue;

      bool touches_start = false, touches_path = false, touches_other = false;
      core_.adjacent(u, [&](int x) {
        if (x == v) return;
        if (start[x]) touches_start = true;
        else if (on_path[x]) touches_path = true;
        else if (w.r.owner[x] == net) touches_other = true;
      });
      if (touches_start || touches_path) continue;

      on_path[u] = 1;
      path.push_back(u);
      if (via) pending_vias.insert(p);
      bool done = false;
      if (touches_other) {
        Work next = commit(-1);
        done = then(next);
      } else if (goal && goal(u, w)) {
        Work next = commit(-1);
        done = then(next);
      } else {
        done = extend(u);
      }
      if (via) pending_vias.erase(p);
      path.pop_back();
      on_path[u] = 0;
      if (done) return true;
      if (stopped_) return false;
    }
    return false;
  };

  std::vector<int> starts(from);
  std::stable_sort(starts.begin(), starts.end(), [&](int a, int b) {
    int best_a = INT_MAX, best_b = INT_MAX;
    core_.adjacent(a, [&](int u) { best_a = std::min(best_a, far[u]); });
    core_.adjacent(b, [&](int u) { best_b = std::min(best_b, far[u]); });
    best_a = std::min(best_a, far[core_.layer_of(a) == kMetal1 ? a + points : a - points]);
    best_b = std::min(best_b, far[core_.layer_of(b) == kMetal1 ? b + points : b - points]);
    return best_a < best_b;
  });
  for (int v : starts) {
    if (extend(v)) return true;
    if (stopped_) return false;
  }
  return false;
}

bool Complete::finish(const Work& w) {
  if (g_.strap_net != kFree && w.r.strap < 0) {
    for (int column = 0; column < g_.columns; ++column) {
      if (!tick()) return false;
      Work next = w;
      if (!core_.place_strap(next, column)) continue;
      if (witnesses(next, 0)) return true;
      if (stopped_) return false;
    }
    return false;
  }
  return witnesses(w, 0);
}

bool Complete::witnesses(const Work& w, size_t index) {
  if (index == g_.pins.size()) {
    ++counts_.attempts;
    if (judge_ && !judge_(g_, w.r, context_)) {
      ++counts_.rejected;
      return false;
    }
    found_ = w.r;
    return true;
  }
  int net = g_.pins[index];
  for (int p = 0; p < core_.points_; ++p) {
    if (w.r.owner[p] == net && core_.witness(w, p, net)) return witnesses(w, index + 1);
  }
  std::vector<std::vector<int>> parts = core_.terminal_components(w, net);
  if (parts.empty()) return false;
  auto goal = [&](int v, const Work& state) {
    return core_.layer_of(v) == kMetal1 && core_.witness(state, core_.point_of(v), net);
  };
  return paths(w, net, parts.front(), goal, [&](const Work& after) {
    return stubs(after, net, [&](const Work& done) { return witnesses(done, index + 1); });
  });
}

}  // namespace

bool pin_clear(const Grid& grid, const Routing& routing, int net) {
  Core core(grid);
  Work w;
  w.r = routing;
  for (int p = 0; p < grid.points(); ++p) {
    if (routing.owner[p] == net && core.witness(w, p, net)) return true;
  }
  return false;
}

bool route_in_order(const Grid& grid, const std::vector<int>& order, int spine, int strap, bool whole_strips,
                    Routing& routing, std::string& failure, int& failed_net) {
  Sequential router(grid, whole_strips);
  bool routed = router.run(order, spine, strap, routing, failure);
  failed_net = routed ? kFree : router.failed;
  return routed;
}

RouteOutcome route_completely(const Grid& grid, const std::vector<int>& order, const RouteLimits& limits,
                              RouteCounts& counts, Judge judge, void* context, Routing& routing) {
  Complete search(grid, order, limits, counts, judge, context);
  return search.run(routing);
}

}  // namespace cellbrute
