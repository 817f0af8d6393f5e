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
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

const std::string sdfxtp = "sky130_fd_sc_hd__sdfxtp_2";

std::string side_case(const std::string& name) { return source_dir() + "/tests/cases/sides/" + name; }

characterise::Request sdfxtp_request(const std::string& root, const std::set<std::string>& only)
{
    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = sdfxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + sdfxtp + ".spice";
    request.runs_folder = scratch("sides-runs").string();
    request.kit_index = true;              // the method at the kit's points, whatever grid file the cell has
    request.only = only;
    return request;
}

// every measure of the request, with the searched values given and 0 elsewhere
std::map<std::string, double> measures(const characterise::Request& request, const std::map<std::string, double>& searched)
{
    std::map<std::string, double> values;
    for (const auto& name : characterise::expected_measures(request))
        values[name] = searched.count(name) ? searched.at(name) : 0.0;
    return values;
}

}

TEST_CASE("the sdfxtp_2 description gives every constraint arc its side states", "[sides]")
{
    auto cell = read_cell(source_dir() + "/cells/" + sdfxtp + ".toml");
    CHECK(cell.data_pins() == std::vector<std::string>{"D", "SCD", "SCE"});
    for (const auto& arc : cell.arcs) {
        if (arc.pin == "SCE") {
            REQUIRE(arc.side_states.size() == 2);
            CHECK(arc.side_states[0].levels ==
                  std::vector<std::pair<std::string, SideLevel>>{{"D", SideLevel::high}, {"SCD", SideLevel::low}});
        }
        if (arc.pin == "D" && arc.timing_type == "setup_rising") {
            REQUIRE(arc.side_states.size() == 1);
            CHECK(arc.side_states[0].levels == std::vector<std::pair<std::string, SideLevel>>{
                                                   {"SCE", SideLevel::low}, {"SCD", SideLevel::opposite}});
        }
        if (arc.timing_type == "rising_edge")
            CHECK(arc.side_states.size() == 6);
    }

    // dfrtp_4 has one data pin, since RESET_B is its clear, and needs no side states
    auto dfrtp = read_cell(source_dir() + "/cells/sky130_fd_sc_hd__dfrtp_4.toml");
    CHECK(dfrtp.data_pins() == std::vector<std::string>{"D"});
}

TEST_CASE("a missing or garbled side state in the description fails with a clear error", "[sides]")
{
    std::map<std::string, std::string> says = {
        {"missing.toml", "needs the levels of the pins that stand still"},
        {"level_two.toml", "must be 0, 1 or opposite, not '2'"},
        {"no_level.toml", "no level for SCD"},
        {"unknown_pin.toml", "SE is not a data pin"},
        {"twice.toml", "D is named twice"},
        {"moves_in_setup.toml", "so no pin is named as moving"},
        {"no_equals.toml", "is neither PIN=LEVEL nor 'PIN moves'"},
        {"trailing_comma.toml", "ends in a comma"},
        {"delay_opposite.toml", "cannot be opposite to it"},
        {"delay_no_mover.toml", "name the pin that moves"},
        {"number.toml", "must be a list of one or more strings"},
    };
    for (const auto& [file, message] : says) {
        INFO(file);
        CHECK_THROWS_WITH(read_cell(side_case(file)), ContainsSubstring(message) && ContainsSubstring(file));
    }
    CHECK_THROWS_WITH(parse_side_state("", "here"), ContainsSubstring("is empty"));
    CHECK_THROWS_WITH(parse_side_state("D moves, SCE moves", "here"), ContainsSubstring("two pins move"));
}

TEST_CASE("the deck planner refuses an SCE state in which D equals SCD", "[sides]")
{
    // a project root whose only cell description is the case, beside the project's decks
    auto root = scratch("sides-same");
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "cells");
    std::filesystem::copy_file(side_case("same_levels.toml"), root / "cells" / (sdfxtp + ".toml"));
    std::filesystem::create_directory_symlink(source_dir() + "/decks", root / "decks");
    CHECK_THROWS_WITH(characterise::search_names(sdfxtp_request(root.string(), {})),
                      ContainsSubstring("side state 'D=1, SCD=1' of SCE/CLK/setup_rising rise_constraint") &&
                          ContainsSubstring("does not move the captured value"));

    // the project's own description plans both SCE states of every point, and one of each other
    auto names = characterise::search_names(sdfxtp_request(source_dir(), {}));
    std::set<std::string> all(names.begin(), names.end());
    CHECK(all.count("setup_rising_sce_rise_constraint_1_1_d1_scd0"));
    CHECK(all.count("setup_rising_sce_rise_constraint_1_1_d0_scd1"));
    CHECK(all.count("hold_rising_sce_fall_constraint_2_0_d0_scd1"));
    CHECK(all.count("setup_rising_d_rise_constraint_0_0"));
    CHECK(all.count("hold_rising_scd_fall_constraint_2_2"));
    CHECK(names.size() == 3 * 36 + 36 + 12);
    std::filesystem::remove_all(root);
}

