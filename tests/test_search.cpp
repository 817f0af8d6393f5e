#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/characterise.hpp"
#include "characterise/deck.hpp"
#include "core/error.hpp"
#include "spice/measures.hpp"
#include "spice/runner.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"
#include "toy_search.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using characterise::number;
using rivet::test::outputs;
using rivet::test::run_toys;
using rivet::test::source_dir;
using rivet::test::ToySearch;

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

// a toy resting at rest that stands off it by dip at the time at, when off is below the boundary
ToySearch rail_toy(const std::string& name, double rest, double dip, double at)
{
    ToySearch toy{name};
    toy.deck = "search/toy_rail.sp";
    toy.rule = characterise::Rule::rail;
    toy.want = rest;
    toy.params = {{"rest", rest}, {"dip", dip}, {"at", at}};
    return toy;
}

ToySearch push_toy(const std::string& name, double push)
{
    ToySearch toy{name};
    toy.deck = "search/toy_push.sp";
    toy.params = {{"push", push}};
    return toy;
}

}

TEST_CASE("a held output that leaves its rail by more than 10% of VDD fails the offset", "[search][ngspice]")
{
    auto results = run_toys({rail_toy("low_out", 0, 0.101 * 1.8, 1.5e-9), rail_toy("low_in", 0, 0.099 * 1.8, 1.5e-9),
                             rail_toy("high_out", 1.8, -0.101 * 1.8, 1.5e-9),
                             rail_toy("high_in", 1.8, -0.099 * 1.8, 1.5e-9)});

    auto low_out = spice::read_measures(results[0].log, results[0].log_path, outputs("low_out"));
    CHECK(low_out["low_out"] >= 1.0);
    CHECK(low_out["low_out"] <= 1.0 + 0.0005);

    // passing everywhere, the search reaches the tight end, which may not pass
    CHECK_THROWS_AS(spice::read_measures(results[1].log, results[1].log_path, outputs("low_in")), Error);
    auto low_in = spice::read_measures(results[1].log, results[1].log_path, outputs("low_in", false));
    CHECK(low_in["low_in.error"] == 3);

    auto high_out = spice::read_measures(results[2].log, results[2].log_path, outputs("high_out"));
    CHECK(high_out["high_out"] >= 1.0);
    CHECK(high_out["high_out"] <= 1.0 + 0.0005);

    auto high_in = spice::read_measures(results[3].log, results[3].log_path, outputs("high_in", false));
    CHECK(high_in["high_in.error"] == 3);
}

TEST_CASE("the rail is watched from the edge until 2 ns past the read", "[search][ngspice]")
{
    double read = 2.5e-9;
    auto results = run_toys({rail_toy("inside_watch", 0, 0.5 * 1.8, read + 1e-9),
                             rail_toy("after_watch", 0, 0.5 * 1.8, read + characterise::rail_watch + 0.1e-9)});

    auto inside = spice::read_measures(results[0].log, results[0].log_path, outputs("inside_watch"));
    CHECK(inside["inside_watch"] >= 1.0);
    CHECK(inside["inside_watch"] <= 1.0 + 0.0005);

    auto after = spice::read_measures(results[1].log, results[1].log_path, outputs("after_watch", false));
    CHECK(after["after_watch.error"] == 3);
}

TEST_CASE("a delay pushed out by more than 10% fails the offset", "[search][ngspice]")
{
    auto results = run_toys({push_toy("pushed_out", 0.101), push_toy("pushed_in", 0.099)});

    auto out = spice::read_measures(results[0].log, results[0].log_path, outputs("pushed_out"));
    CHECK(out["pushed_out"] >= 1.0);
    CHECK(out["pushed_out"] <= 1.0 + 0.0005);
    CHECK(std::abs(out["pushed_out.reference"] - 0.1) <= 0.0001);

    auto in = spice::read_measures(results[1].log, results[1].log_path, outputs("pushed_in", false));
    CHECK(in["pushed_in.error"] == 3);
}

