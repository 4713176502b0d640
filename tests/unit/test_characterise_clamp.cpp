#include "characterise/characterise.hpp"
#include "characterise/detail.hpp"
#include "model/estimator.hpp"
#include "spice/runner.hpp"
#include "table/table.hpp"
#include "recorded.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

// Voltages -4.0 to 6.0 V in 0.1 V steps and a clamp of 10 mA/V past each rail of 1.8 V
struct Sweep {
    std::vector<double> v;
    std::vector<double> total;
};

Sweep linear_clamp(double slope_ma_per_v)
{
    Sweep sweep;
    for (int k = 0; k <= 100; ++k) {
        double v = std::round((-4.0 + 0.1 * k) * 1e9) / 1e9;
        sweep.v.push_back(v);
        double past = v > 1.8 ? v - 1.8 : (v < 0 ? v : 0.0);
        sweep.total.push_back(slope_ma_per_v * past);
    }
    return sweep;
}

std::size_t index_of(const std::vector<double>& v, double at)
{
    for (std::size_t k = 0; k < v.size(); ++k)
        if (std::fabs(v[k] - at) < 1e-9)
            return k;
    throw std::runtime_error("no point at " + std::to_string(at));
}

}  // namespace

// The largest strike of the 1x grid is 1000 fC at 10/10 ps, peaking at Q/(tau e)
TEST(CharacteriseClamp, TargetIsTheGridsLargestStrikePeak)
{
    double hand = 1000.0 / (10.0 * std::exp(1.0));
    EXPECT_NEAR(characterise::clamp_target_ma(1), hand, 1e-6 * hand);
    EXPECT_NEAR(characterise::clamp_target_ma(8), 8 * hand, 8e-6 * hand);
}

TEST(CharacteriseClamp, StretchEndsWhereTheClampFirstCarriesTheTarget)
{
    Sweep sweep = linear_clamp(10);
    // 20 mA is reached at 3.8 V and -2.0 V exactly, 21 mA one step further out
    auto exact = characterise::detail::clamp_stretch(sweep.v, {sweep.total}, 1.8, 20.0 - 1e-9);
    EXPECT_EQ(exact.first, index_of(sweep.v, -2.0));
    EXPECT_EQ(exact.last, index_of(sweep.v, 3.8));
    auto past = characterise::detail::clamp_stretch(sweep.v, {sweep.total}, 1.8, 20.5);
    EXPECT_EQ(past.first, index_of(sweep.v, -2.1));
    EXPECT_EQ(past.last, index_of(sweep.v, 3.9));
}

TEST(CharacteriseClamp, WeakestStateSetsEachEnd)
{
    Sweep weak = linear_clamp(5);
    Sweep strong = linear_clamp(10);
    for (bool weak_first : {true, false}) {
        std::vector<std::vector<double>> totals = weak_first ? std::vector<std::vector<double>>{weak.total, strong.total}
                                                             : std::vector<std::vector<double>>{strong.total, weak.total};
        auto stretch = characterise::detail::clamp_stretch(weak.v, totals, 1.8, 15.0 - 1e-9);
        EXPECT_EQ(stretch.first, index_of(weak.v, -3.0)) << weak_first;
        EXPECT_EQ(stretch.last, index_of(weak.v, 4.8)) << weak_first;
    }
}

TEST(CharacteriseClamp, SweepThatNeverCarriesTheTargetFails)
{
    Sweep sweep = linear_clamp(10);
    // The top reaches 42 mA at 6.0 V, the bottom only 40 mA at -4.0 V
    try {
        characterise::detail::clamp_stretch(sweep.v, {sweep.total}, 1.8, 41);
        FAIL() << "a bottom that never carries 41 mA was accepted";
    } catch (const characterise::CharacteriseError& error) {
        EXPECT_NE(std::string(error.what()).find("bottom"), std::string::npos) << error.what();
    }
    EXPECT_THROW(characterise::detail::clamp_stretch(sweep.v, {sweep.total}, 1.8, 43), characterise::CharacteriseError);
    EXPECT_THROW(characterise::detail::clamp_stretch(sweep.v, {}, 1.8, 10), characterise::CharacteriseError);
    EXPECT_THROW(characterise::detail::clamp_stretch(sweep.v, {{1.0, 2.0}}, 1.8, 10), characterise::CharacteriseError);
    EXPECT_THROW(characterise::detail::clamp_stretch(sweep.v, {sweep.total}, 1.8, 0), characterise::CharacteriseError);
}

// The recorded session of zs_inv_1: the grid's largest strike at its smallest
// load gets an answer in every mode and state, and every mode refuses a strike
// just past the clamp at the table's end
TEST(CharacteriseClamp, RecordedInverterServesTheWholeGrid)
{
    model::CellData data = recorded_inverter();
    model::Grid grid = model::default_grid(1);
    for (const auto& state : data.states) {
        model::Node node = model::make_node(state, data.vdd, grid.loads_ff.front());
        double clamp_ma = model::total_current(node, node.u.back());
        EXPECT_GT(clamp_ma, model::largest_strike_peak_ma(grid)) << state.state;
        for (auto mode : {model::Mode::Paper, model::Mode::Converged, model::Mode::Node}) {
            std::string label = state.state + " " + model::to_string(mode);
            EXPECT_NO_THROW(model::estimate(node, {grid.charges_fc.back(), 10, 10}, mode)) << label;
            double per_fc = model::strike_peak({1, 10, 10});
            EXPECT_THROW(model::estimate(node, {1.001 * clamp_ma / per_fc, 10, 10}, mode), model::PeakOutsideTable)
                << label;
            EXPECT_THROW(model::estimate(node, {1e9, 150, 50}, mode), model::PeakOutsideTable) << label;
        }
    }
}
