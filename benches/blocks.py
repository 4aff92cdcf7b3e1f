import concurrent.futures
import dataclasses
import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

from benches import lane, measure, spicerun

ROOT = Path(__file__).resolve().parent.parent
SELECTS = 48
CODES = SELECTS + 1
EN_EDGE = 60e-12        # enable edges, about those of the serialiser's last stage at tt


class BlockError(RuntimeError):
    """A block run that failed or could not be measured."""


Corner = spicerun.Corner


def includes(corner, *benches, levels=()):
    files = [corner.header, corner.netlist, *(ROOT / "spice" / f"{name}.sp" for name in levels),
             *(ROOT / "benches" / f"{name}.sp" for name in benches)]
    return [f'.include "{path}"' for path in files]


def supplies():
    return ["Vvdd vcore 0 {vdd}", "Vvddq vio 0 {vddq}", "Vmvdd mvdd 0 {vdd}", "Vmvio mvio 0 {vddq}"]


# A charge tolerance of 0.1 fC, a hundredth of the default, for the decks whose delays the model takes to the
# picosecond. With it every delay-line code lies within 1 ps of a run at reltol=1e-4; without it, up to 6 ps off.
TIMING_OPTIONS = "chgtol=1e-16"


def transient(step, stop, table, saved, options=""):
    """Closing lines of a deck: KLU, the step ceiling, and the saved vectors written to table. The stop time is
    moved off the step grid, because a run that had to land on a stop time of exactly 1250 steps failed with
    'timestep too small' there."""
    return [f".options klu {options}".rstrip(), f".tran {step:.4e} {stop + 0.37 * step:.6e}", ".control",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "run", f"wrdata {table} {' '.join(saved)}",
            ".endc", ".end"]


# RUNS

@dataclasses.dataclass
class Run:
    name: str
    data: dict
    cpu: float


def simulate(corner, name, lines, saved, minutes=20):
    """Run one deck with ngspice and return its saved vectors and the CPU seconds of that process alone, which
    stay its own when two decks run at once."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    table = next(line.split()[1] for line in lines if line.startswith("wrdata "))
    (folder / table).unlink(missing_ok=True)
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=os.environ | {"OMP_NUM_THREADS": "1"}, start_new_session=True)
        expired = threading.Event()

        def stop():
            expired.set()
            os.killpg(process.pid, signal.SIGKILL)

        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        code = process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise BlockError(f"ngspice ran over {minutes} minutes on {deck}")
    bad = spicerun.ERRORS.search(log.read_text())
    if code != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {code}"
        raise BlockError(f"ngspice failed on {deck}: {reason}; see {log}")
    data = spicerun.read_table(folder / table, saved)
    return Run(name, data, usage.ru_utime + usage.ru_stime)


# SOURCES

def clock_pair(name, positive, negative, period, first_rise, edge=lane.CLOCK_EDGE, count=None):
    """Complementary bench clocks through CLOCK_OHMS, ck crossing vdd/2 upwards at first_rise + k period."""
    high = period / 2 - edge
    tail = f" {count}" if count else ""
    start = first_rise - edge / 2
    return [f"V{name} {name}_src 0 pulse(0 {{vdd}} {start:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e}{tail})",
            f"V{name}b {name}b_src 0 pulse({{vdd}} 0 {start:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e}{tail})",
            f"R{name} {name}_src {positive} {lane.CLOCK_OHMS}", f"R{name}b {name}b_src {negative} {lane.CLOCK_OHMS}"]


def static(name, node, volts):
    return [f"V{name} {name}_src 0 {volts:.6g}", f"R{name} {name}_src {node} {lane.LOGIC_OHMS}"]


def trapezoids(windows, edge):
    """PWL corners of pulses (start, stop, height) with linear edges of the given duration inside each pulse."""
    points = [(0.0, 0.0)]
    for start, stop, height in windows:
        points += [(start, 0.0), (start + edge, height), (stop - edge, height), (stop, 0.0)]
    return points


def pulse_points(rises, volts, width=lane.UI, edge=lane.CLOCK_EDGE):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, volts), (rise + width - edge / 2, volts),
                   (rise + width + edge / 2, 0.0)]
    return points


def level_points(changes, volts, edge=EN_EDGE):
    points, level = [(0.0, 0.0)], 0
    for time, new in sorted(changes):
        points += [(time - edge / 2, level * volts), (time + edge / 2, new * volts)]
        level = new
    return points


def trim_bits(number):
    """The five trim inputs of a code number N = 0..31: bits 3..0 the magnitude, bit 4 set for a negative code."""
    if not 0 <= number <= 31:
        raise BlockError(f"trim code {number} lies outside 0..31")
    return [(number >> bit) & 1 for bit in range(5)]


def sampler_instance(inputs, clocks, outputs=("qr", "qf")):
    trims = " ".join(f"trim_r{k}" for k in range(5)) + " " + " ".join(f"trim_f{k}" for k in range(5))
    return [f"Xsamp {inputs} {clocks} {trims} {outputs[0]} {outputs[1]} vcore 0 sampler_pair",
            f"Xload_r {outputs[0]} vcore 0 logic_load", f"Xload_f {outputs[1]} vcore 0 logic_load"]


def static_trims(corner, number_r=0, number_f=0):
    lines = []
    for name, number in (("trim_r", number_r), ("trim_f", number_f)):
        for bit, level in enumerate(trim_bits(number)):
            lines += static(f"{name}{bit}", f"{name}{bit}", corner.vdd * level)
    return lines


def sampler_source(name, difference, common=0.09):
    """A differential source at the sampler pins through the dqdly output impedance, about 1 kohm and 15 fF a
    side. difference is a node or an expression of the wanted differential voltage."""
    return [f"B{name}p {name}p_src 0 v={common}+({difference})/2", f"B{name}n {name}n_src 0 v={common}-({difference})/2",
            f"R{name}p {name}p_src inp 1k", f"R{name}n {name}n_src inn 1k", "Cinp inp 0 15f", "Cinn inn 0 15f"]


def gate_instance(corner, ck, en, rstn, out, lvl="lvl", name="Xgate"):
    """The gate by the port list of the netlist, so that a gate with the lvl output fits as well. lvl then gets a
    logic load."""
    ports = lane.subckt_ports(corner.netlist, "gate")
    nodes = {"ck": ck, "en": en, "rstn": rstn, "out": out, "lvl": lvl, "vdd": "vcore", "vss": "0"}
    unknown = [port for port in ports if port not in nodes]
    if unknown:
        raise BlockError(f"the gate has ports {', '.join(unknown)} that no deck connects")
    lines = [f"{name} {' '.join(nodes[port] for port in ports)} gate"]
    if "lvl" in ports:
        lines.append(f"{name}_lvl_load {lvl} vcore 0 logic_load")
    return lines


def memory_driver(corner, name, pad, changes, initial=0, enable=(), enabled=1):
    """A memory-die driver on pad. Its data input follows changes (time, level) from initial, and its enable
    follows enable from enabled, both logic through LOGIC_OHMS. The data input node is name_d."""
    return [*lane.logic(f"{name}d", f"{name}_d", lane.steps(changes, initial), corner.vdd),
            *lane.logic(f"{name}oe", f"{name}_oe", lane.steps(enable, enabled), corner.vdd),
            f"X{name} {name}_d {name}_oe {pad} mvio mvdd 0 memdrv"]


def data_channel(corner, near=0):
    """The DQ line between its neighbours with pads at both ends and the controller's own DQ driver held off, as
    in the transistor lane. The neighbours' near-end drivers are off, or drive low when near is 1."""
    lines = ["Xdq_line nbr_a dq nbr_c far_a far_dq far_c chan3",
             "Xpre_dq 0 0 pu_dq pd_dq vcore 0 predrv", "Xdrv_dq pu_dq pd_dq dq vio 0 drv"]
    for node in ("dq", "nbr_a", "nbr_c"):
        lines.append(f"Xpad_{node} {node} vio 0 pad")
    for node in ("far_dq", "far_a", "far_c"):
        lines.append(f"Xpad_{node} {node} mvio 0 pad")
    for side in ("a", "c"):
        lines += memory_driver(corner, f"near_{side}", f"nbr_{side}", [], 0, (), near)
    return lines


# TRIM TABLE
# Both samplers search their thresholds at once by successive approximation, sampler R on the rising clock
# edges and sampler F on the falling ones. The input shows the R search value around each rising edge and the
# F value around each falling edge. After each decision a window moves the sampler's own value by its step
# against the decision, and at the end of a code's search by the expected trim step to the next code.

