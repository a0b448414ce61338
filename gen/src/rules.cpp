#include "rules.hpp"
#include <fstream>
#include <regex>
#include <sstream>
#include <nlohmann/json.hpp>

namespace bx {
namespace {
std::string slurp(const std::string& path) {
  std::ifstream f(path, std::ios::binary);
  if (!f) throw Error("rules: cannot read " + path);
  std::stringstream ss;
  ss << f.rdbuf();
  return ss.str();
}
}  // namespace

Rules Rules::from_text(const std::string& json_text, const std::string& layers_text,
                       const std::string& lyp_text, const std::string& deck_text) {
  Rules r;
  nlohmann::json root;
  try {
    root = nlohmann::json::parse(json_text);
  } catch (const nlohmann::json::parse_error& e) {
    throw Error(std::string("rules: garbled rule file: ") + e.what());
  }
  if (!root.is_object() || !root.contains("drc_rules") || !root.at("drc_rules").is_object())
    throw Error("rules: the rule file has no drc_rules object");
  for (const auto& [name, value] : root.at("drc_rules").items()) {
    if (value.is_number()) r.values_[name] = value.get<double>();
    else r.not_number_[name] = true;
  }
  // Layer names as the kit's deck spells them: `activ_drw = get_polygons(1, 0)`.
  static const std::map<std::string, std::string> want = {
      {"activ_drw", "Activ"}, {"gatpoly_drw", "GatPoly"}, {"cont_drw", "Cont"},
      {"metal1_drw", "Metal1"}, {"metal1_pin", "Metal1.pin"}, {"metal1_text", "Metal1.text"},
      {"via1_drw", "Via1"}, {"metal2_drw", "Metal2"}, {"metal2_pin", "Metal2.pin"},
      {"metal2_text", "Metal2.text"}, {"nwell_drw", "NWell"}, {"psd_drw", "pSD"}};
  std::regex re(R"(^\s*(\w+)\s*=\s*(?:get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\))");
  std::istringstream ls(layers_text);
  std::string line;
  while (std::getline(ls, line)) {
    std::smatch m;
    if (std::regex_search(line, m, re) && want.count(m[1]))
      r.layers_[want.at(m[1])] = {std::stoi(m[2]), std::stoi(m[3])};
  }
  for (const auto& [k, name] : want)
    if (!r.layers_.count(name)) throw Error("rules: layer " + name + " (" + k + ") not in the layer definitions");
  // prBoundary.boundary from the kit's layer properties.
  std::regex bre(R"(<name>prBoundary\.boundary</name>\s*<source>(\d+)/(\d+)</source>)");
  std::smatch bm;
  if (!std::regex_search(lyp_text, bm, bre)) throw Error("rules: prBoundary.boundary not in the layer properties");
  r.layers_["prBoundary"] = {std::stoi(bm[1]), std::stoi(bm[2])};
  // Metal2 endcap over Via1, as the deck states it: output("M2.c1", "... = 0.05").
  std::regex cre(R"(output\(\s*"M2\.c1"\s*,\s*"[^"]*=\s*([0-9]*\.?[0-9]+)\s*")");
  std::smatch cm;
  if (!std::regex_search(deck_text, cm, cre)) throw Error("rules: rule M2.c1 is not in the kit's DRC deck");
  r.values_["M2_c1"] = std::stod(cm[1]);
  return r;
}

Rules Rules::load(const std::string& pdk_root, const std::string& kit) {
  if (pdk_root.empty()) throw Error("rules: PDK_ROOT is not set");
  std::string tech = pdk_root + "/" + kit + "/libs.tech/klayout/tech";
  std::ifstream probe(tech + "/drc/rule_decks/sg13g2_tech_default.json");
  if (!probe) throw Error("rules: kit '" + kit + "' has no rule file under " + pdk_root);
  return from_text(slurp(tech + "/drc/rule_decks/sg13g2_tech_default.json"),
                   slurp(tech + "/drc/rule_decks/layers_def.drc"), slurp(tech + "/sg13g2.lyp"),
                   slurp(tech + "/drc/rule_decks/sg13g2_maximal.drc"));
}

double Rules::um(const std::string& name) const {
  if (not_number_.count(name)) throw Error("rules: rule " + name + " is not a number");
  auto it = values_.find(name);
  if (it == values_.end()) throw Error("rules: rule " + name + " is missing from the kit's rule file");
  return it->second;
}
i64 Rules::nm(const std::string& name) const { return um_to_nm(um(name)); }

GdsLayer Rules::layer(const std::string& name) const {
  auto it = layers_.find(name);
  if (it == layers_.end()) throw Error("rules: no layer " + name);
  return it->second;
}

i64 contacted_gate_pitch(const Rules& r) { return r.nm("Gat_a") + 2 * r.nm("Cnt_f") + r.nm("Cnt_a"); }
i64 gate_to_diff_edge(const Rules& r) { return gate_to_diff_edge(r, r.nm("Gat_a")); }
i64 gate_to_contact(const Rules& r, i64 l) { return l / 2 + r.nm("Cnt_f") + r.nm("Cnt_a") / 2; }
i64 gate_to_diff_edge(const Rules& r, i64 l) { return l / 2 + r.nm("Cnt_f") + r.nm("Cnt_a") + r.nm("Cnt_c"); }
i64 diffusion_break_pitch(const Rules& r) { return 2 * gate_to_diff_edge(r) + r.nm("Act_b"); }
i64 gate_pad(const Rules& r) { return r.nm("Cnt_a") + 2 * r.nm("Cnt_d"); }
i64 gate_space(const Rules& r) { return r.nm("Gat_b"); }
i64 uncontacted_gate_pitch(const Rules& r) { return uncontacted_gate_pitch(r, r.nm("Gat_a"), r.nm("Gat_a")); }
i64 uncontacted_gate_pitch(const Rules& r, i64 l_left, i64 l_right) { return l_left / 2 + gate_space(r) + l_right / 2; }
i64 gate_pad_pitch(const Rules& r) { return gate_pad(r) + gate_space(r); }
i64 gate_contact_m1_pitch(const Rules& r) { return r.nm("Cnt_a") + r.nm("M1_b"); }
i64 gate_pad_jog(const Rules& r, i64 l) {
  const i64 g = r.nm("grid");
  i64 need = r.nm("Cnt_a") / 2 + r.nm("M1_b") + r.nm("M1_a") / 2 - gate_to_contact(r, l);
  return need > 0 ? ((need + g - 1) / g) * g : 0;
}
i64 lane_clearance(const Rules& r) { return r.nm("M1_a") + r.nm("M1_b") - gate_pad_jog(r, r.nm("Gat_a")); }
i64 escape_reach(const Rules& r) {
  return contacted_gate_pitch(r) - r.nm("Cnt_a") / 2 - via1_pad_long(r) / 2 - r.nm("M1_b");
}
i64 via1_pad_short(const Rules& r) { return r.nm("V1_a") + 2 * r.nm("V1_c"); }
i64 via1_pad_long(const Rules& r) { return r.nm("V1_a") + 2 * r.nm("V1_c1"); }
}  // namespace bx
