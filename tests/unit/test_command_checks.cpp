// The zoset binary refusing bad inputs before any ngspice run or write
#include "characterise/characterise.hpp"
#include "run_zoset.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;


using Names = std::vector<std::string>;

// The device table of zs_inv_1 from the recorded session, made from the committed netlist
void write_device_table(const ScratchFolder& folder)
{
    auto records = spice::parse_log(slurp(source / "tests" / "cases" / "char_inv_1_tt_025.txt"));
    auto data = characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR).at(0).data;
    data.netlist_sha256 = spice::sha256_hex(slurp(source / "cells" / "spice" / "zs_inv_1.sp"));
    characterise::write_cell_data(characterise::cell_data_path(folder / "build" / "char", "tt", 25, "zs_inv_1"), data);
}

const Names device_table_only = {"build", "build/char", "build/char/tt_025C", "build/char/tt_025C/zs_inv_1.json"};

}  // namespace

TEST(CommandChecks, TableWithAKnownAndAnUnknownCellWritesNothing)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    auto outcome = run_zoset(folder, "table --cells zs_inv_1,foo --out-dir '" + (folder / "seu").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("foo: foo is not described in"), std::string::npos)
        << outcome.output;
    EXPECT_EQ(entries(folder.path()), device_table_only);
}

TEST(CommandChecks, TableWithAMissingDeviceTableWritesNothing)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    auto outcome = run_zoset(folder, "table --cells zs_inv_1,zs_inv_2 --out-dir '" + (folder / "seu").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("zs_inv_2: no device table for zs_inv_2"), std::string::npos) << outcome.output;
    EXPECT_EQ(entries(folder.path()), device_table_only);
}

TEST(CommandChecks, TableWithAGarbledModesListWritesNothing)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    std::ofstream(folder / "modes.csv") << "corner,cell,state,mode,reason\ntt;zs_inv_1;A;node;misses\n";
    auto outcome = run_zoset(folder, "table --cells zs_inv_1 --modes '" + (folder / "modes.csv").string() +
                                         "' --out-dir '" + (folder / "seu").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("garbled line 'tt;zs_inv_1;A;node;misses'"), std::string::npos)
        << outcome.output;
    Names expected = device_table_only;
    expected.insert(expected.begin() + 4, "modes.csv");
    EXPECT_EQ(entries(folder.path()), expected);
}

// Refused before the first ngspice run, which would make build/run
TEST(CommandChecks, LibertyIntoAnExistingFolderIsRefusedBeforeAnyRun)
{
    ScratchFolder folder{"zoset_command"};
    fs::create_directory(folder / "out_lib");
    auto outcome = run_zoset(folder, "liberty --cells zs_inv_1 --out '" + (folder / "out_lib").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("out_lib is an existing folder"), std::string::npos) << outcome.output;
    EXPECT_EQ(entries(folder.path()), (Names{"out_lib"}));
}

TEST(CommandChecks, LibertyWithAnUnknownCellIsRefusedBeforeAnyRun)
{
    ScratchFolder folder{"zoset_command"};
    auto outcome =
        run_zoset(folder, "liberty --cells zs_inv_1,zs_inv_3 --out '" + (folder / "lib" / "x.lib").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("zs_inv_3: zs_inv_3 is not described in"), std::string::npos) << outcome.output;
    EXPECT_TRUE(entries(folder.path()).empty());
}

TEST(CommandChecks, VerilogFromAMissingLibertyWritesNothing)
{
    ScratchFolder folder{"zoset_command"};
    auto outcome = run_zoset(folder, "verilog --cells zs_inv_1 --liberty '" + (folder / "missing.lib").string() +
                                         "' --out-dir '" + (folder / "verilog").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("cannot read " + (folder / "missing.lib").string()), std::string::npos)
        << outcome.output;
    EXPECT_TRUE(entries(folder.path()).empty());
}

