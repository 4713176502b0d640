#include "liberty/energy.hpp"

#include <cmath>
#include <sstream>

namespace zoset::liberty {

namespace {

// nW times ps in fJ
constexpr double fj_per_nw_ps = 1e-6;

double edge_energy(const EdgeSample& edge, const EdgeSample& other, bool output_rises, double vdd)
{
    double target = output_rises ? vdd : 0.0;
    if (!(std::fabs(edge.output_end_v - target) <= settled_share * vdd)) {
        std::ostringstream text;
        text << "the output ends at " << edge.output_end_v << " V, not within " << settled_share * 100
             << "% of vdd of " << target << " V, so the window misses part of its energy";
        throw LibertyError(text.str());
    }
    double leakage_fj = (edge.start_power_nw * edge.input_mid_ps +
                         other.start_power_nw * (edge.window_ps - edge.input_mid_ps)) *
                        fj_per_nw_ps;
    return edge.supply_fj - leakage_fj - (output_rises ? edge.load_fj : 0.0);
}

}  // namespace

EdgeEnergies internal_energies(const ArcSample& sample, bool output_follows_input, double vdd)
{
    if (!(vdd > 0))
        throw LibertyError("the energy of an edge needs a positive vdd");
    double on_input_rise = edge_energy(sample.input_rise, sample.input_fall, output_follows_input, vdd);
    double on_input_fall = edge_energy(sample.input_fall, sample.input_rise, !output_follows_input, vdd);
    if (output_follows_input)
        return {on_input_rise, on_input_fall};
    return {on_input_fall, on_input_rise};
}

double allowed_energy(double simulated_fj, const EnergyBound& bound)
{
    return std::max(bound.percent / 100.0 * std::fabs(simulated_fj), bound.fj);
}

double EnergyComparison::ratio() const
{
    return std::fabs(table_fj - simulated_fj) / allowed_fj;
}

std::vector<EnergyComparison> compare_energy(const Table& table, const std::map<Point, double>& fresh,
                                             const EnergyBound& bound)
{
    if (fresh.empty())
        throw LibertyError("an energy check needs at least one point");
    std::vector<EnergyComparison> comparisons;
    for (const auto& [point, simulated] : fresh) {
        if (!std::isfinite(simulated))
            throw LibertyError("a fresh energy is not finite");
        comparisons.push_back({point, interpolate(table, point.transition_ps, point.load_ff), simulated,
                               allowed_energy(simulated, bound)});
    }
    return comparisons;
}

std::pair<Point, Point> energy_check_points(const Table& rise_power, const Table& fall_power,
                                            const std::map<Point, EdgeEnergies>& centres, const EnergyBound& bound)
{
    check_table(rise_power);
    if (rise_power.transitions_ps != fall_power.transitions_ps || rise_power.loads_ff != fall_power.loads_ff)
        throw LibertyError("the power tables of an arc do not share one grid");
    Point corner{rise_power.transitions_ps.back(), rise_power.loads_ff.back()};

    Point worst;
    double worst_ratio = -1;
    for (const auto& centre : cell_centres(rise_power.transitions_ps, rise_power.loads_ff)) {
        auto found = centres.find(centre);
        if (found == centres.end()) {
            std::ostringstream text;
            text << "no arc-run energy at the centre " << centre.transition_ps << " ps, " << centre.load_ff << " fF";
            throw LibertyError(text.str());
        }
        std::map<Point, double> rise{{centre, found->second.rise_fj}}, fall{{centre, found->second.fall_fj}};
        double ratio = std::max(compare_energy(rise_power, rise, bound).front().ratio(),
                                compare_energy(fall_power, fall, bound).front().ratio());
        if (ratio > worst_ratio) {
            worst = centre;
            worst_ratio = ratio;
        }
    }
    return {corner, worst};
}

}  // namespace zoset::liberty
