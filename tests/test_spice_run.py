"""mazik.spice.run against a stand-in ngspice that writes notes to stderr while it prints values."""

import os
import stat

import pytest

from mazik import spice


class Setup:
    def __init__(self, folder):
        self.folder = folder


def stand_in(folder, script):
    path = folder / "bin" / "ngspice"
    path.parent.mkdir()
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path.parent


def test_notes_on_stderr_do_not_split_printed_values(tmp_path, monkeypatch):
    # the value's line is written in two pieces with a note on stderr between them
    folder = stand_in(tmp_path, "printf 'bank_g_8_' ; echo 'Note: Starting dynamic gmin stepping' >&2 ; "
                                "printf 'low = 1.5e-04\\n'\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    log = spice.run(Setup(tmp_path), "deck", "* deck", "op")
    assert spice.values(log)["bank_g_8_low"] == pytest.approx(1.5e-4)
    assert "gmin stepping" in (tmp_path / "deck.log").read_text()


def test_errors_on_stderr_still_fail(tmp_path, monkeypatch):
    folder = stand_in(tmp_path, "echo 'Error: no such vector' >&2\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run(Setup(tmp_path), "deck", "* deck", "op")
