"""Every device in spice/ has a whole number of fins, after its parameters are resolved."""

import ast
import operator
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class NfinError(ValueError):
    pass


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NfinError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def evaluate(text, names):
    """Value of a SPICE parameter expression, with names from the given dict."""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]
    try:
        return number(text)
    except NfinError:
        pass
    # engineering suffixes on numbers inside an expression
    prepared = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?)(meg|[tgkmunpf])\b",
                      lambda m: repr(number(m.group(0))), text, flags=re.IGNORECASE)
    try:
        tree = ast.parse(prepared, mode="eval")
    except SyntaxError:
        raise NfinError(f"cannot parse {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise NfinError(f"{text!r}: {node.id} has no value")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise NfinError(f"{text!r}: unsupported expression")

    try:
        return walk(tree)
    except ZeroDivisionError:
        raise NfinError(f"{text!r}: division by zero") from None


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


def parse(text):
    """Subcircuits of a netlist: their default parameters, .param lines, devices and instances."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            tail = line.split(None, 2)[2] if len(words) > 2 else ""
            current = {"name": words[1].lower(), "defaults": ASSIGNMENT.findall(tail.replace("params:", " ")),
                       "params": [], "devices": [], "instances": []}
            subckts[current["name"]] = current
        elif key == ".ends":
            current = None
        elif current is None:
            continue
        elif key == ".param":
            current["params"] += ASSIGNMENT.findall(line[len(".param"):])
        elif key.startswith("n"):
            found = re.search(r"\bnfin\s*=\s*(\{[^}]*\}|'[^']*'|[^\s{}']+)", line, re.IGNORECASE)
            current["devices"].append((words[0], found.group(1) if found else None))
        elif key.startswith("x"):
            positional = [w for w in re.sub(r"\w+\s*=\s*(\{[^}]*\}|\S+)", "", line).split()]
            current["instances"].append((words[0], positional[-1].lower(), ASSIGNMENT.findall(line)))
    return subckts


def check(text):
    """Every problem with a device's fin count in a netlist, as a list of messages."""
    subckts = parse(text)
    problems = []
    used = {child for s in subckts.values() for _, child, _ in s["instances"]}

    def visit(name, overrides, path, depth):
        if depth > 20:
            problems.append(f"{path}: instances nest too deep")
            return
        subckt = subckts[name]
        names = {}
        try:
            for key, value in subckt["defaults"]:
                names[key.lower()] = evaluate(value, names)
            names.update(overrides)
            for key, value in subckt["params"]:
                names[key.lower()] = evaluate(value, names)
        except NfinError as error:
            problems.append(f"{path}: {error}")
            return
        for device, value in subckt["devices"]:
            if value is None:
                problems.append(f"{path}.{device}: no nfin")
                continue
            try:
                fins = evaluate(value, names)
            except NfinError as error:
                problems.append(f"{path}.{device}: nfin {error}")
                continue
            if fins < 1 or abs(fins - round(fins)) > 1e-9:
                problems.append(f"{path}.{device}: nfin {value} = {fins:g} is not a whole number of fins")
        for instance, child, assignments in subckt["instances"]:
            if child not in subckts:
                continue
            try:
                values = {key.lower(): evaluate(value, names) for key, value in assignments}
            except NfinError as error:
                problems.append(f"{path}.{instance}: {error}")
                continue
            visit(child, values, f"{path}.{instance}", depth + 1)

    for name in subckts:
        if name not in used:
            visit(name, {}, name, 0)
    return problems


# the netlists

NETLISTS = sorted((ROOT / "spice").glob("*.sp"))


def netlist_cases():
    return [pytest.param(path, id=path.name) for path in NETLISTS]


def test_netlists_are_there():
    assert {p.name for p in NETLISTS} >= {"dco.sp", "dtc.sp", "sampler.sp", "counter.sp", "cgm_bias.sp", "outbuf.sp"}


@pytest.mark.parametrize("path", netlist_cases())
def test_every_device_has_whole_fins(path):
    text = path.read_text()
    assert parse(text), f"{path.name} holds no subcircuit"
    assert check(text) == []


# the checker itself

def test_bad_case_file_is_rejected_for_both_faults():
    problems = check((CASES / "nfin_bad.sp").read_text())
    assert any("NG" in p and "nfin" in p and "not a whole number" not in p for p in problems), problems
    assert any("NF" in p and "not a whole number" in p for p in problems), problems
    assert not any(".NOK" in p for p in problems), problems


def test_instance_parameters_reach_the_devices():
    text = """
.subckt leaf a b w=1
.param twice={2*w}
N1 a b a a nmos_rvt l=20n nfin={twice}
.ends leaf
.subckt top a b
.param base=0.75
X1 a b leaf w={base}
X2 a b leaf w=3
.ends top
"""
    problems = check(text)
    assert len(problems) == 1 and "top.X1.N1" in problems[0] and "1.5" in problems[0]


def test_continuation_and_suffixes():
    text = ".subckt c a b\n.param k=2\nN1 a b a a nmos_rvt l=20n\n+ nfin={k*1.5}\nN2 a b a a nmos_rvt l=20n nfin={2000m}\n.ends c\n"
    assert check(text) == []


def test_unresolved_name_fails():
    text = ".subckt c a b\nN1 a b a a nmos_rvt l=20n nfin={wide}\n.ends c\n"
    problems = check(text)
    assert len(problems) == 1 and "wide has no value" in problems[0]


@pytest.mark.parametrize("value", ["4x4", "{2*}", "{", "0", "-2", "{w/0}"])
def test_garbled_or_impossible_values_fail(value):
    text = f".subckt c a b w=1\nN1 a b a a nmos_rvt l=20n nfin={value}\n.ends c\n"
    assert check(text) != []
