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

const std::string edfxtp = "sky130_fd_sc_hd__edfxtp_1";
constexpr double vdd = 1.8;

std::string netlist() { return source_dir() + "/tests/fixtures/netlist/" + edfxtp + ".spice"; }

const Table& de_table(const CellTables& tables, const std::string& timing, const std::string& name)
{
    for (const auto& arc : tables.arcs)
        if (arc.key() == "DE/CLK/" + timing && arc.find(name))
            return *arc.find(name);
    fail("the tables have no DE/CLK/" + timing + " " + name);
}

// the project's search of both DE states of one point, fresh at tt
CellTables search_both(const std::filesystem::path& work, const std::string& first, const std::string& second)
{
    characterise::Request request;
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = edfxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = netlist();
    request.runs_folder = (work / "runs").string();
    request.kit_index = true;              // the kit's index, whatever grid file the cell has
    request.only = {first, second};
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports);
    REQUIRE(tables[0].searches.count(first) == 1);
    REQUIRE(tables[0].searches.count(second) == 1);
    return tables[0];
}

struct Sample {
    double off_ns = 0;
    double before = 0;                     // Q 1 ns before the timed DE edge, V
    double peak = 0;                       // Q's furthest point from its rail, edge to read + 2 ns
    double late = 0;                       // the same, read to the end of the window
};

// offsets from from_s in steps of spacing_s, in the deck written apart from the planner; Q is kept
// at iq, DE makes the edge that de_pwl gives at 5 ns, and the clock follows it by sgn * off
std::vector<Sample> sweep(const std::filesystem::path& work, const std::string& name, bool iq, int sgn,
                          const std::string& de_pwl, double clock_slew_ns, double de_slew_ns, double from_s,
                          double spacing_s, int count, double window_s)
{
    std::string root = source_dir();
    // 20-80% slew thresholds and a slew derate of 1 in the tt library
    characterise::Values values;
    values["models"] = characterise::models_block(root, "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25);
    values["netlist"] = netlist();
    values["iq"] = iq ? "{vdd}" : "0";
    values["not_iq"] = iq ? "0" : "{vdd}";
    values["clock_ramp"] = characterise::number(clock_slew_ns * 1e-9 / 0.6);
    values["de_ramp"] = characterise::number(de_slew_ns * 1e-9 / 0.6);
    values["sgn"] = std::to_string(sgn);
    values["de_pwl"] = de_pwl;
    values["from"] = characterise::number(from_s);
    values["spacing"] = characterise::number(spacing_s);
    values["count"] = std::to_string(count);
    values["window"] = characterise::number(window_s);
    values["peak"] = iq ? "min" : "max";
    values["step"] = characterise::number(characterise::step_cap);
    auto measured = run_hand_deck(root, "tests/cases/second_de/enable.sp", values, (work / name).string(), {},
                                  {"off", "before", "peak", "late"}, count);
    std::vector<Sample> out;
    for (int k = 0; k < count; ++k) {
        std::string index = std::to_string(k);
        out.push_back({measured["sweep.off." + index], measured["sweep.before." + index],
                       measured["sweep.peak." + index], measured["sweep.late." + index]});
    }
    return out;
}

// Q within 10% of VDD of the rail it keeps
bool on_rail(double level, bool iq) { return std::abs(level - (iq ? vdd : 0)) <= 0.1 * vdd; }

}

