"""DCO characterisation: frequency, supply current and output skew at given codes, with the DCO's real loads."""

import os
from collections import namedtuple

import numpy as np

import ngrun
from waveform import EdgeError, crossings, frequency  # noqa: F401

BAND_BITS = 7
FINE_BITS = 14
PROP_BITS = 7
BANDS = 2 ** BAND_BITS
FINE_TOP = 2 ** FINE_BITS - 1
PROP_TOP = 2 ** PROP_BITS - 1
FINE_CENTRE = 2 ** (FINE_BITS - 1)

# the one largest time step of every deck
MAX_STEP = 3.6e-12

INPUT_RESISTANCE = 200.0
EDGE = 20e-12
LOAD_RAMP = 200e-12
REFERENCE_PERIOD = 4e-9
REFERENCE_EDGE = 30e-12
OUTPUT_LOAD = 30e-15
LOGIC_LOAD = 1e-15

Point = namedtuple("Point", "band fine prop pb")
Result = namedtuple("Result", "frequency current cycles skew")


class Timing(namedtuple("Timing", "settle window hold fine_hold", defaults=(None,))):
    """Start-up before the first window, window length, settling after a code change, and
    after a change of the fine code alone when that is shorter (s)."""


class Setting(namedtuple("Setting", "dvdd temp")):
    """Offset of the DCO supply from the corner's vdd (V), one for the run or one for each point,
    and a temperature (C) or None for the corner's."""


NOMINAL = Setting(0.0, None)

# The ring settles to 1e-5 within 2 ns of the start and within two cycles of a band or
# fine change. COARSE resolves about 1e-5 of f. PRECISE resolves a few hundredths of a
# fine LSB in the step B - (A1 + A2)/2 of a run A, B, A.
COARSE = Timing(settle=2e-9, window=0.6e-9, hold=0.3e-9)
PRECISE = Timing(settle=2.5e-9, window=0.8e-9, hold=0.3e-9, fine_hold=0.15e-9)

# Frequencies come from the ring nodes, not from ckv: the counter's first stage loads ckv
# differently on alternate cycles, which moves ckv's edges by about 1e-4 of a period in turn.
RING_NODES = ("xdco.r1", "xdco.r2", "xdco.r3")
RING_LEVEL = 0.43

FINISHED = ngrun.FINISHED


class DcoCharError(EdgeError):
    pass


# measurement

def overlap_pct(fmin, fmax):
    """Smallest overlap of adjacent bands, sorted by frequency, as a share of the lower band's span."""
    fmin = np.asarray(fmin, float)
    fmax = np.asarray(fmax, float)
    if fmin.ndim != 1 or fmin.shape != fmax.shape or fmin.size < 2:
        raise DcoCharError("need matching fmin and fmax for two or more bands")
    if not np.all(np.isfinite(fmin)) or not np.all(np.isfinite(fmax)):
        raise DcoCharError("band frequency is not finite")
    if np.any(fmax <= fmin):
        raise DcoCharError("a band's top frequency is not above its bottom one")
    order = np.argsort(fmin, kind="stable")
    low, high = fmin[order], fmax[order]
    overlaps = (high[:-1] - low[1:]) / (high[:-1] - low[:-1])
    return 100.0 * overlaps.min()


def band_step_pct(frequencies):
    """Largest step between adjacent band codes, as a share of the lower code's frequency."""
    f = np.asarray(frequencies, float)
    if f.ndim != 1 or f.size < 2 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise DcoCharError("need two or more positive band frequencies")
    return 100.0 * np.max(np.abs(np.diff(f)) / f[:-1])


def dnl_lsb(f_code, f_below, lsb):
    """DNL of one code: its step from the code below, in mean LSBs, less one."""
    if not lsb or not np.isfinite(lsb) or not np.isfinite(f_code) or not np.isfinite(f_below):
        raise DcoCharError("DNL needs finite frequencies and a non-zero LSB")
    return (f_code - f_below) / lsb - 1.0


