#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/grid.hpp"
#include "core/error.hpp"
#include "fit/derates.hpp"
#include "fit/fit.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using rivet::test::source_dir;

namespace {

const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";

std::string grid_case(const std::string& name) { return source_dir() + "/tests/cases/grid/" + name; }

characterise::Request dfxtp_request(const std::string& root, bool kit_index)
{
    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = dfxtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + dfxtp + ".spice";
    request.runs_folder = scratch("grid-runs").string();
    request.kit_index = kit_index;
    return request;
}

const Table& find(const CellTables& tables, const std::string& arc, const std::string& table)
{
    for (const auto& entry : tables.arcs)
        if (entry.key() == arc)
            if (const Table* found = entry.find(table))
                return *found;
    FAIL("no " << arc << " " << table);
    throw;
}

// every corner differs, so a swapped axis or a wrong corner shows
Table corners_differ()
{
    return {"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0, 1, 3}, {0, 2, 4},
            {{1, 2, 4}, {3, 7, 5}, {6, 8, 13}}};
}

// one grid cell from 0 to 1 on both axes, its corners at value, and every midpoint at value
grid::Group one_cell(grid::Kind kind, double value)
{
    grid::Group group;
    group.arc = "D/CLK/setup_rising";
    group.kind = kind;
    group.tables = {"rise_constraint"};
    group.index = {{0, 1}, {0, 1}};
    for (double x1 : {0.0, 0.5, 1.0})
        for (double x2 : {0.0, 0.5, 1.0})
            group.values[{x1, x2}] = {value};
    return group;
}

}

TEST_CASE("bilinear interpolation off the grid in both axes and in the last interval", "[grid]")
{
    Table table = corners_differ();
    // worked by hand: (1 + 3 + 2 + 7) / 4
    CHECK_THAT(grid::interpolate(table, 0.5, 1.0), WithinAbs(3.25, 1e-12));
    // u = 0.5 of [1, 3], v = 0.25 of [0, 2]: 0.375 * 3 + 0.375 * 6 + 0.125 * 7 + 0.125 * 8
    CHECK_THAT(grid::interpolate(table, 2.0, 0.5), WithinAbs(5.25, 1e-12));
    // last interval of both: u = 0.75, v = 0.5: 0.125 * 7 + 0.375 * 8 + 0.125 * 5 + 0.375 * 13
    CHECK_THAT(grid::interpolate(table, 2.5, 3.0), WithinAbs(9.375, 1e-12));
    CHECK_THAT(grid::interpolate(table, 3.0, 4.0), WithinAbs(13, 1e-12));
    CHECK_THAT(grid::interpolate(table, 0.0, 4.0), WithinAbs(4, 1e-12));

    Table one_axis{"rise_constraint", "related_pin_transition", "", {0, 1, 3}, {}, {{1, 2, 6}}};
    CHECK_THAT(grid::interpolate(one_axis, 2.0), WithinAbs(4, 1e-12));

    CHECK_THROWS_AS(grid::interpolate(table, 3.01, 1.0), Error);
    CHECK_THROWS_AS(grid::interpolate(table, 1.0, -0.01), Error);
    table.values[2][2] = std::nan("");
    CHECK_THROWS_WITH(grid::interpolate(table, 2.5, 3.0), ContainsSubstring("no finite value"));
}

TEST_CASE("a constraint midpoint that misses by more than 2 ps adds its point", "[grid]")
{
    auto missed = one_cell(grid::Kind::constraint, 0.100);
    missed.values[{0.5, 0.0}] = {0.10201};
    auto step = grid::refine(missed, 8);
    CHECK(step.added_1 == std::vector<double>{0.5});
    CHECK(step.added_2.empty());
    CHECK(missed.index.index_1 == std::vector<double>{0, 0.5, 1});

    auto held = one_cell(grid::Kind::constraint, 0.100);
    held.values[{0.5, 0.0}] = {0.09801};
    held.values[{1.0, 0.5}] = {0.10199};
    step = grid::refine(held, 8);
    CHECK(step.added_1.empty());
    CHECK(step.added_2.empty());
    CHECK(held.index.index_1.size() == 2);

    // on the other axis, and below the line
    auto other = one_cell(grid::Kind::constraint, 0.100);
    other.values[{1.0, 0.5}] = {0.09799};
    step = grid::refine(other, 8);
    CHECK(step.added_1.empty());
    CHECK(step.added_2 == std::vector<double>{0.5});
}

