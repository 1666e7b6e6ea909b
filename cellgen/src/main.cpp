#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <memory>

#include <CLI/CLI.hpp>

#include "cellgen/fold.h"
#include "cellgen/gds.h"
#include "cellgen/geometry.h"
#include "cellgen/lef.h"
#include "cellgen/model.h"

#include "cellgen/netlist.h"
#include "cellgen/rules.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

namespace {

void make_parent(const std::string& path) {
  std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
}

void write_search(std::ostream& out, const cellgen::SolveResult& search, const cellgen::SolveOptions& options) {
  out << "\nSEARCH\n";
  out << "  CP-SAT through " << options.cpsat.wrapper << ", one worker, seed " << options.cpsat.seed << ", limit "
      << options.cpsat.limit << " deterministic s per check\n";
  out << "  lower bound " << search.lower_bound << " sites\n";
  out << "  sites  model      status         runs  refused  offers  variables  constraints    det_s     wall_s  peak_MB\n";
  for (const cellgen::Check& check : search.checks) {
    out << "  " << std::left << std::setw(6) << check.sites << " " << std::setw(10) << check.model << " "
        << std::setw(13) << check.status << " " << std::right << std::setw(5) << check.runs << "  " << std::setw(7)
        << check.refused << "  " << std::setw(6) << check.offers << "  " << std::setw(9) << check.variables << "  "
        << std::setw(11) << check.constraints
        << "  " << std::setprecision(2) << std::setw(7) << check.deterministic_seconds << "  " << std::setw(9)
        << check.wall_seconds << "  " << std::setprecision(1) << std::setw(7) << check.peak_mb << "\n";
  }
  for (const cellgen::Check& check : search.checks)
    if (!check.hint.empty()) out << "  hint at " << check.sites << " sites: " << check.hint << "\n";
  out << "  wiring " << search.wires_before << " edges and vias as found, " << search.wires << " after tidying ("
      << search.tidy_status << ", " << std::setprecision(2) << search.tidy_seconds << " deterministic s), "
      << search.wires_drawn << " drawn once loose wires are dropped; the tidying is a search, not a proof\n";
  out << std::setprecision(3);
}

void write_report(const std::string& path, const cellgen::Subckt& cell, const cellgen::Solution& solution,
                  const cellgen::Template& tmpl, const cellgen::RuleTable& rules,
                  const std::vector<cellgen::Finger>& fingers, const cellgen::Drawing& drawing,
                  const cellgen::SolveResult* search, const cellgen::SolveOptions& options,
                  const std::string& held) {
  make_parent(path);
  std::ofstream out(path);
  if (!out) throw std::runtime_error("cannot write report " + path);
  out << std::fixed << std::setprecision(3);

  double width = drawing.layout.width.um(), height = drawing.layout.height.um();
  out << "cell " << cell.name << "\n";
  out << "solution " << solution.origin << "\n";
  out << "sites " << solution.sites << "\n";
  out << "width_um " << width << "\n";
  out << "height_um " << height << "\n";
  out << "area_um2 " << width * height << "\n";
  // A held placement refutes the smaller widths only for that placement, so it proves nothing.
  bool skipped = search && options.min_sites > search->lower_bound;
  out << "proof " << (search && held.empty() && !skipped ? "proven" : "none") << "\n";
  if (!held.empty()) out << "held " << held << "\n";
  if (skipped) out << "skipped widths below " << options.min_sites << " sites (--min-sites)\n";
  if (search) write_search(out, *search, options);
  out << "\n";

  out << "FINGERS\n";
  for (const cellgen::Finger& finger : fingers) {
    out << "  " << finger.id << " " << (finger.thick ? "thick" : "thin") << (finger.pmos ? " pmos" : " nmos")
        << " w " << finger.w.um() << " l " << finger.l.um() << "\n";
  }

  out << "\nTEMPLATE\n";
  out << "  blocked Metal1 tracks:";
  for (int track = 0; track <= tmpl.tracks; ++track) {
    if (tmpl.blocked[track] && !tmpl.is_rail_track(track)) out << " " << track;
  }
  out << "\n";
  out << "  thin NMOS row " << tmpl.lv_n.lo.um() << " to " << tmpl.lv_n.hi.um() << " um, thin PMOS row "
      << tmpl.lv_p.lo.um() << " to " << tmpl.lv_p.hi.um() << " um, shared gate contact on track "
      << tmpl.lv_n.gate_track << "\n";
  out << "  thick rows " << tmpl.hv_n.lo.um() << " to " << tmpl.hv_n.hi.um() << " um, gate contacts on track "
      << tmpl.hv_n.gate_track << "\n";
  out << "  facing thin and thick PMOS diffusions: at least "
      << (tmpl.nwell_lv_p + tmpl.nwell_space_other + tmpl.nwell_hv_p).um() << " um (NW.c + NW.b1 + NW.c1)\n";
  out << "  thick PMOS diffusion to the cell edge: at least "
      << (tmpl.nwell_overhang + tmpl.nwell_space_other + tmpl.nwell_hv_p).um()
      << " um (a kit neighbour's NWell overhang + NW.b1 + NW.c1)\n";
  out << "  L NWell band from " << tmpl.nwell_band_lo.um() << " um and overhang " << tmpl.nwell_overhang.um()
      << " um past the cell edge, as drawn in the kit's sg13g2_inv_1\n";
  out << "  VSS strap: Metal2 over the whole height of column " << solution.strap << ", Via1 centres "
      << tmpl.strap_via_y.um() << " um inside each edge (V1.b / 2 + V1.a / 2) on a Metal1 pad up to "
      << tmpl.strap_pad_top.um() << " um (V1.c)\n";
  out << "  gate columns: one up to l = " << tmpl.longest_gate(1).um() << " um, each further column "
      << tmpl.site.um() << " um more (Cnt.f from both diffusion contacts)\n";
  for (const std::string& note : drawing.notes) out << "  " << note << "\n";

  out << "\nDIGIBND\n";
  out << "  SG13G2 Layout Rules, section 8.1 DigiBnd Layer: digital designs can be marked with DigiBnd, it must\n"
         "  be used with IHP's standard digital libraries, and it must enclose the complete layout of the digital\n"
         "  components. Inside it NW.c1 and NW.d1 are 0.31 um, NW.e1 and NW.f1 0.24 um and Cnt.c 0.05 um\n"
         "  (sections 8.1.1 and 8.1.2). The kit's cells carry none; the marker is drawn over a block's digital\n"
         "  region. Our cells may therefore stand under a block's DigiBnd, but they do not draw it and keep the\n"
         "  values outside it, because a block that places them cannot be assumed to carry the marker.\n";

  out << "\nRULES USED\n";
  for (const cellgen::Rule& rule : rules.used()) {
    bool numbered = !rule.section.empty() && std::isdigit(static_cast<unsigned char>(rule.section[0]));
    out << "  " << std::left << std::setw(22) << rule.name << std::right << std::setw(9) << rule.value << "  ";
    if (numbered) out << "SG13G2 Layout Rules, section " << rule.section << ", " << rule.name;
    else out << rule.section;
    out << "  (" << rule.source << ")\n";
  }
  out << "\nLAYERS USED\n";
  for (const auto& [name, number] : rules.used_layers()) {
    out << "  " << std::left << std::setw(22) << name << std::right << number.first << "/" << number.second << "\n";
  }
}

}  // namespace

