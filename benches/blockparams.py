"""Block measurements at one corner for the loop model: DCO table, DTC delays, sampler, device noise."""

import contextvars
import math
import os
import re
import threading
import time
from pathlib import Path

import numpy as np

import blockmath
import dcochar
import dco as dcobench
import dtcchar
import ngrun
import paramfile
import waveform

REFERENCE_HZ = 250e6
# one maximum step for every transient here, dcochar's own where it names one
MAX_STEP = getattr(dcochar, "MAX_STEP", 2.5e-12)
# concurrent ngspice runs of one bench; a shared machine may ask for fewer
JOBS = int(os.environ.get("SESDTC_JOBS", "3"))

# DCO codes and nodes. The prop code is binary in units of 1/16 fine LSB, and the kick is
# dcochar's slope over its prop codes.
PROP_UNITS = 1
BAND_TOP = dcochar.BANDS - 1
FINE_TOP = dcochar.FINE_TOP
FINE_CENTRE = (FINE_TOP + 1) // 2
LOCK_SPAN = 512
FIRST_BANDS = (0, BAND_TOP // 2, BAND_TOP)
# output range of FCW 20 to 24, and the codes and runs of its band sweep
RANGE_HZ = (20 * REFERENCE_HZ, 24 * REFERENCE_HZ)
RANGE_CODES = (0, FINE_CENTRE, FINE_TOP)
RANGE_RUNS = 3
RANGE_ROUNDS = 3
# a round of a few bands goes in fewer runs, each of which settles for 2 ns first
RANGE_BANDS_A_RUN = 6
DCO_SUBCKT = "dco"
RING_NODES = ("r1", "r2", "r3")
# ring stage X1 drives r1 from r3 under the header node vring
RING_STAGE = {"subckt": "dco_stage", "input": "r3", "output": "r1", "top": "vring",
              "width_param": "wring", "ports": ("in", "out", "vtop", "vss")}
OUTSTAGE = "dco_outstage"
OUTSTAGE_PORTS = ("vdd", "0", "r", "ckv", "ckvb")

# sampler, counter and output buffer as the loop connects them
SAMPLER_PORTS = ("vdd", "0", "ckv", "ckvb", "fref_d", "q", "ckr")
SAMPLER_LATCH = ("oa", "ob")
SAMPLER_GATE = "ckvd"
COUNTER_PORTS = ("vdd", "0", "ckv", "ckr", "rst_n", "cnt0", "cnt1", "cnt2", "cnt3", "cnt4", "cnt5", "ckv8")
OUTBUF_PORTS = ("vdd", "0", "ckv", "out_en", "ckout")
OUTBUF_LOAD = 30e-15
LOGIC_LOAD = 1e-15
DTC_STAGE = "dtc_inv"
DTC_OUTPUT_FINS = (2, 2, 5)

# timing of the DCO runs

def dco_timing(settle, window, hold):
    """dcochar's Timing, which carries the maximum step only where dcochar has no MAX_STEP of its own."""
    if "max_step" in dcochar.Timing._fields:
        return dcochar.Timing(settle=settle, window=window, hold=hold, max_step=MAX_STEP)
    return dcochar.Timing(settle=settle, window=window, hold=hold)


# Band 0 runs near 2 GHz at the slow corner, and the six edge lists of the ring nodes give
# about three of its periods in a 0.8 ns window. A jump across half the bands takes about
# 0.5 ns to settle. The table and sensitivity runs use the dco bench's precise timing.
SEARCH = dco_timing(settle=2.5e-9, window=0.8e-9, hold=0.8e-9)
TABLE = dco_timing(settle=dcochar.PRECISE.settle, window=dcochar.PRECISE.window, hold=dcochar.PRECISE.hold)
SENSITIVITY = TABLE
SUPPLY_STEP = 0.01
TEMPERATURE_STEP = 10.0

# kicks
KICK_CHARGE = 4e-15
KICK_EDGE = 2e-12
KICK_FLAT = 3e-12
KICKS_FULL = 16
KICKS_HALF = 4
KICK_SPACING = 3
KICK_SETTLE = 2.5e-9

# sampler runs
# A first run spread over a whole period finds the ckv edge, and later runs of a few decisions
# each close in on the flip, because each decision costs two DCO cycles of the whole deck.
FIRST_TESTS = 6
OFFSET_TESTS = 4
OFFSET_ROUNDS = 8
OFFSET_RESOLUTION = 0.05e-12
# Where the latch stalls, decisions 20 fs apart have come out either way (ff_0p735v_m40c), so
# mixed decisions over this span end the search with the span as the offset's bracket.
MIXED_SPAN = 0.2e-12
TEST_CYCLES = 2
READ_MARGIN = 5e-12
WARMUP_CYCLES = 3
RING_SOURCE_OHMS = 200.0
RING_EDGE_SHARE = 0.3
FREF_EDGE = 15e-12

NOISE_SWEEP = "dec 10 1e3 1e11"
NOISE_PHASES = 16
NOISE_OFFSET_HZ = 1e6
JITTER_BAND = (1e5, 50e6)
SAMPLER_FLAT_HZ = 1e9
# decisions farther than this from the offset count as clear ones
REGENERATION_SPAN = 3e-12
LEVEL_STEPS = 36
NOISE_NOTE = ("estimate from simulated sensitivities and BSIM-CMG default noise parameters "
              "(the kit's cards carry none)")


class BlockError(Exception):
    pass


class Corner:
    """What signoff gives a command bench."""

    def __init__(self, name, header, netlist, folder, vdd, wire_cap, process=""):
        self.name = name
        self.header = str(header)
        self.netlist = str(netlist)
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.wire_cap = float(wire_cap)
        self.process = process

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_WIRE_CAP",
                 "SIGNOFF_PROCESS")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BlockError(f"run this bench through signoff: {', '.join(missing)} unset")
        return cls(*(os.environ[name] for name in names))


class Cpu:
    """ngspice user time by part, from each run's own resource usage, so that parts measured side
    by side are told apart."""

    def __init__(self):
        self.parts = {}
        self._lock = threading.Lock()

    def measure(self, name, function, *args, **kwargs):
        began = time.time()
        with ngrun.meter() as runs:
            try:
                return function(*args, **kwargs)
            finally:
                used = sum(runs)
                with self._lock:
                    self.parts[name] = self.parts.get(name, 0.0) + used
                log(f"CPU {name}: {used:.1f} s of ngspice user time, {time.time() - began:.1f} s wall")

    def total(self):
        return sum(self.parts.values())


# The blocks are measured in three branches side by side (DCO, sampler, DTC), each logging into a
# list of its own, which is printed whole in that order once every branch has ended.
_log_buffer = contextvars.ContextVar("block_log", default=None)


def log(text):
    buffer = _log_buffer.get()
    if buffer is None:
        print(f"# {text}", flush=True)
    else:
        buffer.append(f"# {text}")


def logged_branch(function):
    """function() in a log buffer of its own: its result and its log lines, or its error and them."""
    lines = []
    token = _log_buffer.set(lines)
    try:
        return function(), None, lines
    except Exception as error:  # noqa: BLE001 - handed back to be raised once the branches end
        return None, error, lines
    finally:
        _log_buffer.reset(token)


def branches(functions, jobs=None):
    """Results of functions run side by side, up to jobs at once (all of them by default), their
    logs printed in the order given. The first error, in that order, is raised once all have ended."""
    functions = list(functions)
    outcomes = ngrun.map_runs(logged_branch, functions, jobs or len(functions))
    for _, _, lines in outcomes:
        for line in lines:
            print(line, flush=True)
    for _, error, _ in outcomes:
        if error is not None:
            raise error
    return [result for result, _, _ in outcomes]


def run_deck(path, text, minutes=30):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return ngrun.run(path, BlockError, minutes)


