"""The calibration bench (review R5, L10): the even early sampler's trim swept over all 32 codes with CAL and
SEL high, read as the ones count at DOUT, on one path.

The deck is the lane's even path as mt_lane builds it: its lines for the bias block, the four clock
buffers, the even mt_path, the divider and the even deserialiser are taken from spice/mt_lane.spice, so
the path's ports follow the lane. The summer's inputs are joined and held at the GCA's output common mode
through the GCA's output resistance, as CAL leaves them; the odd path's sampler and hold outputs, which
feed this path's taps, are driven as return-to-zero and static levels through 1 kohm; every tap code is 0.
One transient steps the trim code up once a word and reads that word.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import fixture  # noqa: E402
import spice_run  # noqa: E402
from probes import instants  # noqa: E402
from setting import Setting, codes_with, show  # noqa: E402
from fixture import PERIOD  # noqa: E402

# the even early sampler's trim, swept; the other trims stay at mid code
TRIM = "TEE"
CODES = tuple(range(32))
EVEN_OUTPUTS = ("dout_0", "dout_2", "dout_4", "dout_6")

WORD = 4 * PERIOD
SPAN = WORD                   # each code held for one word
# The even early decisions of one word fall at the buffered CKPB rises 4j + 0.35 to 4j + 3.35 ns (ss; 0.32 at
# ff). A code changes at 4j - 0.15 ns, in the integrator's reset half, 0.5 ns clear of the last decision of
# one word and the first of the next; the divider leaves reset at 4.5 ns.
START = 11.85e-9
# The word holding them is read at the WCLK rise at 4j + 7.97 ns (ss; 7.80 at ff: hold flop, the
# deserialiser's shift and output register), 7.9 to 8.1 ns after the code changed: the one rise 6.5 to 10.5 ns
# after the change, every bit of it taken at that code.
READ_FROM = 6.5e-9
READ_TO = 10.5e-9
CODE_EDGE = 50e-12

# CAL: the GCA's output common mode, and its output resistance (two 580 ohm loads in parallel)
CAL_LEVEL = 1.2
CAL_RESISTANCE = 290

# a read level between these fractions of VDD is no bit
LOW, HIGH = 0.3, 0.7

# lines of mt_lane kept for the even path, by instance name
KEPT = ("xbias", "xbck", "xbckb", "xbckp", "xbckpb", "xpe", "xdiv", "xdese")
# this path's tap inputs come from the odd path; driven here (mt_path port names)
FROM_OTHER_PATH = ("DPRE", "DPREB", "D1", "D1B", "D3", "D3B")

SAVED = ["wclk", "ckpb", "intpe", "intne", "xpe.qe", "hqe"] + list(EVEN_OUTPUTS)


def stop_time(codes):
    """The end of the last code's read window."""
    return START + (len(codes) - 1) * SPAN + READ_TO


def word_levels(table, vdd, after=START, before=None):
    """Even-path outputs at each WCLK rise in (after, before): words x 4 volts."""
    if "wclk" not in table or any(name not in table for name in EVEN_OUTPUTS):
        raise ValueError("the table lacks WCLK or an even DOUT")
    before = table["time"][-1] if before is None else min(before, table["time"][-1])
    rises = instants(table, "wclk", vdd)
    rises = rises[(rises > after) & (rises < before)]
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


def fractions_by_code(table, vdd, codes, start=START, span=SPAN):
    """Ones fraction of each code's words, read READ_FROM to READ_TO after the code was applied."""
    result = []
    for k, code in enumerate(codes):
        applied = start + k * span
        levels = word_levels(table, vdd, after=applied + READ_FROM, before=applied + READ_TO)
        if len(levels) == 0:
            raise ValueError(f"no word was read at code {code}")
        result.append(ones_fraction(levels, vdd))
    return result


# ------------------------------------------------------------------ the deck

def _joined(text):
    return re.sub(r"\n\+", " ", text)


def lane_lines(lane_text):
    """mt_lane's body, one instance a line: {instance: [words]}, and its port names."""
    text = _joined(lane_text)
    head = re.search(r"(?im)^\.subckt\s+mt_lane\s+(.*)$", text)
    if not head:
        raise ValueError("spice/mt_lane.spice holds no mt_lane subcircuit")
    body = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            body[words[0].lower()] = words
    missing = [name for name in KEPT if name not in body]
    if missing:
        raise ValueError(f"mt_lane lacks {', '.join(missing)}")
    return body, head.group(1).split()


def path_ports(path_text):
    text = _joined(path_text)
    head = re.search(r"(?im)^\.subckt\s+mt_path\s+(.*)$", text)
    if not head:
        raise ValueError("spice/mt_path.spice holds no mt_path subcircuit")
    return head.group(1).split()


def code_schedule(codes, bits, vdd, start=START, span=SPAN, edge=CODE_EDGE):
    """PWL levels of each trim bit stepping through the codes: {bit: (times, levels)}."""
    schedule = {}
    for bit in range(bits):
        times, levels = [0.0], [vdd if codes[0] >> bit & 1 else 0.0]
        for k in range(1, len(codes)):
            level = vdd if codes[k] >> bit & 1 else 0.0
            if level != levels[-1]:
                at = start + k * span
                times += [at - edge / 2, at + edge / 2]
                levels += [levels[-1], level]
        schedule[bit] = (times, levels)
    return schedule


