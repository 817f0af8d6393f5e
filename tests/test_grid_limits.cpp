#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "characterise/grid.hpp"
#include "core/error.hpp"
#include "scratch.hpp"
#include "source_dir.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;
using rivet::test::source_dir;

namespace {

using Toy = std::function<double(double, double)>;

grid::Group toy_group(const std::string& arc, std::vector<double> index_1, std::vector<double> index_2 = {})
{
    grid::Group group;
    group.arc = arc;
    group.kind = grid::kind_of(arc);
    group.tables = {"rise_constraint"};
    group.index = {index_1, index_2};
    return group;
}

// the rounds of a grid run, with the toy in place of the decks
void run_toy(std::vector<grid::Group>& groups, const grid::Limits& limits, const std::map<std::string, Toy>& toys)
{
    for (int round = 0; round < 200; ++round) {
        auto points = grid::round_points(groups);
        if (points.empty())
            return;
        for (auto& group : groups) {
            auto found = points.find(group.arc);
            if (found == points.end())
                continue;
            for (const auto& point : found->second)
                group.values[point] = {toys.at(group.arc)(point.first, point.second)};
            grid::refine(group, limits);
        }
    }
    FAIL("the toy run did not end");
}

grid::Group run_one(grid::Group group, const grid::Limits& limits, const Toy& toy)
{
    std::vector<grid::Group> groups{group};
    run_toy(groups, limits, {{group.arc, toy}});
    return groups.front();
}

double worst_ps(const grid::Group& group) { return 1e3 * grid::worst_miss_ns(grid::present_misses(group)); }

// a kink of the slope at 0.17 ns, as the pulse width turns into a full-swing ramp
const Toy knee = [](double x, double) { return 0.1 + 0.02 * x + 3 * std::max(0.0, 0.17 - x); };

// a kink along the diagonal, where the criterion that binds changes
const Toy diagonal = [](double x1, double x2) { return 0.05 + 0.01 * x1 + 0.04 * std::abs(x1 - x2); };

const std::vector<double> kit = {0.01, 0.5, 1.5};

}

TEST_CASE("a one-axis knee is refined past 8 points until every midpoint holds the whole bound", "[grid][limits]")
{
    auto group = toy_group("CLK/CLK/min_pulse_width", kit);
    auto first = run_one(group, grid::first_limits(), knee);
    REQUIRE(first.index.index_1.size() == 8);
    CHECK(worst_ps(first) > 4);

    auto past = run_one(group, grid::Limits{}, knee);
    CHECK(past.index.index_1.size() > 8);
    CHECK(past.index.index_1.size() <= 16);
    CHECK(worst_ps(past) <= 4);
    CHECK(grid::past_bound(past, grid::present_misses(past)).empty());

    // the first 8 points are those of the first rule, and every later one lies where the knee is
    for (double x : first.index.index_1)
        CHECK(std::count(past.index.index_1.begin(), past.index.index_1.end(), x) == 1);
    for (double x : past.index.index_1)
        if (std::count(first.index.index_1.begin(), first.index.index_1.end(), x) == 0) {
            CHECK(x > 0.01);
            CHECK(x < 0.255);
        }
}

TEST_CASE("a two-axis kink along the diagonal is refined until it holds or reaches 12 points", "[grid][limits]")
{
    auto group = toy_group("D/CLK/setup_rising", kit, kit);
    auto first = run_one(group, grid::first_limits(), diagonal);
    CHECK(std::max(first.index.index_1.size(), first.index.index_2.size()) == 8);
    CHECK(worst_ps(first) > 4);

    auto past = run_one(group, grid::Limits{}, diagonal);
    CHECK(past.index.index_1.size() <= 12);
    CHECK(past.index.index_2.size() <= 12);
    CHECK(past.index.index_1.size() + past.index.index_2.size() > first.index.index_1.size() + first.index.index_2.size());
    auto misses = grid::past_bound(past, grid::present_misses(past));
    if (!misses.empty()) {
        CHECK(past.index.index_1.size() == 12);
        CHECK(past.index.index_2.size() == 12);
    }
    CHECK(worst_ps(past) < worst_ps(first));
}

