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
