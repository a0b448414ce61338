// The CP-SAT call of the placement and routing stages: one worker, a fixed seed, limits by
// deterministic time and conflict count, never by seconds.
#pragma once
#include <string>
#include <vector>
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
// A family of clauses: the indices of its constraints in the model.
struct ClauseFamily {
  std::string name;
  std::vector<int> constraints;
  int penalty = 1;  // what letting it go costs: the rules one, the model's own structure more
};
// A solve that ended without the proof its stage needs: the error, and the solve for the report.
struct SolveError : Error {
  SolveError(const std::string& what, const SolveInfo& info) : Error(what), info(info) {}
  SolveInfo info;
};
// Solves; records status and model size in info. Never throws on status: callers decide.
operations_research::sat::CpSolverResponse solve(const operations_research::sat::CpModelBuilder& m,
                                                  const SolverLimits& lim, SolveInfo& info);
// The elastic model: each family's constraints hold only while a literal of its own does, and the
// least penalty of families is let go (objective). `broken` receives the families let go. Throws on a
// constraint kind that takes no enforcement literal.
operations_research::sat::CpSolverResponse solve_elastic(const operations_research::sat::CpModelBuilder& m,
                                                          const std::vector<ClauseFamily>& families, const SolverLimits& lim,
                                                          SolveInfo& info, std::vector<std::string>& broken);
}  // namespace bx
