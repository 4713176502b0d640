// The flow's Yosys and OpenSTA scripts, and the kept case of ABC's default script
#include "run_zoset.hpp"

#include <gtest/gtest.h>

#include <nlohmann/json.hpp>

#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <vector>

namespace {

const std::string source_dir = ZOSET_SOURCE_DIR;
const std::string committed_liberty = source_dir + "/lib/zoset_tt_025C_1v80.lib";

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream in(path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_text(const std::filesystem::path& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
}

// A command run in the scratch folder, with the tools' temporary files in it too
Outcome run_in(const ScratchFolder& folder, const std::string& settings, const std::string& command)
{
    std::string line = "cd '" + folder.path().string() + "' && env TMPDIR='" + folder.path().string() + "' " +
                       settings + " " + command + " 2>&1";
    return run_command(line);
}

std::string design_file(const std::string& design)
{
    return source_dir + "/tests/cases/flow/" + design + ".v";
}

Outcome map_design(const ScratchFolder& folder, const std::string& verilog, const std::string& top,
                   const std::filesystem::path& run, const std::string& liberty = committed_liberty)
{
    return run_in(folder,
                  "ZS_DESIGN='" + verilog + "' ZS_TOP=" + top + " ZS_LIBERTY='" + liberty + "' ZS_OUT='" +
                      run.string() + "'",
                  "yosys -c '" + source_dir + "/flow/map.tcl'");
}

Outcome prove(const ScratchFolder& folder, const std::string& design, const std::filesystem::path& mapped)
{
    return run_in(folder,
                  "ZS_DESIGN='" + design_file(design) + "' ZS_TOP=" + design + " ZS_MAPPED='" + mapped.string() +
                      "'",
                  "yosys -c '" + source_dir + "/flow/prove.tcl'");
}

Outcome time_design(const ScratchFolder& folder, const std::string& top, const std::filesystem::path& run,
                    const std::string& sdc, const std::string& paths = "5")
{
    return run_in(folder,
                  "ZS_LIBERTY='" + committed_liberty + "' ZS_NETLIST='" + (run / "mapped.v").string() +
                      "' ZS_TOP=" + top + " ZS_SDC='" + sdc + "' ZS_OUT='" + run.string() + "' ZS_PATHS=" + paths,
                  "sta -no_init -no_splash -exit '" + source_dir + "/flow/sta.tcl'");
}

Outcome run_kept_case(const ScratchFolder& folder, const std::string& liberty)
{
    return run_in(folder,
                  "ZS_DESIGN='" + design_file("adder_cmp") + "' ZS_TOP=adder_cmp ZS_LIBERTY='" + liberty +
                      "' ZS_OUT='" + (folder / "kept").string() + "'",
                  "yosys -c '" + source_dir + "/tests/cases/flow/abc_default.tcl'");
}

std::vector<std::string> lines_starting(const std::string& text, const std::vector<std::string>& starts)
{
    std::vector<std::string> found;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line))
        for (const auto& start : starts)
            if (line.rfind(start, 0) == 0)
                found.push_back(line);
    return found;
}

std::set<std::string> liberty_cells(const std::string& liberty)
{
    std::set<std::string> cells;
    const std::regex cell(R"re(\n\s*cell\s*\(\s*"?(\w+)"?\s*\))re");
    for (std::sregex_iterator it(liberty.begin(), liberty.end(), cell), end; it != end; ++it)
        cells.insert((*it)[1]);
    return cells;
}

// Instance name to cell name, from mapped.v
std::map<std::string, std::string> instances(const std::string& verilog)
{
    std::map<std::string, std::string> found;
    const std::regex instance(R"(\n\s+(\w+)\s+(\S+)\s+\()");
    for (std::sregex_iterator it(verilog.begin(), verilog.end(), instance), end; it != end; ++it)
        found[(*it)[2]] = (*it)[1];
    return found;
}

// zs_inv_1's group copied as a buffer cell
std::string with_buffer(const std::string& liberty)
{
    auto start = liberty.find("    cell (\"zs_inv_1\")");
    auto end = liberty.find("\n    cell (", start + 1);
    if (start == std::string::npos || end == std::string::npos)
        throw std::runtime_error("zs_inv_1 is not in the Liberty");
    std::string buffer = liberty.substr(start, end + 1 - start);
    buffer = std::regex_replace(buffer, std::regex("\"zs_inv_1\""), "\"zs_buf_1\"");
    buffer = std::regex_replace(buffer, std::regex("function : \"!A\""), "function : \"A\"");
    buffer = std::regex_replace(buffer, std::regex("negative_unate"), "positive_unate");
    return liberty.substr(0, end + 1) + buffer + liberty.substr(end + 1);
}

