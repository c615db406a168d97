Sampler (sampler)
=================

The sampler is the loop's one-bit phase detector. A StrongARM latch, clocked
by the rising edge of fref_d, compares ckv with ckvb and decides whether the
rising ckv edge came before fref_d (q = 1, the DCO is early) or after it
(q = 0, the DCO is late). A NAND set-reset latch holds the decision while the
StrongARM resets, and a latch that is transparent while ckv is low passes it to
q on the next falling edge of ckv. Two flip-flops on falling ckv retime fref_d
itself, and the second of them drives ckr, the clock of the loop logic and of
the counter's sampling. ckr
therefore rises one DCO period after q changes, and about 1.5 DCO periods after
fref_d when the loop is locked.

Ports
-----

======  =========  ==========================================================
Port    Direction  Description
======  =========  ==========================================================
vdd     supply     0.7 V
vss     supply     ground
ckv     input      DCO clock, 5.0 to 7 GHz, seven gate fins of load
ckvb    input      complement of ckv, the same load as ckv
fref_d  input      delayed reference from the DTC, 250 MHz
q       output     decision, 1 when the ckv edge came first, held for a
                   reference cycle
ckr     output     fref_d retimed on falling ckv, 250 MHz, for the logic and
                   the counter
======  =========  ==========================================================

Operation
---------

The decision is taken on the waveforms themselves. When the loop is locked
the fref_d edge lands on a rising ckv edge, where ckv and ckvb cross with a
slope of about 0.07 V/ps, so a timing difference of 1 fs is already a
differential input of some 0.1 mV. The StrongARM resolves such inputs to full
levels, as the results below show.

The StrongARM does not sample at the instant its clock crosses mid-swing. Its
tail turns on as fref_d rises, and the input pair integrates for about 13 ps
before the cross-coupled pair takes over, so a latch fed straight from the DCO
flipped with fref_d 13 ps ahead of ckv. Each of ckv and ckvb therefore passes
two inverters before the input pair. Their delay tracks the latch's own delay
over the corners and cancels most of it, and the inverters also give the input
pair the same edge rate whatever the DCO buffer delivers. The remaining offset
is given under Results.

The two reference flip-flops are C2MOS master-slave flip-flops
(``sampler_flop``). The master is transparent while ckv is high and the slave
while ckv is low, so they capture on the falling edge. The q latch
(``sampler_latch``) is a C2MOS latch of the slave's kind. All of them take ckv
and ckvb as their two clock phases, so both DCO outputs carry the same gate
load. When fref_d lands on a rising ckv edge the decision has half a DCO period
to settle before the first falling edge. That edge opens the q latch and
captures fref_d in the first reference flip-flop, and the second reference
flip-flop raises ckr one period later. ckr falls in the same way after fref_d
falls, so its duty cycle follows that of fref_d.

The first design retimed q with a third flip-flop. At the slow corner the
set-reset latch settled about 60 ps after fref_d, and the master's stacked
pull-up could not follow in the 30 ps left before the falling edge, so q missed
that edge and changed together with ckr. The set-reset latch already holds
the decision for the whole reference cycle, so the master stage added nothing
but delay, and a latch transparent while ckv is low now takes its place. In lock the decision
is always settled before the latch opens, so q still changes on the falling
edge. Out of lock, a decision that arrives while ckv is low passes straight
through.

When the loop is not locked, fref_d can land anywhere in the ckv cycle. If it
lands just before a falling edge the first reference flip-flop may resolve late
or catch the next edge, and ckr then rises one period later. Because the logic
reads q on the falling edge of ckr, about 2 ns later, no decision is lost.

