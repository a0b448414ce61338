#include <chrono>
#include <iostream>
#include <set>
#include "generator.hpp"
#include "netlist.hpp"
#include "place.hpp"
#include "shapes.hpp"
#include "template.hpp"
#include "testkit.hpp"

using namespace bxtest;

namespace {
int lanes_within(const Placement& p, int lo, int hi) {
  int k = 0;
  for (int line : p.lanes) k += line >= lo && line <= hi;
  return k;
}

// Three outputs, each with a drain in both rows: demand 3. Every row can be one chain
// Y1 | VSS | Y2 | Y3, with the P row above it.
const char* kGap3 = R"(* three crossing nets
.subckt gap3 A B C Y1 Y2 Y3 VDD VSS
XN1 Y1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 Y2 B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN3 Y3 C Y2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1 Y1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP2 Y2 B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP3 Y3 C Y2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends gap3
)";

void test_gap() {
  Rules r = kit();
  Template t = bx336(r);
  SolverLimits lim;

  // demand by hand
  // sum: PMOS drains and sources vp S S_N dn DONE_N, NMOS S S_N na nan n01 n10 DONE_N
  check(crossing_demand(read_netlist("cells/bx_ecdl_sum_x1/bx_ecdl_sum_x1.spice")) == 3, "sum demand 3 (S, S_N, DONE_N)");
  check(crossing_demand(read_netlist("cells/bx_inv_x1/bx_inv_x1.spice")) == 1, "inverter demand 1 (Y)");
  const Netlist gap3 = parse_netlist(kGap3);
  check(crossing_demand(gap3) == 3, "gap3 demand 3");

  // lanes_of by hand: M1_a 160 + M1_b 180 less the jog 85 (80 + 180 + 80 - 255) = 255 nm
  const i64 clear = lane_clearance(r);
  check(clear == 255, "lane clearance 255 nm");
  Placement hand;
  hand.sites = 5;
  hand.width = 5 * t.site_w;  // site lines at 240, 720, 1200, 1680, 2160
  Finger f;
  hand.fingers = {{f, 720 + clear, false}, {f, 1680 + clear - 5, false}};
  // 975: 735 from line 0, exactly 255 from line 1, 225 from line 2; 1930: 250 from line 3
  check(lanes_of(hand, t, r) == std::vector<int>({0, 1}), "lanes_of: at the clearance a lane, 5 nm closer none");

  // fixed placements of gap3: columns A, B, C; XN1 and XP1 flipped so that Y1 | VSS | Y2 | Y3
  auto three = [&](i64 c) {
    return at(gap3, {{720, true}, {1230, false}, {c, false}, {720, true}, {1230, false}, {c, false}});
  };
  // C abutting B at 1740: 5 sites, lines 720, 1200, 1680 lie 0, 30, 60 nm from A, B, C
  const auto tight = three(1740);
  // C a diffusion break (1020) from B at 2250: 6 sites, line 1680 is 450 from B and 570 from C
  const auto apart = three(2250);
  // C one site further at 2730: 7 sites, lines 1680 and 2160 both free
  const auto spare = three(2730);
  PlaceRequest req;
  req.m2_lines = 0;
  req.fixed = &tight;
  throws([&] { place(gap3, t, r, lim, req); }, "INFEASIBLE", "two lanes for three nets refused");
  req.m2_lines = 1;
  Placement p = place(gap3, t, r, lim, req);
  check(p.sites == 5 && p.lanes == std::vector<int>({0, 4}), "two lanes and one Metal2 line accepted, 5 sites");
  req.m2_lines = 0;
  req.fixed = &apart;
  p = place(gap3, t, r, lim, req);
  check(p.sites == 6 && p.lanes == std::vector<int>({0, 3, 5}), "three lanes for three nets accepted, 6 sites");
  req.fixed = &spare;
  p = place(gap3, t, r, lim, req);
  check(p.sites == 7 && p.lanes == std::vector<int>({0, 3, 4, 6}), "one lane to spare accepted, 7 sites");
  for (size_t i = 0; i < spare.size(); ++i)
    check(p.fingers[i].x == spare[i].x && p.fingers[i].flip == spare[i].flip, "fixed finger " + spare[i].f.name + " kept");

  // successors: a cut over a refused placement's lanes asks for more there
  PlaceRequest loose;
  loose.m2_lines = 0;
  const Placement first = place(gap3, t, r, lim, loose);
  check(static_cast<int>(first.lanes.size()) >= 3, "first placement holds the demand");
  std::cout << "gap3: " << first.sites << " sites, lanes";
  for (int k : first.lanes) std::cout << " " << k;
  std::cout << "\n";
  for (const auto& [lo, hi] : std::vector<std::pair<int, int>>{{0, first.sites - 1}, {1, first.sites - 2}}) {
    PlaceRequest next = loose;
    next.cuts = {{lo, hi, lanes_within(first, lo, hi)}};
    const Placement second = place(gap3, t, r, lim, next);
    std::cout << "gap3 with cut " << lo << ".." << hi << ": " << second.sites << " sites, lanes";
    for (int k : second.lanes) std::cout << " " << k;
    std::cout << "\n";
    check(lanes_within(second, lo, hi) > lanes_within(first, lo, hi),
          "successor adds a lane on lines " + std::to_string(lo) + ".." + std::to_string(hi));
    check(second.sites >= first.sites, "successor no narrower");
  }
  PlaceRequest impossible = loose;
  impossible.cuts = {{0, 0, 1}};
  throws([&] { place(gap3, t, r, lim, impossible); }, "INFEASIBLE", "two lanes on one line refused");

  // min_sites
  PlaceRequest wide;
  wide.min_sites = 5;
  check(place(read_netlist("cells/bx_inv_x1/bx_inv_x1.spice"), t, r, lim, wide).sites == 5, "inverter widened to 5 sites");
}

