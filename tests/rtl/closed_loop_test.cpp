// loop_cosim closed around an ideal DCO, DTC, sampler and counter
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <vector>

#include "Vloop_cosim.h"
#include "check.h"
#include "verilated.h"

namespace {

// ideal analog side
constexpr double kRefPeriod = 4e-9;
constexpr double kFineStep = 40e3;   // Hz per fine LSB
constexpr double kPropStep = P_PROP_STEP;  // Hz per proportional cell, either side of the mean
constexpr double kPresetOffset = 13e3;
constexpr double kCkrHigh = 2e-9;
constexpr double kTrueGain = 301.37;  // DTC codes per DCO period
constexpr int kCycles = 400;

const double kTarget = P_FCW / 1024.0 * 250e6;
const double kCentre = kTarget - kFineStep * P_FINE0 + kPresetOffset;
const double kLsb = 1.0 / kTarget / kTrueGain;

struct Outputs {
  int code, fine, pb, band;
  uint32_t prop_en;
};

double frequency(const Outputs &out) {
  return kCentre + kFineStep * out.fine + (out.pb ? 1 : -1) * P_ALPHA * kPropStep;
}

struct Loop {
  VerilatedContext context;
  Vloop_cosim top{&context};
  int cnt = 0, early = 0, ckr = 0, rst_n = 0;

  void drive() {
    top.din = cnt | ckr << 6 | early << 7 | rst_n << 8;
    top.eval();
  }
  void clock() {
    ckr = 1;
    drive();
    ckr = 0;
    drive();
  }
  Outputs out() const {
    return {top.code, top.fine, top.pb, top.band, top.prop_en};
  }
};

// Timing error at FREF_D in seconds, positive when the DCO edge came first.
std::vector<double> run(double start_error, Outputs *preset) {
  Loop loop;
  loop.drive();
  loop.clock();
  *preset = loop.out();

  // release between edges, then two synchroniser edges
  loop.ckr = 1;
  loop.drive();
  loop.rst_n = 1;
  loop.drive();
  loop.ckr = 0;
  loop.drive();
  loop.clock();

  std::vector<double> error;
  double phase = 0, time = 0;
  for (int cycle = 0; cycle < kCycles; cycle++) {
    Outputs out = loop.out();
    double f = frequency(out);
    double fref_d = cycle * kRefPeriod + out.code * kLsb;

    // the first cycle places the DCO so the loop starts from start_error
    if (cycle == 0) phase = 1000.0 + start_error * f;
    else phase += f * (fref_d - time);
    time = fref_d;
    double edge = std::nearbyint(phase);
    error.push_back((phase - edge) / f);

    // ckr rises one DCO period after FREF_D with cnt and q settled
    loop.cnt = static_cast<int>(static_cast<int64_t>(edge) + 40) & 63;
    loop.early = phase > edge;
    loop.ckr = 1;
    loop.drive();
    double fall = fref_d + 1.0 / f + kCkrHigh;
    phase += f * (fall - time);
    time = fall;
    loop.ckr = 0;
    loop.drive();
  }
  return error;
}

// First cycle below 3 ps if every decision pushes the same way, from the
// preset offset, the proportional step and the integral ramping by rho per
// update, of which the DCO sees the integer part. The preset pb holds until
// the first update, which is on cycle 1 because cycle 0 aligns, and each
// update lands at the falling ckr edge.
int predicted_settling(double start_error) {
  double sign = start_error > 0 ? 1 : -1;
  double dco_period = 1.0 / kTarget;
  double landing = (dco_period + kCkrHigh) / kRefPeriod;
  auto offset = [&](int updates) {
    if (updates == 0) return kPresetOffset - P_ALPHA * kPropStep;
    double fine = std::floor(P_FINE0 - sign * updates * P_RHO / 256.0);
    return kPresetOffset - sign * P_ALPHA * kPropStep + (fine - P_FINE0) * kFineStep;
  };
  double error = start_error;
  for (int cycle = 0; cycle < kCycles; cycle++) {
    if (std::abs(error) < 3e-12) return cycle;
    int before = std::max(cycle - 1, 0);
    double mean = landing * offset(before) + (1 - landing) * offset(cycle);
    error += mean / kTarget * kRefPeriod;
  }
  return -1;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  std::printf("FCW %d/1024, alpha %d cells of +-%.0f kHz, rho %d/256, K_true %.2f, f preset %+.0f kHz\n",
              P_FCW, P_ALPHA, kPropStep / 1e3, P_RHO, kTrueGain, kPresetOffset / 1e3);

  for (double start : {15e-12, -15e-12}) {
    Outputs preset{};
    std::vector<double> error = run(start, &preset);

    int code = static_cast<int>((static_cast<int64_t>(P_K0) * (1024 - (P_R_R0 & 1023)) + (1 << 19)) >> 20);
    bool preset_ok = preset.code == code && preset.fine == P_FINE0 && preset.pb == 0 &&
                     preset.band == P_BAND && preset.prop_en == (1u << P_ALPHA) - 1;
    check::report(preset_ok, "preset", "code %d, fine %d, pb %d, band %d, prop_en 0x%06x",
                  preset.code, preset.fine, preset.pb, preset.band, preset.prop_en);

    int settled = 0;
    for (int cycle = 0; cycle < kCycles; cycle++)
      if (std::abs(error[cycle]) >= 3e-12) settled = cycle + 1;
    double window = 0, tail = 0;
    for (int cycle = 200; cycle <= 232; cycle++) window = std::max(window, std::abs(error[cycle]));
    for (int cycle = 232; cycle < kCycles; cycle++) tail = std::max(tail, std::abs(error[cycle]));
    int predicted = predicted_settling(start);

    check::report(settled > 0 && settled < 200 && std::abs(settled - predicted) <= 5,
                  "settling", "from %+.0f ps: below 3 ps from cycle %d on (slew estimate %d)",
                  start * 1e12, settled, predicted);
    check::report(window < 1e-12, "lock error", "from %+.0f ps: largest |error| over cycles 200 to 232 is %.3f ps",
                  start * 1e12, window * 1e12);
    check::report(tail < 1e-12, "lock hold", "from %+.0f ps: largest |error| over cycles 232 to %d is %.3f ps",
                  start * 1e12, kCycles - 1, tail * 1e12);
    std::printf("error from %+.0f ps, every 10th cycle (ps):", start * 1e12);
    for (int cycle = 0; cycle < 240; cycle += 10) std::printf(" %.2f", error[cycle] * 1e12);
    std::printf("\n");
  }
  return check::finish("closed_loop_test");
}
