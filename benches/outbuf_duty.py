"""Duty cycle of ckout on the DCO, its bias and the output buffer at the 5.5 GHz code of one corner."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import dcochar  # noqa: E402
import looptiming  # noqa: E402
import paramfile  # noqa: E402
import waveform  # noqa: E402

TARGET_HZ = 5.5e9
PARAMS = Path(__file__).resolve().parents[1] / "model" / "params"
# The ring's swing and the header settle within about 2 ns of the start. The sub-nodes keep
# moving the frequency for some ns more, which leaves the duty cycle alone.
TIMING = dcochar.Timing(settle=3e-9, window=4e-9, hold=0.0)
VECTORS = ["v(ckv)", "v(ckvb)", "v(ckout)", "v(xdco.r1)", "v(xdco.r2)", "v(xdco.r3)", "v(xdco.vring)"]


def preset_point(corner):
    """Band and fine code for TARGET_HZ from the corner's committed parameter file (a preset, read
    as the loop model reads it)."""
    try:
        params = paramfile.read(PARAMS / f"{corner}.params", required=["dco_point"])
    except paramfile.ParamFileError as error:
        raise blockparams.BlockError(f"parameter file of {corner}: {error}") from None
    tables = {}
    for band, code, hz in params["dco_point"]:
        tables.setdefault(int(band), {})[int(code)] = hz
    band = blockparams.model_band(tables, TARGET_HZ)
    if band is None:
        raise blockparams.BlockError(f"no band of the parameter file holds {TARGET_HZ / 1e9:.2f} GHz")
    return dcochar.Point(band, blockparams.fine_for_frequency(tables[band], TARGET_HZ), 0, 0)


def duty(time, value, level, start, stop):
    highs, lows = looptiming.high_low_phases(time, value, 2 * level, start, stop)
    return looptiming.median_duty_pct(highs, lows), looptiming.duty_pcts(highs, lows)


def main():
    corner = blockparams.Corner.from_environment()
    point = preset_point(corner.name)
    print(f"# corner {corner.name}, wire_cap {corner.wire_cap:.3g}, band {point.band}, fine {point.fine} "
          f"(preset from the committed parameter file), max step {dcochar.MAX_STEP:.2e} s, schematic")
    time, columns = dcochar.simulate(corner.header, corner.netlist, str(corner.folder), [point], TIMING, corner.vdd,
                                     "duty", vectors=VECTORS)
    waves = dict(zip(VECTORS, columns))
    start, stop = TIMING.settle, TIMING.settle + TIMING.window
    window = (time >= start) & (time <= stop)
    rising = waveform.crossings(time, waves["v(ckv)"], corner.vdd / 2)
    frequency = waveform.frequency(rising[(rising >= start) & (rising <= stop)])
    vring = float(np.mean(waves["v(xdco.vring)"][window]))
    print(f"frequency_ghz = {frequency / 1e9:.4f}")
    print(f"vring_v = {vring:.4f}")

    # ring node at its own mid-swing, then the outputs at vdd/2
    ring = waves["v(xdco.r3)"][window]
    middle = (ring.max() + ring.min()) / 2
    print(f"r3_duty_pct = {duty(time, waves['v(xdco.r3)'], middle, start, stop)[0]:.2f}")
    print(f"r3_vdd_duty_pct = {duty(time, waves['v(xdco.r3)'], corner.vdd / 2, start, stop)[0]:.2f}")
    for name in ("ckv", "ckvb"):
        print(f"{name}_duty_pct = {duty(time, waves[f'v({name})'], corner.vdd / 2, start, stop)[0]:.2f}")
    median, each = duty(time, waves["v(ckout)"], corner.vdd / 2, start, stop)
    print(f"# ckout per period {each.min():.2f} to {each.max():.2f}% over {each.size} periods")
    print(f"duty_pct = {median:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blockparams.BlockError, waveform.EdgeError) as error:
        print(f"outbuf_duty bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        used = os.times()
        print(f"# ngspice CPU {used.children_user / 60:.2f} minutes")
