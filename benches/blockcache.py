"""Measurements of the model bench's branches, kept under a digest of what they simulate.

A branch's result depends on the corner's header, the subcircuits that its decks instantiate,
the target and the code that measures. The key of a branch holds the subcircuits reachable from
every top-level cell of the netlist but the ones it leaves out, so the DCO and sampler branches,
which leave out the DTC, keep their measurements when only the DTC changes, and any change to a
cell they simulate, to the header, the target or the measuring code measures them again. After a
branch has measured, every deck it wrote must instantiate only subcircuits of its key or of the
deck itself; a deck that reaches a left-out cell fails the bench.
"""

import hashlib
import os
import pickle
import re
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
# the code of the model bench's measurements
SOURCES = ("blockcache.py", "blockparams.py", "blockmath.py", "dcochar.py", "dco.py", "dtcchar.py", "ngrun.py",
           "paramfile.py", "waveform.py")


class CacheError(Exception):
    pass


def statements(text):
    """The netlist's statements: comments and blank lines dropped, continuation lines joined, and
    a trailing comment after a blank and $ cut."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CacheError("a continuation line comes first in the netlist")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_cell(statement):
    """The subcircuit that an X statement instantiates: its last word that is not a parameter."""
    words = [word for word in statement.split() if "=" not in word]
    if len(words) < 2:
        raise CacheError(f"instance without a subcircuit: {statement!r}")
    return words[-1].lower()


def parse(text):
    """Subcircuits of a netlist as {name: (statements, names of the subcircuits they instantiate)},
    and the statements outside every subcircuit."""
    cells, top, current = {}, [], None
    for statement in statements(text):
        word = statement.split()[0].lower()
        if word == ".subckt":
            parts = statement.split()
            if current is not None:
                raise CacheError(f"subcircuit {parts[1] if len(parts) > 1 else '?'} starts inside {current[0]}")
            if len(parts) < 2:
                raise CacheError("a .subckt line without a name")
            current = (parts[1].lower(), [statement], set())
        elif word == ".ends":
            if current is None:
                raise CacheError(".ends outside a subcircuit")
            name, body, children = current
            if name in cells:
                raise CacheError(f"subcircuit {name} is defined twice")
            cells[name] = (body + [statement], children)
            current = None
        elif current is not None:
            current[1].append(statement)
            if word.startswith("x"):
                current[2].add(instance_cell(statement))
        else:
            top.append(statement)
    if current is not None:
        raise CacheError(f"subcircuit {current[0]} has no .ends")
    for name, (_, children) in cells.items():
        missing = sorted(children - set(cells))
        if missing:
            raise CacheError(f"subcircuit {name} instantiates {', '.join(missing)}, which the netlist does not define")
    return cells, top


def reachable(cells, roots):
    """Names of the subcircuits that roots instantiate, themselves included."""
    seen, stack = set(), list(roots)
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        if name not in cells:
            raise CacheError(f"no subcircuit {name} in the netlist")
        seen.add(name)
        stack.extend(cells[name][1])
    return seen


def kept_cells(cells, leave_out):
    """Every subcircuit reachable from a top-level cell (one that no other instantiates) other
    than those left out."""
    used = set().union(*(children for _, children in cells.values())) if cells else set()
    unknown = sorted(set(leave_out) - set(cells))
    if unknown:
        raise CacheError(f"no subcircuit {', '.join(unknown)} to leave out")
    roots = [name for name in cells if name not in used and name not in leave_out]
    return reachable(cells, roots)


def branch_key(name, header_text, netlist_text, leave_out, values, sources=SOURCES):
    """Digest of a branch's name, the header, the netlist's kept subcircuits and top-level
    statements, the values it was given and the measuring code; and the kept names."""
    cells, top = parse(netlist_text)
    kept = kept_cells(cells, [cell.lower() for cell in leave_out])
    digest = hashlib.sha256()
    parts = [name, "\n".join(statements(header_text)), "\n".join(top)]
    parts += ["\n".join(cells[cell][0]) for cell in sorted(kept)]
    parts += [repr(value) for value in values]
    parts += [(BENCHES / source).read_text() for source in sources]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest(), kept


def deck_cells(deck_text):
    """Subcircuits that a deck instantiates at its top level, and those it defines itself."""
    cells, top = parse(deck_text)
    return {instance_cell(s) for s in top if s.split()[0].lower().startswith("x")}, set(cells)


def check_decks(folders, allowed):
    """Fail on a deck under folders that instantiates a subcircuit outside allowed and its own."""
    decks = sorted(path for folder in folders if Path(folder).exists() for path in Path(folder).rglob("*.sp"))
    for deck in decks:
        try:
            used, own = deck_cells(deck.read_text())
        except CacheError as error:
            raise CacheError(f"{deck}: {error}") from None
        outside = sorted(used - allowed - own)
        if outside:
            raise CacheError(f"{deck} instantiates {', '.join(outside)}, which the branch's key leaves out")
    return len(decks)


def cached(store, corner_name, name, key, kept, function, folders, log, log_lines):
    """function()'s result, read from store when a branch with the same key was measured there,
    else measured, its decks checked against the kept subcircuits, and stored with its log lines.

    log prints a line into the branch's log; log_lines() gives the lines the branch has logged so
    far, so that a stored branch prints what it printed when measured."""
    store = Path(store)
    kept_file = store / f"{corner_name}_{name}_{key[:24]}.pickle"
    if kept_file.exists():
        try:
            record = pickle.loads(kept_file.read_bytes())
            result, lines, folder = record["result"], record["lines"], record["folder"]
        except (pickle.UnpicklingError, EOFError, KeyError, TypeError) as error:
            raise CacheError(f"{kept_file} cannot be read ({error}); remove it") from None
        log(f"{name} branch read from {kept_file.name}, measured in {folder} on the same header, subcircuits, "
            "target and code; its log then:")
        for line in lines:
            log(line[2:] if line.startswith("# ") else line)
        return result
    before = len(log_lines())
    result = function()
    lines = list(log_lines()[before:])
    count = check_decks(folders, kept)
    log(f"{name} branch: its {count} decks instantiate only the {len(kept)} subcircuits of its key")
    store.mkdir(parents=True, exist_ok=True)
    partial = kept_file.with_suffix(f".{os.getpid()}.part")
    partial.write_bytes(pickle.dumps({"result": result, "lines": lines, "folder": str(folders[0])}))
    partial.rename(kept_file)
    return result


def logged_lines_of(buffer_var):
    """A log_lines function over a context variable that holds the branch's log list."""
    def lines():
        buffer = buffer_var.get()
        if buffer is None:
            raise CacheError("a cached branch must run inside a logged branch")
        return buffer
    return lines
