#pragma once

#include <cstdint>
#include <cmath>
#include <stdexcept>
#include <string>

namespace cellgen {

// Lengths are integer nanometres, the GDS database unit. Site and track
// counts have types of their own so that a count cannot be added to a length.
struct Nm {
  int64_t v = 0;
  constexpr Nm() = default;
  constexpr explicit Nm(int64_t value) : v(value) {}
  constexpr Nm operator+(Nm o) const { return Nm(v + o.v); }
  constexpr Nm operator-(Nm o) const { return Nm(v - o.v); }
  constexpr Nm operator-() const { return Nm(-v); }
  constexpr Nm operator*(int64_t k) const { return Nm(v * k); }
  constexpr Nm operator/(int64_t k) const { return Nm(v / k); }
  Nm& operator+=(Nm o) { v += o.v; return *this; }
  Nm& operator-=(Nm o) { v -= o.v; return *this; }
  constexpr bool operator<(Nm o) const { return v < o.v; }
  constexpr bool operator>(Nm o) const { return v > o.v; }
  constexpr bool operator<=(Nm o) const { return v <= o.v; }
  constexpr bool operator>=(Nm o) const { return v >= o.v; }
  constexpr bool operator==(Nm o) const { return v == o.v; }
  constexpr bool operator!=(Nm o) const { return v != o.v; }
  double um() const { return static_cast<double>(v) / 1000.0; }
};

inline Nm from_um(double um) { return Nm(static_cast<int64_t>(std::llround(um * 1000.0))); }
inline Nm max(Nm a, Nm b) { return a < b ? b : a; }
inline Nm min(Nm a, Nm b) { return a < b ? a : b; }

// round up or down to a multiple of the manufacturing grid
inline Nm snap_up(Nm x, Nm grid) {
  int64_t q = x.v / grid.v;
  if (q * grid.v < x.v) ++q;
  return Nm(q * grid.v);
}
inline Nm snap_down(Nm x, Nm grid) {
  int64_t q = x.v / grid.v;
  if (q * grid.v > x.v) --q;
  return Nm(q * grid.v);
}

struct Sites {
  int v = 0;
  constexpr Sites() = default;
  constexpr explicit Sites(int value) : v(value) {}
};

struct Track {
  int v = 0;
  constexpr Track() = default;
  constexpr explicit Track(int value) : v(value) {}
};

struct Point {
  Nm x, y;
};

struct Rect {
  Nm x0, y0, x1, y1;
  Nm width() const { return x1 - x0; }
  Nm height() const { return y1 - y0; }
  bool empty() const { return x1 <= x0 || y1 <= y0; }
  Rect grown(Nm dx, Nm dy) const { return Rect{x0 - dx, y0 - dy, x1 + dx, y1 + dy}; }
};

inline Rect rect_um(double x0, double y0, double x1, double y1) {
  return Rect{from_um(x0), from_um(y0), from_um(x1), from_um(y1)};
}

}  // namespace cellgen
