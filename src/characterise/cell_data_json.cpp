#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"
#include "common/files.hpp"
#include "common/project.hpp"
#include "model/node.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdio>
#include <fstream>

namespace fs = std::filesystem;
using nlohmann::json;

namespace zoset::characterise {

namespace {

const json& units()
{
    static const json table = {
        {"voltage", "V"}, {"current", "mA"}, {"capacitance", "fF"}, {"charge", "fC"}, {"temperature", "C"}};
    return table;
}

json to_json(const model::CellData& data)
{
    json states = json::array();
    for (const auto& state : data.states)
        states.push_back({{"state", state.state},
                          {"output_level", state.output_level},
                          {"v", state.v},
                          {"i_pulldown", state.i_pulldown},
                          {"i_pullup", state.i_pullup},
                          {"cd_ff", state.cd_ff},
                          {"charge_u", state.charge_u},
                          {"charge_falling", state.charge_falling},
                          {"charge_returning", state.charge_returning},
                          {"vt_opposing", state.vt_opposing},
                          {"vdsat_model", state.vdsat_model},
                          {"width_rule_size", state.width_rule_size}});
    return {{"generator", "zoset characterise"},
            {"units", units()},
            {"cell", data.cell},
            {"corner", data.corner},
            {"process", data.process},
            {"vdd", data.vdd},
            {"temp_c", data.temp_c},
            {"extrapolated", data.extrapolated},
            {"netlist_sha256", data.netlist_sha256},
            {"drive", data.drive},
            {"cg_ff", data.cg_ff},
            {"states", states}};
}

void write_json(const fs::path& path, const json& document)
{
    try {
        write_file_atomic(path, document.dump(1) + "\n");
    } catch (const FileError& error) {
        throw CharacteriseError(error.what());
    }
}

const json& field(const json& object, const std::string& key)
{
    if (!object.is_object() || !object.contains(key))
        throw CharacteriseError("missing key '" + key + "'");
    return object.at(key);
}

double real(const json& object, const std::string& key)
{
    const json& value = field(object, key);
    if (!value.is_number())
        throw CharacteriseError("'" + key + "' is not a number");
    double number = value.get<double>();
    if (!std::isfinite(number))
        throw CharacteriseError("'" + key + "' is not finite");
    return number;
}

std::string text(const json& object, const std::string& key)
{
    const json& value = field(object, key);
    if (!value.is_string())
        throw CharacteriseError("'" + key + "' is not a string");
    return value.get<std::string>();
}

std::vector<double> reals(const json& object, const std::string& key, std::size_t length)
{
    const json& value = field(object, key);
    if (!value.is_array() || value.size() != length)
        throw CharacteriseError("'" + key + "' is not an array of " + std::to_string(length) + " numbers");
    std::vector<double> numbers;
    for (const auto& item : value) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw CharacteriseError("'" + key + "' holds a value that is not a finite number");
        numbers.push_back(item.get<double>());
    }
    return numbers;
}

// Charge curves in the form that the model checks
void read_curves(const json& entry, model::StateData& state)
{
    const json& first = field(entry, "charge_u");
    std::size_t points = first.is_array() ? first.size() : 0;
    state.charge_u = reals(entry, "charge_u", points);
    state.charge_falling = reals(entry, "charge_falling", points);
    state.charge_returning = reals(entry, "charge_returning", points);
    try {
        model::check_charge_curves(state.charge_u, state.charge_falling, state.charge_returning);
    } catch (const std::invalid_argument& error) {
        throw CharacteriseError("state " + state.state + ": " + error.what());
    }
}

model::CellData from_json(const json& document)
{
    const json& stated = field(document, "units");
    if (!stated.is_object())
        throw CharacteriseError("'units' is not an object");
    for (const auto& [quantity, unit] : units().items()) {
        if (!stated.contains(quantity))
            throw CharacteriseError("no unit stated for " + quantity);
        if (stated.at(quantity) != unit)
            throw CharacteriseError("unit of " + quantity + " is " + stated.at(quantity).dump() + ", expected " +
                                    unit.dump());
    }

    model::CellData data;
    data.cell = text(document, "cell");
    data.corner = text(document, "corner");
    data.process = text(document, "process");
    data.vdd = real(document, "vdd");
    data.temp_c = real(document, "temp_c");
    const json& extrapolated = field(document, "extrapolated");
    if (!extrapolated.is_boolean())
        throw CharacteriseError("'extrapolated' is not true or false");
    data.extrapolated = extrapolated.get<bool>();
    data.netlist_sha256 = text(document, "netlist_sha256");
    const json& drive = field(document, "drive");
    if (!drive.is_number_integer() || drive.get<long long>() < 1 || drive.get<long long>() > 1000)
        throw CharacteriseError("'drive' is not a whole number from 1 to 1000");
    data.drive = drive.get<int>();
    if (!(data.vdd > 0))
        throw CharacteriseError("vdd is not positive");

    const json& cg = field(document, "cg_ff");
    if (!cg.is_object() || cg.empty())
        throw CharacteriseError("'cg_ff' is not an object of pins");
    for (const auto& [pin, value] : cg.items())
        data.cg_ff[pin] = real(cg, pin);

    const json& states = field(document, "states");
    if (!states.is_array() || states.empty())
        throw CharacteriseError("'states' is not a list of states");
    std::size_t points = 0;
    for (const auto& entry : states) {
        model::StateData state;
        state.state = text(entry, "state");
        const json& level = field(entry, "output_level");
        if (!level.is_number_integer() || (level.get<int>() != 0 && level.get<int>() != 1))
            throw CharacteriseError("state " + state.state + ": 'output_level' is not 0 or 1");
        state.output_level = level.get<int>();
        // Every state shares the first state's voltages, 0.1 V apart from -2.0 V or below to vdd + 2.0 V or above
        if (points == 0) {
            const json& first = field(entry, "v");
            points = first.is_array() ? first.size() : 0;
            if (points < 2 || points > static_cast<std::size_t>(detail::sweep_points(data.vdd)))
                throw CharacteriseError("state " + state.state + ": 'v' is not a list of table voltages");
        }
        state.v = reals(entry, "v", points);
        if (!data.states.empty() && state.v != data.states.front().v)
            throw CharacteriseError("state " + state.state + ": 'v' differs from the first state's");
        for (std::size_t k = 0; k < points; ++k)
            if (!detail::on_sweep_grid(state.v[k]) ||
                (k > 0 && std::fabs(state.v[k] - state.v[k - 1] - detail::sweep_step) > 1e-6))
                throw CharacteriseError("state " + state.state + ": 'v' is not the table's voltage grid");
        if (state.v.front() > detail::sweep_floor + 1e-6 || state.v.back() < data.vdd + detail::sweep_margin - 1e-6)
            throw CharacteriseError("state " + state.state + ": 'v' does not span -2.0 V to vdd + 2.0 V");
        state.i_pulldown = reals(entry, "i_pulldown", points);
        state.i_pullup = reals(entry, "i_pullup", points);
        state.cd_ff = real(entry, "cd_ff");
        read_curves(entry, state);
        state.vt_opposing = real(entry, "vt_opposing");
        state.vdsat_model = real(entry, "vdsat_model");
        state.width_rule_size = real(entry, "width_rule_size");
        if (!(state.width_rule_size > 0))
            throw CharacteriseError("state " + state.state + ": 'width_rule_size' is not positive");
        double u_end = state.output_level ? data.vdd - state.v.front() : state.v.back();
        if (state.charge_u.back() < u_end - 1e-6)
            throw CharacteriseError("state " + state.state + ": the charge curves end before the stack table");
        data.states.push_back(std::move(state));
    }
    return data;
}

// A missing table at its usual place names the command that writes it
std::string unreadable(const fs::path& path)
{
    std::string corner;
    double temp_c = 0;
    if (fs::exists(path) || path.extension() != ".json" ||
        !parse_corner_folder(path.parent_path().filename().string(), corner, temp_c))
        return "cannot read " + path.string();
    std::string cell = path.stem().string();
    std::string temp = detail::number(temp_c) + "C";
    return "no device table for " + cell + " at " + corner + " " + temp + " (" + path.string() +
           "); run zoset characterise --corner " + corner + " --cells " + cell + " --temps " + temp;
}

}  // namespace

