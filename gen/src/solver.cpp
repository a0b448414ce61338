#include "solver.hpp"
#include "ortools/sat/cp_model.h"
#include "ortools/sat/cp_model_solver.h"
#include "ortools/sat/model.h"
#include "ortools/sat/sat_parameters.pb.h"

namespace bx {
using namespace operations_research::sat;
namespace {
SatParameters parameters(const SolverLimits& lim) {
  SatParameters p;
  p.set_num_workers(1);
  p.set_random_seed(lim.seed);
  p.set_max_deterministic_time(lim.max_deterministic_time);
  p.set_max_number_of_conflicts(lim.max_conflicts);
  p.set_log_search_progress(false);
  if (lim.linearization >= 0) p.set_linearization_level(lim.linearization);
  return p;
}

// a literal as a linear term: a variable, or one less its variable
void add_literal(LinearConstraintProto* lin, int literal, int64_t& offset) {
  if (literal >= 0) {
    lin->add_vars(literal);
    lin->add_coeffs(1);
  } else {
    lin->add_vars(-literal - 1);
    lin->add_coeffs(-1);
    ++offset;
  }
}
}  // namespace

CpSolverResponse solve_elastic(const CpModelBuilder& m, const std::vector<ClauseFamily>& families, const SolverLimits& lim,
                               SolveInfo& info, std::vector<std::string>& broken) {
  CpModelProto proto = m.Build();
  CpObjectiveProto* objective = proto.mutable_objective();
  objective->clear_vars();
  objective->clear_coeffs();
  std::vector<int> held;
  long long penalties = 0;
  for (const auto& family : families) {
    const int lit = proto.variables_size();
    auto* var = proto.add_variables();
    var->add_domain(0);
    var->add_domain(1);
    held.push_back(lit);
    objective->add_vars(lit);
    objective->add_coeffs(-family.penalty);
    penalties += family.penalty;
    for (int c : family.constraints) {
      ConstraintProto* ct = proto.mutable_constraints(c);
      switch (ct->constraint_case()) {
        case ConstraintProto::kBoolOr:
        case ConstraintProto::kBoolAnd:
        case ConstraintProto::kLinear:
          break;
        case ConstraintProto::kAtMostOne:
        case ConstraintProto::kExactlyOne: {
          const bool exactly = ct->constraint_case() == ConstraintProto::kExactlyOne;
          const auto literals = exactly ? ct->exactly_one().literals() : ct->at_most_one().literals();
          const std::vector<int> lits(literals.begin(), literals.end());
          LinearConstraintProto* lin = ct->mutable_linear();
          int64_t offset = 0;
          for (int l : lits) add_literal(lin, l, offset);
          lin->add_domain(exactly ? 1 - offset : -offset);
          lin->add_domain(1 - offset);
          break;
        }
        default:
          throw Error("elastic: family " + family.name + " holds a constraint that takes no enforcement literal");
      }
      ct->add_enforcement_literal(lit);
    }
  }
  objective->set_offset(static_cast<double>(penalties));
  Model model;
  model.Add(NewSatParameters(parameters(lim)));
  info.variables = proto.variables_size();
  info.constraints = proto.constraints_size();
  CpSolverResponse r = SolveCpModel(proto, &model);
  info.status = CpSolverStatus_Name(r.status());
  info.deterministic_time = r.deterministic_time();
  info.conflicts = r.num_conflicts();
  broken.clear();
  if (r.status() == CpSolverStatus::OPTIMAL || r.status() == CpSolverStatus::FEASIBLE)
    for (size_t f = 0; f < families.size(); ++f)
      if (r.solution(held[f]) == 0) broken.push_back(families[f].name);
  return r;
}

CpSolverResponse solve(const CpModelBuilder& m, const SolverLimits& lim, SolveInfo& info) {
  Model model;
  model.Add(NewSatParameters(parameters(lim)));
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
