#include "liberty/energy.hpp"
#include "liberty/tables.hpp"
#include "scratch.hpp"

#include "common/text.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>

using namespace zoset::liberty;
namespace fs = std::filesystem;

namespace {

const fs::path source_dir = ZOSET_SOURCE_DIR;
constexpr double vdd = 1.8;

// An inverter's point with made-up figures. The start powers are far above
// real leakage so that each leakage share shows in the result.
ArcSample inverter_sample()
{
    ArcSample sample;
    // Input rise, output fall
    sample.input_rise.input_mid_ps = 100;
    sample.input_rise.window_ps = 1000;
    sample.input_rise.supply_fj = -0.5;
    sample.input_rise.load_fj = -300;
    sample.input_rise.start_power_nw = 1000;
    sample.input_rise.output_end_v = 0.001;
    // Input fall, output rise
    sample.input_fall.input_mid_ps = 100;
    sample.input_fall.window_ps = 1000;
    sample.input_fall.supply_fj = 600;
    sample.input_fall.load_fj = 590;
    sample.input_fall.start_power_nw = 3000;
    sample.input_fall.output_end_v = 1.799;
    return sample;
}

Table table(double base)
{
    return {{10, 100, 1000},
            {1, 10, 100},
            {{base, base + 1, base + 3}, {base + 2, base + 4, base + 7}, {base + 5, base + 8, base + 13}}};
}

// Arc-run energies equal to the tables at every centre, but for one
std::map<Point, EdgeEnergies> centres_on(const Table& rise, const Table& fall)
{
    std::map<Point, EdgeEnergies> centres;
    for (const auto& centre : cell_centres(rise.transitions_ps, rise.loads_ff))
        centres[centre] = {interpolate(rise, centre.transition_ps, centre.load_ff),
                           interpolate(fall, centre.transition_ps, centre.load_ff)};
    return centres;
}

}  // namespace

// rise: 600 - (3000 nW * 100 ps + 1000 nW * 900 ps) - 590 = 8.8 fJ
// fall: -0.5 - (1000 nW * 100 ps + 3000 nW * 900 ps) = -3.3 fJ
TEST(LibertyEnergy, SupplyEnergyLessLeakageSharesAndTheRisingLoad)
{
    EdgeEnergies energies = internal_energies(inverter_sample(), false, vdd);
    EXPECT_NEAR(energies.rise_fj, 8.8, 1e-9);
    EXPECT_NEAR(energies.fall_fj, -3.3, 1e-9);
}

// The same runs read as a buffer: the input rise now gives the output rise
TEST(LibertyEnergy, PositiveUnateTakesTheOutputRiseFromTheInputRise)
{
    ArcSample sample;
    sample.input_rise = inverter_sample().input_fall;
    sample.input_fall = inverter_sample().input_rise;
    EdgeEnergies energies = internal_energies(sample, true, vdd);
    EXPECT_NEAR(energies.rise_fj, 8.8, 1e-9);
    EXPECT_NEAR(energies.fall_fj, -3.3, 1e-9);

    EXPECT_THROW(internal_energies(sample, false, vdd), LibertyError);
}

TEST(LibertyEnergy, OutputJustPastTheSettledShareFails)
{
    const double margin = settled_share * vdd;
    auto with_ends = [](double rise_end, double fall_end) {
        ArcSample sample = inverter_sample();
        sample.input_fall.output_end_v = rise_end;
        sample.input_rise.output_end_v = fall_end;
        return sample;
    };
    EXPECT_NO_THROW(internal_energies(with_ends(vdd - margin + 1e-6, margin - 1e-6), false, vdd));
    EXPECT_THROW(internal_energies(with_ends(vdd - margin - 1e-6, 0), false, vdd), LibertyError);
    EXPECT_THROW(internal_energies(with_ends(vdd + margin + 1e-6, 0), false, vdd), LibertyError);
    EXPECT_THROW(internal_energies(with_ends(vdd, margin + 1e-6), false, vdd), LibertyError);
    EXPECT_THROW(internal_energies(with_ends(vdd, -margin - 1e-6), false, vdd), LibertyError);
    EXPECT_THROW(internal_energies(inverter_sample(), false, 0), LibertyError);
}

