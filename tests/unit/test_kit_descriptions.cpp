// The kit's NAND2 through its description in the table and the playback, from the kit's own netlist
#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "playback/bench.hpp"
#include "playback/playback.hpp"
#include "recorded.hpp"
#include "run_zoset.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "table/table.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <memory>
#include <regex>
#include <string>
#include <vector>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;
const std::string kit_cell = "sky130_fd_sc_hd__nand2_1";

fs::path kit_descriptions() { return source / "tests" / "cases" / "kit_cells.json"; }
fs::path own_descriptions() { return source / "cells" / "cells.json"; }

fs::path kit_netlist()
{
    const char* root = std::getenv("PDK_ROOT");
    return fs::path(root ? root : "") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice";
}

// A description file holding the given kinds
fs::path descriptions_file(const fs::path& path, const std::string& kinds)
{
    std::ofstream(path) << "{\"kinds\": [" << kinds << "]}";
    return path;
}

const std::string kit_file = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";

// The kit's NAND2 as tests/cases/kit_cells.json describes it, with its pull-down and netlist replaceable
std::string kit_nand2(const std::string& pulldown = "X3 & X2", const std::string& netlist = kit_file)
{
    return R"json({"kind": "nand2", "function": "!(A&B)", "inputs": ["A", "B"], "output": "Y", "netlist": ")json" +
           netlist + R"json(", "pulldown": ")json" + pulldown + R"json(", "pullup": "X0 | X1", "cells": {")json" +
           kit_cell + R"json(": 1}})json";
}

std::string kit_inv()
{
    return R"({"kind": "inv", "function": "!A", "inputs": ["A"], "output": "Y", "netlist": ")" + kit_file +
           R"(", "pulldown": "X0", "pullup": "X1", "cells": {"sky130_fd_sc_hd__inv_1": 1}})";
}

// The CellError of describe_cell, which must throw
std::string refusal(const std::vector<fs::path>& files, const std::string& cell)
{
    try {
        cells::describe_cell(source, cell, files);
    } catch (const cells::CellError& error) {
        return error.what();
    }
    ADD_FAILURE() << "describe_cell passed";
    return "";
}

}  // namespace

TEST(DescriptionFiles, EachCellIsFoundInTheFileThatDescribesIt)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
    std::vector<fs::path> files = {own_descriptions(), kit_descriptions()};

    auto own = cells::describe_cell(source, "zs_nand2_1", files);
    EXPECT_EQ(own.netlist, source / "cells" / "spice" / "zs_nand2_1.sp");
    EXPECT_EQ(own.description, own_descriptions());
    EXPECT_TRUE(own.default_description);

    auto kit = cells::describe_cell(source, kit_cell, files);
    EXPECT_EQ(kit.netlist, kit_netlist());
    EXPECT_EQ(kit.description, kit_descriptions());
    EXPECT_FALSE(kit.default_description);
    EXPECT_EQ(kit.drive, 1);
    EXPECT_EQ(kit.inputs, (std::vector<std::string>{"A", "B"}));

    // The same cell from one file alone, in either order of the list
    EXPECT_EQ(cells::describe_cell(source, kit_cell, {kit_descriptions()}).netlist, kit_netlist());
    EXPECT_EQ(cells::describe_cell(source, kit_cell, std::vector<fs::path>{kit_descriptions(), own_descriptions()})
                  .description,
              kit_descriptions());

    // No file given is the default file
    EXPECT_TRUE(cells::describe_cell(source, "zs_nand2_1", std::vector<fs::path>{}).default_description);
}

