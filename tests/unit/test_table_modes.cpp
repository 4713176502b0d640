#include "cells/description.hpp"
#include "table/modes.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <set>
#include <string>

namespace fs = std::filesystem;
using namespace zoset;

namespace {

const std::string columns = "# served states\ncorner,cell,state,mode,reason\n";

class TableModes : public ::testing::Test {
protected:
    fs::path write(const std::string& text)
    {
        fs::path path = dir / "modes.csv";
        std::ofstream(path, std::ios::trunc) << text;
        return path;
    }

    std::set<std::string> left_out;
    ScratchFolder dir{"zoset_table_modes"};
};

TEST_F(TableModes, MissingFileThrows)
{
    EXPECT_THROW(table::read_served_modes(dir / "absent.csv", "tt", "zs_inv_2", left_out), std::runtime_error);
}

TEST_F(TableModes, WrongColumnLineThrows)
{
    EXPECT_THROW(table::read_served_modes(write("corner,cell,state,mode\ntt,zs_inv_2,!A,node,reason\n"), "tt",
                                          "zs_inv_2", left_out),
                 std::runtime_error);
}

TEST_F(TableModes, GarbledLineThrows)
{
    for (const char* row : {"tt,zs_inv_2,!A\n", "tt,zs_inv_2,!A,node\n", "tt,zs_inv_2,!A,node,\n", "tt\n"})
        EXPECT_THROW(table::read_served_modes(write(columns + row), "tt", "zs_inv_2", left_out), std::runtime_error)
            << row;
}

TEST_F(TableModes, UnknownModeThrows)
{
    EXPECT_THROW(table::read_served_modes(write(columns + "tt,zs_inv_2,!A,fast,reason\n"), "tt", "zs_inv_2",
                                          left_out),
                 std::invalid_argument);
}

TEST_F(TableModes, OtherCornersAndCellsAreSkipped)
{
    auto path = write(columns +
                      "ss,zs_inv_2,A,paper,another corner\n"
                      "tt,zs_inv_4,A,none,another cell\n"
                      "tt,zs_inv_2,!A,node,\"converged mode 1.109 of bound, Cases 3 and 4\"\n"
                      "ff,zs_inv_2,!A,none,another corner\n");
    auto modes = table::read_served_modes(path, "tt", "zs_inv_2", left_out);
    ASSERT_EQ(modes.size(), 1u);
    EXPECT_EQ(modes.at("!A"), model::Mode::Node);
    EXPECT_TRUE(left_out.empty());

    auto none = table::read_served_modes(path, "tt", "zs_inv_8", left_out);
    EXPECT_TRUE(none.empty());
    EXPECT_TRUE(left_out.empty());
}

TEST_F(TableModes, NoneLeavesTheStateOut)
{
    auto modes = table::read_served_modes(
        write(columns + "tt,zs_inv_2,A,none,no mode meets the bound\ntt,zs_inv_2,!A,paper,reason\n"), "tt",
        "zs_inv_2", left_out);
    EXPECT_EQ(left_out, (std::set<std::string>{"A"}));
    ASSERT_EQ(modes.size(), 1u);
    EXPECT_EQ(modes.at("!A"), model::Mode::Paper);
}

TEST_F(TableModes, ListWithOnlyTheColumnLineIsEmpty)
{
    auto modes = table::read_served_modes(write(columns), "tt", "zs_inv_2", left_out);
    EXPECT_TRUE(modes.empty());
    EXPECT_TRUE(left_out.empty());
}

}  // namespace

// The committed list reads whole, and every state it names is one of its cell's
TEST(TableModesCommitted, EveryRowReadsAndNamesAStateOfItsCell)
{
    fs::path root = ZOSET_SOURCE_DIR;
    fs::path list = root / "lib" / "seu" / "modes.csv";
    std::set<std::string> cells;
    std::ifstream in(list);
    std::string line;
    while (std::getline(in, line))
        if (!line.empty() && line[0] != '#' && line.rfind("corner,", 0) != 0)
            cells.insert(line.substr(line.find(',') + 1, line.find(',', line.find(',') + 1) - line.find(',') - 1));
    ASSERT_FALSE(cells.empty());

    for (const auto& cell : cells) {
        std::set<std::string> left_out;
        auto modes = table::read_served_modes(list, "tt", cell, left_out);
        EXPECT_FALSE(modes.empty() && left_out.empty()) << cell;
        std::set<std::string> states;
        for (const auto& state : cells::describe_cell(root, cell).states)
            states.insert(state.name);
        for (const auto& [state, mode] : modes)
            EXPECT_TRUE(states.count(state)) << cell << " has no state " << state;
        for (const auto& state : left_out)
            EXPECT_TRUE(states.count(state)) << cell << " has no state " << state;
    }
}
