import concurrent.futures
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

from benches import measure, spicerun, stimulus

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
BURST = 64

# BENCH CLOCK PHASES
# Rising edges of the controller clocks (period, first rising edge). ck1gq is ck1g a quarter period late, so the
# write strobe is centred on the write data.
CLOCKS = {"ck250": (4e-9, 0.0), "ck500": (2e-9, 1.05e-9), "ck1g": (1e-9, 0.6e-9), "ck1gq": (1e-9, 0.85e-9)}
LAUNCH = 1.6e-9         # ck250 edge that takes a word to the ck1g edge that sends its bit 0
CLOCK_EDGE = 50e-12
CLOCK_OHMS = 50
LOGIC_EDGE = 100e-12
LOGIC_OHMS = 200

# CONTROLLER OUTPUTS
# The logic launches w, g, oe_dq and oe_dqs from flip-flops on the clk2x edge that rises with ck250, and the
# serialisers take them at the following edge.
CONTROLLER_DELAY = 0.5e-9

# WRITE, READ AND CALIBRATION TIMES
# The read arrives off the controller grid on purpose.
WRITE_WORD = 2          # first write word is taken by the ck250 edge at 2 x 4 ns
# The serialisers hold what the operating point left in them until the first word that they take leaves, at
# 5.6 ns, so nothing is sent and the slice stays in reset until that has gone.
CALIBRATION_WORD = 3
CALIBRATION_RELEASE = 7e-9
LANE_READ = 47.137e-9   # memory strobe leaves high impedance
PREAMBLE = 2e-9
POSTAMBLE = 1e-9

SEEDS = {"write": 0x7F, "read": 0x5A, "write_a": 0x13, "write_c": 0x61, "read_a": 0x2C, "read_c": 0x47}


class LaneError(RuntimeError):
    """The lane could not be measured."""


Corner = spicerun.Corner


def subckt_ports(netlist, name):
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", netlist.read_text())
    if not match:
        raise LaneError(f"the netlist has no subcircuit {name}")
    return match.group(1).replace("\n+", " ").split()


def includes(corner, metered=False):
    """The corner, the cells, ser8, the slice's levels (their metered copies for the energy run) and the bench
    models."""
    levels = (metered_levels(corner.folder) if metered
              else [ROOT / "spice" / f"{name}.sp" for name in ("dq_path", "strobe_path", "slice")])
    files = [corner.header, corner.netlist, ROOT / "spice" / "ser8.sp", ROOT / "spice" / "oe_retime.sp", *levels,
             *(ROOT / "benches" / f"{name}.sp" for name in ("channel", "memdrv", "loads"))]
    return [f'.include "{path}"' for path in files]


# SUPPLY METERS
# The energy run (`python3 -m benches.lane energy`, bench energy) simulates copies of the slice's SPICE levels in which every block takes vcore or vio through a 0 V
# source of its own, so that its supply current can be read. The supplies themselves are unchanged.
LEVELS = {"dq_path": "xslice.xdq", "strobe_path": "xslice.xstrobe", "slice": "xslice"}
BLOCK_CELLS = {"ser2", "ser8", "oe_retime", "predrv", "drv", "vref", "dqdly", "strx", "gate", "dline", "sampler_pair",
               "demux"}
INSTANCES = {
    ("dq_path", "xser"): ("dq_ser8", "vcore"),
    ("dq_path", "xoe"): ("dq_oe_retime", "vcore"),
    ("dq_path", "xpre"): ("dq_predrv", "vcore"),
    ("dq_path", "xdrv"): ("dq_drv", "vio"),
    ("dq_path", "xdly"): ("dqdly", "vcore"),
    ("dq_path", "xsamp"): ("sampler_pair", "vcore"),
    ("dq_path", "xdemux"): ("demux", "vcore"),
    ("strobe_path", "xser_t"): ("dqs_ser2", "vcore"),
    ("strobe_path", "xser_c"): ("dqs_ser2", "vcore"),
    ("strobe_path", "xoe"): ("dqs_oe_retime", "vcore"),
    ("strobe_path", "xpre_t"): ("dqs_predrv", "vcore"),
    ("strobe_path", "xpre_c"): ("dqs_predrv", "vcore"),
    ("strobe_path", "xdrv_t"): ("dqs_drv", "vio"),
    ("strobe_path", "xdrv_c"): ("dqs_drv", "vio"),
    ("strobe_path", "xrx"): ("strx", "vcore"),
    ("strobe_path", "xser_en"): ("gate_ser8", "vcore"),
    ("strobe_path", "xgate"): ("gate", "vcore"),
    ("strobe_path", "xdline"): ("dline", "vcore"),
    ("slice", "xvref"): ("vref", "vio"),
}
PADS = {"pads": ("pads", ("dq", "dqs_t", "dqs_c")), "neighbour_pads": ("nbr", ("nbr_a", "nbr_c"))}
SUPPLY_OF = {"vcore": "vdd", "vio": "vddq"}


def meters():
    """(block, saved current, supply) of every meter in the lane, blocks in the order of INSTANCES, then the
    pads."""
    found = [(block, f"i(v.{LEVELS[level]}.vmeter_{instance})", SUPPLY_OF[net])
             for (level, instance), (block, net) in INSTANCES.items()]
    return found + [(block, f"i(vmeter_{tag})", "vddq") for block, (tag, _) in PADS.items()]


