#include <algorithm>
#include <cstdio>
#include <iostream>
#include <sstream>
#include "generator.hpp"
#include <fstream>
#include <nlohmann/json.hpp>

namespace bx {
namespace {
void place_and_route(const GenOptions& o, const Rules& r, const Template& t, const Netlist& n, GenResult& g) {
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
    return;
  }
  if (!o.primitive.empty()) throw Error("unknown primitive " + o.primitive);
  // Each placement is routed step by step (no in-cell Metal2, jumpers, Metal2 trunks): trunks
  // first, then the detail within them; a step the gap count or the density count refutes is
  // skipped with the count as its proof, and a density refusal's tightest column returns as a
  // lane cut. A detail proved INFEASIBLE returns its core to the trunk level as a capacity
  // cut, at most max_rounds times a step. When every step fails, the site lines over the nets
  // that failed together return as a lane cut: the next placement holds more lanes there, at the
  // same width at most per_width times, then a site wider, at most max_widen sites in all.
  std::vector<LaneCut> cuts;
  int first = 0, width = 0, at_width = 0;
  for (;;) {
    PlaceRequest req;
    req.min_sites = width;
    req.cuts = cuts;
    if (!o.fixed.empty()) {
      if (first > 0) throw Error("route: the given placement does not route");
      req.fixed = &o.fixed;
    }
    Placement p = place(n, t, r, o.place_limits, req);
    g.solves.push_back(p.info);
    std::cerr << "bxgen: place " << p.info.status << ", " << p.sites << " sites, " << p.lanes.size() << " lanes, "
              << p.info.variables << " variables, " << p.info.constraints << " constraints, deterministic time "
              << p.info.deterministic_time << "\n";
    g.placement = p;
    if (o.place_only) return;
    if (first == 0) first = p.sites;
    if (p.sites - first > o.max_widen)
      throw Error("route: INFEASIBLE up to " + std::to_string(first + o.max_widen) + " sites");
    at_width = p.sites == width ? at_width + 1 : 1;
    width = p.sites;
    const CellLayout c = device_shapes(n, p, t, r);
    LaneCut cut{0, p.sites - 1, 0};
    auto line = [&](i64 x) { return std::min(p.sites - 1, static_cast<int>(std::max<i64>(0, (x - t.m2_x0 + t.m2_pitch / 2) / t.m2_pitch))); };
    for (const auto& step : route_steps()) {
      std::vector<CapacityCut> capacity;
      for (int round = 0; round <= o.max_rounds; ++round) {
        CellLayout cl = c;
        RouteResult rr = route(n, cl, t, r, o.route_limits, step, capacity, o.elastic);
        auto count_into = [&](SolveInfo& info) {
          info.step = step.name;
          info.demand = rr.count.demand;
          info.lanes = rr.count.lanes;
          info.m2_lines = rr.count.m2_lines;
          info.crossings = rr.count.crossings;
          info.cover = rr.count.cover;
          info.m2_nets = rr.count.m2_nets;
        };
        if (round == 0)
          std::cerr << "bxgen: step " << step.name << ", gap " << rr.count.demand << " nets, " << rr.count.lanes << " lanes, "
                    << rr.count.m2_lines << " Metal2 lines, " << rr.count.crossings << " crossing pairs (" << rr.count.cover
                    << " nets must take Metal2, room for " << rr.count.m2_nets << ")\n";
        if (!rr.density.pins_info.stage.empty()) g.solves.push_back(rr.density.pins_info);
        if (rr.refuted) {
          count_into(rr.info);
          g.solves.push_back(rr.info);
          std::cerr << "bxgen: route " << step.name << " REFUTED_BY_COUNT";
          if (rr.density.refused) {
            std::cerr << " (density: " << rr.density.reason << ")";
            const i64 x = rr.density.columns[rr.density.tightest].x;
            cut.lo = line(x - t.site_w);
            cut.hi = line(x + t.site_w);
            g.density.push_back({step.name, rr.density});
          }
          std::cerr << "\n";
          break;
        }
        if (!rr.density.columns.empty()) {
          const auto& tc = rr.density.columns[rr.density.tightest];
          std::cerr << "bxgen: density " << step.name << ": tightest column x " << um_str(tc.x) << " um, " << tc.nets.size()
                    << " nets, slack " << tc.slack << "\n";
          g.density.push_back({step.name, rr.density});
        }
        const TrunkPlan& tp = rr.trunks;
        count_into(rr.trunks.info);
        g.solves.push_back(tp.info);
        g.trunks.push_back({step.name, tp});
        std::cerr << "bxgen: trunks " << step.name << " " << tp.info.status << ", round " << round << ", "
                  << tp.info.variables << " variables, " << tp.info.constraints << " constraints (" << tp.owned_booleans
                  << " of " << tp.full_booleans << " node literals), deterministic time " << tp.info.deterministic_time
                  << ", Metal2 " << um_str(tp.metal2_nm) << " um\n";
        auto note = [&](const std::string& level, const SolveInfo& info, const std::vector<std::string>& broken) {
          if (info.stage.empty()) return;
          g.solves.push_back(info);
          g.elastic.push_back({step.name, level, info.status, broken});
          std::cerr << "bxgen: elastic " << level << " " << step.name << " " << info.status << ", families let go:";
          for (const auto& f : broken) std::cerr << " " << f;
          std::cerr << "\n";
        };
        note("trunks", tp.elastic_info, tp.elastic_broken);
        if (!tp.feasible) {
          if (!tp.core.empty()) {
            g.solves.push_back(tp.core_info);
            cut.lo = line(tp.core_x - t.site_w);
            cut.hi = line(tp.core_x + t.site_w);
          }
          if (!tp.core.empty()) {
            std::cerr << "bxgen: trunks core " << tp.core_info.status << ":";
            for (const auto& nn : tp.core) std::cerr << " " << nn;
            std::cerr << " (tightest column x " << um_str(tp.core_x) << ")\n";
          }
          break;
        }
        count_into(rr.info);
        g.solves.push_back(rr.info);
        std::cerr << "bxgen: detail " << step.name << " " << rr.info.status << ", " << rr.info.variables << " variables, "
                  << rr.info.constraints << " constraints, deterministic time " << rr.info.deterministic_time << "\n";
        note("detail", rr.elastic_info, rr.elastic_broken);
        if (!rr.elastic_info.stage.empty()) g.elastic_layout = cl;
        if (rr.feasible) {
          g.layout = cl;
          g.widened = p.sites - first;
          g.step = step.name;
          g.rounds = round;
          g.blocked_lines = blocked_metal2_lines(cl, t, r);
          return;
        }
        if (rr.core.empty()) break;
        g.solves.push_back(rr.core_info);
        std::cerr << "bxgen: detail core " << rr.core_info.status << ":";
        for (const auto& nn : rr.core) std::cerr << " " << nn;
        std::cerr << " (x " << um_str(rr.core_x0) << " .. " << um_str(rr.core_x1) << ")\n";
        // a core of every net, or one the solver did not prove, names no place to add room
        if (rr.core_info.status != "INFEASIBLE" || rr.core.size() < 2 || rr.core.size() >= tp.nets.size()) break;
        cut.lo = line(rr.core_x0);
        cut.hi = line(rr.core_x1);
        if (round == o.max_rounds) break;
        std::vector<std::string> routed;
        for (const auto& nn : rr.core)
          if (tp.nets.count(nn)) routed.push_back(nn);
        if (routed.size() < 2) break;
        const CapacityCut cc = cut_from_core(tp, routed);
        capacity.push_back(cc);
        std::cerr << "bxgen: capacity cut: at most " << cc.most << " of";
        for (const auto& nn : cc.nets) std::cerr << " " << nn;
        std::cerr << " on " << (cc.layer ? "Metal2" : "Metal1") << " at x " << um_str(cc.x) << "\n";
      }
    }
    for (int k : p.lanes) cut.lanes += k >= cut.lo && k <= cut.hi;
    cuts.push_back(cut);
    if (at_width >= o.per_width) {
      width = p.sites + 1;
      at_width = 0;
      cuts.clear();
    }
  }
}

}  // namespace

