import math
import tempfile
import types
import unittest
from pathlib import Path

import numpy as np

from benches import blocks, offset


def transfer_file(folder, rows, header="v-sweep v(dly_p) v(dly_n)"):
    path = Path(folder) / "transfer.txt"
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def linear_transfer(gain=0.3, zero=0.01, points=9):
    sweep = np.linspace(-0.4, 0.4, points)
    return sweep, zero + gain * sweep


def pwl_points(text):
    numbers = [float(word) for word in text[len("pwl(time, "):-1].split(", ")]
    return numbers[0::2], numbers[1::2]


CALIBRATION = """lane_model: parameters params.txt (1.80 V, 0.40 V, 25 C), die offsets none
calibration outcome 0 errors 0 cal_fail 0 cycles 937
calibration pin 0 trim_r -3 trim_f 5
calibration pin 1 trim_r -2 trim_f 5
offset_cal_bench: done, model errors 0
"""


class Transfer(unittest.TestCase):
    def test_reads_the_sampler_difference_by_source_difference(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = [(-0.1, 0.090, 0.110), (0.0, 0.105, 0.100), (0.1, 0.120, 0.090)]
            sweep, difference = offset.read_transfer(transfer_file(folder, rows))
        np.testing.assert_allclose(sweep, [-0.1, 0.0, 0.1])
        np.testing.assert_allclose(difference, [-0.020, 0.005, 0.030])

    def test_zero_input_is_dqdly_offset_with_its_sign(self):
        sweep, difference = linear_transfer(gain=0.3, zero=-0.012)
        self.assertAlmostEqual(offset.zero_input(sweep, difference), -0.012, places=9)

    def test_map_points_refer_to_zero_with_the_gain(self):
        sweep, difference = linear_transfer(gain=0.3, zero=0.01)
        relative, source = offset.map_points(sweep, difference)
        np.testing.assert_allclose(source, sweep)
        np.testing.assert_allclose(relative, 0.3 * sweep, atol=1e-12)
        self.assertGreater(relative[-1], 0)

    def test_inverse_map_clamps_at_the_ends(self):
        sweep, difference = linear_transfer(gain=0.25, zero=0.0, points=3)
        text = offset.inverse_map(sweep, difference)
        self.assertTrue(text.startswith("pwl(max(-1.00000000e-01, min(1.00000000e-01, v(search))), "))
        self.assertIn("-1.00000000e-01, -4.000000e-01", text)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(offset.OffsetError):
            offset.read_transfer(Path(folder) / "transfer.txt")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(offset.OffsetError):
            offset.read_transfer(transfer_file(folder, [(-0.1, 0.09, 0.11), (0.0, "nan?", 0.1), (0.1, 0.12, 0.09)]))

    def test_other_columns_fail(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(offset.OffsetError):
            offset.read_transfer(transfer_file(folder, [(-0.1, 0.09), (0.0, 0.1), (0.1, 0.11)], "time v(dly_p)"))

    def test_falling_or_short_transfer_fails(self):
        with self.assertRaises(offset.OffsetError):
            offset.checked_transfer([-0.1, 0.0, 0.1], [0.01, 0.02, 0.015])
        with self.assertRaises(offset.OffsetError):
            offset.checked_transfer([-0.1, 0.1], [0.0, 0.01])
        with self.assertRaises(offset.OffsetError):
            offset.checked_transfer([0.1, 0.2, 0.3], [0.0, 0.01, 0.02])


class Settling(unittest.TestCase):
    def test_exponential_settles_after_its_log_of_the_fraction(self):
        tau, start = 100e-12, 1e-9
        t = np.arange(0.0, 3e-9, 1e-12)
        response = 0.004 + 0.02 * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
        found = offset.settling_time(t, response, start, fraction=5e-3)
        self.assertAlmostEqual(found, tau * math.log(200), delta=3e-12)

    def test_falling_step_is_the_same(self):
        tau, start = 200e-12, 0.5e-9
        t = np.arange(0.0, 4e-9, 1e-12)
        response = -0.02 * (1 - np.exp(-np.clip(t - start, 0, None) / tau))
        self.assertAlmostEqual(offset.settling_time(t, response, start, fraction=1e-2), tau * math.log(100),
                               delta=3e-12)

    def test_feedthrough_at_the_step_is_not_movement(self):
        t = np.arange(0.0, 3e-9, 1e-12)
        response = 0.02 * (1 - np.exp(-np.clip(t - 0.5e-9, 0, None) / 100e-12)) + np.where(t >= 0.499e-9, -2e-6, 0)
        self.assertAlmostEqual(offset.settling_time(t, response, 0.5e-9), 100e-12 * math.log(200), delta=3e-12)

    def test_unsettled_or_moving_record_fails(self):
        t = np.arange(0.0, 2e-9, 1e-12)
        with self.assertRaises(offset.OffsetError):
            offset.settling_time(t, 0.02 * (1 - np.exp(-np.clip(t - 0.5e-9, 0, None) / 1e-9)), 0.5e-9)
        with self.assertRaises(offset.OffsetError):
            offset.settling_time(t, 0.01 * t / t[-1], 0.5e-9)
        with self.assertRaises(offset.OffsetError):
            offset.settling_time(t, np.where(t > 0.5e-9, 1e-5, 0.0), 0.5e-9)


class Timing(unittest.TestCase):
    def test_half_period_is_the_settling_time_rounded_up(self):
        timing = offset.search_timing(1.145e-9)
        self.assertAlmostEqual(timing.period, 2.3e-9, delta=1e-15)
        self.assertAlmostEqual(timing.window[1], 1.05e-9, delta=1e-15)
        self.assertAlmostEqual(offset.search_timing(0.2e-9).period, 2 * offset.SHORTEST_HALF, delta=1e-15)

    def test_r_value_shows_while_ck_is_low(self):
        timing = offset.search_timing(1e-9)
        searches = {sampler: offset.table_search() for sampler in offset.SAMPLERS}
        lines = offset.search_lines(types.SimpleNamespace(vdd=1.8), searches, timing, 40e-9)
        self.assertEqual(lines[0], "Bsearch search 0 v=(v(ckb_src)*v(sr)+(1.8-v(ckb_src))*v(sf))/1.8")
        lines = offset.search_lines(types.SimpleNamespace(vdd=1.8), offset.residual_searches(0, 0), timing, 40e-9,
                                    offset.other_values(2e-3))
        self.assertEqual(lines[2], "Bsearch search 0 v=(v(ckb_src)*(v(sr)+v(other_r))+(1.8-v(ckb_src))*"
                                   "(v(sf)+v(other_f)))/1.8")
        self.assertAlmostEqual(blocks.decision_time(1, "f", timing) - blocks.decision_time(1, "r", timing),
                               timing.period / 2, delta=1e-18)

    def test_window_opens_after_the_decision_and_shuts_before_the_value_shows(self):
        timing = offset.search_timing(1e-9)
        condition, rest = offset.window_expression(timing, "f")[1:-1].split(" ? ")
        inside, outside = rest.split(" : ")
        names = {"floor": math.floor, "sin": math.sin, "pow": math.pow}

        def window(time):
            names["time"] = time
            return eval(inside, names) if eval(condition, names) else eval(outside, names)

        decision = blocks.decision_time(3, "f", timing)
        width = timing.window[1] - timing.window[0]
        self.assertEqual(window(decision + 0.2e-9), 0)
        self.assertAlmostEqual(window(decision + offset.RESOLVE + width / 2), 1.0, places=6)
        self.assertEqual(window(decision + timing.period / 2 + 0.05e-9), 0)
        self.assertEqual(window(decision + timing.window[1] + 1e-12), 0)


class Values(unittest.TestCase):
    def test_each_value_is_held_from_its_decision_and_zero_before_the_first(self):
        timing = offset.search_timing(1e-9)
        text = offset.held_values(timing, "f", [4e-3, 2e-3], 30e-9)
        numbers = [float(word) for word in text[len("pwl(time, "):-1].split(", ")]
        times, values = numbers[0::2], numbers[1::2]
        first = blocks.decision_time(0, "f", timing)
        self.assertEqual(np.interp(first - 0.1e-9, times, values), 0.0)
        self.assertAlmostEqual(np.interp(first + timing.window[0], times, values), 4e-3)
        self.assertAlmostEqual(np.interp(first + timing.period + timing.window[0], times, values), 2e-3)
        self.assertAlmostEqual(values[-1], 2e-3)

    def test_value_before_the_first_decision(self):
        timing = offset.search_timing(1e-9)
        times, values = pwl_points(offset.held_values(timing, "r", [4e-3], 30e-9, before=-1e-3))
        first = blocks.decision_time(0, "r", timing)
        self.assertEqual(np.interp(0.0, times, values), -1e-3)
        self.assertEqual(np.interp(first - 0.1e-9, times, values), -1e-3)
        self.assertAlmostEqual(np.interp(first + 0.1e-9, times, values), 4e-3)

    def test_each_decision_samples_its_own_other_value(self):
        timing = offset.search_timing(1.2e-9)
        others = offset.other_values(-3e-3)
        lines = offset.search_lines(types.SimpleNamespace(vdd=1.8), offset.residual_searches(0, 0), timing, 80e-9,
                                    others)
        for sampler in offset.SAMPLERS:
            line = next(line for line in lines if line.startswith(f"Bother_{sampler} "))
            times, values = pwl_points(line.split(" v=", 1)[1])
            for k, wanted in enumerate(others[sampler]):
                seen = np.interp(blocks.decision_time(k, sampler, timing) - 0.2e-9, times, values)
                self.assertAlmostEqual(seen, wanted, delta=1e-12, msg=f"{sampler} decision {k}")
        count = offset.RESIDUAL[0]
        times, values = pwl_points(next(line for line in lines if line.startswith("Bother_f ")).split(" v=", 1)[1])
        self.assertEqual(np.interp(blocks.decision_time(count, "f", timing) - 0.2e-9, times, values), 0.0)
        self.assertAlmostEqual(np.interp(blocks.decision_time(count - 1, "f", timing) - 0.2e-9, times, values),
                               -3e-3 + offset.RESIDUAL_MARGIN * (-1) ** (count - 1), delta=1e-12)


class Searches(unittest.TestCase):
    def test_walks_out_from_the_zero_codes(self):
        search = offset.table_search()
        numbers = [segment[0] for segment in search.segments]
        self.assertEqual(numbers, [*range(0, 16), *range(16, 32)])
        self.assertEqual(search.decisions, 2 * offset.WIDE[0] + 30 * offset.NARROW[0])
        jumps = {segment[0]: segment[4] for segment in search.segments}
        self.assertEqual(jumps[3], offset.TRIM_STEP)
        self.assertEqual(jumps[15], -15 * offset.TRIM_STEP)
        self.assertEqual(jumps[20], -offset.TRIM_STEP)
        self.assertEqual(jumps[31], 0.0)

    def test_jumps_and_reach_are_taken_as_integrated(self):
        timing = offset.search_timing(1e-9)
        search = blocks.Search([(0, 0, 3, 4e-3, 3.2e-3), (1, 3, 2, 2e-3, 0.0)])
        t = np.linspace(0.0, 20e-9, 20001)
        end = blocks.decision_time(2, "r", timing) + timing.window[1]
        jumped = np.where(t > end - 0.1e-9, 3.1e-3, 0.0)
        end_1 = blocks.decision_time(4, "r", timing) + timing.window[1]
        reach = np.interp(t, [blocks.decision_time(0, "r", timing), end, blocks.decision_time(3, "r", timing), end_1],
                          [0.0, 6.8e-3, 6.8e-3, 9.8e-3])
        integrated = offset.as_integrated(search, t, jumped, reach, timing, "r")
        number, first, count, step, jump = integrated.segments[0]
        self.assertEqual((number, first, count), (0, 0, 3))
        self.assertAlmostEqual(jump, 3.1e-3, delta=1e-9)
        self.assertAlmostEqual(2 * step * (1 - 0.5 ** count), 6.8e-3, delta=1e-5)
        self.assertAlmostEqual(integrated.segments[1][4], 0.0, delta=1e-12)
        self.assertAlmostEqual(2 * integrated.segments[1][3] * (1 - 0.5 ** 2), 3.0e-3, delta=1e-5)

    def test_residual_searches_f_after_r(self):
        searches = offset.residual_searches(3, 19)
        count, span = offset.RESIDUAL
        steps_r, _ = offset.decision_values(searches["r"], 2 * count)
        steps_f, jumps_f = offset.decision_values(searches["f"], 2 * count)
        self.assertEqual(steps_r[0], span / 2)
        self.assertEqual(steps_r[count], 0.0)
        self.assertEqual(steps_f[count - 1], 0.0)
        self.assertEqual(steps_f[count], span / 2)
        self.assertEqual(steps_f[-1], span / 2 ** count)
        self.assertFalse(jumps_f.any())

    def test_other_sampler_alternates_about_its_threshold(self):
        count = offset.RESIDUAL[0]
        others = offset.other_values(-2e-3)
        margin = offset.RESIDUAL_MARGIN
        np.testing.assert_allclose(others["f"][:4], [-2e-3 + margin, -2e-3 - margin, -2e-3 + margin, -2e-3 - margin])
        np.testing.assert_allclose(others["f"][count:], 0.0)
        np.testing.assert_allclose(others["r"][:count], 0.0)
        np.testing.assert_allclose(others["r"][count:count + 2], [margin, -margin])

    def test_beyond_range_is_held_at_the_limit(self):
        found = {("r", 15): 0.071, ("r", 14): 0.050, ("f", 31): -0.070, ("f", 30): -0.061}
        held, beyond = offset.held_at_limits(found, {("r", 15), ("f", 31)}, -0.064, 0.063)
        self.assertEqual(beyond, {("r", 15), ("f", 31)})
        self.assertEqual(held[("r", 15)], 0.063)
        self.assertEqual(held[("f", 31)], -0.064)
        self.assertEqual(held[("r", 14)], 0.050)

    def test_threshold_past_the_range_is_beyond_without_running_out_of_reach(self):
        found = {("r", 13): 0.0342, ("r", 12): 0.0283, ("f", 28): -0.0421}
        held, beyond = offset.held_at_limits(found, set(), -0.0415, 0.0320)
        self.assertEqual(beyond, {("r", 13), ("f", 28)})
        self.assertEqual((held[("r", 13)], held[("f", 28)], held[("r", 12)]), (0.0320, -0.0415, 0.0283))

    def test_search_out_of_reach_inside_the_range_fails(self):
        with self.assertRaises(offset.OffsetError):
            offset.held_at_limits({("r", 3): 0.012}, {("r", 3)}, -0.064, 0.063)

    def test_start_must_repeat_the_transfer_run(self):
        transfer = linear_transfer(zero=0.0105)
        start = {"v(dly_p)": np.array([0.1105, 0.2]), "v(dly_n)": np.array([0.1, 0.1])}
        self.assertAlmostEqual(offset.same_sample(transfer, start), 0.0, places=9)
        start["v(dly_p)"][0] += 2e-4
        with self.assertRaises(offset.OffsetError):
            offset.same_sample(transfer, start)


class Figures(unittest.TestCase):
    def test_worse_sampler_in_both_orders(self):
        self.assertEqual(offset.worse({"r": 1.5e-3, "f": -4.0e-3}), ("f", -4.0e-3))
        self.assertEqual(offset.worse({"r": -4.0e-3, "f": 1.5e-3}), ("r", -4.0e-3))
        self.assertEqual(offset.worse({"r": 2.0e-3, "f": -2.0e-3}), ("r", 2.0e-3))

    def test_code_numbers_carry_the_sign_in_bit_4(self):
        self.assertEqual(offset.code_number(3), 3)
        self.assertEqual(offset.code_number(-3), 19)
        self.assertEqual(offset.code_number(0), 0)
        with self.assertRaises(offset.OffsetError):
            offset.code_number(16)
        for code in (-15, -3, 0, 7):
            self.assertEqual(offset.signed_code(offset.code_number(code)), code)
        self.assertEqual(offset.signed_code(16), 0)


class Calibration(unittest.TestCase):
    def test_reads_the_codes_of_pin_0(self):
        result = offset.calibration_result(CALIBRATION)
        self.assertEqual((result["r"], result["f"]), (-3, 5))
        self.assertEqual((result["outcome"], result["errors"], result["cal_fail"]), (0, 0, 0))

    def test_error_flags_are_read_in_hex(self):
        result = offset.calibration_result(CALIBRATION.replace("errors 0 cal_fail 0", "errors 8 cal_fail 2000"))
        self.assertEqual((result["errors"], result["cal_fail"]), (8, 0x2000))

    def test_missing_or_garbled_lines_fail(self):
        for text in (CALIBRATION.replace("calibration outcome", "calibration result"),
                     CALIBRATION.replace("pin 0 trim_r -3", "pin 0 trim_r x3"),
                     CALIBRATION.replace("offset_cal_bench: done", "offset_cal_bench: stopped"),
                     CALIBRATION.replace("model errors 0", "model errors 2"),
                     CALIBRATION.replace("trim_f 5\ncalibration pin 1", "trim_f 17\ncalibration pin 1"),
                     CALIBRATION + "calibration outcome 0 errors 0 cal_fail 0 cycles 940\n", ""):
            with self.subTest(text=text[-60:]), self.assertRaises(offset.OffsetError):
                offset.calibration_result(text)


class Parameters(unittest.TestCase):
    def nominal(self, skip=None, twice=None):
        lines = ["# nominal", "vdd_v 1.8", "dq_rest_mv -61"]
        for sampler in offset.SAMPLERS:
            for number in offset.CODE_NUMBERS:
                name = offset.trim_name(sampler, number)
                if name != skip:
                    lines.append(f"{name} 0.5")
                if name == twice:
                    lines.append(f"{name} 0.5")
        return "\n".join(lines) + "\n"

    def table(self):
        return {(sampler, number): (number if number < 16 else -(number - 16)) * 3.2e-3 + (1e-3 if sampler == "f" else 0)
                for sampler in offset.SAMPLERS for number in offset.CODE_NUMBERS}

    def test_trims_are_replaced_in_mv_and_the_rest_kept(self):
        text = offset.parameter_text(self.nominal(), self.table(), "offset bench")
        values = dict(line.split() for line in text.splitlines() if line and not line.startswith("#"))
        self.assertEqual(float(values["trim_r_mv_2"]), 6.4)
        self.assertEqual(float(values["trim_r_mv_18"]), -6.4)
        self.assertEqual(float(values["trim_f_mv_0"]), 1.0)
        self.assertEqual(values["dq_rest_mv"], "-61")
        self.assertTrue(text.startswith("# offset bench\n"))

    def test_missing_or_repeated_trim_fails(self):
        for nominal in (self.nominal(skip="trim_f_mv_7"), self.nominal(twice="trim_r_mv_30")):
            with self.assertRaises(offset.OffsetError):
                offset.parameter_text(nominal, self.table(), "offset bench")


if __name__ == "__main__":
    unittest.main()
