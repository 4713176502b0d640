#include "table/batch.hpp"

#include "characterise/characterise.hpp"
#include "model/grid.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <utility>

using namespace zoset;
using namespace zoset::table;
namespace fs = std::filesystem;

namespace {

// zs_inv_1's netlist under the given cell's name
std::string netlist_text(const std::string& cell)
{
    std::string text = slurp(fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_inv_1.sp");
    for (auto at = text.find("zs_inv_1"); at != std::string::npos; at = text.find("zs_inv_1", at + cell.size()))
        text.replace(at, 8, cell);
    return text;
}

// The recorded session of zs_inv_1, renamed to the given cell of the given drive
model::CellData recorded_cell(const std::string& cell, int drive)
{
    auto data = recorded_inverter();
    data.cell = cell;
    data.drive = drive;
    data.netlist_sha256 = spice::sha256_hex(netlist_text(cell));
    return data;
}

Grid small_grid()
{
    Grid grid;
    grid.loads_ff = {2, 5};
    grid.charges_fc = {22, 100, 470};
    grid.tau_alpha_ps = {50, 150};
    grid.tau_beta_ps = {50, 150};
    return grid;
}

}  // namespace

// A project root with two cells, their device tables, the list of served states and a configuration
class TableBatch : public ::testing::Test {
protected:
    void SetUp() override
    {
        fs::create_directories(folder / "cells" / "spice");
        fs::copy_file(fs::path(ZOSET_SOURCE_DIR) / "cells" / "cells.json", folder / "cells" / "cells.json");
        for (auto [cell, drive] : {std::pair<std::string, int>{"zs_inv_1", 1}, {"zs_inv_2", 2}}) {
            std::ofstream(folder / "cells" / "spice" / (cell + ".sp")) << netlist_text(cell);
            characterise::write_cell_data(characterise::cell_data_path(folder / "char", "tt", 25, cell),
                                          recorded_cell(cell, drive));
        }
        std::ofstream(folder / "modes.csv") << "# served states\ncorner,cell,state,mode,reason\n";
        std::ofstream(folder / "zoset.toml") << "[vars]\nqcrit_delta_pct = \"3.0\"\n";
    }

    Request request(std::vector<std::string> cells) const
    {
        Request made;
        made.root = folder.path();
        made.char_dir = folder / "char";
        made.out_dir = out_dir();
        made.modes = folder / "modes.csv";
        made.config = folder / "zoset.toml";
        made.cells = std::move(cells);
        made.generator = "zoset_tests";
        return made;
    }

    fs::path out_dir() const { return folder / "seu"; }

    // The message of check_inputs, which must throw
    std::string refusal(const Request& made) const
    {
        try {
            check_inputs(made);
        } catch (const TableError& error) {
            return error.what();
        }
        ADD_FAILURE() << "check_inputs passed";
        return "";
    }

