#include "liberty/kit_ranges.hpp"
#include "liberty/nldm_grid.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace zoset::liberty;
namespace fs = std::filesystem;

namespace {

const char* fixture = R"(library ("nokit") {
    cell ("nokit__inv_1") {
        area : 3.75;
        pin ("Y") {
            max_capacitance : 0.18;
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.05, 1.5");
                    index_2("0.0005, 0.01, 0.18");
                    values("1, 2, 3", "4, 5, 6", "7, 8, 9");
                }
            }
        }
    }
    cell ("nokit__inv_10") {
        pin ("Y") {
            max_capacitance : 0.9;
        }
    }
}
)";

// Cells of one kind at drives 1, 2 and 4, in the order given, and a mention of drive 16 that is no cell
std::string drives_fixture(const std::vector<int>& drives)
{
    std::string text = "library (\"nokit\") {\n    /* nokit__nand3_16 is not made */\n";
    for (int drive : drives)
        text += "    cell (\"nokit__nand3_" + std::to_string(drive) + "\") {\n        area : 5;\n    }\n";
    return text + "}\n";
}

KitLiberty kit_of(const std::string& text) { return {"nokit.lib", text}; }

fs::path write_fixture(const ScratchFolder& folder, const std::string& name, const std::string& text)
{
    fs::path path = folder / (name + ".lib");
    std::ofstream(path) << text;
    return path;
}

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

}  // namespace

TEST(LibertyKit, ReadsRangesOfTheNamedCell)
{
    ScratchFolder folder("zoset_liberty_kit");
    KitRanges ranges = read_kit_ranges(write_fixture(folder, "good", fixture), "nokit__inv_1");
    EXPECT_DOUBLE_EQ(ranges.transition_min_ps, 10);
    EXPECT_DOUBLE_EQ(ranges.transition_max_ps, 1500);
    EXPECT_DOUBLE_EQ(ranges.load_min_ff, 0.5);
    EXPECT_DOUBLE_EQ(ranges.load_max_ff, 180);
}

TEST(LibertyKit, MissingFileOrCellFails)
{
    ScratchFolder folder("zoset_liberty_kit");
    EXPECT_THROW(read_kit_ranges(folder / "no_such_kit.lib", "nokit__inv_1"), LibertyError);
    EXPECT_THROW(read_kit_ranges(write_fixture(folder, "good", fixture), "nokit__inv_2"), LibertyError);
    // inv_10 has no timing table; a name that only starts like it must not be taken for it
    EXPECT_THROW(read_kit_ranges(write_fixture(folder, "good", fixture), "nokit__inv_10"), LibertyError);
}

TEST(LibertyKit, GarbledOrMissingKeyFails)
{
    ScratchFolder folder("zoset_liberty_kit");
    EXPECT_THROW(read_kit_ranges(write_fixture(folder, "number", replaced(fixture, "0.18;", "0.1x8;")),
                                 "nokit__inv_1"),
                 LibertyError);
    EXPECT_THROW(read_kit_ranges(write_fixture(folder, "index", replaced(fixture, "0.01, 0.05", "0.01; 0.05")),
                                 "nokit__inv_1"),
                 LibertyError);
    EXPECT_THROW(read_kit_ranges(write_fixture(folder, "nocap", replaced(fixture, "max_capacitance : 0.18;", "")),
                                 "nokit__inv_1"),
                 LibertyError);
    std::string cut = fixture;
    cut.resize(cut.find("values"));
    EXPECT_THROW(read_kit_ranges(write_fixture(folder, "cut", cut), "nokit__inv_1"), LibertyError);
}

TEST(LibertyKit, NamesFollowTheKit)
{
    EXPECT_EQ(kit_counterpart("sky130", "zs_inv_4"), "sky130_fd_sc_hd__inv_4");
    EXPECT_THROW(kit_counterpart("nokit", "zs_inv_4"), LibertyError);
    EXPECT_THROW(kit_counterpart("sky130", "inv_4"), LibertyError);
    EXPECT_EQ(corner_name("tt", 1.8, 25), "tt_025C_1v80");
    EXPECT_EQ(corner_name("ss", 1.6, 100), "ss_100C_1v60");
    EXPECT_EQ(corner_name("ff", 1.95, -40), "ff_n40C_1v95");
}

