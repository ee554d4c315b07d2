"""SPICE ladder of the board line, from the same line parameters as the channel model."""
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

from model.channel import Channel

BAND = (10e6, 10e9)
CORNERS = (3e6, 15e9)   # branch corners reach past the band on both sides
BRANCHES = 6
# Equal lumped sections reflect together where each is half a wavelength long (1 / (2 x delay)); at
# 42 ps that is 12 GHz, above the band that the S-parameters are checked over
SECTION_DELAY = 42e-12


def fit_branches(target, f, corners):
    """Non-negative x with j w x0 + sum_k j w x_k / (1 + j w tau_k) ~ target; real and imaginary parts
    are each weighted by their own size, so the small loss term is fitted as closely as the reactance."""
    omega = 2 * np.pi * f
    tau = 1.0 / (2 * np.pi * np.asarray(corners))
    basis = np.column_stack([1j * omega] + [1j * omega / (1 + 1j * omega * t) for t in tau])
    weighted = np.vstack([basis.real / np.abs(target.real)[:, None], basis.imag / np.abs(target.imag)[:, None]])
    goal = np.concatenate([np.sign(target.real), np.sign(target.imag)])
    values, _ = nnls(weighted, goal)
    return values[0], values[1:], tau


@dataclass(frozen=True)
class LadderFit:
    """Per-metre ladder values: lossless part (inductance, capacitance) plus loss branches.

    Series: Rdc, then skin branches R_k || L_k in series (R_k = L_k / tau_k).
    Shunt: dielectric branches R_k + C_k in series, in parallel (R_k = tau_k / C_k).
    """

    inductance: float
    capacitance: float
    rdc: float
    skin_inductance: np.ndarray
    skin_tau: np.ndarray
    dielectric_capacitance: np.ndarray
    dielectric_tau: np.ndarray

    @classmethod
    def of(cls, line, branches=BRANCHES):
        f = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 300)
        corners = np.logspace(np.log10(CORNERS[0]), np.log10(CORNERS[1]), branches)
        internal, skin_l, skin_tau = fit_branches(line.skin(f), f, corners)
        capacitance, diel_c, diel_tau = fit_branches(line.shunt(f), f, corners)
        keep_skin, keep_diel = skin_l > 0, diel_c > 0
        return cls(line.inductance + internal, capacitance, line.rdc,
                   skin_l[keep_skin], skin_tau[keep_skin], diel_c[keep_diel], diel_tau[keep_diel])

    def series(self, f):
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        branches = sum(1j * omega * l / (1 + 1j * omega * t) for l, t in zip(self.skin_inductance, self.skin_tau))
        return self.rdc + 1j * omega * self.inductance + branches

    def shunt(self, f):
        omega = 2 * np.pi * np.asarray(f, dtype=float)
        branches = sum(1j * omega * c / (1 + 1j * omega * t)
                       for c, t in zip(self.dielectric_capacitance, self.dielectric_tau))
        return 1j * omega * self.capacitance + branches

    @property
    def impedance(self):
        return np.sqrt(self.inductance / self.capacitance)

    def delay(self, length):
        return length * np.sqrt(self.inductance * self.capacitance)


def subckt(name, fit, length, section_delay=SECTION_DELAY):
    """One side, referenced to node 0. Each section is the lossless part of its length as a T element
    followed by that length's series loss and shunt dielectric branches."""
    count = max(1, int(np.ceil(fit.delay(length) / section_delay)))
    piece = length / count
    lines = [f"* {length * 1e3:.2f} mm in {count} sections, Z0 {fit.impedance:.2f} ohm lossless part",
             f".subckt {name} IN OUT"]
    for k in range(count):
        start = "IN" if k == 0 else f"s{k}"
        end = "OUT" if k == count - 1 else f"s{k + 1}"
        lines.append(f"T{k} {start} 0 t{k} 0 Z0={fit.impedance:.6g} TD={fit.delay(piece):.6g} REL=10")
        lines.append(f"Rdc{k} t{k} k{k}_0 {fit.rdc * piece:.6g}")
        for j, (l, tau) in enumerate(zip(fit.skin_inductance, fit.skin_tau)):
            node_in = f"k{k}_{j}"
            node_out = end if j == len(fit.skin_tau) - 1 else f"k{k}_{j + 1}"
            lines.append(f"Rs{k}_{j} {node_in} {node_out} {l * piece / tau:.6g}")
            lines.append(f"Ls{k}_{j} {node_in} {node_out} {l * piece:.6g}")
        for j, (c, tau) in enumerate(zip(fit.dielectric_capacitance, fit.dielectric_tau)):
            lines.append(f"Rd{k}_{j} {end} d{k}_{j} {tau / (c * piece):.6g}")
            lines.append(f"Cd{k}_{j} d{k}_{j} 0 {c * piece:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def library(channel=None):
    channel = channel or Channel()
    fit = LadderFit.of(channel.line)
    head = (f"* board line ladder: eps_eff {channel.line.eps_eff}, tan_delta {channel.line.tan_delta}, "
            f"Rdc {channel.line.rdc} ohm/m, Rs {channel.line.rs} ohm/(m sqrt(Hz))\n"
            f"* loss branches fitted over {BAND[0] / 1e6:.0f} MHz to {BAND[1] / 1e9:.0f} GHz\n")
    return (head + subckt("mt_line_a", fit, channel.length_a) + "\n"
            + subckt("mt_line_b", fit, channel.length_b))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python -m model.ladder OUTFILE")
    with open(sys.argv[1], "w") as out:
        out.write(library())
