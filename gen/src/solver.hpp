// CP-SAT call shared by the placement and routing stages: one worker, a fixed seed, limits by
// deterministic time and conflict count, never by seconds (architecture section 5).
#pragma once
#include <string>
#include "ortools/sat/cp_model.h"
#include "util.hpp"

namespace bx {
struct SolverLimits {
  double max_deterministic_time = 20.0;
  long long max_conflicts = 2000000;
  int seed = 1;
};
struct SolveInfo {
  std::string stage, status;
  double deterministic_time = 0;
  long long conflicts = 0;
  int variables = 0, constraints = 0;
};
// Solves; records status and model size in info. Never throws on status: callers decide.
operations_research::sat::CpSolverResponse solve(const operations_research::sat::CpModelBuilder& m,
                                                  const SolverLimits& lim, SolveInfo& info);
}  // namespace bx
