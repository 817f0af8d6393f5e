#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/cell.hpp"
#include "core/error.hpp"
#include "spice/netlist.hpp"
#include "stress/stress.hpp"
#include "scratch.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace {

const std::string root = RIVET_SOURCE_DIR;
const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";
const std::string dlxtp = "sky130_fd_sc_hd__dlxtp_1";

std::string fixture(const std::string& cell = dfxtp) { return root + "/tests/fixtures/netlist/" + cell + ".spice"; }
std::string case_path(const std::string& name) { return root + "/tests/cases/stress/" + name; }

std::string read(const std::string& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

double gamma_of(const std::vector<stress::DeviceStress>& stresses, const std::string& device)
{
    for (const auto& stress : stresses)
        if (stress.device == device)
            return stress.gamma;
    FAIL("no gamma for " << device);
    return -1;
}

}

TEST_CASE("a draw maps the generator's word to a bit by integer comparison", "[stress]")
{
    CHECK(stress::threshold(0) == 0);
    CHECK(stress::threshold(1) == 4294967296ull);
    CHECK(stress::threshold(0.5) == 2147483648ull);
    CHECK(stress::threshold(0.25) == 1073741824ull);
    CHECK_THROWS_AS(stress::threshold(1.0000001), Error);
    CHECK_THROWS_AS(stress::threshold(-1e-9), Error);

    // the first words of mt19937 seeded with 1 are 1791095845 and 4282876139
    auto cell = read_cell(root + "/cells/" + dfxtp + ".toml");
    stress::Settings settings;
    settings.cycles = 2;
    auto draws = stress::draw_data(cell, settings);
    REQUIRE(draws.size() == 1);
    CHECK(draws.at("D") == std::vector<int>{1, 0});
    cell.stress_probability["D"] = 1;
    CHECK(stress::draw_data(cell, settings).at("D") == std::vector<int>{1, 1});
    cell.stress_probability["D"] = 0;
    CHECK(stress::draw_data(cell, settings).at("D") == std::vector<int>{0, 0});
}

TEST_CASE("a data pin without a probability, or a probability past 1, stops the stress run", "[stress]")
{
    auto cell = read_cell(root + "/cells/" + dfxtp + ".toml");
    stress::Settings settings;
    cell.stress_probability.erase("D");
    CHECK_THROWS_WITH(stress::draw_data(cell, settings), ContainsSubstring("input D has no stress probability"));
    cell.stress_probability["D"] = 1.0001;
    CHECK_THROWS_WITH(stress::draw_data(cell, settings), ContainsSubstring("between 0 and 1"));
    cell.stress_probability["D"] = 0.5;
    cell.stress_probability["CLK"] = 0.5;
    CHECK_THROWS_WITH(stress::draw_data(cell, settings), ContainsSubstring("not a data input"));
}

// gamma of the CLK input PMOS is 0.50 by construction of the clock, and that of the D input
// PMOS is the share of cycles with D at 0, counted here from the draws (145 of the 190 kept cycles)
TEST_CASE("stress fractions of dfxtp_1 match the hand checks", "[stress]")
{
    stress::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = read_cell(root + "/cells/" + dfxtp + ".toml");
    request.cell.stress_probability["D"] = 0.25;
    request.netlist = fixture();
    auto folder = scratch("stress-hand");
    std::filesystem::remove_all(folder);
    request.runs_folder = folder.string();

    auto stresses = stress::run_stress(request);
    REQUIRE(stresses.size() == 12);
    CHECK_THAT(gamma_of(stresses, "X3"), WithinAbs(0.50, 0.02));
    CHECK_THAT(gamma_of(stresses, "X5"), WithinAbs(0.75, 0.05));

    auto draws = stress::draw_data(request.cell, request.settings).at("D");
    int zeros = 0;
    for (int cycle = request.settings.discarded; cycle < request.settings.cycles; ++cycle)
        zeros += draws[cycle] == 0;
    double share = double(zeros) / (request.settings.cycles - request.settings.discarded);
    CHECK_THAT(gamma_of(stresses, "X5"), WithinAbs(share, 0.01));
    for (const auto& stress : stresses) {
        CHECK(stress.gamma > 0);
        CHECK(stress.gamma < 1);
    }
}

