#include "cells/netlist.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace zoset::cells;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

fs::path write_file(const ScratchFolder& folder, const std::string& name, const std::string& text)
{
    fs::path path = folder / name;
    std::ofstream(path) << text;
    return path;
}

const char* two_devices = R"(* test cell
.subckt zs_test A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=2
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
.ends zs_test
)";

}  // namespace

TEST(CellsNetlist, ReadsPortsAndDeviceArea)
{
    ScratchFolder folder("zoset_liberty_cell");
    Netlist netlist = read_netlist(source_dir / "cells/spice/zs_inv_1.sp", "zs_inv_1");
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    double area = device_area_um2(netlist, "zs_inv_1");
    EXPECT_NEAR(area, 0.65 * 0.15 + 2 * 0.1885 + 1.0 * 0.15 + 2 * 0.29, 1e-12);

    Netlist doubled = read_netlist(write_file(folder, "two.sp", two_devices), "zs_test");
    EXPECT_NEAR(device_area_um2(doubled, "zs_test"), 2 * area, 1e-12);
}

TEST(CellsNetlist, DeviceWithoutDiffusionOrWithAGarbledValueFails)
{
    ScratchFolder folder("zoset_liberty_cell");
    std::string text = two_devices;
    std::string no_ad = text;
    no_ad.replace(no_ad.find("ad=0.29 "), 8, "");
    Netlist without = read_netlist(write_file(folder, "no_ad.sp", no_ad), "zs_test");
    EXPECT_THROW(device_area_um2(without, "zs_test"), CellError);

    std::string garbled = text;
    garbled.replace(garbled.find("w=0.65"), 6, "w=0.6.5");
    EXPECT_THROW(read_netlist(write_file(folder, "garbled.sp", garbled), "zs_test"), CellError);
}

TEST(CellsNetlist, MissingFileCellOrEndFails)
{
    ScratchFolder folder("zoset_liberty_cell");
    EXPECT_THROW(read_netlist(folder / "no_such_cell.sp", "zs_test"), CellError);
    EXPECT_THROW(read_netlist(write_file(folder, "two.sp", two_devices), "zs_other"), CellError);

    std::string unclosed = two_devices;
    unclosed.resize(unclosed.find(".ends"));
    EXPECT_THROW(read_netlist(write_file(folder, "unclosed.sp", unclosed), "zs_test"), CellError);
}

TEST(CellsNetlist, EvaluatesFunctions)
{
    EXPECT_TRUE(evaluate("(!A)", {{"A", false}}));
    EXPECT_FALSE(evaluate("(!A)", {{"A", true}}));
    EXPECT_TRUE(evaluate("(!((A1&A2)|B1))", {{"A1", true}, {"A2", false}, {"B1", false}}));
    EXPECT_FALSE(evaluate("(!((A1&A2)|B1))", {{"A1", true}, {"A2", true}, {"B1", false}}));
    EXPECT_TRUE(evaluate("A^B", {{"A", true}, {"B", false}}));
    EXPECT_FALSE(evaluate("A|B&C", {{"A", false}, {"B", true}, {"C", false}}));
}

TEST(CellsNetlist, GarbledFunctionFails)
{
    EXPECT_THROW(evaluate("(!A", {{"A", true}}), CellError);
    EXPECT_THROW(evaluate("A&", {{"A", true}}), CellError);
    EXPECT_THROW(evaluate("!B", {{"A", true}}), CellError);
    EXPECT_THROW(evaluate("A)", {{"A", true}}), CellError);
}
