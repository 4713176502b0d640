#include "playback/bench.hpp"

#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "common/files.hpp"
#include "common/project.hpp"
#include "model/cases.hpp"
#include "model/equivalent.hpp"
#include "spice/header.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <fstream>
#include <iostream>
#include <optional>
#include <set>

namespace fs = std::filesystem;

namespace zoset::playback {

namespace {

bool high_case(const std::string& kase) { return kase == "case1" || kase == "case2"; }

// The keys of signoff/pending, one a line before the first blank
std::vector<std::string> pending_keys(const fs::path& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read the pending list " + path.string());
    std::vector<std::string> keys;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        keys.push_back(line.substr(0, line.find_first_of(" \t")));
    }
    return keys;
}

void judge_point(Judged& judged, const CellRun& run, Point& point)
{
    const std::string name = point_name(run, point);
    const std::string key = run.cell + " " + run.data.states[point.state].state;
    const bool high = high_case(point.spice_case);

    // Counted apart and judged as before
    if (!point.kept && model::past_rating(point.u_peak, run.data.vdd, run.data.states[point.state].output_level))
        judged.counts[key].past_rating++;

    if (point.spice_pw > 0 && !std::isnan(point.paper_pw)) {
        double paper = model::width_error_percent(point.paper_pw, point.spice_pw);
        judged.paper_sum += paper;
        ++judged.paper_count;
        judged.paper_flagged += point.paper_unconverged ? 1 : 0;
        judged.paper_per_state[key].add(paper, name);
        auto& kind = judged.paper_per_kind[run.kind + " " + run.data.states[point.state].state];
        kind.first.add(paper, name);
        if (point.tau_alpha_ps == paper_tau_alpha_ps && point.tau_beta_ps == paper_tau_beta_ps)
            kind.second.add(paper, name);
    }
    if (!point.paper_failure.empty())
        judged.paper_failures.push_back(name + ": " + point.paper_failure);
    if (!std::isnan(point.converged_pw) && !point.kept) {
        auto& entry = judged.converged[key];
        if (high)
            entry.second.add(model::width_error_percent(point.converged_pw, point.spice_pw), name);
        else if (!point.converged_band)
            entry.first.add(model::width_bound_ratio(point.converged_pw, point.spice_pw), name);
    }
    if (point.model_band && !high) {
        point.error = model::width_bound_ratio(point.model_pw_unwritten, point.spice_pw);
        judged.band.add(point.error, name);
        if (!point.kept)
            judged.counts[key].band++;
        return;
    }

    double model_pw = std::isnan(point.model_pw) ? point.model_pw_unwritten : point.model_pw;
    if (high) {
        point.error = model::width_error_percent(model_pw, point.spice_pw);
        (point.spice_case == "case1" ? judged.case1 : judged.case2).add(point.error, name);
        if (!point.kept)
            (point.spice_case == "case1" ? judged.case1_random : judged.case2_random).add(point.error, name);
        point.miss = point.error > 10;
    } else {
        point.error = model::width_bound_ratio(model_pw, point.spice_pw);
        judged.case34.add(point.error, name);
        (point.spice_case == "case3" ? judged.case3 : judged.case4).add(point.error, name);
        point.miss = point.error > 1;
    }
    if (point.miss)
        judged.misses.push_back(name + ": " + point.spice_case + ", model " + fixed(model_pw, 1) + " ps, ngspice " +
                                fixed(point.spice_pw, 1) + " ps, error " + fixed(point.error, high ? 2 : 3) +
                                (high ? "%" : " of bound"));
    auto& source = judged.per_source[std::string(source_name(point.source)) + (point.kept ? ", kept cases" : "")];
    (high ? source.second : source.first).add(point.error, name);
    if (point.kept)
        return;
    judged.per_case[point.spice_case].push_back(point.error);
    (high ? judged.per_state_high : judged.per_state)[key].push_back(point.error);

    // Case 2 counts only the searched points, Case 3 only a nonzero direct width
    auto& counts = judged.counts[key];
    if (point.source == Source::Case2 && point.spice_case == "case2")
        counts.cases["case2"]++;
    else if (point.spice_case == "case3" ? point.spice_pw > 0 : point.spice_case != "case2")
        counts.cases[point.spice_case]++;
    if (point.source == Source::Lookup)
        counts.lookups++;
}

void judge_kept(Judged& judged, const CellRun& run, const Point& point, const std::string& kept_name)
{
    KeptResult result;
    result.name = kept_name;
    result.point = point_name(run, point);
    result.spice_case = point.model_band && !high_case(point.spice_case) ? "threshold band" : point.spice_case;
    result.model_pw = std::isnan(point.model_pw) ? point.model_pw_unwritten : point.model_pw;
    result.spice_pw = point.spice_pw;
    result.error = point.error;
    result.judged = true;
    result.past_rating = model::past_rating(point.u_peak, run.data.vdd, run.data.states[point.state].output_level);
    judged.kept.push_back(result);
}

// A kept case of a state that the table leaves out, with the estimate in the
// state's mode against its direct run. It is judged by nothing.
void report_left_out(Judged& judged, const CellRun& run, Point& point, const Stated& stated)
{
    KeptResult result;
    result.name = point.kept_name;
    result.point = point_name(run, point);
    result.model = model::to_string(run.modes[point.state]) + " estimate";
    result.spice_pw = point.spice_pw;
    result.past_rating = model::past_rating(point.u_peak, run.data.vdd, run.data.states[point.state].output_level);
    if (point.model_case == "refused" || point.model_case == "dropped") {
        result.spice_case = point.spice_case + ", the model " + point.model_case + ": " + point.refusal;
        judged.kept_left_out.push_back(result);
        return;
    }

    const bool high = high_case(point.spice_case);
    result.model_pw = std::isnan(point.model_pw) ? point.model_pw_unwritten : point.model_pw;
    if (point.model_band && !high) {
        result.spice_case = point.spice_case + " (threshold band)";
        result.unit = "of bound, band";
        result.error = model::width_bound_ratio(result.model_pw, point.spice_pw);
        result.bound_ratio = result.error;
    } else if (high) {
        result.spice_case = point.spice_case;
        result.unit = "%";
        result.error = model::width_error_percent(result.model_pw, point.spice_pw);
        result.stated = point.spice_case == "case1" ? stated.case1_pct : stated.case2_pct;
        result.bound_ratio = result.error / result.stated;
    } else {
        result.spice_case = point.spice_case;
        result.unit = "of bound";
        result.error = model::width_bound_ratio(result.model_pw, point.spice_pw);
        result.stated = 1.0;
        result.bound_ratio = result.error;
    }
    point.error = result.error;
    judged.kept_left_out.push_back(result);
}

// The stated figure of each judged kept case, its Qcrit, and whether signoff/pending must list it
void settle_kept(Judged& judged, const Stated& stated, const std::map<std::string, const Combo*>& kept_combos,
                 double delta)
{
    for (auto& result : judged.kept) {
        if (!result.judged)
            continue;
        if (result.spice_case == "case1" || result.spice_case == "case2") {
            result.unit = "%";
            result.stated = result.spice_case == "case1" ? stated.case1_pct : stated.case2_pct;
        } else if (result.spice_case != "threshold band") {
            result.unit = "of bound";
            result.stated = 1.0;
        } else {
            result.unit = "of bound, band (reported only)";
        }
        bool misses = !std::isnan(result.stated) && result.error > result.stated;
        auto combo = kept_combos.find(result.name);
        if (combo != kept_combos.end()) {
            result.model_qcrit = combo->second->model_qcrit;
            result.spice_qcrit = combo->second->spice_qcrit;
            result.qcrit_delta = model::qcrit_delta_ratio(result.model_qcrit, result.spice_qcrit, delta);
            misses = misses || result.qcrit_delta > 1;
        }
        result.misses_stated = misses;
        result.listed = std::find(stated.pending_keys.begin(), stated.pending_keys.end(), "kept:" + result.name) !=
                        stated.pending_keys.end();
        std::string figures = fixed(result.error, 2) + " " + result.unit + " against " + fixed(result.stated, 2);
        if (!std::isnan(result.qcrit_delta))
            figures += ", Qcrit " + fixed(result.qcrit_delta, 3) + " of the stated accuracy";
        if (result.misses_stated && !result.listed)
            judged.problems.push_back("kept case " + result.name + " misses its stated figure (" + figures +
                                      ") and signoff/pending has no row kept:" + result.name);
        if (!result.misses_stated && result.listed)
            judged.problems.push_back("kept case " + result.name + " meets its stated figure, so its row kept:" +
                                      result.name + " must leave signoff/pending");
    }
}

std::string join(const std::vector<std::string>& names)
{
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text;
}

}  // namespace

