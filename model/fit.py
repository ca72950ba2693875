"""Block runs at the corner and the model terms fitted from them."""

import math
from dataclasses import dataclass
from pathlib import Path

from model import spice, waveform
from model.calibration import CODE_BITS, CODE_MID
from model.parameters import REFERENCE_V, Channel, Parameters

AFE = Path(__file__).resolve().parent.parent / "cells" / "bosc_afe.spice"
CAL_LO = 1.12
CAL_HI = 1.28

# sampling and settling, ns
FIRST_SAMPLE_NS = 2.0
EDGE_NS = 0.1
TRACK_NS = 10.0
FIRST_SETTLE_NS = 38.0
MEASURE_NS = 25.0

# fitted levels lie between the checked ones and past the rail's ends
VCO_LEVELS = (1.07, 1.11, 1.15, 1.19, 1.23, 1.27, 1.31, 1.33)
SAMPLER_DEGREE = 2
VCO_DEGREE = 4
LEVEL_VECTORS = ("vco_a", "vco_b", "xafe.hold_a", "xafe.hold_b")

# the search balances the channels in the middle of the rail, so the trim is taken there
TRIM_LEVEL = 1.19
TRIM_CODES = (8, 24)
TRIM_SLOPE_LEVELS = (1.17, 1.21)

# the sampler bench's deck, which defines the aperture
SAMPLER_DECK = Path(__file__).resolve().parent.parent / "benches" / "sampler.sp"

NOISE_LEVEL = 1.20
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e12

DECK = """* {title}
.include {header}
.include {netlist}
.include {afe}

* supplies and the mux's rail path
vq vddq 0 {{vddq}}
vd vdd 0 {{vdd}}
vrail rail_source 0 {rail}
rrail rail_source rail 5
vlo lo_source 0 {cal_lo}
rlo lo_source cal_lo 50
vhi hi_source 0 {cal_hi}
rhi hi_source cal_hi 50
vselr sel_rail 0 {{vdd}}
vsell sel_lo 0 0
vselh sel_hi 0 0

* trim code
{code_sources}
vhalf half 0 {half}

* reset
vrst rst_source 0 {reset}
rrst rst_source rst_n 50

* both channels sample on one clock
vsamp samp_source 0 {samp}
rsamp samp_source samp 50

xafe rail cal_lo cal_hi samp samp sel_rail sel_lo sel_hi t0 t1 t2 t3 t4 half rst_n vco_a vco_b
+ vdd vddq 0 bosc_afe

* A 1 Tohm shunt on every node lets the operating point converge at slow_cold, where nodes
* held only by off devices leak next to nothing. It draws 1 pA per volt.
.options rshunt=1e12{options}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

RUNNING = "pwl(0 0 1n 0 1.1n {vdd})"
STOPPED = "0"


@dataclass(frozen=True)
class Window:
    level: float
    start_s: float
    end_s: float


def settle_ns(step_v):
    """Settling after a level step; the follower and V-to-I settle with a time constant near 8 ns."""
    step = abs(step_v)
    if step <= 0.021:
        return 35.0
    if step <= 0.041:
        return 45.0
    return 60.0


def schedule(levels):
    """Measuring windows for levels in order and the PWL corners of the rail and samp.

    The first level is sampled at 2 ns, one ns after the rings start; each later one is tracked
    for 10 ns and sampled again. samp's corners are shares of vddq.
    """
    if not levels:
        raise ValueError("no levels to measure")
    rail = [(0.0, levels[0])]
    samp = [(0.0, 1), (FIRST_SAMPLE_NS, 1), (FIRST_SAMPLE_NS + EDGE_NS, 0)]
    time = FIRST_SAMPLE_NS + EDGE_NS + FIRST_SETTLE_NS
    windows = []
    for number, level in enumerate(levels):
        if number:
            samp += [(time, 0), (time + EDGE_NS, 1), (time + TRACK_NS, 1), (time + TRACK_NS + EDGE_NS, 0)]
            rail += [(time, levels[number - 1]), (time + EDGE_NS, level)]
            time += TRACK_NS + EDGE_NS + settle_ns(level - levels[number - 1])
        windows.append(Window(level, time * 1e-9, (time + MEASURE_NS) * 1e-9))
        time += MEASURE_NS
    return windows, rail, samp, time


def pwl(corners, scale=""):
    text = " ".join(f"{time:.2f}n " + (f"{{{value}*{scale}}}" if scale else f"{value:.6g}") for time, value in corners)
    return f"pwl({text})"


def code_sources(code):
    if not 0 <= code < 1 << CODE_BITS:
        raise ValueError(f"trim code {code} outside 0 to {(1 << CODE_BITS) - 1}")
    return "\n".join(f"vt{bit} t{bit} 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(CODE_BITS))


def deck(corner, title, rail, samp, analysis, code=CODE_MID, half=False, running=True, options=""):
    return DECK.format(
        title=title, header=corner["SIGNOFF_HEADER"], netlist=corner["SIGNOFF_NETLIST"], afe=AFE,
        rail=rail, cal_lo=CAL_LO, cal_hi=CAL_HI, code_sources=code_sources(code),
        half="{vdd}" if half else "0", reset=RUNNING if running else STOPPED, samp=samp,
        analysis=analysis, options=options)


def transient(stem, stop_ns, vectors, longest_step=""):
    saves = " ".join(vectors)
    return (f"save {saves}\ntran 20p {stop_ns + 0.5:.1f}n{longest_step}\n"
            f"wrdata {stem}.data " + " ".join(f"v({vector})" for vector in vectors))


def level_run(corner, folder, stem, levels, code=CODE_MID, half=False, run=spice.run):
    """Both channels' frequency and held level in each window of one transient, rings running."""
    windows, rail, samp, stop = schedule(levels)
    text = deck(corner, stem, pwl(rail), pwl(samp, "vddq"), transient(stem, stop, LEVEL_VECTORS), code, half)
    run(text, folder, stem, [])
    columns = waveform.read_columns(Path(folder) / f"{stem}.data", [f"v({vector})" for vector in LEVEL_VECTORS])
    threshold = float(corner["SIGNOFF_VDD"]) / 2
    times = columns["time"]
    crossings = {name: waveform.rising_crossings(times, columns[f"v(vco_{name})"], threshold) for name in ("a", "b")}
    results = []
    for window in windows:
        row = {"level": window.level}
        for name in ("a", "b"):
            row[f"f_{name}"] = waveform.frequency(crossings[name], window.start_s, window.end_s)
            row[f"hold_{name}"] = waveform.mean(times, columns[f"v(xafe.hold_{name})"], window.start_s, window.end_s)
        results.append(row)
    return results


