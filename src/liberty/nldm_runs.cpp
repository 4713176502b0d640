#include "liberty/nldm_runs.hpp"

#include <cmath>
#include <cstdio>
#include <map>

namespace zoset::liberty {

namespace {

// Output settling after the ramp: a fixed part and a part that reaches
// settle_at_max_load at the kit's largest load
constexpr double settle_base_s = 0.2e-9;
constexpr double settle_at_max_load_s = 6e-9;

std::string format(const char* pattern, double value)
{
    char text[64];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

std::string join(const std::vector<std::string>& words)
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

}  // namespace

std::string arc_deck(const std::string& deck_template, const ArcDeckInputs& inputs)
{
    if (inputs.points.empty())
        throw LibertyError("an arc deck for " + inputs.cell + " needs at least one point");
    if (!(inputs.load_max_ff > 0) || !(inputs.vdd > 0))
        throw LibertyError("an arc deck for " + inputs.cell + " needs a positive vdd and largest load");
    if (!(inputs.window_scale >= 1) || inputs.steps < 100)
        throw LibertyError("an arc deck for " + inputs.cell + " needs a window of at least the usual length and 100 steps");

    std::vector<std::string> transitions, loads;
    for (const auto& point : inputs.points) {
        if (!(point.transition_ps > 0) || !(point.load_ff > 0))
            throw LibertyError("arc points of " + inputs.cell + " must have a positive transition and load");
        transitions.push_back(format("%.12g", point.transition_ps) + "e-12");
        loads.push_back(format("%.12g", point.load_ff) + "e-15");
    }

    std::string side_sources;
    for (const auto& [pin, level] : inputs.side_levels) {
        if (level != 0 && level != 1)
            throw LibertyError("side input " + pin + " of " + inputs.cell + " is held at neither 0 nor 1");
        side_sources += "Vside_" + pin + " " + pin + " 0 DC " + (level ? format("%g", inputs.vdd) : "0") + "\n";
    }
    if (side_sources.empty())
        side_sources = "* none\n";
    side_sources.pop_back();

    const char* edge_on_rise = inputs.output_follows_input ? "rise" : "fall";
    const char* edge_on_fall = inputs.output_follows_input ? "fall" : "rise";
    return spice::fill_template(
        deck_template,
        {{"cell", inputs.cell},
         {"models", inputs.models},
         {"netlist", inputs.netlist.string()},
         {"temp", format("%g", inputs.temp_c)},
         {"vdd", format("%g", inputs.vdd)},
         {"delay_start", "50e-12"},
         {"ramp_share", "0.6"},
         {"reltol", "1e-5"},
         {"steps", std::to_string(inputs.steps)},
         {"slew_low", "0.2"},
         {"slew_high", "0.8"},
         {"settle_base", format("%g", settle_base_s * inputs.window_scale)},
         {"settle_per_farad",
          format("%.9g", settle_at_max_load_s * inputs.window_scale / (inputs.load_max_ff * 1e-15))},
         {"input", inputs.input},
         {"side_sources", side_sources},
         {"output", inputs.output},
         {"ports", join(inputs.ports)},
         {"edge_on_rise", edge_on_rise},
         {"edge_on_fall", edge_on_fall},
         {"transitions", join(transitions)},
         {"loads", join(loads)}});
}

std::vector<ArcSample> read_arcs(const spice::Result& result, std::size_t points)
{
    std::vector<ArcSample> samples(points);
    std::vector<int> seen(points * 2, 0);
    for (const spice::Record* record : result.of_kind("arc")) {
        double index = record->number("point");
        if (index < 0 || index >= static_cast<double>(points) || index != std::floor(index))
            throw LibertyError("arc record names point " + record->text("point") + " of " +
                               std::to_string(points));
        std::size_t point = static_cast<std::size_t>(index);
        const std::string& input = record->text("input");
        if (input != "rise" && input != "fall")
            throw LibertyError("arc record has input edge '" + input + "'");
        bool rise = input == "rise";
        if (seen[point * 2 + (rise ? 0 : 1)]++)
            throw LibertyError("arc record for point " + std::to_string(point) + " input " + input + " is repeated");

        EdgeSample edge;
        edge.delay_ps = record->number("delay_ps");
        edge.slew_ps = record->number("slew_ps");
        edge.charge_fc = record->number("charge_fc");
        edge.input_mid_ps = record->number("t_in_ps");
        edge.window_ps = record->number("window_ps");
        edge.supply_fj = record->number("supply_fj");
        edge.load_fj = record->number("load_fj");
        edge.start_power_nw = record->number("start_nw");
        edge.output_end_v = record->number("out_end_v");
        if (!(edge.slew_ps > 0))
            throw LibertyError("arc record for point " + std::to_string(point) + " has a slew of zero or less");
        if (!(edge.input_mid_ps > 0) || !(edge.input_mid_ps < edge.window_ps))
            throw LibertyError("arc record for point " + std::to_string(point) +
                               " has its input crossing outside the window");
        (rise ? samples[point].input_rise : samples[point].input_fall) = edge;
    }
    for (std::size_t k = 0; k < seen.size(); ++k)
        if (seen[k] != 1)
            throw LibertyError("no arc record for point " + std::to_string(k / 2) + " input " +
                               (k % 2 ? "fall" : "rise"));
    return samples;
}

std::string leakage_deck(const std::string& deck_template, const LeakageDeckInputs& inputs)
{
    if (inputs.inputs.empty() || inputs.states.empty())
        throw LibertyError("a leakage deck for " + inputs.cell + " needs inputs and states");
    if (!(inputs.vdd > 0))
        throw LibertyError("a leakage deck for " + inputs.cell + " needs a positive vdd");

    std::string sources, states;
    for (const auto& pin : inputs.inputs)
        sources += "Vpin_" + pin + " " + pin + " 0 DC 0\n";
    sources.pop_back();
    for (std::size_t s = 0; s < inputs.states.size(); ++s) {
        const auto& levels = inputs.states[s];
        if (levels.size() != inputs.inputs.size())
            throw LibertyError("a leakage state of " + inputs.cell + " needs one level per input");
        std::string input_power;
        for (std::size_t k = 0; k < levels.size(); ++k) {
            if (levels[k] != 0 && levels[k] != 1)
                throw LibertyError("input " + inputs.inputs[k] + " of " + inputs.cell + " is held at neither 0 nor 1");
            std::string level = levels[k] ? format("%g", inputs.vdd) : "0";
            states += "alter Vpin_" + inputs.inputs[k] + " dc = " + level + "\n";
            input_power += " + " + level + "*i(Vpin_" + inputs.inputs[k] + ")";
        }
        states += "op\n";
        states += "let power = -(" + format("%g", inputs.vdd) + "*(i(Vvpwr) + i(Vvpb))" + input_power + ")*1e9\n";
        states += "echo zs kind=leakage state=" + std::to_string(s) + " power_nw=$&power\n";
        states += "destroy all\n";
    }
    states.pop_back();

    return spice::fill_template(deck_template, {{"cell", inputs.cell},
                                                {"models", inputs.models},
                                                {"netlist", inputs.netlist.string()},
                                                {"temp", format("%g", inputs.temp_c)},
                                                {"vdd", format("%g", inputs.vdd)},
                                                {"input_sources", sources},
                                                {"ports", join(inputs.ports)},
                                                {"states", states}});
}

std::vector<double> read_leakage(const spice::Result& result, std::size_t states)
{
    std::vector<double> power(states, 0);
    std::vector<int> seen(states, 0);
    for (const spice::Record* record : result.of_kind("leakage")) {
        double index = record->number("state");
        if (index < 0 || index >= static_cast<double>(states) || index != std::floor(index))
            throw LibertyError("leakage record names state " + record->text("state") + " of " +
                               std::to_string(states));
        std::size_t state = static_cast<std::size_t>(index);
        if (seen[state]++)
            throw LibertyError("leakage record for state " + std::to_string(state) + " is repeated");
        power[state] = record->number("power_nw");
    }
    for (std::size_t state = 0; state < states; ++state)
        if (!seen[state])
            throw LibertyError("no leakage record for state " + std::to_string(state));
    return power;
}

}  // namespace zoset::liberty
