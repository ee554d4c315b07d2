"""StrongARM characterisation for the lane model: trim shift at every code, hysteresis, offset, noise, resolve.

characterise(setting, common_modes=None) runs one block deck at the setting's corner: the path's early
and main StrongARMs, each with its SR latch and the lane's loads, on an integrator emulator (200 fF MIM
and 50 fF of wiring a side, reset to VDD, driven by high-impedance current sinks, so kickback stays on
it) at VDD - 0.25 V and 1.35 V unless given, then a .noise deck of the input pair for each instant.
About 100 CPU seconds a corner. Every threshold is the integrator's differential at the sampler's clock
edge at which the decision turns, found by bisection, one sampler at a time; the decision before each
test is a 1 taken at 150 mV (a 0 for the second hysteresis reading). A wide search does not run the
trials that a window about the expected threshold decides, and a code between is searched on its
bisection's grid from a guess of its threshold out of the codes before it: the trials whose readings the
figures take are those of the plain bisection, in 171 to 176 transients at tt, ss and ff instead of 320.

Returned, for "early" and "main" (sampler = dict below):
    common_mode_v       integrator common mode at the sampler's clock edge, V
    offset_mv           threshold at code 16, nominal devices, midway between those after a 1 and after a 0, mV
    trim_shift_mv       32 values: threshold at each code less that at code 16, each after a 1, mV (a higher
                        code gives more ones, so the shift falls with the code)
    trim_lsb_mv         (shift at code 0 - shift at code 31) / 31, mV
    trim_span_mv        (shift at code 0, shift at code 31), mV
    hysteresis_mv       threshold shift after a decision, signed: positive favours repeating the last
                        decision; it holds the sampler's own part and the kickback its reset leaves on
                        the integrator
    hysteresis_parts_mv {"node": sampler's own, "kickback": left on the integrator}, mV
    noise_mv_rms        input-referred noise, mV rms, and noise_method, how it was obtained
    aperture_ps         integration time used for the noise, ps
    resolve_ps          {"10mv": ..., "5mv": ...}: clock 50 % to output 50 %, worst sign, after a
                        150 mV decision of the other sign, ps
plus "corner", "vdd", "cpu_s", "transients" (the block deck's) and "noise_method".

A decision model that uses these: the sampler decides 1 when
    input > offset_mv + trim_shift_mv[code] - hysteresis_mv * previous,  previous = +1 or -1.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import spice_run  # noqa: E402

CODES = 32
MIDDLE = 16
INSTANCES = ("early", "main")
PREVIOUS_MV = 150.0
NOISE_FREQUENCY = 1e9          # white-noise level read here; flicker is negligible over a tens-of-ps aperture
NOISE_METHOD = ("input pair and tail at their evaluation bias (tail on, inputs at the common mode, drains at "
                "3/4 of VDD): .noise of the differential drain current referred to the input; the white level "
                "at 1 GHz integrated over 1/(2 T) for an integrating aperture T, the time from the clock's 50 % "
                "crossing until the pair's drains have fallen to VDD/2 in the block run")


def default_common_modes(vdd):
    """The lane's plan values: VDD - 0.25 V at the early instant, 1.35 V at the main one."""
    return {"early": vdd - 0.25, "main": 1.35}


# ------------------------------------------------------------------ decks

