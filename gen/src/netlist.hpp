// Stage 3, netlist: one .subckt, written by hand (specification S-11).
#pragma once
#include <string>
#include <vector>
#include "util.hpp"

namespace bx {
struct Device {
  std::string name, model;
  std::string d, g, s, b;
  bool pmos = false;
  i64 w = 0, l = 0;  // nm, per finger
  int ng = 1;
};
struct Netlist {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  bool is_port(const std::string& n) const;
  bool is_supply(const std::string& n) const { return n == "VDD" || n == "VSS"; }
};
Netlist read_netlist(const std::string& path);
Netlist parse_netlist(const std::string& text);
}  // namespace bx
