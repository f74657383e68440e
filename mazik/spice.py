"""ngspice runs for the benches and make targets."""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMBINED = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
CELLS = ["bias", "vco_core", "bank", "cml_div2", "cml2cmos", "tspc_div2", "tspc_div3", "pfd", "cp", "lf"]
KIT_CELLS = ["sky130_fd_sc_hd__clkinv_8"]
KIT_NETLIST = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Drawn cells: the netlist that `make extract` writes, and the layout it must be newer than
EXTRACTED = {"bank": ("mazik_bank", ROOT / "build" / "extracted" / "mazik_bank_fingers.spice", ROOT / "build" / "layout" / "bank.gds")}

# Sign-off corners, repeated here for hand runs only
CORNERS = {
    "typical": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "nom", "cap": "nom", "coil_q": 10},
    "slow": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high", "coil_q": 8},
    "fast": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low", "coil_q": 10},
}

# Crossings of the specification's ranges, for hand runs outside sign-off.
# The coil's Q follows the metal's temperature, as at the sign-off corners.
CROSSINGS = {
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "res": "high", "cap": "high", "coil_q": 10},
    "fast_hot": {"process": "ff", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low", "coil_q": 8},
    "slow_passives_low": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low", "coil_q": 8},
    "fast_passives_high": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high", "coil_q": 10},
}
CORNERS.update(CROSSINGS)
ERRORS = re.compile(r"(?im)^\s*(error\b(?!\s*=)|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such command|too (few|many) parameters for subcircuit|^undefined parameter")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


class ExtractionError(SimulationError):
    pass


class Setup:
    """Where a run takes its models and cells: the sign-off run's files, or files built here for a hand run.

    A hand run takes each cell named in extracted (a key of EXTRACTED) from its extracted netlist in place
    of its schematic, draws the kit's mismatch with a seed as signoff does, and adds the named kit cells to
    those of KIT_CELLS. A sign-off run takes whatever signoff gives it.
    """

    def __init__(self, corner=None, folder=None, extracted=(), seed=None, kit_cells=()):
        if os.environ.get("SIGNOFF_HEADER"):
            self.corner = os.environ.get("SIGNOFF_CORNER", "typical")
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.seed = os.environ.get("SIGNOFF_SEED", "")
            self.extracted = ()
        else:
            self.corner = corner or "typical"
            settings = CORNERS[self.corner]
            self.folder = Path(folder or ROOT / "build" / "hand" / self.corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.netlist = self.folder / "cells.spice"
            self.header.write_text(hand_header(settings, seed))
            self.netlist.write_text(hand_netlist(extracted=extracted, kit_cells=KIT_CELLS + list(kit_cells)))
            self.extracted = tuple(extracted)
            self.vdd, self.temp, self.seed = settings["vdd"], settings["temp"], str(seed or "")
        self.folder.mkdir(parents=True, exist_ok=True)

    def includes(self, *files):
        """The include lines of a deck: models, cells, then the project's connecting netlists."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        return "\n".join(lines + [f'.include "{ROOT / name}"' for name in files])


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"(?ms)^\.lib {name}[ \t]*$(.*?)^\.endl", text)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def hand_header(settings, seed=None):
    """Models, temperature and parameters of a corner. A seed draws one sample of the kit's mismatch."""
    section = settings["process"] + ("_mm" if seed else "")
    text = "\n".join(_section(COMBINED / "sky130.lib.spice", section))
    if settings["res"] != "nom":
        text = text.replace("res_nom", f"res_{settings['res']}").replace("cap_nom", f"cap_{settings['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{settings['res']}__cap_{settings['cap']}")
    lines = [text] + ([f".option seed={seed}"] if seed else [])
    lines += [f".temp {settings['temp']}", f".param vdd={settings['vdd']}", f".param coil_q={settings['coil_q']}"]
    return "\n".join(lines) + "\n"


def extracted_netlist(name, table=None):
    """The extracted netlist of a drawn cell, refused when it is missing, older than its layout or not the cell."""
    subcircuit, path, layout = (table or EXTRACTED)[name]
    schematic = ROOT / "cells" / f"{name}.sp"
    if not path.exists():
        raise ExtractionError(f"{path} is missing; run make extract")
    if not layout.exists():
        raise ExtractionError(f"{layout} is missing, so {path} cannot be checked against it; run make extract")
    if path.stat().st_mtime < layout.stat().st_mtime:
        raise ExtractionError(f"{path} is older than {layout}; run make extract")
    text = path.read_text()
    ports = _ports(text, subcircuit)
    if ports is None or not re.search(r"(?im)^\.ends\b", text):
        raise ExtractionError(f"{path} holds no subcircuit {subcircuit}")
    if ports != _ports(schematic.read_text(), subcircuit):
        raise ExtractionError(f"{path}: the ports of {subcircuit} differ from {schematic}")
    return text


def _ports(text, subcircuit):
    """The port names of a subcircuit, with continuation lines joined, or None when it is absent."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{subcircuit}\s+(.*)$", text)
    return None if match is None else [word.lower() for word in match[1].split() if "=" not in word]


def hand_netlist(skip=(), extracted=(), kit_cells=KIT_CELLS):
    """Every leaf cell but those skipped, those named in extracted from their extracted netlists, and the
    kit cells that the levels above use."""
    unknown = [name for name in extracted if name not in EXTRACTED]
    if unknown:
        raise ExtractionError(f"no extracted netlist is known for {', '.join(unknown)}")
    parts = []
    for name in CELLS:
        if name in skip:
            continue
        if name in extracted:
            parts.append(extracted_netlist(name))
            continue
        path = ROOT / "cells" / f"{name}.sp"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing")
        parts.append(path.read_text())
    kit = KIT_NETLIST.read_text()
    for name in kit_cells:
        parts.append(re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", kit)[0])
    return "\n".join(parts) + "\n"


def run(setup, name, body, control):
    """Run one deck in the setup's folder. Returns the log; raises SimulationError on any ngspice error."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    deck.write_text(f"* {name}\n{body}\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        (setup.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        environment["SPICE_USERINIT_DIR"] = str(setup.folder)
    # The two streams are kept apart: a convergence note on stderr can land inside a printed value's line
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    used = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = done.stdout + "\n" + done.stderr
    log.write_text(text + f"\nngspice CPU of this run (s): {used:.2f}\n")
    found = [line.strip() for line in text.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice {name} failed ({found[0] if found else 'exit ' + str(done.returncode)}); see {log}")
    return text


def run_transient(setup, name, body, control, data, names, stop, error=SimulationError, start_note="start states"):
    """Run a deck whose transient writes names to data, and read them back as (scale, columns).

    A run that fell back to the transient op, which ignores the start states, or that stopped short of
    stop raises; error is the exception of a short run."""
    from mazik import measure
    log = run(setup, name, body, control)
    if "Transient op started" in log:
        raise SimulationError(f"{name}: no operating point, and the transient op ignores the {start_note}")
    scale, columns = measure.read_wrdata(data, names)
    if scale[-1] < stop * (1 - 1e-6):
        raise error(f"{name}: transient stopped at {scale[-1]:.4g} s of {stop:.4g} s")
    return scale, columns


def values(text):
    """The last value printed under each name as 'name = number'."""
    found = {}
    for line in text.split("\n"):
        if match := VALUE.match(line):
            found[match[1].lower()] = float(match[2])
    return found


def cpu_seconds():
    """CPU time of this process and of every ngspice run it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
