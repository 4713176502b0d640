// Kept cases of left-out states and of cells that no run covers
#include "model/estimator.hpp"
#include "playback/bench.hpp"
#include "recorded.hpp"
#include "scratch.hpp"
#include "spice/header.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace zoset::playback;
namespace model = zoset::model;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

const std::string bench_head = "include = \"signoff/zoset.toml\"\n\n[vars]\nseed = \"201\"\n\n[[bench]]\n"
                               "name = \"seu_playback_full\"\n";

class PlaybackKeptCover : public ::testing::Test {
protected:
    fs::path write(const std::string& text)
    {
        fs::path path = folder / "playback_full.toml";
        std::ofstream(path, std::ios::trunc) << text;
        return path;
    }

    std::vector<std::string> cells_of(const std::string& text)
    {
        return read_bench_cells(write(text), full_playback_bench);
    }

    ScratchFolder folder{"zoset_kept_cover"};
};

KeptPoint kept_of(const std::string& name, const std::string& cell)
{
    KeptPoint point;
    point.name = name;
    point.cell = cell;
    point.source = "estimate";
    point.state = "A";
    point.load_ff = 5;
    point.q_fc = 150;
    point.tau_alpha_ps = 150;
    point.tau_beta_ps = 50;
    return point;
}

bool has_problem(const Judged& judged, const std::string& text)
{
    return std::any_of(judged.problems.begin(), judged.problems.end(),
                       [&](const std::string& problem) { return problem.find(text) != std::string::npos; });
}

// zs_inv_1 from the recorded session with both states left out of an empty table
CellRun inverter_left_out()
{
    CellRun run;
    run.cell = "zs_inv_1";
    run.kind = "inv";
    run.drive = 1;
    run.netlist = source_dir / "cells" / "spice" / "zs_inv_1.sp";
    run.ports = read_ports(run.netlist, "zs_inv_1");
    run.data = recorded_inverter();
    run.table.header.cell = "zs_inv_1";
    run.table.header.corner = "tt";
    run.table.header.delta = 0.02;
    run.table.header.drive = 1;
    run.modes.assign(run.data.states.size(), model::Mode::Converged);
    run.in_table.assign(run.data.states.size(), false);
    return run;
}

std::size_t state_index(const CellRun& run, const std::string& state)
{
    for (std::size_t s = 0; s < run.data.states.size(); ++s)
        if (run.data.states[s].state == state)
            return s;
    throw std::runtime_error("no state " + state);
}

Options two_percent()
{
    Options options;
    options.delta = 0.02;
    return options;
}

}  // namespace

TEST_F(PlaybackKeptCover, CellListOfTheBenchIsRead)
{
    auto cells = cells_of(bench_head +
                          "command = \"build/cmake/zoset playback --cells zs_inv_1,zs_nor2_1 --seed $seed\"\n"
                          "cell = [\"zs_inv_1\", \"zs_nor2_1\"]\nminutes = 300\n\n[[bench]]\nname = \"other\"\n"
                          "command = \"zoset playback --cells zs_nand3_1\"\ncell = [\"zs_nand3_1\"]\n");
    EXPECT_EQ(cells, (std::vector<std::string>{"zs_inv_1", "zs_nor2_1"}));
}

TEST_F(PlaybackKeptCover, CommittedFullPlaybackHoldsEveryCellOfTheKeptCases)
{
    auto cells = read_bench_cells(source_dir / "signoff" / "playback_full.toml", full_playback_bench);
    EXPECT_EQ(cells.size(), 16u);
    for (const auto& kept : read_kept_points(source_dir / "tests" / "cases" / "kept_points.csv"))
        EXPECT_NE(std::find(cells.begin(), cells.end(), kept.cell), cells.end()) << kept.name;
}

TEST_F(PlaybackKeptCover, MissingFileThrows)
{
    EXPECT_THROW(read_bench_cells(folder / "absent.toml", full_playback_bench), std::runtime_error);
}

