#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>

#include <CLI/CLI.hpp>

#include "cellgen/netlist.h"
#include "cellgen/rules.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"
#include "grid_file.h"
#include "legal.h"
#include "problem.h"
#include "router.h"
#include "search.h"

namespace {

struct Options {
  std::string cdl, cell, report, solution, check, refused, route, grid, pdk_root;
  std::vector<std::string> folds;
  cellbrute::Limits limits{20'000'000, 1'000'000};
  cellbrute::RouteLimits route_limits;
  int max_sites = 64;
  bool plain = false;
};

struct Result {
  std::string cell;
  bool proven = false;
  int sites = 0;
  int lower = 0;
  int first_legal = 0;  // least width with a legal placement, 0 when none was seen
  int searching = 0;    // width under search when a limit stopped it
  bool route_limit = false;
  std::string limit;
  cellbrute::Counts counts;
  std::string solution;
};

std::map<std::string, int> parse_folds(const std::vector<std::string>& options) {
  std::map<std::string, int> folds;
  for (const std::string& option : options) {
    size_t equals = option.find('=');
    if (equals == std::string::npos || equals == 0) throw std::runtime_error("--fold takes DEVICE=N, not '" + option + "'");
    std::string count = option.substr(equals + 1);
    size_t used = 0;
    int value = 0;
    try {
      value = std::stoi(count, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (count.empty() || used != count.size() || value < 1)
      throw std::runtime_error("--fold " + option + ": the count is not a whole number of at least 1");
    if (!folds.emplace(option.substr(0, equals), value).second)
      throw std::runtime_error("--fold names " + option.substr(0, equals) + " twice");
  }
  return folds;
}

void write_text(const std::string& path, const std::string& text) {
  std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
  std::ofstream out(path);
  out << text;
  if (!out) throw std::runtime_error("cannot write " + path);
}

cellgen::Template load_template(const Options& options) {
  if (options.pdk_root.empty()) throw std::runtime_error("PDK_ROOT is not set");
  return cellgen::Template::build(cellgen::RuleTable::load(cellgen::KitFiles::under(options.pdk_root)));
}

// The problem of a written solution, with the folds it names as well as those asked for
cellbrute::Problem written_problem(const Options& options, const cellgen::Solution& solution) {
  cellgen::Template tmpl = load_template(options);
  cellgen::Subckt subckt = cellgen::read_cdl(options.cdl, options.cell);
  std::map<std::string, int> folds = parse_folds(options.folds);
  for (const auto& [device, count] : solution.folds) folds[device] = std::max(folds[device], count);
  return cellbrute::make_problem(subckt, tmpl, folds);
}

// CHECK A WRITTEN SOLUTION

int check(const Options& options) {
  cellgen::Solution solution = cellgen::read_solution(options.check);
  cellbrute::Problem problem = written_problem(options, solution);

  std::string broken = cellbrute::rule_failure(problem, solution);
  if (!broken.empty()) {
    std::cerr << "cellbrute: " << options.check << ": " << broken << "\n";
    return 1;
  }

  // A legal cell that the cuts would lose means a cut is wrong.
  cellbrute::Counts counts;
  cellbrute::WidthSearch search(problem, solution.sites, options.limits, counts, nullptr);
  std::string cut = search.cut_reason(cellbrute::placement_of(problem, solution));
  if (!cut.empty()) {
    std::cerr << "cellbrute: " << options.check << ": legal, but the search would cut it: " << cut << "\n";
    return 1;
  }
  std::cerr << "cellbrute: " << options.check << ": legal at " << solution.sites << " sites, and kept by the search\n";
  return 0;
}

// ROUTE A WRITTEN PLACEMENT
// For cells beyond the search, a placement given in a solution file is routed
// alone, and nothing is claimed about its width.

int route_placement(const Options& options) {
  cellgen::Solution written = cellgen::read_solution(options.route);
  cellbrute::Problem problem = written_problem(options, written);

  cellbrute::Routed routed =
      cellbrute::route(problem, written.sites, cellbrute::placement_of(problem, written), options.route_limits);
  if (!routed.done) {
    std::cerr << "cellbrute: " << options.route << ": no routing after " << routed.attempts << " attempts and "
              << routed.nodes << " search nodes (" << routed.reason << ")\n";
    return routed.limit ? 2 : 1;
  }
  write_text(options.solution, routed.text);
  std::cerr << "cellbrute: " << options.route << ": routed at " << written.sites << " sites after " << routed.attempts
            << " attempts and " << routed.nodes << " search nodes\n";
  return 0;
}

// SEARCH

Result search(const Options& options) {
  cellgen::Template tmpl = load_template(options);
  cellgen::Subckt subckt = cellgen::read_cdl(options.cdl, options.cell);
  cellbrute::Problem problem = cellbrute::make_problem(subckt, tmpl, parse_folds(options.folds));
  Result result;
  result.cell = subckt.name;
  result.lower = cellbrute::lower_bound(problem);
  cellbrute::Counts& counts = result.counts;
  std::ostringstream refused;

  for (int sites = result.lower; sites <= options.max_sites; ++sites) {
    long long legal_before = counts.legal;
    auto leaf = [&](const cellbrute::Placement& placement) {
      cellbrute::Routed routed = cellbrute::route(problem, sites, placement, options.route_limits);
      counts.route_nodes += routed.nodes;
      if (routed.done) {
        if (routed.by_search) ++counts.routed_by_search;
        result.solution = routed.text;
        return cellbrute::Outcome::found;
      }
      std::cerr << "cellbrute: " << result.cell << " at " << sites << " sites: routing refused a placement after "
                << routed.attempts << " attempts and " << routed.nodes << " search nodes (" << routed.reason << ")\n";
      if (counts.refused_by_routing < 100 || routed.limit)
        refused << "# refused: " << routed.reason << "\n" << cellbrute::placement_text(problem, sites, placement) << "\n";
      if (routed.limit) {
        result.route_limit = true;
        return cellbrute::Outcome::limit;
      }
      return cellbrute::Outcome::exhausted;
    };
    cellbrute::WidthSearch width_search(problem, sites, options.limits, counts, leaf, options.plain);
    cellbrute::Outcome outcome = width_search.run();
    if (counts.legal > legal_before && result.first_legal == 0) result.first_legal = sites;

    const char* verdict = outcome == cellbrute::Outcome::found       ? "routed"
                          : outcome == cellbrute::Outcome::exhausted ? "no legal cell"
                                                                     : "limit hit";
    std::cerr << "cellbrute: " << result.cell << " at " << sites << " sites: " << verdict << "; so far "
              << counts.nodes << " nodes, " << counts.placements << " placements, " << counts.legal << " legal, "
              << counts.refused_by_routing << " refused by routing, " << counts.route_nodes << " routing nodes\n";
    if (outcome == cellbrute::Outcome::found) {
      result.proven = true;
      result.sites = sites;
      break;
    }
    if (outcome == cellbrute::Outcome::limit) {
      result.searching = sites;
      result.limit = result.route_limit                             ? "max-route-nodes"
                     : counts.nodes > options.limits.max_nodes ? "max-nodes"
                                                               : "max-placements";
      break;
    }
  }
  if (!result.proven && result.limit.empty()) {
    result.searching = options.max_sites + 1;
    result.limit = "max-sites";
  }
  if (!options.refused.empty()) write_text(options.refused, refused.str());
  return result;
}

std::string report_text(const Result& result, const Options& options, double seconds) {
  std::ostringstream report;
  const cellbrute::Counts& counts = result.counts;
  report << "cell " << result.cell << "\n";
  report << "sites " << (result.proven ? std::to_string(result.sites) : "none") << "\n";
  report << "status " << (result.proven ? "proven" : "limit") << "\n";
  report << "lower_bound " << result.lower << "\n";
  report << "nodes " << counts.nodes << "\n";
  report << "placements " << counts.placements << "\n";
  report << "legal_placements " << counts.legal << "\n";
  report << "refused_by_routing " << counts.refused_by_routing << "\n";
  report << "route_nodes " << counts.route_nodes << "\n";
  report << "routed_by_search " << counts.routed_by_search << "\n";
  report << "first_legal_sites " << (result.first_legal ? std::to_string(result.first_legal) : "none") << "\n";
  if (result.proven) {
    // Every placement at a smaller width was refused by the placement rules
    // or shown unroutable by the complete search.
    bool by_routing = result.first_legal < result.sites;
    report << "set_by " << (by_routing ? "routing" : "placement") << "\n";
    report << "width_is exact\n";
  } else {
    report << "limit " << result.limit << "\n";
    report << "searching_sites " << result.searching << "\n";
  }
  if (options.plain) report << "cuts own_rules_only\n";
  report << "seconds " << std::fixed << std::setprecision(2) << seconds << "\n";
  return report.str();
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"cellbrute: least width of an Ivlift cell by exhaustive placement and maze routing"};
  Options options;
  if (const char* root = std::getenv("PDK_ROOT")) options.pdk_root = root;
  app.add_option("--cdl", options.cdl, "schematic");
  app.add_option("--grid", options.grid, "route this abstract grid in every net order and completely, and print it");
  app.add_option("--cell", options.cell, "subcircuit (default the first)");
  app.add_option("--fold", options.folds, "fold a device into at least N fingers, DEVICE=N");
  app.add_option("--report", options.report, "report to write");
  app.add_option("--solution", options.solution, "solution to write");
  app.add_option("--max-placements", options.limits.max_placements, "complete placements to check before giving up")
      ->capture_default_str();
  app.add_option("--max-nodes", options.limits.max_nodes, "search nodes to visit before giving up")
      ->capture_default_str();
  app.add_option("--max-route-nodes", options.route_limits.max_nodes,
                 "nodes of one placement's complete routing search before giving up")
      ->capture_default_str();
  app.add_option("--max-sites", options.max_sites, "widest cell to search")->capture_default_str();
  app.add_option("--pdk-root", options.pdk_root, "PDK root (default $PDK_ROOT)");
  app.add_option("--check", options.check, "judge this solution by the rules instead of searching");
  app.add_option("--route", options.route, "route this written placement, with no search, into --solution");
  app.add_option("--refused", options.refused, "write the first 100 placements that routing refused here");
  app.add_flag("--plain", options.plain, "cut by the own pair rules only, to test the other cuts");
  CLI11_PARSE(app, argc, argv);

  try {
    if (!options.grid.empty()) return cellbrute::route_grid_file(options.grid, options.route_limits);
    if (options.cdl.empty()) throw std::runtime_error("--cdl is required");
    if (!options.check.empty()) return check(options);
    if (!options.route.empty()) {
      if (options.solution.empty()) throw std::runtime_error("--route needs --solution");
      return route_placement(options);
    }
    if (options.report.empty() || options.solution.empty())
      throw std::runtime_error("--report and --solution are required for a search");

    auto start = std::chrono::steady_clock::now();
    Result result = search(options);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    write_text(options.report, report_text(result, options, seconds));

    // A solution left from an earlier run must not stand beside an unproven report.
    if (!result.proven) {
      std::filesystem::remove(options.solution);
      std::cerr << "cellbrute: " << result.cell << ": stopped by --" << result.limit << " while searching "
                << result.searching << " sites; no width is claimed\n";
      return 2;
    }
    write_text(options.solution, result.solution);
    std::cerr << "cellbrute: " << result.cell << ": " << result.sites << " sites\n";
    return 0;
  } catch (const std::exception& error) {
    std::cerr << "cellbrute: " << error.what() << "\n";
    return 1;
  }
}