def pooled_frequency(groups):
    """Frequency from several lists of edges of one period, each list with its own offset.

    Rising and falling crossings of the three ring nodes give six lists, so a window of a
    period and a half holds about three periods in all, where the rising edges of one
    node would need a window of three periods.
    """
    numerator = denominator = 0.0
    for g in checked_groups(groups):
        index = np.arange(g.size) - (g.size - 1) / 2
        numerator += np.dot(index, g - g.mean())
        denominator += np.dot(index, index)
    period = numerator / denominator
    return 1.0 / period


GridFit = namedtuple("GridFit", "frequency harmonics residual")

# The grid-phase terms are dropped, highest first, where they would widen the period's
# confidence by more than GRID_INFLATION or leave fewer than GRID_SPARE edges a term.
GRID_HARMONICS = 2
GRID_INFLATION = 3.0
GRID_SPARE = 2


def grid_phase(edges, step=None, time=None):
    """Where each edge falls between two time points (0 to 1), from the run's own time axis,
    or from a rigid grid of the given step whose origin need not be known."""
    edges = np.asarray(edges, float)
    if time is not None:
        time = np.asarray(time, float)
        if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
            raise DcoCharError("the time axis must increase")
        after = np.searchsorted(time, edges, side="right")
        if np.any(after < 1) or np.any(after >= time.size):
            raise DcoCharError("an edge lies outside the time axis")
        return (edges - time[after - 1]) / (time[after] - time[after - 1])
    if step is None or not np.isfinite(step) or step <= 0:
        raise DcoCharError("grid phase needs a positive step or the time axis")
    return np.mod(edges / step, 1.0)


def checked_groups(groups):
    groups = [np.asarray(edges, float) for edges in groups]
    if any(g.ndim != 1 for g in groups) or any(not np.all(np.isfinite(g)) for g in groups):
        raise DcoCharError("edges must be finite 1-D lists")
    used = [g for g in groups if g.size >= 2]
    if sum(g.size - 1 for g in used) < 2:
        raise DcoCharError("frequency needs two periods in all")
    if any(np.any(np.diff(g) <= 0) for g in used):
        raise DcoCharError("edge times do not increase")
    periods = np.concatenate([np.diff(g) for g in used])
    if periods.max() > 1.5 * periods.min():
        raise DcoCharError("edge spacing varies by more than half a period (missed edge or no steady oscillation)")
    return used


def grid_fit(groups, step=None, time=None, harmonics=GRID_HARMONICS, alternating=False):
    """Frequency from lists of edges of one period, each list with its own offset and its own
    error as a Fourier series in the edges' grid phase.

    With no truncation error ngspice steps on a rigid grid, and a crossing read from it is off
    by a few fs that depend on where it falls between two points. The ring's period slides
    against the grid, so that error beats with it and moves a plain fit over a short window.
    A list whose phases do not spread (a beat longer than the window) cannot separate the
    terms from the period, and they are dropped, so that its beat error stays in. With
    alternating, each list also takes a term that changes sign every edge, for ckv, whose
    edges the counter's first stage moves one way and then the other on alternate cycles.
    """
    used = checked_groups(groups)
    phases = [grid_phase(g, step, time) for g in used]
    rows = sum(g.size for g in used)
    origin = used[0][0]
    values = np.concatenate([g - origin for g in used])
    index = np.concatenate([np.arange(g.size) - (g.size - 1) / 2 for g in used])
    offsets = np.zeros((rows, len(used)))
    start = 0
    for column, g in enumerate(used):
        offsets[start:start + g.size, column] = 1.0
        start += g.size
    if alternating:
        signs = np.concatenate([(-1.0) ** np.arange(g.size) for g in used])
        offsets = np.hstack([offsets, offsets * signs[:, None]])

    for order in range(harmonics, -1, -1):
        terms = [offsets]
        lists = offsets[:, :len(used)]
        for m in range(1, order + 1):
            for wave in (np.cos, np.sin):
                terms.append(lists * wave(2 * np.pi * m * np.concatenate(phases))[:, None])
        others = np.hstack(terms)
        if order and rows < GRID_SPARE * (others.shape[1] + 1):
            continue
        scale = np.linalg.norm(others, axis=0)
        scale[scale == 0] = 1.0
        fitted, *_ = np.linalg.lstsq(others / scale, index, rcond=1e-9)
        left = index - (others / scale) @ fitted
        if order and np.dot(left, left) * GRID_INFLATION ** 2 < np.dot(index, index):
            continue
        design = np.column_stack([index, others / scale])
        solution, *_ = np.linalg.lstsq(design, values, rcond=1e-9)
        period = solution[0]
        residual = values - design @ solution
        return GridFit(1.0 / period, order, float(np.sqrt(np.mean(residual ** 2))))
    raise DcoCharError("no fit of the period")


