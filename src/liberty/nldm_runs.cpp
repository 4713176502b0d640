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

    std::vector<std::string> transitions, loads;
    for (const auto& point : inputs.points) {
        if (!(point.transition_ps > 0) || !(point.load_ff > 0))
            throw LibertyError("arc points of " + inputs.cell + " must have a positive transition and load");
        transitions.push_back(format("%.12g", point.transition_ps) + "e-12");
        loads.push_back(format("%.12g", point.load_ff) + "e-15");
    }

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
         {"steps", "2000"},
         {"slew_low", "0.2"},
         {"slew_high", "0.8"},
         {"settle_base", format("%g", settle_base_s)},
         {"settle_per_farad", format("%.9g", settle_at_max_load_s / (inputs.load_max_ff * 1e-15))},
         {"input", inputs.input},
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

        EdgeSample edge{record->number("delay_ps"), record->number("slew_ps"), record->number("charge_fc")};
        if (!(edge.slew_ps > 0))
            throw LibertyError("arc record for point " + std::to_string(point) + " has a slew of zero or less");
        (rise ? samples[point].input_rise : samples[point].input_fall) = edge;
    }
    for (std::size_t k = 0; k < seen.size(); ++k)
        if (seen[k] != 1)
            throw LibertyError("no arc record for point " + std::to_string(k / 2) + " input " +
                               (k % 2 ? "fall" : "rise"));
    return samples;
}

std::vector<LeakageSample> read_leakage(const spice::Result& result, double vdd)
{
    std::vector<LeakageSample> samples;
    for (const spice::Record* record : result.of_kind("leakage"))
        samples.push_back({record->number("input_level"), record->number("power_nw")});
    if (samples.size() != 2 || std::fabs(samples[0].input_level_v) > 1e-9 ||
        std::fabs(samples[1].input_level_v - vdd) > 1e-6 * vdd)
        throw LibertyError("leakage records are not one at 0 V and one at vdd");
    return samples;
}

}  // namespace zoset::liberty
