#include "template.hpp"
#include <fstream>
#include <sstream>
#include <toml++/toml.hpp>

namespace bx {
namespace {
toml::node_view<const toml::node> need(const toml::table& t, const std::string& k) {
  auto v = t.at_path(k);
  if (!v) throw Error("template: missing key " + k);
  return v;
}
double num(const toml::table& t, const std::string& k) {
  auto v = need(t, k);
  if (!v.is_number()) throw Error("template: " + k + " is not a number");
  return *v.value<double>();
}
std::string str(const toml::table& t, const std::string& k) {
  auto v = need(t, k);
  if (!v.is_string()) throw Error("template: " + k + " is not a string");
  return *v.value<std::string>();
}

Template parse(const std::string& text, const std::string& source) {
  toml::table t;
  try {
    t = toml::parse(text, std::string_view(source));
  } catch (const toml::parse_error& e) {
    const auto& at = e.source().begin;
    throw Error("template: " + source + " is garbled on line " + std::to_string(at.line) + ", column " +
                std::to_string(at.column) + ": " + std::string(e.description()));
  }

  Template p;
  p.name = str(t, "name");
  p.site_name = str(t, "site.name");
  p.site_w = um_to_nm(num(t, "site.width_um"));
  p.height = um_to_nm(num(t, "site.height_um"));
  p.track_count = static_cast<int>(num(t, "tracks.count"));
  p.track_pitch = um_to_nm(num(t, "tracks.pitch_um"));
  p.rail_layer = str(t, "rails.layer");
  p.rail_w = um_to_nm(num(t, "rails.width_um"));
  p.nwell_edge = um_to_nm(num(t, "nwell_edge_y_um"));
  p.nwell_top = um_to_nm(num(t, "nwell_top_y_um"));
  p.psd_edge = um_to_nm(num(t, "psd_edge_y_um"));
  p.psd_top = um_to_nm(num(t, "psd_top_y_um"));
  const toml::array* tracks = need(t, "pins.metal1_tracks").as_array();
  if (!tracks) throw Error("template: pins.metal1_tracks is not an array");
  for (const auto& track : *tracks) {
    auto k = track.value<int>();
    if (!k) throw Error("template: pins.metal1_tracks holds a value that is not a track number");
    p.m1_tracks.push_back(*k);
  }
  p.m2_x0 = um_to_nm(num(t, "pins.metal2_x0_um"));
  p.m2_pitch = um_to_nm(num(t, "pins.metal2_pitch_um"));
  return p;
}
}  // namespace

Template parse_template(const std::string& text) { return parse(text, "the template text"); }

Template read_template(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error("template: cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return parse(ss.str(), path);
}

i64 rail_width_limit(const Template& t, const Rules& r) {
  // Via1 pad on track 1 reaches down to track_y(1) - pad/2; the rail's top edge is rail/2.
  i64 pad_bottom = t.track_y(1) - via1_pad_short(r) / 2;
  i64 lim_b = 2 * (pad_bottom - r.nm("M1_b"));
  // A rail wider than M1_e_w is wide metal and must clear M1_e instead.
  i64 lim_e = 2 * (pad_bottom - r.nm("M1_e"));
  return lim_b <= r.nm("M1_e_w") ? lim_b : std::max(lim_e, r.nm("M1_e_w"));
}

void check_template(Template& t, const Rules& r) {
  auto fail = [](const std::string& m) { throw Error("template check: " + m); };
  const i64 grid = r.nm("grid");
  for (i64 v : {t.site_w, t.height, t.track_pitch, t.rail_w, t.nwell_edge, t.nwell_top, t.psd_edge, t.psd_top, t.m2_x0, t.m2_pitch})
    if (v % grid != 0) fail("a dimension is off the kit's grid of " + std::to_string(grid) + " nm");
  if (t.height != t.track_pitch * t.track_count) fail("height is not tracks.count x tracks.pitch_um");
  if (t.rail_layer != "Metal1") fail("rails must be on Metal1");
  if (t.rail_w < r.nm("M1_a")) fail("rail narrower than M1_a");
  i64 lim = rail_width_limit(t, r);
  if (t.rail_w > lim)
    fail("rail width " + std::to_string(t.rail_w) + " nm leaves a Via1 pad on track 1 closer than M1_b (M1_e above M1_e_w) to the rail; at most " + std::to_string(lim) + " nm");
  for (int k : t.m1_tracks)
    if (k < 1 || k >= t.track_count) fail("pin track " + std::to_string(k) + " is a rail or outside the row");
  if (t.m2_pitch < r.nm("Mn_a") + r.nm("Mn_b")) fail("Metal2 pitch below Mn_a + Mn_b");
  if (t.m2_x0 * 2 != t.site_w || t.m2_pitch != t.site_w) fail("Metal2 pin tracks must sit at site centres");
  // Rows are mirrored: GatPoly endcaps of two rows meet at the shared rail.
  i64 endcap = r.nm("Gat_b") / 2 + r.nm("Gat_c");
  t.n_act_bot = endcap;
  t.p_act_top = t.height - endcap;
  t.n_act_top = t.nwell_edge - r.nm("NW_d");
  t.p_act_bot = t.nwell_edge + r.nm("NW_c");
  if (t.n_act_top - t.n_act_bot < r.nm("Act_a") || t.p_act_top - t.p_act_bot < r.nm("Act_a"))
    fail("NWell edge leaves no room for an NMOS or PMOS finger");
  if (t.nwell_top - t.p_act_top < r.nm("NW_c")) fail("NWell top encloses the tallest PMOS Activ by less than NW_c");
  if (t.psd_edge - t.n_act_top < r.nm("pSD_d")) fail("pSD edge closer than pSD_d to the NMOS Activ");
  if (t.p_act_bot - t.psd_edge < r.nm("pSD_c")) fail("pSD edge encloses the PMOS Activ by less than pSD_c");
  if (t.psd_top - t.p_act_top < r.nm("pSD_c")) fail("pSD top encloses the PMOS Activ by less than pSD_c");
  if (t.psd_top - t.p_act_top < r.nm("pSD_i")) fail("pSD top encloses a PFET gate by less than pSD_i");
  if (t.p_act_bot - t.psd_edge < r.nm("pSD_i")) fail("pSD edge encloses a PFET gate by less than pSD_i");
  // One row of GatPoly contacts in the gap, on a Metal1 track: Cont clears Activ by Cnt_e.
  t.gate_track = 0;
  for (int k = 1; k < t.track_count; ++k) {
    i64 y = t.track_y(k), h = r.nm("Cnt_a") / 2;
    if (y - h - t.n_act_top >= r.nm("Cnt_e") && t.p_act_bot - (y + h) >= r.nm("Cnt_e")) t.gate_track = k;
  }
  if (t.gate_track == 0) fail("no Metal1 track in the gap holds a GatPoly contact clear of Activ by Cnt_e");
}
}  // namespace bx
