import json
from pathlib import Path

import numpy as np
import pytest

from model import eye
from model import params as lane_params
from model.lane_model import LaneModel, load_params

ROOT = Path(__file__).resolve().parents[2]
SYNTHETIC = ROOT / "tests" / "cases" / "lane_params_synthetic.json"
PARAMS = load_params(SYNTHETIC)
STARTS = len(PARAMS["window_starts_ps"])

QUIET = {"noise_mv": 0.0, "jitter_ps": 0.0,
         "integrator_offset_mv": {"even": [0.0, 0.0], "odd": [0.0, 0.0]},
         "taps": {tap: {"pedestal_mv": [0.0, 0.0]} for tap in eye.TAPS},
         "samplers": {name: {"offset_mv": 0.0, "hysteresis_mv": 0.0, "noise_mv": 0.0} for name in lane_params.SAMPLERS}}


def laid_over(base, changes):
    merged = dict(base)
    for key, value in changes.items():
        merged[key] = laid_over(merged[key], value) if isinstance(value, dict) and key in merged else value
    return merged


def quiet(**changes):
    return laid_over(QUIET, changes)


def flat_cursors(main_mv, early_mv):
    """The same cursors at every code and window start."""
    shape = (8, 32, STARTS, len(main_mv))
    return {"main": np.broadcast_to(np.asarray(main_mv, dtype=float), shape).tolist(),
            "early": np.broadcast_to(np.asarray(early_mv, dtype=float), shape).tolist()}


def unpack(words):
    return ((np.asarray(words)[:, None] >> np.arange(8)) & 1).ravel()


def even(bits):
    return bits[0::2]


# the synthetic set

def test_synthetic_set_is_what_its_generator_writes(tmp_path):
    assert PARAMS["generated_by"] == "python -m model.params --synthetic tests/cases/lane_params_synthetic.json"
    written = tmp_path / "again.json"
    params = lane_params.synthetic()
    lane_params.write(written, params)
    again = json.loads(written.read_text())
    committed = json.loads(SYNTHETIC.read_text())
    assert np.allclose(again["cursors_mv"]["main"], committed["cursors_mv"]["main"], rtol=1e-4, atol=1e-3)
    assert again["samplers"] == committed["samplers"]


def test_synthetic_set_is_plausible():
    main = np.asarray(PARAMS["cursors_mv"]["main"])
    long_run = np.asarray(PARAMS["long_run_mv"])
    phase = PARAMS["window_starts_ps"].index(PARAMS["clock_phase_ps"])
    middle = main[3:6, 12:17, phase, 1]
    assert 150 < middle.min() and middle.max() < 300
    assert main[4, 18, phase, 2] / main[4, 18, phase, 1] == pytest.approx(0.4, abs=0.05)
    steps = np.diff(20 * np.log10(long_run), axis=1)
    assert np.allclose(steps, 0.5, atol=0.01)
    for ctle in range(8):
        # 100 mV reachable with two GAIN codes to spare at each end
        code = np.argmin(np.abs(long_run[ctle] - 100))
        assert 2 <= code <= 29 and abs(long_run[ctle, code] - 100) < 6
    dc = long_run[:, 0]
    assert np.all(np.diff(dc) < 0)


def test_load_params_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_params(tmp_path / "absent.json")
    garbled = dict(PARAMS)
    del garbled["samplers"]
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(garbled))
    with pytest.raises(ValueError):
        load_params(path)
    short = lane_params.merge(PARAMS, {"samplers": {"main_o": {"trim_shift_mv": [0.0] * 31}}})
    with pytest.raises(ValueError):
        lane_params.validate(short)


def test_unknown_override_or_offset_is_refused():
    with pytest.raises(ValueError):
        LaneModel(PARAMS, overrides={"noise": 0.0})
    with pytest.raises(ValueError):
        LaneModel(PARAMS, offsets_mv={"main_x": 1.0})


