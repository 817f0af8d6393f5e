#pragma once

#include <string>
#include <vector>

#include "core/config.hpp"
#include "core/tables.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// one table entry of a cell that the CI sample does not characterise
struct SpotPoint {
    std::string cell;
    std::string arc;                       // Q/RESET_B/clear
    std::string table;                     // cell_fall
    std::size_t index_1 = 0;
    std::size_t index_2 = 0;

    std::string label() const;
};

// [spot] of a run configuration: the points, the age they are also simulated at, the committed
// release libraries and the fit's error of each point at that age
struct SpotConfig {
    std::string corner;                    // tt_025C_1v80
    std::string age;                       // 10y
    std::string library;                   // folder of CORNER.lib and CORNER_AGE.lib
    std::string errors;                    // the written aged value less the release's direct run, per point
    std::vector<SpotPoint> points;
};

SpotConfig read_spot(const std::string& config_path);

// a search ends within 0.5 ps fresh and 0.25 ps aged; an aged point may also differ from the
// written library by the fit's error there
constexpr double fresh_resolution_ps = 0.5;
constexpr double aged_resolution_ps = 0.25;
double spot_allowance_ps(bool aged, double fit_error_ps);

struct SpotCheck {
    SpotPoint point;
    bool aged = false;
    double simulated_ps = 0;
    double written_ps = 0;
    double allowed_ps = 0;

    bool passed() const;
};

// one table of a written library, with its index; a missing cell, arc or table, or values that do not
// fill the index, throws
Table library_table(const std::string& path, const std::string& cell, const std::string& arc, const std::string& table);

// the entry of a written library at an index point; a missing cell, arc, table or entry throws
double library_value(const std::string& path, const SpotPoint& point);

// the fit's error of each point, as recorded from the release run
std::vector<double> read_spot_errors(const std::string& path, const std::vector<SpotPoint>& points);

// simulates every point fresh and, unless fresh_only, at the age, each in one deck per cell and
// shift, and compares them with the committed release libraries; a point outside its allowance throws
void run_spot(const Paths& paths, const RunConfig& config, const SpotConfig& spot, bool fresh_only = false);

// writes the errors file from the release run's aged library and direct tables in build/
void record_spot_errors(const Paths& paths, const RunConfig& config, const SpotConfig& spot);

}
