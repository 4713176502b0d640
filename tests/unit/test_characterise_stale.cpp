#include "characterise/characterise.hpp"
#include "cells/netlist.hpp"
#include "playback/playback.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "table/table.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;

void spit(const fs::path& path, const std::string& text)
{
    fs::create_directories(path.parent_path());
    std::ofstream(path, std::ios::binary) << text;
}

std::string short_hash(const std::string& hash) { return hash.substr(0, 12); }

// The message of the StaleError that the call throws, or a test failure
template <class Call>
std::string stale_message(Call call)
{
    try {
        call();
    } catch (const characterise::StaleError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no StaleError";
    return "";
}

// Exit status and merged output of a command
int run(const std::string& command, const fs::path& output, std::string& text)
{
    int status = std::system((command + " > '" + output.string() + "' 2>&1").c_str());
    text = slurp(output);
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace

// A project root with the real zs_inv_1 netlist, its device table from the
// recorded session and an SEU table made from both
class StaleInputs : public ::testing::Test {
protected:
    void SetUp() override
    {
        original = slurp(source / "cells" / "spice" / "zs_inv_1.sp");
        spit(netlist(), original);
        spit(root / "cells" / "cells.json", slurp(source / "cells" / "cells.json"));
        original_hash = characterise::netlist_sha256(netlist());

        auto records = spice::parse_log(slurp(source / "tests" / "cases" / "char_inv_1_tt_025.txt"));
        data = characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR).at(0).data;
        data.netlist_sha256 = original_hash;
        characterise::write_cell_data(device_table(), data);

        table::Grid grid;
        grid.loads_ff = {2, 5};
        grid.charges_fc = {47, 150};
        grid.tau_alpha_ps = {50, 150};
        grid.tau_beta_ps = {50};
        table::Build options;
        options.delta = 0.03;
        options.generator = "zoset_tests";
        table::write_csv(seu_table(), table::build(data, grid, options));
    }

    fs::path netlist() const { return root / "cells" / "spice" / "zs_inv_1.sp"; }
    fs::path char_dir() const { return root / "build" / "char"; }
    fs::path device_table() const { return characterise::cell_data_path(char_dir(), "tt", 25, "zs_inv_1"); }
    fs::path seu_table() const { return root / "seu" / "tt_025C" / "zs_inv_1.seu.csv"; }

    // The focused check of zs_inv_1 against the SEU table, on the committed point list
    playback::FocusedOptions focused_options() const
    {
        playback::FocusedOptions focused;
        focused.root = root.path();
        focused.cell = "zs_inv_1";
        focused.char_dir = char_dir();
        focused.reference_table = seu_table();
        focused.points = source / "tests" / "cases" / "focused_zs_inv_1.csv";
        focused.out_dir = root / "focused";
        focused.header = root / "header.spice";
        return focused;
    }

    // The netlist with the nfet width changed, as a designer would edit it
    void change_netlist()
    {
        std::string text = original;
        auto at = text.find("w=0.65");
        ASSERT_NE(at, std::string::npos);
        text.replace(at, 6, "w=0.42");
        spit(netlist(), text);
    }

    model::CellData read_device_table() const
    {
        return characterise::read_current_cell_data(char_dir(), root.path(), "tt", 25, "zs_inv_1");
    }

    ScratchFolder root{"zoset_stale"};
    std::string original, original_hash;
    model::CellData data;
};

TEST_F(StaleInputs, HashIsTheCharacterisersAndTheCommittedTableIsCurrent)
{
    fs::path committed = source / "cells" / "spice" / "zs_inv_1.sp";
    EXPECT_EQ(characterise::netlist_sha256(committed),
              cells::read_netlist(committed, "zs_inv_1").sha256);
    EXPECT_EQ(characterise::netlist_sha256(committed), spice::sha256_hex(slurp(committed)));

    auto table = table::read_current_csv(source / "lib" / "seu" / "tt_025C" / "zs_inv_1.seu.csv", source);
    EXPECT_EQ(table.header.netlist_sha256, characterise::netlist_sha256(committed));
}

TEST_F(StaleInputs, CurrentFilesPass)
{
    EXPECT_EQ(read_device_table().netlist_sha256, original_hash);
    EXPECT_EQ(table::read_current_csv(seu_table(), root.path()).header.netlist_sha256, original_hash);
}

TEST_F(StaleInputs, StaleDeviceTableFails)
{
    change_netlist();
    std::string current = characterise::netlist_sha256(netlist());
    ASSERT_NE(current, original_hash);

    std::string message = stale_message([&] { read_device_table(); });
    EXPECT_NE(message.find(device_table().string() + " is stale"), std::string::npos) << message;
    EXPECT_NE(message.find("made from netlist " + short_hash(original_hash)), std::string::npos) << message;
    EXPECT_NE(message.find(netlist().string() + " is now " + short_hash(current)), std::string::npos) << message;
    EXPECT_NE(message.find("zoset characterise --corner tt --cells zs_inv_1 --temps 25C"), std::string::npos)
        << message;
}

TEST_F(StaleInputs, StaleSeuTableFailsWithTheCommandThatRenewsIt)
{
    change_netlist();
    std::string current = characterise::netlist_sha256(netlist());

    // A table that another tool wrote gets a command made from its header
    std::string message = stale_message([&] { table::read_current_csv(seu_table(), root.path()); });
    EXPECT_NE(message.find(seu_table().string() + " is stale"), std::string::npos) << message;
    EXPECT_NE(message.find(short_hash(original_hash)), std::string::npos) << message;
    EXPECT_NE(message.find(short_hash(current)), std::string::npos) << message;
    EXPECT_NE(message.find("zoset table --corner tt --temp 25C --cells zs_inv_1)"), std::string::npos) << message;

    // A table that zoset wrote names its own generator
    std::string text = slurp(seu_table());
    const std::string from = "# generator: zoset_tests\n";
    const std::string to = "# generator: zoset table --corner tt --temp 25C --cells zs_inv_1 --grid sample\n";
    ASSERT_EQ(text.find(from), 0u);
    spit(seu_table(), to + text.substr(from.size()));
    message = stale_message([&] { table::read_current_csv(seu_table(), root.path()); });
    EXPECT_NE(message.find("(renew it with zoset table --corner tt --temp 25C --cells zs_inv_1 --grid sample)"),
              std::string::npos)
        << message;
}

TEST_F(StaleInputs, MissingNetlistFails)
{
    fs::remove(netlist());
    std::string message = stale_message([&] { read_device_table(); });
    EXPECT_NE(message.find(device_table().string() + " can't be checked"), std::string::npos) << message;
    EXPECT_NE(message.find(netlist().string() + " not found"), std::string::npos) << message;

    message = stale_message([&] { table::read_current_csv(seu_table(), root.path()); });
    EXPECT_NE(message.find(seu_table().string() + " can't be checked"), std::string::npos) << message;

    // A folder in the netlist's place is no netlist either
    fs::create_directories(netlist());
    message = stale_message([&] { read_device_table(); });
    EXPECT_NE(message.find(netlist().string() + " not found"), std::string::npos) << message;
}

TEST_F(StaleInputs, GarbledStoredHashFails)
{
    for (const std::string& garbled :
         {std::string("xyz"), original_hash.substr(0, 63), original_hash + "0", std::string(64, 'F')}) {
        data.netlist_sha256 = garbled;
        characterise::write_cell_data(device_table(), data);
        std::string message = stale_message([&] { read_device_table(); });
        EXPECT_NE(message.find("'" + garbled + "', which is not a SHA-256"), std::string::npos) << message;
    }
}

TEST_F(StaleInputs, DeviceTableOfAnotherCellFails)
{
    data.cell = "zs_inv_2";
    characterise::write_cell_data(device_table(), data);
    try {
        read_device_table();
        FAIL() << "a device table of zs_inv_2 was read as zs_inv_1";
    } catch (const characterise::CharacteriseError& error) {
        EXPECT_NE(std::string(error.what()).find("holds cell zs_inv_2, not zs_inv_1"), std::string::npos)
            << error.what();
    }
}

TEST_F(StaleInputs, PlaybackRefusesAStaleTableOrDeviceTableBeforeAnyRun)
{
    spice::Runner runner(root / "build", 1);
    std::ostringstream out;

    playback::Options bench;
    bench.root = root.path();
    bench.cells = {"zs_inv_1"};
    bench.char_dir = char_dir();
    bench.table_dir = root / "seu";
    bench.out_dir = root / "playback";
    bench.header = root / "header.spice";
    bench.netlist = netlist();
    bench.delta = 0.03;

    playback::FocusedOptions focused = focused_options();

    // A device table of another netlist, the SEU table current
    data.netlist_sha256 = std::string(64, 'a');
    characterise::write_cell_data(device_table(), data);
    std::string message = stale_message([&] { playback::run_bench(bench, runner, out); });
    EXPECT_NE(message.find(device_table().string() + " is stale"), std::string::npos) << message;
    message = stale_message([&] { playback::run_focused(focused, runner, out); });
    EXPECT_NE(message.find(device_table().string() + " is stale"), std::string::npos) << message;

    // Both stale, the SEU table read first
    change_netlist();
    message = stale_message([&] { playback::run_bench(bench, runner, out); });
    EXPECT_NE(message.find(seu_table().string() + " is stale"), std::string::npos) << message;
    message = stale_message([&] { playback::run_focused(focused, runner, out); });
    EXPECT_NE(message.find(seu_table().string() + " is stale"), std::string::npos) << message;

    EXPECT_FALSE(fs::exists(root / "build" / "run"));
}

// A lock held on the build folder must not read as a focused check that failed
TEST_F(StaleInputs, FocusedPlaybackStopsOnTheLockWithoutAVerdict)
{
    spit(root / "decks" / "strike_playback.sp", slurp(source / "decks" / "strike_playback.sp"));
    spit(root / "header.spice", "* no models, since no run gets past the lock\n");
    spice::Runner holder(root / "build", 1);
    holder.lock_run_folders();

    playback::FocusedOptions focused = focused_options();

    spice::Runner runner(root / "build", 1);
    std::ostringstream out;
    EXPECT_THROW(playback::run_focused(focused, runner, out), spice::LockError);
    EXPECT_EQ(out.str().find("focused playback:"), std::string::npos) << out.str();
}

TEST(StaleCommand, RenewalCommandAtANegativeTemperature)
{
    EXPECT_EQ(characterise::characterise_command("ss", "zs_nand2_1", -40),
              "zoset characterise --corner ss --cells zs_nand2_1 --temps -40C");
    table::Header header;
    header.corner = "ff";
    header.cell = "zs_inv_4";
    header.temp_c = -40;
    header.generator = "hand made";
    EXPECT_EQ(table::table_command(header), "zoset table --corner ff --temp -40C --cells zs_inv_4");
}

// The zoset binary on a build folder whose device table predates a netlist change
TEST_F(StaleInputs, CommandsRefuseTheStaleFilesAndWriteNoTable)
{
    spit(root / "signoff" / "zoset.toml", "[vars]\nqcrit_delta_pct = \"3.0\"\n");
    spit(root / "lib" / "seu" / "modes.csv", "corner,cell,state,mode,reason\n");
    std::string zoset = std::string(ZOSET_BINARY) + " --workers 1 --root '" + root.path().string() + "' --build '" +
                        (root / "build").string() + "'";
    std::string point = " --state A --load 5fF --q 150fC --tau-alpha 150ps --tau-beta 50ps";
    fs::path output = root / "output.txt";
    std::string text;

    // Before the change every command answers
    ASSERT_EQ(run(zoset + " estimate --cell zs_inv_1" + point, output, text), 0) << text;
    EXPECT_NE(text.find("cell zs_inv_1 state A"), std::string::npos) << text;

    change_netlist();
    std::string current = short_hash(characterise::netlist_sha256(netlist()));

    EXPECT_EQ(run(zoset + " estimate --cell zs_inv_1" + point, output, text), 2) << text;
    EXPECT_NE(text.find(device_table().string() + " is stale"), std::string::npos) << text;
    EXPECT_NE(text.find(current), std::string::npos) << text;
    EXPECT_NE(text.find("zoset characterise --corner tt --cells zs_inv_1 --temps 25C"), std::string::npos) << text;
    EXPECT_EQ(text.find("case "), std::string::npos) << text;

    fs::path out_dir = root / "seu_new";
    EXPECT_EQ(run(zoset + " table --corner tt --temp 25C --cells zs_inv_1 --grid sample --out-dir '" +
                      out_dir.string() + "'",
                  output, text),
              2)
        << text;
    EXPECT_NE(text.find(device_table().string() + " is stale"), std::string::npos) << text;
    EXPECT_FALSE(fs::exists(out_dir / "tt_025C" / "zs_inv_1.seu.csv"));

    EXPECT_EQ(run(zoset + " lookup --table '" + seu_table().string() + "'" + point, output, text), 2) << text;
    EXPECT_NE(text.find(seu_table().string() + " is stale"), std::string::npos) << text;
    EXPECT_EQ(text.find("glitch "), std::string::npos) << text;
}
