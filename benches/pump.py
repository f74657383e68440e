#!/usr/bin/env python3
"""PFD, pump and filter at the locked vctrl: the static offset with vctrl held, and the loop closed through a
behavioural oscillator for the spur.

A mismatch sample prints only the static offset and what it rests on: its lock vctrl is guessed from its
own band search at park, and its closed loop and charge sweep, which no sampled row reads, are left out.

With --reference-edges, a hand run outside sign-off gives the same zero-charge offset at the PFD's pins,
fb minus ref_in, with fb from the divide-by-three and ref_in a linear edge through 50 Ohm: once with the
reference's 20 to 80% rise at ref_in equal to fb's, and once with the edge that the documents name, each
without mismatch and over 20 fixed seeds.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mazik import pump, spice  # noqa: E402

LOOP_CYCLES = 4
AVERAGED_CYCLES = 3
HARMONICS = 10
PRINTED_HARMONICS = 3
SWEEP = np.round(np.arange(-50, 51, 5)) * 1e-12
NEAR_ZERO = 10e-12

# Reference edges at the PFD's pins
NAMED_RAMP = 190e-12
MATCH_START = 160e-12
MATCH_TOLERANCE = 0.5e-12
MATCH_TRIALS = 4
# A linear edge from 0 to vdd takes 0.6 of its time from 20 to 80%
RISE_FRACTION = 0.6
# Held vctrl, about the lock point at slow; from 0.84 to 1.05 V the offset moved by under 1 ps there
PIN_VCTRL = 0.93
PIN_SEEDS = range(1, 21)
ROW_LIMIT = 25e-12


def sweep_name(error):
    picoseconds = int(round(error * 1e12))
    return f"charge_{'m' if picoseconds < 0 else 'p'}{abs(picoseconds)}_fc"


def matched_ramp(setup, vctrl, feedbacks):
    """The linear reference edge whose 20 to 80% rise at ref_in equals fb's, without mismatch."""
    ramp = MATCH_START
    for trial in range(MATCH_TRIALS):
        result = pump.pin_offset(setup, vctrl, ramp, feedbacks, 0.0, name=f"match{trial}")
        gap = result.feedback_rise - result.reference_rise
        if abs(gap) <= MATCH_TOLERANCE:
            return ramp
        ramp += gap / RISE_FRACTION
    raise pump.BenchError(f"no reference edge matched fb's rise within {MATCH_TRIALS} trials")


def pin_case(corner, folder, ramp, vctrl, feedbacks, seeds):
    """Zero-charge offsets at the pins for one reference edge: without mismatch, then one for each seed.

    Each run's two measured cycles lie either side of the offset found without mismatch.
    """
    setup = spice.Setup(corner, folder / "nominal", kit_cells=pump.PIN_KIT_CELLS)
    nominal = pump.pin_offset(setup, vctrl, ramp, feedbacks, 0.0, name="first")
    nominal = pump.pin_offset(setup, vctrl, ramp, feedbacks, nominal.offset)
    samples = []
    for seed in seeds:
        setup = spice.Setup(corner, folder / f"seed{seed}", seed=seed, kit_cells=pump.PIN_KIT_CELLS)
        samples.append(pump.pin_offset(setup, vctrl, ramp, feedbacks, nominal.offset))
    offsets = np.array([sample.offset for sample in samples])
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    inner = np.array([sample.flip_flop_offset for sample in samples])
    return {
        "ramp_ps": ramp * 1e12,
        "reference_rise_ps": nominal.reference_rise * 1e12,
        "feedback_rise_ps": nominal.feedback_rise * 1e12,
        "nominal_ps": nominal.offset * 1e12,
        "mean_ps": mean * 1e12,
        "sigma_ps": sigma * 1e12,
        "low_ps": (mean - 3 * sigma) * 1e12,
        "high_ps": (mean + 3 * sigma) * 1e12,
        "worst_seed_ps": float(offsets[np.argmax(np.abs(offsets))]) * 1e12,
        "holds": float(abs(mean) + 3 * sigma <= ROW_LIMIT),
        "flip_flop_mean_ps": float(np.mean(inner)) * 1e12,
        "flip_flop_sigma_ps": float(np.std(inner, ddof=1)) * 1e12,
        # ref_in to ref_clk less fb to fb_clk, the input buffers' skew
        "buffer_sigma_ps": float(np.std(offsets + inner, ddof=1)) * 1e12,
    }


