#include "model/figures.hpp"
#include "common/files.hpp"
#include "common/project.hpp"
#include "common/text.hpp"
#include "playback/bench.hpp"
#include "playback/calibrate.hpp"
#include "playback/figures.hpp"
#include "playback/playback.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;
using namespace zoset::playback;
using zoset::fixed;
using zoset::number;
namespace model = zoset::model;

namespace {

class PlaybackCalibrate : public ::testing::Test {
protected:
    fs::path write(const fs::path& path, const std::string& text)
    {
        fs::create_directories(path.parent_path());
        std::ofstream(path, std::ios::trunc) << text;
        return path;
    }

    // qcrit.csv with a state row per (model, ngspice) pair and the last pair as a gate row, with figures.csv to match
    fs::path seed_folder(unsigned seed, const std::vector<std::pair<double, double>>& qcrit, double case1_pct)
    {
        fs::path folder = dir / ("seed_" + std::to_string(seed));
        std::ostringstream rows;
        rows << "# zoset playback Qcrit at tt 25 C; fF, ps, fC; a gate row holds the least state of each side\n"
             << "cell,state,source,load_fF,tau_alpha_ps,tau_beta_ps,model_qcrit_fC,spice_qcrit_fC,found\n";
        double plain_worst = 0;
        for (std::size_t k = 0; k < qcrit.size(); ++k) {
            if (k + 1 < qcrit.size())
                rows << "zs_inv_1,\"A\",estimate," << 5 + k << ",150,50,";
            else
                rows << "zs_inv_1,\"gate: model A, ngspice A\",gate,,,,";
            rows << number(qcrit[k].first) << "," << number(qcrit[k].second) << ",1\n";
            plain_worst = std::max(plain_worst, model::qcrit_error_percent(qcrit[k].first, qcrit[k].second));
        }
        write(folder / "qcrit.csv", rows.str());

        std::ostringstream figures;
        figures << "# zoset playback figures of the drawn points, seed " << seed << "\n"
                << "figure,worst,points\n"
                << "qcrit_error_pct," << number(plain_worst) << "," << qcrit.size() << "\n"
                << "pw_case1_pct," << case1_pct << ",300\n"
                << "pw_case2_pct,1.5,50\n"
                << "pw_case34_ratio,0.5,400\n";
        write(folder / "figures.csv", figures.str());
        write(folder / "points.csv",
              "# zoset playback\n"
              "id,cell,state,source,kept,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,model_case,model_pw_ps,"
              "model_pw_unwritten_ps,paper_pw_ps,spice_case,spice_peak_V,spice_t1_ps,spice_t2_ps,spice_pw_ps,error,"
              "miss\n"
              "1,zs_inv_1,\"A\",estimate,,5,150,150,50,case1,300,300,250,case1,2.8,10,310,300,1.5,0\n"
              "2,zs_inv_1,\"A\",estimate,,5,80,150,50,case3 band,,70,0,case3,1.2,10,80,70,9,0\n"
              "4,zs_inv_1,\"A\",estimate,,5,10,150,50,case4,0,,0,case4,0.3,,,0,,0\n"
              "3,zs_inv_1,\"A\",lookup,inv1_case1_lookup,5,150,150,50,glitch,300,300,250,case1,2.8,10,310,300,6,0\n");
        return folder;
    }

    // A state whose error needs the given delta, and a gate within 1 fC at 1% plain
    fs::path seed_folder(unsigned seed, double qcrit_pct, double case1_pct)
    {
        return seed_folder(seed, {{100 + qcrit_pct, 100}, {10.1, 10}}, case1_pct);
    }

    fs::path config()
    {
        return write(dir / "zoset.toml",
                     "include = \"signoff/zoset.limits.toml\"\n\n"
                     "# Stated Qcrit accuracy delta in %\n[vars]\nqcrit_delta_pct = \"2.0\"\n\n"
                     "[[spec]]\nname = \"qcrit_delta\"\nmax = 1.0\n\n"
                     "[[spec]]\nname = \"pw_case1_stated\"\nfigure = \"seu_playback.pw_case1_random_pct\"\nmax = 3.5\n\n"
                     "[[spec]]\nmax = 2.0\nname = \"pw_case2_stated\"\n\n"
                     "[[rebuilt]]\ncommitted = \"a\"\n");
    }

