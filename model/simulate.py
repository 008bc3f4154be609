"""ngspice runs of the model bench: one deck at a time, inside the run folder that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

from measure import MeasurementError, read_raw

ROOT = Path(__file__).resolve().parents[1]

# ngspice prints these for a run that must not count
FAILURE = re.compile(r"^\s*(error|fatal|.*singular matrix|.*timestep too small|.*no convergence|.*model issue)",
                     re.IGNORECASE)
# the parameters of the Verilog-A module, and the names that a deck's .model card sets
MODULE_PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)", re.MULTILINE)
CARD_PARAMETER = re.compile(r"(\w+)\s*=\s*\{\s*(\w+)\s*\}")
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
LIMIT_RUNS = 1  # one ngspice process at a time in each run folder


class Simulator:
    """Writes and runs decks in folder, each with the corner's header and the cells' netlists.

    header and netlist are the files that signoff names in $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
    osdi, when given, is a compiled Verilog-A model loaded before the deck is read.
    """

    def __init__(self, folder, header=None, netlist=None, osdi=None, vdd=None, temp=None):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve() if header else None
        self.netlist = Path(netlist).resolve() if netlist else None
        self.osdi = Path(osdi).resolve() if osdi else None
        self.vdd = vdd
        self.temp = temp
        for path, what in ((self.header, "header"), (self.netlist, "netlist"), (self.osdi, "compiled model")):
            if path is not None and not path.is_file():
                raise MeasurementError(f"{path}: no {what}")
        self.folder.mkdir(parents=True, exist_ok=True)
        lines = [
            "set num_threads=1",
            "set ng_nomodcheck",
            "set ngbehavior=hsa",
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
        ]
        if self.osdi is not None:
            lines.append(f"osdi '{self.osdi}'")
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def deck_text(self, body, parameters):
        """A deck from body (a deck file's text, title first) with the includes and parameters after its title."""
        title, _, rest = body.partition("\n")
        lines = [title]
        if self.header is not None:
            lines.append(f".include {self.header}")
        else:
            if self.vdd is not None:
                lines.append(f".param vdd={self.vdd}")
            if self.temp is not None:
                lines.append(f".temp {self.temp}")
        if self.netlist is not None:
            lines.append(f".include {self.netlist}")
        for name, value in parameters.items():
            lines.append(f".param {name}={value:.9g}")
        return "\n".join(lines) + "\n" + rest

    def run(self, deck, name, parameters=None, raws=(), body=None):
        """Run bench/model/<deck>.spice (or body) as <name>; return the plots of each raw file named in raws."""
        if body is None:
            source = ROOT / "bench" / "model" / f"{deck}.spice"
            if not source.is_file():
                raise MeasurementError(f"{source}: no such deck")
            body = source.read_text()
        if self.osdi is not None:
            check_card((ROOT / "model" / "channel.va").read_text(), body, name)
        path = self.folder / f"{name}.spice"
        path.write_text(self.deck_text(body, parameters or {}))
        log = self.folder / f"{name}.log"
        for raw in raws:
            (self.folder / raw).unlink(missing_ok=True)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        with open(log, "w") as out:
            status = subprocess.run(
                ["ngspice", "-b", path.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT, env=environment
            ).returncode
        text = log.read_text(errors="replace")
        check_log(text, f"{name} ({log})", status)
        return {raw: read_raw(self.folder / raw) for raw in raws}


def check_card(module_text, deck_text, name="deck"):
    """Every parameter of the module set by the deck's .model card from a parameter of the same name.

    ngspice would run an unset parameter on the module's default and only warn of a misspelt one.
    """
    module = set(MODULE_PARAMETER.findall(module_text))
    if not module:
        raise MeasurementError(f"{name}: the module declares no parameter")
    card = "\n".join(line for line in deck_text.splitlines() if line.lstrip().startswith(("+", ".model")))
    pairs = CARD_PARAMETER.findall(card)
    unknown = sorted(key for key, _ in pairs if key not in module)
    renamed = sorted(key for key, value in pairs if key != value)
    missing = sorted(module - {key for key, _ in pairs})
    for problem, names in (("sets unknown", unknown), ("renames", renamed), ("leaves unset", missing)):
        if names:
            raise MeasurementError(f"{name}: its .model card {problem} {', '.join(names)}")


def check_log(text, name, status=0):
    """Refuse a run that ngspice ended badly, or whose operating point fell back to a transient one."""
    if status != 0:
        raise MeasurementError(f"{name}: ngspice exited with {status}")
    for line in text.splitlines():
        if FAILURE.match(line):
            raise MeasurementError(f"{name}: {line.strip()}")
    if FALLBACK.search(text):
        raise MeasurementError(f"{name}: the operating point fell back to a transient one")