def fixture(cell_sa, cell_sr):
    """Early and main samplers on one integrator emulator; cycle 0 decides at the prior input, cycle 1 is the test."""
    loads = []
    for node in ("ep", "en", "mp", "mn", "qe", "qeb", "qm", "qmb"):
        for k in (1, 2):
            loads.append(f"XMl{node}{k} 0 {node} 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 "
                         "pd=4.58 ps=4.58 mult=1 m=1")
        loads.append(f"Cw{node} {node} 0 10f")
    trims = [f"Vt{who}{bit} t{who}{bit} 0 {{{'vdd' if bit == 4 else 0}}}" for who in "em" for bit in range(5)]
    return f"""
Vdd vdd 0 {{vdd}}
Vcke ckeg 0 pulse(0 {{vdd}} 225p 50p 50p 450p 1n)
Rcke ckeg cke 50
Vckm ckmg 0 pulse(0 {{vdd}} 475p 50p 50p 450p 1n)
Rckm ckmg ckm 50
Vrst rstg 0 pulse(0 {{vdd}} 0 50p 50p 700p 1n)
Rrst rstg rstb 50
Vrsti rstig 0 pulse({{vdd}} 0 0 50p 50p 700p 1n)
Rrsti rstig rst 50
XCip inp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCin inn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cwip inp 0 50f
Cwin inn 0 50f
Vddi vddi 0 {{vdd}}
XMrp inp rstb vddi vddi sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=2.9 as=2.9 pd=24 ps=24 mult=1 m=1
XMrn inn rstb vddi vddi sky130_fd_pr__pfet_01v8 L=0.15 W=40 nf=8 ad=2.9 as=2.9 pd=24 ps=24 mult=1 m=1
XMdp inp rst inp vddi sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.45 pd=12 ps=12 mult=1 m=1
XMdn inn rst inn vddi sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=4 ad=1.45 as=1.45 pd=12 ps=12 mult=1 m=1
Vw1 w1 0 pulse(0 1 50p 10p 10p 190p 1n)
Vw2 w2 0 pulse(0 1 250p 10p 10p 205p 1n)
Vdw1 dw1 0 pulse(0 1 70p 10p 10p 120p 1n)
Vdw2 dw2 0 pulse(0 1 270p 10p 10p 150p 1n)
Vh1 h1 0 pwl(0 0 0.9n 0 0.91n 1)
Vi1 i1 0 dc 0
Vi2 i2 0 dc 0
Vprior prior 0 dc 0
Vxe xe 0 dc 0
Vxm xm 0 dc 0
Bae ae 0 V = v(prior)*(1 - v(h1)) + v(xe)*v(h1)
Bam am 0 V = v(xm)*v(h1)
Bip inp 0 I = v(i1)*v(w1) + v(i2)*v(w2) - 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))
Bin inn 0 I = v(i1)*v(w1) + v(i2)*v(w2) + 0.8m*(v(dw1)*v(ae) + v(dw2)*v(am))
""" + "\n".join(trims) + f"""
Xsae inp inn cke ep en te0 te1 te2 te3 te4 vdd 0 {cell_sa}
Xsam inp inn ckm mp mn tm0 tm1 tm2 tm3 tm4 vdd 0 {cell_sa}
Xsre ep en qe qeb vdd 0 {cell_sr}
Xsrm mp mn qm qmb vdd 0 {cell_sr}
""" + "\n".join(loads) + "\n"


