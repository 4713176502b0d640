// Verilog views of the cells against their descriptions and the committed Liberty
#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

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

struct Described {
    std::string cell;
    std::vector<std::string> inputs;
    std::string output;
};

std::vector<Described> described_cells()
{
    std::vector<Described> cells;
    auto json = nlohmann::json::parse(read("cells/cells.json"));
    for (const auto& kind : json.at("kinds"))
        for (const auto& [cell, drive] : kind.at("cells").items())
            cells.push_back({cell, kind.at("inputs").get<std::vector<std::string>>(),
                             kind.at("output").get<std::string>()});
    return cells;
}

// First value of a table group in the timing group of one related pin
double first_value(const std::string& lib, const std::string& cell, const std::string& pin, const std::string& group)
{
    auto start = lib.find("cell (\"" + cell + "\")");
    if (start == std::string::npos)
        throw std::runtime_error(cell + " is not in the Liberty");
    auto end = lib.find("\n    cell (", start + 1);
    std::string block = lib.substr(start, end == std::string::npos ? std::string::npos : end - start);
    auto timing = block.find("related_pin : \"" + pin + "\";");
    if (timing == std::string::npos)
        throw std::runtime_error(cell + " has no arc from " + pin);
    auto table = block.find(group + " (", timing);
    auto next_timing = block.find("timing ()", timing);
    auto values = block.find("values (\"", table);
    if (table == std::string::npos || values == std::string::npos || table > next_timing)
        throw std::runtime_error(cell + " has no " + group + " from " + pin);
    return std::stod(block.substr(values + 9));
}

}  // namespace

TEST(CellsVerilog, EveryDescribedCellIsInTheLibertyAndHasItsView)
{
    std::string lib = read("lib/zoset_tt_025C_1v80.lib");
    ASSERT_FALSE(lib.empty());
    auto cells = described_cells();
    EXPECT_EQ(cells.size(), 16u);
    for (const auto& cell : cells) {
        EXPECT_NE(lib.find("cell (\"" + cell.cell + "\")"), std::string::npos) << cell.cell;
        std::string verilog = read("cells/verilog/" + cell.cell + ".v");
        EXPECT_EQ(verilog.rfind("// Written by zoset verilog --liberty lib/zoset_tt_025C_1v80.lib --cells " +
                                    cell.cell + "\n",
                                0),
                  0u)
            << cell.cell;
    }
}

TEST(CellsVerilog, SpecifyDelaysAreTheFastestTableEntriesOfEveryArc)
{
    std::string lib = read("lib/zoset_tt_025C_1v80.lib");
    ASSERT_FALSE(lib.empty());
    const std::regex entry(R"(\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);)");
    for (const auto& cell : described_cells()) {
        std::string verilog = read("cells/verilog/" + cell.cell + ".v");
        std::vector<std::string> pins;
        for (auto match = std::sregex_iterator(verilog.begin(), verilog.end(), entry); match != std::sregex_iterator();
             ++match) {
            std::string pin = (*match)[1];
            pins.push_back(pin);
            EXPECT_EQ((*match)[2], cell.output) << cell.cell;
            EXPECT_NEAR(std::stod((*match)[3]), first_value(lib, cell.cell, pin, "cell_rise"), 0.5e-4)
                << cell.cell << " " << pin;
            EXPECT_NEAR(std::stod((*match)[4]), first_value(lib, cell.cell, pin, "cell_fall"), 0.5e-4)
                << cell.cell << " " << pin;
        }
        EXPECT_EQ(pins, cell.inputs) << cell.cell;
    }
}

TEST(CellsVerilog, MissingCellOrArcFails)
{
    std::string lib = read("lib/zoset_tt_025C_1v80.lib");
    EXPECT_THROW(first_value(lib, "zs_inv_3", "A", "cell_rise"), std::runtime_error);
    EXPECT_THROW(first_value(lib, "zs_inv_1", "B", "cell_rise"), std::runtime_error);
    EXPECT_THROW(first_value(lib, "zs_nand2_1", "A", "cell_riser"), std::runtime_error);
    EXPECT_THROW(first_value("", "zs_inv_1", "A", "cell_rise"), std::runtime_error);
}
