#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <vector>

#include <catch2/catch_test_macros.hpp>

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
