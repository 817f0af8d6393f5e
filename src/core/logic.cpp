#include "core/logic.hpp"

#include <cctype>

#include "core/error.hpp"

namespace rivet {

struct Expression::Node {
    enum class Kind { name, negation, conjunction, disjunction };

    Kind kind = Kind::name;
    std::string name;
    std::shared_ptr<const Node> left;
    std::shared_ptr<const Node> right;
};

namespace {

using Node = Expression::Node;
using NodePointer = std::shared_ptr<const Node>;

bool starts_name(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool continues_name(char c) { return starts_name(c) || std::isdigit(static_cast<unsigned char>(c)); }

NodePointer join(Node::Kind kind, NodePointer left, NodePointer right)
{
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

// recursive descent over or, and, not and operands; positions in messages count from 1
class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePointer parse()
    {
        skip_spaces();
        if (at_end())
            reject("the expression is empty");
        auto root = disjunction();
        skip_spaces();
        if (!at_end()) {
            if (text_[at_] == ')')
                reject("')' closes no open parenthesis");
            if (starts_name(text_[at_]) || text_[at_] == '(' || text_[at_] == '!')
                reject("an operator (& or |) must come between two operands");
            reject_character();
        }
        return root;
    }

private:
    NodePointer disjunction()
    {
        auto node = conjunction();
        while (take('|'))
            node = join(Node::Kind::disjunction, node, conjunction());
        return node;
    }

    NodePointer conjunction()
    {
        auto node = operand();
        while (take('&'))
            node = join(Node::Kind::conjunction, node, operand());
        return node;
    }

    NodePointer operand()
    {
        skip_spaces();
        if (at_end())
            reject("an operand must follow");
        char c = text_[at_];
        if (c == '!') {
            ++at_;
            return join(Node::Kind::negation, operand(), nullptr);
        }
        if (c == '(') {
            std::size_t open = at_;
            ++at_;
            auto inner = disjunction();
            skip_spaces();
            if (at_end()) {
                at_ = open;
                reject("this parenthesis is never closed");
            }
            if (text_[at_] != ')') {
                if (starts_name(text_[at_]) || text_[at_] == '(' || text_[at_] == '!')
                    reject("an operator (& or |) must come between two operands");
                reject_character();
            }
            ++at_;
            return inner;
        }
        if (starts_name(c)) {
            auto node = std::make_shared<Node>();
            std::size_t start = at_;
            while (!at_end() && continues_name(text_[at_]))
                ++at_;
            node->name = text_.substr(start, at_ - start);
            return node;
        }
        if (c == '&' || c == '|' || c == ')')
            reject(std::string("'") + c + "' stands where an operand must be");
        reject_character();
    }

    bool take(char op)
    {
        skip_spaces();
        if (at_end() || text_[at_] != op)
            return false;
        ++at_;
        return true;
    }

    void skip_spaces()
    {
        while (!at_end() && std::isspace(static_cast<unsigned char>(text_[at_])))
            ++at_;
    }

    bool at_end() const { return at_ >= text_.size(); }

    [[noreturn]] void reject_character() const
    {
        reject(std::string("'") + text_[at_] + "' is not a name, !, &, |, ( or )");
    }

    [[noreturn]] void reject(const std::string& message) const
    {
        fail("logic expression '" + text_ + "', position " + std::to_string(at_ + 1) + ": " + message);
    }

    const std::string& text_;
    std::size_t at_ = 0;
};

bool value(const Node& node, const std::map<std::string, bool>& levels, const std::string& text)
{
    if (node.kind == Node::Kind::name) {
        auto found = levels.find(node.name);
        if (found == levels.end())
            fail("logic expression '" + text + "': no level given for " + node.name);
        return found->second;
    }
    if (node.kind == Node::Kind::negation)
        return !value(*node.left, levels, text);

    // both sides are evaluated, so that a name without a level throws wherever it stands
    bool left = value(*node.left, levels, text);
    bool right = value(*node.right, levels, text);
    return node.kind == Node::Kind::conjunction ? left && right : left || right;
}

void collect(const Node& node, std::set<std::string>& names)
{
    if (node.kind == Node::Kind::name) {
        names.insert(node.name);
        return;
    }
    collect(*node.left, names);
    if (node.right)
        collect(*node.right, names);
}

}

Expression Expression::parse(const std::string& text)
{
    Expression expression;
    expression.text_ = text;
    expression.root_ = Parser(expression.text_).parse();
    return expression;
}

bool Expression::evaluate(const std::map<std::string, bool>& levels) const
{
    if (!root_)
        fail("an expression that was never parsed cannot be evaluated");
    return value(*root_, levels, text_);
}

std::set<std::string> Expression::names() const
{
    std::set<std::string> out;
    if (root_)
        collect(*root_, out);
    return out;
}

}
