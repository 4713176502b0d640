#include "common/project.hpp"
#include "common/units.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

namespace fs = std::filesystem;
using namespace zoset;

namespace {

class CommonProject : public ::testing::Test {
protected:
    fs::path write(const std::string& text)
    {
        fs::path path = dir / "signoff.toml";
        std::ofstream(path, std::ios::trunc) << text;
        return path;
    }

    // A configuration with [vars] between two rows, the stated-figure row among them
    fs::path config(const std::string& value_line)
    {
        return write("include = \"signoff/zoset.limits.toml\"\n\n"
                     "[[spec]]\nname = \"pw_case34_ratio\"\nmax = 1.0\n\n"
                     "[vars]\nother = \"x\"\n" +
                     value_line +
                     "\n[[spec]]\nname = \"qcrit_delta\"\nfigure = \"seu_playback.qcrit_delta_ratio\"\nmax = 1.0\n\n"
                     "[[spec]]\nname = \"pw_case1_stated\"\nmax = 3.5\nunit = \"%\"\n");
    }

    ScratchFolder dir{"zoset_common_project"};
};

TEST_F(CommonProject, MissingConfigThrows)
{
    EXPECT_THROW(qcrit_delta(dir / "absent.toml"), std::runtime_error);
    EXPECT_THROW(spec_max(dir / "absent.toml", "qcrit"), std::runtime_error);
}

TEST_F(CommonProject, NoQcritDeltaValueThrows)
{
    EXPECT_THROW(qcrit_delta(config("")), std::runtime_error);

    // the key outside [vars] does not count
    EXPECT_THROW(qcrit_delta(write("[[spec]]\nname = \"q\"\nqcrit_delta_pct = \"2.0\"\n")), std::runtime_error);
}

TEST_F(CommonProject, GarbledQcritDeltaThrows)
{
    EXPECT_THROW(qcrit_delta(config("qcrit_delta_pct = \"two\"\n")), std::runtime_error);
    EXPECT_THROW(qcrit_delta(config("qcrit_delta_pct = \"2.0%\"\n")), std::runtime_error);
    EXPECT_THROW(qcrit_delta(config("qcrit_delta_pct = 2.0\n")), std::runtime_error);
}

TEST_F(CommonProject, QcritDeltaOutsideTheRangeIsRefused)
{
    EXPECT_THROW(qcrit_delta(config("qcrit_delta_pct = \"5.01\"\n")), std::runtime_error);
    EXPECT_THROW(qcrit_delta(config("qcrit_delta_pct = \"0\"\n")), std::runtime_error);
    EXPECT_THROW(qcrit_delta(config("qcrit_delta_pct = \"-1.5\"\n")), std::runtime_error);
}

TEST_F(CommonProject, QcritDeltaIsReadAsAFraction)
{
    EXPECT_DOUBLE_EQ(qcrit_delta(config("qcrit_delta_pct = \"5\"\n")), 0.05);
    EXPECT_DOUBLE_EQ(qcrit_delta(config("qcrit_delta_pct = \"1.5\"\n")), 0.015);
    EXPECT_DOUBLE_EQ(qcrit_delta(config("qcrit_delta_pct = \"2.5\"  # percent\n")), 0.025);
}

TEST_F(CommonProject, SpecMaxOfTheNamedRowOnly)
{
    auto path = config("qcrit_delta_pct = \"2.0\"\n");
    EXPECT_DOUBLE_EQ(spec_max(path, "pw_case34_ratio"), 1.0);
    EXPECT_DOUBLE_EQ(spec_max(path, "pw_case1_stated"), 3.5);
    EXPECT_THROW(spec_max(path, "pw_case2_stated"), std::runtime_error);

    // max before the name, and a row without max
    EXPECT_DOUBLE_EQ(spec_max(write("[[spec]]\nmax = 3\nname = \"a\"\n\n[[spec]]\nname = \"b\"\nmax = 4\n"), "a"), 3);
    EXPECT_THROW(spec_max(write("[[spec]]\nname = \"a\"\nmin = 3\n"), "a"), std::runtime_error);

    // the name outside a [[spec]] row does not count
    EXPECT_THROW(spec_max(write("[[rebuilt]]\nname = \"a\"\nmax = 1.5\n"), "a"), std::runtime_error);
}

TEST_F(CommonProject, CornerVoltages)
{
    EXPECT_DOUBLE_EQ(corner_of("tt").vdd, 1.80);
    EXPECT_DOUBLE_EQ(corner_of("ss").vdd, 1.60);
    EXPECT_DOUBLE_EQ(corner_of("ff").vdd, 1.95);
    EXPECT_EQ(corner_of("ss").name, "ss");
    EXPECT_EQ(corner_of("ff").process, "ff");
}

TEST_F(CommonProject, UnknownCornerThrows)
{
    EXPECT_THROW(corner_of("nokit"), std::runtime_error);
    EXPECT_THROW(corner_of(""), std::runtime_error);
    EXPECT_THROW(corner_of("TT"), std::runtime_error);
}

TEST(CommonUnits, ChargeInFemtocoulombs)
{
    EXPECT_DOUBLE_EQ(parse_quantity("150fC", Dimension::Charge), 150);
    EXPECT_DOUBLE_EQ(parse_quantity("0.15 pC", Dimension::Charge), 150);
}

TEST(CommonUnits, NumberWithoutUnitThrows)
{
    EXPECT_THROW(parse_quantity("150", Dimension::Charge), UnitError);
    EXPECT_THROW(parse_quantity("150  ", Dimension::Charge), UnitError);
}

TEST(CommonUnits, UnitOfAnotherDimensionThrows)
{
    EXPECT_THROW(parse_quantity("150fF", Dimension::Charge), UnitError);
    EXPECT_THROW(parse_quantity("25C", Dimension::Charge), UnitError);
}

TEST(CommonUnits, UnknownUnitThrows)
{
    EXPECT_THROW(parse_quantity("150 furlongs", Dimension::Charge), UnitError);
}

TEST(CommonUnits, NotANumberThrows)
{
    EXPECT_THROW(parse_quantity("abc", Dimension::Charge), UnitError);
    EXPECT_THROW(parse_quantity("", Dimension::Charge), UnitError);
}

TEST(CommonUnits, Temperatures)
{
    EXPECT_DOUBLE_EQ(parse_quantity("25C", Dimension::Temperature), 25);
    EXPECT_DOUBLE_EQ(parse_quantity("-40C", Dimension::Temperature), -40);
    EXPECT_DOUBLE_EQ(parse_quantity("-273.15C", Dimension::Temperature), -273.15);
    EXPECT_THROW(parse_quantity("-273.16C", Dimension::Temperature), UnitError);
    EXPECT_THROW(parse_quantity("-300C", Dimension::Temperature), UnitError);
}

}  // namespace

