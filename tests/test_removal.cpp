#include <algorithm>
#include <cmath>
#include <filesystem>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "fixture_request.hpp"
#include "run/spot.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"
#include "sweep.hpp"

using namespace rivet;
using rivet::test::source_dir;

namespace {

constexpr double vdd = 1.8;

// the removal waveform of the planner at one point, worked out here: 20-80% slew thresholds and a
// slew derate of 1, 0.5 fF on Q, and RESET_B falling either 6 ps before the clock's falling 50% point
// or once the clock has been low for 0.2 ns
struct Removal {
    double clock_ramp, reset_ramp, aux, c1, c2, fall, release, settle;

    Removal(double clock_slew_ns, double reset_slew_ns, bool after_clock)
    {
        clock_ramp = clock_slew_ns * 1e-9 / 0.6;
        reset_ramp = reset_slew_ns * 1e-9 / 0.6;
        aux = std::min(clock_ramp, reset_ramp);
        settle = 0.5e-9 + 12e-9 / 1e-12 * 0.0005e-12;
        c1 = 0.1e-9 + aux;
        c2 = c1 + aux + settle;
        fall = after_clock ? c2 + aux + 0.2e-9 : c1 + aux + 0.5e-9;
        double relaxed = clock_ramp / 2 + reset_ramp / 2 + 0.5e-9;
        double earliest = std::max(c2 + aux / 2 + 0.2e-9, fall + aux / 2 + 1e-9) + clock_ramp / 2;
        release = std::max(earliest + relaxed, fall + aux / 2 + reset_ramp / 2 + 0.2e-9);
    }
};

struct Offset {
    double off_ps, before, cleared, peak;
    bool passes() const { return peak <= 0.1 * vdd; }
};

// each offset of the capture before the RESET_B release, in one deck
std::vector<Offset> run_removal(const std::string& folder, const Removal& wave, const std::vector<double>& offsets_ps)
{
    std::string root = source_dir();
    characterise::Values values;
    values["models"] = characterise::models_block(root, "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25);
    values["netlist"] = root + "/tests/fixtures/netlist/sky130_fd_sc_hd__dfrtp_4.spice";
    values["aux"] = characterise::number(wave.aux);
    values["clock_ramp"] = characterise::number(wave.clock_ramp);
    values["reset_ramp"] = characterise::number(wave.reset_ramp);
    values["c1"] = characterise::number(wave.c1);
    values["c2"] = characterise::number(wave.c2);
    values["fall"] = characterise::number(wave.fall);
    values["release"] = characterise::number(wave.release);
    values["watch"] = characterise::number(wave.release + wave.clock_ramp / 2 + wave.settle + 0.2e-9 + 2e-9);
    values["before"] = characterise::number(wave.fall - wave.aux / 2 - 10e-12);
    values["cleared"] = characterise::number(wave.fall + 0.8e-9);
    std::string list;
    for (double off : offsets_ps)
        list += (list.empty() ? "" : " ") + characterise::number(off * 1e-12);
    values["offsets"] = list;
    values["count"] = std::to_string(offsets_ps.size());

    auto measured = run_hand_deck(root, "tests/cases/removal/history.sp", values, folder, {},
                                  {"off", "before", "cleared", "peak"}, static_cast<int>(offsets_ps.size()));
    std::vector<Offset> out;
    for (std::size_t k = 0; k < offsets_ps.size(); ++k) {
        std::string index = std::to_string(k);
        out.push_back({measured["sweep.off." + index], measured["sweep.before." + index],
                       measured["sweep.cleared." + index], measured["sweep.peak." + index]});
        INFO("offset " << out.back().off_ps << " ps");
        CHECK(std::abs(out.back().off_ps - offsets_ps[k]) < 1e-3);
        CHECK(out.back().before >= 0.9 * vdd);
        CHECK(out.back().cleared <= 0.1 * vdd);
    }
    return out;
}

double release_removal_ps(double clock_slew_ns, double reset_slew_ns)
{
    run::SpotPoint point;
    point.cell = "sky130_fd_sc_hd__dfrtp_4";
    point.arc = "RESET_B/CLK/removal_rising";
    point.table = "rise_constraint";
    point.at = {{"constrained_pin_transition", reset_slew_ns}, {"related_pin_transition", clock_slew_ns}};
    point.where = "tests/test_removal.cpp";
    return run::library_value(source_dir() + "/lib/release/tt_025C_1v80.lib", point);
}

}

// The fresh removal of lib/release at a 0.01 ns clock and a 1.5 ns RESET_B, in a deck written apart
// from the planner. In either reset history the capture 4 ps after the library's value must leave Q
// cleared, so that the library is nowhere more than 4 ps optimistic, and with RESET_B falling after
// the clock, the later history here, the capture 4 ps before it must set Q. With RESET_B falling as
// the clock falls, the earlier history, the library's value itself passes
TEST_CASE("the removal of dfrtp_4 at a 0.01 ns clock and a 1.5 ns RESET_B lies within 4 ps of lib/release, and "
          "above neither reset history by more",
          "[removal][ngspice][kit]")
{
    auto work = scratch("removal-history");
    std::filesystem::remove_all(work);
    double library_ps = release_removal_ps(0.01, 1.5);
    INFO("lib/release " << library_ps << " ps");

    auto with_clock = run_removal((work / "with_clock").string(), Removal(0.01, 1.5, false),
                                  {library_ps, library_ps + 4});
    REQUIRE(with_clock.size() == 2);
    INFO("reset falling with the clock: peak " << with_clock[0].peak << " V at the library's value, "
                                               << with_clock[1].peak << " V 4 ps above");
    CHECK(with_clock[0].passes());
    CHECK(with_clock[1].passes());

    auto after_clock = run_removal((work / "after_clock").string(), Removal(0.01, 1.5, true),
                                   {library_ps - 4, library_ps + 4});
    REQUIRE(after_clock.size() == 2);
    INFO("reset falling after the clock: peak " << after_clock[0].peak << " V 4 ps below, " << after_clock[1].peak
                                                << " V 4 ps above");
    CHECK_FALSE(after_clock[0].passes());
    CHECK(after_clock[1].passes());
    std::filesystem::remove_all(work);
}

// the planner's two removal searches at the kit's point of a 0.01 ns clock and a 1.5 ns RESET_B
// against the hand deck swept in 0.25 ps steps from 3 ps below each, and the table entry the larger
TEST_CASE("each reset history's removal search of dfrtp_4 agrees with the hand deck within 1 ps, and the table "
          "holds the larger",
          "[removal][ngspice][kit]")
{
    auto work = scratch("removal-searches");
    std::filesystem::remove_all(work);
    auto request = rivet::test::fixture_request("sky130_fd_sc_hd__dfrtp_4");
    request.runs_folder = (work / "runs").string();

    auto planned = characterise::planned_tables(request);
    const Table* table = nullptr;
    for (const auto& arc : planned.arcs)
        if (arc.key() == "RESET_B/CLK/removal_rising")
            table = arc.find("rise_constraint");
    REQUIRE(table);
    REQUIRE(table->index_1.front() == 0.01);
    REQUIRE(table->index_2.back() == 1.5);
    std::size_t j = table->index_2.size() - 1;
    auto names = characterise::entry_points(request, "RESET_B/CLK/removal_rising", "rise_constraint", 0, j);
    std::string with_clock = "removal_rising_reset_b_rise_constraint_0_" + std::to_string(j);
    REQUIRE(names == std::vector<std::string>{with_clock, with_clock + "_after_clock"});

    request.only = {names.begin(), names.end()};
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 2, reports);
    double entry_ns = 0;
    for (const auto& arc : tables[0].arcs)
        if (arc.key() == "RESET_B/CLK/removal_rising")
            entry_ns = arc.find("rise_constraint")->values[0][j];