GateComparison compare_gate(const CellRun& run, const Shape& shape)
{
    GateComparison gate;
    gate.cell = run.cell;
    gate.shape = run.cell + " load " + fixed(shape.load_ff, 2) + " fF tau " + fixed(shape.tau_alpha_ps, 1) + "/" +
                 fixed(shape.tau_beta_ps, 1) + " ps (" + source_name(shape.source) + ")";
    for (std::size_t s = 0; s < run.data.states.size(); ++s) {
        const std::string& state = run.data.states[s].state;
        if (!run.in_table[s]) {
            gate.missing.push_back(state);
            continue;
        }
        const Combo* found = nullptr;
        for (const auto& combo : run.combos)
            if (combo.shape == shape.id && combo.state == s)
                found = &combo;
        if (!found || !found->spice_found || std::isnan(found->model_qcrit)) {
            gate.lacking.push_back(state);
            continue;
        }
        if (std::isnan(gate.model_fc) || found->model_qcrit < gate.model_fc) {
            gate.model_fc = found->model_qcrit;
            gate.model_state = state;
        }
        if (std::isnan(gate.spice_fc) || found->spice_qcrit < gate.spice_fc) {
            gate.spice_fc = found->spice_qcrit;
            gate.spice_state = state;
        }
    }
    if (gate.missing.empty() && gate.lacking.empty())
        gate.ratio = model::qcrit_bound_ratio(gate.model_fc, gate.spice_fc);
    return gate;
}

