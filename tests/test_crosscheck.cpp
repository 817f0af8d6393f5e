#include <cmath>
#include <limits>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "crosscheck/crosscheck.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using rivet::test::source_dir;

namespace {

std::string case_path(const std::string& name)
{
    return source_dir() + "/tests/cases/crosscheck/" + name;
}

std::vector<crosscheck::ShippedTable> read_case(const std::string& name)
{
    return crosscheck::read_shipped_tables(case_path(name), "case__dff_1", "Q", "CLK", "rising_edge");
}

// the simulated arc on the case's grid, every value the shipped one times its own factor
Arc simulated_arc(const std::vector<crosscheck::ShippedTable>& shipped, double factor)
{
    Arc arc;
    arc.pin = "Q";
    arc.related_pin = "CLK";
    arc.timing_type = "rising_edge";
    for (const auto& kit_table : shipped) {
        Table table;
        table.name = kit_table.name;
        table.index_1_variable = "input_net_transition";
        table.index_2_variable = "total_output_net_capacitance";
        table.index_1 = kit_table.slews;
        table.index_2 = kit_table.loads;
        table.values = kit_table.values;
        for (auto& row : table.values)
            for (auto& value : row)
                value *= factor;
        arc.tables.push_back(table);
    }
    return arc;
}

crosscheck::PointError point(double error_pct)
{
    crosscheck::PointError out;
    out.error_pct = error_pct;
    return out;
}

}

TEST_CASE("shipped tables are read by the variable names of their templates", "[crosscheck]")
{
    auto tables = read_case("shipped.lib");
    REQUIRE(tables.size() == 4);
    CHECK(tables[0].name == "cell_rise");
    CHECK(tables[2].name == "cell_fall");

    // cell_fall is written load first; its slews and loads come out as in the other tables
    const auto& fall = tables[2];
    CHECK(fall.template_name == "load_first_3_2");
    CHECK(fall.slews == std::vector<double>{0.01, 0.5});
    CHECK(fall.loads == std::vector<double>{0.0005, 0.01, 0.1});
    CHECK(fall.at(0.01, 0.0005) == 0.30);
    CHECK(fall.at(0.5, 0.0005) == 0.35);
    CHECK(fall.at(0.01, 0.1) == 0.90);
    CHECK(fall.at(0.5, 0.1) == 0.97);
    CHECK(fall.at(0.5, 0.01) == 0.44);

    const auto& rise = tables[0];
    CHECK(rise.at(0.01, 0.1) == 1.2);
    CHECK(rise.at(0.5, 0.0005) == 0.45);
    CHECK_THROWS_WITH(rise.at(0.25, 0.0005), ContainsSubstring("no entry"));
    CHECK_THROWS_AS(rise.at(0.5, 0.05), Error);
}

TEST_CASE("a missing or garbled shipped table fails", "[crosscheck]")
{
    CHECK_THROWS_WITH(read_case("garbled.lib"), ContainsSubstring("0.56O0000000"));
    CHECK_THROWS_WITH(read_case("missing_table.lib"), ContainsSubstring("no fall_transition"));
    CHECK_THROWS_WITH(read_case("short_row.lib"), ContainsSubstring("a row of 2 values for 3"));
    CHECK_THROWS_WITH(read_case("unknown_template.lib"), ContainsSubstring("del_9_9, which is not defined"));
    CHECK_THROWS_WITH(read_case("other_variable.lib"), ContainsSubstring("related_pin_transition"));
    CHECK_THROWS_AS(read_case("absent.lib"), Error);
    CHECK_THROWS_WITH(crosscheck::read_shipped_tables(case_path("shipped.lib"), "case__dff_1", "Q", "CLK", "falling_edge"),
                      ContainsSubstring("no cell_rise"));
    CHECK_THROWS_WITH(crosscheck::read_shipped_tables(case_path("shipped.lib"), "case__dff_2", "Q", "CLK", "rising_edge"),
                      ContainsSubstring("no cell case__dff_2"));
}

TEST_CASE("the worst point is the greatest absolute error in either order", "[crosscheck]")
{
    CHECK(crosscheck::worst({point(3.0), point(-7.5)}).error_pct == -7.5);
    CHECK(crosscheck::worst({point(-7.5), point(3.0)}).error_pct == -7.5);
    CHECK(crosscheck::worst({point(2.0), point(6.0)}).error_pct == 6.0);
    CHECK(crosscheck::worst({point(6.0), point(2.0)}).error_pct == 6.0);
    CHECK_THROWS_AS(crosscheck::worst({}), Error);
}

