// A minimal JSON reader: enough for the kit's rule file (objects, arrays, numbers, strings,
// true/false/null). Garbled input throws bx::Error with the offset.
#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>
#include "util.hpp"

namespace bx::json {
struct Value {
  enum Kind { Null, Bool, Number, String, Array, Object } kind = Null;
  bool b = false;
  double num = 0;
  std::string str;
  std::vector<Value> arr;
  std::map<std::string, Value> obj;
};
Value parse(const std::string& text);
}  // namespace bx::json
