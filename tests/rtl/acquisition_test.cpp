// Frequency acquisition on e_I from half a band step, then the bang-bang path
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <vector>

#include "Vacquisition_top.h"
#include "check.h"
#include "verilated.h"

namespace {

constexpr double kRefPeriod = 4e-9;
constexpr double kTrueGain = 301.0;  // DTC codes per DCO period
constexpr int kFcw = 22 * 1024 + 128;
constexpr int kProp = 48;            // 1/16 fine LSB
constexpr int kCycles = 3000;
constexpr int kZeroRun = 64;

enum Mode { kFreq = 1, kPhase = 2, kTrack = 3 };

struct Trace {
  std::vector<int> e_int;
  std::vector<double> error;  // s, positive when the DCO is late
  int phase_from = -1;
};

// The DCO starts offset Hz away from the target at fine 8192 and moves
// k_fine a fine LSB. The mode follows the sequencer: FREQ_ACQ until e_I has
// been zero for 64 edges, then PHASE_ACQ for 512 edges, then TRACK.
Trace run(double k_fine, double offset) {
  VerilatedContext context;
  Vacquisition_top top{&context};
  top.clk = 1;
  top.rst_n = 0;
  top.fcw = kFcw;
  top.mode = kFreq;
  top.kp = 416;
  top.ki = 128;
  top.rho = 8;
  top.k_round = static_cast<int>(kTrueGain * 1024);
  top.eval();
  top.rst_n = 1;
  top.eval();

  const double target = kFcw / 1024.0 * 250e6;
  const double lsb = 1 / target / kTrueGain;
  auto frequency = [&] {
    return target + offset + k_fine * (top.fine - 8192.0) + (top.pb ? 2 : 0) * kProp / 16.0 * k_fine;
  };

  Trace trace;
  double phase = 1000.37, time = 0;
  int zeros = 0;
  for (int cycle = 0; cycle < kCycles; cycle++) {
    double fref_d = cycle * kRefPeriod + top.code * lsb;
    double f = frequency();
    phase += f * (fref_d - time);
    time = fref_d;
    double edge = std::nearbyint(phase);
    trace.error.push_back((edge - phase) / f);

    // ckr falls one DCO period and 2 ns after FREF_D
    top.cnt = static_cast<int>(static_cast<int64_t>(edge) + 40) & 63;
    top.early = phase > edge;
    double fall = fref_d + 1 / f + 2e-9;
    phase += f * (fall - time);
    time = fall;
    top.eval();
    trace.e_int.push_back(top.valid ? static_cast<int8_t>(top.e_int << 2) >> 2 : 0);
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();

    if (top.mode == kFreq && top.valid) {
      zeros = trace.e_int.back() == 0 ? zeros + 1 : 0;
      if (zeros == kZeroRun) {
        top.mode = kPhase;
        trace.phase_from = cycle + 1;
      }
    } else if (top.mode == kPhase && cycle + 1 == trace.phase_from + 512) {
      top.mode = kTrack;
    }
  }
  return trace;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }

  // half of a 1.6% band step at 5.5 GHz is 44 MHz, 0.18 DCO cycle a reference cycle
  for (double k_fine : {33e3, 43.5e3, 52e3}) {
    for (double offset : {44e6, -44e6, 11e6, -2e6}) {
      Trace t = run(k_fine, offset);
      int peak = 0, peak_at = 0;
      for (int cycle = 0; cycle < kCycles; cycle++)
        if (std::abs(t.e_int[cycle]) > std::abs(peak)) {
          peak = t.e_int[cycle];
          peak_at = cycle;
        }
      int overshoot = 0;
      for (int cycle = peak_at; cycle < kCycles; cycle++)
        overshoot = std::max(overshoot, peak > 0 ? -t.e_int[cycle] : t.e_int[cycle]);
      int last_slip = -1;
      for (int cycle = 0; cycle < kCycles; cycle++)
        if (t.e_int[cycle] != 0 && (t.phase_from < 0 || cycle >= t.phase_from)) last_slip = cycle;
      double tail = 0;
      for (int cycle = kCycles - 500; cycle < kCycles; cycle++) tail = std::max(tail, std::abs(t.error[cycle]));

      char name[64];
      std::snprintf(name, sizeof name, "K_fine %.1f kHz from %+.0f MHz", k_fine / 1e3, offset / 1e6);
      check::report(std::abs(peak) <= 4 && overshoot <= 1 && t.phase_from > 0 && t.phase_from < 600, name,
                    "e_I peaks at %+d on cycle %d, overshoot %d cycle, zero for 64 edges by cycle %d", peak,
                    peak_at, overshoot, t.phase_from);
      check::report(tail < 2e-12 && last_slip < kCycles - 1000, name,
                    "last nonzero e_I after hand-over on cycle %d, largest |error| over the last 500 cycles %.2f ps",
                    last_slip, tail * 1e12);
    }
  }
  return check::finish("acquisition_test");
}