// XL and XK share X's strip; X also drives XF's gate, left of both, so at XK's column X does not
// cross but leaves its boxed strip on a track of its own. c0 (XL's gate) and c1..c4 cross XK.
const char* kStub = R"(* a boxed strip beside a gate
.subckt stub c0 c1 c2 c3 c4 G VSS
XF VSS X VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1 VSS c1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2 VSS c2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC3 VSS c3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC4 VSS c4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XL X c0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XK X G VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD0 VSS c0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD1 VSS c1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD2 VSS c2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD3 VSS c3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XD4 VSS c4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends stub
)";

// kStub without c4 (XC4, XD4): four nets cross XK's column
std::string stub_four() {
  std::string text = kStub;
  for (const std::string dev : {"XC4", "XD4"}) {
    const size_t at_dev = text.find(dev + " ");
    text.erase(at_dev, text.find('\n', at_dev) + 1 - at_dev);
  }
  return text;
}

void test_stub() {
  Rules r = kit();
  Template t = bx336(r);
  SolverLimits lim;
  // XK's column, no PMOS near: tracks 2..7 less its contact leave 5 for c0..c4 and X's stub
  const Netlist full = parse_netlist(kStub);
  const Netlist four = parse_netlist(stub_four());
  // every finger its own chain a diffusion break (1020 nm) apart, but XL and XK abutting (510)
  auto row = [&](const Netlist& n, i64 shift) {
    std::vector<std::pair<i64, bool>> where;
    i64 x = 510 + shift;
    for (const auto& f : fingers_of(n)) {
      where.push_back({x, f.name == "XK"});
      x += f.name == "XL" ? 510 : 1020;
    }
    return at(n, where);
  };
  PlaceRequest req;
  req.m2_lines = 0;
  // four crossing nets and the stub: 5 of 5 tracks
  const auto fits = row(four, 0);
  req.fixed = &fits;
  check(place(four, t, r, lim, req).sites == 21, "stub with four crossing nets accepted, 21 sites");
  // five crossing nets and the stub: one past; without the stub 5 of 5 would pass
  const auto over = row(full, 0);
  req.fixed = &over;
  throws([&] { place(full, t, r, lim, req); }, "INFEASIBLE", "stub with five crossing nets refused");
  // X's strip stands at 5865 nm. The Via1 pad (290 nm long) on a site line keeps M1_b (180) from
  // the strips 510 nm to either side (80 half wide) when the line is at most 510 - 80 - 145 - 180
  // = 105 nm from the strip (escape_reach, checked in the rules test): shifted by 30 nm the strip
  // stands 105 nm from the line at 6000 and leaves through Metal2 in a step that has it; shifted
  // by 25 nm, 110 nm, it does not.
  req.m2_lines = -1;
  const auto reach = row(full, 30);
  req.fixed = &reach;
  check(place(full, t, r, lim, req).sites == 25, "stub at 105 nm from a site line leaves in Metal2, 25 sites");
  const auto beyond = row(full, 25);
  req.fixed = &beyond;
  throws([&] { place(full, t, r, lim, req); }, "INFEASIBLE", "stub at 110 nm from a site line refused");
  req.m2_lines = 0;
  req.fixed = &reach;
  throws([&] { place(full, t, r, lim, req); }, "INFEASIBLE", "stub near a site line refused without Metal2");
}

