#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "characterise/grid.hpp"
#include "core/error.hpp"
#include "run/spot.hpp"
#include "spice/measures.hpp"
#include "spice/runner.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"
#include "sweep.hpp"

using namespace rivet;
using rivet::test::source_dir;

namespace {

const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";
const std::string setup_arc = "D/CLK/setup_rising";
constexpr double vdd = 1.8;
const std::vector<double> kit_index{0.01, 0.5, 1.5};

bool on_kit(double value)
{
    return std::any_of(kit_index.begin(), kit_index.end(), [&](double kit) { return std::abs(kit - value) < 1e-9; });
}

// the committed setup rise table, and the added point at its first added clock slew and last added
// data slew
struct Added {
    Table table;
    std::size_t i = 0, j = 0;
};

Added added_point()
{
    Added out;
    out.table = run::library_table(source_dir() + "/lib/tt_025C_1v80.lib", dfxtp, setup_arc, "rise_constraint");
    std::size_t i = 0;
    while (i < out.table.index_1.size() && on_kit(out.table.index_1[i]))
        ++i;
    std::size_t j = out.table.index_2.size();
    while (j > 0 && on_kit(out.table.index_2[j - 1]))
        --j;
    REQUIRE(i < out.table.index_1.size());
    REQUIRE(j > 0);
    out.i = i;
    out.j = j - 1;
    return out;
}

// the kit's points of a refined table, as a 3 by 3 table
Table kit_points(const Table& table)
{
    Table out = table;
    out.index_1 = out.index_2 = kit_index;
    out.values.assign(3, std::vector<double>(3, 0));
    for (std::size_t i = 0; i < table.index_1.size(); ++i)
        for (std::size_t j = 0; j < table.index_2.size(); ++j)
            for (std::size_t a = 0; a < 3; ++a)
                for (std::size_t b = 0; b < 3; ++b)
                    if (std::abs(table.index_1[i] - kit_index[a]) < 1e-9 && std::abs(table.index_2[j] - kit_index[b]) < 1e-9)
                        out.values[a][b] = table.values[i][j];
    return out;
}

characterise::Request point_request(const std::string& runs, double clock_ns, double data_ns)
{
    characterise::Request request;
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = dfxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + dfxtp + ".spice";
    request.runs_folder = runs;
    request.indices[setup_arc] = {{clock_ns}, {data_ns}};
    request.only = {"setup_rising_d_rise_constraint_0_0"};
    return request;
}

}

