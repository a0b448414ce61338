#include "shapes.hpp"
#include <algorithm>
#include <set>

namespace bx {
namespace {
i64 snap_down(i64 v, i64 g) { return (v >= 0 ? v / g : -((-v + g - 1) / g)) * g; }
void add(CellLayout& c, const std::string& l, const Rect& r) { c.layers[l].push_back(r); }
}  // namespace

void frame_shapes(CellLayout& c, const Template& t, const Rules& r, bool wells) {
  c.height = t.height;
  const i64 hw = t.rail_w / 2;
  Rect vss{0, -hw, c.width, hw}, vdd{0, t.height - hw, c.width, t.height + hw};
  add(c, "Metal1", vss);
  add(c, "Metal1", vdd);
  c.net_m1["VSS"].push_back(vss);
  c.net_m1["VDD"].push_back(vdd);
  c.terminals.push_back({"VSS", vss, 0, Terminal::Rail});
  c.terminals.push_back({"VDD", vdd, 0, Terminal::Rail});
  c.label_at["VSS"] = {c.width / 2, 0};
  c.label_at["VDD"] = {c.width / 2, t.height};
  add(c, "prBoundary", {0, 0, c.width, t.height});
  if (!wells) return;
  // NWell reaches past the sides so that a PMOS Activ Act_b/2 from the side is enclosed by NW_c;
  // abutted cells merge it, and the tap draws it across its whole width. pSD stops at the sides
  // (PMOS Activ keeps pSD_c from them), so no cell leaves a sliver of pSD in a neighbour that
  // has none there, such as the tap.
  i64 nw_ext = std::max<i64>(0, r.nm("NW_c") - r.nm("Act_b") / 2);
  add(c, "NWell", {-nw_ext, t.nwell_edge, c.width + nw_ext, t.nwell_top});
  add(c, "pSD", {0, t.psd_edge, c.width, t.psd_top});
}

bool clears_fixed(const CellLayout& c, const Rect& s, const std::string& net, i64 space,
                  std::vector<std::pair<int, bool>>* needs) {
  const double sp = static_cast<double>(space);
  if (needs) needs->clear();
  for (size_t k = 0; k < c.terminals.size(); ++k) {
    const auto& T = c.terminals[k];
    if (T.kind == Terminal::GatePad || T.net == net) continue;
    const bool across = gap(s, T.m1) >= sp, along = T.m1_along.w() > 0 && gap(s, T.m1_along) >= sp;
    if (!across && !along) return false;
    if (needs && T.m1_along.w() > 0 && across != along) needs->push_back({static_cast<int>(k), along});
  }
  return true;
}

i64 tap_side(const Rules& r) { return std::max(r.nm("Act_b") / 2, r.nm("pSD_d")); }

void tap_primitive(CellLayout& c, const Template& t, const Rules& r) {
  const i64 g = r.nm("grid");
  const i64 a = r.nm("Cnt_a"), enc = r.nm("Cnt_c"), b = r.nm("Cnt_b");
  // NWell over the top half; pSD over the ptap and along the top edge (the tap carves its own).
  i64 nw_ext = std::max<i64>(0, r.nm("NW_c") - r.nm("Act_b") / 2);
  add(c, "NWell", {-nw_ext, t.nwell_edge, c.width + nw_ext, t.nwell_top});
  auto tie = [&](const std::string& net, Rect act) {
    if (act.w() < a + 2 * enc || act.h() < a + 2 * enc) throw Error("tap: cell too narrow for a contacted tie");
    add(c, "Activ", act);
    i64 n = (act.w() - 2 * enc + b) / (a + b);
    i64 tot = n * a + (n - 1) * b;
    i64 x = snap_down(act.x0 + enc + (act.w() - 2 * enc - tot) / 2, g);
    i64 yc0 = snap_down((act.y0 + act.y1) / 2 - a / 2, g);
    Rect m1{x - r.nm("M1_c1"), yc0, x + tot + r.nm("M1_c1"), yc0 + a};
    for (i64 k = 0; k < n; ++k) add(c, "Cont", {x + k * (a + b), yc0, x + k * (a + b) + a, yc0 + a});
    // Metal1 from the contacts to the rail.
    Rect rail_join = net == "VSS" ? Rect{m1.x0, 0, m1.x1, m1.y1} : Rect{m1.x0, m1.y0, m1.x1, t.height};
    add(c, "Metal1", rail_join);
    c.net_m1[net].push_back(rail_join);
  };
  const i64 h = a + 2 * enc;
  // A band of pSD along the top edge, pSD_a tall and reaching past the edge as far as every
  // cell's: without it a neighbour's pSD would leave a sliver over the tap of the mirrored row.
  // The ntap under it, Activ one contact tall, keeps pSD_d1 from the band and pSD_d from the
  // neighbours' pSD, which reaches this cell's sides.
  i64 side = tap_side(r);
  const i64 band = t.psd_top - r.nm("pSD_a");
  add(c, "pSD", {0, band, c.width, t.psd_top});
  i64 top = std::min(t.height - r.nm("Act_b") / 2, band - r.nm("pSD_d1"));
  tie("VDD", {side, top - h, c.width - side, top});
  // ptap under its own pSD, which keeps pSD_b/2 from every side of the cell, so that it clears
  // the pSD of a tap beside it or of the mirrored row's tap wherever that stands; it encloses
  // the Activ by pSD_c1 and grows upwards to pSD_k.
  const i64 hb = r.nm("pSD_b") / 2, c1 = r.nm("pSD_c1");
  Rect p{hb, hb, c.width - hb, 0};
  Rect act{std::max(side, p.x0 + c1), p.y0 + c1, c.width - std::max(side, p.x0 + c1), p.y0 + c1 + h};
  tie("VSS", act);
  i64 need = static_cast<i64>(r.um("pSD_k") * 1e6 / static_cast<double>(p.w())) + 1;
  p.y1 = std::max(act.y1 + c1, p.y0 + ((need + g - 1) / g) * g);
  if (p.y1 + r.nm("pSD_d") > t.n_act_top && p.y1 > t.nwell_edge - r.nm("NW_f"))
    throw Error("tap: ptap pSD reaches the NWell");
  add(c, "pSD", p);
}

namespace {
// Contacts stay far enough from the rails that a strip of any net clears them by M1_b.
i64 cont_lo(const Template& t, const Rules& r) { return t.rail_w / 2 + r.nm("M1_b") + r.nm("M1_c1"); }
i64 cont_hi(const Template& t, const Rules& r) { return t.height - t.rail_w / 2 - r.nm("M1_b") - r.nm("M1_c1"); }
// The tracks whose nodes come closer than M1_b to a strip's Metal1: the strip covers them.
std::pair<int, int> covered(const Template& t, const Rules& r, const Rect& m1) {
  const i64 nh = r.nm("M1_a") / 2, sp = r.nm("M1_b");
  int lo = 0, hi = -1;
  for (int k = 1; k < t.track_count; ++k) {
    i64 ty = t.track_y(k);
    i64 dy = std::max<i64>(0, std::max(m1.y0 - (ty + nh), (ty - nh) - m1.y1));
    if (dy >= sp) continue;
    if (hi < lo) lo = k;
    hi = k;
  }
  return {lo, hi};
}
// One contact a diffusion column, where its Metal1 covers the fewest tracks, nearest the rail
// on a tie: the tracks it leaves free carry wires across the row, and the router runs the
// strip on in Metal1 wherever its net needs it. Returns the contact's Metal1, or throws.
Rect contact_column(const Template& t, const Rules& r, i64 xc, i64 y0, i64 y1, i64& first) {
  const i64 a = r.nm("Cnt_a"), enc = r.nm("Cnt_c"), c1 = r.nm("M1_c1"), g = r.nm("grid");
  i64 lo = std::max(y0 + enc, cont_lo(t, r)), hi = std::min(y1 - enc, cont_hi(t, r)) - a;
  lo = ((lo + g - 1) / g) * g;
  hi = snap_down(hi, g);
  if (hi < lo) throw Error("shapes: no room for a contact at x=" + std::to_string(xc));
  const bool upper = (y0 + y1) / 2 > t.height / 2;
  int best = -1;
  for (i64 k = 0; lo + k * g <= hi; ++k) {
    i64 s = upper ? hi - k * g : lo + k * g;
    auto [tl, th] = covered(t, r, {xc - a / 2, s - c1, xc + a / 2, s + a + c1});
    int n = th - tl + 1;
    if (best < 0 || n < best) { best = n; first = s; }
  }
  return {xc - a / 2, first - c1, xc + a / 2, first + a + c1};
}
}  // namespace

std::pair<i64, i64> finger_activ_y(const Template& t, const Rules& r, const Finger& f) {
  // Activ stands against its rail, as near as a contact that clears the rail by M1_b allows:
  // sources reach the rail directly, and the tracks beside the gap stay free of diffusion
  // columns where the fingers are narrower than the row.
  const i64 enc = r.nm("Cnt_c");
  const i64 n_bot = std::max(t.n_act_bot, cont_lo(t, r) - enc), p_top = std::min(t.p_act_top, cont_hi(t, r) + enc);
  i64 nb = std::min(n_bot, t.n_act_top - f.w), pt = std::max(p_top, t.p_act_bot + f.w);
  return f.pmos ? std::make_pair(pt - f.w, pt) : std::make_pair(nb, nb + f.w);
}

namespace {
// A strip that is its net's only metal must hold M1_d by itself: it runs on towards the gap over
// its diffusion, a track at a time.
void grow_lone(const Template& t, const Rules& r, Rect& m1, bool upper, const std::string& net, i64 xc) {
  const i64 nh = r.nm("M1_a") / 2;
  const double m1_d = r.um("M1_d") * 1e6;
  for (int grow = 1; static_cast<double>(m1.w()) * static_cast<double>(m1.h()) < m1_d; ++grow) {
    auto [lo, hi] = covered(t, r, m1);
    int k = upper ? lo - 1 : hi + 1;
    if (k < 1 || k >= t.track_count || grow > t.track_count)
      throw Error("shapes: the strip of " + net + " at x=" + std::to_string(xc) + " cannot reach M1_d");
    if (upper) m1.y0 = t.track_y(k) - nh;
    else m1.y1 = t.track_y(k) + nh;
  }
}
}  // namespace

std::pair<int, int> strip_tracks(const Template& t, const Rules& r, const Finger& f) {
  auto [y0, y1] = finger_activ_y(t, r, f);
  i64 first = 0;
  return covered(t, r, contact_column(t, r, 0, y0, y1, first));
}

bool inner_node(const Netlist& n, const std::string& net) {
  if (n.is_supply(net) || n.is_port(net)) return false;
  int diffusions = 0;
  for (const auto& d : n.devices) {
    if (d.g == net) return false;
    for (int k = 0; k < d.ng; ++k) diffusions += (d.d == net) + (d.s == net);
  }
  return diffusions == 2;
}

CellLayout device_shapes(const Netlist& n, const Placement& p, const Template& t, const Rules& r) {
  CellLayout c;
  c.name = n.name;
  c.width = p.width;
  const i64 g = r.nm("grid");
  const i64 a = r.nm("Cnt_a"), enc = r.nm("Cnt_c"), b = r.nm("Cnt_b"), c1 = r.nm("M1_c1");
  const i64 gy = t.track_y(t.gate_track);
  auto act_y = [&](const Finger& f) { return finger_activ_y(t, r, f); };
  // Neighbours in a row closer than a contacted pitch share an inner node: the column between
  // them has no contact, and their Activ runs on between the gates.
  std::set<std::pair<bool, i64>> bare;
  std::vector<const PlacedFinger*> in_row;
  for (const auto& pf : p.fingers) in_row.push_back(&pf);
  std::sort(in_row.begin(), in_row.end(), [](const PlacedFinger* u, const PlacedFinger* v) {
    return std::make_pair(u->f.pmos, u->x) < std::make_pair(v->f.pmos, v->x);
  });
  for (size_t k = 0; k + 1 < in_row.size(); ++k) {
    const PlacedFinger &u = *in_row[k], &v = *in_row[k + 1];
    const i64 half_u = gate_to_contact(r, u.f.l), half_v = gate_to_contact(r, v.f.l);
    if (u.f.pmos != v.f.pmos || v.x - u.x >= half_u + half_v) continue;
    if (u.right() != v.left() || !inner_node(n, u.right()) || v.x - u.x < uncontacted_gate_pitch(r, u.f.l, v.f.l))
      throw Error("shapes: " + u.f.name + " and " + v.f.name + " stand closer than a contacted pitch but share no inner node");
    bare.insert({u.f.pmos, u.x + half_u});
    bare.insert({v.f.pmos, v.x - half_v});
  }
  // Activ per finger (merged later), diffusion columns per row.
  struct Col { std::string net; i64 y0, y1; };
  std::map<std::pair<bool, i64>, Col> cols;
  for (const auto& pf : p.fingers) {
    auto [y0, y1] = act_y(pf.f);
    const i64 edge = gate_to_diff_edge(r, pf.f.l), half = gate_to_contact(r, pf.f.l);
    add(c, "Activ", {pf.x - edge, y0, pf.x + edge, y1});
    for (int side = 0; side < 2; ++side) {
      i64 xc = side == 0 ? pf.x - half : pf.x + half;
      const std::string& net = side == 0 ? pf.left() : pf.right();
      auto key = std::make_pair(pf.f.pmos, xc);
      if (bare.count(key)) continue;
      auto it = cols.find(key);
      if (it == cols.end()) cols[key] = {net, y0, y1};
      else {
        if (it->second.net != net) throw Error("shapes: shared diffusion with two nets at x=" + std::to_string(xc));
        it->second.y0 = std::min(it->second.y0, y0);
        it->second.y1 = std::max(it->second.y1, y1);
      }
    }
    c.diff_area_um2[pf.left()] += (edge - pf.f.l / 2) * static_cast<double>(pf.f.w) * 1e-6;
    c.diff_area_um2[pf.right()] += (edge - pf.f.l / 2) * static_cast<double>(pf.f.w) * 1e-6;
    c.gate_area_um2[pf.f.g] += static_cast<double>(pf.f.w) * pf.f.l * 1e-6;
  }
  // terminals of each net: diffusion columns and gates
  std::map<std::string, int> uses;
  for (const auto& [key, col] : cols) uses[col.net]++;
  for (const auto& pf : p.fingers) uses[pf.f.g]++;
  const i64 nh = r.nm("M1_a") / 2, sp = r.nm("M1_b");
  for (const auto& [key, col] : cols) {
    i64 xc = key.second;
    i64 first = 0;
    Rect m1 = contact_column(t, r, xc, col.y0, col.y1, first);
    add(c, "Cont", {xc - a / 2, first, xc + a / 2, first + a});
    const bool lone = col.net != "VDD" && col.net != "VSS" && !n.is_port(col.net) && uses[col.net] == 1;
    if (lone) grow_lone(t, r, m1, (col.y0 + col.y1) / 2 > t.height / 2, col.net, xc);
    // The strip covers every track node closer to its contact's Metal1 than M1_b, so that the
    // router sees it as nodes of its net and nothing of another net comes nearer.
    Terminal st{col.net, m1, xc, Terminal::Strip};
    std::tie(st.track_lo, st.track_hi) = covered(t, r, m1);
    if (st.track_hi < st.track_lo) throw Error("shapes: the diffusion column at x=" + std::to_string(xc) + " covers no track");
    st.m1.y0 = std::min(st.m1.y0, t.track_y(st.track_lo) - nh);
    st.m1.y1 = std::max(st.m1.y1, t.track_y(st.track_hi) + nh);
    // endcaps along the track
    if (!lone && st.track_lo == st.track_hi) {
      const i64 ty = t.track_y(st.track_lo);
      Rect along{xc - a / 2 - c1, std::min(first, ty - nh), xc + a / 2 + c1, std::max(first + a, ty + nh)};
      if (covered(t, r, along) == std::make_pair(st.track_lo, st.track_hi) && along.x0 >= sp / 2 && along.x1 <= c.width - sp / 2)
        st.m1_along = along;
    }
    c.terminals.push_back(st);
    c.sd_columns.push_back(xc);
  }
  // Gates: one GatPoly column per x. Its contact goes on a track that clears every Activ, on the
  // column or jogged by gate_pad_jog to either side; the router picks one of the places.
  std::map<i64, std::vector<const PlacedFinger*>> gates;
  for (const auto& pf : p.fingers) gates[pf.x].push_back(&pf);
  const i64 pad = gate_pad(r);
  std::vector<size_t> gate_terms;
  for (const auto& [x, fs] : gates) {
    std::string net = fs.front()->f.g;
    Terminal tp{net, rect_c(x, gy, a, a), x, Terminal::GatePad};
    i64 lmax = 0, n_top = -1, p_bot = -1;
    for (const auto* pf : fs) {
      if (pf->f.g != net) throw Error("shapes: two gate nets in one column at x=" + std::to_string(x));
      auto [y0, y1] = act_y(pf->f);
      lmax = std::max(lmax, pf->f.l);
      if (pf->f.pmos) p_bot = p_bot < 0 ? y0 : std::min(p_bot, y0);
      else n_top = std::max(n_top, y1);
    }
    for (const auto* pf : fs) {
      auto [y0, y1] = act_y(pf->f);
      i64 l = pf->f.l;
      Rect g{x - l / 2, y0 - r.nm("Gat_c"), x + l - l / 2, y1 + r.nm("Gat_c")};
      // A column with both a PMOS and an NMOS finger is one GatPoly line across the gap.
      if (!pf->f.pmos && p_bot >= 0) g.y1 = p_bot - r.nm("Gat_c");
      add(c, "GatPoly", g);
      tp.poly.push_back(g);
    }
    i64 jog = gate_pad_jog(r, lmax);
    if (jog >= pad / 2 + lmax / 2) jog = 0;  // the pad must still overlap its gate
    const i64 lo = n_top >= 0 ? n_top : 0, hi = p_bot >= 0 ? p_bot : t.height;
    const std::vector<i64> offsets = jog > 0 ? std::vector<i64>{-jog, 0, jog} : std::vector<i64>{0};
    for (int kk = 1; kk < t.track_count; ++kk) {
      const i64 y = t.track_y(kk);
      if (y - pad / 2 <= lo || y + pad / 2 >= hi) continue;
      for (i64 dx : offsets) {
        Terminal::PadOption po;
        po.track = kk;
        po.dx = dx;
        po.poly = rect_c(x + dx, y, pad, pad);
        po.cont = rect_c(x + dx, y, a, a);
        po.core = rect_c(x + dx, y, a, a + 2 * c1);
        const i64 hl = lmax / 2;
        if (n_top >= 0 && p_bot < 0 && y > n_top + r.nm("Gat_c")) po.reach.push_back({x - hl, n_top + r.nm("Gat_c"), x + lmax - hl, y});
        if (p_bot >= 0 && n_top < 0 && y < p_bot - r.nm("Gat_c")) po.reach.push_back({x - hl, y, x + lmax - hl, p_bot - r.nm("Gat_c")});
        tp.pads.push_back(po);
      }
    }
    gate_terms.push_back(c.terminals.size());
    c.terminals.push_back(tp);
  }
  frame_shapes(c, t, r, true);
  // Keep the contact places that clear every Activ (Cnt_e for the Cont, Gat_d for the GatPoly),
  // the other gates' GatPoly (Gat_b) and every fixed Metal1 of another net in one of its shapes
  // (M1_b); the router holds a strip to the shape a chosen place needs. A notch against their
  // own net's is filled when the net's Metal1 is closed.
  const auto& activ = c.layers["Activ"];
  for (size_t gi : gate_terms) {
    Terminal& tp = c.terminals[gi];
    std::vector<Terminal::PadOption> keep;
    for (const auto& po : tp.pads) {
      bool ok = true;
      for (const auto& ac : activ) {
        ok = ok && gap(po.cont, ac) >= static_cast<double>(r.nm("Cnt_e")) && gap(po.poly, ac) >= static_cast<double>(r.nm("Gat_d"));
        for (const auto& re : po.reach) ok = ok && (gap(re, ac) >= static_cast<double>(r.nm("Gat_d")));
      }
      for (size_t gj : gate_terms) {
        if (gj == gi) continue;
        for (const auto& q : c.terminals[gj].poly) {
          ok = ok && gap(po.poly, q) >= static_cast<double>(gate_space(r));
          for (const auto& re : po.reach) ok = ok && gap(re, q) >= static_cast<double>(gate_space(r));
        }
      }
      for (const auto& other : c.terminals)
        if (other.kind != Terminal::GatePad && other.net != tp.net)
          ok = ok && (gap(po.core, other.m1) >= static_cast<double>(sp) ||
                      (other.m1_along.w() > 0 && gap(po.core, other.m1_along) >= static_cast<double>(sp)));
      if (ok) keep.push_back(po);
    }
    if (keep.empty()) throw Error("shapes: the gate of " + tp.net + " at x=" + std::to_string(tp.x) + " has no place for its contact");
    tp.pads = keep;
  }
  return c;

}
}  // namespace bx
