#include "flow/error.hpp"
#include "flow/report.hpp"
#include "recorded.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using namespace zoset::flow;
namespace fs = std::filesystem;

namespace {

// Written by tests/cases/flow/report/reports.tcl (see its first lines)
fs::path case_file(const std::string& name)
{
    return fs::path(ZOSET_SOURCE_DIR) / "tests" / "cases" / "flow" / "report" / name;
}

std::string max_report()
{
    return slurp(case_file("max_full.rpt"));
}

std::string min_report()
{
    return slurp(case_file("min_full.rpt"));
}

// The text with the count-th occurrence (from 1) of `from` replaced
std::string replaced(std::string text, const std::string& from, const std::string& to, int count = 1)
{
    std::size_t at = std::string::npos;
    for (int k = 0; k < count; ++k) {
        at = text.find(from, at == std::string::npos ? 0 : at + 1);
        if (at == std::string::npos)
            throw std::runtime_error("the test text holds no '" + from + "' number " + std::to_string(count));
    }
    return text.replace(at, from.size(), to);
}

// The number of the first line that holds `fragment`
std::size_t line_of(const std::string& text, const std::string& fragment)
{
    std::size_t at = text.find(fragment);
    if (at == std::string::npos)
        throw std::runtime_error("the test text holds no '" + fragment + "'");
    return static_cast<std::size_t>(std::count(text.begin(), text.begin() + at, '\n')) + 1;
}

std::string failure(const std::function<void()>& call)
{
    try {
        call();
    } catch (const FlowError& error) {
        return error.what();
    }
    ADD_FAILURE() << "no FlowError";
    return "";
}

std::string report_failure(const std::string& text)
{
    return failure([&] { read_sta_report(text, "test.rpt"); });
}

// A refused report whose message names the line that holds `fragment`, its text and the reason
void expect_refused_at(const std::string& text, const std::string& fragment, const std::string& reason)
{
    std::string message = report_failure(text);
    std::size_t at = text.find(fragment);
    std::size_t start = text.rfind('\n', at);
    start = start == std::string::npos ? 0 : start + 1;
    std::string line_text = text.substr(start, text.find('\n', at) - start);
    EXPECT_NE(message.find("test.rpt line " + std::to_string(line_of(text, fragment)) + ": "), std::string::npos)
        << message;
    EXPECT_NE(message.find(line_text), std::string::npos) << message;
    EXPECT_NE(message.find(reason), std::string::npos) << message;
}

const std::string arrival_row = "   0.0084    0.0880    0.0869    0.0869 ^ _41_/Y (zs_nand2_1)";

}  // namespace

TEST(FlowReport, SampleHoldsThreePathsInOrder)
{
    std::vector<TimedPath> paths = read_sta_report(case_file("max_full.rpt"));
    ASSERT_EQ(paths.size(), 3u);
    const std::vector<std::string> starts{"b[0]", "a[0]", "b[0]"};
    const std::vector<double> arrivals{0.6081, 0.6014, 0.5921};
    const std::vector<double> slacks{1.3919, 1.3986, 1.4079};
    for (std::size_t k = 0; k < paths.size(); ++k) {
        EXPECT_EQ(paths[k].startpoint, starts[k]);
        EXPECT_EQ(paths[k].endpoint, "sum[3]");
        EXPECT_EQ(paths[k].path_type, "max");
        EXPECT_DOUBLE_EQ(paths[k].input_delay_ns, 0.0);
        EXPECT_DOUBLE_EQ(paths[k].arrival_ns, arrivals[k]);
        EXPECT_DOUBLE_EQ(paths[k].required_ns, 2.0);
        EXPECT_DOUBLE_EQ(paths[k].slack_ns, slacks[k]);
        EXPECT_EQ(paths[k].points.size(), 22u);
    }
    EXPECT_EQ(paths[2].points.front().edge, Edge::Rise);
    EXPECT_EQ(paths[2].points.back().edge, Edge::Rise);
}

