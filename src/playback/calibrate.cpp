#include "playback/calibrate.hpp"

#include "common/files.hpp"
#include "common/progress.hpp"
#include "common/text.hpp"
#include "model/cases.hpp"
#include "model/figures.hpp"
#include "playback/figures.hpp"
#include "playback/playback.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <ostream>
#include <regex>
#include <sstream>
#include <stdexcept>

namespace fs = std::filesystem;

namespace zoset::playback {

namespace {

std::string format(double value, int digits)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.*f", digits, value);
    return text;
}

double parse_double(const std::string& text, const std::string& where)
{
    std::size_t used = 0;
    double value = 0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != text.size())
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

// Fields of one CSV line, double quotes keeping commas
std::vector<std::string> split_csv(const std::string& line)
{
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (char c : line) {
        if (c == '"')
            quoted = !quoted;
        else if (c == ',' && !quoted)
            fields.emplace_back();
        else
            fields.back() += c;
    }
    if (quoted)
        throw std::runtime_error("unbalanced quote in '" + line + "'");
    return fields;
}

const std::vector<std::string> figure_names = {"qcrit_error_pct", "pw_case1_pct", "pw_case2_pct", "pw_case34_ratio"};

// Errors of the drawn points by the direct run's case, band points left out
void add_point_errors(const fs::path& path, std::map<std::string, std::vector<double>>& per_case)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path.string());
    std::string line;
    std::vector<std::string> columns;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        auto fields = split_csv(line);
        if (columns.empty()) {
            columns = fields;
            continue;
        }
        if (fields.size() != columns.size())
            throw std::runtime_error(path.string() + ": garbled line '" + line + "'");
        auto field = [&](const std::string& name) -> const std::string& {
            auto found = std::find(columns.begin(), columns.end(), name);
            if (found == columns.end())
                throw std::runtime_error(path.string() + " has no column " + name);
            return fields[found - columns.begin()];
        };
        const std::string& kase = field("spice_case");
        const std::string& model_case = field("model_case");
        if (!field("kept").empty() || field("error").empty() || kase.empty())
            continue;
        bool band = model_case.size() >= 5 && model_case.compare(model_case.size() - 5, 5, " band") == 0;
        if (band && (kase == "case3" || kase == "case4"))
            continue;
        per_case[kase].push_back(parse_double(field("error"), path.string()));
    }
    if (columns.empty())
        throw std::runtime_error(path.string() + " holds no column line");
}

}  // namespace

double needed_delta_pct(double model_fc, double spice_fc)
{
    if (!(std::isfinite(model_fc) && model_fc > 0 && std::isfinite(spice_fc) && spice_fc > 0))
        throw std::invalid_argument("a Qcrit must be positive and finite");
    double error = std::abs(model_fc - spice_fc);
    return error <= model::kQcritErrorFloor ? 0 : error / spice_fc * 100;
}

LeastDelta least_delta(const std::vector<QcritComparison>& comparisons)
{
    if (comparisons.empty())
        throw std::invalid_argument("a least delta needs at least one Qcrit comparison");
    LeastDelta least;
    for (const auto& comparison : comparisons) {
        double needed = needed_delta_pct(comparison.model_fc, comparison.spice_fc);
        if (least.count == 0 || needed > least.pct) {
            least.pct = needed;
            least.name = comparison.name;
            least.model_fc = comparison.model_fc;
            least.spice_fc = comparison.spice_fc;
        }
        least.plain_pct = std::max(least.plain_pct, model::qcrit_error_percent(comparison.model_fc, comparison.spice_fc));
        ++least.count;
    }
    return least;
}

std::vector<QcritComparison> read_qcrit_comparisons(const fs::path& folder)
{
    fs::path path = folder / "qcrit.csv";
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path.string());
    std::vector<std::string> columns;
    std::vector<QcritComparison> comparisons;
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        auto fields = split_csv(line);
        if (columns.empty()) {
            for (const char* name : {"cell", "state", "source", "load_fF", "tau_alpha_ps", "tau_beta_ps",
                                     "model_qcrit_fC", "spice_qcrit_fC", "found"})
                if (std::find(fields.begin(), fields.end(), name) == fields.end())
                    throw std::runtime_error(path.string() + " has no column " + name);
            columns = fields;
            continue;
        }
        if (fields.size() != columns.size())
            throw std::runtime_error(path.string() + ": garbled line '" + line + "'");
        auto field = [&](const std::string& name) -> const std::string& {
            return fields[std::find(columns.begin(), columns.end(), name) - columns.begin()];
        };
        if (field("found") == "0")
            throw std::runtime_error(path.string() + ": the Qcrit bisection failed in '" + line + "'");
        if (field("found") != "1")
            throw std::runtime_error(path.string() + ": garbled line '" + line + "'");

        QcritComparison comparison;
        comparison.model_fc = parse_double(field("model_qcrit_fC"), path.string());
        comparison.spice_fc = parse_double(field("spice_qcrit_fC"), path.string());
        if (!(std::isfinite(comparison.model_fc) && comparison.model_fc > 0 && std::isfinite(comparison.spice_fc) &&
              comparison.spice_fc > 0))
            throw std::runtime_error(path.string() + ": a Qcrit that is not positive in '" + line + "'");
        comparison.name = field("cell") + " " + field("state") + " (" + field("source");
        if (!field("load_fF").empty())
            comparison.name += ", " + field("load_fF") + " fF, " + field("tau_alpha_ps") + "/" +
                               field("tau_beta_ps") + " ps";
        comparison.name += ")";
        comparisons.push_back(comparison);
    }
    if (columns.empty())
        throw std::runtime_error(path.string() + " holds no column line");
    return comparisons;
}

