// Stage 4's density count on a placed cell: at every column the trunk level uses, the nets that
// must hold a node there against the nodes they can use in a router step (architecture §5,
// stage 4; design review DR-24, DR-26, DR-32). It is a relaxation of the trunk level: it refuses
// only a column that no trunk assignment fills, so a step it refutes is skipped with the count
// as its proof.
#pragma once
#include <string>
#include <vector>
#include "netlist.hpp"
#include "shapes.hpp"
#include "solver.hpp"
#include "trunks.hpp"

namespace bx {
// In-cell Metal2 that a router item holds at one column, charged once however many items name a
// node. Jumper: Metal2 on tracks lo..hi for its net, and `bar` (or 0) where its Via1 end keeps
// other nets' Metal2 line_end_clearance away. Metal2 pin: tracks lo and lo + 1, bars on lo - 1
// and lo + 2. Metal1 access window: the pin's track lo, no in-cell Metal2 of any net on tracks
// lo - 1 to lo + 1 within access_clearance.
struct DensityCharge {
  enum Kind { Jumper, Pin, Window } kind = Jumper;
  std::string net;
  i64 x = 0;
  int lo = 0, hi = 0, bar = 0;
};

struct DensityColumn {
  i64 x = 0;
  std::vector<std::string> nets;  // nets that need a node here (across it, or its gate's contact)
  int served = 0;                 // of those, nets whose own strip holds a node here
  int metal1 = 0, metal2 = 0;     // nodes any signal net may use
  int matched = 0;                // nets given a node by the best assignment
  int metal2_left = 0;            // Metal2 nodes still free once Metal1 is used first
  int slack = 0;                  // free nodes left over (negative: nets without a node)
  bool fits = true;
};

struct DensityCount {
  std::vector<DensityColumn> columns;
  int tightest = -1;  // least slack; the leftmost of equals
  bool refused = false;
  // the step's Metal2 pins, each on a site line where its column keeps Metal2 for it
  int pins = 0;
  bool pins_fit = true;
  SolveInfo pins_info;
  std::string reason;  // empty unless refused
};

// The count of one step. `charges` are items at known columns (a trunk plan read back, a test).
// In step tracks every port's Metal2 pin must also find a site line within its net's span and two
// sites either side whose column has the Metal2 left for it: one node beyond the net's own where
// the net runs there, two where it does not (a pin and a bar at the least, on tracks 6 and 5 or 2
// and 3). Throws on a charge off the columns or malformed, and on a pin assignment the solver does
// not decide.
DensityCount count_density(const Netlist& n, const CellLayout& c, const Template& t, const Rules& r, Metal2Use step,
                           const std::vector<DensityCharge>& charges = {}, const SolverLimits& lim = {});
}  // namespace bx
