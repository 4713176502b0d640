// The SDC subset of the flow
#pragma once

#include <filesystem>
#include <map>
#include <string>

namespace zoset::flow {

struct Constraints {
    std::string clock;
    double period_ns = 0;
    double input_delay_ns = 0;
    double output_delay_ns = 0;
    double input_transition_ns = 0;                    // [all_inputs]
    std::map<std::string, double> port_transition_ns;  // [get_ports {...}] overrides
    double output_load_pf = 0;                          // [all_outputs]
    std::map<std::string, double> port_load_pf;        // [get_ports {...}] overrides
};

// Reads exactly these commands, one a line, besides comment and blank lines. Options may come in
// any order, and a later command overrides an earlier one for its ports.
//     create_clock -name vclk -period 2.0
//     set_input_delay 0.0 -clock vclk [all_inputs]
//     set_output_delay 0.0 -clock vclk [all_outputs]
//     set_input_transition 0.05 [all_inputs]
//     set_input_transition 0.2 [get_ports {a[0] b[0]}]
//     set_load 0.005 [all_outputs]
//     set_load 0.030 [get_ports {y[0] y[1]}]
// Any other command, option or form, a second create_clock, a value that is not a finite
// non-negative number, a period of zero, a delay naming an unknown clock, and a missing file throw
// FlowError naming the line and its text. So do an empty file and one without the clock, either
// delay, the input transition of [all_inputs] or the load of [all_outputs].
Constraints read_sdc(const std::filesystem::path& file);
Constraints read_sdc_text(const std::string& text, const std::string& what);

// The port's own value where a [get_ports] command gave one, else that of all inputs or outputs
double input_transition_ns(const Constraints& sdc, const std::string& port);
double output_load_pf(const Constraints& sdc, const std::string& port);

}  // namespace zoset::flow
