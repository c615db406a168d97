Register map
============

The loop logic has a 32-bit APB register block on pclk, with byte addresses
on paddr[7:0]. Every register is word aligned, bits not listed read 0 and
ignore writes, and an access to an address that is not listed completes with
PSLVERR. Reset values come from parameters of sesdtc_logic (named in the
table), so a bench that never runs pclk still gets the loop it asks for. After
rst_n rises, pclk must run two cycles before the first access.

Settings
--------

The loop takes FCW, MU, RHO, ACQ and KICK as one set two ckr edges after a
write to any of them. The preset registers BAND, FINE, PROP and DTC_K are read
once, on the first loop edge after reset or after dco_en returns to 1, when
CTRL_RESET sets bit 3. Two writes of loop settings must be at least three
reference cycles apart.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Bits
     - Reset (parameter)
     - Access
     - Meaning
   * - 0x00
     - CTRL
     - dco_en
     - 0
     - 1 (CTRL_RESET)
     - RW
     - DCO enable. Writing 0 stops the DCO and holds the loop and ckv8 logic in reset, writing 1 restarts from RESET
   * - 0x00
     - CTRL
     - lms_en
     - 1
     - 1 (CTRL_RESET)
     - RW
     - DTC gain LMS on in TRACK
   * - 0x00
     - CTRL
     - out_en
     - 2
     - 1 (CTRL_RESET)
     - RW
     - output enabled once the loop is locked in TRACK and while no calibration fault is set
   * - 0x00
     - CTRL
     - preset
     - 3
     - 0 (CTRL_RESET)
     - RW
     - start in TRACK from the preset registers, skipping BAND and GAIN. Only the reset value (CTRL_RESET) acts. A 1 written over APB is not seen when dco_en returns to 1, and the loop then starts with a band search
   * - 0x00
     - CTRL
     - trim_freeze
     - 4
     - 0 (CTRL_RESET)
     - RW
     - holds the bandwidth trim: no perturbation, and its scale g kept as it is
   * - 0x00
     - CTRL
     - detour
     - 5
     - 0 (CTRL_RESET)
     - RW
     - a band search with no calibrated K and an FCW within 1/64 of a whole number calibrates at FCW + 1/8 with the output gated, then steps to the FCW
   * - 0x04
     - FCW
     - fcw
     - 14:0
     - 22528 = 22.0 (FCW_RESET)
     - RW
     - frequency control word, unsigned 5.10, 20.0 to 24.0. A new value starts a band search, and a calibrated K is rescaled by the old FCW over the new
   * - 0x08
     - BAND
     - band
     - 6:0
     - 64 (BAND_RESET)
     - RW
     - preset band code
   * - 0x0C
     - FINE
     - fine
     - 13:0
     - 8192 (FINE_RESET)
     - RW
     - preset fine code
   * - 0x10
     - PROP
     - prop
     - 6:0
     - 52 (PROP_RESET)
     - RW
     - preset proportional code, 1/16 fine LSB either side of the mean
   * - 0x14
     - DTC_K
     - k
     - 18:0
     - 307200 = 300.0 (K_RESET)
     - RW
     - DTC gain loaded at the start, unsigned 9.10 codes per DCO period. A write marks K as not calibrated
   * - 0x18
     - MU
     - mu_shift
     - 4:0
     - 14 (MU_RESET)
     - RW
     - LMS step mu = 2^-mu_shift, 12 to 16 (other values act as the nearer end)
   * - 0x1C
     - RHO
     - rho
     - 11:0
     - 8 (RHO_RESET)
     - RW
     - bang-bang integral step, 1/256 fine LSB
   * - 0x20
     - ACQ
     - kp
     - 9:0
     - 416 (ACQ_RESET 0x102801A0)
     - RW
     - proportional gain on e_I in FREQ_ACQ, fine LSB per DCO cycle (a quarter of it in PHASE_ACQ)
   * - 0x20
     - ACQ
     - ki
     - 19:12
     - 128 (ACQ_RESET)
     - RW
     - integral gain on e_I in FREQ_ACQ, 1/8 fine LSB per DCO cycle (a sixteenth of it in PHASE_ACQ)
   * - 0x20
     - ACQ
     - gear
     - 21:20
     - 2 (ACQ_RESET)
     - RW
     - acquisition gear: prop times m and rho times m^2 in PHASE_ACQ, and in TRACK after a preset start, until it steps down. m is gear + 1, lowered until the prop code fits 127 (3 with prop clipped at 127 for prop codes of 43 to 45), with 2.5 (prop times 5/2 rounded down, rho times 25/4) between 3 and 2. In TRACK the first run of 8 equal decisions after arming steps rho eight times as fast and its end takes back what the gear added. 0 turns the gear off
   * - 0x20
     - ACQ
     - reversals
     - 28:24
     - 16 (ACQ_RESET)
     - RW
     - sign reversals of q after which the gear steps down to the tracking gain
   * - 0x24
     - KICK
     - kick
     - 15:0
     - 22687 (KICK_RESET)
     - RW
     - kick aim of the band search as alpha K_fine K FCW / f_R in units of 2^-14, with K FCW = T_R / LSB (22687 is 78 kHz at K FCW 4438, so 68.5 kHz at the nominal 5,050)

Status
------

