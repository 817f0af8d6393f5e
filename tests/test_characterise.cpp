#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "core/error.hpp"
#include "spice/age.hpp"
#include "stress/stress.hpp"
#include "scratch.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("the simulation step is the smaller of 20 ps and a tenth of the slew", "[characterise]")
{
    CHECK(characterise::max_step(0.2) == 20e-12);
    CHECK(characterise::max_step(0.2001) == 20e-12);
    CHECK(std::abs(characterise::max_step(0.1999) - 19.99e-12) < 1e-18);
    CHECK(std::abs(characterise::max_step(0.01) - 1e-12) < 1e-18);
}

TEST_CASE("a pulse width is the wider of the two captured values", "[characterise]")
{
    CHECK(characterise::worst_pulse(0.1615, 0.2038) == 0.2038);
    CHECK(characterise::worst_pulse(0.2038, 0.1615) == 0.2038);
}

TEST_CASE("a delay transient must sit within 10% of its rails before each edge", "[characterise]")
{
    double vdd = 1.8;
    CHECK_NOTHROW(characterise::check_settled("p", 0.1799, 1.6201, 0.1799, vdd));
    CHECK_THROWS_WITH(characterise::check_settled("p", 0.1801, 1.6201, 0.1799, vdd), ContainsSubstring("p did not settle"));
    CHECK_THROWS_AS(characterise::check_settled("p", 0.1799, 1.6199, 0.1799, vdd), Error);
    CHECK_THROWS_AS(characterise::check_settled("p", 0.1799, 1.6201, 0.1801, vdd), Error);
}

TEST_CASE("edges may not overlap, and clock and data breakpoints keep 0.1 ps apart", "[characterise]")
{
    using characterise::Edge;
    std::vector<Edge> clock = {{1e-9, 10e-12}, {2e-9, 10e-12}};
    // the clock's first ramp ends at 1.005 ns
    CHECK_NOTHROW(characterise::check_edges(clock, {{1.005e-9 + 0.11e-12 + 5e-12, 10e-12}}, "p"));
    CHECK_THROWS_WITH(characterise::check_edges(clock, {{1.005e-9 + 0.09e-12 + 5e-12, 10e-12}}, "p"),
                      ContainsSubstring("clock edge 1 and data edge 1 of p meet"));
    CHECK_THROWS_WITH(characterise::check_edges({{1e-9, 10e-12}, {1.009e-9, 10e-12}}, {}, "p"),
                      ContainsSubstring("clock edge 2 of p overlaps"));
    CHECK_THROWS_WITH(characterise::check_edges(clock, {{3e-9, 10e-12}, {2.995e-9, 10e-12}}, "p"),
                      ContainsSubstring("data edge 2 of p overlaps"));
}

namespace {

// the least offset of a sweep from which every sample passes the flip-flop criterion,
// judged here apart from the deck's own search
double swept_boundary(const characterise::SweepRecord& sweep, double degrade)
{
    std::vector<bool> pass;
    for (std::size_t k = 0; k < sweep.offsets_ns.size(); ++k) {
        bool level = std::abs(sweep.levels[k] - sweep.want) < 0.1 * sweep.vdd;
        pass.push_back(level && sweep.delays_ns[k] >= 0 && sweep.delays_ns[k] <= degrade * sweep.reference_ns);
    }
    if (pass.empty() || pass.front() || !pass.back())
        FAIL("the sweep does not bracket the boundary, so it decides nothing");
    std::size_t first = pass.size() - 1;
    while (first > 0 && pass[first - 1])
        --first;
    return sweep.offsets_ns[first];
}

}

TEST_CASE("a fine sweep of data offsets agrees with the searched setup within 1 ps", "[characterise][ngspice][kit]")
{
    std::string root = RIVET_SOURCE_DIR;
    auto work = scratch("setup-sweep");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);
    std::string extract = "cd " + root + " && signoff extract signoff/ci.toml sky130_fd_sc_hd__dfxtp_1 --to " +
                          work.string() + " > " + (work / "extract.log").string() + " 2>&1";
    REQUIRE(std::system(extract.c_str()) == 0);

    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = "sky130_fd_sc_hd__dfxtp_1";
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = (work / "sky130_fd_sc_hd__dfxtp_1.spice").string();
    request.runs_folder = (work / "runs").string();
    std::string point = "setup_rising_d_rise_constraint_0_1";
    request.only = {point};

    std::vector<characterise::Report> reports;
    auto searched = characterise::characterise({request}, 1, reports);
    double setup_ns = searched[0].arcs[1].tables[0].values[0][1];
    REQUIRE(searched[0].arcs[1].timing_type == "setup_rising");

    request.sweep = {(setup_ns - 0.002) * 1e-9, (setup_ns + 0.002) * 1e-9, 17};
    characterise::characterise({request}, 1, reports);
    REQUIRE(reports[0].sweeps.size() == 1);
    double swept_ns = swept_boundary(reports[0].sweeps[0], request.limits.degrade);
    CHECK(std::abs(swept_ns - setup_ns) <= 0.001);
}

// a regression case pinned to ngspice 45: on the 10-year netlist of the CI sample, the
// search of this point tries an offset of 837.5 ps, where the transient stops with
// "timestep too small" at the capture edge's first breakpoint
TEST_CASE("a transient that stops short runs once more with half the step", "[characterise][ngspice][kit]")
{
    std::string root = RIVET_SOURCE_DIR;
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    auto work = scratch("retry");
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);
    std::string netlist = (work / (cell + ".sp")).string();
    std::ofstream(netlist) << spice::aged_netlist(root + "/tests/fixtures/netlist/" + cell + ".spice", cell,
                                                  stress::read_stress_file(root + "/tests/cases/stress/dfxtp_1_stress_run.csv"),
                                                  47.81);

    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = cell;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.shift_mV = 47.81;
    request.netlist = netlist;
    request.runs_folder = (work / "runs").string();
    request.only = {"setup_rising_d_fall_constraint_0_1"};

    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports);
    REQUIRE(reports[0].searches.size() == 1);
    CHECK(reports[0].searches[0].retries == 1);
    double setup_ns = tables[0].arcs[1].tables[1].values[0][1];
    REQUIRE(tables[0].arcs[1].tables[1].name == "fall_constraint");
    CHECK(setup_ns > 0.30);
    CHECK(setup_ns < 0.40);
}
