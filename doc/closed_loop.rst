Closed loop on transistors
==========================

The loop bench (benches/loop.py) runs the whole IP in one ngspice transient. The six blocks are the transistor subcircuits of spice/, and the loop logic is the RTL of rtl/, built by Verilator into a d_cosim library with the run's presets as parameters. Bridges between the logic and the blocks have 10 ps of delay, and every logic output drives its block's input inverter through 1 kΩ.

How a run is set up
-------------------

The bench first measures the blocks at the corner, through the same cells that the loop uses:

1. Band search at the centre fine code (binary search over the seven band bits, then the nearer of the two bracketing bands), and K_fine from fine codes 1536 and 2560 at that band. The proportional gain alpha is set to 4 x 130 kHz x (FCW/22) / K_fine cells, because each enabled cell moves the frequency by plus or minus a quarter LSB about its mean.
2. The DTC step from codes 0, 128, 256, 384 and 511 in one transient, and K = T_V / LSB.

Then the whole deck runs free, with the logic held in reset, so the DCO sees its real loads (sampler, counter, output buffer). From each free run the bench takes the DCO frequency between 8 and 12 ns and corrects the fine code, up to four times, until the code is within one LSB of the target less a quarter LSB for each enabled cell (pb toggles about half the time in lock). The last free run also gives the phase of the DCO at the first reference edge, and the reference is then moved so that the first cycle the loop acts on starts 15 ps late. The same maximum step (T_V/50) is used in the free runs and in the closed loop, because the simulated DCO frequency moves by about 0.1% between steps of 1 ps and 3.6 ps.

Every run starts from zero volts with the supply ramped over 200 ps. The dynamic nodes of the counter and the sampler have no DC operating point, and ngspice returned NaN on every node when it tried to find one. The DCO is enabled at 0.4 ns and the first reference edge comes at 12 ns, because the DCO's coupled sub-nodes settle with a time constant of about 1.2 ns.

The logic holds its preset code through two falling ckr edges of reset synchronisation and aligns on the third. The bench sets the 15 ps start error for that cycle and fails if the measured error there is more than 3 ps away. The sampler's retiming flops power up with ckr high and drop it at about 1.2 ns, so the logic leaves reset at 8 ns, and the bench fails if ckr falls between then and the first reference edge.

Figures
-------

The timing error of a cycle is the nearest rising ckv edge minus the rising fref_d edge, both taken at vdd/2 at the sampler's inputs. Positive means the DCO is late.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - start_error_ps
     - timing error at the alignment cycle (planned 15 ps, above the 10 ps lock limit)
   * - lock_error_ps
     - largest absolute timing error over the last 32 cycles of the run (or before the phase step, when one is given)
   * - lock_mean_ps
     - mean timing error over the same cycles, which shows the sampler's offset
   * - settle_cycles
     - cycles from the alignment cycle until the error stays within 5 ps
   * - step_settle_cycles
     - the same after a 4 ps reference phase step, when the run has one

Result at the typical corner
----------------------------

One run of the bench with the committed cells (loop.py at tt_0p70v_25c, 140 cycles, schematic netlists with the Verilated logic) gave start_error_ps 15.6, lock_error_ps 8.29 and lock_mean_ps 7.75. The presets were band 81, fine 2528 after two free runs, K_fine 41.4 kHz, alpha 13 cells, DTC LSB 0.733 ps and K 246.7. The error reached its final value in about 60 cycles (doc/img/lock_transient.png). The 7.75 ps that remains is a static offset between the measured crossings and the sampler's decision point, described in doc/failures.rst. The closed loop took about 75 minutes of CPU on a loaded machine. The clean-clone CI run at the same commit gave the same figures (lock_error_ps 8.289, start_error_ps 15.567, lock_mean_ps 7.735), and the whole of .ci/run took 5153 s on 8 cores.

CPU time and the run plan
-------------------------

The first 20 ns of the transistor loop deck were timed at the typical corner before the long run (``loop.py --time-only 20``). The deck has 736 transistors. The run from zero, through the 12 ns settling and 20 ns of closed loop, took 195 s of CPU, which is 1.1 s a DCO cycle at T_V/50. A BSIM-CMG device costs about 27 us a time point in these runs.

At that rate the planned 300-cycle run with a phase step would take about 123 minutes a corner, well over the 30 minutes the specification allows before the two-run scheme takes over. So the bench in CI runs 140 reference cycles at the typical corner, which holds the settling from 15 ps (about 80 cycles in the behavioural run) and a 32-cycle lock window. That was estimated at 57 minutes of closed loop plus about 8 minutes of measurements and free runs, and took about 75 minutes of CPU in the run above, with other benches sharing the machine. The phase step is left out of the transistor run in CI (``--step-at`` adds it to a longer run).

The slow and fast corners, and the step response that the model will be compared with, will use the two-run scheme of the specification: a settling and step run with a behavioural DCO and counter fitted to the dco and counter benches at that corner, and ten reference cycles on transistors alone, started in lock, that show the right count and a correction of the right sign. Until those are built the loop bench stops at the slow and fast corners with a message, and the rows lock and step_match stand in signoff/pending.
