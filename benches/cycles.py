"""Ten reference cycles of the whole transistor deck from lock, then the reference stops."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import looptiming  # noqa: E402
import waveform  # noqa: E402
from loop import BenchError, REFERENCE_PERIOD, ALIGN_CYCLE  # noqa: E402

CYCLES = 10
# the start sits this far late of the decision point, and a cycle nearer than MARGIN to it is ambiguous
START_OFFSET = 4e-12
MARGIN = 1e-12
# reference periods simulated after the last edge, one more than the specification's 4
LOR_WAIT = 5
# the output counts as gated once it has been still for this many DCO periods
QUIET_PERIODS = 8
GEAR_BITS = 0x3 << 20


def tracking_acq(source):
    """The logic's ACQ reset value with the acquisition gear field cleared."""
    match = re.search(r"parameter\s+int\s+ACQ_RESET\s*=\s*32'h([0-9A-Fa-f_]+)", source)
    if not match:
        raise BenchError("no ACQ_RESET parameter in the logic top")
    return int(match.group(1).replace("_", ""), 16) & ~GEAR_BITS


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--outside-ci", action="store_true",
                        help="run the bench (about 20 CPU-minutes a corner, outside the CI budget)")
    arguments = parser.parse_args()
    if not arguments.outside_ci:
        raise BenchError("not run in CI: ten cycles of the whole transistor deck with its measurements cost about "
                         "20 CPU-minutes a corner, which the CI budget does not hold yet (make cycles CORNER=... "
                         "runs it)")
    clock = loop.CpuClock()
    corner = loop.Corner()
    target = loop.FCW * loop.REFERENCE_HZ
    max_step = loop.loop_step()

    presets = loop.characterise(corner, target, max_step)
    # started in lock, so the loop runs at its tracking gain from the first cycle
    presets.extra = {"ACQ_RESET": tracking_acq((loop.ROOT / "rtl" / "sesdtc_logic.sv").read_text())}
    print(presets.describe())
    print(f"# CPU of the measurements {clock.minutes():.1f} minutes")

    # one free run gives the fine code, the phase and the decision point
    fine, error, skew, offset, logic = loop.free_run(corner, {}, presets, target, max_step, print, runs=1)
    shift = loop.start_shift(error, presets, offset + START_OFFSET)
    if loop.LOR_NODE not in logic[2]:
        raise BenchError(f"the logic ({loop.LOGIC_TOP}) has no {loop.LOR_NODE} output")

    # the reference runs through the alignment cycle and ten more, then stops
    count = ALIGN_CYCLE + CYCLES + 1
    first_edge = loop.time_plan({}).first_edge
    edges = loop.reference_edges(first_edge + shift, count)
    stop = edges[-1] + LOR_WAIT * REFERENCE_PERIOD
    names = ["ckv", "ckvb", "fref", "fref_d", "ckr", "q", "ckout", *loop.bus("cnt", 6), loop.LOR_NODE]
    deck = loop.deck_text(corner, {}, logic, edges, stop, max_step, names)
    loop.run_ngspice(deck, corner.folder, "cycles", minutes=60)
    time, vectors = loop.read_run(corner.folder, "cycles", names)
    vdd = corner.vdd
    level = vdd / 2

    def wave(name):
        return vectors[f"v({name})"]

    # timing error and decision point of every cycle
    dco = waveform.crossings(time, wave("ckv"), level)
    reference = waveform.crossings(time, wave("fref_d"), level)
    if reference.size != count:
        raise BenchError(f"{reference.size} DTC output edges for {count} reference edges")
    errors = looptiming.timing_errors(reference, dco)
    late = time > first_edge
    points = looptiming.decision_offsets(time[late], wave("ckv")[late], wave("ckvb")[late], vdd)
    rising = waveform.crossings(time[late], wave("ckv")[late], level)[1:-1]
    offsets = points[np.searchsorted(rising, looptiming.nearest(rising, reference))]
    judged = slice(ALIGN_CYCLE, ALIGN_CYCLE + CYCLES)

    # decisions, taken by the logic on the falling ckr edge after each reference edge
    falling = waveform.crossings(time, wave("ckr"), level, rising=False)
    after = np.searchsorted(falling, reference)
    if np.any(after >= falling.size) or np.any(falling[np.minimum(after, falling.size - 1)] - reference
                                              > REFERENCE_PERIOD):
        raise BenchError("a reference edge has no falling ckr edge within a reference period")
    captures = falling[after]
    decisions = looptiming.levels_at(time, wave("q"), captures, vdd)

    # counter samples against the DCO edges between the ckr edges that take them
    ckr_rising = waveform.crossings(time, wave("ckr"), level)
    ckr_rising = ckr_rising[np.searchsorted(ckr_rising, reference)]
    bits = [looptiming.levels_at(time, wave(f"cnt{bit}"), captures, vdd) for bit in range(6)]
    counts = sum(bit << index for index, bit in enumerate(bits))
    window = slice(ALIGN_CYCLE, ALIGN_CYCLE + CYCLES + 1)
    increments = looptiming.count_increments(counts[window])
    counted = looptiming.dco_edges_between(dco, ckr_rising[window])

    np.savetxt(corner.folder / "cycles.csv",
               np.column_stack([np.arange(count), errors * 1e12, offsets * 1e12, decisions, counts]),
               delimiter=",", header="cycle,timing_error_ps,decision_point_ps,q,cnt", comments="",
               fmt=["%d", "%.4f", "%.4f", "%d", "%d"])

    print(f"count_errors = {looptiming.count_errors(increments, counted, loop.FCW)}")
    print(f"sign_errors = {looptiming.sign_errors(errors[judged], decisions[judged], offsets[judged], MARGIN)}")
    print(f"lock_offset_ps = {np.mean(offsets[judged]) * 1e12:.3f}")
    print(f"mean_error_ps = {np.mean(errors[judged]) * 1e12:.3f}")

    # loss of reference and the output gate
    period = 1 / waveform.frequency(dco[(dco > first_edge) & (dco < reference[-1])])
    last = waveform.crossings(time, wave("fref"), level)[-1]
    flag = looptiming.flag_time(time, wave(loop.LOR_NODE), vdd, last)
    gate = looptiming.gate_time(time, wave("ckout"), vdd, last, QUIET_PERIODS * period)
    print(f"lor_cycles = {looptiming.lor_cycles(last, flag, gate, REFERENCE_PERIOD):.3f}")
    powered = time > loop.SUPPLY_RAMP
    print(f"min_pulse_pct = {looptiming.min_pulse_pct(time[powered], wave('ckout')[powered], vdd, period):.2f}")
    print(f"# CPU of the bench {clock.minutes():.1f} minutes")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.EdgeError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
