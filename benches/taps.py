"""The tap runs: summer, DACs and both samplers a block, clocked through mt_clkbuf, for the integrator gain, each
tap's and the margin DAC's weight per LSB at both instants, the pedestals and the common modes."""

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import fixture
from fixture import UI
from probes import instants, sample, transient
from spice_run import SimulationFailed

# Codes each tap is read at. A DAC's output is not its code times one weight: at tt CPRE gave 0.47 / 0.93 /
# 1.10 mV a code at codes 4 / 11 / 32 (C1 0.63 mV at 10, C2 1.54 mV at 2 and 1.28 mV at 16), so the model
# interpolates between these codes; the last is the one whose weight per code the bench prints.
TAP_CODES = {"cpre": (4, 12, 32), "c1": (4, 12, 32), "c2": (2, 6, 16), "c3": (2, 6, 16)}
TAP_BITS = {"cpre": ("mt_tapdac6", 6), "c1": ("mt_tapdac6", 6), "c2": ("mt_tapdac5", 5), "c3": ("mt_tapdac5", 5)}
MARGIN_CODE = 16
MARGIN_HALVES = {"margin_first": 1, "margin_second": 2}     # MW: bit 0 the first half, bit 1 the second
GAIN_STEP = 20e-3
DRIVE_CM = 1.6


# (name, tap codes with the margin code and MW, data level of every tap, XP - XN held)
TAP_CASES = [("base", {}, 0, 0.0), ("pedestal", {}, 1, 0.0), ("gain_up", {}, 0, GAIN_STEP / 2),
             ("gain_down", {}, 0, -GAIN_STEP / 2)]
TAP_CASES += [(f"{tap}{code}_{data}", {tap: code}, level, 0.0) for tap, codes in TAP_CODES.items()
              for code in codes for data, level in (("one", 1), ("zero", 0))]
TAP_CASES += [(f"{half}_{sign}", {"mg": MARGIN_CODE * (1 if sign == "up" else -1), "mw": mw}, 0, 0.0)
              for half, mw in MARGIN_HALVES.items() for sign in ("up", "down")]


# cases a deck: all sixteen in one deck took over 6 GB of memory in ngspice, so four run at a time
TAP_GROUP = 4
# the last two windows are read: main instants after CLKB's pin rises at 5.5 and 6.5 ns, early ones after CLKPREB's at
# 5.25 and 6.25 ns, each one clock buffer later (77 to 117 ps, ff to ss); the deck ends 0.25 ns after the last pin rise
STOP = 6.75e-9


def driver_loads(setting, n):
    """What else the other path's samplers drive in the lane: mt_path's wire estimates on DPRE and D1 and each
    sampler's SR latch. Without them CPRE's drivers rose faster than in the lane, and CPRE at code 11 read
    10.2 mV where the lane's decks gave 7.8 (tt)."""
    text = setting.levels["mt_path"].read_text()
    wires = dict(re.findall(r"(?im)^cw(dpre|dpreb|d1|d1b)\s+\S+\s+\S+\s+(\S+)\s*$", text))
    if set(wires) != {"dpre", "dpreb", "d1", "d1b"}:
        raise ValueError("spice/mt_path.spice lacks the wire estimates on DPRE, DPREB, D1 and D1B")
    latch = setting.cell("mt_srlatch")
    return ([f"cw{node}{n} {node}{n} 0 {wires[node]}" for node in ("dpre", "dpreb", "d1", "d1b")]
            + [f"xsre{n} dpre{n} dpreb{n} qe{n} qeb{n} vdd 0 {latch}", f"xsrm{n} d1{n} d1b{n} qm{n} qmb{n} vdd 0 {latch}"])


