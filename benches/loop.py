"""Closed-loop bench: the settling run with a fitted oscillator and counter, or the whole transistor loop."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from collections import namedtuple
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform  # noqa: E402
import looptiming  # noqa: E402
import stepmatch  # noqa: E402
import ngrun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BEHAVIOURAL = ROOT / "benches" / "behavioural"

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FCW_CODE = 22 * 1024 + 128
FCW = FCW_CODE / 1024

# Loop settings: the tracking kick of the logic's own KICK reset value and of the model,
# 78 kHz x FCW/22, which keeps the model's bandwidth inside its window at ff.
TARGET_KICK_HZ = 78e3
RHO = 8
MU_SHIFT = 12

# run plan, in reference cycles. The error of the two cycles of reset synchronisation still
# moves by about 22 ps a cycle, and from the third on it holds until the loop acts (the logic
# leaves RESET on the third and aligns on the fourth), so the start error is set on the third.
# Setting it on the fourth left 37.6 ps there at ss and ff.
ALIGN_CYCLE = 2
START_ERROR = 15e-12
STEP = 4e-12
SETTLE_BOUND = 5e-12
STEP_BOUND = 1e-12
LOCK_WINDOW = 32
# The settling from the start error is the step the model is compared on, so no second step runs;
# --step-at adds one outside CI. A run of SETTLING_CYCLES would have its lock window on cycles 54
# to 85; with the gear tripling prop at every corner the model settles in about 23 cycles, so the
# runs have 64. The settling run is that long at most: it runs as many cycles as the model,
# started from the same state, takes to settle, SETTLE_ROOM more of them, and the lock window. A run that settles over 20% slower
# than the model misses step_match anyway, and one up to 30% slower still settles before its window.
SETTLING_CYCLES = 86
SETTLE_ROOM = 0.3

# time plan of every run, in seconds. Every run starts from zero with the supply ramped, because
# the dynamic nodes of the counter and sampler have no operating point. The sampler's retiming
# flops power up with ckr high and drop it at about 1.2 ns, so the logic leaves reset only at
# 8 ns, when ckr has been low for several ns.
SUPPLY_RAMP = 200e-12
ENABLE_AT = 400e-12
RESET_RELEASE_AT = 8e-9
FIRST_EDGE_AT = 12e-9
FREQUENCY_FROM = 8e-9
# A transistor DCO starts with its first fine sub-node away from its running level, which it
# reaches through Rsub and the bias divider; before the fine bank's oxide bias this held the
# ring about 1 MHz slow at 10 ns (7 MHz at ss). Runs with the DCO on transistors wait this much
# longer before every step.
DCO_SETTLE = 16e-9
PRERUNS = 4
# A transistor DCO's frequency read from one free run wanders by about 40 kHz from window to
# window, so the preset is accepted within 3 fine LSB (about 0.07 ps of phase a reference
# cycle, which the integral path takes up).
FREE_RUN_LSB = 3

BRIDGE_DELAY = 10e-12
DRIVE_OHMS = 1000

# DCO characterisation: fine codes of K_fine, and the second point of the oscillator's line
FINE_CENTRE = 8192
FINE_LOW, FINE_HIGH = 7680, 8704
FINE_TOP = 16383
KICK_SPAN = 512
PROP_TOP = 127

# oscillator output stage stand-in, and the gate load of a behavioural block's clock input
OSCILLATOR_OHMS = 200
CLOCK_INPUT_LOAD = 0.25e-15

# A bridge input has no capacitance, so every net the logic reads carries a flip-flop input and its
# wire, as in the block benches. 1 fF covers the kit's DFFHQNx1 at tt (D 0.56 fF, CLK 0.47 fF).
LOGIC_INPUT_LOAD = 1e-15
READ_NODES = ["q", "ckr", *[f"cnt{bit}" for bit in range(6)], "ckv8"]
# the serializer's clock pin and its wire on ckout, as in the DCO and output buffer benches
OUTPUT_LOAD = 30e-15


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class TimePlan:
    reset_release: float
    frequency_from: float
    first_edge: float


def time_plan(stand_ins):
    """Reset release, start of the frequency window and first reference edge of a run."""
    extra = 0.0 if "dco" in stand_ins else DCO_SETTLE
    return TimePlan(RESET_RELEASE_AT + extra, FREQUENCY_FROM + extra, FIRST_EDGE_AT + extra)


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


# Block ports and logic nodes. The DCO runs from the bench's enable, so the logic's dco_en
# drives only a node of its own.
BLOCK_PORTS = {
    "dco": ["vdd", "0", "en", "vbp", *bus("band", 7), *bus("fine", 14), *bus("prop", 7), "pb", "ckv", "ckvb"],
    "dtc": ["vdd", "0", "fref", *bus("code", 9), "fref_d"],
    "sampler": ["vdd", "0", "ckv", "ckvb", "fref_d", "q", "ckr"],
    "counter": ["vdd", "0", "ckv", "ckr", "rst_n", *bus("cnt", 6), "ckv8"],
    "outbuf": ["vdd", "0", "ckv", "out_en", "ckout"],
    "cgm_bias": ["vdd", "0", "en", "vbp", "vbn"],
}
BLOCKS = tuple(BLOCK_PORTS)
CODE_NODES = [*bus("band", 7), *bus("fine", 14), *bus("prop", 7), "pb", *bus("code", 9)]
LOGIC_TOP = "sesdtc_cosim"
LOGIC_NODES = {"din": [*bus("cnt", 6), "ckr", "q", "rst_n", "fref", "ckv8"], "code": bus("code", 9),
               "fine": bus("fine", 14), "prop": bus("prop", 7), "pb": ["pb"], "band": bus("band", 7),
               "dco_en": ["dco_en_logic"], "out_en": ["out_en"], "lor": ["lor"], "locked": ["locked"]}
# logic outputs that the deck takes from elsewhere when it runs without the logic
STAND_INS = {"out_en": "en"}
LOR_NODE = "lor"
PORT = re.compile(r"^VL_DATA\((\d*),\s*(\w+),\s*(\d+),\s*(\d+)\)\s*$", re.M)

# behavioural stand-ins: subcircuit file and name for each block
FITTED = {"dco": "oscillator", "counter": "counter_model"}
GENERIC = {"dco": "dco_model", "dtc": "dtc_model", "sampler": "sampler_model", "counter": "counter_model"}


class Corner:
    def __init__(self):
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.header = os.environ.get("SIGNOFF_HEADER", "")
        self.netlist = os.environ.get("SIGNOFF_NETLIST", "")
        self.folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not (self.name and self.header and self.netlist and os.environ.get("SIGNOFF_DIR")):
            raise BenchError("run this bench through signoff: SIGNOFF_CORNER, _HEADER, _NETLIST or _DIR is unset")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.process = os.environ.get("SIGNOFF_PROCESS", "")
        self.wire_cap = float(os.environ.get("SIGNOFF_WIRE_CAP", "nan"))


class CpuClock:
    """CPU time of this process and its finished children."""

    def __init__(self):
        self.start = self.now()

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def minutes(self):
        return (self.now() - self.start) / 60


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
    command = ["ngspice", "-n", "-b", "--", script, "--x-initial-edge", "--top-module", LOGIC_TOP,
               *generics, *sources]
    result = subprocess.run(command, cwd=build, capture_output=True, text=True, timeout=600)
    (build / "build.log").write_text(result.stdout + result.stderr)
    # vlnggen names the library after a .v source, so .sv sources give a bare ".so"
    libraries = [path for path in build.iterdir() if path.suffix == ".so" or path.name == ".so"]
    if result.returncode != 0 or len(libraries) != 1:
        raise BenchError(f"logic build failed; see {build / 'build.log'}")
    library = build / f"{LOGIC_TOP}.so"
    libraries[0].rename(library)
    inputs = logic_ports(build / "_obj_dir" / "inputs.h")
    outputs = logic_ports(build / "_obj_dir" / "outputs.h")
    return library, inputs, outputs


def pwl_clock(edges, vdd, high=REFERENCE_PERIOD / 2, edge=20e-12):
    points = ["0 0"]
    for start in edges:
        points += [f"{start - edge / 2:.15g} 0", f"{start + edge / 2:.15g} {vdd}",
                   f"{start + high - edge / 2:.15g} {vdd}", f"{start + high + edge / 2:.15g} 0"]
    return "pwl(" + " ".join(points) + ")"


def deck_text(corner, stand_ins, logic, reference_edges, stop, max_step, save, release_reset=True, codes=None,
              without_dtc=False, release_at=None, initial=None, own_supplies=False):
    """The whole loop: six blocks, the logic through bridges, and a reference with real edges.

    stand_ins maps a block to the behavioural subcircuit and its parameters that replace it.
    Without logic, codes gives the level of every code node, each driven through DRIVE_OHMS.
    without_dtc leaves the DTC out and holds the sampler's clock low, for runs that only look at the DCO.
    Reset is released at release_at, by default the time plan's, or held throughout without
    release_reset; initial maps an inner node to the voltage it starts at (.ic).
    own_supplies gives every block a supply source of its own (Vdd_<block>) and saves its current.
    """
    vdd = corner.vdd
    lines = ["* sesdtc closed loop", f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {BEHAVIOURAL / (name + '.sp')}" for name, _ in stand_ins.values()]

    supply = f"pwl(0 0 {SUPPLY_RAMP} {vdd})"
    supplies = [f"Vdd vdd 0 {supply}"]
    if own_supplies:
        supplies = [f"Vdd_{block} vdd_{block} 0 {supply}" for block in BLOCKS]
    lines += ["", "* supply, enable, reset", *supplies,
              f"Ven en_source 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + 20e-12} {vdd})", "Ren en_source en 200"]
    # d_cosim updates its outputs only on an input event, so reset is asserted by an edge
    # at 10 ps, which makes the logic drive its presets before the ring is enabled
    if release_at is None:
        release_at = time_plan(stand_ins).reset_release
    release = f" {release_at:.6g} 0 {release_at + 20e-12:.6g} {vdd}" if release_reset else ""
    lines += [f"Vrst rst_source 0 pwl(0 {vdd} 5e-12 {vdd} 15e-12 0{release})"]
    lines += ["Rrst rst_source rst_n 200"]
    if logic is None:
        lines += [f"Rstand_{node} {source} {node} 1" for node, source in STAND_INS.items()]

    lines += ["", "* reference with 20 ps edges through 100 ohm"]
    lines += [f"Vfref fref_source 0 {pwl_clock(reference_edges, vdd)}", "Rfref fref_source fref 100"]

    lines += ["", "* blocks"]
    for block, ports in BLOCK_PORTS.items():
        if own_supplies:
            ports = [f"vdd_{block}", *ports[1:]]
        if block == "dtc" and without_dtc:
            lines.append("Vfref_d_held fref_d 0 0")
        elif block in stand_ins:
            name, parameters = stand_ins[block]
            extra = " ".join(f"{key}={value:.12g}" for key, value in parameters.items())
            lines.append(f"X{block} {' '.join(ports)} {name} {extra}".rstrip())
        else:
            lines.append(f"X{block} {' '.join(ports)} {block}")

    lines += ["", "* logic inputs"]
    lines += [f"Cin_{node} {node} 0 {{{LOGIC_INPUT_LOAD:.4g}+wire_cap}}" for node in READ_NODES]
    lines += ["", "* serializer clock pin", f"Cckout ckout 0 {{{OUTPUT_LOAD:.4g}+wire_cap}}"]

    if logic is None:
        lines += ["", "* codes held"]
        for node in CODE_NODES:
            lines += [f"Vl_{node} l_{node} 0 {codes[node] * vdd:.4g}", f"Rl_{node} l_{node} {node} {DRIVE_OHMS}"]
    else:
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
                  f".model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12 "
                  "input_load=1e-15)"]

    lines += [""] + [f".ic v({node})={level:.4g}" for node, level in (initial or {}).items()]
    vectors = [f"v({node})" for node in save]
    if own_supplies:
        vectors += [f"i(vdd_{block})" for block in BLOCKS]
    lines += [f".tran 1e-12 {stop:.6g} 0 {max_step:.4g} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "save " + " ".join(vectors),
              "run",
              "wrdata loop.data " + " ".join(vectors),
              f"echo {ngrun.FINISHED}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def loop_step():
    """The one maximum step of the loop, its DCO table and its DTC step."""
    import dcochar
    return dcochar.MAX_STEP


def reference_edges(first, count, step_at=None):
    """Rising reference edges, every later edge moved by STEP from step_at on."""
    edges = first + REFERENCE_PERIOD * np.arange(count)
    if step_at is not None:
        edges[step_at:] += STEP
    return edges


def read_run(folder, stem, names):
    """Waveforms of the last run, kept under the run's own name."""
    data = folder / f"{stem}.data"
    (folder / "loop.data").rename(data)
    return waveform.read_wrdata(data, [f"v({name})" for name in names])


