#include "cellgen/router.h"

#include <algorithm>
#include <functional>
#include <limits>
#include <queue>

namespace cellgen {

namespace {

constexpr double kForbidden = std::numeric_limits<double>::infinity();
constexpr double kViaCost = 2.0;
constexpr double kStripCost = 0.1;

enum Layer { kMetal1 = 0, kMetal2 = 1 };

struct Node {
  int layer, column, track;
  bool operator<(const Node& o) const {
    return std::tie(layer, column, track) < std::tie(o.layer, o.column, o.track);
  }
  bool operator==(const Node& o) const { return layer == o.layer && column == o.column && track == o.track; }
};

class Router {
 public:
  explicit Router(const RouteGrid& grid) : g_(grid), routed_(grid.nets.size()), unjoined_(grid.nets.size(), false) {
    for (size_t slot = 0; slot < grid.slots.size(); ++slot)
      for (int track : grid.slots[slot].tracks) slot_of_[{grid.slots[slot].column, track}] = static_cast<int>(slot);
  }

  std::optional<RouteResult> run(int rounds);

 private:
  using Point = RouteGrid::Point;

  const RouteGrid& g_;
  std::vector<RoutedNet> routed_;
  std::map<Point, std::map<int, int>> m1_, m2_, vias_;  // point: net, uses
  std::map<Point, double> history1_, history2_, history_via_;
  std::vector<bool> unjoined_;  // by net: a terminal that no path reached
  double present_ = 0.5;
  int pin_column_ = -1;
  std::map<Point, int> slot_of_;  // contact points of the chosen strips
  std::map<Point, int> spans_;    // points under a chosen strip, with their count

  bool in_grid(const Node& node) const {
    if (node.column < 0 || node.column >= g_.sites || node.track < 1 || node.track >= g_.tracks) return false;
    return node.layer == kMetal2 || g_.usable[node.track];
  }
  int others(const std::map<Point, std::map<int, int>>& use, Point point, int net) const {
    auto found = use.find(point);
    if (found == use.end()) return 0;
    int count = 0;
    for (auto& [other, uses] : found->second)
      if (other != net && uses > 0) ++count;
    return count;
  }
  double history(const std::map<Point, double>& map, Point point) const {
    auto found = map.find(point);
    return found == map.end() ? 0.0 : found->second;
  }
  bool on_strip(Point point) const {
    auto found = spans_.find(point);
    return g_.strips.count(point) > 0 || (found != spans_.end() && found->second > 0);
  }
  int slot_of(Point point, int net) const {
    auto found = slot_of_.find(point);
    return found != slot_of_.end() && g_.slots[found->second].net == net ? found->second : -1;
  }

  // Cost of a net standing on a node, by how many other nets press on it.
  double node_cost(int net, const Node& node) const {
    Point point{node.column, node.track};
    if (node.layer == kMetal1) {
      if (g_.blocked.count(point)) return kForbidden;
      auto owned = g_.owner.find(point);
      if (owned != g_.owner.end() && owned->second != net) return kForbidden;
      return (1.0 + history(history1_, point)) * (1.0 + present_ * others(m1_, point, net));
    }
    if (node.column == g_.strap) return kForbidden;
    // Metal2 of two nets needs a free track between their ends
    int pressing = 0;
    for (int near = node.track - 1; near <= node.track + 1; ++near)
      pressing += others(m2_, {node.column, near}, net);
    return (1.0 + history(history2_, point)) * (1.0 + present_ * pressing);
  }
  // Vias on neighbouring tracks need the same strip status, since a pad at a strip's end reaches the next via.
  double via_cost(const Node& node) const {
    Point point{node.column, node.track};
    int clashing = 0;
    for (int near : {node.track - 1, node.track + 1}) {
      auto found = vias_.find({node.column, near});
      if (found == vias_.end() || found->second.empty()) continue;
      if (on_strip({node.column, near}) != on_strip(point)) ++clashing;
    }
    return (kViaCost + history(history_via_, point)) * (1.0 + present_ * clashing * 4);
  }

