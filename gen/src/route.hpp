// Stage 5, route: a CP-SAT satisfaction model (no objective) on a grid built from the placement:
// Metal1 on the template's tracks and on vertical lines at the diffusion columns, gate columns
// and Metal2 pin tracks. One connected tree per net (flow formulation); Metal1 spacing and notches
// as pairwise conflicts derived from M1_b; each signal pin reaches at least two Via1 access
// points on distinct Metal2 tracks (DR-6).
#pragma once
#include "shapes.hpp"

namespace bx {
struct RouteResult {
  bool feasible = false;  // false only on a proved INFEASIBLE
  SolveInfo info;
  std::map<std::string, std::vector<std::pair<i64, i64>>> access;  // per port net
};
RouteResult route(const Netlist& n, CellLayout& c, const Template& t, const Rules& r, const SolverLimits& lim);
}  // namespace bx
