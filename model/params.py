"""Lane parameters for the word model at one corner: checks, file access, a synthetic set and assembly from block runs."""
import argparse
import copy
import json
import re
import sys
from pathlib import Path

import numpy as np

from model import eye
from model.channel import Channel

SCHEMA = "magpie-tap lane parameters 1"
SAMPLERS = ("main_e", "early_e", "main_o", "early_o")
TAPS = eye.TAPS
CTLE_CODES, GAIN_CODES, TRIM_CODES = 8, 32, 32
MARGIN_TOP = 31
# The margin DAC's cells, and its switching into a half, carry pedestals of their own: at ff the first half's
# code +1 stands 4.7 mV below its level with MW 0, and code -1 2.4 mV below code -2 (main instant), against
# 297 mV from -31 to 31. A step may fall back by this share of the table's rise from end to end.
MARGIN_STEP_BACK = 0.04
OPTIONAL = ("large_signal", "curve")
# The tables' last post-cursor. The pulse run reads the cursors up to h4; the rest is the channel's slow tail
# (skin effect), which its lone pulses, 7 ns apart, do not hold (build). Past h20 the tail adds under 2 mV in all
# at tt at the trained codes.
FAR_CURSORS = 20

# Keys, units and shapes (P window starts, K cursors from -pre_cursors on)
#   schema, generated_by, corner, source               text
#   ui_ps                                              500
#   pre_cursors                                        cursors before the main one
#   window_starts_ps[P]                                start of cursor 0's window after the pulse leaves the
#                                                      transmitter (50 % of its rising edge), P steps spanning a UI
#   clock_phase_ps                                     the lane's window start on that axis
#   reference_codes                                    {"CTLE", "GAIN"} of the transistor pulse run
#   cursors_mv.main / .early [8][32][P][K]             integrator cursors at each CTLE, GAIN code, full-swing pulse
#   long_run_mv[8][32]                                 XP - XN for a run of ones against the zeros' midpoint
#   integrator_gain                                    V/V, XP - XN held over a window to INTP - INTN
#   taps.{cpre,c1,c2,c3}.lsb_mv [main, early]          per LSB at the main and early instants
#   taps.{...}.pedestal_mv [main, early]               at code 0, per decision symbol (what a 1 takes off)
#   taps.{...}.curve (optional; without it a tap is its code times lsb_mv)
#     codes[C]                                         codes read, rising, above 0
#     main_mv / early_mv [C]                           what a decision of 1 takes off at each code, beyond the
#                                                      pedestal
#     offset_main_mv / offset_early_mv [C]             the offset the tap leaves at each code, whatever its data
#   margin_lsb_mv.first_half / .second_half [main, early]   margin DAC per LSB with MW_0 / MW_1 high
#   integrator_offset_mv.even / .odd [main, early]     INTP - INTN of a nominal path with no input
#   samplers.{main_e,...}.offset_mv                    static threshold at the integrator output, trims at 16
#   samplers.{...}.hysteresis_mv                       threshold shift per previous decision symbol of the same
#                                                      sampler; negative leans towards repeating it
#   samplers.{...}.noise_mv                            the sampler's own input-referred rms noise
#   samplers.{...}.trim_shift_mv[32]                   threshold lowered by this at each trim code (0 at 16)
#   noise_mv                                           integrator rms noise at the main instant (assumed)
#   jitter_ps                                          rms sampling jitter (assumed)
#   large_signal (optional; a file without it has a linear integrator and a margin DAC of one slope a half)
#     summer.input_mv[N]                               XP - XN held over the window, from 0 up
#     summer.main_mv / .early_mv [N]                   INTP - INTN at each instant, odd in the input
#     margin_dac.codes[M]                              signed margin codes read, from -31 to 31 with 0 among them
#     margin_dac.first_half / .second_half             {main_mv, early_mv} [M]: the DAC's level at each code with
#                                                      MW_0 / MW_1 high, against its level with MW 0