TEST(LibertyEnergy, BoundIsTheLargerOfItsPercentAndItsFloor)
{
    EnergyBound bound;
    EXPECT_DOUBLE_EQ(allowed_energy(5, bound), 1.0);
    EXPECT_DOUBLE_EQ(allowed_energy(20, bound), 2.0);
    EXPECT_DOUBLE_EQ(allowed_energy(-20, bound), 2.0);

    Table flat{{10, 100}, {1, 10}, {{20, 20}, {20, 20}}};
    auto ratio = [&](const Table& table, double fresh) {
        return compare_energy(table, {{{50, 5}, fresh}}, bound).front().ratio();
    };
    EXPECT_LT(ratio(flat, 18.19), 1);        // 1.81 fJ off, 1.819 allowed
    EXPECT_GT(ratio(flat, 18.17), 1);        // 1.83 fJ off, 1.817 allowed
    Table small{{10, 100}, {1, 10}, {{2, 2}, {2, 2}}};
    EXPECT_LT(ratio(small, 2.99), 1);
    EXPECT_GT(ratio(small, 3.01), 1);
    EXPECT_LT(ratio(small, 1.01), 1);
    EXPECT_GT(ratio(small, 0.99), 1);
}

TEST(LibertyEnergy, ComparisonWithoutPointsOffTheGridOrNotFiniteFails)
{
    EnergyBound bound;
    EXPECT_THROW(compare_energy(table(1), {}, bound), LibertyError);
    EXPECT_THROW(compare_energy(table(1), {{{5, 5}, 1.0}}, bound), LibertyError);
    EXPECT_THROW(compare_energy(table(1), {{{50, 101}, 1.0}}, bound), LibertyError);
    EXPECT_THROW(compare_energy(table(1), {{{50, 5}, std::nan("")}}, bound), LibertyError);
}

// Off the grid in both axes and in the last interval, on tables whose corners all differ
TEST(LibertyEnergy, ComparisonInterpolatesInBothAxes)
{
    EnergyBound bound;
    auto comparisons = compare_energy(table(1), {{{32.5, 5.5}, 0}, {{775, 55}, 0}}, bound);
    ASSERT_EQ(comparisons.size(), 2u);
    // A quarter along the transitions and half along the loads of the first
    // cell, then three quarters and half of the last
    EXPECT_NEAR(comparisons[0].table_fj, 0.375 * 1 + 0.375 * 2 + 0.125 * 3 + 0.125 * 5, 1e-12);
    EXPECT_NEAR(comparisons[1].table_fj, 0.125 * 5 + 0.125 * 8 + 0.375 * 9 + 0.375 * 14, 1e-12);
}

TEST(LibertyEnergy, CheckPointsAreTheFarCornerAndTheWorstCentreInBothOrders)
{
    EnergyBound bound;
    Table rise = table(10), fall = table(1);
    auto centres = centres_on(rise, fall);
    Point first{55, 5.5}, last{550, 55};

    // A fall error of 3 fJ at the first centre against a rise error of 2 fJ at the last
    centres[first].fall_fj += 3;
    centres[last].rise_fj += 2;
    auto [corner, centre] = energy_check_points(rise, fall, centres, bound);
    EXPECT_EQ(corner, (Point{1000, 100}));
    EXPECT_EQ(centre, first);

    centres = centres_on(rise, fall);
    centres[first].rise_fj += 2;
    centres[last].fall_fj -= 3;
    EXPECT_EQ(energy_check_points(rise, fall, centres, bound).second, last);

    // All equal: the first centre
    centres = centres_on(rise, fall);
    EXPECT_EQ(energy_check_points(rise, fall, centres, bound).second, first);

    centres.erase(last);
    EXPECT_THROW(energy_check_points(rise, fall, centres, bound), LibertyError);
    Table other = fall;
    other.loads_ff.back() = 200;
    EXPECT_THROW(energy_check_points(rise, other, centres_on(rise, fall), bound), LibertyError);
}

