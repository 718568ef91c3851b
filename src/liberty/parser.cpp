// ============================================================================
// parser.cpp : Liberty lexer, group parser and printer
// ============================================================================
#include "liberty/parser.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace approxeffort {

namespace {

// ----------------------------------------------------------------------------
// Lexer
// ----------------------------------------------------------------------------

enum class TokenKind { word, string, symbol, end };

struct Token {
    TokenKind kind = TokenKind::end;
    std::string text;
    int line = 0;
};

bool is_symbol(char c) {
    return c == '(' || c == ')' || c == '{' || c == '}' || c == ':' || c == ';' || c == ',';
}

class Lexer {
public:
    Lexer(const std::string& text, std::size_t start, int line, const std::string& source)
        : text_(text), position_(start), line_(line), source_(source) {}

    const Token& peek() {
        if (!has_peeked_) {
            peeked_ = scan();
            has_peeked_ = true;
        }
        return peeked_;
    }

    Token next() {
        peek();
        has_peeked_ = false;
        return peeked_;
    }

    [[noreturn]] void fail(int line, const std::string& message) const {
        throw std::runtime_error(source_ + ":" + std::to_string(line) + ": " + message);
    }

private:
    bool at(std::size_t offset, char c) const {
        return position_ + offset < text_.size() && text_[position_ + offset] == c;
    }

    // A backslash at the end of a line joins it to the next one.
    bool skip_continuation() {
        std::size_t look = position_ + 1;
        while (look < text_.size() && (text_[look] == ' ' || text_[look] == '\t' || text_[look] == '\r')) {
            ++look;
        }
        if (look < text_.size() && text_[look] == '\n') {
            position_ = look + 1;
            ++line_;
            return true;
        }
        return false;
    }

    void skip_blank() {
        while (position_ < text_.size()) {
            const char c = text_[position_];
            if (c == '\n') {
                ++line_;
                ++position_;
            } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f') {
                ++position_;
            } else if (c == '/' && at(1, '*')) {
                const int start_line = line_;
                const std::size_t close = text_.find("*/", position_ + 2);
                if (close == std::string::npos) {
                    fail(start_line, "comment is not closed");
                }
                for (std::size_t i = position_; i < close; ++i) {
                    if (text_[i] == '\n') {
                        ++line_;
                    }
                }
                position_ = close + 2;
            } else if (c == '\\') {
                if (!skip_continuation()) {
                    fail(line_, "stray '\\' outside a string");
                }
            } else {
                return;
            }
        }
    }

    Token scan() {
        skip_blank();
        Token token;
        token.line = line_;
        if (position_ >= text_.size()) {
            return token;
        }

        const char c = text_[position_];
        if (is_symbol(c)) {
            token.kind = TokenKind::symbol;
            token.text = std::string(1, c);
            ++position_;
            return token;
        }

        // quoted string
        if (c == '"') {
            token.kind = TokenKind::string;
            ++position_;
            while (true) {
                if (position_ >= text_.size()) {
                    fail(token.line, "string is not closed");
                }
                const char inside = text_[position_];
                if (inside == '"') {
                    ++position_;
                    return token;
                }
                if (inside == '\\' && skip_continuation()) {
                    continue;
                }
                if (inside == '\n') {
                    ++line_;
                }
                token.text += inside;
                ++position_;
            }
        }

        // bare word
        token.kind = TokenKind::word;
        while (position_ < text_.size()) {
            const char inside = text_[position_];
            if (std::isspace(static_cast<unsigned char>(inside)) || is_symbol(inside) || inside == '"' ||
                inside == '\\' || (inside == '/' && at(1, '*'))) {
                break;
            }
            token.text += inside;
            ++position_;
        }
        return token;
    }

    const std::string& text_;
    std::size_t position_;
    int line_;
    std::string source_;
    Token peeked_;
    bool has_peeked_ = false;
};

// ----------------------------------------------------------------------------
// Parser
// ----------------------------------------------------------------------------

std::string describe(const Token& token) {
    switch (token.kind) {
        case TokenKind::end: return "end of file";
        case TokenKind::string: return "string \"" + token.text + "\"";
        default: return "'" + token.text + "'";
    }
}

bool is_symbol_token(const Token& token, char symbol) {
    return token.kind == TokenKind::symbol && token.text.size() == 1 && token.text[0] == symbol;
}

class Parser {
public:
    Parser(const std::string& text, std::size_t start, int line, const std::string& source)
        : lexer_(text, start, line, source) {}