void measure_sizes(CellRun& run, const model::CellData& inverter)
{
    if (inverter.vdd != run.data.vdd || inverter.corner != run.data.corner || inverter.temp_c != run.data.temp_c)
        throw std::runtime_error("the reference " + inverter.cell + " is at " + inverter.corner + ", " +
                                 number(inverter.temp_c) + " C and " + number(inverter.vdd) + " V, " + run.cell +
                                 " at " + run.data.corner + ", " + number(run.data.temp_c) + " C and " +
                                 number(run.data.vdd) + " V");
    run.equivalent_size.clear();
    for (const auto& state : run.data.states) {
        try {
            run.equivalent_size.push_back(
                model::equivalent_size(state, model::inverter_state(inverter, state.output_level), run.data.vdd));
        } catch (const std::invalid_argument& error) {
            throw std::runtime_error(run.cell + ": no equivalent size (" + error.what() + ")");
        }
    }
}

Judged judge(std::vector<CellRun>& runs, const Options& options, const Stated& stated)
{
    Judged judged;
    judged.stated = stated;
    std::map<std::string, std::pair<int, int>> case3_searches;
    std::map<std::string, const Combo*> kept_combos;   // searches, and those without a window
    std::map<std::string, const Combo*> left_out_combos;

    for (auto& run : runs) {
        for (const auto& problem : run.run_problems)
            judged.problems.push_back(problem);
        for (std::size_t s = 0; s < run.data.states.size(); ++s) {
            const std::string key = run.cell + " " + run.data.states[s].state;
            if (!run.in_table[s]) {
                judged.counts[key].served = false;
                continue;
            }
            judged.table_mode[key] = model::to_string(run.modes[s]);
            auto limits = model::case_limits(run.data.vdd, run.data.states[s].vt_opposing);
            judged.counts[key].case2_exists = limits.has_case2;
            judged.case2_anywhere = judged.case2_anywhere || judged.counts[key].case2_exists;
        }

        for (auto& point : run.points) {
            std::string name = point_name(run, point);
            const std::string& kept_name = point.kept_name;
            const std::string key = run.cell + " " + run.data.states[point.state].state;

            // kept cases of left-out states, reported apart
            if (point.kept && !run.in_table[point.state]) {
                if (!point.ran)
                    judged.problems.push_back("no direct run for " + name);
                else if (!std::isfinite(point.u_peak))
                    judged.problems.push_back("no direct peak for " + name);
                else
                    report_left_out(judged, run, point, stated);
                continue;
            }

            // a kept case that gets no figure is named with its reason and judged by nothing
            if (point.model_case == "refused" || point.model_case == "dropped") {
                auto& named = point.model_case == "refused" ? judged.refused : judged.dropped;
                named.push_back(name + ": " + point.refusal);
                (point.model_case == "refused" ? judged.counts[key].refused : judged.counts[key].dropped)++;
                if (point.kept) {
                    KeptResult result;
                    result.name = kept_name;
                    result.point = name;
                    result.spice_case = point.model_case + ": " + point.refusal;
                    judged.kept.push_back(result);
                }
                continue;
            }
            if (point.source == Source::Case3 && point.search == point.id) {
                auto& search = case3_searches[run.cell + " " + run.data.states[point.state].state];
                ++search.first;
                search.second += point.refusal.empty() ? 0 : 1;
            }
            if (!point.ran) {
                if (point.source == Source::Case2) {
                    judged.dropped.push_back(name + ": the Case 2 search found no direct peak in the band");
                    judged.counts[key].dropped++;
                } else if (point.source == Source::Case3 && !point.refusal.empty()) {
                    judged.dropped.push_back(name + ": " + point.refusal);
                    judged.counts[key].dropped++;
                } else {
                    judged.problems.push_back("no direct run for " + name);
                }
                continue;
            }
            if (!std::isfinite(point.u_peak)) {
                judged.problems.push_back("no direct peak for " + name);
                continue;
            }
            judge_point(judged, run, point);
            if (point.kept)
                judge_kept(judged, run, point, kept_name);
        }

        // Qcrit of every state on every shape, and of the kept cases
        for (auto& combo : run.combos) {
            std::string name = combo_name(run, combo);
            if (!combo.spice_found) {
                judged.problems.push_back("Qcrit bisection failed for " + name + ": " + combo.note);
                continue;
            }
            if (std::isnan(combo.model_qcrit)) {
                judged.problems.push_back("no model Qcrit for " + name);
                continue;
            }
            if (!combo.kept_name.empty() && !run.in_table[combo.state]) {
                left_out_combos[combo.kept_name] = &combo;
                continue;
            }
            double ratio = model::qcrit_bound_ratio(combo.model_qcrit, combo.spice_qcrit);
            if (!combo.kept_name.empty()) {
                kept_combos[combo.kept_name] = &combo;
                judged.qcrit_ratio.add(ratio, name);
                if (ratio > 1)
                    judged.misses.push_back(name + ": Qcrit model " + fixed(combo.model_qcrit, 2) + " fC, ngspice " +
                                            fixed(combo.spice_qcrit, 2) + " fC, error " + fixed(ratio, 3) +
                                            " of bound");
                continue;
            }
            judged.qcrit_per_state[run.cell + " " + run.data.states[combo.state].state].add(
                model::qcrit_error_percent(combo.model_qcrit, combo.spice_qcrit), name);
            judged.qcrit_ratio_per_state[run.cell + " " + run.data.states[combo.state].state].add(ratio, name);
            judged.qcrit_ratio.add(ratio, name);
            judged.qcrit_pct.add(model::qcrit_error_percent(combo.model_qcrit, combo.spice_qcrit), name);
            judged.qcrit_delta.add(model::qcrit_delta_ratio(combo.model_qcrit, combo.spice_qcrit, options.delta), name);
            if (ratio > 1)
                judged.misses.push_back(name + ": Qcrit model " + fixed(combo.model_qcrit, 2) + " fC, ngspice " +
                                        fixed(combo.spice_qcrit, 2) + " fC, error " + fixed(ratio, 3) +
                                        " of bound");
        }

        // the gate's Qcrit on every shape: the least state of the model against
        // the least of the bisections
        for (const auto& shape : run.shapes) {
            GateComparison gate = compare_gate(run, shape);
            if (!gate.lacking.empty()) {
                judged.problems.push_back("the gate's Qcrit of " + gate.shape + " lacks a state (" +
                                          join(gate.lacking) + ")");
                continue;
            }
            bool written_by_table = shape.source == Source::Table || shape.source == Source::Lookup;
            if (!gate.missing.empty()) {
                auto written = shape.written_gate_missing, missing = gate.missing;
                std::sort(written.begin(), written.end());
                std::sort(missing.begin(), missing.end());
                if (written_by_table && written != missing)
                    judged.problems.push_back("the table's gate Qcrit for " + gate.shape + " names the states (" +
                                              join(shape.written_gate_missing) + ") as left out, where it leaves out (" +
                                              join(gate.missing) + ")");
                if (written_by_table && !std::isnan(shape.written_gate_fc))
                    judged.problems.push_back("the table gives a gate Qcrit for " + gate.shape +
                                              " although it leaves out (" + join(gate.missing) + ")");
                if (written_by_table &&
                    (shape.written_served_state != gate.model_state ||
                     !(std::abs(shape.written_served_fc - gate.model_fc) <= 1e-6 * gate.model_fc)))
                    judged.problems.push_back("the table's served minimum Qcrit for " + gate.shape + " (" +
                                              fixed(shape.written_served_fc, 3) + " fC, " +
                                              shape.written_served_state + ") is not the least of its states (" +
                                              fixed(gate.model_fc, 3) + " fC, " + gate.model_state + ")");
                judged.incomplete_gates.push_back(gate);
                continue;
            }

            // table rows and lookups are judged by the gate figure they give, which must
            // name the same least state as their own per-state figures
            if (written_by_table) {
                if (std::isnan(shape.written_gate_fc) || !shape.written_gate_missing.empty() ||
                    shape.written_served_fc != shape.written_gate_fc ||
                    shape.written_served_state != shape.written_gate_state) {
                    judged.problems.push_back("the table gives no complete gate Qcrit for " + gate.shape);
                    continue;
                }
                if (shape.written_gate_state != gate.model_state ||
                    std::abs(shape.written_gate_fc - gate.model_fc) > 1e-6 * gate.model_fc)
                    judged.problems.push_back("the table's gate Qcrit for " + gate.shape + " (" +
                                              fixed(shape.written_gate_fc, 3) + " fC, " + shape.written_gate_state +
                                              ") is not the least of its states (" + fixed(gate.model_fc, 3) +
                                              " fC, " + gate.model_state + ")");
                gate.model_fc = shape.written_gate_fc;
                gate.model_state = shape.written_gate_state;
            }
            gate.ratio = model::qcrit_bound_ratio(gate.model_fc, gate.spice_fc);
            std::string name = gate.shape + ", gate: model " + gate.model_state + ", ngspice " + gate.spice_state;
            judged.qcrit_ratio.add(gate.ratio, name);
            judged.qcrit_pct.add(model::qcrit_error_percent(gate.model_fc, gate.spice_fc), name);
            judged.qcrit_delta.add(model::qcrit_delta_ratio(gate.model_fc, gate.spice_fc, options.delta), name);
            judged.gates.push_back(gate);
        }
    }

    settle_kept(judged, stated, kept_combos, options.delta);
    for (auto& result : judged.kept_left_out) {
        auto combo = left_out_combos.find(result.name);
        if (combo == left_out_combos.end())
            continue;
        result.model_qcrit = combo->second->model_qcrit;
        result.spice_qcrit = combo->second->spice_qcrit;
        result.qcrit_ratio = model::qcrit_bound_ratio(result.model_qcrit, result.spice_qcrit);
        result.qcrit_delta = model::qcrit_delta_ratio(result.model_qcrit, result.spice_qcrit, options.delta);
    }

    // Case 3 is absent outside the band only where every search showed so and no point landed in it
    for (auto& [key, counts] : judged.counts) {
        auto search = case3_searches.find(key);
        if (search != case3_searches.end() && search->second.first > 0 &&
            search->second.second == search->second.first && counts.cases["case3"] == 0)
            counts.case3_exists = false;
    }
    for (const auto& [key, counts] : judged.counts)
        for (const auto& shortfall : count_shortfalls(key, counts))
            judged.problems.push_back(shortfall);
    return judged;
}

