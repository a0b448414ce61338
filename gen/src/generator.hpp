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
  std::string failure_report;  // where a cell that does not route leaves its report
  std::vector<PlacedFinger> fixed;  // a placement to route as given (proved by the placement model)
  bool elastic = false;             // each level that fails is solved again elastic (make gen-elastic)
  SolverLimits place_limits;
  // The trunk level of the ECDL sum at step tracks takes 30.7 units on its 20-site placement.
  SolverLimits route_limits{40.0};
  int max_widen = 4;        // sites a cell may grow past its first placement
  int per_width = 2;        // placements tried at one width before it grows
  int max_rounds = 3;       // detail cores returned to the trunk level at one step
  bool place_only = false;  // stop after the first placement (model size and proof, no layout)
};
struct GenResult {
  CellLayout layout;
  Placement placement;
  std::vector<SolveInfo> solves;
  int widened = 0;
  std::string step;       // the Metal2 step that routed
  int blocked_lines = 0;  // site lines whose block-level Metal2 the in-cell Metal2 blocks
  int rounds = 0;         // detail cores returned to the trunk level before the detail drew
  // elastic runs of the levels that failed: the clause families each let go
  struct Elastic {
    std::string step, level, status;
    std::vector<std::string> broken;
  };
  std::vector<Elastic> elastic;
  CellLayout elastic_layout;  // the last elastic detail, drawn as its broken families leave it
  std::vector<std::pair<std::string, TrunkPlan>> trunks;  // every trunk solve, by step
  std::vector<std::pair<std::string, DensityCount>> density;  // every density count, by step
  double wall_s = 0;      // measured, never a limit
};
// A cell that does not route: the error and what was solved before it.
struct GenFailure : Error {
  GenFailure(const std::string& what, GenResult partial) : Error(what), partial(std::move(partial)) {}
  GenResult partial;
};
GenResult generate(const GenOptions& o, const Rules& r, const Template& t, const Netlist& n);
// The placement a report holds, in fingers_of order; throws on a report that is not this cell's.
std::vector<PlacedFinger> placement_from_report(const std::string& path, const Netlist& n);
// In-cell Metal2: its length, and the site lines on which it blocks the block router's Metal2.
i64 metal2_length(const CellLayout& c);
int blocked_metal2_lines(const CellLayout& c, const Template& t, const Rules& r);
// The report; `error` is the failure of a cell that did not route, empty otherwise.
std::string report_json(const GenOptions& o, const GenResult& g, const Netlist& n, const std::string& error = "");
}  // namespace bx
