import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import couplings  # noqa: E402

SCRIPT = Path(couplings.__file__)


def netlist(ck_p="2f", ck_n="1.5f", extra=()):
    """Two sides with a clock CK, a named twin pair, an unnamed twin pair net5/net6 and a decoy net7."""
    lines = ["* mt_summer, written by hand", ".subckt mt_summer XP XN INTP INTN CK CKB VDD VSS",
             "X0 INTP CK net5 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.3",
             "X1 VDD CKB net5 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.3",
             # drain and source in the other order on INTN's side
             "X2 net6 CK INTN VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.3",
             "X3 net6 CKB VDD VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1",
             "+ w=1 l=0.3",
             # like net5 but wider: no twin
             "X4 INTP CK net7 VSS sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=2 l=0.3",
             "X5 INTP VSS sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5",
             f"C0 CK INTP {ck_p}", f"C1 INTN CK {ck_n}",
             "C2 net5 INTP 1f", "C3 net6 INTN 1.25f",
             "C4 XDP INTP 0.15f m=2", "C5 XDN INTN 0.3f",
             "C6 SC INTN 0.0008p", "C7 INTP VSS 10f", "C8 INTN VSS 10f", "C9 INTP INTN 2f",
             "C10 net7 INTP 0.1f", "C11 SC SC 5f"]
    lines += list(extra)
    lines += [".ends mt_summer", ".subckt other A VSS", "C0 INTP CK 100f", ".ends other"]
    return "\n".join(lines) + "\n"


def run(tmp_path, text, *options):
    path = tmp_path / "mt_summer.spice"
    if text is not None:
        path.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True)


def table(output):
    """{label: (first, second, diff)} of the printed rows, in their order."""
    rows = {}
    for line in output.splitlines()[1:]:
        if not line.strip():
            break
        label, *values = line.split()
        rows[label] = tuple(float(v) for v in values)
    return rows


def test_known_answers_sorted_by_difference(tmp_path):
    done = run(tmp_path, netlist(), "--totals", "CK")
    assert done.returncode == 0, done.stderr
    rows = table(done.stdout)
    assert list(rows)[:3] == ["SC", "CK", "NET5/NET6"]
    assert rows["SC"] == pytest.approx((0.0, 0.8, -0.8))
    assert rows["CK"] == pytest.approx((2.0, 1.5, 0.5))
    assert rows["NET5/NET6"] == pytest.approx((1.0, 1.25, -0.25))
    assert rows["XDP/XDN"] == pytest.approx((0.3, 0.3, 0.0))
    assert rows["NET7"] == pytest.approx((0.1, 0.0, 0.1))
    # the mutual capacitance and the other subcircuit count in the totals only where they belong
    assert rows["total"] == pytest.approx((15.4, 15.85, -0.45))
    assert done.stdout.splitlines()[-1].split() == ["CK", "3.500", "fF"]


def test_largest_difference_first_in_either_sign(tmp_path):
    ahead = list(table(run(tmp_path, netlist("3f", "1f")).stdout))
    behind = list(table(run(tmp_path, netlist("1f", "3f")).stdout))
    assert ahead[0] == behind[0] == "CK"
    assert table(run(tmp_path, netlist("1f", "3f")).stdout)["CK"] == pytest.approx((1.0, 3.0, -2.0))


def test_unnamed_twins_found_by_their_devices():
    found = couplings.devices(netlist())
    pairs = couplings.find_twins(found)
    assert ("NET5", "NET6") in pairs
    assert not any("NET7" in pair for pair in pairs)


def test_another_pair(tmp_path):
    done = run(tmp_path, netlist(), "--pair", "XDP", "XDN")
    assert done.returncode == 0, done.stderr
    assert table(done.stdout)["INTP/INTN"] == pytest.approx((0.3, 0.3, 0.0))


@pytest.mark.parametrize("text, words", [
    (None, "cannot read"),
    (netlist(extra=["C12 INTP"]), "cannot be parsed"),
    (netlist(extra=["X9 INTP"]), "cannot be parsed"),
    (netlist().replace(".ends mt_summer\n", ""), "no .ends"),
    (netlist().replace("mt_summer", "mt_other"), "no subcircuit mt_summer"),
    (netlist().replace("INTN", "INTQ"), "no capacitor on INTN"),
])
def test_bad_input_fails(tmp_path, text, words):
    done = run(tmp_path, text)
    assert done.returncode == 1
    assert words in done.stderr
    assert done.stdout == ""
