// sequencer: preset and cold starts, FCW write, fine clamp, loss of lock, HOLD
#include <cstdio>

#include "Vsequencer.h"
#include "check.h"
#include "verilated.h"

namespace {

enum State { kReset = 0, kBand, kGain, kFreq, kPhase, kTrack, kHold };

struct Bench {
  VerilatedContext context;
  Vsequencer top{&context};
  bool align = false, band_start = false, preset_load = false, clamp_search = false, watchdog_search = false;

  explicit Bench(bool preset) {
    top.clk = 1;
    top.rst_n = 0;
    top.hold = 0;
    top.preset = preset;
    top.fcw_changed = 0;
    top.band_done = 0;
    top.gain_done = 0;
    top.valid = 1;
    top.early = 0;
    top.e_int = 0;
    top.fine_at_clamp = 0;
    top.locked = 0;
    top.lost = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
  }

  // one falling edge; the pulses are those that acted on it
  void edge() {
    top.eval();
    band_start = top.band_start;
    preset_load = top.preset_load;
    clamp_search = top.clamp_search;
    watchdog_search = top.watchdog_search;
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
    align = top.align;
  }

  // edges until the state changes, at most limit
  int until_change(int limit) {
    int from = top.state;
    for (int count = 1; count <= limit; count++) {
      edge();
      if (top.state != from) return count;
    }
    return -1;
  }
};

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }

  // preset start: RESET for one edge, then TRACK with the presets loaded
  {
    Bench b(true);
    bool reset = b.top.state == kReset;
    b.edge();
    check::report(reset && b.top.state == kTrack && b.preset_load && !b.band_start, "preset start",
                  "RESET then state %d, preset_load %d, band_start %d", b.top.state, b.preset_load, b.band_start);
  }

  // cold start through every state
  Bench b(false);
  b.edge();
  bool band = b.top.state == kBand && b.band_start && !b.preset_load;
  b.top.band_done = 1;
  b.edge();
  b.top.band_done = 0;
  bool gain = b.top.state == kGain;
  b.top.gain_done = 1;
  b.edge();
  b.top.gain_done = 0;
  bool freq = b.top.state == kFreq && b.align;
  check::report(band && gain && freq, "cold start", "RESET to BAND %d, to GAIN %d, to FREQ_ACQ with align %d", band,
                gain, freq);

  // FREQ_ACQ ends after 64 edges of e_I zero, counted after the align edge
  b.top.e_int = 1;
  b.edge();
  b.top.e_int = 0;
  int edges = b.until_change(200);
  check::report(b.top.state == kPhase && edges == 64, "frequency acquired",
                "PHASE_ACQ after %d edges of e_I zero (expected 64)", edges);

  // phase search: R_R moves by 256/1024 down to 1/1024, with the decision's sign
  int shifts[9];
  bool searching = true;
  for (int i = 0; i < 9; i++) {
    b.top.early = i % 3 == 0;
    b.top.eval();
    searching &= b.top.searching;
    shifts[i] = static_cast<int16_t>(b.top.shift << 6) >> 6;
    b.edge();
  }
  b.top.early = 0;
  b.top.eval();
  bool search_ok = searching && b.align && !b.top.searching && b.top.shift == 0;
  for (int i = 0; i < 9; i++) search_ok &= shifts[i] == (i % 3 == 0 ? 1 : -1) * (256 >> i);
  check::report(search_ok, "phase search", "shifts %d %d %d %d %d %d %d %d %d, then align %d", shifts[0], shifts[1],
                shifts[2], shifts[3], shifts[4], shifts[5], shifts[6], shifts[7], shifts[8], b.align);

  b.top.locked = 1;
  b.edge();
  check::report(b.top.state == kTrack, "locked", "PHASE_ACQ to state %d on lock", b.top.state);

  // loss of lock re-aligns and acquires frequency again
  b.top.locked = 0;
  b.top.lost = 1;
  b.edge();
  b.top.lost = 0;
  check::report(b.top.state == kFreq && b.align, "loss of lock", "state %d, align %d", b.top.state, b.align);

  // Frequency acquisition started afresh through BAND and GAIN, with the
  // clamp window and the watchdog at zero
  auto restart = [&] {
    b.top.fcw_changed = 1;
    b.edge();
    b.top.fcw_changed = 0;
    b.top.band_done = 1;
    b.edge();
    b.top.band_done = 0;
    b.top.gain_done = 1;
    b.edge();
    b.top.gain_done = 0;
    return b.top.state == kFreq;
  };

  // edges of a pattern until a band search starts, -1 if none
  int watchdog_searches = 0;
  auto search_after = [&](int limit, auto clamp, auto error) {
    for (int count = 1; count <= limit; count++) {
      b.top.fine_at_clamp = clamp(count);
      b.top.e_int = error(count);
      b.edge();
      watchdog_searches += b.watchdog_search;
      if (b.band_start) return count;
    }
    return -1;
  };
  auto never = [](int) { return 0; };

  // the fine code held at a clamp starts a band search on its 64th edge
  bool fresh = restart();
  edges = search_after(300, [](int) { return 1; }, never);
  check::report(fresh && edges == 64 && b.clamp_search && b.top.state == kBand, "fine clamp",
                "BAND after %d edges at the clamp (expected 64), clamp_search %d", edges, b.clamp_search);

  // At the clamp on every other edge, 64 of the first 128 edges. The first
  // order reaches 64 on edge 127, the second on the window's last edge.
  int alternate[2];
  bool alternate_fresh = true;
  for (int order = 0; order < 2; order++) {
    alternate_fresh &= restart();
    alternate[order] = search_after(300, [order](int n) { return (n + order) % 2; }, never);
  }
  check::report(alternate_fresh && alternate[0] == 127 && alternate[1] == 128 && b.clamp_search, "clamp window",
                "at the clamp on odd edges BAND after %d (expected 127), on even edges after %d (expected 128)",
                alternate[0], alternate[1]);

  // 63 edges at the clamp in every window, at its start or at its end: no search
  int short_searches[2];
  bool short_fresh = true;
  for (int order = 0; order < 2; order++) {
    short_fresh &= restart();
    short_searches[order] = search_after(512, [order](int n) {
      int position = (n - 1) % 128;
      return order == 0 ? position < 63 : position >= 65;
    }, never);
  }
  b.top.fine_at_clamp = 0;
  check::report(short_fresh && short_searches[0] < 0 && short_searches[1] < 0, "clamp below half",
                "63 edges at the clamp in each of four windows, first or last: band search on edge %d and %d "
                "(expected none)", short_searches[0], short_searches[1]);

  // Frequency acquisition that never settles returns to BAND on its 4096th
  // edge. One that hands over on edge 4095 is left alone, and PHASE_ACQ
  // without lock is not timed.
  bool watchdog_fresh = restart();
  int watchdog_before = watchdog_searches;
  edges = search_after(5000, never, [](int) { return 1; });
  bool watchdog_fired = b.watchdog_search && watchdog_searches == watchdog_before + 1 && b.top.state == kBand;
  check::report(watchdog_fresh && edges == 4096 && watchdog_fired && !b.clamp_search, "watchdog",
                "BAND after %d edges of e_I 1 (expected 4096), watchdog_search %d, clamp_search %d", edges,
                b.watchdog_search, b.clamp_search);

  bool late_fresh = restart();
  watchdog_before = watchdog_searches;
  int handover = -1;
  for (int count = 1; count <= 4200; count++) {
    b.top.e_int = count <= 4031 ? 1 : 0;
    b.edge();
    if (handover < 0 && b.top.state == kPhase) handover = count;
  }
  b.top.e_int = 0;
  int phase_edges = b.until_change(6000);
  check::report(late_fresh && handover == 4095 && watchdog_searches == watchdog_before && phase_edges < 0 &&
                    b.top.state == kPhase,
                "watchdog spares a hand-over",
                "PHASE_ACQ on edge %d (expected 4095), %d watchdog searches, then 6000 edges in state %d without "
                "lock", handover, watchdog_searches - watchdog_before, b.top.state);

  // an FCW write restarts the band search from any running state
  b.top.fcw_changed = 1;
  b.edge();
  b.top.fcw_changed = 0;
  check::report(b.top.state == kBand && b.band_start, "FCW write", "PHASE_ACQ to state %d, band_start %d",
                b.top.state, b.band_start);

  // loss of reference in TRACK: HOLD, then FREQ_ACQ with align when it clears
  b.top.band_done = 1;
  b.edge();
  b.top.band_done = 0;
  b.top.gain_done = 1;
  b.edge();
  b.top.gain_done = 0;
  b.until_change(200);
  b.top.locked = 1;
  b.edge();
  bool tracking = b.top.state == kTrack;
  b.top.hold = 1;
  b.edge();
  bool held = b.top.state == kHold;
  for (int i = 0; i < 10; i++) b.edge();
  held = held && b.top.state == kHold && !b.align;
  b.top.hold = 0;
  b.top.locked = 0;
  b.edge();
  bool resumed = b.top.state == kFreq && b.align;
  check::report(tracking && held && resumed, "hold in TRACK", "TRACK %d, HOLD while held %d, FREQ_ACQ with align %d",
                tracking, held, resumed);

  // loss of reference during the band search restarts it
  b.top.fcw_changed = 1;
  b.edge();
  b.top.fcw_changed = 0;
  b.top.hold = 1;
  b.edge();
  bool band_held = b.top.state == kHold;
  b.top.hold = 0;
  b.edge();
  check::report(band_held && b.top.state == kBand && b.band_start, "hold in BAND",
                "HOLD %d, then state %d with band_start %d", band_held, b.top.state, b.band_start);

  // an FCW write during HOLD is kept for the exit
  b.top.band_done = 1;
  b.edge();
  b.top.band_done = 0;
  b.top.gain_done = 1;
  b.edge();
  b.top.gain_done = 0;
  b.top.hold = 1;
  b.edge();
  b.top.fcw_changed = 1;
  b.edge();
  b.top.fcw_changed = 0;
  b.top.hold = 0;
  b.edge();
  check::report(b.top.state == kBand && b.band_start, "FCW write in HOLD", "HOLD exit to state %d, band_start %d",
                b.top.state, b.band_start);
  return check::finish("sequencer_test");
}
