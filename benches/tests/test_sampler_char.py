"""Known answers for the StrongARM characterisation's analysis, on log lines and spectra built here."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import sampler_char as sc  # noqa: E402


def thresholds(offset, lsb, bend=0.0):
    """Thresholds at codes 0..31: offset at code 16, falling lsb a code, a bend added at the high codes."""
    codes = np.arange(sc.CODES)
    return offset - lsb * (codes - sc.MIDDLE) + bend * np.maximum(codes - 24, 0)


def log_text(early, main, after=((1, -0.5, 0.3), (-1, 0.5, 0.9)), left=((1, 0.2, -0.1), (-1, -0.2, 0.1)),
             resolve=None, cm=(1.55, 1.35)):
    lines = []
    for code in range(sc.CODES):
        lines.append(f"CHAR code {code} e {early[code]} 0.01 {cm[0]}")
        lines.append(f"CHAR code {code} m {main[code]} 0.02 {cm[1]}")
    for sign, e, m in after:
        lines.append(f"CHAR after {sign:+d} e {e} 0 {cm[0]}")
        lines.append(f"CHAR after {sign:+d} m {m} 0 {cm[1]}")
    for sign, e, m in left:
        lines.append(f"CHAR left {sign:+d} {e} {m}")
    rows = resolve or [(w, s, g, 120.0 + s + (5 if g < 0 else 0), 30.0, g * s) for w in "em" for s in (10, 5)
                       for g in (1, -1)]
    for who, size, sign, t, ta, d in rows:
        lines.append(f"CHAR resolve {who} {size} {sign:+d} {t} {ta} {d}")
    lines.append("CHAR trials 183")
    return "ngspice chatter\n" + "\n".join(lines) + "\nmore chatter\n"


# log reading

def test_parse_and_assemble_known_answer():
    early, main = thresholds(-0.5, 4.0), thresholds(0.7, 3.0, bend=0.5)
    parsed = sc.parse_log(log_text(early, main))
    out = sc.assemble(parsed, {"early": 3e-9, "main": 2e-9}, "tt", 1.8, 12.0)
    # the offset lies midway between the thresholds after a 1 and after a 0
    assert out["early"]["offset_mv"] == pytest.approx(0.0)
    assert out["main"]["offset_mv"] == pytest.approx(0.6)
    assert out["early"]["trim_shift_mv"][sc.MIDDLE] == 0.0
    assert out["early"]["trim_shift_mv"][0] == pytest.approx(64.0)
    assert out["early"]["trim_shift_mv"][31] == pytest.approx(-60.0)
    assert out["early"]["trim_lsb_mv"] == pytest.approx(124.0 / 31)
    # the main curve bends by 0.5 mV a code above 24: 3.5 mV at code 31
    assert out["main"]["trim_shift_mv"][31] == pytest.approx(-45.0 + 3.5)
    assert out["main"]["trim_span_mv"] == (pytest.approx(48.0), pytest.approx(-41.5))
    assert out["early"]["common_mode_v"] == pytest.approx(1.55)
    assert out["main"]["common_mode_v"] == pytest.approx(1.35)
    # after +1 the early threshold is -0.5, after -1 it is +0.5: node part +0.5; the reset leaves +0.2 and -0.2
    assert out["early"]["hysteresis_parts_mv"]["node"] == pytest.approx(0.5)
    assert out["early"]["hysteresis_parts_mv"]["kickback"] == pytest.approx(0.2)
    assert out["early"]["hysteresis_mv"] == pytest.approx(0.7)
    assert out["main"]["hysteresis_mv"] == pytest.approx(0.3 - 0.1)
    assert out["early"]["resolve_ps"] == {"10mv": pytest.approx(135.0), "5mv": pytest.approx(130.0)}
    # 3 nV/sqrt(Hz) over an aperture of 30 ps
    assert out["early"]["noise_mv_rms"] == pytest.approx(1000 * 3e-9 * math.sqrt(1 / 60e-12))
    assert out["early"]["aperture_ps"] == pytest.approx(30.0)
    assert out["cpu_s"] == 12.0 and out["corner"] == "tt" and out["transients"] == 183


def test_a_repeated_search_replaces_the_first():
    early, main = thresholds(0, 4), thresholds(0, 3)
    text = log_text(early, main) + "CHAR code 9 m -7.5 0.0 1.35\n"
    assert sc.parse_log(text)["codes"][9][1] == -7.5


def test_wrong_decision_makes_resolve_infinite():
    rows = [(w, s, g, 120.0, 30.0, g * s) for w in "em" for s in (10, 5) for g in (1, -1)]
    rows[0] = ("e", 10, 1, -1.0, -1.0, 10)
    parsed = sc.parse_log(log_text(thresholds(0, 4), thresholds(0, 3), resolve=rows))
    assert sc.resolve_worst(parsed["resolve"], "e", 10) == math.inf
    assert sc.resolve_worst(parsed["resolve"], "m", 10) == 120.0


def test_parse_rejects_missing_code():
    text = log_text(thresholds(0, 4), thresholds(0, 3)).replace("CHAR code 17 m ", "CHAR skipped 17 m ")
    with pytest.raises(ValueError):
        sc.parse_log(text)
    text = "\n".join(line for line in log_text(thresholds(0, 4), thresholds(0, 3)).splitlines()
                     if not line.startswith("CHAR code 17 m "))
    with pytest.raises(ValueError):
        sc.parse_log(text)


def test_parse_rejects_garbled_line():
    text = log_text(thresholds(0, 4), thresholds(0, 3)).replace("CHAR code 5 e ", "CHAR code 5 e x", 1)
    with pytest.raises(ValueError):
        sc.parse_log(text)


def test_parse_rejects_unclosed_search():
    main = thresholds(0, 3)
    main[9] = 1000.0        # a search that never saw the decision turn keeps its 1 V bound
    with pytest.raises(ValueError):
        sc.parse_log(log_text(thresholds(0, 4), main))


def test_parse_rejects_missing_hysteresis_and_resolve():
    text = log_text(thresholds(0, 4), thresholds(0, 3))
    with pytest.raises(ValueError):
        sc.parse_log("\n".join(line for line in text.splitlines() if "after -1 m" not in line))
    with pytest.raises(ValueError):
        sc.parse_log("\n".join(line for line in text.splitlines() if "resolve m 5 -1" not in line))
    with pytest.raises(ValueError):
        sc.parse_log("")


# the pieces

def test_trim_shift_is_relative_to_code_16():
    shift = sc.trim_shift(thresholds(2.0, 3.0))
    assert shift[16] == 0.0 and shift[15] == pytest.approx(3.0) and shift[17] == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        sc.trim_shift(thresholds(2.0, 3.0)[:31])
    bad = thresholds(2.0, 3.0)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        sc.trim_shift(bad)


def test_hysteresis_sign():
    # a sampler that repeats: after a 1 its threshold is lower
    total, node, kick = sc.hysteresis(after_plus=-1.0, after_minus=1.0, left_plus=0.0, left_minus=0.0)
    assert (total, node, kick) == (1.0, 1.0, 0.0)
    # a reset that pushes the input against the last decision
    total, node, kick = sc.hysteresis(after_plus=0.0, after_minus=0.0, left_plus=-0.4, left_minus=0.4)
    assert (total, node, kick) == (-0.4, 0.0, -0.4)


def test_noise_rms_known_answer_and_rejects():
    assert sc.noise_rms(1e-8, 50e-12) == pytest.approx(1e-3)
    for density, aperture in ((0.0, 50e-12), (1e-8, 0.0), (math.nan, 50e-12), (1e-8, -1.0)):
        with pytest.raises(ValueError):
            sc.noise_rms(density, aperture)


def test_density_at_reads_between_points_and_rejects_short_spectrum():
    frequency = np.array([1e8, 1e9, 1e10])
    assert sc.density_at(frequency, np.array([5e-9, 2e-9, 2e-9])) == pytest.approx(2e-9)
    assert sc.density_at(np.array([1e8, 1e10]), np.array([1e-8, 1e-9])) == pytest.approx(math.sqrt(1e-17))
    with pytest.raises(ValueError):
        sc.density_at(np.array([2e9, 1e10]), np.array([1e-9, 1e-9]))


def test_pair_lines_reads_the_cell_and_rejects_a_netlist_without_it():
    text = (".subckt mt_strongarm INP INN CK OUTP OUTN T_0 T_1 T_2 T_3 T_4 VDD VSS\n"
            "XMtail tail CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4\n"
            "XM1 dp INP tail VSS sky130_fd_pr__nfet_01v8 L=0.2 W=12\n+ nf=2 m=1\n"
            "XM2 dn INN tail VSS sky130_fd_pr__nfet_01v8 L=0.2 W=12 nf=2 m=1\n.ends\n")
    found = sc.pair_lines(text)
    assert found["XM1"][5:] == ["sky130_fd_pr__nfet_01v8", "L=0.2", "W=12", "nf=2", "m=1"]
    assert found["XMTAIL"][2] == "CK"
    with pytest.raises(ValueError):
        sc.pair_lines(text.replace("XM2", "XM9"))
    with pytest.raises(ValueError):
        sc.pair_lines("* nothing here\n")


def test_parse_needs_the_transient_count():
    text = log_text(thresholds(0, 4), thresholds(0, 3))
    with pytest.raises(ValueError):
        sc.parse_log(text.replace("CHAR trials 183\n", ""))
    with pytest.raises(ValueError):
        sc.parse_log(text.replace("CHAR trials 183", "CHAR trials many"))
    with pytest.raises(ValueError):
        sc.parse_log(text + "CHAR trials 12\n")


def test_guess_terms_follow_the_lowest_bit():
    assert sc.guess_terms(3) == (2, 0, 1)
    assert sc.guess_terms(12) == (11, 3, 4)
    assert sc.guess_terms(24) == (23, 7, 8)
    assert sc.guess_terms(17) == (16, 0, 1)
    assert sc.guess_terms(8) == (7, 0, 1)
    assert sc.guess_terms(1) is None
    for code in (0, 16, 31, 32):
        with pytest.raises(ValueError):
            sc.guess_terms(code)
    # every term is searched before the code that reads it
    for code in range(1, 31):
        if code != 16 and sc.guess_terms(code):
            assert all(term < code for term in sc.guess_terms(code))


# the searches' control code, run by ngspice on a stand-in decision: a sampler that decides 1 above `turn`
# volts at the emulator's input, whose input reads (x - 0.2 mV)/1.6

def stand_in(who, turn):
    return ["let trials = trials + 1", f"let din_{who} = (mid - 0.0002)/1.6", f"let cm{who} = 1.5 + mid",
            f"let {who}p_v = mid gt {turn}", f"let {who}n_v = mid le {turn}"]


def run_searches(tmp_path, monkeypatch, who, turn, searches):
    """Each search's CHAR line (threshold, x at the turn, common mode) and its transient count."""
    monkeypatch.setattr(sc, "_trial", lambda extra=(), who=who: stand_in(who, turn))
    names = "low high d_low d_high step mid th x_th cm_v sl sh fin guess wlo whi redo out centre j lo_j hi_j go"
    lines = ["stand-in searches", "vxe xe 0 dc 0", "vxm xm 0 dc 0", "r1 xe 0 1k", "r2 xm 0 1k", ".control",
             "let zero = 0.001", *[f"let {name} = 0" for name in names.split()], f"let cm{who} = 0", f"let din_{who} = 0"]
    for k, search in enumerate(searches):
        lines += ["let trials = 0", *search(k), f'echo "COUNT {k} $&trials"']
    lines += ["op", ".endc", ".end"]          # batch mode wants one analysis
    log, _ = sc.spice_run.run("\n".join(lines), tmp_path, "searches")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["CHAR"]:
            found[int(words[1])] = tuple(float(w) for w in words[3:6])
        elif words[:1] == ["COUNT"]:
            found[int(words[1])] = (*found[int(words[1])], int(float(words[2])))
    return [found[k] for k in range(len(searches))]


