// Left-out cells and states, refusals and exit codes through the zoset binary
#include "characterise/characterise.hpp"
#include "recorded.hpp"
#include "run_zoset.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;
const fs::path sample_table = source / "lib" / "seu" / "tt_025C" / "zs_inv_1.seu.csv";
const std::string paper_point = "--load 5fF --q 150fC --tau-alpha 150ps --tau-beta 50ps";
const std::string columns = "corner,cell,state,mode,reason\n";


bool has(const Outcome& outcome, const std::string& text)
{
    return outcome.output.find(text) != std::string::npos;
}

// The device table of zs_inv_1 from the recorded session, made from the committed netlist
void write_device_table(const ScratchFolder& folder)
{
    auto records = spice::parse_log(slurp(source / "tests" / "cases" / "char_inv_1_tt_025.txt"));
    auto data = characterise::parse_session(records, "tt", ZOSET_SOURCE_DIR).at(0).data;
    data.netlist_sha256 = spice::sha256_hex(slurp(source / "cells" / "spice" / "zs_inv_1.sp"));
    characterise::write_cell_data(characterise::cell_data_path(folder / "build" / "char", "tt", 25, "zs_inv_1"), data);
}

// A row of zs_inv_1 is written for every drive of the inverter, as the table's
// check of the list asks
fs::path write_list(const ScratchFolder& folder, const std::string& rows)
{
    std::string all = rows;
    const std::string first = "tt,zs_inv_1,";
    if (rows.rfind(first, 0) == 0)
        for (const char* drive : {"2", "4", "8"})
            all += "tt,zs_inv_" + std::string(drive) + "," + rows.substr(first.size());
    fs::path path = folder / "modes.csv";
    std::ofstream(path) << "# left out for the test\n" << columns << all;
    return path;
}

std::string quoted(const fs::path& path)
{
    return "'" + path.string() + "'";
}

// The sample table of zs_inv_1 with state A left out, written into the folder
fs::path table_without_a(const ScratchFolder& folder)
{
    fs::path list = write_list(folder, "tt,zs_inv_1,A,none,misses in the test\n");
    auto outcome = run_zoset(folder, "table --cells zs_inv_1 --grid sample --modes " + quoted(list) +
                                         " --out-dir " + quoted(folder / "seu"));
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    return folder / "seu" / "tt_025C" / "zs_inv_1.seu.csv";
}

}  // namespace

// Item: a whole cell left out gets no table
TEST(CommandLeftOut, TableRefusesACellLeftOutWhole)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    fs::path list = write_list(folder, "tt,zs_inv_1,*,none,every state misses in the test\n");
    auto outcome = run_zoset(folder, "table --cells zs_inv_1 --modes " + quoted(list) + " --out-dir " +
                                         quoted(folder / "seu"));
    EXPECT_EQ(outcome.status, 2) << outcome.output;
    EXPECT_TRUE(has(outcome, "zs_inv_1 is left out of the SEU tables by " + list.string() +
                                 ": every state misses in the test"))
        << outcome.output;
    EXPECT_FALSE(fs::exists(folder / "seu"));
}

TEST(CommandLeftOut, TableWritesNoRowOfALeftOutState)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    fs::path table = table_without_a(folder);
    std::istringstream lines(slurp(table));
    std::string line;
    int rows = 0, rows_of_a = 0;
    while (std::getline(lines, line)) {
        if (line.rfind("zs_inv_1,", 0) != 0)
            continue;
        ++rows;
        if (line.rfind("zs_inv_1,A,", 0) == 0)
            ++rows_of_a;
    }
    EXPECT_GT(rows, 0);
    EXPECT_EQ(rows_of_a, 0);
    EXPECT_EQ(slurp(table).find("# mode: A "), std::string::npos);
}

