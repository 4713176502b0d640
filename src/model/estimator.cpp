#include "model/estimator.hpp"

#include "model/solve.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>
#include <stdexcept>

namespace zoset::model {

namespace {

constexpr double kCrossingTolerance = 0.01;   // ps, t1 and t2 in converged mode
constexpr int kCrossingSteps = 50;
constexpr double kInnerTolerance = 1e-4;      // ps, band edges and peaks
constexpr int kInnerSteps = 200;

struct Context {
    const Node& node;
    const StackFit* fit;
    Strike strike;
    CaseLimits limits;
    double c;
    double t_peak;
    double i_peak;
    double i_half;   // restoring table current at vdd/2

    Context(const Node& n, const StackFit* f, const Strike& s)
        : node(n), fit(f), strike(normalised(s)), limits(case_limits(n.vdd, n.vt_opposing)), c(n.c_ff)
    {
        i_peak = strike_peak(strike, &t_peak);
        i_half = restoring_current(node, limits.half);
    }
};

void finish(Estimate& e, const Context& x)
{
    e.kase = classify(e.vgm, x.limits);
    // Paper section 3.4.1: no glitch unless the strike's peak exceeds the stack current at vdd/2
    if (x.i_peak < x.i_half)
        e.kase = Case::Case4;
    e.glitch = e.kase != Case::Case4;
}

void set_width(Estimate& e, const char* mode)
{
    e.pw_ps = e.t2_ps - e.t1_ps;
    if (!std::isfinite(e.t1_ps) || !std::isfinite(e.t2_ps) || !(e.pw_ps > 0))
        throw ModelError(std::string(mode) + " mode: crossings t1 = " + std::to_string(e.t1_ps)
                         + " ps and t2 = " + std::to_string(e.t2_ps) + " ps give no width");
}

Piece linear_piece(const Context& x, double t0, double u0)
{
    return {x.c, 0, 1 / x.fit->rn_kohm, t0, u0};
}

Piece saturated_piece(const Context& x, double t0, double u0)
{
    return {x.c, x.fit->k3_ma, x.fit->k4_ma_per_v, t0, u0};
}

// Paper's guesses: equation 5 for the time a rising node reaches a level on the
// linear branch, from a strike current taken as a line up to its peak
double rise_guess(const Context& x, double c, double level)
{
    return std::sqrt(2 * c * level * x.t_peak / x.i_peak);
}

// Paper mode

// One linear expansion of u(t) = level about the guess (equations 4, 8, 15, 16)
double expansion_step(const Piece& p, const Strike& s, double guess, double level)
{
    return guess + (level - piece_voltage(p, s, guess)) / piece_slope(p, s, guess);
}

// One linear expansion of du/dt = 0 about the guess (equation 7)
double peak_step(const Piece& p, const Strike& s, double guess)
{
    return guess - piece_slope(p, s, guess) / piece_curvature(p, s, guess);
}

struct PaperPeak {
    bool linear_only = false;
    Piece linear, saturated;
    double t_sat = 0;
    double vgm = 0;
    double t_vgm = 0;
    double step_peak = 0;        // equation 7's one step, before the cap
    double at_strike_peak = 0;   // equation 3 or 6 at the strike's peak
};

PaperPeak paper_peak(const Context& x)
{
    const StackFit& fit = *x.fit;
    PaperPeak p;
    p.linear = linear_piece(x, 0, 0);

    // Equation 3 alone, when it peaks before the knee
    double t_linear_peak = peak_step(p.linear, x.strike, x.t_peak);
    double linear_peak = piece_voltage(p.linear, x.strike, t_linear_peak);
    if (linear_peak < fit.vdsat) {
        p.linear_only = true;
        p.vgm = p.step_peak = linear_peak;
        p.t_vgm = t_linear_peak;
        p.at_strike_peak = piece_voltage(p.linear, x.strike, x.t_peak);
        return p;
    }

    // Equations 5 and 4, then 6 and 7
    p.t_sat = expansion_step(p.linear, x.strike, rise_guess(x, x.c, fit.vdsat), fit.vdsat);
    p.saturated = saturated_piece(x, p.t_sat, fit.vdsat);
    p.t_vgm = peak_step(p.saturated, x.strike, x.t_peak);
    p.step_peak = piece_voltage(p.saturated, x.strike, p.t_vgm);
    p.vgm = std::min(p.step_peak, x.node.vdd + kDiodeTurnOn);
    const Piece& at_peak = x.t_peak < p.t_sat ? p.linear : p.saturated;
    p.at_strike_peak = piece_voltage(at_peak, x.strike, x.t_peak);
    return p;
}

// Equation 11: after t3 the strike is a line from the mean of the stack currents
// at vdd + |VT| and vdd/2 down to zero, holding the charge still to come, and the
// node falls from vdd + |VT| on the saturation line. The result is one quadratic
// expansion about ta1 (equation 12).
double paper_case1_fall(const Context& x, double level)
{
    const StackFit& fit = *x.fit;
    if (!(fit.k4_ma_per_v > 0))
        throw ModelError("equation 11 needs a positive K4");
    double u3 = x.node.vdd + x.node.vt_opposing;
    double i_vt = restoring_current(x.node, u3);
    double t3 = strike_fall_time_paper(x.strike, i_vt);
    double remaining = strike_charge_after(x.strike, t3);

    double i_avg = 0.5 * (i_vt + x.i_half);
    double t_end = t3 + 2 * remaining / i_avg;
    double k2 = i_avg / (t_end - t3);
    double k1 = i_avg * t_end / (t_end - t3);

    double t_end_a1 = t3 + 2 * remaining / i_vt;
    double t_a1 = t3 + std::sqrt(2 * x.c * (u3 - level) * (t_end_a1 - t3) / i_vt);

    // u(t) = alpha + beta*t + M*exp(-rate*t) with u(t3) = u3
    double rate = fit.k4_ma_per_v / x.c;
    double alpha = (k1 - fit.k3_ma) / fit.k4_ma_per_v + x.c * k2 / (fit.k4_ma_per_v * fit.k4_ma_per_v);
    double beta = -k2 / fit.k4_ma_per_v;
    double decay = (u3 - alpha - beta * t3) * std::exp(-rate * (t_a1 - t3));

    double c0 = alpha + beta * t_a1 + decay - level;
    double c1 = beta - rate * decay;
    double c2 = 0.5 * rate * rate * decay;
    double discriminant = c1 * c1 - 4 * c2 * c0;
    if (discriminant < 0 || c1 == 0)
        throw ModelError("equation 11: the quadratic expansion has no real root");
    double root = -2 * c0 / (c1 + std::copysign(std::sqrt(discriminant), c1));
    return t_a1 + root;
}

Estimate paper_estimate(const Context& x, bool peak_only)
{
    const StackFit& fit = *x.fit;
    PaperPeak p = paper_peak(x);
    Estimate e;
    e.vgm = p.vgm;
    e.t_vgm_ps = p.t_vgm;
    finish(e, x);
    if (peak_only)
        return e;
    if (p.step_peak < p.at_strike_peak) {
        e.peak_unconverged = true;
        char reason[160];
        std::snprintf(reason, sizeof reason,
                      "one-step peak %.4f V at %.1f ps lies below the node's %.4f V at the strike's peak (%.1f ps)",
                      p.step_peak, p.t_vgm, p.at_strike_peak, x.t_peak);
        e.peak_reason = reason;
    }
    if (!e.glitch)
        return e;

    // t1, equation 8, on the linear branch when the knee lies above vdd/2
    double half = x.limits.half;
    double t1_guess = p.linear_only ? rise_guess(x, x.c, half) : p.t_sat * half / fit.vdsat;
    const Piece& rising = (p.linear_only || half < fit.vdsat) ? p.linear : p.saturated;
    e.t1_ps = expansion_step(rising, x.strike, t1_guess, half);
    e.steps_t1 = 1;

    // t2 by case; where the knee lies above vdd/2 the node first falls to the knee
    double t2_guess = strike_fall_time_paper(x.strike, x.i_half);   // equation 14
    if (p.linear_only) {
        e.t2_ps = expansion_step(p.linear, x.strike, t2_guess, half);
    } else {
        double level = std::max(half, fit.vdsat);
        double level_guess = level == half ? t2_guess : strike_fall_time_paper(x.strike, fit.vdsat / fit.rn_kohm);
        double t_level;
        if (e.kase == Case::Case1) {
            t_level = paper_case1_fall(x, level);
        } else {
            Piece falling = p.saturated;   // equation 16
            if (e.kase == Case::Case2) {
                // Equations 9, 13 and 15
                double u3 = x.node.vdd + x.node.vt_opposing;
                double t3 = strike_fall_time_paper(x.strike, restoring_current(x.node, u3));
                falling = saturated_piece(x, t3, u3);
            }
            t_level = expansion_step(falling, x.strike, level_guess, level);
        }
        if (fit.vdsat > half)
            e.t2_ps = expansion_step(linear_piece(x, t_level, fit.vdsat), x.strike, t2_guess, half);
        else
            e.t2_ps = t_level;
    }
    e.steps_t2 = 1;
    set_width(e, "paper");
    return e;
}

// Converged mode
//
// Each expansion is repeated to convergence, so every crossing is the root of the
// paper's closed form. The stack is the fit with its saturation in two pieces
// (StackFit::TwoPiece), each piece one more band of the equation 6 form. Above
// the case 3 limit the stack current is the upper saturation piece that applies
// plus the opposing stack's table current, less its value at that limit so
// the current stays continuous. Each table interval there is one more linear
// piece of the equation 6 form. The node rises into the diode clamp and falls
// back out of it on these closed forms, in place of the paper's cap at
// vdd + 0.6 V and its straight-line strike of case 1 (equations 10 to 12). Below
// the limit the falling node is equation 13 started where it left the clamp, so
// t3 is solved rather than guessed from equation 9.

struct Band {
    double lo, hi, i0, g;
};

std::vector<Band> converged_bands(const Context& x)
{
    const StackFit::TwoPiece& fit = x.fit->two_piece;
    double top = x.limits.case3_top;
    if (!(fit.vdsat < top))
        throw ModelError("converged mode: the knee lies above the case 3 limit");

    // Band edges: the two knees, the case 3 limit and the opposing table's points above it
    const std::vector<double>& u = x.node.u;
    const std::vector<double>& i_opp = x.node.i_opposing;
    std::vector<double> edges{fit.vdsat, top};
    if (fit.knee > fit.vdsat)
        edges.push_back(fit.knee);
    for (double v : u)
        if (v > top)
            edges.push_back(v);
    std::sort(edges.begin(), edges.end());
    edges.erase(std::unique(edges.begin(), edges.end()), edges.end());
    while (edges.back() > u.back())
        edges.pop_back();

    std::vector<Band> bands;
    bands.push_back({-std::numeric_limits<double>::infinity(), fit.vdsat, 0, 1 / fit.rn_kohm});
    double i_opp_top = table_current(u, i_opp, top);
    for (size_t e = 0; e + 1 < edges.size(); ++e) {
        double lo = edges[e], hi = edges[e + 1];
        double mid = 0.5 * (lo + hi);
        bool upper = fit.knee > fit.vdsat && mid > fit.knee;
        double i0 = upper ? fit.k5_ma : fit.k3_ma;
        double g = upper ? fit.k6_ma_per_v : fit.k4_ma_per_v;
        if (mid > top) {
            size_t k = std::upper_bound(u.begin(), u.end(), mid) - u.begin() - 1;
            double slope = (i_opp[k + 1] - i_opp[k]) / (u[k + 1] - u[k]);
            i0 += i_opp[k] - slope * u[k] - i_opp_top;
            g += slope;
        }
        bands.push_back({lo, hi, i0, g});
    }
    return bands;
}

// Walking a piece forward in time. Each trial point is the next Newton step
// towards the level, so a crossing is usually bracketed after one or two
// evaluations. A rising walk also stops where the slope turns, which brackets
// the piece's own peak. Near a turn the Newton step grows without bound and can
// land where the node has settled and its slope has underflowed to zero, so
// steps are capped at tau_beta on the way up and tau_alpha on the way down.
struct Walk {
    bool crossed = false;   // otherwise the slope turned first
    double lo = 0, hi = 0;
};

constexpr int kMaxWalkSteps = 200;

Walk walk_up(const Piece& piece, const Strike& s, double t, double level)
{
    double u = piece_voltage(piece, s, t);
    double slope = piece_slope_at(piece, s, t, u);
    for (int n = 0; n < kMaxWalkSteps; ++n) {
        if (!(slope > 0))
            return {false, t, t};
        double next = t + std::min((level - u) / slope, s.tau_beta_ps);
        if (next - t < kInnerTolerance)
            return {true, next, next};
        double u_next = piece_voltage(piece, s, next);
        if (u_next >= level)
            return {true, t, next};
        double slope_next = piece_slope_at(piece, s, next, u_next);
        if (!(slope_next > 0))
            return {false, t, next};
        t = next;
        u = u_next;
        slope = slope_next;
    }
    throw ModelError("converged mode: rising walk did not settle");
}

// Bracket of the falling crossing of level after `from`, where u(from) > level
Walk walk_down(const Piece& piece, const Strike& s, double from, double level)
{
    double t = from;
    double u = piece_voltage(piece, s, t);
    for (int n = 0; n < kMaxWalkSteps; ++n) {
        double gap = u - level;
        double slope = piece_slope_at(piece, s, t, u);
        double next = t + (slope < 0 ? std::min(-gap / slope, s.tau_alpha_ps) : s.tau_alpha_ps);
        if (next - t < kInnerTolerance)
            return {true, next, next};
        double u_next = piece_voltage(piece, s, next);
        if (u_next <= level)
            return {true, t, next};
        t = next;
        u = u_next;
    }
    throw ModelError("converged mode: falling walk did not settle");
}

Root solve_crossing(const Piece& piece, const Strike& s, const Walk& walk, double level, double guess,
                    double tolerance, int max_steps, const char* what)
{
    if (walk.lo == walk.hi)
        return {walk.lo, 0};
    auto gap = [&](double t) {
        double u = piece_voltage(piece, s, t);
        return std::pair{u - level, piece_slope_at(piece, s, t, u)};
    };
    return bracketed_newton(gap, walk.lo, walk.hi, guess, tolerance, max_steps, what);
}

double solve_peak(const Piece& piece, const Strike& s, const Walk& walk)
{
    if (walk.lo == walk.hi)
        return walk.lo;
    auto slope = [&](double t) {
        double du = piece_slope(piece, s, t);
        return std::pair{du, piece_curvature_at(piece, s, t, du)};
    };
    return bracketed_newton(slope, walk.lo, walk.hi, 0.5 * (walk.lo + walk.hi), kInnerTolerance, kInnerSteps,
                            "converged peak")
        .x;
}

// The node rising band by band from u = 0 with one capacitance c, up to its
// peak. t1 is the crossing of vdd/2 on the way up, where there is one.
struct Rise {
    bool have_t1 = false;
    double t1_ps = 0;
    int steps_t1 = 0;
    double vgm = 0, t_vgm_ps = 0;
    std::size_t band = 0;   // the band that holds the peak
};

Rise rise(const Context& x, const std::vector<Band>& bands, double c)
{
    const Strike& s = x.strike;
    double half = x.limits.half;
    int guard = 2 * static_cast<int>(bands.size()) + 4;

    // The first piece starts with no slope at t = 0, so its walk starts at the
    // strike's peak, where the node is still rising
    Rise r;
    std::size_t k = 0;
    Piece piece = {c, bands[0].i0, bands[0].g, 0, 0};
    double t_sat = 0;
    for (int pass = 0;; ++pass) {
        if (pass > guard)
            throw ModelError("converged mode: too many band changes on the rising edge");
        const Band& band = bands[k];
        Walk walk;
        if (k == 0 && piece_voltage(piece, s, x.t_peak) >= band.hi)
            walk = {true, 0, x.t_peak};
        else
            walk = walk_up(piece, s, k == 0 ? x.t_peak : piece.t0_ps, band.hi);

        double t_end;
        bool peaked = !walk.crossed;
        if (walk.crossed) {
            double guess = k == 0 ? rise_guess(x, c, band.hi) : walk.hi;
            t_end = solve_crossing(piece, s, walk, band.hi, guess, kInnerTolerance, kInnerSteps, "converged band edge").x;
        } else {
            t_end = solve_peak(piece, s, walk);
        }
        double u_end = peaked ? piece_voltage(piece, s, t_end) : band.hi;

        // vdd/2 on the way up, inside [start of the piece, t_end]
        if (!r.have_t1 && half >= piece.u0 && half < band.hi && u_end >= half) {
            double guess = k == 0 ? rise_guess(x, c, half) : t_sat * half / bands[0].hi;
            // A band edge within rounding of vdd/2 is the crossing itself
            Root root{t_end, 0};
            if (piece_voltage(piece, s, t_end) > half) {
                Walk bracket{true, piece.t0_ps, t_end};
                root = solve_crossing(piece, s, bracket, half, guess, kCrossingTolerance, kCrossingSteps,
                                      "converged t1");
            }
            r.t1_ps = root.x;
            r.steps_t1 = root.steps;
            r.have_t1 = true;
        }
        if (peaked) {
            r.vgm = u_end;
            r.t_vgm_ps = t_end;
            r.band = k;
            return r;
        }
        if (k + 1 == bands.size())
            throw PeakOutsideTable("converged mode: the node rises past the end of the stack table ("
                                   + std::to_string(band.hi) + " V)");
        ++k;
        if (k == 1)
            t_sat = t_end;
        piece = {c, bands[k].i0, bands[k].g, t_end, band.hi};
    }
}

// C from the falling curve between the rail and the peak, and the peak from
// that C: a fixed point found by secant steps from the first rise's peak
constexpr double kPeakTolerance = 1e-5;   // V
constexpr int kPeakSteps = 60;

Rise peak_on_curve(const Context& x, const std::vector<Band>& bands, const Rise& first)
{
    auto next = [&](double vgm) {
        return rise(x, bands, swing_capacitance(x.node, Direction::Falling, 0, vgm));
    };
    double p0 = first.vgm;
    Rise r1 = next(p0);
    double f0 = r1.vgm - p0;
    double p1 = r1.vgm;
    Rise r = r1;
    for (int step = 0; step < kPeakSteps; ++step) {
        r = next(p1);
        double f1 = r.vgm - p1;
        if (std::fabs(f1) < kPeakTolerance)
            return r;
        double p2 = f1 == f0 ? r.vgm : p1 - f1 * (p1 - p0) / (f1 - f0);
        if (!(p2 > 0) || !std::isfinite(p2))
            p2 = r.vgm;
        p0 = p1;
        f0 = f1;
        p1 = p2;
    }
    throw ModelError("converged mode: the peak and the falling curve's capacitance did not agree within 60 steps");
}

// Converged mode takes C from the output's charge curves over the swing that
// each step covers: rail to vdd/2 (falling) for the glitch and t1, rail to the
// peak (falling) for the peak, and peak to vdd/2 (returning) for t2, each with
// the load. Qcrit rests on the first alone, so a glitch is one whose peak with
// C over rail to vdd/2 reaches vdd/2.
Estimate converged_estimate(const Context& x, bool peak_only)
{
    const Strike& s = x.strike;
    double half = x.limits.half;
    std::vector<Band> bands = converged_bands(x);
    int guard = 2 * static_cast<int>(bands.size()) + 4;

    Estimate e;
    Rise to_half = rise(x, bands, swing_capacitance(x.node, Direction::Falling, 0, half));
    e.vgm = to_half.vgm;
    e.t_vgm_ps = to_half.t_vgm_ps;
    finish(e, x);
    if (peak_only)
        return e;

    bool glitch = e.glitch;
    Rise peak = peak_on_curve(x, bands, to_half);
    e.vgm = peak.vgm;
    e.t_vgm_ps = peak.t_vgm_ps;
    finish(e, x);
    if (e.glitch != glitch)
        throw ModelError("converged mode: the peak on the falling curve (" + std::to_string(peak.vgm) +
                         " V) lies on the other side of vdd/2 from the peak with C to vdd/2 (" +
                         std::to_string(to_half.vgm) + " V)");
    if (!e.glitch)
        return e;
    if (!to_half.have_t1)
        throw ModelError("converged mode: no rising crossing of vdd/2 below the peak");
    e.t1_ps = to_half.t1_ps;
    e.steps_t1 = to_half.steps_t1;

    // Falling node, band by band down to vdd/2, from the peak with C from the returning curve.
    // In case 1, above vdd + 0.6 V, each band takes C over its own swing. One C from the peak
    // down to vdd/2 would spread the charge of a node between series devices, which joins the
    // output only near the rail, over the whole clamp, and the return would come out short.
    double top = x.node.vdd + kDiodeTurnOn;
    double c_below = swing_capacitance(x.node, Direction::Returning, half, std::min(e.vgm, top));
    auto c_back = [&](double from_u, const Band& band) {
        return from_u > top ? swing_capacitance(x.node, Direction::Returning, std::max(top, band.lo), from_u) : c_below;
    };
    std::size_t k = peak.band;
    Piece piece = {c_back(e.vgm, bands[k]), bands[k].i0, bands[k].g, e.t_vgm_ps, e.vgm};
    double t2_guess = strike_fall_time_paper(s, x.i_half);
    double t_from = e.t_vgm_ps;
    for (int pass = 0;; ++pass) {
        if (pass > guard)
            throw ModelError("converged mode: too many band changes on the falling edge");
        const Band& band = bands[k];
        double target = half >= band.lo ? half : band.lo;
        Walk walk = walk_down(piece, s, t_from, target);
        if (target == half) {
            Root r = solve_crossing(piece, s, walk, half, t2_guess, kCrossingTolerance, kCrossingSteps, "converged t2");
            e.t2_ps = r.x;
            e.steps_t2 = r.steps;
            break;
        }
        t_from = solve_crossing(piece, s, walk, target, walk.hi, kInnerTolerance, kInnerSteps, "converged band edge").x;
        --k;
        piece = {c_back(band.lo, bands[k]), bands[k].i0, bands[k].g, t_from, band.lo};
    }
    set_width(e, "converged");
    return e;
}

// Node mode
//
// C(u) du/dt = i_seu(t) - i_restore(u) - i_opposing(u) on the tables, classic RK4
// over a horizon of 12*tau_alpha + 10*tau_beta plus twice the time the restoring
// current at vdd/2 needs to pull the node down from the end of the table. C(u)
// is the step capacitance of the falling curve while the net current charges
// the node and of the returning curve while it discharges it, plus the load.
// The step count is 20000, raised where needed so that the step times the
// steepest table slope over the least C stays at or below 1, well inside RK4's
// stability limit of 2.78.

constexpr int kNodeSteps = 20000;
constexpr int kMaxNodeSteps = 4000000;

Estimate node_estimate(const Node& node, const Strike& strike, bool peak_only)
{
    check_node(node);
    Strike s = normalised(strike);
    CaseLimits limits = case_limits(node.vdd, node.vt_opposing);
    double half = limits.half;
    double t_peak = 0;
    strike_peak(s, &t_peak);

    double c_least = std::numeric_limits<double>::infinity(), c_most = 0;
    for (Direction direction : {Direction::Falling, Direction::Returning})
        for (double u : node.charge_u) {
            double c = local_capacitance(node, direction, u);
            c_least = std::min(c_least, c);
            c_most = std::max(c_most, c);
        }

    double i_half = restoring_current(node, half);
    if (!(i_half > 0))
        throw ModelError("node mode: the restoring stack carries no current at vdd/2");
    double horizon = 12 * s.tau_alpha_ps + 10 * s.tau_beta_ps + 2 * c_most * (node.u.back() - half) / i_half;

    double steepest = 0;
    for (size_t k = 0; k + 1 < node.u.size(); ++k) {
        double du = node.u[k + 1] - node.u[k];
        double di = node.i_restore[k + 1] + node.i_opposing[k + 1] - node.i_restore[k] - node.i_opposing[k];
        steepest = std::max(steepest, std::fabs(di / du));
    }
    double wanted = std::ceil(horizon * steepest / c_least);
    if (wanted > kMaxNodeSteps)
        throw ModelError("node mode: the tables are too steep for the step limit");
    int steps = std::max(kNodeSteps, static_cast<int>(wanted));
    double h = horizon / steps;

    auto rate = [&](double t, double u) {
        double net = strike_current(s, t) - total_current(node, u);
        return net / local_capacitance(node, net >= 0 ? Direction::Falling : Direction::Returning, u);
    };

    Estimate e;
    double t = 0;
    double u = 0;
    bool have_t1 = false;
    bool have_t2 = false;
    for (int n = 1; n <= steps; ++n) {
        double k1 = rate(t, u);
        double k2 = rate(t + 0.5 * h, u + 0.5 * h * k1);
        double k3 = rate(t + 0.5 * h, u + 0.5 * h * k2);
        double k4 = rate(t + h, u + h * k3);
        double u_next = u + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4);
        double t_next = n * h;

        if (u_next > e.vgm) {
            e.vgm = u_next;
            e.t_vgm_ps = t_next;
        }
        if (!have_t1 && u < half && u_next >= half) {
            e.t1_ps = t + (half - u) / (u_next - u) * h;
            e.steps_t1 = n;
            have_t1 = true;
        }
        if (have_t1 && u >= half && u_next < half) {
            e.t2_ps = t + (u - half) / (u - u_next) * h;
            e.steps_t2 = n;
            have_t2 = true;
        }
        bool falling = t_next > t_peak && u_next < u;
        t = t_next;
        u = u_next;
        // The strike has one peak, so past it a falling node never rises again
        if (have_t2 || (falling && (peak_only || u < half)))
            break;
    }
    if (!peak_only && !have_t2 && u >= half)
        throw ModelError("node mode: the node is still above vdd/2 at the end of the horizon");

