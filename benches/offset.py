import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import blocks, lane, measure, spicerun, training, verilate

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.txt"
BENCH_SV = ROOT / "benches" / "sv" / "offset_cal_bench.sv"
SAMPLERS = ("r", "f")
CODE_NUMBERS = range(32)
MODEL_SEED = 1
LANE_PIN = 0            # the slice that the transistors stand for


class OffsetError(RuntimeError):
    """A run that failed, or a result that could not be read."""


# SOURCES
# dq and ref are driven from the bench through SOURCE_OHMS each, the output impedance of vref, with the cal
# switch closed between them, so dqdly sees its own offset as in calibration and the bench can still move its
# input. The source difference comes from the DC sweep in the transfer run and from the search value, taken
# through the inverse of that transfer, in the search runs.

SOURCE_OHMS = 1000
SWEEP = (-0.6, 0.6, 0.03)       # source difference: from, to, step (V); dqdly limits well inside it
PROBE_STEP = 0.05               # source difference of the settling probe (V), about 15 mV at the samplers
PROBE_AT = 0.5e-9
PROBE_LENGTH = 4e-9
SETTLE_FRACTION = 5e-3


def drive(corner, difference):
    common = corner.vddq / 2
    return [f"Bdq dq_src 0 v={common:.6g}+({difference})/2", f"Bref ref_src 0 v={common:.6g}-({difference})/2",
            f"Rdq dq_src dq {SOURCE_OHMS}", f"Rref ref_src ref {SOURCE_OHMS}"]


def devices():
    """dqdly with its outputs on the sampler pair, and the logic loads on the samplers' outputs. Every deck of a
    seed has these instances first and in this order, so that each ngspice run draws the same mismatch."""
    return ["Xdly dq ref cal dly_p dly_n vcore 0 dqdly", *blocks.sampler_instance("dly_p dly_n", "ck ckb")]


def head(corner, title):
    return [f"aargate {title} at {corner.name}, seed {seed()}", *blocks.includes(corner, "loads"), *devices(),
            "Vvdd vcore 0 {vdd}", *blocks.static("cal", "cal", corner.vdd)]


def control(table, saved, stop, tmax, extra=()):
    return [".options klu", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
            f"tran {tmax:.4e} {stop:.6e} 0 {tmax:.4e}", f"wrdata {table} {' '.join(saved)}", *extra, ".endc", ".end"]


# TRANSFER RUN
# The DC sweep of the source difference, and a small step of it with the sampler clocks held, from which the
# search takes the time that dqdly needs to settle.

def transfer_deck(corner):
    low, high, step = SWEEP
    probe = lane.stimulus.pwl([(0.0, 0.0), (PROBE_AT, 0.0), (PROBE_AT + 20e-12, PROBE_STEP)])
    lines = [*head(corner, "dqdly transfer with the cal switch closed"), *blocks.static("ck", "ck", 0.0),
             *blocks.static("ckb", "ckb", corner.vdd), *blocks.static_trims(corner), "Vsweep sweep 0 0",
             f"Vprobe probe 0 {probe}", *drive(corner, "v(sweep)+v(probe)")]
    saved = ["v(dly_p)", "v(dly_n)", "v(probe)"]
    lines += control("probe.txt", saved, PROBE_AT + PROBE_LENGTH, 20e-12,
                     [f"dc vsweep {low:.6g} {high:.6g} {step:.6g}", "wrdata transfer.txt v(dly_p) v(dly_n)"])
    return lines, saved


def read_transfer(path):
    """Source difference and sampler input difference of the DC sweep that ngspice wrote to path."""
    path = Path(path)
    if not path.exists():
        raise OffsetError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
    if [name.lower() for name in header] != ["v-sweep", "v(dly_p)", "v(dly_n)"]:
        raise OffsetError(f"{path} has the columns {header}, not v-sweep v(dly_p) v(dly_n)")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as garbled:
        raise OffsetError(f"{path} holds a line that is not numbers: {garbled}") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise OffsetError(f"{path} holds no table of three finite columns")
    return checked_transfer(data[:, 0], data[:, 1] - data[:, 2])