# measurements at the corner

DcoTable = namedtuple("DcoTable", "band fine_a freq_a fine_b freq_b swing_a swing_b")
OutputStage = namedtuple("OutputStage", "skew edge")
CounterTiming = namedtuple("CounterTiming", "ckv8_delay cnt_delay")


def dco_table(corner, work, band, target, max_step):
    """Frequency table and proportional kick at the searched band, at the loop's own step.

    K_fine comes from two fine codes in one run. The kick is the slope of the pb swing over
    four prop codes at the code the loop will lock at, whose pb 0 windows also give the table's
    frequency there; a single window's step carries the simulator's grid scatter.
    """
    import dcochar
    if abs(dcochar.MAX_STEP - max_step) > 1e-15:
        raise BenchError(f"the DCO table is measured at {dcochar.MAX_STEP * 1e12:.2f} ps, "
                         f"not the loop's step of {max_step * 1e12:.2f} ps")
    ends = dcochar.measure_runs(corner.header, corner.netlist, work,
                                [[dcochar.Point(band, FINE_LOW, 0, 0), dcochar.Point(band, FINE_HIGH, 0, 0)]],
                                timing=dcochar.PRECISE, prefix="table")[0]
    k_fine = (ends[1].frequency - ends[0].frequency) / (FINE_HIGH - FINE_LOW)
    if k_fine <= 0:
        raise BenchError(f"fine gain at band {band} is not positive ({k_fine:.1f} Hz a code)")
    lock = int(np.clip(round(FINE_LOW + (target - ends[0].frequency) / k_fine), 0, FINE_TOP))
    kick = dcochar.kick_slope(corner.header, corner.netlist, work, band, lock)
    other = lock - KICK_SPAN if lock + KICK_SPAN > FINE_TOP else lock + KICK_SPAN
    return DcoTable(band, lock, kick.frequency, other, kick.frequency + (other - lock) * k_fine,
                    kick.swing_per_unit, kick.swing_per_unit)


