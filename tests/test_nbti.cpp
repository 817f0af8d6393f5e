#include <cmath>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/config.hpp"
#include "core/error.hpp"
#include "nbti/law.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinAbs;
using Catch::Matchers::WithinRel;
using rivet::test::source_dir;

namespace {

std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/config/" + name; }

nbti::Law paper_law()
{
    nbti::Law law;
    law.rates = {8e-4, 3e-18, 5e16, 4e-21};
    law.calibration_rates = law.rates;
    law.calibration_shift_mV = 47.81;
    law.calibration_years = 10;
    return law;
}

}

TEST_CASE("the law gives the hand values at 1, 3 and 10 years", "[nbti_law]")
{
    auto law = paper_law();

    // 47.81 mV times (t / 10 years)^(1/6), by hand
    CHECK_THAT(nbti::shift_mV(law, 1), WithinAbs(32.57, 0.006));
    CHECK_THAT(nbti::shift_mV(law, 3), WithinAbs(39.12, 0.006));
    CHECK_THAT(nbti::shift_mV(law, 10), WithinAbs(47.81, 1e-9));
    CHECK(nbti::shift_mV(law, 0) == 0);
}

TEST_CASE("the 10-year shift is 10^(1/6) times the 1-year shift", "[nbti_law]")
{
    auto law = paper_law();
    double ratio = nbti::shift_mV(law, 10) / nbti::shift_mV(law, 1);
    CHECK_THAT(ratio, WithinRel(1.4677992676220695, 1e-9));
}

TEST_CASE("a changed rate constant moves the shift as the law says", "[nbti_law]")
{
    auto law = paper_law();
    double fresh = nbti::shift_mV(law, 10);

    // N_IT grows with (k_f N_0 / k_r)^(2/3) and with D_H2^(1/6)
    law.rates.k_f *= 8;
    CHECK(std::abs(nbti::shift_mV(law, 10) / fresh - 4) < 1e-12);
    law.rates.k_f /= 8;
    law.rates.D_H2 *= 64;
    CHECK(std::abs(nbti::shift_mV(law, 10) / fresh - 2) < 1e-12);
    law.rates.D_H2 /= 64;
    law.rates.k_r *= 8;
    CHECK(std::abs(nbti::shift_mV(law, 10) / fresh - 0.25) < 1e-12);
}

TEST_CASE("a law with a constant that is not positive is refused", "[nbti_law]")
{
    auto law = paper_law();
    law.rates.k_r = 0;
    CHECK_THROWS_WITH(nbti::check(law, "case"), ContainsSubstring("k_r"));
    law = paper_law();
    law.calibration_rates.D_H2 = -4e-21;
    CHECK_THROWS_WITH(nbti::check(law, "case"), ContainsSubstring("calibration D_H2"));
    law = paper_law();
    law.calibration_shift_mV = std::nan("");
    CHECK_THROWS_AS(nbti::check(law, "case"), Error);
    CHECK_THROWS_AS(nbti::shift_mV(paper_law(), -1e-9), Error);
}

TEST_CASE("aged corners are named after their fresh corner and age", "[nbti_law]")
{
    auto config = read_config(case_path("aged.toml"));
    auto corners = config.library_corners();
    REQUIRE(corners.size() == 4);
    CHECK(corners[0].name == "tt_025C_1v80");
    CHECK(corners[0].age == nullptr);
    CHECK(corners[1].name == "tt_025C_1v80_1y");
    CHECK(std::abs(corners[1].shift_mV - 32.57) < 0.006);
    CHECK(corners[2].name == "tt_025C_1v80_10y");
    CHECK(corners[2].base.name == "tt_025C_1v80");
    CHECK(std::abs(corners[2].shift_mV - 47.81) < 1e-9);
    CHECK(corners[3].name == "ss_100C_1v60");
    CHECK(config.library_corner("tt_025C_1v80_10y").age->years == 10);
    CHECK_THROWS_WITH(config.library_corner("tt_025C_1v80_3y"), ContainsSubstring("no corner named"));
}

TEST_CASE("an aged corner without its law or age is refused", "[nbti_law]")
{
    CHECK_THROWS_WITH(read_config(case_path("aged_without_law.toml")), ContainsSubstring("[nbti]"));
    CHECK_THROWS_WITH(read_config(case_path("unknown_age.toml")), ContainsSubstring("which no [[age]] defines"));
    CHECK_THROWS_WITH(read_config(case_path("law_without_calibration.toml")), ContainsSubstring("calibration"));
    CHECK_THROWS_WITH(read_config(case_path("law_with_text.toml")), ContainsSubstring("'k_f' must be given as a number"));
}