def checked_transfer(sweep, difference):
    sweep, difference = np.asarray(sweep, dtype=float), np.asarray(difference, dtype=float)
    if sweep.size < 3 or sweep.size != difference.size:
        raise OffsetError(f"a transfer of {sweep.size} sweep points and {difference.size} values")
    if np.any(np.diff(sweep) <= 0):
        raise OffsetError("the sweep of the transfer does not rise")
    if np.any(np.diff(difference) <= 0):
        raise OffsetError("the sampler input does not rise with the source difference over the whole sweep")
    if not sweep[0] < 0 < sweep[-1]:
        raise OffsetError(f"the sweep {sweep[0]:.3g} to {sweep[-1]:.3g} V does not span zero")
    return sweep, difference


def zero_input(sweep, difference):
    """The sampler input difference at zero source difference: dqdly's own offset as calibration sees it."""
    return float(np.interp(0.0, sweep, difference))


def map_points(sweep, difference):
    """The transfer turned about: the sampler input from zero source difference, and the source difference."""
    sweep, difference = checked_transfer(sweep, difference)
    return difference - zero_input(sweep, difference), sweep


def inverse_map(sweep, difference):
    """The search value (V at the sampler input, from zero source difference) to the source difference, as a
    B-source pwl of the transfer, clamped at its ends."""
    relative, source = map_points(sweep, difference)
    points = ", ".join(f"{x:.8e}, {y:.6e}" for x, y in zip(relative, source))
    return f"pwl(max({relative[0]:.8e}, min({relative[-1]:.8e}, v(search))), {points})"


def settling_time(t, response, start, fraction=SETTLE_FRACTION):
    """Time from start until the response stays within fraction of its step from its final value. The response
    must be flat to 10 uV before start and flat at the end of the record."""
    t, response = np.asarray(t, dtype=float), np.asarray(response, dtype=float)
    before = response[(t > start - 0.3e-9) & (t <= start)]
    if before.size < 2 or np.ptp(before) > 10e-6:
        raise OffsetError("the probe response moves before its step")
    final = float(response[-1])
    step = final - float(before[-1])
    if abs(step) < 1e-3:
        raise OffsetError(f"the probe step reaches the samplers as {step * 1e3:.3f} mV")
    tail = response[t >= t[-1] - 0.5e-9]
    if np.ptp(tail) > fraction * abs(step) / 2:
        raise OffsetError("the probe response has not settled at the end of its run")
    outside = np.nonzero(np.abs(response - final) > fraction * abs(step))[0]
    return float(t[outside[-1] + 1] - start) if outside.size else 0.0


# SEARCH TIMING
# The input shows the R value while ck is low and the F value while it is high: the selector is the ideal node
# of the bench clock, so it adds no breakpoint and changes at the decision that ends each slot, before dqdly
# can pass the change on. Each half period is at least the settling time of dqdly. A decision moves its
# sampler's value in a smooth window that opens RESOLVE after it and closes before the value is shown again,
# and the step and the jump of each decision change while the window is shut, so the search adds no breakpoint.

RESOLVE = 0.4e-9
CLOSE = 0.1e-9
SHORTEST_HALF = 0.9e-9
LEAD_IN = 2                     # clock periods before the first decision


def search_timing(settle):
    half = math.ceil(max(settle, SHORTEST_HALF) / 50e-12) * 50e-12
    period = 2 * half
    return blocks.SearchTiming(first=LEAD_IN * period, period=period, window=(RESOLVE, half - CLOSE, 0.0),
                               code_delay=0.6 * period)


def window_expression(timing, sampler):
    start, stop, _ = timing.window
    width = stop - start
    opens = blocks.decision_time(0, sampler, timing) + start
    phase = f"(time-{opens:.6e}-{timing.period:.6e}*floor((time-{opens:.6e})/{timing.period:.6e}))"
    return f"({phase}<{width:.6e} ? pow(sin({math.pi:.10f}*{phase}/{width:.6e}),2) : 0)"


