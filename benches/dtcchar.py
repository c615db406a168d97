"""DTC characterisation: rising-edge delay of any list of codes from one transient."""

import os
from collections import namedtuple

import numpy as np

import ngrun
from waveform import EdgeError, crossings, read_wrdata

BITS = 9
FINE_BITS = 4
FINE_STEPS = 2 ** FINE_BITS
MAX_STEP = 2e-12

# reference, code and DCO drive
# Every source corner falls on a grid of half a DCO period, so the time steps sit the same way
# around every reference edge. With edges at arbitrary times the step pattern differed from
# cycle to cycle, and at 2 ps steps that alone moved single delays by up to 0.3 ps.
CKV_PERIOD = 184e-12
GRID = CKV_PERIOD / 2
REF_EDGE = 16e-12
CODE_EDGE = 20e-12
CODE_LAG = 48e-12
FIRST_EDGE = 6 * GRID
WARMUP_CYCLES = 2

# Each cycle is high for the delay of its own code and low for the delay of the next one,
# because a code change selects a tap that must already have passed the falling edge. The
# default delay estimate covers the slow corner with doubled wire loads.
DELAY_BASE = 0.4e-9
DELAY_SLOPE = 1.5e-12
MARGIN = 0.1e-9

TAPS = 32
# fine stage pre-driver output, which falls as fref_d rises
SPLIT_NODE = "v(xdut.p)"

# longer lists than this are measured as tap arrivals and paths
DIRECT_MAX = 24
# largest gap allowed between a check code and the sum of its parts
SPLIT_LIMIT = 0.5e-12


class DtcCharError(EdgeError):
    pass


Timing = namedtuple("Timing", "base slope margin")
DEFAULT_TIMING = Timing(DELAY_BASE, DELAY_SLOPE, MARGIN)

# cycles fitted to a measured code 0 delay and gain, 15% and 40 ps over them
FIT_MARGIN = 1.15
FIT_SLACK = 0.04e-9


def fitted_timing(delay0, slope):
    """Cycle timing from a measured delay at code 0 and a gain (both in seconds)."""
    if not (delay0 > 0 and slope > 0 and np.isfinite(delay0) and np.isfinite(slope)):
        raise DtcCharError(f"cycle timing needs a positive delay and gain, not {delay0!r} and {slope!r}")
    return Timing(FIT_MARGIN * delay0, FIT_MARGIN * slope, FIT_SLACK)


def supply_from_header(header):
    return ngrun.supply_from_header(header, DtcCharError)


def check_codes(codes):
    codes = [int(c) for c in codes]
    for c in codes:
        if not 0 <= c < 2 ** BITS:
            raise DtcCharError(f"code {c} outside 0..{2 ** BITS - 1}")
    return codes


def code_bits(codes):
    codes = check_codes(codes)
    return [[(c >> b) & 1 for c in codes] for b in range(BITS)]


def cycle_times(codes, timing=DEFAULT_TIMING, period=None):
    """Rise and fall times of fref at the DTC input for each cycle, warm-up cycles first.

    With a period the cycles are equal and half high, as the loop runs them. Without one, a
    cycle is high for the estimated delay of its code and low for that of the next code, each
    with the timing's margin.
    """
    codes = check_codes(codes)
    if not codes:
        raise DtcCharError("no codes given")
    sequence = [codes[0]] * WARMUP_CYCLES + codes
    estimate = [GRID * np.ceil((timing.base + timing.slope * code + timing.margin) / GRID - 1e-9)
                for code in sequence]
    rises, falls = [], []
    t = FIRST_EDGE
    for k in range(len(sequence)):
        if period is None:
            high = estimate[k]
            low = estimate[k + 1] if k + 1 < len(sequence) else GRID
        else:
            high = low = period / 2
        rises.append(t)
        falls.append(t + high)
        t += high + low
    return np.array(rises), np.array(falls), t


def edge_times(count, period):
    """Rising reference edges of the measured cycles at a fixed period."""
    return FIRST_EDGE + (np.arange(count) + WARMUP_CYCLES) * period


