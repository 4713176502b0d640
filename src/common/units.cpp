#include "common/units.hpp"

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <map>

namespace zoset {

namespace {

struct Scale {
    Dimension dimension;
    double factor;
};

const std::map<std::string, Scale>& units()
{
    static const std::map<std::string, Scale> table = {
        {"aC", {Dimension::Charge, 1e-3}},      {"fC", {Dimension::Charge, 1.0}},
        {"pC", {Dimension::Charge, 1e3}},       {"fs", {Dimension::Time, 1e-3}},
        {"ps", {Dimension::Time, 1.0}},         {"ns", {Dimension::Time, 1e3}},
        {"aF", {Dimension::Capacitance, 1e-3}}, {"fF", {Dimension::Capacitance, 1.0}},
        {"pF", {Dimension::Capacitance, 1e3}},  {"mV", {Dimension::Voltage, 1e-3}},
        {"V", {Dimension::Voltage, 1.0}},       {"C", {Dimension::Temperature, 1.0}},
        {"degC", {Dimension::Temperature, 1.0}},
    };
    return table;
}

}  // namespace

const char* unit_name(Dimension dimension)
{
    switch (dimension) {
    case Dimension::Charge: return "fC";
    case Dimension::Time: return "ps";
    case Dimension::Capacitance: return "fF";
    case Dimension::Voltage: return "V";
    case Dimension::Temperature: return "C";
    }
    return "?";
}

double parse_quantity(const std::string& text, Dimension dimension)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    double value = std::strtod(begin, &end);
    if (end == begin || !std::isfinite(value) || std::string(begin, static_cast<const char*>(end)).find_first_of("xXnN") != std::string::npos)
        throw UnitError("not a number: '" + text + "'");

    std::string unit(end);
    while (!unit.empty() && std::isspace(static_cast<unsigned char>(unit.front())))
        unit.erase(unit.begin());
    while (!unit.empty() && std::isspace(static_cast<unsigned char>(unit.back())))
        unit.pop_back();
    if (unit.empty())
        throw UnitError("'" + text + "' has no unit (expected " + unit_name(dimension) + ")");

    auto found = units().find(unit);
    if (found == units().end())
        throw UnitError("'" + text + "' has an unknown unit '" + unit + "'");
    if (found->second.dimension != dimension)
        throw UnitError("'" + text + "' is not in a unit of " + unit_name(dimension));
    double converted = value * found->second.factor;
    if (dimension == Dimension::Temperature && converted < -273.15)
        throw UnitError("'" + text + "' is below absolute zero (-273.15 C)");
    return converted;
}

}  // namespace zoset
