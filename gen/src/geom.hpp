// Rectangles in nm and their merge (Boost.Polygon).
#pragma once
#include <map>
#include <tuple>
#include <string>
#include <vector>
#include "util.hpp"

namespace bx {
struct Rect {
  i64 x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  i64 w() const { return x1 - x0; }
  i64 h() const { return y1 - y0; }
  bool operator==(const Rect& o) const { return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1; }
  bool operator<(const Rect& o) const {
    return std::tie(x0, y0, x1, y1) < std::tie(o.x0, o.y0, o.x1, o.y1);
  }
};
inline Rect rect_c(i64 cx, i64 cy, i64 w, i64 h) { return {cx - w / 2, cy - h / 2, cx + w - w / 2, cy + h - h / 2}; }
// Gap between two rectangles: 0 when they touch or overlap (Euclidean at corners).
double gap(const Rect& a, const Rect& b);
// The rectangle between two disjoint rectangles (for notch bridging); empty when they touch.
Rect gap_box(const Rect& a, const Rect& b);
bool covers(const Rect& outer, const Rect& inner);
// Merge to non-overlapping rectangles, sorted, deterministic.
std::vector<Rect> merge(const std::vector<Rect>& in);
// Gaps and notches narrower than `width` between the rectangles filled (a closing by width/2):
// merged, sorted, deterministic. Shapes are otherwise unchanged.
std::vector<Rect> close_gaps(const std::vector<Rect>& in, i64 width);
// Area of the union in nm^2.
long double area(const std::vector<Rect>& in);
}  // namespace bx
