#include "solver.hpp"
#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model_solver.h"
#include "ortools/sat/model.h"
#include "ortools/sat/sat_parameters.pb.h"

namespace bx {
using namespace operations_research::sat;
CpSolverResponse solve(const CpModelBuilder& m, const SolverLimits& lim, SolveInfo& info) {
  SatParameters p;
  p.set_num_workers(1);
  p.set_random_seed(lim.seed);
  p.set_max_deterministic_time(lim.max_deterministic_time);
  p.set_max_number_of_conflicts(lim.max_conflicts);
  p.set_log_search_progress(false);
  if (lim.linearization >= 0) p.set_linearization_level(lim.linearization);
  Model model;
  model.Add(NewSatParameters(p));
  const CpModelProto proto = m.Build();
  info.variables = proto.variables_size();
  info.constraints = proto.constraints_size();
  CpSolverResponse r = SolveCpModel(proto, &model);
  info.status = CpSolverStatus_Name(r.status());
  info.deterministic_time = r.deterministic_time();
  info.conflicts = r.num_conflicts();
  return r;
}
}  // namespace bx