TEST_CASE("a delay midpoint is judged by the larger of 1 ps and 2.5%", "[grid]")
{
    // 10 ps: 1 ps decides
    auto small = one_cell(grid::Kind::delay, 0.010);
    small.values[{0.5, 1.0}] = {0.01101};
    CHECK(grid::refine(small, 12).added_1 == std::vector<double>{0.5});
    small = one_cell(grid::Kind::delay, 0.010);
    small.values[{0.5, 1.0}] = {0.01099};
    CHECK(grid::refine(small, 12).added_1.empty());

    // 400 ps: 2.5% of the direct value decides, and 1.03 ps would have added the point
    auto large = one_cell(grid::Kind::delay, 0.400);
    large.values[{0.0, 0.5}] = {0.4103};
    CHECK(grid::refine(large, 12).added_2 == std::vector<double>{0.5});
    large = one_cell(grid::Kind::delay, 0.400);
    large.values[{0.0, 0.5}] = {0.4102};
    CHECK(grid::refine(large, 12).added_2.empty());
}

TEST_CASE("a centre that misses while its edges hold adds both midpoints", "[grid]")
{
    auto centre = one_cell(grid::Kind::constraint, 0.100);
    centre.values[{0.5, 0.5}] = {0.1025};
    auto step = grid::refine(centre, 8);
    CHECK(step.added_1 == std::vector<double>{0.5});
    CHECK(step.added_2 == std::vector<double>{0.5});

    // with an edge missing, the centre adds nothing of its own
    auto edge = one_cell(grid::Kind::constraint, 0.100);
    edge.values[{0.5, 0.5}] = {0.1025};
    edge.values[{0.5, 1.0}] = {0.1025};
    step = grid::refine(edge, 8);
    CHECK(step.added_1 == std::vector<double>{0.5});
    CHECK(step.added_2.empty());

    // the new cells are judged next, and their midpoints are asked for
    auto next = grid::needed(centre);
    CHECK(next.size() == 4 * 5 - 4);
}

TEST_CASE("an axis at its limit stops, the larger miss first, and a miss past the bound is listed", "[grid]")
{
    // two cells along index_1 that both miss; the limit leaves room for one point
    for (bool first_larger : {true, false}) {
        grid::Group group;
        group.arc = "D/CLK/hold_rising";
        group.kind = grid::Kind::constraint;
        group.tables = {"fall_constraint"};
        group.index = {{0, 1, 2}, {0, 1}};
        for (double x1 : {0.0, 0.5, 1.0, 1.5, 2.0})
            for (double x2 : {0.0, 0.5, 1.0})
                group.values[{x1, x2}] = {0.050};
        group.values[{0.5, 0.0}] = {first_larger ? 0.0545 : 0.0535};
        group.values[{1.5, 0.0}] = {first_larger ? 0.0535 : 0.0545};
        auto step = grid::refine(group, 4);
        REQUIRE(step.added_1.size() == 1);
        CHECK(step.added_1.front() == (first_larger ? 0.5 : 1.5));
        CHECK(group.index.index_1.size() == 4);

        // the interval left whole misses by 3.5 ps, inside the whole bound of 4 ps, and the new cells hold
        for (const auto& point : grid::needed(group))
            group.values[point] = {0.050};
        auto present = grid::present_misses(group);
        CHECK_THAT(grid::worst_miss_ns(present), WithinAbs(0.0035, 1e-12));
        CHECK(grid::past_bound(group, present).empty());

        // at 4.5 ps it is past the bound and listed
        group.values[{first_larger ? 1.5 : 0.5, 0.0}] = {0.0545};
        present = grid::present_misses(group);
        auto past = grid::past_bound(group, present);
        REQUIRE(past.size() == 1);
        CHECK(past.front().point == grid::Point{first_larger ? 1.5 : 0.5, 0.0});
        CHECK_THAT(past.front().miss_ns(), WithinAbs(0.0045, 1e-12));
    }
}

