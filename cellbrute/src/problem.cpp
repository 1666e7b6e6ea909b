#include "problem.h"

#include <algorithm>
#include <climits>
#include <sstream>
#include <stdexcept>

#include "cellgen/geometry.h"

namespace cellbrute {

using cellgen::Row;

Problem make_problem(const cellgen::Subckt& cell, const cellgen::Template& tmpl,
                     const std::map<std::string, int>& folds) {
  Problem problem;
  problem.cell = cell;
  problem.tmpl = tmpl;
  problem.folds = folds;
  for (const auto& [device, count] : folds) {
    bool known = std::any_of(cell.devices.begin(), cell.devices.end(),
                             [&](const cellgen::Device& one) { return one.name == device; });
    if (!known) throw std::runtime_error("--fold names " + device + ", which is not a device of " + cell.name);
  }
  problem.fingers = cellgen::fold(cell, tmpl, folds);

  for (const cellgen::Finger& finger : problem.fingers) {
    if (finger.pmos && finger.thick) problem.needs_tie = true;
  }
  problem.needs_spine = std::count(cell.ports.begin(), cell.ports.end(), "VDDH") > 0;

  if (problem.needs_tie) problem.items.push_back(Item{-1, "tie", 0});
  std::map<std::string, int> group_size;
  for (size_t i = 0; i < problem.fingers.size(); ++i) {
    const cellgen::Finger& finger = problem.fingers[i];
    problem.items.push_back(Item{static_cast<int>(i), finger.device, group_size[finger.device]++});
  }

  // The tie is unique; without one, the first unfolded device serves.
  for (size_t i = 0; i < problem.items.size() && problem.reference < 0; ++i) {
    const Item& item = problem.items[i];
    if (item.finger < 0 || group_size[item.group] == 1) problem.reference = static_cast<int>(i);
  }
  return problem;
}

int item_columns(const Problem& problem, const Item& item) {
  if (item.finger < 0) return 1;
  return cellgen::finger_columns(problem.tmpl, problem.fingers[item.finger]);
}

std::vector<Option> options_for(const Problem& problem, const Item& item, int sites) {
  std::vector<Option> options;
  if (item.finger < 0) {
    for (int column = 0; column < sites; ++column) {
      for (Row row : {Row::P0, Row::P1}) options.push_back(Option{row, column, false});
    }
    return options;
  }

  const cellgen::Finger& finger = problem.fingers[item.finger];
  std::vector<Row> rows = finger.pmos ? std::vector<Row>{Row::P0, Row::P1} : std::vector<Row>{Row::N0, Row::N1};
  std::vector<bool> sides = finger.drain == finger.source ? std::vector<bool>{false} : std::vector<bool>{false, true};
  int span = item_columns(problem, item);
  for (int column = 0; column + span <= sites; ++column) {
    for (Row row : rows) {
      for (bool drain_left : sides) options.push_back(Option{row, column, drain_left});
    }
  }
  return options;
}

int lower_bound(const Problem& problem) {
  // A row of fingers that share every diffusion takes the sum of their gate
  // columns and one diffusion column each, plus one; the tie adds its column
  // and a free one.
  std::vector<int> nmos, pmos;
  for (const cellgen::Finger& finger : problem.fingers)
    (finger.pmos ? pmos : nmos).push_back(cellgen::finger_columns(problem.tmpl, finger) - 1);

  auto best_split = [](const std::vector<int>& steps, bool tie) {
    int count = static_cast<int>(steps.size());
    int best = INT_MAX;
    for (int mask = 0; mask < (1 << count); ++mask) {
      int first = 0, second = 0, first_count = 0;
      for (int i = 0; i < count; ++i) {
        if (mask >> i & 1) {
          first += steps[i];
          ++first_count;
        } else {
          second += steps[i];
        }
      }
      int first_columns = first_count > 0 ? first + 1 : 0;
      int second_columns = first_count < count ? second + 1 : 0;
      if (tie) first_columns += first_count > 0 ? 2 : 1;
      best = std::min(best, std::max(first_columns, second_columns));
    }
    return best;
  };
  return std::max({3, best_split(nmos, false), best_split(pmos, problem.needs_tie)});
}

std::string wells_of(const Problem& problem, int sites, const Placement& placement) {
  std::string wells(static_cast<size_t>(sites), 'G');
  for (const auto& [index, option] : placement) {
    const Item& item = problem.items[index];
    if (item.finger < 0) continue;
    if (problem.fingers[item.finger].thick) continue;
    int last = option.column + item_columns(problem, item) - 1;
    for (int column = option.column; column <= last; ++column) wells[column] = 'L';
  }
  for (const auto& [index, option] : placement) {
    const Item& item = problem.items[index];
    if (item.finger < 0) {
      wells[option.column] = 'H';
      continue;
    }
    const cellgen::Finger& finger = problem.fingers[item.finger];
    if (!finger.pmos || !finger.thick) continue;
    int last = option.column + item_columns(problem, item) - 1;
    for (int column = option.column; column <= last; ++column) wells[column] = 'H';
  }
  return wells;
}

cellgen::Solution placement_solution(const Problem& problem, int sites, const Placement& placement) {
  cellgen::Solution solution;
  solution.cell = problem.cell.name;
  solution.sites = sites;
  solution.origin = "cellbrute";
  solution.wells = wells_of(problem, sites, placement);
  solution.folds = problem.folds;
  for (const auto& [index, option] : placement) {
    const Item& item = problem.items[index];
    if (item.finger < 0) {
      solution.ties.push_back(cellgen::PlacedTie{"VDDH", option.row, option.column, 0});
      continue;
    }
    cellgen::PlacedFinger finger;
    finger.id = problem.fingers[item.finger].id;
    finger.row = option.row;
    finger.column = option.column;
    finger.drain_left = option.drain_left;
    solution.fingers.push_back(finger);
  }
  return solution;
}

std::string placement_text(const Problem& problem, int sites, const Placement& placement) {
  std::ostringstream text;
  text << "cell " << problem.cell.name << "\n";
  text << "sites " << sites << "\n";
  text << "wells " << wells_of(problem, sites, placement) << "\n";

  std::vector<std::string> pins;
  for (const std::string& port : problem.cell.ports) {
    if (port != "VDD" && port != "VSS" && port != "VDDH") pins.push_back(port);
  }
  if (!pins.empty()) {
    text << "pins";
    for (const std::string& pin : pins) text << " " << pin;
    text << "\n";
  }
  for (const auto& [device, count] : problem.folds) text << "fold " << device << " " << count << "\n";

  text << "\n";
  for (const auto& [index, option] : placement) {
    const Item& item = problem.items[index];
    if (item.finger < 0) {
      text << "tie VDDH " << cellgen::row_name(option.row) << " " << option.column << "\n";
      continue;
    }
    text << "finger " << problem.fingers[item.finger].id << " " << cellgen::row_name(option.row) << " "
         << option.column << " " << (option.drain_left ? "drain" : "source") << "\n";
  }
  return text.str();
}

}  // namespace cellbrute
