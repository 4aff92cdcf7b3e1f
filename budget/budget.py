import dataclasses
import math
import sys
from pathlib import Path

FOLDER = Path(__file__).resolve().parent
INPUTS = FOLDER / "inputs.txt"
MEASURED = FOLDER / "measured.txt"

LOSSES = ["isi_crosstalk_ps", "duty_cycle_ps", "aperture_ps", "random_jitter_rms_ps", "centre_error_ps",
          "offset_residual_mv", "vref_error_mv", "noise_rms_mv"]
EYES = ["eye_mv", "write_eye_mv", "write_eye_ui"]
NAMES = ["ui_ps", "sigmas", *LOSSES, *EYES]
MEASURED_NAMES = [*LOSSES, *EYES, "model_window_ps"]


class BudgetError(ValueError):
    """An input file that can't be read as the budget's inputs, or a budget that closes."""


@dataclasses.dataclass
class Figure:
    value: float | None     # None where no bench figure exists
    source: str


# INPUT FILES

def figure_lines(path, names):
    """Line number, name, value text and comment of every figure line. Unknown and repeated names fail, and so
    does a file that leaves a name out."""
    found = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text, _, comment = raw.partition("#")
        words = text.split()
        if not words:
            continue
        if len(words) != 2:
            raise BudgetError(f"{path}:{number}: expected a name and a value, found {raw.strip()!r}")
        name, value = words
        if name not in names:
            raise BudgetError(f"{path}:{number}: unknown input {name}")
        if name in found:
            raise BudgetError(f"{path}:{number}: {name} is given twice")
        found[name] = (number, value, comment.strip())
    missing = [name for name in names if name not in found]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    return found


