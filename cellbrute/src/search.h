#pragma once

#include <cstdint>
#include <functional>
#include <string>
#include <vector>

#include "problem.h"

namespace cellbrute {

class Bits {
 public:
  explicit Bits(size_t size = 0) : size_(size), words_((size + 63) / 64, 0) {}
  void set(size_t i) { words_[i / 64] |= uint64_t{1} << (i % 64); }
  bool test(size_t i) const { return (words_[i / 64] >> (i % 64)) & 1; }
  size_t size() const { return size_; }
  size_t count() const;
  bool none() const;
  Bits operator&(const Bits& other) const;
  std::vector<size_t> ones() const;

 private:
  size_t size_;
  std::vector<uint64_t> words_;
};

struct Limits {
  long long max_nodes = 0;
  long long max_placements = 0;
};

struct Counts {
  long long nodes = 0;
  long long placements = 0;  // complete placements given to check_placement
  long long legal = 0;       // of those, accepted
  long long refused_by_routing = 0;
  long long route_nodes = 0;    // nodes of the complete routing searches
  long long routed_by_search = 0;
};

enum class Outcome { found, exhausted, limit };

// Gets every complete placement that check_placement accepts, items in
// order: found once one routes and draws, limit when its routing search
// stopped at the node limit.
using Leaf = std::function<Outcome(const Placement&)>;

// Tries every placement of one width, cutting a branch as soon as a pair or
// a partial placement is refused.
class WidthSearch {
 public:
  WidthSearch(const Problem& problem, int sites, const Limits& limits, Counts& counts, Leaf leaf,
              bool plain = false);
  Outcome run();

  // Why the cuts would lose this complete placement, symmetry aside; empty
  // when every single item, pair and prefix of it passes them.
  std::string cut_reason(const Placement& placement) const;

 private:
  const Problem& problem_;
  int sites_;
  const Limits& limits_;
  Counts& counts_;
  Leaf leaf_;
  bool plain_;  // cut by the own pair rules alone, and check complete placements only

  std::vector<std::vector<Option>> options_;  // by item
  std::vector<Bits> domains_;
  // pairs_[a][option of a][b]: options of b that go with it
  std::vector<std::vector<std::vector<Bits>>> pairs_;

  bool accepts(const Placement& placement, bool partial) const;
  bool keeps_symmetry(int item, const Option& option) const;
  bool own_pair_rule(int a, const Option& first, int b, const Option& second, bool keep_order = true) const;
  void build_domains();
  void build_pairs();
  Outcome descend(const std::vector<Bits>& domains, Placement& placement, std::vector<bool>& placed);
  Outcome complete(const Placement& placement);
};

}  // namespace cellbrute
