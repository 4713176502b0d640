#include "characterise/characterise.hpp"

#include "uniform_curves.hpp"

#include <gtest/gtest.h>

using namespace zoset;

namespace {

// A one-state table whose every figure is a known line in temperature
model::CellData table_at(double temp)
{
    model::CellData data;
    data.cell = "zs_inv_1";
    data.corner = "tt";
    data.process = "tt";
    data.vdd = 1.8;
    data.temp_c = temp;
    data.netlist_sha256 = "sha";
    data.drive = 1;
    data.cg_ff["A"] = 2.0 + 0.001 * temp;
    model::StateData state;
    state.state = "A";
    state.output_level = 0;
    for (int k = 0; k < 59; ++k) {
        state.v.push_back(-2.0 + 0.1 * k);
        state.i_pulldown.push_back(0.3 - 0.001 * temp + 0.01 * k);
        state.i_pullup.push_back(-0.002 * temp - 0.01 * k);
    }
    state.cd_ff = 1.0 + 0.002 * temp;
    state.vt_opposing = 0.75 - 0.001 * temp;
    state.vdsat_model = 0.4 + 0.0005 * temp;
    zoset::test::set_uniform_curves(state, 1.8);
    data.states.push_back(state);
    return data;
}

std::vector<model::CellData> grid()
{
    // Out of order on purpose
    return {table_at(100), table_at(-40), table_at(125), table_at(25)};
}

}  // namespace

TEST(CharacteriseTemperature, GridEndsAreReturnedAsTheyAre)
{
    for (double temp : {-40.0, 125.0}) {
        model::CellData at = characterise::at_temperature(grid(), temp);
        EXPECT_EQ(at.temp_c, temp);
        EXPECT_FALSE(at.extrapolated);
        EXPECT_DOUBLE_EQ(at.states[0].i_pulldown[29], table_at(temp).states[0].i_pulldown[29]);
        EXPECT_DOUBLE_EQ(at.states[0].cd_ff, table_at(temp).states[0].cd_ff);
    }
}

TEST(CharacteriseTemperature, JustPastEachEndIsExtrapolated)
{
    model::CellData cold = characterise::at_temperature(grid(), -40.5);
    EXPECT_TRUE(cold.extrapolated);
    EXPECT_EQ(cold.temp_c, -40.5);
    // From -40 and 25: 0.3 + 0.0405 + 0.29
    EXPECT_NEAR(cold.states[0].i_pulldown[29], 0.6305, 1e-12);
    EXPECT_NEAR(cold.states[0].vt_opposing, 0.7905, 1e-12);

    model::CellData hot = characterise::at_temperature(grid(), 125.5);
    EXPECT_TRUE(hot.extrapolated);
    // From 100 and 125: -0.251 - 0.29
    EXPECT_NEAR(hot.states[0].i_pullup[29], -0.541, 1e-12);
    EXPECT_NEAR(hot.cg_ff.at("A"), 2.1255, 1e-12);
}

TEST(CharacteriseTemperature, BetweenGridPointsCurrentByCurrent)
{
    // 60 C lies between 25 and 100 with weight 35/75
    std::vector<model::CellData> tables = grid();
    tables[3].states[0].i_pulldown[10] = 0.5;   // 25 C
    tables[0].states[0].i_pulldown[10] = 0.2;   // 100 C
    model::CellData at = characterise::at_temperature(tables, 60);
    EXPECT_FALSE(at.extrapolated);
    EXPECT_NEAR(at.states[0].i_pulldown[10], 0.5 + 35.0 / 75.0 * (0.2 - 0.5), 1e-12);   // 0.36
    EXPECT_NEAR(at.states[0].i_pulldown[10], 0.36, 1e-12);
    EXPECT_NEAR(at.states[0].cd_ff, 1.12, 1e-12);
    EXPECT_NEAR(at.states[0].vdsat_model, 0.43, 1e-12);
}

TEST(CharacteriseTemperature, MismatchedOrSingleTablesFail)
{
    std::vector<model::CellData> tables = grid();
    tables[1].netlist_sha256 = "other";
    EXPECT_THROW(characterise::at_temperature(tables, 60), characterise::CharacteriseError);
    EXPECT_THROW(characterise::at_temperature({table_at(25)}, 60), characterise::CharacteriseError);
    EXPECT_THROW(characterise::at_temperature({table_at(25), table_at(25)}, 60), characterise::CharacteriseError);
    EXPECT_THROW(characterise::at_temperature({}, 25), characterise::CharacteriseError);
}

TEST(CharacteriseTemperature, OutsideMinus40To125IsExtrapolated)
{
    EXPECT_FALSE(characterise::temperature_extrapolated(-40));
    EXPECT_TRUE(characterise::temperature_extrapolated(-40.01));
    EXPECT_FALSE(characterise::temperature_extrapolated(125));
    EXPECT_TRUE(characterise::temperature_extrapolated(125.01));
    EXPECT_TRUE(characterise::temperature_extrapolated(200));
}

// Tables cut at different voltages are blended over the voltages they share
TEST(CharacteriseTemperature, TablesOfDifferentSpansBlendWhereTheyOverlap)
{
    std::vector<model::CellData> tables = {table_at(25), table_at(100)};
    auto& wide = tables[1].states[0];
    wide.v.insert(wide.v.begin(), -2.1);
    wide.i_pulldown.insert(wide.i_pulldown.begin(), -5.0);
    wide.i_pullup.insert(wide.i_pullup.begin(), -5.0);
    auto& narrow = tables[0].states[0];
    narrow.v.pop_back();
    narrow.i_pulldown.pop_back();
    narrow.i_pullup.pop_back();

    // 60 C: weight 35/75 from 25 C (index k) towards 100 C (index k + 1)
    model::CellData at = characterise::at_temperature(tables, 60);
    const auto& state = at.states[0];
    ASSERT_EQ(state.v.size(), 58u);
    EXPECT_NEAR(state.v.front(), -2.0, 1e-9);
    EXPECT_NEAR(state.v.back(), 3.7, 1e-9);
    double expected = table_at(25).states[0].i_pulldown[10] +
                      35.0 / 75.0 * (table_at(100).states[0].i_pulldown[10] - table_at(25).states[0].i_pulldown[10]);
    EXPECT_NEAR(state.i_pulldown[10], expected, 1e-12);

    // Voltages off each other's grid share nothing
    for (double& v : tables[1].states[0].v)
        v += 0.05;
    EXPECT_THROW(characterise::at_temperature(tables, 60), characterise::CharacteriseError);
}
