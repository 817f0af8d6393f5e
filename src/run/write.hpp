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

// each carried cell's derate file at a fresh corner and age, copied from lib/release/derates into
// build/derates; a carried cell without one throws rivet::Error before anything is copied
void carry_derate_files(const Paths& paths, const std::string& corner, const std::string& age,
                        const std::vector<std::string>& carried);

// the derate file of every cell of lib/release's library of an aged corner, from the release's fresh
// library and the fit that the cell's derate file of another age holds, with the arcs that the aged
// library holds; an increment that differs from the aged library less the fresh one by more than
// 0.001 ps, an arc the fit lacks, or a missing library or file throws rivet::Error
void write_release_derates(const Paths& paths, const RunConfig& config, const std::string& corner_name,
                           const std::string& fit_age);

}
