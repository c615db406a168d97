Loop logic
==========

The loop logic takes one sampler decision and one counter sample per reference
cycle and returns the DTC code for the next reference edge together with the
DCO's band, fine, proportional and decision codes. Around that loop it finds
the band, measures the fine gain, acquires frequency and phase, calibrates the
DTC gain, watches for loss of lock and loss of reference, and gives the host an
APB register block. Everything is synthesisable SystemVerilog in rtl/, and
sesdtc_logic is the top.

Clock domains
-------------

The logic runs in four domains. Every crossing between them goes through a
two-flop synchroniser or a data-and-toggle handshake, and rst_n is asserted
asynchronously and released through two flops in each domain.

.. list-table::
   :header-rows: 1

   * - Domain
     - Clock
     - Contents
   * - loop
     - falling edge of ckr (250 MHz)
     - phase_tracker, loop_filter, acquisition_gear, dtc_lms, band_search, gain_keeper, bandwidth_control, sequencer, phase_monitor, settings copy, status snapshot
   * - ckv8
     - rising edge of ckv8 (DCO/8)
     - lor_detector, out_en
   * - FREF
     - rising edge of fref
     - the loss-of-reference toggle flop
   * - bus
     - rising edge of pclk
     - regs (the APB register block)

The loop captures cnt and q on the falling edge of ckr, about 2 ns after the
counter and sampler have changed them, so the paths from cnt and q into the
loop registers must fit in half a reference cycle. Every loop register is
clocked on the same falling edge, and every code output is registered.

The DCO enable (CTRL bit 0) resets to 1, so ckr runs as soon as FREF does, and
no loop or ckv8 logic needs pclk. Writing dco_en 0 stops the DCO and with it
ckr and ckv8, so the same bit also holds the loop and ckv8 domains in reset.
Writing 1 again restarts the DCO, and the loop starts from RESET once two ckr
edges have released its reset synchroniser.

After rst_n rises, pclk must run for two cycles before the first APB access,
because the register block leaves reset through its own synchroniser. With
pclk stopped the registers simply keep their reset values, which is how a
transistor bench runs the loop.

Reference phase and DTC code
----------------------------

Call the falling ckr edge that samples reference edge k cycle k. During the
cycle before it, phase_tracker holds R_R[k] and the DTC has been set to
round(K_r (1 - frac(R_R[k]))), which places FREF_D on the DCO edge that follows
the reference edge. At edge k the logic does the following:

1. The integer error is unwrapped from d = (floor(R_R[k]) - R_V[k] - offset)
   mod 64, where R_V[k] is the captured cnt. The change of d from the last
   edge, read as a signed 6-bit number, is added to an 11-bit sum, and e_I is
   that sum held to -32 .. 31. A frequency error of 8% moves d by about 1.8
   cycles an edge, so d alone wrapped every few dozen edges and swung the fine code
   across the bank. A change of 32 cycles or more in one edge cannot be told
   from one the other way, but that needs 8 GHz of frequency error, beyond
   the DCO's whole range.
2. The decision is b = +1 when q = 1 (the DCO edge came before FREF_D, so the
   DCO is early) and b = -1 when q = 0.
3. The filter steps its integral and sets its outputs as described below.
4. In TRACK, and in PHASE_ACQ after the phase search, the LMS moves K by
   -mu b z, where z is x = (1 - frac(R_R[k])) - 1/2 or its fast part (see
   below).
5. R_R advances by FCW and the next code is computed from R_R[k+1] and the
   current K_r.

An alignment edge records offset = floor(R_R) - R_V instead, so e_I starts at
zero, and neither the filter nor the LMS updates on it. The second edge after
the loop leaves reset is one (the first only loads R_R and the code, with K
taken from the K register), and the sequencer asks for another whenever it
enters FREQ_ACQ, which re-aligns R_R to R_V after a band search, after loss of
lock and on leaving HOLD.

As an example, take K_r = 301.37 and FCW = 22 + 1/8 from R_R = 0. The codes
run 301, 264, 226, 188, 151, 113, 75, 38 and then repeat. At frac = 0 the
factor (1 - frac) is 1.0, so the code is K_r rounded (301), not 0.

When K is too large, FREF_D lands late for x > 0, the sampler finds the DCO
early (b = +1) and b x is positive, so K must move by -mu b x. One update is at
most mu/2 (2^-13 of a code at mu = 2^-12), far below the 2^-10 step of K_r, so
K keeps 26 fraction bits. The update mu z is z shifted left by 16 - MU_SHIFT
in units of 2^-26, which is exact, so equal updates of opposite sign cancel
and K cannot ratchet. The LMS follows section IV of "Fractional spur
suppression in all-digital phase-locked loops" (Chen, Huang, Staszewski, ISCAS
2015).

Near the right K the LMS does not correlate b with x itself. When the
fraction moves slowly (FCW 21 + 1/256 steps it by 1/256 an edge), the loop
follows the slow ramp of x with its integral path, and the decisions along
the ramp carry the loop's own pattern instead: the bursts after each rounding
step of the DTC code and the limit cycle of the truncated integral, which
repeat with the 256-edge pattern. With noise off they held b x at a mean of
2.2e-3 with K exact, so K walked down by 0.13 code in 10^6 cycles at mu
2^-14. The mean of x (1/512 at this FCW) is not the cause, because the mean
of b is below 1e-5. The LMS therefore takes the fast part of x, the part the
loop cannot follow:

   z = x - m_fast + m_slow

