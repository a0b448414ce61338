#include "minijson.hpp"
#include <cctype>
#include <cstdlib>

namespace bx::json {
namespace {
struct P {
  const std::string& s;
  size_t i = 0;
  [[noreturn]] void fail(const std::string& m) {
    throw Error("json: " + m + " at offset " + std::to_string(i));
  }
  void ws() { while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i; }
  char peek() { ws(); if (i >= s.size()) fail("unexpected end"); return s[i]; }
  void expect(char c) { if (peek() != c) fail(std::string("expected '") + c + "'"); ++i; }
  std::string str() {
    expect('"');
    std::string out;
    while (true) {
      if (i >= s.size()) fail("unterminated string");
      char c = s[i++];
      if (c == '"') break;
      if (c == '\\') {
        if (i >= s.size()) fail("bad escape");
        char e = s[i++];
        switch (e) {
          case 'n': out += '\n'; break;
          case 't': out += '\t'; break;
          case '"': case '\\': case '/': out += e; break;
          default: fail("unsupported escape");
        }
      } else out += c;
    }
    return out;
  }
  Value value() {
    char c = peek();
    Value v;
    if (c == '{') {
      ++i; v.kind = Value::Object;
      if (peek() == '}') { ++i; return v; }
      while (true) {
        std::string k = str();
        expect(':');
        if (v.obj.count(k)) fail("duplicate key " + k);
        v.obj[k] = value();
        char d = peek(); ++i;
        if (d == '}') break;
        if (d != ',') fail("expected ',' or '}'");
      }
    } else if (c == '[') {
      ++i; v.kind = Value::Array;
      if (peek() == ']') { ++i; return v; }
      while (true) {
        v.arr.push_back(value());
        char d = peek(); ++i;
        if (d == ']') break;
        if (d != ',') fail("expected ',' or ']'");
      }
    } else if (c == '"') {
      v.kind = Value::String; v.str = str();
    } else if (s.compare(i, 4, "true") == 0) { i += 4; v.kind = Value::Bool; v.b = true; }
    else if (s.compare(i, 5, "false") == 0) { i += 5; v.kind = Value::Bool; }
    else if (s.compare(i, 4, "null") == 0) { i += 4; }
    else if (c == '-' || std::isdigit(static_cast<unsigned char>(c))) {
      const char* b = s.c_str() + i; char* e = nullptr;
      v.num = std::strtod(b, &e);
      if (e == b) fail("bad number");
      i += static_cast<size_t>(e - b); v.kind = Value::Number;
    } else fail(std::string("unexpected '") + c + "'");
    return v;
  }
};
}  // namespace

Value parse(const std::string& text) {
  P p{text};
  Value v = p.value();
  p.ws();
  if (p.i != text.size()) p.fail("trailing text");
  return v;
}
}  // namespace bx::json