void settle_coverage(Judged& judged, const std::vector<KeptPoint>& kept, const std::vector<std::string>& cells,
                     const std::vector<std::string>& full_cells, const std::vector<std::string>& pending_keys)
{
    auto holds = [](const std::vector<std::string>& list, const std::string& item) {
        return std::find(list.begin(), list.end(), item) != list.end();
    };
    for (const auto& entry : kept) {
        if (holds(cells, entry.cell))
            continue;
        if (holds(full_cells, entry.cell))
            judged.kept_elsewhere.push_back(entry.name + " of " + entry.cell + ": covered by the full playback");
        else if (holds(pending_keys, "kept:" + entry.name))
            judged.kept_elsewhere.push_back(entry.name + " of " + entry.cell +
                                            ": no run covers its cell, and signoff/pending lists it");
        else
            judged.problems.push_back("kept case " + entry.name + " of " + entry.cell +
                                      " is played back by no run, since neither this run nor the full playback "
                                      "holds its cell, and signoff/pending has no row kept:" + entry.name);
    }
}

void check_inputs(const Options& options, const OwnFiles& own)
{
    check_unique(options.cells, "cell");
    if (!(options.delta > 0 && options.delta <= 0.05))
        throw std::runtime_error("the stated Qcrit accuracy must lie in (0, 5%]");
    if (options.lookup_shapes < 1 || options.estimate_shapes < 0)
        throw std::runtime_error("playback needs at least one lookup shape");
    if (!options.kept_points.empty()) {
        spec_max(options.config, "pw_case1_stated");
        spec_max(options.config, "pw_case2_stated");
        pending_keys(options.pending);
        read_kept_points(options.kept_points);
        read_bench_cells(options.full_playback, full_playback_bench);
    }
    check_output_folder(options.out_dir, "playback folder");
    if (own.header)
        check_output_file(options.header, "header");
    else
        check_input_file(options.header, "header");
    if (own.netlist)
        check_output_file(options.netlist, "netlist list");
    else
        check_input_file(options.netlist, "netlist list");
    for (const auto& name : {"points.csv", "qcrit.csv", "figures.csv", "report.md", "summary.md"})
        check_output_file(options.out_dir / name, "playback output");

    std::string failed;
    try {
        auto inverter = characterise::read_current_cell_data(options.char_dir, options.root, options.corner,
                                                             options.temp_c, reference_cell);
        for (int level : {0, 1})
            model::restoring_current_at_other_rail(model::inverter_state(inverter, level), inverter.vdd);
    } catch (const std::exception& error) {
        failed += "\n  " + std::string(reference_cell) + ", the reference of the equivalent sizes: " + error.what();
    }
    for (const auto& cell : options.cells) {
        try {
            cells::CellKind kind = cells::describe_cell(options.root, cell, options.descriptions);
            read_ports(kind.netlist, cell);
            auto table = table::read_current_csv(
                table::table_path(options.table_dir, options.corner, options.temp_c, cell), kind);
            if (std::abs(table.header.temp_c - options.temp_c) > 1e-6 || table.header.corner != options.corner)
                throw std::runtime_error("the table is for " + table.header.corner + " at " +
                                         number(table.header.temp_c) + " C, and the direct runs for " +
                                         options.corner + " at " + number(options.temp_c) + " C");
            auto data = characterise::read_current_cell_data(options.char_dir, kind, options.corner, options.temp_c);
            if (std::abs(data.vdd - options.vdd) > 1e-9)
                throw std::runtime_error("the device tables are at " + number(data.vdd) + " V, the direct runs at " +
                                         number(options.vdd) + " V");
        } catch (const std::exception& error) {
            failed += "\n  " + cell + ": " + error.what();
        }
    }
    if (!failed.empty())
        throw std::runtime_error("nothing played back, because inputs are missing or wrong:" + failed);
}

