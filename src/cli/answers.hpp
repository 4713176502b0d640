// Answers of zoset estimate and zoset lookup, as text or as CSV
#pragma once

#include "cli/points.hpp"
#include "model/cases.hpp"
#include "model/state_data.hpp"
#include "table/modes.hpp"
#include "table/table.hpp"

#include <filesystem>
#include <limits>
#include <ostream>
#include <string>
#include <vector>

namespace zoset::cli {

enum class Command { Estimate, Lookup };

// One point's answer. Missing figures are NaN. Without a glitch the crossings
// are missing and the width is zero. A refused answer names its reason and
// keeps the Qcrit figures that still hold. The peak is the output node's
// voltage, and only estimate gives it.
//
// The gate's Qcrit is given only where every state of the cell has one, and
// the served minimum is the least over the states that the list of served
// states keeps. An estimate of a state or cell that the list leaves out is
// answered with the list's note in unproved, and gate_unproved names the
// left-out states that the estimate's gate Qcrit covers.
struct Answer {
    Point point;
    std::string refused;
    int output_level = -1;          // -1 where the state is unknown
    std::string mode, kase;         // estimate only
    bool glitch = false;
    double peak_v = std::numeric_limits<double>::quiet_NaN();
    double t1_ps = std::numeric_limits<double>::quiet_NaN();
    double t2_ps = std::numeric_limits<double>::quiet_NaN();
    double pw_ps = std::numeric_limits<double>::quiet_NaN();
    double qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    int band = -1;                  // 0 or 1 where the Qcrit, and for estimate the case, is known
    double gate_qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    std::string gate_state;
    double served_min_qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    std::string served_min_state;
    std::vector<std::string> gate_missing;
    std::vector<std::string> gate_unproved;  // estimate only
    std::string unproved;                    // estimate only
    bool extrapolated = false;
    int peak_unconverged = -1;      // paper mode only, 0 or 1
    std::string peak_reason;
    int past_rating = -1;           // 0 or 1 where answered, see model::rating_limit_u
};

// The estimator works in u, the node voltage seen from the strike, which is
// vdd - v for an output held high
double node_voltage(double u, int output_level, double vdd);

// The list of served states, for the cell of the point
struct LeftOut {
    std::filesystem::path list;
    table::CellModes modes;
};

// The model at one point of a cell. delta is the stated Qcrit accuracy, a
// fraction. A state the cell lacks, a point whose values can't be answered
// (point_fault) or a point where the model fails is a refused answer.
Answer estimate_point(const model::CellData& data, const Point& point, model::Mode mode, double delta,
                      const LeftOut& left_out = {});

// The table at one point. A point of another cell than the table's is refused.
Answer lookup_point(const table::TableIndex& index, const Point& point);

// Text as the command prints it, "t1 none" without a glitch
void write_text(std::ostream& out, Command command, const Answer& answer);

// One column line and a row per answer in the given order
void write_csv(std::ostream& out, Command command, const std::vector<Answer>& answers);

// What zoset estimate and zoset lookup are asked. A point comes from the
// point options (texts with units) or from a points file. csv is the format
// with a points file; text is refused there.
struct Request {
    Command command = Command::Estimate;
    std::string cell, state, load, q, tau_alpha, tau_beta;
    std::filesystem::path points;
    std::string format = "text";
    bool format_given = false;
    std::filesystem::path out;      // empty for the given stream
    std::filesystem::path root;     // project root, whose netlists the tables must match
    int repeat = 0;                 // timed estimates of the one point

    // estimate
    std::string corner = "tt", temp = "25C", mode = "converged";
    std::filesystem::path char_dir, config;
    std::filesystem::path modes;    // list of served states, which must be given

    // lookup
    std::filesystem::path table;
};

// Answers the request on out, or in the file request.out through a temporary
// name. The timing line of --repeat goes to out with text and to log with csv.
// Returns 3 where any point is refused, else 4 where any estimate is
// unproved, else 0. Garbled or missing inputs throw before anything is
// written.
int answer(const Request& request, std::ostream& out, std::ostream& log);

}  // namespace zoset::cli
