"""Large-signal block runs for the word model: the summer's output against a held input and the margin DAC's
level against its code, both instants, clocked through mt_clkbuf and loaded by the samplers."""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import fixture  # noqa: E402
import gca  # noqa: E402
import spice_run  # noqa: E402

# Held XP - XN, both signs; past the summer's 1 dB point at every corner (124 to 183 mV in, ff to ss)
SUMMER_LEVELS = (0.0, 0.025, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3)
LEVEL_WINDOWS = 1          # windows a level is held; the last one is read
# Margin codes read, each sign; the model interpolates between them (within 3 mV of a run of every code at tt)
DAC_CODES = (1, 2, 4, 8, 16, 31)
# Each code is held two windows and the second is read: in the first window after a step the DAC's mirror gate
# still recovers (at code 31 the main instant reads 4 mV low at tt, and settles within about 1 ns), where the
# summer_margin bench holds every code from its start
DAC_WINDOWS = 2
DAC_HALVES = {"first_half": 1, "second_half": 2}   # MW
FIRST_WINDOW = 3           # CK's rise of the first window read, ns from the start (bias and clocks settled)
DRIVE_CM = 1.6             # CPRE and C1's driving StrongARMs, inputs held 50 mV apart as in the tap run


def slice_lines(setting, n, xp, xn, margin_bits, mw):
    """One even path as the lane has it: summer, tap DACs at code 0 (data 0), margin DAC, both samplers as
    its load, CPRE and C1 fed by StrongARMs. xp, xn are the summer's input nodes; margin_bits six nodes (sign
    bit 5)."""
    pair = n - n % 2
    ck, ckb, ckp, ckpb = (f"{node}{pair}" for node in ("ck", "ckb", "ckp", "ckpb"))
    strongarm = setting.cell("mt_strongarm")
    mw_bits = " ".join("one" if mw >> bit & 1 else "0" for bit in range(2))
    lines = [f"xsoe{n} low high {ckp} dpre{n} dpreb{n} 0 0 0 0 one vdd 0 {strongarm}",
             f"xsom{n} low high {ck} d1{n} d1b{n} 0 0 0 0 one vdd 0 {strongarm}",
             f"xsum{n} {xp} {xn} intp{n} intn{n} {ck} {ckb} {ckp} {ckpb} dpre{n} dpreb{n} d1{n} d1b{n}"
             f" 0 one 0 one 0 0 {' '.join(margin_bits)} {mw_bits} irsum{n} ipre{n} iprec{n} ic1{n} ic1c{n}"
             f" ic2{n} ic2c{n} ic3{n} ic3c{n} img{n} imgc{n} vdd 0 {setting.cell('mt_summer')}",
             f"xsam{n} intp{n} intn{n} {ckb} mp{n} mn{n} 0 0 0 0 one vdd 0 {strongarm}",
             f"xsae{n} intp{n} intn{n} {ckpb} ep{n} en{n} 0 0 0 0 one vdd 0 {strongarm}",
             f"xdpre{n} 0 0 0 0 0 0 ipre{n} iprec{n} irpre{n} 0 {setting.cell('mt_tapdac6')}",
             f"xdc1{n} 0 0 0 0 0 0 ic1{n} ic1c{n} irc1{n} 0 {setting.cell('mt_tapdac6')}",
             f"xdc2{n} 0 0 0 0 0 ic2{n} ic2c{n} irc2{n} 0 {setting.cell('mt_tapdac5')}",
             f"xdc3{n} 0 0 0 0 0 ic3{n} ic3c{n} irc3{n} 0 {setting.cell('mt_tapdac5')}",
             # the margin's magnitude on bits 1 to 5, as in mt_path
             f"xdmg{n} 0 {' '.join(margin_bits[:5])} img{n} imgc{n} irmg{n} 0 {setting.cell('mt_tapdac6')}"]
    return lines