    e.kase = classify(e.vgm, limits);
    e.glitch = e.kase != Case::Case4;
    if (e.glitch && !peak_only)
        set_width(e, "node");
    return e;
}

Estimate run(const Node& node, const StackFit* fit, const Strike& strike, Mode mode, bool peak_only)
{
    check_node(node);

    // The node stays inside the table only while the clamp at the table's end
    // carries more than the strike's peak current, so every mode refuses the rest
    double peak_ma = strike_peak(strike);
    double clamp_ma = total_current(node, node.u.back());
    if (!(peak_ma < clamp_ma)) {
        char text[200];
        std::snprintf(text, sizeof text,
                      "the strike peaks at %.4g mA, and the clamp carries only %.4g mA at the table's end, "
                      "%.4g V from the held rail",
                      peak_ma, clamp_ma, node.u.back());
        throw PeakOutsideTable(text);
    }

    if (mode == Mode::Node)
        return node_estimate(node, strike, peak_only);
    Context x(node, fit, strike);
    if (mode == Mode::Paper)
        return paper_estimate(x, peak_only);
    return converged_estimate(x, peak_only);
}

}  // namespace

Estimate estimate(const Node& node, const Strike& strike, Mode mode)
{
    if (mode == Mode::Node)
        return run(node, nullptr, strike, mode, false);
    StackFit fit = fit_stack(node);
    return run(node, &fit, strike, mode, false);
}

