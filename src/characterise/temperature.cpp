#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"

#include <algorithm>
#include <cmath>

namespace zoset::characterise {

namespace {

void check_alike(const model::CellData& a, const model::CellData& b)
{
    std::string name = a.cell + " at " + detail::number(a.temp_c) + " and " + detail::number(b.temp_c) + " C: ";
    if (a.cell != b.cell || a.corner != b.corner || a.process != b.process || a.vdd != b.vdd ||
        a.netlist_sha256 != b.netlist_sha256 || a.drive != b.drive)
        throw CharacteriseError(name + "the tables are not of the same cell, corner, vdd, netlist and drive");
    if (a.states.size() != b.states.size())
        throw CharacteriseError(name + "the tables hold different states");
    for (std::size_t s = 0; s < a.states.size(); ++s) {
        const auto& x = a.states[s];
        const auto& y = b.states[s];
        if (x.state != y.state || x.output_level != y.output_level || x.v.empty() || y.v.empty() ||
            x.i_pulldown.size() != x.v.size() || x.i_pullup.size() != x.v.size() ||
            y.i_pulldown.size() != y.v.size() || y.i_pullup.size() != y.v.size())
            throw CharacteriseError(name + "state " + x.state + " differs in name, level or table length");
        if (x.v != a.states[0].v || y.v != b.states[0].v)
            throw CharacteriseError(name + "state " + x.state + " has voltages of its own");
    }
    if (a.cg_ff.size() != b.cg_ff.size() ||
        !std::equal(a.cg_ff.begin(), a.cg_ff.end(), b.cg_ff.begin(),
                    [](const auto& p, const auto& q) { return p.first == q.first; }))
        throw CharacteriseError(name + "the tables hold different input pins");
}

double blend(double a, double b, double weight) { return a + weight * (b - a); }

}  // namespace

bool temperature_extrapolated(double temp_c) { return temp_c < grid_temp_min_c || temp_c > grid_temp_max_c; }

model::CellData at_temperature(const std::vector<model::CellData>& grid, double temp_c)
{
    if (grid.empty())
        throw CharacteriseError("no device tables to take a temperature from");
    if (!std::isfinite(temp_c))
        throw CharacteriseError("temperature is not a number");

    std::vector<const model::CellData*> sorted;
    for (const auto& table : grid) {
        if (table.extrapolated)
            throw CharacteriseError(table.cell + " at " + detail::number(table.temp_c) +
                                    " C is itself extrapolated, so it cannot be a grid table");
        check_alike(grid.front(), table);
        sorted.push_back(&table);
    }
    std::sort(sorted.begin(), sorted.end(), [](auto* a, auto* b) { return a->temp_c < b->temp_c; });
    for (std::size_t i = 1; i < sorted.size(); ++i)
        if (sorted[i]->temp_c == sorted[i - 1]->temp_c)
            throw CharacteriseError(grid.front().cell + " has two tables at " + detail::number(sorted[i]->temp_c) +
                                    " C");

    for (const auto* table : sorted)
        if (table->temp_c == temp_c)
            return *table;
    if (sorted.size() < 2)
        throw CharacteriseError(grid.front().cell + " has a table only at " + detail::number(sorted[0]->temp_c) +
                                " C, so " + detail::number(temp_c) + " C cannot be reached");

    // The two nearest grid tables: the bracketing pair, or the end pair outside the grid
    std::size_t upper = 1;
    while (upper + 1 < sorted.size() && sorted[upper]->temp_c < temp_c)
        ++upper;
    const model::CellData& a = *sorted[upper - 1];
    const model::CellData& b = *sorted[upper];
    double weight = (temp_c - a.temp_c) / (b.temp_c - a.temp_c);

    // Each temperature's tables are cut where its own clamp carries the grid's
    // largest strike, so the two are blended over the voltages they share
    const std::vector<double>& va = a.states[0].v;
    const std::vector<double>& vb = b.states[0].v;
    double low = std::max(va.front(), vb.front());
    double high = std::min(va.back(), vb.back());
    auto first_at = [](const std::vector<double>& v, double at) {
        for (std::size_t k = 0; k < v.size(); ++k)
            if (std::fabs(v[k] - at) < 1e-6)
                return k;
        return v.size();
    };
    std::size_t from_a = first_at(va, low), from_b = first_at(vb, low);
    std::size_t count = first_at(va, high) + 1 - from_a;
    if (from_a >= va.size() || from_b >= vb.size() || first_at(va, high) >= va.size() || from_b + count > vb.size() ||
        std::fabs(vb[from_b + count - 1] - high) > 1e-6)
        throw CharacteriseError(a.cell + " at " + detail::number(a.temp_c) + " and " + detail::number(b.temp_c) +
                                " C: the tables share no stretch of the voltage grid");

    model::CellData result = a;
    result.temp_c = temp_c;
    result.extrapolated = temp_c < sorted.front()->temp_c || temp_c > sorted.back()->temp_c ||
                          temperature_extrapolated(temp_c);
    for (auto& [pin, value] : result.cg_ff)
        value = blend(a.cg_ff.at(pin), b.cg_ff.at(pin), weight);
    for (std::size_t s = 0; s < result.states.size(); ++s) {
        auto& state = result.states[s];
        const auto& x = a.states[s];
        const auto& y = b.states[s];
        state.v.assign(va.begin() + static_cast<std::ptrdiff_t>(from_a),
                       va.begin() + static_cast<std::ptrdiff_t>(from_a + count));
        state.i_pulldown.resize(count);
        state.i_pullup.resize(count);
        for (std::size_t k = 0; k < count; ++k) {
            state.i_pulldown[k] = blend(x.i_pulldown[from_a + k], y.i_pulldown[from_b + k], weight);
            state.i_pullup[k] = blend(x.i_pullup[from_a + k], y.i_pullup[from_b + k], weight);
        }
        state.cd_ff = blend(x.cd_ff, y.cd_ff, weight);

        // Curves point by point over the voltages from the rail that both hold
        std::size_t shared = std::min(x.charge_u.size(), y.charge_u.size());
        state.charge_u.assign(x.charge_u.begin(), x.charge_u.begin() + static_cast<std::ptrdiff_t>(shared));
        state.charge_falling.resize(shared);
        state.charge_returning.resize(shared);
        for (std::size_t k = 0; k < shared; ++k) {
            state.charge_falling[k] = blend(x.charge_falling[k], y.charge_falling[k], weight);
            state.charge_returning[k] = blend(x.charge_returning[k], y.charge_returning[k], weight);
        }
        state.vt_opposing = blend(x.vt_opposing, y.vt_opposing, weight);
        state.vdsat_model = blend(x.vdsat_model, y.vdsat_model, weight);
    }
    return result;
}

}  // namespace zoset::characterise
