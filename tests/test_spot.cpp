#include <cmath>
#include <filesystem>
#include <fstream>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <nlohmann/json.hpp>

#include "core/error.hpp"
#include "characterise/grid.hpp"
#include "core/config.hpp"
#include "core/text.hpp"
#include "run/offgrid.hpp"
#include "run/release.hpp"
#include "run/spot.hpp"
#include "run/steps.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/spot/" + name; }

run::SpotPoint clear_point(double slew_ns, double load_pF)
{
    return {"sky130_fd_sc_hd__dfrtp_4", "Q/RESET_B/clear", "cell_fall",
            {{"input_net_transition", slew_ns}, {"total_output_net_capacitance", load_pF}}, "here", ""};
}

run::SpotCheck check(bool aged, double simulated_ps, double written_ps, double fit_error_ps)
{
    return {clear_point(0.05, 0.05), aged, simulated_ps, written_ps, run::spot_allowance_ps(aged, fit_error_ps)};
}

// run_spot extracts by a relative path from the current folder, as rivet-age does from the project's root
struct InFolder {
    std::filesystem::path before = std::filesystem::current_path();
    explicit InFolder(const std::filesystem::path& folder) { std::filesystem::current_path(folder); }
    ~InFolder() { std::filesystem::current_path(before); }
};

// a clear table on an index that a grid run refined, every entry different
Table refined_clear()
{
    Table table;
    table.name = "cell_fall";
    table.index_1_variable = "input_net_transition";
    table.index_2_variable = "total_output_net_capacitance";
    table.index_1 = {0.01, 0.03, 0.05};
    table.index_2 = {0.0005, 0.00275, 0.005, 0.05};
    table.values = {{1, 2, 3, 4}, {5, 6, 7, 8}, {9, 10, 11, 12}};
    return table;
}

}

TEST_CASE("a spot value passes within the search resolution, plus the fit's error when aged", "[spot]")
{
    CHECK(run::spot_allowance_ps(false, 3.0) == Approx(0.5));
    CHECK(run::spot_allowance_ps(true, -0.3) == Approx(0.55));
    CHECK(run::spot_allowance_ps(true, 0.3) == Approx(0.55));

    // just inside and just past, above and below the written value
    CHECK(check(false, 100.49, 100.0, 0).passed());
    CHECK_FALSE(check(false, 100.51, 100.0, 0).passed());
    CHECK(check(false, 99.51, 100.0, 0).passed());
    CHECK_FALSE(check(false, 99.49, 100.0, 0).passed());
    CHECK(check(true, 100.54, 100.0, -0.3).passed());
    CHECK_FALSE(check(true, 100.56, 100.0, -0.3).passed());
    CHECK(check(true, 99.46, 100.0, 0.3).passed());
    CHECK_FALSE(check(true, 99.44, 100.0, 0.3).passed());

    // a value that is not a number never passes
    CHECK_FALSE(check(false, std::nan(""), 100.0, 0).passed());
    CHECK_THROWS_AS(run::spot_allowance_ps(true, std::nan("")), Error);
}

TEST_CASE("a written library gives the entry at both values of a table, and refuses a garbled one", "[spot]")
{
    // every entry differs, so a swapped axis shows
    CHECK(run::library_value(case_path("release.lib"), clear_point(0.05, 0.05)) == Approx(203.0));
    CHECK(run::library_value(case_path("release.lib"), clear_point(0.01, 0.005)) == Approx(102.0));
    run::SpotPoint pulse{"sky130_fd_sc_hd__dfrtp_4", "RESET_B/RESET_B/min_pulse_width", "fall_constraint",
                         {{"related_pin_transition", 1.5}}, "here", ""};
    CHECK(run::library_value(case_path("release.lib"), pulse) == Approx(2501.0));

    // the load and the slew swapped are off the index
    CHECK_THROWS_AS(run::library_value(case_path("release.lib"), clear_point(0.005, 0.05)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("release.lib"), clear_point(0.05, 0.5)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("garbled.lib"), clear_point(0.05, 0.005)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("short_row.lib"), clear_point(0.05, 0.05)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("missing.lib"), clear_point(0.05, 0.05)), Error);
    CHECK_THROWS_WITH(run::library_value(case_path("no_template.lib"), clear_point(0.05, 0.05)),
                      ContainsSubstring("no template delay_template_2x3"));
    run::SpotPoint other{"sky130_fd_sc_hd__dfrtp_4", "Q/CLK/rising_edge", "cell_fall",
                         {{"input_net_transition", 0.01}, {"total_output_net_capacitance", 0.0005}}, "here", ""};
    CHECK_THROWS_AS(run::library_value(case_path("release.lib"), other), Error);
}

