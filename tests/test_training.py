import unittest

from benches import training

ASSUMES = ("lane_model: the estimate assumes jitter 1.50 ps rms, sampler noise 1.00 mV rms (in the decisions, not the "
           "width), idle noise {noise} mV peak, seed 1; parameters p.txt, die offsets none")


def bring_up(label, latency, outcome=0, errors=0, alarms=0, preamble=4, gate=40, code=14, at_end=1):
    return (f"bring-up {label} latency_ps {latency:.1f} preamble {preamble} outcome {outcome} errors {errors:x} "
            f"alarms {alarms:x} gate {gate} run 39 41 runs 1 low 4 passes 3 code {code} centre_run 0 29 "
            f"at_end {at_end} mask 0 curve hhhhhhhhhhhhhhlPPPhlhlhlhlhlhlhl")


def pins(label, latency, centre=16.5, window=414.0):
    return [f"pin {label} latency_ps {latency:.1f} pin {p} centre_ps {centre:.4f} eye_mv 108.2 margin_ps 229.1 "
            f"window_ps {window + p:.4f}" for p in range(9)]


def trained(label, latency, margin=798.4, centre=16.75, window=414.0, errors=0):
    return (f"trained {label} latency_ps {latency:.1f} gate 40 code 14 gate_margin_ps {margin:.4f} centre_ps {centre:.4f} "
            f"eye_mv 108.18 margin_ps 229.09 window_ps {window:.4f} window_pin 0 first_bit 0.5265 read_bits 576 "
            f"read_errors {errors} r1_checks 1 r1_failures 0 model_errors 0")


def ready(label, latency, noise=0.0, **trained_values):
    return [bring_up(label, latency), *pins(label, latency), ASSUMES.format(noise=noise),
            trained(label, latency, **trained_values)]


def done(label, count, model_errors=0):
    return f"model_sweep: done {label}, {count} bring-ups, model errors {model_errors}, memory overlaps 0"


def output(lines):
    return "\n".join(lines) + "\n"


class Parse(unittest.TestCase):
    def test_known_sweep(self):
        lines = [*ready("quiet", 18000, margin=650.5, centre=27.5),
                 bring_up("quiet", 18050, outcome=1, errors=0x40, alarms=0x2),
                 "lane_model: R1 assertion failed at 1.0 ps: the first gated rising edge samples at 1.028 of bit 0 (1 failures)",
                 done("quiet", 2)]
        sweep = training.parse(output(lines), "quiet")
        self.assertEqual(len(sweep.bring_ups), 2)
        first, second = sweep.bring_ups
        self.assertTrue(first.ready)
        self.assertEqual(first.trained["gate_margin"], 650.5)
        self.assertEqual(first.trained["centre"], 27.5)
        self.assertEqual(len(first.pins), 9)
        self.assertFalse(second.ready)
        self.assertTrue(second.isolated_alarm)
        self.assertEqual(second.errors, 0x40)
        self.assertEqual(sweep.assumptions["jitter"], 1.5)

    def test_garbled_line(self):
        lines = ready("quiet", 18000)
        lines[-1] = lines[-1].replace("gate_margin_ps 798.4000", "gate_margin_ps 79x8.4")
        with self.assertRaises(training.TrainingError):
            training.parse(output([*lines, done("quiet", 1)]), "quiet")
        with self.assertRaises(training.TrainingError):
            training.parse(output([bring_up("quiet", 18000)[:-5], done("quiet", 1)]), "quiet")

    def test_missing_reports(self):
        lines = ready("quiet", 18000)
        with self.assertRaises(training.TrainingError):
            training.parse(output([*lines[:3], *lines[4:], done("quiet", 1)]), "quiet")
        with self.assertRaises(training.TrainingError):
            training.parse(output([*lines[:-1], done("quiet", 1)]), "quiet")
        with self.assertRaises(training.TrainingError):
            training.parse(output(lines), "quiet")
        with self.assertRaises(training.TrainingError):
            training.parse(output([*lines, done("quiet", 2)]), "quiet")

    def test_model_error_fails(self):
        lines = [*ready("quiet", 18000), done("quiet", 1)]
        with self.assertRaises(training.TrainingError):
            training.parse(output([*lines[:-1], done("quiet", 1, model_errors=1)]), "quiet")
        with self.assertRaises(training.TrainingError):
            training.parse(output(["lane_model: error at 5.0 ps: sel 000000000005 is not a thermometer code", *lines]),
                           "quiet")

    def test_report_of_another_run_or_without_a_bring_up(self):
        with self.assertRaises(training.TrainingError):
            training.parse(output([*ready("noise", 18000), done("quiet", 1)]), "quiet")
        with self.assertRaises(training.TrainingError):
            training.parse(output([bring_up("quiet", 18000, outcome=1, errors=0x20), trained("quiet", 18000),
                                   done("quiet", 1)]), "quiet")


