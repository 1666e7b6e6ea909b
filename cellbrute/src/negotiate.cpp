#include "negotiate.h"

#include <algorithm>
#include <climits>
#include <cstdint>
#include <queue>
#include <set>

namespace cellbrute {

namespace {

constexpr int kRounds = 40;
constexpr int kMetal1 = 0;
constexpr int kMetal2 = 1;

int others(uint64_t users, int net) { return __builtin_popcountll(users & ~(uint64_t{1} << net)); }

class Negotiator {
 public:
  Negotiator(const Board& board, int spine, int spine_net);
  bool run(const std::vector<int>& order, Wiring& wiring, std::string& failure);

 private:
  struct Tree {
    std::vector<int> metal1, metal2, wires, steps, vias;  // points; wire and step edges by their lower end
  };

  const Board& b_;
  int points_;
  int spine_net_;
  int spine_anchor_ = -1;
  std::vector<int> fixed2_;
  std::vector<uint64_t> metal1_, metal2_, wires_, steps_, vias_;  // nets using each point or edge
  std::vector<int> history1_, history2_, history_via_;
  std::vector<Tree> trees_;
  std::vector<int> union_;
  long long pressure_ = 0;

  int node(int layer, int p) const { return layer * points_ + p; }
  int find(int v) {
    while (union_[v] != v) v = union_[v] = union_[union_[v]];
    return v;
  }
  void join(int a, int b) { union_[find(a)] = find(b); }
  uint64_t bit(int net) const { return uint64_t{1} << net; }

