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
    Arc arc{"A", "negative_unate", table(10), table(20), table(30), table(40), ""};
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
    cell.output.arcs.push_back({"B", "negative_unate", table(11), table(21), table(31), table(41), "A"});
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
}
