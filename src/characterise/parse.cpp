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

}  // namespace

namespace detail {

double device_turn_on(const std::vector<double>& v, const std::vector<double>& vgs, const std::vector<double>& vds,
                      const std::vector<double>& vth, double rail, int direction)
{
    std::vector<std::size_t> order;
    for (std::size_t k = 0; k < v.size(); ++k)
        if (direction * (v[k] - rail) >= -1e-9)
            order.push_back(k);
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return direction * v[a] < direction * v[b]; });
    auto overdrive = [&](std::size_t k) { return std::max(vgs[k], vgs[k] - vds[k]) - vth[k]; };
    if (order.empty())
        throw CharacteriseError("the table holds no point past the rail");
    if (overdrive(order.front()) >= 0)
        return 0;
    for (std::size_t n = 1; n < order.size(); ++n) {
        double u0 = direction * (v[order[n - 1]] - rail);
        double u1 = direction * (v[order[n]] - rail);
        double g0 = overdrive(order[n - 1]);
        double g1 = overdrive(order[n]);
        if (g0 < 0 && g1 >= 0)
            return u0 + (u1 - u0) * (-g0) / (g1 - g0);
    }
    throw CharacteriseError("the node never brings the opposing device to its |VT| inside the table");
}

ChargeCurves charge_curves(const std::vector<ChargeLine>& lines, double rail, int direction, double rate_v_per_ns,
                           double u_end)
{
    if (!(rate_v_per_ns > 0))
        throw CharacteriseError("the charge curves' ramp rate is not positive");
    if (lines.size() < 2)
        throw CharacteriseError("the charge curves hold fewer than two points");
    for (std::size_t k = 0; k < lines.size(); ++k) {
        double expected = rail + direction * curve_step * static_cast<double>(k);
        if (!near(lines[k].v, expected, 1e-6) || !near(lines[k].v_back, expected, 1e-6))
            throw CharacteriseError("charge curve point " + std::to_string(k) + " is at " + number(lines[k].v) +
                                    " V and " + number(lines[k].v_back) + " V on the way back, expected " +
                                    number(expected) + " V");
    }

    // Step capacitance in fF: the charge over the step's swing, signed so that both directions give C > 0
    ChargeCurves curves;
    curves.u = {0};
    curves.falling = {0};
    curves.returning = {0};
    bool held = false;
    double c_falling = 0, c_returning = 0;
    for (std::size_t k = 1; k < lines.size(); ++k) {
        double u = curve_step * static_cast<double>(k);
        double swing = direction * curve_step;
        double idc = std::max(std::fabs(lines[k - 1].idc_ma), std::fabs(lines[k].idc_ma));
        double c_step = lines[k].falling_fc / swing;
        double reference = k == 1 ? c_step : c_falling;
        if (!held && idc > curve_hold_ratio * reference * rate_v_per_ns * 1e-3) {
            if (k == 1)
                throw CharacteriseError("the static current already exceeds " + number(curve_hold_ratio) +
                                        " times C times the ramp rate in the curves' first step");
            held = true;
            curves.held_from_u = u - curve_step;
        }
        if (!held) {
            c_falling = c_step;
            c_returning = lines[k].returning_fc / -swing;
            if (!(c_falling > 0) || !(c_returning > 0))
                throw CharacteriseError("the charge curve's capacitance is not positive between " +
                                        number(u - curve_step) + " V and " + number(u) + " V from the rail (" +
                                        number(c_falling) + " fF falling, " + number(c_returning) +
                                        " fF returning)");
        }
        curves.u.push_back(u);
        curves.falling.push_back(curves.falling.back() + c_falling * curve_step);
        curves.returning.push_back(curves.returning.back() + c_returning * curve_step);
        if (u >= u_end - 1e-9) {
            if (!held)
                curves.held_from_u = u;
            return curves;
        }
    }
    throw CharacteriseError("the charge curves end at " + number(curves.u.back()) + " V from the rail, before the "
                            "stack table's end at " + number(u_end) + " V");
}

}  // namespace detail

