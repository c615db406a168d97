Loop model
==========

The loop model is an event-driven C++17 simulator built around the loop logic itself. The RTL of rtl/ is verilated unchanged as sesdtc_logic, and the model plays the analog side around it: the DCO, the DTC, the sampler, the counter and the reference. Every block figure comes from a parameter file that the model bench (benches/model.py) writes from block simulations at the same corner, so a run of the model is only as good as those measurements. The model gives the rows that the specification assigns to it (fractional spur, integrated jitter and bandwidth) and a phase step response that the transistor loop is compared with.

Sources are in model/ (one header, model/include/sesdtc_model.h, a library and the executable sesdtc_model), and the tests are in tests/model.

Events
------

Nothing is stepped in time. The DCO is a phase integrator whose frequency is constant between events, so every DCO edge is found by solving its phase for the wanted value. The events of one reference cycle k are listed below in the order they normally come.

.. list-table::
   :header-rows: 1

   * - Event
     - Time
     - What happens
   * - tick
     - (k - 0.1) T_R
     - the previous cycle's record is handed out, the next DCO noise sample is applied, and the FREF edge of cycle k is scheduled
   * - phase sample
     - k T_R
     - the DCO phase error against the ideal FCW ramp is recorded
   * - FREF rise
     - k T_R plus steps plus reference jitter
     - fref rises at the logic, and fref_d is scheduled a DTC delay later
   * - fref_d
     - FREF plus dtc_delay(code) plus DTC noise
     - the sampler decides (below)
   * - ckr rise
     - second falling CKV edge after fref_d
     - cnt is re-registered, ckr rises at the logic
   * - FREF fall
     - FREF plus T_R / 2
     - fref falls at the logic
   * - ckr fall
     - ckr rise plus T_R / 2
     - the loop captures cnt and q, and new codes go to the DCO and the DTC
   * - ckv8 edge
     - every fourth DCO cycle
     - ckv8 toggles (DCO divided by 8) for the loss-of-reference detector

The logic is evaluated at every edge it sees, and the DCO frequency is recomputed whenever an output changes. pclk runs only while the model makes an APB access. A write takes no model time. A read of a status register waits for a fresh snapshot from the loop, so the model runs on between pclk cycles (10 ns) until pready rises.

DCO
---

The DCO phase in cycles is

.. math::

   \phi(t) = \phi(t_0) + f\,(t - t_0), \qquad
   f = f_\mathrm{table}(\mathrm{band}, \mathrm{fine}) + 2\,\mathrm{pb} \cdot \mathrm{prop} \cdot \Delta f_\mathrm{prop} + \delta f_\mathrm{noise} + \delta f_\mathrm{drift}

where f_table is interpolated linearly in fine between the dco_point lines of the band and Δf_prop is dco_prop_step_hz. The kick is one-sided, as in the DCO, whose proportional cells are switched in by pb: the table holds pb 0, and pb 1 adds the whole swing. Around a balanced mean this is a kick of prop Δf_prop either way. The drift term is supply and temperature times dco_kvdd_hz_per_v and dco_ktemp_hz_per_k, and it is zero unless a scenario sets it. A band that the file does not list runs at the nearest listed band, and every cycle that sees one is flagged. This only happens in the reset cycles of a preset start, where the logic still drives its reset band. Scenarios refuse a run that flags a band after that. In a report run the reset cycles always run on the table the file was measured around, the listed band nearest the reset band among dco_band and its two neighbours, even where the file lists the reset band itself. The start of the run, and so its figures at the bench's FCW, then do not depend on how many other bands the file lists. While dco_en is low the phase stands still.

DTC, sampler and counter
------------------------

fref_d comes dtc_delay(code) after the FREF edge, interpolated linearly between the listed codes, plus a Gaussian time noise of dtc_noise_rms_s on every edge.

At fref_d the sampler takes the nearest rising DCO edge, n = round(φ(t_d)), and the timing error e = t(φ = n) - t_d. Positive e means the DCO is late. With sampler noise n_s drawn from sampler_noise_rms_s, the decision is q = 1 (DCO early) when e + n_s < sampler_offset_s, and it is a fair coin when e + n_s lies within half of sampler_metastable_s of the offset. The offset is measured at the sampler's inputs through the DCO's own output stage, so it already holds the skew between ckv and ckvb, and dco_skew_s is read but not added again.

q is retimed on the first falling CKV edge after fref_d, and ckr rises on the next one, about 1.5 DCO periods after fref_d. cnt is the integer DCO phase modulo 64 at the ckr rise, as the counter re-registers it.

Starting a run
--------------

The loop sees CTRL through a synchroniser whose reset value is CTRL_RESET, and it chooses between a preset start and band search on the first ckr edge after reset, before a preset bit written over APB has come through. So the model verilates the logic twice: once with its own reset values (a cold start with band search) and once with CTRL_RESET = 0xF (preset mode at reset). A preset start releases reset, writes FCW, BAND, FINE, PROP, DTC_K and MU over APB at time zero, and then lets the reference run. Cycles count from the first reference edge after reset.

The preset codes are computed from the parameter file. K is T_V divided by the least-squares slope of the DTC table over the codes a DCO period spans, prop is round(78 kHz x 4438 / (K FCW) / dco_prop_step_hz) with K the exact one (the logic's kick aim, notes Loop logic, section Band search and fine gain), and fine is the code of the band's table nearest to FCW f_R less prop Δf_prop, because pb is high about half the time in lock. At the bench's own FCW the band is dco_band. At any other FCW it is the listed band whose fine range holds FCW f_R nearest its centre code, and an FCW that no listed band reaches is refused.

The logic keeps its reset codes through two falling ckr edges (cycles 0 and 1). On the third (cycle 2) it loads the preset codes and R_R, with the DTC code taken from the K register, on the fourth (cycle 3) it captures the counter offset, and the first decision is on cycle 4. The step response places its start error on cycle 4. It does so by a few short trial runs that move the DCO's starting phase. The reset cycles run on the logic's reset codes, and where one of their ckr edges slips by a DCO period the error of cycle 4 jumps by a fraction of a picosecond, so the start error can miss by up to that jump (0.6 ps on the ss parameter file). start_error_ps gives the error reached.

A cold start uses the other build, writes FCW and DTC_K at time zero and lets the band search run. It needs every band the search may visit in the parameter file (tests/cases/model_all_bands.params is such a file), and it locks in about 2,800 cycles on that file.

Noise
-----

Every source is a seeded sequence, so a run repeats exactly for a seed, and each source has its own stream, so that switching one off leaves the others alone.

.. list-table::
   :header-rows: 1

   * - Source
     - Parameter
     - How it enters
   * - DCO white FM
     - dco_white_dbc_hz_1mhz (L_w)
     - a frequency offset held for one reference period, with one-sided PSD S_f = 2 L_w (1 MHz)^2, so sigma_f^2 = S_f f_R / 2
   * - DCO flicker FM
     - dco_flicker_corner_hz (f_c)
     - S_f f_c / f, from a sum of first-order filtered white sources with two poles a decade from 100 Hz to f_R/4, added to the white part
   * - DTC
     - dtc_noise_rms_s
     - white time noise on every fref_d edge
   * - sampler
     - sampler_noise_rms_s
     - white time noise added to e before the decision
   * - reference
     - reference_floor_dbc_hz (L_r)
     - white time jitter on every FREF edge, sigma = sqrt(L_r f_R) / (2 pi f_R)

The flicker source places poles p_i a factor r = sqrt(10) apart, each a Lorentzian of level c / p_i. Their sum is c pi / (2 f ln r) between the outer poles, so c = 2 A ln r / pi gives A / f. The tests check its slope and level from 300 Hz to 30 kHz.

Linearised loop and bandwidth
-----------------------------

For small errors the sampler is a gain K_BB = sqrt(2/pi) / sigma_e, where sigma_e is the rms of e + n_s about the offset, measured in the noisy run. Decisions inside the metastable window are a coin toss, which lowers the gain to K_BB exp(-w^2 / (2 sigma_e^2)) with w half the window. That is the Bussgang gain E[u v] / E[v^2] of the model's own sampler, and on the typical-corner file (a 1.3 ps window at sigma_e 0.71 ps) it follows the simulated |H| from 2 to 10 MHz within 1.3 dB, where the sharp gain is up to 3.8 dB off. bw_mhz uses the sharp gain sqrt(2/pi)/sigma_e, which is how the specification linearises the sampler at the estimated jitter, and the log gives the bandwidth with the windowed gain beside it. The windowed figure is the better estimate of the loop's real response where the window is wide against sigma_e, but it is not the one judged. A decision u = +1 (DCO late) raises the frequency by K_P = prop Δf_prop through pb and steps the integral by K_I = (rho/256) K_fine, with rho read back from the RHO register times the bandwidth trim's scale g (read from BANDWIDTH), prop the mean of the code the DCO saw over the record (the trim's perturbation has no mean), and K_fine taken from the table at the fine code in use. The new frequency acts from the ckr fall, a share a = 1/2 - 1.5/FCW of the way to the next fref_d. So

