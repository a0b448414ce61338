#include "route.hpp"
#include "ortools/sat/cp_model.h"
#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <map>
#include <optional>
#include <set>

namespace bx {
using namespace operations_research::sat;

GridRules grid_rules(const Template& t, const Rules& r) {
  GridRules g;
  const i64 grid = r.nm("grid"), pitch = t.track_pitch;
  const i64 a1 = r.nm("M1_a"), b1 = r.nm("M1_b");
  auto on_grid = [grid](double v) { return static_cast<i64>(std::ceil(v / static_cast<double>(grid) - 1e-9)) * grid; };
  auto fail = [](const std::string& m) { throw Error("grid: " + m); };
  g.node_reach = a1 / 2;
  g.wire_pitch = a1 + b1;
  if (pitch < a1 + b1)
    fail("track pitch " + std::to_string(pitch) + " nm is below M1_a + M1_b = " + std::to_string(a1 + b1) + " nm (M1_b)");
  const i64 pad_short = via1_pad_short(r), pad_long = via1_pad_long(r);
  g.via_reach_v = pad_short / 2;
  g.via_reach_h = pad_long / 2;
  // the track pitch carries each Metal1 feature against a wire on the next track
  auto carries = [&](i64 half_height, const std::string& what) {
    if (pitch - half_height - a1 / 2 < b1)
      fail("track pitch " + std::to_string(pitch) + " nm leaves " + what + " closer than M1_b to a wire on the next track (M1_b)");
  };
  carries(pad_long / 2, "a standing Via1 pad");
  carries(pad_short / 2, "a lying Via1 pad");
  carries(r.nm("Cnt_a") / 2 + r.nm("M1_c1"), "the Metal1 of a GatPoly contact");
  if (pitch - pad_short / 2 - t.rail_w / 2 < b1) fail("a Via1 pad on the track beside a rail is closer than M1_b to it (M1_b)");
  if (pitch - r.nm("V1_a") < r.nm("V1_b")) fail("Via1 on adjacent tracks closer than V1_b (V1_b)");
  // Metal2 on the site lines
  const i64 an = r.nm("Mn_a"), bn = r.nm("Mn_b");
  g.m2_width = std::max(an, r.nm("V1_a") + 2 * r.nm("Mn_c"));
  if (t.m2_pitch - g.m2_width < bn)
    fail("Metal2 pitch " + std::to_string(t.m2_pitch) + " nm is below the Metal2 width and Mn_b (Mn_b)");
  g.m2_endcap = r.nm("V1_a") / 2 + r.nm("M2_c1");
  g.m2_line_sep = 1;
  while (g.m2_line_sep * pitch - 2 * g.m2_endcap < bn) ++g.m2_line_sep;
  const double mn_d = r.um("Mn_d") * 1e6;
  g.m2_min_span = 1;
  while (static_cast<double>(g.m2_min_span * pitch + 2 * g.m2_endcap) * static_cast<double>(g.m2_width) < mn_d) ++g.m2_min_span;
  if (g.m2_min_span > 2) fail("a Metal2 piece must span " + std::to_string(g.m2_min_span) + " tracks for Mn_d; the router models at most two (Mn_d)");
  g.m1_run = on_grid(r.um("M1_d") * 1e6 / static_cast<double>(a1) - static_cast<double>(a1));
  if (static_cast<double>(pitch + a1) * static_cast<double>(a1) < r.um("M1_d") * 1e6)
    fail("a Metal1 wire between two tracks is smaller than M1_d (M1_d)");
  return g;
}

std::vector<RouteStep> route_steps() { return {{"none", 0}, {"two", 2}, {"all", -1}}; }

namespace {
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
  BoolVar v;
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
  std::vector<int> m2col;  // node column of each Metal2 line
  std::vector<std::string> nets;
  std::map<std::string, int> net_id;
  std::vector<char> supply, port;
  std::vector<int> fixed;                  // per node: net of the strip that covers it, or -1
  std::vector<int> fixed_strip;            // per node: the strip's terminal index, or -1
  std::vector<std::vector<int>> cand;      // per node: nets that may own it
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

bool contains(const std::vector<int>& v, int x) { return std::find(v.begin(), v.end(), x) != v.end(); }

// target == OR(list)
void either(CpModelBuilder& m, const BoolVar& target, const std::vector<BoolVar>& list) {
  if (list.empty()) { m.AddEquality(target, 0); return; }
  m.AddBoolOr(list).OnlyEnforceIf(target);
  for (const auto& b : list) m.AddImplication(b, target);
}

// Does this Metal1 shape of net n keep M1_b from every fixed shape of another net, given the
// shapes of the strips in `needs`? A notch it leaves against its own net is filled when the
// net's Metal1 is closed.
bool clear_of_fixed(const Grid& G, const Rect& s, const std::string& net, const Rules& r, Needs& needs) {
  const double sp = static_cast<double>(r.nm("M1_b"));
  needs.clear();
  for (size_t k = 0; k < G.c->terminals.size(); ++k) {
    const auto& T = G.c->terminals[k];
    if (T.kind == Terminal::GatePad || T.net == net) continue;
    const bool across = gap(s, T.m1) >= sp, along = T.m1_along.w() > 0 && gap(s, T.m1_along) >= sp;
    if (!across && !along) return false;
    if (T.m1_along.w() > 0 && across != along) needs.push_back({static_cast<int>(k), along});
  }
  return true;
}

Grid build_grid(const Netlist& nl, const CellLayout& c, const Template& t, const Rules& r) {
  Grid G;
  G.nl = &nl;
  G.c = &c;
  G.t = &t;
  G.gr = grid_rules(t, r);
  G.T = t.track_count;
  const i64 W = c.width;
  const i64 side = G.gr.node_reach + r.nm("M1_b") / 2;
  // columns: diffusion columns, gate columns and their contacts' places, site lines
  std::set<i64> xset;
  for (i64 x : c.sd_columns) xset.insert(x);
  for (const auto& T : c.terminals)
    if (T.kind == Terminal::GatePad) {
      xset.insert(T.x);
      for (const auto& po : T.pads) xset.insert(T.x + po.dx);
    }
  for (i64 x = t.m2_x0; x < W; x += t.m2_pitch) xset.insert(x);
  for (i64 x : xset)
    if (x >= side && x <= W - side) G.xs.push_back(x);
  G.nx = static_cast<int>(G.xs.size());
  auto col_of = [&](i64 x) {
    auto it = std::lower_bound(G.xs.begin(), G.xs.end(), x);
    return (it != G.xs.end() && *it == x) ? static_cast<int>(it - G.xs.begin()) : -1;
  };
  for (i64 x = t.m2_x0; x < W; x += t.m2_pitch) {
    int i = col_of(x);
    if (i < 0 || x - G.gr.m2_width / 2 < r.nm("Mn_b") / 2 || x + G.gr.m2_width / 2 > W - r.nm("Mn_b") / 2) continue;
    G.m2x.push_back(x);
    G.m2col.push_back(i);
  }
  // Nets are those with a terminal: an inner node shared without a contact has none, and so
  // nothing to route; it is neither a port nor a net that joins the rows.
  std::set<std::string> names;
  for (const auto& T : c.terminals) names.insert(T.net);
  for (const auto& p : nl.ports)
    if (!nl.is_supply(p) && !names.count(p)) throw Error("route: port " + p + " touches no device");
  for (const auto& n : names) {
    G.net_id[n] = static_cast<int>(G.nets.size());
    G.nets.push_back(n);
    G.supply.push_back(nl.is_supply(n));
    G.port.push_back(nl.is_port(n) && !nl.is_supply(n));
  }
  const int NN = static_cast<int>(G.nets.size());
  // strips fix their nodes
  G.fixed.assign(G.nodes(), -1);
  G.fixed_strip.assign(G.nodes(), -1);
  G.big.assign(G.nodes(), 0);
  const double m1_d = r.um("M1_d") * 1e6;
  for (size_t k = 0; k < c.terminals.size(); ++k) {
    const auto& T = c.terminals[k];
    if (T.kind != Terminal::Strip) continue;
    int i = col_of(T.x);
    if (i < 0) throw Error("route: the diffusion column at x=" + std::to_string(T.x) + " is off the grid");
    for (int kk = T.track_lo; kk <= T.track_hi; ++kk) {
      int v = G.id(i, kk);
      if (G.fixed[v] >= 0 && G.fixed[v] != G.net_id.at(T.net))
        throw Error("route: node at x=" + std::to_string(T.x) + " held by " + G.nets[G.fixed[v]] + " and " + T.net);
      G.fixed[v] = G.net_id.at(T.net);
      G.fixed_strip[v] = static_cast<int>(k);
      G.big[v] = static_cast<double>(T.m1.w()) * static_cast<double>(T.m1.h()) >= m1_d;
    }
  }
  // each net within its terminals' span and two sites either side
  std::vector<std::pair<i64, i64>> span(NN, {W, 0});
  std::vector<std::vector<int>> supply_cols(NN);
  for (const auto& T : c.terminals) {
    if (T.kind == Terminal::Rail) continue;
    int n = G.net_id.at(T.net);
    span[n].first = std::min(span[n].first, T.x - 2 * t.site_w);
    span[n].second = std::max(span[n].second, T.x + 2 * t.site_w);
    if (T.kind == Terminal::GatePad && G.supply[n]) throw Error("route: a gate on " + T.net + " is not drawn; tie it through a cell");
  }
  // candidates: the nets a node may carry
  G.cand.assign(G.nodes(), {});
  const i64 pitch = G.gr.wire_pitch;
  for (int v = 0; v < G.nodes(); ++v) {
    if (G.fixed[v] >= 0) { G.cand[v] = {G.fixed[v]}; continue; }
    int i = G.col(v), k = G.trk(v);
    // nothing of another net within a wire pitch of a strip's node on this track
    std::set<int> near;
    for (int j = 0; j < G.nx; ++j) {
      if (std::llabs(G.xs[j] - G.xs[i]) >= pitch) continue;
      int f = G.fixed[G.id(j, k)];
      if (f >= 0) near.insert(f);
    }
    if (near.size() > 1) continue;
    for (int n = 0; n < NN; ++n) {
      if (!near.empty() && *near.begin() != n) continue;
      if (G.supply[n]) {
        // supplies drop straight from a strip of theirs to their rail
        bool ok = false;
        for (const auto& T : c.terminals)
          if (T.kind == Terminal::Strip && T.net == G.nets[n] && T.x == G.xs[i])
            ok = ok || (G.nets[n] == "VSS" ? k < T.track_lo : k > T.track_hi);
        if (!ok) continue;
      } else if (G.xs[i] < span[n].first || G.xs[i] > span[n].second) {
        continue;
      }
      Needs needs;
      if (!clear_of_fixed(G, G.square(v), G.nets[n], r, needs)) continue;
      G.cand[v].push_back(n);
      if (!needs.empty()) G.cand_needs[{v, n}] = needs;
    }
  }
  // Via1 and access points on the Metal2 lines
  G.via_ok.assign(G.nodes(), {});
  G.acc_ok.assign(G.nodes(), {});
  for (size_t m = 0; m < G.m2col.size(); ++m)
    for (int k = 1; k < G.T; ++k) {
      int v = G.id(G.m2col[m], k);
      for (int n : G.cand[v]) {
        if (G.supply[n]) continue;
        for (bool standing : {true, false}) {
          if (standing && !G.can_stand(v)) continue;
          const Rect vp = G.via_pad(v, standing, r);
          Needs needs;
          if (vp.x0 < r.nm("M1_b") / 2 || vp.x1 > W - r.nm("M1_b") / 2 || !clear_of_fixed(G, vp, G.nets[n], r, needs)) continue;
          G.via_ok[v].push_back({n, standing, needs});
          if (G.port[n] && contains(t.m1_tracks, k)) G.acc_ok[v].push_back({n, standing, needs});
        }
      }
    }
  // GatPoly contact places on the grid
  for (size_t k = 0; k < c.terminals.size(); ++k) {
    const auto& T = c.terminals[k];
    if (T.kind != Terminal::GatePad) continue;
    G.gate_terms.push_back(static_cast<int>(k));
    std::vector<Grid::Pad> ps;
    int n = G.net_id.at(T.net);
    for (const auto& po : T.pads) {
      int i = col_of(T.x + po.dx);
      if (i < 0) continue;
      int v = G.id(i, po.track);
      if (!G.has(v, n)) continue;
      Needs needs;
      if (!clear_of_fixed(G, po.core, T.net, r, needs)) continue;
      ps.push_back({static_cast<int>(k), v, n, &po, needs});
    }
    if (ps.empty()) throw Error("route: the gate of " + T.net + " at x=" + std::to_string(T.x) + " has no contact place on the grid");
    G.pads.push_back(ps);
  }
  // the gap: NMOS strips below kc + 1, PMOS strips above kc
  G.kc = t.gate_track - 1;
  G.gap_cut = G.kc >= 1 && G.kc + 1 < G.T;
  const i64 mid = (t.n_act_top + t.p_act_bot) / 2;
  std::map<int, int> rows;
  for (const auto& T : c.terminals) {
    if (T.kind != Terminal::Strip) continue;
    bool upper = T.m1.y0 > mid;
    if (upper ? T.track_lo <= G.kc : T.track_hi > G.kc) G.gap_cut = false;
    int n = G.net_id.at(T.net);
    if (!G.supply[n]) rows[n] |= upper ? 2 : 1;
  }
  for (auto& [n, m] : rows)
    if (m == 3) G.crossing.push_back(n);
  return G;
}

// Metal1 lanes across the gap for distinct nets: an upper bound. A place is possible where some
// crossing net may own both gap nodes and every other gate has a contact place that leaves it a
// wire pitch; lanes are then counted greedily a wire pitch apart.
int lane_bound(const Grid& G) {
  std::vector<i64> spots;
  for (int i = 0; i < G.nx; ++i) {
    int lo = G.id(i, G.kc), hi = G.id(i, G.kc + 1);
    bool possible = false;
    for (int n : G.crossing) {
      if (!G.has(lo, n) || !G.has(hi, n)) continue;
      bool clear = true;
      for (const auto& ps : G.pads) {
        if (ps.front().net == n) continue;
        bool some = false;
        for (const auto& p : ps) {
          int k = G.trk(p.node);
          some = some || (k != G.kc && k != G.kc + 1) || std::llabs(G.xs[G.col(p.node)] - G.xs[i]) >= G.gr.wire_pitch;
        }
        clear = clear && some;
      }
      possible = possible || clear;
    }
    if (possible) spots.push_back(G.xs[i]);
  }
  int count = 0;
  i64 last = 0;
  for (i64 x : spots)
    if (count == 0 || x - last >= G.gr.wire_pitch) { ++count; last = x; }
  return count;
}

// Does every piece of this Metal1 hold `least` in area? Pieces that touch are one.
bool pieces_hold(const std::vector<Rect>& rs, double least) {
  auto pieces = merge(rs);
  std::vector<int> comp(pieces.size());
  for (size_t i = 0; i < pieces.size(); ++i) comp[i] = static_cast<int>(i);
  std::function<int(int)> find = [&](int i) { return comp[i] == i ? i : comp[i] = find(comp[i]); };
  for (size_t i = 0; i < pieces.size(); ++i)
    for (size_t j = i + 1; j < pieces.size(); ++j)
      if (gap(pieces[i], pieces[j]) == 0) comp[find(static_cast<int>(i))] = find(static_cast<int>(j));
  std::map<int, long double> areas;
  for (size_t i = 0; i < pieces.size(); ++i) areas[find(static_cast<int>(i))] += static_cast<long double>(pieces[i].w()) * pieces[i].h();
  for (const auto& [k, a] : areas)
    if (a < least) return false;
  return true;
}

struct HEdge { int a, b; std::map<int, BoolVar> use; };
struct VEdge { int a, b; int n; BoolVar u; bool fixed; };  // b = -1 - net: the rail of that net

// The satisfaction model has no objective, so a solution may carry wires nothing needs: a
// wire that dangles, or one that only closes a loop. They are taken out while the net stays
// one tree and every piece of its Metal1 keeps M1_d. Taking metal away breaks no spacing; a
// notch it opens between two wires of one net is filled by the closing that follows.
void prune(const Grid& G, const std::vector<HEdge>& hedges, const std::vector<VEdge>& vedges,
           std::vector<int>& node_net, std::vector<int>& hnet, std::vector<char>& vuse, const std::vector<char>& keep,
           const std::vector<int>& pad_sel, const std::vector<std::vector<int>>& via_net,
           const std::vector<std::vector<int>>& m2_net, i64 loop_edge, const std::function<bool(int)>& area_ok) {
  const int NV = G.nodes(), T = G.T, NL = static_cast<int>(via_net.size());
  std::vector<std::vector<int>> h_at(NV), v_at(NV);
  for (size_t e = 0; e < hedges.size(); ++e) {
    h_at[hedges[e].a].push_back(static_cast<int>(e));
    h_at[hedges[e].b].push_back(static_cast<int>(e));
  }
  for (size_t i = 0; i < vedges.size(); ++i) {
    v_at[vedges[i].a].push_back(static_cast<int>(i));
    if (vedges[i].b >= 0) v_at[vedges[i].b].push_back(static_cast<int>(i));
  }
  auto connected = [&](int n) {
    const int m2 = 1000000, gate = 2000000, rail = 3000000;
    std::map<int, std::vector<int>> adj;
    std::set<int> need;
    auto link = [&](int a, int b) { adj[a].push_back(b); adj[b].push_back(a); };
    for (int v = 0; v < NV; ++v) if (node_net[v] == n) need.insert(v);
    for (size_t e = 0; e < hedges.size(); ++e) if (hnet[e] == n) link(hedges[e].a, hedges[e].b);
    for (size_t i = 0; i < vedges.size(); ++i)
      if (vuse[i] && vedges[i].n == n) link(vedges[i].a, vedges[i].b >= 0 ? vedges[i].b : rail);
    for (size_t g = 0; g < G.pads.size(); ++g) {
      const auto& P = G.pads[g][pad_sel[g]];
      if (P.net != n) continue;
      need.insert(gate + static_cast<int>(g));
      link(gate + static_cast<int>(g), P.node);
    }
    for (int l = 0; l < NL; ++l)
      for (int k = 1; k < T; ++k) {
        if (m2_net[l][k] != n) continue;
        need.insert(m2 + l * T + k);
        if (k + 1 < T && m2_net[l][k + 1] == n) link(m2 + l * T + k, m2 + l * T + k + 1);
        if (via_net[l][k] == n) link(G.id(G.m2col[l], k), m2 + l * T + k);
      }
    if (need.empty()) return true;
    int root = G.supply[n] ? rail : *need.begin();
    std::set<int> seen = {root};
    std::vector<int> todo = {root};
    while (!todo.empty()) {
      int a = todo.back();
      todo.pop_back();
      for (int b : adj[a]) if (seen.insert(b).second) todo.push_back(b);
    }
    for (int v : need) if (!seen.count(v)) return false;
    return true;
  };
  for (bool changed = true; changed;) {
    changed = false;
    // dangling wires
    for (int v = 0; v < NV; ++v) {
      int n = node_net[v];
      if (n < 0 || keep[v]) continue;
      std::vector<int> hs, vs;
      for (int e : h_at[v]) if (hnet[e] == n) hs.push_back(e);
      for (int i : v_at[v]) if (vuse[i] && vedges[i].n == n) vs.push_back(i);
      if (hs.size() + vs.size() > 1) continue;
      node_net[v] = -1;
      for (int e : hs) hnet[e] = -1;
      for (int i : vs) vuse[i] = 0;
      if (area_ok(n)) { changed = true; continue; }
      node_net[v] = n;
      for (int e : hs) hnet[e] = n;
      for (int i : vs) vuse[i] = 1;
    }
    if (changed) continue;
    // wires that only close a loop
    for (size_t e = 0; e < hedges.size() && !changed; ++e) {
      int n = hnet[e];
      if (n < 0 || G.xs[G.col(hedges[e].b)] - G.xs[G.col(hedges[e].a)] < loop_edge) continue;
      hnet[e] = -1;
      if (connected(n) && area_ok(n)) changed = true;
      else hnet[e] = n;
    }
    for (size_t i = 0; i < vedges.size() && !changed; ++i) {
      if (!vuse[i] || vedges[i].fixed) continue;
      vuse[i] = 0;
      if (connected(vedges[i].n) && area_ok(vedges[i].n)) changed = true;
      else vuse[i] = 1;
    }
  }
}
}  // namespace

std::vector<std::string> crossing_pairs(const CellLayout& c, const Netlist& n, const Template& t) {
  // strips by row: 0 the NMOS row (below the gap), 1 the PMOS row
  const i64 mid = (t.n_act_top + t.p_act_bot) / 2;
  std::map<std::string, std::array<std::set<i64>, 2>> at;
  for (const auto& T : c.terminals) {
    if (T.kind != Terminal::Strip || n.is_supply(T.net)) continue;
    const int row = T.m1.y0 > mid ? 1 : 0;
    if (row == 0 ? T.track_lo == 1 : T.track_hi == t.track_count - 1) at[T.net][row].insert(T.x);
  }
  std::set<std::pair<std::string, std::string>> pairs;
  auto add = [&](const std::string& a, const std::string& b) { pairs.insert({std::min(a, b), std::max(a, b)}); };
  for (const auto& [a, sa] : at)
    for (const auto& [b, sb] : at) {
      if (a == b) continue;
      for (int row = 0; row < 2; ++row) {
        // b inside the arc of a over this row, and b outside it too
        if (sa[row].size() < 2) continue;
        const i64 lo = *sa[row].begin(), hi = *sa[row].rbegin();
        bool in = false, out = !sb[1 - row].empty();
        for (i64 x : sb[row]) (x > lo && x < hi ? in : out) = true;
        if (in && out) add(a, b);
      }
      // b on both sides of a parting of a: from its strip p in the NMOS row to q in the PMOS row
      for (i64 p : sa[0])
        for (i64 q : sa[1]) {
          const bool left = (!sb[0].empty() && *sb[0].begin() < p) || (!sb[1].empty() && *sb[1].begin() < q);
          const bool right = (!sb[0].empty() && *sb[0].rbegin() > p) || (!sb[1].empty() && *sb[1].rbegin() > q);
          if (left && right) add(a, b);
        }
    }
  std::vector<std::string> out;
  for (const auto& [a, b] : pairs) out.push_back(a + "/" + b);
  return out;
}

int pieces_per_line(const GridRules& g, int tracks) {
  const int piece = g.m2_min_span + 1, gap = g.m2_line_sep - 1;
  return tracks < piece ? 0 : (tracks + gap) / (piece + gap);
}

namespace {
// Least number of further nets that meet every edge not yet met, or budget + 1 when more are
// needed: branch on a net of most edges, taken or all its neighbours taken.
int cover_from(const std::vector<std::pair<int, int>>& edges, std::vector<char>& taken, int budget) {
  std::map<int, std::vector<int>> nb;
  for (const auto& [a, b] : edges)
    if (!taken[a] && !taken[b]) { nb[a].push_back(b); nb[b].push_back(a); }
  if (nb.empty()) return 0;
  if (budget <= 0) return 1;
  int v = nb.begin()->first;
  for (const auto& [u, n] : nb) if (n.size() > nb[v].size()) v = u;
  taken[v] = 1;
  int best = 1 + cover_from(edges, taken, budget - 1);
  taken[v] = 0;
  const std::vector<int>& around = nb[v];
  if (static_cast<int>(around.size()) < best && static_cast<int>(around.size()) <= budget) {
    for (int u : around) taken[u] = 1;
    best = std::min(best, static_cast<int>(around.size()) + cover_from(edges, taken, budget - static_cast<int>(around.size())));
    for (int u : around) taken[u] = 0;
  }
  return std::min(best, budget + 1);
}
}  // namespace

int least_cover(const std::vector<std::string>& pairs) {
  std::map<std::string, int> id;
  std::vector<std::pair<int, int>> edges;
  for (const auto& p : pairs) {
    const size_t k = p.find('/');
    if (k == std::string::npos || k == 0 || k + 1 == p.size() || p.find('/', k + 1) != std::string::npos)
      throw Error("route: crossing pair '" + p + "' is not two nets joined by /");
    const std::string a = p.substr(0, k), b = p.substr(k + 1);
    if (a == b) throw Error("route: crossing pair '" + p + "' names one net twice");
    for (const auto* n : {&a, &b}) id.emplace(*n, static_cast<int>(id.size()));
    edges.push_back({id.at(a), id.at(b)});
  }
  std::vector<char> taken(id.size(), 0);
  return cover_from(edges, taken, static_cast<int>(edges.size()));
}

namespace {
GapCount count_gap(const Grid& G, int m2_lines) {
  GapCount gc;
  const auto pairs = crossing_pairs(*G.c, *G.nl, *G.t);
  gc.crossings = static_cast<int>(pairs.size());
  gc.cover = least_cover(pairs);
  gc.demand = G.gap_cut ? static_cast<int>(G.crossing.size()) : 0;
  gc.lanes = G.gap_cut ? lane_bound(G) : 0;
  int lines = static_cast<int>(G.m2col.size());
  gc.m2_lines = m2_lines < 0 ? lines : std::min(m2_lines, lines);
  gc.m2_nets = gc.m2_lines * pieces_per_line(G.gr, G.T - 1);
  return gc;
}
}  // namespace

GapCount gap_count(const Netlist& n, const CellLayout& c, const Template& t, const Rules& r, int m2_lines) {
  return count_gap(build_grid(n, c, t, r), m2_lines);
}

RouteResult route(const Netlist& nl, CellLayout& c, const Template& t, const Rules& r, const SolverLimits& lim,
                  const RouteStep& step) {
  RouteResult res;
  res.info.stage = "route";
  Grid G = build_grid(nl, c, t, r);
  const int NN = static_cast<int>(G.nets.size()), NV = G.nodes(), T = G.T;
  const int lines_all = static_cast<int>(G.m2col.size());
  res.count = count_gap(G, step.m2_lines);
  const int lines = res.count.m2_lines;
  if (res.count.refuted()) {
    res.refuted = true;
    res.info.status = "REFUTED_BY_COUNT";
    return res;
  }
  const GridRules& gr = G.gr;

  CpModelBuilder m;
  const BoolVar one = m.TrueVar();
  // per net: its tree and its access points hold (assumed true; a core names the failing nets)
  std::vector<BoolVar> act(NN);
  for (int n = 0; n < NN; ++n) act[n] = m.NewBoolVar();
  // node ownership
  std::vector<std::vector<Own>> own(NV);
  std::vector<BoolVar> decide;
  for (int v = 0; v < NV; ++v)
    for (int n : G.cand[v]) {
      if (G.fixed[v] == n) { own[v].push_back({n, one, true}); continue; }
      BoolVar b = m.NewBoolVar();
      own[v].push_back({n, b, false});
      decide.push_back(b);
    }
  auto own_of = [&](int v, int n) -> std::optional<BoolVar> {
    for (const auto& o : own[v]) if (o.net == n) return o.v;
    return std::nullopt;
  };
  auto occ = [&](int v) {
    LinearExpr e;
    for (const auto& o : own[v]) e += o.v;
    return e;
  };
  for (int v = 0; v < NV; ++v) {
    if (G.fixed[v] >= 0 || own[v].size() < 2) continue;
    std::vector<BoolVar> bs;
    for (const auto& o : own[v]) bs.push_back(o.v);
    m.AddAtMostOne(bs);
  }

  // strip shapes: endcaps across the track (false) or along it
  std::map<int, BoolVar> along;
  for (size_t k = 0; k < c.terminals.size(); ++k)
    if (c.terminals[k].m1_along.w() > 0) along[static_cast<int>(k)] = m.NewBoolVar();
  auto hold = [&](const BoolVar& lit, const Needs& needs) {
    for (const auto& q : needs) m.AddImplication(lit, q.along ? along.at(q.strip) : along.at(q.strip).Not());
  };
  for (const auto& [key, needs] : G.cand_needs)
    if (auto o = own_of(key.first, key.second)) hold(*o, needs);
  // strips of two nets keep M1_b in the shapes they take
  for (size_t a = 0; a < c.terminals.size(); ++a)
    for (size_t b = a + 1; b < c.terminals.size(); ++b) {
      const auto &A = c.terminals[a], &B = c.terminals[b];
      const int ia = static_cast<int>(a), ib = static_cast<int>(b);
      if (A.kind == Terminal::GatePad || B.kind == Terminal::GatePad || A.net == B.net) continue;
      if (!along.count(ia) && !along.count(ib)) continue;
      bool some = false;
      for (bool sa : {false, true})
        for (bool sb : {false, true}) {
          if ((sa && !along.count(ia)) || (sb && !along.count(ib))) continue;
          if (gap(sa ? A.m1_along : A.m1, sb ? B.m1_along : B.m1) >= static_cast<double>(r.nm("M1_b"))) {
            some = true;
            continue;
          }
          std::vector<BoolVar> other;
          if (along.count(ia)) other.push_back(sa ? along.at(ia).Not() : along.at(ia));
          if (along.count(ib)) other.push_back(sb ? along.at(ib).Not() : along.at(ib));
          m.AddBoolOr(other);
        }
      if (!some) throw Error("route: strips of " + A.net + " and " + B.net + " closer than M1_b");
    }

  // Metal1 along the tracks: an edge between neighbouring columns per net
  std::vector<HEdge> hedges;
  std::map<std::pair<int, int>, int> hedge_at;  // (a, b) -> index
  for (int k = 1; k < T; ++k)
    for (int i = 0; i + 1 < G.nx; ++i) {
      int a = G.id(i, k), b = G.id(i + 1, k);
      HEdge e{a, b, {}};
      const bool short_edge = G.xs[i + 1] - G.xs[i] < gr.wire_pitch;
      for (const auto& oa : own[a]) {
        auto ob = own_of(b, oa.net);
        if (!ob) continue;
        BoolVar u = m.NewBoolVar();
        m.AddImplication(u, oa.v);
        m.AddImplication(u, *ob);
        // two nodes of one net closer than a wire pitch are joined, or they would leave a notch
        if (short_edge) m.AddBoolOr({oa.v.Not(), ob->Not(), u});
        e.use[oa.net] = u;
      }
      hedge_at[{a, b}] = static_cast<int>(hedges.size());
      hedges.push_back(e);
    }
  // Metal2 runs only across the tracks, so a net with terminals on both sides of a line between
  // two columns crosses it on some track in Metal1 (a gate counts on a side when every place of
  // its contact is there)
  {
    std::vector<std::vector<std::pair<i64, i64>>> ends(NN);  // per net: terminals' x extent
    for (const auto& T2 : c.terminals) {
      if (T2.kind == Terminal::Rail) continue;
      int n = G.net_id.at(T2.net);
      if (G.supply[n]) continue;
      if (T2.kind == Terminal::Strip) { ends[n].push_back({T2.x, T2.x}); continue; }
      i64 lo = T2.x, hi = T2.x;
      for (const auto& po : T2.pads) { lo = std::min(lo, T2.x + po.dx); hi = std::max(hi, T2.x + po.dx); }
      ends[n].push_back({lo, hi});
    }
    for (int i = 0; i + 1 < G.nx; ++i) {
      const i64 line = (G.xs[i] + G.xs[i + 1]) / 2;
      for (int n = 0; n < NN; ++n) {
        bool left = false, right = false;
        for (const auto& [lo, hi] : ends[n]) { left = left || hi < line; right = right || lo > line; }
        if (!left || !right) continue;
        std::vector<BoolVar> across;
        for (int k = 1; k < T; ++k) {
          const auto& e = hedges[hedge_at.at({G.id(i, k), G.id(i + 1, k)})];
          auto it = e.use.find(n);
          if (it != e.use.end()) across.push_back(it->second);
        }
        m.AddBoolOr(across).OnlyEnforceIf(act[n]);
      }
    }
  }
  // every edge between two nodes of a track, for one net: false if some edge lacks that net
  auto run_between = [&](int a, int b, int n, std::vector<BoolVar>& out) {
    int i0 = std::min(G.col(a), G.col(b)), i1 = std::max(G.col(a), G.col(b)), k = G.trk(a);
    for (int i = i0; i < i1; ++i) {
      const auto& e = hedges[hedge_at.at({G.id(i, k), G.id(i + 1, k)})];
      auto it = e.use.find(n);
      if (it == e.use.end()) return false;
      out.push_back(it->second);
    }
    return true;
  };
  // wire rule on a track: nodes closer than `reach` are of one net and joined, when `when` holds
  auto wire_rule = [&](int a, int b, const std::vector<std::pair<int, BoolVar>>& feature) {
    // feature: per net, the literal that widens node a (empty: a plain node)
    for (const auto& oa : own[a]) {
      BoolVar lit = oa.v;
      if (!feature.empty()) {
        bool found = false;
        for (const auto& [n, f] : feature) if (n == oa.net) { lit = f; found = true; }
        if (!found) continue;
      }
      // another net at b
      LinearExpr other = occ(b);
      if (auto ob = own_of(b, oa.net)) other -= *ob;
      m.AddLessOrEqual(LinearExpr(lit) + other, 1);
      // the same net at b: every edge between drawn
      auto ob = own_of(b, oa.net);
      if (!ob) continue;
      std::vector<BoolVar> run;
      if (!run_between(a, b, oa.net, run)) {
        m.AddBoolOr({lit.Not(), ob->Not()});
        continue;
      }
      for (const auto& u : run) m.AddBoolOr({lit.Not(), ob->Not(), u});
    }
  };
  for (int k = 1; k < T; ++k)
    for (int i = 0; i < G.nx; ++i)
      for (int j = i + 1; j < G.nx && G.xs[j] - G.xs[i] < gr.wire_pitch; ++j) {
        int a = G.id(i, k), b = G.id(j, k);
        if (own[a].empty() || own[b].empty()) continue;
        if (G.fixed[a] >= 0 && G.fixed[b] >= 0) {
          if (G.fixed[a] != G.fixed[b]) throw Error("route: strips of " + G.nets[G.fixed[a]] + " and " + G.nets[G.fixed[b]] + " closer than M1_b");
          continue;
        }
        wire_rule(a, b, {});
      }

  // Metal1 across the tracks, and down to the rails
  std::vector<VEdge> vedges;
  for (int k = 1; k + 1 < T; ++k)
    for (int i = 0; i < G.nx; ++i) {
      int a = G.id(i, k), b = G.id(i, k + 1);
      for (const auto& oa : own[a]) {
        auto ob = own_of(b, oa.net);
        if (!ob) continue;
        if (G.fixed_strip[a] >= 0 && G.fixed_strip[a] == G.fixed_strip[b]) {
          vedges.push_back({a, b, oa.net, one, true});
          continue;
        }
        BoolVar u = m.NewBoolVar();
        m.AddImplication(u, oa.v);
        m.AddImplication(u, *ob);
        vedges.push_back({a, b, oa.net, u, false});
      }
    }
  for (int n = 0; n < NN; ++n) {
    if (!G.supply[n]) continue;
    int k = G.nets[n] == "VSS" ? 1 : T - 1;
    for (int i = 0; i < G.nx; ++i) {
      int a = G.id(i, k);
      auto oa = own_of(a, n);
      if (!oa) continue;
      BoolVar u = m.NewBoolVar();
      m.AddImplication(u, *oa);
      vedges.push_back({a, -1 - n, n, u, false});
    }
  }

  // GatPoly contacts: one place per gate
  std::vector<std::vector<BoolVar>> pc(G.pads.size());
  for (size_t g = 0; g < G.pads.size(); ++g) {
    for (const auto& p : G.pads[g]) {
      BoolVar b = m.NewBoolVar();
      m.AddImplication(b, *own_of(p.node, p.net));
      hold(b, p.needs);
      pc[g].push_back(b);
    }
    m.AddExactlyOne(pc[g]);
  }
  const double gat_b = static_cast<double>(gate_space(r)), m1_b = static_cast<double>(r.nm("M1_b"));
  auto poly_of = [](const Terminal::PadOption& po) {
    std::vector<Rect> v = po.reach;
    v.push_back(po.poly);
    return v;
  };
  for (size_t g = 0; g < G.pads.size(); ++g)
    for (size_t h = g + 1; h < G.pads.size(); ++h)
      for (size_t a = 0; a < G.pads[g].size(); ++a)
        for (size_t b = 0; b < G.pads[h].size(); ++b) {
          const auto &P = G.pads[g][a], &Q = G.pads[h][b];
          bool clash = false;
          for (const auto& s : poly_of(*P.po))
            for (const auto& q : poly_of(*Q.po)) {
              double d = gap(s, q);
              bool overlap = s.x0 < q.x1 && q.x0 < s.x1 && s.y0 < q.y1 && q.y0 < s.y1;
              if (d < gat_b && !(overlap && P.net == Q.net)) clash = true;
            }
          // Metal1 of contacts on neighbouring tracks (a pitch apart, the endcaps reach across)
          if (G.trk(P.node) != G.trk(Q.node) && gap(P.po->core, Q.po->core) < m1_b) clash = true;
          if (clash) m.AddBoolOr({pc[g][a].Not(), pc[h][b].Not()});
        }

  // Metal2 on the site lines, Via1 between, access points for the ports
  const int NL = lines > 0 ? lines_all : 0;
  std::vector<std::vector<std::vector<Own>>> own2(NL, std::vector<std::vector<Own>>(T));
  std::vector<std::vector<std::map<int, BoolVar>>> via(NL, std::vector<std::map<int, BoolVar>>(T));
  // a Via1 or an access point in one orientation, on a Metal1 node
  struct Landing { int net, node, line; bool standing, access; BoolVar v; };
  std::vector<Landing> landings;
  std::vector<std::vector<std::map<int, BoolVar>>> e2(NL, std::vector<std::map<int, BoolVar>>(T));  // (k, k + 1)
  std::vector<BoolVar> line_used(lines_all);
  for (int l = 0; l < lines_all; ++l) line_used[l] = l < NL ? m.NewBoolVar() : m.FalseVar();
  for (int l = 0; l < NL; ++l) {
    int i = G.m2col[l];
    std::vector<BoolVar> all;
    for (int k = 1; k < T; ++k) {
      int v = G.id(i, k);
      for (int n : G.cand[v]) {
        if (G.supply[n]) continue;
        BoolVar b = m.NewBoolVar();
        own2[l][k].push_back({n, b, false});
        all.push_back(b);
        std::vector<BoolVar> ways;
        for (const auto& d : G.via_ok[v]) {
          if (d.net != n) continue;
          BoolVar w = m.NewBoolVar();
          hold(w, d.needs);
          landings.push_back({n, v, l, d.standing, false, w});
          ways.push_back(w);
        }
        if (ways.empty()) continue;
        BoolVar vb = m.NewBoolVar();
        either(m, vb, ways);
        m.AddAtMostOne(ways);
        m.AddImplication(vb, b);
        m.AddImplication(vb, *own_of(v, n));
        via[l][k][n] = vb;
      }
      if (own2[l][k].size() > 1) {
        std::vector<BoolVar> bs;
        for (const auto& o : own2[l][k]) bs.push_back(o.v);
        m.AddAtMostOne(bs);
      }
    }
    either(m, line_used[l], all);
    if (all.empty()) continue;
    auto o2 = [&](int k, int n) -> std::optional<BoolVar> {
      if (k < 1 || k >= T) return std::nullopt;
      for (const auto& o : own2[l][k]) if (o.net == n) return o.v;
      return std::nullopt;
    };
    auto occ2 = [&](int k) {
      LinearExpr e;
      if (k >= 1 && k < T) for (const auto& o : own2[l][k]) e += o.v;
      return e;
    };
    for (int k = 1; k + 1 < T; ++k)
      for (const auto& o : own2[l][k]) {
        auto up = o2(k + 1, o.net);
        if (!up) continue;
        BoolVar b = m.NewBoolVar();
        m.AddBoolAnd({o.v, *up}).OnlyEnforceIf(b);
        m.AddBoolOr({o.v.Not(), up->Not(), b});
        e2[l][k][o.net] = b;
      }
    auto edge2 = [&](int k, int n) -> std::optional<BoolVar> {
      if (k < 1 || k + 1 >= T) return std::nullopt;
      auto it = e2[l][k].find(n);
      if (it == e2[l][k].end()) return std::nullopt;
      return it->second;
    };
    for (int k = 1; k < T; ++k)
      for (const auto& o : own2[l][k]) {
        // two nets on one line keep their ends Mn_b apart
        for (int d = 1; d < gr.m2_line_sep; ++d) {
          LinearExpr other = occ2(k + d);
          if (auto same = o2(k + d, o.net)) other -= *same;
          if (k + d < T) m.AddLessOrEqual(LinearExpr(o.v) + other, 1);
        }
        auto below = edge2(k - 1, o.net), above = edge2(k, o.net);
        // no lone node, and each end carries a Via1
        std::vector<BoolVar> ends = {o.v.Not()};
        if (below) ends.push_back(*below);
        if (above) ends.push_back(*above);
        m.AddBoolOr(ends);
        auto vit = via[l][k].find(o.net);
        for (const auto& side : {below, above}) {
          std::vector<BoolVar> cl = {o.v.Not()};
          if (side) cl.push_back(*side);
          if (vit != via[l][k].end()) cl.push_back(vit->second);
          m.AddBoolOr(cl);
        }
        // a piece spans m2_min_span tracks (Mn_d)
        if (gr.m2_min_span == 2 && above) {
          std::vector<BoolVar> cl = {above->Not()};
          if (below) cl.push_back(*below);
          if (auto further = edge2(k + 1, o.net)) cl.push_back(*further);
          m.AddBoolOr(cl);
        }
      }
    // no Via1 on neighbouring tracks of one line: their Metal1 pads would leave a notch
    for (int k = 1; k + 1 < T; ++k) {
      LinearExpr pair;
      for (auto& [n, b] : via[l][k]) pair += b;
      for (auto& [n, b] : via[l][k + 1]) pair += b;
      m.AddLessOrEqual(pair, 1);
    }
  }
  if (NL > 0 && lines < lines_all) {
    LinearExpr used;
    for (int l = 0; l < NL; ++l) used += line_used[l];
    m.AddLessOrEqual(used, lines);
  }
  // access points: room for a Via1 on a pin track of a Metal2 line without in-cell Metal2
  struct Acc { int net, node, line; BoolVar v; };
  std::vector<Acc> accs;
  for (int l = 0; l < lines_all; ++l)
    for (int k = 1; k < T; ++k) {
      int a = G.id(G.m2col[l], k);
      std::map<int, std::vector<BoolVar>> ways;
      for (const auto& d : G.acc_ok[a]) {
        BoolVar w = m.NewBoolVar();
        hold(w, d.needs);
        landings.push_back({d.net, a, l, d.standing, true, w});
        ways[d.net].push_back(w);
      }
      for (auto& [n, ws] : ways) {
        BoolVar b = m.NewBoolVar();
        either(m, b, ws);
        m.AddAtMostOne(ws);
        m.AddImplication(b, *own_of(a, n));
        m.AddImplication(b, line_used[l].Not());
        accs.push_back({n, a, l, b});
      }
    }
  // a landing widens its node along the track, and keeps M1_b from contacts and other landings on
  // the neighbouring tracks, where the track pitch alone does not carry it
  for (size_t i = 0; i < landings.size(); ++i) {
    const auto& L = landings[i];
    const int k = G.trk(L.node);
    const i64 reach = G.via_reach(L.standing) + gr.node_reach + r.nm("M1_b");
    for (int j = 0; j < G.nx; ++j) {
      i64 d = std::llabs(G.xs[j] - G.xs[G.col(L.node)]);
      if (j == G.col(L.node) || d < gr.wire_pitch || d >= reach) continue;
      int b = G.id(j, k);
      if (!own[b].empty()) wire_rule(L.node, b, {{L.net, L.v}});
    }
    const Rect pad = G.via_pad(L.node, L.standing, r);
    for (size_t g = 0; g < G.pads.size(); ++g)
      for (size_t q = 0; q < G.pads[g].size(); ++q) {
        const auto& P = G.pads[g][q];
        if (std::abs(G.trk(P.node) - k) == 1 && gap(P.po->core, pad) < m1_b) m.AddBoolOr({L.v.Not(), pc[g][q].Not()});
      }
    for (size_t j = i + 1; j < landings.size(); ++j) {
      const auto& M = landings[j];
      if (std::abs(G.trk(M.node) - k) != 1 || M.node == L.node) continue;
      const Rect other = G.via_pad(M.node, M.standing, r);
      bool joined = M.net == L.net && G.col(M.node) == G.col(L.node);
      if (!joined && gap(pad, other) < m1_b) m.AddBoolOr({L.v.Not(), M.v.Not()});
    }
  }
  // M1_d: the piece under a Via1 holds at least its pad, the run of its track through it, and the
  // strips and GatPoly contacts on that run; a wire across the tracks holds M1_d by itself
  std::map<std::pair<int, int>, std::vector<BoolVar>> across_at;  // (node, net): wires across the tracks
  for (const auto& e : vedges) {
    across_at[{e.a, e.n}].push_back(e.u);
    if (e.b >= 0) across_at[{e.b, e.n}].push_back(e.u);
  }
  const double m1_d = r.um("M1_d") * 1e6;
  for (int l = 0; l < NL; ++l)
    for (int k = 1; k < T; ++k)
      for (auto& [n, b] : via[l][k]) {
        const int i = G.m2col[l], a0 = G.id(i, k);
        if (G.big[a0]) continue;
        const i64 y = t.track_y(k), h = gr.node_reach;
        std::vector<Rect> pads;
        for (const auto& d : G.via_ok[a0])
          if (d.net == n) pads.push_back(G.via_pad(a0, d.standing, r));
        auto edge = [&](int j) -> std::optional<BoolVar> {  // (j, j + 1) on track k
          const auto& use = hedges[hedge_at.at({G.id(j, k), G.id(j + 1, k)})].use;
          auto it = use.find(n);
          if (it == use.end()) return std::nullopt;
          return it->second;
        };
        int lo = i, hi = i;
        while (lo > 0 && G.xs[i] - G.xs[lo] < gr.m1_run && edge(lo - 1)) --lo;
        while (hi + 1 < G.nx && G.xs[hi] - G.xs[i] < gr.m1_run && edge(hi)) ++hi;
        std::vector<BoolVar> ways = {b.Not()};
        bool always = false;
        auto way = [&](int from, int to, std::vector<BoolVar> all, const std::vector<BoolVar>& any) {
          for (int j = from; j < to; ++j) all.push_back(*edge(j));
          if (all.empty() && any.empty()) always = true;
          else if (all.size() == 1 && any.empty()) ways.push_back(all[0]);
          else if (all.empty() && any.size() == 1) ways.push_back(any[0]);
          else {
            BoolVar w = m.NewBoolVar();
            if (!all.empty()) m.AddBoolAnd(all).OnlyEnforceIf(w);
            if (!any.empty()) m.AddBoolOr(any).OnlyEnforceIf(w);
            ways.push_back(w);
          }
        };
        for (int j = lo; j <= hi; ++j) {
          auto it = across_at.find({G.id(j, k), n});
          if (it != across_at.end()) way(std::min(i, j), std::max(i, j), {}, it->second);
        }
        // the least area of a run over columns from..to, whichever shape its pad and strips take
        auto run_area = [&](int from, int to, const Rect* core) {
          std::vector<Rect> base = {{G.xs[from] - h, y - h, G.xs[to] + h, y + h}};
          if (core) base.push_back(*core);
          std::vector<const Terminal*> strips;
          for (int j = from; j <= to; ++j)
            if (G.fixed[G.id(j, k)] == n) strips.push_back(&c.terminals[G.fixed_strip[G.id(j, k)]]);
          long double least = -1;
          for (const auto& pad : pads)
            for (size_t pick = 0; pick < (size_t{1} << strips.size()); ++pick) {
              std::vector<Rect> rs = base;
              rs.push_back(pad);
              bool possible = true;
              for (size_t q = 0; q < strips.size(); ++q) {
                const bool al = (pick >> q) & 1;
                possible = possible && (!al || strips[q]->m1_along.w() > 0);
                rs.push_back(al ? strips[q]->m1_along : strips[q]->m1);
              }
              if (possible) least = least < 0 ? area(rs) : std::min(least, area(rs));
            }
          return static_cast<double>(least);
        };
        int least_to = hi + 1;
        for (int from = i; from >= lo && !always; --from) {
          int to = i;
          while (to < least_to && run_area(from, to, nullptr) < m1_d) ++to;
          for (size_t g = 0; g < G.pads.size(); ++g)
            for (size_t q = 0; q < G.pads[g].size(); ++q) {
              const auto& P = G.pads[g][q];
              const int j = G.col(P.node);
              if (P.net != n || G.trk(P.node) != k || j < from || j >= to) continue;
              int reach = std::max(i, j);
              while (reach < to && run_area(from, reach, &P.po->core) < m1_d) ++reach;
              if (reach < to) way(from, reach, {pc[g][q]}, {});
            }
          if (to < least_to) way(from, to, {}, {});
          least_to = to;
        }
        if (!always) m.AddBoolOr(ways);
      }
  for (int n = 0; n < NN; ++n) {
    if (!G.port[n]) continue;
    std::map<int, std::vector<BoolVar>> by_line;
    for (const auto& A : accs) if (A.net == n) by_line[A.line].push_back(A.v);
    LinearExpr distinct;
    for (auto& [l, v] : by_line) {
      BoolVar any = m.NewBoolVar();
      m.AddBoolOr(v).OnlyEnforceIf(any);
      distinct += any;
    }
    m.AddGreaterOrEqual(distinct, 2).OnlyEnforceIf(act[n]);
  }

  // the gap cut: each crossing net crosses in Metal1 or Metal2, and Metal1 crossings of
  // distinct nets fit the lanes
  if (G.gap_cut) {
    LinearExpr m1_crossings;
    for (int n : G.crossing) {
      std::vector<BoolVar> in_m1, any;
      for (const auto& e : vedges)
        if (e.n == n && e.b >= 0 && G.trk(e.a) == G.kc) in_m1.push_back(e.u);
      BoolVar c1 = m.NewBoolVar();
      either(m, c1, in_m1);
      m1_crossings += c1;
      any.push_back(c1);
      for (int l = 0; l < NL; ++l) {
        auto it = e2[l][G.kc].find(n);
        if (it != e2[l][G.kc].end()) any.push_back(it->second);
      }
      m.AddBoolOr(any);
    }
    m.AddLessOrEqual(m1_crossings, res.count.lanes);
  }

  // connectivity: a single-commodity flow per net from its root to every node it owns
  for (int n = 0; n < NN; ++n) {
    std::map<int, LinearExpr> demand;  // node key -> units it takes
    // keys: M1 node v; Metal2 node 1e6 + l * T + k; gate g: 2e6 + g; rail: 3e6
    auto key2 = [&](int l, int k) { return 1000000 + l * T + k; };
    int root = -1;
    for (int v = 0; v < NV; ++v)
      if (auto o = own_of(v, n)) {
        demand[v] += *o;
        if (root < 0 && G.fixed[v] == n) root = v;
      }
    for (int l = 0; l < NL; ++l)
      for (int k = 1; k < T; ++k)
        for (const auto& o : own2[l][k]) if (o.net == n) demand[key2(l, k)] += o.v;
    for (size_t g = 0; g < G.pads.size(); ++g)
      if (G.pads[g].front().net == n) {
        demand[2000000 + static_cast<int>(g)] += 1;
        if (root < 0) root = 2000000 + static_cast<int>(g);
      }
    if (G.supply[n]) { demand[3000000] += 0; root = 3000000; }
    if (root < 0 || demand.size() < 2) continue;
    const int cap = static_cast<int>(demand.size());
    std::map<int, LinearExpr> bal;  // inflow - outflow
    auto arc = [&](int from, int to, const BoolVar& u, bool fixed) {
      IntVar f = m.NewIntVar({-cap, cap});
      if (!fixed) {
        m.AddLessOrEqual(f, cap * LinearExpr(u));
        m.AddGreaterOrEqual(f, -cap * LinearExpr(u));
      }
      bal[to] += f;
      bal[from] -= f;
    };
    for (const auto& e : hedges) {
      auto it = e.use.find(n);
      if (it != e.use.end()) arc(e.a, e.b, it->second, false);
    }
    for (const auto& e : vedges)
      if (e.n == n) arc(e.a, e.b >= 0 ? e.b : 3000000, e.u, e.fixed);
    for (size_t g = 0; g < G.pads.size(); ++g)
      for (size_t q = 0; q < G.pads[g].size(); ++q)
        if (G.pads[g][q].net == n) arc(2000000 + static_cast<int>(g), G.pads[g][q].node, pc[g][q], false);
    for (int l = 0; l < NL; ++l)
      for (int k = 1; k < T; ++k) {
        auto it = e2[l][k].find(n);
        if (it != e2[l][k].end()) arc(key2(l, k), key2(l, k + 1), it->second, false);
        auto vi = via[l][k].find(n);
        if (vi != via[l][k].end()) arc(G.id(G.m2col[l], k), key2(l, k), vi->second, false);
      }
    LinearExpr total;
    for (auto& [v, d] : demand) if (v != root) total += d;
    for (auto& [v, d] : demand) {
      LinearExpr want = v == root ? -total : d;
      if (!bal.count(v)) {
        m.AddEquality(want, 0).OnlyEnforceIf(act[n]);
        continue;
      }
      m.AddEquality(bal[v], want).OnlyEnforceIf(act[n]);
    }
  }

  // No objective: the search tries "not owned" first, so the first tree it proves carries no
  // metal the constraints do not ask for.
  m.AddDecisionStrategy(decide, DecisionStrategyProto::CHOOSE_FIRST, DecisionStrategyProto::SELECT_MIN_VALUE);
  // The flows prove a net unroutable through the LP relaxation: at CP-SAT's level 2 the C-element's
  // Metal1-only step is refuted in a third of the deterministic time of the default level.
  SolverLimits rl = lim;
  rl.linearization = 2;
  CpModelBuilder core_model = m;
  for (const auto& a : act) m.FixVariable(a, true);
  auto resp = solve(m, rl, res.info);
  if (resp.status() == CpSolverStatus::INFEASIBLE) {
    if (step.m2_lines >= 0) return res;
    // the last step: which nets fail together
    core_model.AddAssumptions(act);
    res.core_info.stage = "route-core";
    auto cr = solve(core_model, rl, res.core_info);
    std::set<int> idx(cr.sufficient_assumptions_for_infeasibility().begin(), cr.sufficient_assumptions_for_infeasibility().end());
    res.core_x0 = c.width;
    res.core_x1 = 0;
    for (int n = 0; n < NN; ++n) {
      if (cr.status() == CpSolverStatus::INFEASIBLE && !idx.empty() && !idx.count(act[n].index())) continue;
      res.core.push_back(G.nets[n]);
      for (const auto& T2 : c.terminals) {
        if (T2.net != G.nets[n] || T2.kind == Terminal::Rail) continue;
        res.core_x0 = std::min(res.core_x0, T2.x);
        res.core_x1 = std::max(res.core_x1, T2.x);
      }
    }
    return res;
  }
  if (resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE)
    throw Error("route: solver status " + res.info.status + " (UNKNOWN or a hit limit is a failure); step " + step.name +
                ", model " + std::to_string(res.info.variables) + " variables, " + std::to_string(res.info.constraints) +
                " constraints, deterministic time " + std::to_string(res.info.deterministic_time));
  // A satisfaction model has no objective: FEASIBLE and OPTIMAL mean the same, a proved solution.
  res.feasible = true;
  auto val = [&](const BoolVar& b) { return SolutionBooleanValue(resp, b); };

  // the solution, as plain arrays
  std::vector<int> node_net(NV, -1), hnet(hedges.size(), -1), pad_sel(G.pads.size(), -1);
  std::vector<char> vuse(vedges.size(), 0), keep(NV, 0);
  for (int v = 0; v < NV; ++v)
    for (const auto& o : own[v]) if (o.fixed || val(o.v)) node_net[v] = o.net;
  for (size_t e = 0; e < hedges.size(); ++e)
    for (const auto& [n, u] : hedges[e].use) if (val(u)) hnet[e] = n;
  for (size_t e = 0; e < vedges.size(); ++e) vuse[e] = vedges[e].fixed || val(vedges[e].u);
  for (size_t g = 0; g < G.pads.size(); ++g)
    for (size_t q = 0; q < G.pads[g].size(); ++q)
      if (val(pc[g][q])) { pad_sel[g] = static_cast<int>(q); keep[G.pads[g][q].node] = 1; }
  std::vector<std::vector<int>> via_net(NL, std::vector<int>(T, -1)), m2_net(NL, std::vector<int>(T, -1));
  for (int l = 0; l < NL; ++l)
    for (int k = 1; k < T; ++k) {
      for (auto& [n, b] : via[l][k]) if (val(b)) { via_net[l][k] = n; keep[G.id(G.m2col[l], k)] = 1; }
      for (const auto& o : own2[l][k]) if (val(o.v)) m2_net[l][k] = o.net;
    }
  std::vector<char> acc_on(accs.size(), 0);
  for (size_t i = 0; i < accs.size(); ++i)
    if (val(accs[i].v)) { acc_on[i] = 1; keep[accs[i].node] = 1; }
  for (int v = 0; v < NV; ++v) if (G.fixed[v] >= 0) keep[v] = 1;
  std::vector<char> strip_along(c.terminals.size(), 0);
  for (const auto& [k, b] : along) strip_along[k] = val(b);

  // each net's Metal1 as the arrays stand
  const i64 h = gr.node_reach;
  auto metal1 = [&](int n) {
    std::vector<Rect> rs;
    for (size_t k = 0; k < c.terminals.size(); ++k) {
      const auto& T2 = c.terminals[k];
      if (T2.kind == Terminal::Strip && T2.net == G.nets[n]) rs.push_back(strip_along[k] ? T2.m1_along : T2.m1);
    }
    for (int v = 0; v < NV; ++v)
      if (node_net[v] == n && G.fixed[v] < 0) rs.push_back(G.square(v));
    for (size_t e = 0; e < hedges.size(); ++e)
      if (hnet[e] == n) {
        i64 y = t.track_y(G.trk(hedges[e].a));
        rs.push_back({G.xs[G.col(hedges[e].a)] - h, y - h, G.xs[G.col(hedges[e].b)] + h, y + h});
      }
    for (size_t i = 0; i < vedges.size(); ++i) {
      const auto& e = vedges[i];
      if (e.n != n || e.fixed || !vuse[i]) continue;
      i64 x = G.xs[G.col(e.a)];
      i64 ya = t.track_y(G.trk(e.a));
      if (e.b >= 0) rs.push_back({x - h, ya - h, x + h, t.track_y(G.trk(e.b)) + h});
      else if (G.nets[e.n] == "VSS") rs.push_back({x - h, 0, x + h, ya + h});
      else rs.push_back({x - h, ya - h, x + h, t.height});
    }
    for (size_t g = 0; g < G.pads.size(); ++g)
      if (G.pads[g][pad_sel[g]].net == n) rs.push_back(G.pads[g][pad_sel[g]].po->core);
    for (const auto& L : landings)
      if (L.net == n && !L.access && val(L.v)) rs.push_back(G.via_pad(L.node, L.standing, r));
    return rs;
  };
  prune(G, hedges, vedges, node_net, hnet, vuse, keep, pad_sel, via_net, m2_net,
        gr.via_reach_h + gr.node_reach + r.nm("M1_b"), [&](int n) {
          std::vector<Rect> rs = metal1(n);
          auto rail = c.net_m1.find(G.nets[n]);
          if (rail != c.net_m1.end()) rs.insert(rs.end(), rail->second.begin(), rail->second.end());
          return pieces_hold(rs, m1_d);
        });

  // draw
  for (int n = 0; n < NN; ++n)
    for (const auto& s : metal1(n)) c.net_m1[G.nets[n]].push_back(s);
  for (size_t g = 0; g < G.pads.size(); ++g) {
    const auto& P = G.pads[g][pad_sel[g]];
    for (const auto& s : poly_of(*P.po)) c.layers["GatPoly"].push_back(s);
    c.layers["Cont"].push_back(P.po->cont);
  }
  const i64 v1 = r.nm("V1_a");
  for (int l = 0; l < NL; ++l) {
    const i64 x = G.m2x[l];
    bool used = false;
    for (int k = 1; k < T; ++k) {
      int n = via_net[l][k];
      if (n < 0) continue;
      Rect cut = rect_c(x, t.track_y(k), v1, v1);
      c.layers["Via1"].push_back(cut);
      c.net_via1[G.nets[n]].push_back(cut);
    }
    for (int k = 1; k < T; ++k) {
      int n = m2_net[l][k];
      if (n < 0 || (k > 1 && m2_net[l][k - 1] == n)) continue;
      used = true;
      int top = k;
      while (top + 1 < T && m2_net[l][top + 1] == n) ++top;
      Rect s2{x - gr.m2_width / 2, t.track_y(k) - gr.m2_endcap, x + gr.m2_width / 2, t.track_y(top) + gr.m2_endcap};
      c.layers["Metal2"].push_back(s2);
      c.net_m2[G.nets[n]].push_back(s2);
    }
    c.metal2_lines += used;
  }
  for (size_t i = 0; i < accs.size(); ++i)
    if (acc_on[i]) res.access[G.nets[accs[i].net]].push_back({G.xs[G.col(accs[i].node)], t.track_y(G.trk(accs[i].node))});
  for (auto& [n, pts] : res.access) {
    std::sort(pts.begin(), pts.end());
    c.label_at[n] = pts.front();
  }
  // Same-net notches (two wires side by side between tracks, a pad's endcap beside a wire of its
  // own net) are filled: each net's Metal1 is closed by M1_b. Every other net keeps M1_b from both
  // sides of such a gap, so a fill comes nearer only at a slot's mouth; that is refused here.
  c.layers["Metal1"].clear();
  for (auto& [net, rs] : c.net_m1) {
    rs = close_gaps(rs, r.nm("M1_b"));
    c.layers["Metal1"].insert(c.layers["Metal1"].end(), rs.begin(), rs.end());
  }
  for (auto a = c.net_m1.begin(); a != c.net_m1.end(); ++a)
    for (auto b = std::next(a); b != c.net_m1.end(); ++b)
      for (const auto& s1 : a->second)
        for (const auto& s2 : b->second)
          if (gap(s1, s2) < m1_b)
            throw Error("route: Metal1 of " + a->first + " and " + b->first + " closer than M1_b after notch filling");
  // Every piece of Metal1 and Metal2 must hold its minimum area; the clauses make it so, and a
  // layout that breaks it is refused here rather than written.
  const double mn_d = r.um("Mn_d") * 1e6;
  for (const auto& [net, rs] : c.net_m1)
    if (!pieces_hold(rs, m1_d)) throw Error("route: a Metal1 piece of " + net + " is below M1_d");
  for (const auto& [net, rs] : c.net_m2)
    for (const auto& s : rs)
      if (static_cast<double>(s.w()) * static_cast<double>(s.h()) < mn_d) throw Error("route: a Metal2 piece of " + net + " is below Mn_d");
  return res;
}
}  // namespace bx
