"""Oscillator band tables from the model's fits, and the tables of the logic bench's cases."""

import ast
import hashlib
import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BANDS = 16
REFERENCE_HZ = 100e6
TARGET_HZ = 2.4e9

# div8 counts over 256 reference cycles for each hertz of the oscillator
COUNT_PER_HZ = 256 / (8 * REFERENCE_HZ)
THRESHOLD = 764
TARGET_COUNT = 768

FIELDS = ("band_hz", "band_low_hz", "band_high_hz", "gain_hz_per_v")

# Inputs of a table besides the deck's cells: connecting netlist, coil, the bank's drawing and extraction,
# the deck's code, and the table code and its constants in the model
INPUT_FILES = ("netlist/vco.sp", "models/coil.sp", "layout/bank.py", "layout/fingers.py", "layout/extract.toml",
               "mazik/vco.py")
TABLE_CODE = "mazik/model.py"
TABLE_NAMES = ("CODES", "GAIN_OFFSET", "BANKS", "oscillator_points", "parabola_slope", "measure_oscillator",
               "write_table")
REMAKE = "make oscillator-tables"


class TableError(ValueError):
    """A band table that is missing, garbled or physically impossible."""


@dataclass(frozen=True)
class Table:
    corner: str
    park_v: float
    window_v: tuple
    band_hz: tuple
    band_low_hz: tuple
    band_high_hz: tuple
    gain_hz_per_v: tuple

    def count(self, code):
        """Ideal div8 count of a band at park over one trial."""
        return self.band_hz[code] * COUNT_PER_HZ

    def lowest(self, code):
        return min(self.band_low_hz[code], self.band_high_hz[code])

    def highest(self, code):
        return max(self.band_low_hz[code], self.band_high_hz[code])


def _number(value, name, source):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TableError(f"{source}: {name} is not a finite number ({value!r})")
    return float(value)


def parse(data, source="table"):
    """Check a table's fields and return it as a Table."""
    if not isinstance(data, dict):
        raise TableError(f"{source}: not a JSON object")
    for key in ("corner", "park_v", "window_v") + FIELDS:
        if key not in data:
            raise TableError(f"{source}: no {key}")

    park_v = _number(data["park_v"], "park_v", source)
    window = data["window_v"]
    if not isinstance(window, list) or len(window) != 2:
        raise TableError(f"{source}: window_v must hold [low, high]")
    low_v, high_v = (_number(value, "window_v", source) for value in window)
    if not low_v < park_v < high_v:
        raise TableError(f"{source}: park {park_v} V lies outside the window {low_v} to {high_v} V")

    columns = {}
    for key in FIELDS:
        values = data[key]
        if not isinstance(values, list) or len(values) != BANDS:
            raise TableError(f"{source}: {key} must hold {BANDS} values")
        columns[key] = tuple(_number(value, key, source) for value in values)
    for key in FIELDS[:3]:
        if not all(1e9 < value < 5e9 for value in columns[key]):
            raise TableError(f"{source}: {key} holds a frequency outside 1 to 5 GHz (unit not Hz?)")
    park = columns["band_hz"]
    if any(park[code + 1] >= park[code] for code in range(BANDS - 1)):
        raise TableError(f"{source}: band_hz must fall from code 0 to code 15")
    for code in range(BANDS):
        if not min(columns["band_low_hz"][code], columns["band_high_hz"][code]) <= park[code] \
                <= max(columns["band_low_hz"][code], columns["band_high_hz"][code]):
            raise TableError(f"{source}: band {code} at park lies outside its window's ends")

    return Table(str(data["corner"]), park_v, (low_v, high_v), park, columns["band_low_hz"],
                 columns["band_high_hz"], columns["gain_hz_per_v"])


def _sha256(data):
    return hashlib.sha256(data).hexdigest()


def _table_code(root):
    """The source of each table function and constant in the model, by name."""
    path = root / TABLE_CODE
    text = path.read_text()
    found = {}
    for node in ast.parse(text).body:
        if isinstance(node, (ast.FunctionDef, ast.ClassDef)):
            names = [node.name]
        elif isinstance(node, ast.Assign):
            names = [target.id for target in node.targets if isinstance(target, ast.Name)]
        else:
            continue
        for name in names:
            if name in TABLE_NAMES:
                found[name] = ast.get_source_segment(text, node)
    absent = [name for name in TABLE_NAMES if name not in found]
    if absent:
        raise TableError(f"{path} has no {', '.join(absent)}")
    return found


def input_record(corner, root=ROOT):
    """SHA-256 of each input that makes a table at a corner, and one digest over them all.

    The writer stores this record in the table and the reader recomputes it, so a table made before a
    change to any of its inputs is refused.
    """
    from mazik import spice, vco
    root = Path(root)
    if corner not in spice.CORNERS:
        raise TableError(f"no corner {corner!r}")
    files = [f"cells/{name}.sp" for name in vco.CELLS.values()] + list(INPUT_FILES)
    inputs = {}
    for name in files:
        path = root / name
        if not path.is_file():
            raise TableError(f"{path}: input of the oscillator tables is missing")
        inputs[name] = _sha256(path.read_bytes())
    for name, source in _table_code(root).items():
        inputs[f"{TABLE_CODE}:{name}"] = _sha256(source.encode())
    inputs[f"corner {corner}"] = _sha256(json.dumps(spice.CORNERS[corner], sort_keys=True).encode())
    digest = _sha256("".join(f"{name} {value}\n" for name, value in sorted(inputs.items())).encode())
    return {"digest": digest, "files": inputs}


