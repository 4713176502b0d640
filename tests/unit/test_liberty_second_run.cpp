// Liberty pin capacitance and leakage against the characterisation session
#include "characterise/characterise.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;
using namespace zoset;

namespace {

std::string cell_block(const std::string& cell)
{
    std::ifstream in(std::string(ZOSET_SOURCE_DIR) + "/lib/zoset_tt_025C_1v80.lib");
    std::ostringstream text;
    text << in.rdbuf();
    std::string lib = text.str();
    auto start = lib.find("cell (\"" + cell + "\")");
    if (start == std::string::npos)
        throw std::runtime_error(cell + " is not in the Liberty");
    auto end = lib.find("\n    cell (", start + 1);
    return lib.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

double leakage_nw(const std::string& block, const std::string& when)
{
    const std::regex group(R"re(leakage_power \(\) \{\s*when : "([^"]*)";\s*value : ([-+0-9.eE]+);)re");
    for (auto match = std::sregex_iterator(block.begin(), block.end(), group); match != std::sregex_iterator(); ++match)
        if ((*match)[1] == when)
            return std::stod((*match)[2]);
    throw std::runtime_error("no leakage_power when " + when);
}

double pin_capacitance_pf(const std::string& block, const std::string& pin)
{
    auto start = block.find("pin (\"" + pin + "\")");
    std::smatch match;
    std::string rest = block.substr(start == std::string::npos ? block.size() : start);
    const std::regex line(R"(\n\s*capacitance : ([-+0-9.eE]+);)");
    if (start == std::string::npos || !std::regex_search(rest, match, line))
        throw std::runtime_error("no capacitance on pin " + pin);
    return std::stod(match[1]);
}

}  // namespace

TEST(LibertySecondRun, PinCapacitanceAndLeakageOfTheInverter)
{
    ScratchFolder dir("zoset_second_run");
    spice::Runner runner(dir.path(), 1, false);
    characterise::Options options;
    options.root = ZOSET_SOURCE_DIR;
    options.cells = {"zs_inv_1"};
    options.out_dir = dir / "char";
    auto data = characterise::run(options, runner).at(0);
    std::string block = cell_block("zs_inv_1");

    // CG of the characterisation (into 5 fF) against the Liberty's charge over swing
    double cg_ff = data.cg_ff.at("A");
    double liberty_ff = pin_capacitance_pf(block, "A") * 1e3;
    EXPECT_NEAR(liberty_ff, cg_ff, 0.05 * cg_ff);

    // Leakage with A high: the off pull-up's current with the output held at 0 V
    const model::StateData* high = nullptr;
    const model::StateData* low = nullptr;
    for (const auto& state : data.states)
        (state.state == "A" ? high : low) = &state;
    ASSERT_TRUE(high && low);
    std::size_t at_ground = 0;
    while (at_ground + 1 < high->v.size() && high->v[at_ground] < -1e-9)
        ++at_ground;
    ASSERT_NEAR(high->v[at_ground], 0.0, 1e-9);
    double swept_nw = data.vdd * std::fabs(high->i_pullup[at_ground]) * 1e6;
    EXPECT_NEAR(leakage_nw(block, "A"), swept_nw, 0.1 * swept_nw);

    // The sense of the when conditions: the state with the weaker off device leaks more
    EXPECT_GT(leakage_nw(block, "A"), leakage_nw(block, "!A"));
}

// Pin B of zs_nand2_1 is the lower device of the series stack, held with A high in both runs
TEST(LibertySecondRun, PinCapacitanceOfTheSecondNandInput)
{
    ScratchFolder dir("zoset_second_run");
    spice::Runner runner(dir.path(), 1, false);
    characterise::Options options;
    options.root = ZOSET_SOURCE_DIR;
    options.cells = {"zs_nand2_1"};
    options.out_dir = dir / "char";
    auto data = characterise::run(options, runner).at(0);
    std::string block = cell_block("zs_nand2_1");

    for (const char* pin : {"A", "B"}) {
        double cg_ff = data.cg_ff.at(pin);
        EXPECT_NEAR(pin_capacitance_pf(block, pin) * 1e3, cg_ff, 0.05 * cg_ff) << pin;
    }
}

// Every input state has its leakage, and the state with both parallel pull-ups off leaks most
TEST(LibertySecondRun, LeakageOfEveryNandState)
{
    std::string block = cell_block("zs_nand2_1");
    double both_high = leakage_nw(block, "A&B");
    for (const char* when : {"!A&!B", "!A&B", "A&!B"})
        EXPECT_LT(leakage_nw(block, when), both_high) << when;
}

TEST(LibertySecondRun, MissingGroupsFail)
{
    std::string block = cell_block("zs_inv_1");
    EXPECT_THROW(leakage_nw(block, "B"), std::runtime_error);
    EXPECT_THROW(leakage_nw(cell_block("zs_nand2_1"), "A"), std::runtime_error);
    EXPECT_THROW(pin_capacitance_pf(block, "Z"), std::runtime_error);
    EXPECT_THROW(cell_block("zs_inv_3"), std::runtime_error);
}
