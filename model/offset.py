"""Channel offset before and after the 4 us trim search, one mismatch sample.

Both channels run on transistors from the mux input at cal_lo to the VCO
frequency, pedestal included. Channel B is simulated at each code that the
search visits, and the search itself is the sequencer's, with a random ring
phase for every count.
"""

import random
import sys
from pathlib import Path

from model import calibration, spice

CAL_LO = 1.12
CAL_HI = 1.28
GAIN_STEP = 0.02
WINDOW_S = 4e-6
SAMPLE_TIME = 20e-9
PERIODS = 20

DECK = """* offset sample
.include {header}
.include {netlist}
.param vin={vin} code={code} half={half}
.csparam vq={{vddq}}

* supplies and levels
vq vddq 0 {{vddq}}
vd vdd 0 {{vdd}}
vrail rail_source 0 1.2
rrail rail_source rail 5
vlo lo_source 0 {{vin}}
rlo lo_source cal_lo 5
vhi hi_source 0 {cal_hi}
rhi hi_source cal_hi 5

* selects from the level shifters, cal_lo chosen
vselr sel_rail_in 0 0
vsell sel_lo_in 0 {{vdd}}
vselh sel_hi_in 0 0
xlur sel_rail_in sel_rail sel_rail_b vdd vddq 0 bosc_levelup
xlul sel_lo_in sel_lo sel_lo_b vdd vddq 0 bosc_levelup
xluh sel_hi_in sel_hi sel_hi_b vdd vddq 0 bosc_levelup

* both channels
xmuxa rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_a vddq 0 bosc_mux
xmuxb rail cal_lo cal_hi sel_rail sel_rail_b sel_lo sel_lo_b sel_hi sel_hi_b in_b vddq 0 bosc_mux
xdut in_a in_b samp samp hold_a hold_b vctl_a vctl_b itrim_b osc_a osc_b vbp vddq 0 bosc_core
xfa hold_a vctl_a vbp vddq 0 bosc_follower
xfb hold_b vctl_b vbp vddq 0 bosc_follower
xbias vbp vbn vddq 0 bosc_bias
xdac t0 t1 t2 t3 t4 th itrim_b vbp vbn vddq 0 bosc_trimdac
xdsa osc_a vco_a vdd 0 bosc_downshift
xdsb osc_b vco_b vdd 0 bosc_downshift

* trim code from the logic
{code_sources}

* sampling clock, falling edge at {sample_ns} ns
vsamp samp_source 0 pwl(0 {{vddq}} {sample_ns}n {{vddq}} {edge_ns}n 0)
rsamp samp_source samp 50

.tran 10p {stop_ns}n
.control
run
meas tran period_a trig v(osc_a) val=$&vq/2 rise=1 td={measure_ns}n targ v(osc_a) val=$&vq/2 rise={last} td={measure_ns}n
meas tran period_b trig v(osc_b) val=$&vq/2 rise=1 td={measure_ns}n targ v(osc_b) val=$&vq/2 rise={last} td={measure_ns}n
let fa = {periods}/period_a
let fb = {periods}/period_b
echo "fa_hz = $&fa"
echo "fb_hz = $&fb"
.endc
.end
"""


def code_sources(code, half):
    lines = []
    for bit in range(calibration.CODE_BITS):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vt{bit} t{bit} 0 {level}")
    lines.append(f"vth th 0 {'{vdd}' if half else '0'}")
    return "\n".join(lines)


def deck(corner, vin, code, half):
    sample_ns = SAMPLE_TIME * 1e9
    measure_ns = sample_ns + 20
    return DECK.format(
        header=corner["SIGNOFF_HEADER"], netlist=corner["SIGNOFF_NETLIST"], vin=vin, code=code, half=int(half),
        cal_hi=CAL_HI, code_sources=code_sources(code, half), sample_ns=sample_ns, edge_ns=sample_ns + 0.1,
        measure_ns=measure_ns, stop_ns=measure_ns + 100, last=PERIODS + 1, periods=PERIODS)


class Sample:
    """One mismatch sample on transistors; every run reuses the same netlist and seed."""

    def __init__(self, corner):
        self.corner = corner
        self.folder = Path(corner["SIGNOFF_DIR"])
        self.runs = {}
        self.frequency_a = None

    def frequencies(self, vin, code, half):
        key = (vin, code, half)
        if key not in self.runs:
            stem = f"offset_v{vin * 1000:.0f}_c{code}_h{int(half)}"
            figures = spice.run(deck(self.corner, vin, code, half), self.folder, stem, ["fa_hz", "fb_hz"])
            self.runs[key] = (figures["fa_hz"], figures["fb_hz"])
            if vin == CAL_LO:
                self.check_same_a(figures["fa_hz"])
        return self.runs[key]

    def check_same_a(self, frequency):
        # channel a never changes between runs, so a moved frequency means a moved mismatch draw
        if self.frequency_a is None:
            self.frequency_a = frequency
        elif abs(frequency - self.frequency_a) > 1e-6 * self.frequency_a:
            raise spice.SimulationError(f"channel A moved between runs: {self.frequency_a} and {frequency} Hz")


def input_referred(sample, code, half, gain_hz_per_v):
    frequency_a, frequency_b = sample.frequencies(CAL_LO, code, half)
    return (frequency_b - frequency_a) / gain_hz_per_v


def main():
    corner = spice.environment()
    seed = int(corner["SIGNOFF_SEED"] or 1)
    spice.write_spiceinit(corner["SIGNOFF_DIR"])
    sample = Sample(corner)

    # gain of each channel at cal_lo
    low_a, low_b = sample.frequencies(CAL_LO, calibration.CODE_MID, False)
    high_a, high_b = sample.frequencies(CAL_LO + GAIN_STEP, calibration.CODE_MID, False)
    gain = 0.5 * ((high_a - low_a) + (high_b - low_b)) / GAIN_STEP
    if gain <= 0:
        raise spice.SimulationError(f"channel gain {gain} Hz/V is not positive")

    # the sequencer's search at 4 us
    phases = random.Random(seed)
    code, trace = calibration.search(
        lambda: sample.frequencies(CAL_LO, calibration.CODE_MID, False)[0],
        lambda code, half: sample.frequencies(CAL_LO, code, half)[1],
        WINDOW_S, lambda: (phases.random(), phases.random()))

    untrimmed = input_referred(sample, calibration.CODE_MID, False, gain)
    residual = input_referred(sample, code, True, gain)
    for number, (visited, count_a, count_b) in enumerate(trace, 1):
        print(f"conversion {number}: code {visited:2d} count_a {count_a} count_b {count_b}")
    print(f"kvco_mhz_per_v = {gain / 1e6:.2f}")
    print(f"trim_code = {code}")
    print(f"offset_untrimmed_mv = {abs(untrimmed) * 1e3:.3f}")
    print(f"untrimmed_signed_mv = {untrimmed * 1e3:.3f}")
    print(f"residual_mv = {residual * 1e3:.3f}")
    print(f"offset_mv = {abs(residual) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
