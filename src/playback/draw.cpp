#include "model/cases.hpp"
#include "playback/bench.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <stdexcept>

namespace zoset::playback {

const char* source_name(Source source)
{
    switch (source) {
    case Source::Table: return "table";
    case Source::Lookup: return "lookup";
    case Source::Estimate: return "estimate";
    case Source::Case2: return "case2_search";
    case Source::Case3: return "case3_search";
    }
    return "?";
}

model::Node node_of(const CellRun& run, std::size_t state, double load_ff)
{
    return model::make_node(run.data.states[state], run.data.vdd, load_ff);
}

Point point_at(std::size_t state, int combo, Source source, double load_ff, double q_fc, double tau_alpha_ps,
               double tau_beta_ps)
{
    Point point;
    point.state = state;
    point.combo = combo;
    point.source = source;
    point.load_ff = load_ff;
    point.q_fc = q_fc;
    point.tau_alpha_ps = tau_alpha_ps;
    point.tau_beta_ps = tau_beta_ps;
    return point;
}

std::vector<double> charges_past_band(double qcrit_fc, double delta, int drive)
{
    double top = qcrit_fc + 10 * model::band_margin_fc(qcrit_fc, delta, drive);
    std::vector<double> charges;
    for (double factor : {1.01, 1.025, 1.04, 1.06, 1.09, 1.12, 1.2, 1.3, 1.45})
        charges.push_back(top * factor);
    return charges;
}

std::vector<double> estimate_charges(double qcrit_fc, double delta, int drive)
{
    double margin = model::band_margin_fc(qcrit_fc, delta, drive);
    std::vector<double> charges;
    for (double factor : {0.5, 0.85})
        charges.push_back((qcrit_fc - margin) * factor);
    charges.push_back(qcrit_fc);
    charges.push_back(qcrit_fc + 3 * margin);
    for (double q : charges_past_band(qcrit_fc, delta, drive))
        charges.push_back(q);
    double top = qcrit_fc + 10 * margin;
    for (double factor : {1.7, 2.5, 4.0})
        charges.push_back(top * factor);
    return charges;
}

std::vector<std::size_t> one_sided_intervals(const table::TableIndex& index, const std::string& state,
                                             const std::vector<double>& charges, double load_ff,
                                             double tau_alpha_ps, double tau_beta_ps)
{
    std::vector<std::size_t> intervals;
    for (std::size_t i = 0; i + 1 < charges.size(); ++i) {
        double middle = std::sqrt(charges[i] * charges[i + 1]);
        if (table::lookup(index, state, load_ff, middle, tau_alpha_ps, tau_beta_ps).ok)
            intervals.push_back(i);
    }
    return intervals;
}

std::vector<double> lookup_charges(const std::vector<double>& charges, const std::vector<std::size_t>& intervals,
                                   int count, Draw& draw)
{
    std::vector<double> drawn;
    if (intervals.empty() || count <= 0)
        return drawn;
    std::size_t taken = std::min<std::size_t>(static_cast<std::size_t>(count), intervals.size());
    for (std::size_t j = 0; j < taken; ++j) {
        // one interval from each of `taken` equal stretches of the list
        double where = (static_cast<double>(j) + draw()) * intervals.size() / taken;
        std::size_t i = intervals[std::min(intervals.size() - 1, static_cast<std::size_t>(where))];
        if (i + 1 >= charges.size())
            throw std::invalid_argument("a charge interval lies past the axis");
        double f = 0.2 + 0.6 * draw();
        drawn.push_back(charges[i] * std::pow(charges[i + 1] / charges[i], f));
    }
    return drawn;
}

namespace {

void other_modes(Point& point, const model::Node& node, double delta, int drive)
{
    model::Strike strike{point.q_fc, point.tau_alpha_ps, point.tau_beta_ps};
    try {
        auto paper = model::estimate(node, strike, model::Mode::Paper);
        point.paper_pw = paper.pw_ps;
        point.paper_unconverged = paper.peak_unconverged;
    } catch (const model::ModelError& error) {
        point.paper_pw = nan;
        point.paper_failure = error.what();
    }
    try {
        auto converged = model::estimate(node, strike, model::Mode::Converged);
        double qc = model::qcrit(node, point.tau_alpha_ps, point.tau_beta_ps, model::Mode::Converged);
        point.converged_pw = converged.pw_ps;
        point.converged_band = model::in_threshold_band(point.q_fc, qc, delta, drive, converged.kase);
    } catch (const model::ModelError&) {
        point.converged_pw = nan;
    }
}


// The lookup's answer at a point, or its refusal
void lookup_into(Point& point, const table::TableIndex& index, const std::string& state)
{
    auto result = table::lookup(index, state, point.load_ff, point.q_fc, point.tau_alpha_ps, point.tau_beta_ps);
    if (result.ok) {
        point.model_pw = result.pw_ps;
        point.model_case = result.glitch ? "glitch" : "case4";
    } else {
        point.model_case = "refused";
        point.refusal = result.reason;
    }
}

}  // namespace

// Estimates, Case 2 points and every point of a state that the table leaves
// out take their case, band and width from the state's mode; table rows and
// lookups keep theirs
bool model_at(Point& point, const CellRun& run, double delta)
{
    auto node = node_of(run, point.state, point.load_ff);
    model::Strike strike{point.q_fc, point.tau_alpha_ps, point.tau_beta_ps};
    try {
        auto estimate = model::estimate(node, strike, run.modes[point.state]);
        double qc = model::qcrit(node, point.tau_alpha_ps, point.tau_beta_ps, run.modes[point.state]);
        point.model_pw_unwritten = estimate.pw_ps;
        other_modes(point, node, delta, run.drive);
        if (point.source == Source::Estimate || point.source == Source::Case2 || point.source == Source::Case3 ||
            !run.in_table[point.state]) {
            point.model_case = model::to_string(estimate.kase);
            point.model_band = model::in_threshold_band(point.q_fc, qc, delta, run.drive, estimate.kase);
            point.model_pw = point.model_band ? nan : estimate.pw_ps;
        }
    } catch (const model::PeakOutsideTable& error) {
        point.refusal = std::string("the model's peak leaves the stack table (") + error.what() + ")";
        return false;
    }
    return true;
}

void choose_points(CellRun& run, const Options& options, const DrawSettings& settings, Draw& draw, int& next_id)
{
    const int drive = run.drive;
    const model::Grid grid = model::default_grid(drive);
    const double delta = options.delta;
    const table::TableIndex index(run.table);

    // shapes shared by every state: three of the grid, lookups between grid
    // nodes in every axis, and the paper's stimulus with drawn shapes off the grid
    auto add_shape = [&](Source source, double load, double ta, double tb) -> Shape& {
        Shape shape;
        shape.id = static_cast<int>(run.shapes.size());
        shape.source = source;
        shape.load_ff = load;
        shape.tau_alpha_ps = ta;
        shape.tau_beta_ps = tb;
        run.shapes.push_back(shape);
        return run.shapes.back();
    };
    auto between = [&](const std::vector<double>& axis, bool logarithmic) {
        std::size_t i = draw.index(axis.size() - 1);
        double f = 0.2 + 0.6 * draw();
        return logarithmic ? axis[i] * std::pow(axis[i + 1] / axis[i], f) : axis[i] + f * (axis[i + 1] - axis[i]);
    };
    add_shape(Source::Table, grid.loads_ff[2], paper_tau_alpha_ps, paper_tau_beta_ps);
    add_shape(Source::Table, grid.loads_ff[draw.index(grid.loads_ff.size())],
              grid.tau_alpha_ps[draw.index(grid.tau_alpha_ps.size())],
              grid.tau_beta_ps[draw.index(grid.tau_beta_ps.size())]);
    // the grid's corner at the least load and the shortest time constants, where the clamp sets in at
    // the smallest charges, on every seed unless the drawn grid shape is that corner
    const Shape& drawn = run.shapes.back();
    if (!(drawn.load_ff == grid.loads_ff.front() && drawn.tau_alpha_ps == grid.tau_alpha_ps.front() &&
          drawn.tau_beta_ps == grid.tau_beta_ps.front()))
        add_shape(Source::Table, grid.loads_ff.front(), grid.tau_alpha_ps.front(), grid.tau_beta_ps.front());
    for (int k = 0; k < settings.lookup_shapes; ++k) {
        double load = between(grid.loads_ff, true);
        double ta = between(grid.tau_alpha_ps, false);
        add_shape(Source::Lookup, load, ta, between(grid.tau_beta_ps, false));
    }
    add_shape(Source::Estimate, 3.0 * drive, paper_tau_alpha_ps, paper_tau_beta_ps).paper_stimulus = true;
    for (int k = 0; k < settings.estimate_shapes; ++k) {
        double load = draw.log_between(grid.loads_ff.front(), grid.loads_ff.back());
        double ta = draw.log_between(10, 300);
        add_shape(Source::Estimate, load, ta, draw.log_between(10, 300));
    }

    auto push = [&](Point point) {
        point.id = next_id++;
        if (!model_at(point, run, delta) && point.model_case != "refused")
            point.model_case = "dropped";
        run.points.push_back(point);
    };

    for (std::size_t s = 0; s < run.data.states.size(); ++s) {
        if (!run.in_table[s])
            continue;
        const std::string& state = run.data.states[s].state;
        bool has_case2 = model::case_limits(run.data.vdd, run.data.states[s].vt_opposing).has_case2;

        for (const Shape& shape : std::vector<Shape>(run.shapes)) {
            Combo combo;
            combo.id = static_cast<int>(run.combos.size());
            combo.shape = shape.id;
            combo.state = s;
            combo.load_ff = shape.load_ff;
            combo.tau_alpha_ps = shape.tau_alpha_ps;
            combo.tau_beta_ps = shape.tau_beta_ps;
            combo.source = shape.source;
            combo.bracket_qcrit =
                model::qcrit(node_of(run, s, shape.load_ff), shape.tau_alpha_ps, shape.tau_beta_ps, run.modes[s]);
            const int id = combo.id;
            run.combos.push_back(combo);

            if (shape.source == Source::Table) {
                // rows played back as written
                for (const auto& row : run.table.rows) {
                    if (row.state != state || row.load_ff != shape.load_ff || row.tau_alpha_ps != shape.tau_alpha_ps ||
                        row.tau_beta_ps != shape.tau_beta_ps)
                        continue;
                    Point point = point_at(s, id, Source::Table, row.load_ff, row.q_fc, row.tau_alpha_ps,
                                           row.tau_beta_ps);
                    if (row.kase == "refused") {
                        point.model_case = "refused";
                        point.refusal = "a refused row of the table";
                        point.id = next_id++;
                        run.points.push_back(point);
                        continue;
                    }
                    run.combos[id].model_qcrit = row.qcrit_fc;
                    run.shapes[shape.id].written_gate_fc = row.gate_qcrit_fc;
                    run.shapes[shape.id].written_gate_state = row.gate_state;
                    run.shapes[shape.id].written_served_fc = row.served_min_qcrit_fc;
                    run.shapes[shape.id].written_served_state = row.served_min_state;
                    run.shapes[shape.id].written_gate_missing = row.gate_missing;
                    point.model_case = row.kase;
                    point.model_band = row.kase == "threshold";
                    point.model_pw = point.model_band ? nan : row.pw_ps;
                    push(point);
                }
                if (std::isnan(run.combos[id].model_qcrit))
                    throw std::runtime_error(run.cell + ": the table has no rows for state " + state + " at " +
                                             number(shape.load_ff) + " fF, tau " + number(shape.tau_alpha_ps) + "/" +
                                             number(shape.tau_beta_ps) + " ps");
            } else if (shape.source == Source::Lookup) {
                // charges inside grid cells that lie wholly on one side of the band
                auto probe = table::lookup(index, state, shape.load_ff, grid.charges_fc.front(),
                                           shape.tau_alpha_ps, shape.tau_beta_ps);
                run.combos[id].model_qcrit = probe.qcrit_fc;
                run.shapes[shape.id].written_gate_fc = probe.gate_qcrit_fc;
                run.shapes[shape.id].written_gate_state = probe.gate_state;
                run.shapes[shape.id].written_served_fc = probe.served_min_qcrit_fc;
                run.shapes[shape.id].written_served_state = probe.served_min_state;
                run.shapes[shape.id].written_gate_missing = probe.gate_missing;
                auto intervals = one_sided_intervals(index, state, grid.charges_fc, shape.load_ff,
                                                     shape.tau_alpha_ps, shape.tau_beta_ps);
                for (double q : lookup_charges(grid.charges_fc, intervals, settings.lookup_charges, draw)) {
                    Point point = point_at(s, id, Source::Lookup, shape.load_ff, q, shape.tau_alpha_ps,
                                           shape.tau_beta_ps);
                    lookup_into(point, index, state);
                    push(point);
                }
            } else {
                double qc = run.combos[id].bracket_qcrit;
                run.combos[id].model_qcrit = qc;
                std::vector<double> charges = estimate_charges(qc, delta, drive);
                if (shape.paper_stimulus)
                    charges.push_back(150.0);
                for (double q : charges)
                    push(point_at(s, id, Source::Estimate, shape.load_ff, q, shape.tau_alpha_ps, shape.tau_beta_ps));
            }

            // a Case 2 search on every shape, where the band exists
            if (has_case2) {
                Point point = point_at(s, id, Source::Case2, shape.load_ff, 0, shape.tau_alpha_ps, shape.tau_beta_ps);
                point.id = next_id++;
                run.points.push_back(point);
            }

            // Case 3 points placed between the band's top and the end of Case 3
            int first = next_id;
            for (int k = 0; k < case3_points; ++k) {
                Point point = point_at(s, id, Source::Case3, shape.load_ff, 0, shape.tau_alpha_ps, shape.tau_beta_ps);
                point.id = next_id++;
                point.search = first;
                run.points.push_back(point);
            }
        }
    }
}

namespace {

// A bisection at a kept case's load and pulse shape, so that a Qcrit miss stays
// played back; -1 where neither the lookup nor the model gives a Qcrit there
int kept_combo(CellRun& run, const table::TableIndex& index, const Point& point, const std::string& name)
{
    Combo combo;
    combo.id = static_cast<int>(run.combos.size());
    combo.shape = -1;
    combo.state = point.state;
    combo.load_ff = point.load_ff;
    combo.tau_alpha_ps = point.tau_alpha_ps;
    combo.tau_beta_ps = point.tau_beta_ps;
    combo.source = point.source;
    combo.kept_name = name;
    try {
        combo.bracket_qcrit = model::qcrit(node_of(run, point.state, point.load_ff), point.tau_alpha_ps,
                                           point.tau_beta_ps, run.modes[point.state]);
    } catch (const model::ModelError&) {
        return -1;
    }
    combo.model_qcrit = combo.bracket_qcrit;
    if (point.source == Source::Lookup && run.in_table[point.state])
        combo.model_qcrit = table::lookup(index, run.data.states[point.state].state, point.load_ff, point.q_fc,
                                          point.tau_alpha_ps, point.tau_beta_ps)
                                .qcrit_fc;
    if (std::isnan(combo.model_qcrit))
        return -1;
    run.combos.push_back(combo);
    return combo.id;
}

}  // namespace

void add_kept_points(CellRun& run, const std::vector<KeptPoint>& kept, const Options& options, int& next_id)
{
    const table::TableIndex index(run.table);
    for (const auto& wanted : kept) {
        if (wanted.cell != run.cell)
            continue;
        std::size_t s = 0;
        while (s < run.data.states.size() && run.data.states[s].state != wanted.state)
            ++s;
        if (s == run.data.states.size())
            throw std::runtime_error("kept case of " + wanted.cell + ": no state " + wanted.state);
        Point point = point_at(s, -1, wanted.source == "lookup" ? Source::Lookup : Source::Estimate, wanted.load_ff,
                               wanted.q_fc, wanted.tau_alpha_ps, wanted.tau_beta_ps);
        point.kept = true;
        point.kept_name = wanted.name;
        point.id = next_id++;
        // a state left out of the table has no rows, so its kept lookups take the estimate
        if (point.source == Source::Lookup && run.in_table[s])
            lookup_into(point, index, wanted.state);
        if (!model_at(point, run, options.delta) && point.model_case != "refused")
            point.model_case = "dropped";
        if (point.model_case != "refused" && point.model_case != "dropped")
            point.combo = kept_combo(run, index, point, wanted.name);
        run.points.push_back(point);
    }
}

}  // namespace zoset::playback
