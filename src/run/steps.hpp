#pragma once

#include <map>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.hpp"
#include "core/config.hpp"
#include "core/tables.hpp"
#include "fit/fit.hpp"
#include "run/paths.hpp"
#include "spice/runner.hpp"
#include "stress/stress.hpp"

namespace rivet::run {

struct Job {
    std::string cell;
    std::string corner;
    double shift_mV = 0;
    std::string netlist;
    characterise::ModelSet models = characterise::ModelSet::combined;
    bool delays_only = false;
    std::string tables;                    // where the tables go; empty for build/tables/
    std::map<std::string, characterise::SearchStart> starts;
    std::set<std::string> only;            // point names to keep; empty keeps every point
    bool neighbour_wave = false;           // the first aged shift, whose added points start from the kit points
    bool writes_starts = false;            // a fresh run on the cell's grid, which keeps its values as starts

    Job(std::string cell, std::string corner, double shift_mV, std::string netlist)
        : cell(std::move(cell)), corner(std::move(corner)), shift_mV(shift_mV), netlist(std::move(netlist))
    {
    }
};

// the fresh corner simulates the extracted netlist unchanged
void prepare_fresh_netlist(const Paths& paths, const std::string& corner, const std::string& cell);

// the request of one fresh cell at a corner of the configuration, on its netlist in build/netlists,
// its runs in build/runs and the configuration's deck parts
characterise::Request fresh_request(const Paths& paths, const RunConfig& config, const std::string& cell,
                                    const std::string& corner);

std::string shift_note(const RunConfig& config, const LibraryCorner& corner);

stress::Request stress_request(const Paths& paths, const RunConfig& config, const std::string& cell);
void write_stress_step(const Paths& paths, const stress::Request& request,
                       const std::vector<stress::DeviceStress>& stresses);
void run_stress_step(const Paths& paths, const RunConfig& config, const std::string& cell);

void write_aged_netlist(const Paths& paths, const std::string& cell, double shift_mV, const std::string& path);
void run_age_step(const Paths& paths, const RunConfig& config, const std::string& cell);

void extract(const RunConfig& config, const std::vector<std::string>& cells);

// whether each fresh deck of the configuration would take its start file: the cells are extracted
// and each start file's note printed, then one line that says whether all of them match the tree.
// It returns that verdict and fails only where a cell cannot be extracted or a file cannot be read
bool report_start_files(const Paths& paths, const RunConfig& config);

// every deck of the jobs runs on the configuration's workers at once
std::vector<CellTables> run_characterise(const Paths& paths, const RunConfig& config, const std::vector<Job>& jobs,
                                         const std::string& report_name,
                                         const std::vector<spice::DeckJob>& others = {},
                                         std::vector<spice::DeckResult>* others_results = nullptr);

// an aged deck of one cell at one shift, on the netlist of that shift
Job aged_job(const Paths& paths, const std::string& cell, const std::string& corner, double shift_mV,
             const std::string& netlist, const std::vector<CellTables>& previous);

std::vector<CellTables> read_shifts(const Paths& paths, const std::string& corner, const std::string& cell,
                                    const std::vector<double>& shifts_mV);

fit::CellFit fit_cell(const Paths& paths, const RunConfig& config, const std::string& corner, const std::string& cell);

}