TEST_F(PlaybackKeptCover, GarbledFilesThrow)
{
    const std::string command = "command = \"zoset playback --cells zs_inv_1,zs_nor2_1 --seed 201\"\n";
    const std::vector<std::string> garbled = {
        "",
        "[[bench]]\nname = \"seu_playback\"\n" + command + "cell = [\"zs_inv_1\", \"zs_nor2_1\"]\n",
        bench_head + command,
        bench_head + command + "cell = []\n",
        bench_head + command + "cell = [zs_inv_1, zs_nor2_1]\n",
        bench_head + command + "cell = [\"zs_inv_1\",\n  \"zs_nor2_1\"]\n",
        bench_head + command + "cell = [\"zs_inv_1\", \"zs_nor2_1\", \"zs_inv_1\"]\n",
        bench_head + command + "cell = [\"zs_inv_1\", \"zs_nor2_2\"]\n",
        bench_head + command + "cell = [\"zs_nor2_1\", \"zs_inv_1\"]\n",
        bench_head + "command = \"zoset playback --seed 201\"\ncell = [\"zs_inv_1\", \"zs_nor2_1\"]\n",
        bench_head + "cell = [\"zs_inv_1\", \"zs_nor2_1\"]\n",
    };
    for (const auto& text : garbled)
        EXPECT_THROW(cells_of(text), std::runtime_error) << text;
}

TEST(PlaybackKeptCoverage, UncoveredCellFailsUnlessListed)
{
    Judged judged;
    settle_coverage(judged, {kept_of("aoi_case", "zs_aoi21_1")}, {"zs_inv_1"}, {"zs_inv_1", "zs_nor2_1"}, {});
    ASSERT_EQ(judged.problems.size(), 1u);
    EXPECT_TRUE(has_problem(judged, "kept case aoi_case of zs_aoi21_1 is played back by no run"));
    EXPECT_TRUE(judged.kept_elsewhere.empty());

    // the key needs its kept: prefix
    Judged bare;
    settle_coverage(bare, {kept_of("aoi_case", "zs_aoi21_1")}, {"zs_inv_1"}, {"zs_inv_1"}, {"aoi_case"});
    EXPECT_EQ(bare.problems.size(), 1u);
}

TEST(PlaybackKeptCoverage, ListedUncoveredCaseIsNamed)
{
    Judged judged;
    settle_coverage(judged, {kept_of("aoi_case", "zs_aoi21_1")}, {"zs_inv_1"}, {"zs_inv_1"},
                    {"plan:kitref", "kept:aoi_case"});
    EXPECT_TRUE(judged.problems.empty());
    ASSERT_EQ(judged.kept_elsewhere.size(), 1u);
    EXPECT_EQ(judged.kept_elsewhere[0], "aoi_case of zs_aoi21_1: no run covers its cell, and signoff/pending lists it");
}

TEST(PlaybackKeptCoverage, CellOfTheFullPlaybackIsCoveredThere)
{
    Judged judged;
    settle_coverage(judged, {kept_of("inv_case", "zs_inv_1"), kept_of("nor_case", "zs_nor2_1")}, {"zs_inv_1"},
                    {"zs_inv_1", "zs_nor2_1"}, {});
    EXPECT_TRUE(judged.problems.empty());
    ASSERT_EQ(judged.kept_elsewhere.size(), 1u);
    EXPECT_EQ(judged.kept_elsewhere[0], "nor_case of zs_nor2_1: covered by the full playback");
}

TEST(PlaybackKeptCoverage, CellOfThisRunNeedsNoOtherRun)
{
    Judged judged;
    settle_coverage(judged, {kept_of("inv_case", "zs_inv_1")}, {"zs_inv_1"}, {"zs_nor2_1"}, {});
    EXPECT_TRUE(judged.problems.empty());
    EXPECT_TRUE(judged.kept_elsewhere.empty());
}

