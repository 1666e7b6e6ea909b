#include "router.h"

#include <algorithm>
#include <climits>
#include <cstdlib>
#include <functional>
#include <map>
#include <memory>
#include <queue>
#include <set>
#include <stdexcept>
#include <tuple>

#include "board.h"
#include "legal.h"
#include "negotiate.h"

namespace cellbrute {

namespace {

constexpr int kMetal1 = 0;
constexpr int kMetal2 = 1;

// ONE NET AT A TIME

class Attempt {
 public:
  explicit Attempt(const Board& board);

  bool place_spine(int column, int net);
  bool route_net(int net);
  const Wiring& wiring() const { return w_; }
  std::string failure;

 private:
  const Board& b_;
  int points_;
  Wiring w_;
  std::vector<int> union_;
  int spine_anchor_ = -1;
  int spine_net_ = kFree;

  int node(int layer, int p) const { return layer * points_ + p; }
  int net_at(int v) const { return v < points_ ? w_.metal1[v] : w_.metal2[v - points_]; }
  int find(int v) {
    while (union_[v] != v) v = union_[v] = union_[union_[v]];
    return v;
  }
  void join(int a, int b) { union_[find(a)] = find(b); }

  bool has_wire(int p) const;
  bool takes_via(int p, int net) const;
  bool metal2_free(int p, int net) const;
  bool via_fits(int p) const;
  bool connect(int net, int root, const std::set<int>& others);
  bool stub(int p, int net);
};

Attempt::Attempt(const Board& board) : b_(board), points_(board.size()) {
  w_.metal1 = board.metal1;
  w_.metal2.assign(points_, kFree);
  w_.via.assign(points_, false);
  w_.wire_right.assign(points_, false);
  w_.metal2_up.assign(points_, false);
  union_.resize(2 * points_);
  for (int v = 0; v < 2 * points_; ++v) union_[v] = v;
  for (const Object& object : board.objects) {
    for (int p : object.points) join(node(kMetal1, p), node(kMetal1, object.points.front()));
  }
}

bool Attempt::has_wire(int p) const {
  int column = b_.column_of(p), track = b_.track_of(p);
  return w_.wire_right[p] || (column > 0 && w_.wire_right[b_.point(column - 1, track)]);
}

// A via may sit on a gate contact that has, or can still get, its wire.
bool Attempt::takes_via(int p, int net) const {
  if (!b_.gate[p] || has_wire(p)) return true;
  int column = b_.column_of(p), track = b_.track_of(p);
  if (!b_.routable(track)) return false;
  for (int next : {column - 1, column + 1}) {
    if (next < 0 || next >= b_.columns) continue;
    int q = b_.point(next, track);
    if (w_.metal1[q] == kFree || w_.metal1[q] == net) return true;
  }
  return false;
}

// Metal2 of two nets needs a free grid point between their ends.
bool Attempt::metal2_free(int p, int net) const {
  int track = b_.track_of(p);
  if (!b_.has_metal2(track)) return false;
  if (w_.metal2[p] != kFree && w_.metal2[p] != net) return false;
  for (int next : {track - 1, track + 1}) {
    if (next < 0 || next >= b_.tracks) continue;
    int q = b_.point(b_.column_of(p), next);
    if (w_.metal2[q] != kFree && w_.metal2[q] != net) return false;
  }
  return true;
}

bool Attempt::via_fits(int p) const {
  if (b_.via_faces_strip(p)) return false;
  int column = b_.column_of(p), track = b_.track_of(p);
  for (int next : {track - 1, track + 1}) {
    if (next < 0 || next >= b_.tracks) continue;
    if (w_.via[b_.point(column, next)] && b_.via_pair_clash(column, track, next)) return false;
  }
  return true;
}

bool Attempt::place_spine(int column, int net) {
  std::vector<int> run;
  for (int track = 2; track <= b_.tracks - 3; ++track) run.push_back(b_.point(column, track));
  for (int p : run) {
    if (!metal2_free(p, net)) return false;
  }
  for (size_t i = 0; i < run.size(); ++i) {
    w_.metal2[run[i]] = net;
    if (i + 1 < run.size()) {
      w_.metal2_up[run[i]] = true;
      join(node(kMetal2, run[i]), node(kMetal2, run[i + 1]));
    }
  }
  spine_net_ = net;
  spine_anchor_ = node(kMetal2, run.front());
  return true;
}

// Dijkstra from one piece of the net to the nearest other piece that holds a
// terminal; lowest node first on equal cost, so every run is repeatable.
bool Attempt::connect(int net, int root, const std::set<int>& others) {
  int nodes = 2 * points_;
  std::vector<int> cost(nodes, INT_MAX), parent(nodes, -1);
  using Entry = std::pair<int, int>;
  std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
  for (int v = 0; v < nodes; ++v) {
    if (net_at(v) == net && find(v) == root) {
      cost[v] = 0;
      queue.push({0, v});
    }
  }

  auto relax = [&](int from, int to, int step) {
    if (cost[from] + step < cost[to]) {
      cost[to] = cost[from] + step;
      parent[to] = from;
      queue.push({cost[to], to});
    }
  };

  int reached = -1;
  while (!queue.empty()) {
    auto [here_cost, v] = queue.top();
    queue.pop();
    if (here_cost > cost[v]) continue;
    if (net_at(v) == net && others.count(find(v))) {
      reached = v;
      break;
    }
    bool upper = v >= points_;
    int p = upper ? v - points_ : v;
    int column = b_.column_of(p), track = b_.track_of(p);
    bool via_here = takes_via(p, net);

    if (!upper) {
      if (b_.routable(track)) {
        for (int next : {column - 1, column + 1}) {
          if (next < 0 || next >= b_.columns) continue;
          int q = b_.point(next, track);
          if (w_.metal1[q] == kFree || w_.metal1[q] == net) relax(v, node(kMetal1, q), kStep);
        }
      }
      if (via_here && metal2_free(p, net) && via_fits(p)) relax(v, node(kMetal2, p), kVia + b_.over_port(p, net));
      continue;
    }

    for (int next : {track - 1, track + 1}) {
      if (next < 0 || next >= b_.tracks) continue;
      int q = b_.point(column, next);
      if (metal2_free(q, net)) relax(v, node(kMetal2, q), kStep + b_.over_port(q, net));
    }
    bool lands = w_.metal1[p] == net || (w_.metal1[p] == kFree && b_.routable(track));
    if (!lands || !via_here || !via_fits(p)) continue;
    // a via up one track away in the same path counts as well
    int before = parent[v];
    if (before >= points_ && b_.column_of(before - points_) == column) {
      int up_track = b_.track_of(before - points_);
      if (parent[before] == node(kMetal1, before - points_) && b_.via_pair_clash(column, up_track, track)) continue;
    }
    relax(v, node(kMetal1, p), kVia);
  }
  if (reached < 0) return false;

  std::vector<int> path;
  for (int v = reached; v >= 0; v = parent[v]) path.push_back(v);
  std::vector<int> new_vias;
  for (size_t i = 0; i + 1 < path.size(); ++i) {
    int a = path[i], b = path[i + 1];
    bool a_upper = a >= points_, b_upper = b >= points_;
    int pa = a_upper ? a - points_ : a, pb = b_upper ? b - points_ : b;
    if (a_upper != b_upper) {
      w_.via[pa] = true;
      new_vias.push_back(pa);
    } else if (!a_upper) {
      w_.wire_right[std::min(pa, pb)] = true;
    } else {
      w_.metal2_up[std::min(pa, pb)] = true;
    }
    join(a, b);
  }
  for (int v : path) {
    if (v < points_) w_.metal1[v] = net;
    else w_.metal2[v - points_] = net;
  }
  for (int p : new_vias) {
    int column = b_.column_of(p), track = b_.track_of(p);
    for (int next : {track - 1, track + 1}) {
      if (next < 0 || next >= b_.tracks) continue;
      if (w_.via[b_.point(column, next)] && b_.via_pair_clash(column, track, next)) {
        failure = "vias of " + b_.nets[net] + " one track apart at a strip end in column " + std::to_string(column);
        return false;
      }
    }
  }
  return true;
}

// A gate contact alone is below M1.d, so it gets one pitch of wire.
bool Attempt::stub(int p, int net) {
  int column = b_.column_of(p), track = b_.track_of(p);
  if (!b_.routable(track)) return false;
  for (int next : {column + 1, column - 1}) {
    if (next < 0 || next >= b_.columns) continue;
    int q = b_.point(next, track);
    if (w_.metal1[q] != kFree && w_.metal1[q] != net) continue;
    w_.wire_right[std::min(p, q)] = true;
    w_.metal1[q] = net;
    join(node(kMetal1, p), node(kMetal1, q));
    return true;
  }
  return false;
}

bool Attempt::route_net(int net) {
  std::vector<int> anchors;
  for (const Object& object : b_.objects) {
    if (object.net == net && object.terminal) anchors.push_back(node(kMetal1, object.points.front()));
  }
  if (net == spine_net_) anchors.push_back(spine_anchor_);

  while (!anchors.empty()) {
    int root = find(anchors.front());
    std::set<int> others;
    for (int anchor : anchors) {
      if (find(anchor) != root) others.insert(find(anchor));
    }
    if (others.empty()) break;
    if (!connect(net, root, others)) {
      if (failure.empty()) failure = "no path for " + b_.nets[net];
      return false;
    }
  }

  for (const Object& object : b_.objects) {
    if (object.net != net || !object.gate || has_wire(object.points.front())) continue;
    if (!stub(object.points.front(), net)) {
      failure = "no room for a wire on the gate contact of " + b_.nets[net];
      return false;
    }
  }
  return true;
}

// NET ORDERS

struct NetFacts {
  int net = 0;
  int terminals = 0;
  int span = 0;
};

std::vector<std::vector<int>> net_orders(const Board& board, int first) {
  std::map<int, NetFacts> facts;
  std::map<int, std::pair<int, int>> reach;
  for (const Object& object : board.objects) {
    if (!object.terminal) continue;
    NetFacts& fact = facts[object.net];
    fact.net = object.net;
    ++fact.terminals;
    int column = board.column_of(object.points.front());
    auto found = reach.find(object.net);
    if (found == reach.end()) reach[object.net] = {column, column};
    else found->second = {std::min(found->second.first, column), std::max(found->second.second, column)};
  }
  std::vector<NetFacts> nets;
  for (auto& [net, fact] : facts) {
    fact.span = reach[net].second - reach[net].first;
    if (net != first) nets.push_back(fact);
  }

  auto by_name = [&](const NetFacts& a, const NetFacts& b) { return board.nets[a.net] < board.nets[b.net]; };
  std::vector<std::function<bool(const NetFacts&, const NetFacts&)>> sorts = {
      [&](const NetFacts& a, const NetFacts& b) {
        return a.terminals != b.terminals ? a.terminals > b.terminals : by_name(a, b);
      },
      [&](const NetFacts& a, const NetFacts& b) { return a.span != b.span ? a.span < b.span : by_name(a, b); },
      [&](const NetFacts& a, const NetFacts& b) { return a.span != b.span ? a.span > b.span : by_name(a, b); },
  };
  std::vector<std::vector<int>> orders;
  for (auto& sort : sorts) {
    std::vector<NetFacts> sorted = nets;
    std::stable_sort(sorted.begin(), sorted.end(), sort);
    std::vector<int> order;
    if (first != kFree) order.push_back(first);
    for (const NetFacts& fact : sorted) order.push_back(fact.net);
    orders.push_back(order);
  }
  return orders;
}

// The VDDH pin column: over the tie first, then over VDDH strips, then the
// rest by distance from the tie.
std::vector<int> spine_columns(const Board& board, const Problem& problem, const Placement& placement) {
  int tie = 0;
  for (const auto& [index, option] : placement) {
    if (problem.items[index].finger < 0) tie = option.column;
  }
  int vddh = board.net_ids.count("VDDH") ? board.net_ids.at("VDDH") : kFree;
  auto rank = [&](int column) {
    bool over_strip = false;
    for (int track = 0; track < board.tracks; ++track) {
      int p = board.point(column, track);
      if (board.strip_of[p] >= 0 && board.metal1[p] == vddh) over_strip = true;
    }
    return std::make_tuple(column == tie ? 0 : over_strip ? 1 : 2, std::abs(column - tie), column);
  };
  std::vector<int> columns(board.columns);
  for (int column = 0; column < board.columns; ++column) columns[column] = column;
  std::sort(columns.begin(), columns.end(), [&](int a, int b) { return rank(a) < rank(b); });
  return columns;
}

// Writes the wiring under the placement and judges the text as written.
bool accept(const Problem& problem, const std::string& head, const Board& board, const Wiring& wiring, Routed& result) {
  std::string text = head + wiring_text(board, wiring);
  try {
    cellgen::Solution solution = cellgen::parse_solution(text, "cellbrute");
    std::string broken = rule_failure(problem, solution);
    if (broken.empty()) {
      result.done = true;
      result.text = text;
      return true;
    }
    result.reason = broken;
  } catch (const std::runtime_error& error) {
    result.reason = error.what();
  }
  return false;
}

// First pass: each net routed on what the earlier ones left, with the net
// that failed moved up after each failure.
bool route_in_order(const Problem& problem, const std::string& head, const Board& board, int spine, int vddh,
                    const std::vector<std::vector<int>>& bases, Routed& result) {
  for (const std::vector<int>& base : bases) {
    std::set<std::vector<int>> tried;
    std::vector<int> order = base;
    while (tried.insert(order).second) {
      ++result.attempts;
      Attempt attempt(board);
      if (spine >= 0 && !attempt.place_spine(spine, vddh)) return false;
      int failed = kFree;
      for (int net : order) {
        if (!attempt.route_net(net)) {
          failed = net;
          break;
        }
      }
      if (failed == kFree) {
        if (accept(problem, head, board, attempt.wiring(), result)) return true;
        break;
      }

      result.reason = attempt.failure;
      if (failed == vddh) return false;  // VDDH goes first, so no other order helps
      std::vector<int> next;
      if (vddh != kFree) next.push_back(vddh);
      next.push_back(failed);
      for (int net : order) {
        if (net != failed && net != vddh) next.push_back(net);
      }
      order = next;
    }
  }
  return false;
}

}  // namespace

Routed route(const Problem& problem, int sites, const Placement& placement) {
  Routed result;
  std::string head = placement_text(problem, sites, placement);
  std::unique_ptr<Board> board;
  try {
    board = std::make_unique<Board>(problem, sites, placement);
  } catch (const std::runtime_error& error) {
    result.reason = error.what();
    return result;
  }

  int vddh = problem.needs_spine ? board->net("VDDH") : kFree;
  std::vector<int> spines = problem.needs_spine ? spine_columns(*board, problem, placement) : std::vector<int>{-1};
  std::vector<std::vector<int>> bases = net_orders(*board, vddh);

  for (int spine : spines) {
    if (route_in_order(problem, head, *board, spine, vddh, bases, result)) return result;
  }

  // Second pass: all nets at once, sharing grid points at a rising price
  // until none is shared.
  for (int spine : spines) {
    for (const std::vector<int>& order : bases) {
      ++result.attempts;
      Wiring wiring;
      std::string failure;
      if (!negotiate(*board, order, spine, vddh, wiring, failure)) {
        result.reason = failure;
        continue;
      }
      if (accept(problem, head, *board, wiring, result)) return result;
    }
  }
  return result;
}

}  // namespace cellbrute
