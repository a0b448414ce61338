// Stage 6, shapes: rectangles per layer for the placed transistors, the wells and implants, the
// rails and the boundary; the router adds Metal1 and Via1/Metal2.
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>
#include "geom.hpp"
#include "place.hpp"

namespace bx {
// A fixed piece of Metal1 that belongs to one net (a contacted diffusion column or a rail), or a
// gate, whose GatPoly contact the router places.
struct Terminal {
  std::string net;
  Rect m1;                 // strip: Metal1 over the contacts, drawn to the track nodes it covers
  i64 x = 0;               // column x
  enum Kind { Strip, GatePad, Rail } kind = Strip;
  int track_lo = 0, track_hi = -1;  // strip: the tracks whose nodes it covers
  // A strip on one track may instead take its contact's M1_c1 endcaps along the track (the kit
  // accepts either pair of opposite sides); empty where it has no such choice. The router picks.
  Rect m1_along;
  // A place for a gate's contact: on a track clear of every Activ, on the gate column or jogged
  // off it so that a diffusion column beside the gate can cross the track.
  struct PadOption {
    int track = 0;
    i64 dx = 0;
    Rect poly, cont, core;   // GatPoly pad, its Cont, the Metal1 over the Cont (M1_c1 endcaps in y)
    std::vector<Rect> reach; // GatPoly from the gate's fixed poly to the pad
  };
  std::vector<PadOption> pads;
  std::vector<Rect> poly;    // gate: GatPoly over its Activ and Gat_c past it
};
struct CellLayout {
  std::string name;
  i64 width = 0, height = 0;
  std::map<std::string, std::vector<Rect>> layers;       // "Activ", "GatPoly", "Cont", "Metal1", ...
  std::map<std::string, std::vector<Rect>> net_m1;       // Metal1 per net (pins and OBS)
  std::map<std::string, std::pair<i64, i64>> label_at;   // label point per port net
  std::vector<Terminal> terminals;
  std::vector<i64> sd_columns;
  std::map<std::string, std::vector<Rect>> net_m2;       // in-cell Metal2 per net
  // Ports whose pin is their Metal2 (a cell with Metal2 trunks); every other port's pin is its
  // Metal1. A Metal2 pin holds all of its net's Metal2, and its net's Metal1 is then OBS.
  std::set<std::string> metal2_pins;
  std::map<std::string, std::vector<Rect>> net_via1;     // in-cell Via1 per net (OBS)
  int metal2_lines = 0;
  // Figures for the report and LEF.
  std::map<std::string, double> gate_area_um2;            // per gate net
  std::map<std::string, double> diff_area_um2;            // per drain/source net
};
// A finger's Activ in y: against its rail, as near as a contact that clears the rail allows.
std::pair<i64, i64> finger_activ_y(const Template& t, const Rules& r, const Finger& f);
// The tracks a strip over one of the finger's diffusion columns covers (first, last).
std::pair<int, int> strip_tracks(const Template& t, const Rules& r, const Finger& f);
// The inner node of a series stack: a net that joins two diffusions (fingers counted) and
// nothing else. Where its two fingers share its column, the column has no contact and no Metal1,
// and the gates stand at the uncontacted pitch.
bool inner_node(const Netlist& n, const std::string& net);
// Transistor shapes, terminals, wells, implants, rails, boundary.
CellLayout device_shapes(const Netlist& n, const Placement& p, const Template& t, const Rules& r);
// Rails and boundary alone (cells with no transistors).
void frame_shapes(CellLayout& c, const Template& t, const Rules& r, bool wells = true);
// The tap primitive: an ntap (Activ in NWell, no pSD) on VDD and a ptap (Activ under pSD) on VSS.
void tap_primitive(CellLayout& c, const Template& t, const Rules& r);
// Does this Metal1 shape of `net` keep `space` from every fixed Metal1 of another net (strips and
// rails) in one of each strip's shapes? Where only one of a strip's shapes leaves room, `needs`
// receives the strip (a terminal index) and whether its endcaps must lie along the track.
bool clears_fixed(const CellLayout& c, const Rect& s, const std::string& net, i64 space,
                  std::vector<std::pair<int, bool>>* needs = nullptr);
// Distance of the tap's Activ from its sides.
i64 tap_side(const Rules& r);
}  // namespace bx
