import tempfile
import types
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from benches import blocks, measure

VDD = 1.8
HALF = VDD / 2
CORNER = types.SimpleNamespace(name="tt", vdd=VDD, vddq=0.4, temp=25.0)


def logic_wave(changes, stop, initial=0, edge=20e-12, step=1e-12, high=VDD, low=0.0):
    """A waveform on a 1 ps grid whose level changes at the given times with linear edges."""
    points, level = [(0.0, initial)], initial
    for time, new in sorted(changes):
        points += [(time - edge / 2, level), (time + edge / 2, new)]
        level = new
    t = np.arange(0.0, stop, step)
    times, levels = zip(*points)
    return t, low + (high - low) * np.interp(t, times, levels)


def toggles(times, initial=0):
    changes, level = [], initial
    for time in times:
        level = 1 - level
        changes.append((time, level))
    return changes


class TrimCodes(unittest.TestCase):
    def test_sign_and_magnitude(self):
        self.assertEqual(blocks.trim_bits(0), [0, 0, 0, 0, 0])
        self.assertEqual(blocks.trim_bits(5), [1, 0, 1, 0, 0])
        self.assertEqual(blocks.trim_bits(21), [1, 0, 1, 0, 1])

    def test_out_of_range_fails(self):
        for number in (-1, 32):
            with self.assertRaises(blocks.BlockError):
                blocks.trim_bits(number)

    def test_search_order_and_jumps(self):
        search = blocks.Search.make()
        numbers = [segment[0] for segment in search.segments]
        self.assertEqual(numbers[0], 31)
        self.assertEqual(numbers[-1], 15)
        self.assertEqual(sorted(numbers), list(range(32)))
        jumps = {segment[0]: segment[4] for segment in search.segments}
        self.assertEqual(jumps[16], 0.0)
        self.assertEqual(jumps[15], 0.0)
        self.assertEqual(jumps[17], blocks.TRIM_STEP)
        steps, _ = search.steps()
        self.assertEqual(search.decisions, blocks.TRIM_WIDE[0] + 31 * blocks.TRIM_NARROW[0])
        self.assertAlmostEqual(steps[1], steps[0] / 2)


class TrimTable(unittest.TestCase):
    def search_waves(self, thresholds):
        """Search values as they stand after each code's last decision, for thresholds by code number."""
        search = blocks.Search.make()
        waves = {}
        for sampler, table in thresholds.items():
            times, values = [0.0], [0.0]
            for number, first, count, _, jump in search.segments:
                times.append(blocks.decision_time(first + count - 1, sampler) + blocks.WINDOW[1] + 5e-12)
                values.append(table[number] + jump)
            waves[sampler] = (np.array(times), np.array(values))
        return search, waves

    def thresholds(self, offset):
        return {number: offset + 3.1e-3 * (number if number < 16 else 16 - number) for number in range(32)}

    def test_known_thresholds_per_sampler(self):
        wanted = {"r": self.thresholds(0.4e-3), "f": self.thresholds(-0.7e-3)}
        search, waves = self.search_waves(wanted)
        for sampler in ("r", "f"):
            found = blocks.trim_table(search, waves[sampler][0], {sampler: waves[sampler][1]})
            for number in (0, 5, 16, 21, 31):
                self.assertAlmostEqual(found[(sampler, number)], wanted[sampler][number], places=9)
        self.assertAlmostEqual(found[("f", 15)], 46.5e-3 - 0.7e-3, places=9)
        self.assertAlmostEqual(found[("f", 31)], -46.5e-3 - 0.7e-3, places=9)

    def test_search_at_the_edge_of_its_reach_fails(self):
        wanted = self.thresholds(0.0)
        wanted[7] += 5e-3
        search, waves = self.search_waves({"r": wanted})
        with self.assertRaises(blocks.BlockError):
            blocks.trim_table(search, *waves["r"][:1], {"r": waves["r"][1]})

    def test_short_run_fails(self):
        search, waves = self.search_waves({"r": self.thresholds(0.0)})
        t, v = waves["r"]
        with self.assertRaises(measure.MeasureError):
            blocks.trim_table(search, t[:-3], {"r": v[:-3]})


