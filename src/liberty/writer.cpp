#include "liberty/writer.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <sstream>

namespace zoset::liberty {

namespace {

std::string number(double value)
{
    if (!std::isfinite(value))
        throw LibertyError("a Liberty figure is not finite");
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

std::string list(const std::vector<double>& values, double scale)
{
    std::string text;
    for (std::size_t k = 0; k < values.size(); ++k)
        text += (k ? ", " : "") + number(values[k] * scale);
    return text;
}

std::string template_name(const CellView& cell) { return "nldm_" + cell.name; }

std::string power_template_name(const CellView& cell) { return "power_" + cell.name; }

bool same_grid(const Table& a, const Table& b)
{
    return a.transitions_ps == b.transitions_ps && a.loads_ff == b.loads_ff;
}

const Table& cell_grid(const CellView& cell)
{
    if (cell.output.arcs.empty())
        throw LibertyError("cell " + cell.name + " has no arc");
    const Table& grid = cell.output.arcs.front().cell_rise;
    for (const auto& arc : cell.output.arcs) {
        for (const Table* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition,
                                   &arc.rise_power, &arc.fall_power}) {
            check_table(*table);
            if (!same_grid(*table, grid))
                throw LibertyError("tables of cell " + cell.name + " do not share one grid");
        }
    }
    return grid;
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

double pin_capacitance_ff(const InputPin& pin) { return (pin.rise_capacitance_ff + pin.fall_capacitance_ff) / 2; }

// The mean over the cell's leakage states
double cell_leakage_nw(const CellView& cell)
{
    if (cell.leakage.empty())
        throw LibertyError("cell " + cell.name + " has no leakage state");
    double sum = 0;
    for (const auto& state : cell.leakage)
        sum += state.power_nw;
    return sum / cell.leakage.size();
}

void write_table(std::ostringstream& out, const char* group, const std::string& name, const Table& table)
{
    const std::string pad = "                ";
    out << "            " << group << " (\"" << name << "\") {\n";
    out << pad << "index_1 (\"" << list(table.transitions_ps, 1e-3) << "\");\n";
    out << pad << "index_2 (\"" << list(table.loads_ff, 1e-3) << "\");\n";
    out << pad << "values (";
    for (std::size_t i = 0; i < table.values_ps.size(); ++i) {
        out << (i ? ", \\\n" + pad + "        " : "") << "\"" << list(table.values_ps[i], 1e-3) << "\"";
    }
    out << ");\n";
    out << "            }\n";
}

// A group's text moved in by one level
void write_indented(std::ostringstream& out, const std::string& text)
{
    std::istringstream lines(text);
    std::string line;
    while (std::getline(lines, line))
        out << "    " << line << "\n";
}

}  // namespace

LibraryDefaults library_defaults(const LibraryView& library)
{
    if (library.cells.empty())
        throw LibertyError("the library has no cell");
    LibraryDefaults defaults;
    std::vector<double> pin_caps, leakages, densities;
    for (const auto& cell : library.cells) {
        double top = cell_grid(cell).transitions_ps.back();
        if (defaults.max_transition_ps == 0 || top < defaults.max_transition_ps)
            defaults.max_transition_ps = top;
        for (const auto& pin : cell.inputs)
            pin_caps.push_back(pin_capacitance_ff(pin));
        if (!(cell.area_um2 > 0))
            throw LibertyError("cell " + cell.name + " has an area of zero or less");
        leakages.push_back(cell_leakage_nw(cell));
        densities.push_back(leakages.back() / cell.area_um2);
    }
    if (pin_caps.empty())
        throw LibertyError("the library has no input pin");
    defaults.input_pin_cap_ff = median(pin_caps);
    defaults.inout_pin_cap_ff = defaults.input_pin_cap_ff;
    defaults.cell_leakage_power_nw = median(leakages);
    defaults.leakage_power_density_nw_per_um2 = median(densities);
    return defaults;
}

std::string liberty_text(const LibraryView& library)
{
    LibraryDefaults defaults = library_defaults(library);
    std::ostringstream out;
    out << "/*\n";
    for (const auto& line : library.header)
        out << " * " << line << "\n";
    out << " */\n";

    out << "library (\"" << library.name << "\") {\n";
    out << "    technology (\"cmos\");\n";
    out << "    delay_model : \"table_lookup\";\n";
    out << "    time_unit : \"1ns\";\n";
    out << "    voltage_unit : \"1V\";\n";
    out << "    current_unit : \"1mA\";\n";
    out << "    pulling_resistance_unit : \"1kohm\";\n";
    out << "    leakage_power_unit : \"1nW\";\n";
    out << "    capacitive_load_unit (1, \"pf\");\n";
    out << "    nom_process : 1;\n";
    out << "    nom_voltage : " << number(library.vdd) << ";\n";
    out << "    nom_temperature : " << number(library.temp_c) << ";\n";
    out << "    default_max_transition : " << number(defaults.max_transition_ps * 1e-3) << ";\n";
    out << "    default_input_pin_cap : " << number(defaults.input_pin_cap_ff * 1e-3) << ";\n";
    out << "    default_inout_pin_cap : " << number(defaults.inout_pin_cap_ff * 1e-3) << ";\n";
    out << "    default_output_pin_cap : " << number(defaults.output_pin_cap_ff * 1e-3) << ";\n";
    out << "    default_fanout_load : " << number(defaults.fanout_load) << ";\n";
    out << "    default_cell_leakage_power : " << number(defaults.cell_leakage_power_nw) << ";\n";
    out << "    default_leakage_power_density : " << number(defaults.leakage_power_density_nw_per_um2) << ";\n";
    out << "    operating_conditions (\"" << library.operating_conditions << "\") {\n";
    out << "        process : 1;\n";
    out << "        voltage : " << number(library.vdd) << ";\n";
    out << "        temperature : " << number(library.temp_c) << ";\n";
    out << "    }\n";
    out << "    default_operating_conditions : \"" << library.operating_conditions << "\";\n";
    for (const char* edge : {"rise", "fall"}) {
        out << "    input_threshold_pct_" << edge << " : 50;\n";
        out << "    output_threshold_pct_" << edge << " : 50;\n";
        out << "    slew_lower_threshold_pct_" << edge << " : 20;\n";
        out << "    slew_upper_threshold_pct_" << edge << " : 80;\n";
    }
    out << "    slew_derate_from_library : 1;\n";
    out << "    voltage_map (\"VPWR\", " << number(library.vdd) << ");\n";
    out << "    voltage_map (\"VPB\", " << number(library.vdd) << ");\n";
    out << "    voltage_map (\"VGND\", 0);\n";
    out << "    voltage_map (\"VNB\", 0);\n";

    for (const auto& cell : library.cells) {
        const Table& grid = cell_grid(cell);
        out << "    lu_table_template (\"" << template_name(cell) << "\") {\n";
        out << "        variable_1 : \"input_net_transition\";\n";
        out << "        variable_2 : \"total_output_net_capacitance\";\n";
        out << "        index_1 (\"" << list(grid.transitions_ps, 1e-3) << "\");\n";
        out << "        index_2 (\"" << list(grid.loads_ff, 1e-3) << "\");\n";
        out << "    }\n";
        out << "    power_lut_template (\"" << power_template_name(cell) << "\") {\n";
        out << "        variable_1 : \"input_transition_time\";\n";
        out << "        variable_2 : \"total_output_net_capacitance\";\n";
        out << "        index_1 (\"" << list(grid.transitions_ps, 1e-3) << "\");\n";
        out << "        index_2 (\"" << list(grid.loads_ff, 1e-3) << "\");\n";
        out << "    }\n";
    }

    for (const auto& cell : library.cells) {
        out << "    cell (\"" << cell.name << "\") {\n";
        out << "        area : " << number(cell.area_um2) << ";\n";
        out << "        cell_leakage_power : " << number(cell_leakage_nw(cell)) << ";\n";
        for (const auto& state : cell.leakage) {
            out << "        leakage_power () {\n";
            out << "            when : \"" << state.when << "\";\n";
            out << "            value : " << number(state.power_nw) << ";\n";
            out << "        }\n";
        }
        const std::pair<const char*, const char*> supplies[] = {
            {"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
        for (const auto& [name, type] : supplies) {
            out << "        pg_pin (\"" << name << "\") {\n";
            out << "            pg_type : \"" << type << "\";\n";
            out << "            voltage_name : \"" << name << "\";\n";
            out << "        }\n";
        }
        for (const auto& pin : cell.inputs) {
            out << "        pin (\"" << pin.name << "\") {\n";
            out << "            direction : \"input\";\n";
            out << "            related_ground_pin : \"VGND\";\n";
            out << "            related_power_pin : \"VPWR\";\n";
            out << "            capacitance : " << number(pin_capacitance_ff(pin) * 1e-3) << ";\n";
            out << "            rise_capacitance : " << number(pin.rise_capacitance_ff * 1e-3) << ";\n";
            out << "            fall_capacitance : " << number(pin.fall_capacitance_ff * 1e-3) << ";\n";
            out << "            max_transition : " << number(pin.max_transition_ps * 1e-3) << ";\n";
            out << "        }\n";
        }
        const OutputPin& pin = cell.output;
        out << "        pin (\"" << pin.name << "\") {\n";
        out << "            direction : \"output\";\n";
        out << "            function : \"" << pin.function << "\";\n";
        out << "            related_ground_pin : \"VGND\";\n";
        out << "            related_power_pin : \"VPWR\";\n";
        out << "            max_capacitance : " << number(pin.max_capacitance_ff * 1e-3) << ";\n";
        for (const auto& arc : pin.arcs) {
            out << "            timing () {\n";
            out << "                related_pin : \"" << arc.related_pin << "\";\n";
            if (!arc.when.empty())
                out << "                when : \"" << arc.when << "\";\n";
            out << "                timing_sense : \"" << arc.timing_sense << "\";\n";
            out << "                timing_type : \"combinational\";\n";
            std::ostringstream tables;
            write_table(tables, "cell_rise", template_name(cell), arc.cell_rise);
            write_table(tables, "rise_transition", template_name(cell), arc.rise_transition);
            write_table(tables, "cell_fall", template_name(cell), arc.cell_fall);
            write_table(tables, "fall_transition", template_name(cell), arc.fall_transition);
            write_indented(out, tables.str());
            out << "            }\n";
        }
        for (const auto& arc : pin.arcs) {
            out << "            internal_power () {\n";
            out << "                related_pin : \"" << arc.related_pin << "\";\n";
            if (!arc.when.empty())
                out << "                when : \"" << arc.when << "\";\n";
            std::ostringstream tables;
            write_table(tables, "rise_power", power_template_name(cell), arc.rise_power);
            write_table(tables, "fall_power", power_template_name(cell), arc.fall_power);
            write_indented(out, tables.str());
            out << "            }\n";
        }
        out << "        }\n";
        out << "    }\n";
    }
    out << "}\n";
    return out.str();
}

}  // namespace zoset::liberty
