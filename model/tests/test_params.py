import numpy as np
import pytest

from model import eye
from model import params as lane_params
from model.channel import Channel
from model.lane_model import LaneModel
from model.params import build, fit_window, lone_pulse, regular_table, synthetic_ctle, synthetic_gca

UI = 500e-12
GRID = np.logspace(6, np.log10(3e10), 135)
REFERENCE = {"CTLE": 5, "GAIN": 12}
SHIFT, GAIN = 17e-12, 2.9
LAUNCHES = 6e-9 + np.arange(10) * (8e-9 + 50e-12)


def front_end(ctle, gain, f):
    return synthetic_ctle(ctle, f) * synthetic_gca(gain, f)


def through(t, v, h_of_f):
    size = 2 * t.size
    f = np.fft.rfftfreq(size, t[1] - t[0])
    return np.fft.irfft(np.fft.rfft(v, size) * h_of_f(f), size)[:t.size]


@pytest.fixture(scope="module")
def run():
    """A pulse run of the synthetic front end: ten lone pulses, a window 17 ps behind the clock's and a
    gain of 2.9, with the launches' windows unfolded over 450 ps."""
    channel = Channel()
    t, pad = channel.pulse_response(dt=1e-12, duration=16e-9)
    pulse_t = t[(t > -0.5e-9) & (t < 15e-9)]
    pulse = through(t, pad, lambda f: front_end(REFERENCE["CTLE"], REFERENCE["GAIN"], f))[(t > -0.5e-9) & (t < 15e-9)]
    travel = pulse_t[np.argmax(pulse)] - 0.3e-9
    time = np.arange(0, LAUNCHES[-1] + 16e-9, 1e-12)
    zeros = -0.05
    vx = np.full(time.size, zeros)
    for launch in LAUNCHES:
        vx += np.interp(time - launch, pulse_t, pulse, left=0.0, right=0.0)
    centre = travel + 0.2e-9
    starts = centre + 250e-12 - 50e-12 * np.arange(10)
    cursors = []
    for launch, start in zip(LAUNCHES, starts):
        main, early = eye.cursor_table(pulse_t, pulse, 0.0, [start + SHIFT], GAIN)
        cursors.append((main[0], early[0]))
    transfer = np.array([[front_end(ctle, gain, GRID) for gain in range(32)] for ctle in range(8)])
    return {"pulses": {"time": time, "vx": vx, "launches": list(LAUNCHES), "window_starts": list(starts),
                       "cursors": cursors, "offset": (-2e-3, -1e-3), "best": 5, "long_run": 0.08, "travel": travel},
            "transfer": {"frequency": GRID, "h": transfer}, "pulse": (pulse_t, pulse)}


TAPS = {"gain": 3.0, "weights": {"cpre": (2e-3, 1.9e-3), "c1": (2e-3, 0.0), "c2": (1.5e-3, 0.7e-3), "c3": (1.5e-3, 0.7e-3)},
        "margin": {"first_half": (7e-3, 7e-3), "second_half": (7e-3, 0.0)}, "pedestal": (0.8e-3, 0.4e-3)}
SAMPLERS = {"main": {"offset": 2e-3, "hysteresis": 0.5e-3, "noise": 0.6e-3, "trim_shift": (np.arange(32) - 15) * 4e-3},
            "early": {"offset": -1e-3, "hysteresis": 1.5e-3, "noise": 0.7e-3, "trim_shift": (np.arange(32) - 16) * 3.8e-3}}


def test_fit_finds_the_window_shift_and_gain(run):
    t, pulse = run["pulse"]
    pulses = run["pulses"]
    main = np.array([c[0] for c in pulses["cursors"]])
    early = np.array([c[1] for c in pulses["cursors"]])
    shift, gain, rms, worst = fit_window(t, pulse, 0.0, np.asarray(pulses["window_starts"]), main, early, UI, 4, 1)
    assert shift == pytest.approx(SHIFT, abs=0.3e-12)
    assert gain == pytest.approx(GAIN, rel=1e-3)
    assert worst < 1e-3 * main.max()


def test_lone_pulse_is_one_pulse_less_the_zeros(run):
    pulses = run["pulses"]
    t, v = lone_pulse(pulses["time"], pulses["vx"], LAUNCHES[3], pulses["travel"])
    pulse_t, pulse = run["pulse"]
    # the zeros before it still carry the tails of the pulses before, about 1 % of the peak here
    assert v == pytest.approx(np.interp(t - LAUNCHES[3], pulse_t, pulse), abs=0.02 * pulse.max())
    with pytest.raises(ValueError):
        lone_pulse(pulses["time"], pulses["vx"], pulses["time"][-1] - 1e-9, pulses["travel"])


def test_regular_table_folds_launches_onto_one_ui():
    starts = 1e-9 + 250e-12 - 50e-12 * np.arange(10)
    cursors = [(np.arange(6) + 10.0 * n, -np.arange(6) - 10.0 * n) for n in range(10)]
    grid, main, early, middle = regular_table(starts, cursors, 5, UI, lambda s: (np.full(6, -1.0), np.full(6, -2.0)))
    assert grid == pytest.approx(1e-9 + 50e-12 * (np.arange(10) - 5))
    assert middle == 5 and main[5] == pytest.approx(cursors[5][0])
    # launch 0 started 250 ps after the chosen one: it lands 250 ps before it, one cursor later
    assert main[0] == pytest.approx([-1.0, 0.0, 1.0, 2.0, 3.0, 4.0])
    assert early[0] == pytest.approx([-2.0, 0.0, -1.0, -2.0, -3.0, -4.0])
    assert main[9] == pytest.approx(cursors[1][0])
    with pytest.raises(ValueError):
        regular_table(starts + np.where(np.arange(10) == 3, 10e-12, 0.0), cursors, 5, UI,
                      lambda s: (np.zeros(6), np.zeros(6)))


