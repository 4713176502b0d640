#include "cli/points.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

namespace fs = std::filesystem;
using namespace zoset::cli;

namespace {

class CliPoints : public ::testing::Test {
protected:
    fs::path write(const std::string& text)
    {
        fs::path path = dir / "points.csv";
        std::ofstream(path, std::ios::binary | std::ios::trunc) << text;
        return path;
    }

    // The reader's message for a garbled file, which must name the fault
    void expect_refused(const std::string& text, const std::string& cause, bool need_cell = false)
    {
        try {
            read_points(write(text), need_cell);
            ADD_FAILURE() << "read a garbled points file:\n" << text;
        } catch (const PointsError& error) {
            EXPECT_NE(std::string(error.what()).find(cause), std::string::npos) << error.what();
        }
    }

    ScratchFolder dir{"zoset_cli_points"};
};

const char* const columns = "state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n";

}  // namespace

TEST_F(CliPoints, GoodFileInOrderWithUnitsAppliedAndCommentsSkipped)
{
    auto points = read_points(write("# two points\n"
                                    "cell,q_pC,state,tau_beta_ns,tau_alpha_ps,load_fF\n"
                                    "zs_inv_1,0.15,A,0.05,150,5\n"
                                    "\n"
                                    "# a state with a comma is quoted\n"
                                    "zs_nand2_1,0.08,!A&B,0.1,20,2.5\n"),
                              true);
    ASSERT_EQ(points.size(), 2u);
    EXPECT_EQ(points[0].cell, "zs_inv_1");
    EXPECT_EQ(points[0].state, "A");
    EXPECT_DOUBLE_EQ(points[0].load_ff, 5);
    EXPECT_DOUBLE_EQ(points[0].q_fc, 150);
    EXPECT_DOUBLE_EQ(points[0].tau_alpha_ps, 150);
    EXPECT_DOUBLE_EQ(points[0].tau_beta_ps, 50);
    EXPECT_EQ(points[1].cell, "zs_nand2_1");
    EXPECT_EQ(points[1].state, "!A&B");
    EXPECT_DOUBLE_EQ(points[1].load_ff, 2.5);
    EXPECT_DOUBLE_EQ(points[1].q_fc, 80);
    EXPECT_DOUBLE_EQ(points[1].tau_alpha_ps, 20);
    EXPECT_DOUBLE_EQ(points[1].tau_beta_ps, 100);
}

TEST_F(CliPoints, LookupFileNeedsNoCell)
{
    auto points = read_points(write(std::string(columns) + "!A,0,10,10,300\n"), false);
    ASSERT_EQ(points.size(), 1u);
    EXPECT_TRUE(points[0].cell.empty());
    EXPECT_EQ(points[0].load_ff, 0);
}

TEST_F(CliPoints, MissingColumnFails)
{
    expect_refused("state,load_fF,q_fC,tau_alpha_ps\nA,5,150,150\n", "no column tau_beta");
    expect_refused("load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n5,150,150,50\n", "no column state");
    expect_refused(std::string(columns) + "A,5,150,150,50\n", "no column cell", true);
}

TEST_F(CliPoints, QuantityColumnWithoutUnitFails)
{
    expect_refused("state,load,q_fC,tau_alpha_ps,tau_beta_ps\nA,5,150,150,50\n", "column load names no unit");
    expect_refused("state,load_fF,q_,tau_alpha_ps,tau_beta_ps\nA,5,150,150,50\n", "column q_ has no unit");
    expect_refused("state,load_fF,q_ps,tau_alpha_ps,tau_beta_ps\nA,5,150,150,50\n", "column q_ps has no unit");
}

TEST_F(CliPoints, UnknownOrRepeatedColumnFails)
{
    expect_refused("state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,note\nA,5,150,150,50,x\n", "unknown column 'note'");
    expect_refused("state,load_fF,q_fC,q_pC,tau_alpha_ps,tau_beta_ps\nA,5,150,0.15,150,50\n",
                   "column q is given twice");
    expect_refused("state,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\nA,A,5,150,150,50\n",
                   "column state is given twice");
}

TEST_F(CliPoints, BadNumberFails)
{
    expect_refused(std::string(columns) + "A,5,150,150,50\nA,5,15O,150,50\n", "points.csv:3: q '15O' is not a number");
    expect_refused(std::string(columns) + "A,5fF,150,150,50\n", "load '5fF' is not a number");
    expect_refused(std::string(columns) + "A,5,,150,50\n", "q '' is not a number");
    expect_refused(std::string(columns) + "A,5,nan,150,50\n", "is not a number");
    expect_refused(std::string(columns) + "A,5,150,inf,50\n", "is not a number");
}

// A value out of range is read, and point_fault refuses that one point, as it does an option's
TEST_F(CliPoints, ValueOutOfRangeIsReadAndRefusedAsAPoint)
{
    auto points = read_points(write(std::string(columns) + "A,-0.001,150,150,50\nA,5,0,150,50\n"
                                                           "A,5,150,150,-1\nA,5,150,0,50\nA,0,150,150,50\n"),
                              false);
    ASSERT_EQ(points.size(), 5u);
    EXPECT_EQ(point_fault(points[0]), "load -0.001 fF is negative");
    EXPECT_EQ(point_fault(points[1]), "charge 0 fC is not positive");
    EXPECT_EQ(point_fault(points[2]), "tau_beta -1 ps is not positive");
    EXPECT_EQ(point_fault(points[3]), "tau_alpha 0 ps is not positive");
    EXPECT_EQ(point_fault(points[4]), "");
}

TEST_F(CliPoints, GarbledRowFails)
{
    expect_refused(std::string(columns) + "A,5,150,150\n", "a row of 4 fields under 5 columns");
    expect_refused(std::string(columns) + "\"A,5,150,150,50\n", "garbled line");
    expect_refused(std::string(columns) + ",5,150,150,50\n", "a row without a state");
}

TEST_F(CliPoints, EmptyOrMissingFileFails)
{
    expect_refused("# nothing\n", "no column line");
    expect_refused(columns, "no points");
    EXPECT_THROW(read_points(dir / "absent.csv", false), PointsError);
}
