#!/usr/bin/env python3
"""Training trace and read bathtub of one bring-up of the controller logic on the lane model, at the lane's read
arrival and with its bursts. This file generates doc/plots/training_trace.png and doc/plots/bathtub.png."""

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import training_trace
from benches.training_trace import CLASSES

COLOURS = {0: "lightgrey", 1: "tab:green", 2: "tab:orange", 3: "tab:red"}


def draw_trace(trace, source, output):
    b = trace.bring_up
    figure, (scan, centre) = plt.subplots(2, 1, figsize=(8.0, 5.6), dpi=100, gridspec_kw={"height_ratios": [1.1, 1.0]})

    # GATE SCAN
    positions = [row["position"] for row in trace.scan]
    for kind, name in CLASSES.items():
        chosen = [row for row in trace.scan if row["kind"] == kind]
        if chosen:
            scan.bar([row["position"] for row in chosen], [row["edges"] for row in chosen], width=0.8,
                     color=COLOURS[kind], label=name)
    for row in trace.scan:
        scan.text(row["position"], row["edges"] + 1.5, "h" if row["lvl"] else "l", ha="center", fontsize=7)
    scan.axvline(b.gate, color="black", linewidth=1.0, linestyle="--")
    scan.annotate(f"gate opens at {b.gate}", (b.gate, 70), xytext=(6, 0), textcoords="offset points", fontsize=8)
    scan.set_xlim(positions[0] - 1, positions[-1] + 1)
    scan.set_ylim(0, 78)
    scan.set_xlabel("gate position (UI from the read command's clk edge)", fontsize=8)
    scan.set_ylabel("gated edges of the last read", fontsize=8)
    scan.set_title("gate scan: four reads a position, enable held 65 UI; h or l is lvl at the opening", fontsize=9)
    scan.legend(fontsize=7, loc="lower left", ncol=4)
    scan.tick_params(labelsize=8)
    scan.grid(axis="y", alpha=0.3)

    # CENTRING SWEEP
    grid = np.array([[(mask >> pin) & 1 for mask in trace.centre] for pin in range(9)])
    every = np.all(grid == 1, axis=0).astype(int)
    shown = np.vstack([grid, every])
    centre.imshow(shown, aspect="auto", cmap="Greens", vmin=-0.3, vmax=1.2, origin="lower",
                  extent=(-0.5, len(trace.centre) - 0.5, -0.5, shown.shape[0] - 0.5))
    centre.set_yticks(range(shown.shape[0]), [f"pin {pin}" for pin in range(9)] + ["all"], fontsize=7)
    centre.axvline(b.code, color="black", linewidth=1.0, linestyle="--")
    centre.annotate(f"code {b.code}, middle of {b.centre_first} to {b.centre_last}", (b.code, 9.0), xytext=(6, 0),
                    textcoords="offset points", fontsize=8, va="center")
    centre.set_xlabel("delay code", fontsize=8)
    centre.set_title("centring sweep: PRBS read at each code, green = every bit of the burst matched", fontsize=9)
    centre.tick_params(labelsize=8)

    figure.suptitle(f"aargate bring-up on the lane model at tt, at the lane's read arrival\n(model; {source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def draw_bathtub(trace, output):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    lowest = min(eye["left"] for eye in trace.eyes.values()) - 10
    highest = max(eye["right"] for eye in trace.eyes.values()) + 10
    offsets = np.linspace(lowest, highest, 2001)
    jitter = trace.eyes["R"]["jitter"]
    for sampler, colour in (("R", "tab:blue"), ("F", "tab:orange")):
        eye = trace.eyes[sampler]
        ratio = training_trace.bathtub(offsets, eye)
        opening = training_trace.opening_at(1e-12, eye)
        axis.semilogy(offsets, np.maximum(ratio, 1e-18), color=colour,
                      label=f"sampler {sampler}: {opening:.0f} ps open at 1e-12")
    axis.axhline(1e-12, color="grey", linewidth=0.8, linestyle="--")
    axis.axvline(0.0, color="black", linewidth=0.8)
    axis.set_ylim(1e-16, 1.0)
    axis.set_xlabel("sampling offset from the trained instant (ps)", fontsize=8)
    axis.set_ylabel("bit error ratio, estimate", fontsize=8)
    axis.set_title(f"read bathtub of pin {training_trace.training.LANE_PIN} at tt, an estimate from the model\n"
                   f"random jitter {jitter:g} ps rms; duty-cycle error and 40 ps aperture allowance taken off",
                   fontsize=8)
    axis.legend(fontsize=7, loc="lower center")
    axis.tick_params(labelsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="training trace and read bathtub on the lane model")
    parser.add_argument("params", type=pathlib.Path, help="parameter file of the model at tt")
    parser.add_argument("folder", type=pathlib.Path, help="folder for the Verilator build and its log")
    parser.add_argument("plots", type=pathlib.Path, help="folder for training_trace.png and bathtub.png")
    parser.add_argument("--source", default="parameters from the schematics and the extracted sampler",
                        help="where the parameters come from, for the titles")
    args = parser.parse_args()

    trace = training_trace.run(args.params, args.folder)
    args.plots.mkdir(parents=True, exist_ok=True)
    draw_trace(trace, args.source, args.plots / "training_trace.png")
    draw_bathtub(trace, args.plots / "bathtub.png")
    print(training_trace.eye_summary(trace))


if __name__ == "__main__":
    main()
