import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import lane, measure, spicerun, strobe

VDD = 1.8
STEP = 5e-12


class Corner:
    name, vdd, vddq = "tt", VDD, 0.4


def levels(t, spans):
    """1 inside any of the (start, stop) spans, 0 elsewhere, with 20 ps ramps."""
    wave = np.zeros_like(t)
    for start, stop in spans:
        wave = np.maximum(wave, np.clip((t - start) / 20e-12, 0, 1) * np.clip((stop - t) / 20e-12, 0, 1))
    return wave


def synthetic(schedule, noise_mv=(80, 70), glitches=(), drop_pulse=False, late_close=False):
    """Waveforms of a working bench: the idle pins at 133 mV with a tone of the given peak in each idle window,
    the receiver low in each preamble and postamble and toggling in each burst, the gate passing the bursts,
    and gate glitches (start times) added in the idle windows."""
    t = np.arange(0, schedule.stop, STEP)
    delay = 0.3e-9
    opens = [lane.LAUNCH + ui * strobe.UI for ui in schedule.opens]
    closes = [lane.LAUNCH + ui * strobe.UI for ui in schedule.closes]
    if late_close:
        closes[0] = schedule.reads[0].release + 2e-9
    enable = levels(t, list(zip(opens, closes)))
    low_spans, burst_spans = [], []
    for read in schedule.reads:
        low_spans.append((read.preamble + delay, read.release + delay))
        for k in range(0, strobe.BURST_BITS, 2):
            if drop_pulse and read is schedule.reads[0] and k == 4:
                continue
            burst_spans.append((read.first_bit + delay + k * strobe.UI, read.first_bit + delay + (k + 1) * strobe.UI))
    receiver = np.clip(1 - levels(t, low_spans) + levels(t, burst_spans), 0, 1)
    gated = levels(t, burst_spans + [(start, start + 100e-12) for start in glitches])
    pins = np.full_like(t, 0.133)
    source = np.zeros_like(t)
    for (start, read), peak in zip(zip(opens, schedule.reads), noise_mv):
        inside = (t >= start) & (t <= read.preamble)
        pins[inside] += peak * 1e-3 * np.sin(2 * np.pi * 1e9 * t[inside])
        source[inside] += 20 * peak * 1e-3 * np.sin(2 * np.pi * 1e9 * t[inside])
    for read in schedule.reads:
        driven = (t > read.preamble) & (t < read.release)
        pins[driven] = np.where(receiver[driven] > 0.5, 0.4, -0.4)
    lvl = levels(t, [(opens[0] + 0.2e-9, schedule.reads[0].release + strobe.RESET_AFTER), (opens[1] + 0.2e-9, t[-1] + 1)])
    return {"time": t, "v(dqs_t)": pins, "v(dqs_c)": np.zeros_like(t), "v(noise_t_src)": source / 2,
            "v(noise_c_src)": -source / 2, "v(strobe)": VDD * receiver, "v(enable)": VDD * enable,
            "v(gated)": VDD * gated, "v(lvl)": VDD * lvl}


class NoiseTest(unittest.TestCase):
    def test_same_seed_same_record(self):
        _, first = strobe.band_limited_noise(7, 50e-9)
        _, again = strobe.band_limited_noise(7, 50e-9)
        _, other = strobe.band_limited_noise(8, 50e-9)
        np.testing.assert_array_equal(first, again)
        self.assertGreater(np.max(np.abs(first - other)), 0.1)

    def test_unit_peak_and_ramp(self):
        time, noise = strobe.band_limited_noise(7, 50e-9)
        self.assertAlmostEqual(np.max(np.abs(noise)), 1.0, places=12)
        self.assertEqual(noise[0], 0.0)
        self.assertAlmostEqual(time[1] - time[0], strobe.NOISE_STEP)

    def test_band(self):
        # Power is split about evenly below the band edge and falls away above it.
        _, noise = strobe.band_limited_noise(11, 2e-6)
        power = np.abs(np.fft.rfft(noise)) ** 2
        frequency = np.fft.rfftfreq(len(noise), strobe.NOISE_STEP)
        share = lambda low, high: power[(frequency >= low) & (frequency < high)].sum() / power.sum()
        self.assertGreater(share(1e9, 2e9), 0.4)
        self.assertLess(share(1e9, 2e9), 0.6)
        self.assertLess(share(3e9, np.inf), 0.02)

    def test_short_record_fails(self):
        with self.assertRaises(strobe.StrobeError):
            strobe.band_limited_noise(7, 100e-12)


