#include <cmath>
#include <filesystem>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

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
            {"degrade", "1.1"},
            {"tolerance", "5e-13"},
            {"max_transients", "20"},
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
    std::vector<std::string> names = {name + ".error", name + ".transients", name + ".limited", name + ".retries"};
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
