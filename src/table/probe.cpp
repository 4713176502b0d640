#include "table/probe.hpp"

#include "characterise/characterise.hpp"
#include "common/draw.hpp"
#include "common/files.hpp"
#include "common/progress.hpp"
#include "common/text.hpp"
#include "model/estimator.hpp"
#include "model/figures.hpp"
#include "table/table.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <optional>
#include <set>
#include <thread>

namespace fs = std::filesystem;

namespace zoset::table {

namespace {

constexpr int max_count = 1000000;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}


struct Axes {
    std::vector<double> load, charge, tau_alpha, tau_beta;
};

std::vector<double> axis_of(const std::vector<Row>& rows, double Row::*field)
{
    std::vector<double> axis;
    for (const auto& row : rows)
        axis.push_back(row.*field);
    std::sort(axis.begin(), axis.end());
    axis.erase(std::unique(axis.begin(), axis.end()), axis.end());
    return axis;
}

// One state's rows as a table of their own, checked to be a full grid
Table state_table(const Table& table, const std::string& state, Axes& axes)
{
    Table part;
    part.header = table.header;
    for (const auto& row : table.rows)
        if (row.state == state)
            part.rows.push_back(row);
    if (part.rows.empty())
        throw ProbeError("the table has no rows for state " + state);

    axes.load = axis_of(part.rows, &Row::load_ff);
    axes.charge = axis_of(part.rows, &Row::q_fc);
    axes.tau_alpha = axis_of(part.rows, &Row::tau_alpha_ps);
    axes.tau_beta = axis_of(part.rows, &Row::tau_beta_ps);
    std::size_t full = axes.load.size() * axes.charge.size() * axes.tau_alpha.size() * axes.tau_beta.size();
    std::set<std::vector<double>> seen;
    for (const auto& row : part.rows)
        if (!seen.insert({row.load_ff, row.q_fc, row.tau_alpha_ps, row.tau_beta_ps}).second)
            throw ProbeError("state " + state + " holds the point " + number(row.load_ff) + " fF, " +
                             number(row.q_fc) + " fC, tau " + number(row.tau_alpha_ps) + "/" +
                             number(row.tau_beta_ps) + " ps twice");
    if (part.rows.size() != full)
        throw ProbeError("state " + state + " has " + std::to_string(part.rows.size()) + " rows, not the full grid of " +
                         std::to_string(full));
    if (!(axes.load.front() > 0))
        throw ProbeError("state " + state + ": the load axis starts at 0 fF, which a log draw can't reach");
    return part;
}

// The table against the device tables, both already checked against the netlist in use
void check_current(const Header& header, const model::CellData& data)
{
    auto stale = [&](const std::string& what) {
        throw ProbeError("the table of " + header.cell + " is stale: " + what);
    };
    if (data.cell != header.cell)
        stale("the device tables are of " + data.cell);
    if (data.corner != header.corner || data.process != header.process)
        stale("the device tables are at corner " + data.corner + " (" + data.process + ")");
    if (std::abs(data.temp_c - header.temp_c) > 1e-9)
        stale("the device tables are at " + number(data.temp_c) + " C");
    if (std::abs(data.vdd - header.vdd) > 1e-9)
        stale("the device tables are at " + number(data.vdd) + " V");
    if (data.extrapolated != header.extrapolated)
        stale("the device tables and the table differ in their extrapolated flag");
    if (data.drive != header.drive)
        stale("the device tables are of drive " + std::to_string(data.drive) + " and the table of drive " +
              std::to_string(header.drive));
}

std::string point_name(const std::string& state, double load, double q, double tau_alpha, double tau_beta)
{
    return state + " load " + number(load) + " fF q " + number(q) + " fC tau " + number(tau_alpha) + "/" +
           number(tau_beta) + " ps";
}

}  // namespace

