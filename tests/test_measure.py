import unittest

import numpy as np

from benches import measure
from benches.stimulus import nrz_points, prbs7


UI = 500e-12


def nrz_wave(bits, start=1e-9, edge=50e-12, low=0.0, high=0.4, step=1e-12):
    points = nrz_points(bits, start, UI, edge, low, high)
    t = np.arange(0, start + (len(bits) + 1) * UI, step)
    times, volts = zip(*points)
    return t, np.interp(t, times, volts)


class BitErrors(unittest.TestCase):
    def test_counts_by_index(self):
        self.assertEqual(measure.bit_errors([1, 0, 1, 1], [1, 0, 1, 1]), 0)
        self.assertEqual(measure.bit_errors([1, 0, 1, 1], [0, 0, 1, 0]), 2)

    def test_a_shifted_stream_is_not_excused(self):
        sent = prbs7(64)
        self.assertGreater(measure.bit_errors(sent, np.roll(sent, 1)), 20)

    def test_lost_first_or_last_bit_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.bit_errors([1, 0, 1, 1], [0, 1, 1])
        with self.assertRaises(measure.MeasureError):
            measure.bit_errors([1, 0, 1, 1], [1, 0, 1])

    def test_garbled_bits_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.bit_errors([1, 0, 1], [1, 0, 2])
        with self.assertRaises(measure.MeasureError):
            measure.bit_errors([], [])


class Sampling(unittest.TestCase):
    def test_bits_at_bit_centres(self):
        bits = prbs7(32)
        t, v = nrz_wave(bits)
        centres = 1e-9 + (np.arange(32) + 0.5) * UI
        self.assertEqual(measure.bit_errors(bits, measure.bits_at(t, v, centres, 0.2)), 0)

    def test_sampling_outside_the_run_fails(self):
        t, v = nrz_wave([0, 1, 0])
        with self.assertRaises(measure.MeasureError):
            measure.values_at(t, v, [t[-1] + 1e-12])

    def test_garbled_waves_fail(self):
        t = np.linspace(0, 1e-9, 11)
        with self.assertRaises(measure.MeasureError):
            measure.crossings(t, np.full(11, np.nan), 0.2)
        with self.assertRaises(measure.MeasureError):
            measure.crossings(t[::-1], np.zeros(11), 0.2)
        with self.assertRaises(measure.MeasureError):
            measure.crossings(t, np.zeros(10), 0.2)


class Crossings(unittest.TestCase):
    def test_rising_and_falling_apart(self):
        t, v = nrz_wave([0, 1, 1, 0, 1], edge=100e-12)
        rising = measure.crossings(t, v, 0.2, +1)
        falling = measure.crossings(t, v, 0.2, -1)
        np.testing.assert_allclose(rising, [1e-9 + UI, 1e-9 + 4 * UI], atol=1e-13)
        np.testing.assert_allclose(falling, [1e-9 + 3 * UI], atol=1e-13)

    def test_delays_pair_each_start_with_the_next_end(self):
        found = measure.delays([1e-9, 2e-9], [1.3e-9, 2.1e-9, 2.9e-9], 500e-12)
        np.testing.assert_allclose(found, [300e-12, 100e-12], atol=1e-15)

    def test_since_last_takes_the_latest_reference(self):
        found = measure.since_last([1.3e-9, 2.1e-9], [0.5e-9, 1e-9, 2e-9], 400e-12)
        np.testing.assert_allclose(found, [300e-12, 100e-12], atol=1e-15)
        with self.assertRaises(measure.MeasureError):
            measure.since_last([1.6e-9], [1e-9], 400e-12)
        with self.assertRaises(measure.MeasureError):
            measure.since_last([0.9e-9], [1e-9], 400e-12)

    def test_missing_end_event_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.delays([1e-9, 2e-9], [1.3e-9], 500e-12)


