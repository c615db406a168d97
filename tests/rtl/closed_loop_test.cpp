// sesdtc_logic from preset codes, closed around an ideal DCO, DTC, sampler and counter
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <vector>

#include "check.h"
#include "logic_bench.h"

namespace {

constexpr double kFineStep = 40e3;   // Hz per fine LSB
constexpr double kPresetOffset = 13e3;
constexpr double kTrueGain = 301.37;  // DTC codes per DCO period
constexpr int kCycles = 400;

const double kTarget = P_FCW_RESET / 1024.0 * 250e6;
const double kCentre = kTarget - kFineStep * P_FINE_RESET + kPresetOffset;
const double kKick = P_PROP_RESET / 16.0 * kFineStep;

// the proportional bank adds its swing only while pb is high, so the preset sits half a swing below
double frequency(const Vsesdtc_logic &top) {
  return kCentre - kKick + kFineStep * top.fine + (top.pb ? 2 : 0) * top.prop / 16.0 * kFineStep;
}

struct Run {
  std::vector<double> error;
  int code, fine, pb, band, prop, out_en, lor, locked, dco_en;
  bool output_on = true;
};

// Timing error at FREF_D, positive when the DCO is late. The first cycle
// after reset release places the DCO so that the loop starts from start_error.
Run run(double start_error) {
  LogicBench bench(frequency, 1 / kTarget / kTrueGain);
  bench.reset();
  Run result{{}, bench.top.code, bench.top.fine, bench.top.pb, bench.top.band, bench.top.prop,
             bench.top.out_en, bench.top.lor, bench.top.locked, bench.top.dco_en};

  // two synchroniser edges, then the preset edge as cycle 0 and the alignment edge as cycle 1
  bench.run(2);
  for (int cycle = 0; cycle < kCycles; cycle++) {
    if (cycle == 0) {
      double fref_d = bench.cycle * plant::kRefPeriod + bench.top.code * bench.dtc_lsb;
      bench.advance(bench.cycle * plant::kRefPeriod);
      bench.phase = std::nearbyint(bench.phase) + (fref_d - bench.time) * frequency(bench.top) -
                    start_error * frequency(bench.top);
    }
    bench.step();
    result.error.push_back(bench.last_error);
    if (cycle > 50) result.output_on &= bench.top.out_en && bench.top.locked && !bench.top.lor;
  }
  return result;
}

// First cycle below 3 ps if every decision pushes the same way, from the
// preset offset, the proportional step and the integral ramping by rho per
// update, of which the DCO sees the integer part. The preset pb holds until
// the first update, which is on cycle 2 because cycle 0 loads the presets and
// cycle 1 aligns, and each update lands at the falling ckr edge.
int predicted_settling(double start_error) {
  double late = start_error > 0 ? 1 : -1;
  double dco_period = 1.0 / kTarget;
  double landing = (dco_period + 2e-9) / plant::kRefPeriod;
  auto offset = [&](int updates) {
    if (updates == 0) return kPresetOffset - kKick;
    double fine = std::floor(P_FINE_RESET + late * updates * P_RHO_RESET / 256.0);
    return kPresetOffset + late * kKick + (fine - P_FINE_RESET) * kFineStep;
  };
  double error = start_error;
  for (int cycle = 0; cycle < kCycles; cycle++) {
    if (std::abs(error) < 3e-12) return cycle;
    int before = std::max(cycle - 2, 0);
    double mean = landing * offset(before) + (1 - landing) * offset(std::max(cycle - 1, 0));
    error -= mean / kTarget * plant::kRefPeriod;
  }
  return -1;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  std::printf("FCW %d/1024, prop %d (+-%.0f kHz), rho %d/256, K_true %.2f, f preset %+.0f kHz\n", P_FCW_RESET,
              P_PROP_RESET, kKick / 1e3, P_RHO_RESET, kTrueGain, kPresetOffset / 1e3);

  for (double start : {15e-12, -15e-12}) {
    Run r = run(start);

    int code = static_cast<int>((static_cast<int64_t>(P_K_RESET) * (1024 - (P_PHASE_RESET & 1023)) + (1 << 19)) >> 20);
    bool preset_ok = r.code == code && r.fine == P_FINE_RESET && r.pb == 0 && r.band == P_BAND_RESET &&
                     r.prop == P_PROP_RESET && r.dco_en == 1 && r.out_en == 0 && r.lor == 0 && r.locked == 0;
    check::report(preset_ok, "preset", "in reset: code %d, fine %d, pb %d, band %d, prop %d, dco_en %d, out_en %d, "
                  "lor %d, locked %d", r.code, r.fine, r.pb, r.band, r.prop, r.dco_en, r.out_en, r.lor, r.locked);

    int settled = 0;
    for (int cycle = 0; cycle < kCycles; cycle++)
      if (std::abs(r.error[cycle]) >= 3e-12) settled = cycle + 1;
    double window = 0, tail = 0;
    for (int cycle = 200; cycle <= 232; cycle++) window = std::max(window, std::abs(r.error[cycle]));
    for (int cycle = 232; cycle < kCycles; cycle++) tail = std::max(tail, std::abs(r.error[cycle]));
    int predicted = predicted_settling(start);

    check::report(settled > 0 && settled < 200 && std::abs(settled - predicted) <= 5, "settling",
                  "from %+.0f ps: below 3 ps from cycle %d on (slew estimate %d)", start * 1e12, settled, predicted);
    check::report(window < 1e-12, "lock error", "from %+.0f ps: largest |error| over cycles 200 to 232 is %.3f ps",
                  start * 1e12, window * 1e12);
    check::report(tail < 1e-12, "lock hold", "from %+.0f ps: largest |error| over cycles 232 to %d is %.3f ps",
                  start * 1e12, kCycles - 1, tail * 1e12);
    check::report(r.output_on, "output", "from %+.0f ps: out_en and locked high and lor low from cycle 50 on",
                  start * 1e12);
    std::printf("error from %+.0f ps, every 10th cycle (ps):", start * 1e12);
    for (int cycle = 0; cycle < 240; cycle += 10) std::printf(" %.2f", r.error[cycle] * 1e12);
    std::printf("\n");
  }
  return check::finish("closed_loop_test");
}
