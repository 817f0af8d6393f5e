#include <filesystem>
#include <fstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <nlohmann/json.hpp>

#include "core/config.hpp"
#include "core/error.hpp"
#include "core/tables.hpp"
#include "run/paths.hpp"
#include "run/validate.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using rivet::test::source_dir;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;

namespace fs = std::filesystem;

namespace {

const std::string cell = "sky130_fd_sc_hd__dfxtp_1";
const std::string corner = "tt_025C_1v80";

Table constraint(double value_ns)
{
    return {"rise_constraint", "related_pin_transition", "constrained_pin_transition", {0.5}, {0.5}, {{value_ns}}};
}

// a setup whose increment is 0.1 ps a millivolt at every shift, and a hold whose boundary first falls
// and then rises with the shift, as the dlxtp_1 hold fall did at 1.0 and 0.75 ns (design review row 51)
CellTables tables(double shift_mV, double setup_ps, double hold_ps)
{
    CellTables out;
    out.cell = cell;
    out.corner = corner;
    out.shift_mV = shift_mV;
    out.arcs = {{"D", "CLK", "setup_rising", "", {constraint(setup_ps / 1e3)}},
                {"D", "CLK", "hold_rising", "", {constraint(hold_ps / 1e3)}}};
    return out;
}

// a project root with the case's configuration, pending list and the tables of every shift
run::Paths project(const std::string& name, const std::string& config, const std::string& pending)
{
    fs::path root = scratch("leave-out-" + name);
    fs::remove_all(root);
    fs::create_directories(root / "signoff");
    std::string cases = source_dir() + "/tests/cases/leave_out/";
    fs::copy_file(cases + config, root / "config.toml");
    fs::copy_file(cases + pending, root / "signoff" / "pending");
    run::Paths paths;
    paths.root = root.string();
    // at one year's shift, 32.57 mV, the hold lies 0.10 ps from the fit's 0.755 ps increment, within its limit
    double one_year = read_config(paths.root + "/config.toml").library_corner(corner + "_1y").shift_mV;
    const double hold[][2] = {{0, 57.85}, {20, 56.77}, {60, 62.70}, {80, 64.32}, {47.81, 61.63}, {one_year, 58.70}};
    for (const auto& [shift, value] : hold)
        write_tables(paths.tables(corner, shift, cell), tables(shift, 100 + 0.1 * shift, value));
    return paths;
}

}

// by hand: the quadratic through zero fitted by least squares to -1.08, 4.85 and 6.47 ps at 20, 60
// and 80 mV is -0.021602 dV + 0.00137454 dV^2, 2.109 ps at 47.81 mV, against 3.78 ps direct: the
// increment misses by -1.671 ps, past its limit of 1 ps
TEST_CASE("an arc whose fit misses is left out when the pending list names it", "[leave_out]")
{
    auto paths = project("listed", "release.toml", "pending_listed");
    auto config = read_config(paths.root + "/config.toml");
    run::run_validate(paths, config, corner);

    auto left_out = run::left_out_arcs(paths, config, corner, "10y", cell);
    REQUIRE(left_out == std::vector<std::string>{"D/CLK/hold_rising"});
    CHECK(run::left_out_arcs(paths, config, corner, "10y", "sky130_fd_sc_hd__dlxtp_1").empty());

    std::ifstream in(paths.report("validate." + corner + ".json"));
    auto report = nlohmann::json::parse(in);
    CHECK(report["passed"] == true);
    REQUIRE(report["left_out"].size() == 1);
    const auto& worst = report["left_out"][0]["worst"];
    CHECK_THAT(worst["increment_error_ps"].get<double>(), WithinAbs(-1.671, 0.002));
    CHECK(worst["increment_limit_ps"].get<double>() == 1);
}

