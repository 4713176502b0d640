#include "cli/answers.hpp"

#include "common/files.hpp"

#include "characterise/characterise.hpp"
#include "common/project.hpp"
#include "common/units.hpp"
#include "model/estimator.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::cli {

namespace {

const char* const estimate_columns =
    "cell,state,output_level,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,mode,case,glitch,peak_V,t1_ps,t2_ps,pw_ps,"
    "qcrit_fC,band,gate_qcrit_fC,gate_state,served_min_qcrit_fC,served_min_state,gate_missing,gate_unproved,"
    "peak_unconverged,past_rating,extrapolated,unproved,refused";
const char* const lookup_columns =
    "cell,state,output_level,load_fF,q_fC,tau_alpha_ps,tau_beta_ps,glitch,t1_ps,t2_ps,pw_ps,qcrit_fC,band,"
    "gate_qcrit_fC,gate_state,served_min_qcrit_fC,served_min_state,gate_missing,past_rating,extrapolated,refused";

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

// A missing figure is an empty field
std::string field(double value)
{
    return std::isnan(value) ? "" : format("%.6g", value);
}

std::string flag(int value)
{
    return value < 0 ? "" : std::to_string(value);
}

std::string join(const std::vector<std::string>& names)
{
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : " ") + name;
    return text;
}

std::string crossing(const char* name, double value)
{
    return std::string(name) + (std::isnan(value) ? " none" : format(" %.3f ps", value));
}

// e.g. "gate qcrit none (missing: A)" and "served min qcrit 44.170 fC (!A)"
std::string gate_lines(const Answer& answer, Command command, const std::string& mark)
{
    std::string line;
    if (!answer.gate_missing.empty())
        line = "gate qcrit none (missing: " + join(answer.gate_missing) + ")";
    else if (std::isnan(answer.gate_qcrit_fc))
        line = command == Command::Lookup ? "gate qcrit none (a state's rows give no Qcrit at this point)"
                                          : "gate qcrit none";
    else
        line = "gate qcrit " + format("%.3f", answer.gate_qcrit_fc) + " fC (" + answer.gate_state + ")";
    if (!answer.gate_unproved.empty())
        line += " unproved (left out: " + join(answer.gate_unproved) + ")";
    line += mark + "\n";
    if (!answer.gate_missing.empty() || !answer.gate_unproved.empty())
        line += std::isnan(answer.served_min_qcrit_fc)
                    ? "served min qcrit none" + mark + "\n"
                    : "served min qcrit " + format("%.3f", answer.served_min_qcrit_fc) + " fC (" +
                          answer.served_min_state + ")" + mark + "\n";
    return line;
}

// The cell's states in Liberty's spelling, e.g. "!A, A"
std::string state_names(const model::CellData& data)
{
    std::string text;
    for (const auto& state : data.states)
        text += (text.empty() ? "" : ", ") + state.state;
    return text;
}

// Stack fit and estimate times of one point, as the table makes them: one fit per state
std::string timing(const model::CellData& data, const Point& point, model::Mode mode, int repeat)
{
    const model::StateData* state = nullptr;
    for (const auto& candidate : data.states)
        if (candidate.state == point.state)
            state = &candidate;
    auto node = model::make_node(*state, data.vdd, point.load_ff);
    model::Strike strike{point.q_fc, point.tau_alpha_ps, point.tau_beta_ps};
    using clock = std::chrono::steady_clock;
    auto micro = [](clock::duration span) { return std::chrono::duration<double, std::micro>(span).count(); };
    auto started = clock::now();
    model::StackFit fit{};
    for (int i = 0; i < repeat; ++i)
        fit = model::fit_stack(node);
    double fit_us = micro(clock::now() - started) / repeat;
    started = clock::now();
    double sink = 0;
    for (int i = 0; i < repeat; ++i)
        sink += model::estimate(node, fit, strike, mode).pw_ps;
    double each_us = micro(clock::now() - started) / repeat;
    char line[160];
    std::snprintf(line, sizeof line, "timing: %d estimates, %.2f us each after a stack fit of %.2f us (checksum %.6g)\n",
                  repeat, each_us, fit_us, sink / repeat);
    return line;
}

}  // namespace

double node_voltage(double u, int output_level, double vdd)
{
    return output_level == 1 ? vdd - u : u;
}

