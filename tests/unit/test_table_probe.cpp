#include "table/probe.hpp"

#include "characterise/characterise.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "table/table.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace zoset;
using namespace zoset::table;
namespace fs = std::filesystem;

namespace {

const char* const netlist_text = ".subckt zs_inv_1 A VGND VNB VPB VPWR Y\n.ends\n";

// The recorded characterisation session of zs_inv_1, given the hash of the stand-in netlist
model::CellData recorded_cell()
{
    auto data = recorded_inverter();
    data.netlist_sha256 = spice::sha256_hex(netlist_text);
    return data;
}

// Small grid with Case 1, Case 4 and the band in it
Grid small_grid()
{
    Grid grid;
    grid.loads_ff = {2, 5, 10};
    grid.charges_fc = {10, 22, 47, 100, 220, 470};
    grid.tau_alpha_ps = {50, 150, 300};
    grid.tau_beta_ps = {50, 150};
    return grid;
}

std::string printed(const ProbeResult& result)
{
    std::ostringstream text;
    print(result, text);
    return text.str();
}

}  // namespace

// A fresh folder per test, holding a project root, device tables and a table
class TableProbe : public ::testing::Test {
protected:
    void SetUp() override
    {
        fs::create_directories(folder / "cells" / "spice");
        fs::copy_file(fs::path(ZOSET_SOURCE_DIR) / "cells" / "cells.json", folder / "cells" / "cells.json");
        std::ofstream(netlist(), std::ios::binary) << netlist_text;

        data = recorded_cell();
        characterise::write_cell_data(characterise::cell_data_path(char_dir(), "tt", 25, "zs_inv_1"), data);
        Build options;
        options.delta = 0.02;
        options.generator = "zoset_tests";
        written = build(data, small_grid(), options);
        write_csv(table_file(), written);
    }

    fs::path netlist() const { return folder / "cells" / "spice" / "zs_inv_1.sp"; }
    fs::path char_dir() const { return folder / "char"; }
    fs::path table_file() const { return folder / "zs_inv_1.seu.csv"; }

    ProbeOptions options(int count = 400, unsigned seed = 1) const
    {
        ProbeOptions probe_options;
        probe_options.table = table_file();
        probe_options.char_dir = char_dir();
        probe_options.root = folder.path();
        probe_options.count = count;
        probe_options.seed = seed;
        return probe_options;
    }

    // The written table with one piece of text replaced
    void edit_table(const std::string& from, const std::string& to)
    {
        std::string text = slurp(table_file());
        auto at = text.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        text.replace(at, from.size(), to);
        std::ofstream(table_file(), std::ios::binary) << text;
    }

    ScratchFolder folder{"zoset_probe"};
    model::CellData data;
    Table written;
};

TEST(ProbeScore, WorstOfUnequalErrorsInBothOrders)
{
    ProbeClass rising, falling;
    rising.judge(0.3, "low");
    rising.judge(0.7, "high");
    falling.judge(0.7, "high");
    falling.judge(0.3, "low");
    for (const auto& scored : {rising, falling}) {
        EXPECT_EQ(scored.judged.count, 2);
        EXPECT_DOUBLE_EQ(scored.judged.worst, 0.7);
        EXPECT_EQ(scored.judged.worst_name, "high");
    }
}

TEST(ProbeScore, EqualErrorsKeepTheFirst)
{
    ProbeClass scored;
    scored.judge(0.5, "first");
    scored.judge(0.5, "second");
    EXPECT_EQ(scored.judged.worst_name, "first");
}

TEST(ProbeScore, EmptyClassHasNoWorst)
{
    ProbeClass scored;
    EXPECT_EQ(scored.judged.count, 0);
    EXPECT_EQ(scored.refused_count(), 0);
    EXPECT_TRUE(std::isnan(scored.judged.worst));

    ProbeResult result;
    result.cell = "zs_inv_1";
    for (const auto& name : probe_classes())
        result.classes[name];
    std::string text = printed(result);
    EXPECT_NE(text.find("case3: 0 drawn, 0 refused by lookup, 0 judged, no worst"), std::string::npos) << text;
}

TEST(ProbeScore, NaNErrorFails)
{
    ProbeClass scored;
    EXPECT_THROW(scored.judge(std::nan(""), "point"), ProbeError);
    EXPECT_EQ(scored.judged.count, 0);
}

TEST(ProbeScore, RefusalsCountedByKind)
{
    ProbeClass scored;
    scored.refuse("the grid cell spans Qcrit (glitch at some corners, none at others), so use `zoset estimate`");
    scored.refuse("the grid cell reaches into the threshold band at 5 fF, 47 fC, tau 50/50 ps (Qcrit 44 fC)");
    scored.refuse("the grid cell reaches into the threshold band at 2 fF, 22 fC, tau 50/50 ps (Qcrit 21 fC)");
    EXPECT_EQ(scored.refused_count(), 3);
    EXPECT_EQ(scored.refused.at("the grid cell reaches into the threshold band"), 2);
    EXPECT_EQ(scored.refused.at("the grid cell spans Qcrit"), 1);
}

