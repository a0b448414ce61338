// A minimal TOML reader for the template: `key = value` lines, inline tables, arrays,
// numbers, strings, comments. Keys of inline tables are flattened to "a.b".
#pragma once
#include <map>
#include <string>
#include <vector>
#include "util.hpp"

namespace bx::toml {
struct Value {
  enum Kind { Number, String, Array, Bool } kind = Number;
  double num = 0;
  bool b = false;
  std::string str;
  std::vector<Value> arr;
};
using Table = std::map<std::string, Value>;
Table parse(const std::string& text);
}  // namespace bx::toml
