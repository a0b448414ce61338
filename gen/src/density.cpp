#include "density.hpp"
#include "ortools/sat/cp_model.h"
#include <algorithm>
#include <map>
#include <set>
#include "lef.hpp"
#include "rules.hpp"

namespace bx {
using namespace operations_research::sat;

namespace {
constexpr int kM1 = 0, kM2 = 1;

// A node a net holds whatever the trunks are: a strip's tracks, a supply's drop to its rail, a
// strip's M1_d rise where it has no other way out, a charged item's Metal2.
struct Held {
  int layer, track;
  i64 x;
  std::string net;
};
// Metal2 that a net's item keeps other nets (or, own_too, every net) out of.
struct Bar {
  int track;
  i64 x, reach;
  std::string net;
  bool own_too;
};

// Kuhn's augmenting paths; a matched right node stays matched as later nets are added.
class Matching {
 public:
  Matching(int left, int right) : adj_(left), match_r_(right, -1), match_l_(left, -1) {}
  void edge(int u, int v) { adj_[u].push_back(v); }
  void clear_edges() { for (auto& a : adj_) a.clear(); }
  int augment_all() {
    int added = 0;
    for (size_t u = 0; u < adj_.size(); ++u) {
      if (match_l_[u] >= 0) continue;
      seen_.assign(match_r_.size(), 0);
      added += find(static_cast<int>(u));
    }
    return added;
  }
  int of(int u) const { return match_l_[u]; }

