// The Liberty of the kit's own cells: ranges from each cell's own kit entry, area from the kit's layout
#include "cells/netlist.hpp"
#include "liberty/area.hpp"
#include "liberty/kit_ranges.hpp"
#include "liberty/nldm_grid.hpp"
#include "liberty/reader.hpp"
#include "recorded.hpp"
#include "run_zoset.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <vector>

using namespace zoset::liberty;
namespace fs = std::filesystem;

namespace {

const fs::path source = ZOSET_SOURCE_DIR;

const std::vector<std::string> kit_cells = {
    "sky130_fd_sc_hd__inv_1",   "sky130_fd_sc_hd__inv_2",   "sky130_fd_sc_hd__inv_4",   "sky130_fd_sc_hd__inv_8",
    "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand2_2", "sky130_fd_sc_hd__nand2_4", "sky130_fd_sc_hd__nand2_8",
    "sky130_fd_sc_hd__nor2_1",  "sky130_fd_sc_hd__nor2_2",  "sky130_fd_sc_hd__nor2_4",  "sky130_fd_sc_hd__nor2_8",
    "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nand3_2", "sky130_fd_sc_hd__nand3_4"};

// Drives 1 and 2 of one kind with ranges that differ, and drive 12 of another kind
const char* ranges_fixture = R"(library ("nokit") {
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("Y") {
            max_capacitance : 0.18;
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.05, 1.5");
                    index_2("0.0005, 0.01, 0.18");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        pin ("Y") {
            max_capacitance : 0.3;
            timing () {
                cell_rise ("del_1_7_7") {
                    index_1("0.02, 0.05, 1.2");
                    index_2("0.0007, 0.01, 0.3");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_12") {
        area : 3;
    }
}
)";

// inv_1 and inv_12, whose name starts like it, and a macro that ends a name later
const char* lef_fixture = R"(VERSION 5.7 ;
MACRO sky130_fd_sc_hd__inv_12
  CLASS CORE ;
  SIZE 4.600 BY 2.720 ;
END sky130_fd_sc_hd__inv_12
MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.4 1.075 0.6 1.325 ;
    END
  END A
END sky130_fd_sc_hd__inv_1
END LIBRARY
)";

KitLiberty kit_of(const std::string& text) { return {"nokit.lib", text}; }
KitLef lef_of(const std::string& text) { return {"nokit.lef", text}; }

std::string replaced(std::string text, const std::string& from, const std::string& to)
{
    text.replace(text.find(from), from.size(), to);
    return text;
}

// The text of a number attribute in a cell's group of a Liberty
double attribute(const std::string& library, const std::string& cell, const std::string& name)
{
    std::size_t head = find_cell(library, cell);
    if (head == std::string::npos)
        throw std::runtime_error("no cell " + cell);
    std::string group = group_text(library, head, cell);
    std::smatch found;
    if (!std::regex_search(group, found, std::regex(name + R"(\s*:\s*([0-9.eE+-]+)\s*;)")))
        throw std::runtime_error("no " + name + " in " + cell);
    return std::stod(found[1].str());
}

}  // namespace

