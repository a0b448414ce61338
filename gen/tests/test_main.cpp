#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include "gds.hpp"
#include "generator.hpp"
#include "lef.hpp"
#include "netlist.hpp"
#include "place.hpp"
#include "rules.hpp"
#include "template.hpp"
#include "testkit.hpp"

using namespace bx;
using namespace bxtest;

namespace {
std::string layers_text() { return slurp(pdk() + kTech + "/drc/rule_decks/layers_def.drc"); }
std::string lyp_text() { return slurp(pdk() + kTech + "/sg13g2.lyp"); }
std::string json_text() { return slurp(pdk() + kTech + "/drc/rule_decks/sg13g2_tech_default.json"); }
std::string deck_text() { return slurp(pdk() + kTech + "/drc/rule_decks/sg13g2_maximal.drc"); }

void test_rules() {
  Rules r = kit();
  // Values as the kit states them (read, not typed into the model).
  check(r.nm("M1_b") == 180, "M1_b is 180 nm");
  check(r.layer("Metal1").layer == 8 && r.layer("Metal1").datatype == 0, "Metal1 is 8/0");
  check(r.layer("prBoundary").layer == 189 && r.layer("prBoundary").datatype == 4, "prBoundary is 189/4");
  // Derived pitches against a hand calculation from the kit's values:
  // Gat_a 0.13 + 2 Cnt_f 0.11 + Cnt_a 0.16 = 0.51; 0.065 + 0.11 + 0.16 + 0.07 = 0.405;
  // 2 x 0.405 + Act_b 0.21 = 1.02; Cnt_a + 2 Cnt_d = 0.30; + Gat_b = 0.48; V1_a + 2 V1_c = 0.21.
  check(contacted_gate_pitch(r) == 510, "contacted gate pitch 0.51");
  check(gate_to_diff_edge(r) == 405, "gate to diffusion edge 0.405");
  check(diffusion_break_pitch(r) == 1020, "diffusion break pitch 1.02");
  check(gate_pad(r) == 300 && gate_pad_pitch(r) == 480, "gate pad 0.30, pitch 0.48");
  check(gate_contact_m1_pitch(r) == 340, "gate contact Metal1 pitch 0.34");
  check(via1_pad_short(r) == 210 && via1_pad_long(r) == 290, "Via1 pad 0.21 x 0.29");
  // 0.51 - Cnt_a / 2 0.08 - 0.29 / 2 - M1_b 0.18 = 0.105
  check(escape_reach(r) == 105, "Metal2 escape reach of a strip 0.105");
  // Gat_a 0.13 + Gat_b 0.18 = 0.31; a 0.13 and a 0.80 gate: 0.065 + 0.18 + 0.40 = 0.645
  check(uncontacted_gate_pitch(r) == 310, "uncontacted gate pitch 0.31");
  check(uncontacted_gate_pitch(r, 130, 800) == 645, "uncontacted gate pitch of a short and a long gate 0.645");
  // Failures: each names what is wrong.
  throws([] { Rules::load(pdk(), "nokit"); }, "nokit", "a kit that is not there");
  throws([] { Rules::load("", "ihp-sg13g2"); }, "PDK_ROOT", "no PDK_ROOT");
  throws([] { Rules::from_text("{\"drc_rules\": {\"M1_b\": 0.18,", layers_text(), lyp_text(), deck_text()); }, "garbled", "garbled JSON");
  throws([] { Rules::from_text("[1, 2]", layers_text(), lyp_text(), deck_text()); }, "drc_rules", "JSON with no drc_rules");
  Rules part = Rules::from_text("{\"drc_rules\": {\"M1_a\": 0.16, \"M1_b\": \"wide\"}}", layers_text(), lyp_text(), deck_text());
  throws([&] { part.nm("M1_c"); }, "M1_c is missing", "a missing rule");
  throws([&] { part.nm("M1_b"); }, "M1_b is not a number", "a rule that is not a number");
  throws([] { Rules::from_text(json_text(), "metal1_drw = get_polygons(8, 0)\n", lyp_text(), deck_text()); }, "layer", "a missing layer");
  throws([] { Rules::from_text(json_text(), layers_text(), "<name>other</name>", deck_text()); }, "prBoundary", "no prBoundary");
  // M2.c1 from the DRC deck: the kit's 0.05, and a deck without the line fails naming it.
  check(r.nm("M2_c1") == 50, "M2.c1 is 50 nm");
  std::string deck = deck_text();
  auto at = deck.find("output(\"M2.c1\"");
  check(at != std::string::npos, "the kit's deck holds M2.c1");
  std::string cut = deck.substr(0, at) + deck.substr(deck.find('\n', at));
  throws([&] { Rules::from_text(json_text(), layers_text(), lyp_text(), cut); }, "M2.c1", "a deck without M2.c1");
}

Template tmpl_with_rail(const std::string& rail) {
  std::string t = slurp("template/bx336.toml");
  auto p = t.find("width_um = 0.26 }");
  if (p == std::string::npos) throw Error("test: template rail line not found");
  t.replace(p, std::string("width_um = 0.26 }").size(), "width_um = " + rail + " }");
  return parse_template(t);
}

void test_template() {
  Rules r = kit();
  Template t = read_template("template/bx336.toml");
  check_template(t, r);
  check(t.height == 3360 && t.site_w == 480 && t.track_pitch == 420, "template sizes");
  check(t.gate_track == 4, "GatPoly contacts on track 4");
  check(t.n_act_top == 1370 && t.p_act_bot == 1990 && t.n_act_bot == 270 && t.p_act_top == 3090, "Activ bounds");
  // DR-3: the limit is 2 (0.42 - 0.21/2 - 0.18) = 0.27 um.
  check(rail_width_limit(t, r) == 270, "rail limit 0.27");
  Template in = tmpl_with_rail("0.27");
  check_template(in, r);  // just inside passes
  Template past = tmpl_with_rail("0.275");
  throws([&] { check_template(past, r); }, "rail width 275", "a rail just past the Via1-pad limit");
  Template wide = tmpl_with_rail("0.40");
  throws([&] { check_template(wide, r); }, "rail width", "a wide rail (M1_e)");
  throws([] { parse_template("name = \"x\"\n"); }, "missing key", "a template missing keys");
  throws([] { parse_template("name = \n"); }, "garbled", "a garbled template");
}

void test_netlist() {
  const std::string head = ".subckt c A Y VDD VSS\n";
  Netlist n = parse_netlist(head + "XMN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=2\n.ends\n");
  check(n.devices.size() == 1 && n.devices[0].w == 370 && n.devices[0].ng == 2, "w per finger");
  throws([&] { parse_netlist(head + "XM1 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n"); }, "unknown device sg13_hv_nmos", "unknown device");
  throws([&] { parse_netlist(head + "XM1 Y n1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"); }, "floating gate: net n1", "floating gate");
  throws([&] { parse_netlist(head + "XM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nxm1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"); }, "duplicate device name", "duplicate name");
  throws([&] { parse_netlist(".subckt c A A VDD VSS\n.ends\n"); }, "duplicate port", "duplicate port");
  throws([&] { parse_netlist(head + "XM1 Y A VSS VSS sg13_lv_nmos w=1u\n.ends\n"); }, "lacks w, l or ng", "no length");
  throws([&] { parse_netlist(head); }, ".subckt without .ends", "unterminated subckt");
  throws([&] { parse_netlist(head + "R1 A Y 1k\n.ends\n"); }, "unknown element", "a resistor");
  throws([&] { parse_netlist(head + "XM1 Y A VDD VDD sg13_lv_nmos w=1u l=0.13u\n.ends\n"); }, "bulk", "NMOS bulk on VDD");
  // The project's own netlists read.
  for (const char* c : {"bx_inv_x1", "bx_tie_x1", "bx_tap"})
    read_netlist(std::string("cells/") + c + "/" + c + ".spice");
}

void test_geom() {
  // Gap: apart in x only, in both x and y (Euclidean at corners), touching.
  check(gap({0, 0, 100, 100}, {280, 0, 380, 100}) == 180, "gap in x");
  check(std::fabs(gap({0, 0, 100, 100}, {130, 140, 200, 200}) - 50.0) < 1e-9, "gap at a corner 30-40-50");
  check(gap({0, 0, 100, 100}, {100, 0, 200, 100}) == 0, "touching");
  // Either order gives the same gap box.
  Rect a{0, 0, 100, 100}, b{150, 20, 300, 80};
  Rect g1 = gap_box(a, b), g2 = gap_box(b, a);
  check(g1 == g2 && g1 == Rect{100, 20, 150, 80}, "gap box, both orders");
  auto m = merge({{0, 0, 100, 100}, {50, 0, 200, 100}, {0, 0, 10, 10}});
  check(m.size() == 1 && m[0] == Rect{0, 0, 200, 100}, "merge");
  check(std::fabs(static_cast<double>(area({{0, 0, 100, 100}, {50, 50, 150, 150}})) - 17500.0) < 1e-6, "union area");
}

void test_gds() {
  // GDSII real8 (excess 64, base 16): 1e-3 = 16^-2 x 0.256, mantissa 0.256 x 2^56 rounded.
  auto hex = [](const std::string& s) {
    std::ostringstream o;
    for (unsigned char c : s) { o.width(2); o.fill('0'); o << std::hex << static_cast<int>(c); }
    return o.str();
  };
  check(hex(gds_real8(1e-3)) == "3e4189374bc6a7f0", "real8 of 1e-3");
  check(hex(gds_real8(1e-9)) == "3944b82fa09b5a54", "real8 of 1e-9");
  check(hex(gds_real8(1.0)) == "4110000000000000", "real8 of 1");
  check(hex(gds_real8(-2.0)) == "c120000000000000", "real8 of -2");
  check(um_str(480) == "0.48" && um_str(-130) == "-0.13" && um_str(3360) == "3.36" && um_str(0) == "0", "um_str");
}

GenResult gen_cell(const std::string& cell, const SolverLimits& lim, const std::string& prim = "") {
  Rules r = kit();
  Template t = read_template("template/bx336.toml");
  check_template(t, r);
  GenOptions o;
  o.place_limits = o.route_limits = lim;
  o.primitive = prim;
  return generate(o, r, t, read_netlist(cell));
}

void test_solver() {
  SolverLimits tiny;
  tiny.max_deterministic_time = 0;
  tiny.max_conflicts = 0;
  // A hit limit is a failure naming the stage and the model size, never a result.
  throws([&] { gen_cell("tests/cases/gen/ecdl_carry.spice", tiny); }, "only OPTIMAL is accepted", "limit hit in placement");
  throws([&] { gen_cell("tests/cases/gen/ecdl_carry.spice", tiny); }, "variables", "error names the model size");
  // Two runs give byte-equal GDS.
  SolverLimits lim;
  Rules r = kit();
  for (int k = 0; k < 2; ++k) {
    GenResult g = gen_cell("cells/bx_tie_x1/bx_tie_x1.spice", lim);
    write_gds(g.layout, r, "build/gen-test-" + std::to_string(k) + ".gds");
  }
  check(slurp("build/gen-test-0.gds") == slurp("build/gen-test-1.gds"), "byte-equal GDS");
  std::remove("build/gen-test-0.gds");
  std::remove("build/gen-test-1.gds");
}

void test_cases() {
  SolverLimits lim;
  GenResult inv = gen_cell("cells/bx_inv_x1/bx_inv_x1.spice", lim);
  check(inv.placement.sites == 3, "bx_inv_x1 in 3 sites");
  // P and N gates share a column (P/N alignment of one gate net).
  check(inv.placement.fingers.size() == 2 && inv.placement.fingers[0].x == inv.placement.fingers[1].x, "inverter gates aligned");
  GenResult tie = gen_cell("cells/bx_tie_x1/bx_tie_x1.spice", lim);
  check(tie.placement.sites == 4, "bx_tie_x1 in 4 sites");
  // Gates of different nets keep the GatPoly pad pitch (Gat_b) apart.
  i64 dx = std::llabs(tie.placement.fingers[0].x - tie.placement.fingers[1].x);
  check(dx >= 480, "tie gates at least the pad pitch apart");
  GenResult tap = gen_cell("cells/bx_tap/bx_tap.spice", lim, "tap");
  check(tap.layout.width == 960, "bx_tap 2 sites");
  check(tap.layout.layers.count("Activ") && tap.layout.layers.at("Activ").size() == 2, "tap holds an ntap and a ptap");
}
}  // namespace

int main(int argc, char** argv) {
  return run_groups(argc, argv, {{"rules", test_rules}, {"template", test_template}, {"netlist", test_netlist},
                                 {"geom", test_geom}, {"gds", test_gds}, {"solver", test_solver}, {"cases", test_cases}});
}
