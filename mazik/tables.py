"""gm/ID, inverter delay and varactor tables from the kit's models, one ngspice run a corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from mazik import measure, spice

# MOS sweeps
WIDTH = 10.0
DRAIN = 0.9
STEP = 0.01
LENGTHS = {
    "nfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0],
    "nfet_01v8_lvt": [0.15, 0.25, 0.5, 1.0],
    "pfet_01v8": [0.15, 0.25, 0.5, 1.0, 2.0],
    # The kit models pfet_01v8_lvt from L = 0.35 um only.
    "pfet_01v8_lvt": [0.35, 0.5, 1.0],
}
GM_ID = np.arange(3.0, 25.01, 0.5)
SUMMARY_GM_ID = (10.0, 15.0)
PARAMETERS = ["id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo"]

# Inverter and varactor
INVERTER = {"nfet": 1.0, "pfet": 2.0, "length": 0.15, "fanout": 4}
VARACTOR_WIDTH = 10.0
VARACTOR_LENGTHS = [0.25, 0.5, 1.0]
VARACTOR_BIAS = np.round(np.arange(-1.8, 0.001, 0.05), 3)
VARACTOR_FREQUENCY = 2.4e9
CLOCK_PERIOD = 2e-9


class TableError(RuntimeError):
    pass


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def instance(device, length):
    return f"x{device}_l{round(length * 100):03d}"


def varactor_name(length, k):
    return f"var_l{round(length * 100):03d}_{k:02d}"


def vector(device, length, parameter):
    return f"@m.{instance(device, length)}.msky130_fd_pr__{device}[{parameter}]"


def deck(setup):
    """One deck for a corner: MOS sweeps (.dc), the inverter chain (.tran) and the varactors (.ac)."""
    lines = [f'.include "{setup.header}"', "", "* MOS sweeps", "vgate gate 0 0", "egate_p gate_p 0 gate 0 -1",
             f"vdrain_n drain_n 0 {DRAIN}", f"vdrain_p drain_p 0 {-DRAIN}"]
    for device, lengths in LENGTHS.items():
        drain, gate = ("drain_n", "gate") if device.startswith("n") else ("drain_p", "gate_p")
        for length in lengths:
            lines.append(f"{instance(device, length)} {drain} {gate} 0 0 sky130_fd_pr__{device} "
                         f"w={WIDTH} l={length} {junctions(WIDTH)}")

    # Fan-out-of-4 chain: two shaping stages, the measured stage (stage_2 to stage_3), its loads and theirs
    n, p, length = INVERTER["nfet"], INVERTER["pfet"], INVERTER["length"]
    lines += ["", "* Inverter chain", ".subckt inverter in out supply",
              f"xn out in 0 0 sky130_fd_pr__nfet_01v8 w={n} l={length} {junctions(n)}",
              f"xp out in supply supply sky130_fd_pr__pfet_01v8 w={p} l={length} {junctions(p)}",
              ".ends", "vsupply supply 0 {vdd}",
              f"vclock clock_source 0 pulse(0 {{vdd}} 0.2n 50p 50p {CLOCK_PERIOD / 2 - 50e-12:.4g} {CLOCK_PERIOD:.4g})",
              "rclock clock_source stage_0 50"]
    fanout = INVERTER["fanout"]
    for stage in range(3):
        lines.append(f"xstage_{stage} stage_{stage} stage_{stage + 1} supply inverter")
    for stage in (1, 2):
        lines += [f"xstage_{stage}_dummy_{k} stage_{stage} stage_{stage}_dummy_{k} supply inverter"
                  for k in range(fanout - 1)]
    for k in range(fanout):
        lines.append(f"xload_{k} stage_3 load_{k} supply inverter")
        lines += [f"xload_{k}_{j} load_{k} load_{k}_{j} supply inverter" for j in range(fanout)]

    # Varactors: gate against well, source and drain, each on its own source at one bias
    lines += ["", "* Varactors"]
    for length in VARACTOR_LENGTHS:
        for k, bias in enumerate(VARACTOR_BIAS):
            name = varactor_name(length, k)
            lines.append(f"v{name} g_{name} 0 dc {bias} ac 1")
            lines.append(f"x{name} 0 g_{name} 0 0 sky130_fd_pr__pfet_01v8 w={VARACTOR_WIDTH} l={length} "
                         f"{junctions(VARACTOR_WIDTH)}")
    return "\n".join(lines)


def control():
    mos = [vector(device, length, parameter) for device, lengths in LENGTHS.items()
           for length in lengths for parameter in PARAMETERS]
    lines = ["save all " + " ".join(mos), f"dc vgate 0 1.8 {STEP}", "set wr_singlescale", "wrdata mos.txt " + " ".join(mos),
             f"tran 0.5p {3 * CLOCK_PERIOD:.4g} 0 1p", "wrdata inverter.txt v(stage_2) v(stage_3)",
             f"ac lin 1 {VARACTOR_FREQUENCY:.4g} {VARACTOR_FREQUENCY:.4g}"]
    for length in VARACTOR_LENGTHS:
        for k in range(len(VARACTOR_BIAS)):
            name = varactor_name(length, k)
            lines.append(f"let {name}_re = real(v{name}#branch)")
            lines.append(f"let {name}_im = imag(v{name}#branch)")
            lines.append(f"print {name}_re {name}_im")
    return "\n".join(lines)


def mos_tables(path):
    names = [(device, length, parameter) for device, lengths in LENGTHS.items()
             for length in lengths for parameter in PARAMETERS]
    gate, columns = measure.read_wrdata(path, [vector(*name) for name in names], single_scale=True)
    expected = int(round(1.8 / STEP)) + 1
    if len(gate) != expected:
        raise TableError(f"{path}: {len(gate)} sweep points where {expected} were expected")
    tables = {}
    for device, lengths in LENGTHS.items():
        for length in lengths:
            value = {parameter: columns[vector(device, length, parameter)] for parameter in PARAMETERS}
            current = np.abs(value["id"])
            gm = np.abs(value["gm"])
            capacitance = value["cgg"] + value["cgso"] + value["cgdo"] + value["cgbo"]
            if np.any(current <= 0) or np.any(capacitance <= 0) or np.any(np.abs(value["gds"]) <= 0):
                raise TableError(f"{device} L={length}: zero current, gds or gate capacitance in the sweep")
            tables[device, length] = {
                "vgs": gate, "id_w": current / WIDTH * 1e6, "gm_id": gm / current,
                "gm_gds": gm / np.abs(value["gds"]), "ft": gm / (2 * np.pi * capacitance) / 1e9,
                "vth": np.abs(value["vth"]),
            }
    return tables


def against_gm_id(table):
    """Interpolate a sweep onto the gm/ID grid, on the branch below the top of the sweep where gm/ID rises
    as VGS falls.

    Short pfet_01v8 devices show a second gm/ID hump in weak inversion, so the walk starts in strong
    inversion and stops at the first turn.
    """
    gm_id = table["gm_id"][::-1]
    rising = np.concatenate(([True], np.diff(gm_id) > 0))
    end = int(np.argmin(rising)) if not np.all(rising) else len(gm_id)
    gm_id = gm_id[:end]
    grid = GM_ID[(GM_ID >= gm_id[0]) & (GM_ID <= gm_id[-1])]
    if not (gm_id[0] <= 5 and gm_id[-1] >= 10):
        raise TableError(f"gm/ID spans only {gm_id[0]:.1f} to {gm_id[-1]:.1f} on its strong-inversion branch")
    result = {"gm_id": grid}
    for key in ("vgs", "id_w", "gm_gds", "ft"):
        result[key] = np.interp(grid, gm_id, table[key][::-1][:end])
    return result


def inverter_delay(path, vdd):
    time, wave = measure.read_wrdata(path, ["input", "output"], single_scale=True)
    half = vdd / 2
    input_rise = measure.edges(time, wave["input"], half, "rise", minimum=2)
    input_fall = measure.edges(time, wave["input"], half, "fall", minimum=2)
    output_fall = measure.edges(time, wave["output"], half, "fall", minimum=2)
    output_rise = measure.edges(time, wave["output"], half, "rise", minimum=2)
    # Second cycle, away from the start-up
    high_to_low = output_fall[output_fall > input_rise[1]][0] - input_rise[1]
    low_to_high = output_rise[output_rise > input_fall[1]][0] - input_fall[1]
    fall_20 = measure.edges(time, wave["output"], 0.8 * vdd, "fall", minimum=2)[1]
    fall_80 = measure.edges(time, wave["output"], 0.2 * vdd, "fall", minimum=2)[1]
    rise_20 = measure.edges(time, wave["output"], 0.2 * vdd, "rise", minimum=2)[1]
    rise_80 = measure.edges(time, wave["output"], 0.8 * vdd, "rise", minimum=2)[1]
    result = {"tphl_ps": high_to_low * 1e12, "tplh_ps": low_to_high * 1e12,
              "tp_ps": (high_to_low + low_to_high) / 2 * 1e12,
              "fall_ps": (fall_80 - fall_20) * 1e12, "rise_ps": (rise_80 - rise_20) * 1e12}
    if not all(0 < value < 1000 for value in result.values()):
        raise TableError(f"{path}: inverter delays out of range {result}")
    return result


def varactor_table(log):
    found = spice.values(log)
    rows = []
    for length in VARACTOR_LENGTHS:
        area = VARACTOR_WIDTH * length
        for k, bias in enumerate(VARACTOR_BIAS):
            name = varactor_name(length, k)
            if f"{name}_re" not in found or f"{name}_im" not in found:
                raise TableError(f"varactor {name} missing from the log")
            # Branch current flows into the source's positive node, so the gate admittance is its negative
            conductance, susceptance = -found[f"{name}_re"], -found[f"{name}_im"]
            capacitance = susceptance / (2 * np.pi * VARACTOR_FREQUENCY)
            if capacitance <= 0:
                raise TableError(f"varactor {name}: capacitance {capacitance:g} F is not positive")
            quality = susceptance / conductance if conductance > 0 else float("inf")
            rows.append((length, bias, capacitance / area * 1e15, quality))
    return rows


def write_csv(path, comment, header, rows):
    if len(rows) == 0:
        raise TableError(f"{path.name}: empty table")
    for row in rows:
        if not all(np.isfinite(value) for value in row if not isinstance(value, str)):
            raise TableError(f"{path.name}: non-finite value in {row}")
    lines = [f"# Generated by mazik/tables.py; {comment}", ",".join(header)]
    lines += [",".join(value if isinstance(value, str) else f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def read(path):
    """Columns of a table written here, by header name."""
    return np.genfromtxt(path, delimiter=",", names=True, skip_header=1, dtype=None, encoding="utf-8")


def corner_label(corner):
    settings = spice.CORNERS[corner]
    return f"corner {corner} ({settings['process']}, {settings['vdd']} V, {settings['temp']} C)"


def run_corner(corner, out):
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    setup = spice.Setup(corner, folder=out / "runs" / corner)
    if setup.corner != corner:
        raise TableError(f"a sign-off header for corner {setup.corner} is set; run the tables outside sign-off")
    for stale in [setup.folder / "mos.txt", setup.folder / "inverter.txt", *folder.glob("*.csv")]:
        stale.unlink(missing_ok=True)
    log = spice.run(setup, "tables", deck(setup), control())
    label = corner_label(corner)

    # MOS tables
    tables = mos_tables(setup.folder / "mos.txt")
    for device, lengths in LENGTHS.items():
        bias = f"W = {WIDTH:g} um, |VDS| = {DRAIN} V, vgs_v is |VGS|, cgg in ft_ghz includes overlaps"
        rows = [(length, *values) for length in lengths for values in zip(
            *(tables[device, length][key] for key in ("vgs", "id_w", "gm_id", "gm_gds", "ft", "vth")))]
        write_csv(folder / f"{device}.csv", f"{device}, {label}, {bias}",
                  ["l_um", "vgs_v", "id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "vth_v"], rows)
        rows = []
        for length in lengths:
            try:
                table = against_gm_id(tables[device, length])
            except TableError as error:
                raise TableError(f"{device} L={length}: {error}") from None
            rows += [(length, *values) for values in zip(
                *(table[key] for key in ("gm_id", "vgs", "id_w", "gm_gds", "ft")))]
        write_csv(folder / f"{device}_gm_id.csv", f"{device} against gm/ID, {label}, {bias}",
                  ["l_um", "gm_id_per_v", "vgs_v", "id_w_ua_um", "gm_gds", "ft_ghz"], rows)

    # Inverter and varactor
    delay = inverter_delay(setup.folder / "inverter.txt", setup.vdd)
    settings = spice.CORNERS[corner]
    write_csv(folder / "inverter_delay.csv",
              f"inverter nfet W = {INVERTER['nfet']:g} um, pfet W = {INVERTER['pfet']:g} um, "
              f"L = {INVERTER['length']} um, fan-out {INVERTER['fanout']}, {label}",
              ["corner", "process", "vdd_v", "temp_c", *delay],
              [(corner, settings["process"], settings["vdd"], settings["temp"], *delay.values())])
    varactor = varactor_table(log)
    write_csv(folder / "varactor_pfet_01v8.csv",
              f"pfet_01v8 inversion-mode varactor, gate against well, source and drain, W = {VARACTOR_WIDTH:g} um, "
              f"at {VARACTOR_FREQUENCY / 1e9:g} GHz, capacitance per drawn um2, {label}",
              ["l_um", "vgw_v", "c_ff_um2", "q"], varactor)
    return tables, delay, varactor


def combine_delays(out):
    rows, comment = [], None
    for corner in spice.CORNERS:
        path = out / corner / "inverter_delay.csv"
        if path.exists():
            lines = path.read_text().splitlines()
            comment = comment or lines[0].split("; ", 1)[1].rsplit(", corner", 1)[0]
            header = lines[1]
            rows.append(lines[2])
    if rows:
        (out / "inverter_delay.csv").write_text(
            "\n".join([f"# Generated by mazik/tables.py; {comment}, every corner run", header, *rows]) + "\n")


def summary(corner, tables, delay, varactor):
    lines = [f"{corner_label(corner)}",
             f"{'device':<15}{'L um':>6}" + "".join(
                 f"{f'ID/W@{g:g}':>11}{f'fT@{g:g}':>9}{f'gain@{g:g}':>9}{f'VGS@{g:g}':>9}" for g in SUMMARY_GM_ID),
             f"{'':<21}" + f"{'uA/um':>11}{'GHz':>9}{'':>9}{'V':>9}" * len(SUMMARY_GM_ID)]
    for device, lengths in LENGTHS.items():
        for length in lengths:
            table = against_gm_id(tables[device, length])
            line = f"{device:<15}{length:>6.2f}"
            for target in SUMMARY_GM_ID:
                if target < table["gm_id"][0] or target > table["gm_id"][-1]:
                    line += f"{'-':>11}{'-':>9}{'-':>9}{'-':>9}"
                    continue
                pick = {key: np.interp(target, table["gm_id"], table[key]) for key in ("id_w", "ft", "gm_gds", "vgs")}
                line += f"{pick['id_w']:>11.3g}{pick['ft']:>9.3g}{pick['gm_gds']:>9.3g}{pick['vgs']:>9.3f}"
            lines.append(line)
    lines.append(f"inverter FO4: tphl {delay['tphl_ps']:.1f} ps, tplh {delay['tplh_ps']:.1f} ps, "
                 f"mean {delay['tp_ps']:.1f} ps, output fall {delay['fall_ps']:.1f} ps, rise {delay['rise_ps']:.1f} ps (20-80%)")
    for length in VARACTOR_LENGTHS:
        values = [row for row in varactor if row[0] == length]
        high, low = values[0], values[-1]
        lines.append(f"varactor L {length:g} um: {high[2]:.2f} fF/um2 (Q {high[3]:.0f}) at VG-VW {high[1]:g} V, "
                     f"{low[2]:.2f} fF/um2 (Q {low[3]:.0f}) at {low[1]:g} V")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m mazik.tables", description=__doc__)
    parser.add_argument("--corner", choices=list(spice.CORNERS), action="append",
                        help="corner to run, repeatable; every corner when left out")
    parser.add_argument("--out", type=Path, default=spice.ROOT / "build" / "tables")
    options = parser.parse_args(arguments)
    out = options.out.resolve()
    out.mkdir(parents=True, exist_ok=True)

    reports = []
    for corner in options.corner or list(spice.CORNERS):
        try:
            reports.append(summary(corner, *run_corner(corner, out)))
        except (spice.SimulationError, TableError, ValueError) as error:
            print(f"tables: {corner}: {error}", file=sys.stderr)
            return 1
    combine_delays(out)
    text = "\n\n".join(reports)
    (out / "summary.txt").write_text(f"Generated by mazik/tables.py\n\n{text}\n")
    print(text)
    print(f"\ntables written under {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
