#include <algorithm>
#include "generator.hpp"
#include "route.hpp"
#include "shapes.hpp"
#include "template.hpp"
#include "handcell.hpp"
#include "testkit.hpp"
#include "trunks.hpp"

using namespace bx;
using namespace bxtest;

namespace {

// nodes of one net on one layer and track, at columns x0..x1
std::vector<TrunkNode> run(int layer, int track, const std::vector<i64>& xs) {
  std::vector<TrunkNode> out;
  for (i64 x : xs) out.push_back({layer, track, x});
  return out;
}

// A wall (handcell.hpp) of w's strip on track 1 alone; the test holds w's Metal1 on tracks 2 to 6
// over it, so a must pass on track 7, beside the empty PMOS row, and so must b where it is drawn.
void test_trunk_columns() {
  Rules r = kit();
  Template t = bx336(r);
  Netlist n = ports("");
  CellLayout c = wall(t, r, 1, false);
  TrunkRequest req;
  for (int k = 2; k <= 6; ++k) req.hold["w"].push_back({0, k, 1200});
  TrunkPlan p = assign_trunks(n, c, t, r, limits(), req);
  check(p.feasible && p.info.status == "OPTIMAL", "a passes the wall: " + p.info.status);
  bool over = false;
  if (p.feasible)
    for (const auto& node : p.nets.at("a").nodes) over = over || (node.layer == 0 && node.track == 7 && node.x == 1200);
  check(over, "a passes the wall on track 7, beside the empty PMOS row");
  // the same with a second net that must pass: the two fail together, and nothing else does
  CellLayout c2 = wall(t, r, 1, true);
  TrunkPlan q = assign_trunks(n, c2, t, r, limits(), req);
  check(!q.feasible && q.info.status == "INFEASIBLE", "two nets over one free track: INFEASIBLE");
  std::vector<std::string> core = q.core;
  std::sort(core.begin(), core.end());
  std::string named;
  for (const auto& s : core) named += " " + s;
  check(core == std::vector<std::string>({"a", "b"}), "the core is exactly a and b:" + named + ", " + q.core_info.status);
  check(q.core_x >= 720 && q.core_x <= 1680, "the core's column lies where both must pass");
}

// The inverter's output joins one column in both rows and its input is one gate: each gets a trunk
// and a Metal1 pin over two access lines.
void test_one_column() {
  Rules r = kit();
  Template t = bx336(r);
  Netlist n = read_netlist("cells/bx_inv_x1/bx_inv_x1.spice");
  CellLayout c = device_shapes(n, place(n, t, r, SolverLimits{}), t, r);
  TrunkPlan p = assign_trunks(n, c, t, r, limits(), {});
  check(p.feasible, "inverter trunks: " + p.info.status);
  for (const char* net : {"A", "Y"}) {
    if (!p.feasible) break;
    const auto& nt = p.nets.at(net);
    check(!nt.tracks.empty() && nt.access.size() >= 2, std::string(net) + ": a trunk and two access lines");
    for (i64 x : nt.access) check((x - t.m2_x0) % t.m2_pitch == 0, std::string(net) + ": access on a site line");
  }
}

// Net g joins gates at 0.48 and 0.96 um whose contacts stand on track 3 only; net a's strips at
// 1.215 um, a contacted gate pitch right of the second gate, join the rows. Every site line a's
// vertical could take instead passes track 3 nearer a contact, so a passes the gate column at its
// own column, which only a contact jogged away from it leaves free.
CellLayout jog_case(const Template& t, const Rules& r, const std::vector<i64>& jogs) {
  Hand h(t, r, 3);
  h.gate("g", 480, {3}, jogs);
  h.gate("g", 960, {3}, jogs);
  h.strip("a", 1215, 1, 1);
  h.strip("a", 1215, 7, 7);
  return h.done();
}

void test_jogged_contact() {
  Rules r = kit();
  Template t = bx336(r);
  Netlist n = ports("");
  const i64 jog = gate_pad_jog(r, r.nm("Gat_a"));
  check(jog == 85, "the contact jogs 0.085 um");
  CellLayout c = jog_case(t, r, {-jog, 0, jog});
  TrunkPlan p = assign_trunks(n, c, t, r, limits(), {});
  check(p.feasible, "a passes the gate column with the contact jogged: " + p.info.status);
  if (p.feasible) {
    int gate = -1;
    for (size_t k = 0; k < c.terminals.size(); ++k)
      if (c.terminals[k].kind == Terminal::GatePad && c.terminals[k].x == 960) gate = static_cast<int>(k);
    check(p.pads.count(gate) && p.pads.at(gate).second == -jog, "g's contact at 0.96 um jogs away from a");
  }
  CellLayout fixed = jog_case(t, r, {0});
  TrunkPlan q = assign_trunks(n, fixed, t, r, limits(), {});
  check(!q.feasible, "with the contact on its column only: INFEASIBLE, " + q.info.status);
  // the elastic run lets go of the spacing windows, and of nothing else
  TrunkRequest elastic;
  elastic.elastic = true;
  TrunkPlan e = assign_trunks(n, fixed, t, r, limits(), elastic);
  check(e.elastic_info.status == "OPTIMAL" && e.elastic_broken == std::vector<std::string>({"spacing"}),
        "elastic: spacing alone let go, " + e.elastic_info.status);
}

// A Metal2 pin's ends keep other nets' Metal2 on the tracks beyond them line_end_clearance away.
// Net p's only place for a pin is the site line at 0.72 um (net v fills the line at 0.24 um); net
// b holds Metal2 on tracks 3 and 6 at `dx` from it, which leaves a pin of tracks 1-2 or 4-5 and
// puts Metal2 of b on the track beyond one of its ends.
TrunkPlan pin_end(const Template& t, const Rules& r, i64 dx) {
  Hand h(t, r, 3);
  h.gate("p", 960, {3, 4}, {0});
  h.strip("v", 240, 1, 1);
  h.strip("b", 720 + dx, 1, 1);
  CellLayout c = h.done();
  TrunkRequest req;
  req.metal2 = Metal2Use::Tracks;
  for (int k = 1; k < t.track_count; ++k) req.hold["v"].push_back({1, k, 240});
  req.hold["b"] = {{1, 3, 720 + dx}, {1, 6, 720 + dx}};
  return assign_trunks(ports("p"), c, t, r, limits(), req);
}

void test_line_end() {
  Rules r = kit();
  Template t = bx336(r);
  // Mn_b 0.21 against 0.42 - 0.10 - (0.095 + 0.05) = 0.175 across: 0.20 + sqrt(0.21^2 - 0.175^2)
  check(line_end_clearance(t, r) == 320, "line-end clearance 0.32 um");
  check(access_clearance(r) == 410, "access clearance 0.41 um, centre to centre");
  TrunkPlan near = pin_end(t, r, 310), far = pin_end(t, r, 320);
  check(!near.feasible && near.info.status == "INFEASIBLE", "pin end 0.31 um from Metal2 beyond it: refused, " + near.info.status);
  check(far.feasible, "pin end 0.32 um from Metal2 beyond it: accepted, " + far.info.status);
  if (far.feasible) {
    const auto& pins = far.nets.at("p").pins;
    check(pins.size() == 1 && pins[0].first == 720 && (pins[0].second == 1 || pins[0].second == 4), "p's pin on 0.72 um, tracks 1-2 or 4-5");
  }
}

// Net a's trunk on track 4 is Metal1 to 0.72 um and Metal2 from 1.20 um: a dogleg along the track
// whose layer changes at a Via1.
void test_dogleg() {
  Rules r = kit();
  Template t = bx336(r);
  Hand h(t, r, 5);
  h.strip("a", 300, 1, 1);
  h.strip("a", 2100, 1, 1);
  CellLayout c = h.done();
  TrunkRequest req;
  req.metal2 = Metal2Use::Tracks;
  req.hold["a"] = run(0, 4, {300, 720});
  auto m2 = run(1, 4, {720, 1200, 1680, 2100});
  req.hold["a"].insert(req.hold["a"].end(), m2.begin(), m2.end());
  TrunkPlan p = assign_trunks(ports(""), c, t, r, limits(), req);
  check(p.feasible, "a Metal1 then Metal2 run along track 4 is admitted: " + p.info.status);
}

// Each signed-off cell, drawn, read back as the nodes its Metal1 and Metal2 cover and held in the
// trunk level at its step: the level admits what the detail drew. The detail may move a vertical
// a site along its trunk and run a stub there, which the level's two trunks a net do not always
// take back: such a cell is a listed miss, reported and not failed.
const std::map<std::string, std::string> kRelaxationMisses = {
    {"bx_c2_x1", "its x, drawn with stubs on five tracks round its track 5 trunk, held in the trunk level leaves no "
                 "trunks for the other nets (signoff/pending, spec:gen:trunk_relaxation)"}};

void test_relaxation() {
  Rules r = kit();
  Template t = bx336(r);
  for (const char* cell : {"bx_inv_x1", "bx_tie_x1", "bx_c2_x1"}) {
    const Netlist n = read_netlist(std::string("cells/") + cell + "/" + cell + ".spice");
    GenOptions o;
    GenResult g = generate(o, r, t, n);
    const CellLayout placed = device_shapes(n, g.placement, t, r);
    TrunkRequest req;
    for (const auto& s : route_steps())
      if (s.name == g.step) req.metal2 = s.metal2;
    req.hold = drawn_nodes(g.layout, t, r);
    check(!req.hold.empty(), std::string(cell) + ": nodes read back");
    TrunkPlan p = assign_trunks(n, placed, t, r, limits(), req);
    auto miss = kRelaxationMisses.find(cell);
    if (miss == kRelaxationMisses.end()) {
      check(p.feasible, std::string(cell) + ": the drawn cell held in the trunk level, " + p.info.status);
    } else if (p.feasible) {
      std::cerr << "WARNING: " << cell << " is a listed miss but the trunk level now admits it; take it off the list\n";
    } else {
      check(p.info.status == "INFEASIBLE", std::string(cell) + ": the listed miss is proved, " + p.info.status);
      std::cerr << "listed miss: " << cell << ": " << miss->second << "\n";
    }
  }
}

// A detail core comes back as a count at the column where most of its nets meet in the plan, on
// that layer.
void test_capacity_cut() {
  TrunkPlan plan;
  plan.nets["a"].nodes = {{0, 3, 500}, {1, 4, 960}, {1, 5, 960}};
  plan.nets["b"].nodes = {{0, 2, 500}, {1, 2, 960}};
  plan.nets["c"].nodes = {{1, 6, 960}, {0, 6, 1440}};
  plan.nets["d"].nodes = {{0, 5, 500}};
  CapacityCut cut = cut_from_core(plan, {"a", "b", "c"});
  check(cut.layer == 1 && cut.x == 960 && cut.most == 2 && cut.nets == std::vector<std::string>({"a", "b", "c"}),
        "three nets on Metal2 at 0.96 um: at most two there");
  CapacityCut m1 = cut_from_core(plan, {"a", "b", "d"});
  check(m1.layer == 0 && m1.x == 500 && m1.most == 2, "three nets on Metal1 at 0.50 um: at most two there");
  throws([&] { cut_from_core(plan, {"a", "zz"}); }, "no trunk", "a core net without a trunk");
  throws([&] { cut_from_core(plan, {"d"}); }, "two nets", "a core of one net");
}

// A Metal1 pin's access lines keep in-cell Metal2 on the tracks beside the pin access_clearance
// away, centre to centre (0.31 um from the Metal2's edge). Port p's gate stands on the site line at
// 0.72 um, so its pin takes that line and one beside it; net b holds Metal2 on every track at
// `dx` right of 0.72 um, which closes 1.20 um in either case.
TrunkPlan access_window(const Template& t, const Rules& r, i64 dx) {
  Hand h(t, r, 3);
  h.gate("p", 720, {3, 4}, {0});
  h.strip("b", 720 + dx, 1, 1);
  CellLayout c = h.done();
  TrunkRequest req;
  req.metal2 = Metal2Use::Jumpers;
  for (int k = 1; k < t.track_count; ++k) req.hold["b"].push_back({1, k, 720 + dx});
  return assign_trunks(ports("p"), c, t, r, limits(), req);
}

void test_access_window() {
  Rules r = kit();
  Template t = bx336(r);
  TrunkPlan near = access_window(t, r, 400), far = access_window(t, r, 410);
  check(!near.feasible && near.info.status == "INFEASIBLE", "Metal2 0.30 um from the access line: refused, " + near.info.status);
  check(far.feasible, "Metal2 0.31 um from the access line: accepted, " + far.info.status);
  if (far.feasible) check(far.nets.at("p").access == std::vector<i64>({240, 720}), "p's access lines 0.24 and 0.72 um");
}

// Three nets cross a six-site cell. A detail core of the three returns as a cut of one fewer of
// them on the layer and at the column where most of them run, and the next plan obeys it there.
void test_cut_round() {
  Rules r = kit();
  Template t = bx336(r);
  Hand h(t, r, 6);
  h.strip("a", 300, 1, 1);
  h.strip("a", 2580, 1, 1);
  h.strip("b", 810, 1, 1);
  h.strip("b", 2070, 1, 1);
  h.strip("c", 300, 7, 7);
  h.strip("c", 2580, 7, 7);
  CellLayout c = h.done();
  TrunkRequest req;
  req.metal2 = Metal2Use::Tracks;
  TrunkPlan first = assign_trunks(ports(""), c, t, r, limits(), req);
  check(first.feasible, "three nets across: " + first.info.status);
  if (!first.feasible) return;
  auto count = [](const TrunkPlan& p, const CapacityCut& cut) {
    int n = 0;
    for (const auto& net : cut.nets) {
      bool there = false;
      for (const auto& node : p.nets.at(net).nodes) there = there || (node.layer == cut.layer && node.x == cut.x);
      n += there;
    }
    return n;
  };
  const CapacityCut cut = cut_from_core(first, {"a", "b", "c"});
  check(cut.nets.size() >= 2 && count(first, cut) == cut.most + 1, "the cut is one fewer than meet there");
  req.cuts = {cut};
  TrunkPlan next = assign_trunks(ports(""), c, t, r, limits(), req);
  check(next.feasible, "with the cut: " + next.info.status);
  if (next.feasible) check(count(next, cut) <= cut.most, "the next plan holds the cut: " + std::to_string(count(next, cut)));
}
}  // namespace

int main(int argc, char** argv) {
  return run_groups(argc, argv, {{"trunk_columns", test_trunk_columns}, {"trunk_one_column", test_one_column},
                                 {"trunk_jog", test_jogged_contact}, {"trunk_line_end", test_line_end},
                                 {"trunk_dogleg", test_dogleg}, {"trunk_relaxation", test_relaxation},
                                 {"trunk_cut", test_capacity_cut}, {"trunk_access_window", test_access_window},
                                 {"trunk_cut_round", test_cut_round}});
}
