import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from budget import budget

CASE = Path(__file__).resolve().parent / "cases" / "budget_measured.txt"


def plan(**changes):
    values = budget.read_inputs(budget.INPUTS)
    values.update(changes)
    return values


def measured(**changes):
    figures = budget.read_measured(CASE)
    for name, value in changes.items():
        figures[name] = budget.Figure(value, "test")
    return figures


def now(**changes):
    return budget.combined(plan(), measured(**changes))


def written(text):
    path = Path(tempfile.mkdtemp()) / "inputs.txt"
    path.write_text(text)
    return path


class Timing(unittest.TestCase):
    def test_plan_figures(self):
        _, total, window, margin = budget.timing(plan())
        self.assertAlmostEqual(total, 131.0)
        self.assertAlmostEqual(window, 369.0)
        self.assertAlmostEqual(margin, 144.5)

    def test_measured_figures(self):
        _, total, window, margin = budget.timing(now())
        self.assertAlmostEqual(total, 127.0)
        self.assertAlmostEqual(window, 373.0)
        self.assertAlmostEqual(margin, 156.5)

    def test_measured_figure_replaces_allowance(self):
        _, total, _, _ = budget.timing(now(aperture_ps=10.0))
        self.assertAlmostEqual(total, 97.0)

    def test_jitter_counts_both_edges_once(self):
        _, total, _, _ = budget.timing(plan(random_jitter_rms_ps=3.0))
        self.assertAlmostEqual(total, 152.0)

    def test_closed_window_fails(self):
        with self.assertRaisesRegex(budget.BudgetError, "close the 500 ps window"):
            budget.timing(plan(isi_crosstalk_ps=450))

    def test_centring_error_past_half_window_fails(self):
        with self.assertRaisesRegex(budget.BudgetError, "no margin"):
            budget.timing(plan(centre_error_ps=190))


class Voltage(unittest.TestCase):
    def test_plan_figures(self):
        side, _, left = budget.voltage(plan())
        self.assertAlmostEqual(side, 59.0)
        self.assertAlmostEqual(left, 32.0)

    def test_measured_figures(self):
        side, _, left = budget.voltage(now())
        self.assertAlmostEqual(side, 50.0)
        self.assertAlmostEqual(left, 30.0)

    def test_noise_counts_sigmas(self):
        _, _, left = budget.voltage(plan(noise_rms_mv=2.0))
        self.assertAlmostEqual(left, 18.0)

    def test_closed_eye_fails(self):
        with self.assertRaisesRegex(budget.BudgetError, "close the 59 mV half eye"):
            budget.voltage(plan(offset_residual_mv=60))


class Write(unittest.TestCase):
    def test_margins(self):
        height, width = budget.write(plan(), now())
        self.assertAlmostEqual(height, 70.0)
        self.assertAlmostEqual(width, 0.2)

    def test_eye_inside_limits_fails(self):
        for changes in ({"write_eye_mv": 229.0}, {"write_eye_ui": 0.69}):
            with self.subTest(**changes), self.assertRaisesRegex(budget.BudgetError, "inside its limits"):
                budget.write(plan(), now(**changes))


class Inputs(unittest.TestCase):
    plan_text = budget.INPUTS.read_text()
    case_text = CASE.read_text()

    def test_missing(self):
        with self.assertRaisesRegex(budget.BudgetError, "missing aperture_ps"):
            budget.read_inputs(written(self.plan_text.replace("aperture_ps ", "# aperture_ps ")))
        with self.assertRaisesRegex(budget.BudgetError, "missing eye_mv"):
            budget.read_measured(written(self.case_text.replace("\neye_mv", "\n# eye_mv")))

    def test_garbled(self):
        with self.assertRaisesRegex(budget.BudgetError, "not a number"):
            budget.read_inputs(written(self.plan_text.replace("eye_mv                118", "eye_mv 11x8")))
        with self.assertRaisesRegex(budget.BudgetError, "not a number"):
            budget.read_measured(written(self.case_text.replace("duty_cycle_ps         24", "duty_cycle_ps 2,4")))

    def test_repeated(self):
        with self.assertRaisesRegex(budget.BudgetError, "twice"):
            budget.read_inputs(written(self.plan_text + "sigmas 7\n"))
        with self.assertRaisesRegex(budget.BudgetError, "twice"):
            budget.read_measured(written(self.case_text + "eye_mv 90 # lane bench\n"))

    def test_negative(self):
        with self.assertRaisesRegex(budget.BudgetError, "positive"):
            budget.read_inputs(written(self.plan_text.replace("vref_error_mv         1", "vref_error_mv -1")))

    def test_unknown(self):
        with self.assertRaisesRegex(budget.BudgetError, "unknown input"):
            budget.read_inputs(written(self.plan_text + "model_window_ps 380\n"))

    def test_plan_needs_numbers(self):
        with self.assertRaisesRegex(budget.BudgetError, "not a number"):
            budget.read_inputs(written(self.plan_text.replace("aperture_ps           40", "aperture_ps none")))

    def test_figure_without_run_fails(self):
        with self.assertRaisesRegex(budget.BudgetError, "offset_residual_mv names no run"):
            budget.read_measured(written(self.case_text.replace("5      # offset bench at ss, test run", "5")))

    def test_eye_needs_figure(self):
        with self.assertRaisesRegex(budget.BudgetError, "eye_mv needs a figure"):
            budget.read_measured(written(self.case_text.replace("eye_mv                100", "eye_mv none")))

    def test_every_figure_names_its_run(self):
        for name, figure in budget.read_measured(budget.MEASURED).items():
            with self.subTest(name=name):
                self.assertIn("no bench figure" if figure.value is None else "CI run of", figure.source)


class Report(unittest.TestCase):
    def test_rows(self):
        text = budget.report(plan(), measured())
        self.assertIn("| window at 1e-12 | 369 (0.74 UI) | 373 (0.75 UI) |", text)
        self.assertIn("| sampler aperture, setup plus hold | 40 | none, 40 kept | no bench figure |", text)
        self.assertIn("| left | 32 | 30 |", text)
        self.assertIn("| width, UI | 0.7 | 0.9 | 0.2 |", text)

    def test_main_fails_on_bad_input(self):
        path = written(CASE.read_text().replace("write_eye_ui          0.9", "write_eye_ui 0.5"))
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(budget.main(["budget", str(budget.INPUTS), str(path)]), 1)
        self.assertIn("inside its limits", errors.getvalue())

    def test_main_prints_project_budget(self):
        with contextlib.redirect_stdout(io.StringIO()) as output:
            self.assertEqual(budget.main(["budget"]), 0)
        self.assertIn("Write eye at the far pad at ss", output.getvalue())


if __name__ == "__main__":
    unittest.main()
