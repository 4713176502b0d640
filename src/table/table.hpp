// SEU tables of pulse width and critical charge, and lookup in them
#pragma once

#include "cells/description.hpp"
#include "model/estimator.hpp"
#include "model/grid.hpp"
#include "model/state_data.hpp"

#include <filesystem>
#include <limits>
#include <map>
#include <memory>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace zoset::table {

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

using model::Grid;

// The case is case1 to case4, "threshold" or "refused". A threshold row has a
// Qcrit and a glitch flag but no t1, t2 or width. A refused row is a point
// whose peak leaves the stack table, and it has no figures of its own. Missing
// figures are NaN. past_rating is set where the model's peak lies beyond
// model::rating_limit_u, which only a glitch can reach, and never on a refused
// row.
//
// Every row, refused or not, carries the least Qcrit over the states that the
// table serves at its load and taus, with the state that sets it (served_min).
// gate_missing names the cell's states that the table leaves out. Only where it
// is empty is the served minimum the gate's Qcrit, and gate_qcrit_fc and
// gate_state repeat it; otherwise they are NaN and empty, because the least of
// the served states is an upper bound and never the gate's minimum.
struct Row {
    std::string cell, state;
    int output_level = 0;
    double load_ff = 0, q_fc = 0, tau_alpha_ps = 0, tau_beta_ps = 0;
    std::string kase;
    bool glitch = false;
    bool past_rating = false;
    double t1_ps = 0, t2_ps = 0, pw_ps = 0;
    double qcrit_fc = 0;
    double gate_qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    std::string gate_state;
    double served_min_qcrit_fc = 0;
    std::string served_min_state;
    std::vector<std::string> gate_missing;
    std::string mode;
};

struct Header {
    std::string generator, cell, netlist_sha256, corner, process;
    double vdd = 0, temp_c = 0;
    bool extrapolated = false;
    double delta = 0;
    int drive = 0;                  // the cell's drive, which scales the threshold band's floor
    std::map<std::string, std::string> mode_per_state;
};

struct Table {
    Header header;
    std::vector<Row> rows;
};

// Every state of the cell that is not left out gets its own mode (converged
// unless named). delta is the project Qcrit accuracy, a fraction.
struct Build {
    double delta = 0;
    std::map<std::string, model::Mode> mode_per_state;
    std::set<std::string> left_out;
    std::string generator;
};

// The checks that build() makes before its first estimate: delta, the grid
// axes, and the named and left-out states against the cell's own
void check_build(const model::CellData& cell, const Grid& grid, const Build& options);
Table build(const model::CellData& cell, const Grid& grid, const Build& options);

// root/CORNER_TEMP/CELL.seu.csv, e.g. tt_025C, ff_n40C, tt_037p5C
std::filesystem::path table_path(const std::filesystem::path& root, const std::string& corner,
                                 double temp_c, const std::string& cell);

// The checked text that write_csv() puts in place. The path only names it in errors.
std::string csv_text(const std::filesystem::path& path, const Table& table);
void write_csv(const std::filesystem::path& path, const Table& table);
Table read_csv(const std::filesystem::path& path);

// The command that renews a table: its generator line where that is a `zoset
// table` command, else one made from the header's corner, temperature and cell
std::string table_command(const Header& header);

// read_csv, refused with characterise::StaleError when the table was made
// from a netlist other than root/cells/spice/CELL.sp
Table read_current_csv(const std::filesystem::path& path, const std::filesystem::path& root);

// The same against the netlist of the cell's description. A table of another
// cell is refused.
Table read_current_csv(const std::filesystem::path& path, const cells::CellKind& kind);

// ok tells whether the width, crossings and glitch flag hold. When it is false
// they are NaN and the reason names the cause. Without a glitch the crossings
// are NaN and the width is zero. Qcrit is given wherever the load and tau axes
// hold the point, because it does not depend on the charge.
//
// band is set where the charge lies in the threshold band around the
// interpolated Qcrit (Qcrit - e to Qcrit + 10e, e from the table's delta and drive),
// unless every corner of the point's grid cell is in Case 1 or 2, which the
// band never covers.
//
// The served minimum is the least over the served states of each state's own
// interpolated Qcrit, with the state that sets it. gate_missing names the
// states that the table leaves out. The gate's Qcrit repeats the served
// minimum only where gate_missing is empty, and is NaN otherwise. Both are NaN
// where the state's own Qcrit is, or where another state's rows can't give one
// at the point.
//
// past_rating is set on an answered point where any row that it is
// interpolated from is past the devices' rating, since a point between rows
// can't be placed more finely. It is false on a refusal.
struct Lookup {
    bool ok = false;
    std::string reason;
    double pw_ps = std::numeric_limits<double>::quiet_NaN();
    double t1_ps = std::numeric_limits<double>::quiet_NaN();
    double t2_ps = std::numeric_limits<double>::quiet_NaN();
    double qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    bool glitch = false;
    bool band = false;
    bool past_rating = false;
    double gate_qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    std::string gate_state;
    double served_min_qcrit_fc = std::numeric_limits<double>::quiet_NaN();
    std::string served_min_state;
    std::vector<std::string> gate_missing;
};

// Each state's grid of a table, its served states and the states that its
// rows name as missing, made once for many lookups. The index points into the
// table's rows, so it must not outlive the table, and the table must not be
// changed or moved while the index is in use. Lookups through one index may
// run on several threads.
class TableIndex {
public:
    explicit TableIndex(const Table& table);
    TableIndex(TableIndex&&) noexcept;
    TableIndex& operator=(TableIndex&&) noexcept;
    ~TableIndex();

    const Table& table() const;

    // The state's first row in the table, null where the table holds none
    const Row* first_row(const std::string& state) const;

private:
    struct Data;
    std::unique_ptr<Data> data_;

    friend Lookup lookup(const TableIndex& index, const std::string& state, double load_ff, double q_fc,
                         double tau_alpha_ps, double tau_beta_ps);
};

// In a grid cell whose corners are all Case 3 the squared width is multilinear
// in load, Q and the taus, and t1 and t2 lie half the width either side of their
// ln Q midpoint. A cell with a corner in Case 1 or 2 reads each (load, tau)
// column at the point's ratio of charge to Qcrit (at the point's charge in a
// cell of one case where that ratio leaves a column's rows with a width), along
// the column by the monotone cubic in ln Q beside a Case 1 or 2 row, the squared
// width linear in Q between Case 3 rows and the square-root law above a
// threshold row, and interpolates those columns multilinearly in load and the
// taus, with t1 and t2 half the width either side of the ln Q midpoint. A cell
// without a glitch answers a zero width.
Lookup lookup(const TableIndex& index, const std::string& state, double load_ff, double q_fc,
              double tau_alpha_ps, double tau_beta_ps);

// The same through an index made for this one call
Lookup lookup(const Table& table, const std::string& state, double load_ff, double q_fc,
              double tau_alpha_ps, double tau_beta_ps);

}  // namespace zoset::table
