#include "scratch.hpp"
#include "table/table.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>

using namespace zoset::table;

namespace {

constexpr double none = std::numeric_limits<double>::quiet_NaN();

Row make_row(const std::string& state, double q, const std::string& kase, bool glitch, double t1,
             double t2, double pw, double qcrit)
{
    Row row;
    row.cell = "zs_nand2_1";
    row.state = state;
    row.output_level = state == "A&B" ? 0 : 1;
    row.load_ff = 5;
    row.q_fc = q;
    row.tau_alpha_ps = 150;
    row.tau_beta_ps = 50;
    row.kase = kase;
    row.glitch = glitch;
    row.t1_ps = t1;
    row.t2_ps = t2;
    row.pw_ps = pw;
    row.qcrit_fc = qcrit;
    row.served_min_qcrit_fc = 60.125;
    row.served_min_state = "A&B";
    row.gate_missing = {"!A&!B", "A&!B"};
    row.mode = state == "A&B" ? "node" : "converged";
    return row;
}

Table sample(bool extrapolated)
{
    Table table;
    Header& header = table.header;
    header.generator = "zoset table, unit test";
    header.cell = "zs_nand2_1";
    header.netlist_sha256 = std::string(64, 'a');
    header.corner = "tt";
    header.process = "tt";
    header.vdd = 1.8;
    header.temp_c = extrapolated ? 140 : 25;
    header.extrapolated = extrapolated;
    header.delta = 0.025;
    header.drive = 2;
    header.mode_per_state = {{"!A&B", "converged"}, {"A&B", "node"}};
    table.rows = {
        make_row("!A&B", 47, "case4", false, none, none, 0, 76.7123),
        make_row("!A&B", 80, "threshold", true, none, none, none, 76.7123),
        make_row("!A&B", 150, "case3", true, 12.3456, 345.678, 333.332, 76.7123),
        make_row("!A&B", 1000, "refused", false, none, none, none, none),
        make_row("A&B", 470, "case1", true, 8.25, 1234.5, 1226.25, 60.125),
        make_row("A&B", 680, "case2", true, 7.5, 1500, 1492.5, 60.125),
    };
    table.rows[4].past_rating = true;
    table.rows[5].past_rating = true;
    return table;
}

std::string slurp(const std::filesystem::path& path)
{
    std::ifstream file(path, std::ios::binary);
    std::ostringstream text;
    text << file.rdbuf();
    return text.str();
}

void spit(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream(path, std::ios::binary | std::ios::trunc) << text;
}

void expect_same_figure(double a, double b)
{
    if (std::isnan(a))
        EXPECT_TRUE(std::isnan(b));
    else
        EXPECT_EQ(a, b);
}

void expect_same(const Table& a, const Table& b)
{
    EXPECT_EQ(a.header.generator, b.header.generator);
    EXPECT_EQ(a.header.cell, b.header.cell);
    EXPECT_EQ(a.header.netlist_sha256, b.header.netlist_sha256);
    EXPECT_EQ(a.header.corner, b.header.corner);
    EXPECT_EQ(a.header.process, b.header.process);
    EXPECT_EQ(a.header.vdd, b.header.vdd);
    EXPECT_EQ(a.header.temp_c, b.header.temp_c);
    EXPECT_EQ(a.header.extrapolated, b.header.extrapolated);
    EXPECT_EQ(a.header.delta, b.header.delta);
    EXPECT_EQ(a.header.drive, b.header.drive);
    EXPECT_EQ(a.header.mode_per_state, b.header.mode_per_state);
    ASSERT_EQ(a.rows.size(), b.rows.size());
    for (std::size_t i = 0; i < a.rows.size(); ++i) {
        const Row &x = a.rows[i], &y = b.rows[i];
        EXPECT_EQ(x.cell, y.cell);
        EXPECT_EQ(x.state, y.state);
        EXPECT_EQ(x.output_level, y.output_level);
        EXPECT_EQ(x.load_ff, y.load_ff);
        EXPECT_EQ(x.q_fc, y.q_fc);
        EXPECT_EQ(x.tau_alpha_ps, y.tau_alpha_ps);
        EXPECT_EQ(x.tau_beta_ps, y.tau_beta_ps);
        EXPECT_EQ(x.kase, y.kase);
        EXPECT_EQ(x.glitch, y.glitch);
        EXPECT_EQ(x.past_rating, y.past_rating);
        expect_same_figure(x.t1_ps, y.t1_ps);
        expect_same_figure(x.t2_ps, y.t2_ps);
        expect_same_figure(x.pw_ps, y.pw_ps);
        expect_same_figure(x.qcrit_fc, y.qcrit_fc);
        expect_same_figure(x.gate_qcrit_fc, y.gate_qcrit_fc);
        EXPECT_EQ(x.gate_state, y.gate_state);
        EXPECT_EQ(x.served_min_qcrit_fc, y.served_min_qcrit_fc);
        EXPECT_EQ(x.served_min_state, y.served_min_state);
        EXPECT_EQ(x.gate_missing, y.gate_missing);
        EXPECT_EQ(x.mode, y.mode);
    }
}

}  // namespace

