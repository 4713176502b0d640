#include "flow/path_check.hpp"

#include "cells/netlist.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/tables.hpp"
#include "spice/header.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ostream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::flow {

namespace {

std::string edge_name(Edge edge) { return edge == Edge::Rise ? "rise" : "fall"; }

double attribute(const std::string& text, const std::string& name)
{
    std::regex pattern("(^|\\n)\\s*" + name + "\\s*:\\s*([^;\\n]+);");
    std::smatch match;
    if (!std::regex_search(text, match, pattern))
        throw FlowError("the Liberty has no " + name);
    try {
        std::size_t used = 0;
        double value = std::stod(match[2].str(), &used);
        if (used != match[2].str().size() || !std::isfinite(value))
            throw std::invalid_argument("trailing text");
        return value;
    } catch (const std::exception&) {
        throw FlowError("the Liberty's " + name + " is not a number: '" + match[2].str() + "'");
    }
}

// The key of a path in a report: its pins and edges
std::string path_key(const TimedPath& path)
{
    std::string key;
    for (const auto& point : path.points)
        key += point.pin + (point.edge == Edge::Rise ? "^" : "v") + " ";
    return key;
}

// SPICE node of every net: the port's name where a port sits on it, else nNN
std::vector<std::string> node_names(const MappedDesign& design)
{
    std::vector<std::string> names(design.net_count);
    for (int net = 2; net < design.net_count; ++net)
        names[net] = "n" + std::to_string(net);
    names[net_low] = "vgnd";
    names[net_high] = "vpwr";
    std::map<std::string, std::string> taken;
    auto place = [&](const std::string& port) {
        std::string node = "p_";
        for (char c : port)
            node += std::isalnum(static_cast<unsigned char>(c)) ? c : '_';
        auto [at, fresh] = taken.emplace(node, port);
        if (!fresh && at->second != port)
            throw FlowError("ports " + at->second + " and " + port + " share the SPICE node name " + node);
        int net = design.port_net.at(port);
        if (net >= 2 && names[net][0] == 'n')
            names[net] = node;
    };
    for (const auto& port : design.inputs)
        place(port);
    for (const auto& port : design.outputs)
        place(port);
    return names;
}

// ABC warns that our set has no buffer, which its supergate mapper would use. The set
// has none by design (doc/flow.md), and the flow's own proof shows the mapping right.
const std::vector<std::string> yosys_expected = {
    "ABC: Warnings: genlib library reader cannot detect the buffer gate.",
};

}  // namespace

std::string path_name(const CheckedPath& path)
{
    return path.trace.launch + " " + edge_name(path.trace.launch_edge) + " to " + path.trace.end + " " +
           edge_name(path.trace.end_edge);
}

std::optional<std::size_t> worst_path(const std::vector<CheckedPath>& paths)
{
    std::optional<std::size_t> worst;
    for (std::size_t i = 0; i < paths.size(); ++i) {
        const CheckedPath& path = paths[i];
        if (path.vector.empty() || path.spice_stage_ps.empty())
            continue;
        if (!worst || std::abs(path.error_pct) > std::abs(paths[*worst].error_pct))
            worst = i;
    }
    return worst;
}

Thresholds read_thresholds(const std::string& liberty_text)
{
    Thresholds thresholds;
    for (const char* edge : {"rise", "fall"}) {
        std::string suffix = std::string("_") + edge;
        double input = attribute(liberty_text, "input_threshold_pct" + suffix);
        double output = attribute(liberty_text, "output_threshold_pct" + suffix);
        double low = attribute(liberty_text, "slew_lower_threshold_pct" + suffix);
        double high = attribute(liberty_text, "slew_upper_threshold_pct" + suffix);
        if (input != output)
            throw FlowError(std::string("the Liberty's input and output thresholds differ at ") + edge);
        if (!(low > 0 && low < high && high < 100))
            throw FlowError(std::string("the Liberty's slew thresholds at ") + edge + " are not 0 < low < high < 100");
        if (std::string(edge) == "fall" &&
            (input / 100 != thresholds.input || low / 100 != thresholds.slew_low || high / 100 != thresholds.slew_high))
            throw FlowError("the Liberty's rise and fall thresholds differ");
        thresholds.input = thresholds.output = input / 100;
        thresholds.slew_low = low / 100;
        thresholds.slew_high = high / 100;
    }
    if (attribute(liberty_text, "slew_derate_from_library") != 1)
        throw FlowError("the Liberty's slew_derate_from_library is not 1");
    return thresholds;
}

