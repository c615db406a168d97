"""DCO bench: the band table and the largest gate oxide voltage that the rows judge at one corner; with --characterise also the fine gain,
proportional kick, output skew, drift, power and enable, and with --dnl also the DNL at the large carries."""

import argparse
import csv
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcochar  # noqa: E402
import oxide  # noqa: E402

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
# The first sub-node settles through 300 Ohm against the 12 pF series capacitor, about 3.6 ns,
# and a large carry switches most of the fine bank, so the DNL points are held 3 ns.
DNL_TIMING = dcochar.Timing(settle=2.5e-9, window=0.8e-9, hold=3e-9, fine_hold=3e-9)


# Oxide run: the code extremes, each fine point entered by a half-bank step of the fine code
# (the largest the band search makes when it re-centres), the band by all seven bits at once,
# and pb toggled at the largest prop code as the loop does every reference cycle.
P = dcochar.Point
OXIDE_RUN = (P(127, dcochar.FINE_CENTRE, 64, 0), P(127, 0, dcochar.PROP_TOP, 1),
             P(127, dcochar.FINE_CENTRE, dcochar.PROP_TOP, 0), P(0, dcochar.FINE_TOP, dcochar.PROP_TOP, 1),
             P(0, dcochar.FINE_CENTRE, dcochar.PROP_TOP, 0), P(64, 0, 0, 0))
OXIDE_TIMING = dcochar.Timing(settle=2e-9, window=0.6e-9, hold=0.5e-9)


def gray_rank(band):
    """Place of a band in the Gray sequence of the band code."""
    rank, shifted = band, band >> 1
    while shifted:
        rank ^= shifted
        shifted >>= 1
    return rank


def gray_sequence(bands, codes):
    """The bands at each of the fine codes, in Gray order of the band code, each band entered
    at the code the last one ended on. The first point after band bit 5 or 6 changes is
    repeated (SLOW_REPEATS). Returns the points and, for each (band, fine), the index kept."""
    order = sorted(set(bands), key=gray_rank)
    points, keep = [], {}
    for index, band in enumerate(order):
        fines = codes if index % 2 == 0 else codes[::-1]
        changed = order[index - 1] ^ band if index else 0
        repeats = max([count for bit, count in SLOW_REPEATS.items() if changed >> bit & 1], default=0)
        for place, fine in enumerate(fines):
            points += [dcochar.Point(band, fine, 0, 0)] * (1 + (repeats if place == 0 else 0))
            keep[band, fine] = len(points) - 1
    return points, keep


def band_sequence():
    """Every band at fine 0 and at the top fine code, in Gray order so that one band switch
    moves at a time."""
    return gray_sequence(range(dcochar.BANDS), (0, dcochar.FINE_TOP))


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
    """K_fine, the supply steps and the power at the lock code, the two temperatures, and the
    proportional kick as a slope over the prop codes."""
    P = dcochar.Point
    lock_run = [P(band, lock - KFINE_SPAN, 0, 0), P(band, lock + KFINE_SPAN, 0, 0), P(band, lock, 0, 0),
                P(band, lock, 0, 0), P(band, lock, 0, 0)]
    offsets = (0, 0, 0, SUPPLY_STEP, -SUPPLY_STEP)
    hot = [P(band, lock, 0, 0)]
    corner_temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if corner_temperature != corner_temperature:
        raise dcochar.DcoCharError("SIGNOFF_TEMP is not set")
    settings = [dcochar.Setting(offsets, None), dcochar.Setting(0.0, corner_temperature + TEMPERATURE_STEP),
                dcochar.Setting(0.0, corner_temperature - TEMPERATURE_STEP)]

    # The kick is one run beside the others, because each run of it settles for 9 ns first.
    with ThreadPoolExecutor(max_workers=2 if JOBS > 1 else 1) as pool:
        kick_job = pool.submit(dcochar.kick_slope, header, netlist, workdir, band, lock)
        results = dcochar.measure_runs(header, netlist, workdir, [lock_run, hot, hot], max(1, JOBS - 1),
                                       dcochar.PRECISE, "precise", settings)
        kick = kick_job.result()

    low, high, centre, up, down = results[0]
    return {
        "k_fine": (high.frequency - low.frequency) / (2 * KFINE_SPAN), "centre": centre, "kick": kick,
        "prop_step": kick.swing_per_unit / 2,
        "kvdd": (up.frequency - down.frequency) / (2 * SUPPLY_STEP),
        "ktemp": (results[1][0].frequency - results[2][0].frequency) / (2 * TEMPERATURE_STEP),
        "skew": [r.skew for r in results[0]],
    }


def measure_dnl(header, netlist, workdir, band):
    """DNL at each carry in mean LSBs, from the step B - (A1 + A2)/2 of a run A, B, A with the
    local LSB from the codes SLOPE_SPAN either side, each point after a long hold."""
    P = dcochar.Point
    runs = [[P(band, code - SLOPE_SPAN, 0, 0), P(band, code + SLOPE_SPAN, 0, 0),
             P(band, code - 1, 0, 0), P(band, code, 0, 0), P(band, code - 1, 0, 0)] for code in DNL_CODES]
    results = dcochar.measure_runs(header, netlist, workdir, runs, JOBS, DNL_TIMING, "dnl")
    dnl = {}
    for code, run in zip(DNL_CODES, results):
        below, above, a1, b, a2 = (r.frequency for r in run)
        dnl[code] = dcochar.dnl_lsb(b, (a1 + a2) / 2, (above - below) / (2 * SLOPE_SPAN))
    return dnl


