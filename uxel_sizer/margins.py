# ----------------------------------------------------------------------------
# margins.py    Swing, noise margin and write margin measures
# ----------------------------------------------------------------------------
"""Figures of the dc, flip and capture benches, from the files that their decks write.

A transfer curve is read in the order of its sweep and measured in the order
of rising input. Unity-gain points are found on the slope between neighbouring
points, taken at the middle of each step and interpolated where |slope|
passes 1. Every reader fails on a missing point or an unparsed line.
"""

from dataclasses import dataclass
from pathlib import Path

from .spice import SimulationError, read_columns

NO_FIGURE = -100.0


class BenchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_sweep(path, outputs, vdd, step, rising):
    """Input and output columns of one dc sweep, checked point by point.

    The input must run from 0 to vdd (or back) in steps of exactly step volts.
    Returns (inputs, {output: values}) in the order of the file.
    """
    names = ["v-sweep"] + [f"v({net})" for net in outputs]
    try:
        columns = read_columns(path, names)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    inputs = columns["v-sweep"]
    count = round(vdd / step) + 1
    if len(inputs) != count:
        raise BenchError(f"{path}: {len(inputs)} sweep points where 0 to {vdd:g} V in "
                         f"{step * 1000:g} mV steps gives {count}")
    start, sign = (0.0, 1) if rising else (vdd, -1)
    for index, value in enumerate(inputs):
        expected = start + sign * index * step
        if abs(value - expected) > step / 100:
            raise BenchError(f"{path}: point {index + 1} is at {value:g} V, expected {expected:g} V")
    return inputs, {net: columns[f"v({net})"] for net in outputs}


# ----------------------------------------------------------------------------
# Transfer curve
# ----------------------------------------------------------------------------

@dataclass
class Transfer:
    vol: float
    voh: float
    vil: float
    vih: float
    vdd: float

    @property
    def swing_pct(self):
        return 100 * (self.voh - self.vol) / self.vdd

    @property
    def nm_low(self):
        return self.vil - self.vol

    @property
    def nm_high(self):
        return self.voh - self.vih

    @property
    def nm_pct(self):
        return 100 * min(self.nm_low, self.nm_high) / self.vdd


def _ordered(inputs, outputs):
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise BenchError("a transfer curve needs matching input and output lists of three or more points")
    pairs = sorted(zip(inputs, outputs))
    for (x0, _), (x1, _) in zip(pairs, pairs[1:]):
        if x1 <= x0:
            raise BenchError(f"the transfer curve holds the input {x0:g} V twice")
    return pairs


def unity_gain_points(inputs, outputs):
    """(VIL, VIH): the lowest and highest inputs at which |dVout/dVin| is 1.

    Fails when the slope never reaches 1, as on a rail that does not switch.
    """
    pairs = _ordered(inputs, outputs)
    middles = [(x0 + x1) / 2 for (x0, _), (x1, _) in zip(pairs, pairs[1:])]
    slopes = [abs((y1 - y0) / (x1 - x0)) for (x0, y0), (x1, y1) in zip(pairs, pairs[1:])]
    steep = [index for index, slope in enumerate(slopes) if slope >= 1]
    if not steep:
        raise BenchError(f"the slope never reaches 1 (largest {max(slopes):.3g})")

    def between(inner, outer):
        a, b = slopes[outer], slopes[inner]
        return middles[outer] + (1 - a) / (b - a) * (middles[inner] - middles[outer])

    first, last = steep[0], steep[-1]
    low = middles[first] if first == 0 else between(first, first - 1)
    high = middles[last] if last == len(slopes) - 1 else between(last, last + 1)
    return low, high