TEST_CASE("a spot point named by its slew and load finds its entry on a refined index", "[spot]")
{
    Table table = refined_clear();
    auto spot = run::read_spot(case_path("spot.toml"));
    REQUIRE(spot.points.size() == 1);
    // (0.05, 0.05) was [1][2] on the kit's index of the case library, and is [2][3] here
    CHECK(run::point_position(table, spot.points[0]) == std::pair<std::size_t, std::size_t>{2, 3});
    CHECK(run::point_values(table, spot.points[0]) == std::pair<double, double>{0.05, 0.05});
    CHECK(run::point_position(table, clear_point(0.03, 0.00275)) == std::pair<std::size_t, std::size_t>{1, 1});
    CHECK(run::point_position(table, clear_point(0.01, 0.005)) == std::pair<std::size_t, std::size_t>{0, 2});

    // a slew off the index fails with the file and line of the point
    auto off = run::read_spot(case_path("spot_off_index.toml"));
    CHECK_THROWS_WITH(run::point_position(table, off.points[0]),
                      ContainsSubstring("spot_off_index.toml:7") && ContainsSubstring("input_net_transition 0.04"));
    // a variable the table lacks, or one left out
    auto wrong = run::read_spot(case_path("spot_wrong_variable.toml"));
    CHECK_THROWS_WITH(run::point_position(table, wrong.points[0]), ContainsSubstring("spot_wrong_variable.toml:7"));
    auto one = run::read_spot(case_path("spot_one_variable.toml"));
    CHECK_THROWS_WITH(run::point_position(table, one.points[0]),
                      ContainsSubstring("no value of total_output_net_capacitance"));
    Table bare = table;
    bare.index_1_variable.clear();
    CHECK_THROWS_AS(run::point_position(bare, spot.points[0]), Error);
}

TEST_CASE("the spot configuration and the recorded fit errors are read whole, or refused", "[spot]")
{
    auto spot = run::read_spot(case_path("spot.toml"));
    REQUIRE(spot.points.size() == 1);
    CHECK(spot.points[0].label() == clear_point(0.05, 0.05).label());
    CHECK(spot.points[0].label() ==
          "sky130_fd_sc_hd__dfrtp_4 Q/RESET_B/clear cell_fall at input_net_transition 0.05, total_output_net_capacitance 0.05");
    CHECK(spot.age == "10y");
    // the positions of the kit's index are no longer a name
    CHECK_THROWS_WITH(run::read_spot(case_path("spot_index_key.toml")), ContainsSubstring("unknown key 'index'"));
    CHECK_THROWS_WITH(run::read_spot(case_path("spot_garbled_slew.toml")),
                      ContainsSubstring("spot_garbled_slew.toml:11") && ContainsSubstring("input_net_transition"));
    CHECK_THROWS_AS(run::read_spot(case_path("spot_negative_slew.toml")), Error);
    CHECK_THROWS_WITH(run::read_spot(case_path("spot_no_slew.toml")), ContainsSubstring("names no value"));
    CHECK_THROWS_AS(run::read_spot(case_path("spot_no_errors.toml")), Error);
    CHECK_THROWS_AS(run::read_spot(case_path("missing.toml")), Error);

    auto errors = run::read_spot_errors(case_path("errors.toml"), spot.points);
    REQUIRE(errors.size() == 1);
    CHECK(errors[0] == Approx(-0.3));
    CHECK_THROWS_AS(run::read_spot_errors(case_path("errors_missing.toml"), spot.points), Error);
    CHECK_THROWS_AS(run::read_spot_errors(case_path("errors_garbled.toml"), spot.points), Error);

    // a point checked fresh only gives its reason, and needs no fit error
    auto fresh_only = run::read_spot(case_path("spot_fresh_only.toml"));
    REQUIRE(fresh_only.points.size() == 2);
    CHECK(fresh_only.points[0].fresh_only.empty());
    CHECK(fresh_only.points[1].fresh_only == "its fit misses at 10 years, so the aged libraries leave it out");
    auto some = run::read_spot_errors(case_path("errors.toml"), fresh_only.points);
    CHECK(some[0] == Approx(-0.3));
    CHECK(std::isnan(some[1]));
    CHECK_THROWS_WITH(run::read_spot(case_path("spot_fresh_only_empty.toml")), ContainsSubstring("spot_fresh_only_empty.toml:14"));
    CHECK_THROWS_WITH(run::read_spot(case_path("spot_fresh_only_number.toml")), ContainsSubstring("must give its reason"));

    // the aged library must lack it: the case library holds the clear of dfrtp_4 and no dlxtp_1
    auto held = fresh_only.points[0];
    held.fresh_only = "a reason that no longer holds";
    CHECK_THROWS_WITH(run::check_fresh_only(case_path("release.lib"), held), ContainsSubstring("holds it"));
    CHECK_NOTHROW(run::check_fresh_only(case_path("release.lib"), fresh_only.points[1]));
    CHECK_THROWS_AS(run::check_fresh_only(case_path("missing.lib"), fresh_only.points[1]), Error);
    CHECK_THROWS_AS(run::check_fresh_only(case_path("unclosed.lib"), fresh_only.points[1]), Error);
}

