#!/usr/bin/env python3

import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "benches" / "channel.sp"
WORK = ROOT / "build" / "channel_check"

S21_TARGET_DB = -2.0
S21_TOLERANCE_DB = 0.1

# The transient and the inverse FFT see the same ladder, so they differ only by
# ngspice's integration error and the spectrum left out above the grid, about
# 0.15% together. 2% leaves room for both, while a wrong gain, sign or edge
# position gives far more (a rising edge 1 ps late gives 2.3% in the tests).
PULSE_TOLERANCE_PCT = 2.0

PORT_OHM = 50.0
SOURCE_V = 0.8            # open circuit, so 0.4 V is launched into a matched line
PULSE_WIDTH = 500e-12
PULSE_EDGE = 20e-12
PULSE_START = 100e-12
STEP_EDGE = 50e-12        # aggressor step for crosstalk, as fast as the memory driver
TRAN_STOP = 4e-9
TRAN_STEP = 0.5e-12

SWEEP_START = 10e6
SWEEP_STOP = 20e9
GRID_STEP = 10e6          # sets a 100 ns period for the inverse FFT
GRID_STOP = 150e9         # third zero of the 20 ps edge spectrum

# The inverse FFT grid reaches far past the ladder's physical range on purpose.
# The transient sees the ladder's response up there too, and cutting it at
# 50 GHz left 1.4% of error on the far-end edges.


class CheckError(Exception):
    pass


# DATA FILES

def read_table(path, columns):
    """Numeric table written by ngspice wrdata, with exactly `columns` finite columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
    if not rows:
        raise ValueError(f"{path}: empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")
    return table


def read_value(text, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: found {len(found)} times in the log")
    value = float(found[0])
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    return value


# SPECTRA AND INVERSE FFT

def pwl_spectrum(times, values, freq):
    """Fourier transform of a piecewise-linear signal that starts and ends at zero."""
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    freq = np.asarray(freq, float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ValueError("pwl: times and values must be matching vectors")
    if np.any(np.diff(times) <= 0):
        raise ValueError("pwl: times must increase")
    if values[0] != 0 or values[-1] != 0:
        raise ValueError("pwl: the signal must start and end at zero")

    # The second derivative is a train of impulses at the corners.
    slopes = np.diff(values) / np.diff(times)
    kinks = np.diff(np.concatenate(([0.0], slopes, [0.0])))
    omega = 2 * np.pi * freq
    spectrum = np.zeros(freq.shape, complex)
    nonzero = omega != 0
    phase = np.exp(-1j * np.outer(omega[nonzero], times))
    spectrum[nonzero] = -(phase @ kinks) / omega[nonzero] ** 2
    spectrum[~nonzero] = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return spectrum


def grid_step(freq):
    """Step of a uniform grid that starts at one step (DC is supplied apart)."""
    freq = np.asarray(freq, float)
    if freq.ndim != 1 or len(freq) < 8:
        raise ValueError("grid: too few points")
    step = (freq[-1] - freq[0]) / (len(freq) - 1)
    if step <= 0 or abs(freq[0] - step) > 1e-6 * step:
        raise ValueError("grid: must start at one step above DC")
    if np.max(np.abs(freq - step * np.arange(1, len(freq) + 1))) > 1e-6 * step:
        raise ValueError("grid: not uniform")
    return step


def ifft_response(freq, transfer, dc, source_t, source_v, oversample=4):
    """Time response of `transfer` (uniform grid from one step, DC given apart) to a PWL source.

    Returns the time points and the response over one period 1/step.
    """
    transfer = np.asarray(transfer, complex)
    if transfer.shape != np.shape(freq):
        raise ValueError("transfer and frequency grid differ in length")
    if not (np.all(np.isfinite(transfer)) and np.isfinite(dc)):
        raise ValueError("transfer is not finite")
    step = grid_step(freq)

    full_freq = np.concatenate(([0.0], np.asarray(freq, float)))
    output = np.concatenate(([complex(dc)], transfer)) * pwl_spectrum(source_t, source_v, full_freq)

    # The grid must reach past the source spectrum, so nothing is cut at the band edge.
    top = output[int(0.95 * len(output)):]
    if np.max(np.abs(top)) > 1e-3 * np.max(np.abs(output)):
        raise ValueError("spectrum not negligible at the band edge")

    # Zero padding interpolates in time. The top bin is zero, so irfft's real Nyquist bin is exact.
    bins = oversample * (len(output) - 1) + 1
    padded = np.zeros(bins, complex)
    padded[:len(output)] = output
    samples = 2 * (bins - 1)
    period = 1.0 / step
    response = np.fft.irfft(padded, samples) * samples / period
    times = np.arange(samples) * period / samples

    # The period must hold the whole response, or its tail wraps onto the start.
    tail = response[int(0.9 * samples):]
    if np.max(np.abs(tail)) > 1e-3 * np.max(np.abs(response)):
        raise ValueError("response does not settle within 1/step (grid too coarse)")
    return times, response


def error_pct(reference_t, reference_v, other_t, other_v, start, stop):
    """Largest difference over [start, stop], as a percentage of the reference peak."""
    reference_t = np.asarray(reference_t, float)
    other_t = np.asarray(other_t, float)
    if start < max(reference_t[0], other_t[0]) or stop > min(reference_t[-1], other_t[-1]):
        raise ValueError("comparison window outside the data")
    window = (reference_t >= start) & (reference_t <= stop)
    peak = np.max(np.abs(reference_v[window]))
    if peak == 0:
        raise ValueError("reference is zero")
    difference = reference_v[window] - np.interp(reference_t[window], other_t, other_v)
    return 100 * np.max(np.abs(difference)) / peak


def judge(s21_db, pulse_error):
    failures = []
    if abs(s21_db - S21_TARGET_DB) > S21_TOLERANCE_DB:
        failures.append(f"S21 at 1 GHz is {s21_db:.3f} dB, outside {S21_TARGET_DB} +-{S21_TOLERANCE_DB} dB")
    if pulse_error > PULSE_TOLERANCE_PCT:
        failures.append(f"pulse error {pulse_error:.2f}% exceeds {PULSE_TOLERANCE_PCT}%")
    return failures


# NGSPICE DECKS

def pulse_source():
    rise_end = PULSE_START + PULSE_EDGE
    fall_start = PULSE_START + PULSE_WIDTH
    times = [0.0, PULSE_START, rise_end, fall_start, fall_start + PULSE_EDGE, TRAN_STOP]
    values = [0.0, 0.0, SOURCE_V, SOURCE_V, 0.0, 0.0]
    return np.array(times), np.array(values)


def pwl_text(times, values):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in zip(times, values))


def terminations(prefix, nodes):
    return "\n".join(f"R{prefix}{node} {node} 0 {PORT_OHM}" for node in nodes)


def ac_deck(work):
    points_per_decade = 40
    grid_points = round(GRID_STOP / GRID_STEP)
    return f"""channel check, S21 of the victim
