#pragma once

#include <string>
#include <vector>

#include "core/config.hpp"
#include "core/tables.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// one table entry of a cell that the CI sample does not characterise, named by the values of the
// table's index variables, so that a refined grid cannot move it
struct SpotPoint {
    std::string cell;
    std::string arc;                       // Q/RESET_B/clear
    std::string table;                     // cell_fall
    std::vector<std::pair<std::string, double>> at;   // Liberty index variable and value, ns or pF
    std::string where;                     // file and line the point was read from
    std::string fresh_only;                // why the point has no aged value; empty checks both ages

    std::string label() const;
};

// the values of the point along index_1 and index_2 of a table, by the table's own variables (0 on
// index_2 of a one-axis table); a variable the table lacks, one the point leaves out, or an index
// without variables throws naming where the point was read
std::pair<double, double> point_values(const Table& table, const SpotPoint& point);

// the positions of the point on the table's index; a value that is not on the index throws naming where
// the point was read
std::pair<std::size_t, std::size_t> point_position(const Table& table, const SpotPoint& point);

// a constraint arc of a cell outside the sample, searched fresh at a slew pair between the points of
// the release library and compared with its bilinear value
struct SpotOffgrid {
    std::string cell;
    std::string arc;                       // SCE/CLK/setup_rising
    std::vector<std::string> tables;       // rise_constraint, fall_constraint
    double related_ns = 0;                 // related_pin_transition
    double constrained_ns = 0;             // constrained_pin_transition
    std::string where;                     // file and line
};

// [spot] of a run configuration: the points, the age they are also simulated at, the committed
// release libraries and the fit's error of each point at that age
struct SpotConfig {
    std::string corner;                    // tt_025C_1v80
    std::string age;                       // 10y
    std::string library;                   // folder of CORNER.lib and CORNER_AGE.lib
    std::string errors;                    // the written aged value less the release's direct run, per point
    std::vector<SpotPoint> points;
    std::vector<SpotOffgrid> offgrid;      // [[spot.offgrid]]
};

SpotConfig read_spot(const std::string& config_path);

// the cells of the points, then those of the off-grid entries that no point names, each once
std::vector<std::string> spot_cells(const SpotConfig& spot);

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

// one table of a written library, with its index and the variables of its template; a missing cell,
// arc, table or template, or values that do not fill the index, throws
Table library_table(const std::string& path, const std::string& cell, const std::string& arc, const std::string& table);

// the entry of a written library at the point, ps; a missing cell, arc, table or entry throws
double library_value(const std::string& path, const SpotPoint& point);

// a point checked fresh only must be missing from the aged library; one that it holds, or a library
// that cannot be read, throws
void check_fresh_only(const std::string& aged_library, const SpotPoint& point);

// the library's table of each off-grid spot entry with its slews; a table on one axis, a slew on the
// library's index or on the cell's grid file (or at the midpoint of an interval of either, where a grid
// run judges) throws naming where the entry was read
struct OffgridEntry;
std::vector<OffgridEntry> spot_offgrid_entries(const std::string& root, const std::string& library,
                                               const std::string& corner, const std::vector<SpotOffgrid>& offgrid);

// the fit's error of each point, as recorded from the release run
std::vector<double> read_spot_errors(const std::string& path, const std::vector<SpotPoint>& points);

// simulates every point fresh and, unless fresh_only, at the age, each in one deck per cell and
// shift, and compares them with the committed release libraries; a point outside its allowance throws
void run_spot(const Paths& paths, const RunConfig& config, const SpotConfig& spot, bool fresh_only = false);

// writes the errors file from the release run's aged library and direct tables in build/
void record_spot_errors(const Paths& paths, const RunConfig& config, const SpotConfig& spot);

}
