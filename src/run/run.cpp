#include "run/run.hpp"

#include <algorithm>
#include <ctime>
#include <filesystem>
#include <iostream>
#include <vector>

#include "core/error.hpp"
#include "run/crosscheck.hpp"
#include "run/offgrid.hpp"
#include "run/release.hpp"
#include "run/steps.hpp"
#include "run/validate.hpp"
#include "run/write.hpp"
#include "spice/runner.hpp"
#include "stress/stress.hpp"

namespace fs = std::filesystem;

namespace rivet::run {

void run_characterise_step(const Paths& paths, const RunConfig& config, const std::string& cell,
                           const std::string& corner, double shift_mV, const std::string& netlist)
{
    LibraryCorner target = config.library_corner(corner);
    if (target.age && shift_mV != 0)
        fail("corner " + corner + " is aged already; --shift goes with a fresh corner");
    std::string path = netlist;
    if (path.empty() && target.age) {
        path = paths.netlist(target.name, cell);
    } else if (path.empty() && shift_mV != 0) {
        // an aged netlist at a shift of no age sits beside the fresh one
        path = paths.build() + "/netlists/" + corner + "/" + shift_folder(shift_mV) + "/" + cell + ".sp";
        write_aged_netlist(paths, cell, shift_mV, path);
    } else if (path.empty()) {
        prepare_fresh_netlist(paths, corner, cell);
    }
    double shift = target.age ? target.shift_mV : shift_mV;
    Job job(cell, target.base.name, shift, path);
    job.writes_starts = shift == 0 && netlist.empty();

    // an aged search starts from the fresh tables, and from the training shifts below it
    if (shift != 0 && fs::exists(paths.tables(target.base.name, 0, cell))) {
        std::vector<double> below;
        for (double training : config.training_mV)
            if (training < shift && fs::exists(paths.tables(target.base.name, training, cell)))
                below.push_back(training);
        job = aged_job(paths, cell, target.base.name, shift, path,
                       read_shifts(paths, target.base.name, cell, below));
        job.neighbour_wave = below.empty();
    }
    run_characterise(paths, config, {job},
                     "characterise." + cell + "." + target.base.name + "." + shift_folder(shift) + ".json");
}

void run_cross_check_step(const Paths& paths, const RunConfig& config, const std::string& corner)
{
    const CornerConfig& target = config.corner(corner);
    if (target.cross_check.empty())
        fail(config.path + ": corner " + corner + " lists no cross_check cell");
    extract(config, target.cross_check);
    run_characterise(paths, config, cross_check_jobs(paths, target), "characterise.crosscheck." + corner + ".json");
    run_cross_check(paths, config, target);
}

void run_all(const Paths& paths, const RunConfig& configured, const std::vector<std::string>& cells)
{
    char started[64];
    std::time_t now = std::time(nullptr);
    std::strftime(started, sizeof started, "%Y-%m-%d, %H:%M UTC", std::gmtime(&now));
    std::string run_name = "rivet-age run " + fs::path(configured.path).filename().string() + " of " + started;

    // a release of some cells carries the others, once their decks are shown unchanged
    RunConfig config = configured;
    std::vector<std::string> carried;
    if (!cells.empty()) {
        for (const auto& cell : cells)
            if (std::find(configured.cells.begin(), configured.cells.end(), cell) == configured.cells.end())
                fail(configured.path + " does not list " + cell);
        config.cells.clear();
        for (const auto& cell : configured.cells)
            (std::find(cells.begin(), cells.end(), cell) != cells.end() ? config.cells : carried).push_back(cell);
        check_carried_cells(paths, configured, carried);
    }

    std::vector<std::string> extracted = config.cells;
    for (const auto& target : config.corners)
        for (const auto& name : target.cross_check)
            if (std::find(extracted.begin(), extracted.end(), name) == extracted.end())
                extracted.push_back(name);
    extract(config, extracted);

    std::vector<LibraryCorner> corners;
    for (const auto& target : config.library_corners()) {
        if (target.base.no_library.empty())
            corners.push_back(target);
        else if (!target.age)
            std::cout << "no library at " << target.name << ": " << target.base.no_library << std::endl;
    }
    bool aged = false;
    for (const auto& target : corners)
        aged = aged || target.age;

    // fresh decks and the cross-check first, the slowest corners at the head, and the stress
    // decks behind them, since only the aged decks need their results
    std::vector<stress::Request> stress_requests;
    std::vector<stress::Prepared> stress_decks;
    std::vector<spice::DeckJob> stress_jobs;
    for (const auto& name : config.cells)
        if (aged) {
            stress_requests.push_back(stress_request(paths, config, name));
            stress_decks.push_back(stress::prepare_stress(stress_requests.back()));
            stress_jobs.push_back(stress_decks.back().job);
        }
    std::vector<Job> jobs;
    for (const auto& target : corners)
        for (const auto& name : config.cells)
            if (!target.age) {
                prepare_fresh_netlist(paths, target.name, name);
                jobs.emplace_back(name, target.base.name, 0, paths.netlist(target.name, name));
                jobs.back().writes_starts = true;
            }
    for (const auto& target : config.corners)
        for (auto& job : cross_check_jobs(paths, target))
            jobs.push_back(job);
    std::stable_sort(jobs.begin(), jobs.end(), [&](const Job& a, const Job& b) {
        if (a.delays_only != b.delays_only)
            return b.delays_only;
        return config.corner(a.corner).time_scale > config.corner(b.corner).time_scale;
    });
    std::vector<spice::DeckResult> stress_results;
    run_characterise(paths, config, jobs, "characterise.fresh.json", stress_jobs, &stress_results);
    for (std::size_t k = 0; k < stress_requests.size(); ++k) {
        write_stress_step(paths, stress_requests[k],
                          stress::finish_stress(stress_requests[k], stress_decks[k], stress_results.at(k)));
        run_age_step(paths, config, stress_requests[k].cell.name);
    }

    // aged decks in order of shift: the first training shift starts from the fresh values,
    // and every other shift from the increment that the first one predicts
    std::vector<Job> first, later;
    for (const auto& target : config.corners) {
        if (target.ages.empty() || !target.no_library.empty())
            continue;
        for (const auto& name : config.cells) {
            double lowest = config.training_mV.front();
            std::string netlist = paths.training_netlist(target.name, lowest, name);
            write_aged_netlist(paths, name, lowest, netlist);
            first.push_back(aged_job(paths, name, target.name, lowest, netlist, {}));
            first.back().neighbour_wave = true;
        }
    }
    run_characterise(paths, config, first, "characterise.first_shift.json");
    for (const auto& target : config.corners) {
        if (target.ages.empty() || !target.no_library.empty())
            continue;
        for (const auto& name : config.cells) {
            auto previous = read_shifts(paths, target.name, name, {config.training_mV.front()});
            for (std::size_t k = 1; k < config.training_mV.size(); ++k) {
                double shift = config.training_mV[k];
                std::string netlist = paths.training_netlist(target.name, shift, name);
                write_aged_netlist(paths, name, shift, netlist);
                later.push_back(aged_job(paths, name, target.name, shift, netlist, previous));
            }
            for (const auto& age_name : target.validate) {
                LibraryCorner aged = config.library_corner(target.name + "_" + age_name);
                later.push_back(aged_job(paths, name, target.name, aged.shift_mV,
                                         paths.netlist(aged.name, name), previous));
            }
        }
    }
    run_characterise(paths, config, later, "characterise.later_shifts.json");

    // validation comes first, since it names the arcs that a corner leaves out of its aged libraries
    for (const auto& target : config.corners)
        if (!target.validate.empty() && target.no_library.empty())
            run_validate(paths, config, target.name);
    for (const auto& target : corners)
        run_write(paths, config, target.name, configured.cells, carried);
    write_deck_record(paths, config, run_name, carried);
    for (const auto& target : config.corners)
        if (!target.cross_check.empty())
            run_cross_check(paths, config, target);
    if (has_offgrid(config.path))
        run_offgrid(paths, config, read_offgrid(config.path));
}

}