def output_stage(corner, presets, max_step):
    """ckv and ckvb at the sampler's inputs on the transistor DCO with every load of the loop."""
    codes = presets.codes()
    stop = 6e-9
    # the DTC loads neither output and would cost four fifths of the run
    deck = deck_text(corner, {}, None, [], stop, max_step, ["ckv", "ckvb"], codes=codes, without_dtc=True)
    run_ngspice(deck, corner.folder, "outstage", minutes=20)
    time, vectors = read_run(corner.folder, "outstage", ["ckv", "ckvb"])
    ckv, ckvb = vectors["v(ckv)"], vectors["v(ckvb)"]
    inside = time > 3e-9
    skew = looptiming.output_skew(time[inside], ckv[inside], ckvb[inside], corner.vdd)
    edge = looptiming.rise_time(time[inside], ckv[inside], corner.vdd)
    return OutputStage(skew, edge)


def counter_timing(corner, target, max_step):
    """Delay from ckr to the last cnt bit and from ckv to ckv8 on the transistor counter."""
    vdd = corner.vdd
    period = 1 / target
    ckr_edges = [1.0e-9, 5.0e-9]
    stop = 6.5e-9
    lines = ["* counter timing for the behavioural counter", f".include {corner.header}", f".include {corner.netlist}",
             ".param aj=9.2e-16 pj=6.8e-8",
             ".subckt drive_inv vdd vss a y n=4",
             "N1 y a vdd vdd pmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}",
             "N2 y a vss vss nmos_rvt l=20n nfin={n} asej={n*aj} adej={n*aj} psej={n*pj} pdej={n*pj}",
             ".ends drive_inv",
             f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})",
             f"Vckv ckv_source 0 pulse({vdd} 0 0.3n 15p 15p {period / 2 - 15e-12:.6g} {period:.6g})",
             "Xckv vdd 0 ckv_source ckv drive_inv n=4",
             f"Vckr ckr_source 0 {pwl_clock(ckr_edges, vdd, high=2e-9)}",
             "Rckr ckr_source ckr 200",
             f"Vrst rst_source 0 pwl(0 0 0.5n 0 0.52n {vdd})", "Rrst rst_source rst_n 200",
             f"Xcounter {' '.join(BLOCK_PORTS['counter'])} counter"]
    lines += [f"Cload_{node} {node} 0 1f" for node in [*bus("cnt", 6), "ckv8"]]
    save = ["ckv", "ckr", "ckv8", *bus("cnt", 6)]
    lines += [f".tran 1e-12 {stop:.6g} 0 {max_step:.4g} uic", ".control", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "save " + " ".join(f"v({node})" for node in save), "run",
              "wrdata loop.data " + " ".join(f"v({node})" for node in save),
              f"echo {ngrun.FINISHED}", "quit", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), corner.folder, "counter_timing", minutes=20)
    time, vectors = read_run(corner.folder, "counter_timing", save)
    level = vdd / 2
    ckv = waveform.crossings(time, vectors["v(ckv)"], level)
    ckv8 = waveform.crossings(time, vectors["v(ckv8)"], level)
    ckr = waveform.crossings(time, vectors["v(ckr)"], level)
    bits = [np.concatenate([waveform.crossings(time, vectors[f"v(cnt{bit})"], level, rising=rising)
                            for rising in (True, False)]) for bit in range(6)]
    ckv8_delay = looptiming.edge_delay(ckv[ckv > 1e-9], ckv8[ckv8 > 1e-9])
    cnt_delay = looptiming.latest_change(ckr, np.concatenate(bits), 2e-9)
    return CounterTiming(ckv8_delay, cnt_delay)


