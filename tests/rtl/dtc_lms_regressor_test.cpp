// dtc_lms: the fast part of x near the right K, x itself far from it
#include <cmath>
#include <cstdint>
#include <random>

#include "Vdtc_lms.h"
#include "check.h"
#include "lms_reference.h"
#include "verilated.h"

namespace {

struct Bench {
  VerilatedContext context;
  Vdtc_lms top{&context};
  LmsReference reference;

  explicit Bench(int mu_shift = 12) {
    top.clk = 1;
    top.rst_n = 0;
    top.load = 0;
    top.k_init = 0;
    top.enable = 1;
    top.update = 1;
    top.early = 0;
    top.x = 0;
    top.fraction = 0;
    top.mu_shift = mu_shift;
    top.eval();
    top.rst_n = 1;
    top.eval();
  }

  // one valid edge; returns the K step in 2^-26 code and the model's b z in 1/1024
  int64_t update(int x, bool early, int64_t *model_bz = nullptr) {
    int64_t bz = reference.update(x, early);
    if (model_bz) *model_bz = bz;
    int64_t before = static_cast<int64_t>(top.k);
    top.x = x & 0x7FF;
    top.early = early;
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
    return static_cast<int64_t>(top.k) - before;
  }

  void set_fraction(int fraction) {
    reference.fraction = fraction;
    top.fraction = fraction;
  }

