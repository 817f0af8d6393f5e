#pragma once

#include <set>
#include <string>

#include <nlohmann/json.hpp>

#include "characterise/grid.hpp"
#include "core/config.hpp"
#include "run/paths.hpp"

namespace rivet::run {

struct GridOptions {
    bool resume = false;                   // continue the committed grid file in place of the kit's index
    std::set<std::string> arcs;            // the groups a resume continues; empty continues every one it can
    grid::Limits limits;
};

// refines the index of every timing group of one cell at one fresh corner from the kit's, or resumes
// its grid file, and writes grids/CELL.CORNER.toml and its start file, with the report in build/reports/
void run_grid(const Paths& paths, const RunConfig& config, const std::string& cell, const std::string& corner,
              const GridOptions& options);

// the short report of the last grid run of the cell and corner, from its JSON report in build/reports/
void write_grid_report(const Paths& paths, const std::string& cell, const std::string& corner);
std::string grid_report_text(const nlohmann::json& report);

}
