"""Generates doc/img/dco_tuning.png, DCO frequency against band code at fine 0 and 16383, from the dco bench's CSV."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_bands(path):
    bands, low, high, corners = [], [], [], set()
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            corners.add(row["corner"])
            bands.append(int(row["band"]))
            low.append(float(row["fmin_hz"]) / 1e9)
            high.append(float(row["fmax_hz"]) / 1e9)
    if len(bands) != 128 or sorted(bands) != list(range(128)) or len(corners) != 1:
        raise ValueError(f"{path}: expected 128 bands of one corner")
    return corners.pop(), bands, low, high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="dco_bands.csv from the dco bench's work folder")
    parser.add_argument("--out", default="doc/img/dco_tuning.png")
    arguments = parser.parse_args()
    corner, bands, low, high = read_bands(arguments.csv)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.fill_between(bands, low, high, color="tab:blue", alpha=0.25, linewidth=0)
    axes.plot(bands, low, color="tab:blue", linewidth=1, label="fine 0")
    axes.plot(bands, high, color="tab:red", linewidth=1, label="fine 16383")
    axes.axhspan(5.0, 6.0, color="0.85", zorder=0, label="5.0 to 6.0 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xlim(0, 127)
    axes.set_title(f"DCO tuning, {corner}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        sys.exit(1)
