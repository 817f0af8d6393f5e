#pragma once

#include <map>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace rivet {

// a Liberty boolean function of pins and states, as the ff group's next_state and clear and a
// pin's function give it: names, ! (not), & (and), | (or) and parentheses, with ! binding
// tightest and & before |
class Expression {
public:
    // a garbled text (an operator without an operand, an unclosed parenthesis, a character
    // outside the grammar, nothing at all) throws rivet::Error naming the text and the position
    static Expression parse(const std::string& text);

    // a name the levels do not give throws rivet::Error
    bool evaluate(const std::map<std::string, bool>& levels) const;

    // every name the text uses
    std::set<std::string> names() const;

    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::shared_ptr<const Node> root_;
};

}
