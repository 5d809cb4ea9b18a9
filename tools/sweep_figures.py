#!/usr/bin/env python3
"""Figures of the sweep deck, from the bench logic's 'fincat_bench:' lines in its log."""

import argparse
import os
import re
import sys

# The bench sensor: Ca, Cb = C0 (1 +- x), each with a pad capacitance beside it.
C0_PF = 2.0
CPAD_PF = 0.5
FS_X = (-0.5, 0.5)  # the full scale's ends
PHASES = {0: "cal1", 1: "cal2", 2: "conv"}
LINE = re.compile(r"^fincat_bench:\s+(\w+)\s*(.*)$")
REWIND = "XSPICE time is behind vtime"
FIELD = re.compile(r"(\w+)=(\S+)")


class SweepError(Exception):
    pass


def ideal_n(x):
    """N = (Ca - Cb)/(Ca + Cb) of the bench sensor, pads counted."""
    ca = C0_PF * (1 + x) + CPAD_PF
    cb = C0_PF * (1 - x) + CPAD_PF
    return (ca - cb) / (ca + cb)


def ideal_fs_codes():
    return 2048 * (ideal_n(FS_X[1]) - ideal_n(FS_X[0]))


def _number(text, what):
    try:
        return float(text) if re.search(r"[.eE]", text) else int(text)
    except ValueError:
        raise SweepError(f"{what}: '{text}' is no number") from None


def read_events(text, vernier=False):
    """[(kind, {field: value})] of the bench lines, in order."""
    events = []
    wanted = {
        "enable": {"t_ns"},
        "abort": {"t_ns"},
        "done": {"t_ns"},
        "ramp": {"t_ns", "phase", "path", "hp", "timeout"},
        "code": {"k", "t_ns", "xq", "code", "raw", "err", "cal_done"},
    }
    if vernier:
        wanted["code"] = wanted["code"] | {"fine"}
        wanted["residue"] = {"t_ns", "path", "vt", "k", "ok"}
        wanted["cal0"] = {"t_ns", "trim", "k"}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("fincat_bench:"):
            continue
        match = LINE.match(line)
        if not match or match[1] not in wanted:
            raise SweepError(f"line {number}: can't read '{line}'")
        fields = dict(FIELD.findall(match[2]))
        if set(fields) != wanted[match[1]] or FIELD.sub("", match[2]).strip():
            raise SweepError(f"line {number}: '{line}' should hold exactly {sorted(wanted[match[1]])}")
        values = {}
        for key, value in fields.items():
            if key == "path":
                if value not in ("A", "B"):
                    raise SweepError(f"line {number}: path '{value}' is neither A nor B")
                values[key] = value
            else:
                values[key] = _number(value, f"line {number}, {key}")
        events.append((match[1], values))
    return events


def end_point_inl(codes, bottom, span, key):
    """Largest |code - end-point line| over the codes, the line through bottom with this span."""
    inl = 0.0
    for code in codes:
        x = code["xq"] / 4
        line = bottom[key] + (x - FS_X[0]) / (FS_X[1] - FS_X[0]) * span
        inl = max(inl, abs(code[key] - line))
    return inl


def vernier_counts(after):
    """The events with each stored crossing's count in vernier units, and K.

    Each crossing is followed, before the next ramp, by its residue line on the same path;
    its vt takes the place of hp."""
    cal0 = [fields for kind, fields in after if kind == "cal0"]
    if len(cal0) != 1:
        raise SweepError(f"the second enable needs one cal 0 result, not {len(cal0)}")
    k = cal0[0]["k"]
    if not 8 <= k <= 64:
        raise SweepError(f"cal 0 took K = {k}, outside 8..64")
    out = []
    pending = None
    for kind, fields in after:
        if kind == "ramp":
            if pending is not None:
                raise SweepError(f"the crossing at t_ns={pending['t_ns']} has no residue line")
            pending = dict(fields)
            continue
        if kind == "residue":
            if pending is None or fields["path"] != pending["path"]:
                raise SweepError(f"the residue at t_ns={fields['t_ns']} follows no crossing of its path")
            if fields["k"] != k:
                raise SweepError(f"the residue at t_ns={fields['t_ns']} was taken with K = {fields['k']}, not {k}")
            if not fields["ok"] and not pending["timeout"]:
                raise SweepError(f"the crossing at t_ns={pending['t_ns']} lost its residue")
            pending["hp"] = fields["vt"]
            out.append(("ramp", pending))
            pending = None
            continue
        if kind == "code" and pending is not None:
            raise SweepError(f"the crossing at t_ns={pending['t_ns']} has no residue before the code")
        out.append((kind, fields))
    return out, k, cal0[0]["trim"]


