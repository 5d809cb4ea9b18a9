"""Figures of the model bench: the model's N against the transistors', and its INL."""

import re

from tools.sweep_figures import FIELD, PHASES, SweepError, ideal_fs_codes, read_events

FS_X = (-0.5, 0.5)
POINT_X = 0.25
MODEL_LINE = re.compile(r"^fincat_model:\s+(\w+)\s*(.*)$")
CONV_FIELDS = {"t_ns", "x", "t1", "t2", "delta2", "t0", "code", "raw", "err", "ovr"}


class ModelError(Exception):
    pass


def fine_code(t1, t2, delta2, t0):
    """2048 (t1 - t2 - delta)/(t1 + t2 - T0) of stored counts, delta2 = 2 delta."""
    den = 2 * (t1 + t2) - 2 * t0
    if den <= 0:
        raise ModelError(f"t1 + t2 - T0 is not positive (t1={t1} t2={t2} t0={t0})")
    return 2048 * (2 * (t1 - t2) - delta2) / den


def check_rounding(fine, code, what):
    if abs(fine - code) > 0.5 + 1e-9:
        raise ModelError(f"{what}: the stored counts give {fine:.3f}, which does not round to {code}")


def transistor_point(text):
    """The conversion of the transistor run: its stored counts and the fine code."""
    try:
        events = read_events(text)
    except SweepError as error:
        raise ModelError(str(error)) from None
    codes = [fields for kind, fields in events if kind == "code"]
    if len(codes) != 1:
        raise ModelError(f"the transistor run gave {len(codes)} codes, not 1")
    code = codes[0]
    if code["xq"] / 4 != POINT_X or code["err"] or not code["cal_done"]:
        raise ModelError(f"the transistor run's code is not a good one at x = {POINT_X}: {code}")
    ramps = [(PHASES.get(f["phase"]), f["path"], f["hp"], f["timeout"])
             for kind, f in events if kind == "ramp" and f["t_ns"] <= code["t_ns"]]
    order = [("cal1", "A"), ("cal1", "B"), ("cal1", "A"), ("cal1", "B"), ("cal2", "A"), ("cal2", "B"),
             ("conv", "A"), ("conv", "B")]
    if [ramp[:2] for ramp in ramps] != order:
        raise ModelError(f"the transistor run's crossings are {[r[:2] for r in ramps]}, not {order}")
    if any(ramp[3] for ramp in ramps):
        raise ModelError("a ramp of the transistor run timed out")
    hp = [ramp[2] for ramp in ramps]
    counts = {"t1": hp[6], "t2": hp[7], "delta2": hp[0] - hp[1] + hp[2] - hp[3], "t0": hp[4] + hp[5]}
    fine = fine_code(**counts)
    check_rounding(fine, code["code"], "transistor run")
    return dict(counts, fine=fine, code=code["code"])


def model_conversions(text):
    """[{x, t1, t2, delta2, t0, code, raw, err, ovr}] of the model bench's lines, in order."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("fincat_model:"):
            continue
        match = MODEL_LINE.match(line)
        if not match or match[1] not in ("conv", "done"):
            raise ModelError(f"line {number}: can't read '{line}'")
        if match[1] == "done":
            continue
        fields = dict(FIELD.findall(match[2]))
        if set(fields) != CONV_FIELDS or FIELD.sub("", match[2]).strip():
            raise ModelError(f"line {number}: '{line}' should hold exactly {sorted(CONV_FIELDS)}")
        try:
            conv = {key: float(value) if key == "x" else int(value) for key, value in fields.items()}
        except ValueError:
            raise ModelError(f"line {number}: '{line}' has a field that is no number") from None
        found.append(conv)
    return found


def fine_codes(convs):
    """The code before rounding of each model conversion, from its stored counts."""
    return [fine_code(conv["t1"], conv["t2"], conv["delta2"], conv["t0"]) for conv in convs]


def endpoint_deviations(xs, fines):
    """Distance of each code from the line through the codes at x = -0.5 and +0.5, in % of
    that span."""
    ends = [fines[xs.index(x)] if x in xs else None for x in FS_X]
    if None in ends:
        raise ModelError("the sweep needs points at x = -0.5 and +0.5")
    span = ends[1] - ends[0]
    if span <= 0:
        raise ModelError(f"the codes do not rise with x (span {span:.3f})")
    return [100 * (fine - ends[0] - (x - FS_X[0]) / (FS_X[1] - FS_X[0]) * span) / span
            for x, fine in zip(xs, fines)]


def endpoint_inl(xs, fines):
    """Largest distance of the codes from their end-point line, in % of its span."""
    return max(abs(deviation) for deviation in endpoint_deviations(xs, fines))


def figures(transistor_text, model_text):
    point = transistor_point(transistor_text)
    convs = model_conversions(model_text)
    if len(convs) < 130:
        raise ModelError(f"the model bench gave {len(convs)} codes, not the point and 129 in the sweep")
    for number, conv in enumerate(convs):
        if conv["err"]:
            raise ModelError(f"model code {number} at x = {conv['x']:+.4f} came with err")
    first = convs[0]
    if abs(first["x"] - POINT_X) > 1e-9:
        raise ModelError(f"the model's first code is at x = {first['x']}, not {POINT_X}")
    fines = fine_codes(convs)
    for conv, fine in zip(convs, fines):
        check_rounding(fine, conv["code"], f"model at x = {conv['x']:+.4f}")
    sweep = convs[1:]
    xs = [round(conv["x"], 6) for conv in sweep]
    return {
        "model_err_pct_fs": 100 * abs(fines[0] - point["fine"]) / ideal_fs_codes(),
        "model_inl_pct_fs": endpoint_inl(xs, fines[1:]),
        "model_code_fine": fines[0],
        "transistor_code_fine": point["fine"],
        "model_points": len(sweep),
    }
