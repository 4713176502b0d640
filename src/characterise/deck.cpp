#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"
#include "common/text.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::characterise {

namespace detail {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.12g", value);
    return text;
}

int sweep_points(double vdd)
{
    double stop = vdd + sweep_margin + sweep_extension_steps * sweep_step;
    return static_cast<int>(std::ceil((stop - sweep_start) / sweep_step - 1e-9)) + 1;
}

int sweep_index(double v) { return static_cast<int>(std::lround((v - sweep_start) / sweep_step)); }

double sweep_voltage(int k) { return std::round((sweep_start + sweep_step * k) * 1e9) / 1e9; }

bool on_sweep_grid(double v) { return std::fabs(v / sweep_step - std::round(v / sweep_step)) * sweep_step <= 1e-6; }

Stretch clamp_stretch(const std::vector<double>& v, const std::vector<std::vector<double>>& totals, double vdd,
                      double target_ma)
{
    if (v.empty() || totals.empty())
        throw CharacteriseError("no stack table to cut");
    for (const auto& total : totals)
        if (total.size() != v.size())
            throw CharacteriseError("stack tables of unequal lengths");
    if (!(target_ma > 0))
        throw CharacteriseError("the clamp current to reach is not positive");

    // Least clamp current over the states at each point, in the direction of that end
    auto weakest = [&](std::size_t k, int direction) {
        double least = direction * totals[0][k];
        for (const auto& total : totals)
            least = std::min(least, direction * total[k]);
        return least;
    };
    auto shortfall = [&](const char* end, double at, double carried) {
        char text[256];
        std::snprintf(text, sizeof text,
                      "the clamp carries only %.4g mA at %.4g V, the %s of a sweep %d steps past the rail, "
                      "where the largest strike of the cell's grid peaks at %.4g mA",
                      carried, at, end, sweep_extension_steps, target_ma);
        return CharacteriseError(text);
    };

    Stretch stretch;
    bool found = false;
    for (std::size_t k = v.size(); k-- > 0;)
        if (v[k] <= sweep_floor + 1e-9 && weakest(k, -1) >= target_ma) {
            stretch.first = k;
            found = true;
            break;
        }
    if (!found)
        throw shortfall("bottom", v.front(), weakest(0, -1));
    found = false;
    for (std::size_t k = 0; k < v.size(); ++k)
        if (v[k] >= vdd + sweep_margin - 1e-9 && weakest(k, 1) >= target_ma) {
            stretch.last = k;
            found = true;
            break;
        }
    if (!found)
        throw shortfall("top", v.back(), weakest(v.size() - 1, 1));
    return stretch;
}

int ramp_steps(double vdd) { return static_cast<int>(std::ceil(vdd / ramp_voltage_step - 1e-9)); }

int curve_steps(double vdd, int output_level)
{
    double distance = output_level ? vdd - sweep_start : sweep_voltage(sweep_points(vdd) - 1);
    return static_cast<int>(std::ceil(distance / curve_step - 1e-9));
}

std::string read_text(const fs::path& path) { return zoset::read_text<CharacteriseError>(path); }

std::string upper(std::string text) { return zoset::upper(std::move(text)); }

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::map<std::string, std::string> split_sections(const std::string& text)
{
    std::map<std::string, std::string> sections;
    std::string* current = nullptr;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (line.rfind("*> ", 0) == 0) {
            std::string name = line.substr(3);
            while (!name.empty() && std::isspace(static_cast<unsigned char>(name.back())))
                name.pop_back();
            if (sections.count(name))
                throw CharacteriseError("deck section '" + name + "' appears twice");
            current = &sections[name];
        } else if (current) {
            *current += line + "\n";
        }
    }
    for (auto& [name, body] : sections)
        while (body.size() >= 2 && body.compare(body.size() - 2, 2, "\n\n") == 0)
            body.pop_back();
    return sections;
}

}  // namespace detail

