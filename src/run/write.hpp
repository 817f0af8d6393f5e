#pragma once

#include <string>
#include <vector>

#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// the library of one corner from the tables of the configuration's cells; where a release carries
// cells, their groups come byte for byte from lib/release's library of the corner and their derate
// files from lib/release/derates, and order gives the cells of the library in turn
void run_write(const Paths& paths, const RunConfig& config, const std::string& corner_name,
               const std::vector<std::string>& order = {}, const std::vector<std::string>& carried = {});

}