def polyfit(xs, ys, degree):
    """Least-squares polynomial coefficients, constant term first.

    The abscissae are scaled to at most one before the normal equations are formed, because
    those hold powers up to the eighth, and 0.1 V to the eighth is 1e-8.
    """
    if len(xs) != len(ys):
        raise ValueError("unequal numbers of points")
    if len(xs) <= degree:
        raise ValueError(f"{len(xs)} points cannot fit degree {degree}")
    scale = max(abs(x) for x in xs) or 1.0
    scaled = [x / scale for x in xs]
    size = degree + 1
    matrix = [[sum(x ** (row + column) for x in scaled) for column in range(size)] for row in range(size)]
    vector = [sum(y * x ** row for x, y in zip(scaled, ys)) for row in range(size)]
    return [value / scale ** power for power, value in enumerate(solve(matrix, vector))]


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ValueError("points do not fix the fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [value - factor * lead for value, lead in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def polynomial(coefficients, x):
    return sum(value * x ** power for power, value in enumerate(coefficients))


def fit_channel(levels, held, frequencies):
    """Sampler and VCO polynomials of one channel about 1.20 V; returns the channel and the largest residuals."""
    for name, values in (("held level", held), ("frequency", frequencies)):
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"a {name} is not finite")
    inputs = [level - REFERENCE_V for level in levels]
    outputs = [value - REFERENCE_V for value in held]
    sampler = polyfit(inputs, outputs, SAMPLER_DEGREE)
    vco = polyfit(outputs, frequencies, VCO_DEGREE)
    if not vco[1] > 0:
        raise spice.SimulationError(f"VCO gain {vco[1]:.4g} Hz/V is not positive")
    channel = Channel(sampler_gain=sampler[1], pedestal_v=sampler[0], pedestal_curvature_per_v=sampler[2],
                      f0_hz=vco[0], k1_hz_per_v=vco[1], k2_hz_per_v2=vco[2], k3_hz_per_v3=vco[3],
                      k4_hz_per_v4=vco[4])
    held_residual = max(abs(polynomial(sampler, x) - y) for x, y in zip(inputs, outputs))
    vco_residual = max(abs(polynomial(vco, x) - y) for x, y in zip(outputs, frequencies))
    return channel, held_residual, vco_residual


