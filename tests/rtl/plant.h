// Ideal DCO with a band table and a curved fine bank, for the logic testbenches
#pragma once

#include <cmath>
#include <vector>

namespace plant {

constexpr double kRefHz = 250e6;
constexpr double kRefPeriod = 1 / kRefHz;

constexpr int kFineCentre = 8192;
constexpr int kCurvatureCodes = 4096;

// Bands rise geometrically from f_low, as the DCO bench shows them; the fine
// slope at the centre code is k_fine and changes by 12% every 4096 codes, as on
// the 13-bit bank, so by 24% at either end of the 14-bit bank.
struct Dco {
  std::vector<double> centre;  // Hz at the centre fine code, prop mean
  double k_fine = 43.5e3;      // Hz per fine LSB at the centre code
  double curvature = 0.12;     // relative slope change over kCurvatureCodes

  static Dco corner(double f_low, double step, double k_fine) {
    Dco dco;
    for (int band = 0; band < 128; band++) dco.centre.push_back(f_low * std::pow(1 + step, band));
    dco.k_fine = k_fine;
    return dco;
  }

  // frequency change from the centre code to fine, the integral of the slope
  double fine_offset(double fine) const {
    double u = fine - kFineCentre;
    return k_fine * (u + curvature * u * u / (2 * kCurvatureCodes));
  }
  double slope(double fine) const { return k_fine * (1 + curvature * (fine - kFineCentre) / kCurvatureCodes); }

  double frequency(int band, int fine, int prop, int pb) const {
    return centre[band] + fine_offset(fine) + (pb ? 2 : 0) * prop / 16.0 * slope(fine);
  }

  // the band whose centre lies nearest to f among the two that bracket it
  int nearest_band(double f) const {
    int below = 0;
    for (int band = 0; band < 128; band++)
      if (centre[band] <= f) below = band;
    if (below == 127 || centre[0] > f) return below;
    return f - centre[below] <= centre[below + 1] - f ? below : below + 1;
  }
};

}  // namespace plant
