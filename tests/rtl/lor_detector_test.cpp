// lor_detector: latency at 5 and 8 cycles, no flag at 1.5 GHz, gate and sticky flag
#include <algorithm>
#include <cstdio>

#include "Vlor_detector.h"
#include "check.h"
#include "verilated.h"

namespace {

constexpr double kRefPeriod = 4000;  // ps

struct Bench {
  VerilatedContext context;
  Vlor_detector top{&context};
  double now = 0, next_fref = 0, next_ckv8;
  double ckv8_period;
  bool fref_running = true;
  double last_fref = -1;
  int edges_since_fref = 0;
  bool lor_seen = false, lor_rose = false, out_en_fell_with_lor = false;
  int lor_edges = -1;

  Bench(double ckv8_ps, double phase_ps) : next_ckv8(phase_ps), ckv8_period(ckv8_ps) {
    top.fref = 0;
    top.ckv8 = 0;
    top.rst_n = 0;
    top.fref_rst_n = 0;
    top.frequency_locked = 0;
    top.track_locked = 0;
    top.enable_request = 1;
    top.sticky_clear = 0;
    top.eval();
    top.rst_n = 1;
    top.fref_rst_n = 1;
    top.eval();
  }

  // run until time end, rising and falling edges of both clocks
  void run(double end) {
    while (true) {
      double t = std::min(fref_running ? next_fref : 1e300, next_ckv8);
      if (t > end) break;
      now = t;
      if (fref_running && t == next_fref) {
        top.fref = !top.fref;
        top.eval();
        if (top.fref) {
          last_fref = t;
          edges_since_fref = 0;
        }
        next_fref += kRefPeriod / 2;
      } else {
        int out_en_before = top.out_en, lor_before = top.lor;
        top.ckv8 = !top.ckv8;
        top.eval();
        if (top.ckv8) {
          edges_since_fref++;
          if (top.lor && !lor_before) {
            lor_rose = true;
            lor_edges = edges_since_fref;
            out_en_fell_with_lor = out_en_before && !top.out_en;
          }
          lor_seen |= top.lor;
        }
        next_ckv8 += ckv8_period / 2;
      }
    }
    now = end;
  }

