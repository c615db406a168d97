Loop logic
==========

The loop logic turns one sampler decision and one counter sample per reference
cycle into the DTC code for the next reference edge and the DCO's fine,
proportional and band codes. It runs on ckr (250 MHz), and every register of
the loop is clocked on the falling edge of ckr. That edge comes about 2 ns after
the counter value cnt and the decision q have changed, so both are settled when
they are captured. The paths from cnt and q into the registers are
combinational and must fit in that half cycle. Every output is registered, so
the DTC and DCO code inputs change once per cycle, shortly after the falling
edge.

Three modules make up the loop. phase_tracker accumulates the reference phase,
forms the integer phase error and computes the DTC code. loop_filter is the
bang-bang PI filter that drives the DCO banks. dtc_lms calibrates the DTC gain
K with a sign-LMS. loop_cosim wires them together for ngspice's d_cosim, with
a register preset standing in for the sequencer.

Operation
---------

Call the falling ckr edge that samples reference edge k cycle k. During the
cycle before it, the tracker holds R_R[k] and the DTC has been set to
round(K_r (1 - frac(R_R[k]))), which places FREF_D on the DCO edge that follows
the reference edge. At edge k the logic does the following:

1. The integer error is e_I = (floor(R_R[k]) - R_V[k] - offset) mod 64, read
   as a signed 6-bit number, where R_V[k] is the captured cnt.
2. The decision is b = +1 when q = 1 (the DCO edge came before FREF_D, so the
   DCO is early) and b = -1 when q = 0.
3. The filter sets pb = 1 when b = -1 (to raise f) and steps its integral by
   -RHO b + ACQ_GAIN e_I.
4. The LMS moves K by -mu b x, with x = (1 - frac(R_R[k])) - 1/2.
5. R_R advances by FCW and the next code is computed from R_R[k+1] and the
   current K_r.

The first edge after the loop leaves reset only records offset = floor(R_R) -
R_V, so e_I starts at zero. The decision taken on that edge is not used, and
neither the filter nor the LMS updates. The align input of phase_tracker
repeats this step on any later edge (the sequencer will use it when it leaves
HOLD).

As an example, take K_r = 301.37 and FCW = 22 + 1/8 from R_R = 0. The codes
run 301, 264, 226, 188, 151, 113, 75, 38 and then repeat. At frac = 0 the
factor (1 - frac) is 1.0, so the code is K_r rounded (301), not 0.

A wrong K leaves a timing error proportional to x. When K is too large,
FREF_D lands late for x > 0, the sampler finds the DCO early (b = +1) and b x
is positive, so K must move by -mu b x. One update is at most mu/2 (2^-13 of a
code at mu = 2^-12), far below the 2^-10 step of K_r, so K keeps 26 fraction
bits. The update mu x is x shifted left by 16 - MU_SHIFT in units of 2^-26,
which is exact, so equal updates of opposite sign cancel exactly and K cannot
ratchet.

Fixed-point formats
-------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Format
     - Range
   * - FCW
     - unsigned 5.10
     - 20.0 to 24.0
   * - R_R
     - unsigned 6.10, modulo 64
     - 0 to 63 + 1023/1024
   * - e_I
     - signed 6-bit integer, DCO cycles
     - -32 to +31
   * - 1 - frac(R_R)
     - 1.10
     - 1/1024 to 1.0
   * - x
     - signed, 10 fraction bits
     - -511/1024 to +1/2
   * - K
     - unsigned 9.26
     - 0 to 512 - 2^-26, saturating
   * - K_r
     - unsigned 9.10, K rounded half up
     - 0 to 511 + 1023/1024
   * - DTC code
     - unsigned 9-bit, round(K_r (1 - frac)) rounded half up
     - 0 to 511, clamped
   * - Integral acc
     - unsigned 12.8, fine LSB
     - 0 to 4095 + 255/256, saturating
   * - fine
     - integer part of acc
     - 0 to 4095
   * - RHO
     - 1/256 fine LSB
     - 0 to 4095
   * - ACQ_GAIN
     - fine LSB per DCO cycle of e_I
     - 0 to 255
   * - mu
     - 2^-MU_SHIFT
     - MU_SHIFT 12 to 16, other values clamp to the nearer end

