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
  bool align = false, band_start = false, preset_load = false, clamp_search = false;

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

  // the fine code at a clamp for 64 edges restarts the band search
  b.top.fine_at_clamp = 1;
  edges = b.until_change(200);
  bool clamp = b.top.state == kBand && edges == 64 && b.band_start && b.clamp_search;
  b.top.fine_at_clamp = 0;
  check::report(clamp, "fine clamp", "BAND after %d edges at the clamp (expected 64), band_start %d", edges,
                b.band_start);

  // 63 edges at the clamp, one off, 63 again: no search
  b.top.band_done = 1;
  b.edge();
  b.top.band_done = 0;
  b.top.gain_done = 1;
  b.edge();
  b.top.gain_done = 0;
  int searches = 0;
  for (int run = 0; run < 2; run++) {
    for (int i = 0; i < 63; i++) {
      b.top.fine_at_clamp = 1;
      b.edge();
      searches += b.band_start;
    }
    b.top.fine_at_clamp = 0;
    b.edge();
    searches += b.band_start;
  }
  check::report(searches == 0 && b.top.state != kBand, "clamp count",
                "two runs of 63 edges at the clamp: %d band searches, state %d", searches, b.top.state);

  // an FCW write restarts the band search from any running state
  b.top.fcw_changed = 1;
  b.edge();
  b.top.fcw_changed = 0;
  check::report(b.top.state == kBand && b.band_start, "FCW write", "FREQ_ACQ to state %d, band_start %d",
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
