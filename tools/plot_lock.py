"""Draws doc/img/lock_transient.png from the timing_error.csv of the settling runs at each corner."""

import argparse
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMIT_PS = 10.0


def load(path):
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.dtype.names is None or not {"cycle", "timing_error_ps"} <= set(table.dtype.names):
        raise SystemExit(f"{path}: no cycle and timing_error_ps columns")
    cycle, error = np.atleast_1d(table["cycle"]), np.atleast_1d(table["timing_error_ps"])
    if cycle.size == 0 or not np.all(np.isfinite(error)) or np.any(np.diff(cycle) != 1):
        raise SystemExit(f"{path} holds no usable timing errors")
    return cycle, error


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target")
    parser.add_argument("title", help="the run that made the curves")
    parser.add_argument("runs", nargs="+", help="CORNER=timing_error.csv")
    parser.add_argument("--window", type=int, default=32, help="lock window at the end of each run")
    parser.add_argument("--from-cycle", type=int, default=2,
                        help="first cycle drawn; the cycles before the alignment cycle carry no start error")
    arguments = parser.parse_args()

    figure, axis = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    ends = set()
    for item in arguments.runs:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise SystemExit(f"{item}: give each run as CORNER=timing_error.csv")
        cycle, error = load(path)
        kept = cycle >= arguments.from_cycle
        if not np.any(kept):
            raise SystemExit(f"{path}: no cycle from {arguments.from_cycle} on")
        ends.add(int(cycle[-1]) + 1)
        cycle, error = cycle[kept], error[kept]
        axis.plot(cycle, error, ".-", markersize=3, linewidth=0.6, label=corner)
    for end in sorted(ends):
        axis.axvspan(end - arguments.window, end, color="tab:green", alpha=0.08)
    axis.axhline(LIMIT_PS, color="grey", linestyle=":", linewidth=0.8, label="lock_error limit")
    axis.axhline(-LIMIT_PS, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("reference cycle (shaded: lock window)")
    axis.set_ylabel("timing error at sampler (ps)")
    axis.set_title(textwrap.fill(arguments.title, 100), fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.target)


if __name__ == "__main__":
    main()
