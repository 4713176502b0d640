// Quantities with units at the interfaces (fC, ps, fF, V)
#pragma once

#include <stdexcept>
#include <string>

namespace zoset {

struct UnitError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

enum class Dimension { Charge, Time, Capacitance, Voltage, Temperature };

// Parses "150fC", "0.15 pC", "5fF", "150ps", "1.8V", "25C" and returns the value
// in the interface unit of its dimension (fC, ps, fF, V, degrees C). A number
// without a unit, or with a unit of another dimension, throws UnitError.
double parse_quantity(const std::string& text, Dimension dimension);

const char* unit_name(Dimension dimension);

}  // namespace zoset
