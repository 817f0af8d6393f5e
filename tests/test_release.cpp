#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/starts.hpp"
#include "core/error.hpp"
#include "run/release.hpp"
#include "fixture_request.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace fs = std::filesystem;

namespace {

const std::string dfxtp = "sky130_fd_sc_hd__dfxtp_1";

characterise::Request deck_request(double shift_mV)
{
    auto request = rivet::test::fixture_request(dfxtp);
    request.shift_mV = shift_mV;
    return request;
}

run::CellRecord record_of(const std::vector<run::DeckSignature>& decks)
{
    return {dfxtp, "tt_025C_1v80", "rivet-age run release.toml of 2026-12-22, 20:00 UTC", 1.19, decks};
}

std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/release/" + name; }

}

// starts change the transients a search takes and never its value, so an aged deck started from other
// fresh values, predictions, brackets and counts keeps its signature, while its deck text does not
TEST_CASE("a change of a start, bracket or limit leaves a deck's signature as it was", "[release]")
{
    auto plain = deck_request(20);
    auto started = plain;
    for (const auto& name : characterise::search_names(plain))
        started.starts[name] = {0.1234, true, 0.0051};
    started.aged.max_transients = 30;
    started.first_aged.widenings = 5;
    started.limits.max_transients = 25;
    started.parts = 3;
    CHECK(characterise::deck_text(started) != characterise::deck_text(plain));
    CHECK(characterise::deck_signature(started) == characterise::deck_signature(plain));

    // a fresh deck with a start for every search, and one without
    auto fresh = deck_request(0);
    auto own = fresh;
    for (const auto& start : characterise::searched_values(fresh, [&] {
             CellTables tables;
             for (const auto& name : characterise::search_names(fresh))
                 tables.searches[name] = 0.05;
             return tables;
         }()))
        own.own_starts[characterise::start_key(start.arc, start.table, start.state, start.x1, start.x2)] = start.value_ns;
    REQUIRE(!own.own_starts.empty());
    CHECK(characterise::deck_text(own) != characterise::deck_text(fresh));
    CHECK(characterise::deck_signature(own) == characterise::deck_signature(fresh));
}

// the CLK to Q phases are set in the waveform code, which no file hash covers: a longer settling
// allowance (here the corner's time scale) changes every delay transient, and so the signature
TEST_CASE("a change of the CLK to Q phase or of the netlist changes a deck's signature", "[release]")
{
    auto request = deck_request(0);
    std::string before = characterise::deck_signature(request);
    auto longer = request;
    longer.corner.time_scale = 1.05;
    CHECK(characterise::deck_signature(longer) != before);

    // one delay point's timed clock edge moved by 1 ps in the deck's text
    std::string text = characterise::deck_text([&] {
        auto canonical = request;
        canonical.signature = true;
        return canonical;
    }());
    auto edge = text.find("alterparam c5 = ");
    REQUIRE(edge != std::string::npos);
    std::string moved = text;
    moved.insert(text.find('\n', edge), "1");
    CHECK(characterise::content_hash(characterise::signature_text(moved)) !=
          characterise::content_hash(characterise::signature_text(text)));
    CHECK(characterise::content_hash(characterise::signature_text(text)) == before);

    // the netlist enters by its content, not its path
    auto folder = scratch("release-netlist");
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::copy_file(request.netlist, folder / "same.spice");
    auto copied = request;
    copied.netlist = (folder / "same.spice").string();
    CHECK(characterise::deck_signature(copied) == before);
    std::ofstream(folder / "same.spice", std::ios::app) << "* one more line\n";
    CHECK(characterise::deck_signature(copied) != before);
}

// a release of another cell that would carry dfxtp_1 after its phase changed stops, naming it and the
// changed deck, and carries it when nothing but starts changed
TEST_CASE("a carried cell whose decks changed stops the release, naming the cell and its decks", "[release]")
{
    auto fresh = deck_request(0), aged = deck_request(20);
    std::vector<run::DeckSignature> recorded = {{"0mV", 0, characterise::deck_signature(fresh)},
                                                {"20mV", 20, characterise::deck_signature(aged)}};
    auto record = record_of(recorded);
    CHECK_NOTHROW(run::check_carried(record, recorded));

    auto longer = fresh;
    longer.corner.time_scale = 1.05;
    std::vector<run::DeckSignature> changed = {{"0mV", 0, characterise::deck_signature(longer)}, recorded[1]};
    CHECK_THROWS_WITH(run::check_carried(record, changed),
                      ContainsSubstring("sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 cannot be carried") &&
                          ContainsSubstring("0mV (" + recorded[0].signature + " in the record") &&
                          !ContainsSubstring("20mV ("));

    // a deck the record lacks, and one it has that the release no longer runs
    std::vector<run::DeckSignature> more = recorded;
    more.push_back({"47.81mV", 47.81, "0123456789abcdef"});
    CHECK_THROWS_WITH(run::check_carried(record, more), ContainsSubstring("47.81mV (not in the record)"));
    CHECK_THROWS_WITH(run::check_carried(record, {recorded[0]}), ContainsSubstring("20mV (in the record, no longer run)"));
}