TRIM_ORDER = [*range(31, 15, -1), *range(0, 16)]    # code numbers from -15 to +15, by threshold
TRIM_PERIOD = 1e-9
TRIM_FIRST = 3e-9       # first R decision of the search; two earlier ones settle the samplers
TRIM_WIDE = (10, 96e-3) # decisions and span of the first code's search, from 0 V
TRIM_NARROW = (5, 4e-3) # the same for each later code, from the last threshold plus TRIM_STEP
TRIM_STEP = 3.2e-3
WINDOW = (0.55e-9, 0.74e-9, 10e-12)   # integration after each decision: start, stop, edge


@dataclasses.dataclass(frozen=True)
class SearchTiming:
    first: float = TRIM_FIRST
    period: float = TRIM_PERIOD
    window: tuple = WINDOW
    mux: tuple = (-TRIM_PERIOD / 4, TRIM_PERIOD / 4)    # input shows the R value from, to, about each R decision
    code_delay: float = 0.6e-9      # from a sampler's decision to its next code, inside its reset phase


TRIM_TIMING = SearchTiming()


@dataclasses.dataclass
class Search:
    segments: list         # (code number, first decision, decisions, first step, jump after it)

    @classmethod
    def make(cls, order=TRIM_ORDER, wide=TRIM_WIDE, narrow=TRIM_NARROW, step=TRIM_STEP):
        segments, first = [], 0
        for index, number in enumerate(order):
            count, span = wide if index == 0 else narrow
            following = order[index + 1] if index + 1 < len(order) else None
            jump = 0.0 if following is None or {number, following} == {16, 0} else step
            segments.append((number, first, count, span / 2, jump))
            first += count
        return cls(segments)

    @property
    def decisions(self):
        _, first, count, _, _ = self.segments[-1]
        return first + count

    def steps(self):
        """Step and jump of every decision, in decision order."""
        steps, jumps = [], []
        for _, _, count, step, jump in self.segments:
            steps += [step / 2 ** k for k in range(count)]
            jumps += [0.0] * (count - 1) + [jump]
        return np.array(steps), np.array(jumps)


def decision_time(k, sampler, timing=TRIM_TIMING):
    return timing.first + k * timing.period + (timing.period / 2 if sampler == "f" else 0.0)


def search_sources(corner, search, timing=TRIM_TIMING):
    return [*search_values(corner, search, timing), *search_codes(corner, search, timing)]


def search_values(corner, search, timing=TRIM_TIMING):
    """The search values v(sr) and v(sf), and v(mux), 1 where the input is to show v(sr)."""
    steps, jumps = search.steps()
    start, stop, edge = timing.window
    area = stop - start - edge
    count = search.decisions

    # INPUT MULTIPLEX
    rising = [decision_time(k, "r", timing) for k in range(-2, count)]
    around = [(time + timing.mux[0], time + timing.mux[1], 1.0) for time in rising]
    lines = [f"Vmux mux 0 {lane.stimulus.pwl(trapezoids(around, 20e-12))}"]

    # INTEGRATORS
    # The current moves the value by the step against the decision (q high: down), plus the jump, per window.
    for sampler in ("r", "f"):
        opened = [decision_time(k, sampler, timing) + start for k in range(count)]
        step_windows = [(time, time + stop - start, step) for time, step in zip(opened, steps)]
        jump_windows = [(time, time + stop - start, jump) for time, jump in zip(opened, jumps) if jump]
        decision = f"(1-2*v(q{sampler})/{corner.vdd:.6g})"
        lines += [f"Vstep_{sampler} step_{sampler} 0 {lane.stimulus.pwl(trapezoids(step_windows, edge))}",
                  f"Vjump_{sampler} jump_{sampler} 0 {lane.stimulus.pwl(trapezoids(jump_windows, edge))}",
                  f"Cs{sampler} s{sampler} 0 1p", f"Rs{sampler} s{sampler} 0 1g",
                  f"Bs{sampler} 0 s{sampler} i=1p/{area:.6e}*(v(step_{sampler})*{decision}+v(jump_{sampler}))"]
    return lines


def search_codes(corner, search, timing=TRIM_TIMING):
    """Both samplers' trim inputs, each code held over its segment of the search. A sampler takes the code of
    its next decision in its reset phase."""
    lines = []
    for sampler in ("r", "f"):
        for bit in range(5):
            changes = []
            for number, first, _, _, _ in search.segments:
                if first > 0:
                    changes.append((decision_time(first - 1, sampler, timing) + timing.code_delay,
                                    trim_bits(number)[bit]))
            initial = trim_bits(search.segments[0][0])[bit]
            lines += lane.logic(f"trim_{sampler}{bit}", f"trim_{sampler}{bit}", lane.steps(changes, initial),
                                corner.vdd)
    return lines


def trim_deck(corner, search):
    lines = [f"aargate trim table at {corner.name}", *includes(corner, "loads"), "Vvdd vcore 0 {vdd}",
             *clock_pair("ck", "ck", "ckb", TRIM_PERIOD, TRIM_PERIOD),
             *sampler_instance("inp inn", "ck ckb"), *sampler_source("in", "v(mux)*v(sr)+(1-v(mux))*v(sf)"),
             *search_sources(corner, search)]
    saved = ["v(sr)", "v(sf)", "v(ck)", "v(qr)", "v(qf)"]
    lines += transient(20e-12, decision_time(search.decisions, "f") + 0.2e-9, "trim.txt", saved)
    return lines, saved


def trim_table(search, t, values, timing=TRIM_TIMING, limited=None):
    """Threshold of each sampler at each code number, keyed (sampler, number), from the sampler's search value
    after the last decision at that code, values being {"r": v(sr), "f": v(sf)}. A search that ends at the edge
    of its reach has failed, unless limited is a set, which then collects the keys of such searches."""
    table = {}
    for sampler, wave in values.items():
        start_value = 0.0
        for number, first, count, step, jump in search.segments:
            last = first + count - 1
            after = measure.values_at(t, wave, [decision_time(last, sampler, timing) + timing.window[1] + 5e-12])[0]
            threshold = after - jump
            reach = 2 * step * (1 - 0.5 ** count)
            if abs(threshold - start_value) >= reach - 1e-6 and limited is not None:
                limited.add((sampler, number))
            elif abs(threshold - start_value) >= reach - 1e-6:
                raise BlockError(f"trim {sampler} code {number}: the search ran to the edge of its reach "
                                 f"({(threshold - start_value) * 1e3:+.2f} mV of {reach * 1e3:.2f} mV)")
            table[(sampler, number)] = threshold
            start_value = after
    return table


# DELAY-LINE TABLE
# The gate (enable high) drives the delay line as in the slice, and the sampler pair and a small load for the
# demux clock input load its outputs. Each code gets a slot: the selects change at its start, and after a
# settling nanosecond a short burst of 1 GHz pulses follows, of which the last is measured. The first pulse
# after a long low leaves the line narrower than the pulses of a burst (a first-edge effect that grows along
# the line), so the measured pulse has two before it from code LONG_BURST_CODE up. Below that code the second
# pulse lies within 0.15 ps of the fifth at ss. The slot is long enough that the burst leaves the line before
# the selects change again.

DELAY_SLOT = 5.5e-9
DELAY_SETTLE = 1e-9
LONG_BURST_CODE = 32
DELAY_PARTS = 4         # decks the code range is split into, run side by side


def delay_pulses(code):
    return 3 if code >= LONG_BURST_CODE else 2


def delay_parts(parts=DELAY_PARTS):
    """The codes of each delay deck, in order: CODES split into parts of nearly equal length."""
    edges = [round(k * CODES / parts) for k in range(parts + 1)]
    return [range(low, high) for low, high in zip(edges, edges[1:])]


def delay_deck(corner, codes=range(CODES), name="delay"):
    """The table's deck for a run of consecutive codes. Selects below the first code are high from the start, so
    the first slot of a part starts from the operating point as the first slot of code 0 does."""
    first = codes[0]
    sels = " ".join(f"sel{k}" for k in range(SELECTS))
    rises = [index * DELAY_SLOT + DELAY_SETTLE + pulse * 1e-9
             for index, code in enumerate(codes) for pulse in range(delay_pulses(code))]
    lines = [f"aargate delay-line table at {corner.name}, codes {first} to {codes[-1]}", *includes(corner, "loads"),
             "Vvdd vcore 0 {vdd}",
             *gate_instance(corner, "strobe", "en", "rstn", "gated"), f"Xdline gated ck ckb {sels} vcore 0 dline",
             *sampler_instance("inp inn", "ck ckb"), "Xload_ck ck vcore 0 small_load", *sampler_source("in", "0.1"),
             *static_trims(corner), *static("en", "en", corner.vdd), *static("rstn", "rstn", corner.vdd),
             f"Vstrobe strobe_src 0 {lane.stimulus.pwl(pulse_points(rises, corner.vdd))}",
             f"Rstrobe strobe_src strobe {lane.CLOCK_OHMS}"]
    for bit in range(SELECTS):
        changes = [((bit - first + 1) * DELAY_SLOT, 1)] if bit >= first else []
        lines += lane.logic(f"sel{bit}", f"sel{bit}", lane.steps(changes, int(bit < first)), corner.vdd)
    saved = ["v(gated)", "v(ck)"]
    lines += transient(50e-12, len(codes) * DELAY_SLOT, f"{name}.txt", saved, TIMING_OPTIONS)
    return lines, saved


