#include "netlist.hpp"
#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace bx {
bool Netlist::is_port(const std::string& n) const {
  return std::find(ports.begin(), ports.end(), n) != ports.end();
}

namespace {
std::string lower(std::string s) {
  for (auto& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}
// SPICE number with a scale suffix, returned in nm for lengths given in metres or with 'u'/'n'.
i64 length_nm(const std::string& v, const std::string& what) {
  const char* b = v.c_str();
  char* e = nullptr;
  double x = std::strtod(b, &e);
  if (e == b) throw Error("netlist: bad value " + v + " for " + what);
  std::string suf = lower(e);
  double scale;
  if (suf == "u" || suf == "um") scale = 1e3;
  else if (suf == "n" || suf == "nm") scale = 1.0;
  else if (suf.empty()) scale = 1e9;
  else throw Error("netlist: unknown unit in " + v + " for " + what);
  return um_to_nm(x * scale / 1000.0);
}
}  // namespace

Netlist parse_netlist(const std::string& text) {
  // Join continuation lines, drop comments.
  std::vector<std::pair<int, std::string>> lines;
  std::istringstream is(text);
  std::string raw;
  int no = 0;
  while (std::getline(is, raw)) {
    ++no;
    if (!raw.empty() && raw.back() == '\r') raw.pop_back();
    size_t first = raw.find_first_not_of(" \t");
    if (first == std::string::npos || raw[first] == '*') continue;
    if (raw[first] == '+') {
      if (lines.empty()) throw Error("netlist: continuation with nothing before it on line " + std::to_string(no));
      lines.back().second += " " + raw.substr(first + 1);
      continue;
    }
    lines.push_back({no, raw.substr(first)});
  }
  Netlist n;
  bool in = false, done = false;
  std::set<std::string> names;
  for (const auto& [ln, l] : lines) {
    std::istringstream ts(l);
    std::vector<std::string> tok;
    std::string t;
    while (ts >> t) tok.push_back(t);
    std::string head = lower(tok[0]);
    auto where = " on line " + std::to_string(ln);
    if (head == ".subckt") {
      if (in || done) throw Error("netlist: one .subckt per file" + where);
      if (tok.size() < 2) throw Error("netlist: .subckt without a name" + where);
      in = true;
      n.name = tok[1];
      for (size_t i = 2; i < tok.size(); ++i) {
        if (std::count(n.ports.begin(), n.ports.end(), tok[i])) throw Error("netlist: duplicate port " + tok[i] + where);
        n.ports.push_back(tok[i]);
      }
    } else if (head == ".ends") {
      if (!in) throw Error("netlist: .ends without .subckt" + where);
      in = false;
      done = true;
    } else if (head[0] == 'x' || head[0] == 'm') {
      if (!in) throw Error("netlist: device outside .subckt" + where);
      if (tok.size() < 6) throw Error("netlist: device " + tok[0] + " has too few terminals" + where);
      Device d;
      d.name = tok[0];
      if (!names.insert(lower(d.name)).second) throw Error("netlist: duplicate device name " + d.name + where);
      d.d = tok[1]; d.g = tok[2]; d.s = tok[3]; d.b = tok[4]; d.model = tok[5];
      if (d.model == "sg13_lv_nmos") d.pmos = false;
      else if (d.model == "sg13_lv_pmos") d.pmos = true;
      else throw Error("netlist: unknown device " + d.model + " (" + d.name + ")" + where);
      i64 wtot = 0;
      for (size_t i = 6; i < tok.size(); ++i) {
        auto eq = tok[i].find('=');
        if (eq == std::string::npos) throw Error("netlist: bad parameter " + tok[i] + where);
        std::string k = lower(tok[i].substr(0, eq)), v = tok[i].substr(eq + 1);
        if (k == "w") wtot = length_nm(v, "w");
        else if (k == "l") d.l = length_nm(v, "l");
        else if (k == "ng") d.ng = std::stoi(v);
        else if (k == "m") { if (v != "1") throw Error("netlist: m other than 1 is not drawn" + where); }
        else if (k == "ad" || k == "as" || k == "pd" || k == "ps") {}
        else throw Error("netlist: unknown parameter " + k + where);
      }
      if (wtot <= 0 || d.l <= 0 || d.ng < 1) throw Error("netlist: device " + d.name + " lacks w, l or ng" + where);
      d.w = wtot / d.ng;
      n.devices.push_back(d);
    } else {
      throw Error("netlist: unknown element " + tok[0] + where);
    }
  }
  if (in) throw Error("netlist: .subckt without .ends");
  if (!done) throw Error("netlist: no .subckt");
  // Every gate must be driven: a port or some device's drain or source.
  std::set<std::string> driven(n.ports.begin(), n.ports.end());
  for (const auto& d : n.devices) { driven.insert(d.d); driven.insert(d.s); }
  for (const auto& d : n.devices)
    if (!driven.count(d.g)) throw Error("netlist: floating gate: net " + d.g + " of " + d.name + " is no port and no drain or source");
  for (const auto& d : n.devices) {
    std::string want = d.pmos ? "VDD" : "VSS";
    if (d.b != want) throw Error("netlist: bulk of " + d.name + " must be " + want);
  }
  return n;
}

Netlist read_netlist(const std::string& path) {
  std::ifstream f(path);
  if (!f) throw Error("netlist: cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return parse_netlist(ss.str());
}
}  // namespace bx
