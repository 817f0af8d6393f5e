#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "characterise/starts.hpp"
#include "core/error.hpp"
#include "core/text.hpp"
#include "spice/measures.hpp"
#include "scratch.hpp"
#include "search_block.hpp"
#include "source_dir.hpp"
#include "toy_search.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::outputs;
using rivet::test::run_toys;
using rivet::test::search_block;
using rivet::test::source_dir;
using rivet::test::ToySearch;

namespace fs = std::filesystem;

namespace {

const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";
const std::string sdfxtp = "sky130_fd_sc_hd__sdfxtp_2";
const std::string dlxtp = "sky130_fd_sc_hd__dlxtp_1";

characterise::Request cell_request(const std::string& cell, const std::string& root = source_dir())
{
    characterise::Request request;
    request.root = root;
    request.kit = "sky130_fd_sc_hd";
    request.cell = cell;
    request.corner.name = "tt_025C_1v80";
    request.corner.process = "tt";
    request.netlist = source_dir() + "/tests/fixtures/netlist/" + cell + ".spice";
    request.runs_folder = "unused";
    request.kit_index = true;
    return request;
}

// a project root of its own, with the deck templates and cell descriptions, for a start file
fs::path scratch_root(const std::string& name)
{
    auto root = scratch(name);
    fs::remove_all(root);
    fs::create_directories(root / "grids");
    fs::copy(source_dir() + "/decks", root / "decks", fs::copy_options::recursive);
    fs::copy(source_dir() + "/cells", root / "cells", fs::copy_options::recursive);
    return root;
}

// the bracket a search starts from, as its title line gives it
std::pair<double, double> start_bracket(const std::string& block)
{
    std::string key = "searched from [";
    auto at = block.find(key);
    REQUIRE(at != std::string::npos);
    char* end = nullptr;
    double lo = std::strtod(block.c_str() + at + key.size(), &end);
    double hi = std::strtod(end + 1, nullptr);
    return {lo, hi};
}

// the shared reference a search uses, and whether it times it
std::pair<std::string, bool> reference_of(const std::string& block)
{
    std::string key = "reference ";
    auto at = block.find(key);
    REQUIRE(at != std::string::npos);
    auto end = block.find('\n', at);
    std::string name = block.substr(at + key.size(), end - at - key.size());
    return {name, block.find("if 1 = 1\n  let " + name + " = 0") != std::string::npos};
}

}

TEST_CASE("content hashes are FNV-1a over 64 bits", "[starts]")
{
    CHECK(characterise::content_hash("") == "cbf29ce484222325");
    CHECK(characterise::content_hash("a") == "af63dc4c8601ec8c");
    CHECK(characterise::content_hash("foobar") == "85944171f73967e8");
    CHECK(characterise::content_hash("ab") != characterise::content_hash("ba"));
}

TEST_CASE("a start file reads back what was written", "[starts]")
{
    auto file = characterise::read_start_file(source_dir() + "/tests/cases/starts/good.toml");
    CHECK(file.cell == dfxtp);
    CHECK(file.hashes.at("template") == "0123456789abcdef");
    REQUIRE(file.starts.size() == 2);
    CHECK(file.starts[1].state == "_capture1");
    CHECK(file.starts[1].x2 == 0);

    auto path = scratch("starts-round") / "again.toml";
    write_text_file(path.string(), characterise::start_file_text(file, {"written by the test"}));
    auto again = characterise::read_start_file(path.string());
    REQUIRE(again.starts.size() == 2);
    CHECK(again.starts[0].arc == "D/CLK/setup_rising");
    CHECK(again.starts[0].x1 == 0.01);
    CHECK(again.starts[0].x2 == 0.5);
    CHECK(again.starts[0].value_ns == 0.1234);
    CHECK(again.hashes == file.hashes);
}

