"""Draws the datasheet's plots from the run folders of a `signoff run` of signoff/bosc.toml.

Usage: python doc/plots.py [RUNS]   (RUNS defaults to build/signoff/bosc/spec)
"""

import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from estimator import autocovariance, countfile, psd_bench, spectrum  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DOC = Path(__file__).resolve().parent


class MissingRun(RuntimeError):
    pass


def need(path):
    path = Path(path)
    if not path.exists():
        raise MissingRun(f"no {path}")
    return path


def figures(log):
    found = {}
    for line in need(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def columns(path):
    rows = [[float(word) for word in line.split()] for line in need(path).read_text().splitlines()
            if line.strip() and line.split()[0][0] in "0123456789-+."]
    if len(rows) < 2:
        raise MissingRun(f"{path} holds no curve")
    return [list(column) for column in zip(*rows)]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=110)
    plt.close(figure)
    print(f"wrote doc/{name}")


def vco_transfer(runs):
    figure, (frequency, error) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True,
                                              gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        content = json.loads(need(runs / "model" / corner / "model.json").read_text())
        chain = content["chain"]
        levels = [row["level_v"] for row in chain]
        for channel, style in (("a", "-"), ("b", "--")):
            frequency.plot(levels, [row[f"transistor_{channel}_hz"] / 1e6 for row in chain], "o",
                           color=COLOURS[corner], markersize=3, fillstyle="none" if channel == "b" else "full")
            frequency.plot(levels, [row[f"model_{channel}_hz"] / 1e6 for row in chain], style,
                           color=COLOURS[corner], linewidth=0.8,
                           label=f"{corner} {channel.upper()}")
            error.plot(levels, [row[f"error_{channel}_counts"] for row in chain], style + "o",
                       color=COLOURS[corner], markersize=3, linewidth=0.8)
    frequency.set_ylabel("VCO frequency (MHz)")
    frequency.legend(fontsize=7, ncol=3)
    frequency.grid(alpha=0.3)
    error.axhline(1, color="grey", linewidth=0.6)
    error.axhline(-1, color="grey", linewidth=0.6)
    error.set_xlabel("input at the mux (V)")
    error.set_ylabel("model - transistors\n(counts at 1 us)")
    error.grid(alpha=0.3)
    frequency.set_title("VCO frequency against input, extracted core (dots) and model (lines)", fontsize=9)
    save(figure, "vco_transfer.png")


def tracking(runs):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        for level, style in (("1.08", "-"), ("1.32", ":")):
            hertz, gain = columns(runs / "tracking" / corner / f"tracking_{level}")
            axis.semilogx([value / 1e9 for value in hertz], [value - gain[0] for value in gain], style,
                          color=COLOURS[corner], label=f"{corner}, rail {level} V")
    axis.axhline(-3, color="grey", linewidth=0.6)
    axis.axvline(1, color="grey", linewidth=0.6)
    axis.set_xlim(0.01, 20)
    axis.set_ylim(-12, 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("hold_a over rail (dB)")
    axis.set_title("Tracking response from the 5 ohm source, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3, which="both")
    save(figure, "tracking.png")


def offset(runs):
    samples = sorted((runs / "offset").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise MissingRun(f"no offset samples in {runs / 'offset'}")
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for number, folder in enumerate(samples, 1):
        found = figures(folder / "command.log")
        axis.plot(number, found["untrimmed_signed_mv"], "x", color="grey",
                  label="before trim, 1.20 V" if number == 1 else None)
        for name, colour, label in (("offset_low_mv", "tab:blue", "after trim, 1.08 V"),
                                    ("offset_mid_mv", "tab:green", "after trim, 1.20 V"),
                                    ("offset_high_mv", "tab:red", "after trim, 1.32 V")):
            axis.plot(number, found[name], "o", color=colour, markersize=4, label=label if number == 1 else None)
    for limit in (5, -5):
        axis.axhline(limit, color="grey", linewidth=0.6)
    axis.set_xticks(range(1, len(samples) + 1))
    axis.set_xlabel("mismatch sample (seed)")
    axis.set_ylabel("offset, input-referred (mV)")
    axis.set_title("Channel offset before and after the 4 us trim, tt, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "offset_trim.png")


def psd(runs):
    paths = sorted((runs / "psd" / "tt").glob("psd_skew_*.counts"))
    if not paths:
        raise MissingRun(f"no count files in {runs / 'psd' / 'tt'}")
    found = autocovariance.over_lag([countfile.read(path) for path in paths], psd_bench.BINS)
    lines = spectrum.lines(found.lags_s, found.average, psd_bench.PERIOD_S)
    harmonics = range(1, 16)
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    recovered = [10 * math.log10(max(lines.line(harmonic), 1e-16)) for harmonic in harmonics]
    expected = [10 * math.log10(psd_bench.expected_power(harmonic)) if harmonic % 2 else None for harmonic in harmonics]
    frequencies = [harmonic * psd_bench.FUNDAMENTAL_HZ / 1e6 for harmonic in harmonics]
    axis.plot(frequencies, recovered, "o", color="tab:blue", label="recovered from the model's counts")
    axis.plot([f for f, level in zip(frequencies, expected) if level is not None],
              [level for level in expected if level is not None], "_", color="black", markersize=14,
              label="square wave's lines")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("line power (dB V^2)")
    axis.set_ylim(-100, -30)
    axis.set_title("Recovered spectrum of a 32 MHz square wave of 20 mV on the rail, model, tt", fontsize=9)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "psd_square.png")


def main(arguments):
    runs = Path(arguments[0] if arguments else "build/signoff/bosc/spec")
    for plot in (vco_transfer, tracking, offset, psd):
        plot(runs)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MissingRun, KeyError, ValueError) as failure:
        print(f"plots failed: {failure!r}", file=sys.stderr)
        sys.exit(1)