def check_inputs(data, source="table", root=ROOT):
    """Refuse a table whose recorded inputs differ from today's, naming each input that changed."""
    recorded = data.get("inputs")
    if not isinstance(recorded, dict) or not isinstance(recorded.get("files"), dict) or "digest" not in recorded:
        raise TableError(f"{source}: no record of the inputs that made it; remake it with {REMAKE}")
    current = input_record(str(data["corner"]), root)
    if recorded["digest"] == current["digest"] and recorded["files"] == current["files"]:
        return
    names = sorted(set(recorded["files"]) | set(current["files"]))
    changed = [name for name in names if recorded["files"].get(name) != current["files"].get(name)]
    if changed:
        reason = f"{', '.join(changed)} changed since it was made"
    else:
        reason = "its recorded digest does not match its recorded inputs"
    raise TableError(f"{source}: {reason}; remake the tables with {REMAKE}")


def load(path, root=ROOT):
    """A committed table, checked for its fields and for the inputs that made it."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON ({error})") from None
    table = parse(data, str(path))
    check_inputs(data, str(path), root)
    return table


def with_bands(table, park_hz, broken=()):
    """The table's tuning reach about park, moved onto other park frequencies.

    A broken code cannot tune at all, so its window's ends equal its park frequency.
    """
    if len(park_hz) != BANDS:
        raise TableError(f"with_bands needs {BANDS} frequencies")
    low = []
    high = []
    for code, frequency in enumerate(park_hz):
        if code in broken:
            low.append(frequency)
            high.append(frequency)
        else:
            low.append(frequency + table.band_low_hz[code] - table.band_hz[code])
            high.append(frequency + table.band_high_hz[code] - table.band_hz[code])
    return replace(table, band_hz=tuple(park_hz), band_low_hz=tuple(low), band_high_hz=tuple(high))


def stepped(table, code, frequency, step, broken=()):
    """Bands a fixed step apart, with one code at a given frequency."""
    return with_bands(table, [frequency + (code - other) * step for other in range(BANDS)], broken)


def missing(table, fraction, side):
    """Every band shifted so that the nearest window end misses 2.4 GHz by a fraction.

    side is "fast" (every band above 2.4 GHz) or "slow" (every band below).
    """
    if side == "fast":
        shift = TARGET_HZ * (1 + fraction) - min(table.lowest(code) for code in range(BANDS))
    elif side == "slow":
        shift = TARGET_HZ * (1 - fraction) - max(table.highest(code) for code in range(BANDS))
    else:
        raise ValueError(f"side must be fast or slow, not {side!r}")
    return with_bands(table, [frequency + shift for frequency in table.band_hz])


def search(table):
    """Codes that the band search can end on, with each count rounded either way."""
    results = set()

    def trial(code, bit):
        if bit < 0:
            results.add(code)
            return
        candidate = code | (1 << bit)
        ideal = table.count(candidate)
        for count in {math.floor(ideal), math.ceil(ideal)}:
            trial(candidate if count > THRESHOLD else code, bit - 1)

    trial(0, 3)
    return results


def retry_codes(table):
    """Codes that the single retry can move to, toward the sign of the selected code's own count error."""
    codes = set()
    for chosen in search(table):
        ideal = table.count(chosen)
        for count in {math.floor(ideal), math.ceil(ideal)}:
            neighbour = chosen + 1 if count >= TARGET_COUNT else chosen - 1
            if 0 <= neighbour < BANDS:
                codes.add(neighbour)
    return codes


def reaches_target(table, code):
    return table.lowest(code) <= TARGET_HZ <= table.highest(code)


def write_bench(table, path):
    """Plain table for the testbench: the window line, then each band at park and at both ends."""
    lines = [f"{table.park_v:.6f} {table.window_v[0]:.6f} {table.window_v[1]:.6f}"]
    for code in range(BANDS):
        lines.append(f"{table.band_hz[code]:.1f} {table.band_low_hz[code]:.1f} {table.band_high_hz[code]:.1f}")
    Path(path).write_text("\n".join(lines) + "\n")


def provisional(corner="typical"):
    """Bands of the first oscillator bench (2.21 to 2.60 GHz at typical, -100 MHz/V), until the fits exist."""
    low_v, high_v, park_v = 0.45, 1.5, 1.0
    step = (2.597e9 - 2.213e9) / (BANDS - 1)
    park = [2.597e9 - code * step for code in range(BANDS)]
    gain = -100e6
    return Table(corner, park_v, (low_v, high_v), tuple(park),
                 tuple(frequency + gain * (low_v - park_v) for frequency in park),
                 tuple(frequency + gain * (high_v - park_v) for frequency in park),
                 (gain,) * BANDS)
