#include "flow/error.hpp"
#include "flow/sdc.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>
#include <vector>

using namespace zoset::flow;
namespace fs = std::filesystem;

namespace {

fs::path case_file(const std::string& name)
{
    return fs::path(ZOSET_SOURCE_DIR) / "tests" / "cases" / "flow" / "report" / name;
}

const std::vector<std::string> base_lines{
    "create_clock -name vclk -period 2.0",
    "set_input_delay 0.0 -clock vclk [all_inputs]",
    "set_output_delay 0.0 -clock vclk [all_outputs]",
    "set_input_transition 0.05 [all_inputs]",
    "set_load 0.005 [all_outputs]",
};

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

// The base with `line` added at its end
std::string with_line(const std::string& line)
{
    return joined(base_lines) + line + "\n";
}

std::string failure(const std::string& text)
{
    try {
        read_sdc_text(text, "test.sdc");
    } catch (const FlowError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no FlowError for\n" << text;
    return "";
}

// Refused on the given line, whose number and text the message names
void expect_refused(const std::string& text, std::size_t line_number, const std::string& line,
                    const std::string& reason)
{
    std::string message = failure(text);
    EXPECT_NE(message.find("test.sdc line " + std::to_string(line_number) + ": "), std::string::npos) << message;
    EXPECT_NE(message.find("\"" + line + "\""), std::string::npos) << message;
    EXPECT_NE(message.find(reason), std::string::npos) << message;
}

void expect_refused_last(const std::string& line, const std::string& reason)
{
    expect_refused(with_line(line), base_lines.size() + 1, line, reason);
}

}  // namespace

TEST(FlowSdc, ReadsTheSubset)
{
    Constraints sdc = read_sdc(case_file("plain.sdc"));
    EXPECT_EQ(sdc.clock, "vclk");
    EXPECT_DOUBLE_EQ(sdc.period_ns, 2.0);
    EXPECT_DOUBLE_EQ(sdc.input_delay_ns, 0.0);
    EXPECT_DOUBLE_EQ(sdc.output_delay_ns, 0.0);
    EXPECT_DOUBLE_EQ(sdc.input_transition_ns, 0.05);
    EXPECT_DOUBLE_EQ(sdc.output_load_pf, 0.005);
    EXPECT_TRUE(sdc.port_transition_ns.empty());
    EXPECT_TRUE(sdc.port_load_pf.empty());
    EXPECT_DOUBLE_EQ(input_transition_ns(sdc, "a[0]"), 0.05);
    EXPECT_DOUBLE_EQ(output_load_pf(sdc, "cout"), 0.005);
}

TEST(FlowSdc, ReadsPortOverridesAndOptionsInEitherOrder)
{
    Constraints sdc = read_sdc(case_file("delays.sdc"));
    EXPECT_EQ(sdc.clock, "vclk");
    EXPECT_DOUBLE_EQ(sdc.period_ns, 0.3);
    EXPECT_DOUBLE_EQ(sdc.input_delay_ns, 0.1);
    EXPECT_DOUBLE_EQ(sdc.output_delay_ns, 0.2);
    EXPECT_DOUBLE_EQ(input_transition_ns(sdc, "a[0]"), 0.2);
    EXPECT_DOUBLE_EQ(input_transition_ns(sdc, "b[0]"), 0.2);
    EXPECT_DOUBLE_EQ(input_transition_ns(sdc, "a[1]"), 0.05);
    EXPECT_DOUBLE_EQ(output_load_pf(sdc, "sum[3]"), 0.030);
    EXPECT_DOUBLE_EQ(output_load_pf(sdc, "cout"), 0.030);
    EXPECT_DOUBLE_EQ(output_load_pf(sdc, "sum[0]"), 0.005);

    Constraints moved = read_sdc_text("set_input_transition 0.05 [all_inputs]\n"
                                      "create_clock -period 2.5 -name clk_a\n"
                                      "set_output_delay -clock clk_a 0.3 [all_outputs]\n"
                                      "set_load 0.005 [all_outputs]\n"
                                      "set_input_delay -clock clk_a 0.4 [all_inputs]\n",
                                      "moved.sdc");
    EXPECT_EQ(moved.clock, "clk_a");
    EXPECT_DOUBLE_EQ(moved.period_ns, 2.5);
    EXPECT_DOUBLE_EQ(moved.input_delay_ns, 0.4);
    EXPECT_DOUBLE_EQ(moved.output_delay_ns, 0.3);
}

TEST(FlowSdc, LaterCommandWinsInBothOrders)
{
    const std::string all_loads = "set_load 0.005 [all_outputs]";
    const std::string port_load = "set_load 0.030 [get_ports {y[0] y[1]}]";
    Constraints port_last = read_sdc_text(with_line(all_loads) + port_load + "\n", "port_last");
    EXPECT_DOUBLE_EQ(output_load_pf(port_last, "y[0]"), 0.030);
    EXPECT_DOUBLE_EQ(output_load_pf(port_last, "y[1]"), 0.030);
    EXPECT_DOUBLE_EQ(output_load_pf(port_last, "y[2]"), 0.005);
    Constraints all_last = read_sdc_text(with_line(port_load) + all_loads + "\n", "all_last");
    EXPECT_DOUBLE_EQ(output_load_pf(all_last, "y[0]"), 0.005);
    EXPECT_TRUE(all_last.port_load_pf.empty());

    const std::string all_slews = "set_input_transition 0.05 [all_inputs]";
    const std::string port_slew = "set_input_transition 0.2 [get_ports {a}]";
    Constraints slew_port_last = read_sdc_text(with_line(all_slews) + port_slew + "\n", "slew_port_last");
    EXPECT_DOUBLE_EQ(input_transition_ns(slew_port_last, "a"), 0.2);
    EXPECT_DOUBLE_EQ(input_transition_ns(slew_port_last, "b"), 0.05);
    Constraints slew_all_last = read_sdc_text(with_line(port_slew) + all_slews + "\n", "slew_all_last");
    EXPECT_DOUBLE_EQ(input_transition_ns(slew_all_last, "a"), 0.05);

    // Two commands on one port
    const std::string first = "set_load 0.010 [get_ports {z}]";
    const std::string second = "set_load 0.020 [get_ports {z}]";
    EXPECT_DOUBLE_EQ(output_load_pf(read_sdc_text(with_line(first) + second + "\n", "a"), "z"), 0.020);
    EXPECT_DOUBLE_EQ(output_load_pf(read_sdc_text(with_line(second) + first + "\n", "b"), "z"), 0.010);

    // Repeated delays: the later one holds
    Constraints delays = read_sdc_text(with_line("set_input_delay 0.25 -clock vclk [all_inputs]"), "delays");
    EXPECT_DOUBLE_EQ(delays.input_delay_ns, 0.25);
}

TEST(FlowSdc, CommentsBlankLinesAndWindowsLineEnds)
{
    std::string text = "# constraints\n\n   # an indented comment\n";
    for (const std::string& line : base_lines)
        text += "  " + line + "  \r\n";
    Constraints sdc = read_sdc_text(text, "comments");
    EXPECT_DOUBLE_EQ(sdc.output_load_pf, 0.005);
}

TEST(FlowSdc, OtherCommandsOptionsAndFormsAreRefused)
{
    expect_refused_last("set_max_delay 1.0 -from [all_inputs] -to [all_outputs]", "command set_max_delay");
    expect_refused_last("set_units -time ns", "command set_units");
    expect_refused_last("set_input_delay 0.0 -clock vclk -add_delay [all_inputs]", "option -add_delay");
    expect_refused_last("set_load -pin_load 0.005 [all_outputs]", "option -pin_load");
    expect_refused_last("set_input_delay 0.0 -clock vclk [get_ports {a}]", "applies to [all_inputs] only");
    expect_refused_last("set_output_delay 0.0 -clock vclk [all_inputs]", "applies to [all_outputs] only");
    expect_refused_last("set_load 0.005 [all_inputs]", "applies to [all_outputs] or [get_ports {...}] only");
    expect_refused_last("set_input_transition 0.05 [all_outputs]", "applies to [all_inputs]");
    expect_refused_last("set_load 0.005 [get_ports y]", "is not [all_inputs], [all_outputs] or [get_ports {...}]");
    expect_refused_last("set_load 0.005 [get_pins {u1/A}]", "is not [all_inputs]");
    expect_refused_last("set_load 0.005 [get_ports {y*}]", "not a plain port name");
    expect_refused_last("set_load 0.005 [get_ports {}]", "names no port");
    expect_refused_last("set_load 0.005 all_outputs", "stands where");
    expect_refused_last("set_load 0.005 [all_outputs] [all_outputs]", "takes a load");
    expect_refused_last("set_load 0.005", "takes a load");
    expect_refused_last("set_load 0.005 [all_outputs] # outputs", "a comment needs a line of its own");
    expect_refused_last("set_load 0.005 [all_outputs];", "character ;");
    expect_refused_last("set_load \"0.005\" [all_outputs]", "character \"");
    expect_refused_last("set_load $load [all_outputs]", "character $");
    expect_refused_last("set_load 0.005 \\", "character \\");
    expect_refused_last("set_load 0.005 [all_outputs", "not closed");
    expect_refused_last("set_load 0.005 [get_ports [all_outputs]]", "bracket inside a bracket");
    expect_refused_last("set_load 0.005 [all_outputs]x", "joined");
    expect_refused_last("[all_outputs] 0.005", "must start with a command");
    expect_refused_last("set_input_delay 0.0 [all_inputs]", "needs -clock");
    expect_refused_last("set_input_delay 0.0 -clock [all_inputs]", "has no value");
    expect_refused_last("create_clock -name vclk -period 2.0", "a second create_clock");
}

TEST(FlowSdc, ClockFormsAreRefused)
{
    std::vector<std::pair<std::string, std::string>> cases{
        {"create_clock -name vclk -period 2.0 -waveform {0 1}", "braces or brackets in a word"},
        {"create_clock -name vclk -period 2.0 -period 3.0", "given twice"},
        {"create_clock -name vclk", "needs -name and -period"},
        {"create_clock -period 2.0", "needs -name and -period"},
        {"create_clock -name vclk -period", "has no value"},
        {"create_clock -name vclk -period 2.0 [get_ports {clk}]", "takes no ports"},
        {"create_clock -name v.clk -period 2.0", "not a plain clock name"},
    };
    for (const auto& [line, reason] : cases) {
        std::vector<std::string> lines = base_lines;
        lines[0] = line;
        expect_refused(joined(lines), 1, line, reason);
    }
}

TEST(FlowSdc, ValuesPastTheirLimitsAreRefused)
{
    expect_refused_last("set_load -0.001 [all_outputs]", "the load -0.001 is negative");
    expect_refused_last("set_input_transition -0.001 [get_ports {a}]", "the transition -0.001 is negative");
    expect_refused_last("set_input_delay -0.1 -clock vclk [all_inputs]", "the delay -0.1 is negative");
    expect_refused_last("set_output_delay -0.1 -clock vclk [all_outputs]", "the delay -0.1 is negative");
    for (const std::string value : {"nan", "inf", "1e999", "0x10", "abc", "1.0ns", "1,5"})
        expect_refused_last("set_input_transition " + value + " [all_inputs]", "is not a finite number");

    // Zero is the limit of a load and a delay, but a period must exceed it
    Constraints zero = read_sdc_text(with_line("set_load 0 [all_outputs]"), "zero");
    EXPECT_DOUBLE_EQ(zero.output_load_pf, 0.0);
    for (const std::string period : {"0", "0.0", "-0.001"}) {
        std::vector<std::string> lines = base_lines;
        lines[0] = "create_clock -name vclk -period " + period;
        expect_refused(joined(lines), 1, lines[0], period[0] == '-' ? "is negative" : "greater than zero");
    }
    std::vector<std::string> lines = base_lines;
    lines[0] = "create_clock -name vclk -period 0.001";
    EXPECT_DOUBLE_EQ(read_sdc_text(joined(lines), "short").period_ns, 0.001);
}

TEST(FlowSdc, DelayOnAnUnknownClockIsRefused)
{
    expect_refused_last("set_input_delay 0.0 -clock other [all_inputs]", "the clock other is not defined, only vclk");

    // A delay before create_clock
    std::vector<std::string> lines = base_lines;
    std::swap(lines[0], lines[2]);
    expect_refused(joined(lines), 1, lines[0], "no create_clock before this line");
}

TEST(FlowSdc, MissingCommandsAreRefused)
{
    const std::vector<std::pair<std::size_t, std::string>> cases{
        {0, "test.sdc has no create_clock"},
        {1, "test.sdc has no set_input_delay"},
        {2, "test.sdc has no set_output_delay"},
        {3, "test.sdc has no set_input_transition of [all_inputs]"},
        {4, "test.sdc has no set_load of [all_outputs]"},
    };
    for (const auto& [left_out, reason] : cases) {
        std::vector<std::string> lines;
        for (std::size_t k = 0; k < base_lines.size(); ++k)
            if (k != left_out && !(left_out == 0 && (k == 1 || k == 2)))
                lines.push_back(base_lines[k]);
        // A port's own value does not stand in for that of every port
        lines.push_back("set_input_transition 0.05 [get_ports {a}]");
        lines.push_back("set_load 0.005 [get_ports {y}]");
        EXPECT_EQ(failure(joined(lines)), reason);
    }
    EXPECT_EQ(failure("# only a comment\n"), "test.sdc has no create_clock");
}

TEST(FlowSdc, MissingAndEmptyFilesAreRefused)
{
    EXPECT_EQ(failure(""), "test.sdc is empty");
    EXPECT_EQ(failure(" \n\t\n"), "test.sdc is empty");

    ScratchFolder folder("zoset_flow_sdc");
    {
        std::ofstream(folder / "empty.sdc") << "";
        std::ofstream(folder / "good.sdc") << joined(base_lines);
    }
    EXPECT_DOUBLE_EQ(read_sdc(folder / "good.sdc").period_ns, 2.0);
    for (const char* name : {"missing.sdc", "empty.sdc"}) {
        try {
            read_sdc(folder / name);
            ADD_FAILURE() << name << " was read";
        } catch (const FlowError& error) {
            std::string message = error.what();
            EXPECT_NE(message.find(name), std::string::npos) << message;
            EXPECT_TRUE(message.find("is missing") != std::string::npos || message.find("is empty") != std::string::npos)
                << message;
        }
    }
    EXPECT_THROW(read_sdc(folder.path()), FlowError);
}
