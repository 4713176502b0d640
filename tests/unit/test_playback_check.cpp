#include "characterise/characterise.hpp"
#include "playback/playback.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "table/table.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <sstream>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

const std::string netlist_text = slurp(fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_inv_1.sp");

}  // namespace

// A project root with the netlist, device tables and an SEU table of zs_inv_1, and signoff's header
class PlaybackCheck : public ::testing::Test {
protected:
    void SetUp() override
    {
        fs::create_directories(folder / "cells" / "spice");
        fs::copy_file(fs::path(ZOSET_SOURCE_DIR) / "cells" / "cells.json", folder / "cells" / "cells.json");
        std::ofstream(folder / "cells" / "spice" / "zs_inv_1.sp") << netlist_text;
        auto records =
            spice::parse_log(slurp(fs::path(ZOSET_SOURCE_DIR) / "tests" / "cases" / "char_inv_1_tt_025.txt"));
        data = characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR).at(0).data;
        data.netlist_sha256 = spice::sha256_hex(netlist_text);
        characterise::write_cell_data(characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_1"), data);

        table::Grid grid;
        grid.loads_ff = {2, 5};
        grid.charges_fc = {22, 100};
        grid.tau_alpha_ps = {50, 150};
        grid.tau_beta_ps = {50, 150};
        table::Build build;
        build.delta = 0.03;
        build.generator = "zoset_tests";
        table::write_csv(table::table_path(folder / "seu", "tt", 25, "zs_inv_1"), table::build(data, grid, build));
        std::ofstream(folder / "header.spice") << "* signoff's header\n";

        options.root = folder.path();
        options.cells = {"zs_inv_1"};
        options.char_dir = folder / "char";
        options.table_dir = folder / "seu";
        options.out_dir = folder / "playback";
        options.header = folder / "header.spice";
        options.netlist = folder / "playback" / "netlists.spice";
        options.delta = 0.03;
        own.netlist = true;
    }

    // The message of check_inputs, which must throw
    std::string refusal() const
    {
        try {
            playback::check_inputs(options, own);
        } catch (const std::exception& error) {
            return error.what();
        }
        ADD_FAILURE() << "check_inputs passed";
        return "";
    }

    ScratchFolder folder{"zoset_playback_check"};
    model::CellData data;
    playback::Options options;
    playback::OwnFiles own;
};

TEST_F(PlaybackCheck, GoodInputsPassAndMakeNothing)
{
    EXPECT_NO_THROW(playback::check_inputs(options, own));
    EXPECT_FALSE(fs::exists(options.out_dir));
}