@pytest.mark.parametrize("codes", [{"CTLE": 8}, {"GAIN": -1}, {"MGE": 32}, {"TME": 1.5}, {"PRE": 64}, {"XYZ": 1}])
def test_codes_out_of_range_are_refused(codes):
    with pytest.raises(ValueError):
        LaneModel(PARAMS).words(codes, 1)


# known answers

def test_offset_on_one_sampler_and_its_trim():
    lane = LaneModel(PARAMS, offsets_mv={"main_e": 3.0}, overrides=quiet())
    shift = np.asarray(PARAMS["samplers"]["main_e"]["trim_shift_mv"])
    assert shift[16] == 0.0 and 3.0 < shift[17] < 5.0
    assert not even(unpack(lane.words({"CAL": 1}, 20))).any()
    assert even(unpack(lane.words({"CAL": 1, "TME": 17}, 20))).all()
    # a shift of less than 3 mV leaves it at 0
    low = LaneModel(PARAMS, offsets_mv={"main_e": 3.0}, overrides=quiet(samplers={"main_e": {
        "trim_shift_mv": (np.arange(32) - 16.0).tolist()}}))
    assert not even(unpack(low.words({"CAL": 1, "TME": 18}, 20))).any()
    assert even(unpack(low.words({"CAL": 1, "TME": 20}, 20))).all()


def test_sel_puts_the_early_decisions_on_dout_in_bit_order():
    offsets = {"main_e": -3.0, "early_e": 3.0, "main_o": 3.0, "early_o": -3.0}
    lane = LaneModel(PARAMS, offsets_mv=offsets, overrides=quiet())
    assert np.all(lane.words({"CAL": 1}, 8) == 0b01010101)
    assert np.all(lane.words({"CAL": 1, "SEL": 1}, 8) == 0b10101010)


def test_words_are_the_prbs7_oldest_bit_first():
    lane = LaneModel(PARAMS, overrides=quiet(cursors_mv=flat_cursors([0, 200, 0, 0, 0, 0], [0, 100, 0, 0, 0, 0])))
    words = lane.words({}, 127)
    # the transmitter starts at state 0x7F; four bits have gone by when the first is decided
    expected = np.tile(eye.prbs7(127), 10)[4:4 + 8 * 127]
    assert np.array_equal(unpack(words), expected)
    assert words[0] == sum(int(bit) << k for k, bit in enumerate(expected[:8]))
    assert lane.words_sent == 127


def test_prbs_runs_on_across_calls():
    overrides = quiet(cursors_mv=flat_cursors([0, 200, 0, 0, 0, 0], [0, 100, 0, 0, 0, 0]))
    split = LaneModel(PARAMS, overrides=overrides)
    joined = LaneModel(PARAMS, overrides=overrides)
    parts = np.concatenate([split.words({}, 5), split.words({"GAIN": 3}, 11)])
    assert np.array_equal(parts, joined.words({}, 16))
    assert split.words_sent == 16


def test_lone_pulse_isi_is_cancelled_by_cursor_over_weight():
    main, early = [0, 200, 80, 30, -15, 0], [0, 100, 60, 15, -7.5, 0]
    taps = {"cpre": {"lsb_mv": [2.0, 2.0]}, "c1": {"lsb_mv": [2.0, 0.0]},
            "c2": {"lsb_mv": [1.5, 0.75]}, "c3": {"lsb_mv": [1.5, 0.75]}}
    lane = LaneModel(PARAMS, overrides=quiet(cursors_mv=flat_cursors(main, early), taps=taps))
    # CPRE 15 x 2 mV = early h1 / 2; C1 adds 5 x 2 mV at the main instant; C2 10 x 1.5; C3 5 x 1.5 reversed
    trace = lane.run({"PRE": 15, "C1": 5, "C2": 10, "C3": 5, "S3": 1}, 64)
    symbols = 2 * trace["sent"] - 1
    assert trace["main"] * symbols == pytest.approx(np.full(512, 0.100), abs=1e-12)
    assert trace["early"] * symbols == pytest.approx(np.full(512, 0.050), abs=1e-12)
    assert np.array_equal(trace["decided_main"], trace["sent"])
    # one code off on C2 leaves its LSB, with the sign of the bit two back
    off = LaneModel(PARAMS, overrides=quiet(cursors_mv=flat_cursors(main, early), taps=taps)).run(
        {"PRE": 15, "C1": 5, "C2": 11, "C3": 5, "S3": 1}, 64)
    difference = off["main"][2:] - trace["main"][2:]
    assert difference == pytest.approx(-1.5e-3 * symbols[:-2], abs=1e-12)


