#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "core/error.hpp"
#include "spice/age.hpp"
#include "spice/measures.hpp"
#include "spice/runner.hpp"
#include "stress/stress.hpp"
#include "fixture_request.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

TEST_CASE("a pulse width is the wider of the two captured values", "[characterise]")
{
    CHECK(characterise::worst_pulse(0.1615, 0.2038) == 0.2038);
    CHECK(characterise::worst_pulse(0.2038, 0.1615) == 0.2038);
}

// a fall timed from 1.70 V at 160 fF was 32 to 46 ps fast, so every delay must start each timed edge
// within 1% of VDD, 18 mV, of its rail, while its end level keeps the 10% of the other rules
TEST_CASE("a delay transient must start each timed edge within 1% of its rail", "[characterise]")
{
    double vdd = 1.8;
    CHECK_NOTHROW(characterise::check_settled("p", 0.0179, 1.7821, 0.1799, vdd));
    CHECK_THROWS_WITH(characterise::check_settled("p", 0.0181, 1.7821, 0.0, vdd),
                      ContainsSubstring("p: Q stood at 0.0181 V before its timed rise"));
    CHECK_THROWS_WITH(characterise::check_settled("p", 0.0, 1.7819, 0.0, vdd),
                      ContainsSubstring("p: Q stood at 1.7819 V before its timed fall"));
    CHECK_THROWS_WITH(characterise::check_settled("p", 0.0, 1.70266, 0.0, vdd), ContainsSubstring("5.41% of VDD"));
    CHECK_THROWS_AS(characterise::check_settled("p", 0.0, 1.8, 0.1801, vdd), Error);
    CHECK_THROWS_AS(characterise::check_settled("p", std::nan(""), 1.8, 0.0, vdd), Error);
    CHECK_THROWS_AS(characterise::check_settled("p", 0.0, std::nan(""), 0.0, vdd), Error);
    CHECK_THROWS_AS(characterise::check_settled("p", 0.0, 1.8, std::nan(""), vdd), Error);
}

TEST_CASE("a delay point that starts off its rail fails its deck with the arc, slew and load named", "[characterise]")
{
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    auto request = rivet::test::fixture_request(cell);
    request.delays_only = true;
    request.only = {"delay_0_6"};

    std::map<std::string, double> values;
    for (const auto& name : characterise::expected_measures(request))
        values[name] = 0.5;
    values["delay_0_6.low"] = 0.0179;
    values["delay_0_6.high"] = 1.7821;
    values["delay_0_6.end"] = 0;
    characterise::Report report;
    CHECK_NOTHROW(characterise::tables_from_measures(request, values, report));

    const std::string where = "Q/CLK/rising_edge at input_net_transition 0.01 ns and total_output_net_capacitance "
                              "0.162058 pF (delay_0_6)";
    values["delay_0_6.high"] = 1.7819;
    CHECK_THROWS_WITH(characterise::tables_from_measures(request, values, report),
                      ContainsSubstring(where + ": Q stood at 1.7819 V before its timed fall"));
    values["delay_0_6.high"] = 1.8;
    values["delay_0_6.low"] = 0.0181;
    CHECK_THROWS_WITH(characterise::tables_from_measures(request, values, report),
                      ContainsSubstring(where + ": Q stood at 0.0181 V before its timed rise"));

    // a level that the deck did not print, or printed garbled, fails as well
    values.erase("delay_0_6.low");
    CHECK_THROWS_WITH(characterise::tables_from_measures(request, values, report), ContainsSubstring("no value of delay_0_6.low"));
    CHECK_THROWS_WITH(spice::read_measures("delay_0_6.low = 1.7O\n", "deck.log", {"delay_0_6.low"}),
                      ContainsSubstring("cannot read the value of delay_0_6.low"));
}