TEST_F(PlaybackCheck, UnknownCellAndMissingTableAreBothNamed)
{
    options.cells = {"zs_inv_1", "zs_inv_2", "foo"};
    std::string inverter = netlist_text;
    for (auto at = inverter.find("zs_inv_1"); at != std::string::npos; at = inverter.find("zs_inv_1", at))
        inverter.replace(at, 8, "zs_inv_2");
    std::ofstream(folder / "cells" / "spice" / "zs_inv_2.sp") << inverter;
    std::string message = refusal();
    EXPECT_NE(message.find("zs_inv_2: " + (folder / "seu" / "tt_025C" / "zs_inv_2.seu.csv").string() + ": cannot open"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("foo: foo is not described in"), std::string::npos) << message;
    EXPECT_EQ(message.find("zs_inv_1:"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options.out_dir));
}

TEST_F(PlaybackCheck, MissingHeaderFromSignoffIsRefused)
{
    fs::remove(options.header);
    EXPECT_NE(refusal().find("header.spice does not exist"), std::string::npos);

    // The header that zoset writes itself need not exist yet
    own.header = true;
    options.header = options.out_dir / "header.spice";
    EXPECT_NO_THROW(playback::check_inputs(options, own));
}

TEST_F(PlaybackCheck, OutputFolderThatIsAFileIsRefused)
{
    std::ofstream(options.out_dir) << "a file";
    EXPECT_NE(refusal().find("is an existing file"), std::string::npos);
}

TEST_F(PlaybackCheck, OutputThatIsAFolderIsRefused)
{
    fs::create_directories(options.out_dir / "report.md");
    EXPECT_NE(refusal().find("report.md is an existing folder"), std::string::npos);
}

TEST_F(PlaybackCheck, DeviceTablesAtAnotherSupplyAreRefused)
{
    options.vdd = 1.6;
    EXPECT_NE(refusal().find("the device tables are at 1.8 V, the direct runs at 1.6 V"), std::string::npos);
}

TEST_F(PlaybackCheck, TableAtAnotherTemperatureIsRefused)
{
    data.temp_c = 100;
    characterise::write_cell_data(characterise::cell_data_path(folder / "char", "tt", 100, "zs_inv_1"), data);
    fs::create_directories(folder / "seu" / "tt_100C");
    fs::copy_file(table::table_path(folder / "seu", "tt", 25, "zs_inv_1"),
                  table::table_path(folder / "seu", "tt", 100, "zs_inv_1"));
    options.temp_c = 100;
    EXPECT_NE(refusal().find("the table is for tt at 25 C, and the direct runs for tt at 100 C"), std::string::npos);
}

TEST_F(PlaybackCheck, MissingOrGarbledReferenceInverterIsRefused)
{
    // a NAND2 whose own inputs are all there, with zs_inv_1's device table missing
    fs::copy_file(fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_nand2_1.sp",
                  folder / "cells" / "spice" / "zs_nand2_1.sp");
    fs::copy_file(characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_1"), folder / "inverter.json");
    fs::remove(characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_1"));
    options.cells = {"zs_nand2_1"};
    std::string message = refusal();
    EXPECT_NE(message.find("zs_inv_1, the reference of the equivalent sizes:"), std::string::npos) << message;

    // a garbled one
    std::string text = slurp(folder / "inverter.json");
    text.replace(text.find("\"states\""), 8, "\"statez\"");
    std::ofstream(characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_1")) << text;
    message = refusal();
    EXPECT_NE(message.find("zs_inv_1, the reference of the equivalent sizes:"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(options.out_dir));
}

TEST_F(PlaybackCheck, GarbledKeptListIsRefused)
{
    std::ofstream(folder / "kept.csv") << "name,cell,source,load,q,tau_alpha,tau_beta,state\n"
                                        << "one,zs_inv_1,lookup,5,150fC,150ps,50ps,A\n";
    std::ofstream(folder / "pending") << "";
    std::ofstream(folder / "zoset.toml") << "[[spec]]\nname = \"pw_case1_stated\"\nmax = 7.5\n\n"
                                         << "[[spec]]\nname = \"pw_case2_stated\"\nmax = 5.0\n";
    options.kept_points = folder / "kept.csv";
    options.pending = folder / "pending";
    options.config = folder / "zoset.toml";
    EXPECT_NE(refusal().find("'5' has no unit"), std::string::npos);
}

TEST_F(PlaybackCheck, FocusedCheckNamesAMissingPointList)
{
    playback::FocusedOptions focused;
    focused.root = folder.path();
    focused.cell = "zs_inv_1";
    focused.char_dir = folder / "char";
    focused.reference_table = table::table_path(folder / "seu", "tt", 25, "zs_inv_1");
    focused.points = folder / "points.csv";
    focused.header = folder / "focused" / "header.spice";
    playback::OwnFiles writes_header;
    writes_header.header = true;
    try {
        playback::check_inputs(focused, writes_header);
        FAIL() << "check_inputs passed";
    } catch (const std::exception& error) {
        EXPECT_NE(std::string(error.what()).find("cannot read the point list"), std::string::npos) << error.what();
    }
    EXPECT_FALSE(fs::exists(folder / "focused"));
}