TEST(DescriptionFiles, MissingGarbledAndDoubleDescriptionsFail)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
    ScratchFolder folder("zoset_description_files");

    // The kit's cell in no file, named with every file searched
    std::string message = refusal({own_descriptions()}, kit_cell);
    EXPECT_NE(message.find(kit_cell + " is not described in " + own_descriptions().string()), std::string::npos)
        << message;
    message = refusal({own_descriptions(), folder / "none.json"}, "zs_nand2_1");
    EXPECT_NE(message.find("none.json"), std::string::npos) << message;

    // A garbled file fails although another file describes the cell
    std::ofstream(folder / "garbled.json") << "{\"kinds\": [";
    message = refusal({kit_descriptions(), folder / "garbled.json"}, kit_cell);
    EXPECT_NE(message.find("garbled.json: garbled cell descriptions"), std::string::npos) << message;

    // Described in two files, or a file given twice
    auto second = descriptions_file(folder / "second.json", kit_nand2());
    message = refusal({kit_descriptions(), second}, kit_cell);
    EXPECT_NE(message.find(kit_cell + " is described in both " + kit_descriptions().string() + " and " +
                           second.string()),
              std::string::npos)
        << message;
    message = refusal({kit_descriptions(), kit_descriptions()}, kit_cell);
    EXPECT_NE(message.find("is given twice"), std::string::npos) << message;

    // A wrong description: the pull-down as a parallel pair disagrees with the kit's netlist
    auto wrong = descriptions_file(folder / "wrong.json", kit_nand2("X3 | X2"));
    message = refusal({wrong}, kit_cell);
    EXPECT_NE(message.find("disagree with the netlist's connections"), std::string::npos) << message;

    // A netlist file that does not hold the cell
    auto elsewhere = descriptions_file(folder / "elsewhere.json", kit_nand2("X3 & X2", (source / "cells" / "spice" /
                                                                                        "zs_nand2_1.sp").string()));
    message = refusal({elsewhere}, kit_cell);
    EXPECT_NE(message.find(kit_cell), std::string::npos) << message;
}

TEST(DescriptionFiles, NetlistFilesNameTheKitFileOnce)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
    ScratchFolder folder("zoset_netlist_files");
    auto kit = descriptions_file(folder / "kit.json", kit_nand2() + ", " + kit_inv());
    auto files = cells::netlist_files(source, {"zs_nand2_1", kit_cell, "sky130_fd_sc_hd__inv_1", "zs_inv_1"},
                                      {own_descriptions(), kit});
    ASSERT_EQ(files.size(), 3u);
    EXPECT_EQ(files[0], fs::absolute(source / "cells" / "spice" / "zs_nand2_1.sp"));
    EXPECT_EQ(files[1], kit_netlist());
    EXPECT_EQ(files[2], fs::absolute(source / "cells" / "spice" / "zs_inv_1.sp"));

    EXPECT_THROW(cells::netlist_files(source, {"zs_nand2_1", kit_cell}, {own_descriptions()}), cells::CellError);
}

