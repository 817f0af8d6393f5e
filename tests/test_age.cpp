#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/config.hpp"
#include "core/error.hpp"
#include "core/floor.hpp"
#include "spice/age.hpp"
#include "spice/netlist.hpp"
#include "stress/stress.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";

std::string fixture() { return source_dir() + "/tests/fixtures/netlist/" + dfxtp + ".spice"; }
std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/" + name; }

// gate source values of an aged netlist, by device, as printed
std::map<std::string, std::string> sources(const std::string& text)
{
    std::map<std::string, std::string> out;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) {
        if (line.rfind("Vnbti_", 0) != 0)
            continue;
        std::istringstream words(line);
        std::string name, plus, minus, dc, value;
        words >> name >> plus >> minus >> dc >> value;
        REQUIRE(dc == "DC");
        out[name.substr(6)] = value;
    }
    return out;
}

std::string written(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}

TEST_CASE("a gate source is gamma times the shift, with 17 digits and an exact zero", "[age]")
{
    CHECK(spice::source_value(0.5, 47.81) == "0.023905000000000003");
    CHECK(std::strtod(spice::source_value(0.5, 47.81).c_str(), nullptr) == 0.5 * 47.81 / 1000);
    CHECK(spice::source_value(0, 47.81) == "0");
    CHECK(spice::source_value(0.5, 0) == "0");
    CHECK_THROWS_AS(spice::source_value(1.0000001, 47.81), Error);
    CHECK_THROWS_AS(spice::source_value(0.5, -1), Error);
}

// the 10-year and 1-year netlists of dfxtp_1 as the age step writes them
TEST_CASE("every gate source of the 10-year netlist is 10^(1/6) times its 1-year value", "[age]")
{
    auto config = read_config(case_path("config/aged.toml"));
    auto gammas = stress::read_stress_file(case_path("age/dfxtp_1.csv"));
    auto one_year = config.library_corner("tt_025C_1v80_1y");
    auto ten_years = config.library_corner("tt_025C_1v80_10y");

    std::string text_1 = spice::aged_netlist(fixture(), dfxtp, gammas, one_year.shift_mV);
    std::string text_10 = spice::aged_netlist(fixture(), dfxtp, gammas, ten_years.shift_mV);
    auto values_1 = sources(text_1);
    auto values_10 = sources(text_10);

    // one source on every PMOS and none elsewhere
    auto subcircuit = spice::read_subcircuit(fixture(), dfxtp);
    int pmos = 0;
    for (const auto& device : subcircuit.devices)
        pmos += device.device_class == spice::DeviceClass::pmos;
    REQUIRE(pmos == 12);
    REQUIRE(values_1.size() == 12);
    REQUIRE(values_10.size() == 12);

    for (const auto& [device, value] : values_10) {
        INFO(device);
        if (gammas.at(device) == 0) {
            CHECK(value == "0");
            CHECK(values_1.at(device) == "0");
            continue;
        }
        double ratio = std::strtod(value.c_str(), nullptr) / std::strtod(values_1.at(device).c_str(), nullptr);
        CHECK(std::abs(ratio / 1.4677992676220695 - 1) < 1e-9);
    }

    // X3 is the CLK input PMOS at gamma 0.5: 0.5 times 47.81 mV is 23.905 mV, by hand
    CHECK(std::abs(std::strtod(values_10.at("X3").c_str(), nullptr) - 0.023905) < 1e-12);
    CHECK(text_10.find("X3 VPWR CLK_nbti_X3 a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt") != std::string::npos);
    CHECK(text_10.find("Vnbti_X3 CLK_nbti_X3 CLK DC ") != std::string::npos);
}

