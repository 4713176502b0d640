// Number formats shared by the decks and reports
#include "common/text.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <limits>

TEST(CommonText, NumberKeepsItsSignificantDigits)
{
    EXPECT_EQ(zoset::number(1.03333333333e-10), "1.03333333e-10");
    EXPECT_EQ(zoset::number(0.123456789, 6), "0.123457");
    EXPECT_EQ(zoset::number(25), "25");
}

TEST(CommonText, FixedRoundsAndWritesAMissingFigureAsNotAvailable)
{
    EXPECT_EQ(zoset::fixed(4.8682, 2), "4.87");
    EXPECT_EQ(zoset::fixed(-0.005, 1), "-0.0");
    EXPECT_EQ(zoset::fixed(std::numeric_limits<double>::quiet_NaN(), 3), "n/a");
}
