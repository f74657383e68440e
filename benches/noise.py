#!/usr/bin/env python3
"""Hand run of the noise budget's sources at one corner, with a phase noise plot through a provisional loop."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mazik import noise, spice, vco  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pfd_block  # noqa: E402

# Provisional loop, the plan's pump and filter
PUMP_AMPS = 100e-6
FILTER = (32e3, 16e-12, 1.2e-12)
DIVISION = 24
JITTER_BAND = (10e3, 50e6)
TAIL_LISTED = 8


def provisional_loop(offsets, gain, resistor, zero_capacitor, pole_capacitor):
    """Open-loop gain G, and the pump-current-to-phase transfer |θ/i|, of a provisional loop at this gain (Hz/V)."""
    s = 2j * math.pi * np.asarray(offsets, float)
    filter_impedance = 1 / (s * pole_capacitor + 1 / (resistor + 1 / (s * zero_capacitor)))
    loop = PUMP_AMPS / (2 * math.pi) * filter_impedance * 2 * math.pi * abs(gain) / s / DIVISION
    return loop, np.abs(2 * math.pi * DIVISION / PUMP_AMPS * loop / (1 + loop))


def measured_on_time(setup):
    """Overlap of UP and DN at zero phase error, from the PFD block bench with the pump on its outputs."""
    results, _ = pfd_block.run_pfd(setup, "pump")
    zero = [result for result in results if result["offset"] == 0.0]
    if len(zero) != 1 or not zero[0]["on_time"] > 0:
        raise pfd_block.BenchError("no on-time at zero offset")
    return zero[0]["on_time"]



def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), default="typical")
    parser.add_argument("--folder", type=Path, help="run folder (default build/noise/CORNER)")
    parser.add_argument("--on-time", type=float,
                        help="the PFD's on-time in lock in seconds (default: measured by benches/pfd_block.py here)")
    parser.add_argument("--plot", type=Path, help="write the phase noise by source to this PNG")
    parser.add_argument("--filter", type=float, nargs=3, default=FILTER, metavar=("R1", "C1", "C2"),
                        help="the provisional loop's filter in ohms and farads, C2 in all (default: the plan's)")
    parser.add_argument("--extracted", nargs="*", default=[], choices=list(spice.EXTRACTED),
                        help="cells taken from their extracted netlists (default: none, the schematic)")
    options = parser.parse_args(arguments)

    folder = options.folder or spice.ROOT / "build" / "noise" / "_".join([options.corner, *options.extracted])
    setup = spice.Setup(options.corner, folder=folder, extracted=options.extracted)
    started = spice.cpu_seconds()
    try:
        on_time = options.on_time if options.on_time else measured_on_time(setup)
        print(f"PFD on-time at zero offset: {on_time * 1e12:.1f} ps")
        code, vctrl, gain = vco.lock_point(setup)
        print(f"lock point: band {code}, vctrl {vctrl:.4f} V, gain {gain / 1e6:.1f} MHz/V")
        marks = [spice.cpu_seconds()]
        oscillator = noise.oscillator_noise(setup, code, vctrl)
        marks.append(spice.cpu_seconds())
        pump = noise.pump_noise(setup, vctrl, on_time * noise.REFERENCE)
        resistor = noise.resistor_noise(setup, vctrl)
        marks.append(spice.cpu_seconds())
        deviation = noise.pushing(setup, code, vctrl)
        marks.append(spice.cpu_seconds())
    except (spice.SimulationError, noise.NoiseError, vco.BenchError, pfd_block.BenchError, ValueError) as error:
        print(f"noise run failed: {error}", file=sys.stderr)
        return 1

    offsets = oscillator.offsets
    r1, c1, c2 = options.filter
    loop, transfer = provisional_loop(offsets, gain, r1, c1, c2)
    s = 2j * math.pi * offsets
    r1_current = resistor.at(offsets) * np.abs(1 / (r1 + 1 / (s * c1))) ** 2
    free_running = {"oscillator, free running": oscillator.phase_noise}
    sources = {
        "oscillator in the loop": oscillator.phase_noise + 20 * np.log10(np.abs(1 / (1 + loop))),
        "pump": 10 * np.log10(pump.at(offsets) * transfer ** 2 / 2),
        "R1": 10 * np.log10(r1_current * transfer ** 2 / 2),
    }
    total = sum(10 ** (level / 10) for level in sources.values())
    band = (offsets >= JITTER_BAND[0]) & (offsets <= JITTER_BAND[1])
    jitter = math.sqrt(2 * np.trapezoid(total[band], offsets[band])) / (2 * math.pi * oscillator.frequency)

    figures = {
        "frequency_ghz": oscillator.frequency / 1e9,
        "amplitude_v": oscillator.amplitude,
        "q_max_pc": oscillator.q_max * 1e12,
        "kick_share_of_q_max": oscillator.kick_charge / oscillator.q_max,
        "kick_nonlinearity": oscillator.nonlinearity,
        "gamma_rms": oscillator.gamma_rms,
        "gamma_dc": oscillator.gamma_dc,
        "gamma_rms_effective": oscillator.gamma_rms_effective,
        "flicker_corner_khz": oscillator.flicker_corner / 1e3,
        "white_density_mean_a2hz": float(np.mean(oscillator.white)),
        "tail_sensitivity_mhz_per_ua": oscillator.tail_sensitivity / 1e12,
        "tail_density_100khz_a2hz": float(oscillator.tail_density.at(1e5)),
        "l_100khz_dbc": float(oscillator(1e5)),
        "l_1mhz_dbc": float(oscillator(1e6)),
        "l_10mhz_dbc": float(oscillator(1e7)),
        "pump_on_share": on_time * noise.REFERENCE,
        "pump_density_100khz_a2hz": float(pump.at(1e5)),
        "r1_density_100khz_v2hz": float(resistor.at(1e5)),
        "pushing_peak_khz": deviation / 1e3,
        "pushing_mhz_per_v": deviation / noise.PUSH_AMPLITUDE / 1e6,
        "provisional_jitter_ps": jitter * 1e12,
        "oscillator_cpu_s": marks[1] - marks[0],
        "pump_filter_cpu_s": marks[2] - marks[1],
        "pushing_cpu_s": marks[3] - marks[2],
        "total_cpu_s": spice.cpu_seconds() - started,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("tail path by generator, share of the tail density at 100 kHz and 1 MHz:")
    # A generator with a zero or negative density point has no log-log reading, so it is named apart
    readable = {key: source for key, source in oscillator.tail_sources.items() if np.all(source.density > 0)}
    shares = {key: [source.at(f) / oscillator.tail_density.at(f) for f in (1e5, 1e6)]
              for key, source in readable.items()}
    for key, (low, high) in sorted(shares.items(), key=lambda item: -item[1][0])[:TAIL_LISTED]:
        print(f"  {key}: {low:.3f} {high:.3f}")
    unread = sorted(set(oscillator.tail_sources) - set(readable))
    if unread:
        print(f"  {len(unread)} generators not positive at every point (gate currents and gate resistance), "
              "left out of the shares")
    print("All figures are estimates: ngspice has no periodic noise analysis (oscillator from the ISF and .noise).")

    if options.plot:
        title = (f"Phase noise at 2.4 GHz by source, an estimate from the ISF and .noise\n"
                 f"{'extracted ' + ', '.join(setup.extracted) if setup.extracted else 'schematic'}, "
                 f"{setup.corner} corner, benches/noise.py\n"
                 f"provisional loop: R1 {r1 / 1e3:.0f} kOhm, C1 {c1 * 1e12:.0f} pF, C2 {c2 * 1e12:.1f} pF, "
                 f"Icp 100 uA, {gain / 1e6:.0f} MHz/V")
        print(f"plot written to {noise.plot_phase_noise(offsets, sources, options.plot, title, free_running)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
