// dtc_lms: update sign and size, convergence from both sides, drift at balance
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <random>

#include "Vdtc_lms.h"
#include "check.h"
#include "lms_reference.h"
#include "verilated.h"

namespace {

constexpr double kUnit = 67108864.0;  // 2^26
constexpr int kFcwFraction = 77;      // odd, so frac visits all 1024 values

struct Bench {
  VerilatedContext context;
  Vdtc_lms top{&context};

  Bench() {
    top.clk = 1;
    top.rst_n = 0;
    top.load = 0;
    top.k_init = 0;
    top.enable = 1;
    top.update = 1;
    top.early = 0;
    top.x = 0;
    top.mu_shift = 12;
    top.eval();
    top.rst_n = 1;
    top.eval();
  }

  // one falling edge with the inputs as set
  void edge() {
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
  }

  void update(int x, bool early) {
    top.x = x & 0x7FF;
    top.early = early;
    edge();
  }

  void load(uint32_t k_init) {
    top.load = 1;
    top.k_init = k_init;
    edge();
    top.load = 0;
  }

  int64_t k() const { return static_cast<int64_t>(top.k); }
  double k_codes() const { return k() / kUnit; }
};

// mean |x| over the frac sequence, exact
double mean_abs_x() {
  double sum = 0;
  for (int frac = 0; frac < 1024; frac++) sum += std::abs(512 - frac) / 1024.0;
  return sum / 1024.0;
}

// Sampler decision of a loop that centres the mean error: the timing error
// in codes is (K_r - K_true) x plus a small dither.
struct DecisionModel {
  double k_true;
  double dither;
  std::mt19937 random{12345};
  std::normal_distribution<double> noise{0.0, 1.0};
  int frac = 0;

  int next_x() {
    frac = (frac + kFcwFraction) & 1023;
    return 512 - frac;
  }

