Output buffer (outbuf)
======================

The output buffer passes the DCO clock ckv to the serializer as ckout and
stops it cleanly when the logic lowers en. The enable is synchronised by two
flip-flops clocked on the falling edge of ckv, then passes a latch that is
transparent while ckv is low, and a NAND combines the latched enable with ckv.
Because the latched enable can only change while ckv is low, ckout never starts
or ends in the middle of a high phase, so every pulse is a whole high or low
phase. A chain of three inverters, each about three times the last, drives the
30 fF of the serializer's clock pin and its wire. The first two stages of the
chain are skewed so that ckout runs at 50% although ckv does not (section Duty
cycle). While en is low, ckout is held low.

Ports
-----

======  =========  ====================================================
Port    Direction  Description
======  =========  ====================================================
vdd     supply     0.7 V
vss     supply     ground
ckv     input      DCO clock, 5.0 to 7 GHz, one two-fin inverter of load
en      input      asynchronous enable from the logic, high to run
ckout   output     gated clock into 30 fF
======  =========  ====================================================

Operation
---------

Both flip-flops and the gate latch are built from one static latch cell
(``outbuf_latch``): a transmission gate, an inverter and a clocked keeper. Each
flip-flop is a latch transparent while ckv is high followed by one transparent
while ckv is low, so the enable is sampled on the falling edge. The second
flip-flop changes its output early in the low phase, and the gate latch passes
it on during the same low phase. The gate latch is clocked from the same ck
and ckb nets as the NAND, and its nmos side closes one inverter delay before ck
rises.

We use static latches rather than TSPC flip-flops because the dynamic nodes of
a TSPC flip-flop float at DC, and ngspice's operating point then returns NaN
for the whole block. A static latch keeps every net driven in both clock
phases, so the closed loop's operating point is not disturbed.

The enable takes two to three ckv cycles to reach ckout, depending on its
phase. After ckv first starts, the latches hold whatever state the operating
point chose until en has passed through the synchroniser, so ckout can run for
up to two cycles before it settles low.

Duty cycle
----------

The serializer uses both edges of ckout, so ckout must be high for 50% of the
period within 3 points. ckv is not. The DCO's output stage reads the third ring
node at vdd/2 with inverters on vdd, while the ring swings only between ground
and vring (0.59 to 0.66 V). The node therefore looks low for longer than it is
high, and the output stage's own inverters add a little more. ckv comes out high
for 55 to 58% of the period, although the ring node itself, read at its own
mid-swing, is within 1.3 points of 50%.

We take the excess back in the output chain. The first stage (g0 to g1) has a
3-fin pull-up against a 5-fin pull-down, and the second (g1 to g2) a 15-fin
pull-up against a 9-fin pull-down. A rising ckv edge reaches ckout through the
slow pull-up of the first stage and the slow pull-down of the second, and a
falling edge through the two fast ones, so ckout rises later than it falls and
its high phase is shorter than ckv's. Each stage keeps the total fins it had
(8 and 24), so the NAND and the first stage see the same load as before. The
skewed stages are rvt inverters like those of the DCO's output stage, and the
skew grows on slow devices as ckv's excess does: it takes 5.7, 7.8 and 4.3
points off at tt, ss and ff.

Putting the whole skew in one stage also works but leaves slow edges inside the
chain. In a copy of the outbuf_duty bench's deck on the netlists of e660b2a, with
only the chain's sizes changed (schematic), the first stage alone at 2 and
6 fins gave 49.35, 48.65 and 49.99% at tt, ss and ff, and the second stage alone
at 18 and 6 fins 49.67, 49.45 and 50.03%. Split over both stages the skew does
as well, within 0.8 points of 50% at every corner and load, with no internal
stage at a ratio of three.

Note that the skew is set for this DCO. A change to the ring's swing or to the
DCO's output stage moves ckv's duty cycle (the first DCO's ckv was high for 45%,
see design failures), and the duty row of the cycles bench will then fail until
the skew is set again.

Sizing
------

All devices are 20 nm long. There are 56 transistors.

===================================  ====  ===  =====================================
Devices                              Fins  Vt   Reason
===================================  ====  ===  =====================================
ckv inverter (N1, N2)                2     rvt  small load on the DCO
ck inverter (N3, N4)                 3     rvt  ten latch gates and the NAND
en inverter (N5, N6)                 1     rvt  one gate for the logic to drive
five latches, eight devices each     1     lvt  setup margin at 7 GHz, slow corner
NAND pull-ups (N7, N8)               2     rvt  drives the first chain stage
NAND series pull-downs (N9, N10)     3     rvt  rise and fall matched to the pull-ups
first chain stage, pull-up (N11)     3     rvt  slow rise, part of the skew
first chain stage, pull-down (N12)   5     rvt  fast fall, 8 fins in all as before
second chain stage, pull-up (N13)    15    rvt  fast rise, part of the skew
second chain stage, pull-down (N14)  9     rvt  slow fall, 24 fins in all as before
last chain stage (N15, N16)          40    rvt  taper of about three into 30 fF
===================================  ====  ===  =====================================

The latches were first drawn in rvt. At the slow corner and 7 GHz the enable
then reached the NAND only 10 ps before ck rose, and the first pulse after
enabling was cut to 46.8% of the period. In lvt the margin is 25 ps and the
first pulse is full. At the fast corner the second flip-flop's first latch
still closes 10 ps before the new value from the first flip-flop arrives, so
the synchroniser keeps its two stages.

Testbench
---------