double probe_error(model::Case kase, double lookup_pw_ps, double model_pw_ps)
{
    if (kase == model::Case::Case3 || kase == model::Case::Case4)
        return model::width_bound_ratio(lookup_pw_ps, model_pw_ps);
    return model::width_error_percent(lookup_pw_ps, model_pw_ps);
}

std::string refusal_kind(const std::string& reason)
{
    std::size_t cut = reason.size();
    for (const char* mark : {" at ", " (", ", so use"})
        cut = std::min(cut, reason.find(mark));
    return reason.substr(0, cut);
}

void ProbeClass::refuse(const std::string& reason)
{
    ++refused[refusal_kind(reason)];
}

void ProbeClass::judge(double error, const std::string& point)
{
    if (std::isnan(error))
        throw ProbeError("no width error (NaN) at " + point);
    judged.add(error, point);
}

int ProbeClass::refused_count() const
{
    int total = 0;
    for (const auto& [kind, count] : refused)
        total += count;
    return total;
}

const std::vector<std::string>& probe_classes()
{
    static const std::vector<std::string> names = {"case1", "case2", "case3", "case4", "threshold", "refused"};
    return names;
}

void check_inputs(const ProbeOptions& options)
{
    if (options.count < 1 || options.count > max_count)
        throw ProbeError("point count " + std::to_string(options.count) + " is outside 1 to " +
                         std::to_string(max_count));
    if (options.workers < 1)
        throw ProbeError("the probe needs at least one worker");
    try {
        check_input_file(options.table, "SEU table");
    } catch (const FileError& error) {
        throw TableError(error.what());
    }
}

ProbeResult probe(const ProbeOptions& options)
{
    check_inputs(options);

    Table table = read_current_csv(options.table, options.root);
    const Header& header = table.header;
    model::CellData data = characterise::read_current_cell_data(options.char_dir, options.root, header.corner,
                                                                header.temp_c, header.cell);
    check_current(header, data);

    // States, their modes and their own grids
    struct State {
        std::string name;
        const model::StateData* data = nullptr;
        model::Mode mode = model::Mode::Converged;
        Table table;
        Axes axes;
    };
    std::vector<State> states;
    for (const auto& [name, mode] : header.mode_per_state) {
        State state;
        state.name = name;
        for (const auto& candidate : data.states)
            if (candidate.state == name)
                state.data = &candidate;
        if (!state.data)
            throw ProbeError("the table's state " + name + " is not in the device tables of " + data.cell);
        state.mode = model::mode_from_string(mode);
        state.table = state_table(table, name, state.axes);
        states.push_back(std::move(state));
    }

    // Indexes made once the states stay in place, since each points into its state's table
    std::vector<TableIndex> indexes;
    for (const auto& state : states)
        indexes.emplace_back(state.table);

    ProbeResult result;
    result.cell = header.cell;
    result.corner = header.corner;
    result.temp_c = header.temp_c;
    result.count = options.count;
    result.seed = options.seed;
    result.mode_per_state = header.mode_per_state;
    for (const auto& name : probe_classes())
        result.classes[name];

    // Points drawn in order, so the draw does not depend on the worker count
    struct Point {
        std::size_t state = 0;
        double load = 0, q = 0, tau_alpha = 0, tau_beta = 0;
        std::string kase, refusal, error_text, name;
        double error = 0;
        bool judged = false;
    };
    std::vector<Point> points(options.count);
    Draw draw(options.seed);
    for (auto& point : points) {
        point.state = draw.index(states.size());
        const Axes& axes = states[point.state].axes;
        point.load = draw.log_between(axes.load.front(), axes.load.back());
        point.q = draw.log_between(axes.charge.front(), axes.charge.back());
        point.tau_alpha = draw.between(axes.tau_alpha.front(), axes.tau_alpha.back());
        point.tau_beta = draw.between(axes.tau_beta.front(), axes.tau_beta.back());
    }

    auto score = [&](Point& point) {
        const State& state = states[point.state];
        point.name = point_name(state.name, point.load, point.q, point.tau_alpha, point.tau_beta);

        // The model as the table writes a row
        model::Estimate estimate;
        try {
            auto node = model::make_node(*state.data, data.vdd, point.load);
            std::optional<model::StackFit> fit;
            if (state.mode != model::Mode::Node)
                fit = model::fit_stack(node);
            model::Strike strike{point.q, point.tau_alpha, point.tau_beta};
            estimate = fit ? model::estimate(node, *fit, strike, state.mode) : model::estimate(node, strike, state.mode);
            double qcrit = fit ? model::qcrit(node, *fit, point.tau_alpha, point.tau_beta, state.mode)
                               : model::qcrit(node, point.tau_alpha, point.tau_beta, state.mode);
            point.kase = model::in_threshold_band(point.q, qcrit, header.delta, header.drive, estimate.kase)
                             ? "threshold"
                             : model::to_string(estimate.kase);
        } catch (const model::PeakOutsideTable&) {
            point.kase = "refused";
        } catch (const std::exception& error) {
            point.error_text = "the model fails at " + point.name + ": " + error.what();
            return;
        }

        auto answer = lookup(indexes[point.state], state.name, point.load, point.q, point.tau_alpha, point.tau_beta);
        if (!answer.ok) {
            point.refusal = answer.reason;
            return;
        }
        if (point.kase == "threshold" || point.kase == "refused")
            return;
        point.judged = true;
        point.error = probe_error(estimate.kase, answer.pw_ps, estimate.pw_ps);
        point.name += " (lookup " + fixed(answer.pw_ps, 2) + " ps, model " + fixed(estimate.pw_ps, 2) + " ps)";
    };

    std::atomic<std::size_t> next{0};
    progress::Counter scored("points", points.size());
    auto work = [&] {
        for (std::size_t i = next++; i < points.size(); i = next++) {
            score(points[i]);
            scored.add();
        }
    };
    std::vector<std::thread> threads;
    for (int t = 0; t < std::min(options.workers, options.count); ++t)
        threads.emplace_back(work);
    for (auto& thread : threads)
        thread.join();

    // Scores in draw order, so of equal errors the first drawn is named
    for (const auto& point : points) {
        if (!point.error_text.empty())
            throw ProbeError(point.error_text);
        ProbeClass& scored = result.classes[point.kase];
        ++scored.drawn;
        if (!point.refusal.empty())
            scored.refuse(point.refusal);
        else if (point.judged)
            scored.judge(point.error, point.name);
    }
    return result;
}

