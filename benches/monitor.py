#!/usr/bin/env python3
"""monitor bench: the behavioural loop with the control logic in d_cosim, quiet in lock, wrong band, stopped reference."""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import cosim, spice, vco  # noqa: E402

QUIET_WINDOWS = 40
WINDOW = 256
COUNT_MARGIN = 2

# Longest sequence in reference cycles: lock, two settling windows, the quiet windows, a wrong band
# with its release and five windows, and the stopped reference.
LONGEST_REFERENCES = 4000 + (2 + QUIET_WINDOWS + 5) * WINDOW + 800 + 200



def run(setup, report=print):
    marks = [spice.cpu_seconds()]
    table = cosim.oscillator_table(setup)
    (setup.folder / "oscillator_table.json").write_text(json.dumps(table, indent=1) + "\n")
    fit = cosim.fit_oscillator(cosim.table_points(table))
    marks.append(spice.cpu_seconds())
    pump = cosim.pump_sweep(setup)
    marks.append(spice.cpu_seconds())
    low, high = vco.window(setup)

    # A band whose whole range lies outside the monitor's accepted counts
    wrong_band, distance = cosim.far_band(fit, low, high)
    accepted = COUNT_MARGIN / WINDOW * cosim.TARGET_HZ
    if distance <= 2 * accepted:
        raise cosim.CosimError(f"no band lies far enough from 2.4 GHz (the farthest, {wrong_band}, by "
                               f"{distance / 1e6:.1f} MHz)")

    osdi = cosim.build_oscillator(setup.folder)
    logic = cosim.build_logic(setup.folder, {"QUIET_WINDOWS": QUIET_WINDOWS, "WRONG_BAND": wrong_band,
                                             "WINDOW": WINDOW, "COUNT_LOW": WINDOW - COUNT_MARGIN,
                                             "COUNT_HIGH": WINDOW + COUNT_MARGIN})
    marks.append(spice.cpu_seconds())
    loop = cosim.LoopSetup(fit, pump, table["park_v"], sum(table["vctrl_cap_f"]) / 2, setup.vdd, osdi, logic,
                           setup.includes("models/cosim/loop.sp"))
    for stale in ("events.vcd", "vctrl.txt"):
        (setup.folder / stale).unlink(missing_ok=True)
    stop = cosim.RESET_AT + LONGEST_REFERENCES / cosim.REFERENCE_HZ
    body, control = cosim.deck(loop, stop)
    log = spice.run(setup, "monitor", body, control)
    if f"Override trtol to {cosim.TRUNCATION_TOLERANCE}" not in log:
        raise cosim.CosimError("ngspice did not take the loop's truncation tolerance; see monitor.log")
    found = cosim.monitor_figures(cosim.read_vcd(setup.folder / "events.vcd"))
    marks.append(spice.cpu_seconds())

    found.update({
        "wrong_band": wrong_band,
        "wrong_band_distance_mhz": distance / 1e6,
        "fit_error_mhz": fit.residual_hz / 1e6,
        "park_v": table["park_v"],
        "pump_up_ua": float(cosim.np.interp(table["park_v"], pump.vctrl, pump.up)) * 1e6,
        "pump_dn_ua": float(cosim.np.interp(table["park_v"], pump.vctrl, pump.dn)) * 1e6,
        "oscillator_cpu_s": marks[1] - marks[0],
        "pump_cpu_s": marks[2] - marks[1],
        "build_cpu_s": marks[3] - marks[2],
        "loop_cpu_s": marks[4] - marks[3],
    })
    for name, value in found.items():
        report(f"{name} = {value:.6g}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical",
                        help="corner of a hand run; a sign-off run takes its own")
    parser.add_argument("--folder", type=Path, help="run folder of a hand run (default build/hand/monitor_CORNER)")
    parser.add_argument("--plot", type=Path, help="also write vctrl through the sequence to this PNG")
    options = parser.parse_args(arguments)

    folder = options.folder or spice.ROOT / "build" / "hand" / f"monitor_{options.corner}"
    setup = spice.Setup(options.corner, folder=folder)
    try:
        run(setup)
        if options.plot:
            title = f"Monitor sequence, behavioural loop with mazik_ctrl, {setup.corner} corner (monitor bench)"
            print(f"sequence plot written to {cosim.plot_sequence(setup.folder, options.plot, title)}")
    except (spice.SimulationError, cosim.CosimError, vco.BenchError, ValueError, OSError) as error:
        print(f"monitor bench failed: {error}", file=sys.stderr)
        return 1
    print(f"bench_cpu_seconds = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