void write_netlist_list(const Options& options)
{
    spice::write_netlist_list(options.netlist, cells::netlist_files(options.root, options.cells, options.descriptions));
}

int run_bench(const Options& options, spice::Runner& runner, std::ostream& out)
{
    if (options.cells.empty())
        throw std::runtime_error("playback needs at least one cell");
    if (!(options.delta > 0 && options.delta <= 0.05))
        throw std::runtime_error("the stated Qcrit accuracy must lie in (0, 5%]");
    if (options.lookup_shapes < 1 || options.estimate_shapes < 0)
        throw std::runtime_error("playback needs at least one lookup shape");

    Stated stated;
    if (!options.kept_points.empty()) {
        stated.case1_pct = spec_max(options.config, "pw_case1_stated");
        stated.case2_pct = spec_max(options.config, "pw_case2_stated");
        stated.pending_keys = pending_keys(options.pending);
    }
    std::vector<KeptPoint> kept;
    std::vector<std::string> full_cells;
    if (!options.kept_points.empty()) {
        kept = read_kept_points(options.kept_points);
        full_cells = read_bench_cells(options.full_playback, full_playback_bench);
    }

    Draw draw(options.seed);
    DrawSettings settings;
    settings.lookup_shapes = options.lookup_shapes;
    settings.estimate_shapes = options.estimate_shapes;
    int next_id = 0;
    std::vector<CellRun> runs;
    std::optional<model::CellData> inverter;

    // tables, device data and points
    for (const auto& cell : options.cells) {
        CellRun run;
        run.cell = cell;
        cells::CellKind kind = cells::describe_cell(options.root, cell, options.descriptions);
        run.kind = kind.kind;
        run.drive = kind.drive;
        run.netlist = kind.netlist;
        run.ports = read_ports(kind.netlist, cell);
        fs::path table_file = table::table_path(options.table_dir, options.corner, options.temp_c, cell);
        run.table = table::read_current_csv(table_file, kind);
        out << "temperature: direct runs at " << number(options.temp_c) << " C, table of " << cell << " at "
            << number(run.table.header.temp_c) << " C\n";
        if (std::abs(run.table.header.temp_c - options.temp_c) > 1e-6 || run.table.header.corner != options.corner) {
            out << "seu_playback: the table of " << cell << " is not for " << options.corner << " at "
                << number(options.temp_c) << " C\n";
            return 1;
        }
        run.data = characterise::read_current_cell_data(options.char_dir, kind, options.corner, options.temp_c);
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
        if (!inverter)
            inverter = characterise::read_current_cell_data(options.char_dir, options.root, options.corner,
                                                            options.temp_c, reference_cell);
        measure_sizes(run, *inverter);
        choose_points(run, options, settings, draw, next_id);
        add_kept_points(run, kept, options, next_id);
        runs.push_back(std::move(run));
    }
    // direct runs, one ngspice session per cell and state; a left-out state runs its kept cases alone
    std::vector<spice::Deck> decks;
    std::vector<std::size_t> deck_run, deck_state;
    for (std::size_t r = 0; r < runs.size(); ++r)
        for (std::size_t s = 0; s < runs[r].data.states.size(); ++s)
            if (runs[r].in_table[s] || std::any_of(runs[r].points.begin(), runs[r].points.end(),
                                                   [&](const Point& point) { return point.state == s; })) {
                decks.push_back(build_deck(runs[r], s, options.root, options.header, options.netlist));
                deck_run.push_back(r);
                deck_state.push_back(s);
            }
    std::cerr << "playback: " << decks.size() << " ngspice sessions on " << runner.workers()
              << (runner.workers() == 1 ? " worker\n" : " workers\n");
    auto started = std::chrono::steady_clock::now();
    auto results = runner.run_all(decks);
    RunFacts facts;
    facts.wall_s = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    facts.workers = runner.workers();
    for (std::size_t i = 0; i < results.size(); ++i) {
        read_results(runs[deck_run[i]], deck_state[i], results[i], options.delta);
        facts.transients += transients_of(results[i]);
        facts.cached = facts.cached || results[i].from_cache;
    }

    Judged judged = judge(runs, options, stated);
    settle_coverage(judged, kept, options.cells, full_cells, stated.pending_keys);
    write_outputs(runs, judged, options, facts);
    for (const auto& entry : judged.kept_elsewhere)
        out << "note: kept case " << entry << "\n";
    for (const auto& result : judged.kept_left_out)
        out << "note: kept case " << result.name << " of a left-out state, " << result.spice_case << ": model "
            << fixed(result.model_pw, 2) << " ps, ngspice " << fixed(result.spice_pw, 2) << " ps, "
            << fixed(result.bound_ratio, 3) << " of bound; Qcrit model " << fixed(result.model_qcrit, 2)
            << " fC, ngspice " << fixed(result.spice_qcrit, 2) << " fC, " << fixed(result.qcrit_ratio, 3)
            << " of bound (judged by nothing)\n";

    int failures = 0;
    for (const auto& problem : judged.problems) {
        out << "seu_playback: " << problem << "\n";
        ++failures;
    }
    auto print = [&](const char* name, const model::Stats& stats) {
        if (std::isnan(stats.worst)) {
            out << "seu_playback: no point behind " << name << "\n";
            ++failures;
            return;
        }
        out << name << " = " << number(stats.worst) << "\n";
    };
    print("pw_case34_ratio", judged.case34);
    print("pw_case3_ratio", judged.case3);
    print("pw_case4_ratio", judged.case4);
    if (judged.case2_anywhere) {
        print("pw_case2_pct", judged.case2);
        print("pw_case2_random_pct", judged.case2_random);
    } else {
        out << "note: no state has a Case 2 band (|VT| of the opposing device is 0.6 V or more everywhere)\n";
    }
    print("pw_case1_pct", judged.case1);
    print("pw_case1_random_pct", judged.case1_random);
    print("qcrit_ratio", judged.qcrit_ratio);
    print("qcrit_delta_ratio", judged.qcrit_delta);
    print("qcrit_error_pct", judged.qcrit_pct);
    print("band_ratio", judged.band);
    out << "points = " << judged.case34.count + judged.case2.count + judged.case1.count + judged.band.count << "\n";
    out << "refused = " << judged.refused.size() << "\n";
    out << "dropped = " << judged.dropped.size() << "\n";
    return failures ? 1 : 0;
}

}  // namespace zoset::playback
