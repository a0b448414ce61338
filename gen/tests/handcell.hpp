// A cell drawn by hand for one test case: strips on given tracks, gates with contact places, the
// rails. Shared by the trunk level's and the density count's tests.
#pragma once
#include <string>
#include <vector>
#include "netlist.hpp"
#include "rules.hpp"
#include "solver.hpp"
#include "shapes.hpp"
#include "template.hpp"

namespace bxtest {
using namespace bx;
// A hand cell's netlist: its ports and the supplies, no devices (the cell's terminals stand for them).
inline Netlist ports(const std::string& list) { return parse_netlist(".subckt hand " + list + " VDD VSS\n.ends\n"); }

// The solver limits of the hand cases.
inline SolverLimits limits() {
  SolverLimits lim;
  lim.max_deterministic_time = 20;
  return lim;
}

// A cell drawn for one case: strips on given tracks, gates with contact places, the rails.
struct Hand {
  const Template& t;
  const Rules& r;
  CellLayout c;
  Hand(const Template& tt, const Rules& rr, int sites) : t(tt), r(rr) {
    c.name = "hand";
    c.width = sites * t.site_w;
    c.height = t.height;
  }
  void strip(const std::string& net, i64 x, int lo, int hi) {
    Terminal s{net, {x - 80, t.track_y(lo) - 80, x + 80, t.track_y(hi) + 80}, x, Terminal::Strip};
    s.track_lo = lo;
    s.track_hi = hi;
    c.terminals.push_back(s);
    c.sd_columns.push_back(x);
  }
  void gate(const std::string& net, i64 x, const std::vector<int>& tracks, const std::vector<i64>& jogs) {
    Terminal g{net, {}, x, Terminal::GatePad};
    for (int k : tracks)
      for (i64 dx : jogs) {
        Terminal::PadOption po;
        po.track = k;
        po.dx = dx;
        po.poly = rect_c(x + dx, t.track_y(k), gate_pad(r), gate_pad(r));
        po.cont = rect_c(x + dx, t.track_y(k), 160, 160);
        po.core = rect_c(x + dx, t.track_y(k), 160, 260);
        g.pads.push_back(po);
      }
    c.terminals.push_back(g);
  }
  CellLayout done() {
    frame_shapes(c, t, r, true);
    return c;
  }
};

// A wall at 1.20 um: net w's strip holds Metal1 tracks 1 to `top`. Net a joins strips at 0.30
// and 2.10 um and must pass it; with `second`, so must net b (0.72 to 1.68 um). The NMOS row alone
// is drawn, so track 7 is free beside the empty PMOS row.
inline void add_wall(Hand& h, int top, bool second) {
  h.strip("w", 1200, 1, top);
  h.strip("a", 300, 1, 1);
  h.strip("a", 2100, 1, 1);
  if (second) {
    h.strip("b", 720, 1, 1);
    h.strip("b", 1680, 1, 1);
  }
}
inline CellLayout wall(const Template& t, const Rules& r, int top, bool second) {
  Hand h(t, r, 5);
  add_wall(h, top, second);
  return h.done();
}
}  // namespace bxtest
