#pragma once

#include <string>

#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// the fitted tables of each validated age against its direct run, before the setup floor
void run_validate(const Paths& paths, const RunConfig& config, const std::string& corner_name);

}
