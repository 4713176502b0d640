// Groups of a Liberty file's text
#pragma once

#include <cstddef>
#include <string>

namespace zoset::liberty {

// Position of the group head 'KEYWORD ("NAME")', the name quoted or not, or npos
std::size_t find_group(const std::string& text, const std::string& keyword, const std::string& name);

inline std::size_t find_cell(const std::string& text, const std::string& name)
{
    return find_group(text, "cell", name);
}

// Text of the group that opens at the first '{' at or after start, braces
// included. No brace or one that is not closed throws LibertyError naming what.
std::string group_text(const std::string& text, std::size_t start, const std::string& what);

}  // namespace zoset::liberty