The StrongARM, the latch and the flip-flops leave nets floating at DC (the
input pair's drain on the losing side, and the holding node of each latch).
ngspice's operating point does not converge with them, so the testbench starts
with ``uic``. With ``.options rshunt=1e9`` (1 nA at 1 V on every net, below 1 mV of
droop on a 1 fF node per nanosecond) the operating point converges.

Sizing
------

All devices are 20 nm long and rvt. There are 53 transistors.

============================================  =====  ============================================
Devices                                       Fins   Reason
============================================  =====  ============================================
ckv, ckvb first inverters (N1, N2, N5, N6)    1      one fin pair of load on each DCO output
ckv, ckvb second inverters (N3, N4, N7, N8)   2      drive the input pair, and set the delay
                                                     that cancels the aperture delay
tail (N9)                                     4      short integration, so the decision
                                                     instant is early and its delay small
input pair (N10, N11)                         3      gm against kickback from the
                                                     regenerating pair
cross-coupled pairs (N12 to N15)              2      regeneration time constant of a few ps
reset devices (N16 to N19)                    1      2 ns of reset time are available
latch pull-ups (N20, N21, N24, N25)           1      light load on the StrongARM outputs
latch pull-downs (N22, N23, N26, N27)         2      stacked two high, and the falling output
                                                     must settle within half a period
q latch and flip-flop stages                  1      half a DCO period for each latch
output inverters                              2      q and ckr drive 1 fF of bridge and the
                                                     wire, ckr also the counter's input
============================================  =====  ============================================

Testbench
---------

The sampler decides where ckv and ckvb cross, so its offset depends on the
DCO's output stage as much as on the latch. The testbench (``sampler``)
therefore drives the sampler from the DCO itself, through the DCO's own output
stage, at band 81 and the centre fine code (about 5.5 GHz at the typical
corner), with its bias from ``cgm_bias``. ckv carries the rest of the loop's
load: the counter (with rst_n released) and the output buffer (enabled,
driving 30 fF). fref_d comes from three kit inverters of 2, 2 and 5 fins, as
in the DTC's output, fed from a source with 15 ps edges through 200 Ω. q, ckr
and the counter outputs are loaded with 1 fF plus the wire load. The DCO, its
bias and the loads have a supply of their own, so the power below is the
sampler's.

The DCO runs free from a held ring node, and every run of the testbench starts
it the same way, so its edges fall at the same instants in every run. A first
run finds the 16th rising ckv edge (about 3 ns in, when the DCO has settled)
and the period over the next ten cycles, and the fref_d pulses of the later
runs are placed from these.

Each run has four fref_d pulses. The first and third preset the decision to 1
and to 0 with fref_d a quarter period away from any ckv edge, and the second
and fourth come a time td after a fixed source time near the measured ckv
edge and the one ten periods later. The timing error is measured at the pins
as in the rest of the project, e = t(ckv rising through vdd/2) - t(fref_d
rising through vdd/2), so positive e means the DCO edge is late. The decision
is read from q at the falling edge of ckr, where the logic reads it, and must
be within 10% of a rail.

A bisection on td, from -30 ps to +30 ps in 10 halvings, finds where the
decision after the preset to 0 flips. Two more runs at e = -2 ps and +2 ps
check the decision after both presets, and measure ckr's delay, q's lead on
ckr and the skew between the inputs. The testbench prints these figures:

=============  =============================================================
Figure         Meaning
=============  =============================================================
offset_ps      timing error e at which the decision flips; the loop holds e
               here in lock, and the loop model takes it as
               sampler_offset_s
resolved_ps    half the final bisection interval, the smallest timing
               difference from the flip point that was decided
meta_runs      decisions that were not within 10% of a rail at the read-out,
               over the bisection
q_ok           1 when q is correct and at a full level at +-2 ps after both
               presets
ckr_delay_ps   fref_d rising to ckr rising, with e = -2 ps
q_lead_ps      q rising to ckr rising in the same run
power_uw       mean supply power of the sampler over that run, with four
               decisions in 4 ns rather than one
skew_ps        ckvb falling through vdd/2 minus ckv rising through vdd/2 at
               the sampler's inputs
=============  =============================================================

No figure is printed if any measurement fails or the bisection's end runs do
not straddle the flip. The maximum time step is 2.5 ps, the same as the model
bench's measurements.

The model bench measures the same offset in a cheaper way, described in
"Device noise and the loop model's block parameters". There a pulse with
ring-like edges drives the DCO's output stage on its own, several fref_d
edges share one transient two DCO periods apart, and a few runs narrow the
interval around the flip to 0.1 ps.

Results
-------

Through today's DCO output stage ckvb falls several ps before ckv rises, and
the sampler flips with the ckv edge that much late. The figures below are all
schematic level. The deck figures come from ``signoff sim ... sampler --corner
tt_0p70v_25c`` (2.5 ps maximum step, DCO at band 81, 5.51 GHz), and the model
bench figures from its own offset search at 5.25 GHz (the model bench runs at
tt and ss, and the same code run on its own at ff), with the output stage
driven by a ring-like pulse.

=================================  ============  ==============  ==============
Figure                             tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
=================================  ============  ==============  ==============
offset_ps (deck)                   6.549
skew_ps (deck)                     -8.67
resolved_ps (deck)                 0.028
meta_runs (deck)                   0
q_ok (deck)                        0
ckr_delay_ps (deck)                300.5
q_lead_ps (deck)                   182.1
power_uw (deck)                    9.56
sampler_offset_s (model bench)     6.86 ps       8.96 ps         5.96 ps
dco_skew_s (model bench)           -8.52 ps      -11.28 ps       -6.83 ps
=================================  ============  ==============  ==============

q_ok is 0 because the flip lies 6.5 ps from the ckv edge. With fref_d 2 ps
after the ckv edge at the pins the decision is still 1 (DCO early), so the
loop would hold the DCO edge 6.5 ps late, which is the static lock offset the
first closed loop showed. A DCO output stage whose ckv and ckvb cross at ckv's
mid-swing removes it. Near the flip the StrongARM stalls, with oa and ob a
quarter of the supply apart, until the next ckv transition ends the decision
110 to 130 ps after fref_d (see "Device noise and the loop model's block
parameters"). q was still at a full level at every read-out.

With the sampler driven through two identical four-fin inverters, as the
testbench did before, the latch alone flipped within 0.16 ps of the ckv edge
at every corner:

=============  ============  ==============  ==============
Figure         tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
=============  ============  ==============  ==============
offset_ps      -0.012        0.131           -0.154
q_ok           1             1               1
ckr_delay_ps   299.0         311.1           291.1
q_lead_ps      181.7         181.6           181.8
power_uw       8.99          7.95            10.39
=============  ============  ==============  ==============

These offsets are given in the timing-error convention, so their signs are
the opposite of the figures printed then. q leads ckr by one DCO period at
every corner, so q changes on the first falling edge after fref_d, and ckr
rises 1.5 DCO periods plus 18 to 38 ps after fref_d. The counter note gives
which ckv edges the count includes with this delay.

The whole testbench (15 runs, each with the DCO in it) took 18 minutes of wall
time at the typical corner on a shared machine. It needs more than the 30
minutes a deck gets by default when the machine is busy.