TEST_CASE("the aged netlist leaves NMOS devices and capacitors alone and still reads", "[age]")
{
    auto gammas = stress::read_stress_file(case_path("age/dfxtp_1.csv"));
    std::string text = spice::aged_netlist(fixture(), dfxtp, gammas, 47.81);
    std::string fresh = written(fixture());

    // every line of the fresh netlist that is no PMOS is kept as it was
    std::istringstream in(fresh);
    for (std::string line; std::getline(in, line);) {
        if (line.find("pfet") != std::string::npos)
            continue;
        INFO(line);
        CHECK(text.find(line + "\n") != std::string::npos);
    }

    auto path = scratch("aged-dfxtp_1.sp");
    std::ofstream(path) << text;
    auto aged = spice::read_subcircuit(path.string(), dfxtp);
    int sources = 0;
    for (const auto& device : aged.devices) {
        if (device.device_class == spice::DeviceClass::pmos)
            CHECK(device.nodes[1] == device.nodes[1].substr(0, device.nodes[1].find("_nbti_")) + "_nbti_" + device.name);
        sources += device.device_class == spice::DeviceClass::source;
    }
    CHECK(sources == 12);
}

TEST_CASE("a gate source follows its device's continuation line", "[age]")
{
    auto gammas = stress::read_stress_file(case_path("age/inv_case.csv"));
    std::string text = spice::aged_netlist(case_path("netlist/two_devices.spice"), "inv_case", gammas, 40);
    CHECK(text.find("X1 Y A_nbti_X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1\n+ l=0.15\nVnbti_X1 A_nbti_X1 A DC 0.02\n") !=
          std::string::npos);
}

TEST_CASE("an unknown model, a PMOS without gamma or a gamma on no PMOS stops the age step", "[age]")
{
    auto gammas = stress::read_stress_file(case_path("age/inv_case.csv"));
    CHECK_THROWS_WITH(spice::aged_netlist(case_path("netlist/unknown_model.spice"), "inv_case", gammas, 47.81),
                      ContainsSubstring("nokit_pfet"));
    CHECK_THROWS_WITH(spice::aged_netlist(case_path("netlist/two_devices.spice"), "inv_case",
                                          stress::read_stress_file(case_path("age/inv_case_nmos.csv")), 47.81),
                      ContainsSubstring("X0, which is no PMOS"));
    CHECK_THROWS_WITH(spice::aged_netlist(case_path("netlist/two_devices.spice"), "inv_case",
                                          stress::read_stress_file(case_path("age/inv_case_stranger.csv")), 47.81),
                      ContainsSubstring("X9, which is no PMOS"));
    CHECK_THROWS_WITH(spice::aged_netlist(case_path("netlist/two_devices.spice"), "inv_case", {}, 47.81),
                      ContainsSubstring("PMOS X1 of inv_case has no stress fraction"));
}

namespace {

CellTables setup_tables(double first, double second)
{
    Table table{"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.01, 0.5}, {0.01, 0.5},
                {{first, 0.2}, {0.3, second}}};
    Arc arc{"D", "CLK", "setup_rising", "", {table}};
    Arc hold{"D", "CLK", "hold_rising", "", {table}};
    return {"cell", "tt_025C_1v80", 0, "", {arc, hold}, {}, {}, {}};
}

}

TEST_CASE("the setup floor raises an aged setup below the fresh one, and only that", "[floor]")
{
    // aged below fresh at [0][0], fresh below aged at [1][1]
    auto aged = setup_tables(0.100, 0.450);
    auto fresh = setup_tables(0.120, 0.400);
    auto raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].arc == "D/CLK/setup_rising");
    CHECK(raised[0].index_1 == 0);
    CHECK(raised[0].index_2 == 0);
    CHECK(raised[0].aged_ns == 0.100);
    CHECK(raised[0].fresh_ns == 0.120);
    CHECK(aged.arcs[0].tables[0].values[0][0] == 0.120);
    CHECK(aged.arcs[0].tables[0].values[1][1] == 0.450);

    // the other order of the same pairs
    aged = setup_tables(0.120, 0.400);
    fresh = setup_tables(0.100, 0.450);
    raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].index_1 == 1);
    CHECK(raised[0].index_2 == 1);
    CHECK(aged.arcs[0].tables[0].values[0][0] == 0.120);
    CHECK(aged.arcs[0].tables[0].values[1][1] == 0.450);

    // hold is never floored
    CHECK(aged.arcs[1].tables[0].values[0][0] == 0.120);
}

