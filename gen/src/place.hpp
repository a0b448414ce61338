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
  SolveInfo info;
};
// min_sites: the widening loop of the router asks for at least this width.
// exclude: placements already tried at this width, which the router proved unroutable.
Placement place(const Netlist& n, const Template& t, const Rules& r, const SolverLimits& lim, int min_sites = 0,
                const std::vector<Placement>& exclude = {});
// Free horizontal tracks a cut through a gate column offers: the signal tracks less the one that
// holds the GatPoly contacts.
int cut_capacity(const Template& t);
}  // namespace bx