.. math::

   G(z) = K_{BB} T_V T_R \left(K_P + \frac{K_I}{1 - z^{-1}}\right)
          \frac{z^{-1}\,(a + (1 - a) z^{-1})}{1 - z^{-1}}, \qquad
   H = \frac{G}{1 + G}

H carries the reference, DTC and sampler timing to the DCO, and 1/(1 + G) carries the DCO's own noise. bw_mhz is the first frequency above 1 kHz where |H| falls through -3 dB. For K_I = 0 and a = 1 this reduces to (f_R/2 pi) K_BB K_P T_R T_V at small gain, which is the plan's formula. The tests check the exact first-order answer and compare |H| at 4 MHz with the simulated loop, where they agree within 1 dB.

Spur
----

The report run starts in preset mode with K 5% high, converges the LMS at mu = 2^-12 for four million cycles (the calibration time, section Fractional spur over the range), goes to the operating mu (the MU reset value, read back), settles for 40,000 cycles and then records 2^17 cycles. The phase error sampled at the ideal reference edges is windowed (Blackman-Harris), and the largest tone at a multiple of the fractional frequency (f_R/256 at FCW 21+1/256) is taken, with the power of the window's main lobe summed. For narrowband PM the spur is

.. math::

   \mathrm{spur} = 20 \log_{10}(\phi_\mathrm{peak} / 2)

A DTC nonlinearity of INL_pp (peak to peak, at the fractional period) gives

.. math::

   \mathrm{spur} = 10 \log_{10}\!\left(\frac{\pi^2}{4} \left(\frac{\mathrm{INL}_{pp}}{T_V}\right)^2\right) + 20 \log_{10} |H(f_\mathrm{spur})|

and the test of the design review's finding R10 injects a 2.0 ps cosine INL into the sample table and asks for the measured spur within 0.5 dB of this (it comes within 0.1 dB). A cosine in the code is even about the middle of the DCO period, so the LMS, which only sees the odd part, leaves K alone.

Note that the LMS converges slowly at this FCW. The fractional tones at 977 kHz and its first harmonics lie inside the loop bandwidth, so the loop itself tracks much of the sawtooth that a wrong K leaves, and the sign correlation the LMS feeds on is weak. On the sample file a 5% error takes about 1.5 million cycles (6 ms) to fall below 0.05% at mu = 2^-12, and K then settles about 0.1% below T_V / LSB. The log gives K every 200,000 cycles and says so when K still moved by more than 0.2% over the last of them.

Jitter and noise by source
--------------------------

The same record gives a Welch PSD of the phase error (Hann window, 16,384-point segments with half overlap). The bins at the fractional tones are replaced by the median of their neighbours, and jitter_ps is

.. math::

   \sigma_t = \frac{1}{2\pi f_0}\sqrt{\int_{100\,\mathrm{kHz}}^{50\,\mathrm{MHz}} S_\phi(f)\,df}

It is random jitter only, an estimate from simulated device noise and sensitivities. The log also gives the figure with the tones left in.

phase_noise.csv gives, beside the simulated L(f), each source through the linearised loop. The DCO is 2 L_w (1 MHz / f)^2 (1 + f_c / f) |1/(1+G)|^2. The reference is 2 L_r FCW^2 |H|^2. The DTC and sampler are (2 pi f_0)^2 (2 sigma^2 / f_R) |H|^2 each. The bang-bang quantisation is the part of the decision that is not K_BB e, whose variance 1 - K_BB^2 sigma_e^2, referred to the input, is 1/K_BB^2 - sigma_e^2 ((pi/2 - 1) sigma_e^2 for a sharp decision), shaped like the DTC. The sum of the sources is written too, and on the sample and typical-corner files it integrates to within 5% of the simulated jitter. tools/plot_noise.py draws the file.

How the parameters are measured
-------------------------------

The model bench measures every parameter on the schematic netlists at the run's corner and wire load, with the bench's one maximum time step. It measures the DCO (band search, table, kick, sensitivities, the bands of the FCWs it runs, the kicks of the ring and its noise), the sampler (offset search and noise) and the DTC (delays and noise) in three branches side by side, since none needs another's result, and prints each branch's log whole in that order; on commit 77108a2 a design run at tt and the clean-clone CI run at every corner gave the same parameter files (comment lines aside) and figures as the bench that measured them one after another (CI run on c7982c1). Every run of the bench measures all of this itself and keeps nothing for a later run or another bench. From commit c29e5d8 until the store was taken out, the DCO and sampler branches were kept in build/blocks under a digest of what they simulate and read back by later runs, so the tap-skip fault's copy measured only its DTC. A fault's copy must measure everything its row uses, because only signoff decides what a fault may reach, so that store is gone, and a copy with the tap-skip fault measures every branch again, as the bench at tt did in 11.7 CPU-minutes of ngspice (section Figures of the model bench).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Measurement
   * - dco_band, dco_point
     - band search at the fine bank's centre, then the frequency of several fine codes (ends, centre and either side of the lock code) in the searched band and its neighbours. Then the bands that the model runs the other FCWs of the bench on, and their neighbours, are measured at fine codes 0, 8192 and 16383 (section Bands of the FCWs), or with ``--range`` every band whose fine range reaches into 5.0 to 6.0 GHz widened by the drift of 10 mV and 20 K at the lock code (section FCW range)
   * - dco_prop_step_hz
     - half the slope of the pb swing over prop codes 32, 64, 96 and 127 at the lock code, each swing a pb 1 window less the mean of the pb 0 windows either side, with the simulator's grid-phase terms fitted in every window (dcochar.kick_slope)
   * - dco_kvdd_hz_per_v, dco_ktemp_hz_per_k
     - the frequency at one point with the supply and the temperature moved
   * - dtc_delay
     - every code from 0 to past K in one transient
   * - sampler_offset_s
     - bisection of the fref_d timing for the 50/50 decision, with the sampler's inputs driven through the DCO's output stage and the loop's loads
   * - sampler_noise_rms_s, sampler_metastable_s
     - .noise of the latch at its bias points around the decision, referred to time through the input slope, and the timing range over which the latch needs more than half a DCO period
   * - dco_white_dbc_hz_1mhz, dco_flicker_corner_hz
     - the impulse sensitivity function from 20 to 50 small charge kicks at spread phases of one DCO transient, and the noise current of a ring node from .noise (sparse solver) at bias points of the cycle, combined by the ISF method
   * - dtc_noise_rms_s
     - .noise on the DTC output around its edge, divided by the edge's slope
   * - reference_floor_dbc_hz
     - -150 dBc/Hz, the plan's reference

The kit's model cards carry no noise parameters, so every noise figure rests on BSIM-CMG's default noise parameters.

FCW range
---------

The model runs at any FCW from 20.0 to 24.0 (5.0 to 6.0 GHz) on a parameter file that lists every band such an FCW can need. After lock the loop keeps its band and follows supply and temperature with the fine code, and only a fine code at a clamp sends it back to band search. So a file must list every band whose fine range (codes 0 to 16383) reaches into 5.0 to 6.0 GHz widened by the drift that the fine bank keeps room for, 10 mV and 20 K at the lock code, with kvdd and ktemp from the same run. At tt that is 3.1% of f, so the range is 4.845 to 6.186 GHz.

The model bench measures them with ``--range`` (bench model_range, ``make model-params CORNER=C``). The committed parameter files come from that sweep, which must be run again after any change to a block that loads the ring, and each names the commit it measured. In CI the bench measures only the bands of the FCWs it runs (section Bands of the FCWs). The full sweep predicts the bands from the band search's centres (bands 0, 63 and 127) and the table's bands, with the period linear in the band code between measured centres and the lock band's span as a share of its centre. It measures them with one band more at each end, and where a band at an end still reaches the range it measures on past it until a band lies clear. The frequency rises with the band code, so that band closes its side. Each band is measured at fine codes 0, 8192 and 16383 in the style of the dco bench's band table: three runs in Gray order of the band code, each band entered at the fine code the last one ended on, the first point after band bit 5 or 6 changes repeated (two and five times) because those switches settle slowly, windows of 1.6 periods, and holds of 0.3 ns after a band change and 0.2 ns after a fine change. A round of fewer than 18 bands takes one run for every six bands, at least one, because each run first settles for 2 ns. The bands of the table runs are not measured again and keep their lines, so the file's existing lines and the figures at FCW 21+1/256 are exactly those of the bench without these runs. In a design run of bands 84 to 86 at tt with the range timing, on the same netlists, the three codes came within 0.72 MHz (1.4e-4 of f) of the table runs' 0.8 ns windows.

