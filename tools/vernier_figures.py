#!/usr/bin/env python3
"""Phase-sweep figures of the vernier deck, from the 'fincat_vernier:' lines in its log."""

import math
import re
import sys

from tools.sweep_figures import print_figures

LINE = re.compile(r"^fincat_vernier:\s+(\w+)\s+(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
FIELDS = {"clock": {"period_ps"}, "offset": {"ts_ps"}, "edge": {"n", "t_ps"}}
STEP_PS = 1


class VernierError(Exception):
    pass


def read(text):
    """(clock period, sampling offset, [CLK_S rising edges]) in ps, edges after CMP."""
    period, offset, edges = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("fincat_vernier:"):
            continue
        match = LINE.match(line)
        fields = dict(FIELD.findall(match[2])) if match else {}
        if not match or match[1] not in FIELDS or set(fields) != FIELDS[match[1]]:
            raise VernierError(f"line {number}: can't read '{line}'")
        try:
            values = {key: float(value) for key, value in fields.items()}
        except ValueError:
            raise VernierError(f"line {number}: not a number in '{line}'") from None
        if match[1] == "clock":
            period = values["period_ps"]
        elif match[1] == "offset":
            offset = values["ts_ps"]
        else:
            edges[int(values["n"])] = values["t_ps"]
    if period is None or offset is None:
        raise VernierError("the clock period or the sampling offset is missing")
    if sorted(edges) != list(range(1, len(edges) + 1)) or len(edges) < 4:
        raise VernierError("the CLK_S edges are missing or not numbered 1, 2, 3, ...")
    times = [edges[n] for n in sorted(edges)]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise VernierError("the CLK_S edges do not rise in time")
    return period, offset, times


def count(r, period, samples):
    """j for a crossing at phase r: arm on a low sample, count to the first low-to-high step."""
    armed = False
    for k, s in enumerate(samples):
        high = (s - r) % period < period / 2
        if armed and high:
            return k
        armed = armed or not high
    return None


def figures(text):
    period, offset, edges = read(text)
    samples = [t + offset for t in edges]
    ts = (edges[-1] - edges[1]) / (len(edges) - 2)
    if ts <= period:
        raise VernierError(f"T_S = {ts:.0f} ps is not longer than the clock period")
    step = ts - period
    codes = []
    for i in range(int(period / STEP_PS)):
        j = count(i * STEP_PS, period, samples)
        if j is None:
            raise VernierError(f"no low-to-high step at r = {i * STEP_PS} ps: the run is too short")
        codes.append(j)
    wraps = [i for i in range(1, len(codes)) if codes[i] < codes[i - 1] - 1]
    if len(wraps) != 1:
        raise VernierError(f"{len(wraps)} wraps of j over one clock period, 1 expected")
    d0 = wraps[0] * STEP_PS
    # one period from the wrap: transitions x_c where j steps from c to c + 1
    order = codes[wraps[0]:] + codes[:wraps[0]]
    changes = [i for i in range(1, len(order)) if order[i] != order[i - 1]]
    if any(order[i] != order[i - 1] + 1 for i in changes):
        raise VernierError("j does not rise by one code at every step of the sweep")
    edges_at = [0] + changes
    # the last code holds the remainder of the period, so it is left out of DNL
    widths = [(b - a) * STEP_PS for a, b in zip(edges_at, edges_at[1:])]
    dnl = [w / step - 1 for w in widths]
    inl = [(x * STEP_PS) / step - c for c, x in enumerate(edges_at)]
    return {
        "d0_ns": d0 / 1000,
        "dnl_max": max(abs(v) for v in dnl),
        "inl_max": max(abs(v) for v in inl),
        "ts_run_ns": ts / 1000,
        "k_run": period / step,
        "codes": len(set(codes)),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: vernier_figures.py RUN_LOG", file=sys.stderr)
        return 2
    return print_figures("vernier_figures", argv[1], figures, VernierError)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