.include {CHANNEL}
V1 src 0 dc 1 ac 1
Rsrc src nb {PORT_OHM}
{terminations("t", ["fb", "na", "fa", "nc", "fc"])}
X1 na nb nc fa fb fc chan3

* ONE LINE, FAR END OPEN AND SHORTED
Vopen open 0 dc 0 ac 1
Xopen open open_far chan1
Vshort short 0 dc 0 ac 1
Xshort short 0 chan1

.control
set num_threads=1
set wr_singlescale
op
let transfer_dc = v(fb)
echo "transfer_dc = $&transfer_dc"
ac lin 1 1g 1g
let s21_1ghz_db = db(2*v(fb))
echo "s21_1ghz_db = $&s21_1ghz_db"
let z_open = -1 / i(vopen)
let z_short = -1 / i(vshort)
let z_open_re = real(z_open)
let z_open_im = imag(z_open)
let z_short_re = real(z_short)
let z_short_im = imag(z_short)
echo "z_open_re = $&z_open_re"
echo "z_open_im = $&z_open_im"
echo "z_short_re = $&z_short_re"
echo "z_short_im = $&z_short_im"
ac dec {points_per_decade} {SWEEP_START:g} {SWEEP_STOP:g}
wrdata {work}/s21_sweep.dat v(fb)
ac lin {grid_points} {GRID_STEP:g} {GRID_STOP:g}
wrdata {work}/s21_grid.dat v(fb)
.endc
.end
"""


def tran_deck(work):
    times, values = pulse_source()
    step_times = [0.0, PULSE_START, PULSE_START + STEP_EDGE]
    step_values = [0.0, 0.0, SOURCE_V]
    return f"""channel check, pulse response and crosstalk
.include {CHANNEL}

* PULSE ON THE VICTIM
Vpulse psrc 0 pwl({pwl_text(times, values)})
Rpulse psrc p_nb {PORT_OHM}
{terminations("p", ["p_fb", "p_na", "p_fa", "p_nc", "p_fc"])}
Xpulse p_na p_nb p_nc p_fa p_fb p_fc chan3

* STEP ON NEIGHBOUR A, VICTIM QUIET
Vstep xsrc 0 pwl({pwl_text(step_times, step_values)})
Rstep xsrc x_na {PORT_OHM}
{terminations("x", ["x_fa", "x_nb", "x_fb", "x_nc", "x_fc"])}
Xstep x_na x_nb x_nc x_fa x_fb x_fc chan3

