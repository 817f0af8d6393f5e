#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/cell.hpp"
#include "core/error.hpp"
#include "run/steps.hpp"
#include "spice/netlist.hpp"
#include "spice/runner.hpp"
#include "stress/stress.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using rivet::test::source_dir;

namespace {

const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";
const std::string dlxtp = "sky130_fd_sc_hd__dlxtp_1";
const std::string sdfxtp = "sky130_fd_sc_hd__sdfxtp_2";
const std::string dfrtp = "sky130_fd_sc_hd__dfrtp_4";

std::string fixture(const std::string& cell = dfxtp) { return source_dir() + "/tests/fixtures/netlist/" + cell + ".spice"; }
std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/stress/" + name; }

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
    auto cell = read_cell(source_dir() + "/cells/" + dfxtp + ".toml");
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
    auto cell = read_cell(source_dir() + "/cells/" + dfxtp + ".toml");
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
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = read_cell(source_dir() + "/cells/" + dfxtp + ".toml");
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
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = read_cell(source_dir() + "/cells/" + dlxtp + ".toml");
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
    latch.root = source_dir();
    latch.kit = "sky130_fd_sc_hd";
    latch.cell = read_cell(source_dir() + "/cells/" + dlxtp + ".toml");
    latch.netlist = fixture(dlxtp);
    latch.settings = settings;
    auto text = stress::stress_deck(latch, spice::read_subcircuit(latch.netlist, dlxtp), draws);
    CHECK_THAT(text, ContainsSubstring("vdata_d d 0 pwl(0 1.8\n+ 1.5e-08 1.8 1.51e-08 0\n+ 2.5e-08 0 2.51e-08 1.8)"));
    CHECK_THAT(text, ContainsSubstring("meas tran low_min_2 min v(q) from=2.01e-08 to=2.5e-08"));

    stress::Request flop = latch;
    flop.cell = read_cell(source_dir() + "/cells/" + dfxtp + ".toml");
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
    auto cell = read_cell(source_dir() + "/cells/" + dlxtp + ".toml");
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

    // a next state that reads the clock or the inverted state, a garbled one, a latch whose data_in
    // is no single pin, or no output that gives the state
    auto flop = read_cell(source_dir() + "/cells/" + dfxtp + ".toml");
    CHECK(stress::storage(flop).value.text() == "D");
    CHECK(stress::storage(flop).state == "IQ");
    CHECK(stress::storage(flop).output == "Q");
    CHECK_FALSE(stress::storage(flop).clear);
    flop.ff.next_state = "D & CLK";
    CHECK_THROWS_WITH(stress::storage(flop),
                      ContainsSubstring("uses CLK, which is neither a drawn data pin nor the state IQ"));
    flop.ff.next_state = "D & !IQ_N";
    CHECK_THROWS_WITH(stress::storage(flop), ContainsSubstring("uses IQ_N"));
    flop.ff.next_state = "D &";
    CHECK_THROWS_WITH(stress::storage(flop), ContainsSubstring("'D &', position 4"));
    CHECK(stress::storage(cell).value.text() == "D");
    cell.latch.data_in = "D & GATE";
    CHECK_THROWS_WITH(stress::storage(cell), ContainsSubstring("data_in is one input pin, not 'D & GATE'"));
    cell.latch.data_in = "D";
    cell.pins.back().function = "IQ_N";
    CHECK_THROWS_WITH(stress::storage(cell), ContainsSubstring("no output gives the state IQ"));
}

