"""The lane's clock phase against one feature at the drop-1 pad: the 50 % point of the rising edge of the
lone ones (0 0 1 0) in PRBS7. The model builds that PRBS7 from its lone pulse; the lane reads its own pad."""
import numpy as np

from model import eye

UI = 500e-12


def fold(delta, ui=UI):
    """delta folded into [-ui/2, ui/2)."""
    return (np.asarray(delta) + ui / 2) % ui - ui / 2


def edge_crossing(t, v, start, end, fraction=0.5):
    """Where v first rises through the given fraction of the way from its lowest value in [start, end] to its
    highest value after that, by linear interpolation. The valley, not the level at start, is the low end,
    because the bits before a lone one can leave the pad falling into the window."""
    t, v = eye._series(t, v)
    if not (t[0] <= start < end <= t[-1]):
        raise ValueError("the window must lie inside the record")
    inside = np.flatnonzero((t >= start) & (t <= end))
    if inside.size < 3:
        raise ValueError("the window holds too few points")
    valley = inside[np.argmin(v[inside])]
    after = inside[inside >= valley]
    peak = after[np.argmax(v[after])]
    low, high = v[valley], v[peak]
    if not high > low:
        raise ValueError("nothing rises in the window")
    level = low + fraction * (high - low)
    rising = inside[(inside >= valley) & (inside <= peak)]
    above = np.flatnonzero(v[rising] >= level)
    first = rising[above[0]]
    if first == valley:
        return float(t[first])
    previous = first - 1
    return float(t[previous] + (level - v[previous]) / (v[first] - v[previous]) * (t[first] - t[previous]))


def isolated_ones(bits):
    """Indices of every 1 with two 0s before it and a 0 after it (...0 0 1 0...): a lone pulse in the data."""
    bits = eye._bits(bits)
    k = np.arange(2, bits.size - 1)
    return k[(bits[k] == 1) & (bits[k - 1] == 0) & (bits[k - 2] == 0) & (bits[k + 1] == 0)]


def pad_crossings(t, pad, launches, travel, ui=UI):
    """The 50 % point of each lone one's rising edge at the pad. launches are the transmitter times
    (50 % of the edge) of those ones; travel is the line's delay. Each window opens half a UI before the
    one can arrive and closes one and a half UI after, before the next one's edge."""
    return np.array([edge_crossing(t, pad, launch + travel - ui / 2, launch + travel + 1.5 * ui)
                     for launch in launches])


def superpose(t, pulse, bits, launch, zeros, step=1e-12, ui=UI, tail=20e-9):
    """The pad for a bit stream built from a lone one's response (less the zeros' level, from t = 0 at its
    launch): bit k launched at launch + k ui, over a grid of the given step. Returns (grid, pad)."""
    t, pulse = eye._series(t, pulse)
    bits = eye._bits(bits)
    grid = launch + np.arange(0, bits.size * ui + tail, step)
    pad = np.full(grid.size, float(zeros))
    for k in np.flatnonzero(bits):
        pad += np.interp(grid - launch - k * ui, t, pulse, left=0.0, right=0.0)
    return grid, pad


def clock_phase(clock_rises, crossings, ui=UI):
    """Median, over the crossings, of the nearest clock rise less the crossing, folded into a UI."""
    clock_rises, crossings = np.asarray(clock_rises, dtype=float), np.asarray(crossings, dtype=float)
    if clock_rises.size == 0 or crossings.size == 0:
        raise ValueError("need clock rises and pad crossings")
    nearest = clock_rises[np.argmin(np.abs(clock_rises[None, :] - crossings[:, None]), axis=1)]
    return float(np.median(fold(nearest - crossings, ui)))


def pad_phase(time, pad, bits, launch, travel, clock_rises, after=0.0, ui=UI):
    """The clock phase against the lone ones of a bit stream at the pad: bits launched from launch on, each
    UI; lone ones launched before after, or whose window leaves the record, are left out."""
    bits = eye._bits(bits)
    ones = isolated_ones(bits)
    starts = launch + ones * ui
    keep = (starts >= after) & (starts + travel - ui / 2 >= time[0]) & (starts + travel + 1.5 * ui <= time[-1])
    if not keep.any():
        raise ValueError("no lone one inside the record")
    return clock_phase(clock_rises, pad_crossings(time, pad, starts[keep], travel, ui))