TEST_CASE("a garbled start file fails naming what is wrong", "[starts]")
{
    std::string cases = source_dir() + "/tests/cases/starts/";
    std::map<std::string, std::string> expected = {
        {"short_row.toml", "a start must be"},       {"short_hash.toml", "16 hexadecimal digits"},
        {"upper_hash.toml", "16 hexadecimal digits"}, {"no_template.toml", "template must be given"},
        {"not_a_number.toml", "a start must be"},    {"unknown_key.toml", "unknown key seed"},
        {"twice.toml", "given twice"},               {"text_value.toml", "a start must be"},
        {"unclosed.toml", "unclosed.toml:"},         {"missing.toml", "cannot open start file"}};
    for (const auto& [name, message] : expected) {
        INFO(name);
        CHECK_THROWS_WITH(characterise::read_start_file(cases + name), ContainsSubstring(message));
    }
}

TEST_CASE("a start key names the slews, not the index positions", "[starts]")
{
    CHECK(characterise::start_key("D/CLK/setup_rising", "rise_constraint", "", 0.07125, 0.5) ==
          "D/CLK/setup_rising/rise_constraint//0.07125/0.5");
    // a slew read from another text of the same number gives the same key
    CHECK(characterise::start_key("a", "t", "_d1", std::strtod("0.1325000", nullptr), 0) ==
          characterise::start_key("a", "t", "_d1", 0.1325, 0));
    CHECK(characterise::start_key("a", "t", "_d1", 0.1325, 0) != characterise::start_key("a", "t", "_d0", 0.1325, 0));
    CHECK(characterise::start_key("a", "t", "", 0.1325, 0.5) != characterise::start_key("a", "t", "", 0.5, 0.1325));
}

TEST_CASE("a fresh request takes its start file only where netlist, models and template match", "[starts]")
{
    auto root = scratch_root("starts-hashes");
    auto request = cell_request(dfxtp, root.string());
    std::string path = characterise::start_file_path(request.root, dfxtp, "tt_025C_1v80");

    SECTION("no file")
    {
        auto starts = characterise::own_starts(request);
        CHECK(starts.by_key.empty());
        CHECK_THAT(starts.note, ContainsSubstring("no start file"));
    }

    characterise::StartFile file;
    file.cell = dfxtp;
    file.corner = "tt_025C_1v80";
    file.hashes = characterise::request_hashes(request);
    file.starts.push_back({"D/CLK/setup_rising", "rise_constraint", "", 0.01, 0.5, 0.1234});
    write_text_file(path, characterise::start_file_text(file, {}));

    SECTION("all three match")
    {
        auto starts = characterise::own_starts(request);
        CHECK_THAT(starts.note, ContainsSubstring("starts from"));
        REQUIRE(starts.by_key.size() == 1);
        CHECK(starts.by_key.begin()->second == 0.1234);
    }
    SECTION("another netlist, as a --netlist run gives")
    {
        request.netlist = source_dir() + "/tests/fixtures/netlist/" + sdfxtp + ".spice";
        auto starts = characterise::own_starts(request);
        CHECK(starts.by_key.empty());
        CHECK_THAT(starts.note, ContainsSubstring("another netlist than"));
    }
    SECTION("other models")
    {
        request.models = characterise::ModelSet::ngspice;
        auto starts = characterise::own_starts(request);
        CHECK(starts.by_key.empty());
        CHECK_THAT(starts.note, ContainsSubstring("another models than"));
    }
    SECTION("another template")
    {
        std::ofstream(root / "decks" / "search.ctl", std::ios::app) << "* changed\n";
        auto starts = characterise::own_starts(request);
        CHECK(starts.by_key.empty());
        CHECK_THAT(starts.note, ContainsSubstring("another template than"));
    }
    SECTION("another corner")
    {
        file.corner = "ss_100C_1v60";
        write_text_file(path, characterise::start_file_text(file, {}));
        auto starts = characterise::own_starts(request);
        CHECK(starts.by_key.empty());
        CHECK_THAT(starts.note, ContainsSubstring("holds " + dfxtp + " at ss_100C_1v60"));
    }
    SECTION("garbled")
    {
        std::ofstream(path, std::ios::app) << "starts = 3\n";
        auto starts = characterise::own_starts(request);
        CHECK(starts.by_key.empty());
        CHECK_THAT(starts.note, ContainsSubstring("cannot be read"));
    }
}