Answer estimate_point(const model::CellData& data, const Point& point, model::Mode mode, double delta,
                      const LeftOut& left_out)
{
    Answer answer;
    answer.point = point;
    answer.mode = model::to_string(mode);
    answer.extrapolated = data.extrapolated;
    const model::StateData* found = nullptr;
    for (const auto& candidate : data.states)
        if (candidate.state == point.state)
            found = &candidate;
    if (!found) {
        answer.refused = data.cell + " has no input state '" + point.state + "' (its states are " +
                         state_names(data) + ")";
        return answer;
    }
    answer.refused = point_fault(point);
    if (!answer.refused.empty())
        return answer;
    answer.output_level = found->output_level;
    auto unproved = [&](const std::string& state) {
        return left_out.modes.cell_left_out || left_out.modes.left_out.count(state) > 0;
    };
    model::Strike strike{point.q_fc, point.tau_alpha_ps, point.tau_beta_ps};

    model::Estimate result;
    try {
        result = model::estimate(model::make_node(*found, data.vdd, point.load_ff), strike, mode);
    } catch (const std::exception& error) {
        answer.refused = error.what();
    }

    // Qcrit of every state at this load and pulse shape
    std::vector<model::StateQcrit> found_qcrits;
    std::vector<std::string> all_states;
    for (const auto& candidate : data.states) {
        all_states.push_back(candidate.state);
        try {
            double qcrit = model::qcrit(model::make_node(candidate, data.vdd, point.load_ff), strike.tau_alpha_ps,
                                        strike.tau_beta_ps, mode);
            found_qcrits.push_back({candidate.state, qcrit});
            if (&candidate == found)
                answer.qcrit_fc = qcrit;
        } catch (const std::exception& error) {
            if (answer.refused.empty())
                answer.refused = "Qcrit of state " + candidate.state + ": " + error.what();
        }
    }
    if (!found_qcrits.empty()) {
        auto gate = model::gate_minimum(found_qcrits, all_states);
        answer.gate_missing = gate.missing;
        if (gate.missing.empty()) {
            answer.gate_qcrit_fc = gate.qcrit_fc;
            answer.gate_state = gate.state;
        }
    }
    for (const auto& entry : found_qcrits) {
        if (unproved(entry.state))
            continue;
        if (std::isnan(answer.served_min_qcrit_fc) || entry.qcrit_fc < answer.served_min_qcrit_fc) {
            answer.served_min_qcrit_fc = entry.qcrit_fc;
            answer.served_min_state = entry.state;
        }
    }
    for (const auto& name : all_states)
        if (unproved(name))
            answer.gate_unproved.push_back(name);
    if (!answer.refused.empty())
        return answer;
    answer.unproved = table::left_out_note(left_out.modes, left_out.list, data.cell, point.state);

    answer.kase = model::to_string(result.kase);
    answer.glitch = result.glitch;
    answer.peak_v = node_voltage(result.vgm, found->output_level, data.vdd);
    answer.pw_ps = result.glitch ? result.pw_ps : 0;
    if (result.glitch) {
        answer.t1_ps = result.t1_ps;
        answer.t2_ps = result.t2_ps;
    }
    answer.band = model::in_threshold_band(point.q_fc, answer.qcrit_fc, delta, data.drive, result.kase) ? 1 : 0;
    answer.past_rating = model::past_rating(result.vgm, data.vdd, found->output_level) ? 1 : 0;
    if (mode == model::Mode::Paper) {
        answer.peak_unconverged = result.peak_unconverged ? 1 : 0;
        answer.peak_reason = result.peak_reason;
    }
    return answer;
}

