#pragma once

#include <string>

#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

void run_write(const Paths& paths, const RunConfig& config, const std::string& corner_name);

}
