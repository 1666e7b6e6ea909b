#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

#include <catch2/catch_test_macros.hpp>

#include "cellgen/gds.h"

using namespace cellgen;
namespace fs = std::filesystem;

namespace {

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  if (value == nullptr || *value == '\0') FAIL(std::string(name) + " is not set");
  return value;
}

std::string quoted(const std::string& text) { return "'" + text + "'"; }

std::vector<unsigned char> bytes_of(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  REQUIRE(in);
  return {std::istreambuf_iterator<char>(in), std::istreambuf_iterator<char>()};
}

Layout small_layout() {
  Layout layout;
  layout.cell = "GDSTEST_X1";
  layout.width = from_um(1.44);
  layout.height = from_um(7.56);
  layout.shapes = {
      {"Activ.drawing", rect_um(0.2, 0.3, 1.2, 1.1), "VSS"},
      {"Activ.drawing", rect_um(0.2, 4.0, 1.2, 5.5), ""},
      {"Metal1.drawing", rect_um(0, -0.22, 1.44, 0.22), "VSS"},
      {"Metal1.drawing", rect_um(0.31, 1.52, 0.625, 1.85), "A"},
      {"Metal1.pin", rect_um(0.31, 1.52, 0.625, 1.85), "A"},
  };
  layout.labels = {
      {"Metal1.text", {from_um(0.465), from_um(1.685)}, "A"},
      {"Metal1.text", {from_um(0.72), Nm(0)}, "VSS"},
      {"Metal1.text", {from_um(0.72), from_um(7.56)}, "VDDH"},
  };
  return layout;
}

}  // namespace

TEST_CASE("GDS reads back in KLayout shape by shape", "[gds]") {
  const std::string python = environment("PYTHON_EXE");
  RuleTable rules = RuleTable::load(KitFiles::under(environment("PDK_ROOT")));
  const Layout layout = small_layout();

  const fs::path folder = fs::temp_directory_path() / ("cellgen_gds_" + std::to_string(getpid()));
  fs::create_directories(folder);
  const std::string gds = (folder / "small.gds").string();
  const std::string listing = (folder / "small.txt").string();
  write_gds(layout, rules, gds);

  const std::string script = std::string(IVLIFT_SOURCE_DIR) + "/cellgen/tests/gds_readback.py";
  const std::string command = quoted(python) + " " + quoted(script) + " " + quoted(gds) + " > " + quoted(listing);
  REQUIRE(std::system(command.c_str()) == 0);

  std::multiset<std::string> written = {"dbu 0.001", "cell " + layout.cell};
  for (const auto& shape : layout.shapes) {
    auto [layer, datatype] = rules.layer(shape.layer);
    std::ostringstream line;
    line << "box " << layer << " " << datatype << " " << shape.box.x0.v << " " << shape.box.y0.v << " "
         << shape.box.x1.v << " " << shape.box.y1.v;
    written.insert(line.str());
  }
  for (const auto& label : layout.labels) {
    auto [layer, texttype] = rules.layer(label.layer);
    std::ostringstream line;
    line << "text " << layer << " " << texttype << " " << label.at.x.v << " " << label.at.y.v << " " << label.text;
    written.insert(line.str());
  }

  std::multiset<std::string> read;
  std::ifstream in(listing);
  REQUIRE(in);
  for (std::string line; std::getline(in, line);) read.insert(line);

  std::vector<std::string> missing, extra;
  std::set_difference(written.begin(), written.end(), read.begin(), read.end(), std::back_inserter(missing));
  std::set_difference(read.begin(), read.end(), written.begin(), written.end(), std::back_inserter(extra));
  CAPTURE(missing, extra);
  CHECK(missing.empty());
  CHECK(extra.empty());
  CHECK(read.size() == 10);

  // UNITS follows HEADER (6 bytes), BGNLIB (28) and LIBNAME (10)
  const std::vector<unsigned char> user_unit = {0x3E, 0x41, 0x89, 0x37, 0x4B, 0xC6, 0xA7, 0xF0};
  const std::vector<unsigned char> metre_unit = {0x39, 0x44, 0xB8, 0x2F, 0xA0, 0x9B, 0x5A, 0x54};
  const std::vector<unsigned char> bytes = bytes_of(gds);
  REQUIRE(bytes.size() > 64);
  CHECK(std::vector<unsigned char>(bytes.begin() + 48, bytes.begin() + 56) == user_unit);
  CHECK(std::vector<unsigned char>(bytes.begin() + 56, bytes.begin() + 64) == metre_unit);

  // a second write gives the same bytes
  const std::string again = (folder / "again.gds").string();
  write_gds(layout, rules, again);
  CHECK(bytes_of(again) == bytes);

  fs::remove_all(folder);
}