TEST_CASE("the median of an even count is the mean of the middle two", "[crosscheck]")
{
    CHECK(crosscheck::median({5, 1, 3}) == 3);
    CHECK(crosscheck::median({4, 1, 3, 10}) == 3.5);
    CHECK(crosscheck::median({10, 3, 4, 1}) == 3.5);
    CHECK_THROWS_AS(crosscheck::median({}), Error);
}

TEST_CASE("each point is compared with the shipped entry at its own slew and load", "[crosscheck]")
{
    auto shipped = read_case("shipped.lib");
    Arc arc = simulated_arc(shipped, 1.0);

    // by hand: cell_fall at 0.5 ns and 0.01 pF is 0.44 ns in the kit; 0.462 ns is 5% late
    Table& fall = arc.tables[2];
    fall.values[1][1] = 0.462;
    // a table whose axes are held the other way round is compared by its variable names too
    Table& rise = arc.tables[0];
    std::swap(rise.index_1_variable, rise.index_2_variable);
    std::swap(rise.index_1, rise.index_2);
    std::vector<std::vector<double>> transposed(3, std::vector<double>(2));
    for (std::size_t i = 0; i < 2; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            transposed[j][i] = shipped[0].values[i][j];
    transposed[2][0] = 1.2 * 0.9;
    rise.values = transposed;

    auto comparison = crosscheck::compare(arc, shipped, "case models");
    REQUIRE(comparison.tables.size() == 4);
    CHECK(comparison.points.size() == 24);
    CHECK(comparison.tables[2].worst.slew == 0.5);
    CHECK(comparison.tables[2].worst.load == 0.01);
    CHECK_THAT(comparison.tables[2].worst.error_pct, WithinAbs(5.0, 1e-9));
    CHECK(comparison.tables[0].worst.slew == 0.01);
    CHECK(comparison.tables[0].worst.load == 0.1);
    CHECK_THAT(comparison.tables[0].worst.error_pct, WithinAbs(-10.0, 1e-9));
    CHECK_THAT(comparison.tables[1].median_pct, WithinAbs(0.0, 1e-12));
    CHECK_THAT(comparison.median_pct, WithinAbs(0.0, 1e-12));
}

TEST_CASE("a median just past the bound fails", "[crosscheck]")
{
    auto shipped = read_case("shipped.lib");
    auto inside = crosscheck::compare(simulated_arc(shipped, 1.0999), shipped, "inside");
    auto past = crosscheck::compare(simulated_arc(shipped, 1.1001), shipped, "past");
    CHECK_THAT(inside.median_pct, WithinAbs(9.99, 1e-6));
    CHECK_THAT(past.median_pct, WithinAbs(10.01, 1e-6));
    CHECK_NOTHROW(crosscheck::check_bound(inside, crosscheck::extracted_bound_pct));
    CHECK_THROWS_WITH(crosscheck::check_bound(past, crosscheck::extracted_bound_pct), ContainsSubstring("past"));

    // faster by the same share counts the same
    auto faster = crosscheck::compare(simulated_arc(shipped, 0.8999), shipped, "fast");
    CHECK_THROWS_AS(crosscheck::check_bound(faster, crosscheck::extracted_bound_pct), Error);
}

TEST_CASE("a simulated point off the kit's grid or without a value fails", "[crosscheck]")
{
    auto shipped = read_case("shipped.lib");
    Arc off_grid = simulated_arc(shipped, 1.0);
    off_grid.tables[3].index_2[1] = 0.02;
    CHECK_THROWS_WITH(crosscheck::compare(off_grid, shipped, "case"), ContainsSubstring("no entry"));

    Arc empty_point = simulated_arc(shipped, 1.0);
    empty_point.tables[1].values[0][2] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_WITH(crosscheck::compare(empty_point, shipped, "case"), ContainsSubstring("no value"));

    Arc missing = simulated_arc(shipped, 1.0);
    missing.tables.pop_back();
    CHECK_THROWS_WITH(crosscheck::compare(missing, shipped, "case"), ContainsSubstring("no fall_transition"));
}