def parse_value(path, number, name, text):
    try:
        value = float(text)
    except ValueError:
        raise BudgetError(f"{path}:{number}: {name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise BudgetError(f"{path}:{number}: {name} = {text} is not a finite positive number")
    return value


def read_inputs(path):
    """The planned figures, every one a number."""
    return {name: parse_value(path, number, name, text)
            for name, (number, text, _) in figure_lines(path, NAMES).items()}


def read_measured(path):
    """The figures now, each with the run that made it. A loss may be none, where no bench measures it."""
    figures = {}
    for name, (number, text, source) in figure_lines(path, MEASURED_NAMES).items():
        if not source:
            raise BudgetError(f"{path}:{number}: {name} names no run")
        if text == "none" and name not in LOSSES:
            raise BudgetError(f"{path}:{number}: {name} needs a figure, no allowance can stand in for it")
        value = None if text == "none" else parse_value(path, number, name, text)
        figures[name] = Figure(value, source)
    return figures


def combined(plan, measured):
    """The planned figures with each measured one in its place."""
    values = dict(plan)
    values.update({name: figure.value for name, figure in measured.items() if figure.value is not None})
    return values


# BUDGETS

def timing(values):
    """Losses that close the read window from both sides, the window at 1e-12 and the one-sided margin."""
    sigmas = values["sigmas"]
    losses = [("isi_crosstalk_ps", "ISI and crosstalk jitter", values["isi_crosstalk_ps"]),
              ("duty_cycle_ps", "strobe duty-cycle error", values["duty_cycle_ps"]),
              ("aperture_ps", "sampler aperture, setup plus hold", values["aperture_ps"]),
              ("random_jitter_rms_ps", f"random jitter, {sigmas:g} sigma", sigmas * values["random_jitter_rms_ps"])]
    total = sum(loss for _, _, loss in losses)
    window = values["ui_ps"] - total
    if window <= 0:
        raise BudgetError(f"the losses of {total:g} ps close the {values['ui_ps']:g} ps window")
    margin = window / 2 - values["centre_error_ps"]
    if margin <= 0:
        raise BudgetError(f"a centring error of {values['centre_error_ps']:g} ps leaves no margin in a "
                          f"{window:g} ps window")
    return losses, total, window, margin


def voltage(values):
    """Losses on each side of the read eye at the sampler, and what is left."""
    side = values["eye_mv"] / 2
    losses = [("offset_residual_mv", "residual offset", values["offset_residual_mv"]),
              ("vref_error_mv", "vref error through dqdly", values["vref_error_mv"]),
              ("noise_rms_mv", f"noise, {values['sigmas']:g} sigma", values["sigmas"] * values["noise_rms_mv"])]
    left = side - sum(loss for _, _, loss in losses)
    if left <= 0:
        raise BudgetError(f"the losses close the {side:g} mV half eye, {left:g} mV left")
    return side, losses, left


def write(limits, values):
    """What the write eye keeps above its limits, in mV and UI."""
    height = values["write_eye_mv"] - limits["write_eye_mv"]
    width = values["write_eye_ui"] - limits["write_eye_ui"]
    if height < 0 or width < 0:
        raise BudgetError(f"the write eye of {values['write_eye_mv']:g} mV and {values['write_eye_ui']:g} UI is "
                          f"inside its limits of {limits['write_eye_mv']:g} mV and {limits['write_eye_ui']:g} UI")
    return height, width


# REPORT

def number(value):
    return f"{value:.4g}"


def row(*cells):
    return "| " + " | ".join(cells) + " |"


def report(plan, measured):
    now = combined(plan, measured)
    ui = plan["ui_ps"]

    def figure(name, value):
        return f"none, {number(value)} kept" if measured[name].value is None else number(value)

    def in_ui(value):
        return f"{number(value)} ({value / ui:.2f} UI)"

    # READ TIMING
    losses, total, window, margin = timing(plan)
    now_losses, now_total, now_window, now_margin = timing(now)
    model = measured["model_window_ps"]
    lines = [f"Read timing at the sampler, ps (UI {ui:g}, figures now at ss)", "",
             row("item", "plan", "now", "source of the figure now"), row(*["---"] * 4)]
    lines += [row(label, number(loss), figure(name, now_loss), measured[name].source)
              for (name, label, loss), (_, _, now_loss) in zip(losses, now_losses)]
    lines += [row("total", number(total), number(now_total), "the lines above"),
              row("window at 1e-12", in_ui(window), in_ui(now_window),
                  f"the lines above. The model's own estimate is {in_ui(model.value)}, {model.source}"),
              row("centring error", number(plan["centre_error_ps"]), figure("centre_error_ps", now["centre_error_ps"]),
                  measured["centre_error_ps"].source),
              row("one-sided sampling margin, half the window less the centring error", in_ui(margin),
                  in_ui(now_margin), "the lines above"), ""]

    # READ VOLTAGE
    side, losses, left = voltage(plan)
    now_side, now_losses, now_left = voltage(now)
    lines += ["Read voltage at the sampler at ss, mV each side", "",
              row("item", "plan", "now", "source of the figure now"), row(*["---"] * 4),
              row("half the eye", number(side), number(now_side), measured["eye_mv"].source)]
    lines += [row(label, number(loss), figure(name, now_loss), measured[name].source)
              for (name, label, loss), (_, _, now_loss) in zip(losses, now_losses)]
    lines += [row("left", number(left), number(now_left), "the lines above"), ""]

    # WRITE
    height, width = write(plan, now)
    lines += ["Write eye at the far pad at ss", "",
              row("item", "limit", "now", "left", "source of the figure now"), row(*["---"] * 5),
              row("height, mV", number(plan["write_eye_mv"]), number(now["write_eye_mv"]), number(height),
                  measured["write_eye_mv"].source),
              row("width, UI", number(plan["write_eye_ui"]), number(now["write_eye_ui"]), number(width),
                  measured["write_eye_ui"].source), "",
              "A loss marked none has no bench figure yet, and its planned allowance stands in for it in the totals."]
    return "\n".join(lines)


def main(argv):
    plan_path = argv[1] if len(argv) > 1 else INPUTS
    measured_path = argv[2] if len(argv) > 2 else MEASURED
    try:
        print(report(read_inputs(plan_path), read_measured(measured_path)))
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