namespace {

using detail::number;

const std::string& section(const std::map<std::string, std::string>& sections, const std::string& name)
{
    auto found = sections.find(name);
    if (found == sections.end())
        throw CharacteriseError("decks/char_cell.sp has no section '" + name + "'");
    return found->second;
}

std::string join(const std::vector<std::string>& items, const std::string& separator = " ")
{
    std::string joined;
    for (std::size_t i = 0; i < items.size(); ++i)
        joined += (i ? separator : "") + items[i];
    return joined;
}

std::string counting(std::size_t count)
{
    std::vector<std::string> numbers;
    for (std::size_t i = 1; i <= count; ++i)
        numbers.push_back(std::to_string(i));
    return join(numbers);
}

std::string temperature_text(double temp_c)
{
    char text[32];
    std::snprintf(text, sizeof text, "%g", temp_c);
    return text;
}

struct CellParts {
    std::string bench, data, apply, table, rail, ramp_static, ramp, curve_static, curve, swing_apply, swing;
};

CellParts cell_parts(const Options& options, const std::map<std::string, std::string>& sections,
                     const cells::CellKind& kind, const std::string& id)
{
    const std::string& cell = kind.cell;
    auto device_path = [&](const cells::Device& device) {
        std::string text = spice::fill_template(section(sections, "device_path"),
                                                {{"id", id}, {"device", device.name}, {"model", device.model}});
        std::string path;
        std::istringstream lines(text);
        std::string line;
        while (std::getline(lines, line))
            if (!line.empty() && line[0] != '*')
                path += line;
        path.erase(std::remove_if(path.begin(), path.end(), [](unsigned char c) { return std::isspace(c); }),
                   path.end());
        return detail::lower(path);
    };

    std::vector<std::string> swing_pins;
    for (const auto& swing : kind.swings)
        swing_pins.push_back(swing.pin);

    std::map<std::string, std::string> values = {
        {"cell", cell},
        {"id", id},
        {"vdd", number(options.vdd)},
        {"load", number(detail::gate_load_per_drive * kind.drive)},
        {"netlist_sha256", netlist_sha256(kind.netlist)},
        {"state_count", std::to_string(kind.states.size())},
        {"swing_count", std::to_string(kind.swings.size())},
        {"swing_pins", join(swing_pins)},
        {"ramp_dt", number(detail::ramp_time / detail::ramp_steps(options.vdd))},
        {"swing_delay", number(detail::swing_delay)},
        {"swing_edge", number(detail::swing_edge)},
        {"curve_substeps", std::to_string(detail::curve_substeps)},
        {"curve_dt", number(detail::curve_fine_step / (options.curve_rate_v_per_ns * 1e9))},
    };

    // Per-device parts: operating values past the rail and at the rails
    std::map<char, std::string> vectors, device_values, fields;
    std::string device_rails;
    std::vector<std::string> saves, output_levels;
    for (const auto& state : kind.states)
        output_levels.push_back(std::to_string(state.output_level));
    for (const auto& [name, device] : kind.devices) {
        std::string path = device_path(device);
        for (const char* parameter : {"vgs", "vds", "vth", "vdsat"})
            saves.push_back("@" + path + "[" + parameter + "]");
        auto device_parts = values;
        device_parts["device"] = name;
        device_parts["path"] = path;
        vectors[device.type] += spice::fill_template(section(sections, "device_vectors"), device_parts);
        device_values[device.type] += spice::fill_template(section(sections, "device_values"), device_parts);
        for (const char* parameter : {"vgs", "vds", "vth"})
            fields[device.type] += std::string(" ") + parameter + "_" + name + "=$&at_" + parameter + "_" + name;
        device_rails += spice::fill_template(section(sections, "device_rail"), device_parts);
    }
    values["output_levels"] = join(output_levels);
    values["device_saves"] = join(saves);
    values["device_rails"] = device_rails;
    values["low_rail_index"] = std::to_string(detail::sweep_index(0));
    values["high_rail_index"] = std::to_string(
        static_cast<int>(std::floor((options.vdd - detail::sweep_start) / detail::sweep_step + 1e-9)));
    for (char type : {'n', 'p'}) {
        std::string prefix(1, type);
        values[prefix + "fet_vectors"] = vectors[type];
        values[prefix + "fet_values"] = device_values[type];
        values[prefix + "fet_fields"] = fields[type];
    }

    // Per-pin parts
    std::string pin_benches, pin_data, pin_apply, pin_swing;
    std::vector<std::string> inputs, gate_inputs;
    for (std::size_t p = 0; p < kind.inputs.size(); ++p) {
        const std::string& pin = kind.inputs[p];
        std::vector<std::string> levels, lows, highs;
        for (const auto& state : kind.states)
            levels.push_back(std::to_string(state.levels[p]));
        for (const auto& swing : kind.swings) {
            bool swings = swing.pin == pin;
            lows.push_back(swings ? "0" : std::to_string(swing.levels[p]));
            highs.push_back(swings ? "1" : std::to_string(swing.levels[p]));
        }
        auto pin_values = values;
        pin_values["pin"] = pin;
        pin_values["levels"] = join(levels);
        pin_values["lows"] = join(lows);
        pin_values["highs"] = join(highs);
        pin_benches += spice::fill_template(section(sections, "pin_bench"), pin_values);
        pin_data += spice::fill_template(section(sections, "pin_data"), pin_values);
        pin_apply += spice::fill_template(section(sections, "pin_apply"), pin_values);
        pin_swing += spice::fill_template(section(sections, "pin_swing"), pin_values);
        inputs.push_back("in_" + id + "_" + pin);
        gate_inputs.push_back("gate_" + id + "_" + pin);
    }
    values["inputs"] = join(inputs);
    values["gate_inputs"] = join(gate_inputs);
    values["pin_benches"] = pin_benches;
    values["pin_data"] = pin_data;
    values["pin_apply"] = pin_apply;
    values["pin_swing"] = pin_swing;

    CellParts parts;
    parts.bench = spice::fill_template(section(sections, "bench"), values);
    parts.data = spice::fill_template(section(sections, "data"), values);
    parts.apply = spice::fill_template(section(sections, "apply"), values);
    parts.table = spice::fill_template(section(sections, "table"), values);
    parts.rail = spice::fill_template(section(sections, "rail"), values);
    parts.ramp_static = spice::fill_template(section(sections, "ramp_static"), values);
    parts.ramp = spice::fill_template(section(sections, "ramp"), values);
    parts.curve_static = spice::fill_template(section(sections, "curve_static"), values);
    parts.curve = spice::fill_template(section(sections, "curve"), values);
    parts.swing_apply = spice::fill_template(section(sections, "swing_apply"), values);
    parts.swing = spice::fill_template(section(sections, "swing"), values);
    return parts;
}

}  // namespace

