#!/usr/bin/env python3
"""Noise of N per conversion, an estimate from .noise (DR-4, DR-5, DR-6)."""

import math
import os
import re
import sys

import numpy as np

C0 = 2e-12      # bench sensor: Ca, Cb = C0 (1 +- x)
CPAD = 0.5e-12  # pad capacitance beside each sensor side
CC = 2e-12      # calibration capacitor (nominal; its corner spread moves sigma_delta little)
FS_N = 0.8      # N(+0.5) - N(-0.5) of the bench sensor


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """(f, density) from a wrdata file: the first two columns, f rising, densities finite and >= 0."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] < 2:
        raise NoiseError(f"{path}: needs 10 or more rows of frequency and density")
    f, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data[:, :2])) and np.all(np.diff(f) > 0) and f[0] > 0 and np.all(density >= 0)):
        raise NoiseError(f"{path}: frequencies must rise from above 0 and densities be finite and >= 0")
    return f, density


OP_LINE = re.compile(r"^\s*noise_(i_ramp|cp|td|vr)\s*=\s*(\S+)\s*$")


def read_op(path):
    """{i_ramp, cp, td, vr} from the 'noise_NAME = value' lines of the deck's log."""
    values = {}
    try:
        lines = open(path, errors="replace").read().split("\n")
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    for line in lines:
        match = OP_LINE.match(line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise NoiseError(f"{path}: can't read '{line.strip()}'") from None
    for name in ("i_ramp", "cp", "td", "vr"):
        if not (values.get(name, 0) > 0 and math.isfinite(values[name])):
            raise NoiseError(f"{path}: noise_{name} must be given, positive and finite")
    return values


def _psd(f, density):
    """S(f) of a density in units/rtHz, interpolated in log-log, flat beyond the ends."""
    logf, logs = np.log(f), np.log(np.maximum(density, 1e-300) ** 2)

    def at(x):
        return np.exp(np.interp(np.log(x), logf, logs))
    return at


def _grid(f_end, span):
    """Frequencies from f_end / 1e6 to f_end: log-spaced for the slow part, and linear, fine
    enough to follow a phase of 2 pi f span, for the rest."""
    f_min = f_end * 1e-6
    points = max(20000, int(40 * f_end * span))
    return np.union1d(np.geomspace(f_min, f_end, 4000), np.linspace(f_min, f_end, points))


def ramp_power(f, density, windows):
    """Variance of sum_k w_k Q_k, where Q_k is the charge that a noise current of the given
    density moves in window k, for windows (w_k, start_k, t_k): the integral of
    density^2 |sum_k w_k t_k sinc(f t_k) exp(-j 2 pi f (start_k + t_k / 2))|^2 over f.
    Beyond 40 / min(t_k), each sinc^2 is taken at its mean, 1/(2 (pi f t_k)^2), and the cross
    terms of disjoint windows, which oscillate about 0, at 0."""
    if not windows or any(not (t > 0 and start >= 0) for _, start, t in windows):
        raise NoiseError("ramp windows need t > 0 and a start >= 0")
    psd = _psd(f, density)
    knee = 40 / min(t for _, _, t in windows)
    span = max(start + t for _, start, t in windows) - min(start for _, start, _ in windows)
    near = _grid(knee, span)
    shape = sum(w * t * np.sinc(near * t) * np.exp(-2j * math.pi * near * (start + t / 2))
                for w, start, t in windows)
    part1 = np.trapezoid(psd(near) * np.abs(shape) ** 2, near)
    far = np.geomspace(knee, max(f[-1], knee) * 10, 4000)
    part2 = np.trapezoid(psd(far) * sum(w * w for w, _, _ in windows) / (2 * (math.pi * far) ** 2), far)
    return float(part1 + part2)


def crossing_power(f, density, crossings, f_hi):
    """Variance of sum_k u_k v(tau_k), where v is a noise voltage of the given density taken
    up to f_hi, for crossings (u_k, tau_k): the integral from 0 to f_hi of
    density^2 |sum_k u_k exp(-j 2 pi f tau_k)|^2."""
    if not crossings or not f_hi > 0:
        raise NoiseError("crossings need a band f_hi > 0")
    span = max(tau for _, tau in crossings) - min(tau for _, tau in crossings)
    grid = _grid(f_hi, span)
    shape = sum(u * np.exp(-2j * math.pi * grid * tau) for u, tau in crossings)
    return float(np.trapezoid(_psd(f, density)(grid) * np.abs(shape) ** 2, grid))


def worst_case(figures):
    """(name, value) of the largest of {name: value}; ties go to the first name."""
    if not figures:
        raise NoiseError("no figure to pick the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


# ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
# of N is estimated from .noise spectra. A crossing at t = C Vr / I (slope s = I / C) moves by
# -Q / I for the charge Q that the noise current moves in its ramp's window, and by -v / s for
# the comparator's input noise v at the crossing, taken up to 1/(2 td). N = (t1 - t2 - delta) /
# (t1 + t2 - T0) moves by ((1 - N) dt1 - (1 + N) dt2) / D, so each spectrum is weighted by the
# transfer function of that difference: ramp A's window from 0 to t1, ramp B's from t1 + td +
# RESET on (the reset after A's crossing), and the two crossings at the ends of the windows.
# Noise far slower than the ramps moves both alike and cancels; white noise adds in both.
# delta is the mean of tA - tB over two pairs on the cal 1 ramps (A, B, A, B), which the same
# transfer function weights with +-1/2; it is frozen into the offset until the next enable.
RESET = 1e-6    # the controller's reset of the selected path before each ramp (1 us at 100 MHz)


def ramps_variance(ramp, cmp, i_ramp, vr, td, ramps):
    """(mirror part, comparator part) of the variance, in s^2, of sum_k w_k t_k for ramps
    (w_k, start_k, c_k) to vr: the current's noise through each window, the comparator's at
    each crossing."""
    windows = [(w, start, c * vr / i_ramp) for w, start, c in ramps]
    crossings = [(w * c / i_ramp, start + c * vr / i_ramp) for w, start, c in ramps]
    return ramp_power(*ramp, windows) / i_ramp ** 2, crossing_power(*cmp, crossings, 1 / (2 * td))


def estimate(ramp, cmp, op):
    i, cp, td, vr = op["i_ramp"], op["cp"], op["td"], op["vr"]
    t0 = 2 * cp * vr / i  # the zero calibration; delays are left out of D, which makes it shorter
    out = {}
    for name, x in (("x0", 0.0), ("x05", 0.5)):
        c1, c2 = C0 * (1 + x) + CPAD + cp, C0 * (1 - x) + CPAD + cp
        t1, t2 = c1 * vr / i, c2 * vr / i
        n = (c1 - c2) / (c1 + c2)
        d = t1 + t2 - t0
        mirror, comparator = ramps_variance(ramp, cmp, i, vr, td, [(1 - n, 0.0, c1),
                                                                   (-(1 + n), t1 + td + RESET, c2)])
        out[f"noise_{name}_pct_fs"] = 100 * math.sqrt(mirror + comparator) / d / FS_N
        out[f"noise_{name}_mirror_pct_fs"] = 100 * math.sqrt(mirror) / d / FS_N
        out[f"noise_{name}_cmp_pct_fs"] = 100 * math.sqrt(comparator) / d / FS_N
        if x == 0:
            d0 = d
            # one crossing's share at x = 0, where t1 - t2 carries two alike
            out["sigma_t_x0_ns"] = 1e9 * math.sqrt((mirror + comparator) / 2)
            out["sigma_t_mirror_x0_ns"] = 1e9 * math.sqrt(mirror / 2)
            out["sigma_t_cmp_x0_ns"] = 1e9 * math.sqrt(comparator / 2)
    ccal = CC + cp  # Cc with X and path A's node; path B's node, a few fF more in cal 1, is left out
    period = ccal * vr / i + td + RESET
    mirror, comparator = ramps_variance(ramp, cmp, i, vr, td, [(sign * 0.5, k * period, ccal)
                                                               for k, sign in enumerate((1, -1, 1, -1))])
    sigma_delta = math.sqrt(mirror + comparator)
    out["noise_pct_fs"] = worst_case({key: out[key] for key in ("noise_x0_pct_fs", "noise_x05_pct_fs")})[1]
    out["cal_noise_pct_fs"] = 100 * sigma_delta / d0 / FS_N
    out["sigma_delta_ns"] = 1e9 * sigma_delta
    out["sigma_delta_mirror_ns"] = 1e9 * math.sqrt(mirror)
    out["sigma_delta_cmp_ns"] = 1e9 * math.sqrt(comparator)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: noise_estimate.py RUN_DIR", file=sys.stderr)
        return 2
    folder = argv[0]
    try:
        found = estimate(read_spectrum(os.path.join(folder, "ramp_noise.txt")),
                         read_spectrum(os.path.join(folder, "cmp_noise.txt")),
                         read_op(os.path.join(folder, "run.log")))
    except NoiseError as error:
        print(f"noise_estimate: error: {error}", file=sys.stderr)
        return 1
    print("noise_estimate: an estimate from .noise spectra of the core's ramp current and the comparator; "
          "no periodic noise analysis was run")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
