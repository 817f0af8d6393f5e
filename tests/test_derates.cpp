#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "fit/derates.hpp"
#include "scratch.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

// a one-row table whose increment at 10 mV is the one given, point by point
void add_table(CellTables& fresh, fit::CellFit& fitted, const std::string& arc_key, Table table,
               const std::vector<double>& increments_at_10mV)
{
    fit::TableFit table_fit{table.name, {{}}};
    for (double increment : increments_at_10mV)
        table_fit.points[0].push_back({increment / 10, 0, 0});
    for (auto& arc : fresh.arcs)
        if (arc.key() == arc_key)
            arc.tables.push_back(table);
    for (auto& arc : fitted.arcs)
        if (arc.key == arc_key)
            arc.tables.push_back(table_fit);
}

struct Case {
    CellTables fresh;
    fit::CellFit fitted;
};

Case derate_case()
{
    Case out;
    out.fresh.cell = out.fitted.cell = "case__dff_1";
    out.fresh.corner = out.fitted.corner = "tt_025C_1v80";
    out.fitted.shifts_mV = {20, 60, 80};
    out.fresh.arcs = {{"Q", "CLK", "rising_edge", "non_unate", {}}, {"D", "CLK", "setup_rising", "", {}}};
    out.fitted.arcs = {{"Q/CLK/rising_edge", {}}, {"D/CLK/setup_rising", {}}};

    // cell_fall: below 10 ps, a change of sign, more than half its fresh value, and two that enter
    add_table(out.fresh, out.fitted, "Q/CLK/rising_edge",
              {"cell_fall", "input_net_transition", "total_output_net_capacitance", {0.01}, {0.001, 0.002, 0.004, 0.008, 0.016},
               {{0.008, 0.012, 0.020, 0.100, 0.200}}},
              {0.001, -0.015, 0.011, 0.004, 0.010});
    add_table(out.fresh, out.fitted, "Q/CLK/rising_edge",
              {"cell_rise", "input_net_transition", "total_output_net_capacitance", {0.01}, {0.001, 0.002, 0.004, 0.008, 0.016},
               {{0.150, 0.160, 0.170, 0.180, 0.190}}},
              {0.003, 0.003, 0.003, 0.003, 0.003});

    // setup: one point ages below fresh and one above, in each order
    add_table(out.fresh, out.fitted, "D/CLK/setup_rising",
              {"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.01}, {0.01, 0.5}, {{0.050, 0.120}}},
              {-0.002, 0.003});
    add_table(out.fresh, out.fitted, "D/CLK/setup_rising",
              {"fall_constraint", "related_pin_transition", "constrained_pin_transition", {0.01}, {0.01, 0.5}, {{0.080, 0.140}}},
              {0.001, -0.004});
    return out;
}

// sources the derate file in tclsh and prints one value
std::string tcl_value(const std::string& file, const std::string& keys)
{
    auto script = scratch("derates-" + std::to_string(std::hash<std::string>{}(keys)) + ".tcl");
    std::ofstream(script) << "source {" << file << "}\nputs [dict get $rivet_age_derates " << keys << "]\n";
    std::string command = "tclsh " + script.string() + " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    REQUIRE(pipe != nullptr);
    std::string out;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        out += buffer;
    int status = pclose(pipe);
    std::filesystem::remove(script);
    REQUIRE(status == 0);
    if (!out.empty() && out.back() == '\n')
        out.pop_back();
    return out;
}

std::vector<double> tcl_numbers(const std::string& text)
{
    std::vector<double> out;
    std::istringstream stream(text);
    std::string word;
    while (stream >> word) {
        while (!word.empty() && (word.front() == '{'))
            word.erase(0, 1);
        while (!word.empty() && (word.back() == '}'))
            word.pop_back();
        if (!word.empty())
            out.push_back(std::stod(word));
    }
    return out;
}

}

TEST_CASE("a point enters a ratio only at 10 ps or more, with one sign and at most half its value", "[derates]")
{
    CHECK_FALSE(fit::enters_ratio(0.0099, 0.0100));
    CHECK(fit::enters_ratio(0.0100, 0.0105));
    CHECK_FALSE(fit::enters_ratio(0.100, -0.001));
    CHECK_FALSE(fit::enters_ratio(-0.020, 0.001));
    CHECK(fit::enters_ratio(-0.100, -0.120));
    CHECK(fit::enters_ratio(0.100, 0.1499));
    CHECK_FALSE(fit::enters_ratio(0.100, 0.1501));
    CHECK(fit::enters_ratio(0.100, 0.0501));
    CHECK_FALSE(fit::enters_ratio(0.100, 0.0499));
}

