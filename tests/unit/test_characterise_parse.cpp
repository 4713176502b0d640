#include "characterise/characterise.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

std::string recorded(const std::string& name)
{
    fs::path path = fs::path(ZOSET_SOURCE_DIR) / "tests" / "cases" / name;
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path.string());
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// The recorded log without its first line that starts with the given text
std::string without(const std::string& log, const std::string& start)
{
    auto at = log.find("\n" + start);
    if (at == std::string::npos)
        throw std::runtime_error("no line starts with " + start);
    return log.substr(0, at) + log.substr(log.find('\n', at + 1));
}

cells::CellKind inverter() { return cells::describe_cell(ZOSET_SOURCE_DIR, "zs_inv_1"); }

}  // namespace

TEST(CharacteriseParse, SummaryHasOneLinePerStateWithItsFigures)
{
    auto records = spice::parse_log(recorded("char_inv_1_tt_025.txt"));
    auto cells = characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR);
    ASSERT_EQ(cells.size(), 1u);
    std::string text = characterise::summary(cells[0]);

    auto lines = spice::parse_log(text + "zs kind=end\n");
    ASSERT_EQ(lines.size(), 2u);
    const auto& data = cells[0].data;
    for (std::size_t s = 0; s < 2; ++s) {
        EXPECT_EQ(lines[s].text("kind"), "char");
        EXPECT_EQ(lines[s].text("cell"), "zs_inv_1");
        EXPECT_EQ(lines[s].text("state"), data.states[s].state);
        EXPECT_EQ(lines[s].number("out"), data.states[s].output_level);
        EXPECT_NEAR(lines[s].number("cd_ff"), data.states[s].cd_ff, 1e-3 * data.states[s].cd_ff);
        EXPECT_NEAR(lines[s].number("cg_A"), data.cg_ff.at("A"), 1e-3 * data.cg_ff.at("A"));
    }
}

TEST(CharacteriseParse, RecordedSessionOfTheUnitInverter)
{
    auto records = spice::parse_log(recorded("char_inv_1_tt_025.txt"));
    auto cells = characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR);
    ASSERT_EQ(cells.size(), 1u);
    const model::CellData& data = cells[0].data;

    EXPECT_EQ(data.cell, "zs_inv_1");
    EXPECT_EQ(data.corner, "tt");
    EXPECT_EQ(data.vdd, 1.8);
    EXPECT_EQ(data.temp_c, 25);
    EXPECT_EQ(data.netlist_sha256.size(), 64u);
    EXPECT_DOUBLE_EQ(data.cg_ff.at("A"), 2.14249);
    ASSERT_EQ(data.states.size(), 2u);

    // States are counted with the first pin as the high bit, so !A comes first
    const model::StateData& low = data.states[1];
    EXPECT_EQ(low.state, "A");
    EXPECT_EQ(low.output_level, 0);
    ASSERT_EQ(low.v.size(), 205u);   // -6.8 V to 13.6 V, cut where the clamp carries 36.8 mA
    EXPECT_DOUBLE_EQ(low.v.front(), -6.8);
    EXPECT_DOUBLE_EQ(low.v.back(), 13.6);
    EXPECT_DOUBLE_EQ(low.v[77], 0.9);
    EXPECT_NEAR(low.i_pulldown[77], 0.262987, 1e-6);
    EXPECT_DOUBLE_EQ(low.cd_ff, 1.08235);
    EXPECT_NEAR(low.vt_opposing, 0.480724, 1e-6);   // turn-on past the rail, 0.743 V held at it
    EXPECT_DOUBLE_EQ(low.vdsat_model, 0.39163);
    EXPECT_DOUBLE_EQ(low.width_rule_size, 1);

    const model::StateData& high = data.states[0];
    EXPECT_EQ(high.state, "!A");
    EXPECT_EQ(high.output_level, 1);
    EXPECT_LT(high.i_pullup[77], 0);   // the pull-up feeds the node
    EXPECT_NEAR(high.vt_opposing, 0.584895, 1e-6);   // 0.766 V held at the rail
    EXPECT_DOUBLE_EQ(high.vdsat_model, 0.729337);
}

TEST(CharacteriseParse, SplitLineFailsTheSession)
{
    // A table line cut short
    EXPECT_THROW(
        {
            auto records = spice::parse_log(recorded("char_inv_1_garbled.txt"));
            characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR);
        },
        spice::RunError);
}

TEST(CharacteriseParse, MissingLinesFailTheCell)
{
    std::string log = recorded("char_inv_1_tt_025.txt");
    for (const char* start : {"zs kind=iv cell=zs_inv_1 state=2 v=1.3 ", "zs kind=cd cell=zs_inv_1 state=1",
                              "zs kind=rail cell=zs_inv_1 state=2 rail=low", "zs kind=cg ", "zs kind=units"}) {
        auto records = spice::parse_log(without(log, start));
        EXPECT_THROW(characterise::parse_cell(records, inverter(), "tt"), characterise::CharacteriseError) << start;
    }
}

// The session's temperature sets the flag: -40 and 125 C are on the grid, just past each is extrapolated
TEST(CharacteriseParse, SessionOutsideTheTemperatureGridIsExtrapolated)
{
    std::string log = recorded("char_inv_1_tt_025.txt");
    const std::string at = " temp=25 ";
    ASSERT_NE(log.find(at), std::string::npos);
    for (auto [temp, extrapolated] : std::vector<std::pair<std::string, bool>>{
             {"-40", false}, {"-40.5", true}, {"125", false}, {"125.5", true}, {"200", true}}) {
        std::string edited = log;
        edited.replace(edited.find(at), at.size(), " temp=" + temp + " ");
        auto data = characterise::parse_cell(spice::parse_log(edited), inverter(), "tt").data;
        EXPECT_EQ(data.extrapolated, extrapolated) << temp;
    }
}
