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

std::string read_text(const fs::path& path) { return zoset::read_text<CharacteriseError>(path); }

std::string upper(std::string text) { return zoset::upper(std::move(text)); }

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

Netlist read_netlist(const fs::path& path, const std::string& cell)
{
    std::string text = read_text(path);

    // Continuation lines joined
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (!line.empty() && line[0] == '+' && !lines.empty())
            lines.back() += " " + line.substr(1);
        else
            lines.push_back(line);
    }

    Netlist netlist;
    netlist.sha256 = spice::sha256_hex(text);
    bool inside = false;
    for (const auto& joined : lines) {
        std::istringstream words(joined);
        std::vector<std::string> tokens;
        std::string word;
        while (words >> word)
            tokens.push_back(word);
        if (tokens.empty() || tokens[0][0] == '*')
            continue;
        std::string head = lower(tokens[0]);
        if (head == ".subckt") {
            if (tokens.size() < 2 || tokens[1] != cell)
                throw CharacteriseError(path.string() + " does not define subcircuit " + cell);
            netlist.ports.assign(tokens.begin() + 2, tokens.end());
            inside = true;
        } else if (head == ".ends") {
            inside = false;
        } else if (inside && (head[0] == 'x' || head[0] == 'm')) {
            std::size_t model = 1;
            while (model < tokens.size() && tokens[model].find('=') == std::string::npos)
                ++model;
            if (model < 3)
                throw CharacteriseError(path.string() + ": device line without a model: " + joined);
            netlist.models[upper(tokens[0])] = tokens[model - 1];
        }
    }
    if (netlist.ports.empty())
        throw CharacteriseError(path.string() + " has no subcircuit " + cell);
    return netlist;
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
    std::string bench, data, apply, table, rail, ramp_static, ramp, swing_apply, swing;
};

CellParts cell_parts(const Options& options, const std::map<std::string, std::string>& sections,
                     const std::string& cell, const std::string& id, fs::path* netlist_path)
{
    const CellKind& kind = cell_kind(cell);
    int drive = cell_drive(cell);

    *netlist_path = fs::absolute(options.root / "cells" / "spice" / (cell + ".sp"));
    detail::Netlist netlist = detail::read_netlist(*netlist_path, cell);

    // Ports: inputs, the four supplies, the output
    std::vector<std::string> expected = kind.inputs;
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"})
        expected.push_back(supply);
    expected.push_back(kind.output);
    if (netlist.ports != expected)
        throw CharacteriseError(netlist_path->string() + ": ports '" + join(netlist.ports) + "', expected '" +
                                join(expected) + "'");

    auto device_path = [&](const std::string& device) {
        auto model = netlist.models.find(detail::upper(device));
        if (model == netlist.models.end())
            throw CharacteriseError(cell + " has no device " + device);
        std::string text = spice::fill_template(section(sections, "device_path"),
                                                {{"id", id}, {"device", device}, {"model", model->second}});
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

    std::vector<std::string> opposing, restoring, saves;
    std::set<std::string> saved;
    for (const auto& state : kind.states) {
        if (state.levels.size() != kind.inputs.size())
            throw CharacteriseError("kind " + kind.name + " has a state with the wrong number of levels");
        opposing.push_back(device_path(state.opposing));
        restoring.push_back(device_path(state.restoring));
        if (saved.insert(opposing.back()).second)
            saves.push_back("@" + opposing.back() + "[vth]");
    }
    std::vector<std::string> swing_pins;
    for (const auto& swing : kind.swings)
        swing_pins.push_back(swing.pin);

    std::map<std::string, std::string> values = {
        {"cell", cell},
        {"id", id},
        {"vdd", number(options.vdd)},
        {"load", number(detail::gate_load_per_drive * drive)},
        {"netlist_sha256", netlist.sha256},
        {"state_count", std::to_string(kind.states.size())},
        {"swing_count", std::to_string(kind.swings.size())},
        {"opposing", join(opposing)},
        {"restoring", join(restoring)},
        {"opposing_saves", join(saves)},
        {"swing_pins", join(swing_pins)},
        {"ramp_dt", number(detail::ramp_time / detail::ramp_steps(options.vdd))},
        {"swing_delay", number(detail::swing_delay)},
        {"swing_edge", number(detail::swing_edge)},
    };

    // Per-pin parts
    std::string pin_benches, pin_data, pin_apply, pin_swing;
    std::vector<std::string> inputs, gate_inputs;
    for (std::size_t p = 0; p < kind.inputs.size(); ++p) {
        const std::string& pin = kind.inputs[p];
        std::vector<std::string> levels, lows, highs;
        for (const auto& state : kind.states)
            levels.push_back(std::to_string(state.levels[p]));
        for (const auto& swing : kind.swings) {
            if (swing.levels.size() != kind.inputs.size())
                throw CharacteriseError("kind " + kind.name + " has a swing with the wrong number of levels");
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
    std::set<std::string> unique(options.cells.begin(), options.cells.end());
    if (unique.size() != options.cells.size())
        throw CharacteriseError("a cell is listed twice");

    std::string session = spice::read_template(options.root, "char_session.sp");
    auto sections = detail::split_sections(spice::read_template(options.root, "char_cell.sp"));

    spice::Deck deck;
    CellParts all;
    std::string includes;
    std::size_t states = 0, swings = 0;
    for (std::size_t i = 0; i < options.cells.size(); ++i) {
        const std::string& cell = options.cells[i];
        fs::path netlist;
        CellParts parts = cell_parts(options, sections, cell, "c" + std::to_string(i), &netlist);
        deck.netlists.push_back(netlist);
        includes += ".include \"" + netlist.string() + "\"\n";
        all.bench += parts.bench + "\n";
        all.data += parts.data;
        all.apply += parts.apply;
        all.table += parts.table;
        all.rail += parts.rail;
        all.ramp_static += parts.ramp_static;
        all.ramp += parts.ramp;
        all.swing_apply += parts.swing_apply;
        all.swing += parts.swing;
        states = std::max(states, cell_kind(cell).states.size());
        swings = std::max(swings, cell_kind(cell).swings.size());
    }

    int points = detail::sweep_points(options.vdd);
    int steps = detail::ramp_steps(options.vdd);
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
