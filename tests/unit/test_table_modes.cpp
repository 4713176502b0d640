#include "cells/description.hpp"
#include "common/lists.hpp"
#include "table/modes.hpp"
#include "recorded.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <set>
#include <sstream>
#include <string>
#include <vector>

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

TEST_F(TableModes, StarWithNoneLeavesTheWholeCellOut)
{
    auto path = write(columns + "tt,zs_inv_2,*,none,every state misses\ntt,zs_inv_4,A,none,another cell\n");
    auto modes = table::read_cell_modes(path, "tt", "zs_inv_2");
    EXPECT_TRUE(modes.cell_left_out);
    EXPECT_EQ(modes.cell_reason, "every state misses");
    EXPECT_TRUE(modes.left_out.empty());
    EXPECT_EQ(table::left_out_note(modes, path, "zs_inv_2", "!A"),
              "zs_inv_2 is left out whole by " + path.string() + ": every state misses");
    EXPECT_FALSE(table::read_cell_modes(path, "tt", "zs_inv_4").cell_left_out);
    EXPECT_FALSE(table::read_cell_modes(path, "ss", "zs_inv_2").cell_left_out);

    // No table serves a state of it
    try {
        table::read_served_modes(path, "tt", "zs_inv_2", left_out);
        ADD_FAILURE() << "a cell left out whole was read as served";
    } catch (const std::runtime_error& error) {
        EXPECT_EQ(std::string(error.what()),
                  "zs_inv_2 is left out of the SEU tables by " + path.string() + ": every state misses");
    }
}

TEST_F(TableModes, StarWithAModeOrBesideStatesThrows)
{
    EXPECT_THROW(table::read_cell_modes(write(columns + "tt,zs_inv_2,*,node,reason\n"), "tt", "zs_inv_4"),
                 std::runtime_error);
    EXPECT_THROW(table::read_cell_modes(write(columns + "tt,zs_inv_2,*,none,reason\ntt,zs_inv_2,A,none,reason\n"),
                                        "tt", "zs_inv_2"),
                 std::runtime_error);
    EXPECT_THROW(table::read_cell_modes(write(columns + "tt,zs_inv_2,A,node,reason\ntt,zs_inv_2,A,none,reason\n"),
                                        "tt", "zs_inv_2"),
                 std::runtime_error);
}

TEST_F(TableModes, NoteNamesTheListAndTheReason)
{
    auto path = write(columns + "tt,zs_inv_2,A,none,width 7% high\n");
    auto modes = table::read_cell_modes(path, "tt", "zs_inv_2");
    EXPECT_EQ(table::left_out_note(modes, path, "zs_inv_2", "A"),
              "zs_inv_2 A is left out by " + path.string() + ": width 7% high");
    EXPECT_EQ(table::left_out_note(modes, path, "zs_inv_2", "!A"), "");
}

const std::vector<std::string> nor2_drives = {"zs_nor2_1", "zs_nor2_2", "zs_nor2_4", "zs_nor2_8"};

TEST_F(TableModes, DrivesListedAlikePass)
{
    std::string rows;
    for (const auto& cell : nor2_drives)
        rows += "tt," + cell + ",A&!B,none,width of " + cell + "\n" + "tt," + cell + ",!A&B,node,width\n";
    rows += "ss,zs_nor2_2,A&B,none,another corner\n";
    EXPECT_NO_THROW(table::check_drives_alike(write(columns + rows), "tt", nor2_drives));
}

// A state left out on one drive alone fails, whichever drive it is
TEST_F(TableModes, StateLeftOutOnOneDriveFails)
{
    for (const auto& cell : {std::string("zs_nor2_1"), std::string("zs_nor2_8")}) {
        SCOPED_TRACE(cell);
        auto path = write(columns + "tt," + cell + ",A&!B,none,width 10% high\n");
        try {
            table::check_drives_alike(path, "tt", nor2_drives);
            ADD_FAILURE() << "no throw";
        } catch (const std::runtime_error& error) {
            EXPECT_NE(std::string(error.what()).find("A&!B none"), std::string::npos) << error.what();
        }
    }
}

TEST_F(TableModes, DrivesWithUnlikeModesOrAWholeCellFail)
{
    std::string alike = "tt,zs_nor2_1,A&!B,node,w\ntt,zs_nor2_2,A&!B,node,w\n";
    EXPECT_NO_THROW(table::check_drives_alike(write(columns + alike), "tt", {"zs_nor2_1", "zs_nor2_2"}));
    EXPECT_THROW(table::check_drives_alike(write(columns + "tt,zs_nor2_1,A&!B,node,w\ntt,zs_nor2_2,A&!B,none,w\n"),
                                           "tt", {"zs_nor2_1", "zs_nor2_2"}),
                 std::runtime_error);
    EXPECT_THROW(table::check_drives_alike(write(columns + "tt,zs_nor2_2,*,none,w\n"), "tt",
                                           {"zs_nor2_1", "zs_nor2_2"}),
                 std::runtime_error);
    EXPECT_THROW(table::check_drives_alike(dir / "absent.csv", "tt", {"zs_nor2_1", "zs_nor2_2"}), std::runtime_error);
}

}  // namespace

