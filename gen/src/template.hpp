// Stage 2, template: the one template file (specification S-9; architecture section 3),
// read and checked against the kit's rules.
#pragma once
#include <string>
#include <vector>
#include "rules.hpp"

namespace bx {
struct Template {
  std::string name, site_name, rail_layer;
  i64 site_w = 0, height = 0, track_pitch = 0, rail_w = 0;
  int track_count = 0;
  i64 nwell_edge = 0, nwell_top = 0, psd_edge = 0, psd_top = 0;
  std::vector<int> m1_tracks;
  i64 m2_x0 = 0, m2_pitch = 0;
  // Derived by check():
  i64 n_act_bot = 0, n_act_top = 0, p_act_bot = 0, p_act_top = 0;
  int gate_track = 0;  // the Metal1 track through the gap that holds the GatPoly contacts
  i64 track_y(int k) const { return track_pitch * k; }
};

Template read_template(const std::string& path);
Template parse_template(const std::string& text);
// Throws naming the rule a template breaks; fills the derived fields.
void check_template(Template& t, const Rules& r);
// The widest rail the template check allows: a Via1 pad on track 1 clears it by M1_b
// (or M1_e where the rail is wider than M1_e_w). Design review DR-3.
i64 rail_width_limit(const Template& t, const Rules& r);
}  // namespace bx