TEST_CASE("the stored output of sdfxtp_2 follows D with SCE low and SCD with SCE high", "[stress_storage]")
{
    auto cell = read_cell(source_dir() + "/cells/" + sdfxtp + ".toml");
    stress::Settings settings;
    settings.cycles = 5;
    settings.discarded = 1;

    // D and SCD differ in every cycle, so that following the wrong one shows
    std::map<std::string, std::vector<int>> draws = {
        {"D", {1, 0, 0, 1, 0}}, {"SCD", {0, 1, 1, 0, 1}}, {"SCE", {0, 0, 1, 1, 0}}};
    auto check = [&](const CellDescription& description, const std::string& name) {
        stress::check_storage(read(case_path(name)), name, description, draws, settings);
    };

    // Q is 1, 0, 1, 0 in cycles 1 to 4
    CHECK_NOTHROW(check(cell, "sdfxtp_storage.out"));
    CHECK_THROWS_WITH(check(cell, "sdfxtp_follows_d.out"),
                      ContainsSubstring("cycle 3, where it must hold (D&!SCE) | (SCD&SCE) = 1 "
                                        "(D=0, SCD=1, SCE=1 drawn for cycle 2)"));

    auto swapped = cell;
    swapped.ff.next_state = "(D&SCE) | (SCD&!SCE)";
    CHECK_THROWS_WITH(check(swapped, "sdfxtp_storage.out"),
                      ContainsSubstring("cycle 1, where it must hold (D&SCE) | (SCD&!SCE) = 0"));

    draws.erase("SCD");
    CHECK_THROWS_WITH(check(cell, "sdfxtp_storage.out"), ContainsSubstring("no draws for SCD"));
    draws["SCD"] = {0, 1, 1};
    CHECK_THROWS_WITH(check(cell, "sdfxtp_storage.out"), ContainsSubstring("the draws of SCD do not cover"));
    draws["SCD"] = {0, 1, 2, 0, 1};
    CHECK_THROWS_WITH(check(cell, "sdfxtp_storage.out"), ContainsSubstring("neither 0 nor 1"));
}

// IQ is unknown in cycle 0, so a cycle whose DE was low in the cycle before, with no decided
// cycle between, cannot be checked
TEST_CASE("a next state that keeps IQ is checked against the state of the cycle before", "[stress_storage]")
{
    auto cell = read_cell(case_path("sky130_fd_sc_hd__edfxtp_1.toml"));
    stress::Settings settings;
    settings.cycles = 4;
    settings.discarded = 1;
    std::map<std::string, std::vector<int>> draws;
    auto check = [&](const CellDescription& description) {
        stress::check_storage(read(case_path("edfxtp_storage.out")), "edfxtp_storage.out", description, draws,
                              settings);
    };

    // Q is 1, 1, 0 in cycles 1 to 3: D of cycle 0, IQ kept while DE is low, then D of cycle 2
    draws = {{"D", {1, 0, 0, 1}}, {"DE", {1, 0, 1, 0}}};
    CHECK_NOTHROW(check(cell));
    auto plain = cell;
    plain.ff.next_state = "D";
    CHECK_THROWS_WITH(check(plain), ContainsSubstring("cycle 2, where it must hold D = 0"));
    draws["D"] = {0, 0, 0, 1};
    CHECK_THROWS_WITH(check(cell), ContainsSubstring("cycle 1, where it must hold (D&DE) | (IQ&!DE) = 0"));
    draws = {{"D", {1, 1, 1, 1}}, {"DE", {1, 0, 1, 0}}};
    CHECK_THROWS_WITH(check(cell), ContainsSubstring("cycle 3, where it must hold (D&DE) | (IQ&!DE) = 1"));

    // undecided in a kept cycle, directly or carried over from a discarded one
    draws = {{"D", {1, 1, 0, 1}}, {"DE", {0, 1, 1, 0}}};
    CHECK_THROWS_WITH(check(cell), ContainsSubstring("the kept cycle 1 is undecided, because (D&DE) | (IQ&!DE) with "
                                                     "D=1, DE=0 drawn for cycle 0 depends on IQ"));
    settings.discarded = 2;
    CHECK_NOTHROW(check(cell));
    draws = {{"D", {1, 1, 0, 1}}, {"DE", {0, 0, 1, 0}}};
    CHECK_THROWS_WITH(check(cell), ContainsSubstring("the kept cycle 2 is undecided"));

    // a name that is neither a drawn pin nor the state
    cell.ff.next_state = "(D&DE) | (IQ_N&!DE)";
    CHECK_THROWS_WITH(check(cell), ContainsSubstring("uses IQ_N, which is neither a drawn data pin nor the state IQ"));
}

TEST_CASE("a kept cycle reached by an asserted clear fails the storage check", "[stress_storage]")
{
    auto cell = read_cell(source_dir() + "/cells/" + dfrtp + ".toml");
    REQUIRE(stress::storage(cell).clear);
    stress::Settings settings;
    settings.cycles = 3;
    settings.discarded = 1;
    std::map<std::string, std::vector<int>> draws;
    auto check = [&]() { stress::check_storage(read(case_path("storage_good.out")), "storage_good.out", cell, draws, settings); };

    // Q is 1, 0 in cycles 1 and 2, as for a clear held off
    draws = {{"D", {1, 0, 1}}, {"RESET_B", {1, 1, 1}}};
    CHECK_NOTHROW(check());
    draws["RESET_B"] = {1, 1, 0};
    CHECK_THROWS_WITH(check(), ContainsSubstring("the draws of cycle 2 assert the clear !RESET_B, which reaches the "
                                                 "kept cycle 2, and the storage check does not cover an active clear"));
    draws["RESET_B"] = {0, 1, 1};
    CHECK_THROWS_WITH(check(), ContainsSubstring("the draws of cycle 0 assert the clear !RESET_B, which reaches the "
                                                 "kept cycle 1"));
    settings.discarded = 2;
    CHECK_NOTHROW(check());
    draws.erase("RESET_B");
    CHECK_THROWS_WITH(check(), ContainsSubstring("no draws for RESET_B"));
}

