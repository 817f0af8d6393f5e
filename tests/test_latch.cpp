#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <set>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "core/error.hpp"
#include "core/floor.hpp"
#include "spice/measures.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"
#include "sweep.hpp"
#include "toy_search.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::outputs;
using rivet::test::run_toys;
using rivet::test::source_dir;
using rivet::test::ToySearch;

namespace {

const std::string dlxtp = "sky130_fd_sc_hd__dlxtp_1";
constexpr double vdd = 1.8;

characterise::Request latch_request()
{
    characterise::Request request;
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = dlxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + dlxtp + ".spice";
    request.runs_folder = "unused";
    request.kit_index = true;
    return request;
}

characterise::PlannedSearch planned(const std::string& name)
{
    for (const auto& search : characterise::planned_searches(latch_request()))
        if (search.name == name)
            return search;
    FAIL("no planned search " << name);
    return {};
}

// the project's own run of the named points, on the kit's index
CellTables run_points(const std::filesystem::path& work, const std::set<std::string>& only)
{
    auto request = latch_request();
    request.runs_folder = (work / "runs").string();
    request.only = only;
    std::vector<characterise::Report> reports;
    return characterise::characterise({request}, 1, reports).front();
}

std::filesystem::path fresh_folder(const std::string& name)
{
    auto work = scratch(name);
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);
    return work;
}