TEST_CASE("a second simulation of the edfxtp_1 DE hold at [1][1] agrees with the search within 1 ps",
          "[second_de][ngspice][kit]")
{
    auto work = scratch("second-de-hold");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);

    // DE rises after the clock, so it was low at the capture and Q must keep its value
    const std::string iq0 = "hold_rising_de_rise_constraint_1_1_iq0_d1";
    const std::string iq1 = "hold_rising_de_rise_constraint_1_1_iq1_d0";
    auto tables = search_both(work, iq0, iq1);
    double iq0_ns = tables.searches.at(iq0), iq1_ns = tables.searches.at(iq1);
    INFO("searched iq0_d1 " << iq0_ns << " ns, iq1_d0 " << iq1_ns << " ns");
    REQUIRE(std::isfinite(iq0_ns));
    REQUIRE(std::isfinite(iq1_ns));
    const Table& table = de_table(tables, "hold_rising", "rise_constraint");
    REQUIRE(table.values[1][1] == std::max(iq0_ns, iq1_ns));

    // the state with the larger value: DE falls at 1.7 ns, after the first capture, and rises at 5 ns
    bool iq = iq1_ns >= iq0_ns;
    double searched_ns = std::max(iq0_ns, iq1_ns);
    const int count = 25;
    const double spacing = 0.25e-12;
    double from = searched_ns * 1e-9 - 3e-12;
    auto samples = sweep(work, "hold", iq, -1, "0 {vdd} 1.69n {vdd} 1.71n 0 {5n-de_ramp/2} 0 {5n+de_ramp/2} {vdd}",
                         table.index_1[1], table.index_2[1], from, spacing, count, 2.05e-9);

    std::vector<double> offsets_ns;
    std::vector<bool> pass;
    std::string listing;
    for (const auto& sample : samples) {
        CHECK(on_rail(sample.before, iq));
        offsets_ns.push_back(sample.off_ns);
        pass.push_back(on_rail(sample.peak, iq));
        listing += "\n  off " + characterise::number(sample.off_ns) + " ns, Q's furthest " +
                   characterise::number(sample.peak) + " V, " + (pass.back() ? "pass" : "fail");
    }
    INFO("sweep of " << (iq ? "iq1_d0" : "iq0_d1") << ":" << listing);

    check_sweep_boundary(offsets_ns, pass, searched_ns, 0.001);
}

TEST_CASE("probe of design review row 13: at 10 ps slews no passing DE setup offset lets Q leave its rail late",
          "[second_de][ngspice][kit]")
{
    auto work = scratch("second-de-probe");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);

    // DE falls before the clock, so Q must keep its value
    const std::string iq0 = "setup_rising_de_fall_constraint_0_0_iq0_d1";
    const std::string iq1 = "setup_rising_de_fall_constraint_0_0_iq1_d0";
    auto tables = search_both(work, iq0, iq1);
    const Table& table = de_table(tables, "setup_rising", "fall_constraint");
    REQUIRE(table.index_1[0] == 0.01);
    REQUIRE(table.index_2[0] == 0.01);

    // the searched offset and 0.25 ps either side, each watched 10 ns past the read
    for (bool iq : {false, true}) {
        double searched_ns = tables.searches.at(iq ? iq1 : iq0);
        INFO((iq ? iq1 : iq0) << " searched " << searched_ns << " ns");
        REQUIRE(std::isfinite(searched_ns));
        auto samples = sweep(work, iq ? "probe_iq1" : "probe_iq0", iq, 1,
                             "0 {vdd} {5n-de_ramp/2} {vdd} {5n+de_ramp/2} 0", 0.01, 0.01,
                             searched_ns * 1e-9 - 0.25e-12, 0.25e-12, 3, 10e-9);
        for (const auto& sample : samples) {
            INFO("off " << sample.off_ns << " ns: before " << sample.before << " V, furthest to read + 2 ns "
                        << sample.peak << " V, furthest to read + 10 ns " << sample.late << " V");
            CHECK(on_rail(sample.before, iq));
            if (on_rail(sample.peak, iq))
                CHECK(on_rail(sample.late, iq));
        }
        // the probe decides something only where an offset passes. The searched offset failed in this
        // deck in both states in its first run (2026-12-20), and with the 20 ps step the one 0.25 ps
        // above it fails too at IQ=0, where this deck's boundary lies between 0 and 1 ps above the
        // search (test run of 2026-12-21): listed misses that are reported and do not fail the run
        CHECK_NOFAIL(on_rail(samples[2].peak, iq));
        CHECK_NOFAIL(on_rail(samples[1].peak, iq));
    }
}
