#include "playback/playback.hpp"

#include "characterise/characterise.hpp"
#include "model/estimator.hpp"
#include "playback/figures.hpp"
#include "playback/lists.hpp"
#include "table/table.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>
#include <map>
#include <random>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::playback {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

// Direct-run settings
constexpr double qcrit_width_fc = 0.05;
constexpr int qcrit_steps = 40;
constexpr int case2_steps = 40;
constexpr double step_ps = 0.5;
constexpr int min_case_points = 5;

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

std::string fixed(double value, int digits)
{
    if (std::isnan(value))
        return "n/a";
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

// Deterministic uniform draw in [0, 1), the same on every libstdc++
struct Draw {
    std::mt19937 engine;
    explicit Draw(unsigned seed) : engine(seed) {}
    double operator()() { return (static_cast<double>(engine()) + 0.5) / 4294967296.0; }
    double log_between(double low, double high) { return low * std::pow(high / low, (*this)()); }
    std::size_t index(std::size_t count) { return std::min<std::size_t>(count - 1, static_cast<std::size_t>((*this)() * count)); }
};

enum class Source { Table, Lookup, Estimate, Case2 };

const char* source_name(Source source)
{
    switch (source) {
    case Source::Table: return "table";
    case Source::Lookup: return "lookup";
    case Source::Estimate: return "estimate";
    case Source::Case2: return "case2_search";
    }
    return "?";
}

// A (state, load, pulse shape) with its own ngspice Qcrit bisection
struct Combo {
    int id = 0;
    std::size_t state = 0;
    double load_ff = 0, tau_alpha_ps = 0, tau_beta_ps = 0;
    Source source = Source::Estimate;
    double model_qcrit = nan;      // the figure under test (table, lookup or estimate)
    double bracket_qcrit = nan;    // the model's Qcrit, used for the bisection bracket
    double spice_qcrit = nan;
    bool spice_found = false;
    std::string note;
};

struct Point {
    int id = 0;
    std::string cell;
    std::size_t state = 0;
    int combo = -1;
    Source source = Source::Estimate;
    double load_ff = 0, q_fc = 0, tau_alpha_ps = 0, tau_beta_ps = 0;

    // model
    std::string model_case;        // case1..case4, threshold, refused
    bool model_band = false;
    double model_pw = nan;         // the written or returned width (NaN in the band)
    double model_pw_unwritten = nan;  // the estimate's width where none is written
    double paper_pw = nan;
    double converged_pw = nan;     // the converged analytical mode, for the served-state list
    bool converged_band = false;

    // direct run
    bool ran = false;
    double u_peak = nan, t1 = nan, t2 = nan, spice_pw = nan;
    std::string spice_case;
    double error = nan;            // ratio of bound (Cases 3 and 4) or percent (Cases 1 and 2)
    bool miss = false;
};

struct CellRun {
    std::string cell;
    Ports ports;
    model::CellData data;
    table::Table table;
    std::vector<model::Mode> modes;          // per state of data
    std::vector<bool> in_table;              // per state of data
    std::vector<Combo> combos;
    std::vector<Point> points;
};

model::Node node_of(const CellRun& run, std::size_t state, double load_ff)
{
    return model::make_node(run.data.states[state], run.data.vdd, load_ff);
}

// The paper and converged modes at a point, reported beside the table's own mode
void other_modes(Point& point, const model::Node& node, double delta)
{
    model::Strike strike{point.q_fc, point.tau_alpha_ps, point.tau_beta_ps};
    point.paper_pw = model::estimate(node, strike, model::Mode::Paper).pw_ps;
    try {
        auto converged = model::estimate(node, strike, model::Mode::Converged);
        double qc = model::qcrit(node, point.tau_alpha_ps, point.tau_beta_ps, model::Mode::Converged);
        point.converged_pw = converged.pw_ps;
        point.converged_band = model::in_threshold_band(point.q_fc, qc, delta, converged.kase);
    } catch (const model::ModelError&) {
        point.converged_pw = nan;
    }
}

// The table's mode at a point, and the other two beside it. Estimates and Case 2
// points take their case, band and width from it; table rows and lookups keep
// theirs. False where the peak leaves the stack table.
bool model_at(Point& point, const CellRun& run, double delta)
{
    auto node = node_of(run, point.state, point.load_ff);
    model::Strike strike{point.q_fc, point.tau_alpha_ps, point.tau_beta_ps};
    try {
        auto estimate = model::estimate(node, strike, run.modes[point.state]);
        double qc = model::qcrit(node, point.tau_alpha_ps, point.tau_beta_ps, run.modes[point.state]);
        point.model_pw_unwritten = estimate.pw_ps;
        other_modes(point, node, delta);
        if (point.source == Source::Estimate || point.source == Source::Case2) {
            point.model_case = model::to_string(estimate.kase);
            point.model_band = model::in_threshold_band(point.q_fc, qc, delta, estimate.kase);
            point.model_pw = point.model_band ? nan : estimate.pw_ps;
        }
    } catch (const model::PeakOutsideTable&) {
        return false;
    }
    return true;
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

double tstop_ps(double tau_alpha_ps, double tau_beta_ps)
{
    return 12.0 * std::max(tau_alpha_ps, tau_beta_ps) + 1500.0;
}

// Control lines that run one transient and leave the mirrored peak in uext
std::string emit_run(const std::string& q_expr, double load_ff, double tau_alpha_ps, double tau_beta_ps,
                     int output_level, const std::string& output, double vdd)
{
    std::ostringstream s;
    s << "alterparam q = " << q_expr << "\n"
      << "alterparam ta = " << number(tau_alpha_ps * 1e-12) << "\n"
      << "alterparam tb = " << number(tau_beta_ps * 1e-12) << "\n"
      << "alterparam cl = " << number(load_ff * 1e-15) << "\n"
      << "reset\n"
      << "tran " << number(step_ps * 1e-12) << " " << number(tstop_ps(tau_alpha_ps, tau_beta_ps) * 1e-12)
      << " 0 " << number(step_ps * 1e-12) << "\n";
    if (output_level == 0)
        s << "meas tran vext max v(" << output << ")\nlet uext = vext\n";
    else
        s << "meas tran vext min v(" << output << ")\nlet uext = " << number(vdd) << " - vext\n";
    return s.str();
}

// Control lines that measure both vdd/2 crossings and print a point
std::string emit_crossings(int id, const std::string& kind, int output_level, const std::string& output, double vdd,
                           const std::string& q_expr)
{
    std::ostringstream s;
    std::string half = number(vdd / 2);
    const char* first = output_level == 0 ? "rise" : "fall";
    const char* second = output_level == 0 ? "fall" : "rise";
    s << "meas tran t1 when v(" << output << ")=" << half << " " << first << "=1\n"
      << "meas tran t2 when v(" << output << ")=" << half << " " << second << "=1\n"
      << "echo zs kind=" << kind << " id=" << id << " q=" << q_expr << " u=$&uext t1=$&t1 t2=$&t2\n";
    return s.str();
}

std::string build_body(const CellRun& run)
{
    const double vdd = run.data.vdd;
    const std::string half = number(vdd / 2);
    const std::string& output = run.ports.output;
    std::ostringstream body;

    for (std::size_t s = 0; s < run.data.states.size(); ++s) {
        if (!run.in_table[s])
            continue;
        const auto& state = run.data.states[s];
        auto levels = parse_state(state.state);
        body << "* state " << state.state << "\n";
        for (const auto& [pin, level] : levels)
            body << "alterparam lvl_" << pin << " = " << number(level ? vdd : 0.0) << "\n";
        body << "alterparam pol = " << (state.output_level == 0 ? 1 : -1) << "\n";

        // direct transients
        for (const auto& point : run.points) {
            if (point.state != s || point.source == Source::Case2)
                continue;
            std::string q = number(point.q_fc * 1e-15);
            body << emit_run(q, point.load_ff, point.tau_alpha_ps, point.tau_beta_ps, state.output_level, output, vdd)
                 << "if uext ge " << half << "\n"
                 << emit_crossings(point.id, "point", state.output_level, output, vdd, q)
                 << "else\n"
                 << "echo zs kind=point id=" << point.id << " q=" << q << " u=$&uext\n"
                 << "end\n"
                 << "destroy all\n";
        }

        // Qcrit bisection per combo, bracket checked at both ends first
        for (const auto& combo : run.combos) {
            if (combo.state != s)
                continue;
            double low = 0.5 * combo.bracket_qcrit * 1e-15;
            double high = 2.0 * combo.bracket_qcrit * 1e-15;
            // Loop vectors are made while no analysis plot exists, so that destroy all keeps them
            body << "let lo = " << number(low) << "\nlet hi = " << number(high) << "\n"
                 << "let glo = 0\nlet ghi = 0\nlet n = 0\nlet mid = 0\n"
                 << emit_run("$&lo", combo.load_ff, combo.tau_alpha_ps, combo.tau_beta_ps, state.output_level, output, vdd)
                 << "if uext ge " << half << "\nlet glo = 1\nend\ndestroy all\n"
                 << emit_run("$&hi", combo.load_ff, combo.tau_alpha_ps, combo.tau_beta_ps, state.output_level, output, vdd)
                 << "if uext ge " << half << "\nlet ghi = 1\nend\ndestroy all\n"
                 << "if glo eq 0\nif ghi eq 1\n"
                 << "while n lt " << qcrit_steps << "\n"
                 << "if hi - lo le " << number(qcrit_width_fc * 1e-15) << "\nbreak\nend\n"
                 << "let mid = (lo + hi) / 2\n"
                 << emit_run("$&mid", combo.load_ff, combo.tau_alpha_ps, combo.tau_beta_ps, state.output_level, output, vdd)
                 << "if uext ge " << half << "\nlet hi = mid\nelse\nlet lo = mid\nend\n"
                 << "destroy all\nlet n = n + 1\nend\nend\nend\n"
                 << "echo zs kind=qcrit id=" << combo.id << " lo_glitch=$&glo hi_glitch=$&ghi lo=$&lo hi=$&hi steps=$&n\n";
        }

        // Case 2 search: bisect the charge until the direct peak lies inside the Case 2 band
        for (const auto& point : run.points) {
            if (point.state != s || point.source != Source::Case2)
                continue;
            auto limits = model::case_limits(vdd, state.vt_opposing);
            const Combo& combo = run.combos[point.combo];
            double low = combo.bracket_qcrit * 1e-15;
            double high = 8.0 * combo.bracket_qcrit * 1e-15;
            body << "let lo = " << number(low) << "\nlet hi = " << number(high) << "\n"
                 << "let n = 0\nlet found = 0\nlet mid = 0\n"
                 << "while n lt " << case2_steps << "\n"
                 << "let mid = sqrt(lo * hi)\n"
                 << emit_run("$&mid", point.load_ff, point.tau_alpha_ps, point.tau_beta_ps, state.output_level, output, vdd)
                 << "if uext lt " << number(limits.case3_top) << "\nlet lo = mid\nelse\n"
                 << "if uext ge " << number(limits.case2_top) << "\nlet hi = mid\nelse\n"
                 << emit_crossings(point.id, "case2", state.output_level, output, vdd, "$&mid")
                 << "let found = 1\nend\nend\n"
                 << "destroy all\nlet n = n + 1\n"
                 << "if found eq 1\nbreak\nend\nend\n"
                 << "echo zs kind=case2_search id=" << point.id << " found=$&found steps=$&n\n";
        }
    }
    return body.str();
}

spice::Deck build_deck(const CellRun& run, const Options& options)
{
    std::string level_params;
    std::string input_sources;
    for (const auto& pin : run.ports.inputs) {
        level_params += " lvl_" + pin + "=0";
        input_sources += "V" + pin + " " + pin + " 0 {lvl_" + pin + "}\n";
    }
    std::string ports;
    for (const auto& port : run.ports.all) {
        static const std::map<std::string, std::string> supply_nets = {
            {"VGND", "vgnd"}, {"VNB", "vnb"}, {"VPB", "vpb"}, {"VPWR", "vpwr"}};
        auto net = supply_nets.find(port);
        ports += (ports.empty() ? "" : " ") + (net != supply_nets.end() ? net->second : port);
    }

    std::map<std::string, std::string> values = {
        {"cell", run.cell},
        {"header", fs::absolute(options.header).string()},
        {"netlist", fs::absolute(options.netlist).string()},
        {"level_params", level_params},
        {"vdd", number(run.data.vdd)},
        {"input_sources", input_sources},
        {"ports", ports},
        {"output", run.ports.output},
        {"body", build_body(run)},
    };
    spice::Deck deck;
    deck.name = "playback_" + run.cell;
    deck.text = spice::fill_template(spice::read_template(options.root, "strike_playback.sp"), values);
    deck.netlists = {options.header, options.netlist, options.root / "cells" / "spice" / (run.cell + ".sp")};
    deck.models = "signoff header";
    return deck;
}

// Points of one cell: table rows, lookups and estimates, all with a fixed seed
void choose_points(CellRun& run, const Options& options, Draw& draw, int& next_id)
{
    const int drive = table::drive_of(run.cell);
    const table::Grid grid = table::default_grid(drive);
    const double delta = options.delta;

    auto add_combo = [&](std::size_t state, double load, double ta, double tb, Source source) -> Combo& {
        Combo combo;
        combo.id = static_cast<int>(run.combos.size());
        combo.state = state;
        combo.load_ff = load;
        combo.tau_alpha_ps = ta;
        combo.tau_beta_ps = tb;
        combo.source = source;
        combo.bracket_qcrit = model::qcrit(node_of(run, state, load), ta, tb, run.modes[state]);
        run.combos.push_back(combo);
        return run.combos.back();
    };

    auto push = [&](Point point) {
        point.id = next_id++;
        point.cell = run.cell;
        if (model_at(point, run, delta))
            run.points.push_back(point);
    };

    for (std::size_t s = 0; s < run.data.states.size(); ++s) {
        if (!run.in_table[s])
            continue;
        const std::string& state = run.data.states[s].state;

        // table rows, played back as written: the paper's pulse shape and one drawn grid combination
        std::vector<std::array<double, 3>> table_combos;
        table_combos.push_back({grid.loads_ff[2], 150.0, 50.0});
        table_combos.push_back({grid.loads_ff[draw.index(grid.loads_ff.size())],
                                grid.tau_alpha_ps[draw.index(grid.tau_alpha_ps.size())],
                                grid.tau_beta_ps[draw.index(grid.tau_beta_ps.size())]});
        for (const auto& [load, ta, tb] : table_combos) {
            Combo& combo = add_combo(s, load, ta, tb, Source::Table);
            int combo_id = combo.id;
            for (const auto& row : run.table.rows) {
                if (row.state != state || row.load_ff != load || row.tau_alpha_ps != ta || row.tau_beta_ps != tb)
                    continue;
                if (row.kase == "refused")
                    continue;
                run.combos[combo_id].model_qcrit = row.qcrit_fc;
                Point point = point_at(s, combo_id, Source::Table, load, row.q_fc, ta, tb);
                point.model_case = row.kase;
                point.model_band = row.kase == "threshold";
                point.model_pw = point.model_band ? nan : row.pw_ps;
                push(point);
            }
            if (std::isnan(run.combos[combo_id].model_qcrit))
                throw std::runtime_error(run.cell + ": the table has no rows for state " + state);
        }

        // lookups off the grid in every axis
        for (int k = 0; k < 3; ++k) {
            auto between = [&](const std::vector<double>& axis, bool logarithmic) {
                std::size_t i = draw.index(axis.size() - 1);
                double f = 0.2 + 0.6 * draw();
                return logarithmic ? axis[i] * std::pow(axis[i + 1] / axis[i], f) : axis[i] + f * (axis[i + 1] - axis[i]);
            };
            double load = between(grid.loads_ff, true);
            double ta = between(grid.tau_alpha_ps, false);
            double tb = between(grid.tau_beta_ps, false);
            auto probe = table::lookup(run.table, state, load, grid.charges_fc.front() * 1.01, ta, tb);
            Combo& combo = add_combo(s, load, ta, tb, Source::Lookup);
            combo.model_qcrit = probe.qcrit_fc;
            int combo_id = combo.id;

            // one charge drawn over the whole axis, and two just past the band where Case 3 lies
            std::vector<double> charges = {between(grid.charges_fc, true)};
            double above = combo.bracket_qcrit + 10 * model::band_margin_fc(combo.bracket_qcrit, delta);
            for (double factor : {1.15, 1.3})
                charges.push_back(above * factor);
            for (double q : charges) {
                if (q <= grid.charges_fc.front() || q >= grid.charges_fc.back())
                    continue;
                auto result = table::lookup(run.table, state, load, q, ta, tb);
                Point point = point_at(s, combo_id, Source::Lookup, load, q, ta, tb);
                if (result.ok) {
                    point.model_pw = result.pw_ps;
                    point.model_case = result.glitch ? "glitch" : "case4";
                } else {
                    point.model_case = "refused";
                }
                push(point);
            }
        }

        // estimates at unseen points: the paper's stimulus, and drawn loads and pulse shapes
        std::vector<std::array<double, 3>> unseen;
        unseen.push_back({3.0 * drive, 150.0, 50.0});
        for (int k = 0; k < 2; ++k)
            unseen.push_back({draw.log_between(grid.loads_ff.front(), grid.loads_ff.back()), draw.log_between(10, 300),
                              draw.log_between(10, 300)});
        for (std::size_t u = 0; u < unseen.size(); ++u) {
            const auto& [load, ta, tb] = unseen[u];
            Combo& combo = add_combo(s, load, ta, tb, Source::Estimate);
            int combo_id = combo.id;
            double qc = combo.bracket_qcrit;
            run.combos[combo_id].model_qcrit = qc;
            double margin = model::band_margin_fc(qc, delta);
            std::vector<double> charges;
            for (double factor : {0.5, 0.85})
                charges.push_back((qc - margin) * factor);
            for (double factor : {1.05, 1.12, 1.2, 1.3, 1.45})
                charges.push_back((qc + 10 * margin) * factor);
            for (double factor : {1.0, 1.04})
                charges.push_back(qc * factor);
            for (double factor : {2.0, 3.0, 5.0})
                charges.push_back(qc * factor);
            if (u == 0)
                charges.push_back(150.0);
            for (double q : charges)
                push(point_at(s, combo_id, Source::Estimate, load, q, ta, tb));
        }

        // Case 2 points, where the band exists
        auto limits = model::case_limits(run.data.vdd, run.data.states[s].vt_opposing);
        if (limits.has_case2) {
            for (const auto& combo : std::vector<Combo>(run.combos)) {
                if (combo.state != s || combo.source == Source::Lookup)
                    continue;
                Point point = point_at(s, combo.id, Source::Case2, combo.load_ff, 0, combo.tau_alpha_ps,
                                       combo.tau_beta_ps);
                point.id = next_id++;
                point.cell = run.cell;
                run.points.push_back(point);
            }
        }
    }
}

void read_results(CellRun& run, const spice::Result& result, const Options& options)
{
    std::map<int, Point*> by_id;
    for (auto& point : run.points)
        by_id[point.id] = &point;

    auto direct = [&](Point& point, const spice::Record& record) {
        const auto& state = run.data.states[point.state];
        point.ran = true;
        point.u_peak = record.number("u");
        auto limits = model::case_limits(run.data.vdd, state.vt_opposing);
        point.spice_case = model::to_string(model::classify(point.u_peak, limits));
        if (record.has("t1")) {
            point.t1 = record.number("t1") * 1e12;
            point.t2 = record.number("t2") * 1e12;
            point.spice_pw = point.t2 - point.t1;
        } else {
            point.spice_pw = 0;
        }
    };

    for (const auto* record : result.of_kind("point")) {
        auto found = by_id.find(static_cast<int>(record->number("id")));
        if (found == by_id.end())
            throw std::runtime_error(run.cell + ": a direct run printed an unknown point id");
        direct(*found->second, *record);
    }
    for (const auto* record : result.of_kind("case2")) {
        auto found = by_id.find(static_cast<int>(record->number("id")));
        if (found == by_id.end())
            throw std::runtime_error(run.cell + ": a Case 2 search printed an unknown point id");
        Point& point = *found->second;
        point.q_fc = record->number("q") * 1e15;
        direct(point, *record);
        if (!model_at(point, run, options.delta))
            point.model_case = "refused";
    }
    for (const auto* record : result.of_kind("qcrit")) {
        int id = static_cast<int>(record->number("id"));
        if (id < 0 || id >= static_cast<int>(run.combos.size()))
            throw std::runtime_error(run.cell + ": a Qcrit bisection printed an unknown id");
        Combo& combo = run.combos[id];
        bool bracket = record->number("lo_glitch") == 0 && record->number("hi_glitch") == 1;
        combo.spice_found = bracket && record->number("hi") - record->number("lo") <= qcrit_width_fc * 1e-15 * 1.0001;
        combo.spice_qcrit = 0.5 * (record->number("lo") + record->number("hi")) * 1e15;
        if (!bracket)
            combo.note = "the direct runs at half and twice the model's Qcrit did not bracket it";
        else if (!combo.spice_found)
            combo.note = "the bisection did not reach its width";
    }
}

std::string point_name(const CellRun& run, const Point& point)
{
    std::ostringstream name;
    name << run.cell << " " << run.data.states[point.state].state << " load " << fixed(point.load_ff, 2) << " fF q "
         << fixed(point.q_fc, 2) << " fC tau " << fixed(point.tau_alpha_ps, 1) << "/" << fixed(point.tau_beta_ps, 1)
         << " ps (" << source_name(point.source) << ")";
    return name.str();
}

std::string histogram(const std::vector<double>& values, const std::vector<double>& edges, const std::string& unit)
{
    std::vector<int> counts(edges.size() + 1, 0);
    for (double value : values) {
        std::size_t bin = 0;
        while (bin < edges.size() && value > edges[bin])
            ++bin;
        ++counts[bin];
    }
    std::ostringstream text;
    text << "| range | points |\n|---|---|\n";
    for (std::size_t bin = 0; bin <= edges.size(); ++bin) {
        std::string low = bin == 0 ? "0" : number(edges[bin - 1]);
        std::string high = bin == edges.size() ? "" : number(edges[bin]);
        text << "| " << low << " to " << (high.empty() ? "above" : high) << " " << unit << " | " << counts[bin] << " |\n";
    }
    return text.str();
}

}  // namespace

void write_header(const fs::path& path, const std::string& kit, const std::string& corner, double temp_c, double vdd)
{
    fs::create_directories(path.parent_path());
    std::ofstream out(path);
    out << "* zoset header: " << kit << " " << corner << " models\n"
        << spice::model_line(kit, corner) << "\n"
        << ".temp " << number(temp_c) << "\n"
        << ".param vdd=" << number(vdd) << "\n";
    if (!out)
        throw std::runtime_error("cannot write " + path.string());
}

int run_bench(const Options& options, spice::Runner& runner, std::ostream& out)
{
    if (options.cells.empty())
        throw std::runtime_error("playback needs at least one cell");
    if (!(options.delta > 0 && options.delta <= 0.05))
        throw std::runtime_error("the stated Qcrit accuracy must lie in (0, 5%]");
    fs::create_directories(options.out_dir);

    Draw draw(options.seed);
    int next_id = 0;
    int failures = 0;
    std::vector<CellRun> runs;

    // tables, device data and points
    for (const auto& cell : options.cells) {
        CellRun run;
        run.cell = cell;
        run.ports = read_ports(options.root, cell);
        run.table = table::read_csv(table::table_path(options.table_dir, options.corner, options.temp_c, cell));
        out << "temperature: direct runs at " << number(options.temp_c) << " C, table of " << cell << " at "
            << number(run.table.header.temp_c) << " C\n";
        if (std::abs(run.table.header.temp_c - options.temp_c) > 1e-6 || run.table.header.corner != options.corner) {
            out << "seu_playback: the table of " << cell << " is not for " << options.corner << " at "
                << number(options.temp_c) << " C\n";
            return 1;
        }
        run.data = characterise::read_cell_data(
            characterise::cell_data_path(options.char_dir, options.corner, options.temp_c, cell));
        if (std::abs(run.data.vdd - options.vdd) > 1e-9) {
            out << "seu_playback: device tables of " << cell << " are at " << number(run.data.vdd) << " V, the run at "
                << number(options.vdd) << " V\n";
            return 1;
        }
        for (const auto& state : run.data.states) {
            auto mode = run.table.header.mode_per_state.find(state.state);
            run.in_table.push_back(mode != run.table.header.mode_per_state.end());
            run.modes.push_back(mode != run.table.header.mode_per_state.end() ? model::mode_from_string(mode->second)
                                                                              : model::Mode::Converged);
        }
        choose_points(run, options, draw, next_id);
        runs.push_back(std::move(run));
    }

    // direct runs, one ngspice session per cell
    std::vector<spice::Deck> decks;
    for (const auto& run : runs)
        decks.push_back(build_deck(run, options));
    auto started = std::chrono::steady_clock::now();
    auto results = runner.run_all(decks);
    double wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    for (std::size_t i = 0; i < runs.size(); ++i)
        read_results(runs[i], results[i], options);

    // Transients behind the figures: one per point, two bracket runs and each bisection step
    long transients = 0;
    bool cached = false;
    for (const auto& result : results) {
        cached = cached || result.from_cache;
        transients += static_cast<long>(result.of_kind("point").size());
        for (const auto* record : result.of_kind("qcrit"))
            transients += 2 + static_cast<long>(record->number("steps"));
        for (const auto* record : result.of_kind("case2_search"))
            transients += static_cast<long>(record->number("steps"));
    }

    // errors
    Stats case34, case2, case1, qcrit_ratio, qcrit_pct, band;
    std::map<std::string, std::vector<double>> per_case;
    std::map<std::string, std::vector<double>> per_state;        // Cases 3 and 4, ratio of bound
    std::map<std::string, std::vector<double>> per_state_high;   // Cases 1 and 2, percent
    std::map<std::string, std::map<std::string, int>> case_counts;   // state -> case -> points
    std::set<std::string> case2_exists;                               // states where the band exists
    std::vector<std::string> misses, problems;
    std::map<std::string, std::pair<Stats, Stats>> converged;       // Cases 3 and 4, Cases 1 and 2
    std::map<std::string, std::string> table_mode;
    double paper_sum = 0;
    int paper_count = 0;
    int refused = 0;

    for (auto& run : runs) {
        for (std::size_t s = 0; s < run.data.states.size(); ++s)
            if (run.in_table[s] && model::case_limits(run.data.vdd, run.data.states[s].vt_opposing).has_case2)
                case2_exists.insert(run.data.states[s].state);

        for (std::size_t s = 0; s < run.data.states.size(); ++s)
            if (run.in_table[s])
                table_mode[run.cell + " " + run.data.states[s].state] = model::to_string(run.modes[s]);

        for (auto& point : run.points) {
            std::string name = point_name(run, point);
            const std::string& state = run.data.states[point.state].state;
            if (point.source == Source::Case2 && !point.ran) {
                problems.push_back("no Case 2 peak found for " + name);
                continue;
            }
            if (!point.ran) {
                problems.push_back("no direct run for " + name);
                continue;
            }
            if (point.model_case == "refused") {
                ++refused;
                continue;
            }
            if (point.spice_pw > 0 && !std::isnan(point.paper_pw)) {
                paper_sum += width_error_percent(point.paper_pw, point.spice_pw);
                ++paper_count;
            }

            bool high_case = point.spice_case == "case1" || point.spice_case == "case2";
            if (!std::isnan(point.converged_pw)) {
                auto& entry = converged[run.cell + " " + state];
                if (high_case)
                    entry.second.add(width_error_percent(point.converged_pw, point.spice_pw), name);
                else if (!point.converged_band)
                    entry.first.add(width_bound_ratio(point.converged_pw, point.spice_pw), name);
            }
            if (point.model_band && !high_case) {
                band.add(width_bound_ratio(point.model_pw_unwritten, point.spice_pw), name);
                case_counts[state]["band"]++;
                continue;
            }
            double model_pw = std::isnan(point.model_pw) ? point.model_pw_unwritten : point.model_pw;
            if (high_case) {
                point.error = width_error_percent(model_pw, point.spice_pw);
                (point.spice_case == "case1" ? case1 : case2).add(point.error, name);
                point.miss = point.error > 10;
            } else {
                point.error = width_bound_ratio(model_pw, point.spice_pw);
                case34.add(point.error, name);
                point.miss = point.error > 1;
            }
            per_case[point.spice_case].push_back(point.error);
            (high_case ? per_state_high : per_state)[run.cell + " " + state].push_back(point.error);
            case_counts[state][point.spice_case]++;
            if (point.miss)
                misses.push_back(name + ": " + point.spice_case + ", model " + fixed(model_pw, 1) + " ps, ngspice " +
                                 fixed(point.spice_pw, 1) + " ps");
        }

        for (auto& combo : run.combos) {
            std::string name = run.cell + " " + run.data.states[combo.state].state + " load " +
                               fixed(combo.load_ff, 2) + " fF tau " + fixed(combo.tau_alpha_ps, 1) + "/" +
                               fixed(combo.tau_beta_ps, 1) + " ps (" + source_name(combo.source) + ")";
            if (!combo.spice_found) {
                problems.push_back("Qcrit bisection failed for " + name + ": " + combo.note);
                continue;
            }
            if (std::isnan(combo.model_qcrit))
                continue;
            double ratio = qcrit_bound_ratio(combo.model_qcrit, combo.spice_qcrit);
            qcrit_ratio.add(ratio, name);
            qcrit_pct.add(qcrit_error_percent(combo.model_qcrit, combo.spice_qcrit), name);
            if (ratio > 1)
                misses.push_back(name + ": Qcrit model " + fixed(combo.model_qcrit, 2) + " fC, ngspice " +
                                 fixed(combo.spice_qcrit, 2) + " fC");
        }
    }

    // every case that exists gets its points
    for (const auto& [state, counts] : case_counts) {
        std::vector<std::string> needed = {"case1", "case3", "case4"};
        if (case2_exists.count(state))
            needed.push_back("case2");
        for (const auto& kase : needed) {
            int count = counts.count(kase) ? counts.at(kase) : 0;
            if (count < min_case_points)
                problems.push_back("state " + state + " has " + std::to_string(count) + " points in " + kase +
                                   " (at least " + std::to_string(min_case_points) + " are needed)");
        }
        if (!counts.count("band"))
            problems.push_back("state " + state + " has no point in the threshold band");
    }
    if (case2_exists.empty())
        out << "note: no state has a Case 2 band (|VT| of the opposing device is 0.6 V or more everywhere)\n";

    // points file
    {
        std::ofstream csv(options.out_dir / "points.csv");
        csv << "# zoset playback at " << options.corner << " " << number(options.temp_c)
            << " C; load fF, q fC, tau ps, t ps, peak V (mirrored)\n"
            << "id,cell,state,source,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,model_case,model_pw_ps,model_pw_unwritten_ps,"
               "paper_pw_ps,spice_case,spice_peak_V,spice_t1_ps,spice_t2_ps,spice_pw_ps,error,miss\n";
        for (const auto& run : runs)
            for (const auto& point : run.points)
                csv << point.id << "," << run.cell << ",\"" << run.data.states[point.state].state << "\","
                    << source_name(point.source) << "," << number(point.load_ff) << "," << number(point.q_fc) << ","
                    << number(point.tau_alpha_ps) << "," << number(point.tau_beta_ps) << "," << point.model_case
                    << (point.model_band ? " band" : "") << "," << number(point.model_pw) << ","
                    << number(point.model_pw_unwritten) << "," << number(point.paper_pw) << "," << point.spice_case
                    << "," << number(point.u_peak) << "," << number(point.t1) << "," << number(point.t2) << ","
                    << number(point.spice_pw) << "," << number(point.error) << "," << (point.miss ? 1 : 0) << "\n";
        std::ofstream qcsv(options.out_dir / "qcrit.csv");
        qcsv << "# zoset playback Qcrit at " << options.corner << " " << number(options.temp_c) << " C; fF, ps, fC\n"
             << "cell,state,source,load_fF,tau_alpha_ps,tau_beta_ps,model_qcrit_fC,spice_qcrit_fC,found\n";
        for (const auto& run : runs)
            for (const auto& combo : run.combos)
                qcsv << run.cell << ",\"" << run.data.states[combo.state].state << "\"," << source_name(combo.source)
                     << "," << number(combo.load_ff) << "," << number(combo.tau_alpha_ps) << ","
                     << number(combo.tau_beta_ps) << "," << number(combo.model_qcrit) << ","
                     << number(combo.spice_qcrit) << "," << (combo.spice_found ? 1 : 0) << "\n";
    }

    // report
    {
        std::ofstream report(options.out_dir / "report.md");
        report << "# SEU playback at " << options.corner << ", " << number(options.temp_c) << " C\n\n"
               << "Cells: ";
        for (std::size_t i = 0; i < runs.size(); ++i)
            report << (i ? ", " : "") << runs[i].cell;
        report << ". Seed " << options.seed << ", stated Qcrit accuracy " << fixed(options.delta * 100, 1)
               << "%. Each point was run once in ngspice on the signoff header and netlists; each (state, load, "
                  "pulse shape) got an ngspice Qcrit bisection to "
               << number(qcrit_width_fc) << " fC.\n\n"
               << "| figure | value | points |\n|---|---|---|\n"
               << "| pw_case34_ratio | " << fixed(case34.worst, 3) << " | " << case34.count << " |\n"
               << "| pw_case2_pct | " << fixed(case2.worst, 2) << " | " << case2.count << " |\n"
               << "| pw_case1_pct | " << fixed(case1.worst, 2) << " | " << case1.count << " |\n"
               << "| qcrit_ratio | " << fixed(qcrit_ratio.worst, 3) << " | " << qcrit_ratio.count << " |\n"
               << "| qcrit_error_pct | " << fixed(qcrit_pct.worst, 2) << " | " << qcrit_pct.count << " |\n"
               << "| threshold band, worst width error (ratio of bound, no width is written there) | "
               << fixed(band.worst, 2) << " | " << band.count << " |\n\n";
        report << "Worst points: Cases 3 and 4 " << case34.worst_name << "; Case 2 " << case2.worst_name << "; Case 1 "
               << case1.worst_name << "; Qcrit " << qcrit_ratio.worst_name << ".\n\n";
        report << "Paper mode, mean absolute width error over points that glitch in ngspice: "
               << fixed(paper_count ? paper_sum / paper_count : nan, 2) << "% over " << paper_count
               << " points (the paper reports 4% on its own 65 nm inverters and NAND2; this is a comparison, not a "
                  "pass mark).\n\n";
        if (cached)
            report << "The direct runs came from the cache, so their time is not given.\n\n";
        else
            report << "Direct runs: " << transients << " ngspice transients in " << fixed(wall_s, 1) << " s on "
                   << runner.workers() << (runner.workers() == 1 ? " worker" : " workers")
                   << ", one session per cell with its model load.\n\n";
        report << "Points refused by the model (peak outside the stack table, or a lookup outside a one-sided grid "
                  "cell): "
               << refused << ".\n\n";
        report << "## Error histograms per case\n\n";
        for (const auto& [kase, values] : per_case) {
            bool percent = kase == "case1" || kase == "case2";
            report << "### " << kase << (percent ? " (percent)" : " (ratio of bound)") << "\n\n"
                   << histogram(values, percent ? std::vector<double>{1, 2, 5, 10} : std::vector<double>{0.25, 0.5, 1},
                                percent ? "%" : "")
                   << "\n";
        }
        // one histogram row per state, bins as in the per-case histograms
        auto state_rows = [&](const std::map<std::string, std::vector<double>>& table, const std::vector<double>& edges,
                              const std::string& title) {
            report << "### " << title << "\n\n| cell and state | points | worst |";
            for (std::size_t bin = 0; bin <= edges.size(); ++bin)
                report << " " << (bin == 0 ? "0" : number(edges[bin - 1])) << " to "
                       << (bin == edges.size() ? "above" : number(edges[bin])) << " |";
            report << "\n|---|---|---|";
            for (std::size_t bin = 0; bin <= edges.size(); ++bin)
                report << "---|";
            report << "\n";
            for (const auto& [name, values] : table) {
                std::vector<int> counts(edges.size() + 1, 0);
                for (double value : values) {
                    std::size_t bin = 0;
                    while (bin < edges.size() && value > edges[bin])
                        ++bin;
                    ++counts[bin];
                }
                report << "| " << name << " | " << values.size() << " | "
                       << fixed(*std::max_element(values.begin(), values.end()), 3) << " |";
                for (int count : counts)
                    report << " " << count << " |";
                report << "\n";
            }
            report << "\n";
        };
        report << "## Error histograms per cell and input state\n\n";
        state_rows(per_state, {0.25, 0.5, 1}, "Cases 3 and 4 (ratio of bound)");
        state_rows(per_state_high, {1, 2, 5, 10}, "Cases 1 and 2 (percent)");
        report << "\n## Converged analytical mode per cell and input state\n\n"
               << "The table's mode serves each state. A state whose converged figures miss is served by node "
                  "mode and listed in lib/seu/modes.csv.\n\n"
               << "| cell and state | table mode | converged, Cases 3 and 4 (ratio of bound) | converged, Cases 1 "
                  "and 2 (%) |\n|---|---|---|---|\n";
        for (const auto& [name, stats] : converged)
            report << "| " << name << " | " << table_mode[name] << " | " << fixed(stats.first.worst, 3) << " | "
                   << fixed(stats.second.worst, 2) << " |\n";
        report << "\n## Misses\n\n";
        if (misses.empty())
            report << "None.\n";
        for (const auto& miss : misses)
            report << "- " << miss << "\n";
        report << "\n## Runs that could not be judged\n\n";
        if (problems.empty())
            report << "None.\n";
        for (const auto& problem : problems)
            report << "- " << problem << "\n";
    }

    for (const auto& problem : problems) {
        out << "seu_playback: " << problem << "\n";
        ++failures;
    }
    auto print = [&](const char* name, double value) {
        if (std::isnan(value)) {
            out << "seu_playback: no point behind " << name << "\n";
            ++failures;
            return;
        }
        out << name << " = " << number(value) << "\n";
    };
    print("pw_case34_ratio", case34.worst);
    if (!case2_exists.empty())
        print("pw_case2_pct", case2.worst);
    print("pw_case1_pct", case1.worst);
    print("qcrit_ratio", qcrit_ratio.worst);
    print("qcrit_error_pct", qcrit_pct.worst);
    print("band_ratio", band.worst);
    out << "points = " << case34.count + case2.count + case1.count + band.count << "\n";
    return failures ? 1 : 0;
}

namespace {

bool same(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); }

}  // namespace

