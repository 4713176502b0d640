#include "characterise/characterise.hpp"
#include "model/estimator.hpp"
#include "playback/playback.hpp"
#include "scratch.hpp"
#include "spice/header.hpp"
#include "spice/runner.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <sstream>
#include <string>
#include <vector>

using namespace zoset;
namespace fs = std::filesystem;

namespace {

// One state of a cell at one load and pulse shape, with the input levels that set it
struct Point {
    std::string cell, state, ports, sources;
    double load_ff, tau_alpha_ps, tau_beta_ps;
};

std::string number(double value)
{
    std::ostringstream text;
    text.precision(12);
    text << value;
    return text.str();
}

// Control lines that run one strike and leave the peak in u (from the held rail) in uext
std::string strike_run(const std::string& q, int output_level, const Point& point)
{
    std::ostringstream s;
    double stop = 12 * std::max(point.tau_alpha_ps, point.tau_beta_ps) + 1500;
    s << "alterparam q = " << q << "\nalterparam ta = " << number(point.tau_alpha_ps * 1e-12)
      << "\nalterparam tb = " << number(point.tau_beta_ps * 1e-12) << "\nalterparam cl = "
      << number(point.load_ff * 1e-15) << "\nalterparam pol = " << (output_level ? -1 : 1)
      << "\nreset\ntran 1e-12 " << number(stop * 1e-12) << " 0 1e-12\n";
    if (output_level == 0)
        s << "meas tran vext max v(Y)\nlet uext = vext\n";
    else
        s << "meas tran vext min v(Y)\nlet uext = 1.8 - vext\n";
    return s.str();
}

// A bisection of Qcrit between lo and hi (fC) to 0.02 fC, then the width at q_width
std::string body(const Point& point, int output_level, double lo, double hi, double q_width)
{
    std::ostringstream s;
    // Loop vectors are made while no analysis plot exists, so that destroy all keeps them
    s << "let lo = " << number(lo * 1e-15) << "\nlet hi = " << number(hi * 1e-15)
      << "\nlet n = 0\nlet mid = 0\nlet glo = 0\nlet ghi = 0\n"
      << strike_run("$&lo", output_level, point) << "let glo = uext\ndestroy all\n"
      << strike_run("$&hi", output_level, point) << "let ghi = uext\ndestroy all\n"
      << "while n lt 40\nif hi - lo le 2e-17\nbreak\nend\nlet mid = (lo + hi) / 2\n"
      << strike_run("$&mid", output_level, point)
      << "if uext ge 0.9\nlet hi = mid\nelse\nlet lo = mid\nend\ndestroy all\nlet n = n + 1\nend\n"
      << "echo zs kind=qcrit lo=$&lo hi=$&hi peak_lo=$&glo peak_hi=$&ghi\n"
      << strike_run(number(q_width * 1e-15), output_level, point)
      << "meas tran t1 when v(Y)=0.9 " << (output_level ? "fall" : "rise") << "=1\n"
      << "meas tran t2 when v(Y)=0.9 " << (output_level ? "rise" : "fall") << "=1\n"
      << "echo zs kind=width t1=$&t1 t2=$&t2 peak=$&uext\n";
    return s.str();
}

model::Node swapped(model::Node node)
{
    std::swap(node.charge_falling, node.charge_returning);
    return node;
}

model::Node doubled(model::Node node)
{
    for (auto* curve : {&node.charge_falling, &node.charge_returning})
        for (double& q : *curve)
            q *= 2;
    return node;
}

}  // namespace

class ModelSpice : public ::testing::Test {
protected:
    ScratchFolder folder{"zoset_model_spice"};
};

