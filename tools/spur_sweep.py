#!/usr/bin/env python3
"""Fractional spur of the loop model over FCW 20 to 24 at one corner, from its parameter file."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

FCW_BITS = 10
LOW, HIGH = 20, 24
PATTERN_CODES = 16
SEED = 1
SMALLEST = 64
FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.M)
CALIBRATION = re.compile(r"^# converged over (\S+) cycles at mu 2\^-(\S+), then (\S+) at the operating mu", re.M)
NEEDED = ("locked", "spur_dbc", "jitter_ps", "bw_mhz")
# FCWs beside the folds: both ends, the spur row's FCW, the middle of each integer, and 1 to 3
# steps either side of every whole FCW, where the loop follows the gain error's sawtooth
NEAR_WHOLE = [Fraction(n) + side * Fraction(steps, 2 ** FCW_BITS)
              for n in range(LOW, HIGH + 1) for side in (1, -1) for steps in (1, 2, 3)
              if LOW < Fraction(n) + side * Fraction(steps, 2 ** FCW_BITS) < HIGH]
OTHERS = [Fraction(21) + Fraction(1, 256)] + NEAR_WHOLE + [Fraction(n) + Fraction(1, 2) for n in range(LOW, HIGH)]


class SweepError(Exception):
    pass


def read_table(path):
    """reference_hz and the DTC delays of a parameter file."""
    reference, delays = None, {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "reference_hz" and len(words) == 2:
                reference = float(words[1])
            elif words[0] == "dtc_delay" and len(words) == 3:
                delays[int(words[1])] = float(words[2])
        except ValueError:
            raise SweepError(f"{path}:{number}: garbled line '{line.strip()}'") from None
    if not reference or reference <= 0 or len(delays) < 2:
        raise SweepError(f"{path}: no reference_hz or fewer than two dtc_delay lines")
    codes = sorted(delays)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise SweepError(f"{path}: dtc_delay codes are not consecutive")
    return reference, codes, [delays[c] for c in codes]


def dtc_codes_per_period(fcw, reference, codes, delays):
    """K, the DTC codes in one DCO period: T_V over the least-squares slope of the delays over
    the codes a period spans, refined once, as the model presets it."""
    period = 1 / (fcw * reference)

    def slope(last):
        xs = [c for c in codes if c <= last]
        ys = delays[:len(xs)]
        mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
        return (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
                / sum((x - mean_x) ** 2 for x in xs))

    first = slope(codes[-1])
    if not first > 0:
        raise SweepError("the DTC delays do not rise with the code")
    lsb = slope(min(codes[-1], math.ceil(period / first)))
    if not lsb > 0:
        raise SweepError("the DTC delays do not rise with the code")
    return period / lsb


def quantised(value):
    return Fraction(round(value * 2 ** FCW_BITS), 2 ** FCW_BITS)


def fold_fcws(k_of_fcw):
    """FCWs whose fraction m/n folds the DTC's 16-code pattern to the carrier, for n the whole
    number nearest K/16: the code steps by frac K a cycle and drops by K at each wrap, so the
    pattern's strongest tones sit at multiples of n frac, and n frac near a whole number puts
    one inside the loop bandwidth."""
    found = {}
    for whole in range(LOW, HIGH):
        pattern = round(k_of_fcw(whole + 0.5) / PATTERN_CODES)
        for _ in range(3):
            fractions = [Fraction(m, pattern) for m in range(1, pattern)]
            settled = {round(k_of_fcw(whole + float(f)) / PATTERN_CODES) for f in fractions}
            if settled == {pattern}:
                break
            pattern = min(settled, key=lambda n: abs(n - pattern))
        for m in range(1, pattern):
            fcw = quantised(whole + m / pattern)
            if LOW < fcw < HIGH:
                found.setdefault(fcw, f"{whole}+{m}/{pattern}")
    return found


def sweep_list(k_of_fcw):
    """The folds and OTHERS, filled up to SMALLEST FCWs from eighths (halves and quarters first),
    then odd sixteenths."""
    rows = fold_fcws(k_of_fcw)
    for fcw in OTHERS:
        rows.setdefault(fcw, "")
    grid = [Fraction(n) + Fraction(j, 8) for j in (4, 2, 6, 1, 3, 5, 7) for n in range(LOW, HIGH)]
    grid += [Fraction(n) + Fraction(j, 16) for j in range(1, 16, 2) for n in range(LOW, HIGH)]
    for fcw in grid:
        if len(rows) >= SMALLEST:
            break
        rows.setdefault(fcw, "")
    return sorted(rows.items())


def fcw_text(fcw):
    whole = math.floor(fcw)
    fraction = fcw - whole
    return f"{whole}" if fraction == 0 else f"{whole}+{fraction.numerator}/{fraction.denominator}"


def figures_of(text):
    """The report's figures. spur_dbc is -inf where the FCW has no fractional tone below f_R/2
    (a whole FCW, or a half, whose tone sits at f_R/2); every other figure must be finite."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise SweepError(f"the model printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SweepError(f"the model's {name} is not a number: {value}") from None
    for name in NEEDED:
        if name not in found:
            raise SweepError(f"the model printed no {name}")
        if found[name] != found[name] or (abs(found[name]) == math.inf and found[name] != -math.inf) or \
                (name != "spur_dbc" and abs(found[name]) == math.inf):
            raise SweepError(f"the model's {name} is not a number")
    return found


