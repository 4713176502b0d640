#include "common/states.hpp"

#include <cctype>
#include <stdexcept>

namespace zoset {

std::string state_name(const std::vector<std::string>& inputs, const std::vector<int>& levels)
{
    if (inputs.empty() || levels.size() != inputs.size())
        throw std::invalid_argument("an input state needs one level per input");
    std::string name;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (levels[i] != 0 && levels[i] != 1)
            throw std::invalid_argument("input level of " + inputs[i] + " is neither 0 nor 1");
        name += (i ? "&" : "") + std::string(levels[i] ? "" : "!") + inputs[i];
    }
    return name;
}

std::map<std::string, int> parse_state(const std::string& state)
{
    auto garbled = [&](const std::string& why) {
        return std::invalid_argument("garbled input state '" + state + "': " + why + " (spelled as A&!B)");
    };
    if (state.empty())
        throw garbled("it is empty");

    std::map<std::string, int> levels;
    std::size_t start = 0;
    while (start <= state.size()) {
        std::size_t end = state.find('&', start);
        if (end == std::string::npos)
            end = state.size();
        std::string term = state.substr(start, end - start);
        int level = 1;
        if (!term.empty() && term[0] == '!') {
            level = 0;
            term.erase(0, 1);
        }
        if (term.empty())
            throw garbled("a pin is missing");
        for (char c : term)
            if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
                throw garbled("'" + std::string(1, c) + "' is not part of a pin name");
        if (!levels.emplace(term, level).second)
            throw garbled("pin " + term + " appears twice");
        start = end + 1;
    }
    return levels;
}

}  // namespace zoset
