#include "playback/bench.hpp"

#include "common/files.hpp"
#include "common/lists.hpp"
#include "model/cases.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::playback {

namespace {

const std::vector<double> ratio_edges = {0.25, 0.5, 1};
const std::vector<double> percent_edges = {1, 2, 5, 10};

std::string bin_label(const std::vector<double>& edges, std::size_t bin)
{
    return (bin == 0 ? std::string("0") : number(edges[bin - 1])) + " to " +
           (bin == edges.size() ? std::string("above") : number(edges[bin]));
}

std::string histogram(const std::vector<double>& values, const std::vector<double>& edges, const std::string& unit)
{
    auto counts = model::bin_counts(values, edges);
    std::ostringstream text;
    text << "| range | points |\n|---|---|\n";
    for (std::size_t bin = 0; bin < counts.size(); ++bin)
        text << "| " << bin_label(edges, bin) << (unit.empty() ? "" : " " + unit) << " | " << counts[bin] << " |\n";
    return text.str();
}

std::string state_histograms(const std::map<std::string, std::vector<double>>& table, const std::vector<double>& edges,
                             const std::string& title)
{
    std::ostringstream report;
    report << "### " << title << "\n\n| cell and state | points | worst |";
    for (std::size_t bin = 0; bin <= edges.size(); ++bin)
        report << " " << bin_label(edges, bin) << " |";
    report << "\n|---|---|---|";
    for (std::size_t bin = 0; bin <= edges.size(); ++bin)
        report << "---|";
    report << "\n";
    for (const auto& [name, values] : table) {
        report << "| " << name << " | " << values.size() << " | "
               << fixed(*std::max_element(values.begin(), values.end()), 3) << " |";
        for (int count : model::bin_counts(values, edges))
            report << " " << count << " |";
        report << "\n";
    }
    return report.str() + "\n";
}

std::string qcrit_text(const std::vector<CellRun>& runs, const Judged& judged, const Options& options)
{
    std::ostringstream csv;
    csv << "# zoset playback Qcrit at " << options.corner << " " << number(options.temp_c)
        << " C; fF, ps, fC; a gate row holds the least state of each side\n"
        << "cell,state,source,load_fF,tau_alpha_ps,tau_beta_ps,model_qcrit_fC,spice_qcrit_fC,found\n";
    for (const auto& run : runs)
        for (const auto& combo : run.combos)
            csv << run.cell << "," << quote_csv(run.data.states[combo.state].state) << "," << source_name(combo.source) << ","
                << number(combo.load_ff) << "," << number(combo.tau_alpha_ps) << "," << number(combo.tau_beta_ps)
                << "," << number(combo.model_qcrit) << "," << number(combo.spice_qcrit) << ","
                << (combo.spice_found ? 1 : 0) << "\n";
    for (const auto& gate : judged.gates)
        csv << gate.cell << "," << quote_csv("gate: model " + gate.model_state + ", ngspice " + gate.spice_state) << ",gate,,,,"
            << number(gate.model_fc) << "," << number(gate.spice_fc) << ",1\n";
    return csv.str();
}

// The drawn points' figures that the calibration reads
std::string figures_text(const Judged& judged, const Options& options)
{
    std::ostringstream csv;
    csv << "# zoset playback figures of the drawn points, seed " << options.seed << "\n"
        << "figure,worst,points\n"
        << "qcrit_error_pct," << number(judged.qcrit_pct.worst) << "," << judged.qcrit_pct.count << "\n"
        << "pw_case1_pct," << number(judged.case1_random.worst) << "," << judged.case1_random.count << "\n"
        << "pw_case2_pct," << number(judged.case2_random.worst) << "," << judged.case2_random.count << "\n"
        << "pw_case34_ratio," << number(judged.case34.worst) << "," << judged.case34.count << "\n";
    return csv.str();
}

std::string worst_of(const std::map<std::string, std::vector<double>>& table, const std::string& key, int digits)
{
    auto found = table.find(key);
    if (found == table.end() || found->second.empty())
        return "none";
    return fixed(*std::max_element(found->second.begin(), found->second.end()), digits);
}

// The judged points whose direct peak lies past the devices' rating, drawn and kept
std::string rating_text(const Judged& judged, const Options& options)
{
    int drawn = 0, kept = 0;
    for (const auto& [name, counts] : judged.counts)
        drawn += counts.past_rating;
    for (const auto& result : judged.kept)
        kept += result.past_rating ? 1 : 0;
    return "The direct peak of " + std::to_string(drawn) + " judged drawn points and " + std::to_string(kept) +
           " kept cases lies past the devices' rating, which ends " +
           fixed(model::rating_limit_u(options.vdd, 0) - options.vdd, 2) + " V past VDD for an output held low and " +
           fixed(model::rating_limit_u(options.vdd, 1) - options.vdd, 2) + " V past ground for one held high at " +
           fixed(options.vdd, 2) + " V. These points are judged as every other point, and the column past rating "
           "counts the drawn ones per cell and state.\n\n";
}

// Kept cases of left-out states against their direct runs, and the kept cases that other runs cover
std::string kept_apart_text(const Judged& judged, const std::string& heading)
{
    std::ostringstream text;
    text << heading << " Kept cases of left-out states\n\nA state that the tables leave out has no rows, so "
            "its kept cases, lookups too, take the estimate in the state's mode from the device tables. They run "
            "directly and get their Qcrit bisection like every kept case, but no figure of the specification counts "
            "them and their errors fail nothing, because a state is only left out with its error listed in lib/seu/modes.csv "
            "and signoff/pending. The ratio "
            "to the bound is the width error over max(5%, 2 ps) of the ngspice width in Cases 3 and 4 and over the "
            "stated figure in Cases 1 and 2, and the Qcrit error over max(5%, 1 fC) of the ngspice Qcrit.\n\n";
    if (judged.kept_left_out.empty())
        text << "None in this run.\n";
    else
        text << "| case | point | model | direct case | model width | ngspice width | error | ratio to bound | "
                "Qcrit model | Qcrit ngspice | Qcrit ratio to bound | past rating |\n"
                "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& kept : judged.kept_left_out)
        text << "| " << kept.name << " | " << kept.point << " | " << kept.model << " | " << kept.spice_case << " | "
             << fixed(kept.model_pw, 2) << " ps | " << fixed(kept.spice_pw, 2) << " ps | " << fixed(kept.error, 3)
             << (kept.unit.empty() ? "" : " " + kept.unit) << " | " << fixed(kept.bound_ratio, 3) << " | "
             << fixed(kept.model_qcrit, 2) << " fC | " << fixed(kept.spice_qcrit, 2) << " fC | "
             << fixed(kept.qcrit_ratio, 3) << " | " << (kept.past_rating ? "1" : "0") << " |\n";

    text << "\n" << heading << " Kept cases of cells outside this run\n\n";
    if (judged.kept_elsewhere.empty())
        text << "None.\n";
    for (const auto& entry : judged.kept_elsewhere)
        text << "- " << entry << "\n";
    return text.str() + "\n";
}

// One row per cell and input state: its equivalent inverter, its counts and its worst errors
std::string state_table(const std::vector<CellRun>& runs, const Judged& judged)
{
    std::ostringstream text;
    text << "The equivalent size is the restoring stack's current with the node at the other rail over that of "
            "zs_inv_1 in the state with the same output level, from the device tables. The width rule adds the "
            "widths of conducting devices in parallel, and for devices in series it takes the reciprocal of the sum "
            "of their reciprocal widths.\n\n"
         << "| cell and state | output | mode | equivalent size | width rule | judged points | past rating | Cases 3 "
            "and 4 (ratio of bound) | Cases 1 and 2 (%) | Qcrit (%) | Qcrit (ratio of bound) | paper mode mean (%) |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& run : runs)
        for (std::size_t s = 0; s < run.data.states.size(); ++s) {
            const auto& state = run.data.states[s];
            const std::string key = run.cell + " " + state.state;
            auto counts = judged.counts.find(key);
            int points = 0, past_rating = 0;
            if (counts != judged.counts.end()) {
                for (const auto& [kase, count] : counts->second.cases)
                    points += count;
                past_rating = counts->second.past_rating;
            }
            auto qcrit = judged.qcrit_per_state.find(key);
            auto qcrit_ratio = judged.qcrit_ratio_per_state.find(key);
            auto paper = judged.paper_per_state.find(key);
            text << "| " << key << " | " << state.output_level << " | "
                 << (run.in_table[s] ? model::to_string(run.modes[s]) : std::string("left out")) << " | "
                 << (s < run.equivalent_size.size() ? fixed(run.equivalent_size[s], 3) : std::string("n/a")) << " | "
                 << fixed(state.width_rule_size, 3) << " | " << points << " | " << past_rating << " | "
                 << worst_of(judged.per_state, key, 3)
                 << " | " << worst_of(judged.per_state_high, key, 2) << " | "
                 << (qcrit == judged.qcrit_per_state.end() ? std::string("none") : fixed(qcrit->second.worst, 2))
                 << " | "
                 << (qcrit_ratio == judged.qcrit_ratio_per_state.end() ? std::string("none")
                                                                       : fixed(qcrit_ratio->second.worst, 3))
                 << " | "
                 << (paper == judged.paper_per_state.end() ? std::string("none") : fixed(paper->second.value(), 2))
                 << " |\n";
        }
    return text.str();
}

// Paper mode's mean width error per kind and state, beside the paper's own NAND2 figure
std::string paper_text(const Judged& judged)
{
    std::ostringstream text;
    text << "## Paper mode per kind and input state\n\n"
            "Mean absolute width error of paper mode over the points that glitch in ngspice, over every drive of the "
            "kind, and over the points at the paper's pulse shape (150/50 ps) alone. For its 65 nm NAND2 at 150 fC "
            "and 150/50 ps, the paper reports a mean error per input state of at most 3.87% (inputs 11), in "
            "\"A Fast, Analytical Estimator for the SEU-induced Pulse Width in Combinational Designs\", section 4, "
            "Table 2. This is a comparison, not a pass mark.\n\n"
            "| kind and state | points | mean (%) | points at 150/50 ps | mean (%) |\n|---|---|---|---|---|\n";
    for (const auto& [name, means] : judged.paper_per_kind)
        text << "| " << name << " | " << means.first.count << " | " << fixed(means.first.value(), 2) << " | "
             << means.second.count << " | " << fixed(means.second.value(), 2) << " |\n";
    return text.str() + "\n";
}

// The short report: the figures, each state's figures, the gate's Qcrit per cell and the misses by name
std::string summary_text(const std::vector<CellRun>& runs, const Judged& judged, const Options& options)
{
    std::ostringstream text;
    text << "# SEU playback at " << options.corner << ", " << number(options.temp_c) << " C\n\n";
    if (!options.made_by.empty())
        text << "This report was made by " << options.made_by << ". ";
    text << "The playback ran `" << options.command_line << "` with seed " << options.seed << " on "
         << runs.size() << (runs.size() == 1 ? " cell" : " cells") << ", and its direct runs included "
         << (options.own_header ? "zoset's own header of the kit's models" : "signoff's header") << " and "
         << (options.own_netlist ? "zoset's own list of the cell netlists" : "signoff's netlists") << ".\n\n";

    auto row = [&](const char* name, const model::Stats& stats, int digits, const std::string& limit) {
        text << "| " << name << " | " << fixed(stats.worst, digits) << " | " << stats.count << " | " << limit
             << " |\n";
    };
    text << "| figure | worst | points | limit |\n|---|---|---|---|\n";
    row("pw_case34_ratio", judged.case34, 3, "1");
    row("pw_case2_pct", judged.case2, 2, "10");
    row("pw_case1_pct", judged.case1, 2, "10");
    row("qcrit_ratio", judged.qcrit_ratio, 3, "1");
    row("qcrit_delta_ratio", judged.qcrit_delta, 3, "1");
    row("pw_case2_random_pct", judged.case2_random, 2,
        std::isnan(judged.stated.case2_pct) ? std::string("stated") : fixed(judged.stated.case2_pct, 1));
    row("pw_case1_random_pct", judged.case1_random, 2,
        std::isnan(judged.stated.case1_pct) ? std::string("stated") : fixed(judged.stated.case1_pct, 1));
    text << "| paper mode, mean width error (%) | "
         << fixed(judged.paper_count ? judged.paper_sum / judged.paper_count : nan, 2) << " | " << judged.paper_count
         << " | reported |\n\n" << rating_text(judged, options);

    text << "## Per cell and input state\n\n" << state_table(runs, judged) << "\n";

    text << "## The gate's Qcrit\n\nThe worst of each cell's shapes, the model's least state against the least of "
            "the ngspice bisections of its states. Where the table leaves a state out, the figure is incomplete and "
            "not judged, and the row gives the shape whose served states differ most.\n\n| cell | shapes | worst "
            "(ratio of bound) | model | state | ngspice | state | left out |\n|---|---|---|---|---|---|---|---|\n";
    for (const auto& run : runs) {
        const GateComparison* worst = nullptr;
        int shapes = 0;
        for (const auto& gate : judged.gates)
            if (gate.cell == run.cell) {
                ++shapes;
                if (!worst || gate.ratio > worst->ratio)
                    worst = &gate;
            }
        double worst_ratio = worst ? worst->ratio : nan;
        std::string left_out = "none";
        if (!worst)
            for (const auto& gate : judged.incomplete_gates) {
                if (gate.cell != run.cell)
                    continue;
                ++shapes;
                double ratio = model::qcrit_bound_ratio(gate.model_fc, gate.spice_fc);
                if (!worst || ratio > worst_ratio) {
                    worst = &gate;
                    worst_ratio = ratio;
                }
                left_out.clear();
                for (const auto& state : gate.missing)
                    left_out += (left_out.empty() ? "" : ", ") + state;
            }
        if (!worst) {
            text << "| " << run.cell << " | 0 | none | | | | | |\n";
            continue;
        }
        text << "| " << run.cell << " | " << shapes << " | "
             << (left_out == "none" ? fixed(worst_ratio, 3) : "not judged (" + fixed(worst_ratio, 3) + ")") << " | "
             << fixed(worst->model_fc, 2) << " fC | " << worst->model_state << " | " << fixed(worst->spice_fc, 2)
             << " fC | " << worst->spice_state << " | " << left_out << " |\n";
    }
    text << "\n" << paper_text(judged);

    auto list = [&](const std::string& title, const std::vector<std::string>& items) {
        text << "## " << title << "\n\n";
        if (items.empty())
            text << "None.\n";
        for (const auto& item : items)
            text << "- " << item << "\n";
        text << "\n";
    };
    list("Misses", judged.misses);
    std::vector<std::string> kept;
    for (const auto& result : judged.kept)
        if (result.misses_stated)
            kept.push_back(result.name + " (" + result.point + "): " + fixed(result.error, 3) + " " + result.unit +
                           " against " + fixed(result.stated, 2) + ", Qcrit " + fixed(result.qcrit_delta, 3) +
                           " of the stated accuracy");
    list("Kept cases that miss their stated figure", kept);
    text << kept_apart_text(judged, "##");
    list("Refused points (" + std::to_string(judged.refused.size()) + ")", judged.refused);
    list("Dropped points (" + std::to_string(judged.dropped.size()) + ")", judged.dropped);
    list("Runs that could not be judged", judged.problems);
    std::string result = text.str();
    return result.substr(0, result.size() - 1);
}

}  // namespace