    ScratchFolder scratch{"zoset_calibrate"};
    fs::path dir = scratch.path();
};

TEST(PlaybackStatement, WorstPlusSpreadRoundedUpToHalfAPercent)
{
    // worst 2.14, least 1.9, spread 0.24: 2.38 rounds up to 2.5
    auto statement = state_figure({1.9, 2.14, 2.0, 1.95, 2.1}, 0.5);
    EXPECT_DOUBLE_EQ(statement.worst, 2.14);
    EXPECT_DOUBLE_EQ(statement.least, 1.9);
    EXPECT_NEAR(statement.spread, 0.24, 1e-12);
    EXPECT_DOUBLE_EQ(statement.stated, 2.5);

    // the same seeds in the other order
    EXPECT_DOUBLE_EQ(state_figure({2.14, 1.95, 2.1, 2.0, 1.9}, 0.5).stated, 2.5);
}

TEST(PlaybackStatement, ExactMultipleStaysAndJustPastRoundsUp)
{
    EXPECT_DOUBLE_EQ(state_figure({2.0, 2.0}, 0.5).stated, 2.0);
    EXPECT_DOUBLE_EQ(state_figure({2.0, 2.001}, 0.5).stated, 2.5);
    EXPECT_DOUBLE_EQ(state_figure({1.5, 1.75}, 0.5).stated, 2.0);
    EXPECT_DOUBLE_EQ(state_figure({1.5, 1.76}, 0.5).stated, 2.5);
}

TEST(PlaybackStatement, TooFewSeedsOrBadValuesThrow)
{
    EXPECT_THROW(state_figure({2.0}, 0.5), std::invalid_argument);
    EXPECT_THROW(state_figure({2.0, std::nan("")}, 0.5), std::invalid_argument);
    EXPECT_THROW(state_figure({2.0, -0.1}, 0.5), std::invalid_argument);
    EXPECT_THROW(state_figure({2.0, 2.1}, 0), std::invalid_argument);
}

TEST_F(PlaybackCalibrate, SeedRunIsRead)
{
    auto run = read_seed_run(seed_folder(101, 2.1, 3.0));
    EXPECT_EQ(run.seed, 101u);
    EXPECT_DOUBLE_EQ(run.figures.at("qcrit_error_pct").first, 2.1);
    EXPECT_EQ(run.figures.at("pw_case1_pct").second, 300);
}

TEST_F(PlaybackCalibrate, MissingOrGarbledSeedRunThrows)
{
    EXPECT_THROW(read_seed_run(dir / "absent"), std::runtime_error);

    auto folder = seed_folder(102, 2.1, 3.0);
    write(folder / "figures.csv", "# zoset playback figures of the drawn points, seed 102\nfigure,worst\n");
    EXPECT_THROW(read_seed_run(folder), std::runtime_error);
    write(folder / "figures.csv", "figure,worst,points\nqcrit_error_pct,2.1,40\n");
    EXPECT_THROW(read_seed_run(folder), std::runtime_error);
    write(folder / "figures.csv",
          "# zoset playback figures of the drawn points, seed 102\nfigure,worst,points\nqcrit_error_pct,2.1x,40\n");
    EXPECT_THROW(read_seed_run(folder), std::runtime_error);
    write(folder / "figures.csv", "# zoset playback figures of the drawn points, seed 102\nfigure,worst,points\n"
                                  "qcrit_error_pct,2.1,40\nqcrit_error_pct,2.2,40\n");
    EXPECT_THROW(read_seed_run(folder), std::runtime_error);

    // a figure left out
    write(folder / "figures.csv", "# zoset playback figures of the drawn points, seed 102\nfigure,worst,points\n"
                                  "qcrit_error_pct,2.1,40\npw_case1_pct,3,300\npw_case2_pct,1.5,50\n");
    EXPECT_THROW(read_seed_run(folder), std::runtime_error);
}

TEST_F(PlaybackCalibrate, StatedFiguresAreWrittenIntoTheirRowsOnly)
{
    auto path = config();
    write_stated(path, 2.5, 4.0, 3.0);
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(path), 0.025);
    EXPECT_DOUBLE_EQ(zoset::spec_max(path, "pw_case1_stated"), 4.0);
    EXPECT_DOUBLE_EQ(zoset::spec_max(path, "pw_case2_stated"), 3.0);
    EXPECT_DOUBLE_EQ(zoset::spec_max(path, "qcrit_delta"), 1.0);

