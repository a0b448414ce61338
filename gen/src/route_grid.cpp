#include "route_internal.hpp"
#include <algorithm>
#include <array>
#include <cmath>
#include <map>
#include <set>

namespace bx {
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

std::vector<RouteStep> route_steps() {
  return {{"none", 0, Metal2Use::None}, {"jumpers", -1, Metal2Use::Jumpers}, {"tracks", -1, Metal2Use::Tracks}};
}

namespace {
bool contains(const std::vector<int>& v, int x) { return std::find(v.begin(), v.end(), x) != v.end(); }

// Does this Metal1 shape of net n keep M1_b from every fixed shape of another net, given the
// shapes of the strips in `needs`? A notch it leaves against its own net is filled when the
// net's Metal1 is closed.
bool clear_of_fixed(const Grid& G, const Rect& s, const std::string& net, const Rules& r, Needs& needs) {
  std::vector<std::pair<int, bool>> strips;
  const bool clear = clears_fixed(*G.c, s, net, r.nm("M1_b"), &strips);
  needs.clear();
  for (const auto& [k, along] : strips) needs.push_back({k, along});
  return clear;
}
}  // namespace

Grid build_grid(const Netlist& nl, const CellLayout& c, const Template& t, const Rules& r, const TrunkPlan* plan,
                Metal2Use metal2) {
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
  G.metal2 = metal2;
  G.m2_pitch = G.gr.m2_width + r.nm("Mn_b");
  G.site.assign(G.nx, 0);
  for (i64 x = t.m2_x0; x < W; x += t.m2_pitch) {
    int i = col_of(x);
    if (i < 0 || x - G.gr.m2_width / 2 < r.nm("Mn_b") / 2 || x + G.gr.m2_width / 2 > W - r.nm("Mn_b") / 2) continue;
    G.m2x.push_back(x);
    G.m2col.push_back(i);
    G.site[i] = 1;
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
  // the plan's neighbourhood of each net, a layer each: its nodes widened by a site along the track
  auto planned = [&](int n, int layer, int v) {
    if (!plan || G.supply[n]) return true;
    auto it = plan->nets.find(G.nets[n]);
    if (it == plan->nets.end()) return false;
    for (const auto& p : it->second.nodes)
      if (p.layer == layer && std::llabs(p.x - G.xs[G.col(v)]) <= t.site_w && p.track == G.trk(v)) return true;
    return false;
  };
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
      if (!planned(n, 0, v)) continue;
      Needs needs;
      if (!clear_of_fixed(G, G.square(v), G.nets[n], r, needs)) continue;
      G.cand[v].push_back(n);
      if (!needs.empty()) G.cand_needs[{v, n}] = needs;
    }
  }
  // Metal2: jumpers on the site lines and on a net's own strips; trunks along the inner tracks
  if (metal2 != Metal2Use::None)
    for (const auto& T : c.terminals)
      if (T.kind == Terminal::Strip && !G.supply[G.net_id.at(T.net)]) G.jumper_at.insert({col_of(T.x), G.net_id.at(T.net)});
  const i64 m2_side = G.gr.m2_width / 2 + r.nm("Mn_b") / 2;
  G.cand2.assign(G.nodes(), {});
  for (int v = 0; v < G.nodes(); ++v) {
    const int i = G.col(v), k = G.trk(v);
    if (G.xs[i] < m2_side || G.xs[i] > W - m2_side) continue;
    for (int n = 0; n < NN; ++n) {
      if (G.supply[n] || (!G.m2_vertical(i, n) && !G.m2_horizontal(k))) continue;
      if (plan ? planned(n, 1, v) : G.has(v, n)) G.cand2[v].push_back(n);
    }
  }
  // Via1 where a net may own both layers, and access points on the site lines
  G.via_ok.assign(G.nodes(), {});
  G.acc_ok.assign(G.nodes(), {});
  for (int v = 0; v < G.nodes(); ++v)
    for (int n : G.cand[v]) {
      if (G.supply[n] || !std::binary_search(G.cand2[v].begin(), G.cand2[v].end(), n)) continue;
      for (bool standing : {true, false}) {
        if (standing && !G.can_stand(v)) continue;
        const Rect vp = G.via_pad(v, standing, r);
        Needs needs;
        if (vp.x0 < r.nm("M1_b") / 2 || vp.x1 > W - r.nm("M1_b") / 2 || !clear_of_fixed(G, vp, G.nets[n], r, needs)) continue;
        G.via_ok[v].push_back({n, standing, needs});
      }
    }
  if (metal2 != Metal2Use::Tracks)
    for (int col : G.m2col)
      for (int k = 1; k < G.T; ++k) {
        const int v = G.id(col, k);
        for (int n : G.cand[v]) {
          if (!G.port[n] || !contains(t.m1_tracks, k)) continue;
          for (bool standing : {true, false}) {
            if (standing && !G.can_stand(v)) continue;
            const Rect vp = G.via_pad(v, standing, r);
            Needs needs;
            if (vp.x0 < r.nm("M1_b") / 2 || vp.x1 > W - r.nm("M1_b") / 2 || !clear_of_fixed(G, vp, G.nets[n], r, needs)) continue;
            G.acc_ok[v].push_back({n, standing, needs});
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

namespace {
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

GapCount gap_count(const Netlist& n, const CellLayout& c, const Template& t, const Rules& r, int m2_lines) {
  return count_gap(build_grid(n, c, t, r), m2_lines);
}
}  // namespace bx