class Presets:
    """Codes and gains the loop starts from, with the measurements behind them."""

    def __init__(self, table, dtc_lsb, period, dtc_delays=()):
        self.extra = {}
        self.table = table
        self.period = period
        self.dtc_lsb = dtc_lsb
        self.dtc_delays = list(dtc_delays)
        self.k_fine = (table.freq_b - table.freq_a) / (table.fine_b - table.fine_a)
        target = 1 / period
        fine = table.fine_a + (target - table.freq_a) / self.k_fine
        self.prop_step = table.swing_a + (table.swing_b - table.swing_a) * (fine - table.fine_a) / (
            table.fine_b - table.fine_a)
        if self.prop_step <= 0:
            raise BenchError(f"pb swing of {self.prop_step:.1f} Hz a prop unit is not positive")
        # a decision moves the DCO by half the pb swing of the prop code
        self.alpha = max(1, min(PROP_TOP, round(TARGET_KICK_HZ * (FCW / 22) / (self.prop_step / 2))))
        # pb is high about half the time in lock
        self.fine = round(fine - self.alpha * self.prop_step / 2 / self.k_fine)
        if not 0 <= self.fine <= FINE_TOP:
            raise BenchError(f"fine code {self.fine} for the target is outside the bank")
        self.k = period / dtc_lsb
        if not 0 < self.k < 511:
            raise BenchError(f"DTC gain {self.k:.1f} codes a DCO period is outside the 9-bit code")

    @property
    def band(self):
        return self.table.band

    def generics(self, fine=None):
        """Register reset values of the logic: a preset start (CTRL dco_en, lms_en, out_en and preset)."""
        return {"CTRL_RESET": 15, "FCW_RESET": FCW_CODE, "BAND_RESET": self.band,
                "FINE_RESET": self.fine if fine is None else fine, "PROP_RESET": self.alpha,
                "K_RESET": round(self.k * 1024), "RHO_RESET": RHO, "MU_RESET": MU_SHIFT, "PHASE_RESET": 0,
                **self.extra}

    def codes(self, fine=None):
        """Level (0 or 1) of every code node at the preset, pb low and the DTC at code 0."""
        fine = self.fine if fine is None else fine
        levels = {f"band{bit}": (self.band >> bit) & 1 for bit in range(7)}
        levels.update({f"fine{bit}": (fine >> bit) & 1 for bit in range(14)})
        levels.update({f"prop{bit}": (self.alpha >> bit) & 1 for bit in range(7)})
        levels.update({f"code{bit}": 0 for bit in range(9)})
        levels["pb"] = 0
        return levels

    def describe(self):
        table = self.table
        return (f"# presets: band {self.band}, fine {self.fine}, K_fine {self.k_fine / 1e3:.2f} kHz, "
                f"pb swing {self.prop_step / 1e3:.3f} kHz a prop unit, prop {self.alpha}, "
                f"DTC LSB {self.dtc_lsb * 1e12:.3f} ps, K {self.k:.2f}\n"
                f"# DCO table at band {table.band}: fine {table.fine_a} {table.freq_a / 1e9:.6f} GHz and "
                f"{table.swing_a / 1e3:.3f} kHz a unit, fine {table.fine_b} {table.freq_b / 1e9:.6f} GHz and "
                f"{table.swing_b / 1e3:.3f} kHz a unit")


