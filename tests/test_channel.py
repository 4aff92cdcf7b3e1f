import contextlib
import importlib.util
import io
import pathlib
import shutil
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("channel_check", ROOT / "benches" / "channel_check.py")
channel_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(channel_check)

CORNER_FREQ = 5e9
STEP = 10e6
STOP = 150e9
EDGE = 20e-12
WIDTH = 500e-12
START = 100e-12
AMPLITUDE = 0.8


def trapezoid():
    times = np.array([0.0, START, START + EDGE, START + WIDTH, START + WIDTH + EDGE, 4e-9])
    values = np.array([0.0, 0.0, AMPLITUDE, AMPLITUDE, 0.0, 0.0])
    return times, values


def lowpass_response(times, values, t, tau, delay=0.0):
    """First-order low-pass driven by a PWL: a sum of shifted ramp responses."""
    slopes = np.diff(values) / np.diff(times)
    kinks = np.diff(np.concatenate(([0.0], slopes, [0.0])))
    result = np.zeros_like(t)
    for corner, kink in zip(times, kinks):
        age = np.clip(t - delay - corner, 0.0, None)
        result += kink * (age - tau * (1 - np.exp(-age / tau)))
    return result


class LowPassPulse(unittest.TestCase):
    def setUp(self):
        self.freq = STEP * np.arange(1, round(STOP / STEP) + 1)
        self.tau = 1 / (2 * np.pi * CORNER_FREQ)
        self.source_t, self.source_v = trapezoid()

    def predict(self, transfer, dc):
        return channel_check.ifft_response(self.freq, transfer, dc, self.source_t, self.source_v)

    def error(self, t, v, expected_v):
        return channel_check.error_pct(t, expected_v, t, v, 0.0, 4e-9)

    def test_matches_analytic(self):
        t, v = self.predict(1 / (1 + 1j * self.freq / CORNER_FREQ), 1.0)
        expected = lowpass_response(self.source_t, self.source_v, t, self.tau)
        self.assertLess(self.error(t, v, expected), 0.1)
        self.assertAlmostEqual(np.max(v), AMPLITUDE * (1 - np.exp(-(WIDTH - EDGE) / self.tau)), delta=2e-3)

    def test_pure_delay_moves_later(self):
        delay = 37e-12
        transfer = np.exp(-2j * np.pi * self.freq * delay) / (1 + 1j * self.freq / CORNER_FREQ)
        t, v = self.predict(transfer, 1.0)
        expected = lowpass_response(self.source_t, self.source_v, t, self.tau, delay)
        self.assertLess(self.error(t, v, expected), 0.1)

    def test_wrong_gain_sign_and_edge_fail(self):
        t, v = self.predict(1 / (1 + 1j * self.freq / CORNER_FREQ), 1.0)
        expected = lowpass_response(self.source_t, self.source_v, t, self.tau)
        tolerance = channel_check.PULSE_TOLERANCE_PCT
        self.assertGreater(self.error(t, 2 * v, expected), tolerance)
        self.assertGreater(self.error(t, -v, expected), tolerance)

        # rising edge one edge time late, falling edge unchanged
        late_t = self.source_t.copy()
        late_t[1:3] += EDGE
        late = lowpass_response(late_t, self.source_v, t, self.tau)
        self.assertGreater(self.error(t, late, expected), tolerance)

    def test_dc_is_taken_from_the_argument(self):
        t, v = self.predict(np.full(self.freq.shape, 0.5, complex) / (1 + 1j * self.freq / CORNER_FREQ), 0.5)
        expected = 0.5 * lowpass_response(self.source_t, self.source_v, t, self.tau)
        self.assertLess(self.error(t, v, expected), 0.1)

        # a wrong DC bin shifts the whole period, which the settling check sees
        with self.assertRaises(ValueError):
            self.predict(0.5 / (1 + 1j * self.freq / CORNER_FREQ), 5.0)

    def test_band_edge_cut_raises(self):
        short = self.freq[self.freq <= 30e9]
        with self.assertRaises(ValueError):
            channel_check.ifft_response(short, np.ones(short.shape, complex), 1.0, self.source_t, self.source_v)

    def test_coarse_grid_raises(self):
        # a 20 MHz pole rings longer than the 100 ns period
        transfer = 1 / (1 + 1j * self.freq / 2e6)
        with self.assertRaises(ValueError):
            self.predict(transfer, 1.0)

    def test_grid_checks(self):
        with self.assertRaises(ValueError):
            channel_check.grid_step(np.logspace(7, 10, 100))
        with self.assertRaises(ValueError):
            channel_check.grid_step(STEP * np.arange(0, 100))
        uneven = STEP * np.arange(1, 101)
        uneven[50] += 0.3 * STEP
        with self.assertRaises(ValueError):
            channel_check.grid_step(uneven)
        with self.assertRaises(ValueError):
            self.predict(np.full(self.freq.shape, np.nan, complex), 1.0)