def _shape(value, shape, name):
    array = np.asarray(value, dtype=float)
    if array.shape != shape or not np.all(np.isfinite(array)):
        raise ValueError(f"lane parameters: {name} must be finite with shape {shape}, not {array.shape}")
    return array


def validate(params):
    """Raise ValueError on anything the word model cannot use; return params."""
    need = ("schema generated_by ui_ps pre_cursors window_starts_ps clock_phase_ps reference_codes cursors_mv "
            "long_run_mv integrator_gain taps margin_lsb_mv integrator_offset_mv samplers noise_mv jitter_ps").split()
    missing = [key for key in need if key not in params]
    if missing:
        raise ValueError(f"lane parameters: missing {', '.join(missing)}")
    if params["schema"] != SCHEMA:
        raise ValueError(f"lane parameters: schema {params['schema']!r}, expected {SCHEMA!r}")
    if not str(params["generated_by"]).strip():
        raise ValueError("lane parameters: generated_by is empty")
    ui, pre = float(params["ui_ps"]), int(params["pre_cursors"])
    starts = np.asarray(params["window_starts_ps"], dtype=float)
    if starts.ndim != 1 or starts.size < 2 or np.any(np.diff(starts) <= 0):
        raise ValueError("lane parameters: window_starts_ps must rise")
    step = starts[1] - starts[0]
    if not np.allclose(np.diff(starts), step) or not np.isclose(step * starts.size, ui):
        raise ValueError("lane parameters: window_starts_ps must be equal steps spanning exactly one UI")
    main = np.asarray(params["cursors_mv"]["main"], dtype=float)
    if main.ndim != 4 or main.shape[:3] != (CTLE_CODES, GAIN_CODES, starts.size) or main.shape[3] < pre + 4:
        raise ValueError(f"lane parameters: cursors_mv.main has shape {main.shape}")
    _shape(main, main.shape, "cursors_mv.main")
    _shape(params["cursors_mv"]["early"], main.shape, "cursors_mv.early")
    _shape(params["long_run_mv"], (CTLE_CODES, GAIN_CODES), "long_run_mv")
    for tap in TAPS:
        _shape(params["taps"][tap]["lsb_mv"], (2,), f"taps.{tap}.lsb_mv")
        _shape(params["taps"][tap]["pedestal_mv"], (2,), f"taps.{tap}.pedestal_mv")
        if "curve" in params["taps"][tap]:
            validate_curve(params["taps"][tap]["curve"], tap)
    for half in ("first_half", "second_half"):
        _shape(params["margin_lsb_mv"][half], (2,), f"margin_lsb_mv.{half}")
    for path in ("even", "odd"):
        _shape(params["integrator_offset_mv"][path], (2,), f"integrator_offset_mv.{path}")
    for name in SAMPLERS:
        sampler = params["samplers"][name]
        for key in ("offset_mv", "hysteresis_mv", "noise_mv"):
            _shape(sampler[key], (), f"samplers.{name}.{key}")
        trim = _shape(sampler["trim_shift_mv"], (TRIM_CODES,), f"samplers.{name}.trim_shift_mv")
        if np.any(np.diff(trim) <= 0):
            raise ValueError(f"lane parameters: samplers.{name}.trim_shift_mv must rise with the code")
        if sampler["noise_mv"] < 0:
            raise ValueError(f"lane parameters: samplers.{name}.noise_mv is negative")
    for key in ("integrator_gain", "noise_mv", "jitter_ps", "clock_phase_ps"):
        _shape(params[key], (), key)
    if params["noise_mv"] < 0 or params["jitter_ps"] < 0 or not params["integrator_gain"] > 0:
        raise ValueError("lane parameters: noise, jitter and integrator gain must be positive")
    for name, top in (("CTLE", CTLE_CODES), ("GAIN", GAIN_CODES)):
        if not 0 <= int(params["reference_codes"][name]) < top:
            raise ValueError(f"lane parameters: reference code {name} out of range")
    if "large_signal" in params:
        validate_large_signal(params["large_signal"])
    return params


