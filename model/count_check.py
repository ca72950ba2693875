"""Real 1 us counts against the 25 ns frequency that the model bench compares, on transistors."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import fit, spice, waveform
from model.bench import CHAIN_CODE, CHAIN_HALF, COUNT_WINDOW_S

LEVELS = (1.08, 1.20, 1.32)
RUNS_AT_ONCE = 3
VECTORS = ("vco_a", "vco_b")


def edges(crossings, start, end):
    """Rising edges that a counter enabled from start to end sees."""
    return sum(1 for time in crossings if start <= time < end)


def verdict(frequency_hz, count, window_s=COUNT_WINDOW_S):
    """Counts that a constant frequency allows are floor(f T) and one more."""
    expected = math.floor(frequency_hz * window_s)
    return expected, count in (expected, expected + 1)


def level_check(corner, folder, level, run=spice.run):
    stem = f"count_{round(level * 1000)}"
    windows, rail, samp, stop = fit.schedule([level])
    window = windows[0]
    stop_ns = window.end_s * 1e9 + COUNT_WINDOW_S * 1e9 + 1.0
    text = fit.deck(corner, stem, fit.pwl(rail), fit.pwl(samp, "vddq"), fit.transient(stem, stop_ns, VECTORS),
                    CHAIN_CODE, CHAIN_HALF)
    run(text, folder, stem, [])
    columns = waveform.read_columns(Path(folder) / f"{stem}.data", [f"v({vector})" for vector in VECTORS])
    threshold = float(corner["SIGNOFF_VDD"]) / 2
    results = []
    for name in ("a", "b"):
        crossings = waveform.rising_crossings(columns["time"], columns[f"v(vco_{name})"], threshold)
        frequency = waveform.frequency(crossings, window.start_s, window.end_s)
        count = edges(crossings, window.end_s, window.end_s + COUNT_WINDOW_S)
        expected, good = verdict(frequency, count)
        results.append((level, name, frequency, count, expected, good))
    return results


def main():
    corner = spice.environment()
    folder = Path(corner["SIGNOFF_DIR"])
    spice.write_spiceinit(folder)
    with ThreadPoolExecutor(RUNS_AT_ONCE) as pool:
        checks = list(pool.map(lambda level: level_check(corner, folder, level), LEVELS))
    misses = 0
    for level, name, frequency, count, expected, good in (row for rows in checks for row in rows):
        print(f"level {level:.2f} V channel {name}: f {frequency / 1e6:.4f} MHz over 25 ns, "
              f"f x 1 us {frequency * COUNT_WINDOW_S:.3f}, counted {count}, allowed {expected} or {expected + 1}")
        misses += not good
    print(f"misses = {misses}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"count check failed: {failure}", file=sys.stderr)
        sys.exit(1)
