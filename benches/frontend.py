"""Front-end transfer from the drop-1 pads to XP - XN at every CTLE and GAIN code, one .ac deck."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import fixture  # noqa: E402
import spice_run  # noqa: E402

CTLE_CODES, GAIN_CODES = 8, 32
SWEEP = "dec 30 1e6 3e10"
SAVED = ("padp", "padn", "xlane.xp", "xlane.xn")


def quiet_codes(ctle=0, gain=0):
    """Every tap at code 0, trims at 16, CAL and SEL off."""
    codes = {bus: 0 for bus in fixture.CODE_BUSES}
    codes.update({name: 16 for name in ("TME", "TEE", "TMO", "TEO")})
    codes.update({"CTLE": ctle, "GAIN": gain})
    return codes


def deck(setting):
    """The lane as in the lane bench, its pads driven by a differential AC current; the control block steps
    through every code by altering the code pins' sources.

    H is a ratio to the pads' own voltage, so what drives the pads does not enter it: segment A is left out
    and the pads take the transmitter's common mode through its 50 ohm a side. Drop 2 stays on the pads."""
    body = ["rtxp padp txcm 50", "rtxn padn txcm 50", f"vtxcm txcm 0 {fixture.TX_CM}",
            "xlbp padp drop2p mt_line_b", "xlbn padn drop2n mt_line_b",
            f"xdrop2 drop2p drop2n vcm2 vdd 0 {setting.cell('mt_term')}",
            "iacp 0 padp dc 0 ac 1", "iacn 0 padn dc 0 ac 1 180"]
    body += fixture.clock_sources(3e-9, lambda n: 0.0) + fixture.supplies() + fixture.code_sources(quiet_codes())
    body += fixture.lane_instance()
    shunt = [".option rshunt=1e12"] if getattr(setting, "behavioural", None) else []

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(f"v({node})" for node in SAVED)]
    level = {0: "0", 1: f"{setting.vdd}"}
    state = {("CTLE", bit): 0 for bit in range(3)} | {("GAIN", bit): 0 for bit in range(5)}
    for ctle in range(CTLE_CODES):
        for gain in range(GAIN_CODES):
            for bus, code in (("CTLE", ctle), ("GAIN", gain)):
                for bit in range(fixture.CODE_BUSES[bus]):
                    value = code >> bit & 1
                    if state[(bus, bit)] != value:
                        control.append(f"alter v{bus.lower()}{bit} dc = {level[value]}")
                        state[(bus, bit)] = value
            control += [f"ac {SWEEP}",
                        "let h = (v(xlane.xp) - v(xlane.xn)) / (v(padp) - v(padn))",
                        "let hr = real(h)", "let hi = imag(h)",
                        f"wrdata fe_{ctle}_{gain}.dat hr hi", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(setting.head("magpie-tap front-end transfer at every code") + body + shunt + control)


def transfer(setting):
    """H(f) from the pads' differential voltage to XP - XN at every code: {"frequency": [F] Hz,
    "h": complex [8][32][F]}."""
    spice_run.run(deck(setting), setting.folder, "frontend", reuse=getattr(setting, "reuse", False))
    frequency, h = None, np.zeros((CTLE_CODES, GAIN_CODES, 0), dtype=complex)
    for ctle in range(CTLE_CODES):
        for gain in range(GAIN_CODES):
            table = spice_run.read_table(setting.folder / f"fe_{ctle}_{gain}.dat")
            if frequency is None:
                frequency = table["frequency"]
                h = np.zeros((CTLE_CODES, GAIN_CODES, frequency.size), dtype=complex)
            elif not np.array_equal(table["frequency"], frequency):
                raise spice_run.SimulationFailed(f"fe_{ctle}_{gain}.dat has another frequency grid")
            h[ctle, gain] = table["hr"] + 1j * table["hi"]
    if not np.all(np.isfinite(h)) or np.any(np.abs(h[:, :, 0]) == 0):
        raise spice_run.SimulationFailed("the front-end transfer has a zero or non-finite value")
    return {"frequency": frequency, "h": h}


def summary(result):
    """DC gain and peaking at 1 GHz (dB) at every code."""
    f, h = result["frequency"], result["h"]
    dc = 20 * np.log10(np.abs(h[:, :, 0]))
    at_1g = 20 * np.log10(np.abs(np.array([[np.interp(1e9, f, np.abs(h[c, g])) for g in range(GAIN_CODES)]
                                           for c in range(CTLE_CODES)])))
    return dc, at_1g - dc


def main():
    import lane
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model" / "frontend"))
    parser.add_argument("--behavioural")
    parser.add_argument("--reuse", action="store_true")
    setting = lane.Setting(parser.parse_args())
    try:
        result = transfer(setting)
    except spice_run.SimulationFailed as failure:
        sys.exit(f"frontend.py: {failure}")
    dc, peaking = summary(result)
    np.savez(setting.folder / "frontend.npz", frequency=result["frequency"], h=result["h"])
    for ctle in range(CTLE_CODES):
        print(f"CTLE {ctle}: DC gain {dc[ctle, 0]:6.2f} .. {dc[ctle, -1]:6.2f} dB over GAIN 0..31, "
              f"peaking at 1 GHz {peaking[ctle, 0]:5.2f} .. {peaking[ctle, -1]:5.2f} dB")


if __name__ == "__main__":
    main()
