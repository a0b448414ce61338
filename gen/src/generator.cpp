// The generator's stages in order: place, shapes, route, with the widening loop (architecture
// section 5), and the report JSON.
#include <algorithm>
#include <iostream>
#include <sstream>
#include "generator.hpp"

namespace bx {
GenResult generate(const GenOptions& o, const Rules& r, const Template& t, const Netlist& n) {
  GenResult g;
  if (o.primitive == "tap") {
    if (!n.devices.empty()) throw Error("tap: the tap's netlist holds no devices");
    CellLayout c;
    c.name = n.name;
    i64 side = tap_side(r);
    i64 need = r.nm("Cnt_a") + 2 * r.nm("Cnt_c") + 2 * side;
    g.placement.sites = static_cast<int>((need + t.site_w - 1) / t.site_w);
    c.width = g.placement.sites * t.site_w;
    frame_shapes(c, t, r, false);
    tap_primitive(c, t, r);
    g.layout = c;
    return g;
  }
  if (!o.primitive.empty()) throw Error("unknown primitive " + o.primitive);
  int min_sites = 0;
  for (int attempt = 0;; ++attempt) {
    // At one width, up to tries_per_width placements of that width; a proved INFEASIBLE route
    // excludes the placement. Then the cell widens by one site, at most max_widen times.
    std::vector<Placement> tried;
    int width = 0;
    for (int k = 0; k < o.tries_per_width; ++k) {
      Placement p;
      try {
        p = place(n, t, r, o.place_limits, min_sites, tried);
      } catch (const Error&) {
        if (k == 0) throw;
        break;  // no other placement at this width
      }
      g.solves.push_back(p.info);
      std::cerr << "bxgen: place " << p.info.status << ", " << p.sites << " sites, " << p.info.variables
                << " variables, " << p.info.constraints << " constraints, deterministic time "
                << p.info.deterministic_time << "\n";
      if (o.place_only) {
        g.placement = p;
        return g;
      }
      if (k > 0 && p.sites != width) break;  // the next optimum is wider: widen instead
      width = p.sites;
      g.placement = p;
      CellLayout c = device_shapes(n, p, t, r);
      RouteResult rr = route(n, c, t, r, o.route_limits);
      g.solves.push_back(rr.info);
      std::cerr << "bxgen: route " << rr.info.status << ", " << rr.info.variables << " variables, "
                << rr.info.constraints << " constraints, deterministic time " << rr.info.deterministic_time << "\n";
      if (rr.feasible) {
        g.layout = c;
        g.widened = attempt;
        return g;
      }
      tried.push_back(p);
    }
    if (attempt >= o.max_widen)
      throw Error("route: INFEASIBLE after widening " + std::to_string(attempt) + " times");
    min_sites = width + 1;
  }
}

std::string report_json(const GenOptions& o, const GenResult& g, const Netlist& n) {
  std::ostringstream s;
  s << "{\n  \"cell\": \"" << n.name << "\",\n  \"generator\": \"bxgen\",\n  \"sites\": " << g.placement.sites
    << ",\n  \"width_um\": " << um_str(g.layout.width ? g.layout.width : g.placement.width) << ",\n  \"height_um\": " << um_str(g.layout.height)
    << ",\n  \"transistors\": " << n.devices.size() << ",\n  \"widened\": " << g.widened
    << ",\n  \"limits\": {\"place_max_deterministic_time\": " << o.place_limits.max_deterministic_time
    << ", \"place_max_conflicts\": " << o.place_limits.max_conflicts
    << ", \"route_max_deterministic_time\": " << o.route_limits.max_deterministic_time
    << ", \"route_max_conflicts\": " << o.route_limits.max_conflicts << ", \"seed\": " << o.place_limits.seed
    << "},\n  \"solves\": [";
  for (size_t i = 0; i < g.solves.size(); ++i) {
    const auto& v = g.solves[i];
    s << (i ? ",\n" : "\n") << "    {\"stage\": \"" << v.stage << "\", \"status\": \"" << v.status
      << "\", \"deterministic_time\": " << v.deterministic_time << ", \"conflicts\": " << v.conflicts
      << ", \"variables\": " << v.variables << ", \"constraints\": " << v.constraints << "}";
  }
  s << "\n  ],\n  \"placement\": [";
  for (size_t i = 0; i < g.placement.fingers.size(); ++i) {
    const auto& f = g.placement.fingers[i];
    s << (i ? ", " : "") << "{\"finger\": \"" << f.f.name << "\", \"x_um\": " << um_str(f.x)
      << ", \"flip\": " << (f.flip ? "true" : "false") << "}";
  }
  s << "]\n}\n";
  return s.str();
}
}  // namespace bx