def slot_delays(t, start_wave, end_wave, level, slot, pulses):
    """Rise and fall delays of the last pulse of each slot, from start_wave to end_wave crossing level, where
    slot k holds pulses[k] pulses. Within a slot the k-th crossing of a direction at the start is paired with
    the k-th at the end, so an edge still in the line can't be taken for the measured one."""
    table = {"rise": [], "fall": []}
    for name, direction in (("rise", +1), ("fall", -1)):
        starts = measure.crossings(t, start_wave, level, direction)
        ends = measure.crossings(t, end_wave, level, direction)
        for index, expected in enumerate(pulses):
            low, high = index * slot, (index + 1) * slot
            inside_start = starts[(starts >= low) & (starts < high)]
            inside_end = ends[(ends >= low) & (ends < high)]
            if inside_start.size != expected or inside_end.size != expected:
                raise BlockError(f"slot {index}: {inside_start.size} {name} edges in and {inside_end.size} out, "
                                 f"{expected} expected")
            delay = inside_end[-1] - inside_start[-1]
            if delay <= 0:
                raise BlockError(f"slot {index}: the {name} edge leaves before it enters")
            table[name].append(delay)
    return {name: np.array(values) for name, values in table.items()}


def delay_table(corner, data, codes=range(CODES)):
    return slot_delays(data["time"], data["v(gated)"], data["v(ck)"], corner.vdd / 2, DELAY_SLOT,
                       [delay_pulses(code) for code in codes])


# READ PROBE
# The memory die drives DQ through the coupled channel into dqdly (cal open, vref from its cell), with the
# sampler pair as the load. Its clocks are held (ck low), so the tables hold no kickback. Four steps follow one
# another, each after the last has settled: DQ rising from a long low, DQ falling, and then, with DQ held low,
# neighbour A rising and falling. Neighbour C is driven low throughout.

STEP_DT = 10e-12
STEP_LENGTH = 4e-9      # between steps
STEP_TABLE = 3.5e-9
STEP_FIRST = 1e-9
STEP_NAMES = ("dq_rise", "dq_fall", "xt_rise", "xt_fall")


def step_times():
    return {name: STEP_FIRST + index * STEP_LENGTH for index, name in enumerate(STEP_NAMES)}


def read_deck(corner):
    times = step_times()
    lines = [f"aargate read probe at {corner.name}", *includes(corner, "channel", "memdrv", "loads"), *supplies(),
             *data_channel(corner), "Xvref vref bias_hi bias_lo vio 0 vref", *static("cal", "cal", 0.0),
             "Xdly dq vref cal dly_p dly_n vcore 0 dqdly", *sampler_instance("dly_p dly_n", "ck ckb"),
             *static("ck", "ck", 0.0), *static("ckb", "ckb", corner.vdd), *static_trims(corner),
             *memory_driver(corner, "mem_dq", "far_dq", [(times["dq_rise"], 1), (times["dq_fall"], 0)]),
             *memory_driver(corner, "mem_a", "far_a", [(times["xt_rise"], 1), (times["xt_fall"], 0)]),
             *memory_driver(corner, "mem_c", "far_c", [])]
    saved = ["v(dly_p)", "v(dly_n)", "v(mem_dq_d)", "v(mem_a_d)"]
    lines += transient(STEP_DT, STEP_FIRST + len(STEP_NAMES) * STEP_LENGTH, "read.txt", saved)
    return lines, saved


def step_table(t, response, launch, length, dt, settle=0.5e-9, tolerance=0.5e-3):
    """The response after launch on a grid of dt, relative to its mean over the 200 ps before launch. The last
    settle of the table must stay within tolerance of its end, or the table is too short."""
    before = (t >= launch - 200e-12) & (t <= launch)
    if np.count_nonzero(before) < 2:
        raise BlockError(f"no points before the step at {launch:.4g} s")
    grid = launch + np.arange(int(round(length / dt))) * dt
    table = measure.values_at(t, response, grid) - float(np.mean(response[before]))
    tail = table[grid >= grid[-1] - settle]
    if np.max(np.abs(tail - table[-1])) > tolerance:
        raise BlockError(f"the step at {launch:.4g} s has not settled: it moves {np.ptp(tail) * 1e3:.2f} mV in the "
                         f"last {settle * 1e12:.0f} ps of its table")
    return table


def launch_time(t, logic, level, near):
    """The 50% crossing of a driver's logic input nearest to the time it was scheduled."""
    found = measure.crossings(t, logic, level)
    if found.size == 0 or np.min(np.abs(found - near)) > 200e-12:
        raise BlockError(f"the driver input does not cross near {near:.4g} s")
    return float(found[np.argmin(np.abs(found - near))])


def read_tables(corner, data):
    t = data["time"]
    difference = data["v(dly_p)"] - data["v(dly_n)"]
    times = step_times()
    rest = (t >= 0.5e-9) & (t <= STEP_FIRST - 0.1e-9)
    result = {"dq_rest": float(np.mean(difference[rest]))}
    for name in STEP_NAMES:
        logic = data["v(mem_dq_d)"] if name.startswith("dq") else data["v(mem_a_d)"]
        launch = launch_time(t, logic, corner.vdd / 2, times[name])
        result[name] = step_table(t, difference, launch, STEP_TABLE, STEP_DT)
    return result


# STROBE PATH
# The memory die drives the strobe pair from high impedance: a preamble, a short burst and a postamble, then
# release. strx (idle bias from vref), the gate (enable high) and the delay line at code 0 follow, the line with
# logic loads for the samplers, which the delay-line table carries. The idle level comes from the operating point
# before the drivers turn on.

STROBE_ON = 2e-9
STROBE_BURST = 4e-9
STROBE_EDGES = 8
STROBE_RELEASE = STROBE_BURST + STROBE_EDGES * lane.UI + lane.POSTAMBLE
STROBE_IDLE = 16e-9     # after release, past the return's zero crossing at every corner


def strobe_deck(corner):
    sels = " ".join(f"sel{k}" for k in range(SELECTS))
    toggles = [(STROBE_BURST + k * lane.UI, (k + 1) % 2) for k in range(STROBE_EDGES)]
    lines = [f"aargate strobe path at {corner.name}", *includes(corner, "channel", "memdrv", "loads"), *supplies(),
             "Xdqs_t_line dqs_t far_dqs_t chan1", "Xdqs_c_line dqs_c far_dqs_c chan1",
             "Xvref vref bias_hi bias_lo vio 0 vref", "Xrx dqs_t dqs_c strobe bias_hi bias_lo vcore 0 strx",
             *gate_instance(corner, "strobe", "en", "rstn", "gated"), f"Xdline gated ck ckb {sels} vcore 0 dline",
             "Xload_ck ck vcore 0 logic_load", "Xload_ckb ckb vcore 0 logic_load", *static("en", "en", corner.vdd),
             *lane.logic("rstn", "rstn", lane.steps([(1e-9, 1)], 0), corner.vdd)]
    for bit in range(SELECTS):
        lines += static(f"sel{bit}", f"sel{bit}", 0.0)
    for pad in ("dqs_t", "dqs_c"):
        lines += [f"Xpad_{pad} {pad} vio 0 pad", f"Xpad_far_{pad} far_{pad} mvio 0 pad",
                  f"Xpre_{pad} 0 0 pu_{pad} pd_{pad} vcore 0 predrv", f"Xdrv_{pad} pu_{pad} pd_{pad} {pad} vio 0 drv"]
    enable = [(STROBE_ON, 1), (STROBE_RELEASE, 0)]
    lines += memory_driver(corner, "mem_t", "far_dqs_t", toggles, 0, enable, 0)
    lines += memory_driver(corner, "mem_c", "far_dqs_c", [(time, 1 - level) for time, level in toggles], 1, enable, 0)
    saved = ["v(dqs_t)", "v(dqs_c)", "v(strobe)", "v(gated)", "v(mem_t_d)", "v(mem_t_oe)"]
    lines += transient(20e-12, STROBE_RELEASE + STROBE_IDLE, "strobe.txt", saved, TIMING_OPTIONS)
    return lines, saved


