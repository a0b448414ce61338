// Stage 4, place: transistors in a PMOS and an NMOS row, by CP-SAT; the objective is the cell
// width in sites only; routability enters as counted cut constraints (DR-6).
#pragma once
#include <vector>
#include "netlist.hpp"
#include "rules.hpp"
#include "solver.hpp"
#include "template.hpp"

namespace bx {
struct Finger {
  std::string name, d, g, s;  // d and s as drawn: left terminal is s unless flipped
  bool pmos = false;
  i64 w = 0, l = 0;
};
std::vector<Finger> fingers_of(const Netlist& n);

struct PlacedFinger {
  Finger f;
  i64 x = 0;          // gate centre, nm
  bool flip = false;  // flip: drain on the left
  const std::string& left() const { return flip ? f.d : f.s; }
  const std::string& right() const { return flip ? f.s : f.d; }
};
struct Placement {
  int sites = 0;
  i64 width = 0;
  std::vector<PlacedFinger> fingers;
  std::vector<int> lanes;  // site lines that are lanes (lanes_of)
  SolveInfo info;
};
// A site line k (x = m2_x0 + k m2_pitch) is a lane when no gate column stands closer than
// lane_clearance to it: a Metal1 wire of another net can cross the gap between the rows there.
// A cut returned by the router asks the next placement for more than `lanes` lanes on the site
// lines lo..hi (inclusive), so a placement is excluded by its lane pattern, never by coordinates.
struct LaneCut {
  int lo = 0, hi = 0, lanes = 0;
};
struct PlaceRequest {
  int min_sites = 0;
  int m2_lines = -1;          // in-cell Metal2 lines of the router step; -1: one on every site line
  std::vector<LaneCut> cuts;  // from placements refused at this width
  // Tests only: every finger fixed at these positions (same order as fingers_of), so that the
  // model accepts or refuses one given placement.
  const std::vector<PlacedFinger>* fixed = nullptr;
};
Placement place(const Netlist& n, const Template& t, const Rules& r, const SolverLimits& lim,
                const PlaceRequest& req = {});
// Nets that must cross the gap between the rows: a drain or source in each row.
int crossing_demand(const Netlist& n);
// The lanes of a placement: indices of site lines inside the cell that are lanes.
std::vector<int> lanes_of(const Placement& p, const Template& t, const Rules& r);
}  // namespace bx
