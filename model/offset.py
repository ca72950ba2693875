"""Channel offset before and after the 4 us trim search, over the rail, one mismatch sample on transistors.

The search balances the channels with cal_lo and cal_hi selected together, so that each mux settles
between the two, in the middle of the rail's range. The rail levels go in through the cal_lo path.
"""

import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from model import calibration, sequencer, spice, waveform

CAL_LO = 1.12
CAL_HI = 1.28
CAL_MID = 1.20
MID = "mid"
RAIL = 1.20
RAIL_LEVELS = (1.08, 1.20, 1.32)
GAIN_STEP = 0.02
WINDOW_S = 4e-6

# each level's slope comes from one gain step to its partner on the cal_lo path
SLOPE_PARTNERS = {1.08: 1.10, 1.20: 1.22, 1.32: 1.30}

# Levels of the run at the picked code. The run opens on a partner, because B's trim current is
# still settling by a few 0.1 MHz 50 ns after the start, and partners take the large steps.
RAIL_RUN = (1.10, 1.08, 1.22, 1.20, 1.30, 1.32)

FIRST_SAMPLE_NS = 2.0
TRACK_NS = 10.0
SAMPLE_SETTLE_NS = 22.0
LEVEL_SETTLE_NS = 30.0
STEP_SETTLE_NS = 25.0
MEASURE_NS = 30.0
EDGE_NS = 0.1
MIN_PERIODS = 3
A_DRIFT = 2e-3

AFE = Path(__file__).resolve().parent.parent / "cells" / "bosc_afe.spice"

DECK = """* offset sample {stem}
.include {header}
.include {netlist}
.include {afe}

* supplies, levels and the selected path: cal_lo, or cal_lo with cal_hi
vq vddq 0 {{vddq}}
vd vdd 0 {{vdd}}
vrail rail_source 0 {rail}
rrail rail_source rail 5
vlo lo_source 0 pwl({level})
rlo lo_source cal_lo 50
vhi hi_source 0 {cal_hi}
rhi hi_source cal_hi 50
vselr sel_rail 0 0
vsell sel_lo 0 {{vdd}}
vselh sel_hi 0 {sel_hi}

* trim code from the logic
{code_sources}
vhalf half 0 pwl({half})

* rings start as reset is released at 1 ns
vrst rst_source 0 pwl(0 0 1n 0 1.1n {{vdd}})
rrst rst_source rst_n 50

* both channels sample on one clock
vsamp samp_source 0 pwl({samp})
rsamp samp_source samp 50

xafe rail cal_lo cal_hi samp samp sel_rail sel_lo sel_hi t0 t1 t2 t3 t4 half rst_n vco_a vco_b
+ vdd vddq 0 bosc_afe

* A 1 Tohm shunt on every node lets the operating point of some mismatch samples converge at
* slow_cold, where nodes held only by off devices leak next to nothing; without it ngspice
* falls back to a transient operating point. It draws 1 pA per volt.
.options rshunt={rshunt}

* The figures are differences between the channels. Against 5 ps steps at reltol 1e-4, the
* difference in each window of tt sample 15 was within 0.16 MHz at 20 ps and 1e-4, and within
* 0.11 MHz at 40 ps and 1e-3, which takes half the time (Offset bench, Step and tolerance).
.options reltol=1e-3
{nodeset}
.control
set num_threads=1
{analysis}
.endc
.end
"""

RSHUNT = 1e12

TRANSIENT = """set wr_singlescale
set wr_vecnames
save vco_a vco_b
tran 40p {stop_ns:.1f}n
wrdata {stem}.data v(vco_a) v(vco_b)"""

# Starting points for a run whose operating point ngspice reached only by its transient
# fallback: the same deck with a stronger shunt, solved alone. Newton must then converge on the
# deck itself from the node set, so the shunts never reach a result.
START_RSHUNTS = (1e10, 1e11)

OPERATING_POINT = """op
print all"""


def volts(level):
    """The input level of a point: a level on the cal_lo path, or MID for both calibration levels."""
    return CAL_MID if level == MID else level


def key(level):
    return MID if level == MID else round(level, 6)


@dataclass(frozen=True)
class Window:
    level: float
    half: bool
    start_ns: float
    end_ns: float


