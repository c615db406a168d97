"""Arithmetic behind the block measurements: band choice, offset search, ISF and phase noise."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19


class MeasureError(ValueError):
    pass


# band choice

def bracket(frequencies, target):
    """The two adjacent measured bands (low, high) whose frequencies enclose target.

    frequencies maps band code to Hz and must rise with the code over the bands given.
    """
    bands = sorted(frequencies)
    if len(bands) < 2:
        raise MeasureError("need two or more measured bands")
    values = [frequencies[b] for b in bands]
    if not all(math.isfinite(v) and v > 0 for v in values):
        raise MeasureError("band frequency is not a positive number")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError("band frequencies do not rise with the band code")
    for low, high in zip(bands, bands[1:]):
        if frequencies[low] <= target <= frequencies[high]:
            return low, high
    return None


def nearer_band(low, f_low, high, f_high, target):
    """The band of the two whose frequency is nearer target; a tie goes to the lower band."""
    if not f_low <= target <= f_high:
        raise MeasureError(f"target {target:.6g} Hz is not between {f_low:.6g} and {f_high:.6g} Hz")
    return low if target - f_low <= f_high - target else high


def period_fit(frequencies):
    """Polynomial (degree up to 2) of the period against the band code; the band capacitors
    add to the ring's load linearly in the code."""
    bands = np.array(sorted(frequencies), float)
    if bands.size < 2:
        raise MeasureError("need two or more bands to predict from")
    periods = 1.0 / np.array([frequencies[int(b)] for b in bands])
    return np.polyfit(bands, periods, min(2, bands.size - 1))


def predict_band(frequencies, target, top):
    """Band code whose frequency should be nearest target, and that band's predicted frequency."""
    fit = period_fit(frequencies)
    periods = np.polyval(fit, np.arange(top + 1))
    band = int(np.argmin(np.abs(periods - 1.0 / target)))
    return band, 1.0 / periods[band]


# bands of the FCW range

def widened_range(low_hz, high_hz, drift_share):
    """The range the fine banks must reach: the output range widened by the drift after lock."""
    if not 0 < low_hz < high_hz:
        raise MeasureError(f"range {low_hz:.6g} to {high_hz:.6g} Hz is not a positive interval")
    if not math.isfinite(drift_share) or not 0 <= drift_share < 0.5:
        raise MeasureError(f"drift share {drift_share!r} is not between 0 and 0.5")
    return low_hz * (1 - drift_share), high_hz * (1 + drift_share)


