"""DCO bench: band table, fine gain and DNL, proportional step, output skew, drift and power at one corner."""

import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcochar  # noqa: E402

# concurrent ngspice runs; a shared machine may ask for fewer
JOBS = int(os.environ.get("SESDTC_JOBS", "3"))
TARGET_HZ = 5.5e9
DNL_CODES = (64, 1024, 2048, 8192)
SLOPE_SPAN = 64
KFINE_SPAN = 256
SUPPLY_STEP = 0.010
TEMPERATURE_STEP = 10.0
DRIFT_SUPPLY = 0.010
DRIFT_TEMPERATURE = 20.0
BAND_RUNS = 3
# The two top band bits switch slowly: a 2-fin inverter drives their switch gates, and their
# plates then settle through the plate resistor. A point after bit 5 or 6 changes is measured
# this many times more and the last result is kept. The lower bits settle within a cycle.
SLOW_REPEATS = {5: 2, 6: 5}

# Band table windows hold 1.6 periods of each point's band, which gives about three periods
# over the six edge lists, with margin for the estimate from the probe.
WINDOW_PERIODS = 1.6
BAND_HOLD = 0.3e-9
FINE_HOLD = 0.2e-9
BAND_SETTLE = 2e-9
PROBE = dcochar.Timing(settle=2e-9, window=1.2e-9, hold=0.0)


def gray(count):
    return [k ^ (k >> 1) for k in range(count)]


def band_sequence():
    """Every band at fine 0 and at the top fine code, in Gray order so that one band switch
    moves at a time; the fine code alternates so that each band is entered at the code the
    last one ended on. Returns the points and, for each (band, fine), the index kept."""
    order = gray(dcochar.BANDS)
    points, keep = [], {}
    for index, band in enumerate(order):
        codes = (0, dcochar.FINE_TOP) if index % 2 == 0 else (dcochar.FINE_TOP, 0)
        changed = (order[index - 1] ^ band).bit_length() - 1 if index else 0
        for place, fine in enumerate(codes):
            repeats = SLOW_REPEATS.get(changed, 0) if place == 0 else 0
            points += [dcochar.Point(band, fine, 0, 0)] * (1 + repeats)
            keep[band, fine] = len(points) - 1
    return points, keep


def band_estimate(probe):
    """Frequency of each band at fine 0, from band 0 and band 127 with 1/f linear in the band code."""
    low, high = probe
    return [1 / (1 / low + (1 / high - 1 / low) * band / (dcochar.BANDS - 1)) for band in range(dcochar.BANDS)]


def balanced(points, estimate, parts):
    """Consecutive runs of about equal simulated time, from each point's hold and window."""
    cost = [BAND_HOLD + WINDOW_PERIODS / estimate[p.band] for p in points]
    total = sum(cost)
    runs, current, spent = [], [], 0.0
    for point, each in zip(points, cost):
        current.append(point)
        spent += each
        if spent >= total * (len(runs) + 1) / parts and len(runs) < parts - 1:
            runs.append(current)
            current = []
    runs.append(current)
    return [run for run in runs if run]


def sweep_bands(header, netlist, workdir, estimate):
    points, keep = band_sequence()
    runs = balanced(points, estimate, BAND_RUNS)
    timings = [dcochar.Timing(settle=BAND_SETTLE, window=[WINDOW_PERIODS / estimate[p.band] for p in run],
                              hold=BAND_HOLD, fine_hold=FINE_HOLD) for run in runs]
    # the repeated points after a slow bit may catch the switch still moving, so only the kept
    # points must give a frequency
    results = dcochar.measure_runs(header, netlist, workdir, runs, JOBS, timings, prefix="bands", tolerant=True)
    flat = [result.frequency for run in results for result in run]
    fmin = [flat[keep[band, 0]] for band in range(dcochar.BANDS)]
    fmax = [flat[keep[band, dcochar.FINE_TOP]] for band in range(dcochar.BANDS)]
    missing = [band for band in range(dcochar.BANDS) if not (fmin[band] > 0 and fmax[band] > 0)]
    if missing:
        raise dcochar.DcoCharError(f"no frequency for bands {missing}")
    return fmin, fmax