def reference_pwl(rises, falls, vdd):
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def dco_pwl(rises, falls, vdd, positive):
    """ckv (or ckvb) toggling every half DCO period in each low phase, high (or low) while fref is high."""
    high, low = (vdd, 0.0) if positive else (0.0, vdd)
    points = [(0.0, high)]
    level = high
    starts = [0.0] + list(falls)
    ends = list(rises) + [None]
    for start, end in zip(starts, ends):
        if end is None:
            break
        count = int(round((end - start) / GRID)) - 1
        # an even number of edges leaves the clock as it was when fref rises
        count -= count % 2
        for j in range(count):
            t = start + (j + 1) * GRID
            points.append((t, level))
            level = low if level == high else high
            points.append((t + REF_EDGE, level))
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def code_pwl(bits, vdd, falls):
    """One code bit: cycle k's value settles CODE_LAG after the falling edge of cycle k-1.

    bits holds the measured cycles only; the warm-up cycles hold the first code.
    """
    points = [(0.0, bits[0] * vdd)]
    level = bits[0]
    for k in range(1, len(bits)):
        if bits[k] != level:
            t = falls[WARMUP_CYCLES + k - 1] + CODE_LAG
            points.append((t, level * vdd))
            points.append((t + CODE_EDGE, bits[k] * vdd))
            level = bits[k]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def vectors(taps):
    names = ["v(fref)", "v(fref_d)"]
    if taps:
        names += [f"v(xdut.t{j})" for j in range(TAPS)] + [SPLIT_NODE]
    return names


def write_deck(header, netlist, workdir, codes, timing=DEFAULT_TIMING, period=None, max_step=MAX_STEP,
               vdd=None, options="", taps=0):
    if vdd is None:
        vdd = supply_from_header(header)
    if "sampler" not in subckt_names(netlist):
        raise DtcCharError(f"{netlist} holds no sampler, which loads the DTC")
    bits = code_bits(codes)
    rises, falls, stop = cycle_times(codes, timing, period)
    lines = [
        "* dtc characterisation, one code per reference cycle",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        ".options method=trap " + options,
        ".param aj=9.2e-16 pj=6.8e-8",
        "",
        ".subckt dtcchar_inv vdd vss a y fins=2",
        "N1 y a vdd vdd pmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}",
        "N2 y a vss vss nmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}",
        ".ends dtcchar_inv",
        "",
        "* The supply ramps up from zero and the run starts without an operating point, which",
        "* the kit model does not always find for the line at the fast corner.",
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vss vss 0 0",
        "",
        "* reference through two kit inverters",
        f"Vref ref 0 pwl({reference_pwl(rises, falls, vdd)})",
        "Xr1 vdd vss ref refb dtcchar_inv fins=2",
        "Xr2 vdd vss refb fref dtcchar_inv fins=4",
        "Cw_refb refb vss {wire_cap}",
        "Cw_fref fref vss {wire_cap}",
        "",
        "* code bits, 200 ohm drivers with 20 ps edges",
    ]
    for b in range(BITS):
        lines.append(f"Vc{b} cs{b} 0 pwl({code_pwl(bits[b], vdd, falls)})")
        lines.append(f"Rc{b} cs{b} code{b} {{200*res_scale}}")
        lines.append(f"Cw_code{b} code{b} vss {{wire_cap}}")
    lines += [
        "",
        "Xdut vdd vss fref " + " ".join(f"code{b}" for b in range(BITS)) + " fref_d dtc",
        "Cw_fref_d fref_d vss {wire_cap}",
        "",
        "* the sampler, clocked by complementary DCO edges through kit inverters",
        "* The DCO edges run in the low phases and hold still while fref is high, so that every fref_d",
        "* edge meets the sampler in the same state, as in lock, where ckv always crosses with fref_d.",
        f"Vckv ckvs 0 pwl({dco_pwl(rises, falls, vdd, True)})",
        f"Vckvb ckvbs 0 pwl({dco_pwl(rises, falls, vdd, False)})",
        "Xk1 vdd vss ckvs ckv dtcchar_inv fins=4",
        "Xk2 vdd vss ckvbs ckvb dtcchar_inv fins=4",
        "Cw_ckv ckv vss {wire_cap}",
        "Cw_ckvb ckvb vss {wire_cap}",
        "Xsampler vdd vss ckv ckvb fref_d q ckr sampler",
        "Cq q vss {1f*cap_scale}",
        "Cw_q q vss {wire_cap}",
        "Cckr ckr vss {1f*cap_scale}",
        "Cw_ckr ckr vss {wire_cap}",
        "",
        f".tran {max_step:.3e} {stop:.6e} 0 {max_step:.3e} uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "wrdata edges.txt " + " ".join(vectors(bool(taps))),
        f"echo {ngrun.FINISHED}",
        ".endc",
        ".end",
    ]
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "dtcchar.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    return deck