@pytest.mark.parametrize("best", [0, 2, 4])
def test_regular_table_of_an_odd_count_centres_the_chosen_launch(best):
    # five launches 100 ps apart in the period, the window starts falling by as much each time
    starts = 8.1e-9 - 100e-12 * np.arange(5)
    cursors = [(np.arange(6) + 10.0 * n, -np.arange(6) - 10.0 * n) for n in range(5)]
    grid, main, early, middle = regular_table(starts, cursors, best, UI, lambda s: (np.zeros(6), np.zeros(6)))
    assert middle == 2 and grid == pytest.approx(starts[best] + 100e-12 * (np.arange(5) - 2))
    assert main[2] == pytest.approx(cursors[best][0])
    # the launch 200 ps earlier in the UI than the chosen one is the grid's first row
    folded = (best + 2) % 5
    shift = (best + 2) // 5
    assert main[0][shift:] == pytest.approx(cursors[folded][0][:6 - shift])


def test_build_carries_the_cursors_to_every_code(run):
    params = build("tt", "python -m model.params (test)", run["pulses"], TAPS, run["transfer"], SAMPLERS, REFERENCE)
    main = np.asarray(params["cursors_mv"]["main"]) * 1e-3
    early = np.asarray(params["cursors_mv"]["early"]) * 1e-3
    grid = np.asarray(params["window_starts_ps"]) * 1e-12
    assert params["clock_phase_ps"] * 1e-12 == pytest.approx(run["pulses"]["window_starts"][5])
    assert params["fit"]["window_shift_ps"] == pytest.approx(SHIFT * 1e12, abs=0.6)
    # at the reference codes the transistor cursors themselves, to h4
    assert main.shape[3] == lane_params.FAR_CURSORS + 2
    assert main[5, 12, 5, :6] == pytest.approx(run["pulses"]["cursors"][5][0], abs=1e-6)
    # elsewhere, what the front end gives at that code; past h4 the channel model's slow tail, which the
    # synthetic pulse run holds too, laid on the measured pulse with no delay and unit gain (the measured one
    # stands on the tails of the pulses before it, about 1 % of its peak)
    assert params["fit"]["channel_delay_ps"] == pytest.approx(0.0, abs=0.6)
    assert params["fit"]["channel_gain"] == pytest.approx(1.0, abs=1e-2)
    pad_t, pad = Channel().pulse_response(dt=1e-12, duration=24e-9)
    for code in ((0, 0), (7, 31), (2, 20), (5, 12)):
        vx = through(pad_t, pad, lambda f: front_end(*code, f))
        direct_main, direct_early = eye.cursor_table(pad_t, vx, 0.0, grid + SHIFT, GAIN, n_post=lane_params.FAR_CURSORS)
        assert main[code] == pytest.approx(direct_main, abs=1e-2 * direct_main.max())
        assert early[code] == pytest.approx(direct_early, abs=1e-2 * direct_main.max())
        # the tail is there: h5 to h20 of a 14 dB channel add several per cent of the main cursor
        assert np.abs(main[code][6:]).sum() > 0.02 * direct_main.max()
    long_run = np.asarray(params["long_run_mv"])
    assert long_run[5, 12] == pytest.approx(80.0, rel=1e-4)
    assert long_run[5, 14] / long_run[5, 12] == pytest.approx(10 ** (1 / 20), rel=1e-3)
    # samplers by instant, hysteresis turned into the model's sign, trims zeroed at 16
    assert params["samplers"]["main_o"]["hysteresis_mv"] == pytest.approx(-0.5)
    assert params["samplers"]["early_e"]["noise_mv"] == pytest.approx(0.7)
    assert params["samplers"]["main_e"]["trim_shift_mv"][16] == 0.0
    assert params["samplers"]["main_e"]["trim_shift_mv"][17] == pytest.approx(4.0)
    # data 1 on all four taps raised the output by 0.8 mV: each tap's pedestal takes off -0.1 mV a symbol
    assert params["taps"]["c2"]["pedestal_mv"] == pytest.approx([-0.1, -0.05])
    assert params["integrator_offset_mv"]["odd"] == pytest.approx([-2.0, -1.0])
    LaneModel(params).words({"CTLE": 5, "GAIN": 12}, 10)


def test_build_refuses_missing_margin_weights(run):
    taps = {key: value for key, value in TAPS.items() if key != "margin"}
    with pytest.raises(KeyError):
        build("tt", "test", run["pulses"], taps, run["transfer"], SAMPLERS, REFERENCE)


def test_write_and_read_back(tmp_path, run):
    params = build("ss", "python -m model.params (test)", run["pulses"], TAPS, run["transfer"], SAMPLERS, REFERENCE)
    lane_params.write(tmp_path / "p.json", params)
    again = lane_params.read(tmp_path / "p.json")
    assert again["corner"] == "ss"
    assert np.allclose(again["cursors_mv"]["main"], params["cursors_mv"]["main"], rtol=1e-4, atol=1e-3)