TEST(ProbeWidthError, BoundOfCases3And4SwitchesAt40ps)
{
    // 2 ps below 40 ps of model width, 5% above it
    EXPECT_DOUBLE_EQ(probe_error(model::Case::Case3, 41, 39), 1.0);
    EXPECT_DOUBLE_EQ(probe_error(model::Case::Case3, 37, 39), 1.0);
    EXPECT_NEAR(probe_error(model::Case::Case3, 43.05, 41), 1.0, 1e-12);
    EXPECT_GT(probe_error(model::Case::Case3, 43.06, 41), 1.0);
    EXPECT_LT(probe_error(model::Case::Case3, 43.04, 41), 1.0);
    EXPECT_DOUBLE_EQ(probe_error(model::Case::Case4, 1, 0), 0.5);
    EXPECT_DOUBLE_EQ(probe_error(model::Case::Case4, 0, 0), 0.0);
}

TEST(ProbeWidthError, Cases1And2InPercentOfTheModelWidth)
{
    EXPECT_DOUBLE_EQ(probe_error(model::Case::Case1, 106, 100), 6.0);
    EXPECT_DOUBLE_EQ(probe_error(model::Case::Case2, 94, 100), 6.0);
    EXPECT_NEAR(probe_error(model::Case::Case1, 100, 94), 6.383, 1e-3);
}

TEST_F(TableProbe, RefusalKindOfARealLookup)
{
    const Row* band = nullptr;
    for (const auto& row : written.rows)
        if (row.kase == "threshold")
            band = &row;
    ASSERT_NE(band, nullptr);
    auto answer = lookup(written, band->state, band->load_ff, band->q_fc, band->tau_alpha_ps, band->tau_beta_ps);
    ASSERT_FALSE(answer.ok);
    EXPECT_EQ(refusal_kind(answer.reason), "the grid cell reaches into the threshold band") << answer.reason;
}

TEST_F(TableProbe, EveryPointDrawnOnceAndJudgedInItsCase)
{
    auto result = probe(options());
    int drawn = 0;
    for (const auto& name : probe_classes()) {
        const ProbeClass& scored = result.classes.at(name);
        drawn += scored.drawn;
        EXPECT_LE(scored.judged.count + scored.refused_count(), scored.drawn) << name;
    }
    EXPECT_EQ(drawn, 400);
    EXPECT_GT(result.classes.at("case1").judged.count, 0);
    EXPECT_GT(result.classes.at("case4").judged.count, 0);
    EXPECT_GT(result.classes.at("threshold").drawn, 0);
    EXPECT_EQ(result.classes.at("threshold").judged.count, 0);
    EXPECT_EQ(result.mode_per_state.at("A"), "converged");

    std::string text = printed(result);
    EXPECT_EQ(text.rfind("probe: zs_inv_1 at tt, 25 C, seed 1, 400 points", 0), 0u) << text;
}

TEST_F(TableProbe, SameScoreOnOneWorkerAndThree)
{
    auto single = options();
    auto several = options();
    several.workers = 3;
    EXPECT_EQ(printed(probe(single)), printed(probe(several)));
    EXPECT_NE(printed(probe(options(400, 2))), printed(probe(single)));
}

TEST_F(TableProbe, CountJustPastEachLimitFails)
{
    EXPECT_THROW(probe(options(0)), ProbeError);
    EXPECT_THROW(probe(options(1000001)), ProbeError);
    EXPECT_EQ(probe(options(1)).count, 1);
}

TEST_F(TableProbe, MissingTableFails)
{
    fs::remove(table_file());
    EXPECT_THROW(probe(options()), TableError);
}

TEST_F(TableProbe, GarbledTableFails)
{
    edit_table("\nzs_inv_1,A,0,2,10,", "\nzs_inv_1,A,0,2,1x,");
    EXPECT_THROW(probe(options()), TableError);
}

TEST_F(TableProbe, TableWithARowMissingFails)
{
    std::string text = slurp(table_file());
    text.erase(text.rfind('\n', text.size() - 2) + 1);
    std::ofstream(table_file(), std::ios::binary) << text;
    EXPECT_THROW(probe(options()), ProbeError);
}

TEST_F(TableProbe, MissingDeviceTablesFail)
{
    fs::remove_all(char_dir());
    EXPECT_THROW(probe(options()), characterise::CharacteriseError);
}

TEST_F(TableProbe, ChangedNetlistFails)
{
    std::ofstream(netlist(), std::ios::app) << "* changed\n";
    try {
        probe(options());
        FAIL() << "a table of a changed netlist was probed";
    } catch (const characterise::StaleError& error) {
        EXPECT_NE(std::string(error.what()).find(table_file().string() + " is stale"), std::string::npos)
            << error.what();
    }
}

TEST_F(TableProbe, DeviceTablesOfAnotherNetlistFail)
{
    data.netlist_sha256 = std::string(64, 'f');
    fs::path device_table = characterise::cell_data_path(char_dir(), "tt", 25, "zs_inv_1");
    characterise::write_cell_data(device_table, data);
    try {
        probe(options());
        FAIL() << "device tables of another netlist were used";
    } catch (const characterise::StaleError& error) {
        std::string message = error.what();
        EXPECT_NE(message.find(device_table.string() + " is stale"), std::string::npos) << message;
        EXPECT_NE(message.find("netlist ffffffffffff "), std::string::npos) << message;
    }
}

TEST_F(TableProbe, TableAtAnotherSupplyFails)
{
    edit_table("# vdd: 1.8 V\n", "# vdd: 1.81 V\n");
    EXPECT_THROW(probe(options()), ProbeError);
}

TEST_F(TableProbe, ExtrapolatedDeviceTablesFail)
{
    data.extrapolated = true;
    characterise::write_cell_data(characterise::cell_data_path(char_dir(), "tt", 25, "zs_inv_1"), data);
    EXPECT_THROW(probe(options()), ProbeError);
}