class DelayTable(unittest.TestCase):
    PULSES = [2, 3, 2, 3]

    def slots(self, rise, fall, drop=None):
        starts, ends = [], []
        for index, (delay_rise, delay_fall) in enumerate(zip(rise, fall)):
            for pulse in range(self.PULSES[index]):
                time = index * blocks.DELAY_SLOT + blocks.DELAY_SETTLE + pulse * 1e-9
                starts += [(time, 1), (time + 500e-12, 0)]
                ends += [(time + delay_rise, 1), (time + 500e-12 + delay_fall, 0)]
        if drop is not None:
            ends.pop(drop)
        stop = len(rise) * blocks.DELAY_SLOT
        t, start_wave = logic_wave(starts, stop)
        _, end_wave = logic_wave(sorted(ends), stop)
        return t, start_wave, end_wave

    def test_known_rise_and_fall_delays(self):
        rise = np.array([700e-12, 715e-12, 1300e-12, 420e-12])
        fall = np.array([690e-12, 702e-12, 1250e-12, 405e-12])
        t, start, end = self.slots(rise, fall)
        found = blocks.slot_delays(t, start, end, HALF, blocks.DELAY_SLOT, self.PULSES)
        np.testing.assert_allclose(found["rise"], rise, atol=0.05e-12)
        np.testing.assert_allclose(found["fall"], fall, atol=0.05e-12)

    def test_lost_edge_fails(self):
        t, start, end = self.slots([500e-12] * 4, [480e-12] * 4, drop=5)
        with self.assertRaises(blocks.BlockError):
            blocks.slot_delays(t, start, end, HALF, blocks.DELAY_SLOT, self.PULSES)

    def test_long_bursts_at_the_top_codes(self):
        self.assertEqual(blocks.delay_pulses(0), 2)
        self.assertEqual(blocks.delay_pulses(48), 3)


