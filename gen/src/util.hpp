// Small shared helpers for bxgen.
#pragma once
#include <cstdint>
#include <stdexcept>
#include <string>

namespace bx {
using i64 = std::int64_t;

// Every failure of a stage is an Error naming the stage; main() prints it and exits 1.
struct Error : std::runtime_error {
  explicit Error(const std::string& what) : std::runtime_error(what) {}
};

// Lengths are integer nanometres throughout; the kit's grid (5 nm) divides every drawn edge.
inline i64 um_to_nm(double um) {
  double nm = um * 1000.0;
  return static_cast<i64>(nm < 0 ? nm - 0.5 : nm + 0.5);
}
}  // namespace bx
