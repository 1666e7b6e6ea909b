#include "cellgen/rules.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace cellgen {

namespace {

namespace fs = std::filesystem;

const char* const kUncited = "not cited by any rule deck";

// TEXT HELPERS

std::string read_text(const std::string& path, const std::string& what) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open " + what + " " + path);
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw std::runtime_error("cannot read " + what + " " + path);
  return text.str();
}

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string upper(std::string text) {
  for (char& c : text) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return text;
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

std::string replaced(std::string text, char from, char to) {
  std::replace(text.begin(), text.end(), from, to);
  return text;
}

// Accepts plain decimal numbers only. strtod alone would also take "inf",
// "nan", hex and leading blanks.
bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  if (!std::isdigit(static_cast<unsigned char>(text[0])) && text[0] != '-' && text[0] != '+' &&
      text[0] != '.')
    return false;
  for (char c : text)
    if (!std::isdigit(static_cast<unsigned char>(c)) && c != '.' && c != '-' && c != '+' &&
        c != 'e' && c != 'E')
      return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size();
}

// DRC RULE DECKS

struct Citation {
  std::string name;
  std::string section;
  std::string deck;
};

struct DeckIndex {
  std::map<std::string, Citation> by_key;
  std::map<std::string, std::set<std::pair<std::string, std::string>>> by_prefix;  // section, name prefix
};

// "#------------------ 5.1 NWell -------------------"
std::string banner_title(const std::string& line) {
  std::string text = trim(line);
  if (text.empty() || text[0] != '#') return "";
  text = trim(text.substr(1));
  if (!starts_with(text, "---")) return "";
  size_t first = text.find_first_not_of('-');
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of('-');
  return trim(text.substr(first, last - first + 1));
}

// Some banners carry a dot after the section number ("5.14. Cont").
std::string section_of(const std::string& banner) {
  size_t space = banner.find(' ');
  std::string number = banner.substr(0, space);
  if (number.size() > 1 && std::isdigit(static_cast<unsigned char>(number[0])) &&
      number.back() == '.')
    return number.substr(0, number.size() - 1) + (space == std::string::npos ? "" : banner.substr(space));
  return banner;
}

// "# Rule NW.b1: Min. PWell width ..."
std::string commented_rule(const std::string& line) {
  std::string text = trim(line);
  if (text.empty() || text[0] != '#') return "";
  text = trim(text.substr(1));
  if (!starts_with(text, "Rule ")) return "";
  text = trim(text.substr(5));
  size_t end = text.find_first_of(" \t:");
  if (end == std::string::npos) return "";
  std::string rest = trim(text.substr(end));
  if (rest.empty() || rest[0] != ':') return "";
  return text.substr(0, end);
}

std::vector<std::string> cited_keys(const std::string& line) {
  static const std::string opener = "drc_rules[";
  std::vector<std::string> keys;
  for (size_t pos = line.find(opener); pos != std::string::npos; pos = line.find(opener, pos + 1)) {
    size_t open = line.find_first_not_of(' ', pos + opener.size());
    if (open == std::string::npos || (line[open] != '\'' && line[open] != '"')) continue;
    size_t close = line.find(line[open], open + 1);
    if (close == std::string::npos) continue;
    keys.push_back(line.substr(open + 1, close - open - 1));
  }
  return keys;
}

// A deck cites a value under the rule comment above it. Keys such as
// M1_e_w are parameters of that rule (M1.e) and get its name plus a suffix.
std::string rule_name(const std::string& key, const std::string& comment) {
  std::string dotted = replaced(key, '_', '.');
  if (comment.empty()) return dotted;
  std::string comment_key = lower(replaced(comment, '.', '_'));
  std::string key_lower = lower(key);
  if (key_lower == comment_key) return comment;
  if (starts_with(key_lower, comment_key + "_")) return comment + dotted.substr(comment_key.size());
  return dotted;
}

std::string key_prefix(const std::string& key) { return key.substr(0, key.find('_')); }