TEST_CASE("the clear table takes the slowest side state", "[characterise]")
{
    CHECK(characterise::slowest_side({1, 2}, "p") == 1);
    CHECK(characterise::slowest_side({2, 1}, "p") == 0);
    CHECK(characterise::slowest_side({0.0841, 0.0843, 0.0842, 0.0840}, "p") == 1);
    CHECK_THROWS_WITH(characterise::slowest_side({}, "p"), ContainsSubstring("p has no side state"));
    CHECK_THROWS_WITH(characterise::slowest_side({1, std::nan(""), 2}, "p"),
                      ContainsSubstring("side state 1 is not a number"));
    CHECK_THROWS_AS(characterise::slowest_side({std::nan("")}, "p"), Error);
}

TEST_CASE("the clear arc is timed at every side state of the clock and the data", "[characterise]")
{
    auto sides = characterise::clear_sides();
    REQUIRE(sides.size() == 4);
    std::set<std::string> names;
    for (const auto& side : sides)
        names.insert(side.name());
    CHECK(names == std::set<std::string>{"clk0_d0", "clk0_d1", "clk1_d0", "clk1_d1"});
}

TEST_CASE("a clear transient needs Q high before the reset edge and low at the end", "[characterise]")
{
    double vdd = 1.8;
    CHECK_NOTHROW(characterise::check_cleared("p", 1.8, 0.0, vdd));
    CHECK_THROWS_WITH(characterise::check_cleared("p", 0.0, 0.0, vdd), ContainsSubstring("p: Q stood at 0 V") &&
                                                                       ContainsSubstring("not high"));
    CHECK_THROWS_WITH(characterise::check_cleared("p", 1.8, 1.8, vdd), ContainsSubstring("did not clear"));

    // 10% of VDD either side
    CHECK_NOTHROW(characterise::check_cleared("p", 1.6201, 0.1799, vdd));
    CHECK_THROWS_AS(characterise::check_cleared("p", 1.6199, 0.1799, vdd), Error);
    CHECK_THROWS_AS(characterise::check_cleared("p", 1.6201, 0.1801, vdd), Error);
    CHECK_THROWS_AS(characterise::check_cleared("p", std::nan(""), 0.0, vdd), Error);
    CHECK_THROWS_AS(characterise::check_cleared("p", 1.8, std::nan(""), vdd), Error);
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

TEST_CASE("reset breakpoints keep 0.1 ps apart from clock and data ones", "[characterise]")
{
    using characterise::Edge;
    std::vector<Edge> clock = {{1e-9, 10e-12}};
    std::vector<Edge> data = {{2e-9, 10e-12}};
    CHECK_NOTHROW(characterise::check_edges(clock, data, "p", {{1.005e-9 + 0.11e-12 + 5e-12, 10e-12}}));
    CHECK_THROWS_WITH(characterise::check_edges(clock, data, "p", {{1.005e-9 + 0.09e-12 + 5e-12, 10e-12}}),
                      ContainsSubstring("clock edge 1 and reset edge 1 of p meet"));
    CHECK_THROWS_WITH(characterise::check_edges(clock, data, "p", {{3e-9, 10e-12}, {2.005e-9 + 0.09e-12 + 5e-12, 10e-12}}),
                      ContainsSubstring("reset edge 2 of p overlaps"));
    CHECK_THROWS_WITH(characterise::check_edges(clock, data, "p", {{0.5e-9, 10e-12}, {2.005e-9 + 0.09e-12 + 5e-12, 10e-12}}),
                      ContainsSubstring("data edge 1 and reset edge 2 of p meet"));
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
    std::string root = source_dir();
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

// on the 10-year netlist of the CI sample this search tried an offset of 837.5 ps, where the
// transient stopped with "timestep too small" at the capture edge's first breakpoint and ran once more
// while the step was min(20 ps, slew/10). With the 20 ps cap it no longer stops short (test run of
// 2026-12-21), so the case keeps the value and the retry's step is checked on the deck's text below
TEST_CASE("the search that once stopped short at 47.81 mV still ends within its range", "[characterise][ngspice][kit]")
{
    std::string root = source_dir();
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
    request.kit_index = true;
    request.only = {"setup_rising_d_fall_constraint_0_1"};

    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports);
    REQUIRE(reports[0].searches.size() == 1);
    INFO("transients run again: " << reports[0].searches[0].retries);
    double setup_ns = tables[0].arcs[1].tables[1].values[0][1];
    REQUIRE(tables[0].arcs[1].tables[1].name == "fall_constraint");
    CHECK(setup_ns > 0.30);
    CHECK(setup_ns < 0.40);
}

TEST_CASE("every transient writes the 20 ps step as tmax, a retry half of it, and its plot is destroyed", "[characterise][kit]")
{
    std::string root = source_dir();
    const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = cell;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = root + "/tests/fixtures/netlist/" + cell + ".spice";
    request.runs_folder = scratch("step-runs").string();
    request.kit_index = true;
    // the fastest slews, where min(20 ps, slew/10) gave 1 ps, and a slow one
    request.only = {"delay_0_0", "delay_6_6", "setup_rising_d_rise_constraint_0_0", "hold_rising_d_fall_constraint_2_2",
                    "min_pulse_width_clk_rise_constraint_0_0_capture1", "capacitance_d"};
    std::istringstream text(characterise::deck_text(request));
    std::string line;
    int plain = 0, retries = 0, destroyed = 0;
    while (std::getline(text, line)) {
        std::istringstream words(line);
        std::string command, step, stop, start, tmax;
        words >> command;
        if (command == "destroy") {
            std::string what;
            words >> what;
            destroyed += what == "all";
        }
        if (command != "tran")
            continue;
        REQUIRE(words >> step >> stop >> start >> tmax);
        INFO(line);
        CHECK(step == "2e-11");
        CHECK(start == "0");
        if (tmax == "1e-11")
            ++retries;
        else {
            CHECK(tmax == "2e-11");
            ++plain;
        }
    }
    CHECK(plain >= 6);
    CHECK(retries == 3);
    // each block, and each pass of a search loop, lets go of its plots once measured
    CHECK(destroyed == plain);
}

namespace {

const std::string dfrtp = "sky130_fd_sc_hd__dfrtp_4";

std::string dfrtp_fixture() { return source_dir() + "/tests/fixtures/netlist/" + dfrtp + ".spice"; }

// a fresh request at tt for the named points of the dfrtp_4 fixture
characterise::Request dfrtp_request(const std::filesystem::path& work, const std::set<std::string>& only)
{
    characterise::Request request;
    request.root = source_dir();
    request.kit = "sky130_fd_sc_hd";
    request.cell = dfrtp;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = dfrtp_fixture();
    request.runs_folder = (work / "runs").string();
    request.only = only;
    // these cases test the method at the kit's points, whatever grid file the cell has
    request.kit_index = true;
    return request;
}

// a deck of tests/cases/reset/ on the kit's tt models and the dfrtp_4 fixture
spice::DeckJob hand_deck(const std::string& name, characterise::Values values)
{
    std::string root = source_dir();
    values["models"] = characterise::models_block(root, "sky130_fd_sc_hd", characterise::ModelSet::combined, "tt", 25);
    values["netlist"] = dfrtp_fixture();
    std::string text = characterise::read_template(root, "../tests/cases/reset/" + name + ".sp");
    return {name, characterise::fill(text, values, "tests/cases/reset/" + name + ".sp")};
}

const Table& dfrtp_table(const CellTables& tables, const std::string& arc_key, const std::string& name)
{
    for (const auto& arc : tables.arcs)
        if (arc.key() == arc_key && arc.find(name))
            return *arc.find(name);
    fail("the tables have no " + arc_key + " " + name);
}

std::filesystem::path fresh_folder(const std::string& name)
{
    auto work = scratch(name);
    std::filesystem::remove_all(work);
    std::filesystem::create_directories(work);
    return work;
}

}

// this deck resets 1.5 ns after the clock's fall and the tool's 1 ns after it; a reset only 0.32 ns
// after the fall moved the boundary about 0.5 ps lower, which this case caught
TEST_CASE("the searched RESET_B pulse width clears Q, and one 0.5 ps narrower does not",
          "[characterise][ngspice][kit]")
{
    auto work = fresh_folder("reset-pulse");
    std::string point = "min_pulse_width_reset_b_fall_constraint_0_0";
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({dfrtp_request(work, {point})}, 1, reports);
    REQUIRE(reports[0].searches.size() == 1);
    const Table& table = dfrtp_table(tables[0], "RESET_B/RESET_B/min_pulse_width", "fall_constraint");
    double width_ns = table.values[0][0];
    INFO("searched width " << width_ns << " ns, ramp limited " << reports[0].searches[0].ramp_limited);
    REQUIRE(std::isfinite(width_ns));

    // 20-80% slew thresholds and a slew derate of 1 in the tt library
    double ramp = table.index_1[0] * 1e-9 / 0.6;
    double wide = width_ns * 1e-9;
    double narrow = wide - 0.5e-12;
    auto job = hand_deck("pulse", {{"ramp", characterise::number(ramp)},
                                   {"wide", characterise::number(wide)},
                                   {"narrow", characterise::number(narrow)},
                                   {"wide_read", characterise::number(3e-9 + wide + 1e-9)},
                                   {"narrow_read", characterise::number(3e-9 + narrow + 1e-9)},
                                   {"stop", characterise::number(3e-9 + wide + 1.2e-9)}});
    auto results = spice::run_decks({job}, (work / "hand").string(), 1);
    auto values = spice::read_measures(results[0].log, results[0].log_path,
                                       {"wide.before", "wide.read", "narrow.before", "narrow.read"});
    INFO("Q before " << values["wide.before"] << " and " << values["narrow.before"] << " V, at the read "
                     << values["wide.read"] << " and " << values["narrow.read"] << " V");
    CHECK(values["wide.before"] >= 0.9 * 1.8);
    CHECK(values["narrow.before"] >= 0.9 * 1.8);
    CHECK(values["wide.read"] <= 0.1 * 1.8);
    CHECK(values["narrow.read"] > 0.1 * 1.8);
}

TEST_CASE("the clear delay and transition at slew 2 and load 3 agree with a hand deck within 1 ps",
          "[characterise][ngspice][kit]")
{
    auto work = fresh_folder("clear-hand");
    std::set<std::string> points = {"clear_2_3_clk0_d0", "clear_2_3_clk0_d1", "clear_2_3_clk1_d0", "clear_2_3_clk1_d1"};

    // the kit's grid point, with 20-80% slew thresholds and a slew derate of 1
    double slew_ns = 0.0531329;
    double load_pf = 0.0166006;
    auto job = hand_deck("clear", {{"ramp", characterise::number(slew_ns * 1e-9 / 0.6)},
                                   {"load", characterise::number(load_pf * 1e-12)}});
    std::vector<characterise::Report> reports;
    std::vector<spice::DeckResult> hand;
    auto tables = characterise::characterise({dfrtp_request(work, points)}, 2, reports, {job}, &hand);
    const Table& cell_fall = dfrtp_table(tables[0], "Q/RESET_B/clear", "cell_fall");
    const Table& fall_transition = dfrtp_table(tables[0], "Q/RESET_B/clear", "fall_transition");
    REQUIRE(cell_fall.index_1[2] == slew_ns);
    REQUIRE(cell_fall.index_2[3] == load_pf);
    REQUIRE(std::isfinite(cell_fall.values[2][3]));

    std::vector<std::string> names;
    for (const auto& side : characterise::clear_sides())
        for (const char* quantity : {".before", ".end", ".delay", ".transition"})
            names.push_back(side.name() + quantity);
    auto values = spice::read_measures(hand[0].log, hand[0].log_path, names);
    double delay_ns = 0, transition_ns = 0;
    std::string slowest;
    for (const auto& side : characterise::clear_sides()) {
        std::string name = side.name();
        CHECK(values[name + ".before"] >= 0.9 * 1.8);
        CHECK(values[name + ".end"] <= 0.1 * 1.8);
        if (values[name + ".delay"] > delay_ns) {
            delay_ns = values[name + ".delay"];
            slowest = name;
        }
        transition_ns = std::max(transition_ns, values[name + ".transition"]);
    }
    INFO("table " << cell_fall.values[2][3] << " ns, hand " << delay_ns << " ns at " << slowest << "; transition "
                  << fall_transition.values[2][3] << " and " << transition_ns << " ns");
    CHECK(std::abs(cell_fall.values[2][3] - delay_ns) <= 0.001);
    CHECK(std::abs(fall_transition.values[2][3] - transition_ns) <= 0.001);
}

TEST_CASE("recovery is judged by the push-out of the captured 1, and removal by the kept 0 at its rail", "[reset]")
{
    std::size_t recoveries = 0, removals = 0;
    for (const auto& search : characterise::planned_searches(dfrtp_request(scratch("reset-rules"), {}))) {
        INFO(search.name);
        if (search.name.rfind("recovery_rising_", 0) == 0) {
            CHECK(search.rule == characterise::Rule::push_out);
            CHECK(search.want == 1.8);
            ++recoveries;
        } else if (search.name.rfind("removal_rising_", 0) == 0) {
            CHECK(search.rule == characterise::Rule::rail);
            CHECK(search.want == 0.0);
            ++removals;
        }
    }
    // one recovery search a point of the kit's 3 by 3 index, and a removal search in each reset history
    CHECK(recoveries == 9);
    CHECK(removals == 18);
}

TEST_CASE("a recovery point of the dfrtp_4 gives a finite value", "[characterise][ngspice][kit]")
{
    auto work = fresh_folder("recovery");
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise(
        {dfrtp_request(work, {"recovery_rising_reset_b_rise_constraint_0_0"})}, 1, reports);
    REQUIRE(reports[0].searches.size() == 1);
    double recovery_ns = dfrtp_table(tables[0], "RESET_B/CLK/recovery_rising", "rise_constraint").values[0][0];
    INFO("recovery " << recovery_ns << " ns");
    CHECK(std::isfinite(recovery_ns));
}

TEST_CASE("a removal point of the dfrtp_4 gives a finite value", "[characterise][ngspice][kit]")
{
    auto work = fresh_folder("removal");
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise(
        {dfrtp_request(work, {"removal_rising_reset_b_rise_constraint_0_0"})}, 1, reports);
    REQUIRE(reports[0].searches.size() == 1);
    double removal_ns = dfrtp_table(tables[0], "RESET_B/CLK/removal_rising", "rise_constraint").values[0][0];
    INFO("removal " << removal_ns << " ns");
    CHECK(std::isfinite(removal_ns));
}

// a search that stops prints "failed" for its value, and the run names the search, its count and why
TEST_CASE("a search that stops at its count fails with its limit named", "[characterise]")
{
    std::vector<std::pair<std::string, int>> searches = {{"setup_0_0", 26}, {"hold_0_0", 22}};
    std::string passing = "setup_0_0.error = 0\nsetup_0_0.transients = 9\nhold_0_0.error = 0\nhold_0_0.transients = 22\n";
    CHECK_NOTHROW(characterise::check_search_errors(searches, passing, "deck.log"));
    CHECK_THROWS_WITH(characterise::check_search_errors(
                          searches, "setup_0_0.error = 4\nsetup_0_0.transients = 26\nhold_0_0.error = 0\nhold_0_0.transients = 5\n",
                          "deck.log"),
                      ContainsSubstring("deck.log: the search setup_0_0 stopped at its limit of 26 transients") &&
                          ContainsSubstring("after 26 transients"));
    CHECK_THROWS_WITH(characterise::check_search_errors(
                          searches, "setup_0_0.error = 0\nsetup_0_0.transients = 5\nhold_0_0.error = 2\nhold_0_0.transients = 3\n",
                          "deck.log"),
                      ContainsSubstring("hold_0_0 failed at the relaxed end of its range"));
    CHECK_THAT(characterise::search_error(9, 22), ContainsSubstring("unknown error 9"));

    // an error code that the log lacks, or prints garbled, fails as well
    CHECK_THROWS_WITH(characterise::check_search_errors(searches, "setup_0_0.error = 0\nsetup_0_0.transients = 5\n", "deck.log"),
                      ContainsSubstring("no value printed for hold_0_0.error"));
    CHECK_THROWS_WITH(characterise::check_search_errors(
                          searches, "setup_0_0.error = x4\nsetup_0_0.transients = 5\nhold_0_0.error = 0\nhold_0_0.transients = 5\n",
                          "deck.log"),
                      ContainsSubstring("cannot read the value of setup_0_0.error"));
}
