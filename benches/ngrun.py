"""Running an ngspice deck from a command bench, and failing when it did not finish."""

import contextvars
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

# every deck echoes this last, because ngspice can abort and still exit with 0
FINISHED = "RUN_FINISHED"

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|no such file|could not find|unknown subckt|unable to (open|find definition)",
                     re.IGNORECASE | re.MULTILINE)


# The operating point of a deck with the biased DCO can come out singular: Newton's method and
# every stepping fail on one deck and pass on a neighbour with one code or one degree changed.
# Such a run is repeated with each of these options in turn, which steer how the operating point
# is found; the first that finishes stands and its log names the option.
OPERATING_POINT = re.compile(r"operating point could not be simulated|transient op failed", re.IGNORECASE)
RETRY_OPTIONS = ("gmin=1e-9", "rshunt=1e8", "gminsteps=50")


def operating_point_failed(text):
    return bool(OPERATING_POINT.search(text))


def with_options(text, options):
    """A deck's text with an .options line placed just before its .end, so it overrides earlier ones."""
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise ValueError("the deck has no .end line")
    return "\n".join(lines[:ends[-1]] + [f".options {options}"] + lines[ends[-1]:]) + "\n"


def failure(text, returncode):
    """Why a run did not finish, from its log and exit code, or None when it did."""
    bad = FAILURE.search(text)
    if bad:
        return bad.group(0).strip()
    if returncode != 0:
        return f"exit code {returncode}"
    if FINISHED not in text:
        return "the run stopped before its end"
    return None


# Cores. signoff starts one bench a core. A bench's first ngspice run starts at once; a further
# run side by side with it starts only once the machine has had an idle core at IDLE_CHECKS
# readings of the kernel's count of runnable tasks, IDLE_POLL seconds apart, so that a bench uses
# the cores that others have left (the faults' benches, the last rows) and never crowds them. The
# results do not depend on it: every run is a deck of its own.
IDLE_CHECKS = 3
IDLE_POLL = 1.0
LOAD_LINE = "/proc/loadavg"
_state = threading.Lock()
_waiting = threading.Lock()
_in_flight = 0

# CPU meters: every finished run adds its user time to the meters open in its context
_meters = contextvars.ContextVar("ngspice_meters", default=())


def runnable_tasks(line):
    """Tasks running or ready to run, from the kernel's load line ("0.5 0.4 0.3 3/412 9876")."""
    fields = line.split()
    if len(fields) != 5 or "/" not in fields[3]:
        raise ValueError(f"load line {line.strip()!r} has no runnable/total field")
    runnable, total = fields[3].split("/")
    if not (runnable.isdigit() and total.isdigit()) or int(runnable) < 1:
        raise ValueError(f"load line {line.strip()!r} has no runnable/total field")
    return int(runnable)


def idle_cores(cores, runnable):
    """Cores left idle, when the reader itself is one of the runnable tasks."""
    return cores - (runnable - 1)


def _idle_now():
    return idle_cores(os.cpu_count() or 1, runnable_tasks(Path(LOAD_LINE).read_text())) >= 1


def _take_core():
    """Wait until this process runs no ngspice or the machine has an idle core, then count the run."""
    global _in_flight
    with _waiting:
        seen = 0
        while True:
            with _state:
                if _in_flight == 0 or seen >= IDLE_CHECKS:
                    _in_flight += 1
                    return
            seen = seen + 1 if _idle_now() else 0
            time.sleep(IDLE_POLL)


def _give_core():
    global _in_flight
    with _state:
        _in_flight -= 1


@contextmanager
def meter():
    """A list that collects the user time (s) of every ngspice run finished in this context,
    in threads started through map_runs as well."""
    runs = []
    token = _meters.set(_meters.get() + (runs,))
    try:
        yield runs
    finally:
        _meters.reset(token)


def map_runs(function, items, workers):
    """function over items in up to workers threads, each in a copy of the caller's context so
    that its runs reach the caller's meters; results in the order of items."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(contextvars.copy_context().run, function, item) for item in items]
        return [future.result() for future in futures]


def run(deck, error, minutes=60):
    """Run a deck in its own folder, keep its log beside it, and return the log's text. A run whose
    operating point failed is repeated with each of RETRY_OPTIONS in turn."""
    deck = Path(deck)
    try:
        return _run_once(deck, error, minutes)
    except error as first:
        if not operating_point_failed(deck.with_suffix(".log").read_text(errors="replace")):
            raise
        for number, options in enumerate(RETRY_OPTIONS):
            retry = deck.with_name(f"{deck.stem}.retry{number}{deck.suffix}")
            retry.write_text(with_options(deck.read_text(), options))
            try:
                text = _run_once(retry, error, minutes)
            except error:
                if not operating_point_failed(retry.with_suffix(".log").read_text(errors="replace")):
                    raise
                continue
            return f"* operating point found with .options {options} ({retry.name})\n" + text
        raise first


def _run_once(deck, error, minutes):
    log = deck.with_suffix(".log")
    _take_core()
    expired = threading.Event()
    try:
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=stream,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

            def expire():
                expired.set()
                process.kill()

            timer = threading.Timer(minutes * 60, expire)
            timer.start()
            try:
                # wait4 gives this run's own CPU time, whatever else runs beside it
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
            process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        _give_core()
    for runs in _meters.get():
        runs.append(usage.ru_utime)
    if expired.is_set():
        raise error(f"{deck.name}: ngspice ran past {minutes} minutes")
    text = log.read_text(errors="replace")
    reason = failure(text, process.returncode)
    if reason:
        raise error(f"{deck.name}: ngspice failed ({reason}); see {log}")
    return text


def supply_from_header(header, error):
    """The corner's vdd from the .param line of signoff's header."""
    text = Path(header).read_text()
    match = re.search(r"^\s*\.param\b.*?\bvdd\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise error(f"no .param vdd in {header}")
    return float(match.group(1))
