// phase_tracker: integer error against a counter model, DTC code sequence
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>

#include "Vphase_tracker.h"
#include "check.h"
#include "verilated.h"

namespace {

// integer reference for the code: round half up of K_r (1 - frac), clamped
int code_integer(uint32_t k_round, uint32_t frac) {
  uint64_t product = static_cast<uint64_t>(k_round) * (1024 - frac) + (1u << 19);
  int code = static_cast<int>(product >> 20);
  return code > 511 ? 511 : code;
}

int code_real(uint32_t k_round, uint32_t frac) {
  double code = std::floor(k_round / 1024.0 * (1.0 - frac / 1024.0) + 0.5);
  return code > 511 ? 511 : static_cast<int>(code);
}

int wrap6(int value) {
  value &= 63;
  return value >= 32 ? value - 64 : value;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  VerilatedContext context;
  Vphase_tracker top{&context};

  const uint32_t fcw_first = 22 * 1024 + 128;  // 22 + 1/8
  const uint32_t fcw_second = 21 * 1024 + 77;  // visits every frac
  uint32_t k_round = P_K0;
  uint32_t r_r = P_R_R0 & 0xFFFF;
  int counter_offset = 17;

  // reset values
  top.clk = 1;
  top.rst_n = 0;
  top.align = 0;
  top.fcw = fcw_first;
  top.cnt = 0;
  top.k_round = k_round;
  top.eval();
  int reset_code = code_integer(k_round, r_r & 1023);
  check::report(top.code == reset_code && top.r_r == r_r, "reset",
                "code %d (expected %d), R_R %u (expected %u)", top.code, reset_code, top.r_r, r_r);
  top.rst_n = 1;
  top.eval();

  // Glitches of the counter sample: cycle and edges missed (-) or extra (+).
  // The first edge samples FREF_D at the reset code, which can put it nearer
  // another DCO edge than the one the loop then follows, and no offset may be
  // taken there. A read off by 32 or more cannot be told from one off the
  // other way, so the largest here are 31 and -31, each on its own.
  struct Glitch {
    int cycle, edges;
  };
  const Glitch glitches[] = {{0, +1}, {40, -1}, {41, +1}, {50, -31}, {52, +31}, {54, -20}};
  const int align_cycle = 700;
  const int cycles = 1000;

  int error_misses = 0, code_misses = 0, model_misses = 0, x_misses = 0, valid_misses = 0;
  int wrap_checks = 0, wraps = 0, nonzero = 0;
  for (int cycle = 0; cycle < cycles; cycle++) {
    if (cycle == 500) top.fcw = fcw_second;
    if (cycle == 600) k_round = 400 * 1024 + 511;
    if (cycle == align_cycle) counter_offset += 5;
    top.k_round = k_round;
    top.align = cycle == align_cycle;

    int edges = 0;
    for (const Glitch &glitch : glitches)
      if (glitch.cycle == cycle) edges = glitch.edges;
    top.cnt = ((r_r >> 10) + counter_offset + edges) & 63;
    top.eval();

    // the edge being sampled
    bool valid_expected = cycle > 1 && cycle != align_cycle;
    int error_expected = valid_expected ? wrap6(-edges) : 0;
    int error = static_cast<int8_t>(top.e_int << 2) >> 2;
    if (top.valid != valid_expected) valid_misses++;
    if (error != error_expected) {
      error_misses++;
      if (error_misses <= 5) std::printf("cycle %d: e_I %d, expected %d\n", cycle, error, error_expected);
    }
    if (edges != 0) {
      check::report(error == error_expected, "integer error",
                    "counter %+d edges at cycle %d gives e_I %+d (expected %+d)", edges, cycle,
                    error, error_expected);
      nonzero++;
    }
    int x = static_cast<int16_t>(top.x << 5) >> 5;
    if (x != 512 - static_cast<int>(r_r & 1023)) x_misses++;

    // falling edge and the next code
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
    r_r = (r_r + top.fcw) & 0xFFFF;
    if (r_r < ((r_r - top.fcw) & 0xFFFF)) wraps++;
    int expected = code_integer(k_round, r_r & 1023);
    if (expected != code_real(k_round, r_r & 1023)) model_misses++;
    if (top.code != expected || top.r_r != r_r) {
      code_misses++;
      if (code_misses <= 5)
        std::printf("cycle %d: code %d, expected %d, R_R %u, expected %u\n", cycle, top.code, expected,
                    top.r_r, r_r);
    }
    if ((r_r & 1023) == 0) {
      wrap_checks++;
      if (top.code != static_cast<int>((k_round + 512) >> 10)) code_misses++;
    }
  }

  check::report(error_misses == 0 && nonzero == 6, "e_I zero",
                "%d cycles (R_R wrapped mod 64 %d times): %d wrong e_I", cycles, wraps, error_misses);
  check::report(valid_misses == 0, "valid", "low exactly on the two edges after reset and on the align edge, %d misses",
                valid_misses);
  check::report(model_misses == 0, "code models", "integer and real rounding differ on %d cycles",
                model_misses);
  check::report(code_misses == 0 && wrap_checks > 50, "code sequence",
                "%d cycles, %d of them at frac = 0 (code = K_r): %d wrong", cycles, wrap_checks,
                code_misses);
  check::report(x_misses == 0, "LMS x", "x = 1/2 - frac wrong on %d cycles", x_misses);

  // A frequency error ramps the true error t by one cycle an edge to 100
  // cycles and back, either way. e_I must be t held to -32..31, where the
  // 6-bit difference alone wraps every 64 cycles.
  for (int sign : {+1, -1}) {
    top.rst_n = 0;
    top.eval();
    top.rst_n = 1;
    top.align = 0;
    top.fcw = fcw_first;
    top.eval();
    r_r = P_R_R0 & 0xFFFF;
    int misses = 0, wrapped_misses = 0, low = 0, high = 0, edge = 0;
    for (int cycle = 0; cycle < 240; cycle++) {
      int t = cycle < 20 ? 0 : cycle < 120 ? cycle - 20 : cycle < 220 ? 220 - cycle : 0;
      t *= sign;
      top.cnt = ((r_r >> 10) + counter_offset - t) & 63;
      top.eval();
      if (top.valid) {
        int error = static_cast<int8_t>(top.e_int << 2) >> 2;
        int expected = std::max(-32, std::min(31, t));
        misses += error != expected;
        wrapped_misses += error != wrap6(t);
        low = std::min(low, error);
        high = std::max(high, error);
        if (misses == 1 && error != expected && edge++ == 0)
          std::printf("cycle %d: e_I %d, expected %d\n", cycle, error, expected);
      }
      top.clk = 0;
      top.eval();
      top.clk = 1;
      top.eval();
      r_r = (r_r + top.fcw) & 0xFFFF;
    }
    char name[32];
    std::snprintf(name, sizeof name, "saturation %s", sign > 0 ? "high" : "low");
    check::report(misses == 0 && wrapped_misses > 0 && low == (sign > 0 ? 0 : -32) && high == (sign > 0 ? 31 : 0),
                  name, "error ramped to %+d cycles and back: e_I from %d to %d, %d edges off the held error, %d "
                  "edges where it differs from the 6-bit wrap", 100 * sign, low, high, misses, wrapped_misses);
  }
  return check::finish("phase_tracker_test");
}
