#pragma once

#include <string>

#include <nlohmann/json.hpp>

#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// refines the index of every timing group of one cell at one fresh corner from the kit's, and writes
// grids/CELL.CORNER.toml with its report in build/reports/
void run_grid(const Paths& paths, const RunConfig& config, const std::string& cell, const std::string& corner);

// the short report of the last grid run of the cell and corner, from its JSON report in build/reports/
void write_grid_report(const Paths& paths, const std::string& cell, const std::string& corner);
std::string grid_report_text(const nlohmann::json& report);

}
