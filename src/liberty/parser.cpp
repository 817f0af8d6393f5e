#include "liberty/parser.hpp"

#include "core/error.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string_view>
#include <utility>

namespace rivet::liberty {

const SimpleAttribute* Group::find_simple(const std::string& attribute) const
{
    for (const SimpleAttribute& entry : simple)
        if (entry.name == attribute)
            return &entry;
    return nullptr;
}

const ComplexAttribute* Group::find_complex(const std::string& attribute) const
{
    for (const ComplexAttribute& entry : complex)
        if (entry.name == attribute)
            return &entry;
    return nullptr;
}

std::vector<const Group*> Group::find_groups(const std::string& group_name) const
{
    std::vector<const Group*> found;
    for (const Group& group : groups)
        if (group.name == group_name)
            found.push_back(&group);
    return found;
}

namespace {

enum class TokenKind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string_view text;
    std::string joined;                    // a quoted string that was continued over lines
    int line = 1;
    bool starts_line = false;              // a real line end lies between this token and the previous one

    std::string value() const { return joined.empty() ? std::string(text) : joined; }
};

std::string describe(const Token& token)
{
    switch (token.kind) {
    case TokenKind::word: return "'" + std::string(token.text) + "'";
    case TokenKind::string: return "string \"" + token.value() + "\"";
    case TokenKind::end: return "end of file";
    default: return "'" + std::string(token.text) + "'";
    }
}

bool is_special(char c)
{
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',' || c == '"';
}

bool is_space(char c)
{
    return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

class Lexer {
public:
    Lexer(std::string_view text, const std::string& source) : text_(text), source_(source) {}

    [[noreturn]] void error(int line, const std::string& message) const
    {
        fail(source_ + ":" + std::to_string(line) + ": " + message);
    }

    Token next()
    {
        Token token;
        token.starts_line = skip_blank();
        token.line = line_;
        if (position_ >= text_.size()) {
            token.kind = TokenKind::end;
            if (line_ > 1 && text_.back() == '\n')
                token.line = line_ - 1;
            return token;
        }

        const std::size_t start = position_;
        const char c = text_[position_];
        if (c == '"') {
            read_string(token);
            return token;
        }
        if (is_special(c)) {
            ++position_;
            token.text = text_.substr(start, 1);
            token.kind = kind_of(c);
            return token;
        }

        while (position_ < text_.size()) {
            const char d = text_[position_];
            if (is_space(d) || d == '\n' || is_special(d))
                break;
            if (d == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*')
                break;
            if (d == '\\' && continuation_length(position_) > 0)
                break;
            ++position_;
        }
        token.kind = TokenKind::word;
        token.text = text_.substr(start, position_ - start);
        return token;
    }

private:
    static TokenKind kind_of(char c)
    {
        switch (c) {
        case '(': return TokenKind::open_paren;
        case ')': return TokenKind::close_paren;
        case '{': return TokenKind::open_brace;
        case '}': return TokenKind::close_brace;
        case ':': return TokenKind::colon;
        case ';': return TokenKind::semicolon;
        default: return TokenKind::comma;
        }
    }

    // a backslash, optional blanks and a line end; returns the length up to and including the newline
    std::size_t continuation_length(std::size_t at) const
    {
        std::size_t i = at + 1;
        while (i < text_.size() && is_space(text_[i]))
            ++i;
        if (i < text_.size() && text_[i] == '\n')
            return i + 1 - at;
        return 0;
    }

    // skips blanks, comments and continuations; true when a real line end was passed
    bool skip_blank()
    {
        bool line_ended = false;
        while (position_ < text_.size()) {
            const char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
                line_ended = true;
            } else if (is_space(c)) {
                ++position_;
            } else if (c == '\\' && continuation_length(position_) > 0) {
                position_ += continuation_length(position_);
                ++line_;
            } else if (c == '/' && position_ + 1 < text_.size() && text_[position_ + 1] == '*') {
                if (skip_comment())
                    line_ended = true;
            } else {
                break;
            }
        }
        return line_ended;
    }

    // true when the comment spans a line end
    bool skip_comment()
    {
        const int start_line = line_;
        const std::size_t close = text_.find("*/", position_ + 2);
        if (close == std::string_view::npos)
            error(start_line, "comment is not closed");
        for (std::size_t i = position_; i < close; ++i)
            if (text_[i] == '\n')
                ++line_;
        position_ = close + 2;
        return line_ != start_line;
    }

    // a quoted string ends on its own line unless the line ends in a backslash
    void read_string(Token& token)
    {
        const int start_line = line_;
        ++position_;
        std::size_t piece_start = position_;
        while (true) {
            if (position_ >= text_.size() || text_[position_] == '\n')
                error(start_line, "string is not closed on its line");
            const char c = text_[position_];
            if (c == '"')
                break;
            if (c == '\\' && continuation_length(position_) > 0) {
                token.joined.append(text_.substr(piece_start, position_ - piece_start));
                position_ += continuation_length(position_);
                ++line_;
                piece_start = position_;
                continue;
            }
            ++position_;
        }

        if (token.joined.empty())
            token.text = text_.substr(piece_start, position_ - piece_start);
        else
            token.joined.append(text_.substr(piece_start, position_ - piece_start));
        ++position_;
        token.kind = TokenKind::string;
    }

    std::string_view text_;
    const std::string& source_;
    std::size_t position_ = 0;
    int line_ = 1;
};

class Parser {
public:
    Parser(std::string_view text, const std::string& source) : lexer_(text, source) { advance(); }

    Group parse_library()
    {
        if (current_.kind != TokenKind::word)
            unexpected("a library group");
        const Token name = take();
        if (current_.kind != TokenKind::open_paren)
            unexpected("'(' after '" + std::string(name.text) + "'");

        Group library;
        library.name = std::string(name.text);
        library.line = name.line;
        library.args = parse_arguments();
        if (current_.kind != TokenKind::open_brace)
            unexpected("'{' to open group '" + library.name + "'");
        advance();
        parse_body(library);

        if (current_.kind != TokenKind::end)
            unexpected("the end of the file after group '" + library.name + "'");
        return library;
    }

private:
    void advance() { current_ = lexer_.next(); }

    [[noreturn]] void unexpected(const std::string& expected) const
    {
        lexer_.error(current_.line, "expected " + expected + ", found " + describe(current_));
    }

    Token take()
    {
        Token taken = std::move(current_);
        advance();
        return taken;
    }

    // the group's '{' has been read; reads up to and including its '}'
    void parse_body(Group& group)
    {
        while (true) {
            if (current_.kind == TokenKind::close_brace) {
                advance();
                return;
            }
            if (current_.kind == TokenKind::end)
                lexer_.error(current_.line, "end of file inside group '" + group.name + "' opened at line "
                                                + std::to_string(group.line) + ", a '}' is missing");
            if (current_.kind != TokenKind::word)
                unexpected("an attribute, a group or '}' in group '" + group.name + "'");
            parse_statement(group);
        }
    }

    void parse_statement(Group& parent)
    {
        const Token name = take();

        // simple attribute
        if (current_.kind == TokenKind::colon) {
            advance();
            if (current_.kind != TokenKind::word && current_.kind != TokenKind::string)
                unexpected("a value for '" + std::string(name.text) + "'");
            SimpleAttribute attribute;
            attribute.name = std::string(name.text);
            attribute.value = take().value();
            attribute.line = name.line;
            end_statement(attribute.name);
            parent.simple.push_back(std::move(attribute));
            return;
        }

        if (current_.kind != TokenKind::open_paren)
            unexpected("':' or '(' after '" + std::string(name.text) + "'");
        std::vector<std::string> arguments = parse_arguments();

        // group
        if (current_.kind == TokenKind::open_brace) {
            advance();
            Group group;
            group.name = std::string(name.text);
            group.args = std::move(arguments);
            group.line = name.line;
            parse_body(group);
            parent.groups.push_back(std::move(group));
            return;
        }

        // complex attribute
        ComplexAttribute attribute;
        attribute.name = std::string(name.text);
        attribute.values = std::move(arguments);
        attribute.line = name.line;
        end_statement(attribute.name);
        parent.complex.push_back(std::move(attribute));
    }

    // some kits leave out the ';' before a line end, which is accepted there and nowhere else
    void end_statement(const std::string& name)
    {
        if (current_.kind == TokenKind::semicolon) {
            advance();
            return;
        }
        if (current_.starts_line || current_.kind == TokenKind::end)
            return;
        unexpected("';' after '" + name + "'");
    }

    std::vector<std::string> parse_arguments()
    {
        advance();
        std::vector<std::string> arguments;
        if (current_.kind == TokenKind::close_paren) {
            advance();
            return arguments;
        }
        while (true) {
            if (current_.kind != TokenKind::word && current_.kind != TokenKind::string)
                unexpected("an argument");
            arguments.push_back(take().value());
            if (current_.kind == TokenKind::close_paren) {
                advance();
                return arguments;
            }
            if (current_.kind != TokenKind::comma)
                unexpected("',' or ')' between arguments");
            advance();
        }
    }

    Lexer lexer_;
    Token current_;
};

}

Group parse_text(const std::string& text, const std::string& source_name)
{
    Parser parser(text, source_name);
    return parser.parse_library();
}

Group parse_file(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        fail(path + ": cannot open the Liberty file");
    file.seekg(0, std::ios::end);
    const std::streamoff size = file.tellg();
    if (size < 0)
        fail(path + ": cannot read the Liberty file");
    std::string contents(static_cast<std::size_t>(size), '\0');
    file.seekg(0, std::ios::beg);
    if (!file.read(contents.data(), static_cast<std::streamsize>(contents.size())))
        fail(path + ": cannot read the Liberty file");
    return parse_text(contents, path);
}

std::vector<double> number_list(const ComplexAttribute& attribute, const std::string& path)
{
    std::string where = path + ":" + std::to_string(attribute.line) + ": attribute '" + attribute.name + "' ";
    std::vector<double> values;
    for (const std::string& argument : attribute.values) {
        std::istringstream fields(argument);
        std::string field;
        while (std::getline(fields, field, ',')) {
            const char* begin = field.c_str();
            char* end = nullptr;
            double value = std::strtod(begin, &end);
            while (*end == ' ' || *end == '\t')
                ++end;
            if (end == begin || *end != '\0' || !std::isfinite(value))
                fail(where + "has value '" + field + "', which is not a number");
            values.push_back(value);
        }
    }
    if (values.empty())
        fail(where + "has no values");
    return values;
}

}
