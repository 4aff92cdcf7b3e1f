import tempfile
import unittest
from pathlib import Path

from budget import budget


def inputs(**changes):
    values = budget.read_inputs(budget.INPUTS)
    values.update(changes)
    return values


def written(text):
    folder = tempfile.mkdtemp()
    path = Path(folder) / "inputs.txt"
    path.write_text(text)
    return path


class Timing(unittest.TestCase):
    def test_plan_figures(self):
        _, total, window, margin = budget.timing(inputs())
        self.assertAlmostEqual(total, 131.0)
        self.assertAlmostEqual(window, 369.0)
        self.assertAlmostEqual(margin, 144.5)

    def test_jitter_counts_both_edges_once(self):
        _, total, _, _ = budget.timing(inputs(random_jitter_rms_ps=3.0))
        self.assertAlmostEqual(total, 152.0)

    def test_closed_window_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.timing(inputs(isi_crosstalk_ps=450))


class Voltage(unittest.TestCase):
    def test_plan_figures(self):
        side, _, left = budget.voltage(inputs())
        self.assertAlmostEqual(side, 59.0)
        self.assertAlmostEqual(left, 32.0)


class Inputs(unittest.TestCase):
    text = budget.INPUTS.read_text()

    def test_missing(self):
        with self.assertRaisesRegex(budget.BudgetError, "missing aperture_ps"):
            budget.read_inputs(written(self.text.replace("aperture_ps ", "# aperture_ps ")))

    def test_garbled(self):
        with self.assertRaisesRegex(budget.BudgetError, "not a number"):
            budget.read_inputs(written(self.text.replace("eye_mv                118", "eye_mv 11x8")))

    def test_repeated(self):
        with self.assertRaisesRegex(budget.BudgetError, "twice"):
            budget.read_inputs(written(self.text + "sigmas 7\n"))

    def test_negative(self):
        with self.assertRaises(budget.BudgetError):
            budget.read_inputs(written(self.text.replace("vref_error_mv         1", "vref_error_mv -1")))

    def test_report_prints(self):
        self.assertIn("| window at 1e-12 | 369 (0.74 UI) |", budget.report(inputs()))


if __name__ == "__main__":
    unittest.main()
