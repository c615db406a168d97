// loop_filter: proportional bit, integral steps, acquisition gain, clamps
#include <cstdint>
#include <cstdio>

#include "Vloop_filter.h"
#include "check.h"
#include "verilated.h"

namespace {

struct Bench {
  VerilatedContext context;
  Vloop_filter top{&context};

  Bench() {
    top.clk = 1;
    top.rst_n = 0;
    top.update = 1;
    top.early = 0;
    top.e_int = 0;
    top.alpha = 13;
    top.rho = 8;
    top.acq_gain = 0;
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
};

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  Bench bench;
  auto &top = bench.top;
  check::report(top.acc == 2048u << 8 && top.fine == 2048 && top.pb == 0, "reset",
                "acc %u/256, fine %u, pb %d", top.acc, top.fine, top.pb);

  // proportional cells
  const struct {
    int alpha;
    uint32_t cells;
  } thermometer[] = {{0, 0}, {1, 1}, {13, 0x1FFF}, {24, 0xFFFFFF}, {31, 0xFFFFFF}};
  for (const auto &t : thermometer) {
    top.alpha = t.alpha;
    top.eval();
    check::report(top.prop_en == t.cells, "prop_en", "alpha %d gives 0x%06x (expected 0x%06x)", t.alpha,
                  top.prop_en, t.cells);
  }

  // early lowers f: pb 0 and acc - rho; late raises it
  uint32_t before = top.acc;
  bench.step(true, 0);
  bool early_ok = top.pb == 0 && top.acc == before - 8;
  bench.step(false, 0);
  bench.step(false, 0);
  bool late_ok = top.pb == 1 && top.acc == before + 8;
  check::report(early_ok && late_ok, "bang-bang", "early: pb 0, acc - 8/256; late: pb 1, acc + 8/256 (%s)",
                early_ok && late_ok ? "as expected" : "wrong");

  // acquisition gain: 3 fine LSB per DCO cycle, e_I = +2 and -5
  top.acq_gain = 3;
  before = top.acc;
  bench.step(false, 2);
  uint32_t up = top.acc - before;
  before = top.acc;
  bench.step(true, -5);
  int32_t down = static_cast<int32_t>(top.acc) - static_cast<int32_t>(before);
  check::report(up == 8 + 6 * 256 && down == -8 - 15 * 256, "acquisition gain",
                "e_I +2 moved acc %u/256 (expected %d), e_I -5 moved %d/256 (expected %d)", up,
                8 + 6 * 256, down, -8 - 15 * 256);

  // hold without update
  before = top.acc;
  int pb = top.pb;
  top.update = 0;
  bench.step(!pb, 7);
  check::report(top.acc == before && top.pb == pb, "hold", "acc and pb unchanged with update low");
  top.update = 1;

  // clamps at 0 and 4095 + 255/256
  top.acq_gain = 255;
  bench.step(true, -32);
  bench.step(true, -32);
  bool low = top.acc == 0 && top.fine == 0 && top.at_clamp;
  bench.step(false, 0);
  bool off_low = top.acc == 8 && !top.at_clamp;
  for (int i = 0; i < 3; i++) bench.step(false, 31);
  bool high = top.acc == 0xFFFFF && top.fine == 4095 && top.at_clamp;
  bench.step(true, 0);
  bool off_high = top.acc == 0xFFFFF - 8 && !top.at_clamp;
  check::report(low && off_low && high && off_high, "clamps",
                "low %d, leaves low %d, high %d, leaves high %d", low, off_low, high, off_high);
  return check::finish("loop_filter_test");
}