double max_capacitance(const std::string& liberty, const std::string& cell)
{
    auto start = liberty.find("cell (\"" + cell + "\")");
    auto found = liberty.find("max_capacitance : ", start);
    if (start == std::string::npos || found == std::string::npos)
        throw std::runtime_error(cell + " has no max_capacitance");
    return std::stod(liberty.substr(found + 18));
}

// Data arrival time of the first path of a report
double first_arrival(const std::string& report)
{
    std::smatch match;
    if (!std::regex_search(report, match, std::regex(R"(([0-9.]+)\s+data arrival time)")))
        throw std::runtime_error("no data arrival time in the report");
    return std::stod(match[1]);
}

std::size_t count_of(const std::string& text, const std::string& word)
{
    std::size_t count = 0;
    for (auto at = text.find(word); at != std::string::npos; at = text.find(word, at + 1))
        ++count;
    return count;
}

}  // namespace

TEST(FlowScripts, DefaultAbcScriptCrashesOnTheCommittedLiberty)
{
    ScratchFolder folder("zoset_flow");
    auto outcome = run_kept_case(folder, committed_liberty);
    ASSERT_NE(outcome.status, 0)
        << "the kept case tests/cases/flow/abc_default.tcl mapped on the committed Liberty, so the case and its "
           "reason (ABC's &nf crashes on a Liberty without a buffer) need renewing, and flow/map.abc with them\n"
        << outcome.output;
    EXPECT_NE(outcome.output.find("ERROR: ABC failed"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("Error: Cannot find buffer gate in the library."), std::string::npos)
        << outcome.output;
    EXPECT_NE(outcome.output.find("yosys-abc default ended with CHILDKILLED"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("Cannot find buffer in the current library."), std::string::npos)
        << outcome.output;
    for (const std::string step : {"buffer", "upsize", "dnsize", "stime"})
        EXPECT_NE(outcome.output.find("yosys-abc " + step + " ended with CHILDKILLED"), std::string::npos)
            << outcome.output;
}

TEST(FlowScripts, DefaultAbcScriptMapsOnceTheLibertyHasABuffer)
{
    ScratchFolder folder("zoset_flow");
    auto liberty = with_buffer(read_text(committed_liberty));
    ASSERT_EQ(liberty_cells(liberty).count("zs_buf_1"), 1u);
    write_text(folder / "buffer.lib", liberty);

    auto outcome = run_kept_case(folder, (folder / "buffer.lib").string());
    EXPECT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(outcome.output.find("ABC failed"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("Cannot find buffer gate"), std::string::npos) << outcome.output;
    EXPECT_EQ(outcome.output.find("Cannot find buffer in the current library."), std::string::npos)
        << outcome.output;
    EXPECT_NE(outcome.output.find("yosys-abc default ended normally"), std::string::npos) << outcome.output;
    for (const std::string step : {"buffer", "upsize", "dnsize", "stime"})
        EXPECT_NE(outcome.output.find("yosys-abc " + step + " ended normally"), std::string::npos) << outcome.output;
    EXPECT_NE(outcome.output.find("ABC RESULTS:          zs_inv_1 cells:"), std::string::npos) << outcome.output;
}

TEST(FlowScripts, MapsAdderOntoLibertyCellsAndProvesIt)
{
    ScratchFolder folder("zoset_flow");
    auto run = folder / "adder_cmp";
    auto outcome = map_design(folder, design_file("adder_cmp"), "adder_cmp", run);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("SAT proof finished - no model found: SUCCESS!"), std::string::npos);
    EXPECT_EQ(lines_starting(outcome.output, {"Warning", "ERROR"}), std::vector<std::string>{});

    auto library = liberty_cells(read_text(committed_liberty));
    auto mapped = instances(read_text(run / "mapped.v"));
    ASSERT_FALSE(mapped.empty());
    for (const auto& [name, cell] : mapped)
        EXPECT_EQ(library.count(cell), 1u) << name << " is a " << cell;

    // The same instances in mapped.json
    auto json = nlohmann::json::parse(read_text(run / "mapped.json"));
    std::map<std::string, std::string> from_json;
    for (const auto& [name, cell] : json.at("modules").at("adder_cmp").at("cells").items())
        from_json[name] = cell.at("type").get<std::string>();
    EXPECT_EQ(from_json, mapped);

    auto report = read_text(run / "cells.rpt");
    EXPECT_NE(report.find("Chip area for module '\\adder_cmp'"), std::string::npos) << report;
}

TEST(FlowScripts, DecoderMapsOntoEveryKindAndSeveralDrives)
{
    ScratchFolder folder("zoset_flow");
    auto run = folder / "decoder_drive";
    auto outcome = map_design(folder, design_file("decoder_drive"), "decoder_drive", run);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("SUCCESS!"), std::string::npos);

    std::set<std::string> kinds, drives;
    for (const auto& [name, cell] : instances(read_text(run / "mapped.v"))) {
        auto last = cell.rfind('_');
        kinds.insert(cell.substr(0, last));
        drives.insert(cell.substr(last + 1));
    }
    EXPECT_EQ(kinds, (std::set<std::string>{"zs_inv", "zs_nand2", "zs_nor2", "zs_nand3"}));
    for (const auto* drive : {"2", "4", "8"})
        EXPECT_EQ(drives.count(drive), 1u) << "no cell of drive " << drive;
}

TEST(FlowScripts, ProofFailsOnANandSwappedForANor)
{
    ScratchFolder folder("zoset_flow");
    auto run = folder / "adder_cmp";
    ASSERT_EQ(map_design(folder, design_file("adder_cmp"), "adder_cmp", run).status, 0);

    auto proved = prove(folder, "adder_cmp", run / "mapped.v");
    EXPECT_EQ(proved.status, 0) << proved.output;
    EXPECT_NE(proved.output.find("SUCCESS!"), std::string::npos) << proved.output;

    auto verilog = read_text(run / "mapped.v");
    auto nand = verilog.find("zs_nand2_1 ");
    ASSERT_NE(nand, std::string::npos);
    verilog.replace(nand, 10, "zs_nor2_1");
    write_text(folder / "swapped.v", verilog);
    auto failed = prove(folder, "adder_cmp", folder / "swapped.v");
    EXPECT_NE(failed.status, 0) << failed.output;
    EXPECT_NE(failed.output.find("ERROR: Called with -verify and proof did fail!"), std::string::npos)
        << failed.output;
}

TEST(FlowScripts, MapRefusesAFlipFlop)
{
    ScratchFolder folder("zoset_flow");
    write_text(folder / "stored.v",
               "module stored (input clk, input d, output reg q);\n"
               "    always @(posedge clk) q <= d;\n"
               "endmodule\n");
    auto outcome = map_design(folder, (folder / "stored.v").string(), "stored", folder / "run");
    EXPECT_NE(outcome.status, 0) << outcome.output;
    EXPECT_NE(outcome.output.find("ERROR: Assertion failed: selection is not empty"), std::string::npos)
        << outcome.output;
}

TEST(FlowScripts, MapRefusesAConstantOrAFeedthroughOutput)
{
    ScratchFolder folder("zoset_flow");
    write_text(folder / "constant.v",
               "module constant (input a, input b, output y, output k);\n"
               "    assign y = a & b;\n"
               "    assign k = 1'b1;\n"
               "endmodule\n");
    auto constant = map_design(folder, (folder / "constant.v").string(), "constant", folder / "constant");
    EXPECT_NE(constant.status, 0) << constant.output;
    EXPECT_NE(constant.output.find("mapped.v has nets that no cell drives"), std::string::npos) << constant.output;

    write_text(folder / "through.v",
               "module through (input a, input b, output y, output k);\n"
               "    assign y = a & b;\n"
               "    assign k = a;\n"
               "endmodule\n");
    auto through = map_design(folder, (folder / "through.v").string(), "through", folder / "through");
    EXPECT_NE(through.status, 0) << through.output;
    EXPECT_NE(through.output.find("mapped.v has nets that no cell drives"), std::string::npos) << through.output;
}

TEST(FlowScripts, MapFailsOnAMissingOrGarbledInput)
{
    ScratchFolder folder("zoset_flow");
    auto unset = run_in(folder, "ZS_DESIGN='" + design_file("adder_cmp") + "' ZS_LIBERTY='" + committed_liberty +
                                    "' ZS_OUT='" + (folder / "run").string() + "'",
                        "env -u ZS_TOP yosys -c '" + source_dir + "/flow/map.tcl'");
    EXPECT_NE(unset.status, 0) << unset.output;
    EXPECT_NE(unset.output.find("ZS_TOP is not set"), std::string::npos) << unset.output;

    auto missing = map_design(folder, (folder / "nowhere.v").string(), "adder_cmp", folder / "run");
    EXPECT_NE(missing.status, 0) << missing.output;

    write_text(folder / "empty.lib", "library (\"empty\") {\n}\n");
    auto garbled = map_design(folder, design_file("adder_cmp"), "adder_cmp", folder / "run",
                              (folder / "empty.lib").string());
    EXPECT_NE(garbled.status, 0) << garbled.output;
    EXPECT_NE(garbled.output.find("no cell in"), std::string::npos) << garbled.output;
}

TEST(FlowScripts, TimesBothDesignsThroughAnSdfRoundTrip)
{
    ScratchFolder folder("zoset_flow");
    for (const std::string design : {"adder_cmp", "decoder_drive"}) {
        auto run = folder / design;
        ASSERT_EQ(map_design(folder, design_file(design), design, run).status, 0) << design;
        auto outcome = time_design(folder, design, run, source_dir + "/tests/cases/flow/" + design + ".sdc");
        ASSERT_EQ(outcome.status, 0) << design << "\n" << outcome.output;
        EXPECT_EQ(lines_starting(outcome.output, {"Warning", "Error"}), std::vector<std::string>{}) << design;

        EXPECT_TRUE(std::filesystem::exists(run / (design + ".sdf"))) << design;
        for (const std::string delay : {"max", "min"}) {
            auto report = read_text(run / (delay + ".rpt"));
            auto annotated = read_text(run / (delay + "_sdf.rpt"));
            EXPECT_EQ(count_of(report, "Startpoint:"), 5u) << design << " " << delay;
            EXPECT_EQ(count_of(annotated, "Startpoint:"), 5u) << design << " " << delay;
            EXPECT_NE(report.find("Path Type: " + delay), std::string::npos) << design << " " << delay;
            EXPECT_NE(report.find("/A (zs_"), std::string::npos) << design << " " << delay << ": no input pin";
            // Six digits in the SDF move a path by at most a few rounding steps
            EXPECT_NEAR(first_arrival(annotated), first_arrival(report), 0.000005) << design << " " << delay;
        }
    }
}

TEST(FlowScripts, TimingFailsJustPastMaxCapacitance)
{
    ScratchFolder folder("zoset_flow");
    auto run = folder / "decoder_drive";
    ASSERT_EQ(map_design(folder, design_file("decoder_drive"), "decoder_drive", run).status, 0);
    // word[6] is driven by zs_nor2_2 alone
    double limit = max_capacitance(read_text(committed_liberty), "zs_nor2_2");
    auto sdc = read_text(source_dir + "/tests/cases/flow/decoder_drive.sdc");

    for (double factor : {0.99, 1.01}) {
        std::ostringstream load;
        load << sdc << "set_load " << limit * factor << " [get_ports {word[6]}]\n";
        write_text(folder / "load.sdc", load.str());
        auto outcome = time_design(folder, "decoder_drive", run, (folder / "load.sdc").string());
        if (factor < 1) {
            EXPECT_EQ(outcome.status, 0) << outcome.output;
        } else {
            EXPECT_NE(outcome.status, 0) << outcome.output;
            EXPECT_NE(outcome.output.find("limits of the Liberty violated: 0 max_transition, 1 max_capacitance"),
                      std::string::npos)
                << outcome.output;
        }
    }
}

TEST(FlowScripts, TimingFailsJustPastMaxTransition)
{
    ScratchFolder folder("zoset_flow");
    auto run = folder / "adder_cmp";
    ASSERT_EQ(map_design(folder, design_file("adder_cmp"), "adder_cmp", run).status, 0);
    auto sdc = read_text(source_dir + "/tests/cases/flow/adder_cmp.sdc");

    // Every input pin of the Liberty allows 1.5 ns
    for (const std::string transition : {"1.49", "1.51"}) {
        write_text(folder / "slow.sdc", sdc + "set_input_transition " + transition + " [all_inputs]\n");
        auto outcome = time_design(folder, "adder_cmp", run, (folder / "slow.sdc").string());
        if (transition == "1.49") {
            EXPECT_EQ(outcome.status, 0) << outcome.output;
        } else {
            EXPECT_NE(outcome.status, 0) << outcome.output;
            EXPECT_NE(outcome.output.find(" max_transition, 0 max_capacitance"), std::string::npos)
                << outcome.output;
        }
    }
}

TEST(FlowScripts, TimingFailsOnAMissingOrGarbledInput)
{
    ScratchFolder folder("zoset_flow");
    auto run = folder / "adder_cmp";
    ASSERT_EQ(map_design(folder, design_file("adder_cmp"), "adder_cmp", run).status, 0);
    auto sdc = source_dir + "/tests/cases/flow/adder_cmp.sdc";

    auto paths = time_design(folder, "adder_cmp", run, sdc, "many");
    EXPECT_NE(paths.status, 0) << paths.output;
    EXPECT_NE(paths.output.find("ZS_PATHS is many"), std::string::npos) << paths.output;

    auto missing = time_design(folder, "adder_cmp", run, (folder / "nowhere.sdc").string());
    EXPECT_NE(missing.status, 0) << missing.output;

    write_text(folder / "garbled.sdc", "create_clock -name vclk -period\n");
    auto garbled = time_design(folder, "adder_cmp", run, (folder / "garbled.sdc").string());
    EXPECT_NE(garbled.status, 0) << garbled.output;

    std::filesystem::remove(run / "mapped.v");
    auto no_netlist = time_design(folder, "adder_cmp", run, sdc);
    EXPECT_NE(no_netlist.status, 0) << no_netlist.output;
}
