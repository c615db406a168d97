"""Closed-loop bench: every block on transistors with the Verilated loop logic through d_cosim."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
import looptiming  # noqa: E402
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural"
BLOCKS = ("dco", "dtc", "sampler", "counter")

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FCW_CODE = 22 * 1024 + 128
FCW = FCW_CODE / 1024

# loop settings
TARGET_KICK_HZ = 130e3
RHO = 8
ACQ_GAIN = 4
MU_SHIFT = 12

# run plan, in reference cycles; the logic holds its preset code through two cycles of
# reset synchronisation and aligns on the third, so the start error is set there
ALIGN_CYCLE = 2
START_ERROR = 15e-12
STEP = 4e-12
SETTLE_BOUND = 5e-12
LOCK_WINDOW = 32

# time plan of every run, in seconds. Every run starts from zero with the supply ramped, because
# the dynamic nodes of the counter and sampler have no operating point. The DCO's coupled
# sub-nodes settle with a time constant of about 1.2 ns, so the reference starts at 12 ns.
# The sampler's retiming flops power up with ckr high and drop it at about 1.2 ns, so the logic
# leaves reset only at 8 ns, when ckr has been low for several ns.
SUPPLY_RAMP = 200e-12
ENABLE_AT = 400e-12
RESET_RELEASE_AT = 8e-9
FIRST_EDGE_AT = 12e-9
FREQUENCY_FROM = 8e-9
STEPS_A_CYCLE = 50
PRERUNS = 4

BRIDGE_DELAY = 10e-12
DRIVE_OHMS = 1000


class BenchError(Exception):
    pass


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


DCO_PORTS = ["vdd", "0", "en", "vbp", *bus("band", 7), *bus("fine", 12), *bus("prop_en", 24), "pb", "ckv", "ckvb"]
DTC_PORTS = ["vdd", "0", "fref", *bus("code", 9), "fref_d"]
SAMPLER_PORTS = ["vdd", "0", "ckv", "ckvb", "fref_d", "q", "ckr"]
COUNTER_PORTS = ["vdd", "0", "ckv", "ckr", "rst_n", *bus("cnt", 6), "ckv8"]

# logic ports and the deck nodes of their bits, bit 0 first
LOGIC_NODES = {"din": [*bus("cnt", 6), "ckr", "q", "rst_n"], "code": bus("code", 9), "fine": bus("fine", 12),
               "pb": ["pb"], "prop_en": bus("prop_en", 24), "band": bus("band", 7)}
PORT = re.compile(r"^VL_DATA\((\d*),\s*(\w+),\s*(\d+),\s*(\d+)\)\s*$", re.M)


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not (self.name and self.header and self.netlist and os.environ.get("SIGNOFF_DIR")):
            raise BenchError("run this bench through signoff: SIGNOFF_CORNER, _HEADER, _NETLIST or _DIR is unset")
        self.vdd = float(os.environ["SIGNOFF_VDD"])


def run_ngspice(deck, folder, stem, minutes):
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    return ngrun.run(path, BenchError, minutes)

def logic_ports(header):
    """Deck nodes of a d_cosim vector, in the order vlnggen's generated header lists the ports.

    The shim reads each port with a 32-bit shift, so a wider port is refused.
    """
    nodes = []
    for size, name, msb, lsb in PORT.findall(header.read_text()):
        msb, lsb = int(msb), int(lsb)
        if name not in LOGIC_NODES or msb >= len(LOGIC_NODES[name]) or lsb != 0:
            raise BenchError(f"logic port {name}[{msb}:{lsb}] has no nodes in the deck")
        if msb >= 32:
            raise BenchError(f"logic port {name} is wider than the 32 bits d_cosim can carry")
        nodes += [LOGIC_NODES[name][bit] for bit in range(msb, lsb - 1, -1)]
    if not nodes:
        raise BenchError(f"{header} lists no ports")
    return nodes


def build_logic(folder, stem, presets):
    """Verilate the loop logic with its presets into a d_cosim library."""
    build = folder / stem
    if build.exists():
        shutil.rmtree(build)
    build.mkdir(parents=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    generics = [f"-G{name}={value}" for name, value in presets.items()]
    script = "/usr/local/share/ngspice/scripts/vlnggen"
    # "--" keeps ngspice from reading Verilator's options as its own, -n keeps it from a
    # start-up file, and --x-initial-edge gives the asynchronous reset its edge at time 0
    command = ["ngspice", "-n", "-b", "--", script, "--x-initial-edge", "--top-module", "loop_cosim",
               *generics, *sources]
    result = subprocess.run(command, cwd=build, capture_output=True, text=True, timeout=600)
    (build / "build.log").write_text(result.stdout + result.stderr)
    # vlnggen names the library after a .v source, so .sv sources give a bare ".so"
    libraries = [path for path in build.iterdir() if path.suffix == ".so" or path.name == ".so"]
    if result.returncode != 0 or len(libraries) != 1:
        raise BenchError(f"logic build failed; see {build / 'build.log'}")
    library = build / "loop_cosim.so"
    libraries[0].rename(library)
    inputs = logic_ports(build / "_obj_dir" / "inputs.h")
    outputs = logic_ports(build / "_obj_dir" / "outputs.h")
    return library, inputs, outputs


def deck_text(corner, models, logic, reference_edges, stop, max_step, save, release_reset=True):
    """The whole loop: six blocks, the logic through bridges, and a reference with real edges."""
    vdd = corner.vdd
    lines = ["* sesdtc closed loop", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {BEHAVIOURAL / (block + '_model.sp')}" for block in models]
    name = {block: (block + "_model" if block in models else block) for block in BLOCKS}

    lines += ["", "* supply, enable, reset", f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})",
              f"Ven en_source 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 20e-12} {vdd})", "Ren en_source en 200"]
    # d_cosim updates its outputs only on an input event, so reset is asserted by an edge
    # at 10 ps, which makes the logic drive its presets before the ring is enabled
    release = f" {RESET_RELEASE_AT} 0 {RESET_RELEASE_AT + 20e-12} {vdd}" if release_reset else ""
    lines += [f"Vrst rst_source 0 pwl(0 {vdd} 5e-12 {vdd} 15e-12 0{release})"]
    lines += ["Rrst rst_source rst_n 200"]

    lines += ["", "* reference with 20 ps edges through 100 ohm"]
    points = ["0 0"]
    for edge in reference_edges:
        points += [f"{edge - 10e-12:.15g} 0", f"{edge + 10e-12:.15g} {vdd}",
                   f"{edge + REFERENCE_PERIOD / 2 - 10e-12:.15g} {vdd}", f"{edge + REFERENCE_PERIOD / 2 + 10e-12:.15g} 0"]
    lines += ["Vfref fref_source 0 pwl(" + " ".join(points) + ")", "Rfref fref_source fref 100"]

    lines += ["", "* blocks",
              "Xbias vdd 0 en vbp vbn cgm_bias",
              f"Xdco {' '.join(DCO_PORTS)} {name['dco']}",
              f"Xdtc {' '.join(DTC_PORTS)} {name['dtc']}",
              f"Xsampler {' '.join(SAMPLER_PORTS)} {name['sampler']}",
              f"Xcounter {' '.join(COUNTER_PORTS)} {name['counter']}",
              "Xoutbuf vdd 0 ckv en ckout outbuf"]

    library, inputs, outputs = logic
    digital_in = ["d_" + node for node in inputs]
    digital_out = ["d_" + node for node in outputs]
    driven = ["l_" + node for node in outputs]
    lines += ["", "* loop logic",
              f"alogic_in [{' '.join(inputs)}] [{' '.join(digital_in)}] logic_in",
              f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
              f"alogic_out [{' '.join(digital_out)}] [{' '.join(driven)}] logic_out"]
    lines += [f"Rl_{node} l_{node} {node} {DRIVE_OHMS}" for node in outputs]
    lines += [f".model logic_in adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} "
              f"rise_delay={BRIDGE_DELAY} fall_delay={BRIDGE_DELAY})",
              f'.model logic d_cosim simulation="{library}" delay={BRIDGE_DELAY}',
              f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12 input_load=1e-15)"]

    lines += ["", f".tran 1e-12 {stop:.6g} 0 {max_step:.4g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(f"v({node})" for node in save),
              "run",
              "wrdata loop.data " + " ".join(f"v({node})" for node in save),
              f"echo {ngrun.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def reference_edges(first, count, step_at=None):
    """Rising reference edges, every later edge moved by STEP from step_at on."""
    edges = first + REFERENCE_PERIOD * np.arange(count)
    if step_at is not None:
        edges[step_at:] += STEP
    return edges


class Presets:
    """Codes and gains the loop starts from, with the measurements behind them."""

    def __init__(self, band, fine, k_fine, dtc_lsb, period):
        self.band = band
        self.fine = fine
        self.k_fine = k_fine
        self.dtc_lsb = dtc_lsb
        self.period = period
        self.alpha = max(1, min(24, round(4 * TARGET_KICK_HZ * (FCW / 22) / k_fine)))
        self.k = period / dtc_lsb
        if not 0 < self.k < 511:
            raise BenchError(f"DTC gain {self.k:.1f} codes a DCO period is outside the 9-bit code")

    def generics(self, fine=None):
        return {"FCW": FCW_CODE, "BAND": self.band, "FINE0": self.fine if fine is None else fine,
                "K0": round(self.k * 1024), "ALPHA": self.alpha, "RHO": RHO, "ACQ_GAIN": ACQ_GAIN,
                "MU_SHIFT": MU_SHIFT, "LMS_EN": 1, "R_R0": 0}


def search_band(corner, work, target):
    """Binary search of the band at the centre fine code, then the nearer of the two bracketing bands."""
    import dcochar

    def centre(band):
        return dcochar.measure(corner.header, corner.netlist, work, [dcochar.Point(band, 2048, 0, 0)])[0]

    low, high = 0, 127
    measured = {}
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle] = centre(middle)
        if measured[middle] < target:
            low = middle
        else:
            high = middle
    for band in (low, high):
        if band not in measured:
            measured[band] = centre(band)
    if not measured[low] <= target <= measured[high]:
        raise BenchError(f"target {target / 1e9:.4f} GHz is outside the bands "
                         f"({measured[low] / 1e9:.4f} to {measured[high] / 1e9:.4f} GHz)")
    band = low if target - measured[low] <= measured[high] - target else high
    below, above = dcochar.measure(corner.header, corner.netlist, work,
                                   [dcochar.Point(band, 1536, 0, 0), dcochar.Point(band, 2560, 0, 0)],
                                   jobs=2, precise=True)
    k_fine = (above - below) / 1024
    if k_fine <= 0:
        raise BenchError(f"fine gain {k_fine:.1f} Hz at band {band} is not positive")
    fine = 2048 + round((target - measured[band]) / k_fine)
    return band, fine, k_fine


def characterise(corner, models, target):
    """Band, fine code, fine gain and DTC step at this corner, measured on the blocks' own benches."""
    work = corner.folder / "characterise"
    work.mkdir(exist_ok=True)
    if "dco" in models:
        band = round((target - 4.0e9 - 2048 * 40e3) / 2.5e7)
        fine = 2048 + round((target - (4.0e9 + 2.5e7 * band + 2048 * 40e3)) / 40e3)
        k_fine = 40e3
    else:
        band, fine, k_fine = search_band(corner, work, target)
    if "dtc" in models:
        lsb = 0.6e-12
    else:
        import dtcchar
        codes = [0, 128, 256, 384, 511]
        delays = dtcchar.measure(corner.header, corner.netlist, work, codes, max_step=1 / target / STEPS_A_CYCLE)
        lsb = np.polyfit(codes, delays, 1)[0]
    return Presets(band, fine, k_fine, lsb, 1 / target)