characterise::Values hand_values()
{
    std::string root = source_dir();
    return {{"models", characterise::models_block(root, "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25)},
            {"netlist", root + "/tests/fixtures/netlist/" + dlxtp + ".spice"},
            {"step", characterise::number(characterise::step_cap)}};
}

// 20-80% slew thresholds and a slew derate of 1 in the tt library
double ramp_of(double slew_ns) { return slew_ns * 1e-9 / 0.6; }

// the value that the control block of one point gives a deck parameter
double deck_param(const std::string& deck, const std::string& point, const std::string& name)
{
    auto block = deck.find("* " + point + ":");
    REQUIRE(block != std::string::npos);
    std::string key = "alterparam " + name + " = ";
    auto found = deck.find(key, block);
    REQUIRE(found != std::string::npos);
    return std::strtod(deck.c_str() + found + key.size(), nullptr);
}

}

TEST_CASE("the latch plans hold on the closing edge by the rail rule and setup by the push-out rule", "[latch]")
{
    auto request = latch_request();
    std::string deck = characterise::deck_text(request);
    int holds = 0, setups = 0, pulses = 0;
    for (const auto& search : characterise::planned_searches(request)) {
        INFO(search.name);
        bool rises = search.name.find("_rise_constraint_") != std::string::npos;
        if (search.name.rfind("hold_falling_d_", 0) == 0) {
            // Q holds its old value, watched from the GATE fall until 2 ns past the read
            CHECK(search.rule == characterise::Rule::rail);
            CHECK(search.want == (rises ? 0.0 : vdd));
            CHECK(std::abs(search.edge - deck_param(deck, search.name, "c2")) < 1e-15);
            CHECK(deck_param(deck, search.name, "kc2") == 0);
            CHECK(deck_param(deck, search.name, "kd1") == -1);
            CHECK(search.edge < search.read);
            CHECK(std::abs(search.watch - search.read - characterise::rail_watch) < 1e-15);
            ++holds;
        } else if (search.name.rfind("setup_falling_d_", 0) == 0) {
            // the D to Q delay is timed from the D edge, and GATE falls off after it
            CHECK(search.rule == characterise::Rule::push_out);
            CHECK(search.want == (rises ? vdd : 0.0));
            CHECK(std::abs(search.edge - deck_param(deck, search.name, "d1")) < 1e-15);
            CHECK(deck_param(deck, search.name, "kc2") == -1);
            CHECK(search.watch == search.read);
            ++setups;
        } else if (search.name.rfind("min_pulse_width_gate_rise_constraint_", 0) == 0) {
            CHECK(search.rule == characterise::Rule::push_out);
            CHECK(deck_param(deck, search.name, "kc4") == 1);
            ++pulses;
        } else {
            FAIL("unexpected search " << search.name);
        }
    }
    CHECK(holds == 18);
    CHECK(setups == 18);
    CHECK(pulses == 6);

    CHECK(characterise::entry_points(request, "Q/D/combinational", "cell_rise", 2, 3) ==
          std::vector<std::string>{"transparent_2_3"});
    CHECK(characterise::entry_points(request, "Q/GATE/rising_edge", "cell_fall", 2, 3) ==
          std::vector<std::string>{"delay_2_3"});
}

TEST_CASE("a latch hold fails on Q leaving its held rail after GATE falls, read or not", "[latch][ngspice]")
{
    auto hold = planned("hold_falling_d_rise_constraint_0_0");
    double before_read = (hold.edge + hold.read) / 2;
    auto toy = [&](const std::string& name, double dip, double at) {
        ToySearch out{name};
        out.deck = "latch/closing_hold.sp";
        out.rule = characterise::Rule::rail;
        out.want = 0;
        out.edge = hold.edge;
        out.read = hold.read;
        out.params = {{"gate", hold.edge}, {"rest", 0}, {"dip", dip}, {"at", at}};
        return out;
    };
    auto results = run_toys({toy("latch_out", 0.101 * vdd, before_read), toy("latch_in", 0.099 * vdd, before_read),
                             toy("latch_late", 0.5 * vdd, hold.read + 1e-9)});

    // 10.1% of VDD between the GATE fall and the read fails below the boundary
    auto out = spice::read_measures(results[0].log, results[0].log_path, outputs("latch_out"));
    CHECK(out["latch_out"] >= 1.0);
    CHECK(out["latch_out"] <= 1.0 + 0.0005);

    // 9.9% passes everywhere, so the search runs into its tight end
    auto in = spice::read_measures(results[1].log, results[1].log_path, outputs("latch_in", false));
    CHECK(in["latch_in.error"] == 3);

    // an excursion after the read, inside the watch, fails too
    auto late = spice::read_measures(results[2].log, results[2].log_path, outputs("latch_late"));
    CHECK(late["latch_late"] >= 1.0);
    CHECK(late["latch_late"] <= 1.0 + 0.0005);
}

TEST_CASE("a latch setup fails on a D to Q push-out past 10% and on Q losing the new value", "[latch][ngspice]")
{
    auto setup = planned("setup_falling_d_rise_constraint_0_0");
    auto toy = [&](const std::string& name, double push, double lose) {
        ToySearch out{name};
        out.deck = "latch/closing_setup.sp";
        out.boundary = 0.5e-9;
        out.tight = 0.2e-9;
        out.relaxed = 1e-9;
        out.edge = setup.edge;
        out.read = setup.read;
        out.params = {{"edge", setup.edge}, {"push", push}, {"lose", lose}};
        return out;
    };
    REQUIRE(setup.edge + 1e-9 + 50e-12 < setup.read);
    auto results = run_toys({toy("setup_out", 0.101, 0), toy("setup_in", 0.099, 0), toy("setup_lost", 0, 1)});

    auto out = spice::read_measures(results[0].log, results[0].log_path, outputs("setup_out"));
    CHECK(out["setup_out"] >= 0.5);
    CHECK(out["setup_out"] <= 0.5 + 0.0005);
    CHECK(std::abs(out["setup_out.reference"] - 0.1) <= 0.0001);

    auto in = spice::read_measures(results[1].log, results[1].log_path, outputs("setup_in", false));
    CHECK(in["setup_in.error"] == 3);

    // Q took the new value in time, then lost it once GATE had fallen
    auto lost = spice::read_measures(results[2].log, results[2].log_path, outputs("setup_lost"));
    CHECK(lost["setup_lost"] >= 0.5);
    CHECK(lost["setup_lost"] <= 0.5 + 0.0005);
}

TEST_CASE("an aged latch setup is never below the fresh one, in either order", "[latch][floor]")
{
    auto tables = [](double rise, double fall) {
        Table rises{"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.01, 0.5}, {0.01, 0.5},
                    {{rise, 0.2}, {0.3, 0.4}}};
        Table falls{"fall_constraint", "related_pin_transition", "constrained_pin_transition", {0.01, 0.5}, {0.01, 0.5},
                    {{0.25, 0.35}, {fall, 0.45}}};
        Arc setup{"D", "GATE", "setup_falling", "", {rises, falls}};
        Arc hold{"D", "GATE", "hold_falling", "", {rises, falls}};
        return CellTables{dlxtp, "tt_025C_1v80", 0, "", {setup, hold}, {}, {}, {}};
    };

    auto aged = tables(0.190, 0.330);
    auto fresh = tables(0.200, 0.310);
    auto raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].arc == "D/GATE/setup_falling");
    CHECK(raised[0].table == "rise_constraint");
    CHECK(aged.arcs[0].tables[0].values[0][0] == 0.200);
    CHECK(aged.arcs[0].tables[1].values[1][0] == 0.330);

    aged = tables(0.200, 0.310);
    fresh = tables(0.190, 0.330);
    raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].table == "fall_constraint");
    CHECK(aged.arcs[0].tables[0].values[0][0] == 0.200);
    CHECK(aged.arcs[0].tables[1].values[1][0] == 0.330);

    // hold_falling is never floored
    CHECK(aged.arcs[1].tables[1].values[1][0] == 0.310);
}

