#include "common/files.hpp"
#include "common/project.hpp"
#include "common/text.hpp"
#include "playback/bench.hpp"
#include "playback/calibrate.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <stdexcept>
#include <string>

namespace fs = std::filesystem;
using namespace zoset::playback;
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

    fs::path seed_folder(unsigned seed, double qcrit_pct, double case1_pct)
    {
        fs::path folder = dir / ("seed_" + std::to_string(seed));
        std::ostringstream figures;
        figures << "# zoset playback figures of the drawn points, seed " << seed << "\n"
                << "figure,worst,points\n"
                << "qcrit_error_pct," << qcrit_pct << ",40\n"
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

// The first bracket of every Qcrit bisection lies within 10% of the model's Qcrit
TEST(PlaybackDirect, BisectionStartsWithinTenPercentOfTheModel)
{
    CellRun run;
    run.cell = "zs_inv_1";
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