def held_values(timing, sampler, values, stop, before=0.0):
    """A B-source pwl of time that holds values[k] from decision k of the sampler to the next, and before ahead of
    the first (zero, so that the windows of the settling decisions move nothing)."""
    points, held = [(0.0, before)], before
    for k, value in enumerate(values):
        at = blocks.decision_time(k, sampler, timing)
        points += [(at, held), (at + 1e-12, value)]
        held = value
    points.append((stop + 1e-6, held))
    return "pwl(time, " + ", ".join(f"{time:.6e}, {value:.6e}" for time, value in points) + ")"


def decision_values(search, total):
    """Step and jump of each of total decisions, zero where the search has no segment."""
    steps, jumps = np.zeros(total), np.zeros(total)
    found_steps, found_jumps = search.steps()
    first = search.segments[0][1]
    steps[first:first + len(found_steps)] = found_steps
    jumps[first:first + len(found_jumps)] = found_jumps
    return steps, jumps


def search_lines(corner, searches, timing, stop, others=None):
    """The search values v(sr) and v(sf), each moved by its own search, and the input selector. others[sampler],
    where given, is the value that the input adds to the sampler's search value at each of its decisions. Each
    is held from the decision ahead of it, since the input must show it while the sampler samples."""
    total = max(search.decisions for search in searches.values())
    width = timing.window[1] - timing.window[0]
    shown = {sampler: f"v(s{sampler})" for sampler in SAMPLERS}
    lines = []
    for sampler, values in (others or {}).items():
        shown_from = held_values(timing, sampler, values[1:], stop, before=values[0])
        lines.append(f"Bother_{sampler} other_{sampler} 0 v={shown_from}")
        shown[sampler] = f"(v(s{sampler})+v(other_{sampler}))"
    lines.append(f"Bsearch search 0 v=(v(ckb_src)*{shown['r']}+({corner.vdd:.6g}-v(ckb_src))*{shown['f']})/{corner.vdd:.6g}")
    for sampler in SAMPLERS:
        steps, jumps = decision_values(searches[sampler], total)
        decision = f"(1-2*v(q{sampler})/{corner.vdd:.6g})"
        rate = f"1p/{width / 2:.6e}*v(window_{sampler})"
        lines += [f"Bwindow_{sampler} window_{sampler} 0 v={window_expression(timing, sampler)}",
                  f"Bstep_{sampler} step_{sampler} 0 v={held_values(timing, sampler, steps, stop)}",
                  f"Bjump_{sampler} jump_{sampler} 0 v={held_values(timing, sampler, jumps, stop)}"]
        for node, amount in ((f"s{sampler}", f"v(step_{sampler})*{decision}+v(jump_{sampler})"),
                             (f"jumped_{sampler}", f"v(jump_{sampler})"), (f"reach_{sampler}", f"v(step_{sampler})")):
            lines += [f"C{node} {node} 0 1p", f"R{node} {node} 0 1g", f"B{node} 0 {node} i={rate}*({amount})"]
    return lines


def as_integrated(search, t, jumped, reach, timing, sampler):
    """The search with each segment's jump and reach as ngspice integrated them, read from the integrators that
    take the jumps alone and the steps without their sign. The windows are sampled at the time steps, so a
    large jump can land a few per cent short of its nominal value."""
    segments = []
    for number, first, count, _, _ in search.segments:
        before = blocks.decision_time(first, sampler, timing)
        after = blocks.decision_time(first + count - 1, sampler, timing) + timing.window[1] + 5e-12
        moved = {name: float(np.diff(measure.values_at(t, wave, [before, after]))[0])
                 for name, wave in (("jump", jumped), ("reach", reach))}
        segments.append((number, first, count, moved["reach"] / (2 * (1 - 0.5 ** count)), moved["jump"]))
    return blocks.Search(segments)