def paired_delays(starts, ends, what, longest=lane.UI):
    try:
        return measure.delays(starts, ends, longest)
    except measure.MeasureError as error:
        raise BlockError(f"{what}: {error}") from None


def idle_return(t, difference, release, idle, swing):
    """The zero crossing of the strobe pair after release and the time constant that an exponential from
    -swing at release towards idle needs to cross zero at that time."""
    if idle <= 0:
        raise BlockError(f"the idle strobe difference is {idle * 1e3:.1f} mV; a return to it never crosses zero")
    if swing <= 0:
        raise BlockError(f"the driven strobe swing is {swing * 1e3:.1f} mV")
    rising = measure.crossings(t, difference, 0.0, +1)
    later = rising[rising > release]
    if later.size == 0:
        raise BlockError(f"the strobe pair does not cross zero within {(t[-1] - release) * 1e9:.1f} ns of release")
    crossing = float(later[0]) - release
    return crossing, crossing / np.log((idle + swing) / idle)


def strobe_figures(corner, data):
    t = data["time"]
    half = corner.vdd / 2
    difference = data["v(dqs_t)"] - data["v(dqs_c)"]
    release = launch_time(t, data["v(mem_t_oe)"], half, STROBE_RELEASE)
    figures = {}
    for name, direction in (("rise", +1), ("fall", -1)):
        logic = measure.crossings(t, data["v(mem_t_d)"], half, direction)
        logic = logic[(logic > STROBE_BURST - lane.UI) & (logic < release)]
        if logic.size != STROBE_EDGES // 2:
            raise BlockError(f"the strobe driver input shows {logic.size} {name} edges, {STROBE_EDGES // 2} expected")
        pad = logic + paired_delays(logic, measure.crossings(t, difference, 0.0, direction), f"pad {name}")
        receiver = pad + paired_delays(pad, measure.crossings(t, data["v(strobe)"], half, direction), f"strx {name}")
        gated = receiver + paired_delays(receiver, measure.crossings(t, data["v(gated)"], half, direction),
                                         f"gate {name}")
        figures[f"dqs_pad_{name}"] = float(np.mean(pad - logic))
        figures[f"strx_{name}"] = float(np.mean(receiver - pad))
        figures[f"gate_{name}"] = float(np.mean(gated - receiver))
    before = (t >= 0.3e-9) & (t <= STROBE_ON - 0.2e-9)
    driven = (t >= STROBE_ON + 0.2e-9) & (t <= release)
    figures["idle"] = float(np.mean(difference[before]))
    figures["swing"] = float(np.max(np.abs(difference[driven])))
    figures["idle_crossing"], figures["idle_tau"] = idle_return(t, difference, release, figures["idle"], figures["swing"])
    return figures


# PHASE SEARCH
# A trial places one edge at a phase from another and sees whether it took effect. The phases are searched in
# two rounds, coarse over the whole plausible range and then fine inside the bracket that the first round found.

TRIAL_FIRST = 2e-9
FINE_STEPS = 10


def boundary(phases, effects, what):
    """The phase between the largest one without effect and the smallest one with it. Effect must grow with the
    phase, and both outcomes must be present."""
    order = np.argsort(phases)
    phases, effects = np.asarray(phases)[order], np.asarray(effects, dtype=bool)[order]
    if effects.all() or not effects.any():
        raise BlockError(f"{what}: every trial {'took' if effects.all() else 'missed'} effect, so the boundary lies "
                         f"outside {phases[0] * 1e12:.1f} to {phases[-1] * 1e12:.1f} ps")
    first = int(np.argmax(effects))
    if not effects[first:].all():
        raise BlockError(f"{what}: the outcome is not monotone in the phase ({effects.astype(int).tolist()})")
    return phases[first - 1], phases[first]


def two_round_search(corner, name, deck, measure_trials, kinds, phases):
    """Run deck over the coarse phases for each kind, then over FINE_STEPS phases inside each bracket found, and
    return the boundary of each kind (midpoint of the measured phases that bracket it) and the runs."""
    coarse = {kind: phases for kind in kinds}
    runs = [simulate(corner, f"{name}_coarse", *deck(corner, coarse, f"{name}_coarse"))]
    found = measure_trials(runs[0].data, coarse)
    fine = {}
    for kind in kinds:
        scheduled, (phases, effects) = coarse[kind], found[kind]
        low, high = boundary(phases, effects, f"{name} {kind}, coarse")
        below = scheduled[int(np.argmin(np.abs(phases - low)))]
        above = scheduled[int(np.argmin(np.abs(phases - high)))]
        fine[kind] = np.linspace(below, above, FINE_STEPS + 2)[1:-1]
    runs.append(simulate(corner, f"{name}_fine", *deck(corner, fine, f"{name}_fine")))
    refined = measure_trials(runs[1].data, fine)
    result = {}
    for kind in kinds:
        phases = np.concatenate([found[kind][0], refined[kind][0]])
        effects = np.concatenate([found[kind][1], refined[kind][1]])
        result[kind] = float(np.mean(boundary(phases, effects, f"{name} {kind}")))
    return result, runs


# GATE SETUP
# Each pair of trials takes 4 ns: an opening trial, in which the enable rises ahead of an isolated strobe pulse
# at the gate's ck, and a closing trial, in which it falls ahead of the next one. A trial took effect when the
# pulse passed (opening) or was blocked (closing).

TRIAL_PAIR = 4e-9
SETUP_PHASES = np.arange(0.0, 301e-12, 25e-12)


def setup_strobes(count):
    """Scheduled strobe pulses of count trial pairs, the opening trial first in each pair."""
    return [TRIAL_FIRST + index * TRIAL_PAIR + half * TRIAL_PAIR / 2 for index in range(count) for half in (0, 1)]


def setup_deck(corner, phases, name="setup"):
    strobes, changes = setup_strobes(len(phases["open"])), []
    for index, (opening, closing) in enumerate(zip(phases["open"], phases["close"])):
        changes += [(strobes[2 * index] - opening, 1), (strobes[2 * index + 1] - closing, 0)]
    sels = " ".join(f"sel{k}" for k in range(SELECTS))
    lines = [f"aargate gate setup at {corner.name}", *includes(corner, "loads"), "Vvdd vcore 0 {vdd}",
             *gate_instance(corner, "strobe", "en", "rstn", "gated"), f"Xdline gated ck ckb {sels} vcore 0 dline",
             "Xload_ck ck vcore 0 logic_load", "Xload_ckb ckb vcore 0 logic_load", *static("rstn", "rstn", corner.vdd),
             f"Vstrobe strobe_src 0 {lane.stimulus.pwl(pulse_points(strobes, corner.vdd))}",
             f"Rstrobe strobe_src strobe {lane.CLOCK_OHMS}",
             f"Ven en_src 0 {lane.stimulus.pwl(level_points(changes, corner.vdd))}", f"Ren en_src en {lane.LOGIC_OHMS}"]
    for bit in range(SELECTS):
        lines += static(f"sel{bit}", f"sel{bit}", 0.0)
    saved = ["v(strobe)", "v(en)", "v(gated)"]
    lines += transient(20e-12, TRIAL_FIRST + len(phases["open"]) * TRIAL_PAIR, f"{name}.txt", saved)
    return lines, saved


def trial_outcomes(t, strobe, control, output, level, strobes, kinds):
    """For each strobe pulse scheduled at strobes, the measured phase (strobe rising crossing less the control
    crossing of the trial's direction next to it) and whether the trial took effect: for "open" the pulse passed
    to output, for "close" it was blocked."""
    rises = measure.crossings(t, strobe, level, +1)
    passed_at = measure.crossings(t, output, level, +1)
    phases, effects = [], []
    for scheduled, kind in zip(strobes, kinds):
        near = rises[np.abs(rises - scheduled) < 100e-12]
        if near.size != 1:
            raise BlockError(f"the strobe pulse scheduled at {scheduled:.4g} s shows {near.size} rising crossings")
        edge = float(near[0])
        direction = +1 if kind == "open" else -1
        controls = measure.crossings(t, control, level, direction)
        controls = controls[np.abs(controls - edge) < 0.6e-9]
        if controls.size != 1:
            raise BlockError(f"the {kind} trial at {edge:.4g} s shows {controls.size} control edges near it")
        passed = bool(np.any((passed_at > edge) & (passed_at < edge + lane.UI)))
        phases.append(edge - float(controls[0]))
        effects.append(passed if kind == "open" else not passed)
    return np.array(phases), np.array(effects)


def setup_outcomes(corner, data, count):
    measured, effects = trial_outcomes(data["time"], data["v(strobe)"], data["v(en)"], data["v(gated)"],
                                       corner.vdd / 2, setup_strobes(count), ["open", "close"] * count)
    return {kind: (measured[offset::2], effects[offset::2]) for offset, kind in enumerate(("open", "close"))}