TEST_CASE("an arc left out but not on the pending list, or listed but passing, fails the run", "[leave_out]")
{
    auto unlisted = project("unlisted", "release.toml", "pending_unlisted");
    auto config = read_config(unlisted.root + "/config.toml");
    CHECK_THROWS_WITH(run::run_validate(unlisted, config, corner),
                      ContainsSubstring("D/CLK/hold_rising is left out but not on signoff/pending"));
    // its report says so, and no aged library is written from it
    CHECK_THROWS_WITH(run::left_out_arcs(unlisted, config, corner, "10y", cell), ContainsSubstring("failed"));

    auto stale = project("stale", "release.toml", "pending_stale");
    CHECK_THROWS_WITH(run::run_validate(stale, config, corner),
                      ContainsSubstring("D/CLK/setup_rising is on signoff/pending but passed"));

    // a corner that does not leave out its misses fails on the hold itself
    auto failing = project("failing", "failing.toml", "pending_listed");
    auto strict = read_config(failing.root + "/config.toml");
    CHECK_THROWS_WITH(run::run_validate(failing, strict, corner), ContainsSubstring("validation at tt_025C_1v80 failed"));
    CHECK(run::left_out_arcs(failing, strict, corner, "10y", cell).empty());

    // no pending list at all
    auto bare = project("bare", "release.toml", "pending_listed");
    fs::remove(bare.root + "/signoff/pending");
    CHECK_THROWS_WITH(run::run_validate(bare, config, corner), ContainsSubstring("cannot read the pending list"));
}

TEST_CASE("a missing or garbled validation report leaves no aged library to write", "[leave_out]")
{
    auto paths = project("report", "release.toml", "pending_listed");
    auto config = read_config(paths.root + "/config.toml");
    CHECK_THROWS_WITH(run::left_out_arcs(paths, config, corner, "10y", cell), ContainsSubstring("run rivet-age validate"));
    fs::create_directories(paths.build() + "/reports");
    std::ofstream(paths.report("validate." + corner + ".json")) << "{\"left_out\": [{\"cell\": 3}], \"passed\": true}";
    CHECK_THROWS_WITH(run::left_out_arcs(paths, config, corner, "10y", cell), ContainsSubstring("lacks its cell, arc or age"));
    std::ofstream(paths.report("validate." + corner + ".json")) << "{\"left_out\": [";
    CHECK_THROWS_AS(run::left_out_arcs(paths, config, corner, "10y", cell), Error);
    std::ofstream(paths.report("validate." + corner + ".json")) << "{\"passed\": true}";
    CHECK_THROWS_WITH(run::left_out_arcs(paths, config, corner, "10y", cell), ContainsSubstring("no list of arcs left out"));
}

// each age is judged at its own shift: the hold misses at 10 years and passes at 1 year, so it is left
// out of the 10-year library alone, and the report gives the worst point of each age
TEST_CASE("an arc that misses at one age is left out of that age's library alone", "[leave_out]")
{
    auto paths = project("every-age", "every_age.toml", "pending_listed");
    auto config = read_config(paths.root + "/config.toml");
    run::run_validate(paths, config, corner);
    CHECK(run::left_out_arcs(paths, config, corner, "1y", cell).empty());
    CHECK(run::left_out_arcs(paths, config, corner, "10y", cell) == std::vector<std::string>{"D/CLK/hold_rising"});

    std::ifstream in(paths.report("validate." + corner + ".json"));
    auto report = nlohmann::json::parse(in);
    REQUIRE(report["worst"].size() == 2);
    CHECK(report["worst"][0]["age"] == "1y");
    CHECK_THAT(report["worst"][0]["shift_mV"].get<double>(), WithinAbs(32.57, 0.005));
    CHECK(report["worst"][1]["age"] == "10y");
    CHECK_THAT(report["worst"][1]["increment"]["increment_error_ps"].get<double>(), WithinAbs(-1.671, 0.002));
    // at 1 year the worst increment is the hold's, 58.70 less 57.85 against 0.755 by hand
    CHECK_THAT(report["worst"][0]["increment"]["increment_error_ps"].get<double>(), WithinAbs(0.755 - 0.85, 0.003));
    std::ifstream text(paths.report("validate_" + corner + ".rst"));
    std::string rst((std::istreambuf_iterator<char>(text)), std::istreambuf_iterator<char>());
    CHECK_THAT(rst, ContainsSubstring("Worst of each age"));
    CHECK_THAT(rst, ContainsSubstring("Left out of the library and derate files of tt_025C_1v80_10y"));

    // a row under the fresh corner, which names no age, is stale
    auto old = project("base-corner", "every_age.toml", "pending_base_corner");
    CHECK_THROWS_WITH(run::run_validate(old, config, corner),
                      ContainsSubstring("tt_025C_1v80/D/CLK/hold_rising is on signoff/pending but passed"));
}