.options reltol=1e-5 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
set wr_singlescale
tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}
wrdata {work}/pulse.dat v(p_fb) v(psrc)
wrdata {work}/crosstalk.dat v(x_nb) v(x_fb)
.endc
.end
"""


def run_ngspice(deck_text, name, work, outputs):
    """Run one deck in batch mode. Raises CheckError unless it ran clean and wrote its outputs."""
    work.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (work / output).unlink(missing_ok=True)
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work,
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    log.write_text(text)
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise CheckError(f"ngspice failed on {deck} (exit {result.returncode}): {errors[:3]}")
    missing = [output for output in outputs if not (work / output).is_file()]
    if missing:
        raise CheckError(f"ngspice wrote no {', '.join(missing)} (see {log})")
    return text


# MAIN

def measure(work):
    ac_log = run_ngspice(ac_deck(work), "ac", work, ["s21_sweep.dat", "s21_grid.dat"])
    run_ngspice(tran_deck(work), "tran", work, ["pulse.dat", "crosstalk.dat"])

    transfer_dc = read_value(ac_log, "transfer_dc")
    s21_1ghz_db = read_value(ac_log, "s21_1ghz_db")
    z_open = complex(read_value(ac_log, "z_open_re"), read_value(ac_log, "z_open_im"))
    z_short = complex(read_value(ac_log, "z_short_re"), read_value(ac_log, "z_short_im"))
    sweep = read_table(work / "s21_sweep.dat", 3)
    grid = read_table(work / "s21_grid.dat", 3)
    pulse = read_table(work / "pulse.dat", 3)
    crosstalk = read_table(work / "crosstalk.dat", 3)

    # V1 is 1 V behind the 50 ohm port, so S21 = 2 v(fb).
    sweep_s21 = 2 * (sweep[:, 1] + 1j * sweep[:, 2])
    transfer = grid[:, 1] + 1j * grid[:, 2]
    source_t, source_v = pulse_source()
    ifft_t, ifft_v = ifft_response(grid[:, 0], transfer, transfer_dc, source_t, source_v)

    tran_t, tran_v = pulse[:, 0], pulse[:, 1]
    pulse_error = error_pct(tran_t, tran_v, ifft_t, ifft_v, 0.0, tran_t[-1])

    return {
        "s21_1ghz_db": s21_1ghz_db,
        "s21_dc_db": 20 * np.log10(abs(2 * transfer_dc)),
        "z0_1ghz_ohm": abs(np.sqrt(z_open * z_short)),
        "pulse_peak_v": float(np.max(tran_v)),
        "pulse_error_pct": pulse_error,
        "next_peak_mv": 1e3 * float(np.max(np.abs(crosstalk[:, 1]))),
        "fext_peak_mv": 1e3 * float(np.max(np.abs(crosstalk[:, 2]))),
        "sweep_freq": sweep[:, 0],
        "sweep_s21_db": 20 * np.log10(np.abs(sweep_s21)),
        "tran_t": tran_t,
        "tran_v": tran_v,
        "ifft_t": ifft_t[ifft_t <= tran_t[-1]],
        "ifft_v": ifft_v[ifft_t <= tran_t[-1]],
        "crosstalk_t": crosstalk[:, 0],
        "next_v": crosstalk[:, 1],
        "fext_v": crosstalk[:, 2],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="S21, pulse response and crosstalk of the interposer ladder")
    parser.add_argument("--plot-data", type=pathlib.Path, help="write the curves to this .npz file")
    parser.add_argument("--work", type=pathlib.Path, default=WORK, help="folder for decks, logs and data")
    args = parser.parse_args(argv)

    try:
        figures = measure(args.work.resolve())
    except (CheckError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"channel check failed: {error}", file=sys.stderr)
        return 2

    names = ["s21_1ghz_db", "s21_dc_db", "z0_1ghz_ohm", "pulse_peak_v", "pulse_error_pct",
             "next_peak_mv", "fext_peak_mv"]
    for name in names:
        print(f"{name} = {figures[name]:.4g}")
    print(f"pulse_tolerance_pct = {PULSE_TOLERANCE_PCT:g}")

    if args.plot_data:
        args.plot_data.parent.mkdir(parents=True, exist_ok=True)
        np.savez_compressed(args.plot_data, **{key: np.asarray(value) for key, value in figures.items()})

    failures = judge(figures["s21_1ghz_db"], figures["pulse_error_pct"])
    for failure in failures:
        print(f"FAIL: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