    std::vector<double> searched_ns;
    for (bool after_clock : {false, true}) {
        double search_ns = tables[0].searches.at(names[after_clock ? 1 : 0]);
        searched_ns.push_back(search_ns);
        std::vector<double> offsets_ps;
        for (int k = 0; k <= 24; ++k)
            offsets_ps.push_back(search_ns * 1e3 - 3 + 0.25 * k);
        auto swept = run_removal((work / (after_clock ? "after_clock" : "with_clock")).string(),
                                 Removal(0.01, 1.5, after_clock), offsets_ps);
        std::vector<double> offsets_ns;
        std::vector<bool> pass;
        for (const auto& offset : swept) {
            offsets_ns.push_back(offset.off_ps * 1e-3);
            pass.push_back(offset.passes());
        }
        INFO((after_clock ? "RESET_B falling after the clock" : "RESET_B falling with the clock") << ", searched "
                                                                                                  << search_ns << " ns");
        check_sweep_boundary(offsets_ns, pass, search_ns, 0.001);
    }
    INFO("with the clock " << searched_ns[0] << " ns, after it " << searched_ns[1] << " ns, entry " << entry_ns << " ns");
    CHECK(searched_ns[1] > searched_ns[0] + 0.003);
    CHECK(entry_ns == std::max(searched_ns[0], searched_ns[1]));
    std::filesystem::remove_all(work);
}