def transfer(inputs, outputs, vdd, high_at_top):
    """Levels and unity-gain points of one rail.

    high_at_top says whether the rail should be high at the top of the sweep;
    VOH and VOL are read at the end where the rail should sit, so a rail that
    switches the wrong way gives a negative swing.
    """
    pairs = _ordered(inputs, outputs)
    bottom, top = pairs[0][1], pairs[-1][1]
    voh, vol = (top, bottom) if high_at_top else (bottom, top)
    vil, vih = unity_gain_points(inputs, outputs)
    return Transfer(vol, voh, vil, vih, vdd)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def least(figures):
    """(key, value) of the smallest value; the first listed wins a tie."""
    items = list(figures.items()) if isinstance(figures, dict) else list(figures)
    if not items:
        raise BenchError("no figures to pick the worst from")
    worst = items[0]
    for item in items[1:]:
        if item[1] < worst[1]:
            worst = item
    return worst


# ----------------------------------------------------------------------------
# Tie levels
# ----------------------------------------------------------------------------

def read_tie(path):
    """(V(Y), V(Y_N)) from the one line that the tie's operating point writes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no tie output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 1 or len(lines[0].split()) != 2:
        raise BenchError(f"{path}: expected one line V(Y) V(Y_N), found {len(lines)} lines")
    try:
        high, low = (float(word) for word in lines[0].split())
    except ValueError:
        raise BenchError(f"{path}: {lines[0]!r} holds a level that is not a number") from None
    return high, low


def tie_swing_pct(high, low, vdd):
    return 100 * (high - low) / vdd


# ----------------------------------------------------------------------------
# Flip levels
# ----------------------------------------------------------------------------

@dataclass
class FlipLevel:
    key: str
    flipped: bool     # at the full level
    level: float      # lowest level seen to flip
    below: float      # highest level seen not to flip

    def margin_pct(self, vdd):
        if not self.flipped:
            return NO_FIGURE
        return 100 * (vdd - self.level) / vdd


def _read_levels(path, keys, flags, what):
    """(key, flags, level, below) of each key from a search's output, one line a case.

    A line holds the key, one 0 or 1 for each name in flags, and two levels.
    The file must list exactly the keys given.
    """
    path = Path(path)
    layout = " ".join(["KEY", *flags, "LEVEL", "BELOW"])
    if not path.is_file():
        raise BenchError(f"no {what} search output {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(flags) + 3 or any(word not in ("0", "1") for word in words[1:-2]):
            raise BenchError(f"{path}:{number}: {line!r} is not {layout}")
        try:
            level, below = float(words[-2]), float(words[-1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {line!r} holds a level that is not a number") from None
        if words[0] in found:
            raise BenchError(f"{path}:{number}: case {words[0]} is listed twice")
        found[words[0]] = ([word == "1" for word in words[1:-2]], level, below)
    if not found:
        raise BenchError(f"{path} is empty")
    missing = [key for key in keys if key not in found]
    extra = [key for key in found if key not in keys]
    if missing or extra:
        raise BenchError(f"{path}: cases missing {missing}, unexpected {extra}")
    return [(key, *found[key]) for key in keys]


def read_flip_levels(path, keys):
    """One line a case: KEY FLIPPED LEVEL BELOW, for exactly the keys given."""
    return [FlipLevel(key, flags[0], level, below)
            for key, flags, level, below in _read_levels(path, keys, ("FLIPPED",), "flip")]


# ----------------------------------------------------------------------------
# Capture levels
# ----------------------------------------------------------------------------

@dataclass
class CaptureLevel:
    key: str
    held: bool        # the opposite state held until every capture edge
    captured: bool    # at the full level
    level: float      # lowest level seen to be captured
    below: float      # highest level seen not to be captured

    def margin_pct(self, vdd):
        if not (self.held and self.captured):
            return NO_FIGURE
        return 100 * (vdd - self.level) / vdd


def read_capture_levels(path, keys):
    """One line a case: KEY HELD CAPTURED LEVEL BELOW, for exactly the keys given."""
    return [CaptureLevel(key, *flags, level, below)
            for key, flags, level, below in _read_levels(path, keys, ("HELD", "CAPTURED"), "capture")]
