"""Reference cycles of the whole transistor deck from lock, late and then early, then the reference stops."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import looptiming  # noqa: E402
import waveform  # noqa: E402
from loop import BenchError, REFERENCE_PERIOD, ALIGN_CYCLE  # noqa: E402

CYCLES = 10
# Cycles before each start's ten that its change leaves out. The late start holds the preset prop
# and pb low until the gear and the first decision act (three cycles after alignment), and the
# early start's first cycle still runs at the late start's pb.
LATE_LEAD = 3
EARLY_LEAD = 1
# Each start sits this far from the decision point, and a cycle nearer than MARGIN to it is
# ambiguous. The geared kick and the first slew's eightfold integral move the late start by up to
# about 3.6 ps over its ten cycles (ff), so it starts 6 ps out to stay clear of the margin.
START_OFFSET = 6e-12
MARGIN = 1e-12
# After the late start's cycles the reference steps this much later, which puts the error as
# far early of the decision point as it started late, less what the loop corrected meanwhile.
PHASE_STEP = 2 * START_OFFSET
# A change of timing error, or a difference of the two starts' changes, under this is undecided.
# Grid noise on one edge is at most about 0.01 ps, and a right correction moves each start by
# about 0.5 ps over eight cycles.
CHANGE_MARGIN = 0.1e-12
# Reference periods simulated after the last edge: the specification's 4 for the flag and the
# gate, and half a period more for the QUIET_PERIODS of stillness that confirm a gate at 4.
LOR_WAIT = 4.5
# the output counts as gated once it has been still for this many DCO periods
QUIET_PERIODS = 8

# The deck starts with uic, so every node of the DCO starts at ground unless set here. The first
# fine sub-node jumps by about 0.43 vdd when the ring starts, so starting it at ground with vmid at
# its level lands it within a few mV of its running level (sub-node 304 mV against vmid's 301 at
# tt, band 86). The open band plates, the second sub-node and its bias start at their dividers'
# levels: charging from ground through 8 kOhm and 40 kOhm they moved the DCO by 5.5 MHz from 2 to
# 42 ns at tt, and started at their levels it stays within 1.4 MHz from 6 ns and 0.2 MHz from
# 14 ns (free-run deck of this bench with the logic in reset, run for 45 ns, on e10bf2b).
SUB_NODE = "xdco.sub"
SUB_START = 0.0
BIAS_NODE = "xdco.vmid"
BIAS_START = 0.43
# node and its start as a share of vdd: the open plates' divider (vdd/2), and the second
# sub-node and its divider (0.15 vdd)
OTHER_STARTS = {"xdco.vplate": 0.5, "xdco.vsub2": 0.15, "xdco.sub2": 0.15}
PLAN = loop.TimePlan(loop.RESET_RELEASE_AT, loop.FREQUENCY_FROM, loop.FIRST_EDGE_AT)
FREE_RUN_END = 0.8e-9
# The first free run's frequency only places the second: from this start the whole deck with
# the logic held in reset reads about 0.7 MHz faster over 8 to 12 ns than from 14 ns on at tt
# (the run above), which the second run corrects.
FREQUENCY_WINDOW = (PLAN.frequency_from, PLAN.first_edge)
# The second free run lets the logic act from the late start with its integral step at zero, so
# the DCO runs with the closed loop's time points and its geared prop code. Its codes hold from
# the third cycle after alignment, and it reads the frequency over the two cycles after that.
ACTING_CYCLES = 5


def shifted_error(error, correction, presets, frequency):
    """Timing error at the first edge after the fine code moved by correction since the enable."""
    return error - (PLAN.first_edge - loop.ENABLE_AT) * correction * presets.k_fine / frequency


def start_levels(vdd):
    """Inner nodes started near their running level, so the DCO keeps the behavioural time plan."""
    levels = {SUB_NODE: SUB_START * vdd, BIAS_NODE: BIAS_START * vdd}
    levels.update({node: share * vdd for node, share in OTHER_STARTS.items()})
    return levels


def reference_plan(first, step_at, count):
    """Rising reference edges, every edge from step_at on moved later by PHASE_STEP."""
    edges = first + REFERENCE_PERIOD * np.arange(count)
    edges[step_at:] += PHASE_STEP
    return edges


def free_run(corner, presets, target, max_step):
    """Fine code, timing error at the first edge, decision point and frequency from one free run
    of the whole deck with the logic held in reset."""
    # The logic and its bridges stay in, because their events add time points and the DCO's
    # frequency moves with the time grid: held codes in their place read 0.55 MHz slower at tt.
    logic = loop.build_logic(corner.folder, "freerun_logic", presets.generics())
    names = ["ckv", "ckvb", "fref_d", SUB_NODE]
    stop = PLAN.first_edge + FREE_RUN_END
    deck = loop.deck_text(corner, {}, logic, [PLAN.first_edge], stop, max_step, names, release_reset=False,
                          initial=start_levels(corner.vdd))
    loop.run_ngspice(deck, corner.folder, "freerun", minutes=20)
    time, vectors, frequency, error, offset = loop.read_free_run(corner, "freerun", names, FREQUENCY_WINDOW,
                                                                 PLAN.frequency_from)
    window = (time > FREQUENCY_WINDOW[0]) & (time < FREQUENCY_WINDOW[1])
    sub = float(np.mean(vectors[f"v({SUB_NODE})"][window]))
    fine = corrected_fine(presets, frequency - presets.k_fine * presets.fine, target)
    print(f"# free run at fine {presets.fine}, pb 0, logic in reset: {frequency / 1e9:.6f} GHz, "
          f"{(frequency - target) / 1e3:+.1f} kHz from the target, sub-node {sub * 1e3:+.2f} mV, decision point "
          f"{offset * 1e12:.2f} ps; fine set to {fine}")
    return fine, error, offset, frequency


def pb_low_aim(presets, target):
    """DCO frequency wanted with pb low: a tracking kick below the target."""
    return target - presets.alpha * presets.prop_step / 2


def corrected_fine(presets, base, target):
    """Fine code that puts the DCO a kick below the target with pb low, from its frequency
    base at fine code 0 with pb low."""
    wanted = round((pb_low_aim(presets, target) - base) / presets.k_fine)
    if not 0 <= wanted <= loop.FINE_TOP:
        raise BenchError(f"fine code {wanted} for the target is outside the bank")
    return wanted


def acting_run(corner, presets, fine, shift, target, max_step):
    """Fine code from a free run with the logic acting from the late start and its codes held.

    The integral step is zero, so the fine code stays but for the gear's take-back, prop takes
    the gear's code as in the closed loop, and pb follows decisions that all ask one way. The
    DCO then runs with every bridge event of the closed loop, and the frequency over the cycles
    whose codes held, less their fine code and pb swing, sets the fine code.
    """
    presets.extra["RHO_RESET"] = 0
    try:
        logic = loop.build_logic(corner.folder, "acting_logic", presets.generics(fine))
    finally:
        del presets.extra["RHO_RESET"]
    count = ALIGN_CYCLE + ACTING_CYCLES + 1
    edges = reference_plan(PLAN.first_edge + shift, count, count)
    names = ["ckv", "fref", *loop.bus("fine", 14), *loop.bus("prop", 7), "pb"]
    deck = loop.deck_text(corner, {}, logic, edges, edges[-1] + 0.2e-9, max_step, names,
                          release_at=PLAN.reset_release, initial=start_levels(corner.vdd))
    loop.run_ngspice(deck, corner.folder, "acting", minutes=30)
    time, vectors = loop.read_run(corner.folder, "acting", names)
    vdd = corner.vdd
    sent = waveform.crossings(time, vectors["v(fref)"], vdd / 2)
    if sent.size != count:
        raise BenchError(f"{sent.size} reference edges at the DTC input where {count} were sent")
    sent = sent[ALIGN_CYCLE:]

    dco = waveform.crossings(time, vectors["v(ckv)"], vdd / 2)
    fines = looptiming.bus_levels(time, vectors, "fine", 14, sent, vdd)
    props = looptiming.bus_levels(time, vectors, "prop", 7, sent, vdd)
    pbs = looptiming.levels_at(time, vectors["v(pb)"], sent, vdd)
    base, first, last, (held, prop, pb) = looptiming.held_frequency(sent, dco, fines, props, pbs, presets.k_fine,
                                                                    presets.prop_step)
    wanted = corrected_fine(presets, base, target)
    aim = pb_low_aim(presets, target)
    print(f"# free run with the logic acting and rho 0 from fine {fine}, cycles {first + ALIGN_CYCLE} to "
          f"{last + ALIGN_CYCLE} at fine {held}, prop {prop}, pb {pb}: "
          f"{(base + presets.k_fine * fine - aim) / 1e3:+.1f} kHz from the aim at fine {fine} and pb 0; "
          f"fine set to {wanted}")
    return wanted


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    clock = loop.CpuClock()
    corner = loop.Corner()
    target = loop.FCW * loop.REFERENCE_HZ
    max_step = loop.loop_step()

    # The logic keeps its acquisition gear, as after any preset start: with every decision of one
    # sign the gear never steps down, so each start's correction is the geared kick and the slewing
    # integral, and a residual error of the free run's frequency must stay below it.
    presets = loop.measure_presets(corner, target, max_step)
    print(presets.describe())
    print(f"# CPU of the measurements {clock.minutes():.1f} minutes")

    # the free run in reset gives the phase and a first fine code, the acting run the final one
    first_fine, error, offset, frequency = free_run(corner, presets, target, max_step)
    shift = loop.start_shift(shifted_error(error, first_fine - presets.fine, presets, frequency), presets,
                             offset + START_OFFSET)
    fine = acting_run(corner, presets, first_fine, shift, target, max_step)
    error = shifted_error(error, fine - presets.fine, presets, frequency)
    print(f"# timing error at the first edge {error * 1e12:.2f} ps at fine {fine}")
    shift = loop.start_shift(error, presets, offset + START_OFFSET)
    logic = loop.build_logic(corner.folder, "cycles_logic", presets.generics(fine))
    if loop.LOR_NODE not in logic[2]:
        raise BenchError(f"the logic ({loop.LOGIC_TOP}) has no {loop.LOR_NODE} output")

    # alignment, the late start, a phase step, the early start, then the reference stops
    step_at = ALIGN_CYCLE + LATE_LEAD + CYCLES
    count = step_at + EARLY_LEAD + CYCLES
    edges = reference_plan(PLAN.first_edge + shift, step_at, count)
    stop = edges[-1] + LOR_WAIT * REFERENCE_PERIOD
    names = ["ckv", "ckvb", "fref", "fref_d", "ckr", "q", "ckout", *loop.bus("cnt", 6), *loop.bus("code", 9),
             *loop.bus("fine", 14), *loop.bus("prop", 7), "pb", loop.LOR_NODE]
    deck = loop.deck_text(corner, {}, logic, edges, stop, max_step, names, release_at=PLAN.reset_release,
                          initial=start_levels(corner.vdd))
    # the closed loop takes about 40 CPU-minutes at ff, and longer on a loaded machine
    loop.run_ngspice(deck, corner.folder, "cycles", minutes=100)
    time, vectors = loop.read_run(corner.folder, "cycles", names)
    vdd = corner.vdd
    level = vdd / 2

    def wave(name):
        return vectors[f"v({name})"]

    # timing error, decision point and DTC code of every cycle
    dco = waveform.crossings(time, wave("ckv"), level)
    reference = waveform.crossings(time, wave("fref_d"), level)
    if reference.size != count:
        raise BenchError(f"{reference.size} DTC output edges for {count} reference edges")
    errors = looptiming.timing_errors(reference, dco)
    late = time > PLAN.first_edge
    points = looptiming.decision_offsets(time[late], wave("ckv")[late], wave("ckvb")[late], vdd)
    rising = waveform.crossings(time[late], wave("ckv")[late], level)[1:-1]
    offsets = points[np.searchsorted(rising, looptiming.nearest(rising, reference))]
    sent = waveform.crossings(time, wave("fref"), level)
    if sent.size != count:
        raise BenchError(f"{sent.size} reference edges at the DTC input where {count} were sent")
    codes = looptiming.bus_levels(time, vectors, "code", 9, sent, vdd)
    # the DCO's codes at each reference edge, for the log of the run
    fines = looptiming.bus_levels(time, vectors, "fine", 14, sent, vdd)
    props = looptiming.bus_levels(time, vectors, "prop", 7, sent, vdd)
    pbs = looptiming.levels_at(time, wave("pb"), sent, vdd)

    # decisions, taken by the logic on the falling ckr edge after each reference edge
    falling = waveform.crossings(time, wave("ckr"), level, rising=False)
    after = np.searchsorted(falling, reference)
    if np.any(after >= falling.size) or np.any(falling[np.minimum(after, falling.size - 1)] - reference
                                              > REFERENCE_PERIOD):
        raise BenchError("a reference edge has no falling ckr edge within a reference period")
    captures = falling[after]
    decisions = looptiming.levels_at(time, wave("q"), captures, vdd)

    # counter samples against the DCO edges between the ckr edges that take them, over both starts
    ckr_rising = waveform.crossings(time, wave("ckr"), level)
    ckr_rising = ckr_rising[np.searchsorted(ckr_rising, reference)]
    counts = looptiming.bus_levels(time, vectors, "cnt", 6, captures, vdd)
    window = slice(ALIGN_CYCLE, count)
    increments = looptiming.count_increments(counts[window])
    counted = looptiming.dco_edges_between(dco, ckr_rising[window])

    np.savetxt(corner.folder / "cycles.csv",
               np.column_stack([np.arange(count), errors * 1e12, offsets * 1e12, decisions, counts, codes, fines, props,
                                pbs]),
               delimiter=",", header="cycle,timing_error_ps,decision_point_ps,q,cnt,code,fine,prop,pb", comments="",
               fmt=["%d", "%.4f", "%.4f", "%d", "%d", "%d", "%d", "%d", "%d"])

    # both starts: decisions against the decision point, and the correction's sign
    # each start whole, and the ten cycles of it whose change is judged
    starts = {"late": slice(ALIGN_CYCLE, step_at), "early": slice(step_at, count)}
    judged = {"late": slice(ALIGN_CYCLE + LATE_LEAD, step_at), "early": slice(step_at + EARLY_LEAD, count)}
    distance = errors - offsets
    if not (distance[starts["late"]][0] > MARGIN and distance[starts["early"]][0] < -MARGIN):
        raise BenchError(f"the starts are {distance[starts['late']][0] * 1e12:+.2f} and "
                         f"{distance[starts['early']][0] * 1e12:+.2f} ps from the decision point, not on both sides")
    span = looptiming.fraction_period(loop.FCW_CODE)
    changes, predicted = {}, {}
    for name, part in judged.items():
        changes[name] = looptiming.correction_change(errors[part], codes[part], span)
        predicted[name] = looptiming.predicted_change(fines[part], props[part], pbs[part], codes[part], span,
                                                      presets.k_fine, presets.prop_step, target, REFERENCE_PERIOD)
        whole = starts[name]
        print(f"# {name} start {distance[whole][0] * 1e12:+.2f} ps from the decision point, q "
              f"{''.join(map(str, decisions[whole]))}, error moved {changes[name] * 1e12:+.3f} ps over {span} cycles "
              f"from cycle {part.start}")
    correction, drift = looptiming.correction_split(changes["late"], changes["early"])
    hertz = target * loop.REFERENCE_HZ / span
    print(f"# correction {correction * 1e12:+.3f} ps over {span} cycles ({correction * hertz / 1e3:+.1f} kHz), "
          f"common drift {drift * 1e12:+.3f} ps ({-drift * hertz / 1e3:+.1f} kHz of residual DCO frequency)")
    print(f"# late start's change less the early start's {(changes['late'] - changes['early']) * 1e12:+.3f} ps, "
          f"against {(predicted['late'] - predicted['early']) * 1e12:+.3f} ps from the logged codes "
          f"(2 x {span} kicks and the integral)")
    print(f"count_errors = {looptiming.count_errors(increments, counted, loop.FCW)}")
    print(f"lock_offset_ps = {np.mean(offsets[starts['late']]) * 1e12:.3f}")
    print(f"mean_error_ps = {np.mean(errors[starts['late']]) * 1e12:.3f}")

    # loss of reference and the output gate
    period = 1 / waveform.frequency(dco[(dco > PLAN.first_edge) & (dco < reference[-1])])
    flag = looptiming.flag_time(time, wave(loop.LOR_NODE), vdd, sent[-1])
    gate = looptiming.gate_time(time, wave("ckout"), vdd, sent[-1], QUIET_PERIODS * period)
    print(f"lor_cycles = {looptiming.lor_cycles(sent[-1], flag, gate, REFERENCE_PERIOD):.3f}")
    powered = time > loop.SUPPLY_RAMP
    print(f"min_pulse_pct = {looptiming.min_pulse_pct(time[powered], wave('ckout')[powered], vdd, period):.2f}")

    # duty cycle of ckout while both starts run
    try:
        highs, lows = looptiming.high_low_phases(time, wave("ckout"), vdd, reference[0], sent[-1])
    except waveform.EdgeError as failure:
        print(f"# duty_pct not printed, so the duty row fails: {failure}")
    else:
        duties = looptiming.duty_pcts(highs, lows)
        print(f"# ckout duty cycle over {duties.size} periods from the first reference edge to the last: median "
              f"{looptiming.median_duty_pct(highs, lows):.2f}%, {duties.min():.2f} to {duties.max():.2f}%")
        print(f"duty_pct = {looptiming.worst_duty_pct(duties):.2f}")

    # Last: a start that leaves its side of the decision point, or an undecided correction, gives no
    # sign_errors, so the track_sign row fails, while the figures above, which do not depend on it, stand.
    # The correction is judged on the difference of the two starts, which the common drift leaves
    # alone; a start whose own change goes against its decisions is only reported.
    wrong = 0
    asks = {}
    try:
        for name, part in starts.items():
            crossed = looptiming.side_crossings(distance[part], name == "late", MARGIN)
            if crossed.size:
                raise waveform.EdgeError(f"the {name} start left its side of the decision point (within "
                                         f"{MARGIN * 1e12:.0f} ps) at cycle {crossed[0] + part.start}")
            wrong += looptiming.sign_errors(errors[part], decisions[part], offsets[part], MARGIN)
            asks[name] = looptiming.correction_ask(decisions[judged[name]], codes[judged[name]], span)
            if looptiming.against_decisions(changes[name], asks[name]):
                print(f"# the {name} start's own change ({changes[name] * 1e12:+.3f} ps) goes against what its "
                      "decisions asked")
        wrong += looptiming.correction_difference_errors(changes["late"], changes["early"], asks["late"],
                                                         asks["early"], CHANGE_MARGIN)
    except waveform.EdgeError as failure:
        print(f"# sign_errors not printed, so the track_sign row fails: {failure}")
    else:
        print(f"sign_errors = {wrong}")
    print(f"# CPU of the bench {clock.minutes():.1f} minutes")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.EdgeError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
