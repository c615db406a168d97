"""Time-step bench: DCO, DTC and sampler figures at halved maximum steps, and the largest converged step."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dcochar  # noqa: E402
import dtcchar  # noqa: E402
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("dco", "dtc", "sampler", "counter", "cgm_bias", "outbuf")
RESULT_FILE = "timestep.json"

# Every part runs at the first steps; a part whose last halving still moves a figure by a
# tenth of its budget is halved again, down to SMALLEST.
FIRST_STEPS = (4e-12, 2e-12, 1e-12, 0.5e-12)
SMALLEST = 0.125e-12
JOBS = 2

# DCO: the band nearest the target at the centre code, K_fine over the dco bench's codes
TARGET_HZ = 5.5e9
CENTRE_CODE = 8192
KFINE_CODES = (7680, 8704)

# DTC: every 16th code, and fine codes inside a tap and across segment boundaries
DTC_CODES = tuple(sorted(set(range(0, 305, 16)) | {8, 15, 136, 143, 271}))
DTC_PERIOD = 2.4e-9

SAMPLER_DECK = ROOT / "benches" / "sampler.sp"

# CPU of the whole transistor loop at T_V/50, from its timing run at the typical corner
LOOP_CPU_A_CYCLE = 1.1
LOOP_STEP = 3.6e-12
LOOP_DCO_CYCLES = 22.125

# A tenth of each figure's budget. relative: the change is taken in percent of the value.
Quantity = namedtuple("Quantity", "key label unit tenth relative")
QUANTITIES = (
    Quantity("dco_ghz", "DCO frequency at the centre code", "GHz", 0.065, True),
    Quantity("kfine_khz", "Fine gain K_fine", "kHz", 0.4, True),
    Quantity("lsb_ps", "DTC LSB (best-fit gain)", "ps", 0.03, False),
    Quantity("inl_pp_ps", "DTC INL after best-fit gain, peak to peak", "ps", 0.1, False),
    Quantity("offset_ps", "Sampler offset", "ps", 0.2, False),
)
PARTS = {"dco": ("dco_ghz", "kfine_khz"), "dtc": ("lsb_ps", "inl_pp_ps"), "sampler": ("offset_ps",)}
# CPU of each part at one step, relative to the DCO, to start the longest runs first
WEIGHT = {"dco": 1, "dtc": 6, "sampler": 2}


class TimestepError(Exception):
    pass


# convergence

def checked_values(steps, values):
    """Steps and values as floats; a failed simulation stays None, a value that is not finite fails."""
    steps = [float(s) for s in steps]
    if len(steps) < 2 or len(values) != len(steps):
        raise TimestepError("need one value for each of two or more steps")
    if any(b >= a for a, b in zip(steps, steps[1:])) or steps[-1] <= 0:
        raise TimestepError("steps must be positive and in falling order")
    numbers = []
    for step, value in zip(steps, values):
        if value is not None and not np.isfinite(value):
            raise TimestepError(f"value {value} at step {step:.4g} s is not finite")
        numbers.append(None if value is None else float(value))
    return steps, numbers


def changes(steps, values, relative):
    """Change from each step to the next smaller one, None where either failed; in percent of the
    larger step's value if relative."""
    steps, values = checked_values(steps, values)
    moves = []
    for a, b in zip(values, values[1:]):
        if a is None or b is None:
            moves.append(None)
        elif relative:
            if a == 0:
                raise TimestepError("a relative change from zero")
            moves.append(100.0 * abs(b - a) / abs(a))
        else:
            moves.append(abs(b - a))
    return moves


def converged_step(steps, values, tenth, relative=False):
    """Largest step from which every further halving moves the value by less than tenth.

    None when the last halving still moves it by tenth or more. A step whose simulation failed
    (value None) is never converged, and neither is any step above it.
    """
    moves = changes(steps, values, relative)
    chosen = None
    for index in range(len(moves) - 1, -1, -1):
        if moves[index] is None or moves[index] >= tenth:
            break
        chosen = float(steps[index])
    return chosen


def common_step(largest):
    """The step converged for every quantity: the smallest of their largest converged steps."""
    if not largest or any(step is None for step in largest.values()):
        return None
    return min(largest.values())


