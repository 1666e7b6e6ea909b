#pragma once

#include <string>

#include "cellgen/layout.h"
#include "cellgen/rules.h"

namespace cellgen {

// Writes one structure, boxes as BOUNDARY and labels as TEXT, with 1 nm
// database units. The timestamps are fixed so that equal layouts give
// equal files.
void write_gds(const Layout& layout, const RuleTable& rules, const std::string& path);

}  // namespace cellgen
