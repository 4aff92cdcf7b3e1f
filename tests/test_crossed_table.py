import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import crossed_table

CORNERS = ["ss_cold", "ff_hot_low"]


def reader_from(logs):
    def reader(bench, corner):
        log = logs.get((bench, corner))
        if log is None:
            return None
        found = crossed_table.printed(log)
        return crossed_table.derive(bench, corner, found)
    return reader


DEMUX = "words = 8\nedges = 64\nword_errors = 0\ncapture_hold_ps = 102\n"


class Printed(unittest.TestCase):
    def test_echo_and_print_formats(self):
        found = crossed_table.printed("words = 8\n  span_ps = 4.480000e+02\nreversals = 0.00000e+00\n")
        self.assertEqual(found, {"words": 8.0, "span_ps": 448.0, "reversals": 0.0})

    def test_garbled_value_is_none(self):
        self.assertIsNone(crossed_table.printed("span_ps = nan(ind)x\n")["span_ps"])
        self.assertIsNone(crossed_table.printed("words = eight\n")["words"])

    def test_first_value_kept(self):
        self.assertEqual(crossed_table.printed("edges = 64\nedges = 3\n")["edges"], 64.0)

    def test_prose_is_not_a_figure(self):
        self.assertEqual(crossed_table.printed("dqdly: 26 of 26 delay measures succeeded\n"), {})


class Derive(unittest.TestCase):
    def test_turn_off_lead_takes_the_worse_edge(self):
        times = {"tpu_rise_ps": 250.0, "tpd_fall_ps": 240.0, "tpd_rise_ps": 259.0, "tpu_fall_ps": 239.0}
        self.assertAlmostEqual(crossed_table.derive("drv", "ss_cold", dict(times))["turn_off_lead_ps"], 10.0)
        swapped = {"tpu_rise_ps": 259.0, "tpd_fall_ps": 239.0, "tpd_rise_ps": 250.0, "tpu_fall_ps": 240.0}
        self.assertAlmostEqual(crossed_table.derive("drv", "ss_cold", swapped)["turn_off_lead_ps"], 10.0)

    def test_overlap_is_negative(self):
        times = {"tpu_rise_ps": 230.0, "tpd_fall_ps": 240.0, "tpd_rise_ps": 259.0, "tpu_fall_ps": 239.0}
        self.assertAlmostEqual(crossed_table.derive("drv", "ss_cold", times)["turn_off_lead_ps"], -10.0)

    def test_strx_mean_delay_and_idle_level(self):
        found = crossed_table.derive("strx", "ff_rc_high", {"delay_rise_ps": 120.0, "delay_fall_ps": 100.0,
                                                             "idle_out_v": 1.88})
        self.assertAlmostEqual(found["delay_ps"], 110.0)
        self.assertEqual(found["idle_out_high"], 1.0)
        low = crossed_table.derive("strx", "ff_rc_high", {"idle_out_v": 0.9})
        self.assertEqual(low["idle_out_high"], 0.0)

    def test_missing_part_derives_nothing(self):
        self.assertNotIn("turn_off_lead_ps", crossed_table.derive("drv", "ss_cold", {"tpu_rise_ps": 250.0}))
        self.assertNotIn("delay_ps", crossed_table.derive("strx", "ss_cold", {"delay_rise_ps": 120.0}))


class Insertion(unittest.TestCase):
    def test_known_answer(self):
        figures = {("strx", "delay_ps"): 150.0, ("gate", "delay_ps"): 155.0, ("delay", "code0_ps"): 392.0,
                   ("dqdly", "delay_ps"): 677.0}
        self.assertAlmostEqual(crossed_table.insertion(figures), 20.0)
        figures[("dqdly", "delay_ps")] = 717.0
        self.assertAlmostEqual(crossed_table.insertion(figures), -20.0)

    def test_missing_part(self):
        self.assertIsNone(crossed_table.insertion({("strx", "delay_ps"): 150.0}))


class StrobeDuty(unittest.TestCase):
    def test_magnitudes_add(self):
        figures = {("strx", "dcd_ps"): -9.0, ("gate", "dcd_ps"): 2.5, ("delay", "dcd_max_ps"): 7.5}
        self.assertAlmostEqual(crossed_table.strobe_duty(figures), 19.0)
        figures[("strx", "dcd_ps")] = 9.0
        self.assertAlmostEqual(crossed_table.strobe_duty(figures), 19.0)

    def test_missing_part(self):
        self.assertIsNone(crossed_table.strobe_duty({("strx", "dcd_ps"): 1.0, ("gate", "dcd_ps"): 1.0}))


class Judge(unittest.TestCase):
    def test_bounds(self):
        self.assertEqual(crossed_table.judge(400, 400, None), "ok")
        self.assertEqual(crossed_table.judge(399.9, 400, None), "missed")
        self.assertEqual(crossed_table.judge(25.1, None, 25), "missed")
        self.assertEqual(crossed_table.judge(65, 64, 64), "missed")
        self.assertEqual(crossed_table.judge(63, 64, 64), "missed")
        self.assertEqual(crossed_table.judge(None, None, None), "missing")
        self.assertEqual(crossed_table.judge(0.0, 0, 0), "ok")


