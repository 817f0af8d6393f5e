#include <algorithm>
#include <exception>
#include <iostream>
#include <string>
#include <vector>

#include <CLI/CLI.hpp>

#include "core/config.hpp"
#include "run/grid.hpp"
#include "run/offgrid.hpp"
#include "run/release.hpp"
#include "run/paths.hpp"
#include "run/run.hpp"
#include "run/spot.hpp"
#include "run/steps.hpp"
#include "run/validate.hpp"
#include "run/write.hpp"

using namespace rivet;

int main(int argc, char** argv)
{
    CLI::App app{"rivet-age: NBTI-aged timing models for sky130_fd_sc_hd cells"};
    app.require_subcommand(1);
    run::Paths paths;
    std::string config_path = "config/ci.toml";
    app.add_option("--root", paths.root, "project root")->capture_default_str();

    auto* characterise_command = app.add_subcommand("characterise", "characterise one cell at one corner and shift");
    std::string cell, corner, netlist;
    double shift_mV = 0;
    characterise_command->add_option("cell", cell)->required();
    characterise_command->add_option("--corner", corner)->required();
    characterise_command->add_option("--shift", shift_mV, "threshold shift in mV")->capture_default_str();
    characterise_command->add_option("--netlist", netlist, "netlist to simulate in place of build/netlists/CORNER/CELL.sp");
    characterise_command->add_option("--config", config_path)->capture_default_str();

    auto* grid_command = app.add_subcommand("grid", "refine the index of every table of one cell at one fresh corner");
    grid_command->add_option("cell", cell)->required();
    grid_command->add_option("--corner", corner)->required();
    grid_command->add_option("--config", config_path)->capture_default_str();
    int grid_workers = 0, grid_parts = 0;
    grid_command->add_option("--workers", grid_workers, "workers in place of the configuration's");
    grid_command->add_option("--parts", grid_parts, "deck parts in place of the configuration's");
    bool report_only = false;
    grid_command->add_flag("--report", report_only, "write the short report of the last grid run again, without simulating");
    run::GridOptions grid_options;
    grid_command->add_flag("--resume", grid_options.resume, "continue the committed grid file where the limits leave room");
    grid_command->add_option("--arc", grid_options.arcs, "a group to continue, PIN/RELATED_PIN/TIMING_TYPE; every one it can when none is given");

    auto* stress_command = app.add_subcommand("stress", "stress fraction of every PMOS of one cell");
    stress_command->add_option("cell", cell)->required();
    stress_command->add_option("--config", config_path)->capture_default_str();

    auto* age_command = app.add_subcommand("age", "aged netlists of one cell for every aged corner");
    age_command->add_option("cell", cell)->required();
    age_command->add_option("--config", config_path)->capture_default_str();

    auto* write_command = app.add_subcommand("write", "write the Liberty of one corner from its tables");
    write_command->add_option("--corner", corner)->required();
    write_command->add_option("--config", config_path)->capture_default_str();

    auto* validate_command = app.add_subcommand(
        "validate", "the fitted tables of the corner's validated ages against their direct runs");
    validate_command->add_option("--corner", corner)->required();
    validate_command->add_option("--config", config_path)->capture_default_str();

    auto* cross_check_command = app.add_subcommand(
        "crosscheck", "fresh delay tables of the corner's cross_check cells with both model sets, against the kit's");
    cross_check_command->add_option("--corner", corner)->required();
    cross_check_command->add_option("--config", config_path)->capture_default_str();

    auto* run_command = app.add_subcommand("run", "every step for the cells and corners of a configuration");
    run_command->add_option("config", config_path)->required();
    std::vector<std::string> run_cells;
    int run_workers = 0;
    run_command->add_option("--workers", run_workers, "workers in place of the configuration's");
    run_command->add_option("--cells", run_cells,
                            "cells to run; the configuration's others are carried from lib/release where their decks are unchanged");

    auto* spot_command = app.add_subcommand(
        "spot", "one grid point of each criterion outside the sample, fresh and aged, against the release libraries");
    bool record = false;
    spot_command->add_option("config", config_path)->required();
    spot_command->add_flag("--record", record, "write the fit's error at each point from the release run in build/");
    bool fresh_only = false;
    spot_command->add_flag("--fresh", fresh_only, "the fresh decks alone, without the stress run and the aged decks");

    auto* record_command = app.add_subcommand(
        "record", "the deck record of a run again, from build/, after its validation or writing was run again");
    record_command->add_option("config", config_path)->required();
    std::string record_run;
    record_command->add_option("--run", record_run, "the run as the record names it, \"rivet-age run FILE of DATE, TIME UTC\"")
        ->required();
    std::vector<std::string> record_carried;
    record_command->add_option("--carried", record_carried, "the cells that the run carried from lib/release");

    auto* derates_command = app.add_subcommand(
        "derates", "the derate files of lib/release at an aged corner, from its fresh library and another age's fit");
    std::string fit_age;
    derates_command->add_option("--corner", corner)->required();
    derates_command->add_option("--fit-from", fit_age, "the age whose derate files hold the fit, 10y")->required();
    derates_command->add_option("--config", config_path)->capture_default_str();

    auto* starts_command = app.add_subcommand(
        "starts", "whether the fresh decks of a configuration take their start files, before they run");
    starts_command->add_option("config", config_path)->required();

    auto* offgrid_command = app.add_subcommand(
        "offgrid", "constraints searched between the points of the written library, against its bilinear value");
    offgrid_command->add_option("config", config_path)->required();

    CLI11_PARSE(app, argc, argv);

    try {
        RunConfig config = read_config(paths.root + "/" + config_path);
        if (*characterise_command) {
            run::run_characterise_step(paths, config, cell, corner, shift_mV, netlist);
        } else if (*grid_command) {
            if (report_only)
                run::write_grid_report(paths, cell, corner);
            else {
                if (grid_workers > 0)
                    config.workers = grid_workers;
                if (grid_parts > 0)
                    config.deck_parts = grid_parts;
                run::run_grid(paths, config, cell, corner, grid_options);
            }
        } else if (*stress_command) {
            run::run_stress_step(paths, config, cell);
        } else if (*age_command) {
            run::run_age_step(paths, config, cell);
        } else if (*write_command) {
            run::run_write(paths, config, corner);
        } else if (*validate_command) {
            run::run_validate(paths, config, corner);
        } else if (*cross_check_command) {
            run::run_cross_check_step(paths, config, corner);
        } else if (*run_command) {
            if (run_workers > 0)
                config.workers = run_workers;
            run::run_all(paths, config, run_cells);
        } else if (*record_command) {
            for (const auto& cell : record_carried)
                config.cells.erase(std::remove(config.cells.begin(), config.cells.end(), cell), config.cells.end());
            run::write_deck_record(paths, config, record_run, record_carried);
        } else if (*derates_command) {
            run::write_release_derates(paths, config, corner, fit_age);
        } else if (*starts_command) {
            run::report_start_files(paths, config);
        } else if (*offgrid_command) {
            run::run_offgrid(paths, config, run::read_offgrid(paths.root + "/" + config_path));
        } else if (*spot_command) {
            auto spot = run::read_spot(paths.root + "/" + config_path);
            if (record)
                run::record_spot_errors(paths, config, spot);
            else
                run::run_spot(paths, config, spot, fresh_only);
        }
    } catch (const std::exception& error) {
        std::cerr << "rivet-age: " << error.what() << std::endl;
        return 1;
    }
    return 0;
}
