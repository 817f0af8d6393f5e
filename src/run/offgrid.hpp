#pragma once

#include <string>
#include <vector>

#include "core/config.hpp"
#include "core/tables.hpp"
#include "run/paths.hpp"

namespace rivet::run {

// a slew inside one interval of a written index: the interval's position (negative counts from the
// last) and the share of the way into it
struct IndexPlace {
    int interval = 0;
    double fraction = 0;
};

struct OffgridPair {
    IndexPlace clock;
    IndexPlace data;
};

// [offgrid] of a run configuration: constraints of one fresh cell searched directly between the
// points of the written library and compared with its bilinear value
struct OffgridConfig {
    std::string cell;
    std::string corner;
    std::string library;
    std::vector<std::string> arcs;
    std::vector<OffgridPair> pairs;
};

// a missing [offgrid], key or field, or a fraction outside (0, 1), throws naming the file
OffgridConfig read_offgrid(const std::string& config_path);
bool has_offgrid(const std::string& config_path);

// the slew at a place of an index; a place outside it throws
double index_slew(const std::vector<double>& index, const IndexPlace& place);

constexpr double offgrid_bound_ps = 4;

struct OffgridCheck {
    std::string cell;
    std::string arc;
    std::string table;
    double clock_ns = 0;
    double data_ns = 0;
    double direct_ps = 0;
    double interpolated_ps = 0;

    double miss_ps() const { return direct_ps - interpolated_ps; }
    bool passed() const;                   // false where either value is not a number
};

// the searched value of one entry of a table; an entry left without a finite value throws
double searched_value(const CellTables& tables, const std::string& arc, const std::string& table, std::size_t i,
                      std::size_t j);

// one constraint table of a written library, to be searched between its points
struct OffgridEntry {
    std::string cell;
    std::string arc;
    Table table;                           // the library's table, with its index
    double clock_ns = 0;                   // related_pin_transition
    double data_ns = 0;                    // constrained_pin_transition
};

// a slew that no grid run simulates: strictly inside an interval of the index and away from its
// midpoint, where a grid run judges the interval
bool off_grid(const std::vector<double>& index, double slew);

// searches every entry fresh at the corner, the entries of each cell in one set of decks, writes the
// report build/reports/REPORT_NAME.json and prints each value against the library's bilinear value
std::vector<OffgridCheck> search_offgrid(const Paths& paths, const RunConfig& config, const std::string& corner,
                                         const std::vector<OffgridEntry>& entries, const std::string& report_name);

// searches every pair of every arc and table, writes build/reports/offgrid.CORNER.json, and throws
// when a value misses the library's by more than the bound
std::vector<OffgridCheck> run_offgrid(const Paths& paths, const RunConfig& config, const OffgridConfig& offgrid);

}
