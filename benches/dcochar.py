"""DCO characterisation: frequency and supply current at given band, fine and proportional settings."""

import os
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import ngrun
from waveform import EdgeError, crossings, frequency  # noqa: F401

BAND_BITS = 7
FINE_BITS = 12
PROP_CELLS = 24
BANDS = 2 ** BAND_BITS
FINE_TOP = 2 ** FINE_BITS - 1

INPUT_RESISTANCE = 200.0
EDGE = 20e-12
ENABLE_AT = 50e-12
CKV_LOAD = 3e-15
CKVB_LOAD = 1e-15

Point = namedtuple("Point", "band fine prop pb")
Result = namedtuple("Result", "frequency current cycles")


class Timing(namedtuple("Timing", "settle window hold max_step")):
    """Start-up before the first window, window length, settling after a code change, largest step (s)."""


# A run holds one or more points in turn, each measured over its own window.
# COARSE resolves about 1e-4 of f. PRECISE resolves a hundredth of a fine LSB in the step
# B - (A1 + A2)/2 of a run A, B, A. Its long settling is for the slow corner, where a
# 4 ns start left a curved drift that read as 0.3 LSB in a run of one code three times.
COARSE = Timing(settle=3e-9, window=1.2e-9, hold=0.6e-9, max_step=2.5e-12)
# for the lower half of the bands, down to about 2 GHz at the slow corner
COARSE_LOW = Timing(settle=3e-9, window=2.4e-9, hold=0.6e-9, max_step=4e-12)
PRECISE = Timing(settle=12e-9, window=4e-9, hold=1.5e-9, max_step=1e-12)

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


# decks

def supply_from_header(header):
    return ngrun.supply_from_header(header, DcoCharError)

def check_point(point):
    band, fine, prop, pb = point
    if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP and 0 <= prop <= PROP_CELLS and pb in (0, 1)):
        raise DcoCharError(f"operating point {tuple(point)} outside the DCO's codes")
    return Point(int(band), int(fine), int(prop), int(pb))


def input_levels(point, vdd):
    levels = {}
    for bit in range(BAND_BITS):
        levels[f"band{bit}"] = vdd * ((point.band >> bit) & 1)
    for bit in range(FINE_BITS):
        levels[f"fine{bit}"] = vdd * ((point.fine >> bit) & 1)
    for cell in range(PROP_CELLS):
        levels[f"prop_en{cell}"] = vdd if cell < point.prop else 0.0
    levels["pb"] = vdd * point.pb
    return levels


def windows(count, timing):
    """Start of each point's measurement window; the codes change a hold time before it."""
    return [timing.settle + k * (timing.hold + timing.window) for k in range(count)]


