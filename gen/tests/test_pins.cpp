#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <map>
#include <sstream>
#include <string>
#include <vector>
#include "gds.hpp"
#include "lef.hpp"
#include "netlist.hpp"
#include "shapes.hpp"
#include "testkit.hpp"

using namespace bx;
using namespace bxtest;

namespace {
const std::string kNetlist =
    ".subckt bx_pins A Y VDD VSS\n"
    "XMN1 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "XMP1 n A VDD VDD sg13_lv_pmos w=0.5u l=0.13u\n"
    "XMN2 Y n VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
    "XMP2 Y n VDD VDD sg13_lv_pmos w=0.5u l=0.13u\n"
    ".ends\n";

// A cell of six sites: A's pin stands on the Metal2 pin line x = 0.72 and joins a Metal2 piece
// on track 3; Y is Metal1 only; the inner net n has Metal2 on track 5.
CellLayout pin_cell(const Template& t, const Rules& r) {
  CellLayout c;
  c.name = "bx_pins";
  c.width = 1440;
  frame_shapes(c, t, r);
  const i64 y3 = t.track_y(3), y5 = t.track_y(5);
  c.net_m2["A"] = {rect_c(720, y3, 200, 720), {620, y3 - 100, 1300, y3 + 100}};
  c.net_m1["A"] = {rect_c(1200, y3, 210, 290)};
  c.net_via1["A"] = {rect_c(1200, y3, 190, 190)};
  c.net_m1["Y"] = {{160, t.track_y(1) - 80, 320, t.track_y(6) + 80}};
  c.net_m2["n"] = {{860, y5 - 100, 1300, y5 + 100}};
  c.net_m1["n"] = {rect_c(1200, y5, 210, 290)};
  c.net_via1["n"] = {rect_c(1200, y5, 190, 190)};
  for (const auto& [net, rs] : c.net_m1)
    if (net != "VDD" && net != "VSS") c.layers["Metal1"].insert(c.layers["Metal1"].end(), rs.begin(), rs.end());
  for (const auto& [net, rs] : c.net_m2) c.layers["Metal2"].insert(c.layers["Metal2"].end(), rs.begin(), rs.end());
  for (const auto& [net, rs] : c.net_via1) c.layers["Via1"].insert(c.layers["Via1"].end(), rs.begin(), rs.end());
  c.label_at["A"] = {720, y3 + 260};
  c.label_at["Y"] = {240, t.track_y(2)};
  c.gate_area_um2["A"] = 0.13;
  c.gate_area_um2["n"] = 0.13;
  c.diff_area_um2["Y"] = 0.2;
  c.diff_area_um2["n"] = 0.2;
  c.metal2_pins = {"A"};
  return c;
}

bool same_region(const std::vector<Rect>& a, const std::vector<Rect>& b) {
  std::vector<Rect> both = a;
  both.insert(both.end(), b.begin(), b.end());
  return !a.empty() && area(a) == area(b) && area(both) == area(a);
}
bool disjoint(const std::vector<Rect>& a, const std::vector<Rect>& b) {
  std::vector<Rect> both = a;
  both.insert(both.end(), b.begin(), b.end());
  return area(both) == area(a) + area(b);
}
std::vector<Rect> join(std::initializer_list<std::vector<Rect>> parts) {
  std::vector<Rect> out;
  for (const auto& p : parts) out.insert(out.end(), p.begin(), p.end());
  return out;
}

// The LEF's rectangles per section ("PIN A", "OBS") and layer, in nm, and each PIN's text.
struct LefShapes {
  std::map<std::string, std::map<std::string, std::vector<Rect>>> rects;
  std::map<std::string, std::string> pin_text;
};
LefShapes read_lef(const std::string& path) {
  LefShapes out;
  std::istringstream in(slurp(path));
  std::string line, section, layer;
  auto nm = [](const std::string& um) { return static_cast<i64>(std::llround(std::stod(um) * 1000)); };
  while (std::getline(in, line)) {
    std::istringstream ws(line);
    std::vector<std::string> w;
    for (std::string s; ws >> s;) w.push_back(s);
    if (w.empty()) continue;
    if (w[0] == "PIN") section = "PIN " + w[1];
    else if (w[0] == "OBS") section = "OBS";
    else if (w[0] == "END" && w.size() == 2 && section == "PIN " + w[1]) section.clear();
    else if (w[0] == "LAYER") layer = w[1];
    else if (w[0] == "RECT" && w.size() == 6) out.rects[section][layer].push_back({nm(w[1]), nm(w[2]), nm(w[3]), nm(w[4])});
    if (section.rfind("PIN ", 0) == 0) out.pin_text[section] += line + "\n";
  }
  return out;
}

// The GDS's boundaries per layer/datatype (as rectangles) and its texts, read record by record.
struct GdsText {
  int layer = -1, type = -1;
  i64 x = 0, y = 0;
  std::string s;
};
struct GdsShapes {
  std::map<std::pair<int, int>, std::vector<Rect>> boxes;
  std::vector<GdsText> texts;
  bool rectangles = true;
};
GdsShapes read_gds(const std::string& path) {
  const std::string b = slurp(path);
  auto u16 = [&](size_t i) { return (static_cast<unsigned char>(b[i]) << 8) | static_cast<unsigned char>(b[i + 1]); };
  auto i32 = [&](size_t i) {
    unsigned long u = 0;
    for (size_t k = 0; k < 4; ++k) u = (u << 8) | static_cast<unsigned char>(b[i + k]);
    return static_cast<i64>(static_cast<int32_t>(u));
  };
  GdsShapes out;
  enum { None, Boundary, Text } elem = None;
  int layer = -1, type = -1;
  std::vector<std::pair<i64, i64>> xy;
  GdsText text;
  for (size_t i = 0; i + 4 <= b.size();) {
    const size_t len = u16(i);
    const int rec = static_cast<unsigned char>(b[i + 2]);
    if (len < 4) break;
    const size_t p = i + 4, n = len - 4;
    if (rec == 0x08) { elem = Boundary; xy.clear(); }
    else if (rec == 0x0c) { elem = Text; text = GdsText{}; }
    else if (rec == 0x0d) layer = u16(p);
    else if (rec == 0x0e || rec == 0x16) type = u16(p);
    else if (rec == 0x10) {
      xy.clear();
      for (size_t k = 0; k + 8 <= n; k += 8) xy.push_back({i32(p + k), i32(p + k + 4)});
    } else if (rec == 0x19) text.s = std::string(b.data() + p, n).c_str();
    else if (rec == 0x11) {
      if (elem == Boundary) {
        out.rectangles = out.rectangles && xy.size() == 5 && xy.front() == xy.back();
        Rect r{xy[0].first, xy[0].second, xy[0].first, xy[0].second};
        for (const auto& [x, y] : xy) {
          r.x0 = std::min(r.x0, x); r.y0 = std::min(r.y0, y);
          r.x1 = std::max(r.x1, x); r.y1 = std::max(r.y1, y);
        }
        out.boxes[{layer, type}].push_back(r);
      } else if (elem == Text && !xy.empty()) {
        text.layer = layer;
        text.type = type;
        text.x = xy[0].first;
        text.y = xy[0].second;
        out.texts.push_back(text);
      }
      elem = None;
    }
    i += len;
  }
  return out;
}

void test_lef_metal2_pin() {
  Rules r = kit();
  Template t = bx336(r);
  Netlist n = parse_netlist(kNetlist);
  const CellLayout c = pin_cell(t, r);
  const std::string path = "build/gen-test-metal2-pin.lef";
  write_lef(c, n, t, {}, path);
  LefShapes lef = read_lef(path);
  std::remove(path.c_str());
  // the Metal2 pin
  auto& a = lef.rects["PIN A"];
  check(a.size() == 1 && a.count("Metal2"), "PIN A holds Metal2 alone");
  check(same_region(a["Metal2"], c.net_m2.at("A")), "PIN A is all of A's Metal2, the pin and the track piece");
  check(lef.pin_text["PIN A"].find("ANTENNAGATEAREA 0.1300 LAYER Metal2 ;") != std::string::npos, "A's gate area on Metal2");
  check(lef.pin_text["PIN A"].find("Metal1") == std::string::npos, "PIN A names no Metal1");
  // the obstructions
  auto& obs = lef.rects["OBS"];
  check(same_region(obs["Metal1"], join({c.net_m1.at("A"), c.net_m1.at("n")})), "OBS Metal1 is A's and n's Metal1");
  check(same_region(obs["Metal2"], c.net_m2.at("n")), "OBS Metal2 is n's Metal2");
  check(disjoint(obs["Metal2"], c.net_m2.at("A")), "OBS Metal2 holds none of A's");
  check(same_region(obs["Via1"], join({c.net_via1.at("A"), c.net_via1.at("n")})), "OBS Via1 is all in-cell Via1");
  // a Metal1 pin beside it, as before
  auto& y = lef.rects["PIN Y"];
  check(y.size() == 1 && y.count("Metal1") && same_region(y["Metal1"], c.net_m1.at("Y")), "PIN Y is Y's Metal1");
  check(lef.pin_text["PIN Y"].find("ANTENNADIFFAREA 0.2000 LAYER Metal1 ;") != std::string::npos, "Y's diffusion area on Metal1");
  // the same cell with no Metal2 pin: A's Metal1 is its pin and its Metal2 is OBS
  CellLayout plain = c;
  plain.metal2_pins.clear();
  write_lef(plain, n, t, {}, path);
  LefShapes plain_lef = read_lef(path);
  std::remove(path.c_str());
  check(plain_lef.rects["PIN A"].size() == 1 && same_region(plain_lef.rects["PIN A"]["Metal1"], c.net_m1.at("A")), "no Metal2 pin: PIN A is A's Metal1");
  check(plain_lef.pin_text["PIN A"].find("ANTENNAGATEAREA 0.1300 LAYER Metal1 ;") != std::string::npos, "no Metal2 pin: A's gate area on Metal1");
  check(same_region(plain_lef.rects["OBS"]["Metal1"], c.net_m1.at("n")), "no Metal2 pin: OBS Metal1 is n's");
  check(same_region(plain_lef.rects["OBS"]["Metal2"], join({c.net_m2.at("A"), c.net_m2.at("n")})), "no Metal2 pin: OBS Metal2 is every net's");
  // a Metal2 pin with no Metal2
  CellLayout bare = c;
  bare.net_m2.erase("A");
  throws([&] { write_lef(bare, n, t, {}, path); }, "port A is a Metal2 pin and has no Metal2", "a Metal2 pin with no Metal2");
  bare.net_m2["A"] = {};
  throws([&] { write_lef(bare, n, t, {}, path); }, "port A is a Metal2 pin and has no Metal2", "a Metal2 pin with an empty Metal2");
  std::remove(path.c_str());
}

void test_gds_metal2_pin() {
  Rules r = kit();
  Template t = bx336(r);
  const CellLayout c = pin_cell(t, r);
  // the kit's numbers (layers_def.drc: metal2_pin 10/2, metal2_text 10/25)
  const GdsLayer metal1_pin = r.layer("Metal1.pin"), metal1_text = r.layer("Metal1.text"), metal2 = r.layer("Metal2");
  const GdsLayer metal2_pin = r.layer("Metal2.pin"), metal2_text = r.layer("Metal2.text");
  check(metal2.layer == 10 && metal2.datatype == 0 && metal2_pin.layer == 10 && metal2_pin.datatype == 2 &&
            metal2_text.layer == 10 && metal2_text.datatype == 25,
        "Metal2 is 10/0, its pin 10/2, its text 10/25");
  const std::string path = "build/gen-test-metal2-pin.gds";
  write_gds(c, r, path);
  GdsShapes gds = read_gds(path);
  std::remove(path.c_str());
  check(gds.rectangles, "every boundary a closed rectangle");
  auto boxes = [&](const GdsLayer& L) { return gds.boxes[{L.layer, L.datatype}]; };
  check(same_region(boxes(metal2_pin), c.net_m2.at("A")), "Metal2.pin is all of A's Metal2");
  check(same_region(boxes(metal2), join({c.net_m2.at("A"), c.net_m2.at("n")})), "Metal2 is every net's Metal2");
  check(same_region(boxes(metal1_pin), join({c.net_m1.at("Y"), c.net_m1.at("VDD"), c.net_m1.at("VSS")})), "Metal1.pin is Y's and the rails'");
  check(disjoint(boxes(metal1_pin), c.net_m1.at("A")), "no Metal1.pin on A's Metal1");
  std::map<std::string, GdsText> labels;
  for (const auto& text : gds.texts) {
    check(!labels.count(text.s), "one label for " + text.s);
    labels[text.s] = text;
  }
  check(labels.size() == 4 && labels.count("A") && labels.count("Y") && labels.count("VDD") && labels.count("VSS"), "a label per port");
  const GdsText& label_a = labels["A"];
  check(label_a.layer == metal2_text.layer && label_a.type == metal2_text.datatype, "A's label on Metal2.text");
  check(label_a.x == c.label_at.at("A").first && label_a.y == c.label_at.at("A").second, "A's label at its label point");
  check(same_region(join({c.net_m2.at("A"), {Rect{label_a.x, label_a.y, label_a.x + 1, label_a.y + 1}}}), c.net_m2.at("A")), "A's label on A's Metal2");
  for (const char* p : {"Y", "VDD", "VSS"})
    check(labels[p].layer == metal1_text.layer && labels[p].type == metal1_text.datatype, std::string(p) + "'s label on Metal1.text");
  // a Metal2 pin with no Metal2
  CellLayout bare = c;
  bare.net_m2.erase("A");
  throws([&] { write_gds(bare, r, path); }, "port A is a Metal2 pin and has no Metal2", "a Metal2 pin with no Metal2");
  std::remove(path.c_str());
}
}  // namespace

int main(int argc, char** argv) {
  return run_groups(argc, argv, {{"lef_metal2_pin", test_lef_metal2_pin}, {"gds_metal2_pin", test_gds_metal2_pin}});
}