TEST_CASE("a slew is off the grid inside an interval and away from its midpoint", "[spot][offgrid]")
{
    std::vector<double> index{0.01, 0.5, 1.5};
    CHECK(run::off_grid(index, 0.3));
    CHECK(run::off_grid(index, 1.2));
    CHECK(run::off_grid(index, 0.5 + 2e-9));
    CHECK_FALSE(run::off_grid(index, 0.5));
    CHECK_FALSE(run::off_grid(index, 0.5 + 5e-10));
    CHECK_FALSE(run::off_grid(index, 1.0));            // the midpoint a grid run judges
    CHECK_FALSE(run::off_grid(index, 0.255));
    CHECK_FALSE(run::off_grid(index, 0.005));
    CHECK_FALSE(run::off_grid(index, 1.6));
    CHECK_FALSE(run::off_grid({0.5}, 0.5));
}

TEST_CASE("an off-grid spot point takes the release table and refuses a slew that a grid run used", "[spot][offgrid]")
{
    std::string root = source_dir() + "/tests/cases/spot";
    std::string library = case_path("offgrid.lib");
    auto entries = [&](const std::string& name) {
        auto spot = run::read_spot(case_path(name));
        return run::spot_offgrid_entries(root, library, spot.corner, spot.offgrid);
    };

    auto good = entries("spot_offgrid.toml");
    REQUIRE(good.size() == 2);
    CHECK(good[0].table.name == "rise_constraint");
    CHECK(good[1].table.name == "fall_constraint");
    CHECK(good[0].clock_ns == 1.2);
    CHECK(good[0].data_ns == 0.9);
    // the last interval of both axes, by hand: t = 0.7 along the clock, u = 0.4 along the data;
    // with the axes swapped the value would be 0.3376 ns
    CHECK(grid::interpolate(good[0].table, good[0].clock_ns, good[0].data_ns) == Approx(0.3676).margin(1e-12));
    CHECK(grid::interpolate(good[1].table, good[1].clock_ns, good[1].data_ns) ==
          Approx(0.3 * 0.6 * 0.27 + 0.3 * 0.4 * 0.29 + 0.7 * 0.6 * 0.38 + 0.7 * 0.4 * 0.42).margin(1e-12));

    CHECK_THROWS_WITH(entries("offgrid_on_grid.toml"), ContainsSubstring("offgrid_on_grid.toml:14"));
    // 0.75 ns lies between the library's points, but is the midpoint of an interval of the grid file
    CHECK_THROWS_WITH(entries("offgrid_grid_midpoint.toml"), ContainsSubstring("interval's midpoint"));
    CHECK_THROWS_WITH(entries("offgrid_lib_midpoint.toml"), ContainsSubstring("interval's midpoint"));
    CHECK_THROWS_WITH(entries("offgrid_one_axis.toml"), ContainsSubstring("not a table of related_pin_transition"));
    CHECK_THROWS_WITH(run::read_spot(case_path("offgrid_bad_table.toml")), ContainsSubstring("offgrid_bad_table.toml:17"));
    CHECK_THROWS_WITH(run::read_spot(case_path("offgrid_garbled.toml")), ContainsSubstring("related_pin_transition"));
    // a two-axis table without the constrained slew, which only a pulse width may leave out
    CHECK_THROWS_WITH(entries("offgrid_no_slew.toml"), ContainsSubstring("needs constrained_pin_transition"));

    // a pulse width's table has the related pin's slew alone: 1.2 ns lies 0.7 of the way along its last
    // interval, from 0.4 to 0.5 ns, so by hand 0.4 + 0.7 * 0.1 = 0.47 ns
    auto pulse = entries("offgrid_pulse.toml");
    REQUIRE(pulse.size() == 1);
    CHECK(pulse[0].table.index_2.empty());
    CHECK(pulse[0].clock_ns == 1.2);
    CHECK(grid::interpolate(pulse[0].table, pulse[0].clock_ns, 0) == Approx(0.47).margin(1e-12));
    auto spot = run::read_spot(case_path("spot_offgrid.toml"));
    CHECK_THROWS_AS(run::spot_offgrid_entries(root, case_path("missing.lib"), spot.corner, spot.offgrid), Error);
}

