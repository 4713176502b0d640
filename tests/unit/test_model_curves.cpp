#include "model/estimator.hpp"
#include "model_nodes.hpp"

#include <gtest/gtest.h>

#include <cmath>

using namespace zoset::model;
using zoset::test::linear_node;

namespace {

// The piecewise-linear stack of the model's tests (Rn = 2 kohm, knee 0.4 V,
// K4 = 0.04 mA/V, |VT| 0.7 V) with its curves holding falling_ff below vdd/2,
// falling_above_ff above it and returning_ff throughout
Node curved(double falling_ff, double falling_above_ff, double returning_ff)
{
    Node node = linear_node(0.4, 2, 0.04, falling_ff, 0.7);
    for (std::size_t k = 1; k < node.charge_u.size(); ++k) {
        double c = node.charge_u[k] <= 0.9 + 1e-9 ? falling_ff : falling_above_ff;
        node.charge_falling[k] = node.charge_falling[k - 1] + 0.1 * c;
        node.charge_returning[k] = returning_ff * node.charge_u[k];
    }
    return node;
}

}  // namespace

// Before the peak the node sees the falling curve, after it the returning one,
// so swapping the two moves t1 and Qcrit with the falling curve and the width
// with the returning one, in both orders
TEST(ModelCurves, NodeModeTakesEachCurveInItsDirection)
{
    for (auto [small, large] : {std::pair{2.0, 4.0}, std::pair{4.0, 2.0}}) {
        SCOPED_TRACE("falling " + std::to_string(small) + " fF, returning " + std::to_string(large) + " fF");
        Node mixed = curved(small, small, large);
        Node same = curved(small, small, small);
        EXPECT_NEAR(qcrit(mixed, 150, 50, Mode::Node), qcrit(same, 150, 50, Mode::Node), 0.011);

        Strike strike{2 * qcrit(same, 150, 50, Mode::Node), 150, 50};
        Estimate m = estimate(mixed, strike, Mode::Node);
        Estimate s = estimate(same, strike, Mode::Node);
        ASSERT_TRUE(m.glitch && s.glitch);
        EXPECT_NEAR(m.t1_ps, s.t1_ps, 1e-3);
        EXPECT_NEAR(m.vgm, s.vgm, 1e-6);
        if (large > small)
            EXPECT_GT(m.t2_ps, s.t2_ps + 5);
        else
            EXPECT_LT(m.t2_ps, s.t2_ps - 5);
    }
}

// Converged mode takes Qcrit and t1 from the falling curve between the rail and
// vdd/2 alone, whatever the curve holds above it, in both orders
TEST(ModelCurves, ConvergedQcritRestsOnTheSwingToHalf)
{
    for (auto [below, above] : {std::pair{2.0, 6.0}, std::pair{6.0, 2.0}}) {
        SCOPED_TRACE("below " + std::to_string(below) + " fF, above " + std::to_string(above) + " fF");
        Node split = curved(below, above, 3);
        Node uniform = curved(below, below, 3);
        double q = qcrit(split, 150, 50, Mode::Converged);
        EXPECT_NEAR(q, qcrit(uniform, 150, 50, Mode::Converged), 0.011);
        EXPECT_NEAR(q, qcrit(split, 150, 50, Mode::Node), 0.02 * q);

        // Above Qcrit the peak sees the curve past vdd/2 too, here in case 3
        Strike strike{1.15 * q, 150, 50};
        Estimate c = estimate(split, strike, Mode::Converged);
        Estimate u = estimate(uniform, strike, Mode::Converged);
        ASSERT_EQ(c.kase, Case::Case3);
        ASSERT_EQ(u.kase, Case::Case3);
        EXPECT_NEAR(c.t1_ps, u.t1_ps, 1e-6);
        if (above > below)
            EXPECT_LT(c.vgm, u.vgm - 0.02);
        else
            EXPECT_GT(c.vgm, u.vgm + 0.02);
    }
}

// With each curve uniform but the two unequal, converged mode's closed forms and
// node mode's integration see the same C on each edge and agree as on one C
TEST(ModelCurves, ConvergedAgainstNodeWithUnequalCurves)
{
    for (auto [falling, returning] : {std::pair{3.0, 7.0}, std::pair{7.0, 3.0}})
        for (double q : {75.0, 100.0, 150.0}) {
            SCOPED_TRACE("falling " + std::to_string(falling) + " fF, returning " + std::to_string(returning) +
                         " fF, q " + std::to_string(q));
            zoset::test::expect_converged_matches_node(curved(falling, falling, returning), Strike{q, 150, 50});
        }
}

// The load adds to every step of both curves
TEST(ModelCurves, LoadAddsToBothCurves)
{
    Node node = curved(2, 3, 4);
    node.load_ff = 5;
    EXPECT_NEAR(swing_capacitance(node, Direction::Falling, 0, 0.9), 7, 1e-9);
    EXPECT_NEAR(swing_capacitance(node, Direction::Falling, 0, 1.8), 7.5, 1e-9);
    EXPECT_NEAR(swing_capacitance(node, Direction::Returning, 2.5, 0.9), 9, 1e-9);
    EXPECT_NEAR(local_capacitance(node, Direction::Falling, 1.25), 8, 1e-9);
    EXPECT_NEAR(local_capacitance(node, Direction::Falling, -0.5), 7, 1e-9);
    EXPECT_NEAR(curve_charge(node, Direction::Falling, 1.35), 0.9 * 2 + 0.45 * 3, 1e-9);
    EXPECT_THROW(curve_charge(node, Direction::Returning, node.charge_u.back() + 0.01), PeakOutsideTable);
}

// Above the case 3 limit the falling node takes C band by band from the returning
// curve. Here the curve holds one C up to 2.6 V and another past it, as where a
// node between series devices stops following the output, and converged mode
// meets node mode's integration on the local C, in both orders.
TEST(ModelCurves, ConvergedReturnsThroughTheClampOnTheLocalCurve)
{
    for (auto [near_rail, far] : {std::pair{4.0, 1.0}, std::pair{1.0, 4.0}})
        for (double q : {50.0, 70.0}) {
            SCOPED_TRACE("returning " + std::to_string(near_rail) + " fF to 2.6 V and " + std::to_string(far) +
                         " fF past it, q " + std::to_string(q));
            Node node = curved(2, 2, near_rail);
            for (std::size_t k = 1; k < node.charge_u.size(); ++k) {
                double c = node.charge_u[k] <= 2.6 + 1e-9 ? near_rail : far;
                node.charge_returning[k] = node.charge_returning[k - 1] + 0.1 * c;
            }
            Strike strike{q, 10, 10};
            Estimate n = estimate(node, strike, Mode::Node);
            ASSERT_EQ(n.kase, Case::Case1);
            ASSERT_GT(n.vgm, 3.0);
            zoset::test::expect_converged_matches_node(node, strike);
        }
}