# SEARCHES
# The table walks out from the zero codes, +0 up to +15 and then -0 down to -15, each walk starting with a wide
# search, so that a code whose threshold lies beyond what dqdly can give the samplers spoils no code nearer zero.

# The -0 walk starts from the end of the +15 search less 15 steps, which lies far above dqdly's range when the
# upper codes ran past it, so the wide search reaches +-384 mV and still ends on the narrow searches' grid.
WIDE = (11, 384e-3)             # decisions and span about the start
NARROW = (5, 8e-3)
TRIM_STEP = blocks.TRIM_STEP
RESIDUAL = (9, 32e-3)
RESIDUAL_MARGIN = 10e-3
SEARCH_TMAX = 100e-12


def table_search():
    segments, first = [], 0
    for numbers, direction in ((range(0, 16), +1), (range(16, 32), -1)):
        for index, number in enumerate(numbers):
            count, span = WIDE if index == 0 else NARROW
            jump = direction * TRIM_STEP
            if index == len(numbers) - 1:
                jump = -15 * TRIM_STEP if direction > 0 else 0.0
            segments.append((number, first, count, span / 2, jump))
            first += count
    return blocks.Search(segments)


def residual_searches(number_r, number_f):
    """R from 0 V first, then F from 0 V; each number only labels its segment, the trims are static."""
    count, span = RESIDUAL
    return {"r": blocks.Search([(number_r, 0, count, span / 2, 0.0)]),
            "f": blocks.Search([(number_f, count, count, span / 2, 0.0)])}


def other_values(estimate_f):
    """The value added to each sampler's input at each decision. While one sampler is searched, the other's input
    lies RESIDUAL_MARGIN above and below its threshold in turn: F about its table value while R is searched, then
    R about the threshold just found while F is. A searched sampler gets nothing added."""
    count = RESIDUAL[0]
    turns = RESIDUAL_MARGIN * (1 - 2 * (np.arange(count) % 2))
    return {"r": np.concatenate([np.zeros(count), turns]), "f": np.concatenate([estimate_f + turns, np.zeros(count)])}


def search_deck(corner, title, searches, timing, transfer, trims, others=None):
    last = max(search.decisions for search in searches.values()) - 1
    stop = blocks.decision_time(last, "f", timing) + timing.window[1] + 0.1e-9
    lines = [*head(corner, title), *blocks.clock_pair("ck", "ck", "ckb", timing.period, timing.first - timing.period),
             *trims, *search_lines(corner, searches, timing, stop, others), f"Bdelta delta 0 v={inverse_map(*transfer)}",
             *drive(corner, "v(delta)")]
    saved = ["v(sr)", "v(sf)", "v(jumped_r)", "v(jumped_f)", "v(reach_r)", "v(reach_f)", "v(dly_p)", "v(dly_n)",
             "v(ck)", "v(qr)", "v(qf)"]
    return lines + control("search.txt", saved, stop, SEARCH_TMAX), saved


# RUNS

def seed():
    return os.environ.get("SIGNOFF_SEED", "none")


def measure_transfer(corner):
    run = blocks.simulate(corner, "transfer", *transfer_deck(corner))
    sweep, difference = read_transfer(corner.folder / "transfer.txt")
    t = run.data["time"]
    settle = settling_time(t, run.data["v(dly_p)"] - run.data["v(dly_n)"], PROBE_AT)
    return (sweep, difference), settle, run


def same_sample(transfer, data, tolerance=10e-6):
    """The search run must start from the transfer run's zero, or the two runs did not draw the same mismatch."""
    start = float(data["v(dly_p)"][0] - data["v(dly_n)"][0])
    moved = start - zero_input(*transfer)
    if abs(moved) > tolerance:
        raise OffsetError(f"the sampler input at zero source difference moved by {moved * 1e3:.4f} mV from the "
                          f"transfer run, so the runs did not simulate the same mismatch sample")
    return moved


def limits(transfer):
    sweep, difference = transfer
    zero = zero_input(sweep, difference)
    return difference[0] - zero, difference[-1] - zero