TEST(FlowReport, SampleFirstPathPoints)
{
    const std::vector<PathPoint> points = read_sta_report(max_report(), "max_full.rpt").at(0).points;
    ASSERT_EQ(points.size(), 22u);

    const PathPoint& input = points[0];
    EXPECT_EQ(input.pin, "b[0]");
    EXPECT_TRUE(input.port);
    EXPECT_EQ(input.instance, "");
    EXPECT_EQ(input.cell, "");
    EXPECT_EQ(input.edge, Edge::Fall);
    EXPECT_DOUBLE_EQ(input.arrival_ns, 0.0);
    EXPECT_DOUBLE_EQ(input.slew_ns, 0.05);
    ASSERT_TRUE(input.cap_pf.has_value());
    EXPECT_DOUBLE_EQ(*input.cap_pf, 0.0042);

    const PathPoint& pin = points[1];
    EXPECT_EQ(pin.pin, "_41_/B");
    EXPECT_FALSE(pin.port);
    EXPECT_EQ(pin.instance, "_41_");
    EXPECT_EQ(pin.cell, "zs_nand2_1");
    EXPECT_EQ(pin.edge, Edge::Fall);
    EXPECT_FALSE(pin.cap_pf.has_value());

    const PathPoint& output = points[2];
    EXPECT_EQ(output.pin, "_41_/Y");
    EXPECT_EQ(output.edge, Edge::Rise);
    EXPECT_DOUBLE_EQ(output.arrival_ns, 0.0869);
    EXPECT_DOUBLE_EQ(output.delay_ns, 0.0869);
    EXPECT_DOUBLE_EQ(output.slew_ns, 0.0880);
    EXPECT_DOUBLE_EQ(output.cap_pf.value_or(-1), 0.0084);

    const PathPoint& nand3 = points[4];
    EXPECT_EQ(nand3.pin, "_45_/Y");
    EXPECT_EQ(nand3.cell, "zs_nand3_1");
    EXPECT_EQ(nand3.edge, Edge::Fall);
    EXPECT_DOUBLE_EQ(nand3.arrival_ns, 0.1950);
    EXPECT_DOUBLE_EQ(nand3.delay_ns, 0.1081);
    EXPECT_DOUBLE_EQ(nand3.cap_pf.value_or(-1), 0.0064);

    EXPECT_EQ(points[20].pin, "_65_/Y");
    EXPECT_EQ(points[20].cell, "zs_inv_1");
    EXPECT_DOUBLE_EQ(points[20].delay_ns, 0.0376);

    const PathPoint& end = points.back();
    EXPECT_EQ(end.pin, "sum[3]");
    EXPECT_TRUE(end.port);
    EXPECT_EQ(end.edge, Edge::Fall);
    EXPECT_DOUBLE_EQ(end.arrival_ns, 0.6081);
    EXPECT_DOUBLE_EQ(end.slew_ns, 0.0274);
    EXPECT_FALSE(end.cap_pf.has_value());

    // Edges alternate at each cell and hold along each net
    for (std::size_t k = 1; k < points.size(); ++k) {
        bool through_cell = !points[k].port && points[k].pin == points[k].instance + "/Y";
        EXPECT_EQ(points[k].edge != points[k - 1].edge, through_cell) << points[k].pin;
    }
}

TEST(FlowReport, MinReport)
{
    std::vector<TimedPath> paths = read_sta_report(case_file("min_full.rpt"));
    ASSERT_EQ(paths.size(), 3u);
    const TimedPath& path = paths[0];
    EXPECT_EQ(path.path_type, "min");
    EXPECT_EQ(path.startpoint, "a[3]");
    EXPECT_EQ(path.endpoint, "cout");
    EXPECT_DOUBLE_EQ(path.arrival_ns, 0.1183);
    EXPECT_DOUBLE_EQ(path.required_ns, 0.0);
    EXPECT_DOUBLE_EQ(path.slack_ns, 0.1183);
    ASSERT_EQ(path.points.size(), 6u);
    EXPECT_EQ(path.points[2].pin, "_38_/Y");
    EXPECT_EQ(path.points[2].edge, Edge::Rise);
    EXPECT_DOUBLE_EQ(path.points[2].delay_ns, 0.0566);
    EXPECT_EQ(paths[2].startpoint, "b[3]");
    EXPECT_DOUBLE_EQ(paths[2].slack_ns, 0.1227);
}

TEST(FlowReport, ExternalDelaysPortLoadsAndViolatedSlack)
{
    std::vector<TimedPath> max_paths = read_sta_report(case_file("max_delays.rpt"));
    ASSERT_EQ(max_paths.size(), 2u);
    const TimedPath& path = max_paths[0];
    EXPECT_EQ(path.endpoint, "cout");
    EXPECT_DOUBLE_EQ(path.input_delay_ns, 0.1);
    EXPECT_DOUBLE_EQ(path.points.front().arrival_ns, 0.1);
    EXPECT_DOUBLE_EQ(path.points[1].slew_ns, 0.2);
    EXPECT_DOUBLE_EQ(path.arrival_ns, 0.8880);
    EXPECT_DOUBLE_EQ(path.required_ns, 0.1);
    EXPECT_DOUBLE_EQ(path.slack_ns, -0.7880);
    EXPECT_EQ(path.points[path.points.size() - 2].pin, "_61_/Y");
    EXPECT_DOUBLE_EQ(path.points[path.points.size() - 2].cap_pf.value_or(-1), 0.0300);

    std::vector<TimedPath> min_paths = read_sta_report(case_file("min_delays.rpt"));
    ASSERT_EQ(min_paths.size(), 2u);
    EXPECT_EQ(min_paths[0].startpoint, "cin");
    EXPECT_DOUBLE_EQ(min_paths[0].required_ns, -0.2);
    EXPECT_DOUBLE_EQ(min_paths[0].arrival_ns, 0.2288);
    EXPECT_DOUBLE_EQ(min_paths[0].slack_ns, 0.4288);
}

