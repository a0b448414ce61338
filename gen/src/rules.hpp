// Stage 1, rules: the kit's rule values and layer numbers, read from its tech files
// (specification S-8; architecture section 2). No rule value is typed into the generator.
#pragma once
#include <map>
#include <string>
#include "util.hpp"

namespace bx {
struct GdsLayer { int layer = -1, datatype = -1; };

class Rules {
 public:
  // Reads $PDK_ROOT/<kit>/libs.tech/klayout/tech/drc/rule_decks/{sg13g2_tech_default.json,
  // layers_def.drc, sg13g2_maximal.drc} and the kit's .lyp for prBoundary. Throws on any missing
  // or garbled file. The DRC deck is the only tech file that holds M2.c1 (as M2_c1).
  static Rules load(const std::string& pdk_root, const std::string& kit);
  // For tests: rules from given texts.
  static Rules from_text(const std::string& json_text, const std::string& layers_text,
                         const std::string& lyp_text, const std::string& deck_text);

  // A rule value in nm; throws naming the rule if it is missing or not a number.
  i64 nm(const std::string& name) const;
  double um(const std::string& name) const;
  GdsLayer layer(const std::string& name) const;  // "Activ", "Metal1.pin", "Metal1.text", ...
  bool has(const std::string& name) const { return values_.count(name) != 0; }

 private:
  std::map<std::string, double> values_;
  std::map<std::string, bool> not_number_;
  std::map<std::string, GdsLayer> layers_;
};

// Derived pitches, each a named function (architecture section 5, stage 1).
// Contacted gate pitch: gate, contact-to-gate space, contact, contact-to-gate space.
i64 contacted_gate_pitch(const Rules& r);
// Gate centre to the outer edge of its contacted diffusion: Gat_a/2 + Cnt_f + Cnt_a + Cnt_c.
i64 gate_to_diff_edge(const Rules& r);
// The same for a gate of length l: gate centre to the centre of its diffusion contacts
// (l/2 + Cnt_f + Cnt_a/2), and to the outer edge of its diffusion.
i64 gate_to_contact(const Rules& r, i64 l);
i64 gate_to_diff_edge(const Rules& r, i64 l);
// Gate pitch across a diffusion break: two diffusion edges and the Activ space Act_b.
i64 diffusion_break_pitch(const Rules& r);
// GatPoly landing pad for one Cont: Cnt_a + 2 Cnt_d.
i64 gate_pad(const Rules& r);
// GatPoly space between two gates: Gat_b. The placement's pad pitch and the router's GatPoly
// conflicts both take it from here.
i64 gate_space(const Rules& r);
// Gate pitch across a diffusion with no contact, the inner node of a series stack: two gates
// gate_space apart, l_left/2 + Gat_b + l_right/2; the first form for two gates of Gat_a.
i64 uncontacted_gate_pitch(const Rules& r);
i64 uncontacted_gate_pitch(const Rules& r, i64 l_left, i64 l_right);
// Least gate-column distance at which two minimum GatPoly pads clear gate_space.
i64 gate_pad_pitch(const Rules& r);
// Least gate-column distance at which the Metal1 over two GatPoly contacts clears M1_b.
i64 gate_contact_m1_pitch(const Rules& r);
// How far a GatPoly contact may jog off its gate column along its track so that the Metal1 of
// a diffusion column beside the gate (gate_to_contact away) clears it by M1_b; on the grid.
i64 gate_pad_jog(const Rules& r, i64 l);
// Least distance from a gate column to a site line that a Metal1 wire of another net crosses
// the gap on: two Metal1 half-widths and M1_b, less the jog of the gate's contact.
i64 lane_clearance(const Rules& r);
// Farthest a site line may stand from a contacted diffusion column for a Via1 on it, on the
// column's track, to keep M1_b from the strips a contacted gate pitch to either side.
i64 escape_reach(const Rules& r);
// Metal1 pad under a Via1 in its short direction: V1_a + 2 V1_c.
i64 via1_pad_short(const Rules& r);
// Metal1 pad under a Via1 in its long direction: V1_a + 2 V1_c1.
i64 via1_pad_long(const Rules& r);
}  // namespace bx