    Lexer& lexer() { return lexer_; }

    // name, then either ': value ;', '(args) ;' or '(args) { ... }'
    void parse_statement(LibertyGroup& parent) {
        const Token name = lexer_.next();
        if (name.kind != TokenKind::word) {
            lexer_.fail(name.line, "expected an attribute or group name, found " + describe(name));
        }

        const Token mark = lexer_.next();
        if (is_symbol_token(mark, ':')) {
            const Token value = lexer_.next();
            if (value.kind != TokenKind::word && value.kind != TokenKind::string) {
                lexer_.fail(value.line, "expected a value for '" + name.text + "', found " + describe(value));
            }
            expect_semicolon(name.text);
            parent.simple.emplace_back(name.text, value.text);
            return;
        }
        if (!is_symbol_token(mark, '(')) {
            lexer_.fail(mark.line, "expected ':' or '(' after '" + name.text + "', found " + describe(mark));
        }

        std::vector<std::string> args = parse_args(name.text);
        const Token after = lexer_.peek();
        if (is_symbol_token(after, '{')) {
            lexer_.next();
            LibertyGroup group;
            group.type = name.text;
            group.args = std::move(args);
            parse_body(group, name.line);
            parent.groups.push_back(std::move(group));
            return;
        }
        expect_semicolon(name.text);
        parent.complex.emplace_back(name.text, std::move(args));
    }

    void parse_body(LibertyGroup& group, int open_line) {
        while (true) {
            const Token& token = lexer_.peek();
            if (is_symbol_token(token, '}')) {
                lexer_.next();
                return;
            }
            if (token.kind == TokenKind::end) {
                lexer_.fail(token.line, "group '" + group.type + "' opened at line " +
                                            std::to_string(open_line) + " is not closed");
            }
            parse_statement(group);
        }
    }

private:
    std::vector<std::string> parse_args(const std::string& name) {
        std::vector<std::string> args;
        if (is_symbol_token(lexer_.peek(), ')')) {
            lexer_.next();
            return args;
        }
        while (true) {
            const Token arg = lexer_.next();
            if (arg.kind != TokenKind::word && arg.kind != TokenKind::string) {
                lexer_.fail(arg.line, "expected an argument of '" + name + "', found " + describe(arg));
            }
            args.push_back(arg.text);
            const Token separator = lexer_.next();
            if (is_symbol_token(separator, ')')) {
                return args;
            }
            if (!is_symbol_token(separator, ',')) {
                lexer_.fail(separator.line,
                            "expected ',' or ')' in arguments of '" + name + "', found " + describe(separator));
            }
        }
    }

    void expect_semicolon(const std::string& name) {
        const Token token = lexer_.next();
        if (!is_symbol_token(token, ';')) {
            lexer_.fail(token.line, "expected ';' after '" + name + "', found " + describe(token));
        }
    }

    Lexer lexer_;
};

// ----------------------------------------------------------------------------
// Printer helpers
// ----------------------------------------------------------------------------

bool is_plain_number(const std::string& text) {
    std::size_t i = 0;
    if (i < text.size() && (text[i] == '+' || text[i] == '-')) {
        ++i;
    }
    std::size_t digits = 0;
    while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
        ++i;
        ++digits;
    }
    if (i < text.size() && text[i] == '.') {
        ++i;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
            ++i;
            ++digits;
        }
    }
    if (digits == 0) {
        return false;
    }
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '+' || text[i] == '-')) {
            ++i;
        }
        std::size_t exponent_digits = 0;
        while (i < text.size() && std::isdigit(static_cast<unsigned char>(text[i]))) {
            ++i;
            ++exponent_digits;
        }
        if (exponent_digits == 0) {
            return false;
        }
    }
    return i == text.size();
}

std::string quoted(const std::string& text) {
    if (text.find('"') != std::string::npos || text.find('\n') != std::string::npos) {
        throw std::runtime_error("Liberty value cannot be printed in quotes: " + text);
    }
    return "\"" + text + "\"";
}

std::string printed(const std::string& text) {
    return is_plain_number(text) ? text : quoted(text);
}

// Index and value lists are always strings, even with one entry.
bool is_list_attribute(const std::string& name) {
    return name == "values" || name.rfind("index_", 0) == 0;
}

std::string join_args(const std::vector<std::string>& args, bool force_quotes, const std::string& separator) {
    std::string joined;
    for (std::size_t i = 0; i < args.size(); ++i) {
        if (i > 0) {
            joined += separator;
        }
        joined += force_quotes ? quoted(args[i]) : printed(args[i]);
    }
    return joined;
}