def settle_ns(step):
    """Settling after a level change; the V-to-I and mirrors settle with a time constant near 8 ns."""
    return STEP_SETTLE_NS if abs(step) <= GAIN_STEP + 1e-9 else LEVEL_SETTLE_NS


def schedule(points):
    """Measuring windows for (level, half) points in order, and the PWL corners of cal_lo, half and samp.

    Each point after the first tracks again and samples its level. Corner values are volts for the
    level, and shares of vdd (half) or vddq (samp).
    """
    if not points:
        raise ValueError("no points to measure")
    if any(level == MID for level, _ in points) and len(points) > 1:
        # the mid path has one level, and a run holds one path
        raise ValueError("a run on the mid path measures one point")
    level, half = points[0]
    if any(other != half for _, other in points):
        # each run holds half from its start, so the half step comes from two settled runs
        raise ValueError("half must hold through a run")
    level_pwl = [(0.0, CAL_LO if level == MID else level)]
    half_pwl, samp_pwl = [(0.0, int(half))], [(0.0, 1)]
    time = FIRST_SAMPLE_NS
    samp_pwl += [(time, 1), (time + EDGE_NS, 0)]
    time += EDGE_NS + SAMPLE_SETTLE_NS
    windows = []
    for number, (new_level, _) in enumerate(points):
        if number:
            samp_pwl += [(time, 0), (time + EDGE_NS, 1), (time + TRACK_NS, 1), (time + TRACK_NS + EDGE_NS, 0)]
            level_pwl += [(time, level), (time + EDGE_NS, new_level)]
            time += TRACK_NS + EDGE_NS + settle_ns(new_level - level)
        level = new_level
        windows.append(Window(level, bool(half), time, time + MEASURE_NS))
        time += MEASURE_NS
    return windows, {"level": level_pwl, "half": half_pwl, "samp": samp_pwl}


def rail_points(half=True):
    """The run at the picked code, half as the search left it."""
    return [(level, half) for level in RAIL_RUN]


def pwl(corners, scale=""):
    return " ".join(f"{time:.2f}n " + (f"{{{value}*{scale}}}" if scale else f"{value}") for time, value in corners)


