#include "liberty/reader.hpp"

#include "liberty/nldm_grid.hpp"

#include <cctype>

namespace zoset::liberty {

std::size_t find_group(const std::string& text, const std::string& keyword, const std::string& name)
{
    auto is_space = [](char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r'; };
    const std::size_t length = keyword.size();
    for (std::size_t at = text.find(name); at != std::string::npos; at = text.find(name, at + 1)) {
        std::size_t before = at;
        if (before > 0 && text[before - 1] == '"')
            --before;
        while (before > 0 && is_space(text[before - 1]))
            --before;
        if (before == 0 || text[before - 1] != '(')
            continue;
        --before;
        while (before > 0 && is_space(text[before - 1]))
            --before;
        if (before < length || text.compare(before - length, length, keyword) != 0)
            continue;
        if (before > length &&
            (std::isalnum(static_cast<unsigned char>(text[before - length - 1])) || text[before - length - 1] == '_'))
            continue;
        std::size_t after = at + name.size();
        if (after < text.size() && text[after] == '"')
            ++after;
        while (after < text.size() && is_space(text[after]))
            ++after;
        if (after < text.size() && text[after] == ')')
            return before - length;
    }
    return std::string::npos;
}

std::string group_text(const std::string& text, std::size_t start, const std::string& what)
{
    std::size_t open = text.find('{', start);
    if (open == std::string::npos)
        throw LibertyError(what + " has no body");
    int depth = 0;
    for (std::size_t k = open; k < text.size(); ++k) {
        if (text[k] == '{')
            ++depth;
        else if (text[k] == '}' && --depth == 0)
            return text.substr(open, k - open + 1);
    }
    throw LibertyError(what + " is not closed");
}

}  // namespace zoset::liberty
