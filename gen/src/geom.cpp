#include "geom.hpp"
#include <algorithm>
#include <cmath>
#include <boost/polygon/polygon.hpp>

namespace bx {
namespace gtl = boost::polygon;

double gap(const Rect& a, const Rect& b) {
  i64 dx = std::max<i64>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
  i64 dy = std::max<i64>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
  return std::sqrt(static_cast<double>(dx) * dx + static_cast<double>(dy) * dy);
}

Rect gap_box(const Rect& a, const Rect& b) {
  Rect g;
  if (a.x1 < b.x0) { g.x0 = a.x1; g.x1 = b.x0; }
  else if (b.x1 < a.x0) { g.x0 = b.x1; g.x1 = a.x0; }
  else { g.x0 = std::max(a.x0, b.x0); g.x1 = std::min(a.x1, b.x1); }
  if (a.y1 < b.y0) { g.y0 = a.y1; g.y1 = b.y0; }
  else if (b.y1 < a.y0) { g.y0 = b.y1; g.y1 = a.y0; }
  else { g.y0 = std::max(a.y0, b.y0); g.y1 = std::min(a.y1, b.y1); }
  return g;
}

bool covers(const Rect& o, const Rect& i) { return o.x0 <= i.x0 && o.y0 <= i.y0 && o.x1 >= i.x1 && o.y1 >= i.y1; }

std::vector<Rect> merge(const std::vector<Rect>& in) {
  using R = gtl::rectangle_data<long long>;
  gtl::polygon_90_set_data<long long> ps;
  for (const auto& r : in)
    if (r.x1 > r.x0 && r.y1 > r.y0) ps.insert(R(r.x0, r.y0, r.x1, r.y1));
  std::vector<R> out;
  ps.get_rectangles(out);
  std::vector<Rect> res;
  for (const auto& r : out)
    res.push_back({gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)});
  std::sort(res.begin(), res.end());
  return res;
}

std::vector<Rect> close_gaps(const std::vector<Rect>& in, i64 width) {
  using R = gtl::rectangle_data<long long>;
  gtl::polygon_90_set_data<long long> ps;
  for (const auto& r : in)
    if (r.x1 > r.x0 && r.y1 > r.y0) ps.insert(R(r.x0, r.y0, r.x1, r.y1));
  // a gap of exactly `width` stays open
  const long long h = (width - 1) / 2;
  ps.bloat(h, h, h, h);
  ps.shrink(h, h, h, h);
  std::vector<R> out;
  ps.get_rectangles(out);
  std::vector<Rect> res;
  for (const auto& r : out) res.push_back({gtl::xl(r), gtl::yl(r), gtl::xh(r), gtl::yh(r)});
  std::sort(res.begin(), res.end());
  return res;
}

long double area(const std::vector<Rect>& in) {
  long double a = 0;
  for (const auto& r : merge(in)) a += static_cast<long double>(r.w()) * r.h();
  return a;
}
}  // namespace bx
