// The whole generator, callable from main() and from tests.
#pragma once
#include <string>
#include "lef.hpp"
#include "route.hpp"

namespace bx {
struct GenOptions {
  std::string pdk_root, kit;  // the kit has no default: the Makefile passes PDK
  std::string template_path, cell_path, gds, lef, site_lef, report;
  std::string primitive;  // "" (transistors), "tap"
  SolverLimits place_limits, route_limits;
  int max_widen = 4;        // sites a cell may grow past its first placement
  int max_placements = 12;  // placements refused by the router before the cell fails
  bool place_only = false;  // stop after the first placement (model size and proof, no layout)
};
struct GenResult {
  CellLayout layout;
  Placement placement;
  std::vector<SolveInfo> solves;
  int widened = 0;
  std::string step;       // the Metal2 step that routed
  double wall_s = 0;      // measured, never a limit
};
GenResult generate(const GenOptions& o, const Rules& r, const Template& t, const Netlist& n);
std::string report_json(const GenOptions& o, const GenResult& g, const Netlist& n);
}  // namespace bx