TEST_CASE("a one-axis table is refined at the midpoints of its intervals", "[grid]")
{
    grid::Group group;
    group.arc = "CLK/CLK/min_pulse_width";
    group.kind = grid::Kind::constraint;
    group.tables = {"rise_constraint"};
    group.index = {{0.01, 0.5, 1.5}, {}};
    group.values = {{{0.01, 0}, {0.2}}, {{0.5, 0}, {0.3}}, {{1.5, 0}, {0.5}}};
    auto wanted = grid::needed(group);
    REQUIRE(wanted.size() == 2);
    group.values[wanted[0]] = {0.2551};
    group.values[wanted[1]] = {0.4};
    auto step = grid::refine(group, 8);
    CHECK(step.added_1 == std::vector<double>{0.255});
    CHECK(grid::needed(group).size() == 2);
}

TEST_CASE("the grid file reader fails on a missing file, a garbled line and an unsorted index", "[grid]")
{
    CHECK_THROWS_WITH(grid::read_grid_file(grid_case("missing.toml")), ContainsSubstring("missing.toml: cannot open"));
    CHECK_THROWS_WITH(grid::read_grid_file(grid_case("garbled.toml")), ContainsSubstring("garbled.toml:6"));
    CHECK_THROWS_WITH(grid::read_grid_file(grid_case("unsorted.toml")),
                      ContainsSubstring("unsorted.toml:8: index_2 is not increasing"));

    CHECK_THROWS_WITH(grid::read_grid_file(grid_case("start_off_index.toml")),
                      ContainsSubstring("start_off_index.toml:10: a start lies off the group's index"));
    CHECK_THROWS_WITH(grid::read_grid_file(grid_case("start_short.toml")),
                      ContainsSubstring("start_short.toml:9: a start must be"));

    auto good = grid::read_grid_file(grid_case("good.toml"));
    REQUIRE(good.groups.count("D/CLK/setup_rising"));
    CHECK(good.groups["D/CLK/setup_rising"].index_2 == std::vector<double>{0.01, 0.5, 1.0, 1.5});
    CHECK(good.summaries["D/CLK/setup_rising"].kit_miss_ps == 18.84);
    CHECK(good.lines["D/CLK/setup_rising"] == 5);

    // the text it writes reads back the same
    auto path = scratch("grid-round.toml");
    std::ofstream(path) << grid::grid_file_text(good, {"written by the test"});
    auto again = grid::read_grid_file(path.string());
    CHECK(again.groups["D/CLK/setup_rising"].index_1 == good.groups["D/CLK/setup_rising"].index_1);
    CHECK(again.summaries["D/CLK/setup_rising"].final_miss_ps == 1.5);
}

TEST_CASE("a grid index that drops a point of the kit fails with the file and line", "[grid]")
{
    auto layout = characterise::planned_tables(dfxtp_request(source_dir(), true));
    CHECK_THROWS_WITH(grid::apply(grid::read_grid_file(grid_case("drops_kit_point.toml")), layout),
                      ContainsSubstring("drops_kit_point.toml:9: index_1 of D/CLK/setup_rising drops the point 0.5"));

    auto good = characterise::planned_tables(dfxtp_request(source_dir(), true));
    grid::apply(grid::read_grid_file(grid_case("good.toml")), good);
    CHECK(find(good, "D/CLK/setup_rising", "fall_constraint").index_1 == std::vector<double>{0.01, 0.255, 0.5, 1.5});
    CHECK(find(good, "D/CLK/setup_rising", "fall_constraint").values.size() == 4);
    CHECK(find(good, "D/CLK/hold_rising", "fall_constraint").index_1.size() == 3);
}

TEST_CASE("dfxtp_1 plans on its committed grid file at tt_025C_1v80", "[grid]")
{
    auto request = dfxtp_request(source_dir(), false);
    REQUIRE(characterise::grid_file(request) == source_dir() + "/grids/" + dfxtp + ".tt_025C_1v80.toml");
    auto grid = grid::read_grid_file(characterise::grid_file(request));
    auto tables = characterise::planned_tables(request);
    const auto& setup = find(tables, "D/CLK/setup_rising", "rise_constraint");
    CHECK(setup.index_1 == grid.groups.at("D/CLK/setup_rising").index_1);
    CHECK(setup.index_2 == grid.groups.at("D/CLK/setup_rising").index_2);
    CHECK(setup.index_1.size() > 3);

    // the pulse width that the resume brought back is planned on its index
    CHECK(find(tables, "CLK/CLK/min_pulse_width", "rise_constraint").index_1 ==
          grid.groups.at("CLK/CLK/min_pulse_width").index_1);

    // the kit's index where the request asks for it, with every arc
    request.kit_index = true;
    auto kit_tables = characterise::planned_tables(request);
    CHECK(find(kit_tables, "D/CLK/setup_rising", "rise_constraint").index_1.size() == 3);
    CHECK(kit_tables.arcs.size() == tables.arcs.size());
}

