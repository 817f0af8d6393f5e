#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "spice/measures.hpp"
#include "scratch.hpp"
#include "search_block.hpp"
#include "source_dir.hpp"
#include "sweep.hpp"

using namespace rivet;
using rivet::test::search_block;
using rivet::test::source_dir;

namespace {

const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";
constexpr double vdd = 1.8;

characterise::Request flop_request()
{
    characterise::Request request;
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = dfxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + dfxtp + ".spice";
    request.runs_folder = "unused";
    request.kit_index = true;
    request.start_file = false;
    return request;
}

const Table* planned_table(const CellTables& tables, const std::string& arc_key, const std::string& name)
{
    for (const auto& arc : tables.arcs)
        if (arc.key() == arc_key)
            return arc.find(name);
    return nullptr;
}

double number_after(const std::string& text, const std::string& key)
{
    auto found = text.find(key);
    REQUIRE(found != std::string::npos);
    return std::strtod(text.c_str() + found + key.size(), nullptr);
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}

TEST_CASE("a dfxtp_1 setup that shares its reference delay agrees within 0.05 ps with a deck that times its own",
          "[search][ngspice][kit]")
{
    const std::string first = "setup_rising_d_rise_constraint_1_0";
    const std::string second = "setup_rising_d_rise_constraint_1_2";
    auto request = flop_request();
    auto names = characterise::search_names(request);
    auto first_at = std::find(names.begin(), names.end(), first);
    auto second_at = std::find(names.begin(), names.end(), second);
    REQUIRE(first_at != names.end());
    REQUIRE(second_at != names.end());
    REQUIRE(first_at < second_at);

    auto planned = characterise::planned_tables(request);
    const Table* setup = planned_table(planned, "D/CLK/setup_rising", "rise_constraint");
    const Table* delay = planned_table(planned, "Q/CLK/rising_edge", "cell_rise");
    REQUIRE(setup);
    REQUIRE(delay);
    double clock_slew_ns = setup->index_1[1], data_slew_ns = setup->index_2[2];
    double load_pf = delay->index_2.front();

    // 20-80% slew thresholds and a slew derate of 1 in the tt library
    double clock_ramp = clock_slew_ns * 1e-9 / 0.6, data_ramp = data_slew_ns * 1e-9 / 0.6;
    double tight = -(clock_ramp / 2 + data_ramp / 2 + 0.5e-9);
    double relaxed = clock_ramp / 2 + data_ramp / 2 + 1e-9;

    // the first search times the reference at its relaxed end, and the second takes it
    request.only = {first, second};
    request.parts = 1;
    std::string deck = characterise::deck_text(request);
    std::string timing = search_block(deck, first), sharing = search_block(deck, second);
    CHECK(timing.find("reference r_shared_0\n") != std::string::npos);
    CHECK(sharing.find("reference r_shared_0\n") != std::string::npos);
    CHECK(timing.find("if 1 = 1\n  let r_shared_0 = 0\n") != std::string::npos);
    CHECK(sharing.find("if 0 = 1\n  let r_shared_0 = 0\n") != std::string::npos);
    CHECK(std::abs(number_after(sharing, "alterparam cl = ") - load_pf * 1e-12) < 1e-20);
    CHECK(std::abs(number_after(sharing, "least passing off in [") - tight) < 1e-15);
    CHECK(std::abs(number_after(sharing, "least passing off in [" + characterise::number(tight) + ", ") - relaxed) <
          1e-15);

    auto work = scratch("search-own-reference");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);
    request.runs_folder = (work / "runs").string();
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports).front();
    double first_ns = tables.searches.at(first), second_ns = tables.searches.at(second);
    const auto& report = reports.front();
    std::string log_path = std::filesystem::path(report.deck).replace_extension(".log").string();
    auto references = spice::read_measures(read_text(log_path), log_path, {first + ".reference", second + ".reference"});
    int first_transients = 0, second_transients = 0;
    for (const auto& search : report.searches) {
        if (search.name == first)
            first_transients = search.transients;
        if (search.name == second)
            second_transients = search.transients;
    }

    double c1 = 0.1e-9 + clock_ramp, c2 = c1 + clock_ramp + 1e-9;
    double t_d = c2 + clock_ramp + data_ramp / 2 + 1.5e-9;
    characterise::Values values = {
        {"models", characterise::models_block(source_dir(), "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25)},
        {"netlist", source_dir() + "/tests/fixtures/netlist/" + dfxtp + ".spice"},
        {"step", characterise::number(20e-12)},
        {"clock_ramp", characterise::number(clock_ramp)},
        {"data_ramp", characterise::number(data_ramp)},
        {"c1", characterise::number(c1)},
        {"c2", characterise::number(c2)},
        {"t_d", characterise::number(t_d)},
        {"load", characterise::number(load_pf * 1e-12)},
        {"tight", characterise::number(tight)},
        {"relaxed", characterise::number(relaxed)},
        {"read_after", characterise::number(clock_ramp / 2 + 1e-9)}};
    auto start = std::chrono::steady_clock::now();
    auto hand = run_hand_deck(source_dir(), "tests/cases/search/own_reference.sp", values, (work / "hand").string(),
                              {"hand.value", "hand.reference", "hand.before", "hand.transients", "hand.error"}, {}, 0);
    double hand_seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    INFO(first << " " << first_ns << " ns in " << first_transients << " transients, reference "
               << references[first + ".reference"] << " ns");
    INFO(second << " " << second_ns << " ns in " << second_transients << " transients, shared reference "
                << references[second + ".reference"] << " ns");
    INFO("hand " << hand["hand.value"] << " ns in " << hand["hand.transients"] << " transients, own reference "
                 << hand["hand.reference"] << " ns, Q " << hand["hand.before"] << " V before the capture");
    INFO("ngspice " << report.seconds << " s for the product's deck, " << hand_seconds << " s for the hand deck");
    CHECK(references[second + ".reference"] == references[first + ".reference"]);
    REQUIRE(hand["hand.error"] == 0);
    CHECK(hand["hand.before"] < 0.01 * vdd);
    CHECK(std::abs(hand["hand.value"] - second_ns) <= 0.00005);
}