def test_cpre_follows_the_early_decisions_with_their_errors():
    main, early = [0, 200, 80, 0, 0, 0], [0, 100, 60, 0, 0, 0]
    taps = {"cpre": {"lsb_mv": [2.0, 2.0]}, "c1": {"lsb_mv": [2.0, 0.0]}}
    # the odd early sampler always decides 0, so every even bit's CPRE acts as after a 0
    lane = LaneModel(PARAMS, offsets_mv={"early_o": 500.0},
                     overrides=quiet(cursors_mv=flat_cursors(main, early), taps=taps))
    trace = lane.run({"PRE": 15, "C1": 5}, 32)
    symbols = 2 * trace["sent"] - 1
    assert not trace["decided_early"][1::2].any()
    expected = 0.1 * symbols + 0.04 * np.roll(symbols, 1) - 0.01 * np.roll(symbols, 1) + 0.03
    assert trace["main"][2::2] == pytest.approx(expected[2::2], abs=1e-12)


def test_margin_dac_halves_and_signs():
    lane = LaneModel(PARAMS, overrides=quiet())
    base = lane.run({"CAL": 1}, 4)
    first = lane.run({"CAL": 1, "MGE": 5, "MW": 1}, 4)
    second = lane.run({"CAL": 1, "MGE": -5, "MGO": 3, "MW": 2}, 4)
    both = lane.run({"CAL": 1, "MGO": 2, "MW": 3}, 4)
    lsb = PARAMS["margin_lsb_mv"]
    assert first["main"][0::2] - base["main"][0::2] == pytest.approx(5 * lsb["first_half"][0] * 1e-3)
    assert first["early"][0::2] - base["early"][0::2] == pytest.approx(5 * lsb["first_half"][1] * 1e-3)
    assert first["main"][1::2] == pytest.approx(base["main"][1::2])
    assert second["main"][0::2] == pytest.approx(-5 * lsb["second_half"][0] * 1e-3)
    assert second["main"][1::2] == pytest.approx(3 * lsb["second_half"][0] * 1e-3)
    assert second["early"][1::2] == pytest.approx(3 * lsb["second_half"][1] * 1e-3)
    total = (lsb["first_half"][0] + lsb["second_half"][0]) * 1e-3
    assert both["main"][1::2] == pytest.approx(2 * total)
    assert LaneModel(PARAMS, overrides=quiet()).run({"CAL": 1, "MGE": 9, "MW": 0}, 4)["main"] == pytest.approx(0.0)


@pytest.mark.parametrize("hysteresis, repeats", [(-2.0, True), (2.0, False)])
def test_hysteresis_acts_on_the_sampler_s_own_last_decision(hysteresis, repeats):
    lane = LaneModel(PARAMS, overrides=quiet(samplers={"main_e": {"hysteresis_mv": hysteresis}}))
    decided = even(unpack(lane.words({"CAL": 1}, 16)))
    changes = np.count_nonzero(np.diff(decided))
    assert changes == (0 if repeats else decided.size - 1)