// SCE drawn at 0.5 instead of held low, so that the run stores from both D and SCD
TEST_CASE("a short stress run of sdfxtp_2 with both scan levels stores the next state", "[stress_storage]")
{
    stress::Request request;
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = read_cell(source_dir() + "/cells/" + sdfxtp + ".toml");
    request.cell.stress_probability["SCE"] = 0.5;
    request.netlist = fixture(sdfxtp);
    request.settings.cycles = 24;
    request.settings.discarded = 4;
    auto folder = scratch("stress-scan");
    std::filesystem::remove_all(folder);
    request.runs_folder = folder.string();

    // the draws the kept cycles store from must pick D over a differing SCD, and the other way
    auto prepared = stress::prepare_stress(request);
    const auto& draws = prepared.draws;
    int from_d = 0, from_scd = 0;
    for (int cycle = request.settings.discarded - 1; cycle < request.settings.cycles - 1; ++cycle) {
        if (draws.at("D")[cycle] == draws.at("SCD")[cycle])
            continue;
        (draws.at("SCE")[cycle] ? from_scd : from_d) += 1;
    }
    REQUIRE(from_d > 0);
    REQUIRE(from_scd > 0);

    auto results = spice::run_decks({prepared.job}, request.runs_folder, 1);
    REQUIRE(results.size() == 1);
    std::vector<stress::DeviceStress> stresses;
    CHECK_NOTHROW(stresses = stress::finish_stress(request, prepared, results.front()));
    CHECK(stresses.size() == 17);

    auto swapped = request.cell;
    swapped.ff.next_state = "(D&SCE) | (SCD&!SCE)";
    CHECK_THROWS_WITH(stress::check_storage(results.front().log, results.front().log_path, swapped, draws,
                                            request.settings),
                      ContainsSubstring("where it must hold (D&SCE) | (SCD&!SCE)"));
}

TEST_CASE("the stress report names the inputs held at one level and the PMOS that never switched", "[stress]")
{
    auto folder = scratch("stress-report");
    std::filesystem::remove_all(folder);
    run::Paths paths;
    paths.root = folder.string();
    stress::Request request;
    request.cell = read_cell(source_dir() + "/cells/" + sdfxtp + ".toml");
    auto report = [&](const std::vector<stress::DeviceStress>& stresses) {
        run::write_stress_step(paths, request, stresses);
        return read(paths.report("stress." + request.cell.name + ".rst"));
    };

    // 1e-07 prints as itself with six significant digits, so X9 is not listed
    auto text = report({{"X4", "SCE", 0}, {"X8", "CLK", 0.50027}, {"X9", "SCE", 1e-7}});
    CHECK_THAT(text, ContainsSubstring("kept cycles.\n\nSCE is held at 0 in every cycle. X4 (gate SCE) has a gamma "
                                       "of exactly 0 or 1 to six significant digits, so its gate did not switch to "
                                       "the other side of half the supply below source or drain in the measured "
                                       "cycles.\n\n.. csv-table::"));
    text = report({{"X4", "SCE", 0}, {"X9", "SCE", 0.9999996}, {"X8", "CLK", 0.5}});
    CHECK_THAT(text, ContainsSubstring("X4 (gate SCE) and X9 (gate SCE) have a gamma"));
    request.cell.stress_probability["D"] = 1;
    text = report({{"X8", "CLK", 0.5}});
    CHECK_THAT(text, ContainsSubstring("kept cycles.\n\nD is held at 1 and SCE is held at 0 in every cycle.\n\n.. "));

    // nothing held, nothing added
    request.cell.stress_probability = {{"D", 0.5}, {"SCD", 0.5}, {"SCE", 0.5}};
    text = report({{"X4", "SCE", 0}});
    CHECK_THAT(text, ContainsSubstring("kept cycles.\n\n.. csv-table::"));
    CHECK_THAT(text, !ContainsSubstring("held at"));
}
