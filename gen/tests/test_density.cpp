// Stage 4's density count (architecture §5 stage 4; design review DR-24, DR-26, DR-32): hand
// cases just inside and just past a column's capacity, a supply-only track, a jumper and a
// Metal2 pin charged once, a strip's M1_d rise, the tightest column in both orders, malformed
// charges, and the library cells, which the count must pass at the step they are drawn in.
#include <algorithm>
#include "density.hpp"
#include "generator.hpp"
#include "handcell.hpp"
#include "route.hpp"
#include "testkit.hpp"
#include "trunks.hpp"

using namespace bx;
using namespace bxtest;

namespace {

const DensityColumn& at_x(const DensityCount& d, i64 x) {
  for (const auto& c : d.columns)
    if (c.x == x) return c;
  throw Error("no column at " + std::to_string(x));
}

// One track more than the column holds is refused; a column that just holds is accepted, and the
// trunk level assigns it (its track 7 included, DR-26); Metal2 tracks are credited in step tracks.
void test_capacity() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("");
  const CellLayout fits = wall(t, r, 5, true), over = wall(t, r, 6, true);
  DensityCount a = count_density(n, fits, t, r, Metal2Use::None);
  check(!a.refused, "two nets over tracks 6 and 7: accepted, " + a.reason);
  const auto& ca = at_x(a, 1200);
  check(ca.nets.size() == 2 && ca.metal1 == 2 && ca.slack == 0, "the wall's column: two nets, two free tracks, no slack");
  check(a.columns[a.tightest].x == 1200, "the wall is the tightest column");
  TrunkPlan p = assign_trunks(n, fits, t, r, limits(), {});
  check(p.feasible, "the trunk level assigns the column the count passes, " + p.info.status);
  DensityCount b = count_density(n, over, t, r, Metal2Use::None);
  check(b.refused && b.reason.find("x 1.2 um") != std::string::npos, "two nets over track 7 alone: refused, " + b.reason);
  check(at_x(b, 1200).slack == -1, "one net short at the wall");
  TrunkPlan q = assign_trunks(n, over, t, r, limits(), {});
  check(!q.feasible && q.info.status == "INFEASIBLE", "the trunk level refuses it too, " + q.info.status);
  DensityCount j = count_density(n, over, t, r, Metal2Use::Jumpers);
  check(j.refused, "step jumpers adds no horizontal track: refused");
  DensityCount m = count_density(n, over, t, r, Metal2Use::Tracks);
  check(!m.refused && at_x(m, 1200).metal2 == 5, "step tracks credits Metal2 tracks 2 to 6: accepted, " + m.reason);
}

// A track that a supply strip within a wire pitch holds is no track for a signal net; a signal
// strip's track is its own net's.
void test_supply_track() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("");
  auto with = [&](const std::string& net, i64 dx = 250) {
    Hand h(t, r, 5);
    add_wall(h, 6, false);
    if (!net.empty()) h.strip(net, 1200 + dx, 7, 7);
    return count_density(n, h.done(), t, r, Metal2Use::None);
  };
  // the wire pitch M1_a + M1_b, 0.34 um: a strip that near holds the track at the column
  check(with("VDD", 330).refused, "VDD's strip 0.33 um away holds track 7 at the wall");
  check(!with("VDD", 340).refused, "VDD's strip 0.34 um away leaves track 7 to a");
  check(!with("").refused, "a passes the wall on track 7");
  DensityCount vdd = with("VDD");
  check(vdd.refused && at_x(vdd, 1200).metal1 == 0, "VDD's strip 0.25 um away holds track 7: not counted, " + vdd.reason);
  DensityCount own = with("a");
  check(!own.refused, "a's own strip there leaves track 7 to a, " + own.reason);
  DensityCount other = with("s");
  check(other.refused, "another signal net's strip there: track 7 is not a's");
}

