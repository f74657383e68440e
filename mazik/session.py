"""An interactive ngspice run that a bench can stop, read, alter and resume."""

import itertools
import os
import subprocess

from mazik import spice


class Session:
    """One deck in ngspice's pipe mode. Each command waits for its own echoed marker.

    A transient stopped by 'stop when' keeps its state, so a bench can read the data so far, alter a
    source's waveform beyond the stop and resume the same run.
    """

    def __init__(self, setup, name, body):
        self.name = name
        self.deck = setup.folder / f"{name}.sp"
        self.log = setup.folder / f"{name}.log"
        self.deck.write_text(f"* {name}\n{body}\n.end\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        if "SPICE_USERINIT_DIR" not in environment:
            (setup.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
            environment["SPICE_USERINIT_DIR"] = str(setup.folder)
        self.text = []
        self.log.write_text("")
        self.markers = itertools.count()
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=setup.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.command("set num_threads=1")

    def command(self, text):
        """Send one or more command lines; return what ngspice printed for them."""
        marker = f"end_of_command_{next(self.markers)}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice closed its input")
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.text += lines
                self._fail("ngspice ended before the command finished")
            stripped = line.strip()
            if stripped == marker or (stripped.endswith(marker) and "echo" not in stripped):
                break
            lines.append(line)
        self.text += lines
        output = "".join(lines)
        with self.log.open("a") as log:
            log.write(output)
        found = [line.strip() for line in lines if spice.ERRORS.search(line)]
        if found:
            self._fail(found[0])
        return output

    def close(self):
        """Quit ngspice and write the log. Safe to call twice."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            rest, _ = self.process.communicate()
            self.text.append(rest)
        self.log.write_text("".join(self.text))

    def _fail(self, reason):
        if self.process.poll() is None:
            self.process.kill()
        self.process.communicate()
        self.log.write_text("".join(self.text))
        raise spice.SimulationError(f"ngspice {self.name} failed ({reason}); see {self.log}")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
