#include "trunks.hpp"
#include "ortools/sat/cp_model.h"
#include <algorithm>
#include <cmath>
#include <set>
#include "rules.hpp"

namespace bx {
using namespace operations_research::sat;

i64 line_end_clearance(const Template& t, const Rules& r) {
  const i64 grid = r.nm("grid");
  const i64 half = std::max(r.nm("Mn_a"), r.nm("V1_a") + 2 * r.nm("Mn_c")) / 2;
  const i64 endcap = r.nm("V1_a") / 2 + r.nm("M2_c1");
  const i64 dy = t.track_pitch - half - endcap, space = r.nm("Mn_b");
  if (dy >= space) return 0;
  const double dx = std::sqrt(static_cast<double>(space * space - dy * dy));
  return 2 * half + static_cast<i64>(std::ceil(dx / static_cast<double>(grid) - 1e-9)) * grid;
}

i64 access_clearance(const Rules& r) { return r.nm("Mn_a") + r.nm("Mn_b"); }

TrunkColumns trunk_columns(const CellLayout& c, const Template& t, const Rules& r) {
  const i64 W = c.width;
  const i64 side = r.nm("M1_a") / 2 + r.nm("M1_b") / 2;
  std::map<i64, bool> at;  // x: a site line
  for (const auto& T : c.terminals) {
    if (T.kind == Terminal::Rail) continue;
    at[T.x];
    for (const auto& po : T.pads) at[T.x + po.dx];
  }
  for (i64 x = t.m2_x0; x < W; x += t.m2_pitch) at[x] = true;
  TrunkColumns cols;
  for (const auto& [x, site] : at) {
    if (x < side || x > W - side) continue;
    cols.xs.push_back(x);
    cols.site.push_back(site);
  }
  return cols;
}

std::map<std::string, std::vector<TrunkNode>> drawn_nodes(const CellLayout& c, const Template& t, const Rules& r) {
  const TrunkColumns cols = trunk_columns(c, t, r);
  std::map<std::string, std::vector<TrunkNode>> out;
  // a node is drawn where a wire of the layer's least width centred on it lies within the shape
  for (int layer : {0, 1}) {
    const i64 half = (layer == 0 ? r.nm("M1_a") : r.nm("Mn_a")) / 2;
    auto inside = [half](const Rect& s, i64 x, i64 y) {
      return s.x0 + half <= x && x <= s.x1 - half && s.y0 + half <= y && y <= s.y1 - half;
    };
    const auto& by_net = layer == 0 ? c.net_m1 : c.net_m2;
    for (const auto& [net, rects] : by_net) {
      if (net == "VDD" || net == "VSS") continue;
      for (size_t i = 0; i < cols.xs.size(); ++i) {
        for (int k = 1; k < t.track_count; ++k) {
          bool covered = false;
          for (const auto& s : rects) covered = covered || inside(s, cols.xs[i], t.track_y(k));
          if (covered) out[net].push_back({layer, k, cols.xs[i]});
        }
      }
    }
  }
  return out;
}

CapacityCut cut_from_core(const TrunkPlan& plan, const std::vector<std::string>& core) {
  std::map<std::pair<int, i64>, std::set<std::string>> meet;  // (layer, x): core nets there
  for (const auto& name : core) {
    auto it = plan.nets.find(name);
    if (it == plan.nets.end()) throw Error("trunks: the core names " + name + ", which has no trunk");
    for (const auto& n : it->second.nodes) meet[{n.layer, n.x}].insert(name);
  }
  CapacityCut cut;
  size_t most = 0;
  for (const auto& [at, nets] : meet)
    if (nets.size() > most) {
      most = nets.size();
      cut.layer = at.first;
      cut.x = at.second;
      cut.nets.assign(nets.begin(), nets.end());
    }
  if (most < 2) throw Error("trunks: no column holds two nets of the core");
  cut.most = static_cast<int>(most) - 1;
  return cut;
}

namespace {
constexpr int kM1 = 0, kM2 = 1;

struct StripTerm { int term, col; bool upper; int lo, hi; };
struct PadPlace { int track; i64 dx; int col; const Terminal::PadOption* po; };
struct GateTerm { int term, col; std::vector<PadPlace> places; };
struct NetTerms {
  std::string name;
  bool supply = false, port = false;
  std::vector<StripTerm> strips;
  std::vector<GateTerm> gates;
  bool rows[2] = {false, false};
  int lo = 0, hi = -1;  // main columns the net may span
};

struct Trunk {
  BoolVar exists;
  std::vector<BoolVar> track, ge, le;  // indexed by track
  int lo = 0, hi = -1;                 // main index range
  std::vector<BoolVar> left, right, cov, m2;
  std::vector<std::vector<BoolVar>> at;  // attachments per main index
};

struct Claim {
  std::vector<BoolVar> when;
  int node, net;
};
// Other nets' (and where own_too, the net's own) nodes of a layer and track within `reach` of x
// stay empty while `holds` is true; every structure that asks for the same keepout implies it.
struct Keepout {
  BoolVar holds;
  int layer, track;
  i64 x, reach;
  int net;
  bool own_too;
  i64 beyond = 0;  // nodes nearer than this are kept out by the spacing windows already
};

class Builder {
 public:
  Builder(const Netlist& nl, const CellLayout& c, const Template& t, const Rules& r, const TrunkRequest& req)
      : nl_(nl), c_(c), t_(t), r_(r), req_(req), T_(t.track_count) {}

  TrunkPlan run(const SolverLimits& lim);
  void elastic(TrunkPlan& plan);

 private:
  const Netlist& nl_;
  const CellLayout& c_;
  const Template& t_;
  const Rules& r_;
  const TrunkRequest& req_;
  const int T_;
  CpModelBuilder m_;
  SolverLimits lim_;

  std::vector<i64> xs_;
  std::vector<char> site_;
  std::vector<int> mains_, main_of_;
  std::vector<NetTerms> nets_;
  std::map<std::string, int> net_id_;
  std::vector<int> fixed_;
  std::vector<std::map<int, BoolVar>> own_;
  std::vector<Claim> claims_;
  std::map<std::string, std::vector<int>> tagged_;  // clause family: its constraints
  void tag(const std::string& family) { tagged_[family].push_back(m_.Proto().constraints_size() - 1); }
  void tag_since(const std::string& family, int first) {
    for (int c = first; c < m_.Proto().constraints_size(); ++c) tagged_[family].push_back(c);
  }
  std::vector<Keepout> keepouts_;
  std::map<std::tuple<int, int, i64, i64, int, bool>, int> keepout_at_;
  void keep_out(const std::vector<BoolVar>& when, int layer, int k, i64 x, i64 reach, int net, bool own_too, i64 beyond = 0);
  std::vector<BoolVar> act_;
  std::vector<Trunk> trunk_a_, trunk_b_;
  std::vector<BoolVar> split_;
  std::map<int, std::vector<std::pair<BoolVar, const PadPlace*>>> pad_vars_;
  // the choices that fix where nets run: settled by the first solve, kept by the second
  std::vector<BoolVar> settle_;
  std::vector<std::vector<BoolVar>> settle_groups_;
  std::vector<BoolVar> prefer_false_;
  std::map<int, std::vector<std::pair<BoolVar, i64>>> access_vars_;
  std::map<int, std::vector<std::tuple<BoolVar, i64, int>>> pin_vars_;
  int owned_ = 0;