The runs below are ``signoff sim signoff/sesdtc.toml model --corner C --out build/runs/model_C`` with SESDTC_JOBS=1 on the bench as it then measured the range, at tt and ss on commit 3e1b492 and at ff on eebf0d7 (which only puts a later round of a few bands in fewer runs, a round that tt and ss did not need, so they would run alike), schematic netlists, beside up to eight other simulations on the eight cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Widened range (drift)
     - Bands that reach it
     - Bands listed
     - CPU of the range runs
   * - tt_0p70v_25c
     - 4.845 to 6.186 GHz (3.10%)
     - 70 to 106 (37)
     - 69 to 107
     - 6.1 minutes
   * - ss_0p665v_125c
     - 4.874 to 6.151 GHz (2.51%)
     - 106 to 127 (22)
     - 105 to 127
     - 3.6 minutes
   * - ff_0p735v_m40c
     - 4.825 to 6.210 GHz (3.50%)
     - 6 to 68 (63)
     - 4 to 70
     - 11.5 minutes (bands 69 and 70 in a second round)

At ss the top band still reaches the range, so nothing is left above it. The range runs add 6.1, 3.6 and 11.5 CPU-minutes at tt, ss and ff, more than the 3 minutes a corner that the bench was meant to grow by. At ff the band step is about 0.55% against a 9% fine span, so 63 bands reach the widened range, and each band's three windows and holds cost about 1.5 ns of simulation, about 10 s of CPU.

Bands of the FCWs
-----------------

In CI the model bench runs FCW 20, 22 and 24, 20+1/1024 and 23+1023/1024 beside 21+1/256, and measures the DCO only at the bands the model runs them on. The model presets, among the bands of its file whose fine range holds the target, the one whose fine code for the target is nearest the centre code, the lower band on a tie (band_for in model/src/scenarios.cpp, ported as blockparams.model_band). Every band runs faster than the band below it at each fine code, so a band's code for a given frequency falls as the band rises, and the band picked is one of the two whose centre codes run just below and just above the target. With both of those in the file the model picks the same band as from a file of every band.

The bench predicts each FCW's band from the band search's centres and the lock band's span, as the full sweep does, and measures it and the band either side at fine codes 0, 8192 and 16383 with the range runs. It then takes the model's pick from what it measured, and where the pick's neighbours or the two bands that bracket the target at the centre code are not all measured, it measures them in a further round, three rounds at most. It fails when a listed band does not run above the one below it at every code both hold, or when the listed bands do not bracket a target around the pick. FCW 20+1/1024 and 23+1023/1024 run on the bands of 20 and 24, and the same check covers them. The bands of the table runs are not measured again.

The port was checked against the model on the committed parameter files, which list every band: for FCW 20, 20+1/1024, 22, 23+1023/1024 and 24 it picks bands 79, 79, 90, 99 and 99 at tt, 111, 111, 118, 124 and 124 at ss, and 21, 21, 40, 55 and 55 at ff, the bands in the preset line of ``sesdtc_model report --fcw X`` on the same files, and each file cut down to the table's bands and the picks with their neighbours gives the same picks. tests/test_dco_range.py runs the rounds on a synthetic DCO with the band search's centres 3% off either way.

Figures of the model bench
--------------------------

After the parameter file the bench runs the model's report scenario (seed 1) up to SESDTC_JOBS runs side by side, each in a folder of its own under model/ with its log, and prints one line a value. A run that two figures share is made once, so the sampler case with no added noise is the plain run.

