"""Timing of the closed-loop run: sampler timing error, lock error and settling."""

import numpy as np

import waveform
from waveform import EdgeError


def timing_errors(reference_edges, dco_edges):
    """For each reference edge, the nearest DCO edge minus the reference edge.

    Positive means the DCO edge comes after the reference edge (the DCO is late).
    Reference edges with no DCO edge on both sides are an error, because the nearest
    edge could then be the wrong one.
    """
    reference_edges = np.asarray(reference_edges, float)
    dco_edges = np.asarray(dco_edges, float)
    if reference_edges.size == 0 or dco_edges.size < 2:
        raise EdgeError("no edges to compare")
    after = np.searchsorted(dco_edges, reference_edges)
    if np.any(after == 0) or np.any(after == dco_edges.size):
        raise EdgeError("a reference edge lies outside the DCO edges")
    later = dco_edges[after] - reference_edges
    earlier = dco_edges[after - 1] - reference_edges
    return np.where(np.abs(earlier) < np.abs(later), earlier, later)


def worst_abs(errors, first, last):
    """Largest |error| over cycles first to last - 1."""
    errors = np.asarray(errors, float)
    if not 0 <= first < last <= errors.size:
        raise EdgeError(f"window {first}..{last} outside {errors.size} cycles")
    return float(np.max(np.abs(errors[first:last])))


def settle_cycle(errors, first, last, bound):
    """First cycle from which |error| stays within bound up to last - 1, counted from first.

    Returns None when the error is still outside bound at cycle last - 1.
    """
    errors = np.asarray(errors, float)
    if not 0 <= first < last <= errors.size:
        raise EdgeError(f"window {first}..{last} outside {errors.size} cycles")
    outside = np.nonzero(np.abs(errors[first:last]) > bound)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == last - first - 1:
        return None
    return int(outside[-1] + 1)


def step_settle_cycles(errors, step_at, window, bound):
    """Cycles after a phase step until the error stays within bound of its mean over the window
    cycles before the step, up to the end of the run; None when it is still outside at the end."""
    errors = np.asarray(errors, float)
    if not 0 < window <= step_at < errors.size:
        raise EdgeError(f"step at {step_at} with a {window}-cycle window does not fit {errors.size} cycles")
    if not np.all(np.isfinite(errors)):
        raise EdgeError("timing error is not finite")
    mean = np.mean(errors[step_at - window:step_at])
    return settle_cycle(errors - mean, step_at, errors.size, bound)


def step_error_pct(transistor_errors, model_errors, step_at, window, bound):
    """Model against transistors on a phase step: 100 |n_model - n_transistors| / n_transistors,
    where n is step_settle_cycles of each run (settling within bound of its own lock mean)."""
    transistor = step_settle_cycles(transistor_errors, step_at, window, bound)
    model = step_settle_cycles(model_errors, step_at, window, bound)
    if transistor is None or model is None:
        raise EdgeError("a run had not settled after the step, so the step responses cannot be compared")
    if transistor == 0:
        raise EdgeError("the transistor run never left the bound after the step")
    return 100.0 * abs(model - transistor) / transistor


def read_cycle_errors(text, cycles):
    """Timing errors in seconds from CSV text with a header cycle,timing_error_ps and one row a cycle."""
    rows = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not rows or [name.strip() for name in rows[0].split(",")] != ["cycle", "timing_error_ps"]:
        raise EdgeError("model output has no cycle,timing_error_ps header")
    try:
        table = np.array([[float(field) for field in row.split(",")] for row in rows[1:]])
    except ValueError as error:
        raise EdgeError(f"model output: {error}") from None
    if table.shape != (cycles, 2) or np.any(table[:, 0] != np.arange(cycles)):
        raise EdgeError(f"model output holds {len(rows) - 1} rows where cycles 0 to {cycles - 1} were asked for")
    return table[:, 1] * 1e-12


# output stage and counter timing

def nearest(times, targets):
    """For each target, the time in times nearest to it (times sorted, at least one)."""
    times = np.asarray(times, float)
    targets = np.asarray(targets, float)
    if times.size == 0:
        raise EdgeError("no edges to pair with")
    after = np.clip(np.searchsorted(times, targets), 1, max(times.size - 1, 1))
    before = after - 1
    if times.size == 1:
        return np.full(targets.shape, times[0])
    pick = np.where(np.abs(times[before] - targets) <= np.abs(times[after] - targets), before, after)
    return times[pick]


