// acquisition_gear: factors and their limit at 127, step-down on reversals, re-arming, idle, slew take-back
#include <cstdint>

#include "Vacquisition_gear.h"
#include "check.h"
#include "verilated.h"

namespace {

struct Bench {
  VerilatedContext context;
  Vacquisition_gear top{&context};

  explicit Bench(int setting, int reversals = 16) {
    top.clk = 1;
    top.rst_n = 0;
    top.arm = 0;
    top.active = 1;
    top.track = 1;
    top.update = 0;
    top.early = 0;
    top.setting = setting;
    top.reversals = reversals;
    top.prop_in = 41;
    top.rho_in = 8;
    top.eval();
    top.rst_n = 1;
    top.eval();
  }

  // one falling edge with the inputs as set
  void edge() {
    top.clk = 0;
    top.eval();
    top.clk = 1;
    top.eval();
  }

  void decide(bool early, bool update = true) {
    top.update = update;
    top.early = early;
    edge();
    top.update = 0;
  }

  void arm() {
    top.arm = 1;
    edge();
    top.arm = 0;
  }

  // rho that a decision steps the integral by, then its edge
  int step(bool early) {
    top.update = 1;
    top.early = early;
    top.eval();
    int rho = static_cast<int>(top.rho);
    edge();
    top.update = 0;
    return rho;
  }