TEST_CASE("a second simulation of the dlxtp_1 D to Q delay agrees with the table within 1 ps",
          "[latch][ngspice][kit]")
{
    auto work = fresh_folder("latch-transparent");
    auto tables = run_points(work, {"transparent_3_3"});
    const Table* rise = nullptr;
    for (const auto& arc : tables.arcs)
        if (arc.key() == "Q/D/combinational")
            rise = arc.find("cell_rise");
    REQUIRE(rise);
    double slew_ns = rise->index_1[3], load_pf = rise->index_2[3];
    double written_ns = rise->values[3][3];

    double ramp = ramp_of(slew_ns);
    double g1 = 0.1e-9 + ramp, t_d = g1 + ramp + 2e-9;
    auto values = hand_values();
    values["ramp"] = characterise::number(ramp);
    values["g1"] = characterise::number(g1);
    values["t_d"] = characterise::number(t_d);
    values["load"] = characterise::number(load_pf * 1e-12);
    values["stop"] = characterise::number(t_d + ramp + 3e-9);
    values["before"] = characterise::number(t_d - ramp / 2 - 0.1e-9);
    auto measured = run_hand_deck(source_dir(), "tests/cases/latch/transparent.sp", values, (work / "hand").string(),
                                  {"hand.before", "hand.delay"}, {}, 0);
    INFO("slew " << slew_ns << " ns, load " << load_pf << " pF, written " << written_ns << " ns, hand "
                 << measured["hand.delay"] << " ns");
    CHECK(measured["hand.before"] < 0.1 * vdd);
    CHECK(std::abs(measured["hand.delay"] - written_ns) <= 0.001);
}

