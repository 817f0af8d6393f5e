#pragma once

#include <vector>

#include "core/config.hpp"
#include "run/steps.hpp"

namespace rivet::run {

// the fresh delay tables of each cross_check cell, simulated with both of the kit's model sets
std::vector<Job> cross_check_jobs(const Paths& paths, const CornerConfig& corner);

// compares both model sets with the kit's tables; the libs.tech/ngspice set must meet the bound,
// and the libs.tech/combined set, whose miss stands on the pending list, is only reported
void run_cross_check(const Paths& paths, const RunConfig& config, const CornerConfig& corner);

}
