#include "model/cases.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace zoset::model {

std::string to_string(Mode mode)
{
    switch (mode) {
    case Mode::Paper: return "paper";
    case Mode::Converged: return "converged";
    case Mode::Node: return "node";
    }
    throw std::invalid_argument("unknown estimator mode");
}

std::string to_string(Case kase)
{
    switch (kase) {
    case Case::Case1: return "case1";
    case Case::Case2: return "case2";
    case Case::Case3: return "case3";
    case Case::Case4: return "case4";
    }
    throw std::invalid_argument("unknown glitch case");
}

Mode mode_from_string(const std::string& name)
{
    for (Mode mode : {Mode::Paper, Mode::Converged, Mode::Node})
        if (to_string(mode) == name)
            return mode;
    throw std::invalid_argument("unknown estimator mode '" + name + "' (paper, converged or node)");
}

Case case_from_string(const std::string& name)
{
    for (Case kase : {Case::Case1, Case::Case2, Case::Case3, Case::Case4})
        if (to_string(kase) == name)
            return kase;
    throw std::invalid_argument("unknown glitch case '" + name + "' (case1 to case4)");
}

template <>
Mode from_string<Mode>(const std::string& name)
{
    return mode_from_string(name);
}

template <>
Case from_string<Case>(const std::string& name)
{
    return case_from_string(name);
}

CaseLimits case_limits(double vdd, double vt_opposing)
{
    if (!std::isfinite(vdd) || vdd <= 0 || !std::isfinite(vt_opposing) || vt_opposing <= 0)
        throw std::invalid_argument("case limits need a positive vdd and |VT|");
    CaseLimits limits;
    limits.half = 0.5 * vdd;
    limits.case3_top = vdd + std::min(vt_opposing, kDiodeTurnOn);
    limits.has_case2 = vt_opposing < kDiodeTurnOn;
    limits.case2_top = vdd + kDiodeTurnOn;
    return limits;
}

Case classify(double peak_u, const CaseLimits& limits)
{
    if (!std::isfinite(peak_u))
        throw std::invalid_argument("glitch peak is not finite");
    if (peak_u < limits.half)
        return Case::Case4;
    if (peak_u < limits.case3_top)
        return Case::Case3;
    if (limits.has_case2 && peak_u < limits.case2_top)
        return Case::Case2;
    return Case::Case1;
}

double rating_limit_u(double vdd, int output_level)
{
    if (!std::isfinite(vdd) || vdd <= 0)
        throw std::invalid_argument("the rating limit needs a positive vdd");
    if (output_level != 0 && output_level != 1)
        throw std::invalid_argument("the rating limit needs an output level of 0 or 1");
    double forward_bias = output_level == 0 ? kRatedForwardBiasPfet : kRatedForwardBiasNfet;
    return std::min(kRatedTerminalVoltage, vdd + forward_bias);
}

bool past_rating(double peak_u, double vdd, int output_level)
{
    if (!std::isfinite(peak_u))
        throw std::invalid_argument("glitch peak is not finite");
    return peak_u > rating_limit_u(vdd, output_level);
}

double band_margin_fc(double qcrit_fc, double delta, int drive)
{
    if (!std::isfinite(qcrit_fc) || qcrit_fc <= 0 || !std::isfinite(delta) || delta < 0 || delta >= 1)
        throw std::invalid_argument("Qcrit error needs a positive qcrit and 0 <= delta < 1");
    if (drive < 1)
        throw std::invalid_argument("the threshold band needs a drive of 1 or more, not " + std::to_string(drive));
    return std::max(delta * qcrit_fc, drive * kQcritErrorFloor);
}

bool in_threshold_band(double q_fc, double qcrit_fc, double delta, int drive, Case model_case)
{
    bool inside = in_band_charges(q_fc, qcrit_fc, delta, drive);
    return inside && (model_case == Case::Case3 || model_case == Case::Case4);
}

bool in_band_charges(double q_fc, double qcrit_fc, double delta, int drive)
{
    if (!std::isfinite(q_fc))
        throw std::invalid_argument("threshold band needs a finite charge");
    double margin = band_margin_fc(qcrit_fc, delta, drive);
    return q_fc >= qcrit_fc - margin && q_fc <= qcrit_fc + 10 * margin;
}

}  // namespace zoset::model