class EyeOpening(unittest.TestCase):
    def test_clean_stream_is_fully_open(self):
        bits = prbs7(64)
        t, v = nrz_wave(bits, edge=1e-12)
        starts = 1e-9 + np.arange(64) * UI
        found = measure.eye(t, v, starts, bits, UI, 0.2)
        self.assertAlmostEqual(found.height, 0.4, places=3)
        self.assertAlmostEqual(found.width, 1.0, delta=0.02)

    def test_height_is_the_worst_one_less_the_worst_zero_in_either_order(self):
        bits = np.array([1, 0] * 16)
        starts = 1e-9 + np.arange(32) * UI
        for weak in (0, 30):
            low = np.zeros(32)
            high = np.full(32, 0.4)
            high[weak] = 0.3
            low[weak + 1] = 0.05
            levels = np.where(bits == 1, high, low)
            t = np.arange(0, 1e-9 + 33 * UI, 1e-12)
            v = levels[np.clip(((t - 1e-9) // UI).astype(int), 0, 31)]
            found = measure.eye(t, v, starts, bits, UI, 0.2)
            self.assertAlmostEqual(found.height, 0.25, places=6)

    def test_width_loses_twice_the_edge_jitter(self):
        bits = np.array([0, 1] * 32)
        starts = 1e-9 + np.arange(64) * UI
        jitter = np.where(np.arange(64) % 4 == 1, 40e-12, -40e-12)
        points = []
        for k, bit in enumerate(bits):
            edge_at = starts[k] + jitter[k]
            points += [(edge_at, 0.4 * (1 - bit)), (edge_at + 1e-12, 0.4 * bit)]
        t = np.arange(0, starts[-1] + 2 * UI, 1e-12)
        times, volts = zip(*points)
        v = np.interp(t, times, volts)
        found = measure.eye(t, v, starts, bits, UI, 0.2, steps=500)
        self.assertAlmostEqual(found.width, (UI - 80e-12) / UI, delta=0.01)
        self.assertAlmostEqual(found.opens, 40e-12 / UI, delta=0.01)
        self.assertAlmostEqual(found.centre, 0.5, delta=0.01)

    def test_centre_follows_a_late_stream(self):
        bits = prbs7(64)
        t, v = nrz_wave(bits, start=1e-9 + 150e-12)
        found = measure.eye(t, v, 1e-9 + np.arange(64) * UI, bits, UI, 0.2)
        self.assertAlmostEqual(found.centre * UI, 250e-12 + 150e-12, delta=10e-12)

    def test_wrong_bits_close_the_eye(self):
        bits = prbs7(64)
        t, v = nrz_wave(bits)
        starts = 1e-9 + np.arange(64) * UI
        found = measure.eye(t, v, starts, np.roll(bits, 1), UI, 0.2)
        self.assertLess(found.height, 0)
        self.assertEqual(found.width, 0)

    def test_a_constant_stream_has_no_eye(self):
        t, v = nrz_wave([1] * 8)
        with self.assertRaises(measure.MeasureError):
            measure.eye(t, v, 1e-9 + np.arange(8) * UI, [1] * 8, UI, 0.2)


# RAMP READ
# The model check's hand-computed read: each DQ transition is a linear ramp of 120 mV from 900 to 1100 ps after
# its launch about a rest of -60 mV, so the input crosses 0 mV 1000 ps after it, and each neighbour's transition
# adds a 5 mV box from 1200 to 1300 ps. Neighbours that send the complement pull every transition bit to +-50 mV
# in the box, so the eye height there is 100 mV, or 110 mV with one neighbour. The eye at 0 mV runs from 1000
# to 1500 ps after each launch.
FIRST = 2e-9
PS = 1e-12


def table_wave(t, launches, rising, table):
    """Superposed step responses, each a piecewise-linear table of (age in ps, mV) held beyond its ends."""
    ages, volts = zip(*table)
    v = np.zeros_like(t)
    for launch, up in zip(launches, rising):
        v += (1 if up else -1) * np.interp((t - launch) / PS, ages, volts) * 1e-3
    return v


def ramp_read(bits, neighbours=2, offset=0.0):
    bits = np.asarray(bits)
    launches = FIRST + np.arange(bits.size) * UI
    previous = np.concatenate([[0], bits[:-1]])
    changed = bits != previous
    t = np.arange(0, FIRST + (bits.size + 4) * UI, PS)
    ramp = [(900, 0.0), (1100, 120.0)]
    box = [(1190, 0.0), (1200, 5.0), (1300, 5.0), (1310, 0.0)]
    v = -60e-3 + offset + table_wave(t, launches[changed], bits[changed] == 1, ramp)
    v += neighbours * table_wave(t, launches[changed], bits[changed] == 0, box)
    return t, v, launches


class SampledEye(unittest.TestCase):
    bits = prbs7(64, 0x5A)

    def test_height_at_the_instants_in_the_crosstalk_box(self):
        for neighbours, height in ((2, 0.100), (1, 0.110), (0, 0.120)):
            t, v, launches = ramp_read(self.bits, neighbours)
            with self.subTest(neighbours=neighbours):
                self.assertAlmostEqual(measure.eye_height_at(t, v, launches + 1250 * PS, self.bits), height, places=9)

    def test_each_bit_at_its_own_instant(self):
        t, v, launches = ramp_read(self.bits)
        instants = launches + np.where(np.arange(64) % 2, 1250, 1000) * PS
        self.assertAlmostEqual(measure.eye_height_at(t, v, instants, self.bits), 0.0, places=9)
        instants = launches + np.where(np.arange(64) % 2, 1150, 1250) * PS
        self.assertAlmostEqual(measure.eye_height_at(t, v, instants, self.bits), 0.100, places=9)

    def test_weakest_one_and_zero_in_either_order(self):
        bits = np.array([1, 0] * 8)
        for weak in (0, 14):
            levels = np.where(bits == 1, 0.06, -0.06)
            levels[weak] = 0.02
            levels[weak + 1] = -0.01
            t = np.arange(0, 20 * UI, PS)
            v = levels[np.clip((t // UI).astype(int), 0, 15)]
            with self.subTest(weak=weak):
                self.assertAlmostEqual(measure.eye_height_at(t, v, (np.arange(16) + 0.5) * UI, bits), 0.03, places=9)

    def test_bits_sent_one_late_close_the_eye(self):
        t, v, launches = ramp_read(self.bits)
        self.assertLess(measure.eye_height_at(t, v, launches + 1250 * PS, np.roll(self.bits, 1)), -0.09)


class SamplingMargin(unittest.TestCase):
    bits = prbs7(64, 0x5A)

    def margin(self, t, v, launches, at_ps, threshold=0.0, bits=None):
        bits = self.bits if bits is None else bits
        return measure.sampling_margin(t, v, launches + at_ps * PS, bits, threshold, UI) / PS

    def test_distance_to_the_nearer_edge(self):
        t, v, launches = ramp_read(self.bits)
        for at, margin in ((1250, 250), (1100, 100), (1420, 80), (1010, 10)):
            with self.subTest(at=at):
                self.assertAlmostEqual(self.margin(t, v, launches, at), margin, places=2)

    def test_edges_apart(self):
        t, v, launches = ramp_read(self.bits)
        instants = launches + 1100 * PS
        self.assertAlmostEqual(measure.eye_edge(t, v, instants, self.bits, 0.0, -1, UI) / PS, -100, places=2)
        self.assertAlmostEqual(measure.eye_edge(t, v, instants, self.bits, 0.0, +1, UI) / PS, 400, places=2)

    def test_threshold_moves_with_the_input(self):
        # With the input 20 mV higher, the eye at +20 mV is the eye at 0 mV of the plain input. A threshold d
        # below that meets the ramps d / 120 x 200 ps earlier on ones and later on zeros, and the zeros set both
        # edges: the eye runs from 1033.3 to 1466.7 ps at 0 mV and from 1066.7 to 1433.3 ps at -20 mV.
        t, v, launches = ramp_read(self.bits, offset=0.020)
        for at, threshold, margin in ((1100, 0.020, 100), (1420, 0.020, 80), (1100, 0.0, 200 / 3),
                                      (1420, 0.0, 140 / 3), (1100, -0.020, 100 / 3), (1250, -0.020, 550 / 3)):
            with self.subTest(at=at, threshold=threshold):
                self.assertAlmostEqual(self.margin(t, v, launches, at, threshold), margin, places=2)

    def test_closed_eye_is_negative(self):
        t, v, launches = ramp_read(self.bits)
        for at in (900, 1600):
            with self.subTest(at=at):
                self.assertAlmostEqual(self.margin(t, v, launches, at), -102, places=6)

    def test_an_eye_open_for_a_whole_ui_gives_a_ui(self):
        t = np.arange(0, 20e-9, 10 * PS)
        v = np.where(t < 10e-9, 0.05, -0.05)
        bits = np.array([1, 1, 0, 0])
        instants = np.array([3e-9, 5e-9, 14e-9, 16e-9])
        self.assertEqual(measure.sampling_margin(t, v, instants, bits, 0.0, UI), UI)

    def test_worse_sampler_in_either_order(self):
        t, v, launches = ramp_read(self.bits)
        even, odd = np.arange(64) % 2 == 0, np.arange(64) % 2 == 1
        early = launches + 1100 * PS
        late = launches + 1300 * PS
        for r_at, f_at, worst in ((early, late, "R"), (late, early, "F")):
            samplers = {"R": measure.Sampler(r_at[even], self.bits[even], 0.0),
                        "F": measure.Sampler(f_at[odd], self.bits[odd], 0.0)}
            margin, name = measure.worse_sampling_margin(t, v, samplers, UI)
            with self.subTest(worst=worst):
                self.assertEqual(name, worst)
                self.assertAlmostEqual(margin / PS, 100, places=2)
        samplers = {"R": measure.Sampler(early[even], self.bits[even], 0.0),
                    "F": measure.Sampler(launches[odd] + 900 * PS, self.bits[odd], 0.0)}
        margin, name = measure.worse_sampling_margin(t, v, samplers, UI)
        self.assertEqual(name, "F")
        self.assertLess(margin, 0)

    def test_bad_inputs_fail(self):
        t, v, launches = ramp_read(self.bits)
        instants = launches + 1250 * PS
        cases = {"fewer instants": (instants[:-1], self.bits, 0.0, UI),
                 "garbled bit": (instants, np.where(np.arange(64) == 5, 2, self.bits), 0.0, UI),
                 "no bits": ([], [], 0.0, UI),
                 "no zeros": (instants, np.ones(64, dtype=int), 0.0, UI),
                 "instant not a number": (np.where(np.arange(64) == 3, np.nan, instants), self.bits, 0.0, UI),
                 "threshold not a number": (instants, self.bits, np.nan, UI),
                 "no ui": (instants, self.bits, 0.0, 0.0),
                 "scan beyond the run": (instants + 2 * UI, self.bits, 0.0, UI)}
        for name, (at, bits, threshold, ui) in cases.items():
            with self.subTest(name=name):
                with self.assertRaises(measure.MeasureError):
                    measure.sampling_margin(t, v, at, bits, threshold, ui)
        for name in ("fewer instants", "garbled bit", "no bits", "no zeros", "instant not a number"):
            at, bits = cases[name][:2]
            with self.subTest(name=name):
                with self.assertRaises(measure.MeasureError):
                    measure.eye_height_at(t, v, at, bits)
        with self.assertRaises(measure.MeasureError):
            measure.eye_height_at(t[:-1], v, instants, self.bits)
        with self.assertRaises(measure.MeasureError):
            measure.eye_edge(t, v, launches + 900 * PS, self.bits, 0.0, +1, UI)
        with self.assertRaises(measure.MeasureError):
            measure.worse_sampling_margin(t, v, {}, UI)


class Energy(unittest.TestCase):
    def test_supply_delivering_power_is_positive(self):
        t = np.linspace(0, 20e-9, 201)
        current = np.full(201, -1e-3)
        self.assertAlmostEqual(measure.energy(t, current, 1.8, 5e-9, 15e-9), 18e-12, delta=1e-16)

    def test_window_is_respected(self):
        t = np.linspace(0, 20e-9, 20001)
        current = np.where(t < 10e-9, -1e-3, -3e-3)
        self.assertAlmostEqual(measure.energy(t, current, 1.0, 5e-9, 15e-9), 20e-12, delta=2e-14)
        self.assertAlmostEqual(measure.energy(t, current, 1.0, 12e-9, 15e-9), 9e-12, delta=2e-14)

    def test_window_outside_the_run_fails(self):
        t = np.linspace(0, 20e-9, 201)
        with self.assertRaises(measure.MeasureError):
            measure.energy(t, np.zeros(201), 1.8, 5e-9, 25e-9)


class Prbs(unittest.TestCase):
    def test_period_and_balance(self):
        bits = prbs7(254)
        np.testing.assert_array_equal(bits[:127], bits[127:])
        self.assertEqual(int(bits[:127].sum()), 64)
        self.assertFalse(any(np.array_equal(bits[:127], np.roll(bits[:127], shift)) for shift in range(1, 127)))

    def test_longest_runs(self):
        text = "".join(map(str, prbs7(127 * 2)))[:127 + 7]
        self.assertIn("1111111", text)
        self.assertNotIn("11111111", text)
        self.assertNotIn("0000000", text)

    def test_seeds_differ(self):
        self.assertGreater(measure.bit_errors(prbs7(64, 0x7F), prbs7(64, 0x15)), 10)


if __name__ == "__main__":
    unittest.main()
