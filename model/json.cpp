#include "json.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace ulldq {

namespace {

class Parser {
public:
    Parser(const std::string& source, const std::string& where) : source_(source), where_(where) {}

    Json document() {
        Json root = value(where_);
        skip_space();
        if (position_ != source_.size()) fail("text after the end of the document");
        return root;
    }

private:
    const std::string& source_;
    std::string where_;
    std::size_t position_ = 0;

    [[noreturn]] void fail(const std::string& message) const {
        std::size_t line = 1;
        for (std::size_t i = 0; i < position_ && i < source_.size(); ++i) line += source_[i] == '\n';
        throw std::runtime_error(where_ + ": line " + std::to_string(line) + ": " + message);
    }

    void skip_space() {
        while (position_ < source_.size() && std::isspace(static_cast<unsigned char>(source_[position_])))
            ++position_;
    }

    char peek() {
        skip_space();
        if (position_ >= source_.size()) fail("unexpected end of file");
        return source_[position_];
    }

    void expect(char c) {
        if (peek() != c) fail(std::string("expected '") + c + "'");
        ++position_;
    }

    bool literal(const char* word) {
        std::size_t n = std::char_traits<char>::length(word);
        if (source_.compare(position_, n, word) != 0) return false;
        position_ += n;
        return true;
    }

    std::string string_body() {
        expect('"');
        std::string out;
        while (true) {
            if (position_ >= source_.size()) fail("unterminated string");
            char c = source_[position_++];
            if (c == '"') return out;
            if (c != '\\') {
                out += c;
                continue;
            }
            if (position_ >= source_.size()) fail("unterminated escape");
            char e = source_[position_++];
            switch (e) {
                case '"': case '\\': case '/': out += e; break;
                case 'n': out += '\n'; break;
                case 't': out += '\t'; break;
                case 'r': out += '\r'; break;
                case 'b': out += '\b'; break;
                case 'f': out += '\f'; break;
                case 'u': {
                    if (position_ + 4 > source_.size()) fail("short \\u escape");
                    unsigned code = std::stoul(source_.substr(position_, 4), nullptr, 16);
                    position_ += 4;
                    out += code < 0x80 ? static_cast<char>(code) : '?';
                    break;
                }
                default: fail("unknown escape");
            }
        }
    }

    Json value(const std::string& path) {
        Json out;
        out.where = path;
        char c = peek();
        if (c == '{') {
            ++position_;
            out.kind = Json::object;
            if (peek() == '}') {
                ++position_;
                return out;
            }
            while (true) {
                std::string key = string_body();
                expect(':');
                if (out.members.count(key)) fail("key '" + key + "' given twice");
                out.members[key] = value(path + "." + key);
                if (peek() == ',') {
                    ++position_;
                    continue;
                }
                expect('}');
                return out;
            }
        }
        if (c == '[') {
            ++position_;
            out.kind = Json::array;
            if (peek() == ']') {
                ++position_;
                return out;
            }
            while (true) {
                out.items.push_back(value(path + "[" + std::to_string(out.items.size()) + "]"));
                if (peek() == ',') {
                    ++position_;
                    continue;
                }
                expect(']');
                return out;
            }
        }
        if (c == '"') {
            out.kind = Json::string;
            out.text = string_body();
            return out;
        }
        if (literal("true")) {
            out.kind = Json::boolean;
            out.flag = true;
            return out;
        }
        if (literal("false")) {
            out.kind = Json::boolean;
            return out;
        }
        if (literal("null")) return out;

        const char* start = source_.c_str() + position_;
        char* end = nullptr;
        double number = std::strtod(start, &end);
        if (end == start) fail("expected a value");
        if (!std::isfinite(number)) fail("number is not finite");
        position_ += static_cast<std::size_t>(end - start);
        out.kind = Json::number;
        out.value = number;
        return out;
    }
};

}  // namespace

Json Json::parse(const std::string& source, const std::string& where) {
    return Parser(source, where).document();
}

Json Json::read_file(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": cannot open");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return parse(buffer.str(), path);
}

bool Json::has(const std::string& key) const {
    return kind == object && members.count(key) > 0;
}

const Json& Json::at(const std::string& key) const {
    if (kind != object) throw std::runtime_error(where + ": is not an object");
    auto found = members.find(key);
    if (found == members.end()) throw std::runtime_error(where + ": has no key '" + key + "'");
    return found->second;
}

const Json& Json::at(std::size_t index) const {
    if (kind != array) throw std::runtime_error(where + ": is not a list");
    if (index >= items.size()) throw std::runtime_error(where + ": has no item " + std::to_string(index));
    return items[index];
}

double Json::as_number() const {
    if (kind != number) throw std::runtime_error(where + ": is not a number");
    return value;
}

const std::string& Json::as_string() const {
    if (kind != string) throw std::runtime_error(where + ": is not a string");
    return text;
}

std::vector<double> Json::as_numbers() const {
    if (kind != array) throw std::runtime_error(where + ": is not a list");
    std::vector<double> out;
    for (const Json& item : items) out.push_back(item.as_number());
    return out;
}

}  // namespace ulldq