def free_run_frequency(ckv_rising, step=MAX_STEP, time=None):
    """Frequency from one list of ckv's rising edges, with the grid-phase terms and the
    alternate-cycle term fitted. Give the run's time axis where breakpoints (source edges)
    fall inside the window, because each one moves the grid's origin."""
    return grid_fit([ckv_rising], step=None if time is not None else step, time=time, alternating=True).frequency


def skew(ckv_rising, ckvb_falling, period):
    """Mean over ckv's rising crossings of the nearest falling crossing of ckvb less that edge."""
    rising = np.asarray(ckv_rising, float)
    falling = np.asarray(ckvb_falling, float)
    if rising.ndim != 1 or falling.ndim != 1 or rising.size < 1 or falling.size < 1:
        raise DcoCharError("skew needs an edge on each output")
    if not period > 0 or not np.all(np.isfinite(rising)) or not np.all(np.isfinite(falling)):
        raise DcoCharError("skew needs finite edges and a positive period")
    nearest = np.searchsorted(falling, rising)
    lower = np.clip(nearest - 1, 0, falling.size - 1)
    upper = np.clip(nearest, 0, falling.size - 1)
    pick = np.where(np.abs(falling[lower] - rising) <= np.abs(falling[upper] - rising), lower, upper)
    differences = falling[pick] - rising
    if np.any(np.abs(differences) > period / 4):
        raise DcoCharError("ckv and ckvb are not complementary (an edge has no partner within a quarter period)")
    return float(np.mean(differences))


# decks

def supply_from_header(header):
    return ngrun.supply_from_header(header, DcoCharError)


def check_point(point):
    try:
        band, fine, prop, pb = point
    except (TypeError, ValueError):
        raise DcoCharError(f"operating point {point!r} is not (band, fine, prop, pb)") from None
    if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP and 0 <= prop <= PROP_TOP and pb in (0, 1)):
        raise DcoCharError(f"operating point {tuple(point)} outside the DCO's codes")
    return Point(int(band), int(fine), int(prop), int(pb))


def ports():
    return ([f"band{b}" for b in range(BAND_BITS)] + [f"fine{b}" for b in range(FINE_BITS)]
            + [f"prop{b}" for b in range(PROP_BITS)] + ["pb"])


def dco_nodes():
    """The nodes the deck wires to the DCO instance xdco, in its port order."""
    return ["vdd", "0", "en", "vbp"] + ports() + ["ckv", "ckvb"]


def input_levels(point, vdd):
    levels = {}
    for bit in range(BAND_BITS):
        levels[f"band{bit}"] = vdd * ((point.band >> bit) & 1)
    for bit in range(FINE_BITS):
        levels[f"fine{bit}"] = vdd * ((point.fine >> bit) & 1)
    for bit in range(PROP_BITS):
        levels[f"prop{bit}"] = vdd * ((point.prop >> bit) & 1)
    levels["pb"] = vdd * point.pb
    return levels


def holds(run, timing):
    """Settling before each point's window: the short fine_hold where only the fine code changed."""
    quick = timing.hold if timing.fine_hold is None else timing.fine_hold
    result = []
    for k in range(1, len(run)):
        before, after = run[k - 1], run[k]
        only_fine = before._replace(fine=after.fine) == after
        result.append(quick if only_fine else timing.hold)
    return result


def window_lengths(run, timing):
    """Each point's window: timing.window is one length for every point or a list, one a point."""
    if np.ndim(timing.window) == 0:
        return [float(timing.window)] * len(run)
    lengths = [float(length) for length in timing.window]
    if len(lengths) != len(run):
        raise DcoCharError(f"{len(lengths)} window lengths for {len(run)} points")
    if not all(np.isfinite(length) and length > 0 for length in lengths):
        raise DcoCharError("every window length must be positive")
    return lengths


