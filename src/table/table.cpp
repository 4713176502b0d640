#include "table/table.hpp"

#include "characterise/characterise.hpp"
#include "common/files.hpp"
#include "common/lists.hpp"
#include "common/progress.hpp"
#include "common/project.hpp"
#include "common/units.hpp"
#include "model/strike.hpp"
#include "table/cubic.hpp"

#include <algorithm>
#include <array>
#include <charconv>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <optional>
#include <sstream>

namespace zoset::table {

namespace {

constexpr double nan = std::numeric_limits<double>::quiet_NaN();

const char* const units_text = "load fF, q fC, tau ps, t ps, qcrit fC";
const char* const column_line =
    "cell,state,output_level,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,case,glitch,"
    "t1_ps,t2_ps,pw_ps,qcrit_fC,gate_qcrit_fC,gate_state,served_min_qcrit_fC,served_min_state,gate_missing,mode,"
    "past_rating,extrapolated";
constexpr std::size_t column_count = 21;
const std::string extrapolated_mark = " (extrapolated)";
const std::size_t mark_length = extrapolated_mark.size();
const std::array<const char*, 11> header_keys = {
    "generator", "cell",        "netlist sha256", "corner", "process", "vdd",
    "temperature", "extrapolated", "units",       "delta",  "drive"};
const char* const estimate_hint = ", so use `zoset estimate` for this point";

bool ends_with(const std::string& text, const std::string& end)
{
    return text.size() >= end.size() && text.compare(text.size() - end.size(), end.size(), end) == 0;
}

std::string format_number(double value)
{
    if (std::isnan(value))
        return "";
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string case_name(model::Case kase)
{
    switch (kase) {
    case model::Case::Case1: return "case1";
    case model::Case::Case2: return "case2";
    case model::Case::Case3: return "case3";
    case model::Case::Case4: return "case4";
    }
    throw TableError("unknown model case");
}

bool is_mode_name(const std::string& name)
{
    for (auto mode : {model::Mode::Paper, model::Mode::Converged, model::Mode::Node})
        if (model::to_string(mode) == name)
            return true;
    return false;
}

bool is_case_name(const std::string& name)
{
    return name == "case1" || name == "case2" || name == "case3" || name == "case4";
}

void check_axis(const std::vector<double>& axis, const char* name, bool positive)
{
    try {
        model::check_axis(axis, name, positive);
    } catch (const model::ModelError& error) {
        throw TableError(error.what());
    }
}

bool single_line(const std::string& text)
{
    return text.find_first_of("\n\r") == std::string::npos;
}

// Row rules shared by the writer and the reader
std::string row_fault(const Row& row)
{
    if (row.cell.empty() || row.state.empty())
        return "empty cell or state";
    if (!single_line(row.cell) || !single_line(row.state))
        return "a line break in its cell or state";
    if (row.output_level != 0 && row.output_level != 1)
        return "output level " + std::to_string(row.output_level);
    if (!std::isfinite(row.load_ff) || row.load_ff < 0)
        return "load " + format_number(row.load_ff);
    for (double value : {row.q_fc, row.tau_alpha_ps, row.tau_beta_ps})
        if (!std::isfinite(value) || value <= 0)
            return "charge or tau " + format_number(value);
    if (!is_mode_name(row.mode))
        return "mode '" + row.mode + "'";

    bool has_crossings = !std::isnan(row.t1_ps) || !std::isnan(row.t2_ps);
    bool has_width = !std::isnan(row.pw_ps);
    for (double value : {row.t1_ps, row.t2_ps, row.pw_ps, row.qcrit_fc})
        if (std::isinf(value))
            return "an infinite figure";

    // Gate figures, which a refused row keeps
    if (!std::isfinite(row.served_min_qcrit_fc) || row.served_min_qcrit_fc <= 0)
        return "served minimum Qcrit " + format_number(row.served_min_qcrit_fc);
    if (row.served_min_state.empty() || !single_line(row.served_min_state))
        return "served minimum state '" + row.served_min_state + "'";
    for (std::size_t i = 0; i < row.gate_missing.size(); ++i) {
        const std::string& name = row.gate_missing[i];
        if (name.empty() || name.find_first_of(" \n\r") != std::string::npos)
            return "missing state '" + name + "'";
        if (name == row.state || name == row.served_min_state ||
            std::count(row.gate_missing.begin(), row.gate_missing.begin() + i, name))
            return "missing state " + name + ", which is named elsewhere in the row";
    }
    if (row.gate_missing.empty() &&
        (row.gate_qcrit_fc != row.served_min_qcrit_fc || row.gate_state != row.served_min_state))
        return "a gate Qcrit other than the served minimum with every state served";
    if (!row.gate_missing.empty() && (!std::isnan(row.gate_qcrit_fc) || !row.gate_state.empty()))
        return "a gate Qcrit although states are missing";

    if (row.kase == "refused") {
        if (has_crossings || has_width || !std::isnan(row.qcrit_fc) || row.glitch || row.past_rating)
            return "a refused point with figures";
        return "";
    }
    if (row.past_rating && !row.glitch)
        return "a peak past the rating without a glitch";
    if (!(row.qcrit_fc > 0))
        return "no Qcrit";
    if (row.served_min_qcrit_fc > row.qcrit_fc)
        return "a served minimum Qcrit above its own";
    if (row.served_min_state == row.state && row.served_min_qcrit_fc != row.qcrit_fc)
        return "a served minimum Qcrit set by its own state that differs from its own";
    if (row.kase == "threshold") {
        if (has_crossings || has_width)
            return "a threshold point with a width";
        return "";
    }
    if (!is_case_name(row.kase))
        return "case '" + row.kase + "'";
    if (!has_width || row.pw_ps < 0)
        return "no width";
    if (row.glitch && (std::isnan(row.t1_ps) || std::isnan(row.t2_ps)))
        return "a glitch without crossings";
    if (!row.glitch && (has_crossings || row.pw_ps != 0))
        return "crossings or a width without a glitch";
    return "";
}

// Gate figures against the header and the other rows: the served minimum's
// state is served, the missing states are not, every row names the same
// missing states and the rows of one load and tau pair give one served minimum
class GateCheck {
public:
    explicit GateCheck(const Header& header) : header_(header) {}

    std::string fault(const Row& row)
    {
        if (!header_.mode_per_state.count(row.served_min_state))
            return "served minimum state " + row.served_min_state + ", which the table does not serve";
        for (const auto& name : row.gate_missing)
            if (header_.mode_per_state.count(name))
                return "missing state " + name + ", which the table serves";
        if (!missing_)
            missing_ = row.gate_missing;
        else if (*missing_ != row.gate_missing)
            return "missing states other than those of the first row";
        auto [entry, added] = figures_.emplace(
            std::array<double, 3>{row.load_ff, row.tau_alpha_ps, row.tau_beta_ps},
            std::make_pair(row.served_min_qcrit_fc, row.served_min_state));
        if (!added && entry->second != std::make_pair(row.served_min_qcrit_fc, row.served_min_state))
            return "a served minimum Qcrit other than that of another row at its load and taus";
        return "";
    }

private:
    const Header& header_;
    std::optional<std::vector<std::string>> missing_;
    std::map<std::array<double, 3>, std::pair<double, std::string>> figures_;
};

std::string join_states(const std::vector<std::string>& states)
{
    std::string text;
    for (const auto& state : states)
        text += (text.empty() ? "" : " ") + state;
    return text;
}

// Names separated by single spaces, none in an empty field
bool split_states(const std::string& text, std::vector<std::string>& states)
{
    states.clear();
    if (text.empty())
        return true;
    std::size_t from = 0;
    while (true) {
        std::size_t space = text.find(' ', from);
        std::string name = text.substr(from, space == std::string::npos ? space : space - from);
        if (name.empty())
            return false;
        states.push_back(name);
        if (space == std::string::npos)
            return true;
        from = space + 1;
    }
}

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    auto [end, error] = std::from_chars(text.data(), text.data() + text.size(), value);
    return error == std::errc() && end == text.data() + text.size() && std::isfinite(value);
}

// An empty field is a missing figure
bool parse_optional(const std::string& text, double& value)
{
    if (text.empty()) {
        value = nan;
        return true;
    }
    return parse_number(text, value);
}

}  // namespace

void check_build(const model::CellData& cell, const Grid& grid, const Build& options)
{
    if (!(options.delta > 0 && options.delta <= 0.05))
        throw TableError("Qcrit accuracy delta " + format_number(options.delta) +
                         " is outside (0, 0.05]");
    if (cell.drive < 1)
        throw TableError(cell.cell + " has no drive, which the threshold band's floor needs");
    check_axis(grid.loads_ff, "load", false);
    check_axis(grid.charges_fc, "charge", true);
    check_axis(grid.tau_alpha_ps, "tau_alpha", true);
    check_axis(grid.tau_beta_ps, "tau_beta", true);

    // Named states must exist
    std::set<std::string> known;
    for (const auto& state : cell.states)
        if (!known.insert(state.state).second)
            throw TableError(cell.cell + " holds state " + state.state + " twice");
    for (const auto& name : options.left_out)
        if (!known.count(name))
            throw TableError("left-out state " + name + " is not a state of " + cell.cell);
    for (const auto& [name, mode] : options.mode_per_state) {
        if (!known.count(name))
            throw TableError("state " + name + " given a mode is not a state of " + cell.cell);
        if (options.left_out.count(name))
            throw TableError("state " + name + " is both left out and given a mode");
    }
    if (options.left_out.size() == known.size())
        throw TableError("every state of " + cell.cell + " is left out");
}

Table build(const model::CellData& cell, const Grid& grid, const Build& options)
{
    check_build(cell, grid, options);

    Table table;
    Header& header = table.header;
    header.generator = options.generator;
    header.cell = cell.cell;
    header.netlist_sha256 = cell.netlist_sha256;
    header.corner = cell.corner;
    header.process = cell.process;
    header.vdd = cell.vdd;
    header.temp_c = cell.temp_c;
    header.extrapolated = cell.extrapolated;
    header.delta = options.delta;
    header.drive = cell.drive;

    // Served states with their mode, node and fit at each load
    struct Served {
        const model::StateData* data;
        model::Mode mode;
        std::vector<model::Node> nodes;
        std::vector<std::optional<model::StackFit>> fits;
        std::vector<double> qcrits;   // by load, tau_alpha, tau_beta
    };
    std::vector<Served> served;
    std::vector<std::string> all_states;
    for (const auto& state : cell.states) {
        all_states.push_back(state.state);
        if (options.left_out.count(state.state))
            continue;
        auto named = options.mode_per_state.find(state.state);
        model::Mode mode =
            named == options.mode_per_state.end() ? model::Mode::Converged : named->second;
        header.mode_per_state[state.state] = model::to_string(mode);
        served.push_back({&state, mode, {}, {}, {}});
    }
    const std::size_t tau_count = grid.tau_alpha_ps.size() * grid.tau_beta_ps.size();
    auto where = [&](const Served& state, std::size_t load) {
        return cell.cell + " " + state.data->state + " at " + format_number(grid.loads_ff[load]) +
               " fF";
    };
    auto at = [&](const Served& state, std::size_t load, std::size_t tau) {
        return where(state, load) + ", tau " +
               format_number(grid.tau_alpha_ps[tau / grid.tau_beta_ps.size()]) + "/" +
               format_number(grid.tau_beta_ps[tau % grid.tau_beta_ps.size()]) + " ps";
    };

    // Qcrit of every served state at every load and tau pair
    progress::Counter sweeps("Qcrit sweeps of " + cell.cell, served.size() * grid.loads_ff.size());
    for (auto& state : served) {
        for (std::size_t load = 0; load < grid.loads_ff.size(); ++load) {
            try {
                state.nodes.push_back(model::make_node(*state.data, cell.vdd, grid.loads_ff[load]));
                state.fits.emplace_back();
                if (state.mode != model::Mode::Node)
                    state.fits.back() = model::fit_stack(state.nodes.back());
            } catch (const std::exception& error) {
                throw TableError(where(state, load) + ": " + error.what());
            }
            const model::Node& node = state.nodes.back();
            const auto& fit = state.fits.back();
            for (std::size_t tau = 0; tau < tau_count; ++tau) {
                double tau_alpha = grid.tau_alpha_ps[tau / grid.tau_beta_ps.size()];
                double tau_beta = grid.tau_beta_ps[tau % grid.tau_beta_ps.size()];
                double qcrit = 0;
                try {
                    qcrit = fit ? model::qcrit(node, *fit, tau_alpha, tau_beta, state.mode)
                                : model::qcrit(node, tau_alpha, tau_beta, state.mode);
                } catch (const std::exception& error) {
                    throw TableError(at(state, load, tau) + ": no Qcrit: " + error.what());
                }
                if (!std::isfinite(qcrit) || qcrit <= 0)
                    throw TableError(at(state, load, tau) + ": Qcrit " + format_number(qcrit) +
                                     " fC");
                state.qcrits.push_back(qcrit);
            }
            sweeps.add();
        }
    }

    // The gate's Qcrit at every load and tau pair
    std::vector<model::GateQcrit> gates;
    for (std::size_t point = 0; point < grid.loads_ff.size() * tau_count; ++point) {
        std::vector<model::StateQcrit> found;
        for (const auto& state : served)
            found.push_back({state.data->state, state.qcrits[point]});
        gates.push_back(model::gate_minimum(found, all_states));
    }

    progress::Counter blocks("row blocks of " + cell.cell, served.size() * grid.loads_ff.size());
    for (const auto& state : served) {
        std::string mode_name = model::to_string(state.mode);
        for (std::size_t load = 0; load < grid.loads_ff.size(); ++load) {
            const model::Node& node = state.nodes[load];
            const auto& fit = state.fits[load];
            for (std::size_t tau = 0; tau < tau_count; ++tau) {
                std::size_t point = load * tau_count + tau;
                double qcrit = state.qcrits[point];
                const model::GateQcrit& gate = gates[point];
                for (double q : grid.charges_fc) {
                    Row row;
                    row.cell = cell.cell;
                    row.state = state.data->state;
                    row.output_level = state.data->output_level;
                    row.load_ff = grid.loads_ff[load];
                    row.q_fc = q;
                    row.tau_alpha_ps = grid.tau_alpha_ps[tau / grid.tau_beta_ps.size()];
                    row.tau_beta_ps = grid.tau_beta_ps[tau % grid.tau_beta_ps.size()];
                    row.served_min_qcrit_fc = gate.qcrit_fc;
                    row.served_min_state = gate.state;
                    row.gate_missing = gate.missing;
                    if (gate.missing.empty()) {
                        row.gate_qcrit_fc = gate.qcrit_fc;
                        row.gate_state = gate.state;
                    }
                    row.mode = mode_name;

                    model::Strike strike{q, row.tau_alpha_ps, row.tau_beta_ps};
                    model::Estimate estimate;
                    try {
                        estimate = fit ? model::estimate(node, *fit, strike, state.mode)
                                       : model::estimate(node, strike, state.mode);
                    } catch (const model::PeakOutsideTable&) {
                        row.kase = "refused";
                        row.t1_ps = row.t2_ps = row.pw_ps = row.qcrit_fc = nan;
                        table.rows.push_back(row);
                        continue;
                    } catch (const std::exception& error) {
                        throw TableError(at(state, load, tau) + ", " + format_number(q) +
                                         " fC: " + error.what());
                    }

                    row.glitch = estimate.glitch;
                    row.past_rating = model::past_rating(estimate.vgm, cell.vdd, row.output_level);
                    row.qcrit_fc = qcrit;
                    if (model::in_threshold_band(q, qcrit, options.delta, cell.drive, estimate.kase)) {
                        row.kase = "threshold";
                        row.t1_ps = row.t2_ps = row.pw_ps = nan;
                    } else {
                        row.kase = case_name(estimate.kase);
                        row.t1_ps = estimate.glitch ? estimate.t1_ps : nan;
                        row.t2_ps = estimate.glitch ? estimate.t2_ps : nan;
                        row.pw_ps = estimate.pw_ps;
                    }

                    std::string fault = row_fault(row);
                    if (!fault.empty())
                        throw TableError(at(state, load, tau) + ", " + format_number(q) +
                                         " fC: the model gave " + fault);
                    table.rows.push_back(row);
                }
            }
            blocks.add();
        }
    }
    return table;
}

std::filesystem::path table_path(const std::filesystem::path& root, const std::string& corner,
                                 double temp_c, const std::string& cell)
{
    if (corner.empty() || cell.empty())
        throw TableError("table path needs a corner and a cell");
    try {
        return root / corner_folder(corner, temp_c) / (cell + ".seu.csv");
    } catch (const std::invalid_argument& error) {
        throw TableError(error.what());
    }
}

std::string csv_text(const std::filesystem::path& path, const Table& table)
{
    const Header& header = table.header;
    if (header.generator.empty() || header.cell.empty() || header.netlist_sha256.empty() ||
        header.corner.empty())
        throw TableError(path.string() + ": table without a generator, cell, netlist hash or corner");
    if (header.drive < 1)
        throw TableError(path.string() + ": table without a drive");
    for (const auto& text : {header.generator, header.cell, header.netlist_sha256, header.corner,
                             header.process})
        if (!single_line(text))
            throw TableError(path.string() + ": header text with a line break");
    for (const auto& [state, mode] : header.mode_per_state)
        if (!single_line(state) || state.empty())
            throw TableError(path.string() + ": state name '" + state + "' in the header");
    if (table.rows.empty())
        throw TableError(path.string() + ": table without rows");
    GateCheck gate(header);
    for (const auto& row : table.rows) {
        std::string fault = row_fault(row);
        if (fault.empty() && row.cell != header.cell)
            fault = "cell " + row.cell;
        if (fault.empty()) {
            auto mode = header.mode_per_state.find(row.state);
            if (mode == header.mode_per_state.end() || mode->second != row.mode)
                fault = "a mode that the header does not give";
        }
        if (fault.empty())
            fault = gate.fault(row);
        if (!fault.empty())
            throw TableError(path.string() + ": row " + row.state + " " + format_number(row.q_fc) +
                             " fC has " + fault);
    }

    // Every line of an extrapolated table carries the word
    std::string mark = header.extrapolated ? extrapolated_mark : "";
    std::ostringstream out;
    out << "# generator: " << header.generator << mark << "\n";
    out << "# cell: " << header.cell << mark << "\n";
    out << "# netlist sha256: " << header.netlist_sha256 << mark << "\n";
    out << "# corner: " << header.corner << mark << "\n";
    out << "# process: " << header.process << mark << "\n";
    out << "# vdd: " << format_number(header.vdd) << " V" << mark << "\n";
    out << "# temperature: " << format_number(header.temp_c) << " C" << mark << "\n";
    out << "# extrapolated: " << (header.extrapolated ? "yes" : "no") << mark << "\n";
    out << "# units: " << units_text << mark << "\n";
    out << "# delta: " << format_number(header.delta) << mark << "\n";
    out << "# drive: " << header.drive << mark << "\n";
    for (const auto& [state, mode] : header.mode_per_state)
        out << "# mode: " << state << " " << mode << mark << "\n";
    out << column_line << "\n";

    std::string extrapolated = header.extrapolated ? "extrapolated" : "";
    for (const auto& row : table.rows) {
        bool refused = row.kase == "refused";
        out << quote_csv(row.cell) << ',' << quote_csv(row.state) << ',' << row.output_level << ','
            << format_number(row.load_ff) << ',' << format_number(row.q_fc) << ','
            << format_number(row.tau_alpha_ps) << ',' << format_number(row.tau_beta_ps) << ','
            << row.kase << ',' << (refused ? "" : row.glitch ? "1" : "0") << ','
            << format_number(row.t1_ps) << ',' << format_number(row.t2_ps) << ','
            << format_number(row.pw_ps) << ',' << format_number(row.qcrit_fc) << ','
            << format_number(row.gate_qcrit_fc) << ',' << quote_csv(row.gate_state) << ','
            << format_number(row.served_min_qcrit_fc) << ',' << quote_csv(row.served_min_state) << ','
            << quote_csv(join_states(row.gate_missing)) << ',' << row.mode << ','
            << (refused ? "" : row.past_rating ? "1" : "0") << ',' << extrapolated << "\n";
    }

    return out.str();
}

void write_csv(const std::filesystem::path& path, const Table& table)
{
    std::string text = csv_text(path, table);
    try {
        write_file_atomic(path, text);
    } catch (const FileError& error) {
        throw TableError(error.what());
    }
}

Table read_csv(const std::filesystem::path& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw TableError(path.string() + ": cannot open");

    Table table;
    Header& header = table.header;
    std::map<std::string, std::string> values;
    std::string line;
    int line_number = 0;
    bool columns_seen = false;
    auto fail = [&](const std::string& what) {
        throw TableError(path.string() + ":" + std::to_string(line_number) + ": " + what);
    };

    // Header
    std::vector<bool> marks;
    while (std::getline(file, line)) {
        ++line_number;
        if (line.empty() || line[0] != '#') {
            if (line != column_line)
                fail("expected the column line, got '" + line + "'");
            columns_seen = true;
            break;
        }
        bool marked = ends_with(line, extrapolated_mark);
        marks.push_back(marked);
        std::string body = marked ? line.substr(0, line.size() - mark_length) : line;
        std::size_t colon = body.find(": ");
        if (body.compare(0, 2, "# ") != 0 || colon == std::string::npos || colon < 2)
            fail("garbled header line '" + line + "'");
        std::string key = body.substr(2, colon - 2);
        std::string value = body.substr(colon + 2);
        if (key == "mode") {
            std::size_t space = value.rfind(' ');
            if (space == std::string::npos || space == 0 || !is_mode_name(value.substr(space + 1)))
                fail("garbled mode line '" + line + "'");
            if (!header.mode_per_state.emplace(value.substr(0, space), value.substr(space + 1))
                     .second)
                fail("state " + value.substr(0, space) + " given a mode twice");
            continue;
        }
        if (!std::count(header_keys.begin(), header_keys.end(), key))
            fail("unknown header key '" + key + "'");
        if (!values.emplace(key, value).second)
            fail("header key '" + key + "' given twice");
    }
    if (!columns_seen)
        fail("no column line");
    for (const char* key : header_keys)
        if (!values.count(key))
            fail(std::string("header has no ") + key + " line");

    // Extrapolated flag, and its mark on every header line
    if (values["extrapolated"] == "yes")
        header.extrapolated = true;
    else if (values["extrapolated"] == "no")
        header.extrapolated = false;
    else
        fail("garbled extrapolated flag '" + values["extrapolated"] + "'");
    if (std::count(marks.begin(), marks.end(), !header.extrapolated) != 0)
        fail("the extrapolated mark is not on exactly the header lines of an extrapolated table");

    // Figures are read through the units that the header names
    std::map<std::string, double> scale;
    {
        static const std::array<std::pair<const char*, Dimension>, 5> quantities = {
            {{"load", Dimension::Capacitance}, {"q", Dimension::Charge}, {"tau", Dimension::Time},
             {"t", Dimension::Time}, {"qcrit", Dimension::Charge}}};
        std::istringstream parts(values["units"]);
        std::string part;
        std::size_t index = 0;
        while (std::getline(parts, part, ',')) {
            if (index > 0 && !part.empty() && part[0] == ' ')
                part.erase(0, 1);
            std::size_t space = part.find(' ');
            if (index >= quantities.size() || space == std::string::npos ||
                part.substr(0, space) != quantities[index].first)
                fail("unit line '" + values["units"] + "' is not of the form '" + units_text + "'");
            try {
                const auto& [name, dimension] = quantities[index];
                scale[name] = parse_quantity("1" + part.substr(space + 1), dimension);
            } catch (const UnitError& error) {
                fail("unit line '" + values["units"] + "': " + error.what());
            }
            ++index;
        }
        if (index != quantities.size())
            fail("unit line '" + values["units"] + "' is not of the form '" + units_text + "'");
    }
    header.generator = values["generator"];
    header.cell = values["cell"];
    header.netlist_sha256 = values["netlist sha256"];
    header.corner = values["corner"];
    header.process = values["process"];
    if (header.generator.empty() || header.cell.empty() || header.netlist_sha256.empty() ||
        header.corner.empty())
        fail("header without a generator, cell, netlist hash or corner");
    try {
        header.vdd = parse_quantity(values["vdd"], Dimension::Voltage);
        header.temp_c = parse_quantity(values["temperature"], Dimension::Temperature);
    } catch (const UnitError& error) {
        fail(error.what());
    }
    if (!parse_number(values["delta"], header.delta) || !(header.delta > 0 && header.delta <= 0.05))
        fail("garbled delta '" + values["delta"] + "'");
    {
        const std::string& text = values["drive"];
        // a whole number from 1 to 1000, as the device table's drive
        bool digits = !text.empty() && text.size() <= 4 && text[0] != '0' &&
                      std::all_of(text.begin(), text.end(), [](unsigned char c) { return std::isdigit(c); });
        if (!digits || std::stoi(text) > 1000)
            fail("garbled drive '" + text + "', not a whole number from 1 to 1000");
        header.drive = std::stoi(text);
    }
    if (header.mode_per_state.empty())
        fail("header gives no state a mode");

    // Rows
    const std::string extrapolated = header.extrapolated ? "extrapolated" : "";
    GateCheck gate(header);
    std::vector<std::string> fields;
    while (std::getline(file, line)) {
        ++line_number;
        if (!split_csv_line(line, fields) || fields.size() != column_count)
            fail("garbled row '" + line + "'");
        Row row;
        row.cell = fields[0];
        row.state = fields[1];
        if (fields[2] == "0" || fields[2] == "1")
            row.output_level = fields[2] == "1";
        else
            fail("garbled output level '" + fields[2] + "'");
        if (!parse_number(fields[3], row.load_ff) || !parse_number(fields[4], row.q_fc) ||
            !parse_number(fields[5], row.tau_alpha_ps) || !parse_number(fields[6], row.tau_beta_ps))
            fail("garbled grid point in '" + line + "'");
        row.kase = fields[7];
        if (row.kase == "refused" && fields[8].empty())
            row.glitch = false;
        else if (row.kase != "refused" && (fields[8] == "0" || fields[8] == "1"))
            row.glitch = fields[8] == "1";
        else
            fail("garbled glitch flag in '" + line + "'");
        if (!parse_optional(fields[9], row.t1_ps) || !parse_optional(fields[10], row.t2_ps) ||
            !parse_optional(fields[11], row.pw_ps) || !parse_optional(fields[12], row.qcrit_fc))
            fail("garbled figure in '" + line + "'");
        if (!parse_optional(fields[13], row.gate_qcrit_fc))
            fail("garbled gate Qcrit in '" + line + "'");
        row.gate_state = fields[14];
        if (!parse_number(fields[15], row.served_min_qcrit_fc))
            fail("garbled served minimum Qcrit in '" + line + "'");
        row.served_min_state = fields[16];
        if (!split_states(fields[17], row.gate_missing))
            fail("garbled missing states in '" + line + "'");
        row.load_ff *= scale["load"];
        row.q_fc *= scale["q"];
        row.tau_alpha_ps *= scale["tau"];
        row.tau_beta_ps *= scale["tau"];
        row.t1_ps *= scale["t"];
        row.t2_ps *= scale["t"];
        row.pw_ps *= scale["t"];
        row.qcrit_fc *= scale["qcrit"];
        row.gate_qcrit_fc *= scale["qcrit"];
        row.served_min_qcrit_fc *= scale["qcrit"];
        row.mode = fields[18];
        if (row.kase == "refused" && fields[19].empty())
            row.past_rating = false;
        else if (row.kase != "refused" && (fields[19] == "0" || fields[19] == "1"))
            row.past_rating = fields[19] == "1";
        else
            fail("garbled past_rating flag in '" + line + "'");
        if (fields[20] != extrapolated)
            fail("extrapolated column does not match the header in '" + line + "'");

        std::string fault = row_fault(row);
        if (!fault.empty())
            fail("row has " + fault);
        if (row.cell != header.cell)
            fail("row of cell " + row.cell + " in the table of " + header.cell);
        auto mode = header.mode_per_state.find(row.state);
        if (mode == header.mode_per_state.end() || mode->second != row.mode)
            fail("row of state " + row.state + " in mode " + row.mode +
                 ", which the header does not give");
        std::string gate_fault = gate.fault(row);
        if (!gate_fault.empty())
            fail("row has " + gate_fault);
        table.rows.push_back(row);
    }
    if (table.rows.empty())
        fail("table has no rows");
    return table;
}

namespace {

struct Span {
    std::size_t lower = 0, upper = 0;
    double t = 0;
};

std::vector<double> axis_of(const std::vector<const Row*>& rows, double Row::*field)
{
    std::vector<double> axis;
    for (const Row* row : rows)
        axis.push_back(row->*field);
    std::sort(axis.begin(), axis.end());
    axis.erase(std::unique(axis.begin(), axis.end()), axis.end());
    return axis;
}

// Interval around value, with t on a log scale when asked; false outside the axis
bool locate(const std::vector<double>& axis, double value, bool logarithmic, Span& span)
{
    if (!(value >= axis.front() && value <= axis.back()))
        return false;
    if (axis.size() == 1) {
        span = {0, 0, 0};
        return true;
    }
    std::size_t upper = std::upper_bound(axis.begin(), axis.end(), value) - axis.begin();
    if (upper == axis.size())
        upper = axis.size() - 1;
    span.lower = upper - 1;
    span.upper = upper;
    double low = axis[span.lower], high = axis[span.upper];
    if (value == low)
        span.t = 0;
    else if (value == high)
        span.t = 1;
    else if (logarithmic)
        span.t = (std::log(value) - std::log(low)) / (std::log(high) - std::log(low));
    else
        span.t = (value - low) / (high - low);
    return true;
}

std::string range_text(const std::vector<double>& axis, const char* unit)
{
    return format_number(axis.front()) + " to " + format_number(axis.back()) + " " + unit;
}

// One state's rows on its full grid of load, charge, tau_alpha and tau_beta
struct StateGrid {
    std::array<std::vector<double>, 4> axes;
    std::array<std::size_t, 4> stride;
    std::vector<const Row*> rows;
};

const std::array<double Row::*, 4> grid_fields = {&Row::load_ff, &Row::q_fc, &Row::tau_alpha_ps,
                                                  &Row::tau_beta_ps};

// Empty when the state's rows make a full grid, otherwise the cause
std::string state_grid(const std::string& state, const std::vector<const Row*>& rows, StateGrid& grid)
{
    for (int axis = 0; axis < 4; ++axis)
        grid.axes[axis] = axis_of(rows, grid_fields[axis]);
    grid.stride[3] = 1;
    for (int axis = 2; axis >= 0; --axis)
        grid.stride[axis] = grid.stride[axis + 1] * grid.axes[axis + 1].size();
    grid.rows.assign(grid.stride[0] * grid.axes[0].size(), nullptr);
    for (const Row* row : rows) {
        std::size_t index = 0;
        for (int axis = 0; axis < 4; ++axis) {
            const auto& values = grid.axes[axis];
            index += grid.stride[axis] *
                     (std::lower_bound(values.begin(), values.end(), row->*grid_fields[axis]) -
                      values.begin());
        }
        if (grid.rows[index])
            return "the table of state " + state + " holds a grid point twice";
        grid.rows[index] = row;
    }
    if (rows.size() != grid.rows.size())
        return "the table of state " + state + " is not a full grid";
    return "";
}

// A served state's grid, or why its rows make none
struct StateEntry {
    const Row* first = nullptr;
    StateGrid grid;
    std::string fault;
};

// A charge column of the grid: the index of its first charge and its weight
struct Column {
    std::size_t base = 0;
    double weight = 0;
};

// The (load, tau_alpha, tau_beta) corners of the point's grid cell with a weight
// above zero, each a column along the charge
std::vector<Column> columns_of(const StateGrid& grid, const std::array<Span, 4>& spans)
{
    std::vector<Column> columns;
    for (int mask = 0; mask < 8; ++mask) {
        Column column{0, 1};
        const std::array<int, 3> column_axes = {0, 2, 3};
        for (int bit = 0; bit < 3; ++bit) {
            int axis = column_axes[bit];
            bool upper = mask & (1 << bit);
            column.weight *= upper ? spans[axis].t : 1 - spans[axis].t;
            column.base += grid.stride[axis] * (upper ? spans[axis].upper : spans[axis].lower);
        }
        if (column.weight != 0)
            columns.push_back(column);
    }
    return columns;
}

// The Qcrit of a column, from its first row that has one
double column_qcrit(const StateGrid& grid, std::size_t base)
{
    double qcrit = nan;
    for (std::size_t charge = 0; charge < grid.axes[1].size() && std::isnan(qcrit); ++charge)
        qcrit = grid.rows[base + grid.stride[1] * charge]->qcrit_fc;
    return qcrit;
}

// Qcrit over load and taus. It does not depend on the charge, so the charge span is not used.
double grid_qcrit(const StateGrid& grid, const std::array<Span, 4>& spans)
{
    double qcrit = 0;
    for (const Column& column : columns_of(grid, spans))
        qcrit += column.weight * column_qcrit(grid, column.base);
    return qcrit;
}

// Width and crossings along one (load, tau_alpha, tau_beta) column of the grid at
// charge q_fc, or why there are none. base indexes the column's first charge.
// Between two Case 3 rows the squared width is linear in Q, above a threshold
// row the width follows the square-root law from the column's own Qcrit, and
// elsewhere the width is the monotone cubic in ln Q through the interval's rows
// and the row with a width on either side of it, and the midpoint is linear in
// ln Q. past_rating is set where a row that the answer reads is past the rating.
struct ColumnAnswer {
    std::string why;
    double pw_ps = 0, t1_ps = 0, t2_ps = 0;
    bool past_rating = false;
};

bool has_width(const Row& row)
{
    return row.glitch && (row.kase == "case1" || row.kase == "case2" || row.kase == "case3");
}

// The width on a column's charge interval whose rows both have one, by the
// monotone cubic in ln Q through them and the next row with a width below and
// above, which are all that the slopes at the interval's ends depend on
ColumnAnswer cubic_width(const StateGrid& grid, std::size_t base, const Span& span, double q_fc)
{
    const auto& charges = grid.axes[1];
    auto row = [&](std::size_t k) -> const Row& { return *grid.rows[base + grid.stride[1] * k]; };
    std::size_t first = span.lower, last = span.upper;
    if (first > 0 && has_width(row(first - 1)))
        --first;
    if (last + 1 < charges.size() && has_width(row(last + 1)))
        ++last;
    ColumnAnswer answer;
    std::vector<double> x, y;
    for (std::size_t k = first; k <= last; ++k) {
        x.push_back(std::log(charges[k]));
        y.push_back(row(k).pw_ps);
        answer.past_rating = answer.past_rating || row(k).past_rating;
    }
    double at = std::clamp(std::log(q_fc), x[span.lower - first], x[span.upper - first]);
    answer.pw_ps = monotone_cubic(x, y, span.lower - first, at);
    return answer;
}

ColumnAnswer column_answer(const StateGrid& grid, std::size_t base, double q_fc, double column_qcrit_fc)
{
    ColumnAnswer answer;
    const auto& charges = grid.axes[1];
    Span span;
    if (!locate(charges, q_fc, true, span)) {
        answer.why = "its charge there, " + format_number(q_fc) + " fC, is outside the grid (" +
                     range_text(charges, "fC") + ")";
        return answer;
    }
    const Row& low = *grid.rows[base + grid.stride[1] * span.lower];
    const Row& high = *grid.rows[base + grid.stride[1] * span.upper];
    auto midpoint = [](const Row& row) { return (row.t1_ps + row.t2_ps) / 2; };
    std::string at = " at " + format_number(low.load_ff) + " fF, tau " + format_number(low.tau_alpha_ps) + "/" +
                     format_number(low.tau_beta_ps) + " ps";
    if (span.t == 0 || span.t == 1) {
        const Row& row = span.t == 0 ? low : high;
        if (!has_width(row)) {
            answer.why = "its charge there, " + format_number(q_fc) + " fC, holds no width" + at;
            return answer;
        }
        answer.pw_ps = row.pw_ps;
        answer.t1_ps = row.t1_ps;
        answer.t2_ps = row.t2_ps;
        answer.past_rating = row.past_rating;
        return answer;
    }
    answer.past_rating = low.past_rating || high.past_rating;
    if (!has_width(high) || !(has_width(low) || (low.kase == "threshold" && high.kase == "case3"))) {
        answer.why = "its charge there, " + format_number(q_fc) + " fC, lies beside a row without a width" + at;
        return answer;
    }
    double q_low = charges[span.lower], q_high = charges[span.upper];
    if (low.kase == "threshold") {
        if (!(q_fc > column_qcrit_fc)) {
            answer.why = "its charge there, " + format_number(q_fc) + " fC, is not above Qcrit" + at;
            return answer;
        }
        answer.pw_ps = high.pw_ps * std::sqrt((q_fc - column_qcrit_fc) / (q_high - column_qcrit_fc));
        answer.t1_ps = midpoint(high) - answer.pw_ps / 2;
        answer.t2_ps = midpoint(high) + answer.pw_ps / 2;
        return answer;
    }
    double t = span.t;
    if (low.kase == "case3" && high.kase == "case3") {
        double linear = (q_fc - q_low) / (q_high - q_low);
        answer.pw_ps = std::sqrt((1 - linear) * low.pw_ps * low.pw_ps + linear * high.pw_ps * high.pw_ps);
    } else {
        ColumnAnswer cubic = cubic_width(grid, base, span, q_fc);
        answer.pw_ps = cubic.pw_ps;
        answer.past_rating = cubic.past_rating;
    }
    double middle = (1 - t) * midpoint(low) + t * midpoint(high);
    answer.t1_ps = middle - answer.pw_ps / 2;
    answer.t2_ps = middle + answer.pw_ps / 2;
    return answer;
}

// The least interpolated Qcrit over the served states. Left NaN where a state's
// rows can't give one at the point.
void gate_qcrit(const std::map<std::string, StateEntry>& served, const std::set<std::string>& missing,
                double load_ff, double tau_alpha_ps, double tau_beta_ps, Lookup& result)
{
    std::vector<model::StateQcrit> found;
    for (const auto& [state, entry] : served) {
        const StateGrid& grid = entry.grid;
        std::array<Span, 4> spans;
        if (!entry.fault.empty() || !locate(grid.axes[0], load_ff, false, spans[0]) ||
            !locate(grid.axes[2], tau_alpha_ps, false, spans[2]) ||
            !locate(grid.axes[3], tau_beta_ps, false, spans[3]))
            return;
        double qcrit = grid_qcrit(grid, spans);
        if (!(qcrit > 0))
            return;
        found.push_back({state, qcrit});
    }
    std::vector<std::string> all_states;
    for (const auto& entry : served)
        all_states.push_back(entry.first);
    all_states.insert(all_states.end(), missing.begin(), missing.end());
    model::GateQcrit gate = model::gate_minimum(found, all_states);
    result.served_min_qcrit_fc = gate.qcrit_fc;
    result.served_min_state = gate.state;
    result.gate_missing = gate.missing;
    if (gate.missing.empty()) {
        result.gate_qcrit_fc = gate.qcrit_fc;
        result.gate_state = gate.state;
    }
}

}  // namespace

struct TableIndex::Data {
    const Table* table = nullptr;
    std::map<std::string, StateEntry> served;
    std::set<std::string> missing;
};

TableIndex::TableIndex(const Table& table) : data_(std::make_unique<Data>())
{
    data_->table = &table;
    std::map<std::string, std::vector<const Row*>> rows;
    for (const auto& row : table.rows)
        rows[row.state].push_back(&row);
    for (const auto& [state, state_rows] : rows) {
        StateEntry& entry = data_->served[state];
        entry.first = state_rows.front();
        entry.fault = state_grid(state, state_rows, entry.grid);
    }
    for (const auto& row : table.rows)
        for (const auto& name : row.gate_missing)
            if (!rows.count(name))
                data_->missing.insert(name);
}

TableIndex::TableIndex(TableIndex&&) noexcept = default;
TableIndex& TableIndex::operator=(TableIndex&&) noexcept = default;
TableIndex::~TableIndex() = default;

const Table& TableIndex::table() const
{
    return *data_->table;
}

const Row* TableIndex::first_row(const std::string& state) const
{
    auto entry = data_->served.find(state);
    return entry == data_->served.end() ? nullptr : entry->second.first;
}

Lookup lookup(const Table& table, const std::string& state, double load_ff, double q_fc,
              double tau_alpha_ps, double tau_beta_ps)
{
    return lookup(TableIndex(table), state, load_ff, q_fc, tau_alpha_ps, tau_beta_ps);
}

Lookup lookup(const TableIndex& index, const std::string& state, double load_ff, double q_fc,
              double tau_alpha_ps, double tau_beta_ps)
{
    // Only a point that estimate answers gets the hint
    auto refuse_point = [&](const std::string& why) {
        Lookup refusal;
        refusal.reason = why;
        return refusal;
    };
    auto refuse = [&](const std::string& why) { return refuse_point(why + estimate_hint); };

    const TableIndex::Data& data = *index.data_;
    const Table& table = *data.table;
    const std::array<double, 4> point = {load_ff, q_fc, tau_alpha_ps, tau_beta_ps};
    const std::array<const char*, 4> names = {"load", "charge", "tau_alpha", "tau_beta"};
    const std::array<const char*, 4> units = {"fF", "fC", "ps", "ps"};
    auto entry = data.served.find(state);
    if (entry == data.served.end() && !data.missing.count(state)) {
        std::set<std::string> states(data.missing);
        for (const auto& served : data.served)
            states.insert(served.first);
        std::string names_text;
        for (const auto& name : states)
            names_text += (names_text.empty() ? "" : ", ") + name;
        return refuse_point(table.header.cell + " has no input state '" + state + "' (its states are " +
                            names_text + ")");
    }
    std::string fault = model::point_fault(load_ff, {q_fc, tau_alpha_ps, tau_beta_ps});
    if (!fault.empty())
        return refuse_point(fault);
    if (entry == data.served.end())
        return refuse_point(state + " is left out of the table of " + table.header.cell +
                            ", and `zoset estimate` answers it unproved");
    if (!entry->second.fault.empty())
        return refuse(entry->second.fault);
    const StateGrid& grid = entry->second.grid;
    const auto& axes = grid.axes;
    const auto& stride = grid.stride;

    // Position on each axis
    std::array<Span, 4> spans;
    std::array<bool, 4> inside;
    for (int axis = 0; axis < 4; ++axis)
        inside[axis] = locate(axes[axis], point[axis], axis == 1, spans[axis]);
    auto outside = [&](int axis) {
        return std::string(names[axis]) + " " + format_number(point[axis]) + " " + units[axis] +
               " is outside the grid (" + range_text(axes[axis], units[axis]) +
               "), which is never extrapolated";
    };
    for (int axis : {0, 2, 3})
        if (!inside[axis])
            return refuse(outside(axis));

    // The state's and the gate's Qcrit, given even where the width is refused
    Lookup result;
    result.qcrit_fc = grid_qcrit(grid, spans);
    gate_qcrit(data.served, data.missing, load_ff, tau_alpha_ps, tau_beta_ps, result);
    if (result.qcrit_fc > 0)
        result.band = model::in_band_charges(q_fc, result.qcrit_fc, table.header.delta, table.header.drive);
    auto refuse_width = [&](const std::string& why) {
        Lookup refusal = result;
        refusal.reason = why + estimate_hint;
        return refusal;
    };
    if (!inside[1])
        return refuse_width(outside(1));

    // Charge position linear in Q, for the squared width
    double charge_t = spans[1].t;
    if (charge_t > 0 && charge_t < 1) {
        double low = axes[1][spans[1].lower], high = axes[1][spans[1].upper];
        charge_t = (q_fc - low) / (high - low);
    }

    // Corners of nonzero weight, so a point on a node or face uses only that node or face
    struct Corner {
        const Row* row;
        double weight, square_weight;
    };
    std::vector<Corner> corners;
    for (int mask = 0; mask < 16; ++mask) {
        double weight = 1, square_weight = 1;
        std::size_t index = 0;
        for (int axis = 0; axis < 4; ++axis) {
            bool upper = mask & (1 << axis);
            double t = axis == 1 ? charge_t : spans[axis].t;
            weight *= upper ? spans[axis].t : 1 - spans[axis].t;
            square_weight *= upper ? t : 1 - t;
            index += stride[axis] * (upper ? spans[axis].upper : spans[axis].lower);
        }
        if (weight != 0)
            corners.push_back({grid.rows[index], weight, square_weight});
    }
    if (std::all_of(corners.begin(), corners.end(), [](const Corner& corner) {
            return corner.row->kase == "case1" || corner.row->kase == "case2";
        }))
        result.band = false;
    bool past_rating = std::any_of(corners.begin(), corners.end(),
                                   [](const Corner& corner) { return corner.row->past_rating; });

    // Every corner on one side of the threshold band
    for (const auto& corner : corners) {
        const Row& row = *corner.row;
        std::string at = " at " + format_number(row.load_ff) + " fF, " + format_number(row.q_fc) +
                         " fC, tau " + format_number(row.tau_alpha_ps) + "/" +
                         format_number(row.tau_beta_ps) + " ps";
        if (row.kase == "refused")
            return refuse_width("the grid cell holds a refused point" + at +
                                " (peak outside the stack table)");
        if (row.kase == "threshold")
            return refuse_width("the grid cell reaches into the threshold band" + at +
                                " (Qcrit " + format_number(row.qcrit_fc) + " fC)");
        if (row.glitch != corners.front().row->glitch)
            return refuse_width("the grid cell spans Qcrit (glitch at some corners, none at others)");
    }

    // A cell with a corner in Case 1 or 2 may hold the knee where the clamp takes over, which
    // moves with Qcrit across the load and taus, and a cell that also holds Case 3 the change
    // from grazing vdd/2 to the clamp. So each (load, tau_alpha, tau_beta) corner is read along
    // its own charge column at the point's ratio of charge to Qcrit, and those widths are
    // interpolated in load and the taus. A cell whose corners are all in one case, where that
    // ratio takes a column off its rows with a width, reads every column at the point's charge.
    bool clamped = std::any_of(corners.begin(), corners.end(), [](const Corner& corner) {
        return corner.row->kase == "case1" || corner.row->kase == "case2";
    });
    if (clamped) {
        bool one_case = std::all_of(corners.begin(), corners.end(), [&](const Corner& corner) {
            return corner.row->kase == corners.front().row->kase;
        });
        auto read_columns = [&](bool aligned, std::string& why) {
            double width = 0, first = 0, second = 0;
            bool past = false;
            for (const Column& column : columns_of(grid, spans)) {
                double qcrit = column_qcrit(grid, column.base);
                double charge = aligned && qcrit != result.qcrit_fc ? q_fc * (qcrit / result.qcrit_fc) : q_fc;
                ColumnAnswer answer = column_answer(grid, column.base, charge, qcrit);
                if (!answer.why.empty()) {
                    why = answer.why;
                    return false;
                }
                width += column.weight * answer.pw_ps;
                first += column.weight * answer.t1_ps;
                second += column.weight * answer.t2_ps;
                past = past || answer.past_rating;
            }
            result.ok = result.glitch = true;
            result.past_rating = past;
            result.pw_ps = width;
            result.t1_ps = first;
            result.t2_ps = second;
            return true;
        };
        std::string why;
        bool qcrit = result.qcrit_fc > 0;
        if (qcrit && read_columns(true, why))
            return result;
        if (!one_case)
            return refuse_width("the grid cell's corners lie in more than one case, and " +
                                (qcrit ? "at the point's ratio of charge to Qcrit " + why
                                       : std::string("there is no Qcrit at the point")));
        if (read_columns(false, why))
            return result;
        return refuse_width("the grid cell's columns at the point's charge give no width: " + why);
    }

    // Without a glitch there are no crossings and the width is zero
    result.ok = true;
    result.glitch = corners.front().row->glitch;
    result.past_rating = past_rating;
    result.pw_ps = 0;
    if (!result.glitch)
        return result;
    result.t1_ps = result.t2_ps = 0;
    for (const auto& corner : corners) {
        result.pw_ps += corner.weight * corner.row->pw_ps;
        result.t1_ps += corner.weight * corner.row->t1_ps;
        result.t2_ps += corner.weight * corner.row->t2_ps;
    }

    // Square-root law of Case 3
    if (std::all_of(corners.begin(), corners.end(),
                    [](const Corner& corner) { return corner.row->kase == "case3"; })) {
        // The squared width is interpolated over every axis, not only the charge, because a
        // step in load or tau at a fixed charge also moves the point toward or away from Qcrit.
        // The crossings keep their midpoint and move apart to the new width, since near the
        // band both move as the square root about the peak.
        double squared = 0;
        for (const auto& corner : corners)
            squared += corner.square_weight * corner.row->pw_ps * corner.row->pw_ps;
        double width = std::sqrt(squared);
        double shift = (result.pw_ps - width) / 2;
        result.t1_ps += shift;
        result.t2_ps -= shift;
        result.pw_ps = width;
    }
    return result;
}

std::string table_command(const Header& header)
{
    if (header.generator.rfind("zoset table ", 0) == 0)
        return header.generator;
    return "zoset table --corner " + header.corner + " --temp " + format_number(header.temp_c) + "C --cells " +
           header.cell;
}

Table read_current_csv(const std::filesystem::path& path, const std::filesystem::path& root)
{
    Table table = read_csv(path);
    characterise::check_netlist(path, table.header.netlist_sha256,
                                characterise::netlist_path(root, table.header.cell), table_command(table.header));
    return table;
}

Table read_current_csv(const std::filesystem::path& path, const cells::CellKind& kind)
{
    Table table = read_csv(path);
    if (table.header.cell != kind.cell)
        throw TableError(path.string() + " is the table of " + table.header.cell + ", not of " + kind.cell);
    if (table.header.drive != kind.drive)
        throw TableError(path.string() + " is a table of drive " + std::to_string(table.header.drive) +
                         " where the description of " + kind.cell + " gives " + std::to_string(kind.drive) + "; run " +
                         table_command(table.header));
    characterise::check_netlist(path, table.header.netlist_sha256, kind.netlist, table_command(table.header));
    return table;
}

}  // namespace zoset::table