// Item: estimate answers a left-out state or cell, marked unproved, with exit code 4
TEST(CommandLeftOut, EstimateMarksALeftOutStateUnproved)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    fs::path list = write_list(folder, "tt,zs_inv_1,A,none,width 7% above ngspice in the test\n");

    auto text = run_zoset(folder, "estimate --cell zs_inv_1 --state A " + paper_point + " --modes " + quoted(list));
    EXPECT_EQ(text.status, 4) << text.output;
    EXPECT_TRUE(has(text, "unproved: zs_inv_1 A is left out by " + list.string() +
                              ": width 7% above ngspice in the test"))
        << text.output;
    EXPECT_TRUE(has(text, "case ")) << text.output;

    auto csv = run_zoset(folder, "estimate --cell zs_inv_1 --state A " + paper_point + " --format csv --modes " +
                                     quoted(list));
    EXPECT_EQ(csv.status, 4) << csv.output;
    EXPECT_TRUE(has(csv, ",unproved")) << csv.output;
    EXPECT_TRUE(has(csv, "width 7% above ngspice in the test")) << csv.output;

    // The other state is proved, but the gate's Qcrit over both states is not
    auto other = run_zoset(folder, "estimate --cell zs_inv_1 --state '!A' " + paper_point + " --modes " +
                                       quoted(list));
    EXPECT_EQ(other.status, 0) << other.output;
    EXPECT_FALSE(has(other, "unproved:")) << other.output;
    EXPECT_TRUE(has(other, "unproved (left out: A)")) << other.output;
    EXPECT_TRUE(has(other, "served min qcrit")) << other.output;
}

TEST(CommandLeftOut, EstimateMarksACellLeftOutWholeUnproved)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    fs::path list = write_list(folder, "tt,zs_inv_1,*,none,every state misses in the test\n");
    auto outcome =
        run_zoset(folder, "estimate --cell zs_inv_1 --state '!A' " + paper_point + " --modes " + quoted(list));
    EXPECT_EQ(outcome.status, 4) << outcome.output;
    EXPECT_TRUE(has(outcome, "unproved: zs_inv_1 is left out whole by " + list.string() +
                                 ": every state misses in the test"))
        << outcome.output;
}

TEST(CommandLeftOut, EstimateOnAServedCellAnswersWithExitZero)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    fs::path list = write_list(folder, "tt,zs_inv_2,A,none,another cell\n");
    auto outcome =
        run_zoset(folder, "estimate --cell zs_inv_1 --state A " + paper_point + " --modes " + quoted(list));
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_FALSE(has(outcome, "unproved")) << outcome.output;
}

// Item: a gate Qcrit without every state is not written as the gate's
TEST(CommandLeftOut, LookupGivesNoGateQcritWhereAStateIsLeftOut)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    fs::path table = table_without_a(folder);
    auto outcome = run_zoset(folder, "lookup --table " + quoted(table) + " --state '!A' " + paper_point +
                                         " --format csv");
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    std::istringstream lines(outcome.output);
    std::string header, row;
    std::getline(lines, header);
    std::getline(lines, row);
    EXPECT_NE(header.find("gate_qcrit_fC,gate_state,served_min_qcrit_fC,served_min_state,gate_missing"),
              std::string::npos)
        << header;
    EXPECT_NE(row.find(",,,"), std::string::npos) << row;
    EXPECT_NE(row.find(",!A,A,"), std::string::npos) << row;

    auto text = run_zoset(folder, "lookup --table " + quoted(table) + " --state '!A' " + paper_point);
    EXPECT_TRUE(has(text, "gate qcrit none (missing: A)")) << text.output;
    EXPECT_TRUE(has(text, "served min qcrit ")) << text.output;
}

// Item: lookup sends the user to estimate only where estimate answers the point
TEST(CommandLeftOut, LookupNamesEstimateOnlyWhereItAnswers)
{
    ScratchFolder folder{"zoset_left_out"};
    auto lookup = [&](const std::string& point) {
        return run_zoset(folder, "lookup --table " + quoted(sample_table) + " " + point);
    };
    auto misspelled = lookup("--state 'A=1' " + paper_point);
    EXPECT_EQ(misspelled.status, 3) << misspelled.output;
    EXPECT_FALSE(has(misspelled, "zoset estimate")) << misspelled.output;

    auto negative = lookup("--state A --load -5fF --q 150fC --tau-alpha 150ps --tau-beta 50ps");
    EXPECT_EQ(negative.status, 3) << negative.output;
    EXPECT_FALSE(has(negative, "zoset estimate")) << negative.output;

    auto no_charge = lookup("--state A --load 5fF --q 0fC --tau-alpha 150ps --tau-beta 50ps");
    EXPECT_EQ(no_charge.status, 3) << no_charge.output;
    EXPECT_FALSE(has(no_charge, "zoset estimate")) << no_charge.output;

    auto outside = lookup("--state A --load 500fF --q 150fC --tau-alpha 150ps --tau-beta 50ps");
    EXPECT_EQ(outside.status, 3) << outside.output;
    EXPECT_TRUE(has(outside, "use `zoset estimate` for this point")) << outside.output;
}