# measurements, one kind at one step in one worker process

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def step_label(step):
    return f"{step * 1e12:g}ps".replace(".", "p")


def measure_dco(header, netlist, workdir, step, band):
    points = [dcochar.Point(band, code, 0, 0) for code in (KFINE_CODES[0], CENTRE_CODE, KFINE_CODES[1])]
    # dcochar keeps its step in one module constant, restored after this run
    saved, dcochar.MAX_STEP = dcochar.MAX_STEP, step
    try:
        results = dcochar.measure_runs(header, netlist, workdir, [points], 1, dcochar.COARSE, "dco")[0]
    finally:
        dcochar.MAX_STEP = saved
    below, centre, above = (r.frequency for r in results)
    return {"dco_ghz": centre / 1e9,
            "kfine_khz": (above - below) / (KFINE_CODES[1] - KFINE_CODES[0]) / 1e3}


def measure_dtc(header, netlist, workdir, step):
    delays = dtcchar.measure(header, netlist, workdir, DTC_CODES, period=DTC_PERIOD, max_step=step)
    _, gain = dtcchar.fit_gain(DTC_CODES, delays)
    return {"lsb_ps": gain * 1e12, "inl_pp_ps": dtcchar.inl_pp(DTC_CODES, delays) * 1e12,
            "delays_ps": [d * 1e12 for d in delays]}


TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s+\S+\s+)(\S+)(.*)$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*offset_ps\s*=\s*(\S+)\s*$", re.MULTILINE)