def figures(text, fclk=1e8, vernier=False):
    """The sweep's figures from the log's text; in vernier mode the counts are in T/K."""
    if not fclk > 0:
        raise SweepError(f"fclk {fclk} is not a frequency")
    half_ns = 0.5e9 / fclk
    events = read_events(text, vernier)
    enables = [i for i, (kind, _) in enumerate(events) if kind == "enable"]
    aborts = [i for i, (kind, _) in enumerate(events) if kind == "abort"]
    if len(enables) != 2 or len(aborts) != 1 or not enables[0] < aborts[0] < enables[1]:
        raise SweepError("the log needs an enable, an abort and a second enable, in that order")
    after = events[enables[1] + 1:]
    t_enable = events[enables[1]][1]["t_ns"]
    unit_ns = half_ns
    if vernier:
        after, k, trim = vernier_counts(after)
        unit_ns = 2 * half_ns / k

    codes = [fields for kind, fields in after if kind == "code"]
    if not codes:
        raise SweepError("no code after the second enable")
    if [code["k"] for code in codes] != list(range(len(codes))):
        raise SweepError("the codes are not numbered 0, 1, 2, ... in order")
    for code in codes:
        if code["err"] or not code["cal_done"]:
            raise SweepError(f"code {code['k']} came with err={code['err']} cal_done={code['cal_done']}")
    times = [code["t_ns"] for code in codes]
    if any(b <= a for a, b in zip(times, times[1:])) or times[0] <= t_enable:
        raise SweepError("the codes' times do not rise after the enable")

    def last_at(x):
        found = [code for code in codes if code["xq"] / 4 == x]
        if not found:
            raise SweepError(f"no code at x = {x:+g}")
        return found[-1]

    top, bottom, zero = last_at(FS_X[1]), last_at(FS_X[0]), last_at(0.0)
    tops = [code for code in codes if code["xq"] / 4 == FS_X[1]]
    if len(tops) < 2:
        raise SweepError("conv_us needs a second conversion at x = +0.5")
    second_top = tops[1]
    fs = top["code"] - bottom["code"]
    fs_raw = top["raw"] - bottom["raw"]
    if fs <= 0 or fs_raw <= 0:
        raise SweepError(f"the span code(+0.5) - code(-0.5) is {fs} (raw {fs_raw}): the codes do not rise with x")

    inl = end_point_inl(codes, bottom, fs, "code")
    errors = [abs(code["code"] - 2048 * ideal_n(code["xq"] / 4)) for code in codes]

    ramps = [fields for kind, fields in after if kind == "ramp" and fields["t_ns"] < times[0]]
    cal1 = [ramp for ramp in ramps if PHASES.get(ramp["phase"]) == "cal1"]
    cal2 = [ramp for ramp in ramps if PHASES.get(ramp["phase"]) == "cal2"]
    if [ramp["path"] for ramp in cal1] != ["A", "B", "A", "B"] or [ramp["path"] for ramp in cal2] != ["A", "B"]:
        raise SweepError("calibration needs the crossings A, B, A, B of cal 1 and A, B of cal 2")
    if any(ramp["timeout"] for ramp in cal1 + cal2):
        raise SweepError("a calibration ramp timed out")
    # stored counts in half periods, then in ns
    ta_hp = sum(ramp["hp"] for ramp in cal1 if ramp["path"] == "A") / 2
    tb_hp = sum(ramp["hp"] for ramp in cal1 if ramp["path"] == "B") / 2
    t0_hp = sum(ramp["hp"] for ramp in cal2)
    ta, tb, t0 = ta_hp * unit_ns, tb_hp * unit_ns, t0_hp * unit_ns

    # the conversion of the code at x = 0: the last A and B crossings before it
    before = [fields for kind, fields in after if kind == "ramp" and fields["t_ns"] <= zero["t_ns"]]
    if len(before) < 2 or [(PHASES.get(r["phase"]), r["path"]) for r in before[-2:]] != [("conv", "A"), ("conv", "B")]:
        raise SweepError("the code at x = 0 needs its conversion's A and B crossings just before it")
    if any(ramp["timeout"] for ramp in before[-2:]):
        raise SweepError("a ramp of the conversion at x = 0 timed out")
    t1, t2 = before[-2]["hp"], before[-1]["hp"]
    fine_cal = 2048 * (t1 - t2 - (ta_hp - tb_hp)) / (t1 + t2 - t0_hp)
    fine_raw = 2048 * (t1 - t2) / (t1 + t2)
    checks = [("code", fine_cal, zero["code"]), ("raw", fine_raw, zero["raw"])]
    if vernier:
        checks.append(("fine", 16 * fine_cal, zero["fine"]))
    for name, fine, code in checks:
        if abs(fine - code) > 0.5 + 1e-9:
            raise SweepError(f"the stored counts at x = 0 give {fine:.3f}, which does not round to {name}={code}")

    index = codes.index(second_top)
    extra = {}
    if vernier:
        fs_fine = top["fine"] - bottom["fine"]
        if fs_fine <= 0:
            raise SweepError(f"the fine span is {fs_fine}: the fine codes do not rise with x")
        inl_fine = end_point_inl(codes, bottom, fs_fine, "fine")
        extra = {
            "fs_fine": fs_fine,
            "offset_fine_code_pct_fs": 100 * abs(zero["fine"]) / fs_fine,
            "inl_fine_pct_fs": 100 * inl_fine / fs_fine,
            "k": k,
            "trim": trim,
        }
    return extra | {
        "first_code_us": (times[0] - t_enable) / 1e3,
        "conv_us": (times[index] - times[index - 1]) / 1e3,
        "fs_codes": fs,
        "offset_cal_pct_fs": 100 * abs(zero["code"]) / fs,
        "offset_uncal_pct_fs": 100 * abs(zero["raw"]) / fs_raw,
        "inl_pct_fs": 100 * inl / fs,
        "code_err_pct_fs": 100 * max(errors) / ideal_fs_codes(),
        "offset_cal_fine_lsb": abs(fine_cal),
        "offset_cal_fine_pct_fs": 100 * abs(fine_cal) / fs,
        "offset_cal_signed_pct_fs": 100 * fine_cal / fs,
        "offset_uncal_fine_pct_fs": 100 * abs(fine_raw) / fs_raw,
        "t0_over_ta_pct": 100 * t0 / ta,
        "delta_ns": ta - tb,
        "t0_ns": t0,
        "ta_ns": ta,
        "codes": len(codes),
        "cosim_rewinds": text.count(REWIND),
    }


def print_figures(tool, path, compute, error_type):
    """Prints 'name = value' for each figure that compute makes of the log's text; 1 on an error."""
    try:
        with open(path, errors="replace") as stream:
            found = compute(stream.read())
    except (OSError, error_type) as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log")
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK", 1e8)))
    parser.add_argument("--vernier", action="store_true", help="the vernier sweep's log")
    args = parser.parse_args(argv)
    return print_figures("sweep_figures", args.log,
                         lambda text: figures(text, args.fclk, args.vernier), SweepError)


if __name__ == "__main__":
    sys.exit(main())