def metered_level(text, level):
    """A copy of one SPICE level in which every instance of a block cell takes its supply through a meter.
    Every supply net on the instance's lines, tied inputs included, moves to the metered net. An instance of a
    block cell that INSTANCES does not name, or one that takes another supply, fails."""
    out, statement = [], []

    def flush():
        if not statement:
            return
        words = " ".join(line.lstrip("+") for line in statement).split()
        name = words[0].lower()
        if name.startswith("x") and words[-1].lower() in BLOCK_CELLS:
            if (level, name) not in INSTANCES:
                raise LaneError(f"{level}: block instance {words[0]} has no supply meter")
            net = INSTANCES[level, name][1]
            used = {word for word in words[1:-1] if word in SUPPLY_OF}
            if used != {net}:
                raise LaneError(f"{level}: {words[0]} takes {', '.join(sorted(used)) or 'no supply'}, {net} expected")
            out.append(f"Vmeter_{name} {net} {net}_{name} 0")
            statement[:] = [re.sub(rf"(?<=\s){net}(?=\s|$)", f"{net}_{name}", line) for line in statement]
        out.extend(statement)
        statement.clear()

    for line in text.splitlines():
        if line.startswith("+") and statement:
            statement.append(line)
            continue
        flush()
        if line.strip() and not line.lstrip().startswith("*"):
            statement.append(line)
        else:
            out.append(line)
    flush()
    return "\n".join(out) + "\n"


def metered_levels(folder):
    """Metered copies of dq_path, strobe_path and slice, written to folder. Every instance that INSTANCES names
    must be found."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for level in LEVELS:
        text = metered_level((ROOT / "spice" / f"{level}.sp").read_text(), level)
        missing = [name for (where, name) in INSTANCES if where == level and f"Vmeter_{name} " not in text]
        if missing:
            raise LaneError(f"{level} has no instance {', '.join(missing)}")
        path = folder / f"{level}_metered.sp"
        path.write_text(text)
        paths.append(path)
    return paths


# STIMULUS

def clock(name, positive, negative):
    """A complementary pair of bench clocks. The first edge comes a whole period late where first is zero."""
    period, first = CLOCKS[name]
    delay = (first - CLOCK_EDGE / 2) % period
    high = period / 2 - CLOCK_EDGE
    lines = [f"V{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.6e} {period:.6e})",
             f"V{name}b {name}b_src 0 pulse({{vdd}} 0 {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.6e} {period:.6e})",
             f"R{name} {name}_src {positive} {CLOCK_OHMS}", f"R{name}b {name}b_src {negative} {CLOCK_OHMS}"]
    return lines


def logic(name, node, points, volts):
    scaled = [(time, volts * level) for time, level in points]
    return [f"V{name} {name}_src 0 {stimulus.pwl(scaled)}", f"R{name} {name}_src {node} {LOGIC_OHMS}"]


def steps(changes, initial):
    """PWL corners (time, level 0 or 1) for a logic level that changes at the given times."""
    points, level = [(0.0, initial)], initial
    for time, new in sorted(changes):
        if time - LOGIC_EDGE / 2 <= 0:
            raise LaneError(f"a logic change at {time:.4g} s comes before the run starts")
        if new != level:
            points += [(time - LOGIC_EDGE / 2, level), (time + LOGIC_EDGE / 2, new)]
            level = new
    return points


def word_change(edge):
    """The time at which the controller's outputs change to the word that ck250 edge number edge takes."""
    return (edge - 1) * CLOCKS["ck250"][0] + CONTROLLER_DELAY


def word_sources(prefix, nodes, stream, first_word, volts):
    """Eight logic sources that hold word j of stream (8 bits a word, bit 0 first) for the ck250 edge
    first_word + j, launched on the edge before it."""
    words = len(stream) // 8
    lines = []
    for bit, node in enumerate(nodes):
        changes = [(word_change(first_word + j), int(stream[8 * j + bit])) for j in range(words) if first_word + j > 0]
        changes.append((word_change(first_word + words), 0))
        lines += logic(f"{prefix}{bit}", node, steps(changes, 0), volts)
    return lines


def enable_source(node, first_word, words, volts):
    """A driver enable that the logic sends with words first_word to first_word + words - 1."""
    changes = [(word_change(first_word), 1), (word_change(first_word + words), 0)] if words else []
    return logic(node, node, steps(changes, 0), volts)


def memory_driver(name, pad, bits, start, oe_from, oe_to, volts, rest=0, enabled=True):
    """A memory-die driver on pad sending bits from start, and the level rest outside them while oe is high. Its
    data and enable are logic at volts."""
    data = stimulus.nrz_points([rest, *bits, rest], start - UI, UI, LOGIC_EDGE, 0.0, 1.0, before=rest)
    enable = steps([(oe_from, 1), (oe_to, 0)] if enabled else [], 0)
    return [*logic(f"{name}d", f"{name}_d", data, volts), *logic(f"{name}oe", f"{name}_oe", enable, volts),
            f"X{name} {name}_d {name}_oe {pad} mvio mvdd 0 memdrv"]


