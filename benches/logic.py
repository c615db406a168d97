"""Logic bench: the self-checking bench around the loop model, and the Icarus reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BUILD_SECONDS = 1200
BENCH_SECONDS = 900
RESET_SECONDS = 300

CHECK = re.compile(r"^(PASS|FAIL) (\S+): ")
MISS = re.compile(r"^miss: (\S+) \((.+)\)$")
SUMMARY = re.compile(r"^logic bench: (\S+) checks, (\S+) failed, (\S+) listed misses$")
UNKNOWNS = re.compile(r"^reset_unknowns = (.*)$")


class BenchError(Exception):
    pass


def whole_number(text, what):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{what} is not a whole number: '{text}'")
    return int(text)


def count_failures(text):
    """Failed checks of the logic bench's output, which must end in its own summary."""
    passed = failed = missed = 0
    summaries = []
    for line in text.splitlines():
        check = CHECK.match(line)
        if check:
            passed += check.group(1) == "PASS"
            failed += check.group(1) == "FAIL"
        elif MISS.match(line):
            missed += 1
        elif line.startswith("logic bench:"):
            summaries.append(line)
    if len(summaries) != 1:
        raise BenchError(f"expected one summary line of the logic bench, found {len(summaries)}")
    summary = SUMMARY.match(summaries[0])
    if not summary:
        raise BenchError(f"garbled summary line: '{summaries[0]}'")
    checks, failures, misses = (whole_number(value, "a count of the summary") for value in summary.groups())
    if (checks, failures, misses) != (passed + failed + missed, failed, missed):
        raise BenchError(f"the summary says {checks} checks, {failures} failed and {misses} misses, but the log "
                         f"lists {passed} passed, {failed} failed and {missed} misses")
    if checks == 0:
        raise BenchError("the logic bench made no checks")
    return failures


def count_unknowns(text, status):
    """reset_unknowns of the reset test. Its target fails when the count is above zero, and only then."""
    values = [match.group(1) for match in map(UNKNOWNS.match, text.splitlines()) if match]
    if len(values) != 1:
        raise BenchError(f"expected one reset_unknowns line from the reset test, found {len(values)}")
    unknowns = whole_number(values[0], "reset_unknowns")
    if status != 0 and unknowns == 0:
        raise BenchError(f"the reset test exited with status {status}")
    return unknowns


def run(name, command, log, seconds):
    """Run one step with its output in log; a time-out counts as a failure."""
    # a make above this script must not hand its job slots down, so that the builds keep to two cores
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} took over {seconds} s, see {log}")
    except OSError as error:
        raise BenchError(f"{name} could not start: {error}")
    return Path(log).read_text(errors="replace"), result.returncode


def tail(text, lines=30):
    return "\n".join(text.splitlines()[-lines:])


def build_folder():
    # everything is built fresh from this tree, in the run's own folder when signoff gives one
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    folder = Path(signoff_dir) / "logic_build" if signoff_dir else ROOT / "build" / "logic_bench"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder.resolve()


def main():
    try:
        build = build_folder()

        text, status = run("the build of the model and the logic bench",
                           ["make", "-C", "tests/logic", f"BUILD={build}", f"RTL_DIR={ROOT / 'rtl'}"],
                           build / "build.log", BUILD_SECONDS)
        if status != 0:
            raise BenchError(f"the build failed (status {status}):\n{tail(text)}")

        text, status = run("the logic bench", [str(build / "logic_bench")], build / "logic_bench.log", BENCH_SECONDS)
        if status != 0:
            raise BenchError(f"the logic bench exited with status {status}:\n{tail(text)}")
        failures = count_failures(text)
        for line in text.splitlines():
            if CHECK.match(line) or MISS.match(line) or line.startswith(("#", "    ")):
                print(line)

        text, status = run("the reset test", ["make", "-C", "tests/rtl", "reset", f"BUILD={build / 'rtl'}"],
                           build / "reset.log", RESET_SECONDS)
        unknowns = count_unknowns(text, status)
    except BenchError as error:
        print(f"logic bench did not finish: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU time of the builds and runs: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
