#include "model/figures.hpp"
#include "playback/figures.hpp"
#include "playback/playback.hpp"
#include "scratch.hpp"
#include "spice/header.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

// zs_inv_1 with 5 fF, A (output low), 100 fC, tau 150/50 ps, and the playback's step and stop time
const std::map<std::string, std::string> stimulus = {
    {"vdd", "1.8"},      {"half", "0.9"},   {"q", "1e-13"},    {"tau_alpha", "1.5e-10"},
    {"tau_beta", "5e-11"}, {"load", "5e-15"}, {"step", "5e-13"}, {"stop", "3.3e-09"}};

struct Glitch {
    double peak_v = 0, t1_ps = 0, t2_ps = 0;
    double width_ps() const { return t2_ps - t1_ps; }
};

Glitch glitch_of(const spice::Record& record)
{
    return {record.number("peak"), record.number("t1") * 1e12, record.number("t2") * 1e12};
}

}  // namespace

// A fresh folder per test for the header and the run folders
class SpiceTauBeta : public ::testing::Test {
protected:
    ScratchFolder folder{"zoset_tau_beta"};
};

TEST_F(SpiceTauBeta, DroppedTermMovesPeakAndWidthFarPastTheBound)
{
    if (!std::getenv("PDK_ROOT"))
        FAIL() << "PDK_ROOT is not set";
    fs::path header = folder / "header.spice";
    spice::write_header(header, "sky130", "tt", 25, 1.8);
    fs::path root = ZOSET_SOURCE_DIR;
    fs::path netlist = root / "cells" / "spice" / "zs_inv_1.sp";

    // The pair in one session
    auto values = stimulus;
    values["header"] = header.string();
    values["netlist"] = netlist.string();
    spice::Deck pair{"tau_beta_pair", spice::fill_template(spice::read_template(root, "tau_beta_pair.sp"), values),
                     {header, netlist}, "zoset header"};

    // The playback's own deck at the same point, set as its direct runs set it
    std::string body = "alterparam lvl_A = 1.8\nalterparam pol = 1\nalterparam q = 1e-13\n"
                       "alterparam ta = 1.5e-10\nalterparam tb = 5e-11\nalterparam cl = 5e-15\nreset\n"
                       "tran 5e-13 3.3e-09 0 5e-13\nmeas tran vext max v(Y)\n"
                       "meas tran t1 when v(Y)=0.9 rise=1\nmeas tran t2 when v(Y)=0.9 fall=1\n"
                       "echo zs kind=point peak=$&vext t1=$&t1 t2=$&t2\n";
    std::map<std::string, std::string> playback_values = {
        {"cell", "zs_inv_1"},
        {"header", header.string()},
        {"netlist", netlist.string()},
        {"level_params", " lvl_A=0"},
        {"vdd", "1.8"},
        {"input_sources", "VA A 0 {lvl_A}\n"},
        {"ports", "A vgnd vnb vpb vpwr Y"},
        {"output", "Y"},
        {"body", body}};
    spice::Deck direct{"strike_playback",
                       spice::fill_template(spice::read_template(root, "strike_playback.sp"), playback_values),
                       {header, netlist}, "zoset header"};

    spice::Runner runner(folder.path(), 2, false);
    auto results = runner.run_all({pair, direct});
    auto strikes = results[0].of_kind("strike");
    ASSERT_EQ(strikes.size(), 2u);
    ASSERT_EQ(strikes[0]->number("tau_beta_term"), 1);
    ASSERT_EQ(strikes[1]->number("tau_beta_term"), 0);
    Glitch with = glitch_of(*strikes[0]);
    Glitch without = glitch_of(*strikes[1]);
    auto points = results[1].of_kind("point");
    ASSERT_EQ(points.size(), 1u);
    Glitch playback_run = glitch_of(*points[0]);

    std::cout << "with tau_beta: peak " << with.peak_v << " V, width " << with.width_ps() << " ps\n"
              << "without tau_beta: peak " << without.peak_v << " V, width " << without.width_ps() << " ps\n"
              << "playback deck: peak " << playback_run.peak_v << " V, width " << playback_run.width_ps() << " ps\n"
              << "width without tau_beta: " << model::width_bound_ratio(without.width_ps(), with.width_ps())
              << " of the bound\n";

    // Far past the width bound, and the peaks 0.5 V apart
    EXPECT_GT(model::width_bound_ratio(without.width_ps(), with.width_ps()), 5.0);
    EXPECT_GT(without.peak_v - with.peak_v, 0.5);

    // The strike with its tau_beta term is the playback's
    EXPECT_NEAR(with.peak_v, playback_run.peak_v, 1e-3);
    EXPECT_NEAR(with.width_ps(), playback_run.width_ps(), 0.5);
}

TEST(SpiceTauBetaDeck, StimulusLeftOutFails)
{
    std::string text = spice::read_template(ZOSET_SOURCE_DIR, "tau_beta_pair.sp");
    auto values = stimulus;
    values["header"] = "header.spice";
    values["netlist"] = "zs_inv_1.sp";
    EXPECT_NO_THROW(spice::fill_template(text, values));
    values.erase("tau_beta");
    EXPECT_THROW(spice::fill_template(text, values), spice::RunError);
}
