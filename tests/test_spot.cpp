#include <cmath>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "core/error.hpp"
#include "run/spot.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Approx;
using rivet::test::source_dir;

namespace {

std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/spot/" + name; }

run::SpotPoint clear_point(std::size_t index_1, std::size_t index_2)
{
    return {"sky130_fd_sc_hd__dfrtp_4", "Q/RESET_B/clear", "cell_fall", index_1, index_2};
}

run::SpotCheck check(bool aged, double simulated_ps, double written_ps, double fit_error_ps)
{
    return {clear_point(1, 2), aged, simulated_ps, written_ps, run::spot_allowance_ps(aged, fit_error_ps)};
}

}

TEST_CASE("a spot value passes within the search resolution, plus the fit's error when aged", "[spot]")
{
    CHECK(run::spot_allowance_ps(false, 3.0) == Approx(0.5));
    CHECK(run::spot_allowance_ps(true, -0.3) == Approx(0.55));
    CHECK(run::spot_allowance_ps(true, 0.3) == Approx(0.55));

    // just inside and just past, above and below the written value
    CHECK(check(false, 100.49, 100.0, 0).passed());
    CHECK_FALSE(check(false, 100.51, 100.0, 0).passed());
    CHECK(check(false, 99.51, 100.0, 0).passed());
    CHECK_FALSE(check(false, 99.49, 100.0, 0).passed());
    CHECK(check(true, 100.54, 100.0, -0.3).passed());
    CHECK_FALSE(check(true, 100.56, 100.0, -0.3).passed());
    CHECK(check(true, 99.46, 100.0, 0.3).passed());
    CHECK_FALSE(check(true, 99.44, 100.0, 0.3).passed());

    // a value that is not a number never passes
    CHECK_FALSE(check(false, std::nan(""), 100.0, 0).passed());
    CHECK_THROWS_AS(run::spot_allowance_ps(true, std::nan("")), Error);
}

TEST_CASE("a written library gives the entry at both positions of a table, and refuses a garbled one", "[spot]")
{
    // every entry differs, so a swapped position shows
    CHECK(run::library_value(case_path("release.lib"), clear_point(1, 2)) == Approx(203.0));
    CHECK(run::library_value(case_path("release.lib"), clear_point(0, 1)) == Approx(102.0));
    run::SpotPoint pulse{"sky130_fd_sc_hd__dfrtp_4", "RESET_B/RESET_B/min_pulse_width", "fall_constraint", 2, 0};
    CHECK(run::library_value(case_path("release.lib"), pulse) == Approx(2501.0));

    CHECK_THROWS_AS(run::library_value(case_path("release.lib"), clear_point(2, 0)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("release.lib"), clear_point(0, 3)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("garbled.lib"), clear_point(1, 1)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("short_row.lib"), clear_point(1, 2)), Error);
    CHECK_THROWS_AS(run::library_value(case_path("missing.lib"), clear_point(1, 2)), Error);
    run::SpotPoint other{"sky130_fd_sc_hd__dfrtp_4", "Q/CLK/rising_edge", "cell_fall", 0, 0};
    CHECK_THROWS_AS(run::library_value(case_path("release.lib"), other), Error);
}

TEST_CASE("the spot configuration and the recorded fit errors are read whole, or refused", "[spot]")
{
    auto spot = run::read_spot(case_path("spot.toml"));
    REQUIRE(spot.points.size() == 1);
    CHECK(spot.points[0].label() == clear_point(1, 2).label());
    CHECK(spot.age == "10y");
    CHECK_THROWS_AS(run::read_spot(case_path("spot_bad_index.toml")), Error);
    CHECK_THROWS_AS(run::read_spot(case_path("spot_no_errors.toml")), Error);
    CHECK_THROWS_AS(run::read_spot(case_path("missing.toml")), Error);

    auto errors = run::read_spot_errors(case_path("errors.toml"), spot.points);
    REQUIRE(errors.size() == 1);
    CHECK(errors[0] == Approx(-0.3));
    CHECK_THROWS_AS(run::read_spot_errors(case_path("errors_missing.toml"), spot.points), Error);
    CHECK_THROWS_AS(run::read_spot_errors(case_path("errors_garbled.toml"), spot.points), Error);
}
