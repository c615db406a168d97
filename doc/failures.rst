Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix. Entries are grouped by the part they were found in.

Closed loop and logic in ngspice
--------------------------------

Outputs above bit 31 of the logic came out wrong
   With one 53-bit output vector, prop_en and band read back as copies of lower bits (prop_en 0x4b3ff where 0x1fff was set). The stock Verilator shim of d_cosim reads each output bit with an int shift, so a port wider than 32 bits is garbled. The top now has five output ports of at most 32 bits, and the benches take the port order from the header that vlnggen writes.

Logic outputs stayed at zero until the first ckr edge
   The asynchronous reset of the loop registers had no edge at time 0, because Verilator starts every signal at zero, so the presets only appeared at the first falling ckr edge and the DCO ran at its lowest code before that. The logic is now built with --x-initial-edge, and the bench asserts reset with an edge at 10 ps.

Behavioural sampler gave ckr inverted
   XSPICE flip-flops have 1 ns rise and fall delays by default, so the retimed ckr lagged fref_d by a whole half period and looked inverted. Every XSPICE part of the behavioural blocks now has its delays set.

The loop started 31 ps from lock where 15 ps was planned
   The logic holds its preset DTC code through two cycles of reset synchronisation and aligns on the third, while the reference phase moves on by frac(FCW) each cycle. The start phase is now set for the alignment cycle, and the bench fails if the error there is more than 3 ps from the plan.

vlnggen took Verilator's options as ngspice's own
   ngspice parses every option on its command line, so -G and --top-module were refused. The build passes them after "--". With .sv sources vlnggen writes its library as a hidden ".so", which the build renames.
