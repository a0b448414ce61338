// Stage 6, shapes: rectangles per layer for the placed transistors, the wells and implants, the
// rails and the boundary; the router adds Metal1 and Via1/Metal2.
#pragma once
#include <map>
#include <string>
#include <vector>
#include "geom.hpp"
#include "place.hpp"

namespace bx {
// A fixed piece of Metal1 that belongs to one net: a contacted diffusion column, a GatPoly
// contact pad, or a rail.
struct Terminal {
  std::string net;
  Rect m1;
  i64 x = 0;              // column x
  enum Kind { Strip, GatePad, Rail } kind = Strip;
  // A gate's GatPoly contact: where the router may put it along the track through the gap (its
  // pad jogs off the gate column so that a neighbouring diffusion column can cross the gap),
  // and the gate's own GatPoly, which its pad must clear for other gates by Gat_b.
  struct PadOption {
    i64 dx = 0;
    Rect poly, cont, core;           // GatPoly pad, its Cont, the Metal1 over the Cont
    std::vector<Rect> endcaps;       // M1_c1 along x or along y: at least one is drawn
  };
  std::vector<PadOption> pads;
  std::vector<Rect> poly;
};
struct CellLayout {
  std::string name;
  i64 width = 0, height = 0;
  std::map<std::string, std::vector<Rect>> layers;       // "Activ", "GatPoly", "Cont", "Metal1", ...
  std::map<std::string, std::vector<Rect>> net_m1;       // Metal1 per net (pins and OBS)
  std::map<std::string, std::pair<i64, i64>> label_at;   // label point per port net
  std::vector<Terminal> terminals;
  std::vector<i64> sd_columns;
  // Figures for the report and LEF.
  std::map<std::string, double> gate_area_um2;            // per gate net
  std::map<std::string, double> diff_area_um2;            // per drain/source net
};
// Transistor shapes, terminals, wells, implants, rails, boundary.
CellLayout device_shapes(const Netlist& n, const Placement& p, const Template& t, const Rules& r);
// Rails and boundary alone (cells with no transistors).
void frame_shapes(CellLayout& c, const Template& t, const Rules& r, bool wells = true);
// The tap primitive: an ntap (Activ in NWell, no pSD) on VDD and a ptap (Activ under pSD) on VSS.
void tap_primitive(CellLayout& c, const Template& t, const Rules& r);
// Distance of the tap's Activ from its sides.
i64 tap_side(const Rules& r);
}  // namespace bx