TEST(FlowReport, ReportWithoutBannerAndWithWindowsLineEnds)
{
    std::string text = max_report();
    std::string bare = text.substr(text.find("Startpoint:"));
    EXPECT_EQ(read_sta_report(bare, "bare").size(), 3u);

    std::string windows;
    for (char c : bare) {
        if (c == '\n')
            windows += '\r';
        windows += c;
    }
    std::vector<TimedPath> paths = read_sta_report(windows, "windows");
    ASSERT_EQ(paths.size(), 3u);
    EXPECT_EQ(paths[0].points.back().pin, "sum[3]");
}

TEST(FlowReport, GarbledLineInsidePathIsRefused)
{
    std::string garbled = "   0.0064    0.0905 garbled 0.1950 v _45_/Y (zs_nand3_1)";
    std::string text = replaced(max_report(), "   0.0064    0.0905    0.1081    0.1950 v _45_/Y (zs_nand3_1)", garbled);
    expect_refused_at(text, garbled, "not understood");

    std::string shifted = "   0.0064    0.0905    0.1081   0.1950  v _45_/Y (zs_nand3_1)";
    text = replaced(max_report(), "   0.0064    0.0905    0.1081    0.1950 v _45_/Y (zs_nand3_1)", shifted);
    expect_refused_at(text, shifted, "not understood");

    text = replaced(max_report(), "Path Group: vclk", "Path Group vclk");
    expect_refused_at(text, "Path Group vclk", "path group");
}

TEST(FlowReport, LineBetweenPathsIsRefused)
{
    std::string text = replaced(max_report(), "\nStartpoint: a[0]", "\nSome other text\nStartpoint: a[0]");
    expect_refused_at(text, "Some other text", "between paths");

    text = max_report() + "Startpoint: nothing\n";
    expect_refused_at(text, "Startpoint: nothing", "startpoint");
}

TEST(FlowReport, GarbledFirstStartpointIsNotTakenForBanner)
{
    std::string text = replaced(max_report(), "Startpoint: b[0]", "Startpoint b[0]");
    expect_refused_at(text, "Endpoint: sum[3]", "before the first Startpoint");

    text = replaced(max_report(), "Startpoint: b[0] (input port clocked by vclk)\nEndpoint: sum[3] (output port clocked by vclk)\n", "");
    expect_refused_at(text, "Path Group: vclk", "before the first Startpoint");
}

TEST(FlowReport, RegisterRowsAndStartpointsAreRefused)
{
    std::string text = replaced(max_report(), "2.0000   clock reconvergence pessimism", "2.0000   library hold time");
    expect_refused_at(text, "library hold time", "clock reconvergence pessimism");

    text = replaced(max_report(), "Startpoint: b[0] (input port clocked by vclk)",
                    "Startpoint: _41_ (rising edge-triggered flip-flop clocked by vclk)");
    expect_refused_at(text, "Startpoint: _41_", "input port");
}

TEST(FlowReport, OtherColumnsAreRefused)
{
    std::string header = "   Fanout       Cap      Slew     Delay      Time   Description";
    std::string text = replaced(max_report(), "      Cap      Slew     Delay      Time   Description", header);
    expect_refused_at(text, header, "column header");
}

TEST(FlowReport, MissingSlackArrivalOrRequiredTimeIsRefused)
{
    std::string text = replaced(max_report(), "                                 1.3919   slack (MET)\n", "");
    std::string message = report_failure(text);
    EXPECT_NE(message.find("the slack should be"), std::string::npos) << message;

    text = replaced(max_report(), "\n                                 0.6081   data arrival time\n", "\n");
    message = report_failure(text);
    EXPECT_NE(message.find("the data arrival time should be"), std::string::npos) << message;

    text = replaced(max_report(), "                                 2.0000   data required time\n", "");
    message = report_failure(text);
    EXPECT_NE(message.find("the data required time should be"), std::string::npos) << message;

    std::string whole = max_report();
    text = whole.substr(0, whole.find("                                 0.6081   data arrival time"));
    message = report_failure(text);
    EXPECT_NE(message.find("test.rpt ends where the data arrival time"), std::string::npos) << message;
}

