#!/usr/bin/env python3
"""Loop model's bandwidth, spur and jitter over the cases the bandwidth control must hold."""
import argparse
import concurrent.futures
import csv
import os
import subprocess
import sys

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
FCWS = ("20", "22", "24", "21+1/256")
FIGURES = ("locked", "sigma_e_ps", "spur_dbc", "jitter_ps", "bw_mhz")


def cases():
    rows = []
    for corner in CORNERS:
        for fcw in FCWS:
            for dco_db in (0, 3, -3):
                rows.append((corner, fcw, dco_db, 0.0))
    for corner, fcw in (("ss_0p665v_125c", "21+1/256"), ("ff_0p735v_m40c", "22")):
        for white in (0.2, 0.4):
            rows.append((corner, fcw, 0, white))
    return rows


def parse(text):
    figures = {}
    for line in text.splitlines():
        if line.startswith("# gains: prop "):
            figures["prop"] = int(line.split()[3])
        elif line.startswith("# closed-loop peaking "):
            figures["peaking_db"] = float(line.split()[3])
        elif " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            if name in FIGURES:
                figures[name] = float(value)
    missing = [name for name in FIGURES + ("prop", "peaking_db") if name not in figures]
    if missing:
        raise ValueError("model report lacks " + ", ".join(missing))
    return figures


def inside(fcw, figures):
    """Whether a case holds: bandwidth window, jitter, lock, and the spur at the fractional FCW."""
    return (2.0 <= figures["bw_mhz"] <= 4.5 and figures["jitter_ps"] < 5 and figures["locked"] == 1 and
            (fcw != "21+1/256" or figures["spur_dbc"] <= -35))


def run(model, params_dir, out_dir, case, extra):
    corner, fcw, dco_db, white = case
    folder = os.path.join(out_dir, f"{corner}_{fcw.replace('+', 'p').replace('/', 'd')}_{dco_db:+d}db_{white:.1f}ps")
    os.makedirs(folder, exist_ok=True)
    command = [model, "report", "--params", os.path.join(params_dir, corner + ".params"), "--out", folder,
               "--fcw", fcw, "--seed", "1", "--dco-noise-db", str(dco_db), "--sampler-white-ps", str(white)] + extra
    done = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(folder, "report.txt"), "w") as log:
        log.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed ({done.returncode}): {done.stderr.strip()}")
    return parse(done.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__, epilog="other options go to every report")
    parser.add_argument("out")
    parser.add_argument("--model", default="build/model/sesdtc_model")
    parser.add_argument("--params", default="model/params")
    parser.add_argument("--jobs", type=int, default=2)
    arguments, extra = parser.parse_known_args()
    extra = [word for word in extra if word != "--"]

    rows = cases()
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda case: run(arguments.model, arguments.params, arguments.out, case, extra), rows))

    misses = 0
    path = os.path.join(arguments.out, "cases.csv")
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["corner", "fcw", "dco_db", "sampler_white_ps", "prop", "sigma_e_ps", "bw_mhz", "peaking_db",
                         "spur_dbc", "jitter_ps", "locked", "inside"])
        for (corner, fcw, dco_db, white), figures in zip(rows, results):
            holds = inside(fcw, figures)
            misses += not holds
            writer.writerow([corner, fcw, dco_db, white, figures["prop"], figures["sigma_e_ps"], figures["bw_mhz"],
                             figures["peaking_db"], figures["spur_dbc"], figures["jitter_ps"], int(figures["locked"]),
                             int(holds)])
            print(f"{corner:16s} {fcw:9s} {dco_db:+d} dB {white:.1f} ps  prop {figures['prop']:3d}  "
                  f"sigma_e {figures['sigma_e_ps']:.3f}  bw {figures['bw_mhz']:.3f}  peak {figures['peaking_db']:.2f}  "
                  f"spur {figures['spur_dbc']:.1f}  jitter {figures['jitter_ps']:.3f}{'' if holds else '  MISS'}")
    bandwidths = [figures["bw_mhz"] for figures in results]
    print(f"bw_mhz {min(bandwidths):.3f} to {max(bandwidths):.3f}, {misses} of {len(rows)} cases missed; table {path}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