TEST_CASE("a grid round's start entries are the searches it kept, each under its slews", "[starts]")
{
    auto request = cell_request(dfxtp);
    request.indices["D/CLK/setup_rising"] = {{0.01, 0.255, 0.5, 1.5}, {0.01, 0.5, 1.5}};
    CellTables tables = characterise::planned_tables(request);
    std::string kept, other;
    for (const auto& entry : characterise::point_entries(request)) {
        if (entry.arc == "D/CLK/setup_rising" && entry.table == "fall_constraint" && entry.i == 1 && entry.j == 2)
            kept = entry.name;
        if (entry.arc == "D/CLK/hold_rising" && entry.table == "rise_constraint" && entry.i == 0 && entry.j == 0)
            other = entry.name;
    }
    REQUIRE(!kept.empty());
    REQUIRE(!other.empty());
    request.only = {kept};
    tables.searches[kept] = 0.0321;
    tables.searches[other] = 0.0456;

    auto starts = characterise::searched_values(request, tables);
    REQUIRE(starts.size() == 1);
    CHECK(starts.front().arc == "D/CLK/setup_rising");
    CHECK(starts.front().table == "fall_constraint");
    CHECK(starts.front().x1 == 0.255);
    CHECK(starts.front().x2 == 1.5);
    CHECK(starts.front().value_ns == 0.0321);

    // a kept search without a value, or with one that is not finite, fails
    tables.searches[kept] = std::nan("");
    CHECK_THROWS_WITH(characterise::searched_values(request, tables), ContainsSubstring("no value of " + kept));
    tables.searches.erase(kept);
    CHECK_THROWS_WITH(characterise::searched_values(request, tables), ContainsSubstring("no value of " + kept));
}

// Design review row 53: a start taken from a table value would start the better side state on the
// wrong side of its boundary
TEST_CASE("every search of a two-search entry starts from its own value", "[starts][sce]")
{
    auto request = cell_request(sdfxtp);
    auto names = characterise::search_names(request);
    REQUIRE(names.size() > 20);

    // a value for each search that no other search has
    auto entries = characterise::point_entries(request);
    auto tables = characterise::planned_tables(request);
    std::map<std::string, std::vector<std::string>> by_entry;
    double value = 0.1;
    for (const auto& entry : entries) {
        if (entry.name.find("delay_") == 0 || entry.name.find("clear_") == 0)
            continue;
        const Table* table = nullptr;
        for (const auto& arc : tables.arcs)
            if (arc.key() == entry.arc)
                table = arc.find(entry.table);
        REQUIRE(table);
        double x1 = table->index_1[entry.i], x2 = table->index_2.empty() ? 0 : table->index_2[entry.j];
        std::string entry_key = entry.arc + "/" + entry.table + "/" + std::to_string(entry.i) + "/" + std::to_string(entry.j);
        by_entry[entry_key].push_back(entry.name);

        // the state is what the name adds to the entry's own name
        std::string base = entry.name;
        std::string stem = entry.table + "_" + std::to_string(entry.i) + "_" + std::to_string(entry.j);
        auto at = base.find(stem);
        REQUIRE(at != std::string::npos);
        std::string state = base.substr(at + stem.size());
        request.own_starts[characterise::start_key(entry.arc, entry.table, state, x1, x2)] = value;
        value += 0.001;
    }
    std::string deck = characterise::deck_text(request);

    int shared = 0;
    for (const auto& [key, members] : by_entry) {
        if (members.size() < 2)
            continue;
        ++shared;
        std::set<double> highs;
        for (const auto& name : members) {
            INFO(name);
            auto [lo, hi] = start_bracket(search_block(deck, name));
            CHECK(std::abs(hi - lo - 0.5e-12) < 1e-18);
            highs.insert(hi);
        }
        CHECK(highs.size() == members.size());
    }
    CHECK(shared > 0);

    // the SCE setup fall at 0.5 and 0.5 ns, by name
    const std::string d1 = "setup_rising_sce_fall_constraint_1_1_d1_scd0";
    const std::string d0 = "setup_rising_sce_fall_constraint_1_1_d0_scd1";
    auto sce = by_entry.at("SCE/CLK/setup_rising/fall_constraint/1/1");
    CHECK(std::set<std::string>(sce.begin(), sce.end()) == std::set<std::string>{d0, d1});
}