GenResult generate(const GenOptions& o, const Rules& r, const Template& t, const Netlist& n) {
  GenResult g;
  try {
    place_and_route(o, r, t, n, g);
  } catch (const GenFailure&) {
    throw;
  } catch (const SolveError& e) {
    g.solves.push_back(e.info);
    throw GenFailure(e.what(), g);
  } catch (const Error& e) {
    throw GenFailure(e.what(), g);
  }
  return g;
}

namespace {
std::string json_text(const std::string& in) {
  std::string out = "\"";
  for (char ch : in) {
    if (ch == '"' || ch == '\\') out += '\\';
    if (ch == '\n') { out += "\\n"; continue; }
    out += ch;
  }
  return out + "\"";
}
}  // namespace

std::vector<PlacedFinger> placement_from_report(const std::string& path, const Netlist& n) {
  std::ifstream f(path);
  if (!f) throw Error("placement: cannot read " + path);
  nlohmann::json j;
  try {
    f >> j;
  } catch (const nlohmann::json::exception& e) {
    throw Error("placement: garbled report " + path + ": " + e.what());
  }
  if (!j.contains("cell") || j["cell"] != n.name || !j.contains("placement") || !j["placement"].is_array())
    throw Error("placement: " + path + " holds no placement of " + n.name);
  std::map<std::string, std::pair<i64, bool>> at;
  for (const auto& e : j["placement"]) at[e.at("finger").get<std::string>()] = {um_to_nm(e.at("x_um").get<double>()), e.at("flip").get<bool>()};
  std::vector<PlacedFinger> out;
  for (const auto& f : fingers_of(n)) {
    auto it = at.find(f.name);
    if (it == at.end()) throw Error("placement: " + path + " places no finger " + f.name);
    out.push_back({f, it->second.first, it->second.second});
  }
  if (at.size() != out.size()) throw Error("placement: " + path + " places fingers the netlist lacks");
  return out;
}

