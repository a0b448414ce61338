#include "generator.hpp"
#include "route.hpp"
#include "template.hpp"
#include "testkit.hpp"

using namespace bx;
using namespace bxtest;

namespace {
// A strip on one track may take its contact's endcaps along the track: over the inverter's
// contacts that is 0.26 um by 0.18 um, on the track the strip covers.
void test_strip_shapes() {
  Rules r = kit();
  Template t = bx336(r);
  Netlist n = read_netlist("cells/bx_inv_x1/bx_inv_x1.spice");
  CellLayout c = device_shapes(n, place(n, t, r, SolverLimits{}), t, r);
  int strips = 0;
  for (const auto& s : c.terminals) {
    if (s.kind != Terminal::Strip) continue;
    ++strips;
    check(s.track_lo == s.track_hi && s.m1_along.w() == 260 && s.m1_along.h() == 180, "inverter strip with endcaps along");
    check(s.m1_along.y0 <= t.track_y(s.track_lo) - 80 && s.m1_along.y1 >= t.track_y(s.track_lo) + 80, "along shape on its track");
  }
  check(strips == 4, "inverter: four strips");
}

void test_grid() {
  Rules r = kit();
  Template t = bx336(r);
  GridRules g = grid_rules(t, r);
  // against a hand calculation from the kit's values
  check(g.node_reach == 80 && g.wire_pitch == 340, "Metal1 half-width 0.08, wire pitch 0.16 + 0.18");
  check(g.via_reach_v == 105 && g.via_reach_h == 145, "Via1 pad 0.19 + 2 x 0.01 standing, 0.19 + 2 x 0.05 lying");
  check(g.m2_width == 200 && g.m2_endcap == 145, "Metal2 0.20 wide, 0.095 + M2.c1 0.05 past a Via1 centre");
  // two nets on one line: 0.42 - 2 x 0.145 = 0.13 < Mn_b 0.21, 0.84 - 0.29 = 0.55
  check(g.m2_line_sep == 2, "two nets on one Metal2 line two tracks apart");
  // Mn_d 0.144: (0.42 + 0.29) x 0.20 = 0.142 is short, (0.84 + 0.29) x 0.20 = 0.226
  check(g.m2_min_span == 2, "a Metal2 piece spans two tracks");
  // M1_d 0.09 / 0.16 - 0.16 = 0.4025, on the 5 nm grid 0.405
  check(g.m1_run == 405, "Metal1 run for M1_d 0.405");

  // the wire pitch: just below M1_a + M1_b fails with the rule's name
  Template low = t;
  low.track_pitch = 335;
  throws([&] { grid_rules(low, r); }, "M1_a + M1_b", "track pitch 0.335");
  throws([&] { grid_rules(low, r); }, "(M1_b)", "track pitch 0.335 names M1_b");
  // a standing Via1 pad beside a wire: 0.145 + 0.08 + 0.18 = 0.405; a lying one beside the
  // 0.26 rail binds: 0.105 + 0.13 + 0.18 = 0.415
  Template pad = t;
  pad.track_pitch = 400;
  throws([&] { grid_rules(pad, r); }, "standing Via1 pad", "track pitch 0.400");
  pad.track_pitch = 410;
  throws([&] { grid_rules(pad, r); }, "beside a rail", "track pitch 0.410");
  pad.track_pitch = 415;
  grid_rules(pad, r);
  // Metal2 on the site lines: 0.20 + Mn_b 0.21
  Template m2 = t;
  m2.m2_pitch = 405;
  throws([&] { grid_rules(m2, r); }, "(Mn_b)", "Metal2 pitch 0.405");
  m2.m2_pitch = 410;
  grid_rules(m2, r);
  // steps
  auto steps = route_steps();
  check(steps.size() == 3 && steps[0].name == "none" && steps[0].m2_lines == 0 && steps[0].metal2 == Metal2Use::None &&
            steps[1].name == "jumpers" && steps[1].m2_lines == -1 && steps[1].metal2 == Metal2Use::Jumpers &&
            steps[2].name == "tracks" && steps[2].m2_lines == -1 && steps[2].metal2 == Metal2Use::Tracks,
        "Metal2 steps none, jumpers, tracks");
  test_strip_shapes();
}

// Two nets that each join the rows, a and b, and a gate g between them: a cell two sites wide.
// The gate's contact can only stand at its column on the gap's tracks, so no Metal1 wire of a or b
// crosses the gap anywhere a wire pitch from it: no lane, and two Metal2 lines at most.
CellLayout two_nets(const Template& t, const Rules& r) {
  CellLayout c;
  c.name = "gap_case";
  c.width = 2 * t.site_w;
  c.height = t.height;
  auto strip = [&](const std::string& net, i64 x, int lo, int hi) {
    Terminal s{net, {x - 80, t.track_y(lo) - 80, x + 80, t.track_y(hi) + 80}, x, Terminal::Strip};
    s.track_lo = lo;
    s.track_hi = hi;
    c.terminals.push_back(s);
    c.sd_columns.push_back(x);
  };
  strip("a", 300, 1, 2);
  strip("a", 300, 5, 7);
  strip("b", 660, 1, 2);
  strip("b", 660, 5, 7);
  Terminal g{"g", {}, 480, Terminal::GatePad};
  for (int k : {3, 4}) {
    Terminal::PadOption po;
    po.track = k;
    po.poly = rect_c(480, t.track_y(k), gate_pad(r), gate_pad(r));
    po.cont = rect_c(480, t.track_y(k), 160, 160);
    po.core = rect_c(480, t.track_y(k), 160, 260);
    g.pads.push_back(po);
  }
  c.terminals.push_back(g);
  frame_shapes(c, t, r, true);
  return c;
}

void test_gap_count() {
  Rules r = kit();
  Template t = bx336(r);
  Netlist n = parse_netlist(".subckt gap_case a b g VDD VSS\n.ends\n");
  CellLayout c = two_nets(t, r);
  GapCount none = gap_count(n, c, t, r, 0);
  check(none.demand == 2 && none.lanes == 0, "two nets join the rows, no lane beside the gate");
  check(none.refuted(), "no Metal2: refuted");
  GapCount one = gap_count(n, c, t, r, 1);
  check(one.m2_lines == 1 && one.refuted(), "one Metal2 line: one short, refuted");
  GapCount two = gap_count(n, c, t, r, 2);
  check(two.m2_lines == 2 && !two.refuted(), "two Metal2 lines: just enough");
  GapCount all = gap_count(n, c, t, r, -1);
  check(all.m2_lines == 2, "every line of a two-site cell is two lines");
  // a refuted step is not solved
  SolverLimits lim;
  RouteResult rr = route(n, c, t, r, lim, {"none", 0});
  check(rr.refuted && !rr.feasible && rr.info.variables == 0 && rr.info.status == "REFUTED_BY_COUNT",
        "a refuted step is skipped with the count as its proof");
}

// Strips of a hand netlist at fixed gate centres (nm) and flips, drawn by device_shapes.
CellLayout drawn(const Netlist& n, const Template& t, const Rules& r, const std::vector<std::pair<i64, bool>>& where) {
  const std::vector<PlacedFinger> fx = at(n, where);
  PlaceRequest req;
  req.fixed = &fx;
  return device_shapes(n, place(n, t, r, SolverLimits{}, req), t, r);
}

// NMOS row VSS | N1 | a | N2 | b | N3 | a, and N4's b strip beside it or not.
const char* kArc = R"(* crossing pairs: an arc of a over b
.subckt arc G1 G2 G3 G4 VDD VSS
XN1 a G1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN2 b G2 a VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN3 a G3 b VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN4 b G4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends arc
)";
// y joins the rows (N1 and P1 on one gate column); b has a strip in each row.
const char* kParting = R"(* crossing pairs: a parting by y
.subckt parting A B C VDD VSS
XN1 y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP1 y A VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
XN2 b B VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XP2 b C VDD VDD sg13_lv_pmos w=1.10u l=0.13u ng=1
.ends parting
)";