def test_jitter_free_phase_between_window_starts_interpolates():
    starts = PARAMS["window_starts_ps"]
    table = np.zeros((8, 32, STARTS, 6))
    table[..., 1] = np.linspace(100, 190, STARTS)
    cursors = {"main": table.tolist(), "early": (table / 2).tolist()}
    halfway = (starts[3] + starts[4]) / 2
    lane = LaneModel(PARAMS, overrides=quiet(cursors_mv=cursors, clock_phase_ps=halfway))
    trace = lane.run({}, 4)
    assert np.abs(trace["main"]) == pytest.approx(np.full(32, (130 + 140) / 2 / 2 * 1e-3))
    # past the last start the table wraps by one cursor: the first start's main cursor is the next UI's pre-cursor
    beyond = LaneModel(PARAMS, overrides=quiet(cursors_mv=cursors, clock_phase_ps=starts[-1] + 25.0)).run({}, 4)
    symbols = 2 * beyond["sent"] - 1
    ahead = LaneModel(PARAMS, overrides=quiet(cursors_mv=cursors)).run({}, 5)["sent"][1:33] * 2 - 1
    assert beyond["main"] == pytest.approx((190 / 2 * symbols + 100 / 2 * ahead) / 2 * 1e-3)


def test_cal_shorts_the_channel():
    lane = LaneModel(PARAMS, overrides=quiet())
    assert lane.run({"CAL": 1, "CTLE": 3, "GAIN": 20}, 4)["main"] == pytest.approx(0.0)


def test_trim_raises_the_ones_count_under_noise():
    counts = [unpack(LaneModel(PARAMS, seed="trim").words({"CAL": 1, "TME": code}, 64))[0::2].mean()
              for code in (14, 15, 16, 17, 18)]
    assert np.all(np.diff(counts) >= 0) and counts[0] < 0.05 and counts[-1] > 0.95


def test_seed_names_the_noise():
    first = LaneModel(PARAMS, seed="a").run({"CTLE": 4, "GAIN": 18}, 16)["main"]
    again = LaneModel(PARAMS, seed="a").run({"CTLE": 4, "GAIN": 18}, 16)["main"]
    other = LaneModel(PARAMS, seed="b").run({"CTLE": 4, "GAIN": 18}, 16)["main"]
    assert np.array_equal(first, again) and not np.allclose(first, other)
    spread = first - LaneModel(PARAMS, overrides={"noise_mv": 0.0, "jitter_ps": 0.0}).run({"CTLE": 4, "GAIN": 18}, 16)["main"]
    assert 0.8e-3 < np.std(spread) < 2.5e-3


