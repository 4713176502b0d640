#include "liberty/cell_views.hpp"
#include "liberty/nldm_grid.hpp"
#include "scratch.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

using namespace zoset::liberty;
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

TEST(LibertyCell, ReadsPortsAndDeviceArea)
{
    ScratchFolder folder("zoset_liberty_cell");
    CellNetlist netlist = read_netlist(source_dir / "cells/spice/zs_inv_1.sp", "zs_inv_1");
    EXPECT_EQ(netlist.ports, (std::vector<std::string>{"A", "VGND", "VNB", "VPB", "VPWR", "Y"}));
    EXPECT_EQ(netlist.inputs, (std::vector<std::string>{"A"}));
    EXPECT_EQ(netlist.output, "Y");
    EXPECT_NEAR(netlist.device_area_um2, 0.65 * 0.15 + 2 * 0.1885 + 1.0 * 0.15 + 2 * 0.29, 1e-12);

    CellNetlist doubled = read_netlist(write_file(folder, "two.sp", two_devices), "zs_test");
    EXPECT_NEAR(doubled.device_area_um2, 2 * netlist.device_area_um2, 1e-12);
}

TEST(LibertyCell, DeviceWithoutDiffusionOrWithAGarbledValueFails)
{
    ScratchFolder folder("zoset_liberty_cell");
    std::string text = two_devices;
    std::string no_ad = text;
    no_ad.replace(no_ad.find("ad=0.29 "), 8, "");
    EXPECT_THROW(read_netlist(write_file(folder, "no_ad.sp", no_ad), "zs_test"), LibertyError);

    std::string garbled = text;
    garbled.replace(garbled.find("w=0.65"), 6, "w=0.6.5");
    EXPECT_THROW(read_netlist(write_file(folder, "garbled.sp", garbled), "zs_test"), LibertyError);
}

TEST(LibertyCell, MissingFileCellOrPortOrderFails)
{
    ScratchFolder folder("zoset_liberty_cell");
    EXPECT_THROW(read_netlist(folder / "no_such_cell.sp", "zs_test"), LibertyError);
    EXPECT_THROW(read_netlist(write_file(folder, "two.sp", two_devices), "zs_other"), LibertyError);

    std::string swapped = two_devices;
    swapped.replace(swapped.find("VPB VPWR Y"), 10, "VPWR VPB Y");
    EXPECT_THROW(read_netlist(write_file(folder, "swapped.sp", swapped), "zs_test"), LibertyError);

    std::string unclosed = two_devices;
    unclosed.resize(unclosed.find(".ends"));
    EXPECT_THROW(read_netlist(write_file(folder, "unclosed.sp", unclosed), "zs_test"), LibertyError);
}

TEST(LibertyCell, EvaluatesFunctions)
{
    EXPECT_TRUE(evaluate("(!A)", {{"A", false}}));
    EXPECT_FALSE(evaluate("(!A)", {{"A", true}}));
    EXPECT_TRUE(evaluate("(!((A1&A2)|B1))", {{"A1", true}, {"A2", false}, {"B1", false}}));
    EXPECT_FALSE(evaluate("(!((A1&A2)|B1))", {{"A1", true}, {"A2", true}, {"B1", false}}));
    EXPECT_TRUE(evaluate("A^B", {{"A", true}, {"B", false}}));
    EXPECT_FALSE(evaluate("A|B&C", {{"A", false}, {"B", true}, {"C", false}}));
}

TEST(LibertyCell, GarbledFunctionFails)
{
    EXPECT_THROW(evaluate("(!A", {{"A", true}}), LibertyError);
    EXPECT_THROW(evaluate("A&", {{"A", true}}), LibertyError);
    EXPECT_THROW(evaluate("!B", {{"A", true}}), LibertyError);
    EXPECT_THROW(evaluate("A)", {{"A", true}}), LibertyError);
}
