#!/usr/bin/env python3
"""Plot of a drawn cell from its GDS: a few layers, the port labels and a scale bar."""

import argparse
import io
import math
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# SKY130 drawing layers, bottom to top: name, (layer, datatype), colour
LAYERS = [
    ("n-well", (64, 20), "#b7d7a8"),
    ("diffusion", (65, 20), "#38761d"),
    ("poly", (66, 20), "#cc0000"),
    ("met1", (68, 20), "#3c78d8"),
    ("met2", (69, 20), "#e69138"),
    ("met3", (70, 20), "#8e7cc3"),
    ("capm", (89, 44), "#00a0a0"),
    ("met4", (71, 20), "#666666"),
]
# Text and pin purposes of li1 to met5, where the ports are labelled
LABELS = {(layer, datatype) for layer in range(67, 73) for datatype in (5, 16)}
FILL_ALPHA = 0.35
MAXIMUM_INCHES = 9.0
DPI = 150
# Label boxes in points, for the font size used
LABEL_HEIGHT = 9
LABEL_STEP = 10
CHARACTER_WIDTH = 4.5
COLOURS = 256


class PlotError(RuntimeError):
    pass


def top_cell(library, name=None):
    """The named cell, or the library's only top-level cell."""
    if name:
        found = [cell for cell in library.cells if cell.name == name]
        if not found:
            raise PlotError(f"no cell {name} in the library")
        return found[0]
    tops = library.top_level()
    if len(tops) != 1:
        raise PlotError(f"{len(tops)} top-level cells; name one with --cell")
    return tops[0]


def shapes(cell):
    """{layer name: [point arrays]} of the plotted layers, flattened through every reference."""
    found = {}
    for name, (layer, datatype), _ in LAYERS:
        polygons = cell.get_polygons(apply_repetitions=True, include_paths=True, layer=layer, datatype=datatype)
        found[name] = [polygon.points for polygon in polygons]
    if not any(found.values()):
        raise PlotError(f"{cell.name} has no shapes on {', '.join(name for name, _, _ in LAYERS)}")
    return found


def ports(cell):
    """(text, x, y) of each label on a metal's text or pin purpose in the cell itself, once each."""
    seen = {}
    for label in cell.get_labels(apply_repetitions=True, depth=0):
        if (label.layer, label.texttype) in LABELS:
            seen.setdefault(label.text, tuple(label.origin))
    return [(text, x, y) for text, (x, y) in sorted(seen.items())]


def label_offsets(anchors):
    """Upward offset in points of each (text, x, y) label, anchors in points, so that no two label boxes overlap.

    Each label starts 3 points above its anchor and moves up a step at a time past the boxes placed before it.
    """
    boxes, offsets = [], []
    for text, x, y in anchors:
        width = CHARACTER_WIDTH * len(text) + 4
        offset = 3
        for _ in range(len(boxes) + 1):
            if not any(x + 4 < left + size and left < x + 4 + width and y + offset < low + LABEL_HEIGHT
                       and low < y + offset + LABEL_HEIGHT for left, low, size in boxes):
                break
            offset += LABEL_STEP
        boxes.append((x + 4, y + offset, width))
        offsets.append(offset)
    return offsets


def scale_length(width, height):
    """The largest of 1, 2 or 5 times a power of ten within the width and a fifth of the longer side."""
    if not (width > 0 and height > 0):
        raise PlotError("the cell has no area")
    target = min(width, max(width, height) / 5)
    power = 10.0 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target * (1 + 1e-9))


def plot(gds, out, cell_name=None, title=None):
    """Draw the cell's layers, ports and a scale bar to a small PNG. Returns the polygon count of each layer."""
    gds = Path(gds)
    if not gds.exists():
        raise PlotError(f"{gds} is missing")
    cell = top_cell(gdstk.read_gds(str(gds), unit=1e-6), cell_name)
    found = shapes(cell)
    (left, bottom), (right, top) = cell.bounding_box()
    width, height = right - left, top - bottom
    scale = MAXIMUM_INCHES / max(width, height)
    figure, axes = pyplot.subplots(figsize=(max(width * scale, 4.0) + 2.2, max(height * scale, 3.0) + 0.6))
    handles = []
    for name, _, colour in LAYERS:
        if found[name]:
            axes.add_collection(PolyCollection(found[name], facecolors=colour, edgecolors=colour,
                                               alpha=FILL_ALPHA, linewidths=0.3))
            handles.append(Patch(facecolor=colour, edgecolor=colour, alpha=0.6, label=name))
    bar = scale_length(width, height)
    margin = 0.04 * max(width, height)
    axes.set_xlim(left - margin, right + margin)
    axes.set_ylim(bottom - 3 * margin, top + margin)
    axes.set_aspect("equal")
    labels = ports(cell)
    anchors = [(text, *(axes.transData.transform((x, y)) * 72 / figure.dpi)) for text, x, y in labels]
    for (text, x, y), offset in zip(labels, label_offsets(anchors)):
        axes.plot(x, y, marker="o", markersize=2.5, color="black")
        axes.annotate(text, (x, y), xytext=(4, offset), textcoords="offset points", fontsize=7,
                      arrowprops={"arrowstyle": "-", "linewidth": 0.5} if offset > LABEL_STEP else None,
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    axes.plot([left, left + bar], [bottom - margin] * 2, color="black", linewidth=2.5, solid_capstyle="butt")
    axes.text(left + bar / 2, bottom - 1.6 * margin, f"{bar:g} um", ha="center", va="top", fontsize=8)
    axes.axis("off")
    axes.set_title(title or f"{cell.name}, {width:.1f} x {height:.1f} um", fontsize=9)
    axes.legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    figure.tight_layout()

    # A palette of a few colours keeps the PNG small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    buffer.seek(0)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    Image.open(buffer).convert("RGB").quantize(colors=COLOURS).save(out, optimize=True)
    return {name: len(points) for name, points in found.items()}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "bank.gds")
    parser.add_argument("--cell", help="cell to plot (default the library's only top-level cell)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "bank_layout.png")
    options = parser.parse_args(arguments)
    try:
        counts = plot(options.gds, options.out, options.cell)
    except (PlotError, OSError, RuntimeError) as error:
        print(f"layout plot failed: {error}", file=sys.stderr)
        return 1
    print(f"{options.out}: {options.out.stat().st_size / 1024:.0f} kB, "
          + ", ".join(f"{name} {count}" for name, count in counts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
