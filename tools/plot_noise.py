"""Draws doc/img/phase_noise.png from the phase_noise.csv of a loop model report run."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SOURCES = [
    ("dco_dbc_hz", "DCO"),
    ("dtc_dbc_hz", "DTC"),
    ("sampler_dbc_hz", "sampler"),
    ("reference_dbc_hz", "reference"),
    ("bang_bang_dbc_hz", "bang-bang"),
]


def load(source):
    table = np.genfromtxt(source, delimiter=",", names=True)
    needed = ["f_hz", "total_dbc_hz", "linear_sum_dbc_hz"] + [column for column, _ in SOURCES]
    missing = [column for column in needed if column not in table.dtype.names]
    if missing:
        raise SystemExit(f"{source}: missing columns {', '.join(missing)}")
    if table.size < 16 or not np.all(np.isfinite(table["total_dbc_hz"])):
        raise SystemExit(f"{source}: too few rows or unreadable values")
    return table


def log_bins(f, dbc, per_decade=40):
    """Power average of a dense spectrum in bins of equal width in log f."""
    edges = np.logspace(np.log10(f[0]), np.log10(f[-1]), int(np.log10(f[-1] / f[0]) * per_decade) + 1)
    index = np.digitize(f, edges)
    centres, levels = [], []
    for bin_index in np.unique(index):
        inside = index == bin_index
        centres.append(np.exp(np.mean(np.log(f[inside]))))
        levels.append(10 * np.log10(np.mean(10 ** (dbc[inside] / 10))))
    return np.array(centres), np.array(levels)


def main(source, target, title):
    table = load(source)
    band = (table["f_hz"] >= 1e5) & (table["f_hz"] <= 1.25e8)
    f = table["f_hz"][band] / 1e6

    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.semilogx(*log_bins(f, table["total_dbc_hz"][band]), color="0.5", linewidth=1.4,
                  label="simulated, tones removed")
    for column, label in SOURCES:
        axis.semilogx(f, table[column][band], linewidth=1.0, label=label)
    axis.semilogx(f, table["linear_sum_dbc_hz"][band], "k--", linewidth=0.9, label="sum of sources")
    axis.axvspan(0.1, 50, color="0.93", zorder=0)
    axis.set_xlim(0.1, 125)
    floor = max(np.nanmin(table["total_dbc_hz"][band]) - 10, -170)
    axis.set_ylim(floor, np.nanmax(table["total_dbc_hz"][band]) + 10)
    axis.set_xlabel("offset from carrier (MHz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_noise.py phase_noise.csv out.png [title]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "loop model phase noise by source")
