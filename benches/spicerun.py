"""ngspice runs of the lane's decks, and the waveforms they write."""

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|undefined parameter|too (few|many) parameters|is not a valid|"
                    r"measure .* failed|unknown subckt|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    """An ngspice run that failed or left no usable result."""


@dataclasses.dataclass
class Corner:
    """The corner of a command bench's run, from the environment that signoff sets."""
    name: str
    vdd: float
    vddq: float
    header: Path
    netlist: Path
    folder: Path
    temp: float = 25.0

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]))
        except KeyError as missing:
            raise SimulationError(f"the environment lacks {missing}; run the bench through signoff") from None
        except ValueError as garbled:
            raise SimulationError(f"a corner figure in the environment is not a number: {garbled}") from None


def run(folder, name, deck, minutes=30):
    """Write deck to folder/name.sp, run ngspice on it and return the log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {path}") from None
    log.write_text(done.stdout + done.stderr)
    bad = ERRORS.search(done.stdout + done.stderr)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}; see {log}")
    return done.stdout


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise SimulationError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, k] for k, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name.lower() not in columns]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return {name: columns[name.lower()] for name in ["time", *names]}


def values(log, names):
    """Numbers that a deck printed as 'name = value'. A missing name or a value that is not a number is an
    error."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M | re.I)
        if not match:
            raise SimulationError(f"the log holds no value of {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise SimulationError(f"{name} is printed as {match.group(1)!r}, not a number") from None
    return found