def output_skew(time, ckv, ckvb, vdd):
    """Mean of ckvb's falling vdd/2 crossing less ckv's rising one, over every ckv rising edge.

    Pairs further apart than a quarter of the ckv period are an error (a missing or swapped output).
    """
    rising = waveform.crossings(time, ckv, vdd / 2)
    falling = waveform.crossings(time, ckvb, vdd / 2, rising=False)
    if rising.size < 3 or falling.size < 2:
        raise EdgeError("too few ckv or ckvb edges for the skew")
    rising = rising[1:-1]
    skew = nearest(falling, rising) - rising
    if np.max(np.abs(skew)) > np.median(np.diff(rising)) / 4:
        raise EdgeError("ckvb does not fall near each rising ckv edge")
    return float(np.mean(skew))


def decision_offsets(time, ckv, ckvb, vdd):
    """For each rising ckv edge, ckv's vdd/2 crossing less the crossing of ckv and ckvb.

    This is the timing error at which a sampler comparing ckv with ckvb decides 50/50.
    """
    rising = waveform.crossings(time, ckv, vdd / 2)
    crossing = waveform.crossings(time, np.asarray(ckv) - np.asarray(ckvb), 0.0)
    if rising.size < 3 or crossing.size < 2:
        raise EdgeError("too few ckv edges or ckv and ckvb crossings")
    rising = rising[1:-1]
    offsets = rising - nearest(crossing, rising)
    if np.max(np.abs(offsets)) > np.median(np.diff(rising)) / 4:
        raise EdgeError("ckv and ckvb do not cross near each rising ckv edge")
    return offsets


def rise_time(time, value, vdd, low=0.2, high=0.8):
    """Median time from low to high (shares of vdd) over the rising edges."""
    starts = waveform.crossings(time, value, low * vdd, hysteresis=0.05 * vdd)
    ends = waveform.crossings(time, value, high * vdd, hysteresis=0.05 * vdd)
    if starts.size < 2 or ends.size < 2:
        raise EdgeError("too few rising edges for the edge time")
    ends = ends[ends > starts[0]]
    before = starts[np.searchsorted(starts, ends) - 1]
    return float(np.median(ends - before))


def edge_delay(causes, effects):
    """Median delay from each effect's latest earlier cause."""
    causes = np.asarray(causes, float)
    effects = np.asarray(effects, float)
    effects = effects[effects > causes[0]] if causes.size else effects[:0]
    if effects.size == 0:
        raise EdgeError("no effect follows a cause")
    return float(np.median(effects - causes[np.searchsorted(causes, effects) - 1]))


def latest_change(triggers, changes, window):
    """Latest change within window after any trigger, measured from that trigger."""
    triggers = np.asarray(triggers, float)
    changes = np.asarray(changes, float)
    delays = [changes[(changes > start) & (changes <= start + window)] - start for start in triggers]
    delays = [delay for delay in delays if delay.size]
    if not delays:
        raise EdgeError("nothing changed after any trigger")
    return float(max(delay.max() for delay in delays))


# ten cycles on transistors

def levels_at(time, value, instants, vdd):
    """Logic level (1 above vdd/2) of a waveform at each instant, from linear interpolation."""
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise EdgeError("an instant lies outside the waveform")
    return (np.interp(instants, time, value) > vdd / 2).astype(int)


def bus_levels(time, vectors, name, width, instants, vdd):
    """Value of the bus name0 .. name{width-1}, bit 0 first, at each instant, from wrdata
    vectors keyed v(node)."""
    return sum(levels_at(time, vectors[f"v({name}{bit})"], instants, vdd) << bit for bit in range(width))


def count_increments(counts, width=6):
    """Increment of the counter between consecutive samples, modulo 2^width."""
    counts = np.asarray(counts, int)
    if counts.size < 2:
        raise EdgeError("need two or more counter samples")
    return np.mod(np.diff(counts), 2 ** width)


def dco_edges_between(dco_edges, samples):
    """Rising DCO edges in each interval (samples[k-1], samples[k]]."""
    samples = np.asarray(samples, float)
    positions = np.searchsorted(np.asarray(dco_edges, float), samples, side="right")
    return np.diff(positions)


def count_errors(increments, edges, fcw):
    """Cycles whose counter increment differs from the DCO edges counted in that cycle.

    In lock every cycle holds floor(fcw) or floor(fcw) + 1 edges, the integer part the FCW
    predicts for the running fraction, and they add up to fcw a cycle within one edge. A run
    that breaks this is not in lock, and its counts cannot be judged.
    """
    increments = np.asarray(increments, int)
    edges = np.asarray(edges, int)
    if increments.shape != edges.shape or increments.size == 0:
        raise EdgeError("need one counter increment for each counted cycle")
    whole = int(np.floor(fcw))
    if np.any((edges < whole) | (edges > whole + 1)) or abs(edges.sum() - fcw * edges.size) > 1:
        raise EdgeError(f"DCO edges a cycle {edges.tolist()} do not follow FCW {fcw}: the loop is not in lock")
    return int(np.sum(increments != edges))


