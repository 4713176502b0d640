#include "liberty/nldm_grid.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

namespace zoset::liberty {

namespace {

void check_axis(const std::vector<double>& axis, const char* name)
{
    if (axis.size() < 2)
        throw LibertyError(std::string("table axis ") + name + " has fewer than two values");
    for (std::size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]))
            throw LibertyError(std::string("table axis ") + name + " holds a value that is not finite");
        if (k > 0 && !(axis[k] > axis[k - 1]))
            throw LibertyError(std::string("table axis ") + name + " is not strictly increasing");
    }
}

// Interval k with axis[k] <= x <= axis[k + 1]; outside the axis throws
std::size_t interval_of(const std::vector<double>& axis, double x, const char* name)
{
    if (!(x >= axis.front() && x <= axis.back())) {
        std::ostringstream text;
        text << "point " << x << " lies outside the " << name << " axis (" << axis.front() << " to "
             << axis.back() << ")";
        throw LibertyError(text.str());
    }
    auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    std::size_t k = static_cast<std::size_t>(upper - axis.begin());
    if (k == 0)
        return 0;
    return std::min(k - 1, axis.size() - 2);
}

}  // namespace

void check_table(const Table& table)
{
    check_axis(table.transitions_ps, "transition");
    check_axis(table.loads_ff, "load");
    if (table.values_ps.size() != table.transitions_ps.size())
        throw LibertyError("table has " + std::to_string(table.values_ps.size()) + " rows for " +
                           std::to_string(table.transitions_ps.size()) + " transitions");
    for (const auto& row : table.values_ps) {
        if (row.size() != table.loads_ff.size())
            throw LibertyError("table row has " + std::to_string(row.size()) + " values for " +
                               std::to_string(table.loads_ff.size()) + " loads");
        for (double value : row)
            if (!std::isfinite(value))
                throw LibertyError("table holds a value that is not finite");
    }
}

double interpolate(const Table& table, double transition_ps, double load_ff)
{
    check_table(table);
    std::size_t i = interval_of(table.transitions_ps, transition_ps, "transition");
    std::size_t j = interval_of(table.loads_ff, load_ff, "load");

    double x0 = table.transitions_ps[i], x1 = table.transitions_ps[i + 1];
    double y0 = table.loads_ff[j], y1 = table.loads_ff[j + 1];
    double u = (transition_ps - x0) / (x1 - x0);
    double v = (load_ff - y0) / (y1 - y0);
    const auto& values = table.values_ps;
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
           u * v * values[i + 1][j + 1];
}

double round_significant(double value, int digits)
{
    if (value == 0 || !std::isfinite(value))
        return value;
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return std::stod(text.str());
}

std::vector<double> geometric_axis(double first, double last, int count)
{
    if (count < 2 || !(first > 0) || !(last > first) || !std::isfinite(last))
        throw LibertyError("a geometric axis needs 0 < first < last and at least two points");
    std::vector<double> axis;
    for (int k = 0; k < count; ++k) {
        double value = first * std::pow(last / first, static_cast<double>(k) / (count - 1));
        axis.push_back(round_significant(value, 6));
    }
    axis.front() = round_significant(first, 6);
    axis.back() = round_significant(last, 6);
    return axis;
}

double allowed_error(double simulated_ps, const Limits& limits)
{
    return std::max(limits.percent / 100.0 * std::fabs(simulated_ps), limits.ps);
}

bool Point::operator<(const Point& other) const
{
    if (transition_ps != other.transition_ps)
        return transition_ps < other.transition_ps;
    return load_ff < other.load_ff;
}

bool Point::operator==(const Point& other) const
{
    return transition_ps == other.transition_ps && load_ff == other.load_ff;
}

std::vector<Point> cell_centres(const std::vector<double>& transitions_ps, const std::vector<double>& loads_ff)
{
    std::vector<Point> centres;
    for (std::size_t i = 0; i + 1 < transitions_ps.size(); ++i)
        for (std::size_t j = 0; j + 1 < loads_ff.size(); ++j)
            centres.push_back({(transitions_ps[i] + transitions_ps[i + 1]) / 2, (loads_ff[j] + loads_ff[j + 1]) / 2});
    return centres;
}

Point geometric_centre(const std::vector<double>& transitions_ps, const std::vector<double>& loads_ff, std::size_t i,
                       std::size_t j)
{
    return {std::sqrt(transitions_ps.at(i) * transitions_ps.at(i + 1)), std::sqrt(loads_ff.at(j) * loads_ff.at(j + 1))};
}

BetweenReport check_between(const Table& table, const std::map<Point, double>& simulated, const Limits& limits)
{
    check_table(table);
    BetweenReport report;

    // Error over its bound at one point, a miss recorded
    auto judge = [&](std::size_t i, std::size_t j, const Point& point, double simulated_ps) {
        if (!std::isfinite(simulated_ps))
            throw LibertyError("the simulated value at a centre is not finite");
        double table_ps = interpolate(table, point.transition_ps, point.load_ff);
        double allowed = allowed_error(simulated_ps, limits);
        double error = std::fabs(table_ps - simulated_ps);
        report.worst_ratio = std::max(report.worst_ratio, error / allowed);
        if (error > allowed)
            report.misses.push_back({i, j, point, table_ps, simulated_ps, allowed});
        return error / allowed;
    };

    for (std::size_t i = 0; i + 1 < table.transitions_ps.size(); ++i) {
        for (std::size_t j = 0; j + 1 < table.loads_ff.size(); ++j) {
            Point centre{(table.transitions_ps[i] + table.transitions_ps[i + 1]) / 2,
                         (table.loads_ff[j] + table.loads_ff[j + 1]) / 2};
            auto found = simulated.find(centre);
            if (found == simulated.end()) {
                std::ostringstream text;
                text << "no simulated value at the centre " << centre.transition_ps << " ps, " << centre.load_ff
                     << " fF";
                throw LibertyError(text.str());
            }
            double ratio = judge(i, j, centre, found->second);
            if (ratio <= off_centre_share || ratio > 1)
                continue;

            Point off = geometric_centre(table.transitions_ps, table.loads_ff, i, j);
            auto second = simulated.find(off);
            if (second == simulated.end())
                report.wanted.push_back(off);
            else
                judge(i, j, off, second->second);
        }
    }
    return report;
}

Axes refine(const Axes& axes, const std::vector<BetweenMiss>& misses)
{
    std::set<std::size_t> split_transitions, split_loads;
    for (const auto& miss : misses) {
        if (miss.i + 1 >= axes.transitions_ps.size() || miss.j + 1 >= axes.loads_ff.size())
            throw LibertyError("a miss names an interval outside the grid");
        split_transitions.insert(miss.i);
        split_loads.insert(miss.j);
    }

    auto split = [](const std::vector<double>& axis, const std::set<std::size_t>& intervals) {
        std::vector<double> refined;
        for (std::size_t k = 0; k < axis.size(); ++k) {
            refined.push_back(axis[k]);
            if (intervals.count(k)) {
                double middle = round_significant((axis[k] + axis[k + 1]) / 2, 6);
                if (middle > axis[k] && middle < axis[k + 1])
                    refined.push_back(middle);
            }
        }
        return refined;
    };
    return {split(axes.transitions_ps, split_transitions), split(axes.loads_ff, split_loads)};
}

}  // namespace zoset::liberty