def prerun(corner, models, presets, fine, stem):
    """Free-running DCO with the logic held in reset; the reference starts once at FIRST_EDGE_AT."""
    logic = build_logic(corner.folder, stem + "_logic", presets.generics(fine))
    stop = FIRST_EDGE_AT + 0.8e-9
    # same maximum step as the closed loop, whose DCO frequency depends on it by about 1e-3
    deck = deck_text(corner, models, logic, [FIRST_EDGE_AT], stop, presets.period / STEPS_A_CYCLE,
                     ["ckv", "fref_d"], release_reset=False)
    run_ngspice(deck, corner.folder, stem, minutes=20)
    (corner.folder / "loop.data").rename(corner.folder / f"{stem}.data")
    time, vectors = waveform.read_wrdata(corner.folder / f"{stem}.data", ["v(ckv)", "v(fref_d)"])
    level = corner.vdd / 2
    dco = waveform.crossings(time, vectors["v(ckv)"], level)
    frequency = waveform.frequency(dco[(dco > FREQUENCY_FROM) & (dco < FIRST_EDGE_AT)])
    reference = waveform.crossings(time, vectors["v(fref_d)"], level)
    if reference.size != 1:
        raise BenchError(f"{stem}: {reference.size} DTC output edges where one was sent")
    error = looptiming.timing_errors(reference, dco)[0]
    return frequency, error, logic


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", default="", help="blocks to run as behavioural models, with commas")
    parser.add_argument("--cycles", type=int, default=140)
    parser.add_argument("--step-at", type=int, default=0, help="reference cycle of a 4 ps phase step, 0 for none")
    parser.add_argument("--time-only", type=float, default=0,
                        help="run only this many ns of the closed loop and print the CPU time per DCO cycle")
    arguments = parser.parse_args()
    models = [block for block in arguments.models.replace(",", " ").split() if block]
    unknown = set(models) - set(BLOCKS)
    if unknown:
        raise BenchError(f"no behavioural model for {', '.join(sorted(unknown))}")
    lock_end = arguments.step_at or arguments.cycles
    if not ALIGN_CYCLE + LOCK_WINDOW <= lock_end <= arguments.cycles:
        raise BenchError("the lock window must follow the alignment cycle and end before the step")
    corner = Corner()
    if os.environ.get("SIGNOFF_PROCESS") != "tt" and not models:
        raise BenchError(f"no closed loop at {corner.name}: the transistor loop takes about an hour a corner, "
                         "so only the typical corner runs it, and the two-run scheme for the others is not built")
    target = FCW * REFERENCE_HZ

    presets = characterise(corner, models, target)
    print(f"# presets: band {presets.band}, fine {presets.fine}, K_fine {presets.k_fine / 1e3:.2f} kHz, "
          f"alpha {presets.alpha}, DTC LSB {presets.dtc_lsb * 1e12:.3f} ps, K {presets.k:.2f}")

    # free-running runs with every load in place set the fine code, then the start phase.
    # pb is 0 in reset and toggles about half the time in lock, which adds a quarter LSB a cell.
    fine = presets.fine
    for attempt in range(PRERUNS):
        frequency, error, logic = prerun(corner, models, presets, fine, f"prerun{attempt}")
        correction = round((target - frequency) / presets.k_fine - presets.alpha / 4)
        print(f"# free running at fine {fine}, pb 0: {frequency / 1e9:.6f} GHz, "
              f"{(frequency - target) / 1e3:+.1f} kHz from the target")
        if attempt and abs(correction) <= 1:
            break
        fine += correction
        if not 0 <= fine <= 4095:
            raise BenchError(f"fine code {fine} for the target is outside the bank")
    else:
        raise BenchError(f"the free-running frequency is not within one fine LSB after {PRERUNS} runs")
    drift = ALIGN_CYCLE * (FCW % 1) * presets.period
    shift = (error - drift - START_ERROR) % presets.period

    if arguments.time_only:
        stop = FIRST_EDGE_AT + shift + arguments.time_only * 1e-9
        edges = reference_edges(FIRST_EDGE_AT + shift, int(arguments.time_only * 1e-9 / REFERENCE_PERIOD) + 1)
        deck = deck_text(corner, models, logic, edges, stop, presets.period / STEPS_A_CYCLE, ["ckv", "fref_d"])
        began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run_ngspice(deck, corner.folder, "timing", minutes=100)
        seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
        per_cycle = seconds / (stop * target)
        print(f"# CPU {seconds:.1f} s for {stop * 1e9:.1f} ns: {per_cycle * 1e3:.1f} ms a DCO cycle, "
              f"{per_cycle * target * (FIRST_EDGE_AT + arguments.cycles * REFERENCE_PERIOD) / 60:.0f} minutes "
              f"for {arguments.cycles} reference cycles")
        return

    # closed loop
    cycles, step_at = arguments.cycles, arguments.step_at
    edges = reference_edges(FIRST_EDGE_AT + shift, cycles, step_at or None)
    stop = edges[-1] + REFERENCE_PERIOD / 2
    deck = deck_text(corner, models, logic, edges, stop, presets.period / STEPS_A_CYCLE, ["ckv", "fref_d", "ckr", "q"])
    run_ngspice(deck, corner.folder, "loop", minutes=100)
    time, vectors = waveform.read_wrdata(corner.folder / "loop.data", ["v(ckv)", "v(fref_d)", "v(ckr)"])
    level = corner.vdd / 2
    dco = waveform.crossings(time, vectors["v(ckv)"], level)
    reference = waveform.crossings(time, vectors["v(fref_d)"], level)
    if reference.size != cycles:
        raise BenchError(f"{reference.size} DTC output edges for {cycles} reference edges")
    falling = waveform.crossings(time, vectors["v(ckr)"], level, rising=False)
    early = falling[(falling > RESET_RELEASE_AT) & (falling < reference[0])]
    if early.size:
        raise BenchError(f"ckr fell at {early[0] * 1e9:.3f} ns, after reset release and before the first "
                         "reference edge, so the logic would align on the wrong cycle")
    errors = looptiming.timing_errors(reference, dco)
    np.savetxt(corner.folder / "timing_error.csv", np.column_stack([np.arange(cycles), errors * 1e12]),
               delimiter=",", header="cycle,timing_error_ps", comments="", fmt=["%d", "%.4f"])

    if abs(errors[ALIGN_CYCLE] - START_ERROR) > 3e-12:
        raise BenchError(f"timing error at the alignment cycle is {errors[ALIGN_CYCLE] * 1e12:.2f} ps, "
                         f"not the planned {START_ERROR * 1e12:.0f} ps")
    print(f"start_error_ps = {errors[ALIGN_CYCLE] * 1e12:.3f}")
    print(f"lock_error_ps = {looptiming.worst_abs(errors, lock_end - LOCK_WINDOW, lock_end) * 1e12:.3f}")
    print(f"lock_mean_ps = {np.mean(errors[lock_end - LOCK_WINDOW:lock_end]) * 1e12:.3f}")
    phases = [("settle_cycles", ALIGN_CYCLE, lock_end)] + ([("step_settle_cycles", step_at, cycles)] if step_at else [])
    for name, first, last in phases:
        value = looptiming.settle_cycle(errors, first, last, SETTLE_BOUND)
        if value is None:
            print(f"# {name}: the timing error was still outside 5 ps at the end of that phase")
        else:
            print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.EdgeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
