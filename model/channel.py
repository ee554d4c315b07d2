"""Two-drop board channel: segment A from the transmitter to drop 1, segment B on to drop 2."""
from dataclasses import dataclass, field
from functools import cached_property

import numpy as np
import skrf
from scipy.optimize import brentq

LIGHT = 299_792_458.0
UI = 500e-12
Z_REF = 50.0


@dataclass(frozen=True)
class Line:
    """One side of the 100 ohm pair, as the odd mode of a 50 ohm stripline in FR-4 class laminate.

    Series impedance per metre Z = Rdc + Rs sqrt(f) (1 + j) + j w L, so R = Rdc + Rs sqrt(f); the
    skin term carries its own internal reactance, equal to its resistance, which keeps it causal.
    Shunt admittance per metre Y = j w C(f) with C(f) = C (j f / f_ref)^(-2 atan(tan_delta) / pi),
    so G = 2 pi f C'(f) tan_delta at every frequency (constant loss tangent, causal).
    L and C set Z0 and eps_eff at f_ref.
    """

    z0: float = 50.0
    eps_eff: float = 4.2
    tan_delta: float = 0.02
    rdc: float = 9.8        # ohm/m: 100 um x 17.5 um copper
    rs: float = 2.69e-3     # ohm/(m sqrt(Hz)): 85 ohm/m at 1 GHz, edges and roughness included
    f_ref: float = 1e9

    @property
    def inductance(self):
        return self.z0 * np.sqrt(self.eps_eff) / LIGHT

    @property
    def capacitance(self):
        return np.sqrt(self.eps_eff) / (self.z0 * LIGHT)

    @property
    def dispersion(self):
        return 2.0 * np.arctan(self.tan_delta) / np.pi

    def skin(self, f):
        return self.rs * np.sqrt(2j * np.asarray(f, dtype=float))

    def series(self, f):
        f = np.asarray(f, dtype=float)
        return self.rdc + self.skin(f) + 2j * np.pi * f * self.inductance

    def shunt(self, f):
        f = np.asarray(f, dtype=float)
        return 2j * np.pi * f * self.capacitance * (1j * f / self.f_ref) ** (-self.dispersion)

    def gamma(self, f):
        return np.sqrt(self.series(f) * self.shunt(f))

    def impedance(self, f):
        return np.sqrt(self.series(f) / self.shunt(f))

    def delay(self, length):
        return length * np.sqrt(self.eps_eff) / LIGHT


def frequency(f):
    return skrf.Frequency.from_f(np.atleast_1d(np.asarray(f, dtype=float)), unit="hz")


def media(line, f):
    return skrf.media.DefinedGammaZ0(frequency(f), z0_port=Z_REF, z0=line.impedance(f), gamma=line.gamma(f))


def lumped(f):
    return skrf.media.DefinedGammaZ0(frequency(f), z0_port=Z_REF, z0=Z_REF)


def segment(line, length, f):
    return media(line, f).line(length, unit="m")


def insertion_loss_db(line, length, f):
    """Loss of one segment alone between 50 ohm ports, dB (positive)."""
    return -segment(line, length, f).s_db[:, 1, 0]


def solve_length(line, loss_db=14.0, f=1e9):
    """Length of line with loss_db of matched insertion loss at f."""
    return brentq(lambda length: insertion_loss_db(line, length, f)[0] - loss_db, 1e-3, 10.0, xtol=1e-9)


@dataclass(frozen=True)
class Channel:
    """Per-side elements of the bus; the differential response equals the single-side one."""

    line: Line = field(default_factory=Line)
    loss_a_db: float = 14.0
    length_b: float = 0.060
    pad: float = 200e-15
    termination: float = 50.0
    swing: float = 1.6      # V, open-circuit differential: 800 mVppd into 100 ohm
    rise: float = 60e-12    # s, 0 to 100 % linear ramp, as a SPICE PULSE edge (20-80 %: 36 ps)

    @cached_property
    def length_a(self):
        return solve_length(self.line, self.loss_a_db)

    def insertion_loss_a(self, f):
        return insertion_loss_db(self.line, self.length_a, f)

    def drop(self, f):
        """Pad and ESD in parallel with the on-die termination, as a shunt two-port."""
        parts = lumped(f)
        return parts.shunt_capacitor(self.pad) ** parts.shunt(parts.resistor(self.termination) ** parts.short())

    def drop_load(self, f):
        parts = lumped(f)
        return parts.shunt_capacitor(self.pad) ** parts.resistor(self.termination) ** parts.short()

    def to_drop1(self, f):
        """TX pad, segment A and drop 1, between 50 ohm ports."""
        return lumped(f).shunt_capacitor(self.pad) ** segment(self.line, self.length_a, f) ** self.drop(f)

    def beyond_drop1(self, f):
        """Segment B ended by drop 2, as seen from drop 1."""
        return segment(self.line, self.length_b, f) ** self.drop_load(f)

    def transfer(self, f):
        """Drop-1 pad voltage over the open-circuit source voltage, differential (50 ohm source per side).

        With the source impedance equal to the 50 ohm reference, a1 = Vs / (2 sqrt(50)) and
        V2 / Vs = S21 (1 + GammaL) / (2 (1 - S22 GammaL)).
        """
        path = self.to_drop1(f)
        load = self.beyond_drop1(f).s[:, 0, 0]
        s21, s22 = path.s[:, 1, 0], path.s[:, 1, 1]
        return s21 * (1 + load) / (2 * (1 - s22 * load))

    def dc_gain(self):
        """Resistive divider of the source, segment A, drop 1 and segment B into drop 2."""
        right = 1.0 / (1.0 / self.termination + 1.0 / (self.line.rdc * self.length_b + self.termination))
        return right / (Z_REF + self.line.rdc * self.length_a + right)

    def reflection_at_drop1(self, f):
        """Reflection of a wave on segment A at drop 1, referred to 50 ohm."""
        z_drop = self.drop_load(f).z[:, 0, 0]
        z_beyond = self.beyond_drop1(f).z[:, 0, 0]
        z_in = z_drop * z_beyond / (z_drop + z_beyond)
        return (z_in - Z_REF) / (z_in + Z_REF)

    def source_pulse_spectrum(self, f):
        """One-UI pulse of the full swing, edges crossing 50 % at t = 0 and t = UI."""
        f = np.asarray(f, dtype=float)
        return self.swing * UI * np.sinc(f * UI) * np.sinc(f * self.rise) * np.exp(-1j * np.pi * f * UI)

    def pulse_response(self, dt=1e-12, duration=64e-9, lead=1e-9, f_max=40e9):
        """Differential drop-1 pad voltage for a lone 1-UI pulse, less the all-zeros baseline.

        The spectrum is cut at f_max, where the channel is well over 200 dB down, and the time
        record starts lead before the source's rising edge so that nothing wraps around.
        """
        n = int(round(duration / dt))
        f = np.fft.rfftfreq(n, dt)
        band = (f > 0) & (f <= f_max)
        response = np.zeros(f.size, dtype=complex)
        response[band] = self.transfer(f[band])
        response[0] = self.dc_gain()
        spectrum = response * self.source_pulse_spectrum(f) * np.exp(-2j * np.pi * f * lead)
        return np.arange(n) * dt - lead, np.fft.irfft(spectrum, n) / dt
