"""Model bench: the blocks measured at the corner, the model's parameter file, then the loop model."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import paramfile  # noqa: E402
import waveform  # noqa: E402
from blockmath import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "sesdtc_model"
# the DCO and sampler measurements, kept under a digest of what they simulate (blockcache)
BLOCK_STORE = ROOT / "build" / "blocks"
FCW = 21 + 1 / 256
FIGURES = ("spur_dbc", "jitter_ps", "bw_mhz")
LOGGED = ("sigma_e_ps",)
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class BenchError(Exception):
    pass


def fcw_value(text):
    """FCW as a number or as A+B/C."""
    match = re.fullmatch(r"\s*(\d+)\s*\+\s*(\d+)\s*/\s*(\d+)\s*", text)
    if match:
        whole, numerator, denominator = (int(g) for g in match.groups())
        return whole + numerator / denominator
    return float(text)


def model_figures(text):
    """The model's figures from its output; a figure missing, doubled or not finite raises."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise BenchError(f"the model printed {name} twice")
        found[name] = float(value)
    for name in FIGURES:
        if name not in found:
            raise BenchError(f"the model printed no {name}")
        if found[name] != found[name] or abs(found[name]) == float("inf"):
            raise BenchError(f"the model's {name} is not a number")
    return found


def run_model(params, folder):
    if not MODEL.exists():
        raise BenchError(f"the loop model {MODEL} is not built (make -C model), so no spur, jitter or "
                         "bandwidth can be given")
    (folder / "model").mkdir(exist_ok=True)
    command = [str(MODEL), "report", "--params", str(params), "--out", str(folder / "model")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=30 * 60)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the loop model failed (exit code {result.returncode}); see {folder / 'model.log'}")
    return model_figures(result.stdout)


NOMINAL_WIRE_CAP = 1.5e-16


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fcw", type=fcw_value, default=FCW, help="target FCW, a number or A+B/C")
    parser.add_argument("--any-wire-load", action="store_true",
                        help="run at a doubled wire load too (the wire-load study, outside CI)")
    arguments = parser.parse_args()
    corner = blockparams.Corner.from_environment()
    if corner.wire_cap > NOMINAL_WIRE_CAP * 1.01 and not arguments.any_wire_load:
        raise BenchError(f"not run at wire_cap {corner.wire_cap:g}: the model at doubled wire loads belongs to "
                         "the wire-load study, which CI does not run yet (make model-wire2 runs it)")
    cpu = blockparams.Cpu()
    blocks = blockparams.measure_blocks(corner, arguments.fcw, noise=True, cpu=cpu, store=BLOCK_STORE)

    path = corner.folder / f"{corner.name}.params"
    text = blockparams.write_params(corner, blocks, path)
    print("\n".join("# " + line for line in text.splitlines() if not line.startswith(("dco_point", "dtc_delay"))))
    for part, seconds in cpu.parts.items():
        print(f"# CPU {part}: {seconds:.1f} s")
    print(f"# CPU of every ngspice run: {cpu.total():.1f} s ({cpu.total() / 60:.2f} minutes)")
    print(f"# parameter file {path}")

    figures = run_model(path, corner.folder)
    for name in LOGGED:
        if name in figures:
            print(f"# {name} {figures[name]:.4f} (model)")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blockparams.BlockError, MeasureError, paramfile.ParamFileError, waveform.EdgeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
