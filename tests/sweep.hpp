#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include <catch2/catch_test_macros.hpp>

#include "characterise/deck.hpp"
#include "spice/measures.hpp"
#include "spice/runner.hpp"

// fills and runs a deck written apart from the planner (case, under tests/cases/) in folder, and
// reads the named measures and, for each of count samples, sweep.QUANTITY.K
inline std::map<std::string, double> run_hand_deck(const std::string& root, const std::string& case_path,
                                                   const rivet::characterise::Values& values, const std::string& folder,
                                                   std::vector<std::string> names,
                                                   const std::vector<std::string>& quantities, int count)
{
    std::string text = rivet::characterise::read_template(root, "../" + case_path);
    rivet::spice::DeckJob job{"hand", rivet::characterise::fill(text, values, case_path)};
    auto results = rivet::spice::run_decks({job}, folder, 1);
    for (int k = 0; k < count; ++k)
        for (const auto& quantity : quantities)
            names.push_back("sweep." + quantity + "." + std::to_string(k));
    return rivet::spice::read_measures(results[0].log, results[0].log_path, names);
}

// a second simulation's sweep from 3 ps below the searched value: its tight end must fail and its
// far end pass, or it decides nothing, and the least passing offset, above which every offset
// passes, must lie within bound_ns of the search
inline void check_sweep_boundary(const std::vector<double>& offsets_ns, const std::vector<bool>& pass, double searched_ns,
                                 double bound_ns)
{
    REQUIRE(!pass.empty());
    REQUIRE(pass.size() == offsets_ns.size());
    CHECK(std::abs(offsets_ns.front() - (searched_ns - 0.003)) < 1e-6);
    if (pass.front())
        FAIL("the sweep passes 3 ps below the searched value, so it is undecided");
    if (!pass.back())
        FAIL("the sweep fails 3 ps above the searched value, so it is undecided");

    std::size_t first = pass.size() - 1;
    while (first > 0 && pass[first - 1])
        --first;
    double swept_ns = offsets_ns[first];
    INFO("least passing offset " << swept_ns << " ns, search " << searched_ns << " ns, difference "
                                 << (swept_ns - searched_ns) * 1e3 << " ps");
    CHECK(std::find(pass.begin(), pass.begin() + first, true) == pass.begin() + first);
    CHECK(std::abs(swept_ns - searched_ns) <= bound_ns);
}
