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
stage, at band 89 and the centre fine code (about 5.5 GHz at the typical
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
and to 0 with fref_d about a quarter period after and before a ckv edge, and
the second and fourth come a time td after a fixed source time near the
measured ckv edge and the one ten periods later. The timing error is measured at the pins
as in the rest of the project, e = t(ckv rising through vdd/2) - t(fref_d
rising through vdd/2), so positive e means the DCO edge is late. The decision
is read from q at the falling edge of ckr, where the logic reads it, and must
be within 10% of a rail.

A bisection on td finds where the decision after the preset to 0 flips. Its
first run, at td = 0, measures where the pins cross (e = 0), and seven halvings
then narrow an interval of 10 ps either side of that crossing. An end of the
interval counts only once a run has decided there, so the search fails unless
it has seen both decisions. The flip is the middle of the last interval. The
search does not take q = 1 as "ckv first". It compares each test decision with
the decision after the first preset, where ckv came a quarter period ahead, so
a sampler of the wrong sign still gives its flip and is then caught by q_ok. A
run in which both presets decided alike stops the testbench with an error. Two
more runs place both test edges 2 ps either side of the flip and check the
decision after both presets. They also check that q held each preset up to
its test edge, and measure ckr's delay, q's lead on ckr and the skew between
the inputs. The testbench prints these figures:

=============  =============================================================
Figure         Meaning
=============  =============================================================
offset_ps      timing error e at which the decision flips, that is the flip
               against the pin crossing; the loop holds e here in lock, and
               the loop model takes it as sampler_offset_s
offset_ok      1 when offset_ps is within its budget of 2 ps either way
resolved_ps    half the final bisection interval, the smallest timing
               difference from the flip that was decided
check_span_ps  e of the early check run minus e of the late one, 4 ps when
               the check runs sit where they should
meta_runs      decisions that were not within 10% of a rail at the read-out,
               over the bisection
runs           transient runs, the first one included
q_ok           1 when q is correct and at a full level 2 ps either side of
               the flip after both presets, and held each preset
ckr_delay_ps   fref_d rising to ckr rising, with fref_d 2 ps after the flip
q_lead_ps      q rising to ckr rising after the fourth decision in the same
               run, printed only when q rose there
power_uw       mean supply power of the sampler over that run, with four
               decisions in 4 ns rather than one
skew_ps        ckvb falling through vdd/2 minus ckv rising through vdd/2 at
               the sampler's inputs
=============  =============================================================

The rows on this testbench are given under Rows and the planted fault below.
The testbench also prints the offset's budget of 2 ps either way as a comment
line beside the figures. No figure is printed if any measurement fails or the
search has not decided at both ends of its interval. The testbench then
prints an error line, so the run fails. Every measurement that later lines use
is set to an impossible value first, because a failed measurement in ngspice
keeps its old value. The maximum time step is 2.5 ps, the same as the model
bench's measurements.

The model bench measures the same offset in a cheaper way, described in
"Device noise and the loop model's block parameters". There a pulse with
ring-like edges drives the DCO's output stage on its own, several fref_d
edges share one transient two DCO periods apart, and a few runs narrow the
interval around the flip to 0.1 ps.

Results
-------

The figures below come from ``signoff sim signoff/sesdtc.toml sampler --corner
CORNER --out build/sampler-CORNER`` on commit ffce3eb, at schematic level with
a 2.5 ps maximum step. The testbench holds band 89 at the centre fine code
rather than a frequency, so the DCO runs at 5.47 GHz at tt, 3.85 GHz at ss and
7.47 GHz at ff. The CPU time is the user time of the whole run, on a machine
that other simulations shared.

==============  ============  ==============  ==============
Figure          tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
==============  ============  ==============  ==============
offset_ps       -2.32         -3.10           -1.23
offset_ok       0             0               1
resolved_ps     0.050         0.056           0.056
check_span_ps   4.05          3.99            4.14
meta_runs       0             0               0
runs            11            11              11
q_ok            1             1               1
ckr_delay_ps    312.9         449.9           227.2
q_lead_ps       183.1         260.5           134.0
power_uw        9.43          5.89            14.93
skew_ps         0.62          1.13            0.18
CPU minutes     11.3          12.6            8.1
==============  ============  ==============  ==============

The decision flips with fref_d 2.32 ps after the ckv edge at tt, 3.10 ps after
it at ss and 1.23 ps after it at ff. The offset therefore meets its 2 ps budget
at ff only and misses it at tt and ss. In lock the loop holds the DCO edge that
much early. The decisions 2 ps either side of the flip were right after both
presets at every corner, at a full level, and q held each preset, so q_ok is 1
throughout. check_span_ps shows that the two check runs sat 4 ps apart at the
pins, as intended. q leads ckr by one DCO period, so q changes on the first
falling edge after fref_d.

The model bench finds the same flip in its own way (see "Device noise and the
loop model's block parameters") and its parameter files give
sampler_offset_s = -1.45, -1.01 and -1.62 ps at tt, ss and ff. It drives the
DCO's output stage with a ring-like pulse near 5.25 GHz at every corner. The
testbench here is driven by the DCO itself at band 89, whose frequency and
edge rate follow the corner (3.85 GHz at ss, 7.47 GHz at ff). We have not
separated how much of the difference between the two benches comes from the
frequency and how much from the drive.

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

The whole testbench (11 runs, each with the DCO in it) took 19 minutes of wall
time at tt and at ss and 14 at ff on a shared machine. It needs more than the 30 minutes a
deck gets by default when the machine is busy.

Rows and the planted fault
--------------------------

Four rows of the configuration use this testbench, each at every corner. The
offset is where the loop holds the DCO edge in lock, so it adds straight to
the lock error, and the sampler has 2 ps of that error to itself. The decision
row asks for what the bang-bang loop cannot do without: a decision of the
right sign, at a logic level where the logic reads it, once the timing error
is a little way from the flip. q_ok gives that 2 ps either side of the flip
after a preset to either value. The other figures describe the search
(resolved_ps, check_span_ps, runs) or are printed for the record, and no row
uses them.

=======================  =========  ===========  ==========
Row                      Figure     Limit        wire_cap
=======================  =========  ===========  ==========
sampler_offset           offset_ps  -2 to 2 ps   0.15 fF
sampler_offset_wire2     offset_ps  -2 to 2 ps   0.3 fF
sampler_decision         q_ok       1            0.15 fF
sampler_decision_wire2   q_ok       1            0.3 fF
sampler_decision_tt      q_ok       1            0.15 fF, tt only
=======================  =========  ===========  ==========

The figures below come from ``signoff sim signoff/sesdtc.toml sampler
--corner CORNER --at wire_cap=C`` on commit d8ee29b, at schematic level, one
ngspice run at a time on a machine that other simulations shared. Band 89
runs at 5.60, 3.95 and 7.61 GHz at tt, ss and ff, and doubled wire loads lower
that by 0.2% at most.

=============  ============  ==============  ==============
Figure         tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
=============  ============  ==============  ==============
offset_ps      -2.10         -2.70           -1.14
q_ok           1             1               1
meta_runs      0             0               0
ckr_delay_ps   305.1         435.4           223.3
q_lead_ps      178.8         253.3           131.4
skew_ps        0.44          0.83            0.13
CPU minutes    7.5           7.2             5.0
=============  ============  ==============  ==============

With wire loads doubled:

=============  ============  ==============  ==============
Figure         tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
=============  ============  ==============  ==============
offset_ps      -2.80         -3.97           -1.65
q_ok           1             1               1
meta_runs      0             0               0
ckr_delay_ps   312.6         446.2           228.6
q_lead_ps      178.6         252.9           131.3
skew_ps        0.39          0.80            0.16
CPU minutes    6.0           6.5             4.6
=============  ============  ==============  ==============

The decision row is met everywhere. The offset misses its 2 ps at tt and ss
and meets it at ff, and doubled wire loads move the flip a further 0.71, 1.26
and 0.51 ps from the crossing. Both offset rows are on the pending list. The
offsets are smaller than those under Results, which ran on ffce3eb, before the
DCO's oxide bias, fine-bit drivers and vmid divider. Band 89 now runs faster
(5.60 against 5.47 GHz at tt) and the skew between the inputs is lower, and we
have not separated which of the DCO's changes moved the flip.

The planted fault tests/faults/sampler_pair_swap.patch swaps the gates of the
input pair, so N10 sits on ckvbd and N11 on ckvd. That is two node names, and
the sampler then gives every decision the wrong sign. In a patched copy of
the tree at d8ee29b, the same command gave q_ok = 0 at all three corners. The
flip stayed where it was (-2.12, -2.68 and -1.16 ps), and the preset with ckv
first left q low and the other left it high. The CPU times were 6.1, 7.3 and
5.3 minutes at tt, ss and ff, with ss and ff side by side. The [[fault]] entry
sampler_pair_swap is judged on sampler_decision_tt, the decision row at the
typical corner alone, so CI reruns this testbench once for it.