// Design review row 55: the latch's setup times D to Q from the D edge, whose delay grows with the
// D slew, while the flip-flops time CLK to Q
TEST_CASE("a reference delay is shared only by searches timed through the same edges", "[starts]")
{
    auto latch = cell_request(dlxtp);
    latch.start_file = false;
    std::string latch_deck = characterise::deck_text(latch);
    // GATE slew 0.5 ns, D slews 0.01 and 1.5 ns on the kit's index
    auto fast = reference_of(search_block(latch_deck, "setup_falling_d_rise_constraint_1_0"));
    auto slow = reference_of(search_block(latch_deck, "setup_falling_d_rise_constraint_1_2"));
    CHECK(fast.first != slow.first);
    CHECK(fast.second);
    CHECK(slow.second);

    auto flop = cell_request(dfxtp);
    flop.start_file = false;
    std::string flop_deck = characterise::deck_text(flop);
    auto first = reference_of(search_block(flop_deck, "setup_rising_d_rise_constraint_1_0"));
    auto second = reference_of(search_block(flop_deck, "setup_rising_d_rise_constraint_1_2"));
    auto other_clock = reference_of(search_block(flop_deck, "setup_rising_d_rise_constraint_2_0"));
    auto other_edge = reference_of(search_block(flop_deck, "setup_rising_d_fall_constraint_1_0"));
    CHECK(first.first == second.first);
    CHECK(first.second);
    CHECK_FALSE(second.second);
    CHECK(other_clock.first != first.first);
    CHECK(other_edge.first != first.first);

    // the hold rule of the latch needs no reference
    auto hold = search_block(latch_deck, "hold_falling_d_rise_constraint_1_1");
    CHECK(hold.find("if 0 = 1") != std::string::npos);
}

TEST_CASE("a search from a start tries it and the offset below, then runs on to the range's end", "[starts][search][ngspice]")
{
    auto start = [](const std::string& name, double boundary, double value) {
        ToySearch toy{name, boundary};
        toy.start_lo = value - 0.5e-12;
        toy.start_hi = value;
        characterise::SearchLimits limits;
        limits.widenings = 0;
        toy.limits = limits;
        return toy;
    };
    auto results = run_toys({start("kept", 1.0002e-9, 1.0005e-9), start("value_fails", 1.0305e-9, 1.0005e-9),
                             start("offset_passes", 0.9705e-9, 1.0005e-9)});

    // the reference, the value and the offset below
    auto kept = spice::read_measures(results[0].log, results[0].log_path, outputs("kept"));
    CHECK(kept["kept"] == 1.0005);
    CHECK(kept["kept.transients"] == 3);
    CHECK(kept["kept.widened"] == 0);

    // from the failed value to the relaxed end of 2 ns: the reference, the value and 11 halvings
    auto above = spice::read_measures(results[1].log, results[1].log_path, outputs("value_fails"));
    CHECK(above["value_fails"] >= 1.0305);
    CHECK(above["value_fails"] <= 1.0305 + 0.0005);
    CHECK(above["value_fails.widened"] == 1);
    CHECK(above["value_fails.transients"] == 13);

    // from the tight end, 0, to the passing offset: the reference, both, the tight end and 11 halvings
    auto below = spice::read_measures(results[2].log, results[2].log_path, outputs("offset_passes"));
    CHECK(below["offset_passes"] >= 0.9705);
    CHECK(below["offset_passes"] <= 0.9705 + 0.0005);
    CHECK(below["offset_passes.widened"] == 1);
    CHECK(below["offset_passes.transients"] == 15);
}