spice::Deck session_deck(const Options& options, double temp_c)
{
    if (options.cells.empty())
        throw CharacteriseError("no cells to characterise");
    if (!(options.vdd > 0))
        throw CharacteriseError("vdd must be positive");
    if (!(options.curve_rate_v_per_ns > 0) || !std::isfinite(options.curve_rate_v_per_ns))
        throw CharacteriseError("the charge curves' ramp rate must be positive");
    std::set<std::string> unique(options.cells.begin(), options.cells.end());
    if (unique.size() != options.cells.size())
        throw CharacteriseError("a cell is listed twice");

    std::string session = spice::read_template(options.root, "char_session.sp");
    auto sections = detail::split_sections(spice::read_template(options.root, "char_cell.sp"));

    spice::Deck deck;
    CellParts all;
    std::string includes;
    std::size_t states = 0, swings = 0;
    std::vector<int> curve_levels;
    for (std::size_t i = 0; i < options.cells.size(); ++i) {
        cells::CellKind kind = cells::describe_cell(options.root, options.cells[i], options.descriptions);

        // Every cell of a session follows the one forced ramp, so their states must agree on the rail
        for (std::size_t s = 0; s < kind.states.size(); ++s) {
            int level = kind.states[s].output_level;
            if (s == curve_levels.size())
                curve_levels.push_back(level);
            else if (curve_levels[s] != level)
                throw CharacteriseError("the cells of one session must hold the output at the same rail in each "
                                        "state, and " + kind.cell + " differs in state " + kind.states[s].name);
        }

        fs::path netlist = fs::absolute(kind.netlist);
        CellParts parts = cell_parts(options, sections, kind, "c" + std::to_string(i));
        if (std::find(deck.netlists.begin(), deck.netlists.end(), netlist) == deck.netlists.end()) {
            deck.netlists.push_back(netlist);
            includes += ".include \"" + netlist.string() + "\"\n";
        }
        all.bench += parts.bench + "\n";
        all.data += parts.data;
        all.apply += parts.apply;
        all.table += parts.table;
        all.rail += parts.rail;
        all.ramp_static += parts.ramp_static;
        all.ramp += parts.ramp;
        all.curve_static += parts.curve_static;
        all.curve += parts.curve;
        all.swing_apply += parts.swing_apply;
        all.swing += parts.swing;
        states = std::max(states, kind.states.size());
        swings = std::max(swings, kind.swings.size());
    }

    int points = detail::sweep_points(options.vdd);
    int steps = detail::ramp_steps(options.vdd);

    // One curve run per rail: a forced ramp from the rail to the far end of the sweep and back
    double rate = options.curve_rate_v_per_ns * 1e9;
    double dt = detail::curve_fine_step / rate;
    auto curve_run = [&](int level) {
        int fine = detail::curve_steps(options.vdd, level) * detail::curve_substeps;
        double rail = level ? options.vdd : 0.0;
        double span = (level ? -1 : 1) * fine * detail::curve_fine_step;
        return spice::fill_template(section(sections, "curve_run"),
                                    {{"rail", number(rail)},
                                     {"far", number(rail + span + (level ? -0.5 : 0.5) * detail::curve_fine_step)},
                                     {"fine_step", number((level ? -1 : 1) * detail::curve_fine_step)},
                                     {"curve_static", all.curve_static},
                                     {"span", number(span)},
                                     {"turn", number(fine * dt)},
                                     {"end", number(2 * fine * dt)},
                                     {"curve_dt", number(dt)},
                                     {"curve", all.curve},
                                     {"ramp_time", number(detail::ramp_time)},
                                     {"vdd", number(options.vdd)}});
    };
    std::vector<std::string> levels;
    for (int level : curve_levels)
        levels.push_back(std::to_string(level));

    std::map<std::string, std::string> values = {
        {"cells", join(options.cells, ", ")},
        {"corner", options.corner},
        {"vdd", number(options.vdd)},
        {"temp", temperature_text(temp_c)},
        {"model_line", spice::model_line(options.kit, options.corner)},
        {"includes", includes},
        {"benches", all.bench},
        {"data", all.data},
        {"state_numbers", counting(states)},
        {"apply", all.apply},
        {"tables", all.table},
        {"rails", all.rail},
        {"ramp_static", all.ramp_static},
        {"ramp", all.ramp},
        {"curve_levels", join(levels)},
        {"curve_high", curve_run(1)},
        {"curve_low", curve_run(0)},
        {"curve_rate", number(options.curve_rate_v_per_ns)},
        {"swing_numbers", counting(swings)},
        {"swing_apply", all.swing_apply},
        {"swing", all.swing},
        {"sweep_start", number(detail::sweep_start)},
        {"sweep_stop", number(detail::sweep_voltage(points - 1))},
        {"sweep_points", std::to_string(points)},
        {"ramp_points", std::to_string(steps + 1)},
        {"ramp_time", number(detail::ramp_time)},
        {"ramp_step", number(options.vdd / steps)},
        {"ramp_dt", number(detail::ramp_time / steps)},
        {"swing_step", number(detail::swing_step)},
        {"swing_time", number(detail::swing_time)},
    };
    deck.text = spice::fill_template(session, values);
    deck.name = "char " + options.corner + " " + temperature_text(temp_c) + " C (" + join(options.cells, ", ") + ")";
    deck.models = spice::model_key(options.kit, options.corner);
    return deck;
}

}  // namespace zoset::characterise
