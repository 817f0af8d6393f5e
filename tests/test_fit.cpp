#include <cmath>
#include <limits>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "fit/fit.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using rivet::test::source_dir;

namespace {

// increment of point (i, j) at dV: b1 and b2 differ at every point
double b1_of(std::size_t i, std::size_t j) { return 1e-4 * (1 + i + 3 * j); }
double b2_of(std::size_t i, std::size_t j) { return 2e-6 * (1 + 2 * i + j); }

CellTables tables_at(double shift_mV)
{
    Table delay{"cell_rise", "input_net_transition", "total_output_net_capacitance", {0.01, 0.5}, {0.001, 0.01, 0.1},
                {{0.30, 0.35, 0.90}, {0.42, 0.47, 1.05}}};
    Table setup{"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.01, 0.5}, {0.01, 0.5},
                {{0.05, 0.12}, {-0.02, 0.08}}};
    for (Table* table : {&delay, &setup})
        for (std::size_t i = 0; i < table->values.size(); ++i)
            for (std::size_t j = 0; j < table->values[i].size(); ++j)
                table->values[i][j] += b1_of(i, j) * shift_mV + b2_of(i, j) * shift_mV * shift_mV;
    Arc clock_to_q{"Q", "CLK", "rising_edge", "non_unate", {delay}};
    Arc setup_arc{"D", "CLK", "setup_rising", "", {setup}};
    CellTables out;
    out.cell = "case__dff_1";
    out.corner = "tt_025C_1v80";
    out.shift_mV = shift_mV;
    out.arcs = {clock_to_q, setup_arc};
    out.capacitances = {{"D", 0.0017 + 1e-6 * shift_mV, 0.0016 - 2e-6 * shift_mV}};
    out.searches = {{"setup_rising_d_rise_constraint_0_0", 0.05 + 3e-4 * shift_mV}};
    return out;
}

std::vector<CellTables> training(const std::vector<double>& shifts)
{
    std::vector<CellTables> out;
    for (double shift : shifts)
        out.push_back(tables_at(shift));
    return out;
}

}

TEST_CASE("an exact quadratic is recovered to 1e-9", "[fit]")
{
    auto fitted = fit::fit_increment({20, 60, 80}, {0.01 * 20 + 2e-4 * 400, 0.01 * 60 + 2e-4 * 3600, 0.01 * 80 + 2e-4 * 6400});
    CHECK_THAT(fitted.b1, WithinRel(0.01, 1e-9));
    CHECK_THAT(fitted.b2, WithinRel(2e-4, 1e-9));
    CHECK(fitted.residual < 1e-12);
    CHECK_THAT(fit::increment(fitted, 47.81), WithinRel(0.01 * 47.81 + 2e-4 * 47.81 * 47.81, 1e-9));

    // one shift gives the line through zero
    auto line = fit::fit_increment({20}, {0.3});
    CHECK_THAT(line.b1, WithinRel(0.015, 1e-12));
    CHECK(line.b2 == 0);
}

TEST_CASE("the residual of a noisy fit is reported", "[fit]")
{
    // (2, -2, 1) is normal to both (20, 60, 80) and their squares, so noise along it leaves the
    // coefficients alone and is all residual: 1 ps times sqrt(9 / 3)
    std::vector<double> shifts = {20, 60, 80};
    std::vector<double> exact = {0.004 + 0.00008, 0.012 + 0.00072, 0.016 + 0.00128};
    std::vector<double> noise = {2e-3, -2e-3, 1e-3};
    std::vector<double> noisy;
    for (std::size_t k = 0; k < 3; ++k)
        noisy.push_back(exact[k] + noise[k]);
    auto fitted = fit::fit_increment(shifts, noisy);
    CHECK_THAT(fitted.b1, WithinRel(2e-4, 1e-9));
    CHECK_THAT(fitted.b2, WithinRel(2e-7, 1e-6));
    CHECK_THAT(fitted.residual, WithinRel(1e-3 * std::sqrt(3.0), 1e-9));
}

