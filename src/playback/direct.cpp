#include "common/states.hpp"
#include "model/cases.hpp"
#include "playback/bench.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <sstream>
#include <stdexcept>
#include <utility>

namespace fs = std::filesystem;

namespace zoset::playback {

std::string point_name(const CellRun& run, const Point& point)
{
    std::ostringstream name;
    bool placed = point.source != Source::Case2 && point.source != Source::Case3;
    name << run.cell << " " << run.data.states[point.state].state << " load " << fixed(point.load_ff, 2) << " fF q "
         << (placed || point.q_fc > 0 ? fixed(point.q_fc, 2) + " fC" : std::string("not placed")) << " tau " << fixed(point.tau_alpha_ps, 1) << "/" << fixed(point.tau_beta_ps, 1)
         << " ps (" << source_name(point.source) << (point.kept ? ", kept case" : "") << ")";
    return name.str();
}

std::string combo_name(const CellRun& run, const Combo& combo)
{
    return run.cell + " " + run.data.states[combo.state].state + " load " + fixed(combo.load_ff, 2) + " fF tau " +
           fixed(combo.tau_alpha_ps, 1) + "/" + fixed(combo.tau_beta_ps, 1) + " ps (" + source_name(combo.source) +
           (combo.kept_name.empty() ? "" : ", kept case " + combo.kept_name) + ")";
}

namespace {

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

// Qcrit bisection of one combo. The bracket starts within 10% of the model's
// Qcrit and widens by that step, a bounded number of times, until its lower
// end does not glitch and its upper end does.
std::string emit_bisection(const Combo& combo, int output_level, const std::string& output, double vdd)
{
    const std::string half = number(vdd / 2);
    auto run_at = [&](const char* vector) {
        return emit_run(std::string("$&") + vector, combo.load_ff, combo.tau_alpha_ps, combo.tau_beta_ps, output_level,
                        output, vdd) +
               "let runs = runs + 1\n";
    };
    std::ostringstream s;
    // Loop vectors are made while no analysis plot exists, so that destroy all keeps them
    s << "let lo = " << number((1 - bracket_factor) * combo.bracket_qcrit * 1e-15) << "\n"
      << "let hi = " << number((1 + bracket_factor) * combo.bracket_qcrit * 1e-15) << "\n"
      << "let glo = 1\nlet ghi = 0\nlet k = 0\nlet n = 0\nlet mid = 0\nlet runs = 0\n"
      << "while k lt " << bracket_steps << "\n"
      << run_at("lo")
      << "if uext ge " << half << "\nlet hi = lo\nlet ghi = 1\nlet lo = lo * " << number(1 - bracket_factor)
      << "\nelse\nlet glo = 0\nend\ndestroy all\n"
      << "if glo eq 0\nbreak\nend\nlet k = k + 1\nend\n"
      << "let k = 0\n"
      << "if glo eq 0\nwhile k lt " << bracket_steps << "\n"
      << "if ghi eq 1\nbreak\nend\n"
      << run_at("hi")
      << "if uext ge " << half << "\nlet ghi = 1\nelse\nlet lo = hi\nlet hi = hi * " << number(1 + bracket_factor)
      << "\nend\ndestroy all\nlet k = k + 1\nend\nend\n"
      << "if glo eq 0\nif ghi eq 1\n"
      << "while n lt " << qcrit_steps << "\n"
      << "if hi - lo le " << number(qcrit_width_fc * 1e-15) << "\nbreak\nend\n"
      << "let mid = (lo + hi) / 2\n"
      << run_at("mid")
      << "if uext ge " << half << "\nlet hi = mid\nelse\nlet lo = mid\nend\n"
      << "destroy all\nlet n = n + 1\nend\nend\nend\n"
      << "echo zs kind=qcrit id=" << combo.id
      << " lo_glitch=$&glo hi_glitch=$&ghi lo=$&lo hi=$&hi steps=$&n runs=$&runs\n";
    return s.str();
}

std::string build_body(const CellRun& run, std::size_t only)
{
    const double vdd = run.data.vdd;
    const std::string half = number(vdd / 2);
    const std::string& output = run.ports.output;
    std::ostringstream body;

    for (std::size_t s = 0; s < run.data.states.size(); ++s) {
        if (s != only)
            continue;
        const auto& state = run.data.states[s];
        bool any = false;
        for (const auto& point : run.points)
            any = any || point.state == s;
        if (!any)
            continue;
        auto levels = parse_state(state.state);
        body << "* state " << state.state << "\n";
        for (const auto& [pin, level] : levels)
            body << "alterparam lvl_" << pin << " = " << number(level ? vdd : 0.0) << "\n";
        body << "alterparam pol = " << (state.output_level == 0 ? 1 : -1) << "\n";

        // inputs and output at the operating point, before any strike
        std::string echo = "echo zs kind=levels state=" + std::to_string(s);
        int k = 0;
        body << "reset\nop\n";
        for (const auto& [pin, level] : levels) {
            body << "let zs_input" << k << " = v(" << pin << ")\n";
            echo += " in_" + pin + "=$&zs_input" + std::to_string(k++);
        }
        body << "let zs_output = v(" << output << ")\n" << echo << " out=$&zs_output\ndestroy all\n";

        // direct transients
        for (const auto& point : run.points) {
            if (point.state != s || point.source == Source::Case2 || point.source == Source::Case3)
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

        for (const auto& combo : run.combos)
            if (combo.state == s)
                body << emit_bisection(combo, state.output_level, output, vdd);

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
                 << emit_run("$&mid", point.load_ff, point.tau_alpha_ps, point.tau_beta_ps, state.output_level, output,
                             vdd)
                 << "if uext lt " << number(limits.case3_top) << "\nlet lo = mid\nelse\n"
                 << "if uext ge " << number(limits.case2_top) << "\nlet hi = mid\nelse\n"
                 << emit_crossings(point.id, "case2", state.output_level, output, vdd, "$&mid")
                 << "let found = 1\nend\nend\n"
                 << "destroy all\nlet n = n + 1\n"
                 << "if found eq 1\nbreak\nend\nend\n"
                 << "echo zs kind=case2_search id=" << point.id << " found=$&found steps=$&n\n";
        }

        // Case 3 window: from the band's top charge to the charge where the direct
        // peak leaves Case 3, found by bisection in ln Q, then points placed inside it
        for (const auto& point : run.points) {
            if (point.state != s || point.source != Source::Case3 || point.search != point.id)
                continue;
            auto limits = model::case_limits(vdd, state.vt_opposing);
            const Combo& combo = run.combos[point.combo];
            const std::string top = number(limits.case3_top);
            double margin = model::band_margin_fc(combo.bracket_qcrit, run.table.header.delta, run.drive);
            double base = (combo.bracket_qcrit + 10 * margin) * 1e-15;
            auto run_at = [&](const char* vector) {
                return emit_run(std::string("$&") + vector, point.load_ff, point.tau_alpha_ps, point.tau_beta_ps,
                                state.output_level, output, vdd) +
                       "let runs = runs + 1\n";
            };
            body << "let base = " << number(base) << "\nlet ca = " << number(base) << "\nlet cb = " << number(2 * base)
                 << "\nlet win = 0\nlet past = 0\nlet k = 0\nlet n = 0\nlet mid = 0\nlet runs = 0\nlet qk = 0\n"
                 << run_at("base") << "if uext lt " << top << "\nlet win = 1\nend\ndestroy all\n"
                 << "if win eq 1\n"
                 << "while k lt " << case3_widenings << "\n"
                 << run_at("cb") << "if uext ge " << top << "\nlet past = 1\nelse\nlet ca = cb\nlet cb = cb * 2\nend\n"
                 << "destroy all\nif past eq 1\nbreak\nend\nlet k = k + 1\nend\n"
                 << "if past eq 1\nwhile n lt " << case3_steps << "\n"
                 << "if cb / ca le 1.002\nbreak\nend\n"
                 << "let mid = sqrt(ca * cb)\n"
                 << run_at("mid") << "if uext ge " << top << "\nlet cb = mid\nelse\nlet ca = mid\nend\n"
                 << "destroy all\nlet n = n + 1\nend\n";
            for (int k = 0; k < case3_points; ++k) {
                double f = (k + 1.0) / (case3_points + 1.0);
                body << "let qk = base + " << number(f) << " * (ca - base)\n" << run_at("qk")
                     << "if uext ge " << half << "\n"
                     << emit_crossings(point.id + k, "case3", state.output_level, output, vdd, "$&qk") << "else\n"
                     << "echo zs kind=case3 id=" << point.id + k << " q=$&qk u=$&uext\n"
                     << "end\ndestroy all\n";
            }
            body << "end\nend\n"
                 << "echo zs kind=case3_search id=" << point.id << " window=$&win past=$&past steps=$&n runs=$&runs\n";
        }
    }
    return body.str();
}

}  // namespace

spice::Deck build_deck(const CellRun& run, std::size_t state, const fs::path& root, const fs::path& header,
                       const fs::path& netlist)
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
        {"header", fs::absolute(header).string()},
        {"netlist", fs::absolute(netlist).string()},
        {"level_params", level_params},
        {"vdd", number(run.data.vdd)},
        {"input_sources", input_sources},
        {"ports", ports},
        {"output", run.ports.output},
        {"body", build_body(run, state)},
    };
    if (run.netlist.empty())
        throw std::runtime_error(run.cell + ": the direct runs have no netlist of the cell");
    spice::Deck deck;
    deck.name = "playback_" + run.cell + "_" + std::to_string(state);
    deck.text = spice::fill_template(spice::read_template(root, "strike_playback.sp"), values);
    deck.netlists = {header, netlist, run.netlist};
    deck.models = "header models " + spice::included_sha256(header);
    return deck;
}