class ResponseTest(unittest.TestCase):
    def setUp(self):
        _, self.first = strobe.band_limited_noise(3, 40e-9)
        _, self.second = strobe.band_limited_noise(4, 40e-9)
        self.frequencies = np.linspace(0, 20e9, 2001)

    def test_gain_and_sign(self):
        flat = np.full(self.frequencies.size, 0.5 + 0j)
        out = strobe.response(strobe.NOISE_STEP, [self.first, self.second], self.frequencies, [flat, -flat])
        np.testing.assert_allclose(out, 0.5 * (self.first - self.second), atol=1e-9)

    def test_delay(self):
        delay = 100e-12
        shift = np.exp(-2j * np.pi * self.frequencies * delay)
        zero = np.zeros(self.frequencies.size, dtype=complex)
        out = strobe.response(strobe.NOISE_STEP, [self.first, self.second], self.frequencies, [shift, zero])
        steps = int(round(delay / strobe.NOISE_STEP))
        np.testing.assert_allclose(out[steps:], self.first[:-steps], atol=1e-4)

    def test_unequal_records_fail(self):
        flat = np.ones(self.frequencies.size, dtype=complex)
        with self.assertRaises(strobe.StrobeError):
            strobe.response(strobe.NOISE_STEP, [self.first, self.second[:-1]], self.frequencies, [flat, flat])


class WindowMeasureTest(unittest.TestCase):
    def setUp(self):
        self.t = np.arange(0, 10e-9, STEP)
        self.pulse = VDD * levels(self.t, [(2e-9, 2.3e-9), (5e-9, 5.1e-9)])

    def test_edges_in_window(self):
        self.assertEqual(strobe.count_edges(self.t, self.pulse, VDD / 2, 0, 10e-9), 4)
        self.assertEqual(strobe.count_edges(self.t, self.pulse, VDD / 2, 2.1e-9, 10e-9), 3)
        self.assertEqual(strobe.count_edges(self.t, self.pulse, VDD / 2, 5.5e-9, 10e-9), 0)

    def test_empty_window_fails(self):
        with self.assertRaises(strobe.StrobeError):
            strobe.count_edges(self.t, self.pulse, VDD / 2, 3e-9, 3e-9)

    def test_peak_either_sign(self):
        wave = 0.1 + np.where(self.t < 5e-9, 0.03, -0.05) * np.sin(2 * np.pi * 1e9 * self.t)
        self.assertAlmostEqual(strobe.peak_deviation(self.t, wave, 0.1, 0, 4.9e-9), 0.03, places=4)
        self.assertAlmostEqual(strobe.peak_deviation(self.t, wave, 0.1, 5.1e-9, 10e-9), 0.05, places=4)
        self.assertAlmostEqual(strobe.peak_deviation(self.t, wave, 0.0, 0, 4.9e-9), 0.13, places=4)

    def test_peak_without_points_fails(self):
        with self.assertRaises(strobe.StrobeError):
            strobe.peak_deviation(self.t, self.pulse, 0, 20e-9, 30e-9)

    def test_garbled_wave_fails(self):
        bad = self.pulse.copy()
        bad[10] = np.nan
        with self.assertRaises(measure.MeasureError):
            strobe.count_edges(self.t, bad, VDD / 2, 0, 10e-9)
        with self.assertRaises(measure.MeasureError):
            strobe.peak_deviation(self.t, bad, 0, 0, 10e-9)


class ScheduleTest(unittest.TestCase):
    def test_timing(self):
        schedule = strobe.Schedule.make()
        first, second = schedule.reads
        self.assertAlmostEqual(first.release - first.preamble, 2e-9 + strobe.BURST_BITS * strobe.UI + 1e-9)
        self.assertAlmostEqual(second.preamble - first.release, 40e-9)
        reopen = lane.LAUNCH + schedule.opens[1] * strobe.UI
        self.assertGreaterEqual(reopen, first.release + 20e-9)
        self.assertLess(reopen, first.release + 20e-9 + strobe.UI)
        for read, close in zip(schedule.reads, schedule.closes):
            at = lane.LAUNCH + close * strobe.UI
            self.assertGreater(at, read.first_bit + strobe.BURST_BITS * strobe.UI)
            self.assertLess(at, read.release)
        stream = schedule.enable_stream()
        self.assertEqual(int(stream.sum()), sum(b - a for a, b in zip(schedule.opens, schedule.closes)))