def deck(setting, front_cm, cases, stop):
    """One deck of tap cases (an even number, paired on clock buffers and bias blocks); returns lines and saves."""
    body = fixture.clock_sources(stop, lambda n: 0.0) + ["vdd vdd 0 {vdd}", "vone one 0 {vdd}"]
    # one set of clock buffers and one bias block for each pair of summers, about the load each carries in the lane
    for pair in range(0, len(cases), 2):
        for phase, node in (("CLK", "ck"), ("CLKB", "ckb"), ("CLKPRE", "ckp"), ("CLKPREB", "ckpb")):
            body.append(f"xb{node}{pair} {phase} {node}{pair} vdd 0 {setting.cell('mt_clkbuf')}")
        body += [f"ibias{pair} vdd ibias{pair} 100u", f"rbias{pair} vdd ibias{pair} 100k",
                 f"xbias{pair} ibias{pair} ibc{pair} ibg{pair} "
                 + " ".join(f"ir{name}{pair + side}" for name in ("sum", "pre", "c1", "c2", "c3", "mg") for side in (0, 1))
                 + f" vdd 0 {setting.cell('mt_bias')}",
                 f"rbc{pair} ibc{pair} 0 10k", f"rbg{pair} ibg{pair} 0 10k"]
    # the drivers of CPRE and C1 see their inputs held 50 mV apart
    body += [f"vhigh high 0 {DRIVE_CM + 0.025:.4f}", f"vlow low 0 {DRIVE_CM - 0.025:.4f}"]
    for n, (name, codes, data, differential) in enumerate(cases):
        one, zero = ("one", "0") if data else ("0", "one")
        plus, minus = ("high", "low") if data else ("low", "high")
        strongarm = setting.cell("mt_strongarm")
        ck, ckb, ckp, ckpb = (f"{node}{n - n % 2}" for node in ("ck", "ckb", "ckp", "ckpb"))
        margin = fixture.bus_word("MGE", codes.get("mg", 0))
        mg = " ".join("one" if margin >> bit & 1 else "0" for bit in range(6))
        mw = " ".join("one" if codes.get("mw", 0) >> bit & 1 else "0" for bit in range(2))
        body += [f"vxp{n} xp{n} 0 {front_cm + differential / 2:.6f}", f"vxn{n} xn{n} 0 {front_cm - differential / 2:.6f}",
                 f"xsoe{n} {plus} {minus} {ckp} dpre{n} dpreb{n} 0 0 0 0 one vdd 0 {strongarm}",
                 f"xsom{n} {plus} {minus} {ck} d1{n} d1b{n} 0 0 0 0 one vdd 0 {strongarm}",
                 f"xsum{n} xp{n} xn{n} intp{n} intn{n} {ck} {ckb} {ckp} {ckpb} dpre{n} dpreb{n} d1{n} d1b{n}"
                 f" {one} {zero} {one} {zero} 0 0 {mg} {mw} irsum{n} ipre{n} iprec{n} ic1{n} ic1c{n} ic2{n} ic2c{n}"
                 f" ic3{n} ic3c{n} img{n} imgc{n} vdd 0 {setting.cell('mt_summer')}",
                 f"xsam{n} intp{n} intn{n} {ckb} mp{n} mn{n} 0 0 0 0 one vdd 0 {strongarm}",
                 f"xsae{n} intp{n} intn{n} {ckpb} ep{n} en{n} 0 0 0 0 one vdd 0 {strongarm}"]
        body += driver_loads(setting, n)
        for tap, (cell, width) in TAP_BITS.items():
            code = codes.get(tap, 0)
            bits = " ".join("one" if code >> bit & 1 else "0" for bit in range(width))
            node = {"cpre": "pre"}.get(tap, tap)
            body.append(f"xd{node}{n} {bits} i{node}{n} i{node}c{n} ir{node}{n} 0 {setting.cell(cell)}")
        # the margin's magnitude on bits 1 to 5, as in mt_path
        body.append(f"xdmg{n} 0 {' '.join(mg.split()[:5])} img{n} imgc{n} irmg{n} 0 {setting.cell('mt_tapdac6')}")
    saves = ["v(ckb0)", "v(ckpb0)"] + [f"v(intp{n})" for n in range(len(cases))] + [f"v(intn{n})" for n in range(len(cases))]
    return body, saves


def run(setting, front_cm, reference=False):
    """Summer, DACs and both samplers a block, clocks through mt_clkbuf: gain, tap and margin weights, pedestals,
    common modes. The other path's samplers drive CPRE and C1 with return-to-zero data, as in the lane. The cases
    run TAP_GROUP to a deck, the decks side by side. reference runs them one after another, as they ran before,
    for benches/lane_cost.py."""
    groups = [TAP_CASES[group:group + TAP_GROUP] for group in range(0, len(TAP_CASES), TAP_GROUP)]
    if reference:
        found = [tap_deck(setting, front_cm, f"taps_reference{k}", cases) for k, cases in enumerate(groups)]
    else:
        with ThreadPoolExecutor(max_workers=len(groups)) as pool:
            found = list(pool.map(lambda k: tap_deck(setting, front_cm, f"taps{k}", groups[k]), range(len(groups))))
    values = {name: value for one, _ in found for name, value in one.items()}
    return analyse(values, found[0][1])


