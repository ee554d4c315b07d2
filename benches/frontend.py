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


def deck(setting, pairs):
    """The lane as in the lane bench, its pads driven by a differential AC current; the control block steps
    through the (CTLE, GAIN) pairs given by altering the code pins' sources.

    H is a ratio to the pads' own voltage, so what drives the pads does not enter it: segment A is left out
    and the pads take the transmitter's common mode through its 50 ohm a side. Drop 2 stays on the pads.

    Each .ac solves the lane's operating point from nothing. With the clocks at DC the direct Newton solve
    fails on many codes (20 of 39 at tt, all at ff) after its 100 iterations, and the gmin stepping that
    follows starts again from zero; so every code goes straight to gmin stepping (noopiter), and KLU takes
    about half the default solver's time an iteration on the lane. The samplers and latches, held near
    balance by the DC clocks, settle the way rounding drops them; a mirror state moves H by up to 3e-5."""
    body = ["rtxp padp txcm 50", "rtxn padn txcm 50", f"vtxcm txcm 0 {fixture.TX_CM}",
            "xlbp padp drop2p mt_line_b", "xlbn padn drop2n mt_line_b",
            f"xdrop2 drop2p drop2n vcm2 vdd 0 {setting.cell('mt_term')}",
            "iacp 0 padp dc 0 ac 1", "iacn 0 padn dc 0 ac 1 180"]
    body += fixture.clock_sources(3e-9, lambda n: 0.0) + fixture.supplies() + fixture.code_sources(quiet_codes())
    body += fixture.lane_instance()
    shunt = [".option rshunt=1e12"] if getattr(setting, "behavioural", None) else []
    options = [".option klu noopiter"]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(f"v({node})" for node in SAVED)]
    level = {0: "0", 1: f"{setting.vdd}"}
    state = {("CTLE", bit): 0 for bit in range(3)} | {("GAIN", bit): 0 for bit in range(5)}
    for ctle, gain in pairs:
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
    return "\n".join(setting.head("magpie-tap front-end transfer at every code") + body + shunt + options + control)


def separable_pairs(reference):
    """Every CTLE code at the reference GAIN and every GAIN code at the reference CTLE."""
    ctle, gain = reference
    return sorted({(code, gain) for code in range(CTLE_CODES)} | {(ctle, code) for code in range(GAIN_CODES)})


def transfer(setting, reference=None):
    """H(f) from the pads' differential voltage to XP - XN at every code: {"frequency": [F] Hz,
    "h": complex [8][32][F]}.

    With a reference (CTLE, GAIN) only that row and column are simulated, and the rest is the product
        H(c, g) = H(c, g_ref) H(c_ref, g) / H(c_ref, g_ref),
    which holds while the GCA's input loads the CTLE alike at every GAIN code (checked against all 256
    codes at tt: within 1.2 % below 3 GHz). Without one, all 256 codes are simulated."""
    pairs = separable_pairs(reference) if reference is not None else \
        [(ctle, gain) for ctle in range(CTLE_CODES) for gain in range(GAIN_CODES)]
    spice_run.run(deck(setting, pairs), setting.folder, "frontend", reuse=getattr(setting, "reuse", False))
    frequency, measured = None, {}
    for ctle, gain in pairs:
        table = spice_run.read_table(setting.folder / f"fe_{ctle}_{gain}.dat")
        if frequency is None:
            frequency = table["frequency"]
        elif not np.array_equal(table["frequency"], frequency):
            raise spice_run.SimulationFailed(f"fe_{ctle}_{gain}.dat has another frequency grid")
        measured[(ctle, gain)] = table["hr"] + 1j * table["hi"]
    h = np.zeros((CTLE_CODES, GAIN_CODES, frequency.size), dtype=complex)
    for ctle in range(CTLE_CODES):
        for gain in range(GAIN_CODES):
            if (ctle, gain) in measured:
                h[ctle, gain] = measured[(ctle, gain)]
            else:
                c, g = reference
                h[ctle, gain] = measured[(ctle, g)] * measured[(c, gain)] / measured[(c, g)]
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
    from setting import Setting
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model" / "frontend"))
    parser.add_argument("--behavioural")
    parser.add_argument("--reuse", action="store_true")
    parser.add_argument("--reference", help="CTLE,GAIN: simulate that row and column only (default: every code)")
    args = parser.parse_args()
    setting = Setting(args)
    reference = tuple(int(code) for code in args.reference.split(",")) if args.reference else None
    try:
        result = transfer(setting, reference)
    except spice_run.SimulationFailed as failure:
        sys.exit(f"frontend.py: {failure}")
    dc, peaking = summary(result)
    np.savez(setting.folder / "frontend.npz", frequency=result["frequency"], h=result["h"])
    for ctle in range(CTLE_CODES):
        print(f"CTLE {ctle}: DC gain {dc[ctle, 0]:6.2f} .. {dc[ctle, -1]:6.2f} dB over GAIN 0..31, "
              f"peaking at 1 GHz {peaking[ctle, 0]:5.2f} .. {peaking[ctle, -1]:5.2f} dB")


if __name__ == "__main__":
    main()
