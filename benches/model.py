"""Model bench: the blocks measured at the corner, the model's parameter file, then the loop model."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import paramfile  # noqa: E402
import waveform  # noqa: E402
from blockmath import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "sesdtc_model"
JOBS = int(os.environ.get("SESDTC_JOBS", "3"))
SEED = 1
FCW = "21+1/256"

# bandwidth and jitter over FCW, and the spur near both ends of the range, which runs on the
# bands of FCW 20 and 24
FCW_BANDWIDTH = ("20", "22", "24")
FCW_SPUR = ("20+1/1024", "23+1023/1024")
# calibration of the spur_fcw runs: 4,000,000 cycles at mu 2^-12 from K 5% high, the model's own
# default, after which K near a whole FCW is within about 0.3% (Loop model, Fractional spur over the range)
SPUR_FCW_CALIBRATION_CYCLES = 4_000_000
# DCO noise moved either way from its estimate
DCO_NOISE_DB = (3.0, -3.0)
# white timing noise added at the sampler, at one FCW at the slow and the fast corner
SAMPLER_WHITE_PS = (0.0, 0.2, 0.4)
SAMPLER_NOISE_FCW = {"ss": FCW, "ff": "22"}
PROCESSES = ("tt", "ss", "ff")

# every report run prints these
REPORTED = ("locked", "sigma_e_ps", "spur_dbc", "jitter_ps", "bw_mhz")
LINE = re.compile(r"^([a-z_]+) = (\S+)$")
PEAKING = re.compile(r"^# closed-loop peaking (\S+) dB", re.M)


class BenchError(Exception):
    pass


def fcw_value(text):
    """FCW as a number or as A+B/C."""
    match = re.fullmatch(r"\s*(\d+)\s*\+\s*(\d+)\s*/\s*(\d+)\s*", text)
    if match:
        whole, numerator, denominator = (int(g) for g in match.groups())
        return whole + numerator / denominator
    return float(text)


@dataclass(frozen=True)
class Run:
    """One report run of the loop model; runs alike are run once."""
    fcw: str
    dco_noise_db: float = 0.0
    sampler_white_ps: float = 0.0
    fast_cycles: int = 0

    def arguments(self):
        extra = ["--fcw", self.fcw, "--seed", str(SEED)]
        if self.dco_noise_db:
            extra += ["--dco-noise-db", f"{self.dco_noise_db:g}"]
        if self.sampler_white_ps:
            extra += ["--sampler-white-ps", f"{self.sampler_white_ps:g}"]
        if self.fast_cycles:
            extra += ["--fast-cycles", str(self.fast_cycles)]
        return extra

    def case(self):
        parts = []
        if self.dco_noise_db:
            parts.append(f"DCO noise {self.dco_noise_db:+g} dB")
        if self.sampler_white_ps:
            parts.append(f"{self.sampler_white_ps:g} ps white noise added at the sampler")
        if self.fast_cycles:
            parts.append(f"{self.fast_cycles} fast cycles")
        return ", ".join(parts) or "noise at its estimate"

    def folder_name(self):
        name = self.fcw.replace("+", "p").replace("/", "_")
        if self.dco_noise_db:
            name += f"_dco{self.dco_noise_db:+g}db"
        if self.sampler_white_ps:
            name += f"_sampler{self.sampler_white_ps:g}ps"
        if self.fast_cycles:
            name += f"_fast{self.fast_cycles}"
        return name


def figure_plan(process, target=FCW, base_only=False):
    """Printed figures in order: (name, run, the run's figure it prints). With base_only, the
    target FCW's run alone."""
    if process not in PROCESSES:
        raise BenchError(f"process {process!r} is none of {', '.join(PROCESSES)}, so the bench cannot tell which "
                         "runs the corner needs")
    base = Run(target)
    plan = [("spur_dbc", base, "spur_dbc"), ("jitter_ps", base, "jitter_ps"), ("bw_mhz", base, "bw_mhz")]
    if base_only:
        return plan
    for fcw in FCW_BANDWIDTH:
        plan += [("bw_fcw_mhz", Run(fcw), "bw_mhz"), ("jitter_ps", Run(fcw), "jitter_ps")]
    plan += [("spur_fcw_dbc", Run(fcw, fast_cycles=SPUR_FCW_CALIBRATION_CYCLES), "spur_dbc") for fcw in FCW_SPUR]
    plan += [("bw_dco_noise_mhz", Run(fcw, dco_noise_db=db), "bw_mhz")
             for fcw in FCW_BANDWIDTH + (target,) for db in DCO_NOISE_DB]
    if process in SAMPLER_NOISE_FCW:
        fcw = SAMPLER_NOISE_FCW[process]
        plan += [("bw_sampler_noise_mhz", Run(fcw, sampler_white_ps=ps), "bw_mhz") for ps in SAMPLER_WHITE_PS]
    return plan


def plan_runs(plan):
    """The distinct runs of a plan, in the order first named."""
    return list(dict.fromkeys(run for _, run, _ in plan))


def band_fcws(plan):
    """FCWs whose bands the DCO must list: every FCW of the plan."""
    return sorted({fcw_value(run.fcw) for _, run, _ in plan})


def model_figures(text):
    """The figures of a report run and its closed-loop peaking. A figure missing, doubled or
    garbled raises; spur_dbc may be -inf (no fractional tone), every other one must be finite."""
    found = {}
    for line in text.splitlines():
        if line.startswith("#") or not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise BenchError(f"the model printed a line that is no figure: {line!r}")
        name, value = match.groups()
        if name in found:
            raise BenchError(f"the model printed {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"the model's {name} is not a number: {value!r}") from None
    for name in REPORTED:
        if name not in found:
            raise BenchError(f"the model printed no {name}")
        value = found[name]
        if math.isnan(value) or (math.isinf(value) and not (name == "spur_dbc" and value < 0)):
            raise BenchError(f"the model's {name} is not a number: {value}")
    if found["locked"] not in (0.0, 1.0):
        raise BenchError(f"the model's locked is {found['locked']:g}, not 0 or 1")
    peaking = PEAKING.findall(text)
    if len(peaking) != 1:
        raise BenchError(f"the model printed its closed-loop peaking {len(peaking)} times")
    try:
        found["peaking_db"] = float(peaking[0])
    except ValueError:
        raise BenchError(f"the model's closed-loop peaking is not a number: {peaking[0]!r}") from None
    return found


def run_model(params, folder, run=None):
    """One report run: its figures, or None and why it did not give them."""
    if not MODEL.exists():
        raise BenchError(f"the loop model {MODEL} is not built (make -C model), so no spur, jitter or "
                         "bandwidth can be given")
    run = run or Run(FCW)
    out = Path(folder) / "model" / run.folder_name()
    out.mkdir(parents=True, exist_ok=True)
    command = [str(MODEL), "report", "--params", str(params), "--out", str(out), *run.arguments()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=30 * 60)
    log = out / "model.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        said = (result.stderr.strip().splitlines() or [""])[-1]
        return None, f"exit code {result.returncode} ({said}); see {log}"
    try:
        return model_figures(result.stdout), ""
    except BenchError as error:
        return None, f"{error}; see {log}"


def number(value, digits):
    return f"{value:.{digits}f}" if math.isfinite(value) else f"{value}"


def run_line(run, figures):
    """One log line a run."""
    locked = "" if figures["locked"] == 1 else ", NOT LOCKED"
    return (f"FCW {run.fcw}, {run.case()}: bw_mhz {number(figures['bw_mhz'], 3)}, peaking "
            f"{number(figures['peaking_db'], 2)} dB, sigma_e {number(figures['sigma_e_ps'], 4)} ps, jitter "
            f"{number(figures['jitter_ps'], 4)} ps, spur {number(figures['spur_dbc'], 2)} dBc{locked}")


def printed_figures(plan, results):
    """The bench's figure lines, in the plan's order. A figure a run did not give raises."""
    lines = []
    for name, run, figure in plan:
        value = results[run][figure]
        if not math.isfinite(value):
            raise BenchError(f"{name}: the run at FCW {run.fcw} ({run.case()}) gave {figure} = {value}")
        lines.append(f"{name} = {value:.4f}")
    return lines


def run_plan(params, folder, plan, jobs=JOBS):
    """Every run of the plan side by side; each run's log line, then the figure lines. Any run
    that did not finish or print its figures fails the bench once all have ended."""
    runs = plan_runs(plan)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        outcomes = list(pool.map(lambda run: run_model(params, folder, run), runs))
    results, failed = {}, []
    for run, (figures, error) in zip(runs, outcomes):
        if figures is None:
            failed.append(f"FCW {run.fcw}, {run.case()}: {error}")
            print(f"# model FCW {run.fcw}, {run.case()}: failed, {error}")
            continue
        results[run] = figures
        print(f"# model {run_line(run, figures)}")
    if failed:
        raise BenchError(f"{len(failed)} of {len(runs)} model runs failed: " + "; ".join(failed))
    return printed_figures(plan, results)


NOMINAL_WIRE_CAP = 1.5e-16


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fcw", default=FCW, help="target FCW, a number or A+B/C")
    parser.add_argument("--any-wire-load", action="store_true",
                        help="run every FCW at a raised wire load too (the wire-load study, outside CI)")
    parser.add_argument("--range", action="store_true",
                        help="measure every band of FCW 20 to 24 (make model-params, for the committed parameter files)")
    arguments = parser.parse_args()
    target = fcw_value(arguments.fcw)
    corner = blockparams.Corner.from_environment()
    # at a raised wire load the rows judge the target FCW's run alone; the whole plan there is
    # the wire-load study's make target
    raised = corner.wire_cap > NOMINAL_WIRE_CAP * 1.01
    base_only = raised and not arguments.any_wire_load
    plan = figure_plan(corner.process, arguments.fcw, base_only=base_only)
    if base_only:
        print(f"# wire_cap {corner.wire_cap:g}: the run at FCW {arguments.fcw} alone (make model-wire2 runs every FCW)")
    cpu = blockparams.Cpu()
    fcws = [fcw for fcw in band_fcws(plan) if abs(fcw - target) > 1e-9]
    blocks = blockparams.measure_blocks(corner, target, noise=True, cpu=cpu, fcws=fcws, whole_range=arguments.range)

    path = corner.folder / f"{corner.name}.params"
    comments = [f"model bench with every band of FCW 20 to 24 at commit {commit()}"] if arguments.range else []
    text = blockparams.write_params(corner, blocks, path, comments=comments)
    print("\n".join("# " + line for line in text.splitlines() if not line.startswith(("dco_point", "dtc_delay"))))
    for part, seconds in cpu.parts.items():
        print(f"# CPU {part}: {seconds:.1f} s")
    print(f"# CPU of every ngspice run: {cpu.total():.1f} s ({cpu.total() / 60:.2f} minutes)")
    print(f"# parameter file {path}")

    print(f"# {len(plan_runs(plan))} model runs for {len(plan)} figures at process {corner.process}, seed {SEED}, "
          f"up to {JOBS} side by side")
    for line in run_plan(path, corner.folder, plan):
        print(line)


def commit():
    """The checked-out commit, marked when the work tree differs from it."""
    def git(*words):
        result = subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return head + (" with changes" if git("status", "--porcelain", "--untracked-files=no") else "")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blockparams.BlockError, MeasureError, paramfile.ParamFileError, waveform.EdgeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
