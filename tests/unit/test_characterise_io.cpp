#include "characterise/characterise.hpp"
#include "scratch.hpp"
#include "uniform_curves.hpp"
#include "table/table.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

model::CellData sample()
{
    model::CellData data;
    data.cell = "zs_inv_1";
    data.corner = "tt";
    data.process = "tt";
    data.vdd = 1.8;
    data.temp_c = 25;
    data.netlist_sha256 = "2be345edcb0fcbb427f4482c55aba292abe7e56af052c12d0f75f72088ae8e30";
    data.drive = 2;
    data.cg_ff["A"] = 2.14249;
    for (int level = 1; level >= 0; --level) {
        model::StateData state;
        state.state = "A=" + std::to_string(level);
        state.output_level = 1 - level;
        for (int k = 0; k < 59; ++k) {
            state.v.push_back(-2.0 + 0.1 * k);
            state.i_pulldown.push_back(0.01 * k * level + 1e-9);
            state.i_pullup.push_back(-0.02 * k * (1 - level) - 3e-10);
        }
        state.cd_ff = 1.08 + 0.05 * level;
        state.vt_opposing = 0.74 + 0.02 * level;
        state.vdsat_model = 0.39 + 0.34 * level;
        state.width_rule_size = 1;
        zoset::test::uniform_curves(state.cd_ff, 4.0, state.charge_u, state.charge_falling, state.charge_returning);
        for (std::size_t k = 1; k < state.charge_u.size(); ++k)
            state.charge_returning[k] += 0.02 * state.charge_u[k] * state.charge_u[k];
        data.states.push_back(state);
    }
    return data;
}

class CharacteriseIo : public ::testing::Test {
protected:
    // The sample file with one text substitution
    fs::path edited(const std::string& from, const std::string& to)
    {
        fs::path path = dir / "edited.json";
        characterise::write_cell_data(path, sample());
        std::ifstream in(path);
        std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        text.replace(at, from.size(), to);
        std::ofstream(path) << text;
        return path;
    }

    ScratchFolder dir{"zoset_char_io"};
};

}  // namespace

TEST_F(CharacteriseIo, RoundTripKeepsEveryValue)
{
    model::CellData data = sample();
    fs::path path = dir / "tt_025C" / "zs_inv_1.json";
    characterise::write_cell_data(path, data);
    model::CellData back = characterise::read_cell_data(path);

    EXPECT_EQ(back.cell, data.cell);
    EXPECT_EQ(back.corner, data.corner);
    EXPECT_EQ(back.process, data.process);
    EXPECT_EQ(back.vdd, data.vdd);
    EXPECT_EQ(back.temp_c, data.temp_c);
    EXPECT_EQ(back.extrapolated, data.extrapolated);
    EXPECT_EQ(back.netlist_sha256, data.netlist_sha256);
    EXPECT_EQ(back.drive, data.drive);
    EXPECT_EQ(back.cg_ff, data.cg_ff);
    ASSERT_EQ(back.states.size(), data.states.size());
    for (std::size_t s = 0; s < data.states.size(); ++s) {
        EXPECT_EQ(back.states[s].state, data.states[s].state);
        EXPECT_EQ(back.states[s].output_level, data.states[s].output_level);
        EXPECT_EQ(back.states[s].v, data.states[s].v);
        EXPECT_EQ(back.states[s].i_pulldown, data.states[s].i_pulldown);
        EXPECT_EQ(back.states[s].i_pullup, data.states[s].i_pullup);
        EXPECT_EQ(back.states[s].cd_ff, data.states[s].cd_ff);
        EXPECT_EQ(back.states[s].vt_opposing, data.states[s].vt_opposing);
        EXPECT_EQ(back.states[s].vdsat_model, data.states[s].vdsat_model);
        EXPECT_EQ(back.states[s].width_rule_size, data.states[s].width_rule_size);
        EXPECT_EQ(back.states[s].charge_u, data.states[s].charge_u);
        EXPECT_EQ(back.states[s].charge_falling, data.states[s].charge_falling);
        EXPECT_EQ(back.states[s].charge_returning, data.states[s].charge_returning);
    }
}

