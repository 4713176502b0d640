#include "playback/bench.hpp"

#include "common/files.hpp"
#include "common/lists.hpp"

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
    auto counts = bin_counts(values, edges);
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
        for (int count : bin_counts(values, edges))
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

}  // namespace

std::string points_text(const std::vector<CellRun>& runs, const Options& options)
{
    auto field = [](double value) { return std::isnan(value) ? std::string() : number(value); };
    std::ostringstream csv;
    csv << "# zoset playback at " << options.corner << " " << number(options.temp_c)
        << " C; load fF, q fC, tau ps, t ps, peak V at the output node\n"
        << "id,cell,state,source,kept,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,model_case,model_pw_ps,"
           "model_pw_unwritten_ps,paper_pw_ps,spice_case,spice_peak_V,spice_t1_ps,spice_t2_ps,spice_pw_ps,error,miss\n";
    for (const auto& run : runs)
        for (const auto& point : run.points) {
            const auto& state = run.data.states[point.state];
            double peak = state.output_level == 1 ? options.vdd - point.u_peak : point.u_peak;
            csv << point.id << "," << run.cell << "," << quote_csv(state.state) << "," << source_name(point.source) << ","
                << point.kept_name << "," << number(point.load_ff) << "," << number(point.q_fc) << ","
                << number(point.tau_alpha_ps) << "," << number(point.tau_beta_ps) << "," << point.model_case
                << (point.model_band ? " band" : "") << "," << field(point.model_pw) << ","
                << field(point.model_pw_unwritten) << "," << field(point.paper_pw) << "," << point.spice_case << ","
                << field(peak) << "," << field(point.t1) << "," << field(point.t2) << "," << field(point.spice_pw)
                << "," << field(point.error) << "," << (point.miss ? 1 : 0) << "\n";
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
           << "| cell and state | case1 | case2 | case3 | case4 | lookups | band |\n|---|---|---|---|---|---|---|\n";
    for (const auto& [name, counts] : judged.counts) {
        auto count = [&](const char* kase) {
            auto found = counts.cases.find(kase);
            return std::to_string(found == counts.cases.end() ? 0 : found->second);
        };
        report << "| " << name << " | " << count("case1") << " | "
               << (counts.case2_exists ? count("case2") : std::string("no band")) << " | "
               << (counts.case3_exists ? count("case3") : std::string("inside the band")) << " | "
               << count("case4") << " | " << counts.lookups << " | " << counts.band << " |\n";
    }

    report << "\n## The gate's Qcrit\n\nThe model's least state on each shape against the least of the ngspice "
              "bisections of its states.\n\n| shape | model | state | ngspice | state | ratio of bound |\n"
              "|---|---|---|---|---|---|\n";
    for (const auto& gate : judged.gates)
        report << "| " << gate.shape << " | " << fixed(gate.model_fc, 2) << " fC | " << gate.model_state << " | "
               << fixed(gate.spice_fc, 2) << " fC | " << gate.spice_state << " | " << fixed(gate.ratio, 3) << " |\n";

    report << "\n## Kept cases\n\nKnown misses from the committed list, played back on every run. They count in the "
              "four locked figures and are reported here apart from the drawn points.\n\n";
    if (judged.kept.empty())
        report << "None in this run.\n";
    else
        report << "| case | point | direct case | model | ngspice | error | stated |\n|---|---|---|---|---|---|---|\n";
    for (const auto& kept : judged.kept)
        report << "| " << kept.name << " | " << kept.point << " | " << kept.spice_case << " | "
               << fixed(kept.model_pw, 2) << " ps | " << fixed(kept.spice_pw, 2) << " ps | " << fixed(kept.error, 3)
               << " " << kept.unit << " | "
               << (std::isnan(kept.stated) ? std::string("none") : fixed(kept.stated, 2))
               << (kept.misses_stated ? ", missed" : "") << " |\n";

    report << "\n## Error histograms per case\n\n";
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
    files.commit();
}

}  // namespace zoset::playback
