#include "playback/bench.hpp"

#include "cells/description.hpp"
#include "characterise/characterise.hpp"
#include "common/files.hpp"

#include <cmath>

namespace fs = std::filesystem;

namespace zoset::playback {

void check_inputs(const FocusedOptions& options, const OwnFiles& own)
{
    cells::CellKind kind = cells::describe_cell(options.root, options.cell, options.descriptions);
    read_ports(kind.netlist, options.cell);
    table::read_current_csv(options.reference_table, kind);
    characterise::read_current_cell_data(options.char_dir, kind, options.corner, options.temp_c);
    read_points(options.points);
    if (own.header)
        check_output_file(options.header, "header");
    else
        check_input_file(options.header, "header");
}

namespace {

bool same(double a, double b) { return std::abs(a - b) <= 1e-6 * std::max(std::abs(a), std::abs(b)); }

}  // namespace

int run_focused(const FocusedOptions& options, spice::Runner& runner, std::ostream& out)
{
    std::vector<std::string> failures;

    cells::CellKind kind = cells::describe_cell(options.root, options.cell, options.descriptions);
    CellRun run;
    run.cell = options.cell;
    run.kind = kind.kind;
    run.drive = kind.drive;
    run.netlist = kind.netlist;
    run.ports = read_ports(kind.netlist, options.cell);
    run.table = table::read_current_csv(options.reference_table, kind);
    run.data = characterise::read_current_cell_data(options.char_dir, kind, options.corner, options.temp_c);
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
        double model_qcrit = nan;
        try {
            double qc = model::qcrit(node, wanted.tau_alpha_ps, wanted.tau_beta_ps, run.modes[state]);
            model_qcrit = qc;
            if (std::abs(qc - row->qcrit_fc) > std::max(0.01 * row->qcrit_fc, 0.05))
                failures.push_back(name + ": Qcrit now " + fixed(qc, 2) + " fC, committed " +
                                   fixed(row->qcrit_fc, 2) + " fC");
            auto estimate = model::estimate(node, strike, run.modes[state]);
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
            added.bracket_qcrit = std::isnan(model_qcrit) ? row->qcrit_fc : model_qcrit;
            run.combos.push_back(added);
            combo = &run.combos.back();
        }
        Point point = point_at(state, combo->id, Source::Table, wanted.load_ff, wanted.q_fc, wanted.tau_alpha_ps,
                               wanted.tau_beta_ps);
        point.id = static_cast<int>(run.points.size());
        point.model_case = row->kase;
        point.model_band = row->kase == "threshold";
        point.model_pw = row->pw_ps;
        run.points.push_back(point);
    }

    // direct runs of the committed rows
    spice::Result result;
    bool ran = false;
    if (!run.points.empty()) {
        try {
            for (std::size_t s = 0; s < run.data.states.size(); ++s) {
                bool any = false;
                for (const auto& point : run.points)
                    any = any || point.state == s;
                if (!any)
                    continue;
                result = runner.run(build_deck(run, s, options.root, options.header, run.netlist));
                read_results(run, s, result, run.table.header.delta);
            }
            ran = true;
        } catch (const spice::LockError&) {
            // Another process's lock says nothing of the table, so it must not read as a failed check
            throw;
        } catch (const spice::RunError& error) {
            failures.push_back(std::string("the direct runs failed: ") + error.what());
        }
    }
    if (ran) {
        for (const auto& problem : run.run_problems)
            failures.push_back(problem);
        for (const auto& point : run.points) {
            std::string name = point_name(run, point);
            if (!point.ran) {
                failures.push_back(name + ": no direct run");
                continue;
            }
            if (point.model_band)
                continue;
            bool high_case = point.spice_case == "case1" || point.spice_case == "case2";
            double error = high_case ? model::width_error_percent(point.model_pw, point.spice_pw)
                                     : model::width_bound_ratio(point.model_pw, point.spice_pw);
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
            if (model::qcrit_bound_ratio(combo.model_qcrit, combo.spice_qcrit) > 1)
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