def gate_setup(corner):
    return two_round_search(corner, "setup", setup_deck,
                            lambda data, phases: setup_outcomes(corner, data, len(phases["open"])), ("open", "close"),
                            SETUP_PHASES)


# GATE MINIMUM LOW
# Each trial takes 4 ns: a long strobe low with the enable low leaves 0 in the latch, the enable rises while the
# strobe is high, and the strobe then goes low for the trial's width and rises. The trial took effect when that
# rise passed, so the boundary is the shortest low in which the latch takes a standing enable. The latch opens
# only once the clock has passed the gate's clock inverters, so this is far longer than the setup.

LOW_TRIAL = 4e-9
LOW_WIDTHS = np.arange(50e-12, 551e-12, 50e-12)


def low_falls(count):
    """Scheduled falls of the short lows of count trials."""
    return [TRIAL_FIRST + index * LOW_TRIAL + 2e-9 for index in range(count)]


def low_deck(corner, phases, name="low"):
    strobe_changes, enable_changes = [(TRIAL_FIRST - 1.5e-9, 1)], []
    for fall, width in zip(low_falls(len(phases["low"])), phases["low"]):
        strobe_changes += [(fall - 2e-9, 0), (fall - 1e-9, 1), (fall, 0), (fall + width, 1)]
        enable_changes += [(fall - 0.7e-9, 1), (fall + width + 0.6e-9, 0)]
    sels = " ".join(f"sel{k}" for k in range(SELECTS))
    lines = [f"aargate gate minimum low at {corner.name}", *includes(corner, "loads"), "Vvdd vcore 0 {vdd}",
             *gate_instance(corner, "strobe", "en", "rstn", "gated"), f"Xdline gated ck ckb {sels} vcore 0 dline",
             "Xload_ck ck vcore 0 logic_load", "Xload_ckb ckb vcore 0 logic_load", *static("rstn", "rstn", corner.vdd),
             f"Vstrobe strobe_src 0 {lane.stimulus.pwl(level_points(strobe_changes, corner.vdd, lane.CLOCK_EDGE))}",
             f"Rstrobe strobe_src strobe {lane.CLOCK_OHMS}",
             f"Ven en_src 0 {lane.stimulus.pwl(level_points(enable_changes, corner.vdd))}",
             f"Ren en_src en {lane.LOGIC_OHMS}"]
    for bit in range(SELECTS):
        lines += static(f"sel{bit}", f"sel{bit}", 0.0)
    saved = ["v(strobe)", "v(gated)"]
    lines += transient(20e-12, TRIAL_FIRST + len(phases["low"]) * LOW_TRIAL, f"{name}.txt", saved)
    return lines, saved


def low_outcomes(t, strobe, output, level, falls):
    """For each short low scheduled to start at falls, its measured width (strobe crossings at level) and
    whether the rise that ends it passed to output."""
    downs = measure.crossings(t, strobe, level, -1)
    ups = measure.crossings(t, strobe, level, +1)
    passed_at = measure.crossings(t, output, level, +1)
    widths, effects = [], []
    for scheduled in falls:
        fall = downs[np.abs(downs - scheduled) < 100e-12]
        if fall.size != 1:
            raise BlockError(f"the short low scheduled at {scheduled:.4g} s shows {fall.size} falling crossings")
        rise = ups[ups > fall[0]]
        if rise.size == 0 or rise[0] - fall[0] > 1e-9:
            raise BlockError(f"the short low from {fall[0]:.4g} s has no rising crossing within 1 ns")
        widths.append(rise[0] - fall[0])
        effects.append(bool(np.any((passed_at > rise[0]) & (passed_at < rise[0] + lane.UI))))
    return np.array(widths), np.array(effects)


def gate_low(corner):
    def trials(data, phases):
        found = low_outcomes(data["time"], data["v(strobe)"], data["v(gated)"], corner.vdd / 2,
                             low_falls(len(phases["low"])))
        return {"low": found}
    return two_round_search(corner, "low", low_deck, trials, ("low",), LOW_WIDTHS)


# LEVEL FLOP SETUP
# Each pair of trials takes 8 ns. A first enable pulse sets lvl to the strobe's old level, the strobe then
# changes at the gate's ck, and the enable rises again at a phase after that change. The trial took effect when
# lvl took the new level. The strobe rises in the first trial of a pair and falls in the second.

LVL_PAIR = 8e-9
LVL_PHASES = np.arange(-100e-12, 201e-12, 25e-12)


def lvl_deck(corner, phases, name="lvl"):
    strobe_changes, enable_changes = [], []
    for index, (rising, falling) in enumerate(zip(phases["rise"], phases["fall"])):
        base = TRIAL_FIRST + index * LVL_PAIR
        for offset, level, phase in ((0.0, 1, rising), (LVL_PAIR / 2, 0, falling)):
            change = base + offset + 2e-9
            enable_changes += [(base + offset, 1), (base + offset + 1e-9, 0), (change + phase, 1), (change + 1.5e-9, 0)]
            strobe_changes.append((change, level))
    lines = [f"aargate level flop setup at {corner.name}", *includes(corner, "loads"), "Vvdd vcore 0 {vdd}",
             *gate_instance(corner, "strobe", "en", "rstn", "gated", "lvl"), "Xload_gated gated vcore 0 logic_load",
             *static("rstn", "rstn", corner.vdd),
             f"Vstrobe strobe_src 0 {lane.stimulus.pwl(level_points(strobe_changes, corner.vdd, lane.CLOCK_EDGE))}",
             f"Rstrobe strobe_src strobe {lane.CLOCK_OHMS}",
             f"Ven en_src 0 {lane.stimulus.pwl(level_points(enable_changes, corner.vdd))}",
             f"Ren en_src en {lane.LOGIC_OHMS}"]
    saved = ["v(strobe)", "v(en)", "v(lvl)"]
    lines += transient(20e-12, TRIAL_FIRST + len(phases["rise"]) * LVL_PAIR, f"{name}.txt", saved)
    return lines, saved


def lvl_outcomes(corner, data, count):
    t = data["time"]
    half = corner.vdd / 2
    enables = measure.crossings(t, data["v(en)"], half, +1)
    result = {}
    for offset, kind, direction in ((0.0, "rise", +1), (LVL_PAIR / 2, "fall", -1)):
        changes = measure.crossings(t, data["v(strobe)"], half, direction)
        phases, effects = [], []
        for index in range(count):
            scheduled = TRIAL_FIRST + index * LVL_PAIR + offset + 2e-9
            change = changes[np.abs(changes - scheduled) < 0.2e-9]
            enable = enables[np.abs(enables - scheduled) < 0.6e-9]
            if change.size != 1 or enable.size != 1:
                raise BlockError(f"lvl {kind} trial {index}: {change.size} strobe and {enable.size} enable crossings")
            old, new = measure.bits_at(t, data["v(lvl)"], [scheduled - 0.3e-9, scheduled + 1.4e-9], half)
            if old != (0 if direction > 0 else 1):
                raise BlockError(f"lvl {kind} trial {index}: the first enable pulse left lvl at {old}, not at the "
                                 f"strobe's old level")
            phases.append(enable[0] - change[0])
            effects.append(new == (1 if direction > 0 else 0))
        result[kind] = (np.array(phases), np.array(effects))
    return result


def lvl_setup(corner):
    if "lvl" not in lane.subckt_ports(corner.netlist, "gate"):
        raise BlockError("the gate in the netlist has no lvl output, so lvl_setup_ps can't be measured")
    return two_round_search(corner, "lvl", lvl_deck, lambda data, phases: lvl_outcomes(corner, data, len(phases["rise"])),
                            ("rise", "fall"), LVL_PHASES)


# SAMPLER APERTURE
# The sampler pair runs on a 1 GHz bench clock while its input flips between -FLIP_LEVEL and +FLIP_LEVEL with
# a ramp like that of dqdly's output. A set of four trials takes 5 ns: R with a rising input, F falling, F
# rising and R falling, each flip placed at a phase from its own clock crossing. A trial took effect when the
# sampler still decided the old level, so the boundary is the flip time that the sampler sees as its
# sampling instant. Rising and falling flips are averaged, which takes the threshold out.

APERTURE_SET = 5e-9
APERTURE_KINDS = {"r_up": (0.0, +1), "f_down": (1.5e-9, -1), "f_up": (2.5e-9, +1), "r_down": (4e-9, -1)}
FLIP_LEVEL = 60e-3
FLIP_RAMP = 300e-12
APERTURE_PHASES = np.arange(-25e-12, 176e-12, 25e-12)