  int shift() const { return top.mu_shift <= 12 ? 4 : top.mu_shift >= 16 ? 0 : 16 - top.mu_shift; }
};

// x of FCW 21+1/256: the fraction steps by 4/1024 an edge
int ramp_x(long n) { return 512 - static_cast<int>((4 * n) & 1023); }

// Decisions that cancel, so the gear is fine, for 16 times the slow mean's
// time constant, so that the means have settled on the ramp
void settle_fine(Bench &bench, long &n) {
  for (int i = 0; i < 16384; i++, n++) bench.update(ramp_x(n), (n & 1) == 0);
}

void reference_match() {
  // every step against the bit-exact model, over ramps, the 77/1024 sequence,
  // a constant x and random decisions, entering and leaving the coarse gear
  Bench bench;
  std::mt19937 random(7);
  long mismatches = 0, coarse_windows = 0, fine_windows = 0, updates = 0;
  int frac = 0;
  const int fractions[] = {0, 1, 1023, 2, 3, 1021, 4, 1020, 307, 512};
  for (int block = 0; block < 120; block++) {
    int kind = block % 4;
    double lean = (block % 5 == 0) ? 0.9 : 0.5;
    bench.set_fraction(fractions[(block / 4) % 10]);
    for (int i = 0; i < 2500; i++, updates++) {
      int x = kind == 0 ? ramp_x(updates) : kind == 1 ? 512 - (frac = (frac + 77) & 1023) : kind == 2 ? 300 : -200;
      bool early = std::uniform_real_distribution<double>(0, 1)(random) < lean;
      int64_t bz = 0;
      bool coarse = bench.reference.coarse;
      int64_t step = bench.update(x, early, &bz);
      mismatches += step != -bz * (1LL << bench.shift());
      if (bench.reference.count == 0) (coarse ? coarse_windows : fine_windows)++;
    }
  }
  check::report(mismatches == 0 && coarse_windows > 0 && fine_windows > 0, "regressor matches the model",
                "%ld updates, %ld steps differ from -mu b z, %ld coarse and %ld fine windows", updates, mismatches,
                coarse_windows, fine_windows);
}

void constant_x() {
  // at a constant x the regressor is x itself once the slow mean has
  // settled, so pairs cancel exactly
  Bench bench;
  long n = 0;
  settle_fine(bench, n);
  for (int i = 0; i < 16384; i++) bench.update(333, (i & 1) == 0);
  bool fine = !bench.reference.coarse;
  int64_t start = static_cast<int64_t>(bench.top.k);
  int64_t first = 0;
  for (int i = 0; i < 4000; i++) {
    int64_t step = bench.update(333, true);
    if (i == 100) first = step;
    bench.update(333, false);
  }
  int64_t net = static_cast<int64_t>(bench.top.k) - start;
  check::report(fine && first == -333 * 16 && net == 0, "constant x",
                "fine gear %d, an early step at x 333/1024 moved K %lld (expected %d), 4000 pairs net %lld", fine,
                static_cast<long long>(first), -333 * 16, static_cast<long long>(net));
}

void ramp_fast_part() {
  // Over one 256-edge pattern of FCW 21+1/256 the fast part of x sums to
  // zero, so with every decision early K moves by mu times the sum of x
  // (512/1024). Along the ramp the fast part is the lag of the fast mean,
  // -4/alpha, so decisions that follow the slow ramp (early while x > 0) give
  // 2 x 128 x 4/alpha, against sum |x| = 65,536/1024 with x itself. The means
  // round down, which leaves the slow one up to 1/4096 low, so the first sum
  // may come out up to 64/1024 short.
  Bench bench;
  long n = 0;
  settle_fine(bench, n);
  while (ramp_x(n) != 512) bench.update(ramp_x(n), (n & 1) == 0), n++;
  for (int i = 0; i < 1024; i++, n++) bench.update(ramp_x(n), (n & 1) == 0);
  int64_t all_early = 0, follow = 0, follow_raw = 0;
  for (int i = 0; i < 256; i++, n++) all_early += -bench.update(ramp_x(n), true) >> 4;
  for (int i = 0; i < 256; i++, n++) {
    int x = ramp_x(n);
    follow += -bench.update(x, x > 0) >> 4;
    follow_raw += std::abs(x);
  }
  const int64_t expected = 1024LL << LmsReference::kFastShift;
  bool fine = !bench.reference.coarse;
  bool ok = fine && std::abs(all_early - 512) <= 64 && follow_raw == 65536 && std::abs(follow - expected) < expected / 20;
  check::report(ok, "ramp fast part",
                "all early: K moved %lld/1024 x mu (sum of x 512); following the ramp: %lld (expected about %lld, "
                "x itself %lld)",
                static_cast<long long>(all_early), static_cast<long long>(follow), static_cast<long long>(expected),
                static_cast<long long>(follow_raw));
}

void update_signs() {
  // Just after the wrap the fast part is large and positive, and 120 edges
  // later it is the small negative lag of the ramp (-4/alpha, less the ripple
  // of the slow mean over the pattern, about 16/1024 either way). Early
  // lowers K where z > 0 and raises it where z < 0, in either order.
  for (bool early_first : {true, false}) {
    Bench bench;
    long n = 0;
    settle_fine(bench, n);
    while (ramp_x(n) != -508) bench.update(ramp_x(n), (n & 1) == 0), n++;
    bench.update(ramp_x(n++), true);
    int64_t z_wrap = bench.reference.regressor(ramp_x(n));
    int64_t wrap_first = bench.update(ramp_x(n++), early_first);
    int64_t wrap_second = bench.update(ramp_x(n++), !early_first);
    while (ramp_x(n) != 512 - 4 * 120) bench.update(ramp_x(n), (n & 1) == 0), n++;
    int64_t z_ramp = bench.reference.regressor(ramp_x(n));
    int64_t ramp_first = bench.update(ramp_x(n++), early_first);
    int64_t ramp_second = bench.update(ramp_x(n++), !early_first);
    int sign = early_first ? 1 : -1;
    const int64_t lag = 4 << LmsReference::kFastShift;
    bool ok = !bench.reference.coarse && z_wrap > 800 && z_ramp < -lag * 6 / 10 && z_ramp > -lag * 5 / 4 &&
              sign * wrap_first < 0 && sign * wrap_second > 0 && sign * ramp_first > 0 && sign * ramp_second < 0;
    check::report(ok, "update signs",
                  "%s first: after the wrap z %lld/1024 gave %+lld then %+lld, on the ramp z %lld/1024 gave %+lld "
                  "then %+lld (2^-26 code)",
                  early_first ? "early" : "late", static_cast<long long>(z_wrap), static_cast<long long>(wrap_first),
                  static_cast<long long>(wrap_second), static_cast<long long>(z_ramp),
                  static_cast<long long>(ramp_first), static_cast<long long>(ramp_second));
  }
}

void gear() {
  // A window whose b x sums to 32 or more (either sign) keeps x itself, a
  // smaller one hands over to the fast part. Reset starts coarse.
  Bench bench;
  long n = 0;
  bool at_reset = bench.reference.coarse;
  int64_t step_reset = bench.update(ramp_x(n), true);
  n++;
  settle_fine(bench, n);
  bool balanced = !bench.reference.coarse;
  for (int i = 0; i < 1024; i++, n++) bench.update(64, false);  // sum -64
  bool lean_late = bench.reference.coarse;
  for (int i = 0; i < 1024; i++, n++) bench.update(31 + (i % 2), true);  // sum 31.5, just under
  bool small = !bench.reference.coarse;
  bool ok = at_reset && step_reset == -512 * 16 && balanced && lean_late && small;
  check::report(ok, "gear", "coarse at reset %d (first step %lld), fine after a balanced window %d, coarse after "
                "a late lean of 64 %d, fine after an early lean of 31.5 %d",
                at_reset, static_cast<long long>(step_reset), balanced, lean_late, small);
}

void fast_mean_follows_fraction() {
  // The fast mean's time constant is 64 edges at a fraction 1/1024 from a
  // whole FCW, 32 at 2/1024 and 3/1024, and 16 from 4/1024 on. After x steps
  // from 0 to 500 the regressor is 500 (1 - 2^-s)^n plus the slow mean's
  // rise, so 16 edges later it is about 396, 309 and 186.
  struct Case {
    int fraction;
    int shift;
  };
  for (const Case &test : {Case{1, 6}, Case{1023, 6}, Case{2, 5}, Case{1021, 5}, Case{4, 4}, Case{1020, 4},
                           Case{307, 4}, Case{0, 4}}) {
    Bench bench;
    bench.set_fraction(test.fraction);
    long n = 0;
    settle_fine(bench, n);
    for (int i = 0; i < 4096; i++) bench.update(0, (i & 1) == 0);
    bool fine = !bench.reference.coarse;
    for (int i = 0; i < 16; i++) bench.update(500, (i & 1) == 0);
    int64_t bz = 0;
    int64_t step = bench.update(500, true, &bz);
    double z = -static_cast<double>(step) / (1 << bench.shift());
    double slow = 500 * (1 - std::pow(1 - 1.0 / 1024, 16));
    double expected = 500 * std::pow(1 - std::ldexp(1.0, -test.shift), 16) + slow;
    bool ok = fine && step == -bz * (1LL << bench.shift()) && std::abs(z - expected) < 3;
    check::report(ok, "fast mean follows the fraction",
                  "fraction %d/1024: z %.0f/1024 sixteen edges after x stepped to 500 (expected %.1f for 2^%d edges), "
                  "fine gear %d",
                  test.fraction, z, expected, test.shift, fine);
  }
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  reference_match();
  constant_x();
  ramp_fast_part();
  update_signs();
  gear();
  fast_mean_follows_fraction();
  return check::finish("dtc_lms_regressor_test");
}
