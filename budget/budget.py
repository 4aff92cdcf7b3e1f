"""Read timing and voltage budget of the lane at the sampler, from budget/inputs.txt."""

import math
import sys
from pathlib import Path

INPUTS = Path(__file__).resolve().parent / "inputs.txt"
NAMES = ["ui_ps", "isi_crosstalk_ps", "duty_cycle_ps", "aperture_ps", "random_jitter_rms_ps", "sigmas",
         "centre_error_ps", "eye_mv", "offset_residual_mv", "vref_error_mv", "noise_rms_mv"]


class BudgetError(ValueError):
    """An input file that can't be read as the budget's inputs."""


def read_inputs(path):
    values = {}
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        if len(line) != 2:
            raise BudgetError(f"{path}:{number}: expected a name and a value, found {raw.strip()!r}")
        name, text = line
        if name not in NAMES:
            raise BudgetError(f"{path}:{number}: unknown input {name}")
        if name in values:
            raise BudgetError(f"{path}:{number}: {name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"{path}:{number}: {name} = {text} is not a finite positive number")
        values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise BudgetError(f"{path}: missing {', '.join(missing)}")
    return values


def timing(values):
    """Losses that close the read window from both sides, the window at 1e-12 and the one-sided margin."""
    losses = [("ISI and crosstalk jitter", values["isi_crosstalk_ps"]),
              ("strobe duty-cycle error", values["duty_cycle_ps"]),
              ("sampler aperture", values["aperture_ps"]),
              (f"random jitter, {values['sigmas']:g} sigma", values["sigmas"] * values["random_jitter_rms_ps"])]
    total = sum(loss for _, loss in losses)
    window = values["ui_ps"] - total
    if window <= 0:
        raise BudgetError(f"the losses of {total:g} ps close the {values['ui_ps']:g} ps window")
    margin = window / 2 - values["centre_error_ps"]
    return losses, total, window, margin


def voltage(values):
    """Losses on each side of the read eye at the sampler, and what is left."""
    side = values["eye_mv"] / 2
    losses = [("residual offset", values["offset_residual_mv"]), ("vref error", values["vref_error_mv"]),
              (f"noise, {values['sigmas']:g} sigma", values["sigmas"] * values["noise_rms_mv"])]
    return side, losses, side - sum(loss for _, loss in losses)


def report(values):
    ui = values["ui_ps"]
    losses, total, window, margin = timing(values)
    lines = ["Read timing at the sampler", "", "| item | ps |", "|---|---|"]
    lines += [f"| {name} | {loss:g} |" for name, loss in losses]
    lines += [f"| total | {total:g} |", f"| window at 1e-12 | {window:g} ({window / ui:.2f} UI) |",
              f"| one-sided sampling margin, less {values['centre_error_ps']:g} ps of centring | "
              f"{margin:g} ({margin / ui:.2f} UI) |", ""]
    side, vlosses, left = voltage(values)
    lines += ["Read voltage at the sampler, each side", "", "| item | mV |", "|---|---|",
              f"| half the eye | {side:g} |"]
    lines += [f"| {name} | -{loss:g} |" for name, loss in vlosses]
    lines += [f"| left | {left:g} |"]
    return "\n".join(lines)


def main(argv):
    path = argv[1] if len(argv) > 1 else INPUTS
    try:
        print(report(read_inputs(path)))
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