TEST(CommandChecks, VerilogOfAnUnknownCellWritesNothing)
{
    ScratchFolder folder{"zoset_command"};
    auto outcome = run_zoset(folder, "verilog --cells zs_inv_1,zs_inv_3 --out-dir '" + (folder / "verilog").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("zs_inv_3: zs_inv_3 is not described in"), std::string::npos) << outcome.output;
    EXPECT_TRUE(entries(folder.path()).empty());
}

TEST(CommandChecks, CharacteriseWithAnUnknownCellIsRefusedBeforeAnyRun)
{
    ScratchFolder folder{"zoset_command"};
    auto outcome = run_zoset(folder, "characterise --cells zs_inv_1,zs_nand9_1 --temps 25C");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("zs_nand9_1: zs_nand9_1 is not described in"), std::string::npos)
        << outcome.output;
    EXPECT_TRUE(entries(folder.path()).empty());
}

TEST(CommandChecks, CharacteriseWithAGarbledTemperatureIsRefused)
{
    ScratchFolder folder{"zoset_command"};
    auto outcome = run_zoset(folder, "characterise --cells zs_inv_1 --temps 25C,40");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("'40' has no unit"), std::string::npos) << outcome.output;
    EXPECT_TRUE(entries(folder.path()).empty());
}

TEST(CommandChecks, PlaybackWithABadCellWritesNoHeader)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    auto outcome = run_zoset(folder, "playback --cells zs_inv_1,foo --tables '" + (folder / "seu").string() +
                                         "' --out-dir '" + (folder / "playback").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("foo: foo is not described in"), std::string::npos)
        << outcome.output;
    EXPECT_EQ(entries(folder.path()), device_table_only);
}

TEST(CommandChecks, PlaybackWithAMissingTableWritesNoHeader)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    auto outcome = run_zoset(folder, "playback --cells zs_inv_1 --tables '" + (folder / "seu").string() +
                                         "' --out-dir '" + (folder / "playback").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("zs_inv_1: " + (folder / "seu" / "tt_025C" / "zs_inv_1.seu.csv").string() +
                                  ": cannot open"),
              std::string::npos)
        << outcome.output;
    EXPECT_EQ(entries(folder.path()), device_table_only);
}

TEST(CommandChecks, FocusedPlaybackWithAMissingReferenceWritesNoHeader)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    fs::path points = source / "tests" / "cases" / "focused_zs_inv_1.csv";
    auto outcome = run_zoset(folder, "playback --cells zs_inv_1 --focused '" + points.string() + "' --reference '" +
                                         (folder / "missing.seu.csv").string() + "' --out-dir '" +
                                         (folder / "focused").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("missing.seu.csv: cannot open"), std::string::npos) << outcome.output;
    EXPECT_EQ(entries(folder.path()), device_table_only);
}

TEST(CommandChecks, PlaybackWithAMissingFullPlaybackListWritesNoHeader)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    fs::path list = folder / "absent.toml";
    auto outcome = run_zoset(folder, "playback --cells zs_inv_1 --full-playback '" + list.string() + "' --tables '" +
                                         (folder / "seu").string() + "' --out-dir '" +
                                         (folder / "playback").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("cannot read " + list.string()), std::string::npos) << outcome.output;
    EXPECT_EQ(entries(folder.path()), device_table_only);
}

TEST(CommandChecks, PlaybackWithAGarbledFullPlaybackListWritesNoHeader)
{
    ScratchFolder folder{"zoset_command"};
    write_device_table(folder);
    fs::path list = folder / "full.toml";
    std::ofstream(list) << "[[bench]]\nname = \"seu_playback_full\"\ncommand = \"zoset playback --cells "
                           "zs_inv_1\"\ncell = [zs_inv_1]\n";
    auto outcome = run_zoset(folder, "playback --cells zs_inv_1 --full-playback '" + list.string() + "' --tables '" +
                                         (folder / "seu").string() + "' --out-dir '" +
                                         (folder / "playback").string() + "'");
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_NE(outcome.output.find("'zs_inv_1' is not a cell name"), std::string::npos) << outcome.output;
    Names expected = device_table_only;
    expected.push_back("full.toml");
    std::sort(expected.begin(), expected.end());
    EXPECT_EQ(entries(folder.path()), expected);
}