def code_sources(code):
    if not 0 <= code < 1 << calibration.CODE_BITS:
        raise ValueError(f"trim code {code} outside 0 to {(1 << calibration.CODE_BITS) - 1}")
    return "\n".join(f"vt{bit} t{bit} 0 {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(calibration.CODE_BITS))


def deck(corner, stem, code, sources, stop_ns, mid=False, nodeset="", rshunt=RSHUNT, transient=True):
    analysis = TRANSIENT.format(stop_ns=stop_ns, stem=stem) if transient else OPERATING_POINT
    return DECK.format(
        stem=stem, header=corner["SIGNOFF_HEADER"], netlist=corner["SIGNOFF_NETLIST"], afe=AFE,
        rail=RAIL, cal_hi=CAL_HI, code_sources=code_sources(code), level=pwl(sources["level"]),
        sel_hi="{vdd}" if mid else "0",
        half=pwl(sources["half"], "vdd"), samp=pwl(sources["samp"], "vddq"),
        rshunt=f"{rshunt:g}", nodeset=f".include {nodeset}\n" if nodeset else "", analysis=analysis)


def read_waveforms(path):
    """Time and the two down-shifted VCO outputs from ngspice's wrdata file."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"simulation wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if number == 1 and words and not words[0][0].isdigit():
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise spice.SimulationError(f"{path.name} line {number} is not numbers: {line.strip()!r}") from None
        if len(row) != 3 or not all(math.isfinite(value) for value in row):
            raise spice.SimulationError(f"{path.name} line {number} needs time and two finite values: {line.strip()!r}")
        if rows and row[0] < rows[-1][0]:
            raise spice.SimulationError(f"{path.name} line {number}: time runs backwards")
        rows.append(row)
    if len(rows) < 3:
        raise spice.SimulationError(f"{path.name} holds {len(rows)} points")
    return [list(column) for column in zip(*rows)]


def frequency(crossings, start, end):
    """Mean frequency over the whole periods between start and end, at least MIN_PERIODS of them."""
    return waveform.frequency(crossings, start, end, MIN_PERIODS)


class Sample:
    """Both channels of one mismatch sample; every run has the same netlist, so the same draw."""

    def __init__(self, corner, run=spice.run, starting_point=spice.starting_point):
        self.corner = corner
        self.folder = Path(corner["SIGNOFF_DIR"])
        self.threshold = float(corner["SIGNOFF_VDD"]) / 2
        self.run = run
        self.starting_point = starting_point
        self.results = {}
        self.frequency_a = None
        self.largest_move = 0.0
        self.restarts = []

    def simulate(self, code, points):
        windows, sources = schedule(points)
        mid = points[0][0] == MID
        stem = f"offset_c{code}_h{int(points[0][1])}" + ("_mid" if mid else "")
        stop_ns = windows[-1].end_ns + 0.5
        try:
            self.run(deck(self.corner, stem, code, sources, stop_ns, mid), self.folder, stem, [])
        except spice.OperatingPointError as failure:
            self.restart(stem, code, sources, stop_ns, mid, failure)
        times, vco_a, vco_b = read_waveforms(self.folder / f"{stem}.data")
        rising_a = waveform.rising_crossings(times, vco_a, self.threshold)
        rising_b = waveform.rising_crossings(times, vco_b, self.threshold)
        for number, window in enumerate(windows):
            start, end = window.start_ns * 1e-9, window.end_ns * 1e-9
            pair = (frequency(rising_a, start, end), frequency(rising_b, start, end))
            self.results[code, key(window.level), window.half] = pair
            if mid:
                self.check_same_a(pair[0])

    def restart(self, stem, code, sources, stop_ns, mid, failure):
        """Run the deck again from a node set, taken from the deck solved with a stronger shunt."""
        errors = [str(failure)]
        for rshunt in START_RSHUNTS:
            start = f"{stem}_start_{rshunt:.0e}"
            try:
                voltages = self.starting_point(
                    deck(self.corner, start, code, sources, stop_ns, mid, rshunt=rshunt, transient=False),
                    self.folder, start)
                Path(self.folder, f"{stem}.nodeset").write_text(spice.nodeset(voltages))
                self.run(deck(self.corner, stem, code, sources, stop_ns, mid, nodeset=f"{stem}.nodeset"),
                         self.folder, stem, [])
            except spice.SimulationError as error:
                errors.append(str(error))
                continue
            self.restarts.append(stem)
            return
        raise spice.SimulationError("no operating point from zero or a node set: " + "; ".join(errors))

    def frequencies(self, code, half, level=MID):
        if (code, key(level), half) not in self.results:
            self.simulate(code, [(level, half)])
        return self.results[code, key(level), half]

    def check_same_a(self, frequency_hz):
        # A moves with B's code by a few 100 ppm through the bias, far less than another mismatch
        # draw. Only runs on the mid path are compared: each is one window that opens the run,
        # while a level reached by a step is still settling by about 0.1 %.
        if self.frequency_a is None:
            self.frequency_a = frequency_hz
        self.largest_move = max(self.largest_move, abs(frequency_hz / self.frequency_a - 1))
        if self.largest_move > A_DRIFT:
            raise spice.SimulationError(f"channel A moved between runs: {self.frequency_a:.6e} and {frequency_hz:.6e} Hz")


def local_slope(sample, code, half, level):
    """Mean of both channels' Hz per volt over the gain step from level to its partner.

    The search's level, with both calibration levels selected, takes the slope at 1.20 V on the
    cal_lo path.
    """
    level = volts(level)
    partner = SLOPE_PARTNERS[level]
    low_a, low_b = sample.frequencies(code, half, level)
    high_a, high_b = sample.frequencies(code, half, partner)
    slope = 0.5 * ((high_a - low_a) + (high_b - low_b)) / (partner - level)
    if not slope > 0:
        raise spice.SimulationError(f"channel gain {slope} Hz/V at {level} V is not positive")
    return slope


def difference(sample, code, half, level=MID):
    frequency_a, frequency_b = sample.frequencies(code, half, level)
    return frequency_b - frequency_a


def input_referred(sample, code, half, level, slope):
    return difference(sample, code, half, level) / slope


def gain_mismatch(sample, code, half):
    """B's gain less A's in percent of their mean, over the rail from its lowest to its highest level."""
    low, high = min(RAIL_LEVELS), max(RAIL_LEVELS)
    low_a, low_b = sample.frequencies(code, half, low)
    high_a, high_b = sample.frequencies(code, half, high)
    gain_a, gain_b = high_a - low_a, high_b - low_b
    if not (gain_a > 0 and gain_b > 0):
        raise spice.SimulationError(f"a channel's frequency falls from {low} to {high} V")
    return 200 * (gain_b - gain_a) / (gain_b + gain_a)


def worst(offsets):
    """The offset of largest magnitude, with its sign."""
    if not offsets:
        raise ValueError("no offsets to compare")
    return max(offsets, key=abs)


def check_rtl(sample, phases, code, half, trace):
    """The sequencer RTL in Icarus must visit the same codes and pick the same code and half.

    It sees the frequencies that the search measured, and nothing else, so a code that the search
    did not visit stops it.
    """
    entries = {("mid", visited, False): (sample.frequency_a, sample.frequency_a + difference(sample, visited, False))
               for visited, _, _ in trace}
    folder = Path(sample.folder, "sequencer")
    try:
        result = sequencer.run(entries, phases, folder)
    except sequencer.Unmeasured as unmeasured:
        raise spice.SimulationError(f"the search and the sequencer RTL part: {unmeasured}") from None
    visited = [(item.code, item.count_a, item.count_b) for item in result.conversions]
    if (result.code, result.half) != (code, half) or visited != trace:
        raise spice.SimulationError(
            f"the sequencer RTL picked code {result.code} half {int(result.half)} through {visited}, "
            f"the search code {code} half {int(half)} through {trace}")


def measure(sample, seed):
    """The sequencer's search on one sample; returns the figures by name and the search's conversions."""
    sample.simulate(calibration.CODE_MID, [(MID, False)])

    # B's ring moves A slightly through the shared bias, so B is counted as the difference of one run
    generator = random.Random(seed)
    phases = []

    def next_phases():
        phases.append((generator.random(), generator.random()))
        return phases[-1]

    code, half, trace = calibration.search(
        lambda: sample.frequency_a,
        lambda visited, half: sample.frequency_a + difference(sample, visited, half),
        WINDOW_S, next_phases)
    check_rtl(sample, phases, code, half, trace)

    # the picked code and half, as from conversion 6 on, at every level in one run
    sample.simulate(code, rail_points(half))
    slopes = {level: local_slope(sample, code, half, level) for level in SLOPE_PARTNERS}
    slopes[MID] = slopes[CAL_MID]
    offsets = {level: input_referred(sample, code, half, level, slopes[level]) for level in slopes}
    rail = worst([offsets[level] for level in RAIL_LEVELS])

    untrimmed = input_referred(sample, calibration.CODE_MID, False, MID, slopes[MID])
    half_step = (input_referred(sample, code, True, MID, slopes[MID])
                 - input_referred(sample, code, False, MID, slopes[MID]))
    mismatch = gain_mismatch(sample, code, half)
    figures = {
        "trim_code": code,
        "trim_half": int(half),
        "offset_mv": abs(rail) * 1e3,
        "offset_low_mv": offsets[1.08] * 1e3,
        "offset_mid_mv": offsets[1.20] * 1e3,
        "offset_high_mv": offsets[1.32] * 1e3,
        "offset_cal_mv": abs(offsets[MID]) * 1e3,
        "residual_mv": offsets[MID] * 1e3,
        "gain_mismatch_pct": mismatch,
        "gain_mismatch_abs_pct": abs(mismatch),
        "offset_untrimmed_mv": abs(untrimmed) * 1e3,
        "untrimmed_signed_mv": untrimmed * 1e3,
        "half_step_mv": half_step * 1e3,
        "kvco_mhz_per_v": slopes[MID] / 1e6,
        "kvco_high_mhz_per_v": slopes[1.32] / 1e6,
        "f_a_mhz": sample.frequency_a / 1e6,
        "a_moved_ppm": sample.largest_move * 1e6,
        "restarts": len(sample.restarts),
    }
    return figures, trace


def main():
    corner = spice.environment()
    seed = int(corner["SIGNOFF_SEED"] or 1)
    spice.write_spiceinit(corner["SIGNOFF_DIR"])

    sample = Sample(corner)
    figures, trace = measure(sample, seed)
    for stem in sample.restarts:
        print(f"{stem}: operating point from a node set (Newton from zero fell back on a transient)")
    print("sequencer RTL in Icarus: same conversions, code and half as the search")
    for number, (visited, count_a, count_b) in enumerate(trace, 1):
        print(f"conversion {number}: code {visited:2d} count_a {count_a} count_b {count_b}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
