// Bit-exact model of the regressor of dtc_lms
#pragma once

#include <cstdint>

struct LmsReference {
  static constexpr int kFraction = 12;
  static constexpr int kFastShift = 4;
  static constexpr int kSlowShift = 10;
  static constexpr int64_t kCoarseSum = 32 * 1024;

  bool primed = false;
  bool coarse = true;
  int64_t fast = 0, slow = 0;  // 1/2^(10 + kFraction)
  int count = 0;
  int64_t window = 0;
  int fraction = 0;  // frac(FCW), 1/1024

  // fast mean over about a sixteenth of the wrap period within 3/1024 of a whole FCW
  int fast_shift() const {
    int distance = fraction >= 512 ? 1024 - fraction : fraction;
    if (distance == 1) return kFastShift + 2;
    if (distance == 2 || distance == 3) return kFastShift + 1;
    return kFastShift;
  }

  static int64_t floor_shift(int64_t value, int shift) { return value >= 0 ? value >> shift : -((-value + (1LL << shift) - 1) >> shift); }

  void load() {
    coarse = true;
    count = 0;
    window = 0;
  }

  // regressor of this update in 1/1024, before the state moves
  int64_t regressor(int x) const {
    if (coarse) return x;
    return x - floor_shift(fast - slow + 2048, kFraction);
  }

  // one valid edge; returns b z, with b +1 when early
  int64_t update(int x, bool early, bool enable = true) {
    int64_t z = regressor(x);
    int64_t scaled = int64_t(x) << kFraction;
    if (enable) {
      if (++count == 1024) {
        count = 0;
        coarse = window >= kCoarseSum || window <= -kCoarseSum;
        window = 0;
      } else {
        window += early ? x : -x;
      }
    }
    fast = primed ? fast + floor_shift(scaled - fast, fast_shift()) : scaled;
    slow = primed ? slow + floor_shift(scaled - slow, kSlowShift) : scaled;
    primed = true;
    return early ? z : -z;
  }
};
