#include <cmath>
#include <limits>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "fit/validate.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

// one delay point, one slew point and one setup point, in ns
CellTables cell(double delay, double slew, double setup)
{
    Table rise{"cell_rise", "input_net_transition", "total_output_net_capacitance", {0.01}, {0.001}, {{delay}}};
    Table transition{"rise_transition", "input_net_transition", "total_output_net_capacitance", {0.01}, {0.001}, {{slew}}};
    Table constraint{"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.01}, {0.01}, {{setup}}};
    CellTables out;
    out.cell = "case__dff_1";
    out.corner = "tt_025C_1v80";
    out.shift_mV = 47.81;
    out.arcs = {{"Q", "CLK", "rising_edge", "non_unate", {rise, transition}},
                {"D", "CLK", "setup_rising", "", {constraint}}};
    return out;
}

fit::PointCheck check(double value_error, double value_limit, double increment_error, double increment_limit)
{
    fit::PointCheck out;
    out.value_error_ps = value_error;
    out.value_limit_ps = value_limit;
    out.increment_error_ps = increment_error;
    out.increment_limit_ps = increment_limit;
    return out;
}

const fit::ClassSummary& summary(const fit::Validation& validation, const std::string& klass)
{
    for (const auto& entry : validation.classes)
        if (entry.klass == klass)
            return entry;
    FAIL("no class " + klass);
    throw;
}

}

TEST_CASE("each class takes the larger of its share and its fixed part", "[validate]")
{
    fit::Bounds bounds;
    CHECK(fit::value_limit_ps("delay", 300, bounds) == 15);
    CHECK(fit::value_limit_ps("slew", -300, bounds) == 15);
    CHECK(fit::value_limit_ps("delay", 20, bounds) == 2);
    CHECK(fit::value_limit_ps("setup", 300, bounds) == 4);
    CHECK(fit::value_limit_ps("pulse width", 300, bounds) == 4);
    CHECK_THAT(fit::increment_limit_ps("delay", 10, bounds), WithinAbs(2, 1e-12));
    CHECK(fit::increment_limit_ps("slew", 1, bounds) == 0.5);
    CHECK_THAT(fit::increment_limit_ps("hold", -8, bounds), WithinAbs(2, 1e-12));
    CHECK(fit::increment_limit_ps("setup", 2, bounds) == 1);
}

TEST_CASE("a value or an increment just past its bound fails, just inside passes", "[validate]")
{
    fit::Bounds bounds;
    // fresh 300 ps delay, 60 ps slew and 100 ps setup; the direct run adds 10, 1 and 8 ps
    CellTables fresh = cell(0.300, 0.060, 0.100);
    CellTables direct = cell(0.310, 0.061, 0.108);
    fresh.shift_mV = 0;

    // the increments are off by just under their limits: 2 ps, 0.5 ps and 2 ps
    auto inside = fit::validate(fresh, cell(0.31199, 0.06149, 0.10999), direct, bounds);
    CHECK(inside.passed);
    CHECK_THAT(summary(inside, "delay").worst_increment.increment_error_ps, WithinAbs(1.99, 1e-9));

    auto delay_past = fit::validate(fresh, cell(0.31201, 0.061, 0.108), direct, bounds);
    CHECK_FALSE(delay_past.passed);
    CHECK(summary(delay_past, "delay").failed == 1);
    CHECK(summary(delay_past, "slew").failed == 0);

    auto slew_past = fit::validate(fresh, cell(0.310, 0.06151, 0.108), direct, bounds);
    CHECK_FALSE(slew_past.passed);
    CHECK(summary(slew_past, "slew").failed == 1);

    auto setup_past = fit::validate(fresh, cell(0.310, 0.061, 0.11001), direct, bounds);
    CHECK_FALSE(setup_past.passed);
    CHECK(summary(setup_past, "setup").failed == 1);

    // a fit with no ageing at all misses every increment though its values lie within 5% or 4 ps
    auto unaged = fit::validate(fresh, cell(0.300, 0.060, 0.100), direct, bounds);
    CHECK_FALSE(unaged.passed);
    CHECK(summary(unaged, "delay").worst_value.value_use() < 1);
    CHECK(summary(unaged, "delay").worst_increment.increment_use() > 1);

    // the value bound of a setup, 4 ps, with the increment bound met by a larger direct one
    CellTables far_direct = cell(0.310, 0.061, 0.140);
    CHECK(fit::validate(fresh, cell(0.310, 0.061, 0.1439), far_direct, bounds).passed);
    CHECK_FALSE(fit::validate(fresh, cell(0.310, 0.061, 0.1441), far_direct, bounds).passed);
    CHECK(summary(fit::validate(fresh, cell(0.310, 0.061, 0.1439), far_direct, bounds), "setup").worst_value.value_use() < 1);
    CHECK(summary(fit::validate(fresh, cell(0.310, 0.061, 0.1441), far_direct, bounds), "setup").worst_value.value_use() > 1);
}