  bool early(double k_round, int x) {
    double error = (k_round - k_true) * (x / 1024.0) + dither * noise(random);
    return error > 0;
  }
};

void single_updates() {
  Bench bench;
  const int64_t start = 300LL << 26;
  bool ok = bench.k() == start;
  check::report(ok, "reset", "K = %.6f codes, expected 300", bench.k_codes());

  // early with x > 0 must lower K by x 2^(16 - mu_shift) in 2^-26 units
  struct Case {
    int mu_shift, x;
    bool early;
    int64_t delta;
  };
  const Case cases[] = {
      {12, 300, true, -300 * 16},  {12, 300, false, 300 * 16}, {12, -200, true, 200 * 16},
      {12, -200, false, -200 * 16}, {13, 300, true, -300 * 8},  {16, 512, false, 512},
      {16, -511, false, -511},     {10, 100, true, -100 * 16}, {20, 100, true, -100},
  };
  for (const Case &c : cases) {
    bench.top.mu_shift = c.mu_shift;
    int64_t before = bench.k();
    bench.update(c.x, c.early);
    int64_t delta = bench.k() - before;
    check::report(delta == c.delta, "update step",
                  "mu_shift %d, x %d/1024, b %+d: K moved %lld, expected %lld (2^-26 code)",
                  c.mu_shift, c.x, c.early ? 1 : -1, static_cast<long long>(delta),
                  static_cast<long long>(c.delta));
  }

  // no update while disabled or not valid
  int64_t before = bench.k();
  bench.top.enable = 0;
  bench.update(400, true);
  bench.top.enable = 1;
  bench.top.update = 0;
  bench.update(400, true);
  bench.top.update = 1;
  check::report(bench.k() == before, "hold", "K moved %lld with enable or update low",
                static_cast<long long>(bench.k() - before));
}

void rounding_and_saturation() {
  Bench bench;
  bench.top.mu_shift = 16;

  // 63 and 64 updates of 512 put K just under and exactly at half a 9.10 LSB
  bench.load(300 * 1024);
  for (int i = 0; i < 63; i++) bench.update(512, false);
  bool below = bench.top.k_round == 300 * 1024;
  bench.update(512, false);
  bool half = bench.top.k_round == 300 * 1024 + 1;
  check::report(below && half, "k_round", "K + 63/128 LSB gives %s, K + 1/2 LSB gives %s",
                below ? "300" : "wrong", half ? "300 + 1/1024" : "wrong");

  bench.load(0);
  bench.update(512, true);
  bool low = bench.k() == 0 && bench.top.saturated;
  check::report(low, "saturate low", "K = %lld, saturated %d", static_cast<long long>(bench.k()),
                bench.top.saturated);

  // 8 updates of 8192 fill the 0xFFFF left below the top
  bench.load(0x7FFFF);
  bench.top.mu_shift = 12;
  for (int i = 0; i < 7; i++) bench.update(512, false);
  bool short_of_top = !bench.top.saturated;
  bench.update(512, false);
  bool high = short_of_top && bench.k() == 0x7FFFFFFFFLL && bench.top.saturated &&
              bench.top.k_round == 0x7FFFF;
  check::report(high, "saturate high", "K = 0x%llx, k_round 0x%x, saturated %d",
                static_cast<long long>(bench.k()), bench.top.k_round, bench.top.saturated);

  bench.load(300 * 1024);
  bench.update(512, false);
  check::report(!bench.top.saturated, "saturate clear", "saturated %d at K = 300",
                bench.top.saturated);
}

// Runs from K0 = k_true (1 + offset) and returns the first update count at
// which K is within 0.5% of k_true, or -1.
long converge(double k_true, double offset, int mu_shift, long limit, double *k_end) {
  Bench bench;
  bench.top.mu_shift = mu_shift;
  bench.load(static_cast<uint32_t>(std::lround(k_true * (1 + offset) * 1024)));
  DecisionModel model{k_true, 0.2};
  long reached = -1;
  for (long n = 0; n < limit; n++) {
    int x = model.next_x();
    bench.update(x, model.early(bench.top.k_round / 1024.0, x));
    if (reached < 0 && std::abs(bench.k_codes() - k_true) < 0.005 * k_true) reached = n + 1;
  }
  *k_end = bench.k_codes();
  return reached;
}

void convergence() {
  const double k_true = 301.37;
  const double step = std::ldexp(1.0, -12) * mean_abs_x();

  for (double offset : {0.10, -0.10}) {
    // far from K_true every decision is right, so K moves mu E|x| an update
    double distance = (std::abs(offset) - 0.005) * k_true;
    long predicted = std::lround(distance / step);
    double k_end = 0;
    long reached = converge(k_true, offset, 12, 2 * predicted, &k_end);
    bool ok = reached > 0 && std::abs(reached - predicted) < 0.05 * predicted &&
              std::abs(k_end - k_true) < 0.005 * k_true;
    check::report(ok, "converge mu 2^-12",
                  "K0 %+.0f%%: within 0.5%% after %ld updates (predicted %ld), K %.3f after %ld",
                  offset * 100, reached, predicted, k_end, 2 * predicted);
  }

  // mu 2^-16 is 16 times slower; check direction and rate over 200,000 updates
  for (double offset : {0.10, -0.10}) {
    const long updates = 200000;
    double k_end = 0;
    converge(k_true, offset, 16, updates, &k_end);
    double k_start = std::lround(k_true * (1 + offset) * 1024) / 1024.0;
    double moved = k_end - k_start;
    double expected = -std::copysign(updates * std::ldexp(1.0, -16) * mean_abs_x(), offset);
    bool ok = std::abs(moved - expected) < 0.05 * std::abs(expected);
    check::report(ok, "direction mu 2^-16", "K0 %+.0f%%: moved %+.4f codes in %ld updates, expected %+.4f",
                  offset * 100, moved, updates, expected);
  }
}

void balance() {
  // Equal and opposite decisions cancel exactly when their regressors are
  // equal. Once the gear is fine, the two updates of a pair at one x see
  // different means, so K must move by exactly mu times the sum of b z of
  // the model, and stay close.
  {
    Bench bench;
    const int64_t start = bench.k();
    LmsReference reference;
    int64_t sum = 0;
    DecisionModel model{300.0, 0.0};
    double worst = 0;
    for (long n = 0; n < 500000; n++) {
      int x = model.next_x();
      sum += reference.update(x, true);
      bench.update(x, true);
      worst = std::max(worst, std::abs(bench.k() - start) / kUnit);
      sum += reference.update(x, false);
      bench.update(x, false);
      worst = std::max(worst, std::abs(bench.k() - start) / kUnit);
    }
    for (int n = 0; n < 1000; n++) sum += reference.update(333, true), bench.update(333, true);
    for (int n = 0; n < 1000; n++) sum += reference.update(-333, true), bench.update(-333, true);
    bool ok = bench.k() - start == -sum * 16 && worst < 0.1;
    check::report(ok, "balanced updates",
                  "10^6 paired updates plus 1000 at x = +-333/1024: net %lld (2^-26 code) against %lld from the "
                  "model, worst %.5f code",
                  static_cast<long long>(bench.k() - start), static_cast<long long>(-sum * 16), worst);
  }

  // K at its exact value with decisions from the loop model
  for (int mu_shift : {12, 16}) {
    Bench bench;
    bench.top.mu_shift = mu_shift;
    DecisionModel model{300.0, 0.5};
    double worst = 0;
    for (long n = 0; n < 1000000; n++) {
      int x = model.next_x();
      bench.update(x, model.early(bench.top.k_round / 1024.0, x));
      worst = std::max(worst, std::abs(bench.k_codes() - 300.0));
    }
    check::report(worst < 0.1, "drift at K_true", "mu 2^-%d, 10^6 updates: worst |K - K_true| %.4f code",
                  mu_shift, worst);
  }
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  single_updates();
  rounding_and_saturation();
  convergence();
  balance();
  return check::finish("dtc_lms_test");
}
