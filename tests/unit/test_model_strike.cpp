#include "model/strike.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <stdexcept>

using namespace zoset::model;

namespace {

// Equation 1 in long double, accurate enough near equal time constants to check the series
long double plain_current(long double q, long double ta, long double tb, long double t)
{
    return q / (ta - tb) * (std::exp(-t / ta) - std::exp(-t / tb));
}

}  // namespace

TEST(ModelStrike, EqualTausGiveTheLimit)
{
    Strike s{150, 100, 100};
    EXPECT_TRUE(near_equal_taus(s));
    for (double t : {1.0, 50.0, 100.0, 400.0, 2000.0})
        EXPECT_NEAR(strike_current(s, t), 150 * t / 1e4 * std::exp(-t / 100), 1e-15);

    double t_peak = 0;
    EXPECT_NEAR(strike_peak(s, &t_peak), 150 / (100 * std::exp(1.0)), 1e-15);
    EXPECT_NEAR(t_peak, 100, 1e-12);
    EXPECT_NEAR(strike_charge_after(s, 0), 150, 1e-12);
    EXPECT_NEAR(strike_charge_after(s, 200), 150 * 3 * std::exp(-2.0), 1e-12);
}

TEST(ModelStrike, WithinOnePercentTheSeriesMatchesEquation1)
{
    Strike s{150, 100, 99.5};
    ASSERT_TRUE(near_equal_taus(s));
    for (double t : {1.0, 30.0, 99.0, 250.0, 1200.0}) {
        double exact = static_cast<double>(plain_current(150, 100, 99.5, t));
        EXPECT_NEAR(strike_current(s, t), exact, 1e-13 * exact) << "t = " << t;
    }

    // Peak time and the charge after it, against the same forms in long double
    double t_peak = 0;
    strike_peak(s, &t_peak);
    long double expected_peak = 100.0L * 99.5L / 0.5L * std::log(100.0L / 99.5L);
    EXPECT_NEAR(t_peak, static_cast<double>(expected_peak), 1e-10);
    long double charge = 150.0L / 0.5L * (100.0L * std::exp(-150.0L / 100) - 99.5L * std::exp(-150.0L / 99.5L));
    EXPECT_NEAR(strike_charge_after(s, 150), static_cast<double>(charge), 1e-10);
}

TEST(ModelStrike, SeriesAndPlainFormsMeetAtTheOnePercentLimit)
{
    Strike inside{150, 100, 99.001};
    Strike outside{150, 100, 98.999};
    ASSERT_TRUE(near_equal_taus(inside));
    ASSERT_FALSE(near_equal_taus(outside));
    for (double t : {20.0, 100.0, 500.0}) {
        double a = static_cast<double>(plain_current(150, 100, 99.001L, t));
        double b = static_cast<double>(plain_current(150, 100, 98.999L, t));
        EXPECT_NEAR(strike_current(inside, t), a, 1e-12 * a) << "t = " << t;
        EXPECT_NEAR(strike_current(outside, t), b, 1e-12 * b) << "t = " << t;
    }
}

TEST(ModelStrike, SwappedTausAreTheSameStrike)
{
    Strike s{150, 150, 50};
    Strike swapped{150, 50, 150};
    for (double t : {5.0, 82.4, 300.0})
        EXPECT_EQ(strike_current(s, t), strike_current(swapped, t));
    double t1 = 0, t2 = 0;
    EXPECT_EQ(strike_peak(s, &t1), strike_peak(swapped, &t2));
    EXPECT_EQ(t1, t2);
    EXPECT_EQ(strike_charge_after(s, 100), strike_charge_after(swapped, 100));
}

TEST(ModelStrike, PaperPulsePeak)
{
    // 150 fC, 150 ps, 50 ps: Tmax = 75 ln 3 = 82.396 ps, Imax = 1.5 (3^-0.5 - 3^-1.5) = 0.57735 mA
    double t_peak = 0;
    double peak = strike_peak(Strike{150, 150, 50}, &t_peak);
    EXPECT_NEAR(t_peak, 75 * std::log(3.0), 1e-12);
    EXPECT_NEAR(peak, 1.5 * (std::pow(3.0, -0.5) - std::pow(3.0, -1.5)), 1e-12);
    EXPECT_NEAR(strike_charge_after(Strike{150, 150, 50}, 0), 150, 1e-12);
}

TEST(ModelStrike, FallTimes)
{
    Strike s{150, 150, 50};
    double t = strike_fall_time(s, 0.2);
    EXPECT_GT(t, 82.4);
    EXPECT_NEAR(strike_current(s, t), 0.2, 1e-12);

    // Equations 9 and 14 drop the tau_beta term: 150 ln(1.5/0.2)
    EXPECT_NEAR(strike_fall_time_paper(s, 0.2), 150 * std::log(7.5), 1e-12);

    // Where the taus are nearly equal In diverges, so the exact time is used
    Strike equal{150, 100, 100};
    EXPECT_EQ(strike_fall_time_paper(equal, 0.2), strike_fall_time(equal, 0.2));
    EXPECT_THROW(strike_fall_time(s, 0.6), std::invalid_argument);
}

TEST(ModelStrike, RejectsAStrikeWithoutChargeOrTime)
{
    EXPECT_THROW(strike_current(Strike{0, 150, 50}, 10), std::invalid_argument);
    EXPECT_THROW(strike_current(Strike{150, -1, 50}, 10), std::invalid_argument);
    EXPECT_THROW(strike_current(Strike{150, 150, NAN}, 10), std::invalid_argument);
}

TEST(ModelStrike, PointFaultAtEachLimitAndJustPastIt)
{
    EXPECT_EQ(point_fault(0, {150, 150, 50}), "");
    EXPECT_EQ(point_fault(-1e-3, {150, 150, 50}), "load -0.001 fF is negative");
    EXPECT_EQ(point_fault(5, {1e-6, 1e-6, 1e-6}), "");
    EXPECT_EQ(point_fault(5, {0, 150, 50}), "charge 0 fC is not positive");
    EXPECT_EQ(point_fault(5, {150, 0, 50}), "tau_alpha 0 ps is not positive");
    EXPECT_EQ(point_fault(5, {150, 150, -1}), "tau_beta -1 ps is not positive");
    EXPECT_EQ(point_fault(std::nan(""), {150, 150, 50}), "load is not a number");
    EXPECT_EQ(point_fault(5, {150, INFINITY, 50}), "tau_alpha is not a number");
}
