#!/usr/bin/env python3
"""Figures of the clock deck, from the 'fincat_clock:' lines in its log."""

import re
import sys

from tools.sweep_figures import FIELD, REWIND, print_figures

LINE = re.compile(r"^fincat_clock:\s+ramp\s+(.*)$")
FIELDS = {"copy", "t_ns", "phase", "path", "hp", "timeout"}


class ClockError(Exception):
    pass


def read_crossings(text):
    """{copy: [(phase, path, hp)]} in log order."""
    copies = {"an": [], "xs": []}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("fincat_clock:"):
            continue
        match = LINE.match(line)
        fields = dict(FIELD.findall(match[1])) if match else {}
        if set(fields) != FIELDS or FIELD.sub("", match[1]).strip():
            raise ClockError(f"line {number}: can't read '{line}'")
        if fields["copy"] not in copies or fields["path"] not in ("A", "B"):
            raise ClockError(f"line {number}: copy '{fields['copy']}' or path '{fields['path']}' unknown")
        try:
            phase, hp, timeout = int(fields["phase"]), int(fields["hp"]), int(fields["timeout"])
        except ValueError:
            raise ClockError(f"line {number}: phase, hp and timeout must be whole numbers") from None
        if timeout:
            raise ClockError(f"line {number}: the ramp timed out")
        copies[fields["copy"]].append((phase, fields["path"], hp))
    return copies


def figures(text):
    copies = read_crossings(text)
    an, xs = copies["an"], copies["xs"]
    if len(an) < 2 or len(xs) < 2:
        raise ClockError(f"each copy needs two crossings or more (an {len(an)}, xs {len(xs)})")
    count = min(len(an), len(xs))
    if abs(len(an) - len(xs)) > 1 or [c[:2] for c in an[:count]] != [c[:2] for c in xs[:count]]:
        raise ClockError("the two copies stored different phases or paths")
    moves = [abs(a[2] - x[2]) for a, x in zip(an[:count], xs[:count])]
    return {
        "clock_crossings": count,
        "clock_moves_hp": max(moves),
        "clock_moved": sum(move > 0 for move in moves),
        "cosim_rewinds": text.count(REWIND),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m tools.clock_figures RUN_LOG", file=sys.stderr)
        return 2
    return print_figures("clock_figures", argv[0], figures, ClockError)


if __name__ == "__main__":
    sys.exit(main())