TEST_CASE("an aged search that misses its start falls back to its ramp bracket before the range's end", "[starts][search][ngspice]")
{
    auto neighbour = [](const std::string& name, double boundary) {
        ToySearch toy{name, boundary};
        toy.start_lo = 1.000e-9;
        toy.start_hi = 1.004e-9;
        toy.fall_lo = 0.960e-9;
        toy.fall_hi = 1.044e-9;
        auto limits = characterise::first_aged_limits();
        limits.widenings = 0;
        toy.limits = limits;
        return toy;
    };
    auto results = run_toys({neighbour("fall_above", 1.0301e-9), neighbour("fall_below", 0.9702e-9),
                             neighbour("past_above", 1.2001e-9), neighbour("past_below", 0.5002e-9)});

    // the reference, the upper end, then [1.004, 1.044] ns: the fallback end and 8 halvings of 40 ps
    auto fall_above = spice::read_measures(results[0].log, results[0].log_path, outputs("fall_above"));
    CHECK(fall_above["fall_above"] >= 1.0301);
    CHECK(fall_above["fall_above"] <= 1.0301 + 0.00025);
    CHECK(fall_above["fall_above.widened"] == 1);
    CHECK(fall_above["fall_above.transients"] == 11);

    // the reference, both ends, then [0.960, 1.000] ns: the fallback end and 8 halvings
    auto fall_below = spice::read_measures(results[1].log, results[1].log_path, outputs("fall_below"));
    CHECK(fall_below["fall_below"] >= 0.9702);
    CHECK(fall_below["fall_below"] <= 0.9702 + 0.00025);
    CHECK(fall_below["fall_below.widened"] == 1);
    CHECK(fall_below["fall_below.transients"] == 12);

    // past the fallback end the bracket runs on to the relaxed end, which passed with the reference
    auto past_above = spice::read_measures(results[2].log, results[2].log_path, outputs("past_above"));
    CHECK(past_above["past_above"] >= 1.2001);
    CHECK(past_above["past_above"] <= 1.2001 + 0.00025);
    CHECK(past_above["past_above.widened"] == 2);

    auto past_below = spice::read_measures(results[3].log, results[3].log_path, outputs("past_below"));
    CHECK(past_below["past_below"] >= 0.5002);
    CHECK(past_below["past_below"] <= 0.5002 + 0.00025);
    CHECK(past_below["past_below.widened"] == 2);
}

TEST_CASE("a search whose shared reference was never timed fails", "[starts][search][ngspice]")
{
    ToySearch toy{"no_reference"};
    toy.times_reference = false;
    toy.reference = "r_never";
    auto results = run_toys({toy});
    CHECK_THROWS_WITH(spice::read_measures(results[0].log, results[0].log_path, outputs("no_reference", false)),
                      ContainsSubstring("r_never"));
}

// Design review row 53, on the kit's index, where [1][1] is 0.5 and 0.5 ns
TEST_CASE("from a start file, each side state of the sdfxtp_2 SCE setup fall keeps its own value", "[starts][ngspice][kit]")
{
    auto root = scratch_root("starts-sce");
    auto request = cell_request(sdfxtp, root.string());
    request.runs_folder = (root / "runs").string();
    const std::string d1 = "setup_rising_sce_fall_constraint_1_1_d1_scd0";
    const std::string d0 = "setup_rising_sce_fall_constraint_1_1_d0_scd1";
    // a search that the file lacks runs from the whole range, and the run says so
    const std::string lacking = "setup_rising_d_rise_constraint_0_0";
    request.only = {d1, d0, lacking};

    characterise::StartFile file;
    file.cell = sdfxtp;
    file.corner = "tt_025C_1v80";
    file.hashes = characterise::request_hashes(request);
    file.starts.push_back({"SCE/CLK/setup_rising", "fall_constraint", "_d1_scd0", 0.5, 0.5, 0.3161});
    file.starts.push_back({"SCE/CLK/setup_rising", "fall_constraint", "_d0_scd1", 0.5, 0.5, 0.2875});
    write_text_file(characterise::start_file_path(request.root, sdfxtp, "tt_025C_1v80"),
                    characterise::start_file_text(file, {}));

    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports).front();
    CHECK_THAT(reports[0].start_note, ContainsSubstring("starts from"));
    CHECK_THAT(reports[0].start_note, ContainsSubstring("1 of 3 searches have no value there"));
    INFO("d1_scd0 " << tables.searches.at(d1) << " ns, d0_scd1 " << tables.searches.at(d0) << " ns");
    CHECK(std::abs(tables.searches.at(d1) - 0.3161) <= 0.0005);
    CHECK(std::abs(tables.searches.at(d0) - 0.2875) <= 0.0005);
    REQUIRE(reports[0].searches.size() == 3);
    for (const auto& search : reports[0].searches) {
        INFO(search.name);
        if (search.name == lacking) {
            CHECK(search.start == "whole range");
            continue;
        }
        CHECK(search.start == "start file");
        CHECK(search.widened == 0);
        CHECK(search.transients <= 3);
    }
}

