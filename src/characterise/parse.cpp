#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <set>

namespace zoset::characterise {

namespace {

const spice::Record& only(const std::vector<spice::Record>& records, const std::string& kind)
{
    const spice::Record* found = nullptr;
    for (const auto& record : records) {
        if (record.text("kind") != kind)
            continue;
        if (found)
            throw CharacteriseError("the session printed two '" + kind + "' lines");
        found = &record;
    }
    if (!found)
        throw CharacteriseError("the session printed no '" + kind + "' line");
    return *found;
}

int whole(const spice::Record& record, const std::string& key)
{
    double value = record.number(key);
    if (value != std::floor(value) || value < 0 || value > 1e6)
        throw CharacteriseError("field '" + key + "' is not a count: " + record.text(key));
    return static_cast<int>(value);
}

bool near(double a, double b, double tolerance) { return std::fabs(a - b) <= tolerance; }

// Where the opposing channel current first reaches the knee current past the rail
double opposing_knee(const std::vector<double>& v, const std::vector<double>& channel, double rail, int direction,
                     double threshold)
{
    std::vector<std::size_t> order;
    for (std::size_t k = 0; k < v.size(); ++k)
        if (direction * (v[k] - rail) >= -1e-9)
            order.push_back(k);
    if (direction < 0)
        std::reverse(order.begin(), order.end());
    for (std::size_t n = 1; n < order.size(); ++n) {
        double before = direction * channel[order[n - 1]];
        double after = direction * channel[order[n]];
        if (after < threshold)
            continue;
        double u0 = direction * (v[order[n - 1]] - rail);
        double u1 = direction * (v[order[n]] - rail);
        if (before > 0)
            return u0 + (u1 - u0) * std::log(threshold / before) / std::log(after / before);
        return u0 + (u1 - u0) * (threshold - before) / (after - before);
    }
    throw CharacteriseError("the opposing channel never reaches the knee current inside the table");
}

// Where the node is |VT| of the opposing device past the rail
double turn_on(const std::vector<double>& v, const std::vector<double>& vth, double rail, int direction)
{
    std::vector<std::size_t> order;
    for (std::size_t k = 0; k < v.size(); ++k)
        if (direction * (v[k] - rail) >= -1e-9)
            order.push_back(k);
    if (direction < 0)
        std::reverse(order.begin(), order.end());
    for (std::size_t n = 1; n < order.size(); ++n) {
        double u0 = direction * (v[order[n - 1]] - rail);
        double u1 = direction * (v[order[n]] - rail);
        double g0 = u0 - vth[order[n - 1]];
        double g1 = u1 - vth[order[n]];
        if (g0 < 0 && g1 >= 0)
            return u0 + (u1 - u0) * (-g0) / (g1 - g0);
    }
    throw CharacteriseError("the node never passes |VT| of the opposing device inside the table");
}

}  // namespace

CellResult parse_cell(const std::vector<spice::Record>& records, const std::string& cell, const std::string& process)
{
    try {
        const spice::Record& units = only(records, "units");
        if (units.text("voltage") != "V" || units.text("current") != "mA" || units.text("capacitance") != "fF" ||
            units.text("temperature") != "C")
            throw CharacteriseError("the session's units are not V, mA, fF and C");
        const spice::Record& session = only(records, "session");
        double vdd = session.number("vdd");
        int points = whole(session, "points");
        int ramp_points = whole(session, "ramp_points");
        if (points != detail::sweep_points(vdd) || ramp_points != detail::ramp_steps(vdd) + 1)
            throw CharacteriseError("the session's point counts do not match its vdd");
        if (!near(session.number("sweep_start"), detail::sweep_start, 1e-6))
            throw CharacteriseError("the session's sweep starts at " + session.text("sweep_start") + " V, expected " +
                                    detail::number(detail::sweep_start) + " V");

        const spice::Record* announced = nullptr;
        for (const auto& record : records)
            if (record.text("kind") == "cell" && record.text("cell") == cell) {
                if (announced)
                    throw CharacteriseError("the cell is announced twice");
                announced = &record;
            }
        if (!announced)
            throw CharacteriseError("the session does not announce the cell");

        const CellKind& kind = cell_kind(cell);
        std::size_t state_count = kind.states.size();
        if (whole(*announced, "states") != static_cast<int>(state_count) ||
            whole(*announced, "swings") != static_cast<int>(kind.swings.size()))
            throw CharacteriseError("the session's state or swing count differs from the kind's");

        CellResult result;
        model::CellData& data = result.data;
        data.cell = cell;
        data.corner = session.text("corner");
        data.process = process;
        data.vdd = vdd;
        data.temp_c = session.number("temp");
        data.extrapolated = temperature_extrapolated(data.temp_c);
        data.netlist_sha256 = announced->text("netlist_sha256");

        // Lines of this cell, grouped by kind and state
        std::map<int, std::vector<const spice::Record*>> tables, rails, ramps;
        std::map<int, std::vector<const spice::Record*>> swings;
        for (const auto& record : records) {
            const std::string& what = record.text("kind");
            if (what == "units" || what == "session" || what == "cell")
                continue;
            if (!record.has("cell"))
                throw CharacteriseError("a '" + what + "' line names no cell");
            if (record.text("cell") != cell)
                continue;
            if (what == "cg") {
                int swing = whole(record, "swing");
                if (swing < 1 || swing > static_cast<int>(kind.swings.size()))
                    throw CharacteriseError("cg line for swing " + record.text("swing") + ", which does not exist");
                swings[swing].push_back(&record);
                continue;
            }
            int state = whole(record, "state");
            if (state < 1 || state > static_cast<int>(state_count))
                throw CharacteriseError("line for state " + record.text("state") + ", which does not exist");
            if (what == "iv")
                tables[state].push_back(&record);
            else if (what == "rail")
                rails[state].push_back(&record);
            else if (what == "cd")
                ramps[state].push_back(&record);
            else
                throw CharacteriseError("unknown line kind '" + what + "'");
        }

        for (std::size_t s = 1; s <= state_count; ++s) {
            const KindState& kind_state = kind.states[s - 1];
            model::StateData state;
            state.state = state_name(kind, kind_state);
            state.output_level = kind_state.output_level;
            std::string label = "state " + state.state + ": ";

            // Stack tables
            const auto& table = tables[static_cast<int>(s)];
            if (table.size() != static_cast<std::size_t>(points))
                throw CharacteriseError(label + std::to_string(table.size()) + " table lines, expected " +
                                        std::to_string(points));
            std::vector<double> vth, channel_down, channel_up;
            for (std::size_t k = 0; k < table.size(); ++k) {
                const spice::Record& line = *table[k];
                double v = line.number("v");
                double expected = detail::sweep_voltage(static_cast<int>(k));
                if (!near(v, expected, 1e-6))
                    throw CharacteriseError(label + "table point " + std::to_string(k) + " is at " + line.text("v") +
                                            " V, expected " + detail::number(expected) + " V");
                state.v.push_back(expected);
                state.i_pulldown.push_back(line.number("ivgnd") + line.number("ivnb"));
                state.i_pullup.push_back(line.number("ivpb") + line.number("ivpwr"));
                channel_down.push_back(line.number("ivgnd"));
                channel_up.push_back(line.number("ivpwr"));
                vth.push_back(line.number("vth_opposing"));
            }

            // Operating points at the rails
            const auto& rail_lines = rails[static_cast<int>(s)];
            const spice::Record* high = nullptr;
            const spice::Record* low = nullptr;
            for (const auto* line : rail_lines) {
                const std::string& rail = line->text("rail");
                const spice::Record** slot = nullptr;
                if (rail == "high")
                    slot = &high;
                else if (rail == "low")
                    slot = &low;
                else
                    throw CharacteriseError(label + "rail '" + rail + "' is neither high nor low");
                if (*slot)
                    throw CharacteriseError(label + "two operating points at the " + rail + " rail");
                *slot = line;
            }
            if (!high || !low)
                throw CharacteriseError(label + "an operating point at a rail is missing");
            if (!near(high->number("v"), vdd, 1e-6) || !near(low->number("v"), 0, 1e-6))
                throw CharacteriseError(label + "an operating point is not at its rail");
            const spice::Record* held = state.output_level ? high : low;
            const spice::Record* passed = state.output_level ? low : high;
            state.vdsat_model = held->number("vdsat_restoring");
            if (!(state.vdsat_model > 0))
                throw CharacteriseError(label + "Vdsat is not positive");

            // The opposing device turns on where the node is its own |VT| past the rail, with the
            // source at the node and the body at the well. Held at the rail its |VT| is some 0.2 V
            // higher, which would hide Case 2 entirely. The knee of its channel current is printed beside.
            StateDebug debug;
            double rail = state.output_level ? 0.0 : vdd;
            int direction = state.output_level ? -1 : 1;
            double size = passed->number("opposing_size");
            if (!(size > 0))
                throw CharacteriseError(label + "the opposing device's size is not positive");
            const auto& channel = state.output_level ? channel_down : channel_up;
            debug.opposing_knee =
                opposing_knee(state.v, channel, rail, direction, detail::knee_current_ma * size);
            state.vt_opposing = turn_on(state.v, vth, rail, direction);
            debug.vt_at_rail = passed->number("vth_opposing");
            if (!(state.vt_opposing > 0) || !(debug.vt_at_rail > 0))
                throw CharacteriseError(label + "VT of the opposing device is not positive");
            debug.vdsat_other_rail = std::fabs(passed->number("vdsat_restoring"));

            // Diffusion capacitance
            const auto& ramp = ramps[static_cast<int>(s)];
            if (ramp.size() != 1)
                throw CharacteriseError(label + std::to_string(ramp.size()) + " CD lines, expected 1");
            if (whole(*ramp[0], "points") != ramp_points || whole(*ramp[0], "static_points") != ramp_points)
                throw CharacteriseError(label + "the ramp and the static sweep do not share their voltage steps");
            if (!near(ramp[0]->number("v_first"), 0, 1e-6) || !near(ramp[0]->number("v_last"), vdd, 1e-6))
                throw CharacteriseError(label + "the output ramp does not run from 0 to vdd");
            state.cd_ff = ramp[0]->number("cd");
            if (!(state.cd_ff > 0))
                throw CharacteriseError(label + "CD is not positive");

            data.states.push_back(std::move(state));
            result.debug.push_back(debug);
        }

        // Stack tables cut where the clamp carries the grid's largest strike
        std::vector<std::vector<double>> totals;
        for (const auto& state : data.states) {
            totals.emplace_back();
            for (std::size_t k = 0; k < state.v.size(); ++k)
                totals.back().push_back(state.i_pulldown[k] + state.i_pullup[k]);
        }
        auto stretch = detail::clamp_stretch(data.states.front().v, totals, vdd, clamp_target_ma(cell));
        for (auto& state : data.states)
            for (auto* column : {&state.v, &state.i_pulldown, &state.i_pullup})
                *column = std::vector<double>(column->begin() + static_cast<std::ptrdiff_t>(stretch.first),
                                              column->begin() + static_cast<std::ptrdiff_t>(stretch.last) + 1);

        // Gate capacitance per swing
        for (std::size_t w = 1; w <= kind.swings.size(); ++w) {
            const auto& lines = swings[static_cast<int>(w)];
            const std::string& pin = kind.swings[w - 1].pin;
            if (lines.size() != 1)
                throw CharacteriseError("pin " + pin + ": " + std::to_string(lines.size()) + " CG lines, expected 1");
            const spice::Record& line = *lines[0];
            if (detail::upper(line.text("pin")) != detail::upper(pin))
                throw CharacteriseError("CG swing " + std::to_string(w) + " is of pin " + line.text("pin") +
                                        ", expected " + pin);
            double first = line.number("out_first");
            double last = line.number("out_last");
            double settle = 0.01 * vdd;
            bool first_at_rail = near(first, 0, settle) || near(first, vdd, settle);
            bool last_at_rail = near(last, 0, settle) || near(last, vdd, settle);
            if (!first_at_rail || !last_at_rail || near(first, last, settle))
                throw CharacteriseError("pin " + pin + ": the loaded output did not switch from rail to rail");
            double cg = line.number("cg");
            if (!(cg > 0))
                throw CharacteriseError("pin " + pin + ": CG is not positive");
            if (data.cg_ff.count(pin))
                throw CharacteriseError("pin " + pin + " swings twice");
            data.cg_ff[pin] = cg;
        }
        return result;
    } catch (const spice::RunError& error) {
        throw CharacteriseError(cell + ": " + error.what());
    } catch (const CharacteriseError& error) {
        throw CharacteriseError(cell + ": " + error.what());
    }
}

std::vector<CellResult> parse_session(const std::vector<spice::Record>& records, const std::string& process)
{
    std::vector<CellResult> results;
    std::set<std::string> seen;
    for (const auto& record : records)
        if (record.text("kind") == "cell") {
            const std::string& cell = record.text("cell");
            if (!seen.insert(cell).second)
                throw CharacteriseError(cell + ": the cell is announced twice");
            results.push_back(parse_cell(records, cell, process));
        }
    if (results.empty())
        throw CharacteriseError("the session announces no cell");
    return results;
}

std::string summary(const CellResult& result)
{
    std::string lines;
    const auto& data = result.data;
    for (std::size_t s = 0; s < data.states.size(); ++s) {
        const auto& state = data.states[s];
        const auto& debug = result.debug.at(s);
        std::string cg;
        for (const auto& [pin, value] : data.cg_ff)
            cg += " cg_" + pin + "=" + detail::number(value);
        char text[512];
        std::snprintf(text, sizeof text,
                      "zs kind=char cell=%s corner=%s temp=%g state=%s out=%d cd_ff=%.4g vt_opposing=%.4g "
                      "opposing_knee=%.4g vt_at_rail=%.4g vdsat_model=%.4g vdsat_other_rail=%.4g",
                      data.cell.c_str(), data.corner.c_str(), data.temp_c, state.state.c_str(), state.output_level,
                      state.cd_ff, state.vt_opposing, debug.opposing_knee, debug.vt_at_rail, state.vdsat_model,
                      debug.vdsat_other_rail);
        lines += text + cg + "\n";
    }
    return lines;
}

}  // namespace zoset::characterise
