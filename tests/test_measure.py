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
