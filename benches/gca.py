"""The GCA bench: gain against code, output common mode, and the long-run level at the summers' input.

The front end runs as in the lane: a static transmitter at +1 (then -1) from 50 ohm a side at 1.2 V common
mode, segment A of the board ladder to the pad, mt_term and mt_ctle at drop 1, segment B on to drop 2 and its
mt_term, and mt_gca driving both summers' inputs (60 fF and 20 fF of wire a side). For each GAIN code:
  DC at +1 and at -1: the long-run level XP - XN and the GCA's large-signal gain (the code swept, each code's
  operating point starting from the last one's),
  .ac about the balanced point: the GCA's gain XP - XN over its input CTP - CTN, at 10 MHz (DC) and at 1 GHz.
The level is placed at 100 mV by the code nearest to it; the codes on either side are the sequencer's spare.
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
from model import ladder  # noqa: E402

CODES = range(32)
CTLE_CODES = (7, 4)
TARGET = 0.100          # long-run level at XP - XN, volts
SUMMERS = "60f"         # both summers' input pairs, a side
WIRE = "20f"


def deck(setting, ctle, small_signal=True):
    """One deck: the front end at one CTLE code, every GAIN code in turn; the .ac only if small_signal."""
    vdd = setting.vdd
    high = fixture.TX_CM + fixture.TX_SWING
    low = fixture.TX_CM - fixture.TX_SWING
    lines = [f"magpie-tap GCA range, CTLE code {ctle}", f'.include "{setting.header}"', f'.include "{setting.netlist}"',
             f'.include "{setting.channel}"', f".param vdd={vdd}",
             "vdd vdd 0 {vdd}",
             "ibias_ctle vdd ib_ctle 50u", "ibias_gca vdd ib_gca 50u",
             # static transmitter, AC on both sides for the GCA's own gain
             f"vtxp txp_src 0 dc {high} ac 0.5", f"vtxn txn_src 0 dc {low} ac -0.5",
             "rtxp txp_src txp 50", "rtxn txn_src txn 50"]
    lines += fixture.board()
    lines += [f"vctle{bit} ctle_{bit} 0 {{{'vdd' if ctle >> bit & 1 else 0}}}" for bit in range(3)]
    # the GAIN bits from one swept code, so that each code's operating point starts from the last one's
    lines += ["vcode gaincode 0 0"]
    lines += [f"bgain{bit} gain_{bit} 0 V={vdd}*(floor((v(gaincode)+0.5)/{2 ** bit})-2*floor((v(gaincode)+0.5)/{2 ** (bit + 1)}))"
              for bit in range(5)]
    lines += ["xctle padp padn ctp ctn ctle_0 ctle_1 ctle_2 ib_ctle vdd 0 mt_ctle",
              "cwctp ctp 0 10f", "cwctn ctn 0 10f",
              "xgca ctp ctn xp xn gain_0 gain_1 gain_2 gain_3 gain_4 0 ib_gca vdd 0 mt_gca",
              f"csump xp 0 {SUMMERS}", f"csumn xn 0 {SUMMERS}", f"cwxp xp 0 {WIRE}", f"cwxn xn 0 {WIRE}"]
    control = [".control", "set num_threads=1"]
    # every code at +1, then at -1: one DC sweep each (a plain .op a code starts from nothing; at ff each needs gmin stepping)
    for sign, p, n in (("plus", high, low), ("minus", low, high)):
        control += [f"alter vtxp dc = {p}", f"alter vtxn dc = {n}", f"dc vcode {CODES[0]} {CODES[-1]} 1",
                    "let levels = v(xp) - v(xn)", "let inputs = v(ctp) - v(ctn)", "let cms = (v(xp) + v(xn))/2",
                    "let k = 0", f"while k < {len(CODES)}",
                    "let level = levels[k]", "let input = inputs[k]", "let cm = cms[k]", f"let c = k + {CODES[0]}",
                    f'echo "op $&c {sign} $&level $&input' + (' $&cm"' if sign == "plus" else '"'),
                    "let k = k + 1", "end"]
    for code in CODES if small_signal else ():
        control += [f"alter vcode dc = {code}", f"alter vtxp dc = {fixture.TX_CM}", f"alter vtxn dc = {fixture.TX_CM}",
                    "ac dec 1 10meg 1g",
                    "let gain = mag((v(xp) - v(xn))/(v(ctp) - v(ctn)))",
                    "meas ac gain_low find gain at=10meg", "meas ac gain_high find gain at=1g",
                    f'echo "ac {code} $&gain_low $&gain_high"',
                    # each .ac keeps about 150 MB in ngspice until its plot goes (5.1 GB for the 32 codes at once)
                    "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control)


def read(log, small_signal=True):
    """Per code: level (+1), level (-1), GCA input at +1 and -1, output common mode, small-signal gains."""
    rows = {}
    for code, sign, level, source, *cm in re.findall(r"(?m)^op (\d+) (plus|minus) (\S+) (\S+)\s*(\S*)$", log):
        row = rows.setdefault(int(code), {})
        row[f"level_{sign}"], row[f"input_{sign}"] = float(level), float(source)
        if sign == "plus":
            row["cm"] = float(cm[0])
    for code, low, high in re.findall(r"(?m)^ac (\d+) (\S+) (\S+)$", log):
        rows[int(code)].update(gain_dc=float(low), gain_1g=float(high))
    missing = [code for code in CODES if len(rows.get(code, {})) != (7 if small_signal else 5)]
    if missing:
        raise spice_run.SimulationFailed(f"the GCA deck gave no complete figures for codes {missing}")
    return rows


def analyse(rows, small_signal=True):
    codes = np.array(list(CODES))
    level = np.array([rows[c]["level_plus"] for c in codes])
    if np.any(np.diff(level) <= 0):
        raise spice_run.SimulationFailed("the long-run level does not rise with every GAIN code")
    nearest = int(np.argmin(abs(level - TARGET)))
    result = {"nearest": nearest, "level": level, "cm": np.array([rows[c]["cm"] for c in codes])}
    if small_signal:
        gain_dc = np.array([rows[c]["gain_dc"] for c in codes])
        large = (rows[nearest]["level_plus"] - rows[nearest]["level_minus"]) / \
            (rows[nearest]["input_plus"] - rows[nearest]["input_minus"])
        result.update(gain_dc=gain_dc, gain_1g=np.array([rows[c]["gain_1g"] for c in codes]),
                      steps=20 * np.log10(gain_dc[1:] / gain_dc[:-1]),
                      compression=20 * np.log10(large / gain_dc[nearest]))
    return result


class Setting:
    def __init__(self, args):
        if os.environ.get("SIGNOFF_HEADER"):
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            if not (args.header and args.netlist and args.vdd):
                sys.exit("gca.py: outside the sign-off command give --header, --netlist and --vdd (design runs)")
            self.folder = Path(args.folder or ROOT / "build" / "gca")
            self.header, self.netlist, self.vdd = Path(args.header).resolve(), Path(args.netlist).resolve(), args.vdd
        self.folder = self.folder.resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        for path in (self.header, self.netlist):
            if not path.exists():
                sys.exit(f"gca.py: missing {path}")
        self.channel = self.folder / "channel.spice"
        self.channel.write_text(ladder.library())


def show(name, value, note=""):
    print(f"{name} = {value:.6g}" + (f"    ({note})" if note else ""))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", help="models and corner, design runs only")
    parser.add_argument("--netlist", help="the leaf cells, design runs only")
    parser.add_argument("--vdd", type=float, help="supply, design runs only")
    parser.add_argument("--folder", help="run folder, design runs only")
    args = parser.parse_args()
    setting = Setting(args)
    results = {}
    try:
        # the GCA's own gain from the first CTLE code; the CTLE's codes change no DC level, which the others show
        for ctle in CTLE_CODES:
            small_signal = ctle == CTLE_CODES[0]
            log, _ = spice_run.run(deck(setting, ctle, small_signal), setting.folder, f"gca_ctle{ctle}")
            results[ctle] = analyse(read(log, small_signal), small_signal)
    except spice_run.SimulationFailed as failure:
        sys.exit(f"gca.py: {failure}")
    main_run = results[CTLE_CODES[0]]
    db = lambda x: 20 * np.log10(x)
    for code in (0, 31):
        show(f"gain_dc_db_{code}", db(main_run["gain_dc"][code]), f"XP - XN over CTP - CTN at 10 MHz, code {code}")
        show(f"gain_1g_db_{code}", db(main_run["gain_1g"][code]), "at 1 GHz")
    show("step_min_db", main_run["steps"].min(), "DC gain step between neighbouring codes")
    show("step_max_db", main_run["steps"].max())
    show("output_cm_v", main_run["cm"][main_run["nearest"]], "XP and XN mean at the code nearest 100 mV")
    show("output_cm_min_v", main_run["cm"].min(), "over all codes")
    show("output_cm_max_v", main_run["cm"].max())
    for ctle in CTLE_CODES:
        run = results[ctle]
        show(f"level_mv_0_ctle{ctle}", run["level"][0] * 1e3, "XP - XN, transmitter at +1, code 0")
        show(f"level_mv_31_ctle{ctle}", run["level"][31] * 1e3, "code 31")
        show(f"code_100mv_ctle{ctle}", run["nearest"], "GAIN code nearest a 100 mV long-run level")
        show(f"level_mv_nearest_ctle{ctle}", run["level"][run["nearest"]] * 1e3)
        show(f"code_spare_ctle{ctle}", min(run["nearest"], 31 - run["nearest"]), "codes left at the nearer end")
    nearest = main_run["nearest"]
    show("gain_dc_db_nearest", db(main_run["gain_dc"][nearest]), "GCA at the code nearest 100 mV, CTLE 7")
    show("peaking_db_nearest", db(main_run["gain_1g"][nearest] / main_run["gain_dc"][nearest]), "its 1 GHz gain over DC")
    show("compression_db", main_run["compression"], "large-signal over small-signal GCA gain at that level, CTLE 7")
    show("linearity_error_db", abs(main_run["compression"]), "its size, either sign")


if __name__ == "__main__":
    main()