class AnalyseTest(unittest.TestCase):
    def setUp(self):
        self.schedule = strobe.Schedule.make()

    def test_quiet_gate(self):
        figures = strobe.analyse(Corner, synthetic(self.schedule), self.schedule, 0.5)
        self.assertEqual(figures["idle_edges"], 0)
        self.assertEqual(figures["burst_edges_1"], 16)
        self.assertEqual(figures["burst_edges_2"], 16)
        self.assertAlmostEqual(figures["idle_mv"], 133, places=3)
        self.assertEqual((figures["lvl_1"], figures["lvl_2"]), (1, 1))

    def test_glitches_counted_in_their_window(self):
        first = lane.LAUNCH + self.schedule.opens[0] * strobe.UI
        second = lane.LAUNCH + self.schedule.opens[1] * strobe.UI
        data = synthetic(self.schedule, glitches=(first + 3e-9, second + 2e-9, second + 5e-9))
        figures = strobe.analyse(Corner, data, self.schedule, 0.5)
        self.assertEqual(figures["idle_edges_1"], 2)
        self.assertEqual(figures["idle_edges_2"], 4)
        self.assertEqual(figures["idle_edges"], 6)

    def test_glitch_after_release_not_counted(self):
        release = self.schedule.reads[0].release
        figures = strobe.analyse(Corner, synthetic(self.schedule, glitches=(release + 8e-9,)), self.schedule, 0.5)
        self.assertEqual(figures["idle_edges"], 0)
        self.assertEqual(figures["closed_edges_1"], 2)

    def test_least_noise_of_the_windows(self):
        for noise, least, most in (((80, 70), 70, 1600), ((65, 90), 65, 1800)):
            figures = strobe.analyse(Corner, synthetic(self.schedule, noise_mv=noise), self.schedule, 0.5)
            self.assertAlmostEqual(figures["noise_peak_mv"], least, delta=0.5)
            self.assertAlmostEqual(figures["source_peak_mv"], most, delta=10)

    def test_lost_burst_edge_fails(self):
        with self.assertRaises(strobe.StrobeError):
            strobe.analyse(Corner, synthetic(self.schedule, drop_pulse=True), self.schedule, 0.5)

    def test_close_outside_postamble_fails(self):
        with self.assertRaises(strobe.StrobeError):
            strobe.analyse(Corner, synthetic(self.schedule, late_close=True), self.schedule, 0.5)

    def test_enable_without_rise_fails(self):
        data = synthetic(self.schedule)
        data["v(enable)"][:] = VDD
        with self.assertRaises(strobe.StrobeError):
            strobe.analyse(Corner, data, self.schedule, 0.5)

    def test_idle_level_from_the_operating_point(self):
        data = synthetic(self.schedule)
        data["v(dqs_c)"] = data["v(dqs_c)"] + 0.2
        figures = strobe.analyse(Corner, data, self.schedule, 0.5)
        self.assertAlmostEqual(figures["idle_mv"], -67, places=3)
        self.assertAlmostEqual(figures["noise_peak_mv"], 70, delta=0.5)


class TransferFileTest(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "transfer.txt").write_text(text)
        return folder / "transfer.txt"

    def test_columns_by_name(self):
        path = self.write(" frequency gain_t_re gain_t_im\n 1e6 0.5 -0.1\n 2e6 0.4 -0.2\n")
        table = strobe.read_ac(path, ["gain_t_re", "gain_t_im"])
        np.testing.assert_array_equal(table["gain_t_im"], [-0.1, -0.2])
        np.testing.assert_array_equal(table["frequency"], [1e6, 2e6])

    def test_wrong_header_fails(self):
        path = self.write(" frequency gain_t_im gain_t_re\n 1e6 0.5 -0.1\n")
        with self.assertRaises(spicerun.SimulationError):
            strobe.read_ac(path, ["gain_t_re", "gain_t_im"])

    def test_garbled_value_fails(self):
        path = self.write(" frequency gain_t_re gain_t_im\n 1e6 0.5 nan\n")
        with self.assertRaises(spicerun.SimulationError):
            strobe.read_ac(path, ["gain_t_re", "gain_t_im"])

    def test_missing_file_fails(self):
        with self.assertRaises(spicerun.SimulationError):
            strobe.read_ac(Path(tempfile.mkdtemp()) / "transfer.txt", ["gain_t_re"])


if __name__ == "__main__":
    unittest.main()