 private:
  bool find(int u) {
    for (int v : adj_[u]) {
      if (seen_[v]) continue;
      seen_[v] = 1;
      if (match_r_[v] < 0 || find(match_r_[v])) {
        match_r_[v] = u;
        match_l_[u] = v;
        return true;
      }
    }
    return false;
  }
  std::vector<std::vector<int>> adj_;
  std::vector<int> match_r_, match_l_;
  std::vector<char> seen_;
};
}  // namespace

DensityCount count_density(const Netlist& n, const CellLayout& c, const Template& t, const Rules& r, Metal2Use step,
                           const std::vector<DensityCharge>& charges, const SolverLimits& lim) {
  const TrunkColumns cols = trunk_columns(c, t, r);
  const std::vector<i64>& xs = cols.xs;
  const int T = t.track_count, N = static_cast<int>(xs.size());
  const i64 pitch[2] = {r.nm("M1_a") + r.nm("M1_b"), r.nm("Mn_a") + r.nm("Mn_b")};
  const i64 mid = (t.n_act_top + t.p_act_bot) / 2;
  auto col_of = [&](i64 x) {
    auto it = std::lower_bound(xs.begin(), xs.end(), x);
    return it != xs.end() && *it == x ? static_cast<int>(it - xs.begin()) : -1;
  };
  // horizontal Metal2 runs on tracks 2 to T-2 in step tracks (as the trunk level draws it)
  auto m2_track = [&](int k) { return step == Metal2Use::Tracks && k > 1 && k < T - 1; };

  // terminal places per signal net
  struct Place { i64 lo, hi; };
  std::map<std::string, std::vector<Place>> places;
  std::vector<Held> held;
  for (const auto& term : c.terminals) {
    if (term.kind == Terminal::Rail) continue;
    if (col_of(term.x) < 0) throw Error("density: the terminal of " + term.net + " at x=" + std::to_string(term.x) + " is off the columns");
    if (term.kind == Terminal::Strip) {
      for (int k = term.track_lo; k <= term.track_hi; ++k) held.push_back({kM1, k, term.x, term.net});
      if (n.is_supply(term.net)) {
        const bool vss = term.net == "VSS";
        for (int k = vss ? 1 : term.track_hi + 1; k < (vss ? term.track_lo : T); ++k) held.push_back({kM1, k, term.x, term.net});
        continue;
      }
      places[term.net].push_back({term.x, term.x});
      continue;
    }
    if (n.is_supply(term.net)) throw Error("density: a gate on " + term.net + " is not drawn; tie it through a cell");
    if (term.pads.empty()) throw Error("density: the gate of " + term.net + " at x=" + std::to_string(term.x) + " has no contact place");
    Place p{term.x, term.x};
    for (const auto& po : term.pads) {
      p.lo = std::min(p.lo, term.x + po.dx);
      p.hi = std::max(p.hi, term.x + po.dx);
    }
    places[term.net].push_back(p);
  }
  auto holder_near = [&](const std::vector<Held>& h, int layer, int k, i64 x, std::set<std::string>& out) {
    for (const auto& e : h)
      if (e.layer == layer && e.track == k && std::llabs(e.x - x) < pitch[layer]) out.insert(e.net);
  };
  // A strip whose own tracks are closed to it at the next column on both sides leaves through a
  // vertical at its column (or a jumper from there) and so takes its M1_d rise at the column.
  {
    std::vector<Held> rises;
    const std::vector<Held> fixed = held;
    for (const auto& term : c.terminals) {
      if (term.kind != Terminal::Strip || n.is_supply(term.net)) continue;
      const auto& ps = places[term.net];
      if (ps.size() < 2 && !n.is_port(term.net)) continue;
      const bool upper = term.m1.y0 > mid;
      const int rise = upper ? term.track_lo - 1 : term.track_hi + 1;
      if (rise < 1 || rise >= T) continue;
      const int col = col_of(term.x);
      bool closed = true;
      for (int dir : {-1, 1}) {
        const int j = col + dir;
        if (j < 0 || j >= N) continue;
        for (int k = term.track_lo; k <= term.track_hi; ++k) {
          std::set<std::string> near;
          holder_near(fixed, kM1, k, xs[j], near);
          near.erase(term.net);
          if (near.empty()) closed = false;
        }
      }
      if (closed) rises.push_back({kM1, rise, term.x, term.net});
    }
    held.insert(held.end(), rises.begin(), rises.end());
  }
  // charged items, each node once
  std::vector<Bar> bars;
  const i64 clear = line_end_clearance(t, r), window = access_clearance(r);
  for (const auto& ch : charges) {
    if (col_of(ch.x) < 0) throw Error("density: a charge of " + ch.net + " at x=" + std::to_string(ch.x) + " is off the columns");
    if (ch.net.empty() || n.is_supply(ch.net)) throw Error("density: a charge names no signal net");
    switch (ch.kind) {
      case DensityCharge::Jumper:
        if (ch.lo < 1 || ch.hi >= T || ch.lo >= ch.hi) throw Error("density: a jumper of " + ch.net + " spans tracks " + std::to_string(ch.lo) + ".." + std::to_string(ch.hi));
        for (int k = ch.lo; k <= ch.hi; ++k) held.push_back({kM2, k, ch.x, ch.net});
        if (ch.bar) bars.push_back({ch.bar, ch.x, clear, ch.net, false});
        break;
      case DensityCharge::Pin:
        if (ch.lo < 1 || ch.lo + 1 >= T) throw Error("density: a Metal2 pin of " + ch.net + " on track " + std::to_string(ch.lo));
        held.push_back({kM2, ch.lo, ch.x, ch.net});
        held.push_back({kM2, ch.lo + 1, ch.x, ch.net});
        bars.push_back({ch.lo - 1, ch.x, clear, ch.net, false});
        bars.push_back({ch.lo + 2, ch.x, clear, ch.net, false});
        break;
      case DensityCharge::Window:
        if (ch.lo < 1 || ch.lo >= T) throw Error("density: an access window of " + ch.net + " on track " + std::to_string(ch.lo));
        for (int k = ch.lo - 1; k <= ch.lo + 1; ++k) bars.push_back({k, ch.x, window, ch.net, true});
        break;
    }
  }

  // usable(layer, k, i, net): may `net` hold this node? "" asks for any signal net.
  auto owners = [&](int layer, int k, int i, bool& closed) {
    std::set<std::string> near;
    holder_near(held, layer, k, xs[i], near);
    closed = false;
    if (layer == kM2)
      for (const auto& b : bars)
        if (b.track == k && std::llabs(b.x - xs[i]) < b.reach) {
          if (b.own_too) closed = true;
          else near.insert(b.net);
        }
    return near;
  };
  auto usable = [&](int layer, int k, int i, const std::string& net) {
    bool closed = false;
    const auto near = owners(layer, k, i, closed);
    if (closed || near.size() > 1) return false;
    if (near.empty()) return true;
    return *near.begin() == net && !net.empty() && !n.is_supply(net);
  };

  DensityCount out;
  for (int i = 0; i < N; ++i) {
    DensityColumn col;
    col.x = xs[i];
    std::set<std::string> served;
    for (const auto& h : held)
      if (h.x == xs[i] && !n.is_supply(h.net)) served.insert(h.net);
    // the gates standing here: their nets need a Metal1 node on a contact track
    std::map<std::string, std::vector<std::pair<int, bool>>> gate_tracks;  // net: (track, at this column)
    for (const auto& term : c.terminals)
      if (term.kind == Terminal::GatePad && term.x == xs[i])
        for (const auto& po : term.pads) {
          const int pc = col_of(term.x + po.dx);
          if (pc >= 0 && usable(kM1, po.track, pc, term.net)) gate_tracks[term.net].push_back({po.track, usable(kM1, po.track, i, term.net)});
        }
    std::set<std::string> need;
    for (const auto& [net, ps] : places) {
      bool left = false, right = false;
      for (const auto& p : ps) {
        left = left || p.hi < xs[i];
        right = right || p.lo > xs[i];
      }
      if (left && right) need.insert(net);
    }
    for (const auto& term : c.terminals)
      if (term.kind == Terminal::GatePad && term.x == xs[i]) need.insert(term.net);
    col.nets.assign(need.begin(), need.end());
    std::vector<std::string> needy;
    for (const auto& net : need) {
      if (served.count(net) && !gate_tracks.count(net)) { ++col.served; continue; }
      needy.push_back(net);
    }
    // nodes: Metal1 tracks 1..T-1, Metal2 by step; a private node for a contact jogged where
    // this column's node is closed to it
    std::vector<std::pair<int, int>> nodes;
    std::map<std::pair<int, int>, int> node_id;
    for (int layer : {kM1, kM2})
      for (int k = 1; k < T; ++k) {
        if (layer == kM2 && !m2_track(k)) continue;
        node_id[{layer, k}] = static_cast<int>(nodes.size());
        nodes.push_back({layer, k});
        if (usable(layer, k, i, "")) (layer == kM1 ? col.metal1 : col.metal2)++;
      }
    const int privates = static_cast<int>(needy.size());
    Matching mt(static_cast<int>(needy.size()), static_cast<int>(nodes.size()) + privates);
    auto free_node = [&](int v) {
      bool closed = false;
      return v < static_cast<int>(nodes.size()) && owners(nodes[v].first, nodes[v].second, i, closed).empty() && !closed;
    };
    for (int pass = 0; pass < 2; ++pass) {
      mt.clear_edges();
      for (size_t u = 0; u < needy.size(); ++u) {
        const std::string& net = needy[u];
        auto g = gate_tracks.find(net);
        if (g != gate_tracks.end()) {
          for (const auto& [k, here] : g->second) {
            if (here) mt.edge(static_cast<int>(u), node_id.at({kM1, k}));
            else mt.edge(static_cast<int>(u), static_cast<int>(nodes.size() + u));
          }
          continue;
        }
        for (int v = 0; v < static_cast<int>(nodes.size()); ++v) {
          if (nodes[v].first == kM2 && pass == 0) continue;
          if (usable(nodes[v].first, nodes[v].second, i, net)) mt.edge(static_cast<int>(u), v);
        }
      }
      col.matched += mt.augment_all();
    }
    int on_free = 0, m2_used = 0;
    for (size_t u = 0; u < needy.size(); ++u) {
      const int v = mt.of(static_cast<int>(u));
      if (v < 0) continue;
      if (free_node(v)) {
        ++on_free;
        if (nodes[v].first == kM2) ++m2_used;
      }
    }
    col.matched += col.served;
    col.fits = col.matched == static_cast<int>(need.size());
    col.metal2_left = col.metal2 - m2_used;
    col.slack = col.metal1 + col.metal2 - on_free - (static_cast<int>(need.size()) - col.matched);
    if (!col.fits) col.slack = std::min(col.slack, col.matched - static_cast<int>(need.size()));
    if (out.tightest < 0 || col.slack < out.columns[out.tightest].slack) out.tightest = i;
    out.columns.push_back(col);
    if (!col.fits && !out.refused) {
      out.refused = true;
      out.reason = "column x " + um_str(col.x) + " um: " + std::to_string(need.size()) + " nets need a node, " +
                   std::to_string(col.matched) + " find one (";
      for (size_t k = 0; k < col.nets.size(); ++k) out.reason += (k ? " " : "") + col.nets[k];
      out.reason += "; " + std::to_string(col.metal1) + " Metal1 and " + std::to_string(col.metal2) + " Metal2 nodes free)";
    }
  }

  // Metal2 pins of step tracks: each port on a site line whose column keeps Metal2 for it
  if (step != Metal2Use::Tracks) return out;
  std::vector<std::string> ports;
  for (const auto& [net, ps] : places)
    if (n.is_port(net)) ports.push_back(net);
  out.pins = static_cast<int>(ports.size());
  if (ports.empty()) return out;
  CpModelBuilder m;
  std::vector<LinearExpr> load(N);
  std::vector<bool> any(N, false);
  for (const auto& net : ports) {
    i64 lo = c.width, hi = 0;
    for (const auto& p : places.at(net)) {
      lo = std::min(lo, p.lo);
      hi = std::max(hi, p.hi);
    }
    lo -= 2 * t.site_w;
    hi += 2 * t.site_w;
    std::vector<BoolVar> where;
    for (int i = 0; i < N; ++i) {
      if (!cols.site[i] || xs[i] < lo || xs[i] > hi) continue;
      const auto& nets = out.columns[i].nets;
      const int cost = std::find(nets.begin(), nets.end(), net) != nets.end() ? 1 : 2;
      if (cost > out.columns[i].metal2_left) continue;
      BoolVar y = m.NewBoolVar();
      where.push_back(y);
      load[i] += cost * LinearExpr(y);
      any[i] = true;
    }
    m.AddExactlyOne(where);
  }
  for (int i = 0; i < N; ++i)
    if (any[i]) m.AddLessOrEqual(load[i], out.columns[i].metal2_left);
  const CpSolverResponse resp = solve(m, lim, out.pins_info);
  out.pins_info.stage = "density_pins";
  if (resp.status() == CpSolverStatus::INFEASIBLE) {
    out.pins_fit = false;
    if (!out.refused) {
      out.refused = true;
      out.reason = std::to_string(ports.size()) + " Metal2 pins find no site lines with the Metal2 left for them";
    }
  } else if (resp.status() != CpSolverStatus::OPTIMAL && resp.status() != CpSolverStatus::FEASIBLE) {
    throw SolveError("density: the pin assignment ended " + out.pins_info.status + " (only a decided one is accepted)", out.pins_info);
  }
  return out;
}
}  // namespace bx