def thresholds(corner, name, lines, saved, searches, timing, transfer):
    """Run a search deck and return the sampler input thresholds keyed (sampler, number), the keys whose
    threshold lies beyond what dqdly gives the samplers (held at that limit), the start's shift against the
    transfer run and the run. A search that stopped short of its threshold inside dqdly's range fails."""
    run = blocks.simulate(corner, name, lines, saved)
    moved = same_sample(transfer, run.data)
    limited, found = set(), {}
    t = run.data["time"]
    for sampler in SAMPLERS:
        search = as_integrated(searches[sampler], t, run.data[f"v(jumped_{sampler})"], run.data[f"v(reach_{sampler})"],
                               timing, sampler)
        found |= blocks.trim_table(search, t, {sampler: run.data[f"v(s{sampler})"]}, timing, limited)
    found, beyond = held_at_limits(found, limited, *limits(transfer))
    return found, beyond, moved, run


def held_at_limits(found, limited, low, high):
    """Thresholds found at or beyond the ends of dqdly's range (low, high) are held at that end and returned as
    beyond, since every search value past an end gives the samplers the same input. A search that ran to the
    edge of its reach inside the range has failed."""
    found, beyond = dict(found), set()
    for key in sorted(found):
        if not low < found[key] < high:
            beyond.add(key)
            found[key] = low if found[key] <= low else high
        elif key in limited:
            raise OffsetError(f"the search of sampler {key[0].upper()} at code number {key[1]} ended at the edge of its "
                              f"reach ({found[key] * 1e3:.2f} mV) inside dqdly's range")
    return found, beyond


def offset_table(corner, transfer, timing):
    search = table_search()
    searches = {sampler: search for sampler in SAMPLERS}
    lines, saved = search_deck(corner, "sampler offset by trim code", searches, timing, transfer,
                               blocks.search_codes(corner, search, timing))
    return thresholds(corner, "table", lines, saved, searches, timing, transfer)


def residuals(corner, transfer, timing, number_r, number_f, estimate_f):
    searches = residual_searches(number_r, number_f)
    lines, saved = search_deck(corner, "sampler residual offset", searches, timing, transfer,
                               blocks.static_trims(corner, number_r, number_f), other_values(estimate_f))
    found, beyond, moved, run = thresholds(corner, "residual", lines, saved, searches, timing, transfer)
    if beyond:
        raise OffsetError("a residual offset lies beyond what dqdly gives the samplers")
    return {"r": found[("r", number_r)], "f": found[("f", number_f)]}, moved, run


# MODEL PARAMETERS
# The sampler thresholds are this seed's. The other parameters come from the nominal file, the block runs at tt:
# with cal closed the model decides on its trim threshold against zero input and noise alone, and the strobe
# and word timings only place the decisions and the words of a calibration burst, which arrive whole.

def trim_name(sampler, number):
    return f"trim_{sampler}_mv_{number}"


def parameter_text(nominal, table, header):
    """The nominal parameter file with every trim threshold replaced by table[(sampler, number)] (V). Each trim
    name must appear in the nominal file exactly once."""
    wanted = {trim_name(sampler, number): table[(sampler, number)] for sampler in SAMPLERS for number in CODE_NUMBERS}
    seen = {name: 0 for name in wanted}
    lines = [f"# {header}"]
    for line in nominal.splitlines():
        words = line.split("#", 1)[0].split()
        if words and words[0] in wanted:
            if len(words) != 2:
                raise OffsetError(f"the nominal line {line!r} is not a name and a value")
            seen[words[0]] += 1
            lines.append(f"{words[0]} {wanted[words[0]] * 1e3:.6g}")
        elif line.startswith("#"):
            lines.append(f"# nominal file: {line.lstrip('# ')}")
        else:
            lines.append(line)
    wrong = [name for name, count in seen.items() if count != 1]
    if wrong:
        raise OffsetError(f"the nominal file holds {', '.join(wrong[:4])} other than once")
    return "\n".join(lines) + "\n"


