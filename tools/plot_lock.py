"""Draws doc/img/lock_transient.png from the timing_error.csv of a loop bench run."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--title", default="settling run, tt_0p70v_25c")
    parser.add_argument("--step-at", type=int, default=0, help="cycle of the reference phase step, 0 for none")
    parser.add_argument("--window", type=int, default=32, help="lock window before the step or the end")
    arguments = parser.parse_args()

    table = np.genfromtxt(arguments.source, delimiter=",", names=True)
    cycle, error = table["cycle"], table["timing_error_ps"]
    if cycle.size == 0 or not np.all(np.isfinite(error)):
        raise SystemExit(f"{arguments.source} holds no usable timing errors")
    lock_end = arguments.step_at or int(cycle[-1]) + 1

    fig, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(cycle, error, ".-", markersize=3, linewidth=0.6)
    axis.axhline(10, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(-10, color="grey", linestyle=":", linewidth=0.8)
    axis.axvspan(lock_end - arguments.window, lock_end, color="tab:green", alpha=0.1, label="lock window")
    if arguments.step_at:
        axis.axvline(arguments.step_at, color="tab:red", linewidth=0.8, label="4 ps reference step")
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("timing error at sampler (ps)")
    axis.set_title(arguments.title, fontsize=9)
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(arguments.target)


if __name__ == "__main__":
    main()
