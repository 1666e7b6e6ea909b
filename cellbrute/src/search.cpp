#include "search.h"

#include <algorithm>
#include <stdexcept>
#include <tuple>

#include "cellgen/geometry.h"

namespace cellbrute {

using cellgen::Row;

// BITS

size_t Bits::count() const {
  size_t total = 0;
  for (uint64_t word : words_) total += static_cast<size_t>(__builtin_popcountll(word));
  return total;
}

bool Bits::none() const {
  return std::all_of(words_.begin(), words_.end(), [](uint64_t word) { return word == 0; });
}

Bits Bits::operator&(const Bits& other) const {
  Bits result(size_);
  for (size_t i = 0; i < words_.size(); ++i) result.words_[i] = words_[i] & other.words_[i];
  return result;
}

std::vector<size_t> Bits::ones() const {
  std::vector<size_t> found;
  for (size_t w = 0; w < words_.size(); ++w) {
    for (uint64_t word = words_[w]; word; word &= word - 1)
      found.push_back(w * 64 + static_cast<size_t>(__builtin_ctzll(word)));
  }
  return found;
}

// SEARCH

namespace {

bool lower_half(Row row) { return !cellgen::row_is_upper(row); }

}  // namespace

WidthSearch::WidthSearch(const Problem& problem, int sites, const Limits& limits, Counts& counts, Leaf leaf,
                         bool plain)
    : problem_(problem), sites_(sites), limits_(limits), counts_(counts), leaf_(std::move(leaf)), plain_(plain) {}

bool WidthSearch::accepts(const Placement& placement, bool partial) const {
  cellgen::Solution solution = placement_solution(problem_, sites_, placement);
  try {
    cellgen::check_placement(problem_.cell, problem_.fingers, solution, problem_.tmpl, partial);
  } catch (const std::runtime_error&) {
    return false;
  }
  return true;
}

// Mirroring the cell and swapping its halves both map legal cells onto legal
// cells, so the reference item keeps to the lower half and the left side.
bool WidthSearch::keeps_symmetry(int item, const Option& option) const {
  if (item != problem_.reference) return true;
  if (!lower_half(option.row)) return false;
  if (problem_.items[item].finger < 0) return 2 * option.column <= sites_ - 1;
  int mirrored = sites_ - item_columns(problem_, problem_.items[item]) - option.column;
  return option.column < mirrored || (option.column == mirrored && !option.drain_left);
}

bool WidthSearch::own_pair_rule(int a, const Option& first, int b, const Option& second, bool keep_order) const {
  const Item& one = problem_.items[a];
  const Item& other = problem_.items[b];

  // fingers of one device keep their order
  if (keep_order && one.finger >= 0 && other.finger >= 0 && one.group == other.group) {
    auto key = [](const Option& option) { return std::make_tuple(static_cast<int>(option.row), option.column); };
    bool ascending = key(first) < key(second);
    if ((one.rank < other.rank) != ascending) return false;
  }

  if (first.row != second.row) return true;
  if (one.finger < 0 || other.finger < 0) {
    const Option& tie = one.finger < 0 ? first : second;
    const Option& finger = one.finger < 0 ? second : first;
    int finger_item = one.finger < 0 ? b : a;
    int right_edge = finger.column + item_columns(problem_, problem_.items[finger_item]) - 1;
    return tie.column <= finger.column - 2 || tie.column >= right_edge + 2;
  }

  bool first_left = first.column < second.column;
  const Option& left = first_left ? first : second;
  const Option& right = first_left ? second : first;
  const cellgen::Finger& left_finger = problem_.fingers[(first_left ? one : other).finger];
  const cellgen::Finger& right_finger = problem_.fingers[(first_left ? other : one).finger];
  int left_edge = left.column + cellgen::finger_columns(problem_.tmpl, left_finger) - 1;
  int apart = right.column - left_edge;
  if (apart >= 2) return true;
  if (apart != 0) return false;
  const std::string& left_net = left.drain_left ? left_finger.source : left_finger.drain;
  const std::string& right_net = right.drain_left ? right_finger.drain : right_finger.source;
  return left_net == right_net;
}

void WidthSearch::build_domains() {
  options_.clear();
  domains_.clear();
  for (size_t item = 0; item < problem_.items.size(); ++item) {
    options_.push_back(options_for(problem_, problem_.items[item], sites_));
    Bits domain(options_.back().size());
    for (size_t index = 0; index < options_.back().size(); ++index) {
      const Option& option = options_.back()[index];
      if (!keeps_symmetry(static_cast<int>(item), option)) continue;
      if (!plain_ && !accepts(Placement{{static_cast<int>(item), option}}, true)) continue;
      domain.set(index);
    }
    domains_.push_back(domain);
  }
}

void WidthSearch::build_pairs() {
  size_t count = problem_.items.size();
  pairs_.assign(count, {});
  for (size_t a = 0; a < count; ++a) {
    pairs_[a].assign(options_[a].size(), std::vector<Bits>(count));
    for (size_t index = 0; index < options_[a].size(); ++index) {
      for (size_t b = 0; b < count; ++b) pairs_[a][index][b] = Bits(options_[b].size());
    }
  }

  for (size_t a = 0; a < count; ++a) {
    for (size_t b = a + 1; b < count; ++b) {
      for (size_t i : domains_[a].ones()) {
        for (size_t j : domains_[b].ones()) {
          const Option& first = options_[a][i];
          const Option& second = options_[b][j];
          int ia = static_cast<int>(a), ib = static_cast<int>(b);
          if (!own_pair_rule(ia, first, ib, second)) continue;
          if (!plain_ && !accepts(Placement{{ia, first}, {ib, second}}, true)) continue;
          pairs_[a][i][b].set(j);
          pairs_[b][j][a].set(i);
        }
      }
    }
  }
}

Outcome WidthSearch::run() {
  build_domains();
  for (const Bits& domain : domains_) {
    if (domain.none()) return Outcome::exhausted;
  }
  build_pairs();
  Placement placement;
  std::vector<bool> placed(problem_.items.size(), false);
  return descend(domains_, placement, placed);
}

Outcome WidthSearch::descend(const std::vector<Bits>& domains, Placement& placement, std::vector<bool>& placed) {
  if (placement.size() == problem_.items.size()) return complete(placement);

  // fewest options first, lowest item on a tie
  int item = -1;
  size_t fewest = 0;
  for (size_t i = 0; i < domains.size(); ++i) {
    if (placed[i]) continue;
    size_t count = domains[i].count();
    if (item < 0 || count < fewest) {
      item = static_cast<int>(i);
      fewest = count;
    }
  }

  for (size_t index : domains[item].ones()) {
    if (++counts_.nodes > limits_.max_nodes) return Outcome::limit;

    std::vector<Bits> narrowed = domains;
    bool empty = false;
    for (size_t other = 0; other < domains.size() && !empty; ++other) {
      if (placed[other] || static_cast<int>(other) == item) continue;
      narrowed[other] = domains[other] & pairs_[item][index][other];
      empty = narrowed[other].none();
    }
    if (empty) continue;

    placement.push_back({item, options_[item][index]});
    placed[item] = true;
    Outcome outcome = Outcome::exhausted;
    bool whole = placement.size() == problem_.items.size();
    if (placement.size() < 3 || whole || plain_ || accepts(placement, true)) outcome = descend(narrowed, placement, placed);
    placed[item] = false;
    placement.pop_back();
    if (outcome != Outcome::exhausted) return outcome;
  }
  return Outcome::exhausted;
}

std::string WidthSearch::cut_reason(const Placement& placement) const {
  auto describe = [&](int item, const Option& option) {
    const Item& it = problem_.items[item];
    std::string name = it.finger < 0 ? std::string("tie") : problem_.fingers[it.finger].id;
    return name + " at " + cellgen::row_name(option.row) + " " + std::to_string(option.column);
  };
  for (const auto& [item, option] : placement) {
    if (!accepts(Placement{{item, option}}, true)) return describe(item, option) + " is refused alone";
  }
  for (size_t i = 0; i < placement.size(); ++i) {
    for (size_t j = i + 1; j < placement.size(); ++j) {
      const auto& [a, first] = placement[i];
      const auto& [b, second] = placement[j];
      if (!own_pair_rule(a, first, b, second, false))
        return describe(a, first) + " and " + describe(b, second) + " break the own pair rules";
      if (!accepts(Placement{placement[i], placement[j]}, true))
        return describe(a, first) + " and " + describe(b, second) + " are refused as a pair";
    }
  }
  for (size_t size = 3; size < placement.size(); ++size) {
    Placement prefix(placement.begin(), placement.begin() + static_cast<long>(size));
    if (!accepts(prefix, true)) return "its first " + std::to_string(size) + " items are refused";
  }
  return "";
}

Outcome WidthSearch::complete(const Placement& placement) {
  if (++counts_.placements > limits_.max_placements) return Outcome::limit;
  Placement ordered = placement;
  std::sort(ordered.begin(), ordered.end(), [](const auto& a, const auto& b) { return a.first < b.first; });
  if (!accepts(ordered, false)) return Outcome::exhausted;
  ++counts_.legal;
  Outcome outcome = leaf_(ordered);
  if (outcome == Outcome::exhausted) ++counts_.refused_by_routing;
  return outcome;
}

}  // namespace cellbrute
