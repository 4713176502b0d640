#include "liberty/liberty.hpp"

#include "common/files.hpp"
#include "liberty/cell_views.hpp"
#include "liberty/kit_ranges.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/nldm_runs.hpp"
#include "liberty/writer.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::liberty {

namespace {

constexpr int initial_points = 7;
constexpr int max_refinements = 4;

struct CellWork {
    std::string name;
    CellNetlist netlist;
    std::string function;
    bool output_follows_input = false;
    KitRanges ranges;
    Axes axes;
    std::map<Point, ArcSample> samples;
    std::vector<LeakageSample> leakage;
    std::vector<std::string> misses;
    double worst_ratio = 0;
    int passes = 0;
    bool done = false;
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

CellWork prepare(const Options& options, const std::string& cell, const fs::path& kit_file)
{
    CellWork work;
    work.name = cell;
    work.netlist = read_netlist(options.root / "cells" / "spice" / (cell + ".sp"), cell);
    if (work.netlist.inputs.size() != 1)
        throw LibertyError(cell + " has " + std::to_string(work.netlist.inputs.size()) +
                           " inputs, and side-input states are not characterised yet");
    const std::string& input = work.netlist.inputs.front();

    work.function = read_function(options.root / "cells" / "verilog" / (cell + ".v"), work.netlist.output);
    bool low = evaluate(work.function, {{input, false}});
    bool high = evaluate(work.function, {{input, true}});
    if (low == high)
        throw LibertyError("the output of " + cell + " does not depend on " + input);
    work.output_follows_input = high;

    work.ranges = read_kit_ranges(kit_file, kit_counterpart(options.kit, cell));
    work.axes.transitions_ps =
        geometric_axis(work.ranges.transition_min_ps, work.ranges.transition_max_ps, initial_points);
    work.axes.loads_ff = geometric_axis(work.ranges.load_min_ff, work.ranges.load_max_ff, initial_points);
    return work;
}

// Grid points and cell centres not yet simulated
std::vector<Point> needed_points(const CellWork& work)
{
    std::set<Point> points;
    for (double transition : work.axes.transitions_ps)
        for (double load : work.axes.loads_ff)
            points.insert({transition, load});
    for (const auto& centre : cell_centres(work.axes.transitions_ps, work.axes.loads_ff))
        points.insert(centre);
    std::vector<Point> needed;
    for (const auto& point : points)
        if (!work.samples.count(point))
            needed.push_back(point);
    return needed;
}

const EdgeSample& output_edge(const CellWork& work, const ArcSample& sample, bool output_rises)
{
    bool input_rises = work.output_follows_input == output_rises;
    return input_rises ? sample.input_rise : sample.input_fall;
}

Table table_of(const CellWork& work, bool output_rises, bool slew)
{
    Table table{work.axes.transitions_ps, work.axes.loads_ff, {}};
    for (double transition : work.axes.transitions_ps) {
        std::vector<double> row;
        for (double load : work.axes.loads_ff) {
            const EdgeSample& edge = output_edge(work, work.samples.at({transition, load}), output_rises);
            row.push_back(slew ? edge.slew_ps : edge.delay_ps);
        }
        table.values_ps.push_back(row);
    }
    return table;
}

// A centre not yet simulated is left out, so that check_between refuses the table
std::map<Point, double> centres_of(const CellWork& work, bool output_rises, bool slew)
{
    std::map<Point, double> values;
    for (const auto& centre : cell_centres(work.axes.transitions_ps, work.axes.loads_ff)) {
        auto found = work.samples.find(centre);
        if (found == work.samples.end())
            continue;
        const EdgeSample& edge = output_edge(work, found->second, output_rises);
        values[centre] = slew ? edge.slew_ps : edge.delay_ps;
    }
    return values;
}

// Between-point check of all four tables
std::vector<BetweenMiss> check_tables(CellWork& work, const Limits& limits)
{
    std::vector<BetweenMiss> all;
    work.misses.clear();
    work.worst_ratio = 0;
    const std::pair<const char*, std::pair<bool, bool>> tables[] = {{"cell_rise", {true, false}},
                                                                     {"cell_fall", {false, false}},
                                                                     {"rise_transition", {true, true}},
                                                                     {"fall_transition", {false, true}}};
    for (const auto& [name, kind] : tables) {
        auto [rises, slew] = kind;
        BetweenReport report = check_between(table_of(work, rises, slew), centres_of(work, rises, slew), limits);
        work.worst_ratio = std::max(work.worst_ratio, report.worst_ratio);
        const auto& misses = report.misses;
        for (const auto& miss : misses) {
            std::ostringstream text;
            text << work.name << " " << name << " at " << miss.centre.transition_ps << " ps, " << miss.centre.load_ff
                 << " fF: table " << miss.table_ps << " ps, ngspice " << miss.simulated_ps << " ps, allowed "
                 << miss.allowed_ps << " ps";
            work.misses.push_back(text.str());
        }
        all.insert(all.end(), misses.begin(), misses.end());
    }
    return all;
}

CellView cell_view(const CellWork& work, double vdd)
{
    CellView cell;
    cell.name = work.name;
    cell.area_um2 = work.netlist.device_area_um2;

    // Charge over swing, averaged over the grid's points
    double rise_charge = 0, fall_charge = 0;
    int count = 0;
    for (double transition : work.axes.transitions_ps) {
        for (double load : work.axes.loads_ff) {
            const ArcSample& sample = work.samples.at({transition, load});
            rise_charge += sample.input_rise.charge_fc;
            fall_charge += sample.input_fall.charge_fc;
            ++count;
        }
    }
    InputPin input;
    input.name = work.netlist.inputs.front();
    input.rise_capacitance_ff = rise_charge / count / vdd;
    input.fall_capacitance_ff = fall_charge / count / vdd;
    input.max_transition_ps = work.axes.transitions_ps.back();
    if (!(input.rise_capacitance_ff > 0) || !(input.fall_capacitance_ff > 0))
        throw LibertyError("pin " + input.name + " of " + work.name + " has a capacitance of zero or less");
    cell.inputs.push_back(input);

    cell.output.name = work.netlist.output;
    cell.output.function = work.function;
    cell.output.max_capacitance_ff = work.axes.loads_ff.back();
    Arc arc;
    arc.related_pin = input.name;
    arc.timing_sense = work.output_follows_input ? "positive_unate" : "negative_unate";
    arc.cell_rise = table_of(work, true, false);
    arc.cell_fall = table_of(work, false, false);
    arc.rise_transition = table_of(work, true, true);
    arc.fall_transition = table_of(work, false, true);
    cell.output.arcs.push_back(arc);

    for (const auto& state : work.leakage) {
        bool high = state.input_level_v > vdd / 2;
        cell.leakage.push_back({high ? input.name : "!" + input.name, state.power_nw});
    }
    return cell;
}

// "ngspice-45" out of the version banner
std::string simulator_name()
{
    std::string banner = spice::ngspice_version();
    std::size_t start = banner.find("ngspice-");
    std::size_t end = banner.find_first_of(" \t:", start);
    return banner.substr(start, end == std::string::npos ? std::string::npos : end - start);
}

// Every cell prepared, or one error naming each cell that can't be
std::vector<CellWork> prepare_all(const Options& options)
{
    try {
        check_unique(options.cells, "cell");
        check_output_file(options.out, "Liberty file");
    } catch (const FileError& error) {
        throw LibertyError(error.what());
    }
    fs::path kit_file = kit_liberty(options.kit, options.corner, options.vdd, options.temp_c);

    std::vector<CellWork> cells;
    std::string failed;
    for (const auto& cell : options.cells) {
        try {
            cells.push_back(prepare(options, cell, kit_file));
        } catch (const std::exception& error) {
            failed += "\n  " + cell + ": " + error.what();
        }
    }
    if (!failed.empty())
        throw LibertyError("no Liberty written, because inputs are missing or wrong:" + failed);
    return cells;
}

}  // namespace

void check_inputs(const Options& options)
{
    prepare_all(options);
    spice::read_template(options.root, "nldm_arcs.sp");
    spice::model_line(options.kit, options.corner);
}

void characterise_and_write(const Options& options, spice::Runner& runner)
{
    const Limits limits;
    std::vector<CellWork> cells = prepare_all(options);
    std::string deck_template = spice::read_template(options.root, "nldm_arcs.sp");
    std::string models = spice::model_line(options.kit, options.corner);
    std::string models_key = spice::model_key(options.kit, options.corner);

    int transients = 0;
    for (int pass = 0; pass <= max_refinements; ++pass) {
        std::vector<spice::Deck> decks;
        std::vector<std::size_t> owners;
        std::vector<std::vector<Point>> deck_points;
        for (std::size_t c = 0; c < cells.size(); ++c) {
            CellWork& work = cells[c];
            if (work.done)
                continue;
            ArcDeckInputs inputs;
            inputs.cell = work.name;
            inputs.netlist = fs::absolute(options.root / "cells" / "spice" / (work.name + ".sp"));
            inputs.ports = work.netlist.ports;
            inputs.input = work.netlist.inputs.front();
            inputs.output = work.netlist.output;
            inputs.output_follows_input = work.output_follows_input;
            inputs.models = models;
            inputs.vdd = options.vdd;
            inputs.temp_c = options.temp_c;
            inputs.load_max_ff = work.ranges.load_max_ff;
            inputs.points = needed_points(work);

            spice::Deck deck;
            deck.name = work.name + " arcs, pass " + std::to_string(pass + 1);
            deck.text = arc_deck(deck_template, inputs);
            deck.netlists = {inputs.netlist};
            deck.models = models_key;
            decks.push_back(deck);
            owners.push_back(c);
            deck_points.push_back(inputs.points);
            transients += 2 * static_cast<int>(inputs.points.size());
        }
        if (decks.empty())
            break;

        std::vector<spice::Result> results = runner.run_all(decks);
        for (std::size_t d = 0; d < decks.size(); ++d) {
            CellWork& work = cells[owners[d]];
            std::vector<ArcSample> samples = read_arcs(results[d], deck_points[d].size());
            for (std::size_t k = 0; k < samples.size(); ++k)
                work.samples[deck_points[d][k]] = samples[k];
            work.leakage = read_leakage(results[d], options.vdd);

            ++work.passes;
            std::vector<BetweenMiss> misses = check_tables(work, limits);
            if (misses.empty()) {
                work.done = true;
            } else if (pass < max_refinements) {
                Axes refined = refine(work.axes, misses);
                if (refined.transitions_ps == work.axes.transitions_ps && refined.loads_ff == work.axes.loads_ff)
                    throw LibertyError(work.name + ": the grid cannot be refined further");
                work.axes = refined;
            }
        }
    }

    std::string failed;
    for (const auto& work : cells)
        if (!work.done)
            for (const auto& miss : work.misses)
                failed += "\n  " + miss;
    if (!failed.empty())
        throw LibertyError("the between-point check still misses after " + std::to_string(max_refinements) +
                           " refinements:" + failed);

    LibraryView library;
    library.name = options.out.stem().string();
    library.operating_conditions = corner_name(options.corner, options.vdd, options.temp_c);
    library.vdd = options.vdd;
    library.temp_c = options.temp_c;
    library.header = {
        library.name + ": NLDM timing and leakage of the zs cells",
        "Generator: " + options.command_line,
        "Simulator: " + simulator_name() + ", " + options.kit + " models, corner " + options.corner + ", " +
            format("%g", options.vdd) + " V, " + format("%g", options.temp_c) + " C",
        "Input: a straight ramp whose 20% to 80% time is the table's transition",
        "Grid: refined until every cell centre is within 5% or 2 ps of ngspice",
        "Area: gate and diffusion area of the devices in the netlist, since the cells have no layout",
        "Internal power is not characterised"};
    for (const auto& work : cells) {
        library.cells.push_back(cell_view(work, options.vdd));
        std::fprintf(stderr, "%s: %zu by %zu grid after %d passes, %zu points simulated, worst centre at %.2f of its bound\n",
                     work.name.c_str(), work.axes.transitions_ps.size(), work.axes.loads_ff.size(), work.passes,
                     work.samples.size(), work.worst_ratio);
    }
    std::fprintf(stderr, "%d transients\n", transients);
    try {
        write_file_atomic(options.out, liberty_text(library));
    } catch (const FileError& error) {
        throw LibertyError(error.what());
    }
}

}  // namespace zoset::liberty