TEST_CASE("the deck record is read back as written, and a missing or garbled signature fails", "[release]")
{
    run::DeckRecord record;
    record.run = "rivet-age run release.toml of 2026-12-22, 20:00 UTC";
    record.cells.push_back(record_of({{"0mV", 0, "0123456789abcdef"}, {"47.81mV", 47.81, "fedcba9876543210"}}));
    auto folder = scratch("release-record");
    fs::remove_all(folder);
    fs::create_directories(folder);
    std::string path = (folder / "decks.toml").string();
    std::ofstream(path) << run::deck_record_text(record);
    auto read = run::read_deck_record(path);
    CHECK(read.run == record.run);
    REQUIRE(read.cells.size() == 1);
    CHECK(read.cells[0].ngspice_hours == 1.19);
    REQUIRE(read.cells[0].decks.size() == 2);
    CHECK(read.cells[0].decks[1].deck == "47.81mV");
    CHECK(read.cells[0].decks[1].shift_mV == 47.81);
    CHECK(read.cells[0].decks[1].signature == "fedcba9876543210");
    CHECK(read.find(dfxtp, "tt_025C_1v80") != nullptr);
    CHECK(read.find(dfxtp, "ss_100C_1v60") == nullptr);

    CHECK_THROWS_WITH(run::read_deck_record(case_path("missing_signature.toml")),
                      ContainsSubstring("the deck 20mV of sky130_fd_sc_hd__dfxtp_1 needs its signature"));
    CHECK_THROWS_WITH(run::read_deck_record(case_path("garbled_signature.toml")),
                      ContainsSubstring("needs its signature as 16 hexadecimal digits"));
    CHECK_THROWS_WITH(run::read_deck_record(case_path("no_run.toml")), ContainsSubstring("needs its name, corner and run"));
    CHECK_THROWS_AS(run::read_deck_record(case_path("unclosed.toml")), Error);
    CHECK_THROWS_WITH(run::read_deck_record(case_path("absent.toml")), ContainsSubstring("cannot open the deck record"));
}

// the carried groups come byte for byte from the release library, in the configuration's order, and
// the written groups as written, in both orders of run and carried cells; the header is the release's,
// which names the carried groups' templates, with a template that only the cells run use added
TEST_CASE("a carried cell's Liberty group is taken byte for byte from the release library", "[release]")
{
    std::string written = "library (\"new\") {\n    x : 1;\n\n    lu_table_template (\"t1\") {\n        i : 2;\n    }\n\n"
                          "    lu_table_template (\"t2\") {\n        i : 3;\n    }\n\n    cell (\"b\") {\n        area : 2;\n    }\n}\n";
    std::string release = "library (\"old\") {\n    x : 0;\n\n    lu_table_template (\"t1\") {\n        i : 1;\n    }\n\n"
                          "    cell (\"a\") {\n        area : 1.0;\n        pin (\"Q\") {\n        }\n    }\n\n"
                          "    cell (\"b\") {\n        area : 9;\n    }\n}\n";
    std::string header = "library (\"old\") {\n    x : 0;\n\n    lu_table_template (\"t1\") {\n        i : 1;\n    }\n\n"
                         "    lu_table_template (\"t2\") {\n        i : 3;\n    }\n";
    std::string a = "\n    cell (\"a\") {\n        area : 1.0;\n        pin (\"Q\") {\n        }\n    }\n";
    std::string b = "\n    cell (\"b\") {\n        area : 2;\n    }\n";
    CHECK(run::splice_cells(written, release, {"a", "b"}, {"a"}, "release.lib") == header + a + b + "}\n");
    CHECK(run::splice_cells(written, release, {"b", "a"}, {"a"}, "release.lib") == header + b + a + "}\n");

    CHECK_THROWS_WITH(run::splice_cells(written, release, {"b", "c"}, {"c"}, "release.lib"),
                      ContainsSubstring("release.lib holds no cell c"));
    std::string unclosed = "library (\"old\") {\n\n    lu_table_template (\"t1\") {\n    }\n\n    cell (\"a\") {\n"
                           "        area : 1.0;\n\n    cell (\"b\") {\n    }\n}\n";
    CHECK_THROWS_WITH(run::splice_cells(written, unclosed, {"a", "b"}, {"a"}, "release.lib"),
                      ContainsSubstring("the group of a does not close"));
    std::string bare = "library (\"old\") {\n\n    cell (\"a\") {\n    }\n}\n";
    CHECK_THROWS_WITH(run::splice_cells(written, bare, {"a", "b"}, {"a"}, "release.lib"),
                      ContainsSubstring("holds no lu_table_template"));
}

TEST_CASE("a release folder lacks the derate file of a cell of an aged library, and a garbled or empty library fails",
          "[release][derates]")
{
    CHECK(run::missing_derate_files(case_path("derates/complete")).empty());
    auto missing = run::missing_derate_files(case_path("derates/missing"));
    REQUIRE(missing.size() == 1);
    CHECK_THAT(missing.front(), ContainsSubstring("derates/tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4.1y.tcl"));
    CHECK_THROWS_WITH(run::missing_derate_files(case_path("derates/garbled")), ContainsSubstring("tt_025C_1v80_3y.lib"));
    CHECK_THROWS_WITH(run::missing_derate_files(case_path("derates/empty")), ContainsSubstring("no cell"));
    CHECK_THROWS_WITH(run::missing_derate_files(case_path("derates/no_aged")), ContainsSubstring("no aged library"));
    CHECK_THROWS_WITH(run::missing_derate_files(case_path("derates/absent")), ContainsSubstring("no aged library"));
}

TEST_CASE("lib/release holds a derate file of every cell at every age of its aged libraries", "[release][derates]")
{
    auto missing = run::missing_derate_files(source_dir() + "/lib/release");
    std::string list;
    for (const auto& path : missing)
        list += "\n" + path;
    INFO("missing:" << list);
    CHECK(missing.empty());
}
