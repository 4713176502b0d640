#include "model/estimator.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using namespace zoset::model;

namespace {

constexpr double kJust = 1e-9;   // V, just past a limit

}  // namespace

// |VT| = 0.45 V < 0.6 V: case 3 up to vdd + |VT|, case 2 up to vdd + 0.6 V
TEST(ModelCases, CaseTwoPresentBelowTheDiodeVoltage)
{
    CaseLimits limits = case_limits(1.8, 0.45);
    EXPECT_DOUBLE_EQ(limits.half, 0.9);
    EXPECT_DOUBLE_EQ(limits.case3_top, 2.25);
    EXPECT_TRUE(limits.has_case2);
    EXPECT_DOUBLE_EQ(limits.case2_top, 2.4);

    EXPECT_EQ(classify(0.9 - kJust, limits), Case::Case4);
    EXPECT_EQ(classify(0.9, limits), Case::Case3);
    EXPECT_EQ(classify(2.25 - kJust, limits), Case::Case3);
    EXPECT_EQ(classify(2.25, limits), Case::Case2);
    EXPECT_EQ(classify(2.4 - kJust, limits), Case::Case2);
    EXPECT_EQ(classify(2.4, limits), Case::Case1);
    EXPECT_EQ(classify(3.5, limits), Case::Case1);
}

// |VT| = 0.75 V > 0.6 V: the diode turns on first, case 3 ends at vdd + 0.6 V and
// there is no case 2 at all
TEST(ModelCases, CaseTwoAbsentAboveTheDiodeVoltage)
{
    CaseLimits limits = case_limits(1.8, 0.75);
    EXPECT_DOUBLE_EQ(limits.case3_top, 2.4);
    EXPECT_FALSE(limits.has_case2);

    EXPECT_EQ(classify(0.9 - kJust, limits), Case::Case4);
    EXPECT_EQ(classify(0.9, limits), Case::Case3);
    EXPECT_EQ(classify(2.4 - kJust, limits), Case::Case3);
    EXPECT_EQ(classify(2.4, limits), Case::Case1);
    EXPECT_EQ(classify(2.55 + kJust, limits), Case::Case1);   // just past vdd + |VT|
    for (double peak = 0.0; peak < 4.0; peak += 0.01)
        EXPECT_NE(classify(peak, limits), Case::Case2) << "peak " << peak;
}

TEST(ModelCases, AtExactlyTheDiodeVoltageThereIsNoCaseTwo)
{
    CaseLimits limits = case_limits(1.6, 0.6);
    EXPECT_FALSE(limits.has_case2);
    EXPECT_DOUBLE_EQ(limits.case3_top, 2.2);
    EXPECT_EQ(classify(2.2 - kJust, limits), Case::Case3);
    EXPECT_EQ(classify(2.2, limits), Case::Case1);
}

TEST(ModelCases, Names)
{
    for (Mode mode : {Mode::Paper, Mode::Converged, Mode::Node})
        EXPECT_EQ(mode_from_string(to_string(mode)), mode);
    for (Case kase : {Case::Case1, Case::Case2, Case::Case3, Case::Case4})
        EXPECT_EQ(from_string<Case>(to_string(kase)), kase);
    EXPECT_EQ(to_string(Mode::Converged), "converged");
    EXPECT_EQ(to_string(Case::Case2), "case2");
    EXPECT_EQ(from_string<Mode>("node"), Mode::Node);
}

TEST(ModelCases, UnknownModeNameThrows)
{
    EXPECT_THROW(mode_from_string("exact"), std::invalid_argument);
    EXPECT_THROW(from_string<Mode>("Paper"), std::invalid_argument);
    EXPECT_THROW(mode_from_string(""), std::invalid_argument);
    EXPECT_THROW(case_from_string("case5"), std::invalid_argument);
}