def measure_presets(corner, target, max_step):
    """Band, DCO table at that band, and DTC step at this corner, each on the block's own bench deck."""
    import dcochar
    import dtcchar
    work = corner.folder / "characterise"
    work.mkdir(exist_ok=True)
    try:
        band = dcochar.search_band(corner.header, corner.netlist, work, target, FINE_CENTRE)
    except dcochar.DcoCharError as error:
        raise BenchError(str(error)) from None
    table = dco_table(corner, work, band, target, max_step)
    codes = [0, 128, 256, 384, 511]
    delays = dtcchar.measure(corner.header, corner.netlist, work, codes, max_step=max_step)
    lsb = np.polyfit(codes, delays, 1)[0]
    return Presets(table, lsb, 1 / target, zip(codes, delays))


def generic_presets(target):
    """Nominal presets for the all-behavioural loop, whose blocks have fixed parameters."""
    band = round((target - 4.0e9 - FINE_CENTRE * 40e3) / 2.5e7)
    centre = 4.0e9 + 2.5e7 * band
    table = DcoTable(band, FINE_LOW, centre + FINE_LOW * 40e3, FINE_HIGH, centre + FINE_HIGH * 40e3, 2e4, 2e4)
    return Presets(table, 0.6e-12, 1 / target)


def oscillator_stand_in(presets, stage, skew):
    table = presets.table
    return ("oscillator", {"band": table.band, "fine_a": table.fine_a, "freq_a": table.freq_a,
                           "fine_b": table.fine_b, "freq_b": table.freq_b, "prop_step": presets.prop_step,
                           "skew": skew, "edge": stage.edge, "rout": OSCILLATOR_OHMS,
                           "cload": CLOCK_INPUT_LOAD})


def counter_stand_in(timing, edge):
    return ("counter_model", {"ckv8_delay": timing.ckv8_delay, "cnt_delay": timing.cnt_delay, "edge": edge,
                              "cload": CLOCK_INPUT_LOAD})


def read_free_run(corner, stem, names, window, late_from):
    """A free run's time, vectors, DCO frequency over window (start, end), timing error at its
    one DTC output edge, and the mean decision point (ckv's vdd/2 crossing less the ckv and ckvb
    crossing) from late_from on."""
    time, vectors = read_run(corner.folder, stem, names)
    level = corner.vdd / 2
    dco = waveform.crossings(time, vectors["v(ckv)"], level)
    frequency = waveform.frequency(dco[(dco > window[0]) & (dco < window[1])])
    reference = waveform.crossings(time, vectors["v(fref_d)"], level)
    if reference.size != 1:
        raise BenchError(f"{stem}: {reference.size} DTC output edges where one was sent")
    error = looptiming.timing_errors(reference, dco)[0]
    late = time > late_from
    offset = float(np.mean(looptiming.decision_offsets(time[late], vectors["v(ckv)"][late],
                                                       vectors["v(ckvb)"][late], corner.vdd)))
    return time, vectors, frequency, error, offset


def prerun(corner, stand_ins, presets, fine, stem, max_step):
    """Free-running DCO with the logic held in reset; the reference starts once, at the time
    plan's first edge.

    Returns the frequency, the timing error at that edge, the skew at the sampler's inputs,
    the decision point and the logic.
    """
    plan = time_plan(stand_ins)
    logic = build_logic(corner.folder, stem + "_logic", presets.generics(fine))
    stop = plan.first_edge + 0.8e-9
    names = ["ckv", "ckvb", "fref_d"]
    # same maximum step as the closed loop, whose DCO frequency depends on it by about 1e-3
    deck = deck_text(corner, stand_ins, logic, [plan.first_edge], stop, max_step, names, release_reset=False)
    run_ngspice(deck, corner.folder, stem, minutes=20)
    time, vectors, frequency, error, offset = read_free_run(corner, stem, names,
                                                            (plan.frequency_from, plan.first_edge), plan.frequency_from)
    late = time > plan.frequency_from
    skew = looptiming.output_skew(time[late], vectors["v(ckv)"][late], vectors["v(ckvb)"][late], corner.vdd)
    return frequency, error, skew, offset, logic


