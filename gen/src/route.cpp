#include "route.hpp"
#include <algorithm>
#include <map>
#include <optional>
#include <set>

namespace bx {
using namespace operations_research::sat;

namespace {
struct Node { i64 x, y; int j; };
struct Edge { int a, b; Rect rect; };
// A Metal1 shape the model reasons about: fixed to one net, or owned through literals.
struct Shape {
  Rect rect;
  std::string fixed_net;                       // non-empty: always drawn, for this net
  std::map<std::string, BoolVar> own;          // otherwise: drawn for net n when own[n]
};
}  // namespace

RouteResult route(const Netlist& nl, CellLayout& c, const Template& t, const Rules& r, const SolverLimits& lim) {
  RouteResult res;
  res.info.stage = "route";
  const i64 hw = r.nm("M1_a") / 2;
  const i64 sp = r.nm("M1_b");
  const i64 W = c.width;
  // Grid lines: diffusion columns, gate columns, Metal2 pin tracks; a line keeps its Metal1
  // M1_b/2 from the cell's sides so that abutted cells stay clean.
  std::set<i64> xs_set;
  for (i64 x : c.sd_columns) xs_set.insert(x);
  for (const auto& T : c.terminals)
    for (const auto& po : T.pads) xs_set.insert(T.x + po.dx);
  std::set<i64> m2x;
  for (i64 x = t.m2_x0; x < W; x += t.m2_pitch) { xs_set.insert(x); m2x.insert(x); }
  std::vector<i64> xs;
  for (i64 x : xs_set)
    if (x - hw >= sp / 2 && x + hw <= W - sp / 2) xs.push_back(x);
  const int nx = static_cast<int>(xs.size()), ny = t.track_count + 1;  // rows 0 and track_count are rails
  auto nid = [&](int i, int j) { return j * nx + i; };
  std::vector<Node> nodes;
  for (int j = 0; j < ny; ++j)
    for (int i = 0; i < nx; ++i) nodes.push_back({xs[i], t.track_y(j), j});
  std::vector<Edge> edges;
  for (int j = 1; j < t.track_count; ++j)
    for (int i = 0; i + 1 < nx; ++i)
      edges.push_back({nid(i, j), nid(i + 1, j), {xs[i] - hw, t.track_y(j) - hw, xs[i + 1] + hw, t.track_y(j) + hw}});
  for (int j = 0; j < t.track_count; ++j)
    for (int i = 0; i < nx; ++i) {
      i64 y0 = j == 0 ? 0 : t.track_y(j) - hw;
      i64 y1 = j + 1 == t.track_count ? t.height : t.track_y(j + 1) + hw;
      edges.push_back({nid(i, j), nid(i, j + 1), {xs[i] - hw, y0, xs[i] + hw, y1}});
    }
  // Terminals and the nodes they hold.
  std::vector<std::string> node_net(nodes.size());
  std::vector<int> node_term(nodes.size(), -1);
  std::vector<std::vector<int>> term_nodes(c.terminals.size());
  auto node_at = [&](i64 x, int j) -> int {
    for (int i = 0; i < nx; ++i) if (xs[i] == x) return nid(i, j);
    return -1;
  };
  const int V = static_cast<int>(nodes.size());  // gate terminal k has the virtual node V + k
  for (size_t k = 0; k < c.terminals.size(); ++k) {
    const auto& T = c.terminals[k];
    if (T.kind == Terminal::GatePad) {
      term_nodes[k].push_back(V + static_cast<int>(k));
      continue;
    }
    for (size_t v = 0; v < nodes.size(); ++v) {
      const auto& N = nodes[v];
      bool on = false;
      if (T.kind == Terminal::Rail) on = (N.j == 0 && T.net == "VSS") || (N.j == t.track_count && T.net == "VDD");
      else on = N.x == T.x && gap(rect_c(N.x, N.y, 2 * hw, 2 * hw), T.m1) == 0;
      if (!on) continue;
      if (!node_net[v].empty() && node_net[v] != T.net)
        throw Error("route: node at (" + std::to_string(N.x) + "," + std::to_string(N.y) + ") held by " + node_net[v] + " and " + T.net);
      node_net[v] = T.net;
      node_term[v] = static_cast<int>(k);
      term_nodes[k].push_back(static_cast<int>(v));
    }
    if (term_nodes[k].empty())
      throw Error("route: terminal of " + T.net + " at x=" + std::to_string(T.x) + " reaches no grid node");
  }
  // Nets to route: every net with a terminal; signal ports also need access points.
  std::map<std::string, std::vector<int>> net_terms;
  for (size_t k = 0; k < c.terminals.size(); ++k) net_terms[c.terminals[k].net].push_back(static_cast<int>(k));
  for (const auto& p : nl.ports)
    if (!nl.is_supply(p) && !net_terms.count(p)) throw Error("route: port " + p + " touches no device");
  std::vector<std::string> nets;
  for (const auto& [n, ts] : net_terms) nets.push_back(n);

  CpModelBuilder m;
  std::vector<Shape> shapes;
  // GatPoly contacts: exactly one position per gate, at least one Metal1 endcap at it.
  struct PadLit { int term; size_t opt; BoolVar v; int node; std::vector<BoolVar> caps; };
  std::vector<PadLit> padlits;
  std::vector<Shape> polys;  // GatPoly, for Gat_b between gates of different nets
  for (size_t k = 0; k < c.terminals.size(); ++k) {
    const auto& T = c.terminals[k];
    if (T.kind != Terminal::GatePad) {
      shapes.push_back({T.m1, T.net, {}});
      continue;
    }
    for (const auto& pr : T.poly) polys.push_back({pr, T.net, {}});
    std::vector<BoolVar> one;
    for (size_t o = 0; o < T.pads.size(); ++o) {
      const auto& po = T.pads[o];
      int v = node_at(T.x + po.dx, t.gate_track);
      if (v < 0) continue;  // off the usable grid (too near the cell's side)
      PadLit pl{static_cast<int>(k), o, m.NewBoolVar(), v, {}};
      shapes.push_back({po.core, "", {{T.net, pl.v}}});
      polys.push_back({po.poly, "", {{T.net, pl.v}}});
      for (const auto& ec : po.endcaps) {
        BoolVar e = m.NewBoolVar();
        m.AddImplication(e, pl.v);
        shapes.push_back({ec, "", {{T.net, e}}});
        pl.caps.push_back(e);
      }
      m.AddBoolOr(pl.caps).OnlyEnforceIf(pl.v);
      one.push_back(pl.v);
      padlits.push_back(pl);
    }
    if (one.empty()) throw Error("route: the gate of " + T.net + " at x=" + std::to_string(T.x) + " has no contact position on the grid");
    m.AddExactlyOne(one);
  }
  for (size_t i = 0; i < polys.size(); ++i)
    for (size_t j = i + 1; j < polys.size(); ++j) {
      const Shape &A = polys[i], &B = polys[j];
      std::string na = A.fixed_net.empty() ? A.own.begin()->first : A.fixed_net;
      std::string nb = B.fixed_net.empty() ? B.own.begin()->first : B.fixed_net;
      if (na == nb || gap(A.rect, B.rect) >= static_cast<double>(gate_space(r))) continue;
      std::vector<BoolVar> cl;
      if (A.fixed_net.empty()) cl.push_back(A.own.begin()->second.Not());
      if (B.fixed_net.empty()) cl.push_back(B.own.begin()->second.Not());
      if (cl.empty()) throw Error("route: GatPoly of " + na + " and " + nb + " closer than Gat_b");
      m.AddBoolOr(cl);
    }
  // Each net routes within its terminals' span and two sites either side of it (rails span the
  // cell, so supply nets reach everywhere); this bounds the model's size on wide cells.
  std::map<std::string, std::pair<i64, i64>> span;
  for (const auto& T : c.terminals) {
    if (T.kind == Terminal::Rail) { span[T.net] = {0, W}; continue; }
    auto it = span.find(T.net);
    if (it == span.end()) span[T.net] = {T.x, T.x};
    else { it->second.first = std::min(it->second.first, T.x); it->second.second = std::max(it->second.second, T.x); }
  }
  auto in_span = [&](const std::string& n, const Rect& rr) {
    const auto& sp2 = span.at(n);
    return rr.x1 >= sp2.first - 2 * t.site_w && rr.x0 <= sp2.second + 2 * t.site_w;
  };
  // Edge ownership. An edge whose both ends lie in one terminal is that terminal's own metal.
  std::vector<std::map<std::string, BoolVar>> use(edges.size());
  std::vector<std::string> fixed_edge(edges.size());
  for (size_t e = 0; e < edges.size(); ++e) {
    const auto& E = edges[e];
    int ta = node_term[E.a], tb = node_term[E.b];
    if (ta >= 0 && ta == tb) { fixed_edge[e] = c.terminals[ta].net; continue; }
    for (const auto& n : nets) {
      if (!node_net[E.a].empty() && node_net[E.a] != n) continue;
      if (!node_net[E.b].empty() && node_net[E.b] != n) continue;
      if (node_net[E.a].empty() && node_net[E.b].empty() && !in_span(n, E.rect)) continue;
      use[e][n] = m.NewBoolVar();
    }
    if (use[e].empty()) continue;
    shapes.push_back({E.rect, "", use[e]});
    std::vector<BoolVar> us;
    for (auto& [n, v] : use[e]) us.push_back(v);
    m.AddAtMostOne(us);
  }
  // Access points for signal ports: a Via1 landing pad at a Metal2 track on a pin track.
  struct Acc { std::string net; int node; BoolVar v; };
  std::vector<Acc> accs;
  const i64 padl = via1_pad_long(r), pads = via1_pad_short(r);
  std::map<std::string, std::map<i64, std::vector<BoolVar>>> acc_by_x;
  for (const auto& n : nets) {
    if (nl.is_supply(n) || !nl.is_port(n)) continue;
    for (int k : t.m1_tracks)
      for (int i = 0; i < nx; ++i) {
        if (!m2x.count(xs[i])) continue;
        int v = nid(i, k);
        if (!node_net[v].empty() && node_net[v] != n) continue;
        Rect pr = rect_c(xs[i], t.track_y(k), padl, pads);
        if (!in_span(n, pr)) continue;
        if (pr.x0 < sp / 2 || pr.x1 > W - sp / 2) continue;
        BoolVar a = m.NewBoolVar();
        accs.push_back({n, v, a});
        acc_by_x[n][xs[i]].push_back(a);
        shapes.push_back({pr, "", {{n, a}}});
      }
    // At least two access points on distinct Metal2 tracks.
    LinearExpr distinct;
    for (auto& [x, v] : acc_by_x[n]) {
      BoolVar any = m.NewBoolVar();
      m.AddBoolOr(v).OnlyEnforceIf(any);
      distinct += any;
    }
    m.AddGreaterOrEqual(distinct, 2);
  }
  // Flow: one tree per net from its first terminal to every other terminal and access point.
  std::vector<std::vector<int>> inc(nodes.size());
  for (size_t e = 0; e < edges.size(); ++e) { inc[edges[e].a].push_back(static_cast<int>(e)); inc[edges[e].b].push_back(static_cast<int>(e)); }
  for (const auto& n : nets) {
    const auto& ts = net_terms[n];
    std::vector<const Acc*> na;
    for (const auto& a : accs) if (a.net == n) na.push_back(&a);
    const int cap = static_cast<int>(ts.size() - 1 + na.size());
    if (cap == 0) continue;
    std::map<int, LinearExpr> bal;  // inflow - outflow per node
    for (size_t e = 0; e < edges.size(); ++e) {
      bool fixed = fixed_edge[e] == n;
      if (!fixed && !use[e].count(n)) continue;
      IntVar fab = m.NewIntVar({0, cap}), fba = m.NewIntVar({0, cap});
      if (!fixed) {
        BoolVar u = use[e].at(n);
        m.AddLessOrEqual(fab + fba, cap * LinearExpr(u));
        m.AddGreaterOrEqual(fab + fba, u);  // no used edge without flow: no dangling stubs
      }
      bal[edges[e].b] += fab - fba;
      bal[edges[e].a] += fba - fab;
    }
    // A gate terminal reaches the grid through the contact position the solver picks.
    for (const auto& pl : padlits) {
      if (c.terminals[pl.term].net != n) continue;
      IntVar fab = m.NewIntVar({0, cap}), fba = m.NewIntVar({0, cap});
      m.AddLessOrEqual(fab + fba, cap * LinearExpr(pl.v));
      int sv = V + pl.term;
      bal[pl.node] += fab - fba;
      bal[sv] += fba - fab;
    }
    // Nodes of one terminal are joined by the terminal's own metal: free arcs along them.
    for (int k : ts) {
      const auto& tn = term_nodes[k];
      for (size_t q = 0; q + 1 < tn.size(); ++q) {
        IntVar fab = m.NewIntVar({0, cap}), fba = m.NewIntVar({0, cap});
        bal[tn[q + 1]] += fab - fba;
        bal[tn[q]] += fba - fab;
      }
    }
    std::map<int, LinearExpr> demand;
    int root = term_nodes[ts[0]][0];
    LinearExpr supply = static_cast<int64_t>(ts.size() - 1);
    for (size_t q = 1; q < ts.size(); ++q) demand[term_nodes[ts[q]][0]] += 1;
    for (const auto* a : na) { demand[a->node] += a->v; supply += a->v; }
    demand[root] -= supply;
    std::set<int> all;
    for (auto& [v, _] : bal) all.insert(v);
    for (auto& [v, _] : demand) all.insert(v);
    for (int v : all) {
      if (!bal.count(v)) {
        // An access point or terminal with no usable edge: it cannot be reached.
        m.AddEquality(demand[v], 0);
        continue;
      }
      m.AddEquality(bal[v], demand.count(v) ? demand[v] : LinearExpr(0));
    }
  }
  // Metal1 conflicts: shapes of two nets closer than M1_b; shapes of one net that neither touch
  // nor are bridged by a third of its shapes across their gap (a notch or a gap below M1_b).
  auto own = [&](const Shape& s, const std::string& n) -> std::optional<BoolVar> {
    if (!s.fixed_net.empty()) return std::nullopt;
    auto it = s.own.find(n);
    if (it == s.own.end()) return std::nullopt;
    return it->second;
  };
  auto nets_of = [&](const Shape& s) {
    std::vector<std::string> v;
    if (!s.fixed_net.empty()) v.push_back(s.fixed_net);
    else for (auto& [n, _] : s.own) v.push_back(n);
    return v;
  };
  for (size_t i = 0; i < shapes.size(); ++i)
    for (size_t j = i + 1; j < shapes.size(); ++j) {
      const Shape &A = shapes[i], &B = shapes[j];
      double d = gap(A.rect, B.rect);
      if (d >= static_cast<double>(sp)) continue;
      auto na = nets_of(A), nb = nets_of(B);
      // Two nets: A drawn for n1 and B drawn for any other net cannot both be. One linear
      // constraint per net of A: own(A, n1) + (B drawn) - own(B, n1) <= 1.
      auto drawn = [&](const Shape& S) -> LinearExpr {
        if (!S.fixed_net.empty()) return 1;
        LinearExpr e;
        for (auto& [n, v] : S.own) e += v;
        return e;
      };
      for (const auto& n1 : na) {
        bool other = false;
        for (const auto& n2 : nb) other |= n2 != n1;
        if (!other) continue;
        auto o1 = own(A, n1), o2 = own(B, n1);
        if (!o1 && !B.fixed_net.empty()) throw Error("route: fixed Metal1 of " + n1 + " and " + B.fixed_net + " closer than M1_b");
        LinearExpr lhs = o1 ? LinearExpr(*o1) : LinearExpr(1);
        lhs += drawn(B);
        if (o2) lhs -= *o2;
        else if (B.fixed_net == n1) lhs -= 1;
        m.AddLessOrEqual(lhs, 1);
      }
      // One net: A and B apart by less than M1_b need a third shape of theirs across the gap.
      if (d > 0)
        for (const auto& n1 : na) {
          if (std::find(nb.begin(), nb.end(), n1) == nb.end()) continue;
          std::vector<BoolVar> cl;
          if (auto o1 = own(A, n1)) cl.push_back(o1->Not());
          if (auto o2 = own(B, n1)) cl.push_back(o2->Not());
          Rect gb = gap_box(A.rect, B.rect);
          bool fixed_bridge = false;
          for (const auto& S : shapes) {
            if (&S == &A || &S == &B || !covers(S.rect, gb)) continue;
            if (S.fixed_net == n1) { fixed_bridge = true; break; }
            if (auto o = own(S, n1)) cl.push_back(*o);
          }
          if (fixed_bridge) continue;
          if (cl.empty()) continue;  // two fixed shapes of one net: the placement's own spacing
          m.AddBoolOr(cl);
        }
    }
  // No objective: the search tries "unused" first on every wire, so the first tree it proves
  // carries no wire that the constraints do not ask for.
  std::vector<BoolVar> order;
  for (auto& ue : use) for (auto& [n, v] : ue) order.push_back(v);
  m.AddDecisionStrategy(order, DecisionStrategyProto::CHOOSE_FIRST, DecisionStrategyProto::SELECT_MIN_VALUE);
  auto resp = solve(m, lim, res.info);
  if (resp.status() == CpSolverStatus::INFEASIBLE) return res;
  if (resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE)
    throw Error("route: solver status " + res.info.status + " (UNKNOWN or a hit limit is a failure); model " +
                std::to_string(res.info.variables) + " variables, " + std::to_string(res.info.constraints) +
                " constraints, deterministic time " + std::to_string(res.info.deterministic_time));
  // A satisfaction model has no objective: FEASIBLE and OPTIMAL mean the same, a proved solution.
  res.feasible = true;
  // A flow may circulate on wires that reach nothing (the model bounds flow, not cycles): keep
  // only the wires that touch, through wires of their own net, a terminal of that net.
  std::vector<std::string> edge_net(edges.size());
  for (size_t e = 0; e < edges.size(); ++e) {
    edge_net[e] = fixed_edge[e];
    for (auto& [nn, v] : use[e]) if (SolutionBooleanValue(resp, v)) edge_net[e] = nn;
  }
  std::vector<char> keep(edges.size(), 0);
  for (const auto& n : nets) {
    std::vector<Rect> reached;
    for (const auto& T : c.terminals)
      if (T.net == n) {
        reached.push_back(T.m1);
        for (const auto& pl : padlits)
          if (pl.term >= 0 && &c.terminals[pl.term] == &T && SolutionBooleanValue(resp, pl.v))
            reached.push_back(T.pads[pl.opt].core);
      }
    for (bool grew = true; grew;) {
      grew = false;
      for (size_t e = 0; e < edges.size(); ++e) {
        if (keep[e] || edge_net[e] != n) continue;
        for (const auto& q : reached)
          if (gap(q, edges[e].rect) == 0) { keep[e] = 1; reached.push_back(edges[e].rect); grew = true; break; }
      }
    }
  }
  for (size_t e = 0; e < edges.size(); ++e) {
    if (edge_net[e].empty() || !keep[e]) continue;
    c.layers["Metal1"].push_back(edges[e].rect);
    c.net_m1[edge_net[e]].push_back(edges[e].rect);
  }
  for (const auto& T : c.terminals) {
    if (T.kind != Terminal::Strip) continue;
    c.layers["Metal1"].push_back(T.m1);
    c.net_m1[T.net].push_back(T.m1);
  }
  for (const auto& pl : padlits) {
    if (!SolutionBooleanValue(resp, pl.v)) continue;
    const auto& T = c.terminals[pl.term];
    const auto& po = T.pads[pl.opt];
    c.layers["GatPoly"].push_back(po.poly);
    c.layers["Cont"].push_back(po.cont);
    c.layers["Metal1"].push_back(po.core);
    c.net_m1[T.net].push_back(po.core);
    for (size_t e = 0; e < po.endcaps.size(); ++e)
      if (SolutionBooleanValue(resp, pl.caps[e])) {
        c.layers["Metal1"].push_back(po.endcaps[e]);
        c.net_m1[T.net].push_back(po.endcaps[e]);
      }
  }
  for (const auto& a : accs)
    if (SolutionBooleanValue(resp, a.v)) res.access[a.net].push_back({nodes[a.node].x, nodes[a.node].y});
  for (auto& [n, pts] : res.access) {
    std::sort(pts.begin(), pts.end());
    c.label_at[n] = pts.front();
  }
  return res;
}
}  // namespace bx