def sampler_run(corner, folder, run=spice.run):
    """Aperture and feedthrough of both samplers, from the sampler bench's deck on the corner's cells.

    The aperture is the sampler bench's figure, so the model runs that deck as it stands rather than
    a ramp of its own.
    """
    body = SAMPLER_DECK.read_text().split("\n", 1)[1]
    text = f"* sampler\n.include {corner['SIGNOFF_HEADER']}\n.include {corner['SIGNOFF_NETLIST']}\n{body}"
    names = [f"{term}_{name}_{unit}" for name in ("a", "b") for term, unit in (("aperture", "ps"), ("feedthrough", "pct"))]
    figures = run(text, folder, "sampler", names)
    return {name: {"aperture_s": figures[f"aperture_{name}_ps"] * 1e-12,
                   "feedthrough": figures[f"feedthrough_{name}_pct"] / 100} for name in ("a", "b")}


def noise_run(corner, folder, run=spice.run):
    """Noise on hold_a integrated in track, with the rings stopped.

    KLU breaks .noise in ngspice, so this deck selects the sparse solver.
    """
    stem = "noise"
    analysis = (f"noise v(xafe.hold_a) vrail dec 20 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}\n"
                "setplot noise2\n"
                "echo \"onoise_total = $&onoise_total\"")
    text = deck(corner, stem, f"dc {NOISE_LEVEL} ac 1", f"{{vddq}}", analysis, running=False,
                options="\n.options sparse")
    figures = run(text, folder, stem, ["onoise_total"])
    sigma = figures["onoise_total"]
    if not 0 < sigma < 0.1:
        raise spice.SimulationError(f"integrated noise {sigma!r} V is not a small positive level")
    return sigma


def trim_runs(corner, folder, run=spice.run):
    """Channel B at the trim level at codes 8, 24 and 16 and at 16 with half, and B's slope there.

    Every run holds one level with the same timing, so that the differences between runs, the
    half step's 0.5 MHz among them, carry no settling of their own.
    """
    trims = {code: level_run(corner, folder, f"trim_c{code}", [TRIM_LEVEL], code=code, run=run)[0]
             for code in (*TRIM_CODES, CODE_MID)}
    halved = level_run(corner, folder, "trim_half", [TRIM_LEVEL], half=True, run=run)[0]
    low, high = (level_run(corner, folder, f"trim_slope_{round(level * 100)}", [level], run=run)[0]
                 for level in TRIM_SLOPE_LEVELS)
    return trims, halved, held_slope(low, high)


def held_slope(low, high):
    """Channel B's Hz per volt of its held level, between two rows of a level run."""
    rise = high["hold_b"] - low["hold_b"]
    if not abs(rise) > 1e-3:
        raise spice.SimulationError(f"held level moved {rise * 1e3:.3g} mV between {low['level']} and {high['level']} V")
    slope = (high["f_b"] - low["f_b"]) / rise
    if not slope > 0:
        raise spice.SimulationError(f"channel B's gain {slope:.4g} Hz/V at its held level is not positive")
    return slope


def trim_terms(trims, halved):
    """Channel B's Hz per trim code and for half, from the trim runs."""
    low, high = TRIM_CODES
    return (trims[high]["f_b"] - trims[low]["f_b"]) / (high - low), halved["f_b"] - trims[CODE_MID]["f_b"]


def fit(folder):
    """The model's parameters from every block run at the corner that signoff set, run in folder."""
    return measure(folder)[0]


def measure(folder, run=spice.run):
    """Block runs and their fit: the parameters and what each run read."""
    corner = spice.environment()
    folder = Path(folder)
    spice.write_spiceinit(folder)

    sampler = sampler_run(corner, folder, run)
    levels = level_run(corner, folder, "vco", VCO_LEVELS, run=run)
    trims, halved, trim_slope = trim_runs(corner, folder, run)
    ktc = noise_run(corner, folder, run)

    fitted = {}
    residuals = {}
    for name in ("a", "b"):
        channel, held_residual, vco_residual = fit_channel(
            [row["level"] for row in levels], [row[f"hold_{name}"] for row in levels],
            [row[f"f_{name}"] for row in levels])
        fitted[name] = channel
        residuals[name] = (held_residual, vco_residual)

    trim_step, half_step = trim_terms(trims, halved)
    parameters = Parameters(
        corner=corner["SIGNOFF_CORNER"], a=fitted["a"], b=fitted["b"],
        aperture_s=0.5 * (sampler["a"]["aperture_s"] + sampler["b"]["aperture_s"]),
        feedthrough=0.5 * (sampler["a"]["feedthrough"] + sampler["b"]["feedthrough"]),
        trim_step_hz=trim_step, half_step_hz=half_step, ktc_v=ktc)
    return parameters, {"sampler": sampler, "levels": levels, "trims": trims, "half": halved,
                        "residuals": residuals, "trim_slope_hz_per_v": trim_slope}
