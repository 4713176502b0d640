// A cell's area in its Liberty: the footprint of its layout where the kit has one, else its devices
#pragma once

#include "cells/netlist.hpp"

#include <filesystem>
#include <optional>
#include <string>

namespace zoset::liberty {

// The text of a kit LEF, read once for every cell
struct KitLef {
    std::filesystem::path path;
    std::string text;
};

// $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
std::filesystem::path kit_lef(const std::string& kit);

// A missing or unreadable file throws LibertyError
KitLef read_kit_lef(const std::filesystem::path& path);

// Width times height of the cell's MACRO by its SIZE, in um2, or nothing where
// the LEF has no MACRO of that name. A macro that is not closed, or whose SIZE
// is missing, garbled or not positive, throws LibertyError.
std::optional<double> footprint_um2(const KitLef& lef, const std::string& cell);

enum class AreaSource { layout, devices };

struct CellArea {
    double um2 = 0;
    AreaSource source = AreaSource::devices;
};

// A cell that the kit has laid out (a MACRO of its LEF) takes the footprint,
// since its netlist is extracted from that layout and gives no diffusion. Any
// other cell takes the gate and diffusion area of its devices, which throws
// CellError where a device has no ad or as.
CellArea cell_area(const KitLef& lef, const cells::Netlist& netlist, const std::string& cell);

}  // namespace zoset::liberty
