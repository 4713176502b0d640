#include "characterise/characterise.hpp"

#include <map>
#include <regex>

namespace zoset::characterise {

namespace {

// Restoring device holds the output at its level, the opposing device is the
// one that turns on when a strike drives the node past the other rail.
const std::map<std::string, CellKind>& kinds()
{
    static const std::map<std::string, CellKind> table = {
        {"inv",
         {"inv",
          {"A"},
          "Y",
          {
              {{1}, 0, "XMN", "XMP"},
              {{0}, 1, "XMP", "XMN"},
          },
          {
              {"A", {0}},
          }}},
    };
    return table;
}

std::smatch match_name(const std::string& cell)
{
    static const std::regex pattern(R"(zs_([a-z0-9]+)_([0-9]+))");
    std::smatch match;
    if (!std::regex_match(cell, match, pattern))
        throw CharacteriseError("cell name '" + cell + "' is not of the form zs_KIND_DRIVE");
    return match;
}

}  // namespace

const CellKind& cell_kind(const std::string& cell)
{
    std::smatch match = match_name(cell);
    auto found = kinds().find(match[1].str());
    if (found == kinds().end())
        throw CharacteriseError("cell '" + cell + "' is of kind '" + match[1].str() +
                                "', which has no input states in the characteriser");
    return found->second;
}

int cell_drive(const std::string& cell)
{
    std::smatch match = match_name(cell);
    int drive = std::stoi(match[2].str());
    if (drive < 1)
        throw CharacteriseError("cell '" + cell + "' has drive " + match[2].str());
    return drive;
}

std::string state_name(const CellKind& kind, const KindState& state)
{
    std::string name;
    for (std::size_t i = 0; i < kind.inputs.size(); ++i) {
        if (i)
            name += ",";
        name += kind.inputs[i] + "=" + std::to_string(state.levels.at(i));
    }
    return name;
}

}  // namespace zoset::characterise