def reference_edges(arguments):
    """The static phase error at the PFD's pins for the matched and the named reference edges."""
    folder = arguments.folder or spice.ROOT / "build" / "reference_edges" / arguments.corner
    figures = {}
    try:
        setup = spice.Setup(arguments.corner, folder / "nominal", kit_cells=pump.PIN_KIT_CELLS)
        feedbacks = pump.feedback_edges(setup)
        cases = {"matched": matched_ramp(setup, arguments.vctrl, feedbacks), "named": arguments.ramp}
        for case, ramp in cases.items():
            found = pin_case(arguments.corner, folder / case, ramp, arguments.vctrl, feedbacks, PIN_SEEDS)
            figures.update({f"{case}_{name}": value for name, value in found.items()})
    except (spice.SimulationError, pump.BenchError, ValueError, FileNotFoundError) as error:
        print(f"reference edge case failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = spice.cpu_seconds()
    print(f"Static phase error at the PFD's pins, fb minus ref_in, at {arguments.corner} with vctrl held at "
          f"{arguments.vctrl} V, three sigma about the mean over {len(PIN_SEEDS)} seeds (schematic)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical", help="hand-run corner; sign-off sets its own")
    parser.add_argument("--sweep", choices=["auto", "yes", "no"], default="auto",
                        help="charge against phase error (auto: only in a hand run, since no sign-off row reads it)")
    parser.add_argument("--folder", type=Path, help="run folder of a hand run (default build/pump/CORNER, or build/reference_edges/CORNER)")
    parser.add_argument("--bank", choices=["schematic", "extracted"], default="schematic",
                        help="bank of a hand run: its schematic, or the netlist that make extract writes")
    parser.add_argument("--reference-edges", action="store_true",
                        help="hand run of the static offset at the PFD's pins for the matched and the named reference edges")
    parser.add_argument("--ramp", type=float, default=NAMED_RAMP, help="named reference edge, 0 to vdd (s)")
    parser.add_argument("--vctrl", type=float, default=PIN_VCTRL, help="held vctrl of --reference-edges (V)")
    arguments = parser.parse_args()
    if arguments.reference_edges:
        return reference_edges(arguments)

    setup = spice.Setup(arguments.corner, arguments.folder or spice.ROOT / "build" / "pump" / arguments.corner,
                        extracted=("bank",) if arguments.bank == "extracted" else ())
    signoff = bool(os.environ.get("SIGNOFF_HEADER"))
    sampled = bool(os.environ.get("SIGNOFF_SEED", "").strip("0 "))
    sweep = arguments.sweep == "yes" or (arguments.sweep == "auto" and not signoff)
    figures = {}
    try:
        lock = pump.lock_guess(setup) if sampled else pump.lock_estimate(setup)
        band, vlock, gain = lock.band, lock.vctrl, lock.gain
        figures.update(band=band, vlock_v=vlock, park_v=lock.park)
        if gain is not None:
            figures["gain_mhz_per_v"] = gain / 1e6
        figures["search_ns"] = lock.simulated * 1e9
        figures["search_early_error_mhz"] = lock.early_error / 1e6
        figures["lock_cpu_s"] = spice.cpu_seconds()

        # The static offset: where a cycle's net charge into the held vctrl is zero, at the flip-flops
        locked = pump.locked_offset(setup, vlock)
        figures["static_phase_error_ps"] = locked.offset * 1e12
        figures["zero_charge_error_ps"] = locked.error * 1e12
        figures["charge_at_zero_fc"] = locked.charge_at_zero * 1e15
        figures["secant_gain_ua_per_rad"] = locked.slope / (2 * math.pi) * 1e6
        figures["locked_cpu_s"] = spice.cpu_seconds() - figures["lock_cpu_s"]

        if not sampled:
            # The loop starts at the zero-charge error at its inputs, so that its last cycles are settled
            mark = spice.cpu_seconds()
            offsets, time, columns = pump.closed_loop(setup, band, vlock, gain, start_error=locked.error,
                                                      cycles=LOOP_CYCLES)
            last = offsets[-AVERAGED_CYCLES:]
            figures["loop_phase_error_ps"] = float(np.mean(last)) * 1e12
            figures["loop_phase_drift_ps"] = float(np.mean(offsets[-2:]) - np.mean(offsets[:2])) * 1e12
            figures["loop_edge_spread_ps"] = float(np.ptp(last)) * 1e12

            reference_hz = 1 / pump.REFERENCE_PERIOD
            ripple = pump.harmonics(time, columns["vctrl"], reference_hz, HARMONICS, cycles=AVERAGED_CYCLES, detrend=True)
            for n in range(PRINTED_HARMONICS):
                figures[f"ripple_h{n + 1}_uv"] = abs(ripple[n]) * 1e6
            figures["vctrl_mean_v"] = float(np.mean(columns["vctrl"][time > time[-1] - AVERAGED_CYCLES * pump.REFERENCE_PERIOD]))
            figures["spur_dbc"] = pump.spur_dbc(gain, ripple, reference_hz)
            figures["spur_first_harmonic_dbc"] = pump.spur_dbc(gain, ripple[:1], reference_hz)
            figures["loop_cpu_s"] = spice.cpu_seconds() - mark

        if sweep:
            charges = pump.charge_sweep(setup, SWEEP, vlock)
            for error, charge in zip(SWEEP, charges):
                figures[sweep_name(error)] = charge * 1e15
            slope, offset, deviation = pump.line_fit(SWEEP, charges)
            near = np.abs(SWEEP) <= NEAR_ZERO
            near_slope = pump.line_fit(SWEEP[near], charges[near])[0]
            figures["pump_gain_ua_per_rad"] = slope / (2 * math.pi) * 1e6
            figures["pump_gain_near_zero_ua_per_rad"] = near_slope / (2 * math.pi) * 1e6
            figures["charge_offset_fc"] = offset * 1e15
            figures["charge_deviation_fc"] = deviation * 1e15
            figures["sweep_zero_charge_error_ps"] = -offset / slope * 1e12
    except (spice.SimulationError, pump.BenchError, ValueError, FileNotFoundError) as error:
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1

    figures["cpu_s"] = spice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
