"""Running ngspice on the corner's header and netlist that signoff hands to a command bench."""

import math
import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
# An initial condition on a missing node is only a warning in ngspice, and a transient
# operating point leaves latches unproven: both void a run here.
FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|on non-existent node|transient op started", re.I)


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner that signoff set, as a dict; a missing entry stops the bench."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = {name: os.environ[name] for name in needed}
    corner["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return corner


def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set ng_nomodcheck", "set num_threads=1"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / model
        if not path.exists():
            raise SimulationError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def parse_figures(text, names):
    """Values of the named 'name = number' lines; a missing or non-numeric one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimulationError(f"figure {match.group(1)} is not a number: {line.strip()!r}") from None
            if not math.isfinite(value):
                raise SimulationError(f"figure {match.group(1)} is not finite: {line.strip()!r}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("simulation printed no " + ", ".join(missing))
    return found


def find_failures(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def run(deck_text, folder, stem, names):
    """Write and run one deck in folder; return its named figures."""
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}; see {log}")
    failures = find_failures(result.stdout + result.stderr)
    if failures:
        raise SimulationError(f"ngspice reported {failures[0]!r} on {deck}; see {log}")
    return parse_figures(result.stdout, names)
