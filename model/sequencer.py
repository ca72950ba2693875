"""The sequencer RTL in Icarus, with each ring's frequency looked up by mux select, trim code and half."""

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from model import calibration
from model.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
LOGIC = [ROOT / "rtl" / "bosc_counter.sv", ROOT / "rtl" / "bosc_seq.sv", ROOT / "rtl" / "bosc_ctrl.sv"]
HARNESS = ROOT / "model" / "sequencer_harness.sv"

SELECTS = {"rail": 0, "lo": 1, "hi": 2, "mid": 3}
NAMES = {number: name for name, number in SELECTS.items()}
MAX_CONVERSIONS = 16
MAX_ENTRIES = 512

CONVERSION = re.compile(
    r"^conversion (\d+) select (-?\d+) count_a (\d+) count_b (\d+) trim (\d+) half (\d+)$")
RESULT = re.compile(
    r"^result trim (\d+) half (\d+) cal_done (\d+) lo_a (\d+) lo_b (\d+) hi_a (\d+) hi_b (\d+)$")
MISSING = re.compile(r"^missing select (-?\d+) code (\d+) half (\d+)$")


class Unmeasured(SimulationError):
    """The RTL reached a select, code and half that the table does not hold."""

    def __init__(self, select, code, half):
        super().__init__(f"the sequencer RTL reached code {code} with half {half} on {NAMES.get(select, select)}, "
                         "which has no frequency")
        self.select, self.code, self.half = select, code, half


@dataclass(frozen=True)
class Conversion:
    select: str
    code: int
    half: bool
    count_a: int
    count_b: int


@dataclass(frozen=True)
class Result:
    code: int
    half: bool
    cal_done: bool
    records: dict
    conversions: list


def build(folder, harness=HARNESS):
    """Compile the RTL with a harness into folder; return the compiled file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / (Path(harness).stem + ".vvp")
    sources = LOGIC + [Path(harness)]
    missing = [str(source) for source in sources if not source.exists()]
    if missing:
        raise SimulationError("missing RTL: " + ", ".join(missing))
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog exited {result.returncode}: {(result.stdout + result.stderr).strip()[:400]}")
    return compiled


def table_text(phases, entries):
    """The harness's input: one phase pair a conversion, then (select, code, half, f_a, f_b) entries."""
    if not 1 <= len(phases) <= MAX_CONVERSIONS:
        raise ValueError(f"{len(phases)} conversions, not 1 to {MAX_CONVERSIONS}")
    if not 1 <= len(entries) <= MAX_ENTRIES:
        raise ValueError(f"{len(entries)} table entries, not 1 to {MAX_ENTRIES}")
    lines = [f"conversions {len(phases)}"]
    for phase_a, phase_b in phases:
        for phase in (phase_a, phase_b):
            if not 0.0 <= phase < 1.0:
                raise ValueError(f"phase {phase} outside [0, 1)")
        lines.append(f"{phase_a:.12f} {phase_b:.12f}")
    lines.append(f"entries {len(entries)}")
    for (select, code, half), (frequency_a, frequency_b) in entries.items():
        if not 0 <= code < 1 << calibration.CODE_BITS:
            raise ValueError(f"trim code {code} outside the DAC's range")
        for frequency in (frequency_a, frequency_b):
            if not (math.isfinite(frequency) and frequency > 0):
                raise ValueError(f"frequency {frequency!r} is not a positive number")
        lines.append(f"{SELECTS[select]} {code} {int(half)} {frequency_a:.6f} {frequency_b:.6f}")
    return "\n".join(lines) + "\n"


def parse(text):
    """The harness's printout as a Result; a missing entry raises Unmeasured."""
    conversions, result = [], None
    for line in text.splitlines():
        line = line.strip()
        missing = MISSING.match(line)
        if missing:
            raise Unmeasured(int(missing.group(1)), int(missing.group(2)), int(missing.group(3)))
        match = CONVERSION.match(line)
        if match:
            number, select, count_a, count_b, code, half = (int(value) for value in match.groups())
            if number != len(conversions) + 1 or select not in NAMES:
                raise SimulationError(f"harness line out of order or garbled: {line!r}")
            conversions.append(Conversion(NAMES[select], code, bool(half), count_a, count_b))
            continue
        match = RESULT.match(line)
        if match:
            code, half, cal_done, lo_a, lo_b, hi_a, hi_b = (int(value) for value in match.groups())
            result = Result(code, bool(half), bool(cal_done),
                            {"lo_a": lo_a, "lo_b": lo_b, "hi_a": hi_a, "hi_b": hi_b}, conversions)
        elif line.startswith("harness:"):
            raise SimulationError(line)
    if result is None:
        raise SimulationError("the harness printed no result")
    return result


def run(entries, phases, folder, fast=False):
    """Run len(phases) conversions from reset on the RTL; entries maps (select, code, half) to (f_a, f_b)."""
    folder = Path(folder)
    compiled = build(folder)
    table = folder / "sequencer_table.txt"
    table.write_text(table_text(phases, entries))
    command = ["vvp", "-n", str(compiled), f"+table={table}"] + (["+fast"] if fast else [])
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "sequencer_harness.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited {result.returncode} on the sequencer harness")
    parsed = parse(result.stdout)
    if len(parsed.conversions) != len(phases):
        raise SimulationError(f"the harness ran {len(parsed.conversions)} of {len(phases)} conversions")
    return parsed


def calibrate(frequencies, phases, folder, fast=False):
    """The start-up calibration on the RTL: seven conversions, frequencies(select, code, half) -> (f_a, f_b)."""
    entries = {}
    for select in ("mid", "lo", "hi"):
        for code in range(1 << calibration.CODE_BITS):
            for half in (False, True):
                entries[select, code, half] = frequencies(select, code, half)
    return run(entries, phases, folder, fast)