def deck(setting, codes, vdd, lane_text, path_text):
    body, lane_ports = lane_lines(lane_text)
    ports = path_ports(path_text)
    pe = body["xpe"]
    if len(pe) - 2 != len(ports):
        raise ValueError(f"xpe has {len(pe) - 2} connections, mt_path {len(ports)} ports")
    nets = dict(zip(ports, pe[1:-1]))
    for port in ("XP", "XN", *FROM_OTHER_PATH):
        if port not in nets:
            raise ValueError(f"mt_path has no port {port}")
    stop = stop_time(codes)
    lines = [" ".join(body[name]) for name in KEPT]
    # the summer's inputs joined, as CAL leaves them
    xp, xn = nets["XP"], nets["XN"]
    lines += [f"vshort short_src 0 {CAL_LEVEL}", f"rshort short_src {xp} {CAL_RESISTANCE}", f"rjoin {xp} {xn} 1"]
    # the odd path's outputs: early and main return-to-zero ones, hold flop static
    edge = 50e-12
    rz = {"DPRE": (0.85e-9, 0.40e-9), "D1": (1.10e-9, 0.40e-9)}
    for port in FROM_OTHER_PATH:
        net = nets[port]
        if port in rz:
            delay, width = rz[port]
            lines.append(f"v{net.lower()}_src {net.lower()}_src 0 pulse(0 {{vdd}} {fixture.FIRST_CLOCK + delay:.4e} "
                         f"{edge:.1e} {edge:.1e} {width:.4e} {PERIOD:.4e})")
        else:
            level = "{vdd}" if port == "D3" else "0"
            lines.append(f"v{net.lower()}_src {net.lower()}_src 0 {level}")
        lines.append(f"r{net.lower()}_src {net.lower()}_src {net} 1k")
    # clocks, supplies, bias, divider reset; every code pin held, the trim swept
    pins = codes_with({"CTLE": 0, "GAIN": 0}, {}, CAL=1, SEL=1, **{TRIM: 0})
    sources = [line for line in fixture.code_sources(pins) if not line.lower().startswith(f"v{TRIM.lower()}")]
    for bit, (times, levels) in code_schedule(codes, fixture.CODE_BUSES[TRIM], vdd).items():
        sources.append(fixture.pwl(f"v{TRIM.lower()}{bit}", f"{TRIM}_{bit}", "0", times, levels))
    lines += fixture.clock_sources(stop, lambda n: 0.0) + fixture.supplies() + sources
    # a lane pin that the path uses and nothing here drives is held at 0 (codes the fixture does not know)
    driven = {net.upper() for line in lines if line[:1].lower() in "vri" for net in line.split()[1:3]}
    used = {net.upper() for name in KEPT for net in body[name][1:-1]}
    for pin in lane_ports:
        if pin.upper() in used and pin.upper() not in driven and not pin.upper().startswith(("DOUT", "WCLK", "VDD", "VSS")):
            lines.append(f"v{pin.lower()}_held {pin} 0 0")
    lines = [line.replace(" VDD", " vdd").replace(" VSS", " 0") if not line.startswith(("v", "r")) else line
             for line in lines]
    saves = " ".join(f"v({node})" for node in SAVED)
    # KLU: a fifth to a third less CPU than the default solver on this deck, the same ones fractions
    control = [".options klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               f"tran 5p {stop:.4e} 0 10p", f"wrdata {data_name()} {saves}", ".endc", ".end"]
    return "\n".join(setting.head(f"magpie-tap calibration, one path, {TRIM} swept") + lines + [".save " + saves] +
                     control)


def data_name():
    return "calibration.dat"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", help="comma-separated rising trim codes (design runs only)")
    args = parser.parse_args()
    args.behavioural = None
    if not os.environ.get("SIGNOFF_DIR"):
        os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / "calibration" / args.corner)
    codes = [int(code) for code in args.codes.split(",")] if args.codes else list(CODES)
    if len(codes) < 2 or any(b <= a for a, b in zip(codes, codes[1:])) or not all(0 <= c < 32 for c in codes):
        sys.exit("calibration.py: two rising codes at least, each within 5 bits")
    if os.environ.get("SIGNOFF_HEADER") and args.codes:
        sys.exit("calibration.py: the code set is fixed under the sign-off command")
    setting = Setting(args)
    vdd = setting.vdd
    try:
        text = deck(setting, codes, vdd, Path(setting.levels["mt_lane"]).read_text(),
                    Path(setting.levels["mt_path"]).read_text())
        _, cpu = spice_run.run(text, setting.folder, "calibration")
        table = spice_run.read_table(setting.folder / data_name(), bare=True)
        if table["time"][-1] < stop_time(codes) * 0.99:
            raise spice_run.SimulationFailed(f"the run stopped at {table['time'][-1] * 1e9:.2f} ns")
        fractions = fractions_by_code(table, vdd, codes)
        verdict = monotonic(codes, fractions)
    except (spice_run.SimulationFailed, ValueError, KeyError) as failure:
        sys.exit(f"calibration.py: {failure}")
    print(f"corner {setting.corner}: one path, CAL and SEL high, taps 0, main trim 16, {TRIM} stepped through "
          f"{len(codes)} codes, one word read a code")
    for code, fraction in zip(codes, fractions):
        show(f"ones_fraction_{code}", fraction)
    show("calibration_monotonic", verdict, "never falls with the code, spans 0.5")
    show("ones_at_min_code", fractions[0], f"ones fraction at code {codes[0]}")
    show("ones_at_max_code", fractions[-1], f"ones fraction at code {codes[-1]}")
    first_one = next((c for c, f in zip(codes, fractions) if f >= 0.5), -1)
    show("first_code_half_ones", first_one, "least code whose ones fraction reaches one half")
    show("cpu_s", cpu, f"{len(codes)} codes in one run of {stop_time(codes) * 1e9:g} ns")


if __name__ == "__main__":
    main()