    std::ifstream in(path);
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    EXPECT_NE(text.find("figure = \"seu_playback.pw_case1_random_pct\""), std::string::npos);
    EXPECT_NE(text.find("[[rebuilt]]\ncommitted = \"a\"\n"), std::string::npos);
    EXPECT_FALSE(fs::exists(zoset::temporary_path(path)));
}

TEST_F(PlaybackCalibrate, MissingStatedRowThrowsAndLeavesTheFile)
{
    auto path = write(dir / "short.toml", "[vars]\nqcrit_delta_pct = \"2.0\"\n\n[[spec]]\nname = \"pw_case1_stated\"\n"
                                          "max = 3.5\n");
    EXPECT_THROW(write_stated(path, 2.5, 4.0, 3.0), std::runtime_error);
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(path), 0.02);

    auto no_delta = write(dir / "no_delta.toml", "[[spec]]\nname = \"pw_case1_stated\"\nmax = 3.5\n\n[[spec]]\n"
                                                 "name = \"pw_case2_stated\"\nmax = 2.0\n");
    EXPECT_THROW(write_stated(no_delta, 2.5, 4.0, 3.0), std::runtime_error);
    EXPECT_DOUBLE_EQ(zoset::spec_max(no_delta, "pw_case1_stated"), 3.5);
}

TEST_F(PlaybackCalibrate, CalibrationStatesTheWorstPlusTheSpread)
{
    CalibrationOptions options;
    const double qcrit[] = {1.9, 2.14, 2.0, 1.95, 2.1};
    const double case1[] = {3.0, 2.8, 2.9, 3.2, 3.05};
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, qcrit[k], case1[k]));
    options.report = dir / "calibration.md";
    options.config = config();
    std::ostringstream out;
    calibrate(options, out);

    // 2.14 + 0.24 and 3.2 + 0.4 round up to 2.5 and 4.0, Case 2 has no spread
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.025);
    EXPECT_DOUBLE_EQ(zoset::spec_max(options.config, "pw_case1_stated"), 4.0);
    EXPECT_DOUBLE_EQ(zoset::spec_max(options.config, "pw_case2_stated"), 1.5);

    // the band point and the kept case stay out of the histograms
    std::ifstream in(options.report);
    std::string report((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    EXPECT_NE(report.find("### case1 (percent), 5 points"), std::string::npos) << report;
    EXPECT_EQ(report.find("### case3"), std::string::npos);
}

TEST_F(PlaybackCalibrate, FewerThanFiveSeedsOrASeedTwiceThrow)
{
    CalibrationOptions options;
    for (unsigned k = 0; k < 4; ++k)
        options.runs.push_back(seed_folder(101 + k, 2.0, 3.0));
    options.report = dir / "calibration.md";
    options.config = config();
    std::ostringstream out;
    EXPECT_THROW(calibrate(options, out), std::runtime_error);

    options.runs.push_back(options.runs.front());
    EXPECT_THROW(calibrate(options, out), std::runtime_error);
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.02);
}

// A configuration without a stated row is found before the report is written
TEST_F(PlaybackCalibrate, MissingStatedRowWritesNoReport)
{
    CalibrationOptions options;
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, 2.0, 3.0));
    options.report = dir / "doc" / "calibration.md";
    options.config = write(dir / "short.toml", "[vars]\nqcrit_delta_pct = \"2.0\"\n\n[[spec]]\n"
                                               "name = \"pw_case1_stated\"\nmax = 3.5\n");
    std::string before = zoset::read_text<std::runtime_error>(options.config);
    std::ostringstream out;
    try {
        calibrate(options, out);
        FAIL() << "the calibration went through";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("has no [[spec]] row pw_case2_stated"), std::string::npos)
            << error.what();
    }
    EXPECT_FALSE(fs::exists(dir / "doc"));
    EXPECT_EQ(zoset::read_text<std::runtime_error>(options.config), before);
    EXPECT_FALSE(fs::exists(zoset::temporary_path(options.config)));
}

