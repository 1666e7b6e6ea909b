#pragma once

#include <map>
#include <string>
#include <vector>

#include "cellgen/units.h"

namespace cellgen {

// One rule value with the place it is written down.
struct Rule {
  std::string name;     // as in the layout rules, e.g. "NW.b1"
  double value = 0.0;   // um, or um2 for areas
  std::string section;  // e.g. "5.1 NWell"
  std::string source;   // file the value was read from
};

// Paths of the kit files the rule table is built from.
struct KitFiles {
  std::string rule_table;  // libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
  std::string rule_decks;  // libs.tech/klayout/tech/drc/rule_decks (section titles and rule names)
  std::string tech_lef;    // libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
  std::string cell_lef;    // libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
  std::string layer_map;   // libs.tech/klayout/tech/sg13g2.lyp

  static KitFiles under(const std::string& pdk_root);  // $PDK_ROOT/ihp-sg13g2/...
};

class RuleTable {
 public:
  static RuleTable load(const KitFiles& files);

  // Throws std::runtime_error naming the rule when it is missing.
  // Every rule asked for is remembered for the report.
  const Rule& rule(const std::string& name) const;
  Nm um(const std::string& name) const { return from_um(rule(name).value); }

  // Values from the technology LEF and the kit's cell LEF, under names such as
  // "LEF.Metal1.PITCH", "LEF.Metal2.WIDTH", "LEF.CoreSite.HEIGHT",
  // "LEF.CoreSite.WIDTH", "LEF.rail.WIDTH" (Metal1 VSS rail of sg13g2_inv_1).
  // Their section is the LEF file and statement.

  // GDS layer and datatype by the kit's layer name ("Metal1.drawing").
  std::pair<int, int> layer(const std::string& name) const;

  // Rules asked for so far, sorted by name, for the report.
  std::vector<Rule> used() const;
  std::map<std::string, std::pair<int, int>> used_layers() const;

  std::map<std::string, Rule> rules;
  std::map<std::string, std::pair<int, int>> layers;

 private:
  mutable std::map<std::string, Rule> used_;
  mutable std::map<std::string, std::pair<int, int>> used_layers_;
  std::map<std::string, std::string> unusable_;  // rule name to the reason it has no value
  std::string rule_source_, layer_source_;
};

}  // namespace cellgen
