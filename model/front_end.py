"""The pulse at XP - XN at any front-end code, from the one measured at the reference codes and the transfer ratio."""
import numpy as np

from model import eye


def uniform(t, v, dt):
    """v resampled on a grid of step dt from t[0]."""
    t, v = eye._series(t, v)
    grid = t[0] + dt * np.arange(int(np.floor((t[-1] - t[0]) / dt + 1e-6)) + 1)
    return grid, np.interp(grid, t, v)


def ratio_at(f, frequency, ratio):
    """A transfer ratio given on a rising frequency grid, at the frequencies f: magnitude interpolated in dB
    and phase unwrapped, both linearly in frequency, and held beyond either end of the grid."""
    frequency, ratio = np.asarray(frequency, dtype=float), np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.size != ratio.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the ratio needs a rising frequency grid with one value a point")
    if not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise ValueError("the ratio must be finite and non-zero")
    magnitude = np.interp(f, frequency, 20 * np.log10(np.abs(ratio)))
    phase = np.interp(f, frequency, np.unwrap(np.angle(ratio)))
    # the phase starts from zero at DC: the first grid point is far below any pulse frequency
    phase = np.where(np.asarray(f) < frequency[0], phase * np.asarray(f) / frequency[0], phase)
    return 10 ** (magnitude / 20) * np.exp(1j * phase)


class Reweighting:
    """vx(t), a lone pulse's XP - XN less its baseline at the reference codes, carried to other codes by
    vx_code = IFFT(FFT(vx) H(code) / H(reference)). The record is padded to twice its length with zeros,
    so that what the ratio delays does not wrap round onto the pulse's start."""

    def __init__(self, t, vx, dt=1e-12):
        self.t, values = uniform(t, vx, dt)
        self.dt = dt
        self.size = 2 * self.t.size
        self.spectrum = np.fft.rfft(values, self.size)
        self.f = np.fft.rfftfreq(self.size, dt)

    def pulse(self, frequency, ratio):
        """(t, vx) at the code whose transfer over the reference's is ratio, given at frequency."""
        values = np.fft.irfft(self.spectrum * ratio_at(self.f, frequency, ratio), self.size)
        return self.t, values[:self.t.size]

    def cursors(self, frequency, ratio, launch, starts, gain, ui=500e-12, n_post=4, n_pre=1):
        """Main and early cursor tables (V) at the window starts (after the launch), as eye.cursor_table."""
        t, vx = self.pulse(frequency, ratio)
        return eye.cursor_table(t, vx, launch, starts, gain, ui, n_post, n_pre)


def cursor_tables(t, vx, launch, starts, gain, frequency, transfer, reference, ui=500e-12, n_post=4, n_pre=1):
    """Cursor tables at every CTLE and GAIN code: arrays of shape (codes..., starts, cursors) for main and
    early. transfer[ctle][gain] is H(f) at frequency; reference = (ctle, gain) of the measured pulse."""
    transfer = np.asarray(transfer, dtype=complex)
    weighting = Reweighting(t, vx)
    h_reference = transfer[reference]
    main = np.zeros(transfer.shape[:2] + (len(starts), n_pre + n_post + 1))
    early = np.zeros_like(main)
    for index in np.ndindex(*transfer.shape[:2]):
        main[index], early[index] = weighting.cursors(frequency, transfer[index] / h_reference, launch, starts,
                                                      gain, ui, n_post, n_pre)
    return main, early


def align(t_model, v_model, t, v, span=100e-12, step=0.5e-12):
    """The delay and gain that lay (t_model, v_model) on the record (t, v) with the least rms error:
    (delay, gain, rms error)."""
    t, v = eye._series(t, v)
    t_model, v_model = eye._series(t_model, v_model)
    if not (t_model[0] - span <= t[0] and t[-1] <= t_model[-1] - span):
        raise ValueError("the record must lie inside the model's pulse, with room for the delays searched")
    best = None
    for delay in np.arange(-span, span + step / 2, step):
        model = np.interp(t, t_model + delay, v_model)
        gain = float(model @ v / (model @ model))
        rms = float(np.sqrt(np.mean((v - gain * model) ** 2)))
        if best is None or rms < best[2]:
            best = (float(delay), gain, rms)
    return best


class ChannelPulse:
    """The channel model's lone pulse at the drop-1 pads, carried to XP - XN by the front end's transfer at a
    code (pads to XP - XN), and moved and scaled to lie on the lone pulse measured at the reference codes.
    Unlike a lone pulse of the pulse run, it holds the channel's slow tail (skin effect) for as long as asked."""

    def __init__(self, channel, frequency, reference, t, vx, duration=24e-9, dt=1e-12):
        pad_t, pad = channel.pulse_response(dt=dt, duration=duration)
        self.frequency = np.asarray(frequency, dtype=float)
        self.weighting = Reweighting(pad_t, pad, dt)
        self.delay, self.gain, self.rms = align(*self.weighting.pulse(self.frequency, reference), t, vx)

    def pulse(self, transfer):
        """(t, vx) at the code whose transfer is given; t from the pulse's launch."""
        t, vx = self.weighting.pulse(self.frequency, transfer)
        return t + self.delay, self.gain * vx
