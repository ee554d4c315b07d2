"""Integrate-and-dump DFE with a pre-decision tap: cursors, zero-forcing, bit-by-bit lane and eyes.

Cursor arrays hold cursor j (j = -n_pre .. n_post) at index n_pre + j, and come from a full-swing
pulse (a lone 1 among 0s, less the all-zeros baseline). A bit b therefore adds (2b - 1) * cursor / 2.
A tap driven by decision d adds -(2d - 1) * code * weight, and a set sign bit (s2, s3) reverses C2 or C3.
"""
import numpy as np

TAPS = ("cpre", "c1", "c2", "c3")
RANGES = {"cpre": 63, "c1": 63, "c2": 31, "c3": 31}


def _series(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D, of one length, with two points at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t and v must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must increase strictly")
    return t, v


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    return bits.astype(int)


def prbs7(n, seed_state=0x7F):
    """n bits of x^7 + x^6 + 1: each bit is b[k] = b[k-6] xor b[k-7]; the state shifts left and takes
    the new bit in at bit 0, which is also the bit sent."""
    if n < 0 or not 0 < seed_state < 128:
        raise ValueError("n must be non-negative and seed_state within 1..127")
    state, out = int(seed_state), np.empty(int(n), dtype=int)
    for k in range(int(n)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out[k] = bit
    return out


def window_average(t, v, start, width):
    """Mean of v over [start, start + width), trapezoid rule, v interpolated at the window's ends."""
    t, v = _series(t, v)
    end = start + width
    if not width > 0 or start < t[0] or end > t[-1]:
        raise ValueError("window must have a positive width and lie inside t")
    inside = (t > start) & (t < end)
    grid = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    return np.trapezoid(values, grid) / width


def integrator_cursors(t, vx, t_pulse, phase, gain, ui=500e-12, n_post=4, n_pre=1):
    """Main and early cursors at the integrator, V.

    vx(t) is the front end's differential output for a lone 1-UI pulse launched at t_pulse at the
    transmitter, less its baseline. Cursor j integrates the window starting at t_pulse + phase + j ui.
    The integrator's output after integrating a constant input v for a whole UI is gain * v, so
        main[j]  = gain * average of vx over the whole window,
        early[j] = gain / ui * integral of vx over the window's first half,
    which is the integrator output at mid-window, i.e. gain / 2 * the first half's average.
    """
    if n_post < 0 or n_pre < 0 or not ui > 0:
        raise ValueError("n_post and n_pre must be non-negative and ui positive")
    starts = t_pulse + phase + ui * np.arange(-n_pre, n_post + 1)
    main = np.array([gain * window_average(t, vx, s, ui) for s in starts])
    early = np.array([gain / 2 * window_average(t, vx, s, ui / 2) for s in starts])
    return main, early


def _sign(codes, name):
    return -1.0 if codes.get(name, 0) else 1.0


def zero_force(main, early, weights, ranges=RANGES, n_pre=1):
    """Tap codes and sign bits that null the first three post-cursors, as a dict (cpre c1 c2 c3 s2 s3).

    weights[tap] = (V per LSB at the main instant, V per LSB at the early instant).
    CPRE nulls the early first post-cursor; C1 nulls what CPRE leaves of the main one; C2 and C3
    null main post-cursors 2 and 3, their sign bits set when the cursor is negative.
    Codes are rounded and clipped to 0 .. ranges[tap].
    """
    main, early = np.asarray(main, dtype=float), np.asarray(early, dtype=float)
    if main.shape != early.shape or main.size < n_pre + 4:
        raise ValueError("main and early must be alike and reach post-cursor 3")
    for tap in TAPS:
        if not (weights[tap][0] > 0 and weights[tap][1] >= 0):
            raise ValueError(f"weight of {tap} must be positive at the main instant")

    def clip(tap, value):
        return int(np.clip(np.round(value), 0, ranges[tap]))

    h = main[n_pre:] / 2
    cpre = clip("cpre", early[n_pre + 1] / 2 / weights["cpre"][1]) if weights["cpre"][1] > 0 else 0
    c1 = clip("c1", (h[1] - cpre * weights["cpre"][0]) / weights["c1"][0])
    c2 = clip("c2", abs(h[2]) / weights["c2"][0])
    c3 = clip("c3", abs(h[3]) / weights["c3"][0])
    return {"cpre": cpre, "c1": c1, "c2": c2, "c3": c3, "s2": int(h[2] < 0), "s3": int(h[3] < 0)}


def _isi(symbols, cursors, n_pre):
    return sum(np.roll(symbols, j - n_pre) * c / 2 for j, c in enumerate(cursors))


def lane_samples(bits, main, early, weights, codes, offsets=None, n_pre=1):
    """Integrator outputs bit by bit at the main and early instants, with the taps fed back.

    CPRE follows the previous early decision (with its own errors), C1 the previous main decision,
    C2 and C3 the main decisions two and three back. The pattern repeats: bits before the first are
    the last ones, and decisions before the first equal those bits. A sampler decides 1 when its
    value exceeds its offset; offsets = (main, early) in V.
    Returns (main_values, early_values, main_decisions, early_decisions).
    """
    bits = _bits(bits)
    main, early = np.asarray(main, dtype=float), np.asarray(early, dtype=float)
    offset_main, offset_early = offsets if offsets is not None else (0.0, 0.0)
    symbols = 2.0 * bits - 1
    isi_main, isi_early = _isi(symbols, main, n_pre), _isi(symbols, early, n_pre)

    pre_m, c1_m, c2_m, c3_m = (weights[name][0] * codes[name] for name in TAPS)
    pre_e, c1_e, c2_e, c3_e = (weights[name][1] * codes[name] for name in TAPS)
    c2_m, c2_e = c2_m * _sign(codes, "s2"), c2_e * _sign(codes, "s2")
    c3_m, c3_e = c3_m * _sign(codes, "s3"), c3_e * _sign(codes, "s3")

    count = bits.size
    decided = np.concatenate((symbols[-3:], np.zeros(count)))
    decided_early = np.concatenate((symbols[-3:], np.zeros(count)))
    values, values_early = np.zeros(count), np.zeros(count)
    for n in range(count):
        k = n + 3
        pre, d1, d2, d3 = decided_early[k - 1], decided[k - 1], decided[k - 2], decided[k - 3]
        values_early[n] = isi_early[n] - pre * pre_e - d1 * c1_e - d2 * c2_e - d3 * c3_e
        values[n] = isi_main[n] - pre * pre_m - d1 * c1_m - d2 * c2_m - d3 * c3_m
        decided_early[k] = 1.0 if values_early[n] > offset_early else -1.0
        decided[k] = 1.0 if values[n] > offset_main else -1.0
    return values, values_early, (decided[3:] > 0).astype(int), (decided_early[3:] > 0).astype(int)


def eye_height(values, bits):
    """Least, over the compared bits, of the value at the sampling instant times the sign of the bit sent."""
    values, bits = np.asarray(values, dtype=float), _bits(bits)
    if values.shape != bits.shape or not np.all(np.isfinite(values)):
        raise ValueError("values must be finite and match bits")
    return float(np.min(values * (2 * bits - 1)))


def peak_distortion_eye(main, early, weights, codes, n_pre=1):
    """Worst-case eyes (main, early): half the cursor less every residual half-cursor at its worst.

    The taps are taken as driven by right decisions, so each removes its own code * weight from
    the post-cursor it is aimed at.
    """
    main, early = np.asarray(main, dtype=float), np.asarray(early, dtype=float)
    if main.shape != early.shape or main.size < n_pre + 4:
        raise ValueError("main and early must be alike and reach post-cursor 3")

    def eye(cursors, instant):
        residual = cursors / 2
        residual[n_pre + 1] -= codes["cpre"] * weights["cpre"][instant] + codes["c1"] * weights["c1"][instant]
        residual[n_pre + 2] -= _sign(codes, "s2") * codes["c2"] * weights["c2"][instant]
        residual[n_pre + 3] -= _sign(codes, "s3") * codes["c3"] * weights["c3"][instant]
        return float(residual[n_pre] - np.sum(np.abs(np.delete(residual, n_pre))))

    return eye(main, 0), eye(early, 1)


def eye_width(phases, heights, noise_rms=1.5e-3, jitter_rms=2e-12, q=7.034):
    """Width of the longest span of phases where the height exceeds q * noise_rms, less 2 q jitter_rms.

    Edges are interpolated linearly; q = 7.034 is a 1e-12 estimate. Returns 0 if nothing is left.
    """
    phases, heights = _series(phases, heights)
    above = heights > q * noise_rms
    if not above.any():
        return 0.0
    threshold, best = q * noise_rms, 0.0
    edges = np.flatnonzero(np.diff(np.concatenate(([0], above.astype(int), [0]))))
    for first, last in zip(edges[::2], edges[1::2] - 1):
        left, right = phases[first], phases[last]
        if first > 0:
            left = np.interp(threshold, heights[[first - 1, first]], phases[[first - 1, first]])
        if last < phases.size - 1:
            right = np.interp(threshold, heights[[last + 1, last]], phases[[last + 1, last]])
        best = max(best, right - left)
    return max(0.0, best - 2 * q * jitter_rms)
