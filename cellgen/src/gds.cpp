#include "cellgen/gds.h"

#include <cmath>
#include <cstdint>
#include <fstream>
#include <limits>
#include <stdexcept>
#include <vector>

namespace cellgen {

namespace {

// RECORD TYPES

enum Record : uint16_t {
  HEADER = 0x0002,
  BGNLIB = 0x0102,
  LIBNAME = 0x0206,
  UNITS = 0x0305,
  ENDLIB = 0x0400,
  BGNSTR = 0x0502,
  STRNAME = 0x0606,
  ENDSTR = 0x0700,
  BOUNDARY = 0x0800,
  TEXT = 0x0C00,
  LAYER = 0x0D02,
  DATATYPE = 0x0E02,
  XY = 0x1003,
  ENDEL = 0x1100,
  TEXTTYPE = 0x1602,
  STRING = 0x1906,
};

// Fixed 2000-01-01 00:00:00 for both stamps, so equal layouts give equal files.
const std::vector<int16_t> kStamp = {2000, 1, 1, 0, 0, 0, 2000, 1, 1, 0, 0, 0};

class Stream {
 public:
  void record(Record type, const std::vector<uint8_t>& data = {}) {
    size_t length = data.size() + 4;
    if (length > 0xFFFF) throw std::runtime_error("GDS record too long");
    put16(static_cast<uint16_t>(length));
    put16(type);
    bytes.insert(bytes.end(), data.begin(), data.end());
  }

  void int16s(Record type, const std::vector<int16_t>& values) {
    std::vector<uint8_t> data;
    for (int16_t value : values) append(data, static_cast<uint16_t>(value), 2);
    record(type, data);
  }

  void int32s(Record type, const std::vector<int64_t>& values) {
    std::vector<uint8_t> data;
    for (int64_t value : values) {
      if (value < std::numeric_limits<int32_t>::min() || value > std::numeric_limits<int32_t>::max())
        throw std::runtime_error("coordinate " + std::to_string(value) + " nm does not fit a GDS record");
      append(data, static_cast<uint32_t>(static_cast<int32_t>(value)), 4);
    }
    record(type, data);
  }

  void reals(Record type, const std::vector<double>& values) {
    std::vector<uint8_t> data;
    for (double value : values) append(data, real8(value), 8);
    record(type, data);
  }

  // Odd lengths are padded with a zero byte.
  void text(Record type, const std::string& value) {
    std::vector<uint8_t> data(value.begin(), value.end());
    if (data.size() % 2) data.push_back(0);
    record(type, data);
  }

  std::vector<uint8_t> bytes;

 private:
  static void append(std::vector<uint8_t>& data, uint64_t value, int size) {
    for (int shift = 8 * (size - 1); shift >= 0; shift -= 8) data.push_back(static_cast<uint8_t>(value >> shift));
  }

  void put16(uint16_t value) { append(bytes, value, 2); }

  // GDSII 8-byte real: sign bit, excess-64 exponent of 16, 56-bit mantissa
  // in [1/16, 1).
  static uint64_t real8(double value) {
    if (value == 0.0) return 0;
    uint64_t sign = value < 0 ? 1ULL << 63 : 0;
    int binary_exponent = 0;
    double fraction = std::frexp(std::fabs(value), &binary_exponent);
    int exponent = binary_exponent >= 0 ? (binary_exponent + 3) / 4 : -((-binary_exponent) / 4);
    uint64_t mantissa =
        static_cast<uint64_t>(std::llround(std::ldexp(fraction, binary_exponent - 4 * exponent + 56)));
    if (mantissa >> 56) {
      mantissa >>= 4;
      ++exponent;
    }
    if (exponent + 64 < 0 || exponent + 64 > 127) throw std::runtime_error("value out of GDS real range");
    return sign | (static_cast<uint64_t>(exponent + 64) << 56) | mantissa;
  }
};

}  // namespace

void write_gds(const Layout& layout, const RuleTable& rules, const std::string& path) {
  if (layout.cell.empty()) throw std::runtime_error("layout has no cell name");

  Stream stream;
  stream.int16s(HEADER, {600});
  stream.int16s(BGNLIB, kStamp);
  stream.text(LIBNAME, "ivlift");
  stream.reals(UNITS, {1e-3, 1e-9});
  stream.int16s(BGNSTR, kStamp);
  stream.text(STRNAME, layout.cell);

  // Boxes
  for (const auto& shape : layout.shapes) {
    const Rect& box = shape.box;
    if (box.empty())
      throw std::runtime_error("empty shape on " + shape.layer + " in " + layout.cell + " (net " +
                               (shape.net.empty() ? "none" : shape.net) + ")");
    auto [layer, datatype] = rules.layer(shape.layer);
    stream.record(BOUNDARY);
    stream.int16s(LAYER, {static_cast<int16_t>(layer)});
    stream.int16s(DATATYPE, {static_cast<int16_t>(datatype)});
    stream.int32s(XY, {box.x0.v, box.y0.v, box.x1.v, box.y0.v, box.x1.v, box.y1.v, box.x0.v, box.y1.v,
                       box.x0.v, box.y0.v});
    stream.record(ENDEL);
  }

  // Labels
  for (const auto& label : layout.labels) {
    if (label.text.empty()) throw std::runtime_error("empty label on " + label.layer + " in " + layout.cell);
    auto [layer, texttype] = rules.layer(label.layer);
    stream.record(TEXT);
    stream.int16s(LAYER, {static_cast<int16_t>(layer)});
    stream.int16s(TEXTTYPE, {static_cast<int16_t>(texttype)});
    stream.int32s(XY, {label.at.x.v, label.at.y.v});
    stream.text(STRING, label.text);
    stream.record(ENDEL);
  }

  stream.record(ENDSTR);
  stream.record(ENDLIB);

  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  if (!out) throw std::runtime_error("cannot write GDS file " + path);
  out.write(reinterpret_cast<const char*>(stream.bytes.data()), static_cast<std::streamsize>(stream.bytes.size()));
  out.close();
  if (!out) throw std::runtime_error("cannot write GDS file " + path);
}

}  // namespace cellgen