.. list-table::
   :header-rows: 1

   * - Printed name
     - Runs
   * - spur_dbc, jitter_ps, bw_mhz
     - FCW 21+1/256
   * - bw_fcw_mhz and jitter_ps
     - FCW 20, 22 and 24
   * - spur_fcw_dbc
     - FCW 20+1/1024 and 23+1023/1024, after SPUR_FCW_CALIBRATION_CYCLES fast cycles (benches/model.py, 2,000,000 for now, the model's own default)
   * - bw_dco_noise_mhz
     - FCW 20, 22, 24 and 21+1/256, each with the DCO's white and flicker noise 3 dB above and 3 dB below its estimate
   * - bw_sampler_noise_mhz
     - at the slow corner FCW 21+1/256, at the fast corner FCW 22, with 0, 0.2 and 0.4 ps of white timing noise added at the sampler; not at tt

Each run is logged with its FCW, noise case, bw_mhz, closed-loop peaking, sigma_e, jitter and spur. A run that does not finish, prints a line that is no figure, or misses, doubles or garbles a figure fails the bench once every run has ended, and so does a run in which the loop slipped, because the report then exits non-zero. A run that prints locked = 0 is marked in its log line and its figures are printed. A spur that a printed name takes must be a tone, while FCW 20, 22 and 24 have none (-inf).

The run on commit 732b8d2 (``SESDTC_JOBS=3 signoff sim signoff/sesdtc.toml model --corner tt_0p70v_25c``, schematic netlists, model on those parameters, on the machine shared with other simulations) took 11.7 CPU-minutes of ngspice and about 7 minutes of wall time. The DCO took 18.7 s for the band search, 69.2 s for the tables, 126.8 s for the kick and 58.7 s for one range run of bands 78 to 80, 89 to 91 and 98 to 101, 10 bands beside the table's 84 to 86 where the sweep of every band lists 39. The parameter file's lines but those of the range runs are exactly those of the committed file (commit 3e1b492), and its figures at FCW 21+1/256 are the same. The range runs' frequencies differ from the committed sweep's by up to 2.4 MHz (494 ppm, band 78 at fine 0), most by under 0.6 MHz, because those runs held other bands before each point. The model picks bands 79, 90 and 99 from them, as from the committed file, and bw_fcw_mhz at FCW 20 is 3.155 MHz where the committed file gives 3.143.

.. list-table::
   :header-rows: 1

   * - Run at tt_0p70v_25c
     - bw_mhz
     - Peaking
     - sigma_e
     - jitter_ps
     - spur_dbc
   * - FCW 21+1/256
     - 3.021
     - 1.07 dB
     - 0.764 ps
     - 0.616
     - -58.25
   * - FCW 20
     - 3.155
     - 0.92 dB
     - 0.719 ps
     - 0.631
     - no tone
   * - FCW 22
     - 3.429
     - 0.93 dB
     - 0.663 ps
     - 0.567
     - no tone
   * - FCW 24
     - 3.690
     - 0.92 dB
     - 0.616 ps
     - 0.511
     - no tone
   * - FCW 20+1/1024, 2,000,000 fast cycles
     - 1.968
     - 1.38 dB
     - 1.217 ps
     - 0.737
     - -31.48
   * - FCW 23+1023/1024, 2,000,000 fast cycles
     - 2.662
     - 1.21 dB
     - 0.878 ps
     - 0.568
     - -32.75
   * - FCW 20, DCO noise +3 / -3 dB
     - 2.145 / 4.029
     - 1.28 / 0.76 dB
     - 1.101 / 0.559 ps
     - 1.049 / 0.440
     - no tone
   * - FCW 22, DCO noise +3 / -3 dB
     - 2.452 / 4.252
     - 1.23 / 0.78 dB
     - 0.956 / 0.531 ps
     - 0.894 / 0.405
     - no tone
   * - FCW 24, DCO noise +3 / -3 dB
     - 2.725 / 4.429
     - 1.19 / 0.80 dB
     - 0.855 / 0.511 ps
     - 0.784 / 0.379
     - no tone
   * - FCW 21+1/256, DCO noise +3 / -3 dB
     - 2.213 / 3.634
     - 1.39 / 0.91 dB
     - 1.087 / 0.628 ps
     - 0.993 / 0.431
     - -54.10 / -63.94

Jitter is an estimate from simulated device noise and sensitivities. The bandwidth over FCW and with the DCO noise moved stays inside 2.0 to 4.5 MHz at tt, at 2.145 to 4.429 MHz. Both spur_fcw_dbc values miss -35 dBc after two million fast cycles, as in the spur sweep (section Fractional spur over the range). These design runs used the logic before the bandwidth control and the LMS change near a whole FCW; with both, the clean-clone CI run on 4078155 met every bandwidth and spur row at every corner (2.16 to 4.07 MHz, spur_fcw_dbc -47.8 dBc at worst), and the README gives its figures.

The same bench at ff on commit 885e966 (``SESDTC_JOBS=3 signoff sim signoff/sesdtc.toml model --corner ff_0p735v_m40c --out build/runs/model_ff``, schematic, the same shared machine) took 9.3 CPU-minutes of ngspice and about 5 minutes of wall time, against 29.6 CPU-minutes in the CI run on c29e5d8, which swept 67 bands. One range run measured bands 20 to 22, 39 to 41 and 54 to 56 (50.3 s), and the model picks bands 21, 40 and 55, as from the committed file. spur_dbc, jitter_ps and bw_mhz at FCW 21+1/256 are those of that CI run (-65.00 dBc, 0.356 ps, 4.305 MHz).

.. list-table::
   :header-rows: 1

   * - Run at ff_0p735v_m40c
     - bw_mhz
     - Peaking
     - sigma_e
     - jitter_ps
     - spur_dbc
   * - FCW 20, 22, 24
     - 4.625, 4.860, 5.240
     - 0.80, 0.70, 0.84 dB
     - 0.488, 0.460, 0.441 ps
     - 0.361, 0.323, 0.294
     - no tone
   * - FCW 20+1/1024, 23+1023/1024, 2,000,000 fast cycles
     - 1.654, 2.642
     - 1.91, 1.47 dB
     - 1.555, 0.919 ps
     - 0.507, 0.358
     - -29.33, -30.45
   * - FCW 20, 22, 24, 21+1/256, DCO noise +3 dB
     - 3.378, 3.690, 4.191, 3.378
     - 1.03, 0.87, 1.00, 1.13 dB
     - 0.674, 0.607, 0.552, 0.687 ps
     - 0.590, 0.512, 0.445, 0.562
     - 21+1/256: -59.88
   * - FCW 20, 22, 24, 21+1/256, DCO noise -3 dB
     - 5.489, 5.620, 5.875, 4.868
     - 0.70, 0.62, 0.77, 0.84 dB
     - 0.413, 0.401, 0.394, 0.470 ps
     - 0.251, 0.230, 0.219, 0.253
     - 21+1/256: -67.68
   * - FCW 22, 0, 0.2 and 0.4 ps added at the sampler
     - 4.860, 4.368, 3.498
     - 0.70, 0.76, 0.91 dB
     - 0.460, 0.511, 0.641 ps
     - 0.323, 0.338, 0.379
     - no tone

At ff the bandwidth is over the 4.5 MHz of the bandwidth row at FCW 20, 22 and 24 (4.625, 4.860 and 5.240 MHz), while at FCW 21+1/256 it is 4.305 MHz, and 3 dB less DCO noise takes it to 4.868 to 5.875 MHz.

At ss on commit 93fccc9 (``--out build/runs/model_ss``, otherwise as at ff) the bench took 10.0 CPU-minutes of ngspice and about 6 minutes of wall time, against 23.8 in the CI run on c29e5d8. One range run measured bands 110 to 112, 117 to 119 and 123 to 125 (49.0 s), and the model picks bands 111, 118 and 124, as from the committed file. spur_dbc, jitter_ps and bw_mhz at FCW 21+1/256 are -54.23 dBc, 0.977 ps and 2.098 MHz.

.. list-table::
   :header-rows: 1

   * - Run at ss_0p665v_125c
     - bw_mhz
     - Peaking
     - sigma_e
     - jitter_ps
     - spur_dbc
   * - FCW 20, 22, 24
     - 2.170, 2.476, 2.771
     - 1.32, 1.23, 1.15 dB
     - 1.078, 0.938, 0.833 ps
     - 1.009, 0.857, 0.739
     - no tone
   * - FCW 20+1/1024, 23+1023/1024, 2,000,000 fast cycles
     - 1.791, 2.287
     - 1.56, 1.36 dB
     - 1.355, 1.036 ps
     - 1.120, 0.823
     - -35.31, -37.39
   * - FCW 20, 22, 24, 21+1/256, DCO noise +3 dB
     - 1.304, 1.551, 1.779, 1.404
     - 2.09, 1.86, 1.69, 2.16 dB
     - 2.026, 1.647, 1.402, 1.912 ps
     - 2.015, 1.610, 1.354, 1.830
     - 21+1/256: -47.54
   * - FCW 20, 22, 24, 21+1/256, DCO noise -3 dB
     - 3.207, 3.526, 3.779, 2.708
     - 0.94, 0.91, 0.89, 1.20 dB
     - 0.699, 0.638, 0.597, 0.857 ps
     - 0.582, 0.505, 0.453, 0.599
     - 21+1/256: -57.33
   * - FCW 21+1/256, 0, 0.2 and 0.4 ps added at the sampler
     - 2.098, 2.052, 1.957
     - 1.50, 1.53, 1.60 dB
     - 1.152, 1.183, 1.253 ps
     - 0.977, 0.997, 1.016
     - -54.23, -53.62, -53.11

At ss the bandwidth falls below the 2.0 MHz of the bandwidth row with the DCO noise 3 dB above its estimate at every FCW run (1.304 to 1.779 MHz) and with 0.4 ps added at the sampler (1.957 MHz).

Fractional spur over the range
------------------------------

The DTC's fine stage repeats its error every 16 codes (design review, finding L6). The code steps by frac(FCW) K a reference cycle and falls back by K when the phase wraps, where K is the number of DTC codes in a DCO period. The pattern's tones therefore lie at multiples of frac(FCW) f_R, folded about f_R, and the strongest is at n frac(FCW) f_R, where n is the whole number nearest K/16. When n frac(FCW) lies within about 1% of a whole number, this tone falls below about 3 MHz, inside the loop bandwidth, and the loop passes it to the output. The folding fractions are m/n, for m from 1 to n - 1. K falls as the FCW rises and differs between corners (256 to 213 codes from FCW 20 to 24 at tt, 182 to 152 at ss and 351 to 293 at ff), so n is 16, 15, 14 and 14 for whole parts 20 to 23 at tt, 11, 11, 10 and 10 at ss, and 21, 20, 20 and 19 at ff. For example FCW 21+1/15, rounded to 21+68/1024, puts the tone at 15 x 68/1024 = 0.996 of f_R, 0.98 MHz from the carrier.

Near a whole FCW
~~~~~~~~~~~~~~~~

Within a few steps of 1/1024 of a whole FCW the error that a wrong K leaves is a sawtooth with the fraction's period (1,024 cycles at 20+1/1024, a 244 kHz tone), far inside the loop bandwidth. The loop follows its slow ramp, so the sampler sees the error only in the few tens of cycles in which the loop pulls in the step at each wrap of the fraction, and the LMS has little to correlate. At the wrap x jumps by a whole unit, and its fast part (x less its mean over 16 edges, plus its long-run mean) starts near 1 or -1, but it decays within about 16 edges, before the loop has pulled the step in. Within 3/1024 of a whole FCW the LMS therefore takes the fast mean over 64 edges (1/1024 either side) or 32 edges (2/1024 and 3/1024), about a sixteenth of the wrap period, as 16 edges are at 21+1/256. Every other fraction, and a whole FCW, keeps 16 edges, so there the LMS is exactly as before; the report at 21+1/256 over two million cycles gives the same -58.25 dBc at tt as on commit 229d690.

The table gives K's distance from T_V / LSB in report runs (``sesdtc_model report --params model/params/C.params --out DIR --fcw F --fast-cycles N``, K preset 5% high, mu 2^-12, seed 1, model on the committed parameter files). Besides the logic of commit 229d690 and the 64-edge fast mean of commit d6e9f62, it gives three trials on copies of the rtl/ of 229d690: the gear held at x itself, the gear held at the fast part, and x itself kept until b x has balanced over a window of at least 16 wraps of the fraction (16,384 updates at 1/1024, with a limit that grows with the square root of the length).

.. list-table::
   :header-rows: 1

   * - LMS
     - ff, FCW 20+1/1024, after 2 and 4 million cycles
     - ss, FCW 22+1/1024, after 2 and 4 million cycles
   * - 16-edge fast mean, gear judged every 1,024 updates (229d690)
     - +3.39%, +1.71%
     - +1.43%, +0.15%
   * - gear held at x itself
     - +3.35%, +2.30%
     - +1.85%, +0.63%
   * - gear held at the fast part
     - +3.51%, +1.85%
     - +1.74%, +0.20%
   * - x itself until b x balances over 16 wraps
     - +3.35%, +1.94%
     - +1.86%, +0.29%
   * - 64-edge fast mean within 1/1024 of a whole FCW (d6e9f62)
     - +1.21%, +0.14%
     - +0.15%, -0.08%

With x itself each wrap moves K by mu times x summed over the loop's recovery, about 1/2 an edge, and the decisions along the ramp in between follow the loop's own tracking. Judging the balance over 16 wraps keeps that slower step for longer, so it converged more slowly than the gear of 229d690 at both FCWs and is not in the design. A fast mean over 128 edges near a whole FCW was tried in the logic bench (the four cases near a whole FCW, noise off, 8 million cycles): it converged more slowly than 64 edges and left K 0.44% high at 23+1023/1024 on the typical table, so 64 edges were kept.

Calibration time
~~~~~~~~~~~~~~~~

The spur at both ends of the range after N cycles at mu 2^-12 and 40,000 at the operating mu, from K 5% high (the same report runs, commit d6e9f62, seed 1; the first row is the earlier sweep on commit 77c1b6d with the parameter files of commit 7835184):

.. list-table::
   :header-rows: 1

   * - N
     - 20+1/1024 at tt, ss, ff
     - 23+1023/1024 at tt, ss, ff
   * - 2,000,000 (77c1b6d, 16-edge fast mean)
     - -31.47, -35.12, -29.31 dBc
     - -32.79, -37.38, -30.45 dBc
   * - 2,500,000
     - ff -42.93 dBc
     - ff -42.52 dBc
   * - 3,000,000
     - -53.45, -48.84, -47.77 dBc
     - -53.12, -46.55, -46.58 dBc
   * - 4,000,000
     - -54.47, -50.93, -55.98 dBc
     - -52.75, -46.65, -53.57 dBc
   * - 6,000,000
     - -55.11, -50.28, -55.33 dBc
     - -51.90, -48.20, -52.76 dBc

The calibration time is 4,000,000 reference cycles at mu 2^-12 (16 ms) followed by 40,000 at the operating mu, from K 5% high, and it is the report's default (fast_cycles in ReportOptions). After it the spur at both ends is at most -46.65 dBc at every corner, 11.6 dB inside the -35 dBc limit and 6.6 dB inside the -40 dBc stretch. Three million cycles give -46.55 dBc at worst (seeds 2 and 3 at ff: -46.63 to -47.53 dBc), but the logic bench's case at 20+1/1024 on the typical table still has K 0.60% high then (limit 0.5%) and 0.30% high after four million (Logic bench, section Results). At ss the spur at 23+1023/1024 hardly falls after three million cycles, because K balances there about 0.35% above the least-squares T_V / LSB of the measured DTC table.

At 21+1/256 the logic is the same as before, so the spur row moves only with the calibration's length. It gives -58.25, -54.23 and -65.00 dBc at tt, ss and ff after two million cycles, as in the CI run on c29e5d8, -60.05, -55.86 and -67.14 dBc after three million and -55.87, -54.63 and -64.05 dBc after four. We take the spread to come from the noise of the 2^17 measured cycles and from K's wander at the operating mu, since K ends within 0.09% of T_V / LSB in every one of these runs.

Sweep
~~~~~

``make spur-sweep CORNER=C`` runs the report at each of these FCWs (the fractions rounded to the FCW's 1/1024 step) on model/params/C.params, with FCW 21+1/256, the FCWs 1, 2 and 3 steps of 1/1024 either side of every whole FCW from 20 to 24, and the halves beside them, filled up to 64 FCWs from the eighths where the folds are fewer (tools/spur_sweep.py). Each run is the spur row's: seed 1, K preset 5% high and the calibration time above. It writes build/spur-sweep/C/spur.csv with each run's calibration length read from the model's log, and prints the worst spur and its FCW. ``make spur-sweep-all`` runs the three corners, and ``make spur-plot`` draws doc/img/spur_sweep.png from the three tables with tools/plot_spur.py.

The sweeps below ran on commit 7e949ac, whose LMS is that of d6e9f62, with the committed parameter files (``SESDTC_JOBS=2 make spur-sweep-all``, model on schematic parameters, seed 1, build/spur-sweep/CORNER). Every run was calibrated over 4,000,000 cycles and 40,000 at the operating mu.

.. list-table::
   :header-rows: 1

   * - Corner
     - FCWs, all locked
     - Worst spur and its FCW
     - Worst within 3/1024 of a whole FCW
     - At 20+1/1024 and 23+1023/1024
   * - tt_0p70v_25c
     - 81
     - -45.71 dBc at 23+73/512 (fold 23+2/14)
     - -51.70 dBc at 20+3/1024
     - -54.47 and -52.75 dBc
   * - ss_0p665v_125c
     - 65
     - -40.76 dBc at 22+717/1024 (fold 22+7/10)
     - -46.36 dBc at 23+1/1024
     - -50.93 and -46.65 dBc
   * - ff_0p735v_m40c
     - 103
     - -47.89 dBc at 23+81/512 (fold 23+3/19)
     - -52.65 dBc at 22+1023/1024
     - -55.98 and -53.57 dBc

Every FCW of the sweep meets the -35 dBc limit and the -40 dBc stretch at every corner. Near a whole FCW the spur is -51.7 to -57.6 dBc at tt, -46.4 to -53.9 dBc at ss and -52.7 to -62.3 dBc at ff, so the worst spur of every corner now sits on a fold, where it comes from the DTC's 16-code pattern and not from K. The closest to the stretch are four folds at ss between -40.76 and -41.50 dBc (22+6/10, 22+7/10, 22+8/10 and 23+1/10). At tt and ss the folds (median -48.7 and -43.1 dBc) lie well above the FCWs near a whole number, and at ff every FCW between the ends but 21+1/256, those near a whole number and the halves is a fold (median -51.7 dBc). At FCW 20 at tt, K is close to 256, a whole multiple of 16, so the pattern hardly jumps at the wrap and the folds m/16 stay below -67 dBc. FCW n+1/2 has its only fractional tone at f_R/2, which the report does not search, so it reads no tone.

The sweep was run again on commit 4078155, with the bandwidth control in the logic (``SESDTC_JOBS=8 make spur-sweep-all``, the same FCWs, parameter files and calibration, model on schematic parameters), and the plot below is from that run. Every FCW locked and met the -35 dBc limit and the -40 dBc stretch: the worst spur was -46.00 dBc at 23+73/512 at tt, -40.75 dBc at 22+717/1024 at ss and -47.65 dBc at 22+51/1024 at ff, within 3/1024 of a whole FCW at most -50.42, -45.39 and -55.41 dBc, and -54.02 and -52.35, -48.65 and -47.75, -57.39 and -55.79 dBc at 20+1/1024 and 23+1023/1024. The bandwidth over the sweep lay at 3.16 to 3.88, 2.31 to 2.95 and 2.53 to 3.31 MHz at tt, ss and ff.

The sweep ran again on the parameter files of make model-params on commit e10bf2b, the DCO with its oxide bias, its fine-bit drivers and the 1 kOhm vmid divider (``SESDTC_JOBS=5 make spur-sweep-all``, the same FCWs and calibration, model on schematic parameters, seed 1), and the plot below is from that run. Every FCW locked and met the -35 dBc limit and the -40 dBc stretch: the worst spur was -45.39 dBc at 22+951/1024 at tt, -40.96 dBc at 23+51/512 at ss and -47.04 dBc at 21+819/1024 at ff, within 3/1024 of a whole FCW at most -49.99, -44.53 and -53.66 dBc, and -54.07 and -52.46, -48.30 and -46.74, -56.10 and -55.09 dBc at 20+1/1024 and 23+1023/1024. The bandwidth over the sweep lay at 3.11 to 3.93, 2.52 to 3.28 and 2.28 to 3.26 MHz and the jitter at most 0.67, 0.87 and 0.62 ps at tt, ss and ff.

.. image:: img/spur_sweep.png

Bandwidth over the cases
------------------------

The bandwidth must stay within 2.0 to 4.5 MHz at tt, ss and ff, at FCW 20, 22, 24 and 21+1/256, with the DCO noise as estimated and 3 dB above and below it (``--dco-noise-db``), and at ss 21+1/256 and ff 22 with 0.2 and 0.4 ps of white noise added at the sampler (``--sampler-white-ps``), 40 cases in all. ``python3 tools/bandwidth_cases.py DIR`` runs the report at every case on the committed parameter files (seed 1, two runs side by side, other options passed on to every report), writes DIR/cases.csv and each run's log, and exits non-zero when a case misses the window, the jitter limit of 5 ps or, at 21+1/256, the spur limit of -35 dBc. Each case takes about 5 s.

The table gives bw_mhz of each case with four designs, all from the loop model on the committed parameter files with seed 1: the fixed kick of 78 kHz x FCW/22 (commit 229d690), the kick from K FCW with the trim frozen (commit e1851ab, ``--trim 0``), the trim aimed at the linear loop's 3.0 MHz (the working tree of commit 313b66a with 9486 in place of 11226 in the trim's estimate, and without its range check), and the trim as built, aimed at 0.845 of that gain (commit e1851ab, and the same figures on 4ad6f24). The other columns belong to the last: the trim's scale g at the end of the run, the bandwidth with the sampler gain lowered by its metastable window, the bandwidth that the trim's estimator gives over the 2^17 recorded cycles, the closed-loop peaking, the jitter (an estimate from simulated device noise and sensitivities) and the spur.

.. list-table::
   :header-rows: 1

   * - Corner
     - FCW
     - DCO noise, white at sampler
     - Fixed kick
     - Kick from K FCW
     - Trim, 3.0 MHz aim
     - Trim, final
     - Scale g
     - Windowed
     - Estimator
     - Peaking
     - Jitter
     - Spur
   * - tt
     - 20
     - +0 dB
     - 3.14
     - 2.96
     - 3.91
     - 3.08
     - 1.094
     - 2.56
     - 2.69
     - 0.98 dB
     - 0.700 ps
     - 
   * - tt
     - 20
     - +3 dB
     - 2.15
     - 2.00
     - 3.47
     - 3.00
     - 1.410
     - 2.69
     - 2.43
     - 1.04 dB
     - 0.939 ps
     - 
   * - tt
     - 20
     - -3 dB
     - 4.03
     - 3.81
     - 4.40
     - 3.49
     - 0.992
     - 2.59
     - 2.54
     - 0.88 dB
     - 0.517 ps
     - 
   * - tt
     - 22
     - +0 dB
     - 3.45
     - 2.91
     - 4.20
     - 3.34
     - 1.176
     - 2.69
     - 2.50
     - 1.07 dB
     - 0.633 ps
     - 
   * - tt
     - 22
     - +3 dB
     - 2.45
     - 2.06
     - 3.79
     - 3.04
     - 1.367
     - 2.68
     - 3.24
     - 1.14 dB
     - 0.880 ps
     - 
   * - tt
     - 22
     - -3 dB
     - 4.25
     - 3.66
     - 4.38
     - 3.62
     - 1.086
     - 2.64
     - 2.48
     - 1.03 dB
     - 0.483 ps
     - 
   * - tt
     - 24
     - +0 dB
     - 3.66
     - 2.89
     - 4.32
     - 3.44
     - 1.242
     - 2.72
     - 2.36
     - 1.22 dB
     - 0.584 ps
     - 
   * - tt
     - 24
     - +3 dB
     - 2.71
     - 2.09
     - 4.09
     - 3.31
     - 1.488
     - 2.86
     - 2.80
     - 1.23 dB
     - 0.794 ps
     - 
   * - tt
     - 24
     - -3 dB
     - 4.44
     - 3.53
     - 4.60
     - 3.86
     - 1.203
     - 2.76
     - 2.47
     - 1.13 dB
     - 0.453 ps
     - 
   * - tt
     - 21+1/256
     - +0 dB
     - 3.02
     - 2.75
     - 3.75
     - 3.14
     - 1.195
     - 2.66
     - 2.50
     - 1.13 dB
     - 0.665 ps
     - -58.6 dBc
   * - tt
     - 21+1/256
     - +3 dB
     - 2.21
     - 1.99
     - 3.58
     - 2.98
     - 1.418
     - 2.68
     - 2.62
     - 1.18 dB
     - 0.910 ps
     - -58.7 dBc
   * - tt
     - 21+1/256
     - -3 dB
     - 3.63
     - 3.32
     - 3.88
     - 3.50
     - 1.121
     - 2.74
     - 2.80
     - 1.03 dB
     - 0.499 ps
     - -61.8 dBc
   * - ss
     - 20
     - +0 dB
     - 2.16
     - 3.35
     - 2.88
     - 2.31
     - 0.836
     - 2.26
     - 2.89
     - 0.93 dB
     - 1.015 ps
     - 
   * - ss
     - 20
     - +3 dB
     - 1.30
     - 2.02
     - 2.77
     - 2.28
     - 1.141
     - 2.25
     - 2.34
     - 0.96 dB
     - 1.430 ps
     - 
   * - ss
     - 20
     - -3 dB
     - 3.21
     - 4.78
     - 2.89
     - 2.43
     - 0.648
     - 2.33
     - 2.39
     - 0.88 dB
     - 0.706 ps
     - 
   * - ss
     - 22
     - +0 dB
     - 2.48
     - 3.28
     - 2.93
     - 2.26
     - 0.809
     - 2.20
     - 2.51
     - 1.08 dB
     - 0.941 ps
     - 
   * - ss
     - 22
     - +3 dB
     - 1.54
     - 2.06
     - 2.74
     - 2.30
     - 1.113
     - 2.27
     - 2.92
     - 1.07 dB
     - 1.310 ps
     - 
   * - ss
     - 22
     - -3 dB
     - 3.52
     - 4.54
     - 2.83
     - 2.58
     - 0.707
     - 2.47
     - 2.37
     - 1.00 dB
     - 0.626 ps
     - 
   * - ss
     - 24
     - +0 dB
     - 2.77
     - 3.24
     - 2.97
     - 2.40
     - 0.848
     - 2.33
     - 2.50
     - 1.15 dB
     - 0.841 ps
     - 
   * - ss
     - 24
     - +3 dB
     - 1.78
     - 2.08
     - 2.85
     - 2.43
     - 1.129
     - 2.39
     - 3.15
     - 1.12 dB
     - 1.172 ps
     - 
   * - ss
     - 24
     - -3 dB
     - 3.79
     - 4.34
     - 3.03
     - 2.77
     - 0.758
     - 2.63
     - 2.60
     - 1.04 dB
     - 0.569 ps
     - 
   * - ss
     - 21+1/256
     - +0 dB
     - 2.10
     - 2.80
     - 3.10
     - 2.62
     - 1.008
     - 2.57
     - 2.81
     - 0.98 dB
     - 0.921 ps
     - -54.4 dBc
   * - ss
     - 21+1/256
     - +3 dB
     - 1.40
     - 1.93
     - 2.79
     - 2.35
     - 1.184
     - 2.32
     - 2.62
     - 1.07 dB
     - 1.339 ps
     - -50.4 dBc
   * - ss
     - 21+1/256
     - -3 dB
     - 2.71
     - 3.53
     - 3.21
     - 2.73
     - 0.844
     - 2.64
     - 2.33
     - 0.94 dB
     - 0.648 ps
     - -56.5 dBc
   * - ff
     - 20
     - +0 dB
     - 4.62
     - 3.07
     - 2.98
     - 2.53
     - 0.883
     - 2.48
     - 2.66
     - 1.81 dB
     - 0.548 ps
     - 
   * - ff
     - 20
     - +3 dB
     - 3.39
     - 2.15
     - 3.13
     - 2.51
     - 1.164
     - 2.48
     - 2.79
     - 1.87 dB
     - 0.768 ps
     - 
   * - ff
     - 20
     - -3 dB
     - 5.49
     - 3.79
     - 3.12
     - 2.48
     - 0.730
     - 2.40
     - 2.20
     - 1.95 dB
     - 0.401 ps
     - 
   * - ff
     - 22
     - +0 dB
     - 4.87
     - 2.92
     - 3.15
     - 2.65
     - 0.973
     - 2.58
     - 2.42
     - 1.80 dB
     - 0.486 ps
     - 
   * - ff
     - 22
     - +3 dB
     - 3.71
     - 2.10
     - 3.03
     - 2.53
     - 1.180
     - 2.50
     - 2.89
     - 1.81 dB
     - 0.696 ps
     - 
   * - ff
     - 22
     - -3 dB
     - 5.62
     - 3.55
     - 3.16
     - 2.52
     - 0.758
     - 2.42
     - 2.76
     - 1.86 dB
     - 0.364 ps
     - 
   * - ff
     - 24
     - +0 dB
     - 5.25
     - 3.08
     - 3.27
     - 3.00
     - 1.031
     - 2.91
     - 2.75
     - 2.26 dB
     - 0.438 ps
     - 
   * - ff
     - 24
     - +3 dB
     - 4.21
     - 2.33
     - 3.40
     - 2.74
     - 1.176
     - 2.69
     - 3.23
     - 2.37 dB
     - 0.642 ps
     - 
   * - ff
     - 24
     - -3 dB
     - 5.87
     - 3.62
     - 3.48
     - 2.87
     - 0.855
     - 2.76
     - 2.43
     - 2.43 dB
     - 0.336 ps
     - 
   * - ff
     - 21+1/256
     - +0 dB
     - 4.30
     - 2.87
     - 3.06
     - 2.60
     - 0.949
     - 2.55
     - 2.58
     - 2.08 dB
     - 0.521 ps
     - -61.8 dBc
   * - ff
     - 21+1/256
     - +3 dB
     - 3.38
     - 2.15
     - 3.33
     - 2.73
     - 1.250
     - 2.69
     - 2.71
     - 2.00 dB
     - 0.706 ps
     - -56.9 dBc
   * - ff
     - 21+1/256
     - -3 dB
     - 4.87
     - 3.38
     - 3.20
     - 2.58
     - 0.785
     - 2.50
     - 2.76
     - 2.08 dB
     - 0.384 ps
     - -64.1 dBc
   * - ss
     - 21+1/256
     - +0 dB, 0.2 ps
     - 2.05
     - 2.73
     - 3.15
     - 2.55
     - 0.996
     - 2.50
     - 2.60
     - 0.99 dB
     - 0.931 ps
     - -54.2 dBc
   * - ss
     - 21+1/256
     - +0 dB, 0.4 ps
     - 1.96
     - 2.56
     - 2.97
     - 2.58
     - 1.062
     - 2.53
     - 2.60
     - 0.99 dB
     - 0.932 ps
     - -54.8 dBc
   * - ff
     - 22
     - +0 dB, 0.2 ps
     - 4.36
     - 2.71
     - 2.94
     - 2.53
     - 1.004
     - 2.48
     - 2.57
     - 1.89 dB
     - 0.506 ps
     - 
   * - ff
     - 22
     - +0 dB, 0.4 ps
     - 3.50
     - 2.33
     - 3.19
     - 2.63
     - 1.156
     - 2.58
     - 2.61
     - 1.75 dB
     - 0.501 ps
     - 

bw_mhz spans 1.30 to 5.87 MHz with the fixed kick (12 cases out), 1.93 to 4.78 MHz with the kick from K FCW (4 out), 2.74 to 4.60 MHz with the trim aimed at 3.0 MHz (1 out) and 2.26 to 3.86 MHz as built (none out), which leaves 13% above the lower limit and 14% below the upper. Jitter is at most 1.43 ps, the spur at 21+1/256 at most -50.4 dBc and the peaking at most 2.4 dB. The kick from K FCW alone cannot hold the window, because 3 dB of DCO noise either way moves the bandwidth by up to a ratio of 2.4 at one corner and FCW. With the trim, the scale g ranges over 0.65 to 1.49.

With the LMS change near a whole FCW and its four-million-cycle calibration (section Fractional spur over the range) merged, the same 40 cases on commit a99870b's LMS and the trim at 0.845 gave 2.10 to 3.80 MHz, 5% above the lower limit at ss and ff with the DCO noise 3 dB low at FCW 20. The aim was then raised to 0.896 of the 3.0 MHz gain (10591 in place of 11226 in the estimate), and on commit 6beea57 (``python3 tools/bandwidth_cases.py``, model on the committed parameter files, seed 1) every case holds at 2.23 to 3.98 MHz, 11% inside either limit. The lowest cases are at ss with the DCO noise 3 dB high (2.23 MHz at FCW 22, 2.31 at FCW 20), the highest at tt with it 3 dB low (3.98 MHz at FCW 24). Jitter is at most 1.44 ps, the spur at 21+1/256 at most -52.5 dBc and the peaking at most 2.5 dB.

On the parameter files of make model-params on commit e10bf2b (the DCO with its oxide bias, fine-bit drivers and 1 kOhm vmid divider; ``python3 tools/bandwidth_cases.py build/bandwidth-cases --jobs 1``, model, seed 1) every case holds at 2.13 to 3.92 MHz, 6.5% inside the lower limit and 13% inside the upper. The lowest cases are now at ff with the DCO noise 3 dB low (2.13 MHz at FCW 22, 2.28 at FCW 20), where the new files' DCO noise is lower, and the highest at tt with it 3 dB low (3.92 MHz at FCW 24). Jitter is at most 1.25 ps, the spur at 21+1/256 at most -53.1 dBc and the peaking at most 2.5 dB.

The trim measures the sampler's real gain, and its estimate agrees with the windowed bandwidth, not with bw_mhz. Over the recorded cycles (about 65,000 pb-high decisions, one estimate's standard deviation about 10%) the estimator gives 0.87 to 1.32 times the windowed bandwidth, and the windowed bandwidth lies at 2.20 to 2.91 MHz against the trim's aim of 0.845 x 3.0 = 2.54 MHz. bw_mhz, whose gain sqrt(2/pi)/sigma_e leaves out the metastable window, is within 6% of the windowed figure at ss and ff, where the window is 0.47 and 0.30 ps, and 12 to 40% above it at tt, where it is 0.99 ps. The trim's aim is set so that bw_mhz is centred in its window at every corner (design failures, A first bandwidth control held the window but not its target).

