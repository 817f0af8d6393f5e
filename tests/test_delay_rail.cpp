#include <cmath>
#include <filesystem>
#include <string>

#include <catch2/catch_test_macros.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "fixture_request.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"
#include "sweep.hpp"

using namespace rivet;
using rivet::test::source_dir;

// The CLK to Q fall at the fastest slew and the largest load, the entry that a start short of the rail
// moved most: the product's delay point against a deck written apart from the planner, in which Q has
// stood high for 18 ns before the timed edge. The hand deck also times the fall 3.6 ns after Q rose,
// the phase that the delay points had before they settled Q, to show that a fall timed from a level
// short of the rail lies well past the 0.5 ps that the comparison allows
TEST_CASE("the CLK to Q fall of dfxtp_1 at 0.01 ns and the largest load agrees within 0.5 ps with a hand deck "
          "that starts Q from its rail",
          "[delay][ngspice][kit]")
{
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    constexpr double vdd = 1.8;
    auto request = rivet::test::fixture_request(cell);
    request.delays_only = true;
    request.only = {"delay_0_6"};

    auto planned = characterise::planned_tables(request);
    const Table* fall = nullptr;
    for (const auto& arc : planned.arcs)
        if (arc.key() == "Q/CLK/rising_edge")
            fall = arc.find("cell_fall");
    REQUIRE(fall);
    double slew_ns = fall->index_1.front(), load_pf = fall->index_2.back();
    REQUIRE(slew_ns == 0.01);
    REQUIRE(std::abs(load_pf - 0.162058) < 1e-9);

    auto work = scratch("delay-rail");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);
    request.runs_folder = (work / "runs").string();
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports).front();
    const Table* written = nullptr;
    for (const auto& arc : tables.arcs)
        if (arc.key() == "Q/CLK/rising_edge")
            written = arc.find("cell_fall");
    REQUIRE(written);
    double product_ns = written->values[0][6];

    // 20% to 80% slew thresholds and a slew derate of 1 in the kit's tt library
    double ramp = slew_ns * 1e-9 / 0.6;
    double c1 = 0.2e-9, c2_rail = c1 + 18e-9, c2_short = c1 + 3.6e-9;
    characterise::Values values = {
        {"models", characterise::models_block(source_dir(), "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25)},
        {"netlist", request.netlist},
        {"step", characterise::number(20e-12)},
        {"ramp", characterise::number(ramp)},
        {"c1", characterise::number(c1)},
        {"load", characterise::number(load_pf * 1e-12)},
        {"c2_rail", characterise::number(c2_rail)},
        {"start_rail", characterise::number(c2_rail - ramp / 2)},
        {"stop_rail", characterise::number(c2_rail + 3e-9)},
        {"c2_short", characterise::number(c2_short)},
        {"start_short", characterise::number(c2_short - ramp / 2)},
        {"stop_short", characterise::number(c2_short + 3e-9)}};
    auto hand = run_hand_deck(source_dir(), "tests/cases/delay/rail_start.sp", values, (work / "hand").string(),
                              {"hand.rail_start", "hand.rail_fall", "hand.short_start", "hand.short_fall"}, {}, 0);

    INFO("product " << product_ns << " ns; hand from the rail " << hand["hand.rail_fall"] << " ns with Q at "
                    << hand["hand.rail_start"] << " V; hand 3.6 ns after Q rose " << hand["hand.short_fall"]
                    << " ns with Q at " << hand["hand.short_start"] << " V");
    CHECK(hand["hand.rail_start"] >= (1 - 0.001) * vdd);
    CHECK(std::abs(product_ns - hand["hand.rail_fall"]) <= 0.0005);
    // the old phase: Q more than 1% short of its rail, and its fall more than 0.5 ps off the rail start
    CHECK(hand["hand.short_start"] < (1 - 0.01) * vdd);
    CHECK(std::abs(hand["hand.short_fall"] - hand["hand.rail_fall"]) > 0.0005);
}
