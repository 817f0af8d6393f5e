#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "core/error.hpp"
#include "spice/measures.hpp"
#include "spice/runner.hpp"
#include "scratch.hpp"
#include "sweep.hpp"
#include "source_dir.hpp"

using namespace rivet;
using rivet::test::source_dir;

namespace {

const std::string sdfxtp = "sky130_fd_sc_hd__sdfxtp_2";
constexpr double vdd = 1.8;

const Table& sce_setup_fall(const CellTables& tables)
{
    for (const auto& arc : tables.arcs)
        if (arc.key() == "SCE/CLK/setup_rising" && arc.find("fall_constraint"))
            return *arc.find("fall_constraint");
    fail("the tables have no SCE/CLK/setup_rising fall_constraint");
}

// a sample passes when Q holds the new value at the read and its clock-to-Q delay is pushed out
// by at most 10% over the relaxed one
bool passes(double level, double delay_ns, double want, double reference_ns)
{
    return std::abs(level - want) < 0.1 * vdd && delay_ns >= 0 && delay_ns <= 1.10 * reference_ns;
}

}

TEST_CASE("a second simulation of the sdfxtp_2 SCE setup at [1][1] agrees with the search within 1 ps",
          "[second_sce][ngspice][kit]")
{
    std::string root = source_dir();
    std::string netlist = root + "/tests/fixtures/netlist/" + sdfxtp + ".spice";
    auto work = scratch("second-sce");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);

    // the project's search of both side states
    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = sdfxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = netlist;
    request.runs_folder = (work / "runs").string();
    request.kit_index = true;              // [1][1] of the kit's index, whatever grid file the cell has
    const std::string d1_scd0 = "setup_rising_sce_fall_constraint_1_1_d1_scd0";
    const std::string d0_scd1 = "setup_rising_sce_fall_constraint_1_1_d0_scd1";
    request.only = {d1_scd0, d0_scd1};

    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports);
    REQUIRE(tables[0].searches.count(d1_scd0) == 1);
    REQUIRE(tables[0].searches.count(d0_scd1) == 1);
    double d1_ns = tables[0].searches.at(d1_scd0);
    double d0_ns = tables[0].searches.at(d0_scd1);
    INFO("searched d1_scd0 " << d1_ns << " ns, d0_scd1 " << d0_ns << " ns");
    REQUIRE(std::isfinite(d1_ns));
    REQUIRE(std::isfinite(d0_ns));
    const Table& table = sce_setup_fall(tables[0]);
    REQUIRE(table.values[1][1] == std::max(d1_ns, d0_ns));

    // the side state with the larger value; with SCE high Q first takes SCD, then D once SCE falls
    bool d_high = d1_ns >= d0_ns;
    double searched_ns = std::max(d1_ns, d0_ns);
    double want = d_high ? vdd : 0;

    // 20-80% slew thresholds and a slew derate of 1 in the tt library
    double clock_slew_ns = table.index_1[1];
    double sce_slew_ns = table.index_2[1];
    double clock_ramp = clock_slew_ns * 1e-9 / 0.6;
    double sce_ramp = sce_slew_ns * 1e-9 / 0.6;

    // 25 offsets from 3 ps below the value to 3 ps above it, and a relaxed one of 2 ns
    const int count = 25;
    const double spacing = 0.25e-12;
    double from = searched_ns * 1e-9 - 3e-12;
    double relaxed = 2e-9;

    // Q is first read 0.1 ns before the SCE ramp or the earliest capture ramp starts
    double before = 5e-9 + std::min(from, 0.0) - std::max(clock_ramp, sce_ramp) / 2 - 0.1e-9;
    REQUIRE(before > 2.5e-9 + clock_ramp / 2 + 0.5e-9);

    characterise::Values values;
    values["models"] = characterise::models_block(root, "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25);
    values["netlist"] = netlist;
    values["d"] = d_high ? "{vdd}" : "0";
    values["scd"] = d_high ? "0" : "{vdd}";
    values["clock_ramp"] = characterise::number(clock_ramp);
    values["sce_ramp"] = characterise::number(sce_ramp);
    values["relaxed"] = characterise::number(relaxed);
    values["from"] = characterise::number(from);
    values["spacing"] = characterise::number(spacing);
    values["count"] = std::to_string(count);
    values["want"] = characterise::number(want);
    values["before"] = characterise::number(before);
    values["step"] = characterise::number(characterise::step_cap);
    auto measured = run_hand_deck(root, "tests/cases/second_sce/setup.sp", values, (work / "hand").string(),
                                  {"relaxed.before", "relaxed.level", "relaxed.delay"},
                                  {"off", "before", "level", "delay"}, count);

    // the relaxed capture sets the reference delay, and Q started at the opposite value
    double reference_ns = measured["relaxed.delay"];
    INFO("relaxed level " << measured["relaxed.level"] << " V, delay " << reference_ns << " ns");
    CHECK(std::abs(measured["relaxed.before"] - (vdd - want)) < 0.1 * vdd);
    REQUIRE(passes(measured["relaxed.level"], reference_ns, want, reference_ns));
    REQUIRE(reference_ns > 0);

    std::vector<double> offsets_ns;
    std::vector<bool> pass;
    std::string listing;
    for (int k = 0; k < count; ++k) {
        std::string index = std::to_string(k);
        double off_ns = measured["sweep.off." + index];
        double level = measured["sweep.level." + index];
        double delay_ns = measured["sweep.delay." + index];
        CHECK(std::abs(measured["sweep.before." + index] - (vdd - want)) < 0.1 * vdd);
        offsets_ns.push_back(off_ns);
        pass.push_back(passes(level, delay_ns, want, reference_ns));
        listing += "\n  off " + characterise::number(off_ns) + " ns, Q " + characterise::number(level) + " V, delay " +
                   characterise::number(delay_ns) + " ns, " + (pass.back() ? "pass" : "fail");
    }
    INFO("sweep of " << (d_high ? "d1_scd0" : "d0_scd1") << ":" << listing);

    check_sweep_boundary(offsets_ns, pass, searched_ns, 0.001);
}