A cold start with the detour at ff, FCW 22 and the DCO noise 3 dB low (``sesdtc_model cold --params model/params/ff_0p735v_m40c.params --fcw 22 --noise --dco-noise-db -3 --detour 1 --trace-every 20000 --cycles 600000``, commit 4ad6f24) locks at FCW 22 + 1/8 on band 41 from cycle 2,899 with the output off. The DTC_K written at the start is T_V / LSB at FCW 22 (319.274), and the LMS at mu 2^-14 pulls it toward 317.5, the value at 22 + 1/8, for about 250,000 cycles. Once K has calibrated there (317.80 on the last read before), the loop steps to FCW 22 with K rescaled to 319.57 (0.09% above T_V / LSB there), searches again, takes band 40 and opens the output on cycle 254,601 with prop aimed at the calibrated K FCW (7,030, so 49 kHz and prop 27 on the measured K_fine). The trim then starts and has moved g to 0.938 by cycle 600,000. Without the detour, the search at a whole FCW aims the kick at the nominal K FCW of 5,050 (68.5 kHz, prop 36 here), and only the trim takes it down.

Running the model
-----------------

``make -C model`` builds build/model/sesdtc_model (RTL_DIR picks the folder of SystemVerilog, rtl/ by default), and ``make -C model test`` builds and runs tests/model from the project root.

