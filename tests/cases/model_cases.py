"""Synthetic waveforms of the model's extraction decks, drawn from known parameters."""

from pathlib import Path

import numpy as np

S10 = 1e4
VDD, VR = 1.2, 0.4
TD = (30e-9, 430e-9, -45e-9)
BENCH = {"cpin": 0.5e-12, "csen_lo": 1e-12, "csen_hi": 3e-12, "cx_add": 0.5e-12}
EDGE = 100e-12
CLAMP = 1.1

# per path: current, node capacitance and charge of cal 1, cal 2 and conversion, and the CMP
# fall after each of the six resets
PATHS = {
    "a": {"i": (40.0e-9, 40.2e-9, 40.4e-9), "c_node": (2.05e-12, 0.05e-12, 0.055e-12),
          "q": (5e-15, 1.4e-15, 3.5e-15), "fall": (70e-9, 72e-9, 74e-9, 71e-9, 73e-9, 75e-9)},
    "b": {"i": (39.8e-9, 40.0e-9, 40.1e-9), "c_node": (2.07e-12, 0.06e-12, 0.048e-12),
          "q": (4e-15, 1.2e-15, 3e-15), "fall": (80e-9, 77e-9, 76e-9, 78e-9, 79e-9, 76e-9)},
}

# phase and added capacitance of the six ramps, with their releases and window ends
RAMPS = [(0, 0.0), (0, BENCH["cx_add"]), (1, 0.0), (1, BENCH["cx_add"]),
         (2, BENCH["cpin"] + BENCH["csen_lo"]), (2, BENCH["cpin"] + BENCH["csen_hi"])]
RELEASES = [1e-6, 32e-6, 69e-6, 72e-6, 81e-6, 104e-6]
ENDS = [31e-6, 68e-6, 71e-6, 80e-6, 103e-6, 152e-6]
CORE_STOP = 153e-6

# comparator deck: eight ramps from V0 at 1 us
SLOPES = np.array([5, 10, 20, 50, 140, 360, 800, 1300]) * 1e3
STARTS = [0.35, 0.3, 0.2, 0, 0, 0, 0, 0]
RAMP_START = 1e-6
COMPARATOR_STOP = 13e-6


def td(slope):
    return TD[0] + TD[1] * np.sqrt(S10 / slope) + TD[2] * S10 / slope


def write(rows, names, path):
    with open(path, "w") as stream:
        stream.write(" ".join(["time"] + names) + "\n")
        for row in rows:
            stream.write(" ".join("%.12e" % value for value in row) + "\n")


def core(path, folder):
    values = PATHS[path]
    times = {0.0, CORE_STOP}
    ramps = []
    for k, ((phase, added), release, end) in enumerate(zip(RAMPS, RELEASES, ENDS)):
        capacitance = added + values["c_node"][phase]
        slope = values["i"][phase] / capacitance
        start = -values["q"][phase] / capacitance
        rise = release + EDGE / 2 + (VR - start) / slope + td(slope)
        fall = end + EDGE / 2 + values["fall"][k]
        clamp = min(release + EDGE / 2 + (CLAMP - start) / slope, end)
        ramps.append({"release": release, "end": end, "slope": slope, "start": start, "rise": rise,
                      "fall": fall})
        # the time grid: edges, ramp points away from the crossing, CMP edges
        times.update([release - 1e-12, release, release + EDGE / 2, release + EDGE, end, end + EDGE / 2,
                      end + EDGE, rise - 1e-12, rise + 1e-12, fall - 1e-12, fall + 1e-12, clamp])
        times.update(np.linspace(release + EDGE, clamp, 23)[1:-1] + 0.123e-9)
    rows = []
    for t in sorted(t for t in times if 0 <= t <= CORE_STOP):
        control, node, cmp = VDD, 0.0, 0.0
        for ramp in ramps:
            if ramp["release"] <= t <= ramp["end"] + EDGE:
                if t < ramp["release"] + EDGE:
                    control = VDD * (1 - (t - ramp["release"]) / EDGE)
                elif t <= ramp["end"]:
                    control = 0.0
                else:
                    control = VDD * (t - ramp["end"]) / EDGE
            if ramp["release"] + EDGE / 2 <= t <= ramp["end"]:
                node = min(ramp["start"] + ramp["slope"] * (t - ramp["release"] - EDGE / 2), CLAMP)
            if ramp["rise"] <= t <= ramp["fall"]:
                cmp = VDD
        rows.append((t, control, node, cmp))
    write(rows, ["v(c_rel)", "v(xcore.x)", "v(cmpb)"], Path(folder) / f"model_core_{path}.txt")


def comparator(folder):
    times = set(np.linspace(0, COMPARATOR_STOP, 131) + 0.0371e-9) | {0.0, COMPARATOR_STOP, RAMP_START}
    rises = []
    for slope, start in zip(SLOPES, STARTS):
        rise = RAMP_START + (VR - start) / slope + td(slope)
        times.update([rise - 1e-12, rise + 1e-12])
        times.update(np.linspace(RAMP_START, RAMP_START + (CLAMP - start) / slope, 17)[1:] + 0.0173e-9)
        rises.append(rise)
    rows = []
    for t in sorted(t for t in times if 0 <= t <= COMPARATOR_STOP):
        row = [t]
        for slope, start, rise in zip(SLOPES, STARTS, rises):
            row += [min(start + slope * max(t - RAMP_START, 0), CLAMP), VDD if t >= rise else 0.0]
        rows.append(row)
    names = [name for k in range(1, 9) for name in (f"v(xc{k}.x)", f"v(cmpb{k})")]
    write(rows, names, Path(folder) / "model_comparator.txt")


def write_all(folder):
    core("a", folder)
    core("b", folder)
    comparator(folder)