def windows(run, timing):
    """Start of each point's measurement window; the codes change a hold time before it."""
    lengths = window_lengths(run, timing)
    starts = [timing.settle]
    for length, hold in zip(lengths, holds(run, timing)):
        starts.append(starts[-1] + length + hold)
    return starts


def source(levels, changes):
    if all(level == levels[0] for level in levels):
        return f"{levels[0]:.4f}"
    points = [f"0 {levels[0]:.4f}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points.append(f"{changes[k]:.6e} {levels[k - 1]:.4f}")
            points.append(f"{changes[k] + EDGE:.6e} {levels[k]:.4f}")
    return "pwl(" + " ".join(points) + ")"


def reference_edges(run_starts, timing, stop):
    """Times of the fref_d source edges, rising first.

    A run of points with holds has one rising edge in its settling time, so the sampler
    decides once and then holds every window in the same state. Its input load differs by
    about 13 ppm of f between fref_d high and low, and windows that alternated between the
    two moved a step B - (A1 + A2)/2 by about 60 kHz. A single window (no hold) has edges
    every half reference period from the middle of the settling time on.
    """
    if timing.hold > 0:
        return [timing.settle / 2]
    return list(np.arange(timing.settle / 2, stop, REFERENCE_PERIOD / 2))


def reference_source(edges, vdd):
    points = ["0 0"]
    level = 0.0
    for moment in edges:
        points.append(f"{moment - REFERENCE_EDGE / 2:.6e} {level * vdd:.4f}")
        level = 1.0 - level
        points.append(f"{moment + REFERENCE_EDGE / 2:.6e} {level * vdd:.4f}")
    return "pwl(" + " ".join(points) + ")"


LOADS = """\
* next blocks on their own supply, ramped from zero because the counter and sampler
* have dynamic nodes with no operating point
Vload vload 0 pwl(0 0 {ramp:.4e} {{vdd}})
V_ref s_ref 0 {reference}
Xref_a s_ref ref_a vload 0 dco_inv wn=2 wp=2
Xref_b ref_a fref_d vload 0 dco_inv wn=2 wp=2
Xsampler vload 0 ckv ckvb fref_d q ckr sampler
Xcounter vload 0 ckv ckr vload cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckv8 counter
Xoutbuf vload 0 ckv vload ckout outbuf
Cckout ckout 0 {output:g}
Cq q 0 {{{logic:g}+wire_cap}}
Cckr ckr 0 {{{logic:g}+wire_cap}}
Cckv8 ckv8 0 {{{logic:g}+wire_cap}}
{counts}
Cw_ckv ckv 0 {{wire_cap}}
Cw_ckvb ckvb 0 {{wire_cap}}
Cw_fref_d fref_d 0 {{wire_cap}}
Cw_ref_a ref_a 0 {{wire_cap}}
Cw_ckout ckout 0 {{wire_cap}}
"""


def deck_text(header, netlist, run, timing, vdd, data_name, enable=None, setting=NOMINAL, vectors=None):
    if vectors is None:
        vectors = ["v(ckv)", "v(ckvb)", "i(vdd)"] + [f"v({node})" for node in RING_NODES]
    names = ports()
    lengths = window_lengths(run, timing)
    starts = windows(run, timing)
    changes = [starts[0] - timing.hold] + [start - hold for start, hold in zip(starts[1:], holds(run, timing))]
    stop = starts[-1] + lengths[-1]
    levels = [input_levels(point, vdd) for point in run]
    offsets = list(setting.dvdd) if isinstance(setting.dvdd, (tuple, list)) else [setting.dvdd] * len(run)
    if len(offsets) != len(run):
        raise DcoCharError("one supply offset is needed for each point")
    title = ", ".join(f"({p.band} {p.fine} {p.prop} {p.pb})" for p in run[:4]) + (" ..." if len(run) > 4 else "")
    lines = [
        f"* dco points (band fine prop pb): {title}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        "* The loads' supply starts at zero, which leaves their nodes with no DC path, and the",
        "* operating point then fails at ff. A 1 GOhm shunt on every node gives them one and moves",
        "* nothing within a few ns.",
        ".options method=trap rshunt=1e9",
    ]
    if setting.temp is not None:
        lines.append(f".temp {setting.temp:g}")
    lines += [
        "",
        "* supply, enable and codes, each code through a source resistance",
        f"Vdd vdd 0 {source([vdd + offset for offset in offsets], changes)}",
        "V_bias_en bias_en 0 {vdd}",
        "V_en s_en 0 " + ("{vdd}" if enable is None else
                          "pwl(" + " ".join(f"{t:.4e} {level * vdd:.4f}" for t, level in enable) + ")"),
        f"R_en s_en en {INPUT_RESISTANCE:g}",
    ]
    for name in names:
        lines.append(f"V_{name} s_{name} 0 {source([l[name] for l in levels], changes)}")
        lines.append(f"R_{name} s_{name} {name} {INPUT_RESISTANCE:g}")
    counts = "\n".join(f"Ccnt{b} cnt{b} 0 {{{LOGIC_LOAD:g}+wire_cap}}" for b in range(6))
    lines += [
        "",
        "* bias and DCO",
        "Xbias vdd 0 bias_en vbp vbn cgm_bias",
        "Nvbn_load bias_en vbn 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7",
        "Xdco " + " ".join(dco_nodes()) + " dco",
        "",
        LOADS.format(ramp=LOAD_RAMP, reference=reference_source(reference_edges(starts, timing, stop), vdd), output=OUTPUT_LOAD,
                     logic=LOGIC_LOAD, counts=counts),
    ]
    if enable is None:
        lines += [
            "* The ring starts from a held node rather than from en, so the bias and the",
            "* sub-nodes start near their running levels and the first window needs less settling.",
            ".ic v(xdco.r3)=0 v(xdco.r1)={0.45*vdd}",
            "",
        ]
    lines += [
        ".save " + " ".join(vectors),
        f".tran {MAX_STEP:.4e} {stop:.6e} {timing.settle * 0.9:.6e} {MAX_STEP:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata {data_name} " + " ".join(vectors),
        f"echo {FINISHED}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_vectors(path, vectors):
    """Time and one column for each of vectors from a wrdata table."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise DcoCharError(f"{path}: {error}") from None
    expected = ["time"] + list(vectors)
    if [name.lower() for name in header] != expected or rows.shape[1] != len(expected):
        raise DcoCharError(f"{path}: unexpected columns {header}")
    if rows.shape[0] < 100:
        raise DcoCharError(f"{path}: only {rows.shape[0]} rows")
    # ngspice repeats the last point when the stop time falls on the time grid
    repeated = np.diff(rows[:, 0]) == 0
    rows = rows[np.concatenate([~repeated, [True]])]
    return rows[:, 0], rows[:, 1:].T


def read_data(path):
    time, columns = read_vectors(path, ["v(ckv)", "v(ckvb)", "i(vdd)"] + [f"v({node})" for node in RING_NODES])
    return time, columns[0], columns[1], columns[2], columns[3:]


def edge_lists(time, ckv, ckvb, ring, vdd):
    """Crossings of a whole run: the ring nodes' rising and falling lists, ckv rising, ckvb falling."""
    groups = [crossings(time, node, RING_LEVEL * vdd, rising=rising) for node in ring for rising in (True, False)]
    return groups, crossings(time, ckv, vdd / 2), crossings(time, ckvb, vdd / 2, rising=False)


def window_result(time, current, edges, start, window):
    """Frequency, mean supply current, cycle count and output skew over one window."""
    groups, ckv_rising, ckvb_falling = edges
    stop = start + window
    inside = [g[(g >= start) & (g <= stop)] for g in groups]
    try:
        f = pooled_frequency(inside)
    except DcoCharError as error:
        raise DcoCharError(f"window at {start:.4e} s: {error}") from None
    span = (time >= start) & (time <= stop)
    supply = -np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])
    rises = ckv_rising[(ckv_rising >= start) & (ckv_rising <= stop)]
    partners = ckvb_falling[(ckvb_falling >= start - 0.25 / f) & (ckvb_falling <= stop + 0.25 / f)]
    between = skew(rises, partners, 1 / f) if rises.size and partners.size else float("nan")
    return Result(f, supply, window * f, between)