model::CellData read_cell_data(const fs::path& path)
{
    std::ifstream in(path);
    if (!in)
        throw CharacteriseError(unreadable(path));
    try {
        json document = json::parse(in);
        return from_json(document);
    } catch (const json::exception& error) {
        throw CharacteriseError(path.string() + ": " + error.what());
    } catch (const CharacteriseError& error) {
        throw CharacteriseError(path.string() + ": " + error.what());
    }
}

void write_cell_data(const fs::path& path, const model::CellData& data) { write_json(path, to_json(data)); }

void write_cell_data(const fs::path& path, const CellResult& result)
{
    json document = to_json(result.data);
    if (result.debug.size() != result.data.states.size())
        throw CharacteriseError(result.data.cell + ": debug figures do not match the states");
    for (std::size_t s = 0; s < result.debug.size(); ++s)
        document["states"][s]["debug"] = {{"opposing_knee", result.debug[s].opposing_knee},
                                          {"vt_at_rail", result.debug[s].vt_at_rail},
                                          {"vdsat_other_rail", result.debug[s].vdsat_other_rail},
                                          {"curve_held_from", result.debug[s].curve_held_from}};
    write_json(path, document);
}

fs::path cell_data_path(const fs::path& out_dir, const std::string& corner, double temp_c, const std::string& cell)
{
    if (std::fabs(temp_c - std::round(temp_c)) > 1e-9 || std::fabs(temp_c) > 999)
        throw CharacteriseError("device tables are kept at whole temperatures, not " + detail::number(temp_c) + " C");
    try {
        return out_dir / corner_folder(corner, std::round(temp_c)) / (cell + ".json");
    } catch (const std::invalid_argument& error) {
        throw CharacteriseError(error.what());
    }
}

}  // namespace zoset::characterise