def shared_lines(setting, count, stop):
    """Clock sources, one set of clock buffers and one bias block a pair of slices, supplies."""
    lines = fixture.clock_sources(stop, lambda n: 0.0) + ["vdd vdd 0 {vdd}", "vone one 0 {vdd}",
                                                          f"vhigh high 0 {DRIVE_CM + 0.025:.4f}",
                                                          f"vlow low 0 {DRIVE_CM - 0.025:.4f}"]
    for pair in range(0, count, 2):
        for phase, node in (("CLK", "ck"), ("CLKB", "ckb"), ("CLKPRE", "ckp"), ("CLKPREB", "ckpb")):
            lines.append(f"xb{node}{pair} {phase} {node}{pair} vdd 0 {setting.cell('mt_clkbuf')}")
        lines += [f"ibias{pair} vdd ibias{pair} 100u", f"rbias{pair} vdd ibias{pair} 100k",
                  f"xbias{pair} ibias{pair} ibc{pair} ibg{pair} "
                  + " ".join(f"ir{name}{pair + side}" for name in ("sum", "pre", "c1", "c2", "c3", "mg") for side in (0, 1))
                  + f" vdd 0 {setting.cell('mt_bias')}",
                  f"rbc{pair} ibc{pair} 0 10k", f"rbg{pair} ibg{pair} 0 10k"]
    return lines


def steps(values, windows, before=None):
    """PWL points holding values[i] over windows FIRST_WINDOW + i windows .. + windows - 1, and before (values[0]
    if none) until then; each change comes early in the reset half, 150 ps after the main instant before the
    window's CK rise, so that the DAC's bias settles."""
    levels = [values[0] if before is None else before] + list(values)
    times, points = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        change = (FIRST_WINDOW + (index - 1) * windows - 0.35) * 1e-9
        times += [change - 25e-12, change + 25e-12]
        points += [levels[index - 1], levels[index]]
    return times, points


def deck_stop(count, windows):
    """0.75 ns into the last window: past its early and main instants, 0.32 to 0.37 and 0.57 to 0.62 ns after its CK
    rise (ff to ss), which is all that read_windows takes from it."""
    return (FIRST_WINDOW + count * windows - 1 + 0.75) * 1e-9


def read_windows(table, vdd, count, windows, nodes):
    """INTP - INTN at the main and the early instant of the last window of each step: arrays [count] a node."""
    main_times = spice_run.crossings(table["time"], table["ckb0"], vdd / 2, rising=True)
    early_times = spice_run.crossings(table["time"], table["ckpb0"], vdd / 2, rising=True)
    main, early = {}, {}
    wanted = [(FIRST_WINDOW + (index + 1) * windows - 1) * 1e-9 for index in range(count)]
    picked_main, picked_early = [], []
    for start in wanted:
        after = main_times[(main_times > start) & (main_times < start + 1e-9)]
        before = early_times[(early_times > start) & (early_times < start + 1e-9)]
        if after.size != 1 or before.size != 1:
            raise spice_run.SimulationFailed(f"no single main and early instant in the window from {start * 1e9:g} ns")
        picked_main.append(after[0])
        picked_early.append(before[0])
    for n in nodes:
        difference = table[f"intp{n}"] - table[f"intn{n}"]
        main[n] = np.interp(picked_main, table["time"], difference)
        early[n] = np.interp(picked_early, table["time"], difference)
    return main, early


def run_deck(setting, name, title, body, count, stop):
    saves = ["v(ckb0)", "v(ckpb0)"] + [f"v(intp{n})" for n in range(count)] + [f"v(intn{n})" for n in range(count)]
    lines = setting.head(f"magpie-tap {title}") + body + [
        ".option klu", f".tran 2p {stop:.4e} 0 10p", ".save " + " ".join(saves),
        ".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.dat " + " ".join(saves), ".endc", ".end"]
    _, cpu = spice_run.run("\n".join(lines), setting.folder, name, reuse=getattr(setting, "reuse", False))
    return spice_run.read_table(setting.folder / f"{name}.dat", bare=True), cpu


def summer_run(setting, front_cm):
    """Two slices, XP - XN stepped through SUMMER_LEVELS at +x and at -x about the lane's common mode."""
    count, stop = 2, deck_stop(len(SUMMER_LEVELS), LEVEL_WINDOWS)
    body = shared_lines(setting, count, stop)
    for n, sign in enumerate((1, -1)):
        times, levels = steps([sign * level for level in SUMMER_LEVELS], LEVEL_WINDOWS)
        body += [fixture.pwl(f"vxp{n}", f"xp{n}", "0", times, front_cm + np.asarray(levels) / 2),
                 fixture.pwl(f"vxn{n}", f"xn{n}", "0", times, front_cm - np.asarray(levels) / 2)]
        body += slice_lines(setting, n, f"xp{n}", f"xn{n}", ["0"] * 6, 0)
    table, cpu = run_deck(setting, "summer_levels_held", "summer against a held input", body, count, stop)
    main, early = read_windows(table, setting.vdd, len(SUMMER_LEVELS), LEVEL_WINDOWS, range(count))
    return {"input": np.array(SUMMER_LEVELS), "main_plus": main[0], "main_minus": main[1],
            "early_plus": early[0], "early_minus": early[1], "cpu": cpu}