def simulate(header, netlist, workdir, run, timing, vdd, stem, setting=NOMINAL, vectors=None):
    """One run's waveforms (time, ckv, ckvb, supply current, ring nodes), or with vectors the time
    and one column for each, its data file removed."""
    deck = os.path.join(workdir, f"{stem}.sp")
    data = f"{stem}.data"
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, run, timing, vdd, data, setting=setting, vectors=vectors))
    ngrun.run(deck, DcoCharError)
    path = os.path.join(workdir, data)
    waveforms = read_data(path) if vectors is None else read_vectors(path, vectors)
    lengths = window_lengths(run, timing)
    starts = windows(run, timing)
    if waveforms[0][-1] < (starts[-1] + lengths[-1]) * (1 - 1e-6):
        raise DcoCharError(f"{stem}: data ends at {waveforms[0][-1]:.4e} s, before the last window")
    os.remove(path)
    return waveforms


def run_deck(header, netlist, workdir, run, timing, vdd, stem, setting=NOMINAL, tolerant=False):
    time, ckv, ckvb, current, ring = simulate(header, netlist, workdir, run, timing, vdd, stem, setting)
    lengths = window_lengths(run, timing)
    starts = windows(run, timing)
    edges = edge_lists(time, ckv, ckvb, ring, vdd)
    results = []
    for start, length in zip(starts, lengths):
        try:
            results.append(window_result(time, current, edges, start, length))
        except DcoCharError:
            if not tolerant:
                raise
            results.append(Result(float("nan"), float("nan"), 0.0, float("nan")))
    return results


