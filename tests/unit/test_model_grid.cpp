#include "model/errors.hpp"
#include "model/grid.hpp"

#include <gtest/gtest.h>

#include <algorithm>

using namespace zoset::model;

TEST(ModelGrid, DefaultGridScalesWithDrive)
{
    Grid unit = default_grid(1);
    Grid eight = default_grid(8);

    EXPECT_EQ(unit.loads_ff, (std::vector<double>{1, 1.5, 2, 3, 5, 7, 10, 15, 20, 30, 40, 50}));
    ASSERT_EQ(eight.loads_ff.size(), unit.loads_ff.size());
    for (std::size_t i = 0; i < unit.loads_ff.size(); ++i)
        EXPECT_EQ(eight.loads_ff[i], 8 * unit.loads_ff[i]);
    ASSERT_EQ(unit.charges_fc.size(), eight.charges_fc.size());
    for (std::size_t i = 0; i < unit.charges_fc.size(); ++i)
        EXPECT_EQ(eight.charges_fc[i], 8 * unit.charges_fc[i]);

    EXPECT_EQ(unit.charges_fc.front(), 10);
    EXPECT_EQ(unit.charges_fc.back(), 1000);
    EXPECT_EQ(eight.charges_fc.front(), 80);
    EXPECT_EQ(eight.charges_fc.back(), 8000);
    EXPECT_NE(std::find(unit.charges_fc.begin(), unit.charges_fc.end(), 150),
              unit.charges_fc.end());
    // The E24 series: 24 steps a decade, each 6% to 16%
    EXPECT_EQ(unit.charges_fc.size(), 49u);
    for (std::size_t i = 1; i < unit.charges_fc.size(); ++i) {
        double step = unit.charges_fc[i] / unit.charges_fc[i - 1];
        EXPECT_GT(step, 1.06);
        EXPECT_LT(step, 1.16);
    }

    EXPECT_EQ(eight.tau_alpha_ps, unit.tau_alpha_ps);
    EXPECT_EQ(eight.tau_beta_ps, unit.tau_beta_ps);
    EXPECT_THROW(default_grid(0), ModelError);
    EXPECT_THROW(sample_grid(0), ModelError);
}

TEST(ModelGrid, TauGridIsTheFullRectangle)
{
    // Equal axes, so every tau_alpha = tau_beta pair is a grid point
    Grid grid = default_grid(2);
    const std::vector<double> taus = {10, 15, 20, 30, 50, 65, 80, 100, 125, 150, 200, 250, 300};
    EXPECT_EQ(grid.tau_alpha_ps, taus);
    EXPECT_EQ(grid.tau_beta_ps, taus);
}

TEST(ModelGrid, SampleGridIsSmall)
{
    Grid grid = sample_grid(4);
    EXPECT_EQ(grid.loads_ff, (std::vector<double>{4, 20, 80}));
    EXPECT_EQ(grid.charges_fc, default_grid(4).charges_fc);
    EXPECT_EQ(grid.tau_alpha_ps, (std::vector<double>{50, 150, 300}));
    EXPECT_EQ(grid.tau_beta_ps, (std::vector<double>{50, 150, 300}));
}