def dac_run(setting, front_cm):
    """Four slices, the margin code stepped through DAC_CODES a window: each half (MW) at each sign, XP - XN held
    at 0."""
    cases = [(half, sign) for half in DAC_HALVES for sign in (1, -1)]
    stop = deck_stop(len(DAC_CODES), DAC_WINDOWS)
    body = shared_lines(setting, len(cases), stop) + [f"vxcm xcm 0 {front_cm:.6f}"]
    for n, (half, sign) in enumerate(cases):
        words = [fixture.bus_word("MGE", sign * code) for code in DAC_CODES]
        # a warm-up at the second code, so that the first code read is stepped into as the others are (at ff
        # it reads within 0.3 mV of a slice that starts at it)
        warm = fixture.bus_word("MGE", sign * DAC_CODES[1])
        bits = []
        for bit in range(6):
            times, levels = steps([setting.vdd * (word >> bit & 1) for word in words], DAC_WINDOWS,
                                  before=setting.vdd * (warm >> bit & 1))
            body.append(fixture.pwl(f"vmg{n}_{bit}", f"mg{n}_{bit}", "0", times, levels))
            bits.append(f"mg{n}_{bit}")
        body += slice_lines(setting, n, "xcm", "xcm", bits, DAC_HALVES[half])
    table, cpu = run_deck(setting, "margin_dac_codes", "margin DAC at every code", body, len(cases), stop)
    main, early = read_windows(table, setting.vdd, len(DAC_CODES), DAC_WINDOWS, range(len(cases)))
    return {"cases": cases, "main": main, "early": early, "cpu": cpu}


def front_common_mode(setting, reference):
    """XP and XN's mean with the transmitter at its midpoint and the front end at the reference codes, as the
    GCA bench's deck loads it (.op): the summers' input common mode in the lane."""
    deck = gca.deck(setting, reference["CTLE"], small_signal=False).split("\n.control")[0].splitlines()
    control = [".control", "set num_threads=1", f"alter vtxp dc = {fixture.TX_CM}", f"alter vtxn dc = {fixture.TX_CM}"]
    control += [f"alter vcode dc = {reference['GAIN']}"]
    control += ["op", "let cm = (v(xp) + v(xn))/2", 'echo "front_cm $&cm"', ".endc", ".end"]
    log, cpu = spice_run.run("\n".join(deck + control), setting.folder, "front_cm",
                             reuse=getattr(setting, "reuse", False))
    found = re.findall(r"(?m)^front_cm (\S+)$", log)
    if not found:
        raise spice_run.SimulationFailed("the common-mode run printed no XP and XN")
    return float(found[-1]), cpu


def gca_levels(setting, ctle):
    """The GCA bench's deck at one CTLE code (design runs): per GAIN code the long-run level at XP - XN from the
    static transmitter at +1 and -1 (.op) against what the GCA's small-signal gain at 10 MHz makes of the same
    input, in dB."""
    log, _ = spice_run.run(gca.deck(setting, ctle, small_signal=True), setting.folder, f"gca_levels_ctle{ctle}",
                           reuse=getattr(setting, "reuse", False))
    rows = gca.read(log, small_signal=True)
    large = np.array([(rows[code]["level_plus"] - rows[code]["level_minus"]) / 2 for code in gca.CODES])
    small = np.array([rows[code]["gain_dc"] * (rows[code]["input_plus"] - rows[code]["input_minus"]) / 2
                      for code in gca.CODES])
    return large, 20 * np.log10(large / small)