def _set_code(who, code, vdd):
    return [f"alter vt{who}{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(5)]


def _trial(extra=(), who=None):
    """One two-cycle run and the readings of the test cycle. A run from which no main decision is read (who
    "e") stops just after the early reading at 1.70 ns, a run for the main sampler (who "m") just after its
    reading at 1.95 ns: up to there their time points are those of the full 2 ns run, the largest step being
    10 ps in each."""
    stop = {"e": "1.71n", "m": "1.96n"}.get(who, "2n")
    lines = [f"tran 10p {stop}", "let trials = trials + 1", "let dif = v(inp) - v(inn)",
             "let cmv = (v(inp) + v(inn))/2",
             "meas tran din_e find dif at=1.225n", "meas tran din_m find dif at=1.475n",
             "meas tran cme find cmv at=1.225n", "meas tran cmm find cmv at=1.475n",
             "meas tran ep_v find v(ep) at=1.70n", "meas tran en_v find v(en) at=1.70n"]
    if who != "e":
        lines += ["meas tran mp_v find v(mp) at=1.95n", "meas tran mn_v find v(mn) at=1.95n"]
    return lines + list(extra)


def _decided(who):
    return ("ep_v", "en_v") if who == "e" else ("mp_v", "mn_v")


def _echo(who, tag, also):
    return ["let th = 500*(d_low + d_high)", "let x_th = (low + high)/2",
            f'echo "CHAR {tag} {who} $&th $&x_th $&cm_v"'] + (
            [f'echo "CHAR {also} {who} $&th $&x_th $&cm_v"'] if also else [])


def _search(who, tag, centre, half, steps, also=None, window=None):
    """Bisection of one sampler's threshold on the emulator's first window, which both samplers see; prints
    the measured input at the turn. The second window stays empty, so every search sees one input shape.

    window = (middle, half width) in volts at the emulator's input, where the threshold is expected: a trial
    outside it is not run, its decision taken from its side. Each end of the final bracket so taken, which
    the figure reads, is run at the end (the final step's last, whose common mode is read); if its decision
    differs, the search starts again with every trial run. So the trials, readings and figures are those
    of the plain bisection, and the window only saves trials."""
    up, down = _decided(who)
    start = [f"let low = {centre} - {half}", f"let high = {centre} + {half}", "let d_low = -1", "let d_high = 1",
             "let step = 0", "let sl = 0", "let sh = 0"]
    trial = ["alter vxe dc = mid", *_trial(who=who), f"let cm_v = cm{who}", f"if {up} > {down}",
             "  let high = mid", f"  let d_high = din_{who}", "  let sh = 0", "  let fin = 1", "else",
             "  let low = mid", f"  let d_low = din_{who}", "  let sl = 0", "  let fin = -1", "end"]
    if window is None:
        return (start + ["alter vxm dc = 0", f"while step < {steps}", "  let mid = (low + high)/2",
                         *["  " + line for line in trial], "  let step = step + 1", "end"] + _echo(who, tag, also))
    middle, width = window
    lines = start + ["alter vxm dc = 0", "let guess = 1", f"let wlo = {middle} - {width}",
                     f"let whi = {middle} + {width}", "let redo = 1", "while redo > 0", "  let redo = 0",
                     f"  while step < {steps}", "    let mid = (low + high)/2",
                     "    let out = guess*((mid gt whi) + (mid lt wlo))", "    if out > 0",
                     "      if mid > whi", "        let high = mid", "        let sh = 1", "        let fin = 1",
                     "      else", "        let low = mid", "        let sl = 1", "        let fin = -1", "      end",
                     "    else", *["      " + line for line in trial], "    end", "    let step = step + 1", "  end"]
    for end, mark, final in (("high", "sh", False), ("low", "sl", False), ("high", "sh", True), ("low", "sl", True)):
        fin = ("fin > 0" if end == "high" else "fin < 0") if final else ("fin < 0" if end == "high" else "fin > 0")
        agrees = f"{up} > {down}" if end == "high" else f"{up} <= {down}"
        lines += [f"  if redo = 0 and {mark} > 0 and {fin}", f"    let mid = {end}", "    alter vxe dc = mid",
                  *["    " + line for line in _trial(who=who)], f"    if {agrees}", f"      let d_{end} = din_{who}",
                  f"      let {mark} = 0", *([f"      let cm_v = cm{who}"] if final else []), "    else",
                  "      let guess = 0", "      let redo = 1", *["      " + line for line in start], "    end", "  end"]
    return lines + ["end"] + _echo(who, tag, also)


LINE_HALF = 0.004        # a code between 0, 16 and 31: a 4-step bisection over the line +- 4 mV
LINE_STEPS = 4
GRID = 2 ** (LINE_STEPS - 1) - 1            # its trials lie up to 7 grid steps either side of the line
GRID_STEP = 2 * LINE_HALF / 2 ** LINE_STEPS     # 0.5 mV


def _walk(who, tag, centre, guess):
    """A code's threshold on the grid of the bisection over centre +- LINE_HALF: trials at centre + j GRID_STEP,
    from the grid point nearest the guess towards the turn, until two neighbouring points decide apart.
    Those two are the last low and last high trials the bisection runs, so the bracket, readings and figure
    are the bisection's; a turn beyond the last grid point leaves the search unclosed, as there."""
    up, down = _decided(who)
    return [f"let centre = {centre}", f"let j = floor(({guess} - centre)/{GRID_STEP} + 0.5)",
            f"if j > {GRID}", f"  let j = {GRID}", "end", f"if j < {-GRID}", f"  let j = {-GRID}", "end",
            f"let lo_j = {-GRID - 1}", f"let hi_j = {GRID + 1}", "let d_low = -1", "let d_high = 1", "let go = 1",
            "alter vxm dc = 0", "while go > 0", f"  let mid = centre + j*{GRID_STEP}", "  alter vxe dc = mid",
            *["  " + line for line in _trial(who=who)], f"  let cm_v = cm{who}",
            f"  if {up} > {down}", "    let hi_j = j", f"    let d_high = din_{who}", "    let j = j - 1", "  else",
            "    let lo_j = j", f"    let d_low = din_{who}", "    let j = j + 1", "  end",
            f"  let go = (hi_j - lo_j gt 1)*(j ge {-GRID})*(j le {GRID})", "end",
            f"let low = centre + lo_j*{GRID_STEP}", f"let high = centre + hi_j*{GRID_STEP}"] + _echo(who, tag, None)


def guess_terms(code):
    """Codes whose thresholds give this code's guess: (previous, from, to), the guess being the previous
    code's threshold plus the step from code `from` to code `to`, where the same lowest bit first turns on
    (a binary trim: the same bits switch). Powers of two take the step from 0 to 1; code 1 has no such step
    and takes the line of its grid (None)."""
    if not 0 < code < CODES - 1 or code == MIDDLE:
        raise ValueError(f"code {code} is searched wide, not guessed")
    low_bit = code & -code
    if code == 1:
        return None
    if low_bit == code:
        return code - 1, 0, 1
    return code - 1, low_bit - 1, low_bit


def _both(code, vdd, search_e, search_m):
    """The early sampler's search, then the main one's with the early sampler's code far from it, so the early
    decision is firm and quick and does not move the main sampler's input while it decides."""
    far = 0 if code >= MIDDLE else CODES - 1
    return (_set_code("e", code, vdd) + _set_code("m", code, vdd) + search_e + [f"let xe{code} = x_th"] +
            _set_code("e", far, vdd) + search_m + [f"let xm{code} = x_th"])


# Windows (volts at the emulator's input, 1.6 to 1.8 times the sampler's input) where a wide search's threshold
# is expected: nominal devices put code 16 within a millivolt of zero input and the main sampler's within a
# fraction of one of the early's; code 0 lies 16 codes of 3 to 4 mV above it, the main one at 0.84 to 0.91
# of the early's distance at tt, ss and ff; code 31 within 0.1 mV of the line from code 16 through code 0;
# after a 0 code 16 moves by 1 mV at most. A threshold outside its window costs a search in full.
WINDOW_16 = 0.002
WINDOW_0 = ("(zero + 0.1)", 0.04)
WINDOW_0_MAIN = 0.008
WINDOW_31 = 0.002
WINDOW_AFTER = 0.002


def _guess(who, code):
    terms = guess_terms(code)
    if terms is None:
        return f"(x{who}16 + {code - MIDDLE}*slope_{who})"
    previous, start, end = terms
    return f"(x{who}{previous} + x{who}{end} - x{who}{start})"


def char_deck(setting, common_modes):
    vdd = setting.vdd
    cm_e, cm_m = common_modes["early"], common_modes["main"]
    names = ("low high d_low d_high step mid th x_th cm_v cme cmm pass current1 current2 zero slope_e slope_m "
             "ke km set_e set_m target t_e t_m ta_e ta_m d_e d_m up_v down_v trials sl sh fin guess wlo whi "
             "redo out centre j lo_j hi_j go").split()
    names += [f"x{w}{code}" for w in "em" for code in range(CODES)]
    control = [".control", "set num_threads=1", f"let supply = {vdd}", f"let half = {vdd / 2}"]
    control += [f"let {name} = 0" for name in names]
    # common mode: three corrections against the levels read at the instants
    control += [f"let current1 = {(vdd - cm_e) * 0.33e-12 / 200e-12:.6e}",
                f"let current2 = {(cm_e - cm_m) * 0.33e-12 / 250e-12:.6e}",
                "while pass < 3", "  alter vi1 dc = current1", "  alter vi2 dc = current2",
                *["  " + line for line in _trial(who="e")],
                f"  let current1 = current1 + (cme - {cm_e})*0.33e-12/200e-12",
                f"  let current2 = current2 + (cmm - {cm_m})*0.33e-12/250e-12 - (cme - {cm_e})*0.33e-12/250e-12",
                "  let pass = pass + 1", "end", "alter vi1 dc = current1", "alter vi2 dc = current2"]
    # the first window's setting that gives zero input at the early instant
    control += ["let pass = 0", "while pass < 3", "  alter vxe dc = zero", "  alter vxm dc = 0",
                *["  " + line for line in _trial(who="e")], "  let zero = zero - din_e*1.6", "  let pass = pass + 1",
                "end"]
    # Every code is searched after a 1 decided at 150 mV, so the curve holds no hysteresis: codes 16, 0 and 31
    # wide, the rest on the grid of a 4-step bisection about the line through them, wide again if outside it.
    # Code 16 is also "after +1".
    control += [f"alter vprior dc = {PREVIOUS_MV / 1000:g}"]
    control += _both(MIDDLE, vdd, _search("e", f"code {MIDDLE}", "zero", 0.16, 10, "after +1", ("zero", WINDOW_16)),
                     _search("m", f"code {MIDDLE}", "zero", 0.16, 10, "after +1", ("xe16", WINDOW_16)))
    control += _both(0, vdd, _search("e", "code 0", "zero", 0.16, 9, window=WINDOW_0),
                     _search("m", "code 0", "zero", 0.16, 9, window=("(xm16 + 0.87*(xe0 - xe16))", WINDOW_0_MAIN)))
    last = CODES - 1
    control += _both(last, vdd, *[_search(w, f"code {last}", "zero", 0.16, 9,
                                          window=(f"(x{w}16 - {last - MIDDLE}*(x{w}0 - x{w}16)/{MIDDLE})", WINDOW_31))
                                  for w in "em"])
    control += ["let slope_e = (xe31 - xe0)/31", "let slope_m = (xm31 - xm0)/31"]
    for code in range(1, CODES - 1):
        if code != MIDDLE:
            control += _both(code, vdd, *[
                _walk(w, f"code {code}", f"(x{w}16 + {code - MIDDLE}*slope_{w})", _guess(w, code)) +
                ["if d_low = -1 or d_high = 1", *["  " + line for line in _search(w, f"code {code}", "zero", 0.16, 9)],
                 "end"] for w in "em"])
    # hysteresis: the threshold after a 0, and the input the resets leave with no charge after each sign
    control += [f"alter vprior dc = {-PREVIOUS_MV / 1000:g}"]
    control += _both(MIDDLE, vdd, *[_search(w, "after -1", f"x{w}16", 0.01, 7, window=(f"x{w}16", WINDOW_AFTER))
                                    for w in "em"])
    for sign in (1, -1):
        control += [f"alter vprior dc = {sign * PREVIOUS_MV / 1000:g}"]
        control += _set_code("e", MIDDLE, vdd) + ["alter vxe dc = zero", "alter vxm dc = 0", *_trial(who="e"),
                                                  "let ke = 1000*din_e"]
        control += _set_code("e", 0, vdd) + [*_trial(who="e"), "let km = 1000*din_m",
                                             f'echo "CHAR left {sign:+d} $&ke $&km"']
    control += _set_code("e", MIDDLE, vdd)
    # resolve after a decision of the other sign; both samplers see the target, set by two corrections
    saves = ["let cde = (v(xsae.dp) + v(xsae.dn))/2", "let cdm = (v(xsam.dp) + v(xsam.dn))/2"]
    for size in (10, 5):
        for sign in (1, -1):
            target = sign * size / 1000
            control += [f"alter vprior dc = {-sign * PREVIOUS_MV / 1000:g}", f"let target = {target}",
                        "let set_e = zero + target*1.6", "let set_m = 0", "let pass = 0",
                        "while pass < 2", "  alter vxe dc = set_e", "  alter vxm dc = set_m",
                        *["  " + line for line in _trial(saves)],
                        "  let set_e = set_e + (target - din_e)*1.6", "  let set_m = set_m + (target - din_m)*1.15",
                        "  let pass = pass + 1", "end"]
            up_e, up_m = ("ep", "mp") if sign > 0 else ("en", "mn")
            down_e, down_m = ("en", "mn") if sign > 0 else ("ep", "mp")
            for who, clock, up, down, start, cd in (("e", "cke", up_e, down_e, "1.1n", "cde"),
                                                     ("m", "ckm", up_m, down_m, "1.35n", "cdm")):
                read = "1.70n" if who == "e" else "1.95n"
                control += [f"meas tran up_v find v({up}) at={read}", f"meas tran down_v find v({down}) at={read}",
                            "if up_v > half and down_v < half",
                            f"  meas tran t_{who} trig v({clock}) val=half rise=1 td={start} "
                            f"targ v({up}) val=half rise=1 td={start}",
                            f"  meas tran ta_{who} trig v({clock}) val=half rise=1 td={start} "
                            f"targ {cd} val=half fall=1 td={start}",
                            "else", f"  let t_{who} = -1", f"  let ta_{who} = -1", "end",
                            f"let t_{who} = 1e12*t_{who}", f"let ta_{who} = 1e12*ta_{who}",
                            f"let d_{who} = 1000*din_{who}",
                            f'echo "CHAR resolve {who} {size} {sign:+d} $&t_{who} $&ta_{who} $&d_{who}"']
    control += ['echo "CHAR trials $&trials"', ".endc", ".end"]
    body = fixture(setting.cell("mt_strongarm"), setting.cell("mt_srlatch"))
    return "\n".join(setting.head("magpie-tap StrongARM characterisation") + [body] + control)


def pair_lines(netlist_text):
    """The input pair and tail of mt_strongarm from a netlist, continuation lines joined."""
    text = netlist_text.replace("\n+", " ")
    match = re.search(r"(?ims)^\.subckt\s+mt_strongarm\s.*?^\.ends", text)
    if not match:
        raise ValueError("the netlist holds no mt_strongarm subcircuit")
    found = {}
    for line in match.group(0).splitlines():
        words = line.split()
        if words and words[0].upper() in ("XM1", "XM2", "XMTAIL"):
            found[words[0].upper()] = words
    if set(found) != {"XM1", "XM2", "XMTAIL"}:
        raise ValueError("mt_strongarm lacks its input pair or tail (XM1, XM2, XMtail)")
    return found


def noise_deck(setting, common_mode, netlist_text):
    vdd = setting.vdd
    devices = pair_lines(netlist_text)
    nets = {"XM1": ["dpx", "gp", "tail", "0"], "XM2": ["dnx", "gn", "tail", "0"], "XMTAIL": ["tail", "vdd", "0", "0"]}
    lines = [" ".join([words[0]] + nets[name] + words[5:]) for name, words in devices.items()]
    return "\n".join(setting.head("magpie-tap StrongARM input pair noise") + [
        f"Vdd vdd 0 {vdd}", f"Vgp gp 0 dc {common_mode} ac 1", f"Vgn gn 0 dc {common_mode}",
        f"Vdp dpx 0 dc {0.75 * vdd}", f"Vdn dnx 0 dc {0.75 * vdd}", "Hp op 0 Vdp 1", "Hn on 0 Vdn 1", *lines,
        ".options sparse", ".control", "set num_threads=1", "noise v(op,on) Vgp dec 20 1e8 1e10", "setplot noise1",
        "set wr_singlescale", "set wr_vecnames", "wrdata pair_noise.dat inoise_spectrum", ".endc", ".end"])


# ------------------------------------------------------------------ analysis

LINE = re.compile(r"^CHAR (.*)$", re.M)


def parse_log(text):
    """CHAR lines of the characterisation deck: {"codes": {code: (th_e, th_m, cm_e, cm_m)}, "after": {sign:
    (th_e, th_m)}, "left": {sign: (early, main)}, "resolve": [...]}; a garbled or missing line raises ValueError.
    A search repeated wide replaces the first reading of its code."""
    result = {"codes": {}, "after": {}, "left": {}, "resolve": []}
    found = {}
    for line in LINE.findall(text):
        words = line.split()
        try:
            if words[0] in ("code", "after"):
                key = (words[0], int(words[1]))
                who = {"e": 0, "m": 1}[words[2]]
                th, _, cm = map(float, words[3:6])
                found.setdefault(key, [None, None, None, None])
                found[key][who], found[key][2 + who] = th, cm
            elif words[0] == "trials":
                if len(words) != 2 or "trials" in result:
                    raise ValueError
                result["trials"] = int(float(words[1]))
            elif words[0] == "left":
                result["left"][int(words[1])] = tuple(map(float, words[2:4]))
            elif words[0] == "resolve":
                who, size, sign = words[1], int(words[2]), int(words[3])
                if who not in ("e", "m"):
                    raise ValueError
                result["resolve"].append((who, size, sign, *map(float, words[4:7])))
            else:
                raise ValueError
        except (ValueError, IndexError, KeyError):
            raise ValueError(f"garbled characterisation line: CHAR {line}") from None
    for (kind, number), row in found.items():
        if None in row:
            raise ValueError(f"{kind} {number}: a sampler's threshold is missing")
        if kind == "code":
            result["codes"][number] = tuple(row)
        else:
            result["after"][number] = tuple(row[:2])
    missing = sorted(set(range(CODES)) - set(result["codes"]))
    if missing:
        raise ValueError(f"no threshold for codes {missing}")
    if set(result["after"]) != {1, -1} or set(result["left"]) != {1, -1}:
        raise ValueError("the hysteresis runs are incomplete")
    if "trials" not in result:
        raise ValueError("the deck printed no count of its transients")
    if len(result["resolve"]) != 8:
        raise ValueError(f"{len(result['resolve'])} resolve readings, 8 expected")
    for row in list(result["codes"].values()) + list(result["after"].values()):
        if not all(math.isfinite(v) for v in row) or abs(row[0]) >= 500 or abs(row[1]) >= 500:
            raise ValueError("a threshold search did not close on a turn of the decision")
    return result


def trim_shift(thresholds):
    """Thresholds at codes 0..31 (mV) less the one at code 16."""
    values = np.asarray(thresholds, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)):
        raise ValueError(f"need {CODES} finite thresholds")
    return values - values[MIDDLE]