TEST_CASE("a table that holds the whole bound at 8 points gains none past them", "[grid][limits]")
{
    // half the knee: its misses lie between half the bound and the whole bound at 8 points
    Toy mild = [](double x, double) { return 0.1 + 0.02 * x + std::max(0.0, 0.17 - x); };
    auto group = toy_group("CLK/CLK/min_pulse_width", kit);
    auto first = run_one(group, grid::first_limits(), mild);
    REQUIRE(first.index.index_1.size() == 8);
    CHECK(worst_ps(first) > 2);
    CHECK(worst_ps(first) <= 4);
    auto past = run_one(group, grid::Limits{}, mild);
    CHECK(past.index.index_1 == first.index.index_1);
}

TEST_CASE("past the first limit a miss just past the whole bound adds its point and one just within does not",
          "[grid][limits]")
{
    for (double miss_ps : {4.01, 3.99}) {
        // eight points, one interval whose midpoint misses by miss_ps
        auto group = toy_group("CLK/CLK/min_pulse_width", {0, 1, 2, 3, 4, 5, 6, 7});
        for (double x = 0; x <= 7; x += 0.5)
            group.values[{x, 0}] = {0.1};
        group.values[{3.5, 0}] = {0.1 + miss_ps * 1e-3};
        auto step = grid::refine(group, grid::Limits{});
        if (miss_ps > 4) {
            CHECK(step.added_1 == std::vector<double>{3.5});
        } else {
            CHECK(step.added_1.empty());
        }
    }
}

TEST_CASE("past the first limit the larger miss is added first, an equal one at the lower point", "[grid][limits]")
{
    for (int order = 0; order < 3; ++order) {
        auto group = toy_group("CLK/CLK/min_pulse_width", {0, 1, 2, 3, 4, 5, 6, 7});
        for (double x = 0; x <= 7; x += 0.5)
            group.values[{x, 0}] = {0.1};
        double low = order == 0 ? 5e-3 : order == 1 ? 6e-3 : 5e-3;
        double high = order == 0 ? 6e-3 : order == 1 ? 5e-3 : 5e-3;
        group.values[{1.5, 0}] = {0.1 + low};
        group.values[{5.5, 0}] = {0.1 + high};
        auto step = grid::refine(group, grid::Limits{});
        CHECK(step.added_1 == std::vector<double>{order == 0 ? 5.5 : 1.5});
    }
}

TEST_CASE("a midpoint that a coarser cell asked for is not carried past the first limit", "[grid][limits]")
{
    // eight points whose every midpoint holds, and a want left from a cell that no longer exists
    auto group = toy_group("CLK/CLK/min_pulse_width", {0, 1, 2, 3, 4, 5, 6, 7});
    for (double x = 0; x <= 7; x += 0.5)
        group.values[{x, 0}] = {0.1 + 0.001 * x};
    for (const auto& cell : group.cells())
        group.checked.insert(cell);
    group.wanted_1[3.5] = 5.0;
    auto step = grid::refine(group, grid::Limits{});
    CHECK(step.added_1.empty());
    CHECK(group.index.index_1.size() == 8);
}

TEST_CASE("past the first limit an axis stops at 12 points on two axes and 16 on one", "[grid][limits]")
{
    // every midpoint misses; a two-axis table at 12 by 12 and a one-axis table at 16 gain nothing
    auto two = toy_group("D/CLK/hold_rising", {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11}, {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11});
    auto one = toy_group("CLK/CLK/min_pulse_width", {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15});
    for (double x1 = 0; x1 <= 15; x1 += 0.5) {
        double bump = std::fmod(x1, 1.0) != 0 ? 0.01 : 0;
        one.values[{x1, 0}] = {0.1 + bump};
        for (double x2 = 0; x2 <= 11; x2 += 0.5)
            if (x1 <= 11)
                two.values[{x1, x2}] = {0.1 + (std::fmod(x2, 1.0) != 0 ? 0.01 : 0) + bump};
    }
    CHECK(grid::refine(two, grid::Limits{}).added_1.empty());
    CHECK(grid::refine(one, grid::Limits{}).added_1.empty());

    // one point fewer on one axis leaves room for one point there
    auto room = toy_group("D/CLK/hold_rising", {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10}, {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11});
    for (const auto& [point, values] : two.values)
        if (point.first <= 10)
            room.values[point] = values;
    auto step = grid::refine(room, grid::Limits{});
    CHECK(step.added_1.size() == 1);
    CHECK(step.added_2.empty());
}