void test_crossings() {
  Rules r = kit();
  Template t = bx336(r);
  // a N1 VSS N4 b N3 a N2 b (the placer's 6-site optimum): b inside a's arc at 1.275 um and outside
  // it at 2.295 um
  const Netlist arc = parse_netlist(kArc);
  auto right = drawn(arc, t, r, {{510, true}, {2040, false}, {1530, false}, {1020, false}});
  check(crossing_pairs(right, arc, t) == std::vector<std::string>({"a/b"}), "b inside a's arc and outside on the right: a/b");
  // its mirror image in the 2.88 um cell: b outside on the left
  auto left = drawn(arc, t, r, {{2370, false}, {840, true}, {1350, true}, {1860, true}});
  check(crossing_pairs(left, arc, t) == std::vector<std::string>({"a/b"}), "b outside on the left: a/b");
  // without N4, b's one strip stays inside the arc: VSS N1 a N3 b N2 a (b a pin, so that N2 and
  // N3 share a contacted column rather than an inner node)
  const Netlist inside = parse_netlist(R"(* b only inside the arc
.subckt arc_in G1 G2 G3 b VDD VSS
XN1 a G1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN2 b G2 a VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XN3 a G3 b VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
.ends arc_in
)");
  auto in = drawn(inside, t, r, {{510, false}, {1530, true}, {1020, true}});
  check(crossing_pairs(in, inside, t).empty(), "b only inside a's arc: no pair");

  // y's strips at 0.84 um (NMOS) and 1.35 um (PMOS); b's at 0.33 um (PMOS) and 1.86 um (NMOS)
  const Netlist parting = parse_netlist(kParting);
  auto across = drawn(parting, t, r, {{1095, true}, {1095, false}, {1605, false}, {585, true}});
  check(crossing_pairs(across, parting, t) == std::vector<std::string>({"b/y"}), "b on both sides of y's parting: b/y");
  auto mirrored = drawn(parting, t, r, {{1305, false}, {1305, true}, {795, true}, {1815, false}});
  check(crossing_pairs(mirrored, parting, t) == std::vector<std::string>({"b/y"}), "mirrored: b/y");
  // b's strips at 1.35 um (NMOS) and 0.33 um (PMOS), both left of y's at 2.37 um
  auto one_side = drawn(parting, t, r, {{2115, false}, {2115, false}, {1605, true}, {585, true}});
  check(crossing_pairs(one_side, parting, t).empty(), "b's strips both left of y's: no pair");
  // the count refutes the step without in-cell Metal2 only
  GapCount none = gap_count(parting, across, t, r, 0), two = gap_count(parting, across, t, r, 2);
  check(none.crossings == 1 && none.refuted(), "one pair refutes the step none");
  check(two.crossings == 1 && !two.refuted(), "with Metal2 lines the pair may cross: not refuted");

  // least_cover by hand: a star is met by its centre, a triangle by two, a path of three pairs
  // by two, a ring of five by three; the order of the pairs does not matter
  using V = std::vector<std::string>;
  check(least_cover({}) == 0 && least_cover(V{"a/b"}) == 1, "no pair: 0; one pair: 1");
  check(least_cover(V{"a/b", "a/c", "a/d"}) == 1 && least_cover(V{"a/d", "a/c", "a/b"}) == 1, "star: its centre");
  check(least_cover(V{"a/b", "b/c", "a/c"}) == 2 && least_cover(V{"a/c", "b/c", "a/b"}) == 2, "triangle: two");
  check(least_cover(V{"a/b", "b/c", "c/d"}) == 2 && least_cover(V{"c/d", "b/c", "a/b"}) == 2, "path: two");
  check(least_cover(V{"a/b", "b/c", "c/d", "d/e", "a/e"}) == 3, "ring of five: three");
  throws([] { least_cover(V{"ab"}); }, "not two nets", "a pair without /");
  throws([] { least_cover(V{"a/b/c"}); }, "not two nets", "a pair of three names");
  throws([] { least_cover(V{"/b"}); }, "not two nets", "a pair with an empty name");
  throws([] { least_cover(V{"a/a"}); }, "one net twice", "a net paired with itself");
  // a site line of 7 tracks holds two nets' Metal2 (3 tracks a piece, one track between: 1-3,
  // 5-7); of 6 tracks one
  const GridRules g = grid_rules(t, r);
  check(g.m2_min_span == 2 && g.m2_line_sep == 2, "Metal2 pieces span two pitches, nets two tracks apart");
  check(pieces_per_line(g, 7) == 2 && pieces_per_line(g, 6) == 1 && pieces_per_line(g, 3) == 1 && pieces_per_line(g, 2) == 0,
        "pieces a line: 7 tracks 2, 6 tracks 1, 3 tracks 1, 2 tracks 0");
  check(two.m2_nets == 4 && two.cover == 1, "two lines of the bx336 template: room for four nets");
  // a step is refuted when more nets must take Metal2 than its lines hold, one past; at the room not
  GapCount over;
  over.m2_lines = 2;
  over.m2_nets = 4;
  over.cover = 5;
  check(over.refuted(), "five nets must take Metal2, two lines hold four: refuted");
  over.cover = 4;
  check(!over.refuted(), "four nets on two lines: not refuted");
}

