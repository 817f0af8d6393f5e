#include <cmath>
#include <filesystem>
#include <map>
#include <set>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "core/cell.hpp"
#include "core/error.hpp"
#include "core/floor.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

const std::string edfxtp = "sky130_fd_sc_hd__edfxtp_1";

std::string enable_case(const std::string& name) { return source_dir() + "/tests/cases/enable/" + name; }

characterise::Request edfxtp_request(const std::string& root, const std::set<std::string>& only)
{
    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = edfxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + edfxtp + ".spice";
    request.runs_folder = scratch("enable-runs").string();
    request.kit_index = true;              // the method at the kit's points, whatever grid file the cell has
    request.only = only;
    return request;
}

// a project root whose only cell description is the case, beside the project's decks
std::string case_root(const std::string& file)
{
    auto root = scratch("enable-" + file);
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "cells");
    std::filesystem::copy_file(enable_case(file), root / "cells" / (edfxtp + ".toml"));
    std::filesystem::create_directory_symlink(source_dir() + "/decks", root / "decks");
    return root.string();
}

std::map<std::string, characterise::PlannedSearch> planned(const characterise::Request& request)
{
    std::map<std::string, characterise::PlannedSearch> out;
    for (const auto& search : characterise::planned_searches(request))
        out[search.name] = search;
    return out;
}

}

TEST_CASE("the edfxtp_1 description sets IQ only in the DE states", "[enable]")
{
    auto cell = read_cell(source_dir() + "/cells/" + edfxtp + ".toml");
    CHECK(cell.data_pins() == std::vector<std::string>{"D", "DE"});
    CHECK(cell.ff.next_state == "(D&DE) | (IQ&!DE)");
    for (const auto& arc : cell.arcs) {
        INFO(arc.pin << " " << arc.timing_type);
        if (arc.pin == "DE") {
            REQUIRE(arc.side_states.size() == 2);
            CHECK(arc.side_states[0].levels ==
                  std::vector<std::pair<std::string, SideLevel>>{{"IQ", SideLevel::low}, {"D", SideLevel::high}});
            CHECK(arc.side_states[1].levels ==
                  std::vector<std::pair<std::string, SideLevel>>{{"IQ", SideLevel::high}, {"D", SideLevel::low}});
        } else {
            REQUIRE(arc.side_states.size() == 1);
            for (const auto& [pin, level] : arc.side_states[0].levels)
                CHECK(pin != "IQ");
        }
    }
    CHECK(cell.stress_probability == std::map<std::string, double>{{"D", 0.5}, {"DE", 0.5}});
}

TEST_CASE("the reader refuses IQ in a delay state, set opposite, or named twice", "[enable]")
{
    std::map<std::string, std::string> says = {
        {"state_in_delay.toml", "the state IQ can be set only in a setup or hold state"},
        {"state_opposite.toml", "the state IQ must be 0 or 1"},
        {"state_twice.toml", "IQ is named twice"},
    };
    for (const auto& [file, message] : says) {
        INFO(file);
        CHECK_THROWS_WITH(read_cell(enable_case(file)), ContainsSubstring(message) && ContainsSubstring(file));
    }
}

TEST_CASE("the deck planner refuses a DE state with D equal to Q, or with Q unset", "[enable]")
{
    CHECK_THROWS_WITH(characterise::search_names(edfxtp_request(case_root("same_as_q.toml"), {})),
                      ContainsSubstring("side state 'IQ=1, D=1' of DE/CLK/setup_rising rise_constraint") &&
                          ContainsSubstring("does not move the captured value"));
    CHECK_THROWS_WITH(characterise::search_names(edfxtp_request(case_root("unset_state.toml"), {})),
                      ContainsSubstring("side state 'D=1' leaves IQ unset") &&
                          ContainsSubstring("depends on it there"));
}

