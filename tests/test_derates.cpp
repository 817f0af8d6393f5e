#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "core/config.hpp"
#include "fit/derates.hpp"
#include "run/paths.hpp"
#include "run/write.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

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

TEST_CASE("a derate file's fit is read back by arc and table, and a garbled one fails", "[derates]")
{
    std::string cases = rivet::test::source_dir() + "/tests/cases/derates/";
    auto fit = fit::read_derate_fit(cases + "fit.tcl", "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80");
    CHECK(fit.corner == "tt_025C_1v80");
    CHECK(fit.shifts_mV == std::vector<double>{20, 60, 80});
    REQUIRE(fit.arcs.size() == 2);
    CHECK(fit.arcs[0].key == "D/CLK/setup_rising");
    REQUIRE(fit.arcs[0].tables.size() == 1);
    const auto& points = fit.arcs[0].tables[0].points;
    REQUIRE(points.size() == 2);
    CHECK(points[1][0].b1 == 3e-05);
    CHECK(points[1][1].b2 == -4e-08);
    CHECK(points[0][1].b2 == 2e-08);
    REQUIRE(fit.arcs[1].tables.at(0).points.size() == 1);
    CHECK(fit.arcs[1].tables[0].points[0][2].b1 == 7e-05);

    auto refused = [&](const std::string& name) {
        return fit::read_derate_fit(cases + name, "sky130_fd_sc_hd__dfxtp_1", "tt_025C_1v80");
    };
    CHECK_THROWS_WITH(refused("absent.tcl"), ContainsSubstring("no derate file"));
    CHECK_THROWS_WITH(refused("garbled.tcl"), ContainsSubstring("garbled.tcl:5: D/CLK/setup_rising rise_constraint b1"));
    CHECK_THROWS_WITH(refused("shapes.tcl"), ContainsSubstring("different shapes"));
    CHECK_THROWS_WITH(refused("no_b2.tcl"), ContainsSubstring("has b1 and no b2"));
    CHECK_THROWS_WITH(refused("other_cell.tcl"), ContainsSubstring("other_cell.tcl:5: not a line of the derates"));
    CHECK_THROWS_WITH(refused("no_shifts.tcl"), ContainsSubstring("no training shifts"));
}

namespace {

// lib/release with its configuration in a scratch tree, where the derate files are written again
std::filesystem::path release_copy(const std::string& name)
{
    auto root = scratch(name);
    std::filesystem::remove_all(root);
    std::filesystem::create_directories(root / "config");
    std::filesystem::create_directories(root / "lib");
    std::string source = rivet::test::source_dir();
    std::filesystem::copy_file(source + "/config/release.toml", root / "config/release.toml");
    std::filesystem::copy(source + "/lib/release", root / "lib/release", std::filesystem::copy_options::recursive);
    return root;
}

std::string text_of(const std::filesystem::path& path)
{
    std::ifstream in(path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}

// the 10-year fit written again at 10 years from the fresh library must give the committed file,
// all but the generator's line; the check against the aged library fails 0.0011 ps off and not
// 0.0009 ps off
TEST_CASE("the derate files of lib/release written again from their own fit and the fresh library are the committed "
          "ones, and a fit off the aged library fails",
          "[derates][release]")
{
    auto root = release_copy("release-derates");
    run::Paths paths{root.string()};
    RunConfig config = read_config(root.string() + "/config/release.toml");
    std::string folder = "lib/release/derates/tt_025C_1v80/";
    std::map<std::string, std::string> committed;
    for (const auto& cell : config.cells)
        committed[cell] = text_of(root / (folder + cell + ".10y.tcl"));
    run::write_release_derates(paths, config, "tt_025C_1v80_10y", "10y");
    for (const auto& cell : config.cells) {
        std::string written = text_of(root / (folder + cell + ".10y.tcl"));
        INFO(cell);
        CHECK_THAT(written, ContainsSubstring("(rivet-age derates --corner tt_025C_1v80_10y --fit-from 10y)"));
        CHECK(written.substr(written.find('\n')) == committed[cell].substr(committed[cell].find('\n')));
    }

    // one entry of dfxtp_1's setup in the 1-year library moved by just under and just over the limit,
    // and then the last entry of the library, dlxtp_1's, while dfxtp_1's is put back: no file is
    // written when a later cell fails
    auto library = root / "lib/release/tt_025C_1v80_1y.lib";
    std::string text = text_of(library);
    auto moved = [&](std::size_t values, double ps) {
        auto end = text.find_first_of(",\"", values);
        double value = std::stod(text.substr(values, end - values));
        char number[32];
        std::snprintf(number, sizeof number, "%.10f", value + ps * 1e-3);
        std::ofstream(library) << text.substr(0, values) + number + text.substr(end);
    };
    auto setup = text.find("values(\"", text.find("timing_type : \"setup_rising\"")) + 8;
    moved(setup, 0.0009);
    CHECK_NOTHROW(run::write_release_derates(paths, config, "tt_025C_1v80_1y", "10y"));
    moved(setup, 0.0011);
    CHECK_THROWS_WITH(run::write_release_derates(paths, config, "tt_025C_1v80_1y", "10y"),
                      ContainsSubstring("sky130_fd_sc_hd__dfxtp_1 D/CLK/setup_rising rise_constraint [0][0]"));

    auto last = text.rfind("values(\"") + 8;
    moved(last, 0.0011);
    auto first_file = root / (folder + "sky130_fd_sc_hd__dfxtp_1.1y.tcl");
    std::filesystem::remove(first_file);
    CHECK_THROWS_WITH(run::write_release_derates(paths, config, "tt_025C_1v80_1y", "10y"),
                      ContainsSubstring("sky130_fd_sc_hd__dlxtp_1"));
    CHECK_FALSE(std::filesystem::exists(first_file));
    std::filesystem::remove_all(root);
}

TEST_CASE("a carrying release copies each carried cell's derate file of the age, and stops at a cell without one",
          "[derates][release]")
{
    auto root = release_copy("carry-derates");
    run::Paths paths{root.string()};
    std::vector<std::string> carried = {"sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlxtp_1"};
    run::carry_derate_files(paths, "tt_025C_1v80", "10y", carried);
    for (const auto& cell : carried)
        CHECK(text_of(paths.derates("tt_025C_1v80", cell, "10y")) ==
              text_of(root / ("lib/release/derates/tt_025C_1v80/" + cell + ".10y.tcl")));

    std::filesystem::remove(root / "lib/release/derates/tt_025C_1v80/sky130_fd_sc_hd__dlxtp_1.10y.tcl");
    std::filesystem::remove_all(root / "build");
    CHECK_THROWS_WITH(run::carry_derate_files(paths, "tt_025C_1v80", "10y", carried),
                      ContainsSubstring("no derate file of the carried cell sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80_10y"));
    CHECK_FALSE(std::filesystem::exists(paths.derates("tt_025C_1v80", "sky130_fd_sc_hd__dfxtp_1", "10y")));
    std::filesystem::remove_all(root);
}
