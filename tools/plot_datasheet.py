#!/usr/bin/env python3
"""Draws the datasheet's plots (doc/*.png) from a finished `signoff run signoff/fincat.toml`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import model_figures, noise_estimate, sweep_figures  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")


def codes(log):
    events = sweep_figures.read_events(Path(log).read_text(errors="replace"))
    return [(fields["xq"] / 4, fields["code"]) for kind, fields in events if kind == "code"]


def transfer(folder, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True, height_ratios=(2, 1))
    x = np.linspace(-0.5, 0.5, 11)
    top.plot(x, [2048 * sweep_figures.ideal_n(v) for v in x], color="0.7", lw=3, label="2048 N(x), ideal")
    for corner in CORNERS:
        log = Path(folder, "spec", "sweep", corner, "run.log")
        model_log = Path(folder, "spec", "model", corner, "model.log")
        for path in (log, model_log):
            if not path.exists():
                raise SystemExit(f"plot_datasheet: {path} is missing; run signoff first")
        points = sorted(codes(log))
        xs, cs = zip(*points)
        line, = top.plot(xs, cs, "o", ms=4, label=f"{corner}, transistors")
        bottom.plot(xs, [c - 2048 * sweep_figures.ideal_n(v) for v, c in points], "o", ms=4,
                    color=line.get_color())
        sweep = model_figures.model_conversions(model_log.read_text(errors="replace"))[1:]
        model_xs = [conv["x"] for conv in sweep]
        bottom.plot(model_xs, [conv["code"] - 2048 * sweep_figures.ideal_n(v) for v, conv in zip(model_xs, sweep)],
                    lw=0.8, color=line.get_color())
    top.set_ylabel("CODE")
    top.legend(fontsize=8)
    top.set_title("FINCAT transfer: sweep bench (points), model's 129 codes (lines)", fontsize=10)
    bottom.set_ylabel("CODE - 2048 N (LSB)")
    bottom.set_xlabel("sensor x  (Ca, Cb = 2 pF (1 +- x), 0.5 pF pads)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def model_inl(folder, out):
    fig, axis = plt.subplots(figsize=(5.5, 3.2))
    for corner in CORNERS:
        log = Path(folder, "spec", "model", corner, "model.log")
        if not log.exists():
            raise SystemExit(f"plot_datasheet: {log} is missing; run signoff first")
        sweep = model_figures.model_conversions(log.read_text(errors="replace"))[1:]
        xs = [round(conv["x"], 6) for conv in sweep]
        deviations = model_figures.endpoint_deviations(xs, model_figures.fine_codes(sweep))
        axis.plot(xs, deviations, lw=1, label=corner)
    axis.set_title("INL before rounding, real-number model, 129 points", fontsize=10)
    axis.set_ylabel("% FS (end-point)")
    axis.set_xlabel("sensor x")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def noise(folder, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.4))
    for corner in ("tt", "slow_hot"):
        run = Path(folder, "spec", "noise", corner)
        f, density = noise_estimate.read_spectrum(run / "ramp_noise.txt")
        left.loglog(f, density * 1e15, label=corner)
        f, density = noise_estimate.read_spectrum(run / "cmp_noise.txt")
        right.loglog(f, density * 1e9, label=corner)
    left.set_title("ramp current noise into X", fontsize=10)
    left.set_ylabel("fA/rtHz")
    right.set_title("comparator input noise at trip", fontsize=10)
    right.set_ylabel("nV/rtHz")
    for axis in (left, right):
        axis.set_xlabel("Hz")
        axis.set_xlim(10, 1e8)
        axis.grid(alpha=0.3, which="both")
        axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else "build/signoff/fincat"
    transfer(folder, "doc/transfer.png")
    model_inl(folder, "doc/inl.png")
    noise(folder, "doc/noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