  int node(int layer, int k, int col) const { return (layer * T_ + k) * static_cast<int>(xs_.size()) + col; }
  int node_layer(int v) const { return v / (T_ * static_cast<int>(xs_.size())); }
  int node_track(int v) const { return (v / static_cast<int>(xs_.size())) % T_; }
  int node_col(int v) const { return v % static_cast<int>(xs_.size()); }
  int col_of(i64 x) const {
    auto it = std::lower_bound(xs_.begin(), xs_.end(), x);
    return it != xs_.end() && *it == x ? static_cast<int>(it - xs_.begin()) : -1;
  }
  bool m2_column(int) const { return req_.metal2 != Metal2Use::None; }
  bool m2_vertical(int col, int net) const {
    if (req_.metal2 == Metal2Use::None) return false;
    if (site_[col]) return true;
    if (!req_.diffusion_jumpers) return false;
    for (const auto& s : nets_[net].strips) if (s.col == col) return true;
    return false;
  }

  BoolVar own(int layer, int k, int col, int net);
  std::vector<std::pair<BoolVar, Trunk*>> targets(int net);
  std::vector<int> vertical_columns(int col) const;
  void vertical(int net, const std::vector<std::pair<BoolVar, Trunk*>>& targets, const BoolVar& option, int from, int col);
  void claim(std::vector<BoolVar> when, int layer, int k, int col, int net);
  void via_at(const std::vector<BoolVar>& when, int k, int col, int net, bool area = true);
  std::map<std::pair<int, int>, bool> via_room_;  // (node, net): a Via1 pad fits
  std::map<std::pair<int, int>, BoolVar> via_area_;  // (node, net): Metal1 enough for M1_d round a Via1
  void forbid(const std::vector<BoolVar>& when);
  BoolVar conj(const std::vector<BoolVar>& lits);
  void attach(Trunk& x, int main_index, const BoolVar& lit);