# CALIBRATION ON THE MODEL

OUTCOME = re.compile(r"^calibration outcome (?P<outcome>\d+) errors (?P<errors>[0-9a-fA-F]+) "
                     r"cal_fail (?P<cal_fail>[0-9a-fA-F]+) cycles (?P<cycles>\d+)\s*$", re.M)
PIN = re.compile(r"^calibration pin (?P<pin>\d+) trim_r (?P<r>-?\d+) trim_f (?P<f>-?\d+)\s*$", re.M)
DONE = re.compile(r"^offset_cal_bench: done, model errors (?P<errors>\d+)\s*$", re.M)


def calibration_result(output, pin=LANE_PIN):
    """The bring-up's outcome, error flags, failed samplers and the trims of pin from the bench's output."""
    outcomes = list(OUTCOME.finditer(output))
    done = DONE.search(output)
    if len(outcomes) != 1 or not done:
        raise OffsetError("the calibration bench printed no single outcome line or did not finish")
    if int(done.group("errors")):
        raise OffsetError(f"the model reported {done.group('errors')} errors")
    codes = [match for match in PIN.finditer(output) if int(match.group("pin")) == pin]
    if len(codes) != 1:
        raise OffsetError(f"the calibration bench printed {len(codes)} trim lines for pin {pin}")
    found = outcomes[0]
    result = {"outcome": int(found.group("outcome")), "errors": int(found.group("errors"), 16),
              "cal_fail": int(found.group("cal_fail"), 16), "r": int(codes[0].group("r")),
              "f": int(codes[0].group("f"))}
    for sampler in SAMPLERS:
        if not -15 <= result[sampler] <= 15:
            raise OffsetError(f"trim {sampler} of pin {pin} is {result[sampler]}, outside -15 to 15")
    return result


def code_number(code):
    """A signed trim code as the number of the model's table: bit 4 set for negative codes."""
    if not -15 <= code <= 15:
        raise OffsetError(f"trim code {code} lies outside -15 to 15")
    return abs(code) | (16 if code < 0 else 0)


