"""Running an ngspice deck from a command bench, and failing when it did not finish."""

import re
import subprocess
from pathlib import Path

# every deck echoes this last, because ngspice can abort and still exit with 0
FINISHED = "RUN_FINISHED"

FAILURE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                     r"no such command|no such file|could not find|unknown subckt|unable to (open|find definition)",
                     re.IGNORECASE | re.MULTILINE)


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


def run(deck, error, minutes=60):
    """Run a deck in its own folder, keep its log beside it, and return the log's text."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                                timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise error(f"{deck.name}: ngspice ran past {minutes} minutes") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    reason = failure(text, result.returncode)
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