def hysteresis(after_plus, after_minus, left_plus, left_minus):
    """Signed hysteresis from the thresholds after each sign and the inputs the resets leave (all mV).

    Positive favours repeating: after a 1 the threshold drops by h and the reset leaves k on the input."""
    node = (after_minus - after_plus) / 2
    kick = (left_plus - left_minus) / 2
    return node + kick, node, kick


def noise_rms(density, aperture):
    """Input-referred rms (V) of a white density (V/sqrt(Hz)) integrated over an aperture (s): bandwidth 1/(2 T)."""
    if not (math.isfinite(density) and density > 0 and math.isfinite(aperture) and aperture > 0):
        raise ValueError("noise density and aperture must be positive")
    return density * math.sqrt(1 / (2 * aperture))


def density_at(frequency, spectrum, at=NOISE_FREQUENCY):
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency.size < 2 or not (frequency[0] <= at <= frequency[-1]):
        raise ValueError("the noise spectrum does not cover the reading frequency")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(spectrum))))


def resolve_worst(rows, who, size):
    """Worst resolve time (ps) of one sampler at one input size over both signs; a wrong decision is infinite."""
    times = [r[3] for r in rows if r[0] == who and r[1] == size]
    if len(times) != 2:
        raise ValueError(f"need both signs for {who} at {size} mV")
    return float("inf") if any(t < 0 for t in times) else max(times)


