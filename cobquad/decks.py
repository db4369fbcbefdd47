"""Deck assembly shared by the command benches.

Under signoff the models come from $SIGNOFF_HEADER and the leaf cells from
$SIGNOFF_NETLIST. Run by hand (make targets), the same decks load the kit's
combined library at the corner named on the command line and the leaf files
from spice/.
"""

import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
BEHAVIOURAL = SPICE / "behavioural"
PARENTS = ("qvco", "divider", "cobquad")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "rescap": "res_typical__cap_typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "rescap": "res_high__cap_high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "rescap": "res_low__cap_low"},
}


class SimulationError(RuntimeError):
    """An ngspice run failed or left no data."""


class Setting:
    """Where a bench runs, and what it includes."""

    def __init__(self, corner=None, folder=None, behavioural=()):
        self.under_signoff = "SIGNOFF_HEADER" in os.environ
        if self.under_signoff:
            self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.corner = corner or "tt"
            if self.corner not in CORNERS:
                raise SimulationError(f"unknown corner {self.corner}")
            values = CORNERS[self.corner]
            self.vdd = values["vdd"]
            self.folder = Path(folder or ROOT / "build" / "bench" / self.corner)
            self.header = own_header(values)
            self.cells = "\n".join(
                path.read_text() for path in sorted(SPICE.glob("*.spice"))
                if path.stem not in PARENTS
            )
        self.folder.mkdir(parents=True, exist_ok=True)
        self.behavioural = tuple(behavioural)

    def preamble(self, parents=PARENTS):
        """Models, leaves, parents and any replacement views, in that order."""
        cells = self.cells
        parts = [self.header]
        views = {}
        for view in self.behavioural:
            path = Path(view)
            if path.suffix != ".spice":
                path = BEHAVIOURAL / f"{view}.spice"
            views[path.stem] = path.read_text()
            cells = remove_subcircuit(cells, path.stem)
        parts.append(cells)
        for name in parents:
            if name not in views:
                parts.append((SPICE / f"{name}.spice").read_text())
        parts.extend(views.values())
        if "serializer_load" not in views:
            parts.append((ROOT / "benches" / "serializer_load.spice").read_text())
        return "\n".join(parts)


def own_header(values):
    """Model lines like signoff's, for runs outside it."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lib = f"{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"
    rescap = f"{pdk}/sky130A/libs.tech/combined/rescap/{values['rescap']}"
    return "\n".join([
        f".lib {lib} {values['process']}",
        f".include {rescap}.spice",
        f".include {pdk}/{KIT_CELLS}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
    ])


def remove_subcircuit(text, name):
    """Drop one .subckt block, so a behavioural view can take its place."""
    pattern = re.compile(
        rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?",
        re.IGNORECASE | re.MULTILINE | re.DOTALL,
    )
    return pattern.sub("", text)


def run(deck_text, name, folder):
    """Run one deck in batch mode; return its log. Any failure raises."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "aborted" in lowered:
            raise SimulationError(f"ngspice reported '{line.strip()}' on {deck}")
    return result.stdout


def cpu_minutes():
    """CPU time of every child run so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60.0


def read_measure(log, name):
    """One `meas` result from a log; a missing or failed one raises."""
    match = re.search(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"measure {name} missing from the log")
    return float(match.group(1))


def read_echo(log, name):
    """One `echo "name = value"` line from a log; a missing one raises."""
    return read_measure(log, name)