// A fresh folder per test
class TableCsv : public ::testing::Test {
protected:
    std::filesystem::path scratch(const std::string& name) const { return folder / name; }

    // The written sample with one piece of text replaced or removed
    std::filesystem::path edited(const std::string& name, const std::string& from,
                                 const std::string& to) const
    {
        auto path = scratch(name);
        write_csv(path, sample(false));
        std::string text = slurp(path);
        auto at = text.find(from);
        EXPECT_NE(at, std::string::npos) << from;
        if (at != std::string::npos)
            text.replace(at, from.size(), to);
        spit(path, text);
        return path;
    }

    // The same with every occurrence replaced
    std::filesystem::path edited_everywhere(const std::string& name, const std::string& from,
                                            const std::string& to) const
    {
        auto path = scratch(name);
        write_csv(path, sample(false));
        std::string text = slurp(path);
        std::size_t count = 0;
        for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size())) {
            text.replace(at, from.size(), to);
            ++count;
        }
        EXPECT_GT(count, 1u) << from;
        spit(path, text);
        return path;
    }

    ScratchFolder folder{"zoset_test_table"};
};

TEST_F(TableCsv, WriteThenReadGivesTheSameTable)
{
    for (bool extrapolated : {false, true}) {
        auto path = scratch(extrapolated ? "hot.seu.csv" : "plain.seu.csv");
        write_csv(path, sample(extrapolated));
        Table read = read_csv(path);
        expect_same(sample(extrapolated), read);

        // Same table, same bytes
        std::string first = slurp(path);
        write_csv(path, read);
        EXPECT_EQ(slurp(path), first);
    }
}

TEST_F(TableCsv, ExtrapolatedTableSaysSoOnEveryLine)
{
    auto path = scratch("marked.seu.csv");
    write_csv(path, sample(true));
    std::istringstream text(slurp(path));
    std::string line;
    int lines = 0;
    while (std::getline(text, line)) {
        EXPECT_NE(line.find("extrapolated"), std::string::npos) << line;
        ++lines;
    }
    EXPECT_EQ(lines, 13 + 1 + 6);
}

TEST_F(TableCsv, MissingFileThrows)
{
    EXPECT_THROW(read_csv(scratch("absent.seu.csv")), TableError);
}

TEST_F(TableCsv, GarbledRowThrows)
{
    EXPECT_THROW(read_csv(edited("g1.seu.csv", ",150,150,50,case3", ",15O,150,50,case3")),
                 TableError);
    EXPECT_THROW(read_csv(edited("g2.seu.csv", ",case3,1,", ",case3,")), TableError);
    EXPECT_THROW(read_csv(edited("g3.seu.csv", ",node,1,\n", ",node,1,,\n")), TableError);
    EXPECT_THROW(read_csv(edited("g4.seu.csv", ",case3,1,", ",case5,1,")), TableError);
    EXPECT_THROW(read_csv(edited("g5.seu.csv", ",threshold,1,,,", ",threshold,1,1,2,")),
                 TableError);
    EXPECT_THROW(read_csv(edited("g6.seu.csv", "A&B,0", "\"A&B,0")), TableError);
    EXPECT_THROW(read_csv(edited("g7.seu.csv", ",node,1,\n", ",paper,1,\n")), TableError);
    EXPECT_THROW(read_csv(edited("g8.seu.csv", "333.332", "")), TableError);
}

TEST_F(TableCsv, MissingUnitLineThrows)
{
    EXPECT_THROW(
        read_csv(edited("u1.seu.csv", "# units: load fF, q fC, tau ps, t ps, qcrit fC\n", "")),
        TableError);
    EXPECT_THROW(read_csv(edited("u2.seu.csv", "q fC", "q fF")), TableError);
    EXPECT_THROW(read_csv(edited("u3.seu.csv", "# vdd: 1.8 V", "# vdd: 1.8")), TableError);
    EXPECT_THROW(read_csv(edited("u4.seu.csv", "q fC", "q")), TableError);
    EXPECT_THROW(read_csv(edited("u5.seu.csv", ", qcrit fC", "")), TableError);
    EXPECT_THROW(read_csv(edited("u6.seu.csv", "load fF, q fC", "q fC, load fF")), TableError);
    EXPECT_THROW(read_csv(edited("u7.seu.csv", "t ps, qcrit fC", "t ps, qcrit fC, v V")), TableError);
}