def sampler_deck(text, header, netlist, step):
    """The sampler bench's own deck with signoff's header and cells, every transient at the given step."""
    lines = text.splitlines()
    body, count = [], 0
    for line in lines[1:]:
        match = TRAN.match(line)
        if match:
            line = f"{match.group(1)}{step:.4e}{match.group(3)}{step:.4e}{match.group(5)}"
            count += 1
        if line.strip().lower() == ".endc":
            body.append(f"echo {ngrun.FINISHED}")
        body.append(line)
    if count == 0:
        raise TimestepError(f"no tran command found in {SAMPLER_DECK}")
    if not any(line.strip().lower() == ".endc" for line in lines):
        raise TimestepError(f"no control block in {SAMPLER_DECK}")
    head = [f"* sampler offset at a maximum step of {step * 1e12:g} ps",
            f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    return "\n".join(head + body) + "\n"


def offset_from_log(text):
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise TimestepError(f"{len(found)} offset_ps lines in the sampler log, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise TimestepError(f"offset_ps is not a number: {found[0]}") from None
    if not np.isfinite(value):
        raise TimestepError("offset_ps is not finite")
    return value


def measure_sampler(header, netlist, workdir, step):
    deck = Path(workdir) / "sampler.sp"
    deck.write_text(sampler_deck(SAMPLER_DECK.read_text(), header, netlist, step))
    return {"offset_ps": offset_from_log(ngrun.run(deck, TimestepError))}


def run_task(task):
    kind, step, header, netlist, folder, band = task
    workdir = Path(folder) / f"{kind}_{step_label(step)}"
    workdir.mkdir(parents=True, exist_ok=True)
    before = children_cpu()
    try:
        if kind == "dco":
            values = measure_dco(header, netlist, str(workdir), step, band)
        elif kind == "dtc":
            values = measure_dtc(header, netlist, str(workdir), step)
        else:
            values = measure_sampler(header, netlist, str(workdir), step)
    except (TimestepError, dcochar.DcoCharError, dtcchar.DtcCharError, OSError, ValueError) as error:
        values = {key: None for key in PARTS[kind]}
        values["failure"] = str(error)
    return kind, step, values, children_cpu() - before


# netlists and results

def netlist_sources():
    """Last commit and content hash of each cell's schematic, so the table names what it ran."""
    sources = {}
    for cell in CELLS:
        path = f"spice/{cell}.sp"
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", path], cwd=ROOT,
                                capture_output=True, text=True).stdout.strip()
        blob = subprocess.run(["git", "hash-object", path], cwd=ROOT, capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", path], cwd=ROOT).returncode != 0
        if not blob:
            raise TimestepError(f"cannot read {path}")
        sources[cell] = {"path": path, "commit": commit or "uncommitted", "blob": blob[:10], "edited": dirty}
    return sources


def part_of(key):
    return next(part for part, keys in PARTS.items() if key in keys)


def settled(part, runs):
    """True when the last halving of a part moved each of its figures by less than a tenth of its budget."""
    steps = runs[part]["steps"]
    if len(steps) < 2:
        return False
    for quantity in QUANTITIES:
        if quantity.key in PARTS[part]:
            values = [v[quantity.key] for v in runs[part]["values"]]
            last = changes(steps, values, quantity.relative)[-1]
            if last is None or last >= quantity.tenth:
                return False
    return True


def decide(runs):
    largest, moves = {}, {}
    for quantity in QUANTITIES:
        part = runs[part_of(quantity.key)]
        values = [v[quantity.key] for v in part["values"]]
        moves[quantity.key] = changes(part["steps"], values, quantity.relative)
        largest[quantity.key] = converged_step(part["steps"], values, quantity.tenth, quantity.relative)
    return largest, moves, common_step(largest)


def bench():
    started = time.time()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    sources = netlist_sources()

    search_before = children_cpu()
    try:
        band = dcochar.search_band(header, netlist, os.path.join(folder, "band_search"), TARGET_HZ, CENTRE_CODE)
    except dcochar.DcoCharError as error:
        raise TimestepError(str(error)) from None
    search_cpu = children_cpu() - search_before
    print(f"# corner {corner}: band {band} is nearest {TARGET_HZ / 1e9:.1f} GHz at fine {CENTRE_CODE}")

    runs = {part: {"steps": [], "values": [], "cpu_s": []} for part in PARTS}
    pending = [(part, step) for step in FIRST_STEPS for part in PARTS]
    with ProcessPoolExecutor(max_workers=JOBS) as pool:
        while pending:
            pending.sort(key=lambda item: -WEIGHT[item[0]] / item[1])
            tasks = [(part, step, header, netlist, folder, band) for part, step in pending]
            done = sorted(pool.map(run_task, tasks), key=lambda item: -item[1])
            for part, step, values, seconds in done:
                runs[part]["steps"].append(step)
                runs[part]["values"].append(values)
                runs[part]["cpu_s"].append(seconds)
            pending = []
            for part in PARTS:
                finer = runs[part]["steps"][-1] / 2
                if not settled(part, runs) and finer >= SMALLEST * (1 - 1e-9):
                    pending.append((part, finer))

    largest, moves, chosen = decide(runs)
    result = {
        "corner": corner, "wire_cap": os.environ.get("SIGNOFF_WIRE_CAP"), "folder": folder,
        "band": band, "quantities": [q._asdict() for q in QUANTITIES], "parts": PARTS, "runs": runs,
        "moves": moves, "largest": largest, "chosen": chosen, "band_search_cpu_s": search_cpu,
        "netlists": sources, "dtc_codes": list(DTC_CODES), "dtc_period_s": DTC_PERIOD,
    }
    Path(folder, RESULT_FILE).write_text(json.dumps(result, indent=1, default=float) + "\n")

    failures = []
    for part, run in runs.items():
        for step, values, seconds in zip(run["steps"], run["values"], run["cpu_s"]):
            label = step_label(step)
            if "failure" in values:
                failures.append(f"{part} at {step * 1e12:g} ps: {values['failure']}")
                continue
            for key in PARTS[part]:
                print(f"{key}_{label} = {values[key]:.6g}")
            print(f"{part}_cpu_s_{label} = {seconds:.1f}")
    for quantity in QUANTITIES:
        if largest[quantity.key] is None:
            print(f"# {quantity.key} is not converged at the smallest step")
        else:
            print(f"{quantity.key}_converged_ps = {largest[quantity.key] * 1e12:g}")
    if chosen is None:
        print("# no step is converged for every quantity")
    else:
        print(f"chosen_step_ps = {chosen * 1e12:g}")
    print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    if failures:
        raise TimestepError("simulations failed: " + "; ".join(failures))


# document

def rst_table(rows, header):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def ps(step):
    return f"{step * 1e12:g}" if step is not None else "none"


def local(text):
    return str(text).replace(str(ROOT) + os.sep, "")


def value_text(values, key):
    return "failed" if values.get(key) is None else f"{values[key]:.5g}"


def corner_section(result):
    runs = result["runs"]
    steps = sorted({s for run in runs.values() for s in run["steps"]}, reverse=True)
    quantities = [Quantity(**q) for q in result["quantities"]]
    title = f"{result['corner']}, wire_cap {result['wire_cap']} F"
    lines = [title, "-" * len(title), ""]
    lines += [f"The DCO figures are at band {result['band']}, the band nearest {TARGET_HZ / 1e9:.1f} GHz at "
              f"fine code {CENTRE_CODE}. The DTC figures come from {len(result['dtc_codes'])} codes at a "
              f"{result['dtc_period_s'] * 1e9:g} ns reference period. Every figure here comes from one run of the timestep bench "
              f"(signoff sim, bench timestep, --corner {result['corner']}) in {local(result['folder'])}.", ""]

    def cell(part, step, pick):
        run = runs[part]
        for index, s in enumerate(run["steps"]):
            if abs(s - step) <= 1e-3 * step:
                return pick(run, index)
        return "not run"

    header = ["Figure (unit)"] + [f"{ps(s)} ps" for s in steps]
    rows = []
    for q in quantities:
        part = part_of(q.key)
        rows.append([f"{q.label} ({q.unit})"] + [cell(part, s, lambda r, i: value_text(r["values"][i], q.key))
                                                for s in steps])
    for part in result["parts"]:
        rows.append([f"CPU time, {part} (s)"] + [cell(part, s, lambda r, i: f"{r['cpu_s'][i]:.0f}") for s in steps])
    lines += rst_table(rows, header) + [""]

    lines += ["Each change is taken from the next larger step to the step of its column, and * marks a change "
              "of a tenth of the budget or more.", ""]
    header = ["Change (unit)", "Tenth of budget"] + [f"{ps(s)} ps" for s in steps[1:]] + ["Converged at (ps)"]
    rows = []
    for q in quantities:
        part = runs[part_of(q.key)]
        unit = "%" if q.relative else q.unit
        marks = {round(s * 1e15): "n/a" if m is None else f"{m:.3g}" + ("" if m < q.tenth else " *")
                 for s, m in zip(part["steps"][1:], result["moves"][q.key])}
        rows.append([f"{q.label} ({unit})", f"{q.tenth:g}"] + [marks.get(round(s * 1e15), "not run") for s in steps[1:]]
                    + [ps(result["largest"][q.key])])
    lines += rst_table(rows, header) + [""]

    failed = [(part, step, values["failure"]) for part, run in runs.items()
              for step, values in zip(run["steps"], run["values"]) if "failure" in values]
    for part, step, reason in failed:
        lines += [f"The {part} run at {ps(step)} ps did not finish ({local(reason)}).", ""]
        below = [s for s in runs[part]["steps"] if s < step]
        limited = [q.label for q in quantities if part_of(q.key) == part and below
                   and result["largest"][q.key] == max(below)]
        if limited:
            lines += [f"This failure, not a change, sets the converged step for {' and '.join(limited)}.", ""]
    chosen = result["chosen"]
    if chosen is None:
        lines += ["No step of the sweep is converged for every figure at this corner.", ""]
    else:
        lines += [f"Every figure is converged at {ps(chosen)} ps at this corner.", ""]

    rows = [[cell, s["commit"] + (" (edited)" if s["edited"] else ""), s["blob"]] for cell, s in result["netlists"].items()]
    lines += ["The netlists were these (last commit and content hash of each file in spice/):", ""]
    lines += rst_table(rows, ["Cell", "Commit", "Blob"]) + [""]
    return lines


def write_doc(path, folders, command):
    results = []
    for folder in folders:
        found = sorted(Path(folder).rglob(RESULT_FILE))
        if len(found) != 1:
            raise TimestepError(f"{folder}: {len(found)} {RESULT_FILE} files, expected one")
        results.append(json.loads(found[0].read_text()))
    chosen = [r["chosen"] for r in results]
    lines = [f".. Written by {command}", "", "Maximum time step", "=================", ""]
    lines += [
        "The kit's BSIM-CMG model gives ngspice no truncation error, so the maximum time step alone sets both "
        "accuracy and cost. We halve the step and rerun the DCO, DTC and sampler measurements at each value, on "
        "transistors (schematic netlists). A step counts as converged for a figure when it and every further "
        "halving move that figure by less than a tenth of its budget. Every part runs at "
        f"{', '.join(ps(s) for s in FIRST_STEPS[:-1])} and {ps(FIRST_STEPS[-1])} ps, "
        f"and a part whose last halving still moves one of its figures too much is halved again, down to "
        f"{ps(SMALLEST)} ps.",
        "",
        f"The DCO band is the one nearest {TARGET_HZ / 1e9:.1f} GHz at fine code {CENTRE_CODE}, found by a binary "
        f"search with the DCO characterisation's own coarse timing. At each step one run then holds fine codes "
        f"{KFINE_CODES[0]}, {CENTRE_CODE} and {KFINE_CODES[1]} in turn with the dco bench's coarse windows. The "
        f"frequency is taken at {CENTRE_CODE}, and K_fine is the frequency difference of the outer two codes "
        f"over {KFINE_CODES[1] - KFINE_CODES[0]} codes. The DTC runs every 16th code from 0 to 304 and a few "
        "codes inside taps in one transient. Its LSB is the best-fit gain over those codes, and its INL is the "
        "peak-to-peak residual from that line. The sampler offset comes from the sampler bench's own deck (a "
        "bisection of the fref_d timing against ckv) with every transient at the step under test.",
        "",
    ]
    budget = [["DCO frequency", "half a band step, 0.65% of f", "0.065%"],
              ["K_fine", "4%", "0.4%"],
              ["DTC LSB", "the 0.5 to 0.8 ps window", "0.03 ps"],
              ["DTC INL", "1.0 ps", "0.1 ps"],
              ["Sampler offset", "2 ps", "0.2 ps"]]
    lines += rst_table(budget, ["Figure", "Budget", "Tenth"]) + [""]
    if all(c is not None for c in chosen):
        step = min(chosen)
        loop = LOOP_CPU_A_CYCLE * LOOP_STEP / step
        lines += [f"The step for every bench and the loop is {ps(step)} ps, the largest converged "
                  f"for every figure at each corner in this file. CPU time scales inversely with the step. "
                  f"The transistor loop took {LOOP_CPU_A_CYCLE:g} s of CPU a DCO cycle at "
                  f"{ps(LOOP_STEP)} ps, so at {ps(step)} ps it would take about {loop:.1f} s a DCO cycle, "
                  f"or {loop * LOOP_DCO_CYCLES:.0f} s a reference cycle at FCW {LOOP_DCO_CYCLES:g}. These "
                  "loop figures are scaled from that run, not simulated at the new step.", ""]
    else:
        lines += ["No step of the sweep is converged for every figure at every corner in this file.", ""]
    for result in results:
        lines += corner_section(result)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
    return [f"{r['corner']} {part} at {ps(step)} ps" for r in results for part, run in r["runs"].items()
            for step, values in zip(run["steps"], run["values"]) if "failure" in values]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--doc", help="write this file from the timestep runs in the given folders")
    parser.add_argument("folders", nargs="*")
    arguments = parser.parse_args()
    if arguments.doc:
        if not arguments.folders:
            raise TimestepError("--doc needs one or more run folders")
        failed = write_doc(arguments.doc, arguments.folders, "python3 benches/timestep.py " + " ".join(sys.argv[1:]))
        if failed:
            raise TimestepError(f"{arguments.doc} is written, but these runs did not finish: {', '.join(failed)}")
    else:
        bench()


if __name__ == "__main__":
    try:
        main()
    except (TimestepError, dcochar.DcoCharError, dtcchar.DtcCharError, KeyError, OSError, ValueError) as error:
        print(f"timestep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