    ScratchFolder folder{"zoset_batch"};
};

TEST_F(TableBatch, KnownAndUnknownCellWriteNothing)
{
    std::string message = refusal(request({"zs_inv_1", "foo"}));
    EXPECT_NE(message.find("foo: foo is not described in"), std::string::npos) << message;
    EXPECT_EQ(message.find("zs_inv_1:"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(out_dir()));
}

TEST_F(TableBatch, MissingDeviceTableWritesNothing)
{
    fs::remove(characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_2"));
    std::string message = refusal(request({"zs_inv_1", "zs_inv_2"}));
    EXPECT_NE(message.find("zs_inv_2: no device table for zs_inv_2"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(out_dir()));
}

// The device table's drive sets the band's floor, so one unlike the description's is refused
TEST_F(TableBatch, DeviceTableOfAnotherDriveIsRefused)
{
    for (int drive : {1, 4}) {
        characterise::write_cell_data(characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_2"),
                                      recorded_cell("zs_inv_2", drive));
        std::string message = refusal(request({"zs_inv_1", "zs_inv_2"}));
        EXPECT_NE(message.find("zs_inv_2: " +
                               characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_2").string() +
                               " holds drive " + std::to_string(drive) + " where the description of zs_inv_2 gives 2"),
                  std::string::npos)
            << message;
        EXPECT_EQ(message.find("zs_inv_1:"), std::string::npos) << message;
        EXPECT_FALSE(fs::exists(out_dir()));
    }
}

TEST_F(TableBatch, MissingNetlistIsRefused)
{
    fs::remove(folder / "cells" / "spice" / "zs_inv_2.sp");
    std::string message = refusal(request({"zs_inv_1", "zs_inv_2"}));
    EXPECT_NE(message.find("zs_inv_2: cannot read " + (folder / "cells" / "spice" / "zs_inv_2.sp").string()), std::string::npos)
        << message;
}

TEST_F(TableBatch, EveryFailedCellIsNamed)
{
    fs::remove(characterise::cell_data_path(folder / "char", "tt", 25, "zs_inv_2"));
    std::string message = refusal(request({"zs_inv_2", "zs_nand9_1", "zs_inv_1"}));
    EXPECT_NE(message.find("zs_inv_2:"), std::string::npos) << message;
    EXPECT_NE(message.find("zs_nand9_1:"), std::string::npos) << message;
}

TEST_F(TableBatch, GarbledModesListIsRefused)
{
    std::ofstream(folder / "modes.csv") << "corner,cell,state,mode,reason\ntt,zs_inv_1,A\n";
    std::string message = refusal(request({"zs_inv_1"}));
    EXPECT_NE(message.find("garbled line 'tt,zs_inv_1,A'"), std::string::npos) << message;
    EXPECT_FALSE(fs::exists(out_dir()));
}

TEST_F(TableBatch, ModesListNamingAnUnknownStateIsRefused)
{
    std::ofstream(folder / "modes.csv") << "corner,cell,state,mode,reason\ntt,zs_inv_1,A=2,node,misses\n";
    std::string message = refusal(request({"zs_inv_1"}));
    EXPECT_NE(message.find("state A=2 given a mode is not a state of zs_inv_1"), std::string::npos) << message;
}

TEST_F(TableBatch, MissingModesListOrConfigurationIsRefused)
{
    fs::remove(folder / "modes.csv");
    EXPECT_NE(refusal(request({"zs_inv_1"})).find("cannot read the list of served states"), std::string::npos);

    auto made = request({"zs_inv_1"});
    made.config = folder / "missing.toml";
    EXPECT_THROW(check_inputs(made), std::runtime_error);
    EXPECT_FALSE(fs::exists(out_dir()));
}

TEST_F(TableBatch, OutputFolderThatIsAFileIsRefused)
{
    std::ofstream(out_dir()) << "a file";
    EXPECT_THROW(check_inputs(request({"zs_inv_1"})), std::runtime_error);
}

TEST_F(TableBatch, TablePathThatIsAFolderIsRefused)
{
    fs::create_directories(out_dir() / "tt_025C" / "zs_inv_2.seu.csv");
    std::string message = refusal(request({"zs_inv_1", "zs_inv_2"}));
    EXPECT_NE(message.find("zs_inv_2: the table"), std::string::npos) << message;
    EXPECT_NE(message.find("is an existing folder"), std::string::npos) << message;
}

TEST_F(TableBatch, CellNamedTwiceIsRefused)
{
    EXPECT_THROW(check_inputs(request({"zs_inv_1", "zs_inv_1"})), std::runtime_error);
}

TEST_F(TableBatch, EveryTableIsWrittenWithoutTemporaries)
{
    auto jobs = check_inputs(request({"zs_inv_1", "zs_inv_2"}));
    ASSERT_EQ(jobs.size(), 2u);
    for (auto& job : jobs)
        job.grid = small_grid();
    std::vector<std::string> written;
    auto failed = build_all(jobs, 2, written);
    EXPECT_TRUE(failed.empty());
    EXPECT_EQ(written.size(), 2u);

    std::vector<std::string> names;
    for (const auto& entry : fs::recursive_directory_iterator(out_dir()))
        names.push_back(fs::relative(entry.path(), out_dir()).string());
    std::sort(names.begin(), names.end());
    EXPECT_EQ(names, (std::vector<std::string>{"tt_025C", "tt_025C/zs_inv_1.seu.csv", "tt_025C/zs_inv_2.seu.csv"}));
    EXPECT_EQ(read_csv(out_dir() / "tt_025C" / "zs_inv_2.seu.csv").header.cell, "zs_inv_2");
}

// A build that fails on one cell leaves no table of any cell, in either order
TEST_F(TableBatch, FailedBuildOfOneCellWritesNoTable)
{
    for (std::size_t bad : {0u, 1u}) {
        auto jobs = check_inputs(request({"zs_inv_1", "zs_inv_2"}));
        for (auto& job : jobs)
            job.grid = small_grid();
        jobs[bad].grid.charges_fc.clear();
        std::vector<std::string> written;
        auto failed = build_all(jobs, 2, written);
        ASSERT_EQ(failed.size(), 1u);
        EXPECT_EQ(failed[0], jobs[bad].cell + ": grid axis charge is empty");
        EXPECT_TRUE(written.empty());
        EXPECT_FALSE(fs::exists(out_dir())) << "bad job " << bad;
    }
}

// A table already in place stays as it was when a later run fails
TEST_F(TableBatch, FailedRunKeepsTheTablesOfAnEarlierOne)
{
    auto jobs = check_inputs(request({"zs_inv_1", "zs_inv_2"}));
    for (auto& job : jobs)
        job.grid = small_grid();
    std::vector<std::string> written;
    ASSERT_TRUE(build_all(jobs, 1, written).empty());
    std::string before = slurp(out_dir() / "tt_025C" / "zs_inv_1.seu.csv");

    jobs[0].grid.loads_ff = {2, 5, 10};
    jobs[1].grid.tau_beta_ps = {150, 50};
    EXPECT_EQ(build_all(jobs, 1, written).size(), 1u);
    EXPECT_EQ(slurp(out_dir() / "tt_025C" / "zs_inv_1.seu.csv"), before);
    std::size_t count = 0;
    for (const auto& entry : fs::recursive_directory_iterator(out_dir()))
        count += entry.is_regular_file() ? 1 : 0;
    EXPECT_EQ(count, 2u);
}

// The grid follows the drive of the cell description, here swapped against the names' suffixes
TEST_F(TableBatch, GridFollowsTheDescribedDriveAndNotTheName)
{
    std::string text = slurp(folder / "cells" / "cells.json");
    for (auto [from, to] : {std::pair<std::string, std::string>{"\"zs_inv_1\": 1", "\"zs_inv_1\": 4"},
                            {"\"zs_inv_2\": 2", "\"zs_inv_2\": 1"}}) {
        auto at = text.find(from);
        ASSERT_NE(at, std::string::npos) << from;
        text.replace(at, from.size(), to);
    }
    std::ofstream(folder / "cells" / "cells.json") << text;
    for (auto [cell, drive] : {std::pair<std::string, int>{"zs_inv_1", 4}, {"zs_inv_2", 1}})
        characterise::write_cell_data(characterise::cell_data_path(folder / "char", "tt", 25, cell),
                                      recorded_cell(cell, drive));

    for (const char* grid : {"default", "sample"}) {
        Request made = request({"zs_inv_1", "zs_inv_2"});
        made.grid = grid;
        auto jobs = check_inputs(made);
        ASSERT_EQ(jobs.size(), 2u);
        auto at_drive = [&](int drive) {
            return made.grid == "sample" ? model::sample_grid(drive) : model::default_grid(drive);
        };
        EXPECT_EQ(jobs[0].grid.loads_ff, at_drive(4).loads_ff) << grid;
        EXPECT_EQ(jobs[0].grid.charges_fc, at_drive(4).charges_fc) << grid;
        EXPECT_NE(jobs[0].grid.loads_ff, at_drive(1).loads_ff) << grid;
        EXPECT_EQ(jobs[1].grid.loads_ff, at_drive(1).loads_ff) << grid;
        EXPECT_EQ(jobs[1].grid.charges_fc, at_drive(1).charges_fc) << grid;
        EXPECT_NE(jobs[1].grid.charges_fc, at_drive(2).charges_fc) << grid;
    }
}