  // prop and rho out for a prop code in
  void gains(int prop_in, int &prop, int &rho) {
    top.prop_in = prop_in;
    top.eval();
    prop = top.prop;
    rho = static_cast<int>(top.rho);
  }
};

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }

  // factor m on prop and m^2 on rho, dropping to the largest m whose prop fits:
  // 4, 3 (prop clipped at 127 up to 3 x 45), 2.5 (prop times 5/2 rounded down,
  // rho times 25/4) or 2
  {
    Bench b(3);
    struct Case {
      int prop_in, prop, rho;
    } cases[] = {{20, 80, 128}, {31, 124, 128}, {32, 96, 72},  {42, 126, 72}, {43, 127, 72}, {45, 127, 72},
                 {46, 115, 50}, {51, 127, 50},  {52, 104, 32}, {63, 126, 32}, {64, 64, 8},   {127, 127, 8}};
    bool ok = b.top.engaged;
    char detail[256] = "";
    for (const auto &c : cases) {
      int prop, rho;
      b.gains(c.prop_in, prop, rho);
      if (prop != c.prop || rho != c.rho) {
        ok = false;
        std::snprintf(detail, sizeof detail, ", prop %d gave %d and rho %d (expected %d and %d)", c.prop_in, prop, rho,
                      c.prop, c.rho);
      }
    }
    check::report(ok, "factor", "engaged %d after reset, prop 20 to 127 with rho 8 at setting 3%s", b.top.engaged,
                  detail);
  }
  {
    Bench b(1);
    int prop, rho;
    b.gains(20, prop, rho);
    check::report(prop == 40 && rho == 32, "setting", "setting 1 gives prop %d and rho %d from 20 and 8", prop, rho);
    // setting 1 asks for 2, never 2.5
    int prop43, rho43;
    b.gains(43, prop43, rho43);
    check::report(prop43 == 86 && rho43 == 32, "setting 1 at 43", "setting 1 gives prop %d and rho %d from 43 and 8",
                  prop43, rho43);
  }
  {
    // setting 2 asks for 3, clipped at 127 up to 45, and takes 2.5 above; rho 9 times 25/4 rounds down to 56
    Bench b(2);
    b.top.rho_in = 9;
    int prop45, rho45, prop46, rho46;
    b.gains(45, prop45, rho45);
    b.gains(46, prop46, rho46);
    check::report(prop45 == 127 && rho45 == 81 && prop46 == 115 && rho46 == 56, "setting 2",
                  "setting 2 gives prop %d and rho %d from 45, prop %d and rho %d from 46, rho 9", prop45, rho45,
                  prop46, rho46);
  }

  // Decisions of one sign leave the gear in, so does a strobe-free edge. The
  // first decision after arming is no reversal, the 16th reversal steps down.
  {
    Bench b(3);
    for (int i = 0; i < 200; i++) b.decide(true);
    for (int i = 0; i < 50; i++) b.decide(i % 2, false);
    bool held = b.top.engaged && b.top.prop == 123;
    int reversals = 0;
    bool early = true;
    while (b.top.engaged && reversals < 40) {
      early = !early;
      b.decide(early);
      reversals++;
      b.decide(early);
    }
    check::report(held && reversals == 16 && b.top.prop == 41 && b.top.rho == 8, "step down",
                  "engaged %d after 200 early decisions and 50 edges without update; stepped down after %d reversals to "
                  "prop %d, rho %d",
                  held, reversals, b.top.prop, static_cast<int>(b.top.rho));

    // it stays down on further decisions, and arming puts it back with a fresh count
    for (int i = 0; i < 40; i++) b.decide(i % 2);
    bool stayed = !b.top.engaged;
    b.arm();
    bool armed = b.top.engaged && b.top.prop == 123;
    int count = 0;
    for (int i = 0; i < 40 && b.top.engaged; i++) {
      b.decide(i % 2);
      count = i;
    }
    check::report(stayed && armed && count == 16, "re-arm",
                  "down %d after 40 more decisions, engaged %d after arming, down again on decision %d of an alternating "
                  "run (expected 16, the first is no reversal)",
                  stayed, armed, count);
  }
  {
    Bench b(3, 4);
    int count = 0;
    for (int i = 0; i < 40 && b.top.engaged; i++) {
      b.decide(i % 2);
      count = i;
    }
    check::report(count == 4, "reversal setting", "4 reversals set, down on decision %d of an alternating run", count);
  }

  // In TRACK the first run of 8 equal decisions after arming is a slew: rho
  // steps eight times as fast from the 9th on, and the reversal takes back all
  // that the factor added in the run. A later long run keeps m squared rho.
  // Prop 41 gives m = 3, rho 72 and 576 in a slew.
  {
    Bench b(3);
    int run[20];
    for (int &rho : run) rho = b.step(true);
    int reversal = b.step(false);
    int after = b.step(false);
    bool ramp = true;
    for (int i = 0; i < 20; i++) ramp &= run[i] == (i < 8 ? 72 : 576);
    int added = 8 * (72 - 8) + 12 * (576 - 8);
    check::report(ramp && reversal == 72 + added && after == 72, "slew take-back",
                  "rho %d on decision 1, %d on 8, %d on 9 and %d on 20 of a run; %d on the reversal (expected %d), %d "
                  "after it",
                  run[0], run[7], run[8], run[19], reversal, 72 + added, after);

    bool plain = true;
    for (int i = 0; i < 20; i++) plain &= b.step(false) == 72;
    int second = b.step(true);
    b.arm();
    for (int i = 0; i < 20; i++) b.step(true);
    int rearmed = b.step(false);
    check::report(plain && second == 72 && rearmed == 72 + added, "one slew",
                  "rho 72 through a second run of 21 and on its reversal (%d); after arming again the reversal of a "
                  "run of 20 gives %d",
                  second, rearmed);
  }
  {
    Bench b(3);
    bool plain = true;
    for (int i = 0; i < 7; i++) plain &= b.step(true) == 72;
    int reversal = b.step(false);
    b.top.track = 0;
    for (int i = 0; i < 20; i++) plain &= b.step(true) == 72;
    int phase_reversal = b.step(false);
    check::report(plain && reversal == 72 && phase_reversal == 72, "dither and PHASE_ACQ",
                  "rho 72 throughout a run of 7 and on its reversal (%d), and in a run of 20 outside TRACK and on its "
                  "reversal (%d)",
                  reversal, phase_reversal);
  }

  // no factor while the bang-bang path is idle, as in reset
  {
    Bench b(3);
    b.top.active = 0;
    int prop, rho;
    b.gains(20, prop, rho);
    b.top.active = 1;
    int active_prop, active_rho;
    b.gains(20, active_prop, active_rho);
    check::report(prop == 20 && rho == 8 && active_prop == 80 && active_rho == 128 && b.top.engaged, "idle",
                  "engaged %d: prop %d and rho %d while idle, %d and %d while active", b.top.engaged, prop, rho,
                  active_prop, active_rho);
  }

  // setting 0 is the tracking gain at once
  {
    Bench b(0);
    int prop, rho;
    b.gains(20, prop, rho);
    b.decide(true);
    check::report(prop == 20 && rho == 8 && !b.top.engaged, "off", "setting 0: prop %d, rho %d, engaged %d", prop, rho,
                  b.top.engaged);
  }
  return check::finish("acquisition_gear_test");
}
