#include "cellgen/solution.h"

#include <fstream>
#include <sstream>
#include <stdexcept>

namespace cellgen {

namespace {

struct LineReader {
  std::string origin;
  int number = 0;
  std::string text;

  [[noreturn]] void fail(const std::string& what) const {
    throw std::runtime_error(origin + ":" + std::to_string(number) + ": " + what + ": '" + text + "'");
  }

  Row row(const std::string& word) const {
    try {
      return row_from_name(word);
    } catch (const std::exception& error) {
      fail(error.what());
    }
  }

  int integer(const std::string& word) const {
    size_t used = 0;
    int value = 0;
    try {
      value = std::stoi(word, &used);
    } catch (const std::exception&) {
      fail("'" + word + "' is not a whole number");
    }
    if (used != word.size()) fail("'" + word + "' is not a whole number");
    return value;
  }
};

}  // namespace

Solution parse_solution(const std::string& text, const std::string& origin) {
  Solution solution;
  solution.origin = origin;
  std::istringstream input(text);
  LineReader reader;
  reader.origin = origin;
  std::string raw;
  while (std::getline(input, raw)) {
    ++reader.number;
    reader.text = raw;
    std::string line = raw.substr(0, raw.find('#'));
    std::istringstream words_in(line);
    std::vector<std::string> words;
    for (std::string word; words_in >> word;) words.push_back(word);
    if (words.empty()) continue;

    const std::string& key = words[0];
    auto want = [&](size_t count) {
      if (words.size() != count) reader.fail("'" + key + "' takes " + std::to_string(count - 1) + " fields");
    };
    if (key == "cell") {
      want(2);
      solution.cell = words[1];
    } else if (key == "sites") {
      want(2);
      solution.sites = reader.integer(words[1]);
      if (solution.sites <= 0) reader.fail("sites must be positive");
    } else if (key == "wells") {
      want(2);
      solution.wells = words[1];
      if (solution.wells.find_first_not_of("LGH") != std::string::npos) reader.fail("wells are L, G or H");
    } else if (key == "pins") {
      if (words.size() < 2) reader.fail("'pins' names at least one net");
      solution.pins.insert(solution.pins.end(), words.begin() + 1, words.end());
    } else if (key == "fold") {
      want(3);
      int count = reader.integer(words[2]);
      if (count < 1) reader.fail("a device folds into one finger or more");
      if (!solution.folds.emplace(words[1], count).second) reader.fail("device " + words[1] + " is folded twice");
    } else if (key == "finger") {
      want(5);
      PlacedFinger finger;
      finger.id = words[1];
      finger.row = reader.row(words[2]);
      finger.column = reader.integer(words[3]);
      if (words[4] == "drain") finger.drain_left = true;
      else if (words[4] == "source") finger.drain_left = false;
      else reader.fail("the left terminal is 'drain' or 'source'");
      finger.line = reader.number;
      solution.fingers.push_back(finger);
    } else if (key == "tie") {
      want(4);
      PlacedTie tie;
      tie.net = words[1];
      tie.row = reader.row(words[2]);
      tie.column = reader.integer(words[3]);
      tie.line = reader.number;
      solution.ties.push_back(tie);
    } else if (key == "m1") {
      want(5);
      Metal1Run run{words[1], reader.integer(words[2]), reader.integer(words[3]), reader.integer(words[4]), reader.number};
      if (run.from > run.to) std::swap(run.from, run.to);
      if (run.from == run.to) reader.fail("a Metal1 run spans at least one pitch");
      solution.metal1.push_back(run);
    } else if (key == "m2") {
      want(5);
      Metal2Run run{words[1], reader.integer(words[2]), reader.integer(words[3]), reader.integer(words[4]), reader.number};
      if (run.from > run.to) std::swap(run.from, run.to);
      if (run.from == run.to) reader.fail("a Metal2 run spans at least one pitch");
      solution.metal2.push_back(run);
    } else if (key == "strip") {
      want(5);
      StripRun run{words[1], reader.integer(words[2]), reader.integer(words[3]), reader.integer(words[4]), reader.number};
      if (run.first > run.last) reader.fail("a strip runs from its first track up to its last");
      solution.strips.push_back(run);
    } else if (key == "strap") {
      want(2);
      if (solution.strap >= 0) reader.fail("the cell has one VSS strap");
      solution.strap = reader.integer(words[1]);
      solution.strap_line = reader.number;
    } else if (key == "via") {
      want(4);
      solution.vias.push_back(Via{words[1], reader.integer(words[2]), reader.integer(words[3]), reader.number});
    } else {
      reader.fail("unknown statement '" + key + "'");
    }
  }
  if (solution.cell.empty()) throw std::runtime_error(origin + ": no 'cell' statement");
  if (solution.sites == 0) throw std::runtime_error(origin + ": no 'sites' statement");
  if (!solution.wells.empty() && static_cast<int>(solution.wells.size()) != solution.sites)
    throw std::runtime_error(origin + ": 'wells' has " + std::to_string(solution.wells.size()) + " columns, not " +
                             std::to_string(solution.sites));
  return solution;
}

Solution read_solution(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error("cannot read solution " + path);
  std::stringstream text;
  text << file.rdbuf();
  return parse_solution(text.str(), path);
}

}  // namespace cellgen