def chosen_band(fmin, fmax):
    centres = [(low + high) / 2 for low, high in zip(fmin, fmax)]
    return min(range(len(centres)), key=lambda b: abs(centres[b] - TARGET_HZ))


def lock_code(low, high):
    """Fine code at the target, from the band's ends, kept clear of the ends by the K_fine span."""
    code = round((TARGET_HZ - low) / (high - low) * dcochar.FINE_TOP)
    return min(max(code, KFINE_SPAN), dcochar.FINE_TOP - KFINE_SPAN)


def characterise_band(header, netlist, workdir, band, lock):
    """Runs at the chosen band: DNL at each carry, then K_fine, the proportional swing and the
    supply steps at the lock code, and the two temperatures."""
    P = dcochar.Point
    dnl_runs = []
    for code in DNL_CODES:
        dnl_runs.append([P(band, code - SLOPE_SPAN, 0, 0), P(band, code + SLOPE_SPAN, 0, 0),
                         P(band, code - 1, 0, 0), P(band, code, 0, 0), P(band, code - 1, 0, 0)])
    pairs = [dnl_runs[0] + dnl_runs[1], dnl_runs[2] + dnl_runs[3]]
    lock_run = [P(band, lock - KFINE_SPAN, 0, 0), P(band, lock + KFINE_SPAN, 0, 0), P(band, lock, 0, 0),
                P(band, lock, dcochar.PROP_TOP, 0), P(band, lock, dcochar.PROP_TOP, 1), P(band, lock, dcochar.PROP_TOP, 0),
                P(band, lock, 0, 0), P(band, lock, 0, 0)]
    offsets = (0, 0, 0, 0, 0, 0, SUPPLY_STEP, -SUPPLY_STEP)
    hot = [P(band, lock, 0, 0)]
    runs = pairs + [lock_run, hot, hot]
    corner_temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if corner_temperature != corner_temperature:
        raise dcochar.DcoCharError("SIGNOFF_TEMP is not set")
    settings = [dcochar.NOMINAL, dcochar.NOMINAL, dcochar.Setting(offsets, None),
                dcochar.Setting(0.0, corner_temperature + TEMPERATURE_STEP),
                dcochar.Setting(0.0, corner_temperature - TEMPERATURE_STEP)]
    results = dcochar.measure_runs(header, netlist, workdir, runs, JOBS, dcochar.PRECISE, "precise", settings)

    dnl = {}
    for k, code in enumerate(DNL_CODES):
        run = results[k // 2][5 * (k % 2):5 * (k % 2) + 5]
        below, above, a1, b, a2 = (r.frequency for r in run)
        local = (above - below) / (2 * SLOPE_SPAN)
        dnl[code] = dcochar.dnl_lsb(b, (a1 + a2) / 2, local)
    low, high, centre, p1, pb, p2, up, down = results[2]
    k_fine = (high.frequency - low.frequency) / (2 * KFINE_SPAN)
    swing = pb.frequency - (p1.frequency + p2.frequency) / 2
    return {
        "dnl": dnl, "k_fine": k_fine, "centre": centre,
        "prop_step": swing / 2 / dcochar.PROP_TOP,
        "kvdd": (up.frequency - down.frequency) / (2 * SUPPLY_STEP),
        "ktemp": (results[3][0].frequency - results[4][0].frequency) / (2 * TEMPERATURE_STEP),
        "skew": [r.skew for run in results[:3] for r in run],
    }


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = dcochar.supply_from_header(header)
    print(f"# corner {corner}, wire_cap {os.environ.get('SIGNOFF_WIRE_CAP', 'unknown')}, "
          f"max step {dcochar.MAX_STEP:.2e} s, schematic (transistors) with the sampler, counter and output buffer as loads")

    # probes of the lowest and highest band, each a run of its own because bits 5 and 6 are
    # slow to switch, beside the enable run
    P = dcochar.Point
    with ThreadPoolExecutor(max_workers=2) as pool:
        probe_job = pool.submit(dcochar.measure_runs, header, netlist, workdir,
                                [[P(0, 0, 0, 0)], [P(dcochar.BANDS - 1, 0, 0, 0)]], min(2, max(1, JOBS - 1)), PROBE, "probe")
        enable_job = pool.submit(dcochar.enable_check, header, netlist, workdir)
        probe = [run[0].frequency for run in probe_job.result()]
        start, late_edges, shortest, rest_level = enable_job.result()

    fmin, fmax = sweep_bands(header, netlist, workdir, band_estimate(probe))
    with open(os.path.join(workdir, "dco_bands.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "fmin_hz", "fmax_hz"])
        for band in range(dcochar.BANDS):
            writer.writerow([corner, band, f"{fmin[band]:.6e}", f"{fmax[band]:.6e}"])

    band = chosen_band(fmin, fmax)
    lock = lock_code(fmin[band], fmax[band])
    found = characterise_band(header, netlist, workdir, band, lock)
    centre = found["centre"]
    span_pct = 100 * (fmax[band] - fmin[band]) / centre.frequency
    step_pct = dcochar.band_step_pct(fmin)
    drift_pct = 100 * (abs(found["kvdd"]) * DRIFT_SUPPLY + abs(found["ktemp"]) * DRIFT_TEMPERATURE) / centre.frequency
    below = 100 * (centre.frequency - fmin[band]) / centre.frequency
    above = 100 * (fmax[band] - centre.frequency) / centre.frequency
    skews = found["skew"]

    print(f"# band {band} is closest to {TARGET_HZ / 1e9:.1f} GHz, lock code {lock} "
          f"({centre.frequency / 1e9:.4f} GHz); room below {below:.2f}% and above {above:.2f}%")
    print(f"fmin_ghz = {min(fmin) / 1e9:.4f}")
    print(f"fmax_ghz = {max(fmax) / 1e9:.4f}")
    print(f"overlap_pct = {dcochar.overlap_pct(fmin, fmax):.2f}")
    print(f"band_step_pct = {step_pct:.3f}")
    print(f"kfine_khz = {found['k_fine'] / 1e3:.3f}")
    print(f"span_pct = {span_pct:.3f}")
    for code in DNL_CODES:
        print(f"dnl{code}_lsb = {found['dnl'][code]:.3f}")
    print(f"prop_step_khz = {found['prop_step'] / 1e3:.4f}")
    print(f"prop_ratio = {16 * found['prop_step'] / found['k_fine']:.4f}")
    print(f"skew_ps = {1e12 * sum(skews) / len(skews):.3f}")
    print(f"skew_spread_ps = {1e12 * (max(skews) - min(skews)):.3f}")
    print(f"kvdd_hz_per_v = {found['kvdd']:.5e}")
    print(f"ktemp_hz_per_k = {found['ktemp']:.5e}")
    print(f"half_band_step_pct = {step_pct / 2:.3f}")
    print(f"drift_pct = {drift_pct:.3f}")
    print(f"fine_room_pct = {span_pct / 2 - step_pct / 2 - drift_pct:.3f}")
    print(f"power_mw = {centre.current * vdd * 1e3:.3f}")
    print(f"start_ns = {start * 1e9:.3f}")
    print(f"stop_edges = {late_edges}")
    print(f"min_pulse_pct = {100 * shortest:.1f}")
    print(f"stop_level = {rest_level:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU time {used.ru_utime / 60:.2f} min (user, all runs of this bench)")


if __name__ == "__main__":
    try:
        main()
    except (dcochar.DcoCharError, KeyError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