@pytest.mark.parametrize("turn", [0.0003, -0.0021, -0.0029, 0.0037, 0.0090, -0.0500])
def test_window_saves_trials_and_keeps_the_bisection(tmp_path, monkeypatch, turn):
    # a 10-step bisection over zero +- 160 mV, plain and with a window of +-4 mV about zero; at -2.9 mV the
    # bracket end below is a trial outside the window, run at the end for its reading
    plain, windowed = run_searches(tmp_path, monkeypatch, "e", turn, [
        lambda k: sc._search("e", k, "zero", 0.16, 10),
        lambda k: sc._search("e", k, "zero", 0.16, 10, window=("zero", 0.004))])
    assert windowed[:3] == pytest.approx(plain[:3], abs=1e-12)
    assert plain[3] == 10
    # the turn at x: the bracket is a 0.3125 mV cell about it, read (x - 0.2 mV)/1.6 at each end
    assert abs(plain[1] - turn) < 0.16e-3
    assert plain[0] == pytest.approx((plain[1] - 0.0002) / 1.6 * 1000, rel=1e-5)      # echo keeps 6 digits
    if abs(turn - 0.001) < 0.004:
        assert windowed[3] <= 7
    else:
        assert windowed[3] > 10          # the window was wrong: the whole search again


@pytest.mark.parametrize("turn", [0.0301, 0.0327, 0.0290, 0.0342, 0.0352, 0.0249, 0.0366, 0.0200])
def test_walk_closes_on_the_four_step_bisections_bracket(tmp_path, monkeypatch, turn):
    # a code's search about the line at 30 mV x: the 4-step bisection over +-4 mV and the walk from a guess
    # at 30.4 mV; turns beyond 3.5 mV from the line leave both unclosed, at the same reading
    plain, walked = run_searches(tmp_path, monkeypatch, "m", turn, [
        lambda k: sc._search("m", k, "0.03", sc.LINE_HALF, sc.LINE_STEPS),
        lambda k: sc._walk("m", k, "0.03", "0.0304")])
    assert walked[:2] == pytest.approx(plain[:2], abs=1e-12)
    assert plain[3] == 4
    if abs(turn - 0.0304) < 0.0005:
        assert walked[3] == 2
    unclosed = abs(turn - 0.03) > 0.0035
    assert (abs(plain[0] - 500 * (plain[1] - 0.0002) / 1.6 * 2) > 1) == unclosed