def gate_words(first_ui, last_ui, stop):
    """The enable stream for the gate serialiser: ones from UI first_ui to last_ui of the ck1g grid, where UI m
    leaves at LAUNCH + m UI."""
    total = 8 * (int(stop / CLOCKS["ck250"][0]) + 2)
    if not 8 <= first_ui <= last_ui < total:
        raise LaneError(f"gate window {first_ui}..{last_ui} UI lies outside the run")
    stream = np.zeros(total, dtype=int)
    stream[first_ui:last_ui + 1] = 1
    return stream


# DECKS

@dataclasses.dataclass
class Codes:
    trim_r: int = 0
    trim_f: int = 0
    delay: int = 0
    gate_open: int = 0
    gate_close: int = 0


def trim_bits(code):
    """Sign and magnitude: bit 4 set for negative codes, bits 3..0 the magnitude."""
    if not -15 <= code <= 15:
        raise LaneError(f"trim code {code} lies outside -15..15")
    magnitude = abs(code)
    return [(magnitude >> bit) & 1 for bit in range(4)] + [int(code < 0)]


def static_sources(corner, codes, cal, sel_count):
    lines = []
    for name, code in (("trim_r", codes.trim_r), ("trim_f", codes.trim_f)):
        for bit, level in enumerate(trim_bits(code)):
            lines += [f"V{name}{bit} {name}{bit}_src 0 {corner.vdd * level:.4g}", f"R{name}{bit} {name}{bit}_src {name}{bit} {LOGIC_OHMS}"]
    for bit in range(sel_count):
        level = corner.vdd if bit < codes.delay else 0
        lines += [f"Vsel{bit} sel{bit}_src 0 {level:.4g}", f"Rsel{bit} sel{bit}_src sel{bit} {LOGIC_OHMS}"]
    lines += [f"Vcal cal_src 0 {corner.vdd * cal:.4g}", f"Rcal cal_src cal {LOGIC_OHMS}"]
    return lines


def slice_instance(sel_count):
    ports = [*(f"w{k}" for k in range(8)), *(f"g{k}" for k in range(8)),
             "ck250", "ck250b", "ck500", "ck500b", "ck1g", "ck1gb", "ck1gq", "ck1gqb", "oe_dq", "oe_dqs", "cal", "rstn",
             *(f"trim_r{k}" for k in range(5)), *(f"trim_f{k}" for k in range(5)), *(f"sel{k}" for k in range(sel_count)),
             *(f"word{k}" for k in range(8)), "wclk", *(f"edges{k}" for k in range(7)), "lvl", "dq", "dqs_t", "dqs_c",
             "vcore", "vio", "0"]
    text, line = [], "Xslice"
    for port in ports:
        if len(line) + len(port) > 100:
            text.append(line)
            line = "+"
        line += " " + port
    return text + [line + " slice"]


def channel_and_pads(metered=False):
    """The lines and pads. In the energy run the controller's pads and the neighbours' near pads clamp to vio
    through supply meters of their own."""
    lines = ["Xdq_line nbr_a dq nbr_c far_a far_dq far_c chan3", "Xdqs_t_line dqs_t far_dqs_t chan1", "Xdqs_c_line dqs_c far_dqs_c chan1"]
    for tag, nodes in PADS.values():
        if metered:
            lines.append(f"Vmeter_{tag} vio vio_{tag} 0")
        lines += [f"Xpad_{node} {node} {f'vio_{tag}' if metered else 'vio'} 0 pad" for node in nodes]
    for node in ("far_dq", "far_dqs_t", "far_dqs_c", "far_a", "far_c"):
        lines.append(f"Xpad_{node} {node} mvio 0 pad")
    return lines


def supplies():
    return ["Vvdd vcore 0 {vdd}", "Vvddq vio 0 {vddq}", "Vmvdd mvdd 0 {vdd}", "Vmvio mvio 0 {vddq}"]


@dataclasses.dataclass
class Schedule:
    write: np.ndarray
    read: np.ndarray
    neighbours: dict
    read_preamble: float
    writes: bool

    @classmethod
    def make(cls, read_preamble, writes, length=BURST):
        """length is the read burst, in bits; the write burst is always BURST bits."""
        return cls(stimulus.prbs7(BURST, SEEDS["write"]), stimulus.prbs7(length, SEEDS["read"]),
                   {"write_a": stimulus.prbs7(BURST, SEEDS["write_a"]), "write_c": stimulus.prbs7(BURST, SEEDS["write_c"]),
                    "read_a": stimulus.prbs7(length, SEEDS["read_a"]), "read_c": stimulus.prbs7(length, SEEDS["read_c"])},
                   read_preamble, writes)

    @property
    def length(self):
        return len(self.read)

    @property
    def write_launch(self):
        return WRITE_WORD * CLOCKS["ck250"][0] + LAUNCH

    @property
    def write_window(self):
        return self.write_launch - 2e-9, self.write_launch + BURST * UI + 1e-9

    @property
    def read_first_bit(self):
        return self.read_preamble + PREAMBLE

    @property
    def read_end(self):
        return self.read_first_bit + self.length * UI

    @property
    def reset_release(self):
        return self.read_preamble - 5e-9

    @property
    def stop(self):
        return self.read_end + POSTAMBLE + 4e-9


