#include "minitoml.hpp"
#include <cctype>
#include <cstdlib>

namespace bx::toml {
namespace {
struct P {
  const std::string& s;
  size_t i = 0;
  int line = 1;
  Table out;
  [[noreturn]] void fail(const std::string& m) {
    throw Error("template: " + m + " on line " + std::to_string(line));
  }
  void sp() {
    while (i < s.size() && (s[i] == ' ' || s[i] == '\t')) ++i;
    if (i < s.size() && s[i] == '#') while (i < s.size() && s[i] != '\n') ++i;
  }
  void wsnl() {
    while (true) {
      sp();
      if (i < s.size() && (s[i] == '\n' || s[i] == '\r')) { if (s[i] == '\n') ++line; ++i; continue; }
      break;
    }
  }
  std::string key() {
    sp();
    size_t b = i;
    while (i < s.size() && (std::isalnum(static_cast<unsigned char>(s[i])) || s[i] == '_' || s[i] == '-')) ++i;
    if (b == i) fail("expected a key");
    return s.substr(b, i - b);
  }
  void put(const std::string& k, const Value& v) {
    if (out.count(k)) fail("duplicate key " + k);
    out[k] = v;
  }
  void value(const std::string& k) {
    sp();
    if (i >= s.size()) fail("missing value for " + k);
    char c = s[i];
    if (c == '{') {
      ++i;
      sp();
      if (i < s.size() && s[i] == '}') { ++i; return; }
      while (true) {
        std::string sub = key();
        sp();
        if (i >= s.size() || s[i] != '=') fail("expected '=' after " + sub);
        ++i;
        value(k + "." + sub);
        sp();
        if (i < s.size() && s[i] == ',') { ++i; continue; }
        if (i < s.size() && s[i] == '}') { ++i; break; }
        fail("expected ',' or '}' in " + k);
      }
    } else put(k, scalar_or_array(k));
  }
  Value scalar_or_array(const std::string& k) {
    sp();
    if (i >= s.size()) fail("missing value for " + k);
    Value v;
    char c = s[i];
    if (c == '[') {
      ++i; v.kind = Value::Array;
      while (true) {
        wsnl();
        if (i < s.size() && s[i] == ']') { ++i; break; }
        v.arr.push_back(scalar_or_array(k));
        wsnl();
        if (i < s.size() && s[i] == ',') { ++i; continue; }
        if (i < s.size() && s[i] == ']') { ++i; break; }
        fail("expected ',' or ']' in " + k);
      }
    } else if (c == '"') {
      ++i; v.kind = Value::String;
      while (i < s.size() && s[i] != '"' && s[i] != '\n') v.str += s[i++];
      if (i >= s.size() || s[i] != '"') fail("unterminated string in " + k);
      ++i;
    } else if (s.compare(i, 4, "true") == 0) { i += 4; v.kind = Value::Bool; v.b = true; }
    else if (s.compare(i, 5, "false") == 0) { i += 5; v.kind = Value::Bool; }
    else {
      const char* b = s.c_str() + i; char* e = nullptr;
      v.num = std::strtod(b, &e);
      if (e == b) fail("bad value for " + k);
      i += static_cast<size_t>(e - b);
    }
    return v;
  }
  void run() {
    while (true) {
      wsnl();
      if (i >= s.size()) break;
      if (s[i] == '[') fail("tables are not used in the template");
      std::string k = key();
      sp();
      if (i >= s.size() || s[i] != '=') fail("expected '=' after " + k);
      ++i;
      value(k);
      sp();
      if (i < s.size() && s[i] != '\n' && s[i] != '\r') fail("trailing text after " + k);
    }
  }
};
}  // namespace

Table parse(const std::string& text) {
  P p{text};
  p.run();
  return p.out;
}
}  // namespace bx::toml