TEST(PlaybackKeptLeftOut, KeptCasesOfALeftOutStateTakeTheEstimate)
{
    CellRun run = inverter_left_out();
    std::size_t s = state_index(run, "A");
    KeptPoint estimate = kept_of("inv_estimate", "zs_inv_1");
    KeptPoint lookup = kept_of("inv_lookup", "zs_inv_1");
    lookup.source = "lookup";
    lookup.load_ff = 12;
    lookup.tau_alpha_ps = 40;
    lookup.tau_beta_ps = 90;
    int next_id = 0;
    add_kept_points(run, {estimate, lookup}, two_percent(), next_id);

    ASSERT_EQ(run.points.size(), 2u);
    ASSERT_EQ(run.combos.size(), 2u);
    for (std::size_t k = 0; k < 2; ++k) {
        const Point& point = run.points[k];
        SCOPED_TRACE(point.kept_name);
        EXPECT_EQ(point.state, s);
        EXPECT_TRUE(point.refusal.empty()) << point.refusal;
        EXPECT_NE(point.model_case, "refused");
        EXPECT_NE(point.model_case, "dropped");

        auto node = node_of(run, s, point.load_ff);
        auto expected = model::estimate(node, {point.q_fc, point.tau_alpha_ps, point.tau_beta_ps},
                                        model::Mode::Converged);
        EXPECT_EQ(point.model_case, model::to_string(expected.kase));
        EXPECT_DOUBLE_EQ(point.model_pw_unwritten, expected.pw_ps);
        EXPECT_GT(point.model_pw_unwritten, 0);

        ASSERT_EQ(point.combo, static_cast<int>(k));
        const Combo& combo = run.combos[k];
        EXPECT_EQ(combo.kept_name, point.kept_name);
        EXPECT_DOUBLE_EQ(combo.model_qcrit,
                         model::qcrit(node, point.tau_alpha_ps, point.tau_beta_ps, model::Mode::Converged));
        EXPECT_DOUBLE_EQ(combo.bracket_qcrit, combo.model_qcrit);
    }
    EXPECT_EQ(run.points[1].source, Source::Lookup);
}

// Case 3 at 130 ps against 100 ps (6 of bound) and Qcrit 60 against 50 fC (4 of bound), where a
// served kept case beside it would fail the bench
TEST(PlaybackKeptLeftOut, ResultIsReportedApartAndJudgesNothing)
{
    ScratchFolder folder{"zoset_kept_left_out"};
    std::vector<CellRun> runs = {inverter_left_out()};
    CellRun& run = runs[0];
    std::size_t s = state_index(run, "A");

    Combo combo;
    combo.shape = -1;
    combo.state = s;
    combo.load_ff = 5;
    combo.tau_alpha_ps = 150;
    combo.tau_beta_ps = 50;
    combo.kept_name = "inv_left_out";
    combo.model_qcrit = combo.bracket_qcrit = 60;
    combo.spice_qcrit = 50;
    combo.spice_found = true;
    run.combos.push_back(combo);

    Point point;
    point.state = s;
    point.combo = 0;
    point.kept = true;
    point.kept_name = "inv_left_out";
    point.load_ff = 5;
    point.q_fc = 150;
    point.tau_alpha_ps = 150;
    point.tau_beta_ps = 50;
    point.model_case = "case3";
    point.model_pw = 130;
    point.ran = true;
    point.u_peak = 1.85;
    point.spice_case = "case3";
    point.spice_pw = 100;
    run.points.push_back(point);

    Options options = two_percent();
    options.out_dir = folder.path();
    Stated stated;
    stated.case1_pct = 4;
    stated.case2_pct = 6;
    Judged judged = judge(runs, options, stated);

    EXPECT_TRUE(judged.problems.empty()) << judged.problems[0];
    EXPECT_TRUE(judged.kept.empty());
    EXPECT_TRUE(judged.misses.empty());
    EXPECT_TRUE(judged.refused.empty());
    for (const auto* stats : {&judged.case34, &judged.case3, &judged.case1, &judged.case2, &judged.qcrit_ratio,
                              &judged.qcrit_delta, &judged.qcrit_pct, &judged.band})
        EXPECT_EQ(stats->count, 0);
    EXPECT_TRUE(judged.per_source.empty());
    EXPECT_TRUE(judged.converged.empty());

    ASSERT_EQ(judged.kept_left_out.size(), 1u);
    const KeptResult& result = judged.kept_left_out[0];
    EXPECT_EQ(result.name, "inv_left_out");
    EXPECT_EQ(result.model, "converged estimate");
    EXPECT_EQ(result.spice_case, "case3");
    EXPECT_NEAR(result.error, 6, 1e-12);
    EXPECT_NEAR(result.bound_ratio, 6, 1e-12);
    EXPECT_DOUBLE_EQ(result.model_qcrit, 60);
    EXPECT_DOUBLE_EQ(result.spice_qcrit, 50);
    EXPECT_NEAR(result.qcrit_ratio, 4, 1e-12);

    write_outputs(runs, judged, options, RunFacts{});
    for (const char* name : {"summary.md", "report.md"}) {
        std::string text = slurp(folder / name);
        EXPECT_NE(text.find("| inv_left_out | zs_inv_1 A load 5.00 fF q 150.00 fC tau 150.0/50.0 ps (estimate, kept "
                            "case) | converged estimate | case3 | 130.00 ps | 100.00 ps | 6.000 of bound | 6.000 | "
                            "60.00 fC | 50.00 fC | 4.000 | 0 |"),
                  std::string::npos)
            << name << "\n" << text;
    }
}

