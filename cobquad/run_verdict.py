"""Plain verdict of one `signoff sim` run, from its printed rows and the open items.

A row that is met or missed is a result; the run itself worked. The run broke
when signoff gave no row at all, a bench command exited with an error, a row
gave no value and the open items do not list it, a line could not be read, a
file that the run must leave is missing, or signoff exited non-zero with no
missed or unmeasured row to explain it.
"""

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROW = re.compile(r"^row (?P<name>[A-Za-z0-9_]+), (?P<state>not measured|met|missed|measured)\b(?P<rest>.*)$")
BENCH_ERROR = re.compile(r"the command of bench \S+ exited with")


@dataclass
class Verdict:
    met: list = field(default_factory=list)
    missed: list = field(default_factory=list)
    measured: list = field(default_factory=list)
    listed: dict = field(default_factory=dict)      # unmeasured row: its open item's reason
    broken: list = field(default_factory=list)      # why the run broke

    @property
    def worked(self):
        return not self.broken


def pending_items(text):
    """Open items as (key, reason) pairs, in the file's order."""
    items = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        items.append((key, reason.strip()))
    return items


def listed_reason(items, design, check, row):
    """Reason of the open item that covers design:check:row, or None."""
    for key, reason in items:
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatchcase(design, parts[0]) and parts[1] == check \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
        if len(parts) == 2 and fnmatch.fnmatchcase(design, parts[0]) and parts[1] == check:
            return reason
    return None


def judge(log_text, status, items, design, required=(), check="spec"):
    """Verdict of a run from signoff's printed lines, its exit status and the open items."""
    verdict = Verdict()
    unmeasured = 0
    for line in log_text.splitlines():
        if BENCH_ERROR.search(line) and not line.startswith("row "):
            verdict.broken.append(line.strip())
            continue
        if not line.startswith("row "):
            continue
        match = ROW.match(line)
        if not match:
            verdict.broken.append(f"unread row line: {line.strip()}")
            continue
        name, state = match["name"], match["state"]
        if state == "met":
            verdict.met.append(name)
        elif state == "missed":
            verdict.missed.append(name)
        elif state == "measured":
            verdict.measured.append(name)
        else:
            unmeasured += 1
            reason = listed_reason(items, design, check, name)
            if reason is None:
                verdict.broken.append(f"row {name} gave no value and is not an open item")
            else:
                verdict.listed[name] = reason
    if not (verdict.met or verdict.missed or verdict.measured or verdict.listed):
        verdict.broken.append("signoff printed no row")
    if status is None:
        verdict.broken.append("no exit status of signoff")
    elif status != 0 and not (verdict.missed or unmeasured):
        verdict.broken.append(f"signoff exited with {status} and no row explains it")
    for path in required:
        if not Path(path).is_file():
            verdict.broken.append(f"{path}: no such file")
    return verdict


def report(bench, verdict):
    """The verdict as lines for a person."""
    def names(values):
        return ", ".join(values) if values else "none"

    lines = [f"== {bench}: rows met: {names(verdict.met)}",
             f"== {bench}: rows missed: {names(verdict.missed)}"]
    if verdict.measured:
        lines.append(f"== {bench}: rows measured, no limit: {names(verdict.measured)}")
    for name, reason in verdict.listed.items():
        lines.append(f"== {bench}: row {name} not measured, an open item: {reason}")
    for reason in verdict.broken:
        lines.append(f"== {bench}: broken: {reason}")
    if verdict.broken:
        lines.append(f"== {bench}: the run broke")
    elif verdict.missed:
        lines.append(f"== {bench}: the run worked; {len(verdict.missed)} row(s) missed")
    else:
        lines.append(f"== {bench}: the run worked; every measured row met")
    return "\n".join(lines)


def read_status(path):
    """Exit status written by the make target, or None when missing or garbled."""
    try:
        return int(Path(path).read_text().strip())
    except (OSError, ValueError):
        return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cobquad.run_verdict", description=__doc__)
    parser.add_argument("bench", help="bench and corner, as printed")
    parser.add_argument("--log", required=True, help="what signoff sim printed")
    parser.add_argument("--status", required=True, help="file holding signoff's exit status")
    parser.add_argument("--pending", required=True, help="open items file")
    parser.add_argument("--design", required=True, help="configuration's name, as in the open items")
    parser.add_argument("--require", action="append", default=[], help="file the run must leave")
    arguments = parser.parse_args(argv)
    try:
        log_text = Path(arguments.log).read_text()
        items = pending_items(Path(arguments.pending).read_text())
    except OSError as error:
        print(f"== {arguments.bench}: broken: {error}")
        return 1
    verdict = judge(log_text, read_status(arguments.status), items, arguments.design,
                    arguments.require)
    print(report(arguments.bench, verdict))
    return 0 if verdict.worked else 1


if __name__ == "__main__":
    sys.exit(main())
