// Stage 7a: our own GDSII stream writer (one structure per file, 1 nm database unit).
#pragma once
#include <string>
#include "rules.hpp"
#include "shapes.hpp"

namespace bx {
// Writes the cell; the same layout always gives the same bytes (fixed time stamps).
void write_gds(const CellLayout& c, const Rules& r, const std::string& path);
// Encodes a GDSII 8-byte real (excess-64, base 16), for tests.
std::string gds_real8(double v);
}  // namespace bx