TEST(FlowReport, TimeMustAddUpWithinTheLimit)
{
    // The row's Time is 0.0869 after a Time of 0, so these Delays miss it by 0.00016 and 0.00014
    for (const std::string delay : {"0.08706", "0.08674"}) {
        std::string row = "   0.0084    0.0880   " + std::string(delay) + "    0.0869 ^ _41_/Y (zs_nand2_1)";
        expect_refused_at(replaced(max_report(), arrival_row, row), row, "is not the previous Time");
    }
    for (const std::string delay : {"0.08704", "0.08676"}) {
        std::string row = "   0.0084    0.0880   " + std::string(delay) + "    0.0869 ^ _41_/Y (zs_nand2_1)";
        std::vector<TimedPath> paths = read_sta_report(replaced(max_report(), arrival_row, row), "inside");
        EXPECT_DOUBLE_EQ(paths[0].points[2].delay_ns, std::stod(delay));
    }

    // A Time off in the required section
    std::string text = replaced(max_report(), "2.0000   output external delay", "2.0002   output external delay");
    expect_refused_at(text, "2.0002   output external delay", "is not the previous Time");
}

TEST(FlowReport, SummaryAndSlackMustFollowFromTheTimes)
{
    for (const std::string slack : {"1.3921", "1.3917"}) {
        std::string text = replaced(max_report(), "1.3919   slack (MET)", slack + "   slack (MET)");
        expect_refused_at(text, slack + "   slack", "from the arrival and required times");
    }
    for (const std::string slack : {"1.3920", "1.3918"})
        EXPECT_NO_THROW(read_sta_report(replaced(max_report(), "1.3919   slack (MET)", slack + "   slack (MET)"), "inside"));

    // A min path's slack is its arrival minus its required time
    std::string text = replaced(min_report(), "0.1183   slack (MET)", "0.1185   slack (MET)");
    expect_refused_at(text, "0.1185   slack", "from the arrival and required times");

    text = replaced(max_report(), "1.3919   slack (MET)", "1.3919   slack (VIOLATED)");
    expect_refused_at(text, "slack (VIOLATED)", "disagrees with its verdict");

    text = replaced(max_report(), "  2.0000   data required time", "  2.0002   data required time", 2);
    expect_refused_at(text, "2.0002   data required time", "from the arrival and required times");

    text = replaced(max_report(), "-0.6081   data arrival time", "-0.6083   data arrival time");
    expect_refused_at(text, "-0.6083   data arrival time", "from the arrival and required times");
}

TEST(FlowReport, NonFiniteNumberIsRefused)
{
    for (const std::string value : {"      nan", "     -inf", "    1e999"}) {
        std::string row = "   0.0084 " + value + "    0.0869    0.0869 ^ _41_/Y (zs_nand2_1)";
        expect_refused_at(replaced(max_report(), arrival_row, row), row, "is not a finite number");
    }
}

TEST(FlowReport, PointListMustRunFromAnInputToAnOutputPort)
{
    std::string text = replaced(max_report(), "   0.0042    0.0500    0.0000    0.0000 v b[0] (in)\n", "");
    expect_refused_at(text, "0.0500    0.0000    0.0000 v _41_/B", "does not start at an input port");

    text = replaced(max_report(), "             0.0274    0.0000    0.6081 v sum[3] (out)\n", "");
    expect_refused_at(text, "0.0274    0.0376    0.6081 v _65_/Y", "does not end at an output port");

    text = replaced(max_report(), "0.0880    0.0000    0.0869 ^ _45_/C (zs_nand3_1)", "0.0880    0.0000    0.0869 ^ cin (in)");
    expect_refused_at(text, "^ cin (in)", "a port inside the path");

    text = replaced(max_report(), "Startpoint: b[0]", "Startpoint: a[0]");
    expect_refused_at(text, "Startpoint: a[0]", "not the path's first point");

    text = replaced(max_report(), "Endpoint: sum[3]", "Endpoint: sum[2]");
    expect_refused_at(text, "Endpoint: sum[2]", "not the path's last point");
}