TEST_CASE("a resumed grid file plans the same points as a run from the kit's index with the same misses",
          "[grid][limits]")
{
    // dfxtp_1's kit indices: 3 by 3 for setup and hold, 3 points for the pulse
    std::map<std::string, Toy> toys = {{"D/CLK/setup_rising", diagonal},
                                       {"D/CLK/hold_rising", [](double x1, double x2) { return 0.02 + 0.01 * x1 + 0.02 * x2; }},
                                       {"CLK/CLK/min_pulse_width", knee}};
    auto start = [&] {
        return std::vector<grid::Group>{toy_group("CLK/CLK/min_pulse_width", kit), toy_group("D/CLK/hold_rising", kit, kit),
                                        toy_group("D/CLK/setup_rising", kit, kit)};
    };

    // the first rule, written to a file and read back
    auto first = start();
    run_toy(first, grid::first_limits(), toys);
    grid::GridFile written;
    written.cell = "sky130_fd_sc_hd__dfxtp_1";
    written.corner = "tt_025C_1v80";
    written.runs = {"toy run"};
    for (const auto& group : first) {
        written.groups[group.arc] = group.index;
        grid::GroupSummary summary;
        summary.final_miss_ps = worst_ps(group);
        if (!grid::past_bound(group, grid::present_misses(group)).empty())
            summary.left_out = "misses the whole bound";
        written.summaries[group.arc] = summary;
    }
    std::filesystem::create_directories(scratch("grid-resume"));
    auto path = scratch("grid-resume") / "dfxtp_1.toml";
    std::ofstream(path) << grid::grid_file_text(written, {"toy"});
    auto file = grid::read_grid_file(path.string());
    CHECK(file.limits.points == 8);
    CHECK(file.limits.two_axis == 8);
    CHECK(file.runs == std::vector<std::string>{"toy run"});

    auto arcs = grid::resumed_arcs(file, grid::Limits{});
    CHECK(arcs == std::vector<std::string>{"CLK/CLK/min_pulse_width", "D/CLK/setup_rising"});

    // the resume simulates the written index again and continues
    std::vector<grid::Group> resumed;
    for (const auto& arc : arcs) {
        auto group = toy_group(arc, file.groups.at(arc).index_1, file.groups.at(arc).index_2);
        resumed.push_back(group);
    }
    run_toy(resumed, grid::Limits{}, toys);

    auto continued = start();
    run_toy(continued, grid::Limits{}, toys);
    for (const auto& group : resumed) {
        auto same = std::find_if(continued.begin(), continued.end(), [&](const auto& entry) { return entry.arc == group.arc; });
        REQUIRE(same != continued.end());
        CHECK(group.index.index_1 == same->index.index_1);
        CHECK(group.index.index_2 == same->index.index_2);
        CHECK(worst_ps(group) == worst_ps(*same));
        CHECK(group.index.index_1.size() + group.index.index_2.size() >
              file.groups.at(group.arc).index_1.size() + file.groups.at(group.arc).index_2.size());
    }

    // the group that held is kept, and the continuing run left it as the first rule did
    auto held = std::find_if(continued.begin(), continued.end(), [](const auto& entry) { return entry.arc == "D/CLK/hold_rising"; });
    CHECK(held->index.index_1 == file.groups.at("D/CLK/hold_rising").index_1);
    CHECK(held->index.index_2 == file.groups.at("D/CLK/hold_rising").index_2);
}

TEST_CASE("the dfxtp_1 grid file of the first rule resumes its pulse width alone", "[grid][limits]")
{
    // the committed file as it stood before its resume, with the limits of the first rule
    auto file = grid::read_grid_file(source_dir() + "/tests/cases/grid/sky130_fd_sc_hd__dfxtp_1.first_rule.toml");
    CHECK(file.limits.points == 8);
    CHECK(file.limits.two_axis == 8);
    CHECK(file.limits.one_axis == 8);
    CHECK(file.limits.delay == 12);
    REQUIRE(file.runs.size() == 1);
    CHECK_THAT(file.runs.front(), ContainsSubstring("2026-12-21 03:00 UTC"));
    CHECK(grid::resumed_arcs(file, grid::Limits{}) == std::vector<std::string>{"CLK/CLK/min_pulse_width"});

    // its limits written and read back, and no resume that lowers them or changes the first
    file.limits = grid::Limits{};
    std::filesystem::create_directories(scratch("grid-committed"));
    auto path = scratch("grid-committed") / "dfxtp_1.toml";
    std::ofstream(path) << grid::grid_file_text(file, {"copy"});
    auto again = grid::read_grid_file(path.string());
    CHECK(again.limits.two_axis == 12);
    CHECK(again.limits.one_axis == 16);
    REQUIRE(again.groups.size() == file.groups.size());
    for (const auto& [arc, index] : file.groups) {
        CHECK(again.groups.at(arc).index_1 == index.index_1);
        CHECK(again.groups.at(arc).index_2 == index.index_2);
    }
    grid::Limits fewer;
    fewer.one_axis = 8;
    CHECK(grid::resumed_arcs(again, grid::Limits{}).size() == 1);
    CHECK_THROWS_WITH(grid::resumed_arcs(again, fewer), ContainsSubstring("cannot lower"));
    grid::Limits other;
    other.points = 6;
    CHECK_THROWS_WITH(grid::resumed_arcs(again, other), ContainsSubstring("keeps the file's limits"));
}