TEST_CASE("an arc that a grid file leaves out is not planned", "[grid]")
{
    // the dfxtp_1 file of the first rule, which left the pulse width out at 8 points
    auto root = scratch("grid-left-out");
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "grids");
    std::filesystem::copy(source_dir() + "/decks", root / "decks", std::filesystem::copy_options::recursive);
    std::filesystem::copy(source_dir() + "/cells", root / "cells", std::filesystem::copy_options::recursive);
    std::filesystem::copy_file(grid_case(dfxtp + ".first_rule.toml"), root / "grids" / (dfxtp + ".tt_025C_1v80.toml"));

    auto request = dfxtp_request(root.string(), false);
    auto grid = grid::read_grid_file(characterise::grid_file(request));
    REQUIRE(!grid.summaries.at("CLK/CLK/min_pulse_width").left_out.empty());
    auto tables = characterise::planned_tables(request);
    for (const auto& [arc, summary] : grid.summaries) {
        bool planned = std::any_of(tables.arcs.begin(), tables.arcs.end(), [&](const Arc& entry) { return entry.key() == arc; });
        INFO(arc << ": " << summary.left_out);
        CHECK(planned == summary.left_out.empty());
    }
    request.kit_index = true;
    CHECK(characterise::planned_tables(request).arcs.size() == tables.arcs.size() + 1);
}

TEST_CASE("a timing group whose tables first needed different points reports every slew of its index once", "[grid]")
{
    // rise misses on the first clock interval and fall on the second; the group's index takes both
    grid::Group group;
    group.arc = "D/CLK/setup_rising";
    group.kind = grid::Kind::constraint;
    group.tables = {"rise_constraint", "fall_constraint"};
    group.index = {{0.01, 0.5, 1.5}, {0.01, 1.5}};
    for (double x1 : {0.01, 0.255, 0.5, 1.0, 1.5})
        for (double x2 : {0.01, 0.755, 1.5})
            group.values[{x1, x2}] = {0.1, 0.2};
    group.values[{0.255, 0.01}] = {0.105, 0.2};
    group.values[{1.0, 1.5}] = {0.1, 0.195};
    std::vector<double> added;
    for (int round = 0; round < 4; ++round) {
        // the new cells hold: their midpoints lie on the present tables
        for (const auto& point : grid::needed(group))
            group.values[point] = {grid::interpolate(grid::table_of(group, 0), point.first, point.second),
                                   grid::interpolate(grid::table_of(group, 1), point.first, point.second)};
        auto step = grid::refine(group, 8);
        added.insert(added.end(), step.added_1.begin(), step.added_1.end());
    }
    std::sort(added.begin(), added.end());
    CHECK(added == std::vector<double>{0.255, 1.0});

    CellTables fresh;
    fresh.cell = "case__dff_1";
    fresh.corner = "tt_025C_1v80";
    fit::CellFit fitted;
    fitted.cell = fresh.cell;
    fitted.corner = fresh.corner;
    fitted.shifts_mV = {20, 60, 80};
    fresh.arcs = {{"D", "CLK", "setup_rising", "", {}}};
    fitted.arcs = {{"D/CLK/setup_rising", {}}};
    for (std::size_t t = 0; t < 2; ++t) {
        Table table = grid::table_of(group, t);
        table.name = group.tables[t];
        table.index_1_variable = "related_pin_transition";
        table.index_2_variable = "constrained_pin_transition";
        for (auto& row : table.values)
            for (auto& value : row)
                value = 0.1;
        fresh.arcs[0].tables.push_back(table);
        fit::TableFit table_fit{table.name, {}};
        for (std::size_t i = 0; i < table.index_1.size(); ++i)
            table_fit.points.push_back(std::vector<fit::Coefficients>(table.index_2.size(), {1e-4, 0, 0}));
        fitted.arcs[0].tables.push_back(table_fit);
    }
    std::string text = fit::derate_tcl(fresh, fitted, "tt_025C_1v80_10y", 10, "test");
    CHECK_THAT(text, ContainsSubstring("slews {0.01 0.255 0.5 1 1.5}"));

    // tables of one arc on different indices are refused
    fresh.arcs[0].tables[1].index_1 = {0.01, 0.5, 1.5};
    fresh.arcs[0].tables[1].values.resize(3);
    fitted.arcs[0].tables[1].points.resize(3);
    CHECK_THROWS_WITH(fit::derate_tcl(fresh, fitted, "tt_025C_1v80_10y", 10, "test"), ContainsSubstring("different indices"));
}