def sweep(label, items, noise=0.0):
    lines = []
    for latency, values in items:
        lines += ready(label, latency, noise=noise, **values) if values is not None else \
            [bring_up(label, latency, outcome=1, errors=0x20)]
    return training.parse(output([*lines, done(label, len(items))]), label)


def one_point(alarms):
    lines = [bring_up("one_point", 18000 + 2000 * k, outcome=1, errors=0x40, alarms=alarm, preamble=1)
             for k, alarm in enumerate(alarms)]
    return training.parse(output([*lines, done("one_point", len(alarms))]), "one_point")


class Figures(unittest.TestCase):
    def test_known_answers(self):
        quiet = sweep("quiet", [(18000, dict(margin=700.0, centre=20.0, window=400.0)),
                                (18050, dict(margin=650.0, centre=30.0, window=410.0))])
        noise = sweep("noise", [(18000, dict(margin=720.0, centre=10.0, window=420.0)), (18050, None)], noise=66)
        figures = training.model_figures([quiet, noise], one_point([2, 0, 2]))
        self.assertEqual(figures["arrivals"], 1)
        self.assertEqual(figures["arrivals_quiet"], 2)
        self.assertEqual(figures["arrivals_noise"], 1)
        self.assertEqual(figures["gate_margin_ps"], 650.0)
        self.assertEqual(figures["centre_error_ps"], 30.0)
        self.assertAlmostEqual(figures["read_margin_ui"], 0.8)
        self.assertEqual(figures["missed_alarms"], 1)
        self.assertEqual(figures["one_point_runs"], 3)
        self.assertEqual(figures["false_alarms"], 0)
        self.assertEqual(figures["read_bits"], 3 * 576)

    def test_worst_in_either_order(self):
        first = dict(margin=500.0, centre=35.0, window=300.0)
        second = dict(margin=900.0, centre=5.0, window=450.0)
        for a, b in ((first, second), (second, first)):
            quiet = sweep("quiet", [(18000, a), (18050, b)])
            noise = sweep("noise", [(18000, b), (18050, a)], noise=66)
            figures = training.model_figures([quiet, noise], one_point([2]))
            self.assertEqual(figures["gate_margin_ps"], 500.0)
            self.assertEqual(figures["centre_error_ps"], 35.0)
            self.assertAlmostEqual(figures["read_margin_ui"], 0.6)

    def test_false_alarm_counted(self):
        quiet = sweep("quiet", [(18000, {}), (18050, {})])
        noise = sweep("noise", [(18000, {}), (18050, {})], noise=66)
        noise.bring_ups[1].alarms = 0x6
        figures = training.model_figures([quiet, noise], one_point([2]))
        self.assertEqual(figures["false_alarms"], 1)

    def test_timed_out_one_point_run_is_not_counted(self):
        points = one_point([2, 2])
        points.bring_ups[1].errors = 0x2
        figures = training.model_figures([sweep("quiet", [(18000, {})]), sweep("noise", [(18000, {})])], points)
        self.assertEqual(figures["one_point_runs"], 1)

    def test_sweeps_must_match(self):
        with self.assertRaises(training.TrainingError):
            training.model_figures([sweep("quiet", [(18000, {})]), sweep("noise", [(18050, {})])], one_point([2]))
        with self.assertRaises(training.TrainingError):
            training.model_figures([sweep("quiet", [(18000, None)]), sweep("noise", [(18000, None)])], one_point([2]))


class Placement(unittest.TestCase):
    values = {"dqs_pad_fall_ps": 300.0, "dqs_pad_rise_ps": 290.0, "strx_fall_ps": 150.0, "strx_rise_ps": 160.0,
              "lvl_setup_ps": -30.0, "gate_setup_ps": 110.0, "enable_ps": 30.0}

    def test_one_point_latency(self):
        # lvl from 420 ps, gate until 840 ps after the preamble's start: the enable at 630 ps.
        latency = training.one_point_latency(self.values, 40)
        self.assertAlmostEqual(latency, 1600.0 + 40 * 500.0 + 30.0 - 630.0)

    def test_no_opening(self):
        with self.assertRaises(training.TrainingError):
            training.one_point_latency(self.values | {"gate_setup_ps": 600.0}, 40)


class LaneArguments(unittest.TestCase):
    def test_hex_bits(self):
        bits = [0] * 64
        bits[0] = 1
        self.assertEqual(training.hex_bits(bits), "0000000000000001")
        bits = [0] * 64
        bits[63] = 1
        bits[4] = 1
        self.assertEqual(training.hex_bits(bits), "8000000000000010")

    def test_bad_burst(self):
        with self.assertRaises(training.TrainingError):
            training.hex_bits([1] * 63)
        with self.assertRaises(training.TrainingError):
            training.hex_bits([2] + [0] * 63)

    def test_latency_on_the_grid(self):
        self.assertAlmostEqual(training.lane_latency(47137.0), 19137.0)


if __name__ == "__main__":
    unittest.main()