TEST_CASE("late is the greatest ratio and early the least, in either order", "[derates]")
{
    auto forward = fit::ratio_summary({0.100, 0.200}, {0.103, 0.210});
    auto backward = fit::ratio_summary({0.200, 0.100}, {0.210, 0.103});
    for (const auto& summary : {forward, backward}) {
        CHECK(summary.any);
        CHECK_THAT(summary.late, WithinAbs(1.05, 1e-12));
        CHECK_THAT(summary.early, WithinAbs(1.03, 1e-12));
        CHECK(summary.counted == 0);
    }
    auto none = fit::ratio_summary({0.005}, {0.006});
    CHECK_FALSE(none.any);
    CHECK(none.counted == 1);
    CHECK_THROWS_AS(fit::ratio_summary({0.1, 0.2}, {0.1}), Error);
}

TEST_CASE("the derate file counts the points that cannot enter a ratio and floors setup at zero", "[derates]")
{
    auto case_ = derate_case();
    auto file = scratch("derates.tcl");
    std::ofstream(file) << fit::derate_tcl(case_.fresh, case_.fitted, "tt_025C_1v80_10y", 10, "test");
    std::string prefix = "case__dff_1 tt_025C_1v80_10y arcs ";

    // delay ratios over cell_rise and cell_fall at the one slew: cell_fall's 8 ps, its sign change and its
    // 55% increment are counted, and the late and early ratios come from the other seven points
    CHECK(tcl_value(file, prefix + "Q/CLK/rising_edge delay_counted") == "3");
    CHECK_THAT(tcl_numbers(tcl_value(file, prefix + "Q/CLK/rising_edge delay_late")).at(0), WithinAbs(1.05, 1e-6));
    CHECK_THAT(tcl_numbers(tcl_value(file, prefix + "Q/CLK/rising_edge delay_early")).at(0), WithinAbs(1.015789, 1e-6));
    std::string carried = tcl_value(file, prefix + "Q/CLK/rising_edge delay_carried_ps");
    CHECK_THAT(carried, ContainsSubstring("cell_fall 0 0 1.0000") && ContainsSubstring("cell_fall 0 1 -15.0000") &&
                            ContainsSubstring("cell_fall 0 2 11.0000"));

    // never lower: both setup tables hold one point below fresh, first in one order, then the other
    for (const char* table : {"rise_constraint", "fall_constraint"})
        for (double increment : tcl_numbers(tcl_value(file, prefix + "D/CLK/setup_rising tables " + table + " increment_ps")))
            CHECK(increment >= 0);
    CHECK(tcl_numbers(tcl_value(file, prefix + "D/CLK/setup_rising tables rise_constraint increment_ps")) ==
          std::vector<double>{0, 3});
    CHECK(tcl_numbers(tcl_value(file, prefix + "D/CLK/setup_rising tables fall_constraint increment_ps")) ==
          std::vector<double>{1, 0});
    std::string floored = tcl_value(file, prefix + "D/CLK/setup_rising floored");
    CHECK_THAT(floored, ContainsSubstring("rise_constraint 0 0 -2.0000") && ContainsSubstring("fall_constraint 0 1 -4.0000"));
    CHECK(tcl_numbers(tcl_value(file, prefix + "D/CLK/setup_rising greatest_increment_ps")) == std::vector<double>{3});
    CHECK(tcl_numbers(tcl_value(file, prefix + "D/CLK/setup_rising least_increment_ps")) == std::vector<double>{0});

    // the fitted coefficients stay as fitted, below zero too
    CHECK_THAT(tcl_numbers(tcl_value(file, prefix + "D/CLK/setup_rising tables rise_constraint b1")).at(0),
               WithinAbs(-0.0002, 1e-12));
    std::filesystem::remove(file);
}

TEST_CASE("derates of another cell's fit are refused", "[derates]")
{
    auto case_ = derate_case();
    case_.fitted.cell = "case__dff_2";
    CHECK_THROWS_AS(fit::derate_tcl(case_.fresh, case_.fitted, "tt_025C_1v80_10y", 10, "test"), Error);
}