TEST_CASE("a fresh search at an added point starts from the grid file's bracket, and a kit point from the whole range",
          "[grid]")
{
    auto request = dfxtp_request(source_dir(), false);
    auto grid = grid::read_grid_file(characterise::grid_file(request));
    const auto& starts = grid.starts.at("D/CLK/setup_rising");
    REQUIRE(!starts.empty());
    const auto& start = starts.front();
    const auto& index = grid.groups.at("D/CLK/setup_rising");
    std::size_t i = std::find(index.index_1.begin(), index.index_1.end(), start.x1) - index.index_1.begin();
    std::size_t j = std::find(index.index_2.begin(), index.index_2.end(), start.x2) - index.index_2.begin();
    std::string table = start.table == "rise_constraint" ? "rise" : "fall";
    std::string added = "setup_rising_d_" + table + "_constraint_" + std::to_string(i) + "_" + std::to_string(j);
    std::string kit = "setup_rising_d_" + table + "_constraint_0_0";
    request.only = {added, kit};
    std::string text = characterise::deck_text(request);

    auto bracket = characterise::refined_bracket(start.predicted_ns * 1e-9, start.miss_ns * 1e-9);
    auto header = [&](const std::string& name) {
        auto at = text.find("* " + name + ": ");
        REQUIRE(at != std::string::npos);
        return text.substr(at, text.find('\n', at) - at);
    };
    INFO(header(added));
    CHECK_THAT(header(added), ContainsSubstring("searched from [" + characterise::number(bracket.lo) + ", " +
                                                characterise::number(bracket.hi) + "]"));
    // the bracket is the predicted value, plus and minus twice the miss and 4 ps
    CHECK_THAT(bracket.hi - bracket.lo, WithinAbs(2 * (2 * std::abs(start.miss_ns) * 1e-9 + 4e-12), 1e-18));

    // a kit point searches its whole relaxed range, so its bracket is its tight and relaxed ends
    std::string kit_line = header(kit);
    auto in = kit_line.find("least passing off in [");
    auto from = kit_line.find("searched from [");
    REQUIRE(in != std::string::npos);
    REQUIRE(from != std::string::npos);
    CHECK(kit_line.substr(in + 22, kit_line.find(']', in) - in - 22) ==
          kit_line.substr(from + 15, kit_line.find(']', from) - from - 15));
}

TEST_CASE("the worst miss is the largest by size and the nearest miss the closest, in both orders", "[grid]")
{
    grid::Miss small{"rise_constraint", {0.5, 0.5}, false, 0.101, 0.100};
    grid::Miss large{"rise_constraint", {1.0, 0.25}, false, 0.097, 0.100};
    CHECK_THAT(grid::worst_miss_ns({small, large}), WithinAbs(0.003, 1e-12));
    CHECK_THAT(grid::worst_miss_ns({large, small}), WithinAbs(0.003, 1e-12));
    CHECK(grid::worst_miss_ns({}) == 0);

    auto group = one_cell(grid::Kind::constraint, 0.1);
    group.index = {{0, 2}, {0, 1}};
    // (0.6, 0.5) lies nearer (0.5, 0.5) than (1.0, 0.25) in shares of the spans
    CHECK_THAT(grid::nearest_miss_ns(group, {small, large}, "rise_constraint", {0.6, 0.5}), WithinAbs(0.001, 1e-12));
    CHECK_THAT(grid::nearest_miss_ns(group, {large, small}, "rise_constraint", {0.6, 0.5}), WithinAbs(0.001, 1e-12));
    CHECK_THAT(grid::nearest_miss_ns(group, {small, large}, "rise_constraint", {1.0, 0.2}), WithinAbs(-0.003, 1e-12));
    CHECK_THROWS_AS(grid::nearest_miss_ns(group, {small, large}, "fall_constraint", {1.0, 0.2}), Error);
}