std::string points_text(const std::vector<CellRun>& runs, const Options& options)
{
    auto field = [](double value) { return std::isnan(value) ? std::string() : number(value); };
    std::ostringstream csv;
    csv << "# zoset playback at " << options.corner << " " << number(options.temp_c)
        << " C; load fF, q fC, tau ps, t ps, peak V at the output node\n"
        << "id,cell,state,source,kept,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,model_case,model_pw_ps,"
           "model_pw_unwritten_ps,paper_pw_ps,spice_case,spice_peak_V,spice_past_rating,spice_t1_ps,spice_t2_ps,"
           "spice_pw_ps,error,miss\n";
    for (const auto& run : runs)
        for (const auto& point : run.points) {
            const auto& state = run.data.states[point.state];
            double peak = state.output_level == 1 ? options.vdd - point.u_peak : point.u_peak;
            std::string past_rating;
            if (std::isfinite(point.u_peak))
                past_rating = model::past_rating(point.u_peak, options.vdd, state.output_level) ? "1" : "0";
            csv << point.id << "," << run.cell << "," << quote_csv(state.state) << "," << source_name(point.source) << ","
                << point.kept_name << "," << number(point.load_ff) << "," << number(point.q_fc) << ","
                << number(point.tau_alpha_ps) << "," << number(point.tau_beta_ps) << "," << point.model_case
                << (point.model_band ? " band" : "") << "," << field(point.model_pw) << ","
                << field(point.model_pw_unwritten) << "," << field(point.paper_pw) << "," << point.spice_case << ","
                << field(peak) << "," << past_rating << "," << field(point.t1) << "," << field(point.t2) << ","
                << field(point.spice_pw) << "," << field(point.error) << "," << (point.miss ? 1 : 0) << "\n";
        }
    return csv.str();
}

