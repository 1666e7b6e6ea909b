#include "cellgen/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace cellgen {

namespace {

const std::set<std::string> kModels = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"};

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

struct Word {
  std::string text;
  int line;
};

struct Statement {
  int line;
  std::string text;
  std::vector<Word> words;
};

class CdlError : public std::runtime_error {
 public:
  CdlError(const std::string& message, int line) : std::runtime_error(message), line(line) {}
  int line;
};

[[noreturn]] void fail(const std::string& message, int line = 0) { throw CdlError(message, line); }

// STATEMENTS

void split(const std::string& text, int line, std::vector<Word>& words) {
  std::string word;
  auto flush = [&] {
    if (!word.empty()) words.push_back({word, line});
    word.clear();
  };
  for (char c : text) {
    if (c == ' ' || c == '\t') {
      flush();
    } else if (c == '=') {
      flush();
      words.push_back({"=", line});
    } else {
      word += c;
    }
  }
  flush();
}

// "w = 1u" becomes one word "w=1u", carrying the line of its value.
std::vector<Word> joined(const std::vector<Word>& pieces) {
  std::vector<Word> words;
  for (size_t i = 0; i < pieces.size(); ++i) {
    if (pieces[i].text == "=" && !words.empty() && i + 1 < pieces.size() && pieces[i + 1].text != "=") {
      words.back().text += "=" + pieces[i + 1].text;
      words.back().line = pieces[i + 1].line;
      ++i;
    } else {
      words.push_back(pieces[i]);
    }
  }
  return words;
}

bool is_pininfo(const std::string& line, size_t first) {
  return lower(line.substr(first, 10)) == "*.pininfo " || lower(line.substr(first)) == "*.pininfo";
}

// Joins "+" continuation lines onto the statement they continue and drops
// comments. *.PININFO stays, as a statement of its own.
std::vector<Statement> statements(const std::string& text, const std::string& origin, int& last_line) {
  std::vector<Statement> list;
  std::istringstream lines(text);
  std::string line;
  int number = 0;
  while (std::getline(lines, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    size_t first = line.find_first_not_of(" \t");
    if (first != std::string::npos && is_pininfo(line, first)) {
      list.push_back({number, line.substr(first), {}});
      split(line.substr(first), number, list.back().words);
      continue;
    }
    if (first == std::string::npos || line[first] == '*') continue;

    if (line[first] == '+') {
      // a *.PININFO line may stand between a statement and its continuation
      auto continued = std::find_if(list.rbegin(), list.rend(), [](const Statement& statement) {
        return !is_pininfo(statement.text, 0);
      });
      if (continued == list.rend())
        throw std::runtime_error(origin + ":" + std::to_string(number) +
                                 ": continuation line with nothing to continue: " + line);
      continued->text += " " + line.substr(first + 1);
      split(line.substr(first + 1), number, continued->words);
    } else {
      list.push_back({number, line.substr(first), {}});
      split(line.substr(first), number, list.back().words);
    }
  }
  for (auto& statement : list) statement.words = joined(statement.words);
  last_line = number;
  return list;
}

// VALUES

// Lengths are metres with an optional scale letter (f p n u m). The number is
// scaled straight to nanometres to keep "640.00n" exact.
Nm length(const std::string& key, const std::string& text) {
  size_t end = 0;
  if (end < text.size() && (text[end] == '+' || text[end] == '-')) ++end;
  size_t digits = 0;
  while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end, ++digits;
  if (end < text.size() && text[end] == '.') {
    ++end;
    while (end < text.size() && std::isdigit(static_cast<unsigned char>(text[end]))) ++end, ++digits;
  }
  if (digits == 0) fail("bad number " + key + "=" + text);
  if (end < text.size() && (text[end] == 'e' || text[end] == 'E')) {
    size_t exponent = end + 1;
    if (exponent < text.size() && (text[exponent] == '+' || text[exponent] == '-')) ++exponent;
    size_t exponent_digits = exponent;
    while (exponent_digits < text.size() && std::isdigit(static_cast<unsigned char>(text[exponent_digits])))
      ++exponent_digits;
    if (exponent_digits > exponent) end = exponent_digits;
  }

  double nm_per_unit = 0.0;
  std::string suffix = lower(text.substr(end));
  if (suffix.empty()) nm_per_unit = 1e9;
  else if (suffix == "m") nm_per_unit = 1e6;
  else if (suffix == "u") nm_per_unit = 1e3;
  else if (suffix == "n") nm_per_unit = 1.0;
  else if (suffix == "p") nm_per_unit = 1e-3;
  else if (suffix == "f") nm_per_unit = 1e-6;
  else fail("bad number " + key + "=" + text);

  double value = std::strtod(text.substr(0, end).c_str(), nullptr) * nm_per_unit;
  if (!std::isfinite(value) || std::fabs(value) > 1e15) fail("bad number " + key + "=" + text);
  Nm rounded(static_cast<int64_t>(std::llround(value)));
  if (rounded <= Nm(0)) fail(key + "=" + text + " is not a positive length");
  return rounded;
}

int count(const std::string& key, const std::string& text) {
  if (text.empty() || text.size() > 6 ||
      !std::all_of(text.begin(), text.end(), [](char c) { return std::isdigit(static_cast<unsigned char>(c)); }))
    fail("bad number " + key + "=" + text + ", a whole count is expected");
  int value = std::atoi(text.c_str());
  if (value < 1) fail(key + "=" + text + " is not a positive count");
  return value;
}

// DEVICES

Device device(const std::vector<Word>& words) {
  Device result;
  result.name = words[0].text;
  if (result.name.size() < 2) fail("device without a name");

  size_t positional = 1;
  while (positional < words.size() && words[positional].text.find('=') == std::string::npos) ++positional;
  if (positional != 6)
    fail("expected M<name> drain gate source bulk model, found " + std::to_string(positional - 1) + " fields");
  result.drain = words[1].text;
  result.gate = words[2].text;
  result.source = words[3].text;
  result.bulk = words[4].text;
  result.model = lower(words[5].text);
  if (!kModels.count(result.model)) fail("unknown model " + words[5].text, words[5].line);

  std::set<std::string> seen;
  for (size_t i = positional; i < words.size(); ++i) {
    const Word& word = words[i];
    size_t equals = word.text.find('=');
    if (equals == std::string::npos || equals == 0) fail("expected key=value, found " + word.text, word.line);
    std::string key = lower(word.text.substr(0, equals));
    std::string value = word.text.substr(equals + 1);
    if (!seen.insert(key).second) fail("parameter " + key + " is given twice", word.line);

    try {
      if (key == "w") result.w = length(key, value);
      else if (key == "l") result.l = length(key, value);
      else if (key == "m") result.m = count(key, value);
      else if (key == "ng") {
        // cellgen folds devices into fingers itself
        if (count(key, value) != 1) fail("ng=" + value + " is not supported, give ng=1");
      } else {
        fail("unsupported parameter " + word.text);
      }
    } catch (const CdlError& error) {
      fail(error.what(), word.line);
    }
  }
  if (!seen.count("w")) fail("device " + result.name + " has no w");
  if (!seen.count("l")) fail("device " + result.name + " has no l");
  return result;
}

}  // namespace

bool Device::is_pmos() const { return model.find("pmos") != std::string::npos; }
bool Device::is_thick() const { return model.find("hv") != std::string::npos; }

// SUBCIRCUIT

Subckt parse_cdl(const std::string& text, const std::string& origin, const std::string& cell) {
  int last_line = 0;
  const std::vector<Statement> list = statements(text, origin, last_line);

  auto where = [&](int line) { return origin + ":" + std::to_string(line) + ": "; };

  Subckt result;
  bool inside = false, wanted = false, found = false, any_subckt = false;
  int opened_at = 0;
  std::string opened_name;
  std::set<std::string> device_names;
  std::map<std::string, int> pininfo;  // pin, line

  for (const auto& statement : list) {
    std::vector<std::string> fields;
    for (const auto& word : statement.words) fields.push_back(word.text);
    const std::string keyword = lower(fields[0]);

    try {
      if (keyword == ".subckt") {
        if (inside) fail(".SUBCKT inside .SUBCKT " + opened_name + " of line " + std::to_string(opened_at));
        if (fields.size() < 2) fail(".SUBCKT without a name");
        inside = true;
        any_subckt = true;
        opened_at = statement.line;
        opened_name = fields[1];
        wanted = cell.empty() || lower(cell) == lower(fields[1]);
        if (!wanted) continue;

        result.name = fields[1];
        std::set<std::string> ports;
        for (size_t i = 2; i < fields.size(); ++i) {
          if (fields[i].find('=') != std::string::npos) fail("subcircuit parameters are not supported");
          if (!ports.insert(fields[i]).second) fail("port " + fields[i] + " is listed twice");
          result.ports.push_back(fields[i]);
        }
      } else if (keyword == "*.pininfo") {
        if (!inside) fail("*.PININFO outside any .SUBCKT");
        if (!wanted) continue;
        for (size_t i = 1; i < fields.size(); ++i) {
          size_t colon = fields[i].find(':');
          if (colon == 0 || colon == std::string::npos || colon + 1 == fields[i].size())
            fail("expected PIN:DIRECTION in *.PININFO, found " + fields[i]);
          std::string pin = fields[i].substr(0, colon);
          if (!pininfo.emplace(pin, statement.line).second) fail("pin " + pin + " is named twice in *.PININFO");
        }
      } else if (keyword == ".ends") {
        if (!inside) fail(".ENDS without .SUBCKT");
        inside = false;
        if (wanted) {
          found = true;
          break;
        }
      } else if (!inside) {
        if (keyword[0] != '.') fail("element outside any .SUBCKT");
      } else if (!wanted) {
        continue;
      } else if (keyword[0] == 'm') {
        Device parsed = device(statement.words);
        if (!device_names.insert(lower(parsed.name)).second) fail("device " + parsed.name + " is given twice");
        result.devices.push_back(parsed);
      } else if (keyword[0] == '.') {
        fail("unsupported statement " + fields[0] + " inside .SUBCKT");
      } else {
        fail("unsupported element " + fields[0]);
      }
    } catch (const CdlError& error) {
      throw std::runtime_error(where(error.line ? error.line : statement.line) + error.what() + ": " +
                               statement.text);
    }
  }

  if (inside)
    throw std::runtime_error(where(last_line) + ".SUBCKT " + opened_name + " of line " +
                             std::to_string(opened_at) + " has no .ENDS");
  if (text.find_first_not_of(" \t\r\n") == std::string::npos) throw std::runtime_error(origin + ": the file is empty");
  if (!any_subckt) throw std::runtime_error(where(last_line) + "no .SUBCKT found");
  if (!found) throw std::runtime_error(where(last_line) + "no .SUBCKT named " + cell);

  // A pin left out of either list would be drawn as an inner net with no pin in the LEF.
  if (!pininfo.empty()) {
    for (const std::string& port : result.ports) {
      if (!pininfo.count(port))
        throw std::runtime_error(where(opened_at) + "pin " + port + " is on the .SUBCKT line of " + result.name +
                                 " but not in its *.PININFO");
    }
    for (const auto& [pin, line] : pininfo) {
      if (std::find(result.ports.begin(), result.ports.end(), pin) == result.ports.end())
        throw std::runtime_error(where(line) + "pin " + pin + " is in the *.PININFO of " + result.name +
                                 " but not on its .SUBCKT line");
    }
  }
  return result;
}

Subckt read_cdl(const std::string& path, const std::string& cell) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error("cannot open CDL file " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return parse_cdl(text.str(), path, cell);
}

}  // namespace cellgen