// zs_inv_1 at the smallest transition and at its largest load and half of it.
// A supply that charges a load C from 0 to vdd delivers C * vdd^2, so the
// supply energy of the output rise grows by C_load * vdd^2 with the load, and
// at the largest load it is (C_load + C_own) * vdd^2, C_own being the
// output's own capacitance: the drains and gate overlaps of a 0.65 um nfet
// and a 1.0 um pfet, a few fF, taken here as 0.5 to 5 fF. The rise_power is
// that less C_load * vdd^2, and the fall_power, where the supply charges
// nothing, is far smaller.
TEST(LibertyEnergy, InverterAtItsLargestLoadAgainstAHandCalculation)
{
    const double largest_ff = 181.284, half_ff = 90.642;
    ArcDeckInputs inputs;
    inputs.cell = "zs_inv_1";
    inputs.netlist = fs::absolute(source_dir / "cells/spice/zs_inv_1.sp");
    inputs.ports = {"A", "VGND", "VNB", "VPB", "VPWR", "Y"};
    inputs.input = "A";
    inputs.output = "Y";
    inputs.models = zoset::spice::model_line("sky130", "tt");
    inputs.vdd = vdd;
    inputs.temp_c = 25;
    inputs.load_max_ff = largest_ff;
    inputs.points = {{10, largest_ff}, {10, half_ff}};
    zoset::spice::Deck deck;
    deck.name = "zs_inv_1 energy";
    deck.text = arc_deck(zoset::spice::read_template(source_dir, "nldm_arcs.sp"), inputs);
    deck.netlists = {inputs.netlist};
    deck.models = zoset::spice::model_key("sky130", "tt");
    ScratchFolder build("zoset_liberty_energy");
    zoset::spice::Runner runner(build.path(), 1, false);
    auto samples = read_arcs(runner.run(deck), 2);

    // The output rises on the input's fall
    double supply_largest = samples[0].input_fall.supply_fj;
    double supply_half = samples[1].input_fall.supply_fj;
    EXPECT_NEAR((supply_largest - supply_half) / (largest_ff - half_ff), vdd * vdd, 0.01 * vdd * vdd);
    EXPECT_GT(supply_largest, (largest_ff + 0.5) * vdd * vdd);
    EXPECT_LT(supply_largest, (largest_ff + 5) * vdd * vdd);

    EdgeEnergies energies = internal_energies(samples[0], false, vdd);
    EXPECT_NEAR(energies.rise_fj, supply_largest - largest_ff * vdd * vdd, 0.5);
    EXPECT_GT(energies.rise_fj, 0.5 * vdd * vdd);
    EXPECT_LT(energies.rise_fj, 5 * vdd * vdd);
    EXPECT_LT(std::fabs(energies.fall_fj), 0.2 * energies.rise_fj);

    // The committed Liberty at the same grid point, within the energy bound
    std::string liberty = zoset::read_text<std::runtime_error>(source_dir / "lib/zoset_tt_025C_1v80.lib");
    auto groups = read_power_groups(liberty, "zs_inv_1", "Y", "A");
    ASSERT_EQ(groups.size(), 1u);
    EnergyBound bound;
    EXPECT_NEAR(interpolate(groups[0].rise_power, 10, largest_ff), energies.rise_fj,
                allowed_energy(energies.rise_fj, bound));
    EXPECT_NEAR(interpolate(groups[0].fall_power, 10, largest_ff), energies.fall_fj,
                allowed_energy(energies.fall_fj, bound));
}
