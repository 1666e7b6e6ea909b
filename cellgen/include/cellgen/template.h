#pragma once

#include <string>
#include <vector>

#include "cellgen/rules.h"
#include "cellgen/units.h"

namespace cellgen {

// Column well kinds: L holds thin-oxide devices under the VDD NWell band,
// G has no NWell and holds thick-oxide NMOS, H has an NWell on VDDH over the
// middle rows and holds thick-oxide PMOS.
enum class Well { L, G, H };

// Rows from the bottom: NMOS at the lower VSS rail, PMOS at the middle VDD
// rail, PMOS again above it, NMOS at the upper VSS rail.
enum class Row { N0, P0, P1, N1 };

Row row_from_name(const std::string& name);
std::string row_name(Row row);
bool row_is_upper(Row row);
bool row_is_pmos(Row row);

// Range of one row in one column kind, in the lower half's coordinates.
struct RowSpan {
  Nm lo, hi;          // diffusion may lie anywhere in [lo, hi]
  int gate_track = 0;  // track of the gate contact, lower half
  bool gate_below = true;
};

class Template {
 public:
  static Template build(const RuleTable& rules);

  // SITE AND TRACKS
  Nm site;          // site width, also the Metal2 pitch
  Nm row_height;    // one kit row
  Nm cell_height;   // two kit rows
  Nm track_pitch;   // Metal1 pitch
  int tracks = 0;   // track indices 0..tracks, rails at 0, tracks/2 and tracks
  Nm rail_width;
  std::vector<bool> blocked;  // per track: no signal Metal1 here

  Nm column_x(int column) const { return site * column + site / 2; }
  Nm track_y(int track) const { return track_pitch * track; }
  int mirror_track(int track) const { return tracks - track; }
  Nm mirror_y(Nm y) const { return cell_height - y; }
  bool is_rail_track(int track) const { return track == 0 || track == tracks / 2 || track == tracks; }

  // CONTACTS AND VIAS
  Nm cont;            // contact size
  Nm cont_in_activ;   // activ enclosure of a contact
  Nm cont_in_poly;    // poly enclosure of a contact
  Nm cont_to_activ;   // poly contact to activ
  Nm cont_to_gate;    // diffusion contact to gate
  Nm m1_width, m1_space, m1_endcap, m1_area_nm2_min;
  Nm via, via_m1_side, via_m1_endcap, via_m2_side;
  Nm m2_width, m2_space, m2_end;  // m2_end: segment extension beyond the last via centre

  // ROWS
  RowSpan lv_n, lv_p, hv_n, hv_p;
  const RowSpan& span(bool thick, bool pmos) const;

  // WELLS, IMPLANTS AND OXIDE
  Nm nwell_band_lo;       // L column NWell, lower edge (upper edge mirrored)
  Nm nwell_band_mid;      // its upper edge where only the lower row holds thin PMOS
  Nm nwell_overhang;      // kit cells carry their NWell this far past their edge
  Nm nwell_lv_p;          // NW.c
  Nm nwell_hv_p;          // NW.c1
  Nm nwell_lv_n;          // NW.d
  Nm nwell_hv_n;          // NW.d1
  Nm nwell_tie;           // NW.e
  Nm nwell_hv_tie;        // NW.e1
  Nm nwell_space_other;   // NW.b1
  Nm nwell_space_same;    // NW.b
  Nm h_nwell_lo;          // H column NWell lower edge
  Nm h_nwell_min_width;   // narrower wells get no generated nBuLay
  Nm tie_height;          // rail ties
  Nm psd_tie;             // pSD enclosure of the substrate tie
  Nm psd_activ;           // pSD.c
  Nm psd_gate_lv, psd_gate_hv;   // pSD.i, pSD.i1
  Nm psd_space;                  // pSD.b
  Nm psd_width;                  // pSD.a
  Nm psd_to_ntie;                // pSD.d1
  Nm tgo_activ, tgo_gate, tgo_space_activ, tgo_space_gate, tgo_merge, tgo_width;
  Nm tgo_lo;
  Nm gate_endcap;         // Gat.c
  Nm poly_space;          // Gat.b
  Nm activ_space;         // Act.b
  Nm hv_length_min_n, hv_length_min_p;
  Nm grid;

  // VSS STRAP
  Nm via_space;     // V1.b
  Nm strap_via_y;   // Via1 centre above the lower VSS rail, mirrored on the upper one
  Nm strap_pad_top; // Metal1 pad from the rail up over that via

  // LONG GATES
  // A finger's gate takes the columns between its two diffusion columns.
  int gate_columns(Nm length) const;
  Nm longest_gate(int columns) const { return site * (columns + 1) - (cont / 2 + cont_to_gate) * 2; }
};

}  // namespace cellgen
