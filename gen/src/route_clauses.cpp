#include "route_internal.hpp"
#include <algorithm>
#include <cmath>
#include <map>
#include <optional>

namespace bx {
using namespace operations_research::sat;

Detail::Detail(const Grid& grid, const Rules& rules, const GapCount& count) : G(grid), r(rules), lanes(count.lanes) {}

std::optional<BoolVar> Detail::own_of(int v, int n) const {
  for (const auto& o : own[v]) if (o.net == n) return o.v;
  return std::nullopt;
}

std::optional<BoolVar> Detail::own2_of(int v, int n) const {
  for (const auto& o : own2[v]) if (o.net == n) return o.v;
  return std::nullopt;
}

LinearExpr Detail::occ(int v) const {
  LinearExpr e;
  for (const auto& o : own[v]) e += o.v;
  return e;
}

void Detail::hold(const BoolVar& lit, const Needs& needs) {
  for (const auto& q : needs) m.AddImplication(lit, q.along ? along.at(q.strip) : along.at(q.strip).Not());
}

std::vector<Rect> poly_of(const Terminal::PadOption& po) {
  std::vector<Rect> v = po.reach;
  v.push_back(po.poly);
  return v;
}

namespace {
// target == OR(list)
void either(CpModelBuilder& m, const BoolVar& target, const std::vector<BoolVar>& list) {
  if (list.empty()) { m.AddEquality(target, 0); return; }
  m.AddBoolOr(list).OnlyEnforceIf(target);
  for (const auto& b : list) m.AddImplication(b, target);
}

// every edge between two nodes of a track, for one net: false if some edge lacks that net
bool run_between(const Detail& detail, int a, int b, int n, std::vector<BoolVar>& out) {
  const Grid& G = detail.G;
  int i0 = std::min(G.col(a), G.col(b)), i1 = std::max(G.col(a), G.col(b)), k = G.trk(a);
  for (int i = i0; i < i1; ++i) {
    const auto& e = detail.hedges[detail.hedge_at.at({G.id(i, k), G.id(i + 1, k)})];
    auto it = e.use.find(n);
    if (it == e.use.end()) return false;
    out.push_back(it->second);
  }
  return true;
}

// wire rule on a track: nodes closer than `reach` are of one net and joined, when `when` holds
void wire_rule(Detail& detail, int a, int b, const std::vector<std::pair<int, BoolVar>>& feature) {
  CpModelBuilder& m = detail.m;
  // feature: per net, the literal that widens node a (empty: a plain node)
  for (const auto& oa : detail.own[a]) {
    BoolVar lit = oa.v;
    if (!feature.empty()) {
      bool found = false;
      for (const auto& [n, f] : feature) if (n == oa.net) { lit = f; found = true; }
      if (!found) continue;
    }
    // another net at b
    LinearExpr other = detail.occ(b);
    if (auto ob = detail.own_of(b, oa.net)) other -= *ob;
    m.AddLessOrEqual(LinearExpr(lit) + other, 1);
    // the same net at b: every edge between drawn
    auto ob = detail.own_of(b, oa.net);
    if (!ob) continue;
    std::vector<BoolVar> run;
    if (!run_between(detail, a, b, oa.net, run)) {
      m.AddBoolOr({lit.Not(), ob->Not()});
      continue;
    }
    for (const auto& u : run) m.AddBoolOr({lit.Not(), ob->Not(), u});
  }
}
}  // namespace

// node ownership
void add_ownership(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  auto& own = detail.own;
  const int NV = G.nodes();
  own.assign(NV, {});
  for (int v = 0; v < NV; ++v)
    for (int n : G.cand[v]) {
      if (G.fixed[v] == n) { own[v].push_back({n, detail.one, true}); continue; }
      BoolVar b = m.NewBoolVar();
      own[v].push_back({n, b, false});
      detail.decide.push_back(b);
    }
  for (int v = 0; v < NV; ++v) {
    if (G.fixed[v] >= 0 || own[v].size() < 2) continue;
    std::vector<BoolVar> bs;
    for (const auto& o : own[v]) bs.push_back(o.v);
    m.AddAtMostOne(bs);
  }
}

// strip shapes: endcaps across the track (false) or along it
void add_strip_shapes(Detail& detail) {
  const Grid& G = detail.G;
  const CellLayout& c = *G.c;
  CpModelBuilder& m = detail.m;
  auto& along = detail.along;
  for (size_t k = 0; k < c.terminals.size(); ++k)
    if (c.terminals[k].m1_along.w() > 0) along[static_cast<int>(k)] = m.NewBoolVar();
  for (const auto& [key, needs] : G.cand_needs)
    if (auto o = detail.own_of(key.first, key.second)) detail.hold(*o, needs);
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
          if (gap(sa ? A.m1_along : A.m1, sb ? B.m1_along : B.m1) >= static_cast<double>(detail.r.nm("M1_b"))) {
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
}

// Metal1 along the tracks: an edge between neighbouring columns per net
void add_tracks(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  auto& hedges = detail.hedges;
  const int NN = static_cast<int>(G.nets.size()), T = G.T;
  for (int k = 1; k < T; ++k)
    for (int i = 0; i + 1 < G.nx; ++i) {
      int a = G.id(i, k), b = G.id(i + 1, k);
      HEdge e{a, b, {}};
      const bool short_edge = G.xs[i + 1] - G.xs[i] < G.gr.wire_pitch;
      for (const auto& oa : detail.own[a]) {
        auto ob = detail.own_of(b, oa.net);
        if (!ob) continue;
        BoolVar u = m.NewBoolVar();
        m.AddImplication(u, oa.v);
        m.AddImplication(u, *ob);
        // two nodes of one net closer than a wire pitch are joined, or they would leave a notch
        if (short_edge) m.AddBoolOr({oa.v.Not(), ob->Not(), u});
        e.use[oa.net] = u;
      }
      detail.hedge_at[{a, b}] = static_cast<int>(hedges.size());
      hedges.push_back(e);
    }
  // Without Metal2 trunks, Metal2 runs only across the tracks, so a net with terminals on both
  // sides of a line between two columns crosses it on some track in Metal1 (a gate counts on a
  // side when every place of its contact is there)
  if (G.metal2 == Metal2Use::Tracks) return;
  std::vector<std::vector<std::pair<i64, i64>>> ends(NN);  // per net: terminals' x extent
  for (const auto& T2 : G.c->terminals) {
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
        const auto& e = hedges[detail.hedge_at.at({G.id(i, k), G.id(i + 1, k)})];
        auto it = e.use.find(n);
        if (it != e.use.end()) across.push_back(it->second);
      }
      m.AddBoolOr(across).OnlyEnforceIf(detail.act[n]);
    }
  }
}