Note that fine is the integer part of acc, not a rounded value, so the DCO sees
on average half a fine LSB (about 20 kHz) less than acc. The integral absorbs
this offset.

phase_tracker
-------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - ckr, falling edge active
   * - rst_n
     - in
     - 1
     - asynchronous reset, released synchronously
   * - align
     - in
     - 1
     - take a new offset on this edge, no update
   * - fcw
     - in
     - 15
     - 5.10
   * - cnt
     - in
     - 6
     - counter sample R_V
   * - k_round
     - in
     - 19
     - K_r from dtc_lms, 9.10
   * - e_int
     - out
     - 6
     - integer error, zero when not valid (combinational)
   * - valid
     - out
     - 1
     - the decision on this edge may be used
   * - x
     - out
     - 11
     - (1 - frac(R_R)) - 1/2 in 1/1024 (combinational)
   * - code
     - out
     - 9
     - DTC code, registered
   * - r_r
     - out
     - 16
     - R_R, 6.10

Parameters are R_R0 (R_R at reset, in 1/1024) and K0 (9.10), which set the
reset value of code.

loop_filter
-----------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1
     - as above
   * - update
     - in
     - 1
     - valid from the tracker
   * - early
     - in
     - 1
     - q, the DCO edge came first (b = +1)
   * - e_int
     - in
     - 6
     - integer error
   * - alpha
     - in
     - 5
     - proportional cells, 0 to 24 (larger values give all 24)
   * - rho
     - in
     - 12
     - integral step, 1/256 fine LSB
   * - acq_gain
     - in
     - 8
     - fine LSB per DCO cycle of e_I
   * - pb
     - out
     - 1
     - 1 when the DCO was late, registered, resets to 0
   * - prop_en
     - out
     - 24
     - thermometer of alpha cells
   * - fine
     - out
     - 12
     - acc[19:8]
   * - acc
     - out
     - 20
     - integral, 12.8
   * - at_clamp
     - out
     - 1
     - acc sits at 0 or at 4095 + 255/256

The parameter FINE0 sets acc to FINE0 + 0/256 at reset.

dtc_lms
-------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk, rst_n
     - in
     - 1
     - as above
   * - load
     - in
     - 1
     - set K to k_init on this edge
   * - k_init
     - in
     - 19
     - 9.10
   * - enable
     - in
     - 1
     - LMS on
   * - update
     - in
     - 1
     - valid from the tracker
   * - early
     - in
     - 1
     - q (b = +1)
   * - x
     - in
     - 11
     - from the tracker
   * - mu_shift
     - in
     - 5
     - 12 to 16
   * - k
     - out
     - 35
     - K, 9.26
   * - k_round
     - out
     - 19
     - K_r, 9.10
   * - saturated
     - out
     - 1
     - K sits at 0 or at its maximum

The parameter K0 (9.10) sets K at reset.

loop_cosim
----------

All inputs of loop_cosim share one vector (din), and each output code has
its own port. No port is wider than 32 bits, because the stock d_cosim shim
reads each port bit with a 32-bit int shift (``1 << i``). rst_n is asserted
asynchronously and released through two flops on falling ckr. The loop
therefore leaves reset on the second falling edge after rst_n rises, and the
third edge is the alignment edge. While rst_n is low the outputs hold the
presets: fine = FINE0, the code from R_R0 and K0, pb = 0, prop_en with ALPHA
cells and band = BAND.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - din
     - in
     - 9
     - din[5:0] = cnt, din[6] = ckr, din[7] = q, din[8] = rst_n
   * - code
     - out
     - 9
     - DTC code
   * - fine
     - out
     - 12
     - DCO fine code
   * - pb
     - out
     - 1
     - 1 when the DCO was late
   * - prop_en
     - out
     - 24
     - DCO proportional cells, thermometer
   * - band
     - out
     - 7
     - DCO band code, BAND

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Default
   * - FCW
     - 1/1024
     - 22656 (22 + 1/8)
   * - BAND
     - band code
     - 64
   * - FINE0
     - fine LSB
     - 2048
   * - K0
     - 1/1024 code
     - 307200 (300.0)
   * - ALPHA
     - cells
     - 13
   * - RHO
     - 1/256 fine LSB
     - 8
   * - ACQ_GAIN
     - fine LSB per DCO cycle
     - 0
   * - MU_SHIFT
     - mu = 2^-MU_SHIFT
     - 14
   * - LMS_EN
     - 0 or 1
     - 1
   * - R_R0
     - 1/1024
     - 0

