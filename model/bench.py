"""The model against the transistor chain at 13 levels of the rail."""

import json
import resource
import sys
from pathlib import Path

from model import fit, sampler, spice, startup, trim, vco
from model.calibration import CODE_MID

CHECK_LEVELS = tuple(round(1.08 + 0.02 * step, 2) for step in range(13))
COUNT_WINDOW_S = 1e-6
CHAIN_CODE = CODE_MID
CHAIN_HALF = True


def model_frequencies(parameters, level, code=CHAIN_CODE, half=CHAIN_HALF):
    """Both channels' frequencies in the model for a level held still at the mux input."""
    frequency_a = vco.frequency(parameters.a, sampler.sampled(parameters.a, level))
    frequency_b = vco.frequency(parameters.b, sampler.sampled(parameters.b, level)) + vco.trim(parameters, code, half)
    return frequency_a, frequency_b


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values to compare")
    return max(values, key=abs)


def agreement(parameters, rows, window_s=COUNT_WINDOW_S):
    """Model less transistors at each checked level, unquantised counts over the window."""
    table = []
    for row in rows:
        model_a, model_b = model_frequencies(parameters, row["level"])
        table.append({**row, "model_a": model_a, "model_b": model_b,
                      "error_a": (model_a - row["f_a"]) * window_s, "error_b": (model_b - row["f_b"]) * window_s})
    return table


def figures(parameters, runs, table):
    a, b = parameters.a, parameters.b
    error_a = worst([row["error_a"] for row in table])
    error_b = worst([row["error_b"] for row in table])
    return {
        "error_counts": abs(worst([error_a, error_b])),
        "error_a_counts": error_a,
        "error_b_counts": error_b,
        "sampler_gain": 0.5 * (a.sampler_gain + b.sampler_gain),
        "sampler_gain_a": a.sampler_gain,
        "sampler_gain_b": b.sampler_gain,
        "pedestal_a_mv": a.pedestal_v * 1e3,
        "pedestal_b_mv": b.pedestal_v * 1e3,
        "pedestal_curvature_per_v": 0.5 * (a.pedestal_curvature_per_v + b.pedestal_curvature_per_v),
        "feedthrough_pct": parameters.feedthrough * 100,
        "f0_a_mhz": a.f0_hz / 1e6,
        "f0_b_mhz": b.f0_hz / 1e6,
        "kvco_mhz_per_v": 0.5 * (a.k1_hz_per_v + b.k1_hz_per_v) / 1e6,
        "k2_mhz_per_v2": 0.5 * (a.k2_hz_per_v2 + b.k2_hz_per_v2) / 1e6,
        "k3_mhz_per_v3": 0.5 * (a.k3_hz_per_v3 + b.k3_hz_per_v3) / 1e6,
        "k4_mhz_per_v4": 0.5 * (a.k4_hz_per_v4 + b.k4_hz_per_v4) / 1e6,
        **trim.figures(parameters.trim_step_hz, parameters.half_step_hz, runs["trim_slope_hz_per_v"]),
        "ktc_estimate_uv": parameters.ktc_v * 1e6,
        "held_fit_mv": max(runs["residuals"]["a"][0], runs["residuals"]["b"][0]) * 1e3,
        "vco_fit_mhz": max(runs["residuals"]["a"][1], runs["residuals"]["b"][1]) / 1e6,
    }


def record(path, parameters, runs, table):
    chain = [{"level_v": row["level"], "hold_a_v": row["hold_a"], "hold_b_v": row["hold_b"],
              "transistor_a_hz": row["f_a"], "transistor_b_hz": row["f_b"],
              "model_a_hz": row["model_a"], "model_b_hz": row["model_b"],
              "error_a_counts": row["error_a"], "error_b_counts": row["error_b"]} for row in table]
    fitted = [{"level_v": row["level"], "hold_a_v": row["hold_a"], "hold_b_v": row["hold_b"],
               "transistor_a_hz": row["f_a"], "transistor_b_hz": row["f_b"]} for row in runs["levels"]]
    content = {"parameters": parameters.to_dict(), "window_s": COUNT_WINDOW_S,
               "chain_code": CHAIN_CODE, "chain_half": CHAIN_HALF, "chain": chain, "fit": fitted}
    Path(path).write_text(json.dumps(content, indent=1) + "\n")


def main():
    corner = spice.environment()
    folder = Path(corner["SIGNOFF_DIR"])
    if set(CHECK_LEVELS) & set(fit.VCO_LEVELS):
        raise ValueError("a checked level is also a fitted one")

    parameters, runs = fit.measure(folder)
    rows = fit.level_run(corner, folder, "chain", CHECK_LEVELS, CHAIN_CODE, CHAIN_HALF)
    table = agreement(parameters, rows)

    for row in table:
        print(f"level {row['level']:.2f} V: transistors {row['f_a'] / 1e6:.3f} {row['f_b'] / 1e6:.3f} MHz, "
              f"model {row['model_a'] / 1e6:.3f} {row['model_b'] / 1e6:.3f} MHz, "
              f"counts off {row['error_a']:+.3f} {row['error_b']:+.3f}")
    for name, value in figures(parameters, runs, table).items():
        print(f"{name} = {value:.4f}")
    for name, value in startup.sweep(parameters, folder / "startup").items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"ngspice_cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    record(folder / "model.json", parameters, runs, table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