i64 metal2_length(const CellLayout& c) {
  i64 total = 0;
  for (const auto& [net, rs] : c.net_m2)
    for (const auto& m : rs) total += std::max(m.w(), m.h());
  return total;
}

int blocked_metal2_lines(const CellLayout& c, const Template& t, const Rules& r) {
  // a block-level Metal2 wire on a site line keeps Mn_b from in-cell Metal2
  const i64 reach = r.nm("Mn_a") / 2 + r.nm("Mn_b");
  int lines = 0;
  for (i64 x = t.m2_x0; x < c.width; x += t.m2_pitch) {
    bool blocked = false;
    for (const auto& [net, rs] : c.net_m2)
      for (const auto& m : rs) blocked = blocked || (m.x0 < x + reach && m.x1 > x - reach);
    lines += blocked;
  }
  return lines;
}

std::string report_json(const GenOptions& o, const GenResult& g, const Netlist& n, const std::string& error) {
  std::ostringstream s;
  double dtime = 0;
  for (const auto& v : g.solves) dtime += v.deterministic_time;
  char wall[32];
  std::snprintf(wall, sizeof wall, "%.1f", g.wall_s);
  s << "{\n  \"cell\": \"" << n.name << "\",\n  \"generator\": \"bxgen\",\n  \"sites\": " << g.placement.sites
    << ",\n  \"width_um\": " << um_str(g.layout.width ? g.layout.width : g.placement.width) << ",\n  \"height_um\": " << um_str(g.layout.height)
    << ",\n  \"transistors\": " << n.devices.size() << ",\n  \"widened\": " << g.widened
    << ",\n  \"metal2_step\": \"" << g.step << "\",\n  \"metal2_lines\": " << g.layout.metal2_lines
    << ",\n  \"metal2_um\": " << um_str(metal2_length(g.layout)) << ",\n  \"metal2_blocked_lines\": " << g.blocked_lines << ",\n  \"rounds\": " << g.rounds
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
  s << "],\n  \"trunks\": [";
  for (size_t i = 0; i < g.trunks.size(); ++i) {
    const auto& [step, tp] = g.trunks[i];
    s << (i ? ",\n" : "\n") << "    {\"step\": \"" << step << "\", \"status\": \"" << tp.info.status
      << "\", \"deterministic_time\": " << tp.info.deterministic_time << ", \"variables\": " << tp.info.variables
      << ", \"constraints\": " << tp.info.constraints << ", \"columns\": " << tp.columns
      << ", \"layer_tracks\": " << tp.layer_tracks << ", \"signal_nets\": " << tp.signal_nets
      << ", \"node_literals_full\": " << tp.full_booleans << ", \"node_literals_made\": " << tp.owned_booleans
      << ", \"metal2_um\": " << um_str(tp.metal2_nm);
    if (!tp.feasible) {
      s << ", \"core\": [";
      for (size_t k = 0; k < tp.core.size(); ++k) s << (k ? ", " : "") << json_text(tp.core[k]);
      s << "], \"core_x_um\": " << um_str(tp.core_x);
    }
    s << "}";
  }
  s << "\n  ]";
  s << ",\n  \"density\": [";
  for (size_t i = 0; i < g.density.size(); ++i) {
    const auto& [step, dc] = g.density[i];
    const auto& tc = dc.columns.at(dc.tightest);
    s << (i ? ",\n" : "\n") << "    {\"step\": \"" << step << "\", \"refused\": " << (dc.refused ? "true" : "false")
      << ", \"columns\": " << dc.columns.size() << ", \"tightest_x_um\": " << um_str(tc.x) << ", \"tightest_nets\": "
      << tc.nets.size() << ", \"tightest_slack\": " << tc.slack << ", \"pins\": " << dc.pins
      << ", \"pins_fit\": " << (dc.pins_fit ? "true" : "false");
    if (dc.refused) s << ", \"reason\": " << json_text(dc.reason);
    s << "}";
  }
  s << "\n  ]";
  s << ",\n  \"elastic\": [";
  for (size_t i = 0; i < g.elastic.size(); ++i) {
    const auto& e = g.elastic[i];
    s << (i ? ",\n" : "\n") << "    {\"step\": \"" << e.step << "\", \"level\": \"" << e.level << "\", \"status\": \""
      << e.status << "\", \"families_let_go\": [";
    for (size_t k = 0; k < e.broken.size(); ++k) s << (k ? ", " : "") << json_text(e.broken[k]);
    s << "]}";
  }
  s << "\n  ]";
  if (!error.empty()) s << ",\n  \"error\": " << json_text(error);
  s << "\n}\n";
  return s.str();
}
}  // namespace bx