TEST_CASE("an added point of the dfxtp_1 setup table agrees with a deck written apart within 0.5 ps",
          "[second_grid][ngspice][kit]")
{
    auto added = added_point();
    double clock_ns = added.table.index_1[added.i], data_ns = added.table.index_2[added.j];
    double written_ns = added.table.values[added.i][added.j];
    INFO("setup rise at clock " << clock_ns << " ns and data " << data_ns << " ns, written " << written_ns << " ns");

    auto work = scratch("second-grid");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);

    // 20-80% slew thresholds and a slew derate of 1 in the tt library
    double clock_ramp = clock_ns * 1e-9 / 0.6;
    double d_ramp = data_ns * 1e-9 / 0.6;
    double c1 = 0.1e-9 + clock_ramp;
    double c2 = c1 + clock_ramp + 1e-9;
    double t_data = c2 + clock_ramp / 2 + d_ramp / 2 + 1e-9;
    double before = t_data - d_ramp / 2 - 0.1e-9;

    // 25 offsets from 3 ps below the written value to 3 ps above it, and a relaxed one of 2 ns
    const int count = 25;
    const double spacing = 0.25e-12;
    double from = written_ns * 1e-9 - 3e-12;
    REQUIRE(t_data + from - clock_ramp / 2 > c2 + clock_ramp / 2);

    std::string root = source_dir();
    std::string netlist = root + "/tests/fixtures/netlist/" + dfxtp + ".spice";
    characterise::Values values;
    values["models"] = characterise::models_block(root, "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25);
    values["netlist"] = netlist;
    values["clock_ramp"] = characterise::number(clock_ramp);
    values["d_ramp"] = characterise::number(d_ramp);
    values["c1"] = characterise::number(c1);
    values["c2"] = characterise::number(c2);
    values["t_data"] = characterise::number(t_data);
    values["relaxed"] = characterise::number(2e-9);
    values["from"] = characterise::number(from);
    values["spacing"] = characterise::number(spacing);
    values["count"] = std::to_string(count);
    values["before"] = characterise::number(before);
    values["step"] = characterise::number(characterise::step_cap);
    auto measured = run_hand_deck(root, "tests/cases/second_grid/setup.sp", values, (work / "hand").string(),
                                  {"relaxed.before", "relaxed.level", "relaxed.delay"},
                                  {"off", "before", "level", "delay"}, count);

    double reference_ns = measured["relaxed.delay"];
    INFO("relaxed level " << measured["relaxed.level"] << " V, delay " << reference_ns << " ns");
    CHECK(measured["relaxed.before"] < 0.1 * vdd);
    REQUIRE(reference_ns > 0);

    std::vector<double> offsets_ns;
    std::vector<bool> pass;
    std::string listing;
    for (int k = 0; k < count; ++k) {
        std::string index = std::to_string(k);
        double level = measured["sweep.level." + index];
        double delay_ns = measured["sweep.delay." + index];
        CHECK(measured["sweep.before." + index] < 0.1 * vdd);
        offsets_ns.push_back(measured["sweep.off." + index]);
        pass.push_back(std::abs(level - vdd) < 0.1 * vdd && delay_ns >= 0 && delay_ns <= 1.10 * reference_ns);
        listing += "\n  off " + characterise::number(offsets_ns.back()) + " ns, Q " + characterise::number(level) +
                   " V, delay " + characterise::number(delay_ns) + " ns, " + (pass.back() ? "pass" : "fail");
    }
    INFO("sweep:" << listing);
    check_sweep_boundary(offsets_ns, pass, written_ns, 0.0005);
}

TEST_CASE("at an added point a search from the predicted bracket and one from the whole range agree",
          "[second_grid][ngspice][kit]")
{
    auto added = added_point();
    double clock_ns = added.table.index_1[added.i], data_ns = added.table.index_2[added.j];
    auto work = scratch("grid-bracket");
    std::filesystem::remove_all(work);

    // the whole relaxed range
    auto whole = point_request((work / "whole").string(), clock_ns, data_ns);
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({whole}, 1, reports);
    double whole_ns = tables[0].searches.at("setup_rising_d_rise_constraint_0_0");

    // from the kit's points, with the miss the grid run measured there
    double predicted_ns = grid::interpolate(kit_points(added.table), clock_ns, data_ns);
    double miss_ns = added.table.values[added.i][added.j] - predicted_ns;
    auto bracket = characterise::refined_bracket(predicted_ns * 1e-9, miss_ns * 1e-9);
    auto started = point_request((work / "started").string(), clock_ns, data_ns);
    characterise::SearchStart start;
    start.bracketed = true;
    start.lo_ns = bracket.lo * 1e9;
    start.hi_ns = bracket.hi * 1e9;
    started.starts["setup_rising_d_rise_constraint_0_0"] = start;
    std::vector<characterise::Report> started_reports;
    auto started_tables = characterise::characterise({started}, 1, started_reports);
    double started_ns = started_tables[0].searches.at("setup_rising_d_rise_constraint_0_0");

    INFO("clock " << clock_ns << " ns, data " << data_ns << " ns: whole range " << whole_ns << " ns in "
                  << reports[0].searches[0].transients << " transients, predicted " << predicted_ns
                  << " ns with a miss of " << miss_ns * 1e3 << " ps, bracketed " << started_ns << " ns in "
                  << started_reports[0].searches[0].transients << " transients");
    CHECK(std::abs(whole_ns - started_ns) <= 0.0005);
    CHECK(started_reports[0].searches[0].transients < reports[0].searches[0].transients);
    CHECK(std::abs(whole_ns - added.table.values[added.i][added.j]) <= 0.0005);
}