TEST(LibertyKit, ReadsTheKitsInverterRanges)
{
    KitRanges ranges = read_kit_ranges(kit_liberty("sky130", "tt", 1.8, 25), "sky130_fd_sc_hd__inv_1");
    EXPECT_DOUBLE_EQ(ranges.transition_min_ps, 10);
    EXPECT_DOUBLE_EQ(ranges.transition_max_ps, 1500);
    EXPECT_DOUBLE_EQ(ranges.load_min_ff, 0.5);
    EXPECT_NEAR(ranges.load_max_ff, 181.284, 1e-9);
}

TEST(LibertyKit, CounterpartOfTheSameDriveWhereTheKitHasIt)
{
    EXPECT_EQ(nearest_kit_cell(kit_of(drives_fixture({1, 2, 4})), "nokit__nand3_2"), "nokit__nand3_2");
}

TEST(LibertyKit, NearestDriveWhereTheKitLacksIt)
{
    for (const auto& order : {std::vector<int>{1, 2, 4}, std::vector<int>{4, 2, 1}}) {
        KitLiberty kit = kit_of(drives_fixture(order));
        EXPECT_EQ(nearest_kit_cell(kit, "nokit__nand3_8"), "nokit__nand3_4");
        EXPECT_EQ(nearest_kit_cell(kit, "nokit__nand3_3"), "nokit__nand3_4");
        EXPECT_EQ(nearest_kit_cell(kit, "nokit__nand3_12"), "nokit__nand3_4");
    }
    // 1 and 4 lie equally far from 2 by ratio, and the larger is taken
    for (const auto& order : {std::vector<int>{1, 4}, std::vector<int>{4, 1}})
        EXPECT_EQ(nearest_kit_cell(kit_of(drives_fixture(order)), "nokit__nand3_2"), "nokit__nand3_4");
}

TEST(LibertyKit, KindThatTheKitLacksOrANameWithoutDriveFails)
{
    KitLiberty kit = kit_of(drives_fixture({1, 2, 4}));
    EXPECT_THROW(nearest_kit_cell(kit, "nokit__nor3_1"), LibertyError);
    EXPECT_THROW(nearest_kit_cell(kit, "nokit__nand3"), LibertyError);
    EXPECT_THROW(nearest_kit_cell(kit, "nokit__nand3_x"), LibertyError);
    EXPECT_THROW(nearest_kit_cell(kit, "nokit__nand3_0"), LibertyError);
    EXPECT_THROW(nearest_kit_cell(kit, "nokit__nand3_1000"), LibertyError);
    EXPECT_EQ(nearest_kit_cell(kit, "nokit__nand3_999"), "nokit__nand3_4");
    EXPECT_THROW(nearest_kit_cell(kit_of(""), "nokit__nand3_1"), LibertyError);
}

TEST(LibertyKit, MissingKitLibertyFails)
{
    ScratchFolder folder("zoset_liberty_kit");
    EXPECT_THROW(read_kit_liberty(folder / "no_such_kit.lib"), LibertyError);
    EXPECT_THROW(read_kit_liberty(folder.path()), LibertyError);
}

TEST(LibertyKit, TheKitsNand3HasNoDriveEight)
{
    KitLiberty kit = read_kit_liberty(kit_liberty("sky130", "tt", 1.8, 25));
    EXPECT_EQ(nearest_kit_cell(kit, "sky130_fd_sc_hd__nand3_8"), "sky130_fd_sc_hd__nand3_4");
    EXPECT_EQ(nearest_kit_cell(kit, "sky130_fd_sc_hd__nand3_4"), "sky130_fd_sc_hd__nand3_4");
    EXPECT_EQ(nearest_kit_cell(kit, "sky130_fd_sc_hd__nor2_8"), "sky130_fd_sc_hd__nor2_8");
    KitRanges ranges = read_kit_ranges(kit, "sky130_fd_sc_hd__nand2_1");
    EXPECT_DOUBLE_EQ(ranges.transition_min_ps, 10);
    EXPECT_DOUBLE_EQ(ranges.transition_max_ps, 1500);
    EXPECT_DOUBLE_EQ(ranges.load_min_ff, 0.5);
    EXPECT_NEAR(ranges.load_max_ff, 166.636, 1e-9);
}
