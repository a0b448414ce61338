// The whole generator, callable from main() and from tests.
#pragma once
#include <string>
#include "lef.hpp"
#include "route.hpp"

namespace bx {
struct GenOptions {
  std::string pdk_root, kit = "ihp-sg13g2";
  std::string template_path, cell_path, gds, lef, site_lef, report;
  std::string primitive;  // "" (transistors), "tap"
  SolverLimits place_limits, route_limits;
  int max_widen = 4;
  int tries_per_width = 8;  // placements tried at one width before it widens
  bool place_only = false;  // stop after the first placement (model size and proof, no layout)
};
struct GenResult {
  CellLayout layout;
  Placement placement;
  std::vector<SolveInfo> solves;
  int widened = 0;
};
GenResult generate(const GenOptions& o, const Rules& r, const Template& t, const Netlist& n);
std::string report_json(const GenOptions& o, const GenResult& g, const Netlist& n);
}  // namespace bx