TEST(LibertyKitRanges, AKitCellTakesItsOwnEntry)
{
    KitLiberty kit = kit_of(ranges_fixture);
    EXPECT_TRUE(is_kit_cell("sky130", "sky130_fd_sc_hd__inv_2"));
    EXPECT_FALSE(is_kit_cell("sky130", "zs_inv_2"));
    EXPECT_FALSE(is_kit_cell("sky130", "sky130_fd_sc_hd__"));
    EXPECT_EQ(kit_counterpart("sky130", "sky130_fd_sc_hd__inv_2"), "sky130_fd_sc_hd__inv_2");
    EXPECT_EQ(ranges_cell(kit, "sky130", "sky130_fd_sc_hd__inv_1"), "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(ranges_cell(kit, "sky130", "sky130_fd_sc_hd__inv_2"), "sky130_fd_sc_hd__inv_2");

    KitRanges one = read_kit_ranges(kit, ranges_cell(kit, "sky130", "sky130_fd_sc_hd__inv_1"));
    KitRanges two = read_kit_ranges(kit, ranges_cell(kit, "sky130", "sky130_fd_sc_hd__inv_2"));
    EXPECT_DOUBLE_EQ(one.load_max_ff, 180);
    EXPECT_DOUBLE_EQ(two.load_max_ff, 300);
    EXPECT_DOUBLE_EQ(two.transition_min_ps, 20);
    EXPECT_DOUBLE_EQ(two.transition_max_ps, 1200);
    EXPECT_DOUBLE_EQ(two.load_min_ff, 0.7);
}

TEST(LibertyKitRanges, AKitCellThatTheKitLibertyLacksIsRefusedNotSubstituted)
{
    KitLiberty kit = kit_of(ranges_fixture);
    EXPECT_THROW(ranges_cell(kit, "sky130", "sky130_fd_sc_hd__inv_4"), LibertyError);
    EXPECT_THROW(ranges_cell(kit, "sky130", "sky130_fd_sc_hd__buf_1"), LibertyError);
    EXPECT_THROW(ranges_cell(kit_of(""), "sky130", "sky130_fd_sc_hd__inv_1"), LibertyError);
    EXPECT_THROW(ranges_cell(kit, "nokit", "sky130_fd_sc_hd__inv_1"), LibertyError);

    // A zs cell still takes the nearest drive where the kit lacks its own
    EXPECT_EQ(ranges_cell(kit, "sky130", "zs_inv_4"), "sky130_fd_sc_hd__inv_2");
}

TEST(LibertyKitRanges, EveryKitCellOfTheKitLibertyHasItsOwnRanges)
{
    KitLiberty kit = read_kit_liberty(kit_liberty("sky130", "tt", 1.8, 25));
    for (const auto& cell : kit_cells) {
        EXPECT_EQ(ranges_cell(kit, "sky130", cell), cell);
        EXPECT_NO_THROW(read_kit_ranges(kit, cell)) << cell;
    }
    EXPECT_NEAR(read_kit_ranges(kit, "sky130_fd_sc_hd__nand2_8").load_max_ff, 933.848, 1e-9);
    EXPECT_NEAR(read_kit_ranges(kit, "sky130_fd_sc_hd__nand2_1").load_max_ff, 166.636, 1e-9);
}

TEST(LibertyArea, FootprintOfTheNamedMacro)
{
    KitLef lef = lef_of(lef_fixture);
    EXPECT_NEAR(*footprint_um2(lef, "sky130_fd_sc_hd__inv_1"), 1.38 * 2.72, 1e-12);
    EXPECT_NEAR(*footprint_um2(lef, "sky130_fd_sc_hd__inv_12"), 4.6 * 2.72, 1e-12);
    EXPECT_FALSE(footprint_um2(lef, "sky130_fd_sc_hd__inv_2").has_value());
    EXPECT_FALSE(footprint_um2(lef, "sky130_fd_sc_hd__inv").has_value());
    EXPECT_FALSE(footprint_um2(lef_of(""), "sky130_fd_sc_hd__inv_1").has_value());
}

TEST(LibertyArea, GarbledMissingOrUnclosedSizeFails)
{
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {"SIZE 1.380 BY 2.720 ;", ""},
             {"SIZE 1.380 BY 2.720 ;", "SIZE 1.380 2.720 ;"},
             {"SIZE 1.380 BY 2.720 ;", "SIZE 1.3.80 BY 2.720 ;"},
             {"SIZE 1.380 BY 2.720 ;", "SIZE 0 BY 2.720 ;"},
             {"SIZE 1.380 BY 2.720 ;", "SIZE 1.380 BY -2.720 ;"},
             {"END sky130_fd_sc_hd__inv_1\n", ""}})
        EXPECT_THROW(footprint_um2(lef_of(replaced(lef_fixture, from, to)), "sky130_fd_sc_hd__inv_1"), LibertyError)
            << to;
    ScratchFolder folder("zoset_liberty_area");
    EXPECT_THROW(read_kit_lef(folder / "absent.lef"), LibertyError);
    EXPECT_THROW(read_kit_lef(folder.path()), LibertyError);
}

