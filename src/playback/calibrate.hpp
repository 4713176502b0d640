// Stated figures from playback runs on calibration seeds
#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace zoset::playback {

// figures.csv of one playback run: the worst of each figure over the drawn
// points and the number of points behind it
struct SeedRun {
    unsigned seed = 0;
    std::filesystem::path folder;
    std::map<std::string, std::pair<double, int>> figures;
};

// A missing file, a garbled line, a figure named twice or a missing seed line throws
SeedRun read_seed_run(const std::filesystem::path& folder);

// The worst over the seeds plus the spread of the per-seed worst values,
// rounded up to the next multiple of step. Fewer than two seeds, a NaN or a
// negative value throws.
struct Statement {
    double worst = 0, least = 0, spread = 0, stated = 0;
};
Statement state_figure(const std::vector<double>& per_seed_worst, double step);

// Writes the stated accuracy and the two stated bounds into the signoff
// configuration: qcrit_delta_pct in [vars], and the max of the rows
// pw_case1_stated and pw_case2_stated. A missing line throws and leaves the
// file as it was.
void write_stated(const std::filesystem::path& config, double delta_pct, double case1_pct, double case2_pct);

// The configuration's text with the stated figures written in, as write_stated() puts it in place
std::string stated_text(const std::filesystem::path& config, double delta_pct, double case1_pct, double case2_pct);

// The whole calibration: reads each run folder (figures.csv and points.csv),
// then writes the report and the stated figures together. Needs at least five
// runs.
struct CalibrationOptions {
    std::vector<std::filesystem::path> runs;
    std::filesystem::path report;
    std::filesystem::path config;
};
void calibrate(const CalibrationOptions& options, std::ostream& out);

// What calibrate() checks before it writes: at least five runs with distinct
// seeds, each with a readable figures.csv and points.csv, a configuration that
// holds every line the stated figures go into, and a report path that can be
// written
void check_inputs(const CalibrationOptions& options);

}  // namespace zoset::playback