TEST_F(TableCsv, FiguresAreReadThroughTheHeaderUnits)
{
    auto plain = read_csv(edited("s0.seu.csv", "# units: ", "# units: "));
    auto scaled = read_csv(
        edited("s1.seu.csv", "load fF, q fC, tau ps, t ps, qcrit fC", "load pF, q pC, tau ns, t ns, qcrit pC"));
    ASSERT_EQ(plain.rows.size(), scaled.rows.size());
    for (std::size_t i = 0; i < plain.rows.size(); ++i) {
        const auto& x = plain.rows[i];
        const auto& y = scaled.rows[i];
        EXPECT_DOUBLE_EQ(y.load_ff, 1000 * x.load_ff);
        EXPECT_DOUBLE_EQ(y.q_fc, 1000 * x.q_fc);
        EXPECT_DOUBLE_EQ(y.tau_alpha_ps, 1000 * x.tau_alpha_ps);
        EXPECT_DOUBLE_EQ(y.tau_beta_ps, 1000 * x.tau_beta_ps);
        EXPECT_DOUBLE_EQ(y.served_min_qcrit_fc, 1000 * x.served_min_qcrit_fc);
        if (!std::isnan(x.pw_ps)) {
            EXPECT_DOUBLE_EQ(y.pw_ps, 1000 * x.pw_ps);
        }
        if (!std::isnan(x.qcrit_fc)) {
            EXPECT_DOUBLE_EQ(y.qcrit_fc, 1000 * x.qcrit_fc);
        }
    }
}

TEST_F(TableCsv, GarbledHeaderThrows)
{
    EXPECT_THROW(read_csv(edited("h1.seu.csv", "# corner: tt", "# corner tt")), TableError);
    EXPECT_THROW(read_csv(edited("h2.seu.csv", "# corner: tt", "# colour: tt")), TableError);
    EXPECT_THROW(read_csv(edited("h3.seu.csv", "cell,state,", "cell;state,")), TableError);
    EXPECT_THROW(read_csv(edited("h4.seu.csv", "# extrapolated: no", "# extrapolated: maybe")),
                 TableError);
    EXPECT_THROW(read_csv(edited("h5.seu.csv", "# delta: 0.025", "# delta: 0")), TableError);
    // the drive: garbled, zero, signed, fractional, past four digits, or missing
    for (const char* drive : {"# drive: two", "# drive: 0", "# drive: -2", "# drive: 2.0", "# drive: 02",
                              "# drive: 1001", "# drive: 12345", "# drive: "})
        EXPECT_THROW(read_csv(edited("h6.seu.csv", "# drive: 2", drive)), TableError) << drive;
    EXPECT_THROW(read_csv(edited("h7.seu.csv", "# drive: 2\n", "")), TableError);
    EXPECT_EQ(read_csv(edited("h8.seu.csv", "# drive: 2", "# drive: 16")).header.drive, 16);
    EXPECT_EQ(read_csv(edited("h9.seu.csv", "# drive: 2", "# drive: 1000")).header.drive, 1000);

    auto path = scratch("empty.seu.csv");
    spit(path, "");
    EXPECT_THROW(read_csv(path), TableError);
}

TEST_F(TableCsv, WriterRefusesATableWithoutADrive)
{
    Table table = sample(false);
    table.header.drive = 0;
    EXPECT_THROW(write_csv(scratch("no_drive.seu.csv"), table), TableError);
    EXPECT_FALSE(std::filesystem::exists(scratch("no_drive.seu.csv")));
}

TEST_F(TableCsv, WriterRefusesARowThatDoesNotFitItsCase)
{
    auto table = sample(false);
    table.rows[2].pw_ps = none;
    EXPECT_THROW(write_csv(scratch("bad.seu.csv"), table), TableError);

    table = sample(false);
    table.rows[1].pw_ps = 12;
    EXPECT_THROW(write_csv(scratch("bad.seu.csv"), table), TableError);
}

