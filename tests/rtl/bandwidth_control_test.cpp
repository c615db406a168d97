// bandwidth_control: its gain estimate and scale step against decisions of a known correlation
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <random>

#include "Vbandwidth_control.h"
#include "check.h"
#include "verilated.h"

namespace {

constexpr int kProp = 40;
constexpr int kRho = 8;
constexpr int kWindow = 1 << 17;

// Correlation that puts the estimate on its target (256) for prop 40 and rho
// 8: estimate = C 2^17 prop^2 10591 / (d (281 prop - 213 rho) 1024) with d = prop
double on_target() { return 256.0 * kProp * (281.0 * kProp - 213.0 * kRho) * 1024 / (kWindow * double(kProp * kProp) * 10591); }

// g after one window from 256: half the miss, at most a quarter of itself either way, floored like the RTL's shift
int stepped_scale(int estimate) {
  int step = static_cast<int>(std::floor(256.0 * (256 - estimate) / 512));
  return 256 + std::max(-64, std::min(64, step));
}

struct Outcome {
  int estimate = 0, scale = 0, injected = 0;
  bool active = false;
};

// The harness plays the loop around the trim: the DCO sees the perturbation
// one edge after the trim issues it, as the registered prop output does, and
// a decision ends the cycle in which pb and that prop acted. With pb high, the
// decision follows the perturbation's sign with correlation C.
Outcome run(double correlation, bool running, int64_t edges) {
  VerilatedContext context;
  Vbandwidth_control top{&context};
  std::mt19937_64 random(1);
  std::uniform_real_distribution<double> uniform(0, 1);
  top.clk = 1;
  top.rst_n = 0;
  top.run = running;
  top.residual_done = 0;
  top.residual = 0;
  top.update = 1;
  top.early = 0;
  top.pb = 0;
  top.prop_base = kProp;
  top.rho_base = kRho;
  top.eval();
  top.rst_n = 1;
  top.eval();

  Outcome outcome;
  int dco_offset = 0;
  bool pb = false;
  for (int64_t edge = 0; edge < edges; edge++) {
    double up = 0.5;
    if (pb && dco_offset != 0) up = 0.5 * (1 + correlation * (dco_offset > 0 ? 1 : -1));
    bool early = uniform(random) < up;
    top.early = early;
    top.pb = pb;
    top.residual_done = edge % 1024 == 1023;
    int issued = static_cast<int8_t>(top.perturbation);
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
    dco_offset = issued;
    outcome.injected += issued != 0;
    pb = !early;
  }
  outcome.estimate = top.estimate;
  outcome.scale = top.scale;
  outcome.active = top.active;
  return outcome;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  // four residual windows to start, then one estimation window of about 2^18 edges
  const int64_t edges = 4 * 1024 + 2 * kWindow + 20000;
  double target = on_target();

  // gain 1.5 times the target: the estimate reads about 384 and g steps down
  Outcome high = run(1.5 * target, true, edges);
  check::report(high.active && std::abs(high.estimate / 384.0 - 1) < 0.15 && high.scale == stepped_scale(high.estimate) &&
                    high.scale < 256,
                "gain high", "C %.4f: estimate %d (expected 384 within 15%%), scale %d (expected %d)", 1.5 * target,
                high.estimate, high.scale, stepped_scale(high.estimate));

  // gain 2/3 of the target: about 171, and g steps up by half the shortfall
  Outcome low = run(target / 1.5, true, edges);
  check::report(low.active && std::abs(low.estimate / 171.0 - 1) < 0.15 && low.scale == stepped_scale(low.estimate) &&
                    low.scale > 256,
                "gain low", "C %.4f: estimate %d (expected 171 within 15%%), scale %d (expected %d)", target / 1.5,
                low.estimate, low.scale, stepped_scale(low.estimate));

  // no correlation at all is out of the estimate's range, and g stays
  Outcome none = run(0, true, edges);
  check::report(none.active && none.scale == 256, "no correlation", "estimate %d, scale %d (expected 256)",
                none.estimate, none.scale);

  // frozen: nothing injected, g at one
  Outcome frozen = run(target, false, edges);
  check::report(!frozen.active && frozen.injected == 0 && frozen.scale == 256, "frozen",
                "active %d, %d perturbed edges, scale %d", frozen.active, frozen.injected, frozen.scale);
  return check::finish("bandwidth_control_test");
}