def enable_check(header, netlist, workdir, point=Point(64, FINE_CENTRE, 0, 0)):
    """Start and stop on en: time from en rising to the first ckv edge, ckv edges later than
    half a nanosecond after en falls, the shortest ckv pulse around the stop as a share of
    the running period, and the ckv level at the end as a share of vdd."""
    vdd = supply_from_header(header)
    rise, fall, stop = 0.3e-9, 3.3e-9, 4.5e-9
    timing = Timing(settle=rise, window=stop - rise, hold=0.0)
    enable = [(0, 0), (rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    os.makedirs(workdir, exist_ok=True)
    stem = "enable"
    deck = os.path.join(workdir, f"{stem}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, [check_point(point)], timing, vdd, f"{stem}.data", enable))
    ngrun.run(deck, DcoCharError)
    time, ckv, _, _, _ = read_data(os.path.join(workdir, f"{stem}.data"))
    edges = crossings(time, ckv, vdd / 2)
    running = edges[(edges > rise) & (edges < fall)]
    if running.size < 3:
        raise DcoCharError(f"{stem}: the ring did not start after en rose")
    late = int(np.sum(edges > fall + 0.5e-9))
    falls = crossings(time, ckv, vdd / 2, rising=False)
    period = np.median(np.diff(running))
    transitions = np.sort(np.concatenate([edges, falls]))
    transitions = transitions[transitions > fall - 2 * period]
    shortest = np.min(np.diff(transitions)) / period if transitions.size > 1 else 0.0
    os.remove(os.path.join(workdir, f"{stem}.data"))
    return running[0] - rise, late, shortest, ckv[-1] / vdd


def measure_runs(header, netlist, workdir, runs, jobs=1, timing=COARSE, prefix="run", settings=None,
                 tolerant=False):
    """Results of every point of every run (a list of points held in turn); raises on any failed run.

    timing is one Timing for every run or a list with one for each run, and settings
    likewise one Setting or a list (the corner's own supply and temperature when None).
    With tolerant, a window that gives no frequency yields NaN instead of an error, for
    points that are measured only to let the circuit settle; a failed simulation still raises.
    """
    if jobs < 1:
        raise DcoCharError("jobs must be at least 1")
    runs = [[check_point(p) for p in run] for run in runs]
    if not runs or not all(runs):
        raise DcoCharError("no operating points")
    timings = list(timing) if isinstance(timing, list) else [timing] * len(runs)
    settings = [NOMINAL] * len(runs) if settings is None else (
        list(settings) if isinstance(settings, list) else [settings] * len(runs))
    if len(timings) != len(runs) or len(settings) != len(runs):
        raise DcoCharError("one timing and one setting are needed for each run")
    os.makedirs(workdir, exist_ok=True)
    vdd = supply_from_header(header)

    def one(item):
        index, run = item
        return run_deck(header, netlist, workdir, run, timings[index], vdd, f"{prefix}{index:03d}", settings[index],
                        tolerant)

    return ngrun.map_runs(one, list(enumerate(runs)), jobs)


Kick = namedtuple("Kick", "swing_per_unit intercept residual frequency current props swings")

# Proportional codes of the kick and their timing. From its start the ring settles by about
# 150 kHz between 3 and 10 ns at tt, which the mean of two pb 0 windows follows only where it
# is nearly linear, so the first window starts at 9 ns. The first pb 1 window is still the
# most exposed, so it takes a middle code, which moves the slope least. The swing read 2% high
# 0.5 ns after a pb edge and 0.5% high after 1.1 ns at tt, so the holds are 1.5 ns.
KICK_PROPS = (96, 32, PROP_TOP, 64)
KICK = Timing(settle=9e-9, window=1.5e-9, hold=1.5e-9)


def kick_fit(props, swings):
    """Least-squares line of the pb swing against the prop code: slope, intercept, rms residual."""
    props = np.asarray(props, float)
    swings = np.asarray(swings, float)
    if props.ndim != 1 or props.shape != swings.shape or np.unique(props).size < 3:
        raise DcoCharError("a kick slope needs swings at three or more prop codes")
    if not np.all(np.isfinite(swings)):
        raise DcoCharError("a pb swing is not finite")
    slope, intercept = np.polyfit(props, swings, 1)
    residual = swings - (intercept + slope * props)
    return slope, intercept, float(np.sqrt(np.mean(residual ** 2)))


def kick_sequence(band, fine, props):
    """pb 0, then each prop code at pb 1 followed by pb 0 again."""
    run = [Point(band, fine, 0, 0)]
    for prop in props:
        run += [Point(band, fine, prop, 1), Point(band, fine, 0, 0)]
    return [check_point(point) for point in run]


def kick_windows(header, netlist, workdir, run, timing, vdd, stem, setting):
    time, _, _, current, ring = simulate(header, netlist, workdir, run, timing, vdd, stem, setting)
    groups = [crossings(time, node, RING_LEVEL * vdd, rising=rising) for node in ring for rising in (True, False)]
    results = []
    for start, length in zip(windows(run, timing), window_lengths(run, timing)):
        inside = [g[(g >= start) & (g <= start + length)] for g in groups]
        try:
            fit = grid_fit(inside, time=time)
        except DcoCharError as error:
            raise DcoCharError(f"{stem}, window at {start:.4e} s: {error}") from None
        span = (time >= start) & (time <= start + length)
        supply = -np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])
        results.append((fit.frequency, supply))
    return results


def kick_slope(header, netlist, workdir, band, fine, props=KICK_PROPS, jobs=1, prefix="kick", timing=KICK,
               setting=NOMINAL):
    """pb swing for one prop unit at (band, fine), as the slope of the swing over the prop codes.

    Each code's swing is its pb 1 window less the mean of the pb 0 windows either side, and
    the codes are shared among at most jobs runs. Returns the slope (Hz of pb 0 to 1 swing a
    unit), the line's intercept and rms residual (Hz), and the mean frequency and supply
    current of the pb 0 windows.
    """
    props = [int(prop) for prop in props]
    if len(set(props)) < 3 or not all(1 <= prop <= PROP_TOP for prop in props):
        raise DcoCharError(f"kick codes {props} are not three or more distinct codes from 1 to {PROP_TOP}")
    if jobs < 1:
        raise DcoCharError("jobs must be at least 1")
    os.makedirs(workdir, exist_ok=True)
    vdd = supply_from_header(header)
    parts = split(props, min(jobs, len(props)))
    runs = [kick_sequence(band, fine, part) for part in parts]

    def one(item):
        index, run = item
        return kick_windows(header, netlist, workdir, run, timing, vdd, f"{prefix}{index:03d}", setting)

    measured = ngrun.map_runs(one, list(enumerate(runs)), jobs)
    swings, plain, currents = [], [], []
    for part, run, results in zip(parts, runs, measured):
        frequencies = [frequency for frequency, _ in results]
        if not np.all(np.isfinite(frequencies)):
            raise DcoCharError("a kick window gave no frequency")
        plain += frequencies[0::2]
        currents += [supply for _, supply in results[0::2]]
        for k in range(len(part)):
            swings.append(frequencies[2 * k + 1] - (frequencies[2 * k] + frequencies[2 * k + 2]) / 2)
    slope, intercept, residual = kick_fit(props, swings)
    return Kick(slope, intercept, residual, float(np.mean(plain)), float(np.mean(currents)), tuple(props),
                tuple(swings))


def split(items, parts):
    size = -(-len(items) // parts)
    return [items[k:k + size] for k in range(0, len(items), size)]


# Bands whose frequencies start the band search. The period is nearly linear in the band code,
# so the guess interpolated between them lands within a band or two of the target at every corner.
SEARCH_PROBES = (32, 96)


def search_band(header, netlist, workdir, target, fine):
    """Band nearest the target at one fine code, each band in a run of its own with the coarse timing.

    Two probe bands start it; each next band is interpolated in period between the nearest
    measured bands on either side of the target (or extrapolated from the two nearest, while
    the target lies beyond them), until two adjacent bands bracket it. The frequency rises
    with the band code.
    """
    measured = {}

    def frequency_of(band):
        if band not in measured:
            measured[band] = measure(header, netlist, workdir, [Point(band, fine, 0, 0)])[0]
        return measured[band]

    def guess(a, b):
        """Band where the period, linear between bands a and b, equals the target's."""
        pa, pb = 1 / frequency_of(a), 1 / frequency_of(b)
        if pa == pb:
            raise DcoCharError(f"bands {a} and {b} run at the same frequency")
        return a + (1 / target - pa) * (b - a) / (pb - pa)

    for band in SEARCH_PROBES:
        frequency_of(band)
    for _ in range(BANDS):
        below = [b for b in measured if measured[b] < target]
        above = [b for b in measured if measured[b] >= target]
        if below and above:
            low, high = max(below), min(above)
            if high < low:
                raise DcoCharError(f"the band table is not monotonic: band {high} runs at "
                                   f"{measured[high] / 1e9:.4f} GHz, band {low} at {measured[low] / 1e9:.4f} GHz")
            if high - low <= 1:
                return low if target - measured[low] <= measured[high] - target else high
            # strictly inside the bracket, so every step narrows it
            nxt = int(np.clip(round(guess(low, high)), low + 1, high - 1))
        elif above:
            # every measured band is above the target
            low = min(above)
            if low == 0:
                raise DcoCharError(f"target {target / 1e9:.4f} GHz lies below band 0 "
                                   f"({measured[0] / 1e9:.4f} GHz)")
            second = min(b for b in above if b != low) if len(above) > 1 else low
            estimate = guess(low, second) if second != low else low - 1
            nxt = int(np.clip(np.floor(estimate), 0, low - 1))
        else:
            high = max(below)
            if high == BANDS - 1:
                raise DcoCharError(f"target {target / 1e9:.4f} GHz lies above band {BANDS - 1} "
                                   f"({measured[high] / 1e9:.4f} GHz)")
            second = max(b for b in below if b != high) if len(below) > 1 else high
            estimate = guess(second, high) if second != high else high + 1
            nxt = int(np.clip(np.ceil(estimate), high + 1, BANDS - 1))
        frequency_of(nxt)
    raise DcoCharError("the band search did not converge")


def measure(header, netlist, workdir, points, jobs=1, precise=False):
    """Frequency in Hz of each operating point (band, fine 0 to 16383, prop code 0 to 127, pb).

    Points are shared among at most jobs runs, coarse or precise timing.
    """
    points = list(points)
    runs = split(points, jobs)
    results = measure_runs(header, netlist, workdir, runs, jobs, PRECISE if precise else COARSE)
    return [r.frequency for run in results for r in run]
