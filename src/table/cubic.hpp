// The shape-preserving cubic that the lookup reads along a charge column
#pragma once
#include <cstddef>
#include <vector>

namespace zoset::table {

// The value at `at` of the monotone piecewise cubic Hermite through the nodes
// (x, y), on the interval from x[interval] to x[interval + 1], which must hold
// it. The slope at an inner node is the weighted harmonic mean of the secants on
// either side (Fritsch and Butland's weights for unequal steps), and zero where
// the two differ in sign or one is zero. The slope at an end node is the
// three-point end formula, zero where it differs in sign from the end secant, and
// held to three times that secant where the next secant turns. So the cubic keeps
// the nodes' monotonicity, is exact on a straight line and, with two nodes, is the
// straight line between them (Fritsch and Carlson, "Monotone Piecewise Cubic
// Interpolation", SIAM Journal on Numerical Analysis).
//
// Throws std::invalid_argument on fewer than two nodes, x and y of unequal size,
// x not strictly increasing, a value that is not finite, an interval past the
// last node or `at` outside the interval.
double monotone_cubic(const std::vector<double>& x, const std::vector<double>& y, std::size_t interval, double at);

}  // namespace zoset::table
