#include "liberty/verilog.hpp"

#include "common/files.hpp"
#include "common/states.hpp"
#include "common/text.hpp"
#include "liberty/arcs.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/reader.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace zoset::liberty {

namespace {

const std::string default_out_dir = "cells/verilog";

double first_value(const std::string& timing, const std::string& table, const std::string& what)
{
    std::size_t head = timing.find(table + " (");
    if (head == std::string::npos)
        throw LibertyError(what + " has no " + table);
    std::string group = group_text(timing, head, table + " of " + what);
    static const std::regex values(R"re(values\s*\(\s*"\s*([^,"]*))re");
    std::smatch found;
    if (!std::regex_search(group, found, values))
        throw LibertyError(table + " of " + what + " has no values");
    std::string text = found[1].str();
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    while (end && (*end == ' ' || *end == '\t'))
        ++end;
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw LibertyError("garbled number '" + text + "' in " + table + " of " + what);
    return value;
}

std::string delay_text(double ns)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.4f", ns);
    return text;
}

}  // namespace

LibertyCell read_liberty_cell(const std::string& liberty_text, const std::string& cell, const std::string& output)
{
    std::size_t head = find_cell(liberty_text, cell);
    if (head == std::string::npos)
        throw LibertyError("cell " + cell + " is not in the Liberty");
    std::string body = group_text(liberty_text, head, "cell " + cell);
    std::size_t pin_head = find_group(body, "pin", output);
    if (pin_head == std::string::npos)
        throw LibertyError("cell " + cell + " has no pin " + output + " in the Liberty");
    std::string pin = group_text(body, pin_head, "pin " + output + " of " + cell);

    LibertyCell result;
    std::smatch found;
    static const std::regex function(R"re(\bfunction\s*:\s*"([^"]*)"\s*;)re");
    if (!std::regex_search(pin, found, function))
        throw LibertyError("pin " + output + " of " + cell + " has no function in the Liberty");
    result.function = found[1].str();

    static const std::regex timing_head(R"(\btiming\s*\(\s*\))");
    static const std::regex related_pin(R"re(\brelated_pin\s*:\s*"([^"]*)"\s*;)re");
    for (auto match = std::sregex_iterator(pin.begin(), pin.end(), timing_head); match != std::sregex_iterator();
         ++match) {
        std::string timing = group_text(pin, static_cast<std::size_t>(match->position()), "a timing group of " + cell);
        if (!std::regex_search(timing, found, related_pin))
            throw LibertyError("a timing group of " + cell + " has no related_pin");
        std::string related = found[1].str();
        std::string what = "the arc from " + related + " of " + cell;
        FastestDelay delay{first_value(timing, "cell_rise", what), first_value(timing, "cell_fall", what)};
        if (!result.arcs.emplace(related, delay).second)
            throw LibertyError(cell + " has two timing groups from " + related + ", and a specify entry holds one");
    }
    return result;
}

std::string verilog_expression(const std::string& function)
{
    auto operand_end = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == ')'; };
    auto operand_start = [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == '!';
    };

    std::string expression;
    char previous = 0;
    for (std::size_t k = 0; k < function.size(); ++k) {
        char c = function[k];
        if (c == ' ') {
            std::size_t next = function.find_first_not_of(' ', k);
            if (previous && next != std::string::npos && operand_end(previous) && operand_start(function[next]))
                throw LibertyError("function '" + function + "' joins two terms by a space, Liberty's and, "
                                   "which is not translated");
            continue;
        }
        if (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '(' || c == ')')
            expression += c;
        else if (c == '!')
            expression += '~';
        else if (c == '&' || c == '|' || c == '^')
            expression += std::string(" ") + c + " ";
        else
            throw LibertyError("function '" + function + "' uses '" + std::string(1, c) +
                               "', which is not translated to Verilog");
        previous = c;
    }
    if (expression.empty())
        throw LibertyError("function is empty");
    return expression;
}

std::string verilog_text(const cells::CellKind& kind, const LibertyCell& liberty, const std::string& generator)
{
    // The Liberty's function against the description, state by state
    for (const auto& state : kind.states) {
        std::map<std::string, bool> logic;
        for (std::size_t k = 0; k < kind.inputs.size(); ++k)
            logic[kind.inputs[k]] = state.levels[k] != 0;
        if (evaluate(liberty.function, logic) != (state.output_level != 0))
            throw LibertyError(kind.cell + ": the Liberty's function " + liberty.function + " differs from " +
                               kind.function + " in state " + state.name);
    }
    for (const auto& [pin, delay] : liberty.arcs)
        if (std::find(kind.inputs.begin(), kind.inputs.end(), pin) == kind.inputs.end())
            throw LibertyError(kind.cell + ": the Liberty has an arc from " + pin + ", which is not an input");

    std::ostringstream out;
    out << "// Written by " << generator << "\n";
    out << "`timescale 1ns / 1ps\n";
    out << "`celldefine\n";
    out << "module " << kind.cell << " (\n";
    out << "`ifdef USE_POWER_PINS\n";
    for (const char* supply : {"VGND", "VNB", "VPB", "VPWR"})
        out << "    input  " << supply << ",\n";
    out << "`endif\n";
    for (const auto& input : kind.inputs)
        out << "    input  " << input << ",\n";
    out << "    output " << kind.output << "\n";
    out << ");\n";
    out << "    assign " << kind.output << " = " << verilog_expression(kind.function) << ";\n";
    out << "\n";
    out << "    // Delays of the Liberty's fastest table entry (least transition and load), in ns\n";
    out << "    specify\n";
    for (const auto& input : kind.inputs) {
        auto arc = liberty.arcs.find(input);
        if (arc == liberty.arcs.end())
            throw LibertyError(kind.cell + ": the Liberty has no arc from " + input);
        out << "        (" << input << " => " << kind.output << ") = (" << delay_text(arc->second.rise_ns) << ", "
            << delay_text(arc->second.fall_ns) << ");\n";
    }
    out << "    endspecify\n";
    out << "endmodule\n";
    out << "`endcelldefine\n";
    return out.str();
}

std::vector<fs::path> write_verilog(const VerilogOptions& options)
{
    fs::path liberty_path = options.root / options.liberty;
    fs::path out_dir = options.root / options.out_dir;
    std::string liberty;
    try {
        check_unique(options.cells, "cell");
        check_output_folder(out_dir, "Verilog folder");
        liberty = read_text<LibertyError>(liberty_path);
    } catch (const FileError& error) {
        throw LibertyError(error.what());
    }

    StagedFiles files;
    std::vector<fs::path> written;
    std::string failed;
    for (const auto& cell : options.cells) {
        try {
            cells::CellKind kind = cells::describe_cell(options.root, cell);
            std::string generator = "zoset verilog --liberty " + options.liberty +
                                    (options.out_dir == default_out_dir ? "" : " --out-dir " + options.out_dir) +
                                    " --cells " + cell;
            std::string text = verilog_text(kind, read_liberty_cell(liberty, cell, kind.output), generator);
            written.push_back(out_dir / (cell + ".v"));
            files.stage(written.back(), text);
        } catch (const std::exception& error) {
            failed += "\n  " + cell + ": " + error.what();
        }
    }
    if (!failed.empty())
        throw LibertyError("no Verilog written, because inputs are missing or wrong:" + failed);
    files.commit();
    return written;
}

}  // namespace zoset::liberty
