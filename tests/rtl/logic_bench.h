// sesdtc_logic around an ideal DCO, DTC, sampler and counter, one reference
// cycle at a time, with an APB host on pclk
#pragma once

#include <cmath>
#include <cstdint>
#include <functional>
#include <vector>

#include "Vsesdtc_logic.h"
#include "plant.h"
#include "verilated.h"

struct LogicBench {
  VerilatedContext context;
  Vsesdtc_logic top{&context};

  // frequency of the DCO from the logic's codes
  std::function<double(const Vsesdtc_logic &)> frequency;
  double dtc_lsb;             // s per DTC code
  bool fref_running = true;
  double phase = 1000.37;     // DCO cycles
  double time = 0;
  int64_t cycle = 0;          // reference cycles since the start
  int64_t ckv8_edges = 0;
  int64_t last_fref_ckv8 = 0;  // ckv8 rising edges at the last FREF edge
  double last_error = 0;       // s, positive when the DCO is late
  bool last_valid = false;

  LogicBench(std::function<double(const Vsesdtc_logic &)> f, double lsb) : frequency(std::move(f)), dtc_lsb(lsb) {
    top.rst_n = 1;
    top.fref = 0;
    top.ckr = 0;
    top.q = 0;
    top.cnt = 0;
    top.ckv8 = 0;
    top.pclk = 0;
    top.psel = 0;
    top.penable = 0;
    top.pwrite = 0;
    top.paddr = 0;
    top.pwdata = 0;
    top.eval();
  }

  // DCO phase to time t, with a ckv8 edge every 4 DCO cycles
  void advance(double t) {
    if (!top.dco_en || t <= time) {
      time = std::max(time, t);
      return;
    }
    double next = phase + frequency(top) * (t - time);
    for (int64_t k = static_cast<int64_t>(std::floor(phase / 4)) + 1; k <= std::floor(next / 4); k++) {
      top.ckv8 = !top.ckv8;
      top.eval();
      ckv8_edges += top.ckv8;
    }
    phase = next;
    time = t;
  }

  // One reference period from its rising FREF edge. ckr rises one DCO period
  // after FREF_D with cnt and q settled and falls 2 ns later.
  void step() {
    double start = cycle * plant::kRefPeriod;
    advance(start);
    last_valid = false;
    if (fref_running) {
      top.fref = 1;
      top.eval();
      last_fref_ckv8 = ckv8_edges;
    }
    if (fref_running && top.dco_en) {
      double fref_d = start + top.code * dtc_lsb;
      advance(fref_d);
      double edge = std::nearbyint(phase);
      double f = frequency(top);
      last_error = (edge - phase) / f;
      last_valid = true;
      top.cnt = static_cast<int>(static_cast<int64_t>(edge) + 40) & 63;
      top.q = phase > edge;
      advance(fref_d + 1 / f);
      top.ckr = 1;
      top.eval();
      advance(start + 2e-9);
      top.fref = 0;
      top.eval();
      advance(fref_d + 1 / f + 2e-9);
      top.ckr = 0;
      top.eval();
    } else if (fref_running) {
      advance(start + 2e-9);
      top.fref = 0;
      top.eval();
    }
    cycle++;
  }

  void run(int cycles) {
    for (int i = 0; i < cycles; i++) step();
  }

  void pclk_cycle() {
    top.pclk = 1;
    top.eval();
    top.pclk = 0;
    top.eval();
  }

  // Reset with the clocks running, released while ckr is high, as a bench
  // does; pclk then runs two cycles to release the register block's reset.
  void reset(int cycles = 4) {
    top.rst_n = 0;
    top.eval();
    run(cycles);
    top.rst_n = 1;
    top.eval();
    pclk_cycle();
    pclk_cycle();
  }

  // APB transfer on pclk, with a reference cycle beside every pclk cycle
  bool error = false;
  uint32_t transfer(bool write, int address, uint32_t data) {
    auto pclk = [&] {
      pclk_cycle();
      step();
    };
    top.psel = 1;
    top.penable = 0;
    top.pwrite = write;
    top.paddr = address;
    top.pwdata = data;
    top.eval();
    pclk();
    top.penable = 1;
    top.eval();
    for (int waits = 0; !top.pready && waits < 100; waits++) pclk();
    uint32_t value = top.prdata;
    error = top.pslverr;
    pclk();
    top.psel = 0;
    top.penable = 0;
    top.eval();
    // a few more pclk cycles carry the write across
    for (int i = 0; i < 3; i++) pclk();
    return value;
  }
  uint32_t read(int address) { return transfer(false, address, 0); }
  void write(int address, uint32_t data) { transfer(true, address, data); }
};