def assemble(parsed, densities, corner, vdd, cpu):
    out = {"corner": corner, "vdd": vdd, "cpu_s": cpu, "transients": parsed["trials"], "noise_method": NOISE_METHOD}
    for k, who in enumerate(INSTANCES):
        letter = who[0]
        th = [parsed["codes"][c][k] for c in range(CODES)]
        shift = trim_shift(th)
        total, node, kick = hysteresis(parsed["after"][1][k], parsed["after"][-1][k],
                                       parsed["left"][1][k], parsed["left"][-1][k])
        apertures = [r[4] for r in parsed["resolve"] if r[0] == letter and r[4] > 0]
        if not apertures:
            raise ValueError(f"no aperture reading for the {who} sampler")
        aperture = float(np.mean(apertures)) * 1e-12
        out[who] = {
            "common_mode_v": parsed["codes"][MIDDLE][2 + k],
            "offset_mv": (parsed["after"][1][k] + parsed["after"][-1][k]) / 2,
            "trim_shift_mv": [float(v) for v in shift],
            "trim_lsb_mv": float((shift[0] - shift[-1]) / (CODES - 1)),
            "trim_span_mv": (float(shift[0]), float(shift[-1])),
            "hysteresis_mv": total,
            "hysteresis_parts_mv": {"node": node, "kickback": kick},
            "noise_mv_rms": 1000 * noise_rms(densities[who], aperture),
            "aperture_ps": aperture * 1e12,
            "resolve_ps": {"10mv": resolve_worst(parsed["resolve"], letter, 10),
                           "5mv": resolve_worst(parsed["resolve"], letter, 5)},
        }
    return out