void format_into(std::string& out, const LibertyGroup& group, int indent) {
    const std::string pad(static_cast<std::size_t>(indent) * 4, ' ');
    const std::string inner(static_cast<std::size_t>(indent + 1) * 4, ' ');

    out += pad + group.type + " (" + join_args(group.args, false, ", ") + ") {\n";

    for (const auto& [name, args] : group.complex) {
        const bool list = is_list_attribute(name);
        const std::string separator = (list && args.size() > 1) ? ", \\\n" + inner + "    " : ", ";
        out += inner + name + " (" + join_args(args, list, separator) + ");\n";
    }
    for (const auto& [name, value] : group.simple) {
        out += inner + name + " : " + printed(value) + ";\n";
    }
    for (const LibertyGroup& child : group.groups) {
        if (indent == 0) {
            out += "\n";
        }
        format_into(out, child, indent + 1);
    }

    out += pad + "}\n";
}

std::string trimmed(const std::string& text) {
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) {
        return "";
    }
    const auto last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

bool is_name_char(char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
}

// Offset of 'cell (NAME)' or 'cell ("NAME")', or npos.
std::size_t find_cell_statement(const std::string& text, const std::string& cell, std::size_t from) {
    const auto skip_spaces = [&](std::size_t at) {
        while (at < text.size() && (text[at] == ' ' || text[at] == '\t')) {
            ++at;
        }
        return at;
    };

    for (std::size_t at = text.find("cell", from); at != std::string::npos; at = text.find("cell", at + 1)) {
        if (at > 0 && is_name_char(text[at - 1])) {
            continue;
        }
        std::size_t look = skip_spaces(at + 4);
        if (look >= text.size() || text[look] != '(') {
            continue;
        }
        look = skip_spaces(look + 1);
        const bool quote = look < text.size() && text[look] == '"';
        if (quote) {
            ++look;
        }
        if (text.compare(look, cell.size(), cell) != 0) {
            continue;
        }
        look += cell.size();
        if (quote) {
            if (look >= text.size() || text[look] != '"') {
                continue;
            }
            ++look;
        }
        look = skip_spaces(look);
        if (look < text.size() && text[look] == ')') {
            return at;
        }
    }
    return std::string::npos;
}

int line_at(const std::string& text, std::size_t offset) {
    int line = 1;
    for (std::size_t i = 0; i < offset; ++i) {
        if (text[i] == '\n') {
            ++line;
        }
    }
    return line;
}

}  // namespace

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

bool operator==(const LibertyGroup& left, const LibertyGroup& right) {
    return left.type == right.type && left.args == right.args && left.simple == right.simple &&
           left.complex == right.complex && left.groups == right.groups;
}

bool operator!=(const LibertyGroup& left, const LibertyGroup& right) {
    return !(left == right);
}

// ----------------------------------------------------------------------------
// Reading
// ----------------------------------------------------------------------------

std::string read_liberty_text(const std::string& path) {
    std::ifstream file(path, std::ios::binary);
    if (!file) {
        throw std::runtime_error("cannot open file '" + path + "'");
    }
    std::ostringstream contents;
    contents << file.rdbuf();
    return contents.str();
}

LibertyGroup parse_liberty(const std::string& text, const std::string& source) {
    Parser parser(text, 0, 1, source);
    LibertyGroup top;
    parser.parse_statement(top);
    if (top.groups.size() != 1) {
        parser.lexer().fail(1, "expected a group at top level");
    }

    const Token trailing = parser.lexer().next();
    if (trailing.kind != TokenKind::end) {
        parser.lexer().fail(trailing.line, "unexpected " + describe(trailing) + " after the top-level group");
    }
    return std::move(top.groups.front());
}

LibertyGroup parse_liberty_file(const std::string& path) {
    return parse_liberty(read_liberty_text(path), path);
}

