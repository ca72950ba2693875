"""Count files: one skew's sample pairs with the calibration that converts them."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from estimator.conversion import FoldError, Transfer

HEADER_KEYS = ("window_s", "period_s", "skew_s", "cal_lo_v", "cal_hi_v",
               "lo_a", "hi_a", "lo_b", "hi_b", "curvature_a", "curvature_b")
COLUMNS = ("time_s", "count_a", "count_b")
COLUMN_LINE = len(HEADER_KEYS) + 1
FIRST_SAMPLE_LINE = COLUMN_LINE + 1
COUNT_LIMIT = (1 << 12) - 1

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
COUNT = re.compile(r"[0-9]+")


class CountFileError(ValueError):
    pass


@dataclass(frozen=True)
class Header:
    window_s: float
    period_s: float
    skew_s: float
    cal_lo_v: float
    cal_hi_v: float
    lo_a: float
    hi_a: float
    lo_b: float
    hi_b: float
    curvature_a: float
    curvature_b: float

    def transfer(self, channel):
        if channel not in ("a", "b"):
            raise ValueError(f"no channel {channel!r}")
        return Transfer(self.cal_lo_v, self.cal_hi_v, getattr(self, f"lo_{channel}"),
                        getattr(self, f"hi_{channel}"), getattr(self, f"curvature_{channel}"))


def header_problem(values, key):
    """What is wrong with the value just read for key, given the keys before it; None if nothing."""
    value = values[key]
    if not math.isfinite(value):
        return f"{key} is not finite"
    if key in ("window_s", "period_s") and not value > 0:
        return f"{key} must be above zero"
    if key == "skew_s" and not 0 <= value < values["period_s"]:
        return f"skew_s {value} lies outside [0, period_s): channel b samples after a, within one noise cycle"
    if key == "cal_hi_v" and not value > values["cal_lo_v"]:
        return f"cal_hi_v {value} is not above cal_lo_v {values['cal_lo_v']}"
    if key in ("lo_a", "lo_b") and value < 0:
        return f"{key} is negative"
    if key in ("hi_a", "hi_b") and not value > values["lo_" + key[-1]]:
        return f"{key} {value} is not above lo_{key[-1]} {values['lo_' + key[-1]]}"
    if key.startswith("curvature_"):
        channel = key[-1]
        try:
            Transfer(values["cal_lo_v"], values["cal_hi_v"], values[f"lo_{channel}"], values[f"hi_{channel}"], value)
        except ValueError as failure:
            return f"channel {channel}: {failure}"
    return None


@dataclass(frozen=True, eq=False)
class CountFile:
    """A count file's header and samples; sample i stands on line FIRST_SAMPLE_LINE + i."""

    path: str
    header: Header
    times_s: np.ndarray
    counts_a: np.ndarray
    counts_b: np.ndarray

    def __post_init__(self):
        lengths = {len(self.times_s), len(self.counts_a), len(self.counts_b)}
        if len(lengths) != 1:
            raise CountFileError(f"{self.path}: time and count columns differ in length")
        if not len(self.times_s):
            raise CountFileError(f"{self.path}: no samples")
        outside = np.flatnonzero(~((self.times_s >= 0) & (self.times_s < self.header.period_s)))
        if len(outside):
            raise CountFileError(f"{self.path}, line {self.line(outside[0])}: sample time outside the noise cycle")

    @staticmethod
    def line(index):
        return FIRST_SAMPLE_LINE + int(index)

    def volts(self, channel):
        counts = self.counts_a if channel == "a" else self.counts_b
        try:
            return self.header.transfer(channel).volts(counts)
        except FoldError as failure:
            raise CountFileError(f"{self.path}, line {self.line(failure.index)}: channel {channel}: {failure}") from None


def fail(path, number, problem):
    raise CountFileError(f"{path}, line {number}: {problem}")


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="ascii")
    except OSError as failure:
        raise CountFileError(f"{path}: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise CountFileError(f"{path}: not an ASCII text file") from None
    if not text:
        fail(path, 1, f"the file is empty, expected {HEADER_KEYS[0]}")
    lines = text.split("\n")
    if lines[-1]:
        # a file cut short ends inside a line, whose last number may still look valid
        fail(path, len(lines), "no line end, the file is truncated")
    lines.pop()

    # header
    values = {}
    for number, key in enumerate(HEADER_KEYS, 1):
        if number > len(lines):
            fail(path, number, f"the file ends before {key}")
        words = lines[number - 1].split()
        if len(words) != 2 or words[0] != key:
            fail(path, number, f"expected '{key} VALUE', found {lines[number - 1]!r}")
        if not NUMBER.fullmatch(words[1]):
            fail(path, number, f"{key} is not a number: {words[1]!r}")
        values[key] = float(words[1])
        problem = header_problem(values, key)
        if problem:
            fail(path, number, problem)
    header = Header(**values)

    if len(lines) < COLUMN_LINE:
        fail(path, COLUMN_LINE, f"the file ends before the column line '{' '.join(COLUMNS)}'")
    if tuple(lines[COLUMN_LINE - 1].split()) != COLUMNS:
        fail(path, COLUMN_LINE, f"expected the columns '{' '.join(COLUMNS)}', found {lines[COLUMN_LINE - 1]!r}")
    if len(lines) < FIRST_SAMPLE_LINE:
        fail(path, FIRST_SAMPLE_LINE, "no samples after the column line")

    # samples
    times, counts_a, counts_b = [], [], []
    for number, line in enumerate(lines[FIRST_SAMPLE_LINE - 1:], FIRST_SAMPLE_LINE):
        words = line.split()
        if len(words) != len(COLUMNS):
            fail(path, number, f"expected {len(COLUMNS)} columns ({' '.join(COLUMNS)}), found {len(words)}")
        time_word, count_words = words[0], words[1:]
        if not NUMBER.fullmatch(time_word):
            fail(path, number, f"time_s is not a number: {time_word!r}")
        time = float(time_word)
        if not 0 <= time < header.period_s:
            fail(path, number, f"sample time {time_word} s lies outside the noise cycle [0, {header.period_s!r})")
        for name, word in zip(COLUMNS[1:], count_words):
            if not COUNT.fullmatch(word):
                fail(path, number, f"{name} is not a whole count: {word!r}")
            if int(word) > COUNT_LIMIT:
                fail(path, number, f"{name} {word} exceeds the 12-bit counter")
        times.append(time)
        counts_a.append(int(count_words[0]))
        counts_b.append(int(count_words[1]))

    return CountFile(str(path), header, np.array(times), np.array(counts_a), np.array(counts_b))


def write(path, header, times_s, counts_a, counts_b):
    counts = CountFile(str(path), header, np.asarray(times_s, dtype=float),
                       np.asarray(counts_a), np.asarray(counts_b))
    for name, column in (("count_a", counts.counts_a), ("count_b", counts.counts_b)):
        if not np.issubdtype(column.dtype, np.integer) or column.min() < 0 or column.max() > COUNT_LIMIT:
            raise CountFileError(f"{path}: {name} must be whole counts from 0 to {COUNT_LIMIT}")

    lines = [f"{key} {float(getattr(header, key))!r}" for key in HEADER_KEYS]
    lines.append(" ".join(COLUMNS))
    lines += [f"{float(time)!r} {int(a)} {int(b)}"
              for time, a, b in zip(counts.times_s, counts.counts_a, counts.counts_b)]
    Path(path).write_text("\n".join(lines) + "\n", encoding="ascii")
    return counts