double rounding_ps(const liberty::Table& table, double transition_ps, double load_ff)
{
    double half_ps = report_step_ns * 1000 / 2;
    double half_ff = report_step_ns * 1000 / 2;
    double centre = liberty::interpolate(table, transition_ps, load_ff);
    double largest = 0;
    for (double dt : {-half_ps, half_ps})
        for (double dc : {-half_ff, half_ff}) {
            double t = std::clamp(transition_ps + dt, table.transitions_ps.front(), table.transitions_ps.back());
            double c = std::clamp(load_ff + dc, table.loads_ff.front(), table.loads_ff.back());
            largest = std::max(largest, std::abs(liberty::interpolate(table, t, c) - centre));
        }
    return largest;
}

StageTableCheck check_stage_tables(const std::vector<CheckedPath>& paths, const MappedDesign& design,
                                   const std::map<std::string, CellLogic>& logic, const std::string& liberty_text)
{
    StageTableCheck check;
    bool any = false;
    std::map<std::string, liberty::Arc> arcs;
    auto note = [&](const liberty::Table& table, double slew_ps, double load_ff, double reported_ps,
                    const std::string& stage) {
        double difference = std::abs(liberty::interpolate(table, slew_ps, load_ff) - reported_ps);
        double excess = std::max(0.0, difference - rounding_ps(table, slew_ps, load_ff) - report_step_ns * 1000 / 2);
        if (!any || excess > check.worst_excess_ps || (check.worst_excess_ps == 0 && difference > check.worst_ps))
            check.worst_stage = stage;
        check.worst_ps = std::max(check.worst_ps, difference);
        check.worst_excess_ps = std::max(check.worst_excess_ps, excess);
        any = true;
    };
    for (const auto& path : paths)
        for (const auto& stage : path.trace.stages) {
            const Instance& instance = design.instances.at(stage.instance);
            const std::string& output = logic.at(instance.cell).output;
            std::string key = instance.cell + "/" + stage.input;
            if (!arcs.count(key)) {
                auto found = liberty::read_timing_groups(liberty_text, instance.cell, output, stage.input);
                if (found.size() != 1)
                    throw FlowError(instance.cell + " has " + std::to_string(found.size()) + " timing groups from " +
                                    stage.input + ", and the stage check reads exactly one");
                arcs[key] = found[0];
            }
            const liberty::Arc& arc = arcs.at(key);
            bool rise = stage.output_edge == Edge::Rise;
            double slew_ps = stage.input_slew_ns * 1000;
            double load_ff = stage.load_pf * 1000;
            std::string name = instance.name + " (" + instance.cell + " " + stage.input + " to " + output + " " +
                               edge_name(stage.output_edge) + ")";
            note(rise ? arc.cell_rise : arc.cell_fall, slew_ps, load_ff, stage.delay_ns * 1000, name + " delay");
            // OpenSTA keeps the worst slew over every arc into a pin, so only a one-input cell's matches its arc
            if (logic.at(instance.cell).inputs.size() == 1)
                note(rise ? arc.rise_transition : arc.fall_transition, slew_ps, load_ff, stage.output_slew_ns * 1000,
                     name + " slew");
        }
    if (!any)
        throw FlowError("no stage to compare with the Liberty's tables");
    return check;
}

double sdf_tolerance_ps(std::size_t stages)
{
    return (static_cast<double>(stages) + 2) * report_step_ns * 1000 / 2;
}

