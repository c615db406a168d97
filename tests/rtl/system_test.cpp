// sesdtc_logic around a DCO with a band table: cold start, FCW writes, loss of
// reference, DCO enable, fine clamp and the registers
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <vector>

#include "Vsesdtc_logic___024root.h"
#include "check.h"
#include "logic_bench.h"

namespace {

enum State { kReset = 0, kBand, kGain, kFreq, kPhase, kTrack, kHold };
enum Address {
  kCtrl = 0x00,
  kFcw = 0x04,
  kAcq = 0x20,
  kStatus = 0x28,
  kFlags = 0x2C,
  kKfine = 0x30,
  kKUsed = 0x34,
  kCodes = 0x3C
};

struct System {
  plant::Dco dco;
  double shift = 1;  // scales every frequency, a drift of the whole table
  LogicBench bench;
  std::vector<int> states;        // state on every reference cycle
  std::vector<double> errors;     // timing error, 0 when ckr did not run
  std::vector<int> out_en, locked, lor;
  std::vector<int> prop, tracking_prop, gear;  // prop out, prop before the gear, gear engaged

  explicit System(const plant::Dco &table)
      : dco(table),
        bench([this](const Vsesdtc_logic &top) { return shift * dco.frequency(top.band, top.fine, top.prop, top.pb); },
              1 / 5.5e9 / 301.0) {}

  int state() { return bench.top.rootp->sesdtc_logic__DOT__state; }

  void run(int cycles) {
    for (int i = 0; i < cycles; i++) {
      bench.step();
      states.push_back(state());
      errors.push_back(bench.last_valid ? bench.last_error : 0);
      out_en.push_back(bench.top.out_en);
      locked.push_back(bench.top.locked);
      lor.push_back(bench.top.lor);
      prop.push_back(bench.top.prop);
      tracking_prop.push_back(bench.top.rootp->sesdtc_logic__DOT__search_prop);
      gear.push_back(bench.top.rootp->sesdtc_logic__DOT__gear_engaged);
    }
  }

  // cycles from `from` until the state is `state`, or -1 within limit
  int until(int target, int limit) {
    for (int i = 0; i < limit; i++) {
      if (state() == target) return i;
      run(1);
    }
    return -1;
  }

  double worst_error(int cycles) const {
    double worst = 0;
    for (size_t i = errors.size() - cycles; i < errors.size(); i++) worst = std::max(worst, std::abs(errors[i]));
    return worst;
  }

  // the fine code inside 10% to 90% of its range
  bool fine_centred() const { return bench.top.fine >= 1638 && bench.top.fine <= 14745; }