TEST_F(PlaybackCalibrate, ReportThatIsAFolderChangesNothing)
{
    CalibrationOptions options;
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, 2.0, 3.0));
    options.report = dir / "calibration.md";
    fs::create_directory(options.report);
    options.config = config();
    std::ostringstream out;
    EXPECT_THROW(check_inputs(options), zoset::FileError);
    EXPECT_THROW(calibrate(options, out), zoset::FileError);
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.02);
    EXPECT_TRUE(fs::is_empty(options.report));
}

TEST_F(PlaybackCalibrate, RunWithoutItsPointsIsRefused)
{
    CalibrationOptions options;
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, 2.0, 3.0));
    fs::remove(options.runs[3] / "points.csv");
    options.report = dir / "calibration.md";
    options.config = config();
    try {
        check_inputs(options);
        FAIL() << "the check passed";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find("cannot read " + (options.runs[3] / "points.csv").string()),
                  std::string::npos)
            << error.what();
    }
    EXPECT_FALSE(fs::exists(options.report));
}

TEST(PlaybackLeastDelta, ErrorJustBelowAndJustAboveOneFemtocoulomb)
{
    EXPECT_DOUBLE_EQ(needed_delta_pct(20.999, 20), 0);
    EXPECT_DOUBLE_EQ(needed_delta_pct(19.001, 20), 0);
    EXPECT_DOUBLE_EQ(needed_delta_pct(21, 20), 0);
    EXPECT_NEAR(needed_delta_pct(21.001, 20), 5.005, 1e-9);
    EXPECT_NEAR(needed_delta_pct(18.999, 20), 5.005, 1e-9);
}

TEST(PlaybackLeastDelta, FloorOfOneFemtocoulombNeedsNoDelta)
{
    EXPECT_NEAR(model::qcrit_error_percent(8.4, 8.0), 5.0, 1e-12);
    EXPECT_DOUBLE_EQ(needed_delta_pct(8.4, 8.0), 0);
    auto least = least_delta({{"small", 8.4, 8.0}});
    EXPECT_DOUBLE_EQ(least.pct, 0);
    EXPECT_NEAR(least.plain_pct, 5.0, 1e-12);
    EXPECT_EQ(least.name, "small");
    EXPECT_EQ(least.count, 1);
}

TEST(PlaybackLeastDelta, LargestNeedWinsInBothOrders)
{
    QcritComparison first{"first", 80.9, 79.0};    // 1.9 fC, 2.405%
    QcritComparison second{"second", 61.8, 60.0};  // 1.8 fC, 3.0%
    QcritComparison small{"small", 8.4, 8.0};      // 5% plain, within 1 fC

    auto from_second = least_delta({first, second, small});
    EXPECT_EQ(from_second.name, "second");
    EXPECT_NEAR(from_second.pct, 3.0, 1e-9);
    EXPECT_DOUBLE_EQ(from_second.model_fc, 61.8);
    EXPECT_DOUBLE_EQ(from_second.spice_fc, 60.0);
    EXPECT_NEAR(from_second.plain_pct, 5.0, 1e-12);
    EXPECT_EQ(from_second.count, 3);

    auto from_first = least_delta({second, first, small});
    EXPECT_EQ(from_first.name, "second");
    EXPECT_NEAR(from_first.pct, 3.0, 1e-9);

    auto first_of_two = least_delta({first, small});
    EXPECT_EQ(first_of_two.name, "first");
    EXPECT_NEAR(first_of_two.pct, 1.9 / 79.0 * 100, 1e-9);
    auto second_of_two = least_delta({small, first});
    EXPECT_EQ(second_of_two.name, "first");
    EXPECT_NEAR(second_of_two.pct, 1.9 / 79.0 * 100, 1e-9);
}