TEST(PlaybackKeptLeftOut, CaseOneIsRatedAgainstTheStatedFigure)
{
    std::vector<CellRun> runs = {inverter_left_out()};
    Point point;
    point.state = state_index(runs[0], "A");
    point.kept = true;
    point.kept_name = "inv_case1";
    point.model_case = "case1";
    point.model_pw = 110;
    point.ran = true;
    point.u_peak = 2.6;
    point.spice_case = "case1";
    point.spice_pw = 100;
    runs[0].points.push_back(point);
    Stated stated;
    stated.case1_pct = 4;
    stated.case2_pct = 6;
    Judged judged = judge(runs, two_percent(), stated);
    ASSERT_EQ(judged.kept_left_out.size(), 1u);
    EXPECT_NEAR(judged.kept_left_out[0].error, 10, 1e-9);
    EXPECT_NEAR(judged.kept_left_out[0].bound_ratio, 2.5, 1e-9);
    EXPECT_EQ(judged.case1.count, 0);
    EXPECT_TRUE(judged.problems.empty());
}

TEST(PlaybackKeptLeftOut, KeptCaseWithoutADirectRunFails)
{
    std::vector<CellRun> runs = {inverter_left_out()};
    Point point;
    point.state = state_index(runs[0], "A");
    point.kept = true;
    point.kept_name = "inv_not_run";
    point.model_case = "case3";
    point.model_pw = 110;
    runs[0].points.push_back(point);
    Judged judged = judge(runs, two_percent(), Stated{});
    EXPECT_TRUE(has_problem(judged, "no direct run for zs_inv_1 A"));
    EXPECT_TRUE(judged.kept_left_out.empty());
}

// One kept case of a left-out state, its transient and its Qcrit bisection in ngspice
TEST(PlaybackKeptLeftOut, KeptCaseRunsInNgspice)
{
    if (!std::getenv("PDK_ROOT"))
        FAIL() << "PDK_ROOT is not set";
    ScratchFolder folder{"zoset_kept_ngspice"};
    std::vector<CellRun> runs = {inverter_left_out()};
    CellRun& run = runs[0];
    std::size_t s = state_index(run, "A");
    int next_id = 0;
    add_kept_points(run, {kept_of("inv_left_out", "zs_inv_1")}, two_percent(), next_id);
    ASSERT_EQ(run.points.size(), 1u);
    ASSERT_EQ(run.combos.size(), 1u);

    fs::path header = folder / "header.spice", netlist = folder / "netlists.spice";
    zoset::spice::write_header(header, "sky130", "tt", 25, 1.8);
    zoset::spice::write_netlists(netlist, source_dir, {"zs_inv_1"});
    zoset::spice::Runner runner(folder / "build", 2, false);
    auto results = runner.run_all({build_deck(run, s, source_dir, header, netlist)});
    ASSERT_EQ(results.size(), 1u);
    read_results(run, s, results[0], 0.02);

    Stated stated;
    stated.case1_pct = 4;
    stated.case2_pct = 6;
    Judged judged = judge(runs, two_percent(), stated);
    EXPECT_TRUE(judged.problems.empty()) << judged.problems[0];
    EXPECT_EQ(judged.case34.count + judged.case1.count + judged.case2.count + judged.qcrit_ratio.count, 0);
    ASSERT_EQ(judged.kept_left_out.size(), 1u);
    const KeptResult& result = judged.kept_left_out[0];
    EXPECT_GT(result.spice_pw, 0);
    EXPECT_TRUE(std::isfinite(result.bound_ratio));
    EXPECT_TRUE(run.combos[0].spice_found);
    EXPECT_GT(result.spice_qcrit, 0);
    EXPECT_TRUE(std::isfinite(result.qcrit_ratio));
}