  double target(int fcw) const { return fcw / 1024.0 * plant::kRefHz; }
};

plant::Dco typical() { return plant::Dco::corner(2.9e9, 0.0087, 43.5e3); }

// cold start to TRACK, then locked for 500 cycles
int cold_start(System &s, int limit) {
  s.bench.reset();
  int cycles = s.until(kTrack, limit);
  if (cycles >= 0) s.run(500);
  return cycles;
}

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }

  // cold start at FCW 22.0 from the register reset values
  {
    System s(typical());
    int cycles = cold_start(s, 12000);
    int band = s.bench.top.band;
    int nearest = s.dco.nearest_band(s.target(22 * 1024));
    bool outputs = s.bench.top.locked && s.bench.top.out_en && !s.bench.top.lor;
    int lor_cycles = 0;
    for (int flag : s.lor) lor_cycles += flag;
    check::report(cycles > 0 && band == nearest && outputs && lor_cycles == 0 && s.fine_centred() &&
                      s.worst_error(300) < 2e-12,
                  "cold start", "TRACK after %d cycles, band %d (nearer %d), fine %d, locked %d, out_en %d, lor on %d "
                  "cycles, largest |error| over the last 300 cycles %.2f ps", cycles, band, nearest,
                  s.bench.top.fine, s.bench.top.locked, s.bench.top.out_en, lor_cycles, s.worst_error(300) * 1e12);

    // the output opens only once the loop is in TRACK and locked
    int first_out = -1, first_track = -1;
    for (size_t i = 0; i < s.states.size(); i++) {
      if (first_out < 0 && s.out_en[i]) first_out = static_cast<int>(i);
      if (first_track < 0 && s.states[i] == kTrack) first_track = static_cast<int>(i);
    }
    check::report(first_out > first_track && first_track > 0, "output enable",
                  "out_en first high on cycle %d, TRACK from cycle %d", first_out, first_track);

    // The gear multiplies prop in PHASE_ACQ by the largest factor up to 3 (the
    // reset setting) that fits 7 bits, and steps down before the output opens.
    int geared = -1, expected = -1, stepped_down = -1;
    for (size_t i = 0; i < s.states.size(); i++) {
      if (geared < 0 && s.states[i] == kPhase && s.gear[i] && s.prop[i] != s.tracking_prop[i]) {
        geared = s.prop[i];
        int tracking = s.tracking_prop[i];
        expected = tracking * 3 <= 127 ? tracking * 3 : tracking * 2 <= 127 ? tracking * 2 : tracking;
      }
      if (geared >= 0 && stepped_down < 0 && !s.gear[i]) stepped_down = static_cast<int>(i);
    }
    bool tracking_gain = !s.gear.back() && s.prop.back() == s.tracking_prop.back();
    check::report(geared == expected && geared > 0 && stepped_down > 0 && stepped_down < first_out && tracking_gain,
                  "acquisition gear", "prop %d in PHASE_ACQ (expected %d), down on cycle %d before the output on "
                  "cycle %d, prop %d of %d and gear %d at the end", geared, expected, stepped_down, first_out,
                  s.prop.back(), s.tracking_prop.back(), s.gear.back());

    // status through APB
    uint32_t status = s.bench.read(kStatus);
    uint32_t kfine = s.bench.read(kKfine);
    uint32_t codes = s.bench.read(kCodes);
    uint32_t k_used = s.bench.read(kKUsed);
    double kfine_hz = kfine * plant::kRefHz / std::ldexp(1.0, 27);
    double k_true = 1 / s.target(22 * 1024) / s.bench.dtc_lsb;
    check::report((status & 7) == kTrack && (status >> 4 & 3) == 1 && (codes & 0x7F) == static_cast<uint32_t>(band) &&
                      std::abs(kfine_hz / 43.5e3 - 1) < 0.15 && std::abs(k_used / 1024.0 / k_true - 1) < 0.01,
                  "status", "STATUS 0x%02x, KFINE %.1f Hz, CODES band %u prop %u fine %u, K in use %.2f (true %.2f)",
                  status, kfine_hz, codes & 0x7F, codes >> 8 & 0x7F, codes >> 16, k_used / 1024.0, k_true);
  }

  // cold starts with the slow and fast tables at both ends of the range; the
  // fast table reaches 11.7 GHz in its top band
  struct Corner {
    const char *name;
    plant::Dco dco;
  } corners[] = {{"slow", plant::Dco::corner(2.9e9 * 0.72, 0.0087 * 1.34, 33e3)},
                 {"fast", plant::Dco::corner(2.9e9 * 1.34, 0.0087, 52e3)}};
  for (const auto &corner : corners) {
    for (int fcw : {20 * 1024, 24 * 1024}) {
      System s(corner.dco);
      s.bench.reset();
      s.bench.write(kFcw, fcw);
      int cycles = s.until(kTrack, 12000);
      s.run(500);
      int lor_cycles = 0;
      for (int flag : s.lor) lor_cycles += flag;
      int band = s.bench.top.band;
      int nearest = s.dco.nearest_band(s.target(fcw));
      char name[48];
      std::snprintf(name, sizeof name, "%s cold start FCW %d", corner.name, fcw / 1024);
      check::report(cycles > 0 && band == nearest && lor_cycles == 0 && s.fine_centred() && s.bench.top.locked &&
                        s.worst_error(300) < 2e-12,
                    name, "TRACK after %d cycles, band %d (nearer %d, %.3f GHz), fine %d, lor on %d cycles, largest "
                    "|error| over the last 300 cycles %.2f ps", cycles, band, nearest, s.dco.centre[band] / 1e9,
                    s.bench.top.fine, lor_cycles, s.worst_error(300) * 1e12);
    }
  }

  // FCW writes while locked: back to BAND and relock with the fine code centred
  for (auto [from, to] : {std::pair{22 * 1024, 22 * 1024 + 512}, std::pair{20 * 1024, 24 * 1024},
                          std::pair{24 * 1024, 20 * 1024}}) {
    System s(typical());
    s.bench.reset();
    s.bench.write(kFcw, from);
    int first = s.until(kTrack, 12000);
    s.run(200);
    s.bench.write(kFcw, to);
    int to_band = s.until(kBand, 10);
    int relock = s.until(kTrack, 12000);
    s.run(500);
    int band = s.bench.top.band;
    int nearest = s.dco.nearest_band(s.target(to));
    char name[48];
    std::snprintf(name, sizeof name, "FCW %.3f to %.3f", from / 1024.0, to / 1024.0);
    check::report(first > 0 && to_band >= 0 && relock > 0 && band == nearest && s.fine_centred() &&
                      s.bench.top.locked && s.worst_error(300) < 2e-12,
                  name, "BAND %d cycles after the write, TRACK again after %d, band %d (nearer %d), fine %d, "
                  "largest |error| over the last 300 cycles %.2f ps", to_band, relock, band, nearest,
                  s.bench.top.fine, s.worst_error(300) * 1e12);
  }

  // FREF stopped for 1 us while locked
  {
    System s(typical());
    cold_start(s, 12000);
    s.bench.write(kFlags, 0x1F);
    uint32_t flags_before = s.bench.read(kFlags);
    s.bench.fref_running = false;
    s.run(250);
    int lor_now = s.bench.top.lor, out_en_now = s.bench.top.out_en, locked_now = s.bench.top.locked;
    bool flagged = lor_now && !out_en_now && !locked_now;
    uint32_t status = s.bench.read(kStatus);
    bool status_ok = (status >> 4 & 3) == 2;
    s.bench.fref_running = true;
    s.run(1);
    bool held = s.state() == kHold;
    int to_freq = s.until(kFreq, 20);
    size_t resumed = s.states.size();
    int relock = s.until(kTrack, 12000);
    s.run(500);
    int first_out = -1;
    for (size_t i = resumed; i < s.states.size(); i++)
      if (first_out < 0 && s.out_en[i]) first_out = static_cast<int>(i - resumed);
    uint32_t flags = s.bench.read(kFlags);
    s.bench.write(kFlags, 1);
    uint32_t cleared = s.bench.read(kFlags);
    check::report(flagged && status_ok, "loss of reference", "during the outage: lor %d, out_en %d, locked %d, "
                  "STATUS 0x%02x", lor_now, out_en_now, locked_now, status);
    check::report(held && to_freq >= 0 && relock > 0 && first_out > relock && s.bench.top.locked &&
                      s.worst_error(300) < 2e-12,
                  "return of reference", "HOLD on the first edge %d, FREQ_ACQ after %d edges, TRACK after %d, "
                  "out_en from cycle %d, largest |error| over the last 300 cycles %.2f ps", held, to_freq, relock,
                  first_out, s.worst_error(300) * 1e12);
    check::report((flags_before & 1) == 0 && (flags & 1) && (cleared & 1) == 0, "sticky lor",
                  "FLAGS 0x%02x before, 0x%02x after, 0x%02x after writing 1", flags_before, flags, cleared);
  }

  // DCO enable written 0 then 1 restarts the loop from RESET
  {
    System s(typical());
    cold_start(s, 12000);
    s.bench.write(kCtrl, 6);
    s.run(50);
    bool stopped = !s.bench.top.dco_en && s.state() == kReset && !s.bench.top.out_en;
    s.bench.write(kCtrl, 7);
    int restart = s.until(kBand, 10);
    int relock = s.until(kTrack, 12000);
    s.run(300);
    check::report(stopped && restart >= 0 && relock > 0 && s.bench.top.locked && s.worst_error(300) < 2e-12,
                  "DCO enable", "stopped in reset %d, BAND %d cycles after dco_en 1, TRACK after %d more", stopped,
                  restart, relock);
  }

  // a 7% step of the whole table pushes the fine code to a clamp
  {
    System s(typical());
    cold_start(s, 12000);
    s.bench.write(kFlags, 0x1F);
    s.shift = 1.07;
    int to_band = s.until(kBand, 2000);
    int relock = s.until(kTrack, 12000);
    s.run(300);
    uint32_t flags = s.bench.read(kFlags);
    check::report(to_band > 64 && relock > 0 && (flags & 0x8) && s.fine_centred() && s.bench.top.locked,
                  "fine clamp", "BAND %d cycles after the drift, TRACK after %d more, FLAGS 0x%02x, fine %d", to_band,
                  relock, flags, s.bench.top.fine);
  }
  // Frequency acquisition with its gains written to 0 cannot follow a 0.2%
  // step of the table, so the watchdog sends it back to BAND after 4096
  // cycles, with no fine clamp, and sets its sticky flag until written 1.
  {
    System s(typical());
    cold_start(s, 12000);
    s.bench.write(kAcq, 0x10200000);
    s.bench.write(kFlags, 0x7F);
    size_t from = s.states.size();
    s.shift = 1.002;
    int freq = s.until(kFreq, 2000);
    size_t entered = s.states.size() - 1;
    int band = s.until(kBand, 6000);
    int acquired = static_cast<int>(s.states.size() - 1 - entered);
    bool stayed = true;
    for (size_t i = entered; i + 1 < s.states.size(); i++) stayed &= s.states[i] == kFreq;
    uint32_t flags = s.bench.read(kFlags);
    s.bench.write(kFlags, 0x20);
    uint32_t cleared = s.bench.read(kFlags);
    check::report(freq >= 0 && band >= 0 && stayed && acquired == 4096 && (flags & 0x20) && !(flags & 0x08) &&
                      !(cleared & 0x20) && from > 0,
                  "watchdog", "FREQ_ACQ %d cycles after the step, BAND %d cycles after that (expected 4096, in "
                  "FREQ_ACQ throughout %d), FLAGS 0x%02x, 0x%02x after writing 0x20", freq, acquired, stayed, flags,
                  cleared);
  }

  // A DTC too short for the period holds K at its top. Lock and the output
  // are withheld within two LMS windows, and both return once K is back in
  // range for a window.
  {
    System s(typical());
    cold_start(s, 12000);
    bool open = s.bench.top.locked && s.bench.top.out_en;
    double lsb = s.bench.dtc_lsb;
    s.bench.write(kFlags, 0x7F);
    size_t from = s.states.size();
    s.bench.dtc_lsb = 1 / 5.5e9 / 700;
    s.bench.top.rootp->sesdtc_logic__DOT__lms__DOT__k = (uint64_t(1) << 35) - 1;
    s.run(3000);
    int gated = -1, reopened = 0;
    for (size_t i = from; i < s.out_en.size(); i++) {
      if (gated < 0 && !s.out_en[i]) gated = static_cast<int>(i - from);
      if (gated >= 0 && (s.out_en[i] || s.locked[i])) reopened++;
    }
    uint32_t status = s.bench.read(kStatus);
    uint32_t flags = s.bench.read(kFlags);
    check::report(open && gated > 0 && gated <= 2048 + 8 && reopened == 0 && (status & 0x100) &&
                      !(status & 0x10) && (flags & 0x40) && (flags & 0x04) && (status & 7) == kTrack,
                  "calibration fault", "out_en %d before; K at its top, out_en and locked low %d cycles later "
                  "(limit 2056) and high again on %d cycles, STATUS 0x%03x, FLAGS 0x%02x", open, gated, reopened,
                  status, flags);

    s.bench.dtc_lsb = lsb;
    s.bench.top.rootp->sesdtc_logic__DOT__lms__DOT__k = static_cast<uint64_t>(std::lround(1 / s.target(22 * 1024) /
                                                                                          lsb * 1024)) << 16;
    from = s.states.size();
    s.run(3000);
    int back = -1;
    for (size_t i = from; i < s.out_en.size(); i++)
      if (back < 0 && s.out_en[i] && s.locked[i]) back = static_cast<int>(i - from);
    status = s.bench.read(kStatus);
    check::report(back > 0 && back <= 2048 + 8 && s.bench.top.out_en && s.bench.top.locked && !(status & 0x100),
                  "calibration fault clears", "K back in range, lock and out_en again %d cycles later (limit "
                  "2056), STATUS 0x%03x", back, status);
  }
  return check::finish("system_test");
}