The testbench (``outbuf``) drives ckv at 5.5 GHz from an ideal pulse with
15 ps edges through two inverters of kit devices, and en from a piecewise
linear source through the same pair, so their phases at the pins match the
sources. The enable is toggled seven times at phases 0, 0.25, 0.45, 0.5, 0.55
and 0.75 of a ckv cycle, including exactly on the rising and the falling edge.
ckout is loaded with 30 fF plus the wire load. The testbench prints these
figures:

================  ===============================================================
Figure            Meaning
================  ===============================================================
min_pulse_pct     shortest ckout high or low pulse at mid-swing from the first
                  enable on, as a share of the ckv period
duty_pct          ckout duty over eight enabled cycles
tr_ps             ckout rise time, 20% to 80%
power_mw          average power from the block's supply over eight enabled cycles
on_cycles         longest delay from en rising to the first ckout rise, in cycles
off_cycles        longest delay from en falling to the last ckout fall, in cycles
gate_ok           1 when ckout stops within 4 cycles of en falling and restarts
                  within 4 cycles of en rising
================  ===============================================================

The testbench was checked against a copy of the cell with the enable fed
straight to the NAND, and reported a shortest pulse of 36%.

The testbench's ckv is high for exactly half the period, so its duty_pct and
min_pulse_pct read the chain's skew (about 44% at tt) rather than the 50% that
ckout has on the ring. The outbuf_duty bench (``make outbuf-duty``) runs the
DCO with its bias at the 5.5 GHz code, its band and fine code taken as a preset
from the corner's committed parameter file, with the sampler, the counter and
this buffer as loads. It reads the median high and low phases of ckout at vdd/2
over 4 ns after 3 ns of start-up, and prints ckv's and the ring node's duty
cycles beside it. One run takes about half a CPU-minute.

Results
-------

Figures from ``signoff sim signoff/sesdtc.toml outbuf`` at each corner,
schematic, 5.5 GHz, commit 100fc3a.

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
min_pulse_pct     44.2          42.1            45.6
duty_pct          44.4          42.3            45.7
tr_ps             16.3          25.1            10.9
power_mw          0.123         0.108           0.140
on_cycles         2.90          3.03            2.76
off_cycles        2.29          2.40            2.21
gate_ok           1             1               1
================  ============  ==============  ==============

With the wire loads doubled (``--at wire_cap=3e-16``, typical corner) the
shortest pulse is 43.9%, the power 0.125 mW and gate_ok 1. Before the skew
(commit e660b2a) the same testbench gave a shortest pulse of 49.6, 49.6 and
49.7% and rise times of 15.9, 24.5 and 10.6 ps.

On the ring, ckout's duty cycle from the outbuf_duty bench (schematic, DCO and
bias with the sampler, counter and this buffer as loads) is:

==============  ========  =========  ======  ==============  ==============
Corner          wire_cap  ring node  ckv     ckout, e660b2a  ckout, 100fc3a
==============  ========  =========  ======  ==============  ==============
tt_0p70v_25c    0.15 fF   48.82%     56.22%  55.87%          50.52%
tt_0p70v_25c    0.30 fF   48.83%     56.38%  56.07%          50.39%
ss_0p665v_125c  0.15 fF   48.75%     58.18%  57.87%          50.42%
ss_0p665v_125c  0.30 fF   48.75%     58.39%  not run         50.31%
ff_0p735v_m40c  0.15 fF   48.93%     55.09%  54.85%          50.77%
ff_0p735v_m40c  0.30 fF   48.92%     55.22%  not run         50.57%
==============  ========  =========  ======  ==============  ==============

The ring node is the third node read at its own mid-swing, and ckv and the ring
node are the same on both commits because the DCO did not change. Every period
of ckout in the windows of the 100fc3a runs lies between 50.25 and 51.01%. Each
run took 0.48 to 0.57 CPU-minutes.

The cycles bench reads ckout on the whole transistor deck with the Verilated
logic, over the 449 whole periods between the first reference edge and the
last. It loads ckout with 30 fF and its wire, as the other benches do (the loop
deck had left ckout unloaded before 100fc3a). Design runs on 100fc3a
(``signoff sim signoff/sesdtc.toml cycles``, schematic and Verilated RTL, wire
loads 0.15 fF) gave:

=====================  ============  ==============  ==============
Figure                 tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
=====================  ============  ==============  ==============
duty_pct               50.81         50.61           51.02
median duty cycle      50.63         50.57           50.80
min_pulse_pct          49.18         49.28           48.98
count_errors           0             0               0
sign_errors            0             0               0
lor_cycles             2.798         2.820           2.782
CPU time (minutes)     28.6          25.9            37.8
=====================  ============  ==============  ==============

Before the skew, ckout in the cycles bench's waveforms on b877983 was high for
55.7, 58.3 and 54.2% of the period (median phases over 20 to 100 ns), and the
clean-clone CI run on 4078155 gave a shortest pulse of 44.01, 41.49 and 45.54%,
the short pulse being the ordinary low phase. The three runs shared the machine
with other simulations, so their CPU times are higher than in CI. The cycles bench was not run at
doubled wire loads, because at about 80 CPU-minutes for three corners it does
not fit what is left of the CI budget, so the doubled loads are judged on the
outbuf_duty bench above.

Of the 0.123 mW at the typical corner, 0.081 mW is the 30 fF load itself.
The gating delay of up to 2.40 cycles is 0.48 ns at 5 GHz. The loss-of-reference
budget in the sesdtc architecture (section Budgets) allows 0.4 ns for gating, so that
row spends about 0.1 ns more of its margin than planned.

One run of the testbench takes 40 to 55 s of CPU on one core.