def free_run(corner, stand_ins, presets, target, max_step, log, runs=PRERUNS):
    """Fine code from free runs of the whole deck, until within FREE_RUN_LSB of the target.

    Each run's frequency carries the simulator's grid scatter, so the table's offset is the mean
    over every run so far at the measured K_fine. When the last allowed run is still off, its
    correction is applied without another run, and the phase it would have moved by is taken off
    the timing error.
    """
    fine = presets.fine
    kick = presets.alpha * presets.prop_step / 2
    measured = []
    for attempt in range(runs):
        frequency, error, skew, offset, logic = prerun(corner, stand_ins, presets, fine, f"prerun{attempt}", max_step)
        measured.append(frequency - presets.k_fine * fine)
        wanted = round((target - kick - np.mean(measured)) / presets.k_fine)
        correction = wanted - fine
        log(f"# free running at fine {fine}, pb 0: {frequency / 1e9:.6f} GHz, "
            f"{(frequency - target) / 1e3:+.1f} kHz from the target, skew {skew * 1e12:.2f} ps, "
            f"decision point {offset * 1e12:.2f} ps; fine {wanted} from the mean of {len(measured)} run(s)")
        if abs(correction) <= FREE_RUN_LSB:
            return fine, error, skew, offset, logic
        if not 0 <= wanted <= FINE_TOP:
            raise BenchError(f"fine code {wanted} for the target is outside the bank")
        if attempt + 1 < runs:
            fine = wanted
    fine = wanted
    error -= (time_plan(stand_ins).first_edge - ENABLE_AT) * correction * presets.k_fine / frequency
    log(f"# fine code set to {fine} from the free runs, timing error at the first edge {error * 1e12:.2f} ps")
    logic = build_logic(corner.folder, "corrected_logic", presets.generics(fine))
    return fine, error, skew, offset, logic


def start_shift(error, presets, start_error):
    """Delay of the reference that puts start_error on the alignment cycle."""
    drift = ALIGN_CYCLE * (FCW % 1) * presets.period
    return (error - drift - start_error) % presets.period


def time_only(corner, stand_ins, logic, shift, nanoseconds, cycles, max_step, target):
    first_edge = time_plan(stand_ins).first_edge
    stop = first_edge + shift + nanoseconds * 1e-9
    edges = reference_edges(first_edge + shift, int(nanoseconds * 1e-9 / REFERENCE_PERIOD) + 1)
    deck = deck_text(corner, stand_ins, logic, edges, stop, max_step, ["ckv", "fref_d"])
    began = CpuClock.now()
    run_ngspice(deck, corner.folder, "timing", minutes=100)
    seconds = CpuClock.now() - began
    per_cycle = seconds / (stop * REFERENCE_HZ)
    print(f"# CPU {seconds:.1f} s for {stop * 1e9:.1f} ns: {per_cycle:.2f} s a reference cycle, "
          f"{per_cycle * (first_edge / REFERENCE_PERIOD + cycles) / 60:.1f} minutes for {cycles} reference cycles")


MODEL_BINARY = ROOT / "build" / "model" / "sesdtc_model"
# The model counts cycles from the first reference edge after reset and places its start error on
# cycle 4, two after this bench's alignment cycle, so its cycles are shifted by two.
MODEL_LEAD = 2
# cycles the model runs past the lock window, with a step of zero, so that its own check of the
# settling after a step has something to read
MODEL_TAIL = 16
# A longer model run from the same state shows whether the lock mean of the run's window holds
# later on; its mean over these cycles is logged beside lock_mean_ps.
LOCK_TAIL_CYCLES = 128
LOCK_TAIL_WINDOW = (96, 128)


def model_params(corner, presets, skew, decision_point, stem="model_settling"):
    """The loop model's parameter file from this run's own measurements, without noise.

    The DCO table is the oscillator's, the proportional kick half its pb swing, and the sampler
    decides where this run locked, so the model starts from the same state and distance to lock.
    """
    import paramfile
    table = presets.table
    params = {
        "corner": corner.name, "wire_cap": corner.wire_cap, "max_step_s": loop_step(), "fcw": FCW,
        "reference_hz": REFERENCE_HZ, "dco_band": table.band,
        "dco_point": [(table.band, table.fine_a, table.freq_a), (table.band, table.fine_b, table.freq_b)],
        "dco_prop_step_hz": presets.prop_step / 2, "dco_skew_s": skew,
        "dtc_delay": presets.dtc_delays, "sampler_offset_s": decision_point,
        "reference_floor_dbc_hz": -150.0,
    }
    drift = ("dco_kvdd_hz_per_v", "dco_ktemp_hz_per_k")
    required = [key for key in paramfile.required(noise=False) if key not in drift]
    path = corner.folder / f"{stem}.params"
    paramfile.write(path, params, ["loop model parameters from the settling run's own measurements, no noise"],
                    required)
    return path


