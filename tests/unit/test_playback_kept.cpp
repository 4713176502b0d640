#include "common/units.hpp"
#include "playback/lists.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

namespace fs = std::filesystem;
using namespace zoset::playback;

namespace {

const std::string columns = "name,cell,source,load,q,tau_alpha,tau_beta,state\n";

class PlaybackKept : public ::testing::Test {
protected:
    fs::path write(const std::string& text)
    {
        fs::path path = dir / "kept.csv";
        std::ofstream(path, std::ios::trunc) << text;
        return path;
    }

    ScratchFolder dir{"zoset_kept"};
};

TEST_F(PlaybackKept, GoodListIsRead)
{
    auto points = read_kept_points(write("# known misses\n" + columns +
                                         "inv_low_load,zs_inv_1,lookup,5fF,150fC,150ps,50ps,A\n\n"
                                         "# a two-input state\n"
                                         "nand_case2,zs_nand2_1,estimate,0.02pF,0.056pC,0.3ns,12.5ps,!A&B\n"));
    ASSERT_EQ(points.size(), 2u);

    EXPECT_EQ(points[0].name, "inv_low_load");
    EXPECT_EQ(points[0].cell, "zs_inv_1");
    EXPECT_EQ(points[0].source, "lookup");
    EXPECT_DOUBLE_EQ(points[0].load_ff, 5);
    EXPECT_DOUBLE_EQ(points[0].q_fc, 150);
    EXPECT_DOUBLE_EQ(points[0].tau_alpha_ps, 150);
    EXPECT_DOUBLE_EQ(points[0].tau_beta_ps, 50);
    EXPECT_EQ(points[0].state, "A");

    EXPECT_EQ(points[1].name, "nand_case2");
    EXPECT_EQ(points[1].cell, "zs_nand2_1");
    EXPECT_EQ(points[1].source, "estimate");
    EXPECT_DOUBLE_EQ(points[1].load_ff, 20);
    EXPECT_DOUBLE_EQ(points[1].q_fc, 56);
    EXPECT_DOUBLE_EQ(points[1].tau_alpha_ps, 300);
    EXPECT_DOUBLE_EQ(points[1].tau_beta_ps, 12.5);
    EXPECT_EQ(points[1].state, "!A&B");
}

TEST_F(PlaybackKept, MissingListThrows)
{
    EXPECT_THROW(read_kept_points(dir / "absent.csv"), std::runtime_error);
}

TEST_F(PlaybackKept, WrongColumnLineThrows)
{
    const std::string row = "inv_low_load,zs_inv_1,lookup,5fF,150fC,150ps,50ps,A\n";
    EXPECT_THROW(read_kept_points(write("name,cell,source,load,q,tau_beta,tau_alpha,state\n" + row)),
                 std::runtime_error);
    EXPECT_THROW(read_kept_points(write("state,load,q,tau_alpha,tau_beta\n" + row)), std::runtime_error);
    EXPECT_THROW(read_kept_points(write(row)), std::runtime_error);
}

TEST_F(PlaybackKept, UnknownSourceThrows)
{
    EXPECT_THROW(read_kept_points(write(columns + "inv_low_load,zs_inv_1,table,5fF,150fC,150ps,50ps,A\n")),
                 std::runtime_error);
    EXPECT_THROW(read_kept_points(write(columns + "inv_low_load,zs_inv_1,,5fF,150fC,150ps,50ps,A\n")),
                 std::runtime_error);
}

TEST_F(PlaybackKept, NameUsedTwiceThrows)
{
    EXPECT_THROW(read_kept_points(write(columns + "inv_low_load,zs_inv_1,lookup,5fF,150fC,150ps,50ps,A\n" +
                                        "inv_low_load,zs_inv_2,estimate,10fF,200fC,150ps,50ps,!A\n")),
                 std::runtime_error);
}

TEST_F(PlaybackKept, ValueWithoutUnitThrows)
{
    for (const char* line : {"inv_low_load,zs_inv_1,lookup,5,150fC,150ps,50ps,A\n",
                             "inv_low_load,zs_inv_1,lookup,5fF,150,150ps,50ps,A\n",
                             "inv_low_load,zs_inv_1,lookup,5fF,150fC,150,50ps,A\n",
                             "inv_low_load,zs_inv_1,lookup,5fF,150fC,150ps,50,A\n"})
        EXPECT_THROW(read_kept_points(write(columns + line)), zoset::UnitError) << line;
}

TEST_F(PlaybackKept, EmptyListThrows)
{
    EXPECT_THROW(read_kept_points(write("# no cases yet\n" + columns)), std::runtime_error);
    EXPECT_THROW(read_kept_points(write("")), std::runtime_error);
}

}  // namespace