TEST_CASE("a delay's value bound of 5% or 2 ps binds where its increment is large", "[validate]")
{
    // fresh 20 ps and direct 40 ps: the increment may miss by 4 ps, the value by only 2 ps
    fit::Bounds bounds;
    CellTables fresh = cell(0.020, 0.060, 0.100);
    fresh.shift_mV = 0;
    CellTables direct = cell(0.040, 0.060, 0.100);
    auto inside = fit::validate(fresh, cell(0.04199, 0.060, 0.100), direct, bounds);
    CHECK(inside.passed);
    auto past = fit::validate(fresh, cell(0.04201, 0.060, 0.100), direct, bounds);
    CHECK_FALSE(past.passed);
    CHECK(summary(past, "delay").worst_value.value_use() > 1);
    CHECK(summary(past, "delay").worst_increment.increment_use() < 1);

    // at 400 ps the value may miss by 5%, 20 ps, which the increment bound of 20% of 200 ps allows
    CellTables slow_fresh = cell(0.200, 0.060, 0.100);
    slow_fresh.shift_mV = 0;
    CellTables slow_direct = cell(0.400, 0.060, 0.100);
    CHECK(fit::validate(slow_fresh, cell(0.41999, 0.060, 0.100), slow_direct, bounds).passed);
    CHECK_FALSE(fit::validate(slow_fresh, cell(0.42001, 0.060, 0.100), slow_direct, bounds).passed);
}

TEST_CASE("the worst point is the one that uses the most of its limit, in either order", "[validate]")
{
    auto small_error_tight_limit = check(1.5, 2, 0.1, 1);    // 75% of its value limit
    auto large_error_loose_limit = check(10, 15, 0.9, 1);    // 67%
    CHECK(fit::worst_value({small_error_tight_limit, large_error_loose_limit}).value_error_ps == 1.5);
    CHECK(fit::worst_value({large_error_loose_limit, small_error_tight_limit}).value_error_ps == 1.5);
    CHECK(fit::worst_increment({small_error_tight_limit, large_error_loose_limit}).increment_error_ps == 0.9);
    CHECK(fit::worst_increment({large_error_loose_limit, small_error_tight_limit}).increment_error_ps == 0.9);
    CHECK(fit::worst_value({check(-3, 4, 0, 1), check(2, 4, 0, 1)}).value_error_ps == -3);
    CHECK_THROWS_AS(fit::worst_value({}), Error);
    CHECK_THROWS_AS(fit::worst_increment({}), Error);
}

TEST_CASE("tables that do not line up, or lack a value, fail the validation", "[validate]")
{
    fit::Bounds bounds;
    CellTables fresh = cell(0.300, 0.060, 0.100);
    fresh.shift_mV = 0;
    CellTables direct = cell(0.310, 0.061, 0.108);

    CellTables other_shift = cell(0.310, 0.061, 0.108);
    other_shift.shift_mV = 32.57;
    CHECK_THROWS_WITH(fit::validate(fresh, other_shift, direct, bounds), ContainsSubstring("32.57"));

    CellTables missing_arc = cell(0.310, 0.061, 0.108);
    missing_arc.arcs.pop_back();
    CHECK_THROWS_WITH(fit::validate(fresh, cell(0.31, 0.061, 0.108), missing_arc, bounds),
                      ContainsSubstring("D/CLK/setup_rising"));

    CellTables other_index = cell(0.310, 0.061, 0.108);
    other_index.arcs[0].tables[0].index_1.assign(1, 0.02);
    CHECK_THROWS_WITH(fit::validate(fresh, other_index, direct, bounds), ContainsSubstring("other indices"));

    CellTables empty = cell(0.310, std::numeric_limits<double>::quiet_NaN(), 0.108);
    CHECK_THROWS_WITH(fit::validate(fresh, empty, direct, bounds), ContainsSubstring("no value"));

    CellTables stranger = cell(0.310, 0.061, 0.108);
    stranger.cell = "case__dff_2";
    CHECK_THROWS_AS(fit::validate(fresh, cell(0.31, 0.061, 0.108), stranger, bounds), Error);
}

TEST_CASE("an arc misses when any of its points fails, and keeps its worst point, in either order", "[validate]")
{
    auto point = [](const std::string& arc, double value_error, double increment_error) {
        fit::PointCheck out = check(value_error, 4, increment_error, 1);
        out.arc = arc;
        return out;
    };
    fit::Validation validation;
    auto held = point("D/GATE/hold_falling", 0.5, 1.2);      // 120% of its increment limit
    auto worse = point("D/GATE/hold_falling", 4.4, 0.1);     // 110% of its value limit
    auto worst = point("D/GATE/hold_falling", 0.2, -1.67);   // 167%
    auto inside = point("Q/D/combinational", 3.9, 0.99);     // within both
    validation.points = {held, inside, worst, worse};
    auto misses = fit::missed_arcs(validation);
    REQUIRE(misses.size() == 1);
    CHECK(misses[0].arc == "D/GATE/hold_falling");
    CHECK(misses[0].failed == 3);
    CHECK(misses[0].worst.increment_error_ps == -1.67);

    validation.points = {worse, worst, held, inside};
    misses = fit::missed_arcs(validation);
    REQUIRE(misses.size() == 1);
    CHECK(misses[0].worst.increment_error_ps == -1.67);

    // a value error just past 4 ps alone makes a miss, and one just inside none
    validation.points = {point("Q/GATE/rising_edge", 4.01, 0), point("Q/D/combinational", 3.99, 0)};
    misses = fit::missed_arcs(validation);
    REQUIRE(misses.size() == 1);
    CHECK(misses[0].arc == "Q/GATE/rising_edge");
    CHECK(fit::missed_arcs(fit::Validation{}).empty());
}