def subckt_body(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def subckt_param(netlist_text, subckt, name):
    body = subckt_body(netlist_text, subckt)
    match = re.search(rf"^\.param\b[^\n]*?\b{name}\s*=\s*([0-9.eE+-]+)", body, re.M | re.I)
    if not match:
        raise BlockError(f"no .param {name} in subcircuit {subckt}")
    return float(match.group(1))


def shifted_header(header, folder, stem, supply=0.0, temperature=0.0):
    """Copy of the corner's header with the supply or temperature moved."""
    text = Path(header).read_text()
    vdd = ngrun.supply_from_header(header, BlockError)
    text, supplies = re.subn(r"^(\s*\.param\s+vdd\s*=\s*)[0-9.eE+-]+", rf"\g<1>{vdd + supply:.6g}", text,
                             flags=re.M | re.I)
    match = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", text, re.M | re.I)
    if supplies != 1 or not match:
        raise BlockError(f"{header}: no single .param vdd or no .temp line")
    text = text[:match.start(1)] + f"{float(match.group(1)) + temperature:.6g}" + text[match.end(1):]
    path = Path(folder) / f"{stem}.sp"
    path.write_text(text)
    return str(path)


# DCO frequency table

def dco_runs(corner, folder, runs, timing, prefix, header=None):
    try:
        results = dcochar.measure_runs(header or corner.header, corner.netlist, str(folder), runs, JOBS, timing, prefix)
    except waveform.EdgeError as error:
        raise BlockError(f"DCO run failed: {error}") from None
    return [[r.frequency for r in run] for run in results]


def lock_code(centre_hz, target, k_fine):
    code = FINE_CENTRE + round((target - centre_hz) / k_fine)
    return int(min(max(code, LOCK_SPAN), FINE_TOP - LOCK_SPAN))


def band_points(band):
    return [dcochar.Point(band, FINE_CENTRE, 0, 0), dcochar.Point(band, 0, 0, 0), dcochar.Point(band, FINE_TOP, 0, 0)]


def lock_points(band, lock):
    return [dcochar.Point(band, lock - LOCK_SPAN, 0, 0), dcochar.Point(band, lock, 0, 0),
            dcochar.Point(band, lock + LOCK_SPAN, 0, 0)]


def dco_kick(corner, folder, band, fine):
    try:
        return dcochar.kick_slope(corner.header, corner.netlist, str(folder), band, fine)
    except waveform.EdgeError as error:
        raise BlockError(f"DCO kick failed: {error}") from None


def measure_dco(corner, target, folder, cpu, sensitivity=True):
    """Searched band, frequency table around it, proportional step and sensitivities.

    One run measures the first bands, a period fit predicts the band, one run for each of it and
    its neighbours gives their centre and end codes, and a last run the codes around lock.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    first = cpu.measure("dco band search", dco_runs, corner, folder,
                        [[dcochar.Point(b, FINE_CENTRE, 0, 0) for b in FIRST_BANDS]], SEARCH, "search")[0]
    centres = dict(zip(FIRST_BANDS, first))
    log("DCO band centres: " + ", ".join(f"{b} {f / 1e9:.4f} GHz" for b, f in centres.items()))
    if not centres[0] <= target <= centres[BAND_TOP]:
        raise BlockError(f"target {target / 1e9:.4f} GHz lies outside the bands "
                         f"({centres[0] / 1e9:.4f} to {centres[BAND_TOP] / 1e9:.4f} GHz)")
    predicted, _ = blockmath.predict_band(centres, target, BAND_TOP)
    tables = {}
    for attempt in range(3):
        wanted = [b for b in (predicted - 1, predicted, predicted + 1) if 0 <= b <= BAND_TOP and b not in tables]
        runs = [band_points(b) for b in wanted]
        if runs:
            results = cpu.measure("dco table", dco_runs, corner, folder, runs, TABLE, f"table{attempt}_")
            for band, run, frequencies in zip(wanted, runs, results):
                tables[band] = list(zip(run, frequencies))
                centres[band] = frequencies[0]
        pair = blockmath.bracket(centres, target)
        if pair is None:
            raise BlockError("no two adjacent bands enclose the target")
        low, high = pair
        band = blockmath.nearer_band(low, centres[low], high, centres[high], target)
        log(f"DCO bands {low} and {high} enclose {target / 1e9:.6f} GHz "
            f"({centres[low] / 1e9:.6f} and {centres[high] / 1e9:.6f} GHz); band {band} is nearer")
        if all(b in tables for b in (band - 1, band, band + 1) if 0 <= b <= BAND_TOP):
            break
        predicted = band
    else:
        raise BlockError("the band search did not settle in three rounds")

    plain = {p.fine: f for p, f in tables[band]}
    lock = lock_code(plain[FINE_CENTRE], target, (plain[FINE_TOP] - plain[0]) / FINE_TOP)
    run = lock_points(band, lock)
    again = cpu.measure("dco table", dco_runs, corner, folder, [run], TABLE, "lock")[0]
    tables[band] += list(zip(run, again))

    plain = {p.fine: f for p, f in tables[band] if p.prop == 0}
    k_fine = (plain[lock + LOCK_SPAN] - plain[lock - LOCK_SPAN]) / (2 * LOCK_SPAN)
    if k_fine <= 0:
        raise BlockError(f"fine gain {k_fine:.1f} Hz at band {band} is not positive")
    kick = cpu.measure("dco kick", dco_kick, corner, folder, band, lock)
    prop_step = kick.swing_per_unit / 2 / PROP_UNITS
    log(f"DCO band {band}: K_fine {k_fine / 1e3:.3f} kHz between codes {lock - LOCK_SPAN} and "
        f"{lock + LOCK_SPAN}, lock near code {lock + (target - plain[lock]) / k_fine:.0f}, "
        f"pb swing {kick.swing_per_unit:.1f} Hz a prop unit over prop codes {kick.props} "
        f"(intercept {kick.intercept:.0f} Hz, rms residual {kick.residual:.0f} Hz), so {prop_step:.1f} Hz "
        f"a decision for each prop unit of 1/16 LSB ({prop_step * 16 / k_fine:.3f} of the nominal)")
    points = []
    for b in sorted(tables):
        if abs(b - band) <= 1:
            rows = sorted({p.fine: f for p, f in tables[b] if p.prop == 0}.items())
            points += [(b, fine, f) for fine, f in rows]
    result = {"band": band, "lock": lock, "k_fine": k_fine, "prop_step": prop_step, "points": points,
              "lock_hz": plain[lock], "centres": dict(centres)}
    if sensitivity:
        result.update(measure_sensitivity(corner, folder, band, lock, cpu))
    return result


# DCO bands of the whole FCW range

gray_rank = dcobench.gray_rank


def range_sequence(bands, codes=RANGE_CODES):
    """The bands at each of the codes in the dco bench's Gray order, with its slow-bit repeats."""
    return dcobench.gray_sequence(bands, codes)


def range_runs(corner, folder, bands, ends, prefix):
    """Frequencies of the bands at RANGE_CODES, from a few runs of the dco bench's band timing."""
    estimate = {b: math.sqrt(low * high) for b, (low, high) in ends.items()}
    points, keep = range_sequence(bands)
    runs = dcobench.balanced(points, estimate, min(RANGE_RUNS, max(1, len(set(bands)) // RANGE_BANDS_A_RUN)))
    timings = [dcochar.Timing(settle=dcobench.BAND_SETTLE, window=[dcobench.WINDOW_PERIODS / estimate[p.band] for p in run],
                              hold=dcobench.BAND_HOLD, fine_hold=dcobench.FINE_HOLD) for run in runs]
    try:
        # the repeated points after a slow bit may catch the switch still moving, so only the
        # kept points must give a frequency
        results = dcochar.measure_runs(corner.header, corner.netlist, str(folder), runs, JOBS, timings, prefix,
                                       tolerant=True)
    except waveform.EdgeError as error:
        raise BlockError(f"DCO range run failed: {error}") from None
    flat = [result.frequency for run in results for result in run]
    tables = {}
    for (band, fine), index in keep.items():
        tables.setdefault(band, {})[fine] = flat[index]
    for band, table in tables.items():
        values = [table[code] for code in RANGE_CODES]
        if not all(math.isfinite(f) and f > 0 for f in values) or any(b <= a for a, b in zip(values, values[1:])):
            raise BlockError(f"band {band}: frequencies {values} at fine codes {RANGE_CODES} do not rise")
    return tables


def range_extension(ends, measured, edge, low, high):
    """Bands to sweep past an open end, from the estimate scaled to the last band measured
    there: those predicted to reach the range, and one more."""
    below = edge < min(measured)
    last = edge + 1 if below else edge - 1
    scale = measured[last][0] / ends[last][0]
    scaled = {b: (fmin * scale, fmax * scale) for b, (fmin, fmax) in ends.items()
              if (b <= edge if below else b >= edge)}
    reach = blockmath.reaching_bands(scaled, low, high)
    far = (min(reach, default=edge) - 1) if below else (max(reach, default=edge) + 1)
    return [b for b in range(min(edge, far), max(edge, far) + 1) if 0 <= b <= BAND_TOP]


def measure_range(corner, folder, dco_result, cpu):
    """Every band whose fine range reaches into the output range, widened by the drift that the
    fine bank keeps room for, at fine codes 0, centre and top.

    The bands are predicted from the searched centres and the lock band's span, swept with one
    band more at each end, and the sweep goes on past an end until a measured band is clear of
    the range there. Bands that the table runs measured keep those figures.
    """
    folder = Path(folder)
    drift = (abs(dco_result["kvdd"]) * dcobench.DRIFT_SUPPLY
             + abs(dco_result["ktemp"]) * dcobench.DRIFT_TEMPERATURE) / dco_result["lock_hz"]
    low, high = blockmath.widened_range(RANGE_HZ[0], RANGE_HZ[1], drift)
    log(f"DCO range: {RANGE_HZ[0] / 1e9:.3f} to {RANGE_HZ[1] / 1e9:.3f} GHz widened by {100 * drift:.2f}% of drift "
        f"({dcobench.DRIFT_SUPPLY * 1e3:.0f} mV, {dcobench.DRIFT_TEMPERATURE:.0f} K) to {low / 1e9:.4f} to {high / 1e9:.4f} GHz")

    table = {}
    for band, fine, f in dco_result["points"]:
        table.setdefault(band, {})[fine] = f
    lock_table = table[dco_result["band"]]
    centres = dict(dco_result["centres"])
    for band, rows in table.items():
        centres[band] = rows[FINE_CENTRE]
    ends = blockmath.band_ends_estimate(centres, lock_table[0] / lock_table[FINE_CENTRE],
                                        lock_table[FINE_TOP] / lock_table[FINE_CENTRE], BAND_TOP)
    wanted = blockmath.reaching_bands(ends, low, high)
    if not wanted:
        raise BlockError(f"no band is predicted to reach {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    bands = list(range(max(0, wanted[0] - 1), min(BAND_TOP, wanted[-1] + 1) + 1))

    # the table's bands close the range as well, but are not measured again
    known = {b: (rows[0], rows[FINE_TOP]) for b, rows in table.items()}
    swept = {}
    for attempt in range(RANGE_ROUNDS):
        bands = [b for b in bands if b not in known and b not in swept]
        if bands:
            log(f"DCO range run {attempt}: {len(bands)} bands from {bands[0]} to {bands[-1]}")
            swept.update(cpu.measure("dco range", range_runs, corner, folder, bands, ends, f"range{attempt}_"))
        measured = {**known, **{b: (rows[0], rows[FINE_TOP]) for b, rows in swept.items()}}
        more = blockmath.open_ends(measured, low, high, BAND_TOP)
        if not more:
            break
        bands = sorted({b for edge in more for b in range_extension(ends, measured, edge, low, high)})
    else:
        raise BlockError(f"the DCO range did not close in {RANGE_ROUNDS} rounds of bands")

    needed = blockmath.reaching_bands(measured, low, high)
    if not needed:
        raise BlockError(f"no measured band reaches into {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    extra = [(b, code, swept[b][code]) for b in sorted(swept) for code in RANGE_CODES]
    if needed[0] == 0 and measured[0][0] > low:
        log(f"DCO band 0 starts at {measured[0][0] / 1e9:.4f} GHz, above the widened range")
    if needed[-1] == BAND_TOP and measured[BAND_TOP][1] < high:
        log(f"DCO band {BAND_TOP} ends at {measured[BAND_TOP][1] / 1e9:.4f} GHz, below the widened range")
    log(f"DCO range: bands {needed[0]} to {needed[-1]} reach into it ({len(needed)} bands); bands "
        f"{min(measured)} to {max(measured)} listed, {len(swept)} of them from the range runs")
    return {"low": low, "high": high, "drift": drift, "needed": needed, "listed": sorted(measured),
            "points": extra}


# DCO bands of the FCWs the model bench runs

def fine_for_frequency(table, hz):
    """The loop model's fine code for hz in one band's table {code: Hz}: the whole code whose
    interpolated frequency is nearest, the lower code on a tie."""
    codes = sorted(table)
    values = [table[code] for code in codes]
    place = float(np.interp(hz, values, codes))
    low = int(min(max(math.floor(place), 0), FINE_TOP - 1))
    errors = [abs(float(np.interp(code, codes, values)) - hz) for code in (low, low + 1)]
    return low if errors[0] <= errors[1] else low + 1


def model_band(tables, hz):
    """The band the loop model presets for hz among tables {band: {code: Hz}}, as its band_for
    does: of the bands whose fine range holds hz, the one whose fine code for it is nearest the
    centre code, the lower band on a tie. None when no band holds hz."""
    best, nearest = None, None
    for band in sorted(tables):
        table = tables[band]
        if not table[min(table)] <= hz <= table[max(table)]:
            continue
        distance = abs(fine_for_frequency(table, hz) - FINE_CENTRE)
        if best is None or distance < nearest:
            best, nearest = band, distance
    return best


def centre_bracket(centres, hz, top=BAND_TOP):
    """The band whose centre code runs at or below hz with the next band above it, when both
    are among centres {band: Hz}, or else the one band still needed to close the bracket
    (0 and top close their own ends): (pair or None, needed band or None)."""
    below = [band for band, f in centres.items() if f <= hz]
    if not below:
        lowest = min(centres)
        return ((0, 0), None) if lowest == 0 else (None, lowest - 1)
    low = max(below)
    if low == top or low + 1 in centres:
        return (low, min(low + 1, top)), None
    return None, low + 1


def check_band_order(tables):
    """Every listed band runs faster than the listed band below it at each code both hold."""
    bands = sorted(tables)
    for lower, upper in zip(bands, bands[1:]):
        for code in sorted(set(tables[lower]) & set(tables[upper])):
            if not tables[upper][code] > tables[lower][code]:
                raise BlockError(f"band {upper} runs at {tables[upper][code] / 1e9:.6f} GHz at fine {code}, "
                                 f"not above band {lower} ({tables[lower][code] / 1e9:.6f} GHz)")


def measure_fcw_bands(corner, folder, dco_result, fcws, cpu):
    """The band the loop model runs each of fcws on, and the bands either side of it, at the
    fine codes 0, centre and top.

    A band's fine code for a frequency falls as the band rises, so the band the model picks is one
    of the two whose centre codes run either side of the target, and with both of them listed it
    picks the band it would pick from every band. The first round measures the bands predicted
    from the searched centres and the lock band's span, as measure_range does; later rounds add
    the bands either side of the model's pick from what was measured and any band a bracket
    still lacks. Bands that the table runs measured keep those figures.
    """
    folder = Path(folder)
    tables = {}
    for band, fine, f in dco_result["points"]:
        tables.setdefault(band, {})[fine] = f
    centres = dict(dco_result["centres"])
    for band, rows in tables.items():
        centres[band] = rows[FINE_CENTRE]
    lock_table = tables[dco_result["band"]]
    low_share = lock_table[0] / lock_table[FINE_CENTRE]
    high_share = lock_table[FINE_TOP] / lock_table[FINE_CENTRE]
    targets = {fcw: fcw * REFERENCE_HZ for fcw in fcws}
    known = set(tables)
    swept = {}
    for attempt in range(RANGE_ROUNDS + 1):
        ends = blockmath.band_ends_estimate(centres, low_share, high_share, BAND_TOP)
        predicted = {b: {0: fmin, FINE_CENTRE: fmin / low_share, FINE_TOP: fmax} for b, (fmin, fmax) in ends.items()}
        measured_centres = {band: rows[FINE_CENTRE] for band, rows in tables.items()}
        wanted = set()
        for hz in targets.values():
            pick = model_band(tables, hz) if attempt else None
            if pick is None:
                pick = model_band(predicted, hz)
            if pick is None:
                raise BlockError(f"no band is predicted to hold {hz / 1e9:.6f} GHz")
            wanted |= {b for b in (pick - 1, pick, pick + 1) if 0 <= b <= BAND_TOP}
            _, needed = centre_bracket(measured_centres, hz) if attempt else (None, None)
            if needed is not None:
                wanted.add(needed)
        bands = sorted(wanted - set(tables))
        if not bands:
            break
        if attempt == RANGE_ROUNDS:
            raise BlockError(f"the bands of FCW {', '.join(f'{fcw:g}' for fcw in fcws)} did not close in "
                             f"{RANGE_ROUNDS} rounds (bands {bands} still wanted)")
        log(f"DCO bands of the FCWs, run {attempt}: bands {', '.join(map(str, bands))}")
        found = cpu.measure("dco bands", range_runs, corner, folder, bands, ends, f"bands{attempt}_")
        swept.update(found)
        for band, rows in found.items():
            tables[band] = dict(rows)
            centres[band] = rows[FINE_CENTRE]

    check_band_order(tables)
    measured_centres = {band: rows[FINE_CENTRE] for band, rows in tables.items()}
    picks = {}
    for fcw, hz in targets.items():
        pick = model_band(tables, hz)
        pair, _ = centre_bracket(measured_centres, hz)
        if pick is None or pair is None or pick not in pair:
            raise BlockError(f"FCW {fcw:g}: the listed bands do not bracket {hz / 1e9:.6f} GHz at the centre code "
                             f"around the band the model picks ({pick})")
        picks[fcw] = pick
        log(f"DCO at FCW {fcw:.6f} ({hz / 1e9:.6f} GHz): the model runs on band {pick} at fine "
            f"{fine_for_frequency(tables[pick], hz)}; bands {pair[0]} and {pair[1]} run either side of it at the "
            f"centre code and both are listed, so every band gives the same pick")
    log(f"DCO bands of the FCWs: {len(swept)} bands from the range runs, {len(known)} from the table runs")
    points = [(band, code, swept[band][code]) for band in sorted(swept) for code in RANGE_CODES]
    return {"points": points, "listed": sorted(tables), "picks": picks}


def measure_sensitivity(corner, folder, band, fine, cpu):
    """Supply and temperature gain at one point, from copies of the corner's header."""
    headers = [shifted_header(corner.header, folder, "vdd_high", supply=SUPPLY_STEP),
               shifted_header(corner.header, folder, "vdd_low", supply=-SUPPLY_STEP),
               shifted_header(corner.header, folder, "temp_high", temperature=TEMPERATURE_STEP)]
    point = [[dcochar.Point(band, fine, 0, 0)]]

    def one(index):
        return dco_runs(corner, folder, point, SENSITIVITY, f"sense{index}_", headers[index])[0][0]

    def all_three():
        return ngrun.map_runs(one, range(3), JOBS)

    high, low, hot = cpu.measure("dco sensitivity", all_three)
    kvdd = (high - low) / (2 * SUPPLY_STEP)
    ktemp = (hot - 0.5 * (high + low)) / TEMPERATURE_STEP
    log(f"DCO at band {band} fine {fine}: {kvdd / 1e6:.1f} MHz/V over vdd +-{SUPPLY_STEP * 1e3:.0f} mV, "
        f"{ktemp / 1e3:.1f} kHz/K over +{TEMPERATURE_STEP:.0f} K")
    return {"kvdd": kvdd, "ktemp": ktemp}


# DTC

def measure_dtc(corner, target, folder, cpu, lsb_guess=None):
    """Delay of every code from 0 to ceil(K) + 8, K = T_V / LSB, in one transient, with the range
    from codes 0 and 511 simulated in the same run and the tap and fine parts the table is built from.

    The DTC runs at dtcchar's own step (2 ps), the one its tap decomposition is checked at: at the
    DCO's 3.6 ps the check codes missed the sum of their parts by up to 2.9 ps at ff.
    """
    folder = Path(folder)
    period = 1.0 / target
    ends = [0, 256]
    probe = cpu.measure("dtc", dtcchar.measure, corner.header, corner.netlist, str(folder / "probe"), ends,
                        max_step=dtcchar.MAX_STEP)
    if lsb_guess is None:
        lsb_guess = (probe[1] - probe[0]) / (ends[1] - ends[0])
    # cycles as long as each code needs, as the dtc bench runs them
    timing = dtcchar.fitted_timing(probe[0], (probe[1] - probe[0]) / (ends[1] - ends[0]))
    # a few codes past the guess, because the gain fitted over every code differs from two codes
    top = min(2 ** dtcchar.BITS - 1, math.ceil(period / lsb_guess) + 16)
    codes = list(range(top + 1))
    try:
        result = cpu.measure("dtc", dtcchar.checked_characterise, corner.header, corner.netlist, str(folder),
                             codes, max_step=dtcchar.MAX_STEP, timing=timing)
    except waveform.EdgeError as error:
        raise BlockError(f"DTC run failed: {error}") from None
    delays = result.delays
    run = result.run
    full_scale = run.delays[run.codes.index(2 ** dtcchar.BITS - 1)] - run.delays[run.codes.index(0)]
    offset, lsb = dtcchar.fit_gain(codes, delays)
    k = period / lsb
    if math.ceil(k) + 8 > top:
        raise BlockError(f"DTC gain K {k:.1f} needs codes past {top}")
    log(f"DTC: LSB {lsb * 1e12:.4f} ps, K {k:.2f} codes a DCO period, codes 0 to {top} measured "
        f"at a {dtcchar.MAX_STEP * 1e12:g} ps maximum step")
    return {"codes": codes, "delays": list(delays), "lsb": lsb, "k": k, "range": full_scale, "parts": result.parts}


# DCO kicks and ring noise

def kicked_netlist(corner, folder, kicks, charges):
    """Copy of the netlist with a train of current pulses into the first ring node."""
    text = Path(corner.netlist).read_text()
    body = subckt_body(text, DCO_SUBCKT)
    points = ["0 0"]
    for at, charge in zip(kicks, charges):
        level = charge / (KICK_FLAT + KICK_EDGE)
        points += [f"{at:.6e} 0", f"{at + KICK_EDGE:.6e} {level:.6e}", f"{at + KICK_EDGE + KICK_FLAT:.6e} {level:.6e}",
                   f"{at + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    source = f"Ikick vss {RING_NODES[0]} pwl(" + " ".join(points) + ")\n"
    end = body.rfind(".ends")
    path = Path(folder) / "kicked_netlist.sp"
    path.write_text(text.replace(body, body[:end] + source + body[end:]))
    return str(path)


def kick_schedule(start, period):
    """Kick times and charges: full kicks at evenly spread phases, then half kicks at four of them."""
    phases = [(j + 0.5) / KICKS_FULL for j in range(KICKS_FULL)]
    halves = [phases[j] for j in range(1, KICKS_FULL, KICKS_FULL // KICKS_HALF)]
    times, charges = [], []
    for k, phase in enumerate(phases + halves):
        times.append(start + period * (KICK_SPACING * k + 1 + phase))
        charges.append(KICK_CHARGE if k < KICKS_FULL else KICK_CHARGE / 2)
    return np.array(times), np.array(charges)


def ring_names():
    stage = RING_STAGE
    return [f"v(x{DCO_SUBCKT}.{stage['input']})", f"v(x{DCO_SUBCKT}.{stage['output']})",
            f"v(x{DCO_SUBCKT}.{stage['top']})"]


def kick_deck(corner, folder, point, kicks, charges, stop):
    netlist = kicked_netlist(corner, folder, kicks, charges)
    timing = dco_timing(settle=KICK_SETTLE, window=stop - KICK_SETTLE, hold=0.0)
    text = dcochar.deck_text(corner.header, netlist, [point], timing, corner.vdd, "kicks.data")
    saved = " ".join(ring_names())
    text, saves = re.subn(r"^\.save .*$", f".save {saved}", text, flags=re.M)
    text, writes = re.subn(r"^wrdata .*$", f"wrdata kicks.data {saved}", text, flags=re.M)
    if saves != 1 or writes != 1:
        raise BlockError("the DCO deck no longer has one .save and one wrdata line to extend")
    return text


def measure_isf(corner, folder, band, fine, period, cpu):
    """Gamma(x)/q_max of the first ring node from charge kicks in one free-running transient."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kicks, charges = kick_schedule(KICK_SETTLE, period)
    stop = kicks[-1] + (KICK_SPACING + 2) * period
    point = dcochar.Point(band, fine, 0, 0)
    cpu.measure("dco kicks", run_deck, folder / "kicks.sp", kick_deck(corner, folder, point, kicks, charges, stop))
    # Edges of the stage's input rather than of ckv, whose edges the counter's load moves by
    # about 1e-4 of a period on alternate cycles.
    time_axis, vectors = waveform.read_wrdata(folder / "kicks.data", ring_names())
    edges = waveform.crossings(time_axis, vectors[ring_names()[0]], corner.vdd / 2)
    edges = edges[edges > KICK_SETTLE * 0.9 + period]
    shifts, measured_period = blockmath.kick_phase_shifts(edges, kicks, skip=1)
    phases = blockmath.kick_phases(edges, kicks)
    isf = blockmath.isf_per_charge(shifts, measured_period, 1.0) / charges
    full = slice(0, KICKS_FULL)
    paired = blockmath.resample_cycle(phases[full], isf[full], phases[KICKS_FULL:])
    scale = np.max(np.abs(isf[full]))
    linearity = np.max(np.abs(isf[KICKS_FULL:] - paired)) / scale
    log(f"ISF from {KICKS_FULL} kicks of {KICK_CHARGE * 1e15:.1f} fC on {RING_NODES[0]}: Gamma/q_max rms "
        f"{np.sqrt(np.mean(isf[full] ** 2)):.4g} rad/C, mean {np.mean(isf[full]):.4g} rad/C, "
        f"halved kicks differ by at most {linearity * 100:.1f}% of the peak")
    if linearity > 0.2:
        raise BlockError(f"kicks of {KICK_CHARGE * 1e15:.1f} fC are not small enough to be linear "
                         f"(halving them moves Gamma by {linearity * 100:.0f}% of its peak)")
    for phase, value, shift in sorted(zip(phases[full], isf[full], shifts[full])):
        log(f"  kick at phase {phase:.3f}: edge moved {shift * 1e15:+.1f} fs, Gamma/q_max {value:+.4g} rad/C")

    # one clean cycle before the first kick gives the bias points for the noise
    before = edges[edges < kicks[0]]
    if before.size < 2:
        raise BlockError("no whole DCO cycle before the first kick")
    start, end = before[-2], before[-1]
    bias_phases = np.arange(NOISE_PHASES) / NOISE_PHASES
    instants = start + bias_phases * (end - start)
    bias = {name: np.interp(instants, time_axis, vectors[name]) for name in ring_names()}
    return {"phases": phases[full], "isf": isf[full], "period": measured_period, "linearity": linearity,
            "bias_phases": bias_phases, "bias": bias}


def split_stage(netlist_text):
    """The ring stage with its PMOS and NMOS sides on separate output nodes (outp, outn), so
    that each side's noise current is sensed on its own."""
    stage = RING_STAGE
    body = subckt_body(netlist_text, stage["subckt"]).splitlines()
    header, lines = body[0].split(), []
    ports = header[2:2 + len(stage["ports"])]
    if tuple(ports) != stage["ports"]:
        raise BlockError(f"{stage['subckt']} has ports {ports}, expected {stage['ports']}")
    out = stage["ports"][1]
    sides = set()
    for line in body[1:-1]:
        words = line.split()
        if words and words[0][0] in "Nn" and out in words[1:5]:
            side = "outp" if "pmos" in line.lower() else "outn" if "nmos" in line.lower() else None
            if side is None:
                raise BlockError(f"cannot tell the side of {words[0]} in {stage['subckt']}")
            sides.add(side)
            words[1:5] = [side if word == out else word for word in words[1:5]]
            line = " ".join(words)
        lines.append(line)
    if sides != {"outp", "outn"}:
        raise BlockError(f"{stage['subckt']} does not drive {out} from both sides")
    ports = [port for port in stage["ports"] if port != out]
    head = f".subckt meas_stage {ports[0]} outp outn {' '.join(ports[1:])} " + " ".join(header[2 + len(stage["ports"]):])
    return "\n".join([head] + lines + [".ends meas_stage"])


def ring_noise_deck(corner, biases, width, phases):
    names = ring_names()
    netlist_text = Path(corner.netlist).read_text()
    lines = [f"* {RING_STAGE['subckt']} noise current of each side at {len(phases)} points of the cycle",
             f".include {os.path.abspath(corner.header)}", f".include {os.path.abspath(corner.netlist)}",
             split_stage(netlist_text), ""]
    for j in range(len(phases)):
        vin, vout, vtop = (biases[name][j] for name in names)
        lines += [f"Vin{j} in{j} 0 dc {vin:.6f} ac 1", f"Vtop{j} top{j} 0 dc {vtop:.6f}",
                  f"Vholdp{j} outp{j} 0 dc {vout:.6f}", f"Hsensep{j} sp{j} 0 Vholdp{j} 1",
                  f"Vholdn{j} outn{j} 0 dc {vout:.6f}", f"Hsensen{j} sn{j} 0 Vholdn{j} 1",
                  f"Xstage{j} in{j} outp{j} outn{j} top{j} 0 meas_stage w={width:g}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    plot = 1
    for j in range(len(phases)):
        for side in ("p", "n"):
            lines += [f"noise v(s{side}{j}) Vin{j} {NOISE_SWEEP}", f"setplot noise{plot}",
                      f"wrdata ring_noise{side}{j}.data onoise_spectrum"]
            plot += 2
    lines += [f"echo {ngrun.FINISHED}", ".endc", ".end", ""]
    return "\n".join(lines)


def waveform_table(path, name):
    """frequency and one vector of a wrdata file from a noise plot."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"{path}: {error}") from None
    if len(header) != 2 or header[1].lower() != name or rows.shape[1] != 2 or rows.shape[0] < 10:
        raise BlockError(f"{path}: expected frequency and {name}, found {header} with {rows.shape[0]} rows")
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 0] <= 0) or np.any(np.diff(rows[:, 0]) <= 0):
        raise BlockError(f"{path}: garbled noise table")
    return rows[:, 0], rows[:, 1]


def measure_ring_noise(corner, folder, isf, cpu):
    """Phase noise of the free-running DCO from the ISF and the ring stage's noise current."""
    folder = Path(folder)
    width = subckt_param(Path(corner.netlist).read_text(), DCO_SUBCKT, RING_STAGE["width_param"])
    text = ring_noise_deck(corner, isf["bias"], width, isf["bias_phases"])
    cpu.measure("dco noise", run_deck, folder / "ring_noise.sp", text)
    white = np.zeros(len(isf["bias_phases"]))
    flicker = {"p": np.zeros_like(white), "n": np.zeros_like(white)}
    for j in range(white.size):
        for side in flicker:
            frequency, density = waveform_table(folder / f"ring_noise{side}{j}.data", "onoise_spectrum")
            w, k = blockmath.fit_white_flicker(frequency, density ** 2)
            white[j] += w
            flicker[side][j] = k
    isf_bias = blockmath.resample_cycle(isf["phases"], isf["isf"], isf["bias_phases"])
    level = blockmath.phase_noise_white(isf_bias, white, NOISE_OFFSET_HZ, nodes=len(RING_NODES))
    corner_hz = blockmath.flicker_corner(isf_bias, white, list(flicker.values()))
    device_corner = np.mean(flicker["p"] + flicker["n"]) / np.mean(white)
    log(f"ring stage noise current over the cycle: white {np.sqrt(white.min()) * 1e12:.3g} to "
        f"{np.sqrt(white.max()) * 1e12:.3g} pA/rtHz, device flicker corner {device_corner / 1e6:.3g} MHz "
        f"on average ({NOISE_NOTE})")
    log(f"DCO phase noise from white FM {level:.1f} dBc/Hz at 1 MHz, 1/f^3 corner {corner_hz / 1e3:.1f} kHz, "
        f"{len(RING_NODES)} nodes alike, ring stage devices only ({NOISE_NOTE})")
    return {"white_dbc": level, "flicker_corner": corner_hz, "device_corner": device_corner}


# sampler through the DCO's output stage

STAND_IN_INVERTER = """.subckt meas_inv vdd vss a y fins=2
N1 y a vdd vdd pmos_rvt l=20n nfin={fins} asej={fins*9.2e-16} adej={fins*9.2e-16} psej={fins*6.8e-8} pdej={fins*6.8e-8}
N2 y a vss vss nmos_rvt l=20n nfin={fins} asej={fins*9.2e-16} adej={fins*9.2e-16} psej={fins*6.8e-8} pdej={fins*6.8e-8}
.ends meas_inv"""

SAMPLER_SAVES = ["v(ckv)", "v(ckvb)", "v(fref_d)", "v(q)"] + [f"v(xsampler.{node})" for node in SAMPLER_LATCH]


def sampler_deck(corner, period, fref_falls, stop):
    """Sampler, counter and output buffer on the DCO's output stage; a ring-node edge drives the
    stage, and fref_d comes through inverters sized like the DTC's output."""
    vdd = corner.vdd
    edge = RING_EDGE_SHARE * period
    points = [f"0 {vdd}"]
    for fall in fref_falls:
        rise = fall + TEST_CYCLES / 2 * period
        points += [f"{fall:.6e} {vdd}", f"{fall + FREF_EDGE:.6e} 0", f"{rise:.6e} 0", f"{rise + FREF_EDGE:.6e} {vdd}"]
    chain = ["fref_src_r"] + [f"fref_{k}" for k in range(1, len(DTC_OUTPUT_FINS))] + ["fref_d"]
    lines = [
        "* sampler decisions through the DCO output stage with the loop's loads",
        f".include {os.path.abspath(corner.header)}",
        f".include {os.path.abspath(corner.netlist)}",
        ".options method=trap",
        STAND_IN_INVERTER,
        "",
        "Vdd vdd 0 {vdd}",
        f"Vring ring_src 0 pulse(0 {{vdd}} 0 {edge:.6e} {edge:.6e} {period / 2 - edge:.6e} {period:.6e})",
        f"Rring ring_src r {RING_SOURCE_OHMS:g}",
        f"X{OUTSTAGE} " + " ".join(OUTSTAGE_PORTS) + f" {OUTSTAGE}",
        "",
        "* fref_d as the DTC's output stage drives it",
        "Vfref fref_src 0 pwl(" + " ".join(points) + ")",
        f"Rfref fref_src fref_src_r {RING_SOURCE_OHMS:g}",
    ]
    for k, fins in enumerate(DTC_OUTPUT_FINS):
        lines.append(f"Xfref{k} vdd 0 {chain[k]} {chain[k + 1]} meas_inv fins={fins}")
    lines += [
        "",
        "Xsampler " + " ".join(SAMPLER_PORTS) + " sampler",
        "Xcounter " + " ".join(COUNTER_PORTS) + " counter",
        "Xoutbuf " + " ".join(OUTBUF_PORTS) + " outbuf",
        "Vhigh high 0 {vdd}",
        "Rrst high rst_n 200",
        "Ren high out_en 200",
        f"Cckout ckout 0 {OUTBUF_LOAD:g}",
    ]
    for node in ("q", "ckr", "cnt0", "cnt1", "cnt2", "cnt3", "cnt4", "cnt5", "ckv8"):
        lines.append(f"C{node} {node} 0 {{{LOGIC_LOAD:g}+wire_cap}}")
    for node in ["r", "ckv", "ckvb", "rst_n", "out_en"] + chain[:-1] + ["fref_d"]:
        lines.append(f"Cw_{node} {node} 0 {{wire_cap}}")
    saved = " ".join(SAMPLER_SAVES)
    lines += [
        "",
        f".tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {saved}",
        "run",
        f"wrdata sampler.data {saved}",
        f"echo {ngrun.FINISHED}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def nearest(times, instants):
    times = np.asarray(times)
    index = np.clip(np.searchsorted(times, instants), 1, times.size - 1)
    left, right = times[index - 1], times[index]
    return np.where(np.abs(instants - left) <= np.abs(right - instants), left, right)


def first_above(time_axis, value, level, after):
    """First instant after `after` at which value reaches level, linearly interpolated."""
    index = np.nonzero((time_axis > after) & (value >= level))[0]
    if index.size == 0 or index[0] == 0:
        return None
    k = index[0]
    return time_axis[k - 1] + (level - value[k - 1]) / (value[k] - value[k - 1]) * (time_axis[k] - time_axis[k - 1])


def sampler_waveforms(corner, time_axis, vectors, period, count):
    """Timing error, decision and decision time of every test, and the edges of ckv and ckvb."""
    half = corner.vdd / 2
    ckv_up = waveform.crossings(time_axis, vectors["v(ckv)"], half)
    ckvb_down = waveform.crossings(time_axis, vectors["v(ckvb)"], half, rising=False)
    fref_up = waveform.crossings(time_axis, vectors["v(fref_d)"], half)
    if fref_up.size != count:
        raise BlockError(f"{fref_up.size} fref_d edges for {count} tests")
    if ckv_up.size < WARMUP_CYCLES + TEST_CYCLES * count - 2:
        raise BlockError(f"only {ckv_up.size} ckv edges in the sampler run")
    errors = nearest(ckv_up, fref_up) - fref_up
    # q is read just before the next test's fref_d edge (the last test's at the end of the run),
    # because a decision near the offset can take over a DCO period to reach q
    readout = np.append(fref_up[1:], time_axis[-1]) - READ_MARGIN
    q = np.interp(readout, time_axis, vectors["v(q)"])
    if np.any(np.abs(q - half) < 0.6 * half):
        raise BlockError("q was not at a full level when read")
    decisions = (q > half).astype(int)
    split = np.abs(vectors[f"v(xsampler.{SAMPLER_LATCH[0]})"] - vectors[f"v(xsampler.{SAMPLER_LATCH[1]})"])
    # A decision near the offset may take over a DCO period, or stall with the latch parted by a
    # quarter of the supply until the next reset (seen at ss), and q then holds what the loop would
    # read. Both count as slow decisions, timed up to the read, for the metastable window; a run in
    # which no latch decision is seen fails.
    times, decided = [], 0
    for edge, read in zip(fref_up, readout):
        at = first_above(time_axis, split, half, edge)
        if at is None or at > read:
            at = read
        else:
            decided += 1
        times.append(at - edge)
    if not decided:
        raise BlockError("the latch decided on no test of the run before q was read")
    return errors, decisions, np.array(times), ckv_up, ckvb_down


def crossing_point(time_axis, ckv, ckvb, edges, period):
    """Voltage and differential slope where ckv and ckvb cross around each rising ckv edge."""
    difference = ckv - ckvb
    levels, slopes = [], []
    for edge in edges:
        window = (time_axis > edge - period / 4) & (time_axis < edge + period / 4)
        t, d = time_axis[window], difference[window]
        up = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
        if up.size != 1:
            continue
        k = up[0]
        at = t[k] + -d[k] / (d[k + 1] - d[k]) * (t[k + 1] - t[k])
        levels.append(np.interp(at, time_axis, ckv))
        slopes.append((d[k + 1] - d[k]) / (t[k + 1] - t[k]))
    if len(levels) < 3:
        raise BlockError("ckv and ckvb do not cross cleanly")
    return float(np.median(levels)), float(np.median(slopes))


def measure_sampler(corner, folder, target, cpu):
    """Offset, skew, decision times and the edges at the sampler's inputs, by rounds of decisions."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    period = 1.0 / target
    state = {"shift": 0.0, "round": 0, "errors": [], "times": []}

    def decide(requested):
        requested = np.asarray(requested, float)
        count = requested.size
        starts = (WARMUP_CYCLES + TEST_CYCLES * np.arange(count)) * period
        falls = starts + state["shift"] - requested
        stop = starts[-1] + (TEST_CYCLES + 0.5) * period
        stem = folder / f"sampler{state['round']}"
        stem.mkdir(exist_ok=True)
        cpu.measure("sampler", run_deck, stem / "sampler.sp", sampler_deck(corner, period, falls, stop))
        time_axis, vectors = waveform.read_wrdata(stem / "sampler.data", SAMPLER_SAVES)
        errors, decisions, times, ckv_up, ckvb_down = sampler_waveforms(corner, time_axis, vectors, period, count)
        state.update(round=state["round"] + 1, time_axis=time_axis, vectors=vectors, ckv_up=ckv_up,
                     ckvb_down=ckvb_down)
        state["errors"] += list(errors)
        state["times"] += list(times)
        log(f"sampler round {state['round']}: e from {errors.min() * 1e12:+.4f} to {errors.max() * 1e12:+.4f} ps, "
            f"{int(decisions.sum())} of {count} decisions 1")
        return errors, decisions

    requested = (np.arange(FIRST_TESTS) / FIRST_TESTS - 0.5) * period
    errors, decisions = decide(requested)
    state["shift"] = float(np.median(wrap(errors - requested, period)))
    inside = np.abs(errors) < 0.4 * period
    lo, hi, _ = blockmath.decision_bracket(errors[inside], decisions[inside])
    offset, half_width = blockmath.bisect_offset(decide, lo, hi, OFFSET_TESTS, OFFSET_RESOLUTION, OFFSET_ROUNDS,
                                                 MIXED_SPAN)

    ckv_up, ckvb_down = state["ckv_up"], state["ckvb_down"]
    settled = ckv_up[ckv_up > WARMUP_CYCLES * period]
    skew = float(np.median(nearest(ckvb_down, settled) - settled))
    vectors, time_axis = state["vectors"], state["time_axis"]
    level, slope = crossing_point(time_axis, vectors["v(ckv)"], vectors["v(ckvb)"], settled, period)
    errors_all, times_all = np.array(state["errors"]), np.array(state["times"])
    window = blockmath.slow_span(errors_all, times_all, period / 2)
    integration = float(np.median(times_all[np.abs(errors_all - offset) > REGENERATION_SPAN]))
    for error, taken in sorted(zip(errors_all, times_all), key=lambda pair: abs(pair[0] - offset))[:10]:
        log(f"  decision at e - offset {(error - offset) * 1e12:+.4f} ps took {taken * 1e12:.2f} ps")
    log(f"sampler offset {offset * 1e12:+.4f} ps (bracket +-{half_width * 1e12:.4f} ps), ckvb-ckv skew "
        f"{skew * 1e12:+.3f} ps, crossing at {level:.3f} V with {slope * 1e-12:.4f} V/ps across ckv-ckvb, "
        f"decisions farther than {REGENERATION_SPAN * 1e12:.0f} ps take {integration * 1e12:.1f} ps, "
        f"decisions slower than half a period span {window * 1e12:.3f} ps of e")
    return {"offset": offset, "resolution": half_width, "skew": skew, "cross_level": level, "cross_slope": slope,
            "integration": integration, "metastable": window}


def wrap(values, period):
    return (np.asarray(values) + period / 2) % period - period / 2


def sampler_noise_deck(corner, fref_levels):
    """.noise of the latch's differential node, the inputs at the DC level that puts the
    input pair's gates at mid-supply, where they cross during a decision."""
    lines = ["* sampler input noise with ckv and ckvb where the input pair's gates cross",
             f".include {os.path.abspath(corner.header)}", f".include {os.path.abspath(corner.netlist)}",
             ".options rshunt=1e7", "", "Vdd vdd 0 {vdd}"]
    for j, fref in enumerate(fref_levels):
        lines += [f"Vckv{j} ckv{j} 0 dc 0 ac 1", f"Vckvb{j} ckvb{j} 0 dc 0",
                  f"Vfref{j} fref_d{j} 0 dc {fref:.6f}",
                  f"Xsampler{j} vdd 0 ckv{j} ckvb{j} fref_d{j} q{j} ckr{j} sampler",
                  f"Cq{j} q{j} 0 {LOGIC_LOAD:g}", f"Cckr{j} ckr{j} 0 {LOGIC_LOAD:g}"]
    a, b = SAMPLER_LATCH
    half = corner.vdd / 2
    # The level comes from a bisection of single operating points. A DC sweep lost its
    # operating point in the steep part of the input inverters at ss_0p665v_125c.
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"let lo = {0.3 * corner.vdd:.6f}", f"let hi = {0.7 * corner.vdd:.6f}", "let step = 0",
              f"while step lt {LEVEL_STEPS}", "  let level = (lo + hi)/2", "  alter Vckv0 dc = $&level", "  op",
              f"  if v(xsampler0.{SAMPLER_GATE}) gt {half:.6f}", "    let hi = level", "  else", "    let lo = level",
              "  end", "  destroy all", "  let step = step + 1", "end", "print level"]
    for j in range(len(fref_levels)):
        lines += [f"alter Vckv{j} dc = $&level", f"alter Vckvb{j} dc = $&level"]
    for j in range(len(fref_levels)):
        lines += [f"noise v(xsampler{j}.{a}, xsampler{j}.{b}) Vckv{j} {NOISE_SWEEP}", f"setplot noise{2 * j + 1}",
                  f"wrdata sampler_noise{j}.data inoise_spectrum"]
    lines += [f"echo {ngrun.FINISHED}", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_sampler_noise(corner, folder, sampler, cpu):
    """Input-referred time noise: the white input noise density from .noise, over the noise
    bandwidth of an integration as long as a clear decision takes, with the flicker part
    over the jitter band, divided by the slope of ckv - ckvb at their crossing. Above a few GHz the
    input's gain to the latch falls and the referred density rises, so the white level is fitted
    below SAMPLER_FLAT_HZ."""
    folder = Path(folder)
    fref_levels = [corner.vdd, 0.75 * corner.vdd]
    text = sampler_noise_deck(corner, fref_levels)
    output = cpu.measure("sampler noise", run_deck, folder / "sampler_noise.sp", text)
    match = re.search(r"^level\s*=\s*([0-9.eE+-]+)", output, re.M)
    if not match:
        raise BlockError("the sampler noise run found no input level that centres the input pair")
    bandwidth = 1.0 / (2.0 * sampler["integration"])
    results = []
    for j, fref in enumerate(fref_levels):
        frequency, density = waveform_table(folder / f"sampler_noise{j}.data", "inoise_spectrum")
        flat = frequency <= SAMPLER_FLAT_HZ
        white, flicker = blockmath.fit_white_flicker(frequency[flat], density[flat] ** 2)
        voltage = math.sqrt(white * bandwidth + flicker * math.log(JITTER_BAND[1] / JITTER_BAND[0]))
        results.append(blockmath.jitter_from_voltage(voltage, sampler["cross_slope"]))
        log(f"sampler input noise with ckv and ckvb at {float(match.group(1)):.4f} V and fref_d at {fref:.3f} V: "
            f"{math.sqrt(white) * 1e9:.2f} nV/rtHz white, flicker corner {flicker / white / 1e3:.0f} kHz, "
            f"{voltage * 1e6:.1f} uV rms over {bandwidth / 1e9:.1f} GHz, {results[-1] * 1e15:.1f} fs rms "
            f"({NOISE_NOTE})")
    return max(results)


# DTC time noise

def dtc_noise_deck(corner, fins):
    return "\n".join([
        "* DTC stage noise: a self-biased stage for the noise, a short chain for the edge",
        f".include {os.path.abspath(corner.header)}", f".include {os.path.abspath(corner.netlist)}",
        ".options method=trap", "",
        "Vdd vdd 0 dc {vdd} ac 1",
        f"Xbias vdd 0 mid mid {DTC_STAGE} fins={fins}",
        f"Xbias_load vdd 0 mid mid_load {DTC_STAGE} fins={fins}",
        "Cw_mid mid 0 {wire_cap}", "Cw_mid_load mid_load 0 {wire_cap}",
        f"Vin in_src 0 pulse(0 {{vdd}} 100p {FREF_EDGE:g} {FREF_EDGE:g} 400p 1n)",
        "Rin in_src n0 200",
        *[f"Xchain{k} vdd 0 n{k} n{k + 1} {DTC_STAGE} fins={fins}" for k in range(5)],
        *[f"Cw_n{k} n{k} 0 {{wire_cap}}" for k in range(6)],
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"noise v(mid) Vdd {NOISE_SWEEP.replace('1e3', '1e5')}", "setplot noise2",
        "wrdata dtc_noise_total.data onoise_total",
        "setplot const",
        f"tran {MAX_STEP:.4e} 1n 0 {MAX_STEP:.4e}",
        "wrdata dtc_chain.data v(n1) v(n2) v(n3)",
        f"echo {ngrun.FINISHED}", ".endc", ".end", ""])


def measure_dtc_noise(corner, folder, dtc, target, cpu, fins=2):
    """Bound on the DTC's time noise an edge: the whole noise voltage of a self-biased stage over
    its edge slope, added in power over the stages an edge passes at the mean code in lock."""
    folder = Path(folder)
    cpu.measure("dtc noise", run_deck, folder / "dtc_noise.sp", dtc_noise_deck(corner, fins))
    try:
        with open(folder / "dtc_noise_total.data") as handle:
            handle.readline()
            total = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlockError(f"DTC noise total: {error}") from None
    if total.shape[1] != 2 or not np.isfinite(total[0, 1]) or total[0, 1] <= 0:
        raise BlockError("garbled DTC noise total")
    voltage = float(total[0, 1])
    time_axis, vectors = waveform.read_wrdata(folder / "dtc_chain.data", ["v(n1)", "v(n2)", "v(n3)"])
    half = corner.vdd / 2
    rises = waveform.crossings(time_axis, vectors["v(n2)"], half)
    falls = waveform.crossings(time_axis, vectors["v(n3)"], half, rising=False)
    if rises.size != 1 or falls.size != 1:
        raise BlockError("the DTC stage chain did not switch once")
    stage_delay = falls[0] - rises[0]
    k = np.searchsorted(time_axis, rises[0])
    slope = (vectors["v(n2)"][k] - vectors["v(n2)"][k - 1]) / (time_axis[k] - time_axis[k - 1])
    per_stage = blockmath.jitter_from_voltage(voltage, slope)
    mean_delay = float(np.interp(dtc["k"] / 2, dtc["codes"], dtc["delays"]))
    stages = max(1, round(mean_delay / stage_delay))
    total_rms = per_stage * math.sqrt(stages)
    log(f"DTC stage: {voltage * 1e3:.3f} mV rms of noise at its trip point from 100 kHz, edge {slope * 1e-12:.4f} "
        f"V/ps, {stage_delay * 1e12:.2f} ps a stage, so {per_stage * 1e15:.1f} fs a stage and "
        f"{total_rms * 1e15:.1f} fs over {stages} stages at the mean code (a bound, {NOISE_NOTE})")
    return total_rms


# all blocks

def measure_blocks(corner, fcw, noise=True, cpu=None, fcws=(), whole_range=False):
    """Every parameter of the loop model at this corner for the target fcw * 250 MHz, with the
    bands the model runs each of fcws on, or with whole_range every band of FCW 20 to 24.

    Without noise the kicks and the noise decks are left out.
    """
    cpu = cpu or Cpu()
    target = fcw * REFERENCE_HZ
    work = corner.folder / "blocks"
    work.mkdir(parents=True, exist_ok=True)
    log(f"target {target / 1e9:.6f} GHz (fcw {fcw:.6f}), maximum step {MAX_STEP * 1e12:.2f} ps for every transient")

    def dco_branch():
        dco = measure_dco(corner, target, work / "dco", cpu)
        if whole_range:
            dco["bands"] = measure_range(corner, work / "dco", dco, cpu)
        elif fcws:
            dco["bands"] = measure_fcw_bands(corner, work / "dco", dco, fcws, cpu)
        found = {"dco": dco}
        if noise:
            isf = measure_isf(corner, work / "kicks", dco["band"], dco["lock"], 1.0 / dco["lock_hz"], cpu)
            found["ring"] = measure_ring_noise(corner, work / "kicks", isf, cpu)
        return found

    def sampler_branch():
        sampler = measure_sampler(corner, work / "sampler", target, cpu)
        found = {"sampler": sampler}
        if noise:
            found["sampler_noise"] = measure_sampler_noise(corner, work / "sampler", sampler, cpu)
        return found

    def dtc_branch():
        dtc = measure_dtc(corner, target, work / "dtc", cpu)
        found = {"dtc": dtc}
        if noise:
            found["dtc_noise"] = measure_dtc_noise(corner, work / "dtc", dtc, target, cpu)
        return found

    # the three blocks' measurements do not depend on each other
    blocks = {"target": target, "fcw": fcw}
    for found in branches([dco_branch, sampler_branch, dtc_branch]):
        blocks.update(found)
    blocks["cpu"] = dict(cpu.parts)
    return blocks


def model_params(corner, blocks, noise=True):
    """The parameter file's items from measure_blocks' results."""
    dco, dtc, sampler = blocks["dco"], blocks["dtc"], blocks["sampler"]
    params = {
        "corner": corner.name,
        "wire_cap": corner.wire_cap,
        "max_step_s": MAX_STEP,
        "fcw": blocks["fcw"],
        "reference_hz": REFERENCE_HZ,
        "dco_band": dco["band"],
        "dco_point": sorted([(band, fine, f) for band, fine, f in dco["points"]] + dco.get("bands", {}).get("points", [])),
        "dco_prop_step_hz": dco["prop_step"],
        "dco_skew_s": sampler["skew"],
        "dtc_delay": list(zip(dtc["codes"], dtc["delays"])),
        "sampler_offset_s": sampler["offset"],
        "reference_floor_dbc_hz": REFERENCE_FLOOR_DBC_HZ,
        "dco_kvdd_hz_per_v": dco["kvdd"],
        "dco_ktemp_hz_per_k": dco["ktemp"],
    }
    if noise:
        params.update({
            "sampler_noise_rms_s": blocks["sampler_noise"],
            "sampler_metastable_s": sampler["metastable"],
            "dco_white_dbc_hz_1mhz": blocks["ring"]["white_dbc"],
            "dco_flicker_corner_hz": blocks["ring"]["flicker_corner"],
            "dtc_noise_rms_s": blocks["dtc_noise"],
        })
    return params


def write_params(corner, blocks, path, noise=True, comments=()):
    """The model's parameter file for this corner; returns its text."""
    comments = list(comments) + [
        f"loop model parameters at {corner.name}, wire_cap {corner.wire_cap:g}, measured on the schematic netlists "
        f"with a {MAX_STEP * 1e12:g} ps maximum step, the DTC delays with {dtcchar.MAX_STEP * 1e12:g} ps"]
    if noise:
        comments.append("noise items are estimates from simulated sensitivities and device noise "
                        "(BSIM-CMG default noise parameters)")
    return paramfile.write(path, model_params(corner, blocks, noise), comments, paramfile.required(noise))


REFERENCE_FLOOR_DBC_HZ = -150