TEST(LibertyArea, LaidOutCellsTakeTheirFootprintAndOthersTheirDevices)
{
    KitLef lef = lef_of(lef_fixture);
    zoset::cells::Netlist zs = zoset::cells::read_netlist(source / "cells/spice/zs_inv_1.sp", "zs_inv_1");
    CellArea own = cell_area(lef, zs, "zs_inv_1");
    EXPECT_EQ(own.source, AreaSource::devices);
    EXPECT_NEAR(own.um2, 0.65 * 0.15 + 2 * 0.1885 + 1.0 * 0.15 + 2 * 0.29, 1e-12);

    fs::path kit_spice = fs::path(std::getenv("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
    zoset::cells::Netlist kit = zoset::cells::read_netlist(kit_spice, "sky130_fd_sc_hd__inv_1");
    CellArea laid_out = cell_area(lef, kit, "sky130_fd_sc_hd__inv_1");
    EXPECT_EQ(laid_out.source, AreaSource::layout);
    EXPECT_NEAR(laid_out.um2, 3.7536, 1e-12);

    // A kit netlist gives no diffusion, so without a layout it has no area
    zoset::cells::Netlist inv_2 = zoset::cells::read_netlist(kit_spice, "sky130_fd_sc_hd__inv_2");
    EXPECT_THROW(cell_area(lef, inv_2, "sky130_fd_sc_hd__inv_2"), zoset::cells::CellError);
}

// The footprint is the area that the kit's own Liberty gives each of these cells
TEST(LibertyArea, KitFootprintsEqualTheKitLibertysArea)
{
    KitLef lef = read_kit_lef(kit_lef("sky130"));
    KitLiberty kit = read_kit_liberty(kit_liberty("sky130", "tt", 1.8, 25));
    for (const auto& cell : kit_cells) {
        auto footprint = footprint_um2(lef, cell);
        ASSERT_TRUE(footprint.has_value()) << cell;
        EXPECT_NEAR(*footprint, attribute(kit.text, cell, "area"), 1e-6) << cell;
    }
}

// The committed kit library: every cell it holds has its own kit entry's largest load and the footprint as area
TEST(LibertyKitReference, CommittedLibraryTakesEachCellsOwnRangesAndFootprint)
{
    std::string library = slurp(source / "lib" / "kitref" / "zoset_kit_tt_025C_1v80.lib");
    ASSERT_FALSE(library.empty());
    KitLef lef = read_kit_lef(kit_lef("sky130"));
    KitLiberty kit = read_kit_liberty(kit_liberty("sky130", "tt", 1.8, 25));
    int held = 0;
    for (const auto& cell : kit_cells) {
        if (find_cell(library, cell) == std::string::npos)
            continue;
        ++held;
        KitRanges ranges = read_kit_ranges(kit, cell);
        // Written to six significant digits
        EXPECT_NEAR(attribute(library, cell, "max_capacitance") * 1000, ranges.load_max_ff, 1e-5 * ranges.load_max_ff)
            << cell;
        EXPECT_NEAR(attribute(library, cell, "area"), *footprint_um2(lef, cell), 1e-6) << cell;
    }
    EXPECT_GT(held, 0);
    EXPECT_NE(library.find("Ranges: the index ranges and largest load of each cell's own entry in the kit's Liberty"),
              std::string::npos);
    EXPECT_NE(library.find("Area: the footprint of the cell's layout, SIZE in the kit's LEF"), std::string::npos);
}

TEST(LibertyKitReference, ALibraryOfZsAndKitCellsOrAKitCellWithoutItsEntryIsRefused)
{
    ScratchFolder folder("zoset_liberty_kitref");
    Outcome mixed = run_zoset(folder, "liberty --cells zs_inv_1,sky130_fd_sc_hd__inv_1 --descriptions '" +
                                          (source / "cells/kit/cells.json").string() + "' --out '" +
                                          (folder / "mixed.lib").string() + "'");
    EXPECT_EQ(mixed.status, 2) << mixed.output;
    EXPECT_NE(mixed.output.find("the list mixes them"), std::string::npos) << mixed.output;

    // A kit-named NAND3 of drive 8, made from our own netlist: the kit Liberty has no entry of its own for it
    std::string netlist = slurp(source / "cells/spice/zs_nand3_8.sp");
    for (auto at = netlist.find("zs_nand3_8"); at != std::string::npos; at = netlist.find("zs_nand3_8"))
        netlist.replace(at, 10, "sky130_fd_sc_hd__nand3_8");
    std::ofstream(folder / "nand3_8.sp") << netlist;
    std::ofstream(folder / "cells.json")
        << R"json({"kinds": [{"kind": "nand3", "function": "!(A&B&C)", "inputs": ["A", "B", "C"], "output": "Y", "netlist": ")json"
        << (folder / "nand3_8.sp").string()
        << R"json(", "pulldown": "XMNA & XMNB & XMNC", "pullup": "XMPA | XMPB | XMPC", "cells": {"sky130_fd_sc_hd__nand3_8": 8}}]})json";
    Outcome lacking = run_zoset(folder, "liberty --cells sky130_fd_sc_hd__nand3_8 --descriptions '" +
                                            (folder / "cells.json").string() + "' --out '" +
                                            (folder / "nand3_8.lib").string() + "'");
    EXPECT_EQ(lacking.status, 2) << lacking.output;
    EXPECT_NE(lacking.output.find("has no cell sky130_fd_sc_hd__nand3_8, whose own entry"), std::string::npos)
        << lacking.output;
    EXPECT_FALSE(fs::exists(folder / "nand3_8.lib"));
}

// CI rebuilds the sample alone, so the sample must hold exactly the whole library's cells
TEST(LibertyKitReference, CommittedSampleEqualsTheWholeLibrarysCells)
{
    std::string whole = slurp(source / "lib" / "kitref" / "zoset_kit_tt_025C_1v80.lib");
    std::string sample = slurp(source / "lib" / "kitref" / "zoset_kit_sample_tt_025C_1v80.lib");
    ASSERT_FALSE(whole.empty());
    ASSERT_FALSE(sample.empty());
    int held = 0;
    for (const auto& cell : kit_cells) {
        std::size_t head = find_cell(sample, cell);
        if (head == std::string::npos)
            continue;
        ++held;
        std::size_t whole_head = find_cell(whole, cell);
        ASSERT_NE(whole_head, std::string::npos) << cell;
        EXPECT_EQ(group_text(sample, head, cell), group_text(whole, whole_head, cell)) << cell;
    }
    EXPECT_EQ(held, 4);
}