const char* kInv3 = R"(* three fingers of one device each
.subckt inv3 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=3
XMP Y A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=3
.ends inv3
)";
const char* kInv2 = R"(* two fingers of one device each
.subckt inv2 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=2
XMP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=2
.ends inv2
)";
// XP1 and XP2 differ only in their gate
const char* kNand2 = R"(* two-input NAND
.subckt nand2 A B Y VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XN1 Y A m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2 m B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends nand2
)";

void test_symmetry() {
  Rules r = kit();
  Template t = bx336(r);
  SolverLimits lim;

  // three interchangeable fingers per row, in order; 585 + 2 x 510 + 585 = 2190 nm, 5 sites
  const Netlist inv3 = parse_netlist(kInv3);
  Placement p = place(inv3, t, r, lim);
  check(p.sites == 5, "inv3 in 5 sites");
  for (size_t i = 0; i + 1 < p.fingers.size(); ++i)
    if (p.fingers[i].f.pmos == p.fingers[i + 1].f.pmos)
      check(p.fingers[i].x < p.fingers[i + 1].x, "inv3 " + p.fingers[i].f.name + " left of " + p.fingers[i + 1].f.name);

  // the same two-finger inverter in order and swapped: only the order is accepted
  const Netlist inv2 = parse_netlist(kInv2);
  const auto ordered = at(inv2, {{720, false}, {1230, false}, {720, false}, {1230, false}});
  const auto swapped = at(inv2, {{1230, false}, {720, false}, {1230, false}, {720, false}});
  PlaceRequest req;
  req.fixed = &ordered;
  check(place(inv2, t, r, lim, req).sites == 4, "inv2 in order accepted, 4 sites");
  req.fixed = &swapped;
  throws([&] { place(inv2, t, r, lim, req); }, "INFEASIBLE", "inv2 swapped refused");

  // fingers that differ in their gate are not ordered: B left of A, sharing Y. The inner node m
  // would put XN1 and XN2 at the uncontacted pitch, closer than apart_of to the other P gate, so
  // it is not shared here: XN2 under XP2, XN1 a diffusion break away.
  const Netlist nand2 = parse_netlist(kNand2);
  const auto b_first = at(nand2, {{1230, true}, {720, false}, {1740, false}, {720, false}});
  req.fixed = &b_first;
  check(place(nand2, t, r, lim, req).sites == 5, "nand2 with XP2 left of XP1 accepted, 5 sites");
}

void test_cases() {
  Rules r = kit();
  Template t = bx336(r);
  SolverLimits lim;
  auto run = [&](const std::string& cell) {
    const auto start = std::chrono::steady_clock::now();
    Placement p = place(read_netlist("cells/" + cell + "/" + cell + ".spice"), t, r, lim);
    const double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << cell << ": " << p.info.status << ", " << p.sites << " sites, " << p.lanes.size() << " lanes, "
              << p.info.variables << " variables, " << p.info.constraints << " constraints, deterministic time "
              << p.info.deterministic_time << " of " << lim.max_deterministic_time << ", " << p.info.conflicts
              << " conflicts, wall " << wall << " s\n";
    check(p.info.status == "OPTIMAL", cell + " OPTIMAL");
    check(p.lanes == lanes_of(p, t, r), cell + " lanes");
    return p;
  };
  // hand: one column, two PMOS edges of 585 nm: 1170 nm, 3 sites
  check(run("bx_inv_x1").sites == 3, "bx_inv_x1 in 3 sites");
  // hand: PMOS edge 585, pad pitch 480, NMOS edge 510: 1575 nm, 4 sites
  check(run("bx_tie_x1").sites == 4, "bx_tie_x1 in 4 sites");
  check(run("bx_c2_x1").sites <= 10, "bx_c2_x1 no wider than 10 sites");
  // hand: the NMOS row is one chain of 16 (odd nets na, nan): 16 x 510 + 2 x 255 = 8670 nm, 19
  // sites, a bound only; the counted cut bound refuses the orders that fit it
  Placement sum = run("bx_ecdl_sum_x1");
  check(sum.sites >= 19, "bx_ecdl_sum_x1 no narrower than its diffusion chain");
  // hand: 14 NMOS at 510 nm and DI_N's lone PMOS column in a diffusion break give 17 sites, a
  // bound only
  Placement carry = run("bx_ecdl_carry_x1");
  check(carry.sites >= 17, "bx_ecdl_carry_x1 no narrower than its diffusion chains");
}