// e = max(delta*qcrit, drive * 1 fC), with either term the greater
TEST(ModelCases, BandMargin)
{
    EXPECT_DOUBLE_EQ(band_margin_fc(80, 0.02, 1), 1.6);
    EXPECT_DOUBLE_EQ(band_margin_fc(10, 0.02, 1), 1.0);
    EXPECT_DOUBLE_EQ(band_margin_fc(51, 0.02, 1), 1.02);
    EXPECT_DOUBLE_EQ(band_margin_fc(49, 0.02, 1), 1.0);
    EXPECT_DOUBLE_EQ(band_margin_fc(500, 0, 1), 1.0);
    EXPECT_THROW(band_margin_fc(0, 0.02, 1), std::invalid_argument);
    EXPECT_THROW(band_margin_fc(-10, 0.02, 1), std::invalid_argument);
    EXPECT_THROW(band_margin_fc(std::nan(""), 0.02, 1), std::invalid_argument);
    EXPECT_THROW(band_margin_fc(80, -0.01, 1), std::invalid_argument);
    EXPECT_THROW(band_margin_fc(80, 1, 1), std::invalid_argument);
    EXPECT_THROW(band_margin_fc(80, std::nan(""), 1), std::invalid_argument);
}

// Qcrit 80 fC at 2%: e = 1.6 fC, band 78.4 to 96 fC
TEST(ModelCases, ThresholdBandWithTheRelativeMargin)
{
    const double qcrit = 80, delta = 0.02;
    EXPECT_FALSE(in_threshold_band(78.39, qcrit, delta, 1, Case::Case4));
    EXPECT_TRUE(in_threshold_band(78.41, qcrit, delta, 1, Case::Case4));
    EXPECT_TRUE(in_threshold_band(85, qcrit, delta, 1, Case::Case3));
    EXPECT_TRUE(in_threshold_band(95.99, qcrit, delta, 1, Case::Case3));
    EXPECT_FALSE(in_threshold_band(96.01, qcrit, delta, 1, Case::Case3));
    EXPECT_FALSE(in_threshold_band(85, qcrit, delta, 1, Case::Case2));
    EXPECT_FALSE(in_threshold_band(85, qcrit, delta, 1, Case::Case1));
}

// Qcrit 10 fC at 2%: the 1 fC floor rules, band 9 to 20 fC where 2% alone gives 9.8 to 12 fC
TEST(ModelCases, ThresholdBandWithTheFloor)
{
    const double qcrit = 10, delta = 0.02;
    EXPECT_FALSE(in_threshold_band(8.99, qcrit, delta, 1, Case::Case4));
    EXPECT_TRUE(in_threshold_band(9.01, qcrit, delta, 1, Case::Case4));
    EXPECT_TRUE(in_threshold_band(9.5, qcrit, delta, 1, Case::Case4));
    EXPECT_TRUE(in_threshold_band(15, qcrit, delta, 1, Case::Case3));
    EXPECT_TRUE(in_threshold_band(19.99, qcrit, delta, 1, Case::Case3));
    EXPECT_FALSE(in_threshold_band(20.01, qcrit, delta, 1, Case::Case3));
    EXPECT_FALSE(in_threshold_band(15, qcrit, delta, 1, Case::Case2));
    EXPECT_FALSE(in_threshold_band(15, qcrit, delta, 1, Case::Case1));
}

TEST(ModelCases, ThresholdBandRejectsBadInput)
{
    EXPECT_THROW(in_threshold_band(85, 0, 0.02, 1, Case::Case3), std::invalid_argument);
    EXPECT_THROW(in_threshold_band(85, 80, -0.01, 1, Case::Case3), std::invalid_argument);
    EXPECT_THROW(in_threshold_band(std::nan(""), 80, 0.02, 1, Case::Case3), std::invalid_argument);
    EXPECT_THROW(in_threshold_band(85, std::nan(""), 0.02, 1, Case::Case1), std::invalid_argument);
}