TEST_CASE("the cells of a spot configuration are those of its points, then those of its off-grid entries, each once", "[spot]")
{
    auto spot = run::read_spot(case_path("spot_offgrid.toml"));
    CHECK(run::spot_cells(spot) == std::vector<std::string>{"sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__sdfxtp_2"});

    // the off-grid cell without a point after and before an off-grid entry of the point's cell
    run::SpotOffgrid clear{"sky130_fd_sc_hd__dfrtp_4", "RESET_B/CLK/removal_rising", {"rise_constraint"}, 0.05, 0.03, "here"};
    run::SpotOffgrid hold{"sky130_fd_sc_hd__dlxtp_1", "D/GATE/hold_falling", {"rise_constraint"}, 0.05, 0.05, "here"};
    spot.offgrid = {clear, hold, hold};
    CHECK(run::spot_cells(spot) == std::vector<std::string>{"sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"});
    spot.offgrid = {hold, clear};
    CHECK(run::spot_cells(spot) == std::vector<std::string>{"sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtp_1"});

    // a point of the off-grid cell keeps the order of the points
    spot.points.insert(spot.points.begin(), {"sky130_fd_sc_hd__dlxtp_1", "Q/D/combinational", "cell_rise",
                                             {{"input_net_transition", 0.1}, {"total_output_net_capacitance", 0.02}}, "here", ""});
    CHECK(run::spot_cells(spot) == std::vector<std::string>{"sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfrtp_4"});
    spot.offgrid.clear();
    CHECK(run::spot_cells(spot) == std::vector<std::string>{"sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dfrtp_4"});
}

// one delay fresh and aged, and one off-grid hold table, take about 80 s on one core
TEST_CASE("a spot configuration whose off-grid entry names a cell with no spot point runs on a clean tree",
          "[spot][offgrid][ngspice][kit]")
{
    std::string root = source_dir();
    auto work = scratch("spot-clean");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work / "lib");
    for (const char* folder : {"cells", "decks", "grids", "signoff", "lib/release"})
        std::filesystem::copy(std::filesystem::path(root) / folder, work / folder, std::filesystem::copy_options::recursive);
    RunConfig config = read_config(case_path("offgrid_only_cell.toml"));
    auto spot = run::read_spot(case_path("offgrid_only_cell.toml"));
    REQUIRE(spot.offgrid.size() == 1);
    const std::string cell = spot.offgrid[0].cell;
    for (const auto& point : spot.points)
        REQUIRE(point.cell != cell);

    // the source tree can be the current folder, so every case path is taken before the move
    std::string garbled_lib = case_path("garbled.lib");
    run::Paths paths;
    paths.root = work.string();
    InFolder in_work(work);

    // nothing is extracted or prepared before the run
    CHECK_THROWS_WITH(run::prepare_fresh_netlist(paths, spot.corner, cell), ContainsSubstring("no extracted netlist"));

    // a cell that neither the run configuration, the release library nor the kit holds fails before anything runs
    auto unknown = spot;
    unknown.offgrid[0].cell = "sky130_fd_sc_hd__nocell_1";
    CHECK_THROWS_WITH(run::run_spot(paths, config, unknown, true), ContainsSubstring("no sky130_fd_sc_hd__nocell_1 D/GATE/hold_falling"));
    CHECK_FALSE(std::filesystem::exists(work / "build" / "extracted"));

    // a missing errors file or a garbled release library still fails
    auto missing = spot;
    missing.errors = "lib/release/missing.toml";
    CHECK_THROWS_WITH(run::run_spot(paths, config, missing, true), ContainsSubstring("missing.toml"));
    auto garbled = spot;
    garbled.library = "lib/garbled";
    std::filesystem::create_directories(work / "lib" / "garbled");
    std::filesystem::copy_file(garbled_lib, work / "lib" / "garbled" / "tt_025C_1v80.lib");
    CHECK_THROWS_WITH(run::run_spot(paths, config, garbled, true), ContainsSubstring("lib/garbled/tt_025C_1v80.lib"));
    CHECK_FALSE(std::filesystem::exists(work / "build" / "extracted"));

    // the fresh decks alone, since the aged ones do not touch the off-grid cell and take a minute more
    REQUIRE_NOTHROW(run::run_spot(paths, config, spot, true));
    CHECK(std::filesystem::is_regular_file(paths.netlist(spot.corner, cell)));

    // the off-grid cell has no deck of the points
    CHECK(std::filesystem::is_regular_file(work / "build/spot/tt_025C_1v80/0mV/sky130_fd_sc_hd__dfrtp_4.json"));
    CHECK_FALSE(std::filesystem::exists(work / ("build/spot/tt_025C_1v80/0mV/" + cell + ".json")));
    std::ifstream report(paths.report("offgrid_spot." + spot.corner + ".json"));
    REQUIRE(report);
    auto checks = nlohmann::json::parse(report);
    REQUIRE(checks.size() == 1);
    CHECK(checks[0]["cell"] == cell);
    CHECK(checks[0]["passed"] == true);
}

