"""DCO bench: band coverage and overlap, fine gain and DNL, proportional step and power at one corner."""

import csv
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dcochar  # noqa: E402

JOBS = 3
TARGET_HZ = 5.5e9
DNL_CODES = (64, 1024, 2048)
SLOPE_SPAN = 64
KFINE_CODES = (1536, 2560)
# a band switch that opens leaves its plate to settle through the plate resistor over a
# few cycles, so a point where bit 2 or higher opened is measured twice
SLOW_BIT = 2


def gray(count):
    return [k ^ (k >> 1) for k in range(count)]


def band_runs(fine):
    """Every band at one fine code, in Gray order so that one switch moves at a time.

    Returns the points and, for each band, the index of the result that is kept.
    """
    order = gray(dcochar.BANDS)
    points, keep = [], {}
    for index, band in enumerate(order):
        points.append(dcochar.Point(band, fine, 0, 0))
        if index and (order[index - 1] & ~band) >> SLOW_BIT:
            points.append(dcochar.Point(band, fine, 0, 0))
        keep[band] = len(points) - 1
    return points, keep


def sweep_bands(header, netlist, workdir):
    """fmin and fmax of every band. The lower bands get a longer window and a larger step,
    so each half of each fine code's sequence is split into two runs of similar cost."""
    runs, timings, places = [], [], []
    for fine in (0, dcochar.FINE_TOP):
        points, _ = band_runs(fine)
        half = next(k for k, p in enumerate(points) if p.band >= dcochar.BANDS // 2)
        for first, last, timing in ((0, half, dcochar.COARSE_LOW), (half, len(points), dcochar.COARSE)):
            middle = (first + last) // 2
            for start, stop in ((first, middle), (middle, last)):
                runs.append(points[start:stop])
                timings.append(timing)
                places.append((fine, start))
    results = dcochar.measure_runs(header, netlist, workdir, runs, JOBS, timings, prefix="bands")
    flat = {}
    for (fine, start), run in zip(places, results):
        for k, result in enumerate(run):
            flat[fine, start + k] = result
    table = {}
    for fine in (0, dcochar.FINE_TOP):
        _, keep = band_runs(fine)
        table[fine] = [flat[fine, keep[band]].frequency for band in range(dcochar.BANDS)]
    return table[0], table[dcochar.FINE_TOP]


def chosen_band(fmin, fmax):
    centres = [(low + high) / 2 for low, high in zip(fmin, fmax)]
    return min(range(len(centres)), key=lambda b: abs(centres[b] - TARGET_HZ))


def characterise_band(header, netlist, workdir, band):
    P = dcochar.Point
    coarse_codes = sorted({c + d for c in DNL_CODES for d in (-SLOPE_SPAN, SLOPE_SPAN)} | set(KFINE_CODES) | {2048})
    coarse = [P(band, c, 0, 0) for c in coarse_codes]
    precise = [[P(band, c - 1, 0, 0), P(band, c, 0, 0), P(band, c - 1, 0, 0)] for c in DNL_CODES]
    precise.append([P(band, 2048, dcochar.PROP_CELLS, 0), P(band, 2048, dcochar.PROP_CELLS, 1),
                    P(band, 2048, dcochar.PROP_CELLS, 0)])
    precise.append([P(band, 2048, 0, 0), P(band, 2048, 0, 1), P(band, 2048, 0, 0)])

    # precise runs are long, so the coarse run shares the pool with them
    with ThreadPoolExecutor(max_workers=2) as pool:
        coarse_job = pool.submit(dcochar.measure_runs, header, netlist, workdir, [coarse], 1,
                                 dcochar.COARSE, "fine")
        precise_job = pool.submit(dcochar.measure_runs, header, netlist, workdir, precise, JOBS - 1,
                                  dcochar.PRECISE, "precise")
        coarse_results = coarse_job.result()[0]
        precise_results = precise_job.result()
    at = {p.fine: r for p, r in zip(coarse, coarse_results)}

    def step(run):
        a1, b, a2 = (r.frequency for r in run)
        return b - (a1 + a2) / 2

    k_fine = (at[KFINE_CODES[1]].frequency - at[KFINE_CODES[0]].frequency) / (KFINE_CODES[1] - KFINE_CODES[0])
    dnl = {}
    for code, run in zip(DNL_CODES, precise_results):
        local = (at[code + SLOPE_SPAN].frequency - at[code - SLOPE_SPAN].frequency) / (2 * SLOPE_SPAN)
        dnl[code] = dcochar.dnl_lsb(run[1].frequency, (run[0].frequency + run[2].frequency) / 2, local)
    prop_on = step(precise_results[3]) / dcochar.PROP_CELLS
    prop_off = step(precise_results[4])
    return at[2048], k_fine, dnl, prop_on, prop_off


def main():
    started = time.time()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = dcochar.supply_from_header(header)

    fmin, fmax = sweep_bands(header, netlist, workdir)
    with open(os.path.join(workdir, "dco_bands.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "fmin_hz", "fmax_hz"])
        for band in range(dcochar.BANDS):
            writer.writerow([corner, band, f"{fmin[band]:.6e}", f"{fmax[band]:.6e}"])

    band = chosen_band(fmin, fmax)
    centre, k_fine, dnl, prop_on, prop_off = characterise_band(header, netlist, workdir, band)
    start, late_edges, shortest, rest_level = dcochar.enable_check(header, netlist, workdir, dcochar.Point(band, 2048, 0, 0))

    print(f"# corner {corner}, band {band} is closest to {TARGET_HZ / 1e9:.1f} GHz "
          f"({centre.frequency / 1e9:.4f} GHz at fine 2048)")
    print(f"fmin_ghz = {min(fmin) / 1e9:.4f}")
    print(f"fmax_ghz = {max(fmax) / 1e9:.4f}")
    print(f"overlap_pct = {dcochar.overlap_pct(fmin, fmax):.2f}")
    print(f"band_step_pct = {dcochar.band_step_pct(fmin):.3f}")
    print(f"kfine_khz = {k_fine / 1e3:.3f}")
    print(f"span_pct = {100 * (fmax[band] - fmin[band]) / centre.frequency:.3f}")
    print(f"prop_step_khz = {prop_on / 1e3:.3f}")
    print(f"prop_off_khz = {prop_off / 1e3:.3f}")
    for code in DNL_CODES:
        print(f"dnl{code}_lsb = {dnl[code]:.3f}")
    print(f"power_mw = {centre.current * vdd * 1e3:.3f}")
    print(f"start_ns = {start * 1e9:.3f}")
    print(f"stop_edges = {late_edges}")
    print(f"min_pulse_pct = {100 * shortest:.1f}")
    print(f"stop_level = {rest_level:.3f}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (dcochar.DcoCharError, KeyError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