CellResult parse_cell(const std::vector<spice::Record>& records, const cells::CellKind& kind, const std::string& process)
{
    const std::string& cell = kind.cell;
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
        double curve_rate = session.number("curve_rate");
        if (!(curve_rate > 0))
            throw CharacteriseError("the session's curve ramp rate is not positive");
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
        data.drive = kind.drive;

        // Lines of this cell, grouped by kind and state
        std::map<int, std::vector<const spice::Record*>> tables, rails, ramps, curves, charges;
        std::map<int, std::vector<const spice::Record*>> device_tables;
        std::map<int, std::map<std::string, std::vector<const spice::Record*>>> device_rails;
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
            else if (what == "devices")
                device_tables[state].push_back(&record);
            else if (what == "rail_device") {
                const std::string& device = record.text("device");
                if (!kind.devices.count(device))
                    throw CharacteriseError("line for device " + device + ", which is not in the stacks");
                device_rails[state][device].push_back(&record);
            }
            else if (what == "rail")
                rails[state].push_back(&record);
            else if (what == "cd")
                ramps[state].push_back(&record);
            else if (what == "curve")
                curves[state].push_back(&record);
            else if (what == "charge")
                charges[state].push_back(&record);
            else
                throw CharacteriseError("unknown line kind '" + what + "'");
        }

        for (std::size_t s = 1; s <= state_count; ++s) {
            const cells::KindState& kind_state = kind.states[s - 1];
            model::StateData state;
            state.state = kind_state.name;
            state.output_level = kind_state.output_level;
            std::string label = "state " + state.state + ": ";

            // Stack tables
            const auto& table = tables[static_cast<int>(s)];
            if (table.size() != static_cast<std::size_t>(points))
                throw CharacteriseError(label + std::to_string(table.size()) + " table lines, expected " +
                                        std::to_string(points));
            std::vector<double> channel_down, channel_up;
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
            }

            // Operating values of the opposing stack's devices past the rail that the node passes
            struct Sweep {
                std::vector<double> v, vgs, vds, vth;
            };
            char opposing_type = state.output_level ? 'n' : 'p';
            double passed_rail = state.output_level ? 0.0 : vdd;
            std::size_t expected_lines = 0;
            for (double v : state.v)
                if (state.output_level ? v <= 1e-9 : v >= std::floor(vdd / detail::sweep_step + 1e-9) * detail::sweep_step - 1e-9)
                    ++expected_lines;
            const auto& device_lines = device_tables[static_cast<int>(s)];
            if (device_lines.size() != expected_lines)
                throw CharacteriseError(label + std::to_string(device_lines.size()) +
                                        " lines of the opposing devices, expected " + std::to_string(expected_lines));
            std::map<std::string, Sweep> sweeps;
            for (std::size_t n = 0; n < device_lines.size(); ++n) {
                const spice::Record& line = *device_lines[n];
                double v = line.number("v");
                if (!detail::on_sweep_grid(v) || (n > 0 && !near(std::fabs(v - sweeps.begin()->second.v.back()),
                                                                detail::sweep_step, 1e-6)))
                    throw CharacteriseError(label + "the opposing devices' line " + std::to_string(n) + " is at " +
                                            line.text("v") + " V, off the sweep");
                for (const auto& [name, device] : kind.devices) {
                    if (device.type != opposing_type)
                        continue;
                    Sweep& sweep = sweeps[name];
                    sweep.v.push_back(v);
                    sweep.vgs.push_back(line.number("vgs_" + name));
                    sweep.vds.push_back(line.number("vds_" + name));
                    sweep.vth.push_back(line.number("vth_" + name));
                }
            }
            if (sweeps.empty() || !near(sweeps.begin()->second.v.front(), passed_rail, 0.1 + 1e-6))
                throw CharacteriseError(label + "the opposing devices' lines do not start at the rail");

            // Operating points at the rails
            const auto& rail_lines = rails[static_cast<int>(s)];
            int high_lines = 0, low_lines = 0;
            for (const auto* line : rail_lines) {
                const std::string& rail = line->text("rail");
                if (rail != "high" && rail != "low")
                    throw CharacteriseError(label + "rail '" + rail + "' is neither high nor low");
                bool high = rail == "high";
                ++(high ? high_lines : low_lines);
                if (!near(line->number("v"), high ? vdd : 0, 1e-6))
                    throw CharacteriseError(label + "an operating point is not at its rail");
            }
            if (high_lines != 1 || low_lines != 1)
                throw CharacteriseError(label + "expected one operating point at each rail");
            auto at_rail = [&](const std::string& device, bool high) -> const spice::Record& {
                const spice::Record* found = nullptr;
                for (const auto* line : device_rails[static_cast<int>(s)][device])
                    if ((line->text("rail") == "high") == high) {
                        if (found)
                            throw CharacteriseError(label + "two operating points of " + device + " at a rail");
                        found = line;
                    }
                if (!found)
                    throw CharacteriseError(label + "no operating point of " + device + " at the " +
                                            (high ? "high" : "low") + " rail");
                return *found;
            };
            for (const auto& [name, device] : kind.devices)
                for (bool high : {false, true})
                    at_rail(name, high);
            bool held_high = state.output_level != 0;
            state.vdsat_model = at_rail(kind_state.restoring, held_high).number("vdsat");
            if (!(state.vdsat_model > 0))
                throw CharacteriseError(label + "Vdsat is not positive");

            // The opposing stack turns on where its devices do, each at its own |VT| past the rail
            // with the source at the node (or at the node between, which follows it) and the body at
            // the well. Held at the rail its |VT| is some 0.2 V higher, which would hide Case 2
            // entirely. The knee of its channel current is printed beside.
            StateDebug debug;
            double rail = state.output_level ? 0.0 : vdd;
            int direction = state.output_level ? -1 : 1;
            const cells::Stack& opposing = state.output_level ? kind.pulldown : kind.pullup;
            std::map<std::string, double> sizes, turn_on;
            for (const auto& [name, device] : kind.devices) {
                sizes[name] = device.m * device.w_um / device.l_um;
                if (device.type == opposing_type) {
                    const Sweep& sweep = sweeps.at(name);
                    turn_on[name] = detail::device_turn_on(sweep.v, sweep.vgs, sweep.vds, sweep.vth, rail, direction);
                }
            }
            const auto& channel = state.output_level ? channel_down : channel_up;
            debug.opposing_knee = opposing_knee(state.v, channel, rail, direction,
                                                detail::knee_current_ma * cells::stack_size(opposing, sizes));
            state.vt_opposing = cells::stack_turn_on(opposing, turn_on);
            debug.vt_at_rail = at_rail(kind_state.opposing, !held_high).number("vth");
            if (!(state.vt_opposing > 0) || !(debug.vt_at_rail > 0))
                throw CharacteriseError(label + "VT of the opposing stack is not positive");
            debug.vdsat_other_rail = at_rail(kind_state.restoring, !held_high).number("vdsat");
            state.width_rule_size = kind_state.width_rule_size;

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
        auto stretch = detail::clamp_stretch(data.states.front().v, totals, vdd, clamp_target_ma(kind.drive));
        for (auto& state : data.states)
            for (auto* column : {&state.v, &state.i_pulldown, &state.i_pullup})
                *column = std::vector<double>(column->begin() + static_cast<std::ptrdiff_t>(stretch.first),
                                              column->begin() + static_cast<std::ptrdiff_t>(stretch.last) + 1);

        // Charge curves up to the cut table's end in the strike's direction
        for (std::size_t s = 1; s <= state_count; ++s) {
            model::StateData& state = data.states[s - 1];
            std::string label = "state " + state.state + ": ";
            const auto& header = curves[static_cast<int>(s)];
            if (header.size() != 1)
                throw CharacteriseError(label + std::to_string(header.size()) + " charge curve lines, expected 1");
            int level = state.output_level;
            int steps = detail::curve_steps(vdd, level);
            int fine = steps * detail::curve_substeps + 1;
            if (whole(*header[0], "fine") != fine || whole(*header[0], "points") != 2 * fine - 1)
                throw CharacteriseError(label + "the charge curve's ramp and its static sweep do not share their "
                                        "fine steps");
            const auto& lines = charges[static_cast<int>(s)];
            if (lines.size() != static_cast<std::size_t>(steps) + 1)
                throw CharacteriseError(label + std::to_string(lines.size()) + " charge lines, expected " +
                                        std::to_string(steps + 1));
            std::vector<detail::ChargeLine> points;
            for (std::size_t k = 0; k < lines.size(); ++k) {
                const spice::Record& line = *lines[k];
                if (whole(line, "step") != static_cast<int>(k))
                    throw CharacteriseError(label + "charge line " + std::to_string(k) + " is step " +
                                            line.text("step"));
                points.push_back({line.number("v"), line.number("v_back"), line.number("idc"),
                                  line.number("falling"), line.number("returning")});
            }
            double rail = level ? vdd : 0.0;
            int direction = level ? -1 : 1;
            double u_end = level ? vdd - state.v.front() : state.v.back();
            try {
                detail::ChargeCurves curve = detail::charge_curves(points, rail, direction, curve_rate, u_end);
                state.charge_u = std::move(curve.u);
                state.charge_falling = std::move(curve.falling);
                state.charge_returning = std::move(curve.returning);
                result.debug[s - 1].curve_held_from = curve.held_from_u;
            } catch (const CharacteriseError& error) {
                throw CharacteriseError(label + error.what());
            }
        }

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