def model_errors(corner, presets, fine, skew, decision_point, start_error, cycles, step_at=0, stem="model_settling"):
    """Timing error of every cycle of this run from the event-driven model started in the same state."""
    if not MODEL_BINARY.exists():
        raise BenchError(f"{MODEL_BINARY.relative_to(ROOT)} is not built (make model)")
    path = model_params(corner, presets, skew, decision_point, stem)
    out = corner.folder / stem
    out.mkdir(exist_ok=True)
    length = cycles + MODEL_LEAD + (0 if step_at else MODEL_TAIL)
    step = STEP if step_at else 0.0
    step_cycle = (step_at or cycles) + MODEL_LEAD
    command = [str(MODEL_BINARY), "step", "--params", str(path), "--fcw", f"{FCW:.10g}",
               "--start-error-ps", f"{start_error * 1e12:.4f}", "--step-ps", f"{step * 1e12:g}",
               "--step-at", str(step_cycle), "--cycles", str(length), "--out", str(out),
               "--band", str(presets.band), "--fine", str(fine), "--prop", str(presets.alpha),
               "--k-word", str(round(presets.k * 1024))]
    (corner.folder / f"{stem}.cmd").write_text(" ".join(command) + "\n")
    result = subprocess.run(command, cwd=corner.folder, capture_output=True, text=True, timeout=600)
    (corner.folder / f"{stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"model run failed; see {corner.folder / f'{stem}.log'}")
    errors = looptiming.read_cycle_errors((out / "step_response.csv").read_text(), length)
    return errors[MODEL_LEAD:MODEL_LEAD + cycles]


def lock_tail(corner, presets, fine, skew, decision_point, start_error, lock_end, lock_mean):
    """Log the model's mean timing error over the run's lock window and over a later window,
    from this run's state with the sampler at the free run's decision point and no noise."""
    import paramfile
    first, end = LOCK_TAIL_WINDOW
    try:
        model = model_errors(corner, presets, fine, skew, decision_point, start_error, LOCK_TAIL_CYCLES,
                             stem="model_tail")
        same = stepmatch.window_mean(model, lock_end - LOCK_WINDOW, lock_end)
        later = stepmatch.window_mean(model, first, end)
    except (BenchError, paramfile.ParamFileError, waveform.EdgeError, OSError, subprocess.SubprocessError) as failure:
        print(f"# lock tail: the model's longer run gave nothing ({failure})")
        return
    print(f"# lock tail: lock_mean_ps {lock_mean * 1e12:.3f} over cycles {lock_end - LOCK_WINDOW} to {lock_end - 1}; "
          f"the model from the same state (decision point {decision_point * 1e12:.2f} ps, no noise) "
          f"{same * 1e12:.3f} ps there and {later * 1e12:.3f} ps over cycles {first} to {end - 1}")


def planned_cycles(corner, presets, fine, skew, decision_point):
    """Length of the settling run from the model's settling from the same preset state, start error
    and the free run's decision point."""
    import paramfile
    try:
        plan = model_errors(corner, presets, fine, skew, decision_point, START_ERROR, SETTLING_CYCLES,
                            stem="model_plan")
        settle = stepmatch.settling_cycles(plan, ALIGN_CYCLE, SETTLING_CYCLES, LOCK_WINDOW, SETTLE_BOUND)
    except (BenchError, paramfile.ParamFileError, waveform.EdgeError, OSError, subprocess.SubprocessError) as failure:
        print(f"# the model gave no settling to plan the run on ({failure}), so it has {SETTLING_CYCLES} cycles")
        return SETTLING_CYCLES
    cycles = stepmatch.run_length(settle, ALIGN_CYCLE, LOCK_WINDOW, SETTLE_ROOM, SETTLING_CYCLES)
    print(f"# the model settles in {settle} cycles from the same state, so the run has {cycles} reference cycles")
    return cycles


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", action="store_true",
                        help="every block on transistors (the whole loop, about two hours a corner)")
    parser.add_argument("--models", default="",
                        help="blocks to run as fixed behavioural models, with commas (development only, no rows)")
    parser.add_argument("--cycles", type=int, default=0)
    parser.add_argument("--step-at", type=int, default=0, help="reference cycle of a 4 ps phase step, 0 for none")
    parser.add_argument("--time-only", type=float, default=0,
                        help="run only this many ns of the closed loop and print the CPU time per reference cycle")
    arguments = parser.parse_args()
    clock = CpuClock()
    models = [block for block in arguments.models.replace(",", " ").split() if block]
    unknown = set(models) - set(GENERIC)
    if unknown:
        raise BenchError(f"no behavioural model for {', '.join(sorted(unknown))}")
    if models and arguments.transistors:
        raise BenchError("--models and --transistors exclude each other")
    settling = not models and not arguments.transistors
    cycles = arguments.cycles or SETTLING_CYCLES
    step_at = arguments.step_at
    lock_end = step_at or cycles
    if not ALIGN_CYCLE + LOCK_WINDOW <= lock_end <= cycles:
        raise BenchError("the lock window must follow the alignment cycle and end before the step")
    corner = Corner()
    target = FCW * REFERENCE_HZ
    max_step = loop_step()

    # measurements at the corner
    if models:
        presets = generic_presets(target)
    else:
        presets = measure_presets(corner, target, max_step)
    print(presets.describe())
    print(f"# CPU of the measurements {clock.minutes():.1f} minutes")
    stand_ins = {block: (GENERIC[block], {}) for block in models}
    if settling:
        stage = output_stage(corner, presets, max_step)
        timing = counter_timing(corner, target, max_step)
        print(f"# DCO output stage: skew {stage.skew * 1e12:.3f} ps, ckv 20-80% edge {stage.edge * 1e12:.2f} ps; "
              f"counter: ckv8 {timing.ckv8_delay * 1e12:.1f} ps after ckv, cnt {timing.cnt_delay * 1e12:.1f} ps "
              f"after ckr")
        stand_ins = {"dco": oscillator_stand_in(presets, stage, stage.skew),
                     "counter": counter_stand_in(timing, stage.edge)}

    # free runs set the fine code, the start phase and, for the oscillator, its source skew
    fine, error, skew, offset, logic = free_run(corner, stand_ins, presets, target, max_step, print)
    if settling:
        source_skew = 2 * stage.skew - skew
        stand_ins["dco"] = oscillator_stand_in(presets, stage, source_skew)
        print(f"# oscillator source skew {source_skew * 1e12:.3f} ps for {stage.skew * 1e12:.3f} ps at the sampler")
    shift = start_shift(error, presets, START_ERROR)
    if settling and not arguments.cycles and not step_at:
        cycles = planned_cycles(corner, presets, fine, stage.skew, offset)
        lock_end = cycles
    print(f"# CPU before the closed loop {clock.minutes():.1f} minutes")

    if arguments.time_only:
        time_only(corner, stand_ins, logic, shift, arguments.time_only, cycles, max_step, target)
        print(f"# CPU of the bench {clock.minutes():.1f} minutes")
        return

    # closed loop
    plan = time_plan(stand_ins)
    edges = reference_edges(plan.first_edge + shift, cycles, step_at or None)
    stop = edges[-1] + REFERENCE_PERIOD / 2
    names = ["ckv", "ckvb", "fref_d", "ckr"]
    deck = deck_text(corner, stand_ins, logic, edges, stop, max_step, names)
    # the whole transistor loop takes about 100 minutes on a shared machine, so it gets the
    # bench's own limit less the measurements
    run_ngspice(deck, corner.folder, "loop", minutes=210 if arguments.transistors else 100)
    time, vectors = read_run(corner.folder, "loop", names)
    level = corner.vdd / 2
    dco = waveform.crossings(time, vectors["v(ckv)"], level)
    reference = waveform.crossings(time, vectors["v(fref_d)"], level)
    if reference.size != cycles:
        raise BenchError(f"{reference.size} DTC output edges for {cycles} reference edges")
    falling = waveform.crossings(time, vectors["v(ckr)"], level, rising=False)
    early = falling[(falling > plan.reset_release) & (falling < reference[0])]
    if early.size:
        raise BenchError(f"ckr fell at {early[0] * 1e9:.3f} ns, after reset release and before the first "
                         "reference edge, so the logic would align on the wrong cycle")
    errors = looptiming.timing_errors(reference, dco)
    np.savetxt(corner.folder / "timing_error.csv", np.column_stack([np.arange(cycles), errors * 1e12]),
               delimiter=",", header="cycle,timing_error_ps", comments="", fmt=["%d", "%.4f"])
    if abs(errors[ALIGN_CYCLE] - START_ERROR) > 3e-12:
        raise BenchError(f"timing error at the alignment cycle is {errors[ALIGN_CYCLE] * 1e12:.2f} ps, "
                         f"not the planned {START_ERROR * 1e12:.0f} ps")
    if settling:
        late = time > plan.first_edge
        skew = looptiming.output_skew(time[late], vectors["v(ckv)"][late], vectors["v(ckvb)"][late], corner.vdd)
        print(f"# skew at the sampler's inputs in the closed loop {skew * 1e12:.3f} ps")
        if abs(skew - stage.skew) > 0.5e-12:
            raise BenchError(f"the oscillator's skew at the sampler is {skew * 1e12:.2f} ps, "
                             f"not the {stage.skew * 1e12:.2f} ps of the transistor DCO")

    lock_mean = np.mean(errors[lock_end - LOCK_WINDOW:lock_end])
    print(f"start_error_ps = {errors[ALIGN_CYCLE] * 1e12:.3f}")
    print(f"lock_error_ps = {looptiming.worst_abs(errors, lock_end - LOCK_WINDOW, lock_end) * 1e12:.3f}")
    print(f"lock_mean_ps = {lock_mean * 1e12:.3f}")
    settle = stepmatch.settling_cycles(errors, ALIGN_CYCLE, lock_end, LOCK_WINDOW, SETTLE_BOUND)
    if settle is None:
        print("# settle_cycles: the timing error was still outside 5 ps of its lock mean before the window")
    else:
        print(f"settle_cycles = {settle}")
    if step_at:
        step_settle = looptiming.step_settle_cycles(errors, step_at, LOCK_WINDOW, STEP_BOUND)
        print(f"# step_settle_cycles: {step_settle} (None: still outside 1 ps of the lock mean at the end)")
    print(f"# CPU of the closed loop and the rest {clock.minutes():.1f} minutes")

    # The settling from the start error is the step the model is compared on. The model starts from
    # this run's codes, DCO table and start error, with its sampler deciding at this run's lock mean.
    # A comparison that cannot run leaves step_error_pct out, so its row fails rather than reading as met.
    if not settling:
        return
    import paramfile
    try:
        model = model_errors(corner, presets, fine, stage.skew, lock_mean, errors[ALIGN_CYCLE], cycles, step_at)
        np.savetxt(corner.folder / "model_timing_error.csv", np.column_stack([np.arange(cycles), model * 1e12]),
                   delimiter=",", header="cycle,timing_error_ps", comments="", fmt=["%d", "%.4f"])
        pct, run_cycles, model_cycles = stepmatch.settling_error_pct(errors, model, ALIGN_CYCLE, lock_end,
                                                                     LOCK_WINDOW, SETTLE_BOUND)
    except (BenchError, paramfile.ParamFileError, waveform.EdgeError, OSError, subprocess.SubprocessError) as failure:
        print(f"# step_error_pct not printed, so the step_match row fails: the model comparison stopped ({failure})")
    else:
        print(f"# settling within {SETTLE_BOUND * 1e12:.0f} ps of the lock mean: {run_cycles} cycles in this run, "
              f"{model_cycles} in the model from the same state")
        print(f"model_settle_cycles = {model_cycles}")
        print(f"step_error_pct = {pct:.2f}")
    lock_tail(corner, presets, fine, stage.skew, offset, errors[ALIGN_CYCLE], lock_end, lock_mean)
    print(f"# CPU of the bench {clock.minutes():.1f} minutes")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, waveform.EdgeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
