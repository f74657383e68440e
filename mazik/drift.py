"""Drift of the bands at park from -40 to 125 C, at each process and supply end, on the extracted bank.

Each condition is one oscillator table run (every code at the window ends and at park, the vco bench's
deck). The band that the search selects at each end of the temperature range is followed to the other end,
and the tracking path's range is the largest such drift with 20% to spare. Results go into doc/corners.md.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from mazik import model, spice

ROOT = spice.ROOT
DOCUMENT = ROOT / "doc" / "corners.md"
PROCESSES = ("ss", "tt", "ff")
SUPPLIES = (1.71, 1.89)
TEMPERATURES = (-40, 125)
# The coil's Q follows the metal's temperature, as at the sign-off corners
COIL_Q = {-40: 10, 125: 8}
SPARE = 1.2
BEGIN = "<!-- drift: written by python -m mazik.drift -->"
END = "<!-- drift: end -->"


def name(process, vdd, temperature):
    return f"drift_{process}_{int(round(vdd * 100))}_{'m' if temperature < 0 else 'p'}{abs(temperature)}"


def measure(process, vdd, temperature, bank="extracted"):
    """Oscillator table (model.Oscillator) of one condition, passives nominal."""
    corner = name(process, vdd, temperature)
    spice.CORNERS[corner] = {"process": process, "vdd": vdd, "temp": temperature, "res": "nom", "cap": "nom",
                             "coil_q": COIL_Q[temperature]}
    setup = spice.Setup(corner, folder=ROOT / "build" / "drift" / corner,
                        extracted=("bank",) if bank == "extracted" else ())
    table, _ = model.measure_oscillator(setup, gain_points=False)
    return model.Oscillator.from_table(dict(table, corner=corner))


def follow(tables, start, end):
    """The band searched at start, its park frequency at both ends (Hz) and its tuning range at start (Hz)."""
    code, _, _ = model.band_search([band.park_hz for band in tables[start].bands])
    first, last = tables[start].bands[code], tables[end].bands[code]
    return code, first.park_hz, last.park_hz, abs(first.high_hz - first.low_hz)


def summary(results):
    """Rows of (process, vdd, calibrated at, band, drift Hz, tuning range Hz) and the largest drift."""
    rows = []
    for (process, vdd), tables in results.items():
        for start, end in ((TEMPERATURES[0], TEMPERATURES[1]), (TEMPERATURES[1], TEMPERATURES[0])):
            code, at_start, at_end, span = follow(tables, start, end)
            rows.append((process, vdd, start, code, at_end - at_start, span))
    largest = max(abs(row[4]) for row in rows)
    return rows, largest


def section(rows, largest, bank):
    source = model.BANKS[bank]
    lines = [BEGIN, "",
             f"Drift of the searched band at park, from one end of the temperature range to the other, on {source} "
             "(`python -m mazik.drift`, passives nominal, the coil's Q 10 at -40 C and 8 at 125 C). The tuning "
             "range is that band's, between the window ends, at the calibration temperature.", "",
             "| Process | VDD (V) | Calibrated at (C) | Band | Drift to the other end (MHz) | Tuning range of the band (MHz) |",
             "|---|---|---|---|---|---|"]
    for process, vdd, start, code, drift, span in rows:
        lines.append(f"| {process} | {vdd:.2f} | {start} | {code} | {drift / 1e6:+.1f} | {span / 1e6:.1f} |")
    lines += ["", f"The largest drift is {largest / 1e6:.1f} MHz, so the tracking path must cover "
              f"{largest * SPARE / 1e6:.1f} MHz from a calibration at either end, with 20% to spare.", "", END]
    return "\n".join(lines)


def place(text, body):
    if BEGIN in text:
        head, rest = text.split(BEGIN, 1)
        if END not in rest:
            raise ValueError(f"{DOCUMENT}: drift block has no end marker")
        return head + body + rest.split(END, 1)[1]
    return text.rstrip("\n") + "\n\n" + body + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bank", choices=list(model.BANKS), default="extracted")
    parser.add_argument("--jobs", type=int, default=4, help="table runs at once, one ngspice each")
    parser.add_argument("--document", type=Path, default=DOCUMENT)
    options = parser.parse_args(arguments)

    conditions = [(p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPERATURES]
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        tables = list(pool.map(lambda c: measure(*c, bank=options.bank), conditions))
    results = {}
    for (process, vdd, temperature), table in zip(conditions, tables):
        results.setdefault((process, vdd), {})[temperature] = table
    rows, largest = summary(results)
    for process, vdd, start, code, drift, span in rows:
        print(f"{process} {vdd:.2f} V calibrated at {start} C: band {code}, drift {drift / 1e6:+.1f} MHz, "
              f"tuning range {span / 1e6:.1f} MHz")
    print(f"drift_max_mhz = {largest / 1e6:.4g}")
    print(f"tracking_range_mhz = {largest * SPARE / 1e6:.4g}")
    text = options.document.read_text()
    options.document.write_text(place(text, section(rows, largest, options.bank)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
