#include "place.hpp"
#include <algorithm>
#include <map>
#include <functional>
#include <set>

namespace bx {
using namespace operations_research::sat;

std::vector<Finger> fingers_of(const Netlist& n) {
  std::vector<Finger> out;
  for (const auto& d : n.devices)
    for (int k = 0; k < d.ng; ++k) {
      Finger f;
      f.name = d.ng == 1 ? d.name : d.name + "_f" + std::to_string(k);
      f.pmos = d.pmos;
      f.w = d.w;
      f.l = d.l;
      f.g = d.g;
      // Fingers alternate so that neighbours can share a drain or a source.
      f.d = (k % 2 == 0) ? d.d : d.s;
      f.s = (k % 2 == 0) ? d.s : d.d;
      out.push_back(f);
    }
  return out;
}

int cut_capacity(const Template& t) { return static_cast<int>(t.m1_tracks.size()) - 1; }

Placement place(const Netlist& n, const Template& t, const Rules& r, const SolverLimits& lim, int min_sites,
                const std::vector<Placement>& exclude) {
  const i64 g = r.nm("grid");
  auto G = [g](i64 v) { return v / g; };
  const auto F = fingers_of(n);
  const int nf = static_cast<int>(F.size());
  if (nf == 0) throw Error("place: no transistors (cells without them are drawn from template primitives)");
  for (const auto& f : F) {
    i64 lo = f.pmos ? t.p_act_bot : t.n_act_bot, hi = f.pmos ? t.p_act_top : t.n_act_top;
    if (f.w > hi - lo) throw Error("place: finger " + f.name + " is " + std::to_string(f.w) + " nm wide; the row holds " + std::to_string(hi - lo));
    if (f.w < r.nm("Act_a")) throw Error("place: finger " + f.name + " narrower than Act_a");
    if (f.l < r.nm(f.pmos ? "Gat_a2" : "Gat_a1")) throw Error("place: finger " + f.name + " shorter than the kit's least gate length");
  }
  // Distances between gate centres depend on the two gate lengths (the named pitches of
  // rules.hpp are the minimum-length case): sharing a contacted column, across a diffusion
  // break, and between GatPoly columns of a PMOS and an NMOS gate.
  auto pitch_of = [&](int i, int j) { return G(gate_to_contact(r, F[i].l) + gate_to_contact(r, F[j].l)); };
  auto brk_of = [&](int i, int j) { return G(gate_to_diff_edge(r, F[i].l) + r.nm("Act_b") + gate_to_diff_edge(r, F[j].l)); };
  auto col_half = [&](int i) { return std::max(gate_pad(r), F[i].l) / 2; };
  auto padp_of = [&](int i, int j) { return G(col_half(i) + col_half(j) + gate_space(r)); };  // GatPoly pads clear Gat_b
  const i64 padm = G(gate_contact_m1_pitch(r));   // their Metal1 clears M1_b
  // Gate centre to the cell's side: Activ keeps Act_b/2 from it, and PMOS Activ pSD_c (pSD
  // stops at the side).
  auto edge_of = [&](int i) {
    return G(gate_to_diff_edge(r, F[i].l) + (F[i].pmos ? std::max(r.nm("Act_b") / 2, r.nm("pSD_c")) : r.nm("Act_b") / 2));
  };
  i64 edge_max = 0, brk_max = 0;
  for (int i = 0; i < nf; ++i) { edge_max = std::max(edge_max, edge_of(i)); brk_max = std::max(brk_max, brk_of(i, i)); }
  const i64 site = G(t.site_w);
  const int max_sites = static_cast<int>((nf * brk_max + 2 * edge_max) / site + 2);
  const int lo_sites = std::max(1, min_sites);
  if (lo_sites > max_sites) throw Error("place: asked for more sites than the model allows");

  CpModelBuilder m;
  IntVar sites = m.NewIntVar({lo_sites, max_sites});
  std::vector<IntVar> x;
  std::vector<BoolVar> flip;
  for (int i = 0; i < nf; ++i) {
    const i64 e = edge_of(i);
    x.push_back(m.NewIntVar({e, max_sites * site - e}));
    flip.push_back(m.NewBoolVar());
    m.AddLessOrEqual(x[i] + e, site * sites);
  }
  auto left = [&](int i, bool f) -> const std::string& { return f ? F[i].d : F[i].s; };
  auto right = [&](int i, bool f) -> const std::string& { return f ? F[i].s : F[i].d; };
  auto lit = [&](int i, bool v) { return v ? BoolVar(flip[i]) : flip[i].Not(); };
  // One row: order, flips, diffusion sharing where the abutting terminals share a net.
  auto share_var = [&](int i, int j) {  // i on the left, j on the right
    BoolVar sh = m.NewBoolVar();
    // Only fingers of one width share a diffusion column: a taller neighbour's Activ would
    // otherwise stand closer than Gat_d to the shorter one's GatPoly.
    bool any = false;
    if (F[i].w != F[j].w) { m.FixVariable(sh, false); return sh; }
    for (int fi = 0; fi < 2; ++fi)
      for (int fj = 0; fj < 2; ++fj) {
        if (right(i, fi) == left(j, fj)) { any = true; continue; }
        m.AddBoolOr({sh.Not(), lit(i, !fi), lit(j, !fj)});
      }
    if (!any) m.FixVariable(sh, false);
    return sh;
  };
  // P/N gate alignment: fingers that share a gate net are paired into one column as far as
  // their counts allow (a matching), so the gate needs one GatPoly column and one contact.
  std::map<std::string, std::vector<BoolVar>> align;
  std::map<int, std::vector<BoolVar>> align_p;
  std::vector<LinearExpr> shared(2);  // diffusion columns shared in each row
  for (int i = 0; i < nf; ++i)
    for (int j = i + 1; j < nf; ++j) {
      if (F[i].pmos == F[j].pmos) {
        BoolVar before = m.NewBoolVar();
        BoolVar sij = share_var(i, j), sji = share_var(j, i);
        shared[F[i].pmos ? 1 : 0] += sij;
        shared[F[i].pmos ? 1 : 0] += sji;
        m.AddImplication(sij, before);
        m.AddImplication(sji, before.Not());
        m.AddEquality(x[j] - x[i], pitch_of(i, j)).OnlyEnforceIf({before, sij});
        m.AddGreaterOrEqual(x[j] - x[i], brk_of(i, j)).OnlyEnforceIf({before, sij.Not()});
        m.AddEquality(x[i] - x[j], pitch_of(i, j)).OnlyEnforceIf({before.Not(), sji});
        m.AddGreaterOrEqual(x[i] - x[j], brk_of(i, j)).OnlyEnforceIf({before.Not(), sji.Not()});
      } else {
        // A PMOS and an NMOS gate share a column only if they share a gate net; otherwise
        // their GatPoly pads in the gap clear Gat_b and the Metal1 over their contacts M1_b.
        BoolVar side = m.NewBoolVar();
        std::vector<BoolVar> apart;
        if (F[i].g == F[j].g) {
          BoolVar al = m.NewBoolVar();
          align[F[i].g].push_back(al);
          align_p[i].push_back(al);
          align_p[j].push_back(al);
          m.AddEquality(x[i], x[j]).OnlyEnforceIf(al);
          apart.push_back(al.Not());
        }
        std::vector<BoolVar> right = apart, left = apart;
        right.push_back(side);
        left.push_back(side.Not());
        m.AddGreaterOrEqual(x[j] - x[i], padp_of(i, j)).OnlyEnforceIf(right);
        m.AddGreaterOrEqual(x[i] - x[j], padp_of(i, j)).OnlyEnforceIf(left);
        m.AddGreaterOrEqual(x[j] - x[i], padm).OnlyEnforceIf(right);
        m.AddGreaterOrEqual(x[i] - x[j], padm).OnlyEnforceIf(left);
      }
    }
  for (auto& [i, v] : align_p) m.AddAtMostOne(v);
  for (auto& [gnet, v] : align) {
    int np = 0, nn = 0;
    for (const auto& f : F) if (f.g == gnet) (f.pmos ? np : nn)++;
    m.AddEquality(LinearExpr::Sum(v), std::min(np, nn));
  }
  // Counted cut bound: at each gate column, the nets with terminals on both sides fit the
  // free tracks.
  std::map<std::string, std::vector<int>> net_f;
  for (int i = 0; i < nf; ++i)
    for (const auto* s : {&F[i].d, &F[i].g, &F[i].s})
      if (!n.is_supply(*s)) net_f[*s].push_back(i);
  std::vector<std::pair<IntVar, IntVar>> span;
  for (auto& [net, v] : net_f) {
    std::sort(v.begin(), v.end());
    v.erase(std::unique(v.begin(), v.end()), v.end());
    if (v.size() < 2) continue;
    IntVar lo = m.NewIntVar({0, max_sites * site}), hi = m.NewIntVar({0, max_sites * site});
    std::vector<IntVar> xs;
    for (int i : v) xs.push_back(x[i]);
    m.AddMinEquality(lo, xs);
    m.AddMaxEquality(hi, xs);
    span.push_back({lo, hi});
  }
  if (span.size() > static_cast<size_t>(cut_capacity(t)))
    for (int k = 0; k < nf; ++k) {
      LinearExpr cnt;
      for (auto& [lo, hi] : span) {
        BoolVar a = m.NewBoolVar(), b = m.NewBoolVar(), s = m.NewBoolVar();
        m.AddLessOrEqual(lo, x[k] - 1).OnlyEnforceIf(a);
        m.AddGreaterOrEqual(lo, x[k]).OnlyEnforceIf(a.Not());
        m.AddGreaterOrEqual(hi, x[k] + 1).OnlyEnforceIf(b);
        m.AddLessOrEqual(hi, x[k]).OnlyEnforceIf(b.Not());
        m.AddBoolOr({a.Not(), b.Not(), s});
        cnt += s;
      }
      m.AddLessOrEqual(cnt, cut_capacity(t));
    }
  // A placement the router proved unroutable is not offered again.
  for (const auto& ex : exclude) {
    std::vector<BoolVar> differs;
    for (int i = 0; i < nf; ++i) {
      BoolVar b = m.NewBoolVar();
      m.AddNotEqual(x[i], ex.fingers[i].x / g).OnlyEnforceIf(b);
      differs.push_back(b);
      differs.push_back(ex.fingers[i].flip ? flip[i].Not() : BoolVar(flip[i]));
    }
    m.AddBoolOr(differs);
  }
  // Redundant: a row of fingers that share diffusion is a trail in the graph whose vertices are
  // the diffusion nets and whose edges are the fingers of one width; a connected component
  // with k odd vertices needs at least max(1, k/2) trails. So each row has at least that many
  // chains, and a diffusion break between two chains.
  for (int row = 0; row < 2; ++row) {
    std::map<i64, std::vector<int>> by_w;
    for (int i = 0; i < nf; ++i) if (F[i].pmos == (row == 1)) by_w[F[i].w].push_back(i);
    int nrow = 0, trails = 0;
    for (auto& [w, fs] : by_w) {
      nrow += static_cast<int>(fs.size());
      std::map<std::string, std::string> parent;
      std::function<std::string(const std::string&)> find = [&](const std::string& a) {
        if (!parent.count(a)) parent[a] = a;
        return parent[a] == a ? a : parent[a] = find(parent[a]);
      };
      std::map<std::string, int> deg;
      for (int i : fs) { deg[F[i].s]++; deg[F[i].d]++; parent[find(F[i].s)] = find(F[i].d); }
      std::map<std::string, int> odd;
      std::set<std::string> comps;
      for (auto& [net, d] : deg) { comps.insert(find(net)); if (d % 2) odd[find(net)]++; }
      for (const auto& cp : comps) trails += std::max(1, odd.count(cp) ? odd[cp] / 2 : 0);
    }
    if (nrow == 0) continue;
    m.AddLessOrEqual(shared[row], nrow - trails);
    // The row's length: its fingers' gate-to-contact spans, its breaks, its two ends.
    LinearExpr len = 0;
    i64 extra = G(diffusion_break_pitch(r) - contacted_gate_pitch(r));
    for (int i = 0; i < nf; ++i)
      if (F[i].pmos == (row == 1)) len += 2 * G(gate_to_contact(r, F[i].l));
    i64 ends = 0;
    for (int i = 0; i < nf; ++i)
      if (F[i].pmos == (row == 1)) ends = ends == 0 ? edge_of(i) - G(gate_to_contact(r, F[i].l)) : std::min(ends, edge_of(i) - G(gate_to_contact(r, F[i].l)));
    m.AddGreaterOrEqual(site * LinearExpr(sites), len + 2 * ends + extra * (nrow - 1 - shared[row]));
  }
  // Redundant: each finger holds its gate and half of each neighbouring contact column, and
  // no two of one row overlap. It gives the solver the row-length bound to prove widths with.
  for (int row = 0; row < 2; ++row) {
    std::vector<IntervalVar> iv;
    for (int i = 0; i < nf; ++i) {
      if (F[i].pmos != (row == 1)) continue;
      i64 h = G(gate_to_contact(r, F[i].l));
      iv.push_back(m.NewFixedSizeIntervalVar(x[i] - h, 2 * h));
    }
    m.AddNoOverlap(iv);
  }
  m.Minimize(sites);

  Placement p;
  p.info.stage = "place";
  auto resp = solve(m, lim, p.info);
  if (resp.status() != CpSolverStatus::OPTIMAL)
    throw Error("place: solver status " + p.info.status + " (only OPTIMAL is accepted); model " +
                std::to_string(p.info.variables) + " variables, " + std::to_string(p.info.constraints) +
                " constraints, deterministic time " + std::to_string(p.info.deterministic_time));
  p.sites = static_cast<int>(SolutionIntegerValue(resp, sites));
  p.width = p.sites * t.site_w;
  for (int i = 0; i < nf; ++i)
    p.fingers.push_back({F[i], SolutionIntegerValue(resp, x[i]) * g, SolutionBooleanValue(resp, flip[i])});
  return p;
}
}  // namespace bx
