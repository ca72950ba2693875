"""The 200 ns start-up calibration on the sequencer RTL, with both rings started together at reset release.

Each case runs the RTL from reset with one untrimmed offset of channel B and one delay from the
release to the system's first start pulse; later starts follow each done by 8 clk cycles. The rings
keep their phase from the release on, so the counts of a case depend on its timing as on chip.
"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from model import chain, sequencer
from model.calibration import CODE_MID
from model.spice import SimulationError

HARNESS = Path(__file__).resolve().parent / "release_harness.sv"
WINDOW_S = 200e-9
CONVERSIONS = 7
SELECTS = ("mid", "lo", "hi")

# first start 100 to 1090 ns after the release, and offsets from -15 to +15 trim steps at a
# spacing that lands on every fraction of a step
DELAYS_NS = tuple(range(100, 1100, 10))
OFFSET_STEPS = tuple(-15 + 30 * k / 28 for k in range(29))

FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$")
CASE = re.compile(r"^case (\d+) delay (\d+) conversions (\d+) trim (\d+) half (\d+) "
                  r"lo_a (\d+) lo_b (\d+) hi_a (\d+) hi_b (\d+)$")


@dataclass(frozen=True)
class Case:
    offset: int
    delay_ns: int
    conversions: int
    code: int
    half: bool
    records: dict


def table_text(rings, delays_ns, step_hz, half_hz):
    """The harness's input: the trim, the start delays, then A's and B's (code 16) frequencies an offset."""
    if not 1 <= len(delays_ns) <= 256 or not 1 <= len(rings) <= 64:
        raise ValueError(f"{len(delays_ns)} delays and {len(rings)} offsets, not 1 to 256 and 1 to 64")
    if not (step_hz > 0 and half_hz >= 0):
        raise ValueError(f"trim step {step_hz!r} and half step {half_hz!r} Hz")
    lines = [f"trim {step_hz:.6f} {half_hz:.6f}", f"delays {len(delays_ns)}"]
    for delay in delays_ns:
        if not (isinstance(delay, int) and delay >= 20):
            raise ValueError(f"start delay {delay!r} ns")
        lines.append(str(delay))
    lines.append(f"offsets {len(rings)}")
    for frequency_a, frequency_b in rings:
        values = [frequency_a[select] for select in SELECTS] + [frequency_b[select] for select in SELECTS]
        if not all(value > 0 for value in values):
            raise ValueError(f"ring frequencies {values} are not all positive")
        lines.append(" ".join(f"{value:.6f}" for value in values))
    return "\n".join(lines) + "\n"


def parse(text, offsets, delays_ns):
    """The harness's printout as one Case an offset and delay, in order; anything else is an error."""
    expected = [(offset, delay) for offset in range(offsets) for delay in delays_ns]
    cases, ended = [], False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = CASE.match(line)
        if match:
            offset, delay, conversions, code, half, lo_a, lo_b, hi_a, hi_b = (int(value) for value in match.groups())
            if len(cases) >= len(expected) or (offset, delay) != expected[len(cases)]:
                raise SimulationError(f"harness case out of order: {line!r}")
            cases.append(Case(offset, delay, conversions, code, bool(half),
                              {"lo_a": lo_a, "lo_b": lo_b, "hi_a": hi_a, "hi_b": hi_b}))
        elif line == "harness: end":
            ended = True
        elif FINISH.match(line):
            continue
        else:
            raise SimulationError(f"harness line not understood: {line!r}")
    if not ended or len(cases) != len(expected):
        raise SimulationError(f"the harness ran {len(cases)} of {len(expected)} cases")
    return cases


def run(rings, delays_ns, step_hz, half_hz, folder, fast=True):
    folder = Path(folder)
    compiled = sequencer.build(folder, HARNESS)
    table = folder / "release_table.txt"
    table.write_text(table_text(rings, delays_ns, step_hz, half_hz))
    command = ["vvp", "-n", str(compiled), f"+table={table}"] + (["+fast"] if fast else [])
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "release_harness.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited {result.returncode} on the release harness")
    return parse(result.stdout, len(rings), delays_ns)


def left_counts(case, rings, step_hz, half_hz, window_s=WINDOW_S):
    """B less A in counts of the window with both levels selected, at the code and half that the search left."""
    frequency_a, frequency_b = rings[case.offset]
    trimmed = frequency_b["mid"] + step_hz * (case.code - CODE_MID) + half_hz * case.half
    return (trimmed - frequency_a["mid"]) * window_s


def records_counts(case):
    """The larger of |lo_b - lo_a| and |hi_b - hi_a|."""
    records = case.records
    return max(abs(records["lo_b"] - records["lo_a"]), abs(records["hi_b"] - records["hi_a"]))


def figures(cases, rings, step_hz, half_hz, window_s=WINDOW_S):
    if not cases:
        raise ValueError("no cases")
    left = [left_counts(case, rings, step_hz, half_hz, window_s) for case in cases]
    records = [records_counts(case) for case in cases]
    return {
        "cal_sweep_records_counts": max(records),
        "cal_sweep_left_counts": max(abs(value) for value in left),
        "cal_sweep_left_mean_counts": sum(left) / len(left),
        "cal_sweep_conversions": max(case.conversions for case in cases),
        "cal_sweep_cases": len(cases),
        "cal_sweep_records_missed": sum(value > 1 for value in records),
        "cal_sweep_left_missed": sum(abs(value) > 1 for value in left),
    }


def rings_for(parameters, offset_steps=OFFSET_STEPS):
    """A's frequencies and B's at code 16 with half low, an untrimmed offset of B at its input each."""
    step_v = parameters.trim_step_hz / chain.input_slope(parameters)
    rings = []
    for steps in offset_steps:
        frequencies = chain.calibration_frequencies(parameters, offset_v=steps * step_v)
        pairs = {select: frequencies(select, CODE_MID, False) for select in SELECTS}
        rings.append(({select: pair[0] for select, pair in pairs.items()},
                      {select: pair[1] for select, pair in pairs.items()}))
    return rings


def sweep(parameters, folder, delays_ns=DELAYS_NS, offset_steps=OFFSET_STEPS):
    """The figures of the 200 ns calibration over every offset and start delay."""
    rings = rings_for(parameters, offset_steps)
    cases = run(rings, delays_ns, parameters.trim_step_hz, parameters.half_step_hz, folder)
    return figures(cases, rings, parameters.trim_step_hz, parameters.half_step_hz)