Answer lookup_point(const table::TableIndex& index, const Point& point)
{
    const table::Table& table = index.table();
    Answer answer;
    answer.point = point;
    answer.extrapolated = table.header.extrapolated;
    if (answer.point.cell.empty())
        answer.point.cell = table.header.cell;
    if (answer.point.cell != table.header.cell) {
        answer.refused = "the table is of " + table.header.cell + ", not of " + point.cell;
        return answer;
    }
    if (const table::Row* row = index.first_row(point.state))
        answer.output_level = row->output_level;

    auto result = table::lookup(index, point.state, point.load_ff, point.q_fc, point.tau_alpha_ps, point.tau_beta_ps);
    answer.qcrit_fc = result.qcrit_fc;
    if (!std::isnan(result.qcrit_fc))
        answer.band = result.band ? 1 : 0;
    answer.gate_qcrit_fc = result.gate_qcrit_fc;
    answer.gate_state = result.gate_state;
    answer.served_min_qcrit_fc = result.served_min_qcrit_fc;
    answer.served_min_state = result.served_min_state;
    answer.gate_missing = result.gate_missing;
    if (!result.ok) {
        answer.refused = result.reason;
        return answer;
    }
    answer.glitch = result.glitch;
    answer.past_rating = result.past_rating ? 1 : 0;
    answer.pw_ps = result.glitch ? result.pw_ps : 0;
    if (result.glitch) {
        answer.t1_ps = result.t1_ps;
        answer.t2_ps = result.t2_ps;
    }
    return answer;
}

void write_text(std::ostream& out, Command command, const Answer& answer)
{
    const std::string mark = answer.extrapolated ? " extrapolated" : "";
    const Point& point = answer.point;
    bool estimate = command == Command::Estimate;
    if (estimate) {
        char line[512];
        std::snprintf(line, sizeof line, "cell %s state %s output %s load %.4g fF q %.4g fC tau %.4g/%.4g ps mode %s",
                      point.cell.c_str(), point.state.c_str(),
                      answer.output_level < 0 ? "none" : std::to_string(answer.output_level).c_str(), point.load_ff,
                      point.q_fc, point.tau_alpha_ps, point.tau_beta_ps, answer.mode.c_str());
        out << line << mark << "\n";
    }

    std::string band = answer.band < 0 ? "" : " band " + std::to_string(answer.band);
    if (!answer.refused.empty()) {
        out << (estimate ? "estimate" : "lookup") << ": refused: " << answer.refused << mark << "\n";
        if (!std::isnan(answer.qcrit_fc))
            out << "qcrit " << format("%.3f", answer.qcrit_fc) << " fC" << band << mark << "\n"
                << gate_lines(answer, command, mark);
        return;
    }

    if (estimate)
        out << "case " << answer.kase << " glitch " << (answer.glitch ? 1 : 0) << " peak "
            << format("%.4f", answer.peak_v) << " V ";
    else
        out << "glitch " << (answer.glitch ? 1 : 0) << " ";
    out << crossing("t1", answer.t1_ps) << " " << crossing("t2", answer.t2_ps) << " pw "
        << format("%.3f", answer.pw_ps) << " ps qcrit " << format("%.3f", answer.qcrit_fc) << " fC" << band << mark
        << "\n";
    out << gate_lines(answer, command, mark);
    if (answer.past_rating >= 0)
        out << "past rating " << answer.past_rating << mark << "\n";
    if (answer.peak_unconverged == 1)
        out << "peak unconverged 1 (" << answer.peak_reason << ")" << mark << "\n";
    else if (answer.peak_unconverged == 0)
        out << "peak unconverged 0" << mark << "\n";
    if (!answer.unproved.empty())
        out << "unproved: " << answer.unproved << mark << "\n";
}

void write_csv(std::ostream& out, Command command, const std::vector<Answer>& answers)
{
    bool estimate = command == Command::Estimate;
    out << (estimate ? estimate_columns : lookup_columns) << "\n";
    for (const auto& answer : answers) {
        const Point& point = answer.point;
        bool refused = !answer.refused.empty();
        out << quote_csv(point.cell) << ',' << quote_csv(point.state) << ',' << flag(answer.output_level) << ','
            << field(point.load_ff) << ',' << field(point.q_fc) << ',' << field(point.tau_alpha_ps) << ','
            << field(point.tau_beta_ps) << ',';
        if (estimate)
            out << answer.mode << ',' << answer.kase << ',';
        out << (refused ? "" : answer.glitch ? "1" : "0") << ',';
        if (estimate)
            out << field(answer.peak_v) << ',';
        out << field(answer.t1_ps) << ',' << field(answer.t2_ps) << ',' << field(answer.pw_ps) << ','
            << field(answer.qcrit_fc) << ',' << flag(answer.band) << ',' << field(answer.gate_qcrit_fc) << ','
            << quote_csv(answer.gate_state) << ',' << field(answer.served_min_qcrit_fc) << ','
            << quote_csv(answer.served_min_state) << ',' << quote_csv(join(answer.gate_missing)) << ',';
        if (estimate)
            out << quote_csv(join(answer.gate_unproved)) << ',' << flag(answer.peak_unconverged) << ',';
        out << flag(answer.past_rating) << ',';
        out << (answer.extrapolated ? "extrapolated" : "") << ',';
        if (estimate)
            out << quote_csv(answer.unproved) << ',';
        out << quote_csv(answer.refused) << "\n";
    }
}