def signed_code(number):
    return -(number - 16) if number >= 16 else number


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def calibrate(folder, params):
    """Icarus build and run of the controller's calibration on the model; the output and the CPU seconds."""
    sources = [*verilate.MODEL, *(ROOT / "rtl" / f"{name}.sv" for name in training.RTL_MODULES), BENCH_SV]
    binary = folder / "offset_cal_bench.vvp"
    before = children_cpu()
    try:
        build = subprocess.run(["iverilog", "-g2012", f"-I{BENCH_SV.parent}", "-o", str(binary), *map(str, sources)],
                               capture_output=True, text=True, timeout=600)
        if build.returncode != 0:
            raise OffsetError(f"iverilog failed: {' | '.join(build.stderr.strip().splitlines()[-3:])}")
        done = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+seed={MODEL_SEED}"],
                              capture_output=True, text=True, timeout=600, cwd=folder)
    except FileNotFoundError as missing:
        raise OffsetError(f"{missing.filename} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise OffsetError("the calibration bench ran over 10 minutes") from None
    output = done.stdout + done.stderr
    (folder / "calibration.log").write_text(output)
    if done.returncode != 0 or re.search(r"^lane_model: error|\$fatal|^ERROR", output, re.M):
        raise OffsetError(f"the calibration bench failed (exit {done.returncode}); see {folder / 'calibration.log'}")
    return output, children_cpu() - before


# FIGURES

def worse(values):
    """The sampler whose value has the larger magnitude, R on a tie, and that value."""
    sampler = max(SAMPLERS, key=lambda name: (abs(values[name]), name == "r"))
    return sampler, values[sampler]


def main():
    corner = spicerun.Corner.from_environment()
    corner.folder.mkdir(parents=True, exist_ok=True)

    # TRANSISTORS, EVERY CODE
    transfer, settle, transfer_run = measure_transfer(corner)
    timing = search_timing(settle)
    table, beyond, table_moved, table_run = offset_table(corner, transfer, timing)
    untrimmed = {sampler: table[(sampler, 0)] for sampler in SAMPLERS}

    # LOGIC ON THE MODEL
    params = corner.folder / "params.txt"
    params.write_text(parameter_text(
        NOMINAL.read_text(), table,
        f"lane model parameters for the offset bench at {corner.name}, seed {seed()}, written by benches/offset.py: "
        f"trim_r_mv_N and trim_f_mv_N measured on the transistors of this seed, every other parameter from "
        f"tests/cases/model_nominal.txt (block runs at tt)"))
    output, logic_cpu = calibrate(corner.folder, params)
    result = calibration_result(output)
    if result["outcome"] != 0 or result["errors"] or result["cal_fail"]:
        raise OffsetError(f"calibration error at seed {seed()}: outcome {result['outcome']}, errors "
                          f"{result['errors']:x}, failed samplers {result['cal_fail']:x}")
    codes = {sampler: result[sampler] for sampler in SAMPLERS}

    # TRANSISTORS, CHOSEN CODES
    residual, residual_moved, residual_run = residuals(corner, transfer, timing, code_number(codes["r"]),
                                                       code_number(codes["f"]), table[("f", code_number(codes["f"]))])

    low, high = limits(transfer)
    worst_residual = worse(residual)
    worst_untrimmed = worse(untrimmed)
    print(f"offset: seed {seed()} at {corner.name}; model parameters in {params}, the trim tables from this seed, "
          f"the rest from {NOMINAL.relative_to(ROOT)}; codes beyond dqdly's range, held at its limit: "
          f"{', '.join(f'{s.upper()} {signed_code(n):+d}' for s, n in sorted(beyond)) or 'none'}", file=sys.stderr)
    figures = {"residual_mv": abs(worst_residual[1]) * 1e3, "untrimmed_mv": worst_untrimmed[1] * 1e3,
               "untrimmed_abs_mv": abs(worst_untrimmed[1]) * 1e3, "code_r": codes["r"], "code_f": codes["f"]}
    for sampler in SAMPLERS:
        figures[f"residual_{sampler}_mv"] = residual[sampler] * 1e3
        figures[f"untrimmed_{sampler}_mv"] = untrimmed[sampler] * 1e3
        figures[f"table_at_code_{sampler}_mv"] = table[(sampler, code_number(codes[sampler]))] * 1e3
        figures[f"trim_top_{sampler}_mv"] = table[(sampler, 15)] * 1e3
        figures[f"trim_bottom_{sampler}_mv"] = table[(sampler, 31)] * 1e3
        figures[f"beyond_{sampler}"] = sum(1 for key in beyond if key[0] == sampler)
    figures |= {"dqdly_offset_mv": zero_input(*transfer) * 1e3, "dqdly_low_mv": low * 1e3, "dqdly_high_mv": high * 1e3,
                "settle_ns": settle * 1e9, "period_ns": timing.period * 1e9,
                "start_moved_mv": max(abs(table_moved), abs(residual_moved)) * 1e3,
                "seed": int(seed()) if seed().isdigit() else -1, "cpu_transfer_s": transfer_run.cpu,
                "cpu_table_s": table_run.cpu, "cpu_logic_s": logic_cpu, "cpu_residual_s": residual_run.cpu}
    figures["cpu_s"] = transfer_run.cpu + table_run.cpu + logic_cpu + residual_run.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


# The seeds are many short runs beside the lane's long serial one, so they run at a lower priority: on a busy
# machine the lane then keeps its core, and the seeds take what is left. The figures do not depend on it.
SEED_NICENESS = 10

if __name__ == "__main__":
    os.nice(SEED_NICENESS)
    try:
        main()
    except (OffsetError, blocks.BlockError, measure.MeasureError, spicerun.SimulationError) as error:
        print(f"offset failed at seed {seed()}: {error}", file=sys.stderr)
        sys.exit(1)
