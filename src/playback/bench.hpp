// Points, pulse shapes and cell runs of the playback bench
#pragma once

#include "common/draw.hpp"
#include "common/text.hpp"
#include "model/estimator.hpp"
#include "model/figures.hpp"
#include "playback/figures.hpp"
#include "model/state_data.hpp"
#include "playback/lists.hpp"
#include "playback/playback.hpp"
#include "spice/runner.hpp"
#include "table/table.hpp"

#include <cstddef>
#include <limits>
#include <map>
#include <random>
#include <string>
#include <vector>

namespace zoset::playback {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

// The cell that equivalent sizes are measured against
constexpr const char* reference_cell = "zs_inv_1";

// The bench of the full playback's configuration whose cells it plays back
constexpr const char* full_playback_bench = "seu_playback_full";

// Direct-run settings
constexpr double qcrit_width_fc = 0.05;
constexpr int qcrit_steps = 40;
constexpr double bracket_factor = 0.1;     // first bracket: the model's Qcrit within 10%
constexpr int bracket_steps = 8;           // widenings of the bracket on each side
constexpr int case2_steps = 40;
constexpr int case3_steps = 30;            // bisection of the end of Case 3
constexpr int case3_widenings = 6;         // doublings of the charge to pass the end of Case 3
// Points placed inside the Case 3 window per state and shape. Small loads can
// end Case 3 inside the band, so a state may have its window past the band on
// one shape alone, and that shape must then give it every point it needs.
constexpr int case3_points = min_case_points;
constexpr double step_ps = 1.0;

// The paper's pulse shape
constexpr double paper_tau_alpha_ps = 150;
constexpr double paper_tau_beta_ps = 50;

using zoset::Draw;

enum class Source { Table, Lookup, Estimate, Case2, Case3 };

const char* source_name(Source source);

// A (load, pulse shape) of one cell, shared by all its input states
struct Shape {
    int id = 0;
    Source source = Source::Estimate;
    double load_ff = 0, tau_alpha_ps = 0, tau_beta_ps = 0;
    bool paper_stimulus = false;   // 150 fC is added to its charges

    // the gate's Qcrit and the served minimum as the table writes them (table
    // rows) or interpolates them (lookup)
    double written_gate_fc = nan;
    std::string written_gate_state;
    double written_served_fc = nan;
    std::string written_served_state;
    std::vector<std::string> written_gate_missing;
};

// A state on a shape, with its own ngspice Qcrit bisection
struct Combo {
    int id = 0;
    int shape = 0;
    std::size_t state = 0;
    double load_ff = 0, tau_alpha_ps = 0, tau_beta_ps = 0;
    Source source = Source::Estimate;
    double model_qcrit = nan;      // the figure under test (table, lookup or estimate)
    double bracket_qcrit = nan;    // the model's Qcrit in the state's mode, where the bisection starts
    double spice_qcrit = nan;
    bool spice_found = false;
    std::string note;
    std::string kept_name;         // the kept case whose shape this is, judged in the locked row alone
};

struct Point {
    int id = 0;
    std::size_t state = 0;
    int combo = -1;                // its bisection; a kept case has one of its own where the model gives a Qcrit
    int search = -1;               // first point of its Case 3 search, for placed Case 3 points
    bool kept = false;
    std::string kept_name;
    Source source = Source::Estimate;
    double load_ff = 0, q_fc = 0, tau_alpha_ps = 0, tau_beta_ps = 0;

    // model
    std::string model_case;        // case1..case4, glitch, threshold, refused
    std::string refusal;           // why the table or the model gave no figure
    bool model_band = false;
    double model_pw = nan;         // the written or returned width (NaN in the band)
    double model_pw_unwritten = nan;  // the estimate's width where none is written
    double paper_pw = nan;
    bool paper_unconverged = false;  // paper mode's one-step peak flag
    std::string paper_failure;     // why paper mode gave no figure
    double converged_pw = nan;     // the converged analytical mode, for the served-state list
    bool converged_band = false;

