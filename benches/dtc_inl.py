"""dtc bench: range, LSB and INL over the codes the loop uses, with the sampler as the load."""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dtcchar  # noqa: E402

# longest delay the loop asks for, one DCO period at 5.0 GHz
LONGEST = 200e-12
# cycle timing from the delay of code 0: typical delay of a code over that of code 0
SLOPE_PER_DELAY0 = 0.0048
FULL_SCALE = 2 ** dtcchar.BITS - 1


class BenchError(Exception):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_codes(codes, delays):
    """Codes 0 to ceil(K) with K = LONGEST / LSB, the LSB fitted over exactly those codes."""
    codes = np.asarray(codes)
    delays = np.asarray(delays)
    top = int(codes[-1])
    last = top
    # the fit range and K depend on each other; a few rounds settle them
    for _ in range(4):
        _, gain = dtcchar.fit_gain(codes[:last + 1], delays[:last + 1])
        if gain <= 0:
            raise BenchError(f"DTC gain {gain * 1e12:.4f} ps a code is not positive")
        needed = math.ceil(LONGEST / gain - 1e-6)
        if needed > top:
            raise BenchError(f"K = {LONGEST / gain:.1f} codes needs codes past the {top} measured")
        if needed == last:
            break
        last = needed
    return last, gain


def fine_span_ratio(arrival, path, taps):
    """Ratio of 16 fine steps to each of the given taps, the one farthest from 1, and the
    smallest of those taps."""
    span = (path[dtcchar.FINE_STEPS - 1] - path[0]) * dtcchar.FINE_STEPS / (dtcchar.FINE_STEPS - 1)
    steps = [arrival[c + 1] - arrival[c] for c in taps]
    if not steps:
        raise BenchError("no tap to compare the fine span with")
    ratios = [span / tap for tap in steps]
    return max(ratios, key=lambda r: abs(r - 1)), min(steps)


def write_table(path, codes, delays, residual):
    with open(path, "w") as handle:
        handle.write("code,delay_ps,inl_ps\n")
        for code, delay, error in zip(codes, delays, residual):
            handle.write(f"{code},{delay * 1e12:.4f},{error * 1e12:.4f}\n")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    step = dtcchar.MAX_STEP
    print(f"# max step {step * 1e12:g} ps")
    start = cpu_seconds()

    # code 0 alone, to scale the cycles to the corner
    probe = dtcchar.simulate(header, netlist, str(folder / "probe"), [0], max_step=step)
    delay0 = probe.delays[0]
    timing = dtcchar.fitted_timing(delay0, SLOPE_PER_DELAY0 * delay0)
    probe_cpu = cpu_seconds() - start

    # one code on every tap, codes 0 and 511 among them, then the table of every code
    codes = list(range(FULL_SCALE + 1))
    result = dtcchar.characterise(header, netlist, str(folder / "codes"), codes, timing=timing, max_step=step)
    cpu = cpu_seconds() - start
    run, parts = result.run, result.parts
    first = run.delays[run.codes.index(0)]
    full = run.delays[run.codes.index(FULL_SCALE)] - first

    last, gain = loop_codes(codes, result.delays)
    used = slice(0, last + 1)
    residual = dtcchar.inl(codes[used], result.delays[used])
    write_table(folder / "dtc_inl.csv", codes[used], result.delays[used], residual)
    ratio, tap = fine_span_ratio(parts.arrival, parts.path, range(last // dtcchar.FINE_STEPS + 1))

    cycles = len(run.codes) + len(probe.codes) + 2 * dtcchar.WARMUP_CYCLES
    print(f"# {cycles} cycles in two runs, one code on every tap, K = {LONGEST / gain:.2f} codes at 5.0 GHz")
    print(f"# largest split error at code {parts.worst}")
    print(f"# CPU time {cpu:.1f} s ({probe_cpu:.1f} s code 0, {cpu - probe_cpu:.1f} s codes)")
    figures = {
        "delay0_ps": first * 1e12,
        "range_ps": full * 1e12,
        "lsb_ps": gain * 1e12,
        "k_codes": LONGEST / gain,
        "inl_pp_ps": (residual.max() - residual.min()) * 1e12,
        "fine_span_ratio": ratio,
        "tap_ps": tap * 1e12,
        "split_error_ps": parts.split_error * 1e12,
        "line_spread_ps": parts.line_spread * 1e12,
        "glitches": probe.glitches + run.glitches,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, dtcchar.DtcCharError) as error:
        print(f"dtc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