// after a release that carried a cell, its spot points keep the fit error that the run that made it
// recorded, since build/ holds no direct run of it; a cell that the release ran takes its own
TEST_CASE("recording the spot errors keeps those of a cell that the release carried", "[spot]")
{
    auto root = scratch("spot-record-carried");
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "lib" / "release");
    std::filesystem::copy_file(case_path("errors.toml"), root / "lib" / "release" / "spot_errors.tt_025C_1v80.toml");
    run::Paths paths;
    paths.root = root.string();
    auto spot = run::read_spot(case_path("spot.toml"));
    auto config = read_config(source_dir() + "/config/ci.toml");

    run::DeckRecord record;
    record.run = "rivet-age run release.toml of 2026-12-23, 01:00 UTC";
    record.cells.push_back({"sky130_fd_sc_hd__dfrtp_4", "tt_025C_1v80", "rivet-age run release.toml of 2026-12-22, 20:00 UTC",
                            1.93, {{"0mV", 0, "0123456789abcdef"}}});
    write_text_file(paths.report("decks.toml"), run::deck_record_text(record));
    run::record_spot_errors(paths, config, spot);
    auto kept = run::read_spot_errors(paths.root + "/" + spot.errors, spot.points);
    CHECK(kept[0] == Approx(-0.3));

    // run by the release, the cell needs its own direct run, which this tree lacks
    record.cells[0].run = record.run;
    write_text_file(paths.report("decks.toml"), run::deck_record_text(record));
    CHECK_THROWS_WITH(run::record_spot_errors(paths, config, spot), ContainsSubstring("cannot open"));

    // a point that the release's own cell gained has no recorded error yet, and needs none to keep the
    // carried cell's; past it the record looks for the release's own library and direct run
    std::filesystem::copy_file(case_path("errors.toml"), root / "lib" / "release" / "spot_errors.tt_025C_1v80.toml",
                               std::filesystem::copy_options::overwrite_existing);
    record.cells[0].run = "rivet-age run release.toml of 2026-12-22, 20:00 UTC";
    record.cells.push_back({"sky130_fd_sc_hd__sdfxtp_2", "tt_025C_1v80", record.run, 4.5, {{"0mV", 0, "0123456789abcdef"}}});
    write_text_file(paths.report("decks.toml"), run::deck_record_text(record));
    auto added = spot;
    added.points.push_back(spot.points[0]);
    added.points.back().cell = "sky130_fd_sc_hd__sdfxtp_2";
    CHECK_THROWS_WITH(run::record_spot_errors(paths, config, added),
                      ContainsSubstring("cannot open") && !ContainsSubstring("no fit error"));
}
