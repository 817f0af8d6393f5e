#include <fstream>
#include <sstream>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "spice/measures.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

std::string read_case(const std::string& name)
{
    std::ifstream in(source_dir() + "/tests/cases/measures/" + name);
    REQUIRE(in);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

const std::vector<std::string> expected = {"delay_0_0.cell_rise", "delay_0_0.cell_fall", "setup_d_0_0"};
const std::vector<std::string> clear_expected = {"clear_2_3_clk1_d0.before", "clear_2_3_clk1_d0.end",
                                                 "clear_2_3_clk1_d0.cell_fall", "clear_2_3_clk1_d0.fall_transition"};

}

TEST_CASE("the measure reader takes the expected names and nothing else", "[measures]")
{
    auto values = spice::read_measures(read_case("good.out"), "good.out", expected);
    REQUIRE(values.size() == 3);
    CHECK(values["delay_0_0.cell_rise"] == 0.271829);
    CHECK(values["delay_0_0.cell_fall"] == 0.286995);
    CHECK(values["setup_d_0_0"] == -0.0181);
}

TEST_CASE("a missing measure fails the deck", "[measures]")
{
    CHECK_THROWS_WITH(spice::read_measures(read_case("missing.out"), "missing.out", expected),
                      ContainsSubstring("no value printed for delay_0_0.cell_fall"));
}

TEST_CASE("a garbled number fails the deck", "[measures]")
{
    CHECK_THROWS_WITH(spice::read_measures(read_case("garbled.out"), "garbled.out", expected),
                      ContainsSubstring("garbled.out:1") && ContainsSubstring("0.27x1829"));
}

TEST_CASE("a failed measure fails the deck even when its name is not expected", "[measures]")
{
    CHECK_THROWS_WITH(spice::read_measures(read_case("failed.out"), "failed.out", expected),
                      ContainsSubstring("failed.out:2"));
}

TEST_CASE("a value printed twice fails the deck", "[measures]")
{
    CHECK_THROWS_WITH(spice::read_measures(read_case("twice.out"), "twice.out", expected),
                      ContainsSubstring("printed twice"));
}

TEST_CASE("a search that printed failed fails the deck", "[measures]")
{
    CHECK_THROWS_WITH(spice::read_measures(read_case("search_failed.out"), "search_failed.out", expected),
                      ContainsSubstring("setup_d_0_0") && ContainsSubstring("'failed'"));
}

TEST_CASE("a garbled clear measure fails the deck", "[measures]")
{
    CHECK_THROWS_WITH(spice::read_measures(read_case("clear_garbled.out"), "clear_garbled.out", clear_expected),
                      ContainsSubstring("clear_garbled.out:4") && ContainsSubstring("clear_2_3_clk1_d0.cell_fall") &&
                          ContainsSubstring("0.08x4213"));
}

TEST_CASE("a missing clear measure fails the deck", "[measures]")
{
    CHECK_THROWS_WITH(spice::read_measures(read_case("clear_missing.out"), "clear_missing.out", clear_expected),
                      ContainsSubstring("no value printed for clear_2_3_clk1_d0.fall_transition"));
}
