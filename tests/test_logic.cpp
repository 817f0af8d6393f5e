#include <map>
#include <set>
#include <string>

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "core/error.hpp"
#include "core/logic.hpp"

using namespace rivet;
using Catch::Matchers::ContainsSubstring;

namespace {

bool evaluate(const std::string& text, const std::map<std::string, bool>& levels)
{
    return Expression::parse(text).evaluate(levels);
}

}

// each case is one where the wrong binding gives the other answer
TEST_CASE("! binds tightest and & before |", "[logic]")
{
    CHECK(evaluate("A|B&C", {{"A", true}, {"B", false}, {"C", false}}));
    CHECK(evaluate("A&B|C", {{"A", false}, {"B", false}, {"C", true}}));
    CHECK_FALSE(evaluate("!A&B", {{"A", true}, {"B", false}}));
    CHECK(evaluate("!A|B", {{"A", true}, {"B", true}}));
    CHECK_FALSE(evaluate("A&B|C&D", {{"A", true}, {"B", false}, {"C", false}, {"D", true}}));
}

TEST_CASE("parentheses override the binding, and spaces are ignored", "[logic]")
{
    CHECK_FALSE(evaluate("(A|B)&C", {{"A", true}, {"B", false}, {"C", false}}));
    CHECK_FALSE(evaluate("A&(B|C)", {{"A", false}, {"B", false}, {"C", true}}));
    CHECK_FALSE(evaluate("!(A&B)", {{"A", true}, {"B", true}}));
    CHECK(evaluate("!(A&B)", {{"A", true}, {"B", false}}));
    CHECK(evaluate("((A))", {{"A", true}}));
    CHECK(evaluate("  ( D &  ! SCE ) |(SCD&SCE) ", {{"D", true}, {"SCD", false}, {"SCE", false}}));
    CHECK(evaluate("_clock1 & PIN_2", {{"_clock1", true}, {"PIN_2", true}}));
}

TEST_CASE("a double negation gives the level back", "[logic]")
{
    for (bool level : {false, true}) {
        CHECK(evaluate("!!A", {{"A", level}}) == level);
        CHECK(evaluate("!(!A)", {{"A", level}}) == level);
        CHECK(evaluate("!!!A", {{"A", level}}) == !level);
    }
}

TEST_CASE("the next state of sdfxtp_2 takes D with SCE low and SCD with SCE high", "[logic]")
{
    auto next = Expression::parse("(D&!SCE) | (SCD&SCE)");
    CHECK(next.text() == "(D&!SCE) | (SCD&SCE)");
    CHECK(next.names() == std::set<std::string>{"D", "SCD", "SCE"});

    // D, SCD, SCE and the next state
    const int table[8][4] = {
        {0, 0, 0, 0}, {0, 0, 1, 0}, {0, 1, 0, 0}, {0, 1, 1, 1},
        {1, 0, 0, 1}, {1, 0, 1, 0}, {1, 1, 0, 1}, {1, 1, 1, 1},
    };
    for (const auto& row : table) {
        INFO("D=" << row[0] << " SCD=" << row[1] << " SCE=" << row[2]);
        CHECK(next.evaluate({{"D", row[0]}, {"SCD", row[1]}, {"SCE", row[2]}}) == bool(row[3]));
    }
}

TEST_CASE("the next state of edfxtp_1 takes D when DE is high and keeps IQ otherwise", "[logic]")
{
    auto next = Expression::parse("(D&DE) | (IQ&!DE)");
    CHECK(next.names() == std::set<std::string>{"D", "DE", "IQ"});

    // D, DE, IQ and the next state
    const int table[8][4] = {
        {0, 0, 0, 0}, {0, 0, 1, 1}, {0, 1, 0, 0}, {0, 1, 1, 0},
        {1, 0, 0, 0}, {1, 0, 1, 1}, {1, 1, 0, 1}, {1, 1, 1, 1},
    };
    for (const auto& row : table) {
        INFO("D=" << row[0] << " DE=" << row[1] << " IQ=" << row[2]);
        CHECK(next.evaluate({{"D", row[0]}, {"DE", row[1]}, {"IQ", row[2]}}) == bool(row[3]));
    }
}

TEST_CASE("names lists every name once", "[logic]")
{
    CHECK(Expression::parse("A").names() == std::set<std::string>{"A"});
    CHECK(Expression::parse("!A & A | B1 & !(A | _c)").names() == std::set<std::string>{"A", "B1", "_c"});
}

TEST_CASE("a garbled expression fails with its text and the position", "[logic]")
{
    auto rejects = [](const std::string& text, const std::string& message) {
        INFO("'" << text << "'");
        CHECK_THROWS_AS(Expression::parse(text), Error);
        CHECK_THROWS_WITH(Expression::parse(text), ContainsSubstring(message));
    };

    rejects("", "'', position 1: the expression is empty");
    rejects("   ", "'   ', position 4: the expression is empty");
    rejects("D&", "'D&', position 3: an operand must follow");
    rejects("D |", "'D |', position 4: an operand must follow");
    rejects("!", "'!', position 2: an operand must follow");
    rejects("(D", "'(D', position 1: this parenthesis is never closed");
    rejects("(D&(SCE)", "'(D&(SCE)', position 1: this parenthesis is never closed");
    rejects("D)", "'D)', position 2: ')' closes no open parenthesis");
    rejects("D SCE", "'D SCE', position 3: an operator (& or |) must come between two operands");
    rejects("(D SCE)", "'(D SCE)', position 4: an operator (& or |) must come between two operands");
    rejects("D$SCE", "'D$SCE', position 2: '$' is not a name, !, &, |, ( or )");
    rejects("&D", "'&D', position 1: '&' stands where an operand must be");
    rejects("D&&SCE", "'D&&SCE', position 3: '&' stands where an operand must be");
    rejects("()", "'()', position 2: ')' stands where an operand must be");
    rejects("1D", "'1D', position 1: '1' is not a name");
}

TEST_CASE("a name without a level fails, on either side of an operator", "[logic]")
{
    auto next = Expression::parse("D&SCE");
    CHECK_THROWS_AS(next.evaluate({{"D", true}}), Error);
    CHECK_THROWS_WITH(next.evaluate({{"D", true}}), ContainsSubstring("'D&SCE': no level given for SCE"));
    CHECK_THROWS_WITH(next.evaluate({{"D", false}}), ContainsSubstring("no level given for SCE"));
    CHECK_THROWS_WITH(Expression::parse("D|SCE").evaluate({{"D", true}}), ContainsSubstring("no level given for SCE"));
    CHECK_THROWS_WITH(Expression().evaluate({}), ContainsSubstring("never parsed"));
}
