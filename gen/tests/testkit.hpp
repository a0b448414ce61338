#pragma once
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include "place.hpp"
#include "rules.hpp"
#include "template.hpp"
#include "util.hpp"

namespace bxtest {
using namespace bx;
inline int failures = 0;
inline void check(bool ok, const std::string& what) {
  if (!ok) { std::cerr << "FAIL: " << what << "\n"; ++failures; }
}
// Expects f() to throw an Error whose message holds `needle`.
inline void throws(const std::function<void()>& f, const std::string& needle, const std::string& what) {
  try {
    f();
  } catch (const Error& e) {
    if (std::string(e.what()).find(needle) == std::string::npos) {
      std::cerr << "FAIL: " << what << ": message '" << e.what() << "' lacks '" << needle << "'\n";
      ++failures;
    }
    return;
  }
  std::cerr << "FAIL: " << what << ": no error\n";
  ++failures;
}
inline std::string slurp(const std::string& p) {
  std::ifstream f(p, std::ios::binary);
  std::stringstream s;
  s << f.rdbuf();
  return s.str();
}
inline std::string pdk() { const char* p = std::getenv("PDK_ROOT"); return p ? p : "/opt/pdk"; }
inline const std::string kTech = "/ihp-sg13g2/libs.tech/klayout/tech";
inline Rules kit() { return Rules::load(pdk(), "ihp-sg13g2"); }
inline Template bx336(const Rules& r) {
  Template t = read_template("template/bx336.toml");
  check_template(t, r);
  return t;
}

// Fingers of n in fingers_of order, at the given gate centres (nm) and flips.
inline std::vector<PlacedFinger> at(const Netlist& n, const std::vector<std::pair<i64, bool>>& where) {
  std::vector<PlacedFinger> out;
  const auto fingers = fingers_of(n);
  for (size_t i = 0; i < fingers.size(); ++i) out.push_back({fingers[i], where[i].first, where[i].second});
  return out;
}

// One ctest per group: the group's checks print what failed, and the run exits 1.
inline int run_groups(int argc, char** argv, const std::map<std::string, std::function<void()>>& groups) {
  if (argc != 2 || !groups.count(argv[1])) {
    std::cerr << "usage: " << argv[0] << " GROUP\n";
    return 2;
  }
  try {
    groups.at(argv[1])();
  } catch (const std::exception& e) {
    std::cerr << "FAIL: unexpected error: " << e.what() << "\n";
    return 1;
  }
  if (failures) std::cerr << failures << " check(s) failed in " << argv[1] << "\n";
  else std::cout << argv[1] << ": all checks passed\n";
  return failures ? 1 : 0;
}
}  // namespace bxtest
