"""Generates doc/img/lock_transient.png from the timing_error.csv of a closed-loop bench run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target, title):
    table = np.genfromtxt(source, delimiter=",", names=True)
    fig, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(table["cycle"], table["timing_error_ps"], ".-", markersize=3, linewidth=0.6)
    axis.axhline(10, color="grey", linestyle=":", linewidth=0.8)
    axis.axhline(-10, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("timing error at sampler (ps)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_lock.py timing_error.csv out.png [title]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "closed loop, transistors, tt_0p70v_25c")