// Node mode on the measured charge curves against the transistor netlist in
// ngspice, at the shapes where the averaged CD missed by 5.6% (NAND2 A&!B, the
// node between the series nfets joining the output late) and 4.4% (NOR2
// !A&!B, the series pfets restoring). A factor of 2 in the curves or the two
// curves swapped must fall outside the tolerance at one point at least.
TEST_F(ModelSpice, NodeModeOnTheChargeCurvesAgainstNgspice)
{
    if (!std::getenv("PDK_ROOT"))
        FAIL() << "PDK_ROOT is not set";
    fs::path root = ZOSET_SOURCE_DIR;
    const std::vector<Point> points = {
        {"zs_nand2_1", "A&!B", "A B vgnd vnb vpb vpwr Y", "VA A 0 1.8\nVB B 0 0\n", 1.19, 27.7, 18.8},
        {"zs_nor2_1", "!A&!B", "A B vgnd vnb vpb vpwr Y", "VA A 0 0\nVB B 0 0\n", 2.56, 18.7, 11.2},
    };

    characterise::Options options;
    options.root = root;
    options.cells = {"zs_nand2_1", "zs_nor2_1"};
    options.out_dir = folder / "char";
    spice::Runner runner(folder / "build", 2, false);
    auto cells = characterise::run(options, runner);
    ASSERT_EQ(cells.size(), 2u);

    fs::path header = folder / "header.spice";
    spice::write_header(header, "sky130", "tt", 25, 1.8);
    std::vector<spice::Deck> decks;
    std::vector<model::Node> nodes;
    std::vector<double> model_qcrit, model_width, q_width;
    for (std::size_t p = 0; p < points.size(); ++p) {
        const Point& point = points[p];
        const model::StateData* state = nullptr;
        for (const auto& candidate : cells[p].states)
            if (candidate.state == point.state)
                state = &candidate;
        ASSERT_NE(state, nullptr) << point.cell << " " << point.state;
        nodes.push_back(model::make_node(*state, 1.8, point.load_ff));
        model_qcrit.push_back(model::qcrit(nodes.back(), point.tau_alpha_ps, point.tau_beta_ps, model::Mode::Node));
        q_width.push_back(1.5 * model_qcrit.back());
        model_width.push_back(
            model::estimate(nodes.back(), {q_width.back(), point.tau_alpha_ps, point.tau_beta_ps}, model::Mode::Node)
                .pw_ps);

        fs::path netlist = root / "cells" / "spice" / (point.cell + ".sp");
        std::map<std::string, std::string> values = {
            {"cell", point.cell},     {"header", header.string()}, {"netlist", netlist.string()},
            {"level_params", ""},     {"vdd", "1.8"},              {"input_sources", point.sources},
            {"ports", point.ports},   {"output", "Y"},
            {"body", body(point, state->output_level, 0.8 * model_qcrit.back(), 1.2 * model_qcrit.back(),
                          q_width.back())}};
        decks.push_back({"model_spice_" + point.cell,
                         spice::fill_template(spice::read_template(root, "strike_playback.sp"), values),
                         {header, netlist}, "zoset header"});
    }
    auto results = runner.run_all(decks);

    // Tolerances of the comparison: 1.5% in Qcrit and 3% in width
    const double qcrit_tolerance = 0.015, width_tolerance = 0.03;
    std::map<std::string, int> caught;
    for (std::size_t p = 0; p < points.size(); ++p) {
        const Point& point = points[p];
        SCOPED_TRACE(point.cell + " " + point.state);
        auto bisection = results[p].of_kind("qcrit");
        auto width = results[p].of_kind("width");
        ASSERT_EQ(bisection.size(), 1u);
        ASSERT_EQ(width.size(), 1u);
        ASSERT_LT(bisection[0]->number("peak_lo"), 0.9) << "the bracket's lower end flips the output";
        ASSERT_GE(bisection[0]->number("peak_hi"), 0.9) << "the bracket's upper end does not flip the output";
        double spice_qcrit = 0.5 * (bisection[0]->number("lo") + bisection[0]->number("hi")) * 1e15;
        double spice_width = (width[0]->number("t2") - width[0]->number("t1")) * 1e12;
        double qcrit_error = std::fabs(model_qcrit[p] / spice_qcrit - 1);
        double width_error = std::fabs(model_width[p] / spice_width - 1);
        std::cout << point.cell << " " << point.state << ": Qcrit " << model_qcrit[p] << " fC against "
                  << spice_qcrit << " fC, width at " << q_width[p] << " fC " << model_width[p] << " ps against "
                  << spice_width << " ps\n";
        EXPECT_LT(qcrit_error, qcrit_tolerance);
        EXPECT_LT(width_error, width_tolerance);

        // What the same comparison would see with the curves swapped or doubled
        const model::Node& node = nodes[p];
        for (const auto& [name, wrong] : {std::pair{"swapped", swapped(node)}, std::pair{"doubled", doubled(node)}}) {
            double q = model::qcrit(wrong, point.tau_alpha_ps, point.tau_beta_ps, model::Mode::Node);
            double w = model::estimate(wrong, {q_width[p], point.tau_alpha_ps, point.tau_beta_ps}, model::Mode::Node)
                           .pw_ps;
            std::cout << "  " << name << ": Qcrit " << q << " fC, width " << w << " ps\n";
            if (std::fabs(q / spice_qcrit - 1) >= qcrit_tolerance || std::fabs(w / spice_width - 1) >= width_tolerance)
                ++caught[name];
        }
    }
    EXPECT_GE(caught["swapped"], 1) << "swapped curves pass the comparison at every point";
    EXPECT_GE(caught["doubled"], 1) << "doubled curves pass the comparison at every point";
}