double check_sdf_round_trip(const std::vector<TimedPath>& before, const std::vector<TimedPath>& after,
                            double tolerance_ps, const std::string& what)
{
    if (before.empty() || after.empty())
        throw FlowError(what + ": a report holds no path");
    std::map<std::string, const TimedPath*> by_key;
    for (const auto& path : after)
        by_key[path_key(path)] = &path;
    double worst = 0;
    std::size_t matched = 0;
    for (const auto& path : before) {
        auto found = by_key.find(path_key(path));
        if (found == by_key.end())
            continue;
        ++matched;
        double difference = std::abs(found->second->arrival_ns - path.arrival_ns) * 1000;
        worst = std::max(worst, difference);
        if (difference > tolerance_ps)
            throw FlowError(what + ": path " + path.startpoint + " to " + path.endpoint + " arrives at " +
                            number(path.arrival_ns) + " ns before the SDF is read and " +
                            number(found->second->arrival_ns) + " ns after");
    }
    if (matched == 0)
        throw FlowError(what + ": no path of the report is found again after the SDF is read");
    double first = std::abs(before.front().arrival_ns - after.front().arrival_ns) * 1000;
    if (first > tolerance_ps)
        throw FlowError(what + ": the worst path arrives at " + number(before.front().arrival_ns) +
                        " ns before the SDF is read and " + number(after.front().arrival_ns) + " ns after");
    return std::max(worst, first);
}

spice::Deck path_deck(const CheckedPath& path, const MappedDesign& design, const std::map<std::string, CellLogic>& logic,
                      const Constraints& sdc, const Thresholds& thresholds, const PathOptions& options,
                      const std::string& title)
{
    double vdd = options.vdd.value();
    auto nodes = node_names(design);
    const Trace& trace = path.trace;
    double transition_ns = input_transition_ns(sdc, trace.launch);
    double ramp_s = transition_ns * 1e-9 / (thresholds.slew_high - thresholds.slew_low);
    double start_s = 20e-12;

    // sources
    std::string sources;
    for (std::size_t i = 0; i < design.inputs.size(); ++i) {
        const std::string& port = design.inputs[i];
        const std::string& node = nodes[design.port_net.at(port)];
        double level = path.vector[i] ? vdd : 0.0;
        if (port == trace.launch)
            sources += "V" + node + " " + node + " 0 pwl(0 " + number(level) + " " + number(start_s) + " " +
                       number(level) + " " + number(start_s + ramp_s) + " " + number(vdd - level) + ")\n";
        else
            sources += "V" + node + " " + node + " 0 " + number(level) + "\n";
    }

    // instances, in the order of each cell's subcircuit ports
    static const std::map<std::string, std::string> supply_nets = {
        {"VGND", "vgnd"}, {"VNB", "vnb"}, {"VPB", "vpb"}, {"VPWR", "vpwr"}};
    std::map<std::string, std::vector<std::string>> ports;
    std::vector<fs::path> cell_files;
    std::string instances;
    for (const auto& instance : design.instances) {
        if (!ports.count(instance.cell)) {
            fs::path file = options.root / "cells" / "spice" / (instance.cell + ".sp");
            ports[instance.cell] = cells::read_netlist(file, instance.cell).ports;
            cell_files.push_back(file);
        }
        std::string line = "X" + instance.name;
        for (const auto& port : ports.at(instance.cell)) {
            auto supply = supply_nets.find(port);
            if (supply != supply_nets.end())
                line += " " + supply->second;
            else if (instance.pins.count(port))
                line += " " + nodes[instance.pins.at(port)];
            else
                throw FlowError("instance " + instance.name + " leaves port " + port + " of " + instance.cell +
                                " open");
        }
        instances += line + " " + instance.cell + "\n";
    }

    // loads
    std::string loads;
    for (const auto& port : design.outputs) {
        const std::string& node = nodes[design.port_net.at(port)];
        loads += "C" + node + " " + node + " 0 " + number(output_load_pf(sdc, port) * 1e-12) + "\n";
    }

    // a crossing per stage, the last one in the stage's edge, and the net's level at the end
    double mid = thresholds.input * vdd;
    // whole 100 ps, so that a Liberty that times the path a little apart gives the same deck
    double stop_s = std::ceil((start_s + ramp_s + 3 * path.sta_ps * 1e-12 + 300e-12) / 100e-12) * 100e-12;
    std::string measures;
    for (std::size_t k = 0; k < trace.stages.size(); ++k) {
        const Stage& stage = trace.stages[k];
        const Instance& instance = design.instances.at(stage.instance);
        const std::string& node = nodes[instance.pins.at(logic.at(instance.cell).output)];
        std::string index = std::to_string(k + 1);
        measures += "meas tran t_" + index + " when v(" + node + ")=" + number(mid) + " " +
                    edge_name(stage.output_edge) + "=last\n";
        measures += "meas tran v_" + index + " find v(" + node + ") at=" + number(stop_s - 1e-12) + "\n";
        measures += "let d_" + index + " = (t_" + index + " - t_launch)*1e12\n";
        measures += "echo zs kind=stage index=" + index + " time_ps=$&d_" + index + " final_v=$&v_" + index + "\n";
    }

    std::map<std::string, std::string> values = {
        {"title", title},
        {"header", fs::absolute(options.header).string()},
        {"netlist", fs::absolute(options.netlist).string()},
        {"reltol", "1e-4"},
        {"vdd", number(vdd)},
        {"slew_low", number(thresholds.slew_low * 100)},
        {"slew_high", number(thresholds.slew_high * 100)},
        {"sources", sources},
        {"instances", instances},
        {"loads", loads},
        {"step", "0.5e-12"},
        {"stop", number(stop_s)},
        {"launch", nodes[design.port_net.at(trace.launch)]},
        {"mid", number(mid)},
        {"launch_edge", edge_name(trace.launch_edge)},
        {"measures", measures},
    };
    spice::Deck deck;
    deck.name = "path_" + title;
    for (char& c : deck.name)
        if (!std::isalnum(static_cast<unsigned char>(c)))
            c = '_';
    deck.text = spice::fill_template(spice::read_template(options.root, "path_check.sp"), values);
    deck.netlists = {options.header, options.netlist};
    deck.netlists.insert(deck.netlists.end(), cell_files.begin(), cell_files.end());
    deck.models = "header models " + spice::included_sha256(options.header);
    return deck;
}