TEST_F(TableCsv, GateColumnsAreWrittenOnEveryRow)
{
    auto path = scratch("gate.seu.csv");
    write_csv(path, sample(false));
    std::string text = slurp(path);
    EXPECT_NE(text.find("qcrit_fC,gate_qcrit_fC,gate_state,served_min_qcrit_fC,served_min_state,gate_missing,mode"),
              std::string::npos);
    EXPECT_NE(text.find("zs_nand2_1,!A&B,1,5,150,150,50,case3,1,12.3456,345.678,333.332,"
                        "76.7123,,,60.125,A&B,!A&!B A&!B,converged,0,\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find(",refused,,,,,,,,60.125,A&B,!A&!B A&!B,converged,,\n"),
              std::string::npos)
        << text;
}

TEST_F(TableCsv, CompleteTableHasAnEmptyMissingColumn)
{
    auto table = sample(false);
    for (auto& row : table.rows) {
        row.gate_missing.clear();
        row.gate_qcrit_fc = row.served_min_qcrit_fc;
        row.gate_state = row.served_min_state;
    }
    auto path = scratch("complete.seu.csv");
    write_csv(path, table);
    EXPECT_NE(slurp(path).find(",60.125,A&B,60.125,A&B,,converged,"), std::string::npos);
    expect_same(table, read_csv(path));
}

TEST_F(TableCsv, GarbledOrMissingGateColumnThrows)
{
    EXPECT_THROW(read_csv(edited("q1.seu.csv", ",60.125,", ",6O.125,")), TableError);
    EXPECT_THROW(read_csv(edited("q2.seu.csv", ",60.125,", ",,")), TableError);
    EXPECT_THROW(read_csv(edited("q3.seu.csv", ",60.125,", ",-60.125,")), TableError);
    EXPECT_THROW(read_csv(edited("q4.seu.csv", ",60.125,A&B,", ",60.125,,")), TableError);
    EXPECT_THROW(read_csv(edited("q5.seu.csv", "!A&!B A&!B", "!A&!B  A&!B")), TableError);
    EXPECT_THROW(read_csv(edited("q6.seu.csv", "!A&!B A&!B", "!A&!B A&!B ")), TableError);
    EXPECT_THROW(read_csv(edited("q7.seu.csv", ",60.125,A&B,!A&!B A&!B,", ",60.125,A&B,")),
                 TableError);
    EXPECT_THROW(read_csv(edited("q9.seu.csv", ",refused,,,,,,,,60.125,", ",refused,,,,,,,,,")), TableError);
    EXPECT_THROW(read_csv(edited("q8.seu.csv", "gate_qcrit_fC,gate_state,", "gate_state,gate_qcrit_fC,")),
                 TableError);
}

// The least of the served states is never written as the gate's Qcrit
TEST_F(TableCsv, GateQcritBesideMissingStatesThrows)
{
    EXPECT_THROW(read_csv(edited("g1.seu.csv", ",76.7123,,,60.125,A&B,", ",76.7123,60.125,A&B,60.125,A&B,")),
                 TableError);
    EXPECT_THROW(read_csv(edited("g2.seu.csv", ",76.7123,,,60.125,A&B,", ",76.7123,,A&B,60.125,A&B,")),
                 TableError);
    auto table = sample(false);
    table.rows[2].gate_qcrit_fc = 60.125;
    table.rows[2].gate_state = "A&B";
    EXPECT_THROW(write_csv(scratch("g3.seu.csv"), table), TableError);

    // With every state served the gate's Qcrit is the served minimum
    table = sample(false);
    for (auto& row : table.rows)
        row.gate_missing.clear();
    EXPECT_THROW(write_csv(scratch("g4.seu.csv"), table), TableError);
    for (auto& row : table.rows) {
        row.gate_qcrit_fc = 60;
        row.gate_state = "A&B";
    }
    EXPECT_THROW(write_csv(scratch("g5.seu.csv"), table), TableError);
}

TEST_F(TableCsv, GateStateMustBeServed)
{
    // A&!B is left out of the table, !A&B is served
    EXPECT_THROW(read_csv(edited_everywhere("s1.seu.csv", ",A&B,!A&!B A&!B,",
                                            ",A&!B,!A&!B A&B,")),
                 TableError);
    EXPECT_THROW(read_csv(edited_everywhere("s2.seu.csv", "!A&!B A&!B", "!A&!B !A&B")),
                 TableError);
    EXPECT_THROW(read_csv(edited_everywhere("s3.seu.csv", "!A&!B A&!B", "!A&!B !A&!B")),
                 TableError);

    // A third served state, named missing on every row
    auto path = edited("s4.seu.csv", "# mode: !A&B converged\n",
                       "# mode: !A&B converged\n# mode: A&!B converged\n");
    EXPECT_THROW(read_csv(path), TableError);
}

TEST_F(TableCsv, GateQcritAboveTheRowsOwnThrows)
{
    // 70 fC lies above the 60.125 fC of the A&B rows, below the 76.7123 fC of !A&B
    EXPECT_THROW(read_csv(edited_everywhere("a1.seu.csv", ",60.125,A&B", ",70,A&B")),
                 TableError);
    auto table = sample(false);
    for (auto& row : table.rows)
        row.served_min_qcrit_fc = 70;
    EXPECT_THROW(write_csv(scratch("a2.seu.csv"), table), TableError);

    // Set by !A&B at 50 fC, which is not that state's own Qcrit
    EXPECT_THROW(read_csv(edited_everywhere("a3.seu.csv", ",60.125,A&B", ",50,!A&B")),
                 TableError);
    table = sample(false);
    for (auto& row : table.rows) {
        row.served_min_qcrit_fc = 50;
        row.served_min_state = "!A&B";
    }
    EXPECT_THROW(write_csv(scratch("a4.seu.csv"), table), TableError);
}

TEST_F(TableCsv, GateFiguresDisagreeingAtOneLoadAndTauThrow)
{
    // The first row is !A&B at 47 fC: a lower gate figure there breaks only the agreement
    EXPECT_THROW(read_csv(edited("d1.seu.csv", ",76.7123,,,60.125,", ",76.7123,,,60.1,")), TableError);
    EXPECT_THROW(read_csv(edited("d2.seu.csv", "!A&!B A&!B", "!A&!B")), TableError);
    auto table = sample(false);
    table.rows[3].gate_missing = {"A&!B"};
    EXPECT_THROW(write_csv(scratch("d3.seu.csv"), table), TableError);
}

TEST_F(TableCsv, PastRatingIsAFlagOfEveryAnsweredRow)
{
    auto path = scratch("rating.seu.csv");
    write_csv(path, sample(false));
    std::string text = slurp(path);
    EXPECT_NE(text.find(",mode,past_rating,extrapolated\n"), std::string::npos) << text;
    EXPECT_NE(text.find("zs_nand2_1,A&B,0,5,470,150,50,case1,1,8.25,1234.5,1226.25,60.125,,,60.125,A&B,"
                        "!A&!B A&!B,node,1,\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find(",case4,0,,,0,76.7123,,,60.125,A&B,!A&!B A&!B,converged,0,\n"), std::string::npos) << text;
    auto read = read_csv(path);
    EXPECT_FALSE(read.rows[2].past_rating);
    EXPECT_TRUE(read.rows[4].past_rating);
}

TEST_F(TableCsv, GarbledOrMissingPastRatingThrows)
{
    EXPECT_THROW(read_csv(edited("r1.seu.csv", ",node,1,\n", ",node,yes,\n")), TableError);
    EXPECT_THROW(read_csv(edited("r2.seu.csv", ",converged,0,\n", ",converged,2,\n")), TableError);
    EXPECT_THROW(read_csv(edited("r3.seu.csv", ",converged,0,\n", ",converged,,\n")), TableError);

    // A refused row keeps it empty, and a row without a glitch can't be past
    EXPECT_THROW(read_csv(edited("r4.seu.csv", ",converged,,\n", ",converged,0,\n")), TableError);
    EXPECT_THROW(read_csv(edited("r5.seu.csv", ",case4,0,,,0,76.7123,,,60.125,A&B,!A&!B A&!B,converged,0,\n",
                                 ",case4,0,,,0,76.7123,,,60.125,A&B,!A&!B A&!B,converged,1,\n")),
                 TableError);

    // The column and its fields left out, as a table of the earlier layout
    auto path = scratch("r6.seu.csv");
    write_csv(path, sample(false));
    std::string text = slurp(path);
    std::string without;
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line)) {
        if (line[0] != '#') {
            auto comma = line.rfind(',', line.size() - 1);
            auto flag = line.rfind(',', comma - 1);
            line.erase(flag, comma - flag);
        }
        without += line + "\n";
    }
    EXPECT_NE(without.find(",mode,extrapolated\n"), std::string::npos) << without;
    spit(path, without);
    EXPECT_THROW(read_csv(path), TableError);

    // The column named, and its field missing from the rows
    std::string unnamed = ",mode,extrapolated\n";
    without.replace(without.find(unnamed), unnamed.size(), ",mode,past_rating,extrapolated\n");
    spit(path, without);
    EXPECT_THROW(read_csv(path), TableError);
}

TEST_F(TableCsv, WriterRefusesAPastRatingFlagWithoutAFigure)
{
    auto table = sample(false);
    table.rows[3].past_rating = true;   // refused
    EXPECT_THROW(write_csv(scratch("w1.seu.csv"), table), TableError);
    table = sample(false);
    table.rows[0].past_rating = true;   // case4, no glitch
    EXPECT_THROW(write_csv(scratch("w2.seu.csv"), table), TableError);
}
