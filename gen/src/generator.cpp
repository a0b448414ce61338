#include <algorithm>
#include <cstdio>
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
  // Each placement is routed step by step (no in-cell Metal2, two lines, every line); a step
  // the gap count refutes is skipped with the count as its proof. When the last step is proved
  // INFEASIBLE, the site lines over the nets that fail together (the whole cell when no core is
  // found) return as a cut: the next placement holds more lanes there, at this width or wider.
  std::vector<LaneCut> cuts;
  int first = 0, width = 0;
  for (int tried = 0;; ++tried) {
    if (tried >= o.max_placements)
      throw Error("route: INFEASIBLE on " + std::to_string(tried) + " placements");
    PlaceRequest req;
    req.min_sites = width;
    req.cuts = cuts;
    Placement p = place(n, t, r, o.place_limits, req);
    g.solves.push_back(p.info);
    std::cerr << "bxgen: place " << p.info.status << ", " << p.sites << " sites, " << p.lanes.size() << " lanes, "
              << p.info.variables << " variables, " << p.info.constraints << " constraints, deterministic time "
              << p.info.deterministic_time << "\n";
    g.placement = p;
    if (o.place_only) return g;
    if (first == 0) first = p.sites;
    if (p.sites - first > o.max_widen)
      throw Error("route: INFEASIBLE up to " + std::to_string(first + o.max_widen) + " sites");
    width = p.sites;
    const CellLayout c = device_shapes(n, p, t, r);
    LaneCut cut{0, p.sites - 1, 0};
    for (const auto& step : route_steps()) {
      CellLayout cl = c;
      RouteResult rr = route(n, cl, t, r, o.route_limits, step);
      rr.info.step = step.name;
      rr.info.demand = rr.count.demand;
      rr.info.lanes = rr.count.lanes;
      rr.info.m2_lines = rr.count.m2_lines;
      rr.info.crossings = rr.count.crossings;
      rr.info.cover = rr.count.cover;
      rr.info.m2_nets = rr.count.m2_nets;
      g.solves.push_back(rr.info);
      std::cerr << "bxgen: route " << step.name << " " << rr.info.status << ", gap " << rr.count.demand << " nets, "
                << rr.count.lanes << " lanes, " << rr.count.m2_lines << " Metal2 lines, " << rr.count.crossings
                << " crossing pairs (" << rr.count.cover << " nets must take Metal2, room for " << rr.count.m2_nets
                << "), " << rr.info.variables << " variables, " << rr.info.constraints << " constraints, deterministic time "
                << rr.info.deterministic_time << "\n";
      if (!rr.core.empty()) {
        g.solves.push_back(rr.core_info);
        if (rr.core_info.status == "INFEASIBLE") {
          auto line = [&](i64 x) { return static_cast<int>(std::max<i64>(0, (x - t.m2_x0 + t.m2_pitch / 2) / t.m2_pitch)); };
          cut.lo = std::min(line(rr.core_x0), p.sites - 1);
          cut.hi = std::min(line(rr.core_x1), p.sites - 1);
        }
        std::cerr << "bxgen: route core " << rr.core_info.status << ":";
        for (const auto& nn : rr.core) std::cerr << " " << nn;
        std::cerr << " (x " << um_str(rr.core_x0) << " .. " << um_str(rr.core_x1) << ")\n";
      }
      if (rr.feasible) {
        g.layout = cl;
        g.widened = p.sites - first;
        g.step = step.name;
        return g;
      }
    }
    for (int k : p.lanes) cut.lanes += k >= cut.lo && k <= cut.hi;
    cuts.push_back(cut);
  }
}

std::string report_json(const GenOptions& o, const GenResult& g, const Netlist& n) {
  std::ostringstream s;
  double dtime = 0;
  for (const auto& v : g.solves) dtime += v.deterministic_time;
  char wall[32];
  std::snprintf(wall, sizeof wall, "%.1f", g.wall_s);
  s << "{\n  \"cell\": \"" << n.name << "\",\n  \"generator\": \"bxgen\",\n  \"sites\": " << g.placement.sites
    << ",\n  \"width_um\": " << um_str(g.layout.width ? g.layout.width : g.placement.width) << ",\n  \"height_um\": " << um_str(g.layout.height)
    << ",\n  \"transistors\": " << n.devices.size() << ",\n  \"widened\": " << g.widened
    << ",\n  \"metal2_step\": \"" << g.step << "\",\n  \"metal2_lines\": " << g.layout.metal2_lines
    << ",\n  \"deterministic_time\": " << dtime << ",\n  \"wall_s\": " << wall
    << ",\n  \"limits\": {\"place_max_deterministic_time\": " << o.place_limits.max_deterministic_time
    << ", \"place_max_conflicts\": " << o.place_limits.max_conflicts
    << ", \"route_max_deterministic_time\": " << o.route_limits.max_deterministic_time
    << ", \"route_max_conflicts\": " << o.route_limits.max_conflicts << ", \"seed\": " << o.place_limits.seed
    << "},\n  \"solves\": [";
  for (size_t i = 0; i < g.solves.size(); ++i) {
    const auto& v = g.solves[i];
    s << (i ? ",\n" : "\n") << "    {\"stage\": \"" << v.stage << "\", \"status\": \"" << v.status << "\"";
    if (!v.step.empty())
      s << ", \"step\": \"" << v.step << "\", \"demand\": " << v.demand << ", \"lanes\": " << v.lanes
        << ", \"m2_lines\": " << v.m2_lines << ", \"crossings\": " << v.crossings
        << ", \"cover\": " << v.cover << ", \"m2_nets\": " << v.m2_nets;
    s << ", \"deterministic_time\": " << v.deterministic_time << ", \"conflicts\": " << v.conflicts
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