// Design review row 54: a start that no longer holds costs transients, never the value
TEST_CASE("starts 30 ps above and below a dfxtp_1 boundary end at the whole-range result", "[starts][ngspice][kit]")
{
    auto work = scratch("starts-stale");
    fs::remove_all(work);
    const std::string name = "setup_rising_d_rise_constraint_1_1";
    auto request = cell_request(dfxtp);
    request.runs_folder = (work / "whole").string();
    request.start_file = false;
    request.only = {name};
    std::vector<characterise::Report> reports;
    double whole = characterise::characterise({request}, 1, reports).front().searches.at(name);
    REQUIRE(reports[0].searches.size() == 1);
    CHECK(reports[0].searches[0].start == "whole range");
    INFO("whole range " << whole << " ns in " << reports[0].searches[0].transients << " transients");

    auto key = characterise::start_key("D/CLK/setup_rising", "rise_constraint", "", 0.5, 0.5);
    auto above = request, below = request;
    above.own_starts[key] = whole + 0.030;
    above.runs_folder = (work / "above").string();
    below.own_starts[key] = whole - 0.030;
    below.runs_folder = (work / "below").string();
    auto tables = characterise::characterise({above, below}, 2, reports);
    for (std::size_t k = 0; k < 2; ++k) {
        INFO((k == 0 ? "above: " : "below: ") << tables[k].searches.at(name) << " ns in "
                                              << reports[k].searches[0].transients << " transients");
        CHECK(reports[k].searches[0].start == "start file");
        CHECK(std::abs(tables[k].searches.at(name) - whole) <= 0.0005);
        CHECK(reports[k].searches[0].transients <= 20);
        CHECK(reports[k].searches[0].widened == 1);
    }
}

// Design review row 55
TEST_CASE("the latch's setup fall at a 1.5 ns D slew times its own reference and passes at its relaxed end",
          "[starts][latch][ngspice][kit]")
{
    auto work = scratch("starts-latch-reference");
    fs::remove_all(work);
    auto request = cell_request(dlxtp);
    request.runs_folder = work.string();
    request.start_file = false;
    request.only = {"setup_falling_d_rise_constraint_1_0", "setup_falling_d_rise_constraint_1_2"};
    std::vector<characterise::Report> reports;
    auto tables = characterise::characterise({request}, 1, reports).front();
    INFO("D slew 0.01 ns: " << tables.searches.at("setup_falling_d_rise_constraint_1_0") << " ns, 1.5 ns: "
                            << tables.searches.at("setup_falling_d_rise_constraint_1_2") << " ns");
    for (const auto& search : reports[0].searches)
        CHECK(search.transients >= 3);
}

