"""Power of the analog blocks on transistors at 5.5 GHz, from preset codes with the output enabled."""

import argparse
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import cycles  # noqa: E402
import loop  # noqa: E402
import ngrun  # noqa: E402
import paramfile  # noqa: E402
import waveform  # noqa: E402
from loop import BenchError, REFERENCE_PERIOD  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model" / "params"

FCW = 22
TARGET_HZ = FCW * loop.REFERENCE_HZ
CYCLES = 20
OUTPUT_LOAD = loop.OUTPUT_LOAD

# time plan
# The reference starts three cycles before the window, so the DTC, sampler and counter are in
# their running pattern by then. The window opens at 16 ns because the DCO with its inner nodes
# started at their levels is within 0.2 MHz of its running frequency from 14 ns (cycles bench's
# free run), and the bias has settled well before that.
REFERENCE_FROM = 4e-9
WINDOW_START = 16e-9
WINDOW_END = WINDOW_START + CYCLES * REFERENCE_PERIOD
# the first ckout edge after the window must be in the run
STOP = WINDOW_END + 0.5e-9
RUN_MINUTES = 40
STEM = "power"

# checks
PERIOD_TOLERANCE = 0.01
SETTLED_TOLERANCE = 0.01

Preset = namedtuple("Preset", "band fine prop dtc_code frequency path commit")


def preset(path, target=TARGET_HZ):
    """Band and fine code for target as the loop model presets them from a parameter file's dco_point
    table, the prop code of the loop benches' kick, and the DTC code half a DCO period up."""
    path = Path(path)
    params = paramfile.read(path, required=("dco_point", "dco_prop_step_hz", "dtc_delay"))
    tables = {}
    for band, fine, hz in params["dco_point"]:
        tables.setdefault(int(band), {})[int(fine)] = hz
    band = blockparams.model_band(tables, target)
    if band is None:
        raise BenchError(f"{path}: no band of the dco_point table holds {target / 1e9:.4f} GHz")
    fine = blockparams.fine_for_frequency(tables[band], target)
    codes = sorted(tables[band])
    frequency = float(np.interp(fine, codes, [tables[band][code] for code in codes]))

    prop = max(1, min(loop.PROP_TOP, round(loop.TARGET_KICK_HZ * (FCW / 22) / params["dco_prop_step_hz"])))
    delays = np.array(params["dtc_delay"])
    lsb = np.polyfit(delays[:, 0], delays[:, 1], 1)[0]
    if not lsb > 0:
        raise BenchError(f"{path}: the DTC delays do not rise with the code")
    dtc_code = round(1 / target / lsb / 2)
    if not 0 <= dtc_code <= 511:
        raise BenchError(f"{path}: DTC code {dtc_code} for half a DCO period is outside the 9-bit code")

    made = re.search(r"^#.*\bcommit (\w+)", path.read_text(), re.MULTILINE)
    return Preset(band, fine, prop, dtc_code, frequency, path, made.group(1) if made else None)


def code_levels(preset):
    """Level (0 or 1) of every code node, pb low."""
    levels = {f"band{bit}": (preset.band >> bit) & 1 for bit in range(7)}
    levels.update({f"fine{bit}": (preset.fine >> bit) & 1 for bit in range(14)})
    levels.update({f"prop{bit}": (preset.prop >> bit) & 1 for bit in range(7)})
    levels.update({f"code{bit}": (preset.dtc_code >> bit) & 1 for bit in range(9)})
    levels["pb"] = 0
    return levels


def supply_names():
    return [f"i(vdd_{block})" for block in loop.BLOCKS]


def read_run(path):
    """Time, ckout and each block's supply current from the run's table."""
    time, vectors = waveform.read_wrdata(path, ["v(ckout)", *supply_names()])
    currents = {block: vectors[f"i(vdd_{block})"] for block in loop.BLOCKS}
    return time, vectors["v(ckout)"], currents


def simulate(deck, folder):
    """Run the deck and read its table; a run that did not finish raises."""
    folder = Path(folder)
    loop.run_ngspice(deck, folder, STEM, minutes=RUN_MINUTES)
    written = folder / "loop.data"
    if not written.is_file():
        raise BenchError(f"the run wrote no {written.name}")
    data = written.replace(folder / f"{STEM}.data")
    return read_run(data)


def mean_power_mw(time, current, vdd, start, end):
    """Mean power (mW) that a supply source of vdd delivers over start to end, from its current.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers
    power reads negative. A block that takes no power, or gives some back, raises.
    """
    time = np.asarray(time, float)
    current = np.asarray(current, float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise waveform.EdgeError("time and current must be equal-length 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise waveform.EdgeError("the current holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise waveform.EdgeError("time does not increase")
    if not time[0] <= start < end <= time[-1]:
        raise waveform.EdgeError(f"the window {start * 1e9:.3f} to {end * 1e9:.3f} ns is not inside the run "
                                 f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(end, time, current)]])
    charge = np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2)
    power = -vdd * charge / (end - start)
    if not power > 0:
        raise waveform.EdgeError(f"the supply delivers {power * 1e3:.4g} mW, so it is unconnected or its sign "
                                 "is swapped")
    return power * 1e3