DeckIndex index_decks(const std::string& folder) {
  if (!fs::is_directory(folder)) throw std::runtime_error("rule deck folder not found: " + folder);

  std::vector<fs::path> decks;
  for (const auto& group : fs::directory_iterator(folder)) {
    if (!group.is_directory()) continue;
    for (const auto& entry : fs::directory_iterator(group.path()))
      if (entry.is_regular_file() && entry.path().extension() == ".drc") decks.push_back(entry.path());
  }
  std::sort(decks.begin(), decks.end());
  if (decks.empty()) throw std::runtime_error("no rule decks (*/*.drc) under " + folder);

  DeckIndex index;
  for (const auto& deck : decks) {
    std::istringstream lines(read_text(deck.string(), "rule deck"));
    std::string line, banner, comment;
    int number = 0;
    while (std::getline(lines, line)) {
      ++number;
      if (banner.empty()) banner = banner_title(line);
      std::string name = commented_rule(line);
      if (!name.empty()) comment = name;

      for (const auto& key : cited_keys(line)) {
        if (banner.empty())
          throw std::runtime_error(deck.string() + ":" + std::to_string(number) + ": rule " + key +
                                   " is cited before any section banner");
        Citation citation{rule_name(key, comment), section_of(banner), deck.string()};
        index.by_key.emplace(key, citation);
        std::string prefix = citation.name.substr(0, citation.name.find('.'));
        index.by_prefix[key_prefix(key)].insert({citation.section, prefix});
      }
    }
  }
  return index;
}

// DRC RULE TABLE

void load_rule_table(const KitFiles& files, std::map<std::string, Rule>& rules,
                     std::map<std::string, std::string>& unusable) {
  nlohmann::json document;
  try {
    document = nlohmann::json::parse(read_text(files.rule_table, "rule table"));
  } catch (const nlohmann::json::exception& error) {
    throw std::runtime_error("rule table " + files.rule_table + " is not valid JSON: " + error.what());
  }
  if (!document.is_object() || !document.contains("drc_rules") || !document["drc_rules"].is_object())
    throw std::runtime_error("rule table " + files.rule_table + " has no \"drc_rules\" object");

  DeckIndex index = index_decks(files.rule_decks);
  std::map<std::string, std::string> key_of_name;

  for (const auto& [key, value] : document["drc_rules"].items()) {
    Rule rule;
    rule.source = files.rule_table;

    // Name and section
    auto cited = index.by_key.find(key);
    auto prefixed = index.by_prefix.find(key_prefix(key));
    if (cited != index.by_key.end()) {
      rule.name = cited->second.name;
      rule.section = cited->second.section;
    } else if (key.find('_') != std::string::npos && prefixed != index.by_prefix.end() &&
               prefixed->second.size() == 1) {
      const auto& [section, name_prefix] = *prefixed->second.begin();
      rule.name = name_prefix + replaced(key.substr(key_prefix(key).size()), '_', '.');
      rule.section = section;
    } else {
      rule.name = replaced(key, '_', '.');
      rule.section = kUncited;
    }

    auto [previous, fresh] = key_of_name.emplace(rule.name, key);
    if (!fresh)
      throw std::runtime_error("rule table keys " + previous->second + " and " + key +
                               " both read as rule " + rule.name);

    // Value
    bool numeric = false;
    if (value.is_number()) {
      rule.value = value.get<double>();
      numeric = true;
    } else if (value.is_string()) {
      numeric = parse_number(value.get<std::string>(), rule.value);
    }

    // The kit's own table holds a text entry ("No value"), so a value that is
    // not a number fails when the rule is asked for, not when the table loads.
    if (numeric)
      rules[rule.name] = rule;
    else
      unusable[rule.name] = "rule " + rule.name + " (key " + key + " in " + files.rule_table +
                            ") is not a number: " + value.dump();
  }
}

// LEF READER

struct LefToken {
  std::string text;
  int line;
};

using LefTokens = std::vector<LefToken>;