SeedRun read_seed_run(const fs::path& folder)
{
    SeedRun run;
    run.folder = folder;
    fs::path path = folder / "figures.csv";
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path.string());
    static const std::regex seed_line(R"(^# zoset playback figures of the drawn points, seed ([0-9]+)$)");
    std::string line;
    bool seed = false, columns = false;
    std::smatch match;
    while (std::getline(in, line)) {
        if (std::regex_match(line, match, seed_line)) {
            run.seed = static_cast<unsigned>(std::stoul(match[1]));
            seed = true;
            continue;
        }
        if (line.empty() || line[0] == '#')
            continue;
        if (!columns) {
            if (line != "figure,worst,points")
                throw std::runtime_error(path.string() + ": expected the column line figure,worst,points");
            columns = true;
            continue;
        }
        auto fields = split_csv(line);
        if (fields.size() != 3)
            throw std::runtime_error(path.string() + ": garbled line '" + line + "'");
        double worst = fields[1] == "nan" ? std::nan("") : parse_double(fields[1], path.string());
        int points = static_cast<int>(parse_double(fields[2], path.string()));
        if (!run.figures.emplace(fields[0], std::make_pair(worst, points)).second)
            throw std::runtime_error(path.string() + ": figure " + fields[0] + " is given twice");
    }
    if (!seed)
        throw std::runtime_error(path.string() + " names no seed");
    for (const auto& name : figure_names)
        if (!run.figures.count(name))
            throw std::runtime_error(path.string() + " has no figure " + name);
    return run;
}

Statement state_figure(const std::vector<double>& per_seed_worst, double step)
{
    if (per_seed_worst.size() < 2)
        throw std::invalid_argument("a stated figure needs at least two seeds");
    if (!(step > 0))
        throw std::invalid_argument("the rounding step must be positive");
    for (double value : per_seed_worst)
        if (!(value >= 0))
            throw std::invalid_argument("a per-seed worst is negative or not a number");
    Statement statement;
    statement.worst = *std::max_element(per_seed_worst.begin(), per_seed_worst.end());
    statement.least = *std::min_element(per_seed_worst.begin(), per_seed_worst.end());
    statement.spread = statement.worst - statement.least;
    // a relative guard keeps an exact multiple from rounding up a step
    statement.stated = std::ceil((statement.worst + statement.spread) / step * (1 - 1e-12)) * step;
    return statement;
}

