import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from tools import spice_deck

ROOT = Path(__file__).resolve().parent.parent
BODIES = ROOT / "benches" / "model"
CORE = ROOT / "spice" / "fincat_core.spice"

S10 = 1.0e4          # 10 mV/us in V/s: the td curve's reference slope
# The comparator's kickback bends the ramp within a few mV of its crossing: a ramp's slope
# is taken over the 40 mV below the threshold, the same way in every deck.
SLOPE_SPAN = 0.04
PATHS = ("a", "b")
PHASES = ("cal1", "cal2", "conv")

# Ramps of a core deck in their order: phase and the bench capacitance added to the node.
CORE_RAMPS = (("cal1", None), ("cal1", "cx_add"), ("cal2", None), ("cal2", "cx_add"),
              ("conv", "csen_lo"), ("conv", "csen_hi"))
COMPARATOR_COPIES = 8

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class ExtractionError(Exception):
    pass


# ---------------------------------------------------------------- NUMBERS AND FILES

def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIX[match.group(2)] if match.group(2) else value


def spice_params(text):
    params = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
            if value.startswith("{"):
                continue
            params[name.lower()] = spice_number(value)
    return params


def read_wrdata(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) as arrays, by name."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"missing data file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ExtractionError(f"empty data file {path}")
    header = lines[0].split()
    expected = ["time"] + [n.lower() for n in names]
    if [h.lower() for h in header] != expected:
        raise ExtractionError(f"{path}: columns {header}, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(f) for f in fields]
        except ValueError:
            raise ExtractionError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(row) != len(expected) or not np.all(np.isfinite(row)):
            raise ExtractionError(f"{path}:{number}: unparsed line {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ExtractionError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise ExtractionError(f"{path}: time runs back")
    return {name: data[:, i] for i, name in enumerate(expected)}


# ---------------------------------------------------------------- WAVEFORMS

def crossings(t, y, level, direction):
    """Times where y passes level, rising (direction +1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    above = y >= level if direction > 0 else y < level
    i = np.nonzero(~above[:-1] & above[1:])[0]
    return t[i] + (level - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def crossing(t, y, level, direction, after=-np.inf, before=np.inf):
    """The first crossing in (after, before)."""
    found = crossings(t, y, level, direction)
    found = found[(found > after) & (found < before)]
    if found.size == 0:
        edge = "rising" if direction > 0 else "falling"
        raise ExtractionError(f"no {edge} crossing of {level:g} between {after:g} and {before:g} s")
    return float(found[0])


def ramp_slope(t, y, level, after=-np.inf, before=np.inf):
    """Crossing time of a rising ramp and its slope over the last SLOPE_SPAN below level."""
    t_cross = crossing(t, y, level, 1, after, before)
    t_below = crossing(t, y, level - SLOPE_SPAN, 1, after, t_cross)
    return t_cross, SLOPE_SPAN / (t_cross - t_below)


# ---------------------------------------------------------------- FITS

def line_fit(x, y):
    """Least-squares line y = a + b x: (a, b)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if x.size < 2 or x.size != y.size or np.ptp(x) == 0:
        raise ExtractionError("a line needs two or more distinct points")
    b, a = np.polyfit(x, y, 1)
    return float(a), float(b)


def node_fit(c_added, t_x, slopes, vr):
    """Ramp current, node capacitance and drawn charge of one path and phase.

    Each ramp has known capacitance c_added beside the node and crosses vr at
    t_x = ((c_added + c_node) vr + q)/i after its release, with dV/dt = slope there.
    """
    c = np.asarray(c_added, float)
    t = np.asarray(t_x, float)
    s = np.asarray(slopes, float)
    if np.any(s <= 0) or np.any(t <= 0):
        raise ExtractionError("a ramp with no positive slope or crossing time")
    _, b = line_fit(c, t)
    if b <= 0:
        raise ExtractionError("crossing time falls with added capacitance")
    current = vr / b
    c_node = float(np.mean(current / s - c))
    q = float(np.mean(current * t) - (np.mean(c) + c_node) * vr)
    return current, c_node, q


def td_basis(s):
    s = np.asarray(s, float)
    return np.column_stack([np.ones_like(s), np.sqrt(S10 / s), S10 / s])


def td_fit(slopes, delays):
    """td(s) = td0 + td1 sqrt(S10/s) + td2 S10/s, least squares: (td0, td1, td2)."""
    s = np.asarray(slopes, float)
    d = np.asarray(delays, float)
    if s.size < 4 or s.size != d.size:
        raise ExtractionError("the td curve needs four or more slopes")
    if np.any(s <= 0):
        raise ExtractionError("a slope that is not positive")
    if np.unique(s).size < 4:
        raise ExtractionError("the td curve needs four distinct slopes")
    coeff, *_ = np.linalg.lstsq(td_basis(s), d, rcond=None)
    return tuple(float(c) for c in coeff)


def td_eval(coeff, s):
    return td_basis(np.atleast_1d(s)) @ np.asarray(coeff)


def worst(values):
    """The value of largest magnitude."""
    values = list(values)
    if not values:
        raise ExtractionError("no values")
    return max(values, key=abs)


# ---------------------------------------------------------------- DECK RESULTS

def core_ramps(data, vdd, vr):
    """Each ramp of a core deck, timed from its release: X at vr, CMP rise, slope, CMP fall."""
    t = data["time"]
    control = data["v(c_rel)"]
    x = data["v(xcore.x)"]
    cmp = data["v(cmpb)"]
    releases = crossings(t, control, vdd / 2, -1)
    resets = crossings(t, control, vdd / 2, 1)
    if len(releases) != len(CORE_RAMPS):
        raise ExtractionError(f"{len(releases)} releases, expected {len(CORE_RAMPS)}")
    ramps = []
    for release in releases:
        later = resets[resets > release]
        if later.size == 0:
            raise ExtractionError(f"no reset after the release at {release:g} s")
        end = float(later[0])
        t_x, slope = ramp_slope(t, x, vr, release, end)
        t_cmp = crossing(t, cmp, vdd / 2, 1, release, end)
        t_fall = crossing(t, cmp, vdd / 2, -1, end)
        ramps.append({"t_x": t_x - release, "t_cmp": t_cmp - release,
                      "slope": slope, "fall": t_fall - end})
    return ramps


def comparator_points(data, vdd, vr, t0):
    """(slope, td) of each copy of the comparator deck."""
    points = []
    for k in range(1, COMPARATOR_COPIES + 1):
        t = data["time"]
        x = data[f"v(xc{k}.x)"]
        out = data[f"v(cmpb{k})"]
        t_x, slope = ramp_slope(t, x, vr, t0)
        t_out = crossing(t, out, vdd / 2, 1, t0)
        points.append((slope, t_out - t_x))
    return points


def added_capacitance(bench, added):
    if added is None:
        return 0.0
    if added.startswith("csen"):
        return bench["cpin"] + bench[added]
    return bench[added]


def extract(core, comparator_pts, bench, vr):
    """Model parameters (SI) and the figures printed beside them.

    core: {path: ramps from core_ramps}; bench: {path: the core deck's .param values}.
    """
    current, c_node, charge, checks = {}, {}, {}, []
    for path in PATHS:
        for phase in PHASES:
            chosen = [(ramp, added_capacitance(bench[path], added))
                      for ramp, (p, added) in zip(core[path], CORE_RAMPS) if p == phase]
            key = (path, phase)
            current[key], c_node[key], charge[key] = node_fit(
                [c for _, c in chosen], [r["t_x"] for r, _ in chosen],
                [r["slope"] for r, _ in chosen], vr)
            checks += [(r, c, key) for r, c in chosen]

    # Cc is what cal 1 adds to cal 2, alike on both paths: Cc with NC, and the other path's
    # node, which cal 1 joins through CA and CB.
    # Cp is I over the slope below the crossing, less the known capacitance. Where a switch's
    # resistance lets X run ahead of the capacitor behind it (SA and CA at slow_cold, 5 mV at
    # the crossing), that slope is steep and Cp comes out small or even negative; Q takes up
    # the rest of the crossing time.
    cc = float(np.mean([c_node[p, "cal1"] - c_node[p, "cal2"] for p in PATHS]))
    cp = {key: value - (cc if key[1] == "cal1" else 0.0) for key, value in c_node.items()}

    # td against slope: the comparator deck and every ramp of the core decks
    slopes = [s for s, _ in comparator_pts] + [r["slope"] for p in PATHS for r in core[p]]
    delays = [d for _, d in comparator_pts] + [r["t_cmp"] - r["t_x"] for p in PATHS for r in core[p]]
    coeff = td_fit(slopes, delays)
    td_fall = worst(r["fall"] for p in PATHS for r in core[p])

    params = {}
    for kind, values in (("i", current), ("cp", cp), ("q", charge)):
        for (path, phase), value in values.items():
            params[f"{kind}_{path}_{phase}"] = value
    params["cc"] = cc
    params["td0"], params["td1"], params["td2"] = coeff
    params["td_fall"] = td_fall

    # the model's own equation against each core ramp's CMP rise
    ramp_err = []
    for ramp, c, key in checks:
        c_total = c + c_node[key]
        predicted = (c_total * vr + charge[key]) / current[key] + td_eval(coeff, current[key] / c_total)[0]
        ramp_err.append(predicted - ramp["t_cmp"])
    residual = np.asarray(delays) - td_eval(coeff, slopes)

    figures = {
        "ramp_current_na": 1e9 * np.mean([current[p, "conv"] for p in PATHS]),
        "td_10mv_ns": 1e9 * td_eval(coeff, S10)[0],
        "td_130mv_ns": 1e9 * td_eval(coeff, 13 * S10)[0],
        "td_1v_ns": 1e9 * td_eval(coeff, 100 * S10)[0],
        "td_fit_max_ns": 1e9 * abs(worst(residual)),
        "td_slope_min_mv_us": 1e-3 * min(slopes),
        "td_slope_max_mv_us": 1e-3 * max(slopes),
        "model_ramp_err_ns": 1e9 * abs(worst(ramp_err)),
    }
    units = {"i": ("na", 1e9), "cp": ("ff", 1e15), "q": ("fc", 1e15)}
    for name, value in params.items():
        kind = name.split("_")[0]
        if kind in units:
            figures[f"{name}_{units[kind][0]}"] = units[kind][1] * value
    figures["cc_pf"] = 1e12 * cc
    for name in ("td0", "td1", "td2", "td_fall"):
        figures[f"{name}_ns"] = 1e9 * params[name]
    return params, figures


def plusargs(params):
    return "".join(f"+fincat_{name}={value:.9g}\n" for name, value in params.items())


# ---------------------------------------------------------------- RUNNER

def body_run(body_text):
    """tstop of the body's tran and the file and vectors of its wrdata."""
    tran = re.search(r"^\s*tran\s+(\S+)\s+(\S+)", body_text, re.MULTILINE | re.IGNORECASE)
    wrdata = re.search(r"^\s*wrdata\s+(\S+)\s+(.+)$", body_text, re.MULTILINE | re.IGNORECASE)
    if not tran or not wrdata:
        raise ExtractionError("a body without its tran or wrdata line")
    return spice_number(tran.group(2)), wrdata.group(1), wrdata.group(2).split()


def run_deck(workdir, name, header, netlist, timeout_s=1800):
    """Runs one extraction deck: the body behind the corner's header and cells, the kit's
    standard cells and fincat_core without its own copies of the blocks."""
    body = BODIES / f"{name}.sp"
    if not body.is_file():
        raise ExtractionError(f"missing deck body {body}")
    tstop, datafile, vectors = body_run(body.read_text())
    top = workdir / f"{name}_top.sp"
    top.write_text(f"fincat model extraction: {name}\n.include {CORE}\n.include {body}\n.end\n")
    (workdir / datafile).unlink(missing_ok=True)
    try:
        deck = spice_deck.compose(top, header, netlist, stdcells=True)
        spice_deck.run(deck, workdir, name, timeout_s)
    except spice_deck.DeckError as error:
        raise ExtractionError(str(error)) from None
    data = read_wrdata(workdir / datafile, vectors)
    if data["time"][-1] < tstop * (1 - 1e-9):
        raise ExtractionError(f"{name}: data ends at {data['time'][-1]:g} s, before {tstop:g} s")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tools.model_params")
    parser.add_argument("--header", required=True, type=Path)
    parser.add_argument("--netlist", required=True, type=Path)
    parser.add_argument("--dir", required=True, type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        for f in (args.header, args.netlist):
            if not f.is_file():
                raise ExtractionError(f"missing {f}")
        header = args.header.resolve()
        netlist = args.netlist.resolve()
        workdir = args.dir.resolve()
        workdir.mkdir(parents=True, exist_ok=True)

        values = spice_params(header.read_text())
        for name in ("vdd", "vr", "iref"):
            if name not in values:
                raise ExtractionError(f"{header}: no .param {name}")
        vdd, vr = values["vdd"], values["vr"]
        bench = {p: spice_params((BODIES / f"core_{p}.sp").read_text()) for p in PATHS}
        for path in PATHS:
            absent = ({added for _, added in CORE_RAMPS if added} | {"cpin"}) - set(bench[path])
            if absent:
                raise ExtractionError(f"core_{path} body: no .param {', '.join(sorted(absent))}")
        t0 = spice_params((BODIES / "comparator.sp").read_text()).get("t0")
        if t0 is None:
            raise ExtractionError("comparator body: no .param t0")

        names = ("comparator", "core_a", "core_b")
        with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
            futures = {n: pool.submit(run_deck, workdir, n, header, netlist) for n in names}
            data = {n: f.result() for n, f in futures.items()}

        core = {"a": core_ramps(data["core_a"], vdd, vr), "b": core_ramps(data["core_b"], vdd, vr)}
        points = comparator_points(data["comparator"], vdd, vr, t0)
        params, figures = extract(core, points, bench, vr)
        params = {"iref_nom": values["iref"], **params}
    except (ExtractionError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1

    (workdir / "model.args").write_text(plusargs(params))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