Estimate estimate(const Node& node, const StackFit& fit, const Strike& strike, Mode mode)
{
    return run(node, &fit, strike, mode, false);
}

double qcrit(const Node& node, const StackFit& fit, double tau_alpha_ps, double tau_beta_ps, Mode mode)
{
    check_node(node);
    auto glitch = [&](double q) {
        return run(node, &fit, Strike{q, tau_alpha_ps, tau_beta_ps}, mode, true).glitch;
    };

    // Charge to lift the node to vdd/2 plus what the stack removes over the pulse
    Strike shape = normalised(Strike{1, tau_alpha_ps, tau_beta_ps});
    double half = 0.5 * node.vdd;
    double hi = node.c_ff * half + restoring_current(node, half) * (shape.tau_alpha_ps + shape.tau_beta_ps);
    double lo = 0;
    int doublings = 0;
    while (!glitch(hi)) {
        if (++doublings > 40)
            throw ModelError("qcrit: no charge up to " + std::to_string(hi) + " fC flips the node");
        lo = hi;
        hi *= 2;
    }
    for (int step = 0; hi - lo > 0.01; ++step) {
        if (step >= 60)
            throw ModelError("qcrit: bisection did not reach 0.01 fC within 60 steps");
        double mid = 0.5 * (lo + hi);
        if (glitch(mid))
            hi = mid;
        else
            lo = mid;
    }
    return hi;
}

