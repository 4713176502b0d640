// Timing and power tables of a cell read back from a Liberty's text
#pragma once

#include "liberty/writer.hpp"

#include <string>
#include <vector>

namespace zoset::liberty {

// The timing groups of the output pin of a cell whose related_pin names the
// given pin, in the order of the text, each with its four tables in ps and fF.
// The factors come from the library's time_unit (1ns or 1ps) and
// capacitive_load_unit ((1,pf) or (1,ff)); any other or a missing unit throws.
// A table takes index_1 and index_2 from its own group or else from its
// lu_table_template, whose variables must be input_net_transition then
// total_output_net_capacitance. timing_sense and when stay empty where the
// group has none. A missing cell, pin, related pin, table or template, a
// garbled number, a values row of the wrong length and a table that fails
// check_table throw LibertyError naming the cell, pin and table.
std::vector<Arc> read_timing_groups(const std::string& liberty_text, const std::string& cell, const std::string& output,
                           const std::string& related_pin);

// The internal_power groups of the output pin whose related_pin names the
// given pin, each with its rise_power and fall_power in fJ (the library's
// capacitive_load_unit times its voltage_unit squared, which is 1V or 1mV)
// and its when, the timing tables left empty. A table takes its axes as a
// timing table does, from a power_lut_template whose variables are
// input_transition_time then total_output_net_capacitance. A missing voltage
// unit or group and every fault that read_timing_groups refuses throw
// LibertyError.
std::vector<Arc> read_power_groups(const std::string& liberty_text, const std::string& cell, const std::string& output,
                                   const std::string& related_pin);

}  // namespace zoset::liberty
