import dataclasses
import resource
import sys
from pathlib import Path

import numpy as np

from benches import lane, measure, spicerun, stimulus

ROOT = Path(__file__).resolve().parent.parent
UI = lane.UI

# READ SCHEDULE
# The memory strobe leaves high impedance at each preamble start and returns to it one postamble after the
# burst. The second read starts 40 ns after the first one releases the strobe.
FIRST_PREAMBLE = 29.1e-9
PREAMBLE = 2e-9
BURST_BITS = 16
POSTAMBLE = 1e-9
READ_GAP = 40e-9
SETTLE = 20e-9          # enable held low after each release, so the strobe's own return to idle is not counted
RESET_AFTER = 5e-9      # rstn pulse after each release, as the logic gives one after every read
RESET_WIDTH = 1e-9
TAIL = 1e-9

# ENABLE
# UI m of the enable leaves ser8 on the ck1g edge at LAUNCH + m UI. The first word that the serialiser takes
# (UI 8 to 15) is all zeros, so the enable is low whatever state the operating point left in ser8, and the
# enable opens at UI 16. It closes at FIRST_CLOSE_UI, inside the first postamble at every corner.
FIRST_OPEN_UI = 16
FIRST_CLOSE_UI = 76

# IDLE NOISE
# Two seeded sources, one a leg, each through 50 ohm and a small MIM capacitor to its strx pin. The source
# amplitude is set from an AC run of the same deck, so that the smaller of the two idle windows sees
# TARGET_MV at the pins.
SEEDS = {"t": 0x5EED1, "c": 0x5EED2}
NOISE_BAND = 2e9
NOISE_STEP = 25e-12
NOISE_OHMS = 50
COUPLING = "W=7 L=7"
TARGET_MV = 72
LEAST_MV = 66


class StrobeError(RuntimeError):
    """The strobe bench could not be measured."""


@dataclasses.dataclass
class Read:
    preamble: float

    @property
    def first_bit(self):
        return self.preamble + PREAMBLE

    @property
    def release(self):
        return self.first_bit + BURST_BITS * UI + POSTAMBLE


@dataclasses.dataclass
class Schedule:
    reads: list
    opens: list         # UI of the enable's rising edge ahead of each read
    closes: list        # UI of its falling edge in each postamble

    @classmethod
    def make(cls):
        first = Read(FIRST_PREAMBLE)
        second = Read(first.release + READ_GAP)
        shift = round((second.preamble - first.preamble) / UI)
        reopen = int(np.ceil((first.release + SETTLE - lane.LAUNCH) / UI))
        return cls([first, second], [FIRST_OPEN_UI, reopen], [FIRST_CLOSE_UI, FIRST_CLOSE_UI + shift])

    @property
    def stop(self):
        return self.reads[-1].release + TAIL

    def enable_stream(self):
        total = 8 * (int(self.stop / lane.CLOCKS["ck250"][0]) + 2)
        stream = np.zeros(total, dtype=int)
        for first, last in zip(self.opens, self.closes):
            stream[first:last] = 1
        return stream


# NOISE

def band_limited_noise(seed, duration, step=NOISE_STEP, band=NOISE_BAND, ramp=1e-9):
    """Seeded Gaussian noise on a grid of step, through a fourth-order Butterworth magnitude at band, ramped in
    over the first ramp seconds and scaled to a peak of exactly 1."""
    count = int(np.ceil(duration / step)) + 1
    if count < 16:
        raise StrobeError(f"a noise record of {duration:.3g} s holds too few points")
    white = np.random.default_rng(seed).standard_normal(count)
    frequency = np.fft.rfftfreq(count, step)
    shaped = np.fft.irfft(np.fft.rfft(white) / np.sqrt(1 + (frequency / band) ** 8), count)
    time = np.arange(count) * step
    shaped *= np.clip(time / ramp, 0, 1)
    return time, shaped / np.max(np.abs(shaped))


def response(step, signals, frequencies, transfers):
    """The sum of each signal (sampled every step from t = 0) through its transfer function, known at the
    frequencies given and taken as zero elsewhere. The record is padded with zeros so nothing wraps round."""
    count = len(signals[0])
    padded = 2 ** int(np.ceil(np.log2(2 * count)))
    bins = np.fft.rfftfreq(padded, step)
    total = np.zeros(len(bins), dtype=complex)
    for signal, transfer in zip(signals, transfers):
        if len(signal) != count:
            raise StrobeError("the noise records differ in length")
        gain = np.interp(bins, frequencies, transfer.real, left=0, right=0) \
            + 1j * np.interp(bins, frequencies, transfer.imag, left=0, right=0)
        total += np.fft.rfft(signal, padded) * gain
    return np.fft.irfft(total, padded)[:count]