TEST_CASE("a resume continues a named constraint group that holds the bound, and refuses a delay or a missing group",
          "[grid][limits]")
{
    auto file = grid::read_grid_file(source_dir() + "/tests/cases/grid/sky130_fd_sc_hd__dfxtp_1.first_rule.toml");
    file.limits = grid::Limits{};
    CHECK(grid::continued_arcs(file, grid::Limits{}, {}) == std::vector<std::string>{"CLK/CLK/min_pulse_width"});
    REQUIRE(file.summaries.at("D/CLK/hold_rising").left_out.empty());
    CHECK(grid::continued_arcs(file, grid::Limits{}, {"D/CLK/hold_rising"}) == std::vector<std::string>{"D/CLK/hold_rising"});
    CHECK(grid::continued_arcs(file, grid::Limits{}, {"CLK/CLK/min_pulse_width", "D/CLK/hold_rising"}).size() == 2);
    CHECK_THROWS_WITH(grid::continued_arcs(file, grid::Limits{}, {"Q/CLK/rising_edge"}), ContainsSubstring("no constraint group"));
    CHECK_THROWS_WITH(grid::continued_arcs(file, grid::Limits{}, {"D/CLK/recovery_rising"}), ContainsSubstring("no group D/CLK/recovery_rising"));
}

TEST_CASE("the committed dfxtp_1 grid file names both its runs and leaves nothing to resume", "[grid][limits]")
{
    auto file = grid::read_grid_file(source_dir() + "/grids/sky130_fd_sc_hd__dfxtp_1.tt_025C_1v80.toml");
    CHECK(file.limits.two_axis == 12);
    CHECK(file.limits.one_axis == 16);
    REQUIRE(file.runs.size() == 2);
    CHECK_THAT(file.runs.back(), ContainsSubstring("resumed"));
    CHECK(grid::resumed_arcs(file, grid::Limits{}).empty());
    CHECK(file.groups.at("CLK/CLK/min_pulse_width").index_1.size() > 8);
}

TEST_CASE("the grid file's limits are read whole, or refused", "[grid][limits]")
{
    auto text = [](const std::string& limits) {
        return "cell = \"c\"\ncorner = \"tt\"\n" + limits + "\n[[group]]\narc = \"D/CLK/setup_rising\"\nindex_1 = [0.01, 0.5]\n";
    };
    auto read = [&](const std::string& limits) {
        std::filesystem::create_directories(scratch("grid-limits"));
        auto path = scratch("grid-limits") / "c.toml";
        std::ofstream(path) << text(limits);
        return grid::read_grid_file(path.string());
    };
    CHECK(read("[limits]\npoints = 8\ntwo_axis = 12\none_axis = 16\ndelay = 12").limits.one_axis == 16);
    CHECK_THROWS_WITH(read("[limits]\npoints = 8\ntwo_axis = 12\none_axis = 16"), ContainsSubstring("limits.delay"));
    CHECK_THROWS_WITH(read("[limits]\npoints = 8\ntwo_axis = 6\none_axis = 16\ndelay = 12"),
                      ContainsSubstring("below limits.points"));
    CHECK_THROWS_WITH(read("[limits]\npoints = 8\ntwo_axis = 12\none_axis = 16\ndelay = 12\nthree_axis = 4"),
                      ContainsSubstring("unknown key limits.three_axis"));
    CHECK_THROWS_WITH(read("[limits]\npoints = \"eight\"\ntwo_axis = 12\none_axis = 16\ndelay = 12"),
                      ContainsSubstring("limits.points"));
    CHECK_THROWS_WITH(read("runs = [3]\n"), ContainsSubstring("not text"));
}
