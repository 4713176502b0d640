#include "playback/lists.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <algorithm>
#include <filesystem>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

std::vector<std::string> split_list(const std::string& text, char separator)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, separator)) {
        item.erase(0, item.find_first_not_of(" \""));
        item.erase(item.find_last_not_of(" \"") + 1);
        if (!item.empty())
            items.push_back(item);
    }
    return items;
}

std::vector<std::string> make_list(const std::string& name)
{
    std::smatch found;
    std::string text = slurp(source_dir / "Makefile");
    if (!std::regex_search(text, found, std::regex("\n" + name + " +:= ([a-z0-9_,]+)")))
        throw std::runtime_error("the Makefile sets no " + name);
    return split_list(found[1], ',');
}

// Cell to kind, from the cell descriptions
std::map<std::string, std::string> kinds()
{
    std::map<std::string, std::string> kind_of;
    auto descriptions = nlohmann::json::parse(slurp(source_dir / "cells" / "cells.json"));
    for (const auto& kind : descriptions.at("kinds"))
        for (const auto& [cell, drive] : kind.at("cells").items())
            kind_of[cell] = kind.at("kind").get<std::string>();
    return kind_of;
}

}  // namespace

TEST(PlaybackListsOfCells, CiBenchHoldsACellOfEveryKindAndTheLargestNand3)
{
    auto listed = playback::read_bench_cells(source_dir / "signoff" / "zoset.toml", "seu_playback");
    EXPECT_EQ(make_list("BENCH_CELLS"), listed);

    // One cell of every described kind, and zs_nand3_8 beside its kind's own cell
    auto kind_of = kinds();
    std::set<std::string> all_kinds, covered;
    for (const auto& [cell, kind] : kind_of)
        all_kinds.insert(kind);
    for (const auto& cell : listed) {
        ASSERT_TRUE(kind_of.count(cell)) << cell << " is not described";
        if (cell != "zs_nand3_8") {
            EXPECT_TRUE(covered.insert(kind_of[cell]).second) << "a second " << kind_of[cell] << " in CI's list: " << cell;
        }
    }
    EXPECT_EQ(covered, all_kinds);
    EXPECT_NE(std::find(listed.begin(), listed.end(), "zs_nand3_8"), listed.end());

    // zs_inv_1 is the reference of the equivalent sizes
    EXPECT_NE(std::find(listed.begin(), listed.end(), "zs_inv_1"), listed.end());
}

TEST(PlaybackListsOfCells, FullPlaybackHoldsEveryDescribedCell)
{
    auto listed = playback::read_bench_cells(source_dir / "signoff" / "playback_full.toml", "seu_playback_full");
    EXPECT_EQ(make_list("SEU_CELLS"), listed);

    // Every described cell, less those that signoff/pending lists as left out of the tables
    std::string pending = slurp(source_dir / "signoff" / "pending");
    std::vector<std::string> described;
    for (const auto& [cell, kind] : kinds())
        if (pending.find("\ncell:tt:" + cell + " ") == std::string::npos)
            described.push_back(cell);
    std::sort(listed.begin(), listed.end());
    EXPECT_EQ(listed, described);
}