LefTokens lef_tokens(const std::string& text, const std::string& path) {
  LefTokens tokens;
  int line = 1;
  size_t i = 0;
  while (i < text.size()) {
    char c = text[i];
    if (c == '\n') {
      ++line;
      ++i;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++i;
    } else if (c == '#') {
      while (i < text.size() && text[i] != '\n') ++i;
    } else if (c == '"') {
      size_t close = text.find('"', i + 1);
      if (close == std::string::npos)
        throw std::runtime_error(path + ":" + std::to_string(line) + ": string has no closing quote");
      tokens.push_back({text.substr(i, close - i + 1), line});
      line += static_cast<int>(std::count(text.begin() + i, text.begin() + close + 1, '\n'));
      i = close + 1;
    } else if (c == ';') {
      tokens.push_back({";", line});
      ++i;
    } else {
      size_t start = i;
      while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i])) && text[i] != ';') ++i;
      tokens.push_back({text.substr(start, i - start), line});
    }
  }
  return tokens;
}

struct LefBlock {
  std::string keyword;
  std::string name;
  LefTokens body;
};

class LefFile {
 public:
  explicit LefFile(const std::string& path) : path_(path), tokens_(lef_tokens(read_text(path, "LEF"), path)) {}

  const std::string& path() const { return path_; }

  [[noreturn]] void fail(int line, const std::string& message) const {
    throw std::runtime_error(path_ + ":" + std::to_string(line) + ": " + message);
  }

  double number(const LefToken& token) const {
    double value = 0.0;
    if (!parse_number(token.text, value)) fail(token.line, "expected a number, found " + token.text);
    return value;
  }

  // Index of "END name" at or after start, searching no further than stop.
  size_t find_end(const LefTokens& tokens, size_t start, size_t stop, const std::string& name,
                  int line, const std::string& what) const {
    for (size_t j = start; j + 1 < stop; ++j)
      if (upper(tokens[j].text) == "END" && tokens[j + 1].text == name) return j;
    fail(line, what + " has no END " + name);
  }

  size_t find_semicolon(const LefTokens& tokens, size_t start, size_t stop) const {
    for (size_t j = start; j < stop; ++j)
      if (tokens[j].text == ";") return j;
    fail(tokens[start].line, "statement " + tokens[start].text + " has no closing ;");
  }

  // Top level blocks (LAYER, VIA, SITE, MACRO ...). Plain statements are skipped.
  std::vector<LefBlock> blocks() const {
    static const std::set<std::string> named = {"LAYER", "VIA", "VIARULE", "SITE", "MACRO", "NONDEFAULTRULE"};
    static const std::set<std::string> unnamed = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"};

    std::vector<LefBlock> found;
    const size_t count = tokens_.size();
    size_t i = 0;
    while (i < count) {
      const LefToken& token = tokens_[i];
      std::string keyword = upper(token.text);
      if (keyword == "END") {
        if (i + 1 < count && upper(tokens_[i + 1].text) == "LIBRARY") break;
        fail(token.line, "unexpected END");
      }
      if (named.count(keyword)) {
        if (i + 1 >= count) fail(token.line, keyword + " without a name");
        const std::string& name = tokens_[i + 1].text;
        size_t end = find_end(tokens_, i + 2, count, name, token.line, keyword + " " + name);
        found.push_back({keyword, name, LefTokens(tokens_.begin() + i + 2, tokens_.begin() + end)});
        i = end + 2;
      } else if (unnamed.count(keyword)) {
        size_t end = find_end(tokens_, i + 1, count, token.text, token.line, keyword);
        i = end + 2;
      } else if (keyword == "BEGINEXT") {
        size_t end = i + 1;
        while (end < count && upper(tokens_[end].text) != "ENDEXT") ++end;
        if (end == count) fail(token.line, "BEGINEXT has no ENDEXT");
        i = end + 1;
      } else {
        i = find_semicolon(tokens_, i, count) + 1;
      }
    }
    return found;
  }

