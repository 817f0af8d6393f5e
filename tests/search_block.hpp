#pragma once

#include <string>

#include <catch2/catch_test_macros.hpp>

namespace rivet::test {

// one search's part of a deck, from its title comment to its last echo
inline std::string search_block(const std::string& deck, const std::string& name)
{
    auto begin = deck.find("* " + name + ":");
    REQUIRE(begin != std::string::npos);
    auto end = deck.find("echo " + name + ".reference", begin);
    REQUIRE(end != std::string::npos);
    return deck.substr(begin, end - begin);
}

}
