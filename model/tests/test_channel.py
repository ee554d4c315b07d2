import shutil
import subprocess

import numpy as np
import pytest

from model.channel import Channel, Line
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
tran 0.5p {stop} 0 0.5p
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
    assert CHANNEL.insertion_loss_a([2e9])[0] > 14.0 + 5.0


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


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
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