  // Statements of a flat block body, each without its ';'.
  std::vector<LefTokens> statements(const LefTokens& body) const {
    std::vector<LefTokens> list;
    size_t i = 0;
    while (i < body.size()) {
      size_t end = find_semicolon(body, i, body.size());
      if (end > i) list.emplace_back(body.begin() + i, body.begin() + end);
      i = end + 1;
    }
    return list;
  }

 private:
  std::string path_;
  LefTokens tokens_;
};

// TECHNOLOGY LEF

void load_tech_lef(const std::string& path, std::map<std::string, Rule>& rules) {
  LefFile lef(path);
  int routing_layers = 0;

  for (const auto& block : lef.blocks()) {
    if (block.keyword != "LAYER") continue;
    auto statements = lef.statements(block.body);

    bool routing = false;
    for (const auto& statement : statements)
      if (upper(statement[0].text) == "TYPE" && statement.size() > 1 && upper(statement[1].text) == "ROUTING")
        routing = true;
    if (!routing) continue;
    ++routing_layers;

    const std::string prefix = "LEF." + block.name + ".";
    const std::string cited = "technology LEF, LAYER " + block.name + " ";
    const LefTokens* spacing_table = nullptr;
    for (const auto& statement : statements) {
      std::string keyword = upper(statement[0].text);
      if (keyword == "PITCH" || keyword == "WIDTH" || keyword == "SPACING") {
        if (statement.size() < 2) lef.fail(statement[0].line, keyword + " without a value");
        std::string name = prefix + keyword;
        if (!rules.count(name)) rules[name] = Rule{name, lef.number(statement[1]), cited + keyword, path};
      } else if (keyword == "SPACINGTABLE" && !spacing_table) {
        spacing_table = &statement;
      }
    }

    // Metal1 to Metal5 give their spacing only as a table. Its first entry
    // (narrowest width, shortest parallel run) is the minimum spacing.
    if (!rules.count(prefix + "SPACING") && spacing_table) {
      const LefTokens& table = *spacing_table;
      if (table.size() < 2 || upper(table[1].text) != "PARALLELRUNLENGTH")
        lef.fail(table[0].line, "SPACINGTABLE of " + block.name + " is not a PARALLELRUNLENGTH table");
      size_t width = 2;
      while (width < table.size() && upper(table[width].text) != "WIDTH") ++width;
      if (width + 2 >= table.size()) lef.fail(table[0].line, "SPACINGTABLE of " + block.name + " has no WIDTH row");
      rules[prefix + "SPACING"] =
          Rule{prefix + "SPACING", lef.number(table[width + 2]), cited + "SPACINGTABLE", path};
    }
  }

  if (routing_layers == 0) throw std::runtime_error("technology LEF " + path + " has no routing layer");
}

// CELL LEF

std::pair<double, double> lef_size(const LefFile& lef, const std::vector<LefTokens>& statements,
                                   const std::string& owner, int line) {
  for (const auto& statement : statements) {
    if (upper(statement[0].text) != "SIZE") continue;
    if (statement.size() != 4 || upper(statement[2].text) != "BY")
      lef.fail(statement[0].line, "SIZE of " + owner + " is not \"SIZE w BY h\"");
    return {lef.number(statement[1]), lef.number(statement[3])};
  }
  lef.fail(line, owner + " has no SIZE");
}

