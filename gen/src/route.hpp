// Stage 5, route: a CP-SAT satisfaction model on a grid built from the placement. Each node is
// owned by at most one net, and each net is one tree (a single-commodity flow from a root to
// every node it owns). Spacing along a track and across the gap comes from local clauses that
// the grid builder derives from the rules; the track pitch carries the rest.
#pragma once
#include "density.hpp"
#include "shapes.hpp"
#include "trunks.hpp"

namespace bx {
// What the grid's pitches carry by themselves, checked once per rule, and the sizes the local
// clauses use. Every figure is read or derived from the kit's rules.
struct GridRules {
  i64 node_reach = 0;       // Metal1 wire half-width, M1_a/2
  i64 wire_pitch = 0;       // least centre distance of two nets' wires on one track, M1_a + M1_b
  i64 via_reach_v = 0;      // Via1 Metal1 pad half-length along a track, pad standing (tracks 2..T-2)
  i64 via_reach_h = 0;      // the same, pad lying (tracks 1 and T-1, beside the rails)
  i64 m2_width = 0;         // Metal2 over a Via1: Mn_a, or V1_a + 2 Mn_c where wider
  i64 m2_endcap = 0;        // Metal2 past a Via1 centre: V1_a/2 + M2_c1
  int m2_line_sep = 0;      // least track distance between two nets on one Metal2 line (Mn_b)
  int m2_min_span = 0;      // least tracks a Metal2 piece spans (Mn_d)
  i64 m1_run = 0;           // Metal1 run from a Via1 that makes a piece M1_d in area
};
// Throws naming the rule a pitch does not carry.
GridRules grid_rules(const Template& t, const Rules& r);

// In-cell Metal2, step by step: none; jumpers on every site line; jumpers and Metal2 trunks.
struct RouteStep {
  std::string name;
  int m2_lines = 0;  // site lines that may carry Metal2: 0 or every one (-1)
  Metal2Use metal2 = Metal2Use::None;
};
std::vector<RouteStep> route_steps();

// The gap count of a step: nets that must cross between the rows against Metal1 lanes (an upper
// bound over the grid) and the step's Metal2 lines. A step it refutes is not solved.
// `crossings` counts the pairs of nets whose Metal1 must cross (crossing_pairs); in each pair one
// net takes Metal2, so at least `cover` nets do (least_cover), and the step's lines hold Metal2 of
// at most `m2_nets` nets (pieces_per_line a line). Without in-cell Metal2 one pair refutes a step.
// Metal2 trunks let a net cross another's Metal1 along a track, so the cover bounds only the steps
// whose Metal2 runs on the site lines alone.
struct GapCount {
  int demand = 0, lanes = 0, m2_lines = 0, crossings = 0, cover = 0, m2_nets = 0;
  bool trunks = false;
  bool refuted() const { return demand > lanes + m2_lines || (!trunks && cover > m2_nets); }
};

// Metal2 pieces of distinct nets that one site line of `tracks` nodes holds: a piece spans
// m2_min_span + 1 nodes, and two nets keep m2_line_sep tracks apart.
int pieces_per_line(const GridRules& g, int tracks);
// The fewest nets that meet every pair ("a/b"): a least vertex cover. Throws on a pair that is not
// two names joined by "/".
int least_cover(const std::vector<std::string>& pairs);

// Pairs of nets that cannot both be drawn in Metal1 alone, counted from the strips that reach
// their row's outer track (a wire can pass between any other strip and its rail). Metal1 is one
// layer and no net passes between such a strip and its rail, so the Metal1 of a net joining two
// strips of one row closes the strips between them off from the rest of the cell, and the Metal1
// of a net joining a strip of each row parts the cell into a left and a right side. A net with a
// strip inside such an arc and another outside it (a strip of the other row is always outside),
// or with a strip on each side of such a parting, must cross it on Metal2. Supplies drop to their
// rails and count in neither role. The pairs, each as "a/b" in name order.
std::vector<std::string> crossing_pairs(const CellLayout& c, const Netlist& n, const Template& t);

struct RouteResult {
  bool feasible = false;  // false on a proved INFEASIBLE or a step the count refutes
  bool refuted = false;
  GapCount count;
  DensityCount density;   // stage 4's count of the step, when the gap count does not refute it
  TrunkPlan trunks;       // level 5a, when the count does not refute the step
  SolveInfo info;         // level 5b
  std::map<std::string, std::vector<std::pair<i64, i64>>> access;  // per port net
  // On INFEASIBLE: nets whose trees and access points together cannot be drawn (a second solve
  // under assumptions, one per net), and the x span of their terminals: the failing cut.
  std::vector<std::string> core;
  i64 core_x0 = 0, core_x1 = 0;
  SolveInfo core_info;
  std::vector<std::string> elastic_broken;  // the detail's elastic run: the families let go
  SolveInfo elastic_info;
};
GapCount gap_count(const Netlist& n, const CellLayout& c, const Template& t, const Rules& r, int m2_lines);
// Level 5a then level 5b; `cuts` are the counts earlier detail cores returned to level 5a. With
// `elastic`, a level that ends INFEASIBLE or UNKNOWN is solved again with each clause family
// behind a literal; the families let go are reported, and a detail drawn as they leave it.
RouteResult route(const Netlist& n, CellLayout& c, const Template& t, const Rules& r, const SolverLimits& lim,
                  const RouteStep& step, const std::vector<CapacityCut>& cuts = {}, bool elastic = false);
}  // namespace bx