// A jumper's column: its Metal2 and its Via1 end's bar are charged once against the column's
// Metal2 tracks (DR-24).
void test_jumper_once() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("");
  const CellLayout c = wall(t, r, 6, true);
  const DensityCharge full{DensityCharge::Jumper, "j", 1200, 2, 6, 0};
  const DensityCharge part{DensityCharge::Jumper, "j", 1200, 3, 6, 0};
  const DensityCharge barred{DensityCharge::Jumper, "j", 1200, 3, 6, 2};
  check(count_density(n, c, t, r, Metal2Use::Tracks, {full}).refused, "a jumper over tracks 2 to 6 takes the column's Metal2: refused");
  DensityCount p = count_density(n, c, t, r, Metal2Use::Tracks, {part});
  check(!p.refused && at_x(p, 1200).metal2 == 1, "a jumper over tracks 3 to 6 leaves track 2: accepted, " + p.reason);
  DensityCount twice = count_density(n, c, t, r, Metal2Use::Tracks, {part, part});
  check(!twice.refused && at_x(twice, 1200).metal2 == 1, "the same jumper named twice is charged once");
  check(count_density(n, c, t, r, Metal2Use::Tracks, {barred}).refused, "its Via1 end bars track 2: refused");
  const DensityCharge own{DensityCharge::Jumper, "a", 1200, 2, 6, 0};
  check(!count_density(n, c, t, r, Metal2Use::Tracks, {own}).refused, "a's own jumper there serves a: accepted");
}

// A Metal2 pin's two tracks and the tracks its ends bar are charged at its column (DR-32).
void test_pin_column() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("p");
  auto cell = [&](bool third) {
    Hand h(t, r, 5);
    add_wall(h, 6, true);
    h.gate("p", 1920, {3, 4}, {0});
    if (third) {
      h.strip("c", 480, 7, 7);
      h.strip("c", 1920, 7, 7);
    }
    return h.done();
  };
  const DensityCharge pin{DensityCharge::Pin, "p", 1200, 3, 0, 0};
  DensityCount two = count_density(n, cell(false), t, r, Metal2Use::Tracks, {pin});
  check(!two.refused && at_x(two, 1200).metal2 == 1, "p's pin on tracks 3-4 bars 2 and 5: track 6 left, two nets pass, " + two.reason);
  DensityCount three = count_density(n, cell(true), t, r, Metal2Use::Tracks, {pin});
  check(three.refused, "a third net finds no node: refused");
  check(!count_density(n, cell(true), t, r, Metal2Use::Tracks).refused, "without the pin there the three pass");
}

// Pins of step tracks with no Metal2 left on any site line within reach: refused, and the
// reason names the pins.
void test_pins_nowhere() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("a");
  const CellLayout c = wall(t, r, 6, false);
  std::vector<DensityCharge> full;
  for (i64 x = t.m2_x0; x < c.width; x += t.m2_pitch) full.push_back({DensityCharge::Jumper, "j", x, 2, 6, 0});
  DensityCount d = count_density(n, c, t, r, Metal2Use::Tracks, full);
  check(d.refused && !d.pins_fit && d.reason.find("Metal2 pins") != std::string::npos, "a's pin finds no site line: " + d.reason);
  full.pop_back();
  DensityCount e = count_density(n, c, t, r, Metal2Use::Tracks, full);
  check(!e.refused && e.pins_fit, "one site line left within reach: accepted, " + e.reason);
}

// A signal strip boxed in on its track at the next columns on both sides leaves at its column
// and takes its M1_d rise there; open on one side, it need not.
void test_rise() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("");
  auto cell = [&](bool boxed) {
    Hand h(t, r, 6);
    h.strip("w", 1200, 3, 7);
    h.strip("n", 1200, 1, 1);
    h.strip("n", 2640, 1, 1);
    h.strip("q", 960, 1, 1);
    if (boxed) h.strip("q", 1440, 1, 1);
    h.strip("a", 300, 2, 2);
    h.strip("a", 2400, 2, 2);
    return h.done();
  };
  DensityCount open = count_density(n, cell(false), t, r, Metal2Use::None);
  check(!open.refused, "n may run along track 1 to the right: a takes track 2, " + open.reason);
  DensityCount boxed = count_density(n, cell(true), t, r, Metal2Use::None);
  check(boxed.refused && at_x(boxed, 1200).metal1 == 0, "n boxed in rises to track 2: a finds no track, " + boxed.reason);
}

