// The committed Liberty's limits, power groups and defaults against its own tables and figures
#include "common/text.hpp"
#include "liberty/tables.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <regex>
#include <string>
#include <vector>

using namespace zoset;
using namespace zoset::liberty;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

std::string committed()
{
    return read_text<std::runtime_error>(source_dir / "lib" / "zoset_tt_025C_1v80.lib");
}

struct CellFigures {
    std::string name;
    std::string library;                      // the library's head and this cell alone, which reads faster
    double area = 0;
    double leakage = 0;
    std::vector<std::string> inputs;
    std::vector<double> input_caps;           // pF
    std::vector<double> input_max_transitions;   // ns
    double max_capacitance = 0;               // pF
};

double number_after(const std::string& text, const std::string& attribute)
{
    std::smatch found;
    const std::regex pattern("\\b" + attribute + R"(\s*:\s*([-+0-9.eE]+)\s*;)");
    if (!std::regex_search(text, found, pattern))
        throw std::runtime_error("no " + attribute);
    return std::stod(found[1]);
}

// Each cell's figures, read by plain patterns on the writer's layout
std::vector<CellFigures> cells_of(const std::string& text)
{
    std::vector<CellFigures> cells;
    const std::regex cell_head(R"re(\n    cell \("([^"]+)"\) \{)re");
    for (auto match = std::sregex_iterator(text.begin(), text.end(), cell_head); match != std::sregex_iterator();
         ++match) {
        std::size_t start = static_cast<std::size_t>(match->position());
        std::size_t end = text.find("\n    cell (", start + 1);
        std::string body = text.substr(start, end == std::string::npos ? std::string::npos : end - start);
        CellFigures cell;
        cell.name = (*match)[1];
        cell.library = text.substr(0, text.find("\n    cell (")) + body + "\n}\n";
        cell.area = number_after(body, "area");
        cell.leakage = number_after(body, "cell_leakage_power");
        const std::regex pin_head(R"re(\n        pin \("([^"]+)"\) \{\n            direction : "(input|output)";)re");
        for (auto pin = std::sregex_iterator(body.begin(), body.end(), pin_head); pin != std::sregex_iterator();
             ++pin) {
            std::string rest = body.substr(static_cast<std::size_t>(pin->position()) + 1);
            std::string group = rest.substr(0, rest.find("\n        pin ("));
            if ((*pin)[2] == "input") {
                cell.inputs.push_back((*pin)[1]);
                cell.input_caps.push_back(number_after(group, "capacitance"));
                cell.input_max_transitions.push_back(number_after(group, "max_transition"));
            } else {
                cell.max_capacitance = number_after(group, "max_capacitance");
            }
        }
        cells.push_back(cell);
    }
    return cells;
}

double median(std::vector<double> values)
{
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    return values.size() % 2 ? values[middle] : (values[middle - 1] + values[middle]) / 2;
}

// Equal within the six significant digits that the writer prints
void expect_written(double written, double expected, const std::string& what)
{
    EXPECT_NEAR(written, expected, 1e-5 * std::fabs(expected) + 1e-12) << what;
}

}  // namespace

TEST(LibertyCommitted, EveryCellHasItsInputsAndAnOutput)
{
    auto cells = cells_of(committed());
    EXPECT_EQ(cells.size(), 16u);
    for (const auto& cell : cells) {
        EXPECT_FALSE(cell.inputs.empty()) << cell.name;
        EXPECT_GT(cell.max_capacitance, 0) << cell.name;
    }
}

// Every input has an arc, so each input's max_transition and the output's
// max_capacitance are the tops of the indices of that cell's own tables
TEST(LibertyCommitted, MaxCapacitanceAndMaxTransitionAreTheTopsOfEachCellsGrid)
{
    std::string text = committed();
    for (const auto& cell : cells_of(text)) {
        for (std::size_t k = 0; k < cell.inputs.size(); ++k) {
            auto arcs = read_timing_groups(cell.library, cell.name, "Y", cell.inputs[k]);
            ASSERT_FALSE(arcs.empty());
            for (const auto& arc : arcs) {
                expect_written(cell.max_capacitance * 1e3, arc.cell_rise.loads_ff.back(), cell.name + " max_capacitance");
                expect_written(cell.input_max_transitions[k] * 1e3, arc.cell_rise.transitions_ps.back(),
                               cell.name + " " + cell.inputs[k] + " max_transition");
            }
        }
    }
}

TEST(LibertyCommitted, PowerGroupPerArcWithItsWhenOnItsTimingGrid)
{
    std::string text = committed();
    for (const auto& cell : cells_of(text)) {
        for (const auto& pin : cell.inputs) {
            auto timing = read_timing_groups(cell.library, cell.name, "Y", pin);
            auto power = read_power_groups(cell.library, cell.name, "Y", pin);
            ASSERT_EQ(power.size(), timing.size()) << cell.name << " " << pin;
            for (std::size_t k = 0; k < power.size(); ++k) {
                EXPECT_EQ(power[k].when, timing[k].when) << cell.name << " " << pin;
                for (const Table* table : {&power[k].rise_power, &power[k].fall_power}) {
                    EXPECT_EQ(table->transitions_ps, timing[k].cell_rise.transitions_ps) << cell.name;
                    EXPECT_EQ(table->loads_ff, timing[k].cell_rise.loads_ff) << cell.name;
                }
            }
        }
    }
}

TEST(LibertyCommitted, DefaultsComeFromTheCellsFigures)
{
    std::string text = committed();
    auto cells = cells_of(text);
    ASSERT_FALSE(cells.empty());
    std::string head = text.substr(0, text.find("\n    cell ("));

    double least_top = 1e9;
    std::vector<double> caps, leakages, densities;
    for (const auto& cell : cells) {
        for (double top : cell.input_max_transitions)
            least_top = std::min(least_top, top);
        caps.insert(caps.end(), cell.input_caps.begin(), cell.input_caps.end());
        leakages.push_back(cell.leakage);
        densities.push_back(cell.leakage / cell.area);
    }
    expect_written(number_after(head, "default_max_transition"), least_top, "default_max_transition");
    expect_written(number_after(head, "default_input_pin_cap"), median(caps), "default_input_pin_cap");
    expect_written(number_after(head, "default_inout_pin_cap"), median(caps), "default_inout_pin_cap");
    EXPECT_EQ(number_after(head, "default_output_pin_cap"), 0);
    EXPECT_EQ(number_after(head, "default_fanout_load"), 1);
    expect_written(number_after(head, "default_cell_leakage_power"), median(leakages), "default_cell_leakage_power");
    // The density's median is taken over unrounded figures, so it is held to the rounding of two
    EXPECT_NEAR(number_after(head, "default_leakage_power_density"), median(densities), 2e-5 * median(densities));
}
