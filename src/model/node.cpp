#include "model/node.hpp"

#include "model/cases.hpp"
#include "model/errors.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace zoset::model {

namespace {

bool all_finite(const std::vector<double>& values)
{
    return std::all_of(values.begin(), values.end(), [](double x) { return std::isfinite(x); });
}

}  // namespace

void check_node(const Node& node)
{
    if (!std::isfinite(node.vdd) || node.vdd <= 0)
        throw std::invalid_argument("node: vdd must be positive");
    if (!std::isfinite(node.c_ff) || node.c_ff <= 0)
        throw std::invalid_argument("node: capacitance must be positive");
    if (!std::isfinite(node.vt_opposing) || node.vt_opposing <= 0)
        throw std::invalid_argument("node: |VT| of the opposing device must be positive");
    size_t n = node.u.size();
    if (n < 2 || node.i_restore.size() != n || node.i_opposing.size() != n)
        throw std::invalid_argument("node: stack tables are empty or of unequal lengths");
    if (!all_finite(node.u) || !all_finite(node.i_restore) || !all_finite(node.i_opposing))
        throw std::invalid_argument("node: stack table holds a value that is not finite");
    for (size_t k = 1; k < n; ++k)
        if (!(node.u[k] > node.u[k - 1]))
            throw std::invalid_argument("node: stack table voltages are not ascending");
    if (node.u.front() > 0 || node.u.back() < node.vdd + kDiodeTurnOn - 1e-9)
        throw std::invalid_argument("node: stack table must span 0 to vdd + 0.6 V");
}

Node make_node(const StateData& state, double vdd, double load_ff)
{
    if (!std::isfinite(load_ff) || load_ff < 0)
        throw std::invalid_argument("node: load must be a capacitance of at least 0 fF");
    if (!std::isfinite(state.cd_ff) || state.cd_ff < 0)
        throw std::invalid_argument("node: state " + state.state + " has no valid cd");
    size_t n = state.v.size();
    if (state.i_pulldown.size() != n || state.i_pullup.size() != n)
        throw std::invalid_argument("node: state " + state.state + " has tables of unequal lengths");

    Node node;
    node.vdd = vdd;
    node.c_ff = state.cd_ff + load_ff;
    node.vt_opposing = state.vt_opposing;
    node.u.resize(n);
    node.i_restore.resize(n);
    node.i_opposing.resize(n);
    if (state.output_level == 0) {
        node.u = state.v;
        node.i_restore = state.i_pulldown;
        node.i_opposing = state.i_pullup;
    } else if (state.output_level == 1) {
        for (size_t k = 0; k < n; ++k) {
            size_t from = n - 1 - k;
            node.u[k] = vdd - state.v[from];
            node.i_restore[k] = -state.i_pullup[from];
            node.i_opposing[k] = -state.i_pulldown[from];
        }
    } else {
        throw std::invalid_argument("node: state " + state.state + " has output level "
                                    + std::to_string(state.output_level));
    }
    check_node(node);
    return node;
}

double table_current(const std::vector<double>& u, const std::vector<double>& current, double at_u)
{
    if (!(at_u >= u.front()) || !(at_u <= u.back()))
        throw PeakOutsideTable("node voltage " + std::to_string(at_u) + " V is outside the stack table ("
                               + std::to_string(u.front()) + " to " + std::to_string(u.back()) + " V)");
    size_t k = std::upper_bound(u.begin(), u.end(), at_u) - u.begin();
    if (k >= u.size())
        return current.back();
    if (k == 0)
        k = 1;
    double fraction = (at_u - u[k - 1]) / (u[k] - u[k - 1]);
    return current[k - 1] + fraction * (current[k] - current[k - 1]);
}

double restoring_current(const Node& node, double at_u)
{
    return table_current(node.u, node.i_restore, at_u);
}

double total_current(const Node& node, double at_u)
{
    return table_current(node.u, node.i_restore, at_u) + table_current(node.u, node.i_opposing, at_u);
}

}  // namespace zoset::model