where m_fast is a running mean of x over about 16 edges (alpha = 2^-4, near
the loop's tracking time at 3 MHz) and m_slow one over about 1,024 edges.
Along a ramp of x the fast part is the lag of m_fast, -4/alpha in 1/1024 at
FCW 21 + 1/256. An alpha of 2^-3 held K as well in the logic bench, but it
settled K 0.10% high on the measured ff table and the model's spur there
came out 1.3 dB higher.
The fast part is large for a few edges after the fraction wraps and a small
constant lag along the ramp, so the decisions along the ramp no longer move
K. m_slow puts the long-run mean back, so at an integer FCW z is x exactly
and each decision still moves K by mu x. Both means run on every valid edge
and start from the first x after reset.

Far from the right K the loop cannot follow the error, and x itself carries
the most information. The LMS sums b x over windows of 1,024 updates, and
takes x itself for the next window when the sum reaches 32 (either sign,
about 3 codes of K error at FCW 21 + 1/256), and the fast part otherwise. It
starts with x itself after reset and after K is loaded.

Loop filter
-----------

The integral acc holds the fine code with 8 fraction bits (14.8), and the fine
output is its integer part plus the proportional term of the linear path,
clamped to 0 to 16383. The filter has four modes, set by the sequencer.

.. list-table::
   :header-rows: 1

   * - Mode (state)
     - Integral step (fine LSB)
     - Fine output
     - pb
   * - idle (RESET, BAND, GAIN, HOLD)
     - none
     - held, or loaded by the band search
     - held
   * - frequency (FREQ_ACQ)
     - K_i e_I
     - acc + K_p e_I
     - held
   * - phase (PHASE_ACQ, after the phase search)
     - K_i e_I / 16 - rho b
     - acc + K_p e_I / 4
     - 1 when b = -1
   * - track (TRACK)
     - -rho b
     - acc
     - 1 when b = -1

pb switches the selected proportional cells in, so it raises the DCO by
prop/8 fine LSB while it is 1 and adds nothing while it is 0. About the mean
of a loop whose decisions balance, the kick of one decision is alpha K_fine
with alpha = prop/16. A change of the prop code therefore moves the mean
frequency by half the change of the swing, for example when the acquisition
gear steps down from 3 alpha to alpha. The filter takes that back from the
integral on the same decision (16 in 1/256 fine LSB for every prop unit), so
the mean stays where the integral had it. Before this, the gear's step-down
left the DCO 2 alpha K_fine slow, which the integral took up only at the
tracking rho.

Frequency acquisition
~~~~~~~~~~~~~~~~~~~~~

The counter already integrates frequency, so an integral on e_I alone would be
an undamped double integrator. We close a linear proportional-integral loop on
e_I instead. Let g = K_fine / f_R be the change in DCO cycles per reference
cycle for one fine LSB (1.74e-4 at 43.5 kHz). The error obeys
e[k+1] = e[k] - g u[k] + d, where u is the fine code and d the frequency offset
in DCO cycles per reference cycle. The filter computes I[k+1] = I[k] + K_i e[k]
and u[k] = I[k+1] + K_p e[k], so

   u(z) = (K_p + K_i + K_i / (z - 1)) e(z)

and the closed loop has the characteristic polynomial

   (z - 1)^2 + g (K_p + K_i) (z - 1) + g K_i = 0.

For small gains this is s^2 + 2 zeta omega_n s + omega_n^2 with
omega_n = sqrt(g K_i) in radians per reference cycle and
zeta = g (K_p + K_i) / (2 omega_n). A frequency step of d leaves a phase
excursion of about 0.46 d / omega_n at zeta = 0.7, which must stay within a few
DCO cycles because e_I is an integer of 6 bits. We chose K_p = 416 fine LSB and
K_i = 16 fine LSB per DCO cycle of e_I. The register fields are K_p in whole
LSB and K_i in 1/8 LSB (ACQ bits 19:0 reset to 0x801A0).

.. list-table::
   :header-rows: 1

   * - K_fine
     - g
     - omega_n (rad/cycle)
     - zeta
     - pole radius
   * - 33 kHz
     - 1.32e-4
     - 0.046
     - 0.62
     - 0.974
   * - 43.5 kHz
     - 1.74e-4
     - 0.053
     - 0.70
     - 0.964
   * - 52 kHz
     - 2.08e-4
     - 0.058
     - 0.78
     - 0.955

Half of a 1.6% band step at the slow corner (44 MHz, 0.18 DCO cycle a
reference cycle) then gives a peak of 2 cycles of e_I, and the limit cycle of
the quantised loop leaves at most one cycle of overshoot. The sequencer hands
over to PHASE_ACQ once e_I has been zero for 64 edges in a row.

Hand-over to the bang-bang path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the hand-over the fractional phase is anywhere within half a DCO period,
and the integral still carries a residual of up to about K_i fine LSB. A kick
of 84 kHz moves the edge by only 0.06 ps a cycle, so slewing up to 90 ps on the
bang-bang path alone would take several hundred cycles. PHASE_ACQ therefore begins with a
phase search of nine edges, during which the filter idles. On each edge R_R
moves by 1/4, 1/8 and so on down to 1/1024 of a cycle, forward when the DCO was
early (FREF_D too late, so the DTC delay must shrink) and back when it was
late. The next edge re-aligns e_I, and the fractional error left is about
0.2 ps plus the drift over the search. This moves the output's phase against
the reference, which nothing in the loop depends on before lock.

After the search the bang-bang path steps the integral by rho and drives pb,
while the linear path stays on at a quarter of its bandwidth (K_p/4, K_i/16)
so that a slipped cycle is pulled back instead of being lost. The LMS runs as
well, because with K far off at a slowly moving fraction (FCW 21+1/256) the
decisions of a quarter window lean one way, the monitor never declares lock,
and K would never be corrected if the LMS waited for TRACK. Once the monitor
reports lock the sequencer moves to TRACK, where only the bang-bang path and
the LMS remain.

Acquisition gear
~~~~~~~~~~~~~~~~

The tracking kick is set for the loop bandwidth, and at 84 kHz it slews a
15 ps error in about 130 cycles. While the phase is acquired,
acquisition_gear therefore multiplies the prop code by m and rho by m^2. This
keeps the ratio of the integral step to the square of the kick, which sets the
loop's damping, and divides its time constant by m. m is the ACQ gear field
plus one (3 at reset), lowered to the largest factor whose prop code still fits
127. Clipping prop at 127 under the full m^2 rho loses damping, so the factor
steps down instead, except that three times a prop code of 43 to 45 is clipped
to 127, which lowers the damping by at most 6%. Between 3 and 2 the factor
takes 2.5 (prop times 5/2 rounded down, rho times 25/4) for prop codes of 46 to
51. At a tracking prop of 42 the geared prop is 126 and rho 72/256 LSB (rho 8
at reset). At 43, the fast corner's code with the measured kick, it is 127 with
rho 72/256, and at 48 it is 120 with rho 50/256.

The gear is armed in every state other than PHASE_ACQ and TRACK, so it acts
after a band search, after loss of lock and after HOLD, and also after a preset
start, which goes from RESET straight to TRACK with lock presumed. It steps
down to the tracking gain once q has changed sign a set number of times (ACQ
reversals, 16 at reset), counted on the decisions that update the bang-bang
path. A slew gives no reversals, so the gear stays in until the error has
crossed zero and the decisions dither about it. No timer is involved. STATUS
bit 3 shows the gear engaged.

A slew winds up the integral, because every decision of it steps rho the same
way, and scaling rho by m^2 keeps that windup at the same share of the kick as
the tracking gain has. So in TRACK the first run of 8 equal decisions after the
gear is armed is taken as the phase slew: from its ninth decision rho steps at
8 m^2 rho, and the decision that ends the run steps back everything the gear
added, so the run leaves only N rho in the integral. Later runs, PHASE_ACQ and
the tracking gains are unchanged, and the largest single step saturates at
512 LSB.

The factor acts only while the bang-bang path runs, so in reset, during the
phase search and in HOLD the prop code is the tracking one. This matters to
the settling run on transistors, which measures the free-running DCO at pb 0
with the logic held in reset and sets the fine code from that frequency and
the preset prop code.

With the model on the measured parameter files of the 14-bit DCO, a preset
start 15 ps from lock settles within 5 ps in 42, 30 and 39 cycles at tt, ss and
ff with the gear and in 103 to 107 without it (model, no noise), and the error
averages within 0.3 ps of the decision point over cycles 64 to 95. The gear also shortens phase acquisition after a
band search. With the ss table of the logic bench, an FCW write from 20.0 to
24.0 relocked in 3,350 cycles before, of which phase acquisition took 960, and
relocks in 2,640 now.

Band search and fine gain
-------------------------

band_search runs in BAND and GAIN. It counts CKV by unwrapping the 6-bit
counter sample on every edge (about 22 counts a cycle), and every measurement
waits 16 cycles after a code change before it counts.

1. A binary search over the seven band bits, MSB first, at fine code 8192. Each
   trial counts over 64 cycles and keeps its bit when 16 x count <= FCW, that
   is when the band is not above the target. Frequency rises with the band code.
2. The two bands that bracket the target, b and b + 1, are counted again and
   the nearer of the two is kept. A 64-cycle count resolves f_R/64 (3.9 MHz), so
   within that distance of the midpoint either band can be chosen.
3. The lock code is estimated from the kept band's count at a nominal
   43.4 kHz a fine LSB (45/8 codes per 1/1024 count a cycle).
4. The frequency at the estimate is measured over 512 cycles and the lock code
   is refined from it.
5. The frequency is measured over 512 cycles at the refined lock code minus and
   plus a span S, and K_fine follows from the difference.
6. prop = round(KICK x 2^17 / (K FCW x KFINE)) by a restoring division,
   clamped to 1 to 127. KICK is alpha K_fine K FCW / f_R in units of 2^-14, so
   alpha K_fine follows 78 kHz x 4438 / (K FCW), where K FCW = T_R / LSB is
   taken from a calibrated K, and is 5,050 (the typical corner's) while none
   is held or K sits at a rail.

The band search takes 722 cycles and the gain measurement about 1,590.

Each frequency measurement uses split windows: over N cycles the unwrapped
count U is summed with a minus sign over the first half and a plus sign over
the second, which gives (N/2)^2 f/f_R. Its quantisation error falls as
N^-1.5 for most frequencies, where the difference of two end counts only
falls as 1/N. A count cannot resolve a frequency within about 1/N of a whole
number of CKV edges a reference cycle, however, because the counter then
advances by the same integer on every cycle. The span S is therefore chosen
from frac(FCW) so that both points stay at least 0.012 away from a whole
number for K_fine of 33 to 52 kHz and a refined lock code within 0.017 cycle a
cycle of the target.

.. list-table::
   :header-rows: 1

   * - frac(FCW) in 1/1024
     - Span S (fine codes)
     - KFINE scaling
   * - 102 to 139, 885 to 922
     - 1536
     - x 2/3
   * - 140 to 255, 769 to 884
     - 512
     - x 2
   * - all others
     - 1024
     - x 1

KFINE is scaled to a span of 2,048 codes, so K_fine = KFINE x f_R / 2^27
(1.863 Hz an LSB at 250 MHz). The refined lock code is clamped to S .. 16383 - S.

The LSB of the DTC follows the inverters' speed, and with it the ring's
jitter, so K FCW tells the corner. The kick that gives 3.0 MHz in the loop
model at the three corners and FCW 20, 22, 24 and 21+1/256 fits
(K FCW)^-0.96 FCW^-0.08 within -7 to +10%, and the search takes the power as
-1 and leaves FCW out. K FCW is about 5,120, 3,640 and 7,020 at tt, ss and ff
on the committed parameter files, which gives 68, 95 and 49 kHz. When K
becomes calibrated after a search that used the nominal K FCW, band_search
repeats step 6 alone with the calibrated one (a re-aim). It loads no fine code
and signals no gain_done, so the loop keeps tracking, and the filter takes
back the mean of the new prop code as it does for any prop change.

Calibrated K across FCW changes
-------------------------------

At a whole FCW x is constant, so the LMS cannot learn K, and K FCW would be
the reset value's at every corner. gain_keeper therefore keeps a calibrated K.
K counts as calibrated once the RESIDUAL of four windows of 1,024 decisions in
a row has stayed within 32 (in units of 1/1024 a decision) in TRACK, with lock
and K off its rails, at a fraction at least 1/64 from a whole number. A reset
or a host write of DTC_K clears it. An FCW write with a calibrated K loads the
LMS with K FCW_old / FCW_new (restoring division, 19 edges), which holds
T_V / LSB exactly because the LSB does not change. As an example, K = 249.124
at FCW 22 + 307/1024 becomes 258.532 at 21 + 500/1024, against 258.539 for
the table (logic bench R13).

With CTRL bit 5 set, a band search that starts with no calibrated K and an FCW
within 1/64 of a whole number runs the loop at FCW + 1/8 instead (a detour),
with the output enable held low. Once K has calibrated there, the loop steps
to the true FCW as if the FCW had been written: K is rescaled and a new band
search starts. A bit set after reset arrives once the first search has
started, which then starts again at FCW + 1/8. In the logic bench the detour
from a cold start at FCW 22 opens the output after 112,800 cycles, most of it
the LMS at mu 2^-14 pulling K from T_V / LSB at FCW 22 to that at 22 + 1/8. The
bit resets to 0, because start-up and FCW changes then keep their 2,640-cycle
relock, and the bandwidth trim takes up what an uncalibrated K leaves in the
kick's aim. The BANDWIDTH register shows both flags.

Bandwidth trim
--------------

In lock the bang-bang loop's gain is G = K_BB alpha K_fine T_R T_V, and its
bandwidth is about (f_R / 2 pi) G. K_BB = sqrt(2/pi) / sigma_e falls when the
DCO is noisier than estimated or the sampler has white noise of its own, and
no fixed kick holds the bandwidth within 2.0 to 4.5 MHz against 3 dB of DCO
noise either way. bandwidth_control measures G in TRACK and sets a scale g of
prop and rho (both by the same factor, so the damping stays).

The trim perturbs the prop code that reaches the DCO by s d on every edge,
with s from a 16-bit LFSR and d equal to the prop code (127 - prop above 63).
The perturbation is added after the filter, which never sees it, because it has no mean to take back. The
proportional bank adds its swing only while pb is high, so in a pb-high cycle
the next DCO edge moves by s 2 d Delta f_prop a T_R T_V before any decision has
reacted, where a = 0.43 is the share of the cycle after the ckr fall (the
update share of the linear loop). The mean of s times the next decision over
pb-high cycles is then C = K_BB x that shift, so G = C prop / (2 a d) whatever
K_fine, T_V and sigma_e are. The prop output is registered, so the sign issued
on one edge acts from the next and is correlated with the decision after
that.

Over a window of 2^17 pb-high decisions (about 262,000 cycles) the logic
forms the estimate G / G_target as sum prop^2 10591 / (d (281 prop -
213 rho) 1024) by a 10-bit restoring division. G_target is 0.896 of the gain
that gives 3.0 MHz in the linear loop, 0.0687 - 0.832 rho / (16 prop) for the
loop model's loop (update share 0.43, the integral rho / 256 fine LSB). The
estimate measures the sampler's real gain, metastable window included, while
the bandwidth figure of the model takes sqrt(2/pi) / sigma_e. The window is
0.99 ps at tt and 0.30 to 0.47 ps at ss and ff, and aiming at 0.896 of the
3.0 MHz gain centres the figure in its window at every corner (design
failures, A first bandwidth control held the window but not its target). g
then moves halfway to the value that puts G on its target, at most a quarter
of itself a window, within 1/4 to 4. An estimate beyond 4 (no noise in the
loop) or no correlation at all leaves g alone.

The trim starts once the residual has stayed within 32 for four windows of
1,024 in TRACK with lock, the gear off, K off its rails and no calibration
fault, and CTRL bit 4 clear. It freezes, and drops the window in progress,
outside those conditions, so on an FCW write, loss of lock or reference and LMS
saturation. At a whole FCW x is constant and the residual is 512 times the sum
of the decisions, whose spread crosses the start limit now and then, so once
started it freezes only at four times that limit. g is kept while frozen.
prop is round(prop_search g) and rho is rho g with its fraction dithered by a
first-order accumulator on every update. With g at one both are exactly the
search's and the register's, and no preset start can reach the first
estimate within thousands of cycles, so the transistor benches see the loop as
before.

.. list-table::
   :header-rows: 1

   * - Figure (loop model, committed parameter files, seed 1)
     - Value
   * - Perturbation
     - d = prop on every edge, 19 to 63 codes over the 40 cases
   * - Window
     - 2^17 pb-high decisions, about 262,000 reference cycles
   * - Standard deviation of one estimate at the target
     - 6.5% (C about 0.042 at prop 40), and about 3.8% for g after the half steps
   * - Settling
     - half the miss a window, at most a quarter of g, so a gain 1.5 times the target is within 5% of it after about three windows (790,000 cycles) on exact estimates; a report run gives the trim about seven windows before its record
   * - sigma_e and jitter with the perturbation, against the same prop code without it
     - 0.592 against 0.541 ps and 0.483 against 0.417 ps at tt, FCW 22, DCO noise 3 dB low (prop 43); 1.356 against 1.256 ps and 1.310 against 1.200 ps at ss, FCW 22, 3 dB high (prop 59 to 60)

A perturbation of one cycle is a frequency step, so it leaves a phase step
that the loop must take out. That is why d costs jitter, and why the trim runs
on every edge with the largest d that fits: the window for a given spread of
the estimate shrinks as d^2, and 2^17 samples already take a quarter of the
report run's two million cycles. All of the figures above come from the
loop model on commit e1851ab (``sesdtc_model report`` with ``--trim 0 --prop
P`` for the runs without the perturbation).

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - What runs
   * - RESET
     - 0
     - one edge after the loop leaves reset, which takes the settings and loads K from DTC_K
   * - BAND
     - 1
     - band search
   * - GAIN
     - 2
     - lock code refinement and K_fine measurement
   * - FREQ_ACQ
     - 3
     - linear path on e_I
   * - PHASE_ACQ
     - 4
     - phase search, then the bang-bang path with the linear path at a quarter bandwidth, and the LMS
   * - TRACK
     - 5
     - bang-bang path and LMS (when lms_en is set)
   * - HOLD
     - 6
     - nothing updates, codes held

.. list-table::
   :header-rows: 1

   * - From
     - To
     - When
   * - RESET
     - BAND
     - first edge, preset bit clear
   * - RESET
     - TRACK
     - first edge, preset bit set (presets loaded, lock presumed)
   * - BAND
     - GAIN
     - band chosen
   * - GAIN
     - FREQ_ACQ
     - prop set and the fine code loaded with the lock code, R_R re-aligned
   * - FREQ_ACQ
     - PHASE_ACQ
     - e_I zero on 64 edges in a row
   * - PHASE_ACQ
     - TRACK
     - the monitor reports lock
   * - TRACK
     - FREQ_ACQ
     - loss of lock, R_R re-aligned
   * - FREQ_ACQ, PHASE_ACQ, TRACK
     - BAND
     - fine code at 0 or 16383 on 64 edges of one window of 128 (windows start when the loop enters FREQ_ACQ)
   * - FREQ_ACQ
     - BAND
     - watchdog: 4,096 edges in FREQ_ACQ without the hand-over to PHASE_ACQ
   * - any but RESET
     - BAND
     - FCW changed
   * - any
     - HOLD
     - loss of reference
   * - HOLD
     - FREQ_ACQ
     - reference back, R_R re-aligned
   * - HOLD
     - BAND
     - reference back, when HOLD was entered from RESET, BAND or GAIN or FCW changed meanwhile

Preset start
~~~~~~~~~~~~

With CTRL bit 3 set by its reset value (the parameter CTRL_RESET), the loop
skips BAND and GAIN and starts from the BAND, FINE, PROP and DTC_K registers.
A 1 written to the bit over APB is not taken: CTRL reaches the loop through a
synchroniser that is reset with the loop to its CTRL_RESET bits, and the
sequencer leaves RESET on the loop's first edge out of reset (the third edge
below), two edges before the written bit has come through, so the loop starts
with a band search.
After rst_n rises the outputs hold the preset codes through the two falling ckr
edges of reset synchronisation. On the third edge the state goes from RESET to
TRACK and the code is computed from the K register, the fourth is the
alignment edge, and the first update is on the fifth. The counter offset must
not be taken on the third edge, because that edge's reference was delayed by
the code of K's reset value, and a preset start whose codes were written over
APB (with K_RESET unchanged) would then name a neighbouring DCO edge. The
transistor benches set their start phase for the fourth edge, so the count
must not change. A preset start is presumed locked, so out_en opens as soon as
the lock flag has crossed into ckv8, and the monitor clears it on the first
loss of lock.

Settings
~~~~~~~~

The loop keeps its own copy of FCW, MU, RHO, ACQ and KICK. Every write to a
loop setting flips a toggle in the register block, and the loop takes the
whole set on the edge where the synchronised toggle changes, two ckr edges
after the write, when the register outputs are steady. It also takes them in
RESET and on leaving HOLD, because the registers may have changed while ckr was
stopped. An FCW that differs from the copy sends the loop back to BAND. On the
RESET edge the preset codes, K and FCW are read straight from the register
block, which is steady then. Two writes of loop settings must be at least
three reference cycles apart, which any APB host meets at 100 MHz.

Loss of reference
-----------------

A flop on FREF toggles on every reference edge, and two flops on ckv8
synchronise it. A 4-bit timer counts ckv8 edges since the synchronised toggle
last changed, and when it reaches the limit with no change pending, lor and
out_en are registered on the next edge. The limit is 8 before frequency lock
and 5 after it (in PHASE_ACQ and TRACK). From the last FREF edge the flag and
the gate therefore come 2 + 5 + 1 = 8 ckv8 edges later after lock, 12.8 ns at
5 GHz, and 11 edges before lock. During the band search the top band of the
fast corner runs near 12 GHz, where ckv8 sees six cycles between toggles, and
the 8-cycle limit tolerates up to nine.

The timer is armed by the first toggle after reset. The toggle flop leaves its
own reset two reference edges after rst_n rises, while the ckv8 side leaves
reset after two ckv8 edges, so an unarmed timer could flag a loss at start-up.
A reference that is missing from power-up is therefore not flagged, but then
ckr does not run either, the loop stays in RESET and out_en stays low.

lor clears on the first toggle after the reference returns, but the gate
stays closed until the loop is back in TRACK and locked. The gate reopens only
on a rising edge of that condition as seen in ckv8, because the loop's own
lock flag is stale until ckr runs again. In the loop domain the lor flag sets
both hold flops asynchronously, so the first ckr edge after the reference
returns already holds the loop. Without that the count taken across the outage
(5,531 edges in 1 us at 5.5 GHz) would have driven the filter for two edges.

Phase monitor
-------------

Lock is declared after 256 decisions in a row with e_I zero on every one and
between 16 and 48 early decisions in each quarter of 64. Checking the whole
window only would accept a slew through zero, which also gives half early
decisions, and that is what happened at FCW 22.5 before the quarters were
added. Lock is lost when |e_I| reaches 2 or e_I is nonzero on 4 edges in a row.
The locked output is also cleared at once by loss of reference.

When the DTC cannot span a DCO period, the LMS runs K to its top (511.999)
and the timing error spans tens of ps while e_I stays zero, so the lock
detector alone would keep lock and the output. The monitor therefore counts
the decisions in PHASE_ACQ and TRACK on which K rounded to 9.10 sits at 0 or
at 511.999, over windows of 1,024. A window with 512 or more sets the
calibration fault, and a window with fewer clears it. While it is set the
locked output and the output enable are low, and the sequencer keeps
tracking, so the DCO stays on frequency. A preset start with K in range never
touches the rail, and no fault can act before the first 1,024 decisions, so
the transistor benches see lock and the output as before. We do not judge the
residual b x for this, because at an integer FCW x is constant and b x then
measures the mean decision, which a slow frequency drift moves (the R2 and C3
cases of the logic bench lean by up to 0.16 and 0.25) while K is exact.

The residual DTC gain error is the sum of b x over 1,024 decisions in TRACK, in
units of 1/1024 (the RESIDUAL register). It is positive when K is too large
and near zero when the LMS has converged. The LMS itself balances b z, so
the residual of a converged loop at a slowly moving fraction need not average
exactly zero.

Status and flags
----------------

The loop publishes a snapshot of its state, codes, K_r, KFINE, RESIDUAL and the trim and K flags of BANDWIDTH
every 16 ckr cycles with a toggle, and the register block captures it when the
synchronised toggle changes. A read of a snapshot register waits (PREADY low)
until a fresh snapshot has arrived, so that a host that runs pclk only during
its accesses still reads current values. STATUS waits for one as well but
gives up quietly after 31 wait states, because it must be readable during loss
of reference. The sticky flags live in their source domains, and writing 1 to
a flag flips that flag's clear toggle, which the source takes whenever its
clock runs. The register map gives every field.

Top-level ports
---------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - rst_n
     - in
     - 1
     - reset, asserted asynchronously, released in each domain through two flops
   * - fref
     - in
     - 1
     - the reference itself, for the loss-of-reference toggle
   * - ckr
     - in
     - 1
     - retimed reference from the sampler, falling edge active
   * - q
     - in
     - 1
     - sampler decision, 1 when the DCO edge came first
   * - cnt
     - in
     - 6
     - counter sample R_V
   * - ckv8
     - in
     - 1
     - DCO/8 from the counter
   * - pclk, psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - 
     - APB
   * - prdata[31:0], pready, pslverr
     - out
     - 
     - APB
   * - dco_en
     - out
     - 1
     - DCO enable, CTRL bit 0
   * - band
     - out
     - 7
     - DCO band code
   * - fine
     - out
     - 14
     - DCO fine code
   * - prop
     - out
     - 7
     - proportional code, 1/16 fine LSB
   * - pb
     - out
     - 1
     - decision to the proportional bank, 1 raises f
   * - code
     - out
     - 9
     - DTC code
   * - out_en
     - out
     - 1
     - output buffer enable: CTRL out_en, locked in TRACK and no loss of reference
   * - lor
     - out
     - 1
     - loss of reference
   * - locked
     - out
     - 1
     - the monitor's lock flag, cleared at once by loss of reference

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Register or use
   * - CTRL_RESET
     - 7
     - CTRL
   * - FCW_RESET
     - 22528 (22.0)
     - FCW
   * - BAND_RESET
     - 64
     - BAND, and the band code in reset
   * - FINE_RESET
     - 8192
     - FINE, and the fine code in reset
   * - PROP_RESET
     - 52
     - PROP, and the prop code in reset
   * - K_RESET
     - 307200 (300.0)
     - DTC_K, and K in reset
   * - MU_RESET
     - 14
     - MU
   * - RHO_RESET
     - 8
     - RHO
   * - ACQ_RESET
     - 0x102801A0 (K_p 416, K_i 16, gear 2, 16 reversals)
     - ACQ
   * - KICK_RESET
     - 22687 (1.385, 78 kHz at K FCW 4438)
     - KICK
   * - PHASE_RESET
     - 0
     - R_R in reset in 1/1024, no register

The DTC code in reset is round(K_RESET (1 - frac(PHASE_RESET)) / 1024).

d_cosim wrapper
---------------

sesdtc_cosim puts every input into one vector and ties the APB port off with
pclk held low, so the registers keep their reset values. No output port is
wider than 32 bits, because the stock d_cosim shim reads each port bit with a
32-bit int shift (``1 << i``). It takes the same parameters as sesdtc_logic
and is left out of synthesis (``ifndef SYNTHESIS``), so that sesdtc_logic
stays a top module when every file in rtl/ is read together.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - din
     - in
     - 11
     - din[5:0] = cnt, din[6] = ckr, din[7] = q, din[8] = rst_n, din[9] = fref, din[10] = ckv8
   * - code, fine, prop, pb, band, dco_en, out_en, lor, locked
     - out
     - 9, 14, 7, 1, 7, 1, 1, 1, 1
     - as on sesdtc_logic

The library is built by ``make -C tests/rtl cosim``, which writes
``build/rtl/cosim/sesdtc_cosim.so``. The parameters are make variables
(``make -C tests/rtl cosim COSIM_DIR=/some/dir FCW_RESET=22656 K_RESET=308603``),
passed to Verilator as ``-G`` options, and the defaults there give a preset
start (CTRL_RESET 15). The rule runs the installed vlnggen with its stock shim::

   ngspice -n -b -- /usr/local/share/ngspice/scripts/vlnggen --x-initial-edge \
      -GCTRL_RESET=15 ... --top-module sesdtc_cosim rtl/*.sv
   mv .so sesdtc_cosim.so

ngspice parses options itself, so ``--`` must come before vlnggen. ``-n``
keeps a ``.spiceinit`` from putting another shim on the sourcepath, and the
rule fails unless the log shows the installed one. vlnggen names its library
after the first argument that ends in ``.v``, so with ``.sv`` sources it
writes ``.so``, which the rule renames. ``--x-initial-edge`` is needed because
rst_n starts low.

vlnggen maps the ports onto the d_cosim vectors in the order of
``_obj_dir/inputs.h`` and ``_obj_dir/outputs.h``, most significant bit first.
With Verilator 5.046 the outputs run dco_en, lor, prop, pb, band, out_en,
locked, code, fine, so a deck must take its node order from the header.
``tests/rtl/cosim_nodes.py`` writes the instance from both headers and stops if
a port is missing, unknown or of the wrong width. d_cosim's own output delay
must be set to 10 ps. tests/rtl/cosim_check.sp is a complete example.

Timing
------

The flow should treat these paths as exceptions. The register outputs into
the loop's settings copy and the RESET-edge loads are quasi-static (taken two
ckr edges after a write or with the loop in reset), so they are false paths.
The synchroniser inputs are asynchronous. lor and the loop's asynchronous reset
drive asynchronous set and clear pins only. Everything else is single-cycle in
its own domain, with cnt and q arriving half a ckr cycle before the falling
edge.

Tests
-----

``make -C tests/rtl`` builds and runs every testbench and ends with a line
"N passed, N failed". It exits non-zero on any failure, and a testbench that
fails to build, crashes or prints no result counts as a failure.
``make -C tests/rtl build`` only builds them, and ``make -C tests/rtl reset``
runs the Icarus reset test alone. The results below are Verilated RTL (Icarus
for the reset tests) around ideal C++ models of the DCO, DTC, sampler and
counter, from that run.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Case
     - Result
   * - dtc_lms
     - single updates, convergence from 10% high and low, paired updates, rounding
     - 22 checks. Paired updates now move K by exactly mu times the sum of b z of a bit-exact model of the regressor
   * - dtc_lms_regressor
     - the regressor against the bit-exact model over 300,000 updates, a constant x, the 21 + 1/256 pattern, update signs in both orders, the window gear
     - every step equal to -mu b z; z = x at a constant x, so pairs cancel; over one pattern the fast part sums to 488/1024 with every decision early (the sum of x is 512) and to 16,434/1024 with decisions that follow the ramp (16,384 expected, 65,536 with x itself)
   * - phase_tracker
     - counter model at two FCWs, single slips of 1 to 31 edges, an error ramped to +100 and -100 cycles and back
     - e_I and every code as computed in C++, e_I held at 31 and -32 and back to the error without a wrap
   * - loop_filter
     - every mode, gears, load, clamps
     - exact steps (e_I = +2 in FREQ_ACQ with K_p 384 moves acc by 32 LSB and sets fine to acc + 768)
   * - band_search
     - band table with 0.87% steps at 43.5 kHz, 1.17% at 33 kHz and 0.87% at 52 kHz, FCW 20 to 24 in steps of 1/64
     - nearer band (within f_R/32) at all 771 points, K_fine within 0.22% of the secant, alpha K_fine within 3.3% of KICK f_R / (K FCW) at K FCW 5,050, 3,620 and 6,870
   * - band_search
     - a re-aim at K FCW 3,620 after a search at 5,050
     - prop scaled by 5,050/3,620 within one code, no fine code loaded, no gain_done
   * - bandwidth_control
     - decisions that follow the perturbation with a correlation of 1.5 and 2/3 times the target's, none, and the trim frozen
     - estimates 373 and 157 (384 and 171 expected, one window's standard deviation 6 to 10%), g stepped to 197 and 305 as the rule gives, g kept at 256 without correlation, nothing injected while frozen
   * - band_search
     - target 0.25 and 0.75 of a band step above band 74
     - band 74 and band 75 chosen
   * - sequencer
     - every transition, the fine clamp held, on every other edge in both orders, and on 63 edges of each window at its start or end, the watchdog, a hand-over on edge 4,095, FCW write in HOLD, phase search
     - as in the transition table, BAND on edges 64, 127 and 128 and never for 63 a window, BAND on edge 4,096 of FREQ_ACQ, no watchdog after the hand-over, shifts of 256 down to 1 (1/1024) with the decision's sign
   * - phase_monitor
     - K at a rail on 0, 511, 512 and 1,024 decisions of a window, at its start or end, a window cut by a state outside PHASE_ACQ and TRACK
     - the fault on the last edge of the window with 512 or more and not with 511, cleared by a window off the rail, none for K in range
   * - lor_detector
     - last FREF edge at 16 phases, ckv8 at 1.5, 1.75, 5/8 and 6/8 GHz, FREF starting 100 ns after ckv8
     - flag and gate on edge 8 after lock and 11 before, none at 1.5 GHz. The 5-cycle limit flags at 1.75 GHz, the 8-cycle limit does not
   * - regs
     - reset values, masks, address errors, sticky toggles, snapshot waits and timeout
     - all as in the register map
   * - acquisition_gear
     - prop codes 20 to 127 at setting 3, setting 1, 200 decisions of one sign, alternating decisions, re-arming, 4 reversals, setting 0
     - factors 4, 3, 2 and 1 as prop fits 127 with rho times the square, down on the 16th reversal and not before, the first decision after arming no reversal
   * - acquisition
     - FREQ_ACQ from +-44, +11 and -2 MHz at K_fine 33, 43.5 and 52 kHz, then PHASE_ACQ and TRACK
     - e_I peak 2 cycles, overshoot at most 1 cycle, below 0.5 ps over the last 500 cycles
   * - closed_loop
     - preset start, +-15 ps, prop 48 at 40 kHz a fine LSB, gear off (ACQ_RESET 0x801A0, as for cosim)
     - below 3 ps from cycles 100 and 90 (slew estimates 98 and 91), at most 0.49 ps over cycles 200 to 232
   * - system
     - cold start at FCW 22.0 with the typical table
     - TRACK after 2,642 cycles, nearer band, out_en only after lock, prop 75 (25 x 3) in PHASE_ACQ, gear down on cycle 2,430 and prop back to 25
   * - system
     - cold starts with the slow and fast tables at FCW 20 and 24
     - TRACK after 2,637 to 2,765 cycles, nearer band, no loss of reference
   * - system
     - FCW writes 22.0 to 22.5, 20.0 to 24.0 and 24.0 to 20.0 while locked
     - BAND on the next edge, TRACK again after 2,638 cycles, fine code within 10% to 90%
   * - system
     - FREF stopped for 1 us while locked
     - lor, out_en low and locked low during it, HOLD on the first edge back, TRACK after 323 cycles, out_en after that
   * - system
     - dco_en written 0 then 1, a 7% step of the whole table
     - restart from RESET and relock. Fine clamp, a new band search 132 cycles after the step and relock
   * - system
     - ACQ gains written 0, then a 0.2% step of the table
     - BAND exactly 4,096 cycles after FREQ_ACQ is entered, FLAGS watchdog set and fine clamp clear, cleared by writing 1
   * - system
     - the DTC made too short for the period and K set to its top while locked, then both put back
     - locked and out_en low 1,288 cycles later and not again, STATUS calibration fault, FLAGS 0x44; lock and out_en back 1,331 cycles after K returns
   * - cosim
     - sesdtc_cosim.so in ngspice, 24 ckr cycles, preset start
     - presets during reset, every output equal to a cycle model 50 ps after every falling edge, out_en rises at 27.5 ns
   * - reset
     - Icarus, clocks running, pclk stopped, 10 cycles after release
     - reset_unknowns = 0
   * - reset_planted
     - the same on a copy where pb has no reset value
     - reset_unknowns = 1

Relock after an FCW write takes 2,638 cycles in these runs, of which
about 2,310 are the band search and gain measurement. Without the phase search
it took 3,300 to 3,700.

The clamp case steps the whole table by 7%, beyond the 14-bit bank. With a
step of 8% or 10% the loop used to lose lock and never reach TRACK again
within 14,000 cycles, because e_I wrapped and threw the fine code across the
bank, which reset the run of clamped edges. With e_I held and the clamp judged
over a window, the logic bench relocks from steps of 8, 10 and 20% either
way within 2,902 cycles. A slow drift reaches the clamp and starts a band
search, as the drift cases of the logic bench show.