void check_levels(CellRun& run, std::size_t state, const spice::Result& result)
{
    if (run.levels_checked.size() != run.data.states.size())
        run.levels_checked.assign(run.data.states.size(), false);
    const auto& data = run.data.states.at(state);
    const std::string where = run.cell + " " + data.state;
    auto records = result.of_kind("levels");
    if (records.size() != 1 || !records[0]->has("state") || records[0]->number("state") != static_cast<double>(state)) {
        run.run_problems.push_back("the session of " + where + " printed no line of the levels it ran at");
        return;
    }
    const spice::Record& record = *records[0];
    const double vdd = run.data.vdd;
    auto levels = parse_state(data.state);
    bool right = true;
    for (const auto& pin : run.ports.inputs) {
        auto level = levels.find(pin);
        if (level == levels.end() || !record.has("in_" + pin)) {
            run.run_problems.push_back("the session of " + where + " set no level on input " + pin);
            right = false;
            continue;
        }
        double volts = record.number("in_" + pin);
        if (std::abs(volts - level->second * vdd) > 1e-3) {
            run.run_problems.push_back("input " + pin + " of " + where + " stood at " + fixed(volts, 3) +
                                       " V, where the state sets " + fixed(level->second * vdd, 3) + " V");
            right = false;
        }
    }
    if (levels.size() != run.ports.inputs.size()) {
        run.run_problems.push_back("state " + where + " names " + std::to_string(levels.size()) +
                                   " inputs, the netlist has " + std::to_string(run.ports.inputs.size()));
        right = false;
    }
    double output = record.number("out");
    if (std::abs(output - data.output_level * vdd) > 0.1 * vdd) {
        run.run_problems.push_back("the output of " + where + " stood at " + fixed(output, 3) +
                                   " V before the strike, where its level is " + std::to_string(data.output_level));
        right = false;
    }
    run.levels_checked[state] = right;
}

