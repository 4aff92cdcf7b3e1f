import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import lane, measure, stimulus
from tests.test_measure import table_wave

NOMINAL = Path(__file__).resolve().parent / "cases" / "model_nominal.txt"


def words_of(bits):
    return [list(bits[8 * j:8 * j + 8]) for j in range(len(bits) // 8)]


class CompareRead(unittest.TestCase):
    sent = stimulus.prbs7(64, 0x5A)

    def test_whole_burst(self):
        self.assertEqual(lane.compare_read(self.sent, words_of(self.sent)), (64, 0))

    def test_lost_word_lowers_bits_and_raises_errors(self):
        words = words_of(self.sent)
        del words[7]
        self.assertEqual(lane.compare_read(self.sent, words), (56, 8))

    def test_lost_first_word_shifts_the_rest(self):
        words = words_of(self.sent)[1:]
        bits, errors = lane.compare_read(self.sent, words)
        self.assertEqual(bits, 56)
        shifted = int(np.sum(self.sent[:56] != self.sent[8:]))
        self.assertEqual(errors, shifted + 8)

    def test_one_wrong_bit(self):
        received = self.sent.copy()
        received[63] ^= 1
        self.assertEqual(lane.compare_read(self.sent, words_of(received)), (64, 1))

    def test_extra_word(self):
        words = words_of(self.sent) + [[0] * 8]
        self.assertEqual(lane.compare_read(self.sent, words), (64, 8))

    def test_no_word(self):
        self.assertEqual(lane.compare_read(self.sent, []), (0, 64))

    def test_garbled_word(self):
        words = words_of(self.sent)
        words[2] = words[2][:7]
        with self.assertRaises(measure.MeasureError):
            lane.compare_read(self.sent, words)
        words = words_of(self.sent)
        words[3][0] = 2
        with self.assertRaises(measure.MeasureError):
            lane.compare_read(self.sent, words)


# CALIBRATION BURST
# wclk rises once before the reset's release and then once per word; edges settles to its count.
def calibration_run(words, count, release_clock=True, mid_bit=None):
    t = np.arange(0.0, 50e-9, 5e-12)
    rises = ([2e-9] if release_clock else []) + [lane.CALIBRATION_RELEASE + 10e-9 + 4e-9 * k for k in range(words)]
    wclk = square(t, [change for rise in rises for change in ((rise, 1), (rise + 0.5e-9, 0))], 0.0, 1.8, 0)
    data = {"time": t, "v(wclk)": wclk}
    for k in range(7):
        level = 1.8 * ((count >> k) & 1)
        data[f"v(edges{k})"] = np.full_like(t, 0.9 if k == mid_bit else level)
    return data


class CalibrationBurst(unittest.TestCase):
    corner = lane.Corner("tt", 1.8, 0.4, Path(), Path(), Path())

    def test_known_counts(self):
        self.assertEqual(lane.analyse_calibration(self.corner, calibration_run(8, 64)), {"cal_edges": 64, "cal_words": 8})
        self.assertEqual(lane.analyse_calibration(self.corner, calibration_run(6, 54)), {"cal_edges": 54, "cal_words": 6})

    def test_edge_bits_in_order(self):
        self.assertEqual(lane.analyse_calibration(self.corner, calibration_run(8, 1))["cal_edges"], 1)
        self.assertEqual(lane.analyse_calibration(self.corner, calibration_run(8, 63))["cal_edges"], 63)

    def test_word_clock_before_the_release_is_left_out(self):
        for early in (True, False):
            with self.subTest(early=early):
                found = lane.analyse_calibration(self.corner, calibration_run(7, 56, release_clock=early))
                self.assertEqual(found["cal_words"], 7)

    def test_unsettled_or_missing_output_fails(self):
        with self.assertRaises(lane.LaneError):
            lane.analyse_calibration(self.corner, calibration_run(8, 64, mid_bit=6))
        for name in ("v(wclk)", "v(edges3)"):
            data = calibration_run(8, 64)
            del data[name]
            with self.subTest(name=name), self.assertRaises(lane.LaneError):
                lane.analyse_calibration(self.corner, data)


class WriteDelays(unittest.TestCase):
    def test_starts_without_an_end_are_left_out(self):
        found = lane.followed_delays([1e-9, 3e-9, 5e-9], [1.3e-9, 3.25e-9], 1e-9)
        np.testing.assert_allclose(found, [0.3e-9, 0.25e-9])

    def test_no_end_at_all_fails(self):
        with self.assertRaises(lane.LaneError):
            lane.followed_delays([1e-9, 3e-9], [0.5e-9, 4.5e-9], 1e-9)


class ControllerWords(unittest.TestCase):
    def test_word_launched_on_the_edge_before_it_is_taken(self):
        self.assertAlmostEqual(lane.word_change(2), 4.5e-9)
        self.assertAlmostEqual(lane.word_change(3), 8.5e-9)

    def test_enable_with_its_words(self):
        source = lane.enable_source("oe_dq", 2, 8, 1.8)[0]
        self.assertIn("4.450000e-09 0 4.550000e-09 1.8", source)
        self.assertIn("3.645000e-08 1.8 3.655000e-08 0", source)
        self.assertEqual(lane.enable_source("oe_dq", 2, 0, 1.8)[0], "Voe_dq oe_dq_src 0 pwl(0.000000e+00 0)")


class ParameterFile(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "params.txt"
        path.write_text(text)
        return path

    def test_nominal_file(self):
        codes = lane.Codes(trim_r=1, trim_f=-3, delay=19)
        values = lane.read_parameters(NOMINAL, lane.figure_parameters(codes))
        self.assertAlmostEqual(values["aperture_r_ps"], 74.092)
        self.assertAlmostEqual(values["dline_rise_ps_19"], 641.053)
        self.assertIn("trim_f_mv_19", lane.figure_parameters(codes))

    def test_trim_numbers(self):
        self.assertEqual([lane.trim_number(code) for code in (0, 1, 15, -1, -15)], [0, 1, 15, 17, 31])

    def test_comments_and_blank_lines(self):
        path = self.write("# corner tt\n\naperture_r_ps 54.1  # mean\naperture_f_ps -2e1\n")
        self.assertEqual(lane.read_parameters(path, ["aperture_r_ps", "aperture_f_ps"]),
                         {"aperture_r_ps": 54.1, "aperture_f_ps": -20.0})

    def test_bad_files_fail(self):
        cases = {"missing": "aperture_r_ps 54.1\n", "garbled": "aperture_r_ps 54.1\naperture_f_ps 5x4\n",
                 "no value": "aperture_r_ps 54.1\naperture_f_ps\n", "two values": "aperture_r_ps 54.1\naperture_f_ps 1 2\n",
                 "repeated": "aperture_r_ps 54.1\naperture_f_ps 54\naperture_r_ps 54.1\n",
                 "not finite": "aperture_r_ps nan\naperture_f_ps 54\n", "empty": ""}
        for name, text in cases.items():
            with self.subTest(name=name):
                with self.assertRaises(lane.LaneError):
                    lane.read_parameters(self.write(text), ["aperture_r_ps", "aperture_f_ps"])
        with self.assertRaises(lane.LaneError):
            lane.read_parameters(NOMINAL.parent / "no_such_file.txt", [])


# A SYNTHETIC LANE READ
# Strobe and DQ reach the controller pads 270 ps after each launch, the sampler clock 930 ps after its pad
# edge. At the sampler input DQ is the model check's ramp read (0 mV crossing 1000 ps after each launch, so
# 730 ps after the pad, and the crosstalk box from 1200 to 1300 ps). R samples 1250 ps and F 1150 ps after
# the launch, and F's threshold is 10 mV, which moves its left edge 16.7 ps later.
PS = 1e-12
PAD = 270 * PS
STROBE = 930 * PS
APERTURES = {"aperture_r_ps": 50.0, "aperture_f_ps": -50.0}
EDGE = 20 * PS


def square(t, changes, low, high, initial):
    points, level = [(0.0, initial)], initial
    for time, new in changes:
        points += [(time - EDGE / 2, level), (time + EDGE / 2, new)]
        level = new
    times, levels = zip(*points)
    return low + (high - low) * np.interp(t, times, levels)


def synthetic_read(drop_last_clock=False, clock_high_first=False):
    corner = lane.Corner("tt", 1.8, 0.4, Path(), Path(), Path())
    schedule = lane.Schedule.make(lane.LANE_READ, writes=True)
    bits = schedule.read
    launches = schedule.read_first_bit + np.arange(bits.size) * lane.UI
    t = np.arange(schedule.read_preamble - 2e-9, schedule.stop, PS)
    toggles = [(launch + PAD, 1 - k % 2) for k, launch in enumerate(launches)]
    strobe = square(t, [(schedule.read_preamble + PAD, 0), *toggles], -0.2, 0.2, 1)
    clock = [(time + STROBE, level) for time, level in toggles]
    if drop_last_clock:
        clock = clock[:-1]
    if clock_high_first:
        clock = [(schedule.read_preamble + 0.5e-9, 0), *clock]
    previous = np.concatenate([[0], bits[:-1]])
    changed = bits != previous
    dq = square(t, [(launch + PAD, bit) for launch, bit, change in zip(launches, bits, changed) if change]
                + [(schedule.read_end + PAD, 0)] * int(bits[-1]), 0.0, 0.4, 0)
    ramp = [(900, 0.0), (1100, 120.0)]
    box = [(1190, 0.0), (1200, 5.0), (1300, 5.0), (1310, 0.0)]
    ends = list(launches[changed])
    rising = list(bits[changed] == 1)
    if bits[-1]:
        ends.append(schedule.read_end)
        rising.append(False)
    inner = -60e-3 + table_wave(t, ends, rising, ramp) + 2 * table_wave(t, ends, [not r for r in rising], box)
    data = {"time": t, "v(dqs_t)": strobe / 2, "v(dqs_c)": -strobe / 2, "v(dq)": dq,
            "v(xslice.ck)": square(t, clock, 0.0, 1.8, int(clock_high_first)),
            "v(xslice.dly_p)": inner / 2, "v(xslice.dly_n)": -inner / 2}
    codes = lane.Codes(trim_r=1, trim_f=-1, delay=20)
    parameters = {**APERTURES, "trim_r_mv_1": 0.0, "trim_f_mv_17": 10.0, "dline_rise_ps_0": 400.0,
                  "dline_rise_ps_20": 550.0}
    return corner, data, schedule, codes, parameters


class ReadFigures(unittest.TestCase):
    def test_known_read(self):
        corner, data, schedule, codes, parameters = synthetic_read()
        even = schedule.read[::2]
        changed = schedule.read != np.concatenate([[0], schedule.read[:-1]])
        self.assertTrue(np.any(changed[::2] & (schedule.read[::2] == 1)) and np.any(changed[::2] & (even == 0)))
        found = lane.read_figures(corner, data, schedule, codes, parameters)
        self.assertAlmostEqual(found["eye_height_mv"], 100.0, places=3)
        self.assertAlmostEqual(found["sampling_margin_r_ps"], 250.0, places=1)
        self.assertAlmostEqual(found["sampling_margin_f_ps"], 150.0 - 50 / 3, places=1)
        self.assertAlmostEqual(found["sampling_margin_ps"], 150.0 - 50 / 3, places=1)
        self.assertAlmostEqual(found["relative_insertion_ps"], 930 - 150 - 730, places=1)

    def test_swapped_apertures_swap_the_margins(self):
        corner, data, schedule, codes, parameters = synthetic_read()
        parameters |= {"aperture_r_ps": -50.0, "aperture_f_ps": 50.0, "trim_f_mv_17": 0.0, "trim_r_mv_1": 10.0}
        found = lane.read_figures(corner, data, schedule, codes, parameters)
        self.assertAlmostEqual(found["sampling_margin_r_ps"], 150.0 - 50 / 3, places=1)
        self.assertAlmostEqual(found["sampling_margin_f_ps"], 250.0, places=1)
        self.assertAlmostEqual(found["sampling_margin_ps"], 150.0 - 50 / 3, places=1)

    def test_edge_counts_must_match(self):
        for case in ({"drop_last_clock": True}, {"clock_high_first": True},
                     {"drop_last_clock": True, "clock_high_first": True}):
            corner, data, schedule, codes, parameters = synthetic_read(**case)
            with self.subTest(**case):
                with self.assertRaises(lane.LaneError):
                    lane.read_figures(corner, data, schedule, codes, parameters)

    def test_burst_edges_in_time_order_first_rising(self):
        times, rising = lane.burst_edges({+1: np.array([1.0, 3.0]), -1: np.array([2.0, 4.0])}, 4, "clock")
        np.testing.assert_array_equal(times, [1.0, 2.0, 3.0, 4.0])
        np.testing.assert_array_equal(rising, [True, False, True, False])
        with self.assertRaises(lane.LaneError):
            lane.burst_edges({+1: np.array([2.0, 4.0]), -1: np.array([1.0, 3.0])}, 4, "clock")
        with self.assertRaises(lane.LaneError):
            lane.burst_edges({+1: np.array([1.0, 3.0]), -1: np.array([2.0])}, 4, "clock")

    def test_missing_parameter_fails(self):
        corner, data, schedule, codes, parameters = synthetic_read()
        del parameters["trim_f_mv_17"]
        with self.assertRaises(lane.LaneError):
            lane.read_figures(corner, data, schedule, codes, parameters)

    def test_missing_waveform_fails(self):
        corner, data, schedule, codes, parameters = synthetic_read()
        del data["v(xslice.ck)"]
        with self.assertRaises(lane.LaneError):
            lane.read_figures(corner, data, schedule, codes, parameters)


class CodesFromTheModel(unittest.TestCase):
    line = {"pin": 4, "trim_r": -2, "trim_f": 3, "gate": 39, "hold": 67, "code": 14}

    def test_known_codes(self):
        codes = lane.model_codes(self.line, 28e-9)
        self.assertEqual((codes.trim_r, codes.trim_f, codes.delay), (-2, 3, 14))
        self.assertEqual((codes.gate_open, codes.gate_close), (95, 161))

    def test_shift_off_the_grid(self):
        with self.assertRaises(lane.LaneError):
            lane.model_codes(self.line, 28.25e-9)


class Agreement(unittest.TestCase):
    def test_known_answers(self):
        self.assertAlmostEqual(lane.agreement_pct(90.0, 100.0, "eye"), 10.0)
        self.assertAlmostEqual(lane.agreement_pct(110.0, 100.0, "eye"), 10.0)
        self.assertAlmostEqual(lane.agreement_pct(100.0, 80.0, "margin"), 25.0)

    def test_no_transistor_value(self):
        for transistor in (0.0, -5.0, float("nan")):
            with self.assertRaises(lane.LaneError):
                lane.agreement_pct(100.0, transistor, "margin")
        with self.assertRaises(lane.LaneError):
            lane.agreement_pct(float("nan"), 100.0, "margin")


# ENERGY BY BLOCK
# Constant currents over the whole run: dqdly draws 2 mA from vdd and the DQ driver 5 mA from vddq, the two
# strobe drivers 1 mA each, every other meter nothing. Over the two 32 ns bursts, 128 bits, that is
# 1.8 V x 2 mA x 64 ns / 128 = 1.8 pJ/bit, 0.4 V x 5 mA x 64 ns / 128 = 1.0 pJ/bit and 0.4 pJ/bit.
DQDLY = "i(v.xslice.xdq.vmeter_xdly)"
DQ_DRV = "i(v.xslice.xdq.vmeter_xdrv)"
DQS_DRV = ("i(v.xslice.xstrobe.vmeter_xdrv_t)", "i(v.xslice.xstrobe.vmeter_xdrv_c)")


def metered_run(dqdly=2e-3, drv=5e-3, strobe=1e-3):
    corner = lane.Corner("tt", 1.8, 0.4, Path(), Path(), Path())
    schedule = lane.Schedule.make(lane.LANE_READ, writes=True)
    t = np.linspace(0.0, schedule.stop, 2001)
    data = {"time": t, **{current: np.zeros_like(t) for _, current, _ in lane.meters()}}
    data[DQDLY] = np.full_like(t, dqdly)
    data[DQ_DRV] = np.full_like(t, drv)
    for name in DQS_DRV:
        data[name] = np.full_like(t, strobe)
    data["i(Vvdd)"] = np.full_like(t, -dqdly)
    data["i(Vvddq)"] = np.full_like(t, -drv - 2 * strobe)
    return corner, data, schedule


class EnergyByBlock(unittest.TestCase):
    def test_known_answer(self):
        corner, data, schedule = metered_run()
        total = lane.lane_energy(corner, data, schedule)
        self.assertAlmostEqual(total, 3.2, places=6)
        parts = lane.block_energies(corner, data, schedule, total)
        self.assertEqual(set(parts), {block for block, _, _ in lane.meters()})
        self.assertAlmostEqual(parts["dqdly"], 1.8, places=6)
        self.assertAlmostEqual(parts["dq_drv"], 1.0, places=6)
        self.assertAlmostEqual(parts["dqs_drv"], 0.4, places=6)
        self.assertAlmostEqual(sum(parts.values()), total, places=6)

    def test_missing_current_fails(self):
        corner, data, schedule = metered_run()
        total = lane.lane_energy(corner, data, schedule)
        del data["i(v.xslice.xstrobe.vmeter_xgate)"]
        with self.assertRaises(lane.LaneError):
            lane.block_energies(corner, data, schedule, total)

    def test_current_past_the_meters_fails(self):
        corner, data, schedule = metered_run()
        data["i(Vvdd)"] = data["i(Vvdd)"] - 0.1e-3
        with self.assertRaises(lane.LaneError):
            lane.block_energies(corner, data, schedule, lane.lane_energy(corner, data, schedule))

    def test_meter_sign_is_into_the_block(self):
        corner, data, schedule = metered_run()
        total = lane.lane_energy(corner, data, schedule)
        data[DQ_DRV] = -data[DQ_DRV]
        with self.assertRaises(lane.LaneError):
            lane.block_energies(corner, data, schedule, total)

    def test_no_total_fails(self):
        corner, data, schedule = metered_run(dqdly=0.0, drv=0.0, strobe=0.0)
        with self.assertRaises(lane.LaneError):
            lane.block_energies(corner, data, schedule, lane.lane_energy(corner, data, schedule))


LEVEL = """* A LEVEL
.subckt level a b vcore vio vss
Xone a q vcore vss ser8
Xtwo q1 q2
+ vcore vss ser2
Xdrive a b vio vss drv
Xsub a vcore vio vss other
.ends level
"""


class MeteredLevels(unittest.TestCase):
    def setUp(self):
        self.instances = {("level", "xone"): ("one", "vcore"), ("level", "xtwo"): ("two", "vcore"),
                          ("level", "xdrive"): ("drive", "vio")}

    def metered(self, text=LEVEL):
        original = lane.INSTANCES
        lane.INSTANCES = self.instances
        try:
            return lane.metered_level(text, "level")
        finally:
            lane.INSTANCES = original

    def test_known_copy(self):
        lines = self.metered().splitlines()
        self.assertIn("Vmeter_xone vcore vcore_xone 0", lines)
        self.assertIn("Xone a q vcore_xone vss ser8", lines)
        self.assertIn("+ vcore_xtwo vss ser2", lines)
        self.assertIn("Vmeter_xdrive vio vio_xdrive 0", lines)
        self.assertIn("Xdrive a b vio_xdrive vss drv", lines)
        self.assertIn("Xsub a vcore vio vss other", lines)
        self.assertEqual(lines.index("Vmeter_xtwo vcore vcore_xtwo 0") + 1, lines.index("Xtwo q1 q2"))

    def test_block_without_meter_fails(self):
        del self.instances["level", "xtwo"]
        with self.assertRaises(lane.LaneError):
            self.metered()

    def test_block_on_another_supply_fails(self):
        self.instances["level", "xone"] = ("one", "vio")
        with self.assertRaises(lane.LaneError):
            self.metered()
        self.instances["level", "xone"] = ("one", "vcore")
        with self.assertRaises(lane.LaneError):
            self.metered(LEVEL.replace("Xdrive a b vio", "Xdrive vcore b vio"))

    def test_the_slice_levels(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        texts = [path.read_text() for path in lane.metered_levels(folder.name)]
        meters = sum(text.count("Vmeter_") for text in texts)
        self.assertEqual(meters, len(lane.INSTANCES))
        self.assertNotRegex("".join(texts), r"(?m)^X\S* .*\bvcore .*(ser2|ser8|oe_retime|predrv|dqdly|strx|gate|dline|demux)$")


if __name__ == "__main__":
    unittest.main()