// the fall at the heaviest load, which the release's sign-off found 5.3% fast while the transient let D
// fall before Q had reached its rail (design review row 60), against a deck in which D stands at 1
// for 20 ns with GATE open
TEST_CASE("a second simulation of the dlxtp_1 D to Q fall at the heaviest load agrees with the table within 1 ps",
          "[latch][ngspice][kit]")
{
    auto work = fresh_folder("latch-transparent-fall");
    auto tables = run_points(work, {"transparent_2_6"});
    const Table* fall = nullptr;
    for (const auto& arc : tables.arcs)
        if (arc.key() == "Q/D/combinational")
            fall = arc.find("cell_fall");
    REQUIRE(fall);
    double slew_ns = fall->index_1[2], load_pf = fall->index_2[6];
    double written_ns = fall->values[2][6];
    REQUIRE(load_pf > 0.16);

    double ramp = ramp_of(slew_ns);
    double g1 = 0.1e-9 + ramp, t_d = g1 + ramp + 20e-9;
    auto values = hand_values();
    values["ramp"] = characterise::number(ramp);
    values["g1"] = characterise::number(g1);
    values["t_d"] = characterise::number(t_d);
    values["load"] = characterise::number(load_pf * 1e-12);
    values["stop"] = characterise::number(t_d + ramp + 4e-9);
    values["before"] = characterise::number(t_d - ramp / 2 - 0.1e-9);
    auto measured = run_hand_deck(source_dir(), "tests/cases/latch/transparent_fall.sp", values, (work / "hand").string(),
                                  {"hand.before", "hand.delay"}, {}, 0);
    INFO("slew " << slew_ns << " ns, load " << load_pf << " pF, written " << written_ns << " ns, hand "
                 << measured["hand.delay"] << " ns");
    CHECK(measured["hand.before"] > 0.999 * vdd);
    CHECK(std::abs(measured["hand.delay"] - written_ns) <= 0.001);
}

TEST_CASE("a GATE pulse 0.5 ps narrower than the searched one fails the pulse criterion", "[latch][ngspice][kit]")
{
    auto work = fresh_folder("latch-pulse");
    auto tables = run_points(work, {"min_pulse_width_gate_rise_constraint_0_0_capture1"});
    double searched_ns = tables.searches.at("min_pulse_width_gate_rise_constraint_0_0_capture1");

    double ramp = ramp_of(0.01);
    double g1 = 0.1e-9 + ramp, g2 = g1 + ramp + 1e-9, t_d = g2 + ramp + 0.3e-9, g3 = t_d + ramp + 1e-9;
    double wide = ramp + 1e-9, read = g3 + wide + ramp / 2 + 1e-9;
    auto values = hand_values();
    values["ramp"] = characterise::number(ramp);
    values["g1"] = characterise::number(g1);
    values["g2"] = characterise::number(g2);
    values["g3"] = characterise::number(g3);
    values["t_d"] = characterise::number(t_d);
    values["wide"] = characterise::number(wide);
    values["from"] = characterise::number(searched_ns * 1e-9 - 0.5e-12);
    values["spacing"] = characterise::number(1e-12);
    values["count"] = "3";
    values["read"] = characterise::number(read);
    values["stop"] = characterise::number(read + 50e-12);
    values["before"] = characterise::number(g3 - ramp / 2);
    auto measured = run_hand_deck(source_dir(), "tests/cases/latch/pulse.sp", values, (work / "hand").string(), {},
                                  {"width", "before", "level", "delay"}, 3);

    double reference_ns = measured["sweep.delay.0"];
    INFO("searched " << searched_ns << " ns; wide pulse delay " << reference_ns << " ns; 0.5 ps narrower: level "
                     << measured["sweep.level.1"] << " V, delay " << measured["sweep.delay.1"]
                     << " ns; 0.5 ps wider: level " << measured["sweep.level.2"] << " V, delay "
                     << measured["sweep.delay.2"] << " ns");
    for (int k = 0; k < 3; ++k)
        CHECK(measured["sweep.before." + std::to_string(k)] < 0.1 * vdd);
    REQUIRE(reference_ns > 0);
    auto passes = [&](int k) {
        std::string index = std::to_string(k);
        return measured["sweep.level." + index] > 0.9 * vdd && measured["sweep.delay." + index] > 0 &&
               measured["sweep.delay." + index] <= 1.10 * reference_ns;
    };
    CHECK(passes(2));
    CHECK_FALSE(passes(1));

    // listed miss (signoff/pending, plan:check:latch-pulse-hold): at 10 ps the narrower pulse still
    // leaves Q holding the 1, and only its push-out fails
    CHECK_NOFAIL(measured["sweep.level.1"] < 0.9 * vdd);
}