// The floor scales with the drive: on drive 4, 4 fC against 4% of 30.92 fC
// (1.2368 fC), and the relative term rules once it passes k fC
TEST(ModelCases, BandMarginFloorScalesWithTheDrive)
{
    EXPECT_DOUBLE_EQ(band_margin_fc(30.92, 0.04, 4), 4.0);
    EXPECT_DOUBLE_EQ(band_margin_fc(30.92, 0.04, 1), 0.04 * 30.92);
    EXPECT_DOUBLE_EQ(band_margin_fc(7.73, 0.04, 1), 1.0);
    // just past the floor on drive 8: 4% of 201 fC is 8.04 fC, of 199 fC 7.96 fC
    EXPECT_DOUBLE_EQ(band_margin_fc(201, 0.04, 8), 0.04 * 201);
    EXPECT_DOUBLE_EQ(band_margin_fc(199, 0.04, 8), 8.0);
    EXPECT_THROW(band_margin_fc(30.92, 0.04, 0), std::invalid_argument);
    EXPECT_THROW(band_margin_fc(30.92, 0.04, -4), std::invalid_argument);
}

// The band of drive k at k times the charge and Qcrit is the drive-1 band:
// zs_nand2_1 A&!B at 1.5 fF, 10/10 ps has Qcrit 7.73 fC, and 11 fC lies in its
// band; on drive 4 the same point is 44 fC against 30.92 fC
TEST(ModelCases, ThresholdBandOfDriveKIsTheDriveOneBandScaled)
{
    const double delta = 0.04;
    for (int drive : {1, 2, 4, 8}) {
        const double qcrit = 7.73 * drive;
        EXPECT_TRUE(in_threshold_band(11.0 * drive, qcrit, delta, drive, Case::Case3)) << drive;
        // band top 7.73 + 10 = 17.73 fC per unit drive
        EXPECT_TRUE(in_threshold_band(17.72 * drive, qcrit, delta, drive, Case::Case3)) << drive;
        EXPECT_FALSE(in_threshold_band(17.74 * drive, qcrit, delta, drive, Case::Case3)) << drive;
        // band bottom 6.73 fC per unit drive
        EXPECT_FALSE(in_threshold_band(6.72 * drive, qcrit, delta, drive, Case::Case4)) << drive;
        EXPECT_TRUE(in_threshold_band(6.74 * drive, qcrit, delta, drive, Case::Case4)) << drive;
        EXPECT_TRUE(in_band_charges(11.0 * drive, qcrit, delta, drive)) << drive;
        EXPECT_FALSE(in_band_charges(17.74 * drive, qcrit, delta, drive)) << drive;
    }
    // with a floor of 1 fC on drive 4 the band would end at 43.29 fC, below 44 fC
    EXPECT_FALSE(in_band_charges(44, 30.92, delta, 1));
    EXPECT_TRUE(in_band_charges(44, 30.92, delta, 4));
    EXPECT_THROW(in_band_charges(44, 30.92, delta, 0), std::invalid_argument);
    EXPECT_THROW(in_threshold_band(44, 30.92, delta, 0, Case::Case3), std::invalid_argument);
}

TEST(ModelCases, GateMinimumIndependentOfOrder)
{
    std::vector<std::string> states{"!A&!B", "!A&B", "A&!B", "A&B"};
    std::vector<StateQcrit> found{{"!A&!B", 91.5}, {"!A&B", 77.2}, {"A&!B", 80.4}, {"A&B", 64.9}};

    GateQcrit forward = gate_minimum(found, states);
    std::vector<StateQcrit> reversed(found.rbegin(), found.rend());
    GateQcrit backward = gate_minimum(reversed, states);
    for (const GateQcrit& result : {forward, backward}) {
        EXPECT_TRUE(result.complete);
        EXPECT_TRUE(result.missing.empty());
        EXPECT_DOUBLE_EQ(result.qcrit_fc, 64.9);
        EXPECT_EQ(result.state, "A&B");
    }
}