def test_zero_forced_codes_give_an_error_free_run():
    main = np.asarray(PARAMS["cursors_mv"]["main"])[4, 18, STARTS // 2] * 1e-3
    early = np.asarray(PARAMS["cursors_mv"]["early"])[4, 18, STARTS // 2] * 1e-3
    weights = {tap: tuple(np.asarray(PARAMS["taps"][tap]["lsb_mv"]) * 1e-3) for tap in eye.TAPS}
    taps = eye.zero_force(main, early, weights)
    codes = {"CTLE": 4, "GAIN": 18, "PRE": taps["cpre"], "C1": taps["c1"], "C2": taps["c2"], "C3": taps["c3"],
             "S2": taps["s2"], "S3": taps["s3"]}
    trace = LaneModel(PARAMS, seed="clean").run(codes, 2000)
    assert np.array_equal(trace["decided_main"], trace["sent"])
    assert np.array_equal(trace["decided_early"], trace["sent"])
    # with the taps off the first post-cursor alone closes the early eye on some bits
    untrained = LaneModel(PARAMS, seed="clean").run({"CTLE": 4, "GAIN": 18}, 2000)
    assert np.min(untrained["main"] * (2 * untrained["sent"] - 1)) < np.min(trace["main"] * (2 * trace["sent"] - 1))


# replay, worst case, eye width

def test_replay_matches_run_on_the_same_bits():
    overrides = {"noise_mv": 0.0, "jitter_ps": 0.0}
    codes = {"CTLE": 4, "GAIN": 18, "PRE": 21, "C1": 7, "C2": 12, "C3": 8}
    run = LaneModel(PARAMS, overrides=overrides).run(codes, 40)
    sent = run["sent"]
    replayed = LaneModel(PARAMS, overrides=overrides).replay(codes, sent[8:], before=sent[:8], after=[sent[-1]] * 0 + [0])
    assert replayed["main"][:-1] == pytest.approx(run["main"][8:-1], abs=1e-12)
    odd_first = LaneModel(PARAMS, overrides=overrides).replay(codes, sent[9:], before=sent[:9], after=[0], even_first=False)
    assert odd_first["main"][:-1] == pytest.approx(run["main"][9:-1], abs=1e-12)
    with pytest.raises(ValueError):
        LaneModel(PARAMS).replay(codes, [0, 1, 2])


def test_early_errors_spread_through_cpre():
    """An early sampler with a large offset errs on weak bits; the other path's main values see it through CPRE."""
    codes = {"CTLE": 4, "GAIN": 18, "PRE": 21, "C1": 7, "C2": 12, "C3": 8}
    clean = LaneModel(PARAMS, seed="early").run(codes, 500)
    skewed = LaneModel(PARAMS, seed="early", offsets_mv={"early_o": 55.0}).run(codes, 500)
    wrong = skewed["decided_early"] != skewed["sent"]
    assert not (clean["decided_early"] != clean["sent"]).any()
    assert wrong[1::2].any()
    # the even early sampler errs only where the odd one erred just before it
    even_wrong = np.flatnonzero(wrong[0::2]) * 2
    assert even_wrong.size and np.all(wrong[even_wrong[even_wrong > 0] - 1])
    # after a wrong odd early decision the next even bit loses 2 x CPRE's weight at the main instant
    hit = np.flatnonzero(wrong[1::2][:-1]) * 2 + 2
    symbols = 2 * skewed["sent"] - 1
    loss = (clean["main"][hit] - skewed["main"][hit]) * symbols[hit]
    assert np.median(loss) == pytest.approx(2 * 21 * 2.0e-3, abs=1.5e-3)


@pytest.mark.parametrize("name", ["main_e", "main_o", "early_e", "early_o"])
def test_worst_case_takes_each_sampler_in_both_orders(name):
    quiet_lane = LaneModel(PARAMS, overrides=quiet())
    codes = {"CTLE": 4, "GAIN": 18, "PRE": 21, "C1": 7, "C2": 12, "C3": 8}
    base = quiet_lane.worst_case(codes)
    assert base["main_e"] == pytest.approx(base["main_o"]) and base["early_e"] == pytest.approx(base["early_o"])
    for offset in (4.0, -4.0):
        skewed = LaneModel(PARAMS, offsets_mv={name: offset}, overrides=quiet()).worst_case(codes)
        instant = "main" if name.startswith("main") else "early"
        assert skewed[name] == pytest.approx(base[name] - 4e-3)
        assert skewed[instant] == pytest.approx(base[instant] - 4e-3)
    memory = LaneModel(PARAMS, overrides=quiet(samplers={name: {"hysteresis_mv": -1.5}})).worst_case(codes)
    assert memory[name] == pytest.approx(base[name] - 1.5e-3)


def test_eye_width_is_plausible_and_shrinks_with_jitter():
    codes = {"CTLE": 4, "GAIN": 18, "PRE": 21, "C1": 7, "C2": 12, "C3": 8}
    width = LaneModel(PARAMS).eye_width(codes)
    assert 0.3 * 500e-12 < width < 500e-12
    wider_jitter = LaneModel(PARAMS, overrides={"jitter_ps": 5.0}).eye_width(codes)
    assert width - wider_jitter == pytest.approx(2 * 7.034 * 3e-12, rel=1e-6)


def test_eye_open_at_every_phase_is_one_ui_less_the_jitter():
    # a lone 200 mV cursor at every phase leaves no phase closed
    codes = {"CTLE": 4, "GAIN": 18}
    lone = quiet(cursors_mv=flat_cursors([0, 200, 0, 0, 0, 0], [0, 100, 0, 0, 0, 0]), jitter_ps=2.0)
    assert LaneModel(PARAMS, overrides=lone).eye_width(codes) == pytest.approx(500e-12 - 2 * 7.034 * 2e-12, rel=1e-9)


def test_agreement_against_a_lane_in_both_orders():
    from model.lane_model import agreement
    overrides = {"noise_mv": 0.0, "jitter_ps": 0.0}
    params = lane_params.merge(PARAMS, overrides)
    codes = {"CTLE": 4, "GAIN": 18, "PRE": 21, "C1": 7, "C2": 12, "C3": 8}
    reference = LaneModel(params).run(codes, 70)
    sent = reference["sent"][40:]
    model_eye = eye.eye_height(LaneModel(params).replay(codes, sent, before=reference["sent"][:40],
                                                        after=[0])["main"], sent)
    for scale in (0.8, 1.25):
        lane_main = reference["main"][40:] * scale
        figures = agreement(params, codes, sent, lane_main, sent, before=reference["sent"][:40], after=[0])
        assert figures["model_eye_mv"] == pytest.approx(model_eye * 1e3)
        assert figures["lane_eye_mv"] == pytest.approx(eye.eye_height(lane_main, sent) * 1e3)
        assert figures["eye_agreement_pct"] == pytest.approx(abs(1 - 1 / scale) * 100, rel=0.05)
    wrong = sent.copy()
    wrong[[3, 10, 11]] ^= 1
    figures = agreement(params, codes, sent, reference["main"][40:], wrong, before=reference["sent"][:40], after=[0])
    assert figures["lane_early_errors"] == 3 and figures["model_early_errors"] == 0
    assert figures["early_decisions_differ"] == 3
    with pytest.raises(ValueError):
        agreement(params, codes, sent, reference["main"][41:], sent)


def test_words_worked_out_ahead_match_word_by_word():
    overrides = {"noise_mv": 0.0, "jitter_ps": 0.0}
    ahead, direct = LaneModel(PARAMS, overrides=overrides), LaneModel(PARAMS, overrides=overrides)
    schedule = [{"CTLE": 4, "GAIN": 18}] * 40 + [{"CTLE": 4, "GAIN": 18, "PRE": 21, "C1": 7}] * 3 + \
               [{"CTLE": 4, "GAIN": 18, "MGE": -5, "MW": 2}] * 70 + [{"CTLE": 4, "GAIN": 18}] * 5
    got = np.concatenate([ahead.words(codes, 1) for codes in schedule])
    expected = np.concatenate([direct.run(codes, 1)["words"] for codes in schedule])
    assert np.array_equal(got, expected)
    assert ahead.words_sent == direct.words_sent == len(schedule)
    # a trace after words picks up at the last word handed out
    assert np.array_equal(ahead.run({}, 3)["words"], direct.run({}, 3)["words"])


@pytest.mark.parametrize("path, code", [("even", 6), ("odd", -6)])
def test_worst_case_counts_the_offset_code_against_an_integrator_offset(path, code):
    """An integrator offset at the main instant that the summer's offset code over the second half cancels
    leaves the main margins as with neither; the same code with the wrong sign costs twice the offset."""
    codes = {"CTLE": 4, "GAIN": 18, "PRE": 21, "C1": 7, "C2": 12, "C3": 8}
    base = LaneModel(PARAMS, overrides=quiet()).worst_case(codes)
    lsb = PARAMS["margin_lsb_mv"]["second_half"]
    offsets = {"even": [0.0, 0.0], "odd": [0.0, 0.0]}
    offsets[path] = [-code * lsb[0], -code * lsb[1]]
    lane = LaneModel(PARAMS, overrides=quiet(integrator_offset_mv=offsets))
    sampler = "main_e" if path == "even" else "main_o"
    name = "MGE" if path == "even" else "MGO"
    nulled = lane.worst_case(dict(codes, **{name: code, "MW": 2}))
    wrong = lane.worst_case(dict(codes, **{name: -code, "MW": 2}))
    assert nulled[sampler] == pytest.approx(base[sampler])
    assert wrong[sampler] == pytest.approx(base[sampler] - 2 * abs(code * lsb[0]) * 1e-3)
    # with no window switched in the code does nothing
    idle = lane.worst_case(dict(codes, **{name: code, "MW": 0}))
    assert idle[sampler] == pytest.approx(base[sampler] - abs(code * lsb[0]) * 1e-3)
