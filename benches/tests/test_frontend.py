import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parents[2])]

import frontend  # noqa: E402
import spice_run  # noqa: E402


class Setting:
    def __init__(self, folder):
        self.folder, self.vdd, self.reuse = folder, 1.8, False

    def head(self, title):
        return [title]

    def cell(self, name):
        return name


ALL = [(c, g) for c in range(8) for g in range(32)]


@pytest.mark.parametrize("pairs", [ALL, frontend.separable_pairs((7, 12))])
def test_deck_steps_through_every_code_once(pairs):
    deck = frontend.deck(Setting(Path(".")), pairs)
    files = re.findall(r"wrdata fe_(\d+)_(\d+)\.dat", deck)
    assert sorted((int(c), int(g)) for c, g in files) == sorted(pairs)
    # the pins' levels follow the codes: replay the alters and check each code before its run
    level = {f"v{bus}{bit}": 0 for bus, width in (("ctle", 3), ("gain", 5)) for bit in range(width)}
    for line in deck.splitlines():
        alter = re.match(r"alter (v(?:ctle|gain)\d) dc = (\S+)", line)
        if alter:
            level[alter.group(1)] = 0 if alter.group(2) == "0" else 1
        written = re.match(r"wrdata fe_(\d+)_(\d+)\.dat", line)
        if written:
            ctle = sum(level[f"vctle{bit}"] << bit for bit in range(3))
            gain = sum(level[f"vgain{bit}"] << bit for bit in range(5))
            assert (ctle, gain) == (int(written.group(1)), int(written.group(2)))
    assert "iacp 0 padp dc 0 ac 1" in deck and "iacn 0 padn dc 0 ac 1 180" in deck


def test_deck_goes_straight_to_gmin_stepping_on_klu():
    lines = frontend.deck(Setting(Path(".")), [(0, 0), (7, 31)]).splitlines()
    assert lines.count(".option klu noopiter") == 1
    assert lines.index(".option klu noopiter") < lines.index(".control")


def test_separable_pairs_are_one_row_and_one_column():
    pairs = frontend.separable_pairs((2, 30))
    assert len(pairs) == 8 + 32 - 1
    assert {c for c, g in pairs if g == 30} == set(range(8)) and {g for c, g in pairs if c == 2} == set(range(32))
    assert all(c == 2 or g == 30 for c, g in pairs)


def fake_run(frequency, broken=None, coupled=0.0):
    """Writes every code's file; coupled adds a term in ctle x gain that no product of a row and a column holds."""
    def run(deck_text, folder, name, reuse=False):
        for ctle in range(8):
            for gain in range(32):
                if (ctle, gain) == broken:
                    continue
                h = ((1 + ctle) * 10 ** (gain / 40) + coupled * ctle * gain) * np.exp(-2j * np.pi * frequency * 1e-11)
                table = np.column_stack([frequency, h.real, h.imag])
                np.savetxt(Path(folder) / f"fe_{ctle}_{gain}.dat", table, header="frequency hr hi", comments="")
        return "", 0.0
    return run


def test_transfer_reads_each_code_into_its_place(tmp_path, monkeypatch):
    frequency = np.logspace(6, 10, 41)
    monkeypatch.setattr(spice_run, "run", fake_run(frequency))
    result = frontend.transfer(Setting(tmp_path))
    assert result["h"].shape == (8, 32, 41)
    assert result["h"][3, 20, 0] == pytest.approx(4 * 10 ** 0.5 * np.exp(-2j * np.pi * 1e6 * 1e-11))
    assert result["h"][7, 0, -1] == pytest.approx(8 * np.exp(-2j * np.pi * 1e10 * 1e-11))
    dc, peaking = frontend.summary(result)
    assert dc[1, 8] == pytest.approx(20 * np.log10(2 * 10 ** 0.2), abs=1e-6)
    assert peaking == pytest.approx(np.zeros((8, 32)), abs=1e-6)


@pytest.mark.parametrize("reference", [(7, 0), (0, 31)])
def test_separable_transfer_rebuilds_every_code(tmp_path, monkeypatch, reference):
    frequency = np.logspace(6, 10, 41)
    monkeypatch.setattr(spice_run, "run", fake_run(frequency))
    full = frontend.transfer(Setting(tmp_path))["h"]
    assert frontend.transfer(Setting(tmp_path), reference)["h"] == pytest.approx(full, rel=1e-12)


def test_separable_transfer_shows_a_coupling_it_cannot_hold(tmp_path, monkeypatch):
    frequency = np.logspace(6, 10, 41)
    monkeypatch.setattr(spice_run, "run", fake_run(frequency, coupled=0.01))
    full = frontend.transfer(Setting(tmp_path))["h"]
    product = frontend.transfer(Setting(tmp_path), (7, 0))["h"]
    assert product[7, 31] == pytest.approx(full[7, 31]) and product[0, 0] == pytest.approx(full[0, 0])
    assert abs(product[3, 20, 0] / full[3, 20, 0] - 1) > 1e-3


def test_transfer_fails_on_a_missing_code(tmp_path, monkeypatch):
    monkeypatch.setattr(spice_run, "run", fake_run(np.logspace(6, 10, 41), broken=(5, 9)))
    with pytest.raises(spice_run.SimulationFailed):
        frontend.transfer(Setting(tmp_path))


def test_transfer_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises((FileNotFoundError, spice_run.SimulationFailed)):
        frontend.transfer(Setting(tmp_path))