// Design review row 7: with the least state left out, the minimum of the rest
// looks safer and names the wrong state, so the result is marked incomplete
TEST(ModelCases, GateMinimumWithTheLeastStateMissing)
{
    std::vector<std::string> states{"!A&!B", "!A&B", "A&!B", "A&B"};
    std::vector<StateQcrit> found{{"!A&!B", 91.5}, {"!A&B", 77.2}, {"A&!B", 80.4}};

    GateQcrit result = gate_minimum(found, states);
    EXPECT_FALSE(result.complete);
    ASSERT_EQ(result.missing.size(), 1u);
    EXPECT_EQ(result.missing[0], "A&B");
    EXPECT_EQ(result.state, "!A&B");   // least of the states found, not the gate's minimum
}

TEST(ModelCases, GateMinimumRejectsBadInput)
{
    std::vector<std::string> states{"!A", "A"};
    EXPECT_THROW(gate_minimum({}, states), std::invalid_argument);
    EXPECT_THROW(gate_minimum({{"A=2", 50}}, states), std::invalid_argument);
    EXPECT_THROW(gate_minimum({{"!A", 50}, {"!A", 60}}, states), std::invalid_argument);
    EXPECT_THROW(gate_minimum({{"!A", std::nan("")}}, states), std::invalid_argument);
    EXPECT_THROW(gate_minimum({{"!A", 50}}, {"!A", "!A"}), std::invalid_argument);
}

TEST(ModelCases, GateMinimumTieGoesToTheFirstListedState)
{
    std::vector<std::string> states{"!A", "A"};
    EXPECT_EQ(gate_minimum({{"A", 50}, {"!A", 50}}, states).state, "!A");
    EXPECT_EQ(gate_minimum({{"!A", 50}, {"A", 50}}, states).state, "!A");
}

// At 1.80 V an output held low leaves the rating where the opposing pfet's
// junction is 0.1 V forward biased, one held high where the restoring pfet's
// VDS reaches 1.95 V
TEST(ModelCases, RatingLimitAtTheLimitAndJustPastItInBothPolarities)
{
    EXPECT_NEAR(rating_limit_u(1.8, 0), 1.9, 1e-12);
    EXPECT_DOUBLE_EQ(rating_limit_u(1.8, 1), 1.95);

    EXPECT_FALSE(past_rating(1.9, 1.8, 0));
    EXPECT_TRUE(past_rating(1.9 + kJust, 1.8, 0));
    EXPECT_FALSE(past_rating(1.95, 1.8, 1));
    EXPECT_TRUE(past_rating(1.95 + kJust, 1.8, 1));

    // Between the two limits only the output held low is past
    EXPECT_TRUE(past_rating(1.93, 1.8, 0));
    EXPECT_FALSE(past_rating(1.93, 1.8, 1));
    EXPECT_FALSE(past_rating(0.9, 1.8, 0));
}

TEST(ModelCases, RatingLimitFollowsTheSupply)
{
    // 1.60 V: the forward bias rules both polarities
    EXPECT_NEAR(rating_limit_u(1.6, 0), 1.7, 1e-12);
    EXPECT_NEAR(rating_limit_u(1.6, 1), 1.9, 1e-12);

    // 1.95 V: every peak past the far rail is past the rating
    EXPECT_DOUBLE_EQ(rating_limit_u(1.95, 0), 1.95);
    EXPECT_DOUBLE_EQ(rating_limit_u(1.95, 1), 1.95);
    EXPECT_TRUE(past_rating(1.95 + kJust, 1.95, 0));
}

TEST(ModelCases, RatingLimitRefusesBadInput)
{
    EXPECT_THROW(rating_limit_u(0, 0), std::invalid_argument);
    EXPECT_THROW(rating_limit_u(std::nan(""), 1), std::invalid_argument);
    EXPECT_THROW(rating_limit_u(1.8, 2), std::invalid_argument);
    EXPECT_THROW(rating_limit_u(1.8, -1), std::invalid_argument);
    EXPECT_THROW(past_rating(std::nan(""), 1.8, 0), std::invalid_argument);
    EXPECT_THROW(past_rating(INFINITY, 1.8, 1), std::invalid_argument);
}