TEST_CASE("under the level rule an output at its level at the read passes whatever its delay", "[search][ngspice]")
{
    // late by 1 ps per ps short of the boundary, and at its level by the read even at the tight end
    ToySearch late{"late_level", 1e-9, 0, 2e-9, 1.8, 1, 0};
    late.rule = characterise::Rule::level;
    late.tight_may_pass = true;
    ToySearch late_push{"late_push", 1e-9, 0, 2e-9, 1.8, 1, 0};
    ToySearch absent{"absent_level"};
    absent.rule = characterise::Rule::level;
    auto results = run_toys({late, late_push, absent});

    auto level = spice::read_measures(results[0].log, results[0].log_path, outputs("late_level"));
    CHECK(level["late_level.limited"] == 1);
    CHECK(level["late_level"] == 0);
    CHECK(level["late_level.transients"] == 2);

    // the same toy under the push-out rule
    auto push = spice::read_measures(results[1].log, results[1].log_path, outputs("late_push"));
    CHECK(push["late_push"] >= 1.0 - 0.0011);
    CHECK(push["late_push"] <= 1.0 - 0.0011 + 0.0005);

    auto absent_values = spice::read_measures(results[2].log, results[2].log_path, outputs("absent_level"));
    CHECK(absent_values["absent_level"] >= 1.0);
    CHECK(absent_values["absent_level"] <= 1.0 + 0.0005);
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

TEST_CASE("an aged search narrows to 0.25 ps from its bracket, moves it twice and then runs on to the range's end", "[search][ngspice]")
{
    characterise::Bracket bracket{1.000e-9, 1.0079e-9};
    auto results = run_toys({aged_toy("inside", bracket, 1.0031e-9), aged_toy("above_once", bracket, 1.0123e-9),
                             aged_toy("below_twice", bracket, 0.9871e-9), aged_toy("above_thrice", bracket, 1.0330e-9),
                             aged_toy("below_far", bracket, 0.5003e-9)});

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

    // a third miss above runs the bracket from the failed end, 1.0237 ns, to the relaxed end of 2 ns:
    // the reference, the upper end, its two moves and twelve halvings of 976 ps
    auto thrice = spice::read_measures(results[3].log, results[3].log_path, outputs("above_thrice"));
    CHECK(thrice["above_thrice.error"] == 0);
    CHECK(thrice["above_thrice"] >= 1.0330);
    CHECK(thrice["above_thrice"] <= 1.0330 + 0.00025);
    CHECK(thrice["above_thrice.widened"] == 3);
    CHECK(thrice["above_thrice.transients"] == 16);

    // a third pass below runs it from the tight end, 0, which fails, to the last passing end,
    // 0.9842 ns: the reference, both ends, two moves, the tight end and twelve halvings of 984 ps
    auto far = spice::read_measures(results[4].log, results[4].log_path, outputs("below_far"));
    CHECK(far["below_far.error"] == 0);
    CHECK(far["below_far"] >= 0.5003);
    CHECK(far["below_far"] <= 0.5003 + 0.00025);
    CHECK(far["below_far.widened"] == 3);
    CHECK(far["below_far.transients"] == 18);
}

// the count still ends a search that runs on to the end of its range: with the aged count cut to
// 15, the same miss above needs 16 transients and fails
TEST_CASE("an aged search that runs on to the range's end fails at its count", "[search][ngspice]")
{
    ToySearch toy = aged_toy("past_count", {1.000e-9, 1.0079e-9}, 1.0330e-9);
    toy.limits = characterise::aged_limits();
    toy.limits->max_transients = 15;
    auto results = run_toys({toy});
    CHECK_THROWS_AS(spice::read_measures(results[0].log, results[0].log_path, outputs("past_count")), Error);
    auto values = spice::read_measures(results[0].log, results[0].log_path, outputs("past_count", false));
    CHECK(values["past_count.error"] == 4);
    CHECK(values["past_count.transients"] == 15);
}

// The first aged search at ss_100C_1v60 and a 5 ns slew spans 248 ps at the first training
// shift of 20 mV (873 ps at 80 mV), and narrowing it to 0.25 ps takes 13 transients, one more
// than a later aged search may run; the first aged search of a point has the fresh count of 20
TEST_CASE("the first aged search at ss, 5 ns and 20 mV ends within 20 transients", "[search][ngspice]")
{
    auto bracket = characterise::first_aged_bracket(1e-9, 20, 1.6, 5e-9 / 0.6);
    ToySearch toy = aged_toy("first_ss", bracket, 1.04e-9);
    toy.limits = characterise::first_aged_limits();
    REQUIRE(toy.limits->max_transients == 22);
    REQUIRE(toy.limits->tolerance == 0.25e-12);
    REQUIRE(toy.limits->widenings == 2);
    auto results = run_toys({toy});

    auto values = spice::read_measures(results[0].log, results[0].log_path, outputs("first_ss"));
    CHECK(values["first_ss.error"] == 0);
    CHECK(values["first_ss.transients"] <= 20);
    CHECK(values["first_ss"] >= 1.04);
    CHECK(values["first_ss"] <= 1.04 + 0.00025);
}

namespace {

// the range that the plan gives a flip-flop setup: both ramps are full ramps of slew / 0.6, since
// the tt and ss libraries both take 20-80% slews and a slew derate of 1, and the corner's time scale
// stretches the 0.5 ns and 1 ns margins
struct SetupRange {
    double tight = 0;                      // s
    double relaxed = 0;
};

SetupRange setup_range(double clock_slew, double data_slew, double time_scale)
{
    double clock_ramp = clock_slew / 0.6, data_ramp = data_slew / 0.6;
    double half_ramps = clock_ramp / 2 + data_ramp / 2;
    return {-(half_ramps + 0.5e-9 * time_scale), half_ramps + 1e-9 * time_scale};
}

// the aged count raised by the halvings of a lazy bracket, as the plan raises it for a predicted start
characterise::SearchLimits lazy_limits(characterise::Bracket bracket)
{
    auto limits = characterise::aged_limits();
    limits.max_transients +=
        static_cast<int>(std::ceil(std::log2((bracket.hi - bracket.lo) / limits.tolerance) - 1e-9));
    return limits;
}

// an aged toy over a setup's range, halved from its predicted bracket before its ends are tried
ToySearch lazy_toy(const std::string& name, SetupRange range, characterise::Bracket bracket, double boundary)
{
    ToySearch toy = aged_toy(name, bracket, boundary);
    toy.tight = range.tight;
    toy.relaxed = range.relaxed;
    toy.lazy_ends = true;
    toy.limits = lazy_limits(bracket);
    return toy;
}

}

// Design review row 66. Each toy deck holds one search, so no earlier search of its deck can have
// timed a shared reference: every case times its own at the relaxed end. In decks/search.ctl a search
// that shares one tries that end only once its bracket reaches it, which above the bracket gives the
// same count and below it one transient fewer
TEST_CASE("an aged search from a lazy predicted bracket ends within 22 transients and its halvings, and fails one "
          "short of the count it took",
          "[search][ngspice]")
{
    using characterise::predicted_bracket;
    // largest slews of dfxtp_1: 1.5 ns at tt_025C_1v80, so [-3, 3.5] ns, and 5 ns at ss_100C_1v60
    // with a time scale of 2, so [-9.333, 10.333] ns
    SetupRange tt = setup_range(1.5e-9, 1.5e-9, 1);
    SetupRange ss = setup_range(5e-9, 5e-9, 2);
    REQUIRE(std::abs(tt.tight + 3.0e-9) < 1e-18);
    REQUIRE(std::abs(tt.relaxed - 3.5e-9) < 1e-18);
    REQUIRE(std::abs(ss.tight + 9.33333e-9) < 1e-14);
    REQUIRE(std::abs(ss.relaxed - 10.33333e-9) < 1e-14);

    // the fresh values are dfxtp_1's setup rise at tt, 135.74 ps in its start file, and its setup fall
    // at ss, 879 ps in design review row 26. A 6 ps increment has a quarter under 2 ps, so its bracket
    // is 4 ps wide, and a 27 ps one gives 13.5 ps
    auto tt_narrow = predicted_bracket(0.135742e-9, 6e-12);
    auto ss_narrow = predicted_bracket(0.879e-9, 6e-12);
    auto tt_wide = predicted_bracket(0.135742e-9, 27e-12);
    REQUIRE(std::abs(tt_narrow.hi - tt_narrow.lo - 4e-12) < 1e-18);
    REQUIRE(std::abs(tt_wide.hi - tt_wide.lo - 13.5e-12) < 1e-18);
    REQUIRE(lazy_limits(tt_narrow).max_transients == 22 + 4);
    REQUIRE(lazy_limits(ss_narrow).max_transients == 22 + 4);
    REQUIRE(lazy_limits(tt_wide).max_transients == 22 + 6);

    // each boundary lies 30 ps past its bracket. Above a 4 ps one at tt, the reference, four halvings,
    // the bracket's upper end and its two moves, and 14 halvings of the 3.35 ns left to the relaxed
    // end, which the reference already passed, make 22; below it the tight end comes on top, 23. At
    // ss the range's end lies 9.4 or 10.2 ns away and takes 16 halvings, and a 13.5 ps bracket takes
    // six halvings in place of four. This test's run took 22 and 23 at tt, 24 and 25 at ss, and 24
    // and 25 from the 13.5 ps bracket
    std::vector<ToySearch> toys = {lazy_toy("bound_tt_above", tt, tt_narrow, tt_narrow.hi + 30e-12),
                                   lazy_toy("bound_tt_below", tt, tt_narrow, tt_narrow.lo - 30e-12),
                                   lazy_toy("bound_ss_above", ss, ss_narrow, ss_narrow.hi + 30e-12),
                                   lazy_toy("bound_ss_below", ss, ss_narrow, ss_narrow.lo - 30e-12),
                                   lazy_toy("bound_wide_above", tt, tt_wide, tt_wide.hi + 30e-12),
                                   lazy_toy("bound_wide_below", tt, tt_wide, tt_wide.lo - 30e-12)};
    auto results = run_toys(toys);

    std::vector<ToySearch> cut;
    for (std::size_t k = 0; k < toys.size(); ++k) {
        const ToySearch& toy = toys[k];
        auto counts = spice::read_measures(results[k].log, results[k].log_path, outputs(toy.name, false));
        int taken = static_cast<int>(counts[toy.name + ".transients"]);
        INFO(toy.name << ": " << taken << " transients against " << toy.limits->max_transients);
        CHECK(counts[toy.name + ".error"] == 0);
        CHECK(counts[toy.name + ".widened"] == 3);
        CHECK(taken <= toy.limits->max_transients);
        if (counts[toy.name + ".error"] == 0) {
            auto values = spice::read_measures(results[k].log, results[k].log_path, outputs(toy.name));
            CHECK(values[toy.name] >= toy.boundary * 1e9);
            CHECK(values[toy.name] <= toy.boundary * 1e9 + 0.00025);
        }
        ToySearch short_of = toy;
        short_of.name = "cut" + toy.name.substr(std::string("bound").size());
        short_of.limits->max_transients = taken - 1;
        cut.push_back(short_of);
    }

    // one transient short of what it took, each search stops at its count
    auto cut_results = run_toys(cut);
    for (std::size_t k = 0; k < cut.size(); ++k) {
        const ToySearch& toy = cut[k];
        INFO(toy.name << " with a count of " << toy.limits->max_transients);
        CHECK_THROWS_AS(spice::read_measures(cut_results[k].log, cut_results[k].log_path, outputs(toy.name)), Error);
        auto values = spice::read_measures(cut_results[k].log, cut_results[k].log_path, outputs(toy.name, false));
        CHECK(values[toy.name + ".error"] == 4);
        CHECK(values[toy.name + ".transients"] == toy.limits->max_transients);
        // and the run that reads its log names the search and its limit
        std::string limit = std::to_string(toy.limits->max_transients);
        CHECK_THROWS_WITH(characterise::check_search_errors({{toy.name, toy.limits->max_transients}}, cut_results[k].log,
                                                            cut_results[k].log_path),
                          ContainsSubstring("the search " + toy.name + " stopped at its limit of " + limit + " transients"));
    }
}