TEST(FlowReport, EmptyTextNoPathAndMissingFileAreRefused)
{
    EXPECT_NE(report_failure("").find("test.rpt is empty"), std::string::npos);
    EXPECT_NE(report_failure("\n  \n").find("test.rpt is empty"), std::string::npos);

    std::string banner = max_report().substr(0, max_report().find("Startpoint:"));
    EXPECT_NE(report_failure(banner).find("test.rpt holds no path"), std::string::npos);

    ScratchFolder folder("zoset_flow_report");
    std::string message = failure([&] { read_sta_report(folder / "max.rpt"); });
    EXPECT_NE(message.find("max.rpt is missing"), std::string::npos) << message;
}

TEST(FlowLog, ComplaintsStartWithWarningOrError)
{
    const std::vector<std::string> complained{
        "Warning: no timing arcs for cell zs_inv_1",
        "Error: cannot read file x.v",
        "ERROR: ABC failed with status B",
        "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
        "ABC:    Error: after ABC and spaces",
        "   Warning: indented",
        "\tWarning: after a tab",
        "Warnings: 1 unique messages, 1 total",
    };
    const std::vector<std::string> quiet{
        "3. Executing ABC pass (technology mapping using ABC).",
        "This line has no Warning at its start",
        "no Error here",
        "ABC: + read_lib -w zoset_tt_025C_1v80.lib",
        "Number of warnings: 0",
        "",
    };
    std::string log;
    for (std::size_t k = 0; k < complained.size(); ++k)
        log += quiet[k % quiet.size()] + "\n" + complained[k] + "\n";
    log += "Warning: the last line without a line end";
    std::vector<std::string> expected = complained;
    expected.push_back("Warning: the last line without a line end");
    EXPECT_EQ(complaints(log), expected);

    std::string clean;
    for (const std::string& line : quiet)
        clean += line + "\r\n";
    EXPECT_TRUE(complaints(clean).empty());
    EXPECT_EQ(complaints("Error: x\r\n"), std::vector<std::string>{"Error: x"});
}

TEST(FlowLog, ToolLogIsCheckedWhole)
{
    ScratchFolder folder("zoset_flow_log");
    {
        std::ofstream(folder / "clean.log") << "OpenSTA 3.1.0\nno Warning here\n";
        std::ofstream(folder / "yosys.log") << "1. Executing\nWarning: first\nsome text\nERROR: second\n";
        std::ofstream(folder / "empty.log") << "";
        std::ofstream(folder / "blank.log") << "\n  \n";
    }
    EXPECT_NO_THROW(check_tool_log(folder / "clean.log", "sta"));

    std::string message = failure([&] { check_tool_log(folder / "yosys.log", "yosys"); });
    EXPECT_EQ(message.find("yosys wrote 2 warning or error lines in "), 0u) << message;
    EXPECT_NE(message.find("\n    Warning: first"), std::string::npos) << message;
    EXPECT_NE(message.find("\n    ERROR: second"), std::string::npos) << message;
    EXPECT_EQ(message.find("some text"), std::string::npos) << message;

    message = failure([&] { check_tool_log(folder / "missing.log", "sta"); });
    EXPECT_NE(message.find("the sta log"), std::string::npos) << message;
    EXPECT_NE(message.find("is missing"), std::string::npos) << message;
    for (const char* name : {"empty.log", "blank.log"}) {
        message = failure([&] { check_tool_log(folder / name, "sta"); });
        EXPECT_NE(message.find("is empty"), std::string::npos) << message;
    }
}

TEST(FlowLog, ExpectedLinesPassAndOnlyWhole)
{
    ScratchFolder folder("zoset_flow_log");
    const std::string known = "ABC: Warnings: genlib library reader cannot detect the buffer gate.";
    {
        std::ofstream(folder / "known.log") << "1. Executing\n" << known << "\n  " << known << "\n";
        std::ofstream(folder / "longer.log") << known << " Extra words.\n";
        std::ofstream(folder / "other.log") << known << "\nABC: Warning: The network is combinational.\n";
        std::ofstream(folder / "cmd.log") << "ABC: ** cmd error: aborting 'source abc.script'\n";
    }
    EXPECT_NO_THROW(check_tool_log(folder / "known.log", "yosys", {known}));
    EXPECT_THROW(check_tool_log(folder / "known.log", "yosys"), FlowError);
    EXPECT_THROW(check_tool_log(folder / "longer.log", "yosys", {known}), FlowError);
    std::string message = failure([&] { check_tool_log(folder / "other.log", "yosys", {known}); });
    EXPECT_NE(message.find("wrote 1 warning or error line"), std::string::npos) << message;
    EXPECT_NE(message.find("combinational"), std::string::npos) << message;
    EXPECT_THROW(check_tool_log(folder / "cmd.log", "yosys", {known}), FlowError);
}
