// Estimator modes, glitch cases and the case rule
#pragma once

#include <string>

namespace zoset::model {

enum class Mode { Paper, Converged, Node };
enum class Case { Case1, Case2, Case3, Case4 };

// Names "paper", "converged", "node" and "case1" to "case4". An unknown name throws
// std::invalid_argument.
std::string to_string(Mode mode);
std::string to_string(Case kase);
Mode mode_from_string(const std::string& name);
Case case_from_string(const std::string& name);

template <typename T>
T from_string(const std::string& name);
template <>
Mode from_string<Mode>(const std::string& name);
template <>
Case from_string<Case>(const std::string& name);

// Limits in u, the glitch voltage seen from the strike. Cases are named by what
// conducts, so the two upper limits are sorted: case 3 ends at the lower of
// vdd + |VT| (opposing device on) and vdd + 0.6 V (its drain diode on), case 2
// exists only where |VT| < 0.6 V and then ends at vdd + 0.6 V, and case 1 lies
// above vdd + 0.6 V.
struct CaseLimits {
    double half = 0;
    double case3_top = 0;
    bool has_case2 = false;
    double case2_top = 0;
};

constexpr double kDiodeTurnOn = 0.6;   // V

CaseLimits case_limits(double vdd, double vt_opposing);

// The same rule bins the direct ngspice peaks in the playback
Case classify(double peak_u, const CaseLimits& limits);

// Terminal voltages where the kit documents sky130_fd_pr__nfet_01v8 and
// pfet_01v8 and their models as valid: |VDS| and |VGS| up to 1.95 V, and a
// source junction forward biased by at most 0.3 V (nfet) or 0.1 V (pfet).
constexpr double kRatedTerminalVoltage = 1.95;   // V
constexpr double kRatedForwardBiasNfet = 0.3;    // V
constexpr double kRatedForwardBiasPfet = 0.1;    // V

// The peak in u beyond which a device leaves that rating. With the node x past
// the far rail, the restoring stack holds vdd + x, and the opposing device (the
// pfet for an output held low, the nfet for one held high) has the node as its
// source with that junction forward biased by x. At 1.80 V this is 0.10 V past
// vdd for an output held low and 0.15 V past ground for one held high. Throws
// std::invalid_argument unless vdd is positive and finite and the level 0 or 1.
double rating_limit_u(double vdd, int output_level);

// Strictly beyond the limit; a peak that is not finite throws
bool past_rating(double peak_u, double vdd, int output_level);

// The stated Qcrit error is max(delta*qcrit, 1 fC). The threshold band's
// margin is e = max(delta*qcrit, drive * 1 fC): a drive-k cell is the drive-1
// netlist with m = k, so its charges, and its Qcrit error, are k times the
// drive-1 ones, and with the floor scaled its band is the drive-1 band scaled.
// Throws std::invalid_argument unless qcrit is positive and finite,
// 0 <= delta < 1 and the drive is a positive integer.
constexpr double kQcritErrorFloor = 1.0;   // fC
double band_margin_fc(double qcrit_fc, double delta, int drive);

// No width is written for q in [qcrit - e, qcrit + 10*e] when the model's peak
// is in case 3 or 4. Case 1 and case 2 points always get a width.
bool in_threshold_band(double q_fc, double qcrit_fc, double delta, int drive, Case model_case);

// The charge test alone, for a point whose case is not known (a lookup between grid rows)
bool in_band_charges(double q_fc, double qcrit_fc, double delta, int drive);

}  // namespace zoset::model
