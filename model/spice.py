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
OPERATING_POINT_FAILURE = re.compile(r"transient op started", re.I)
NODE_VOLTAGE = re.compile(r"^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


class OperatingPointError(SimulationError):
    """Newton, gmin and source stepping found no operating point, and ngspice fell back on a transient."""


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


def finite(kind, match, line):
    """The number of a 'name = value' match; one that is not a finite number is an error."""
    try:
        value = float(match.group(2))
    except ValueError:
        raise SimulationError(f"{kind} {match.group(1)} is not a number: {line.strip()!r}") from None
    if not math.isfinite(value):
        raise SimulationError(f"{kind} {match.group(1)} is not finite: {line.strip()!r}")
    return value


def parse_figures(text, names):
    """Values of the named 'name = number' lines; a missing or non-numeric one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = finite("figure", match, line)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("simulation printed no " + ", ".join(missing))
    return found


def find_failures(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def node_voltages(text):
    """Node voltages from the 'name = value' lines of a print all after op.

    Device-internal nodes and branch currents carry a '#' and are left out. A value that is not a
    finite number, or a listing without nodes, is an error.
    """
    voltages = {}
    for line in text.splitlines():
        match = NODE_VOLTAGE.match(line)
        if not match:
            continue
        voltages[match.group(1)] = finite("node", match, line)
    if not voltages:
        raise SimulationError("the operating point lists no node")
    return voltages


def nodeset(voltages):
    return "".join(f".nodeset v({name})={value:.9g}\n" for name, value in sorted(voltages.items()))


def simulate(deck_text, folder, stem):
    """Write and run one deck in folder; return ngspice's output and the log's path."""
    folder = Path(folder)
    deck = folder / f"{stem}.sp"
    log = folder / f"{stem}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        kind = OperatingPointError if OPERATING_POINT_FAILURE.search(output) else SimulationError
        raise kind(f"ngspice exited {result.returncode} on {deck}; see {log}")
    return result.stdout, output, log


def run(deck_text, folder, stem, names):
    """Run one deck; return its named figures. An operating point that needed the fallback voids it."""
    stdout, output, log = simulate(deck_text, folder, stem)
    failures = find_failures(output)
    if failures:
        kind = OperatingPointError if OPERATING_POINT_FAILURE.search(output) else SimulationError
        raise kind(f"ngspice reported {failures[0]!r} in {log}")
    return parse_figures(stdout, names)


def starting_point(deck_text, folder, stem):
    """Node voltages of an op deck that prints all, however ngspice reached them.

    They serve only as a node set, from which Newton must then converge on the deck itself.
    """
    stdout, _, log = simulate(deck_text, folder, stem)
    try:
        return node_voltages(stdout)
    except SimulationError as failure:
        raise SimulationError(f"{failure} in {log}") from None