def band_ends_estimate(centres, low_share, high_share, top):
    """(fmin, fmax) of every band from 0 to top: the centre with the period piecewise linear
    between the measured centres, and the ends as shares of the centre."""
    bands = sorted(centres)
    if len(bands) < 2 or bands[0] > 0 or bands[-1] < top:
        raise MeasureError("centres of band 0, the top band and one more are needed")
    values = np.array([centres[b] for b in bands], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError("band centre is not a positive number")
    if not 0 < low_share < 1 < high_share:
        raise MeasureError(f"fine range shares {low_share!r} and {high_share!r} do not straddle the centre")
    centre = 1.0 / np.interp(np.arange(top + 1), bands, 1.0 / values)
    return {b: (low_share * centre[b], high_share * centre[b]) for b in range(top + 1)}


def reaching_bands(ends, low_hz, high_hz):
    """Bands whose fine range (fmin, fmax) reaches into low_hz to high_hz."""
    return sorted(b for b, (fmin, fmax) in ends.items() if fmax >= low_hz and fmin <= high_hz)


def open_ends(ends, low_hz, high_hz, top):
    """Bands past the measured ones that may still reach into the range: the band below the
    lowest and above the highest, where that band is not already known to be clear of it.
    The frequency rises with the band code, so a measured band clear of the range closes its side."""
    bands = sorted(ends)
    if not bands:
        raise MeasureError("no measured bands")
    for band, (fmin, fmax) in ends.items():
        if not (math.isfinite(fmin) and math.isfinite(fmax) and 0 < fmin < fmax):
            raise MeasureError(f"band {band}: fine range {fmin!r} to {fmax!r} Hz is not a rising pair")
    more = []
    if bands[0] > 0 and ends[bands[0]][1] >= low_hz:
        more.append(bands[0] - 1)
    if bands[-1] < top and ends[bands[-1]][0] <= high_hz:
        more.append(bands[-1] + 1)
    return more


# sampler offset

def decision_bracket(errors, decisions, tolerance=0.0):
    """Interval (lo, hi) of timing error in which the 50/50 point lies, and whether the
    decisions inside it were mixed.

    decisions are 1 (DCO early) or 0 (DCO late) for the timing errors e given; q = 1 for
    e below the offset. Where the latch stalls, decisions a few fs apart can come out either
    way; a 0 below a 1 is then accepted over at most tolerance, and the interval is the span
    of the mixed decisions. A wider overlap means the decisions do not come from one threshold.
    """
    errors = np.asarray(errors, float)
    decisions = np.asarray(decisions)
    if errors.ndim != 1 or errors.shape != decisions.shape or errors.size == 0:
        raise MeasureError("need one decision for each timing error")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("a decision is not 0 or 1")
    early = errors[decisions == 1]
    late = errors[decisions == 0]
    if early.size == 0 or late.size == 0:
        raise MeasureError("the timing errors do not straddle the decision's flip")
    lo, hi = early.max(), late.min()
    if lo < hi:
        return lo, hi, False
    if lo - hi > tolerance:
        raise MeasureError(f"decision 0 at {hi * 1e12:.4f} ps lies below decision 1 at {lo * 1e12:.4f} ps")
    return hi, lo, True


def bisect_offset(decide, lo, hi, tests, resolution, rounds, tolerance=0.0):
    """50/50 point of decide(list of e) -> list of decisions, by rounds of evenly spread tests.

    decide returns (measured e, decision) for each requested e, so that the bracket is taken
    on the measured errors, and each round corrects its requests by the median difference
    between measured and requested e of the round before. The search stops early when the
    decisions come out mixed (see decision_bracket). Returns the midpoint and half-width of
    the final bracket.
    """
    correction = 0.0
    history_e, history_q = [lo, hi], [1, 0]
    for _ in range(rounds):
        if hi - lo <= 2 * resolution:
            break
        requested = np.linspace(lo, hi, tests + 2)[1:-1] - correction
        measured, decisions = decide(list(requested))
        correction = float(np.median(np.asarray(measured) - requested))
        history_e += list(measured)
        history_q += list(decisions)
        lo, hi, mixed = decision_bracket(history_e, history_q, tolerance)
        if mixed:
            break
    else:
        if hi - lo > 2 * resolution:
            raise MeasureError(f"offset bracket {(hi - lo) * 1e12:.4f} ps wide after {rounds} rounds")
    return 0.5 * (lo + hi), 0.5 * (hi - lo)


def slow_span(errors, times, limit):
    """Width of the range of timing errors whose decisions took longer than limit (0 if none)."""
    errors = np.asarray(errors, float)
    times = np.asarray(times, float)
    if errors.shape != times.shape or errors.size == 0 or not np.all(np.isfinite(times)):
        raise MeasureError("need one decision time for each timing error")
    slow = errors[times > limit]
    return float(np.ptp(slow)) if slow.size else 0.0


# ISF

def kick_phase_shifts(edges, kicks, skip=2, drift_terms=2):
    """Time shift that each charge kick leaves on the rising-edge train, and the period.

    edges are the rising edges of one free-running transient and kicks the kick times. A
    least-squares fit takes edge n as t0 + n T (+ a n^2 for drift) plus the sum of the
    shifts of the kicks before it. Edges within skip periods after a kick are left out,
    because the amplitude settles then. A positive shift is a later edge.
    """
    edges = np.asarray(edges, float)
    kicks = np.sort(np.asarray(kicks, float))
    if edges.size < 8 or kicks.size == 0:
        raise MeasureError("need edges around every kick")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times do not increase")
    period = np.median(np.diff(edges))
    if kicks[0] <= edges[1] or kicks[-1] >= edges[-2]:
        raise MeasureError("a kick lies outside the edges")
    index = np.arange(edges.size, dtype=float)
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        keep &= ~((edges > kick) & (edges < kick + skip * period + 0.5 * period))
    columns = [np.ones(edges.size), index]
    if drift_terms > 1:
        columns.append((index / edges.size) ** 2)
    steps = [(edges > kick).astype(float) for kick in kicks]
    for step, kick in zip(steps, kicks):
        after = keep & (step > 0)
        before = keep & (step == 0)
        if after.sum() == 0 or before.sum() == 0:
            raise MeasureError(f"no clean edge on both sides of the kick at {kick:.4e} s")
    matrix = np.column_stack(columns + steps)[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    shifts = solution[len(columns):]
    return shifts, solution[1]


def kick_phases(edges, kicks):
    """Phase of each kick in the cycle (0 to 1), counted from the last rising edge before it."""
    edges = np.asarray(edges, float)
    phases = []
    for kick in kicks:
        previous = np.searchsorted(edges, kick) - 1
        if previous < 0 or previous + 1 >= edges.size:
            raise MeasureError("a kick lies outside the edges")
        phases.append((kick - edges[previous]) / (edges[previous + 1] - edges[previous]))
    return np.array(phases)


def isf_per_charge(shifts, period, charge):
    """Gamma(x)/q_max in rad per coulomb: the phase each kick gave, over its charge.

    A kick that delays the edge retards the phase, so the sign is turned.
    """
    if charge == 0 or period <= 0:
        raise MeasureError("kick charge and period must be non-zero")
    return -2.0 * math.pi * np.asarray(shifts, float) / period / charge


# device noise

def fit_white_flicker(frequencies, psd):
    """White level (A^2/Hz) and flicker coefficient K (A^2, psd = white + K/f), least squares
    on the logarithm, so that every decade counts alike."""
    f = np.asarray(frequencies, float)
    s = np.asarray(psd, float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 4 or np.any(f <= 0) or np.any(s <= 0):
        raise MeasureError("need four or more positive frequencies and densities")
    if not np.all(np.isfinite(s)):
        raise MeasureError("noise density is not finite")
    white = np.median(s[f >= np.percentile(f, 90)])
    flicker = np.median(((s - white) * f)[f <= np.percentile(f, 10)])
    for _ in range(50):
        model = white + flicker / f
        weight = 1.0 / model
        a = np.column_stack([weight, weight / f])
        solution, *_ = np.linalg.lstsq(a, s * weight, rcond=None)
        white, flicker = max(solution[0], 1e-60), max(solution[1], 0.0)
    return white, flicker


def phase_noise_white(isf_q, white_psd, offset_hz, nodes=1):
    """L(offset) in dBc/Hz from white device noise: sum over nodes of
    mean((Gamma/q_max)^2 S_i) / (2 (2 pi offset)^2), where S_i is one-sided in A^2/Hz and
    may vary with the phase of the cycle (one value for each ISF sample)."""
    isf_q = np.asarray(isf_q, float)
    white_psd = np.broadcast_to(np.asarray(white_psd, float), isf_q.shape)
    if offset_hz <= 0:
        raise MeasureError("offset must be positive")
    omega = 2.0 * math.pi * offset_hz
    spectrum = nodes * np.mean(isf_q ** 2 * white_psd) / (2.0 * omega ** 2)
    return 10.0 * math.log10(spectrum)


def flicker_corner(isf_q, white_psd, flicker_k):
    """1/f^3 corner of the phase noise: the offset where the flicker terms equal the white one.

    flicker_k holds one array for each independent flicker source (for example the NMOS and
    the PMOS side of a stage), each over the cycle. A source reaches the close-in phase through
    the mean of Gamma/q_max weighted by its own flicker amplitude, so sources that act in
    opposite halves of the cycle do not cancel.
    """
    isf_q = np.asarray(isf_q, float)
    white_psd = np.broadcast_to(np.asarray(white_psd, float), isf_q.shape)
    white = np.mean(isf_q ** 2 * white_psd)
    if white <= 0:
        raise MeasureError("no white noise reaches the phase")
    flicker = sum(np.mean(isf_q * np.sqrt(np.broadcast_to(np.asarray(k, float), isf_q.shape))) ** 2
                  for k in flicker_k)
    return flicker / white


def resample_cycle(phases, values, grid):
    """Periodic linear interpolation of samples over one cycle (phase 0 to 1)."""
    phases = np.asarray(phases, float) % 1.0
    order = np.argsort(phases)
    x = np.concatenate([phases[order] - 1.0, phases[order], phases[order] + 1.0])
    y = np.tile(np.asarray(values, float)[order], 3)
    return np.interp(np.asarray(grid, float) % 1.0, x, y)


def jitter_from_voltage(noise_rms, slope):
    """Timing noise of an edge: noise voltage over the edge's slope."""
    if slope == 0:
        raise MeasureError("edge slope is zero")
    return abs(noise_rms / slope)
