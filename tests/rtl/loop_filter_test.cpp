// loop_filter: linear path, gear, bang-bang steps, load and clamps
#include <cstdint>
#include <cstdio>

#include "Vloop_filter.h"
#include "check.h"
#include "verilated.h"

namespace {

enum Mode { kIdle = 0, kFreq = 1, kPhase = 2, kTrack = 3 };

struct Bench {
  VerilatedContext context;
  Vloop_filter top{&context};

  Bench() {
    top.clk = 1;
    top.rst_n = 0;
    top.load = 0;
    top.load_fine = 0;
    top.mode = kTrack;
    top.update = 1;
    top.early = 0;
    top.e_int = 0;
    top.kp = 384;
    top.ki = 128;
    top.rho = 8;
    top.prop = 16;
    top.eval();
    top.rst_n = 1;
    top.eval();
  }

  void step(bool early, int error) {
    top.early = early;
    top.e_int = error & 63;
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
  }

  void load(int fine) {
    top.load = 1;
    top.load_fine = fine;
    step(false, 0);
    top.load = 0;
  }
};

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  Bench bench;
  auto &top = bench.top;
  check::report(top.acc == 8192u << 8 && top.fine == 8192 && top.pb == 0, "reset",
                "acc %u/256, fine %u, pb %d", top.acc, top.fine, top.pb);

  // tracking: early lowers f (pb 0, acc - rho), late raises it
  uint32_t before = top.acc;
  bench.step(true, 0);
  bool early_ok = top.pb == 0 && top.acc == before - 8;
  bench.step(false, 0);
  bench.step(false, 0);
  bool late_ok = top.pb == 1 && top.acc == before + 8 && top.fine == 8192;
  check::report(early_ok && late_ok, "bang-bang", "early: pb 0, acc - 8/256; late: pb 1, acc + 8/256 (%s)",
                early_ok && late_ok ? "as expected" : "wrong");

  // a prop code 16 up moves the one-sided kick's mean up by a fine LSB, which the integral takes
  // back with the decision; 8 down gives back half of it
  before = top.acc;
  top.prop = 32;
  bench.step(false, 0);
  int up = static_cast<int>(top.acc - before);
  before = top.acc;
  top.prop = 24;
  bench.step(true, 0);
  int down = static_cast<int>(top.acc - before);
  top.prop = 16;
  bench.step(false, 0);
  check::report(up == 8 - 256 && down == -8 + 128, "prop change",
                "prop 16 to 32 late moved acc by %d/256 (expected -248), 32 to 24 early by %d/256 (expected 120)",
                up, down);

  // tracking ignores e_I
  before = top.acc;
  bench.step(false, 5);
  check::report(top.acc == before + 8, "track", "e_I +5 in TRACK moved acc by %d/256 (expected 8)",
                static_cast<int>(top.acc - before));

  // frequency acquisition: kp 384 LSB and ki 16 LSB a cycle, pb held
  bench.load(4000);
  top.mode = kFreq;
  int pb = top.pb;
  bench.step(!pb, 2);
  bool freq_up = top.acc == (4000u << 8) + 2 * 16 * 256 && top.fine == 4000 + 32 + 768 && top.pb == pb;
  bench.step(pb, -3);
  bool freq_down = top.acc == (4000u << 8) - 16 * 256 && top.fine == 4000 - 16 - 1152;
  check::report(freq_up && freq_down, "frequency acquisition",
                "e_I +2 gave acc %u/256 fine %u, e_I -3 gave acc %u/256 fine %u", (4000u << 8) + 8192,
                4000 + 800, top.acc, top.fine);

  // phase acquisition: a quarter of kp, a sixteenth of ki, plus rho
  bench.load(4000);
  top.mode = kPhase;
  bench.step(false, 1);
  bool gear_up = top.acc == (4000u << 8) + 256 + 8 && top.fine == 4001 + 96 && top.pb == 1;
  bench.step(true, -1);
  bool gear_down = top.acc == (4000u << 8) && top.fine == 4000 - 96 && top.pb == 0;
  check::report(gear_up && gear_down, "phase acquisition", "e_I +1 then -1: acc %u/256, fine %u", top.acc,
                top.fine);

  // idle and update low hold everything
  before = top.acc;
  pb = top.pb;
  top.mode = kIdle;
  bench.step(!pb, 7);
  bool idle = top.acc == before && top.pb == pb;
  top.mode = kTrack;
  top.update = 0;
  bench.step(!pb, 7);
  bool held = top.acc == before && top.pb == pb;
  top.update = 1;
  check::report(idle && held, "hold", "acc and pb unchanged when idle (%d) and with update low (%d)", idle, held);

  // clamps at 0 and 16383 + 255/256; at_clamp follows the fine code
  top.mode = kFreq;
  top.kp = 1023;
  top.ki = 255;
  for (int i = 0; i < 8; i++) bench.step(true, -32);
  bool low = top.acc == 0 && top.fine == 0 && top.at_clamp;
  top.mode = kTrack;
  bench.step(false, 0);
  bool off_low = top.acc == 8 && top.fine == 0 && top.at_clamp;
  top.mode = kFreq;
  for (int i = 0; i < 20; i++) bench.step(false, 31);
  bool high = top.acc == 0x3FFFFF && top.fine == 16383 && top.at_clamp;
  top.mode = kTrack;
  bench.step(true, 0);
  bool off_high = top.acc == 0x3FFFFF - 8 && top.fine == 16383 && top.at_clamp;
  bench.load(16382);
  bool released = !top.at_clamp;
  check::report(low && off_low && high && off_high && released, "clamps",
                "acc saturates low %d and high %d, steps off both (%d, %d) while fine stays at the clamp, "
                "fine 16382 is off it %d", low, high, off_low, off_high, released);

  // the proportional term alone can hold fine at a clamp
  bench.load(100);
  top.mode = kFreq;
  top.kp = 200;
  top.ki = 0;
  bench.step(false, -1);
  check::report(top.fine == 0 && top.acc == 100u << 8 && top.at_clamp, "proportional clamp",
                "fine %u with acc %u/256", top.fine, top.acc);
  return check::finish("loop_filter_test");
}