def validate_curve(curve, tap):
    """A tap's curve: codes rising inside the tap's range, and one finite value a code in every table."""
    keys = ("codes", "main_mv", "early_mv", "offset_main_mv", "offset_early_mv")
    missing = [key for key in keys if key not in curve]
    if missing:
        raise ValueError(f"lane parameters: taps.{tap}.curve lacks {', '.join(missing)}")
    codes = np.asarray(curve["codes"], dtype=float)
    if (codes.ndim != 1 or codes.size < 1 or np.any(codes != np.round(codes)) or codes[0] < 1
            or codes[-1] > eye.RANGES[tap] or np.any(np.diff(codes) <= 0)):
        raise ValueError(f"lane parameters: taps.{tap}.curve.codes must be rising integers in 1..{eye.RANGES[tap]}")
    for key in keys[1:]:
        _shape(curve[key], codes.shape, f"taps.{tap}.curve.{key}")
    return curve


def _rising(value, name, size=None, zero_at=None, back=0.0):
    """A table that rises at every step, or rises end to end and falls back at a step by less than back times
    that rise."""
    array = np.asarray(value, dtype=float)
    if array.ndim != 1 or array.size < 3 or (size is not None and array.size != size):
        raise ValueError(f"lane parameters: {name} must be a table of at least three values"
                         + (f", {size} here" if size is not None else ""))
    _shape(array, array.shape, name)
    if not array[-1] > array[0] or np.any(np.diff(array) <= -back * (array[-1] - array[0])):
        raise ValueError(f"lane parameters: {name} must rise at every step"
                         + (f" (or fall back by less than {back:.0%} of its whole rise)" if back else ""))
    if zero_at is not None and array[zero_at] != 0:
        raise ValueError(f"lane parameters: {name} must be 0 at its zero")
    return array


def validate_large_signal(large):
    """The summer's held-input curve and the margin DAC's curve: each table present, finite and rising (the DAC's
    within MARGIN_STEP_BACK)."""
    for part, keys in (("summer", ("input_mv", "main_mv", "early_mv")), ("margin_dac", ("codes", "first_half",
                                                                                           "second_half"))):
        if part not in large:
            raise ValueError(f"lane parameters: large_signal lacks {part}")
        missing = [key for key in keys if key not in large[part]]
        if missing:
            raise ValueError(f"lane parameters: large_signal.{part} lacks {', '.join(missing)}")
    summer = large["summer"]
    levels = _rising(summer["input_mv"], "large_signal.summer.input_mv", zero_at=0)
    for key in ("main_mv", "early_mv"):
        _rising(summer[key], f"large_signal.summer.{key}", levels.size, zero_at=0)
    dac = large["margin_dac"]
    codes = _rising(dac["codes"], "large_signal.margin_dac.codes")
    if codes[0] != -MARGIN_TOP or codes[-1] != MARGIN_TOP or 0 not in codes or np.any(codes != np.round(codes)):
        raise ValueError(f"lane parameters: large_signal.margin_dac.codes must be integers from -{MARGIN_TOP} to "
                         f"{MARGIN_TOP} with 0 among them")
    zero = int(np.flatnonzero(codes == 0)[0])
    for half in ("first_half", "second_half"):
        for key in ("main_mv", "early_mv"):
            if key not in dac[half]:
                raise ValueError(f"lane parameters: large_signal.margin_dac.{half} lacks {key}")
        # the second half acts after the early instant: what it leaves there is coupling, either sign
        instants = ("main_mv", "early_mv") if half == "first_half" else ("main_mv",)
        for key in instants:
            _rising(dac[half][key], f"large_signal.margin_dac.{half}.{key}", codes.size, zero_at=zero,
                    back=MARGIN_STEP_BACK)
        _shape(dac[half]["early_mv"], codes.shape, f"large_signal.margin_dac.{half}.early_mv")
    return large


