#!/usr/bin/env python3
"""Block benches at the corner crossings, run by hand, with their figures written into doc/corners.md."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import spice  # noqa: E402

ROOT = spice.ROOT
DOCUMENT = ROOT / "doc" / "corners.md"

# Hand-run command of each block's shortest bench; {corner}, {folder} and {bank} are filled in
BENCHES = {
    "vco": ["benches/vco.py", "--corner", "{corner}", "--folder", "{folder}", "--bank", "{bank}"],
    "model": ["benches/model.py", "--corner", "{corner}", "--folder", "{folder}", "--bank", "{bank}"],
    "pump": ["benches/pump.py", "--corner", "{corner}", "--folder", "{folder}", "--bank", "{bank}", "--sweep", "no"],
    "divider": ["benches/divider.py", "--corner", "{corner}", "--folder", "{folder}"],
    "loop": ["benches/loop.py", "--corner", "{corner}", "--folder", "{folder}", "--bank", "{bank}"],
}
# The divider bench has no bank, and a hand run draws no mismatch sample.
BANKLESS = {"divider"}
SOURCES = {"extracted": "the extracted bank and the schematic of every other cell", "schematic": "the schematic"}


def begin_marker(bench):
    return f"<!-- {bench} crossings: written by benches/crossings.py -->"


def end_marker(bench):
    return f"<!-- {bench} crossings: end -->"


def run(bench, corner, folder, bank="extracted"):
    """One hand run. Returns (figures in printed order, exit status, CPU seconds, last error line)."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable] + [word.format(corner=corner, folder=folder, bank=bank) for word in BENCHES[bench]]
    with open(folder / "bench.out", "w") as out, open(folder / "bench.err", "w") as err:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=err, text=True)
        # wait4 gives this run's own CPU with its ngspice children, while other runs go on beside it
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    stdout, stderr = (folder / "bench.out").read_text(), (folder / "bench.err").read_text()
    (folder / "bench.log").write_text(stdout + stderr)
    figures = {}
    for line in stdout.split("\n"):
        if match := spice.VALUE.match(line):
            figures.setdefault(match[1], float(match[2]))
    errors = [line for line in stderr.strip().split("\n") if line.strip()]
    return figures, returncode, seconds, errors[-1] if errors else ""


def section(bench, corners, results, bank="extracted"):
    """Markdown table of one bench's figures, a column a crossing, with each run's status and CPU time."""
    names = []
    for figures, *_ in results.values():
        names += [name for name in figures if name not in names]
    command = "python " + " ".join(BENCHES[bench]).format(corner="CORNER", folder="FOLDER", bank=bank)
    lines = [begin_marker(bench), "",
             f"Hand runs of `{command}` on {'the schematic' if bench in BANKLESS else SOURCES[bank]}, one a crossing, "
             "made by `make crossings`.", "",
             "| Figure | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    status = ["passed" if results[corner][1] == 0 else f"failed (exit {results[corner][1]})" for corner in corners]
    lines.append("| bench run | " + " | ".join(status) + " |")
    lines.append("| CPU time (s) | " + " | ".join(f"{results[corner][2]:.0f}" for corner in corners) + " |")
    for name in names:
        cells = [f"{results[corner][0][name]:.6g}" if name in results[corner][0] else "not printed" for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    failures = [(corner, results[corner][3]) for corner in corners if results[corner][1] != 0]
    if failures:
        lines += [""] + [f"At {corner} the run failed: {message or 'no message'}" for corner, message in failures]
    return "\n".join(lines + ["", end_marker(bench)])


def place(text, bench, body):
    """The document with the bench's generated block replaced, or appended when it has none yet."""
    begin, end = begin_marker(bench), end_marker(bench)
    if begin in text:
        if end not in text:
            raise ValueError(f"{DOCUMENT}: {begin!r} has no end marker")
        head, rest = text.split(begin, 1)
        return head + body + rest.split(end, 1)[1]
    return text.rstrip("\n") + "\n\n" + body + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=list(BENCHES), help="bench to run (default all)")
    parser.add_argument("--corner", action="append", choices=list(spice.CORNERS),
                        help="corner to run (default every crossing)")
    parser.add_argument("--bank", choices=list(SOURCES), default="extracted",
                        help="bank of the runs: the netlist that make extract writes, or its schematic")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, one ngspice each")
    options = parser.parse_args(arguments)
    benches = options.bench or list(BENCHES)
    corners = options.corner or list(spice.CROSSINGS)

    text = options.document.read_text() if options.document.exists() else "# Corner crossings\n"
    runs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        done = pool.map(lambda pair: run(*pair, ROOT / "build" / "crossings" / pair[0] / pair[1], options.bank), runs)
        results = dict(zip(runs, done))
    failed = 0
    for bench, corner in runs:
        figures, status, seconds, message = results[bench, corner]
        print(f"{bench} at {corner}: exit {status}, {len(figures)} figures, {seconds:.0f} s of CPU"
              + (f", {message}" if status else ""))
        failed += status != 0
    for bench in benches:
        text = place(text, bench, section(bench, corners, {corner: results[bench, corner] for corner in corners},
                                          options.bank))
    options.document.write_text(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