def tap_deck(setting, front_cm, name, cases):
    """One deck's cases: their values, and the common modes of its first case. The decks keep PWL clocks and
    the former options: a tt run with the lane's B-source clocks and trtol read the gain 0.9 % and the margin's
    weight over the second half 3.7 % below the design run's parameter file, and the four decks are about a
    seventh of the block runs' CPU."""
    body, saves = deck(setting, front_cm, cases, STOP)
    table, _ = transient(setting, name, body, STOP, saved=[], extra_saves=saves, reference=True,
                         title="tap weights, " + ", ".join(case[0] for case in cases))
    return case_values(table, setting.vdd, cases)


def case_values(table, vdd, cases, stop=STOP):
    """INTP - INTN of each case at the main and the early instant, averaged over the last two windows, and the
    common mode of the deck's first case at both instants."""
    main_times = instants(table, "ckb0", vdd)[-2:]
    early_times = instants(table, "ckpb0", vdd)[-2:]
    # each last instant follows a pin rise in the deck's last half period
    if main_times.size < 2 or early_times.size < 2 or min(main_times[-1], early_times[-1]) < stop - UI:
        raise SimulationFailed("the tap deck ends before its last main or early instant")
    value = {}
    for n, (name, *_rest) in enumerate(cases):
        value[name] = (sample(table, f"intp{n}", f"intn{n}", main_times).mean(),
                       sample(table, f"intp{n}", f"intn{n}", early_times).mean())
    common = {label: np.interp(times, table["time"], 0.5 * (table["intp0"] + table["intn0"])).mean()
              for label, times in (("main", main_times), ("early", early_times))}
    return value, common


def analyse(value, common):
    """Per-LSB weights at each tap's last code (V at the main and the early instant), each tap's curve over its
    codes, the integrator gain, pedestals and common modes, from each case's INTP - INTN (value) and the base
    case's common modes. A case's data drives all four taps, so a tap's curve is taken against the cases at code
    0: at each code, what one decision symbol takes off (data 0 against 1, halved) and the offset that the tap
    leaves whatever its data (their mean), each beyond the same at code 0."""
    missing = [case[0] for case in TAP_CASES if case[0] not in value]
    if missing:
        raise ValueError(f"the tap run lacks the cases {', '.join(missing)}")
    step = [(value["base"][k] - value["pedestal"][k]) / 2 for k in (0, 1)]
    level = [(value["base"][k] + value["pedestal"][k]) / 2 for k in (0, 1)]
    curves = {}
    for tap, codes in TAP_CODES.items():
        rows = [(value[f"{tap}{code}_zero"], value[f"{tap}{code}_one"]) for code in codes]
        curves[tap] = {"codes": list(codes),
                       "main": [(zero[0] - one[0]) / 2 - step[0] for zero, one in rows],
                       "early": [(zero[1] - one[1]) / 2 - step[1] for zero, one in rows],
                       "offset_main": [(zero[0] + one[0]) / 2 - level[0] for zero, one in rows],
                       "offset_early": [(zero[1] + one[1]) / 2 - level[1] for zero, one in rows]}
    weights = {tap: (curve["main"][-1] / curve["codes"][-1], curve["early"][-1] / curve["codes"][-1])
               for tap, curve in curves.items()}
    # C1's window opens at the early instant, so what it shows there is coupling of a few tenths of a mV, either sign
    weights["c1"] = (weights["c1"][0], max(weights["c1"][1], 0.0))
    curves["c1"]["early"] = [max(level, 0.0) for level in curves["c1"]["early"]]
    # the margin: a positive code raises INTP - INTN
    for half in MARGIN_HALVES:
        weights[half] = tuple((value[f"{half}_up"][k] - value[f"{half}_down"][k]) / (2 * MARGIN_CODE) for k in (0, 1))
    return {"gain": (value["gain_up"][0] - value["gain_down"][0]) / GAIN_STEP,
            "weights": weights, "curves": curves,
            "margin": {"first_half": weights["margin_first"], "second_half": weights["margin_second"]},
            "pedestal": tuple(value["pedestal"][k] - value["base"][k] for k in (0, 1)),
            "common_mode": common["main"], "common_mode_early": common["early"]}