// The netlist list that the playback writes outside signoff
TEST(KitPlayback, NetlistListOutsideSignoffNamesTheKitFile)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
    ScratchFolder folder("zoset_kit_netlist_list");
    playback::Options options;
    options.root = source;
    options.cells = {"zs_nand2_1", kit_cell};
    options.descriptions = {own_descriptions(), kit_descriptions()};
    options.netlist = folder / "netlists.spice";
    playback::write_netlist_list(options);

    std::string text = slurp(options.netlist);
    std::regex include_line(R"re(\.include "([^"]+)")re");
    std::vector<std::string> included;
    for (auto it = std::sregex_iterator(text.begin(), text.end(), include_line); it != std::sregex_iterator(); ++it)
        included.push_back((*it)[1]);
    ASSERT_EQ(included.size(), 2u) << text;
    EXPECT_EQ(fs::path(included[0]), fs::absolute(source / "cells" / "spice" / "zs_nand2_1.sp"));
    EXPECT_EQ(fs::path(included[1]), kit_netlist());
    EXPECT_EQ(text.find("cells/spice/" + kit_cell), std::string::npos) << text;

    // The default file alone does not describe the kit's cell, and nothing is written
    fs::remove(options.netlist);
    options.descriptions = {};
    EXPECT_THROW(playback::write_netlist_list(options), cells::CellError);
    EXPECT_FALSE(fs::exists(options.netlist));
}

TEST(KitPlayback, DirectRunsIncludeTheDescriptionsNetlist)
{
    ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
    auto kind = cells::describe_cell(source, kit_cell, {kit_descriptions()});
    auto ports = playback::read_ports(kind.netlist, kit_cell);
    EXPECT_EQ(ports.all, (std::vector<std::string>{"A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(ports.inputs, (std::vector<std::string>{"A", "B"}));
    EXPECT_EQ(ports.output, "Y");
    EXPECT_THROW(playback::read_ports(source / "cells" / "spice" / "zs_nand2_1.sp", kit_cell), std::runtime_error);

    playback::CellRun run;
    run.cell = kit_cell;
    run.netlist = kind.netlist;
    run.ports = ports;
    run.data.vdd = 1.8;
    model::StateData state;
    state.state = "A&B";
    state.output_level = 0;
    state.vt_opposing = 0.65;
    run.data.states = {state};
    run.in_table.assign(1, true);
    run.modes.assign(1, model::Mode::Converged);
    playback::Point point;
    point.q_fc = 150;
    point.load_ff = 5;
    point.tau_alpha_ps = 150;
    point.tau_beta_ps = 50;
    run.points = {point};

    ScratchFolder folder("zoset_kit_deck");
    std::ofstream(folder / "header.spice") << "* header\n.temp 25\n";
    auto deck = playback::build_deck(run, 0, source, folder / "header.spice", folder / "netlists.spice");
    ASSERT_EQ(deck.netlists.size(), 3u);
    EXPECT_EQ(deck.netlists[2], kit_netlist());
    EXPECT_NE(deck.text.find("XDUT A B vgnd vnb vpb vpwr Y " + kit_cell), std::string::npos) << deck.text;

    run.netlist.clear();
    EXPECT_THROW(playback::build_deck(run, 0, source, folder / "header.spice", folder / "netlists.spice"),
                 std::runtime_error);
}

// The kit's NAND2 characterised and tabled once on the sample grid, for the tests below
class KitTable : public ::testing::Test {
protected:
    static void SetUpTestSuite()
    {
        folder = std::make_unique<ScratchFolder>("zoset_kit_table");
        characterised = run_zoset(*folder, "characterise --corner tt --temps 25C --cells " + kit_cell +
                                               " --descriptions '" + kit_descriptions().string() + "'");
        tabled = run_zoset(*folder, "table --corner tt --temp 25C --grid sample --cells " + kit_cell +
                                        " --descriptions '" + kit_descriptions().string() + "' --out-dir '" +
                                        (*folder / "seu").string() + "'");

        // zs_inv_1, the reference of the equivalent sizes, from the recorded session
        auto inverter = recorded_inverter();
        inverter.netlist_sha256 = spice::sha256_hex(slurp(source / "cells" / "spice" / "zs_inv_1.sp"));
        characterise::write_cell_data(characterise::cell_data_path(*folder / "build" / "char", "tt", 25, "zs_inv_1"),
                                      inverter);
    }

    static void TearDownTestSuite() { folder.reset(); }

    void SetUp() override
    {
        ASSERT_NE(std::getenv("PDK_ROOT"), nullptr);
        ASSERT_EQ(characterised.status, 0) << characterised.output;
        ASSERT_EQ(tabled.status, 0) << tabled.output;
    }

    static fs::path char_dir() { return *folder / "build" / "char"; }
    static fs::path table_dir() { return *folder / "seu"; }
    static fs::path table_file() { return table::table_path(table_dir(), "tt", 25, kit_cell); }

    static playback::Options playback_options(const std::vector<fs::path>& descriptions)
    {
        playback::Options options;
        options.root = source;
        options.cells = {kit_cell};
        options.descriptions = descriptions;
        options.char_dir = char_dir();
        options.table_dir = table_dir();
        options.out_dir = *folder / "playback";
        options.header = *folder / "playback" / "header.spice";
        options.netlist = *folder / "playback" / "netlists.spice";
        options.delta = 0.04;
        return options;
    }

    // The message of playback's check_inputs, which must throw
    static std::string playback_refusal(const std::vector<fs::path>& descriptions)
    {
        playback::OwnFiles own{true, true};
        try {
            playback::check_inputs(playback_options(descriptions), own);
        } catch (const std::exception& error) {
            return error.what();
        }
        ADD_FAILURE() << "check_inputs passed";
        return "";
    }

    static std::unique_ptr<ScratchFolder> folder;
    static Outcome characterised, tabled;
};

std::unique_ptr<ScratchFolder> KitTable::folder;
Outcome KitTable::characterised;
Outcome KitTable::tabled;

TEST_F(KitTable, TableIsMadeFromTheKitsNetlist)
{
    auto kind = cells::describe_cell(source, kit_cell, {kit_descriptions()});
    auto table = table::read_current_csv(table_file(), kind);
    EXPECT_EQ(table.header.cell, kit_cell);
    EXPECT_EQ(table.header.netlist_sha256, spice::sha256_hex(slurp(kit_netlist())));
    EXPECT_EQ(table.header.mode_per_state.size(), 4u);
    EXPECT_NE(table.header.generator.find("--descriptions"), std::string::npos) << table.header.generator;

    // The device table renews through its description's file, named in the message
    ScratchFolder empty("zoset_kit_no_char");
    try {
        characterise::read_current_cell_data(empty.path(), kind, "tt", 25);
        ADD_FAILURE() << "a missing device table was read";
    } catch (const characterise::CharacteriseError& error) {
        EXPECT_NE(std::string(error.what()).find("--descriptions " + kit_descriptions().string()), std::string::npos)
            << error.what();
    }

    // The kit's table read as another cell's is refused
    auto own = cells::describe_cell(source, "zs_nand2_1");
    EXPECT_THROW(table::read_current_csv(table_file(), own), table::TableError);

    // The table and the device table carry the description's drive, which sets the band's
    // floor, and a description of another drive refuses both
    EXPECT_EQ(table.header.drive, kind.drive);
    EXPECT_EQ(characterise::read_current_cell_data(char_dir(), kind, "tt", 25).drive, kind.drive);
    auto other_drive = kind;
    other_drive.drive = kind.drive + 1;
    try {
        table::read_current_csv(table_file(), other_drive);
        ADD_FAILURE() << "a table of another drive was read";
    } catch (const table::TableError& error) {
        EXPECT_NE(std::string(error.what()).find("is a table of drive " + std::to_string(kind.drive) +
                                                 " where the description of " + kit_cell + " gives " +
                                                 std::to_string(other_drive.drive)),
                  std::string::npos)
            << error.what();
    }
    EXPECT_THROW(characterise::read_current_cell_data(char_dir(), other_drive, "tt", 25),
                 characterise::CharacteriseError);
}

TEST_F(KitTable, TableAgainstAnEditedCopyOfTheNetlistIsStale)
{
    ScratchFolder copy("zoset_kit_stale");
    std::string text = slurp(kit_netlist());
    auto at = text.find("X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u");
    ASSERT_NE(at, std::string::npos);
    text.replace(text.find("w=650000u", at), 9, "w=700000u");
    std::ofstream(copy / "kit.spice") << text;
    auto edited = descriptions_file(copy / "kit.json", kit_nand2("X3 & X2", (copy / "kit.spice").string()));
    auto kind = cells::describe_cell(source, kit_cell, {edited});
    EXPECT_THROW(table::read_current_csv(table_file(), kind), characterise::StaleError);
    EXPECT_THROW(characterise::read_current_cell_data(char_dir(), kind, "tt", 25), characterise::StaleError);
}

TEST_F(KitTable, TableWithoutOrWithAWrongDescriptionFails)
{
    ScratchFolder other("zoset_kit_table_refused");
    auto wrong = descriptions_file(other / "wrong.json", kit_nand2("X3 | X2"));
    std::ofstream(other / "garbled.json") << "{\"kinds\": [{\"kind\": ";
    struct Case {
        std::string option, expected;
    };
    for (const auto& [option, expected] : std::vector<Case>{
             {"", kit_cell + " is not described in"},
             {" --descriptions '" + wrong.string() + "'", "disagree with the netlist's connections"},
             {" --descriptions '" + (other / "garbled.json").string() + "'", "garbled cell descriptions"},
             {" --descriptions '" + (other / "none.json").string() + "'", "none.json"}}) {
        auto outcome = run_zoset(other, "table --corner tt --temp 25C --grid sample --cells " + kit_cell +
                                            " --out-dir '" + (other / "seu").string() + "'" + option);
        EXPECT_EQ(outcome.status, 2) << option << "\n" << outcome.output;
        EXPECT_NE(outcome.output.find(expected), std::string::npos) << option << "\n" << outcome.output;
    }
    EXPECT_FALSE(fs::exists(other / "seu"));
}

TEST_F(KitTable, PlaybackChecksTheKitCellThroughItsDescription)
{
    playback::OwnFiles own{true, true};
    EXPECT_NO_THROW(playback::check_inputs(playback_options({kit_descriptions()}), own));
    EXPECT_FALSE(fs::exists(*folder / "playback"));

    std::string message = playback_refusal({});
    EXPECT_NE(message.find(kit_cell + ": " + kit_cell + " is not described in"), std::string::npos) << message;

    ScratchFolder other("zoset_kit_playback_refused");
    message = playback_refusal({descriptions_file(other / "wrong.json", kit_nand2("X2 & X3 & X0"))});
    EXPECT_NE(message.find(kit_cell + ": "), std::string::npos) << message;
    message = playback_refusal({other / "none.json"});
    EXPECT_NE(message.find("none.json"), std::string::npos) << message;

    // The focused check reads its cell the same way
    std::ofstream(other / "points.csv") << "state,load,q,tau_alpha,tau_beta\nA&B,5fF,150fC,150ps,50ps\n";
    playback::FocusedOptions focused;
    focused.root = source;
    focused.cell = kit_cell;
    focused.descriptions = {kit_descriptions()};
    focused.char_dir = char_dir();
    focused.reference_table = table_file();
    focused.points = other / "points.csv";
    focused.header = other / "header.spice";
    EXPECT_NO_THROW(playback::check_inputs(focused, own));
    focused.descriptions = {};
    EXPECT_THROW(playback::check_inputs(focused, own), cells::CellError);
}

// The option on the command line: without it the kit's cell is unknown, with it the check
// reaches the cell's own files (here a table folder that holds none) and runs nothing
TEST_F(KitTable, PlaybackOptionReachesTheCheck)
{
    ScratchFolder other("zoset_kit_playback_option");
    std::string common = "playback --cells " + kit_cell + " --kept '' --tables '" + (other / "seu").string() +
                         "' --out-dir '" + (other / "playback").string() + "'";
    auto without = run_zoset(other, common);
    EXPECT_EQ(without.status, 2) << without.output;
    EXPECT_NE(without.output.find(kit_cell + " is not described in"), std::string::npos) << without.output;

    auto with = run_zoset(other, common + " --descriptions '" + kit_descriptions().string() + "'");
    EXPECT_EQ(with.status, 2) << with.output;
    EXPECT_EQ(with.output.find("is not described in"), std::string::npos) << with.output;
    EXPECT_NE(with.output.find(kit_cell + ".seu.csv"), std::string::npos) << with.output;
    EXPECT_FALSE(fs::exists(other / "playback"));
}