def subckt_names(netlist):
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as exc:
        raise DtcCharError(f"cannot read {netlist}: {exc}") from None
    return {line.split()[1].lower() for line in text.splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def run_failure(log, returncode, have_output):
    """Why an ngspice run did not finish, or None when it did."""
    reason = ngrun.failure(log, returncode)
    if reason is None and not have_output:
        return "no waveform file"
    return reason


def run_deck(deck):
    workdir = os.path.dirname(os.path.abspath(deck))
    out = os.path.join(workdir, "edges.txt")
    if os.path.exists(out):
        os.remove(out)
    text = ngrun.run(deck, DtcCharError)
    reason = run_failure(text, 0, os.path.exists(out))
    if reason:
        raise DtcCharError(f"ngspice failed on {deck} ({reason})")
    return out


def read_waveforms(path, taps=False):
    """Table written by the deck; returns time, fref, fref_d, the tap nodes and the split
    node (the last two None without taps)."""
    names = vectors(taps)
    try:
        time, columns = read_wrdata(path, names)
    except EdgeError as error:
        raise DtcCharError(str(error)) from None
    values = np.array([columns[name] for name in names])
    if not np.all(np.isfinite(values)):
        raise DtcCharError(f"waveform file {path} holds non-finite values")
    if not taps:
        return time, values[0], values[1], None, None
    return time, values[0], values[1], values[2:2 + TAPS], values[2 + TAPS]


def judged_edges(time, fref, fref_d, vdd, rises):
    """Reference rises and fref_d rises and falls after the warm-up cycles."""
    half = vdd / 2
    start = rises[WARMUP_CYCLES] - 0.1e-9
    edges = (crossings(time, fref, half, True), crossings(time, fref_d, half, True),
             crossings(time, fref_d, half, False))
    return [x[x > start] for x in edges]


def glitches(time, fref, fref_d, vdd, rises, falls):
    """fref_d edges after the warm-up beyond one rise and one fall a cycle, plus low phases in
    which fref_d rises above a tenth of vdd without reaching vdd/2."""
    count = len(rises) - WARMUP_CYCLES
    _, out_up, out_down = judged_edges(time, fref, fref_d, vdd, rises)
    extra = abs(len(out_up) - count) + abs(len(out_down) - count)
    runts = 0
    for k in range(WARMUP_CYCLES, len(rises)):
        # from just after fref_d has fallen to the next rising reference edge
        end = rises[k + 1] if k + 1 < len(rises) else time[-1]
        window = (time > falls[k] + 0.1e-9) & (time < end)
        if np.any(window) and 0.1 * vdd < np.max(fref_d[window]) < vdd / 2:
            runts += 1
    return int(extra + runts)


def delays_from_waveforms(time, fref, fref_d, vdd, rises, falls):
    """Rising-edge delay of each measured cycle; raises on a missing, doubled or stray edge."""
    rises = np.asarray(rises)
    falls = np.asarray(falls)
    count = len(rises) - WARMUP_CYCLES
    ref_up, out_up, out_down = judged_edges(time, fref, fref_d, vdd, rises)
    expected = rises[WARMUP_CYCLES:]
    if len(ref_up) != count:
        raise DtcCharError(f"{len(ref_up)} rising reference edges, expected {count}")
    if np.max(np.abs(ref_up - expected)) > 0.1e-9:
        raise DtcCharError("reference edges are not where the deck put them")
    if len(out_up) != count or len(out_down) != count:
        raise DtcCharError(f"fref_d has {len(out_up)} rising and {len(out_down)} falling edges, "
                           f"expected {count} of each")
    delay = out_up - ref_up
    high = falls[WARMUP_CYCLES:] - expected
    if np.any(delay <= 0) or np.any(delay >= high):
        raise DtcCharError("a rising edge of fref_d lies outside the high phase of its cycle")
    nxt = np.append(expected[1:], np.inf)
    if np.any(out_down <= out_up) or np.any(out_down >= nxt):
        raise DtcCharError("a falling edge of fref_d is out of order")
    return delay


def tap_arrivals(time, taps, vdd, rises, cycles=None):
    """Rising crossing of every tap node in the first measured cycles (all of them by default),
    from each cycle's reference rise."""
    rises = np.asarray(rises)
    measured = rises[WARMUP_CYCLES:]
    ends = np.append(measured[1:], np.inf)
    if cycles is not None:
        measured, ends = measured[:cycles], ends[:cycles]
    arrivals = np.empty((len(measured), len(taps)))
    for j, wave in enumerate(taps):
        ups = crossings(time, wave, vdd / 2, True)
        for k, (start, end) in enumerate(zip(measured, ends)):
            inside = ups[(ups > start) & (ups < end)]
            if len(inside) != 1:
                raise DtcCharError(f"tap {j} rises {len(inside)} times in cycle {k}")
            arrivals[k, j] = inside[0] - start
    if np.any(np.diff(arrivals, axis=1) <= 0):
        raise DtcCharError("tap arrivals do not grow along the line")
    return arrivals


Run = namedtuple("Run", "codes delays glitches arrivals split")


def simulate(header, netlist, workdir, codes, timing=DEFAULT_TIMING, period=None, max_step=MAX_STEP, vdd=None,
             options="", taps=0):
    """One transient with one code a cycle: delays in seconds, glitch count and, for the first
    taps cycles, the arrival of the edge at every tap node and at the split node."""
    codes = check_codes(codes)
    if vdd is None:
        vdd = supply_from_header(header)
    deck = write_deck(header, netlist, workdir, codes, timing, period, max_step, vdd, options, taps)
    out = run_deck(deck)
    time, fref, fref_d, nodes, split = read_waveforms(out, bool(taps))
    rises, falls, _ = cycle_times(codes, timing, period)
    extra = glitches(time, fref, fref_d, vdd, rises, falls)
    if extra:
        raise DtcCharError(f"{extra} glitches on fref_d in {deck}")
    delays = delays_from_waveforms(time, fref, fref_d, vdd, rises, falls)
    if not taps:
        return Run(codes, delays, extra, None, None)
    arrivals = tap_arrivals(time, nodes, vdd, rises, taps)
    return Run(codes, delays, extra, arrivals, split_arrivals(time, split, vdd, rises, delays[:taps]))


# Tap arrivals and paths
# Every tap node carries the edge in every cycle whatever the code, and the buffers keep the
# select tree off the line, so one cycle gives the arrival at all 32 taps. The fine stage's
# pre-driver output p, the last node before the fine loads, splits a code's delay in two: the
# coarse part, from fref through the line, the tree and the pre-driver, and the fine path of its
# fine code, from p to fref_d. We run one code on every tap, so every coarse part is measured,
# and every fine code on two taps whose lower coarse bits differ in all four places, so each
# fine path is checked across the tree.


def split_plan():
    """Cycle codes: fine f on taps f and 31 - f, then fine 15 on tap 0 after the long code 496,
    code 0 again, and code 511 (fine 15 on the tap of code 496).

    Code 511 comes last because its high phase is the only one long enough for the edge to
    reach every tap before the run ends."""
    half = TAPS // 2
    taps = [FINE_STEPS * c + c for c in range(half)]
    taps += [FINE_STEPS * (half + j) + FINE_STEPS - 1 - j for j in range(half)]
    return taps + [FINE_STEPS - 1, 0, 2 ** BITS - 1]


def split_arrivals(time, wave, vdd, rises, delays, rising=False):
    """Crossing of the split node in each measured cycle, from the reference rise; it must
    cross exactly once between the reference and fref_d."""
    rises = np.asarray(rises)[WARMUP_CYCLES:]
    delays = np.asarray(delays)
    if len(delays) > len(rises):
        raise DtcCharError(f"{len(delays)} delays for {len(rises)} cycles")
    edges = crossings(time, wave, vdd / 2, rising)
    arrivals = np.empty(len(delays))
    for k, (start, delay) in enumerate(zip(rises, delays)):
        inside = edges[(edges > start) & (edges < start + delay)]
        if len(inside) != 1:
            raise DtcCharError(f"the split node switches {len(inside)} times before fref_d in cycle {k}")
        arrivals[k] = inside[0] - start
    return arrivals


Parts = namedtuple("Parts", "arrival coarse path split_error worst line_spread")


def left_out(values, groups, k):
    """Mean of the values of k's group without k itself, or k's own value when it is alone."""
    others = groups == groups[k]
    others[k] = False
    return values[others].mean() if np.any(others) else values[k]


def decompose(sequence, delays, arrivals, split):
    """Mean tap arrivals, the coarse part of each tap (fref to the split node), the fine path
    of each fine code (split node to fref_d), the largest miss of a cycle against its code
    rebuilt from the other cycles, and the largest spread of one tap's arrival over the cycles."""
    sequence = np.array(check_codes(sequence), dtype=int)
    delays = np.asarray(delays, dtype=float)
    arrivals = np.asarray(arrivals, dtype=float)
    split = np.asarray(split, dtype=float)
    count = len(sequence)
    if count < 2 or arrivals.shape != (count, TAPS) or delays.shape != (count,) or split.shape != (count,):
        raise DtcCharError("arrivals, split node edges, delays and codes do not match")
    if not (np.all(np.isfinite(arrivals)) and np.all(np.isfinite(delays)) and np.all(np.isfinite(split))):
        raise DtcCharError("non-finite arrival or delay")
    coarse, fine = sequence // FINE_STEPS, sequence % FINE_STEPS
    through_fine = delays - split
    if np.any(split <= arrivals[np.arange(count), coarse]) or np.any(through_fine <= 0):
        raise DtcCharError("the split node does not switch between the tap and fref_d")
    missing = [c for c in range(TAPS) if c not in coarse] + [f"fine {f}" for f in range(FINE_STEPS) if f not in fine]
    if missing:
        raise DtcCharError(f"no cycle measured taps or fine codes {missing}")

    # parts
    coarse_part = {c: split[coarse == c].mean() for c in range(TAPS)}
    fine_path = {f: through_fine[fine == f].mean() for f in range(FINE_STEPS)}

    # each cycle against its parts from the other cycles
    misses = np.array([abs(delays[k] - left_out(split, coarse, k) - left_out(through_fine, fine, k))
                       for k in range(count)])
    worst = int(np.argmax(misses))
    return Parts(arrivals.mean(axis=0), coarse_part, fine_path, float(misses[worst]), int(sequence[worst]),
                 float(np.max(np.ptp(arrivals, axis=0))))


def parts_delay(code, parts):
    c, f = divmod(int(code), FINE_STEPS)
    return parts.coarse[c] + parts.path[f]


Result = namedtuple("Result", "codes delays parts run")


def characterise(header, netlist, workdir, codes, timing=DEFAULT_TIMING, max_step=MAX_STEP, vdd=None, options="",
                 extra=()):
    """Delays of every listed code from tap arrivals and paths, in one transient. Extra codes
    run after the plan and are measured directly only."""
    codes = check_codes(codes)
    sequence = split_plan()
    run = simulate(header, netlist, workdir, sequence + list(extra), timing, None, max_step, vdd, options,
                   len(sequence))
    parts = decompose(sequence, run.delays[:len(sequence)], run.arrivals, run.split)
    delays = np.array([parts_delay(c, parts) for c in codes])
    return Result(codes, delays, parts, run)


def measure(header, netlist, workdir, codes, period=None, max_step=MAX_STEP, vdd=None, options="", direct=None,
            timing=DEFAULT_TIMING):
    """Rising-edge delay in seconds for each code, from one ngspice transient.

    A period gives equal cycles, half high. Without one each cycle is as long as its code
    needs. Lists longer than DIRECT_MAX are built from tap arrivals and paths unless direct is
    set, and the run fails when a cycle misses its code rebuilt from the other cycles by more
    than SPLIT_LIMIT.
    """
    codes = check_codes(codes)
    if not codes:
        raise DtcCharError("no codes given")
    if direct is None:
        direct = len(set(codes)) <= DIRECT_MAX or period is not None
    if direct:
        return simulate(header, netlist, workdir, codes, timing, period, max_step, vdd, options).delays
    return checked_characterise(header, netlist, workdir, codes, timing, max_step, vdd, options).delays


def checked_characterise(header, netlist, workdir, codes, timing=DEFAULT_TIMING, max_step=MAX_STEP, vdd=None,
                         options=""):
    """characterise, failing when a cycle misses its code rebuilt from the other cycles by more
    than SPLIT_LIMIT."""
    result = characterise(header, netlist, workdir, codes, timing, max_step, vdd, options)
    if result.parts.split_error > SPLIT_LIMIT:
        raise DtcCharError(f"check codes differ from the sum of their parts by up to "
                           f"{result.parts.split_error * 1e12:.3f} ps")
    return result


def fit_gain(codes, delays):
    """Least-squares straight line through the delays: (offset in s, gain in s per code)."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size < 2 or np.ptp(codes) == 0:
        raise DtcCharError("need at least two distinct codes with one delay each")
    if not np.all(np.isfinite(delays)):
        raise DtcCharError("non-finite delay")
    gain, offset = np.polyfit(codes, delays, 1)
    return offset, gain


def inl(codes, delays):
    """Residual of each delay from the best-fit line, in seconds."""
    offset, gain = fit_gain(codes, delays)
    return np.asarray(delays, dtype=float) - (offset + gain * np.asarray(codes, dtype=float))


def inl_pp(codes, delays):
    residual = inl(codes, delays)
    return float(np.max(residual) - np.min(residual))