TEST(PlaybackLeastDelta, NoComparisonOrBadQcritThrows)
{
    EXPECT_THROW(least_delta({}), std::invalid_argument);
    EXPECT_THROW(needed_delta_pct(10, 0), std::invalid_argument);
    EXPECT_THROW(needed_delta_pct(10, -2), std::invalid_argument);
    EXPECT_THROW(needed_delta_pct(std::nan(""), 10), std::invalid_argument);
    EXPECT_THROW(needed_delta_pct(10, std::nan("")), std::invalid_argument);
    EXPECT_THROW(least_delta({{"bad", 10, 0}}), std::invalid_argument);
}

TEST_F(PlaybackCalibrate, QcritComparisonsAreRead)
{
    auto folder = seed_folder(101, {{80.9, 79.0}, {9.6, 9.0}}, 3.0);
    auto comparisons = read_qcrit_comparisons(folder);
    ASSERT_EQ(comparisons.size(), 2u);
    EXPECT_EQ(comparisons[0].name, "zs_inv_1 A (estimate, 5 fF, 150/50 ps)");
    EXPECT_DOUBLE_EQ(comparisons[0].model_fc, 80.9);
    EXPECT_DOUBLE_EQ(comparisons[0].spice_fc, 79.0);
    EXPECT_EQ(comparisons[1].name, "zs_inv_1 gate: model A, ngspice A (gate)");
    EXPECT_DOUBLE_EQ(comparisons[1].spice_fc, 9.0);
}

TEST_F(PlaybackCalibrate, GarbledOrMissingQcritFieldThrows)
{
    EXPECT_THROW(read_qcrit_comparisons(dir / "absent"), std::runtime_error);

    const std::string columns =
        "cell,state,source,load_fF,tau_alpha_ps,tau_beta_ps,model_qcrit_fC,spice_qcrit_fC,found\n";
    auto folder = seed_folder(102, 2.0, 3.0);
    auto refused = [&](const std::string& text) {
        write(folder / "qcrit.csv", text);
        EXPECT_THROW(read_qcrit_comparisons(folder), std::runtime_error) << text;
    };
    refused("");
    refused("# only a comment\n");
    refused("cell,state,source,load_fF,tau_alpha_ps,tau_beta_ps,model_qcrit_fC,found\n"
            "zs_inv_1,A,estimate,5,150,50,80,1\n");
    refused("cell,state,source,load_fF,tau_alpha_ps,tau_beta_ps,model_qcrit_fC,found\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,80.9,,1\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,,79,1\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,80.9,79x,1\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,nan,79,1\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,80.9,-79,1\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,80.9,0,1\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,80.9,79,0\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,80.9,79,\n");
    refused(columns + "zs_inv_1,A,estimate,5,150,50,80.9,79\n");
    refused(columns + "zs_inv_1,\"A,estimate,5,150,50,80.9,79,1\n");

    // a garbled qcrit.csv stops the calibration before anything is written
    CalibrationOptions options;
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, 2.0, 3.0));
    write(options.runs[2] / "qcrit.csv", columns + "zs_inv_1,A,estimate,5,150,50,102,1e,1\n");
    options.report = dir / "calibration.md";
    options.config = config();
    std::ostringstream out;
    EXPECT_THROW(calibrate(options, out), std::runtime_error);
    EXPECT_FALSE(fs::exists(options.report));
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.02);
}

// qcrit.csv must hold the comparisons behind figures.csv's qcrit_error_pct, so the Qcrit rows of kept cases are refused
TEST_F(PlaybackCalibrate, QcritRowsThatFiguresDoNotCountAreRefused)
{
    CalibrationOptions options;
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, 2.0, 3.0));
    options.report = dir / "calibration.md";
    options.config = config();
    std::ofstream(options.runs[1] / "qcrit.csv", std::ios::app) << "zs_inv_1,\"A\",lookup,5,150,50,107,100,1\n";
    try {
        check_inputs(options);
        FAIL() << "the check passed";
    } catch (const std::runtime_error& error) {
        std::string expected = (options.runs[1] / "qcrit.csv").string() + " holds 3 Qcrit comparisons";
        EXPECT_NE(std::string(error.what()).find(expected), std::string::npos) << error.what();
    }

    // the same count with another worst
    seed_folder(102, {{102.5, 100}, {10.1, 10}}, 3.0);
    write(options.runs[1] / "figures.csv", "# zoset playback figures of the drawn points, seed 102\n"
                                           "figure,worst,points\nqcrit_error_pct,2,2\npw_case1_pct,3,300\n"
                                           "pw_case2_pct,1.5,50\npw_case34_ratio,0.5,400\n");
    EXPECT_THROW(check_inputs(options), std::runtime_error);
    EXPECT_FALSE(fs::exists(options.report));
}