std::string stated_text(const fs::path& config, double delta_pct, double case1_pct, double case2_pct)
{
    std::vector<std::string> lines = read_lines<std::runtime_error>(config);

    static const std::regex table_line(R"(^\s*\[)");
    static const std::regex name_line(R"re(^\s*name\s*=\s*"([^"]*)")re");
    static const std::regex max_line(R"(^\s*max\s*=)");
    static const std::regex delta_line(R"(^\s*qcrit_delta_pct\s*=)");
    bool in_vars = false, in_spec = false, delta_done = false;
    std::string row;
    std::map<std::string, bool> rows_done = {{"pw_case1_stated", false}, {"pw_case2_stated", false}};
    std::map<std::string, double> values = {{"pw_case1_stated", case1_pct}, {"pw_case2_stated", case2_pct}};
    std::smatch match;
    std::size_t pending_max = lines.size();

    auto close_row = [&] {
        if (in_spec && values.count(row) && pending_max < lines.size()) {
            lines[pending_max] = "max = " + format(values[row], 1);
            rows_done[row] = true;
        }
        row.clear();
        pending_max = lines.size();
    };
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (std::regex_search(lines[i], table_line)) {
            close_row();
            in_vars = lines[i].find("[vars]") != std::string::npos;
            in_spec = lines[i].find("[[spec]]") != std::string::npos;
            continue;
        }
        if (in_vars && std::regex_search(lines[i], delta_line)) {
            lines[i] = "qcrit_delta_pct = \"" + format(delta_pct, 1) + "\"";
            delta_done = true;
        }
        if (in_spec && std::regex_search(lines[i], match, name_line))
            row = match[1];
        if (in_spec && std::regex_search(lines[i], max_line))
            pending_max = i;
    }
    close_row();
    if (!delta_done)
        throw std::runtime_error(config.string() + " has no qcrit_delta_pct in [vars]");
    for (const auto& [name, done] : rows_done)
        if (!done)
            throw std::runtime_error(config.string() + " has no [[spec]] row " + name + " with a max");

    std::string text;
    for (const auto& line : lines)
        text += line + "\n";
    return text;
}

void write_stated(const fs::path& config, double delta_pct, double case1_pct, double case2_pct)
{
    write_file_atomic(config, stated_text(config, delta_pct, case1_pct, case2_pct));
}

namespace {

// Every seed's run, read and checked
std::vector<SeedRun> read_runs(const CalibrationOptions& options, std::map<std::string, std::vector<double>>& per_case)
{
    if (options.runs.size() < 5)
        throw std::runtime_error("the calibration needs at least five seeds, got " +
                                 std::to_string(options.runs.size()));
    std::vector<SeedRun> runs;
    progress::Counter folders_read("playback folders", options.runs.size());
    for (const auto& folder : options.runs) {
        SeedRun run = read_seed_run(folder);
        if (run.seed == ci_seed)
            throw std::runtime_error(folder.string() + " was played back with seed " + std::to_string(ci_seed) +
                                     ", CI's seed, which judges the stated figures and can't state them");

        // the comparisons behind qcrit_error_pct are those of the row qcrit_delta_ratio
        auto comparisons = read_qcrit_comparisons(folder);
        fs::path qcrit = folder / "qcrit.csv";
        const auto& [plain_worst, plain_count] = run.figures.at("qcrit_error_pct");
        if (comparisons.size() != static_cast<std::size_t>(plain_count))
            throw std::runtime_error(qcrit.string() + " holds " + std::to_string(comparisons.size()) +
                                     " Qcrit comparisons, where figures.csv counts " + std::to_string(plain_count) +
                                     " behind qcrit_error_pct (the Qcrit rows of kept cases are not told apart)");
        if (comparisons.empty())
            throw std::runtime_error(qcrit.string() + " holds no Qcrit comparison");
        run.delta = least_delta(comparisons);
        // both files print nine digits, so the two worsts agree to about 1e-7 %
        if (!(std::abs(run.delta.plain_pct - plain_worst) <= 1e-5))
            throw std::runtime_error(qcrit.string() + " gives a worst Qcrit error of " +
                                     format(run.delta.plain_pct, 6) + "%, where figures.csv gives " +
                                     format(plain_worst, 6) + "%");

        add_point_errors(folder / "points.csv", per_case);
        runs.push_back(run);
        folders_read.add(folder.string());
    }
    for (std::size_t i = 0; i < runs.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (runs[i].seed == runs[j].seed)
                throw std::runtime_error("seed " + std::to_string(runs[i].seed) + " is calibrated twice");
    return runs;
}

}  // namespace

void check_inputs(const CalibrationOptions& options)
{
    std::map<std::string, std::vector<double>> per_case;
    read_runs(options, per_case);
    check_output_file(options.report, "calibration report");
    check_output_file(options.config, "signoff configuration");
    stated_text(options.config, 0, 0, 0);
}

void calibrate(const CalibrationOptions& options, std::ostream& out)
{
    check_inputs(options);
    std::map<std::string, std::vector<double>> per_case;
    std::vector<SeedRun> runs = read_runs(options, per_case);

    auto worsts = [&](const std::string& figure) {
        std::vector<double> values;
        for (const auto& run : runs)
            values.push_back(run.figures.at(figure).first);
        return values;
    };
    std::vector<double> least_deltas;
    for (const auto& run : runs)
        least_deltas.push_back(run.delta.pct);
    Statement delta = state_figure(least_deltas, 0.5);
    Statement case1 = state_figure(worsts("pw_case1_pct"), 0.5);
    Statement case2 = state_figure(worsts("pw_case2_pct"), 0.5);
    if (delta.stated > 5)
        throw std::runtime_error("the calibrated Qcrit accuracy " + format(delta.stated, 1) +
                                 "% is above the specification's 5%, so it can't be stated");
    if (!(delta.stated > 0))
        throw std::runtime_error("every Qcrit comparison of every seed lies within 1 fC, so the calibration gives "
                                 "no delta above zero, which the playback can't take");

    std::ostringstream report;
    report << "# Calibration of the stated figures\n\n"
           << "This report was written by `make calibrate`, which ran `zoset playback` on each seed below with the "
              "drawn shapes per cell that the target sets. It played back the tables over " << runs.size()
           << " seeds that CI never uses, with more drawn shapes per cell than CI's run, and states the Qcrit "
              "accuracy delta and the Case 1 and Case 2 width bounds. Each stated figure is the worst over the seeds "
              "plus the spread of the per-seed worst values, rounded up to the next 0.5%. CI's seed "
           << ci_seed
           << " then judges them. The two shapes with the paper's pulse shape and the grid's corner at the least load "
              "and 10/10 ps are the same in every seed, so their points repeat, and the points of the other shapes are "
              "drawn apart.\n\n"
              "The Qcrit accuracy takes the form that CI's row `qcrit_delta_ratio` uses, an error of at most "
              "max(delta * Qcrit, 1 fC) against the ngspice bisection; the threshold band of a drive-k cell takes "
              "max(delta * Qcrit, k fC). A seed's least delta is the "
              "largest delta that any of its Qcrit comparisons needs, and a comparison within 1 fC needs none. The "
              "comparisons are the rows of the run's `qcrit.csv`, one for each input state on each shape and one for "
              "each complete gate on each shape, which are the comparisons of that row. The plain worst percentage "
              "is shown beside the least delta but is not used, because a small Qcrit can miss by a large "
              "percentage and still lie within 1 fC.\n\n";
    report << "| seed | Qcrit comparisons | worst Qcrit error (%) | least delta (%) | Case 1 points | worst Case 1 (%) "
              "| Case 2 points | worst Case 2 (%) | Cases 3 and 4 points | worst Cases 3 and 4 (ratio of bound) |\n"
              "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& run : runs) {
        report << "| " << run.seed;
        for (const auto& name : figure_names) {
            const auto& [worst, points] = run.figures.at(name);
            report << " | " << points << " | " << format(worst, name == "pw_case34_ratio" ? 3 : 2);
            if (name == "qcrit_error_pct")
                report << " | " << format(run.delta.pct, 2);
        }
        report << " |\n";
    }
    report << "\n| seed | comparison that sets the least delta | model (fC) | ngspice (fC) | least delta (%) |\n"
              "|---|---|---|---|---|\n";
    for (const auto& run : runs)
        report << "| " << run.seed << " | " << run.delta.name << " | " << format(run.delta.model_fc, 3) << " | "
               << format(run.delta.spice_fc, 3) << " | " << format(run.delta.pct, 2) << " |\n";
    report << "\n| stated figure | worst | least of the per-seed worst | spread | stated |\n|---|---|---|---|---|\n";
    auto row = [&](const char* name, const Statement& statement) {
        report << "| " << name << " | " << format(statement.worst, 2) << "% | " << format(statement.least, 2)
               << "% | " << format(statement.spread, 2) << "% | " << format(statement.stated, 1) << "% |\n";
    };
    row("Qcrit accuracy delta", delta);
    row("Case 1 width bound", case1);
    row("Case 2 width bound", case2);

    report << "\n## Error histograms over every seed\n\nDrawn points only, by the direct run's case; points of the "
              "threshold band and kept cases are left out.\n\n";
    for (const auto& [kase, values] : per_case) {
        bool percent = kase == "case1" || kase == "case2";
        std::vector<double> edges = percent ? std::vector<double>{1, 2, 5, 10} : std::vector<double>{0.25, 0.5, 1};
        auto counts = model::bin_counts(values, edges);
        report << "### " << kase << (percent ? " (percent)" : " (ratio of bound)") << ", " << values.size()
               << " points\n\n| range | points |\n|---|---|\n";
        for (std::size_t bin = 0; bin < counts.size(); ++bin)
            report << "| " << (bin == 0 ? std::string("0") : format(edges[bin - 1], 2)) << " to "
                   << (bin == edges.size() ? std::string("above") : format(edges[bin], 2)) << " | " << counts[bin]
                   << " |\n";
        report << "\n";
    }

    // The report and the stated figures go in place together
    StagedFiles files;
    files.stage(options.report, report.str());
    files.stage(options.config, stated_text(options.config, delta.stated, case1.stated, case2.stated));
    files.commit();
    out << "calibrate: delta " << format(delta.stated, 1) << "%, Case 1 bound " << format(case1.stated, 1)
        << "%, Case 2 bound " << format(case2.stated, 1) << "% over " << runs.size() << " seeds; wrote "
        << options.report.string() << " and " << options.config.string() << "\n";
}

}  // namespace zoset::playback