// The rail is the Metal1 port rectangle of VSS that spans the whole cell.
// Its height is the rail width.
double rail_width(const LefFile& lef, const LefBlock& macro, double cell_width) {
  const LefTokens& body = macro.body;
  const int line = body.empty() ? 0 : body[0].line;
  for (size_t i = 0; i + 1 < body.size(); ++i) {
    if (upper(body[i].text) != "PIN" || body[i + 1].text != "VSS") continue;
    size_t end = lef.find_end(body, i + 2, body.size(), "VSS", body[i].line, "PIN VSS");

    std::string layer;
    for (size_t j = i + 2; j < end; ++j) {
      std::string keyword = upper(body[j].text);
      if (keyword == "LAYER" && j + 1 < end) layer = body[j + 1].text;
      if (keyword != "RECT" || layer != "Metal1") continue;
      if (j + 4 >= end) lef.fail(body[j].line, "RECT with fewer than four numbers");
      double x0 = lef.number(body[j + 1]), y0 = lef.number(body[j + 2]);
      double x1 = lef.number(body[j + 3]), y1 = lef.number(body[j + 4]);
      if (std::min(x0, x1) <= 0.0 && std::max(x0, x1) >= cell_width) return std::abs(y1 - y0);
    }
    lef.fail(body[i].line, "PIN VSS of " + macro.name + " has no Metal1 rectangle across the cell");
  }
  lef.fail(line, "MACRO " + macro.name + " has no PIN VSS");
}

void load_cell_lef(const std::string& path, std::map<std::string, Rule>& rules) {
  static const std::string site_name = "CoreSite";
  static const std::string rail_cell = "sg13g2_inv_1";

  LefFile lef(path);
  const std::string library = fs::path(path).stem().string();
  bool site_found = false, rail_found = false;

  for (const auto& block : lef.blocks()) {
    if (block.keyword == "SITE" && block.name == site_name) {
      auto [width, height] = lef_size(lef, lef.statements(block.body), "SITE " + site_name,
                                      block.body.empty() ? 0 : block.body[0].line);
      const std::string section = library + " LEF, SITE " + site_name + " SIZE";
      rules["LEF." + site_name + ".WIDTH"] = Rule{"LEF." + site_name + ".WIDTH", width, section, path};
      rules["LEF." + site_name + ".HEIGHT"] = Rule{"LEF." + site_name + ".HEIGHT", height, section, path};
      site_found = true;
    }

    if (block.keyword == "MACRO" && block.name == rail_cell) {
      // Only the statements ahead of the first PIN or OBS are the macro's own.
      LefTokens head;
      for (const auto& token : block.body) {
        std::string keyword = upper(token.text);
        if (keyword == "PIN" || keyword == "OBS") break;
        head.push_back(token);
      }
      auto size = lef_size(lef, lef.statements(head), "MACRO " + rail_cell,
                           block.body.empty() ? 0 : block.body[0].line);
      rules["LEF.rail.WIDTH"] = Rule{"LEF.rail.WIDTH", rail_width(lef, block, size.first),
                                     library + " LEF, MACRO " + rail_cell + " PIN VSS", path};
      rail_found = true;
    }
  }

  if (!site_found) throw std::runtime_error("cell LEF " + path + " has no SITE " + site_name);
  if (!rail_found) throw std::runtime_error("cell LEF " + path + " has no MACRO " + rail_cell);
}

// LAYER MAP

std::string xml_text(const std::string& text) {
  static const std::pair<const char*, const char*> entities[] = {
      {"&lt;", "<"}, {"&gt;", ">"}, {"&quot;", "\""}, {"&apos;", "'"}, {"&amp;", "&"}};
  std::string result = text;
  for (const auto& [entity, plain] : entities) {
    for (size_t pos = result.find(entity); pos != std::string::npos; pos = result.find(entity, pos + 1))
      result.replace(pos, std::string(entity).size(), plain);
  }
  return trim(result);
}

