#include "cellgen/template.h"

#include <stdexcept>

namespace cellgen {

Row row_from_name(const std::string& name) {
  if (name == "N0") return Row::N0;
  if (name == "P0") return Row::P0;
  if (name == "P1") return Row::P1;
  if (name == "N1") return Row::N1;
  throw std::runtime_error("unknown row '" + name + "' (rows are N0 P0 P1 N1)");
}

std::string row_name(Row row) {
  switch (row) {
    case Row::N0: return "N0";
    case Row::P0: return "P0";
    case Row::P1: return "P1";
    case Row::N1: return "N1";
  }
  return "?";
}

bool row_is_upper(Row row) { return row == Row::P1 || row == Row::N1; }
bool row_is_pmos(Row row) { return row == Row::P0 || row == Row::P1; }

const RowSpan& Template::span(bool thick, bool pmos) const {
  if (thick) return pmos ? hv_p : hv_n;
  return pmos ? lv_p : lv_n;
}

int Template::gate_columns(Nm length) const {
  int columns = 1;
  while (longest_gate(columns) < length) ++columns;
  return columns;
}

namespace {

void require(bool condition, const std::string& what) {
  if (!condition) throw std::runtime_error("template: " + what);
}

}  // namespace

Template Template::build(const RuleTable& rules) {
  Template t;
  t.grid = rules.um("grid");

  // SITE AND TRACKS
  t.site = rules.um("LEF.CoreSite.WIDTH");
  t.row_height = rules.um("LEF.CoreSite.HEIGHT");
  t.cell_height = t.row_height * 2;
  t.track_pitch = rules.um("LEF.Metal1.PITCH");
  require(t.cell_height.v % t.track_pitch.v == 0, "cell height is not a whole number of Metal1 tracks");
  t.tracks = static_cast<int>(t.cell_height.v / t.track_pitch.v);
  require(t.tracks % 2 == 0, "the middle rail is not on a Metal1 track");
  require(rules.um("LEF.Metal2.PITCH") == t.site, "Metal2 pitch differs from the site width");
  t.rail_width = rules.um("LEF.rail.WIDTH");

  // CONTACTS, VIAS AND METAL
  t.cont = rules.um("Cnt.a");
  t.cont_in_activ = rules.um("Cnt.c");
  t.cont_in_poly = rules.um("Cnt.d");
  t.cont_to_activ = rules.um("Cnt.e");
  t.cont_to_gate = rules.um("Cnt.f");
  t.m1_width = rules.um("M1.a");
  t.m1_space = rules.um("M1.b");
  t.m1_endcap = rules.um("M1.c1");
  t.m1_area_nm2_min = Nm(static_cast<int64_t>(rules.rule("M1.d").value * 1e6));
  t.via = rules.um("V1.a");
  t.via_m1_side = rules.um("V1.c");
  t.via_m1_endcap = rules.um("V1.c1");
  t.m2_width = rules.um("Mn.a");
  t.m2_space = rules.um("Mn.b");
  t.via_m2_side = rules.um("Mn.c");
  require(t.m1_width >= t.cont, "a contact is wider than a minimum Metal1 wire");
  require(t.m2_width >= t.via + t.via_m2_side * 2, "a minimum Metal2 wire does not enclose Via1");

  // A one-pitch Metal2 segment must still meet Mn.d, so its ends reach past
  // the via. The table has no Metal2 endcap over Via1, so Mn.d alone sets them.
  double m2_area = rules.rule("Mn.d").value;
  Nm area_end = from_um((m2_area / t.m2_width.um() - t.track_pitch.um()) / 2.0);
  t.m2_end = snap_up(max(t.via / 2 + t.via_m2_side, area_end) + t.grid, t.grid);

  // The strap's Via1 keeps V1.b / 2 from the cell edge, so that a flipped
  // neighbour's strap via in the same column stays V1.b away. It stands
  // above the rail, on a Metal1 pad grown out of the rail to enclose it.
  t.via_space = rules.um("V1.b");
  t.strap_via_y = snap_up(t.via_space / 2 + t.via / 2, t.grid);
  t.strap_pad_top = t.strap_via_y + t.via / 2 + t.via_m1_side;
  require(t.strap_pad_top > t.rail_width / 2, "the strap via fits the rail; its pad is not needed");

  // Tracks beside a rail would break M1.e against the wide rail.
  Nm wide_space = rules.um("M1.e");
  t.blocked.assign(t.tracks + 1, false);
  for (int track = 0; track <= t.tracks; ++track) {
    if (t.is_rail_track(track)) {
      t.blocked[track] = true;
      continue;
    }
    for (int rail : {0, t.tracks / 2, t.tracks}) {
      Nm gap = Nm(std::llabs(t.track_y(track).v - t.track_y(rail).v)) - t.rail_width / 2 - t.m1_width / 2;
      if (gap < wide_space) t.blocked[track] = true;
    }
  }

  for (int track = 1; track < t.tracks / 2; ++track) {
    if (t.blocked[track]) continue;
    require(t.track_y(track) - t.m1_width / 2 - t.strap_pad_top >= t.m1_space,
            "the strap's Metal1 pad comes within M1.b of the first free track");
    break;
  }

  // RAIL TIES
  t.tie_height = t.cont + t.cont_in_activ * 2;
  t.psd_tie = rules.um("pSD.c1");
  Nm tie_top = t.tie_height / 2;

  // WELLS AND IMPLANTS
  t.nwell_lv_p = rules.um("NW.c");
  t.nwell_hv_p = rules.um("NW.c1");
  t.nwell_lv_n = rules.um("NW.d");
  t.nwell_hv_n = rules.um("NW.d1");
  t.nwell_tie = rules.um("NW.e");
  t.nwell_hv_tie = rules.um("NW.e1");
  t.nwell_space_other = rules.um("NW.b1");
  t.nwell_space_same = rules.um("NW.b");
  t.psd_activ = rules.um("pSD.c");
  t.psd_gate_lv = rules.um("pSD.i");
  t.psd_gate_hv = rules.um("pSD.i1");
  t.psd_space = rules.um("pSD.b");
  t.psd_width = rules.um("pSD.a");
  t.psd_to_ntie = rules.um("pSD.d1");
  t.tgo_activ = rules.um("TGO.a");
  t.tgo_space_activ = rules.um("TGO.b");
  t.tgo_gate = rules.um("TGO.c");
  t.tgo_space_gate = rules.um("TGO.d");
  t.tgo_merge = rules.um("TGO.e");
  t.tgo_width = rules.um("TGO.f");
  t.gate_endcap = rules.um("Gat.c");
  t.poly_space = rules.um("Gat.b");
  t.activ_space = rules.um("Act.b");
  t.hv_length_min_n = rules.um("Gat.a3");
  t.hv_length_min_p = rules.um("Gat.a4");

  // The L band and its overhang past the cell edge are those of the kit's
  // core cells (sg13g2_inv_1), so that our L columns merge with a kit neighbour.
  t.nwell_band_lo = from_um(1.75);
  t.nwell_overhang = from_um(0.24);

  t.nwell_band_mid = t.row_height + tie_top + t.nwell_tie;

  Nm half_cont = t.cont / 2;
  Nm psd_top = tie_top + t.psd_tie;

  // THIN-OXIDE ROWS
  // The gate contact lies between the NMOS and the PMOS and serves both.
  t.lv_n.hi = t.nwell_band_lo - t.nwell_lv_n;
  t.lv_n.lo = psd_top + rules.um("pSD.j");
  t.lv_p.lo = t.nwell_band_lo + t.nwell_lv_p;
  Nm vdd_tie_lo = t.row_height - tie_top;
  t.lv_p.hi = vdd_tie_lo - t.psd_to_ntie - t.psd_gate_lv;
  int lv_gate = -1;
  for (int track = 1; track < t.tracks / 2; ++track) {
    Nm y = t.track_y(track);
    if (t.blocked[track]) continue;
    if (y - half_cont - t.cont_to_activ >= t.lv_n.hi && y + half_cont + t.cont_to_activ <= t.lv_p.lo) {
      lv_gate = track;
      break;
    }
  }
  require(lv_gate > 0, "no Metal1 track between the thin-oxide NMOS and PMOS rows for a gate contact");
  t.lv_n.gate_track = lv_gate;
  t.lv_n.gate_below = false;
  t.lv_p.gate_track = lv_gate;
  t.lv_p.gate_below = true;

  // THICK-OXIDE ROWS
  // Gate contacts sit on the lowest free track, below the diffusion.
  int hv_gate = -1;
  for (int track = 1; track < t.tracks / 2; ++track) {
    if (!t.blocked[track]) {
      hv_gate = track;
      break;
    }
  }
  require(hv_gate > 0, "no free Metal1 track for thick-oxide gate contacts");
  Nm hv_lo = t.track_y(hv_gate) + half_cont + t.cont_to_activ;
  Nm hv_hi = snap_down(t.row_height - rules.um("Gat.b") / 2 - t.gate_endcap, t.grid);
  t.hv_n = RowSpan{hv_lo, hv_hi, hv_gate, true};
  t.hv_p = RowSpan{hv_lo, hv_hi, hv_gate, true};

  t.tgo_lo = hv_lo - t.tgo_gate;
  require(t.tgo_lo - tie_top >= t.tgo_space_activ, "ThickGateOx reaches the substrate tie (TGO.b)");
  t.h_nwell_lo = hv_lo - t.nwell_hv_p;

  // The deck makes nBuLay from NWell shrunk by NW.NBL + NBL.a / 2 and grown by NBL.a / 2.
  t.h_nwell_min_width = (rules.um("NW.NBL") + rules.um("NBL.a") / 2) * 2;
  require(t.h_nwell_lo - tie_top >= rules.um("NW.f"), "H NWell reaches the substrate tie (NW.f)");
  require(hv_lo - t.psd_gate_hv - psd_top >= t.psd_space || hv_lo - t.psd_gate_hv <= psd_top,
          "PMOS pSD and tie pSD too close (pSD.b)");

  return t;
}

}  // namespace cellgen
