#include <cmath>
#include <filesystem>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "core/error.hpp"
#include "spice/measures.hpp"
#include "spice/runner.hpp"
#include "scratch.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using characterise::number;

namespace {

struct ToySearch {
    std::string name;
    double boundary = 1e-9;
    double tight = 0;
    double relaxed = 2e-9;
    double level = 1.8;
    int slope = 0;
    int gate = 1;
    bool tight_may_pass = false;
    double start_lo = -1;                  // an aged start; below zero searches as fresh
    double start_hi = -1;
};

// runs each toy search through the production search template, one deck each
std::vector<spice::DeckResult> run_toys(const std::vector<ToySearch>& toys)
{
    std::string root = RIVET_SOURCE_DIR;
    std::string search = characterise::read_template(root, "search.ctl");
    std::string toy = characterise::read_template(root, "../tests/cases/search/toy.sp");
    std::vector<spice::DeckJob> jobs;
    for (const auto& case_ : toys) {
        characterise::Values values = {
            {"name", case_.name},
            {"params", "alterparam boundary = " + number(case_.boundary) + "\nalterparam lvl = " + number(case_.level) +
                           "\nalterparam slope = " + std::to_string(case_.slope) + "\nalterparam gate = " +
                           std::to_string(case_.gate)},
            {"tight", number(case_.tight)},
            {"relaxed", number(case_.relaxed)},
            {"want", "1.8"},
            {"edge", "1e-09"},
            {"read", "2.5e-09"},
            {"stop", "3e-09"},
            {"step", "1e-12"},
            {"edge_shift", "0"},
            {"output", "q"},
            {"half", "0.9"},
            {"level_margin", "0.18"},
            {"start_lo", number(case_.start_lo < 0 ? case_.tight : case_.start_lo)},
            {"start_hi", number(case_.start_hi < 0 ? case_.relaxed : case_.start_hi)},
            {"widenings", case_.start_lo < 0 ? "0" : "2"},
            {"degrade", "1.1"},
            {"tolerance", case_.start_lo < 0 ? "5e-13" : "2.5e-13"},
            {"max_transients", case_.start_lo < 0 ? "20" : "12"},
            {"retry_step", "5e-13"},
            {"tight_may_pass", case_.tight_may_pass ? "1" : "0"}};
        std::string control = characterise::fill(search, values, "decks/search.ctl");
        jobs.push_back({case_.name, characterise::fill(toy, {{"control", control}}, "toy.sp")});
    }
    // ctest runs the cases side by side, so each takes a folder of its own
    auto folder = scratch("search-" + toys.front().name);
    return spice::run_decks(jobs, folder.string(), 2);
}

std::vector<std::string> outputs(const std::string& name, bool with_value = true)
{
    std::vector<std::string> names = {name + ".error", name + ".transients", name + ".limited", name + ".retries",
                                      name + ".widened"};
    if (with_value)
        names.push_back(name);
    return names;
}

}

TEST_CASE("the search finds a boundary near either end of its bracket", "[search][ngspice]")
{
    auto results = run_toys({{"near_tight", 0.1e-9}, {"near_relaxed", 1.9e-9}, {"push_out", 1e-9, 0, 2e-9, 1.8, 1, 0}});

    auto near_tight = spice::read_measures(results[0].log, results[0].log_path, outputs("near_tight"));
    CHECK(near_tight["near_tight"] >= 0.1);
    CHECK(near_tight["near_tight"] <= 0.1 + 0.0005);
    // a 2 ns bracket narrows to 0.5 ps in 12 halvings after its two ends
    CHECK(near_tight["near_tight.transients"] == 14);

    auto near_relaxed = spice::read_measures(results[1].log, results[1].log_path, outputs("near_relaxed"));
    CHECK(near_relaxed["near_relaxed"] >= 1.9);
    CHECK(near_relaxed["near_relaxed"] <= 1.9 + 0.0005);

    // the output is late by 1 ps per ps short of the boundary, so 10% of the 11 ps delay
    // is reached 1.1 ps before it
    auto push_out = spice::read_measures(results[2].log, results[2].log_path, outputs("push_out"));
    CHECK(push_out["push_out"] >= 1.0 - 0.0011);
    CHECK(push_out["push_out"] <= 1.0 - 0.0011 + 0.0005);
}