class Tabulate(unittest.TestCase):
    def test_all_held(self):
        logs = {("demux", corner): DEMUX for corner in CORNERS}
        rows, cpu, failures = crossed_table.tabulate(["demux"], CORNERS, reader_from(logs), lambda b, c: 90.0)
        self.assertEqual(failures, 0)
        self.assertEqual([row[1] for row in rows], ["words", "edges", "word_errors", "capture_hold_ps"])

    def test_lost_word_fails_at_its_corner_only(self):
        logs = {("demux", "ss_cold"): DEMUX, ("demux", "ff_hot_low"): DEMUX.replace("words = 8", "words = 7")}
        rows, _, failures = crossed_table.tabulate(["demux"], CORNERS, reader_from(logs), lambda b, c: 90.0)
        self.assertEqual(failures, 1)
        self.assertEqual(rows[0][3]["ss_cold"][1], "ok")
        self.assertEqual(rows[0][3]["ff_hot_low"][1], "missed")
        text = crossed_table.markdown(rows, {}, CORNERS)
        self.assertIn("| demux | words | 8 | 8 ok | 7 missed |", text)

    def test_missing_figure_fails_and_is_not_zero(self):
        logs = {("demux", corner): DEMUX.replace("word_errors = 0\n", "") for corner in CORNERS}
        rows, _, failures = crossed_table.tabulate(["demux"], CORNERS, reader_from(logs), lambda b, c: 90.0)
        self.assertEqual(failures, 2)
        self.assertEqual(rows[2][3]["ss_cold"], (None, "missing"))
        self.assertIn("| demux | word_errors | 0 | missing | missing |",
                      crossed_table.markdown(rows, {}, CORNERS))

    def test_failed_run_fails_every_figure(self):
        logs = {("demux", "ss_cold"): DEMUX}
        _, _, failures = crossed_table.tabulate(["demux"], CORNERS, reader_from(logs), lambda b, c: 90.0)
        self.assertEqual(failures, 4)

    def test_garbled_figure_fails(self):
        logs = {("demux", corner): DEMUX.replace("edges = 64", "edges = 6x4") for corner in CORNERS}
        _, _, failures = crossed_table.tabulate(["demux"], CORNERS, reader_from(logs), lambda b, c: 90.0)
        self.assertEqual(failures, 2)

    def test_missing_reported_figure_fails(self):
        logs = {("memdie", corner): "ron_pu = 48\nron_pd = 47\n" for corner in CORNERS}
        rows, _, failures = crossed_table.tabulate(["memdie"], CORNERS, reader_from(logs), lambda b, c: 12.0)
        self.assertEqual(failures, 2)
        self.assertIn("| memdie | ron_pu | reported | 48 | 48 |", crossed_table.markdown(rows, {}, CORNERS))
        self.assertIn("| memdie | far_swing_mv | reported | missing | missing |",
                      crossed_table.markdown(rows, {}, CORNERS))

    def test_missing_cpu_fails(self):
        logs = {("demux", corner): DEMUX for corner in CORNERS}
        _, cpu, failures = crossed_table.tabulate(["demux"], CORNERS, reader_from(logs),
                                                  lambda b, c: None if c == "ff_hot_low" else 90.0)
        self.assertEqual(failures, 1)
        self.assertIn("| demux | 90 | missing |", crossed_table.markdown([], cpu, CORNERS))


class ReadRun(unittest.TestCase):
    def write_run(self, root, status, log="words = 8\n", cpu="36.5\n"):
        folder = Path(root) / "demux.ss_cold"
        (folder / "spec" / "demux" / "ss_cold").mkdir(parents=True)
        (folder / "spec" / "demux" / "ss_cold" / "run.log").write_text(log)
        (folder / "status").write_text(status)
        if cpu is not None:
            (folder / "cpu_s").write_text(cpu)

    def test_clean_run(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.object(crossed_table, "OUT", Path(root)):
            self.write_run(root, "0\n")
            self.assertEqual(crossed_table.read_run("demux", "ss_cold"), {"words": 8.0})
            self.assertEqual(crossed_table.read_cpu("demux", "ss_cold"), 36.5)

    def test_failed_run_gives_nothing(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.object(crossed_table, "OUT", Path(root)):
            self.write_run(root, "1\n")
            self.assertIsNone(crossed_table.read_run("demux", "ss_cold"))

    def test_absent_run_and_garbled_cpu(self):
        with tempfile.TemporaryDirectory() as root, mock.patch.object(crossed_table, "OUT", Path(root)):
            self.assertIsNone(crossed_table.read_run("demux", "ss_cold"))
            self.assertIsNone(crossed_table.read_cpu("demux", "ss_cold"))
            self.write_run(root, "0\n", cpu="n/a\n")
            self.assertIsNone(crossed_table.read_cpu("demux", "ss_cold"))


if __name__ == "__main__":
    unittest.main()