.. list-table::
   :header-rows: 1

   * - Command
     - Prints
   * - ``sesdtc_model report --params FILE --out DIR [--dco-noise-db D --sampler-white-ps W --prop P --trim 0]``
     - spur_dbc, jitter_ps, bw_mhz, sigma_e_ps and locked, and writes DIR/phase_noise.csv. The log gives the trim's state, scale and last estimate, and the bandwidth that the trim's estimator gives over the recorded cycles. ``--prop P`` presets prop in place of the aim and ``--trim 0`` freezes the trim
   * - ``sesdtc_model step --params FILE --out DIR --fcw X --start-error-ps E --step-ps S --step-at N --cycles M --gear G [--band B --fine F --prop P --k-word W]``
     - start_error_ps, step_offset_ps, settle_cycles and step_settle_cycles, and writes DIR/step_response.csv (cycle, timing_error_ps) and DIR/step_cycles.csv (the codes as well). The optional codes replace the preset that the model would compute, so the settling run's own start can be repeated. A file without dco_kvdd_hz_per_v and dco_ktemp_hz_per_k is read, and a drift on it fails.
   * - ``sesdtc_model cold --params FILE --out DIR --fcw X --cycles N [--detour 1 --trace-every N --dco-noise-db D]``
     - band, fine, prop and lock_cycles of a start from reset with band search, and writes DIR/cold_start.csv. ``--detour 1`` sets CTRL bit 5 after reset, and ``--trace-every N`` reads the state, the detour and calibrated flags, K, band, prop and the trim's scale back every N cycles into the log
   * - ``sesdtc_model check --params FILE``
     - nothing but a summary, after reading the file