  void stop_fref() {
    fref_running = false;
    lor_rose = false;
    lor_edges = -1;
  }
  void start_fref() {
    fref_running = true;
    next_fref = now + 1;
  }
};

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }

  // flag latency from the last FREF edge, DCO at 5 GHz (ckv8 1.6 ns)
  for (int locked : {1, 0}) {
    int worst = 0, best = 100;
    double worst_ns = 0;
    bool gated = true, sticky = true;
    for (int phase = 0; phase < 16; phase++) {
      Bench b(1600, 100 + phase * 100);
      b.top.frequency_locked = locked;
      b.top.track_locked = 1;
      b.run(200000);
      bool clean = !b.lor_seen && b.top.out_en;
      b.stop_fref();
      b.run(b.now + 100000);
      worst = std::max(worst, clean ? b.lor_edges : 99);
      best = std::min(best, b.lor_edges);
      gated &= b.out_en_fell_with_lor;
      sticky &= b.top.sticky;
      worst_ns = std::max(worst_ns, (b.last_fref >= 0 ? b.lor_edges * 1.6 : 99));
    }
    int expected = locked ? 8 : 11;
    char name[48];
    std::snprintf(name, sizeof name, "latency %s frequency lock", locked ? "after" : "before");
    check::report(worst == expected && best == expected && gated && sticky, name,
                  "lor on ckv8 edge %d to %d after the last FREF edge (expected %d: 2 sync, %d timer, 1 flag), "
                  "out_en cleared on the same edge %d, sticky %d", best, worst, expected, locked ? 5 : 8, gated,
                  sticky);
    if (locked)
      check::report(worst_ns + 1.6 < 16.0, "latency at 5 GHz",
                    "at most %.1f ns plus one ckv8 period of phase, within 4 reference cycles (16 ns)", worst_ns);
  }

  // Top band at the fast corner: 12 GHz, ckv8 at 1.5 GHz, six cycles a toggle.
  // Seven cycles a toggle (1.75 GHz) stand for a late synchroniser decision,
  // which the 5-cycle limit flags and the 8-cycle limit must not.
  struct Case {
    double period;
    int locked;
    bool flag;
  } cases[] = {{666.667, 0, false}, {571.429, 0, false}, {571.429, 1, true}};
  for (const auto &c : cases) {
    int flagged = 0;
    for (int phase = 0; phase < 16; phase++) {
      Bench b(c.period, 37 + phase * c.period / 16);
      b.top.frequency_locked = c.locked;
      b.run(2e6);
      flagged += b.lor_seen;
    }
    char name[64];
    std::snprintf(name, sizeof name, "ckv8 %.2f GHz, %d-cycle limit", 1000 / c.period, c.locked ? 5 : 8);
    check::report(c.flag ? flagged == 16 : flagged == 0, name, "500 reference cycles: flagged in %d of 16 phases "
                  "(expected %s)", flagged, c.flag ? "all" : "none");
  }

  // locked at 5.0 and 6.0 GHz: never flagged
  for (double period : {1600.0, 1333.33}) {
    int flagged = 0;
    for (int phase = 0; phase < 16; phase++) {
      Bench b(period, 13 + phase * period / 16);
      b.top.frequency_locked = 1;
      b.run(2e6);
      flagged += b.lor_seen;
    }
    char name[48];
    std::snprintf(name, sizeof name, "no flag at %.1f GHz", 8000 / period);
    check::report(flagged == 0, name, "after frequency lock: flagged in %d of 16 phases", flagged);
  }

  // gate held closed after the reference returns until a fresh lock
  Bench b(1600, 300);
  b.top.frequency_locked = 1;
  b.top.track_locked = 1;
  b.run(100000);
  bool open = b.top.out_en;
  b.stop_fref();
  b.run(b.now + 1e6);
  bool closed = !b.top.out_en && b.top.lor;
  b.start_fref();
  b.run(b.now + 100000);
  bool cleared = !b.top.lor;
  bool still_closed = !b.top.out_en;
  bool sticky = b.top.sticky;
  b.top.track_locked = 0;
  b.run(b.now + 50000);
  b.top.track_locked = 1;
  b.run(b.now + 50000);
  bool reopened = b.top.out_en;
  check::report(open && closed && cleared && still_closed && reopened, "gate",
                "open %d, closed during the outage %d, flag clears on return %d, gate stays closed with the stale "
                "lock %d, reopens on a new lock %d", open, closed, cleared, still_closed, reopened);

  b.top.sticky_clear = 1;
  b.run(b.now + 20000);
  bool clear = !b.top.sticky;
  b.top.sticky_clear = 0;
  b.run(b.now + 20000);
  check::report(sticky && clear && !b.top.sticky, "sticky", "set after the outage %d, cleared on request %d",
                sticky, clear);

  // no flag before the first toggle after reset, as when ckv8 starts first
  {
    Bench late(1600, 300);
    late.top.frequency_locked = 1;
    late.fref_running = false;
    late.run(100000);
    bool quiet = !late.lor_seen;
    late.start_fref();
    late.run(late.now + 40000);
    late.stop_fref();
    late.run(late.now + 40000);
    check::report(quiet && late.lor_edges == 8, "armed", "no flag for 100 ns before FREF starts %d, flag on ckv8 edge "
                  "%d after it stops", quiet, late.lor_edges);
  }

  // out_en follows the CTRL request
  b.top.enable_request = 0;
  b.run(b.now + 20000);
  bool off = !b.top.out_en;
  b.top.enable_request = 1;
  b.run(b.now + 20000);
  check::report(off && b.top.out_en, "enable request", "out_en off with the request low %d, back on %d", off,
                b.top.out_en);
  return check::finish("lor_detector_test");
}
