#include "route_internal.hpp"
#include "lef.hpp"
#include <algorithm>
#include <functional>
#include <map>
#include <set>

namespace bx {
using namespace operations_research::sat;

namespace {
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

// The satisfaction model has no objective, so a solution may carry wires nothing needs: a
// wire that dangles, or one that only closes a loop. They are taken out while the net stays
// one tree and every piece of its Metal1 keeps M1_d. Taking metal away breaks no spacing; a
// notch it opens between two wires of one net is filled by the closing that follows.
void prune(const Grid& G, const std::vector<HEdge>& hedges, const std::vector<VEdge>& vedges,
           std::vector<int>& node_net, std::vector<int>& hnet, std::vector<char>& vuse, const std::vector<char>& keep,
           const std::vector<int>& pad_sel, const std::vector<int>& via_net, const std::vector<int>& m2_net,
           const std::vector<int>& up2_net, const std::vector<int>& right2_net, i64 loop_edge,
           const std::function<bool(int)>& area_ok) {
  const int NV = G.nodes();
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
    for (int v = 0; v < NV; ++v) {
      if (m2_net[v] != n) continue;
      need.insert(m2 + v);
      if (up2_net[v] == n) link(m2 + v, m2 + v + G.nx);
      if (right2_net[v] == n) link(m2 + v, m2 + v + 1);
      if (via_net[v] == n) link(v, m2 + v);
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

// the solution, as plain arrays
struct Solution {
  std::vector<int> node_net, hnet, pad_sel;
  std::vector<char> vuse, keep;
  std::vector<int> via_net, m2_net, up2_net, right2_net;  // per node: the net, or -1
  std::vector<char> via_across;
  std::vector<int> pin2;                                 // per Metal2 pin: taken
  std::vector<char> acc_on, landing_on, strip_along;
};

Solution read_solution(const Detail& detail, const CpSolverResponse& resp) {
  const Grid& G = detail.G;
  const int NV = G.nodes();
  auto val = [&](const BoolVar& b) { return SolutionBooleanValue(resp, b); };
  Solution solution;
  solution.node_net.assign(NV, -1);
  solution.hnet.assign(detail.hedges.size(), -1);
  solution.pad_sel.assign(G.pads.size(), -1);
  solution.vuse.assign(detail.vedges.size(), 0);
  solution.keep.assign(NV, 0);
  for (int v = 0; v < NV; ++v)
    for (const auto& o : detail.own[v]) if (o.fixed || val(o.v)) solution.node_net[v] = o.net;
  for (size_t e = 0; e < detail.hedges.size(); ++e)
    for (const auto& [n, u] : detail.hedges[e].use) if (val(u)) solution.hnet[e] = n;
  for (size_t e = 0; e < detail.vedges.size(); ++e) solution.vuse[e] = detail.vedges[e].fixed || val(detail.vedges[e].u);
  for (size_t g = 0; g < G.pads.size(); ++g)
    for (size_t q = 0; q < G.pads[g].size(); ++q)
      if (val(detail.pc[g][q])) { solution.pad_sel[g] = static_cast<int>(q); solution.keep[G.pads[g][q].node] = 1; }
  solution.via_net.assign(NV, -1);
  solution.m2_net.assign(NV, -1);
  solution.up2_net.assign(NV, -1);
  solution.right2_net.assign(NV, -1);
  solution.via_across.assign(NV, 0);
  for (int v = 0; v < NV; ++v) {
    for (auto& [n, b] : detail.via[v])
      if (val(b)) {
        solution.via_net[v] = n;
        solution.via_across[v] = val(detail.via_across[v].at(n));
        solution.keep[v] = 1;
      }
    for (const auto& o : detail.own2[v]) if (val(o.v)) solution.m2_net[v] = o.net;
    for (auto& [n, b] : detail.up2[v]) if (val(b)) solution.up2_net[v] = n;
    for (auto& [n, b] : detail.right2[v]) if (val(b)) solution.right2_net[v] = n;
  }
  for (const auto& p : detail.pins2) solution.pin2.push_back(val(p.v));
  solution.acc_on.assign(detail.accs.size(), 0);
  for (size_t i = 0; i < detail.accs.size(); ++i)
    if (val(detail.accs[i].v)) { solution.acc_on[i] = 1; solution.keep[detail.accs[i].node] = 1; }
  for (int v = 0; v < NV; ++v) if (G.fixed[v] >= 0) solution.keep[v] = 1;
  solution.landing_on.assign(detail.landings.size(), 0);
  for (size_t i = 0; i < detail.landings.size(); ++i) solution.landing_on[i] = val(detail.landings[i].v);
  solution.strip_along.assign(G.c->terminals.size(), 0);
  for (const auto& [k, b] : detail.along) solution.strip_along[k] = val(b);
  return solution;
}

// each net's Metal1 as the arrays stand
std::vector<Rect> metal1(const Detail& detail, const Solution& solution, int n) {
  const Grid& G = detail.G;
  const CellLayout& c = *G.c;
  const Template& t = *G.t;
  const auto& hedges = detail.hedges;
  const i64 h = G.gr.node_reach;
  std::vector<Rect> rs;
  for (size_t k = 0; k < c.terminals.size(); ++k) {
    const auto& T2 = c.terminals[k];
    if (T2.kind == Terminal::Strip && T2.net == G.nets[n]) rs.push_back(solution.strip_along[k] ? T2.m1_along : T2.m1);
  }
  for (int v = 0; v < G.nodes(); ++v)
    if (solution.node_net[v] == n && G.fixed[v] < 0) rs.push_back(G.square(v));
  for (size_t e = 0; e < hedges.size(); ++e)
    if (solution.hnet[e] == n) {
      i64 y = t.track_y(G.trk(hedges[e].a));
      rs.push_back({G.xs[G.col(hedges[e].a)] - h, y - h, G.xs[G.col(hedges[e].b)] + h, y + h});
    }
  for (size_t i = 0; i < detail.vedges.size(); ++i) {
    const auto& e = detail.vedges[i];
    if (e.n != n || e.fixed || !solution.vuse[i]) continue;
    i64 x = G.xs[G.col(e.a)];
    i64 ya = t.track_y(G.trk(e.a));
    if (e.b >= 0) rs.push_back({x - h, ya - h, x + h, t.track_y(G.trk(e.b)) + h});
    else if (G.nets[e.n] == "VSS") rs.push_back({x - h, 0, x + h, ya + h});
    else rs.push_back({x - h, ya - h, x + h, t.height});
  }
  for (size_t g = 0; g < G.pads.size(); ++g)
    if (G.pads[g][solution.pad_sel[g]].net == n) rs.push_back(G.pads[g][solution.pad_sel[g]].po->core);
  for (size_t i = 0; i < detail.landings.size(); ++i) {
    const auto& L = detail.landings[i];
    if (L.net == n && !L.access && solution.landing_on[i]) rs.push_back(G.via_pad(L.node, L.standing, detail.r));
  }
  return rs;
}

// the solution drawn into the cell, its Metal1 closed and checked
void draw(const Detail& detail, const Solution& solution, CellLayout& c, RouteResult& res, bool checked = true) {
  const Grid& G = detail.G;
  const GridRules& gr = G.gr;
  const Template& t = *G.t;
  const Rules& r = detail.r;
  const int NN = static_cast<int>(G.nets.size());
  const double m1_b = static_cast<double>(r.nm("M1_b")), m1_d = r.um("M1_d") * 1e6;
  for (int n = 0; n < NN; ++n)
    for (const auto& shape : metal1(detail, solution, n)) c.net_m1[G.nets[n]].push_back(shape);
  for (size_t g = 0; g < G.pads.size(); ++g) {
    const auto& P = G.pads[g][solution.pad_sel[g]];
    for (const auto& shape : poly_of(*P.po)) c.layers["GatPoly"].push_back(shape);
    c.layers["Cont"].push_back(P.po->cont);
  }
  // Metal2: a wire's square at each node, wires between joined nodes, each Via1 with its endcaps
  // across or along the tracks, and each pin reaching past its tracks to hold Mn_d
  const i64 v1 = r.nm("V1_a"), w2 = gr.m2_width;
  const double mn_d = r.um("Mn_d") * 1e6;
  i64 pin_end = gr.m2_endcap;
  while (static_cast<double>(t.track_pitch + 2 * pin_end) * static_cast<double>(w2) < mn_d) pin_end += r.nm("grid");
  auto at = [&](int v) { return std::make_pair(G.xs[G.col(v)], t.track_y(G.trk(v))); };
  std::set<int> lines_used;
  for (int v = 0; v < G.nodes(); ++v) {
    const int n = solution.m2_net[v];
    if (n < 0) continue;
    auto& m2 = c.net_m2[G.nets[n]];
    const auto [x, y] = at(v);
    m2.push_back(rect_c(x, y, w2, w2));
    if (solution.up2_net[v] == n) m2.push_back({x - w2 / 2, y, x + w2 / 2, t.track_y(G.trk(v) + 1)});
    if (solution.right2_net[v] == n) m2.push_back({x, y - w2 / 2, G.xs[G.col(v) + 1], y + w2 / 2});
    if (solution.via_net[v] == n) {
      const Rect cut = rect_c(x, y, v1, v1);
      c.layers["Via1"].push_back(cut);
      c.net_via1[G.nets[n]].push_back(cut);
      m2.push_back(solution.via_across[v] ? rect_c(x, y, w2, 2 * gr.m2_endcap) : rect_c(x, y, 2 * gr.m2_endcap, w2));
    }
    if (G.site[G.col(v)]) lines_used.insert(G.col(v));
  }
  for (size_t p = 0; p < detail.pins2.size(); ++p) {
    if (!solution.pin2[p]) continue;
    const auto& pin = detail.pins2[p];
    const auto [x, y] = at(pin.node);
    c.net_m2[G.nets[pin.net]].push_back({x - w2 / 2, y - pin_end, x + w2 / 2, t.track_y(G.trk(pin.node) + 1) + pin_end});
    c.metal2_pins.insert(G.nets[pin.net]);
    c.label_at[G.nets[pin.net]] = {x, (y + t.track_y(G.trk(pin.node) + 1)) / 2};
  }
  c.metal2_lines = static_cast<int>(lines_used.size());
  const auto& accs = detail.accs;
  for (size_t i = 0; i < accs.size(); ++i)
    if (solution.acc_on[i]) res.access[G.nets[accs[i].net]].push_back({G.xs[G.col(accs[i].node)], t.track_y(G.trk(accs[i].node))});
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
  c.layers["Metal2"].clear();
  for (auto& [net, rs] : c.net_m2) {
    rs = close_gaps(rs, r.nm("Mn_b"));
    c.layers["Metal2"].insert(c.layers["Metal2"].end(), rs.begin(), rs.end());
  }
  if (!checked) return;
  for (auto a = c.net_m1.begin(); a != c.net_m1.end(); ++a)
    for (auto b = std::next(a); b != c.net_m1.end(); ++b)
      for (const auto& s1 : a->second)
        for (const auto& s2 : b->second)
          if (gap(s1, s2) < m1_b)
            throw Error("route: Metal1 of " + a->first + " and " + b->first + " closer than M1_b after notch filling (" +
                        um_str(s1.x0) + "," + um_str(s1.y0) + " " + um_str(s1.x1) + "," + um_str(s1.y1) + " and " + um_str(s2.x0) +
                        "," + um_str(s2.y0) + " " + um_str(s2.x1) + "," + um_str(s2.y1) + ")");
  const double m2_b = static_cast<double>(r.nm("Mn_b"));
  for (auto a = c.net_m2.begin(); a != c.net_m2.end(); ++a)
    for (auto b = std::next(a); b != c.net_m2.end(); ++b)
      for (const auto& s1 : a->second)
        for (const auto& s2 : b->second)
          if (gap(s1, s2) < m2_b)
            throw Error("route: Metal2 of " + a->first + " and " + b->first + " closer than Mn_b after notch filling (" +
                        um_str(s1.x0) + "," + um_str(s1.y0) + " " + um_str(s1.x1) + "," + um_str(s1.y1) + " and " + um_str(s2.x0) +
                        "," + um_str(s2.y0) + " " + um_str(s2.x1) + "," + um_str(s2.y1) + ")");
  // Every piece of Metal1 and Metal2 must hold its minimum area; the clauses make it so, and a
  // layout that breaks it is refused here rather than written.
  for (const auto& [net, rs] : c.net_m1)
    if (!pieces_hold(rs, m1_d)) throw Error("route: a Metal1 piece of " + net + " is below M1_d");
  for (const auto& [net, rs] : c.net_m2)
    if (!pieces_hold(rs, mn_d)) throw Error("route: a Metal2 piece of " + net + " is below Mn_d");
}
}  // namespace

RouteResult route(const Netlist& nl, CellLayout& c, const Template& t, const Rules& r, const SolverLimits& lim,
                  const RouteStep& step, const std::vector<CapacityCut>& cuts, bool elastic) {
  RouteResult res;
  res.info.stage = "route";
  res.count = count_gap(build_grid(nl, c, t, r), step.m2_lines);
  res.count.trunks = step.metal2 == Metal2Use::Tracks;
  if (res.count.refuted()) {
    res.refuted = true;
    res.info.status = "REFUTED_BY_COUNT";
    return res;
  }
  // stage 4's density count of the step, a relaxation of level 5a
  res.density = count_density(nl, c, t, r, step.metal2, {}, lim);
  if (res.density.refused) {
    res.refuted = true;
    res.info.status = "REFUTED_BY_COUNT";
    return res;
  }

  // level 5a: where each net runs
  TrunkRequest request;
  request.metal2 = step.metal2;
  request.diffusion_jumpers = true;
  request.cuts = cuts;
  request.elastic = elastic;
  // only the last step's trunk core returns to the placement
  request.core = step.metal2 == Metal2Use::Tracks;
  try {
    res.trunks = assign_trunks(nl, c, t, r, lim, request);
  } catch (SolveError& e) {
    e.info.step = step.name;
    throw;
  }
  if (!res.trunks.feasible) {
    res.core = res.trunks.core;
    return res;
  }
  // level 5b: the detail, each net within its trunks
  Grid G = build_grid(nl, c, t, r, &res.trunks, step.metal2);
  const int NN = static_cast<int>(G.nets.size());
  const GridRules& gr = G.gr;

  Detail detail(G, r, res.count);
  CpModelBuilder& m = detail.m;
  detail.one = m.TrueVar();
  // per net: its tree and its access points hold (assumed true; a core names the failing nets)
  detail.act.resize(NN);
  for (int n = 0; n < NN; ++n) detail.act[n] = m.NewBoolVar();
  std::vector<ClauseFamily> families;
  auto family = [&](const char* name, void (*add)(Detail&), int penalty = 1) {
    const int first = m.Proto().constraints_size();
    add(detail);
    ClauseFamily f{name, {}, penalty};
    for (int c = first; c < m.Proto().constraints_size(); ++c) f.constraints.push_back(c);
    families.push_back(f);
  };
  // the model's own structure costs more to let go than any rule
  family("ownership", add_ownership, 100);
  family("strip shapes", add_strip_shapes);
  family("Metal1 tracks", add_tracks);
  family("Metal1 spacing", add_wire_rule);
  family("Metal1 across", add_across);
  family("gate contacts", add_gate_contacts);
  family("Metal2", add_metal2);
  family("Metal2 pins", add_pins2);
  family("Metal2 spacing", add_metal2_spacing);
  family("Mn_d", add_metal2_area);
  family("access points", add_access_points);
  family("landings", add_landings);
  family("M1_d at Via1", add_via_area);
  family("access lines", add_access_lines);
  family("gap cut", add_gap_cut);
  family("connectivity", add_connectivity, 100);

  // No objective: the search tries "not owned" first, so the first tree it proves carries no
  // metal the constraints do not ask for.
  m.AddDecisionStrategy(detail.decide, DecisionStrategyProto::CHOOSE_FIRST, DecisionStrategyProto::SELECT_MIN_VALUE);
  // The flows prove a net unroutable through the LP relaxation: at CP-SAT's level 2 the C-element's
  // Metal1-only step is refuted in a third of the deterministic time of the default level.
  SolverLimits rl = lim;
  rl.linearization = 2;
  CpModelBuilder core_model = m;
  for (const auto& a : detail.act) m.FixVariable(a, true);
  auto resp = solve(m, rl, res.info);
  // the elastic run: the fewest families let go, and the layout they leave drawn unchecked
  if (elastic && resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE) {
    res.elastic_info.stage = "route-elastic";
    auto er = solve_elastic(m, families, rl, res.elastic_info, res.elastic_broken);
    if (er.status() == CpSolverStatus::OPTIMAL || er.status() == CpSolverStatus::FEASIBLE)
      draw(detail, read_solution(detail, er), c, res, false);
    return res;
  }
  if (resp.status() == CpSolverStatus::INFEASIBLE) {
    if (step.m2_lines >= 0) return res;
    // the last step: which nets fail together
    core_model.AddAssumptions(detail.act);
    res.core_info.stage = "route-core";
    auto cr = solve(core_model, rl, res.core_info);
    std::set<int> idx(cr.sufficient_assumptions_for_infeasibility().begin(), cr.sufficient_assumptions_for_infeasibility().end());
    res.core_x0 = c.width;
    res.core_x1 = 0;
    for (int n = 0; n < NN; ++n) {
      if (cr.status() == CpSolverStatus::INFEASIBLE && !idx.empty() && !idx.count(detail.act[n].index())) continue;
      res.core.push_back(G.nets[n]);
      for (const auto& T2 : c.terminals) {
        if (T2.net != G.nets[n] || T2.kind == Terminal::Rail) continue;
        res.core_x0 = std::min(res.core_x0, T2.x);
        res.core_x1 = std::max(res.core_x1, T2.x);
      }
    }
    return res;
  }
  res.info.step = step.name;
  if (resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE)
    throw SolveError("route: solver status " + res.info.status + " (UNKNOWN or a hit limit is a failure); step " + step.name +
                         ", model " + std::to_string(res.info.variables) + " variables, " + std::to_string(res.info.constraints) +
                         " constraints, deterministic time " + std::to_string(res.info.deterministic_time),
                     res.info);
  // A satisfaction model has no objective: FEASIBLE and OPTIMAL mean the same, a proved solution.
  res.feasible = true;

  Solution solution = read_solution(detail, resp);
  const double m1_d = r.um("M1_d") * 1e6;
  prune(G, detail.hedges, detail.vedges, solution.node_net, solution.hnet, solution.vuse, solution.keep, solution.pad_sel,
        solution.via_net, solution.m2_net, solution.up2_net, solution.right2_net, gr.via_reach_h + gr.node_reach + r.nm("M1_b"), [&](int n) {
          std::vector<Rect> rs = metal1(detail, solution, n);
          auto rail = c.net_m1.find(G.nets[n]);
          if (rail != c.net_m1.end()) rs.insert(rs.end(), rail->second.begin(), rail->second.end());
          return pieces_hold(rs, m1_d);
        });
  draw(detail, solution, c, res);
  return res;
}
}  // namespace bx