// The tightest column is the one of least slack, found in either order along the cell; of equals
// the leftmost.
void test_tightest() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("");
  auto cell = [&](int left_top, int right_top) {
    Hand h(t, r, 8);
    h.strip("w", 1200, 1, left_top);
    h.strip("v", 2640, 1, right_top);
    h.strip("a", 300, 1, 1);
    h.strip("a", 3600, 1, 1);
    return count_density(n, h.done(), t, r, Metal2Use::None);
  };
  DensityCount right = cell(5, 6), left = cell(6, 5), equal = cell(6, 6);
  check(right.columns[right.tightest].x == 2640 && right.columns[right.tightest].slack == 0, "the right wall is tighter");
  check(left.columns[left.tightest].x == 1200 && left.columns[left.tightest].slack == 0, "the left wall is tighter");
  check(equal.columns[equal.tightest].x == 1200, "equal walls: the leftmost");
}

// Malformed charges and cells fail.
void test_errors() {
  Rules r = kit();
  Template t = bx336(r);
  const Netlist n = ports("");
  const CellLayout c = wall(t, r, 5, false);
  throws([&] { count_density(n, c, t, r, Metal2Use::Tracks, {{DensityCharge::Jumper, "j", 1201, 2, 4, 0}}); }, "off the columns",
         "a charge off the columns");
  throws([&] { count_density(n, c, t, r, Metal2Use::Tracks, {{DensityCharge::Jumper, "j", 1200, 4, 4, 0}}); }, "spans tracks",
         "a jumper of one track");
  throws([&] { count_density(n, c, t, r, Metal2Use::Tracks, {{DensityCharge::Pin, "j", 1200, 7, 0, 0}}); }, "Metal2 pin",
         "a pin past the top track");
  throws([&] { count_density(n, c, t, r, Metal2Use::Tracks, {{DensityCharge::Window, "VDD", 1200, 3, 0, 0}}); }, "no signal net",
         "a charge of a supply");
  Hand h(t, r, 3);
  h.strip("a", 300, 1, 1);
  h.gate("a", 960, {3}, {0});
  CellLayout bare = h.done();
  for (auto& term : bare.terminals)
    if (term.kind == Terminal::GatePad) term.pads.clear();
  throws([&] { count_density(n, bare, t, r, Metal2Use::None); }, "no contact place", "a gate without a contact place");
}

// The library cells pass the count at the step they are drawn in, with their Metal1 pins' access
// windows charged where the trunk level put them.
void test_library() {
  Rules r = kit();
  Template t = bx336(r);
  for (const char* cell : {"bx_inv_x1", "bx_tie_x1", "bx_c2_x1"}) {
    const Netlist n = read_netlist(std::string("cells/") + cell + "/" + cell + ".spice");
    GenResult g = generate(GenOptions{}, r, t, n);
    const CellLayout placed = device_shapes(n, g.placement, t, r);
    Metal2Use step = Metal2Use::None;
    for (const auto& s : route_steps())
      if (s.name == g.step) step = s.metal2;
    DensityCount d = count_density(n, placed, t, r, step);
    check(!d.refused, std::string(cell) + ": passes at step " + g.step + ", " + d.reason);
    TrunkRequest req;
    req.metal2 = step;
    req.diffusion_jumpers = true;
    TrunkPlan p = assign_trunks(n, placed, t, r, limits(), req);
    check(p.feasible, std::string(cell) + ": trunks, " + p.info.status);
    std::vector<DensityCharge> windows;
    for (const auto& [net, nt] : p.nets)
      for (i64 x : nt.access)
        for (const auto& node : nt.nodes)
          if (node.layer == 0 && node.x == x && std::count(t.m1_tracks.begin(), t.m1_tracks.end(), node.track))
            windows.push_back({DensityCharge::Window, net, x, node.track, 0, 0});
    check(!windows.empty() || step == Metal2Use::Tracks, std::string(cell) + ": access windows read off its trunks");
    DensityCount w = count_density(n, placed, t, r, step, windows);
    check(!w.refused, std::string(cell) + ": passes with its access windows charged, " + w.reason);
  }
}
}  // namespace

int main(int argc, char** argv) {
  return run_groups(argc, argv,
                    {{"density_capacity", test_capacity}, {"density_supply_track", test_supply_track},
                     {"density_jumper_once", test_jumper_once}, {"density_pin_column", test_pin_column},
                     {"density_pins_nowhere", test_pins_nowhere}, {"density_rise", test_rise},
                     {"density_tightest", test_tightest}, {"density_errors", test_errors}, {"density_library", test_library}});
}