// A missing, short, uneven or falling charge curve and a missing charge unit fail
TEST_F(CharacteriseIo, MissingOrGarbledChargeCurveFails)
{
    auto written = [&](const model::CellData& data) {
        fs::path path = dir / "curves.json";
        characterise::write_cell_data(path, data);
        return path;
    };
    EXPECT_NO_THROW(characterise::read_cell_data(written(sample())));
    EXPECT_THROW(characterise::read_cell_data(edited("\"charge_returning\"", "\"charge_back\"")),
                 characterise::CharacteriseError);
    EXPECT_THROW(characterise::read_cell_data(edited("\"charge\": \"fC\",", "")), characterise::CharacteriseError);
    EXPECT_THROW(characterise::read_cell_data(edited("\"charge_falling\": [", "\"charge_falling\": [0,")),
                 characterise::CharacteriseError);

    model::CellData short_curve = sample();
    for (auto& state : short_curve.states)
        for (auto* column : {&state.charge_u, &state.charge_falling, &state.charge_returning})
            column->resize(38);   // ends at 3.7 V, before the tables' 3.8 V
    EXPECT_THROW(characterise::read_cell_data(written(short_curve)), characterise::CharacteriseError);

    model::CellData uneven = sample();
    uneven.states[0].charge_u[5] = 0.55;
    EXPECT_THROW(characterise::read_cell_data(written(uneven)), characterise::CharacteriseError);

    model::CellData falling = sample();
    falling.states[1].charge_falling[20] = falling.states[1].charge_falling[19] - 0.01;
    EXPECT_THROW(characterise::read_cell_data(written(falling)), characterise::CharacteriseError);

    model::CellData off_rail = sample();
    for (double& q : off_rail.states[0].charge_returning)
        q += 0.1;
    EXPECT_THROW(characterise::read_cell_data(written(off_rail)), characterise::CharacteriseError);
}

TEST_F(CharacteriseIo, MissingFileFails)
{
    EXPECT_THROW(characterise::read_cell_data(dir / "absent.json"), characterise::CharacteriseError);
}

TEST_F(CharacteriseIo, MissingTableNamesTheCommandThatWritesIt)
{
    fs::path path = characterise::cell_data_path(dir.path(), "tt", 25, "zs_inv_1");
    try {
        characterise::read_cell_data(path);
        FAIL() << "a missing device table was read";
    } catch (const characterise::CharacteriseError& error) {
        EXPECT_EQ(std::string(error.what()), "no device table for zs_inv_1 at tt 25C (" + path.string() +
                                                 "); run zoset characterise --corner tt --cells zs_inv_1 --temps 25C");
    }
    try {
        characterise::read_cell_data(characterise::cell_data_path(dir.path(), "ss", -40, "zs_inv_2"));
        FAIL() << "a missing device table was read";
    } catch (const characterise::CharacteriseError& error) {
        EXPECT_NE(std::string(error.what()).find("--corner ss --cells zs_inv_2 --temps -40C"), std::string::npos)
            << error.what();
    }
}

TEST_F(CharacteriseIo, GarbledFileFails)
{
    fs::path path = dir / "garbled.json";
    std::ofstream(path) << "{\"cell\": \"zs_inv_1\", \"states\": [";
    EXPECT_THROW(characterise::read_cell_data(path), characterise::CharacteriseError);
}

TEST_F(CharacteriseIo, MissingKeyFails)
{
    EXPECT_THROW(characterise::read_cell_data(edited("\"vt_opposing\"", "\"vt\"")), characterise::CharacteriseError);
    EXPECT_THROW(characterise::read_cell_data(edited("\"netlist_sha256\"", "\"netlist\"")),
                 characterise::CharacteriseError);
    EXPECT_THROW(characterise::read_cell_data(edited("\"drive\"", "\"drives\"")), characterise::CharacteriseError);
}

TEST_F(CharacteriseIo, GarbledDriveFails)
{
    for (const char* drive : {"\"drive\": 0", "\"drive\": -2", "\"drive\": 2.5", "\"drive\": \"2\"",
                              "\"drive\": 1001", "\"drive\": null"})
        EXPECT_THROW(characterise::read_cell_data(edited("\"drive\": 2", drive)), characterise::CharacteriseError)
            << drive;
    EXPECT_EQ(characterise::read_cell_data(edited("\"drive\": 2", "\"drive\": 1000")).drive, 1000);
}