def check_output(edges, start, end, frequency, tolerance=PERIOD_TOLERANCE):
    """Rising ckout edges through the window: every period from the last edge at or before start to
    the first at or after end within tolerance of 1/frequency, and the edges in the window as many
    as those periods allow. Returns the count and the worst relative period error."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or np.any(np.diff(edges) <= 0):
        raise waveform.EdgeError("ckout edge times do not increase")
    before = edges[edges <= start]
    after = edges[edges >= end]
    if not before.size or not after.size:
        raise waveform.EdgeError(f"ckout has no rising edge {'before' if not before.size else 'after'} the window")
    periods = np.diff(edges[(edges >= before[-1]) & (edges <= after[0])])
    errors = periods * frequency - 1
    worst = float(errors[np.argmax(np.abs(errors))])
    if abs(worst) > tolerance:
        raise waveform.EdgeError(f"a ckout period is {worst * 100:+.2f}% from 1/{frequency / 1e9:g} GHz, "
                                 f"beyond {tolerance * 100:g}%")
    count = int(np.count_nonzero((edges >= start) & (edges < end)))
    cycles = (end - start) * frequency
    if not cycles / (1 + tolerance) - 1 <= count <= cycles / (1 - tolerance) + 1:
        raise waveform.EdgeError(f"{count} ckout edges in the window, for {cycles:.1f} cycles")
    return count, worst


def settled_change(first, second, tolerance=SETTLED_TOLERANCE):
    """Change of the total power from the window's first half to its second, as a share of their mean."""
    change = (second - first) / ((first + second) / 2)
    if abs(change) > tolerance:
        raise waveform.EdgeError(f"the total power moved {change * 100:+.2f}% between the window's halves, "
                                 f"beyond {tolerance * 100:g}%, so the blocks had not settled")
    return change


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    clock = loop.CpuClock()
    corner = loop.Corner()
    vdd = corner.vdd
    max_step = loop.loop_step()

    # preset codes
    chosen = preset(PARAMS / f"{corner.name}.params")
    made = f" of make model-params on {chosen.commit}" if chosen.commit else ""
    print(f"# preset from the committed parameter file {chosen.path.relative_to(ROOT)} (its dco_point table{made}), "
          f"read as a product preset: band {chosen.band}, fine {chosen.fine} ({chosen.frequency / 1e9:.6f} GHz in "
          f"the table), prop {chosen.prop}, pb low, DTC code {chosen.dtc_code} (half a DCO period)")
    print("# codes and out_en are held by sources in place of the logic, which in d_cosim draws no supply current; "
          "the logic's power comes from the flow's report and is added in the datasheet")

    # whole transistor deck
    count = int((STOP - REFERENCE_FROM) / REFERENCE_PERIOD) + 1
    edges = REFERENCE_FROM + REFERENCE_PERIOD * np.arange(count)
    deck = loop.deck_text(corner, {}, None, edges, STOP, max_step, ["ckout"], codes=code_levels(chosen),
                          release_at=loop.RESET_RELEASE_AT, initial=cycles.start_levels(vdd), own_supplies=True)
    with ngrun.meter() as runs:
        time, ckout, currents = simulate(deck, corner.folder)
    print(f"# maximum step {max_step * 1e12:.2f} ps, window {WINDOW_START * 1e9:.1f} to {WINDOW_END * 1e9:.1f} ns "
          f"({CYCLES} reference cycles), ckout into {OUTPUT_LOAD * 1e15:.0f} fF")

    # output at 5.5 GHz through the window
    rising = waveform.crossings(time, ckout, vdd / 2)
    toggles, worst = check_output(rising, WINDOW_START, WINDOW_END, TARGET_HZ)
    inside = rising[(rising >= WINDOW_START) & (rising <= WINDOW_END)]
    print(f"# ckout: {toggles} rising edges in the window for {CYCLES * FCW}, {waveform.frequency(inside) / 1e9:.6f} "
          f"GHz, worst period {worst * 100:+.3f}% from 1/5.5 GHz (tolerance {PERIOD_TOLERANCE * 100:g}%)")

    # power by block
    middle = (WINDOW_START + WINDOW_END) / 2
    power = {block: mean_power_mw(time, currents[block], vdd, WINDOW_START, WINDOW_END) for block in loop.BLOCKS}
    halves = [sum(mean_power_mw(time, currents[block], vdd, start, end) for block in loop.BLOCKS)
              for start, end in ((WINDOW_START, middle), (middle, WINDOW_END))]
    change = settled_change(*halves)
    total = sum(power.values())
    print(f"# total over the window's halves {halves[0]:.4f} and {halves[1]:.4f} mW ({change * 100:+.3f}%)")
    print("# power by block: " + ", ".join(f"{block} {mw:.4f} mW ({mw / total * 100:.1f}%)"
                                           for block, mw in power.items()))
    print(f"total_mw = {total:.4f}")
    print(f"# CPU of ngspice {sum(runs) / 60:.1f} minutes, of the bench {clock.minutes():.1f} minutes")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.EdgeError, paramfile.ParamFileError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        sys.exit(1)