# MEASUREMENTS

def count_edges(t, v, level, start, stop):
    """Crossings of level in either direction between start and stop."""
    if not start < stop:
        raise StrobeError(f"the window {start:.4g} to {stop:.4g} s is empty")
    found = measure.crossings(t, v, level, 0)
    return int(np.sum((found >= start) & (found <= stop)))


def peak_deviation(t, v, reference, start, stop):
    """Largest distance of v from reference between start and stop."""
    t, v = measure.checked_wave(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise StrobeError(f"the waveform holds no points between {start:.4g} and {stop:.4g} s")
    return float(np.max(np.abs(v[inside] - reference)))


# DECK

Corner = spicerun.Corner


def includes(corner):
    files = [corner.header, corner.netlist, ROOT / "spice" / "ser8.sp",
             *(ROOT / "benches" / f"{name}.sp" for name in ("channel", "memdrv", "loads"))]
    return [f'.include "{path}"' for path in files]


def memory_strobe(name, pad, schedule, volts, complement):
    """A memory-die driver on pad: a static low preamble, a burst starting high, a low postamble and high
    impedance otherwise. The complement leg drives the opposite levels."""
    data_points, enable_changes = [(0.0, complement)], []
    for read in schedule.reads:
        bits = [0] * 4 + [(k + 1) % 2 for k in range(BURST_BITS)] + [0] * 2
        if complement:
            bits = [1 - bit for bit in bits]
        data_points += stimulus.nrz_points(bits, read.preamble, UI, lane.LOGIC_EDGE, 0.0, 1.0, before=complement)[1:]
        enable_changes += [(read.preamble, 1), (read.release, 0)]
    data_points.sort()
    return [*lane.logic(f"{name}d", f"{name}_d", data_points, volts),
            *lane.logic(f"{name}oe", f"{name}_oe", lane.steps(enable_changes, 0), volts),
            f"X{name} {name}_d {name}_oe {pad} mvio mvdd 0 memdrv"]


# The gate's load: the first two inverters of dline with the wire between them, as drawn. The switched
# capacitors hang on the second stage's input, and at code 0 their switches are off.
DELAY_LINE_INPUT = [
    "Xline1p line1 gated vcore vcore sky130_fd_pr__pfet_01v8 L=0.15 W=4.95 nf=2 ad=0.7178 as=1.4355 pd=5.53 ps=11.06",
    "Xline1n line1 gated 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2.2 nf=2 ad=0.319 as=0.638 pd=2.78 ps=5.56",
    "Cline1 line1 0 2f",
    "Xline2p line2 line1 vcore vcore sky130_fd_pr__pfet_01v8 L=0.15 W=8.4 nf=3 ad=1.624 as=1.624 pd=12.36 ps=12.36",
    "Xline2n line2 line1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3.6 nf=3 ad=0.696 as=0.696 pd=5.96 ps=5.96",
    "Cline2 line2 0 2.5f"]


def circuit(corner, schedule):
    lines = [*includes(corner), *lane.supplies()]

    # MEMORY DIE, PADS AND LINES
    for leg, complement in (("t", 0), ("c", 1)):
        lines += memory_strobe(f"mem_{leg}", f"far_{leg}", schedule, corner.vdd, complement)
        lines += [f"Xpad_far_{leg} far_{leg} mvio 0 pad", f"Xline_{leg} far_{leg} dqs_{leg} chan1", f"Xpad_{leg} dqs_{leg} vio 0 pad"]

    # RECEIVER, GATE AND THE DELAY LINE'S FIRST TWO STAGES
    lines += ["Xvref vref bias_hi bias_lo vio 0 vref", "Xrx dqs_t dqs_c strobe bias_hi bias_lo vcore 0 strx",
              "Xser_en g0 g1 g2 g3 g4 g5 g6 g7 ck250 ck250b ck500 ck500b ck1g ck1gb enable vcore 0 ser8",
              "Xgate strobe enable rstn gated lvl vcore 0 gate", "Xload_lvl lvl vcore 0 logic_load", *DELAY_LINE_INPUT]

    # ENABLE AND RESET
    for name in ("ck250", "ck500", "ck1g"):
        lines += lane.clock(name, name, f"{name}b")
    lines += lane.word_sources("g", [f"g{k}" for k in range(8)], schedule.enable_stream(), 0, corner.vdd)
    resets = [(2e-9, 1)]
    for read in schedule.reads[:-1]:
        resets += [(read.release + RESET_AFTER, 0), (read.release + RESET_AFTER + RESET_WIDTH, 1)]
    lines += lane.logic("rstn", "rstn", lane.steps(resets, 0), corner.vdd)
    return lines


def noise_lines(sources):
    """The two noise sources and their coupling. sources maps a leg to its source body."""
    lines = []
    for leg, body in sources.items():
        lines += [f"Vnoise_{leg} noise_{leg}_src 0 {body}", f"Rnoise_{leg} noise_{leg}_src noise_{leg} {NOISE_OHMS}",
                  f"Xcouple_{leg} dqs_{leg} noise_{leg} sky130_fd_pr__cap_mim_m3_1 {COUPLING} MF=1 m=1"]
    return lines


def ac_deck(corner, schedule, frequencies):
    """The idle circuit at its operating point, with a unit AC source on one noise leg at a time."""
    start, stop, count = frequencies[0], frequencies[-1], len(frequencies)
    lines = [f"aargate strobe noise transfer at {corner.name}", *circuit(corner, schedule),
             *noise_lines({"t": "0 ac 1", "c": "0 ac 0"}),
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
             f"ac lin {count} {start:.6e} {stop:.6e}",
             "let gain_t_re = real(v(dqs_t) - v(dqs_c))", "let gain_t_im = imag(v(dqs_t) - v(dqs_c))",
             "alter vnoise_t acmag=0", "alter vnoise_c acmag=1",
             f"ac lin {count} {start:.6e} {stop:.6e}",
             "let gain_c_re = real(v(dqs_t) - v(dqs_c))", "let gain_c_im = imag(v(dqs_t) - v(dqs_c))",
             "let gain_t_re = ac1.gain_t_re", "let gain_t_im = ac1.gain_t_im",
             "wrdata transfer.txt gain_t_re gain_t_im gain_c_re gain_c_im", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SAVED = ["v(dqs_t)", "v(dqs_c)", "v(noise_t_src)", "v(noise_c_src)", "v(strobe)", "v(enable)", "v(gated)", "v(lvl)"]


def transient_deck(corner, schedule, sources):
    lines = [f"aargate strobe idle at {corner.name}", *circuit(corner, schedule), *noise_lines(sources),
             *lane.transient(schedule.stop, "strobe.txt", SAVED)]
    return "\n".join(lines) + "\n"


# ANALYSIS

@dataclasses.dataclass
class Window:
    start: float        # the enable's rising crossing at the gate
    stop: float         # the preamble's start at the memory die


def idle_windows(t, enable, schedule, half):
    """One window per read, from the enable's rise ahead of it to the preamble's start. The enable must rise
    exactly once ahead of each read and stay high to its preamble."""
    rises = measure.crossings(t, enable, half, +1)
    windows, earlier = [], 0.0
    for read in schedule.reads:
        found = rises[(rises > earlier) & (rises < read.preamble)]
        if found.size != 1:
            raise StrobeError(f"the enable rose {found.size} times ahead of the read at {read.preamble:.4g} s, once expected")
        inside = (t >= found[0] + 0.1e-9) & (t <= read.release - POSTAMBLE)
        if np.min(enable[inside]) < half:
            raise StrobeError(f"the enable fell between its rise at {found[0]:.4g} s and the postamble")
        windows.append(Window(float(found[0]), read.preamble))
        earlier = read.release
    return windows


def analyse(corner, data, schedule, scale):
    t, half = data["time"], corner.vdd / 2
    pins = data["v(dqs_t)"] - data["v(dqs_c)"]
    source = data["v(noise_t_src)"] - data["v(noise_c_src)"]
    idle = pins[0]
    windows = idle_windows(t, data["v(enable)"], schedule, half)
    figures = {"idle_mv": idle * 1e3, "noise_scale_mv": scale * 1e3}

    # IDLE WINDOWS
    # Gate edges are counted to the end of the preamble, through which the gate output must stay low.
    for k, (window, read) in enumerate(zip(windows, schedule.reads), start=1):
        figures[f"idle_edges_{k}"] = count_edges(t, data["v(gated)"], half, window.start, read.first_bit)
        figures[f"strx_edges_{k}"] = count_edges(t, data["v(strobe)"], half, window.start, window.stop)
        figures[f"noise_peak_{k}_mv"] = peak_deviation(t, pins, idle, window.start, window.stop) * 1e3
        figures[f"source_peak_{k}_mv"] = peak_deviation(t, source, 0.0, window.start, window.stop) * 1e3
        figures[f"lvl_{k}"] = int(measure.values_at(t, data["v(lvl)"], [window.stop])[0] > half)
    figures["idle_edges"] = sum(figures[f"idle_edges_{k}"] for k in range(1, len(windows) + 1))
    figures["noise_peak_mv"] = min(figures[f"noise_peak_{k}_mv"] for k in range(1, len(windows) + 1))
    figures["source_peak_mv"] = max(figures[f"source_peak_{k}_mv"] for k in range(1, len(windows) + 1))

    # READS
    # Each read must pass its whole burst, so the idle count is taken on a gate that works.
    falls = measure.crossings(t, data["v(enable)"], half, -1)
    for k, read in enumerate(schedule.reads, start=1):
        close = falls[(falls > read.first_bit) & (falls < read.release + SETTLE)]
        if close.size != 1:
            raise StrobeError(f"the enable fell {close.size} times after read {k}, once expected")
        if measure.values_at(t, data["v(strobe)"], close)[0] > half:
            raise StrobeError(f"the enable fell at {close[0]:.4g} s while the strobe was high, outside the postamble")
        passed = count_edges(t, data["v(gated)"], half, read.first_bit, close[0])
        if passed != 2 * (BURST_BITS // 2):
            raise StrobeError(f"read {k} passed {passed} edges through the gate, {BURST_BITS} expected")
        figures[f"burst_edges_{k}"] = passed
        reopen = windows[k].start if k < len(windows) else t[-1]
        figures[f"closed_edges_{k}"] = count_edges(t, data["v(gated)"], half, close[0] + 0.1e-9, reopen)
    return figures


# RUN

def transfer(corner, schedule, step, count):
    """The AC transfer from each noise source to the pin differential on the bins of a record of count points."""
    padded = 2 ** int(np.ceil(np.log2(2 * count)))
    spacing = 1 / (padded * step)
    bins = int(np.ceil(2 * NOISE_BAND / spacing))
    frequencies = spacing * np.arange(1, bins + 1)
    spicerun.run(corner.folder, "transfer", ac_deck(corner, schedule, frequencies))
    names = ["gain_t_re", "gain_t_im", "gain_c_re", "gain_c_im"]
    table = read_ac(corner.folder / "transfer.txt", names)
    if table["frequency"].size != bins or np.max(np.abs(table["frequency"] / frequencies - 1)) > 1e-6:
        raise StrobeError(f"the AC run returned {table['frequency'].size} frequencies for {bins} asked")
    return (np.concatenate([[0.0], frequencies]),
            [np.concatenate([[0], table[f"gain_{leg}_re"] + 1j * table[f"gain_{leg}_im"]]) for leg in ("t", "c")])


def read_ac(path, names):
    """Columns of an AC wrdata file of real vectors, by name, with the frequency."""
    if not path.exists():
        raise spicerun.SimulationError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise spicerun.SimulationError(f"{path} holds a line that is not numbers: {error}") from None
    wanted = ["frequency", *names]
    if header != wanted or data.shape[1] != len(wanted) or not np.all(np.isfinite(data)):
        raise spicerun.SimulationError(f"{path} holds {' '.join(header)} in {data.shape[1]} columns, {' '.join(wanted)} expected")
    return {name: data[:, k] for k, name in enumerate(wanted)}


def main():
    corner = Corner.from_environment()
    schedule = Schedule.make()

    # NOISE SCALE
    noise = {leg: band_limited_noise(seed, schedule.stop) for leg, seed in SEEDS.items()}
    time = noise["t"][0]
    frequencies, gains = transfer(corner, schedule, NOISE_STEP, len(time))
    predicted = response(NOISE_STEP, [noise["t"][1], noise["c"][1]], frequencies, gains)
    peaks = []
    for read, opening in zip(schedule.reads, schedule.opens):
        start = lane.LAUNCH + opening * UI
        peaks.append(peak_deviation(time, predicted, 0.0, start, read.preamble))
    scale = TARGET_MV * 1e-3 / min(peaks)

    # IDLE AND READS
    sources = {leg: stimulus.pwl(list(zip(time, scale * noise[leg][1]))) for leg in SEEDS}
    spicerun.run(corner.folder, "strobe", transient_deck(corner, schedule, sources))
    data = spicerun.read_table(corner.folder / "strobe.txt", SAVED)
    figures = analyse(corner, data, schedule, scale)
    for k, peak in enumerate(peaks, start=1):
        figures[f"predicted_peak_{k}_mv"] = scale * peak * 1e3
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["noise_peak_mv"] < LEAST_MV:
        raise StrobeError(f"the noise at the pins peaks at {figures['noise_peak_mv']:.1f} mV, under {LEAST_MV} mV")


if __name__ == "__main__":
    try:
        main()
    except (StrobeError, lane.LaneError, spicerun.SimulationError, measure.MeasureError) as error:
        print(f"strobe failed: {error}", file=sys.stderr)
        sys.exit(1)
