#include "model/series.hpp"

#include <array>
#include <cmath>
#include <stdexcept>

namespace zoset::model {

namespace {

constexpr int kMaxTerms = 400;

double factorial(int n)
{
    double result = 1;
    for (int k = 2; k <= n; ++k)
        result *= k;
    return result;
}

// Integrals of theta^j * exp(-z*theta) for j = 0..n, z >= 0. Forward recurrence
// m_j = (j*m_(j-1) - exp(-z))/z is stable once z exceeds 2n. Below that each is
// the positive series exp(-z) * sum of z^i * j!/(i + j + 1)!.
void forward_moments(int n, double z, double* out)
{
    double decay = std::exp(-z);
    out[0] = phi1(z);
    if (z > 2 * n + 2) {
        for (int j = 1; j <= n; ++j)
            out[j] = (j * out[j - 1] - decay) / z;
        return;
    }
    for (int j = 1; j <= n; ++j) {
        double term = 1.0 / (j + 1);
        double sum = term;
        for (int i = 0; i < kMaxTerms; ++i) {
            term *= z / (i + j + 2);
            sum += term;
            if (term < 1e-17 * sum)
                break;
        }
        out[j] = decay * sum;
    }
}

// Integrals of theta^j * exp(-z*(1 - theta)) for j = 0..n, z >= 0. Integration by
// parts gives n_j = (1 - j*n_(j-1))/z, stable once z exceeds 2n. Below that each
// is the positive series exp(-z) * sum of z^i/i!/(i + j + 1).
void backward_moments(int n, double z, double* out)
{
    out[0] = phi1(z);
    if (z > 2 * n + 2) {
        for (int j = 1; j <= n; ++j)
            out[j] = (1 - j * out[j - 1]) / z;
        return;
    }
    double decay = std::exp(-z);
    for (int j = 1; j <= n; ++j) {
        double poisson = 1;
        double sum = 1.0 / (j + 1);
        for (int i = 1; i < kMaxTerms; ++i) {
            poisson *= z / i;
            double term = poisson / (i + j + 1);
            sum += term;
            if (i > z && term < 1e-17 * sum)
                break;
        }
        out[j] = decay * sum;
    }
}

}  // namespace

double sinhc(double y)
{
    if (std::fabs(y) >= 1)
        return std::sinh(y) / y;
    double sum = 0;
    double term = 1;
    for (int k = 0; k < 12; ++k) {
        sum += term;
        term *= y * y / ((2 * k + 2) * (2 * k + 3));
    }
    return sum;
}

double sinhc_slope(double y)
{
    if (std::fabs(y) >= 1)
        return (std::cosh(y) - std::sinh(y) / y) / y;
    // d/dy of sum y^(2k)/(2k+1)!
    double sum = 0;
    double power = y;   // y^(2k-1)
    double inverse_factorial = 1.0 / 6;   // 1/(2k+1)!
    for (int k = 1; k < 12; ++k) {
        sum += 2 * k * power * inverse_factorial;
        power *= y * y;
        inverse_factorial /= (2 * k + 2) * (2 * k + 3);
    }
    return sum;
}

double sinhc_coefficient(int k)
{
    static const auto table = [] {
        std::array<double, kSinhcTerms> values{};
        for (int n = 0; n < kSinhcTerms; ++n)
            values[n] = 1 / (std::pow(4.0, n) * factorial(2 * n + 1));
        return values;
    }();
    return table.at(k);
}

double phi1(double z)
{
    if (z == 0)
        return 1;
    return -std::expm1(-z) / z;
}

void moments(int n, double p, double q, double* out)
{
    if (n < 0 || n > kMaxMomentOrder)
        throw std::invalid_argument("moment order out of range");
    double scale;
    if (q >= p) {
        forward_moments(n, q - p, out);
        scale = std::exp(-p);
    } else {
        backward_moments(n, p - q, out);
        scale = std::exp(-q);
    }
    for (int j = 0; j <= n; ++j)
        out[j] *= scale;
}

double tail_moment(int n, double m, double t)
{
    // exp(-m*t) * n! * sum over i of t^i/i!/m^(n+1-i)
    double sum = 0;
    double term = factorial(n) / std::pow(m, n + 1);
    for (int i = 0; i <= n; ++i) {
        sum += term;
        term *= t * m / (i + 1);
    }
    return std::exp(-m * t) * sum;
}

}  // namespace zoset::model
