#include <chrono>
#include <cstdio>
#include <filesystem>
#include <cstdlib>
#include <vector>
#include <fstream>
#include <iostream>
#include <sstream>
#include "gds.hpp"
#include "generator.hpp"



namespace {
void usage() {
  std::cerr << "usage: bxgen --template T --cell NETLIST --gds OUT.gds --lef OUT.lef [--site-lef SITE.lef]\n"
               "             [--report OUT.json] [--failure-report OUT.json] [--placement REPORT.json]\n"
               "             [--primitive tap] [--place-only] [--elastic]\n"
               "             --kit KIT [--pdk-root DIR]\n"
               "             [--place-dtime N] [--route-dtime N] [--conflicts N] [--seed N]\n";
}
}  // namespace

int main(int argc, char** argv) {
  bx::GenOptions o;
  std::string placement;
  if (const char* p = std::getenv("PDK_ROOT")) o.pdk_root = p;
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    auto val = [&]() -> std::string {
      if (i + 1 >= argc) { usage(); std::exit(2); }
      return argv[++i];
    };
    if (a == "--template") o.template_path = val();
    else if (a == "--cell") o.cell_path = val();
    else if (a == "--gds") o.gds = val();
    else if (a == "--lef") o.lef = val();
    else if (a == "--site-lef") o.site_lef = val();
    else if (a == "--report") o.report = val();
    else if (a == "--primitive") o.primitive = val();
    else if (a == "--place-only") o.place_only = true;
    else if (a == "--failure-report") o.failure_report = val();
    else if (a == "--placement") placement = val();
    else if (a == "--elastic") o.elastic = true;
    else if (a == "--kit") o.kit = val();
    else if (a == "--pdk-root") o.pdk_root = val();
    else if (a == "--place-dtime") o.place_limits.max_deterministic_time = std::stod(val());
    else if (a == "--route-dtime") o.route_limits.max_deterministic_time = std::stod(val());
    else if (a == "--conflicts") o.place_limits.max_conflicts = o.route_limits.max_conflicts = std::stoll(val());
    else if (a == "--seed") o.place_limits.seed = o.route_limits.seed = std::stoi(val());
    else { usage(); return 2; }
  }
  bool site_only = o.cell_path.empty() && !o.site_lef.empty();
  if (o.template_path.empty() || (!site_only && (o.cell_path.empty() || ((o.gds.empty() || o.lef.empty()) && !o.place_only)))) {
    usage();
    return 2;
  }
  if (o.kit.empty()) {
    std::cerr << "bxgen: no kit given (--kit, the Makefile's PDK); nothing written\n";
    return 1;
  }
  try {
    bx::Rules r = bx::Rules::load(o.pdk_root, o.kit);
    bx::Template t = bx::read_template(o.template_path);
    bx::check_template(t, r);
    if (site_only) {
      bx::write_site_lef(t, o.site_lef);
      return 0;
    }
    bx::Netlist n = bx::read_netlist(o.cell_path);
    if (!placement.empty()) o.fixed = bx::placement_from_report(placement, n);
    auto start = std::chrono::steady_clock::now();
    bx::GenResult g;
    try {
      g = bx::generate(o, r, t, n);
    } catch (bx::GenFailure& failure) {
      // only the failure's report, and only where one is asked for: no layout, no LEF
      if (!o.failure_report.empty()) {
        failure.partial.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::ofstream f(o.failure_report);
        f << bx::report_json(o, failure.partial, n, failure.what());
        if (!f) throw bx::Error("report: cannot write " + o.failure_report);
      }
      // an elastic run leaves the detail its broken families allow, for a look, never for use
      if (o.elastic && !failure.partial.elastic_layout.name.empty() && !o.gds.empty())
        bx::write_gds(failure.partial.elastic_layout, r, o.gds);
      throw;
    }
    g.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    if (o.place_only) {
      // Only the report: the placement's proof and model size (design review DR-6).
      if (o.report.empty()) throw bx::Error("--place-only needs --report");
      std::ofstream f(o.report + ".bxgen-tmp");
      f << bx::report_json(o, g, n);
      if (!f) throw bx::Error("report: cannot write " + o.report);
      f.close();
      if (std::rename((o.report + ".bxgen-tmp").c_str(), o.report.c_str()) != 0) throw bx::Error("report: cannot write " + o.report);
      return 0;
    }
    bx::LefOptions lo;
    if (o.primitive == "tap") lo.cell_class = "CORE WELLTAP";
    // Nothing is written unless every stage succeeded: each output goes to a temporary file
    // beside it first, and all are renamed into place only after the last one is written.
    struct Staged { std::string tmp, dst, what; };
    std::vector<Staged> staged;
    auto stage = [&](const std::string& path, const std::string& what) {
      staged.push_back({path + ".bxgen-tmp", path, what});
      return staged.back().tmp;
    };
    try {
      bx::write_gds(g.layout, r, stage(o.gds, "gds"));
      bx::write_lef(g.layout, n, t, lo, stage(o.lef, "lef"));
      if (!o.site_lef.empty()) bx::write_site_lef(t, stage(o.site_lef, "lef"));
      if (!o.report.empty()) {
        std::ofstream f(stage(o.report, "report"));
        if (!f) throw bx::Error("report: cannot write " + o.report);
        f << bx::report_json(o, g, n);
        if (!f) throw bx::Error("report: write failed for " + o.report);
      }
      // A destination that cannot take its file (a folder stands there) fails before any move.
      for (const auto& s : staged)
        if (std::filesystem::is_directory(s.dst)) throw bx::Error(s.what + ": cannot write " + s.dst + " (a folder)");
    } catch (...) {
      for (const auto& s : staged) std::remove(s.tmp.c_str());
      throw;
    }
    for (const auto& s : staged)
      if (std::rename(s.tmp.c_str(), s.dst.c_str()) != 0) throw bx::Error(s.what + ": cannot move " + s.tmp + " to " + s.dst);
    std::cout << n.name << ": " << g.placement.sites << " sites, " << bx::um_str(g.layout.width) << " x "
              << bx::um_str(g.layout.height) << " um\n";
  } catch (const std::exception& e) {
    std::cerr << "bxgen: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