int answer(const Request& request, std::ostream& out, std::ostream& log)
{
    bool estimate = request.command == Command::Estimate;
    if (request.format != "text" && request.format != "csv")
        throw std::runtime_error("unknown format '" + request.format + "' (text or csv)");

    // The points, from the file or from the point options
    std::vector<Point> points;
    bool csv = request.format == "csv";
    std::vector<std::pair<const char*, const std::string*>> options = {
        {"--state", &request.state}, {"--load", &request.load},         {"--q", &request.q},
        {"--tau-alpha", &request.tau_alpha}, {"--tau-beta", &request.tau_beta}};
    if (estimate)
        options.insert(options.begin(), {"--cell", &request.cell});
    if (!request.points.empty()) {
        for (const auto& [name, value] : options)
            if (!value->empty())
                throw std::runtime_error(std::string(name) + " and --points exclude each other");
        if (request.format_given && !csv)
            throw std::runtime_error("--points writes csv, so it takes no --format text");
        if (request.repeat > 0)
            throw std::runtime_error("--repeat times one point and takes no --points");
        points = read_points(request.points, estimate);
        csv = true;
    } else {
        std::string missing;
        for (const auto& [name, value] : options)
            if (value->empty())
                missing += std::string(missing.empty() ? "" : ", ") + name;
        if (!missing.empty())
            throw std::runtime_error("a point needs --points or every one of its options (missing " + missing + ")");
        Point point;
        point.cell = request.cell;
        point.state = request.state;
        point.load_ff = parse_quantity(request.load, Dimension::Capacitance);
        point.q_fc = parse_quantity(request.q, Dimension::Charge);
        point.tau_alpha_ps = parse_quantity(request.tau_alpha, Dimension::Time);
        point.tau_beta_ps = parse_quantity(request.tau_beta, Dimension::Time);
        points.push_back(point);
    }

    std::vector<Answer> answers;
    std::string timed;
    if (estimate) {
        Corner corner = corner_of(request.corner);
        double temp = parse_quantity(request.temp, Dimension::Temperature);
        model::Mode mode = model::mode_from_string(request.mode);
        double delta = qcrit_delta(request.config);
        if (request.modes.empty())
            throw std::runtime_error("estimate needs the list of served states (--modes)");
        std::map<std::string, model::CellData> cells;
        std::map<std::string, LeftOut> left_out;
        for (const auto& point : points)
            if (!cells.count(point.cell)) {
                cells[point.cell] =
                    characterise::read_current_cell_data(request.char_dir, request.root, corner.name, temp, point.cell);
                left_out[point.cell] = {request.modes, table::read_cell_modes(request.modes, corner.name, point.cell)};
            }
        for (const auto& point : points)
            answers.push_back(estimate_point(cells.at(point.cell), point, mode, delta, left_out.at(point.cell)));
        if (request.repeat > 0) {
            if (!answers.front().refused.empty())
                throw std::runtime_error("--repeat times an answered point, and this one is refused: " +
                                         answers.front().refused);
            timed = timing(cells.at(points.front().cell), points.front(), mode, request.repeat);
        }
    } else {
        table::Table table = table::read_current_csv(request.table, request.root);
        const table::TableIndex index(table);
        for (const auto& point : points)
            answers.push_back(lookup_point(index, point));
    }

    std::ostringstream text;
    if (csv) {
        write_csv(text, request.command, answers);
        log << timed;
    } else {
        text << timed;
        for (const auto& answer : answers)
            write_text(text, request.command, answer);
    }
    if (request.out.empty())
        out << text.str();
    else
        write_file_atomic(request.out, text.str());

    for (const auto& answer : answers)
        if (!answer.refused.empty())
            return 3;
    for (const auto& answer : answers)
        if (!answer.unproved.empty())
            return 4;
    return 0;
}

}  // namespace zoset::cli