int check_paths(const PathOptions& options, spice::Runner& runner, std::ostream& out)
{
    const fs::path& dir = options.run_dir;
    std::string label = options.top + " on " + options.liberty.string();

    // the tools' logs and the inputs
    check_tool_log(dir / "yosys.log", "Yosys", yosys_expected);
    check_tool_log(dir / "sta.log", "OpenSTA");
    if (!fs::is_regular_file(options.liberty))
        throw FlowError("Liberty " + options.liberty.string() + " is missing");
    std::string liberty_text = read_text<FlowError>(options.liberty);
    Thresholds thresholds = read_thresholds(liberty_text);
    MappedDesign design = read_mapped_json(dir / "mapped.json", options.top);
    auto logic = design_logic(design, liberty_text, options.root);
    auto order = evaluation_order(design, logic);
    Constraints sdc = read_sdc(options.sdc);

    // supply and temperature, and our own header and netlist list outside signoff
    PathOptions run = options;
    double nom_voltage = attribute(liberty_text, "nom_voltage");
    double nom_temperature = attribute(liberty_text, "nom_temperature");
    if (run.vdd && std::abs(*run.vdd - nom_voltage) > 1e-9)
        throw FlowError("the run is at " + number(*run.vdd) + " V and the Liberty at " + number(nom_voltage) + " V");
    if (run.temp_c && std::abs(*run.temp_c - nom_temperature) > 1e-9)
        throw FlowError("the run is at " + number(*run.temp_c) + " C and the Liberty at " + number(nom_temperature) +
                        " C");
    run.vdd = nom_voltage;
    run.temp_c = nom_temperature;
    if (run.header.empty()) {
        run.header = dir / "header.spice";
        spice::write_header(run.header, "sky130", run.process, *run.temp_c, *run.vdd);
    }
    if (run.netlist.empty()) {
        std::vector<std::string> used;
        for (const auto& [cell, entry] : logic)
            used.push_back(cell);
        run.netlist = dir / "netlists.spice";
        spice::write_netlists(run.netlist, run.root, used);
    }

    // the SDF read back gives the same arrivals, to the digits that the SDF and the reports keep
    std::vector<TimedPath> reports[2];
    double sdf_worst = 0;
    const char* types[2] = {"max", "min"};
    for (int t = 0; t < 2; ++t) {
        reports[t] = read_sta_report(dir / (std::string(types[t]) + ".rpt"));
        auto after = read_sta_report(dir / (std::string(types[t]) + "_sdf.rpt"));
        for (const auto& path : reports[t])
            if (path.path_type != types[t])
                throw FlowError(std::string(types[t]) + ".rpt holds a " + path.path_type + " path");
        std::size_t longest = 0;
        for (const auto& path : reports[t])
            longest = std::max(longest, path.points.size() / 2);
        sdf_worst = std::max(sdf_worst, check_sdf_round_trip(reports[t], after, sdf_tolerance_ps(longest),
                                                             std::string(types[t]) + " paths of " + label));
    }

    // trace every path, and find a vector for each
    std::vector<CheckedPath> paths;
    std::vector<std::string> unsensitised;
    for (int t = 0; t < 2; ++t)
        for (const auto& timed : reports[t]) {
            CheckedPath path;
            path.timed = timed;
            path.trace = trace_path(timed, design, logic);
            path.sta_ps = (timed.arrival_ns - timed.points.front().arrival_ns) * 1000;
            auto vector = sensitising_vector(design, logic, order, path.trace);
            if (vector)
                path.vector = *vector;
            else
                unsensitised.push_back(std::string(types[t]) + " " + timed.startpoint + " " +
                                       edge_name(path.trace.launch_edge) + " to " + timed.endpoint + " " +
                                       edge_name(path.trace.end_edge) + " (" + fixed(path.sta_ps, 1) + " ps)");
            paths.push_back(std::move(path));
        }
    StageTableCheck stages = check_stage_tables(paths, design, logic, liberty_text);

    // one ngspice run per sensitised path
    std::vector<spice::Deck> decks;
    std::vector<std::size_t> deck_path;
    for (std::size_t i = 0; i < paths.size(); ++i)
        if (!paths[i].vector.empty()) {
            std::string title = options.top + " " + paths[i].timed.path_type + " " + std::to_string(i + 1) + " " +
                                paths[i].trace.launch + " " + edge_name(paths[i].trace.launch_edge) + " to " +
                                paths[i].trace.end + " " + edge_name(paths[i].trace.end_edge);
            decks.push_back(path_deck(paths[i], design, logic, sdc, thresholds, run, title));
            deck_path.push_back(i);
        }
    if (decks.empty())
        throw FlowError(label + ": no reported path is sensitised by any input vector");
    auto results = runner.run_all(decks);
    std::vector<std::string> problems;
    for (std::size_t d = 0; d < results.size(); ++d) {
        CheckedPath& path = paths[deck_path[d]];
        auto records = results[d].of_kind("stage");
        if (records.size() != path.trace.stages.size()) {
            problems.push_back(decks[d].name + " printed " + std::to_string(records.size()) + " stages of " +
                               std::to_string(path.trace.stages.size()));
            continue;
        }
        for (std::size_t k = 0; k < records.size(); ++k) {
            double final_v = records[k]->number("final_v");
            bool high = path.trace.stages[k].output_edge == Edge::Rise;
            if (high ? final_v < 0.9 * *run.vdd : final_v > 0.1 * *run.vdd)
                problems.push_back(decks[d].name + ": stage " + std::to_string(k + 1) + " ends at " +
                                   fixed(final_v, 3) + " V, not within 10% of its rail");
            path.spice_stage_ps.push_back(records[k]->number("time_ps"));
        }
        path.spice_ps = path.spice_stage_ps.back();
        if (!(path.spice_ps > 0))
            problems.push_back(decks[d].name + ": the endpoint crosses before the launch");
        else
            path.error_pct = (path.sta_ps - path.spice_ps) / path.spice_ps * 100;
    }
    if (stages.worst_excess_ps > 0)
        problems.push_back("stage " + stages.worst_stage + " differs from the Liberty's table by " +
                           fixed(stages.worst_excess_ps, 4) + " ps more than the report's rounding allows");

    // figures and the short report
    auto worst_index = worst_path(paths);
    double worst = worst_index ? std::abs(paths[*worst_index].error_pct) : 0.0;
    std::size_t checked = 0;
    std::ostringstream table;
    table << "| type | path | stages | vector | OpenSTA ps | ngspice ps | error |\n|---|---|---|---|---|---|---|\n";
    for (const auto& path : paths) {
        if (path.spice_stage_ps.empty() || path.spice_stage_ps.size() != path.trace.stages.size())
            continue;
        ++checked;
        std::string vector;
        for (std::size_t i = 0; i < design.inputs.size(); ++i)
            vector += path.vector[i] ? '1' : '0';
        table << "| " << path.timed.path_type << " | " << path_name(path) << " | " << path.trace.stages.size()
              << " | " << vector << " | " << fixed(path.sta_ps, 1) << " | " << fixed(path.spice_ps, 1) << " | "
              << fixed(path.error_pct, 2) << "% |\n";
    }
    if (!worst_index)
        problems.push_back("no sensitised path was measured in ngspice");

    std::ostringstream report;
    report << "# Path check of " << options.top << "\n\n"
           << "Made by `" << options.command_line << "` on " << options.liberty.string() << ". Input bits in the "
           << "vector column, first to last: ";
    for (std::size_t i = 0; i < design.inputs.size(); ++i)
        report << (i ? " " : "") << design.inputs[i];
    report << ".\n\n" << table.str() << "\n";
    report << "Reported paths that no input vector sensitises (" << unsensitised.size() << "):\n\n";
    for (const auto& name : unsensitised)
        report << "- " << name << "\n";
    if (unsensitised.empty())
        report << "- none\n";
    report << "\nWorst stage against the Liberty's table: " << fixed(stages.worst_ps, 4) << " ps ("
           << (stages.worst_excess_ps > 0 ? "past" : "within") << " the report's rounding) at " << stages.worst_stage << ". Worst arrival change after the SDF is read back: " << fixed(sdf_worst, 4)
           << " ps.\n";
    for (const auto& problem : problems)
        report << "\nProblem: " << problem << "\n";
    write_file_atomic(dir / "paths.md", report.str());

    out << "paths: " << label << ": " << checked << " of " << paths.size() << " reported paths run in ngspice, "
        << unsensitised.size() << " sensitised by no vector";
    if (worst_index)
        out << ", the worst " << paths[*worst_index].timed.path_type << " " << path_name(paths[*worst_index]) << " at "
            << fixed(paths[*worst_index].error_pct, 2) << "%";
    out << "\n";
    for (const auto& name : unsensitised)
        out << "note: not sensitised: " << name << "\n";
    for (const auto& problem : problems)
        out << "paths: " << problem << "\n";
    out << "path_error_pct = " << number(worst) << "\n";
    out << "paths_checked = " << checked << "\n";
    out << "paths_unsensitised = " << unsensitised.size() << "\n";
    out << "stage_table_error_ps = " << number(stages.worst_ps) << "\n";
    out << "sdf_round_trip_ps = " << number(sdf_worst) << "\n";
    return problems.empty() ? 0 : 1;
}

}  // namespace zoset::flow