TEST_CASE("the search ends within its transient count, and fails just past it", "[search][ngspice]")
{
    // 2^18 halvings of 0.5 ps and the two ends make the 20 transients allowed
    double widest = std::ldexp(0.5e-12, 18);
    auto results = run_toys({{"inside", widest / 3, 0, widest * 0.999}, {"outside", widest / 3, 0, widest * 1.001}});

    auto inside = spice::read_measures(results[0].log, results[0].log_path, outputs("inside"));
    CHECK(inside["inside.transients"] == 20);
    CHECK(std::abs(inside["inside"] - widest / 3 * 1e9) <= 0.0005);

    CHECK_THROWS_WITH(spice::read_measures(results[1].log, results[1].log_path, outputs("outside")),
                      ContainsSubstring("outside") && ContainsSubstring("'failed'"));
    auto outside = spice::read_measures(results[1].log, results[1].log_path, outputs("outside", false));
    CHECK(outside["outside.error"] == 4);
    CHECK(outside["outside.transients"] == 20);
}

TEST_CASE("the output level must lie within 10% of its rail", "[search][ngspice]")
{
    auto results = run_toys({{"level_in", 1e-9, 0, 2e-9, 1.8 * 0.91}, {"level_out", 1e-9, 0, 2e-9, 1.8 * 0.89}});

    auto in = spice::read_measures(results[0].log, results[0].log_path, outputs("level_in"));
    CHECK(std::abs(in["level_in"] - 1.0) <= 0.0005);

    CHECK_THROWS_AS(spice::read_measures(results[1].log, results[1].log_path, outputs("level_out")), Error);
    auto out = spice::read_measures(results[1].log, results[1].log_path, outputs("level_out", false));
    CHECK(out["level_out.error"] == 2);
}

TEST_CASE("a boundary outside the bracket fails unless the tight end may pass", "[search][ngspice]")
{
    ToySearch refused{"refused", 0.5e-9, 1e-9, 2e-9};
    ToySearch allowed{"allowed", 0.5e-9, 1e-9, 2e-9};
    allowed.tight_may_pass = true;
    auto results = run_toys({refused, allowed});

    auto refused_values = spice::read_measures(results[0].log, results[0].log_path, outputs("refused", false));
    CHECK(refused_values["refused.error"] == 3);
    CHECK_THROWS_AS(spice::read_measures(results[0].log, results[0].log_path, outputs("refused")), Error);

    auto allowed_values = spice::read_measures(results[1].log, results[1].log_path, outputs("allowed"));
    CHECK(allowed_values["allowed.limited"] == 1);
    CHECK(allowed_values["allowed"] == 1.0);
    CHECK(allowed_values["allowed.transients"] == 2);
}

namespace {

// an aged toy whose boundary lies at the bracket's centre plus an offset
ToySearch aged_toy(const std::string& name, characterise::Bracket bracket, double boundary)
{
    ToySearch toy{name, boundary};
    toy.start_lo = bracket.lo;
    toy.start_hi = bracket.hi;
    return toy;
}

}