LibertyGroup parse_library_head(const std::string& text, const std::string& source) {
    Parser parser(text, 0, 1, source);
    Lexer& lexer = parser.lexer();

    const Token keyword = lexer.next();
    if (keyword.kind != TokenKind::word || keyword.text != "library") {
        lexer.fail(keyword.line, "expected 'library', found " + describe(keyword));
    }
    LibertyGroup library;
    library.type = keyword.text;

    if (!is_symbol_token(lexer.next(), '(')) {
        lexer.fail(keyword.line, "expected '(' after 'library'");
    }
    while (true) {
        const Token arg = lexer.next();
        if (is_symbol_token(arg, ')')) {
            break;
        }
        if (arg.kind == TokenKind::word || arg.kind == TokenKind::string) {
            library.args.push_back(arg.text);
        } else if (!is_symbol_token(arg, ',')) {
            lexer.fail(arg.line, "unexpected " + describe(arg) + " in library arguments");
        }
    }
    if (!is_symbol_token(lexer.next(), '{')) {
        lexer.fail(keyword.line, "expected '{' after library arguments");
    }

    while (true) {
        const Token& token = lexer.peek();
        if (token.kind == TokenKind::word && token.text == "cell") {
            return library;
        }
        if (is_symbol_token(token, '}')) {
            return library;
        }
        if (token.kind == TokenKind::end) {
            lexer.fail(token.line, "group 'library' opened at line " + std::to_string(keyword.line) +
                                       " is not closed");
        }
        parser.parse_statement(library);
    }
}

LibertyGroup parse_cell(const std::string& text, const std::string& cell, const std::string& source) {
    const std::size_t start = find_cell_statement(text, cell, 0);
    if (start == std::string::npos) {
        throw std::runtime_error(source + ": cell '" + cell + "' not found");
    }
    if (find_cell_statement(text, cell, start + 1) != std::string::npos) {
        throw std::runtime_error(source + ": cell '" + cell + "' appears more than once");
    }

    Parser parser(text, start, line_at(text, start), source);
    LibertyGroup holder;
    parser.parse_statement(holder);
    if (holder.groups.size() != 1) {
        throw std::runtime_error(source + ": cell '" + cell + "' is not a group");
    }
    return std::move(holder.groups.front());
}

// ----------------------------------------------------------------------------
// Printing
// ----------------------------------------------------------------------------

std::string format_liberty(const LibertyGroup& group, int indent) {
    std::string out;
    format_into(out, group, indent);
    return out;
}

// ----------------------------------------------------------------------------
// Lookup
// ----------------------------------------------------------------------------

std::vector<const LibertyGroup*> find_groups(const LibertyGroup& group, const std::string& type) {
    std::vector<const LibertyGroup*> found;
    for (const LibertyGroup& child : group.groups) {
        if (child.type == type) {
            found.push_back(&child);
        }
    }
    return found;
}

namespace {

std::string group_label(const LibertyGroup& group) {
    std::string label = group.type;
    if (!group.args.empty()) {
        label += " " + group.args.front();
    }
    return label;
}

}  // namespace

bool has_simple(const LibertyGroup& group, const std::string& name) {
    for (const auto& entry : group.simple) {
        if (entry.first == name) {
            return true;
        }
    }
    return false;
}

const std::string& simple_value(const LibertyGroup& group, const std::string& name) {
    const std::string* found = nullptr;
    for (const auto& entry : group.simple) {
        if (entry.first != name) {
            continue;
        }
        if (found != nullptr) {
            throw std::runtime_error("attribute '" + name + "' appears more than once in " + group_label(group));
        }
        found = &entry.second;
    }
    if (found == nullptr) {
        throw std::runtime_error("attribute '" + name + "' is missing from " + group_label(group));
    }
    return *found;
}

const std::vector<std::string>& complex_args(const LibertyGroup& group, const std::string& name) {
    const std::vector<std::string>* found = nullptr;
    for (const auto& entry : group.complex) {
        if (entry.first != name) {
            continue;
        }
        if (found != nullptr) {
            throw std::runtime_error("attribute '" + name + "' appears more than once in " + group_label(group));
        }
        found = &entry.second;
    }
    if (found == nullptr) {
        throw std::runtime_error("attribute '" + name + "' is missing from " + group_label(group));
    }
    return *found;
}

double parse_liberty_number(const std::string& text, const std::string& what) {
    const std::string clean = trimmed(text);
    if (!is_plain_number(clean)) {
        throw std::runtime_error(what + ": '" + text + "' is not a number");
    }
    const double value = std::strtod(clean.c_str(), nullptr);
    if (!std::isfinite(value)) {
        throw std::runtime_error(what + ": '" + text + "' is out of range");
    }
    return value;
}

std::vector<double> parse_liberty_list(const std::string& text, const std::string& what) {
    std::vector<double> values;
    std::size_t start = 0;
    while (true) {
        const std::size_t comma = text.find(',', start);
        const std::string item = text.substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        values.push_back(parse_liberty_number(item, what));
        if (comma == std::string::npos) {
            return values;
        }
        start = comma + 1;
    }
}

}  // namespace approxeffort