TEST_CASE("a stress log with a missing, garbled or impossible gamma fails", "[stress]")
{
    auto subcircuit = spice::read_subcircuit(fixture(), dfxtp);
    auto good = stress::read_stress(read(case_path("good.out")), "good.out", subcircuit);
    REQUIRE(good.size() == 12);
    CHECK(good[1].device == "X3");
    CHECK(good[1].gate == "CLK");
    CHECK(good[1].gamma == 0.50027);
    CHECK_THROWS_WITH(stress::read_stress(read(case_path("missing.out")), "missing.out", subcircuit),
                      ContainsSubstring("no value printed for gamma.X17"));
    CHECK_THROWS_WITH(stress::read_stress(read(case_path("garbled.out")), "garbled.out", subcircuit),
                      ContainsSubstring("cannot read the value of gamma.X9"));
    CHECK_THROWS_WITH(stress::read_stress(read(case_path("failed.out")), "failed.out", subcircuit),
                      ContainsSubstring("measure failed"));
    CHECK_THROWS_WITH(stress::read_stress(read(case_path("past_one.out")), "past_one.out", subcircuit),
                      ContainsSubstring("outside 0 to 1"));
}

TEST_CASE("the stress file is read back exactly, and a garbled one fails", "[stress]")
{
    auto folder = scratch("stress-file");
    std::filesystem::create_directories(folder);
    std::string path = (folder / "cell.csv").string();
    stress::write_stress(path, {{"X3", "CLK", 0.50027}, {"X5", "D", 0}});
    auto gammas = stress::read_stress_file(path);
    CHECK(gammas.size() == 2);
    CHECK(gammas.at("X3") == 0.50027);
    CHECK(gammas.at("X5") == 0);

    CHECK_THROWS_WITH(stress::read_stress_file(case_path("nothing_here.csv")), ContainsSubstring("cannot read"));
    CHECK_THROWS_WITH(stress::read_stress_file(case_path("bad_header.csv")), ContainsSubstring("header"));
    CHECK_THROWS_WITH(stress::read_stress_file(case_path("past_one.csv")), ContainsSubstring("between 0 and 1"));
    CHECK_THROWS_WITH(stress::read_stress_file(case_path("short_row.csv")), ContainsSubstring("short_row.csv:3"));
    CHECK_THROWS_WITH(stress::read_stress_file(case_path("twice.csv")), ContainsSubstring("listed twice"));
    CHECK_THROWS_WITH(stress::read_stress_file(case_path("no_header.csv")), ContainsSubstring("no header"));
}

// gamma of the GATE input PMOS is 0.50 by construction of the clock; D changes half a period into
// each cycle, so the D input PMOS is stressed for half of each cycle by the data drawn for the cycle
// before and for the other half by its own, counted here from the draws
TEST_CASE("stress fractions of dlxtp_1, whose data change as the latch opens", "[stress]")
{
    stress::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = read_cell(root + "/cells/" + dlxtp + ".toml");
    request.netlist = fixture(dlxtp);
    auto folder = scratch("stress-latch");
    std::filesystem::remove_all(folder);
    request.runs_folder = folder.string();

    // run_stress also checks Q against the drawn data in every kept low phase
    auto stresses = stress::run_stress(request);
    REQUIRE(stresses.size() == 9);
    CHECK(gamma_of(stresses, "X5") > 0);
    CHECK_THAT(gamma_of(stresses, "X5"), WithinAbs(0.50, 0.02));

    const auto& settings = request.settings;
    auto draws = stress::draw_data(request.cell, settings).at("D");
    double low = 0;
    for (int cycle = settings.discarded; cycle < settings.cycles; ++cycle)
        low += 0.5 * (draws[cycle - 1] == 0) + 0.5 * (draws[cycle] == 0);
    double share = low / (settings.cycles - settings.discarded);
    CHECK_THAT(gamma_of(stresses, "X0"), WithinAbs(share, 0.01));
}