TEST_F(CharacteriseIo, WrongUnitFails)
{
    EXPECT_THROW(characterise::read_cell_data(edited("\"current\": \"mA\"", "\"current\": \"uA\"")),
                 characterise::CharacteriseError);
    EXPECT_THROW(characterise::read_cell_data(edited("\"capacitance\": \"fF\",", "")),
                 characterise::CharacteriseError);
}

TEST_F(CharacteriseIo, WrongLengthArrayFails)
{
    EXPECT_THROW(characterise::read_cell_data(edited("\"i_pullup\": [", "\"i_pullup\": [0.5,")),
                 characterise::CharacteriseError);
}

// Tables longer than the least span are read as they are; short, shifted,
// uneven or differing voltages fail
TEST_F(CharacteriseIo, TableVoltagesMustSpanTheRailsOnTheGrid)
{
    auto written = [&](const model::CellData& data) {
        fs::path path = dir / "voltages.json";
        characterise::write_cell_data(path, data);
        return path;
    };

    model::CellData longer = sample();
    for (auto& state : longer.states) {
        state.v.push_back(3.9);
        state.i_pulldown.push_back(1);
        state.i_pullup.push_back(1);
        state.v.insert(state.v.begin(), -2.1);
        state.i_pulldown.insert(state.i_pulldown.begin(), -1);
        state.i_pullup.insert(state.i_pullup.begin(), -1);
    }
    EXPECT_EQ(characterise::read_cell_data(written(longer)).states[0].v.size(), 61u);

    model::CellData short_top = sample();
    for (auto& state : short_top.states) {
        state.v.pop_back();
        state.i_pulldown.pop_back();
        state.i_pullup.pop_back();
    }
    EXPECT_THROW(characterise::read_cell_data(written(short_top)), characterise::CharacteriseError);

    model::CellData short_bottom = sample();
    for (auto& state : short_bottom.states) {
        state.v.erase(state.v.begin());
        state.i_pulldown.erase(state.i_pulldown.begin());
        state.i_pullup.erase(state.i_pullup.begin());
    }
    EXPECT_THROW(characterise::read_cell_data(written(short_bottom)), characterise::CharacteriseError);

    model::CellData shifted = sample();
    for (auto& state : shifted.states)
        for (double& v : state.v)
            v += 0.05;
    EXPECT_THROW(characterise::read_cell_data(written(shifted)), characterise::CharacteriseError);

    model::CellData uneven = sample();
    for (auto& state : uneven.states)
        state.v[30] = state.v[31];
    EXPECT_THROW(characterise::read_cell_data(written(uneven)), characterise::CharacteriseError);

    model::CellData differing = longer;
    differing.states[1] = sample().states[1];
    EXPECT_THROW(characterise::read_cell_data(written(differing)), characterise::CharacteriseError);
}

TEST(CharacteriseIoPath, FolderPerCornerAndTemperature)
{
    EXPECT_EQ(characterise::cell_data_path("build/char", "tt", 25, "zs_inv_1"),
              fs::path("build/char/tt_025C/zs_inv_1.json"));
    EXPECT_EQ(characterise::cell_data_path("build/char", "ss", -40, "zs_inv_2"),
              fs::path("build/char/ss_n40C/zs_inv_2.json"));
    EXPECT_EQ(characterise::cell_data_path("build/char", "ff", 125, "zs_inv_8"),
              fs::path("build/char/ff_125C/zs_inv_8.json"));
    EXPECT_THROW(characterise::cell_data_path("build/char", "tt", 60.5, "zs_inv_1"), characterise::CharacteriseError);
}

TEST(CharacteriseIoPath, DeviceTablesAndSeuTablesShareTheFolderName)
{
    for (double temp : {25.0, -40.0, 125.0, 0.0})
        EXPECT_EQ(characterise::cell_data_path("build/char", "ss", temp, "zs_inv_1").parent_path().filename(),
                  table::table_path("build/seu", "ss", temp, "zs_inv_1").parent_path().filename())
            << temp;
}
