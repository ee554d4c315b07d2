"""The calibration bench (review R5): the even early sampler's trim swept with CAL and SEL high, read at DOUT."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import fixture  # noqa: E402
import lane  # noqa: E402
import spice_run  # noqa: E402
from fixture import PERIOD  # noqa: E402

# the even early sampler's trim, swept; the other three stay at mid code
TRIM = "TEE"
CODES = (0, 4, 8, 12, 16, 20, 24, 28, 31)
EVEN_OUTPUTS = ("dout_0", "dout_2", "dout_4", "dout_6")

# words change on the WCLK fall and are read on its rise
WORD = 4 * PERIOD
SETTLE = 10e-9          # reset released at 4.5 ns; first word filled after it
WORDS = 2
STOP = SETTLE + (WORDS - 1) * WORD + 2.5e-9    # reads near 11.9 and 15.9 ns at tt

# a read level between these fractions of VDD is no bit
LOW, HIGH = 0.3, 0.7

SAVED = ["wclk", "xlane.ckpb", "xlane.intpe", "xlane.intne", "xlane.xpe.qe", "xlane.hqe"] + list(EVEN_OUTPUTS)


def word_levels(table, vdd, after=SETTLE):
    """Even-path outputs at each WCLK rise after `after`: words x 4 volts."""
    if "wclk" not in table or any(name not in table for name in EVEN_OUTPUTS):
        raise ValueError("the table lacks WCLK or an even DOUT")
    rises = lane.instants(table, "wclk", vdd)
    rises = rises[(rises > after) & (rises < table["time"][-1])]
    return np.array([[np.interp(t, table["time"], table[name]) for name in EVEN_OUTPUTS] for t in rises])


def ones_fraction(levels, vdd):
    """Share of ones among read levels; a level in neither logic band is an error."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0:
        raise ValueError("no bits were read")
    if not np.all(np.isfinite(levels)):
        raise ValueError("a read level is not a number")
    ones, zeros = levels > HIGH * vdd, levels < LOW * vdd
    if not np.all(ones | zeros):
        bad = levels[~(ones | zeros)]
        raise ValueError(f"{bad.size} read levels between the logic bands, first {bad[0]:.3f} V")
    return float(ones.mean())


def monotonic(codes, fractions):
    """1 if the ones fraction never falls as the code rises and spans 0.5 over the range, else 0."""
    codes = np.asarray(codes, dtype=float)
    fractions = np.asarray(fractions, dtype=float)
    if codes.ndim != 1 or codes.shape != fractions.shape or codes.size < 2:
        raise ValueError("need one fraction per code, two codes at least")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(fractions))):
        raise ValueError("a code or fraction is not a number")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("codes must rise")
    if np.any((fractions < 0) | (fractions > 1)):
        raise ValueError("a fraction lies outside [0, 1]")
    never_falls = bool(np.all(np.diff(fractions) >= 0))
    spans = fractions.min() < 0.5 < fractions.max()
    return int(never_falls and spans)


def deck(setting, codes, vdd):
    """One deck, one tran a code; reset clears the last run's state, then alter sets the code pins."""
    pins = lane.codes_with(lane.FRONT_END, {}, CAL=1, SEL=1, **{TRIM: codes[0]})
    body = fixture.tx_sources(np.zeros(2), 0.0) + fixture.board(setting.cell("mt_term"))
    body += fixture.clock_sources(STOP, lambda n: 0.0)
    body += fixture.supplies() + fixture.code_sources(pins) + fixture.lane_instance()
    saves = " ".join(f"v({node})" for node in SAVED)
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for code in codes:
        control.append("reset")
        control += [f"alter v{TRIM.lower()}{bit} dc = {vdd if code >> bit & 1 else 0:g}"
                    for bit in range(fixture.CODE_BUSES[TRIM])]
        control += [f"tran 2p {STOP:.4e} 0 10p", f"wrdata {data_name(code)} {saves}", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(setting.head(f"magpie-tap calibration, {TRIM} swept") + body + [".save " + saves] + control)


def data_name(code):
    return f"cal_{code:02d}.dat"


def early_input(table, vdd, after=SETTLE):
    """Even integrator's differential at the early instants after `after`, volts."""
    instants = lane.instants(table, "xlane.ckpb", vdd)
    instants = instants[instants > after]
    return lane.sample(table, "xlane.intpe", "xlane.intne", instants)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", help="comma-separated leaf cells to run as behavioural views (design runs only)")
    parser.add_argument("--codes", help="comma-separated trim codes (design runs only)")
    args = parser.parse_args()
    if not os.environ.get("SIGNOFF_DIR"):
        os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / "calibration" / args.corner)
    codes = sorted({int(code) for code in args.codes.split(",")}) if args.codes else list(CODES)
    if len(codes) < 2 or not all(0 <= code < 2 ** fixture.CODE_BUSES[TRIM] for code in codes):
        sys.exit(f"calibration.py: two codes at least, each within {fixture.CODE_BUSES[TRIM]} bits")
    if os.environ.get("SIGNOFF_HEADER") and args.codes:
        sys.exit("calibration.py: the code set is fixed under the sign-off command")
    setting = lane.Setting(args)
    vdd = setting.vdd
    try:
        _, cpu = spice_run.run(deck(setting, codes, vdd), setting.folder, "calibration")
        fractions, inputs = [], []
        for code in codes:
            table = spice_run.read_table(setting.folder / data_name(code), bare=True)
            if table["time"][-1] < STOP * 0.99:
                raise spice_run.SimulationFailed(f"the run at code {code} stopped at {table['time'][-1] * 1e9:.2f} ns")
            levels = word_levels(table, vdd)
            if len(levels) < WORDS:
                raise spice_run.SimulationFailed(f"{len(levels)} words at code {code}, {WORDS} expected")
            fractions.append(ones_fraction(levels, vdd))
            inputs.append(early_input(table, vdd).mean())
        verdict = monotonic(codes, fractions)
    except (spice_run.SimulationFailed, ValueError, KeyError) as failure:
        sys.exit(f"calibration.py: {failure}")
    print(f"corner {setting.corner}: CAL and SEL high, taps 0, main trims 16, {TRIM} swept; "
          f"{WORDS} words of the even path after {SETTLE * 1e9:g} ns a code")
    for code, fraction in zip(codes, fractions):
        lane.show(f"ones_fraction_{code}", fraction)
    lane.show("calibration_monotonic", verdict, "never falls with the code, spans 0.5")
    lane.show("ones_at_min_code", fractions[0], f"ones fraction at code {codes[0]}")
    lane.show("ones_at_max_code", fractions[-1], f"ones fraction at code {codes[-1]}")
    lane.show("early_input_mv", np.mean(inputs) * 1e3, "even integrator at the early instant, all codes")
    lane.show("cpu_s", cpu, f"{len(codes)} codes of {STOP * 1e9:g} ns")


if __name__ == "__main__":
    main()
