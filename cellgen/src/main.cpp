#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>

#include <CLI/CLI.hpp>

#include "cellgen/fold.h"
#include "cellgen/gds.h"
#include "cellgen/geometry.h"
#include "cellgen/lef.h"
#include "cellgen/netlist.h"
#include "cellgen/rules.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

namespace {

void make_parent(const std::string& path) {
  std::filesystem::path parent = std::filesystem::path(path).parent_path();
  if (!parent.empty()) std::filesystem::create_directories(parent);
}

void write_report(const std::string& path, const cellgen::Subckt& cell, const cellgen::Solution& solution,
                  const cellgen::Template& tmpl, const cellgen::RuleTable& rules,
                  const std::vector<cellgen::Finger>& fingers, const cellgen::Drawing& drawing) {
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
  out << "area_um2 " << width * height << "\n\n";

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
  for (const std::string& note : drawing.notes) out << "  " << note << "\n";

  out << "\nDIGIBND\n";
  out << "  SG13G2 Layout Rules, section 8.1 DigiBnd Layer, relaxes NW.c1, NW.d1, NW.e1, NW.f1 and Cnt.c\n"
         "  only inside DigiBnd, which must enclose the complete layout of the digital components.\n"
         "  The cells do not draw DigiBnd, because a block that places them cannot be assumed to\n"
         "  carry the marker over them, so every separation above uses the values outside it.\n";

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
  CLI::App app{"cellgen: draws an Ivlift cell from its schematic and a solution"};
  std::string cdl, solution_path, gds_path, lef_path, report_path;
  std::string pdk_root = std::getenv("PDK_ROOT") ? std::getenv("PDK_ROOT") : "";
  app.add_option("--cdl", cdl, "schematic")->required();
  app.add_option("--solution", solution_path, "placement and routing")->required();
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
    cellgen::Solution solution = cellgen::read_solution(solution_path);
    std::vector<cellgen::Finger> fingers = cellgen::fold(cell, tmpl, solution.folds);
    cellgen::Drawing drawing = cellgen::draw(cell, fingers, solution, tmpl);

    make_parent(gds_path);
    cellgen::write_gds(drawing.layout, rules, gds_path);
    make_parent(lef_path);
    cellgen::write_lef(drawing.macro, lef_path);
    write_report(report_path, cell, solution, tmpl, rules, fingers, drawing);
  } catch (const std::exception& error) {
    std::cerr << "cellgen: " << error.what() << "\n";
    return 1;
  }
  return 0;
}
