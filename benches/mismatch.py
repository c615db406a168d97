"""Mismatch bench: the DTC and the sampler with a threshold offset drawn for every device, over eight fixed seeds."""

import ast
import math
import operator
import os
import re
import resource
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blockparams  # noqa: E402
import dtc_inl  # noqa: E402
import dtcchar  # noqa: E402
import model  # noqa: E402
import ngrun  # noqa: E402
import paramfile  # noqa: E402
import waveform  # noqa: E402
from blockmath import MeasureError  # noqa: E402

SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
FCW = model.FCW
# blocks that get a threshold offset on every device, each drawn from a stream of its own so
# that a change to one block leaves the other's values alone
MISMATCHED = ("dtc", "sampler")
JOBS = int(os.environ.get("SESDTC_JOBS", "3"))
RUN_LIMIT_MINUTES = 45

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
NAME = re.compile(r"(?<![\w.])([A-Za-z_]\w*)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
# nodes of each device letter; the rest of a line is its model, value and parameters
NODES = {"n": 4, "c": 2, "r": 2}


class MismatchError(Exception):
    pass


# Netlist

Subckt = namedtuple("Subckt", "name header ports defaults body")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise MismatchError(f"subcircuit {words[1]} starts inside {current.name}")
            head = re.split(r"\s(?=params:|\w+\s*=)", line, maxsplit=1)
            ports = head[0].split()[2:]
            defaults = ASSIGNMENT.findall(head[1].replace("params:", " ")) if len(head) > 1 else []
            current = Subckt(words[1].lower(), line, ports, defaults, [])
        elif key == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise MismatchError(f"subcircuit {current.name} has no .ends")
    return subckts


def evaluate(text):
    """Value of an arithmetic expression of plain numbers, or None when it holds anything else."""
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        return None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError

    try:
        return walk(tree)
    except (ValueError, ZeroDivisionError):
        return None


def number_text(value):
    if value == 0 or (1 <= abs(value) < 1e9 and abs(value - round(value)) <= 1e-9 * abs(value)):
        return str(int(round(value)))
    return f"{value:.10g}"


def resolve(text, names):
    """A parameter value with the subcircuit's own names put in: a number where nothing else is
    left, else the braced expression, so that global names (wire_cap, vdd) stay for ngspice."""
    braced = text.startswith("{") and text.endswith("}")
    inner = text[1:-1] if braced else text
    if not braced and inner.lower() not in names:
        return text
    def put(match):
        value = names.get(match.group(1).lower())
        if value is None:
            return match.group(1)
        return "(" + (value[1:-1] if value.startswith("{") else value) + ")"

    substituted = NAME.sub(put, inner)
    value = evaluate(substituted)
    return number_text(value) if value is not None else "{" + substituted + "}"


def local_names(subckt, overrides):
    names = {key.lower(): resolve(value, {}) for key, value in subckt.defaults}
    names.update(overrides)
    for line in subckt.body:
        if line.split()[0].lower() == ".param":
            for key, value in ASSIGNMENT.findall(line[len(".param"):]):
                names[key.lower()] = resolve(value, names)
    return names


def flatten(subckts, name):
    """Subcircuit name with every instance below it expanded: its lines, and the indexes of
    the device lines among them. Inner nodes and devices are named by their instance path."""
    if name not in subckts:
        raise MismatchError(f"no subcircuit {name} in the netlist")
    lines, devices, inner = [], [], set()
    top = subckts[name]
    top_nodes = set(top.ports)

    def expand(subckt, path, nodes, overrides, depth):
        if depth > 20:
            raise MismatchError(f"{'.'.join(path)}: instances nest too deep")
        names = local_names(subckt, overrides)
        prefix = "_".join(path) + "_" if path else ""

        def node(text):
            if text in nodes:
                return nodes[text]
            if text == "0" or not path:
                top_nodes.add(text)
                return text
            inner.add(prefix + text)
            return prefix + text

        for line in subckt.body:
            words = line.split()
            kind = words[0][0].lower()
            if words[0].lower() == ".param":
                continue
            if kind == "x":
                positional = [w for w in words[1:] if "=" not in w]
                child = positional[-1].lower()
                if child not in subckts:
                    raise MismatchError(f"{words[0]} instantiates {child}, which the netlist does not hold")
                ports = subckts[child].ports
                if len(positional) - 1 != len(ports):
                    raise MismatchError(f"{words[0]} gives {len(positional) - 1} nodes to {child}, which has {len(ports)}")
                given = {key.lower(): resolve(value, names) for key, value in ASSIGNMENT.findall(" ".join(words[1:]))}
                mapping = dict(zip(ports, (node(w) for w in positional[:-1])))
                expand(subckts[child], path + [words[0]], mapping, given, depth + 1)
                continue
            if kind not in NODES:
                raise MismatchError(f"cannot flatten {words[0]} in {subckt.name}")
            count = NODES[kind]
            mapped = [node(w) for w in words[1:1 + count]]
            rest = [re.sub(r"^(\w+)=(.+)$", lambda m: f"{m.group(1)}={resolve(m.group(2), names)}", w)
                    for w in words[1 + count:]]
            if kind == "c" or kind == "r":
                rest = [resolve(rest[0], names)] + rest[1:]
            label = words[0] if not path else words[0][0] + prefix + words[0]
            if kind == "n":
                if any(w.lower().startswith("delvtrand") for w in rest):
                    raise MismatchError(f"{label} already carries a threshold offset")
                devices.append(len(lines))
            lines.append(" ".join([label] + mapped + rest))

    expand(top, [], {}, {}, 0)
    clash = inner & top_nodes
    if clash:
        raise MismatchError(f"flattened nodes {sorted(clash)} clash with nodes of {name}")
    labels = [line.split()[0].lower() for line in lines]
    if len(set(labels)) != len(labels):
        raise MismatchError(f"flattened {name} repeats an instance name")
    params = [line for line in top.body if line.split()[0].lower() == ".param"]
    return params + lines, [index + len(params) for index in devices]


def device_count(subckts, name, depth=0):
    """Devices under subcircuit name, counted through the hierarchy."""
    if depth > 20:
        raise MismatchError(f"{name}: instances nest too deep")
    count = 0
    for line in subckts[name].body:
        words = line.split()
        if words[0][0].lower() == "n":
            count += 1
        elif words[0][0].lower() == "x":
            count += device_count(subckts, [w for w in words[1:] if "=" not in w][-1].lower(), depth + 1)
    return count


# Draws

def draw(seed, block, count, sigma):
    """Threshold offsets (V) for count devices of one block.

    RandomState rather than default_rng, because NumPy keeps its stream fixed across versions.
    """
    if block not in MISMATCHED:
        raise MismatchError(f"no stream for block {block}")
    return np.random.RandomState([seed, MISMATCHED.index(block)]).normal(0.0, sigma, count)


Drawn = namedtuple("Drawn", "block devices expected values")


def mismatched_netlist(text, seed, sigma):
    """Copy of the netlist with the DTC and the sampler flattened and every device of both
    carrying its own delvtrand; the draws of each block."""
    subckts = parse_subckts(text)
    drawn = []
    for block in MISMATCHED:
        lines, devices = flatten(subckts, block)
        values = draw(seed, block, len(devices), sigma)
        for index, value in zip(devices, values):
            lines[index] += f" delvtrand={value:.6e}"
        flat = "\n".join([subckts[block].header] + lines + [f".ends {block}"])
        body = blockparams.subckt_body(text, block)
        text = text.replace(body, flat)
        count = sum("delvtrand=" in line for line in flat.splitlines())
        drawn.append(Drawn(block, count, device_count(subckts, block), values))
    return text, drawn


def check_draws(drawn):
    """Every device of every mismatched block got its own value."""
    for item in drawn:
        if item.devices != item.expected or len(item.values) != item.expected or item.expected == 0:
            raise MismatchError(f"{item.block}: {item.devices} devices got a threshold offset of "
                                f"{item.expected} in the netlist")


# Figures

Seed = namedtuple("Seed", "range_ps inl_pp_ps lsb_ps offset_ps spur_dbc locked")


def worst(values, largest):
    """(seed, value) of the largest or smallest value, the first seed on a tie."""
    if not values:
        raise MismatchError("no seed to pick from")
    pick = max if largest else min
    best = pick(values.values())
    return next((seed, value) for seed, value in values.items() if value == best)


def check_seeds(results, seeds=SEEDS):
    """Every seed's figures present and numbers, and the loop locked; the spur may be -inf
    (no fractional tone) and every other figure must be finite."""
    missing = [seed for seed in seeds if seed not in results]
    if missing:
        raise MismatchError(f"no figures for seeds {missing}")
    for seed in seeds:
        figures = results[seed]
        if not isinstance(figures, Seed):
            raise MismatchError(f"seed {seed}: garbled figures {figures!r}")
        for name, value in figures._asdict().items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise MismatchError(f"seed {seed}: {name} is not a number ({value!r})")
            if math.isinf(value) and not (name == "spur_dbc" and value < 0):
                raise MismatchError(f"seed {seed}: {name} is {value}")
        if figures.locked != 1:
            raise MismatchError(f"seed {seed}: the loop model did not lock, so its spur is no figure")


def figure_lines(results, seeds=SEEDS):
    """The bench's two figures: the smallest range and the largest spur of the seeds."""
    check_seeds(results, seeds)
    range_seed, range_ps = worst({seed: results[seed].range_ps for seed in seeds}, largest=False)
    spur_seed, spur = worst({seed: results[seed].spur_dbc for seed in seeds}, largest=True)
    if not math.isfinite(spur):
        raise MismatchError("no seed gave a fractional tone, so the spur has no worst value")
    return [f"# worst range at seed {range_seed}, worst spur at seed {spur_seed}",
            f"dtc_range_ps = {range_ps:.4f}", f"spur_dbc = {spur:.4f}"]


def loop_inl(parts):
    """INL of the whole table rebuilt from the tap and fine parts, over the codes the loop uses,
    as the dtc bench takes it; and that table's LSB."""
    codes = list(range(2 ** dtcchar.BITS))
    delays = np.array([dtcchar.parts_delay(code, parts) for code in codes])
    last, lsb = dtc_inl.loop_codes(codes, delays)
    return dtcchar.inl_pp(codes[:last + 1], delays[:last + 1]), lsb, last


# Bench

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def seed_corner(corner, seed, netlist):
    folder = corner.folder / f"seed{seed}"
    return blockparams.Corner(corner.name, corner.header, netlist, folder, corner.vdd, corner.wire_cap,
                              corner.process)


def main():
    corner = blockparams.Corner.from_environment()
    try:
        sigma = float(os.environ["SIGNOFF_VTH_SIGMA"])
    except (KeyError, ValueError):
        raise MismatchError("SIGNOFF_VTH_SIGMA is unset or no number; run this bench through signoff") from None
    if not sigma > 0:
        raise MismatchError(f"vth_sigma {sigma} is not positive")
    began = time.time()
    fcw = model.fcw_value(FCW)
    target = fcw * blockparams.REFERENCE_HZ
    # one ngspice run a branch, and JOBS branches side by side
    blockparams.JOBS = 1
    print(f"# seeds {', '.join(map(str, SEEDS))}, DELVTRAND with sigma {sigma * 1e3:g} mV on every device of "
          f"{' and '.join(MISMATCHED)}, one draw an instance; FCW {FCW} ({target / 1e9:.6f} GHz); up to {JOBS} "
          f"branches side by side, one ngspice run each")

    # netlists
    text = Path(corner.netlist).read_text()
    netlists = {}
    for seed in SEEDS:
        copy, drawn = mismatched_netlist(text, seed, sigma)
        for item in drawn:
            print(f"# seed {seed} {item.block}: {item.devices} of {item.expected} devices drawn, mean "
                  f"{np.mean(item.values) * 1e3:+.3f} mV, standard deviation {np.std(item.values, ddof=1) * 1e3:.3f} mV")
        check_draws(drawn)
        path = corner.folder / f"seed{seed}" / "netlist.sp"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(copy)
        netlists[seed] = path

    # branches
    cpus = {}

    def dco_branch():
        cpu = cpus.setdefault("dco", blockparams.Cpu())
        work = corner.folder / "dco"
        blockparams.log("DCO without mismatch, at the band of the target")
        dco = blockparams.measure_dco(corner, target, work / "dco", cpu)
        isf = blockparams.measure_isf(corner, work / "kicks", dco["band"], dco["lock"], 1.0 / dco["lock_hz"], cpu)
        return {"dco": dco, "ring": blockparams.measure_ring_noise(corner, work / "kicks", isf, cpu)}

    def nominal_branch():
        cpu = cpus.setdefault("nominal", blockparams.Cpu())
        work = corner.folder / "nominal"
        blockparams.log("DTC and sampler without mismatch: their noise items serve every seed, and their "
                        "figures are the reference")
        sampler = blockparams.measure_sampler(corner, work / "sampler", target, cpu)
        dtc = blockparams.measure_dtc(corner, target, work / "dtc", cpu)
        return {"sampler": sampler, "dtc": dtc,
                "sampler_noise": blockparams.measure_sampler_noise(corner, work / "sampler", sampler, cpu),
                "dtc_noise": blockparams.measure_dtc_noise(corner, work / "dtc", dtc, target, cpu)}

    def seed_branch(seed):
        def measure():
            cpu = cpus.setdefault(seed, blockparams.Cpu())
            local = seed_corner(corner, seed, netlists[seed])
            blockparams.log(f"seed {seed}")
            dtc = blockparams.measure_dtc(local, target, local.folder / "dtc", cpu)
            sampler = blockparams.measure_sampler(local, local.folder / "sampler", target, cpu)
            return {"dtc": dtc, "sampler": sampler}
        return measure

    with ngrun.meter() as runs:
        results = blockparams.branches([dco_branch, nominal_branch] + [seed_branch(seed) for seed in SEEDS], JOBS)
    shared = {**results[0], **results[1]}
    measured = dict(zip(SEEDS, results[2:]))
    print("# noise items of the DTC and the sampler measured once, without mismatch, for every seed; the "
          "DCO's table, kick, sensitivities and noise likewise")
    if max(runs) > RUN_LIMIT_MINUTES * 60:
        raise MismatchError(f"one ngspice run took {max(runs) / 60:.1f} CPU-minutes, over {RUN_LIMIT_MINUTES}")

    # model runs, one at a time so that each one's CPU is its own
    cases = [("nominal", corner, shared)] + [(seed, seed_corner(corner, seed, netlists[seed]),
                                              {**shared, **measured[seed]}) for seed in SEEDS]
    results, model_cpu = {}, {}
    for case, local, blocks in cases:
        blocks = {**blocks, "target": target, "fcw": fcw}
        label = "without mismatch" if case == "nominal" else f"mismatch seed {case}, DELVTRAND sigma {sigma:g} V"
        path = local.folder / f"{corner.name}.params"
        blockparams.write_params(local, blocks, path, comments=[
            f"mismatch bench, {label}; the DCO and the noise items of the DTC and sampler without mismatch"])
        start = child_cpu()
        figures, error = model.run_model(path, local.folder, model.Run(FCW))
        model_cpu[case] = child_cpu() - start
        if figures is None:
            raise MismatchError(f"{case}: the loop model gave no figures: {error}")
        dtc, sampler = blocks["dtc"], blocks["sampler"]
        inl, lsb, last = loop_inl(dtc["parts"])
        figures = Seed(dtc["range"] * 1e12, inl * 1e12, lsb * 1e12, sampler["offset"] * 1e12,
                       figures["spur_dbc"], figures["locked"])
        print(f"# {case}: range {figures.range_ps:.2f} ps (codes 0 and 511), LSB {figures.lsb_ps:.4f} ps, INL "
              f"{figures.inl_pp_ps:.3f} ps pp over codes 0 to {last}, split error "
              f"{dtc['parts'].split_error * 1e12:.3f} ps, sampler offset {figures.offset_ps:+.3f} ps, spur "
              f"{model.number(figures.spur_dbc, 2)} dBc{'' if figures.locked == 1 else ', NOT LOCKED'}")
        if case != "nominal":
            results[case] = figures

    # CPU
    for name in ["dco", "nominal", *SEEDS]:
        cpu = cpus[name]
        parts = ", ".join(f"{part} {seconds:.1f} s" for part, seconds in cpu.parts.items())
        extra = f", model {model_cpu[name]:.1f} s" if name in model_cpu else ""
        print(f"# CPU {name if isinstance(name, str) else f'seed {name}'}: {cpu.total() / 60:.2f} minutes of "
              f"ngspice ({parts}){extra}")
    spice = sum(runs)
    models = sum(model_cpu.values())
    own = resource.getrusage(resource.RUSAGE_SELF)
    own = own.ru_utime + own.ru_stime
    print(f"# CPU of the bench: {(spice + models + own) / 60:.2f} minutes ({spice / 60:.2f} ngspice in {len(runs)} runs, "
          f"longest {max(runs) / 60:.2f}; {models / 60:.2f} model; {own / 60:.2f} Python), {(time.time() - began) / 60:.1f} "
          f"minutes of wall time")
    for line in figure_lines(results):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (MismatchError, model.BenchError, blockparams.BlockError, dtc_inl.BenchError, MeasureError,
            paramfile.ParamFileError, waveform.EdgeError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
