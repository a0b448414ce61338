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

i64 tap_side(const Rules& r) { return std::max(r.nm("Act_b") / 2, r.nm("pSD_d")); }

void tap_primitive(CellLayout& c, const Template& t, const Rules& r) {
  const i64 g = r.nm("grid");
  const i64 a = r.nm("Cnt_a"), enc = r.nm("Cnt_c"), b = r.nm("Cnt_b");
  // NWell over the top half; pSD only over the ptap (the tap carves its own).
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
  // ntap: Activ one contact tall, Act_b/2 below the top edge (the mirrored row's ntap is
  // Act_b/2 above it); pSD_d from the neighbours' pSD, which reaches this cell's sides.
  i64 side = tap_side(r);
  i64 top = t.height - r.nm("Act_b") / 2;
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

CellLayout device_shapes(const Netlist& n, const Placement& p, const Template& t, const Rules& r) {
  CellLayout c;
  c.name = n.name;
  c.width = p.width;
  const i64 g = r.nm("grid");
  const i64 a = r.nm("Cnt_a"), enc = r.nm("Cnt_c"), b = r.nm("Cnt_b"), c1 = r.nm("M1_c1");
  const i64 gy = t.track_y(t.gate_track);
  const i64 hw = t.rail_w / 2;
  // Contacts stay far enough from the rails that a strip of any net clears them by M1_b.
  const i64 cont_lo = hw + r.nm("M1_b") + c1, cont_hi = t.height - hw - r.nm("M1_b") - c1;
  // Activ stands against its rail, as near as a contact that clears the rail by M1_b allows:
  // sources reach the rail directly, and the tracks beside the gap stay free of diffusion
  // columns where the fingers are narrower than the row.
  const i64 n_bot = std::max(t.n_act_bot, cont_lo - enc), p_top = std::min(t.p_act_top, cont_hi + enc);
  auto act_y = [&](const Finger& f) {
    i64 nb = std::min(n_bot, t.n_act_top - f.w), pt = std::max(p_top, t.p_act_bot + f.w);
    return f.pmos ? std::make_pair(pt - f.w, pt) : std::make_pair(nb, nb + f.w);
  };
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
  for (const auto& [key, col] : cols) {
    i64 xc = key.second;
    i64 y0 = std::max(col.y0 + enc, cont_lo), y1 = std::min(col.y1 - enc, cont_hi);
    if (y1 - y0 < a) throw Error("shapes: no room for a contact at x=" + std::to_string(xc));
    i64 k = (y1 - y0 + b) / (a + b);
    i64 tot = k * a + (k - 1) * b;
    i64 s = snap_down(y0 + (y1 - y0 - tot) / 2, g);
    for (i64 i = 0; i < k; ++i) add(c, "Cont", {xc - a / 2, s + i * (a + b), xc + a / 2, s + i * (a + b) + a});
    Rect m1{xc - a / 2, s - c1, xc + a / 2, s + tot + c1};
    // A strip end that stops short of a Metal1 track node by less than M1_b is drawn on to
    // cover that node, so no notch is left between them.
    const i64 nh = r.nm("M1_a") / 2, sp = r.nm("M1_b");
    for (int kk = 1; kk < t.track_count; ++kk) {
      i64 ty = t.track_y(kk);
      if (ty + nh < m1.y0 && m1.y0 - (ty + nh) < sp) m1.y0 = ty - nh;
      if (ty - nh > m1.y1 && (ty - nh) - m1.y1 < sp) m1.y1 = ty + nh;
    }
    c.terminals.push_back({col.net, m1, xc, Terminal::Strip});
    c.sd_columns.push_back(xc);
  }
  // Gates: one GatPoly column per x, with its pad and contact in the gap.
  std::map<i64, std::vector<const PlacedFinger*>> gates;
  for (const auto& pf : p.fingers) gates[pf.x].push_back(&pf);
  const i64 pad = gate_pad(r);
  for (const auto& [x, fs] : gates) {
    std::string net = fs.front()->f.g;
    std::vector<Rect> polys;
    i64 lmax = 0;
    for (const auto* pf : fs) {
      if (pf->f.g != net) throw Error("shapes: two gate nets in one column at x=" + std::to_string(x));
      auto [y0, y1] = act_y(pf->f);
      i64 l = pf->f.l;
      // The gate: one rectangle across the Activ, Gat_c past both edges, on to the pad.
      i64 gy0 = std::min(y0 - r.nm("Gat_c"), gy), gy1 = std::max(y1 + r.nm("Gat_c"), gy);
      Rect g{x - l / 2, gy0, x + l - l / 2, gy1};
      add(c, "GatPoly", g);
      polys.push_back(g);
      lmax = std::max(lmax, l);
    }
    // The contact's Metal1 at the column clears a neighbouring diffusion column's Metal1 by
    // M1_b only if the column is far enough; otherwise the pad may jog by dx to either side,
    // which frees the column on the other side to cross the gap.
    Terminal tp{net, rect_c(x, gy, a, a), x, Terminal::GatePad, {}, polys};
    i64 need = a / 2 + r.nm("M1_b") + r.nm("M1_a") / 2 - gate_to_contact(r, lmax);
    i64 dx = need > 0 ? ((need + g - 1) / g) * g : 0;
    // The pad must still overlap the gate's own GatPoly.
    if (dx >= pad / 2 + lmax / 2) dx = 0;
    std::vector<i64> offs = {0};
    if (dx > 0) offs = {-dx, 0, dx};
    for (i64 o : offs) {
      Terminal::PadOption po;
      po.dx = o;
      po.poly = rect_c(x + o, gy, pad, pad);
      po.cont = rect_c(x + o, gy, a, a);
      po.core = po.cont;
      po.endcaps = {rect_c(x + o, gy, a, a + 2 * c1), rect_c(x + o, gy, a + 2 * c1, a)};
      tp.pads.push_back(po);
    }
    c.terminals.push_back(tp);
  }
  frame_shapes(c, t, r, true);
  return c;
}
}  // namespace bx
