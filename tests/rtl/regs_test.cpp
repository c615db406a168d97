// regs: reset values, write and read back, sticky clear, settings toggle, snapshots
#include <cstdint>
#include <cstdio>

#include "Vregs.h"
#include "check.h"
#include "verilated.h"

namespace {

struct Bench {
  VerilatedContext context;
  Vregs top{&context};
  bool error = false;
  int waits = 0;

  Bench() {
    top.pclk = 0;
    top.rst_n = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.levels = 0;
    top.sticky = 0;
    top.snapshot_toggle = 0;
    top.eval();
    top.rst_n = 1;
    top.eval();
    for (int i = 0; i < 3; i++) cycle();
  }

  void cycle() {
    top.pclk = 1;
    top.eval();
    top.pclk = 0;
    top.eval();
  }

  // one APB transfer, with wait states bounded at 100 cycles
  uint32_t transfer(bool write, int address, uint32_t data) {
    top.psel = 1;
    top.penable = 0;
    top.pwrite = write;
    top.paddr = address;
    top.pwdata = data;
    top.eval();
    cycle();
    top.penable = 1;
    top.eval();
    waits = 0;
    while (!top.pready && waits < 100) {
      cycle();
      waits++;
    }
    uint32_t read = top.prdata;
    error = top.pslverr;
    cycle();
    top.psel = 0;
    top.penable = 0;
    top.eval();
    return read;
  }
  uint32_t read(int address) { return transfer(false, address, 0); }
  void write(int address, uint32_t data) { transfer(true, address, data); }
};

}  // namespace

int main(int argc, char **argv) {
  if (argc > 1) {
    std::fprintf(stderr, "%s takes no arguments\n", argv[0]);
    return 2;
  }
  Bench b;

  // reset values and masks of the settings
  struct Register {
    int address;
    uint32_t reset, mask;
    const char *name;
  } registers[] = {{0x00, 7, 0x3F, "CTRL"},        {0x04, 22528, 0x7FFF, "FCW"},
                   {0x08, 64, 0x7F, "BAND"},       {0x0C, 8192, 0x3FFF, "FINE"},
                   {0x10, 52, 0x7F, "PROP"},       {0x14, 307200, 0x7FFFF, "DTC_K"},
                   {0x18, 14, 0x1F, "MU"},         {0x1C, 8, 0xFFF, "RHO"},
                   {0x20, 0x102801A0, 0x1F3FF3FF, "ACQ"}, {0x24, 22687, 0xFFFF, "KICK"}};
  for (const auto &r : registers) {
    uint32_t value = b.read(r.address);
    bool reset_ok = value == r.reset && !b.error;
    b.write(r.address, 0xFFFFFFFF);
    uint32_t ones = b.read(r.address);
    b.write(r.address, 0x5A5A5A5A);
    uint32_t pattern = b.read(r.address);
    b.write(r.address, r.reset);
    check::report(reset_ok && ones == r.mask && pattern == (0x5A5A5A5A & r.mask), r.name,
                  "reset 0x%x (expected 0x%x), all ones read 0x%x, pattern read 0x%x", value, r.reset, ones, pattern);
  }

  // every write to a loop setting flips the toggle, CTRL does not
  int toggle = b.top.settings_toggle;
  b.write(0x04, 23000);
  bool fcw_flip = b.top.settings_toggle != toggle;
  b.write(0x00, 7);
  bool ctrl_same = b.top.settings_toggle != toggle;
  check::report(fcw_flip && ctrl_same && b.top.fcw == 23000, "settings toggle",
                "flips on an FCW write %d, not on a CTRL write %d", fcw_flip, ctrl_same);

  // unmapped and misaligned addresses give pslverr, reads of them 0
  uint32_t unmapped = b.read(0x44);
  bool unmapped_error = b.error;
  b.read(0x05);
  bool misaligned_error = b.error;
  b.read(0x00);
  check::report(unmapped == 0 && unmapped_error && misaligned_error && !b.error, "address errors",
                "0x44 error %d, 0x05 error %d, 0x00 error %d", unmapped_error, misaligned_error, b.error);

  // status levels through two flops
  b.top.levels = 0b10101;
  b.cycle();
  b.cycle();
  uint32_t status = b.read(0x28);
  check::report(((status >> 4) & 0x1F) == 0b10101 && b.waits == 31 && !b.error, "status",
                "STATUS 0x%02x without a snapshot after %d wait states, error %d", status, b.waits, b.error);

  // sticky flags: writing 1 flips that flag's clear toggle
  b.top.sticky = 0b1010011;
  b.cycle();
  b.cycle();
  uint32_t flags = b.read(0x2C);
  b.write(0x2C, 0b0100010);
  bool first = b.top.sticky_clear == 0b0100010;
  b.write(0x2C, 0b1010010);
  bool second = b.top.sticky_clear == 0b1110000;
  b.top.sticky = 0b0100001;
  b.cycle();
  b.cycle();
  uint32_t after = b.read(0x2C);
  check::report(flags == 0b1010011 && first && second && after == 0b0100001, "sticky clear",
                "FLAGS 0x%02x, toggles after writing 0x22 %d and then 0x52 %d, FLAGS then 0x%02x", flags, first,
                second, after);

  // snapshot registers wait for a fresh snapshot and time out without one
  uint64_t k_used = 301234;
  b.top.snapshot[0] = 5 | 70u << 3 | 12345u << 10 | 48u << 24 | static_cast<uint32_t>(k_used << 31);
  b.top.snapshot[1] = static_cast<uint32_t>(k_used >> 1) | 23300u << 18;
  b.top.snapshot[2] = static_cast<uint32_t>(23300u >> 14) | static_cast<uint32_t>(-1000 & 0x1FFFFF) << 11;
  b.top.snapshot[3] = 300u << 1 | 250u << 11 | 1u << 21;
  uint32_t stale = b.read(0x34);
  int timeout_waits = b.waits;
  bool timed_out = b.error && timeout_waits >= 31;
  b.top.snapshot_toggle = 1;
  b.top.eval();
  uint32_t k = b.read(0x34);
  bool k_ok = k == k_used && !b.error && b.waits > 0;
  b.top.snapshot_toggle = 0;
  b.top.eval();
  uint32_t codes = b.read(0x3C);
  b.top.snapshot_toggle = 1;
  uint32_t kfine = b.read(0x30);
  b.top.snapshot_toggle = 0;
  uint32_t residual = b.read(0x38);
  b.top.snapshot_toggle = 0;
  uint32_t bandwidth = b.read(0x40);
  b.top.snapshot_toggle = 1;
  uint32_t state = b.read(0x28) & 7;
  int status_waits = b.waits;
  check::report(stale == 0 && timed_out && k_ok, "snapshot wait",
                "without a snapshot: error after %d wait states; with one: K %u", timeout_waits, k);
  check::report(codes == (70u | 48u << 8 | 12345u << 16) && kfine == 23300 &&
                    static_cast<int32_t>(residual) == -1000 && state == 5 && status_waits < 31,
                "snapshot fields", "CODES 0x%08x, KFINE %u, RESIDUAL %d, state %u after %d wait states", codes, kfine,
                static_cast<int32_t>(residual), state, status_waits);
  check::report(bandwidth == (1u << 31 | 250u << 16 | 300u), "bandwidth snapshot",
                "BANDWIDTH 0x%08x (expected 0x%08x)", bandwidth, 1u << 31 | 250u << 16 | 300u);
  return check::finish("regs_test");
}
