Device noise and the loop model's block parameters
==================================================

ngspice has no periodic noise analysis, and its devices are silent in a
transient. The loop model therefore takes its random jitter from estimates:
the sensitivity of each block's timing to a small disturbance, simulated on the
transistors, times the device noise that ``.noise`` gives at the block's bias
points. Every figure below is such an estimate. The kit's model cards carry no
noise parameters, so ``.noise`` uses BSIM-CMG's default thermal and flicker
noise, and every log line that gives a noise figure says so.

The measurements are made by the model bench (``signoff sim signoff/sesdtc.toml
model``) at the corner it is run at, on the schematic netlists, and written into
the model's parameter file together with the DCO, DTC and sampler tables. Every
transient uses the same maximum time step, which is written into the file as
``max_step_s``.

DCO phase noise
---------------

We follow the impulse sensitivity function (ISF) method of Hajimiri and Lee
("A general theory of phase noise in electrical oscillators", IEEE JSSC 1998).
A charge q injected into a ring node at phase x of the cycle leaves a permanent
phase shift Gamma(x) q / q_max. We never need q_max on its own, because the
bench measures Gamma(x)/q_max directly, in radians per coulomb.

The ISF comes from one free-running transient of the DCO at the searched band
and the fine code the loop will lock at, with its real bias and loads. After
2.5 ns of settling, a current source inside the DCO injects 16 pulses of 4 fC
into the first ring node r1, at phases spread evenly over the cycle and three
DCO cycles apart, followed by 4 pulses of 2 fC at four of the same phases. A
pulse is 7 ps long (2 ps edges), which is short against the 190 ps period.
The rising ckv edges of the whole run are fitted at once, as a straight line in
the cycle number plus a slow quadratic drift plus a step at every kick, leaving
out the edge that follows each kick while the amplitude settles. The step is
the time shift dt that the kick left, so Gamma(x)/q_max = -2 pi (dt/T) / q. The
half-size kicks check that the pulses are small enough to be linear: the bench
fails if they give a Gamma that differs from the full-size kicks (interpolated
to the same phase) by more than 20% of the ISF's peak. The three ring nodes
are alike, so one node is measured and the result is used for all three.

The noise current comes from ``.noise`` on the ring stage that drives r1, at
16 bias points taken from one clean cycle of the same transient (its input
r3, its output r1 and the header node vring). The stage is copied with its
PMOS and NMOS sides on separate output nodes. Each side's output is held at the
cycle's voltage by a source, and a current-controlled voltage source senses
the noise current into it. Each spectrum is fitted as S(f) = S_white + K/f.

With S_white(x) the sum of both sides at phase x, the white-FM phase noise is

    L(df) = 3 mean_x[(Gamma(x)/q_max)^2 S_white(x)] / (2 (2 pi df)^2)

for the three nodes, with S one-sided in A^2/Hz and df in Hz. The bench writes
L(1 MHz) as ``dco_white_dbc_hz_1mhz``. Flicker noise reaches the close-in phase
through the mean of Gamma weighted by each side's flicker amplitude. The two
sides are independent sources that act in opposite halves of the cycle, where
Gamma has opposite signs, so they are kept apart rather than summed first. The
1/f^3 corner is

    f_c = sum over sides of mean_x[(Gamma(x)/q_max) sqrt(K_side(x))]^2 / mean_x[(Gamma(x)/q_max)^2 S_white(x)]

and is written as ``dco_flicker_corner_hz``. Note that the stage's own devices
are the only sources included. The header, the bias, the band switches and the
fine bank add noise that this estimate leaves out.

DTC time noise
--------------

The DTC's noise is a bound rather than a measurement of the edge. A DTC stage
inverter (``dtc_inv``, 2 fins) is biased at its trip point by tying its input
to its output, with a second stage as its load, and ``.noise`` gives the whole
noise voltage of that node from 100 kHz upwards. Divided by the slope of the
same stage's edge (from a short chain in the same run), it gives the time
noise of one stage. The stages an edge passes at the mean code in lock (half
of K) are counted from the DTC's measured delay at that code and the chain's
stage delay, and the stages are added in power. The whole node noise is more
than a switching edge samples, so this overestimates. The result is written as
``dtc_noise_rms_s``.

Sampler time noise and metastability
------------------------------------

The sampler's input-referred noise comes from ``.noise`` of the StrongARM's
differential output (oa minus ob), referred to the ckv input. A bisection of
single operating points first finds the input level that puts the input pair's
gates (after the two input inverters) at mid-supply, where they cross during a
decision, and ckv and ckvb are both held there with fref_d high. The inverters
have a gain of several hundred together, so the level must be found to well
below a millivolt, and a DC sweep lost its operating point in that steep part
at ss_0p665v_125c. Every node carries 10 MΩ to ground (rshunt) so that the
retiming latches, whose holding nodes float at DC, have an operating point. The referred density is flat up to about
1 GHz and rises above a few GHz, where the input's gain to the latch falls, so
the white level and the flicker coefficient are fitted below 1 GHz. The white
part is taken over the noise bandwidth 1/(2 T) of an integration as long as a
clear decision takes, and the flicker part over the jitter band (100 kHz to
50 MHz). The result is divided by the slope of ckv - ckvb where they cross at
the sampler's inputs, and the larger of two bias points (fref_d at vdd and at
0.75 vdd) is written as ``sampler_noise_rms_s``.