def aperture_deck(corner, phases, name="aperture"):
    count = len(phases["r_up"])
    points, level = [(0.0, -FLIP_LEVEL)], -FLIP_LEVEL
    for index in range(count):
        for kind, (offset, direction) in APERTURE_KINDS.items():
            flip = TRIAL_FIRST + index * APERTURE_SET + offset + phases[kind][index]
            points += [(flip - FLIP_RAMP / 2, level), (flip + FLIP_RAMP / 2, direction * FLIP_LEVEL)]
            level = direction * FLIP_LEVEL
    lines = [f"aargate sampler aperture at {corner.name}", *includes(corner, "loads"), "Vvdd vcore 0 {vdd}",
             *clock_pair("ck", "ck", "ckb", 1e-9, 1e-9), *sampler_instance("inp inn", "ck ckb"),
             f"Vflip flip 0 {lane.stimulus.pwl(points)}", *sampler_source("in", "v(flip)"), *static_trims(corner)]
    saved = ["v(ck)", "v(inp)", "v(inn)", "v(qr)", "v(qf)"]
    lines += transient(20e-12, TRIAL_FIRST + count * APERTURE_SET, f"{name}.txt", saved)
    return lines, saved


def aperture_outcomes(corner, data, count):
    """Measured phase (pin crossing less clock crossing) and whether the sampler kept the old level, for each
    kind of trial."""
    t = data["time"]
    half = corner.vdd / 2
    difference = data["v(inp)"] - data["v(inn)"]
    result = {}
    for kind, (offset, direction) in APERTURE_KINDS.items():
        sampler = kind[0]
        clocks = measure.crossings(t, data["v(ck)"], half, +1 if sampler == "r" else -1)
        flips = measure.crossings(t, difference, 0.0, direction)
        output = data[f"v(q{sampler})"]
        phases, effects = [], []
        for index in range(count):
            scheduled = TRIAL_FIRST + index * APERTURE_SET + offset
            clock = clocks[np.abs(clocks - scheduled) < 0.2e-9]
            flip = flips[np.abs(flips - scheduled) < 0.4e-9]
            if clock.size != 1 or flip.size != 1:
                raise BlockError(f"aperture {kind} trial {index}: {clock.size} clock and {flip.size} input crossings")
            decided = measure.bits_at(t, output, [clock[0] + 0.8e-9], half)[0]
            phases.append(flip[0] - clock[0])
            effects.append(decided == (0 if direction > 0 else 1))
        result[kind] = (np.array(phases), np.array(effects))
    return result


def sampler_aperture(corner):
    kinds = tuple(APERTURE_KINDS)
    found, runs = two_round_search(corner, "aperture", aperture_deck,
                                   lambda data, phases: aperture_outcomes(corner, data, len(phases["r_up"])), kinds,
                                   APERTURE_PHASES)
    return found, runs


# LAST WORD
# A burst of eight edges reaches the demux, whose dividers are cleared first. The clock stays low after the
# burst, as after a read's postamble. The sampler outputs come from logic sources that change 300 ps after each
# clock edge, as the samplers resolve.

WORD_BURST = 2e-9
WORD_EDGES = 8


