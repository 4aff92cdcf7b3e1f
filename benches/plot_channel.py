#!/usr/bin/env python3

import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description="S21 and pulse response plot of the interposer ladder")
    parser.add_argument("data", type=pathlib.Path, help=".npz written by channel_check.py --plot-data")
    parser.add_argument("output", type=pathlib.Path, help="PNG to write")
    args = parser.parse_args()

    data = np.load(args.data)
    freq = data["sweep_freq"]
    s21_db = data["sweep_s21_db"]
    shown = freq <= 10e9

    figure, (loss, pulse) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)

    # S21 OF THE VICTIM
    loss.semilogx(freq[shown] / 1e9, s21_db[shown], color="tab:blue")
    s21_1ghz = float(data["s21_1ghz_db"])
    loss.plot([1.0], [s21_1ghz], "o", color="tab:red")
    loss.annotate(f"{s21_1ghz:.2f} dB at 1 GHz", (1.0, s21_1ghz), xytext=(-10, -4),
                  textcoords="offset points", ha="right", va="top", fontsize=8)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("S21 (dB)")
    loss.set_title("4 mm victim, 50 ohm ports", fontsize=9)
    loss.grid(True, which="both", alpha=0.3)

    # PULSE RESPONSE
    pulse.plot(data["tran_t"] * 1e9, data["tran_v"], color="tab:blue", label="transient")
    pulse.plot(data["ifft_t"] * 1e9, data["ifft_v"], "--", color="tab:orange", label="inverse FFT of S21")
    pulse.set_xlim(0, 1.5)
    pulse.set_xlabel("time (ns)")
    pulse.set_ylabel("far end (V)")
    pulse.set_title(f"500 ps pulse, error {float(data['pulse_error_pct']):.2f}% of peak", fontsize=9)
    pulse.legend(fontsize=8)
    pulse.grid(True, alpha=0.3)

    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