  void columns();
  void terminals();
  Trunk make_trunk(int net, const BoolVar& exists);
  void trunk_claims(int net, Trunk& x);
  void strip_options(int net, const StripTerm& s);
  void gate_options(int net, const GateTerm& g);
  void pin_options(int net);
  void joint_options(int net);
  void pad_clashes();
  void spacing();
  void post_keepouts();
  void post_cuts();
  void post_holds();
  void close_spans();
};

BoolVar Builder::own(int layer, int k, int col, int net) {
  const int v = node(layer, k, col);
  if (fixed_[v] >= 0) return fixed_[v] == net ? m_.TrueVar() : m_.FalseVar();
  auto it = own_[v].find(net);
  if (it != own_[v].end()) return it->second;
  ++owned_;
  return own_[v][net] = m_.NewBoolVar();
}

// The trunks a terminal may reach: the net's one trunk, or either of two where it may split.
std::vector<std::pair<BoolVar, Trunk*>> Builder::targets(int net) {
  if (trunk_b_[net].cov.empty()) return {{m_.TrueVar(), &trunk_a_[net]}};
  BoolVar upper = m_.NewBoolVar();
  m_.AddImplication(upper, split_[net]);
  settle_.push_back(upper);
  return {{upper.Not(), &trunk_a_[net]}, {upper, &trunk_b_[net]}};
}

// Where a terminal's vertical may stand: its own column and the site lines within a site of it.
std::vector<int> Builder::vertical_columns(int col) const {
  std::vector<int> out = {col};
  for (size_t q = 0; q < xs_.size(); ++q)
    if (site_[q] && static_cast<int>(q) != col && std::llabs(xs_[q] - xs_[col]) <= t_.site_w) out.push_back(static_cast<int>(q));
  return out;
}

// A Metal1 vertical at `col` from track `from` to the trunk the terminal reaches.
void Builder::vertical(int net, const std::vector<std::pair<BoolVar, Trunk*>>& targets, const BoolVar& option, int from,
                       int col) {
  for (const auto& [tau, x] : targets) {
    for (int k = from + 1; k < T_; ++k) claim({tau, option, x->ge[k]}, kM1, k, col, net);
    for (int k = 1; k < from; ++k) claim({tau, option, x->le[k]}, kM1, k, col, net);
    attach(*x, main_of_[col], conj({tau, option}));
    const int i = main_of_[col];
    if (req_.metal2 == Metal2Use::Tracks && i >= x->lo && i <= x->hi)
      for (int k = 2; k < T_ - 1; ++k) via_at({tau, option, x->track[k], x->m2[i - x->lo]}, k, col, net, k == from);
  }
}

void Builder::forbid(const std::vector<BoolVar>& when) {
  std::vector<BoolVar> clause;
  for (const auto& w : when) clause.push_back(w.Not());
  m_.AddBoolOr(clause);
}

// A structure that holds when `when` does owns this node. A node off the grid, or a Metal2 node
// where no Metal2 may stand, makes the structure impossible.
void Builder::claim(std::vector<BoolVar> when, int layer, int k, int col, int net) {
  if (k < 1 || k >= T_ || col < 0 || (layer == kM2 && !m2_column(col))) {
    forbid(when);
    return;
  }
  const BoolVar y = own(layer, k, col, net);
  std::vector<BoolVar> clause;
  for (const auto& w : when) clause.push_back(w.Not());
  clause.push_back(y);
  m_.AddBoolOr(clause);
  tag("claims");
  claims_.push_back({std::move(when), node(layer, k, col), net});
}

void Builder::keep_out(const std::vector<BoolVar>& when, int layer, int k, i64 x, i64 reach, int net, bool own_too, i64 beyond) {
  if (k < 1 || k >= T_) return;
  const auto key = std::make_tuple(layer, k, x, reach, net, own_too);
  auto it = keepout_at_.find(key);
  if (it == keepout_at_.end()) {
    keepouts_.push_back({m_.NewBoolVar(), layer, k, x, reach, net, own_too, beyond});
    it = keepout_at_.emplace(key, static_cast<int>(keepouts_.size()) - 1).first;
  }
  std::vector<BoolVar> clause = {keepouts_[it->second].holds};
  for (const auto& w : when) clause.push_back(w.Not());
  m_.AddBoolOr(clause);
  tag("keepouts");
}

// A structure that holds when `when` does puts a Via1 here: its Metal1 pad must clear every other
// net's strip and the cell's sides in one of its two orientations, and other nets' Metal1 on the
// track keeps the pad's reach from it.
void Builder::via_at(const std::vector<BoolVar>& when, int k, int col, int net, bool area_check) {
  if (k < 1 || k >= T_ || col < 0) {
    forbid(when);
    return;
  }
  const bool stands = k != 1 && k != T_ - 1;
  const i64 x = xs_[col], y = t_.track_y(k), side = r_.nm("M1_b") / 2;
  auto key = std::make_pair(node(kM1, k, col), net);
  auto it = via_room_.find(key);
  if (it == via_room_.end()) {
    bool room = false;
    for (bool standing : {true, false}) {
      if (standing && !stands) continue;
      const i64 w = standing ? via1_pad_short(r_) : via1_pad_long(r_), h = standing ? via1_pad_long(r_) : via1_pad_short(r_);
      const Rect pad = rect_c(x, y, w, h);
      room = room || (pad.x0 >= side && pad.x1 <= c_.width - side && clears_fixed(c_, pad, nets_[net].name, r_.nm("M1_b")));
    }
    it = via_room_.emplace(key, room).first;
  }
  if (!it->second) {
    forbid(when);
    return;
  }
  const i64 reach = (stands ? via1_pad_short(r_) : via1_pad_long(r_)) / 2 + r_.nm("M1_a") / 2 + r_.nm("M1_b");
  keep_out(when, kM1, k, x, reach, net, false, r_.nm("M1_a") + r_.nm("M1_b"));
  if (!area_check) return;
  // M1_d: the pad's Metal1 joins a wire to the next track, or a run along its own of m1_run
  auto area = via_area_.find(key);
  if (area == via_area_.end()) {
    const i64 m1_run = static_cast<i64>(std::ceil(r_.um("M1_d") * 1e6 / static_cast<double>(r_.nm("M1_a")))) - r_.nm("M1_a");
    std::vector<BoolVar> ways;
    for (int kk : {k - 1, k + 1})
      if (kk >= 1 && kk < T_) ways.push_back(own(kM1, kk, col, net));
    for (int left = col; left >= 0 && xs_[col] - xs_[left] < m1_run + t_.site_w; --left) {
      int right = col;
      while (right < static_cast<int>(xs_.size()) && xs_[right] - xs_[left] < m1_run) ++right;
      if (right >= static_cast<int>(xs_.size())) continue;
      ways.push_back(conj({own(kM1, k, left, net), own(kM1, k, right, net)}));
    }
    BoolVar enough = m_.NewBoolVar();
    std::vector<BoolVar> clause = ways;
    clause.push_back(enough.Not());
    m_.AddBoolOr(clause);
    area = via_area_.emplace(key, enough).first;
  }
  std::vector<BoolVar> clause = {area->second};
  for (const auto& w : when) clause.push_back(w.Not());
  m_.AddBoolOr(clause);
  tag("via area");
}

BoolVar Builder::conj(const std::vector<BoolVar>& all) {
  std::vector<BoolVar> lits;
  for (const auto& l : all)
    if (l.index() != m_.TrueVar().index()) lits.push_back(l);
  if (lits.empty()) return m_.TrueVar();
  if (lits.size() == 1) return lits[0];
  BoolVar a = m_.NewBoolVar();
  std::vector<BoolVar> clause = {a};
  for (const auto& l : lits) {
    m_.AddImplication(a, l);
    clause.push_back(l.Not());
  }
  m_.AddBoolOr(clause);
  return a;
}

void Builder::attach(Trunk& x, int main_index, const BoolVar& lit) {
  if (main_index < x.lo || main_index > x.hi) {
    forbid({lit});
    return;
  }
  const int i = main_index - x.lo;
  m_.AddImplication(lit, x.cov[i]);
  x.at[i].push_back(lit);
}

void Builder::columns() {
  const TrunkColumns cols = trunk_columns(c_, t_, r_);
  xs_ = cols.xs;
  site_ = cols.site;
  // Trunks run over every column, the jogged places of contacts too: a trunk that ends at a
  // contact jogged away from its gate leaves the gate's own column free.
  main_of_.assign(xs_.size(), -1);
  for (size_t i = 0; i < xs_.size(); ++i) {
    main_of_[i] = static_cast<int>(i);
    mains_.push_back(static_cast<int>(i));
  }
}

void Builder::terminals() {
  const i64 mid = (t_.n_act_top + t_.p_act_bot) / 2;
  auto net_of = [&](const std::string& name) {
    auto it = net_id_.find(name);
    if (it != net_id_.end()) return it->second;
    NetTerms n;
    n.name = name;
    n.supply = nl_.is_supply(name);
    n.port = nl_.is_port(name) && !n.supply;
    nets_.push_back(n);
    return net_id_[name] = static_cast<int>(nets_.size()) - 1;
  };
  fixed_.assign(2 * T_ * xs_.size(), -1);
  own_.assign(fixed_.size(), {});
  for (size_t k = 0; k < c_.terminals.size(); ++k) {
    const auto& T = c_.terminals[k];
    if (T.kind == Terminal::Rail) continue;
    const int n = net_of(T.net), col = col_of(T.x);
    if (col < 0) throw Error("trunks: the terminal of " + T.net + " at x=" + std::to_string(T.x) + " is off the columns");
    if (T.kind == Terminal::Strip) {
      const bool upper = T.m1.y0 > mid;
      nets_[n].strips.push_back({static_cast<int>(k), col, upper, T.track_lo, T.track_hi});
      nets_[n].rows[upper] = true;
      for (int kk = T.track_lo; kk <= T.track_hi; ++kk) fixed_[node(kM1, kk, col)] = n;
      // supplies drop straight to their rail
      if (nets_[n].supply) {
        const bool vss = T.net == "VSS";
        for (int kk = vss ? 1 : T.track_hi + 1; kk < (vss ? T.track_lo : T_); ++kk) fixed_[node(kM1, kk, col)] = n;
      }
      continue;
    }
    if (nets_[n].supply) throw Error("trunks: a gate on " + T.net + " is not drawn; tie it through a cell");
    GateTerm g{static_cast<int>(k), col, {}};
    for (const auto& po : T.pads) {
      const int pc = col_of(T.x + po.dx);
      if (pc >= 0) g.places.push_back({po.track, po.dx, pc, &po});
    }
    if (g.places.empty()) throw Error("trunks: the gate of " + T.net + " at x=" + std::to_string(T.x) + " has no contact place");
    nets_[n].gates.push_back(g);
  }
  for (const auto& p : nl_.ports)
    if (!nl_.is_supply(p) && !net_id_.count(p)) throw Error("trunks: port " + p + " touches no device");
  // each net within its terminals and two sites either side, for pins and joints
  for (auto& n : nets_) {
    i64 x0 = c_.width, x1 = 0;
    for (const auto& s : n.strips) { x0 = std::min(x0, xs_[s.col]); x1 = std::max(x1, xs_[s.col]); }
    for (const auto& g : n.gates) { x0 = std::min(x0, xs_[g.col]); x1 = std::max(x1, xs_[g.col]); }
    x0 -= 2 * t_.site_w;
    x1 += 2 * t_.site_w;
    n.lo = static_cast<int>(mains_.size());
    n.hi = -1;
    for (size_t i = 0; i < mains_.size(); ++i)
      if (xs_[mains_[i]] >= x0 && xs_[mains_[i]] <= x1) {
        n.lo = std::min(n.lo, static_cast<int>(i));
        n.hi = std::max(n.hi, static_cast<int>(i));
      }
  }
}

Trunk Builder::make_trunk(int net, const BoolVar& exists) {
  Trunk x;
  x.exists = exists;
  x.track.assign(T_, m_.FalseVar());
  x.ge.assign(T_ + 1, m_.FalseVar());
  x.le.assign(T_ + 1, m_.FalseVar());
  std::vector<BoolVar> choice;
  for (int k = 1; k < T_; ++k) {
    x.track[k] = m_.NewBoolVar();
    settle_.push_back(x.track[k]);
    m_.AddImplication(x.track[k], exists);
    choice.push_back(x.track[k]);
  }
  m_.AddExactlyOne(choice).OnlyEnforceIf({act_[net], exists});
  m_.AddAtMostOne(choice);
  // ge[k]: the trunk on track k or above; le[k]: on track k or below
  for (int k = 1; k < T_; ++k) {
    x.ge[k] = m_.NewBoolVar();
    x.le[k] = m_.NewBoolVar();
    std::vector<BoolVar> up, down;
    for (int j = 1; j < T_; ++j) (j >= k ? up : down).push_back(x.track[j]);
    for (int j = 1; j <= k; ++j) m_.AddImplication(x.track[j], x.le[k]);
    for (int j = k; j < T_; ++j) m_.AddImplication(x.track[j], x.ge[k]);
    up.push_back(x.ge[k].Not());
    m_.AddBoolOr(up);
    std::vector<BoolVar> below;
    for (int j = 1; j <= k; ++j) below.push_back(x.track[j]);
    below.push_back(x.le[k].Not());
    m_.AddBoolOr(below);
  }
  x.lo = nets_[net].lo;
  x.hi = nets_[net].hi;
  const int span = x.hi - x.lo + 1;
  x.at.assign(std::max(0, span), {});
  for (int i = 0; i < span; ++i) {
    x.left.push_back(m_.NewBoolVar());
    x.right.push_back(m_.NewBoolVar());
    x.cov.push_back(m_.NewBoolVar());
    const BoolVar& cv = x.cov.back();
    m_.AddImplication(cv, x.left.back());
    m_.AddImplication(cv, x.right.back());
    m_.AddBoolOr({x.left.back().Not(), x.right.back().Not(), cv});
    m_.AddImplication(cv, exists);
    if (i > 0) {
      m_.AddImplication(x.left[i - 1], x.left[i]);
      m_.AddImplication(x.right[i], x.right[i - 1]);
    }
    if (req_.metal2 == Metal2Use::Tracks) {
      BoolVar b = m_.NewBoolVar();
      m_.AddImplication(b, cv);
      // horizontal Metal2 on tracks 2 to T-2 only
      m_.AddImplication(b, x.track[1].Not());
      m_.AddImplication(b, x.track[T_ - 1].Not());
      x.m2.push_back(b);
      prefer_false_.push_back(b);
    } else {
      x.m2.push_back(m_.FalseVar());
    }
  }
  return x;
}

// The trunk's nodes, a layer a column, and a Via1 where it changes layer. A run of one layer
// between two changes holds its minimum area by its length alone: M1_d over a Metal1 run, Mn_d
// over a Metal2 run with a Via1's endcaps at each end.
void Builder::trunk_claims(int net, Trunk& x) {
  if (req_.metal2 == Metal2Use::Tracks) {
    const i64 m1_run = static_cast<i64>(std::ceil(r_.um("M1_d") * 1e6 / static_cast<double>(r_.nm("M1_a")))) - r_.nm("M1_a");
    const i64 cap = r_.nm("V1_a") / 2 + r_.nm("M2_c1");
    const i64 m2_run = static_cast<i64>(std::ceil(r_.um("Mn_d") * 1e6 / static_cast<double>(r_.nm("Mn_a")))) - 2 * cap;
    const int span = x.hi - x.lo + 1;
    for (int i = 0; i + 1 < span; ++i)
      for (int j = i + 1; j + 1 < span; ++j) {
        const i64 run = xs_[mains_[x.lo + j]] - xs_[mains_[x.lo + i]];
        if (run < m1_run) m_.AddBoolOr({x.cov[i].Not(), x.cov[j + 1].Not(), x.m2[i].Not(), x.m2[i + 1], x.m2[j], x.m2[j + 1].Not()});
        if (run < m2_run) m_.AddBoolOr({x.cov[i].Not(), x.cov[j + 1].Not(), x.m2[i], x.m2[i + 1].Not(), x.m2[j].Not(), x.m2[j + 1]});
        if (run >= std::max(m1_run, m2_run)) break;
      }
  }
  for (int i = 0; i <= x.hi - x.lo; ++i) {
    const int col = mains_[x.lo + i];
    for (int k = 1; k < T_; ++k) {
      claim({x.track[k], x.cov[i], x.m2[i].Not()}, kM1, k, col, net);
      if (req_.metal2 == Metal2Use::Tracks && k > 1 && k < T_ - 1) claim({x.track[k], x.cov[i], x.m2[i]}, kM2, k, col, net);
      if (req_.metal2 != Metal2Use::Tracks || i == x.hi - x.lo) continue;
      claim({x.track[k], x.cov[i], x.cov[i + 1], x.m2[i], x.m2[i + 1].Not()}, kM1, k, col, net);
      via_at({x.track[k], x.cov[i], x.cov[i + 1], x.m2[i], x.m2[i + 1].Not()}, k, col, net, false);
      if (k > 1 && k < T_ - 1) {
        claim({x.track[k], x.cov[i], x.cov[i + 1], x.m2[i].Not(), x.m2[i + 1]}, kM2, k, col, net);
        via_at({x.track[k], x.cov[i], x.cov[i + 1], x.m2[i].Not(), x.m2[i + 1]}, k, col, net, false);
      }
    }
  }
}

// Each strip reaches its trunk: a Metal1 vertical at its column, or at a site line beside it
// reached along its own track or its M1_d rise; a Metal2 jumper at its column from the rise; or
// a Metal2 jumper at a site line within escape_reach on its own track.
void Builder::strip_options(int net, const StripTerm& s) {
  const i64 clear = line_end_clearance(t_, r_);
  auto targets = this->targets(net);
  std::vector<BoolVar> options;
  const int col = s.col;
  const int mi = main_of_[col];
  const int edge = s.upper ? s.lo : s.hi, rise = s.upper ? s.lo - 1 : s.hi + 1;
  for (int at : vertical_columns(col)) {
    for (int from : {edge, rise}) {
      if (at == col && from == rise) continue;
      BoolVar option = m_.NewBoolVar();
      options.push_back(option);
      if (from == rise) claim({option}, kM1, rise, col, net);
      for (int q = std::min(at, col); q <= std::max(at, col); ++q) claim({option}, kM1, from, q, net);
      vertical(net, targets, option, from, at);
    }
  }
  if (req_.metal2 == Metal2Use::None) {
    m_.AddExactlyOne(options).OnlyEnforceIf(act_[net]);
    return;
  }
  // jumper from the rise
  if (m2_vertical(col, net)) {
    const int rise = s.upper ? s.lo - 1 : s.hi + 1;
    BoolVar jumper = m_.NewBoolVar();
    options.push_back(jumper);
    for (auto& [tau, x] : targets) {
      claim({tau, jumper}, kM1, rise, col, net);
      claim({tau, jumper}, kM2, rise, col, net);
      via_at({tau, jumper}, rise, col, net, false);
      m_.AddImplication(conj({tau, jumper}), s.upper ? x->le[rise - 1] : x->ge[rise + 1]);
      for (int k = 1; k < T_; ++k) {
        if (s.upper ? k >= rise : k <= rise) continue;
        claim({tau, jumper, s.upper ? x->le[k] : x->ge[k]}, kM2, k, col, net);
        // the far end lands in a Via1 where the trunk is Metal1
        keep_out({tau, jumper, x->track[k], x->m2[mi - x->lo].Not()}, kM2, s.upper ? k - 1 : k + 1, xs_[col], clear, net, false);
        via_at({tau, jumper, x->track[k], x->m2[mi - x->lo].Not()}, k, col, net);
      }
      keep_out({tau, jumper}, kM2, s.upper ? rise + 1 : rise - 1, xs_[col], clear, net, false);
      attach(*x, mi, conj({tau, jumper}));
    }
  }
  // jumper at a site line beside the strip
  const i64 reach = escape_reach(r_);
  for (size_t line = 0; line < xs_.size(); ++line) {
    if (!site_[line] || static_cast<int>(line) == col || std::llabs(xs_[line] - xs_[col]) > reach) continue;
    const int own_track = s.upper ? s.lo : s.hi;
    BoolVar jumper = m_.NewBoolVar();
    options.push_back(jumper);
    for (auto& [tau, x] : targets) {
      // the strip rises as well: its Metal1 and the Via1's pad alone fall short of M1_d
      claim({tau, jumper}, kM1, s.upper ? s.lo - 1 : s.hi + 1, col, net);
      claim({tau, jumper}, kM1, own_track, static_cast<int>(line), net);
      claim({tau, jumper}, kM2, own_track, static_cast<int>(line), net);
      via_at({tau, jumper}, own_track, static_cast<int>(line), net, false);
      const int lm = main_of_[line];
      m_.AddImplication(conj({tau, jumper}), s.upper ? x->le[own_track - 1] : x->ge[own_track + 1]);
      for (int k = 1; k < T_; ++k) {
        if (s.upper ? k >= own_track : k <= own_track) continue;
        claim({tau, jumper, s.upper ? x->le[k] : x->ge[k]}, kM2, k, static_cast<int>(line), net);
        if (lm >= x->lo && lm <= x->hi) {
          keep_out({tau, jumper, x->track[k], x->m2[lm - x->lo].Not()}, kM2, s.upper ? k - 1 : k + 1, xs_[line], clear, net, false);
          via_at({tau, jumper, x->track[k], x->m2[lm - x->lo].Not()}, k, static_cast<int>(line), net);
        }
      }
      keep_out({tau, jumper}, kM2, s.upper ? own_track + 1 : own_track - 1, xs_[line], clear, net, false);
      attach(*x, lm, conj({tau, jumper}));
    }
  }
  m_.AddExactlyOne(options).OnlyEnforceIf(act_[net]);
}

// Each gate's contact takes one of its places, and a Metal1 vertical at that place, or at a site
// line beside it reached along the contact's track, runs to the trunk; where the trunk is Metal2
// there, the vertical's Metal1 under it makes a Via1.
void Builder::gate_options(int net, const GateTerm& g) {
  auto targets = this->targets(net);
  std::vector<BoolVar> places, options;
  for (const auto& p : g.places) {
    BoolVar b = m_.NewBoolVar();
    places.push_back(b);
    settle_.push_back(b);
    pad_vars_[g.term].push_back({b, &p});
    claim({b}, kM1, p.track, p.col, net);
    std::vector<BoolVar> ways = {b.Not()};
    for (int at : vertical_columns(p.col)) {
      BoolVar option = m_.NewBoolVar();
      m_.AddImplication(option, b);
      ways.push_back(option);
      options.push_back(option);
      for (int q = std::min(at, p.col); q <= std::max(at, p.col); ++q) claim({option}, kM1, p.track, q, net);
      vertical(net, targets, option, p.track, at);
    }
    m_.AddBoolOr(ways);
  }
  m_.AddExactlyOne(places).OnlyEnforceIf(act_[net]);
  m_.AddAtMostOne(places);
  m_.AddAtMostOne(options);
}

// A port's pin: in steps without Metal2 trunks a Metal1 pin on its trunk over two access lines,
// whose windows hold no in-cell Metal2; with them a Metal2 pin of two tracks on a site line.
void Builder::pin_options(int net) {
  auto targets = this->targets(net);
  const i64 window = access_clearance(r_), clear = line_end_clearance(t_, r_);
  if (req_.metal2 != Metal2Use::Tracks) {
    for (auto& [tau, x] : targets) {
      LinearExpr lines;
      for (int i = x->lo; i <= x->hi; ++i) {
        const int col = mains_[i];
        if (!site_[col]) continue;
        BoolVar a = m_.NewBoolVar();
        m_.AddImplication(a, tau);
        lines += a;
        access_vars_[net].push_back({a, xs_[col]});
        attach(*x, i, a);
        for (int k = 1; k < T_; ++k) {
          if (std::find(t_.m1_tracks.begin(), t_.m1_tracks.end(), k) == t_.m1_tracks.end()) {
            m_.AddImplication(a, x->track[k].Not());
            continue;
          }
          for (int kk = k - 1; kk <= k + 1; ++kk)
            if (kk >= 1 && kk < T_) keep_out({a, x->track[k]}, kM2, kk, xs_[col], window, net, true);
        }
      }
      m_.AddGreaterOrEqual(lines, 2).OnlyEnforceIf({act_[net], tau});
    }
    return;
  }
  std::vector<BoolVar> pins;
  for (auto& [tau, x] : targets)
    for (int i = x->lo; i <= x->hi; ++i) {
      const int col = mains_[i];
      if (!site_[col]) continue;
      for (int k = 1; k + 1 < T_; ++k) {
        BoolVar p = m_.NewBoolVar();
        m_.AddImplication(p, tau);
        m_.AddBoolOr({p.Not(), x->track[k], x->track[k + 1]});
        pins.push_back(p);
        pin_vars_[net].push_back({p, xs_[col], k});
        attach(*x, i, p);
        claim({p}, kM2, k, col, net);
        claim({p}, kM2, k + 1, col, net);
        for (int kk : {k, k + 1}) via_at({p, x->track[kk], x->m2[i - x->lo].Not()}, kk, col, net);
        keep_out({p}, kM2, k - 1, xs_[col], clear, net, false);
        keep_out({p}, kM2, k + 2, xs_[col], clear, net, false);
      }
    }
  m_.AddExactlyOne(pins).OnlyEnforceIf(act_[net]);
  m_.AddAtMostOne(pins);
}

// A net may take a lower and an upper trunk joined by one vertical, on Metal1 at any column or on
// Metal2 where a jumper may stand, and each of its terminals reaches either.
void Builder::joint_options(int net) {
  Trunk& a = trunk_a_[net];
  Trunk& b = trunk_b_[net];
  const BoolVar split = split_[net];
  for (int k = 1; k < T_; ++k)
    for (int j = 1; j <= k; ++j) m_.AddBoolOr({a.track[k].Not(), b.track[j].Not()});
  const i64 clear = line_end_clearance(t_, r_);
  std::vector<BoolVar> joints;
  for (int i = a.lo; i <= a.hi; ++i) {
    const int col = mains_[i];
    std::vector<BoolVar> here;
    for (int layer : {kM1, kM2}) {
      if (layer == kM2 && !m2_vertical(col, net)) continue;
      BoolVar j = m_.NewBoolVar();
      m_.AddImplication(j, split);
      joints.push_back(j);
      here.push_back(j);
      for (int k = 1; k < T_; ++k) claim({j, a.le[k], b.ge[k]}, layer, k, col, net);
      attach(a, i, j);
      attach(b, i, j);
      // a Via1 at each end where the joint's layer is not its trunk's
      for (int k = 1; k < T_; ++k) {
        via_at({j, a.track[k], layer == kM2 ? a.m2[i - a.lo].Not() : a.m2[i - a.lo]}, k, col, net, layer == kM2);
        via_at({j, b.track[k], layer == kM2 ? b.m2[i - b.lo].Not() : b.m2[i - b.lo]}, k, col, net, layer == kM2);
      }
      if (layer != kM2) continue;
      for (int k = 1; k < T_; ++k) {
        keep_out({j, a.track[k], a.m2[i - a.lo].Not()}, kM2, k - 1, xs_[col], clear, net, false);
        keep_out({j, b.track[k], b.m2[i - b.lo].Not()}, kM2, k + 1, xs_[col], clear, net, false);
      }
    }
    settle_groups_.push_back(here);
  }
  if (joints.empty()) {
    m_.AddEquality(split, 0);
    return;
  }
  m_.AddExactlyOne(joints).OnlyEnforceIf({act_[net], split});
  m_.AddAtMostOne(joints);
}

void Builder::close_spans() {
  auto close = [&](Trunk& x) {
    const int span = x.hi - x.lo + 1;
    for (int i = 0; i < span; ++i) {
      std::vector<BoolVar> before = {x.left[i].Not()}, after = {x.right[i].Not()};
      for (int j = 0; j <= i; ++j) before.insert(before.end(), x.at[j].begin(), x.at[j].end());
      for (int j = i; j < span; ++j) after.insert(after.end(), x.at[j].begin(), x.at[j].end());
      m_.AddBoolOr(before);
      m_.AddBoolOr(after);
    }
  };
  for (size_t n = 0; n < nets_.size(); ++n) {
    if (nets_[n].supply || trunk_a_[n].cov.empty()) continue;
    close(trunk_a_[n]);
    if (!trunk_b_[n].cov.empty()) close(trunk_b_[n]);
  }
}

void Builder::pad_clashes() {
  const double gat_b = static_cast<double>(gate_space(r_)), m1_b = static_cast<double>(r_.nm("M1_b"));
  auto poly_of = [](const Terminal::PadOption& po) {
    std::vector<Rect> v = po.reach;
    v.push_back(po.poly);
    return v;
  };
  for (auto g = pad_vars_.begin(); g != pad_vars_.end(); ++g)
    for (auto h = std::next(g); h != pad_vars_.end(); ++h) {
      const std::string& gn = c_.terminals[g->first].net;
      const std::string& hn = c_.terminals[h->first].net;
      for (const auto& [pa, a] : g->second)
        for (const auto& [pb, b] : h->second) {
          bool clash = false;
          for (const auto& s : poly_of(*a->po))
            for (const auto& q : poly_of(*b->po)) {
              const bool overlap = s.x0 < q.x1 && q.x0 < s.x1 && s.y0 < q.y1 && q.y0 < s.y1;
              if (gap(s, q) < gat_b && !(overlap && gn == hn)) clash = true;
            }
          if (a->track != b->track && gap(a->po->core, b->po->core) < m1_b) clash = true;
          if (clash) m_.AddBoolOr({pa.Not(), pb.Not()});
        }
    }
}

// Two nets' nodes on one layer and track closer than that layer's wire pitch: at most one net
// in every window of columns narrower than the pitch.
void Builder::spacing() {
  for (int layer : {kM1, kM2}) {
    const i64 pitch = layer == kM1 ? r_.nm("M1_a") + r_.nm("M1_b") : r_.nm("Mn_a") + r_.nm("Mn_b");
    for (int k = 1; k < T_; ++k) {
      int last_end = -1;
      for (size_t i = 0; i < xs_.size(); ++i) {
        size_t j = i;
        while (j + 1 < xs_.size() && xs_[j + 1] - xs_[i] < pitch) ++j;
        if (static_cast<int>(j) <= last_end) continue;
        last_end = static_cast<int>(j);
        std::map<int, std::vector<BoolVar>> by_net;
        std::set<int> fixed_nets;
        for (size_t q = i; q <= j; ++q) {
          const int v = node(layer, k, static_cast<int>(q));
          if (fixed_[v] >= 0) fixed_nets.insert(fixed_[v]);
          for (const auto& [n, y] : own_[v]) by_net[n].push_back(y);
        }
        std::set<int> present = fixed_nets;
        for (const auto& [n, ys] : by_net) present.insert(n);
        if (present.size() < 2) continue;
        std::vector<BoolVar> uses;
        for (int n : present) {
          if (fixed_nets.count(n)) { uses.push_back(m_.TrueVar()); continue; }
          const auto& ys = by_net.at(n);
          if (ys.size() == 1) { uses.push_back(ys[0]); continue; }
          BoolVar u = m_.NewBoolVar();
          for (const auto& y : ys) m_.AddImplication(y, u);
          uses.push_back(u);
        }
        m_.AddAtMostOne(uses);
      }
    }
  }
}

void Builder::post_keepouts() {
  for (const auto& ko : keepouts_) {
    for (size_t q = 0; q < xs_.size(); ++q) {
      const i64 d = std::llabs(xs_[q] - ko.x);
      if (d >= ko.reach || d < ko.beyond) continue;
      const int v = node(ko.layer, ko.track, static_cast<int>(q));
      if (fixed_[v] >= 0 && (fixed_[v] != ko.net || ko.own_too)) m_.AddImplication(ko.holds, m_.FalseVar());
      for (const auto& [n, y] : own_[v])
        if (n != ko.net || ko.own_too) m_.AddBoolOr({ko.holds.Not(), y.Not()});
    }
  }
}

void Builder::post_cuts() {
  for (const auto& cut : req_.cuts) {
    int best = -1;
    for (size_t q = 0; q < xs_.size(); ++q)
      if (best < 0 || std::llabs(xs_[q] - cut.x) < std::llabs(xs_[best] - cut.x)) best = static_cast<int>(q);
    if (best < 0) throw Error("trunks: a capacity cut at x=" + std::to_string(cut.x) + " has no column");
    LinearExpr on;
    for (const auto& name : cut.nets) {
      auto it = net_id_.find(name);
      if (it == net_id_.end()) throw Error("trunks: a capacity cut names " + name + ", which is no net of the cell");
      std::vector<BoolVar> ys;
      for (int k = 1; k < T_; ++k) {
        const int v = node(cut.layer, k, best);
        if (fixed_[v] == it->second) ys.push_back(m_.TrueVar());
        auto y = own_[v].find(it->second);
        if (y != own_[v].end()) ys.push_back(y->second);
      }
      if (ys.empty()) continue;
      BoolVar b = m_.NewBoolVar();
      for (const auto& y : ys) m_.AddImplication(y, b);
      on += b;
    }
    m_.AddLessOrEqual(on, cut.most);
  }
}

void Builder::post_holds() {
  for (const auto& [name, nodes] : req_.hold) {
    auto it = net_id_.find(name);
    if (it == net_id_.end()) throw Error("trunks: a held net " + name + " is no net of the cell");
    for (const auto& h : nodes) {
      const int col = col_of(h.x);
      if (col < 0 || h.track < 1 || h.track >= T_ || (h.layer == kM2 && !m2_column(col)))
        throw Error("trunks: a held node of " + name + " at x=" + std::to_string(h.x) + " is off the grid");
      m_.AddEquality(own(h.layer, h.track, col, it->second), 1);
    }
  }
}

// Every constraint not tagged to a family belongs to the structure: trunk and option choices.
void Builder::elastic(TrunkPlan& plan) {
  std::vector<char> seen(m_.Proto().constraints_size(), 0);
  // the model's own structure costs more to let go than any rule
  const std::set<std::string> structural = {"claims", "holds", "ownership", "spans"};
  std::vector<ClauseFamily> families;
  for (const auto& [name, indices] : tagged_) {
    families.push_back({name, indices, structural.count(name) ? 100 : 1});
    for (int c : indices) seen[c] = 1;
  }
  ClauseFamily structure{"structure", {}, 100};
  for (size_t c = 0; c < seen.size(); ++c)
    if (!seen[c]) structure.constraints.push_back(static_cast<int>(c));
  families.push_back(structure);
  CpModelBuilder model = m_;
  for (const auto& a : act_) model.FixVariable(a, true);
  plan.elastic_info.stage = "trunks-elastic";
  solve_elastic(model, families, lim_, plan.elastic_info, plan.elastic_broken);
}

TrunkPlan Builder::run(const SolverLimits& lim) {
  TrunkPlan plan;
  plan.info.stage = "trunks";
  columns();
  terminals();
  const int NN = static_cast<int>(nets_.size());
  for (int n = 0; n < NN; ++n) act_.push_back(m_.NewBoolVar());
  trunk_a_.resize(NN);
  trunk_b_.resize(NN);
  split_.assign(NN, m_.FalseVar());
  std::vector<char> routed(NN, 0);
  for (int n = 0; n < NN; ++n) {
    const auto& net = nets_[n];
    const int terms = static_cast<int>(net.strips.size() + net.gates.size());
    if (net.supply || (terms < 2 && !net.port) || net.hi < net.lo) continue;
    routed[n] = 1;
    ++plan.signal_nets;
    trunk_a_[n] = make_trunk(n, m_.TrueVar());
    if (terms >= 2) {
      split_[n] = m_.NewBoolVar();
      settle_.push_back(split_[n]);
      trunk_b_[n] = make_trunk(n, split_[n]);
    }
  }
  for (int n = 0; n < NN; ++n) {
    if (!routed[n]) continue;
    trunk_claims(n, trunk_a_[n]);
    if (!trunk_b_[n].cov.empty()) {
      trunk_claims(n, trunk_b_[n]);
      joint_options(n);
    }
    for (const auto& s : nets_[n].strips) strip_options(n, s);
    for (const auto& g : nets_[n].gates) gate_options(n, g);
    if (nets_[n].port) pin_options(n);
  }
  int first = m_.Proto().constraints_size();
  close_spans();
  tag_since("spans", first);
  first = m_.Proto().constraints_size();
  pad_clashes();
  tag_since("gate contacts", first);
  first = m_.Proto().constraints_size();
  post_holds();
  tag_since("holds", first);
  first = m_.Proto().constraints_size();
  for (size_t v = 0; v < own_.size(); ++v) {
    if (own_[v].size() < 2) continue;
    std::vector<BoolVar> ys;
    for (const auto& [n, y] : own_[v]) ys.push_back(y);
    m_.AddAtMostOne(ys);
  }
  tag_since("ownership", first);
  first = m_.Proto().constraints_size();
  spacing();
  tag_since("spacing", first);
  first = m_.Proto().constraints_size();
  post_keepouts();
  tag_since("keepouts", first);
  first = m_.Proto().constraints_size();
  post_cuts();
  tag_since("cuts", first);

  LinearExpr metal2;
  for (size_t v = 0; v < own_.size(); ++v)
    if (node_layer(static_cast<int>(v)) == kM2)
      for (const auto& [n, y] : own_[v]) metal2 += y;

  plan.columns = static_cast<int>(mains_.size());
  plan.layer_tracks = (T_ - 1) + (req_.metal2 == Metal2Use::None ? 0 : T_ - 1);
  plan.full_booleans = plan.columns * plan.layer_tracks * plan.signal_nets;
  plan.owned_booleans = owned_;

  // Where the nets run is a satisfaction problem, tried with Metal1 first; the Metal2 length is
  // then minimised with those choices kept. One model minimising Metal2 over every choice was
  // not proved optimal in 60 units on the sum.
  lim_ = lim;
  const CpModelBuilder base = m_;
  for (int n = 0; n < NN; ++n) m_.FixVariable(act_[n], true);
  CpModelBuilder second = m_;
  m_.AddDecisionStrategy(prefer_false_, DecisionStrategyProto::CHOOSE_FIRST, DecisionStrategyProto::SELECT_MIN_VALUE);
  auto resp = solve(m_, lim, plan.info);
  if (resp.status() == CpSolverStatus::INFEASIBLE && !req_.core) {
    if (req_.elastic) elastic(plan);
    return plan;
  }
  if (resp.status() == CpSolverStatus::INFEASIBLE) {
    std::vector<BoolVar> assume;
    for (int n = 0; n < NN; ++n) if (routed[n]) assume.push_back(act_[n]);
    CpModelBuilder core_model = base;
    core_model.AddAssumptions(assume);
    plan.core_info.stage = "trunks-core";
    auto cr = solve(core_model, lim, plan.core_info);
    std::set<int> idx(cr.sufficient_assumptions_for_infeasibility().begin(), cr.sufficient_assumptions_for_infeasibility().end());
    std::vector<int> core;
    for (int n = 0; n < NN; ++n) {
      if (!routed[n]) continue;
      if (cr.status() == CpSolverStatus::INFEASIBLE && !idx.empty() && !idx.count(act_[n].index())) continue;
      core.push_back(n);
    }
    // Presolve refutes some models before any assumption is tried and names every net; each
    // net is then dropped in turn, in a tenth of the limit, and kept unless the rest is proved
    // INFEASIBLE without it.
    const bool whole = static_cast<int>(core.size()) == plan.signal_nets;
    SolverLimits trial_limits = lim;
    trial_limits.max_deterministic_time = lim.max_deterministic_time / 10;
    for (size_t i = 0; whole && i < core.size();) {
      CpModelBuilder trial = base;
      std::vector<BoolVar> rest;
      for (size_t j = 0; j < core.size(); ++j) if (j != i) rest.push_back(act_[core[j]]);
      for (const auto& a : rest) trial.FixVariable(a, true);
      SolveInfo info;
      auto tr = solve(trial, trial_limits, info);
      plan.core_info.deterministic_time += info.deterministic_time;
      if (tr.status() == CpSolverStatus::INFEASIBLE) core.erase(core.begin() + static_cast<long>(i));
      else ++i;
    }
    for (int n : core) plan.core.push_back(nets_[n].name);
    // the column that most of the core's nets must cross
    std::vector<int> crossing(mains_.size(), 0);
    for (int n : core) {
      int lo = static_cast<int>(mains_.size()), hi = -1;
      for (const auto& s : nets_[n].strips) { lo = std::min(lo, main_of_[s.col]); hi = std::max(hi, main_of_[s.col]); }
      for (const auto& g : nets_[n].gates) { lo = std::min(lo, main_of_[g.col]); hi = std::max(hi, main_of_[g.col]); }
      for (int i = lo; i <= hi; ++i) ++crossing[i];
    }
    int best = 0;
    for (size_t i = 0; i < crossing.size(); ++i) if (crossing[i] > crossing[best]) best = static_cast<int>(i);
    plan.core_x = mains_.empty() ? 0 : xs_[mains_[best]];
    plan.core_layer = kM1;
    if (req_.elastic) elastic(plan);
    return plan;
  }
  auto fail = [&](const SolveInfo& info) {
    throw SolveError("trunks: solver status " + info.status + " (only OPTIMAL is accepted; a hit limit is a failure); model " +
                std::to_string(info.variables) +
                " variables, " + std::to_string(info.constraints) + " constraints, deterministic time " +
                std::to_string(info.deterministic_time), info);
  };
  if (resp.status() != CpSolverStatus::OPTIMAL) {
    if (!req_.elastic) fail(plan.info);
    elastic(plan);
    return plan;
  }
  for (const auto& b : settle_) second.FixVariable(b, SolutionBooleanValue(resp, b));
  for (const auto& group : settle_groups_) {
    bool any = false;
    for (const auto& b : group) any = any || SolutionBooleanValue(resp, b);
    if (!any) for (const auto& b : group) second.FixVariable(b, false);
  }
  for (const auto& b : prefer_false_) second.AddHint(b, SolutionBooleanValue(resp, b));
  second.Minimize(metal2);
  SolveInfo length;
  resp = solve(second, lim, length);
  plan.info.deterministic_time += length.deterministic_time;
  plan.info.conflicts += length.conflicts;
  if (resp.status() != CpSolverStatus::OPTIMAL) fail(length);
  plan.feasible = true;
  auto val = [&](const BoolVar& b) { return SolutionBooleanValue(resp, b); };

  // the plan: what the chosen structures claim, nothing a solution owns besides
  std::vector<std::set<int>> nodes(NN);
  for (const auto& cl : claims_) {
    bool all = true;
    for (const auto& w : cl.when) all = all && val(w);
    if (all) nodes[cl.net].insert(cl.node);
  }
  for (int n = 0; n < NN; ++n) {
    if (!routed[n]) continue;
    NetTrunks nt;
    nt.x0 = c_.width;
    nt.x1 = 0;
    for (int k = 1; k < T_; ++k) if (val(trunk_a_[n].track[k])) nt.tracks.push_back(k);
    if (!trunk_b_[n].cov.empty() && val(split_[n]))
      for (int k = 1; k < T_; ++k) if (val(trunk_b_[n].track[k])) nt.tracks.push_back(k);
    for (int v : nodes[n]) {
      TrunkNode tn{node_layer(v), node_track(v), xs_[node_col(v)]};
      nt.nodes.push_back(tn);
      nt.x0 = std::min(nt.x0, tn.x);
      nt.x1 = std::max(nt.x1, tn.x);
    }
    for (const auto& [b, x] : access_vars_[n]) if (val(b)) nt.access.push_back(x);
    for (const auto& [b, x, k] : pin_vars_[n]) if (val(b)) nt.pins.push_back({x, k});
    std::sort(nt.access.begin(), nt.access.end());
    plan.nets[nets_[n].name] = nt;
  }
  for (const auto& [term, vars] : pad_vars_)
    for (const auto& [b, p] : vars) if (val(b)) plan.pads[term] = {p->track, p->dx};
  // Metal2 length from the nodes: runs along a track between columns, and a pitch a step across
  for (const auto& [name, nt] : plan.nets) {
    std::map<int, std::vector<i64>> along;
    std::map<i64, std::vector<int>> across;
    for (const auto& tn : nt.nodes)
      if (tn.layer == kM2) { along[tn.track].push_back(tn.x); across[tn.x].push_back(tn.track); }
    for (auto& [k, v] : along) {
      std::sort(v.begin(), v.end());
      for (size_t i = 1; i < v.size(); ++i) {
        // consecutive Metal2 nodes on a track join only where no main column between them lacks one
        const int a = main_of_[col_of(v[i - 1])], b = main_of_[col_of(v[i])];
        if (a >= 0 && b == a + 1) plan.metal2_nm += v[i] - v[i - 1];
      }
    }
    for (auto& [x, v] : across) {
      std::sort(v.begin(), v.end());
      for (size_t i = 1; i < v.size(); ++i) if (v[i] == v[i - 1] + 1) plan.metal2_nm += t_.track_pitch;
    }
  }
  return plan;
}
}  // namespace

TrunkPlan assign_trunks(const Netlist& n, const CellLayout& c, const Template& t, const Rules& r, const SolverLimits& lim,
                        const TrunkRequest& req) {
  Builder b(n, c, t, r, req);
  return b.run(lim);
}
}  // namespace bx