GenResult draw(const std::string& cell) {
  Rules r = kit();
  Template t = bx336(r);
  GenOptions o;
  return generate(o, r, t, read_netlist("cells/" + cell + "/" + cell + ".spice"));
}

void test_route_cells() {
  test_gap_count();
  GenResult inv = draw("bx_inv_x1");
  check(inv.placement.sites == 3 && inv.step == "none" && inv.layout.metal2_lines == 0, "bx_inv_x1: 3 sites, no Metal2");
  GenResult tie = draw("bx_tie_x1");
  check(tie.placement.sites == 4 && tie.step == "none" && tie.layout.metal2_lines == 0, "bx_tie_x1: 4 sites, no Metal2");
  GenResult c2 = draw("bx_c2_x1");
  check(c2.placement.sites <= 10, "bx_c2_x1 no wider than its earlier 10 sites");
  check((c2.layout.metal2_lines > 0) == !c2.layout.net_m2.empty() && (c2.step == "none") == (c2.layout.metal2_lines == 0),
        "bx_c2_x1: in-cell Metal2 counted with its step");
  // Metal1 alone: the inverter and the tie route with no pair that must cross; the C-element's
  // step none is refuted by its pairs (the solver proved it INFEASIBLE before the count was made)
  for (const auto* g : {&inv, &tie, &c2})
    for (const auto& s : g->solves)
      if (s.stage == "route" && s.step == "none")
        check(g == &c2 ? s.crossings >= 1 && s.status == "REFUTED_BY_COUNT" : s.crossings == 0 && s.status == "OPTIMAL",
              "step none and its crossing pairs: " + s.status + ", " + std::to_string(s.crossings));
  // each drawn through both levels: trunks, then the detail within them, at the step that routed
  for (const auto* g : {&inv, &tie, &c2}) {
    bool trunks = false, detail = false;
    for (const auto& s : g->solves) {
      trunks = trunks || (s.stage == "trunks" && s.step == g->step && s.status == "OPTIMAL");
      detail = detail || (s.stage == "route" && s.step == g->step && s.status == "OPTIMAL");
    }
    check(trunks && detail, "drawn through trunks and detail at step " + g->step);
  }
  // every route solve of a drawn cell is proved or refuted, and the last one routed
  for (const auto* g : {&inv, &tie, &c2})
    for (const auto& s : g->solves)
      check(s.status == "OPTIMAL" || s.status == "INFEASIBLE" || s.status == "REFUTED_BY_COUNT",
            "solve " + s.stage + " " + s.status);
}
}  // namespace

int main(int argc, char** argv) { return run_groups(argc, argv, {{"grid", test_grid}, {"crossings", test_crossings}, {"route_cells", test_route_cells}}); }