Building for d_cosim
--------------------

The library is built by ``make -C tests/rtl cosim``, which writes
``build/rtl/cosim/loop_cosim.so``. The parameters are make variables
(``make -C tests/rtl cosim COSIM_DIR=/some/dir FCW=22656 K0=308603``), and
the rule passes them to Verilator as ``-G`` options. It runs the installed
vlnggen with its stock shim, in the build folder::

   ngspice -n -b -- /usr/local/share/ngspice/scripts/vlnggen --x-initial-edge \
      -GFCW=22656 ... --top-module loop_cosim \
      rtl/phase_tracker.sv rtl/loop_filter.sv rtl/dtc_lms.sv rtl/loop_cosim.sv
   mv .so loop_cosim.so

Note the following about this command:

* ngspice parses options itself, so ``--`` must come before vlnggen,
  otherwise the ``-G`` options are taken as ngspice's.
* ``-n`` keeps ngspice from reading a ``.spiceinit``, which could put another
  copy of the shim on the sourcepath. The rule fails unless the log shows the
  installed shim being compiled.
* vlnggen names its library after the first argument that ends in ``.v``.
  With ``.sv`` sources it writes ``.so`` and ``_obj_dir``, so the rule
  renames the library.
* ``--x-initial-edge`` is needed because rst_n starts low. Without it the
  async reset sees no edge at time 0, and the outputs read 0 until the first
  falling ckr edge.

vlnggen maps the ports onto the d_cosim vectors in the order it lists them in
``_obj_dir/inputs.h`` and ``_obj_dir/outputs.h``, one ``VL_DATA`` line a port,
with the most significant bit of each port first. This order comes from
Verilator, not from the port list of loop_cosim, and with Verilator 5.046 the
outputs run pb, band, code, fine, prop_en. A deck must therefore take its node
order from outputs.h. In the tests, ``cosim_nodes.py`` writes the d_cosim
instance from both headers into ``cosim_nodes.inc`` and stops the build if a
port is missing, unknown or of the wrong width. d_cosim's own output delay
(1 ns unless set) must be set to 10 ps. With the order above the instance
reads::

   aadc [rst q ckr c5 c4 c3 c2 c1 c0] [drst dq dckr dc5 dc4 dc3 dc2 dc1 dc0] adc
   .model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=10p fall_delay=10p)
   alogic [drst dq dckr dc5 dc4 dc3 dc2 dc1 dc0]
   + [pb band6 ... band0 code8 ... code0 fine11 ... fine0 prop_en23 ... prop_en0] logic
   .model logic d_cosim simulation="./loop_cosim.so" delay=10p

tests/rtl/cosim_check.sp is a complete example, which includes the generated
instance.

Tests
-----

