#include "common/units.hpp"
#include "common/states.hpp"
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

const std::string columns = "state,load,q,tau_alpha,tau_beta\n";

class PlaybackLists : public ::testing::Test {
protected:
    fs::path write(const std::string& text)
    {
        fs::path path = dir / "points.csv";
        std::ofstream(path, std::ios::trunc) << text;
        return path;
    }

    ScratchFolder dir{"zoset_playback_lists"};
};

TEST_F(PlaybackLists, MissingPointListThrows)
{
    EXPECT_THROW(read_points(dir / "absent.csv"), std::runtime_error);
}

TEST_F(PlaybackLists, GarbledPointLineThrows)
{
    EXPECT_THROW(read_points(write(columns + "A,5fF,150fC,150ps\n")), std::runtime_error);
    EXPECT_THROW(read_points(write(columns + "A,5fF,150fC,150ps,50ps,10ps\n")), std::runtime_error);
    EXPECT_THROW(read_points(write(columns + "A=2,5fF,150fC,150ps,50ps\n")), std::runtime_error);
    EXPECT_THROW(read_points(write(columns + "A,5fF,fC,150ps,50ps\n")), zoset::UnitError);
}

TEST_F(PlaybackLists, WrongColumnLineThrows)
{
    EXPECT_THROW(read_points(write("state,load,q,tau_beta,tau_alpha\nA=1,5fF,150fC,150ps,50ps\n")),
                 std::runtime_error);
    EXPECT_THROW(read_points(write("A,5fF,150fC,150ps,50ps\n")), std::runtime_error);
}

TEST_F(PlaybackLists, ValueWithoutUnitThrows)
{
    EXPECT_THROW(read_points(write(columns + "A,5,150fC,150ps,50ps\n")), zoset::UnitError);
    EXPECT_THROW(read_points(write(columns + "A,5fF,150,150ps,50ps\n")), zoset::UnitError);
    EXPECT_THROW(read_points(write(columns + "A,5fF,150fC,150,50ps\n")), zoset::UnitError);
    EXPECT_THROW(read_points(write(columns + "A,5fF,150fC,150ps,50\n")), zoset::UnitError);
}

TEST_F(PlaybackLists, ValueInAnotherDimensionThrows)
{
    EXPECT_THROW(read_points(write(columns + "A,5fC,150fF,150ps,50ps\n")), zoset::UnitError);
}

TEST_F(PlaybackLists, ListWithoutPointsThrows)
{
    EXPECT_THROW(read_points(write("# only a comment\n" + columns)), std::runtime_error);
    EXPECT_THROW(read_points(write("")), std::runtime_error);
}

TEST_F(PlaybackLists, GoodPointListIsRead)
{
    auto points = read_points(write("# two points\n" + columns + "A,5fF,150fC,150ps,50ps\n\n# a comment\n" +
                                    "!A,0.02pF,0.056pC,0.3ns,150ps\n"));
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].state, "A");
    EXPECT_DOUBLE_EQ(points[0].load_ff, 5);
    EXPECT_DOUBLE_EQ(points[0].q_fc, 150);
    EXPECT_DOUBLE_EQ(points[0].tau_alpha_ps, 150);
    EXPECT_DOUBLE_EQ(points[0].tau_beta_ps, 50);
    EXPECT_EQ(points[1].state, "!A");
    EXPECT_DOUBLE_EQ(points[1].load_ff, 20);
    EXPECT_DOUBLE_EQ(points[1].q_fc, 56);
    EXPECT_DOUBLE_EQ(points[1].tau_alpha_ps, 300);
    EXPECT_DOUBLE_EQ(points[1].tau_beta_ps, 150);
}

TEST_F(PlaybackLists, CommittedPointListIsRead)
{
    auto points = read_points(fs::path(ZOSET_SOURCE_DIR) / "tests" / "cases" / "focused_zs_inv_1.csv");
    ASSERT_FALSE(points.empty());
    for (const auto& point : points) {
        EXPECT_NO_THROW(zoset::parse_state(point.state));
        EXPECT_GT(point.load_ff, 0);
        EXPECT_GT(point.q_fc, 0);
        EXPECT_GT(point.tau_alpha_ps, 0);
        EXPECT_GT(point.tau_beta_ps, 0);
    }
}

TEST_F(PlaybackLists, PortsOfTheInverterNetlist)
{
    auto ports = read_ports(fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_inv_1.sp", "zs_inv_1");
    EXPECT_EQ(ports.all, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(ports.inputs, (std::vector<std::string>{"A"}));
    EXPECT_EQ(ports.output, "Y");
}

TEST_F(PlaybackLists, PortsOfAnUnknownCellThrow)
{
    EXPECT_THROW(read_ports(fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_inv_1.sp", "zs_nocell_1"),
                 std::runtime_error);
    EXPECT_THROW(read_ports(fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_nocell_1.sp", "zs_nocell_1"),
                 std::runtime_error);
}

}  // namespace