// Two seeds by hand: 1.9/79 = 2.4051% and 1.8/60 = 3.0%, while 0.6 fC on 9 fC needs none; 3.0 + 0.5949 rounds up to 4.0
TEST_F(PlaybackCalibrate, TwoSeedsGiveTheHandComputedDelta)
{
    auto first = seed_folder(101, {{80.9, 79.0}, {9.6, 9.0}}, 3.0);
    auto second = seed_folder(102, {{120, 118}, {61.8, 60.0}}, 3.0);
    auto least_first = least_delta(read_qcrit_comparisons(first));
    auto least_second = least_delta(read_qcrit_comparisons(second));
    EXPECT_NEAR(least_first.pct, 2.405063291, 1e-8);
    EXPECT_EQ(least_first.name, "zs_inv_1 A (estimate, 5 fF, 150/50 ps)");
    EXPECT_NEAR(least_first.plain_pct, 6.666666667, 1e-8);
    EXPECT_NEAR(least_second.pct, 3.0, 1e-9);
    EXPECT_EQ(least_second.name, "zs_inv_1 gate: model A, ngspice A (gate)");

    auto statement = state_figure({least_first.pct, least_second.pct}, 0.5);
    EXPECT_NEAR(statement.worst, 3.0, 1e-9);
    EXPECT_NEAR(statement.spread, 0.594936709, 1e-8);
    EXPECT_DOUBLE_EQ(statement.stated, 4.0);
}

// Each seed has a gate at 5% plain within 1 fC, which states nothing
TEST_F(PlaybackCalibrate, DeltaComesFromTheNeededDeltaNotThePlainPercentage)
{
    CalibrationOptions options;
    const double qcrit[] = {1.9, 2.14, 2.0, 1.95, 2.1};
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, {{100 + qcrit[k], 100}, {8.4, 8.0}}, 3.0));
    options.report = dir / "calibration.md";
    options.config = config();
    std::ostringstream out;
    calibrate(options, out);
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.025);

    std::string report = zoset::read_text<std::runtime_error>(options.report);
    EXPECT_NE(report.find("| 102 | 2 | 5.00 | 2.14 | 300 | 3.00 |"), std::string::npos) << report;
    EXPECT_NE(report.find("| 102 | zs_inv_1 A (estimate, 5 fF, 150/50 ps) | 102.140 | 100.000 | 2.14 |"),
              std::string::npos)
        << report;
    EXPECT_NE(report.find("| Qcrit accuracy delta | 2.14% | 1.90% | 0.24% | 2.5% |"), std::string::npos) << report;
}

TEST_F(PlaybackCalibrate, RunOnTheSeedOfCiIsRefused)
{
    EXPECT_EQ(ci_seed, 1u);
    EXPECT_EQ(Options().seed, ci_seed);
    CalibrationOptions options;
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(k == 3 ? ci_seed : 101 + k, 2.0, 3.0));
    options.report = dir / "calibration.md";
    options.config = config();
    std::ostringstream out;
    try {
        calibrate(options, out);
        FAIL() << "the calibration went through";
    } catch (const std::runtime_error& error) {
        EXPECT_NE(std::string(error.what()).find(options.runs[3].string() + " was played back with seed 1"),
                  std::string::npos)
            << error.what();
    }
    EXPECT_FALSE(fs::exists(options.report));
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.02);

    // the command exits with 2 and names the folder
    std::string command = "'" ZOSET_BINARY "' --quiet --root '" ZOSET_SOURCE_DIR "' --build '" +
                          (dir / "build").string() + "' calibrate --report '" + options.report.string() + "' --config '" +
                          options.config.string() + "' --runs";
    for (const auto& folder : options.runs)
        command += " '" + folder.string() + "'";
    command += " 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    std::string output;
    char buffer[4096];
    std::size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0)
        output.append(buffer, count);
    int status = pclose(pipe);
    ASSERT_TRUE(WIFEXITED(status)) << output;
    EXPECT_EQ(WEXITSTATUS(status), 2) << output;
    EXPECT_NE(output.find(options.runs[3].string() + " was played back with seed 1"), std::string::npos) << output;
    EXPECT_FALSE(fs::exists(options.report));
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.02);
}

