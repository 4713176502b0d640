#include "liberty/liberty.hpp"

#include "common/files.hpp"
#include "liberty/area.hpp"
#include "liberty/arcs.hpp"
#include "cells/description.hpp"
#include "liberty/energy.hpp"
#include "liberty/kit_ranges.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/nldm_runs.hpp"
#include "liberty/writer.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <set>
#include <sstream>
#include <tuple>

namespace fs = std::filesystem;

namespace zoset::liberty {

namespace {

constexpr int initial_points = 7;
constexpr int max_refinements = 4;
// Each refinement can be followed by a pass that only adds geometric centres
constexpr int max_passes = 2 * (max_refinements + 1);
const EnergyBound energy_bound;

// The fresh energy runs settle twice as long, with twice the time steps, so
// that they check the arc runs' window and step as well as the interpolation
constexpr double check_window_scale = 2;
constexpr int check_steps = 1000;

struct ArcWork {
    ArcPlan plan;
    std::vector<std::map<Point, ArcSample>> samples;   // one map per side state
    std::size_t chosen = 0;                            // the slowest side state
    Table rise_power, fall_power;                      // of the chosen side state
};

struct CellWork {
    std::string name;
    cells::CellKind kind;
    cells::Netlist netlist;
    double area_um2 = 0;
    AreaSource area_source = AreaSource::devices;
    std::vector<ArcWork> arcs;
    std::string kit_cell;
    KitRanges ranges;
    Axes axes;
    std::vector<double> leakage_nw;   // one per state of the kind
    std::set<Point> off_centre;       // geometric centres that the between-point check asked for
    bool wants_more = false;          // the last check asked for a geometric centre not yet run
    std::vector<std::string> misses;
    double worst_ratio = 0;
    double energy_centre_ratio = 0;   // worst arc-run centre against the power tables
    double energy_check_ratio = 0;    // worst fresh run against the power tables
    int passes = 0;
    int refinements = 0;
    bool done = false;
    bool stuck = false;               // still misses after the last refinement
};

// One deck of a pass: an arc's side state, or the cell's leakage when arc is npos
struct Job {
    std::size_t cell = 0;
    std::size_t arc = std::string::npos;
    std::size_t side = 0;
    std::vector<Point> points;
};

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

CellWork prepare(const Options& options, const std::string& cell, const KitLiberty& kit, const KitLef& lef)
{
    CellWork work;
    work.name = cell;
    work.kind = cells::describe_cell(options.root, cell, options.descriptions);
    work.netlist = cells::read_netlist(work.kind.netlist, cell);
    CellArea area = cell_area(lef, work.netlist, cell);
    work.area_um2 = area.um2;
    work.area_source = area.source;
    for (const auto& plan : plan_arcs(work.kind.function, work.kind.inputs)) {
        ArcWork arc;
        arc.plan = plan;
        arc.samples.resize(plan.sides.size());
        work.arcs.push_back(arc);
    }

    work.kit_cell = ranges_cell(kit, options.kit, cell);
    work.ranges = read_kit_ranges(kit, work.kit_cell);
    work.axes.transitions_ps =
        geometric_axis(work.ranges.transition_min_ps, work.ranges.transition_max_ps, initial_points);
    work.axes.loads_ff = geometric_axis(work.ranges.load_min_ff, work.ranges.load_max_ff, initial_points);
    return work;
}

// What the header says of the cells, their ranges and their area
struct Provenance {
    std::string cells, ranges, area;
};

Provenance provenance(const Options& options, const std::vector<CellWork>& cells)
{
    Provenance source;
    if (is_kit_cell(options.kit, cells.front().name)) {
        source.cells = "the kit's own cells, from the netlists that the kit ships";
        source.ranges = "the index ranges and largest load of each cell's own entry in the kit's Liberty";
    } else {
        std::string substitutes;
        for (const auto& work : cells)
            if (work.kit_cell != kit_counterpart(options.kit, work.name))
                substitutes += std::string(substitutes.empty() ? ", or of its nearest drive where the kit lacks it ("
                                                               : ", ") +
                               work.name + " from " + work.kit_cell;
        if (!substitutes.empty())
            substitutes += ")";
        source.cells = "the zs cells";
        source.ranges = "the index ranges and largest load of the kit's cell of the same kind and drive" + substitutes;
    }

    bool layout = false, devices = false;
    for (const auto& work : cells)
        (work.area_source == AreaSource::layout ? layout : devices) = true;
    const std::string footprint = "the footprint of the cell's layout, SIZE in the kit's LEF";
    const std::string device_area = "gate and diffusion area of the devices in the netlist";
    if (layout && devices)
        source.area = footprint + " where the kit has laid the cell out, else " + device_area;
    else if (layout)
        source.area = footprint;
    else
        source.area = device_area + ", since the cells have no layout";
    return source;
}

// Grid points, cell centres and the asked-for geometric centres not yet simulated for one side state
std::vector<Point> needed_points(const Axes& axes, const std::map<Point, ArcSample>& samples,
                                 const std::set<Point>& off_centre)
{
    std::set<Point> points(off_centre);
    for (double transition : axes.transitions_ps)
        for (double load : axes.loads_ff)
            points.insert({transition, load});
    for (const auto& centre : cell_centres(axes.transitions_ps, axes.loads_ff))
        points.insert(centre);
    std::vector<Point> needed;
    for (const auto& point : points)
        if (!samples.count(point))
            needed.push_back(point);
    return needed;
}

const EdgeSample& output_edge(bool output_follows_input, const ArcSample& sample, bool output_rises)
{
    bool input_rises = output_follows_input == output_rises;
    return input_rises ? sample.input_rise : sample.input_fall;
}

EdgeEnergies energies_at(const std::string& cell, const ArcWork& arc, const Point& point, const ArcSample& sample,
                         double vdd)
{
    try {
        return internal_energies(sample, arc.plan.output_follows_input, vdd);
    } catch (const LibertyError& error) {
        std::ostringstream text;
        text << cell << " " << arc.plan.pin << " at " << point.transition_ps << " ps, " << point.load_ff
             << " fF: " << error.what();
        throw LibertyError(text.str());
    }
}

Table table_of(const Axes& axes, const std::map<Point, ArcSample>& samples, bool follows, bool output_rises,
               bool slew)
{
    Table table{axes.transitions_ps, axes.loads_ff, {}};
    for (double transition : axes.transitions_ps) {
        std::vector<double> row;
        for (double load : axes.loads_ff) {
            const EdgeSample& edge = output_edge(follows, samples.at({transition, load}), output_rises);
            row.push_back(slew ? edge.slew_ps : edge.delay_ps);
        }
        table.values_ps.push_back(row);
    }
    return table;
}

Table power_table(const std::string& cell, const ArcWork& arc, const Axes& axes, bool output_rises, double vdd)
{
    Table table{axes.transitions_ps, axes.loads_ff, {}};
    for (double transition : axes.transitions_ps) {
        std::vector<double> row;
        for (double load : axes.loads_ff) {
            Point point{transition, load};
            EdgeEnergies energies = energies_at(cell, arc, point, arc.samples[arc.chosen].at(point), vdd);
            row.push_back(output_rises ? energies.rise_fj : energies.fall_fj);
        }
        table.values_ps.push_back(row);
    }
    return table;
}

// Every simulated point, so that check_between finds each centre that has been run
// and refuses the table where one has not
std::map<Point, double> simulated_of(const std::map<Point, ArcSample>& samples, bool follows, bool output_rises,
                                     bool slew)
{
    std::map<Point, double> values;
    for (const auto& [point, sample] : samples) {
        const EdgeSample& edge = output_edge(follows, sample, output_rises);
        values[point] = slew ? edge.slew_ps : edge.delay_ps;
    }
    return values;
}

Arc arc_of(const Axes& axes, const ArcWork& arc, std::size_t side)
{
    const auto& samples = arc.samples[side];
    bool follows = arc.plan.output_follows_input;
    Arc tables;
    tables.related_pin = arc.plan.pin;
    tables.timing_sense = follows ? "positive_unate" : "negative_unate";
    tables.when = arc.plan.sides[side].when;
    tables.cell_rise = table_of(axes, samples, follows, true, false);
    tables.cell_fall = table_of(axes, samples, follows, false, false);
    tables.rise_transition = table_of(axes, samples, follows, true, true);
    tables.fall_transition = table_of(axes, samples, follows, false, true);
    return tables;
}

// The slowest side state of every arc, then the between-point check of its
// four timing tables and of its two power tables
std::vector<BetweenMiss> check_tables(CellWork& work, const Limits& limits, double vdd)
{
    std::vector<BetweenMiss> all;
    std::vector<Point> wanted;
    work.misses.clear();
    work.worst_ratio = 0;
    work.energy_centre_ratio = 0;
    const std::pair<const char*, std::pair<bool, bool>> tables[] = {{"cell_rise", {true, false}},
                                                                     {"cell_fall", {false, false}},
                                                                     {"rise_transition", {true, true}},
                                                                     {"fall_transition", {false, true}}};
    for (auto& arc : work.arcs) {
        std::vector<Arc> candidates;
        for (std::size_t side = 0; side < arc.plan.sides.size(); ++side)
            candidates.push_back(arc_of(work.axes, arc, side));
        arc.chosen = slowest_side(candidates);

        const auto& samples = arc.samples[arc.chosen];
        bool follows = arc.plan.output_follows_input;
        for (const auto& [name, kind] : tables) {
            auto [rises, slew] = kind;
            BetweenReport report = check_between(table_of(work.axes, samples, follows, rises, slew),
                                                 simulated_of(samples, follows, rises, slew), limits);
            work.worst_ratio = std::max(work.worst_ratio, report.worst_ratio);
            wanted.insert(wanted.end(), report.wanted.begin(), report.wanted.end());
            for (const auto& miss : report.misses) {
                std::ostringstream text;
                text << work.name << " " << arc.plan.pin << " " << name << " at " << miss.centre.transition_ps
                     << " ps, " << miss.centre.load_ff << " fF: table " << miss.table_ps << " ps, ngspice "
                     << miss.simulated_ps << " ps, allowed " << miss.allowed_ps << " ps";
                work.misses.push_back(text.str());
            }
            all.insert(all.end(), report.misses.begin(), report.misses.end());
        }

        for (bool rises : {true, false}) {
            std::map<Point, double> simulated;
            for (const auto& [point, sample] : samples) {
                EdgeEnergies energies = energies_at(work.name, arc, point, sample, vdd);
                simulated[point] = rises ? energies.rise_fj : energies.fall_fj;
            }
            BetweenReport report = check_between(power_table(work.name, arc, work.axes, rises, vdd), simulated,
                                                 {energy_bound.percent, energy_bound.fj});
            work.energy_centre_ratio = std::max(work.energy_centre_ratio, report.worst_ratio);
            wanted.insert(wanted.end(), report.wanted.begin(), report.wanted.end());
            for (const auto& miss : report.misses) {
                std::ostringstream text;
                text << work.name << " " << arc.plan.pin << " " << (rises ? "rise_power" : "fall_power") << " at "
                     << miss.centre.transition_ps << " ps, " << miss.centre.load_ff << " fF: table "
                     << miss.table_ps << " fJ, ngspice " << miss.simulated_ps << " fJ, allowed " << miss.allowed_ps
                     << " fJ";
                work.misses.push_back(text.str());
            }
            all.insert(all.end(), report.misses.begin(), report.misses.end());
        }
    }

    // Geometric centres are asked for only once the centres hold, since a miss refines the grid
    work.wants_more = false;
    if (all.empty())
        for (const auto& point : wanted)
            work.wants_more = work.off_centre.insert(point).second || work.wants_more;
    return all;
}

CellView cell_view(const CellWork& work, double vdd)
{
    CellView cell;
    cell.name = work.name;
    cell.area_um2 = work.area_um2;
    cell.output.name = work.kind.output;
    cell.output.function = work.kind.function;
    cell.output.max_capacitance_ff = work.axes.loads_ff.back();

    for (const auto& arc : work.arcs) {
        // Charge over swing in the arc's side state, averaged over the grid's points
        const auto& samples = arc.samples[arc.chosen];
        double rise_charge = 0, fall_charge = 0;
        int count = 0;
        for (double transition : work.axes.transitions_ps) {
            for (double load : work.axes.loads_ff) {
                const ArcSample& sample = samples.at({transition, load});
                rise_charge += sample.input_rise.charge_fc;
                fall_charge += sample.input_fall.charge_fc;
                ++count;
            }
        }
        InputPin input;
        input.name = arc.plan.pin;
        input.rise_capacitance_ff = rise_charge / count / vdd;
        input.fall_capacitance_ff = fall_charge / count / vdd;
        input.max_transition_ps = work.axes.transitions_ps.back();
        if (!(input.rise_capacitance_ff > 0) || !(input.fall_capacitance_ff > 0))
            throw LibertyError("pin " + input.name + " of " + work.name + " has a capacitance of zero or less");
        cell.inputs.push_back(input);
        Arc tables = arc_of(work.axes, arc, arc.chosen);
        tables.rise_power = arc.rise_power;
        tables.fall_power = arc.fall_power;
        cell.output.arcs.push_back(tables);
    }

    for (std::size_t k = 0; k < work.kind.states.size(); ++k)
        cell.leakage.push_back({work.kind.states[k].name, work.leakage_nw.at(k)});
    return cell;
}

ArcDeckInputs arc_inputs(const Options& options, const CellWork& work, const ArcWork& arc, std::size_t side,
                         const std::string& models)
{
    ArcDeckInputs inputs;
    inputs.cell = work.name;
    inputs.netlist = fs::absolute(work.kind.netlist);
    inputs.ports = work.netlist.ports;
    inputs.input = arc.plan.pin;
    for (std::size_t k = 0; k < work.kind.inputs.size(); ++k)
        if (work.kind.inputs[k] != arc.plan.pin)
            inputs.side_levels.push_back({work.kind.inputs[k], arc.plan.sides[side].levels[k]});
    inputs.output = work.kind.output;
    inputs.output_follows_input = arc.plan.output_follows_input;
    inputs.models = models;
    inputs.vdd = options.vdd;
    inputs.temp_c = options.temp_c;
    inputs.load_max_ff = work.ranges.load_max_ff;
    return inputs;
}

std::string deck_name(const CellWork& work, const ArcWork& arc, std::size_t side)
{
    std::string when = arc.plan.sides[side].when;
    return work.name + " arc " + arc.plan.pin + (when.empty() ? "" : " when " + when);
}

// The power tables of every arc from its chosen side state, then fresh runs
// at each arc's far grid corner and its worst centre. A miss throws. Returns
// the number of transients run.
int check_energy(std::vector<CellWork>& cells, const Options& options, spice::Runner& runner,
                  const std::string& arc_template, const std::string& models, const std::string& models_key)
{
    std::vector<spice::Deck> decks;
    std::vector<std::pair<std::size_t, std::size_t>> jobs;
    std::vector<std::vector<Point>> job_points;
    for (std::size_t c = 0; c < cells.size(); ++c) {
        CellWork& work = cells[c];
        for (std::size_t a = 0; a < work.arcs.size(); ++a) {
            ArcWork& arc = work.arcs[a];
            arc.rise_power = power_table(work.name, arc, work.axes, true, options.vdd);
            arc.fall_power = power_table(work.name, arc, work.axes, false, options.vdd);

            std::map<Point, EdgeEnergies> centres;
            for (const auto& centre : cell_centres(work.axes.transitions_ps, work.axes.loads_ff))
                centres[centre] = energies_at(work.name, arc, centre, arc.samples[arc.chosen].at(centre), options.vdd);
            auto [corner, centre] = energy_check_points(arc.rise_power, arc.fall_power, centres, energy_bound);

            ArcDeckInputs inputs = arc_inputs(options, work, arc, arc.chosen, models);
            inputs.points = {corner, centre};
            inputs.window_scale = check_window_scale;
            inputs.steps = check_steps;
            spice::Deck deck;
            deck.name = deck_name(work, arc, arc.chosen) + ", energy check";
            deck.text = arc_deck(arc_template, inputs);
            deck.netlists = {inputs.netlist};
            deck.models = models_key;
            decks.push_back(deck);
            jobs.push_back({c, a});
            job_points.push_back(inputs.points);
        }
    }

    std::vector<spice::Result> results = runner.run_all(decks);
    std::string failed;
    for (std::size_t d = 0; d < decks.size(); ++d) {
        CellWork& work = cells[jobs[d].first];
        const ArcWork& arc = work.arcs[jobs[d].second];
        std::vector<ArcSample> samples = read_arcs(results[d], job_points[d].size());
        std::map<Point, double> rise, fall;
        for (std::size_t k = 0; k < samples.size(); ++k) {
            EdgeEnergies energies = energies_at(work.name, arc, job_points[d][k], samples[k], options.vdd);
            rise[job_points[d][k]] = energies.rise_fj;
            fall[job_points[d][k]] = energies.fall_fj;
        }
        for (const auto& [name, table, fresh] : {std::tuple{"rise_power", &arc.rise_power, &rise},
                                                 std::tuple{"fall_power", &arc.fall_power, &fall}}) {
            for (const auto& comparison : compare_energy(*table, *fresh, energy_bound)) {
                work.energy_check_ratio = std::max(work.energy_check_ratio, comparison.ratio());
                if (comparison.ratio() <= 1)
                    continue;
                std::ostringstream text;
                text << work.name << " " << arc.plan.pin << " " << name << " at " << comparison.point.transition_ps
                     << " ps, " << comparison.point.load_ff << " fF: table " << comparison.table_fj
                     << " fJ, ngspice " << comparison.simulated_fj << " fJ, allowed " << comparison.allowed_fj
                     << " fJ";
                failed += "\n  " + text.str();
            }
        }
    }
    if (!failed.empty())
        throw LibertyError("the energy check against fresh ngspice runs misses:" + failed);
    int transients = 0;
    for (const auto& points : job_points)
        transients += 2 * static_cast<int>(points.size());
    return transients;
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
    KitLiberty kit = read_kit_liberty(kit_liberty(options.kit, options.corner, options.vdd, options.temp_c));
    KitLef lef = read_kit_lef(kit_lef(options.kit));

    // The header states one rule for ranges, so a library holds either kind of cell
    std::size_t kit_cells = std::count_if(options.cells.begin(), options.cells.end(),
                                          [&](const std::string& cell) { return is_kit_cell(options.kit, cell); });
    if (kit_cells != 0 && kit_cells != options.cells.size())
        throw LibertyError("a library holds either zs cells or the kit's own cells, and the list mixes them");

    std::vector<CellWork> cells;
    std::string failed;
    for (const auto& cell : options.cells) {
        try {
            cells.push_back(prepare(options, cell, kit, lef));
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
    spice::read_template(options.root, "nldm_leakage.sp");
    spice::model_line(options.kit, options.corner);
}

void characterise_and_write(const Options& options, spice::Runner& runner)
{
    const Limits limits;
    std::vector<CellWork> cells = prepare_all(options);
    std::string arc_template = spice::read_template(options.root, "nldm_arcs.sp");
    std::string leakage_template = spice::read_template(options.root, "nldm_leakage.sp");
    std::string models = spice::model_line(options.kit, options.corner);
    std::string models_key = spice::model_key(options.kit, options.corner);

    int transients = 0;
    for (int pass = 0; pass < max_passes; ++pass) {
        std::vector<spice::Deck> decks;
        std::vector<Job> jobs;
        for (std::size_t c = 0; c < cells.size(); ++c) {
            CellWork& work = cells[c];
            if (work.done || work.stuck)
                continue;
            fs::path netlist = fs::absolute(work.kind.netlist);
            spice::Deck deck;
            deck.netlists = {netlist};
            deck.models = models_key;

            if (pass == 0) {
                LeakageDeckInputs inputs;
                inputs.cell = work.name;
                inputs.netlist = netlist;
                inputs.ports = work.netlist.ports;
                inputs.inputs = work.kind.inputs;
                for (const auto& state : work.kind.states)
                    inputs.states.push_back(state.levels);
                inputs.models = models;
                inputs.vdd = options.vdd;
                inputs.temp_c = options.temp_c;
                deck.name = work.name + " leakage";
                deck.text = leakage_deck(leakage_template, inputs);
                decks.push_back(deck);
                jobs.push_back({c, std::string::npos, 0, {}});
            }

            for (std::size_t a = 0; a < work.arcs.size(); ++a) {
                const ArcWork& arc = work.arcs[a];
                for (std::size_t side = 0; side < arc.plan.sides.size(); ++side) {
                    ArcDeckInputs inputs = arc_inputs(options, work, arc, side, models);
                    inputs.points = needed_points(work.axes, arc.samples[side], work.off_centre);
                    if (inputs.points.empty())
                        continue;

                    deck.name = deck_name(work, arc, side) + ", pass " + std::to_string(pass + 1);
                    deck.text = arc_deck(arc_template, inputs);
                    decks.push_back(deck);
                    jobs.push_back({c, a, side, inputs.points});
                    transients += 2 * static_cast<int>(inputs.points.size());
                }
            }
        }
        if (decks.empty())
            break;

        std::vector<spice::Result> results = runner.run_all(decks);
        std::set<std::size_t> touched;
        for (std::size_t d = 0; d < decks.size(); ++d) {
            const Job& job = jobs[d];
            CellWork& work = cells[job.cell];
            touched.insert(job.cell);
            if (job.arc == std::string::npos) {
                work.leakage_nw = read_leakage(results[d], work.kind.states.size());
                continue;
            }
            std::vector<ArcSample> samples = read_arcs(results[d], job.points.size());
            for (std::size_t k = 0; k < samples.size(); ++k)
                work.arcs[job.arc].samples[job.side][job.points[k]] = samples[k];
        }

        for (std::size_t c : touched) {
            CellWork& work = cells[c];
            ++work.passes;
            std::vector<BetweenMiss> misses = check_tables(work, limits, options.vdd);
            if (misses.empty()) {
                work.done = !work.wants_more;
            } else if (work.refinements < max_refinements) {
                Axes refined = refine(work.axes, misses);
                if (refined.transitions_ps == work.axes.transitions_ps && refined.loads_ff == work.axes.loads_ff)
                    throw LibertyError(work.name + ": the grid cannot be refined further");
                work.axes = refined;
                ++work.refinements;
            } else {
                work.stuck = true;
            }
        }
    }

    std::string failed;
    for (const auto& work : cells) {
        if (work.done)
            continue;
        for (const auto& miss : work.misses)
            failed += "\n  " + miss;
        if (work.misses.empty())
            failed += "\n  " + work.name + ": the check still asks for geometric centres after " +
                      std::to_string(max_passes) + " passes";
    }
    if (!failed.empty())
        throw LibertyError("the between-point check still misses after " + std::to_string(max_refinements) +
                           " refinements:" + failed);
    transients += check_energy(cells, options, runner, arc_template, models, models_key);

    Provenance source = provenance(options, cells);
    LibraryView library;
    library.name = options.out.stem().string();
    library.operating_conditions = corner_name(options.corner, options.vdd, options.temp_c);
    library.vdd = options.vdd;
    library.temp_c = options.temp_c;
    library.header = {
        library.name + ": NLDM timing, internal power and leakage of " + source.cells,
        "Generator: " + options.command_line,
        "Simulator: " + simulator_name() + ", " + options.kit + " models, corner " + options.corner + ", " +
            format("%g", options.vdd) + " V, " + format("%g", options.temp_c) + " C",
        "Input: a straight ramp whose 20% to 80% time is the table's transition",
        "Grid: refined until every cell centre, and the geometric centre of each cell whose centre lies past half "
        "its bound, is within 5% or 2 ps of ngspice in delay and slew and within " +
            format("%g", energy_bound.percent) + "% or " + format("%g", energy_bound.fj) + " fJ in internal energy",
        "Arcs: side inputs held at the levels of the when, the slowest such state where several let the output follow the pin",
        "Ranges: " + source.ranges,
        "Area: " + source.area,
        "Internal power: energy in pJ (capacitive_load_unit times voltage_unit squared) that VPWR and VPB deliver over "
        "the arc's run, less leakage and, where the output rises, less the load's capacitance times vdd times the "
        "output's swing",
        "Energy check: each power table within " + format("%g", energy_bound.percent) + "% or " +
            format("%g", energy_bound.fj) +
            " fJ of fresh ngspice runs with twice the settling time and time steps, at its largest transition and "
            "load and at its worst cell centre",
        "Defaults: max transition the least top of the cells' transition indices, input and inout pin capacitance "
        "the median of the input pins, no output pin capacitance as the tables hold the output's own, one fanout "
        "unit per input, cell leakage and leakage density the medians over the cells"};
    for (const auto& work : cells) {
        library.cells.push_back(cell_view(work, options.vdd));
        std::size_t side_states = 0;
        for (const auto& arc : work.arcs)
            side_states += arc.plan.sides.size();
        std::fprintf(stderr,
                     "%s: %zu by %zu grid after %d passes, %zu points in each of %zu side states, worst centre at "
                     "%.2f of its bound, energy at %.2f of its bound in the fresh runs and at %.2f at the worst "
                     "centre of the arc runs\n",
                     work.name.c_str(), work.axes.transitions_ps.size(), work.axes.loads_ff.size(), work.passes,
                     work.arcs.front().samples.front().size(), side_states, work.worst_ratio,
                     work.energy_check_ratio, work.energy_centre_ratio);
    }
    std::fprintf(stderr, "%d transients\n", transients);
    try {
        write_file_atomic(options.out, liberty_text(library));
    } catch (const FileError& error) {
        throw LibertyError(error.what());
    }
}

}  // namespace zoset::liberty