TEST_CASE("DE setup fall and DE hold rise keep Q at its rail until 2 ns past the read", "[enable]")
{
    auto plan = planned(edfxtp_request(source_dir(), {}));
    // D: 2 arcs x 2 tables x 9; DE: 2 arcs x 2 tables x 9 x 2 states; pulse: 2 tables x 3 x 2 captures
    CHECK(plan.size() == 36 + 72 + 12);

    struct Expect {
        std::string name;
        characterise::Rule rule;
        double want;                       // V
        std::map<std::string, double> preset;
    };
    // the first capture sets IQ: the pins that stand elsewhere at it are preset, the fewest moved
    const std::vector<Expect> expected = {
        // DE rises before the clock, D is taken: Q leaves IQ, push-out; DE and D preset to take IQ
        {"setup_rising_de_rise_constraint_1_1_iq0_d1", characterise::Rule::push_out, 1.8, {{"D", 0}, {"DE", 1.8}}},
        {"setup_rising_de_rise_constraint_1_1_iq1_d0", characterise::Rule::push_out, 0, {{"D", 1.8}, {"DE", 1.8}}},
        // DE falls before the clock, Q is kept: rail; DE is already high, only D is preset
        {"setup_rising_de_fall_constraint_1_1_iq0_d1", characterise::Rule::rail, 0, {{"D", 0}}},
        {"setup_rising_de_fall_constraint_1_1_iq1_d0", characterise::Rule::rail, 1.8, {{"D", 1.8}}},
        // DE rises after the clock, so it was low at the capture and Q is kept: rail
        {"hold_rising_de_rise_constraint_2_0_iq0_d1", characterise::Rule::rail, 0, {{"D", 0}}},
        {"hold_rising_de_rise_constraint_2_0_iq1_d0", characterise::Rule::rail, 1.8, {{"D", 1.8}}},
        // DE falls after the clock, so it was high at the capture and D is taken: push-out
        {"hold_rising_de_fall_constraint_0_2_iq0_d1", characterise::Rule::push_out, 1.8, {{"D", 0}, {"DE", 1.8}}},
        {"hold_rising_de_fall_constraint_0_2_iq1_d0", characterise::Rule::push_out, 0, {{"D", 1.8}, {"DE", 1.8}}},
    };
    for (const auto& expect : expected) {
        INFO(expect.name);
        REQUIRE(plan.count(expect.name));
        const auto& search = plan.at(expect.name);
        CHECK(search.rule == expect.rule);
        CHECK(search.want == expect.want);
        CHECK(search.preset == expect.preset);
        double watch = expect.rule == characterise::Rule::rail ? 2e-9 : 0;
        CHECK(std::abs(search.watch - search.read - watch) < 1e-15);
    }

    // D moves with DE high, as in dfxtp_1: no preset, and the push-out rule
    for (const char* name : {"setup_rising_d_rise_constraint_1_1", "hold_rising_d_fall_constraint_1_1",
                             "min_pulse_width_clk_rise_constraint_1_0_capture1"}) {
        INFO(name);
        REQUIRE(plan.count(name));
        CHECK(plan.at(name).rule == characterise::Rule::push_out);
        CHECK(plan.at(name).preset.empty());
    }
    std::size_t rails = 0;
    for (const auto& [name, search] : plan)
        rails += search.rule == characterise::Rule::rail;
    CHECK(rails == 36);
}

TEST_CASE("a DE table holds the worse of its two states, in either order", "[enable]")
{
    for (const char* table_name : {"rise_constraint", "fall_constraint"}) {
        for (const char* timing : {"setup_rising", "hold_rising"}) {
            std::string stem = std::string(timing) + "_de_" + table_name + "_2_1_";
            std::string first = stem + "iq0_d1", second = stem + "iq1_d0";
            auto request = edfxtp_request(source_dir(), {first, second});
            for (auto [a, b] : {std::pair{0.31, -0.12}, std::pair{-0.12, 0.31}}) {
                INFO(first << " " << a << ", " << second << " " << b);
                std::map<std::string, double> values;
                for (const auto& name : characterise::expected_measures(request))
                    values[name] = 0;
                values[first] = a;
                values[second] = b;
                characterise::Report report;
                auto tables = characterise::tables_from_measures(request, values, report);
                bool found = false;
                for (const auto& arc : tables.arcs)
                    if (arc.key() == std::string("DE/CLK/") + timing)
                        for (const auto& table : arc.tables)
                            if (table.name == table_name) {
                                CHECK(table.values[2][1] == 0.31);
                                found = true;
                            }
                CHECK(found);
            }
        }
    }
}

