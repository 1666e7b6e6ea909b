#pragma once

#include <string>
#include <vector>

#include "board.h"

namespace cellbrute {

// Routes every net together. Nets may share a grid point at a price that
// rises each round, and a point that stays shared gets dearer for good,
// until no point is shared or the rounds run out.
bool negotiate(const Board& board, const std::vector<int>& order, int spine, int spine_net, Wiring& wiring,
               std::string& failure);

}  // namespace cellbrute