TEST(CommonUnits, SpecialNumbersThrow)
{
    EXPECT_THROW(parse_quantity("nanfC", Dimension::Charge), UnitError);
    EXPECT_THROW(parse_quantity("inf fC", Dimension::Charge), UnitError);
    EXPECT_THROW(parse_quantity("0x10pC", Dimension::Charge), UnitError);
    EXPECT_DOUBLE_EQ(parse_quantity("1e2fC", Dimension::Charge), 100);
}

TEST(CommonFolders, TemperatureTagPadsAndSpellsTheSign)
{
    EXPECT_EQ(temperature_tag(25), "025C");
    EXPECT_EQ(temperature_tag(125), "125C");
    EXPECT_EQ(temperature_tag(0), "000C");
    EXPECT_EQ(temperature_tag(-40), "n40C");
    EXPECT_EQ(temperature_tag(-5), "n05C");
    EXPECT_EQ(temperature_tag(37.5), "037p5C");
    EXPECT_EQ(corner_folder("tt", 25), "tt_025C");
    EXPECT_EQ(corner_folder("ss", -40), "ss_n40C");
    EXPECT_THROW(temperature_tag(std::nan("")), std::invalid_argument);
    EXPECT_THROW(temperature_tag(1e7), std::invalid_argument);
    EXPECT_THROW(corner_folder("", 25), std::invalid_argument);
}

TEST(CommonFolders, FolderNameReadsBack)
{
    for (double temp : {25.0, -40.0, 125.0, 37.5, 0.0}) {
        std::string corner;
        double back = 1e9;
        ASSERT_TRUE(parse_corner_folder(corner_folder("ff", temp), corner, back)) << temp;
        EXPECT_EQ(corner, "ff");
        EXPECT_EQ(back, temp);
    }
    std::string corner;
    double temp = 0;
    for (const char* name : {"tt_025", "tt_25C", "tt_n040C", "_025C", "tt025C", "tt_025p0C", "tt_-40C", ""})
        EXPECT_FALSE(parse_corner_folder(name, corner, temp)) << name;
}