int run_focused(const FocusedOptions& options, spice::Runner& runner, std::ostream& out)
{
    fs::create_directories(options.out_dir);
    std::vector<std::string> failures;

    CellRun run;
    run.cell = options.cell;
    run.ports = read_ports(options.root, options.cell);
    run.table = table::read_csv(options.reference_table);
    run.data = characterise::read_cell_data(
        characterise::cell_data_path(options.char_dir, options.corner, options.temp_c, options.cell));
    for (const auto& state : run.data.states) {
        auto mode = run.table.header.mode_per_state.find(state.state);
        run.in_table.push_back(mode != run.table.header.mode_per_state.end());
        run.modes.push_back(run.in_table.back() ? model::mode_from_string(mode->second) : model::Mode::Converged);
    }

    // each listed point: its committed row, estimated again, then run directly
    auto listed = read_points(options.points);
    for (const auto& wanted : listed) {
        const table::Row* row = nullptr;
        for (const auto& candidate : run.table.rows)
            if (candidate.state == wanted.state && same(candidate.load_ff, wanted.load_ff) &&
                same(candidate.q_fc, wanted.q_fc) && same(candidate.tau_alpha_ps, wanted.tau_alpha_ps) &&
                same(candidate.tau_beta_ps, wanted.tau_beta_ps))
                row = &candidate;
        std::string name = options.cell + " " + wanted.state + " load " + number(wanted.load_ff) + " fF q " +
                           number(wanted.q_fc) + " fC tau " + number(wanted.tau_alpha_ps) + "/" +
                           number(wanted.tau_beta_ps) + " ps";
        if (!row) {
            failures.push_back(name + " is not a row of the committed table");
            continue;
        }
        if (row->kase == "refused") {
            failures.push_back(name + " is a refused row of the committed table");
            continue;
        }
        std::size_t state = 0;
        while (state < run.data.states.size() && run.data.states[state].state != wanted.state)
            ++state;
        if (state == run.data.states.size() || !run.in_table[state]) {
            failures.push_back(name + ": the state is not in the device tables and the table");
            continue;
        }

        // the model again, in the table's mode, against the committed row
        auto node = node_of(run, state, wanted.load_ff);
        model::Strike strike{wanted.q_fc, wanted.tau_alpha_ps, wanted.tau_beta_ps};
        try {
            auto estimate = model::estimate(node, strike, run.modes[state]);
            double qc = model::qcrit(node, wanted.tau_alpha_ps, wanted.tau_beta_ps, run.modes[state]);
            if (std::abs(qc - row->qcrit_fc) > std::max(0.01 * row->qcrit_fc, 0.05))
                failures.push_back(name + ": Qcrit now " + fixed(qc, 2) + " fC, committed " +
                                   fixed(row->qcrit_fc, 2) + " fC");
            if (row->kase != "threshold" && std::abs(estimate.pw_ps - row->pw_ps) > std::max(0.01 * row->pw_ps, 0.5))
                failures.push_back(name + ": width now " + fixed(estimate.pw_ps, 2) + " ps, committed " +
                                   fixed(row->pw_ps, 2) + " ps");
        } catch (const model::PeakOutsideTable&) {
            failures.push_back(name + ": the model now refuses the point (peak outside the stack table)");
        } catch (const model::ModelError& error) {
            failures.push_back(name + ": the model fails on the point (" + error.what() + ")");
        }

        Combo* combo = nullptr;
        for (auto& existing : run.combos)
            if (existing.state == state && same(existing.load_ff, wanted.load_ff) &&
                same(existing.tau_alpha_ps, wanted.tau_alpha_ps) && same(existing.tau_beta_ps, wanted.tau_beta_ps))
                combo = &existing;
        if (!combo) {
            Combo added;
            added.id = static_cast<int>(run.combos.size());
            added.state = state;
            added.load_ff = wanted.load_ff;
            added.tau_alpha_ps = wanted.tau_alpha_ps;
            added.tau_beta_ps = wanted.tau_beta_ps;
            added.source = Source::Table;
            added.model_qcrit = row->qcrit_fc;
            added.bracket_qcrit = row->qcrit_fc;
            run.combos.push_back(added);
            combo = &run.combos.back();
        }
        Point point = point_at(state, combo->id, Source::Table, wanted.load_ff, wanted.q_fc, wanted.tau_alpha_ps,
                               wanted.tau_beta_ps);
        point.id = static_cast<int>(run.points.size());
        point.cell = options.cell;
        point.model_case = row->kase;
        point.model_band = row->kase == "threshold";
        point.model_pw = row->pw_ps;
        run.points.push_back(point);
    }

    // direct runs of the committed rows
    if (!run.points.empty()) {
        Options bench;
        bench.root = options.root;
        bench.header = options.header;
        bench.netlist = options.root / "cells" / "spice" / (options.cell + ".sp");
        auto result = runner.run(build_deck(run, bench));
        read_results(run, result, bench);
        for (const auto& point : run.points) {
            std::string name = point_name(run, point);
            if (!point.ran) {
                failures.push_back(name + ": no direct run");
                continue;
            }
            if (point.model_band)
                continue;
            bool high_case = point.spice_case == "case1" || point.spice_case == "case2";
            double error = high_case ? width_error_percent(point.model_pw, point.spice_pw)
                                     : width_bound_ratio(point.model_pw, point.spice_pw);
            out << name << ": " << point.spice_case << ", committed " << fixed(point.model_pw, 1) << " ps, ngspice "
                << fixed(point.spice_pw, 1) << " ps\n";
            if (error > (high_case ? 10.0 : 1.0))
                failures.push_back(name + ": committed width " + fixed(point.model_pw, 1) + " ps against ngspice " +
                                   fixed(point.spice_pw, 1) + " ps (" + point.spice_case + ")");
        }
        for (const auto& combo : run.combos) {
            if (!combo.spice_found) {
                failures.push_back(run.cell + " " + run.data.states[combo.state].state + ": Qcrit bisection failed (" +
                                   combo.note + ")");
                continue;
            }
            if (qcrit_bound_ratio(combo.model_qcrit, combo.spice_qcrit) > 1)
                failures.push_back(run.cell + " " + run.data.states[combo.state].state + ": committed Qcrit " +
                                   fixed(combo.model_qcrit, 2) + " fC against ngspice " + fixed(combo.spice_qcrit, 2) +
                                   " fC");
        }
    }

    if (failures.empty()) {
        out << "focused playback: PASS (" << run.points.size() << " points of " << options.cell << ")\n";
        return 0;
    }
    out << "focused playback: FAIL\n";
    for (const auto& failure : failures)
        out << "  " << failure << "\n";
    return 1;
}

}  // namespace zoset::playback