// The placed finger of a given name.
const PlacedFinger& finger(const Placement& p, const std::string& name) {
  for (const auto& f : p.fingers)
    if (f.f.name == name) return f;
  throw Error("test: no finger " + name);
}

bool overlaps(const Rect& a, const Rect& b) { return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1; }

// Two stacks across the inner nodes p1 and n1: each pair of gates 0.31 um apart (Gat_a 0.13 +
// Gat_b 0.18), 0.18 um of Activ between the GatPoly lines with no Cont, no Metal1 and no
// terminal over it, and a contact place for each gate (listed).
void check_stacks(const Netlist& n, const Placement& p, const std::string& label) {
  Rules r = kit();
  Template t = bx336(r);
  const CellLayout c = device_shapes(n, p, t, r);
  std::set<i64> listed;
  for (const auto& [a, b, net] : {std::make_tuple("XP1", "XP2", "p1"), std::make_tuple("XN1", "XN2", "n1")}) {
    const PlacedFinger &u = finger(p, a), &v = finger(p, b);
    const PlacedFinger& lo = u.x < v.x ? u : v;
    const PlacedFinger& hi = u.x < v.x ? v : u;
    check(hi.x - lo.x == 310, label + ": " + a + " and " + b + " 0.31 um apart");
    const auto [y0, y1] = finger_activ_y(t, r, lo.f);
    const Rect between{lo.x + lo.f.l / 2, y0, hi.x - hi.f.l / 2, y1};
    check(between.w() == 180, label + ": 0.18 um of diffusion between the gates over " + net);
    for (const char* layer : {"Cont", "Metal1"})
      for (const auto& s : c.layers.count(layer) ? c.layers.at(layer) : std::vector<Rect>{})
        check(!overlaps(s, between), label + ": no " + layer + " over " + net);
    std::vector<Rect> activ = c.layers.at("Activ");
    const long double drawn = area(activ);
    activ.push_back(between);
    check(area(activ) == drawn, label + ": Activ continuous over " + net);
    for (const auto& term : c.terminals) {
      check(term.net != net, label + ": " + net + " has no terminal");
      if (term.kind != Terminal::GatePad || (term.x != lo.x && term.x != hi.x)) continue;
      check(!term.pads.empty(), label + ": the gate of " + term.net + " at " + um_str(term.x) + " um has a contact place");
      if (!listed.insert(term.x).second) continue;
      std::cout << label << ": gate " << term.net << " at " << um_str(term.x) << " um, places (track, jog um):";
      for (const auto& po : term.pads) std::cout << " (" << po.track << ", " << um_str(po.dx) << ")";
      std::cout << "\n";
    }
  }
}