def toggles_after(first):
    """A sampler output that changes once a clock period from first, for the word's four decisions."""
    return [(first + k * 1e-9, (k + 1) % 2) for k in range(WORD_EDGES // 2)]


def word_deck(corner):
    words = " ".join(f"word{k}" for k in range(8))
    counts = " ".join(f"edges{k}" for k in range(7))
    lines = [f"aargate last word at {corner.name}", *includes(corner, "loads"), "Vvdd vcore 0 {vdd}",
             *clock_pair("ck", "ck", "ckb", 1e-9, WORD_BURST, count=WORD_EDGES // 2), "Xload_ckb ckb vcore 0 logic_load",
             *lane.logic("qr", "qr", lane.steps(toggles_after(WORD_BURST + 0.3e-9), 0), corner.vdd),
             *lane.logic("qf", "qf", lane.steps(toggles_after(WORD_BURST + 0.8e-9), 0), corner.vdd),
             f"Xdemux qr qf ck rstn {words} wclk {counts} vcore 0 demux",
             *lane.logic("rstn", "rstn", lane.steps([(1e-9, 1)], 0), corner.vdd)]
    for node in (*words.split(), "wclk", *counts.split()):
        lines.append(f"Xload_{node} {node} vcore 0 logic_load")
    saved = ["v(ck)", "v(wclk)"]
    lines += transient(20e-12, WORD_BURST + WORD_EDGES / 2 * 1e-9 + 2.5e-9, "word.txt", saved, TIMING_OPTIONS)
    return lines, saved


def word_delay(corner, data):
    t = data["time"]
    half = corner.vdd / 2
    falls = measure.crossings(t, data["v(ck)"], half, -1)
    rises = measure.crossings(t, data["v(wclk)"], half, +1)
    rises = rises[rises > 1.5e-9]
    if falls.size != WORD_EDGES // 2:
        raise BlockError(f"the demux clock falls {falls.size} times, {WORD_EDGES // 2} expected")
    if rises.size != 1:
        raise BlockError(f"wclk rises {rises.size} times after the reset for one word, once expected")
    if rises[0] < falls[-1]:
        raise BlockError("wclk rises before the last falling clock edge of the word")
    return float(rises[0] - falls[-1])


# LAUNCH
# The last ser2 stage of the write serialiser sends a short write through the predriver, the driver and the
# channel to the memory's pads, and the last stage of the enable serialiser drives the gate's en. Both stages
# run on ck1g. A stage takes d0 and d1 together on a rising clock edge and sends d0 in the high phase and d1 in
# the low phase, so both data inputs come from logic sources that change in the low phase before that edge, as
# the second-level stages do. Both paths are timed from the ck1g crossing that launches each bit.

LAUNCH_FIRST = 2.6e-9   # a rising ck1g crossing
LAUNCH_STREAM = (0, 1, 1, 0, 1, 0, 1, 0)
ENABLE_STREAM = (0, 0, 1, 1, 1, 1, 0, 0)


def last_stage_sources(corner, prefix, stream):
    """d0 and d1 of a last ser2 stage for stream, bit m leaving on the ck1g edge at LAUNCH_FIRST + m UI, and
    zeros after it."""
    changes = {0: [], 1: []}
    for index, bit in enumerate((*stream, 0, 0)):
        changes[index % 2].append((LAUNCH_FIRST + (index - index % 2) * lane.UI - lane.UI / 2, bit))
    return [*lane.logic(f"{prefix}0", f"{prefix}_d0", lane.steps(changes[0], 0), corner.vdd),
            *lane.logic(f"{prefix}1", f"{prefix}_d1", lane.steps(changes[1], 0), corner.vdd)]


def launch_deck(corner):
    lines = [f"aargate launch at {corner.name}", *includes(corner, "channel", "memdrv", "loads"), *supplies(),
             *data_channel(corner, near=1), "Xvref vref bias_hi bias_lo vio 0 vref",
             "Xser w_d0 w_d1 ck1g ck1gb serial vcore 0 ser2", "Xpre serial oe_dq pu pd vcore 0 predrv",
             "Xdrv pu pd dq vio 0 drv", "Xdly dq vref cal dly_p dly_n vcore 0 dqdly",
             *sampler_instance("dly_p dly_n", "ck ckb"), *static("ck", "ck", 0.0), *static("ckb", "ckb", corner.vdd),
             *static_trims(corner), *static("cal", "cal", 0.0), *static("oe_dq", "oe_dq", corner.vdd),
             "Xser_en g_d0 g_d1 ck1g ck1gb en vcore 0 ser2",
             *gate_instance(corner, "strobe", "en", "rstn", "gated"), "Xload_gated gated vcore 0 logic_load",
             *static("strobe", "strobe", 0.0), *static("rstn", "rstn", corner.vdd),
             *last_stage_sources(corner, "w", LAUNCH_STREAM), *last_stage_sources(corner, "g", ENABLE_STREAM),
             *lane.clock("ck1g", "ck1g", "ck1gb")]
    for side, node in (("dq", "far_dq"), ("a", "far_a"), ("c", "far_c")):
        lines += memory_driver(corner, f"mem_{side}", node, [], 0, (), 0)
    saved = ["v(ck1g)", "v(far_dq)", "v(en)"]
    lines += transient(20e-12, LAUNCH_FIRST + (len(LAUNCH_STREAM) + 1) * lane.UI + 0.5e-9, "launch.txt", saved)
    return lines, saved


def launch_delays(t, clock, wave, level, clock_level, bits, first_launch, ui=lane.UI):
    """Delay from the ck1g crossing that launches each changing bit to the crossing of wave at level that it
    causes. bits[k] leaves at first_launch + k ui, and wave must be low before it."""
    if measure.values_at(t, wave, [first_launch])[0] > level:
        raise BlockError(f"the wave is not low when the first bit leaves at {first_launch:.4g} s")
    edges = measure.crossings(t, clock, clock_level)
    crossings = measure.crossings(t, wave, level)
    crossings = crossings[crossings > first_launch]
    delays = {+1: [], -1: []}
    previous = 0
    launches = []
    for index, bit in enumerate(bits):
        if bit != previous:
            nominal = first_launch + index * ui
            near = edges[np.abs(edges - nominal) < ui / 4]
            if near.size != 1:
                raise BlockError(f"no single ck1g crossing near the launch at {nominal:.4g} s")
            launches.append((float(near[0]), +1 if bit else -1))
        previous = bit
    if crossings.size != len(launches):
        raise BlockError(f"{crossings.size} crossings for {len(launches)} launched changes")
    for (launch, direction), crossing in zip(launches, crossings):
        delay = crossing - launch
        if not 0 < delay < 2 * ui:
            raise BlockError(f"a change launched at {launch:.4g} s crosses {delay * 1e12:.0f} ps later")
        delays[direction].append(delay)
    return {direction: np.array(values) for direction, values in delays.items()}


# DRIVER ENABLES
# The slice as it is wired sends a write of two words with oe_dq and oe_dqs launched alongside them, as the logic
# sends them. A driver is on while one of its gates (pu, pd) is high. Its turn-on and turn-off at the gates are
# timed against bit 0 of the first word and the end of the last bit, each carried to the gates by the data's own
# delay there, which the changes inside the burst give. The strobe drivers are timed against the same DQ bits.

DRIVE_WORD = 3
DRIVE_QUIET = 7e-9      # the serialisers' state from the operating point has left by then
DRIVE_STREAM = (1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0)   # ends low, so no data edge meets the turn-off
DQ_GATES = ("v(xslice.xdq.pu)", "v(xslice.xdq.pd)")
DQS_GATES = ("v(xslice.xstrobe.pu_t)", "v(xslice.xstrobe.pd_t)", "v(xslice.xstrobe.pu_c)", "v(xslice.xstrobe.pd_c)")


def drive_first_launch():
    return DRIVE_WORD * lane.CLOCKS["ck250"][0] + lane.LAUNCH


def drive_deck(corner):
    words = len(DRIVE_STREAM) // 8
    stop = drive_first_launch() + len(DRIVE_STREAM) * lane.UI + 1.5e-9
    lines = lane.quiet_lane(corner, f"aargate driver enables at {corner.name}", SELECTS, stop)
    lines += lane.word_sources("w", [f"w{k}" for k in range(8)], np.array(DRIVE_STREAM), DRIVE_WORD, corner.vdd)
    lines += lane.word_sources("g", [f"g{k}" for k in range(8)], np.zeros(8, dtype=int), DRIVE_WORD, corner.vdd)
    for node in ("oe_dq", "oe_dqs"):
        lines += lane.enable_source(node, DRIVE_WORD, words, corner.vdd)
    lines += static("rstn", "rstn", 0.0)
    lines += lane.static_sources(corner, lane.Codes(), 0, SELECTS)
    saved = ["v(ck1g)", *DQ_GATES, *DQS_GATES]
    lines += transient(20e-12, stop, "drive.txt", saved)
    return lines, saved


def data_gate_delays(t, clock, gates, level, clock_level, bits, first_launch, window, ui=lane.UI):
    """Mean delays (rise, fall) from the ck1g crossing that launches each change of bits after bit 0 to the
    crossings of the driver gates (pu, pd) at level that it causes: the rising gate for rise, the falling one
    for fall. Only changes whose UI lies inside window (on, off), while the driver is on, count."""
    edges = measure.crossings(t, clock, clock_level)
    delays = {+1: [], -1: []}
    for index in range(1, len(bits)):
        nominal = first_launch + index * ui
        if bits[index] == bits[index - 1] or not (window[0] < nominal and nominal + ui < window[1]):
            continue
        near = edges[np.abs(edges - nominal) < ui / 4]
        if near.size != 1:
            raise BlockError(f"no single ck1g crossing near the launch at {nominal:.4g} s")
        launch = float(near[0])
        rising, falling = (gates[0], gates[1]) if bits[index] else (gates[1], gates[0])
        for direction, gate in ((+1, rising), (-1, falling)):
            found = measure.crossings(t, gate, level, direction)
            found = found[(found > launch) & (found < launch + ui)]
            if found.size != 1:
                raise BlockError(f"a change launched at {launch:.4g} s gives {found.size} "
                                 f"{'rising' if direction > 0 else 'falling'} gate crossings within 1 UI")
            delays[direction].append(float(found[0]) - launch)
    if not delays[+1]:
        raise BlockError("the burst has no data change after bit 0 while the driver is on")
    return float(np.mean(delays[+1])), float(np.mean(delays[-1]))


def driver_window(t, gates, level, start):
    """First rise and last fall of the driver's on state (any gate above level) after start. The driver must be
    off at start and at the end."""
    on = np.max(np.vstack(gates), axis=0)
    if measure.values_at(t, on, [start])[0] > level:
        raise BlockError(f"the driver is on at {start:.4g} s, before its burst")
    if on[-1] > level:
        raise BlockError("the driver is still on at the end of the run")
    rises = measure.crossings(t, on, level, +1)
    falls = measure.crossings(t, on, level, -1)
    rises, falls = rises[rises > start], falls[falls > start]
    if rises.size == 0 or falls.size == 0:
        raise BlockError("the driver never turns on")
    return float(rises[0]), float(falls[-1])


def drive_timing(corner, data, bits=DRIVE_STREAM, first_launch=None):
    """oe_dq_on, oe_dq_off, oe_dqs_on and oe_dqs_off (s): each driver's turn-on at its gates less the start of
    bit 0 there, and its turn-off less the end of the last bit there. Negative is ahead."""
    first_launch = drive_first_launch() if first_launch is None else first_launch
    t, level = data["time"], corner.vdd / 2
    missing = [name for name in ("v(ck1g)", *DQ_GATES, *DQS_GATES) if name not in data]
    if missing:
        raise BlockError(f"the driver run saved no {', '.join(missing)}")
    windows = {name: driver_window(t, [data[gate] for gate in gates], level, DRIVE_QUIET)
               for name, gates in (("oe_dq", DQ_GATES), ("oe_dqs", DQS_GATES))}
    rise, fall = data_gate_delays(t, data["v(ck1g)"], [data[name] for name in DQ_GATES], level, level, bits,
                                  first_launch, windows["oe_dq"])
    start, end = first_launch + rise, first_launch + len(bits) * lane.UI + fall
    result = {}
    for name, (on, off) in windows.items():
        result[f"{name}_on"], result[f"{name}_off"] = on - start, off - end
    return result


# PARAMETER FILE

TIME_NAMES = ["write_ps", "enable_ps", "oe_dq_on_ps", "oe_dq_off_ps", "oe_dqs_on_ps", "oe_dqs_off_ps",
              "dqs_pad_rise_ps", "dqs_pad_fall_ps", "dqs_swing_mv", "idle_mv", "idle_tau_ps", "strx_rise_ps",
              "strx_fall_ps", "gate_rise_ps", "gate_fall_ps", "gate_setup_ps", "gate_low_ps", "lvl_setup_ps"]


def parameter_names(points):
    names = ["vdd_v", "vddq_v", "temp_c", *TIME_NAMES]
    names += [f"dline_{edge}_ps_{code}" for code in range(CODES) for edge in ("rise", "fall")]
    names += ["aperture_r_ps", "aperture_f_ps"]
    names += [f"trim_{sampler}_mv_{number}" for number in range(32) for sampler in ("r", "f")]
    names += ["word_ps", "dq_rest_mv", "step_dt_ps", "step_points"]
    names += [f"{table}_mv_{k}" for table in ("dq_rise", "dq_fall", "xt_rise", "xt_fall") for k in range(points)]
    return names


def parameter_text(corner, values, points):
    """The parameter file: a header naming the corner, then every name once as 'name value', in the order of
    parameter_names. A missing, extra or non-finite value is an error."""
    names = parameter_names(points)
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise BlockError(f"parameters missing: {', '.join(missing[:5]) or 'none'}; "
                         f"not known: {', '.join(extra[:5]) or 'none'}")
    bad = [name for name in names if not np.isfinite(values[name])]
    if bad:
        raise BlockError(f"parameters that are not finite numbers: {', '.join(bad[:5])}")
    lines = [f"# aargate lane model parameters at corner {corner.name} (vdd {corner.vdd:g} V, vddq {corner.vddq:g} V, "
             f"{corner.temp:g} C), written by benches/blocks.py from the netlists that"
             " signoff supplies (schematics, and the capacitance extraction of the drawn sampler_pair)"]
    for name in names:
        value = values[name]
        lines.append(f"{name} {int(value)}" if name == "step_points" else f"{name} {value:.6g}")
    return "\n".join(lines) + "\n"


# DECK RUNS
# Each returns its parameters (in the file's units), figures to print, and its ngspice runs.

def run_trim(corner):
    search = Search.make()
    run = simulate(corner, "trim", *trim_deck(corner, search))
    table = trim_table(search, run.data["time"], {"r": run.data["v(sr)"], "f": run.data["v(sf)"]})
    values = {f"trim_{sampler}_mv_{number}": threshold * 1e3 for (sampler, number), threshold in table.items()}
    figures = {}
    for sampler in ("r", "f"):
        figures[f"trim_{sampler}_zero_mv"] = values[f"trim_{sampler}_mv_0"]
        figures[f"trim_{sampler}_top_mv"] = values[f"trim_{sampler}_mv_15"]
        figures[f"trim_{sampler}_bottom_mv"] = values[f"trim_{sampler}_mv_31"]
    return values, figures, [run]


def run_delay_part(corner, codes):
    run = simulate(corner, f"delay_{codes[0]}", *delay_deck(corner, codes, f"delay_{codes[0]}"))
    return delay_table(corner, run.data, codes), run


def delay_figures(table):
    """Parameters and printed figures of the whole code range from its rise and fall tables (seconds)."""
    values = {f"dline_{edge}_ps_{code}": table[edge][code] * 1e12 for edge in ("rise", "fall") for code in range(CODES)}
    steps = np.diff(np.concatenate([table["rise"], table["fall"]]).reshape(2, CODES), axis=1) * 1e12
    figures = {"dline_rise_code0_ps": values["dline_rise_ps_0"], "dline_fall_code0_ps": values["dline_fall_ps_0"],
               "dline_span_ps": min(steps.sum(axis=1)), "dline_step_max_ps": steps.max(),
               "dline_step_min_ps": steps.min()}
    return values, figures


def run_read(corner):
    run = simulate(corner, "read", *read_deck(corner))
    tables = read_tables(corner, run.data)
    points = len(tables["dq_rise"])
    values = {"dq_rest_mv": tables["dq_rest"] * 1e3, "step_dt_ps": STEP_DT * 1e12, "step_points": points}
    for name in STEP_NAMES:
        values.update({f"{name}_mv_{k}": value * 1e3 for k, value in enumerate(tables[name])})
    figures = {"dq_rest_mv": values["dq_rest_mv"], "dq_rise_end_mv": tables["dq_rise"][-1] * 1e3,
               "dq_fall_end_mv": tables["dq_fall"][-1] * 1e3,
               "xt_rise_peak_mv": tables["xt_rise"][np.argmax(np.abs(tables["xt_rise"]))] * 1e3,
               "xt_fall_peak_mv": tables["xt_fall"][np.argmax(np.abs(tables["xt_fall"]))] * 1e3}
    return values, figures, [run]


def run_strobe(corner):
    run = simulate(corner, "strobe", *strobe_deck(corner))
    found = strobe_figures(corner, run.data)
    values = {f"{name}_ps": found[name] * 1e12 for name in ("dqs_pad_rise", "dqs_pad_fall", "strx_rise", "strx_fall",
                                                            "gate_rise", "gate_fall")}
    values |= {"dqs_swing_mv": found["swing"] * 1e3, "idle_mv": found["idle"] * 1e3,
               "idle_tau_ps": found["idle_tau"] * 1e12}
    figures = {"idle_crossing_ns": found["idle_crossing"] * 1e9}
    return values, figures, [run]


def run_setup(corner):
    found, runs = gate_setup(corner)
    figures = {"gate_setup_open_ps": found["open"] * 1e12, "gate_setup_close_ps": found["close"] * 1e12}
    return {"gate_setup_ps": 0.5 * (found["open"] + found["close"]) * 1e12}, figures, runs


def run_low(corner):
    found, runs = gate_low(corner)
    return {"gate_low_ps": found["low"] * 1e12}, {}, runs


def run_lvl(corner):
    found, runs = lvl_setup(corner)
    figures = {"lvl_setup_rise_ps": found["rise"] * 1e12, "lvl_setup_fall_ps": found["fall"] * 1e12}
    return {"lvl_setup_ps": 0.5 * (found["rise"] + found["fall"]) * 1e12}, figures, runs


def run_aperture(corner):
    found, runs = sampler_aperture(corner)
    values = {f"aperture_{sampler}_ps": 0.5 * (found[f"{sampler}_up"] + found[f"{sampler}_down"]) * 1e12
              for sampler in "rf"}
    return values, {f"aperture_{kind}_ps": value * 1e12 for kind, value in found.items()}, runs


def run_word(corner):
    run = simulate(corner, "word", *word_deck(corner))
    return {"word_ps": word_delay(corner, run.data) * 1e12}, {}, [run]


def run_launch(corner):
    run = simulate(corner, "launch", *launch_deck(corner))
    t, clock, half = run.data["time"], run.data["v(ck1g)"], corner.vdd / 2
    write = launch_delays(t, clock, run.data["v(far_dq)"], corner.vddq / 2, half, LAUNCH_STREAM, LAUNCH_FIRST)
    enable = launch_delays(t, clock, run.data["v(en)"], half, half, ENABLE_STREAM, LAUNCH_FIRST)
    values = {"write_ps": float(np.mean(np.concatenate([write[+1], write[-1]]))) * 1e12,
              "enable_ps": 0.5 * float(np.mean(enable[+1]) + np.mean(enable[-1])) * 1e12}
    figures = {"write_rise_ps": np.mean(write[+1]) * 1e12, "write_fall_ps": np.mean(write[-1]) * 1e12,
               "enable_rise_ps": np.mean(enable[+1]) * 1e12, "enable_fall_ps": np.mean(enable[-1]) * 1e12}
    return values, figures, [run]


def run_drive(corner):
    run = simulate(corner, "drive", *drive_deck(corner))
    found = drive_timing(corner, run.data)
    values = {f"{name}_ps": value * 1e12 for name, value in found.items()}
    return values, dict(values), [run]


# The delay table is the longest, so its parts go first and the other decks take the slots as they free.
DECKS = {"trim": run_trim, "aperture": run_aperture, "strobe": run_strobe, "read": run_read, "setup": run_setup,
         "word": run_word, "lvl": run_lvl, "low": run_low, "launch": run_launch, "drive": run_drive}


def measure_corner(corner, parallel=4):
    """Every parameter of the corner, the figures to print, and the CPU seconds of each deck. At most parallel
    decks run at once, each ngspice on one thread."""
    values = {"vdd_v": corner.vdd, "vddq_v": corner.vddq, "temp_c": corner.temp}
    figures, cpu, failures = {}, {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        parts = [pool.submit(run_delay_part, corner, codes) for codes in delay_parts()]
        futures = {name: pool.submit(deck, corner) for name, deck in DECKS.items()}
        try:
            found = [future.result() for future in parts]
        except (BlockError, measure.MeasureError, spicerun.SimulationError) as error:
            failures.append(f"delay: {error}")
        else:
            table = {edge: np.concatenate([part[edge] for part, _ in found]) for edge in ("rise", "fall")}
            delay_values, delay_printed = delay_figures(table)
            values |= delay_values
            figures |= delay_printed
            cpu["delay"] = sum(run.cpu for _, run in found)
        for name, future in futures.items():
            try:
                found, printed, runs = future.result()
            except (BlockError, measure.MeasureError, spicerun.SimulationError) as error:
                failures.append(f"{name}: {error}")
                continue
            values |= found
            figures |= printed
            cpu[name] = sum(run.cpu for run in runs)
    if failures:
        raise BlockError("; ".join(failures))
    return values, figures, cpu


def write_parameters(corner, path=None):
    """Measure the corner and write its parameter file (params.txt in the run folder unless path is given)."""
    values, figures, cpu = measure_corner(corner)
    path = Path(path) if path else corner.folder / "params.txt"
    path.write_text(parameter_text(corner, values, int(values["step_points"])))
    return path, values, figures, cpu


def main():
    corner = Corner.from_environment()
    path, values, figures, cpu = write_parameters(corner)
    print(f"blocks: parameters of {corner.name} in {path}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.3g}")
    print(f"cpu_s = {sum(cpu.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, measure.MeasureError, spicerun.SimulationError) as error:
        print(f"blocks failed: {error}", file=sys.stderr)
        sys.exit(1)
