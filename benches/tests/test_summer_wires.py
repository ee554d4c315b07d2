import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import summer_wires  # noqa: E402

SCRIPT = Path(summer_wires.__file__)


def netlist(intp="60f", intn="40f", extra=()):
    """Every estimated net 1 fF to VSS, INTP and INTN their own, 2 fF between them, and a few more pieces."""
    lines = ["* mt_summer, extracted by hand", ".subckt mt_summer XP XN INTP INTN VDD VSS",
             "X0 INTP RSTB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1",
             "+ w=32 l=0.15",
             "XC1 INTP VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5"]
    for index, net in enumerate(n for n in summer_wires.ESTIMATES_FF if n not in ("INTP", "INTN")):
        lines.append(f"Cw{index} {net} VSS 1e-15")
    lines += [f"Cw20 INTP VSS {intp}", f"Cw21 VSS INTN {intn}", "Cw22 INTN INTP 2f",
              # 0.5 fF twice on XDP, once written on two lines; a loop on one node counts nothing
              "Cw23 XDP TAIL 0.5fF m=2", "Cw24 G1", "+ VDD 0.0005p", "Cw25 SC SC 7f"]
    lines += list(extra)
    lines += [".ends mt_summer",
              ".subckt other A VSS", "Cw0 INTP VSS 100f", ".ends other"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, name="mt_summer.spice"):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_known_answers(tmp_path):
    done = run(tmp_path, netlist())
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)
    assert figures["intp_ff"] == pytest.approx(62.0)
    assert figures["intn_ff"] == pytest.approx(42.0)
    assert figures["xdp_ff"] == pytest.approx(2.0)
    assert figures["tail_ff"] == pytest.approx(2.0)
    assert figures["g1_ff"] == pytest.approx(1.5)
    assert figures["sc_ff"] == pytest.approx(1.0)
    assert figures["rstb_ff"] == pytest.approx(1.0)
    assert figures["intp_estimate_ff"] == 50 and figures["xdp_estimate_ff"] == 3
    assert figures["intp_intn_difference_pct"] == pytest.approx(100 * 20 / 52)
    assert len(figures) == 2 * len(summer_wires.ESTIMATES_FF) + 1


def test_difference_takes_its_sign_from_intp(tmp_path):
    ahead = printed(run(tmp_path, netlist("60f", "40f")).stdout)["intp_intn_difference_pct"]
    behind = printed(run(tmp_path, netlist("40f", "60f")).stdout)["intp_intn_difference_pct"]
    assert ahead == pytest.approx(-behind) and ahead > 30


@pytest.mark.parametrize("text", ["3f", "3fF", "0.003p", "3e-15", "3E-15", "3.0000f", ".003P"])
def test_numbers_in_every_spelling(text):
    assert summer_wires.number(text) == pytest.approx(3e-15)


@pytest.mark.parametrize("text", ["3x", "f3", "3ff5", ""])
def test_numbers_that_are_not(text):
    with pytest.raises(ValueError):
        summer_wires.number(text)


def test_a_missing_net_fails(tmp_path):
    text = "\n".join(line for line in netlist().splitlines() if not line.endswith(" PREBN VSS 1e-15"))
    done = run(tmp_path, text)
    assert done.returncode != 0 and done.stderr.rstrip().endswith("no capacitor on PREBN")
    assert not done.stderr.lower().startswith("error") and not done.stdout


@pytest.mark.parametrize("garbled", ["Cw30 INTP VSS", "Cw30 INTP VSS 3x", "Cw30 INTP VSS 1f 2f", "%% broken",
                                     "Cw30 INTP VSS c='1f*2'"])
def test_a_garbled_line_fails(tmp_path, garbled):
    done = run(tmp_path, netlist(extra=[garbled]))
    assert done.returncode != 0 and "cannot be parsed" in done.stderr and not done.stdout
    assert not done.stderr.lower().startswith("error")


def test_a_missing_netlist_fails(tmp_path):
    done = run(tmp_path, None)
    assert done.returncode != 0 and "cannot read" in done.stderr and not done.stdout
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    unset = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    assert unset.returncode != 0 and "SIGNOFF_NETLIST" in unset.stderr


def test_a_netlist_without_the_cell_fails(tmp_path):
    done = run(tmp_path, netlist().replace("mt_summer", "mt_other"))
    assert done.returncode != 0 and "no subcircuit mt_summer" in done.stderr
