"""The balanced deck's offset, the tap run's curves and the drivers' loads, on known answers."""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import fixture  # noqa: E402
import pulses  # noqa: E402
import spice_run  # noqa: E402
import taps  # noqa: E402
from test_lane_analysis import BUFFER, STEP, UI, VDD, clocks, integrators  # noqa: E402

# each path's level is offset + G x the pads' mean; the pads' mean falls from 1.0 to 0.4 mV between the windows
OFFSET = {"e": (-0.7e-3, -0.3e-3), "o": (0.4e-3, 0.2e-3)}
G = (0.9, 0.45)
PAD_MEANS = (1.0e-3, 0.4e-3)
SWING = (0.12, 0.05)


def balanced_table(pad_means=PAD_MEANS, stop=None):
    start = pulses.BALANCED_START
    first = start + pulses.TRAVEL + pulses.BALANCED_SETTLE
    stop = stop or first + 2 * pulses.BALANCED_WINDOW + 0.5e-9
    time = np.arange(0, stop, STEP)
    table, ck = clocks(time)
    instants = np.sort(np.concatenate([ck + UI, ck + 2 * UI]))
    instants = instants[instants < time[-1]]
    paths = np.where(np.isin(instants, ck + UI), "e", "o")
    window = np.where(instants < first + pulses.BALANCED_WINDOW, 0, 1)
    assert pulses.BALANCED_WINDOW % (4 * UI) < 1e-15
    mean = np.asarray(pad_means)[window]
    # each path sees 1, 0, 1, 0 of 1100 about its level
    sign = np.where((np.arange(instants.size) // 2) % 2 == 0, 1.0, -1.0)
    main = np.array([OFFSET[p][0] for p in paths]) + G[0] * mean + sign * SWING[0]
    early = np.array([OFFSET[p][1] for p in paths]) + G[1] * mean + sign * SWING[1]
    table |= integrators(time, instants, main, early)
    # the pads: 1100 as its fundamental, 0.1 V, about each window's mean, the two joined over 10 ps
    step = np.clip((time - first - pulses.BALANCED_WINDOW) / 10e-12 + 0.5, 0.0, 1.0)
    pad = pad_means[0] + (pad_means[1] - pad_means[0]) * step + 0.1 * np.sin(2 * np.pi * (time - start) / (4 * UI))
    table |= {"time": time, "padp": 1.2 + pad / 2, "padn": 1.2 - pad / 2,
              "xlane.xp": np.full(time.size, 1.19), "xlane.xn": np.full(time.size, 1.19)}
    return table


def test_the_offset_is_each_path_s_level_at_a_pad_mean_of_zero():
    result = pulses.analyse_balanced(balanced_table(), VDD, pulses.BALANCED_START)
    assert result["offsets"]["even"] == pytest.approx(OFFSET["e"], abs=2e-6)
    assert result["offsets"]["odd"] == pytest.approx(OFFSET["o"], abs=2e-6)
    assert result["offset"] == pytest.approx((-0.15e-3, -0.05e-3), abs=2e-6)
    assert result["pad_means"] == pytest.approx(PAD_MEANS, abs=2e-5)
    assert result["front_cm"] == pytest.approx(1.19)
    assert result["clock_delay"] == pytest.approx(BUFFER, abs=0.1e-12)


def test_pads_that_rise_between_the_windows_give_the_same_offset():
    result = pulses.analyse_balanced(balanced_table(PAD_MEANS[::-1]), VDD, pulses.BALANCED_START)
    assert result["offsets"]["even"] == pytest.approx(OFFSET["e"], abs=2e-6)


def test_a_balanced_deck_that_ends_early_or_holds_one_pad_mean_fails():
    short = pulses.BALANCED_START + pulses.TRAVEL + pulses.BALANCED_SETTLE + pulses.BALANCED_WINDOW + 0.5e-9
    with pytest.raises(spice_run.SimulationFailed, match="second window"):
        pulses.analyse_balanced(balanced_table(stop=short), VDD, pulses.BALANCED_START)
    with pytest.raises(spice_run.SimulationFailed, match="one mean"):
        pulses.analyse_balanced(balanced_table((0.5e-3, 0.5e-3)), VDD, pulses.BALANCED_START)


def test_the_balanced_transmitter_starts_at_its_midpoint():
    lines = fixture.tx_pulses([], 2e-9, 4.5e-9, before=0.0)
    points = [float(value) for value in lines[0].split("PWL(")[1].rstrip(")").split()]
    times, levels = np.array(points[0::2]), (np.array(points[1::2]) - fixture.TX_CM) / fixture.TX_SWING
    assert np.interp(1.9e-9, times, levels) == pytest.approx(0.0)
    assert np.interp(2.2e-9, times, levels) == pytest.approx(1.0)
    assert np.interp(3.2e-9, times, levels) == pytest.approx(-1.0)
    # the pulse decks still start on zeros
    zeros = fixture.tx_pulses([3e-9], 6e-9, 7e-9)
    first = float(zeros[0].split("PWL(")[1].split()[1])
    assert (first - fixture.TX_CM) / fixture.TX_SWING == pytest.approx(-1.0)


# the tap run's curves

def tap_values(weights, offsets, base=(0.5e-3, 0.2e-3), step=(0.3e-3, 0.1e-3)):
    """Each case's INTP - INTN: a tap at code c takes weight x c off for data 1 and puts it on for data 0, about
    the base level plus its offset; data 1 at code 0 (the pedestal case) takes step off on each side."""
    value = {"base": base, "pedestal": (base[0] - 2 * step[0], base[1] - 2 * step[1]),
             "gain_up": (0.04, 0.02), "gain_down": (-0.04, -0.02)}
    for tap, codes in taps.TAP_CODES.items():
        for code in codes:
            for data, sign in (("one", -1), ("zero", 1)):
                value[f"{tap}{code}_{data}"] = tuple(base[k] - step[k] + offsets[tap] * code
                                                     + sign * (step[k] + weights[tap][k] * code) for k in (0, 1))
    for half in taps.MARGIN_HALVES:
        value[f"{half}_up"], value[f"{half}_down"] = (0.08, 0.08), (-0.08, -0.08)
    return value


def test_a_tap_s_curve_is_its_effect_beyond_code_0_at_each_code():
    weights = {"cpre": (1.1e-3, 1.0e-3), "c1": (0.9e-3, -0.1e-3), "c2": (1.3e-3, 0.6e-3), "c3": (1.2e-3, 0.5e-3)}
    offsets = {"cpre": -0.07e-3, "c1": 0.02e-3, "c2": 0.0, "c3": 0.01e-3}
    found = taps.analyse(tap_values(weights, offsets), {"main": 1.3, "early": 1.5})
    for tap, codes in taps.TAP_CODES.items():
        curve = found["curves"][tap]
        assert curve["codes"] == list(codes)
        assert curve["main"] == pytest.approx([weights[tap][0] * code for code in codes], abs=1e-9)
        assert curve["offset_main"] == pytest.approx([offsets[tap] * code for code in codes], abs=1e-9)
        assert found["weights"][tap][0] == pytest.approx(weights[tap][0], abs=1e-9)
    # C1's coupling at the early instant is held at 0 or above
    assert found["curves"]["c1"]["early"] == [0.0] * 3
    assert found["weights"]["cpre"][1] == pytest.approx(1.0e-3)
    assert found["pedestal"] == pytest.approx((-0.6e-3, -0.2e-3))
    assert found["gain"] == pytest.approx(4.0)


def test_a_tap_run_that_lacks_a_case_fails():
    value = tap_values({tap: (1e-3, 1e-3) for tap in taps.TAP_CODES}, dict.fromkeys(taps.TAP_CODES, 0.0))
    del value["c2_6_one" if "c2_6_one" in value else "c26_one"]
    with pytest.raises(ValueError, match="lacks the cases"):
        taps.analyse(value, {"main": 1.3, "early": 1.5})


def test_the_drivers_carry_mt_path_s_wire_estimates_and_a_latch(tmp_path):
    path = tmp_path / "mt_path.spice"
    path.write_text("* test\ncwdpre DPRE VSS 15f\ncwdpreb DPREB VSS 15f\ncwd1 D1 VSS 12f\ncwd1b D1B VSS 12f\n")
    setting = SimpleNamespace(levels={"mt_path": path}, cell=lambda name: name)
    lines = taps.driver_loads(setting, 3)
    assert "cwdpre3 dpre3 0 15f" in lines and "cwd1b3 d1b3 0 12f" in lines
    assert "xsre3 dpre3 dpreb3 qe3 qeb3 vdd 0 mt_srlatch" in lines
    path.write_text("* no estimates\ncwintp INTP VSS 5f\n")
    with pytest.raises(ValueError, match="wire estimates"):
        taps.driver_loads(setting, 3)
