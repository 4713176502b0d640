#include "liberty/tables.hpp"

#include "liberty/nldm_grid.hpp"
#include "liberty/reader.hpp"

#include <cmath>
#include <cstdlib>
#include <optional>
#include <regex>
#include <sstream>

namespace zoset::liberty {

namespace {

struct Units {
    double time_ps = 0;
    double load_ff = 0;
    double energy_fj = 0;       // load unit times voltage unit squared; 0 where the voltage unit is not read
};

// What a table's template must be and the factor of its values
struct TableKind {
    const char* template_group;
    const char* first_variable;
    double value_factor;
};

bool is_space(char c) { return c == ' ' || c == '\t' || c == '\n' || c == '\r'; }

std::string trimmed(const std::string& text)
{
    std::size_t first = 0, last = text.size();
    while (first < last && is_space(text[first]))
        ++first;
    while (last > first && is_space(text[last - 1]))
        --last;
    return text.substr(first, last - first);
}

// Comments are blanked before any search, so that a group or attribute inside
// one is never read
std::string without_comments(const std::string& text)
{
    std::string result = text;
    std::size_t open = result.find("/*");
    while (open != std::string::npos) {
        std::size_t close = result.find("*/", open + 2);
        if (close == std::string::npos)
            throw LibertyError("the Liberty has a comment that is not closed");
        for (std::size_t k = open; k < close + 2; ++k)
            if (result[k] != '\n')
                result[k] = ' ';
        open = result.find("/*", close + 2);
    }
    return result;
}

double parse_number(const std::string& token, const std::string& where)
{
    std::string text = trimmed(token);
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
        throw LibertyError(where + ": garbled number '" + text + "'");
    return value;
}

// The one match of pattern in text; none or two throw
std::optional<std::smatch> only_match(const std::string& text, const std::regex& pattern, const std::string& name,
                                      const std::string& where, bool required)
{
    std::optional<std::smatch> result;
    for (auto match = std::sregex_iterator(text.begin(), text.end(), pattern); match != std::sregex_iterator();
         ++match) {
        if (result)
            throw LibertyError(where + ": " + name + " appears twice");
        result = *match;
    }
    if (!result && required)
        throw LibertyError(where + ": no " + name);
    return result;
}

Units read_units(const std::string& text, const std::string& where)
{
    static const std::regex time_unit(R"re(\btime_unit\s*:\s*("([^"]*)"|([^;\s]*))\s*;)re");
    static const std::regex load_unit(R"re(\bcapacitive_load_unit\s*\(([^)]*)\))re");

    Units units;
    std::smatch time = *only_match(text, time_unit, "time_unit", where, true);
    std::string time_text = trimmed(time[2].matched ? time[2].str() : time[3].str());
    if (time_text == "1ns")
        units.time_ps = 1000;
    else if (time_text == "1ps")
        units.time_ps = 1;
    else
        throw LibertyError(where + ": time_unit '" + time_text + "' is neither 1ns nor 1ps");

    std::smatch load = *only_match(text, load_unit, "capacitive_load_unit", where, true);
    std::string load_text = load[1].str();
    std::size_t comma = load_text.find(',');
    std::string scale = trimmed(load_text.substr(0, comma));
    std::string unit = comma == std::string::npos ? "" : trimmed(load_text.substr(comma + 1));
    if (unit.size() >= 2 && unit.front() == '"' && unit.back() == '"')
        unit = trimmed(unit.substr(1, unit.size() - 2));
    if (scale == "1" && unit == "pf")
        units.load_ff = 1000;
    else if (scale == "1" && unit == "ff")
        units.load_ff = 1;
    else
        throw LibertyError(where + ": capacitive_load_unit (" + trimmed(load_text) +
                           ") is neither (1,pf) nor (1,ff)");

    static const std::regex voltage_unit(R"re(\bvoltage_unit\s*:\s*("([^"]*)"|([^;\s]*))\s*;)re");
    auto voltage = only_match(text, voltage_unit, "voltage_unit", where, false);
    if (voltage) {
        std::string voltage_text = trimmed((*voltage)[2].matched ? (*voltage)[2].str() : (*voltage)[3].str());
        if (voltage_text == "1V")
            units.energy_fj = units.load_ff;
        else if (voltage_text == "1mV")
            units.energy_fj = units.load_ff * 1e-6;
        else
            throw LibertyError(where + ": voltage_unit '" + voltage_text + "' is neither 1V nor 1mV");
    }
    return units;
}

// The quoted strings of a complex attribute such as values ("1, 2", "3, 4"),
// line continuations allowed, or nothing where the group lacks it
std::optional<std::vector<std::string>> quoted_strings(const std::string& group, const std::string& attribute,
                                                       const std::string& where)
{
    const std::regex head("\\b" + attribute + "\\s*\\(");
    std::smatch found;
    if (!std::regex_search(group, found, head))
        return std::nullopt;
    std::string rest = found.suffix().str();
    if (std::regex_search(rest, head))
        throw LibertyError(where + ": " + attribute + " appears twice");

    auto garbled = [&] { return LibertyError(where + ": garbled " + attribute); };
    auto skip = [&](std::size_t k) {
        while (k < rest.size() && (is_space(rest[k]) || rest[k] == '\\'))
            ++k;
        return k;
    };
    std::vector<std::string> strings;
    std::size_t k = skip(0);
    while (true) {
        if (k >= rest.size() || rest[k] != '"')
            throw garbled();
        std::size_t close = rest.find('"', k + 1);
        if (close == std::string::npos)
            throw garbled();
        strings.push_back(rest.substr(k + 1, close - k - 1));
        k = skip(close + 1);
        if (k < rest.size() && rest[k] == ')')
            return strings;
        if (k >= rest.size() || rest[k] != ',')
            throw garbled();
        k = skip(k + 1);
    }
}

std::vector<double> number_list(const std::string& text, const std::string& where)
{
    std::vector<double> numbers;
    std::istringstream items(text);
    std::string item;
    while (std::getline(items, item, ','))
        numbers.push_back(parse_number(item, where));
    if (text.empty() || text.back() == ',')
        throw LibertyError(where + ": garbled list '" + text + "'");
    return numbers;
}

std::optional<std::vector<double>> index_of(const std::string& group, const std::string& attribute,
                                            const std::string& where)
{
    auto strings = quoted_strings(group, attribute, where);
    if (!strings)
        return std::nullopt;
    if (strings->size() != 1)
        throw LibertyError(where + ": " + attribute + " holds " + std::to_string(strings->size()) +
                           " strings instead of one");
    return number_list(strings->front(), where + " " + attribute);
}

std::string template_variable(const std::string& group, int number, const std::string& where)
{
    const std::regex variable("\\bvariable_" + std::to_string(number) + R"re(\s*:\s*("([^"]*)"|([^;\s]*))\s*;)re");
    auto found = only_match(group, variable, "variable_" + std::to_string(number), where, false);
    if (!found)
        return "";
    return trimmed((*found)[2].matched ? (*found)[2].str() : (*found)[3].str());
}

Table read_table(const std::string& library, const std::string& timing, const std::string& name, const Units& units,
                 const TableKind& kind, const std::string& where)
{
    const std::regex head("\\b" + name + R"re(\s*\(\s*("([^"]*)"|([^)\s]*))\s*\))re");
    auto found = only_match(timing, head, name + " group", where, true);
    std::string template_name = (*found)[2].matched ? (*found)[2].str() : (*found)[3].str();
    std::string group = group_text(timing, static_cast<std::size_t>(found->position()), where);

    // Template variables
    std::size_t template_head =
        template_name.empty() ? std::string::npos : find_group(library, kind.template_group, template_name);
    if (template_head == std::string::npos)
        throw LibertyError(where + ": no " + kind.template_group + " '" + template_name + "'");
    std::string template_where = where + ", " + kind.template_group + " " + template_name;
    std::string lu_template = group_text(library, template_head, template_where);
    std::string first = template_variable(lu_template, 1, template_where);
    std::string second = template_variable(lu_template, 2, template_where);
    std::string third = template_variable(lu_template, 3, template_where);
    if (first != kind.first_variable || second != "total_output_net_capacitance" || !third.empty())
        throw LibertyError(template_where + ": variables '" + first + "', '" + second + "'" +
                           (third.empty() ? "" : ", '" + third + "'") + " are not " + kind.first_variable +
                           " then total_output_net_capacitance");

    // Axes from the table, else from the template
    Table table;
    const std::pair<const char*, std::vector<double>*> axes[] = {{"index_1", &table.transitions_ps},
                                                                 {"index_2", &table.loads_ff}};
    for (const auto& [attribute, axis] : axes) {
        auto own = index_of(group, attribute, where);
        auto entries = own ? own : index_of(lu_template, attribute, template_where);
        if (!entries)
            throw LibertyError(where + ": no " + attribute + " in the table or its lu_table_template");
        *axis = *entries;
    }

    // Values
    auto rows = quoted_strings(group, "values", where);
    if (!rows)
        throw LibertyError(where + ": no values");
    for (const auto& row : *rows)
        table.values_ps.push_back(number_list(row, where + " values"));

    // Units
    for (double& value : table.transitions_ps)
        value *= units.time_ps;
    for (double& value : table.loads_ff)
        value *= units.load_ff;
    for (auto& row : table.values_ps)
        for (double& value : row)
            value *= kind.value_factor;

    try {
        check_table(table);
    } catch (const LibertyError& error) {
        throw LibertyError(where + ": " + error.what());
    }
    return table;
}

std::string attribute_text(const std::string& group, const std::string& name, const std::string& where)
{
    const std::regex attribute("\\b" + name + R"re(\s*:\s*("([^"]*)"|([^;\s]*))\s*;)re");
    auto found = only_match(group, attribute, name, where, false);
    if (!found)
        return "";
    return trimmed((*found)[2].matched ? (*found)[2].str() : (*found)[3].str());
}

bool names_pin(const std::string& related, const std::string& pin)
{
    std::istringstream names(related);
    std::string name;
    while (names >> name)
        if (name == pin)
            return true;
    return false;
}

}  // namespace

// The library without comments and the text of the cell's pin
std::pair<std::string, std::string> library_and_pin(const std::string& liberty_text, const std::string& cell,
                                                    const std::string& output, const std::string& where)
{
    std::string library;
    try {
        library = without_comments(liberty_text);
    } catch (const LibertyError& error) {
        throw LibertyError(where + ": " + error.what());
    }
    std::size_t cell_head = find_cell(library, cell);
    if (cell_head == std::string::npos)
        throw LibertyError(where + ": no such cell in the Liberty");
    std::string body = group_text(library, cell_head, where);
    std::size_t pin_head = find_group(body, "pin", output);
    if (pin_head == std::string::npos)
        throw LibertyError(where + ": the cell has no such pin");
    return {library, group_text(body, pin_head, where)};
}

// The texts of the pin's groups named keyword whose related_pin names the given pin
std::vector<std::string> related_groups(const std::string& pin, const std::string& keyword,
                                        const std::string& related_pin, const std::string& where)
{
    std::vector<std::string> groups;
    const std::regex head("\\b" + keyword + R"(\s*\([^)]*\)\s*\{)");
    for (auto match = std::sregex_iterator(pin.begin(), pin.end(), head); match != std::sregex_iterator(); ++match) {
        std::string group = group_text(pin, static_cast<std::size_t>(match->position()), where);
        std::string related = attribute_text(group, "related_pin", where);
        if (related.empty())
            throw LibertyError(where + ": a " + keyword + " group of the pin has no related_pin");
        if (names_pin(related, related_pin))
            groups.push_back(group);
    }
    return groups;
}

std::vector<Arc> read_timing_groups(const std::string& liberty_text, const std::string& cell, const std::string& output,
                           const std::string& related_pin)
{
    const std::string where = "cell " + cell + ", pin " + output + ", related pin " + related_pin;
    auto [library, pin] = library_and_pin(liberty_text, cell, output, where);
    Units units = read_units(library, where);

    std::vector<Arc> arcs;
    for (const auto& timing : related_groups(pin, "timing", related_pin, where)) {

        Arc arc;
        arc.related_pin = related_pin;
        arc.when = attribute_text(timing, "when", where);
        arc.timing_sense = attribute_text(timing, "timing_sense", where);
        std::string arc_where = where + (arc.when.empty() ? "" : ", when " + arc.when) + ", ";
        const TableKind kind{"lu_table_template", "input_net_transition", units.time_ps};
        arc.cell_rise = read_table(library, timing, "cell_rise", units, kind, arc_where + "cell_rise");
        arc.cell_fall = read_table(library, timing, "cell_fall", units, kind, arc_where + "cell_fall");
        arc.rise_transition =
            read_table(library, timing, "rise_transition", units, kind, arc_where + "rise_transition");
        arc.fall_transition =
            read_table(library, timing, "fall_transition", units, kind, arc_where + "fall_transition");
        arcs.push_back(arc);
    }
    if (arcs.empty())
        throw LibertyError(where + ": the pin has no timing group with that related_pin");
    return arcs;
}

std::vector<Arc> read_power_groups(const std::string& liberty_text, const std::string& cell, const std::string& output,
                                   const std::string& related_pin)
{
    const std::string where = "cell " + cell + ", pin " + output + ", related pin " + related_pin;
    auto [library, pin] = library_and_pin(liberty_text, cell, output, where);
    Units units = read_units(library, where);
    if (units.energy_fj == 0)
        throw LibertyError(where + ": no voltage_unit");

    std::vector<Arc> arcs;
    for (const auto& group : related_groups(pin, "internal_power", related_pin, where)) {
        Arc arc;
        arc.related_pin = related_pin;
        arc.when = attribute_text(group, "when", where);
        std::string arc_where = where + (arc.when.empty() ? "" : ", when " + arc.when) + ", ";
        const TableKind kind{"power_lut_template", "input_transition_time", units.energy_fj};
        arc.rise_power = read_table(library, group, "rise_power", units, kind, arc_where + "rise_power");
        arc.fall_power = read_table(library, group, "fall_power", units, kind, arc_where + "fall_power");
        arcs.push_back(arc);
    }
    if (arcs.empty())
        throw LibertyError(where + ": the pin has no internal_power group with that related_pin");
    return arcs;
}

}  // namespace zoset::liberty
