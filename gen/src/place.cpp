#include "place.hpp"
#include "ortools/sat/cp_model.h"
#include "shapes.hpp"
#include <algorithm>
#include <array>
#include <cstdlib>
#include <functional>
#include <map>
#include <set>
#include <tuple>

namespace bx {
using namespace operations_research::sat;
using operations_research::Domain;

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


int crossing_demand(const Netlist& n) {
  std::map<std::string, int> rows;
  for (const auto& d : n.devices)
    for (const auto* net : {&d.d, &d.s})
      if (!n.is_supply(*net)) rows[*net] |= d.pmos ? 2 : 1;
  int k = 0;
  for (const auto& [net, m] : rows) k += m == 3;
  return k;
}

std::vector<int> lanes_of(const Placement& p, const Template& t, const Rules& r) {
  std::vector<int> out;
  const i64 clear = lane_clearance(r);
  for (int k = 0; t.m2_x0 + k * t.m2_pitch < p.width; ++k) {
    i64 x = t.m2_x0 + k * t.m2_pitch;
    bool free = true;
    for (const auto& f : p.fingers) free = free && std::llabs(f.x - x) >= clear;
    if (free) out.push_back(k);
  }
  return out;
}

namespace {
i64 floor_div(i64 a, i64 b) { return a / b - (a % b != 0 && (a < 0) != (b < 0)); }
i64 ceil_div(i64 a, i64 b) { return -floor_div(-a, b); }

// Fewest chains a row of these fingers can form: each chain is a trail in the multigraph whose
// vertices are the diffusion nets and whose edges are the fingers of one width, and a connected
// component with k odd vertices needs max(1, k/2) trails.
int fewest_chains(const std::vector<Finger>& row) {
  std::map<i64, std::vector<const Finger*>> by_width;
  for (const auto& f : row) by_width[f.w].push_back(&f);
  int chains = 0;
  for (auto& [w, fs] : by_width) {
    std::map<std::string, std::string> parent;
    std::function<std::string(const std::string&)> find = [&](const std::string& a) {
      if (!parent.count(a)) parent[a] = a;
      return parent[a] == a ? a : parent[a] = find(parent[a]);
    };
    std::map<std::string, int> degree;
    for (const auto* f : fs) {
      degree[f->s]++;
      degree[f->d]++;
      parent[find(f->s)] = find(f->d);
    }
    std::map<std::string, int> odd;
    std::set<std::string> components;
    for (auto& [net, k] : degree) {
      components.insert(find(net));
      if (k % 2) odd[find(net)]++;
    }
    for (const auto& c : components) chains += std::max(1, odd.count(c) ? odd[c] / 2 : 0);
  }
  return chains;
}
}  // namespace

Placement place(const Netlist& n, const Template& t, const Rules& r, const SolverLimits& lim, const PlaceRequest& req) {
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
  if (req.fixed) {
    if (req.fixed->size() != F.size())
      throw Error("place: the fixed placement holds " + std::to_string(req.fixed->size()) + " fingers, the netlist " + std::to_string(nf));
    for (int i = 0; i < nf; ++i) {
      const auto& f = (*req.fixed)[i];
      if (f.f.name != F[i].name) throw Error("place: fixed finger " + std::to_string(i) + " is " + f.f.name + ", not " + F[i].name);
      if (f.x % g) throw Error("place: fixed finger " + f.f.name + " is off the grid");
    }
  }
  for (const auto& c : req.cuts)
    if (c.lo < 0 || c.hi < c.lo || c.lanes < 0)
      throw Error("place: lane cut " + std::to_string(c.lo) + ".." + std::to_string(c.hi) + " is malformed");

  // Distances between gate centres depend on the two gate lengths (the named pitches of
  // rules.hpp are the minimum-length case): sharing a contacted column, across a diffusion
  // break, and between GatPoly columns of a PMOS and an NMOS gate.
  auto half_of = [&](int i) { return G(gate_to_contact(r, F[i].l)); };
  auto pitch_of = [&](int i, int j) { return half_of(i) + half_of(j); };
  auto brk_of = [&](int i, int j) { return G(gate_to_diff_edge(r, F[i].l) + r.nm("Act_b") + gate_to_diff_edge(r, F[j].l)); };
  auto col_half = [&](int i) { return std::max(gate_pad(r), F[i].l) / 2; };
  const i64 padm = G(gate_contact_m1_pitch(r));  // Metal1 over two gate contacts clears M1_b
  auto apart_of = [&](int i, int j) { return std::max(G(col_half(i) + col_half(j) + gate_space(r)), padm); };
  // Gate centre to the cell's side: Activ keeps Act_b/2 from it, and PMOS Activ pSD_c (pSD
  // stops at the side).
  auto edge_of = [&](int i) {
    return G(gate_to_diff_edge(r, F[i].l) + (F[i].pmos ? std::max(r.nm("Act_b") / 2, r.nm("pSD_c")) : r.nm("Act_b") / 2));
  };
  const i64 site = G(t.site_w);
  auto left = [&](int i, bool f) -> const std::string& { return f ? F[i].d : F[i].s; };
  auto right = [&](int i, bool f) -> const std::string& { return f ? F[i].s : F[i].d; };

  // Two fingers of one width that share an inner node stand at the uncontacted pitch: the column
  // between them has no contact. thins[{i, j}] holds the flips of i, on the left, and of j that
  // put an inner node between them; on that side a finger holds half that pitch (hold_of).
  auto thin_of = [&](int i, int j) { return ceil_div(uncontacted_gate_pitch(r, F[i].l, F[j].l), g); };
  std::map<std::pair<int, int>, std::vector<std::pair<bool, bool>>> thins;
  std::vector<bool> thin_side(nf, false);
  for (int i = 0; i < nf; ++i)
    for (int j = 0; j < nf; ++j) {
      if (i == j || F[i].pmos != F[j].pmos || F[i].w != F[j].w) continue;
      for (bool fi : {false, true})
        for (bool fj : {false, true})
          if (right(i, fi) == left(j, fj) && inner_node(n, right(i, fi))) thins[{i, j}].push_back({fi, fj});
      if (thins.count({i, j})) thin_side[i] = thin_side[j] = true;
    }
  auto hold_of = [&](int i) {
    return thin_side[i] ? std::min(half_of(i), (F[i].l / 2 + gate_space(r) / 2) / g) : half_of(i);
  };
  // middle[i]: both diffusions of finger i are inner nodes (a stack of three or more)
  std::vector<bool> middle(nf);
  for (int i = 0; i < nf; ++i) middle[i] = F[i].d != F[i].s && inner_node(n, F[i].d) && inner_node(n, F[i].s);
  // least distance of two fingers of one row
  auto closest = [&](int i, int j) {
    i64 d = pitch_of(i, j);
    if (thins.count({i, j})) d = std::min(d, thin_of(i, j));
    if (thins.count({j, i})) d = std::min(d, thin_of(j, i));
    return d;
  };

  // gate nets and columns
  std::map<std::string, std::pair<int, int>> gate_count;  // PMOS, NMOS fingers of each gate net
  for (const auto& f : F) (f.pmos ? gate_count[f.g].first : gate_count[f.g].second)++;
  int columns = nf;
  for (const auto& [net, c] : gate_count) columns -= std::min(c.first, c.second);
  const int demand = crossing_demand(n);

  // Width ceiling: any legal order stays legal with its columns a diffusion break apart, a
  // site added on the right adds a lane, and a shift by hi + 1 sites frees a cut's lines.
  i64 edge_max = 0, step = 0;
  for (int i = 0; i < nf; ++i) {
    edge_max = std::max(edge_max, edge_of(i));
    for (int j = 0; j < nf; ++j) step = std::max(step, F[i].pmos == F[j].pmos ? brk_of(i, j) : apart_of(i, j));
  }
  int max_sites = static_cast<int>(ceil_div((columns - 1) * step + 2 * edge_max, site)) + demand;
  max_sites = std::max(max_sites, req.min_sites);
  int shift = 0;
  for (const auto& c : req.cuts) shift = std::max(shift, c.hi + 1);
  max_sites += shift;
  const int lo_sites = std::max(1, req.min_sites);
  // width of a fixed placement
  int held = lo_sites;
  if (req.fixed)
    for (int i = 0; i < nf; ++i)
      held = std::max(held, static_cast<int>(ceil_div((*req.fixed)[i].x / g + edge_of(i), site)));
  max_sites = std::max(max_sites, held);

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
  // P/N gate alignment: fingers that share a gate net may pair into one column (a matching),
  // so that the gate needs one GatPoly column and one contact.
  std::map<std::string, std::vector<BoolVar>> align;
  std::vector<std::vector<BoolVar>> partners(nf);
  // order[{i, j}], i < j: finger i stands left of j, unless aligned[{i, j}]
  std::map<std::pair<int, int>, BoolVar> order, aligned;
  std::map<std::pair<int, int>, BoolVar> share;  // share[{i, j}]: i abuts j on its right
  // a PMOS and an NMOS gate of two nets at apart_of, unless `apart` fails
  auto keep_apart = [&](int i, int j, const std::vector<BoolVar>& apart) {
    std::vector<BoolVar> on_right = apart, on_left = apart;
    on_right.push_back(order.at({i, j}));
    on_left.push_back(order.at({i, j}).Not());
    m.AddGreaterOrEqual(x[j] - x[i], apart_of(i, j)).OnlyEnforceIf(on_right);
    m.AddGreaterOrEqual(x[i] - x[j], apart_of(i, j)).OnlyEnforceIf(on_left);
  };
  // Two columns that each hold a PMOS and an NMOS gate are GatPoly lines across the gap, and
  // their rows keep them apart. Only where both rows share inner nodes between them do they come
  // closer than apart_of: at the uncontacted pitch, where each contact jogs away from the other
  // line and, when l/2 + gate_pad_jog reaches half a pad, stands within its own line, Gat_b
  // from the other. Such pairs wait in `across_lines` until the lone columns are known.
  auto tucks = [&](int i) {
    const i64 jog = gate_pad_jog(r, F[i].l);
    return jog < gate_pad(r) / 2 + F[i].l / 2 && F[i].l / 2 + jog >= gate_pad(r) / 2;
  };
  auto crossed = [&](int i, int j) {
    bool here = false, there = false;
    for (int k = 0; k < nf; ++k) {
      here = here || (F[k].pmos == F[i].pmos && F[k].g == F[j].g && (thins.count({i, k}) || thins.count({k, i})) && tucks(k));
      there = there || (F[k].pmos == F[j].pmos && F[k].g == F[i].g && (thins.count({j, k}) || thins.count({k, j})) && tucks(k));
    }
    return here && there && tucks(i) && tucks(j);
  };
  std::vector<std::tuple<int, int, std::vector<BoolVar>>> across_lines;
  std::vector<LinearExpr> shared(2);  // diffusion columns shared in each row
  std::map<std::pair<int, int>, BoolVar> thin;  // thin[{i, j}]: i abuts j across an inner node
  std::vector<LinearExpr> thinned(2);
  // i abuts j on its right at the contacted pitch, or at the uncontacted one across an inner node
  auto abut = [&](int i, int j, const BoolVar& before, const BoolVar& sh) {
    auto it = thins.find({i, j});
    if (it == thins.end()) {
      m.AddEquality(x[j] - x[i], pitch_of(i, j)).OnlyEnforceIf({before, sh});
      return;
    }
    bool contacted = false;
    for (bool fi : {false, true})
      for (bool fj : {false, true}) contacted = contacted || (right(i, fi) == left(j, fj) && !inner_node(n, right(i, fi)));
    if (!contacted) {
      m.AddEquality(x[j] - x[i], thin_of(i, j)).OnlyEnforceIf({before, sh});
      thin.emplace(std::make_pair(i, j), sh);
      thinned[F[i].pmos] += sh;
      return;
    }
    // an inner node under some flips and another net under others
    BoolVar th = m.NewBoolVar();
    m.AddImplication(th, sh);
    for (bool fi : {false, true})
      for (bool fj : {false, true}) {
        if (right(i, fi) != left(j, fj)) continue;
        const bool across = inner_node(n, right(i, fi));
        m.AddEquality(x[j] - x[i], across ? thin_of(i, j) : pitch_of(i, j)).OnlyEnforceIf({before, sh, lit(i, fi), lit(j, fj)});
        if (across) m.AddBoolOr({sh.Not(), lit(i, !fi), lit(j, !fj), th});
        else m.AddBoolOr({th.Not(), lit(i, !fi), lit(j, !fj)});
      }
    thin.emplace(std::make_pair(i, j), th);
    thinned[F[i].pmos] += th;
  };
  // Two fingers of one row that share no column stand a diffusion break apart, unless a column
  // beside them is shared across an inner node: a finger then stands between them, and they
  // keep only the least distance of the row. Such pairs wait in `broken_later` for the thin
  // literals.
  std::vector<std::tuple<int, int, BoolVar, BoolVar>> broken_later;
  auto keep_broken = [&](int i, int j, const BoolVar& before, const BoolVar& sh) {
    bool beside = false;
    for (const auto& [key, flips] : thins) beside = beside || (key.first == i && key.second != j) || (key.second == j && key.first != i);
    if (beside) broken_later.push_back({i, j, before, sh});
    else m.AddGreaterOrEqual(x[j] - x[i], brk_of(i, j)).OnlyEnforceIf({before, sh.Not()});
  };
  for (int i = 0; i < nf; ++i)
    for (int j = i + 1; j < nf; ++j) {
      if (F[i].pmos == F[j].pmos) {
        BoolVar b = order[{i, j}] = m.NewBoolVar();
        BoolVar sij = share[{i, j}] = share_var(i, j), sji = share[{j, i}] = share_var(j, i);
        shared[F[i].pmos] += sij;
        shared[F[i].pmos] += sji;
        m.AddImplication(sij, b);
        m.AddImplication(sji, b.Not());
        abut(i, j, b, sij);
        keep_broken(i, j, b, sij);
        abut(j, i, b.Not(), sji);
        keep_broken(j, i, b.Not(), sji);
      } else {
        // A PMOS and an NMOS gate share a column only if they share a gate net; otherwise
        // their GatPoly pads in the gap clear Gat_b and the Metal1 over their contacts M1_b.
        BoolVar side = order[{i, j}] = m.NewBoolVar();
        std::vector<BoolVar> apart;
        if (F[i].g == F[j].g) {
          BoolVar al = aligned[{i, j}] = m.NewBoolVar();
          align[F[i].g].push_back(al);
          partners[i].push_back(al);
          partners[j].push_back(al);
          m.AddEquality(x[i], x[j]).OnlyEnforceIf(al);
          apart.push_back(al.Not());
        }
        if (crossed(i, j)) across_lines.push_back({i, j, apart});
        else keep_apart(i, j, apart);
      }
    }
  for (auto& [i, j, before, sh] : broken_later) {
    std::vector<BoolVar> when = {before, sh.Not()};
    for (const auto& [key, th] : thin)
      if ((key.first == i && key.second != j) || (key.second == j && key.first != i)) when.push_back(th.Not());
    m.AddGreaterOrEqual(x[j] - x[i], brk_of(i, j)).OnlyEnforceIf(when);
    m.AddGreaterOrEqual(x[j] - x[i], closest(i, j)).OnlyEnforceIf({before, sh.Not()});
  }
  for (auto& v : partners)
    if (!v.empty()) m.AddAtMostOne(v);
  // Aligning a PMOS and an NMOS gate of one net saves a column and a contact, but takes the
  // column's tracks in both rows; the width objective chooses, and the counted bound below
  // refuses columns too full to cross.
  for (auto& [net, v] : align) m.AddLessOrEqual(LinearExpr::Sum(v), std::min(gate_count[net].first, gate_count[net].second));
  // redundant abutment clauses
  std::vector<std::vector<BoolVar>> abuts(nf);
  for (int i = 0; i < nf; ++i) {
    std::vector<BoolVar> to_right, to_left;
    for (int j = 0; j < nf; ++j)
      if (j != i && F[j].pmos == F[i].pmos) {
        to_right.push_back(share.at({i, j}));
        to_left.push_back(share.at({j, i}));
      }
    m.AddAtMostOne(to_right);
    m.AddAtMostOne(to_left);
    abuts[i] = to_right;
    abuts[i].insert(abuts[i].end(), to_left.begin(), to_left.end());
  }
  // Two aligned pairs stand as far apart in both rows: one pair shares a column where the other
  // cannot stand that near without sharing one.
  auto pair_of = [&](int i, int j) { return aligned.at({std::min(i, j), std::max(i, j)}); };
  auto shared_at = [&](int i, int j) {  // farthest i, on the left, stands from j when they share
    bool contacted = !thins.count({i, j});
    for (bool fi : {false, true})
      for (bool fj : {false, true}) contacted = contacted || (right(i, fi) == left(j, fj) && !inner_node(n, right(i, fi)));
    return contacted ? pitch_of(i, j) : thin_of(i, j);
  };
  auto unshared = [&](int i, int j) {  // least distance of i and j when they share none
    i64 d = brk_of(i, j);
    for (int c = 0; c < nf; ++c)
      if (c != i && c != j && F[c].pmos == F[i].pmos) d = std::min(d, closest(i, c) + closest(c, j));
    return d;
  };
  for (int i = 0; i < nf; ++i)
    for (int j = 0; j < nf; ++j) {
      if (i == j || !F[i].pmos || !F[j].pmos) continue;
      for (int a = 0; a < nf; ++a)
        for (int b = 0; b < nf; ++b) {
          if (a == b || F[a].pmos || F[b].pmos || F[a].g != F[i].g || F[b].g != F[j].g) continue;
          BoolVar ia = pair_of(i, a), jb = pair_of(j, b);
          if (shared_at(i, j) < unshared(a, b)) m.AddBoolOr({ia.Not(), jb.Not(), share.at({i, j}).Not(), share.at({a, b})});
          if (shared_at(a, b) < unshared(i, j)) m.AddBoolOr({ia.Not(), jb.Not(), share.at({a, b}).Not(), share.at({i, j})});
        }
    }
  // lone columns
  std::vector<BoolVar> alone;
  for (int i = 0; i < nf; ++i) {
    alone.push_back(m.NewBoolVar());
    m.AddEquality(LinearExpr::Sum(partners[i]) + alone[i], 1);
  }
  for (auto& [i, j, apart] : across_lines)
    for (const BoolVar& single : {alone[i], alone[j]}) {
      std::vector<BoolVar> when = apart;
      when.push_back(single);
      keep_apart(i, j, when);
    }

  // Counted cut bound: at each gate column, the nets with terminals on both sides fit the
  // free tracks there, counted as the router draws them. A track that a strip within a wire
  // pitch of the column covers carries only that strip's net: one net a row at most, and none in
  // the row of the column's own finger, whose drain and source strips both stand that near. The
  // gate's contact takes one more track from every net but its own. The bound is written on the
  // order literals rather than on net spans, so that an order decided in search counts at once.
  auto strictly = [&](int i, int k, bool to_left) {  // literals whose conjunction puts i beside k
    const std::pair<int, int> key{std::min(i, k), std::max(i, k)};
    std::vector<BoolVar> conj = {(i < k) == to_left ? order.at(key) : order.at(key).Not()};
    if (aligned.count(key)) conj.push_back(aligned.at(key).Not());
    return conj;
  };
  std::map<std::string, std::vector<int>> net_fingers;
  for (int i = 0; i < nf; ++i)
    for (const auto* s : {&F[i].d, &F[i].g, &F[i].s})
      if (!n.is_supply(*s) && (net_fingers[*s].empty() || net_fingers[*s].back() != i)) net_fingers[*s].push_back(i);
  // a net leaves a shared diffusion column when it has a terminal elsewhere: another finger's
  // diffusion, a gate, or a pin
  std::map<std::string, int> ends;
  std::map<std::string, bool> leaves;
  for (const auto& f : F) { ends[f.d]++; ends[f.s]++; }
  for (const auto& [net, c] : ends) leaves[net] = !n.is_supply(net) && (c > 2 || n.is_port(net) || gate_count.count(net));
  const i64 wire = G(r.nm("M1_a") + r.nm("M1_b"));
  std::vector<std::pair<int, int>> covers(nf);
  for (int i = 0; i < nf; ++i) covers[i] = strip_tracks(t, r, F[i]);
  // A diffusion column shared across an inner node has no strip. A finger whose strip toward a
  // column is missing for that reason counts as before: its partner across the inner node stands
  // nearer and covers the same tracks, unless the partner is the middle of a stack of three or
  // more and has no strip either. Such a middle finger and its partners count their strips side
  // by side, each while it stands. bare[j][side]: the literals that leave finger j's left (0) or
  // right (1) column without a strip.
  std::vector<std::array<std::vector<BoolVar>, 2>> bare(nf);
  for (const auto& [key, th] : thin) {
    bare[key.first][1].push_back(th);
    bare[key.second][0].push_back(th);
  }
  std::vector<bool> side_by_side(nf);
  for (const auto& [key, flips] : thins)
    if (middle[key.first] || middle[key.second]) side_by_side[key.first] = side_by_side[key.second] = true;
  auto strip_near = [&](int j, int k) {
    std::vector<BoolVar> sides;
    for (int side = 0; side < 2; ++side) {
      BoolVar here = m.NewBoolVar();
      std::vector<BoolVar> stands = {here};
      if (j != k) {
        const i64 at = side ? half_of(j) : -half_of(j);
        BoolVar within = m.NewBoolVar(), on_right = m.NewBoolVar();
        m.AddLessOrEqual(x[j] + at - x[k], wire - 1).OnlyEnforceIf(within);
        m.AddLessOrEqual(x[k] - x[j] - at, wire - 1).OnlyEnforceIf(within);
        m.AddGreaterOrEqual(x[j] + at - x[k], wire).OnlyEnforceIf({within.Not(), on_right});
        m.AddGreaterOrEqual(x[k] - x[j] - at, wire).OnlyEnforceIf({within.Not(), on_right.Not()});
        m.AddImplication(here, within);
        stands.push_back(within.Not());
      }
      for (const auto& b : bare[j][side]) {
        m.AddImplication(here, b.Not());
        stands.push_back(b);
      }
      m.AddBoolOr(stands);
      sides.push_back(here);
    }
    BoolVar b = m.NewBoolVar();
    m.AddBoolOr(sides).OnlyEnforceIf(b);
    for (const auto& here : sides) m.AddImplication(here, b);
    return b;
  };
  // A strip within escape_reach of a site line may leave through a Via1 on its own track and
  // Metal2, in a step with in-cell Metal2.
  const i64 escape = G(escape_reach(r));
  std::vector<std::array<BoolVar, 2>> esc(nf);
  for (int i = 0; i < nf; ++i)
    for (int side = 0; side < 2; ++side) {
      esc[i][side] = m.NewBoolVar();
      if (escape < 0 || req.m2_lines == 0) { m.FixVariable(esc[i][side], false); continue; }
      // offset of the strip past the site line on its left
      const i64 pitch = G(t.m2_pitch), x0 = G(t.m2_x0);
      IntVar from = m.NewIntVar({0, max_sites * site + pitch});
      m.AddEquality(from, x[i] + (side ? half_of(i) : -half_of(i)) - x0 + pitch);
      IntVar off = m.NewIntVar({0, pitch - 1});
      m.AddModuloEquality(off, from, pitch);
      BoolVar after = m.NewBoolVar(), before = m.NewBoolVar();
      m.AddLessOrEqual(off, escape).OnlyEnforceIf(after);
      m.AddGreaterOrEqual(off, pitch - escape).OnlyEnforceIf(before);
      m.AddBoolOr({after, before}).OnlyEnforceIf(esc[i][side]);
    }
  auto clause_of = [&](std::vector<BoolVar> lits, const BoolVar& then) {
    std::vector<BoolVar> c = {then};
    for (auto& l : lits) c.push_back(l.Not());
    m.AddBoolOr(c);
  };
  auto stub_var = [&](std::map<std::string, BoolVar>& mp, const std::string& net) {
    auto it = mp.find(net);
    if (it != mp.end()) return it->second;
    return mp[net] = m.NewBoolVar();
  };
  for (int k = 0; k < nf; ++k) {
    // near[j]: a strip of finger j stands within a wire pitch of column k
    std::vector<BoolVar> near(nf);
    for (int j = 0; j < nf; ++j) {
      if (side_by_side[j]) { near[j] = strip_near(j, k); continue; }
      if (j == k) { near[j] = m.TrueVar(); continue; }
      const i64 reach = wire + half_of(j);
      BoolVar b = m.NewBoolVar(), on_right = m.NewBoolVar();
      m.AddLessOrEqual(x[j] - x[k], reach - 1).OnlyEnforceIf(b);
      m.AddLessOrEqual(x[k] - x[j], reach - 1).OnlyEnforceIf(b);
      m.AddGreaterOrEqual(x[j] - x[k], reach).OnlyEnforceIf({b.Not(), on_right});
      m.AddGreaterOrEqual(x[k] - x[j], reach).OnlyEnforceIf({b.Not(), on_right.Not()});
      near[j] = b;
    }
    LinearExpr capacity;
    for (int track = 1; track < t.track_count; ++track) {
      std::vector<BoolVar> by;
      for (int j = 0; j < nf; ++j)
        if (covers[j].first <= track && track <= covers[j].second) by.push_back(near[j]);
      if (by.empty()) { capacity += 1; continue; }
      BoolVar blocked = m.NewBoolVar();
      m.AddBoolOr(by).OnlyEnforceIf(blocked);
      for (const auto& b : by) m.AddImplication(b, blocked);
      capacity += blocked.Not();
    }
    for (bool pmos : {false, true}) {
      if (F[k].pmos == pmos) continue;
      std::vector<BoolVar> by;
      for (int j = 0; j < nf; ++j) if (F[j].pmos == pmos) by.push_back(near[j]);
      if (by.empty()) continue;
      // the one net through a row where the column has no partner finger
      BoolVar pass = m.NewBoolVar();
      m.AddBoolOr(by).OnlyEnforceIf(pass);
      m.AddImplication(pass, alone[k]);
      capacity += pass;
    }
    LinearExpr count;
    std::map<std::string, BoolVar> across_of;
    for (const auto& [net, v] : net_fingers) {
      if (net == F[k].g || v.size() - std::count(v.begin(), v.end(), k) < 2) continue;
      BoolVar on_left = m.NewBoolVar(), on_right = m.NewBoolVar(), across = m.NewBoolVar();
      across_of[net] = across;
      for (int i : v) {
        if (i == k) continue;
        for (bool to_left : {true, false}) {
          std::vector<BoolVar> clause = {to_left ? on_left : on_right};
          for (const auto& l : strictly(i, k, to_left)) clause.push_back(l.Not());
          m.AddBoolOr(clause);
        }
      }
      m.AddBoolOr({on_left.Not(), on_right.Not(), across});
      count += across;
    }
    // A net also crosses the column where its strip on the column's own finger faces away from
    // another of its terminals.
    for (const std::string* side : {&F[k].d, &F[k].s}) {
      const std::string& net = *side;
      if (F[k].d == F[k].s || n.is_supply(net) || net == F[k].g) continue;
      std::vector<int> others;
      for (int i : net_fingers.at(net))
        if (i != k) others.push_back(i);
      if (others.empty()) continue;
      const BoolVar on_right = lit(k, F[k].s == net);
      BoolVar self = m.NewBoolVar();
      for (int i : others)
        for (bool to_left : {true, false}) {
          std::vector<BoolVar> clause = {self, to_left ? on_right.Not() : on_right};
          for (const auto& l : strictly(i, k, to_left)) clause.push_back(l.Not());
          m.AddBoolOr(clause);
        }
      auto it = across_of.find(net);
      if (it == across_of.end()) {
        count += self;
        continue;
      }
      BoolVar either = m.NewBoolVar();
      m.AddImplication(self, either);
      m.AddImplication(it->second, either);
      count += LinearExpr(either) - LinearExpr(it->second);
    }
    m.AddLessOrEqual(count, capacity - 1);
    // The lines beside the gate. A strip that two fingers share is boxed on its track by the
    // strips of two other nets, so its net leaves it on a track of its own at that column (a
    // stub) unless it leaves through Metal2. Such a strip beside the gate in its row, or in the
    // other row within a wire pitch, takes a track at the line whether or not its net crosses
    // the gate column. A net with stubs in both rows takes two: joined across the column, they
    // would close it to every other net.
    std::map<std::string, BoolVar> stub_other;
    for (int j = 0; j < nf; ++j) {
      if (F[j].pmos == F[k].pmos) continue;
      const std::pair<int, int> key{std::min(j, k), std::max(j, k)};
      const bool j_first = j < k;
      for (bool f : {false, true}) {
        // j left of k faces k with its right strip, j right of k with its left one; an aligned
        // partner with both
        for (bool j_left : {true, false}) {
          const std::string& net = j_left ? right(j, f) : left(j, f);
          if (!leaves[net] || net == F[k].g) continue;
          BoolVar side = j_first == j_left ? order.at(key) : order.at(key).Not();
          for (int q = 0; q < nf; ++q) {
            if (q == j || F[q].pmos != F[j].pmos) continue;
            const BoolVar shared_there = j_left ? share.at({j, q}) : share.at({q, j});
            const BoolVar stays = esc[j][j_left ? 1 : 0].Not();
            clause_of({near[j], lit(j, f), side, shared_there, stays}, stub_var(stub_other, net));
            if (aligned.count(key)) clause_of({aligned.at(key), lit(j, f), shared_there, stays}, stub_var(stub_other, net));
          }
        }
      }
    }
    for (bool to_left : {true, false}) {
      std::vector<BoolVar> shared_side;
      for (int j = 0; j < nf; ++j)
        if (j != k && F[j].pmos == F[k].pmos) shared_side.push_back(to_left ? share.at({j, k}) : share.at({k, j}));
      std::map<std::string, BoolVar> stub_own;
      for (bool f : {false, true}) {
        const std::string& net = to_left ? left(k, f) : right(k, f);
        if (!leaves[net] || net == F[k].g) continue;
        for (const auto& sh : shared_side) clause_of({sh, lit(k, f), esc[k][to_left ? 0 : 1].Not()}, stub_var(stub_own, net));
      }
      LinearExpr demand_side;
      std::set<std::string> nets_here;
      for (const auto& [net, b] : across_of) nets_here.insert(net);
      for (const auto& [net, b] : stub_own) nets_here.insert(net);
      for (const auto& [net, b] : stub_other) nets_here.insert(net);
      for (const auto& net : nets_here) {
        std::vector<BoolVar> ways;
        if (across_of.count(net)) ways.push_back(across_of.at(net));
        if (stub_own.count(net)) ways.push_back(stub_own.at(net));
        if (stub_other.count(net)) ways.push_back(stub_other.at(net));
        if (ways.size() == 1) demand_side += ways[0];
        else {
          BoolVar uses = m.NewBoolVar();
          for (const auto& w : ways) m.AddImplication(w, uses);
          demand_side += uses;
        }
        if (stub_own.count(net) && stub_other.count(net)) {
          BoolVar two = m.NewBoolVar();
          clause_of({stub_own.at(net), stub_other.at(net)}, two);
          demand_side += two;
        }
      }
      if (!stub_own.empty() || !stub_other.empty()) m.AddLessOrEqual(demand_side, capacity - 1);
    }
  }

  // lanes
  const i64 clear = lane_clearance(r);
  std::vector<BoolVar> lane;
  for (int k = 0; t.m2_x0 + k * t.m2_pitch < max_sites * t.site_w; ++k) {
    const i64 line = t.m2_x0 + k * t.m2_pitch;
    BoolVar inside = m.NewBoolVar(), is_lane = m.NewBoolVar();
    const i64 holds = line / t.site_w + 1;
    m.AddGreaterOrEqual(sites, holds).OnlyEnforceIf(inside);
    m.AddLessOrEqual(sites, holds - 1).OnlyEnforceIf(inside.Not());
    m.AddImplication(is_lane, inside);
    const Domain near(floor_div(line - clear, g) + 1, ceil_div(line + clear, g) - 1);
    std::vector<BoolVar> blocked = {is_lane, inside.Not()};
    for (int i = 0; i < nf; ++i) {
      if (near.IntersectionWith(Domain(edge_of(i), max_sites * site - edge_of(i))).IsEmpty()) continue;
      BoolVar b = m.NewBoolVar();
      m.AddLinearConstraint(x[i], near).OnlyEnforceIf(b);
      m.AddLinearConstraint(x[i], near.Complement()).OnlyEnforceIf(b.Not());
      m.AddImplication(is_lane, b.Not());
      blocked.push_back(b);
    }
    m.AddBoolOr(blocked);
    lane.push_back(is_lane);
  }
  // gap crossing and cuts
  LinearExpr lines = req.m2_lines < 0 ? LinearExpr(sites) : LinearExpr(req.m2_lines);
  m.AddGreaterOrEqual(LinearExpr::Sum(lane) + lines, demand);
  for (const auto& c : req.cuts) {
    LinearExpr count;
    for (int k = c.lo; k <= c.hi && k < static_cast<int>(lane.size()); ++k) count += lane[k];
    m.AddGreaterOrEqual(count, c.lanes + 1);
  }

  // Redundant: each finger holds its gate and half of each neighbouring contact column (half
  // the uncontacted pitch on a side it shares across an inner node), and no two of one row
  // overlap. A lone column of the other row casts a shadow into the row (its least distance to a
  // finger there, less that finger's half: `cast`); on a side it shares across an inner node the
  // shadow keeps within the column's hold, as two such columns stand closer than they cast.
  std::vector<i64> shadow(nf, 0), cast(nf, 0);
  for (int i = 0; i < nf; ++i) {
    cast[i] = half_of(i);
    for (int j = 0; j < nf; ++j)
      if (F[j].pmos != F[i].pmos) cast[i] = std::min(cast[i], apart_of(i, j) - half_of(j));
    shadow[i] = std::min(cast[i], hold_of(i));
  }
  // outer to each side of finger i, inner on a side it shares across an inner node
  auto footprint = [&](int i, i64 outer, i64 inner) {
    LinearExpr left_thin, right_thin;
    for (const auto& [key, th] : thin) {
      if (key.second == i) left_thin += th;
      if (key.first == i) right_thin += th;
    }
    IntVar from = m.NewIntVar({0, max_sites * site}), to = m.NewIntVar({0, max_sites * site});
    m.AddEquality(from, x[i] - outer + (outer - inner) * left_thin);
    m.AddEquality(to, x[i] + outer - (outer - inner) * right_thin);
    return std::make_tuple(from, m.NewIntVar({2 * inner, 2 * outer}), to);
  };
  for (int row = 0; row < 2; ++row) {
    std::vector<IntervalVar> iv;
    for (int i = 0; i < nf; ++i) {
      const bool own = F[i].pmos == (row == 1);
      if (thin_side[i] && (own || shadow[i] > 0)) {
        auto [from, size, to] = own ? footprint(i, half_of(i), hold_of(i)) : footprint(i, cast[i], shadow[i]);
        iv.push_back(own ? m.NewIntervalVar(from, size, to) : m.NewOptionalIntervalVar(from, size, to, alone[i]));
      } else if (own)
        iv.push_back(m.NewFixedSizeIntervalVar(x[i] - half_of(i), 2 * half_of(i)));
      else if (shadow[i] > 0)
        iv.push_back(m.NewOptionalFixedSizeIntervalVar(x[i] - shadow[i], 2 * shadow[i], alone[i]));
    }
    m.AddNoOverlap(iv);
  }
  // Redundant: the row's length from its spans, its two ends and its breaks (no fewer than
  // its chains less one), less `save` for each inner node shared. The other row's shadows lie
  // between the spans: a break holds one at no cost, each further one costs `cost`, one at a
  // cell end up to `reach` less, and two across an inner node `pitch` less the uncontacted one.
  for (int row = 0; row < 2; ++row) {
    std::vector<Finger> members;
    std::vector<int> idx;
    for (int i = 0; i < nf; ++i)
      if (F[i].pmos == (row == 1)) { members.push_back(F[i]); idx.push_back(i); }
    if (members.empty()) continue;
    const int count = static_cast<int>(members.size());
    m.AddLessOrEqual(shared[row], count - fewest_chains(members));
    i64 spans = 0, ends = -1;
    for (int i : idx) {
      spans += 2 * half_of(i);
      ends = ends < 0 ? edge_of(i) - half_of(i) : std::min(ends, edge_of(i) - half_of(i));
    }
    const i64 extra = G(diffusion_break_pitch(r) - contacted_gate_pitch(r));
    LinearExpr breaks = count - 1 - shared[row];
    i64 save = 0;
    for (const auto& [key, flips] : thins)
      if (F[key.first].pmos == (row == 1)) save = std::max(save, pitch_of(key.first, key.second) - thin_of(key.first, key.second));
    LinearExpr length = spans + 2 * ends + extra * breaks;
    if (save > 0) length -= save * thinned[row];
    m.AddGreaterOrEqual(site * LinearExpr(sites), length);
    // other row's lone columns
    i64 least = -1, pitch = -1, reach = 0;
    LinearExpr lone;
    for (int i = 0; i < nf; ++i) {
      if (F[i].pmos == (row == 1) || cast[i] <= 0) continue;
      least = least < 0 ? 2 * cast[i] : std::min(least, 2 * cast[i]);
      lone += alone[i];
      for (int j = 0; j < nf; ++j)
        if (j != i && F[j].pmos == F[i].pmos) pitch = pitch < 0 ? pitch_of(i, j) : std::min(pitch, pitch_of(i, j));
    }
    if (least < 0) continue;
    if (pitch < 0) pitch = least;
    const i64 cost = std::min(pitch, pitch + least - extra);
    if (cost <= 0) continue;
    for (int i = 0; i < nf; ++i)
      if (F[i].pmos != (row == 1) && cast[i] > 0) reach = std::max(reach, ends + cost - edge_of(i) - cast[i]);
    i64 thin_least = pitch;
    for (const auto& [key, flips] : thins)
      if (F[key.first].pmos != (row == 1)) thin_least = std::min(thin_least, thin_of(key.first, key.second));
    LinearExpr packed = spans + 2 * ends - 2 * reach + cost * lone + (extra - cost) * breaks;
    if (save > 0) packed -= save * thinned[row];
    if (thin_least < pitch) packed -= (pitch - thin_least) * thinned[row == 1 ? 0 : 1];
    m.AddGreaterOrEqual(site * LinearExpr(sites), packed);
  }

  // interchangeable fingers in netlist order
  std::map<std::tuple<bool, i64, i64, std::string, std::string, std::string>, std::vector<int>> alike;
  for (int i = 0; i < nf; ++i)
    alike[{F[i].pmos, F[i].w, F[i].l, F[i].g, std::min(F[i].d, F[i].s), std::max(F[i].d, F[i].s)}].push_back(i);
  std::vector<bool> single(nf, false);
  for (auto& [key, v] : alike) {
    if (v.size() == 1) single[v[0]] = true;
    for (size_t a = 0; a < v.size(); ++a)
      for (size_t b = a + 1; b < v.size(); ++b) m.FixVariable(order[{v[a], v[b]}], true);
  }
  // A placement's mirror image is as legal and as wide, so two fingers of one row without
  // interchangeable partners keep netlist order, and a finger that abuts no neighbour is
  // unflipped. Neither holds for a fixed placement, nor the mirror for cuts or for site
  // lines off the site centres.
  if (req.cuts.empty() && !req.fixed && 2 * t.m2_x0 == t.m2_pitch && t.site_w % t.m2_pitch == 0) {
    std::vector<int> lone_p, lone_n;
    for (int i = 0; i < nf; ++i)
      if (single[i]) (F[i].pmos ? lone_p : lone_n).push_back(i);
    auto& pick = lone_n.size() >= 2 ? lone_n : lone_p;
    if (pick.size() >= 2) m.FixVariable(order[{pick.front(), pick.back()}], true);
  }
  if (!req.fixed)
    for (int i = 0; i < nf; ++i) {
      std::vector<BoolVar> clause = abuts[i];
      clause.push_back(flip[i].Not());
      m.AddBoolOr(clause);
    }

  if (req.fixed) {
    m.AddEquality(sites, held);
    for (int i = 0; i < nf; ++i) {
      m.AddEquality(x[i], (*req.fixed)[i].x / g);
      m.AddEquality(flip[i], (*req.fixed)[i].flip);
    }
  }
  m.Minimize(sites);

  // The LP relaxation of the pairwise distances is weak and costs most of the search time,
  // so the placement solves without it unless the caller asks for a level.
  SolverLimits limits = lim;
  if (limits.linearization < 0) limits.linearization = 0;
  Placement p;
  p.info.stage = "place";
  auto resp = solve(m, limits, p.info);
  const std::string size = "model " + std::to_string(p.info.variables) + " variables, " + std::to_string(p.info.constraints) +
                           " constraints, deterministic time " + std::to_string(p.info.deterministic_time);
  if (resp.status() == CpSolverStatus::INFEASIBLE)
    throw SolveError("place: INFEASIBLE (proved) from " + std::to_string(lo_sites) + " to " + std::to_string(max_sites) + " sites; " + size,
                     p.info);
  if (resp.status() != CpSolverStatus::OPTIMAL)
    throw SolveError("place: solver status " + p.info.status + " (only OPTIMAL is accepted); " + size, p.info);
  p.sites = static_cast<int>(SolutionIntegerValue(resp, sites));
  p.width = p.sites * t.site_w;
  for (int i = 0; i < nf; ++i)
    p.fingers.push_back({F[i], SolutionIntegerValue(resp, x[i]) * g, SolutionBooleanValue(resp, flip[i])});
  p.lanes = lanes_of(p, t, r);
  std::vector<int> chosen;
  for (int k = 0; k < static_cast<int>(lane.size()); ++k)
    if (SolutionBooleanValue(resp, lane[k])) chosen.push_back(k);
  if (chosen != p.lanes)
    throw Error("place: the model's lanes (" + std::to_string(chosen.size()) + ") differ from the placement's (" +
                std::to_string(p.lanes.size()) + "); " + size);
  return p;
}
}  // namespace bx
