// Stage 7b: LEF abstract with the template's SITE; pins and OBS from the merged Metal1 and Metal2.
#pragma once
#include <string>
#include "netlist.hpp"
#include "shapes.hpp"
#include "template.hpp"

namespace bx {
struct LefOptions {
  std::string cell_class = "CORE";  // "CORE", "CORE ANTENNACELL", "CORE WELLTAP"
};
void write_lef(const CellLayout& c, const Netlist& n, const Template& t, const LefOptions& o, const std::string& path);
void write_site_lef(const Template& t, const std::string& path);
std::string um_str(i64 nm);  // 0.48, 3.36, -0.13: shortest exact form
}  // namespace bx
