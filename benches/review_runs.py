"""Design review runs that no specification row carries: each runs one block bench at tt through
`signoff sim` and holds the figures that its review finding depends on.

R2: the demux bench feeds exactly 64 gated edges with a static postamble; it must write 8 words with no word
error and count 64 edges, so the last word is written although no strobe edge follows bit 63.
C4: the gate bench lets the enable fall while the strobe idles high after the postamble; the gate must be
seen held open (the fault is real) and then cleared by rstn (the fix is built).

Exits 1 when a figure is missing, out of its bound, or a run fails."""

import concurrent.futures
import subprocess
import sys
from pathlib import Path

from benches import spicerun

CONFIG = "signoff/aargate.toml"
OUT = Path("build/review")
CORNER = "tt"

# finding, bench, figure, least, greatest
EXPECTED = [
    ("R2", "demux", "words", 8, 8),
    ("R2", "demux", "edges", 64, 64),
    ("R2", "demux", "word_errors", 0, 0),
    ("C4", "gate", "held_high", 1, 1),
    ("C4", "gate", "cleared", 1, 1),
]


class ReviewError(RuntimeError):
    """A review run that failed or left no log."""


def judge(log, bench, expected):
    """Lines of a verdict for one bench from its deck's log, and the count of figures missed or out of bounds."""
    lines, misses = [], 0
    for finding, name, figure, least, greatest in expected:
        if name != bench:
            continue
        try:
            value = spicerun.values(log, [figure])[figure]
        except spicerun.SimulationError:
            lines.append(f"{finding} {bench}.{figure}: not printed as a number, FAIL")
            misses += 1
            continue
        ok = least <= value <= greatest
        misses += not ok
        bound = f"{least:g}" if least == greatest else f"{least:g} to {greatest:g}"
        lines.append(f"{finding} {bench}.{figure} = {value:g} (wanted {bound}) {'ok' if ok else 'FAIL'}")
    return lines, misses


def run_bench(bench):
    out = OUT / bench
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--out", str(out)],
                          capture_output=True, text=True)
    log = out / "spec" / bench / CORNER / "run.log"
    if done.returncode != 0:
        raise ReviewError(f"signoff sim {bench} exited {done.returncode}: {done.stderr.strip()[-400:]}")
    if not log.exists():
        raise ReviewError(f"signoff sim {bench} left no log at {log}")
    return log.read_text()


def review(bench):
    try:
        return judge(run_bench(bench), bench, EXPECTED)
    except ReviewError as error:
        return [f"{bench}: {error}, FAIL"], 1


def main():
    benches = list(dict.fromkeys(entry[1] for entry in EXPECTED))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(benches)) as pool:
        verdicts = list(pool.map(review, benches))
    misses = 0
    for lines, missed in verdicts:
        print("\n".join(lines))
        misses += missed
    print(f"review runs: {misses} missed" if misses else "review runs: all held")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