class StepTables(unittest.TestCase):
    def response(self, tau, stop=6e-9):
        t = np.arange(0.0, stop, 5e-12)
        after = np.clip(t - 1.7e-9, 0.0, None)
        return t, -0.06 + 0.12 * (1 - np.exp(-after / tau)) * (t > 1.7e-9)

    def test_known_step(self):
        t, v = self.response(100e-12)
        table = blocks.step_table(t, v, 1e-9, 3.5e-9, 10e-12)
        self.assertEqual(len(table), 350)
        self.assertAlmostEqual(table[0], 0.0, places=9)
        self.assertAlmostEqual(table[80], 0.12 * (1 - np.exp(-1.0)), places=4)
        self.assertAlmostEqual(table[-1], 0.12, places=6)

    def test_unsettled_step_fails(self):
        t, v = self.response(1e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.step_table(t, v, 1e-9, 3.5e-9, 10e-12)

    def test_step_outside_the_run_fails(self):
        t, v = self.response(100e-12)
        with self.assertRaises(blocks.BlockError):
            blocks.step_table(t, v, -1e-9, 3.5e-9, 10e-12)
        with self.assertRaises(measure.MeasureError):
            blocks.step_table(t, v, 3e-9, 3.5e-9, 10e-12)

    def test_launch_is_the_nearest_crossing(self):
        t, logic = logic_wave([(1.02e-9, 1), (5.01e-9, 0)], 8e-9)
        self.assertAlmostEqual(blocks.launch_time(t, logic, HALF, 1e-9), 1.02e-9, places=14)
        self.assertAlmostEqual(blocks.launch_time(t, logic, HALF, 5e-9), 5.01e-9, places=14)
        with self.assertRaises(blocks.BlockError):
            blocks.launch_time(t, logic, HALF, 3e-9)


class ReadProbe(unittest.TestCase):
    def data(self):
        times = blocks.step_times()
        stop = blocks.STEP_FIRST + len(blocks.STEP_NAMES) * blocks.STEP_LENGTH
        t, dq = logic_wave([(times["dq_rise"], 1), (times["dq_fall"], 0)], stop)
        _, neighbour = logic_wave([(times["xt_rise"], 1), (times["xt_fall"], 0)], stop)
        difference = np.full_like(t, -0.06)
        for name, size in (("dq_rise", 0.12), ("dq_fall", -0.12)):
            after = np.clip(t - times[name] - 0.7e-9, 0.0, None)
            difference += size * (1 - np.exp(-after / 150e-12))
        for name, size in (("xt_rise", 2e-3), ("xt_fall", -2e-3)):
            after = np.clip(t - times[name] - 0.7e-9, 0.0, None)
            difference += size * (after / 100e-12) * np.exp(-after / 100e-12)
        return {"time": t, "v(dly_p)": 0.09 + difference / 2, "v(dly_n)": 0.09 - difference / 2,
                "v(mem_dq_d)": dq, "v(mem_a_d)": neighbour}

    def test_victim_and_neighbour_tables(self):
        found = blocks.read_tables(CORNER, self.data())
        self.assertAlmostEqual(found["dq_rest"], -0.06, places=9)
        self.assertAlmostEqual(found["dq_rise"][-1], 0.12, places=6)
        self.assertAlmostEqual(found["dq_fall"][-1], -0.12, places=6)
        self.assertAlmostEqual(found["dq_rise"][int(0.85e-9 / blocks.STEP_DT)], 0.12 * (1 - np.exp(-1)), places=4)
        self.assertAlmostEqual(found["xt_rise"].max(), 2e-3 / np.e, places=6)
        self.assertAlmostEqual(found["xt_fall"].min(), -2e-3 / np.e, places=6)
        self.assertEqual(len(found["xt_fall"]), int(round(blocks.STEP_TABLE / blocks.STEP_DT)))


class StrobePath(unittest.TestCase):
    IDLE, HIGH, LOW = 0.133, 0.39, -0.37
    PAD = {+1: 270e-12, -1: 280e-12}
    STRX = {+1: 152e-12, -1: 147e-12}
    GATE = {+1: 156e-12, -1: 150e-12}
    TAU = 4.3e-9

    def data(self, high=HIGH, low=LOW):
        stop = blocks.STROBE_RELEASE + blocks.STROBE_IDLE
        logic_edges = [blocks.STROBE_BURST + k * 500e-12 for k in range(blocks.STROBE_EDGES)]
        t, logic = logic_wave(toggles(logic_edges), stop)
        _, enable = logic_wave([(blocks.STROBE_ON, 1), (blocks.STROBE_RELEASE, 0)], stop)
        pad = [edge + self.PAD[+1 if k % 2 == 0 else -1] for k, edge in enumerate(logic_edges)]
        levels = [(0.0, self.IDLE), (blocks.STROBE_ON - 20e-12, self.IDLE), (blocks.STROBE_ON + 20e-12, low)]
        for k, time in enumerate(pad):
            before, after = (low, high) if k % 2 == 0 else (high, low)
            levels += [(time - 20e-12, before), (time + 20e-12, after)]
        levels.append((blocks.STROBE_RELEASE, low))
        times, values = zip(*levels)
        difference = np.interp(t, times, values)
        later = t > blocks.STROBE_RELEASE
        difference[later] = self.IDLE + (low - self.IDLE) * np.exp(-(t[later] - blocks.STROBE_RELEASE) / self.TAU)
        receiver = [time + self.STRX[+1 if k % 2 == 0 else -1] for k, time in enumerate(pad)]
        gated = [time + self.GATE[+1 if k % 2 == 0 else -1] for k, time in enumerate(receiver)]
        _, strobe = logic_wave([(blocks.STROBE_ON + 150e-12, 0), *toggles(receiver)], stop, initial=1)
        _, gate = logic_wave(toggles(gated), stop)
        return {"time": t, "v(dqs_t)": difference / 2, "v(dqs_c)": -difference / 2, "v(strobe)": strobe,
                "v(gated)": gate, "v(mem_t_d)": logic, "v(mem_t_oe)": enable}

    def test_known_delays_by_direction(self):
        found = blocks.strobe_figures(CORNER, self.data())
        for name, delays in (("dqs_pad", self.PAD), ("strx", self.STRX), ("gate", self.GATE)):
            self.assertAlmostEqual(found[f"{name}_rise"], delays[+1], delta=1e-12)
            self.assertAlmostEqual(found[f"{name}_fall"], delays[-1], delta=1e-12)
        self.assertAlmostEqual(found["idle"], self.IDLE, places=6)

    def test_swing_is_the_larger_peak_of_either_sign(self):
        self.assertAlmostEqual(blocks.strobe_figures(CORNER, self.data(0.39, -0.37))["swing"], 0.39, places=6)
        self.assertAlmostEqual(blocks.strobe_figures(CORNER, self.data(0.37, -0.39))["swing"], 0.39, places=6)

    def test_idle_return(self):
        found = blocks.strobe_figures(CORNER, self.data(0.37, -0.39))
        crossing = self.TAU * np.log((self.IDLE + 0.39) / self.IDLE)
        self.assertAlmostEqual(found["idle_crossing"], crossing, delta=2e-12)
        self.assertAlmostEqual(found["idle_tau"], self.TAU, delta=5e-12)

    def test_idle_return_needs_a_crossing_and_a_positive_idle(self):
        t = np.linspace(0.0, 20e-9, 2001)
        falling = -0.3 * np.exp(-t / 4e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.idle_return(t, falling, 1e-9, 0.13, 0.3)
        with self.assertRaises(blocks.BlockError):
            blocks.idle_return(t, falling + 0.2, 1e-9, -0.01, 0.3)

    def test_missing_burst_edge_fails(self):
        data = self.data()
        data["v(gated)"] = np.zeros_like(data["v(gated)"])
        with self.assertRaises(blocks.BlockError):
            blocks.strobe_figures(CORNER, data)


class PhaseSearch(unittest.TestCase):
    def test_boundary_is_the_midpoint_in_either_order(self):
        phases = np.array([10e-12, 20e-12, 30e-12, 40e-12])
        effects = np.array([False, False, True, True])
        self.assertEqual(blocks.boundary(phases, effects, "test"), (20e-12, 30e-12))
        self.assertEqual(blocks.boundary(phases[::-1], effects[::-1], "test"), (20e-12, 30e-12))

    def test_no_bracket_or_no_order_fails(self):
        phases = np.array([10e-12, 20e-12, 30e-12])
        for effects in ([True, True, True], [False, False, False], [False, True, False]):
            with self.assertRaises(blocks.BlockError):
                blocks.boundary(phases, np.array(effects), "test")

    def test_two_rounds_find_the_boundary(self):
        truth = {"open": 113.7e-12, "close": 141.2e-12}

        def deck(corner, phases, name):
            return [name], phases

        def fake(corner, name, lines, phases):
            return blocks.Run(name, phases, 1.0)

        def outcomes(phases, scheduled):
            return {kind: (np.asarray(values) + 0.3e-12, np.asarray(values) + 0.3e-12 > truth[kind])
                    for kind, values in scheduled.items()}

        with mock.patch.object(blocks, "simulate", fake):
            found, runs = blocks.two_round_search(CORNER, "test", deck, outcomes, ("open", "close"),
                                                  blocks.SETUP_PHASES)
        step = 25e-12 / (blocks.FINE_STEPS + 1)
        for kind in truth:
            self.assertLess(abs(found[kind] - truth[kind]), step)
        self.assertEqual(len(runs), 2)


class GateTrials(unittest.TestCase):
    SETUP = {"open": 100e-12, "close": 130e-12}

    def data(self, phases):
        count = len(phases["open"])
        strobes = blocks.setup_strobes(count)
        stop = strobes[-1] + 2e-9
        enable, passed = [], []
        for index in range(count):
            opening, closing = phases["open"][index], phases["close"][index]
            enable += [(strobes[2 * index] - opening, 1), (strobes[2 * index + 1] - closing, 0)]
            if opening > self.SETUP["open"]:
                passed.append(strobes[2 * index])
            if closing <= self.SETUP["close"]:
                passed.append(strobes[2 * index + 1])
        t, strobe = logic_wave([change for time in strobes for change in ((time, 1), (time + 500e-12, 0))], stop)
        _, en = logic_wave(enable, stop)
        _, gated = logic_wave([change for time in passed for change in ((time + 150e-12, 1), (time + 650e-12, 0))], stop)
        return {"time": t, "v(strobe)": strobe, "v(en)": en, "v(gated)": gated}

    def test_outcomes_by_kind(self):
        phases = {"open": np.array([80e-12, 120e-12, 60e-12]), "close": np.array([150e-12, 110e-12, 200e-12])}
        found = blocks.setup_outcomes(CORNER, self.data(phases), 3)
        np.testing.assert_allclose(found["open"][0], phases["open"], atol=0.1e-12)
        np.testing.assert_array_equal(found["open"][1], [False, True, False])
        np.testing.assert_allclose(found["close"][0], phases["close"], atol=0.1e-12)
        np.testing.assert_array_equal(found["close"][1], [True, False, True])

    def test_missing_enable_edge_fails(self):
        data = self.data({"open": np.array([80e-12]), "close": np.array([150e-12])})
        data["v(en)"] = np.zeros_like(data["v(en)"])
        with self.assertRaises(blocks.BlockError):
            blocks.setup_outcomes(CORNER, data, 1)


class LevelTrials(unittest.TestCase):
    SETUP = 40e-12

    def data(self, phases, broken=False):
        count = len(phases["rise"])
        stop = blocks.TRIAL_FIRST + count * blocks.LVL_PAIR
        strobe, enable, lvl = [], [], []
        for index in range(count):
            base = blocks.TRIAL_FIRST + index * blocks.LVL_PAIR
            for offset, level, phase in ((0.0, 1, phases["rise"][index]), (blocks.LVL_PAIR / 2, 0, phases["fall"][index])):
                change = base + offset + 2e-9
                strobe.append((change, level))
                enable += [(base + offset, 1), (base + offset + 1e-9, 0), (change + phase, 1), (change + 1.5e-9, 0)]
                lvl.append((base + offset + 0.1e-9, 1 - level if not broken else level))
                if phase > self.SETUP:
                    lvl.append((change + phase + 0.1e-9, level))
        t, strobe_wave = logic_wave(strobe, stop)
        _, enable_wave = logic_wave(enable, stop)
        _, lvl_wave = logic_wave(lvl, stop)
        return {"time": t, "v(strobe)": strobe_wave, "v(en)": enable_wave, "v(lvl)": lvl_wave}

    def test_outcomes_by_strobe_direction(self):
        phases = {"rise": np.array([20e-12, 60e-12]), "fall": np.array([70e-12, -30e-12])}
        found = blocks.lvl_outcomes(CORNER, self.data(phases), 2)
        np.testing.assert_allclose(found["rise"][0], phases["rise"], atol=0.1e-12)
        np.testing.assert_array_equal(found["rise"][1], [False, True])
        np.testing.assert_array_equal(found["fall"][1], [True, False])

    def test_preset_that_did_not_take_fails(self):
        phases = {"rise": np.array([60e-12]), "fall": np.array([70e-12])}
        with self.assertRaises(blocks.BlockError):
            blocks.lvl_outcomes(CORNER, self.data(phases, broken=True), 1)


class ApertureTrials(unittest.TestCase):
    APERTURE = {"r": 50e-12, "f": 30e-12}

    def data(self, phases):
        count = len(phases["r_up"])
        stop = blocks.TRIAL_FIRST + count * blocks.APERTURE_SET + 1e-9
        t = np.arange(0.0, stop, 1e-12)
        clock_changes = [change for k in range(int(stop / 1e-9)) for change in ((k * 1e-9, 1), (k * 1e-9 + 0.5e-9, 0))]
        _, clock = logic_wave(clock_changes[1:], stop)
        points, level, decisions = [(0.0, -0.06)], -0.06, {"r": [], "f": []}
        for index in range(count):
            for kind, (offset, direction) in blocks.APERTURE_KINDS.items():
                edge = blocks.TRIAL_FIRST + index * blocks.APERTURE_SET + offset
                flip = edge + phases[kind][index]
                points += [(flip - 50e-12, level), (flip + 50e-12, direction * 0.06)]
                level = direction * 0.06
                sampled = direction > 0 if flip < edge + self.APERTURE[kind[0]] else direction < 0
                decisions[kind[0]].append((edge + 0.3e-9, int(sampled)))
        times, values = zip(*points)
        difference = np.interp(t, times, values)
        _, qr = logic_wave(decisions["r"], stop)
        _, qf = logic_wave(decisions["f"], stop)
        return {"time": t, "v(ck)": clock, "v(inp)": 0.09 + difference / 2, "v(inn)": 0.09 - difference / 2,
                "v(qr)": qr, "v(qf)": qf}

    def test_each_sampler_by_its_own_edge(self):
        phases = {kind: np.array([0.0, 40e-12, 60e-12, 100e-12]) for kind in blocks.APERTURE_KINDS}
        found = blocks.aperture_outcomes(CORNER, self.data(phases), 4)
        np.testing.assert_array_equal(found["r_up"][1], [False, False, True, True])
        np.testing.assert_array_equal(found["r_down"][1], [False, False, True, True])
        np.testing.assert_array_equal(found["f_up"][1], [False, True, True, True])
        np.testing.assert_allclose(found["f_down"][0], phases["f_down"], atol=0.5e-12)

    def test_missing_flip_fails(self):
        phases = {kind: np.array([0.0]) for kind in blocks.APERTURE_KINDS}
        data = self.data(phases)
        data["v(inp)"] = data["v(inn)"].copy()
        with self.assertRaises((blocks.BlockError, measure.MeasureError)):
            blocks.aperture_outcomes(CORNER, data, 1)


class LastWord(unittest.TestCase):
    def data(self, word_rises):
        start = blocks.WORD_BURST
        clock = [change for k in range(4) for change in ((start + k * 1e-9, 1), (start + k * 1e-9 + 0.5e-9, 0))]
        t, ck = logic_wave(clock, 10e-9)
        _, wclk = logic_wave([(time, 1 - k % 2) for k, time in enumerate(word_rises)], 10e-9)
        return {"time": t, "v(ck)": ck, "v(wclk)": wclk}

    def test_from_the_last_falling_edge(self):
        last_fall = blocks.WORD_BURST + 3.5e-9
        found = blocks.word_delay(CORNER, self.data([last_fall + 1.46e-9]))
        self.assertAlmostEqual(found, 1.46e-9, delta=0.1e-12)

    def test_no_word_or_two_words_fail(self):
        for rises in ([], [3e-9, 3.5e-9, 7.4e-9]):
            with self.assertRaises(blocks.BlockError):
                blocks.word_delay(CORNER, self.data(rises))


class Launch(unittest.TestCase):
    def data(self, bits, delay, start_high=False):
        first = blocks.LAUNCH_FIRST
        clock = [change for k in range(8) for change in ((0.6e-9 + k * 1e-9, 1), (1.1e-9 + k * 1e-9, 0))]
        t, ck = logic_wave(clock, 9e-9)
        changes, previous = [], int(start_high)
        for index, bit in enumerate(bits):
            if bit != previous:
                changes.append((first + index * 500e-12 + delay[bit], bit))
            previous = bit
        _, wave = logic_wave(changes, 9e-9, initial=int(start_high), high=0.4)
        return t, ck, wave

    def test_rise_and_fall_apart(self):
        bits = (0, 1, 1, 0, 1, 0, 1, 0)
        t, ck, wave = self.data(bits, {1: 339e-12, 0: 331e-12})
        found = blocks.launch_delays(t, ck, wave, 0.2, HALF, bits, blocks.LAUNCH_FIRST)
        np.testing.assert_allclose(found[+1], [339e-12] * 3, atol=0.1e-12)
        np.testing.assert_allclose(found[-1], [331e-12] * 3, atol=0.1e-12)

    def test_lost_change_or_high_start_fails(self):
        bits = (0, 1, 1, 0, 1, 0, 1, 0)
        t, ck, wave = self.data((0, 1, 1, 0, 1, 0, 0, 0), {1: 339e-12, 0: 331e-12})
        with self.assertRaises(blocks.BlockError):
            blocks.launch_delays(t, ck, wave, 0.2, HALF, bits, blocks.LAUNCH_FIRST)
        t, ck, wave = self.data(bits, {1: 339e-12, 0: 331e-12}, start_high=True)
        with self.assertRaises(blocks.BlockError):
            blocks.launch_delays(t, ck, wave, 0.2, HALF, bits, blocks.LAUNCH_FIRST)


class GateLow(unittest.TestCase):
    # Short lows of 150, 250 and 350 ps; the latch takes the standing enable from 300 ps up.
    falls = blocks.low_falls(3)
    widths = (150e-12, 250e-12, 350e-12)

    def data(self, passing=(0, 0, 1), lost=None):
        changes, gated = [(0.5e-9, 1)], []
        for index, (fall, width) in enumerate(zip(self.falls, self.widths)):
            changes += [(fall - 2e-9, 0), (fall - 1e-9, 1), (fall, 0)]
            if index != lost:
                changes.append((fall + width, 1))
            if passing[index]:
                gated += [(fall + width + 150e-12, 1), (fall + 2e-9 + 150e-12, 0)]
        t, strobe = logic_wave(changes, 14e-9)
        _, output = logic_wave(gated, 14e-9)
        return t, strobe, output

    def test_widths_and_outcomes(self):
        t, strobe, output = self.data()
        widths, effects = blocks.low_outcomes(t, strobe, output, HALF, self.falls)
        np.testing.assert_allclose(widths, self.widths, atol=0.5e-12)
        np.testing.assert_array_equal(effects, [False, False, True])
        self.assertAlmostEqual(np.mean(blocks.boundary(widths, effects, "low")), 300e-12, delta=0.5e-12)

    def test_lost_rise_fails(self):
        t, strobe, output = self.data(lost=1)
        with self.assertRaises(blocks.BlockError):
            blocks.low_outcomes(t, strobe, output, HALF, self.falls)


# DRIVER ENABLES
# A synthetic driver run on a 1 ps grid: the data reaches a gate 200 ps after its ck1g launch when the gate rises
# and 190 ps after it when it falls, and each driver's gates are held low outside its own window.
RISE, FALL = 200e-12, 190e-12


def driver_run(windows, bits=blocks.DRIVE_STREAM, stop=30e-9):
    first = blocks.drive_first_launch()
    t = np.arange(0.0, stop, 1e-12)
    clock = [change for k in range(30) for change in ((0.6e-9 + k * 1e-9, 1), (1.1e-9 + k * 1e-9, 0))]
    _, ck = logic_wave(clock, stop)
    stream = [0, *bits, 0]
    high = np.zeros_like(t, dtype=bool)
    for index in range(1, len(stream)):
        launch = first + (index - 1) * 500e-12
        if stream[index] != stream[index - 1]:
            at = launch + (RISE if stream[index] else FALL)
            high = np.where(t >= at, bool(stream[index]), high)
    low = np.ones_like(t, dtype=bool)
    for index in range(1, len(stream)):
        launch = first + (index - 1) * 500e-12
        if stream[index] != stream[index - 1]:
            at = launch + (FALL if stream[index] else RISE)
            low = np.where(t >= at, not stream[index], low)
    data = {"time": t, "v(ck1g)": ck}
    for name, gates in (("oe_dq", blocks.DQ_GATES), ("oe_dqs", blocks.DQS_GATES)):
        on, off = windows[name]
        enabled = (t >= on) & (t < off)
        for gate in gates:
            data[gate] = np.where(enabled & (high if ".pu" in gate else low), VDD, 0.0)
    return data


class DriverEnables(unittest.TestCase):
    first = blocks.drive_first_launch()
    end = first + len(blocks.DRIVE_STREAM) * 500e-12

    def windows(self, dq, dqs):
        return {"oe_dq": (self.first + RISE + dq[0], self.end + FALL + dq[1]),
                "oe_dqs": (self.first + RISE + dqs[0], self.end + FALL + dqs[1])}

    def check(self, dq, dqs):
        found = blocks.drive_timing(CORNER, driver_run(self.windows(dq, dqs)))
        for name, (on, off) in (("oe_dq", dq), ("oe_dqs", dqs)):
            self.assertAlmostEqual(found[f"{name}_on"], on, delta=1e-12)
            self.assertAlmostEqual(found[f"{name}_off"], off, delta=1e-12)

    def test_known_offsets_either_side(self):
        self.check((-30e-12, 20e-12), (45e-12, -60e-12))
        self.check((45e-12, -60e-12), (-30e-12, 20e-12))

    def test_enables_a_whole_burst_ahead(self):
        self.check((-5.1e-9, -5.1e-9), (-5.1e-9, -5.1e-9))

    def test_missing_gate_fails(self):
        data = driver_run(self.windows((0.0, 0.0), (0.0, 0.0)))
        del data[blocks.DQS_GATES[2]]
        with self.assertRaises(blocks.BlockError):
            blocks.drive_timing(CORNER, data)

    def test_driver_on_outside_its_burst_fails(self):
        for dq in ((3e-9 - self.first - RISE, 0.0), (0.0, 20e-9)):
            with self.subTest(dq=dq), self.assertRaises(blocks.BlockError):
                blocks.drive_timing(CORNER, driver_run(self.windows(dq, (0.0, 0.0))))


class ParameterFile(unittest.TestCase):
    def values(self, points=3):
        return {name: float(index) for index, name in enumerate(blocks.parameter_names(points))} | {"step_points": points}

    def test_every_name_once_with_the_corner(self):
        text = blocks.parameter_text(CORNER, self.values(), 3)
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("#") and "corner tt" in lines[0])
        names = [line.split()[0] for line in lines[1:]]
        self.assertEqual(len(names), len(set(names)))
        self.assertEqual(set(names), set(blocks.parameter_names(3)))
        self.assertIn("step_points 3", lines)
        self.assertIn("dline_fall_ps_48", names)
        self.assertIn("trim_f_mv_31", names)
        self.assertIn("xt_fall_mv_2", names)
        self.assertNotIn("xt_fall_mv_3", names)

    def test_missing_extra_or_garbled_value_fails(self):
        for change in ({"idle_mv": None}, {"extra_ps": 1.0}, {"word_ps": float("nan")}):
            values = self.values()
            for name, value in change.items():
                if value is None:
                    del values[name]
                else:
                    values[name] = value
            with self.assertRaises(blocks.BlockError):
                blocks.parameter_text(CORNER, values, 3)


class DeckFigures(unittest.TestCase):
    def test_setup_and_aperture_average_in_ps(self):
        with mock.patch.object(blocks, "gate_setup", return_value=({"open": 110e-12, "close": 140e-12}, [])):
            values, figures, _ = blocks.run_setup(CORNER)
        self.assertAlmostEqual(values["gate_setup_ps"], 125.0)
        self.assertAlmostEqual(figures["gate_setup_close_ps"], 140.0)
        found = {"r_up": 50e-12, "r_down": 56e-12, "f_up": 30e-12, "f_down": 34e-12}
        with mock.patch.object(blocks, "sampler_aperture", return_value=(found, [])):
            values, _, _ = blocks.run_aperture(CORNER)
        self.assertAlmostEqual(values["aperture_r_ps"], 53.0)
        self.assertAlmostEqual(values["aperture_f_ps"], 32.0)
        with mock.patch.object(blocks, "lvl_setup", return_value=({"rise": 30e-12, "fall": 50e-12}, [])):
            values, _, _ = blocks.run_lvl(CORNER)
        self.assertAlmostEqual(values["lvl_setup_ps"], 40.0)


class Decks(unittest.TestCase):
    def test_a_failed_deck_fails_the_corner(self):
        def good(corner):
            return {"word_ps": 1460.0}, {}, [blocks.Run("word", {}, 2.0)]

        def bad(corner):
            raise blocks.BlockError("no crossing")

        with mock.patch.dict(blocks.DECKS, {"word": good, "lvl": bad}, clear=True), \
                mock.patch.object(blocks, "run_delay_part", self.delay_part):
            with self.assertRaises(blocks.BlockError) as caught:
                blocks.measure_corner(CORNER)
        self.assertIn("lvl", str(caught.exception))

    @staticmethod
    def delay_part(corner, codes):
        # 300 ps at code 0 and 10 ps a code on rise, 290 ps and 9 ps on fall
        codes = np.array(list(codes))
        table = {"rise": (300 + 10 * codes) * 1e-12, "fall": (290 + 9 * codes) * 1e-12}
        return table, blocks.Run(f"delay_{codes[0]}", {}, 1.0)

    def test_delay_parts_cover_every_code_once(self):
        for parts in (1, 3, 4, 7):
            codes = [code for part in blocks.delay_parts(parts) for code in part]
            self.assertEqual(codes, list(range(blocks.CODES)))
            self.assertEqual(len(blocks.delay_parts(parts)), parts)

    def test_delay_table_joined_from_its_parts(self):
        with mock.patch.dict(blocks.DECKS, {}, clear=True), \
                mock.patch.object(blocks, "run_delay_part", self.delay_part):
            values, figures, cpu = blocks.measure_corner(CORNER)
        self.assertAlmostEqual(values["dline_rise_ps_0"], 300.0)
        self.assertAlmostEqual(values["dline_fall_ps_48"], 290.0 + 9 * 48)
        self.assertAlmostEqual(figures["dline_span_ps"], 9 * 48)
        self.assertAlmostEqual(figures["dline_step_max_ps"], 10.0)
        self.assertAlmostEqual(figures["dline_step_min_ps"], 9.0)
        self.assertAlmostEqual(cpu["delay"], blocks.DELAY_PARTS * 1.0)

    def test_a_failed_delay_part_fails_the_corner(self):
        def broken(corner, codes):
            if codes[0] > 0:
                raise blocks.BlockError("slot 2: 1 rise edges in")
            return self.delay_part(corner, codes)

        with mock.patch.dict(blocks.DECKS, {}, clear=True), mock.patch.object(blocks, "run_delay_part", broken):
            with self.assertRaises(blocks.BlockError) as caught:
                blocks.measure_corner(CORNER)
        self.assertIn("delay", str(caught.exception))

    def test_a_later_part_starts_with_its_lower_selects_high(self):
        corner = types.SimpleNamespace(name="tt", vdd=1.8)
        with mock.patch.object(blocks, "includes", return_value=[]), \
                mock.patch.object(blocks, "gate_instance", return_value=[]), \
                mock.patch.object(blocks, "sampler_instance", return_value=[]), \
                mock.patch.object(blocks, "static_trims", return_value=[]):
            lines, _ = blocks.delay_deck(corner, range(12, 24), "delay_12")
        sources = {line.split()[0]: line for line in lines if line.startswith("Vsel")}
        self.assertEqual(sources["Vsel11"], "Vsel11 sel11_src 0 pwl(0.000000e+00 1.8)")
        self.assertIn("5.450000e-09 0 5.550000e-09 1.8)", sources["Vsel12"])
        self.assertIn("1.095000e-08 0 1.105000e-08 1.8)", sources["Vsel13"])
        self.assertTrue(any(line.startswith(".tran 5.0000e-11 6.6") for line in lines))
        self.assertIn("wrdata delay_12.txt v(gated) v(ck)", lines)

    def test_gate_by_its_port_list(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = Path(folder) / "cells.spice"
            corner = types.SimpleNamespace(netlist=netlist)
            netlist.write_text(".subckt gate ck en rstn out vdd vss\n.ends\n")
            self.assertEqual(blocks.gate_instance(corner, "s", "e", "r", "o"), ["Xgate s e r o vcore 0 gate"])
            netlist.write_text(".subckt gate ck en rstn out lvl vdd vss\n.ends\n")
            lines = blocks.gate_instance(corner, "s", "e", "r", "o", "l")
            self.assertEqual(lines[0], "Xgate s e r o l vcore 0 gate")
            self.assertIn("logic_load", lines[1])
            netlist.write_text(".subckt gate ck en rstn out lvl test vdd vss\n.ends\n")
            with self.assertRaises(blocks.BlockError):
                blocks.gate_instance(corner, "s", "e", "r", "o")


if __name__ == "__main__":
    unittest.main()