def source(levels, changes):
    if all(level == levels[0] for level in levels):
        return f"{levels[0]:.4f}"
    points = [f"0 {levels[0]:.4f}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points.append(f"{changes[k]:.6e} {levels[k - 1]:.4f}")
            points.append(f"{changes[k] + EDGE:.6e} {levels[k]:.4f}")
    return "pwl(" + " ".join(points) + ")"


def deck_text(header, netlist, run, timing, vdd, data_name, enable=None):
    ports = ([f"band{b}" for b in range(BAND_BITS)] + [f"fine{b}" for b in range(FINE_BITS)]
             + [f"prop_en{c}" for c in range(PROP_CELLS)] + ["pb"])
    starts = windows(len(run), timing)
    changes = [start - timing.hold for start in starts]
    stop = starts[-1] + timing.window
    levels = [input_levels(point, vdd) for point in run]
    title = ", ".join(f"({p.band} {p.fine} {p.prop} {p.pb})" for p in run[:4]) + (" ..." if len(run) > 4 else "")
    lines = [
        f"* dco points (band fine prop pb): {title}",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        ".options method=trap",
        "",
        "* supply, enable and codes, each code through a source resistance",
        "Vdd vdd 0 {vdd}",
        "V_bias_en bias_en 0 {vdd}",
        "V_en s_en 0 " + ("{vdd}" if enable is None else
                          "pwl(" + " ".join(f"{t:.4e} {level * vdd:.4f}" for t, level in enable) + ")"),
        f"R_en s_en en {INPUT_RESISTANCE:g}",
    ]
    for name in ports:
        lines.append(f"V_{name} s_{name} 0 {source([l[name] for l in levels], changes)}")
        lines.append(f"R_{name} s_{name} {name} {INPUT_RESISTANCE:g}")
    lines += [
        "",
        "* bias and DCO",
        "Xbias vdd 0 bias_en vbp vbn cgm_bias",
        "Nvbn_load bias_en vbn 0 0 nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.36e-7 pdej=1.36e-7",
        "Xdco vdd 0 en vbp " + " ".join(ports) + " ckv ckvb dco",
        "",
        "* stand-ins for the sampler, counter and output buffer inputs",
        f"Cckv ckv 0 {CKV_LOAD:g}",
        f"Cckvb ckvb 0 {CKVB_LOAD:g}",
        "Cw_ckv ckv 0 {wire_cap}",
        "Cw_ckvb ckvb 0 {wire_cap}",
        "",
    ]
    if enable is None:
        lines += [
            "* The ring starts from a held node rather than from en, so the bias and the",
            "* sub-node start near their running levels and the first window needs less settling.",
            ".ic v(xdco.r3)=0 v(xdco.r1)={0.45*vdd}",
            "",
        ]
    lines += [
        ".save v(ckv) i(vdd)",
        f".tran {timing.max_step:.4e} {stop:.6e} {timing.settle * 0.9:.6e} {timing.max_step:.4e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "run",
        f"wrdata {data_name} v(ckv) i(vdd)",
        f"echo {FINISHED}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_data(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise DcoCharError(f"{path}: {error}") from None
    if [name.lower() for name in header] != ["time", "v(ckv)", "i(vdd)"] or rows.shape[1] != 3:
        raise DcoCharError(f"{path}: unexpected columns {header}")
    if rows.shape[0] < 100:
        raise DcoCharError(f"{path}: only {rows.shape[0]} rows")
    return rows[:, 0], rows[:, 1], rows[:, 2]


def run_deck(header, netlist, workdir, run, timing, vdd, stem):
    deck = os.path.join(workdir, f"{stem}.sp")
    data = f"{stem}.data"
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, run, timing, vdd, data))
    ngrun.run(deck, DcoCharError)
    time, ckv, current = read_data(os.path.join(workdir, data))
    starts = windows(len(run), timing)
    if time[-1] < (starts[-1] + timing.window) * (1 - 1e-6):
        raise DcoCharError(f"{stem}: data ends at {time[-1]:.4e} s, before the last window")
    edges = crossings(time, ckv, vdd / 2)
    results = []
    for start in starts:
        inside = edges[(edges >= start) & (edges <= start + timing.window)]
        f = frequency(inside)
        span = (time >= inside[0]) & (time <= inside[-1])
        supply = -np.trapezoid(current[span], time[span]) / (inside[-1] - inside[0])
        results.append(Result(f, supply, inside.size - 1))
    os.remove(os.path.join(workdir, data))
    return results


def enable_check(header, netlist, workdir, point=Point(64, 2048, 0, 0)):
    """Start and stop on en: time from en rising to the first ckv edge, ckv edges later than
    half a nanosecond after en falls, the shortest ckv pulse around the stop as a share of
    the running period, and the ckv level at the end as a share of vdd."""
    vdd = supply_from_header(header)
    rise, fall, stop = 0.3e-9, 3.3e-9, 5e-9
    timing = Timing(settle=rise, window=stop - rise, hold=0.0, max_step=1e-12)
    enable = [(0, 0), (rise, 0), (rise + EDGE, 1), (fall, 1), (fall + EDGE, 0)]
    os.makedirs(workdir, exist_ok=True)
    stem = "enable"
    deck = os.path.join(workdir, f"{stem}.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, [check_point(point)], timing, vdd, f"{stem}.data", enable))
    ngrun.run(deck, DcoCharError)
    time, ckv, _ = read_data(os.path.join(workdir, f"{stem}.data"))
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


def measure_runs(header, netlist, workdir, runs, jobs=1, timing=COARSE, prefix="run"):
    """Results of every point of every run (a list of points held in turn); raises on any failed run.

    timing is one Timing for every run or a list with one for each run.
    """
    if jobs < 1:
        raise DcoCharError("jobs must be at least 1")
    runs = [[check_point(p) for p in run] for run in runs]
    if not runs or not all(runs):
        raise DcoCharError("no operating points")
    timings = list(timing) if isinstance(timing, list) else [timing] * len(runs)
    if len(timings) != len(runs):
        raise DcoCharError("one timing is needed for each run")
    os.makedirs(workdir, exist_ok=True)
    vdd = supply_from_header(header)

    def one(item):
        index, run = item
        return run_deck(header, netlist, workdir, run, timings[index], vdd, f"{prefix}{index:03d}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, enumerate(runs)))


def split(items, parts):
    size = -(-len(items) // parts)
    return [items[k:k + size] for k in range(0, len(items), size)]


def measure(header, netlist, workdir, points, jobs=1, precise=False):
    """Frequency in Hz of each operating point (band, fine, prop_en count, pb).

    Coarse points are shared among at most jobs runs; precise points get a run each.
    """
    points = list(points)
    if precise:
        runs = [[p] for p in points]
        timing = PRECISE
    else:
        runs = split(points, jobs)
        timing = COARSE
    results = measure_runs(header, netlist, workdir, runs, jobs, timing)
    return [r.frequency for run in results for r in run]

