import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossed.toml"
OUT = Path("build/crossed")
TABLE = OUT / "table.md"

CORNER_VDD = {"ss_cold": 1.71, "ff_hot_low": 1.71, "ss_rc_low": 1.71, "ff_rc_high": 1.89}  # as in CONFIG
BENCHES = ["ser8", "drv", "vref", "strx", "gate", "delay", "dqdly", "sampler", "demux", "memdie"]

# bench, figure, least, greatest (None: reported, no bound)
FIGURES = [
    ("ser8", "errors", 0, 0),
    ("ser8", "errors_q", 0, 0),
    ("ser8", "errors_pad", 0, 0),
    ("ser8", "bits", 64, 64),
    ("ser8", "tcq_ps", None, None),
    ("ser8", "dcd_ps", None, None),
    ("ser8", "latency_ps", None, None),
    ("drv", "ron_pu_ohm", None, None),
    ("drv", "ron_pd_ohm", None, None),
    ("drv", "turn_off_lead_ps", 0, None),
    ("drv", "cpad_off_ff", None, None),
    ("vref", "vref_error_mv", -5, 5),
    ("vref", "hi_offset_mv", None, None),
    ("vref", "vref_burst_mv", None, 5),
    ("strx", "delay_ps", None, None),
    ("strx", "dcd_ps", None, None),
    ("strx", "idle_diff_mv", 66, None),
    ("strx", "idle_out_high", 1, 1),
    ("strx", "settle_ns", None, 20),
    ("gate", "delay_ps", None, None),
    ("gate", "dcd_ps", None, None),
    ("gate", "runts", 0, 0),
    ("gate", "held_high", 1, 1),
    ("gate", "cleared", 1, 1),
    ("delay", "code0_ps", None, None),
    ("delay", "span_ps", 400, None),
    ("delay", "step_max_ps", None, 25),
    ("delay", "reversals", 0, 0),
    ("delay", "dcd_max_ps", None, None),
    ("delay", "first_width_min_ps", None, None),
    ("dqdly", "delay_ps", None, None),
    ("dqdly", "eye_mv", 94, None),
    ("dqdly", "gain", None, None),
    ("dqdly", "bw_ghz", None, None),
    ("dqdly", "out_cm_mv", None, None),
    ("sampler", "resolve_ps", None, 500),
    ("sampler", "trim_pos_mv", 45, None),
    ("sampler", "trim_neg_mv", None, -45),
    ("sampler", "trim_step_max_mv", None, 4),
    ("demux", "words", 8, 8),
    ("demux", "edges", 64, 64),
    ("demux", "word_errors", 0, 0),
    ("demux", "capture_hold_ps", 0, None),
    ("memdie", "ron_pu", None, None),
    ("memdie", "ron_pd", None, None),
    ("memdie", "far_swing_mv", None, None),
    ("read", "insertion_ps", -100, 50),
    ("read", "strobe_dcd_ps", None, 30),
]

NUMBER = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$", re.M)


def printed(log):
    """Every 'name = value' line of a log, first occurrence kept; a value that is not a number is kept as None."""
    found = {}
    for name, text in NUMBER.findall(log):
        if name.lower() in found:
            continue
        try:
            found[name.lower()] = float(text)
        except ValueError:
            found[name.lower()] = None
    return found


def derive(bench, corner, found):
    """Figures of one bench run that are combinations of what its deck printed."""
    def pick(*names):
        values = [found.get(name) for name in names]
        return None if any(value is None for value in values) else values

    if bench == "drv":
        times = pick("tpu_rise_ps", "tpd_fall_ps", "tpd_rise_ps", "tpu_fall_ps")
        if times:
            found["turn_off_lead_ps"] = min(times[0] - times[1], times[2] - times[3])
    elif bench == "strx":
        edges = pick("delay_rise_ps", "delay_fall_ps")
        if edges:
            found["delay_ps"] = (edges[0] + edges[1]) / 2
        if found.get("idle_out_v") is not None:
            found["idle_out_high"] = float(found["idle_out_v"] > 0.9 * CORNER_VDD[corner])
    return found


def insertion(corner_figures):
    """Strobe pad to sampler clock at code 0 less the DQ delay, from the block benches of one corner.
    The lane adds its clock buffers and pads to this; at the locked corners it read 4 to 12 ps more."""
    parts = [corner_figures.get(("strx", "delay_ps")), corner_figures.get(("gate", "delay_ps")),
             corner_figures.get(("delay", "code0_ps")), corner_figures.get(("dqdly", "delay_ps"))]
    if any(part is None for part in parts):
        return None
    return parts[0] + parts[1] + parts[2] - parts[3]