  void occupy(int net, const RoutedNet& wires, int sign);
  void route_net(int net);
  void untangle(int net, const std::set<Point>& stubs);
  std::vector<Node> path(int net, const std::set<Node>& tree, const std::set<Node>& targets);
  void add_path(int net, const std::vector<Node>& nodes, std::set<Node>& tree);
  int conflicts(bool charge);
};

void Router::occupy(int net, const RoutedNet& wires, int sign) {
  std::set<Point> metal1, metal2;
  for (auto [column, track] : wires.metal1) {
    metal1.insert({column, track});
    metal1.insert({column + 1, track});
  }
  for (auto [column, track] : wires.metal2) {
    metal2.insert({column, track});
    metal2.insert({column, track + 1});
  }
  for (const Point& via : wires.vias) {
    metal1.insert(via);
    metal2.insert(via);
    vias_[via][net] += sign;
  }
  for (auto& [slot, run] : wires.strips) {
    for (int track = run.first; track <= run.second; ++track) {
      metal1.insert({g_.slots[slot].column, track});
      spans_[{g_.slots[slot].column, track}] += sign;
    }
  }
  for (const Point& point : metal1) m1_[point][net] += sign;
  for (const Point& point : metal2) m2_[point][net] += sign;
}

std::vector<Node> Router::path(int net, const std::set<Node>& tree, const std::set<Node>& targets) {
  std::map<Node, double> best;
  std::map<Node, Node> previous;
  using Item = std::pair<double, Node>;
  std::priority_queue<Item, std::vector<Item>, std::greater<Item>> queue;
  for (const Node& node : tree) {
    best[node] = 0.0;
    queue.push({0.0, node});
  }
  auto owned_strip = [&](Point point) {
    auto found = g_.owner.find(point);
    return found != g_.owner.end() && found->second == net && g_.strips.count(point) > 0;
  };
  while (!queue.empty()) {
    auto [cost, node] = queue.top();
    queue.pop();
    if (cost > best[node]) continue;
    if (targets.count(node)) {
      std::vector<Node> nodes = {node};
      while (previous.count(nodes.back())) nodes.push_back(previous.at(nodes.back()));
      return nodes;
    }
    std::vector<std::pair<Node, double>> next;
    if (node.layer == kMetal1) {
      for (int step : {-1, 1}) next.push_back({{kMetal1, node.column + step, node.track}, 1.0});
      for (int step : {-1, 1}) {
        Node along{kMetal1, node.column, node.track + step};
        Point here{node.column, node.track}, there{node.column, node.track + step};
        bool same_slot = slot_of(here, net) >= 0 && slot_of(here, net) == slot_of(there, net);
        if ((owned_strip(here) && owned_strip(there)) || same_slot) next.push_back({along, kStripCost});
      }
      next.push_back({{kMetal2, node.column, node.track}, via_cost(node)});
    } else {
      for (int step : {-1, 1}) next.push_back({{kMetal2, node.column, node.track + step}, 1.0});
      if (g_.usable[node.track]) next.push_back({{kMetal1, node.column, node.track}, via_cost(node)});
    }
    for (auto& [to, step] : next) {
      if (!in_grid(to)) continue;
      double entering = node_cost(net, to);
      if (entering == kForbidden) continue;
      double total = cost + step + entering;
      auto found = best.find(to);
      if (found != best.end() && found->second <= total) continue;
      best[to] = total;
      previous[to] = node;
      queue.push({total, to});
    }
  }
  return {};
}

void Router::add_path(int net, const std::vector<Node>& nodes, std::set<Node>& tree) {
  RoutedNet& wires = routed_[net];
  for (size_t i = 0; i + 1 < nodes.size(); ++i) {
    const Node& a = nodes[i];
    const Node& b = nodes[i + 1];
    if (a.layer != b.layer) {
      wires.vias.insert({a.column, a.track});
    } else if (a.layer == kMetal1 && a.track == b.track) {
      wires.metal1.insert({std::min(a.column, b.column), a.track});
    } else if (a.layer == kMetal2) {
      wires.metal2.insert({a.column, std::min(a.track, b.track)});
    }
  }
  for (const Node& node : nodes) tree.insert(node);
}

void Router::route_net(int net) {
  RoutedNet& wires = routed_[net];
  wires = RoutedNet{};
  unjoined_[net] = false;
  const auto& terminals = g_.terminals[net];
  if (terminals.empty()) return;

  std::set<Node> tree;
  std::set<Point> touched;  // Metal1 points that the paths reach
  for (const Point& point : terminals[0]) tree.insert({kMetal1, point.first, point.second});
  std::vector<bool> joined(terminals.size(), false);
  joined[0] = true;
  for (size_t added = 1; added < terminals.size(); ++added) {
    // a terminal that shares a point with the tree is joined already
    std::map<Node, size_t> terminal_of;
    for (size_t index = 1; index < terminals.size(); ++index) {
      if (joined[index]) continue;
      for (const Point& point : terminals[index]) {
        Node node{kMetal1, point.first, point.second};
        if (tree.count(node)) {
          joined[index] = true;
          break;
        }
        terminal_of[node] = index;
      }
    }
    std::set<Node> targets;
    for (auto& [node, index] : terminal_of)
      if (!joined[index]) targets.insert(node);
    if (targets.empty()) break;
    std::vector<Node> nodes = path(net, tree, targets);
    if (nodes.empty()) {
      unjoined_[net] = true;
      return;
    }
    size_t index = terminal_of.at(nodes.front());
    joined[index] = true;
    add_path(net, nodes, tree);
    for (const Node& node : nodes)
      if (node.layer == kMetal1) touched.insert({node.column, node.track});
    for (const Point& point : terminals[index]) tree.insert({kMetal1, point.first, point.second});
  }

  // The VDDH pin is a whole column of Metal2 from track 2 to the mirrored track 2.
  if (net == g_.vddh) {
    double cheapest = kForbidden;
    for (int column = 0; column < g_.sites; ++column) {
      double cost = 0.0;
      for (int track = 2; track <= g_.tracks - 2; ++track) cost += node_cost(net, {kMetal2, column, track});
      if (cost < cheapest) {
        cheapest = cost;
        pin_column_ = column;
      }
    }
    if (pin_column_ >= 0) {
      std::set<Node> column;
      for (int track = 2; track <= g_.tracks - 2; ++track) column.insert({kMetal2, pin_column_, track});
      std::vector<Node> nodes = path(net, tree, column);
      if (nodes.empty()) unjoined_[net] = true;
      else add_path(net, nodes, tree);
      for (const Node& node : nodes)
        if (node.layer == kMetal1) touched.insert({node.column, node.track});
      for (int track = 2; track < g_.tracks - 2; ++track) wires.metal2.insert({pin_column_, track});
    }
  }

  // each chosen strip covers the points its net reaches and the tracks it must hold
  for (size_t slot = 0; slot < g_.slots.size(); ++slot) {
    const RouteGrid::Slot& diffusion = g_.slots[slot];
    if (diffusion.net != net) continue;
    std::vector<int> held = diffusion.required;
    for (int track : diffusion.tracks)
      if (touched.count({diffusion.column, track})) held.push_back(track);
    if (held.empty()) held.push_back(diffusion.tracks.front());
    wires.strips[static_cast<int>(slot)] = {*std::min_element(held.begin(), held.end()),
                                            *std::max_element(held.begin(), held.end())};
  }

  // A contact or gate pad alone is below M1.d, so it gets a stub unless a wire touches it.
  std::set<Point> stubs;
  auto stub = [&](int column, int track) {
    if (wires.metal1.count({column - 1, track}) || wires.metal1.count({column, track})) return;
    double left = column > 0 ? node_cost(net, {kMetal1, column - 1, track}) : kForbidden;
    double right = column + 1 < g_.sites ? node_cost(net, {kMetal1, column + 1, track}) : kForbidden;
    if (left == kForbidden && right == kForbidden) return;
    Point edge = left <= right ? Point{column - 1, track} : Point{column, track};
    wires.metal1.insert(edge);
    stubs.insert(edge);
  };
  for (const Point& gate : g_.gates[net]) stub(gate.first, gate.second);
  for (auto& [slot, run] : wires.strips) {
    const RouteGrid::Slot& diffusion = g_.slots[slot];
    int track = run.first;
    bool wired = wires.metal1.count({diffusion.column - 1, track}) || wires.metal1.count({diffusion.column, track});
    if (run.first != run.second || wired) continue;
    if (diffusion.away >= 0) run = {std::min(track, diffusion.away), std::max(track, diffusion.away)};
    else stub(diffusion.column, track);
  }
  untangle(net, stubs);
}

// Shortest paths from a tree can close a loop through a strip, and a loop
// carries no flow in the solver's model. Wires that close one are dropped,
// then wires that end nowhere.
void Router::untangle(int net, const std::set<Point>& stubs) {
  RoutedNet& wires = routed_[net];
  std::set<Node> anchored;  // points of the net's terminals
  for (auto& [slot, run] : wires.strips)
    for (int track = run.first; track <= run.second; ++track) anchored.insert({kMetal1, g_.slots[slot].column, track});
  for (auto& [point, owner] : g_.owner)
    if (owner == net) anchored.insert({kMetal1, point.first, point.second});
  for (const Point& gate : g_.gates[net]) anchored.insert({kMetal1, gate.first, gate.second});
  if (net == g_.vddh && pin_column_ >= 0)
    for (int track = 2; track <= g_.tracks - 2; ++track) anchored.insert({kMetal2, pin_column_, track});

  std::map<Node, Node> parent;
  std::function<Node(Node)> find = [&](Node node) {
    auto found = parent.find(node);
    if (found == parent.end() || found->second == node) return node;
    return parent[node] = find(found->second);
  };
  auto join = [&](Node a, Node b) {
    Node ra = find(a), rb = find(b);
    if (ra == rb) return false;
    parent[ra] = rb;
    return true;
  };

  // strips and owned strip points are joined already
  for (auto& [slot, run] : wires.strips)
    for (int track = run.first; track < run.second; ++track)
      join({kMetal1, g_.slots[slot].column, track}, {kMetal1, g_.slots[slot].column, track + 1});
  for (auto& [point, owner] : g_.owner) {
    Point above{point.first, point.second + 1};
    auto next = g_.owner.find(above);
    if (owner == net && next != g_.owner.end() && next->second == net && g_.strips.count(point) && g_.strips.count(above))
      join({kMetal1, point.first, point.second}, {kMetal1, above.first, above.second});
  }
  bool pinned = net == g_.vddh && pin_column_ >= 0;
  if (pinned)
    for (int track = 2; track < g_.tracks - 2; ++track) join({kMetal2, pin_column_, track}, {kMetal2, pin_column_, track + 1});

  for (const Point& edge : stubs) {
    join({kMetal1, edge.first, edge.second}, {kMetal1, edge.first + 1, edge.second});
    anchored.insert({kMetal1, edge.first, edge.second});
    anchored.insert({kMetal1, edge.first + 1, edge.second});
  }
  for (auto it = wires.vias.begin(); it != wires.vias.end();)
    it = join({kMetal1, it->first, it->second}, {kMetal2, it->first, it->second}) ? std::next(it) : wires.vias.erase(it);
  for (auto it = wires.metal1.begin(); it != wires.metal1.end();)
    it = stubs.count(*it) || join({kMetal1, it->first, it->second}, {kMetal1, it->first + 1, it->second})
             ? std::next(it)
             : wires.metal1.erase(it);
  for (auto it = wires.metal2.begin(); it != wires.metal2.end();) {
    bool pin = pinned && it->first == pin_column_ && it->second >= 2 && it->second < g_.tracks - 2;
    it = pin || join({kMetal2, it->first, it->second}, {kMetal2, it->first, it->second + 1}) ? std::next(it)
                                                                                          : wires.metal2.erase(it);
  }

  // dead ends
  for (bool changed = true; changed;) {
    changed = false;
    std::map<Node, int> degree;
    for (const Point& via : wires.vias) {
      ++degree[{kMetal1, via.first, via.second}];
      ++degree[{kMetal2, via.first, via.second}];
    }
    for (const Point& edge : wires.metal1) {
      ++degree[{kMetal1, edge.first, edge.second}];
      ++degree[{kMetal1, edge.first + 1, edge.second}];
    }
    for (const Point& edge : wires.metal2) {
      ++degree[{kMetal2, edge.first, edge.second}];
      ++degree[{kMetal2, edge.first, edge.second + 1}];
    }
    auto loose = [&](Node node) { return degree[node] == 1 && !anchored.count(node); };
    for (auto it = wires.vias.begin(); it != wires.vias.end();) {
      bool drop = loose({kMetal1, it->first, it->second}) || loose({kMetal2, it->first, it->second});
      changed = changed || drop;
      it = drop ? wires.vias.erase(it) : std::next(it);
    }
    for (auto it = wires.metal1.begin(); it != wires.metal1.end();) {
      bool drop = loose({kMetal1, it->first, it->second}) || loose({kMetal1, it->first + 1, it->second});
      changed = changed || drop;
      it = drop ? wires.metal1.erase(it) : std::next(it);
    }
    for (auto it = wires.metal2.begin(); it != wires.metal2.end();) {
      bool pin = pinned && it->first == pin_column_ && it->second >= 2 && it->second < g_.tracks - 2;
      bool drop = !pin && (loose({kMetal2, it->first, it->second}) || loose({kMetal2, it->first, it->second + 1}));
      changed = changed || drop;
      it = drop ? wires.metal2.erase(it) : std::next(it);
    }
  }
}

// Counts the conflicts of the present routing, and with charge raises the
// history cost where they are.
int Router::conflicts(bool charge) {
  int count = 0;
  auto charge_at = [&](std::map<Point, double>& history, Point point) {
    ++count;
    if (charge) history[point] += 1.0;
  };
  for (auto& [point, nets] : m1_) {
    int users = 0;
    for (auto& [net, uses] : nets) users += uses > 0 ? 1 : 0;
    if (users > 1) charge_at(history1_, point);
  }
  for (auto& [point, nets] : m2_) {
    for (auto& [net, uses] : nets) {
      if (uses <= 0) continue;
      if (others(m2_, point, net) > 0 || others(m2_, {point.first, point.second + 1}, net) > 0) {
        charge_at(history2_, point);
        break;
      }
    }
  }
  for (auto& [point, nets] : vias_) {
    bool here = std::any_of(nets.begin(), nets.end(), [](auto& item) { return item.second > 0; });
    auto above = vias_.find({point.first, point.second + 1});
    if (!here || above == vias_.end()) continue;
    bool there = std::any_of(above->second.begin(), above->second.end(), [](auto& item) { return item.second > 0; });
    if (there && on_strip(point) != on_strip({point.first, point.second + 1})) charge_at(history_via_, point);
  }

  for (size_t net = 0; net < g_.nets.size(); ++net) {
    // every gate contact has its stub
    for (const Point& gate : g_.gates[net])
      if (!routed_[net].metal1.count({gate.first - 1, gate.second}) && !routed_[net].metal1.count(gate))
        charge_at(history1_, gate);
  }

  // each pin has a point of its own Metal1 with no other net's Metal2 on it or beside it
  for (int net : g_.pins) {
    bool reachable = false;
    std::vector<Point> candidates;
    for (const auto& terminal : g_.terminals[net])
      for (const Point& point : terminal) {
        int slot = slot_of(point, net);
        if (slot >= 0) {
          auto run = routed_[net].strips.find(slot);
          if (run == routed_[net].strips.end() || point.second < run->second.first || point.second > run->second.second)
            continue;
        }
        candidates.push_back(point);
      }
    for (const Point& point : candidates) {
      bool clear = point.first != g_.strap;
      for (int near = point.second - 1; near <= point.second + 1; ++near)
        clear = clear && others(m2_, {point.first, near}, net) == 0;
      if (clear) reachable = true;
    }
    if (reachable) continue;
    for (const Point& point : candidates)
      for (int near = point.second - 1; near <= point.second + 1; ++near) charge_at(history2_, {point.first, near});
  }
  return count;
}

std::optional<RouteResult> Router::run(int rounds) {
  for (int round = 1; round <= rounds; ++round) {
    for (size_t net = 0; net < g_.nets.size(); ++net) {
      occupy(static_cast<int>(net), routed_[net], -1);
      route_net(static_cast<int>(net));
      occupy(static_cast<int>(net), routed_[net], 1);
    }
    bool complete = std::none_of(unjoined_.begin(), unjoined_.end(), [](bool open) { return open; });
    int found = conflicts(true);
    if (found == 0 && complete) return RouteResult{routed_, round};
    present_ *= 1.5;
  }
  return std::nullopt;
}

}  // namespace

std::optional<RouteResult> route(const RouteGrid& grid, int rounds) { return Router(grid).run(rounds); }

}  // namespace cellgen
