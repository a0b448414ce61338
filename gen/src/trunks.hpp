// Stage 5a, trunks: where each net runs, chosen by a small CP-SAT model over the columns and
// tracks of a placement; the detail level draws it.
#pragma once
#include <map>
#include <string>
#include <vector>
#include "netlist.hpp"
#include "shapes.hpp"
#include "solver.hpp"

namespace bx {
// In-cell Metal2 of a router step: none; vertical jumpers; vertical jumpers and horizontal trunks.
enum class Metal2Use { None, Jumpers, Tracks };

struct TrunkNode {
  int layer = 0;  // 0 Metal1, 1 Metal2
  int track = 0;
  i64 x = 0;
  bool operator<(const TrunkNode& o) const {
    return layer != o.layer ? layer < o.layer : track != o.track ? track < o.track : x < o.x;
  }
  bool operator==(const TrunkNode& o) const { return layer == o.layer && track == o.track && x == o.x; }
};

// At most `most` of `nets` on `layer` at the column nearest x (a detail core returned as a count).
struct CapacityCut {
  i64 x = 0;
  int layer = 0;
  std::vector<std::string> nets;
  int most = 0;
};

struct TrunkRequest {
  Metal2Use metal2 = Metal2Use::None;
  bool diffusion_jumpers = false;  // Metal2 jumpers at diffusion columns, landing on their strip
  std::vector<CapacityCut> cuts;
  // Nodes each net must own: a drawn cell read back, to show that the level admits it.
  std::map<std::string, std::vector<TrunkNode>> hold;
  // A level that ends INFEASIBLE or UNKNOWN is solved again with each clause family behind a
  // literal, and the fewest families let go are reported (make gen-elastic; never in CI).
  bool elastic = false;
  bool core = true;  // on INFEASIBLE, name the nets that fail together
};

struct NetTrunks {
  std::vector<int> tracks;            // the trunk's track, and the upper trunk's where the net splits
  i64 x0 = 0, x1 = 0;                 // the columns the net spans
  std::vector<TrunkNode> nodes;       // every node the plan gives the net
  std::vector<i64> access;            // Metal1 pin: its access lines
  std::vector<std::pair<i64, int>> pins;  // Metal2 pin: its line and lower track
};

struct TrunkPlan {
  SolveInfo info;
  bool feasible = false;
  std::map<std::string, NetTrunks> nets;
  std::map<int, std::pair<int, i64>> pads;  // gate terminal index: its contact's track and jog
  i64 metal2_nm = 0;                        // in-cell Metal2 length
  int columns = 0, layer_tracks = 0, signal_nets = 0;
  int full_booleans = 0;   // one per layer, track, column and net
  int owned_booleans = 0;  // those the model makes, each net pruned to its columns
  // INFEASIBLE: the nets that fail together (assumptions on one worker), and the column and
  // layer where most of them meet.
  std::vector<std::string> core;
  SolveInfo core_info;
  i64 core_x = 0;
  int core_layer = 0;
  // the elastic run: the families let go
  std::vector<std::string> elastic_broken;
  SolveInfo elastic_info;
};

// Least distance in x from a Via1 at a Metal2 line end to another net's Metal2 on the next track.
i64 line_end_clearance(const Template& t, const Rules& r);
// Least distance in x from a pin's access line to in-cell Metal2 on the tracks beside the pin,
// centre to centre: the block's minimum-area Via1 Metal2 and Mn_b beside it.
i64 access_clearance(const Rules& r);

// The level's columns: diffusion and gate columns, the jogged places of gate contacts, and site
// lines.
struct TrunkColumns {
  std::vector<i64> xs;
  std::vector<char> site;
};
TrunkColumns trunk_columns(const CellLayout& c, const Template& t, const Rules& r);
// The nodes a drawn cell's Metal1 and Metal2 run through, per signal net (a wire of the layer's
// least width centred on the node lies within the shape): what the level must admit.
std::map<std::string, std::vector<TrunkNode>> drawn_nodes(const CellLayout& c, const Template& t, const Rules& r);
// A detail core returned to the level as a count: at the column and layer where most of the
// core's nets run in the plan, one fewer of them. Ties go to Metal1 and to the left.
CapacityCut cut_from_core(const TrunkPlan& plan, const std::vector<std::string>& core);

TrunkPlan assign_trunks(const Netlist& n, const CellLayout& c, const Template& t, const Rules& r, const SolverLimits& lim,
                        const TrunkRequest& req);
}  // namespace bx
