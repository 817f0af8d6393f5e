#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/deck.hpp"
#include "core/config.hpp"
#include "core/error.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

std::string case_path(const std::string& name) { return source_dir() + "/tests/cases/config/" + name; }

}

TEST_CASE("the run configuration is read with its corners", "[config]")
{
    auto config = read_config(case_path("good.toml"));
    CHECK(config.kit == "sky130_fd_sc_hd");
    CHECK(config.workers == 2);
    REQUIRE(config.corners.size() == 2);
    CHECK(config.corner("tt_025C_1v80").process == "tt");
    CHECK(config.corner("tt_025C_1v80").time_scale == 1.0);
    CHECK(config.corner("ss_100C_1v60").process == "ss");
    CHECK(config.corner("ss_100C_1v60").time_scale == 2.5);
    CHECK_THROWS_AS(config.corner("ff_100C_1v95"), Error);
}

TEST_CASE("a bad run configuration stops the run", "[config]")
{
    CHECK_THROWS_WITH(read_config(case_path("unknown_key.toml")), ContainsSubstring("threads"));
    CHECK_THROWS_WITH(read_config(case_path("no_workers.toml")), ContainsSubstring("workers"));
    CHECK_THROWS_WITH(read_config(case_path("bad_process.toml")), ContainsSubstring("xx_025C_1v80"));
    CHECK_THROWS_WITH(read_config(case_path("short_time_scale.toml")), ContainsSubstring("time_scale below 1"));
    CHECK_THROWS_AS(read_config(case_path("absent.toml")), Error);
}

TEST_CASE("a corner can go without a library and name cells for the model-set cross-check", "[config]")
{
    auto config = read_config(case_path("cross_check.toml"));
    CHECK(config.corner("tt_025C_1v80").no_library.empty());
    CHECK(config.corner("tt_025C_1v80").cross_check.empty());
    CHECK(config.corner("ss_100C_1v60").no_library == "the case's reason");
    CHECK(config.corner("ss_100C_1v60").cross_check == std::vector<std::string>{"sky130_fd_sc_hd__dfxtp_1"});
    CHECK_THROWS_WITH(read_config(case_path("no_library_empty.toml")), ContainsSubstring("give its reason"));
    CHECK_THROWS_WITH(read_config(case_path("cross_check_not_list.toml")), ContainsSubstring("must be a list"));
}

TEST_CASE("aged corners need two training shifts, and validate only ages they list", "[config]")
{
    auto config = read_config(case_path("aged.toml"));
    CHECK(config.training_mV == std::vector<double>{20, 60, 80});
    CHECK(config.corner("tt_025C_1v80").validate.empty());
    CHECK_THROWS_WITH(read_config(case_path("one_training_shift.toml")), ContainsSubstring("at least two shifts"));
    CHECK_THROWS_WITH(read_config(case_path("validate_unlisted_age.toml")), ContainsSubstring("does not list"));
    CHECK_FALSE(read_config(source_dir() + "/tests/cases/leave_out/failing.toml").corner("tt_025C_1v80").leave_out_misses);
    CHECK(read_config(source_dir() + "/tests/cases/leave_out/release.toml").corner("tt_025C_1v80").leave_out_misses);
    CHECK_THROWS_WITH(read_config(case_path("leave_out_text.toml")), ContainsSubstring("must be true or false"));
    CHECK_THROWS_WITH(read_config(case_path("leave_out_unvalidated.toml")), ContainsSubstring("needs an age to validate"));
}

TEST_CASE("a deck template is filled exactly", "[config]")
{
    std::string text = "tran {{step}} {{stop}}\n";
    CHECK(characterise::fill(text, {{"step", "1p"}, {"stop", "9n"}}, "case") == "tran 1p 9n\n");
    CHECK_THROWS_WITH(characterise::fill(text, {{"step", "1p"}}, "case"), ContainsSubstring("{{stop}}"));
    CHECK_THROWS_WITH(characterise::fill(text, {{"step", "1p"}, {"stop", "9n"}, {"load", "1f"}}, "case"),
                      ContainsSubstring("{{load}}"));
    CHECK_THROWS_AS(characterise::fill("tran {{step", {{"step", "1p"}}, "case"), Error);
}

TEST_CASE("shift folders are named in millivolts", "[config]")
{
    CHECK(shift_folder(0) == "0mV");
    CHECK(shift_folder(47.81) == "47.81mV");
}
