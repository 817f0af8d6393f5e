#include <cmath>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "run/offgrid.hpp"
#include "run/spot.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using rivet::test::source_dir;

namespace {

std::string offgrid_case(const std::string& name) { return source_dir() + "/tests/cases/offgrid/" + name; }

run::OffgridCheck check(double direct_ps, double interpolated_ps)
{
    run::OffgridCheck out;
    out.direct_ps = direct_ps;
    out.interpolated_ps = interpolated_ps;
    return out;
}

}

TEST_CASE("an off-grid value passes within 4 ps of the library and fails past it, in both signs", "[offgrid]")
{
    CHECK(check(104.0, 100.01).passed());
    CHECK_FALSE(check(104.02, 100.01).passed());
    CHECK(check(96.02, 100.01).passed());
    CHECK_FALSE(check(96.0, 100.01).passed());
    CHECK_THAT(check(96.0, 100.01).miss_ps(), WithinAbs(-4.01, 1e-9));
    CHECK_FALSE(check(std::nan(""), 100).passed());
    CHECK_FALSE(check(100, std::nan("")).passed());
}

TEST_CASE("a slew is placed by interval and share, the last interval counted from the end", "[offgrid]")
{
    std::vector<double> index{0.01, 0.1325, 0.255, 0.5, 1.0, 1.5};
    CHECK_THAT(run::index_slew(index, {0, 1.0 / 3}), WithinAbs(0.01 + 0.1225 / 3, 1e-12));
    CHECK_THAT(run::index_slew(index, {-1, 0.1}), WithinAbs(1.05, 1e-12));
    CHECK_THAT(run::index_slew(index, {4, 0.1}), WithinAbs(1.05, 1e-12));
    CHECK_THROWS_AS(run::index_slew(index, {5, 0.5}), Error);
    CHECK_THROWS_AS(run::index_slew(index, {-6, 0.5}), Error);
}

TEST_CASE("the committed off-grid configuration reads, and a garbled or incomplete one fails", "[offgrid]")
{
    auto offgrid = run::read_offgrid(source_dir() + "/config/ci.toml");
    CHECK(offgrid.cell == "sky130_fd_sc_hd__dfxtp_1");
    CHECK(offgrid.arcs.size() == 2);
    REQUIRE(offgrid.pairs.size() == 2);
    CHECK(offgrid.pairs[1].data.interval == -1);
    CHECK(offgrid.pairs[1].data.fraction == 0.1);
    // the two shares differ in the second pair, so that a saddle cannot cancel
    CHECK(offgrid.pairs[1].clock.fraction != offgrid.pairs[1].data.fraction);

    CHECK_THROWS_WITH(run::read_offgrid(offgrid_case("fraction_on_grid.toml")), ContainsSubstring("between 0 and 1"));
    CHECK_THROWS_WITH(run::read_offgrid(offgrid_case("no_pair.toml")), ContainsSubstring("no [[offgrid.pair]]"));
    CHECK_THROWS_WITH(run::read_offgrid(offgrid_case("garbled.toml")), ContainsSubstring("garbled.toml:9"));
    CHECK_THROWS_WITH(run::read_offgrid(offgrid_case("missing.toml")), ContainsSubstring("missing.toml"));
}

TEST_CASE("a missing search result or a garbled library table fails the off-grid check", "[offgrid]")
{
    CellTables tables;
    tables.cell = "sky130_fd_sc_hd__dfxtp_1";
    tables.arcs = {{"D", "CLK", "setup_rising", "", {}}};
    tables.arcs[0].tables.push_back({"rise_constraint", "related_pin_transition", "constrained_pin_transition",
                                     {0.1}, {0.1, 0.6}, {{0.05, std::nan("")}}});
    CHECK_THAT(run::searched_value(tables, "D/CLK/setup_rising", "rise_constraint", 0, 0), WithinAbs(0.05, 1e-12));
    CHECK_THROWS_WITH(run::searched_value(tables, "D/CLK/setup_rising", "rise_constraint", 0, 1),
                      ContainsSubstring("the search gave no value"));
    CHECK_THROWS_WITH(run::searched_value(tables, "D/CLK/setup_rising", "fall_constraint", 0, 0),
                      ContainsSubstring("no table"));
    CHECK_THROWS_AS(run::searched_value(tables, "D/CLK/setup_rising", "rise_constraint", 1, 0), Error);

    CHECK_THROWS_WITH(run::library_table(offgrid_case("bad.lib"), "sky130_fd_sc_hd__dfxtp_1", "D/CLK/setup_rising",
                                         "rise_constraint"),
                      ContainsSubstring("a row of 2 values, not 3"));
    CHECK_THROWS_WITH(run::library_table(offgrid_case("bad.lib"), "sky130_fd_sc_hd__dfxtp_1", "D/CLK/hold_rising",
                                         "rise_constraint"),
                      ContainsSubstring("no sky130_fd_sc_hd__dfxtp_1 D/CLK/hold_rising"));
}
