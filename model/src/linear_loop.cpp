// Linearised bang-bang loop
#include <cmath>

#include "sesdtc_model.h"

namespace sesdtc {

double sampler_gain(double sigma_s, double metastable_window_s) {
  double half = metastable_window_s / 2;
  return std::sqrt(2 / M_PI) / sigma_s * std::exp(-half * half / (2 * sigma_s * sigma_s));
}

// G = K_BB T_V T_R (K_P + K_I / (1 - z^-1)) z^-1 (a + (1 - a) z^-1) / (1 - z^-1)
std::complex<double> LinearLoop::open_loop(double f) const {
  const std::complex<double> j(0, 1);
  std::complex<double> z_inv = std::exp(-j * 2.0 * M_PI * f / reference_hz);
  double scale = kbb / dco_hz / reference_hz;
  std::complex<double> filter = kp_hz + ki_hz / (1.0 - z_inv);
  std::complex<double> update = z_inv * (update_share + (1 - update_share) * z_inv);
  return scale * filter * update / (1.0 - z_inv);
}

std::complex<double> LinearLoop::closed_loop(double f) const {
  std::complex<double> g = open_loop(f);
  return g / (1.0 + g);
}

std::complex<double> LinearLoop::error(double f) const { return 1.0 / (1.0 + open_loop(f)); }

// First fall of |H| through -3 dB above 1 kHz, bisected in log frequency.
double LinearLoop::bandwidth_hz() const {
  auto below = [&](double f) { return std::norm(closed_loop(f)) < 0.5; };
  double lower = 1e3;
  if (below(lower)) return 0;
  double ratio = std::pow(10.0, 0.01);
  double upper = lower;
  while (!below(upper)) {
    lower = upper;
    upper *= ratio;
    if (upper > reference_hz / 2) return reference_hz / 2;
  }
  for (int i = 0; i < 60; i++) {
    double middle = std::sqrt(lower * upper);
    (below(middle) ? upper : lower) = middle;
  }
  return std::sqrt(lower * upper);
}

}  // namespace sesdtc