// nodes of a track closer than a wire pitch
void add_wire_rule(Detail& detail) {
  const Grid& G = detail.G;
  const auto& own = detail.own;
  for (int k = 1; k < G.T; ++k)
    for (int i = 0; i < G.nx; ++i)
      for (int j = i + 1; j < G.nx && G.xs[j] - G.xs[i] < G.gr.wire_pitch; ++j) {
        int a = G.id(i, k), b = G.id(j, k);
        if (own[a].empty() || own[b].empty()) continue;
        if (G.fixed[a] >= 0 && G.fixed[b] >= 0) {
          if (G.fixed[a] != G.fixed[b]) throw Error("route: strips of " + G.nets[G.fixed[a]] + " and " + G.nets[G.fixed[b]] + " closer than M1_b");
          continue;
        }
        wire_rule(detail, a, b, {});
      }
}

// Metal1 across the tracks, and down to the rails
void add_across(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  auto& vedges = detail.vedges;
  const int NN = static_cast<int>(G.nets.size()), T = G.T;
  for (int k = 1; k + 1 < T; ++k)
    for (int i = 0; i < G.nx; ++i) {
      int a = G.id(i, k), b = G.id(i, k + 1);
      for (const auto& oa : detail.own[a]) {
        auto ob = detail.own_of(b, oa.net);
        if (!ob) continue;
        if (G.fixed_strip[a] >= 0 && G.fixed_strip[a] == G.fixed_strip[b]) {
          vedges.push_back({a, b, oa.net, detail.one, true});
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
      auto oa = detail.own_of(a, n);
      if (!oa) continue;
      BoolVar u = m.NewBoolVar();
      m.AddImplication(u, *oa);
      vedges.push_back({a, -1 - n, n, u, false});
    }
  }
}

// GatPoly contacts: one place per gate
void add_gate_contacts(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  auto& pc = detail.pc;
  pc.assign(G.pads.size(), {});
  for (size_t g = 0; g < G.pads.size(); ++g) {
    for (const auto& p : G.pads[g]) {
      BoolVar b = m.NewBoolVar();
      m.AddImplication(b, *detail.own_of(p.node, p.net));
      detail.hold(b, p.needs);
      pc[g].push_back(b);
    }
    m.AddExactlyOne(pc[g]);
  }
  const double gat_b = static_cast<double>(gate_space(detail.r)), m1_b = static_cast<double>(detail.r.nm("M1_b"));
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
}

// Metal2: a node layer of its own, with jumpers across the tracks where the net may stand one and
// trunks along the inner tracks in the step that has them, and Via1 to Metal1
void add_metal2(Detail& detail) {
  const Grid& G = detail.G;
  const GridRules& gr = G.gr;
  const Rules& r = detail.r;
  CpModelBuilder& m = detail.m;
  const int NV = G.nodes(), T = G.T;
  auto& own2 = detail.own2;
  own2.assign(NV, {});
  detail.up2.assign(NV, {});
  detail.right2.assign(NV, {});
  detail.via.assign(NV, {});
  detail.via_across.assign(NV, {});
  if (G.metal2 == Metal2Use::None) return;
  const i64 side = r.nm("Mn_b") / 2, W = G.c->width;
  for (int v = 0; v < NV; ++v) {
    for (int n : G.cand2[v]) {
      BoolVar b = m.NewBoolVar();
      own2[v].push_back({n, b, false});
      detail.decide.push_back(b);
      std::vector<BoolVar> ways;
      for (const auto& d : G.via_ok[v]) {
        if (d.net != n) continue;
        BoolVar w = m.NewBoolVar();
        detail.hold(w, d.needs);
        detail.landings.push_back({n, v, d.standing, false, w});
        ways.push_back(w);
      }
      if (ways.empty()) continue;
      BoolVar vb = m.NewBoolVar();
      either(m, vb, ways);
      m.AddAtMostOne(ways);
      m.AddImplication(vb, b);
      m.AddImplication(vb, *detail.own_of(v, n));
      detail.via[v][n] = vb;
      // the Via1's Metal2 endcaps (M2.c1) lie across the tracks or along them; along them they
      // must keep Mn_b/2 from the cell's sides
      BoolVar across = m.NewBoolVar();
      detail.via_across[v][n] = across;
      const i64 x = G.xs[G.col(v)];
      if (x - gr.m2_endcap < side || x + gr.m2_endcap > W - side) m.AddImplication(vb, across);
    }
    if (own2[v].size() > 1) {
      std::vector<BoolVar> bs;
      for (const auto& o : own2[v]) bs.push_back(o.v);
      m.AddAtMostOne(bs);
    }
  }

  // runs across the tracks and along them
  for (int v = 0; v < NV; ++v) {
    const int i = G.col(v), k = G.trk(v);
    for (const auto& o : own2[v]) {
      if (k + 1 < T && G.m2_vertical(i, o.net))
        if (auto up = detail.own2_of(G.id(i, k + 1), o.net)) {
          BoolVar u = m.NewBoolVar();
          m.AddImplication(u, o.v);
          m.AddImplication(u, *up);
          detail.up2[v][o.net] = u;
        }
      if (i + 1 < G.nx && G.m2_horizontal(k))
        if (auto right = detail.own2_of(G.id(i + 1, k), o.net)) {
          BoolVar u = m.NewBoolVar();
          m.AddImplication(u, o.v);
          m.AddImplication(u, *right);
          // two nodes of one net closer than the Metal2 pitch are joined, or they leave a notch
          if (G.xs[i + 1] - G.xs[i] < G.m2_pitch) m.AddBoolOr({o.v.Not(), right->Not(), u});
          detail.right2[v][o.net] = u;
        }
    }
  }
  auto occ2 = [&](int v) {
    LinearExpr e;
    for (const auto& o : own2[v]) e += o.v;
    return e;
  };
  // nodes of one track closer than the Metal2 pitch: of one net, and joined along the track
  for (int k = 1; k < T; ++k)
    for (int i = 0; i < G.nx; ++i)
      for (int j = i + 1; j < G.nx && G.xs[j] - G.xs[i] < G.m2_pitch; ++j) {
        const int a = G.id(i, k), b = G.id(j, k);
        if (own2[a].empty() || own2[b].empty()) continue;
        for (const auto& oa : own2[a]) {
          LinearExpr other = occ2(b);
          auto same = detail.own2_of(b, oa.net);
          if (same) other -= *same;
          m.AddLessOrEqual(LinearExpr(oa.v) + other, 1);
          if (!same) continue;
          std::vector<BoolVar> run;
          bool whole = true;
          for (int q = i; q < j && whole; ++q) {
            auto it = detail.right2[G.id(q, k)].find(oa.net);
            if (it == detail.right2[G.id(q, k)].end()) whole = false;
            else run.push_back(it->second);
          }
          if (!whole) {
            m.AddBoolOr({oa.v.Not(), same->Not()});
            continue;
          }
          for (const auto& u : run) m.AddBoolOr({oa.v.Not(), same->Not(), u});
        }
      }
  // Via1 cuts of one track keep V1_b, whatever their nets
  const i64 cut_pitch = r.nm("V1_a") + r.nm("V1_b");
  for (int k = 1; k < T; ++k)
    for (int i = 0; i < G.nx; ++i) {
      LinearExpr cuts;
      int count = 0;
      for (int j = i; j < G.nx && G.xs[j] - G.xs[i] < cut_pitch; ++j)
        for (auto& [n, b] : detail.via[G.id(j, k)]) {
          cuts += b;
          ++count;
        }
      if (count > 1) m.AddLessOrEqual(cuts, 1);
    }
  // no Via1 on neighbouring tracks of one column: their Metal1 pads would leave a notch
  for (int v = 0; v + G.nx < NV; ++v) {
    LinearExpr pair;
    for (auto& [n, b] : detail.via[v]) pair += b;
    for (auto& [n, b] : detail.via[v + G.nx]) pair += b;
    m.AddLessOrEqual(pair, 1);
  }
}

// Metal2 pins, in the step with Metal2 trunks: each port takes one on a site line over two tracks,
// its ends reaching past them to hold Mn_d
void add_pins2(Detail& detail) {
  const Grid& G = detail.G;
  const Rules& r = detail.r;
  CpModelBuilder& m = detail.m;
  if (G.metal2 != Metal2Use::Tracks) return;
  const int NN = static_cast<int>(G.nets.size()), T = G.T;
  for (int n = 0; n < NN; ++n) {
    if (!G.port[n]) continue;
    std::vector<BoolVar> pins;
    for (int col : G.m2col)
      for (int k = 1; k + 1 < T; ++k) {
        const int v = G.id(col, k);
        auto up = detail.up2[v].find(n);
        if (up == detail.up2[v].end()) continue;
        BoolVar p = m.NewBoolVar();
        m.AddImplication(p, up->second);
        pins.push_back(p);
        detail.pins2.push_back({n, v, p});
      }
    if (pins.empty()) throw Error("route: port " + G.nets[n] + " has no place for a Metal2 pin");
    m.AddExactlyOne(pins).OnlyEnforceIf(detail.act[n]);
    m.AddAtMostOne(pins);
  }
}

// Metal2 spacing beyond a wire's: a Via1's endcaps reach past its node across the tracks or along
// them, and a pin's ends past its tracks and, for the block's Via2, 0.005 um beside it. Each such
// shape keeps Mn_b from other nets' Metal2 on its own track and the next, corner to corner.
void add_metal2_spacing(Detail& detail) {
  const Grid& G = detail.G;
  const GridRules& gr = G.gr;
  const Rules& r = detail.r;
  const Template& t = *G.t;
  CpModelBuilder& m = detail.m;
  if (G.metal2 == Metal2Use::None) return;
  const int NV = G.nodes();
  const i64 half = gr.m2_width / 2, cap = gr.m2_endcap, space = r.nm("Mn_b"), grid = r.nm("grid");
  i64 pin_end = cap;
  while (static_cast<double>(t.track_pitch + 2 * pin_end) * static_cast<double>(gr.m2_width) < r.um("Mn_d") * 1e6) pin_end += grid;
  const i64 via2 = r.nm("grid");  // a Via2's Metal2 0.21 um across a 0.20 um pin
  struct Shape { int net; BoolVar lit; i64 hx, up, down; bool wire; };
  std::vector<std::vector<Shape>> at(NV);
  for (int v = 0; v < NV; ++v) {
    for (const auto& o : detail.own2[v]) at[v].push_back({o.net, o.v, half, half, half, true});
    for (const auto& [n, vb] : detail.via[v]) {
      const BoolVar across = detail.via_across[v].at(n);
      BoolVar a = m.NewBoolVar(), l = m.NewBoolVar();
      m.AddBoolAnd({vb, across}).OnlyEnforceIf(a);
      m.AddBoolOr({vb.Not(), across.Not(), a});
      m.AddBoolAnd({vb, across.Not()}).OnlyEnforceIf(l);
      m.AddBoolOr({vb.Not(), across, l});
      at[v].push_back({n, a, half, cap, cap, false});
      at[v].push_back({n, l, cap, half, half, false});
    }
  }
  for (const auto& p : detail.pins2) {
    at[p.node].push_back({p.net, p.v, half + via2, half, pin_end, false});
    at[p.node + G.nx].push_back({p.net, p.v, half + via2, pin_end, half, false});
  }
  auto need = [&](i64 hx, i64 dy) -> i64 {  // least centre distance in x at a distance dy across
    if (dy >= space) return 0;
    const double dx = std::sqrt(static_cast<double>(space * space - dy * dy));
    return hx + static_cast<i64>(std::ceil(dx / static_cast<double>(grid) - 1e-9)) * grid;
  };
  const i64 reach = 2 * (cap + via2) + space;
  for (int v = 0; v < NV; ++v) {
    if (at[v].empty()) continue;
    const int i = G.col(v), k = G.trk(v);
    for (int j = 0; j < G.nx; ++j) {
      const i64 d = std::llabs(G.xs[j] - G.xs[i]);
      if (d >= reach) continue;
      // the next track up
      if (k + 1 < G.T)
        for (const auto& f : at[v])
          for (const auto& g : at[G.id(j, k + 1)]) {
            if (f.net == g.net || (f.wire && g.wire)) continue;
            if (d < need(f.hx + g.hx, t.track_pitch - f.up - g.down)) m.AddBoolOr({f.lit.Not(), g.lit.Not()});
          }
      // the same track, each pair once
      if (j <= i) continue;
      for (const auto& f : at[v])
        for (const auto& g : at[G.id(j, k)]) {
          if (f.net == g.net || (f.wire && g.wire)) continue;
          if (d < f.hx + g.hx + space) m.AddBoolOr({f.lit.Not(), g.lit.Not()});
        }
    }
  }
}

// Mn_d: each Metal2 node lies on a straight run that holds it (three nodes across the tracks, a
// run along a track at least min_run long, or a pin), or is joined to a node that does
void add_metal2_area(Detail& detail) {
  const Grid& G = detail.G;
  const GridRules& gr = G.gr;
  const Rules& r = detail.r;
  CpModelBuilder& m = detail.m;
  const int NV = G.nodes(), T = G.T;
  const auto& own2 = detail.own2;
  const double mn_d = r.um("Mn_d") * 1e6;
  i64 min_run = 0;
  while (static_cast<double>(min_run + gr.m2_width) * static_cast<double>(gr.m2_width) < mn_d) min_run += r.nm("grid");
  std::map<std::pair<int, int>, std::vector<BoolVar>> pin_at;  // (node, net): the pins over it
  for (const auto& p : detail.pins2) {
    pin_at[{p.node, p.net}].push_back(p.v);
    pin_at[{p.node + G.nx, p.net}].push_back(p.v);
  }
  auto all_of = [&](const std::vector<BoolVar>& lits) {
    if (lits.size() == 1) return lits[0];
    BoolVar w = m.NewBoolVar();
    m.AddBoolAnd(lits).OnlyEnforceIf(w);
    return w;
  };
  // on[v][net]: the node lies on such a run
  std::vector<std::map<int, BoolVar>> on(NV);
  for (int v = 0; v < NV; ++v) {
    const int i = G.col(v), k = G.trk(v);
    for (const auto& o : own2[v]) {
      std::vector<BoolVar> ways;
      for (int lo = k - 2; lo <= k; ++lo) {
        if (lo < 1 || lo + 2 >= T) continue;
        auto a = detail.up2[G.id(i, lo)].find(o.net), b = detail.up2[G.id(i, lo + 1)].find(o.net);
        if (a == detail.up2[G.id(i, lo)].end() || b == detail.up2[G.id(i, lo + 1)].end()) continue;
        ways.push_back(all_of({a->second, b->second}));
      }
      for (int p = i; p >= 0 && G.xs[i] - G.xs[p] < min_run + G.m2_pitch; --p) {
        int q = std::max(p, i);
        while (q < G.nx && G.xs[q] - G.xs[p] < min_run) ++q;
        if (q >= G.nx || q < i) continue;
        std::vector<BoolVar> run;
        bool whole = true;
        for (int e = p; e < q && whole; ++e) {
          auto it = detail.right2[G.id(e, k)].find(o.net);
          if (it == detail.right2[G.id(e, k)].end()) whole = false;
          else run.push_back(it->second);
        }
        if (whole && !run.empty()) ways.push_back(all_of(run));
      }
      auto pin = pin_at.find({v, o.net});
      if (pin != pin_at.end()) ways.insert(ways.end(), pin->second.begin(), pin->second.end());
      BoolVar b = m.NewBoolVar();
      ways.push_back(b.Not());
      m.AddBoolOr(ways);
      on[v][o.net] = b;
    }
  }
  // each node on such a run, or joined to a node that is: a stub of one step off a run
  auto joined = [&](const std::map<int, BoolVar>& edges, int n, int other) -> std::optional<BoolVar> {
    auto e = edges.find(n);
    if (e == edges.end()) return std::nullopt;
    auto q = on[other].find(n);
    if (q == on[other].end()) return std::nullopt;
    return all_of({e->second, q->second});
  };
  for (int v = 0; v < NV; ++v) {
    const int i = G.col(v), k = G.trk(v);
    for (const auto& o : own2[v]) {
      std::vector<BoolVar> ways = {o.v.Not(), on[v].at(o.net)};
      if (k + 1 < T) if (auto w = joined(detail.up2[v], o.net, v + G.nx)) ways.push_back(*w);
      if (k > 1) if (auto w = joined(detail.up2[v - G.nx], o.net, v - G.nx)) ways.push_back(*w);
      if (i + 1 < G.nx) if (auto w = joined(detail.right2[v], o.net, v + 1)) ways.push_back(*w);
      if (i > 0) if (auto w = joined(detail.right2[v - 1], o.net, v - 1)) ways.push_back(*w);
      m.AddBoolOr(ways);
    }
  }
}

// access points: room for a Via1 on a pin track of a site line, and for the block's minimum-area
// Via1 Metal2 beside it, clear of in-cell Metal2 on the tracks it spans
void add_access_points(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  const int lines_all = static_cast<int>(G.m2col.size());
  const i64 window = access_clearance(detail.r);
  for (int l = 0; l < lines_all; ++l)
    for (int k = 1; k < G.T; ++k) {
      int a = G.id(G.m2col[l], k);
      std::map<int, std::vector<BoolVar>> ways;
      for (const auto& d : G.acc_ok[a]) {
        BoolVar w = m.NewBoolVar();
        detail.hold(w, d.needs);
        detail.landings.push_back({d.net, a, d.standing, true, w});
        ways[d.net].push_back(w);
      }
      for (auto& [n, ws] : ways) {
        BoolVar b = m.NewBoolVar();
        either(m, b, ws);
        m.AddAtMostOne(ws);
        m.AddImplication(b, *detail.own_of(a, n));
        for (int j = 0; j < G.nx; ++j) {
          if (std::llabs(G.xs[j] - G.xs[G.m2col[l]]) >= window) continue;
          for (int kk = k - 1; kk <= k + 1; ++kk) {
            if (kk < 1 || kk >= G.T) continue;
            for (const auto& o : detail.own2[G.id(j, kk)]) m.AddBoolOr({b.Not(), o.v.Not()});
          }
        }
        detail.accs.push_back({n, a, l, b});
      }
    }
}

// a landing widens its node along the track, and keeps M1_b from contacts and other landings on
// the neighbouring tracks, where the track pitch alone does not carry it
void add_landings(Detail& detail) {
  const Grid& G = detail.G;
  const GridRules& gr = G.gr;
  const Rules& r = detail.r;
  CpModelBuilder& m = detail.m;
  const auto& landings = detail.landings;
  const double m1_b = static_cast<double>(r.nm("M1_b"));
  for (size_t i = 0; i < landings.size(); ++i) {
    const auto& L = landings[i];
    const int k = G.trk(L.node);
    const i64 reach = G.via_reach(L.standing) + gr.node_reach + r.nm("M1_b");
    for (int j = 0; j < G.nx; ++j) {
      i64 d = std::llabs(G.xs[j] - G.xs[G.col(L.node)]);
      if (j == G.col(L.node) || d < gr.wire_pitch || d >= reach) continue;
      int b = G.id(j, k);
      if (!detail.own[b].empty()) wire_rule(detail, L.node, b, {{L.net, L.v}});
    }
    const Rect pad = G.via_pad(L.node, L.standing, r);
    for (size_t g = 0; g < G.pads.size(); ++g)
      for (size_t q = 0; q < G.pads[g].size(); ++q) {
        const auto& P = G.pads[g][q];
        if (std::abs(G.trk(P.node) - k) == 1 && gap(P.po->core, pad) < m1_b) m.AddBoolOr({L.v.Not(), detail.pc[g][q].Not()});
      }
    for (size_t j = i + 1; j < landings.size(); ++j) {
      const auto& M = landings[j];
      if (std::abs(G.trk(M.node) - k) != 1 || M.node == L.node) continue;
      const Rect other = G.via_pad(M.node, M.standing, r);
      bool joined = M.net == L.net && G.col(M.node) == G.col(L.node);
      if (!joined && gap(pad, other) < m1_b) m.AddBoolOr({L.v.Not(), M.v.Not()});
    }
  }
}

// M1_d: the piece under a Via1 holds at least its pad, the run of its track through it, and the
// strips and GatPoly contacts on that run; a wire across the tracks holds M1_d by itself
void add_via_area(Detail& detail) {
  const Grid& G = detail.G;
  const GridRules& gr = G.gr;
  const CellLayout& c = *G.c;
  const Template& t = *G.t;
  const Rules& r = detail.r;
  CpModelBuilder& m = detail.m;
  const auto& hedges = detail.hedges;
  const auto& pc = detail.pc;
  const int T = G.T;
  std::map<std::pair<int, int>, std::vector<BoolVar>> across_at;  // (node, net): wires across the tracks
  for (const auto& e : detail.vedges) {
    across_at[{e.a, e.n}].push_back(e.u);
    if (e.b >= 0) across_at[{e.b, e.n}].push_back(e.u);
  }
  const double m1_d = r.um("M1_d") * 1e6;
  for (int a0 = 0; a0 < G.nodes(); ++a0)
      for (auto& [n, b] : detail.via[a0]) {
        const int i = G.col(a0), k = G.trk(a0);
        if (G.big[a0]) continue;
        const i64 y = t.track_y(k), h = gr.node_reach;
        std::vector<Rect> pads;
        for (const auto& d : G.via_ok[a0])
          if (d.net == n) pads.push_back(G.via_pad(a0, d.standing, r));
        auto edge = [&](int j) -> std::optional<BoolVar> {  // (j, j + 1) on track k
          const auto& use = hedges[detail.hedge_at.at({G.id(j, k), G.id(j + 1, k)})].use;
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
}

// each port's access points on two lines at least, where pins are Metal1
void add_access_lines(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  const int NN = static_cast<int>(G.nets.size());
  if (G.metal2 == Metal2Use::Tracks) return;
  for (int n = 0; n < NN; ++n) {
    if (!G.port[n]) continue;
    std::map<int, std::vector<BoolVar>> by_line;
    for (const auto& A : detail.accs) if (A.net == n) by_line[A.line].push_back(A.v);
    LinearExpr distinct;
    for (auto& [l, v] : by_line) {
      BoolVar any = m.NewBoolVar();
      m.AddBoolOr(v).OnlyEnforceIf(any);
      distinct += any;
    }
    m.AddGreaterOrEqual(distinct, 2).OnlyEnforceIf(detail.act[n]);
  }
}

// the gap cut: each crossing net crosses in Metal1 or Metal2, and Metal1 crossings of
// distinct nets fit the lanes
void add_gap_cut(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  if (!G.gap_cut) return;
  LinearExpr m1_crossings;
  for (int n : G.crossing) {
    std::vector<BoolVar> in_m1, any;
    for (const auto& e : detail.vedges)
      if (e.n == n && e.b >= 0 && G.trk(e.a) == G.kc) in_m1.push_back(e.u);
    BoolVar c1 = m.NewBoolVar();
    either(m, c1, in_m1);
    m1_crossings += c1;
    any.push_back(c1);
    for (int i = 0; i < G.nx; ++i) {
      auto it = detail.up2[G.id(i, G.kc)].find(n);
      if (it != detail.up2[G.id(i, G.kc)].end()) any.push_back(it->second);
    }
    m.AddBoolOr(any);
  }
  m.AddLessOrEqual(m1_crossings, detail.lanes);
}

// connectivity: a single-commodity flow per net from its root to every node it owns
void add_connectivity(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  const auto& pc = detail.pc;
  const int NN = static_cast<int>(G.nets.size()), NV = G.nodes();
  for (int n = 0; n < NN; ++n) {
    std::map<int, LinearExpr> demand;  // node key -> units it takes
    // keys: M1 node v; Metal2 node 1e6 + v; gate g: 2e6 + g; rail: 3e6
    auto key2 = [&](int v) { return 1000000 + v; };
    int root = -1;
    for (int v = 0; v < NV; ++v)
      if (auto o = detail.own_of(v, n)) {
        demand[v] += *o;
        if (root < 0 && G.fixed[v] == n) root = v;
      }
    for (int v = 0; v < NV; ++v)
      if (auto o = detail.own2_of(v, n)) demand[key2(v)] += *o;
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
    for (const auto& e : detail.hedges) {
      auto it = e.use.find(n);
      if (it != e.use.end()) arc(e.a, e.b, it->second, false);
    }
    for (const auto& e : detail.vedges)
      if (e.n == n) arc(e.a, e.b >= 0 ? e.b : 3000000, e.u, e.fixed);
    for (size_t g = 0; g < G.pads.size(); ++g)
      for (size_t q = 0; q < G.pads[g].size(); ++q)
        if (G.pads[g][q].net == n) arc(2000000 + static_cast<int>(g), G.pads[g][q].node, pc[g][q], false);
    for (int v = 0; v < NV; ++v) {
      auto up = detail.up2[v].find(n);
      if (up != detail.up2[v].end()) arc(key2(v), key2(v + G.nx), up->second, false);
      auto right = detail.right2[v].find(n);
      if (right != detail.right2[v].end()) arc(key2(v), key2(v + 1), right->second, false);
      auto vi = detail.via[v].find(n);
      if (vi != detail.via[v].end()) arc(v, key2(v), vi->second, false);
    }
    LinearExpr total;
    for (auto& [v, d] : demand) if (v != root) total += d;
    for (auto& [v, d] : demand) {
      LinearExpr want = v == root ? -total : d;
      if (!bal.count(v)) {
        m.AddEquality(want, 0).OnlyEnforceIf(detail.act[n]);
        continue;
      }
      m.AddEquality(bal[v], want).OnlyEnforceIf(detail.act[n]);
    }
  }
}
}  // namespace bx
