// The monotone cubic that the lookup reads along a charge column
#include "table/cubic.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <stdexcept>
#include <vector>

using zoset::table::monotone_cubic;

namespace {

const std::vector<double> steps = {0, 1, 2, 3};
const std::vector<double> concave = {0, 3, 4, 4.5};

}  // namespace

// Secants 3, 1 and 0.5 on unit steps. The inner slopes are the harmonic means
// 6 / (3/3 + 3/1) = 1.5 and 6 / (3/1 + 3/0.5) = 2/3, and at the middle of the
// inner interval the Hermite weights are 1/2, 1/8, 1/2 and -1/8, so the value is
// 1.5 + 0.1875 + 2 - 1/12 = 3.6041667, above the straight line's 3.5. The end
// slope is ((2 + 1) 3 - 1) / 2 = 4, so the middle of the first interval is
// 0.5 + 1.5 - 0.1875 = 1.8125. By hand from the nodes.
TEST(TableCubic, ConcaveNodesByHand)
{
    EXPECT_NEAR(monotone_cubic(steps, concave, 1, 1.5), 3.6041666666666667, 1e-12);
    EXPECT_NEAR(monotone_cubic(steps, concave, 0, 0.5), 1.8125, 1e-12);
}

// The same nodes in the other order give the mirrored value
TEST(TableCubic, NodesInEitherOrderGiveTheMirroredValue)
{
    const std::vector<double> reversed = {4.5, 4, 3, 0};
    EXPECT_NEAR(monotone_cubic(steps, reversed, 1, 1.5), 3.6041666666666667, 1e-12);
    EXPECT_NEAR(monotone_cubic(steps, reversed, 2, 2.5), 1.8125, 1e-12);
    const std::vector<double> convex = {0, 0.5, 1.5, 4.5};
    const std::vector<double> convex_reversed = {4.5, 1.5, 0.5, 0};
    EXPECT_NEAR(monotone_cubic(steps, convex, 1, 1.25), monotone_cubic(steps, convex_reversed, 1, 1.75), 1e-12);
}

// On unequal steps the weights tell the two sides apart. Steps 1 and 2 with
// secants 2 and 0.5: the inner slope is (5 + 4) / (5/2 + 4/0.5) = 6/7 with the
// longer step's weight 2 * 2 + 1 = 5 on the left secant, where the weights the
// other way round give 0.75. The end slope is ((2 + 2) 2 - 0.5) / 3 = 2.5, so the
// middle of the first interval is 2.5/8 + 1 - 6/56 = 1.2053571, and 1.21875 with
// the weights swapped. By hand from the nodes.
TEST(TableCubic, UnequalStepsWeighTheSecantsByTheFarStep)
{
    EXPECT_NEAR(monotone_cubic({0, 1, 3}, {0, 2, 3}, 0, 0.5), 2.5 / 8 + 1 - 6.0 / 56, 1e-12);
    EXPECT_NEAR(2.5 / 8 + 1 - 6.0 / 56, 1.2053571, 1e-7);
}

// A straight line comes back exactly on unequal steps, in the first, an inner and the last interval
TEST(TableCubic, StraightLineIsExact)
{
    const std::vector<double> x = {0, 0.3, 1.1, 1.5, 2.6};
    std::vector<double> y;
    for (double value : x)
        y.push_back(2 - 5 * value);
    for (auto [interval, at] : {std::pair{0u, 0.1}, std::pair{2u, 1.37}, std::pair{3u, 2.2}})
        EXPECT_NEAR(monotone_cubic(x, y, interval, at), 2 - 5 * at, 1e-12);
}

// Two nodes give the straight line between them
TEST(TableCubic, TwoNodesAreLinear)
{
    EXPECT_NEAR(monotone_cubic({1, 3}, {10, 4}, 0, 2.5), 5.5, 1e-12);
}

// Where the secants change sign the inner slope is zero, so the cubic stays
// within its nodes: at the middle of 0 to 1 with end slope 2 it is 0.25 + 0.5
TEST(TableCubic, TurningNodesKeepTheCubicWithinThem)
{
    EXPECT_NEAR(monotone_cubic({0, 1, 2}, {0, 1, 0}, 0, 0.5), 0.75, 1e-12);
    for (double at = 0; at <= 1; at += 0.05) {
        double value = monotone_cubic({0, 1, 2}, {0, 1, 0}, 0, at);
        EXPECT_GE(value, 0);
        EXPECT_LE(value, 1);
    }
}

// The end slope ((2 + 1) 1 + 6) / 2 = 4.5 is held to three times the end secant
// where the next secant turns, so the middle of the first interval is 3/8 + 1/2;
// just inside the hold (the next secant -2, end slope 2.5) it is 5/16 + 1/2. The
// same nodes turned upside down give the negated values.
TEST(TableCubic, EndSlopeIsHeldToThreeTimesTheEndSecant)
{
    EXPECT_NEAR(monotone_cubic({0, 1, 2}, {0, 1, -5}, 0, 0.5), 0.875, 1e-12);
    EXPECT_NEAR(monotone_cubic({0, 1, 2}, {0, 1, -1}, 0, 0.5), 0.8125, 1e-12);
    EXPECT_NEAR(monotone_cubic({0, 1, 2}, {0, -1, 5}, 0, 0.5), -0.875, 1e-12);
    EXPECT_NEAR(monotone_cubic({0, 1, 2}, {0, -1, 1}, 0, 0.5), -0.8125, 1e-12);
}

// An end slope of the other sign than the end secant is set to zero: secants 1
// and 4 give ((2 + 1) 1 - 4) / 2 = -0.5, and the inner slope is 6 / (3/1 + 3/4)
// = 1.6, so the first interval's middle is 1/2 - 1/8 * 1.6
TEST(TableCubic, EndSlopeAgainstTheEndSecantIsZero)
{
    EXPECT_NEAR(monotone_cubic({0, 1, 2}, {0, 1, 5}, 0, 0.5), 0.5 - 0.125 * 1.6, 1e-12);
}

// The interval's ends are valid abscissae, and a hair outside them is refused
TEST(TableCubic, ValueAtTheEndsAndJustOutside)
{
    EXPECT_DOUBLE_EQ(monotone_cubic(steps, concave, 1, 1), 3);
    EXPECT_DOUBLE_EQ(monotone_cubic(steps, concave, 1, 2), 4);
    EXPECT_THROW(monotone_cubic(steps, concave, 1, std::nextafter(1.0, 0.0)), std::invalid_argument);
    EXPECT_THROW(monotone_cubic(steps, concave, 1, std::nextafter(2.0, 3.0)), std::invalid_argument);
    EXPECT_NO_THROW(monotone_cubic(steps, concave, 2, 3));
    EXPECT_THROW(monotone_cubic(steps, concave, 3, 3), std::invalid_argument);
}

// Garbled nodes fail
TEST(TableCubic, GarbledNodesFail)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(monotone_cubic({1}, {1}, 0, 1), std::invalid_argument);
    EXPECT_THROW(monotone_cubic({}, {}, 0, 1), std::invalid_argument);
    EXPECT_THROW(monotone_cubic({0, 1, 2}, {0, 1}, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(monotone_cubic({0, 1, 1}, {0, 1, 2}, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(monotone_cubic({0, 2, 1}, {0, 1, 2}, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(monotone_cubic({0, 1, 2}, {0, nan, 2}, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(monotone_cubic({0, nan, 2}, {0, 1, 2}, 0, 0.5), std::invalid_argument);
    EXPECT_THROW(monotone_cubic({0, 1, 2}, {0, 1, 2}, 0, nan), std::invalid_argument);
}