namespace {

CellTables reset_tables(double first, double second)
{
    Table table{"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.01, 0.5}, {0.01, 0.5},
                {{first, 0.2}, {0.3, second}}};
    Arc recovery{"RESET_B", "CLK", "recovery_rising", "", {table}};
    Arc removal{"RESET_B", "CLK", "removal_rising", "", {table}};
    return {"cell", "tt_025C_1v80", 0, "", {recovery, removal}, {}, {}, {}};
}

}

TEST_CASE("setup and recovery tables are floored, hold and removal tables are not", "[floor]")
{
    CHECK(floored_type("setup_rising"));
    CHECK(floored_type("setup_falling"));
    CHECK(floored_type("recovery_rising"));
    CHECK_FALSE(floored_type("hold_rising"));
    CHECK_FALSE(floored_type("removal_rising"));
    CHECK_FALSE(floored_type("min_pulse_width"));
    CHECK_FALSE(floored_type("clear"));
    CHECK_FALSE(floored_type("rising_edge"));
}

TEST_CASE("the floor raises an aged recovery below the fresh one, and never a removal", "[floor]")
{
    // aged below fresh at [0][0], fresh below aged at [1][1]
    auto aged = reset_tables(-0.230, 0.010);
    auto fresh = reset_tables(-0.218, 0.002);
    auto raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].arc == "RESET_B/CLK/recovery_rising");
    CHECK(raised[0].index_1 == 0);
    CHECK(raised[0].index_2 == 0);
    CHECK(raised[0].aged_ns == -0.230);
    CHECK(raised[0].fresh_ns == -0.218);
    CHECK(aged.arcs[0].tables[0].values[0][0] == -0.218);
    CHECK(aged.arcs[0].tables[0].values[1][1] == 0.010);
    CHECK(aged.arcs[1].tables[0].values[0][0] == -0.230);

    // the other order of the same pairs
    aged = reset_tables(-0.218, 0.002);
    fresh = reset_tables(-0.230, 0.010);
    raised = floor_setup(aged, fresh);
    REQUIRE(raised.size() == 1);
    CHECK(raised[0].arc == "RESET_B/CLK/recovery_rising");
    CHECK(raised[0].index_1 == 1);
    CHECK(raised[0].index_2 == 1);
    CHECK(aged.arcs[0].tables[0].values[0][0] == -0.218);
    CHECK(aged.arcs[0].tables[0].values[1][1] == 0.010);
    CHECK(aged.arcs[1].tables[0].values[1][1] == 0.002);

    // only the recovery needs its fresh twin
    fresh = reset_tables(-0.230, 0.010);
    fresh.arcs.pop_back();
    CHECK_NOTHROW(floor_setup(aged, fresh));
    fresh.arcs.pop_back();
    CHECK_THROWS_WITH(floor_setup(aged, fresh), ContainsSubstring("no RESET_B/CLK/recovery_rising"));
}

TEST_CASE("the setup floor needs the fresh twin of every setup table", "[floor]")
{
    auto aged = setup_tables(0.1, 0.4);
    auto fresh = setup_tables(0.1, 0.4);
    fresh.arcs[0].tables[0].index_2[1] = 0.6;
    CHECK_THROWS_WITH(floor_setup(aged, fresh), ContainsSubstring("no fresh table on the same index"));
    fresh = setup_tables(0.1, 0.4);
    fresh.arcs.erase(fresh.arcs.begin());
    CHECK_THROWS_WITH(floor_setup(aged, fresh), ContainsSubstring("no D/CLK/setup_rising"));
}