``make -C tests/rtl build`` builds every testbench and the d_cosim library
under build/rtl without running them. ``make -C tests/rtl`` builds them, runs
them and ends with a line "N passed, M failed". It exits non-zero on any
failure, and a testbench that fails to build, crashes or prints no result
counts as a failure. The figures below are from that run.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Case
     - Result
   * - dtc_lms_test
     - single updates at mu 2^-12, 2^-13 and 2^-16, both signs of b and x
     - exact, for example x = 300/1024 and b = +1 lowers K by 4800 x 2^-26
   * - dtc_lms_test
     - K0 10% above K_true = 301.37, mu 2^-12, dither 0.2 code
     - within 0.5% after 470,787 updates (469,076 expected from mu E|x|)
   * - dtc_lms_test
     - K0 10% below K_true, mu 2^-12
     - within 0.5% after 470,809 updates
   * - dtc_lms_test
     - K0 10% above and below, mu 2^-16, 200,000 updates
     - moved -0.7628 and +0.7628 codes (0.7629 expected)
   * - dtc_lms_test
     - 10^6 paired updates of opposite b at equal x, then 1000 at x = +333/1024
       and 1000 at x = -333/1024
     - net change 0, largest excursion 0.00012 code
   * - dtc_lms_test
     - K at K_true with the loop's decisions (dither 0.5 code), 10^6 updates
     - largest error 0.028 code at mu 2^-12, 0.0035 code at mu 2^-16
   * - dtc_lms_test
     - rounding of K_r and saturation at both ends
     - K + 63/128 LSB rounds down, K + 1/2 LSB rounds up, clamps flagged
   * - phase_tracker_test
     - counter model at FCW 22 + 1/8, then 21 + 77/1024, 1000 cycles
     - e_I = 0 on every cycle after alignment, code equal to the C++ value on
       every cycle (62 of them at frac = 0, where code = K_r)
   * - phase_tracker_test
     - counter one edge short, one edge extra, 31 short, 32 and 33 extra
     - e_I = +1, -1, +31, -32 and +31 on exactly that cycle
   * - loop_filter_test
     - decisions, acquisition gain, thermometer, clamps
     - exact steps (e_I = +2 with gain 3 adds 1544/256)
   * - closed_loop_test
     - from +15 ps, ALPHA 13, RHO 8, FCW 22 + 1/8
     - below 3 ps from cycle 90 (slew estimate 88), largest error 0.49 ps over
       cycles 200 to 232
   * - closed_loop_test
     - from -15 ps
     - below 3 ps from cycle 92 (slew estimate 94), largest error 0.42 ps over
       cycles 200 to 232
   * - closed_loop_test (cells)
     - ALPHA 24 with 5 kHz a cell either side, from +15 ps and -15 ps
     - below 3 ps from cycles 93 and 97, largest error 0.47 and 0.43 ps over
       cycles 200 to 232
   * - cosim_check
     - loop_cosim.so in ngspice, 24 ckr cycles
     - presets on all 53 output bits during reset, every output port equal to
       a cycle model 50 ps after every falling edge and steady until the next

The closed-loop testbench closes the loop around an ideal DCO (a phase
integrator with f = f0 + 40 kHz x fine, plus ALPHA x 10 kHz when pb = 1 and
minus the same when pb = 0, 13 kHz above FCW x 250 MHz at the preset), an
ideal DTC of 301.37 codes per DCO period, a sampler without offset and a
counter that reads the nearest DCO edge. The settling time is compared with a
slew estimate from the same gains, which catches a gain off by a factor of 2.
The second build (closed_loop_cells) models the DCO plan's proportional bank,
where each cell moves f by a quarter fine LSB when pb toggles, that is 5 kHz
either side of the mean. In runs of the same testbench with these cells,
ALPHA = 13 with RHO = 8 overshoots and
rings at about 3.8 ps, because the integral gathered during the slew outweighs
the smaller proportional step. RHO = 4 still leaves 1.6 ps and RHO = 2 leaves
1.8 ps over cycles 200 to 232 from -15 ps. ALPHA = 24 gives about the same
step as the first build (120 kHz either side) and meets both limits.
Each testbench was also run against copies of the logic with single planted
mistakes (the LMS sign, a truncated LMS update, the sign of rho, the sign of
pb, rho doubled, the sign of e_I, a truncated DTC code, an extra proportional
cell and a single reset flop). Every copy failed at least one check.