    // direct run
    bool ran = false;
    double u_peak = nan, t1 = nan, t2 = nan, spice_pw = nan;
    std::string spice_case;
    double error = nan;            // ratio of bound (Cases 3 and 4) or percent (Cases 1 and 2)
    bool miss = false;
};

struct CellRun {
    std::string cell;
    std::string kind;                        // the description's kind, e.g. nand2
    int drive = 1;                           // the description's drive
    std::filesystem::path netlist;           // the description's netlist, which may hold other cells
    Ports ports;
    model::CellData data;
    std::vector<double> equivalent_size;     // per state of data, in zs_inv_1 units; empty where not measured
    table::Table table;
    std::vector<model::Mode> modes;          // per state of data
    std::vector<bool> in_table;              // per state of data
    std::vector<Shape> shapes;
    std::vector<Combo> combos;
    std::vector<Point> points;
    std::vector<bool> levels_checked;        // per state: its session printed the inputs and output it ran at
    std::vector<std::string> run_problems;   // what the direct runs showed wrong, e.g. an input at a wrong level
};

// Equivalent size of every state of the run against zs_inv_1's device tables
void measure_sizes(CellRun& run, const model::CellData& inverter);

// Drawing
struct DrawSettings {
    int lookup_shapes = 2;
    int estimate_shapes = 2;                 // besides the paper's stimulus
    int lookup_charges = 6;                  // per lookup shape and state
};

// Charges of an estimate shape around a model Qcrit: two below the band, two
// inside it, nine just past it and three well above it
std::vector<double> estimate_charges(double qcrit_fc, double delta, int drive);

// Charges just past the band, (Qcrit + 10e) times 1.01 to 1.45, dense near
// the band because Case 3 can end within 10% past it; e takes the drive's floor
std::vector<double> charges_past_band(double qcrit_fc, double delta, int drive);

// Charge intervals [charges[i], charges[i + 1]] whose grid cell lies wholly on
// one side of the band at a lookup shape, by the lookup's own answer
std::vector<std::size_t> one_sided_intervals(const table::TableIndex& index, const std::string& state,
                                             const std::vector<double>& charges, double load_ff,
                                             double tau_alpha_ps, double tau_beta_ps);

// count charges spread over the intervals, each drawn inside its interval in ln Q
std::vector<double> lookup_charges(const std::vector<double>& charges, const std::vector<std::size_t>& intervals,
                                   int count, Draw& draw);

void choose_points(CellRun& run, const Options& options, const DrawSettings& settings, Draw& draw, int& next_id);

// Kept cases of the committed list that belong to this cell. Those of a state
// that the table leaves out take the estimate in the state's mode, lookups too.
void add_kept_points(CellRun& run, const std::vector<KeptPoint>& kept, const Options& options, int& next_id);

// The table's mode at a point and the other two beside it. False where the
// model's peak leaves the stack table.
bool model_at(Point& point, const CellRun& run, double delta);

model::Node node_of(const CellRun& run, std::size_t state, double load_ff);

// A point of a state at a load, charge and pulse shape, with no figures yet
Point point_at(std::size_t state, int combo, Source source, double load_ff, double q_fc, double tau_alpha_ps,
               double tau_beta_ps);

// Direct runs
// One session per input state, so that the states of a cell run side by side.
// The run's own netlist keys the cache beside the netlist list, and a run
// without one is refused.
spice::Deck build_deck(const CellRun& run, std::size_t state, const std::filesystem::path& root,
                       const std::filesystem::path& header, const std::filesystem::path& netlist);
// The results of the session of one state. Its levels line must show every
// input within 1 mV of the state's level and the output within 10% of vdd of
// its own, or run_problems says which was not.
void read_results(CellRun& run, std::size_t state, const spice::Result& result, double delta);
void check_levels(CellRun& run, std::size_t state, const spice::Result& result);
long transients_of(const spice::Result& result);

// The gate's Qcrit on one shape: the model's least state against the least
// of the ngspice bisections, each naming its state. missing names the states
// that the table leaves out, and lacking the states whose model figure or
// bisection failed, so that the figure is only judged where both are empty.
struct GateComparison {
    std::string cell, shape;
    double model_fc = nan, spice_fc = nan;
    std::string model_state, spice_state;
    double ratio = nan;
    std::vector<std::string> missing, lacking;
};

GateComparison compare_gate(const CellRun& run, const Shape& shape);

// A kept case with its error and the stated figure it is held to, and its
// Qcrit at its load and pulse shape against the stated accuracy. A kept case
// of a state that the table leaves out is held to nothing, and bound_ratio and
// qcrit_ratio give its errors over their bounds for the report alone.
struct KeptResult {
    std::string name, point, spice_case;
    std::string model;             // where the model's figures came from, for a left-out state
    double model_pw = nan, spice_pw = nan, error = nan, stated = nan;
    std::string unit;
    double bound_ratio = nan;      // error over its bound: 1 for Cases 3 and 4, the stated figure for Cases 1 and 2
    double model_qcrit = nan, spice_qcrit = nan, qcrit_delta = nan;
    double qcrit_ratio = nan;      // of max(5% of the ngspice Qcrit, 1 fC)
    bool judged = false;           // false where the kept case got no figure
    bool past_rating = false;      // its direct peak lies past the devices' rating
    bool misses_stated = false, listed = false;
};

// Stated bounds that kept cases are held to, in percent
struct Stated {
    double case1_pct = nan, case2_pct = nan;
    std::vector<std::string> pending_keys;
};

// Everything the bench judged, for the figures, the report and the CSV files
struct Judged {
    Stated stated;
    model::Stats case34, case3, case4, case2, case1;          // every judged point, kept cases too
    model::Stats case2_random, case1_random;                  // the drawn points alone
    model::Stats qcrit_ratio, qcrit_pct, qcrit_delta;
    model::Stats band;
    std::map<std::string, std::vector<double>> per_case;
    std::map<std::string, std::vector<double>> per_state;        // Cases 3 and 4, ratio of bound
    std::map<std::string, std::vector<double>> per_state_high;   // Cases 1 and 2, percent
    std::map<std::string, StateCounts> counts;                   // per cell and state
    std::map<std::string, std::pair<model::Stats, model::Stats>> converged;    // Cases 3 and 4, Cases 1 and 2
    std::map<std::string, std::pair<model::Stats, model::Stats>> per_source;   // the same split by the source of the figure
    std::map<std::string, model::Stats> qcrit_per_state;                // percent, the state's own bisections
    std::map<std::string, model::Stats> qcrit_ratio_per_state;          // the same as a ratio of bound
    std::map<std::string, model::Mean> paper_per_state;                 // paper mode's width error, percent
    std::map<std::string, std::pair<model::Mean, model::Mean>> paper_per_kind; // per kind and state: every point, the paper's pulse shape
    std::map<std::string, std::string> table_mode;
    std::vector<GateComparison> gates, incomplete_gates;
    std::vector<KeptResult> kept;
    std::vector<KeptResult> kept_left_out;                       // of states that the tables leave out, judged by nothing
    std::vector<std::string> kept_elsewhere;                     // of cells outside this run, with what covers them
    std::vector<std::string> misses, problems, refused, dropped;
    double paper_sum = 0;
    int paper_count = 0;
    int paper_flagged = 0;                                       // glitching points with the flag set
    std::vector<std::string> paper_failures;
    bool case2_anywhere = false;
};

Judged judge(std::vector<CellRun>& runs, const Options& options, const Stated& stated);

// Kept cases whose cell is not in this run's cells. Those of a cell in the full
// playback's cells are named as covered there. Any other is a problem unless
// pending_keys holds kept:NAME, and then it is named as listed.
void settle_coverage(Judged& judged, const std::vector<KeptPoint>& kept, const std::vector<std::string>& cells,
                     const std::vector<std::string>& full_cells, const std::vector<std::string>& pending_keys);

// points.csv, qcrit.csv, gate.csv and report.md in the output folder
struct RunFacts {
    long transients = 0;
    bool cached = false;
    double wall_s = 0;
    int workers = 1;
};
void write_outputs(const std::vector<CellRun>& runs, const Judged& judged, const Options& options,
                   const RunFacts& facts);

// One row a point. A missing figure is an empty field, so a direct run without
// a glitch has empty crossings and a zero width, and the peak is the output
// node's voltage.
void write_points(const std::filesystem::path& path, const std::vector<CellRun>& runs, const Options& options);

// Naming
std::string point_name(const CellRun& run, const Point& point);
std::string combo_name(const CellRun& run, const Combo& combo);

}  // namespace zoset::playback