double qcrit(const Node& node, double tau_alpha_ps, double tau_beta_ps, Mode mode)
{
    if (mode == Mode::Node)
        return qcrit(node, StackFit{}, tau_alpha_ps, tau_beta_ps, mode);
    return qcrit(node, fit_stack(node), tau_alpha_ps, tau_beta_ps, mode);
}

GateQcrit gate_minimum(const std::vector<StateQcrit>& found, const std::vector<std::string>& all_states)
{
    std::set<std::string> known(all_states.begin(), all_states.end());
    if (known.size() != all_states.size())
        throw std::invalid_argument("gate minimum: a state is listed twice");
    if (found.empty())
        throw std::invalid_argument("gate minimum: no state has a Qcrit");

    // Equal values go to the state listed first, whatever the order found
    auto rank = [&](const std::string& state) {
        return std::find(all_states.begin(), all_states.end(), state) - all_states.begin();
    };
    std::set<std::string> seen;
    GateQcrit result;
    const StateQcrit* least = nullptr;
    for (const StateQcrit& entry : found) {
        if (!known.count(entry.state))
            throw std::invalid_argument("gate minimum: state '" + entry.state + "' is not a state of the gate");
        if (!seen.insert(entry.state).second)
            throw std::invalid_argument("gate minimum: state '" + entry.state + "' is given twice");
        if (!std::isfinite(entry.qcrit_fc) || entry.qcrit_fc <= 0)
            throw std::invalid_argument("gate minimum: state '" + entry.state + "' has no valid Qcrit");
        if (!least || entry.qcrit_fc < least->qcrit_fc
            || (entry.qcrit_fc == least->qcrit_fc && rank(entry.state) < rank(least->state)))
            least = &entry;
    }
    result.qcrit_fc = least->qcrit_fc;
    result.state = least->state;
    for (const std::string& state : all_states)
        if (!seen.count(state))
            result.missing.push_back(state);
    result.complete = result.missing.empty();
    return result;
}

}  // namespace zoset::model
