// Verilog views of the cells against the committed Liberty
#include <gtest/gtest.h>

#include <fstream>
#include <regex>
#include <sstream>
#include <string>

namespace {

std::string read(const std::string& path)
{
    std::ifstream in(std::string(ZOSET_SOURCE_DIR) + "/" + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// First value of a table group of one cell
double first_value(const std::string& lib, const std::string& cell, const std::string& group)
{
    auto start = lib.find("cell (\"" + cell + "\")");
    if (start == std::string::npos)
        throw std::runtime_error(cell + " is not in the Liberty");
    auto table = lib.find(group, start);
    auto values = lib.find("values (\"", table);
    if (table == std::string::npos || values == std::string::npos)
        throw std::runtime_error(cell + " has no " + group);
    return std::stod(lib.substr(values + 9));
}

}  // namespace

TEST(CellsVerilog, SpecifyDelaysAreTheFastestTableEntries)
{
    std::string lib = read("lib/zoset_tt_025C_1v80.lib");
    ASSERT_FALSE(lib.empty());
    const std::regex specify(R"(\(A => Y\) = \(([0-9.]+), ([0-9.]+)\);)");
    for (int drive : {1, 2, 4, 8}) {
        std::string cell = "zs_inv_" + std::to_string(drive);
        std::string verilog = read("cells/verilog/" + cell + ".v");
        std::smatch match;
        ASSERT_TRUE(std::regex_search(verilog, match, specify)) << cell;
        EXPECT_NEAR(std::stod(match[1]), first_value(lib, cell, "cell_rise"), 0.5e-4) << cell;
        EXPECT_NEAR(std::stod(match[2]), first_value(lib, cell, "cell_fall"), 0.5e-4) << cell;
    }
}

TEST(CellsVerilog, MissingCellFails)
{
    std::string lib = read("lib/zoset_tt_025C_1v80.lib");
    EXPECT_THROW(first_value(lib, "zs_inv_3", "cell_rise"), std::runtime_error);
    EXPECT_THROW(first_value("", "zs_inv_1", "cell_rise"), std::runtime_error);
}
