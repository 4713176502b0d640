#include "cli/answers.hpp"

#include "characterise/characterise.hpp"
#include "model/estimator.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace fs = std::filesystem;
using namespace zoset;
using namespace zoset::cli;

namespace {

constexpr double none = std::numeric_limits<double>::quiet_NaN();

// The recorded characterisation session of zs_inv_1
model::CellData recorded_cell()
{
    return recorded_inverter();
}

Point paper_point(const std::string& state, double q_fc)
{
    Point point;
    point.cell = "zs_inv_1";
    point.state = state;
    point.load_ff = 5;
    point.q_fc = q_fc;
    point.tau_alpha_ps = 150;
    point.tau_beta_ps = 50;
    return point;
}

Answer answered()
{
    Answer answer;
    answer.point = paper_point("A", 150);
    answer.output_level = 0;
    answer.mode = "converged";
    answer.kase = "case1";
    answer.glitch = true;
    answer.peak_v = 2.78908;
    answer.t1_ps = 41.2053;
    answer.t2_ps = 350.131;
    answer.pw_ps = 308.926;
    answer.qcrit_fc = 77.2964;
    answer.band = 0;
    answer.gate_qcrit_fc = 44.174;
    answer.gate_state = "!A";
    return answer;
}

std::string text_of(Command command, const Answer& answer)
{
    std::ostringstream text;
    write_text(text, command, answer);
    return text.str();
}

std::string csv_of(Command command, const std::vector<Answer>& answers)
{
    std::ostringstream text;
    write_csv(text, command, answers);
    return text.str();
}

// The second line of a CSV, split at commas outside quotes
std::vector<std::string> row_of(const std::string& csv, std::size_t index = 1)
{
    std::istringstream lines(csv);
    std::string line;
    for (std::size_t i = 0; i <= index; ++i)
        std::getline(lines, line);
    std::vector<std::string> fields;
    EXPECT_TRUE(split_csv_line(line, fields)) << line;
    return fields;
}

std::vector<std::string> columns_of(const std::string& csv)
{
    return row_of(csv, 0);
}

std::string column(const std::string& csv, const std::string& name, std::size_t index = 1)
{
    auto names = columns_of(csv);
    auto fields = row_of(csv, index);
    EXPECT_EQ(names.size(), fields.size());
    for (std::size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return fields.at(i);
    ADD_FAILURE() << "no column " << name;
    return "";
}

}  // namespace

TEST(CliAnswers, NodeVoltageOfAnOutputHeldHighIsMirrored)
{
    EXPECT_DOUBLE_EQ(node_voltage(2.193, 1, 1.8), 1.8 - 2.193);
    EXPECT_NEAR(node_voltage(2.193, 1, 1.8), -0.393, 1e-12);
    EXPECT_DOUBLE_EQ(node_voltage(2.193, 0, 1.8), 2.193);
}

TEST(CliAnswers, EstimatePeakOfAnOutputHighStateIsTheNodeVoltage)
{
    auto data = recorded_cell();
    Point point = paper_point("!A", 150);
    auto answer = estimate_point(data, point, model::Mode::Converged, 0.03);
    ASSERT_TRUE(answer.refused.empty()) << answer.refused;
    EXPECT_EQ(answer.output_level, 1);

    const model::StateData* state = nullptr;
    for (const auto& candidate : data.states)
        if (candidate.state == "!A")
            state = &candidate;
    ASSERT_NE(state, nullptr);
    auto result = model::estimate(model::make_node(*state, data.vdd, 5), {150, 150, 50}, model::Mode::Converged);
    EXPECT_GT(result.vgm, data.vdd);
    EXPECT_DOUBLE_EQ(answer.peak_v, data.vdd - result.vgm);
    EXPECT_LT(answer.peak_v, 0);

    // The output held low is not mirrored
    auto low = estimate_point(data, paper_point("A", 150), model::Mode::Converged, 0.03);
    ASSERT_TRUE(low.refused.empty()) << low.refused;
    EXPECT_GT(low.peak_v, data.vdd);
    EXPECT_NE(text_of(Command::Estimate, answer).find("peak -"), std::string::npos) << text_of(Command::Estimate, answer);
}

TEST(CliAnswers, EstimateWithoutGlitchHasNoCrossingsAndZeroWidth)
{
    auto answer = estimate_point(recorded_cell(), paper_point("A", 20), model::Mode::Converged, 0.03);
    ASSERT_TRUE(answer.refused.empty()) << answer.refused;
    EXPECT_EQ(answer.kase, "case4");
    EXPECT_FALSE(answer.glitch);
    EXPECT_TRUE(std::isnan(answer.t1_ps));
    EXPECT_TRUE(std::isnan(answer.t2_ps));
    EXPECT_EQ(answer.pw_ps, 0);
}

TEST(CliAnswers, EstimateFlagsTheBandAndRefusesAnUnknownState)
{
    auto data = recorded_cell();
    auto inside = estimate_point(data, paper_point("A", 80), model::Mode::Converged, 0.03);
    ASSERT_TRUE(inside.refused.empty()) << inside.refused;
    EXPECT_EQ(inside.band, 1);
    auto above = estimate_point(data, paper_point("A", 150), model::Mode::Converged, 0.03);
    EXPECT_EQ(above.band, 0);

    auto unknown = estimate_point(data, paper_point("B=1", 80), model::Mode::Converged, 0.03);
    EXPECT_EQ(unknown.refused, "zs_inv_1 has no input state 'B=1' (its states are !A, A)");
    EXPECT_EQ(unknown.band, -1);
    EXPECT_EQ(unknown.output_level, -1);
}

TEST(CliAnswers, EstimateRefusesAPeakPastTheStackTableAndKeepsItsQcrit)
{
    // Ten times the grid's largest charge, whose peak current the clamp at the table's end can't carry
    Point point = paper_point("A", 10000);
    point.load_ff = 1;
    point.tau_alpha_ps = point.tau_beta_ps = 10;
    auto answer = estimate_point(recorded_cell(), point, model::Mode::Converged, 0.03);
    EXPECT_NE(answer.refused.find("the clamp carries only"), std::string::npos) << answer.refused;
    EXPECT_GT(answer.qcrit_fc, 0);
    EXPECT_GT(answer.gate_qcrit_fc, 0);
    EXPECT_EQ(answer.band, -1);
    EXPECT_TRUE(std::isnan(answer.pw_ps));
    EXPECT_TRUE(std::isnan(answer.peak_v));
    std::string text = text_of(Command::Estimate, answer);
    EXPECT_NE(text.find("\nestimate: refused: "), std::string::npos) << text;
    EXPECT_NE(text.find("\nqcrit "), std::string::npos) << text;
}

TEST(CliAnswers, TextOfNoGlitchSaysNone)
{
    Answer answer = answered();
    answer.kase = "case4";
    answer.glitch = false;
    answer.peak_v = 0.122;
    answer.t1_ps = answer.t2_ps = none;
    answer.pw_ps = 0;
    std::string text = text_of(Command::Estimate, answer);
    EXPECT_NE(text.find("case case4 glitch 0 peak 0.1220 V t1 none t2 none pw 0.000 ps qcrit 77.296 fC band 0\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text_of(Command::Lookup, answer).find("glitch 0 t1 none t2 none pw 0.000 ps"), std::string::npos);
}

TEST(CliAnswers, CsvOfNoGlitchHasEmptyCrossingsAndZeroWidth)
{
    Answer answer = answered();
    answer.kase = "case4";
    answer.glitch = false;
    answer.t1_ps = answer.t2_ps = none;
    answer.pw_ps = 0;
    for (auto command : {Command::Estimate, Command::Lookup}) {
        std::string csv = csv_of(command, {answer});
        EXPECT_EQ(column(csv, "glitch"), "0");
        EXPECT_EQ(column(csv, "t1_ps"), "");
        EXPECT_EQ(column(csv, "t2_ps"), "");
        EXPECT_EQ(column(csv, "pw_ps"), "0");
        EXPECT_EQ(column(csv, "refused"), "");
    }
}

TEST(CliAnswers, RefusedRowKeepsItsPlaceAndReason)
{
    Answer refused;
    refused.point = paper_point("A", 80);
    refused.refused = "the grid cell reaches into the threshold band at 5 fF, 82 fC, tau 150/50 ps";
    refused.qcrit_fc = 77.2964;
    refused.band = 1;
    refused.gate_qcrit_fc = 44.174;
    refused.gate_state = "!A";
    std::string csv = csv_of(Command::Lookup, {answered(), refused, answered()});
    EXPECT_EQ(column(csv, "refused", 1), "");
    EXPECT_EQ(column(csv, "refused", 2), refused.refused);
    EXPECT_EQ(column(csv, "glitch", 2), "");
    EXPECT_EQ(column(csv, "pw_ps", 2), "");
    EXPECT_EQ(column(csv, "qcrit_fC", 2), "77.2964");
    EXPECT_EQ(column(csv, "band", 2), "1");
    EXPECT_EQ(column(csv, "q_fC", 3), "150");

    std::string text = text_of(Command::Lookup, refused);
    EXPECT_EQ(text, "lookup: refused: " + refused.refused + "\nqcrit 77.296 fC band 1\ngate qcrit 44.174 fC (!A)\n");
}

// With a state left out the gate's Qcrit is empty and the served minimum has its own columns and line
TEST(CliAnswers, IncompleteGateQcritIsNotWrittenAsTheGates)
{
    Answer answer = answered();
    answer.gate_qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    answer.gate_state.clear();
    answer.served_min_qcrit_fc = 78;
    answer.served_min_state = "!A";
    answer.gate_missing = {"A"};
    for (auto command : {Command::Estimate, Command::Lookup}) {
        std::string csv = csv_of(command, {answer});
        EXPECT_EQ(column(csv, "gate_qcrit_fC"), "");
        EXPECT_EQ(column(csv, "gate_state"), "");
        EXPECT_EQ(column(csv, "served_min_qcrit_fC"), "78");
        EXPECT_EQ(column(csv, "served_min_state"), "!A");
        EXPECT_EQ(column(csv, "gate_missing"), "A");
        std::string text = text_of(command, answer);
        EXPECT_NE(text.find("gate qcrit none (missing: A)\nserved min qcrit 78.000 fC (!A)\n"), std::string::npos)
            << text;
    }

    // An estimate over every state whose gate figure covers a left-out state says so
    answer = answered();
    answer.served_min_qcrit_fc = 78;
    answer.served_min_state = "A";
    answer.gate_unproved = {"!A"};
    answer.unproved = "zs_inv_1 !A is left out by modes.csv: a reason";
    std::string csv = csv_of(Command::Estimate, {answer});
    EXPECT_EQ(column(csv, "gate_qcrit_fC"), "44.174");
    EXPECT_EQ(column(csv, "gate_unproved"), "!A");
    EXPECT_EQ(column(csv, "unproved"), answer.unproved);
    std::string text = text_of(Command::Estimate, answer);
    EXPECT_NE(text.find("gate qcrit 44.174 fC (!A) unproved (left out: !A)\nserved min qcrit 78.000 fC (A)\n"),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("\nunproved: " + answer.unproved + "\n"), std::string::npos) << text;
}

TEST(CliAnswers, EstimateOfALeftOutStateIsAnsweredUnproved)
{
    ScratchFolder folder{"zoset_cli_answers"};
    std::ofstream(folder / "modes.csv") << "corner,cell,state,mode,reason\ntt,zs_inv_1,!A,none,misses\n";
    LeftOut left_out{folder / "modes.csv", table::read_cell_modes(folder / "modes.csv", "tt", "zs_inv_1")};
    auto data = recorded_cell();
    auto answer = estimate_point(data, paper_point("!A", 150), model::Mode::Converged, 0.03, left_out);
    EXPECT_TRUE(answer.refused.empty()) << answer.refused;
    EXPECT_EQ(answer.unproved, "zs_inv_1 !A is left out by " + (folder / "modes.csv").string() + ": misses");
    EXPECT_GT(answer.pw_ps, 0);
    EXPECT_GT(answer.gate_qcrit_fc, 0);
    EXPECT_EQ(answer.gate_unproved, std::vector<std::string>{"!A"});
    EXPECT_EQ(answer.served_min_state, "A");

    auto other = estimate_point(data, paper_point("A", 150), model::Mode::Converged, 0.03, left_out);
    EXPECT_TRUE(other.unproved.empty());
    EXPECT_EQ(other.gate_unproved, std::vector<std::string>{"!A"});
    EXPECT_EQ(other.served_min_qcrit_fc, other.qcrit_fc);
}

TEST(CliAnswers, BandIsAColumnAndAWord)
{
    Answer answer = answered();
    answer.band = 1;
    EXPECT_EQ(column(csv_of(Command::Estimate, {answer}), "band"), "1");
    EXPECT_EQ(column(csv_of(Command::Lookup, {answer}), "band"), "1");
    EXPECT_NE(text_of(Command::Lookup, answer).find("fC band 1\n"), std::string::npos);
    answer.band = 0;
    EXPECT_EQ(column(csv_of(Command::Lookup, {answer}), "band"), "0");
}

TEST(CliAnswers, ExtrapolatedIsSaidOnEveryLineAndInItsColumn)
{
    Answer answer = answered();
    answer.extrapolated = true;
    for (auto command : {Command::Estimate, Command::Lookup}) {
        std::istringstream lines(text_of(command, answer));
        std::string line;
        int count = 0;
        while (std::getline(lines, line)) {
            ++count;
            EXPECT_NE(line.find(" extrapolated"), std::string::npos) << line;
        }
        EXPECT_GE(count, 2);
        EXPECT_EQ(column(csv_of(command, {answer}), "extrapolated"), "extrapolated");
    }
    answer.refused = "a reason";
    EXPECT_EQ(text_of(Command::Lookup, answer).rfind("lookup: refused: a reason extrapolated\n", 0), 0u);
    answer.extrapolated = false;
    EXPECT_EQ(column(csv_of(Command::Lookup, {answer}), "extrapolated"), "");
}

TEST(CliAnswers, CsvColumnsNameTheirUnits)
{
    auto estimate = columns_of(csv_of(Command::Estimate, {answered()}));
    for (const char* name : {"load_fF", "q_fC", "tau_alpha_ps", "tau_beta_ps", "peak_V", "t1_ps", "t2_ps", "pw_ps",
                             "qcrit_fC", "gate_qcrit_fC", "band", "extrapolated", "refused"})
        EXPECT_NE(std::find(estimate.begin(), estimate.end(), name), estimate.end()) << name;
    auto lookup = columns_of(csv_of(Command::Lookup, {answered()}));
    EXPECT_EQ(std::find(lookup.begin(), lookup.end(), "peak_V"), lookup.end());
}

TEST(CliAnswers, EstimateFlagsAPeakPastTheRatingInItsCsvAndText)
{
    // Output low at 1.8 V: past the rating beyond 1.90 V, so the paper stimulus at 2.79 V is
    auto data = recorded_cell();
    auto past = estimate_point(data, paper_point("A", 150), model::Mode::Converged, 0.03);
    ASSERT_TRUE(past.refused.empty()) << past.refused;
    EXPECT_GT(past.peak_v, 1.9);
    EXPECT_EQ(past.past_rating, 1);
    auto within = estimate_point(data, paper_point("A", 20), model::Mode::Converged, 0.03);
    ASSERT_TRUE(within.refused.empty()) << within.refused;
    EXPECT_EQ(within.past_rating, 0);

    std::string csv = csv_of(Command::Estimate, {past, within});
    EXPECT_EQ(column(csv, "past_rating", 1), "1");
    EXPECT_EQ(column(csv, "past_rating", 2), "0");
    EXPECT_NE(text_of(Command::Estimate, past).find("\npast rating 1\n"), std::string::npos)
        << text_of(Command::Estimate, past);
    EXPECT_NE(text_of(Command::Estimate, within).find("\npast rating 0\n"), std::string::npos);
}

TEST(CliAnswers, PastRatingIsEmptyForARefusedPoint)
{
    Point point = paper_point("A", 10000);
    point.load_ff = 1;
    point.tau_alpha_ps = point.tau_beta_ps = 10;
    auto answer = estimate_point(recorded_cell(), point, model::Mode::Converged, 0.03);
    ASSERT_FALSE(answer.refused.empty());
    EXPECT_EQ(answer.past_rating, -1);
    EXPECT_EQ(column(csv_of(Command::Estimate, {answer}), "past_rating"), "");
    EXPECT_EQ(text_of(Command::Estimate, answer).find("past rating"), std::string::npos);
}

TEST(CliAnswers, LookupCarriesThePastRatingColumn)
{
    Answer answer = answered();
    answer.past_rating = 1;
    EXPECT_EQ(column(csv_of(Command::Lookup, {answer}), "past_rating"), "1");
    EXPECT_NE(text_of(Command::Lookup, answer).find("\npast rating 1\n"), std::string::npos);
    answer.past_rating = -1;
    answer.refused = "a reason";
    EXPECT_EQ(column(csv_of(Command::Lookup, {answer}), "past_rating"), "");
}

TEST(CliAnswers, LookupPointTakesThePastRatingOfItsRows)
{
    table::Grid grid;
    grid.loads_ff = {5};
    grid.charges_fc = {15, 20, 150, 200};
    grid.tau_alpha_ps = {150};
    grid.tau_beta_ps = {50};
    table::Build build;
    build.delta = 0.025;
    build.generator = "unit test";
    auto table = table::build(recorded_cell(), grid, build);
    const table::TableIndex index(table);

    auto past = lookup_point(index, paper_point("A", 170));
    ASSERT_TRUE(past.refused.empty()) << past.refused;
    EXPECT_EQ(past.past_rating, 1);
    auto within = lookup_point(index, paper_point("A", 18));
    ASSERT_TRUE(within.refused.empty()) << within.refused;
    EXPECT_EQ(within.past_rating, 0);
    auto outside = lookup_point(index, paper_point("A", 300));
    EXPECT_FALSE(outside.refused.empty());
    EXPECT_EQ(outside.past_rating, -1);
}