The metastable window (``sampler_metastable_s``) is measured directly. The
offset search records, for every decision, the time from fref_d crossing
vdd/2 until the StrongARM's outputs are half a supply apart. The window is the
span of timing errors whose decisions took longer than half a DCO period.

Offset, skew and the other block parameters
-------------------------------------------

The sampler's offset is found through the DCO's output stage with the loop's
loads, as the sampler bench does it, but with several decisions in one
transient. A pulse with ring-like edges drives ``dco_outstage``, and ckv also
drives the counter and the output buffer. fref_d comes through inverters sized
like the DTC's output. Each transient holds three warm-up cycles and then one
test every two DCO cycles. The first run spreads six tests over a whole period
to find the flip, and each later run places four tests evenly inside the
interval that the earlier decisions left, until it is 0.1 ps wide. The offset
is the middle of that interval, and the timing error of every test is measured
at the pins. The same run gives ``dco_skew_s`` (ckvb falling minus ckv rising,
both at vdd/2) and the slope at the crossing.

The DCO table comes from dcochar at the searched band and its two
neighbours. The band is the one the loop's band search finds (nearest band by
a binary search at the fine bank's centre, then the nearer of the two
bracketing bands), but the bench does not step through the seven bits one run
at a time. One run measures bands 0, 63 and 127 at the centre code, and a fit
of the period against the band code predicts the band. One run for each of
that band and its neighbours gives their centre and end codes, and the
bracket is checked on these (a band further out is added when the prediction
was off). A last run holds the codes 512 below and above the lock code, the
lock code itself, and the lock code with a large proportional setting at both
values of pb. Half the pb swing divided by the setting, in the loop's units of
1/16 of a fine LSB, is ``dco_prop_step_hz``. The supply and temperature
sensitivities come from three more short runs at the lock code with the
corner's supply moved by plus and minus 10 mV and its temperature by +10 K.
The DTC's delay is measured for every code from 0 to ceil(K) + 16 in one
transient.

What the estimate leaves out
----------------------------

The jitter estimate carries the DCO's ring stages, the DTC, the sampler and a
white floor on the reference. Every other source is left out, and the table
says why. Each of them can only add jitter, so leaving it out makes the
estimate optimistic. The DTC's part errs the other way, because its figure is
a bound.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Source
     - Where it acts
     - Why it is left out
   * - DCO header device, band switches, fine-bank switches, the sub-node and plate resistors, and the three bias dividers of the plates and sub-nodes
     - frequency noise of the ring through its supply node and the switched capacitance
     - Only the ring stage's own devices have a noise current weighted by the ISF. The others act through a voltage on vring, on a plate or on a sub-node, and their transfer to frequency is not measured yet. The sub-node's divider (1 kOhm seen from vmid, 2 pF) is the largest of them: its 4 nV per root hertz reaches the first sub-node through 300 Ohm, and the 2 pF filters it only above about 80 MHz.
   * - Constant-gm bias
     - frequency noise through the header's gate (vbp)
     - The DCO's sensitivity to vbp and the bias's output noise at its operating point are not measured yet.
   * - Supply and ground noise
     - frequency noise through the DCO's supply sensitivity, timing noise in the DTC and sampler
     - The specification gives no supply noise spectrum. The measured supply sensitivity (dco_kvdd_hz_per_v) is used for drift only.
   * - Reference flicker noise and the reference buffer
     - edge jitter of FREF before the DTC
     - The reference is not part of the IP. A white phase floor of -150 dBc/Hz stands in for it (reference_floor_dbc_hz).
   * - DTC select tree, tap buffers and fine-stage switches as noise sources of their own
     - edge jitter of fref_d
     - The DTC's figure scales one inverter stage's noise by the number of stages the edge passes, so these parts enter only through that count.
   * - Flicker noise below 100 kHz
     - close-in phase noise
     - It lies below the integration band of the jitter row (100 kHz to 50 MHz), and the loop tracks it.
   * - Counter and retiming flip-flops
     - the integer count and the decision's read-out
     - Their timing picks a count or reads a settled decision, with about half a DCO period of margin, so it does not reach the phase while the count is right (count_errors).
   * - Output buffer
     - edge jitter of ckout
     - It sits after ckv and outside the loop. Its own jitter adds to the output clock's but not to the loop's, and it is not estimated yet.
   * - Digital supply noise of the loop logic
     - coupling into the analog supply
     - The logic's supply is not modelled. The blocks share one ideal supply in every bench.

The bandwidth trim's own perturbation is not left out. It is part of the logic,
so every report run of the model carries it, and it raises sigma_e by about 8
to 9% and the jitter by 9 to 16% against the same prop code without it (notes
Loop logic, section Bandwidth trim).