TEST_CASE("with lazy ends an aged search halves first and tries an end only once the halving reaches it",
          "[starts][search][ngspice]")
{
    auto lazy = [](const std::string& name, double boundary, int count) {
        ToySearch toy{name, boundary};
        toy.start_lo = 1.000e-9;
        toy.start_hi = 1.0079e-9;
        toy.lazy_ends = true;
        auto limits = characterise::aged_limits();
        limits.max_transients = count;
        toy.limits = limits;
        return toy;
    };
    auto results = run_toys({lazy("lazy_inside", 1.0031e-9, 27), lazy("lazy_above", 1.0123e-9, 27),
                             lazy("lazy_below_far", 0.5003e-9, 27), lazy("lazy_past_count", 0.5003e-9, 21)});

    // the reference and five halvings of 7.9 ps, against eight transients with the ends tried first
    auto inside = spice::read_measures(results[0].log, results[0].log_path, outputs("lazy_inside"));
    CHECK(inside["lazy_inside"] >= 1.0031);
    CHECK(inside["lazy_inside"] <= 1.0031 + 0.00025);
    CHECK(inside["lazy_inside.transients"] == 6);
    CHECK(inside["lazy_inside.widened"] == 0);

    // five halvings that all fail, the upper end, which fails, one move and five halvings more
    auto above = spice::read_measures(results[1].log, results[1].log_path, outputs("lazy_above"));
    CHECK(above["lazy_above"] >= 1.0123);
    CHECK(above["lazy_above"] <= 1.0123 + 0.00025);
    CHECK(above["lazy_above.widened"] == 1);
    CHECK(above["lazy_above.transients"] == 13);

    // five halvings that pass, the lower end and two moves, which pass, the tight end and twelve
    // halvings of 984 ps: four more than with the ends tried first
    auto far = spice::read_measures(results[2].log, results[2].log_path, outputs("lazy_below_far"));
    CHECK(far["lazy_below_far"] >= 0.5003);
    CHECK(far["lazy_below_far"] <= 0.5003 + 0.00025);
    CHECK(far["lazy_below_far.widened"] == 3);
    CHECK(far["lazy_below_far.transients"] == 22);

    auto past = spice::read_measures(results[3].log, results[3].log_path, outputs("lazy_past_count", false));
    CHECK(past["lazy_past_count.error"] == 4);
    CHECK(past["lazy_past_count.transients"] == 21);
}

TEST_CASE("predicted and neighbour starts halve first, and their count grows by their halvings", "[starts]")
{
    auto request = cell_request(dfxtp);
    request.shift_mV = 60;
    const std::string predicted = "setup_rising_d_rise_constraint_1_1";
    const std::string neighbours = "setup_rising_d_rise_constraint_1_2";
    const std::string ramp = "setup_rising_d_rise_constraint_2_2";
    request.only = {predicted, neighbours, ramp};
    // a 4 ps bracket takes four halvings to 0.25 ps, and a 10 ps one six
    request.starts[predicted] = {0.1, true, 0.004};
    characterise::SearchStart around;
    around.fresh_ns = 0.2;
    around.increment_ns = -0.020;
    around.neighbours = true;
    request.starts[neighbours] = around;
    request.starts[ramp] = {0.3, false, 0};
    std::string deck = characterise::deck_text(request);

    auto predicted_block = search_block(deck, predicted);
    CHECK_THAT(predicted_block, ContainsSubstring("lazy ends 1"));
    CHECK_THAT(predicted_block, ContainsSubstring("if s_count >= 26\n"));
    auto [lo, hi] = start_bracket(predicted_block);
    CHECK(std::abs(lo - 102e-12) < 1e-18);
    CHECK(std::abs(hi - 106e-12) < 1e-18);

    auto neighbours_block = search_block(deck, neighbours);
    CHECK_THAT(neighbours_block, ContainsSubstring("lazy ends 1"));
    CHECK_THAT(neighbours_block, ContainsSubstring("if s_count >= 28\n"));
    // the fallback is the first shift's ramp bracket around the fresh value: 20 ps and 60 mV of
    // 1.8 V times the 2.5 ns ramp of the 1.5 ns data slew
    auto then = neighbours_block.find("then\n* [");
    REQUIRE(then != std::string::npos);
    char* end = nullptr;
    double fall_lo = std::strtod(neighbours_block.c_str() + then + 8, &end);
    double fall_hi = std::strtod(end + 1, nullptr);
    CHECK(std::abs(fall_lo - (200e-12 - 103.333333e-12)) < 1e-15);
    CHECK(std::abs(fall_hi - (200e-12 + 103.333333e-12)) < 1e-15);
    auto [near_lo, near_hi] = start_bracket(neighbours_block);
    CHECK(std::abs(near_lo - 175e-12) < 1e-18);
    CHECK(std::abs(near_hi - 185e-12) < 1e-18);

    auto ramp_block = search_block(deck, ramp);
    CHECK_THAT(ramp_block, ContainsSubstring("lazy ends 0"));
    CHECK_THAT(ramp_block, ContainsSubstring("if s_count >= 22\n"));
}

