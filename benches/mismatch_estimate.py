"""DTC INL with mismatch, estimated from the delay sensitivity of each kind of device on a code's path."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import dtc_inl  # noqa: E402
import dtcchar  # noqa: E402
import mismatch  # noqa: E402
import ngrun  # noqa: E402
import waveform  # noqa: E402

# Two cycles on tap 5 (select bits 1, 0, 1, 0, 0), fine code 0 and then 15, so that the fine
# units and drivers show their weight as the difference of the two.
CODES = (80, 95)
# (group, device under the dtc, sign of its offset). Tap 3 lies before the selected tap, and the
# tree devices are the pass side of each level on tap 5's path.
PROBES = [
    ("tap", "Xt3_X1_N1", 1), ("tap", "Xt3_X1_N2", 1), ("tap", "Xt3_X2_N1", 1), ("tap", "Xt3_X2_N2", 1),
    ("buffer", "Xb5_N1", 1), ("buffer", "Xb5_N2", 1),
    ("level0", "Xm0_2_N3", 1), ("level0", "Xm0_2_N4", 1),
    ("level1", "Xm1_1_N1", 1), ("level1", "Xm1_1_N2", 1),
    ("inverter1", "Xi1_1_N1", 1), ("inverter1", "Xi1_1_N2", 1),
    ("level2", "Xm2_0_N3", 1), ("level2", "Xm2_0_N4", 1),
    ("level3", "Xm3_0_N1", 1), ("level3", "Xm3_0_N2", 1),
    ("inverter3", "Xi3_0_N1", 1), ("inverter3", "Xi3_0_N2", 1),
    ("level4", "Xm4_0_N1", 1), ("level4", "Xm4_0_N2", 1),
    ("unit", "Xu3_0_N1", 1), ("unit", "Xu3_0_N2", 1), ("unit", "Xu3_0_X1_N1", 1), ("unit", "Xu3_0_X1_N2", 1),
    ("driver", "Xd2_N1", 1), ("driver", "Xd2_N2", 1),
    # checks: a tap past the selected one, the unselected side of a mux, and the sign reversed
    ("after", "Xt7_X1_N2", 1), ("unselected", "Xm0_2_N1", 1), ("reversed", "Xt3_X1_N2", -1),
]
# how the groups share a code's path: by tap index, the key of the instance a tap passes
TREE = {"buffer": 1, "level0": 1, "level1": 2, "inverter1": 4, "level2": 4, "level3": 8, "inverter3": 16,
        "level4": 16}
FINE_DRIVERS = 5
DRAWS = 20000
SEED = 1
WORST_OF = len(mismatch.SEEDS)
BUDGET = 1.7e-12
RISE_AT = (1.2e-9, 2.4e-9)
HIGH = 0.6e-9
CODE_AT = 1.9e-9
EDGE = 16e-12
LOAD = 1e-15


class EstimateError(Exception):
    pass


def probe_subckts(netlist_text, sigma):
    """One flattened DTC a probe, each with a single device offset, and one with none."""
    subckts = mismatch.parse_subckts(netlist_text)
    lines, devices = mismatch.flatten(subckts, "dtc")
    labels = {lines[index].split()[0].lower(): index for index in devices}
    header = subckts["dtc"].header.split(None, 2)
    texts = []
    for number, probe in enumerate([None] + PROBES):
        copy = list(lines)
        if probe is not None:
            label = "n" + probe[1].lower()
            if label not in labels:
                raise EstimateError(f"no device {probe[1]} in the DTC")
            copy[labels[label]] += f" delvtrand={probe[2] * sigma:.6e}"
        texts.append("\n".join([f".subckt dtc_probe{number} {header[2]}"] + copy + [f".ends dtc_probe{number}"]))
    return texts


def source(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def sensitivity_deck(corner, subckts):
    rises = [0.3e-9] + list(RISE_AT)
    fref = [(0, "0")]
    for rise in rises:
        fref += [(rise, "0"), (rise + EDGE, "{vdd}"), (rise + HIGH, "{vdd}"), (rise + HIGH + EDGE, "0")]
    lines = ["* DTC delay sensitivity: one flattened copy for each device offset",
             f".include {os.path.abspath(corner.header)}", f".include {os.path.abspath(corner.netlist)}",
             ".options method=trap", *subckts, "",
             "Vdd vdd 0 pwl(0 0 100p {vdd})", f"Vref fref 0 {source(fref)}"]
    for bit in range(dtcchar.BITS):
        first, second = ("{vdd}" if code >> bit & 1 else "0" for code in CODES)
        lines.append(f"Vc{bit} code{bit} 0 {source([(0, first), (CODE_AT, first), (CODE_AT + EDGE, second)])}")
    for number in range(len(subckts)):
        lines += [f"X{number} vdd 0 fref " + " ".join(f"code{b}" for b in range(dtcchar.BITS)) + f" out{number} dtc_probe{number}",
                  f"Cload{number} out{number} 0 {LOAD:g}", f"Cw_out{number} out{number} 0 {{wire_cap}}"]
    saved = " ".join(["v(fref)"] + [f"v(out{n})" for n in range(len(subckts))])
    lines += [f".tran {dtcchar.MAX_STEP:.3e} {RISE_AT[-1] + HIGH + 0.1e-9:.4e} 0 {dtcchar.MAX_STEP:.3e} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", f"wrdata sensitivity.data {saved}",
              f"echo {ngrun.FINISHED}", ".endc", ".end", ""]
    return "\n".join(lines)


def probe_delays(time_axis, vectors, vdd, copies):
    """Delay of every copy in each measured cycle, from the mid-point of the reference edge."""
    delays = np.empty((copies, len(RISE_AT)))
    for number in range(copies):
        ups = waveform.crossings(time_axis, vectors[f"v(out{number})"], vdd / 2)
        for k, rise in enumerate(RISE_AT):
            inside = ups[(ups > rise) & (ups < rise + HIGH)]
            if inside.size != 1:
                raise EstimateError(f"copy {number} rises {inside.size} times in cycle {k}")
            delays[number, k] = inside[0] - (rise + EDGE / 2)
    return delays


def group_sensitivities(shifts):
    """Per group, the root-sum-square delay change a sigma over its devices, at fine 0 and as
    the change of the fine span (fine 15 less fine 0)."""
    groups = {}
    for (group, _, sign), shift in zip(PROBES, shifts):
        if sign != 1:
            continue
        coarse, span = shift[0], shift[1] - shift[0]
        total = groups.setdefault(group, [0.0, 0.0])
        total[0] += coarse ** 2
        total[1] += span ** 2
    return {group: (math.sqrt(a), math.sqrt(b)) for group, (a, b) in groups.items()}


def random_tables(sigmas, codes, draws, rng):
    """Delay errors of every code in draws samples of the DTC's structure: the taps add up along
    the line, each tree group is shared by the taps that pass the same instance, and the fine
    units add by the code's bits, with the span of the fine drivers scaling in proportion."""
    codes = np.asarray(codes)
    taps, fine = codes // dtcchar.FINE_STEPS, codes % dtcchar.FINE_STEPS
    count = dtcchar.TAPS
    errors = np.zeros((draws, codes.size))
    line = np.hstack([np.zeros((draws, 1)), np.cumsum(rng.normal(0.0, sigmas["tap"][0], (draws, count - 1)), axis=1)])
    errors += line[:, taps]
    for group, share in TREE.items():
        values = rng.normal(0.0, sigmas[group][0], (draws, count // share))
        errors += values[:, taps // share]
    units = rng.normal(0.0, sigmas["unit"][1], (draws, dtcchar.FINE_STEPS - 1))
    weights = np.zeros((draws, dtcchar.FINE_STEPS))
    for step in range(dtcchar.FINE_STEPS):
        picked = [unit for bit in range(dtcchar.FINE_BITS) if step >> bit & 1 for unit in range(2 ** bit - 1, 2 ** (bit + 1) - 1)]
        weights[:, step] = units[:, picked].sum(axis=1)
    span = rng.normal(0.0, sigmas["driver"][1] * math.sqrt(FINE_DRIVERS), draws)
    weights += span[:, None] * np.arange(dtcchar.FINE_STEPS) / (dtcchar.FINE_STEPS - 1)
    errors += weights[:, fine]
    return errors


def inl_spread(nominal, errors, last):
    """INL peak to peak over codes 0 to last of each sampled table."""
    codes = np.arange(last + 1, dtype=float)
    tables = nominal[None, :last + 1] + errors[:, :last + 1]
    design = np.vstack([codes, np.ones_like(codes)]).T
    fit, *_ = np.linalg.lstsq(design, tables.T, rcond=None)
    residual = tables - (design @ fit).T
    return residual.max(axis=1) - residual.min(axis=1)


def worst_of(values, count, rng):
    """Largest of count draws, over many groups of count."""
    groups = len(values) // count
    return np.max(rng.permutation(values)[:groups * count].reshape(groups, count), axis=1)


def main():
    corner = blockparams.Corner.from_environment()
    sigma = float(os.environ.get("SIGNOFF_VTH_SIGMA", "nan"))
    if not sigma > 0:
        raise EstimateError("SIGNOFF_VTH_SIGMA is unset or not positive")
    cpu = blockparams.Cpu()

    # nominal table as the dtc bench takes it
    probe = cpu.measure("dtc", dtcchar.simulate, corner.header, corner.netlist, str(corner.folder / "probe"), [0])
    timing = dtcchar.fitted_timing(probe.delays[0], dtc_inl.SLOPE_PER_DELAY0 * probe.delays[0])
    codes = list(range(2 ** dtcchar.BITS))
    result = cpu.measure("dtc", dtcchar.characterise, corner.header, corner.netlist, str(corner.folder / "codes"),
                         codes, timing=timing)
    nominal = np.asarray(result.delays)
    last, lsb = dtc_inl.loop_codes(codes, nominal)
    taps = np.diff(result.parts.arrival)
    print(f"# nominal: LSB {lsb * 1e12:.4f} ps, INL {dtcchar.inl_pp(codes[:last + 1], nominal[:last + 1]) * 1e12:.3f} ps "
          f"pp over codes 0 to {last}, tap {taps.mean() * 1e12:.2f} ps on average ({taps.min() * 1e12:.2f} to "
          f"{taps.max() * 1e12:.2f})")

    # one offset a copy
    subckts = probe_subckts(Path(corner.netlist).read_text(), sigma)
    folder = corner.folder / "sensitivity"
    folder.mkdir(parents=True, exist_ok=True)
    cpu.measure("sensitivity", blockparams.run_deck, folder / "sensitivity.sp", sensitivity_deck(corner, subckts), 45)
    names = ["v(fref)"] + [f"v(out{n})" for n in range(len(subckts))]
    time_axis, vectors = waveform.read_wrdata(folder / "sensitivity.data", names)
    delays = probe_delays(time_axis, vectors, corner.vdd, len(subckts))
    shifts = delays[1:] - delays[0]
    print(f"# code {CODES[0]} {delays[0, 0] * 1e12:.3f} ps and code {CODES[1]} {delays[0, 1] * 1e12:.3f} ps without "
          f"offsets; delay change for +{sigma * 1e3:g} mV on one device:")
    for (group, device, sign), shift in zip(PROBES, shifts):
        print(f"#   {group:10s} {device:13s} {sign * sigma * 1e3:+5.0f} mV: code {CODES[0]} {shift[0] * 1e15:+7.1f} fs, "
              f"code {CODES[1]} {shift[1] * 1e15:+7.1f} fs")
    sigmas = group_sensitivities(shifts)
    for group, (coarse, span) in sigmas.items():
        print(f"# {group}: {coarse * 1e15:.1f} fs a sigma on the coarse path, {span * 1e15:.1f} fs on the fine span")

    # structure
    rng = np.random.RandomState(SEED)
    errors = random_tables(sigmas, codes, DRAWS, rng)
    random_only = inl_spread(np.asarray(codes, float) * lsb, errors, last)
    spread = inl_spread(nominal, errors, last)
    worst = worst_of(spread, WORST_OF, rng)
    for name, values in (("mismatch alone", random_only), ("nominal table with mismatch", spread),
                         (f"worst of {WORST_OF}", worst)):
        print(f"# INL {name}: median {np.median(values) * 1e12:.3f} ps, mean {values.mean() * 1e12:.3f}, 90% below "
              f"{np.percentile(values, 90) * 1e12:.3f}, over {BUDGET * 1e12:g} ps in {np.mean(values > BUDGET) * 100:.1f}%")
    print(f"# {DRAWS} draws of the structure, seed {SEED}; CPU {cpu.total() / 60:.2f} minutes of ngspice")
    print(f"inl_mismatch_ps = {np.median(spread) * 1e12:.4f}")
    print(f"inl_worst_ps = {np.median(worst) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (EstimateError, mismatch.MismatchError, blockparams.BlockError, dtc_inl.BenchError,
            waveform.EdgeError) as error:
        print(f"mismatch estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
