// The router's shared parts: the grid, the detail model's state and its clause families.
#pragma once
#include "route.hpp"
#include "ortools/sat/cp_model.h"
#include <algorithm>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace bx {
namespace sat = operations_research::sat;

// A shape that keeps M1_b from a strip of another net only while the strip takes one of its two
// shapes: the strip (a terminal index) and whether its endcaps must lie along the track.
struct Need {
  int strip;
  bool along;
};
using Needs = std::vector<Need>;

// A literal that may be a constant: fixed metal is owned without a variable.
struct Own {
  int net;
  sat::BoolVar v;
  bool fixed;
};

struct Grid {
  const Netlist* nl = nullptr;
  const CellLayout* c = nullptr;
  const Template* t = nullptr;
  GridRules gr;
  int T = 0, nx = 0;
  std::vector<i64> xs;
  std::vector<i64> m2x;
  std::vector<int> m2col;  // node column of each site line that may carry Metal2
  Metal2Use metal2 = Metal2Use::None;       // the step's in-cell Metal2
  std::vector<char> site;                  // per column: a site line
  std::set<std::pair<int, int>> jumper_at; // (column, net): a strip of the net, where its jumper may stand
  i64 m2_pitch = 0;                        // least centre distance of two nets' Metal2 on one track
  std::vector<std::string> nets;
  std::map<std::string, int> net_id;
  std::vector<char> supply, port;
  std::vector<int> fixed;                  // per node: net of the strip that covers it, or -1
  std::vector<int> fixed_strip;            // per node: the strip's terminal index, or -1
  std::vector<std::vector<int>> cand;      // per node: nets that may own it
  std::vector<std::vector<int>> cand2;     // per node: nets that may own the Metal2 there
  std::map<std::pair<int, int>, Needs> cand_needs;  // (node, net): the strip shapes its square needs
  // per node on a Metal2 line: a Via1 a net may drop there, and an access point a port net may
  // take there
  struct Drop { int net; bool standing; Needs needs; };
  std::vector<std::vector<Drop>> via_ok, acc_ok;
  std::vector<char> big;                   // node on fixed Metal1 of at least M1_d
  struct Pad { int term, node, net; const Terminal::PadOption* po; Needs needs; };
  std::vector<std::vector<Pad>> pads;      // per gate terminal
  std::vector<int> gate_terms;
  int kc = 0;                              // the gap's lower track: rows cross over (kc, kc + 1)
  bool gap_cut = false;
  std::vector<int> crossing;               // nets that join the rows

  int id(int i, int k) const { return (k - 1) * nx + i; }
  bool m2_vertical(int i, int n) const { return metal2 != Metal2Use::None && (site[i] || jumper_at.count({i, n})); }
  bool m2_horizontal(int k) const { return metal2 == Metal2Use::Tracks && k >= 2 && k <= T - 2; }
  int col(int v) const { return v % nx; }
  int trk(int v) const { return v / nx + 1; }
  int nodes() const { return (T - 1) * nx; }
  bool has(int v, int n) const { return std::binary_search(cand[v].begin(), cand[v].end(), n); }
  Rect square(int v) const {
    i64 h = gr.node_reach;
    return rect_c(xs[col(v)], t->track_y(trk(v)), 2 * h, 2 * h);
  }
  // A Via1's Metal1 pad stands (long side across the tracks) or lies (along them); beside a rail
  // it only lies. The block router has both (the platform's Via1_YY and Via1_XX), so an access
  // point keeps the room of either, like an in-cell Via1.
  bool can_stand(int v) const { int k = trk(v); return k != 1 && k != T - 1; }
  Rect via_pad(int v, bool standing, const Rules& r) const {
    i64 s = via1_pad_short(r), l = via1_pad_long(r);
    return rect_c(xs[col(v)], t->track_y(trk(v)), standing ? s : l, standing ? l : s);
  }
  i64 via_reach(bool standing) const { return standing ? gr.via_reach_v : gr.via_reach_h; }
};
// With a trunk plan, each signal net may own only the nodes of its trunks and verticals, widened
// by a site either way along the track.
Grid build_grid(const Netlist& nl, const CellLayout& c, const Template& t, const Rules& r, const TrunkPlan* plan = nullptr,
                Metal2Use metal2 = Metal2Use::Jumpers);
GapCount count_gap(const Grid& G, int m2_lines);

struct HEdge { int a, b; std::map<int, sat::BoolVar> use; };
struct VEdge { int a, b; int n; sat::BoolVar u; bool fixed; };  // b = -1 - net: the rail of that net
// a Via1 or an access point in one orientation, on a Metal1 node
struct Landing { int net, node; bool standing, access; sat::BoolVar v; };
// an access point a port net takes on a line
struct Acc { int net, node, line; sat::BoolVar v; };

// The detail model as its clause families build it: each family adds its variables and clauses
// to the model and leaves what later families use here.
struct Detail {
  Detail(const Grid& grid, const Rules& rules, const GapCount& count);
  const Grid& G;
  const Rules& r;
  int lanes = 0;                                // Metal1 lanes across the gap
  sat::CpModelBuilder m;
  sat::BoolVar one;                             // owns the fixed metal
  std::vector<sat::BoolVar> act;                // per net: its tree and its access points hold
  std::vector<std::vector<Own>> own;            // per node
  std::vector<sat::BoolVar> decide;             // the ownership literals the search branches on
  std::map<int, sat::BoolVar> along;            // per strip with two shapes: endcaps along the track
  std::vector<HEdge> hedges;
  std::map<std::pair<int, int>, int> hedge_at;  // (a, b) -> index
  std::vector<VEdge> vedges;
  std::vector<std::vector<sat::BoolVar>> pc;    // per gate: a literal per contact place
  std::vector<std::vector<Own>> own2;                            // per node: its Metal2
  std::vector<std::map<int, sat::BoolVar>> up2, right2;          // per node: net -> Metal2 to the node above, to the right
  std::vector<std::map<int, sat::BoolVar>> via, via_across;      // per node: net -> Via1; its Metal2 endcaps across the tracks
  struct Pin2 { int net, node; sat::BoolVar v; };                // a Metal2 pin over a node and the one above
  std::vector<Pin2> pins2;
  std::vector<Landing> landings;
  std::vector<Acc> accs;

  std::optional<sat::BoolVar> own_of(int v, int n) const;
  std::optional<sat::BoolVar> own2_of(int v, int n) const;
  sat::LinearExpr occ(int v) const;
  void hold(const sat::BoolVar& lit, const Needs& needs);
};

// The clause families, called in this order. CP-SAT's search follows the order in which variables
// and constraints are made, so another order gives other solutions.
void add_ownership(Detail& detail);
void add_strip_shapes(Detail& detail);
void add_tracks(Detail& detail);
void add_wire_rule(Detail& detail);
void add_across(Detail& detail);
void add_gate_contacts(Detail& detail);
void add_metal2(Detail& detail);
void add_pins2(Detail& detail);
void add_metal2_spacing(Detail& detail);
void add_metal2_area(Detail& detail);
void add_access_points(Detail& detail);
void add_landings(Detail& detail);
void add_via_area(Detail& detail);
void add_access_lines(Detail& detail);
void add_gap_cut(Detail& detail);
void add_connectivity(Detail& detail);

// a contact place's GatPoly: its reach from the gate and its pad
std::vector<Rect> poly_of(const Terminal::PadOption& po);
}  // namespace bx
