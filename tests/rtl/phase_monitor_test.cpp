// phase_monitor: calibration fault from the DTC gain at a rail
#include <cstdio>

#include "Vphase_monitor.h"
#include "check.h"
#include "verilated.h"

namespace {

struct Bench {
  VerilatedContext context;
  Vphase_monitor top{&context};
  int rises = 0;   // edges on which the fault rose
  int falls = 0;

  Bench() {
    top.clk = 1;
    top.rst_n = 0;
    top.active = 1;
    top.track = 1;
    top.presume = 0;
    top.valid = 1;
    top.early = 0;
    top.e_int = 0;
    top.x = 0;
    top.k_at_rail = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
  }

  // one falling edge with balanced decisions; returns the fault after it
  int edge(bool rail, int count) {
    top.k_at_rail = rail;
    top.early = count % 2;
    bool before = top.calibration_fault;
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
    rises += !before && top.calibration_fault;
    falls += before && !top.calibration_fault;
    return top.calibration_fault;
  }

  // a whole window of 1024 decisions, rail on `count` of them (first or last),
  // and the edge on which the fault changed, 0 if it did not
  int window(int count, bool first) {
    int changed = 0;
    for (int i = 0; i < 1024; i++) {
      bool was = top.calibration_fault;
      bool rail = first ? i < count : i >= 1024 - count;
      if (edge(rail, i) != was && changed == 0) changed = i + 1;
    }
    return changed;
  }
};

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }

  // a preset start takes lock at once and K stays in range: no fault
  {
    Bench b;
    b.top.presume = 1;
    b.edge(false, 0);
    b.top.presume = 0;
    int faults = 0;
    for (int w = 0; w < 8; w++) {
      b.window(0, true);
      faults += b.top.calibration_fault;
    }
    check::report(b.top.locked && faults == 0 && b.rises == 0, "K in range",
                  "locked %d after a preset start, fault in %d of 8 windows", b.top.locked, faults);
  }

  // K at the rail throughout: the fault rises on the last edge of the first window
  {
    Bench b;
    int changed = b.window(1024, true);
    check::report(changed == 1024 && b.top.calibration_fault, "fault on the rail",
                  "fault on edge %d (expected 1024)", changed);

    // a window off the rail clears it on its last edge
    int cleared = b.window(0, true);
    check::report(cleared == 1024 && !b.top.calibration_fault && b.falls == 1, "fault clears",
                  "cleared on edge %d of a window off the rail (expected 1024)", cleared);
  }

  // 512 edges on the rail are enough and 511 are not, at either end of the window
  {
    int faults[2][2];
    for (int first = 0; first < 2; first++) {
      Bench b;
      b.window(511, first);
      faults[first][0] = b.top.calibration_fault;
      b.window(512, first);
      faults[first][1] = b.top.calibration_fault;
    }
    check::report(!faults[0][0] && faults[0][1] && !faults[1][0] && faults[1][1], "half a window",
                  "511 edges on the rail at the end %d and at the start %d, 512 edges %d and %d (expected 0 0 1 1)",
                  faults[0][0], faults[1][0], faults[0][1], faults[1][1]);
  }

  // Outside PHASE_ACQ and TRACK the window is not counted. 1000 edges on the
  // rail, then 24 outside and 600 off it, give no fault.
  {
    Bench b;
    int i = 0;
    for (; i < 1000; i++) b.edge(true, i);
    b.top.active = 0;
    for (; i < 1024; i++) b.edge(true, i);
    b.top.active = 1;
    for (; i < 1624; i++) b.edge(false, i);
    check::report(b.rises == 0, "window restarts", "fault rose %d times (expected 0)", b.rises);
  }
  return check::finish("phase_monitor_test");
}