  bool owns(int v, int net) const;
  bool has_wire(int p, int net) const;
  long long price(int base, int history, int sharing) const { return (base + history) * (1 + pressure_ * sharing); }
  long long enter_metal1(int q, int net) const;
  long long enter_metal2(int q, int net) const;
  long long via_price(int p, int net) const;
  long long gate_wire_price(int p, int net) const;
  void rip_up(int net);
  void use(int v, int net);
  bool connect(int net, int root, const std::set<int>& targets, std::string& failure);
  bool route_net(int net, std::string& failure);
  bool stub(int p, int net);
  bool settle();
};

Negotiator::Negotiator(const Board& board, int spine, int spine_net)
    : b_(board), points_(board.size()), spine_net_(spine_net) {
  fixed2_.assign(points_, kFree);
  if (spine >= 0) {
    for (int track = 2; track <= b_.tracks - 3; ++track) fixed2_[b_.point(spine, track)] = spine_net;
    spine_anchor_ = node(kMetal2, b_.point(spine, 2));
  }
  for (auto* users : {&metal1_, &metal2_, &wires_, &steps_, &vias_}) users->assign(points_, 0);
  for (auto* history : {&history1_, &history2_, &history_via_}) history->assign(points_, 0);
  trees_.resize(b_.nets.size());
}

bool Negotiator::owns(int v, int net) const {
  if (v < points_) return b_.metal1[v] == net || (metal1_[v] & bit(net));
  int p = v - points_;
  return fixed2_[p] == net || (metal2_[p] & bit(net));
}

bool Negotiator::has_wire(int p, int net) const {
  int column = b_.column_of(p), track = b_.track_of(p);
  uint64_t edges = wires_[p] | (column > 0 ? wires_[b_.point(column - 1, track)] : 0);
  return edges & bit(net);
}

// Prices are negative where the grid forbids the step outright.
long long Negotiator::enter_metal1(int q, int net) const {
  if (b_.metal1[q] != kFree && b_.metal1[q] != net) return -1;
  return price(kStep, history1_[q], others(metal1_[q], net));
}

long long Negotiator::enter_metal2(int q, int net) const {
  int column = b_.column_of(q), track = b_.track_of(q);
  if (!b_.has_metal2(track)) return -1;
  uint64_t near = 0;
  for (int next = track - 1; next <= track + 1; ++next) {
    if (next < 0 || next >= b_.tracks) continue;
    int r = b_.point(column, next);
    if (fixed2_[r] != kFree && fixed2_[r] != net) return -1;
    near |= metal2_[r];
  }
  return price(kStep, history2_[q], others(near, net)) + b_.over_port(q, net);
}

long long Negotiator::via_price(int p, int net) const {
  if (b_.via_faces_strip(p)) return -1;
  int column = b_.column_of(p), track = b_.track_of(p);
  uint64_t clashing = 0;
  for (int next : {track - 1, track + 1}) {
    if (next < 0 || next >= b_.tracks) continue;
    int q = b_.point(column, next);
    if (!vias_[q] || !b_.via_pair_clash(column, track, next)) continue;
    if (vias_[q] & bit(net)) return -1;
    clashing |= vias_[q];
  }
  return price(kVia, history_via_[p], others(clashing, net));
}

// A via on a gate contact pays for the wire the contact still needs.
long long Negotiator::gate_wire_price(int p, int net) const {
  if (!b_.gate[p] || has_wire(p, net)) return 0;
  int column = b_.column_of(p), track = b_.track_of(p);
  if (!b_.routable(track)) return -1;
  long long best = -1;
  for (int next : {column - 1, column + 1}) {
    if (next < 0 || next >= b_.columns) continue;
    long long cost = enter_metal1(b_.point(next, track), net);
    if (cost >= 0 && (best < 0 || cost < best)) best = cost;
  }
  return best;
}

void Negotiator::rip_up(int net) {
  uint64_t keep = ~bit(net);
  Tree& tree = trees_[net];
  for (int p : tree.metal1) metal1_[p] &= keep;
  for (int p : tree.metal2) metal2_[p] &= keep;
  for (int p : tree.wires) wires_[p] &= keep;
  for (int p : tree.steps) steps_[p] &= keep;
  for (int p : tree.vias) vias_[p] &= keep;
  tree = Tree{};
}

void Negotiator::use(int v, int net) {
  Tree& tree = trees_[net];
  if (v < points_) {
    if (b_.metal1[v] == net) return;
    metal1_[v] |= bit(net);
    tree.metal1.push_back(v);
  } else {
    int p = v - points_;
    if (fixed2_[p] == net) return;
    metal2_[p] |= bit(net);
    tree.metal2.push_back(p);
  }
}

bool Negotiator::connect(int net, int root, const std::set<int>& targets, std::string& failure) {
  int nodes = 2 * points_;
  std::vector<long long> cost(nodes, LLONG_MAX);
  std::vector<int> parent(nodes, -1);
  using Entry = std::pair<long long, int>;
  std::priority_queue<Entry, std::vector<Entry>, std::greater<Entry>> queue;
  for (int v = 0; v < nodes; ++v) {
    if (owns(v, net) && find(v) == root) {
      cost[v] = 0;
      queue.push({0, v});
    }
  }
  auto relax = [&](int from, int to, long long step) {
    if (step < 0) return;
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
    if (owns(v, net) && targets.count(find(v))) {
      reached = v;
      break;
    }
    bool upper = v >= points_;
    int p = upper ? v - points_ : v;
    int column = b_.column_of(p), track = b_.track_of(p);
    long long gate_wire = gate_wire_price(p, net);

    if (!upper) {
      if (b_.routable(track)) {
        for (int next : {column - 1, column + 1}) {
          if (next >= 0 && next < b_.columns) relax(v, node(kMetal1, b_.point(next, track)), enter_metal1(b_.point(next, track), net));
        }
      }
      if (gate_wire < 0) continue;
      long long up = enter_metal2(p, net), via = via_price(p, net);
      if (up >= 0 && via >= 0) relax(v, node(kMetal2, p), up + via + gate_wire);
      continue;
    }

    for (int next : {track - 1, track + 1}) {
      if (next >= 0 && next < b_.tracks) relax(v, node(kMetal2, b_.point(column, next)), enter_metal2(b_.point(column, next), net));
    }
    bool lands = b_.metal1[p] == net || (b_.metal1[p] == kFree && b_.routable(track));
    if (!lands || gate_wire < 0) continue;
    int before = parent[v];
    if (before >= points_ && b_.column_of(before - points_) == column) {
      int up_track = b_.track_of(before - points_);
      if (parent[before] == node(kMetal1, before - points_) && b_.via_pair_clash(column, up_track, track)) continue;
    }
    long long down = enter_metal1(p, net), via = via_price(p, net);
    if (down >= 0 && via >= 0) relax(v, node(kMetal1, p), down + via + gate_wire);
  }
  if (reached < 0) {
    failure = "no path for " + b_.nets[net] + " even through other nets";
    return false;
  }

  Tree& tree = trees_[net];
  std::vector<int> path;
  for (int v = reached; v >= 0; v = parent[v]) path.push_back(v);
  for (size_t i = 0; i + 1 < path.size(); ++i) {
    int a = path[i], b = path[i + 1];
    bool a_upper = a >= points_, b_upper = b >= points_;
    int pa = a_upper ? a - points_ : a, pb = b_upper ? b - points_ : b;
    if (a_upper != b_upper) {
      vias_[pa] |= bit(net);
      tree.vias.push_back(pa);
    } else if (!a_upper) {
      wires_[std::min(pa, pb)] |= bit(net);
      tree.wires.push_back(std::min(pa, pb));
    } else {
      steps_[std::min(pa, pb)] |= bit(net);
      tree.steps.push_back(std::min(pa, pb));
    }
    join(a, b);
  }
  for (int v : path) use(v, net);
  return true;
}

// A gate contact alone is below M1.d; the cheaper side gets one pitch of wire.
bool Negotiator::stub(int p, int net) {
  int column = b_.column_of(p), track = b_.track_of(p);
  if (!b_.routable(track)) return false;
  int best = -1;
  long long best_price = 0;
  for (int next : {column + 1, column - 1}) {
    if (next < 0 || next >= b_.columns) continue;
    long long cost = enter_metal1(b_.point(next, track), net);
    if (cost >= 0 && (best < 0 || cost < best_price)) {
      best = b_.point(next, track);
      best_price = cost;
    }
  }
  if (best < 0) return false;
  wires_[std::min(p, best)] |= bit(net);
  trees_[net].wires.push_back(std::min(p, best));
  use(node(kMetal1, best), net);
  return true;
}

bool Negotiator::route_net(int net, std::string& failure) {
  rip_up(net);
  union_.resize(2 * points_);
  for (int v = 0; v < 2 * points_; ++v) union_[v] = v;
  std::vector<int> anchors;
  for (const Object& object : b_.objects) {
    if (object.net != net) continue;
    for (int p : object.points) join(node(kMetal1, p), node(kMetal1, object.points.front()));
    if (object.terminal) anchors.push_back(node(kMetal1, object.points.front()));
  }
  if (net == spine_net_ && spine_anchor_ >= 0) {
    for (int p = 0; p < points_; ++p) {
      if (fixed2_[p] == net) join(node(kMetal2, p), spine_anchor_);
    }
    anchors.push_back(spine_anchor_);
  }

  while (!anchors.empty()) {
    int root = find(anchors.front());
    std::set<int> targets;
    for (int anchor : anchors) {
      if (find(anchor) != root) targets.insert(find(anchor));
    }
    if (targets.empty()) break;
    if (!connect(net, root, targets, failure)) return false;
  }

  for (const Object& object : b_.objects) {
    if (object.net != net || !object.gate || has_wire(object.points.front(), net)) continue;
    if (!stub(object.points.front(), net)) {
      failure = "no room for a wire on the gate contact of " + b_.nets[net];
      return false;
    }
  }
  return true;
}

// Raises the history of every point still shared; true when none is.
bool Negotiator::settle() {
  bool clean = true;
  for (int p = 0; p < points_; ++p) {
    int column = b_.column_of(p), track = b_.track_of(p);
    if (__builtin_popcountll(metal1_[p]) > 1) {
      ++history1_[p];
      clean = false;
    }
    uint64_t here = metal2_[p];
    uint64_t above = track + 1 < b_.tracks ? metal2_[b_.point(column, track + 1)] : 0;
    bool shared = __builtin_popcountll(here) > 1;
    bool touching = here && above && __builtin_popcountll(here | above) > 1;
    if (shared || touching) {
      ++history2_[p];
      if (touching) ++history2_[b_.point(column, track + 1)];
      clean = false;
    }
    if (vias_[p] && track + 1 < b_.tracks) {
      int q = b_.point(column, track + 1);
      if (vias_[q] && b_.via_pair_clash(column, track, track + 1)) {
        ++history_via_[p];
        ++history_via_[q];
        clean = false;
      }
    }
  }
  return clean;
}

bool Negotiator::run(const std::vector<int>& order, Wiring& wiring, std::string& failure) {
  if (b_.nets.size() > 64) {
    failure = "more than 64 nets";
    return false;
  }
  for (int round = 0; round < kRounds; ++round) {
    pressure_ = round == 0 ? 0 : 1LL << std::min(round - 1, 20);
    for (int net : order) {
      if (!route_net(net, failure)) return false;
    }
    if (!settle()) continue;

    wiring.metal1 = b_.metal1;
    wiring.metal2 = fixed2_;
    wiring.via.assign(points_, false);
    wiring.wire_right.assign(points_, false);
    wiring.metal2_up.assign(points_, false);
    for (int p = 0; p < points_; ++p) {
      if (metal1_[p]) wiring.metal1[p] = __builtin_ctzll(metal1_[p]);
      if (metal2_[p]) wiring.metal2[p] = __builtin_ctzll(metal2_[p]);
      wiring.via[p] = vias_[p] != 0;
      wiring.wire_right[p] = wires_[p] != 0;
      wiring.metal2_up[p] = steps_[p] != 0 || (fixed2_[p] != kFree && b_.track_of(p) + 1 < b_.tracks &&
                                                fixed2_[p + 1] == fixed2_[p]);
    }
    return true;
  }
  failure = "nets still share grid points after " + std::to_string(kRounds) + " rounds";
  return false;
}

}  // namespace

bool negotiate(const Board& board, const std::vector<int>& order, int spine, int spine_net, Wiring& wiring,
               std::string& failure) {
  Negotiator negotiator(board, spine, spine_net);
  return negotiator.run(order, wiring, failure);
}

}  // namespace cellbrute