TEST_CASE("a latch's data change half a period after a flip-flop's", "[stress]")
{
    stress::Settings settings;
    settings.cycles = 3;
    settings.discarded = 1;
    std::map<std::string, std::vector<int>> draws = {{"D", {1, 0, 1}}};

    stress::Request latch;
    latch.root = root;
    latch.kit = "sky130_fd_sc_hd";
    latch.cell = read_cell(root + "/cells/" + dlxtp + ".toml");
    latch.netlist = fixture(dlxtp);
    latch.settings = settings;
    auto text = stress::stress_deck(latch, spice::read_subcircuit(latch.netlist, dlxtp), draws);
    CHECK_THAT(text, ContainsSubstring("vdata_d d 0 pwl(0 1.8\n+ 1.5e-08 1.8 1.51e-08 0\n+ 2.5e-08 0 2.51e-08 1.8)"));
    CHECK_THAT(text, ContainsSubstring("meas tran low_min_2 min v(q) from=2.01e-08 to=2.5e-08"));

    stress::Request flop = latch;
    flop.cell = read_cell(root + "/cells/" + dfxtp + ".toml");
    flop.netlist = fixture();
    text = stress::stress_deck(flop, spice::read_subcircuit(flop.netlist, dfxtp), draws);
    CHECK_THAT(text, ContainsSubstring("vdata_d d 0 pwl(0 1.8\n+ 1e-08 1.8 1.01e-08 0\n+ 2e-08 0 2.01e-08 1.8)"));

    // no cycle kept, none discarded, or a kind without a rule
    flop.settings.discarded = 0;
    CHECK_THROWS_WITH(stress::stress_deck(flop, spice::read_subcircuit(flop.netlist, dfxtp), draws),
                      ContainsSubstring("discard at least one cycle"));
    flop.settings.discarded = 3;
    CHECK_THROWS_WITH(stress::stress_deck(flop, spice::read_subcircuit(flop.netlist, dfxtp), draws),
                      ContainsSubstring("keep at least one"));
    flop.settings.discarded = 1;
    flop.cell.kind = "combinational";
    CHECK_THROWS_WITH(stress::stress_deck(flop, spice::read_subcircuit(flop.netlist, dfxtp), draws),
                      ContainsSubstring("whose stress run is not built yet"));
}

TEST_CASE("the stored output must equal the data drawn for the cycle before", "[stress]")
{
    auto cell = read_cell(root + "/cells/" + dlxtp + ".toml");
    stress::Settings settings;
    settings.cycles = 3;
    settings.discarded = 1;
    std::map<std::string, std::vector<int>> draws = {{"D", {1, 0, 1}}};
    auto check = [&](const std::string& name) {
        stress::check_storage(read(case_path(name)), name, cell, draws, settings);
    };

    // Q must lie above 1.62 V for a 1 and below 0.18 V for a 0
    CHECK_NOTHROW(check("storage_good.out"));
    CHECK_THROWS_WITH(check("storage_one_sags.out"), ContainsSubstring("cycle 1, where it must hold D = 1"));
    CHECK_THROWS_WITH(check("storage_zero_rises.out"), ContainsSubstring("cycle 2, where it must hold D = 0"));
    CHECK_THROWS_WITH(check("storage_missing.out"), ContainsSubstring("no value printed for low_max.2"));
    CHECK_THROWS_WITH(check("storage_garbled.out"), ContainsSubstring("low_min.2"));
    CHECK_THROWS_WITH(check("nothing_here.out"), ContainsSubstring("no value printed"));

    // the opposite data against the same levels
    draws = {{"D", {0, 1, 0}}};
    CHECK_THROWS_WITH(check("storage_good.out"), ContainsSubstring("cycle 1, where it must hold D = 0"));

    // a stored value that is no single pin, or no output that gives the state
    auto flop = read_cell(root + "/cells/" + dfxtp + ".toml");
    CHECK(stress::storage(flop).data == "D");
    CHECK(stress::storage(flop).output == "Q");
    flop.ff.next_state = "D & CLK";
    CHECK_THROWS_WITH(stress::storage(flop), ContainsSubstring("one input pin, not 'D & CLK'"));
    cell.pins.back().function = "IQ_N";
    CHECK_THROWS_WITH(stress::storage(cell), ContainsSubstring("no output gives the state IQ"));
}
