"""Layout plot from a small GDS written here: layers, ports, scale bar and the failures."""

import importlib.util
from pathlib import Path

import gdstk
import pytest

SPEC = importlib.util.spec_from_file_location("layout_plot", Path(__file__).resolve().parent.parent / "layout" / "plot.py")
plot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot)


def write_gds(path, labels=True, layers=True):
    """A top cell holding a unit cell twice and an array of four, with labels on met1 and met3."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    unit = library.new_cell("unit")
    if layers:
        unit.add(gdstk.rectangle((0, 0), (6.7, 6.7), layer=89, datatype=44))
        unit.add(gdstk.rectangle((-0.5, -0.5), (7.2, 7.2), layer=70, datatype=20))
        unit.add(gdstk.rectangle((8, 0), (9, 4), layer=65, datatype=20))
    unit.add(gdstk.rectangle((8.2, 0.2), (8.4, 0.4), layer=66, datatype=44))
    top = library.new_cell("mazik_bank")
    top.add(gdstk.Reference(unit, (0, 0)), gdstk.Reference(unit, (0, 10)))
    top.add(gdstk.Reference(unit, (20, 0), columns=2, rows=2, spacing=(10, 10)))
    if layers:
        top.add(gdstk.rectangle((-1, -2), (41, -1), layer=68, datatype=20))
    if labels:
        top.add(gdstk.Label("vss", (0, -1.5), layer=68, texttype=5), gdstk.Label("tank_p", (3, 3), layer=70, texttype=16))
        top.add(gdstk.Label("vss", (40, -1.5), layer=68, texttype=5), gdstk.Label("note", (5, 5), layer=235, texttype=4))
    library.write_gds(str(path))
    return path


def test_plot_counts_every_placed_shape(tmp_path):
    counts = plot.plot(write_gds(tmp_path / "bank.gds"), tmp_path / "bank.png")
    assert counts["capm"] == 6 and counts["met3"] == 6 and counts["diffusion"] == 6
    assert counts["met1"] == 1 and counts["poly"] == 0
    size = (tmp_path / "bank.png").stat().st_size
    assert 5_000 < size < 150_000


def test_ports_are_the_top_cell_metal_labels_once_each(tmp_path):
    library = gdstk.read_gds(str(write_gds(tmp_path / "bank.gds")), unit=1e-6)
    found = plot.ports(plot.top_cell(library))
    assert [text for text, _, _ in found] == ["tank_p", "vss"]
    assert found[0][1:] == pytest.approx((3, 3))


def test_scale_length():
    assert plot.scale_length(93, 40) == pytest.approx(10)
    assert plot.scale_length(100, 100) == pytest.approx(20)
    assert plot.scale_length(4, 2) == pytest.approx(0.5)
    # a tall cell takes a fifth of its height, within its width, in either orientation
    assert plot.scale_length(46, 281) == pytest.approx(20)
    assert plot.scale_length(281, 46) == pytest.approx(50)
    assert plot.scale_length(30, 400) == pytest.approx(20)
    with pytest.raises(plot.PlotError):
        plot.scale_length(0, 10)


def test_missing_or_empty_layout_fails(tmp_path, capsys):
    assert plot.main(["--gds", str(tmp_path / "absent.gds"), "--out", str(tmp_path / "out.png")]) == 1
    assert "absent.gds is missing" in capsys.readouterr().err
    write_gds(tmp_path / "empty.gds", layers=False)
    with pytest.raises(plot.PlotError, match="no shapes"):
        plot.plot(tmp_path / "empty.gds", tmp_path / "out.png")
    with pytest.raises(plot.PlotError, match="no cell mazik_other"):
        plot.plot(tmp_path / "empty.gds", tmp_path / "out.png", cell_name="mazik_other")
    assert not (tmp_path / "out.png").exists()


def test_label_offsets_stack_only_labels_that_meet():
    apart = plot.label_offsets([("vdd", 0, 0), ("vss", 200, 0)])
    assert apart == [3, 3]
    same = plot.label_offsets([("band0", 0, 0), ("band1", 1, 0), ("band2", 2, 0)])
    assert same == [3, 3 + plot.LABEL_STEP, 3 + 2 * plot.LABEL_STEP]
    # a lower anchor placed after the stack clears every box above it, or fits below them
    below = plot.label_offsets([("band0", 0, 10), ("band1", 0, 10), ("vss", 0, 5)])
    assert 5 + below[2] >= 10 + 3 + plot.LABEL_STEP + plot.LABEL_HEIGHT
    assert plot.label_offsets([("band0", 0, 10), ("vss", 0, -20)]) == [3, 3]
