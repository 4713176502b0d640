#include "liberty/writer.hpp"

#include <gtest/gtest.h>

using namespace zoset::liberty;

namespace {

Table table(double base)
{
    return {{10, 100}, {0.5, 20}, {{base, base + 1}, {base + 2, base + 3}}};
}

LibraryView one_cell()
{
    CellView cell;
    cell.name = "zs_test_1";
    cell.area_um2 = 1.2;
    cell.inputs.push_back({"A", 2.0, 2.2, 1500});
    cell.output.name = "Y";
    cell.output.function = "(!A)";
    cell.output.max_capacitance_ff = 20;
    Arc arc{"A", "negative_unate", table(10), table(20), table(30), table(40), "", table(6), table(-0.5)};
    cell.output.arcs.push_back(arc);
    cell.leakage = {{"A", 0.5}, {"!A", 0.1}};

    LibraryView library;
    library.name = "zoset_tt_025C_1v80";
    library.operating_conditions = "tt_025C_1v80";
    library.header = {"Generator: zoset liberty --corner tt"};
    library.vdd = 1.8;
    library.temp_c = 25;
    library.cells.push_back(cell);
    return library;
}

bool holds(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

TEST(LibertyWriter, WritesKitUnitsAndTablesInNanosecondsAndPicofarads)
{
    std::string text = liberty_text(one_cell());
    EXPECT_TRUE(holds(text, " * Generator: zoset liberty --corner tt\n"));
    EXPECT_TRUE(holds(text, "time_unit : \"1ns\";"));
    EXPECT_TRUE(holds(text, "capacitive_load_unit (1, \"pf\");"));
    EXPECT_TRUE(holds(text, "leakage_power_unit : \"1nW\";"));
    EXPECT_TRUE(holds(text, "slew_upper_threshold_pct_fall : 80;"));
    EXPECT_TRUE(holds(text, "operating_conditions (\"tt_025C_1v80\")"));
    EXPECT_TRUE(holds(text, "index_1 (\"0.01, 0.1\");"));
    EXPECT_TRUE(holds(text, "index_2 (\"0.0005, 0.02\");"));
    EXPECT_TRUE(holds(text, "cell_fall (\"nldm_zs_test_1\")"));
    EXPECT_TRUE(holds(text, "values (\"0.02, 0.021\", \\"));
    EXPECT_TRUE(holds(text, "capacitance : 0.0021;"));
    EXPECT_TRUE(holds(text, "rise_capacitance : 0.002;"));
    EXPECT_TRUE(holds(text, "cell_leakage_power : 0.3;"));
    EXPECT_TRUE(holds(text, "pg_type : \"pwell\";"));
    EXPECT_TRUE(holds(text, "max_capacitance : 0.02;"));
    EXPECT_TRUE(holds(text, "timing_sense : \"negative_unate\";"));
    EXPECT_FALSE(holds(text, "                when :"));
}

TEST(LibertyWriter, ArcsAndLeakageStatesCarryTheirWhen)
{
    LibraryView library = one_cell();
    CellView& cell = library.cells[0];
    cell.inputs.push_back({"B", 2.1, 2.3, 1500});
    cell.output.function = "!(A&B)";
    cell.output.arcs[0].when = "B";
    cell.output.arcs.push_back(
        {"B", "negative_unate", table(11), table(21), table(31), table(41), "A", table(7), table(-0.25)});
    cell.leakage = {{"!A&!B", 0.01}, {"!A&B", 0.02}, {"A&!B", 0.03}, {"A&B", 1.0}};
    std::string text = liberty_text(library);
    EXPECT_TRUE(holds(text, "related_pin : \"A\";\n                when : \"B\";\n")) << text;
    EXPECT_TRUE(holds(text, "related_pin : \"B\";\n                when : \"A\";\n")) << text;
    EXPECT_TRUE(holds(text, "when : \"A&!B\";\n            value : 0.03;")) << text;
    EXPECT_TRUE(holds(text, "function : \"!(A&B)\";"));
    EXPECT_TRUE(holds(text, "cell_leakage_power : 0.265;"));
}

TEST(LibertyWriter, TablesOnDifferentGridsOrMissingPartsFail)
{
    LibraryView library = one_cell();
    library.cells[0].output.arcs[0].rise_transition.loads_ff = {0.5, 30};
    EXPECT_THROW(liberty_text(library), LibertyError);

    library = one_cell();
    library.cells[0].output.arcs[0].cell_fall.values_ps[1].pop_back();
    EXPECT_THROW(liberty_text(library), LibertyError);

    library = one_cell();
    library.cells[0].leakage.clear();
    EXPECT_THROW(liberty_text(library), LibertyError);

    library = one_cell();
    library.cells[0].output.arcs.clear();
    EXPECT_THROW(liberty_text(library), LibertyError);

    library = one_cell();
    library.cells[0].output.arcs[0].fall_power.transitions_ps = {10, 200};
    EXPECT_THROW(liberty_text(library), LibertyError);

    library = one_cell();
    library.cells[0].output.arcs[0].rise_power = Table{};
    EXPECT_THROW(liberty_text(library), LibertyError);
}

// Energy in fJ is written in pJ, the library's capacitive_load_unit times voltage_unit squared
TEST(LibertyWriter, InternalPowerPerArcOnTheTimingGridInPicojoules)
{
    LibraryView library = one_cell();
    CellView& cell = library.cells[0];
    cell.inputs.push_back({"B", 2.1, 2.3, 1500});
    cell.output.function = "!(A&B)";
    cell.output.arcs[0].when = "B";
    cell.output.arcs.push_back(
        {"B", "negative_unate", table(11), table(21), table(31), table(41), "A", table(7), table(-0.25)});
    cell.leakage = {{"!A&!B", 0.01}, {"!A&B", 0.02}, {"A&!B", 0.03}, {"A&B", 1.0}};
    std::string text = liberty_text(library);
    EXPECT_TRUE(holds(text, "    power_lut_template (\"power_zs_test_1\") {\n"
                            "        variable_1 : \"input_transition_time\";\n"
                            "        variable_2 : \"total_output_net_capacitance\";\n"
                            "        index_1 (\"0.01, 0.1\");\n"
                            "        index_2 (\"0.0005, 0.02\");\n")) << text;
    EXPECT_TRUE(holds(text, "            internal_power () {\n"
                            "                related_pin : \"A\";\n"
                            "                when : \"B\";\n"
                            "                rise_power (\"power_zs_test_1\") {\n")) << text;
    EXPECT_TRUE(holds(text, "                related_pin : \"B\";\n"
                            "                when : \"A\";\n"
                            "                rise_power (\"power_zs_test_1\") {\n"
                            "                    index_1 (\"0.01, 0.1\");\n"
                            "                    index_2 (\"0.0005, 0.02\");\n"
                            "                    values (\"0.007, 0.008\", \\\n"
                            "                            \"0.009, 0.01\");\n"
                            "                }\n"
                            "                fall_power (\"power_zs_test_1\") {\n")) << text;
    EXPECT_TRUE(holds(text, "values (\"-0.00025, 0.00075\", \\")) << text;
    EXPECT_FALSE(holds(text, "Internal power is not characterised"));
}

TEST(LibertyWriter, DefaultsWrittenFromTheCells)
{
    std::string text = liberty_text(one_cell());
    EXPECT_TRUE(holds(text, "    default_max_transition : 0.1;\n"));
    EXPECT_TRUE(holds(text, "    default_input_pin_cap : 0.0021;\n"));
    EXPECT_TRUE(holds(text, "    default_inout_pin_cap : 0.0021;\n"));
    EXPECT_TRUE(holds(text, "    default_output_pin_cap : 0;\n"));
    EXPECT_TRUE(holds(text, "    default_fanout_load : 1;\n"));
    EXPECT_TRUE(holds(text, "    default_cell_leakage_power : 0.3;\n"));
    EXPECT_TRUE(holds(text, "    default_leakage_power_density : 0.25;\n"));
}

namespace {

// Three cells whose figures all differ, in the given order
LibraryView three_cells(const std::vector<int>& order)
{
    LibraryView base = one_cell();
    std::vector<CellView> cells(3, base.cells[0]);
    // Tops of the transition index 100, 80 and 120 ps
    cells[1].name = "zs_test_2";
    for (Table* grid : {&cells[1].output.arcs[0].cell_rise, &cells[1].output.arcs[0].cell_fall,
                        &cells[1].output.arcs[0].rise_transition, &cells[1].output.arcs[0].fall_transition,
                        &cells[1].output.arcs[0].rise_power, &cells[1].output.arcs[0].fall_power})
        grid->transitions_ps.back() = 80;
    cells[2].name = "zs_test_3";
    for (Table* grid : {&cells[2].output.arcs[0].cell_rise, &cells[2].output.arcs[0].cell_fall,
                        &cells[2].output.arcs[0].rise_transition, &cells[2].output.arcs[0].fall_transition,
                        &cells[2].output.arcs[0].rise_power, &cells[2].output.arcs[0].fall_power})
        grid->transitions_ps.back() = 120;
    // Pin capacitances 2.1; 5 and 1; 3 fF, so the median of four is 2.55
    cells[1].inputs = {{"A", 5, 5, 80}, {"B", 0.5, 1.5, 80}};
    cells[2].inputs = {{"A", 3, 3, 120}};
    // Leakage 0.3, 2 and 0.9 nW over 1.2, 4 and 0.5 um2: densities 0.25, 0.5 and 1.8
    cells[1].leakage = {{"A", 2}};
    cells[1].area_um2 = 4;
    cells[2].leakage = {{"A", 0.9}};
    cells[2].area_um2 = 0.5;

    LibraryView library = base;
    library.cells.clear();
    for (int k : order)
        library.cells.push_back(cells[k]);
    return library;
}

}  // namespace

TEST(LibertyWriter, DefaultsAreTheLeastTopTransitionAndTheMediansInEveryOrder)
{
    for (const auto& order : {std::vector<int>{0, 1, 2}, {2, 1, 0}, {1, 2, 0}}) {
        LibraryDefaults defaults = library_defaults(three_cells(order));
        EXPECT_DOUBLE_EQ(defaults.max_transition_ps, 80);
        EXPECT_DOUBLE_EQ(defaults.input_pin_cap_ff, 2.55);
        EXPECT_DOUBLE_EQ(defaults.inout_pin_cap_ff, 2.55);
        EXPECT_DOUBLE_EQ(defaults.output_pin_cap_ff, 0);
        EXPECT_DOUBLE_EQ(defaults.fanout_load, 1);
        EXPECT_DOUBLE_EQ(defaults.cell_leakage_power_nw, 0.9);
        EXPECT_DOUBLE_EQ(defaults.leakage_power_density_nw_per_um2, 0.5);
    }
}

TEST(LibertyWriter, DefaultsOfAnEmptyOrBrokenLibraryFail)
{
    LibraryView library = one_cell();
    library.cells.clear();
    EXPECT_THROW(library_defaults(library), LibertyError);

    library = one_cell();
    library.cells[0].inputs.clear();
    EXPECT_THROW(library_defaults(library), LibertyError);

    library = one_cell();
    library.cells[0].area_um2 = 0;
    EXPECT_THROW(library_defaults(library), LibertyError);

    library = one_cell();
    library.cells[0].leakage.clear();
    EXPECT_THROW(library_defaults(library), LibertyError);
}