namespace {

// Every row of a list against its cell's description, and every row left out
// against the pending list, both ways
std::vector<std::string> list_faults(const fs::path& root, const fs::path& list, const fs::path& pending)
{
    std::vector<std::string> faults;
    std::set<std::string> keys_of_list;
    for (const auto& fields : read_list(list, "corner,cell,state,mode,reason", 5, "list of served states")) {
        const std::string& corner = fields[0];
        const std::string& cell = fields[1];
        const std::string& state = fields[2];
        std::set<std::string> states;
        try {
            for (const auto& described : cells::describe_cell(root, cell).states)
                states.insert(described.name);
        } catch (const std::exception& error) {
            faults.push_back(cell + ": " + error.what());
            continue;
        }
        bool whole = state == table::whole_cell;
        if (!whole && !states.count(state))
            faults.push_back(cell + " has no state " + state);
        try {
            table::read_cell_modes(list, corner, cell);
        } catch (const std::exception& error) {
            faults.push_back(error.what());
        }
        if (fields[3] == "none")
            keys_of_list.insert(whole ? "cell:" + corner + ":" + cell : "state:" + corner + ":" + cell + ":" + state);
    }

    std::set<std::string> keys_of_pending;
    std::istringstream lines(slurp(pending));
    std::string line;
    while (std::getline(lines, line)) {
        std::string key = line.substr(0, line.find_first_of(" \t"));
        if (key.rfind("state:", 0) == 0 || key.rfind("cell:", 0) == 0)
            keys_of_pending.insert(key);
    }
    for (const auto& key : keys_of_list)
        if (!keys_of_pending.count(key))
            faults.push_back(key + " is left out by the list but not pending");
    for (const auto& key : keys_of_pending)
        if (!keys_of_list.count(key))
            faults.push_back(key + " is pending but the list does not leave it out");
    return faults;
}

const fs::path root = ZOSET_SOURCE_DIR;
const fs::path committed_list = root / "lib" / "seu" / "modes.csv";
const fs::path committed_pending = root / "signoff" / "pending";

// The committed lists with one line replaced, in a folder of the test
std::pair<fs::path, fs::path> edited_copies(const ScratchFolder& dir, const std::string& from, const std::string& to,
                                            bool in_pending)
{
    std::string list = slurp(committed_list), pending = slurp(committed_pending);
    std::string& text = in_pending ? pending : list;
    std::size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::runtime_error("no '" + from + "' to replace");
    text.replace(at, from.size(), to);
    std::ofstream(dir / "modes.csv") << list;
    std::ofstream(dir / "pending") << pending;
    return {dir / "modes.csv", dir / "pending"};
}

}  // namespace

TEST(TableModesCommitted, EveryRowNamesAStateOfItsCellAndStandsInThePendingList)
{
    auto faults = list_faults(root, committed_list, committed_pending);
    for (const auto& fault : faults)
        ADD_FAILURE() << fault;
    std::set<std::string> left_out;
    EXPECT_FALSE(table::read_served_modes(committed_list, "tt", "zs_nand3_1", left_out).empty() &&
                 left_out.empty());
}

// Every kind of the default descriptions is listed alike on all its drives
TEST(TableModesCommitted, EveryKindIsListedAlikeOnAllItsDrives)
{
    for (const char* cell : {"zs_inv_1", "zs_nand2_1", "zs_nor2_1", "zs_nand3_1"}) {
        auto kind = cells::describe_cell(root, cell);
        EXPECT_EQ(kind.drives.size(), 4u) << cell;
        EXPECT_NO_THROW(table::check_drives_alike(committed_list, "tt", kind.drives)) << cell;
    }
}

TEST(TableModesCommitted, ACopyWithAStateThatIsNotTheCellsFails)
{
    for (const char* wrong : {"tt,zs_nand3_4,A&B&!D,", "tt,zs_nand3_4,B&A&!C,"}) {
        ScratchFolder dir{"zoset_table_modes"};
        auto [list, pending] = edited_copies(dir, "tt,zs_nand3_4,A&B&!C,", wrong, false);
        EXPECT_FALSE(list_faults(root, list, pending).empty()) << wrong;
    }
    ScratchFolder dir{"zoset_table_modes"};
    auto [list, pending] = edited_copies(dir, "tt,zs_nor2_1,A&!B,", "tt,zs_nor2_1,!B&A,", false);
    EXPECT_FALSE(list_faults(root, list, pending).empty());
}

TEST(TableModesCommitted, ACopyWhoseListAndPendingDisagreeFails)
{
    {
        ScratchFolder dir{"zoset_table_modes"};
        auto [list, pending] = edited_copies(dir, "state:tt:zs_nor2_4:A&!B ", "state:tt:zs_nor2_4:!A&B ", true);
        EXPECT_EQ(list_faults(root, list, pending).size(), 2u);
    }
    {
        ScratchFolder dir{"zoset_table_modes"};
        auto [list, pending] = edited_copies(dir, "\ntt,zs_nor2_4,A&!B,none,", "\n# tt,zs_nor2_4,A&!B,none,", false);
        EXPECT_EQ(list_faults(root, list, pending).size(), 1u);
    }
    {
        ScratchFolder dir{"zoset_table_modes"};
        auto [list, pending] =
            edited_copies(dir, "corner,cell,state,mode,reason\n",
                          "corner,cell,state,mode,reason\ntt,zs_inv_8,*,none,left out in the test\n", false);
        auto faults = list_faults(root, list, pending);
        ASSERT_EQ(faults.size(), 1u);
        EXPECT_EQ(faults.front(), "cell:tt:zs_inv_8 is left out by the list but not pending");
        std::ofstream(pending, std::ios::app) << "cell:tt:zs_inv_8            left out in the test\n";
        EXPECT_TRUE(list_faults(root, list, pending).empty());
    }
}