std::vector<CellResult> parse_session(const std::vector<spice::Record>& records, const std::string& process,
                                      const std::filesystem::path& root,
                                      const std::vector<std::filesystem::path>& descriptions)
{
    std::vector<CellResult> results;
    std::set<std::string> seen;
    for (const auto& record : records)
        if (record.text("kind") == "cell") {
            const std::string& cell = record.text("cell");
            if (!seen.insert(cell).second)
                throw CharacteriseError(cell + ": the cell is announced twice");
            results.push_back(parse_cell(records, cells::describe_cell(root, cell, descriptions), process));
        }
    if (results.empty())
        throw CharacteriseError("the session announces no cell");
    return results;
}

namespace {

// Charge over swing from the rail to vdd/2, from the curve's points around vdd/2
double half_capacitance(const model::StateData& state, const std::vector<double>& curve, double half)
{
    for (std::size_t k = 1; k < state.charge_u.size() && k < curve.size(); ++k)
        if (state.charge_u[k] >= half - 1e-9)
            return (curve[k - 1] + (half - state.charge_u[k - 1]) / (state.charge_u[k] - state.charge_u[k - 1]) *
                                       (curve[k] - curve[k - 1])) /
                   half;
    return 0;
}

}  // namespace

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
                      "opposing_knee=%.4g vt_at_rail=%.4g vdsat_model=%.4g vdsat_other_rail=%.4g width_rule_size=%.4g "
                      "c_half_falling=%.4g c_half_returning=%.4g curve_held_from=%.4g",
                      data.cell.c_str(), data.corner.c_str(), data.temp_c, state.state.c_str(), state.output_level,
                      state.cd_ff, state.vt_opposing, debug.opposing_knee, debug.vt_at_rail, state.vdsat_model,
                      debug.vdsat_other_rail, state.width_rule_size, half_capacitance(state, state.charge_falling, data.vdd / 2),
                      half_capacitance(state, state.charge_returning, data.vdd / 2), debug.curve_held_from);
        lines += text + cg + "\n";
    }
    return lines;
}

}  // namespace zoset::characterise