TEST_CASE("an SCE table holds the worse of its two side states, in either order", "[sides]")
{
    for (const char* timing : {"setup_rising", "hold_rising"}) {
        std::string first = std::string(timing) + "_sce_rise_constraint_1_1_d1_scd0";
        std::string second = std::string(timing) + "_sce_rise_constraint_1_1_d0_scd1";
        auto request = sdfxtp_request(source_dir(), {first, second});
        for (auto [a, b] : {std::pair{0.25, -0.125}, std::pair{-0.125, 0.25}}) {
            INFO(timing << " " << a << " " << b);
            characterise::Report report;
            auto tables = characterise::tables_from_measures(request, measures(request, {{first, a}, {second, b}}), report);
            bool found = false;
            for (const auto& arc : tables.arcs)
                if (arc.key() == std::string("SCE/CLK/") + timing)
                    for (const auto& table : arc.tables)
                        if (table.name == "rise_constraint") {
                            CHECK(table.values[1][1] == 0.25);
                            found = true;
                        }
            CHECK(found);
            CHECK(tables.searches.at(first) == a);
            CHECK(tables.searches.at(second) == b);
        }
    }
}

TEST_CASE("a delay table holds the slowest of the six side states, table by table", "[sides]")
{
    std::set<std::string> only = {"delay_2_3_d_sce0_scd0", "delay_2_3_sce_d1_scd0"};
    auto request = sdfxtp_request(source_dir(), only);
    auto values = measures(request, {});
    for (const auto& name : only) {
        values[name + ".low"] = 0;
        values[name + ".high"] = 1.8;
        values[name + ".end"] = 0;
    }
    values["delay_2_3_d_sce0_scd0.cell_rise"] = 0.35;
    values["delay_2_3_sce_d1_scd0.cell_rise"] = 0.34;
    values["delay_2_3_d_sce0_scd0.cell_fall"] = 0.33;
    values["delay_2_3_sce_d1_scd0.cell_fall"] = 0.36;
    for (const char* slew : {".rise_transition", ".fall_transition"}) {
        values[std::string("delay_2_3_d_sce0_scd0") + slew] = 0.07;
        values[std::string("delay_2_3_sce_d1_scd0") + slew] = 0.08;
    }
    characterise::Report report;
    auto tables = characterise::tables_from_measures(request, values, report);
    for (const auto& arc : tables.arcs)
        for (const auto& table : arc.tables) {
            if (table.name == "cell_rise")
                CHECK(table.values[2][3] == 0.35);
            if (table.name == "cell_fall")
                CHECK(table.values[2][3] == 0.36);
            if (table.name == "rise_transition" || table.name == "fall_transition")
                CHECK(table.values[2][3] == 0.08);
        }
    CHECK(report.delay_points == 2);

    // a garbled value is refused, not taken as slow or fast
    values["delay_2_3_d_sce0_scd0.cell_rise"] = std::nan("");
    CHECK_THROWS(characterise::tables_from_measures(request, values, report));
    values.erase("delay_2_3_d_sce0_scd0.cell_rise");
    CHECK_THROWS_WITH(characterise::tables_from_measures(request, values, report), ContainsSubstring("no value of"));
}

TEST_CASE("points are spread over parts by weight, the lightest part first", "[sides]")
{
    auto parts = characterise::split_points({{"a", 12}, {"b", 12}, {"c", 1}, {"d", 1}, {"e", 12}}, 2);
    REQUIRE(parts.size() == 2);
    CHECK(parts[0] == std::vector<std::string>{"a", "c", "e"});
    CHECK(parts[1] == std::vector<std::string>{"b", "d"});
    CHECK(characterise::split_points({{"a", 1}}, 3).size() == 1);
    CHECK_THROWS(characterise::split_points({{"a", 0}}, 2));
    CHECK_THROWS(characterise::split_points({{"a", 1}}, 0));
}

TEST_CASE("at a point a grid run added, an SCE table still holds the worse side state, in either order", "[sides][grid]")
{
    for (const char* timing : {"setup_rising", "hold_rising"}) {
        std::string arc = std::string("SCE/CLK/") + timing;
        auto request = sdfxtp_request(source_dir(), {});
        // 0.255 ns and 1 ns are midpoints of the kit's intervals, as a grid run adds them
        request.indices[arc] = {{0.01, 0.255, 0.5, 1.5}, {0.01, 0.5, 1.0, 1.5}};
        std::vector<std::string> names;
        for (const auto& entry : characterise::point_entries(request))
            if (entry.arc == arc && entry.table == "fall_constraint" && entry.i == 1 && entry.j == 2)
                names.push_back(entry.name);
        REQUIRE(names.size() == 2);
        request.only = {names[0], names[1]};
        for (auto [a, b] : {std::pair{0.19, -0.07}, std::pair{-0.07, 0.19}}) {
            INFO(timing << " " << names[0] << " " << a << ", " << names[1] << " " << b);
            characterise::Report report;
            auto tables = characterise::tables_from_measures(request, measures(request, {{names[0], a}, {names[1], b}}), report);
            bool found = false;
            for (const auto& entry : tables.arcs)
                if (entry.key() == arc)
                    for (const auto& table : entry.tables)
                        if (table.name == "fall_constraint") {
                            CHECK(table.index_1 == std::vector<double>{0.01, 0.255, 0.5, 1.5});
                            CHECK(table.values[1][2] == 0.19);
                            found = true;
                        }
            CHECK(found);
        }
    }
}
