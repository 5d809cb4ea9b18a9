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


def band_power(f, density, f_lo, f_hi):
    """Integral of density^2 from f_lo to f_hi (units^2)."""
    if not 0 < f_lo < f_hi:
        raise NoiseError(f"band {f_lo:g} to {f_hi:g} Hz is empty")
    grid = np.geomspace(f_lo, f_hi, 4000)
    return float(np.trapezoid(_psd(f, density)(grid), grid))


def window_power(f, density, t, f_lo):
    """Integral from f_lo of density^2 t^2 sinc^2(f t): the variance of the charge that a noise
    current moves in a window of t seconds. Beyond 40/t, sinc^2 is taken at its mean, 1/(2 (pi f t)^2)."""
    if not (t > 0 and f_lo >= 0):
        raise NoiseError("window needs t > 0 and f_lo >= 0")
    psd = _psd(f, density)
    knee = 40 / t
    near = np.linspace(max(f_lo, 1e-3 / t), knee, 20000)
    part1 = np.trapezoid(psd(near) * (t * np.sinc(near * t)) ** 2, near) if f_lo < knee else 0.0
    far = np.geomspace(max(knee, f_lo), max(f[-1], knee) * 10, 4000)
    part2 = np.trapezoid(psd(far) / (2 * (math.pi * far) ** 2), far)
    return float(part1 + part2)


# ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
# of each crossing (t = C Vr / I, slope s = I / C) is estimated from .noise spectra:
#   mirror      sigma_Q^2 = integral from f_lo of S_I(f) t^2 sinc^2(f t) df, sigma_t = sigma_Q / I
#   comparator  sigma_v^2 = integral from f_lo to 1/(2 td) of S_v(f) df,    sigma_t = sigma_v / s
# with f_lo = 1/(2 (t1 + t2)): slower noise moves t1 and t2 alike and cancels in the ratio.
# Then sigma_N^2 = ((1 - N) sigma_t1)^2 / D^2 + ((1 + N) sigma_t2)^2 / D^2, D = t1 + t2 - T0.
def crossing_sigma(ramp, cmp, i_ramp, c, vr, td, f_lo):
    """(sigma_t of the mirror part, sigma_t of the comparator part), seconds, for one ramp."""
    t = c * vr / i_ramp
    slope = i_ramp / c
    sigma_q = math.sqrt(window_power(*ramp, t, f_lo))
    sigma_v = math.sqrt(band_power(*cmp, f_lo, 1 / (2 * td)))
    return sigma_q / i_ramp, sigma_v / slope


def worst_case(figures):
    """(name, value) of the largest of {name: value}; ties go to the first name."""
    if not figures:
        raise NoiseError("no figure to pick the worst of")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def estimate(ramp, cmp, op):
    i, cp, td, vr = op["i_ramp"], op["cp"], op["td"], op["vr"]
    t0 = 2 * cp * vr / i  # the zero calibration; delays are left out of D, which makes it shorter
    out = {}
    for name, x in (("x0", 0.0), ("x05", 0.5)):
        c1, c2 = C0 * (1 + x) + CPAD + cp, C0 * (1 - x) + CPAD + cp
        t1, t2 = c1 * vr / i, c2 * vr / i
        f_lo = 1 / (2 * (t1 + t2))
        m1, k1 = crossing_sigma(ramp, cmp, i, c1, vr, td, f_lo)
        m2, k2 = crossing_sigma(ramp, cmp, i, c2, vr, td, f_lo)
        n = (c1 - c2) / (c1 + c2)
        d = t1 + t2 - t0
        sigma_n = math.hypot((1 - n) * math.hypot(m1, k1), (1 + n) * math.hypot(m2, k2)) / d
        out[f"noise_{name}_pct_fs"] = 100 * sigma_n / FS_N
        out[f"sigma_t1_{name}_ns"] = 1e9 * math.hypot(m1, k1)
        out[f"sigma_t1_mirror_{name}_ns"] = 1e9 * m1
        out[f"sigma_t1_cmp_{name}_ns"] = 1e9 * k1
        if x == 0:
            d0 = d
    ccal = CC + cp
    tcal = ccal * vr / i
    m, k = crossing_sigma(ramp, cmp, i, ccal, vr, td, 1 / (4 * tcal))
    sigma_delta = math.hypot(m, k)  # mean of two pairs of (tA - tB): sqrt(2 * 2 sigma^2) / 2
    out["noise_pct_fs"] = worst_case({key: out[key] for key in ("noise_x0_pct_fs", "noise_x05_pct_fs")})[1]
    out["cal_noise_pct_fs"] = 100 * sigma_delta / d0 / FS_N
    out["sigma_delta_ns"] = 1e9 * sigma_delta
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