TEST(CommandLeftOut, LookupOfALeftOutStateSaysEstimateAnswersItUnproved)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    fs::path table = table_without_a(folder);
    auto outcome = run_zoset(folder, "lookup --table " + quoted(table) + " --state A " + paper_point);
    EXPECT_EQ(outcome.status, 3) << outcome.output;
    EXPECT_TRUE(has(outcome, "A is left out of the table of zs_inv_1")) << outcome.output;
    EXPECT_TRUE(has(outcome, "`zoset estimate` answers it unproved")) << outcome.output;
}

// Item: one rule for bad values, alike as options and as fields of a points file
TEST(CommandLeftOut, BadValuesGetOneAnswerInBothRoutes)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    struct Case {
        std::string state, load, q, tau_alpha, tau_beta;
        int status;
    };
    const Case cases[] = {
        {"A", "-5", "150", "150", "50", 3},  {"A", "5", "0", "150", "50", 3},   {"A", "5", "-150", "150", "50", 3},
        {"A", "5", "150", "0", "50", 3},     {"A", "5", "150", "150", "-50", 3}, {"B", "5", "150", "150", "50", 3},
        {"A", "5", "1e5", "150", "50", 3},
    };
    for (const auto& c : cases) {
        std::string options = "--state '" + c.state + "' --load " + c.load + "fF --q " + c.q + "fC --tau-alpha " +
                              c.tau_alpha + "ps --tau-beta " + c.tau_beta + "ps";
        fs::path points = folder / "points.csv";
        std::ofstream(points, std::ios::trunc)
            << "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\nzs_inv_1," << c.state << "," << c.load << ","
            << c.q << "," << c.tau_alpha << "," << c.tau_beta << "\nzs_inv_1,!A,5,150,150,50\n";

        auto by_option = run_zoset(folder, "estimate --cell zs_inv_1 " + options);
        auto by_file = run_zoset(folder, "estimate --points " + quoted(points));
        EXPECT_EQ(by_option.status, c.status) << options << "\n" << by_option.output;
        EXPECT_EQ(by_file.status, c.status) << options << "\n" << by_file.output;

        auto lookup_option = run_zoset(folder, "lookup --table " + quoted(sample_table) + " " + options);
        auto lookup_file = run_zoset(folder, "lookup --table " + quoted(sample_table) + " --points " + quoted(points));
        EXPECT_EQ(lookup_option.status, c.status) << options << "\n" << lookup_option.output;
        EXPECT_EQ(lookup_file.status, c.status) << options << "\n" << lookup_file.output;
    }

    // A field without a number and an unknown cell fail the input in both routes
    fs::path points = folder / "points.csv";
    std::ofstream(points, std::ios::trunc) << "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                              "zs_inv_1,A,five,150,150,50\n";
    EXPECT_EQ(run_zoset(folder, "estimate --points " + quoted(points)).status, 2);
    EXPECT_EQ(run_zoset(folder, "estimate --cell zs_inv_1 --state A --load five --q 150fC --tau-alpha 150ps "
                                "--tau-beta 50ps")
                  .status,
              2);
    std::ofstream(points, std::ios::trunc) << "cell,state,load_fF,q_fC,tau_alpha_ps,tau_beta_ps\n"
                                              "zs_inv_3,A,5,150,150,50\n";
    EXPECT_EQ(run_zoset(folder, "estimate --points " + quoted(points)).status, 2);
    EXPECT_EQ(run_zoset(folder, "estimate --cell zs_inv_3 --state A " + paper_point).status, 2);
}

// Item: a misspelled state lists the cell's states in Liberty's spelling
TEST(CommandLeftOut, MisspelledStateListsTheStates)
{
    ScratchFolder folder{"zoset_left_out"};
    write_device_table(folder);
    auto estimate = run_zoset(folder, "estimate --cell zs_inv_1 --state 'A=1' " + paper_point);
    EXPECT_EQ(estimate.status, 3) << estimate.output;
    EXPECT_TRUE(has(estimate, "zs_inv_1 has no input state 'A=1' (its states are !A, A)")) << estimate.output;

    auto lookup = run_zoset(folder, "lookup --table " + quoted(sample_table) + " --state 'A=1' " + paper_point);
    EXPECT_EQ(lookup.status, 3) << lookup.output;
    EXPECT_TRUE(has(lookup, "zs_inv_1 has no input state 'A=1' (its states are !A, A)")) << lookup.output;
}
