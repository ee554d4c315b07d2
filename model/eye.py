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


def running_integral(t, v, x):
    """Integral of v from t[0] to each x, trapezoid rule, v interpolated linearly at x."""
    t, v = _series(t, v)
    x = np.asarray(x, dtype=float)
    if np.any(x < t[0]) or np.any(x > t[-1]):
        raise ValueError("x must lie inside t")
    total = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    index = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    at = np.interp(x, t, v)
    return total[index] + (x - t[index]) * (v[index] + at) / 2


def cursor_table(t, vx, t_pulse, phases, gain, ui=500e-12, n_post=4, n_pre=1):
    """integrator_cursors at every phase at once: main and early arrays of shape (phases, cursors)."""
    if n_post < 0 or n_pre < 0 or not ui > 0:
        raise ValueError("n_post and n_pre must be non-negative and ui positive")
    starts = t_pulse + np.asarray(phases, dtype=float)[:, None] + ui * np.arange(-n_pre, n_post + 1)[None, :]
    begin, middle, end = (running_integral(t, vx, starts + shift) for shift in (0.0, ui / 2, ui))
    return gain * (end - begin) / ui, gain * (middle - begin) / ui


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


def feedback(open_main, open_early, threshold_main, threshold_early, taps_main, taps_early,
             hysteresis_main=(0.0, 0.0), hysteresis_early=(0.0, 0.0), hold_early=False, history=None,
             response=None):
    """The DFE loop, bit by bit: integrator values at both instants and the four samplers' decisions.

    Bit n belongs to the even path when n is even. Decisions are symbols (+1 for a 1, -1 for a 0).
      open_main[n], open_early[n]    the integrator at the main and early instants with everything
                                     but the decision-fed taps (ISI, offset, margin DAC, noise)
      threshold_main[n], _early[n]   each sampler's threshold apart from its memory
      taps_main, taps_early          V per decision symbol of (CPRE, C1, C2, C3) at that instant,
                                     their sign bits included
      hysteresis_main, _early        (even, odd): the threshold moves by this times the sampler's
                                     own previous decision, which is that of bit n - 2
      hold_early                     SEL: the hold flops, and so C3, carry the early decisions
      history                        (main, early) decisions of bits -1, -2, -3
      response                       (main, early): the summer's large-signal output as a function of the
                                     linear value at each instant; none for a linear integrator
    The taps follow the samplers that drive them in the lane:
      CPRE <- early decision n - 1 (the other path's early StrongARM, with its own errors)
      C1   <- main decision n - 1 (the other path's main StrongARM)
      C2   <- main decision n - 2 (this path's own SR latch)
      C3   <- hold flop of the other path, bit n - 3
    Returns (main values, early values, main decisions, early decisions, history after the last bit).
    """
    count = len(open_main)
    if not (len(open_early) == len(threshold_main) == len(threshold_early) == count):
        raise ValueError("every per-bit input must have one value a bit")
    (m1, m2, m3), (e1, e2, e3) = history if history is not None else ((1.0, 1.0, 1.0), (1.0, 1.0, 1.0))
    pm, am, bm, cm = (float(x) for x in taps_main)
    pe, ae, be, ce = (float(x) for x in taps_early)
    # C3 from the hold flop: main decisions, or early ones under SEL
    cm_main, cm_early = (0.0, cm) if hold_early else (cm, 0.0)
    ce_main, ce_early = (0.0, ce) if hold_early else (ce, 0.0)
    hm, he = tuple(float(x) for x in hysteresis_main), tuple(float(x) for x in hysteresis_early)
    om, oe = np.asarray(open_main, dtype=float).tolist(), np.asarray(open_early, dtype=float).tolist()
    tm, te = np.asarray(threshold_main, dtype=float).tolist(), np.asarray(threshold_early, dtype=float).tolist()
    values_main, values_early = [0.0] * count, [0.0] * count
    decided_main, decided_early = [0.0] * count, [0.0] * count
    shape_main, shape_early = response if response is not None else (_linear, _linear)
    for n in range(count):
        p = n & 1
        vm = shape_main(om[n] - pm * e1 - am * m1 - bm * m2 - cm_main * m3 - cm_early * e3)
        ve = shape_early(oe[n] - pe * e1 - ae * m1 - be * m2 - ce_main * m3 - ce_early * e3)
        dm = 1.0 if vm > tm[n] + hm[p] * m2 else -1.0
        de = 1.0 if ve > te[n] + he[p] * e2 else -1.0
        values_main[n], values_early[n], decided_main[n], decided_early[n] = vm, ve, dm, de
        m3, m2, m1 = m2, m1, dm
        e3, e2, e1 = e2, e1, de
    return (np.array(values_main), np.array(values_early), np.array(decided_main), np.array(decided_early),
            ((m1, m2, m3), (e1, e2, e3)))


def _linear(value):
    return value


def tap_vectors(weights, codes, pedestals=None):
    """V per decision symbol of (CPRE, C1, C2, C3) at the main and at the early instant.

    weights[tap] = (V per LSB at the main instant, at the early instant); pedestals[tap] likewise, the
    differential output a tap adds at code 0 per decision symbol. S2 and S3 reverse C2 and C3.
    """
    signs = {"cpre": 1.0, "c1": 1.0, "c2": _sign(codes, "s2"), "c3": _sign(codes, "s3")}
    rows = []
    for instant in (0, 1):
        rows.append(tuple(signs[tap] * (codes.get(tap, 0) * weights[tap][instant]
                                        + (pedestals[tap][instant] if pedestals else 0.0)) for tap in TAPS))
    return rows[0], rows[1]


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
    history = tuple(tuple(float(symbols[-k]) for k in (1, 2, 3)) for _ in range(2))
    taps_main, taps_early = tap_vectors(weights, codes)
    values, values_early, decided, decided_early, _ = feedback(
        _isi(symbols, main, n_pre), _isi(symbols, early, n_pre),
        np.full(bits.size, float(offset_main)), np.full(bits.size, float(offset_early)),
        taps_main, taps_early, history=history)
    return values, values_early, (decided > 0).astype(int), (decided_early > 0).astype(int)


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
        residual = _residual(cursors, weights, codes, instant, n_pre)
        return float(residual[n_pre] - np.sum(np.abs(np.delete(residual, n_pre))))

    return eye(main, 0), eye(early, 1)


def _residual(cursors, weights, codes, instant, n_pre):
    """Half of each cursor less what the taps, driven right, take off it."""
    residual = np.array(cursors, dtype=float) / 2
    residual[n_pre + 1] -= codes["cpre"] * weights["cpre"][instant] + codes["c1"] * weights["c1"][instant]
    residual[n_pre + 2] -= _sign(codes, "s2") * codes["c2"] * weights["c2"][instant]
    residual[n_pre + 3] -= _sign(codes, "s3") * codes["c3"] * weights["c3"][instant]
    return residual


def peak_distortion_top(main, weights, codes, n_pre=1):
    """The largest value at the main instant: half the cursor plus every residual half-cursor at its largest."""
    main = np.asarray(main, dtype=float)
    if main.size < n_pre + 4:
        raise ValueError("main must reach post-cursor 3")
    residual = _residual(main, weights, codes, 0, n_pre)
    return float(residual[n_pre] + np.sum(np.abs(np.delete(residual, n_pre))))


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
