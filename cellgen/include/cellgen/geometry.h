#pragma once

#include <string>
#include <vector>

#include "cellgen/fold.h"
#include "cellgen/layout.h"
#include "cellgen/lef.h"
#include "cellgen/netlist.h"
#include "cellgen/solution.h"
#include "cellgen/template.h"

namespace cellgen {

struct Drawing {
  Layout layout;
  LefMacro macro;
  std::vector<std::string> notes;  // derived distances, for the report
};

// Draws every shape of a cell from a solution. A solution that breaks the
// template (overlapping nets on a grid point, an open net, a well too close
// to another) throws std::runtime_error naming the solution line.
Drawing draw(const Subckt& cell, const std::vector<Finger>& fingers, const Solution& solution,
             const Template& tmpl);

// Runs the placement half of draw(): fingers, ties, diffusion strips, gates,
// wells, implants and oxide, with no routing. A partial placement leaves out
// the checks that need every finger: fingers not placed, an H well without a
// tie and an H well narrower than nBuLay generation needs.
void check_placement(const Subckt& cell, const std::vector<Finger>& fingers, const Solution& solution,
                     const Template& tmpl, bool partial = false);

// Metal1 tracks where one finger's diffusion can take a contact in a row. A
// strip is a run of them. VSS, VDD and a thick PMOS's VDDH start at the end
// nearest the row's rail, and every finger's rail-side track in a shared
// supply diffusion is contacted.
struct Strip {
  int first = 0, last = 0;
};
Strip finger_strip(const Template& tmpl, const Finger& finger, Row row);
int rail_side_track(const Strip& eligible, Row row);
bool strip_starts_at_rail(const Finger& finger, const std::string& net);

// A finger takes its left diffusion column, its gate columns and its right
// diffusion column; the gate contact is on the gate column at this offset.
int gate_contact_offset(int gate_columns);
int finger_columns(const Template& tmpl, const Finger& finger);
int gate_track(const Template& tmpl, const Finger& finger, Row row);
Strip tie_strip(const Template& tmpl, Row row);

}  // namespace cellgen