def characterise(setting, common_modes=None):
    """Block runs of the early and main StrongARM at the setting's corner; see the module's text."""
    common_modes = dict(common_modes or default_common_modes(setting.vdd))
    log, cpu = spice_run.run(char_deck(setting, common_modes), setting.folder, "sampler_char")
    parsed = parse_log(log)
    netlist_text = Path(setting.netlist).read_text()
    densities = {}
    for who in INSTANCES:
        name = f"sampler_noise_{who}"
        _, more = spice_run.run(noise_deck(setting, parsed["codes"][MIDDLE][2 + INSTANCES.index(who)], netlist_text)
                                .replace("pair_noise.dat", f"{name}.dat"), setting.folder, name)
        cpu += more
        table = spice_run.read_table(setting.folder / f"{name}.dat")
        key = next((k for k in table if "inoise" in k), None)
        if key is None:
            raise ValueError("the noise run wrote no input-referred spectrum")
        densities[who] = density_at(table[next(k for k in table if k != key)], table[key])
    return assemble(parsed, densities, setting.corner, setting.vdd, cpu)


def main():
    import argparse
    import json
    from setting import Setting
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/sampler_char/CORNER)")
    args = parser.parse_args()
    args.behavioural = None
    if not args.folder:
        args.folder = str(ROOT / "build" / "sampler_char" / args.corner)
    setting = Setting(args)
    try:
        result = characterise(setting)
    except (spice_run.SimulationFailed, ValueError) as failure:
        sys.exit(f"sampler_char.py: {failure}")
    print(json.dumps(result, indent=1))


if __name__ == "__main__":
    main()