FCW is given as a number or as A+B/C. ``--frequency-step-hz H`` adds a DCO frequency step at the same cycle as the phase step (give ``--step-ps 0`` for a frequency step alone). step_settle_cycles counts from the step cycle until the error stays within 1 ps of its mean over the 32 cycles before the step. settle_cycles counts from cycle 4, where the start error is placed, until the error stays within 5 ps of that same mean up to the step, which is how the settling run on transistors counts. ``--gear G`` writes the acquisition gear field of ACQ before the preset start (0 turns the gear off), and without it the logic's reset value acts. A step or cold run has no noise unless ``--noise`` is given, and its parameter file may then leave out the five noise keys of the sampler, the DCO and the DTC (all of them or none). The report exits non-zero when the DCO phase error spans more than half a cycle while measured, because the loop has then slipped.

Tests
-----

``make -C model test`` runs tests/model/model_test.cpp from the project root on the hand-written inputs in tests/cases, and it ends with the line "N passed, N failed".

.. list-table::
   :header-rows: 1

   * - Test
     - Known answer
   * - parameter reader
     - a missing key, an unknown key, a garbled number, a garbled table line, a repeated key, an unlisted band and a band whose frequency does not rise with the fine code are refused, and a file without noise is read but refused by the report
   * - band for an FCW
     - on the sample file FCW 20.5 takes band 80 at fine 6879 and 22.5 band 82 at fine 15570, and FCW 19 and 23, which no band reaches, are refused
   * - tone
     - a 0.02 rad sine on and off a bin reads -40.00 dBc, and the largest of three tones is picked
   * - jitter integral
     - white phase of variance s^2 integrates to 2 s^2 (50 MHz - 100 kHz) / f_R
   * - 1/f source
     - slope -1 within 0.05 and level within 0.5 dB from 300 Hz to 30 kHz
   * - bandwidth
     - the exact -3 dB point of a first-order loop, and about 3.0 MHz for the plan's figures
   * - seeds
     - the same seed gives the same run, another seed another
   * - DCO noise
     - the free-running DCO reads back L(1 MHz) within 0.5 dB
   * - step
     - start error placed exactly, a later reference pulls e down by the step, settling within 80 cycles, and a +200 kHz DCO frequency step is taken out within 400 cycles
   * - cold start and reference stop
     - band search on the full table locks on the right band with K_fine read back within 2%, and a stopped reference is flagged within 4 cycles and relocks
   * - transfer
     - |H| at 2.29 MHz, the bandwidth of the sample file, from a reference phase modulation within 1 dB of the linearised loop. Both cases are listed misses (see Results)
   * - spur
     - the R10 case above with the DCO's noise off, within 0.5 dB

