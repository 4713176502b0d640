// The committed Liberty between its grid points against direct ngspice runs
#include "liberty/nldm_grid.hpp"
#include "liberty/nldm_runs.hpp"
#include "liberty/tables.hpp"
#include "scratch.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace zoset;
using namespace zoset::liberty;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;

std::string committed_liberty()
{
    std::ifstream in(source_dir / "lib" / "zoset_tt_025C_1v80.lib");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace

// zs_nand3_1 A to Y with B and C high, output rising, in the last transition
// interval of its grid (0.650743 ns to 1.5 ns) and the load interval of 22.06 fF
// to 56.84 fF, away from the cell's centre. The input is a ramp whose 20% to 80%
// time is the transition, as the header defines it, and the table is read
// bilinearly as OpenSTA reads it. Each point must be within max(5%, 2 ps).
TEST(LibertyBetweenPoints, Nand3RiseInTheLastTransitionIntervalOffItsCentre)
{
    auto arcs = read_timing_groups(committed_liberty(), "zs_nand3_1", "Y", "A");
    const Arc* arc = nullptr;
    for (const auto& candidate : arcs)
        if (candidate.when == "B&C")
            arc = &candidate;
    ASSERT_NE(arc, nullptr) << "no timing group of zs_nand3_1 A when B&C";

    ArcDeckInputs inputs;
    inputs.cell = "zs_nand3_1";
    inputs.netlist = fs::absolute(source_dir / "cells/spice/zs_nand3_1.sp");
    inputs.ports = {"A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"};
    inputs.input = "A";
    inputs.side_levels = {{"B", 1}, {"C", 1}};
    inputs.output = "Y";
    inputs.models = spice::model_line("sky130", "tt");
    inputs.vdd = 1.8;
    inputs.temp_c = 25;
    inputs.load_max_ff = arc->cell_rise.loads_ff.back();
    inputs.points = {{913.86, 36.31}, {961.95, 36.31}, {1010.05, 36.31}, {961.95, 32.68}};

    ScratchFolder dir("zoset_between_points");
    spice::Runner runner(dir.path(), 1, false);
    spice::Deck deck;
    deck.name = "zs_nand3_1 arc A when B&C, points between the grid";
    deck.text = arc_deck(spice::read_template(source_dir, "nldm_arcs.sp"), inputs);
    deck.netlists = {inputs.netlist};
    deck.models = spice::model_key("sky130", "tt");
    auto results = runner.run_all({deck});
    auto samples = read_arcs(results.at(0), inputs.points.size());

    for (std::size_t k = 0; k < inputs.points.size(); ++k) {
        const Point& point = inputs.points[k];
        double table_ps = interpolate(arc->cell_rise, point.transition_ps, point.load_ff);
        double spice_ps = samples[k].input_fall.delay_ps;
        EXPECT_LE(std::fabs(table_ps - spice_ps), allowed_error(spice_ps, Limits{}))
            << point.transition_ps << " ps, " << point.load_ff << " fF: table " << table_ps << " ps, ngspice "
            << spice_ps << " ps";
    }
}
