"""Channel B's trim step at the corner: the model's trim terms, fitted on their own."""

import sys
from pathlib import Path

from model import fit, spice


def figures(trim_step_hz, half_step_hz, slope_hz_per_v):
    """The trim terms in MHz and referred to B's hold node in mV."""
    if not slope_hz_per_v > 0:
        raise ValueError(f"channel B's gain {slope_hz_per_v!r} Hz/V is not positive")
    return {
        "trim_step_mhz": trim_step_hz / 1e6,
        "trim_step_mv": trim_step_hz / slope_hz_per_v * 1e3,
        "half_step_mv": half_step_hz / slope_hz_per_v * 1e3,
        "held_slope_mhz_per_v": slope_hz_per_v / 1e6,
    }


def main():
    corner = spice.environment()
    folder = Path(corner["SIGNOFF_DIR"])
    spice.write_spiceinit(folder)

    trims, halved, slope = fit.trim_runs(corner, folder)
    for name, value in figures(*fit.trim_terms(trims, halved), slope).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
