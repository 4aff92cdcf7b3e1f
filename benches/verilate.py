"""Verilator builds and runs of the SystemVerilog benches."""

import dataclasses
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = [ROOT / "model" / "lane_pkg.sv", ROOT / "model" / "lane_model.sv"]

# Unknown initial values are random from a fixed seed, so a missing reset shows and every run repeats.
X_SETTINGS = ["--x-assign", "unique", "--x-initial", "unique"]
RUN_SETTINGS = ["+verilator+rand+reset+2", "+verilator+seed+1"]
OPTIMISE = "-O1"
FAILED = re.compile(r"%(Error|Fatal)\b|\$fatal|\$stop")


class VerilatorError(RuntimeError):
    """A bench that did not build, did not run to its end, or left out a line it must print."""

    def __init__(self, message, output=""):
        super().__init__(message)
        self.output = output


@dataclasses.dataclass
class Build:
    binary: Path
    cpu_s: float


@dataclasses.dataclass
class Run:
    output: str
    cpu_s: float


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build(sources, top, folder, defines=(), include_dirs=(), extra=(), jobs=2, minutes=30):
    """Build a Verilator binary of top from sources into folder (emptied first) and return it with the CPU
    seconds of the build. Warnings are printed and do not stop the build."""
    folder = Path(folder)
    sources = [Path(source).resolve() for source in sources]
    for source in sources:
        if not source.is_file():
            raise VerilatorError(f"no source file {source}")
    if shutil.which("verilator") is None:
        raise VerilatorError("verilator is not on PATH")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["verilator", "--binary", "--timing", "--assert", "-Wno-fatal", "--timescale", "1ps/1fs",
               *X_SETTINGS, "--top-module", top, "-Mdir", str(folder / "obj"), "-o", top, "-j", str(jobs),
               "-MAKEFLAGS", f"OPT_FAST={OPTIMISE} OPT_SLOW={OPTIMISE} OPT_GLOBAL={OPTIMISE}",
               *(f"+define+{define}" for define in defines), *(f"-I{Path(path).resolve()}" for path in include_dirs),
               *extra, *(str(source) for source in sources)]
    before = children_cpu()
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise VerilatorError(f"the build of {top} ran over {minutes} minutes") from None
    cpu = children_cpu() - before
    log = done.stdout + done.stderr
    (folder / "build.log").write_text(log)
    binary = folder / "obj" / top
    if done.returncode != 0 or re.search(r"^%Error", log, re.M) or not binary.is_file():
        errors = [line for line in log.splitlines() if line.startswith("%Error")][:10]
        raise VerilatorError(f"the build of {top} failed (exit {done.returncode}): " + " | ".join(errors), log)
    return Build(binary, cpu)


def run(binary, plusargs=(), expect=(), guard_minutes=60, cwd=None):
    """Run a built bench with plusargs and return its output with the CPU seconds it took.

    The bench bounds its own run by a cycle or event count; the wall-clock guard only catches a hung process,
    and running into it is a failure. A non-zero exit, a fatal message, or a missing line matching any of the
    regular expressions in expect raise VerilatorError, whose output holds what the bench printed."""
    binary = Path(binary)
    if not binary.is_file():
        raise VerilatorError(f"no bench binary {binary}")
    command = [str(binary), *RUN_SETTINGS, *plusargs]
    before = children_cpu()
    try:
        done = subprocess.run(command, cwd=cwd or binary.parent, capture_output=True, text=True,
                              timeout=guard_minutes * 60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired as stopped:
        raise VerilatorError(f"{binary.name} still ran after {guard_minutes} minutes", str(stopped.stdout or "")) from None
    cpu = children_cpu() - before
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise VerilatorError(f"{binary.name} {' '.join(plusargs)} exited with {done.returncode}: {last_lines(output)}", output)
    bad = FAILED.search(output)
    if bad:
        raise VerilatorError(f"{binary.name} {' '.join(plusargs)} stopped: {bad.group(0).strip()}", output)
    for pattern in expect:
        if not re.search(pattern, output, re.M):
            raise VerilatorError(f"{binary.name} {' '.join(plusargs)} printed no line matching {pattern!r}: {last_lines(output)}", output)
    return Run(output, cpu)


def last_lines(text, count=5):
    return " | ".join(text.strip().splitlines()[-count:])