namespace {

// an increment that no bilinear table follows, so that a wrong cell or weight shows
double bent(double x1, double x2) { return 0.010 * x1 * x1 + 0.030 * x2 * x2 + 0.005 * x1 * x2 + 0.001; }

// bilinear value of bent() over the kit cell [a1, b1] x [a2, b2], by hand
double by_hand(double x1, double x2, double a1, double b1, double a2, double b2)
{
    double t = (x1 - a1) / (b1 - a1), u = (x2 - a2) / (b2 - a2);
    return (1 - t) * (1 - u) * bent(a1, a2) + t * (1 - u) * bent(b1, a2) + (1 - t) * u * bent(a1, b2) +
           t * u * bent(b1, b2);
}

}

TEST_CASE("an added point of the first shift starts from the bilinear value of its kit neighbours' increments", "[starts]")
{
    auto request = cell_request(dfxtp);
    request.kit_index = false;             // the committed grid file, whose added points lie between the kit's
    request.shift_mV = 20;
    auto tables = characterise::planned_tables(request);
    const Table* hold = nullptr;
    for (const auto& arc : tables.arcs)
        if (arc.key() == "D/CLK/hold_rising")
            hold = arc.find("rise_constraint");
    REQUIRE(hold);
    auto position = [](const std::vector<double>& index, double x) {
        for (std::size_t k = 0; k < index.size(); ++k)
            if (std::abs(index[k] - x) < 1e-9)
                return k;
        FAIL("no index value " << x);
        return std::size_t(0);
    };
    auto name = [&](double x1, double x2) {
        return "hold_rising_d_rise_constraint_" + std::to_string(position(hold->index_1, x1)) + "_" +
               std::to_string(position(hold->index_2, x2));
    };

    // fresh values that differ from point to point, and kit points aged by bent()
    CellTables kit_wave;
    double fresh = 0.05;
    const std::vector<double> kit = {0.01, 0.5, 1.5};
    for (double x1 : hold->index_1)
        for (double x2 : hold->index_2) {
            request.starts[name(x1, x2)] = {fresh, false, 0};
            if (std::count(kit.begin(), kit.end(), x1) && std::count(kit.begin(), kit.end(), x2))
                kit_wave.searches[name(x1, x2)] = fresh + bent(x1, x2);
            fresh += 0.0007;
        }
    // the other arcs' kit points take no increment
    for (const auto& search : characterise::search_names(request))
        if (!request.starts.count(search))
            request.starts[search] = {0.1, false, 0};
    for (const auto& search : characterise::search_names(request))
        if (!kit_wave.searches.count(search))
            kit_wave.searches[search] = request.starts[search].fresh_ns;

    auto starts = characterise::neighbour_starts(request, kit_wave);
    struct Case {
        double x1, x2, a1, b1, a2, b2;
    };
    // off the kit's index in both axes in the last interval and in the first, and on a kit row
    for (const auto& point : std::vector<Case>{{0.75, 1.0, 0.5, 1.5, 0.5, 1.5},
                                               {0.07125, 0.1325, 0.01, 0.5, 0.01, 0.5},
                                               {1.0, 0.5, 0.5, 1.5, 0.5, 1.5}}) {
        INFO(point.x1 << ", " << point.x2);
        auto start = starts.find(name(point.x1, point.x2));
        REQUIRE(start != starts.end());
        CHECK(start->second.neighbours);
        CHECK(start->second.fresh_ns == request.starts[name(point.x1, point.x2)].fresh_ns);
        CHECK(std::abs(start->second.increment_ns - by_hand(point.x1, point.x2, point.a1, point.b1, point.a2, point.b2)) <
              1e-12);
    }
    // a kit point takes no neighbour start
    CHECK(starts.count(name(0.5, 0.5)) == 0);

    kit_wave.searches.erase(name(1.5, 1.5));
    CHECK_THROWS_WITH(characterise::neighbour_starts(request, kit_wave), ContainsSubstring("no value to take the increment of"));
}
