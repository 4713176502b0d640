// Stated figures from playback runs on calibration seeds
#pragma once

#include <filesystem>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace zoset::playback {

// The least delta, in percent, for which |model - spice| <= max(delta * spice, 1 fC),
// the form of the threshold band and of the row qcrit_delta_ratio: zero for an
// error within 1 fC. A Qcrit that is not positive and finite throws
// std::invalid_argument.
double needed_delta_pct(double model_fc, double spice_fc);

// One Qcrit comparison of a run, the model's against the ngspice bisection's
struct QcritComparison {
    std::string name;
    double model_fc = 0, spice_fc = 0;
};

// The least delta of one seed: the largest needed delta over its comparisons,
// with the comparison that sets it (the first of equal values), and the plain
// worst percentage beside it. No comparison throws std::invalid_argument.
struct LeastDelta {
    double pct = 0;
    std::string name;
    double model_fc = 0, spice_fc = 0;
    double plain_pct = 0;
    int count = 0;
};
LeastDelta least_delta(const std::vector<QcritComparison>& comparisons);

// qcrit.csv of one playback run: each row of a state on a shape and each gate
// row. A missing file or column, a garbled line or charge, and a failed
// bisection (found 0) throw.
std::vector<QcritComparison> read_qcrit_comparisons(const std::filesystem::path& folder);

// figures.csv of one playback run: the worst of each figure over the drawn
// points and the number of points behind it, and the least delta of its
// qcrit.csv where calibrate() has read it
struct SeedRun {
    unsigned seed = 0;
    std::filesystem::path folder;
    std::map<std::string, std::pair<double, int>> figures;
    LeastDelta delta;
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

// The whole calibration: reads each run folder (figures.csv, qcrit.csv and
// points.csv), then writes the report and the stated figures together. Needs
// at least five runs. The stated delta comes from each seed's least delta, and
// a run's qcrit.csv must hold exactly the comparisons behind its
// qcrit_error_pct in figures.csv, so a run with the Qcrit rows of kept cases
// is refused.
struct CalibrationOptions {
    std::vector<std::filesystem::path> runs;
    std::filesystem::path report;
    std::filesystem::path config;
};
void calibrate(const CalibrationOptions& options, std::ostream& out);

// What calibrate() checks before it writes: at least five runs with distinct
// seeds, none of them CI's, each with a readable figures.csv, qcrit.csv and
// points.csv that agree, a configuration that
// holds every line the stated figures go into, and a report path that can be
// written
void check_inputs(const CalibrationOptions& options);

}  // namespace zoset::playback