def merge(base, changes):
    """A copy of base with changes laid over it key by key; a key base lacks is refused."""
    merged = copy.deepcopy(base)
    for key, value in changes.items():
        if key in OPTIONAL and key not in merged:
            merged[key] = copy.deepcopy(value)
        elif key not in merged:
            raise ValueError(f"lane parameters: no key {key!r} to replace")
        if isinstance(value, dict) and isinstance(merged[key], dict):
            merged[key] = merge(merged[key], value)
        else:
            merged[key] = copy.deepcopy(value)
    return merged


def read(path):
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"no lane parameters at {path}")
    return validate(json.loads(path.read_text()))


def write(path, params):
    validate(params)
    text = json.dumps(_rounded(params), indent=1)
    # one line a list of numbers
    text = re.sub(r"\[\s+([-+0-9.eE,\s]+?)\s+\]", lambda match: "[" + re.sub(r"\s+", " ", match.group(1)) + "]", text)
    Path(path).write_text(text + "\n")


def _rounded(value):
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_rounded(item) for item in (value.tolist() if isinstance(value, np.ndarray) else value)]
    if isinstance(value, (float, np.floating)):
        return float(f"{value:.5g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


# Synthetic set: the project's channel model seen through a textbook front end

SYNTHETIC_GAIN = 3.0
SYNTHETIC_REFERENCE = {"CTLE": 4, "GAIN": 18}


def synthetic_ctle(code, f):
    """Source-degenerated stage: the zero stays at 450 MHz, each code lowers the DC gain by 1.6 dB and moves
    the degeneration pole up by as much; 4.5 GHz output pole."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    loss = 10 ** (code * 1.6 / 20)
    zero = 2 * np.pi * 0.45e9
    return (1 + s / zero) / (1 + s / (zero * loss)) / loss / (1 + s / (2 * np.pi * 4.5e9))


def synthetic_gca(code, f):
    """-10 dB at code 0 in 0.5 dB steps, one pole at 5 GHz."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 10 ** ((-10 + 0.5 * code) / 20) / (1 + s / (2 * np.pi * 5e9))


def _trim_table(lsb, bit_errors):
    """Offset-binary 5-bit trim from binary-weighted legs with small weight errors; 0 at code 16."""
    weights = lsb * np.array([1, 2, 4, 8, 16]) * (1 + np.asarray(bit_errors))
    shift = np.array([sum(weights[bit] for bit in range(5) if code >> bit & 1) for code in range(TRIM_CODES)])
    return shift - shift[16]


def synthetic(ui=500e-12, steps=10, n_post=4, n_pre=1):
    """A plausible parameter set for tests of the logic and of the model itself; no circuit stands behind it."""
    channel = Channel()
    dt = 1e-12
    t, pad = channel.pulse_response(dt=dt, duration=32e-9)
    f = np.fft.rfftfreq(t.size, dt)
    spectrum = np.fft.rfft(pad)
    pad_long_run = channel.dc_gain() * channel.swing / 2

    def front_end(ctle, gain, frequency):
        return synthetic_ctle(ctle, frequency) * synthetic_gca(gain, frequency)

    # window starts around the best zero-forced eye at the reference codes, one UI of equal steps
    vx = np.fft.irfft(spectrum * front_end(SYNTHETIC_REFERENCE["CTLE"], SYNTHETIC_REFERENCE["GAIN"], f), t.size)
    travel = t[np.argmax(vx)]
    search = travel + np.arange(-ui, ui, 5e-12)
    main, _ = eye.cursor_table(t, vx, 0.0, search, SYNTHETIC_GAIN, ui, n_post, n_pre)
    opening = main[:, n_pre] - np.abs(main[:, :n_pre]).sum(axis=1) - np.abs(main[:, n_pre + 4:]).sum(axis=1)
    best = search[np.argmax(opening)]
    starts = best + ui / steps * (np.arange(steps) - steps // 2)

    cursors = {"main": np.zeros((CTLE_CODES, GAIN_CODES, steps, n_pre + n_post + 1)), "early": None}
    cursors["early"] = np.zeros_like(cursors["main"])
    long_run = np.zeros((CTLE_CODES, GAIN_CODES))
    for ctle in range(CTLE_CODES):
        for gain in range(GAIN_CODES):
            vx = np.fft.irfft(spectrum * front_end(ctle, gain, f), t.size)
            main, early = eye.cursor_table(t, vx, 0.0, starts, SYNTHETIC_GAIN, ui, n_post, n_pre)
            cursors["main"][ctle, gain], cursors["early"][ctle, gain] = main * 1e3, early * 1e3
            long_run[ctle, gain] = pad_long_run * abs(front_end(ctle, gain, [0.0])[0]) * 1e3

    def sampler(offset, bit_errors):
        return {"offset_mv": offset, "hysteresis_mv": 1.0, "noise_mv": 0.5,
                "trim_shift_mv": _trim_table(4.0, bit_errors)}

    return {
        "schema": SCHEMA,
        "generated_by": "python -m model.params --synthetic tests/cases/lane_params_synthetic.json",
        "corner": "synthetic",
        "source": "channel model through a two-pole CTLE and a one-pole GCA, no circuit",
        "ui_ps": ui * 1e12,
        "pre_cursors": n_pre,
        "window_starts_ps": starts * 1e12,
        "clock_phase_ps": starts[steps // 2] * 1e12,
        "reference_codes": dict(SYNTHETIC_REFERENCE),
        "cursors_mv": cursors,
        "long_run_mv": long_run,
        "integrator_gain": SYNTHETIC_GAIN,
        "taps": {"cpre": {"lsb_mv": [2.0, 1.9], "pedestal_mv": [0.1, 0.05]},
                 "c1": {"lsb_mv": [2.0, 0.05], "pedestal_mv": [0.1, 0.0]},
                 "c2": {"lsb_mv": [1.5, 0.75], "pedestal_mv": [0.05, 0.03]},
                 "c3": {"lsb_mv": [1.5, 0.75], "pedestal_mv": [0.05, 0.03]}},
        "margin_lsb_mv": {"first_half": [7.0, 7.0], "second_half": [7.0, 0.1]},
        "integrator_offset_mv": {"even": [-1.2, -0.6], "odd": [0.8, 0.4]},
        "samplers": {"main_e": sampler(2.0, [0.02, -0.01, 0.01, -0.02, 0.015]),
                     "early_e": sampler(-1.5, [-0.01, 0.02, -0.015, 0.01, -0.01]),
                     "main_o": sampler(-2.5, [0.01, 0.01, -0.02, 0.02, -0.015]),
                     "early_o": sampler(1.0, [-0.02, -0.01, 0.02, -0.01, 0.02])},
        "noise_mv": 1.5,
        "jitter_ps": 2.0,
    }


# Assembly from the lane bench's block runs at one corner

PULSE_BEFORE, PULSE_AFTER = 1e-9, 6.5e-9


def lone_pulse(time, vx, launch, travel):
    """One pulse of the pulse run at XP - XN, less the level of zeros just before it arrives."""
    time, vx = eye._series(time, vx)
    arrival = launch + travel
    before = (time > arrival - 2 * PULSE_BEFORE) & (time < arrival - PULSE_BEFORE)
    inside = (time >= arrival - PULSE_BEFORE) & (time <= arrival + PULSE_AFTER)
    if before.sum() < 2 or inside.sum() < 2 or time[-1] < arrival + PULSE_AFTER:
        raise ValueError("the pulse run does not cover the chosen pulse and the zeros before it")
    return time[inside], vx[inside] - vx[before].mean()


def regular_table(window_starts, cursors, best, ui, fill):
    """Per-launch cursors on equal window-start steps spanning one UI around the chosen launch.

    A launch whose window starts m UIs away from the grid is moved by m cursors; cursors that the move
    leaves empty come from fill(start), the fitted model. Returns (starts, main, early)."""
    starts = np.asarray(window_starts, dtype=float)
    count = starts.size
    step = ui / count
    offsets = starts - starts[best]
    # fold onto [low, low + ui), the grid's own span around the chosen launch, for odd and even counts alike
    low = -step * (count // 2) - step / 2
    moves = np.floor((offsets - low) / ui).astype(int)
    folded = offsets - moves * ui
    order = np.argsort(folded)
    grid = starts[best] + step * (np.arange(count) - count // 2)
    if not np.allclose(folded[order] + starts[best], grid, atol=2e-12):
        raise ValueError("the launches' window starts are not equal steps spanning one UI")
    tables = []
    for instant in (0, 1):
        table = np.zeros((count, len(cursors[0][instant])))
        for row, launch in enumerate(order):
            shifted = fill(grid[row])[instant].copy()
            source = np.asarray(cursors[launch][instant], dtype=float)
            move = moves[launch]
            for index in range(table.shape[1]):
                if 0 <= index - move < source.size:
                    shifted[index] = source[index - move]
            table[row] = shifted
        tables.append(table)
    return grid, tables[0], tables[1], count // 2


def fit_window(t, vx, launch, starts, main, early, ui, n_post, n_pre):
    """The shift of the integration window against the clock's and the gain that best map the pulse at
    XP - XN onto the transistor cursors; returns (shift, gain, rms error, worst error)."""
    from scipy.optimize import minimize_scalar

    measured = np.concatenate([np.ravel(main), np.ravel(early)])

    def computed(shift):
        m, e = eye.cursor_table(t, vx, launch, starts + shift, 1.0, ui, n_post, n_pre)
        return np.concatenate([m.ravel(), e.ravel()])

    def residual(shift):
        model = computed(shift)
        scale = model @ measured / (model @ model)
        return np.sum((scale * model - measured) ** 2)

    best = minimize_scalar(residual, bounds=(-ui / 4, ui / 4), method="bounded", options={"xatol": 0.1e-12})
    model = computed(best.x)
    scale = model @ measured / (model @ model)
    error = scale * model - measured
    return float(best.x), float(scale), float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error)))


def build(corner, generated_by, pulses, taps, transfer, samplers, reference_codes,
          noise=1.5e-3, jitter=2e-12, ui=500e-12, large=None):
    """The parameter set of one corner from the lane bench's runs (SI units in, the schema's units out).

    pulses     the transistor pulse run at reference_codes: time, vx (XP - XN, V), launches, window_starts
               (cursor 0's main window start after each launch, by the clock), cursors [(main, early)] per
               launch, offset (main, early) or offsets {"even": (main, early), "odd": ...}, best (launch
               index of the lane's phase), travel (segment A's delay), long_run (V; without it, the channel
               model's DC gain through the front end's transfer)
    taps       the tap run: gain, weights {tap: (main, early)}, margin {"first_half": (main, early),
               "second_half": (main, early)} per LSB, pedestals {tap: (main, early)} or pedestal (main,
               early) of all four taps together
    transfer   benches/frontend.transfer: frequency, h [8][32][F]
    samplers   per sampler name or per instant ("main", "early"): offset, hysteresis (the input needed beyond
               the offset to decide against the previous decision; positive for a sampler that leans
               towards repeating it), noise, trim_shift [32] (threshold lowered at each code, 0 at 16)
    large      benches/large_signal.measure: summer {input, main, early}, margin {half: {codes, main, early}}
    """
    reference = (int(reference_codes["CTLE"]), int(reference_codes["GAIN"]))
    main0, early0 = pulses["cursors"][0]
    n_pre = 1
    n_post = len(main0) - n_pre - 1
    best = int(pulses["best"])
    launch = pulses["launches"][best]
    t, vx = lone_pulse(pulses["time"], pulses["vx"], launch, pulses["travel"])

    # the linear model of the integrator fitted at the reference codes
    starts = np.asarray(pulses["window_starts"], dtype=float)
    measured_main = np.array([c[0] for c in pulses["cursors"]])
    measured_early = np.array([c[1] for c in pulses["cursors"]])
    shift, scale, rms, worst = fit_window(t, vx, launch, starts, measured_main, measured_early, ui, n_post, n_pre)

    def fill(start):
        main, early = eye.cursor_table(t, vx, launch, [start + shift], scale, ui, n_post, n_pre)
        return main[0], early[0]

    grid, table_main, table_early, middle = regular_table(starts, pulses["cursors"], best, ui, fill)
    grid_error = np.concatenate([(table_main - np.array([fill(s)[0] for s in grid])).ravel(),
                                 (table_early - np.array([fill(s)[1] for s in grid])).ravel()])

    # every code: the reference's transistor cursors plus what the front end changes
    frequency, h = np.asarray(transfer["frequency"]), np.asarray(transfer["h"])
    from model.front_end import ChannelPulse, Reweighting
    weighting = Reweighting(t, vx)
    at_reference = eye.cursor_table(*weighting.pulse(frequency, np.ones(frequency.size)), launch, grid + shift,
                                    scale, ui, n_post, n_pre)
    main = np.zeros((CTLE_CODES, GAIN_CODES) + table_main.shape)
    early = np.zeros_like(main)
    for ctle in range(CTLE_CODES):
        for gain in range(GAIN_CODES):
            at_code = weighting.cursors(frequency, h[ctle, gain] / h[reference], launch, grid + shift, scale,
                                        ui, n_post, n_pre)
            main[ctle, gain] = table_main + at_code[0] - at_reference[0]
            early[ctle, gain] = table_early + at_code[1] - at_reference[1]

    # past the pulse run's last cursor: the channel model through the front end's transfer at each code and the
    # fitted integrator. At the trained tt codes it gives h5 to h11 within 0.2 mV of a transistor PRBS7 run's fit,
    # where the lone pulses, each on the decaying tail of the one before, read them 0.4 to 0.8 mV low (h5 to h20
    # add 16 to 19 mV there).
    channel_pulse = ChannelPulse(Channel(), frequency, h[reference], t - launch, vx)
    far = slice(n_pre + n_post + 1, None)
    far_main = np.zeros((CTLE_CODES, GAIN_CODES, grid.size, FAR_CURSORS - n_post))
    far_early = np.zeros_like(far_main)
    for ctle in range(CTLE_CODES):
        for gain in range(GAIN_CODES):
            whole = eye.cursor_table(*channel_pulse.pulse(h[ctle, gain]), 0.0, grid + shift, scale, ui,
                                     FAR_CURSORS, n_pre)
            far_main[ctle, gain], far_early[ctle, gain] = whole[0][:, far], whole[1][:, far]
    main, early = np.concatenate([main, far_main], axis=3), np.concatenate([early, far_early], axis=3)
    if "long_run" in pulses:
        long_run = pulses["long_run"] * np.abs(h[:, :, 0] / h[reference][0])
    else:
        long_run = channel_pulse.gain * Channel().dc_gain() * Channel().swing / 2 * np.abs(h[:, :, 0])

    if "offsets" in pulses:
        offsets = {path: list(np.asarray(pulses["offsets"][path], dtype=float) * 1e3) for path in ("even", "odd")}
    else:
        offsets = {path: list(np.asarray(pulses["offset"], dtype=float) * 1e3) for path in ("even", "odd")}
    if "pedestals" in taps:
        pedestals = {tap: list(np.asarray(taps["pedestals"][tap], dtype=float) * 1e3) for tap in TAPS}
    else:
        # data 1 against 0 on all four taps at once is twice the sum of what their pedestals take off a
        # symbol, shared equally (a pedestal, like a weight, is what a decision of 1 takes off)
        pedestals = {tap: list(-np.asarray(taps["pedestal"], dtype=float) / 8 * 1e3) for tap in TAPS}

    def sampler(name):
        source = samplers[name] if name in samplers else samplers[name.split("_")[0]]
        trim = np.asarray(source["trim_shift"], dtype=float) * 1e3
        return {"offset_mv": float(source["offset"]) * 1e3, "hysteresis_mv": -float(source["hysteresis"]) * 1e3,
                "noise_mv": float(source["noise"]) * 1e3, "trim_shift_mv": list(trim - trim[16])}

    params = {
        "schema": SCHEMA,
        "generated_by": generated_by,
        "corner": corner,
        "source": "transistor lane pulse run, block runs of the summer, DACs and samplers, front-end .ac",
        "ui_ps": ui * 1e12,
        "pre_cursors": n_pre,
        "window_starts_ps": list(grid * 1e12),
        "clock_phase_ps": grid[middle] * 1e12,
        "reference_codes": {"CTLE": reference[0], "GAIN": reference[1]},
        "cursors_mv": {"main": main * 1e3, "early": early * 1e3},
        "long_run_mv": long_run * 1e3,
        "integrator_gain": float(taps["gain"]),
        "taps": {tap: {"lsb_mv": list(np.asarray(taps["weights"][tap], dtype=float) * 1e3),
                       "pedestal_mv": pedestals[tap]} | tap_curve(taps, tap) for tap in TAPS},
        "margin_lsb_mv": {half: list(np.asarray(taps["margin"][half], dtype=float) * 1e3)
                          for half in ("first_half", "second_half")},
        "integrator_offset_mv": offsets,
        "samplers": {name: sampler(name) for name in SAMPLERS},
        "noise_mv": noise * 1e3,
        "jitter_ps": jitter * 1e12,
        "fit": {"window_shift_ps": shift * 1e12, "gain": scale, "rms_error_mv": rms * 1e3,
                "worst_error_mv": worst * 1e3,
                "table_rms_error_mv": float(np.sqrt(np.mean(grid_error ** 2))) * 1e3,
                "table_worst_error_mv": float(np.max(np.abs(grid_error))) * 1e3,
                "channel_delay_ps": channel_pulse.delay * 1e12, "channel_gain": channel_pulse.gain,
                "channel_rms_error_mv": channel_pulse.rms * 1e3},
    }
    if large is not None:
        params["large_signal"] = large_signal_table(large)
    return validate(params)


def tap_curve(taps, tap):
    """A tap's curve from the tap run (V) in the schema's units, or nothing where the run gave none."""
    if "curves" not in taps:
        return {}
    curve = taps["curves"][tap]
    mv = lambda values: list(np.asarray(values, dtype=float) * 1e3)
    return {"curve": {"codes": [int(code) for code in curve["codes"]], "main_mv": mv(curve["main"]),
                      "early_mv": mv(curve["early"]), "offset_main_mv": mv(curve["offset_main"]),
                      "offset_early_mv": mv(curve["offset_early"])}}


def large_signal_table(large):
    """The large-signal block runs (V) in the schema's units."""
    mv = lambda values: list(np.asarray(values, dtype=float) * 1e3)
    summer, margin = large["summer"], large["margin"]
    codes = np.asarray(margin["first_half"]["codes"], dtype=int)
    if not np.array_equal(codes, np.asarray(margin["second_half"]["codes"], dtype=int)):
        raise ValueError("the margin DAC's halves were read at different codes")
    return {"summer": {"input_mv": mv(summer["input"]), "main_mv": mv(summer["main"]), "early_mv": mv(summer["early"])},
            "margin_dac": {"codes": [int(code) for code in codes],
                           **{half: {"main_mv": mv(margin[half]["main"]), "early_mv": mv(margin[half]["early"])}
                              for half in ("first_half", "second_half")}}}


def main():
    parser = argparse.ArgumentParser(description="Write a lane parameter file.")
    parser.add_argument("--synthetic", metavar="PATH", help="the synthetic set, from the channel model alone")
    args = parser.parse_args()
    if not args.synthetic:
        parser.error("nothing to write: give --synthetic PATH")
    params = synthetic()
    params["generated_by"] = "python -m model.params --synthetic " + args.synthetic
    write(args.synthetic, params)
    print(f"wrote {args.synthetic}")


if __name__ == "__main__":
    sys.exit(main())
