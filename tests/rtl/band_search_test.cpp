// band_search against a band table: nearer band, K_fine and prop
#include <cmath>
#include <cstdint>
#include <cstdio>

#include "Vband_search.h"
#include "check.h"
#include "plant.h"
#include "verilated.h"

namespace {

constexpr int kKick = 22687;  // 78 kHz at K FCW 4438, 2^-14

struct Result {
  int band, prop, lock_fine, cycles, band_cycles;
  long kfine;
  bool error;
  int reaimed_prop;       // prop after a re-aim, -1 without one
  bool reaim_disturbed;   // the re-aim loaded a fine code or signalled gain_done
};

// kick the search aims at, Hz
double kick_aim(int k_fcw) { return kKick * std::ldexp(1.0, -14) * plant::kRefHz / k_fcw; }

// one run of the search from start, the DCO settling at once, and a re-aim
// at another K FCW after it when reaim_k_fcw is positive
Result search(const plant::Dco &dco, int fcw, int k_fcw = 5050, int reaim_k_fcw = 0) {
  VerilatedContext context;
  Vband_search top{&context};
  top.clk = 1;
  top.rst_n = 0;
  top.enable = 1;
  top.start = 0;
  top.preset_load = 0;
  top.fcw = fcw;
  top.kick = kKick;
  top.k_fcw = k_fcw;
  top.reaim = 0;
  top.cnt = 0;
  top.eval();
  top.rst_n = 1;
  top.eval();

  double phase = 0.3;
  int fine = plant::kFineCentre;
  Result result{};
  for (int cycle = 0; cycle < 4000; cycle++) {
    top.start = cycle == 0;
    top.cnt = static_cast<int>(std::floor(phase)) & 63;
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
    if (top.fine_load) fine = top.fine_code;
    if (top.band_done) result.band_cycles = cycle + 1;
    phase += dco.frequency(top.band, fine, 0, 0) / plant::kRefHz;
    if (top.gain_done) {
      result = {top.band, top.prop, top.lock_fine, cycle + 1, result.band_cycles, static_cast<long>(top.kfine),
                static_cast<bool>(top.gain_error)};
      result.error |= fine != top.lock_fine;
      result.reaimed_prop = -1;
      if (reaim_k_fcw <= 0) return result;
      top.enable = 0;
      top.k_fcw = reaim_k_fcw;
      for (int step = 0; step < 30; step++) {
        top.reaim = step == 2;
        top.clk = 0;
        top.eval();
        top.clk = 1;
        top.eval();
        result.reaim_disturbed |= top.fine_load || top.gain_done;
      }
      result.reaimed_prop = top.prop;
      return result;
    }
  }
  result.cycles = -1;
  return result;
}

struct Errors {
  bool band_ok = true, done = true;
  double gain = 0, kick = 0;
};

Errors measure(const plant::Dco &dco, int fcw, int k_fcw, Result *out) {
  Errors errors;
  double target = fcw / 1024.0 * plant::kRefHz;
  Result r = search(dco, fcw, k_fcw);
  *out = r;
  if (r.cycles < 0 || r.error) {
    errors.done = false;
    return errors;
  }
  // a 64-cycle count resolves 1/64 of f_R, so near the midpoint either band will do
  int nearest = dco.nearest_band(target);
  double extra = std::abs(dco.centre[r.band] - target) - std::abs(dco.centre[nearest] - target);
  errors.band_ok = std::abs(r.band - nearest) <= 1 && extra <= 2 * plant::kRefHz / 64;
  int frac = fcw & 1023;
  int span = (frac >= 102 && frac < 140) || (frac > 884 && frac <= 922) ? 1536
             : (frac >= 140 && frac < 256) || (frac > 768 && frac <= 884) ? 512 : 1024;
  double secant = (dco.fine_offset(r.lock_fine + span) - dco.fine_offset(r.lock_fine - span)) / (2 * span);
  errors.gain = r.kfine * plant::kRefHz / std::ldexp(1.0, 27) / secant - 1;
  double lock_code = plant::kFineCentre;
  for (int i = 0; i < 60; i++)
    lock_code -= (dco.centre[r.band] + dco.fine_offset(lock_code) - target) / dco.slope(lock_code);
  errors.kick = r.prop / 16.0 * dco.slope(lock_code) / kick_aim(k_fcw) - 1;
  return errors;
}

// every 1/64 of FCW from 20 to 24
void sweep(const char *name, const plant::Dco &dco, int k_fcw) {
  int bands = 0, failures = 0, worst_fcw = 0;
  double worst_gain = 0, worst_kick = 0;
  for (int fcw = 20 * 1024; fcw <= 24 * 1024; fcw += 16) {
    Result r;
    Errors e = measure(dco, fcw, k_fcw, &r);
    bands += e.band_ok;
    failures += !e.done;
    if (std::abs(e.gain) > std::abs(worst_gain)) {
      worst_gain = e.gain;
      worst_fcw = fcw;
    }
    if (std::abs(e.kick) > std::abs(worst_kick)) worst_kick = e.kick;
  }
  check::report(bands == 257 && failures == 0 && std::abs(worst_gain) < 0.005 && std::abs(worst_kick) < 0.04, name,
                "FCW 20 to 24 in steps of 1/64: nearer band (within 2/64 f_R) %d of 257, failed %d, worst K_fine error %+.3f%% "
                "(FCW %.4f), worst alpha K_fine %+.2f%%", bands, failures, 100 * worst_gain, worst_fcw / 1024.0,
                100 * worst_kick);
}

void run(const char *name, const plant::Dco &dco, int fcw, int k_fcw = 5050) {
  double target = fcw / 1024.0 * plant::kRefHz;
  Result r = search(dco, fcw, k_fcw);
  if (r.cycles < 0) {
    check::report(false, name, "no result in 4000 cycles");
    return;
  }
  int expected = dco.nearest_band(target);
  check::report(r.band == expected, name, "band %d (%.4f GHz), nearer bracketing band %d (%.4f GHz), target %.4f GHz, "
                "chosen after %d cycles", r.band, dco.centre[r.band] / 1e9, expected, dco.centre[expected] / 1e9,
                target / 1e9, r.band_cycles);

  // K_fine as the secant over the two measured points, f_R / 2^27 an LSB
  int frac = fcw & 1023;
  int span = (frac >= 102 && frac < 140) || (frac > 884 && frac <= 922) ? 1536
             : (frac >= 140 && frac < 256) || (frac > 768 && frac <= 884) ? 512 : 1024;
  double low = r.lock_fine - span, high = r.lock_fine + span;
  double secant = (dco.fine_offset(high) - dco.fine_offset(low)) / (2 * span);
  double measured = r.kfine * plant::kRefHz / std::ldexp(1.0, 27);
  double gain_error = measured / secant - 1;
  check::report(std::abs(gain_error) < 0.005, name, "K_fine %.1f Hz measured around code %d, secant %.1f Hz (%+.3f%%)",
                measured, r.lock_fine, secant, 100 * gain_error);

  // alpha K_fine at the lock code against 78 kHz x 4438 / (K FCW)
  double lock_code = plant::kFineCentre;
  for (int i = 0; i < 60; i++)
    lock_code -= (dco.centre[r.band] + dco.fine_offset(lock_code) - target) / dco.slope(lock_code);
  double kick = r.prop / 16.0 * dco.slope(lock_code);
  double wanted = kick_aim(k_fcw);
  check::report(std::abs(kick / wanted - 1) < 0.04 && !r.error, name,
                "prop %d gives %.1f kHz at lock code %.0f, target %.1f kHz (%+.2f%%), in %d cycles", r.prop,
                kick / 1e3, lock_code, wanted / 1e3, 100 * (kick / wanted - 1), r.cycles);
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }

  // typical table, 5.5 GHz near band 74, 0.87% a band
  plant::Dco typical = plant::Dco::corner(2.9e9, 0.0087, 43.5e3);
  for (int fcw : {20 * 1024, 22 * 1024, 22 * 1024 + 512, 24 * 1024}) {
    char name[64];
    std::snprintf(name, sizeof name, "typical FCW %.3f", fcw / 1024.0);
    run(name, typical, fcw);
  }

  // target a quarter of a band step above band 74 and three quarters above it,
  // so that the lower band and then the upper band is the nearer one
  for (double share : {0.25, 0.75}) {
    double f = typical.centre[74] + share * (typical.centre[75] - typical.centre[74]);
    int fcw = static_cast<int>(std::lround(f / plant::kRefHz * 1024));
    char name[64];
    std::snprintf(name, sizeof name, "bracket %.2f of a step", share);
    run(name, typical, fcw);
  }

  // slow and fast tables, with K_fine at both ends of its range
  plant::Dco slow = plant::Dco::corner(2.9e9 * 0.72, 0.0087 * 1.34, 33e3);
  plant::Dco fast = plant::Dco::corner(2.9e9 * 1.34, 0.0087, 52e3);
  for (int fcw : {20 * 1024, 24 * 1024}) {
    char name[64];
    std::snprintf(name, sizeof name, "slow FCW %d", fcw / 1024);
    run(name, slow, fcw, 3620);
    std::snprintf(name, sizeof name, "fast FCW %d", fcw / 1024);
    run(name, fast, fcw, 6870);
  }
  sweep("sweep typical", typical, 5050);
  sweep("sweep slow", slow, 3620);
  sweep("sweep fast", fast, 6870);

  // a re-aim at a K FCW of 3620 after a search at 5050 scales prop by 5050/3620 and leaves the fine code alone
  Result first = search(typical, 22 * 1024, 5050, 3620);
  double expected = first.prop * 5050.0 / 3620;
  check::report(first.cycles > 0 && std::abs(first.reaimed_prop - expected) <= 1 && !first.reaim_disturbed, "re-aim",
                "prop %d at K FCW 5050, %d after a re-aim at 3620 (expected %.1f within 1), fine load or gain_done %d",
                first.prop, first.reaimed_prop, expected, first.reaim_disturbed);
  return check::finish("band_search_test");
}