std::map<std::string, std::pair<int, int>> read_layer_map(const std::string& path) {
  const std::string text = read_text(path, "layer map");

  struct Entry {
    std::string name, source;
  };
  std::vector<Entry> open;
  std::map<std::string, std::pair<int, int>> layers;

  auto element = [&](size_t tag_end, const std::string& closing) {
    size_t close = text.find(closing, tag_end);
    if (close == std::string::npos) throw std::runtime_error("layer map " + path + " has no " + closing);
    return xml_text(text.substr(tag_end, close - tag_end));
  };

  for (size_t pos = text.find('<'); pos != std::string::npos; pos = text.find('<', pos + 1)) {
    size_t tag_end = text.find('>', pos);
    if (tag_end == std::string::npos) throw std::runtime_error("layer map " + path + " ends inside a tag");
    const std::string tag = text.substr(pos + 1, tag_end - pos - 1);
    ++tag_end;

    if (tag == "properties") {
      open.push_back({});
    } else if (tag == "/properties") {
      if (open.empty()) throw std::runtime_error("layer map " + path + " has an unmatched </properties>");
      Entry entry = open.back();
      open.pop_back();
      if (entry.name.empty() || entry.source.find('*') != std::string::npos) continue;

      // "8/2", sometimes with a layout index ("8/2@1")
      std::string source = trim(entry.source.substr(0, entry.source.find('@')));
      size_t slash = source.find('/');
      double layer = 0.0, datatype = 0.0;
      if (slash == std::string::npos || !parse_number(source.substr(0, slash), layer) ||
          !parse_number(source.substr(slash + 1), datatype) || layer != static_cast<int>(layer) ||
          datatype != static_cast<int>(datatype))
        throw std::runtime_error("layer map " + path + ": layer " + entry.name +
                                 " has a source that is not layer/datatype: " + entry.source);

      std::pair<int, int> numbers{static_cast<int>(layer), static_cast<int>(datatype)};
      auto [known, fresh] = layers.emplace(entry.name, numbers);
      if (!fresh && known->second != numbers)
        throw std::runtime_error("layer map " + path + " gives " + entry.name + " twice");
    } else if (tag == "name" && !open.empty()) {
      open.back().name = element(tag_end, "</name>");
    } else if (tag == "source" && !open.empty()) {
      open.back().source = element(tag_end, "</source>");
    }
  }

  if (!open.empty()) throw std::runtime_error("layer map " + path + " ends inside <properties>");
  if (layers.empty()) throw std::runtime_error("layer map " + path + " names no layer");
  return layers;
}

}  // namespace

// KIT FILES

KitFiles KitFiles::under(const std::string& pdk_root) {
  const std::string kit = pdk_root + "/ihp-sg13g2";
  KitFiles files;
  files.rule_decks = kit + "/libs.tech/klayout/tech/drc/rule_decks";
  files.rule_table = files.rule_decks + "/sg13g2_tech_default.json";
  files.tech_lef = kit + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
  files.cell_lef = kit + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
  files.layer_map = kit + "/libs.tech/klayout/tech/sg13g2.lyp";
  return files;
}

// RULE TABLE

RuleTable RuleTable::load(const KitFiles& files) {
  RuleTable table;
  table.rule_source_ = files.rule_table;
  table.layer_source_ = files.layer_map;

  load_rule_table(files, table.rules, table.unusable_);
  load_tech_lef(files.tech_lef, table.rules);
  load_cell_lef(files.cell_lef, table.rules);
  table.layers = read_layer_map(files.layer_map);
  return table;
}

const Rule& RuleTable::rule(const std::string& name) const {
  auto found = rules.find(name);
  if (found != rules.end()) {
    used_[name] = found->second;
    return found->second;
  }

  auto unusable = unusable_.find(name);
  if (unusable != unusable_.end()) throw std::runtime_error(unusable->second);
  throw std::runtime_error("rule " + name + " is not in the rule table" +
                           (rule_source_.empty() ? std::string() : " (" + rule_source_ + ")"));
}

std::pair<int, int> RuleTable::layer(const std::string& name) const {
  auto found = layers.find(name);
  if (found == layers.end())
    throw std::runtime_error("layer " + name + " is not in the layer map" +
                             (layer_source_.empty() ? std::string() : " (" + layer_source_ + ")"));
  used_layers_[name] = found->second;
  return found->second;
}

std::vector<Rule> RuleTable::used() const {
  std::vector<Rule> list;
  for (const auto& [name, rule] : used_) list.push_back(rule);
  return list;
}

std::map<std::string, std::pair<int, int>> RuleTable::used_layers() const { return used_layers_; }

}  // namespace cellgen
