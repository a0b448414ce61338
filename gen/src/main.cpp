// bxgen: draws one bx336 cell from its netlist and the template (architecture section 5).
//   bxgen --template template/bx336.toml --cell cells/bx_inv_x1/bx_inv_x1.spice \
//         --gds build/gds/bx_inv_x1.gds --lef build/lef/bx_inv_x1.lef --report build/gen/bx_inv_x1.json
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include "gds.hpp"
#include "generator.hpp"



namespace {
void usage() {
  std::cerr << "usage: bxgen --template T --cell NETLIST --gds OUT.gds --lef OUT.lef [--site-lef SITE.lef]\n"
               "             [--report OUT.json] [--primitive tap] [--kit ihp-sg13g2] [--pdk-root DIR]\n"
               "             [--place-dtime N] [--route-dtime N] [--conflicts N] [--seed N]\n";
}
}  // namespace

int main(int argc, char** argv) {
  bx::GenOptions o;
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
    else if (a == "--kit") o.kit = val();
    else if (a == "--pdk-root") o.pdk_root = val();
    else if (a == "--place-dtime") o.place_limits.max_deterministic_time = std::stod(val());
    else if (a == "--route-dtime") o.route_limits.max_deterministic_time = std::stod(val());
    else if (a == "--conflicts") o.place_limits.max_conflicts = o.route_limits.max_conflicts = std::stoll(val());
    else if (a == "--seed") o.place_limits.seed = o.route_limits.seed = std::stoi(val());
    else { usage(); return 2; }
  }
  bool site_only = o.cell_path.empty() && !o.site_lef.empty();
  if (o.template_path.empty() || (!site_only && (o.cell_path.empty() || o.gds.empty() || o.lef.empty()))) {
    usage();
    return 2;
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
    bx::GenResult g = bx::generate(o, r, t, n);
    bx::LefOptions lo;
    if (o.primitive == "tap") lo.cell_class = "CORE WELLTAP";
    // Nothing is written unless every stage succeeded.
    bx::write_gds(g.layout, r, o.gds);
    bx::write_lef(g.layout, n, t, lo, o.lef);
    if (!o.site_lef.empty()) bx::write_site_lef(t, o.site_lef);
    if (!o.report.empty()) {
      std::ofstream f(o.report);
      if (!f) throw bx::Error("report: cannot write " + o.report);
      f << bx::report_json(o, g, n);
    }
    std::cout << n.name << ": " << g.placement.sites << " sites, " << bx::um_str(g.layout.width) << " x "
              << bx::um_str(g.layout.height) << " um\n";
  } catch (const std::exception& e) {
    std::cerr << "bxgen: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
