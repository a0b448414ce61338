#include "route_internal.hpp"
#include <algorithm>
#include <cmath>
#include <map>
#include <optional>

namespace bx {
using namespace operations_research::sat;

Detail::Detail(const Grid& grid, const Rules& rules, const GapCount& count)
    : G(grid), r(rules), lines(count.m2_lines), NL(count.m2_lines > 0 ? static_cast<int>(grid.m2col.size()) : 0),
      lanes(count.lanes) {}

std::optional<BoolVar> Detail::own_of(int v, int n) const {
  for (const auto& o : own[v]) if (o.net == n) return o.v;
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
  // Metal2 runs only across the tracks, so a net with terminals on both sides of a line between
  // two columns crosses it on some track in Metal1 (a gate counts on a side when every place of
  // its contact is there)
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

// Metal2 on the site lines, Via1 between, access points for the ports
void add_metal2_lines(Detail& detail) {
  const Grid& G = detail.G;
  const GridRules& gr = G.gr;
  CpModelBuilder& m = detail.m;
  auto& own2 = detail.own2;
  auto& via = detail.via;
  auto& e2 = detail.e2;
  const int T = G.T, NL = detail.NL, lines_all = static_cast<int>(G.m2col.size());
  own2.assign(NL, std::vector<std::vector<Own>>(T));
  via.assign(NL, std::vector<std::map<int, BoolVar>>(T));
  e2.assign(NL, std::vector<std::map<int, BoolVar>>(T));
  detail.line_used.resize(lines_all);
  for (int l = 0; l < lines_all; ++l) detail.line_used[l] = l < NL ? m.NewBoolVar() : m.FalseVar();
  for (int l = 0; l < NL; ++l) {
    int i = G.m2col[l];
    std::vector<BoolVar> all;
    for (int k = 1; k < T; ++k) {
      int v = G.id(i, k);
      for (int n : G.cand2[v]) {
        BoolVar b = m.NewBoolVar();
        own2[l][k].push_back({n, b, false});
        all.push_back(b);
        std::vector<BoolVar> ways;
        for (const auto& d : G.via_ok[v]) {
          if (d.net != n) continue;
          BoolVar w = m.NewBoolVar();
          detail.hold(w, d.needs);
          detail.landings.push_back({n, v, l, d.standing, false, w});
          ways.push_back(w);
        }
        if (ways.empty()) continue;
        BoolVar vb = m.NewBoolVar();
        either(m, vb, ways);
        m.AddAtMostOne(ways);
        m.AddImplication(vb, b);
        m.AddImplication(vb, *detail.own_of(v, n));
        via[l][k][n] = vb;
      }
      if (own2[l][k].size() > 1) {
        std::vector<BoolVar> bs;
        for (const auto& o : own2[l][k]) bs.push_back(o.v);
        m.AddAtMostOne(bs);
      }
    }
    either(m, detail.line_used[l], all);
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
  if (NL > 0 && detail.lines < lines_all) {
    LinearExpr used;
    for (int l = 0; l < NL; ++l) used += detail.line_used[l];
    m.AddLessOrEqual(used, detail.lines);
  }
}

// access points: room for a Via1 on a pin track of a Metal2 line without in-cell Metal2
void add_access_points(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  const int lines_all = static_cast<int>(G.m2col.size());
  for (int l = 0; l < lines_all; ++l)
    for (int k = 1; k < G.T; ++k) {
      int a = G.id(G.m2col[l], k);
      std::map<int, std::vector<BoolVar>> ways;
      for (const auto& d : G.acc_ok[a]) {
        BoolVar w = m.NewBoolVar();
        detail.hold(w, d.needs);
        detail.landings.push_back({d.net, a, l, d.standing, true, w});
        ways[d.net].push_back(w);
      }
      for (auto& [n, ws] : ways) {
        BoolVar b = m.NewBoolVar();
        either(m, b, ws);
        m.AddAtMostOne(ws);
        m.AddImplication(b, *detail.own_of(a, n));
        m.AddImplication(b, detail.line_used[l].Not());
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
  for (int l = 0; l < detail.NL; ++l)
    for (int k = 1; k < T; ++k)
      for (auto& [n, b] : detail.via[l][k]) {
        const int i = G.m2col[l], a0 = G.id(i, k);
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

// each port's access points on two lines at least
void add_access_lines(Detail& detail) {
  const Grid& G = detail.G;
  CpModelBuilder& m = detail.m;
  const int NN = static_cast<int>(G.nets.size());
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
    for (int l = 0; l < detail.NL; ++l) {
      auto it = detail.e2[l][G.kc].find(n);
      if (it != detail.e2[l][G.kc].end()) any.push_back(it->second);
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
  const int NN = static_cast<int>(G.nets.size()), NV = G.nodes(), T = G.T, NL = detail.NL;
  for (int n = 0; n < NN; ++n) {
    std::map<int, LinearExpr> demand;  // node key -> units it takes
    // keys: M1 node v; Metal2 node 1e6 + l * T + k; gate g: 2e6 + g; rail: 3e6
    auto key2 = [&](int l, int k) { return 1000000 + l * T + k; };
    int root = -1;
    for (int v = 0; v < NV; ++v)
      if (auto o = detail.own_of(v, n)) {
        demand[v] += *o;
        if (root < 0 && G.fixed[v] == n) root = v;
      }
    for (int l = 0; l < NL; ++l)
      for (int k = 1; k < T; ++k)
        for (const auto& o : detail.own2[l][k]) if (o.net == n) demand[key2(l, k)] += o.v;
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
    for (int l = 0; l < NL; ++l)
      for (int k = 1; k < T; ++k) {
        auto it = detail.e2[l][k].find(n);
        if (it != detail.e2[l][k].end()) arc(key2(l, k), key2(l, k + 1), it->second, false);
        auto vi = detail.via[l][k].find(n);
        if (vi != detail.via[l][k].end()) arc(G.id(G.m2col[l], k), key2(l, k), vi->second, false);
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