TEST_CASE("a second simulation of the dlxtp_1 hold at the slowest slews agrees with the search within 1 ps",
          "[latch][ngspice][kit]")
{
    auto work = fresh_folder("latch-hold");
    auto tables = run_points(work, {"hold_falling_d_rise_constraint_2_2"});
    double searched_ns = tables.searches.at("hold_falling_d_rise_constraint_2_2");

    double gate_ramp = ramp_of(1.5), d_ramp = ramp_of(1.5);
    double settle = 0.5e-9 + 12e-9 / 1e-12 * 0.0005e-12;
    double relaxed = gate_ramp / 2 + d_ramp / 2 + 0.5e-9;
    double g1 = 0.1e-9 + gate_ramp;
    double g2 = g1 + gate_ramp / 2 + settle + d_ramp / 2 + std::abs(searched_ns) * 1e-9 + 1e-9;
    double watch = g2 + relaxed + d_ramp / 2 + settle + 0.2e-9 + characterise::rail_watch;
    const int count = 25;
    auto values = hand_values();
    values["gate_ramp"] = characterise::number(gate_ramp);
    values["d_ramp"] = characterise::number(d_ramp);
    values["g1"] = characterise::number(g1);
    values["g2"] = characterise::number(g2);
    values["relaxed"] = characterise::number(relaxed);
    values["from"] = characterise::number(searched_ns * 1e-9 - 3e-12);
    values["spacing"] = characterise::number(0.25e-12);
    values["count"] = std::to_string(count + 1);
    values["watch"] = characterise::number(watch);
    values["stop"] = characterise::number(watch + 50e-12);
    values["before"] = characterise::number(g2 - gate_ramp / 2);
    auto measured = run_hand_deck(source_dir(), "tests/cases/latch/hold.sp", values, (work / "hand").string(), {},
                                  {"off", "before", "peak"}, count + 1);

    // the relaxed offset holds Q low, and each swept offset passes while Q stays within 10% of VDD
    CHECK(measured["sweep.peak.0"] <= 0.1 * vdd);
    std::vector<double> offsets_ns;
    std::vector<bool> pass;
    for (int k = 1; k <= count; ++k) {
        std::string index = std::to_string(k);
        CHECK(measured["sweep.before." + index] < 0.1 * vdd);
        offsets_ns.push_back(measured["sweep.off." + index]);
        pass.push_back(measured["sweep.peak." + index] <= 0.1 * vdd);
    }
    check_sweep_boundary(offsets_ns, pass, searched_ns, 0.001);
}

// the planner refuses a constraint on the wrong edge for the cell's kind, and a D to Q arc that is
// not the positive_unate one of a latch; each case description stands under the name of a kit cell
// that has the table, so that the kit's index does not refuse it first
TEST_CASE("the planner refuses arcs that do not belong to the cell's kind", "[latch]")
{
    auto root = scratch("plan-refusals");
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "cells");
    std::filesystem::copy(source_dir() + "/decks", root / "decks");
    auto refused = [&](const std::string& case_name, const std::string& cell) {
        std::filesystem::copy_file(source_dir() + "/tests/cases/plan_refusals/" + case_name, root / "cells" / (cell + ".toml"),
                                   std::filesystem::copy_options::overwrite_existing);
        auto request = latch_request();
        request.root = root.string();
        request.cell = cell;
        request.netlist = source_dir() + "/tests/fixtures/netlist/" + cell + ".spice";
        return request;
    };
    CHECK_THROWS_WITH(characterise::deck_text(refused("latch_rising.toml", "sky130_fd_sc_hd__dfxtp_1")),
                      ContainsSubstring("D/CLK/setup_rising does not belong to a latch"));
    CHECK_THROWS_WITH(characterise::deck_text(refused("flip_flop_falling.toml", dlxtp)),
                      ContainsSubstring("D/GATE/setup_falling does not belong to a flip_flop"));
    CHECK_THROWS_WITH(characterise::deck_text(refused("latch_negative.toml", dlxtp)),
                      ContainsSubstring("Q/D/combinational is characterised only as the positive_unate D to Q of a latch"));
    std::filesystem::remove_all(root);
}