def sign_errors(errors, decisions, offsets, margin):
    """Decisions whose sign disagrees with the timing error against the sampler's decision point.

    q = 1 (DCO early) is right when e < offset. A cycle within margin of the decision point
    is ambiguous and an error, because the run was meant to start clear of it.
    """
    errors = np.asarray(errors, float)
    decisions = np.asarray(decisions)
    offsets = np.broadcast_to(np.asarray(offsets, float), errors.shape)
    if errors.size == 0 or decisions.shape != errors.shape:
        raise EdgeError("need one decision for each timing error")
    if not np.all(np.isin(decisions, (0, 1))):
        raise EdgeError("a decision is not 0 or 1")
    distance = errors - offsets
    if np.any(np.abs(distance) < margin):
        raise EdgeError(f"a cycle came within {margin * 1e12:.1f} ps of the decision point, so its sign is ambiguous")
    return int(np.sum(decisions != (distance < 0)))


def fraction_period(fcw_code, fraction_bits=10):
    """Reference cycles after which the FCW's fraction, and so the DTC code, repeats."""
    if fcw_code <= 0 or fraction_bits < 0:
        raise EdgeError(f"FCW code {fcw_code} with {fraction_bits} fraction bits is not a frequency control word")
    whole = 1 << fraction_bits
    return int(whole // np.gcd(int(fcw_code) % whole, whole))


def same_code_pairs(codes, span):
    """First cycles k of the pairs (k, k + span) that hold the same DTC code."""
    try:
        codes = np.asarray(codes, float)
    except (TypeError, ValueError):
        raise EdgeError("a DTC code is not a number") from None
    if codes.ndim != 1 or not 0 < span < codes.size:
        raise EdgeError(f"a span of {span} cycles does not fit {codes.size} cycles")
    if not np.all(np.isfinite(codes)) or not np.all((codes >= 0) & (codes <= 511) & (codes == np.round(codes))):
        raise EdgeError("a DTC code is not a whole number from 0 to 511")
    same = np.nonzero(codes[span:] == codes[:-span])[0]
    if same.size == 0:
        raise EdgeError(f"no two cycles {span} apart hold the same DTC code")
    return same


def correction_change(errors, codes, span):
    """Mean change of timing error over span cycles, from every pair of cycles span apart
    that holds the same DTC code.

    Both ends of a pair see the DTC at one code, so its INL and gain error drop out, and the
    change is what the DCO's frequency made of the phase over the span.
    """
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or np.shape(codes) != errors.shape or not np.all(np.isfinite(errors)):
        raise EdgeError("need one finite timing error and one DTC code for each cycle")
    same = same_code_pairs(codes, span)
    return float(np.mean(errors[same + span] - errors[same]))


def correction_ask(decisions, codes, span):
    """Net sign the decisions ask of the pairs' changes: q = 0 (DCO late) asks for a falling
    error and q = 1 for a rising one, and each pair (k, k + span) is acted on by the decisions
    of cycles k to k + span - 1. Positive asks for a rise, negative for a fall, 0 for nothing."""
    decisions = np.asarray(decisions)
    if decisions.shape != np.shape(codes):
        raise EdgeError("need one decision for each cycle")
    if not np.all(np.isin(decisions, (0, 1))):
        raise EdgeError("a decision is not 0 or 1")
    signs = 2 * decisions.astype(int) - 1
    return int(sum(np.sum(signs[first:first + span]) for first in same_code_pairs(codes, span)))


def against_decisions(change, ask):
    """Whether one start's change went against what its decisions asked (correction_ask).

    A residual frequency error of the DCO moves the change too, so this reports on one start
    alone and judges nothing, which correction_difference_errors does.
    """
    if not np.isfinite(change):
        raise EdgeError("the change must be finite")
    return ask != 0 and (change > 0) != (ask > 0)


def correction_difference_errors(late_change, early_change, late_ask, early_ask, margin):
    """1 when the late start's change less the early start's has the wrong sign, else 0.

    The late start's decisions must ask for a fall and the early start's for a rise, and the
    loop's correction then makes the difference negative. A residual frequency error moves
    both starts alike and drops out of the difference, however large it is. A difference
    within margin of zero is undecided, which is an error.
    """
    if not (np.isfinite(late_change) and np.isfinite(early_change)):
        raise EdgeError("the changes of both starts must be finite")
    if not (late_ask < 0 < early_ask):
        raise EdgeError(f"the late start's decisions ask {late_ask:+d} and the early start's {early_ask:+d}, "
                        "not a fall and a rise")
    difference = late_change - early_change
    if abs(difference) < margin:
        raise EdgeError(f"the late start's change less the early start's is {difference * 1e12:+.3f} ps, within "
                        f"{margin * 1e12:.2f} ps of none, so the sign of the correction is undecided")
    return int(difference > 0)


def correction_split(late_change, early_change):
    """Correction and common drift from the changes of a late and an early start.

    A right correction makes the late start's error fall and the early start's rise by the same
    amount, while a residual frequency error moves both the same way, so half the difference is
    the correction (positive when its sign is right) and half the sum the drift.
    """
    if not (np.isfinite(late_change) and np.isfinite(early_change)):
        raise EdgeError("the changes of both starts must be finite")
    return (early_change - late_change) / 2, (early_change + late_change) / 2


def side_crossings(distance, late, margin):
    """Cycles of one start that are not at least margin on its own side of the decision point
    (late: distance above margin, early: below -margin)."""
    distance = np.asarray(distance, float)
    if distance.ndim != 1 or distance.size == 0 or not np.all(np.isfinite(distance)):
        raise EdgeError("need a finite distance from the decision point for each cycle")
    wrong = distance <= margin if late else distance >= -margin
    return np.nonzero(wrong)[0]


def dco_offsets(fines, props, pbs, k_fine, prop_step):
    """DCO frequency of each cycle's codes, against fine code 0 with pb low: K_fine a fine code
    and, while pb is high, the pb swing of each prop unit."""
    fines, props, pbs = (np.asarray(values, float) for values in (fines, props, pbs))
    if not (fines.shape == props.shape == pbs.shape) or fines.ndim != 1:
        raise EdgeError("need one fine code, prop code and pb for each cycle")
    if not np.all(np.isin(pbs, (0, 1))):
        raise EdgeError("a pb level is not 0 or 1")
    if not (k_fine > 0 and prop_step > 0):
        raise EdgeError("K_fine and the pb swing must be positive")
    return k_fine * fines + prop_step * props * pbs


def predicted_change(fines, props, pbs, codes, span, k_fine, prop_step, frequency, period):
    """Change of timing error over span cycles that the logged codes predict, from the same
    pairs as correction_change, less the change at fine code 0 with pb low.

    The codes are read at each reference edge and change once a cycle, about half-way between
    edges, so a cycle runs at the mean of the codes read at its two ends. A DCO faster by df
    makes the error fall by df period / frequency a cycle.
    """
    offsets = dco_offsets(fines, props, pbs, k_fine, prop_step)
    if not (frequency > 0 and period > 0):
        raise EdgeError("the DCO frequency and the reference period must be positive")
    per_cycle = -(offsets[:-1] + offsets[1:]) / 2 * period / frequency
    same = same_code_pairs(codes, span)
    return float(np.mean([np.sum(per_cycle[first:first + span]) for first in same]))


def held_frequency(sent, dco_edges, fines, props, pbs, k_fine, prop_step, least=2):
    """DCO frequency at fine code 0 with pb low, from the longest run of reference cycles over
    which the codes read at every reference edge stayed the same.

    Returns that frequency, the first and last edge of the run and its codes. A run shorter
    than least cycles is an error, because a window under a few nanoseconds carries the
    simulator's grid scatter.
    """
    sent = np.asarray(sent, float)
    if sent.ndim != 1 or any(np.shape(values) != sent.shape for values in (fines, props, pbs)):
        raise EdgeError("need the codes at each reference edge")
    codes = np.column_stack([np.asarray(values) for values in (fines, props, pbs)])
    best, start = (0, 0), 0
    for index in range(1, sent.size + 1):
        if index == sent.size or np.any(codes[index] != codes[start]):
            if index - 1 - start > best[1] - best[0]:
                best = (start, index - 1)
            start = index
    first, last = best
    if last - first < least:
        raise EdgeError(f"the codes held for {last - first} reference cycles at most, {least} needed")
    dco_edges = np.asarray(dco_edges, float)
    frequency = waveform.frequency(dco_edges[(dco_edges > sent[first]) & (dco_edges < sent[last])])
    fine, prop, pb = codes[first]
    offset = dco_offsets([fine], [prop], [pb], k_fine, prop_step)[0]
    return frequency - offset, first, last, (int(fine), int(prop), int(pb))


def transitions(time, value, level):
    """Every crossing of level in either direction, by linear interpolation, in time order."""
    time = np.asarray(time, float)
    value = np.asarray(value, float) - level
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise EdgeError("need equal-length finite time and value arrays")
    above = value >= 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def min_pulse_pct(time, value, vdd, period):
    """Shortest time between consecutive vdd/2 crossings, high or low, as a share of period.

    No hysteresis: a runt that crosses vdd/2 counts as a pulse, since the next stage may take it.
    """
    if not period > 0:
        raise EdgeError("the DCO period must be positive")
    edges = transitions(time, value, vdd / 2)
    if edges.size < 2:
        raise EdgeError("the output has fewer than two edges")
    return 100.0 * float(np.min(np.diff(edges))) / period


def high_low_phases(time, value, vdd, start, stop, least=3):
    """High and low time of every whole period (rising vdd/2 crossing to the next) inside start to
    stop, from the same crossings as min_pulse_pct.

    A gap in the clock (gated, stopped or a missing edge) inside the window, or fewer than least
    whole periods, raises EdgeError, so a stopped output never reads as a duty cycle.
    """
    edges = transitions(time, value, vdd / 2)
    if edges.size < 3:
        raise EdgeError("the output has fewer than three edges")
    after = np.interp(edges + 1e-15, np.asarray(time, float), np.asarray(value, float))
    rising = after > vdd / 2
    inside = (edges >= start) & (edges <= stop)
    edges, rising = edges[inside], rising[inside]
    first = np.argmax(rising) if rising.any() else edges.size
    edges, rising = edges[first:], rising[first:]
    whole = (edges.size - 1) // 2
    if whole < least:
        raise EdgeError(f"{whole} whole periods of the output between {start * 1e9:.3f} and {stop * 1e9:.3f} ns, "
                        f"at least {least} needed")
    edges, rising = edges[:2 * whole + 1], rising[:2 * whole + 1]
    if not (np.all(rising[0::2]) and not np.any(rising[1::2])):
        raise EdgeError("the output's crossings do not alternate")
    highs = edges[1::2] - edges[0:-1:2]
    lows = edges[2::2] - edges[1::2]
    periods = highs + lows
    if periods.max() > 1.5 * periods.min():
        raise EdgeError("the output's period varies by more than half inside the window (a gap or a missed edge)")
    return highs, lows


def duty_pcts(highs, lows):
    """High time as a share of each period, in percent."""
    highs, lows = np.asarray(highs, float), np.asarray(lows, float)
    if highs.ndim != 1 or highs.shape != lows.shape or highs.size == 0:
        raise EdgeError("need equal lists of high and low times")
    if np.any(highs <= 0) or np.any(lows <= 0):
        raise EdgeError("a high or low time is not positive")
    return 100.0 * highs / (highs + lows)


def median_duty_pct(highs, lows):
    """Duty cycle from the median high and the median low time, in percent."""
    duty_pcts(highs, lows)
    high, low = float(np.median(highs)), float(np.median(lows))
    return 100.0 * high / (high + low)


def worst_duty_pct(duties):
    """The duty cycle farthest from 50%, kept as a duty cycle so that a row with a min and a max judges it."""
    duties = np.asarray(duties, float)
    if duties.ndim != 1 or duties.size == 0 or not np.all(np.isfinite(duties)):
        raise EdgeError("no duty cycles")
    return float(duties[np.argmax(np.abs(duties - 50.0))])


def lor_cycles(last_reference, flag_time, gate_time, period):
    """Reference cycles from the last reference edge to the later of the flag and the gate."""
    if flag_time is None or gate_time is None:
        raise EdgeError("the output was never flagged or never gated after the reference stopped")
    if flag_time < last_reference or gate_time < last_reference:
        raise EdgeError("flag or gate came before the last reference edge")
    return (max(flag_time, gate_time) - last_reference) / period


def gate_time(time, value, vdd, last_reference, quiet):
    """Last output crossing after last_reference, when the output then stays still for quiet
    seconds to the end of the record; None while it still toggles."""
    edges = transitions(time, value, vdd / 2)
    edges = edges[edges > last_reference]
    if edges.size == 0 or time[-1] - edges[-1] < quiet:
        return None
    return float(edges[-1])


def flag_time(time, value, vdd, after):
    """First rising vdd/2 crossing of a flag after a time, None when it never rises."""
    edges = transitions(time, value, vdd / 2)
    time = np.asarray(time, float)
    rising = [edge for edge in edges if edge > after and np.interp(edge + 1e-15, time, value) > vdd / 2]
    return float(rising[0]) if rising else None