class PwlSpectrum(unittest.TestCase):
    def test_against_numerical_transform(self):
        times, values = trapezoid()
        fine = np.linspace(0, times[-1], 400001)
        signal = np.interp(fine, times, values)
        for freq in [0.0, 1e9, 3.3e9, 17e9]:
            kernel = signal * np.exp(-2j * np.pi * freq * fine)
            numeric = np.sum(0.5 * (kernel[1:] + kernel[:-1]) * np.diff(fine))
            analytic = channel_check.pwl_spectrum(times, values, np.array([freq]))[0]
            self.assertLess(abs(analytic - numeric), 1e-4 * AMPLITUDE * WIDTH)

    def test_bad_pwl_raises(self):
        with self.assertRaises(ValueError):
            channel_check.pwl_spectrum([0, 1, 1], [0, 1, 0], np.array([1.0]))
        with self.assertRaises(ValueError):
            channel_check.pwl_spectrum([0, 1, 2], [0, 1, 1], np.array([1.0]))


class Comparison(unittest.TestCase):
    def test_known_error(self):
        t = np.linspace(0, 1, 11)
        reference = np.sin(np.pi * t)
        self.assertAlmostEqual(channel_check.error_pct(t, reference, t, 0.9 * reference, 0, 1), 10.0)

    def test_window_outside_data_raises(self):
        t = np.linspace(0, 1, 11)
        with self.assertRaises(ValueError):
            channel_check.error_pct(t, t, t, t, 0, 2)

    def test_judge(self):
        self.assertEqual(channel_check.judge(-2.05, 0.5), [])
        self.assertEqual(len(channel_check.judge(-2.2, 0.5)), 1)
        self.assertEqual(len(channel_check.judge(-1.8, 0.5)), 1)
        self.assertEqual(len(channel_check.judge(-2.0, 5.0)), 1)


class Parsing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "table.dat"

    def tearDown(self):
        self.folder.cleanup()

    def test_good_table(self):
        self.path.write_text(" 1.0e7 0.5 -0.1 \n 2.0e7 0.4 -0.2 \n")
        table = channel_check.read_table(self.path, 3)
        self.assertEqual(table.shape, (2, 3))
        self.assertEqual(table[1, 2], -0.2)

    def test_missing_file_raises(self):
        with self.assertRaises(FileNotFoundError):
            channel_check.read_table(self.path, 3)

    def test_nan_raises(self):
        self.path.write_text("1.0e7 0.5 -0.1\n2.0e7 nan -0.2\n")
        with self.assertRaises(ValueError):
            channel_check.read_table(self.path, 3)

    def test_wrong_column_count_raises(self):
        self.path.write_text("1.0e7 0.5 -0.1\n2.0e7 0.4\n")
        with self.assertRaises(ValueError):
            channel_check.read_table(self.path, 3)

    def test_garbled_and_empty_raise(self):
        self.path.write_text("1.0e7 0.5 x\n")
        with self.assertRaises(ValueError):
            channel_check.read_table(self.path, 3)
        self.path.write_text("\n")
        with self.assertRaises(ValueError):
            channel_check.read_table(self.path, 3)

    def test_log_value(self):
        log = "noise\ns21_1ghz_db = -2.001\n"
        self.assertEqual(channel_check.read_value(log, "s21_1ghz_db"), -2.001)
        with self.assertRaises(ValueError):
            channel_check.read_value(log, "transfer_dc")
        with self.assertRaises(ValueError):
            channel_check.read_value("transfer_dc = nan\n", "transfer_dc")


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not installed")
class Simulation(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_deck_error_raises(self):
        deck = "bad deck\nV1 a 0 1\nX1 a b nosuch\n.end\n"
        with self.assertRaises(channel_check.CheckError):
            channel_check.run_ngspice(deck, "bad", self.work, [])

    def test_missing_output_raises(self):
        deck = "quiet deck\nV1 a 0 1\nR1 a 0 50\n.control\nop\n.endc\n.end\n"
        with self.assertRaises(channel_check.CheckError):
            channel_check.run_ngspice(deck, "quiet", self.work, ["never.dat"])

    def test_missing_channel_fails_the_check(self):
        original = channel_check.CHANNEL
        channel_check.CHANNEL = self.work / "absent.sp"
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(channel_check.main(["--work", str(self.work)]), 2)
        finally:
            channel_check.CHANNEL = original


if __name__ == "__main__":
    unittest.main()