void write_points(const fs::path& path, const std::vector<CellRun>& runs, const Options& options)
{
    write_file_atomic(path, points_text(runs, options));
}

void write_outputs(const std::vector<CellRun>& runs, const Judged& judged, const Options& options,
                   const RunFacts& facts)
{
    StagedFiles files;
    files.stage(options.out_dir / "points.csv", points_text(runs, options));
    files.stage(options.out_dir / "qcrit.csv", qcrit_text(runs, judged, options));
    files.stage(options.out_dir / "figures.csv", figures_text(judged, options));

    std::ostringstream report;
    report << "# SEU playback at " << options.corner << ", " << number(options.temp_c) << " C\n\n"
           << "Cells: ";
    for (std::size_t i = 0; i < runs.size(); ++i)
        report << (i ? ", " : "") << runs[i].cell;
    report << ". Seed " << options.seed << ", " << options.lookup_shapes << " lookup and "
           << options.estimate_shapes + 1 << " estimate shapes per cell, stated Qcrit accuracy "
           << fixed(options.delta * 100, 1)
           << "%. Each point was run once in ngspice on the given header and netlists, and each (state, load, pulse "
              "shape) got an ngspice Qcrit bisection to "
           << number(qcrit_width_fc) << " fC, started within 10% of the model's Qcrit.\n\n";

    report << "| figure | value | points |\n|---|---|---|\n"
           << "| pw_case34_ratio | " << fixed(judged.case34.worst, 3) << " | " << judged.case34.count << " |\n"
           << "| Case 3 alone, ratio of bound | " << fixed(judged.case3.worst, 3) << " | " << judged.case3.count
           << " |\n"
           << "| Case 4 alone, ratio of bound | " << fixed(judged.case4.worst, 3) << " | " << judged.case4.count
           << " |\n"
           << "| pw_case2_pct | " << fixed(judged.case2.worst, 2) << " | " << judged.case2.count << " |\n"
           << "| pw_case1_pct | " << fixed(judged.case1.worst, 2) << " | " << judged.case1.count << " |\n"
           << "| Case 2 of the drawn points, % | " << fixed(judged.case2_random.worst, 2) << " | "
           << judged.case2_random.count << " |\n"
           << "| Case 1 of the drawn points, % | " << fixed(judged.case1_random.worst, 2) << " | "
           << judged.case1_random.count << " |\n"
           << "| qcrit_ratio | " << fixed(judged.qcrit_ratio.worst, 3) << " | " << judged.qcrit_ratio.count << " |\n"
           << "| qcrit_delta_ratio | " << fixed(judged.qcrit_delta.worst, 3) << " | " << judged.qcrit_delta.count
           << " |\n"
           << "| qcrit_error_pct | " << fixed(judged.qcrit_pct.worst, 2) << " | " << judged.qcrit_pct.count << " |\n"
           << "| threshold band, worst width of the model where none is written (ratio of bound) | "
           << fixed(judged.band.worst, 2) << " | " << judged.band.count << " |\n\n";
    report << "Worst points: Cases 3 and 4 " << judged.case34.worst_name << "; Case 2 " << judged.case2.worst_name
           << "; Case 1 " << judged.case1.worst_name << "; Qcrit " << judged.qcrit_ratio.worst_name << ".\n\n";
    report << "Paper mode, mean absolute width error over points that glitch in ngspice: "
           << fixed(judged.paper_count ? judged.paper_sum / judged.paper_count : nan, 2) << "% over "
           << judged.paper_count
           << " points (the paper reports 4% on its own 65 nm inverters and NAND2; this is a comparison, not a "
              "pass mark). Of those points " << judged.paper_flagged
           << " carry the flag of an unconverged one-step peak, and paper mode gave no figure at "
           << judged.paper_failures.size() << " points of the run, listed below.\n\n";
    if (facts.cached)
        report << "The direct runs came from the cache, so their time is not given.\n\n";
    else
        report << "Direct runs: " << facts.transients << " ngspice transients in " << fixed(facts.wall_s, 1)
               << " s on " << facts.workers << (facts.workers == 1 ? " worker" : " workers")
               << ", one session per cell and input state with its model load.\n\n";

    report << "## Counts per cell and input state\n\n"
           << "Cases are the direct run's. Case 3 counts points with a nonzero direct width, and Case 2 counts the "
              "points that the Case 2 search placed. Besides the drawn points, each state on each shape gets three "
              "points placed between the band's top charge and the charge where its direct peak leaves Case 3. "
              "Each case that exists for the state needs "
           << min_case_points << " points, the lookups " << min_lookup_points << " and the band one.\n\n"
           << rating_text(judged, options)
           << "| cell and state | case1 | case2 | case3 | case4 | lookups | band | past rating | refused | dropped |\n"
              "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& [name, counts] : judged.counts) {
        auto count = [&](const char* kase) {
            auto found = counts.cases.find(kase);
            return std::to_string(found == counts.cases.end() ? 0 : found->second);
        };
        if (!counts.served) {
            report << "| " << name << " | left out | | | | | | | " << counts.refused << " | " << counts.dropped
                   << " |\n";
            continue;
        }
        report << "| " << name << " | " << count("case1") << " | "
               << (counts.case2_exists ? count("case2") : std::string("no band")) << " | "
               << (counts.case3_exists ? count("case3") : std::string("inside the band")) << " | "
               << count("case4") << " | " << counts.lookups << " | " << counts.band << " | " << counts.past_rating
               << " | " << counts.refused << " | " << counts.dropped << " |\n";
    }

    report << "\n## Figures per cell and input state\n\n" << state_table(runs, judged) << "\n"
           << "## Figures by source\n\nEvery judged point outside the band by where its figure came from: a row of "
              "the written table, a lookup between its grid points, an estimate at an unseen point, or a point that "
              "a search in ngspice placed.\n\n| source | Cases 3 and 4 points | worst (ratio of bound) | Cases 1 "
              "and 2 points | worst (%) |\n|---|---|---|---|---|\n";
    for (const auto& [source, stats] : judged.per_source)
        report << "| " << source << " | " << stats.first.count << " | " << fixed(stats.first.worst, 3) << " | "
               << stats.second.count << " | " << fixed(stats.second.worst, 2) << " |\n";
    report << "\n" << paper_text(judged);

    report << "\n## The gate's Qcrit\n\nThe model's least state on each shape against the least of the ngspice "
              "bisections of its states.\n\n| shape | model | state | ngspice | state | ratio of bound |\n"
              "|---|---|---|---|---|---|\n";
    for (const auto& gate : judged.gates)
        report << "| " << gate.shape << " | " << fixed(gate.model_fc, 2) << " fC | " << gate.model_state << " | "
               << fixed(gate.spice_fc, 2) << " fC | " << gate.spice_state << " | " << fixed(gate.ratio, 3) << " |\n";
    if (!judged.incomplete_gates.empty()) {
        report << "\nThe gate's Qcrit is incomplete, and not judged, where the table leaves a state out. These "
                  "shapes give only the least of the served states.\n\n| shape | model | state | ngspice | state | "
                  "left out |\n|---|---|---|---|---|---|\n";
        for (const auto& gate : judged.incomplete_gates) {
            std::string missing;
            for (const auto& state : gate.missing)
                missing += (missing.empty() ? "" : ", ") + state;
            report << "| " << gate.shape << " | " << fixed(gate.model_fc, 2) << " fC | " << gate.model_state
                   << " | " << fixed(gate.spice_fc, 2) << " fC | " << gate.spice_state << " | " << missing << " |\n";
        }
    }

    report << "\n## Kept cases\n\nKnown misses from the committed list, played back on every run that holds their "
              "cell. Those of served states count in the four locked figures and are reported here apart from the "
              "drawn points.\n\n";
    if (judged.kept.empty())
        report << "None in this run.\n";
    else
        report << "| case | point | direct case | model | ngspice | error | stated | Qcrit model | Qcrit ngspice | "
                  "Qcrit error (of the stated accuracy) | past rating |\n"
                  "|---|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& kept : judged.kept)
        report << "| " << kept.name << " | " << kept.point << " | " << kept.spice_case << " | "
               << fixed(kept.model_pw, 2) << " ps | " << fixed(kept.spice_pw, 2) << " ps | " << fixed(kept.error, 3)
               << " " << kept.unit << " | "
               << (std::isnan(kept.stated) ? std::string("none") : fixed(kept.stated, 2))
               << (kept.misses_stated ? ", missed" : "") << " | " << fixed(kept.model_qcrit, 2) << " fC | "
               << fixed(kept.spice_qcrit, 2) << " fC | " << fixed(kept.qcrit_delta, 3) << " | "
               << (kept.judged ? (kept.past_rating ? "1" : "0") : "") << " |\n";

    report << "\n" << kept_apart_text(judged, "###");

    report << "## Error histograms per case\n\n";
    for (const auto& [kase, values] : judged.per_case) {
        bool percent = kase == "case1" || kase == "case2";
        report << "### " << kase << (percent ? " (percent)" : " (ratio of bound)") << "\n\n"
               << histogram(values, percent ? percent_edges : ratio_edges, percent ? "%" : "") << "\n";
    }
    report << "## Error histograms per cell and input state\n\n"
           << state_histograms(judged.per_state, ratio_edges, "Cases 3 and 4 (ratio of bound)")
           << state_histograms(judged.per_state_high, percent_edges, "Cases 1 and 2 (percent)");

    report << "## Converged analytical mode per cell and input state\n\n"
           << "The table's mode serves each state. A state whose converged figures miss is served by node mode and "
              "listed in lib/seu/modes.csv.\n\n"
           << "| cell and state | table mode | converged, Cases 3 and 4 (ratio of bound) | converged, Cases 1 and 2 "
              "(%) |\n|---|---|---|---|\n";
    for (const auto& [name, stats] : judged.converged)
        report << "| " << name << " | " << judged.table_mode.at(name) << " | " << fixed(stats.first.worst, 3) << " | "
               << fixed(stats.second.worst, 2) << " |\n";

    auto list = [&](const char* title, const std::vector<std::string>& items) {
        report << "\n## " << title << "\n\n";
        if (items.empty())
            report << "None.\n";
        for (const auto& item : items)
            report << "- " << item << "\n";
    };
    list("Misses", judged.misses);
    list("Points where paper mode gave no figure", judged.paper_failures);
    list(("Refused points (" + std::to_string(judged.refused.size()) + ")").c_str(), judged.refused);
    list(("Dropped points (" + std::to_string(judged.dropped.size()) + ")").c_str(), judged.dropped);
    list("Runs that could not be judged", judged.problems);
    files.stage(options.out_dir / "report.md", report.str());
    files.stage(options.out_dir / "summary.md", summary_text(runs, judged, options));
    files.commit();
}

}  // namespace zoset::playback
