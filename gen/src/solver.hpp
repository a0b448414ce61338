// The CP-SAT call of the placement and routing stages: one worker, a fixed seed, limits by
// deterministic time and conflict count, never by seconds.
#pragma once
#include <string>
#include "util.hpp"

// cp_model.h takes seconds to compile: only the solving stages include it
namespace operations_research::sat {
class CpModelBuilder;
class CpSolverResponse;
}  // namespace operations_research::sat

namespace bx {
struct SolverLimits {
  double max_deterministic_time = 20.0;
  long long max_conflicts = 2000000;
  int seed = 1;
  int linearization = -1;  // CP-SAT linearization_level; -1 keeps the solver's default
  bool core_search = false;
  int interleaved = 0;  // subsolvers interleaved on one thread (deterministic); 0: one worker  // minimise a sum of literals by unsatisfiable cores (CP-SAT optimize_with_core)
};
struct SolveInfo {
  std::string stage, status;
  std::string step;                              // route: the in-cell Metal2 step
  int demand = -1, lanes = -1, m2_lines = -1;    // route: the step's gap count
  int crossings = -1, cover = -1, m2_nets = -1;  // route: pairs that must cross, nets that must take Metal2, room
  double deterministic_time = 0;
  long long conflicts = 0;
  int variables = 0, constraints = 0;
};
// Solves; records status and model size in info. Never throws on status: callers decide.
operations_research::sat::CpSolverResponse solve(const operations_research::sat::CpModelBuilder& m,
                                                  const SolverLimits& lim, SolveInfo& info);
}  // namespace bx