void read_results(CellRun& run, std::size_t state, const spice::Result& result, double delta)
{
    check_levels(run, state, result);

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
    // points whose charge a search in ngspice placed
    const std::pair<const char*, Source> searches[] = {{"case2", Source::Case2}, {"case3", Source::Case3}};
    for (const auto& [kind, source] : searches) {
        for (const auto* record : result.of_kind(kind)) {
            auto found = by_id.find(static_cast<int>(record->number("id")));
            if (found == by_id.end() || found->second->source != source)
                throw std::runtime_error(run.cell + ": a " + kind + " search printed an unknown point id");
            Point& point = *found->second;
            point.q_fc = record->number("q") * 1e15;
            direct(point, *record);
            if (!model_at(point, run, delta))
                point.model_case = "dropped";
        }
    }
    for (const auto* record : result.of_kind("case3_search")) {
        auto found = by_id.find(static_cast<int>(record->number("id")));
        if (found == by_id.end())
            throw std::runtime_error(run.cell + ": a Case 3 search printed an unknown point id");
        std::string why = record->number("window") == 0
                              ? "the direct peak at the band's top charge is already past Case 3"
                              : "no charge up to 64 times the band's top ends Case 3";
        if (record->number("window") == 0 || record->number("past") == 0)
            for (auto& point : run.points)
                if (point.source == Source::Case3 && point.search == found->second->id)
                    point.refusal = why;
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
            combo.note = "no bracket within " + std::to_string(bracket_steps) + " widenings of the model's Qcrit";
        else if (!combo.spice_found)
            combo.note = "the bisection did not reach its width";
    }
}

long transients_of(const spice::Result& result)
{
    long transients = static_cast<long>(result.of_kind("point").size());
    for (const auto* record : result.of_kind("qcrit"))
        transients += static_cast<long>(record->number("runs"));
    for (const auto* record : result.of_kind("case2_search"))
        transients += static_cast<long>(record->number("steps"));
    for (const auto* record : result.of_kind("case3_search"))
        transients += static_cast<long>(record->number("runs"));
    return transients;
}

}  // namespace zoset::playback