def oxide_check(header, netlist, workdir):
    """Largest gate oxide voltage of the DCO's transistors over OXIDE_RUN, from its first window on."""
    with open(netlist) as handle:
        devices = oxide.flatten(oxide.read_subckts(handle.read()), "dco", "xdco", dcochar.dco_nodes())
    nodes = oxide.saved_nodes(devices)
    time, columns = dcochar.simulate(header, netlist, workdir, OXIDE_RUN, OXIDE_TIMING, dcochar.supply_from_header(header),
                                     "oxide", vectors=[f"v({node})" for node in nodes])
    try:
        return oxide.largest(devices, time, dict(zip(nodes, columns)), start=dcochar.windows(OXIDE_RUN, OXIDE_TIMING)[0])
    except oxide.OxideError as error:
        raise dcochar.DcoCharError(f"oxide run: {error}") from None


def main(characterise=False, dnl=False):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = dcochar.supply_from_header(header)
    print(f"# corner {corner}, wire_cap {os.environ.get('SIGNOFF_WIRE_CAP', 'unknown')}, "
          f"max step {dcochar.MAX_STEP:.2e} s, schematic (transistors) with the sampler, counter and output buffer as loads")

    # probes of the lowest and highest band, each a run of its own because bits 5 and 6 are
    # slow to switch
    with ThreadPoolExecutor(max_workers=1) as pool:
        oxide_job = pool.submit(oxide_check, header, netlist, workdir)
        probe = [run[0].frequency for run in dcochar.measure_runs(
            header, netlist, workdir, [[P(0, 0, 0, 0)], [P(dcochar.BANDS - 1, 0, 0, 0)]], min(2, JOBS), PROBE, "probe")]
        fmin, fmax = sweep_bands(header, netlist, workdir, band_estimate(probe))
        stress = oxide_job.result()
    with open(os.path.join(workdir, "dco_bands.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "fmin_hz", "fmax_hz"])
        for band in range(dcochar.BANDS):
            writer.writerow([corner, band, f"{fmin[band]:.6e}", f"{fmax[band]:.6e}"])
    step_pct = dcochar.band_step_pct(fmin)
    print(f"fmin_ghz = {min(fmin) / 1e9:.4f}")
    print(f"fmax_ghz = {max(fmax) / 1e9:.4f}")
    print(f"overlap_pct = {dcochar.overlap_pct(fmin, fmax):.2f}")
    print(f"band_step_pct = {step_pct:.3f}")
    print(f"# largest oxide voltage: gate to {stress.terminal} of {stress.device} at {stress.time * 1e9:.3f} ns")
    print(f"oxide_v = {stress.volts:.4f}")
    print(f"oxide_ratio = {stress.volts / vdd:.4f}")

    if characterise or dnl:
        band = chosen_band(fmin, fmax)
        with ThreadPoolExecutor(max_workers=2) as pool:
            enable_job = pool.submit(dcochar.enable_check, header, netlist, workdir)
            found = characterise_band(header, netlist, workdir, band, lock_code(fmin[band], fmax[band]))
            start, late_edges, shortest, rest_level = enable_job.result()
        describe_band(band, found, fmin, fmax, step_pct, vdd)
        print(f"start_ns = {start * 1e9:.3f}")
        print(f"stop_edges = {late_edges}")
        print(f"min_pulse_pct = {100 * shortest:.1f}")
        print(f"stop_level = {rest_level:.3f}")
    if dnl:
        found_dnl = measure_dnl(header, netlist, workdir, band)
        for code in DNL_CODES:
            print(f"dnl{code}_lsb = {found_dnl[code]:.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU time {used.ru_utime / 60:.2f} min (user, all runs of this bench)")


def describe_band(band, found, fmin, fmax, step_pct, vdd):
    """The figures of the band nearest the target: fine gain, kick, skew, drift, fine room and power."""
    centre = found["centre"]
    span_pct = 100 * (fmax[band] - fmin[band]) / centre.frequency
    drift_pct = 100 * (abs(found["kvdd"]) * DRIFT_SUPPLY + abs(found["ktemp"]) * DRIFT_TEMPERATURE) / centre.frequency
    below = 100 * (centre.frequency - fmin[band]) / centre.frequency
    above = 100 * (fmax[band] - centre.frequency) / centre.frequency
    skews = found["skew"]
    print(f"# band {band} is closest to {TARGET_HZ / 1e9:.1f} GHz, lock code {lock_code(fmin[band], fmax[band])} "
          f"({centre.frequency / 1e9:.4f} GHz); room below {below:.2f}% and above {above:.2f}%")
    print(f"kfine_khz = {found['k_fine'] / 1e3:.3f}")
    print(f"span_pct = {span_pct:.3f}")
    kick = found["kick"]
    print(f"# pb swing {kick.swing_per_unit:.1f} Hz a prop unit, the slope over prop codes "
          + ", ".join(f"{prop} ({swing / 1e3:.2f} kHz)" for prop, swing in zip(kick.props, kick.swings))
          + f"; intercept {kick.intercept / 1e3:.2f} kHz, rms residual {kick.residual / 1e3:.2f} kHz")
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


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--characterise", action="store_true",
                        help="also measure the band nearest the target: fine gain, kick, skew, drift, power and enable")
    parser.add_argument("--dnl", action="store_true", help="also characterise and measure the DNL at the large carries")
    arguments = parser.parse_args()
    try:
        main(arguments.characterise, arguments.dnl)
    except (dcochar.DcoCharError, oxide.OxideError, KeyError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