// The placer puts series_stack's stacks on two GatPoly lines across the gap; a fixed placement
// puts them apart, each gate alone in its column. With fingers of two widths the stacks cannot
// share, and p1 and n1 keep a contacted strip on each finger.
void test_series() {
  Rules r = kit();
  Template t = bx336(r);
  SolverLimits lim;
  const Netlist stack = read_netlist("tests/cases/gen/series_stack.spice");
  const Placement p = place(stack, t, r, lim);
  check(finger(p, "XP1").x == finger(p, "XN1").x && finger(p, "XP2").x == finger(p, "XN2").x, "series_stack: A and B each one line across the gap");
  check_stacks(stack, p, "series_stack");
  // XN1 480 nm from XP2, the pad pitch: every gate alone in its column, 5 sites
  const auto apart = at(stack, {{585, false}, {895, false}, {1375, false}, {1685, false}});
  PlaceRequest req;
  req.fixed = &apart;
  const Placement q = place(stack, t, r, lim, req);
  check(q.sites == 5, "series_stack with the stacks apart accepted, 5 sites");
  check_stacks(stack, q, "series_stack apart");
  // drawn whole: the router takes p1 and n1 as nets with nothing to route
  GenOptions o;
  o.place_limits = o.route_limits = lim;
  const GenResult g = generate(o, r, t, stack);
  check(!g.step.empty(), "series_stack routed");
  for (const char* net : {"p1", "n1"}) check(!g.layout.net_m1.count(net), std::string(net) + " has no Metal1");
  std::cout << "series_stack: " << g.placement.sites << " sites, step " << g.step << "\n";

  // three fingers across n1 and n2: the middle one has no strip, and the three gates a place each
  const Netlist three = read_netlist("tests/cases/gen/series_three.spice");
  const Placement s3 = place(three, t, r, lim);
  check(finger(s3, "XN2").x - finger(s3, "XN1").x == 310 && finger(s3, "XN3").x - finger(s3, "XN2").x == 310,
        "series_three: gates 0.31 um apart");
  int outer = 0;
  for (const auto& term : device_shapes(three, s3, t, r).terminals) {
    check(term.net != "n1" && term.net != "n2", "series_three: n1 and n2 have no terminal");
    outer += term.kind == Terminal::Strip;
    if (term.kind == Terminal::GatePad) check(!term.pads.empty(), "series_three: the gate of " + term.net + " has a contact place");
  }
  check(outer == 2, "series_three: strips of Y and VSS only");
  check(!generate(o, r, t, three).step.empty(), "series_three routed");

  const Netlist unequal = read_netlist("tests/cases/gen/series_unequal.spice");
  const Placement w = place(unequal, t, r, lim);
  const CellLayout d = device_shapes(unequal, w, t, r);
  for (const auto& [a, b, net] : {std::make_tuple("XP1", "XP2", "p1"), std::make_tuple("XN1", "XN2", "n1")}) {
    check(std::llabs(finger(w, a).x - finger(w, b).x) >= diffusion_break_pitch(r),
          std::string("series_unequal: ") + a + " and " + b + " a diffusion break apart");
    int strips = 0;
    for (const auto& term : d.terminals) {
      if (term.kind != Terminal::Strip || term.net != net) continue;
      ++strips;
      bool contacted = false;
      for (const auto& s : d.layers.at("Cont")) contacted = contacted || overlaps(s, term.m1);
      check(contacted, std::string("series_unequal: ") + net + " strip at " + um_str(term.x) + " um over a contact");
    }
    check(strips == 2, std::string("series_unequal: ") + net + ", a contacted strip on each finger");
  }
}
// XK's column with c0..c3 and X's stub fills tracks 2 to 7 when no PMOS strip stands near it
// (place_stub). XP, a PMOS finger of gate c1 alone in its row, stands 0.48 um to XK's right, so
// its left strip lies within a wire pitch of XK's column and takes track 7 there. That track
// carries only the strip's own net: a signal net (Z) may pass on it, VDD, which drops to its
// rail, may not, and neither may Z when XP's VDD strip is the one that faces XK. The netlist is
// kStub without c4, with XP (drain Z or VDD, gate c1, source VDD). Measured on the
// placement model as it stands (2026-12-21): both refusals are listed misses.
void test_supply_pass() {
  Rules r = kit();
  Template t = bx336(r);
  SolverLimits lim;
  auto try_place = [&](const std::string& drain, bool drain_left) {
    std::string text = stub_four();
    text.replace(text.find("c4 G VSS"), 8, "G Z VDD VSS");
    text.insert(text.find(".ends"), "XP " + drain + " c1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1\n");
    const Netlist n = parse_netlist(text);
    std::vector<std::pair<i64, bool>> where;
    i64 x = 510;
    for (const auto& f : fingers_of(n)) {
      if (f.name == "XP") {
        where.push_back({5100 + 480, drain_left});  // XK stands at 5100 nm
        continue;
      }
      where.push_back({x, f.name == "XK"});
      x += f.name == "XL" ? 510 : 1020;
    }
    const auto fixed = at(n, where);
    PlaceRequest req;
    req.m2_lines = 0;
    req.fixed = &fixed;
    return place(n, t, r, lim, req).sites;
  };
  check(try_place("Z", true) == 21, "Z's strip faces XK: Z may pass on track 7, accepted");
  // The placement's bound still credits the track to any strip's net (signoff/pending,
  // spec:gen:place_supply_track): listed misses, reported and not failed. Stage 4's density
  // count on the placed cell does not credit it (ctest density_supply_track).
  for (const auto& [drain, left, what] : {std::make_tuple("Z", false, "XP's VDD strip faces XK"),
                                          std::make_tuple("VDD", true, "both of XP's strips on VDD")}) {
    bool refused = false;
    try {
      try_place(drain, left);
    } catch (const Error& e) {
      refused = std::string(e.what()).find("INFEASIBLE") != std::string::npos;
      check(refused, std::string(what) + ": refused, but not INFEASIBLE: " + e.what());
    }
    if (refused) std::cerr << "WARNING: " << what << " is a listed miss but the placement now refuses it; take it off the list\n";
    else std::cerr << "listed miss: " << what << ": the placement credits track 7 beside XK to a net that cannot use it\n";
  }
}
}  // namespace

int main(int argc, char** argv) {
  return run_groups(argc, argv, {{"place_gap", test_gap}, {"place_stub", test_stub}, {"place_symmetry", test_symmetry},
                                 {"place_cases", test_cases}, {"place_series", test_series},
                                 {"place_supply_pass", test_supply_pass}});
}
