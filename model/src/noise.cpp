// Seeded random sequences and the 1/f source
#include <cmath>

#include "sesdtc_model.h"

namespace sesdtc {

namespace {

uint64_t splitmix(uint64_t &x) {
  uint64_t z = (x += 0x9E3779B97F4A7C15ull);
  z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
  z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
  return z ^ (z >> 31);
}

uint64_t rotl(uint64_t x, int k) { return (x << k) | (x >> (64 - k)); }

}  // namespace

uint64_t stream_seed(uint64_t seed, uint64_t stream) {
  uint64_t x = seed * 0x100000001B3ull + stream;
  splitmix(x);
  return splitmix(x);
}

// xoshiro256**, so that a seed gives the same run with any standard library
Random::Random(uint64_t seed) {
  uint64_t x = seed;
  for (auto &word : state_) word = splitmix(x);
}

uint64_t Random::next() {
  uint64_t result = rotl(state_[1] * 5, 7) * 9;
  uint64_t t = state_[1] << 17;
  state_[2] ^= state_[0];
  state_[3] ^= state_[1];
  state_[1] ^= state_[2];
  state_[0] ^= state_[3];
  state_[2] ^= t;
  state_[3] = rotl(state_[3], 45);
  return result;
}

double Random::uniform() { return (next() >> 11) * 0x1.0p-53; }

// polar Box-Muller
double Random::gaussian() {
  if (spare_valid_) {
    spare_valid_ = false;
    return spare_;
  }
  double u, v, s;
  do {
    u = 2 * uniform() - 1;
    v = 2 * uniform() - 1;
    s = u * u + v * v;
  } while (s >= 1 || s == 0);
  double scale = std::sqrt(-2 * std::log(s) / s);
  spare_ = v * scale;
  spare_valid_ = true;
  return u * scale;
}

// A Lorentzian A / (1 + (f/p)^2) a pole with A = c / p sums to
// c pi / (2 f ln r) for poles spaced by r, so c = 2 level ln r / pi.
FlickerSource::FlickerSource(double level, double sample_rate, double f_low, double f_high, uint64_t seed)
    : random_(seed) {
  const double ratio = std::sqrt(10.0);
  const double period = 1 / sample_rate;
  double c = 2 * level * std::log(ratio) / M_PI;
  for (double pole = f_low; pole <= f_high * 1.0001; pole *= ratio) {
    double a = std::exp(-2 * M_PI * pole * period);
    double dc_level = c / pole;
    pole_.push_back(a);
    gain_.push_back(std::sqrt(dc_level * (1 - a) * (1 - a) / (2 * period)));
    state_.push_back(0);
  }

  // start each pole from its stationary spread
  for (size_t i = 0; i < pole_.size(); i++)
    state_[i] = random_.gaussian() * gain_[i] / std::sqrt(1 - pole_[i] * pole_[i]);
}

double FlickerSource::next() {
  double sum = 0;
  for (size_t i = 0; i < pole_.size(); i++) {
    state_[i] = pole_[i] * state_[i] + gain_[i] * random_.gaussian();
    sum += state_[i];
  }
  return sum;
}

}  // namespace sesdtc