namespace {

CellTables de_setup_tables(double rise, double fall)
{
    Table rises{"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.01, 0.5}, {0.01, 0.5},
                {{rise, 0.2}, {0.3, 0.4}}};
    Table falls{"fall_constraint", "related_pin_transition", "constrained_pin_transition", {0.01, 0.5}, {0.01, 0.5},
                {{0.25, 0.35}, {fall, 0.45}}};
    Arc setup{"DE", "CLK", "setup_rising", "", {rises, falls}};
    Arc hold{"DE", "CLK", "hold_rising", "", {rises, falls}};
    return {edfxtp, "tt_025C_1v80", 0, "", {setup, hold}, {}, {}, {}};
}

}

TEST_CASE("an aged DE setup is never below the fresh one, in either order", "[enable][floor]")
{
    // aged below fresh in the rise table (push-out rule), above it in the fall table (rail rule)
    auto aged = de_setup_tables(0.110, 0.330);
    auto fresh = de_setup_tables(0.120, 0.310);
    auto raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].arc == "DE/CLK/setup_rising");
    CHECK(raised[0].table == "rise_constraint");
    CHECK(aged.arcs[0].tables[0].values[0][0] == 0.120);
    CHECK(aged.arcs[0].tables[1].values[1][0] == 0.330);

    // the other order: the fall table is raised and the rise table kept
    aged = de_setup_tables(0.120, 0.310);
    fresh = de_setup_tables(0.110, 0.330);
    raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].table == "fall_constraint");
    CHECK(raised[0].index_1 == 1);
    CHECK(raised[0].index_2 == 0);
    CHECK(aged.arcs[0].tables[0].values[0][0] == 0.120);
    CHECK(aged.arcs[0].tables[1].values[1][0] == 0.330);

    // the DE hold is never floored
    CHECK(aged.arcs[1].tables[1].values[1][0] == 0.310);
}

TEST_CASE("at a point a grid run added, a DE table still holds the worse state, in either order", "[enable][grid]")
{
    for (const char* timing : {"setup_rising", "hold_rising"}) {
        std::string arc = std::string("DE/CLK/") + timing;
        auto request = edfxtp_request(source_dir(), {});
        request.indices[arc] = {{0.01, 0.5, 1.0, 1.5}, {0.01, 0.255, 0.5, 1.5}};
        std::vector<std::string> names;
        for (const auto& entry : characterise::point_entries(request))
            if (entry.arc == arc && entry.table == "rise_constraint" && entry.i == 2 && entry.j == 1)
                names.push_back(entry.name);
        REQUIRE(names.size() == 2);
        request.only = {names[0], names[1]};
        for (auto [a, b] : {std::pair{0.23, -0.04}, std::pair{-0.04, 0.23}}) {
            INFO(timing << " " << names[0] << " " << a << ", " << names[1] << " " << b);
            std::map<std::string, double> values;
            for (const auto& name : characterise::expected_measures(request))
                values[name] = 0;
            values[names[0]] = a;
            values[names[1]] = b;
            characterise::Report report;
            auto tables = characterise::tables_from_measures(request, values, report);
            bool found = false;
            for (const auto& entry : tables.arcs)
                if (entry.key() == arc)
                    for (const auto& table : entry.tables)
                        if (table.name == "rise_constraint") {
                            CHECK(table.index_2 == std::vector<double>{0.01, 0.255, 0.5, 1.5});
                            CHECK(table.values[2][1] == 0.23);
                            found = true;
                        }
            CHECK(found);
        }
    }
}