STATUS and FLAGS take two wait states, so that their synchronisers hold fresh
values. The snapshot registers (KFINE, K_USED, RESIDUAL, CODES, BANDWIDTH and the state and
gear fields of STATUS) are refreshed by the loop every 16 ckr cycles. A read of one
of them holds PREADY low until a fresh snapshot has arrived. When none arrives
within 31 wait states (ckr stopped or the loop held in reset), STATUS returns
its last state field without error and the other snapshot registers complete
with PSLVERR.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x28
     - STATUS
     - state
     - 2:0
     - 0
     - RO
     - sequencer state: 0 RESET, 1 BAND, 2 GAIN, 3 FREQ_ACQ, 4 PHASE_ACQ, 5 TRACK, 6 HOLD
   * - 0x28
     - STATUS
     - gear
     - 3
     - 0
     - RO
     - acquisition gear engaged
   * - 0x28
     - STATUS
     - locked
     - 4
     - 0
     - RO
     - lock reported by the phase monitor and no loss of reference
   * - 0x28
     - STATUS
     - lor
     - 5
     - 0
     - RO
     - loss of reference now
   * - 0x28
     - STATUS
     - lms_saturated
     - 6
     - 0
     - RO
     - K sits at 0 or at its maximum
   * - 0x28
     - STATUS
     - fine_clamp
     - 7
     - 0
     - RO
     - fine code at 0 or 16383
   * - 0x28
     - STATUS
     - calibration_fault
     - 8
     - 0
     - RO
     - K sat at 0 or 511.999 on at least 512 of the last window of 1,024 decisions, so locked and the output enable are held low
   * - 0x2C
     - FLAGS
     - lor
     - 0
     - 0
     - W1C
     - loss of reference since the last clear
   * - 0x2C
     - FLAGS
     - lost_lock
     - 1
     - 0
     - W1C
     - loss of lock since the last clear
   * - 0x2C
     - FLAGS
     - lms_saturated
     - 2
     - 0
     - W1C
     - K reached 0 or its maximum since the last clear
   * - 0x2C
     - FLAGS
     - fine_clamp
     - 3
     - 0
     - W1C
     - a fine code at a clamp on 64 edges of a 128-edge window started a band search
   * - 0x2C
     - FLAGS
     - gain_error
     - 4
     - 0
     - W1C
     - the last K_fine measurement gave prop outside 1 to 127 (prop clamped) or no gain at all (prop kept)
   * - 0x2C
     - FLAGS
     - watchdog
     - 5
     - 0
     - W1C
     - frequency acquisition ran 4,096 reference cycles without handing over to phase acquisition and a band search started
   * - 0x2C
     - FLAGS
     - calibration_fault
     - 6
     - 0
     - W1C
     - the calibration fault was set since the last clear
   * - 0x30
     - KFINE
     - kfine
     - 24:0
     - 0
     - RO
     - measured K_fine, f_R / 2^27 an LSB (1.863 Hz at 250 MHz), 0 before the first measurement
   * - 0x34
     - K_USED
     - k
     - 18:0
     - 0
     - RO
     - DTC gain in use, K rounded to 9.10
   * - 0x38
     - RESIDUAL
     - residual
     - 31:0
     - 0
     - RO
     - sum of b x over the last 1,024 decisions in TRACK, signed, 1/1024, sign-extended from bit 20
   * - 0x3C
     - CODES
     - band
     - 6:0
     - 0
     - RO
     - band code in use
   * - 0x3C
     - CODES
     - prop
     - 14:8
     - 0
     - RO
     - prop code in use, with the trim's perturbation of that cycle
   * - 0x3C
     - CODES
     - fine
     - 29:16
     - 0
     - RO
     - fine code in use
   * - 0x40
     - BANDWIDTH
     - scale
     - 9:0
     - 0
     - RO
     - the trim's scale g of prop and rho, 8 fraction bits (256 is one)
   * - 0x40
     - BANDWIDTH
     - estimate
     - 25:16
     - 0
     - RO
     - the last window's loop gain over the trim's target, 8 fraction bits; 1023 for an estimate beyond 4 and 0 without correlation, which leave g alone
   * - 0x40
     - BANDWIDTH
     - detour
     - 29
     - 0
     - RO
     - the loop runs at FCW + 1/8 to calibrate K
   * - 0x40
     - BANDWIDTH
     - calibrated
     - 30
     - 0
     - RO
     - K is calibrated, so FCW writes rescale it and the band search aims the kick at its K FCW
   * - 0x40
     - BANDWIDTH
     - active
     - 31
     - 0
     - RO
     - the trim perturbs prop and estimates the gain

A flag is set in the domain where its event happens and stays set while pclk
is stopped. Every flag is also cleared by rst_n and by dco_en written 0, which
holds the loop and ckv8 logic in reset. Writing 1 to a flag flips its clear toggle, and the flag is
cleared when its own clock next runs, so a flag whose condition still holds
(lor during an outage, for example) reads 1 again at once. The snapshot
registers read 0 until the first snapshot after reset.

Example
-------

To move the output from 5.5 GHz to 5.625 GHz, the host writes 0x5A00
(22.5 x 1024) to FCW. The loop starts a band search on the next ckr edge and
STATUS reads state 1, then 2, 3, 4 and 5 with locked set, about 2,770
reference cycles (11 us) later in the logic testbench. KFINE then reads about
23,300 for a fine gain of 43.4 kHz, and CODES gives the new band, prop and fine
codes. Once the trim has started, BANDWIDTH bit 31 reads 1, and the prop field
of CODES reads 0 or twice the code on most reads, because it carries the
perturbation.
