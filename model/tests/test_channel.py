import subprocess

import numpy as np
import pytest

from model.channel import Channel, Line, segment
from model.ladder import BAND, LadderFit, library

CHANNEL = Channel()

DECK = """* board channel pulse, ladder against model
.include {library}
* transmitter: 50 ohm and a 200 fF pad per side
Vp srcp 0 PULSE({low} {high} {delay} {rise} {rise} {width} 100n)
Vn srcn 0 PULSE({high} {low} {delay} {rise} {rise} {width} 100n)
Rtxp srcp txp 50
Rtxn srcn txn 50
Ctxp txp 0 200f
Ctxn txn 0 200f
Xap txp pad1p mt_line_a
Xan txn pad1n mt_line_a
* drop 1, the receiver's pads
Rd1p pad1p cm1 50
Rd1n pad1n cm1 50
Cd1p pad1p 0 200f
Cd1n pad1n 0 200f
Xbp pad1p pad2p mt_line_b
Xbn pad1n pad2n mt_line_b
* drop 2
Rd2p pad2p cm2 50
Rd2n pad2n cm2 50
Cd2p pad2p 0 200f
Cd2n pad2n 0 200f
.control
set num_threads=1
set wr_singlescale
option numdgt=9
tran 0.5p {stop} 0 2p
linearize v(pad1p) v(pad1n)
wrdata {out} v(pad1p)-v(pad1n)
quit
.endc
.end
"""


def simulate_pulse(folder, lead=1e-9, stop=14e-9):
    """Drop-1 differential pad voltage from ngspice, less its baseline, on the model's time axis."""
    (folder / "line.lib").write_text(library(CHANNEL))
    half = CHANNEL.swing / 4
    deck = DECK.format(library=folder / "line.lib", low=1.2 - half, high=1.2 + half,
                       delay=lead - CHANNEL.rise / 2, rise=CHANNEL.rise, width=500e-12 - CHANNEL.rise,
                       stop=stop, out=folder / "pad1.txt")
    (folder / "pulse.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(folder / "pulse.sp")], capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    time, value = np.loadtxt(folder / "pad1.txt", unpack=True)
    return time - lead, value - value[0]


def test_segment_a_loss_at_1_ghz():
    assert CHANNEL.insertion_loss_a([1e9])[0] == pytest.approx(14.0, abs=0.1)


def test_segment_a_known_length_and_loss_at_2_ghz():
    """Figures of the line as specified, typed in: 1.178 m gives 14 dB at 1 GHz and 21.9 dB at 2 GHz."""
    assert CHANNEL.length_a == pytest.approx(1.178, rel=0.005)
    assert CHANNEL.insertion_loss_a([2e9])[0] == pytest.approx(21.9, abs=0.2)
    # a line a few percent off any of its parameters solves to a length outside that tolerance
    for line in (Line(rs=2.69e-3 * 1.05), Line(tan_delta=0.021), Line(eps_eff=4.4), Line(rdc=12.0), Line(z0=52.0)):
        assert abs(Channel(line=line).length_a / 1.178 - 1) > 0.005


def test_dc_gain_is_the_resistive_divider():
    line = CHANNEL.line
    beyond = 1 / (1 / 50 + 1 / (50 + line.rdc * 0.060))
    divider = beyond / (50 + line.rdc * CHANNEL.length_a + beyond)
    assert CHANNEL.dc_gain() == pytest.approx(divider, rel=1e-9)
    assert abs(CHANNEL.transfer([10.0])[0]) == pytest.approx(divider, rel=2e-3)


def test_reflection_at_drop1_is_minus_one_third():
    ideal = Channel(line=Line(rdc=0.0, rs=1e-9), pad=0.0)
    assert ideal.reflection_at_drop1([1e6])[0] == pytest.approx(-1 / 3, abs=1e-3)
    assert CHANNEL.reflection_at_drop1([1e6])[0].real == pytest.approx(-1 / 3, abs=0.01)


def test_ladder_fit_follows_the_line():
    f = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 200)
    fit, line = LadderFit.of(CHANNEL.line), CHANNEL.line
    loss = fit.series(f).real - line.rdc
    assert np.max(np.abs(loss / line.skin(f).real - 1)) < 0.04
    assert np.max(np.abs(fit.shunt(f).real / line.shunt(f).real - 1)) < 0.04
    assert np.max(np.abs(fit.shunt(f).imag / line.shunt(f).imag - 1)) < 0.01


def test_ladder_pulse_matches_model(tmp_path):
    """The budget is 3 % of the pulse peak: the loss branches are fitted to about 3 % over the band,
    so a few tenths of a dB of loss at the highest frequencies that still carry pulse energy."""
    time, spice = simulate_pulse(tmp_path)
    model_time, model = CHANNEL.pulse_response(dt=0.5e-12)
    model = np.interp(time, model_time, model)
    worst = np.max(np.abs(spice - model))
    peak = np.max(model)
    print(f"\nladder against model at drop 1: peak {peak * 1e3:.1f} mV, largest difference "
          f"{worst * 1e3:.2f} mV ({100 * worst / peak:.2f} % of peak)")
    assert worst < 0.03 * peak


SPARAMETER_DECK = """* ladder S-parameters between 50 ohm ports
.include {library}
vs src 0 dc 0 ac 1
rs src p1 50
x1 p1 p2 mt_line_a
rl p2 0 50
.control
set num_threads=1
set wr_singlescale
option numdgt=9
ac lin 500 10e6 10e9
wrdata {out} v(p1) v(p2)
quit
.endc
.end
"""


def ladder_sparameters(folder):
    """S11 and S21 of segment A's ladder from an ngspice .ac between 50 ohm ports (source of 1 V open circuit)."""
    (folder / "line.lib").write_text(library(CHANNEL))
    (folder / "sp.sp").write_text(SPARAMETER_DECK.format(library=folder / "line.lib", out=folder / "sp.txt"))
    run = subprocess.run(["ngspice", "-b", str(folder / "sp.sp")], capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    data = np.loadtxt(folder / "sp.txt")
    f, v1, v2 = data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
    return f, 2 * v1 - 1, 2 * v2


def test_ladder_sparameters_follow_the_line_to_10_ghz(tmp_path):
    """Equal lumped sections reflect together where a section is half a wavelength long; the sections are
    short enough to keep that above 10 GHz."""
    f, s11, s21 = ladder_sparameters(tmp_path)
    line = segment(CHANNEL.line, CHANNEL.length_a, f)
    error11 = np.abs(s11 - line.s[:, 0, 0])
    error21 = np.abs(s21 - line.s[:, 1, 0])
    print(f"\nladder against line to 10 GHz: |S11 error| {error11.max():.4f} at {f[np.argmax(error11)] / 1e9:.2f} GHz, "
          f"|S21 error| {error21.max():.4f} at {f[np.argmax(error21)] / 1e9:.2f} GHz, "
          f"return loss {-20 * np.log10(np.abs(s11).max()):.1f} dB (line {-20 * np.log10(np.abs(line.s[:, 0, 0]).max()):.1f} dB)")
    assert f[0] == pytest.approx(10e6) and f[-1] == pytest.approx(10e9)
    assert error11.max() < 0.05
    assert error21.max() < 0.006
    at_2g = np.argmin(np.abs(f - 2e9))
    assert -20 * np.log10(np.abs(s21[at_2g])) == pytest.approx(21.9, abs=0.2)
    assert -20 * np.log10(np.abs(s11[at_2g])) > 30.0