def read_sources(corner, schedule, codes, stop):
    """The memory die's read burst with its neighbours, the gate enable words and the reset."""
    start, end = schedule.read_first_bit, schedule.read_end + POSTAMBLE
    strobe = np.tile([1, 0], schedule.length // 2)
    volts = corner.vdd
    lines = memory_driver("mem_dq", "far_dq", schedule.read, start, schedule.read_preamble, end, volts)
    lines += memory_driver("mem_dqs_t", "far_dqs_t", strobe, start, schedule.read_preamble, end, volts)
    lines += memory_driver("mem_dqs_c", "far_dqs_c", 1 - strobe, start, schedule.read_preamble, end, volts, rest=1)
    for side in ("a", "c"):
        lines += memory_driver(f"far_{side}", f"far_{side}", schedule.neighbours[f"read_{side}"], start,
                               schedule.read_preamble, end, volts)
    lines += word_sources("g", [f"g{k}" for k in range(8)], gate_words(codes.gate_open, codes.gate_close, stop), 0, volts)
    lines += logic("rstn", "rstn", steps([(schedule.reset_release, 1)], 0), corner.vdd)
    return lines


def transient(stop, table, saved, solver="klu"):
    """The closing lines of every deck: the matrix solver, a 20 ps step ceiling, and the saved vectors written to
    table."""
    return [f".options {solver}", f".tran 20p {stop:.4e}", ".control", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=8", "run", f"wrdata {table} {' '.join(saved)}", ".endc", ".end"]


def lane_deck(corner, schedule, codes, sel_count, saved, metered=False):
    lines = [f"aargate lane at {corner.name}", *includes(corner, metered), *supplies(), *channel_and_pads(metered),
             *slice_instance(sel_count)]
    stop = schedule.stop

    # CLOCKS
    for name in CLOCKS:
        lines += clock(name, name, f"{name}b")

    # WRITE BURST
    # The enables come with the burst's eight words, as the logic sends them. Without a write, the data and
    # neighbour drivers stay at high impedance and the words stay zero.
    write_from, write_to = schedule.write_window
    stream = schedule.write if schedule.writes else np.zeros(BURST, dtype=int)
    lines += word_sources("w", [f"w{k}" for k in range(8)], stream, WRITE_WORD, corner.vdd)
    for node in ("oe_dq", "oe_dqs"):
        lines += enable_source(node, WRITE_WORD, BURST // 8 if schedule.writes else 0, corner.vdd)
    near_start = schedule.write_launch + 250e-12
    for side in ("a", "c"):
        lines += memory_driver(f"near_{side}", f"nbr_{side}", schedule.neighbours[f"write_{side}"], near_start,
                               write_from, write_to, corner.vdd, enabled=schedule.writes)

    # READ BURST
    lines += read_sources(corner, schedule, codes, stop)

    # STATIC CONTROLS
    lines += static_sources(corner, codes, 0, sel_count)

    # RUN
    # The energy run takes ngspice's sparse solver, because under KLU the supply meters cost the lane its
    # operating point and most of its speed (doc/notes/lane-supply-meters.md).
    lines += transient(stop, "lane.txt", saved, solver="sparse" if metered else "klu")
    return "\n".join(lines) + "\n"


def quiet_lane(corner, title, sel_count, stop):
    """The slice on its pads and channel with the bench clocks, the memory die and every neighbour at high
    impedance: the start of a deck in which only the controller drives."""
    lines = [title, *includes(corner), *supplies(), *channel_and_pads(), *slice_instance(sel_count)]
    for name in CLOCKS:
        lines += clock(name, name, f"{name}b")
    for name, pad in (("mem_dq", "far_dq"), ("mem_dqs_t", "far_dqs_t"), ("mem_dqs_c", "far_dqs_c"),
                      ("far_a", "far_a"), ("far_c", "far_c"), ("near_a", "nbr_a"), ("near_c", "nbr_c")):
        lines += memory_driver(name, pad, [0], stop, 0.0, 0.0, corner.vdd, enabled=False)
    return lines


def calibration_deck(corner, sel_count, saved):
    """One burst of offset calibration on the slice as the logic sends it: cal closed, oe_dq low, the gate enable
    high over eight words and oe_dqs over the word before them too, at delay code 0 and trims 0 as before
    training."""
    first_ui = 8 * CALIBRATION_WORD
    stop = CALIBRATION_WORD * CLOCKS["ck250"][0] + LAUNCH + BURST * UI + 4e-9
    lines = quiet_lane(corner, f"aargate calibration burst at {corner.name}", sel_count, stop)
    lines += word_sources("w", [f"w{k}" for k in range(8)], np.zeros(BURST, dtype=int), CALIBRATION_WORD, corner.vdd)
    lines += enable_source("oe_dq", CALIBRATION_WORD, 0, corner.vdd)
    lines += enable_source("oe_dqs", CALIBRATION_WORD - 1, BURST // 8 + 1, corner.vdd)
    lines += word_sources("g", [f"g{k}" for k in range(8)], gate_words(first_ui, first_ui + BURST - 1, stop), 0,
                          corner.vdd)
    lines += logic("rstn", "rstn", steps([(CALIBRATION_RELEASE, 1)], 0), corner.vdd)
    lines += static_sources(corner, Codes(), 1, sel_count)
    lines += transient(stop, "calibration.txt", saved)
    return "\n".join(lines) + "\n"


# RUNS

CALIBRATION_SAVED = ["v(wclk)", *(f"v(edges{k})" for k in range(7)), "v(dqs_t)", "v(dqs_c)", "v(xslice.strobe)",
                     "v(xslice.enable)", "v(xslice.ck)"]
READ_SAVED = ["time", "v(dq)", "v(dqs_t)", "v(dqs_c)", "v(xslice.dly_p)", "v(xslice.dly_n)", "v(xslice.ck)"]
LANE_SAVED = ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(far_dq)", "v(ck1g)", "v(xslice.dq_serial)", "v(wclk)",
              *(f"v(word{k})" for k in range(8)), *(f"v(edges{k})" for k in range(7)), "i(Vvdd)", "i(Vvddq)",
              "v(xslice.dly_p)", "v(xslice.dly_n)", "v(xslice.ck)"]
METERED_SAVED = [*LANE_SAVED, *(current for _, current, _ in meters())]


def simulate(corner, name, deck, saved, table):
    spicerun.run(corner.folder, name, deck)
    return spicerun.read_table(corner.folder / table, saved)


# ANALYSIS

def edges_in(t, v, level, direction, start, stop):
    found = measure.crossings(t, v, level, direction)
    return found[(found >= start) & (found <= stop)]


def followed_delays(starts, ends, longest):
    """Delays from each start to the first end within longest after it, for the starts that have one. Edges of
    one direction lie at least 2 UI apart, so within 2 UI no start can take the end of the next. Bits sent while
    the driver is off leave their starts without an end; a direction with none at all fails."""
    ends = np.sort(np.asarray(ends, dtype=float))
    found = []
    for start in np.asarray(starts, dtype=float):
        later = ends[(ends >= start) & (ends <= start + longest)]
        if later.size:
            found.append(later[0] - start)
    if not found:
        raise LaneError("no serial edge of one direction reaches the far pad")
    return np.array(found)


def write_starts(data, schedule, vdd, vddq):
    """The time at which each write bit starts at the far pad."""
    t = data["time"]
    launch = schedule.write_launch
    window = (launch - 0.2e-9, launch + BURST * UI + 0.5e-9)
    half = vdd / 2

    # Bit k leaves at the k-th ck1g edge after the launch; the analog delay to the far pad is taken in two parts
    # that each lie inside one UI, so no transition can be paired with the wrong bit.
    clock_edges = edges_in(t, data["v(ck1g)"], half, 0, *window)
    serial = data["v(xslice.dq_serial)"]
    serial_edges = {edge: edges_in(t, serial, half, edge, *window) for edge in (+1, -1)}
    clock_to_q = measure.since_last(np.concatenate(list(serial_edges.values())), clock_edges, UI)
    far = data["v(far_dq)"]
    to_pad = np.concatenate([followed_delays(serial_edges[edge], edges_in(t, far, vddq / 2, edge, window[0], window[1] + 1e-9), 2 * UI)
                             for edge in (+1, -1)])
    launches = np.array([clock_edges[np.argmin(np.abs(clock_edges - (launch + k * UI)))] for k in range(BURST)])
    return launches + float(np.mean(clock_to_q)) + float(np.mean(to_pad))


def analyse_write(corner, data, schedule):
    t = data["time"]
    far = data["v(far_dq)"]
    starts = write_starts(data, schedule, corner.vdd, corner.vddq)
    eye = measure.eye(t, far, starts, schedule.write, UI, corner.vddq / 2)
    received = measure.bits_at(t, far, starts + eye.best_phase * UI, corner.vddq / 2)
    return {"write_errors": measure.bit_errors(schedule.write, received), "write_bits": int(received.size),
            "write_eye_mv": eye.height * 1e3, "write_eye_ui": eye.width}


def analyse_read(corner, data, schedule):
    t = data["time"]
    half = corner.vdd / 2
    clocks = edges_in(t, data["v(wclk)"], half, +1, schedule.reset_release, t[-1])
    words = [[int(measure.bits_at(t, data[f"v(word{k})"], [clock_edge + 1e-9], half)[0]) for k in range(8)]
             for clock_edge in clocks]
    bits, errors = compare_read(schedule.read, words)
    return {"read_errors": errors, "read_bits": bits, "read_words": len(clocks),
            "read_edges": settled_count(data, [f"v(edges{k})" for k in range(7)], corner.vdd)}


def settled_count(data, names, vdd):
    """The binary number that the settled logic outputs names (bit 0 first) show at the end of a run. An output
    between 20 % and 80 % of vdd there has not settled, which fails."""
    bits = []
    for name in names:
        if name not in data:
            raise LaneError(f"the run saved no {name}")
        level = float(data[name][-1])
        if 0.2 * vdd < level < 0.8 * vdd:
            raise LaneError(f"{name} ends at {level:.3f} V, between the logic levels")
        bits.append(int(level > vdd / 2))
    return sum(bit << k for k, bit in enumerate(bits))


def analyse_calibration(corner, data):
    """Gated edges and demux words of the calibration burst: the edge count left in edges and the wclk rises
    after the reset's release."""
    if "v(wclk)" not in data:
        raise LaneError("the calibration run saved no v(wclk)")
    t = data["time"]
    clocks = edges_in(t, data["v(wclk)"], corner.vdd / 2, +1, CALIBRATION_RELEASE, t[-1])
    return {"cal_edges": settled_count(data, [f"v(edges{k})" for k in range(7)], corner.vdd),
            "cal_words": int(clocks.size)}


def compare_read(sent, words):
    """Bits compared and bit errors of a read burst, from the demux words in the order their word clocks rose.

    Word j holds sent bits 8j to 8j+7. Only bits that arrived are compared; every sent bit with no word is an
    error too, and so is every bit of a word beyond the burst."""
    sent = measure.checked_bits(sent, "the sent list")
    if sent.size % 8:
        raise measure.MeasureError(f"a burst of {sent.size} bits is no whole number of words")
    for word in words:
        if len(word) != 8:
            raise measure.MeasureError(f"a word of {len(word)} bits")
    expected = sent.size // 8
    arrived = list(words[:expected])
    received = np.array([bit for word in arrived for bit in word], dtype=int)
    compared = received.size
    errors = measure.bit_errors(sent[:compared], received) if compared else 0
    errors += sent.size - compared
    errors += 8 * max(0, len(words) - expected)
    return compared, errors


# READ FIGURES AT THE CODES
# The read eye height and the sampling margin as the lane model defines them, at the sampler input and at the
# codes that the lane ran with, so that the two can be compared.

def read_parameters(path, needed):
    """Every value of a parameter file of 'name value' lines with '#' comments. A line that is not a name and
    one finite number, a repeated name or a missing needed name fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LaneError(f"the parameter file {path} cannot be read: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise LaneError(f"{path} line {number}: {line.strip()!r} is not a name and one value")
        name, word = words
        try:
            value = float(word)
        except ValueError:
            raise LaneError(f"{path} line {number}: {name} is {word!r}, not a number") from None
        if not np.isfinite(value):
            raise LaneError(f"{path} line {number}: {name} is {word}")
        if name in values:
            raise LaneError(f"{path} line {number}: {name} is given twice")
        values[name] = value
    missing = [name for name in needed if name not in values]
    if missing:
        raise LaneError(f"{path} lacks {', '.join(missing)}")
    return values


def trim_number(code):
    return sum(bit << k for k, bit in enumerate(trim_bits(code)))


def figure_parameters(codes):
    """Names of the parameters that read_figures takes at these codes."""
    return ["aperture_r_ps", "aperture_f_ps", f"trim_r_mv_{trim_number(codes.trim_r)}",
            f"trim_f_mv_{trim_number(codes.trim_f)}", "dline_rise_ps_0", f"dline_rise_ps_{codes.delay}"]


def burst_edges(times_by_direction, count, what):
    """Crossings of both directions in time order, with True for rising. There must be count of them, the
    first rising."""
    times = np.concatenate([times_by_direction[+1], times_by_direction[-1]])
    rising = np.concatenate([np.ones(times_by_direction[+1].size, bool), np.zeros(times_by_direction[-1].size, bool)])
    order = np.argsort(times)
    times, rising = times[order], rising[order]
    if times.size != count:
        raise LaneError(f"{what}: {times.size} edges in the read, {count} expected")
    if not rising[0]:
        raise LaneError(f"{what}: the first edge of the read falls")
    return times, rising


def paired(starts, ends, longest, what):
    """Delays from each start to the end of the same index, which must lie between 0 and longest."""
    if starts.size != ends.size:
        raise LaneError(f"{what}: {starts.size} start and {ends.size} end crossings")
    found = ends - starts
    if found.size == 0 or np.any(found <= 0) or np.any(found > longest):
        raise LaneError(f"{what}: delays from {found.min() * 1e12:.1f} to {found.max() * 1e12:.1f} ps"
                        if found.size else f"{what}: no crossing")
    return found


def read_figures(corner, data, schedule, codes, parameters):
    """Read eye height (mV) and sampling margin (ps) at the sampling instants of the lane run, and the relative
    insertion (ps) measured in it. data must hold the lane's slice nets dly_p, dly_n and ck; parameters are the
    values of a parameter file of the same corner."""
    missing = [name for name in figure_parameters(codes) if name not in parameters]
    if missing:
        raise LaneError(f"the parameters lack {', '.join(missing)}")
    missing = [name for name in READ_SAVED if name not in data]
    if missing:
        raise LaneError(f"the lane run saved no {', '.join(missing)}")
    t = data["time"]
    half = corner.vdd / 2
    inner = data["v(xslice.dly_p)"] - data["v(xslice.dly_n)"]
    bits = measure.checked_bits(schedule.read, "the read burst")

    # SAMPLING INSTANTS
    # Gated edge k decides bit k, R on rising and F on falling sampler clock edges.
    clock = {edge: edges_in(t, data["v(xslice.ck)"], half, edge, schedule.reset_release, t[-1]) for edge in (+1, -1)}
    clock_times, rising = burst_edges(clock, bits.size, "the sampler clock")
    aperture = np.where(rising, parameters["aperture_r_ps"], parameters["aperture_f_ps"]) * 1e-12
    instants = clock_times + aperture
    thresholds = {"r": parameters[f"trim_r_mv_{trim_number(codes.trim_r)}"] * 1e-3,
                  "f": parameters[f"trim_f_mv_{trim_number(codes.trim_f)}"] * 1e-3}

    # EYE HEIGHT AND MARGIN
    result = {"eye_height_mv": measure.eye_height_at(t, inner, instants, bits) * 1e3}
    for name, chosen in (("r", rising), ("f", ~rising)):
        margin = measure.sampling_margin(t, inner, instants[chosen], bits[chosen], thresholds[name], UI)
        result[f"sampling_margin_{name}_ps"] = margin * 1e12
    result["sampling_margin_ps"] = min(result["sampling_margin_r_ps"], result["sampling_margin_f_ps"])

    # RELATIVE INSERTION
    # Rising strobe edges, with the delay line's step from code 0 taken out, against DQ through dqdly.
    strobe_pad = data["v(dqs_t)"] - data["v(dqs_c)"]
    window = (schedule.read_preamble + PREAMBLE / 2, schedule.read_end + POSTAMBLE)
    pad = {edge: edges_in(t, strobe_pad, 0.0, edge, *window) for edge in (+1, -1)}
    pad_times, pad_rising = burst_edges(pad, bits.size, "the strobe pads")
    if np.any(pad_rising != rising):
        raise LaneError("the strobe pad and sampler clock edges differ in direction")
    strobe_delay = paired(pad_times[rising], clock_times[rising], 16 * UI, "strobe pad to sampler clock")
    step = (parameters[f"dline_rise_ps_{codes.delay}"] - parameters["dline_rise_ps_0"]) * 1e-12
    result["relative_insertion_ps"] = (float(np.mean(strobe_delay)) - step - dq_delay(corner, data, bits, window)) * 1e12
    return result


def dq_delay(corner, data, bits, window):
    """Mean delay of the read's DQ crossings from the pad (vddq/2) to the sampler input (zero)."""
    t = data["time"]
    inner = data["v(xslice.dly_p)"] - data["v(xslice.dly_n)"]
    levels = np.concatenate([[0], bits, [0]])
    delays = []
    for edge in (+1, -1):
        expected = int(np.sum(np.diff(levels) == edge))
        dq_pad = edges_in(t, data["v(dq)"], corner.vddq / 2, edge, *window)
        if dq_pad.size != expected:
            raise LaneError(f"the DQ pad shows {dq_pad.size} {'rising' if edge > 0 else 'falling'} crossings in the "
                            f"read, {expected} expected")
        at_sampler = edges_in(t, inner, 0.0, edge, dq_pad[0], dq_pad[-1] + 2 * UI)
        delays.append(paired(dq_pad, at_sampler, 2 * UI, "DQ pad to sampler input"))
    return float(np.mean(np.concatenate(delays)))


def read_eye(corner, data, schedule):
    """Eye height and width of the read at the sampler input, at the best phase over bits that start at the
    strobe's pad crossings carried by the DQ path's delay."""
    t = data["time"]
    bits = measure.checked_bits(schedule.read, "the read burst")
    window = (schedule.read_preamble + PREAMBLE / 2, schedule.read_end + POSTAMBLE)
    strobe_pad = data["v(dqs_t)"] - data["v(dqs_c)"]
    pad_times, _ = burst_edges({edge: edges_in(t, strobe_pad, 0.0, edge, *window) for edge in (+1, -1)}, bits.size,
                               "the strobe pads")
    inner = data["v(xslice.dly_p)"] - data["v(xslice.dly_n)"]
    eye = measure.eye(t, inner, pad_times + dq_delay(corner, data, bits, window), bits, UI, 0.0)
    return {"read_eye_mv": eye.height * 1e3, "read_eye_ui": eye.width}


def energy_windows(schedule):
    """The write and the read burst, from the first bit's launch to the last bit's end."""
    return [(schedule.write_launch, schedule.write_launch + BURST * UI), (schedule.read_first_bit, schedule.read_end)]


def lane_energy(corner, data, schedule):
    t = data["time"]
    total = 0.0
    for start, stop in energy_windows(schedule):
        total += measure.energy(t, data["i(Vvdd)"], corner.vdd, start, stop)
        total += measure.energy(t, data["i(Vvddq)"], corner.vddq, start, stop)
    return total / (2 * BURST) * 1e12


def block_energies(corner, data, schedule, total):
    """Energy per bit of each block (pJ/bit) over the same windows and bits as lane_energy, from its supply
    meters. A meter's current flows into its block, the opposite sign of a supply source's. The blocks must add
    up to total (pJ/bit) within 0.1 %, or some current reached a block past its meter."""
    if not (np.isfinite(total) and total > 0):
        raise LaneError(f"the lane's energy of {total:.4g} pJ/bit cannot be split by block")
    t = data["time"]
    volts = {"vdd": corner.vdd, "vddq": corner.vddq}
    parts = {}
    for block, current, supply in meters():
        if current not in data:
            raise LaneError(f"the lane run saved no supply current of {block} ({current})")
        drawn = np.asarray(data[current], dtype=float)
        energy = sum(measure.energy(t, -drawn, volts[supply], start, stop) for start, stop in energy_windows(schedule))
        parts[block] = parts.get(block, 0.0) + energy / (2 * BURST) * 1e12
    metered = sum(parts.values())
    if abs(metered - total) > 1e-3 * total:
        raise LaneError(f"the block meters add up to {metered:.4f} pJ/bit against {total:.4f} pJ/bit from the supplies")
    return parts


# CODES FROM THE LOGIC
# The logic is trained on the model with its read earlier than the lane's by a whole number of ck250 periods, so
# a gate position counts from a reference edge that lies that much earlier on the lane's grid.

def model_codes(lane_line, shift):
    """The lane's codes from the lane line of the bring-up on the model: the trims of the pin that stands for the
    lane's DQ, the delay code, and the enable from the gate position, shifted by shift (s) and held for the
    mission hold."""
    shift_ui = shift / UI
    if abs(shift_ui - round(shift_ui)) > 1e-6:
        raise LaneError(f"a shift of {shift * 1e12:.1f} ps is no whole number of UI")
    gate_open = lane_line["gate"] + round(shift_ui)
    return Codes(lane_line["trim_r"], lane_line["trim_f"], lane_line["code"], gate_open,
                 gate_open + lane_line["hold"] - 1)


def agreement_pct(model, transistor, what):
    """Magnitude of the model's difference from the transistor value, in % of the transistor value."""
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor <= 0:
        raise LaneError(f"{what}: the model gives {model:.4g} and the transistors {transistor:.4g}, so no agreement "
                        f"can be made")
    return abs(model - transistor) / transistor * 100


# MAIN

def main(metered=False):
    """The lane bench, or with metered the energy run: the same lane with a supply meter on every block."""
    from benches import blocks, training

    corner = Corner.from_environment()
    sel_count = sum(port.startswith("sel") for port in subckt_ports(corner.netlist, "dline"))
    cpu = {}

    # BLOCK RUNS AND THE LOGIC ON THE MODEL
    params, _, _, block_cpu = blocks.write_parameters(corner)
    cpu["blocks"] = sum(block_cpu.values())
    built = training.build(corner.folder / "verilator")
    cpu["build"] = built.cpu_s
    schedule = Schedule.make(LANE_READ, writes=True)
    bursts = {"dq": schedule.read, "a": schedule.neighbours["read_a"], "c": schedule.neighbours["read_c"]}
    trained, cpu["training"] = training.lane_training(built.binary, params, LANE_READ * 1e12, bursts)
    codes = model_codes(trained.lane, training.LANE_SHIFT_PS * 1e-12)
    print(f"lane: codes from the logic on the model {codes}", file=sys.stderr)

    # TRANSISTOR LANE AND CALIBRATION BURST
    # The two decks run side by side; the energy run has no calibration burst.
    before = training.children_cpu()
    saved = METERED_SAVED if metered else LANE_SAVED
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        calibration = None if metered else pool.submit(
            simulate, corner, "calibration", calibration_deck(corner, sel_count, CALIBRATION_SAVED), CALIBRATION_SAVED,
            "calibration.txt")
        data = simulate(corner, "lane", lane_deck(corner, schedule, codes, sel_count, saved, metered), saved, "lane.txt")
        calibration_data = calibration.result() if calibration else None
    cpu["lane"] = training.children_cpu() - before
    figures = {**analyse_write(corner, data, schedule), **analyse_read(corner, data, schedule)}
    if calibration_data is not None:
        figures |= analyse_calibration(corner, calibration_data)
    figures["errors"] = figures["write_errors"] + figures["read_errors"]
    figures["bits"] = figures["write_bits"] + figures["read_bits"]
    figures["energy_pj_per_bit"] = lane_energy(corner, data, schedule)
    if metered:
        parts = block_energies(corner, data, schedule, figures["energy_pj_per_bit"])
        figures |= {f"energy_{block}_pj_per_bit": energy for block, energy in parts.items()}
    figures |= read_eye(corner, data, schedule)

    # MODEL AGAINST TRANSISTORS
    read = read_figures(corner, data, schedule, codes, read_parameters(params, figure_parameters(codes)))
    model_eye, model_margin = trained.lane["eye"], trained.lane["margin"]
    figures |= {"eye_height_error_pct": agreement_pct(model_eye, read["eye_height_mv"], "eye height"),
                "eye_height_model_mv": model_eye, "eye_height_lane_mv": read["eye_height_mv"],
                "margin_error_pct": agreement_pct(model_margin, read["sampling_margin_ps"], "sampling margin"),
                "margin_model_ps": model_margin, "margin_lane_ps": read["sampling_margin_ps"],
                "margin_lane_r_ps": read["sampling_margin_r_ps"], "margin_lane_f_ps": read["sampling_margin_f_ps"],
                "relative_insertion_ps": read["relative_insertion_ps"]}

    figures |= {"trim_r_code": codes.trim_r, "trim_f_code": codes.trim_f, "delay_code": codes.delay,
                "gate_position": trained.gate, "gate_open_ui": codes.gate_open, "gate_close_ui": codes.gate_close,
                "model_read_errors": trained.trained["read_errors"]}
    figures |= {f"cpu_{name}_s": seconds for name, seconds in cpu.items()}
    figures["cpu_s"] = training.children_cpu()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


MODEL_NICENESS = 5

if __name__ == "__main__":
    from benches import blocks, training

    if sys.argv[1:] == ["model"]:
        # Below the lane's priority, so that the lane's serial run keeps its core on a busy machine.
        os.nice(MODEL_NICENESS)
        training.main()
        sys.exit(0)
    if sys.argv[1:] not in ([], ["energy"]):
        print(f"lane: unknown arguments {' '.join(sys.argv[1:])}; 'model' runs the model bench and 'energy' the "
              "lane with a supply meter on every block", file=sys.stderr)
        sys.exit(2)
    try:
        main(metered=sys.argv[1:] == ["energy"])
    except (LaneError, training.TrainingError, blocks.BlockError, spicerun.SimulationError, measure.MeasureError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        sys.exit(1)