def calibration_of(text):
    """Cycles at the large mu, the large mu's shift and the cycles at the operating mu, from the
    report's log."""
    found = CALIBRATION.findall(text)
    if len(found) != 1:
        raise SweepError(f"the model printed {len(found)} calibration lines where one was expected")
    try:
        cycles, shift, settle = (int(value) for value in found[0])
    except ValueError:
        raise SweepError(f"garbled calibration line: {found[0]}") from None
    if cycles < 0 or settle < 0:
        raise SweepError(f"negative calibration length: {found[0]}")
    return cycles, shift, settle


def run_one(params, folder, fcw):
    out = folder / f"fcw_{int(fcw * 2 ** FCW_BITS)}"
    out.mkdir(parents=True, exist_ok=True)
    command = [str(model.MODEL), "report", "--params", str(params), "--out", str(out), "--fcw", fcw_text(fcw),
               "--seed", str(SEED)]
    result = subprocess.run(command, capture_output=True, text=True)
    (out / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"exit code {result.returncode}: {(result.stderr.strip().splitlines() or [''])[-1]}"
    try:
        figures = figures_of(result.stdout)
        figures["calibration"] = calibration_of(result.stdout)
        return figures, ""
    except SweepError as error:
        return None, str(error)


def worst(rows):
    measured = [row for row in rows if row["spur_dbc"] not in ("", -math.inf) and row["locked"] == 1]
    if not measured:
        raise SweepError("no FCW gave a spur")
    return max(measured, key=lambda row: row["spur_dbc"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="the corner's parameter file")
    parser.add_argument("out", help="folder for each run and spur.csv")
    arguments = parser.parse_args()
    jobs = int(os.environ.get("SESDTC_JOBS", "3"))
    if not model.MODEL.exists():
        raise SweepError(f"the loop model {model.MODEL} is not built (make -C model)")
    reference, codes, delays = read_table(arguments.params)
    fcws = sweep_list(lambda fcw: dtc_codes_per_period(fcw, reference, codes, delays))
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"# spur sweep on {arguments.params}: {len(fcws)} FCWs from {fcw_text(fcws[0][0])} to "
          f"{fcw_text(fcws[-1][0])}, seed {SEED}, K preset 5% high and calibrated as in the report run, "
          f"{jobs} at a time")
    print("# K at FCW " + ", ".join(f"{n}: {dtc_codes_per_period(n, reference, codes, delays):.1f} codes"
                                    for n in range(LOW, HIGH + 1)))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run_one(arguments.params, folder, item[0]), fcws))
    rows, failed, calibrations = [], [], set()
    for (fcw, fold), (figures, error) in zip(fcws, results):
        row = {"fcw": fcw_text(fcw), "fcw_value": f"{float(fcw):.10f}", "fold": fold, "locked": 0,
               "spur_dbc": "", "jitter_ps": "", "bw_mhz": "", "calibration_cycles": "", "error": error}
        if figures:
            row.update(locked=int(figures.get("locked", 0)), spur_dbc=round(figures["spur_dbc"], 2),
                       jitter_ps=round(figures["jitter_ps"], 4), bw_mhz=round(figures["bw_mhz"], 3),
                       calibration_cycles=figures["calibration"][0] + figures["calibration"][2])
            calibrations.add(figures["calibration"])
        if not figures or row["locked"] != 1:
            failed.append(f"{row['fcw']} ({error or 'not locked'})")
        rows.append(row)
        print(f"{row['fcw']:>14} {row['fold']:>10} spur {row['spur_dbc']!s:>8} dBc  locked {row['locked']}"
              + (f"  {error}" if error else ""))
    with open(folder / "spur.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    top = worst(rows)
    print(f"worst spur {top['spur_dbc']:.2f} dBc at FCW {top['fcw']} ({float(top['fcw_value']):.6f}), "
          f"{len(rows) - len(failed)} of {len(rows)} FCWs locked and measured (model)")
    for cycles, shift, settle in sorted(calibrations):
        print(f"calibration: {cycles} cycles at mu 2^-{shift}, then {settle} at the operating mu")
    if len(calibrations) > 1:
        raise SweepError("the runs calibrated for different lengths")
    if failed:
        raise SweepError(f"{len(failed)} FCWs failed: {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except (SweepError, OSError) as error:
        print(f"spur sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