int main(int argc, char** argv) {
  CLI::App app{"cellgen: places, routes and draws an Ivlift cell from its schematic"};
  std::string cdl, solution_path, solution_out, gds_path, lef_path, report_path;
  std::vector<std::string> folds;
  cellgen::SolveOptions options;
  std::string pdk_root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
  app.add_option("--cdl", cdl, "schematic")->required();
  app.add_option("--solution", solution_path, "draw this placement and routing instead of solving");
  app.add_option("--solution-out", solution_out, "write the solver's placement and routing here");
  app.add_option("--fold", folds, "DEVICE=N: fold a device into at least N fingers");
  std::string work;
  app.add_option("--limit", options.cpsat.limit, "CP-SAT limit in deterministic seconds for each check")
      ->capture_default_str();
  app.add_option("--tidy-limit", options.tidy_limit, "CP-SAT limit for shortening the wiring")->capture_default_str();
  app.add_option("--seed", options.cpsat.seed, "CP-SAT random seed")->capture_default_str();
  app.add_option("--max-sites", options.max_sites, "widest cell tried")->capture_default_str();
  app.add_option("--min-sites", options.min_sites, "narrowest cell tried; a run that skips widths proves nothing");
  app.add_option("--python", options.cpsat.python, "interpreter with the pinned ortools wheel")->capture_default_str();
  app.add_option("--wrapper", options.cpsat.wrapper, "the CP-SAT wrapper script")->capture_default_str();
  app.add_option("--work", work, "folder for model and answer files (default: beside the report)");
  std::string fixed_path, hint_path, encoding = "flow";
  app.add_option("--routing", encoding, "routing encoding: flow (one integer flow per net) or paths (a Boolean flow per sink)")
      ->check(CLI::IsMember({"paths", "flow"}))
      ->capture_default_str();
  app.add_option("--hint", hint_path, "a routed solution given to CP-SAT as the hint of the full check at its width");
  app.add_option("--fix", fixed_path, "hold the placement of this solution while solving");
  app.add_option("--gds", gds_path, "layout to write")->required();
  app.add_option("--lef", lef_path, "abstract to write")->required();
  app.add_option("--report", report_path, "report to write")->required();
  app.add_option("--pdk-root", pdk_root, "PDK root (default $PDK_ROOT)");
  CLI11_PARSE(app, argc, argv);

  try {
    if (pdk_root.empty()) throw std::runtime_error("PDK_ROOT is not set");
    cellgen::RuleTable rules = cellgen::RuleTable::load(cellgen::KitFiles::under(pdk_root));
    cellgen::Template tmpl = cellgen::Template::build(rules);
    cellgen::Subckt cell = cellgen::read_cdl(cdl);
    std::map<std::string, int> asked;
    for (const std::string& fold : folds) {
      size_t equals = fold.find('=');
      size_t used = 0;
      int count = 0;
      try {
        count = std::stoi(fold.substr(equals == std::string::npos ? fold.size() : equals + 1), &used);
      } catch (const std::exception&) {
        used = 0;
      }
      if (equals == std::string::npos || equals == 0 || used == 0 || equals + 1 + used != fold.size() || count < 1)
        throw std::runtime_error("--fold takes DEVICE=N with N a whole number of 1 or more, not '" + fold + "'");
      asked[fold.substr(0, equals)] = count;
    }

    cellgen::Solution solution;
    std::unique_ptr<cellgen::SolveResult> search;
    if (!solution_path.empty()) {
      if (!folds.empty()) throw std::runtime_error("--fold goes with solving; a written solution folds by itself");
      solution = cellgen::read_solution(solution_path);
      asked = solution.folds;
    }
    std::vector<cellgen::Finger> fingers = cellgen::fold(cell, tmpl, asked);
    cellgen::Solution fixed;
    if (!fixed_path.empty()) {
      fixed = cellgen::read_solution(fixed_path);
      options.fixed = &fixed;
    }
    if (encoding == "paths") options.encoding = cellgen::RoutingEncoding::BooleanPaths;
    cellgen::Solution hinted;
    if (!hint_path.empty()) {
      if (options.encoding != cellgen::RoutingEncoding::IntegerFlow)
        throw std::runtime_error("--hint gives every routing variable of the integer flow, so it needs --routing flow");
      hinted = cellgen::read_solution(hint_path);
      options.hint = &hinted;
    }
    if (solution_path.empty()) {
      options.cpsat.folder = work.empty() ? report_path + ".cpsat" : work;
      search = std::make_unique<cellgen::SolveResult>(cellgen::solve(cell, fingers, tmpl, options));
      solution = search->solution;
      solution.folds = asked;
      solution.origin = "solver";
      if (!solution_out.empty()) {
        make_parent(solution_out);
        std::ofstream out(solution_out);
        std::string header = "# Written by cellgen's solver from " + cdl;
        if (!fixed_path.empty()) header += " with the placement of " + fixed_path + " held; no proof.\n";
        else if (options.min_sites > search->lower_bound) header += " from " + std::to_string(options.min_sites) + " sites; no proof.\n";
        else header += "; proven least width.\n";
        out << cellgen::solution_text(solution, header);
        if (!out) throw std::runtime_error("cannot write " + solution_out);
      }
    }
    cellgen::Drawing drawing = cellgen::draw(cell, fingers, solution, tmpl);

    make_parent(gds_path);
    cellgen::write_gds(drawing.layout, rules, gds_path);
    make_parent(lef_path);
    cellgen::write_lef(drawing.macro, lef_path);
    write_report(report_path, cell, solution, tmpl, rules, fingers, drawing, search.get(), options,
                 search ? fixed_path : "");
  } catch (const std::exception& error) {
    std::cerr << "cellgen: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