def strobe_duty(corner_figures):
    """Duty-cycle error of the strobe path: strx and the gate at their measured edge, the delay line at its worst
    code, added in magnitude."""
    parts = [corner_figures.get(("strx", "dcd_ps")), corner_figures.get(("gate", "dcd_ps")),
             corner_figures.get(("delay", "dcd_max_ps"))]
    if any(part is None for part in parts):
        return None
    return sum(abs(part) for part in parts)


def judge(value, least, greatest):
    if value is None:
        return "missing"
    if least is not None and value < least:
        return "missed"
    if greatest is not None and value > greatest:
        return "missed"
    return "ok"


def bound_text(least, greatest):
    if least is None and greatest is None:
        return "reported"
    if least == greatest:
        return f"{least:g}"
    if least is None:
        return f"at most {greatest:g}"
    if greatest is None:
        return f"at least {least:g}"
    return f"{least:g} to {greatest:g}"


def run_folder(bench, corner):
    return OUT / f"{bench}.{corner}"


def read_run(bench, corner):
    """Figures of one run, or None when it left no log or its exit status was not zero."""
    folder = run_folder(bench, corner)
    log = folder / "spec" / bench / corner / "run.log"
    status = folder / "status"
    if not log.exists() or not status.exists() or status.read_text().strip() != "0":
        return None
    return derive(bench, corner, printed(log.read_text(errors="replace")))


def read_cpu(bench, corner):
    path = run_folder(bench, corner) / "cpu_s"
    try:
        return float(path.read_text())
    except (OSError, ValueError):
        return None


def run_one(bench, corner, lock):
    folder = run_folder(bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read()

    # wait4 rather than wait, so that ngspice, which signoff starts and reaps, is in the CPU count
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.log").write_bytes(output)
    (folder / "status").write_text(f"{process.returncode}\n")
    cpu = usage.ru_utime + usage.ru_stime
    (folder / "cpu_s").write_text(f"{cpu:.1f}\n")

    with lock:
        print(f"{bench} {corner}: exit {process.returncode}, {cpu:.0f} CPU s", flush=True)


def run_all(benches, corners, jobs):
    lock = threading.Lock()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(run_one, bench, corner, lock) for corner in corners for bench in benches]:
            future.result()


def tabulate(benches, corners, reader=read_run, cpu_reader=read_cpu):
    """Rows of (bench, figure, bound, {corner: (value, verdict)}), the CPU rows and the count of failures."""
    figures = {corner: {} for corner in corners}
    failures = 0
    for corner in corners:
        for bench in benches:
            found = reader(bench, corner)
            if found is None:
                continue
            for name, value in found.items():
                figures[corner][(bench, name)] = value
        figures[corner][("read", "insertion_ps")] = insertion(figures[corner])
        figures[corner][("read", "strobe_dcd_ps")] = strobe_duty(figures[corner])

    rows = []
    for bench, name, least, greatest in FIGURES:
        if bench != "read" and bench not in benches:
            continue
        if bench == "read" and not {"strx", "gate", "delay", "dqdly"} <= set(benches):
            continue
        cells = {}
        for corner in corners:
            value = figures[corner].get((bench, name))
            verdict = judge(value, least, greatest)
            failures += verdict != "ok"
            cells[corner] = (value, verdict)
        rows.append((bench, name, bound_text(least, greatest), cells))

    cpu = {}
    for bench in benches:
        cpu[bench] = {}
        for corner in corners:
            seconds = cpu_reader(bench, corner)
            failures += seconds is None
            cpu[bench][corner] = seconds
    return rows, cpu, failures


def cell_text(value, verdict, bound):
    if value is None:
        return "missing"
    text = f"{value:.4g}"
    return text if bound == "reported" else f"{text} {verdict}"


def markdown(rows, cpu, corners):
    lines = ["| bench | figure | bound | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for bench, name, bound, cells in rows:
        values = [cell_text(*cells[corner], bound) for corner in corners]
        lines.append(f"| {bench} | {name} | {bound} | " + " | ".join(values) + " |")
    lines += ["", "| bench | " + " | ".join(f"{corner} CPU s" for corner in corners) + " |",
              "|---|" + "---|" * len(corners)]
    for bench, seconds in cpu.items():
        lines.append(f"| {bench} | " + " | ".join("missing" if cpu_s is None else f"{cpu_s:.0f}"
                                                   for cpu_s in seconds.values()) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", action="store_true", help="table the runs already in build/crossed")
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=list(CORNER_VDD))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args(argv)
    benches = args.bench or BENCHES
    corners = args.corner or list(CORNER_VDD)

    if not args.table:
        run_all(benches, corners, args.jobs)
    rows, cpu, failures = tabulate(benches, corners)
    text = markdown(rows, cpu, corners)
    OUT.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(text)
    print(text)
    print(f"crossed corners: {failures} missing or missed" if failures else "crossed corners: every figure held")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
