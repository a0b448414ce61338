#include "gds.hpp"
#include <cmath>
#include <fstream>

namespace bx {
namespace {
struct W {
  std::string buf;
  void rec(int type, int dt, const std::string& payload) {
    size_t len = 4 + payload.size();
    buf += static_cast<char>((len >> 8) & 0xff);
    buf += static_cast<char>(len & 0xff);
    buf += static_cast<char>(type);
    buf += static_cast<char>(dt);
    buf += payload;
  }
  static std::string i16(int v) { return {static_cast<char>((v >> 8) & 0xff), static_cast<char>(v & 0xff)}; }
  static std::string i32(long long v) {
    unsigned long long u = static_cast<unsigned long long>(v) & 0xffffffffULL;
    return {static_cast<char>((u >> 24) & 0xff), static_cast<char>((u >> 16) & 0xff), static_cast<char>((u >> 8) & 0xff), static_cast<char>(u & 0xff)};
  }
  static std::string str(const std::string& s) { std::string p = s; if (p.size() % 2) p += '\0'; return p; }
};
}  // namespace

std::string gds_real8(double v) {
  std::string out(8, '\0');
  if (v == 0) return out;
  bool neg = v < 0;
  v = std::fabs(v);
  int exp = 64;
  while (v >= 1.0) { v /= 16.0; ++exp; }
  while (v < 1.0 / 16.0) { v *= 16.0; --exp; }
  unsigned long long mant = static_cast<unsigned long long>(std::llround(v * std::pow(2.0, 56)));
  if (mant >= (1ULL << 56)) { mant >>= 4; ++exp; }
  out[0] = static_cast<char>((neg ? 0x80 : 0) | (exp & 0x7f));
  for (int i = 1; i < 8; ++i) out[i] = static_cast<char>((mant >> (8 * (7 - i))) & 0xff);
  return out;
}

void write_gds(const CellLayout& c, const Rules& r, const std::string& path) {
  W w;
  std::string date;
  for (int i = 0; i < 12; ++i) date += W::i16(i % 6 == 0 ? 2000 - 1900 : 1);  // fixed: byte-equal output
  w.rec(0x00, 0x02, W::i16(600));                  // HEADER
  w.rec(0x01, 0x02, date);                         // BGNLIB
  w.rec(0x02, 0x06, W::str("bx336"));              // LIBNAME
  w.rec(0x03, 0x05, gds_real8(1e-3) + gds_real8(1e-9));  // UNITS: 1 nm
  w.rec(0x05, 0x02, date);                         // BGNSTR
  w.rec(0x06, 0x06, W::str(c.name));               // STRNAME
  auto boundary = [&](const GdsLayer& L, const Rect& b) {
    w.rec(0x08, 0x00, "");                         // BOUNDARY
    w.rec(0x0d, 0x02, W::i16(L.layer));            // LAYER
    w.rec(0x0e, 0x02, W::i16(L.datatype));         // DATATYPE
    std::string xy;
    long long pts[5][2] = {{b.x0, b.y0}, {b.x1, b.y0}, {b.x1, b.y1}, {b.x0, b.y1}, {b.x0, b.y0}};
    for (auto& p : pts) xy += W::i32(p[0]) + W::i32(p[1]);
    w.rec(0x10, 0x03, xy);                         // XY
    w.rec(0x11, 0x00, "");                         // ENDEL
  };
  for (const auto& [lname, rects] : c.layers) {
    GdsLayer L = r.layer(lname);
    for (const auto& b : merge(rects)) boundary(L, b);
  }
  // Pins: a port net's Metal1 (or all of its Metal2, for a Metal2 pin) on the pin purpose, and
  // a label on the text purpose.
  for (const auto& [net, at] : c.label_at) {
    const bool on_metal2 = c.metal2_pins.count(net) != 0;
    const auto& by_net = on_metal2 ? c.net_m2 : c.net_m1;
    const std::string layer = on_metal2 ? "Metal2" : "Metal1";
    GdsLayer pin = r.layer(layer + ".pin"), txt = r.layer(layer + ".text");
    auto it = by_net.find(net);
    if (on_metal2 && (it == by_net.end() || it->second.empty()))
      throw Error("gds: port " + net + " is a Metal2 pin and has no Metal2");
    if (it == by_net.end()) continue;
    for (const auto& b : merge(it->second)) boundary(pin, b);
    w.rec(0x0c, 0x00, "");                         // TEXT
    w.rec(0x0d, 0x02, W::i16(txt.layer));
    w.rec(0x16, 0x02, W::i16(txt.datatype));       // TEXTTYPE
    w.rec(0x17, 0x01, W::i16(0x0005));             // PRESENTATION: centre, middle
    w.rec(0x10, 0x03, W::i32(at.first) + W::i32(at.second));
    w.rec(0x19, 0x06, W::str(net));                // STRING
    w.rec(0x11, 0x00, "");
  }
  w.rec(0x07, 0x00, "");                           // ENDSTR
  w.rec(0x04, 0x00, "");                           // ENDLIB
  std::ofstream f(path, std::ios::binary);
  if (!f) throw Error("gds: cannot write " + path);
  f.write(w.buf.data(), static_cast<std::streamsize>(w.buf.size()));
  if (!f) throw Error("gds: write failed for " + path);
}
}  // namespace bx