// 4.5 + 0.5 stays at the specification's 5%, and 4.51 + 0.51 is refused
TEST_F(PlaybackCalibrate, DeltaAtFivePercentIsStatedAndPastItRefused)
{
    CalibrationOptions options;
    options.report = dir / "calibration.md";
    options.config = config();
    const double at_limit[] = {4.0, 4.5, 4.25, 4.5, 4.0};
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, at_limit[k], 3.0));
    std::ostringstream out;
    calibrate(options, out);
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.05);

    options.runs.clear();
    fs::remove(options.report);
    options.config = config();
    const double past[] = {4.0, 4.51, 4.25, 4.5, 4.0};
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, past[k], 3.0));
    EXPECT_THROW(calibrate(options, out), std::runtime_error);
    EXPECT_FALSE(fs::exists(options.report));
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.02);
}

TEST_F(PlaybackCalibrate, EveryComparisonWithinOneFemtocoulombStatesNoDelta)
{
    CalibrationOptions options;
    for (unsigned k = 0; k < 5; ++k)
        options.runs.push_back(seed_folder(101 + k, {{100.5, 100}, {8.4, 8.0}}, 3.0));
    options.report = dir / "calibration.md";
    options.config = config();
    std::ostringstream out;
    EXPECT_THROW(calibrate(options, out), std::runtime_error);
    EXPECT_FALSE(fs::exists(options.report));
    EXPECT_DOUBLE_EQ(zoset::qcrit_delta(options.config), 0.02);
}

// The first bracket of every Qcrit bisection lies within 10% of the model's Qcrit
TEST(PlaybackDirect, BisectionStartsWithinTenPercentOfTheModel)
{
    CellRun run;
    run.cell = "zs_inv_1";
    run.netlist = fs::path(ZOSET_SOURCE_DIR) / "cells" / "spice" / "zs_inv_1.sp";
    run.ports.all = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    run.ports.inputs = {"A"};
    run.ports.output = "Y";
    run.data.vdd = 1.8;
    model::StateData state;
    state.state = "A";
    state.output_level = 0;
    state.vt_opposing = 0.48;
    run.data.states = {state};
    run.in_table.assign(1, true);
    run.modes.assign(1, model::Mode::Converged);
    Combo combo;
    combo.load_ff = 5;
    combo.tau_alpha_ps = 150;
    combo.tau_beta_ps = 50;
    combo.bracket_qcrit = 77.3;
    run.combos = {combo};
    Point point;
    point.q_fc = 150;
    point.load_ff = 5;
    point.tau_alpha_ps = 150;
    point.tau_beta_ps = 50;
    run.points = {point};

    ScratchFolder dir("zoset_bisection_deck");
    std::ofstream(dir / "header.spice") << "* header\n.temp 25\n";
    auto deck = build_deck(run, 0, ZOSET_SOURCE_DIR, dir / "header.spice", "cells.spice");
    std::smatch match;
    ASSERT_TRUE(std::regex_search(deck.text, match, std::regex(R"(let lo = ([0-9.e+-]+)\nlet hi = ([0-9.e+-]+)\n)")));
    double low = std::stod(match[1]) * 1e15;
    double high = std::stod(match[2]) * 1e15;
    EXPECT_NEAR(low, 0.9 * 77.3, 1e-9);
    EXPECT_NEAR(high, 1.1 * 77.3, 1e-9);
    EXPECT_NE(deck.text.find("echo zs kind=qcrit id=0"), std::string::npos);
}

}  // namespace
