// OpenSTA's full path report and the tools' logs
#pragma once

#include <filesystem>
#include <optional>
#include <string>
#include <vector>

namespace zoset::flow {

enum class Edge { Rise, Fall };

struct PathPoint {
    std::string pin;                 // "b[0]" for a port, "_41_/B" for an instance pin
    std::string instance;            // "_41_", empty for a port
    std::string cell;                // "zs_nand2_1", empty for a port
    bool port = false;               // "(in)" or "(out)"
    Edge edge = Edge::Rise;          // ^ rise, v fall
    double arrival_ns = 0;           // Time column
    double delay_ns = 0;             // Delay column
    double slew_ns = 0;
    std::optional<double> cap_pf;    // where the Cap column holds a value
};

struct TimedPath {
    std::string startpoint, endpoint;
    std::string path_type;           // "max" or "min"
    double input_delay_ns = 0;       // the "input external delay" row
    double arrival_ns = 0;           // data arrival time
    double required_ns = 0;
    double slack_ns = 0;
    std::vector<PathPoint> points;   // the input port first, the output port last
};

// Every path of a report_checks -format full -fields {slew cap input_pins} report, in its order.
// Lines before the first Startpoint (OpenSTA's banner) are skipped unless they are a path's own.
// Any other line that is not understood, a report without a path, a path without its arrival,
// required time or slack, a point list that does not run from an input port to an output port, a
// number that is not finite, a Time that is not the previous Time plus its Delay within 0.00015 ns,
// or a summary or slack that does not follow from the arrival and required times throws FlowError
// naming the line number and text. A missing file throws too.
std::vector<TimedPath> read_sta_report(const std::string& text, const std::string& what);
std::vector<TimedPath> read_sta_report(const std::filesystem::path& file);

// A plain decimal number ("0.0042", "-0.6081", "2", "5e-3"), or nothing for any other text and
// for a value that overflows
std::optional<double> decimal_number(const std::string& text);

// Lines of a tool's log that start with the word Warning or Error in any case (Yosys writes
// "ERROR:"), also after leading spaces or a leading "ABC: ", and ABC's "** cmd error" lines
std::vector<std::string> complaints(const std::string& log_text);

// Throws FlowError naming the tool and quoting every complaint other than the expected lines,
// which are compared whole after leading spaces; a missing or empty log throws too
void check_tool_log(const std::filesystem::path& log, const std::string& tool,
                    const std::vector<std::string>& expected = {});

}  // namespace zoset::flow
