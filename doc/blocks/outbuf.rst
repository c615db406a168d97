Output buffer (outbuf)
======================

The output buffer passes the DCO clock ckv to the serializer as ckout and
stops it cleanly when the logic lowers en. The enable is synchronised by two
flip-flops clocked on the falling edge of ckv, then passes a latch that is
transparent while ckv is low, and a NAND combines the latched enable with ckv.
Because the latched enable can only change while ckv is low, ckout never starts
or ends in the middle of a high phase, so every pulse is a full half period.
A chain of three inverters, each about three times the last, drives the 30 fF
of the serializer's clock pin and its wire. While en is low, ckout is held low.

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

Sizing
------

All devices are 20 nm long. There are 56 transistors.

==================================  =======  ====  ==========================================
Devices                             Fins     Vt    Reason
==================================  =======  ====  ==========================================
ckv inverter (N1, N2)               2        rvt   small load on the DCO
ck inverter (N3, N4)                3        rvt   ten latch gates and the NAND
en inverter (N5, N6)                1        rvt   one gate for the logic to drive
five latches, eight devices each    1        lvt   setup margin at 7 GHz, slow corner
NAND pull-ups (N7, N8)              2        rvt   drives the first chain stage
NAND series pull-downs (N9, N10)    3        rvt   rise and fall matched to the pull-ups
chain (N11 to N16)                  4/12/40  rvt   taper of about three into 30 fF
==================================  =======  ====  ==========================================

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

Results
-------

Figures from ``signoff sim signoff/sesdtc.toml outbuf`` at each corner,
schematic, 5.5 GHz.

================  ============  ==============  ==============
Figure            tt_0p70v_25c  ss_0p665v_125c  ff_0p735v_m40c
================  ============  ==============  ==============
min_pulse_pct     49.6          49.6            49.7
duty_pct          49.7          49.8            49.8
tr_ps             15.9          24.5            10.6
power_mw          0.123         0.109           0.141
on_cycles         2.86          2.99            2.73
off_cycles        2.31          2.43            2.23
gate_ok           1             1               1
================  ============  ==============  ==============

With the wire loads doubled (``--at wire_cap=3e-16``, typical corner) the
shortest pulse is 49.7%, the power 0.126 mW and gate_ok 1. The testbench with
ckv at 7 GHz, run in ngspice at the slow corner's models and supply, gives a
shortest pulse of 49.4%, with the enable reaching the NAND 25 ps before ck
rises.

Of the 0.123 mW at the typical corner, 0.081 mW is the 30 fF load itself.
The gating delay of up to 2.43 cycles is 0.49 ns at 5 GHz. The loss-of-reference
budget in the sesdtc architecture (section Budgets) allows 0.4 ns for gating, so that
row spends about 0.1 ns more of its margin than planned.

One run of the testbench takes 40 to 55 s of CPU on one core.
