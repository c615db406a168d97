"""Draws doc/img/spur_sweep.png from the spur.csv of the spur sweep at each corner."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_DBC = -35.0
STRETCH_DBC = -40.0


def load(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    needed = {"fcw_value", "fold", "locked", "spur_dbc"}
    if not rows or not needed <= set(rows[0]):
        raise SystemExit(f"{path}: no rows or missing columns")
    points = [(float(r["fcw_value"]), float(r["spur_dbc"]), bool(r["fold"])) for r in rows
              if r["locked"] == "1" and r["spur_dbc"] not in ("", "-inf")]
    if len(points) < 16:
        raise SystemExit(f"{path}: fewer than 16 measured FCWs")
    return sorted(points)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("title")
    parser.add_argument("sweeps", nargs="+", help="CORNER=spur.csv")
    arguments = parser.parse_args()

    figure, axis = plt.subplots(figsize=(8, 4.2))
    for item in arguments.sweeps:
        corner, _, path = item.partition("=")
        points = load(path)
        line, = axis.plot([p[0] for p in points], [p[1] for p in points], ".-", lw=0.6, ms=4, label=corner)
        folds = [p for p in points if p[2]]
        axis.plot([p[0] for p in folds], [p[1] for p in folds], "o", mfc="none", ms=6, color=line.get_color())
    axis.axhline(LIMIT_DBC, color="k", lw=0.8, ls="--", label="limit -35 dBc")
    axis.axhline(STRETCH_DBC, color="k", lw=0.8, ls=":", label="stretch -40 dBc")
    axis.set_xlabel("FCW (open circles: fractions that fold the DTC's 16-code pattern)")
    axis.set_ylabel("largest fractional spur (dBc)")
    axis.set_xlim(20, 24)
    axis.set_title(arguments.title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90)


if __name__ == "__main__":
    main()