TEST_CASE("aged brackets follow the fresh value, the ramp and the predicted increment", "[search]")
{
    using characterise::first_aged_bracket;
    using characterise::predicted_bracket;

    // 20 ps and 20 mV of 1.8 V times a 2.5 ns ramp, 27.8 ps
    auto first = first_aged_bracket(300e-12, 20, 1.8, 2.5e-9);
    CHECK(std::abs(first.lo - (300e-12 - 47.7778e-12)) < 1e-16);
    CHECK(std::abs(first.hi - (300e-12 + 47.7778e-12)) < 1e-16);

    // at ss, 5 ns and 80 mV the first bracket spans 20 ps and 80 mV / 1.6 V of 8.33 ns, 437 ps,
    // so a setup that moves by about 90 ps lies well inside it
    auto slow = first_aged_bracket(1e-9, 80, 1.6, 5e-9 / 0.6);
    CHECK(std::abs(slow.hi - 1e-9 - 436.667e-12) < 1e-15);
    CHECK(slow.hi > 1e-9 + 90e-12);

    // a quarter of the increment, or 2 ps, either way round
    auto large = predicted_bracket(100e-12, 20e-12);
    CHECK(std::abs(large.lo - 115e-12) < 1e-18);
    CHECK(std::abs(large.hi - 125e-12) < 1e-18);
    auto falling = predicted_bracket(100e-12, -20e-12);
    CHECK(std::abs(falling.lo - 75e-12) < 1e-18);
    CHECK(std::abs(falling.hi - 85e-12) < 1e-18);
    auto small = predicted_bracket(100e-12, 4e-12);
    CHECK(std::abs(small.lo - 102e-12) < 1e-18);
    CHECK(std::abs(small.hi - 106e-12) < 1e-18);
}

TEST_CASE("an aged search narrows to 0.25 ps from its bracket and may move it twice", "[search][ngspice]")
{
    characterise::Bracket bracket{1.000e-9, 1.0079e-9};
    auto results = run_toys({aged_toy("inside", bracket, 1.0031e-9), aged_toy("above_once", bracket, 1.0123e-9),
                             aged_toy("below_twice", bracket, 0.9871e-9), aged_toy("above_thrice", bracket, 1.0330e-9)});

    // the reference, both ends and five halvings of 7.9 ps
    auto inside = spice::read_measures(results[0].log, results[0].log_path, outputs("inside"));
    CHECK(inside["inside"] >= 1.0031);
    CHECK(inside["inside"] <= 1.0031 + 0.00025);
    CHECK(inside["inside.transients"] == 8);
    CHECK(inside["inside.widened"] == 0);

    auto above = spice::read_measures(results[1].log, results[1].log_path, outputs("above_once"));
    CHECK(above["above_once"] >= 1.0123);
    CHECK(above["above_once"] <= 1.0123 + 0.00025);
    CHECK(above["above_once.widened"] == 1);
    CHECK(above["above_once.transients"] <= 12);

    auto below = spice::read_measures(results[2].log, results[2].log_path, outputs("below_twice"));
    CHECK(below["below_twice"] >= 0.9871);
    CHECK(below["below_twice"] <= 0.9871 + 0.00025);
    CHECK(below["below_twice.widened"] == 2);
    CHECK(below["below_twice.transients"] <= 12);

    // a third move is not allowed, and the search fails
    CHECK_THROWS_AS(spice::read_measures(results[3].log, results[3].log_path, outputs("above_thrice")), Error);
    auto thrice = spice::read_measures(results[3].log, results[3].log_path, outputs("above_thrice", false));
    CHECK(thrice["above_thrice.error"] == 6);
}

// The first aged search at ss_100C_1v60 and a 5 ns slew spans 873 ps at 80 mV and 248 ps at the
// first training shift of 20 mV; narrowing either to 0.25 ps takes more than the 12 transients of
// an aged search. The case stays in as a listed miss (signoff/pending, plan:search:first-aged-ss).
TEST_CASE("the first aged search at ss, 5 ns and 20 mV ends within 12 transients", "[search][ngspice][!mayfail]")
{
    auto bracket = characterise::first_aged_bracket(1e-9, 20, 1.6, 5e-9 / 0.6);
    auto results = run_toys({aged_toy("first_ss", bracket, 1.04e-9)});
    auto values = spice::read_measures(results[0].log, results[0].log_path, outputs("first_ss", false));
    CHECK(values["first_ss.error"] == 0);
    CHECK(values["first_ss.transients"] <= 12);
}