Results
-------

tests/cases/model_sample.params is a hand-written test input with figures rounded from the README at the typical corner (band 81, K_fine 41.3 kHz, prop step 2.58 kHz, DTC LSB 0.72 ps with no INL, sampler offset 0 with 0.3 ps noise, -95 dBc/Hz at 1 MHz and a 1 MHz flicker corner). It is not a measurement, and its figures only show that the model works. One report run with seed 1 gave spur_dbc -55.3, jitter_ps 0.985, bw_mhz 2.49 and sigma_e_ps 1.12 (model, sample parameters on the 14-bit fine bank, 84 kHz kick, about 10 s of CPU).

The linearisation holds near the bandwidth only where sigma_e is mostly fast noise. A 0.3 ps reference modulation at the bandwidth comes out within 0.2 dB of the linearised |H| on the tt and ff files (3.3 and 4.0 MHz), but about 3.4 dB above it on the ss file and on the sample file (2.3 MHz), whose sigma_e is mostly slow DCO wander that the sampler's gain for a fast signal does not see. bw_mhz therefore understates the simulated loop's bandwidth at ss, which is on the safe side of the 2.0 MHz limit. The model test lists this as a miss.

model/params/ holds the parameter files that the model bench wrote on the DCO with the 14-bit fine bank at the three corners (schematic netlists, wire_cap 1.5e-16, the DCO and sampler at a 3.6 ps maximum step and the DTC at 2 ps). They are the runs of section FCW range, build/runs/model_tt and model_ss on commit 3e1b492 and build/runs/model_ff on eebf0d7, and they list every band of FCW 20 to 24. Each starts with a line naming the run. ``sesdtc_model report --params model/params/CORNER.params`` (seed 1, the run the model bench makes) gave the figures below with the tracking kick of 78 kHz x FCW/22 (model, on those block parameters, about 9 s of CPU each). The same files with only the lines of the table runs gave exactly the same figures. doc/img/phase_noise.png is drawn from the typical-corner run (make plots after make).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_0p70v_25c
     - ss_0p665v_125c
     - ff_0p735v_m40c
     - Limit
   * - spur_dbc
     - -60.50 dBc
     - -53.12 dBc
     - -65.40 dBc
     - at most -35 dBc (-40 stretch)
   * - jitter_ps (estimate from simulated device noise and sensitivities)
     - 0.615 ps
     - 0.979 ps
     - 0.357 ps
     - at most 5 ps
   * - bw_mhz (sampler gain sqrt(2/pi)/sigma_e)
     - 3.03 MHz
     - 2.10 MHz
     - 4.30 MHz
     - 2.0 to 4.5 MHz
   * - sigma_e_ps
     - 0.762 ps
     - 1.152 ps
     - 0.532 ps
     -
   * - closed-loop peaking
     - 1.06 dB
     - 1.50 dB
     - 0.93 dB
     -
   * - band and lock code at FCW 21+1/256
     - 85, 7399
     - 114, 9153
     - 31, 8218
     -
   * - dco_prop_step_hz
     - 1699
     - 1802
     - 1799
     -

At the other FCWs the model runs on the same files. A report run at FCW 20, 22 and 24, and at 20+3/1024 and 23+1/512, which stopped on an unlisted band or never locked on the files of three bands, locks at every corner (model on schematic parameters, seed 1, commit eebf0d7):

.. list-table::
   :header-rows: 1

   * - FCW
     - tt_0p70v_25c band, spur, bw_mhz
     - ss_0p665v_125c
     - ff_0p735v_m40c
   * - 20
     - 79, no tone, 3.16
     - 111, no tone, 2.17
     - 21, no tone, 4.64
   * - 20+3/1024
     - 79, -50.7 dBc, 2.88
     - 111, -51.9 dBc, 1.94
     - 21, -58.2 dBc, 4.05
   * - 22
     - 90, no tone, 3.41
     - 118, no tone, 2.48
     - 40, no tone, 4.87
   * - 23+1/512
     - 94, -53.2 dBc, 3.30
     - 121, -50.8 dBc, 2.26
     - 48, -45.8 dBc, 4.16
   * - 24
     - 99, no tone, 3.65
     - 124, no tone, 2.77
     - 55, no tone, 5.26

bw_mhz leaves its 2.0 to 4.5 MHz window at several of these FCWs, as the design review found (finding M1); the bench judges it at 21+1/256 only until the bandwidth control is built. At ff and FCW 20 the DTC table ends at code 351 and K is 351.2, so the model extends the last step by a fraction of a code.

The figures of this section come from the fixed kick. The next section has them with the kick from K FCW and the bandwidth trim.

Small changes of the logic move these figures a little, because the start of the run changes: over three versions of the logic with the same kick, bw_mhz ranged over 2.33 to 2.36 MHz at ss and 4.09 to 4.10 MHz at ff.

The kick was planned for a sigma_e of 1 ps, and at 130 kHz the bandwidth missed its window at tt and ff. Lowering the kick also raises sigma_e, because the loop then leaves more DCO noise in the error, so the bandwidth falls faster than the kick. At 84 kHz the margins on the 14-bit DCO are 14% above 2.0 MHz at ss and 9% below 4.5 MHz at ff (17% and 10% on the 13-bit DCO). 82 kHz would balance them at 13% and 14%, but it leaves K drifting 0.11 code in 10^6 cycles in the logic bench's hold case at FCW 21+1/256 (limit 0.1 code), where 84 kHz gives 0.09. The bench runs that case without noise, and the drift grows as the kick falls (0.195 code at 76 kHz, 0.050 at 88 kHz, 0.027 at 130 kHz). Changing rho from 8 to 4 or 16 left it within 0.015 code of the same.

In earlier report runs on parameter files of the first DCO at tt and ss, the LMS took K from 5% high to within 0.2% of T_V / LSB in about a million cycles, and the logic reported lock in every measured cycle. A phase step run on the typical-corner file (FCW 21+1/256, 15 ps at cycle 4, 4 ps at cycle 200, no noise) settled in 39 cycles.

Settling from a 15 ps start at FCW 21+1/256 (``sesdtc_model step --params model/params/CORNER.params --fcw 21+1/256 --start-error-ps 15 --cycles 200 --step-at 160``, model on the committed parameter files of the 14-bit DCO, no noise unless noted) takes the cycles below, with the acquisition gear at its reset setting and with ``--gear 0``. The mean is taken over cycles 64 to 95, the settling run's lock window, against the sampler's decision point in the same file.

.. list-table::
   :header-rows: 1

   * - Corner
     - prop in the gear
     - settle_cycles with the gear
     - without the gear
     - mean over cycles 64 to 95 with the gear
     - decision point
   * - tt_0p70v_25c
     - 98 (49 x 2)
     - 42 (39 with noise, seed 1)
     - 103 (104)
     - -1.53 ps (-1.16)
     - -1.45 ps
   * - ss_0p665v_125c
     - 117 (39 x 3)
     - 30 (27)
     - 107 (110)
     - -0.86 ps (-1.20)
     - -1.01 ps
   * - ff_0p735v_m40c
     - 92 (46 x 2)
     - 39 (35)
     - 107 (108)
     - -1.88 ps (-1.77)
     - -1.62 ps

The prop unit fell with the fine LSB on the 14-bit bank, so the kick of 84 kHz x FCW/22 now takes prop 49 at tt and 46 at ff, where it took 42. The gear multiplied prop by gear + 1 only while the product fitted 127, so at tt and ff it doubled prop instead of tripling it. With the measured kick slope the tracking prop code is now 41, 40 and 43 at tt, ss and ff, and three times 43 at ff is clipped to 127. What keeps the settling short is the take-back of the first slew described in the logic's description: before it, the integral wound up during the slew and held the error 1.4 to 1.6 ps beyond the decision point through the lock window (tt and ff on the 13-bit files), and at ss every preset start lost lock on cycle 7, because the tracker took its counter offset on an edge whose DTC code came from K_RESET. Over start errors from -76 to +76 ps in 4 ps steps no preset start now loses lock at any corner.