TEST_CASE("a fit refuses shifts it cannot use", "[fit]")
{
    CHECK_THROWS_WITH(fit::fit_increment({20, 20, 80}, {1, 2, 3}), ContainsSubstring("given twice"));
    CHECK_THROWS_WITH(fit::fit_increment({0, 20, 80}, {0, 2, 3}), ContainsSubstring("cannot be fitted"));
    CHECK_THROWS_AS(fit::fit_increment({20, 60}, {1}), Error);
    CHECK_THROWS_AS(fit::fit_increment({}, {}), Error);
    CHECK_THROWS_WITH(fit::fit_increment({20, 60}, {1, std::numeric_limits<double>::quiet_NaN()}),
                      ContainsSubstring("not a number"));
}

TEST_CASE("every table point, capacitance and search is fitted on its own", "[fit]")
{
    auto fitted = fit::fit_cell(tables_at(0), training({20, 60, 80}), {20, 60, 80});
    REQUIRE(fitted.arcs.size() == 2);
    for (const auto& arc : fitted.arcs)
        for (const auto& table : arc.tables)
            for (std::size_t i = 0; i < table.points.size(); ++i)
                for (std::size_t j = 0; j < table.points[i].size(); ++j) {
                    CHECK_THAT(table.points[i][j].b1, WithinRel(b1_of(i, j), 1e-6));
                    CHECK_THAT(table.points[i][j].b2, WithinRel(b2_of(i, j), 1e-6));
                }
    CHECK_THAT(fitted.capacitances.front().rise.b1, WithinRel(1e-6, 1e-6));
    CHECK_THAT(fitted.capacitances.front().fall.b1, WithinRel(-2e-6, 1e-6));
    CHECK_THAT(fitted.searches.at("setup_rising_d_rise_constraint_0_0").b1, WithinRel(3e-4, 1e-6));

    // off the training shifts, the aged table is fresh plus the fitted increment at each point
    auto aged = fit::aged_tables(tables_at(0), fitted, 47.81);
    auto direct = tables_at(47.81);
    for (std::size_t a = 0; a < 2; ++a)
        for (std::size_t i = 0; i < 2; ++i)
            for (std::size_t j = 0; j < aged.arcs[a].tables[0].values[i].size(); ++j)
                CHECK_THAT(aged.arcs[a].tables[0].values[i][j], WithinAbs(direct.arcs[a].tables[0].values[i][j], 1e-12));
    CHECK(aged.shift_mV == 47.81);
    CHECK_THAT(aged.capacitances.front().fall, WithinAbs(direct.capacitances.front().fall, 1e-15));
    CHECK(aged.searches.empty());
}

TEST_CASE("a missing or foreign training table stops the fit", "[fit]")
{
    CHECK_THROWS_WITH(fit::fit_cell(tables_at(0), training({20, 80}), {20, 60, 80}), ContainsSubstring("60"));
    CHECK_THROWS_WITH(fit::fit_cell(tables_at(0), training({20, 60, 60, 80}), {20, 60, 80}), ContainsSubstring("twice"));
    CHECK_THROWS_AS(fit::fit_cell(tables_at(0), training({20, 40, 60, 80}), {20, 60, 80}), Error);
    CHECK_THROWS_AS(fit::fit_cell(tables_at(0), {}, {20, 60, 80}), Error);

    auto other_corner = training({20, 60, 80});
    other_corner[1].corner = "ss_100C_1v60";
    CHECK_THROWS_WITH(fit::fit_cell(tables_at(0), other_corner, {20, 60, 80}), ContainsSubstring("ss_100C_1v60"));

    auto missing_arc = training({20, 60, 80});
    missing_arc[2].arcs.pop_back();
    CHECK_THROWS_WITH(fit::fit_cell(tables_at(0), missing_arc, {20, 60, 80}), ContainsSubstring("D/CLK/setup_rising"));

    auto short_row = training({20, 60, 80});
    short_row[0].arcs[0].tables[0].values[1].pop_back();
    CHECK_THROWS_AS(fit::fit_cell(tables_at(0), short_row, {20, 60, 80}), Error);

    auto empty_point = training({20, 60, 80});
    empty_point[1].arcs[1].tables[0].values[0][1] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_WITH(fit::fit_cell(tables_at(0), empty_point, {20, 60, 80}), ContainsSubstring("[0][1]"));

    auto missing_search = training({20, 60, 80});
    missing_search[0].searches.clear();
    CHECK_THROWS_WITH(fit::fit_cell(tables_at(0), missing_search, {20, 60, 80}), ContainsSubstring("no search"));

    CHECK_THROWS_AS(read_tables(source_dir() + "/tests/cases/writer/garbled.json"), Error);
}
