#pragma once

#include <string>
#include <vector>

#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// the fitted tables of each validated age against its direct run, before the setup floor. An arc
// that misses fails the run, or, at a corner that leaves out its misses, is left out of the library
// and derate file of the age at which it missed, which fails the run unless signoff/pending names it
// under pending_key with that age's corner. The report gives the worst point of each age
void run_validate(const Paths& paths, const RunConfig& config, const std::string& corner_name);

// plan:validate:CELL/CORNER/PIN/RELATED_PIN/TIMING_TYPE, where CORNER is the aged corner (tt_025C_1v80_10y)
std::string pending_key(const std::string& cell, const std::string& corner, const std::string& arc);

// the first word of every row of a pending list; a missing file throws
std::vector<std::string> pending_keys(const std::string& path);

// the arcs of a cell that the last validation of the corner left out at one age, from its report; a
// corner that leaves out no misses has none, and a missing or garbled report throws
std::vector<std::string> left_out_arcs(const Paths& paths, const RunConfig& config, const std::string& corner_name,
                                       const std::string& age, const std::string& cell);

}