void print(const ProbeResult& result, std::ostream& out)
{
    out << "probe: " << result.cell << " at " << result.corner << ", " << number(result.temp_c) << " C, seed "
        << result.seed << ", " << result.count << " points, modes";
    for (const auto& [state, mode] : result.mode_per_state)
        out << " " << state << " " << mode;
    out << "\n";

    for (const auto& name : probe_classes()) {
        const ProbeClass& scored = result.classes.at(name);
        out << name << ": " << scored.drawn << " drawn, " << scored.refused_count() << " refused by lookup";
        if (!scored.refused.empty()) {
            out << " (";
            bool first = true;
            for (const auto& [kind, count] : scored.refused) {
                out << (first ? "" : ", ") << kind << " " << count;
                first = false;
            }
            out << ")";
        }
        if (name == "threshold" || name == "refused") {
            out << ", " << scored.drawn - scored.refused_count() << " answered and not judged ("
                << (name == "threshold" ? "the model writes no width there" : "the model's peak leaves the stack table")
                << ")\n";
            continue;
        }
        out << ", " << scored.judged.count << " judged";
        if (scored.judged.count == 0) {
            out << ", no worst\n";
            continue;
        }
        bool percent = name == "case1" || name == "case2";
        const double worst = scored.judged.worst;
        out << ", worst " << (percent ? fixed(worst, 2) + "%" : fixed(worst, 3) + " of bound") << " at "
            << scored.judged.worst_name << "\n";
    }
}

}  // namespace zoset::table