What the estimate leaves out matters twice for the bandwidth. The DCO sources
of the table, the bias and the supply would add frequency noise, which lowers
the sampler's gain, and the trim raises the kick to take that up, so the
bandwidth holds while the jitter grows. The model checks this with the DCO
noise 3 dB above and below its estimate and with up to 0.4 ps of white noise
added at the sampler, which stands in for the DTC parts, the reference buffer
and the retiming, all inside 2.0 to 4.5 MHz (notes Loop model, section
Bandwidth over the cases). The trim cannot see a noise source that acts only
after the loop, such as the output buffer, and none of these sources needs to.
The sampler's metastable window is the one block figure that moves the two
linearisations apart: the trim measures the gain with the window in it, and the
bandwidth figure takes sqrt(2/pi)/sigma_e without it.

Results
-------

Figures from the model bench, schematic level.

The parameters below come from ``signoff sim ... model --corner C`` at
tt_0p70v_25c and ss_0p665v_125c, with the wire load at 0.15 fF and a 2.5 ps
maximum step, on today's DCO. Its output stage (the last four inverters, ckv
through three and ckvb through two) was placed in a ``dco_outstage``
subcircuit of the same devices for these runs.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt_0p70v_25c
     - ss_0p665v_125c
   * - Searched band, lock code
     - 76, about 1601
     - 107, about 1926
   * - K_fine, codes 512 either side of lock
     - 37.34 kHz
     - 40.40 kHz
   * - Proportional step a 1/16 LSB unit (dco_prop_step_hz)
     - 2763 Hz
     - 2670 Hz
   * - Supply gain (dco_kvdd_hz_per_v)
     - 7.48 GHz/V
     - 7.37 GHz/V
   * - Temperature gain (dco_ktemp_hz_per_k)
     - -4.61 MHz/K
     - -3.02 MHz/K
   * - Sampler offset (sampler_offset_s)
     - +6.86 ps
     - +8.96 ps
   * - Skew, ckvb falling minus ckv rising (dco_skew_s)
     - -8.52 ps
     - -11.28 ps
   * - Span of decisions slower than half a period (sampler_metastable_s)
     - 1.30 ps
     - 0.75 ps
   * - Sampler time noise (sampler_noise_rms_s)
     - 47.5 fs
     - 70.1 fs
   * - DCO white FM at 1 MHz (dco_white_dbc_hz_1mhz)
     - -96.8 dBc/Hz
     - -93.3 dBc/Hz
   * - 1/f^3 corner (dco_flicker_corner_hz)
     - 313 kHz
     - 156 kHz
   * - Gamma/q_max, rms over the cycle
     - 3.59e12 rad/C
     - 5.86e12 rad/C
   * - Ring stage noise current over the cycle
     - 17.7 to 25.6 pA/rtHz
     - 16.1 to 24.5 pA/rtHz
   * - Device flicker corner, mean
     - 1.26 MHz
     - 0.71 MHz
   * - DTC LSB, K (codes 0 to ceil(K) + 16 written as dtc_delay)
     - 0.7243 ps, 262.9
     - 1.0156 ps, 187.5
   * - DTC time noise, a bound (dtc_noise_rms_s)
     - 121 fs (42 stages)
     - 205 fs (37 stages)

With these parameters the loop model gave the figures below (model level,
seed 1, the model's own run of the parameter file).

==============  ============  ==============
Figure          tt_0p70v_25c  ss_0p665v_125c
==============  ============  ==============
spur_dbc        -57.41        -49.27
jitter_ps       0.566         0.764
bw_mhz          5.28          3.99
sigma_e_ps      0.706         0.922
==============  ============  ==============

The bandwidth at the typical corner is above the 4.5 MHz limit of the
specification. The decision moves the DCO by 124 kHz there, as planned, but
sigma_e is only 0.71 ps, and the bandwidth grows as 1/sigma_e.

The whole model bench took 32.8 CPU-minutes of ngspice at tt and 26.2 at ss,
of which the DTC's every-code transient took 25.8 and 19.4 minutes. The other
parts together took about 7 minutes (DCO 3.5, sampler 2.3, kicks 1.1, the
noise decks under 1).

The sampler's offset and skew confirm what the first closed loop showed. ckvb
falls 8.5 ps before ckv rises at the typical corner and 11.3 ps at the slow
one, and the sampler decides where the two cross, so the loop must hold the
DCO edge 6.9 ps (9.0 ps at ss) late. The ISF is nearly odd over the cycle (its
mean is about 4% of its rms), so one noise source alone would give almost no
1/f^3 noise. The NMOS and PMOS sides act in opposite halves of the cycle,
though, and with their flicker kept apart the corner comes out at a quarter of
the devices' own.

Near the flip the StrongARM stalls. With fref_d a few tens of fs from the
offset, oa and ob part by about a quarter of the supply within 20 ps and then
hold until the next ckv transition ends the decision, 110 to 130 ps after the
fref_d edge. q was at a full level at its read-out in every test, because the
q latch stays open until ckv rises again. Decisions at a clear distance take
16 ps (tt) and 25 ps (ss).
