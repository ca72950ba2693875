"""Both channels from the rail to their counts, one conversion a sampling instant."""

import math
import random

from model import counter, noise, sampler, sequencer, vco

CAL_LO = 1.12
CAL_HI = 1.28

# The sequencer opens the window one 100 MHz clock cycle after the later sampling edge.
START_DELAY_S = 10e-9


class Streams:
    """Seeded generators for the ring phases and the kT/C draws, apart so that neither shifts the other."""

    def __init__(self, seed):
        self.phases = random.Random(f"phase {seed}")
        self.noise = random.Random(f"noise {seed}")

    def phase(self):
        return self.phases.random()


def convert(parameters, rail, edge_a, edge_b, window_s, streams, code, half, offset_v, gain_error, rail_mean=None):
    start = max(edge_a, edge_b) + START_DELAY_S
    rail_b = lambda time: rail(time) + offset_v
    mean_b = None if rail_mean is None else (lambda begin, end: rail_mean(begin, end) + offset_v)

    held_a = (sampler.held(parameters, parameters.a, rail, edge_a, start, window_s, rail_mean)
              + noise.held_noise(parameters, streams.noise))
    held_b = (sampler.held(parameters, parameters.b, rail_b, edge_b, start, window_s, mean_b)
              + noise.held_noise(parameters, streams.noise))

    frequency_a = vco.frequency(parameters.a, held_a)
    frequency_b = vco.frequency(parameters.b, held_b, gain_error) + vco.trim(parameters, code, half)

    return (counter.count(frequency_a, window_s, streams.phase()),
            counter.count(frequency_b, window_s, streams.phase()))


def convert_pairs(parameters, rail, times_s, skew_s, window_s, seed, code=16, half=True, offset_v=0.0,
                  gain_error=0.0, rail_mean=None):
    """(count_a, count_b) for each sampling instant of A; B samples skew_s later.

    rail_mean(start, end) gives the rail's mean over a window in closed form; without it the mean
    is summed from the rail at 0.5 ns steps.
    """
    streams = Streams(seed)
    return [convert(parameters, rail, time, time + skew_s, window_s, streams, code, half, offset_v, gain_error,
                    rail_mean)
            for time in times_s]


def two_point_records(parameters, window_s, seed, code=16, half=True, offset_v=0.0, gain_error=0.0):
    """The sequencer's records at cal_lo and cal_hi."""
    streams = Streams(seed)
    records = {}
    for name, level in (("lo", CAL_LO), ("hi", CAL_HI)):
        count_a, count_b = convert(parameters, lambda time, level=level: level, 0.0, 0.0, window_s, streams,
                                   code, half, offset_v, gain_error, lambda begin, end, level=level: level)
        records[f"{name}_a"], records[f"{name}_b"] = count_a, count_b
    return records


LEVELS = {"mid": 0.5 * (CAL_LO + CAL_HI), "lo": CAL_LO, "hi": CAL_HI}


def calibration_frequencies(parameters, offset_v=0.0, gain_error=0.0):
    """frequencies(select, code, half) -> (f_a, f_b) with the mux on cal_lo, cal_hi or both (mid)."""
    def frequencies(select, code, half):
        level = LEVELS[select]
        frequency_a = vco.frequency(parameters.a, sampler.sampled(parameters.a, level))
        frequency_b = (vco.frequency(parameters.b, sampler.sampled(parameters.b, level + offset_v), gain_error)
                       + vco.trim(parameters, code, half))
        return frequency_a, frequency_b
    return frequencies


def input_slope(parameters, select="mid", delta_v=1e-3):
    """Channel B's Hz per volt at its mux input, about a calibration level."""
    level = LEVELS[select]
    rise = [vco.frequency(parameters.b, sampler.sampled(parameters.b, level + sign * delta_v)) for sign in (-1, 1)]
    slope = (rise[1] - rise[0]) / (2 * delta_v)
    if not slope > 0:
        raise ValueError(f"channel B's gain {slope} Hz/V at {level} V is not positive")
    return slope


def calibrate(parameters, folder, seed, window_s=4e-6, fast=False, offset_v=0.0, gain_error=0.0):
    """The start-up calibration: the sequencer RTL in Icarus on the model's frequencies.

    With both calibration levels selected each mux settles between them. Returns the sequencer's
    Result, with the picked code, half and the two-point records.
    """
    frequencies = calibration_frequencies(parameters, offset_v, gain_error)
    if not math.isclose(window_s, 200e-9 if fast else 4e-6):
        raise ValueError(f"the sequencer's start-up window is {'200 ns' if fast else '4 us'}, not {window_s} s")
    phases = Streams(seed)
    return sequencer.calibrate(frequencies, [(phases.phase(), phases.phase()) for _ in range(7)], folder, fast)
