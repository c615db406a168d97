"""DTC characterisation: one transient, one code per reference cycle, rising-edge delay per code."""

import os

import numpy as np

import ngrun
from waveform import EdgeError, crossings

BITS = 9
PERIOD = 4e-9
CODE_LAG = 0.3e-9
CODE_EDGE = 20e-12
REF_EDGE = 15e-12
FIRST_EDGE = 1e-9
WARMUP_CYCLES = 2
MAX_STEP = 1e-12
LOAD_CAP = 2e-15


class DtcCharError(EdgeError):
    pass


def supply_from_header(header):
    return ngrun.supply_from_header(header, DtcCharError)

def code_bits(codes):
    codes = [int(c) for c in codes]
    for c in codes:
        if not 0 <= c < 2 ** BITS:
            raise DtcCharError(f"code {c} outside 0..{2 ** BITS - 1}")
    return [[(c >> b) & 1 for c in codes] for b in range(BITS)]


def edge_times(count, period=PERIOD):
    """Rising reference edges at the DTC input, by cycle; cycle 0 is the first measured one."""
    return FIRST_EDGE + (np.arange(count) + WARMUP_CYCLES) * period


def code_pwl(bits, vdd, period=PERIOD):
    # the code of cycle k settles CODE_LAG after the falling edge of cycle k-1,
    # as the loop logic does; warm-up cycles hold the first code
    points = [(0.0, bits[0] * vdd)]
    level = bits[0]
    changes = edge_times(len(bits), period) - period / 2 + CODE_LAG
    for k in range(1, len(bits)):
        if bits[k] != level:
            t = changes[k]
            points.append((t, level * vdd))
            points.append((t + CODE_EDGE, bits[k] * vdd))
            level = bits[k]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def write_deck(header, netlist, workdir, codes, period=PERIOD, max_step=MAX_STEP, vdd=None, options=""):
    if vdd is None:
        vdd = supply_from_header(header)
    bits = code_bits(codes)
    stop = edge_times(len(codes), period)[-1] + period
    first = FIRST_EDGE - 2 * 8e-12
    lines = [
        "* dtc characterisation, one code per reference cycle",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        ".options method=trap " + options,
        ".param aj=9.2e-16 pj=6.8e-8",
        "",
        "* reference buffer, two kit inverters from an ideal pulse",
        ".subckt dtcchar_inv vdd vss a y fins=2",
        "N1 y a vdd vdd pmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}",
        "N2 y a vss vss nmos_rvt l=20n nfin={fins} asej={fins*aj} adej={fins*aj} psej={fins*pj} pdej={fins*pj}",
        ".ends dtcchar_inv",
        "",
        "* the supply ramps up from zero and the run starts without an operating point, which",
        "* the kit model does not always find for this line at the fast corner",
        "Vdd vdd 0 pwl(0 0 100p {vdd})",
        "Vss vss 0 0",
        f"Vref ref 0 pulse(0 {{vdd}} {first:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
        f"{period / 2 - REF_EDGE:.6e} {period:.6e})",
        "Xb1 vdd vss ref refb dtcchar_inv fins=2",
        "Xb2 vdd vss refb fref dtcchar_inv fins=4",
        "Cw_refb refb vss {wire_cap}",
        "Cw_fref fref vss {wire_cap}",
        "",
        "* code bits, 200 ohm drivers with 20 ps edges",
    ]
    for b in range(BITS):
        lines.append(f"Vc{b} cs{b} 0 pwl({code_pwl(bits[b], vdd, period)})")
        lines.append(f"Rc{b} cs{b} code{b} 200")
        lines.append(f"Cw_code{b} code{b} vss {{wire_cap}}")
    lines += [
        "",
        "Xdut vdd vss fref " + " ".join(f"code{b}" for b in range(BITS)) + " fref_d dtc",
        "",
        "* stand-in for the sampler clock input until that block exists",
        f"Cload fref_d vss {LOAD_CAP:.3e}",
        "Cw_fref_d fref_d vss {wire_cap}",
        "",
        f".tran {min(max_step, 1e-12):.3e} {stop:.6e} 0 {max_step:.3e} uic",
        ".control",
        "run",
        "wrdata edges.txt v(fref) v(fref_d)",
        f"echo {ngrun.FINISHED}",
        ".endc",
        ".end",
    ]
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, "dtcchar.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    return deck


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

def read_waveforms(path):
    """wrdata file with columns time v(fref) time v(fref_d); returns time, fref, fref_d."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as exc:
        raise DtcCharError(f"garbled waveform file {path}: {exc}") from exc
    if data.shape[0] < 3 or data.shape[1] != 4:
        raise DtcCharError(f"waveform file {path} has shape {data.shape}, expected N x 4")
    if not np.all(np.isfinite(data)):
        raise DtcCharError(f"waveform file {path} holds non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DtcCharError(f"time in {path} is not increasing")
    return time, data[:, 1], data[:, 3]


def delays_from_waveforms(time, fref, fref_d, vdd, count, period=PERIOD):
    """Rising-edge delay of each measured cycle; raises on a missing, doubled or stray edge."""
    half = vdd / 2
    expected = edge_times(count, period)
    # power-up and the warm-up cycles are not judged
    start = expected[0] - period / 4
    ref_up = crossings(time, fref, half, True)
    out_up = crossings(time, fref_d, half, True)
    out_down = crossings(time, fref_d, half, False)
    ref_up, out_up, out_down = (x[x > start] for x in (ref_up, out_up, out_down))
    if len(ref_up) != count:
        raise DtcCharError(f"{len(ref_up)} rising reference edges, expected {count}")
    if np.max(np.abs(ref_up - expected)) > period / 8:
        raise DtcCharError("reference edges are not where the deck put them")
    if len(out_up) != count or len(out_down) != count:
        raise DtcCharError(f"fref_d has {len(out_up)} rising and {len(out_down)} falling edges, "
                           f"expected {count} of each")
    delay = out_up - ref_up
    if np.any(delay <= 0) or np.any(delay >= period / 2):
        raise DtcCharError("a rising edge of fref_d lies outside the high half of its cycle")
    if np.any(out_down <= out_up) or np.any(out_down >= ref_up + period):
        raise DtcCharError("a falling edge of fref_d is out of order")
    return delay


def measure(header, netlist, workdir, codes, period=PERIOD, max_step=MAX_STEP, vdd=None, options=""):
    """Rising-edge delay in seconds for each code, from one ngspice transient."""
    codes = list(codes)
    if not codes:
        raise DtcCharError("no codes given")
    if vdd is None:
        vdd = supply_from_header(header)
    deck = write_deck(header, netlist, workdir, codes, period, max_step, vdd, options)
    out = run_deck(deck)
    time, fref, fref_d = read_waveforms(out)
    return delays_from_waveforms(time, fref, fref_d, vdd, len(codes), period)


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