def analyse(summer, dac):
    """The curves as lane_params.build takes them (V): summer {input, main, early}, odd about zero; margin
    {half: {codes, main, early}} at codes -31 .. 31 against the summer slices' level with no input and the DAC
    switched out (MW 0), which is where the model's integrator offset stands."""
    main = (summer["main_plus"] - summer["main_minus"]) / 2
    early = (summer["early_plus"] - summer["early_minus"]) / 2
    zero = {"main": (summer["main_plus"][0] + summer["main_minus"][0]) / 2,
            "early": (summer["early_plus"][0] + summer["early_minus"][0]) / 2}
    margin = {}
    for half in DAC_HALVES:
        rows = {sign: n for n, (name, sign) in enumerate(dac["cases"]) if name == half}
        levels = {}
        for instant in ("main", "early"):
            up = dac[instant][rows[1]] - zero[instant]
            down = dac[instant][rows[-1]] - zero[instant]
            levels[instant] = np.concatenate([down[::-1], [0.0], up])
        margin[half] = {"codes": np.concatenate([-np.array(DAC_CODES[::-1]), [0], DAC_CODES]), **levels}
    # at no input the two slices differ by the solver's rounding alone
    return {"summer": {"input": summer["input"], "main": main - main[0], "early": early - early[0]}, "margin": margin}


def measure(setting, reference):
    """The summer and margin DAC runs at the setting's corner, one deck after the other, at the lane's input
    common mode with the front end at the reference codes."""
    front_cm, cpu = front_common_mode(setting, reference)
    summer = summer_run(setting, front_cm)
    dac = dac_run(setting, front_cm)
    curves = analyse(summer, dac) | {"cpu": cpu + summer["cpu"] + dac["cpu"], "front_cm": front_cm}
    for name, value in summary(curves).items():
        print(f"{name} = {value:.6g}")
    return curves


def summary(curves):
    """Figures a bench prints: the summer's compression at the largest level and where it reaches 1 dB, the DAC's
    reach at 31 each half and over the whole window at the main instant."""
    summer = curves["summer"]
    slope = summer["main"][1] / summer["input"][1]
    loss = 20 * np.log10(slope * summer["input"][1:] / summer["main"][1:])
    above = np.flatnonzero(loss >= 1.0)
    one_db = float(np.interp(1.0, loss[:above[0] + 1], summer["input"][1:above[0] + 2])) if above.size else float("nan")
    return {"summer_slope": float(slope), "summer_loss_db_top": float(loss[-1]), "summer_1db_input_mv": one_db * 1e3,
            "margin_reach_first_mv": float(curves["margin"]["first_half"]["main"][-1] * 1e3),
            "margin_reach_second_mv": float(curves["margin"]["second_half"]["main"][-1] * 1e3),
            # +31 against -31, halved, each half added: as the summer_margin bench takes the reach
            "margin_reach_whole_mv": float(sum(curves["margin"][half]["main"][-1] - curves["margin"][half]["main"][0]
                                               for half in DAC_HALVES) / 2 * 1e3),
            "front_cm_v": float(curves["front_cm"]), "cpu_s": float(curves["cpu"])}


def main():
    import argparse
    import json
    from pulses import REFERENCE
    from setting import Setting
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", help="run folder (default build/large_signal/tt)")
    parser.add_argument("--reuse", action="store_true", help="take runs of identical decks from the folder")
    parser.add_argument("--gca", type=int, metavar="CTLE", help="the GCA's long-run level at every GAIN code instead")
    args = parser.parse_args()
    args.corner, args.behavioural = "tt", None
    args.folder = args.folder or str(ROOT / "build" / "large_signal" / "tt")
    setting = Setting(args)
    if args.gca is not None:
        large, compression = gca_levels(setting, args.gca)
        worst = int(np.argmax(np.abs(compression)))
        print(f"gca_level_mv_0 = {large[0] * 1e3:.4g}\ngca_level_mv_31 = {large[-1] * 1e3:.4g}")
        print(f"gca_compression_db_worst = {compression[worst]:.4f}    (GAIN {worst}, large-signal over small-signal)")
        return
    curves = measure(setting, REFERENCE)
    plain = lambda value: value.tolist() if isinstance(value, np.ndarray) else (
        {key: plain(item) for key, item in value.items()} if isinstance(value, dict) else value)
    (setting.folder / "large_signal.json").write_text(json.dumps(plain(curves), indent=1))


if __name__ == "__main__":
    main()
